# Nine-cell libraries of the main job

The sections below are `build/report/summary_ridge_run.md` as written by `ridge-bias report --signoff ridge_run` at the end of `make run` in a clean clone of commit 6f8a61b on an 8-core machine (reports/grid.md names the run). They cover every corner that `ridge-bias all` wrote: the nine cells at tt_025C_1v80_zbb, judged by `signoff run signoff/ridge_run.toml` (SIGNOFF PASS), and the 23 corners of the grid, judged by `signoff run signoff/ridge_grid.toml` (SIGNOFF OPEN on the 14 cells left out and 8 energies, all on signoff/pending).

## Operating points

| corner | VDD (V) | temperature (C) | VPB (V) | VNB (V) | cells written | cells left out |
|---|---|---|---|---|---|---|
| tt_025C_1v80_zbb | 1.80 | 25 | 1.800 | 0.000 | 9 | 0 |
| tt_n15C_0v30_zbb | 0.30 | -15 | 0.300 | 0.000 | 6 | 3 |
| tt_n15C_0v40_zbb | 0.40 | -15 | 0.400 | 0.000 | 9 | 0 |
| tt_n15C_0v50_zbb | 0.50 | -15 | 0.500 | 0.000 | 9 | 0 |
| tt_n15C_0v60_zbb | 0.60 | -15 | 0.600 | 0.000 | 9 | 0 |
| tt_n15C_0v80_zbb | 0.80 | -15 | 0.800 | 0.000 | 9 | 0 |
| tt_025C_0v30_zbb | 0.30 | 25 | 0.300 | 0.000 | 9 | 0 |
| tt_025C_0v40_zbb | 0.40 | 25 | 0.400 | 0.000 | 9 | 0 |
| tt_025C_0v50_zbb | 0.50 | 25 | 0.500 | 0.000 | 9 | 0 |
| tt_025C_0v60_zbb | 0.60 | 25 | 0.600 | 0.000 | 9 | 0 |
| tt_025C_0v80_zbb | 0.80 | 25 | 0.800 | 0.000 | 9 | 0 |
| tt_075C_0v30_zbb | 0.30 | 75 | 0.300 | 0.000 | 9 | 0 |
| tt_075C_0v40_zbb | 0.40 | 75 | 0.400 | 0.000 | 9 | 0 |
| tt_075C_0v50_zbb | 0.50 | 75 | 0.500 | 0.000 | 9 | 0 |
| tt_075C_0v60_zbb | 0.60 | 75 | 0.600 | 0.000 | 9 | 0 |
| tt_075C_0v80_zbb | 0.80 | 75 | 0.800 | 0.000 | 9 | 0 |
| tt_n15C_0v30_fbb | 0.30 | -15 | 0.000 | 0.298 | 5 | 4 |
| tt_n15C_0v40_fbb | 0.40 | -15 | 0.001 | 0.397 | 9 | 0 |
| tt_n15C_0v50_fbb | 0.50 | -15 | 0.002 | 0.000 | 9 | 0 |
| tt_n15C_0v60_fbb | 0.60 | -15 | 0.007 | 0.000 | 9 | 0 |
| tt_025C_0v30_fbb | 0.30 | 25 | 0.006 | 0.295 | 9 | 0 |
| tt_025C_0v40_fbb | 0.40 | 25 | 0.011 | 0.393 | 9 | 0 |
| tt_075C_0v30_fbb | 0.30 | 75 | 0.300 | 0.289 | 5 | 4 |
| tt_075C_0v40_fbb | 0.40 | 75 | 0.400 | 0.384 | 6 | 3 |

Every temperature lies inside the range of the sky130 models (-40 C to 100 C, the extremes of the kit's own hd Liberty corners).

## Kit reference

The median error of delays and slews against the kit's own tables (kit_median_error_tt_025C_1v80_zbb_extracted_pct) is 7.14% (bound 10% for extracted netlists), as measured by `signoff run signoff/ridge_run.toml` (verdict PASS).

Each cell's median error, taken as |own / kit - 1| over the points of signoff's reference table (build/signoff/ridge_run/models/reference.tt_025C_1v80_zbb.csv), whose median over all points gives signoff's figure:

| cell | points | median error |
|---|---|---|
| a21oi_2 | 1060 | 3.38% |
| buf_2 | 168 | 8.10% |
| fa_1 | 3024 | 8.87% |
| inv_8 | 624 | 4.20% |
| mux2i_1 | 1100 | 5.14% |
| nand2_1 | 716 | 8.57% |
| nand3_4 | 960 | 6.79% |
| o2bb2ai_1 | 848 | 5.09% |
| xor2_1 | 1536 | 10.02% |

## Tables and unseen points

Each table starts at 7 loads by 7 slews, with more slews where the axis reaches down to the slew floor. Every cell centre is simulated, and a row or column is added to the tables of an arc where bilinear interpolation misses by more than 3.91% or 1.57 ps. The pointwise slowest table of an arc with several side states is held at the same centres to its slowest state's delay and to its states' range of slews. A centre answers for its whole interval at 1.15 times its error, and the worst such figure of the final tables is the unseen-points figure (bound 5% or 2 ps).

The table lists, for each cell, the centre whose error stands nearest its bound, and its share of the bound at that factor.

| corner | cell | points (slew x load) | error | share of bound | arc and quantity |
|---|---|---|---|---|---|
| tt_025C_1v80_zbb | fa_1 | 9 x 7 | 3.67% (2.24 ps) | 0.84 | CIN_COUT slew_fall |
| tt_025C_1v80_zbb | a21oi_2 | 11 x 9 | 3.76% (5.51 ps) | 0.87 | A1_Y_A21_B10 delay_fall |
| tt_025C_1v80_zbb | mux2i_1 | 11 x 8 | 3.70% (8.16 ps) | 0.85 | S_Y_A00_A11 delay_fall |
| tt_025C_1v80_zbb | nand3_4 | 11 x 10 | 3.89% (4.08 ps) | 0.89 | A_Y_B1_C1 delay_fall |
| tt_025C_1v80_zbb | inv_8 | 17 x 12 | 10.95% (1.55 ps) | 0.89 | A_Y delay_fall |
| tt_025C_1v80_zbb | o2bb2ai_1 | 9 x 7 | 3.78% (6.98 ps) | 0.87 | A1_N_Y delay_rise |
| tt_025C_1v80_zbb | buf_2 | 9 x 7 | 3.72% (10.4 ps) | 0.86 | A_X delay_rise |
| tt_025C_1v80_zbb | nand2_1 | 12 x 11 | 3.69% (1.91 ps) | 0.85 | A_Y_B1 delay_fall |
| tt_025C_1v80_zbb | xor2_1 | 10 x 8 | 3.61% (6.17 ps) | 0.83 | A_X_B1 delay_fall |
| tt_n15C_0v30_zbb | fa_1 | 9 x 7 | 0.96% (164 us) | 0.22 | A_SUM_B0_CIN0 delay_rise |
| tt_n15C_0v30_zbb | a21oi_2 | 11 x 7 | 3.76% (88.1 us) | 0.87 | A1_Y_A21_B10 delay_fall |
| tt_n15C_0v30_zbb | nand3_4 | 12 x 7 | 3.56% (92.9 us) | 0.82 | A_Y_B1_C1 delay_fall |
| tt_n15C_0v30_zbb | inv_8 | 14 x 8 | 3.50% (41.8 us) | 0.80 | A_Y delay_fall |
| tt_n15C_0v30_zbb | buf_2 | 9 x 7 | 1.26% (173 us) | 0.29 | A_X delay_rise |
| tt_n15C_0v30_zbb | nand2_1 | 12 x 7 | 3.66% (94.1 us) | 0.84 | A_Y_B1 delay_fall |
| tt_n15C_0v40_zbb | fa_1 | 11 x 7 | 3.63% (5.83 us) | 0.83 | A_SUM_B1_CIN1 slew_fall |
| tt_n15C_0v40_zbb | a21oi_2 | 15 x 7 | 3.91% (3.07 us) | 0.90 | B1_Y slew_fall |
| tt_n15C_0v40_zbb | mux2i_1 | 14 x 7 | 3.74% (4.45 us) | 0.86 | A0_Y slew_fall |
| tt_n15C_0v40_zbb | nand3_4 | 16 x 10 | 3.31% (841 ns) | 0.76 | A_Y_B1_C1 slew_fall |
| tt_n15C_0v40_zbb | inv_8 | 18 x 12 | 3.78% (1.07 us) | 0.87 | A_Y slew_fall |
| tt_n15C_0v40_zbb | o2bb2ai_1 | 12 x 7 | 3.91% (6.71 us) | 0.90 | B2_Y slew_fall |
| tt_n15C_0v40_zbb | buf_2 | 15 x 7 | 3.34% (4.77 us) | 0.77 | A_X slew_fall |
| tt_n15C_0v40_zbb | nand2_1 | 17 x 8 | 3.52% (8.52 us) | 0.81 | A_Y_B1 slew_fall |
| tt_n15C_0v40_zbb | xor2_1 | 13 x 7 | 3.74% (49.8 us) | 0.86 | A_X_B1 delay_fall |
| tt_n15C_0v50_zbb | fa_1 | 14 x 8 | 3.68% (912 ns) | 0.85 | B_COUT slew_fall |
| tt_n15C_0v50_zbb | a21oi_2 | 18 x 10 | 3.71% (272 ns) | 0.85 | A2_Y_A11_B10 slew_fall |
| tt_n15C_0v50_zbb | mux2i_1 | 18 x 8 | 3.89% (37 ns) | 0.89 | S_Y_A00_A11 slew_fall |
| tt_n15C_0v50_zbb | nand3_4 | 19 x 10 | 3.89% (5.09 us) | 0.89 | A_Y_B1_C1 slew_rise |
| tt_n15C_0v50_zbb | inv_8 | 21 x 13 | 3.61% (31.2 ns) | 0.83 | A_Y slew_fall |
| tt_n15C_0v50_zbb | o2bb2ai_1 | 15 x 9 | 3.46% (380 ns) | 0.80 | B2_Y slew_fall |
| tt_n15C_0v50_zbb | buf_2 | 15 x 9 | 3.67% (140 ns) | 0.84 | A_X slew_fall |
| tt_n15C_0v50_zbb | nand2_1 | 19 x 11 | 3.25% (3.72 us) | 0.75 | A_Y_B1 slew_rise |
| tt_n15C_0v50_zbb | xor2_1 | 19 x 9 | 3.71% (831 ns) | 0.85 | B_X_A1 slew_fall |
| tt_n15C_0v60_zbb | fa_1 | 14 x 8 | 3.81% (32.2 ns) | 0.88 | A_COUT slew_fall |
| tt_n15C_0v60_zbb | a21oi_2 | 19 x 8 | 3.90% (562 ns) | 0.90 | B1_Y slew_rise |
| tt_n15C_0v60_zbb | mux2i_1 | 19 x 7 | 3.87% (229 ns) | 0.89 | A1_Y slew_rise |
| tt_n15C_0v60_zbb | nand3_4 | 18 x 10 | 3.89% (37.5 ns) | 0.89 | A_Y_B1_C1 slew_fall |
| tt_n15C_0v60_zbb | inv_8 | 22 x 13 | 3.33% (1.75 ns) | 0.77 | A_Y slew_fall |
| tt_n15C_0v60_zbb | o2bb2ai_1 | 15 x 8 | 3.20% (21.4 ns) | 0.74 | B2_Y slew_fall |
| tt_n15C_0v60_zbb | buf_2 | 16 x 8 | 3.70% (21.5 ns) | 0.85 | A_X slew_fall |
| tt_n15C_0v60_zbb | nand2_1 | 20 x 11 | 3.72% (2.23 ns) | 0.86 | B_Y_A1 slew_fall |
| tt_n15C_0v60_zbb | xor2_1 | 20 x 9 | 3.88% (3.06 ns) | 0.89 | B_X_A1 slew_fall |
| tt_n15C_0v80_zbb | fa_1 | 14 x 7 | 3.44% (1.08 ns) | 0.79 | B_COUT slew_fall |
| tt_n15C_0v80_zbb | a21oi_2 | 19 x 8 | 3.80% (6.18 ns) | 0.87 | B1_Y slew_rise |
| tt_n15C_0v80_zbb | mux2i_1 | 18 x 7 | 3.88% (366 ps) | 0.89 | A1_Y slew_fall |
| tt_n15C_0v80_zbb | nand3_4 | 20 x 10 | 3.81% (283 ps) | 0.88 | B_Y_A1_C1 slew_fall |
| tt_n15C_0v80_zbb | inv_8 | 22 x 12 | 3.91% (393 ps) | 0.90 | A_Y slew_fall |
| tt_n15C_0v80_zbb | o2bb2ai_1 | 15 x 7 | 3.72% (93.4 ps) | 0.86 | B1_Y slew_fall |
| tt_n15C_0v80_zbb | buf_2 | 15 x 8 | 3.54% (316 ps) | 0.81 | A_X slew_fall |
| tt_n15C_0v80_zbb | nand2_1 | 19 x 11 | 3.89% (149 ps) | 0.89 | A_Y_B1 slew_fall |
| tt_n15C_0v80_zbb | xor2_1 | 20 x 7 | 3.62% (2.15 ns) | 0.83 | B_X_A0 delay_rise |
| tt_025C_0v30_zbb | fa_1 | 8 x 7 | 3.42% (3.94 us) | 0.79 | A_SUM_B0_CIN0 slew_rise |
| tt_025C_0v30_zbb | a21oi_2 | 12 x 7 | 3.89% (2.23 us) | 0.89 | B1_Y slew_fall |
| tt_025C_0v30_zbb | mux2i_1 | 9 x 7 | 3.53% (6.54 us) | 0.81 | A0_Y delay_fall |
| tt_025C_0v30_zbb | nand3_4 | 11 x 9 | 3.53% (14.5 us) | 0.81 | B_Y_A1_C1 slew_fall |
| tt_025C_0v30_zbb | inv_8 | 13 x 10 | 3.89% (4.38 us) | 0.90 | A_Y slew_fall |
| tt_025C_0v30_zbb | o2bb2ai_1 | 9 x 7 | 2.59% (941 ns) | 0.60 | B2_Y slew_fall |
| tt_025C_0v30_zbb | buf_2 | 10 x 9 | 2.69% (1.28 us) | 0.62 | A_X slew_fall |
| tt_025C_0v30_zbb | nand2_1 | 12 x 7 | 3.50% (10.8 us) | 0.81 | B_Y_A1 slew_fall |
| tt_025C_0v30_zbb | xor2_1 | 11 x 7 | 3.51% (1.4 us) | 0.81 | B_X_A1 slew_fall |
| tt_025C_0v40_zbb | fa_1 | 11 x 7 | 3.87% (586 ns) | 0.89 | A_COUT slew_fall |
| tt_025C_0v40_zbb | a21oi_2 | 16 x 10 | 3.43% (615 ns) | 0.79 | B1_Y slew_fall |
| tt_025C_0v40_zbb | mux2i_1 | 13 x 9 | 3.26% (204 ns) | 0.75 | A1_Y slew_fall |
| tt_025C_0v40_zbb | nand3_4 | 15 x 11 | 3.56% (3.83 us) | 0.82 | B_Y_A1_C1 slew_fall |
| tt_025C_0v40_zbb | inv_8 | 17 x 14 | 3.87% (1.58 us) | 0.89 | A_Y delay_fall |
| tt_025C_0v40_zbb | o2bb2ai_1 | 12 x 7 | 3.51% (276 ns) | 0.81 | A1_N_Y slew_fall |
| tt_025C_0v40_zbb | buf_2 | 13 x 9 | 3.26% (145 ns) | 0.75 | A_X slew_fall |
| tt_025C_0v40_zbb | nand2_1 | 15 x 11 | 3.48% (3.49 us) | 0.80 | B_Y_A1 slew_fall |
| tt_025C_0v40_zbb | xor2_1 | 15 x 9 | 3.26% (503 ns) | 0.75 | A_X_B1 slew_fall |
| tt_025C_0v50_zbb | fa_1 | 11 x 7 | 3.16% (31 ns) | 0.73 | B_COUT slew_fall |
| tt_025C_0v50_zbb | a21oi_2 | 15 x 9 | 3.65% (65.3 ns) | 0.84 | A2_Y_A11_B10 slew_fall |
| tt_025C_0v50_zbb | mux2i_1 | 12 x 8 | 3.89% (13.6 ns) | 0.90 | A0_Y slew_fall |
| tt_025C_0v50_zbb | nand3_4 | 15 x 11 | 3.78% (244 ns) | 0.87 | B_Y_A1_C1 slew_rise |
| tt_025C_0v50_zbb | inv_8 | 17 x 13 | 3.86% (8.49 ns) | 0.89 | A_Y slew_fall |
| tt_025C_0v50_zbb | o2bb2ai_1 | 11 x 7 | 3.81% (98.2 ns) | 0.88 | B2_Y slew_fall |
| tt_025C_0v50_zbb | buf_2 | 13 x 7 | 3.86% (67.1 ns) | 0.89 | A_X slew_fall |
| tt_025C_0v50_zbb | nand2_1 | 15 x 11 | 3.24% (278 ns) | 0.75 | A_Y_B1 slew_fall |
| tt_025C_0v50_zbb | xor2_1 | 14 x 9 | 3.83% (209 ns) | 0.88 | B_X_A1 slew_fall |
| tt_025C_0v60_zbb | fa_1 | 12 x 7 | 3.53% (12.2 ns) | 0.81 | CIN_COUT slew_fall |
| tt_025C_0v60_zbb | a21oi_2 | 16 x 9 | 3.89% (1.17 ns) | 0.90 | B1_Y slew_fall |
| tt_025C_0v60_zbb | mux2i_1 | 14 x 7 | 3.89% (8.75 ns) | 0.89 | A1_Y slew_fall |
| tt_025C_0v60_zbb | nand3_4 | 16 x 10 | 3.65% (32.1 ns) | 0.84 | A_Y_B1_C1 slew_rise |
| tt_025C_0v60_zbb | inv_8 | 18 x 13 | 3.76% (901 ps) | 0.86 | A_Y slew_fall |
| tt_025C_0v60_zbb | o2bb2ai_1 | 13 x 7 | 3.76% (19.2 ns) | 0.86 | B2_Y slew_fall |
| tt_025C_0v60_zbb | buf_2 | 13 x 8 | 3.02% (6.96 ns) | 0.69 | A_X slew_rise |
| tt_025C_0v60_zbb | nand2_1 | 16 x 11 | 3.69% (13.1 ns) | 0.85 | B_Y_A1 slew_rise |
| tt_025C_0v60_zbb | xor2_1 | 16 x 7 | 3.84% (19.9 ns) | 0.88 | A_X_B1 slew_fall |
| tt_025C_0v80_zbb | fa_1 | 11 x 7 | 3.66% (207 ps) | 0.84 | B_COUT slew_fall |
| tt_025C_0v80_zbb | a21oi_2 | 17 x 7 | 3.86% (19.4 ps) | 0.89 | A2_Y_A11_B10 slew_fall |
| tt_025C_0v80_zbb | mux2i_1 | 14 x 7 | 3.74% (41.7 ps) | 0.86 | S_Y_A01_A10 slew_fall |
| tt_025C_0v80_zbb | nand3_4 | 16 x 11 | 3.73% (1.41 ns) | 0.86 | B_Y_A1_C1 slew_rise |
| tt_025C_0v80_zbb | inv_8 | 18 x 13 | 3.58% (4.16 ps) | 0.82 | A_Y slew_fall |
| tt_025C_0v80_zbb | o2bb2ai_1 | 13 x 7 | 3.58% (536 ps) | 0.82 | B2_Y slew_fall |
| tt_025C_0v80_zbb | buf_2 | 13 x 8 | 3.35% (247 ps) | 0.77 | A_X slew_fall |
| tt_025C_0v80_zbb | nand2_1 | 17 x 11 | 3.06% (19.1 ps) | 0.70 | B_Y_A1 slew_fall |
| tt_025C_0v80_zbb | xor2_1 | 16 x 7 | 3.72% (561 ps) | 0.86 | A_X_B1 slew_fall |
| tt_075C_0v30_zbb | fa_1 | 10 x 8 | 3.83% (246 ns) | 0.88 | B_SUM_A0_CIN0 slew_rise |
| tt_075C_0v30_zbb | a21oi_2 | 14 x 9 | 3.28% (465 ns) | 0.75 | A1_Y_A21_B10 slew_fall |
| tt_075C_0v30_zbb | mux2i_1 | 11 x 8 | 3.77% (311 ns) | 0.87 | A0_Y slew_rise |
| tt_075C_0v30_zbb | nand3_4 | 14 x 12 | 3.83% (916 ns) | 0.88 | B_Y_A1_C1 slew_rise |
| tt_075C_0v30_zbb | inv_8 | 15 x 14 | 3.37% (61.9 ns) | 0.77 | A_Y slew_fall |
| tt_075C_0v30_zbb | o2bb2ai_1 | 10 x 7 | 3.52% (2.02 us) | 0.81 | A2_N_Y delay_rise |
| tt_075C_0v30_zbb | buf_2 | 12 x 8 | 3.78% (1.59 us) | 0.87 | A_X delay_fall |
| tt_075C_0v30_zbb | nand2_1 | 14 x 11 | 3.38% (150 ns) | 0.78 | A_Y_B1 slew_rise |
| tt_075C_0v30_zbb | xor2_1 | 13 x 9 | 3.22% (837 ns) | 0.74 | B_X_A1 slew_rise |
| tt_075C_0v40_zbb | fa_1 | 9 x 7 | 3.36% (83.6 ns) | 0.77 | CIN_COUT slew_rise |
| tt_075C_0v40_zbb | a21oi_2 | 13 x 9 | 3.90% (17.2 ns) | 0.90 | B1_Y slew_fall |
| tt_075C_0v40_zbb | mux2i_1 | 11 x 7 | 3.19% (182 ns) | 0.73 | A0_Y delay_fall |
| tt_075C_0v40_zbb | nand3_4 | 14 x 12 | 3.83% (103 ns) | 0.88 | B_Y_A1_C1 slew_rise |
| tt_075C_0v40_zbb | inv_8 | 15 x 14 | 3.27% (5.18 ns) | 0.75 | A_Y slew_fall |
| tt_075C_0v40_zbb | o2bb2ai_1 | 10 x 7 | 3.84% (272 ns) | 0.88 | B2_Y slew_rise |
| tt_075C_0v40_zbb | buf_2 | 12 x 8 | 3.40% (373 ns) | 0.78 | A_X delay_fall |
| tt_075C_0v40_zbb | nand2_1 | 14 x 11 | 3.37% (188 ns) | 0.78 | A_Y_B1 slew_rise |
| tt_075C_0v40_zbb | xor2_1 | 13 x 7 | 3.78% (434 ns) | 0.87 | B_X_A1 slew_fall |
| tt_075C_0v50_zbb | fa_1 | 10 x 7 | 3.80% (6.39 ns) | 0.87 | CIN_SUM_A0_B0 slew_fall |
| tt_075C_0v50_zbb | a21oi_2 | 13 x 8 | 3.79% (29.2 ns) | 0.87 | A1_Y_A21_B10 slew_rise |
| tt_075C_0v50_zbb | mux2i_1 | 11 x 7 | 3.75% (3.4 ns) | 0.86 | A1_Y slew_fall |
| tt_075C_0v50_zbb | nand3_4 | 13 x 10 | 3.90% (10.6 ns) | 0.90 | B_Y_A1_C1 slew_rise |
| tt_075C_0v50_zbb | inv_8 | 15 x 13 | 3.91% (5.04 ns) | 0.90 | A_Y slew_rise |
| tt_075C_0v50_zbb | o2bb2ai_1 | 9 x 7 | 3.38% (9.39 ns) | 0.78 | B2_Y slew_fall |
| tt_075C_0v50_zbb | buf_2 | 11 x 7 | 3.70% (6.81 ns) | 0.85 | A_X slew_fall |
| tt_075C_0v50_zbb | nand2_1 | 13 x 9 | 3.69% (5.92 ns) | 0.85 | A_Y_B1 slew_rise |
| tt_075C_0v50_zbb | xor2_1 | 12 x 9 | 3.62% (9.91 ns) | 0.83 | B_X slew_rise |
| tt_075C_0v60_zbb | fa_1 | 9 x 7 | 3.91% (1.54 ns) | 0.90 | CIN_COUT slew_rise |
| tt_075C_0v60_zbb | a21oi_2 | 13 x 8 | 3.84% (2.52 ns) | 0.88 | A1_Y_A21_B10 slew_fall |
| tt_075C_0v60_zbb | mux2i_1 | 11 x 7 | 3.77% (1.44 ns) | 0.87 | A1_Y slew_fall |
| tt_075C_0v60_zbb | nand3_4 | 13 x 10 | 3.51% (4.21 ns) | 0.81 | A_Y_B1_C1 slew_rise |
| tt_075C_0v60_zbb | inv_8 | 15 x 13 | 3.77% (326 ps) | 0.87 | A_Y slew_fall |
| tt_075C_0v60_zbb | o2bb2ai_1 | 9 x 7 | 3.69% (3.6 ns) | 0.85 | B2_Y slew_fall |
| tt_075C_0v60_zbb | buf_2 | 11 x 7 | 3.66% (1.12 ns) | 0.84 | A_X slew_rise |
| tt_075C_0v60_zbb | nand2_1 | 13 x 9 | 3.54% (1.75 ns) | 0.82 | A_Y_B1 slew_rise |
| tt_075C_0v60_zbb | xor2_1 | 12 x 8 | 3.73% (3.74 ns) | 0.86 | A_X_B1 slew_fall |
| tt_075C_0v80_zbb | fa_1 | 10 x 7 | 3.32% (65.9 ps) | 0.76 | CIN_COUT slew_rise |
| tt_075C_0v80_zbb | a21oi_2 | 15 x 7 | 3.80% (332 ps) | 0.87 | A2_Y_A11_B10 slew_fall |
| tt_075C_0v80_zbb | mux2i_1 | 10 x 7 | 3.65% (111 ps) | 0.84 | A0_Y slew_rise |
| tt_075C_0v80_zbb | nand3_4 | 14 x 11 | 3.86% (992 ps) | 0.89 | C_Y_A1_B1 slew_rise |
| tt_075C_0v80_zbb | inv_8 | 16 x 13 | 3.49% (69.4 ps) | 0.80 | A_Y slew_rise |
| tt_075C_0v80_zbb | o2bb2ai_1 | 10 x 7 | 3.87% (82.9 ps) | 0.89 | B1_Y slew_fall |
| tt_075C_0v80_zbb | buf_2 | 12 x 7 | 3.70% (82.3 ps) | 0.85 | A_X slew_rise |
| tt_075C_0v80_zbb | nand2_1 | 15 x 11 | 3.83% (138 ps) | 0.88 | B_Y_A1 slew_rise |
| tt_075C_0v80_zbb | xor2_1 | 14 x 7 | 3.76% (326 ps) | 0.87 | A_X delay_fall |
| tt_n15C_0v30_fbb | fa_1 | 8 x 7 | 1.12% (9.86 us) | 0.26 | A_SUM_B0_CIN0 delay_rise |
| tt_n15C_0v30_fbb | nand3_4 | 10 x 7 | 3.71% (5 us) | 0.85 | A_Y_B1_C1 delay_fall |
| tt_n15C_0v30_fbb | inv_8 | 12 x 8 | 3.64% (2.23 us) | 0.84 | A_Y delay_fall |
| tt_n15C_0v30_fbb | buf_2 | 8 x 7 | 1.34% (9.3 us) | 0.31 | A_X delay_rise |
| tt_n15C_0v30_fbb | nand2_1 | 11 x 7 | 3.83% (5.04 us) | 0.88 | A_Y_B1 delay_fall |
| tt_n15C_0v40_fbb | fa_1 | 10 x 7 | 3.37% (149 ns) | 0.78 | CIN_SUM_A1_B1 slew_fall |
| tt_n15C_0v40_fbb | a21oi_2 | 14 x 7 | 3.56% (15.1 ns) | 0.82 | A1_Y_A21_B10 slew_fall |
| tt_n15C_0v40_fbb | mux2i_1 | 12 x 7 | 3.83% (88.7 ns) | 0.88 | A0_Y slew_fall |
| tt_n15C_0v40_fbb | nand3_4 | 15 x 9 | 3.37% (25.8 ns) | 0.77 | B_Y_A1_C1 slew_fall |
| tt_n15C_0v40_fbb | inv_8 | 17 x 10 | 3.83% (405 ns) | 0.88 | A_Y delay_fall |
| tt_n15C_0v40_fbb | o2bb2ai_1 | 10 x 7 | 3.18% (23.1 ns) | 0.73 | B1_Y slew_fall |
| tt_n15C_0v40_fbb | buf_2 | 13 x 7 | 1.85% (77.2 ns) | 0.43 | A_X slew_fall |
| tt_n15C_0v40_fbb | nand2_1 | 15 x 7 | 3.45% (392 ns) | 0.79 | B_Y_A1 slew_rise |
| tt_n15C_0v40_fbb | xor2_1 | 13 x 7 | 3.83% (128 ns) | 0.88 | A_X_B1 slew_fall |
| tt_n15C_0v50_fbb | fa_1 | 11 x 7 | 3.84% (20 ns) | 0.88 | CIN_SUM_A1_B1 slew_fall |
| tt_n15C_0v50_fbb | a21oi_2 | 13 x 9 | 3.69% (297 ns) | 0.85 | A2_Y_A11_B10 slew_fall |
| tt_n15C_0v50_fbb | mux2i_1 | 13 x 7 | 3.14% (465 ns) | 0.72 | A1_Y slew_rise |
| tt_n15C_0v50_fbb | nand3_4 | 14 x 11 | 3.51% (507 ns) | 0.81 | A_Y_B1_C1 slew_fall |
| tt_n15C_0v50_fbb | inv_8 | 15 x 13 | 3.61% (29.7 ns) | 0.83 | A_Y slew_fall |
| tt_n15C_0v50_fbb | o2bb2ai_1 | 10 x 7 | 3.60% (99.2 ns) | 0.83 | A2_N_Y slew_fall |
| tt_n15C_0v50_fbb | buf_2 | 12 x 8 | 2.77% (7.76 ns) | 0.64 | A_X slew_fall |
| tt_n15C_0v50_fbb | nand2_1 | 14 x 10 | 3.78% (141 ns) | 0.87 | B_Y_A1 slew_fall |
| tt_n15C_0v50_fbb | xor2_1 | 16 x 13 | 3.52% (599 ns) | 0.81 | A_X_B1 slew_fall |
| tt_n15C_0v60_fbb | fa_1 | 11 x 7 | 3.69% (1.54 ns) | 0.85 | A_COUT slew_fall |
| tt_n15C_0v60_fbb | a21oi_2 | 13 x 8 | 3.90% (28.9 ns) | 0.90 | A1_Y_A21_B10 slew_fall |
| tt_n15C_0v60_fbb | mux2i_1 | 13 x 7 | 3.45% (8.68 ns) | 0.79 | A1_Y slew_rise |
| tt_n15C_0v60_fbb | nand3_4 | 14 x 11 | 3.46% (9.87 ns) | 0.79 | A_Y_B1_C1 slew_rise |
| tt_n15C_0v60_fbb | inv_8 | 15 x 13 | 3.31% (1.66 ns) | 0.76 | A_Y slew_fall |
| tt_n15C_0v60_fbb | o2bb2ai_1 | 10 x 7 | 3.80% (5.97 ns) | 0.87 | A2_N_Y slew_rise |
| tt_n15C_0v60_fbb | buf_2 | 14 x 7 | 3.61% (5.58 ns) | 0.83 | A_X slew_rise |
| tt_n15C_0v60_fbb | nand2_1 | 14 x 10 | 3.60% (7.98 ns) | 0.83 | B_Y_A1 slew_fall |
| tt_n15C_0v60_fbb | xor2_1 | 16 x 13 | 3.66% (32.1 ns) | 0.84 | A_X_B1 slew_fall |
| tt_025C_0v30_fbb | fa_1 | 8 x 7 | 3.28% (429 ns) | 0.76 | CIN_COUT slew_rise |
| tt_025C_0v30_fbb | a21oi_2 | 12 x 7 | 3.27% (219 ns) | 0.75 | B1_Y delay_fall |
| tt_025C_0v30_fbb | mux2i_1 | 9 x 7 | 3.76% (482 ns) | 0.86 | A1_Y delay_fall |
| tt_025C_0v30_fbb | nand3_4 | 11 x 7 | 3.40% (981 ns) | 0.78 | A_Y_B1_C1 slew_fall |
| tt_025C_0v30_fbb | inv_8 | 13 x 10 | 3.39% (265 ns) | 0.78 | A_Y slew_fall |
| tt_025C_0v30_fbb | o2bb2ai_1 | 8 x 7 | 3.57% (311 ns) | 0.82 | A1_N_Y slew_fall |
| tt_025C_0v30_fbb | buf_2 | 10 x 7 | 3.61% (275 ns) | 0.83 | A_X slew_fall |
| tt_025C_0v30_fbb | nand2_1 | 11 x 7 | 3.59% (111 ns) | 0.83 | A_Y_B1 slew_fall |
| tt_025C_0v30_fbb | xor2_1 | 11 x 7 | 3.05% (121 ns) | 0.70 | B_X_A1 slew_fall |
| tt_025C_0v40_fbb | fa_1 | 10 x 7 | 3.73% (39.7 ns) | 0.86 | B_COUT slew_fall |
| tt_025C_0v40_fbb | a21oi_2 | 14 x 9 | 3.84% (4.5 ns) | 0.88 | A2_Y_A11_B10 slew_fall |
| tt_025C_0v40_fbb | mux2i_1 | 13 x 7 | 3.77% (6.43 ns) | 0.87 | A0_Y slew_fall |
| tt_025C_0v40_fbb | nand3_4 | 13 x 10 | 3.29% (107 ns) | 0.76 | B_Y_A1_C1 slew_fall |
| tt_025C_0v40_fbb | inv_8 | 15 x 13 | 3.34% (39.8 ns) | 0.77 | A_Y delay_fall |
| tt_025C_0v40_fbb | o2bb2ai_1 | 11 x 7 | 3.31% (20.7 ns) | 0.76 | A1_N_Y slew_fall |
| tt_025C_0v40_fbb | buf_2 | 11 x 10 | 3.86% (10.3 ns) | 0.89 | A_X slew_fall |
| tt_025C_0v40_fbb | nand2_1 | 14 x 10 | 3.67% (113 ns) | 0.84 | B_Y_A1 slew_rise |
| tt_025C_0v40_fbb | xor2_1 | 13 x 7 | 3.61% (52.3 ns) | 0.83 | A_X_B1 slew_fall |
| tt_075C_0v30_fbb | fa_1 | 7 x 7 | 3.05% (175 ns) | 0.70 | CIN_SUM_A0_B0 slew_fall |
| tt_075C_0v30_fbb | nand3_4 | 9 x 7 | 3.31% (29.8 ns) | 0.76 | A_Y_B1_C1 slew_fall |
| tt_075C_0v30_fbb | inv_8 | 11 x 8 | 3.53% (13.4 ns) | 0.81 | A_Y slew_fall |
| tt_075C_0v30_fbb | buf_2 | 8 x 7 | 2.94% (37.4 ns) | 0.68 | A_X slew_fall |
| tt_075C_0v30_fbb | nand2_1 | 10 x 7 | 2.63% (19.8 ns) | 0.60 | B_Y_A1 slew_fall |
| tt_075C_0v40_fbb | fa_1 | 8 x 7 | 3.81% (14.5 ns) | 0.88 | CIN_COUT slew_rise |
| tt_075C_0v40_fbb | a21oi_2 | 11 x 7 | 3.70% (25.6 ns) | 0.85 | A1_Y_A21_B10 slew_rise |
| tt_075C_0v40_fbb | nand3_4 | 11 x 7 | 3.61% (21.4 ns) | 0.83 | C_Y_A1_B1 delay_fall |
| tt_075C_0v40_fbb | inv_8 | 13 x 9 | 3.42% (9.67 ns) | 0.79 | A_Y delay_fall |
| tt_075C_0v40_fbb | buf_2 | 9 x 7 | 3.13% (6.01 ns) | 0.72 | A_X slew_fall |
| tt_075C_0v40_fbb | nand2_1 | 12 x 7 | 2.55% (1.21 ns) | 0.59 | B_Y_A1 slew_fall |

## Slew index floor

The first slew index of every table lies at or below the fastest output slew that any cell of the library gives at the smallest load with a near-step input. After each library is written, its highest first slew index is checked against the smallest value of every transition table in it. Where a delay of the library turns negative at the smallest load so fast that the gate's 2 ps can't cover the rows around its zero, the tables end at the slew ceiling, 0.8 of the least such input slew.

| corner | fastest output slew | from | highest first slew index | smallest transition | in | slew ceiling |
|---|---|---|---|---|---|---|
| tt_025C_1v80_zbb | 4.67 ps | inv_8 A_Y fall | 2.49 ps | 4.66 ps | sky130_fd_sc_hd__inv_8/Y fall_transition | none |
| tt_n15C_0v30_zbb | 56 us | inv_8 A_Y fall | 25.8 us | 56 us | sky130_fd_sc_hd__inv_8/Y fall_transition | 2.06e+04 us |
| tt_n15C_0v40_zbb | 2.87 us | inv_8 A_Y fall | 1.43 us | 2.87 us | sky130_fd_sc_hd__inv_8/Y fall_transition | 6.06e+03 us |
| tt_n15C_0v50_zbb | 148 ns | inv_8 A_Y fall | 115 ns | 148 ns | sky130_fd_sc_hd__inv_8/Y fall_transition | none |
| tt_n15C_0v60_zbb | 9.16 ns | inv_8 A_Y fall | 3.29 ns | 9.16 ns | sky130_fd_sc_hd__inv_8/Y fall_transition | none |
| tt_n15C_0v80_zbb | 153 ps | inv_8 A_Y fall | 69.4 ps | 153 ps | sky130_fd_sc_hd__inv_8/Y fall_transition | none |
| tt_025C_0v30_zbb | 5.73 us | inv_8 A_Y fall | 3.85 us | 5.73 us | sky130_fd_sc_hd__inv_8/Y fall_transition | 1.33e+03 us |
| tt_025C_0v40_zbb | 456 ns | inv_8 A_Y fall | 307 ns | 456 ns | sky130_fd_sc_hd__inv_8/Y fall_transition | none |
| tt_025C_0v50_zbb | 37.1 ns | inv_8 A_Y fall | 26.3 ns | 37.1 ns | sky130_fd_sc_hd__inv_8/Y fall_transition | none |
| tt_025C_0v60_zbb | 3.58 ns | inv_8 A_Y fall | 1.51 ns | 3.58 ns | sky130_fd_sc_hd__inv_8/Y fall_transition | none |
| tt_025C_0v80_zbb | 108 ps | inv_8 A_Y fall | 65.9 ps | 108 ps | sky130_fd_sc_hd__inv_8/Y fall_transition | none |
| tt_075C_0v30_zbb | 693 ns | inv_8 A_Y fall | 332 ns | 693 ns | sky130_fd_sc_hd__inv_8/Y fall_transition | none |
| tt_075C_0v40_zbb | 83.3 ns | inv_8 A_Y fall | 41.3 ns | 83.3 ns | sky130_fd_sc_hd__inv_8/Y fall_transition | none |
| tt_075C_0v50_zbb | 10.4 ns | inv_8 A_Y fall | 5.32 ns | 10.4 ns | sky130_fd_sc_hd__inv_8/Y fall_transition | none |
| tt_075C_0v60_zbb | 1.51 ns | inv_8 A_Y fall | 955 ps | 1.51 ns | sky130_fd_sc_hd__inv_8/Y fall_transition | none |
| tt_075C_0v80_zbb | 80.2 ps | inv_8 A_Y fall | 33.6 ps | 80.1 ps | sky130_fd_sc_hd__inv_8/Y fall_transition | none |
| tt_n15C_0v30_fbb | 3.78 us | inv_8 A_Y fall | 2.97 us | 3.78 us | sky130_fd_sc_hd__inv_8/Y fall_transition | 1.03e+03 us |
| tt_n15C_0v40_fbb | 95.1 ns | inv_8 A_Y fall | 56.8 ns | 95.1 ns | sky130_fd_sc_hd__inv_8/Y fall_transition | 104 us |
| tt_n15C_0v50_fbb | 150 ns | inv_8 A_Y rise | 90.5 ns | 150 ns | sky130_fd_sc_hd__inv_8/Y rise_transition | none |
| tt_n15C_0v60_fbb | 9.91 ns | inv_8 A_Y fall | 5.67 ns | 9.91 ns | sky130_fd_sc_hd__inv_8/Y fall_transition | none |
| tt_025C_0v30_fbb | 605 ns | inv_8 A_Y fall | 255 ns | 605 ns | sky130_fd_sc_hd__inv_8/Y fall_transition | 88.1 us |
| tt_025C_0v40_fbb | 27.5 ns | inv_8 A_Y fall | 18.2 ns | 27.5 ns | sky130_fd_sc_hd__inv_8/Y fall_transition | 14.5 us |
| tt_075C_0v30_fbb | 109 ns | inv_8 A_Y fall | 61.9 ns | 109 ns | sky130_fd_sc_hd__inv_8/Y fall_transition | 9.28 us |
| tt_075C_0v40_fbb | 8.58 ns | inv_8 A_Y fall | 4.9 ns | 8.59 ns | sky130_fd_sc_hd__inv_8/Y fall_transition | 1.69 us |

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
| tt_n15C_0v30_zbb | fa_1 | 2.06e+04 us | 1.5 ns | COUT | 5.229 fF | 156.6 fF |
| tt_n15C_0v30_zbb | fa_1 | 2.06e+04 us | 1.5 ns | SUM | 5.154 fF | 155.7 fF |
| tt_n15C_0v30_zbb | a21oi_2 | 2.06e+04 us | 1.5 ns | Y | 1.577 fF | 128.2 fF |
| tt_n15C_0v30_zbb | nand3_4 | 2.06e+04 us | 1.5 ns | Y | 14.06 fF | 469.7 fF |
| tt_n15C_0v30_zbb | inv_8 | 2.06e+04 us | 1.5 ns | Y | 45.89 fF | 1035 fF |
| tt_n15C_0v30_zbb | buf_2 | 2.06e+04 us | 1.5 ns | X | 11.51 fF | 315.9 fF |
| tt_n15C_0v30_zbb | nand2_1 | 2.06e+04 us | 1.5 ns | Y | 4.387 fF | 166.6 fF |
| tt_n15C_0v40_zbb | fa_1 | 6.06e+03 us | 1.5 ns | COUT | 45.58 fF | 156.6 fF |
| tt_n15C_0v40_zbb | fa_1 | 6.06e+03 us | 1.5 ns | SUM | 45.58 fF | 155.7 fF |
| tt_n15C_0v40_zbb | a21oi_2 | 6.06e+03 us | 1.5 ns | Y | 37.22 fF | 128.2 fF |
| tt_n15C_0v40_zbb | mux2i_1 | 6.06e+03 us | 1.5 ns | Y | 18.33 fF | 68.67 fF |
| tt_n15C_0v40_zbb | nand3_4 | 6.06e+03 us | 1.5 ns | Y | 179.3 fF | 469.7 fF |
| tt_n15C_0v40_zbb | inv_8 | 6.06e+03 us | 1.5 ns | Y | 365.9 fF | 1035 fF |
| tt_n15C_0v40_zbb | o2bb2ai_1 | 6.06e+03 us | 1.5 ns | Y | 18.39 fF | 76 fF |
| tt_n15C_0v40_zbb | buf_2 | 6.06e+03 us | 1.5 ns | X | 91.52 fF | 315.9 fF |
| tt_n15C_0v40_zbb | nand2_1 | 6.06e+03 us | 1.5 ns | Y | 45.45 fF | 166.6 fF |
| tt_n15C_0v40_zbb | xor2_1 | 6.06e+03 us | 1.5 ns | X | 18.2 fF | 76.91 fF |
| tt_n15C_0v50_zbb | fa_1 | 1.13e+03 us | 1.5 ns | COUT | 156.6 fF | 156.6 fF |
| tt_n15C_0v50_zbb | fa_1 | 1.13e+03 us | 1.5 ns | SUM | 156.6 fF | 155.7 fF |
| tt_n15C_0v50_zbb | a21oi_2 | 1.13e+03 us | 1.5 ns | Y | 128.2 fF | 128.2 fF |
| tt_n15C_0v50_zbb | mux2i_1 | 1.13e+03 us | 1.5 ns | Y | 68.67 fF | 68.67 fF |
| tt_n15C_0v50_zbb | nand3_4 | 1.13e+03 us | 1.5 ns | Y | 469.7 fF | 469.7 fF |
| tt_n15C_0v50_zbb | inv_8 | 1.13e+03 us | 1.5 ns | Y | 1035 fF | 1035 fF |
| tt_n15C_0v50_zbb | o2bb2ai_1 | 1.13e+03 us | 1.5 ns | Y | 76 fF | 76 fF |
| tt_n15C_0v50_zbb | buf_2 | 1.13e+03 us | 1.5 ns | X | 315.9 fF | 315.9 fF |
| tt_n15C_0v50_zbb | nand2_1 | 1.13e+03 us | 1.5 ns | Y | 166.6 fF | 166.6 fF |
| tt_n15C_0v50_zbb | xor2_1 | 1.13e+03 us | 1.5 ns | X | 76.91 fF | 76.91 fF |
| tt_n15C_0v60_zbb | fa_1 | 74.1 us | 1.5 ns | COUT | 156.6 fF | 156.6 fF |
| tt_n15C_0v60_zbb | fa_1 | 74.1 us | 1.5 ns | SUM | 156.6 fF | 155.7 fF |
| tt_n15C_0v60_zbb | a21oi_2 | 74.1 us | 1.5 ns | Y | 128.2 fF | 128.2 fF |
| tt_n15C_0v60_zbb | mux2i_1 | 74.1 us | 1.5 ns | Y | 68.67 fF | 68.67 fF |
| tt_n15C_0v60_zbb | nand3_4 | 74.1 us | 1.5 ns | Y | 469.7 fF | 469.7 fF |
| tt_n15C_0v60_zbb | inv_8 | 74.1 us | 1.5 ns | Y | 1035 fF | 1035 fF |
| tt_n15C_0v60_zbb | o2bb2ai_1 | 74.1 us | 1.5 ns | Y | 76 fF | 76 fF |
| tt_n15C_0v60_zbb | buf_2 | 74.1 us | 1.5 ns | X | 315.9 fF | 315.9 fF |
| tt_n15C_0v60_zbb | nand2_1 | 74.1 us | 1.5 ns | Y | 166.6 fF | 166.6 fF |
| tt_n15C_0v60_zbb | xor2_1 | 74.1 us | 1.5 ns | X | 76.91 fF | 76.91 fF |
| tt_n15C_0v80_zbb | fa_1 | 1.56 us | 1.5 ns | COUT | 156.6 fF | 156.6 fF |
| tt_n15C_0v80_zbb | fa_1 | 1.56 us | 1.5 ns | SUM | 156.6 fF | 155.7 fF |
| tt_n15C_0v80_zbb | a21oi_2 | 1.56 us | 1.5 ns | Y | 128.2 fF | 128.2 fF |
| tt_n15C_0v80_zbb | mux2i_1 | 1.56 us | 1.5 ns | Y | 68.67 fF | 68.67 fF |
| tt_n15C_0v80_zbb | nand3_4 | 1.56 us | 1.5 ns | Y | 469.7 fF | 469.7 fF |
| tt_n15C_0v80_zbb | inv_8 | 1.56 us | 1.5 ns | Y | 1035 fF | 1035 fF |
| tt_n15C_0v80_zbb | o2bb2ai_1 | 1.56 us | 1.5 ns | Y | 76 fF | 76 fF |
| tt_n15C_0v80_zbb | buf_2 | 1.56 us | 1.5 ns | X | 315.9 fF | 315.9 fF |
| tt_n15C_0v80_zbb | nand2_1 | 1.56 us | 1.5 ns | Y | 166.6 fF | 166.6 fF |
| tt_n15C_0v80_zbb | xor2_1 | 1.56 us | 1.5 ns | X | 76.91 fF | 76.91 fF |
| tt_025C_0v30_zbb | fa_1 | 1.33e+03 us | 1.5 ns | COUT | 28.95 fF | 156.6 fF |
| tt_025C_0v30_zbb | fa_1 | 1.33e+03 us | 1.5 ns | SUM | 28.95 fF | 155.7 fF |
| tt_025C_0v30_zbb | a21oi_2 | 1.33e+03 us | 1.5 ns | Y | 24.91 fF | 128.2 fF |
| tt_025C_0v30_zbb | mux2i_1 | 1.33e+03 us | 1.5 ns | Y | 11.65 fF | 68.67 fF |
| tt_025C_0v30_zbb | nand3_4 | 1.33e+03 us | 1.5 ns | Y | 114 fF | 469.7 fF |
| tt_025C_0v30_zbb | inv_8 | 1.33e+03 us | 1.5 ns | Y | 233.6 fF | 1035 fF |
| tt_025C_0v30_zbb | o2bb2ai_1 | 1.33e+03 us | 1.5 ns | Y | 11.74 fF | 76 fF |
| tt_025C_0v30_zbb | buf_2 | 1.33e+03 us | 1.5 ns | X | 58.34 fF | 315.9 fF |
| tt_025C_0v30_zbb | nand2_1 | 1.33e+03 us | 1.5 ns | Y | 29.02 fF | 166.6 fF |
| tt_025C_0v30_zbb | xor2_1 | 1.33e+03 us | 1.5 ns | X | 11.54 fF | 76.91 fF |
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
| tt_025C_0v50_zbb | fa_1 | 48.2 us | 1.5 ns | COUT | 156.6 fF | 156.6 fF |
| tt_025C_0v50_zbb | fa_1 | 48.2 us | 1.5 ns | SUM | 156.6 fF | 155.7 fF |
| tt_025C_0v50_zbb | a21oi_2 | 48.2 us | 1.5 ns | Y | 128.2 fF | 128.2 fF |
| tt_025C_0v50_zbb | mux2i_1 | 48.2 us | 1.5 ns | Y | 68.67 fF | 68.67 fF |
| tt_025C_0v50_zbb | nand3_4 | 48.2 us | 1.5 ns | Y | 469.7 fF | 469.7 fF |
| tt_025C_0v50_zbb | inv_8 | 48.2 us | 1.5 ns | Y | 1035 fF | 1035 fF |
| tt_025C_0v50_zbb | o2bb2ai_1 | 48.2 us | 1.5 ns | Y | 76 fF | 76 fF |
| tt_025C_0v50_zbb | buf_2 | 48.2 us | 1.5 ns | X | 315.9 fF | 315.9 fF |
| tt_025C_0v50_zbb | nand2_1 | 48.2 us | 1.5 ns | Y | 166.6 fF | 166.6 fF |
| tt_025C_0v50_zbb | xor2_1 | 48.2 us | 1.5 ns | X | 76.91 fF | 76.91 fF |
| tt_025C_0v60_zbb | fa_1 | 6.37 us | 1.5 ns | COUT | 156.6 fF | 156.6 fF |
| tt_025C_0v60_zbb | fa_1 | 6.37 us | 1.5 ns | SUM | 156.6 fF | 155.7 fF |
| tt_025C_0v60_zbb | a21oi_2 | 6.37 us | 1.5 ns | Y | 128.2 fF | 128.2 fF |
| tt_025C_0v60_zbb | mux2i_1 | 6.37 us | 1.5 ns | Y | 68.67 fF | 68.67 fF |
| tt_025C_0v60_zbb | nand3_4 | 6.37 us | 1.5 ns | Y | 469.7 fF | 469.7 fF |
| tt_025C_0v60_zbb | inv_8 | 6.37 us | 1.5 ns | Y | 1035 fF | 1035 fF |
| tt_025C_0v60_zbb | o2bb2ai_1 | 6.37 us | 1.5 ns | Y | 76 fF | 76 fF |
| tt_025C_0v60_zbb | buf_2 | 6.37 us | 1.5 ns | X | 315.9 fF | 315.9 fF |
| tt_025C_0v60_zbb | nand2_1 | 6.37 us | 1.5 ns | Y | 166.6 fF | 166.6 fF |
| tt_025C_0v60_zbb | xor2_1 | 6.37 us | 1.5 ns | X | 76.91 fF | 76.91 fF |
| tt_025C_0v80_zbb | fa_1 | 279 ns | 1.5 ns | COUT | 156.6 fF | 156.6 fF |
| tt_025C_0v80_zbb | fa_1 | 279 ns | 1.5 ns | SUM | 156.6 fF | 155.7 fF |
| tt_025C_0v80_zbb | a21oi_2 | 279 ns | 1.5 ns | Y | 128.2 fF | 128.2 fF |
| tt_025C_0v80_zbb | mux2i_1 | 279 ns | 1.5 ns | Y | 68.67 fF | 68.67 fF |
| tt_025C_0v80_zbb | nand3_4 | 279 ns | 1.5 ns | Y | 469.7 fF | 469.7 fF |
| tt_025C_0v80_zbb | inv_8 | 279 ns | 1.5 ns | Y | 1035 fF | 1035 fF |
| tt_025C_0v80_zbb | o2bb2ai_1 | 279 ns | 1.5 ns | Y | 76 fF | 76 fF |
| tt_025C_0v80_zbb | buf_2 | 279 ns | 1.5 ns | X | 315.9 fF | 315.9 fF |
| tt_025C_0v80_zbb | nand2_1 | 279 ns | 1.5 ns | Y | 166.6 fF | 166.6 fF |
| tt_025C_0v80_zbb | xor2_1 | 279 ns | 1.5 ns | X | 76.91 fF | 76.91 fF |
| tt_075C_0v30_zbb | fa_1 | 265 us | 1.5 ns | COUT | 156.6 fF | 156.6 fF |
| tt_075C_0v30_zbb | fa_1 | 265 us | 1.5 ns | SUM | 156.6 fF | 155.7 fF |
| tt_075C_0v30_zbb | a21oi_2 | 265 us | 1.5 ns | Y | 128.2 fF | 128.2 fF |
| tt_075C_0v30_zbb | mux2i_1 | 265 us | 1.5 ns | Y | 68.67 fF | 68.67 fF |
| tt_075C_0v30_zbb | nand3_4 | 265 us | 1.5 ns | Y | 469.7 fF | 469.7 fF |
| tt_075C_0v30_zbb | inv_8 | 265 us | 1.5 ns | Y | 1035 fF | 1035 fF |
| tt_075C_0v30_zbb | o2bb2ai_1 | 265 us | 1.5 ns | Y | 76 fF | 76 fF |
| tt_075C_0v30_zbb | buf_2 | 265 us | 1.5 ns | X | 315.9 fF | 315.9 fF |
| tt_075C_0v30_zbb | nand2_1 | 265 us | 1.5 ns | Y | 166.6 fF | 166.6 fF |
| tt_075C_0v30_zbb | xor2_1 | 265 us | 1.5 ns | X | 76.91 fF | 76.91 fF |
| tt_075C_0v40_zbb | fa_1 | 33 us | 1.5 ns | COUT | 156.6 fF | 156.6 fF |
| tt_075C_0v40_zbb | fa_1 | 33 us | 1.5 ns | SUM | 156.6 fF | 155.7 fF |
| tt_075C_0v40_zbb | a21oi_2 | 33 us | 1.5 ns | Y | 128.2 fF | 128.2 fF |
| tt_075C_0v40_zbb | mux2i_1 | 33 us | 1.5 ns | Y | 68.67 fF | 68.67 fF |
| tt_075C_0v40_zbb | nand3_4 | 33 us | 1.5 ns | Y | 469.7 fF | 469.7 fF |
| tt_075C_0v40_zbb | inv_8 | 33 us | 1.5 ns | Y | 1035 fF | 1035 fF |
| tt_075C_0v40_zbb | o2bb2ai_1 | 33 us | 1.5 ns | Y | 76 fF | 76 fF |
| tt_075C_0v40_zbb | buf_2 | 33 us | 1.5 ns | X | 315.9 fF | 315.9 fF |
| tt_075C_0v40_zbb | nand2_1 | 33 us | 1.5 ns | Y | 166.6 fF | 166.6 fF |
| tt_075C_0v40_zbb | xor2_1 | 33 us | 1.5 ns | X | 76.91 fF | 76.91 fF |
| tt_075C_0v50_zbb | fa_1 | 4.24 us | 1.5 ns | COUT | 156.6 fF | 156.6 fF |
| tt_075C_0v50_zbb | fa_1 | 4.24 us | 1.5 ns | SUM | 156.6 fF | 155.7 fF |
| tt_075C_0v50_zbb | a21oi_2 | 4.24 us | 1.5 ns | Y | 128.2 fF | 128.2 fF |
| tt_075C_0v50_zbb | mux2i_1 | 4.24 us | 1.5 ns | Y | 68.67 fF | 68.67 fF |
| tt_075C_0v50_zbb | nand3_4 | 4.24 us | 1.5 ns | Y | 469.7 fF | 469.7 fF |
| tt_075C_0v50_zbb | inv_8 | 4.24 us | 1.5 ns | Y | 1035 fF | 1035 fF |
| tt_075C_0v50_zbb | o2bb2ai_1 | 4.24 us | 1.5 ns | Y | 76 fF | 76 fF |
| tt_075C_0v50_zbb | buf_2 | 4.24 us | 1.5 ns | X | 315.9 fF | 315.9 fF |
| tt_075C_0v50_zbb | nand2_1 | 4.24 us | 1.5 ns | Y | 166.6 fF | 166.6 fF |
| tt_075C_0v50_zbb | xor2_1 | 4.24 us | 1.5 ns | X | 76.91 fF | 76.91 fF |
| tt_075C_0v60_zbb | fa_1 | 761 ns | 1.5 ns | COUT | 156.6 fF | 156.6 fF |
| tt_075C_0v60_zbb | fa_1 | 761 ns | 1.5 ns | SUM | 156.6 fF | 155.7 fF |
| tt_075C_0v60_zbb | a21oi_2 | 761 ns | 1.5 ns | Y | 128.2 fF | 128.2 fF |
| tt_075C_0v60_zbb | mux2i_1 | 761 ns | 1.5 ns | Y | 68.67 fF | 68.67 fF |
| tt_075C_0v60_zbb | nand3_4 | 761 ns | 1.5 ns | Y | 469.7 fF | 469.7 fF |
| tt_075C_0v60_zbb | inv_8 | 761 ns | 1.5 ns | Y | 1035 fF | 1035 fF |
| tt_075C_0v60_zbb | o2bb2ai_1 | 761 ns | 1.5 ns | Y | 76 fF | 76 fF |
| tt_075C_0v60_zbb | buf_2 | 761 ns | 1.5 ns | X | 315.9 fF | 315.9 fF |
| tt_075C_0v60_zbb | nand2_1 | 761 ns | 1.5 ns | Y | 166.6 fF | 166.6 fF |
| tt_075C_0v60_zbb | xor2_1 | 761 ns | 1.5 ns | X | 76.91 fF | 76.91 fF |
| tt_075C_0v80_zbb | fa_1 | 61.7 ns | 1.5 ns | COUT | 156.6 fF | 156.6 fF |
| tt_075C_0v80_zbb | fa_1 | 61.7 ns | 1.5 ns | SUM | 156.6 fF | 155.7 fF |
| tt_075C_0v80_zbb | a21oi_2 | 61.7 ns | 1.5 ns | Y | 128.2 fF | 128.2 fF |
| tt_075C_0v80_zbb | mux2i_1 | 61.7 ns | 1.5 ns | Y | 68.67 fF | 68.67 fF |
| tt_075C_0v80_zbb | nand3_4 | 61.7 ns | 1.5 ns | Y | 469.7 fF | 469.7 fF |
| tt_075C_0v80_zbb | inv_8 | 61.7 ns | 1.5 ns | Y | 1035 fF | 1035 fF |
| tt_075C_0v80_zbb | o2bb2ai_1 | 61.7 ns | 1.5 ns | Y | 76 fF | 76 fF |
| tt_075C_0v80_zbb | buf_2 | 61.7 ns | 1.5 ns | X | 315.9 fF | 315.9 fF |
| tt_075C_0v80_zbb | nand2_1 | 61.7 ns | 1.5 ns | Y | 166.6 fF | 166.6 fF |
| tt_075C_0v80_zbb | xor2_1 | 61.7 ns | 1.5 ns | X | 76.91 fF | 76.91 fF |
| tt_n15C_0v30_fbb | fa_1 | 1.03e+03 us | 1.5 ns | COUT | 4.067 fF | 156.6 fF |
| tt_n15C_0v30_fbb | fa_1 | 1.03e+03 us | 1.5 ns | SUM | 3.991 fF | 155.7 fF |
| tt_n15C_0v30_fbb | nand3_4 | 1.03e+03 us | 1.5 ns | Y | 9.047 fF | 469.7 fF |
| tt_n15C_0v30_fbb | inv_8 | 1.03e+03 us | 1.5 ns | Y | 36.9 fF | 1035 fF |
| tt_n15C_0v30_fbb | buf_2 | 1.03e+03 us | 1.5 ns | X | 9.277 fF | 315.9 fF |
| tt_n15C_0v30_fbb | nand2_1 | 1.03e+03 us | 1.5 ns | Y | 3.175 fF | 166.6 fF |
| tt_n15C_0v40_fbb | fa_1 | 104 us | 1.5 ns | COUT | 27.22 fF | 156.6 fF |
| tt_n15C_0v40_fbb | fa_1 | 104 us | 1.5 ns | SUM | 27.22 fF | 155.7 fF |
| tt_n15C_0v40_fbb | a21oi_2 | 104 us | 1.5 ns | Y | 21.43 fF | 128.2 fF |
| tt_n15C_0v40_fbb | mux2i_1 | 104 us | 1.5 ns | Y | 9.732 fF | 68.67 fF |
| tt_n15C_0v40_fbb | nand3_4 | 104 us | 1.5 ns | Y | 107.5 fF | 469.7 fF |
| tt_n15C_0v40_fbb | inv_8 | 104 us | 1.5 ns | Y | 220.5 fF | 1035 fF |
| tt_n15C_0v40_fbb | o2bb2ai_1 | 104 us | 1.5 ns | Y | 10.36 fF | 76 fF |
| tt_n15C_0v40_fbb | buf_2 | 104 us | 1.5 ns | X | 54.96 fF | 315.9 fF |
| tt_n15C_0v40_fbb | nand2_1 | 104 us | 1.5 ns | Y | 27.37 fF | 166.6 fF |
| tt_n15C_0v40_fbb | xor2_1 | 104 us | 1.5 ns | X | 9.736 fF | 76.91 fF |
| tt_n15C_0v50_fbb | fa_1 | 72.2 us | 1.5 ns | COUT | 156.6 fF | 156.6 fF |
| tt_n15C_0v50_fbb | fa_1 | 72.2 us | 1.5 ns | SUM | 156.6 fF | 155.7 fF |
| tt_n15C_0v50_fbb | a21oi_2 | 72.2 us | 1.5 ns | Y | 128.2 fF | 128.2 fF |
| tt_n15C_0v50_fbb | mux2i_1 | 72.2 us | 1.5 ns | Y | 68.67 fF | 68.67 fF |
| tt_n15C_0v50_fbb | nand3_4 | 72.2 us | 1.5 ns | Y | 469.7 fF | 469.7 fF |
| tt_n15C_0v50_fbb | inv_8 | 72.2 us | 1.5 ns | Y | 1035 fF | 1035 fF |
| tt_n15C_0v50_fbb | o2bb2ai_1 | 72.2 us | 1.5 ns | Y | 76 fF | 76 fF |
| tt_n15C_0v50_fbb | buf_2 | 72.2 us | 1.5 ns | X | 315.9 fF | 315.9 fF |
| tt_n15C_0v50_fbb | nand2_1 | 72.2 us | 1.5 ns | Y | 166.6 fF | 166.6 fF |
| tt_n15C_0v50_fbb | xor2_1 | 72.2 us | 1.5 ns | X | 76.91 fF | 76.91 fF |
| tt_n15C_0v60_fbb | fa_1 | 4.52 us | 1.5 ns | COUT | 156.6 fF | 156.6 fF |
| tt_n15C_0v60_fbb | fa_1 | 4.52 us | 1.5 ns | SUM | 156.6 fF | 155.7 fF |
| tt_n15C_0v60_fbb | a21oi_2 | 4.52 us | 1.5 ns | Y | 128.2 fF | 128.2 fF |
| tt_n15C_0v60_fbb | mux2i_1 | 4.52 us | 1.5 ns | Y | 68.67 fF | 68.67 fF |
| tt_n15C_0v60_fbb | nand3_4 | 4.52 us | 1.5 ns | Y | 469.7 fF | 469.7 fF |
| tt_n15C_0v60_fbb | inv_8 | 4.52 us | 1.5 ns | Y | 1035 fF | 1035 fF |
| tt_n15C_0v60_fbb | o2bb2ai_1 | 4.52 us | 1.5 ns | Y | 76 fF | 76 fF |
| tt_n15C_0v60_fbb | buf_2 | 4.52 us | 1.5 ns | X | 315.9 fF | 315.9 fF |
| tt_n15C_0v60_fbb | nand2_1 | 4.52 us | 1.5 ns | Y | 166.6 fF | 166.6 fF |
| tt_n15C_0v60_fbb | xor2_1 | 4.52 us | 1.5 ns | X | 76.91 fF | 76.91 fF |
| tt_025C_0v30_fbb | fa_1 | 88.1 us | 1.5 ns | COUT | 16.66 fF | 156.6 fF |
| tt_025C_0v30_fbb | fa_1 | 88.1 us | 1.5 ns | SUM | 16.66 fF | 155.7 fF |
| tt_025C_0v30_fbb | a21oi_2 | 88.1 us | 1.5 ns | Y | 12.29 fF | 128.2 fF |
| tt_025C_0v30_fbb | mux2i_1 | 88.1 us | 1.5 ns | Y | 4.936 fF | 68.67 fF |
| tt_025C_0v30_fbb | nand3_4 | 88.1 us | 1.5 ns | Y | 65.52 fF | 469.7 fF |
| tt_025C_0v30_fbb | inv_8 | 88.1 us | 1.5 ns | Y | 147.5 fF | 1035 fF |
| tt_025C_0v30_fbb | o2bb2ai_1 | 88.1 us | 1.5 ns | Y | 6.086 fF | 76 fF |
| tt_025C_0v30_fbb | buf_2 | 88.1 us | 1.5 ns | X | 36.1 fF | 315.9 fF |
| tt_025C_0v30_fbb | nand2_1 | 88.1 us | 1.5 ns | Y | 18.16 fF | 166.6 fF |
| tt_025C_0v30_fbb | xor2_1 | 88.1 us | 1.5 ns | X | 5.188 fF | 76.91 fF |
| tt_025C_0v40_fbb | fa_1 | 14.5 us | 1.5 ns | COUT | 64.11 fF | 156.6 fF |
| tt_025C_0v40_fbb | fa_1 | 14.5 us | 1.5 ns | SUM | 64.11 fF | 155.7 fF |
| tt_025C_0v40_fbb | a21oi_2 | 14.5 us | 1.5 ns | Y | 56.82 fF | 128.2 fF |
| tt_025C_0v40_fbb | mux2i_1 | 14.5 us | 1.5 ns | Y | 27 fF | 68.67 fF |
| tt_025C_0v40_fbb | nand3_4 | 14.5 us | 1.5 ns | Y | 254.4 fF | 469.7 fF |
| tt_025C_0v40_fbb | inv_8 | 14.5 us | 1.5 ns | Y | 537.8 fF | 1035 fF |
| tt_025C_0v40_fbb | o2bb2ai_1 | 14.5 us | 1.5 ns | Y | 29.66 fF | 76 fF |
| tt_025C_0v40_fbb | buf_2 | 14.5 us | 1.5 ns | X | 132.9 fF | 315.9 fF |
| tt_025C_0v40_fbb | nand2_1 | 14.5 us | 1.5 ns | Y | 66.86 fF | 166.6 fF |
| tt_025C_0v40_fbb | xor2_1 | 14.5 us | 1.5 ns | X | 28.57 fF | 76.91 fF |
| tt_075C_0v30_fbb | fa_1 | 9.28 us | 1.5 ns | COUT | 4.544 fF | 156.6 fF |
| tt_075C_0v30_fbb | fa_1 | 9.28 us | 1.5 ns | SUM | 3.496 fF | 155.7 fF |
| tt_075C_0v30_fbb | nand3_4 | 9.28 us | 1.5 ns | Y | 6.723 fF | 469.7 fF |
| tt_075C_0v30_fbb | inv_8 | 9.28 us | 1.5 ns | Y | 55.24 fF | 1035 fF |
| tt_075C_0v30_fbb | buf_2 | 9.28 us | 1.5 ns | X | 13.76 fF | 315.9 fF |
| tt_075C_0v30_fbb | nand2_1 | 9.28 us | 1.5 ns | Y | 3.683 fF | 166.6 fF |
| tt_075C_0v40_fbb | fa_1 | 1.69 us | 1.5 ns | COUT | 8.89 fF | 156.6 fF |
| tt_075C_0v40_fbb | fa_1 | 1.69 us | 1.5 ns | SUM | 8.89 fF | 155.7 fF |
| tt_075C_0v40_fbb | a21oi_2 | 1.69 us | 1.5 ns | Y | 2.389 fF | 128.2 fF |
| tt_075C_0v40_fbb | nand3_4 | 1.69 us | 1.5 ns | Y | 18.84 fF | 469.7 fF |
| tt_075C_0v40_fbb | inv_8 | 1.69 us | 1.5 ns | Y | 95.84 fF | 1035 fF |
| tt_075C_0v40_fbb | buf_2 | 1.69 us | 1.5 ns | X | 23.47 fF | 315.9 fF |
| tt_075C_0v40_fbb | nand2_1 | 1.69 us | 1.5 ns | Y | 7.24 fF | 166.6 fF |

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

## Mapping

Yosys and ABC map each design onto every written library. The cells that ABC used:

| design | library | cells |
|---|---|---|
| cmp4 | ridge_hd__tt_025C_1v80_zbb | a21oi_2 4, inv_8 7, nand2_1 12, xor2_1 14 |
| cmp4 | ridge_hd__tt_n15C_0v30_zbb | a21oi_2 1, inv_8 16, nand2_1 64, nand3_4 5 |
| cmp4 | ridge_hd__tt_n15C_0v40_zbb | a21oi_2 4, inv_8 7, nand2_1 12, xor2_1 14 |
| cmp4 | ridge_hd__tt_n15C_0v50_zbb | a21oi_2 4, inv_8 7, nand2_1 12, xor2_1 14 |
| cmp4 | ridge_hd__tt_n15C_0v60_zbb | a21oi_2 4, inv_8 7, nand2_1 12, xor2_1 14 |
| cmp4 | ridge_hd__tt_n15C_0v80_zbb | a21oi_2 4, inv_8 7, nand2_1 12, xor2_1 14 |
| cmp4 | ridge_hd__tt_025C_0v30_zbb | a21oi_2 4, inv_8 7, nand2_1 12, xor2_1 14 |
| cmp4 | ridge_hd__tt_025C_0v40_zbb | a21oi_2 4, inv_8 7, nand2_1 12, xor2_1 14 |
| cmp4 | ridge_hd__tt_025C_0v50_zbb | a21oi_2 4, inv_8 7, nand2_1 12, xor2_1 14 |
| cmp4 | ridge_hd__tt_025C_0v60_zbb | a21oi_2 4, inv_8 7, nand2_1 12, xor2_1 14 |
| cmp4 | ridge_hd__tt_025C_0v80_zbb | a21oi_2 4, inv_8 7, nand2_1 12, xor2_1 14 |
| cmp4 | ridge_hd__tt_075C_0v30_zbb | a21oi_2 4, inv_8 7, nand2_1 12, xor2_1 14 |
| cmp4 | ridge_hd__tt_075C_0v40_zbb | a21oi_2 4, inv_8 7, nand2_1 12, xor2_1 14 |
| cmp4 | ridge_hd__tt_075C_0v50_zbb | a21oi_2 4, inv_8 7, nand2_1 12, xor2_1 14 |
| cmp4 | ridge_hd__tt_075C_0v60_zbb | a21oi_2 4, inv_8 7, nand2_1 12, xor2_1 14 |
| cmp4 | ridge_hd__tt_075C_0v80_zbb | a21oi_2 4, inv_8 7, nand2_1 12, xor2_1 14 |
| cmp4 | ridge_hd__tt_n15C_0v30_fbb | inv_8 19, nand2_1 67, nand3_4 3 |
| cmp4 | ridge_hd__tt_n15C_0v40_fbb | a21oi_2 4, inv_8 7, nand2_1 12, xor2_1 14 |
| cmp4 | ridge_hd__tt_n15C_0v50_fbb | a21oi_2 4, inv_8 7, nand2_1 12, xor2_1 14 |
| cmp4 | ridge_hd__tt_n15C_0v60_fbb | a21oi_2 4, inv_8 7, nand2_1 12, xor2_1 14 |
| cmp4 | ridge_hd__tt_025C_0v30_fbb | a21oi_2 4, inv_8 7, nand2_1 12, xor2_1 14 |
| cmp4 | ridge_hd__tt_025C_0v40_fbb | a21oi_2 4, inv_8 7, nand2_1 12, xor2_1 14 |
| cmp4 | ridge_hd__tt_075C_0v30_fbb | inv_8 19, nand2_1 67, nand3_4 3 |
| cmp4 | ridge_hd__tt_075C_0v40_fbb | a21oi_2 1, inv_8 16, nand2_1 64, nand3_4 5 |
| ks8 | ridge_hd__tt_025C_1v80_zbb | a21oi_2 2, inv_8 6, nand2_1 23, xor2_1 15 |
| ks8 | ridge_hd__tt_n15C_0v30_zbb | a21oi_2 3, inv_8 32, nand2_1 51, nand3_4 6 |
| ks8 | ridge_hd__tt_n15C_0v40_zbb | a21oi_2 2, inv_8 6, nand2_1 23, xor2_1 15 |
| ks8 | ridge_hd__tt_n15C_0v50_zbb | a21oi_2 2, inv_8 6, nand2_1 23, xor2_1 15 |
| ks8 | ridge_hd__tt_n15C_0v60_zbb | a21oi_2 2, inv_8 6, nand2_1 23, xor2_1 15 |
| ks8 | ridge_hd__tt_n15C_0v80_zbb | a21oi_2 2, inv_8 6, nand2_1 23, xor2_1 15 |
| ks8 | ridge_hd__tt_025C_0v30_zbb | a21oi_2 2, inv_8 6, nand2_1 23, xor2_1 15 |
| ks8 | ridge_hd__tt_025C_0v40_zbb | a21oi_2 2, inv_8 6, nand2_1 23, xor2_1 15 |
| ks8 | ridge_hd__tt_025C_0v50_zbb | a21oi_2 2, inv_8 6, nand2_1 23, xor2_1 15 |
| ks8 | ridge_hd__tt_025C_0v60_zbb | a21oi_2 2, inv_8 6, nand2_1 23, xor2_1 15 |
| ks8 | ridge_hd__tt_025C_0v80_zbb | a21oi_2 2, inv_8 6, nand2_1 23, xor2_1 15 |
| ks8 | ridge_hd__tt_075C_0v30_zbb | a21oi_2 2, inv_8 6, nand2_1 23, xor2_1 15 |
| ks8 | ridge_hd__tt_075C_0v40_zbb | a21oi_2 2, inv_8 6, nand2_1 23, xor2_1 15 |
| ks8 | ridge_hd__tt_075C_0v50_zbb | a21oi_2 2, inv_8 6, nand2_1 23, xor2_1 15 |
| ks8 | ridge_hd__tt_075C_0v60_zbb | a21oi_2 2, inv_8 6, nand2_1 23, xor2_1 15 |
| ks8 | ridge_hd__tt_075C_0v80_zbb | a21oi_2 2, inv_8 6, nand2_1 23, xor2_1 15 |
| ks8 | ridge_hd__tt_n15C_0v30_fbb | inv_8 36, nand2_1 54, nand3_4 4 |
| ks8 | ridge_hd__tt_n15C_0v40_fbb | a21oi_2 2, inv_8 6, nand2_1 23, xor2_1 15 |
| ks8 | ridge_hd__tt_n15C_0v50_fbb | a21oi_2 2, inv_8 6, nand2_1 23, xor2_1 15 |
| ks8 | ridge_hd__tt_n15C_0v60_fbb | a21oi_2 2, inv_8 6, nand2_1 23, xor2_1 15 |
| ks8 | ridge_hd__tt_025C_0v30_fbb | a21oi_2 2, inv_8 6, nand2_1 23, xor2_1 15 |
| ks8 | ridge_hd__tt_025C_0v40_fbb | a21oi_2 2, inv_8 6, nand2_1 23, xor2_1 15 |
| ks8 | ridge_hd__tt_075C_0v30_fbb | inv_8 36, nand2_1 54, nand3_4 4 |
| ks8 | ridge_hd__tt_075C_0v40_fbb | a21oi_2 3, inv_8 32, nand2_1 51, nand3_4 6 |

## Cost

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
| cells tt_025C_1v80_zbb mux2i_1 | 60 | 23 | 0 | 4544 | 176 |
| cells tt_025C_1v80_zbb o2bb2ai_1 | 58 | 23 | 0 | 8682 | 325 |
| cells tt_025C_1v80_zbb a21oi_2 | 48 | 23 | 0 | 6544 | 304 |
| cells tt_025C_1v80_zbb inv_8 | 24 | 23 | 0 | 2240 | 147 |
| cells tt_025C_1v80_zbb nand3_4 | 50 | 23 | 0 | 3580 | 288 |
| cells tt_025C_1v80_zbb fa_1 | 136 | 23 | 0 | 10020 | 1210 |
| cells tt_025C_1v80_zbb buf_2 | 16 | 23 | 0 | 520 | 23 |
| cells tt_025C_1v80_zbb nand2_1 | 38 | 23 | 0 | 2756 | 68 |
| cells tt_025C_1v80_zbb xor2_1 | 60 | 23 | 0 | 3380 | 141 |
| cells tt_n15C_0v50_zbb o2bb2ai_1 | 39 | 0 | 0 | 6972 | 262 |
| cells tt_n15C_0v50_zbb nand3_4 | 23 | 0 | 0 | 2366 | 163 |
| cells tt_n15C_0v50_zbb fa_1 | 116 | 0 | 0 | 7744 | 1105 |
| cells tt_n15C_0v50_zbb a21oi_2 | 27 | 0 | 0 | 4038 | 228 |
| cells tt_n15C_0v50_zbb buf_2 | 11 | 0 | 0 | 576 | 18 |
| cells tt_n15C_0v50_zbb mux2i_1 | 42 | 0 | 0 | 3996 | 179 |
| cells tt_n15C_0v50_zbb nand2_1 | 17 | 0 | 0 | 1804 | 35 |
| cells tt_n15C_0v50_zbb inv_8 | 13 | 0 | 0 | 1240 | 76 |
| cells tt_n15C_0v50_zbb xor2_1 | 42 | 0 | 0 | 2678 | 115 |
| cells tt_n15C_0v40_zbb buf_2 | 11 | 0 | 0 | 458 | 19 |
| cells tt_n15C_0v40_zbb mux2i_1 | 36 | 0 | 0 | 2508 | 124 |
| cells tt_n15C_0v40_zbb nand2_1 | 17 | 0 | 0 | 1108 | 29 |
| cells tt_n15C_0v40_zbb o2bb2ai_1 | 31 | 0 | 0 | 4608 | 186 |
| cells tt_n15C_0v40_zbb a21oi_2 | 25 | 0 | 0 | 2640 | 162 |
| cells tt_n15C_0v40_zbb fa_1 | 73 | 0 | 0 | 6144 | 615 |
| cells tt_n15C_0v40_zbb inv_8 | 13 | 0 | 0 | 984 | 59 |
| cells tt_n15C_0v40_zbb nand3_4 | 27 | 0 | 0 | 2024 | 135 |
| cells tt_025C_0v60_zbb nand2_1 | 16 | 0 | 0 | 1444 | 31 |
| cells tt_025C_0v60_zbb inv_8 | 12 | 0 | 0 | 1060 | 57 |
| cells tt_025C_0v60_zbb buf_2 | 11 | 0 | 0 | 426 | 17 |
| cells tt_025C_0v60_zbb nand3_4 | 23 | 0 | 0 | 2014 | 140 |
| cells tt_025C_0v60_zbb a21oi_2 | 28 | 0 | 0 | 3372 | 170 |
| cells tt_025C_0v60_zbb fa_1 | 125 | 0 | 0 | 7128 | 1004 |
| cells tt_025C_0v60_zbb o2bb2ai_1 | 32 | 0 | 0 | 4842 | 191 |
| cells tt_025C_0v60_zbb mux2i_1 | 35 | 0 | 0 | 2422 | 120 |
| cells tt_025C_0v40_zbb a21oi_2 | 23 | 0 | 0 | 3662 | 142 |
| cells tt_025C_0v40_zbb buf_2 | 11 | 0 | 0 | 500 | 16 |
| cells tt_025C_0v40_zbb nand2_1 | 16 | 0 | 0 | 1416 | 33 |
| cells tt_025C_0v40_zbb fa_1 | 80 | 0 | 0 | 5624 | 622 |
| cells tt_025C_0v40_zbb mux2i_1 | 35 | 0 | 0 | 3038 | 110 |
| cells tt_025C_0v40_zbb nand3_4 | 29 | 0 | 0 | 2134 | 131 |
| cells tt_025C_0v40_zbb inv_8 | 12 | 0 | 0 | 1096 | 54 |
| cells tt_025C_0v40_zbb o2bb2ai_1 | 34 | 0 | 0 | 5556 | 186 |
| cells tt_n15C_0v40_zbb xor2_1 | 31 | 0 | 0 | 1612 | 71 |
| cells tt_025C_0v80_zbb mux2i_1 | 35 | 0 | 0 | 2604 | 135 |
| cells tt_025C_0v80_zbb fa_1 | 101 | 0 | 0 | 6344 | 967 |
| cells tt_025C_0v80_zbb o2bb2ai_1 | 35 | 0 | 0 | 4962 | 216 |
| cells tt_025C_0v80_zbb buf_2 | 11 | 0 | 0 | 426 | 16 |
| cells tt_025C_0v80_zbb a21oi_2 | 26 | 0 | 0 | 3166 | 180 |
| cells tt_025C_0v80_zbb nand3_4 | 29 | 0 | 0 | 2142 | 169 |
| cells tt_025C_0v80_zbb inv_8 | 12 | 0 | 0 | 1068 | 72 |
| cells tt_025C_0v80_zbb nand2_1 | 18 | 0 | 0 | 1582 | 37 |
| cells tt_n15C_0v80_zbb mux2i_1 | 42 | 0 | 0 | 3384 | 184 |
| cells tt_n15C_0v80_zbb buf_2 | 11 | 0 | 0 | 490 | 19 |
| cells tt_n15C_0v80_zbb nand3_4 | 28 | 0 | 0 | 2322 | 200 |
| cells tt_n15C_0v80_zbb fa_1 | 139 | 0 | 0 | 8572 | 1490 |
| cells tt_n15C_0v80_zbb inv_8 | 13 | 0 | 0 | 1214 | 84 |
| cells tt_n15C_0v80_zbb o2bb2ai_1 | 47 | 0 | 0 | 5742 | 277 |
| cells tt_n15C_0v80_zbb a21oi_2 | 31 | 0 | 0 | 3766 | 231 |
| cells tt_n15C_0v80_zbb nand2_1 | 17 | 0 | 0 | 1770 | 40 |
| cells tt_025C_0v60_zbb xor2_1 | 39 | 0 | 0 | 2088 | 91 |
| cells tt_075C_0v40_zbb fa_1 | 84 | 0 | 0 | 5140 | 564 |
| cells tt_075C_0v40_zbb inv_8 | 11 | 0 | 0 | 962 | 43 |
| cells tt_075C_0v40_zbb nand2_1 | 18 | 0 | 0 | 1286 | 29 |
| cells tt_075C_0v40_zbb o2bb2ai_1 | 30 | 0 | 0 | 4050 | 143 |
| cells tt_075C_0v40_zbb buf_2 | 11 | 0 | 0 | 402 | 16 |
| cells tt_075C_0v40_zbb nand3_4 | 27 | 0 | 0 | 1940 | 123 |
| cells tt_075C_0v40_zbb mux2i_1 | 30 | 0 | 0 | 2208 | 85 |
| cells tt_075C_0v40_zbb a21oi_2 | 23 | 0 | 0 | 2786 | 106 |
| cells tt_025C_0v40_zbb xor2_1 | 38 | 0 | 0 | 2476 | 96 |
| cells tt_075C_0v60_zbb nand3_4 | 25 | 0 | 0 | 1694 | 128 |
| cells tt_075C_0v60_zbb o2bb2ai_1 | 26 | 0 | 0 | 3420 | 133 |
| cells tt_075C_0v60_zbb fa_1 | 93 | 0 | 0 | 5812 | 755 |
| cells tt_075C_0v60_zbb buf_2 | 11 | 0 | 0 | 304 | 14 |
| cells tt_075C_0v60_zbb a21oi_2 | 25 | 0 | 0 | 2506 | 112 |
| cells tt_075C_0v60_zbb inv_8 | 11 | 0 | 0 | 876 | 45 |
| cells tt_075C_0v60_zbb mux2i_1 | 31 | 0 | 0 | 1978 | 88 |
| cells tt_075C_0v60_zbb nand2_1 | 18 | 0 | 0 | 1008 | 30 |
| cells tt_025C_0v80_zbb xor2_1 | 35 | 0 | 0 | 1926 | 92 |
| cells tt_075C_0v40_zbb xor2_1 | 30 | 0 | 0 | 1520 | 66 |
| cells tt_075C_0v60_zbb xor2_1 | 34 | 0 | 0 | 1760 | 78 |
| cells tt_n15C_0v80_zbb xor2_1 | 46 | 0 | 0 | 2432 | 131 |
| cells tt_n15C_0v60_zbb fa_1 | 122 | 0 | 0 | 8852 | 1352 |
| cells tt_n15C_0v60_zbb mux2i_1 | 42 | 0 | 0 | 3894 | 187 |
| cells tt_n15C_0v60_zbb a21oi_2 | 27 | 0 | 0 | 3576 | 202 |
| cells tt_n15C_0v60_zbb inv_8 | 13 | 0 | 0 | 1302 | 81 |
| cells tt_n15C_0v60_zbb o2bb2ai_1 | 51 | 0 | 0 | 7146 | 303 |
| cells tt_n15C_0v60_zbb buf_2 | 11 | 0 | 0 | 530 | 19 |
| cells tt_n15C_0v60_zbb nand3_4 | 23 | 0 | 0 | 2238 | 155 |
| cells tt_n15C_0v60_zbb nand2_1 | 19 | 0 | 0 | 1800 | 39 |
| cells tt_075C_0v50_zbb buf_2 | 9 | 0 | 0 | 304 | 12 |
| cells tt_075C_0v50_zbb inv_8 | 11 | 0 | 0 | 876 | 45 |
| cells tt_075C_0v50_zbb fa_1 | 82 | 0 | 0 | 5480 | 644 |
| cells tt_075C_0v50_zbb a21oi_2 | 25 | 0 | 0 | 2686 | 113 |
| cells tt_075C_0v50_zbb nand3_4 | 23 | 0 | 0 | 1546 | 103 |
| cells tt_075C_0v50_zbb mux2i_1 | 30 | 0 | 0 | 1936 | 81 |
| cells tt_075C_0v50_zbb o2bb2ai_1 | 28 | 0 | 0 | 4128 | 147 |
| cells tt_075C_0v50_zbb nand2_1 | 16 | 0 | 0 | 992 | 24 |
| cells tt_n15C_0v60_zbb xor2_1 | 46 | 0 | 0 | 2768 | 130 |
| cells tt_075C_0v50_zbb xor2_1 | 30 | 0 | 0 | 1900 | 77 |
| cells tt_025C_0v50_zbb nand2_1 | 16 | 0 | 0 | 1416 | 28 |
| cells tt_025C_0v50_zbb fa_1 | 115 | 0 | 0 | 6360 | 842 |
| cells tt_025C_0v50_zbb o2bb2ai_1 | 34 | 0 | 0 | 4668 | 167 |
| cells tt_025C_0v50_zbb inv_8 | 12 | 0 | 0 | 998 | 51 |
| cells tt_025C_0v50_zbb a21oi_2 | 25 | 0 | 0 | 3164 | 131 |
| cells tt_025C_0v50_zbb buf_2 | 11 | 0 | 0 | 368 | 15 |
| cells tt_025C_0v50_zbb nand3_4 | 29 | 0 | 0 | 1956 | 137 |
| cells tt_025C_0v50_zbb mux2i_1 | 35 | 0 | 0 | 2484 | 107 |
| cells tt_025C_0v50_zbb xor2_1 | 34 | 0 | 0 | 2020 | 83 |
| cells tt_n15C_0v30_zbb mux2i_1 | 31 | 0 | 0 | 1916 | 88 |
| cells tt_n15C_0v30_zbb nand3_4 | 24 | 0 | 0 | 1072 | 93 |
| cells tt_n15C_0v30_zbb inv_8 | 11 | 0 | 0 | 508 | 42 |
| cells tt_n15C_0v30_zbb a21oi_2 | 25 | 0 | 0 | 1822 | 123 |
| cells tt_n15C_0v30_zbb nand2_1 | 17 | 0 | 0 | 740 | 21 |
| cells tt_n15C_0v30_zbb fa_1 | 50 | 0 | 0 | 4596 | 432 |
| cells tt_n15C_0v30_zbb buf_2 | 7 | 0 | 0 | 254 | 9 |
| cells tt_n15C_0v30_zbb o2bb2ai_1 | 27 | 0 | 0 | 3528 | 137 |
| cells tt_025C_0v30_zbb mux2i_1 | 30 | 0 | 0 | 1712 | 70 |
| cells tt_025C_0v30_zbb fa_1 | 56 | 0 | 0 | 4248 | 412 |
| cells tt_025C_0v30_zbb inv_8 | 10 | 0 | 0 | 576 | 31 |
| cells tt_025C_0v30_zbb buf_2 | 11 | 0 | 0 | 402 | 15 |
| cells tt_025C_0v30_zbb a21oi_2 | 24 | 0 | 0 | 1880 | 90 |
| cells tt_025C_0v30_zbb nand2_1 | 16 | 0 | 0 | 710 | 19 |
| cells tt_025C_0v30_zbb nand3_4 | 25 | 0 | 0 | 1170 | 79 |
| cells tt_025C_0v30_zbb o2bb2ai_1 | 30 | 0 | 0 | 3576 | 119 |
| cells tt_075C_0v30_zbb a21oi_2 | 23 | 0 | 0 | 2960 | 108 |
| cells tt_075C_0v30_zbb inv_8 | 11 | 0 | 0 | 962 | 42 |
| cells tt_075C_0v30_zbb mux2i_1 | 34 | 0 | 0 | 2572 | 98 |
| cells tt_075C_0v30_zbb nand2_1 | 18 | 0 | 0 | 1336 | 29 |
| cells tt_075C_0v30_zbb fa_1 | 82 | 0 | 0 | 5444 | 551 |
| cells tt_075C_0v30_zbb o2bb2ai_1 | 32 | 0 | 0 | 4554 | 150 |
| cells tt_075C_0v30_zbb buf_2 | 9 | 0 | 0 | 398 | 13 |
| cells tt_075C_0v30_zbb nand3_4 | 29 | 0 | 0 | 2114 | 124 |
| cells tt_075C_0v80_zbb a21oi_2 | 25 | 0 | 0 | 2980 | 145 |
| cells tt_075C_0v80_zbb nand2_1 | 18 | 0 | 0 | 1258 | 31 |
| cells tt_075C_0v80_zbb buf_2 | 11 | 0 | 0 | 330 | 16 |
| cells tt_075C_0v80_zbb inv_8 | 11 | 0 | 0 | 938 | 52 |
| cells tt_075C_0v80_zbb fa_1 | 87 | 0 | 0 | 5580 | 800 |
| cells tt_075C_0v80_zbb mux2i_1 | 31 | 0 | 0 | 1846 | 93 |
| cells tt_075C_0v80_zbb o2bb2ai_1 | 26 | 0 | 0 | 3846 | 165 |
| cells tt_075C_0v80_zbb nand3_4 | 27 | 0 | 0 | 1780 | 150 |
| cells tt_025C_0v30_zbb xor2_1 | 30 | 0 | 0 | 1344 | 56 |
| cells tt_n15C_0v30_zbb xor2_1 | 31 | 0 | 0 | 1404 | 67 |
| cells tt_075C_0v30_zbb xor2_1 | 34 | 0 | 0 | 2132 | 81 |
| cells tt_075C_0v80_zbb xor2_1 | 34 | 0 | 0 | 1912 | 85 |
| generator inv_8 | 21 | 21 | 0 | 0 | 20 |
| generator nand2_1 | 21 | 21 | 0 | 0 | 18 |
| generator o2bb2ai_1 | 21 | 21 | 0 | 0 | 19 |
| generator buf_2 | 21 | 21 | 0 | 0 | 18 |
| generator mux2i_1 | 21 | 21 | 0 | 0 | 19 |
| generator fa_1 | 21 | 21 | 0 | 0 | 22 |
| generator nand3_4 | 21 | 21 | 0 | 0 | 23 |
| generator a21oi_2 | 21 | 21 | 0 | 0 | 20 |
| generator xor2_1 | 21 | 21 | 0 | 0 | 19 |
| cells tt_025C_0v40_fbb fa_1 | 87 | 1 | 0 | 7324 | 691 |
| cells tt_025C_0v40_fbb nand2_1 | 15 | 1 | 0 | 1134 | 24 |
| cells tt_025C_0v40_fbb nand3_4 | 22 | 1 | 0 | 1606 | 103 |
| cells tt_025C_0v40_fbb inv_8 | 11 | 1 | 0 | 898 | 42 |
| cells tt_025C_0v40_fbb o2bb2ai_1 | 29 | 1 | 0 | 4344 | 146 |
| cells tt_025C_0v40_fbb buf_2 | 10 | 1 | 0 | 494 | 15 |
| cells tt_025C_0v40_fbb mux2i_1 | 29 | 1 | 0 | 2324 | 84 |
| cells tt_025C_0v40_fbb a21oi_2 | 23 | 1 | 0 | 2700 | 120 |
| cells tt_025C_0v40_fbb xor2_1 | 33 | 1 | 0 | 1676 | 64 |
| cells tt_025C_0v30_fbb buf_2 | 10 | 1 | 0 | 300 | 12 |
| cells tt_025C_0v30_fbb nand3_4 | 22 | 1 | 0 | 976 | 66 |
| cells tt_025C_0v30_fbb nand2_1 | 15 | 1 | 0 | 676 | 18 |
| cells tt_025C_0v30_fbb a21oi_2 | 23 | 1 | 0 | 1624 | 74 |
| cells tt_025C_0v30_fbb mux2i_1 | 29 | 1 | 0 | 1724 | 67 |
| cells tt_025C_0v30_fbb o2bb2ai_1 | 27 | 1 | 0 | 3486 | 110 |
| cells tt_025C_0v30_fbb fa_1 | 52 | 1 | 0 | 4192 | 410 |
| cells tt_025C_0v30_fbb inv_8 | 9 | 1 | 0 | 578 | 27 |
| cells tt_025C_0v30_fbb xor2_1 | 29 | 1 | 0 | 1352 | 50 |
| cells tt_n15C_0v50_fbb fa_1 | 97 | 1 | 0 | 6800 | 941 |
| cells tt_n15C_0v50_fbb nand3_4 | 28 | 1 | 0 | 2034 | 135 |
| cells tt_n15C_0v50_fbb mux2i_1 | 37 | 1 | 0 | 3780 | 139 |
| cells tt_n15C_0v50_fbb o2bb2ai_1 | 31 | 1 | 0 | 4620 | 165 |
| cells tt_n15C_0v50_fbb a21oi_2 | 26 | 1 | 0 | 2832 | 114 |
| cells tt_n15C_0v50_fbb buf_2 | 10 | 1 | 0 | 402 | 14 |
| cells tt_n15C_0v50_fbb inv_8 | 10 | 1 | 0 | 876 | 40 |
| cells tt_n15C_0v50_fbb nand2_1 | 15 | 1 | 0 | 1196 | 24 |
| cells tt_n15C_0v50_fbb xor2_1 | 41 | 1 | 0 | 3220 | 124 |
| cells tt_n15C_0v30_fbb inv_8 | 10 | 1 | 0 | 436 | 31 |
| cells tt_n15C_0v30_fbb o2bb2ai_1 | 26 | 1 | 0 | 3216 | 120 |
| cells tt_n15C_0v30_fbb buf_2 | 6 | 1 | 0 | 228 | 7 |
| cells tt_n15C_0v30_fbb nand2_1 | 16 | 1 | 0 | 688 | 23 |
| cells tt_n15C_0v30_fbb mux2i_1 | 30 | 1 | 0 | 1684 | 76 |
| cells tt_n15C_0v30_fbb nand3_4 | 23 | 1 | 0 | 956 | 72 |
| cells tt_n15C_0v30_fbb fa_1 | 50 | 1 | 0 | 4124 | 381 |
| cells tt_n15C_0v30_fbb a21oi_2 | 24 | 1 | 0 | 1616 | 109 |
| cells tt_n15C_0v30_fbb xor2_1 | 30 | 1 | 0 | 1148 | 58 |
| cells tt_n15C_0v60_fbb nand2_1 | 15 | 1 | 0 | 1196 | 26 |
| cells tt_n15C_0v60_fbb mux2i_1 | 41 | 1 | 0 | 3384 | 139 |
| cells tt_n15C_0v60_fbb fa_1 | 99 | 1 | 0 | 6200 | 862 |
| cells tt_n15C_0v60_fbb a21oi_2 | 26 | 1 | 0 | 2878 | 122 |
| cells tt_n15C_0v60_fbb o2bb2ai_1 | 29 | 1 | 0 | 4212 | 148 |
| cells tt_n15C_0v60_fbb nand3_4 | 28 | 1 | 0 | 2034 | 140 |
| cells tt_n15C_0v60_fbb buf_2 | 10 | 1 | 0 | 418 | 16 |
| cells tt_n15C_0v60_fbb inv_8 | 10 | 1 | 0 | 876 | 43 |
| cells tt_n15C_0v60_fbb xor2_1 | 37 | 1 | 0 | 3064 | 117 |
| cells tt_n15C_0v40_fbb nand3_4 | 24 | 1 | 0 | 1528 | 101 |
| cells tt_n15C_0v40_fbb o2bb2ai_1 | 26 | 1 | 0 | 4044 | 144 |
| cells tt_n15C_0v40_fbb buf_2 | 10 | 1 | 0 | 392 | 16 |
| cells tt_n15C_0v40_fbb mux2i_1 | 35 | 1 | 0 | 2306 | 100 |
| cells tt_n15C_0v40_fbb fa_1 | 50 | 1 | 0 | 5032 | 459 |
| cells tt_n15C_0v40_fbb nand2_1 | 16 | 1 | 0 | 902 | 24 |
| cells tt_n15C_0v40_fbb inv_8 | 10 | 1 | 0 | 758 | 44 |
| cells tt_n15C_0v40_fbb a21oi_2 | 24 | 1 | 0 | 2132 | 125 |
| cells tt_075C_0v40_fbb inv_8 | 9 | 1 | 0 | 526 | 29 |
| cells tt_075C_0v40_fbb fa_1 | 54 | 1 | 0 | 4372 | 408 |
| cells tt_075C_0v40_fbb buf_2 | 8 | 1 | 0 | 264 | 10 |
| cells tt_075C_0v40_fbb a21oi_2 | 23 | 1 | 0 | 1786 | 95 |
| cells tt_075C_0v40_fbb nand3_4 | 22 | 1 | 0 | 982 | 74 |
| cells tt_075C_0v40_fbb nand2_1 | 15 | 1 | 0 | 718 | 20 |
| cells tt_n15C_0v40_fbb xor2_1 | 30 | 1 | 0 | 1576 | 67 |
| cells tt_075C_0v40_fbb mux2i_1 | 29 | 1 | 0 | 1584 | 66 |
| cells tt_075C_0v40_fbb o2bb2ai_1 | 25 | 1 | 0 | 3396 | 115 |
| cells tt_075C_0v40_fbb xor2_1 | 29 | 1 | 0 | 1132 | 49 |
| cells tt_075C_0v30_fbb o2bb2ai_1 | 25 | 1 | 0 | 2832 | 89 |
| cells tt_075C_0v30_fbb nand3_4 | 22 | 1 | 0 | 822 | 60 |
| cells tt_075C_0v30_fbb a21oi_2 | 23 | 1 | 0 | 1418 | 70 |
| cells tt_075C_0v30_fbb buf_2 | 8 | 1 | 0 | 236 | 9 |
| cells tt_075C_0v30_fbb fa_1 | 50 | 1 | 0 | 3716 | 361 |
| cells tt_075C_0v30_fbb nand2_1 | 15 | 1 | 0 | 624 | 17 |
| cells tt_075C_0v30_fbb mux2i_1 | 29 | 1 | 0 | 1492 | 60 |
| cells tt_075C_0v30_fbb inv_8 | 9 | 1 | 0 | 398 | 21 |
| cells tt_075C_0v30_fbb xor2_1 | 29 | 1 | 0 | 1096 | 46 |