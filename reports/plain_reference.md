# Plain netlists against the kit's tables

Made by `ridge-bias report --plain` from the report of `signoff run signoff/ridge_plain.toml` on the library that `ridge-bias all` writes at tt_025C_1v80_zbb from the kit's plain SPICE netlist, which has no junction geometry and no wiring.

This copy was made in the working tree of the commit that added it, from `ridge-bias --jobs 2 cells --plain --corner tt_025C_1v80_zbb --out build/lib_plain` (the characterisation that `ridge-bias all` runs for this library) and then `signoff run signoff/ridge_plain.toml`, which ended in SIGNOFF PASS (liberty 19 of 19, logic 5 of 5, reference 1 of 1, arcs 141 of 141). The same cells simulated from the project's extraction give 7.92% against the extracted bound of 10% (reports/ci_sample.md).

The median error of delays and slews against the kit's own tables (kit_median_error_tt_025C_1v80_zbb_plain_pct) is 16.33% (bound 25% for plain netlists), as measured by `signoff run signoff/ridge_plain.toml` (verdict PASS).
