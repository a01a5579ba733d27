* ridge-bias direct run {cell} a to y between the first two slew indices {corner}
.lib {model_lib} {section}
.include {cell_netlist}
.temp {temp}
.option gmin=1e-15

vpwr vpwr 0 {vdd}
vgnd vgnd 0 0
vpb vpb 0 {vdd}
vnb vnb 0 0
vin a 0 pwl(0 0 {rise_start} 0 {rise_end} {vdd} {fall_start} {vdd} {fall_end} 0)
xdut {pins} {cell}
cload y 0 {load}

.control
set filetype=binary
save a y
tran {step} {stop} 0 {step}
meas tran delay_fall trig v(a) val={in_rise} rise=1 targ v(y) val={out_fall} fall=last
meas tran slew_fall trig v(y) val={upper_fall} fall=1 targ v(y) val={lower_fall} fall=last
meas tran delay_rise trig v(a) val={in_fall} fall=1 targ v(y) val={out_rise} rise=last
meas tran slew_rise trig v(y) val={lower_rise} rise=1 targ v(y) val={upper_rise} rise=last
meas tran level_after_rise find v(y) at={fall_start}
meas tran level_after_fall find v(y) at={stop}
write out.raw
.endc
.end
