# Slack of the routed block at one corner
# Environment: CORNER_LIBS (kit and OPTRA Liberty of the corner), RESULTS (the flow's results folder)

foreach lib $::env(CORNER_LIBS) {
    if {![file exists $lib]} { error "missing Liberty: $lib" }
    read_liberty $lib
}
foreach name {6_final.v 6_final.sdc 6_final.spef} {
    if {![file exists $::env(RESULTS)/$name]} { error "missing flow result: $::env(RESULTS)/$name" }
}
read_verilog $::env(RESULTS)/6_final.v
link_design counter_tmr
read_sdc $::env(RESULTS)/6_final.sdc
read_spef $::env(RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_checks -path_delay max -from [all_registers -clock_pins] -to [all_registers -data_pins] -format end -digits 3
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
report_tns -digits 3

# Worst slack at the D pins of each kind of register
foreach cell {sg13g2_dfrbpq_1 op_tmrdff_1} {
    set data [get_pins -of_objects [get_cells -filter "ref_name == $cell" *] -filter "name == D"]
    set setup [get_property [find_timing_paths -to $data -path_delay max] slack]
    set hold [get_property [find_timing_paths -to $data -path_delay min] slack]
    puts [format "register slack %s (%d) max %.3f min %.3f" $cell [llength $data] $setup $hold]
}

# Delay of each filter on the latest paths through its output, rising and falling
foreach filter [get_cells -filter "ref_name == op_tfilt_1" *] {
    set name [get_full_name $filter]
    set delays {}
    foreach edge {rise fall} {
        set paths [find_timing_paths -${edge}_through [get_pins $name/X] -path_delay max]
        if {$paths eq ""} { error "no timed path through $name/X" }
        set path [lindex [lsort -command {apply {{a b} {
            expr {[get_property $a slack] < [get_property $b slack] ? -1 : 1}}}} $paths] 0]
        set arrival {}
        foreach point [get_property $path points] {
            set pin [get_full_name [get_property $point pin]]
            if {$pin eq "$name/A" || $pin eq "$name/X"} { lappend arrival [get_property $point arrival] }
        }
        if {[llength $arrival] != 2} { error "no path through $name/A and $name/X" }
        lappend delays $edge [format %.3f [expr {[lindex $arrival 1] - [lindex $arrival 0]}]] \
            slack [format %.3f [get_property $path slack]]
    }
    puts "filter delay $name $delays"
}
