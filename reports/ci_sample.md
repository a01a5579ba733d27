# CI sample report

The sections below the benchmark are `build/report/summary.md` as written by `ridge-bias report` in a clean clone of commit 4554dc1, run as `bash .ci/run` with an empty HOME and CI=true on an 8-core machine. That run took 1126 s of wall time in all (tests, the characterisation of three corners and the generator study, Yosys mapping, `signoff run` on signoff/ridge.toml and signoff/fbb_gen.toml, each ending in SIGNOFF PASS, and the report). The generator's own figures from that run are in build/report/generator.md; reports/generator.md holds those of the full generator study. The benchmark section is from an earlier commit and is kept as it was.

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
| tt_025C_0v40_fbb | 0.40 | 25 | 0.154 | 0.247 | 5 | 0 |

Every temperature lies inside the range of the sky130 models (-40 C to 100 C, the extremes of the kit's own hd Liberty corners).

## Kit reference

The median error of delays and slews against the kit's own tables (kit_median_error_tt_025C_1v80_zbb_plain_pct) is 16.33% (bound 25% for plain netlists), as measured by `signoff run signoff/ridge.toml` (verdict PASS).

## Tables and unseen points

Each table starts at 7 loads by 7 slews, with more slews where the axis reaches down to the slew floor. Every cell centre is simulated, and a row or column is added where bilinear interpolation misses by more than 4.5% or 1.8 ps. The worst error at a simulated centre of the final table is the unseen-points figure (bound 5% or 2 ps).

The table lists, for each cell, the centre whose error stands nearest its bound.

| corner | cell | points (slew x load) | error | share of bound | arc and quantity |
|---|---|---|---|---|---|
| tt_025C_1v80_zbb | inv_8 | 8 x 9 | 3.63% (5.95 ps) | 0.73 | A_Y delay_fall |
| tt_025C_1v80_zbb | nand3_4 | 7 x 7 | 4.09% (3.91 ps) | 0.82 | A_Y_B1_C1 delay_fall |
| tt_025C_1v80_zbb | buf_2 | 7 x 7 | 2.29% (2.54 ps) | 0.46 | A_X delay_rise |
| tt_025C_1v80_zbb | nand2_1 | 7 x 7 | 3.80% (2.76 ps) | 0.76 | A_Y_B1 delay_fall |
| tt_025C_1v80_zbb | xor2_1 | 7 x 7 | 3.05% (3.01 ps) | 0.61 | B_X_A1 delay_fall |
| tt_025C_0v40_zbb | inv_8 | 16 x 14 | 4.34% (1.17 us) | 0.87 | A_Y delay_fall |
| tt_025C_0v40_zbb | nand3_4 | 14 x 11 | 4.23% (107 ns) | 0.85 | A_Y_B1_C1 slew_fall |
| tt_025C_0v40_zbb | buf_2 | 12 x 7 | 4.05% (217 ns) | 0.81 | A_X slew_fall |
| tt_025C_0v40_zbb | nand2_1 | 15 x 11 | 3.39% (1.75 us) | 0.68 | A_Y_B1 delay_fall |
| tt_025C_0v40_zbb | xor2_1 | 15 x 7 | 4.32% (197 ns) | 0.86 | B_X_A0 slew_fall |
| tt_025C_0v40_fbb | inv_8 | 15 x 13 | 4.05% (2.29 ns) | 0.81 | A_Y slew_fall |
| tt_025C_0v40_fbb | nand3_4 | 13 x 10 | 3.90% (81.2 ns) | 0.78 | A_Y_B1_C1 slew_rise |
| tt_025C_0v40_fbb | buf_2 | 12 x 8 | 4.16% (33.5 ns) | 0.83 | A_X slew_fall |
| tt_025C_0v40_fbb | nand2_1 | 14 x 11 | 3.44% (69.1 ns) | 0.69 | A_Y_B1 slew_rise |
| tt_025C_0v40_fbb | xor2_1 | 15 x 7 | 3.38% (81.6 ns) | 0.68 | A_X_B1 slew_fall |

## Slew index floor

The first slew index of every table lies at or below the fastest output slew that any cell of the library gives at the smallest load with a near-step input. After each library is written, its highest first slew index is checked against the smallest value of every transition table in it. Where a delay of the library turns negative at the smallest load, the tables end at the slew ceiling, 0.8 of the least such input slew.

| corner | fastest output slew | from | highest first slew index | smallest transition | in | slew ceiling |
|---|---|---|---|---|---|---|
| tt_025C_1v80_zbb | 2.72 ps | inv_8 A_Y fall | 1.98 ps | 2.63 ps | sky130_fd_sc_hd__inv_8/Y fall_transition | 298 ps |
| tt_025C_0v40_zbb | 306 ns | inv_8 A_Y fall | 162 ns | 263 ns | sky130_fd_sc_hd__inv_8/Y fall_transition | 298 us |
| tt_025C_0v40_fbb | 53.1 ns | inv_8 A_Y fall | 36.9 ns | 43.4 ns | sky130_fd_sc_hd__inv_8/Y fall_transition | 29.4 us |

## Cells left out

No cell was left out of a written library.

## Cost

| study | decks run | from cache | failed | transients | CPU-s |
|---|---|---|---|---|---|
| cells tt_025C_1v80_zbb | 45 | 10 | 0 | 1098 | 730 |
| cells tt_025C_0v40_zbb | 67 | 0 | 0 | 3355 | 1636 |
| generator | 45 | 14 | 0 | 3 | 442 |
| cells tt_025C_0v40_fbb | 76 | 5 | 0 | 3153 | 1706 |
