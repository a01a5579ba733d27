* ridge-bias device sweep {label}
.lib {model_lib} {section}
.temp {temp}
.option gmin={gmin} abstol={abstol} {options}

vg g 0 0
{instances}

.control
set filetype=binary
save v(g) {saves}
dc vg {start} {stop} {step}
write out.raw
.endc
.end
