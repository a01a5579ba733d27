* ridge-bias fbb generator subcircuits

.subckt ridge_fbb_pbb vdd vss n1 n2 out
xa1 n1 n1 vdd vdd sky130_fd_pr__pfet_01v8 w={a1_w} l={a1_l} m={pbb_mul_a}
xb1 vss vdd n1 vss sky130_fd_pr__pfet_01v8 w={b1_w} l={b1_l}
xa2 n2 n1 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
xb2 n2 vss vss vss sky130_fd_pr__nfet_01v8 w={pbb_b2_w} l={pbb_b2_l} m={mul_n}
xi1n n3 n2 vss vss sky130_fd_pr__nfet_01v8 w={inv_n_w} l={inv_n_l}
xi1p n3 n2 vdd vdd sky130_fd_pr__pfet_01v8 w={inv_p_w} l={inv_p_l} m={mul_trip}
xo2n out n3 vss vss sky130_fd_pr__nfet_01v8 w={inv_n_w} l={inv_n_l} m={pbb_mul_out}
xo2p out n3 vdd vdd sky130_fd_pr__pfet_01v8 w={inv_p_w} l={inv_p_l} m={pbb_out_p}
.ends

* the stage-1 nmos xb1 sits in its own p-well at vdd, inside a deep n-well
.subckt ridge_fbb_nbb vdd vss n1 n2 out
xa1 n1 n1 vss vss sky130_fd_pr__nfet_01v8 w={a1_w} l={a1_l} m={nbb_mul_a}
xb1 vdd vss n1 vdd sky130_fd_pr__nfet_01v8 w={b1_w} l={b1_l}
xa2 n2 n1 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
xb2 n2 vdd vdd vdd sky130_fd_pr__pfet_01v8 w={nbb_b2_w} l={nbb_b2_l} m={mul_p}
xi1n n3 n2 vss vss sky130_fd_pr__nfet_01v8 w={inv_n_w} l={inv_n_l}
xi1p n3 n2 vdd vdd sky130_fd_pr__pfet_01v8 w={inv_p_w} l={inv_p_l} m={mul_trip}
xo2n out n3 vss vss sky130_fd_pr__nfet_01v8 w={inv_n_w} l={inv_n_l} m={nbb_mul_out}
xo2p out n3 vdd vdd sky130_fd_pr__pfet_01v8 w={inv_p_w} l={inv_p_l} m={nbb_out_p}
.ends
