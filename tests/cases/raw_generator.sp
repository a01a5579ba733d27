* raw case generator sweep with unequal vbsp and vbsn
.lib $PDK_ROOT/$PDK/libs.tech/combined/sky130.lib.spice tt

.temp -15
.option gmin=1e-18 abstol=1e-21 itl1=1000 itl2=1000 itl6=1000

* ridge-bias fbb generator subcircuits
* on: the pbb's buffer-1 output, high while the pbb applies its bias

.subckt ridge_fbb_pbb vdd vss n1 n2 on out
xa1 n1 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.26 as=0.26 pd=2.52 ps=2.52 m=2
xb1 vss vdd n1 vss sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.26 as=0.26 pd=2.52 ps=2.52
xa2 n2 n1 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.26 as=0.26 pd=2.52 ps=2.52
xb2 n2 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=20 ad=0.1092 as=0.1092 pd=1.36 ps=1.36 m=1
xi1n on n2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1092 as=0.1092 pd=1.36 ps=1.36
xi1p on n2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.26 as=0.26 pd=2.52 ps=2.52 m=8
xo2n out on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1092 as=0.1092 pd=1.36 ps=1.36 m=64
xo2p out on vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.26 as=0.26 pd=2.52 ps=2.52 m=512
.ends

* the stage-1 nmos xb1 sits in its own p-well at vdd, inside a deep n-well; buffer 1 is a nand of n2 and the
* pbb's buffer-1 output on, which is high while the pbb applies its bias, so the nbb applies its bias only then
.subckt ridge_fbb_nbb vdd vss n1 n2 on out
xa1 n1 n1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.26 as=0.26 pd=2.52 ps=2.52 m=32
xb1 vdd vss n1 vdd sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.26 as=0.26 pd=2.52 ps=2.52
xa2 n2 n1 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.169 as=0.169 pd=1.82 ps=1.82
xb2 n2 vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.26 as=0.26 pd=2.52 ps=2.52 m=1
xi1n n3 n2 ng vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1092 as=0.1092 pd=1.36 ps=1.36
xg1n ng on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1092 as=0.1092 pd=1.36 ps=1.36 m=8
xi1p n3 n2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.26 as=0.26 pd=2.52 ps=2.52 m=8
xg1p n3 on vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.26 as=0.26 pd=2.52 ps=2.52
xo2n out n3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1092 as=0.1092 pd=1.36 ps=1.36 m=8
xo2p out n3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.26 as=0.26 pd=2.52 ps=2.52 m=64
.ends


vdd vdd 0 0.46
xpbb vdd 0 pbb_n1 pbb_n2 pbb_on vpb ridge_fbb_pbb
xnbb vdd 0 nbb_n1 nbb_n2 pbb_on vnb ridge_fbb_nbb


.control
set filetype=binary
save v(vdd) pbb_n1 pbb_n2 vpb nbb_n1 nbb_n2 vnb i(vdd) 
dc vdd 0.46 0.6 0.02
let vbsp = v(vdd) - v(vpb)
let vbsn = v(vnb)
write raw_generator.raw v(vdd) pbb_n1 pbb_n2 nbb_n1 nbb_n2 vbsp vbsn i(vdd)
.endc
.end
