* ridge-bias second simulation {cell} a to y energy {corner}
.lib {model_lib} {section}
.include {cell_netlist}
.temp {temp}
.option gmin=1e-15

vgnd vgnd 0 0
vnb vnb 0 0
vpb vpb 0 {vdd}

* side input b on its own source so that its gate charge stays out of vpwr
vside high 0 {vdd}

* small load
vpwr_small pwr_small 0 {vdd}
vin_small a_small 0 pwl(0 0 {rise_start} 0 {rise_end} {vdd} {fall_start} {vdd} {fall_end} 0)
xsmall a_small high vgnd vnb vpb pwr_small y_small {cell}
cload_small y_small 0 {small_load}

* large load
vpwr_large pwr_large 0 {vdd}
vin_large a_large 0 pwl(0 0 {rise_start} 0 {rise_end} {vdd} {fall_start} {vdd} {fall_end} 0)
xlarge a_large high vgnd vnb vpb pwr_large y_large {cell}
cload_large y_large 0 {large_load}

.control
set filetype=binary
save y_small y_large i(vpwr_small) i(vin_small) i(vpwr_large) i(vin_large)
tran {step} {stop} 0 {step}
let power_small = -{vdd} * i(vpwr_small)
let power_large = -{vdd} * i(vpwr_large)
meas tran supply_in_rise_small integ power_small from={rise_window_start} to={rise_window_end}
meas tran supply_in_fall_small integ power_small from={fall_window_start} to={fall_window_end}
meas tran charge_in_rise_small integ i(vin_small) from={rise_window_start} to={rise_window_end}
meas tran charge_in_fall_small integ i(vin_small) from={fall_window_start} to={fall_window_end}
meas tran level_in_rise_small find v(y_small) at={rise_window_end}
meas tran level_in_fall_small find v(y_small) at={fall_window_end}
meas tran supply_in_rise_large integ power_large from={rise_window_start} to={rise_window_end}
meas tran supply_in_fall_large integ power_large from={fall_window_start} to={fall_window_end}
meas tran level_in_rise_large find v(y_large) at={rise_window_end}
meas tran level_in_fall_large find v(y_large) at={fall_window_end}
write out.raw
.endc
.end
