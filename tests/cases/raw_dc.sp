* raw case dc sweep of a diode load
vdd vdd 0 0
r1 vdd a 1k
d1 a 0 dmod
.model dmod d is=1e-14

.control
set filetype=binary
save v(vdd) v(a) i(vdd)
dc vdd 0 1.8 0.05
write raw_dc.raw
.endc
.end
