# CI sample report

The sections below the benchmark are `build/report/summary.md` as written by `ridge-bias report` in a clean clone of commit d4e7986, run as `bash .ci/run` with an empty HOME and CI=true on an 8-core machine. That run took 1271 s of wall time in all (682 tests, the extraction of the library cells with Magic, the characterisation of three corners from the extracted cells, the generator and device studies, Yosys mapping, `signoff run` on signoff/ridge.toml, which ended in SIGNOFF PASS, and on signoff/fbb_gen.toml, which ended in SIGNOFF OPEN with its two open rows on signoff/pending, and the report). The generator's own figures from that run are in build/report/generator.md; reports/generator.md holds those of the full generator study. The benchmark section is from an earlier commit, on the kit's plain netlist, and is kept as it was.

## Table cost benchmark

`build/venv/bin/python scripts/bench_table.py --jobs 8`, run on commit b1fe9f9 with an empty bench folder, characterises the nand3_4 A to Y table (side state B=1, C=1) at tt_025C_0v40_zbb both ways. Both ways gave the same delays and slews.

| way | decks | transients | CPU-s | CPU-s per table entry |
|---|---|---|---|---|
| one deck for the table | 1 | 49 | 36.8 | 0.751 |
| one deck per point | 49 | 49 | 496.5 | 10.134 |

One deck per point costs 13.5 times the CPU per table entry of one deck per table, because each ngspice start loads the sky130 models again.

## Operating points

| corner | VDD (V) | temperature (C) | VPB (V) | VNB (V) | cells written | cells left out |
|---|---|---|---|---|---|---|
| tt_025C_1v80_zbb | 1.80 | 25 | 1.800 | 0.000 | 5 | 0 |
| tt_025C_0v40_zbb | 0.40 | 25 | 0.400 | 0.000 | 5 | 0 |
| tt_025C_0v40_fbb | 0.40 | 25 | 0.011 | 0.393 | 5 | 0 |

Every temperature lies inside the range of the sky130 models (-40 C to 100 C, the extremes of the kit's own hd Liberty corners).

## Kit reference

The median error of delays and slews against the kit's own tables (kit_median_error_tt_025C_1v80_zbb_extracted_pct) is 7.92% (bound 10% for extracted netlists), as measured by `signoff run signoff/ridge.toml` (verdict PASS).

## Tables and unseen points

Each table starts at 7 loads by 7 slews, with more slews where the axis reaches down to the slew floor. Every cell centre is simulated, and a row or column is added where bilinear interpolation misses by more than 4.5% or 1.8 ps. The worst error at a simulated centre of the final table is the unseen-points figure (bound 5% or 2 ps).

The table lists, for each cell, the centre whose error stands nearest its bound.

| corner | cell | points (slew x load) | error | share of bound | arc and quantity |
|---|---|---|---|---|---|
| tt_025C_1v80_zbb | inv_8 | 9 x 10 | 3.30% (1.41 ps) | 0.66 | A_Y delay_fall |
| tt_025C_1v80_zbb | nand3_4 | 7 x 7 | 4.39% (6.76 ps) | 0.88 | A_Y_B1_C1 delay_fall |
| tt_025C_1v80_zbb | buf_2 | 7 x 7 | 2.44% (4.04 ps) | 0.49 | A_X delay_rise |
| tt_025C_1v80_zbb | nand2_1 | 7 x 7 | 4.11% (6.76 ps) | 0.82 | A_Y_B1 delay_fall |
| tt_025C_1v80_zbb | xor2_1 | 7 x 7 | 3.29% (6.86 ps) | 0.66 | B_X_A1 delay_fall |
| tt_025C_0v40_zbb | inv_8 | 17 x 13 | 4.37% (1.08 us) | 0.87 | A_Y slew_rise |
| tt_025C_0v40_zbb | nand3_4 | 14 x 10 | 3.84% (2.94 us) | 0.77 | A_Y_B1_C1 slew_rise |
| tt_025C_0v40_zbb | buf_2 | 12 x 8 | 4.28% (837 ns) | 0.86 | A_X slew_fall |
| tt_025C_0v40_zbb | nand2_1 | 15 x 11 | 3.28% (1.91 us) | 0.66 | A_Y_B1 slew_rise |
| tt_025C_0v40_zbb | xor2_1 | 15 x 7 | 3.99% (3 us) | 0.80 | A_X_B1 slew_fall |
| tt_025C_0v40_fbb | inv_8 | 15 x 11 | 4.25% (72.2 ns) | 0.85 | A_Y delay_fall |
| tt_025C_0v40_fbb | nand3_4 | 13 x 10 | 3.29% (116 ns) | 0.66 | A_Y_B1_C1 slew_fall |
| tt_025C_0v40_fbb | buf_2 | 11 x 9 | 3.71% (13.8 ns) | 0.74 | A_X slew_fall |
| tt_025C_0v40_fbb | nand2_1 | 13 x 10 | 3.92% (5.91 ns) | 0.78 | A_Y_B1 slew_fall |
| tt_025C_0v40_fbb | xor2_1 | 14 x 7 | 3.50% (54.9 ns) | 0.70 | B_X_A1 slew_fall |

## Slew index floor

The first slew index of every table lies at or below the fastest output slew that any cell of the library gives at the smallest load with a near-step input. After each library is written, its highest first slew index is checked against the smallest value of every transition table in it. Where a delay of the library turns negative at the smallest load, the tables end at the slew ceiling, 0.8 of the least such input slew.

| corner | fastest output slew | from | highest first slew index | smallest transition | in | slew ceiling |
|---|---|---|---|---|---|---|
| tt_025C_1v80_zbb | 4.72 ps | inv_8 A_Y fall | 3.63 ps | 4.67 ps | sky130_fd_sc_hd__inv_8/Y fall_transition | 544 ps |
| tt_025C_0v40_zbb | 474 ns | inv_8 A_Y fall | 265 ns | 460 ns | sky130_fd_sc_hd__inv_8/Y fall_transition | none |
| tt_025C_0v40_fbb | 29.4 ns | inv_8 A_Y fall | 16.8 ns | 27.6 ns | sky130_fd_sc_hd__inv_8/Y fall_transition | 13.4 us |

## Cells left out

No cell was left out of a written library.

## Cost

| study | decks run | from cache | failed | transients | CPU-s |
|---|---|---|---|---|---|
| cells tt_025C_1v80_zbb | 45 | 10 | 0 | 1140 | 795 |
| cells tt_025C_0v40_zbb | 69 | 0 | 0 | 3162 | 1417 |
| generator | 45 | 14 | 0 | 3 | 397 |
| cells tt_025C_0v40_fbb | 74 | 5 | 0 | 2889 | 1516 |
| devices | 46 | 3 | 0 | 0 | 429 |
