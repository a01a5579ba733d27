# Generator

Made by `ridge-bias --jobs 5 generator`. The typical (tt) models of the kit were used at every temperature, and each temperature lies between -40 C and 100 C, the range of the kit's own hd Liberty corners. Every generator deck ran at gmin = 1e-18 S.

## Sizes

| device | type | W/L (um) | multiplier | fixed by |
|---|---|---|---|---|
| M_A1 | pfet_01v8 | 1/0.15 | 2 | eq. 3: the same device as M_B1, mul_A times wider; mul_A places V_N2 = VDD/2 nearest 0.45 V at 25 C in a DC sweep of 128 candidates |
| M_B1 | pfet_01v8, n-well at ground | 1/0.15 | 1 | eq. 2: forward-biased by V_N1 to lower its threshold |
| M_A2 | pfet_01v8_hvt | 1/0.15 | 1 | eq. 9 and 10: the cells' own PMOS at 1/0.15 um |
| M_B2 | nfet_01v8 | 0.42/20 | 1 | eq. 9 and 10: one long device, so that process moves it little |
| buffer 1 NMOS | nfet_01v8 | 0.42/4 | 1 | eq. 4: long, so the PMOS sets the switching point |
| buffer 1 PMOS | pfet_01v8 | 1/0.25 | 8 | eq. 4: the multiplier places the switching point nearest VDD/2 at 0.45 V and 25 C |
| buffer 2 | buffer 1 repeated |  | 8 | loaded levels: the largest power of two up to 64 at which every library cell keeps 90% levels at 25 C |
| NBB M_A1 | nfet_01v8 | 1/0.15 | 32 | eq. 3, mirrored; mul_A places the NBB transition nearest 0.45 V at 25 C |
| NBB M_B1 | nfet_01v8, p-well at VDD in a deep n-well | 1/0.15 | 1 | eq. 2, mirrored |
| NBB M_A2 | nfet_01v8 | 0.65/0.15 | 1 | eq. 12: the cells' own NMOS at 0.65/0.15 um |
| NBB M_B2 | pfet_01v8_lvt | 1/8 | 1 | eq. 12: pfet_01v8 conducts no more than its own drain junction at VGS = 0 at any length from 0.35 um, so the sink is the kit's low-threshold PMOS |
| NBB buffer 2 | buffer 1 repeated |  | 4 | loaded levels, as the PBB buffer 2 |

The sweep at 25 C places the PBB transition at 0.448 V with mul_A = 2 and the NBB transition at 0.450 V with mul_A = 32. Buffer 1 switches at 0.224 V of a 0.45 V supply. Every device carries the junction area and perimeter of its width with 0.26 um of diffusion beyond the gate.

## Transition supply

The supply at which V_N2 crosses VDD/2 (PBB rising, NBB falling), and the supply at which each buffered output falls through VDD/2 of forward bias. 'none' means no crossing from 0.30 to 0.80 V.

| temp (C) | PBB V_N2 (mV) | NBB V_N2 (mV) | V_BSP unloaded | V_BSN unloaded | V_BSP loaded | V_BSN loaded |
|---|---|---|---|---|---|---|
| -15 | 616.4 | 442.8 | 615.0 | 445.0 | 610.7 | none |
| 5 | 538.9 | 446.9 | 535.0 | 445.0 | 531.4 | 440.1 |
| 25 | 448.3 | 450.0 | 445.0 | 454.8 | 442.0 | 443.3 |
| 50 | none | 452.4 | none | 445.0 | none | 443.7 |
| 75 | none | 452.5 | none | 445.0 | none | 444.6 |

## Bias at the library supplies

Loaded by the wells of ks8 (inv_8 4, nand2_1 25, nand3_4 2, xor2_1 15), its inputs held at a = 0x5a, b = 0x33, carry_in = 0.

| temp (C) | VDD (V) | load | PBB V_N1 | PBB V_N2 | V_BSP | NBB V_N1 | NBB V_N2 | V_BSN | I_VDD (nA) |
|---|---|---|---|---|---|---|---|---|---|
| -15 | 0.30 | loaded | 0.247 | 0.001 | 0.107 | 0.034 | 0.296 | 0.047 | 0.0847 |
| -15 | 0.40 | loaded | 0.324 | 0.002 | 0.185 | 0.079 | 0.372 | 0.130 | 1.69 |
| -15 | 0.50 | loaded | 0.392 | 0.006 | 0.258 | 0.129 | 0.030 | 0.000 | 23.7 |
| -15 | 0.60 | loaded | 0.449 | 0.145 | 0.326 | 0.180 | 0.004 | 0.000 | 281 |
| -15 | 0.80 | loaded | 0.543 | 0.798 | 0.000 | 0.282 | 0.000 | 0.000 | 0.297 |
| -15 | 0.30 | unloaded | 0.247 | 0.001 | 0.300 | 0.034 | 0.296 | 0.300 | 0.000252 |
| -15 | 0.40 | unloaded | 0.324 | 0.002 | 0.400 | 0.079 | 0.372 | 0.400 | 0.000705 |
| -15 | 0.50 | unloaded | 0.392 | 0.006 | 0.500 | 0.129 | 0.030 | 0.000 | 0.00258 |
| -15 | 0.60 | unloaded | 0.449 | 0.145 | 0.600 | 0.180 | 0.004 | 0.000 | 0.0121 |
| -15 | 0.80 | unloaded | 0.543 | 0.798 | 0.000 | 0.282 | 0.000 | 0.000 | 0.295 |
| 5 | 0.30 | loaded | 0.248 | 0.003 | 0.137 | 0.042 | 0.296 | 0.097 | 0.255 |
| 5 | 0.40 | loaded | 0.324 | 0.007 | 0.214 | 0.088 | 0.373 | 0.189 | 4.13 |
| 5 | 0.50 | loaded | 0.391 | 0.036 | 0.289 | 0.138 | 0.037 | 0.000 | 39.1 |
| 5 | 0.60 | loaded | 0.447 | 0.575 | 0.000 | 0.189 | 0.006 | 0.000 | 0.0785 |
| 5 | 0.80 | loaded | 0.536 | 0.799 | 0.000 | 0.291 | 0.000 | 0.000 | 1.38 |
| 5 | 0.30 | unloaded | 0.248 | 0.003 | 0.300 | 0.042 | 0.296 | 0.300 | 0.00224 |
| 5 | 0.40 | unloaded | 0.324 | 0.007 | 0.400 | 0.088 | 0.373 | 0.400 | 0.00578 |
| 5 | 0.50 | unloaded | 0.391 | 0.036 | 0.500 | 0.138 | 0.037 | 0.000 | 0.0189 |
| 5 | 0.60 | unloaded | 0.447 | 0.575 | 0.000 | 0.189 | 0.006 | 0.000 | 0.0765 |
| 5 | 0.80 | unloaded | 0.536 | 0.799 | 0.000 | 0.291 | 0.000 | 0.000 | 1.38 |
| 25 | 0.30 | loaded | 0.249 | 0.011 | 0.167 | 0.050 | 0.296 | 0.156 | 0.743 |
| 25 | 0.40 | loaded | 0.324 | 0.036 | 0.246 | 0.098 | 0.373 | 0.247 | 9.89 |
| 25 | 0.50 | loaded | 0.389 | 0.460 | 0.000 | 0.148 | 0.044 | 0.000 | 0.109 |
| 25 | 0.60 | loaded | 0.442 | 0.594 | 0.000 | 0.199 | 0.007 | 0.000 | 0.383 |
| 25 | 0.80 | loaded | 0.528 | 0.800 | 0.000 | 0.301 | 0.000 | 0.000 | 5.25 |
| 25 | 0.30 | unloaded | 0.249 | 0.011 | 0.300 | 0.050 | 0.296 | 0.300 | 0.0147 |
| 25 | 0.40 | unloaded | 0.324 | 0.036 | 0.400 | 0.098 | 0.373 | 0.400 | 0.0354 |
| 25 | 0.50 | unloaded | 0.389 | 0.460 | 0.000 | 0.148 | 0.044 | 0.000 | 0.106 |
| 25 | 0.60 | unloaded | 0.442 | 0.594 | 0.000 | 0.199 | 0.007 | 0.000 | 0.38 |
| 25 | 0.80 | unloaded | 0.528 | 0.800 | 0.000 | 0.301 | 0.000 | 0.000 | 5.24 |
| 50 | 0.30 | loaded | 0.249 | 0.183 | 0.000 | 0.061 | 0.295 | 0.230 | 1.59 |
| 50 | 0.40 | loaded | 0.323 | 0.374 | 0.000 | 0.110 | 0.372 | 0.318 | 17.1 |
| 50 | 0.50 | loaded | 0.385 | 0.492 | 0.000 | 0.160 | 0.050 | 0.000 | 0.677 |
| 50 | 0.60 | loaded | 0.435 | 0.598 | 0.000 | 0.211 | 0.009 | 0.000 | 2.11 |
| 50 | 0.80 | loaded | 0.516 | 0.800 | 0.000 | 0.313 | 0.001 | 0.000 | 22.1 |
| 50 | 0.30 | unloaded | 0.249 | 0.183 | 0.000 | 0.061 | 0.295 | 0.300 | 0.111 |
| 50 | 0.40 | unloaded | 0.323 | 0.374 | 0.000 | 0.110 | 0.372 | 0.400 | 0.242 |
| 50 | 0.50 | unloaded | 0.385 | 0.492 | 0.000 | 0.160 | 0.050 | 0.000 | 0.665 |
| 50 | 0.60 | unloaded | 0.435 | 0.598 | 0.000 | 0.211 | 0.009 | 0.000 | 2.1 |
| 50 | 0.80 | unloaded | 0.516 | 0.800 | 0.000 | 0.313 | 0.001 | 0.000 | 22.1 |
| 75 | 0.30 | loaded | 0.249 | 0.281 | 0.000 | 0.072 | 0.294 | 0.281 | 4.21 |
| 75 | 0.40 | loaded | 0.321 | 0.390 | 0.000 | 0.122 | 0.369 | 0.373 | 38.7 |
| 75 | 0.50 | loaded | 0.379 | 0.496 | 0.000 | 0.172 | 0.054 | 0.000 | 3.22 |
| 75 | 0.60 | loaded | 0.425 | 0.599 | 0.000 | 0.223 | 0.010 | 0.000 | 9.05 |
| 75 | 0.80 | loaded | 0.503 | 0.800 | 0.000 | 0.326 | 0.001 | 0.000 | 76.6 |
| 75 | 0.30 | unloaded | 0.249 | 0.281 | 0.000 | 0.072 | 0.294 | 0.300 | 0.567 |
| 75 | 0.40 | unloaded | 0.321 | 0.390 | 0.000 | 0.122 | 0.369 | 0.400 | 1.23 |
| 75 | 0.50 | unloaded | 0.379 | 0.496 | 0.000 | 0.172 | 0.054 | 0.000 | 3.17 |
| 75 | 0.60 | unloaded | 0.425 | 0.599 | 0.000 | 0.223 | 0.010 | 0.000 | 8.99 |
| 75 | 0.80 | unloaded | 0.503 | 0.800 | 0.000 | 0.326 | 0.001 | 0.000 | 76.5 |

The supply current of a loaded row includes the adder's own leakage; the unloaded row is the macro's leakage.

Buffer 2 (8 and 4 copies of buffer 1) is sized so that every library cell keeps its levels at 25 C. Against the unloaded outputs the load then costs 0.133 V of V_BSP and 0.144 V of V_BSN at 0.30 V, and 0.154 V of V_BSP and 0.153 V of V_BSN at 0.40 V.

## Libraries and levels

Each biased point is scanned with the inputs at the rails and then at the lowest logic-1 and the highest logic-0 output of the cells that hold their levels, until those move by at most 1 mV.

| corner | VPB (V) | VNB (V) | state | input levels at the end (mV) | cells left out by the level scan |
|---|---|---|---|---|---|
| tt_n15C_0v30_fbb | 0.193 | 0.047 | fbb | 0.0 / 300.0 | a21oi_2 (Y holds 22.4% of its swing at A1=1, A2=0, B1=0 with inputs at 0.0 and 300.0 mV); buf_2 (X holds 86.0% of its swing at A=1 with inputs at 0.0 and 300.0 mV); fa_1 (SUM holds 62.8% of its swing at A=0, B=1, CIN=1, COUT holds 84.1% of its swing at A=0, B=1, CIN=1 with inputs at 0.0 and 300.0 mV); inv_8 (Y holds 86.3% of its swing at A=0 with inputs at 0.0 and 300.0 mV); mux2i_1 (Y holds 32.4% of its swing at A0=1, A1=0, S=1 with inputs at 0.0 and 300.0 mV); nand2_1 (Y holds 80.2% of its swing at A=1, B=0 with inputs at 0.0 and 300.0 mV); nand3_4 (Y holds 76.3% of its swing at A=1, B=1, C=0 with inputs at 0.0 and 300.0 mV); o2bb2ai_1 (Y holds 37.6% of its swing at A1_N=0, A2_N=0, B1=0, B2=0 with inputs at 0.0 and 300.0 mV); xor2_1 (X holds 22.3% of its swing at A=0, B=1 with inputs at 0.0 and 300.0 mV) |
| tt_n15C_0v40_fbb | 0.215 | 0.130 | fbb | 1.4 / 368.5 | a21oi_2 (Y holds 83.8% of its swing at A1=1, A2=0, B1=0 with inputs at 0.0 and 400.0 mV); mux2i_1 (Y holds 81.3% of its swing at A0=0, A1=0, S=1 with inputs at 0.0 and 400.0 mV); nand3_4 (Y holds 89.7% of its swing at A=1, B=1, C=0 with inputs at 3.7 and 360.4 mV); o2bb2ai_1 (Y holds 82.5% of its swing at A1_N=0, A2_N=0, B1=0, B2=0 with inputs at 0.0 and 400.0 mV); xor2_1 (X holds 83.8% of its swing at A=0, B=1 with inputs at 0.0 and 400.0 mV) |
| tt_n15C_0v50_fbb | 0.242 | 0.000 | fbb | 0.0 / 456.0 | none |
| tt_n15C_0v60_fbb | 0.274 | 0.000 | fbb | 0.0 / 564.7 | none |
| tt_n15C_0v80_fbb | 0.800 | 0.000 | withdrawn, equals zbb | not scanned | none |
| tt_025C_0v30_fbb | 0.133 | 0.156 | fbb | 6.3 / 271.0 | none |
| tt_025C_0v40_fbb | 0.154 | 0.247 | fbb | 2.0 / 386.6 | none |
| tt_025C_0v50_fbb | 0.500 | 0.000 | withdrawn, equals zbb | not scanned | none |
| tt_025C_0v60_fbb | 0.600 | 0.000 | withdrawn, equals zbb | not scanned | none |
| tt_025C_0v80_fbb | 0.800 | 0.000 | withdrawn, equals zbb | not scanned | none |
| tt_075C_0v30_fbb | 0.300 | 0.281 | fbb | 2.7 / 297.0 | none |
| tt_075C_0v40_fbb | 0.400 | 0.373 | fbb | 1.9 / 399.1 | none |
| tt_075C_0v50_fbb | 0.500 | 0.000 | withdrawn, equals zbb | not scanned | none |
| tt_075C_0v60_fbb | 0.600 | 0.000 | withdrawn, equals zbb | not scanned | none |
| tt_075C_0v80_fbb | 0.800 | 0.000 | withdrawn, equals zbb | not scanned | none |

A tenfold smaller gmin (1e-19 S) moves no output by more than 0.003 mV (pbb_n2) at 0.40 V and 25 C, loaded.

## Settling

Power-up from 0 V to 0.30 V in 1 us, loaded; the time after which each node stays within 1% of VDD of its DC level.

| temp (C) | V_BSP (s) | V_BSN (s) | PBB V_N2 (s) | NBB V_N2 (s) |
|---|---|---|---|---|
| -15 | 1.8 | 0.0352 | 3.73 | 0.248 |
| 25 | 0.11 | 0.00661 | 0.308 | 0.00656 |
| 75 | 0.00208 | 0.000202 | 0.00808 | 0.000309 |

The worst is 3.73 s (PBB V_N2 at -15 C).

## Well currents

Mean over input vectors of the current out of VPB and into VNB of each cell, each well forward-biased alone by the given voltage.

| cell | VDD (V) | temp (C) | 0.1 V (nA) | 0.2 V (nA) | 0.3 V (nA) | 0.4 V (nA) |
|---|---|---|---|---|---|---|
| a21oi_2 | 0.40 | -15 | 0.00279 / 0.00279 | 0.0646 / 0.0899 | 1.89 / 2.21 | 66.4 / 48.6 |
| buf_2 | 0.40 | -15 | 0.00152 / 0.0014 | 0.0477 / 0.0465 | 1.43 / 1.37 | 49.9 / 35.7 |
| fa_1 | 0.40 | -15 | 0.00644 / 0.00637 | 0.16 / 0.191 | 4.32 / 4.33 | 150 / 106 |
| inv_8 | 0.40 | -15 | 0.00402 / 0.00372 | 0.124 / 0.124 | 3.78 / 3.71 | 133 / 96.2 |
| mux2i_1 | 0.40 | -15 | 0.00199 / 0.00216 | 0.0478 / 0.068 | 1.42 / 1.6 | 49.8 / 36.3 |
| nand2_1 | 0.40 | -15 | 0.00114 / 0.000691 | 0.0316 / 0.0226 | 0.945 / 0.556 | 33.2 / 12.2 |
| nand3_4 | 0.40 | -15 | 0.00722 / 0.0032 | 0.191 / 0.102 | 5.67 / 2.27 | 199 / 48.6 |
| o2bb2ai_1 | 0.40 | -15 | 0.00235 / 0.00218 | 0.0622 / 0.0704 | 1.89 / 1.68 | 66.4 / 36.5 |
| xor2_1 | 0.40 | -15 | 0.00208 / 0.00233 | 0.0484 / 0.0759 | 1.42 / 2 | 49.8 / 47.8 |
| a21oi_2 | 0.40 | 25 | 0.00194 / 0.00173 | 0.0442 / 0.0369 | 0.81 / 0.729 | 11.7 / 12.5 |
| buf_2 | 0.40 | 25 | 0.000938 / 0.000854 | 0.022 / 0.0185 | 0.469 / 0.374 | 8.61 / 7.24 |
| fa_1 | 0.40 | 25 | 0.00433 / 0.00396 | 0.098 / 0.0844 | 1.76 / 1.61 | 26.2 / 25.9 |
| inv_8 | 0.40 | 25 | 0.0025 / 0.00228 | 0.0586 / 0.0493 | 1.24 / 0.998 | 22.7 / 19.4 |
| mux2i_1 | 0.40 | 25 | 0.00146 / 0.00135 | 0.0328 / 0.0286 | 0.577 / 0.556 | 8.67 / 9.11 |
| nand2_1 | 0.40 | 25 | 0.000736 / 0.000426 | 0.017 / 0.00923 | 0.345 / 0.183 | 5.75 / 3.17 |
| nand3_4 | 0.40 | 25 | 0.00475 / 0.00199 | 0.109 / 0.043 | 2.16 / 0.834 | 34.6 / 13.3 |
| o2bb2ai_1 | 0.40 | 25 | 0.00157 / 0.00135 | 0.0361 / 0.0289 | 0.702 / 0.572 | 11.3 / 9.7 |
| xor2_1 | 0.40 | 25 | 0.00145 / 0.00144 | 0.0334 / 0.0308 | 0.608 / 0.613 | 8.74 / 11 |
| a21oi_2 | 0.40 | 75 | 0.00124 / 0.00115 | 0.0188 / 0.0161 | 0.265 / 0.208 | 3.64 / 2.68 |
| buf_2 | 0.40 | 75 | 0.00058 / 0.000533 | 0.00904 / 0.00775 | 0.129 / 0.103 | 1.83 / 1.35 |
| fa_1 | 0.40 | 75 | 0.00281 / 0.00259 | 0.0421 / 0.0363 | 0.591 / 0.474 | 7.83 / 6.08 |
| inv_8 | 0.40 | 75 | 0.00155 / 0.00142 | 0.0241 / 0.0207 | 0.345 / 0.274 | 4.87 / 3.61 |
| mux2i_1 | 0.40 | 75 | 0.000968 / 0.000902 | 0.0144 / 0.0126 | 0.2 / 0.162 | 2.69 / 2.07 |
| nand2_1 | 0.40 | 75 | 0.000458 / 0.000281 | 0.00704 / 0.00405 | 0.1 / 0.0521 | 1.41 / 0.672 |
| nand3_4 | 0.40 | 75 | 0.00296 / 0.00142 | 0.0453 / 0.0198 | 0.645 / 0.246 | 9.01 / 3.11 |
| o2bb2ai_1 | 0.40 | 75 | 0.000997 / 0.000867 | 0.0152 / 0.0124 | 0.215 / 0.162 | 2.99 / 2.1 |
| xor2_1 | 0.40 | 75 | 0.00092 / 0.000943 | 0.0142 / 0.0133 | 0.2 / 0.173 | 2.75 / 2.24 |
