* ridge-bias arc table {cell} {arc} {corner}
.lib {model_lib} {section}
.include {cell_netlist}
.temp {temp}
.option gmin={gmin} itl1=500 itl4=100

vgnd vgnd 0 0
vpb vpb 0 {vpb}
vnb vnb 0 {vnb}

{instances}

.control
set filetype=binary
set appendwrite
save {saves}
{steps}
.endc
.end
