* ridge-bias fbb generator subcircuits, sg13g2
* sizes in metres; the device subcircuits compute their own junctions
* on: the pbb's buffer-1 output, high while the pbb applies its bias

.subckt ridge_fbb_pbb vdd vss n1 n2 on out
xa1 n1 n1 vdd vdd sg13_lv_pmos w={a1_w} l={a1_l} m={pbb_mul_a}
xb1 vss vdd n1 vss sg13_lv_pmos w={b1_w} l={b1_l}
xa2 n2 n1 vdd vdd sg13_lv_pmos w={a2p_w} l={a2p_l}
xb2 n2 vss vss vss {pbb_b2_model} w={pbb_b2_w} l={pbb_b2_l} m={mul_n}
xi1n on n2 vss vss sg13_lv_nmos w={inv_n_w} l={inv_n_l}
xi1p on n2 vdd vdd sg13_lv_pmos w={inv_p_w} l={inv_p_l} m={mul_trip}
xo2n out on vss vss sg13_lv_nmos w={inv_n_w} l={inv_n_l} m={pbb_mul_out}
xo2p out on vdd vdd sg13_lv_pmos w={inv_p_w} l={inv_p_l} m={pbb_out_p}
.ends

* the stage-1 nmos xb1 sits in an isolated p-well of its own at vdd; the port on (the pbb's
* buffer-1 output) gates sky130's nbb and is left unused here, where buffer 1 stays an inverter
.subckt ridge_fbb_nbb vdd vss n1 n2 on out
xa1 n1 n1 vss vss sg13_lv_nmos w={a1_w} l={a1_l} m={nbb_mul_a}
xb1 vdd vss n1 vdd sg13_lv_nmos w={b1_w} l={b1_l}
xa2 n2 n1 vss vss sg13_lv_nmos w={a2n_w} l={a2n_l}
xb2 n2 vdd vdd vdd {nbb_b2_model} w={nbb_b2_w} l={nbb_b2_l} m={mul_p}
xi1n n3 n2 vss vss sg13_lv_nmos w={inv_n_w} l={inv_n_l}
xi1p n3 n2 vdd vdd sg13_lv_pmos w={inv_p_w} l={inv_p_l} m={mul_trip}
xo2n out n3 vss vss sg13_lv_nmos w={inv_n_w} l={inv_n_l} m={nbb_mul_out}
xo2p out n3 vdd vdd sg13_lv_pmos w={inv_p_w} l={inv_p_l} m={nbb_out_p}
.ends
