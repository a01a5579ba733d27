* ridge-bias dc states {cell} {corner}
.lib {model_lib} {section}
.include {cell_netlist}
.temp {temp}
* abstol is far below its 1 pa default because a cell with extracted junctions leaks femtoamperes when cold
.option gmin={gmin} abstol={abstol} itl1=500 itl2=200 itl6=200

* free cell for levels and leakage
vpwr_dut pwr_dut 0 {vdd}
vgnd_dut gnd_dut 0 0
vpb_dut pb_dut 0 {vpb}
vnb_dut nb_dut 0 {vnb}
xdut {dut_pins} {cell}

* second copy with its outputs held at half supply for the drive current
vpwr_drv pwr_drv 0 {vdd}
vgnd_drv gnd_drv 0 0
vpb_drv pb_drv 0 {vpb}
vnb_drv nb_drv 0 {vnb}
xdrv {drv_pins} {cell}
{forces}

{inputs}

.control
set filetype=binary
set appendwrite
save {saves}
{steps}
.endc
.end
