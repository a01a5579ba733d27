* ridge-bias device sweep raw case 5C
* written by tests/cases/make_device_raw.py
.lib $PDK_ROOT/$PDK/libs.tech/combined/sky130.lib.spice tt
.temp 5
.option gmin=1e-18 abstol=1e-22 

vg g 0 0
vd0 d0 0 -0.2
vb0 b0 0 -0
x0 d0 g 0 b0 sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.26 as=0.26 pd=2.52 ps=2.52

.control
set filetype=binary
save v(g) i(vd0)
dc vg 0.8 -0.8 -0.005
write device_a2_05C.raw
.endc
.end
