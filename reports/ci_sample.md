# CI sample report

The sections below the benchmark are `build/report/summary.md` as written by `ridge-bias report` in a clean clone of commit 50a33ad, run as `bash .ci/run` with an empty HOME and CI=true on an 8-core machine. That run took 1257 s of wall time in all (tests, characterisation, Yosys mapping, `signoff run signoff/ridge.toml` ending in SIGNOFF PASS, and the report) while a six-job `ridge-bias cells` run of two other corners shared the machine, so its CPU-seconds of ngspice (3687) stand above those of the same sample run alone (3515 in a fresh build folder).

## Table cost benchmark

`build/venv/bin/python scripts/bench_table.py --jobs 8`, run on commit b1fe9f9 with an empty bench folder, characterises the nand3_4 A to Y table (side state B=1, C=1) at tt_025C_0v40_zbb both ways. Both ways gave the same delays and slews.

| way | decks | transients | CPU-s | CPU-s per table entry |
|---|---|---|---|---|
| one deck for the table | 1 | 49 | 36.8 | 0.751 |
| one deck per point | 49 | 49 | 496.5 | 10.134 |

One deck per point costs 13.5 times the CPU per table entry of one deck per table, because each ngspice start loads the sky130 models again.

## Summary of the CI run

Made by `ridge-bias report` from build/report/cells.json (written by the last `ridge-bias ci` or `ridge-bias all`) and from the report of `signoff run signoff/ridge.toml`.

## Operating points

| corner | VDD (V) | temperature (C) | VPB (V) | VNB (V) | cells written | cells left out |
|---|---|---|---|---|---|---|
| tt_025C_1v80_zbb | 1.80 | 25 | 1.800 | 0.000 | 5 | 0 |
| tt_025C_0v40_zbb | 0.40 | 25 | 0.400 | 0.000 | 5 | 0 |

Every temperature lies inside the range of the sky130 models (-40 C to 125 C).

## Kit reference

The median error of delays and slews against the kit's own tables (kit_median_error_tt_025C_1v80_zbb_plain_pct) is 10.40% (bound 25% for plain netlists), as measured by `signoff run signoff/ridge.toml` (verdict PASS).

## Tables and unseen points

Each table starts at 7 loads by 7 slews, with more slews where the axis reaches down to the slew floor. Every cell centre is simulated, and a row or column is added where bilinear interpolation misses by more than 4.5% or 1.8 ps. The worst error at a simulated centre of the final table is the unseen-points figure (bound 5% or 2 ps).

The table lists, for each cell, the centre whose error stands nearest its bound.

| corner | cell | points (slew x load) | error | share of bound | arc and quantity |
|---|---|---|---|---|---|
| tt_025C_1v80_zbb | inv_8 | 15 x 13 | 3.51% (9.07 ps) | 0.70 | A_Y delay_fall |
| tt_025C_1v80_zbb | nand3_4 | 12 x 10 | 3.88% (2.12 ps) | 0.78 | A_Y_B1_C1 delay_fall |
| tt_025C_1v80_zbb | buf_2 | 9 x 7 | 3.83% (7.22 ps) | 0.77 | A_X delay_rise |
| tt_025C_1v80_zbb | nand2_1 | 14 x 11 | 12.72% (1.28 ps) | 0.64 | A_Y_B1 delay_fall |
| tt_025C_1v80_zbb | xor2_1 | 10 x 7 | 4.30% (8.64 ps) | 0.86 | B_X_A1 delay_fall |
| tt_025C_0v40_zbb | inv_8 | 23 x 16 | 4.40% (1.08 us) | 0.88 | A_Y slew_rise |
| tt_025C_0v40_zbb | nand3_4 | 15 x 11 | 4.22% (3.14 us) | 0.84 | A_Y_B1_C1 slew_rise |
| tt_025C_0v40_zbb | buf_2 | 12 x 7 | 4.40% (346 ns) | 0.88 | A_X slew_fall |
| tt_025C_0v40_zbb | nand2_1 | 16 x 12 | 3.65% (1.57 us) | 0.73 | A_Y_B1 delay_fall |
| tt_025C_0v40_zbb | xor2_1 | 17 x 9 | 4.38% (81.5 ns) | 0.88 | B_X_A1 slew_fall |

## Slew index floor

The first slew index of every table lies at or below the fastest output slew that any cell of the library gives at the smallest load with a near-step input. After each library is written, its highest first slew index is checked against the smallest value of every transition table in it.

| corner | fastest output slew | from | highest first slew index | smallest transition | in |
|---|---|---|---|---|---|
| tt_025C_1v80_zbb | 2.72 ps | inv_8 A_Y fall | 1.88 ps | 2.7 ps | sky130_fd_sc_hd__inv_8/Y fall_transition |
| tt_025C_0v40_zbb | 306 ns | inv_8 A_Y fall | 230 ns | 258 ns | sky130_fd_sc_hd__inv_8/Y fall_transition |

## Cells left out

No cell was left out of a written library.

## Cost

| study | decks run | from cache | failed | transients | CPU-s |
|---|---|---|---|---|---|
| cells | 132 | 5 | 0 | 6724 | 3687 |
