* raw case tran of an rc step
vin in 0 pulse(0 1.8 0.2n 0.1n 0.1n 2n 5n)
r1 in out 1k
c1 out 0 0.5p
.temp 50

.control
set filetype=binary
save v(in) v(out) i(vin)
tran 20p 4n
write raw_tran.raw
.endc
.end
