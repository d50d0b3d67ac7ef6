# Pin access of every OPTRA cell on the block's track grid
# Run from the project root: openroad -exit block/pin_access.tcl
# Environment: CELL_LEFS (OPTRA LEF files), TRACKS (make_tracks script), COPIES (instances of each cell)

set kit_lef $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef
set copies [expr {[info exists ::env(COPIES)] ? $::env(COPIES) : 3}]

# Read the kit's technology and cells, then OPTRA's cells
foreach path [list $kit_lef/sg13g2_tech.lef $kit_lef/sg13g2_stdcell.lef] {
    if {![file exists $path]} { error "missing LEF: $path" }
    read_lef $path
}
set masters {}
foreach path $::env(CELL_LEFS) {
    if {![file exists $path]} { error "missing LEF: $path" }
    read_lef $path
    lappend masters [file rootname [file tail $path]]
}
if {[llength $masters] == 0} { error "no OPTRA LEF given in CELL_LEFS" }

# Write the design: copies of each cell, each input driven by an earlier output
set netlist [file join [file dirname $::env(TRACKS)] pin_access.v]
set out [open $netlist w]
puts $out "module pin_access (input in0, output out0);"
set db [ord::get_db]
set outputs {}
set count 0
set body {}
foreach name $masters {
    set master [$db findMaster $name]
    for {set k 0} {$k < $copies} {incr k} {
        set connections {}
        set driven {}
        foreach mterm [$master getMTerms] {
            set pin [$mterm getName]
            set type [$mterm getSigType]
            if {$type eq "POWER" || $type eq "GROUND"} {
                continue
            } elseif {[$mterm getIoType] eq "OUTPUT"} {
                set net n_${name}_${k}_$pin
                lappend driven $net
                puts $out "  wire $net;"
            } elseif {[llength $outputs] > 0} {
                set net [lindex $outputs [expr {$count % [llength $outputs]}]]
                incr count
            } else {
                set net in0
            }
            lappend connections ".$pin\($net\)"
        }
        lappend outputs {*}$driven
        lappend body "  $name u_${name}_$k ([join $connections {, }]);"
    }
}
puts $out [join $body "\n"]
puts $out "  assign out0 = [lindex $outputs end];"
puts $out "endmodule"
close $out
read_verilog $netlist
link_design pin_access
set block [ord::get_db_block]
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect

# Floorplan, tracks and placement
initialize_floorplan -utilization 30 -aspect_ratio 1 -core_space 2 -site CoreSite
source $::env(TRACKS)
place_pins -hor_layers Metal3 -ver_layers Metal2
global_placement -skip_io -density 0.5
detailed_placement
check_placement

# Access points of every signal pin
set_routing_layers -signal Metal1-Metal5
pin_access
set missing 0
foreach inst [$block getInsts] {
    foreach iterm [$inst getITerms] {
        set type [[$iterm getMTerm] getSigType]
        if {$type eq "POWER" || $type eq "GROUND"} { continue }
        set points [llength [$iterm getPrefAccessPoints]]
        puts [format "access %-24s %-4s %d" [$inst getName] [[$iterm getMTerm] getName] $points]
        if {$points == 0} { incr missing }
    }
}
if {$missing > 0} { error "$missing pins have no access point" }
puts "pin access: every signal pin has an access point"
