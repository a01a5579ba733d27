# the mapped design of RIDGE_NETLIST on RIDGE_LIB, its inputs at RIDGE_INPUT_SLEW and its outputs loaded by
# RIDGE_OUTPUT_LOAD, both in the library's units; each script names the other variables that it needs
foreach name [concat {RIDGE_LIB RIDGE_NETLIST RIDGE_TOP RIDGE_INPUT_SLEW RIDGE_OUTPUT_LOAD} $ridge_needs] {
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
