* raw case op divider written as ascii
vdd vdd 0 1.8
r1 vdd a 1k
r2 a 0 2k

.control
set filetype=ascii
save v(vdd) v(a) i(vdd)
op
write ascii_op.raw
.endc
.end
