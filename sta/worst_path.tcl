# worst unconstrained path of a mapped design, and the edge at each of its pins
foreach name {RIDGE_LIB RIDGE_NETLIST RIDGE_TOP RIDGE_INPUT_SLEW RIDGE_OUTPUT_LOAD RIDGE_REPORT} {
    if {![info exists ::env($name)]} {
        puts "Error: $name is not set"
        exit 1
    }
}

read_liberty $::env(RIDGE_LIB)
read_verilog $::env(RIDGE_NETLIST)
link_design $::env(RIDGE_TOP)

set_input_transition $::env(RIDGE_INPUT_SLEW) [all_inputs]
set_load $::env(RIDGE_OUTPUT_LOAD) [all_outputs]

report_checks -path_delay max -unconstrained -format json > $::env(RIDGE_REPORT)

# the json report gives no edges, so find the same path again and print the edge at each pin
set path_ends [find_timing_paths -path_delay max -unconstrained]
if {[llength $path_ends] != 1} {
    puts "Error: [llength $path_ends] worst paths"
    exit 1
}
foreach point [get_property [lindex $path_ends 0] points] {
    puts "edge [get_full_name [$point pin]] [$point edge]"
}
