# SG13G2 generator

The sections below are build/generator_sg13g2/report.md as `ridge-bias --jobs 3 generator --kit sg13g2` wrote it in a clean clone of commit 18ca76f on this 8-core machine. In the same build `signoff run signoff/fbb_gen_sg13g2.toml` ended in SIGNOFF OPEN: 14 of its 18 rows passed, and the four shunt rows of V_N2 failed with the figures that signoff/pending gives.

Made by `ridge-bias --jobs 3 generator --kit sg13g2`. The kit's typical models (cornerMOSlv.lib, section mos_tt, with the compiled models that its own .spiceinit loads) were used at every temperature, and each temperature lies between -40 C and 125 C, the range of the kit's own sg13g2_stdcell Liberty corners. The devices take their sizes in metres and compute their own junction areas and perimeters. Every generator deck sets gmin = 1e-18 S, which the PSP devices do not take, so N1 and N2 are checked with shunt resistors instead.

## Sizes

| device | type | W/L (um) | multiplier | fixed by |
|---|---|---|---|---|
| M_A1 | sg13_lv_pmos | 1/0.13 | 15 | eq. 3: the same device as M_B1, mul_A times wider; mul_A places V_N2 = VDD/2 nearest 0.45 V at 25 C in a DC sweep of 128 candidates |
| M_B1 | sg13_lv_pmos, n-well at ground | 1/0.13 | 1 | eq. 2: forward-biased by V_N1 to lower its threshold |
| M_A2 | sg13_lv_pmos | 1.12/0.13 | 1 | eq. 9 and 10: the cells' own PMOS, a finger of sg13g2_inv_8 |
| M_B2 | sg13_lv_nmos | 0.42/10 | 1 | eq. 9 and 10: one device, from the sink search |
| buffer 1 NMOS | sg13_lv_nmos | 0.42/4 | 1 | eq. 4: long, so the PMOS sets the switching point |
| buffer 1 PMOS | sg13_lv_pmos | 1/0.25 | 8 | eq. 4: the multiplier places the switching point nearest VDD/2 at 0.45 V and 25 C |
| buffer 2 | buffer 1 repeated |  | 64 | loaded levels: the largest power of two up to 64 at which every scanned cell keeps 90% levels at 25 C |
| NBB M_A1 | sg13_lv_nmos | 1/0.13 | 75 | eq. 3, mirrored; mul_A places the NBB transition nearest 0.45 V at 25 C |
| NBB M_B1 | sg13_lv_nmos, isolated p-well at VDD | 1/0.13 | 1 | eq. 2, mirrored |
| NBB M_A2 | sg13_lv_nmos | 0.74/0.13 | 1 | eq. 12: the cells' own NMOS, a finger of sg13g2_inv_8 |
| NBB M_B2 | sg13_lv_pmos | 10/3 | 1 | eq. 12: one device, from the sink search |
| NBB buffer 2 | buffer 1 repeated |  | 64 | as the PBB buffer 2 |

The sweep at 25 C places the PBB transition at 0.4475 V with mul_A = 15 (0.4410 V and 0.4535 V with one less and one more) and the NBB transition at 0.4498 V with mul_A = 75 (0.4489 V and 0.4508 V). Buffer 1 switches at 0.2217 V of a 0.45 V supply with 8 PMOS copies (0.2088 V and 0.2351 V with half and twice as many).

### Sink search

Each sink is one device, tried at sky130's width and each length from the kit's longest down (10, 8, 6, 5, 4, 3, 2.5, 2, 1.5, 1 um), then at the kit's widest finger (10 um). The first that places the transition, that is whose 128 reference multipliers give transitions on both sides of 0.45 V at 25 C, and whose channel carries more than its own drain junction at VGS = 0 and VDS = VDD/2 at -15, 25, 75 C, is the sink.

| network | sink (W/L um) | transitions over mul_A (V) | nearest mul_A | channel over junction at -15 / 25 / 75 C |  |
|---|---|---|---|---|---|
| PBB | sg13_lv_nmos 0.42/10 | 0.315 to 0.615 | 15 (0.4475 V) | 1.86e+06 / 2.96e+05 / 5.16e+04 | chosen |
| PBB | sg13_lv_nmos 0.42/8 | 0.317 to 0.635 | 11 (0.4484 V) | 2.02e+06 / 3.27e+05 / 5.8e+04 |  |
| PBB | sg13_lv_nmos 0.42/6 | 0.310 to 0.654 | 8 (0.4526 V) | 2.22e+06 / 3.69e+05 / 6.69e+04 |  |
| PBB | sg13_lv_nmos 0.42/5 | 0.332 to 0.665 | 6 (0.4446 V) | 2.35e+06 / 3.96e+05 / 7.29e+04 |  |
| PBB | sg13_lv_nmos 0.42/4 | 0.355 to 0.675 | 5 (0.4485 V) | 2.5e+06 / 4.29e+05 / 8.05e+04 |  |
| PBB | sg13_lv_nmos 0.42/3 | 0.305 to 0.686 | 4 (0.4505 V) | 2.66e+06 / 4.7e+05 / 9.05e+04 |  |
| PBB | sg13_lv_nmos 0.42/2.5 | 0.318 to 0.692 | 4 (0.4627 V) | 2.74e+06 / 4.93e+05 / 9.65e+04 |  |
| PBB | sg13_lv_nmos 0.42/2 | 0.331 to 0.697 | 3 (0.4466 V) | 2.81e+06 / 5.16e+05 / 1.03e+05 |  |
| PBB | sg13_lv_nmos 0.42/1.5 | 0.339 to 0.702 | 3 (0.4553 V) | 2.82e+06 / 5.34e+05 / 1.1e+05 |  |
| PBB | sg13_lv_nmos 0.42/1 | 0.333 to 0.701 | 3 (0.4510 V) | 2.64e+06 / 5.25e+05 / 1.14e+05 |  |
| NBB | sg13_lv_pmos 1/10 | no crossing | none | 846 / 61 / 5.76 |  |
| NBB | sg13_lv_pmos 1/8 | no crossing | none | 1.05e+03 / 75.8 / 7.17 |  |
| NBB | sg13_lv_pmos 1/6 | no crossing | none | 1.38e+03 / 100 / 9.49 |  |
| NBB | sg13_lv_pmos 1/5 | no crossing | none | 1.64e+03 / 119 / 11.3 |  |
| NBB | sg13_lv_pmos 1/4 | no crossing | none | 2.03e+03 / 148 / 14 |  |
| NBB | sg13_lv_pmos 1/3 | no crossing | none | 2.66e+03 / 194 / 18.4 |  |
| NBB | sg13_lv_pmos 1/2.5 | no crossing | none | 3.14e+03 / 229 / 21.8 |  |
| NBB | sg13_lv_pmos 1/2 | no crossing | none | 3.85e+03 / 281 / 26.7 |  |
| NBB | sg13_lv_pmos 1/1.5 | no crossing | none | 4.99e+03 / 363 / 34.5 |  |
| NBB | sg13_lv_pmos 1/1 | no crossing | none | 7.14e+03 / 517 / 48.9 |  |
| NBB | sg13_lv_pmos 10/10 | no crossing | none | 670 / 49.1 / 4.7 |  |
| NBB | sg13_lv_pmos 10/8 | no crossing | none | 833 / 61.1 / 5.85 |  |
| NBB | sg13_lv_pmos 10/6 | no crossing | none | 1.1e+03 / 80.7 / 7.75 |  |
| NBB | sg13_lv_pmos 10/5 | no crossing | none | 1.31e+03 / 96.2 / 9.24 |  |
| NBB | sg13_lv_pmos 10/4 | 0.300 to 0.347 | 128 (0.3475 V) | 1.62e+03 / 119 / 11.4 |  |
| NBB | sg13_lv_pmos 10/3 | 0.301 to 0.487 | 75 (0.4498 V) | 2.11e+03 / 156 / 15 | chosen |
| NBB | sg13_lv_pmos 10/2.5 | 0.303 to 0.540 | 35 (0.4492 V) | 2.49e+03 / 184 / 17.7 |  |
| NBB | sg13_lv_pmos 10/2 | 0.323 to 0.582 | 18 (0.4521 V) | 3.05e+03 / 225 / 21.7 |  |
| NBB | sg13_lv_pmos 10/1.5 | 0.325 to 0.616 | 8 (0.4466 V) | 3.93e+03 / 290 / 28 |  |
| NBB | sg13_lv_pmos 10/1 | 0.342 to 0.648 | 3 (0.4395 V) | 5.54e+03 / 408 / 39.5 |  |

## Transition supply

The supply at which V_N2 crosses VDD/2 (PBB rising, NBB falling), and the supply at which each buffered output falls through VDD/2 of forward bias. 'none' means no crossing from 0.30 to 0.80 V.

| temp (C) | PBB V_N2 (mV) | NBB V_N2 (mV) | V_BSP unloaded | V_BSN unloaded | V_BSP loaded | V_BSN loaded |
|---|---|---|---|---|---|---|
| -15 | 488.4 | 523.2 | 444.7 | 625.0 | 444.7 | 625.0 |
| 5 | 471.9 | 456.2 | 455.0 | 534.8 | 455.0 | 534.8 |
| 25 | 444.9 | 456.2 | 444.3 | 484.1 | 444.3 | 484.1 |
| 50 | 398.3 | 502.3 | 404.9 | 485.0 | 404.9 | 485.0 |
| 75 | 329.6 | 518.5 | 335.0 | 505.0 | 335.0 | 505.0 |

## Bias at the library supplies

Loaded by sg13g2_a21oi_1 3, sg13g2_and2_1 4, sg13g2_nand2_1 4, sg13g2_nand2b_1 4, sg13g2_nor2_1 4, sg13g2_nor2b_1 1, sg13g2_o21ai_1 5, sg13g2_or2_1 4, sg13g2_xnor2_1 8, sg13g2_xor2_1 3.

| temp (C) | VDD (V) | load | PBB V_N1 | PBB V_N2 | V_BSP | NBB V_N1 | NBB V_N2 | V_BSN | I_VDD (nA) | macro I_VPWR (nA) |
|---|---|---|---|---|---|---|---|---|---|---|
| -15 | 0.30 | loaded | 0.289 | 0.066 | 0.300 | 0.003 | 0.190 | 0.300 | 1.86 | 1.12 |
| -15 | 0.40 | loaded | 0.381 | 0.180 | 0.400 | 0.006 | 0.226 | 0.400 | 9.64 | 7.85 |
| -15 | 0.50 | loaded | 0.470 | 0.257 | 0.000 | 0.012 | 0.254 | 0.500 | 33.5 | 32.5 |
| -15 | 0.60 | loaded | 0.555 | 0.362 | 0.000 | 0.023 | 0.296 | 0.600 | 691 | 689 |
| -15 | 0.80 | loaded | 0.688 | 0.672 | -0.000 | 0.105 | 0.215 | 0.000 | 28.8 | 28.4 |
| -15 | 0.30 | unloaded | 0.289 | 0.066 | 0.300 | 0.003 | 0.190 | 0.300 | 1.12 | 1.12 |
| -15 | 0.40 | unloaded | 0.381 | 0.180 | 0.400 | 0.006 | 0.226 | 0.400 | 7.84 | 7.84 |
| -15 | 0.50 | unloaded | 0.470 | 0.257 | 0.000 | 0.012 | 0.254 | 0.500 | 32.5 | 32.5 |
| -15 | 0.60 | unloaded | 0.555 | 0.362 | 0.000 | 0.023 | 0.296 | 0.600 | 687 | 687 |
| -15 | 0.80 | unloaded | 0.688 | 0.672 | 0.000 | 0.105 | 0.215 | 0.000 | 28.4 | 28.4 |
| 5 | 0.30 | loaded | 0.289 | 0.048 | 0.300 | 0.003 | 0.190 | 0.300 | 5.41 | 3.17 |
| 5 | 0.40 | loaded | 0.382 | 0.141 | 0.400 | 0.006 | 0.215 | 0.400 | 16.4 | 11 |
| 5 | 0.50 | loaded | 0.470 | 0.280 | 0.000 | 0.012 | 0.245 | 0.500 | 197 | 194 |
| 5 | 0.60 | loaded | 0.554 | 0.428 | 0.000 | 0.024 | 0.286 | 0.000 | 140 | 140 |
| 5 | 0.80 | loaded | 0.682 | 0.762 | 0.000 | 0.114 | 0.073 | 0.000 | 18.2 | 17.4 |
| 5 | 0.30 | unloaded | 0.289 | 0.048 | 0.300 | 0.003 | 0.190 | 0.300 | 3.16 | 3.16 |
| 5 | 0.40 | unloaded | 0.382 | 0.141 | 0.400 | 0.006 | 0.215 | 0.400 | 11 | 11 |
| 5 | 0.50 | unloaded | 0.470 | 0.280 | 0.000 | 0.012 | 0.245 | 0.500 | 194 | 194 |
| 5 | 0.60 | unloaded | 0.554 | 0.428 | 0.000 | 0.024 | 0.286 | 0.000 | 140 | 140 |
| 5 | 0.80 | unloaded | 0.682 | 0.762 | 0.000 | 0.114 | 0.073 | 0.000 | 17.4 | 17.4 |
| 25 | 0.30 | loaded | 0.289 | 0.050 | 0.300 | 0.003 | 0.211 | 0.300 | 14.5 | 8.17 |
| 25 | 0.40 | loaded | 0.382 | 0.145 | 0.400 | 0.006 | 0.222 | 0.400 | 39.2 | 24.2 |
| 25 | 0.50 | loaded | 0.470 | 0.326 | 0.000 | 0.012 | 0.248 | 0.000 | 194 | 193 |
| 25 | 0.60 | loaded | 0.552 | 0.503 | 0.000 | 0.027 | 0.214 | 0.000 | 52.4 | 51 |
| 25 | 0.80 | loaded | 0.673 | 0.786 | 0.000 | 0.124 | 0.019 | 0.000 | 38.7 | 36.8 |
| 25 | 0.30 | unloaded | 0.289 | 0.050 | 0.300 | 0.003 | 0.211 | 0.300 | 8.16 | 8.16 |
| 25 | 0.40 | unloaded | 0.382 | 0.145 | 0.400 | 0.006 | 0.222 | 0.400 | 24.1 | 24.1 |
| 25 | 0.50 | unloaded | 0.470 | 0.326 | 0.000 | 0.012 | 0.248 | 0.000 | 193 | 193 |
| 25 | 0.60 | unloaded | 0.552 | 0.503 | 0.000 | 0.027 | 0.214 | 0.000 | 51 | 51 |
| 25 | 0.80 | unloaded | 0.673 | 0.786 | 0.000 | 0.124 | 0.019 | 0.000 | 36.8 | 36.8 |
| 50 | 0.30 | loaded | 0.289 | 0.070 | 0.300 | 0.003 | 0.241 | 0.300 | 47.1 | 26.3 |
| 50 | 0.40 | loaded | 0.381 | 0.202 | 0.391 | 0.006 | 0.268 | 0.400 | 1e+03 | 958 |
| 50 | 0.50 | loaded | 0.469 | 0.398 | 0.000 | 0.013 | 0.253 | 0.000 | 179 | 174 |
| 50 | 0.60 | loaded | 0.549 | 0.556 | 0.000 | 0.033 | 0.132 | 0.000 | 46.2 | 41.6 |
| 50 | 0.80 | loaded | 0.659 | 0.794 | 0.000 | 0.136 | 0.007 | 0.000 | 119 | 113 |
| 50 | 0.30 | unloaded | 0.289 | 0.070 | 0.300 | 0.003 | 0.241 | 0.300 | 26.3 | 26.3 |
| 50 | 0.40 | unloaded | 0.381 | 0.202 | 0.391 | 0.006 | 0.268 | 0.400 | 957 | 957 |
| 50 | 0.50 | unloaded | 0.469 | 0.398 | 0.000 | 0.013 | 0.253 | 0.000 | 174 | 174 |
| 50 | 0.60 | unloaded | 0.549 | 0.556 | 0.000 | 0.033 | 0.132 | 0.000 | 41.6 | 41.6 |
| 50 | 0.80 | unloaded | 0.659 | 0.794 | 0.000 | 0.136 | 0.007 | 0.000 | 113 | 113 |
| 75 | 0.30 | loaded | 0.289 | 0.121 | 0.300 | 0.003 | 0.255 | 0.300 | 156 | 92.6 |
| 75 | 0.40 | loaded | 0.381 | 0.282 | 0.000 | 0.006 | 0.318 | 0.400 | 124 | 87.5 |
| 75 | 0.50 | loaded | 0.467 | 0.442 | 0.000 | 0.015 | 0.279 | 0.500 | 913 | 844 |
| 75 | 0.60 | loaded | 0.542 | 0.574 | 0.000 | 0.043 | 0.083 | 0.000 | 116 | 102 |
| 75 | 0.80 | loaded | 0.645 | 0.797 | 0.000 | 0.150 | 0.004 | 0.000 | 375 | 358 |
| 75 | 0.30 | unloaded | 0.289 | 0.121 | 0.300 | 0.003 | 0.255 | 0.300 | 92.3 | 92.3 |
| 75 | 0.40 | unloaded | 0.381 | 0.282 | 0.000 | 0.006 | 0.318 | 0.400 | 80.2 | 80.2 |
| 75 | 0.50 | unloaded | 0.467 | 0.442 | 0.000 | 0.015 | 0.279 | 0.500 | 652 | 652 |
| 75 | 0.60 | unloaded | 0.542 | 0.574 | 0.000 | 0.043 | 0.083 | 0.000 | 102 | 102 |
| 75 | 0.80 | unloaded | 0.645 | 0.797 | 0.000 | 0.150 | 0.004 | 0.000 | 358 | 358 |

At 0.40 V and 25 C each sweep agrees with a separate operating point within 1 mV on every node and 1% on the supply current.

## Level scan

At each library supply at 25 C where the loaded generator applies a bias, 15 cells (those of the load and the kit's counterparts of sky130's library cells) are solved at every input vector with their wells at the loaded VPB and VNB and their inputs at the rails. The logic of each vector comes from the cell at the kit's 1.2 V with its wells at the rails, and a cell whose output misses its rail by more than 10% of VDD is left out. The worst levels are the highest logic-0 and the lowest logic-1 output over every cell and vector.

| corner | VPB (V) | VNB (V) | state | highest 0 (mV) | lowest 1 (mV) | cells left out |
|---|---|---|---|---|---|---|
| tt_025C_0v30_fbb | 0.000 | 0.300 | fbb | 0.7 | 300.0 | none |
| tt_025C_0v40_fbb | 0.000 | 0.400 | fbb | 0.1 | 400.0 | none |
| tt_025C_0v50_fbb | 0.500 | 0.000 | withdrawn, not scanned |  |  |  |
| tt_025C_0v60_fbb | 0.600 | 0.000 | withdrawn, not scanned |  |  |  |
| tt_025C_0v80_fbb | 0.800 | 0.000 | withdrawn, not scanned |  |  |  |

## Output stage

Buffer 2 follows sky130's rule: from one copy of buffer 1, the PBB and the NBB multiplier are doubled in turn while every cell of the level scan keeps its levels at every library supply at 25 C that the loaded generator biases, up to 64 copies. The scan was first run with the wells at full forward bias, VPB = 0 V and VNB = VDD:

| VDD (V) | highest 0 (mV) | lowest 1 (mV) | cells left out |
|---|---|---|---|
| 0.30 | 0.7 | 300.0 | none |
| 0.40 | 0.1 | 400.0 | none |
| 0.50 | 0.1 | 500.0 | none |
| 0.60 | 0.1 | 600.0 | none |
| 0.80 | 9.9 | 792.2 | none |

So every cell keeps its levels with its wells at full forward bias (VPB = 0, VNB = VDD) at 25 C at every library supply, and a loaded output lies between the rails, so buffer 2 takes the 64 copies of its area limit, the most that the doubling rule tries, without its trials: 64 PBB and 64 NBB copies.

## Shunt check

The sweep at -15 C is run again with 1e-12 S from each of N1 and N2 of both networks to ground. Every node is held to 1% of VDD at 0.40 V, as sky130's generator is held at a tenfold smaller gmin. A move past the limit does not stop the study: the move of each N node at 0.40 V and -15 C is also a row of signoff/fbb_gen_sg13g2.toml, whose bench solves the macro beside a shunted copy and holds each move to the same limit.

Loaded:

| node | move at 0.40 V (mV) | largest move (mV) | at VDD (V) |
|---|---|---|---|
| pbb_n1 | 0.214 | 0.224 | 0.33 |
| pbb_n2 | 7.956 | 9.839 | 0.38 |
| vbsp | 0.002 | 444.022 | 0.45 |
| nbb_n1 | 0.003 | 0.005 | 0.61 |
| nbb_n2 | 16.915 | 19.855 | 0.31 |
| vbsn | 0.000 | 604.738 | 0.61 |

| transition | without shunts (mV) | with shunts (mV) |
|---|---|---|
| pbb_n2 | 488.4 | 503.1 |
| nbb_n2 | 523.2 | 455.3 |
| vbsp | 444.7 | 455.0 |
| vbsn | 625.0 | 595.2 |

The loaded check fails: the largest move at 0.40 V is 16.915 mV of nbb_n2 against a limit of 4 mV.

Unloaded:

| node | move at 0.40 V (mV) | largest move (mV) | at VDD (V) |
|---|---|---|---|
| pbb_n1 | 0.214 | 0.224 | 0.33 |
| pbb_n2 | 7.953 | 9.845 | 0.38 |
| vbsp | 0.002 | 444.006 | 0.45 |
| nbb_n1 | 0.003 | 0.005 | 0.61 |
| nbb_n2 | 16.934 | 19.831 | 0.31 |
| vbsn | 0.000 | 604.727 | 0.61 |

| transition | without shunts (mV) | with shunts (mV) |
|---|---|---|
| pbb_n2 | 488.4 | 503.1 |
| nbb_n2 | 523.2 | 455.3 |
| vbsp | 444.7 | 455.0 |
| vbsn | 625.0 | 595.2 |

The unloaded check fails: the largest move at 0.40 V is 16.934 mV of nbb_n2 against a limit of 4 mV.

## Settling

Each transient ramps the supply in 1 us, from 0 V with every node at 0 V (power-up) or from the operating point at its first supply (step), with the wells of the load on the outputs, and runs for 40 s. An output has settled at the time after which it stays within 10 mV of its loaded DC level at the final supply.

| run | from (V) | to (V) | temp (C) | V_BSP final (V) | V_BSP (s) | V_BSN final (V) | V_BSN (s) |
|---|---|---|---|---|---|---|---|
| power-up | 0.00 | 0.30 | -15 | 0.300 | 0.000784 | 0.300 | 7.97e-06 |
| power-up | 0.00 | 0.30 | 25 | 0.300 | 0.00012 | 0.300 | 4.09e-06 |
| power-up | 0.00 | 0.30 | 75 | 0.300 | 4.47e-05 | 0.300 | 2.36e-06 |

The slowest output that settled is V_BSP after the power-up from 0.00 V to 0.30 V at -15 C, 0.000784 s.

## Sink rules

From `ridge-bias --jobs 3 generator --kit sg13g2`.

Each sink candidate sits at VGS = 0 with |VDS| = 0.40 V and its source and bulk at 0 V. Its channel current is the current through its source and its junction current the current through its bulk, in the typical sections (mos_tt of cornerMOSlv.lib and cornerMOShv.lib) at -15, 25 and 75 C. The sensing devices sit at VDD = 0.45 V with |VGS| = 0.225 V and |VDS| = 0.225 V, the PMOS with its source and n-well at VDD. The log10 spread is the sample standard deviation of log10 of the channel current over 50 dies of mos_tt_stat at 25 C, one deck a die (seeds 1000 to 1049), with the sensing devices and every candidate of a die in its deck. ngspice draws the kit's process parameters once a deck, as it reads the deck, from the deck's .option seed.

Rule 1 asks a channel of at least 10 times the junction at every temperature. Rule 2 asks a spread of at most 0.5 of the sensing device's of the same generator. The chosen sink is the passing candidate with the largest channel current at 25 C.

| Generator | Device | W/L (um) | Channel -15/25/75 C (A) | Junction -15/25/75 C (A) | Channel/junction -15/25/75 C | log10 spread | Rule 1 | Rule 2 |
|---|---|---|---|---|---|---|---|---|
| PBB | sg13_lv_pmos (sensing) | 1/0.13 | 1.14e-09 / 5.35e-09 / 2.69e-08 | 1.91e-17 / 3.8e-15 / 5.59e-13 | - | 0.168 | - | - |
| PBB | sg13_lv_nmos | 1/1 | 1.66e-11 / 1.57e-10 / 1.42e-09 | 8.2e-18 / 3.89e-16 / 1.57e-14 | 2.03e+06 / 4.03e+05 / 9.04e+04 | 0.547 | pass | fail |
| PBB | sg13_lv_nmos | 1/2 | 1.65e-11 / 1.45e-10 / 1.22e-09 | 8.2e-18 / 3.89e-16 / 1.57e-14 | 2.01e+06 / 3.72e+05 / 7.76e+04 | 0.535 | pass | fail |
| PBB | sg13_lv_nmos | 1/4 | 1.4e-11 / 1.15e-10 / 9.13e-10 | 8.2e-18 / 3.89e-16 / 1.57e-14 | 1.71e+06 / 2.96e+05 / 5.81e+04 | 0.522 | pass | fail |
| PBB | sg13_lv_nmos | 1/8 | 1.09e-11 / 8.52e-11 / 6.38e-10 | 8.2e-18 / 3.89e-16 / 1.57e-14 | 1.33e+06 / 2.19e+05 / 4.06e+04 | 0.509 | pass | fail |
| PBB | sg13_hv_nmos | 1/1 | 5.29e-16 / 6.94e-15 / 2.93e-13 | 5.48e-17 / 2.12e-16 / 1.3e-15 | 9.66 / 32.8 / 226 | 0.157 | fail | fail |
| PBB | sg13_hv_nmos | 1/2 | 5.1e-16 / 6.18e-15 / 2.62e-13 | 5.48e-17 / 2.12e-16 / 1.3e-15 | 9.31 / 29.2 / 202 | 0.151 | fail | fail |
| PBB | sg13_hv_nmos | 1/4 | 4.79e-16 / 4.48e-15 / 1.83e-13 | 5.48e-17 / 2.12e-16 / 1.3e-15 | 8.74 / 21.2 / 141 | 0.146 | fail | fail |
| PBB | sg13_hv_nmos | 1/8 | 4.49e-16 / 2.88e-15 / 1.1e-13 | 5.48e-17 / 2.12e-16 / 1.3e-15 | 8.19 / 13.6 / 84.7 | 0.138 | fail | fail |
| PBB | sg13_lv_nmos | 0.42/10 | 4.44e-12 / 3.5e-11 / 2.64e-10 | 3.66e-18 / 1.79e-16 / 7.59e-15 | 1.21e+06 / 1.96e+05 / 3.48e+04 | 0.518 | pass | fail |
| NBB | sg13_lv_nmos (sensing) | 1/0.13 | 7.58e-10 / 3.54e-09 / 1.75e-08 | 4.94e-18 / 2.37e-16 / 9.76e-15 | - | 0.523 | - | - |
| NBB | sg13_lv_pmos | 1/1 | 1.37e-13 / 1.97e-12 / 2.75e-11 | 3.28e-17 / 6.51e-15 / 9.53e-13 | 4.18e+03 / 303 / 28.8 | 0.175 | pass | pass |
| NBB | sg13_lv_pmos | 1/2 | 7.4e-14 / 1.07e-12 / 1.5e-11 | 3.28e-17 / 6.51e-15 / 9.53e-13 | 2.25e+03 / 165 / 15.7 | 0.177 | pass | pass |
| NBB | sg13_lv_pmos | 1/4 | 3.91e-14 / 5.63e-13 / 7.85e-12 | 3.28e-17 / 6.51e-15 / 9.53e-13 | 1.19e+03 / 86.5 / 8.24 | 0.177 | fail | pass |
| NBB | sg13_lv_pmos | 1/8 | 2.03e-14 / 2.89e-13 / 4.01e-12 | 3.28e-17 / 6.51e-15 / 9.53e-13 | 617 / 44.4 / 4.21 | 0.178 | fail | pass |
| NBB | sg13_hv_pmos | 1/1 | 6.21e-16 / 1.21e-14 / 5.3e-13 | 7.14e-19 / 1.12e-16 / 2.17e-14 | 869 / 108 / 24.4 | 0.102 | pass | pass |
| NBB | sg13_hv_pmos | 1/2 | 4.8e-16 / 4.87e-15 / 2.14e-13 | 7.14e-19 / 1.12e-16 / 2.17e-14 | 672 / 43.6 / 9.87 | 0.096 | fail | pass |
| NBB | sg13_hv_pmos | 1/4 | 4.34e-16 / 2.34e-15 / 9.59e-14 | 7.14e-19 / 1.12e-16 / 2.17e-14 | 607 / 21 / 4.42 | 0.086 | fail | pass |
| NBB | sg13_hv_pmos | 1/8 | 4.15e-16 / 1.31e-15 / 4.56e-14 | 7.14e-19 / 1.12e-16 / 2.17e-14 | 582 / 11.7 / 2.1 | 0.072 | fail | pass |
| NBB | sg13_lv_pmos | 10/3 | 4.12e-13 / 6.09e-12 / 8.63e-11 | 3.35e-16 / 6.69e-14 / 9.79e-12 | 1.23e+03 / 91.1 / 8.82 | 0.182 | fail | pass |

No PBB candidate passes both rules, so the SG13G2 PBB tracks the NMOS die.

NBB sink: sg13_lv_pmos 1/1 um, 1.97e-12 A at 25 C, the largest channel current of the 3 passing candidates.

The PBB sink sg13_lv_nmos 0.42/10 um: rule 1 pass (channel at least 3.48e+04 times its junction, at 75 C, against 10), rule 2 fail (spread 0.518 against 0.5 of the sensing sg13_lv_pmos 1/0.13's 0.168, 0.084). It spreads more than half as far as the sensing device, so the PBB transition follows the NMOS die too.

The NBB sink sg13_lv_pmos 10/3 um: rule 1 fail (channel at least 8.82 times its junction, at 75 C, against 10), rule 2 pass (spread 0.182 against 0.5 of the sensing sg13_lv_nmos 1/0.13's 0.523, 0.262). At 75 C its drain junction carries more than a tenth of its channel, so there the junction's own temperature law weighs on the transition.

The least current read was 7.14e-19 A, 7.14e+05 times the abstol of 1e-24 A. The study ran 53 decks in 18.2 CPU-s, 0.34 CPU-s a deck.

## Cost

CPU-seconds of each deck's own ngspice run, one thread a run; a deck read from the cache counts the run that wrote it.

| deck | decks | CPU-s each | CPU-s in all |
|---|---|---|---|
| sink search | 20 | 4.37 to 5.39 | 95.5 |
| sink junctions | 6 | 0.14 to 0.21 | 1.1 |
| reference search | 1 | 4.39 to 4.39 | 4.4 |
| trip search | 1 | 12.50 to 12.50 | 12.5 |
| dc sweep unloaded | 5 | 0.19 to 0.20 | 1.0 |
| dc sweep loaded | 5 | 6.84 to 13.89 | 56.8 |
| operating point | 2 | 0.18 to 6.35 | 6.5 |
| shunt check | 2 | 0.19 to 12.42 | 12.6 |
| power-up transient | 3 | 20.54 to 21.06 | 62.4 |
