# CI sample report

The sections below the benchmark are `build/report/summary.md` as written by `ridge-bias report` in a clean clone of commit b1fe9f9, run as `bash .ci/run` with an empty HOME and CI=true on an 8-core machine. That run took 597 s of wall time in all (tests, characterisation, Yosys mapping, `signoff run signoff/ridge.toml` ending in SIGNOFF PASS, and the report).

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

The median error of delays and slews against the kit's own tables (kit_median_error_tt_025C_1v80_zbb_plain_pct) is 10.62% (bound 25% for plain netlists), as measured by `signoff run signoff/ridge.toml` (verdict PASS).

## Tables and unseen points

Each table starts at 7 by 7 points. Every cell centre is simulated, and a row or column is added where bilinear interpolation misses by more than 4.5% or 1.8 ps. The worst error at a simulated centre of the final table is the unseen-points figure (bound 5% or 2 ps).

The table lists, for each cell, the centre whose error stands nearest its bound.

| corner | cell | points (slew x load) | error | share of bound | arc and quantity |
|---|---|---|---|---|---|
| tt_025C_1v80_zbb | inv_8 | 10 x 13 | 13.77% (1.63 ps) | 0.81 | A_Y delay_fall |
| tt_025C_1v80_zbb | nand3_4 | 9 x 10 | 4.80% (1.78 ps) | 0.89 | A_Y_B1_C1 delay_fall |
| tt_025C_1v80_zbb | buf_2 | 7 x 7 | 3.82% (7.21 ps) | 0.76 | A_X delay_rise |
| tt_025C_1v80_zbb | nand2_1 | 11 x 11 | 24.48% (1.53 ps) | 0.77 | A_Y_B1 delay_fall |
| tt_025C_1v80_zbb | xor2_1 | 8 x 7 | 4.31% (8.67 ps) | 0.86 | B_X_A1 delay_fall |
| tt_025C_0v40_zbb | inv_8 | 15 x 15 | 4.76% (115 ns) | 0.95 | A_Y delay_fall |
| tt_025C_0v40_zbb | nand3_4 | 12 x 11 | 4.23% (3.15 us) | 0.85 | A_Y_B1_C1 slew_rise |
| tt_025C_0v40_zbb | buf_2 | 15 x 11 | 4.57% (126 ns) | 0.91 | A_X slew_fall |
| tt_025C_0v40_zbb | nand2_1 | 13 x 12 | 3.65% (1.57 us) | 0.73 | A_Y_B1 delay_fall |
| tt_025C_0v40_zbb | xor2_1 | 14 x 10 | 4.15% (2.7 us) | 0.83 | B_X_A1 slew_fall |

## Cells left out

No cell was left out of a written library.

## Cost

| study | decks run | from cache | transients | CPU-s |
|---|---|---|---|---|
| cells | 120 | 5 | 5463 | 2449 |
