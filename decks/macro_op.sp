* ridge-bias {macro} operating point {label}
.lib {model_lib} {section}
.include {netlist}
.include {load_netlist}
.temp {temp}
.option gmin={gmin} abstol={abstol} itl1=1000 itl2=1000 itl6=1000

vdd vdd 0 {vdd}
vpwr_meter vdd macro_vpwr 0
vbsp_meter macro_vbsp vbsp_node 0
vbsn_meter macro_vbsn vbsn_node 0
xdut macro_vpwr 0 macro_vbsp macro_vbsn {macro}
xload vdd vbsp_node vbsn_node {load}

.control
set filetype=binary
save v(vdd) v(vbsp_node) v(vbsn_node) i(vdd) i(vpwr_meter) i(vbsp_meter) i(vbsn_meter)
op
write out.raw
.endc
.end
