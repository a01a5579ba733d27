* ridge-bias second simulation {cell} leakage {corner}
.lib {model_lib} {section}
.include {cell_netlist}
.temp {temp}
.option gmin=1e-15

* high inputs on their own source so that gate current stays out of the supplies
vhigh high 0 {vdd}

* a=1 b=1
vpwr_11 pwr_11 0 {vdd}
vgnd_11 gnd_11 0 0
vpb_11 pb_11 0 {vdd}
vnb_11 nb_11 0 0
x11 high high gnd_11 nb_11 pb_11 pwr_11 y_11 {cell}

* a=1 b=0
vpwr_10 pwr_10 0 {vdd}
vgnd_10 gnd_10 0 0
vpb_10 pb_10 0 {vdd}
vnb_10 nb_10 0 0
x10 high 0 gnd_10 nb_10 pb_10 pwr_10 y_10 {cell}

* a=0 b=1
vpwr_01 pwr_01 0 {vdd}
vgnd_01 gnd_01 0 0
vpb_01 pb_01 0 {vdd}
vnb_01 nb_01 0 0
x01 0 high gnd_01 nb_01 pb_01 pwr_01 y_01 {cell}

.control
set filetype=binary
set numdgt=10
save y_11 y_10 y_01 i(vpwr_11) i(vgnd_11) i(vpb_11) i(vnb_11) i(vpwr_10) i(vgnd_10) i(vpb_10) i(vnb_10)
+ i(vpwr_01) i(vgnd_01) i(vpb_01) i(vnb_01)
op
print i(vpwr_11) i(vgnd_11) i(vpb_11) i(vnb_11)
print i(vpwr_10) i(vgnd_10) i(vpb_10) i(vnb_10)
print i(vpwr_01) i(vgnd_01) i(vpb_01) i(vnb_01)
print v(y_11) v(y_10) v(y_01)
write out.raw
.endc
.end
