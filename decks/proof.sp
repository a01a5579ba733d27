* ridge-bias proof {top} {corner} {path}
.lib {model_lib} {section}
.include {cell_netlist}
.temp {temp}
.option gmin={gmin} abstol={abstol} itl1=500 itl4=100

vpwr vpwr 0 {vdd}
vgnd vgnd 0 0
vpb vpb 0 {vpb}
vnb vnb 0 {vnb}

{subckt}
{instance}

* the start point's ramps, the side inputs at the sensitising vector and the output loads
{sources}
{loads}

.control
set filetype=binary
save {saves}
tran {step} {stop} 0 {step}
write out.raw
.endc
.end
