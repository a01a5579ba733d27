# the proof's timing of a mapped adder: its longest paths (RIDGE_MODE paths), or one path without and with case
# analysis on its side inputs and again from the SDF written with the case set (RIDGE_MODE path)
set ridge_needs {RIDGE_MODE}
source [file join [file dirname [info script]] design.tcl]

# arrivals in seconds; a path point carries no slew, so the pin's worst slew of the point's edge stands for it, in
# the library's time unit
proc print_path {label path_end} {
    puts "path $label"
    foreach point [get_property $path_end points] {
        set edge [expr {[$point edge] == "^" ? "rise" : "fall"}]
        puts "point [get_full_name [$point pin]] [$point edge] [$point arrival] \
            [get_property [$point pin] slew_max_$edge]"
    }
}

proc timed_path {label} {
    set path_ends [find_timing_paths {*}$::path_options -unconstrained -path_delay max]
    if {[llength $path_ends] != 1} {
        puts "Error: [llength $path_ends] paths match the $label path"
        exit 1
    }
    print_path $label [lindex $path_ends 0]
}

if {$::env(RIDGE_MODE) == "paths"} {
    set path_ends [find_timing_paths -unconstrained -path_delay max -group_path_count $::env(RIDGE_PATHS) \
                       -endpoint_path_count $::env(RIDGE_PATHS)]
    set index 0
    foreach path_end $path_ends {
        print_path $index $path_end
        incr index
    }
} elseif {$::env(RIDGE_MODE) == "path"} {
    # RIDGE_FROM is {edge port}, RIDGE_THROUGH a list of {edge pin}, RIDGE_TO {edge port}, RIDGE_CASE {port value}
    set ::path_options [list -[lindex $::env(RIDGE_FROM) 0]_from [get_ports [lindex $::env(RIDGE_FROM) 1]]]
    foreach through $::env(RIDGE_THROUGH) {
        lappend ::path_options -[lindex $through 0]_through [get_pins [lindex $through 1]]
    }
    lappend ::path_options -[lindex $::env(RIDGE_TO) 0]_to [get_ports [lindex $::env(RIDGE_TO) 1]]
    timed_path unconditional

    # the default arcs of a non-unate pin go, so that the case leaves only the when tables that hold
    set sta_cond_default_arcs_enabled 0
    foreach {port value} $::env(RIDGE_CASE) {
        set_case_analysis $value [get_ports $port]
    }
    timed_path case
    report_checks {*}$::path_options -unconstrained -path_delay max -fields {input_pin slew capacitance} \
        -digits 4 > $::env(RIDGE_REPORT)

    write_sdf -digits 6 -no_timestamp -no_version $::env(RIDGE_SDF)
    read_sdf $::env(RIDGE_SDF)
    timed_path sdf
} else {
    puts "Error: RIDGE_MODE $::env(RIDGE_MODE) is neither paths nor path"
    exit 1
}
