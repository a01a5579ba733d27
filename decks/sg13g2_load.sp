* ridge-bias sg13g2 load wells {label}
.lib {model_lib} {section}
.include {cell_netlist}
.temp {temp}
* no gmin option: the psp models take none, and every node has a dc path through a junction or a source
.option abstol={abstol}

* supply and wells
vdd vdd 0 {vdd}
vpb vpb 0 {vpb}
vnb vnb 0 {vnb}

{load}

.control
{control}
set filetype=binary
save {saves}
op
write out.raw
.endc
.end
