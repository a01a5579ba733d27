* ridge-bias playback {title}
.temp {temp}

vin in 0 pulse(0 {vdd} {lead} {ramp} {ramp} {width} {period})

{stages}

.control
set filetype=binary
save {saves}
tran {step} {stop} 0 {step}
write out.raw
.endc
.end
