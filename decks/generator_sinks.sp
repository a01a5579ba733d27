* ridge-bias generator sinks {label}
.lib {model_lib} {section}
.temp {temp}
.option gmin={gmin} abstol={abstol}{options}

{devices}

.control
{control}set filetype=binary
save {saves}
op
write out.raw
.endc
.end
