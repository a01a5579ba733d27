# Generator

Made by `ridge-bias --jobs 8 generator`. The typical (tt) models of the kit were used at every temperature, and each temperature lies between -40 C and 100 C, the range of the kit's own hd Liberty corners. Every generator deck ran at gmin = 1e-18 S.

## Sizes

| device | type | W/L (um) | multiplier | fixed by |
|---|---|---|---|---|
| M_A1 | pfet_01v8 | 1/0.15 | 2 | eq. 3: the same device as M_B1, mul_A times wider; mul_A places V_N2 = VDD/2 nearest 0.45 V at 25 C in a DC sweep of 128 candidates |
| M_B1 | pfet_01v8, n-well at ground | 1/0.15 | 1 | eq. 2: forward-biased by V_N1 to lower its threshold |
| M_A2 | pfet_01v8_hvt | 1/0.15 | 1 | eq. 9 and 10: the cells' own PMOS at 1/0.15 um |
| M_B2 | nfet_01v8 | 0.42/20 | 1 | eq. 9 and 10: one long device, so that process moves it little |
| buffer 1 NMOS | nfet_01v8 | 0.42/4 | 1 | eq. 4: long, so the PMOS sets the switching point |
| buffer 1 PMOS | pfet_01v8 | 1/0.25 | 8 | eq. 4: the multiplier places the switching point nearest VDD/2 at 0.45 V and 25 C |
| buffer 2 | buffer 1 repeated |  | 64 | loaded levels: doubled in turn with the NBB's up to 64 while every library cell keeps 90% levels and no sample of the search's 20 of the kit's mismatch (seeds 1 to 20) computes wrong under the bias, at every biased supply from -15 C to 75 C |
| NBB M_A1 | nfet_01v8 | 1/0.15 | 32 | eq. 3, mirrored; mul_A places the NBB transition nearest 0.45 V at 25 C |
| NBB M_B1 | nfet_01v8, p-well at VDD in a deep n-well | 1/0.15 | 1 | eq. 2, mirrored |
| NBB M_A2 | nfet_01v8 | 0.65/0.15 | 1 | eq. 12: the cells' own NMOS at 0.65/0.15 um |
| NBB M_B2 | pfet_01v8_lvt | 1/8 | 1 | eq. 12: pfet_01v8 conducts no more than its own drain junction at VGS = 0 at any length from 0.35 um, so the sink is the kit's low-threshold PMOS |
| NBB buffer 1 gate NMOS | nfet_01v8 | 0.42/4 | 1 | in series with buffer 1's NMOS, its gate on the PBB's buffer-1 output, so that the NBB applies its bias only while the PBB applies its own |
| NBB buffer 1 gate PMOS | pfet_01v8 | 1/0.25 | 64 | beside buffer 1's PMOS, its gate on the PBB's buffer-1 output: holds buffer 1's output high, and so the NBB's output low, while the PBB withdraws its bias; gate_ratio times buffer 1's PMOS, so that as the PBB's buffer-1 output falls the NBB withdraws before the PBB's buffer 2 does |
| NBB buffer 2 | buffer 1 repeated |  | 64 | loaded levels, as the PBB buffer 2 |

The sweep at 25 C places the PBB transition at 0.448 V with mul_A = 2 and the NBB transition at 0.450 V with mul_A = 32. Buffer 1 switches at 0.2243 V of a 0.45 V supply, and the NBB's buffer 1, gated by the PBB's, at 0.2246 V while the PBB applies its bias. On the PBB's buffer-1 output the NBB's gate switches at 147.1 mV at 0.3 V -15 C, 164.3 mV at 0.3 V 5 C, 181.8 mV at 0.3 V 25 C, 204.9 mV at 0.3 V 50 C, 231.2 mV at 0.3 V 75 C, 227.7 mV at 0.45 V -15 C, 244.8 mV at 0.45 V 5 C, 262.2 mV at 0.45 V 25 C, 284.4 mV at 0.45 V 50 C, 307.7 mV at 0.45 V 75 C and the PBB's buffer 2 at 114.8 mV at 0.3 V -15 C, 129.2 mV at 0.3 V 5 C, 143.8 mV at 0.3 V 25 C, 162.3 mV at 0.3 V 50 C, 181.6 mV at 0.3 V 75 C, 195.3 mV at 0.45 V -15 C, 209.7 mV at 0.45 V 5 C, 224.3 mV at 0.45 V 25 C, 242.7 mV at 0.45 V 50 C, 261.6 mV at 0.45 V 75 C, so the NBB withdraws first. Every device carries the junction area and perimeter of its width with 0.26 um of diffusion beyond the gate.

## Transition supply

The supply at which V_N2 crosses VDD/2 (PBB rising, NBB falling), and the supply at which each buffered output falls through VDD/2 of forward bias. 'none' means no crossing from 0.30 to 0.80 V.

| temp (C) | PBB V_N2 (mV) | NBB V_N2 (mV) | V_BSP unloaded | V_BSN unloaded | V_BSP loaded | V_BSN loaded |
|---|---|---|---|---|---|---|
| -15 | 616.4 | 442.8 | 615.0 | 445.0 | 614.9 | 445.0 |
| 5 | 538.9 | 446.9 | 535.0 | 445.0 | 534.9 | 444.9 |
| 25 | 448.3 | 450.0 | 445.0 | 445.0 | 444.8 | 444.9 |
| 50 | none | 452.4 | none | none | none | none |
| 75 | none | 452.5 | none | none | none | none |

## Bias at the library supplies

Loaded by the wells of ks8 (inv_8 4, nand2_1 25, nand3_4 2, xor2_1 15), its inputs held at a = 0x5a, b = 0x33, carry_in = 0.

| temp (C) | VDD (V) | load | PBB V_N1 | PBB V_N2 | V_BSP | NBB V_N1 | NBB V_N2 | V_BSN | I_VDD (nA) | macro I_VPWR (nA) |
|---|---|---|---|---|---|---|---|---|---|---|
| -15 | 0.30 | loaded | 0.247 | 0.001 | 0.300 | 0.034 | 0.296 | 0.298 | 0.0207 | 0.0095 |
| -15 | 0.40 | loaded | 0.324 | 0.002 | 0.399 | 0.079 | 0.372 | 0.397 | 0.679 | 0.302 |
| -15 | 0.50 | loaded | 0.392 | 0.006 | 0.498 | 0.129 | 0.030 | 0.000 | 12.9 | 0.00261 |
| -15 | 0.60 | loaded | 0.449 | 0.145 | 0.593 | 0.180 | 0.004 | 0.000 | 379 | 0.0121 |
| -15 | 0.80 | loaded | 0.543 | 0.798 | 0.000 | 0.282 | 0.000 | 0.000 | 0.295 | 0.295 |
| -15 | 0.30 | unloaded | 0.247 | 0.001 | 0.300 | 0.034 | 0.296 | 0.300 | 0.000327 | 0.000327 |
| -15 | 0.40 | unloaded | 0.324 | 0.002 | 0.400 | 0.079 | 0.372 | 0.400 | 0.000772 | 0.000772 |
| -15 | 0.50 | unloaded | 0.392 | 0.006 | 0.500 | 0.129 | 0.030 | 0.000 | 0.00261 | 0.00261 |
| -15 | 0.60 | unloaded | 0.449 | 0.145 | 0.600 | 0.180 | 0.004 | 0.000 | 0.0121 | 0.0121 |
| -15 | 0.80 | unloaded | 0.543 | 0.798 | 0.000 | 0.282 | 0.000 | 0.000 | 0.295 | 0.295 |
| 5 | 0.30 | loaded | 0.248 | 0.003 | 0.298 | 0.042 | 0.296 | 0.296 | 0.21 | 0.0963 |
| 5 | 0.40 | loaded | 0.324 | 0.007 | 0.397 | 0.088 | 0.373 | 0.395 | 5.33 | 2.4 |
| 5 | 0.50 | loaded | 0.391 | 0.036 | 0.493 | 0.138 | 0.037 | 0.000 | 71.4 | 0.0191 |
| 5 | 0.60 | loaded | 0.447 | 0.575 | 0.000 | 0.189 | 0.006 | 0.000 | 0.0774 | 0.077 |
| 5 | 0.80 | loaded | 0.536 | 0.799 | 0.000 | 0.291 | 0.000 | 0.000 | 1.38 | 1.38 |
| 5 | 0.30 | unloaded | 0.248 | 0.003 | 0.300 | 0.042 | 0.296 | 0.300 | 0.00267 | 0.00267 |
| 5 | 0.40 | unloaded | 0.324 | 0.007 | 0.400 | 0.088 | 0.373 | 0.400 | 0.00623 | 0.00623 |
| 5 | 0.50 | unloaded | 0.391 | 0.036 | 0.500 | 0.138 | 0.037 | 0.000 | 0.0191 | 0.0191 |
| 5 | 0.60 | unloaded | 0.447 | 0.575 | 0.000 | 0.189 | 0.006 | 0.000 | 0.077 | 0.077 |
| 5 | 0.80 | unloaded | 0.536 | 0.799 | 0.000 | 0.291 | 0.000 | 0.000 | 1.38 | 1.38 |
| 25 | 0.30 | loaded | 0.249 | 0.011 | 0.294 | 0.050 | 0.296 | 0.294 | 1.51 | 0.718 |
| 25 | 0.40 | loaded | 0.324 | 0.036 | 0.389 | 0.098 | 0.373 | 0.393 | 29.1 | 14.1 |
| 25 | 0.50 | loaded | 0.389 | 0.460 | 0.000 | 0.148 | 0.044 | 0.000 | 0.11 | 0.108 |
| 25 | 0.60 | loaded | 0.442 | 0.594 | 0.000 | 0.199 | 0.007 | 0.000 | 0.384 | 0.382 |
| 25 | 0.80 | loaded | 0.528 | 0.800 | 0.000 | 0.301 | 0.000 | 0.000 | 5.25 | 5.25 |
| 25 | 0.30 | unloaded | 0.249 | 0.011 | 0.300 | 0.050 | 0.296 | 0.300 | 0.0171 | 0.0171 |
| 25 | 0.40 | unloaded | 0.324 | 0.036 | 0.400 | 0.098 | 0.373 | 0.400 | 0.0379 | 0.0379 |
| 25 | 0.50 | unloaded | 0.389 | 0.460 | 0.000 | 0.148 | 0.044 | 0.000 | 0.108 | 0.108 |
| 25 | 0.60 | unloaded | 0.442 | 0.594 | 0.000 | 0.199 | 0.007 | 0.000 | 0.382 | 0.382 |
| 25 | 0.80 | unloaded | 0.528 | 0.800 | 0.000 | 0.301 | 0.000 | 0.000 | 5.25 | 5.25 |
| 50 | 0.30 | loaded | 0.249 | 0.183 | 0.000 | 0.061 | 0.295 | 0.000 | 0.142 | 0.135 |
| 50 | 0.40 | loaded | 0.323 | 0.374 | 0.000 | 0.110 | 0.372 | 0.000 | 0.274 | 0.265 |
| 50 | 0.50 | loaded | 0.385 | 0.492 | 0.000 | 0.160 | 0.050 | 0.000 | 0.699 | 0.688 |
| 50 | 0.60 | loaded | 0.435 | 0.598 | 0.000 | 0.211 | 0.009 | 0.000 | 2.14 | 2.13 |
| 50 | 0.80 | loaded | 0.516 | 0.800 | 0.000 | 0.313 | 0.001 | 0.000 | 22.2 | 22.2 |
| 50 | 0.30 | unloaded | 0.249 | 0.183 | 0.000 | 0.061 | 0.295 | 0.000 | 0.134 | 0.134 |
| 50 | 0.40 | unloaded | 0.323 | 0.374 | 0.000 | 0.110 | 0.372 | 0.000 | 0.264 | 0.264 |
| 50 | 0.50 | unloaded | 0.385 | 0.492 | 0.000 | 0.160 | 0.050 | 0.000 | 0.688 | 0.688 |
| 50 | 0.60 | unloaded | 0.435 | 0.598 | 0.000 | 0.211 | 0.009 | 0.000 | 2.12 | 2.12 |
| 50 | 0.80 | unloaded | 0.516 | 0.800 | 0.000 | 0.313 | 0.001 | 0.000 | 22.2 | 22.2 |
| 75 | 0.30 | loaded | 0.249 | 0.281 | 0.000 | 0.072 | 0.294 | 0.000 | 0.805 | 0.761 |
| 75 | 0.40 | loaded | 0.321 | 0.390 | 0.000 | 0.122 | 0.369 | 0.000 | 1.48 | 1.43 |
| 75 | 0.50 | loaded | 0.379 | 0.496 | 0.000 | 0.172 | 0.054 | 0.000 | 3.43 | 3.37 |
| 75 | 0.60 | loaded | 0.425 | 0.599 | 0.000 | 0.223 | 0.010 | 0.000 | 9.27 | 9.2 |
| 75 | 0.80 | loaded | 0.503 | 0.800 | 0.000 | 0.326 | 0.001 | 0.000 | 76.8 | 76.8 |
| 75 | 0.30 | unloaded | 0.249 | 0.281 | 0.000 | 0.072 | 0.294 | 0.000 | 0.754 | 0.754 |
| 75 | 0.40 | unloaded | 0.321 | 0.390 | 0.000 | 0.122 | 0.369 | 0.000 | 1.43 | 1.43 |
| 75 | 0.50 | unloaded | 0.379 | 0.496 | 0.000 | 0.172 | 0.054 | 0.000 | 3.36 | 3.36 |
| 75 | 0.60 | unloaded | 0.425 | 0.599 | 0.000 | 0.223 | 0.010 | 0.000 | 9.19 | 9.19 |
| 75 | 0.80 | unloaded | 0.503 | 0.800 | 0.000 | 0.326 | 0.001 | 0.000 | 76.8 | 76.8 |

I_VDD of a loaded row includes the adder's own supply current. The macro's own current into VPWR is metered apart in the loaded sweep, and in the unloaded one it is the whole supply current.

Buffer 2 (64 and 64 copies of buffer 1) is sized so that every library cell keeps its levels, and no sample of the kit's mismatch computes wrong under the bias, at every biased supply and temperature of the sweep. Against the unloaded outputs at 25 C the load then costs 0.006 V of V_BSP and 0.005 V of V_BSN at 0.30 V, and 0.011 V of V_BSP and 0.007 V of V_BSN at 0.40 V.

## Libraries and levels

Each biased point is scanned with the inputs at the rails and then at the lowest logic-1 and the highest logic-0 output of the cells that hold their levels, until those move by at most 1 mV.

| corner | VPB (V) | VNB (V) | state | input levels at the end (mV) | cells left out by the level scan |
|---|---|---|---|---|---|
| tt_n15C_0v30_fbb | 0.000 | 0.298 | fbb | 0.3 / 289.6 | none |
| tt_n15C_0v40_fbb | 0.001 | 0.397 | fbb | 0.2 / 394.3 | none |
| tt_n15C_0v50_fbb | 0.002 | 0.000 | fbb | 0.0 / 494.3 | none |
| tt_n15C_0v60_fbb | 0.007 | 0.000 | fbb | 0.0 / 589.7 | none |
| tt_n15C_0v80_fbb | 0.800 | 0.000 | withdrawn, equals zbb | not scanned | none |
| tt_025C_0v30_fbb | 0.006 | 0.294 | fbb | 4.3 / 283.2 | none |
| tt_025C_0v40_fbb | 0.011 | 0.393 | fbb | 2.2 / 387.7 | none |
| tt_025C_0v50_fbb | 0.500 | 0.000 | withdrawn, equals zbb | not scanned | none |
| tt_025C_0v60_fbb | 0.600 | 0.000 | withdrawn, equals zbb | not scanned | none |
| tt_025C_0v80_fbb | 0.800 | 0.000 | withdrawn, equals zbb | not scanned | none |
| tt_075C_0v30_fbb | 0.300 | 0.000 | withdrawn, equals zbb | not scanned | none |
| tt_075C_0v40_fbb | 0.400 | 0.000 | withdrawn, equals zbb | not scanned | none |
| tt_075C_0v50_fbb | 0.500 | 0.000 | withdrawn, equals zbb | not scanned | none |
| tt_075C_0v60_fbb | 0.600 | 0.000 | withdrawn, equals zbb | not scanned | none |
| tt_075C_0v80_fbb | 0.800 | 0.000 | withdrawn, equals zbb | not scanned | none |

A tenfold smaller gmin (1e-19 S) moves no output by more than 0.002 mV (pbb_n2) at 0.40 V and 25 C, loaded.

## Levels under the cells' mismatch

Every library cell at each biased point of the sweep, with the wells at the outputs of the macro loaded by the adder and, under the point's name with `_unloaded`, of the macro unloaded, in 100 samples of the kit's tt_mm section (a deck a sample, seeds 21 to 120), its inputs driven at the rails and its outputs unloaded. The output-stage search runs seeds 1 to 20. The logic of each vector comes from the same sample at 1.80 V with its wells at the rails. A flip is an output that the bias puts on the wrong side of VDD/2 while the same sample with its wells at the rails keeps it right, and signoff holds every sample of every cell to none (signoff/fbb_levels_grid.toml, seeds 1 to 120). The worst miss is an output's distance from the rail of its logic, as a share of VDD.

| point | VPB (V) | VNB (V) | samples with a flip | worst miss under bias | worst miss at the rails |
|---|---|---|---|---|---|
| tt_n15C_0v30_fbb | 0.000 | 0.298 | fa_1 1 of 100 (seed 96: SUM at 0.0 mV for A=1, B=0, CIN=0) | 100.0% (fa_1, seed 96) | 5.4% (mux2i_1, seed 118) |
| tt_n15C_0v40_fbb | 0.001 | 0.397 | none | 3.4% (mux2i_1, seed 118) | 0.1% (mux2i_1, seed 118) |
| tt_n15C_0v50_fbb | 0.002 | 0.000 | none | 2.1% (mux2i_1, seed 118) | 0.0% (mux2i_1, seed 118) |
| tt_n15C_0v60_fbb | 0.007 | 0.000 | none | 2.5% (mux2i_1, seed 118) | 0.0% (o2bb2ai_1, seed 52) |
| tt_005C_0v30_fbb | 0.002 | 0.296 | none | 11.2% (mux2i_1, seed 118) | 2.1% (mux2i_1, seed 118) |
| tt_005C_0v40_fbb | 0.003 | 0.395 | none | 4.5% (mux2i_1, seed 118) | 0.1% (mux2i_1, seed 118) |
| tt_005C_0v50_fbb | 0.007 | 0.000 | none | 3.2% (mux2i_1, seed 118) | 0.0% (fa_1, seed 69) |
| tt_025C_0v30_fbb | 0.006 | 0.294 | none | 11.6% (mux2i_1, seed 118) | 1.2% (xor2_1, seed 61) |
| tt_025C_0v40_fbb | 0.011 | 0.393 | none | 5.6% (mux2i_1, seed 118) | 0.1% (xor2_1, seed 61) |
| tt_n15C_0v30_fbb_unloaded | 0.000 | 0.300 | fa_1 1 of 100 (seed 96: COUT at 184.6 mV for A=1, B=0, CIN=0) | 100.0% (fa_1, seed 96) | 5.4% (mux2i_1, seed 118) |
| tt_n15C_0v40_fbb_unloaded | 0.000 | 0.400 | none | 3.4% (mux2i_1, seed 118) | 0.1% (mux2i_1, seed 118) |
| tt_n15C_0v50_fbb_unloaded | 0.000 | 0.000 | none | 2.2% (mux2i_1, seed 118) | 0.0% (mux2i_1, seed 118) |
| tt_n15C_0v60_fbb_unloaded | 0.000 | 0.000 | none | 2.9% (mux2i_1, seed 118) | 0.0% (o2bb2ai_1, seed 52) |
| tt_005C_0v30_fbb_unloaded | 0.000 | 0.300 | none | 11.5% (mux2i_1, seed 118) | 2.1% (mux2i_1, seed 118) |
| tt_005C_0v40_fbb_unloaded | 0.000 | 0.400 | none | 4.8% (mux2i_1, seed 118) | 0.1% (mux2i_1, seed 118) |
| tt_005C_0v50_fbb_unloaded | 0.000 | 0.000 | none | 3.7% (mux2i_1, seed 118) | 0.0% (fa_1, seed 69) |
| tt_025C_0v30_fbb_unloaded | 0.000 | 0.300 | none | 12.4% (mux2i_1, seed 118) | 1.2% (xor2_1, seed 61) |
| tt_025C_0v40_fbb_unloaded | 0.000 | 0.400 | none | 6.5% (mux2i_1, seed 118) | 0.1% (xor2_1, seed 61) |

## Settling

Each transient ramps the supply in 1 us, from 0 V with every node at 0 V (power-up) or from the operating point at its first supply (step), with the adder's wells on the outputs, and runs for 40 s. An output has settled at the time after which it stays within 10 mV of its loaded DC level at the final supply.

| run | from (V) | to (V) | temp (C) | V_BSP final (V) | V_BSP (s) | V_BSN final (V) | V_BSN (s) |
|---|---|---|---|---|---|---|---|
| power-up | 0.00 | 0.30 | -15 | 0.300 | 1.99 | 0.298 | 2.2 |
| power-up | 0.00 | 0.50 | -15 | 0.498 | 1.85 | 0.000 | 0.00037 |
| power-up | 0.00 | 0.80 | -15 | 0.000 | 0.000227 | 0.000 | 1.83e-05 |
| power-up | 0.00 | 0.30 | 25 | 0.294 | 0.106 | 0.294 | 0.108 |
| power-up | 0.00 | 0.50 | 25 | 0.000 | 0.00273 | 0.000 | 0.000259 |
| power-up | 0.00 | 0.80 | 25 | 0.000 | 6.93e-05 | 0.000 | 1.03e-05 |
| power-up | 0.00 | 0.30 | 75 | 0.000 | 0.00243 | 0.000 | 0.000278 |
| power-up | 0.00 | 0.50 | 75 | 0.000 | 0.000383 | 0.000 | 3.09e-05 |
| power-up | 0.00 | 0.80 | 75 | 0.000 | 7.36e-06 | 0.000 | 2.41e-06 |
| step up | 0.30 | 0.80 | -15 | 0.000 | 0.0571 | 0.000 | 0.000897 |
| step down | 0.80 | 0.30 | -15 | 0.300 | 6.32 | 0.298 | 6.52 |
| step up | 0.30 | 0.80 | 25 | 0.000 | 0.000893 | 0.000 | 6.26e-05 |
| step down | 0.80 | 0.30 | 25 | 0.294 | 0.373 | 0.294 | 0.377 |
| step up | 0.30 | 0.80 | 75 | 0.000 | 0 | 0.000 | 8.94e-07 |
| step down | 0.80 | 0.30 | 75 | 0.000 | 0 | 0.000 | 2.08e-06 |

The slowest output that settled is V_BSN after the step down from 0.80 V to 0.30 V at -15 C, 6.52 s.

## Well currents

Mean over input vectors of the current out of VPB and into VNB of each cell, each well forward-biased alone by the given voltage.

| cell | VDD (V) | temp (C) | 0.1 V (nA) | 0.2 V (nA) | 0.3 V (nA) | 0.4 V (nA) |
|---|---|---|---|---|---|---|
| a21oi_2 | 0.40 | -15 | 6.48e-07 / 7.41e-07 | 8.27e-06 / 1.19e-05 | 0.000243 / 0.000331 | 0.0083 / 0.0105 |
| buf_2 | 0.40 | -15 | 1.23e-07 / 1.62e-07 | 5.54e-06 / 5.97e-06 | 0.000179 / 0.000175 | 0.00636 / 0.00562 |
| fa_1 | 0.40 | -15 | 1.27e-06 / 1.5e-06 | 1.75e-05 / 2.06e-05 | 0.000511 / 0.000547 | 0.0179 / 0.0174 |
| inv_8 | 0.40 | -15 | 2e-07 / 3.25e-07 | 9.98e-06 / 1.27e-05 | 0.000305 / 0.000362 | 0.0108 / 0.0116 |
| mux2i_1 | 0.40 | -15 | 4.27e-07 / 5.72e-07 | 1.02e-05 / 1.22e-05 | 0.000328 / 0.000341 | 0.0111 / 0.0108 |
| nand2_1 | 0.40 | -15 | 3.27e-07 / 3.69e-08 | 5.62e-06 / 3.67e-06 | 0.000182 / 0.000107 | 0.00647 / 0.00341 |
| nand3_4 | 0.40 | -15 | 2.16e-06 / -7.49e-08 | 2.04e-05 / 1.26e-05 | 0.00059 / 0.000322 | 0.0208 / 0.00991 |
| o2bb2ai_1 | 0.40 | -15 | 4.33e-07 / 4.53e-07 | 9.53e-06 / 9.78e-06 | 0.000303 / 0.000277 | 0.0108 / 0.00885 |
| xor2_1 | 0.40 | -15 | 3.61e-07 / 5.42e-07 | 8.46e-06 / 1.1e-05 | 0.000266 / 0.000314 | 0.00901 / 0.01 |
| a21oi_2 | 0.40 | 25 | 4.31e-05 / 6.19e-05 | 0.000988 / 0.0013 | 0.0217 / 0.026 | 0.437 / 0.524 |
| buf_2 | 0.40 | 25 | 3.09e-05 / 3.15e-05 | 0.000727 / 0.000682 | 0.0161 / 0.0139 | 0.354 / 0.281 |
| fa_1 | 0.40 | 25 | 9.01e-05 / 0.000102 | 0.00207 / 0.00214 | 0.0457 / 0.043 | 0.962 / 0.864 |
| inv_8 | 0.40 | 25 | 5.27e-05 / 6.53e-05 | 0.00123 / 0.00141 | 0.0274 / 0.0287 | 0.607 / 0.582 |
| mux2i_1 | 0.40 | 25 | 5.79e-05 / 6.63e-05 | 0.00134 / 0.00135 | 0.0293 / 0.0267 | 0.578 / 0.528 |
| nand2_1 | 0.40 | 25 | 3.2e-05 / 1.94e-05 | 0.000739 / 0.00042 | 0.0164 / 0.00842 | 0.363 / 0.169 |
| nand3_4 | 0.40 | 25 | 0.000104 / 6.4e-05 | 0.00239 / 0.00128 | 0.053 / 0.0246 | 1.16 / 0.486 |
| o2bb2ai_1 | 0.40 | 25 | 5.33e-05 / 5.04e-05 | 0.00123 / 0.00108 | 0.0273 / 0.0218 | 0.602 / 0.437 |
| xor2_1 | 0.40 | 25 | 4.59e-05 / 5.81e-05 | 0.00108 / 0.00123 | 0.0237 / 0.0247 | 0.469 / 0.497 |
| a21oi_2 | 0.40 | 75 | 0.00706 / 0.00865 | 0.107 / 0.122 | 1.47 / 1.6 | 16.3 / 20.4 |
| buf_2 | 0.40 | 75 | 0.00512 / 0.00448 | 0.0792 / 0.0649 | 1.13 / 0.858 | 15.4 / 11.1 |
| fa_1 | 0.40 | 75 | 0.0147 / 0.0141 | 0.225 / 0.201 | 3.11 / 2.62 | 37.6 / 31.9 |
| inv_8 | 0.40 | 75 | 0.00873 / 0.00928 | 0.135 / 0.134 | 1.92 / 1.78 | 27 / 23.2 |
| mux2i_1 | 0.40 | 75 | 0.00955 / 0.00891 | 0.145 / 0.125 | 1.96 / 1.59 | 22 / 17.8 |
| nand2_1 | 0.40 | 75 | 0.00528 / 0.0027 | 0.0806 / 0.0394 | 1.15 / 0.515 | 16.2 / 6.43 |
| nand3_4 | 0.40 | 75 | 0.0171 / 0.00824 | 0.26 / 0.115 | 3.7 / 1.47 | 51.2 / 17 |
| o2bb2ai_1 | 0.40 | 75 | 0.00881 / 0.00704 | 0.134 / 0.102 | 1.91 / 1.32 | 26.6 / 15.7 |
| xor2_1 | 0.40 | 75 | 0.00751 / 0.00811 | 0.117 / 0.116 | 1.59 / 1.51 | 17.7 / 18.7 |

## Macro library

build/lib/ridge_fbb_gen__POINT.lib holds the macro at each operating point below, loaded by the wells of ks8 at rest. The leakage is the current into the macro's VPWR times VDD, and holds the current that VBSN delivers into the p-wells. The current that the n-wells return through VBSP flows to VGND, part of it from the p-wells through the junction between the wells, and is not drawn from VPWR. It is given beside the leakage with the load's own supply current, and neither is in it.

| point | VBSP (V) | VBSN (V) | withdrawn | macro I_VPWR (nA) | leakage (nW) | into the p-wells (nA) | from the n-wells (nA) | load's supply (nA) |
|---|---|---|---|---|---|---|---|---|
| tt_n15C_0v30 | 0.000 | 0.298 | none | 0.009497 | 0.002849 | 0.009171 | 0.01063 | 0.01123 |
| tt_n15C_0v40 | 0.001 | 0.397 | none | 0.3019 | 0.1208 | 0.3011 | 0.3933 | 0.377 |
| tt_n15C_0v50 | 0.002 | 0.000 | VBSN at VGND (0.000 V) | 0.002607 | 0.001303 | -1.667e-07 | 12.9 | 12.9 |
| tt_n15C_0v60 | 0.007 | 0.000 | VBSN at VGND (0.000 V) | 0.01212 | 0.007272 | -1.768e-07 | 379.4 | 379.4 |
| tt_n15C_0v80 | 0.800 | 0.000 | VBSP at VPWR (0.800 V), VBSN at VGND (0.000 V) | 0.2952 | 0.2361 | -1.989e-07 | -1.935e-05 | 0.0001024 |
| tt_025C_0v30 | 0.006 | 0.294 | none | 0.7177 | 0.2153 | 0.7006 | 0.8279 | 0.7885 |
| tt_025C_0v40 | 0.011 | 0.393 | none | 14.13 | 5.65 | 14.09 | 16.61 | 14.99 |
| tt_025C_0v50 | 0.500 | 0.000 | VBSP at VPWR (0.500 V), VBSN at VGND (0.000 V) | 0.1082 | 0.05409 | -4.023e-05 | -5.956e-05 | 0.001661 |
| tt_025C_0v60 | 0.600 | 0.000 | VBSP at VPWR (0.600 V), VBSN at VGND (0.000 V) | 0.3822 | 0.2293 | -4.03e-05 | -6.77e-05 | 0.001942 |
| tt_025C_0v80 | 0.800 | 0.000 | VBSP at VPWR (0.800 V), VBSN at VGND (0.000 V) | 5.246 | 4.197 | -4.042e-05 | -8.245e-05 | 0.002567 |
| tt_075C_0v30 | 0.300 | 0.000 | VBSP at VPWR (0.300 V), VBSN at VGND (0.000 V) | 0.7612 | 0.2284 | -0.01003 | -0.007021 | 0.04377 |
| tt_075C_0v40 | 0.400 | 0.000 | VBSP at VPWR (0.400 V), VBSN at VGND (0.000 V) | 1.433 | 0.5734 | -0.01017 | -0.007039 | 0.05035 |
| tt_075C_0v50 | 0.500 | 0.000 | VBSP at VPWR (0.500 V), VBSN at VGND (0.000 V) | 3.372 | 1.686 | -0.0102 | -0.007022 | 0.05733 |
| tt_075C_0v60 | 0.600 | 0.000 | VBSP at VPWR (0.600 V), VBSN at VGND (0.000 V) | 9.201 | 5.52 | -0.01021 | -0.007026 | 0.06473 |
| tt_075C_0v80 | 0.800 | 0.000 | VBSP at VPWR (0.800 V), VBSN at VGND (0.000 V) | 76.76 | 61.41 | -0.01024 | -0.007044 | 0.08088 |

At tt_025C_0v40 an operating point of the macro netlist alone (build/generator/ridge_fbb_gen.sp) with the same load gives VBSP 0.0112 V, VBSN 0.3928 V and 14.13 nA into VPWR. The written library differs by -0.22 mV, +0.22 mV and -0.000% of leakage, against 1 mV and 2%.
