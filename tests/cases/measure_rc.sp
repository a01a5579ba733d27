* ridge-bias measure check rc ramp
.temp {temp}

vin in 0 pwl(0 0 {rise_start} 0 {rise_end} {vdd} {fall_start} {vdd} {fall_end} 0)
r1 in out {resistance}
c1 out 0 {load}

.control
set filetype=binary
save in out
tran {step} {stop} 0 {step}
meas tran delay_rise trig v(in) val={in_rise} rise=1 targ v(out) val={out_rise} rise=1
meas tran delay_fall trig v(in) val={in_fall} fall=1 targ v(out) val={out_fall} fall=1
meas tran slew_rise trig v(out) val={lower_rise} rise=1 targ v(out) val={upper_rise} rise=1
meas tran slew_fall trig v(out) val={upper_fall} fall=1 targ v(out) val={lower_fall} fall=1
write out.raw
.endc
.end
