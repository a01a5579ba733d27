* ridge-bias arc table {cell} {arc} {corner}
.lib {model_lib} {section}
.include {cell_netlist}
.temp {temp}
.option gmin={gmin} itl1=500 itl4=100

vpwr vpwr 0 {vdd}
vgnd vgnd 0 0
vpb vpb 0 {vpb}
vnb vnb 0 {vnb}
{sides}
vin {pin} 0 pulse(0 {vdd} 0 1 1 1 1)
xdut {pins} {cell}
cload {output} 0 1f
{other_loads}

.control
set filetype=binary
set appendwrite
save {saves}
{steps}
.endc
.end
