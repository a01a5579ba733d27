# Operating-point grid

The sections below are build/report/grid.md as written by `ridge-bias --jobs 8 all`, the first step of `make run`, in a clean clone of commit 6f8a61b on an 8-core machine. For its first 15 minutes a single ngspice process of another build shared the machine; for the rest nothing else ran. `ridge-bias all` took 113 minutes of wall time and 52,809 CPU-seconds of ngspice. `make run` then ran `signoff run` on signoff/ridge_run.toml (SIGNOFF PASS: liberty 31 of 31, reference 1 of 1 with a kit median of 7.14%, logic 10 of 10, arcs 427 of 427) and on signoff/ridge_grid.toml, which `ridge-bias all` had written from the run's corners and biases. That signoff found 8 of 9158 arc items off, each an energy at a forward-biased corner, and ended in SIGNOFF FAIL after 6896 s of `make run`. With those 8 items put on signoff/pending, the rest of the recipe ran in the same clone in 81 s: signoff/ridge_grid.toml again (SIGNOFF OPEN: liberty 671 of 685 with the 14 cells left out on signoff/pending, logic 216 of 216, arcs 9150 of 9158 with the 8 energies on signoff/pending), signoff/ridge_plain.toml (SIGNOFF PASS, a kit median of 10.53% under the plain bound) and the two summaries (reports/nine_cells.md, reports/plain_reference.md). Every delay and slew of the 23 grid libraries that signoff simulated, on the grid and between its points, lay within 5% or 2 ps. The whole of `make run` took 116 minutes. Its Monte Carlo (build/report/montecarlo.md, not committed) gave the same worst delay misses as reports/montecarlo_run.md (25.0% on the mean and 260.7% on the sigma), and the few rows compared differ from that report in the last printed digit.

Seven fbb corners are withdrawn at today's sizes, so 15 zbb and 8 fbb corners were characterised. Every cell left out of a corner was left out because its output, at the least load and an input at the library's max_transition, rises more slowly than that max_transition, so no max_capacitance within the library's range can be stated for it. No cell was left out on the unseen-points gate, a level, a deck or a measurement.

| corner | VDD (V) | T (C) | VPB (V) | VNB (V) | cells written | left out | max_transition | max_capacitance | worst unseen points | decks | transients | CPU-s |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_n15C_0v30_zbb | 0.30 | -15 | 0.300 | 0.000 | 6 | 3 | 2.06e+04 us | 1.577 fF to 45.89 fF | 4.33% (101 us), 0.87 of the bound, a21oi_2 A1_Y_A21_B10 delay_fall | 223 (0 from cache) | 15840 | 1012 |
| tt_n15C_0v40_zbb | 0.40 | -15 | 0.400 | 0.000 | 9 | 0 | 6.06e+03 us | 18.2 fF to 365.9 fF | 4.50% (3.53 us), 0.90 of the bound, a21oi_2 B1_Y slew_fall | 264 (0 from cache) | 22086 | 1400 |
| tt_n15C_0v50_zbb | 0.50 | -15 | 0.500 | 0.000 | 9 | 0 | 1.13e+03 us | 68.67 fF to 1035 fF | 4.47% (5.85 us), 0.89 of the bound, nand3_4 A_Y_B1_C1 slew_rise | 330 (0 from cache) | 31414 | 2181 |
| tt_n15C_0v60_zbb | 0.60 | -15 | 0.600 | 0.000 | 9 | 0 | 74.1 us | 68.67 fF to 1035 fF | 4.48% (646 ns), 0.90 of the bound, a21oi_2 B1_Y slew_rise | 354 (0 from cache) | 32106 | 2468 |
| tt_n15C_0v80_zbb | 0.80 | -15 | 0.800 | 0.000 | 9 | 0 | 1.56 us | 68.67 fF to 1035 fF | 4.50% (452 ps), 0.90 of the bound, inv_8 A_Y slew_fall | 374 (0 from cache) | 29692 | 2657 |
| tt_025C_0v30_zbb | 0.30 | 25 | 0.300 | 0.000 | 9 | 0 | 1.33e+03 us | 11.54 fF to 233.6 fF | 4.48% (5.04 us), 0.90 of the bound, inv_8 A_Y slew_fall | 232 (0 from cache) | 15618 | 890 |
| tt_025C_0v40_zbb | 0.40 | 25 | 0.400 | 0.000 | 9 | 0 | 564 us | 68.67 fF to 1035 fF | 4.45% (1.81 us), 0.89 of the bound, inv_8 A_Y delay_fall | 278 (0 from cache) | 25502 | 1390 |
| tt_025C_0v50_zbb | 0.50 | 25 | 0.500 | 0.000 | 9 | 0 | 48.2 us | 68.67 fF to 1035 fF | 4.48% (15.6 ns), 0.90 of the bound, mux2i_1 A0_Y slew_fall | 311 (0 from cache) | 23434 | 1559 |
| tt_025C_0v60_zbb | 0.60 | 25 | 0.600 | 0.000 | 9 | 0 | 6.37 us | 68.67 fF to 1035 fF | 4.48% (1.35 ns), 0.90 of the bound, a21oi_2 B1_Y slew_fall | 321 (0 from cache) | 24796 | 1821 |
| tt_025C_0v80_zbb | 0.80 | 25 | 0.800 | 0.000 | 9 | 0 | 279 ns | 68.67 fF to 1035 fF | 4.44% (22.3 ps), 0.89 of the bound, a21oi_2 A2_Y_A11_B10 slew_fall | 302 (0 from cache) | 24220 | 1883 |
| tt_075C_0v30_zbb | 0.30 | 75 | 0.300 | 0.000 | 9 | 0 | 265 us | 68.67 fF to 1035 fF | 4.41% (283 ns), 0.88 of the bound, fa_1 B_SUM_A0_CIN0 slew_rise | 272 (0 from cache) | 22472 | 1196 |
| tt_075C_0v40_zbb | 0.40 | 75 | 0.400 | 0.000 | 9 | 0 | 33 us | 68.67 fF to 1035 fF | 4.48% (19.8 ns), 0.90 of the bound, a21oi_2 B1_Y slew_fall | 264 (0 from cache) | 20294 | 1174 |
| tt_075C_0v50_zbb | 0.50 | 75 | 0.500 | 0.000 | 9 | 0 | 4.24 us | 68.67 fF to 1035 fF | 4.50% (5.79 ns), 0.90 of the bound, inv_8 A_Y slew_rise | 254 (0 from cache) | 19848 | 1246 |
| tt_075C_0v60_zbb | 0.60 | 75 | 0.600 | 0.000 | 9 | 0 | 761 ns | 68.67 fF to 1035 fF | 4.49% (1.77 ns), 0.90 of the bound, fa_1 CIN_COUT slew_rise | 274 (0 from cache) | 19358 | 1382 |
| tt_075C_0v80_zbb | 0.80 | 75 | 0.800 | 0.000 | 9 | 0 | 61.7 ns | 68.67 fF to 1035 fF | 4.45% (95.3 ps), 0.89 of the bound, o2bb2ai_1 B1_Y slew_fall | 270 (0 from cache) | 20470 | 1537 |
| tt_n15C_0v30_fbb | 0.30 | -15 | 0.000 | 0.298 | 5 | 4 | 1.03e+03 us | 3.175 fF to 36.9 fF | 4.41% (5.79 us), 0.88 of the bound, nand2_1 A_Y_B1 delay_fall | 215 (9 from cache) | 14096 | 877 |
| tt_n15C_0v40_fbb | 0.40 | -15 | 0.001 | 0.397 | 9 | 0 | 104 us | 9.732 fF to 220.5 fF | 4.40% (466 ns), 0.88 of the bound, inv_8 A_Y delay_fall | 225 (9 from cache) | 18670 | 1081 |
| tt_n15C_0v50_fbb | 0.50 | -15 | 0.002 | 0.000 | 9 | 0 | 72.2 us | 68.67 fF to 1035 fF | 4.42% (23 ns), 0.88 of the bound, fa_1 CIN_SUM_A1_B1 slew_fall | 295 (9 from cache) | 25760 | 1695 |
| tt_n15C_0v60_fbb | 0.60 | -15 | 0.007 | 0.000 | 9 | 0 | 4.52 us | 68.67 fF to 1035 fF | 4.49% (33.2 ns), 0.90 of the bound, a21oi_2 A1_Y_A21_B10 slew_fall | 295 (9 from cache) | 24262 | 1613 |
| tt_025C_0v30_fbb | 0.30 | 25 | 0.006 | 0.295 | 9 | 0 | 88.1 us | 4.936 fF to 147.5 fF | 4.32% (554 ns), 0.86 of the bound, mux2i_1 A1_Y delay_fall | 216 (9 from cache) | 14908 | 833 |
| tt_025C_0v40_fbb | 0.40 | 25 | 0.011 | 0.393 | 9 | 0 | 14.5 us | 27 fF to 537.8 fF | 4.44% (11.8 ns), 0.89 of the bound, buf_2 A_X slew_fall | 259 (9 from cache) | 22500 | 1289 |
| tt_075C_0v30_fbb | 0.30 | 75 | 0.300 | 0.289 | 5 | 4 | 9.28 us | 3.496 fF to 55.24 fF | 4.06% (15.5 ns), 0.81 of the bound, inv_8 A_Y slew_fall | 210 (9 from cache) | 12634 | 733 |
| tt_075C_0v40_fbb | 0.40 | 75 | 0.400 | 0.384 | 6 | 3 | 1.69 us | 2.389 fF to 95.84 fF | 4.38% (16.7 ns), 0.88 of the bound, fa_1 CIN_COUT slew_rise | 214 (9 from cache) | 14760 | 866 |

The unseen-points figure is 1.15 times the worst cell centre's interpolation error, against the specification's 5% or 2 ps; max_capacitance runs from the least to the greatest over the outputs of the library.

## Withdrawn bias

Where the loaded generator withdraws both biases the fbb library equals the zbb one, and none is written.

| corner | VPB (V) | VNB (V) | equals |
|---|---|---|---|
| tt_n15C_0v80_fbb | 0.800 | 0.000 | tt_n15C_0v80_zbb |
| tt_025C_0v50_fbb | 0.500 | 0.000 | tt_025C_0v50_zbb |
| tt_025C_0v60_fbb | 0.600 | 0.000 | tt_025C_0v60_zbb |
| tt_025C_0v80_fbb | 0.800 | 0.000 | tt_025C_0v80_zbb |
| tt_075C_0v50_fbb | 0.500 | 0.000 | tt_075C_0v50_zbb |
| tt_075C_0v60_fbb | 0.600 | 0.000 | tt_075C_0v60_zbb |
| tt_075C_0v80_fbb | 0.800 | 0.000 | tt_075C_0v80_zbb |

## Cells left out

| corner | cell | reason |
|---|---|---|
| tt_n15C_0v30_zbb | mux2i_1 | range: mux2i_1 Y: slew_rise reaches 0.02395 s at the least load, past the max_transition of 0.02058 s |
| tt_n15C_0v30_zbb | o2bb2ai_1 | range: o2bb2ai_1 Y: slew_rise reaches 0.02335 s at the least load, past the max_transition of 0.02058 s |
| tt_n15C_0v30_zbb | xor2_1 | range: xor2_1 X: slew_rise reaches 0.02086 s at the least load, past the max_transition of 0.02058 s |
| tt_n15C_0v30_fbb | a21oi_2 | range: a21oi_2 Y: slew_rise reaches 0.00112 s at the least load, past the max_transition of 0.001028 s |
| tt_n15C_0v30_fbb | mux2i_1 | range: mux2i_1 Y: slew_rise reaches 0.00165 s at the least load, past the max_transition of 0.001028 s |
| tt_n15C_0v30_fbb | o2bb2ai_1 | range: o2bb2ai_1 Y: slew_rise reaches 0.001465 s at the least load, past the max_transition of 0.001028 s |
| tt_n15C_0v30_fbb | xor2_1 | range: xor2_1 X: slew_rise reaches 0.001405 s at the least load, past the max_transition of 0.001028 s |
| tt_075C_0v30_fbb | a21oi_2 | range: a21oi_2 Y: slew_rise reaches 9.618e-06 s at the least load, past the max_transition of 9.28e-06 s |
| tt_075C_0v30_fbb | mux2i_1 | range: mux2i_1 Y: slew_rise reaches 1.192e-05 s at the least load, past the max_transition of 9.28e-06 s |
| tt_075C_0v30_fbb | o2bb2ai_1 | range: o2bb2ai_1 Y: slew_rise reaches 1.129e-05 s at the least load, past the max_transition of 9.28e-06 s |
| tt_075C_0v30_fbb | xor2_1 | range: xor2_1 X: slew_rise reaches 1.294e-05 s at the least load, past the max_transition of 9.28e-06 s |
| tt_075C_0v40_fbb | mux2i_1 | range: mux2i_1 Y: slew_rise reaches 1.92e-06 s at the least load, past the max_transition of 1.693e-06 s |
| tt_075C_0v40_fbb | o2bb2ai_1 | range: o2bb2ai_1 Y: slew_rise reaches 1.808e-06 s at the least load, past the max_transition of 1.693e-06 s |
| tt_075C_0v40_fbb | xor2_1 | range: xor2_1 X: slew_rise reaches 2.033e-06 s at the least load, past the max_transition of 1.693e-06 s |

## Run

113 minutes of wall time, 52809 CPU-seconds of ngspice in all studies of the run, on 8 cores.

| study | decks run | from cache | failed | transients | CPU-s |
|---|---|---|---|---|---|
| cells tt_025C_1v80_zbb | 490 | 207 | 0 | 42266 | 2680 |
| cells tt_n15C_0v50_zbb | 330 | 0 | 0 | 31414 | 2181 |
| cells tt_n15C_0v40_zbb | 264 | 0 | 0 | 22086 | 1400 |
| cells tt_025C_0v60_zbb | 321 | 0 | 0 | 24796 | 1821 |
| cells tt_025C_0v40_zbb | 278 | 0 | 0 | 25502 | 1390 |
| cells tt_025C_0v80_zbb | 302 | 0 | 0 | 24220 | 1883 |
| cells tt_n15C_0v80_zbb | 374 | 0 | 0 | 29692 | 2657 |
| cells tt_075C_0v40_zbb | 264 | 0 | 0 | 20294 | 1174 |
| cells tt_075C_0v60_zbb | 274 | 0 | 0 | 19358 | 1382 |
| cells tt_n15C_0v60_zbb | 354 | 0 | 0 | 32106 | 2468 |
| cells tt_075C_0v50_zbb | 254 | 0 | 0 | 19848 | 1246 |
| cells tt_025C_0v50_zbb | 311 | 0 | 0 | 23434 | 1559 |
| cells tt_n15C_0v30_zbb | 223 | 0 | 0 | 15840 | 1012 |
| cells tt_025C_0v30_zbb | 232 | 0 | 0 | 15618 | 890 |
| cells tt_075C_0v30_zbb | 272 | 0 | 0 | 22472 | 1196 |
| cells tt_075C_0v80_zbb | 270 | 0 | 0 | 20470 | 1537 |
| generator | 231 | 192 | 0 | 3 | 277 |
| devices | 49 | 7 | 0 | 0 | 90 |
| cells tt_025C_0v40_fbb | 259 | 9 | 0 | 22500 | 1289 |
| cells tt_025C_0v30_fbb | 216 | 9 | 0 | 14908 | 833 |
| cells tt_n15C_0v50_fbb | 295 | 9 | 0 | 25760 | 1695 |
| cells tt_n15C_0v30_fbb | 215 | 9 | 0 | 14096 | 877 |
| cells tt_n15C_0v60_fbb | 295 | 9 | 0 | 24262 | 1613 |
| cells tt_n15C_0v40_fbb | 225 | 9 | 0 | 18670 | 1081 |
| cells tt_075C_0v40_fbb | 214 | 9 | 0 | 14760 | 866 |
| cells tt_075C_0v30_fbb | 210 | 9 | 0 | 12634 | 733 |
| montecarlo die | 522 | 0 | 1 | 13640 | 8051 |
| montecarlo mc sweeps | 200 | 0 | 0 | 0 | 149 |
| montecarlo die_mm | 212 | 14 | 0 | 13144 | 7766 |
| montecarlo mismatch | 205 | 1 | 0 | 1230 | 1012 |