* raw case several plots in one file
vin in 0 pulse(0 1 0 0.1n 0.1n 1n 3n) ac 1
r1 in out 1k
c1 out 0 0.2p
r2 out 0 4k

.control
set filetype=binary
set appendwrite
save v(in) v(out) i(vin)
op
write raw_multi.raw
dc vin 0 1 0.1
write raw_multi.raw
ac dec 5 1meg 1g
write raw_multi.raw
tran 20p 2n
write raw_multi.raw
.endc
.end
