# Plain netlists against the kit's tables

Made by `ridge-bias report --plain` from the report of `signoff run signoff/ridge_plain.toml` on the library that `ridge-bias all` writes at tt_025C_1v80_zbb from the kit's plain SPICE netlist, which has no junction geometry and no wiring.

This copy is from `make run` in a clean clone of commit 6f8a61b (reports/grid.md names the run), whose `signoff run signoff/ridge_plain.toml` ended in SIGNOFF PASS (liberty 31 of 31, logic 10 of 10, reference 1 of 1, arcs 427 of 427). The same nine cells simulated from the project's extraction give 7.14% against the extracted bound of 10% (`signoff run signoff/ridge_run.toml` in the same run).

The median error of delays and slews against the kit's own tables (kit_median_error_tt_025C_1v80_zbb_plain_pct) is 10.53% (bound 25% for plain netlists), as measured by `signoff run signoff/ridge_plain.toml` (verdict PASS).

Each cell's median error, taken as |own / kit - 1| over the points of signoff's reference table (build/signoff/ridge_plain/models/reference.tt_025C_1v80_zbb.csv), whose median over all points gives signoff's figure:

| cell | points | median error |
|---|---|---|
| a21oi_2 | 1256 | 6.40% |
| buf_2 | 196 | 8.24% |
| fa_1 | 3668 | 19.74% |
| inv_8 | 896 | 8.67% |
| mux2i_1 | 1344 | 7.78% |
| nand2_1 | 1116 | 6.54% |
| nand3_4 | 1320 | 13.80% |
| o2bb2ai_1 | 1076 | 6.99% |
| xor2_1 | 1824 | 9.30% |

