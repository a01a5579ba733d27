# worst unconstrained path of a mapped design, and the edge at each of its pins
set ridge_needs {RIDGE_REPORT}
source [file join [file dirname [info script]] design.tcl]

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
