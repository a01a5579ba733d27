* raw case ac of an rc ladder
vin in 0 dc 0 ac 1
r1 in mid 1k
c1 mid 0 1p
r2 mid out 2k
c2 out 0 0.3p

.control
set filetype=binary
save v(in) v(mid) v(out) i(vin)
ac dec 10 1meg 10g
write raw_ac.raw
.endc
.end
