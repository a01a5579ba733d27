* raw case op divider
vdd vdd 0 1.8
r1 vdd a 1k
r2 a 0 2k
d1 a b dmod
r3 b 0 10k
.model dmod d is=1e-14

.control
set filetype=binary
save v(vdd) v(a) v(b) i(vdd)
op
write raw_op.raw
.endc
.end
