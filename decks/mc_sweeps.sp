* ridge-bias monte carlo {label}
.lib {model_lib} {section}
.temp {temp}
.option {seed} gmin={gmin} abstol={abstol}

* nmos gates at g and pmos gates at -g in their own sense
vg g 0 0
{sweeps}

.control
set filetype=binary
set appendwrite
save {saves}
{steps}
.endc
.end
