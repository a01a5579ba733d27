* ridge-bias sg13g2 sink study {label}
{libraries}
.temp {temp}
.option {seed} abstol={abstol}

{instances}

.control
{osdi}
set filetype=binary
save {saves}
op
write out.raw
.endc
.end
