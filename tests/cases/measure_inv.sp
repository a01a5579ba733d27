* ridge-bias measure check {cell} fast and slow input
.lib {model_lib} {section}
.include {cell_netlist}
.temp {temp}

vpwr vpwr 0 {vdd}
vgnd vgnd 0 0
vpb vpb 0 {vdd}
vnb vnb 0 0

* fast and slow ramps on two copies
vfast a_fast 0 pwl(0 0 {rise_start} 0 {fast_rise_end} {vdd} {fall_start} {vdd} {fast_fall_end} 0)
vslow a_slow 0 pwl(0 0 {rise_start} 0 {slow_rise_end} {vdd} {fall_start} {vdd} {slow_fall_end} 0)
xfast {fast_pins} {cell}
xslow {slow_pins} {cell}
cfast y_fast 0 {load}
cslow y_slow 0 {load}

.control
set filetype=binary
save a_fast y_fast a_slow y_slow
tran {step} {stop} 0 {step}
meas tran delay_fall_fast trig v(a_fast) val={in_rise} rise=1 targ v(y_fast) val={out_fall} fall=1
meas tran delay_rise_fast trig v(a_fast) val={in_fall} fall=1 targ v(y_fast) val={out_rise} rise=1
meas tran slew_fall_fast trig v(y_fast) val={upper_fall} fall=1 targ v(y_fast) val={lower_fall} fall=1
meas tran slew_rise_fast trig v(y_fast) val={lower_rise} rise=1 targ v(y_fast) val={upper_rise} rise=1
meas tran delay_fall_slow trig v(a_slow) val={in_rise} rise=1 targ v(y_slow) val={out_fall} fall=1
meas tran delay_rise_slow trig v(a_slow) val={in_fall} fall=1 targ v(y_slow) val={out_rise} rise=1
meas tran slew_fall_slow trig v(y_slow) val={upper_fall} fall=1 targ v(y_slow) val={lower_fall} fall=1
meas tran slew_rise_slow trig v(y_slow) val={lower_rise} rise=1 targ v(y_slow) val={upper_rise} rise=1
write out.raw
.endc
.end
