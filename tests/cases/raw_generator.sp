* raw case generator sweep with unequal vbsp and vbsn
vdd vdd 0 0.8
r1 vdd n1 1meg
d1 n1 n2 dmod
d2 n2 0 dmod
r2 vdd pbb 2meg
r3 pbb 0 1meg
r4 vdd nbb 1meg
r5 nbb 0 3meg
.model dmod d is=1e-14 n=1.2

.control
set filetype=binary
save v(vdd) v(n1) v(n2) v(pbb) v(nbb)
dc vdd 0.3 0.8 0.01
let vbsp = v(vdd) - v(pbb)
let vbsn = v(nbb)
write raw_generator.raw v(vdd) v(n1) v(n2) vbsp vbsn
.endc
.end
