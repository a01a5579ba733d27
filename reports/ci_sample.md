# CI sample report

The sections below the benchmark are `build/report/summary.md` as written by `ridge-bias report` in a clean clone of commit e3140f9, run as `JOBS=2 bash .ci/run` with an empty HOME and CI=true on an 8-core machine, so that two ngspice workers ran; another job used six of the cores for the first 18 minutes. That run took 2366 s of wall time in all (1171 tests, the extraction of the library cells with Magic, the characterisation of three corners from the extracted cells, the generator study with its settling transients and the macro's Liberty at tt_025C_0v40, the device study, the Yosys mapping of rtl/cmp4.v and rtl/ks8.v, the Monte Carlo, the delay distribution model and its playback, 9 tests that read the written libraries, `signoff run` on signoff/ridge.toml and signoff/ridge_low.toml, which each ended in SIGNOFF PASS, and on signoff/fbb_gen.toml, which ended in SIGNOFF OPEN with its open rows on signoff/pending and its 4 faults caught, and the report). The sample counted 3504 CPU-seconds of ngspice against a budget of 4200 and measured 3706. A transient in the cost table is one copy of a cell through one edge, and a row that names a cell counts that cell's decks alone. The generator's own figures from that run are in build/report/generator.md; reports/generator.md holds those of the full generator study, reports/montecarlo.md the Monte Carlo report of this run and reports/distribution.md its delay distribution report. The benchmark section is from its own run, named there.

## Table cost benchmark

`build/venv/bin/python scripts/bench_table.py --jobs 8 --build BENCH`, run on commit 72769f9 with an empty bench folder and nothing else running on this 8-core machine, characterises the nand3_4 A to Y table (side state B=1, C=1) both ways at tt_025C_0v40_zbb and tt_025C_1v80_zbb, on the project's extraction and, with `--plain`, on the kit's plain netlist. The windows and steps are the study's own, from the cell's slew floor. Both ways gave the same delays and slews to the last printed digit at every point. The start is the CPU of the table deck with its transients replaced by one operating point.

| netlist | corner | table | one deck for the table: decks, transients, CPU-s, CPU-s per entry | one deck per point: decks, transients, CPU-s, CPU-s per entry | ratio | ngspice start (CPU-s) |
|---|---|---|---|---|---|---|
| extracted | tt_025C_0v40_zbb | 7 x 7 | 1, 98, 5.53, 0.113 | 49, 98, 46.69, 0.953 | 8.44 | 0.69 |
| extracted | tt_025C_1v80_zbb | 7 x 7 | 1, 98, 6.87, 0.140 | 49, 98, 45.30, 0.924 | 6.59 | 0.70 |
| plain | tt_025C_0v40_zbb | 8 x 7 | 1, 112, 9.26, 0.165 | 56, 112, 55.88, 0.998 | 6.03 | 1.01 |
| plain | tt_025C_1v80_zbb | 7 x 7 | 1, 98, 7.72, 0.158 | 49, 98, 48.61, 0.992 | 6.30 | 1.03 |

One deck per point costs 6.0 to 8.4 times the CPU per table entry of one deck per table, because each ngspice start loads the models and the cell again, and a start now costs several times a transient. The 13.5 of commit b1fe9f9 came from the kit's plain netlist with the combined model file, two edges in a transient and the longer windows of that time. tests/test_bench_table.py runs the benchmark on a two by two table at both corners and on the plain netlist at one.

## Operating points

| corner | VDD (V) | temperature (C) | VPB (V) | VNB (V) | cells written | cells left out |
|---|---|---|---|---|---|---|
| tt_025C_1v80_zbb | 1.80 | 25 | 1.800 | 0.000 | 7 | 0 |
| tt_025C_0v40_zbb | 0.40 | 25 | 0.400 | 0.000 | 4 | 0 |
| tt_025C_0v40_fbb | 0.40 | 25 | 0.011 | 0.393 | 4 | 0 |

Every temperature lies inside the range of the sky130 models (-40 C to 100 C, the extremes of the kit's own hd Liberty corners).

## Kit reference

The median error of delays and slews against the kit's own tables (kit_median_error_tt_025C_1v80_zbb_extracted_pct) is 6.78% (bound 10% for extracted netlists), as measured by `signoff run signoff/ridge.toml` (verdict PASS).

Each cell's median error, taken as |own / kit - 1| over the points of signoff's reference table (build/signoff/ridge/models/reference.tt_025C_1v80_zbb.csv), whose median over all points gives signoff's figure:

| cell | points | median error |
|---|---|---|
| a21oi_2 | 1060 | 3.38% |
| buf_2 | 168 | 8.10% |
| inv_8 | 624 | 4.20% |
| mux2i_1 | 1100 | 5.14% |
| nand2_1 | 716 | 8.57% |
| nand3_4 | 960 | 6.79% |
| xor2_1 | 1536 | 10.02% |

## Tables and unseen points

Each table starts at 7 loads by 7 slews, with more slews where the axis reaches down to the slew floor. Every cell centre is simulated, and a row or column is added to the tables of an arc where bilinear interpolation misses by more than 3.91% or 1.57 ps. The pointwise slowest table of an arc with several side states is held at the same centres to its slowest state's delay and to its states' range of slews. A centre answers for its whole interval at 1.15 times its error, and the worst such figure of the final tables is the unseen-points figure (bound 5% or 2 ps).

The table lists, for each cell, the centre whose error stands nearest its bound, and its share of the bound at that factor.

| corner | cell | points (slew x load) | error | share of bound | arc and quantity |
|---|---|---|---|---|---|
| tt_025C_1v80_zbb | inv_8 | 17 x 12 | 10.95% (1.55 ps) | 0.89 | A_Y delay_fall |
| tt_025C_1v80_zbb | nand3_4 | 11 x 10 | 3.89% (4.08 ps) | 0.89 | A_Y_B1_C1 delay_fall |
| tt_025C_1v80_zbb | buf_2 | 9 x 7 | 3.72% (10.4 ps) | 0.86 | A_X delay_rise |
| tt_025C_1v80_zbb | nand2_1 | 12 x 11 | 3.69% (1.91 ps) | 0.85 | A_Y_B1 delay_fall |
| tt_025C_1v80_zbb | xor2_1 | 10 x 8 | 3.61% (6.17 ps) | 0.83 | A_X_B1 delay_fall |
| tt_025C_1v80_zbb | a21oi_2 | 11 x 9 | 3.76% (5.51 ps) | 0.87 | A1_Y_A21_B10 delay_fall |
| tt_025C_1v80_zbb | mux2i_1 | 11 x 8 | 3.70% (8.16 ps) | 0.85 | S_Y_A00_A11 delay_fall |
| tt_025C_0v40_zbb | inv_8 | 17 x 14 | 3.87% (1.58 us) | 0.89 | A_Y delay_fall |
| tt_025C_0v40_zbb | buf_2 | 13 x 9 | 3.26% (145 ns) | 0.75 | A_X slew_fall |
| tt_025C_0v40_zbb | nand2_1 | 15 x 11 | 3.48% (3.49 us) | 0.80 | B_Y_A1 slew_fall |
| tt_025C_0v40_zbb | xor2_1 | 15 x 9 | 3.26% (503 ns) | 0.75 | A_X_B1 slew_fall |
| tt_025C_0v40_fbb | inv_8 | 15 x 13 | 3.34% (39.8 ns) | 0.77 | A_Y delay_fall |
| tt_025C_0v40_fbb | buf_2 | 11 x 10 | 3.86% (10.3 ns) | 0.89 | A_X slew_fall |
| tt_025C_0v40_fbb | nand2_1 | 14 x 10 | 3.67% (113 ns) | 0.84 | B_Y_A1 slew_rise |
| tt_025C_0v40_fbb | xor2_1 | 13 x 7 | 3.61% (52.3 ns) | 0.83 | A_X_B1 slew_fall |

## Slew index floor

The first slew index of every table lies at or below the fastest output slew that any cell of the library gives at the smallest load with a near-step input. After each library is written, its highest first slew index is checked against the smallest value of every transition table in it. Where a delay of the library turns negative at the smallest load so fast that the gate's 2 ps can't cover the rows around its zero, the tables end at the slew ceiling, 0.8 of the least such input slew.

| corner | fastest output slew | from | highest first slew index | smallest transition | in | slew ceiling |
|---|---|---|---|---|---|---|
| tt_025C_1v80_zbb | 4.67 ps | inv_8 A_Y fall | 2.49 ps | 4.66 ps | sky130_fd_sc_hd__inv_8/Y fall_transition | none |
| tt_025C_0v40_zbb | 456 ns | inv_8 A_Y fall | 307 ns | 456 ns | sky130_fd_sc_hd__inv_8/Y fall_transition | none |
| tt_025C_0v40_fbb | 27.5 ns | inv_8 A_Y fall | 18.2 ns | 27.5 ns | sky130_fd_sc_hd__inv_8/Y fall_transition | 14.5 us |

## Range

Every table of a library ends at its max_transition, and each output's max_capacitance is the largest load at which its transitions stay within it, as the written library states them. The kit's figures are those of its own Liberty at tt_025C_1v80, which tt_025C_1v80_zbb must reach.

| corner | cell | max_transition | kit's | output | max_capacitance | kit's |
|---|---|---|---|---|---|---|
| tt_025C_1v80_zbb | inv_8 | 1.98 ns | 1.5 ns | Y | 1035 fF | 1035 fF |
| tt_025C_1v80_zbb | nand3_4 | 1.98 ns | 1.5 ns | Y | 469.7 fF | 469.7 fF |
| tt_025C_1v80_zbb | buf_2 | 1.98 ns | 1.5 ns | X | 315.9 fF | 315.9 fF |
| tt_025C_1v80_zbb | nand2_1 | 1.98 ns | 1.5 ns | Y | 166.6 fF | 166.6 fF |
| tt_025C_1v80_zbb | xor2_1 | 1.98 ns | 1.5 ns | X | 76.91 fF | 76.91 fF |
| tt_025C_1v80_zbb | a21oi_2 | 1.98 ns | 1.5 ns | Y | 128.2 fF | 128.2 fF |
| tt_025C_1v80_zbb | mux2i_1 | 1.98 ns | 1.5 ns | Y | 68.67 fF | 68.67 fF |
| tt_025C_0v40_zbb | inv_8 | 564 us | 1.5 ns | Y | 1035 fF | 1035 fF |
| tt_025C_0v40_zbb | buf_2 | 564 us | 1.5 ns | X | 315.9 fF | 315.9 fF |
| tt_025C_0v40_zbb | nand2_1 | 564 us | 1.5 ns | Y | 166.6 fF | 166.6 fF |
| tt_025C_0v40_zbb | xor2_1 | 564 us | 1.5 ns | X | 76.91 fF | 76.91 fF |
| tt_025C_0v40_fbb | inv_8 | 14.5 us | 1.5 ns | Y | 537.8 fF | 1035 fF |
| tt_025C_0v40_fbb | buf_2 | 14.5 us | 1.5 ns | X | 132.9 fF | 315.9 fF |
| tt_025C_0v40_fbb | nand2_1 | 14.5 us | 1.5 ns | Y | 66.86 fF | 166.6 fF |
| tt_025C_0v40_fbb | xor2_1 | 14.5 us | 1.5 ns | X | 28.57 fF | 76.91 fF |

## Cells left out

No cell was left out of a written library.

## Mapping

Yosys and ABC map each design onto every written library. The cells that ABC used:

| design | library | cells |
|---|---|---|
| cmp4 | ridge_hd__tt_025C_1v80_zbb | a21oi_2 4, inv_8 7, nand2_1 12, xor2_1 14 |
| cmp4 | ridge_hd__tt_025C_0v40_zbb | inv_8 8, nand2_1 17, xor2_1 15 |
| cmp4 | ridge_hd__tt_025C_0v40_fbb | inv_8 8, nand2_1 17, xor2_1 15 |
| ks8 | ridge_hd__tt_025C_1v80_zbb | a21oi_2 2, inv_8 6, nand2_1 23, xor2_1 15 |
| ks8 | ridge_hd__tt_025C_0v40_zbb | inv_8 4, nand2_1 26, xor2_1 16 |
| ks8 | ridge_hd__tt_025C_0v40_fbb | inv_8 4, nand2_1 26, xor2_1 16 |

## Cost

| study | decks run | from cache | failed | transients | CPU-s |
|---|---|---|---|---|---|
| cells tt_025C_1v80_zbb | 142 | 8 | 0 | 9762 | 540 |
| cells tt_025C_0v40_zbb | 77 | 0 | 0 | 5488 | 209 |
| generator | 45 | 16 | 0 | 5 | 113 |
| macro | 1 | 0 | 0 | 0 | 3 |
| cells tt_025C_0v40_fbb | 69 | 4 | 0 | 4202 | 146 |
| devices | 46 | 6 | 0 | 0 | 62 |
| montecarlo die | 210 | 0 | 0 | 472 | 703 |
| montecarlo mc sweeps | 50 | 0 | 0 | 0 | 32 |
| montecarlo die_mm | 92 | 1 | 0 | 920 | 1307 |
| montecarlo mismatch | 55 | 1 | 0 | 440 | 583 |
| playback | 1 | 0 | 0 | 1 | 7 |
| cells tt_025C_1v80_zbb xor2_1 | 30 | 2 | 0 | 1460 | 75 |
| cells tt_025C_1v80_zbb nand3_4 | 23 | 0 | 0 | 1398 | 119 |
| cells tt_025C_1v80_zbb buf_2 | 7 | 2 | 0 | 228 | 10 |
| cells tt_025C_1v80_zbb nand2_1 | 18 | 2 | 0 | 1044 | 32 |
| cells tt_025C_1v80_zbb inv_8 | 11 | 2 | 0 | 894 | 59 |
| cells tt_025C_1v80_zbb a21oi_2 | 23 | 0 | 0 | 2774 | 152 |
| cells tt_025C_1v80_zbb mux2i_1 | 30 | 0 | 0 | 1964 | 93 |
| cells tt_025C_0v40_zbb inv_8 | 12 | 0 | 0 | 1096 | 59 |
| cells tt_025C_0v40_zbb buf_2 | 11 | 0 | 0 | 500 | 19 |
| cells tt_025C_0v40_zbb xor2_1 | 38 | 0 | 0 | 2476 | 101 |
| cells tt_025C_0v40_zbb nand2_1 | 16 | 0 | 0 | 1416 | 29 |
| generator buf_2 | 2 | 2 | 0 | 0 | 1 |
| generator mux2i_1 | 2 | 2 | 0 | 0 | 1 |
| generator nand3_4 | 2 | 2 | 0 | 0 | 2 |
| generator o2bb2ai_1 | 3 | 1 | 0 | 0 | 2 |
| generator a21oi_2 | 2 | 2 | 0 | 0 | 2 |
| generator inv_8 | 2 | 2 | 0 | 0 | 1 |
| generator nand2_1 | 2 | 2 | 0 | 0 | 1 |
| generator xor2_1 | 2 | 2 | 0 | 0 | 1 |
| generator fa_1 | 3 | 1 | 0 | 0 | 2 |
| cells tt_025C_0v40_fbb inv_8 | 11 | 1 | 0 | 898 | 43 |
| cells tt_025C_0v40_fbb nand2_1 | 15 | 1 | 0 | 1134 | 24 |
| cells tt_025C_0v40_fbb buf_2 | 10 | 1 | 0 | 494 | 15 |
| cells tt_025C_0v40_fbb xor2_1 | 33 | 1 | 0 | 1676 | 63 |
