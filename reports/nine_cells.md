# Nine-cell libraries of the main job

The sections below are `build/report/summary_ridge_run.md` as written by `ridge-bias report --signoff ridge_run`, with the report code of the commit that added this file, after `ridge-bias --jobs 8 cells --corner tt_025C_1v80_zbb --corner tt_025C_0v40_zbb --corner tt_025C_0v40_fbb` with the nine library cells, run with the cell code of commit f764041 in a build folder of its own on this 8-core machine (61 minutes of wall time, while other runs shared the machine, so its CPU-seconds stand above a quiet run's). These are the three corners that `ridge-bias all` writes today. The fbb corner's wells are those of signoff/ridge_low.toml (VPB 0.011 V, VNB 0.393 V), the loaded generator's output of the CI sample. `signoff run signoff/ridge_run.toml` on the 1.8 V library ended in SIGNOFF PASS (liberty 31 of 31, logic 10 of 10, reference 1 of 1, arcs 427 of 427), and `signoff run signoff/ridge_run_low.toml` on the two 0.40 V libraries in SIGNOFF PASS (liberty 62 of 62, logic 20 of 20, arcs 852 of 852). The Yosys mapping was run on the three libraries afterwards with the project's mapper: rtl/cmp4.v mapped onto each as 37 cells (a21oi_2 4, inv_8 7, nand2_1 12, xor2_1 14) and rtl/ks8.v as 46 (a21oi_2 2, inv_8 6, nand2_1 23, xor2_1 15). The rest of `ridge-bias all` (the full generator, device and Monte Carlo studies) was not run.


## Operating points

| corner | VDD (V) | temperature (C) | VPB (V) | VNB (V) | cells written | cells left out |
|---|---|---|---|---|---|---|
| tt_025C_1v80_zbb | 1.80 | 25 | 1.800 | 0.000 | 9 | 0 |
| tt_025C_0v40_zbb | 0.40 | 25 | 0.400 | 0.000 | 9 | 0 |
| tt_025C_0v40_fbb | 0.40 | 25 | 0.011 | 0.393 | 9 | 0 |

Every temperature lies inside the range of the sky130 models (-40 C to 100 C, the extremes of the kit's own hd Liberty corners).

## Kit reference

The median error of delays and slews against the kit's own tables (kit_median_error_tt_025C_1v80_zbb_extracted_pct) is 7.14% (bound 10% for extracted netlists), as measured by `signoff run signoff/ridge_run.toml` (verdict PASS).

Each cell's median error, taken as |own / kit - 1| over the points of signoff's reference table (build/signoff/ridge_run/models/reference.tt_025C_1v80_zbb.csv), whose median over all points gives signoff's figure:

| cell | points | median error |
|---|---|---|
| a21oi_2 | 1060 | 3.38% |
| buf_2 | 168 | 8.44% |
| fa_1 | 3024 | 8.85% |
| inv_8 | 624 | 4.20% |
| mux2i_1 | 1100 | 5.14% |
| nand2_1 | 716 | 8.57% |
| nand3_4 | 960 | 6.76% |
| o2bb2ai_1 | 848 | 5.09% |
| xor2_1 | 1536 | 10.02% |

## Tables and unseen points

Each table starts at 7 loads by 7 slews, with more slews where the axis reaches down to the slew floor. Every cell centre is simulated, and a row or column is added to the tables of an arc where bilinear interpolation misses by more than 3.91% or 1.57 ps. The pointwise slowest table of an arc with several side states is held at the same centres to its slowest state's delay and to its states' range of slews. A centre answers for its whole interval at 1.15 times its error, and the worst such figure of the final tables is the unseen-points figure (bound 5% or 2 ps).

The table lists, for each cell, the centre whose error stands nearest its bound, and its share of the bound at that factor.

| corner | cell | points (slew x load) | error | share of bound | arc and quantity |
|---|---|---|---|---|---|
| tt_025C_1v80_zbb | fa_1 | 9 x 7 | 3.68% (2.24 ps) | 0.85 | CIN_COUT slew_fall |
| tt_025C_1v80_zbb | a21oi_2 | 11 x 9 | 3.76% (5.51 ps) | 0.87 | A1_Y_A21_B10 delay_fall |
| tt_025C_1v80_zbb | mux2i_1 | 11 x 8 | 3.70% (8.17 ps) | 0.85 | S_Y_A00_A11 delay_fall |
| tt_025C_1v80_zbb | nand3_4 | 11 x 10 | 3.88% (4.07 ps) | 0.89 | A_Y_B1_C1 delay_fall |
| tt_025C_1v80_zbb | inv_8 | 17 x 12 | 10.94% (1.55 ps) | 0.89 | A_Y delay_fall |
| tt_025C_1v80_zbb | o2bb2ai_1 | 9 x 7 | 3.78% (6.98 ps) | 0.87 | A1_N_Y delay_rise |
| tt_025C_1v80_zbb | buf_2 | 9 x 7 | 3.72% (10.4 ps) | 0.86 | A_X delay_rise |
| tt_025C_1v80_zbb | nand2_1 | 12 x 11 | 3.69% (1.91 ps) | 0.85 | A_Y_B1 delay_fall |
| tt_025C_1v80_zbb | xor2_1 | 10 x 8 | 3.61% (6.17 ps) | 0.83 | A_X_B1 delay_fall |
| tt_025C_0v40_zbb | fa_1 | 12 x 7 | 3.74% (932 ns) | 0.86 | B_SUM_A0_CIN0 slew_fall |
| tt_025C_0v40_zbb | a21oi_2 | 15 x 10 | 3.79% (31.3 ns) | 0.87 | B1_Y slew_fall |
| tt_025C_0v40_zbb | mux2i_1 | 13 x 9 | 3.21% (201 ns) | 0.74 | A1_Y slew_fall |
| tt_025C_0v40_zbb | nand3_4 | 15 x 11 | 3.59% (3.86 us) | 0.83 | B_Y_A1_C1 slew_fall |
| tt_025C_0v40_zbb | inv_8 | 17 x 14 | 3.87% (1.57 us) | 0.89 | A_Y delay_fall |
| tt_025C_0v40_zbb | o2bb2ai_1 | 12 x 7 | 3.91% (2.46 us) | 0.90 | B1_Y slew_fall |
| tt_025C_0v40_zbb | buf_2 | 13 x 9 | 3.11% (139 ns) | 0.72 | A_X slew_fall |
| tt_025C_0v40_zbb | nand2_1 | 15 x 11 | 3.49% (3.51 us) | 0.80 | B_Y_A1 slew_fall |
| tt_025C_0v40_zbb | xor2_1 | 15 x 9 | 3.26% (502 ns) | 0.75 | A_X_B1 slew_fall |
| tt_025C_0v40_fbb | fa_1 | 10 x 7 | 3.72% (39.7 ns) | 0.86 | B_COUT slew_fall |
| tt_025C_0v40_fbb | a21oi_2 | 14 x 9 | 3.78% (4.44 ns) | 0.87 | A2_Y_A11_B10 slew_fall |
| tt_025C_0v40_fbb | mux2i_1 | 13 x 7 | 3.71% (6.34 ns) | 0.85 | A0_Y slew_fall |
| tt_025C_0v40_fbb | nand3_4 | 13 x 10 | 3.29% (108 ns) | 0.76 | B_Y_A1_C1 slew_fall |
| tt_025C_0v40_fbb | inv_8 | 15 x 13 | 3.34% (39.8 ns) | 0.77 | A_Y delay_fall |
| tt_025C_0v40_fbb | o2bb2ai_1 | 11 x 7 | 3.37% (21.1 ns) | 0.78 | A1_N_Y slew_fall |
| tt_025C_0v40_fbb | buf_2 | 11 x 10 | 3.90% (10.3 ns) | 0.90 | A_X slew_fall |
| tt_025C_0v40_fbb | nand2_1 | 14 x 10 | 3.67% (113 ns) | 0.84 | B_Y_A1 slew_rise |
| tt_025C_0v40_fbb | xor2_1 | 13 x 7 | 3.62% (52.5 ns) | 0.83 | A_X_B1 slew_fall |

## Slew index floor

The first slew index of every table lies at or below the fastest output slew that any cell of the library gives at the smallest load with a near-step input. After each library is written, its highest first slew index is checked against the smallest value of every transition table in it. Where a delay of the library turns negative at the smallest load so fast that the gate's 2 ps can't cover the rows around its zero, the tables end at the slew ceiling, 0.8 of the least such input slew.

| corner | fastest output slew | from | highest first slew index | smallest transition | in | slew ceiling |
|---|---|---|---|---|---|---|
| tt_025C_1v80_zbb | 4.7 ps | inv_8 A_Y fall | 2.49 ps | 4.7 ps | sky130_fd_sc_hd__inv_8/Y fall_transition | none |
| tt_025C_0v40_zbb | 466 ns | inv_8 A_Y fall | 307 ns | 454 ns | sky130_fd_sc_hd__inv_8/Y fall_transition | none |
| tt_025C_0v40_fbb | 28.6 ns | inv_8 A_Y fall | 18.2 ns | 27.6 ns | sky130_fd_sc_hd__inv_8/Y fall_transition | 14.5 us |

## Range

Every table of a library ends at its max_transition, and each output's max_capacitance is the largest load at which its transitions stay within it, as the written library states them. The kit's figures are those of its own Liberty at tt_025C_1v80, which tt_025C_1v80_zbb must reach.

| corner | cell | max_transition | kit's | output | max_capacitance | kit's |
|---|---|---|---|---|---|---|
| tt_025C_1v80_zbb | fa_1 | 1.98 ns | 1.5 ns | COUT | 156.6 fF | 156.6 fF |
| tt_025C_1v80_zbb | fa_1 | 1.98 ns | 1.5 ns | SUM | 156.6 fF | 155.7 fF |
| tt_025C_1v80_zbb | a21oi_2 | 1.98 ns | 1.5 ns | Y | 128.2 fF | 128.2 fF |
| tt_025C_1v80_zbb | mux2i_1 | 1.98 ns | 1.5 ns | Y | 68.67 fF | 68.67 fF |
| tt_025C_1v80_zbb | nand3_4 | 1.98 ns | 1.5 ns | Y | 469.7 fF | 469.7 fF |
| tt_025C_1v80_zbb | inv_8 | 1.98 ns | 1.5 ns | Y | 1035 fF | 1035 fF |
| tt_025C_1v80_zbb | o2bb2ai_1 | 1.98 ns | 1.5 ns | Y | 76 fF | 76 fF |
| tt_025C_1v80_zbb | buf_2 | 1.98 ns | 1.5 ns | X | 315.9 fF | 315.9 fF |
| tt_025C_1v80_zbb | nand2_1 | 1.98 ns | 1.5 ns | Y | 166.6 fF | 166.6 fF |
| tt_025C_1v80_zbb | xor2_1 | 1.98 ns | 1.5 ns | X | 76.91 fF | 76.91 fF |
| tt_025C_0v40_zbb | fa_1 | 564 us | 1.5 ns | COUT | 156.6 fF | 156.6 fF |
| tt_025C_0v40_zbb | fa_1 | 564 us | 1.5 ns | SUM | 156.6 fF | 155.7 fF |
| tt_025C_0v40_zbb | a21oi_2 | 564 us | 1.5 ns | Y | 128.2 fF | 128.2 fF |
| tt_025C_0v40_zbb | mux2i_1 | 564 us | 1.5 ns | Y | 68.67 fF | 68.67 fF |
| tt_025C_0v40_zbb | nand3_4 | 564 us | 1.5 ns | Y | 469.7 fF | 469.7 fF |
| tt_025C_0v40_zbb | inv_8 | 564 us | 1.5 ns | Y | 1035 fF | 1035 fF |
| tt_025C_0v40_zbb | o2bb2ai_1 | 564 us | 1.5 ns | Y | 76 fF | 76 fF |
| tt_025C_0v40_zbb | buf_2 | 564 us | 1.5 ns | X | 315.9 fF | 315.9 fF |
| tt_025C_0v40_zbb | nand2_1 | 564 us | 1.5 ns | Y | 166.6 fF | 166.6 fF |
| tt_025C_0v40_zbb | xor2_1 | 564 us | 1.5 ns | X | 76.91 fF | 76.91 fF |
| tt_025C_0v40_fbb | fa_1 | 14.5 us | 1.5 ns | COUT | 64.12 fF | 156.6 fF |
| tt_025C_0v40_fbb | fa_1 | 14.5 us | 1.5 ns | SUM | 64.12 fF | 155.7 fF |
| tt_025C_0v40_fbb | a21oi_2 | 14.5 us | 1.5 ns | Y | 56.82 fF | 128.2 fF |
| tt_025C_0v40_fbb | mux2i_1 | 14.5 us | 1.5 ns | Y | 27 fF | 68.67 fF |
| tt_025C_0v40_fbb | nand3_4 | 14.5 us | 1.5 ns | Y | 254.4 fF | 469.7 fF |
| tt_025C_0v40_fbb | inv_8 | 14.5 us | 1.5 ns | Y | 537.9 fF | 1035 fF |
| tt_025C_0v40_fbb | o2bb2ai_1 | 14.5 us | 1.5 ns | Y | 29.66 fF | 76 fF |
| tt_025C_0v40_fbb | buf_2 | 14.5 us | 1.5 ns | X | 132.9 fF | 315.9 fF |
| tt_025C_0v40_fbb | nand2_1 | 14.5 us | 1.5 ns | Y | 66.88 fF | 166.6 fF |
| tt_025C_0v40_fbb | xor2_1 | 14.5 us | 1.5 ns | X | 28.57 fF | 76.91 fF |

## Cells left out

No cell was left out of a written library.

## Cost

| study | decks run | from cache | failed | transients | CPU-s |
|---|---|---|---|---|---|
| cells tt_025C_1v80_zbb | 179 | 18 | 0 | 17424 | 4361 |
| cells tt_025C_0v40_zbb | 213 | 0 | 0 | 24918 | 5941 |
| cells tt_025C_0v40_fbb | 205 | 0 | 0 | 22436 | 5797 |
| cells tt_025C_1v80_zbb fa_1 | 32 | 2 | 0 | 4104 | 1954 |
| cells tt_025C_1v80_zbb a21oi_2 | 23 | 2 | 0 | 2774 | 615 |
| cells tt_025C_1v80_zbb mux2i_1 | 23 | 2 | 0 | 1964 | 335 |
| cells tt_025C_1v80_zbb nand3_4 | 23 | 2 | 0 | 1398 | 345 |
| cells tt_025C_1v80_zbb inv_8 | 11 | 2 | 0 | 894 | 201 |
| cells tt_025C_1v80_zbb o2bb2ai_1 | 26 | 2 | 0 | 3558 | 548 |
| cells tt_025C_1v80_zbb buf_2 | 7 | 2 | 0 | 228 | 27 |
| cells tt_025C_1v80_zbb nand2_1 | 18 | 2 | 0 | 1044 | 76 |
| cells tt_025C_1v80_zbb xor2_1 | 16 | 2 | 0 | 1460 | 260 |
| cells tt_025C_0v40_zbb fa_1 | 46 | 0 | 0 | 5484 | 2719 |
| cells tt_025C_0v40_zbb a21oi_2 | 23 | 0 | 0 | 3480 | 684 |
| cells tt_025C_0v40_zbb mux2i_1 | 25 | 0 | 0 | 3036 | 492 |
| cells tt_025C_0v40_zbb nand3_4 | 29 | 0 | 0 | 2134 | 523 |
| cells tt_025C_0v40_zbb inv_8 | 11 | 0 | 0 | 1094 | 218 |
| cells tt_025C_0v40_zbb o2bb2ai_1 | 32 | 0 | 0 | 5298 | 813 |
| cells tt_025C_0v40_zbb buf_2 | 11 | 0 | 0 | 500 | 55 |
| cells tt_025C_0v40_zbb nand2_1 | 16 | 0 | 0 | 1416 | 101 |
| cells tt_025C_0v40_zbb xor2_1 | 20 | 0 | 0 | 2476 | 337 |
| cells tt_025C_0v40_fbb fa_1 | 50 | 0 | 0 | 7272 | 3371 |
| cells tt_025C_0v40_fbb a21oi_2 | 23 | 0 | 0 | 2690 | 507 |
| cells tt_025C_0v40_fbb mux2i_1 | 23 | 0 | 0 | 2324 | 361 |
| cells tt_025C_0v40_fbb nand3_4 | 23 | 0 | 0 | 1606 | 380 |
| cells tt_025C_0v40_fbb inv_8 | 11 | 0 | 0 | 896 | 162 |
| cells tt_025C_0v40_fbb o2bb2ai_1 | 30 | 0 | 0 | 4344 | 646 |
| cells tt_025C_0v40_fbb buf_2 | 11 | 0 | 0 | 494 | 57 |
| cells tt_025C_0v40_fbb nand2_1 | 16 | 0 | 0 | 1134 | 79 |
| cells tt_025C_0v40_fbb xor2_1 | 18 | 0 | 0 | 1676 | 234 |
