* ridge-bias fbb generator subcircuits
* on: the pbb's buffer-1 output, high while the pbb applies its bias

.subckt ridge_fbb_pbb vdd vss n1 n2 on out
xa1 n1 n1 vdd vdd sky130_fd_pr__pfet_01v8 w={a1_w} l={a1_l} ad={a1_ad} as={a1_ad} pd={a1_pd} ps={a1_pd} m={pbb_mul_a}
xb1 vss vdd n1 vss sky130_fd_pr__pfet_01v8 w={b1_w} l={b1_l} ad={b1_ad} as={b1_ad} pd={b1_pd} ps={b1_pd}
xa2 n2 n1 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad={a2p_ad} as={a2p_ad} pd={a2p_pd} ps={a2p_pd}
xb2 n2 vss vss vss sky130_fd_pr__{pbb_b2_model} w={pbb_b2_w} l={pbb_b2_l} ad={pbb_b2_ad} as={pbb_b2_ad} pd={pbb_b2_pd} ps={pbb_b2_pd} m={mul_n}
xi1n on n2 vss vss sky130_fd_pr__nfet_01v8 w={inv_n_w} l={inv_n_l} ad={inv_n_ad} as={inv_n_ad} pd={inv_n_pd} ps={inv_n_pd}
xi1p on n2 vdd vdd sky130_fd_pr__pfet_01v8 w={inv_p_w} l={inv_p_l} ad={inv_p_ad} as={inv_p_ad} pd={inv_p_pd} ps={inv_p_pd} m={mul_trip}
xo2n out on vss vss sky130_fd_pr__nfet_01v8 w={inv_n_w} l={inv_n_l} ad={inv_n_ad} as={inv_n_ad} pd={inv_n_pd} ps={inv_n_pd} m={pbb_mul_out}
xo2p out on vdd vdd sky130_fd_pr__pfet_01v8 w={inv_p_w} l={inv_p_l} ad={inv_p_ad} as={inv_p_ad} pd={inv_p_pd} ps={inv_p_pd} m={pbb_out_p}
.ends

* the stage-1 nmos xb1 sits in its own p-well at vdd, inside a deep n-well; buffer 1 is a nand of n2 and the
* pbb's buffer-1 output on, which is high while the pbb applies its bias, so the nbb applies its bias only then
.subckt ridge_fbb_nbb vdd vss n1 n2 on out
xa1 n1 n1 vss vss sky130_fd_pr__nfet_01v8 w={a1_w} l={a1_l} ad={a1_ad} as={a1_ad} pd={a1_pd} ps={a1_pd} m={nbb_mul_a}
xb1 vdd vss n1 vdd sky130_fd_pr__nfet_01v8 w={b1_w} l={b1_l} ad={b1_ad} as={b1_ad} pd={b1_pd} ps={b1_pd}
xa2 n2 n1 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad={a2n_ad} as={a2n_ad} pd={a2n_pd} ps={a2n_pd}
xb2 n2 vdd vdd vdd sky130_fd_pr__{nbb_b2_model} w={nbb_b2_w} l={nbb_b2_l} ad={nbb_b2_ad} as={nbb_b2_ad} pd={nbb_b2_pd} ps={nbb_b2_pd} m={mul_p}
xi1n n3 n2 ng vss sky130_fd_pr__nfet_01v8 w={inv_n_w} l={inv_n_l} ad={inv_n_ad} as={inv_n_ad} pd={inv_n_pd} ps={inv_n_pd}
xg1n ng on vss vss sky130_fd_pr__nfet_01v8 w={inv_n_w} l={inv_n_l} ad={inv_n_ad} as={inv_n_ad} pd={inv_n_pd} ps={inv_n_pd}
xi1p n3 n2 vdd vdd sky130_fd_pr__pfet_01v8 w={inv_p_w} l={inv_p_l} ad={inv_p_ad} as={inv_p_ad} pd={inv_p_pd} ps={inv_p_pd} m={mul_trip}
xg1p n3 on vdd vdd sky130_fd_pr__pfet_01v8 w={inv_p_w} l={inv_p_l} ad={inv_p_ad} as={inv_p_ad} pd={inv_p_pd} ps={inv_p_pd} m={gate_p}
xo2n out n3 vss vss sky130_fd_pr__nfet_01v8 w={inv_n_w} l={inv_n_l} ad={inv_n_ad} as={inv_n_ad} pd={inv_n_pd} ps={inv_n_pd} m={nbb_mul_out}
xo2p out n3 vdd vdd sky130_fd_pr__pfet_01v8 w={inv_p_w} l={inv_p_l} ad={inv_p_ad} as={inv_p_ad} pd={inv_p_pd} ps={inv_p_pd} m={nbb_out_p}
.ends
