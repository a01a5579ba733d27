# leakage power of a mapped design beside the bias generator macro, at one operating point
foreach name {RIDGE_CELL_LIB RIDGE_MACRO_LIB RIDGE_NETLISTS RIDGE_TOP} {
    if {![info exists ::env($name)]} {
        puts "Error: $name is not set"
        exit 1
    }
}

read_liberty $::env(RIDGE_CELL_LIB)
read_liberty $::env(RIDGE_MACRO_LIB)
foreach path $::env(RIDGE_NETLISTS) {
    read_verilog $path
}
link_design $::env(RIDGE_TOP)

report_power -digits 6
report_power -instances [get_cells -filter "ref_name == ridge_fbb_gen" *] -digits 6
