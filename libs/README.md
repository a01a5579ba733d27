# Liberty samples

Each file here is a small library that ridge-bias wrote, kept so that tests and readers have one without a run. Its first lines name the command that wrote it and the netlist that was simulated.

| file | cells | corner | made by |
|---|---|---|---|
| ridge_hd__tt_025C_0v40_zbb.lib | inv_8, nand2_1 | tt_025C_0v40_zbb | `ridge-bias --jobs 2 cells --corner tt_025C_0v40_zbb --cell inv_8 --cell nand2_1 --out libs` on the project's Magic extraction, with the code of the commit that added this table (the working tree that followed commit e6f136b) |
| ridge_fbb_gen__tt_025C_0v40.lib | ridge_fbb_gen, the bias generator macro | tt_025C_0v40 | `ridge-bias --jobs 8 generator` on the project's Magic extraction, with the code of the commit that sized the NBB's gate to switch before the PBB's buffer 2 (the working tree that followed commit ccc13bd) |

tests/test_below_grid.py compares inv_8's tables between the first two slew indices with a direct ngspice run of the same extracted netlist.
