# Filters kept through the flow

# Find the filters
set block [ord::get_db_block]
set filters {}
foreach inst [$block getInsts] {
    if {[[$inst getMaster] getName] eq "op_tfilt_1"} { lappend filters $inst }
}
if {[llength $filters] == 0} { error "no op_tfilt_1 in the synthesised netlist" }

# Connect their supply pins here, because the power grid's global_connect skips dont_touch instances
foreach {name type} {VDD POWER VSS GROUND} {
    set net [$block findNet $name]
    if {$net eq "NULL"} {
        set net [odb::dbNet_create $block $name]
        $net setSpecial
        $net setSigType $type
    }
    foreach inst $filters { [$inst findITerm $name] connect $net }
}

# Mark them dont_touch, because their Liberty function is a buffer's and the resizer would otherwise remove
# them or swap them for kit buffers. The mark is stored in the database for the later stages.
foreach inst $filters { $inst setDoNotTouch 1 }
puts "dont_touch on [llength $filters] op_tfilt_1, supply pins connected"
