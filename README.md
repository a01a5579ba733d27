# ridge-bias

ridge-bias characterises an adaptive forward-body-bias (FBB) generator macro and the sky130 standard cells that it biases, for supplies from 0.8 V down to 0.3 V and temperatures from -15 C to 75 C. It renders ngspice decks from the templates in decks/, runs ngspice 45 in batch mode, reads every binary raw file with its own reader and measures the waveforms in NumPy. It writes Liberty that OpenSTA and Yosys read, a CSV model of delay distributions that it plays back in ngspice, and short reports.

The cell study of all nine library cells, the generator study with its settling transients, the macro's Liberty, the device fits, the Monte Carlo studies and the delay distribution model with its playback are built. The generator's output, loaded by the wells of an 8-bit adder, sets the wells of the forward-bias (`fbb`) library at 0.40 V and 25 C, and that library holds only for a design whose wells load the generator no more than that adder. `make run` characterises the nine cells at every operating point of the grid (0.30 to 0.80 V at -15, 25 and 75 C, with the wells at the rails and at the loaded generator's outputs); reports/grid.md holds one whole run of it, and the cells that it left out stand in signoff/pending with their reasons. The adder proof maps rtl/ks8.v onto the libraries, times it in OpenSTA and runs its longest sensitisable path at transistor level. The generator is also built from the IHP SG13G2 kit's devices and compared with sky130's. The LVF tables and the SG13G2 device fits and Monte Carlo are not built yet and stand as `todo:` rows there too.

## Set-up on a fresh machine

The machine must have ngspice 45, Magic, Yosys, OpenSTA (`sta`), the `signoff` command and the sky130A kit under `$PDK_ROOT`. Python packages (NumPy, SciPy, lmfit, and pytest and spicelib for the tests) are installed into a virtual environment under build/ by the two commands below.

| command | what it does |
|---|---|
| `make run` | the main job on embedded defaults, about two hours on an eight-core machine before the delay distribution model (116 minutes on a clean clone of commit 6f8a61b, 113 of them in `ridge-bias all` for 52,809 CPU-seconds of ngspice, reports/grid.md; that commit did not yet write the macro's Liberty) and by estimate near four hours with it, not run whole since (doc/distribution.rst, Runs): extracts the library cells with Magic, characterises all nine at tt_025C_1v80_zbb and at every operating point of the grid, runs the generator study and the device study at every temperature and, once every library is written, the Monte Carlo over the whole grid, all on one pool of ngspice workers, writes the delay distribution model at every point of the Monte Carlo into build/dist/ and plays it back at 0.40 V and 25 C, runs the adder proof at 0.40, 0.50 and 0.80 V and 25 C, runs the SG13G2 generator study (`ridge-bias generator --kit sg13g2`) and writes both kits' generators side by side (`ridge-bias compare-kits`), writes build/lib/ (the cell libraries and the macro's Liberty of every operating point), build/generator/ and build/report/ (grid.md per corner: cells written and left out, range, worst unseen-points figure, wells and cost), writes signoff/ridge_grid.toml from the run's corners and biases and signoff/fbb_gen_grid.toml and signoff/fbb_levels_grid.toml from the generator study's operating points, characterises the kit's plain netlist at tt_025C_1v80_zbb into build/lib_plain/, runs `signoff run` on signoff/ridge_run.toml, signoff/ridge_grid.toml, signoff/fbb_gen_grid.toml, signoff/fbb_levels_grid.toml, signoff/fbb_gen_sg13g2.toml and signoff/ridge_plain.toml, and writes the summaries build/report/summary_ridge_run.md and build/report/plain_reference.md. It prints a line as each cell of each corner finishes a round of decks; stopped with Ctrl-C or SIGTERM it ends its own ngspice processes, and run again it reads every finished deck from the cache under build/cache |
| `make test` | installs the package into build/venv, runs the tests, characterises the fixed CI sample, the generator and its macro library at tt_025C_0v40, the device fits, the CI Monte Carlo and the delay distribution model at tt_025C_0v40_fbb afresh, plays the model back in ngspice, maps a small design onto every written library with Yosys, runs the adder proof at tt_025C_0v40_fbb, runs a lean form of the SG13G2 generator study, runs the tests that read the written libraries (among them OpenSTA on the macro beside a mapped design, through sta/macro_leakage.tcl) and runs `signoff run` on signoff/ridge.toml, signoff/ridge_low.toml, signoff/fbb_gen.toml, signoff/fbb_levels.toml and signoff/fbb_gen_sg13g2.toml |

`.ci/run` installs what it needs, calls `make test` and prints signoff/pending at the end.

## Sign-off

`signoff` is a tool that the project needs: it reads each written Liberty with OpenSTA and Yosys, compares the tables at tt_025C_1v80 with the kit's own, and simulates delays, slews, capacitance, leakage and energy again in ngspice. It also runs the generator macro's bench at ten corners and holds its outputs to the macro's specification, reads the macro's Liberty at tt_025C_0v40, and holds the device study's and the Monte Carlo's figures to their limits (signoff/fbb_gen.toml). signoff/fbb_gen_grid.toml holds the loaded bench to the macro's Liberty at every operating point of `make run`. Only a run whose last line is `SIGNOFF PASS` is signed off. A run that ends in `SIGNOFF OPEN` has every open item on signoff/pending, which is the one list of what is not met or not built.

## Operating points

An operating point is named as the kit names its corners, with the bias state appended, for example `tt_025C_0v40_zbb`. The kit ships Liberty only at 1.28 V and above, so every low-voltage corner sets `unlike_kit` in signoff/ridge_low.toml. The corner `tt_025C_1v80_zbb` is characterised with the same code so that the median error against the kit's tables can be measured. Every temperature used lies inside the range of the sky130 models.

| corner | VDD | temperature | VPB | VNB | in CI |
|---|---|---|---|---|---|
| tt_025C_1v80_zbb | 1.80 V | 25 C | 1.80 V | 0 V | yes |
| tt_025C_0v40_zbb | 0.40 V | 25 C | 0.40 V | 0 V | yes |
| tt_025C_0v40_fbb | 0.40 V | 25 C | 0.011 V | 0.393 V | yes |

`make run` adds the rest of the grid: tt at 0.30, 0.40, 0.50, 0.60 and 0.80 V and -15, 25 and 75 C with the wells at the rails, and the same points with the wells at the loaded generator's outputs of the same run wherever it applies a bias; where it withdraws both, no fbb library is written. At today's sizes that gives 15 zbb and 6 fbb corners (tt_n15C_0v30 to 0v60, tt_025C_0v30 and 0v40): the NBB applies its bias only while the PBB applies its own, so neither is applied at 75 C. reports/grid.md lists per corner the cells written and left out, the stated range, the worst unseen-points figure, the wells and the cost. It and signoff/ridge_grid.toml hold the make run of commit 6f8a61b, before that gate, with fbb corners at 75 C as well and the wells of that run (`run:grid-before-gate` in signoff/pending). The wells of an fbb corner are the loaded generator's outputs at that supply and temperature. `ridge-bias ci` fails when they differ from the parameters of that corner in signoff/ridge_low.toml by more than 0.5 mV.

## Cells

The library cells are sky130_fd_sc_hd__fa_1, __a21oi_2, __mux2i_1, __nand3_4, __inv_8 and __o2bb2ai_1, which the specification names, and __buf_2, __nand2_1 and __xor2_1, without which ABC can't map a design. The CI sample is inv_8, nand3_4, buf_2, nand2_1, xor2_1, a21oi_2 and mux2i_1 at tt_025C_1v80_zbb (signoff/ridge.toml), and inv_8, buf_2, nand2_1 and xor2_1 at the 0.40 V corners (signoff/ridge_low.toml), which run every path of the study once. `make run` characterises all nine at every corner (signoff/ridge_run.toml and signoff/ridge_grid.toml, which `ridge-bias all` writes). The cells are simulated with the models of libs.tech/combined/continuous/sky130.lib.spice from netlists that `ridge-bias extract` has Magic extract from the kit's layouts (libs.ref/sky130_fd_sc_hd/mag), with junction geometry and wiring capacitance. The kit's plain SPICE netlist is simulated only for the comparison with the kit's tables under the plain bound. The method is described in doc/characterisation.rst.

## Generator

The PBB and NBB generators of the forward body bias paper are built from sky130_fd_pr devices in decks/generator.sp. Every transistor that the project draws carries the junction area and perimeter of its width, and the deck renderer refuses one without them. `ridge-bias generator` sweeps them from 0.30 V to 0.80 V at -15, 5, 25, 50 and 75 C, unloaded and loaded by the wells of rtl/ks8.v as Yosys maps it onto inv_8, nand3_4, buf_2, nand2_1 and xor2_1 of the tt_025C_1v80_zbb library (other cells of that library are withheld from ABC, so that the load does not move as cells join it, and the black cells' hierarchy is removed, so that ABC maps the ripple form of 46 cells on which the bias was taken; the proof's adder with its prefix network is larger, `todo:generator:proof-load`), and scans the levels of every library cell at each biased point, with typical devices and in samples of the kit's mismatch, where no sample may compute wrong under the bias that computes right with its wells at the rails. The output-stage search (`ridge-bias generator --size`) runs seeds 1 to 20 with the loaded wells; the row runs seeds 21 to 120 with the wells of the loaded and of the unloaded macro, and signoff runs seeds 1 to 120 (signoff/fbb_levels.toml at 0.40 V and 25 C in CI, signoff/fbb_levels_grid.toml at every biased point under `make run`). The study runs the loaded settling transients (power-up to 0.30, 0.50 and 0.80 V and supply steps between 0.30 and 0.80 V both ways, at -15, 25 and 75 C) and gives the time for V_BSP and V_BSN to come within 10 mV of their final values.

The macro's Liberty, build/lib/ridge_fbb_gen__POINT.lib, is written at every operating point of the grid from the generator study of the same run. Its one cell has pg_pin groups for the generated body outputs, VBSP of pg_type nwell and VBSN of pg_type pwell, both of direction output, beside VPWR and VGND. It carries the macro's leakage at that point and a voltage_map entry for each of the four, with VBSP and VBSN at the loaded outputs. The design and its sizes are described in doc/generator.rst, and reports/generator.md holds the figures of one run.

The same generators are built from the IHP SG13G2 kit's sg13_lv_pmos and sg13_lv_nmos (decks/generator_sg13g2.sp, with the kit's cornerMOSlv.lib and the compiled models that its .spiceinit names). `ridge-bias generator --kit sg13g2` sizes them by the same rules, with the sink rule extended by each candidate's die spread under `mos_tt_stat`, loads them with the adder mapped onto the kit's own cells with their bulks moved to well pins, and sweeps them at the same five temperatures; `ridge-bias compare-kits` writes both kits' loaded curves, transitions, bias at 0.40 V and settling side by side (reports/kits.md, reports/generator_sg13g2.md). signoff/fbb_gen_sg13g2.toml holds the SG13G2 macro to its switching, loaded-bias and shunt rows. The method is in doc/generator.rst.

## Device fits

`ridge-bias devices` sweeps every device type and size of the generator's references and sensing stages, which include the cells' own PMOS and NMOS, at five temperatures. It fits the subthreshold equation of the forward body bias paper with lmfit, recomputes V_thp0 and V_thn0 and predicts the mean bias and its sensitivity. `ridge-bias ci` runs the same study. The method is described in doc/devices.rst, and reports/devices.md holds the figures of one run.

## Monte Carlo

The Monte Carlo draws a die for each sample from the kit's process statistics (every `vary` line of the commented statistics block of models_global.spice, drawn once from the sample's seed and written into its own copy of the parameter files), so that every device of a sample shares its die, as the FBB paper's generator assumes. In CI it runs 200 such samples, the first 50 timed, 80 timed samples of the die with the kit's mismatch and 50 timed samples of the kit's `tt_mm` section, each a deck of its own with seed 1000 plus its index. A deck holds the loaded generators and threshold sweeps, and a timed one also an inverter path, the reference arcs of inv_8 and nand2_1 and the arcs of the delay distribution model in circuits of their own whose wells take the generators' operating point; a sample of the die with mismatch also holds the adder's worst path. The study compares the sampled mean bias with eq. 11 and 12 and the sampled delay mean and sigma with eq. 20 and 22, each point with its standard error, and reports the drawn terms, the equivalent threshold sigma of each device beside that of the kit's own `mc` section, the delay quantiles, the lognormal fit of each delay, error histograms and the FBB paper's headline figures. `make run` runs 500, 200 and 200 samples over the whole grid, and `ridge-bias montecarlo` runs that Monte Carlo alone on the libraries already written. doc/montecarlo.rst describes the method. The report is build/report/montecarlo.md, reports/montecarlo.md holds that of one clean CI run, and reports/montecarlo_run.md that of the main job's Monte Carlo run whole.

## Delay distribution model

build/dist/CORNER.csv holds, for each operating point of the Monte Carlo, one row per cell, arc (with its Liberty `when` where it has one) and output edge at the arc's reference slew and load, over the timed samples of the die with the kit's mismatch. The first line names the run, the corner, its VPB and VNB, the block's sample count, the units (those of the Liberty header) and the quantile rule. The columns are the reference slew and load, the samples that gave a value and those that failed, the delay's mean and sigma, its sigma over the die-only block and over the cells' own mismatch, its 1, 5, 25, 50, 75, 95 and 99% quantiles (the 1% and 99% empty under 200 samples), and the same of the output slew. A row of the CI sample's file (build/dist/tt_025C_0v40_fbb.csv of `ridge-bias --jobs 8 ci` on the working tree that followed commit ccc13bd), cut after its delay columns:

```
cell,pin,output,when,edge,slew,load,samples,failed,delay_mean,delay_sigma,delay_die_sigma,delay_own_sigma,delay_q01,delay_q05,delay_q25,delay_q50,delay_q75,delay_q95,delay_q99,...
xor2_1,A,X,B,fall,1385.16,0.00377958,80,0,8124.63,13339.2,5095.93,290.511,,822.507,1266.52,3331.08,9569.83,20691.1,,...
```

xor2_1 A to X with B high falls in a median of 3.33 us at 0.40 V and 25 C, with 5% of the dies faster than 0.82 us and 5% slower than 20.7 us. `ridge-bias playback` rebuilds the Monte Carlo's inverter path and the adder's worst path from the file as ideal delay lines, runs them in ngspice and compares their 5, 50 and 95% quantiles with the same paths' transistor-level samples, within 10%. The rows of a path that misses are left out of the file and stand in signoff/pending. doc/distribution.rst gives the format, the reference point and the rule that combines the stages, and reports/distribution.md the report of one CI run.

## Adder proof

`ridge-bias proof` maps rtl/ks8.v, an 8-bit Kogge-Stone adder whose black cells keep their hierarchy through ABC, onto each library with Yosys, checks that the mapped netlist holds a black cell at spans 1, 2 and 4 for every bit, and times it in OpenSTA through sta/proof.tcl. The longest path that a vector of the other inputs sensitises is timed with its side inputs set by case analysis and without, and the whole mapped adder is then run in ngspice with that vector, its wells at the library's bias. With no `--corner` it runs at tt_025C_0v40_zbb, tt_025C_0v50_zbb and tt_025C_0v80_zbb and at each fbb corner whose library build/lib holds, as `make run` does. On the build of `ridge-bias --jobs 8 ci` on the working tree that followed commit ccc13bd:

```
$ ridge-bias proof --corner tt_025C_0v40_fbb
proof tt_025C_0v40_fbb: a[4] to sum[7], rise start, 39.82 us in OpenSTA with case analysis (40.13 us without), 39.72 us at transistor level, +0.25%
proof tt_025C_0v40_fbb: a[4] to sum[7], fall start, 14.39 us in OpenSTA with case analysis (14.39 us without), 14.63 us at transistor level, -1.65%
```

The delay with case analysis must lie within 10% of the transistor-level delay for both edges of the start, and `ridge-bias ci` fails when it does not. build/report/proof.md gives each path's cells, edges, side inputs and stage delays. doc/proof.rst describes the method, and reports/proof.md holds the report of the corners that `make run` proves.

## Layout

| path | contents |
|---|---|
| ridgebias/ | the package, one module a stage or study |
| decks/ | SPICE deck templates |
| rtl/ | small designs for the Yosys mapping check, and the 8-bit adder of the proof, whose wells also load the generator |
| scripts/ | the table-cost benchmark |
| sta/ | OpenSTA Tcl (the proof's timing, the worst path, the macro's leakage) and the netlist that places the macro beside a mapped design |
| signoff/ | signoff configuration and the pending list |
| libs/ | small committed Liberty samples, each naming the command that made it |
| doc/ | reference manual and the design review table |
| reports/ | short committed reports |
| tests/ | pytest; tests/cases/ holds inputs the project writes, tests/fixtures/ files taken from elsewhere, tests/faults/ the planted faults |
| build/ | everything generated, never committed |
