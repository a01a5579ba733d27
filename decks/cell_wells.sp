* ridge-bias well current {cell} {corner}
.lib {model_lib} {section}
.include {cell_netlist}
.temp {temp}
* abstol is far below its 1 pa default because the well currents start near 1e-17 a. at the default
* each sweep point stopped within a picoampere of the last, and nand2_1 read 4% low at 0.2 v of bias
.option gmin={gmin} abstol={abstol} itl1=500 itl2=200 itl6=200

* each well sits at its rail until its own sweep moves it
vpwr_dut pwr_dut 0 {vdd}
vgnd_dut gnd_dut 0 0
vpb_dut pb_dut 0 {vdd}
vnb_dut nb_dut 0 0
xdut {pins} {cell}

{inputs}

.control
set filetype=binary
set appendwrite
save {saves}
{steps}
.endc
.end
