Design review
=============

The findings below come from the design review of the plan, held before design work with only the specification, the plan and the FBB paper to hand. Each finding below gives the failing case, its severity, the fix that the plan took and the test or run that covers it now. Where the part is not built yet, the entry names its row in signoff/pending.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 7 25 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - 1
     - At 0.40 V and 25 C one nand3_4 and one inv_8 draw 59 nA from VPB and 20 nA into VNB under full bias (332 nA and 132 nA at -15 C), while a 5/2 um buffer NMOS sinks 8 nA within 30 mV of the rail, so the generator can't hold its outputs at the rail.
     - high
     - Generator decks are loaded with the measured well current of the proof's adder, and every fbb library takes the loaded output. Well currents are reported per cell.
     - ``ridge-bias ci`` loads the generator with every cell of rtl/ks8.v as Yosys maps it onto tt_025C_1v80_zbb (46 cells), sweeps it at -15, 25 and 75 C and writes tt_025C_0v40_fbb at the loaded output, VPB 0.011 V and VNB 0.393 V against 0 V and 0.40 V unloaded, with the cells extracted from the kit's layouts and the junction between the wells in the load. It fails when the corner parameters in signoff/ridge_low.toml differ from the loaded output by more than 0.5 mV. At 0.30 V and -15 C the loaded output is VPB 0.000 V and VNB 0.298 V. Each library cell's well current against its forward bias is in the generator report (ridgebias/wells.py, tests/test_wells.py against operating points of the cell study).
   * - 2
     - Full forward bias breaks output levels: at tt_025C_0v40_fbb nand3_4 holds 84.1% of VDD and a21oi_2 74.1%; at -15 C inv_8 holds 61.6%.
     - high
     - A level scan of every library cell at each loaded fbb point. Cells that fail are left out and listed with their level.
     - The generator study scans all nine library cells at every loaded point where a bias is applied (CI: tt_025C_0v40_fbb), and lists each cell that fails with its level. Buffer 2 is sized by that scan and by the levels under mismatch (``ridge-bias generator --size``, row 22 of the findings from runs). With the kit's plain netlist 16 copies on the PBB side left mux2i_1 at 87.6% of its swing at 0.30 V and 25 C and 8 on the NBB side left it at 89.6%, so 8 and 4 were kept. With the extracted cells the typical scan held at every doubling up to the search's 64 copies, and the full study leaves no cell out at any biased point. The cell study checks levels again before any table is made, with limits tested at 89.9% and 90.1% in tests/test_cells.py.
   * - 3
     - A Monte Carlo sample whose output never crosses 50% has no delay, and no default may stand in.
     - high
     - A non-crossing is a recorded failure with its output level, and the point is listed.
     - A sample whose output does not cross inside its window is listed in the Monte Carlo report with its seed and output level, and its delay is left out at that point (ridgebias/montecarlo.py, doc/montecarlo.rst). Every crossing in ridgebias/measure.py raises rather than returning a default (tests/test_measure.py). The grid at -15 C and 0.30 V runs only under ``ridge-bias all``, which has not been run (``todo:montecarlo:grid``).
   * - 4
     - Eq. 10 leaves out the drain-voltage shift of the threshold, so V_thp0 is 13.5 mV low and the predicted mean bias at the 0.45 V transition is off by 0.22 V.
     - high
     - Thresholds at their operating drain voltage; the predicted transition is compared with the DC sweep within 1 mV.
     - ``ridge-bias devices`` (and ``ridge-bias ci``) fits each drain voltage of M_A2 and M_B2 on its own and takes each threshold at VDS = VDD/2 in eq. 10 and its NBB counterpart. The transition error is the signoff row pbb_transition, within 0.5 mV from -15 C to 25 C and 3.6 mV at 50 C, and nbb_transition, within 0.3 mV from -15 C to 50 C and 1.2 mV at 75 C, so both 1 mV comparisons are open in signoff/pending (review of the generator, 7). tests/test_devices.py checks that both expressions balance the two subthreshold currents at V_N2 = VDD/2.
   * - 5
     - Eq. 13, 18, 20 and 22 can't be used as printed (units of the erf arguments, a missing gamma, one symbol for two coefficients).
     - high
     - The expressions are derived again and tested against numerical integrals within 1%.
     - doc/devices.rst derives the mean bias, its sensitivity, the delay mean and variance and the leakage factor again. tests/test_devices.py checks each against a numerical integral over a normal threshold at three offsets from V_th0, within 1%. The drain coefficient eta and the body coefficient gamma are fitted apart (0.052 and 0.200 V/V for pfet_01v8_hvt at 1/0.15 um). The sensitivity at the 25 C PBB transition agrees with a second simulation, the generator with M_A2's gate shifted, within 0.1%.
   * - 6
     - The fit window "a decade below the on-current" takes in the junction-leakage floor and moderate inversion, so one slope factor misses by a factor of 2.2.
     - high
     - The window needs ten times the floor and a local slope within 5% of the least slope.
     - tests/test_devices.py tests the window on curves with a floor and a bend, with a point just under and just over ten times the floor and slopes 4.9% and 5.1% under the steepest. The fits of all six device sizes miss the 5 C and 50 C curves by at most 4.94% (pfet_01v8 at 1/0.15 um), held by the signoff rows unseen_*. Each temperature weighs the same in the joint fit, because with the points weighed alike that device missed by 5.84% at 5 C.
   * - 7
     - Fifty samples give a standard error of 0.032 V on the mean bias at 0.45 V against a 0.05 V bound.
     - medium
     - CI runs 200 die samples and prints the standard error at every point.
     - ``ridge-bias ci`` runs 200 die samples and 50 mismatch samples at 25 C, and the Monte Carlo report prints each point's standard error beside its sampled mean (doc/montecarlo.rst). A second seed block has not been run.
   * - 8
     - Two planted faults would not move their compared values: V_BSN read as V_BSP changes nothing where both agree, and a frozen thermal voltage is absorbed by a fit at one temperature.
     - medium
     - The reader comparison includes a project-written raw file whose V_BSP and V_BSN differ; the fit is joint over temperature with a bound on unseen temperatures.
     - tests/cases/raw_generator.raw is a sweep of the project's generator deck at -15 C from 0.46 V to 0.60 V, where the PBB holds its bias and the NBB has withdrawn, so vbsp and vbsn differ at every point. tests/test_raw.py compares it with spicelib element by element. The fault vbsn_read_as_vbsp in signoff/fbb_gen.toml fails the spec row nbb_switched_off at 0.60 V and -15 C. The fit is joint over -15, 25 and 75 C with one slope factor, and the fault frozen_thermal_voltage fails the row unseen_pfet_01v8_hvt_1x0p15. The fault erf_for_erfc fails pbb_mean_bias, judged at grid points at least four spreads from the transition.
   * - 9
     - Settling was measured at 25 C only, and only generator decks had the low gmin.
     - medium
     - Settling at -15, 25 and 75 C; every deck that holds a generator sets gmin = 1e-18 and the renderer refuses one that doesn't.
     - The renderer's refusal is tested in tests/test_deck.py (no gmin, 1e-17, 1.01e-18, gmin only in a comment), and tests/test_generator.py checks every generator deck and the signoff bench. ``ridge-bias ci`` runs the loaded power-up to 0.30 V at -15, 25 and 75 C and both supply steps at -15 C, and reports each output's time to 10 mV of its final level. The full study (doc/generator.rst, Settling) runs fifteen such transients, and in the run of commit c645f7c the slowest was V_BSP after the step down to 0.30 V at -15 C, 6.3 s. Every Monte Carlo deck holds generators and sets gmin = 1e-18 through the same renderer (tests/test_montecarlo.py).
   * - 10
     - A distribution CSV and LVF tables sampled at every table point would take 29,400 transients in CI.
     - high
     - Quantiles at one reference slew and load per arc; LVF scales the nominal table by the reference ratio, checked at a second point.
     - The distribution model times each arc at one reference point in every timed sample (doc/distribution.rst), 16 arc transients a sample in CI. LVF is not built (``todo:writers:lvf``).
   * - 11
     - The cost model counted transients, while each ngspice start costs about 7 s of CPU.
     - high
     - Costs in CPU-seconds; one deck a table stepped with ``alter``.
     - Each table is one deck that steps the input edge and the load with ``alter``. The runner prints decks, transients and CPU-seconds per study, and ``ridge-bias ci`` fails when the CI sample's decks and transients, each at its recorded cost, pass its budget. The benchmark scripts/bench_table.py measured one deck a point at 6.0 to 8.4 times the CPU per table entry of one deck a table, on the extraction and the plain netlist at tt_025C_0v40_zbb and tt_025C_1v80_zbb on commit 72769f9 (reports/ci_sample.md); tests/test_bench_table.py runs it on a two by two table.
   * - 12
     - A CI library of inv_8 and nand3_4 alone can't be mapped by ABC, so the Yosys check and the timed path could not run.
     - high
     - The CI sample adds buf_2, nand2_1 and xor2_1, and one adder path.
     - ``ridge-bias ci`` maps rtl/cmp4.v onto every library it writes (ridgebias/synth.py, tests/test_synth.py, where a library without a buffer, an inverter or a two-input NAND fails). ``ridge-bias ci`` also maps rtl/ks8.v onto its tt_025C_0v40_fbb library of four cells and holds the adder's longest sensitisable path within 10% of a transistor-level run (doc/proof.rst, tests/test_proof.py).

Second review
-------------

These cases were found by reading the plan and the specification. Each holds for the plan as written. None could be simulated yet, because every part they concern is not built. Each rule is written into the description of its pending row, so that the part is built with it.

.. list-table::
   :header-rows: 1
   :widths: 4 40 7 24 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - 1
     - LVF sigma from the process Monte Carlo is shared by every device of a type, but POCV adds cell variances along a path as independent. Ten equal stages with a 5% process sigma each would be reported at 1.6% instead of 5%.
     - high
     - LVF sigma from mismatch samples (``tt_mm``) with the wells at the library's bias. Process sigma stays in the CSV model, and POCV is checked on one multi-stage path against mismatch Monte Carlo.
     - Not built. ``todo:writers:lvf``.
   * - 2
     - With full bias at 0.40 V the p-well sits 0.40 V above the n-well, and the junction between them (and to the deep n-well beneath the p-well) conducts. The load curve counts only source and drain junctions, so the real bias is weaker than the fbb libraries assume.
     - high
     - The kit's p-well/n-well and p-well/deep-n-well diodes, with the stated design's area and perimeter, between VPB and VNB in every loaded generator deck.
     - The p-well over deep n-well diode, from the kit's model card, stands between VNB and VPB in every loaded generator deck (runs table, 10). Magic extracts the boundary between the wells as a capacitance only.
   * - 3
     - Cells that pass the 10% level check with inputs at the rails can fail when driven by each other, because a weak low input takes gate drive from the next PMOS. A chain can miss the limit while every cell passes.
     - high
     - The level scan is repeated with inputs at the worst levels that library cells output, until the levels stop changing.
     - The level scan of the generator study now repeats with the inputs at the worst levels of the library (tests/test_generator.py), and buffer 2 was sized with it.
   * - 4
     - Power-up at 0.30 V never exercises the removal of bias. After a step to 0.50 or 0.80 V, N2 stays low until leakage charges the buffer gate, and the wells are driven forward meanwhile.
     - high
     - Loaded transients for power-up at 0.50 and 0.80 V and for supply steps between 0.30 and 0.80 V, at three temperatures, reporting settling, well current and cell levels.
     - The generator study runs power-up to 0.30, 0.50 and 0.80 V and steps between 0.30 V and 0.80 V both ways at -15, 25 and 75 C, loaded, and reports each output's time to 10 mV of its final level; a run that does not settle within its 40 s is listed with its last value (tests/test_generator.py). In ``ridge-bias --jobs 1 generator`` on commit c645f7c every run settled. After the step up at -15 C the PBB withdrew its bias within 56 ms, and after the step down it took 6.3 s to apply it again. The well current and the cell levels during a transient are not reported, and stand in signoff/pending as ``todo:generator:transient-wells``. The level scan holds every cell at the DC point of each supply.
   * - 5
     - Eq. 11 averages a bias of 0 or VDD, but the loaded buffer must stop short of VDD to keep cell levels. At 0.40 V and 25 C V_BSP is at most about 0.336 V, so a prediction of 0.40 V misses the 0.05 V bound whatever the sample count.
     - high
     - Monte Carlo generators loaded as the library generator is, and the on-state in eq. 11, 12, 20 and 22 taken at the loaded level.
     - The Monte Carlo loads its generators with the adder's wells (one cell an input state, within 6.84 mV of the whole adder in the working tree before the clean run of its commit) and takes the on and off levels from its own typical deck with the second stage forced (doc/montecarlo.rst).
   * - 6
     - Playback inserts each cell's quantile at its reference slew and load, whatever the cell drives on the path, so a nand2_1 row taken at 38 fF adds about 80 us where its real load is several times smaller.
     - medium
     - Each quantile is scaled by the nominal Liberty delay at the path's own slew and load over that at the reference point, and the path comparison gets a stated bound.
     - tests/test_playback.py (the scaling along a path's slews and loads, the rule against a hand calculation). The playback of ``ridge-bias ci`` holds both paths to the specification's 10% over whole timed paths (reports/distribution.md); the adder's path misses and stands in signoff/pending (this section's row 16 below).

Review of the generator and the device study
--------------------------------------------

These cases were found by one reviewer reading the generator and the device study as built at 3aefb8e against the FBB paper, and each was simulated in ngspice 45 before it was filed.

.. list-table::
   :header-rows: 1
   :widths: 4 40 7 24 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - 1
     - No project transistor carried ad, as, pd or ps, so every junction took BSIM4's fixed 1e-14 A. nfet_01v8 0.42/20 um off at VDS = 0.4 V carried 1.00e-14 A at -15 C and 1.02e-14 A at 75 C, against 1.5e-18 A and 1.15e-13 A with its geometry. The "junction floor" of the device study, the 86 copies of the NBB sink and the transition misses rested on that default, and so did V_N1.
     - high
     - Every project transistor carries the area and perimeter of its width with the 0.26 um of diffusion that the kit's hd layouts draw, and the deck renderer refuses one without them. The generator was sized again: the NBB sink is one pfet_01v8_lvt of 1/8 um, because pfet_01v8 conducts no more than its own junction at VGS = 0 at any length from 0.35 um, and the reference multipliers (2 and 32) place both 25 C transitions within 2 mV of 0.45 V.
     - tests/test_junctions.py (the check, and an off device whose current rises 54,000 times from -15 C to 75 C and 6.9 times from W = 0.42 um to 4.2 um). The transition rows of reports/devices.md at five temperatures, with the channel and junction current of M_A2 and M_B2 at each.
   * - 2
     - The kit's hd netlists carry no junction geometry either, so the wells' load, the level scan and every fbb library rest on the same default. inv_8's well current at 0.40 V of forward bias fell from 133 nA at -15 C to 4.87 nA at 75 C, where a junction's must rise.
     - high
     - Every corner, the generator's load and the level scan simulate the cells as the project extracts them with Magic from the kit's layouts, with junction geometry and C-only wiring. Each extraction is checked against the kit's netlist. The plain netlist serves only the plain-bound comparison at tt_025C_1v80_zbb.
     - tests/test_extract.py (an extraction short of a port or a device fails, and inv_8's end diffusion against its layout), tests/test_wells.py (every extracted library cell draws more well current at 0.3 V of forward bias at -15, 25 and 75 C in turn). signoff/ridge.toml names the extraction (``extracted``), and its kit median is held to 10%.
   * - 3
     - No generator or device deck set abstol, whose default is 1 pA. A DC sweep of pfet_01v8_hvt at 5 C read 1.1% below separate operating points at every gate voltage under 0.34 V, a step that showed as a kink.
     - medium
     - Device decks set abstol = 1e-22 A and generator decks 1e-21 A, and both studies fail a read current less than a thousand times their abstol.
     - tests/test_junctions.py compares a sweep with operating points at three gate voltages within 0.1% (they agree within 2e-14, and at the default abstol differed by 0.97% to 1.14%). tests/test_devices.py holds the thousand-times check just either side of its limit.
   * - 4
     - The mean-bias rows judged only points four spreads from V_th0, where erfc is 0 or 2, so a point predicted on the wrong side passed (NBB at -15 C and 0.30 V, 0.001 V against 0.048 V). The rows cited the specification's 0.05 V, which bounds the sampled Monte Carlo mean.
     - medium
     - The side of V_th0 is a row of its own at every grid point. Away from the transition the error is a share of V_on - V_off, and at the 25 C transition eq. 11 is compared with the generator averaged over the same spread. The 0.05 V is left to the Monte Carlo.
     - The rows pbb_side, nbb_side, pbb_mean_bias, nbb_mean_bias and spread_mean_bias of signoff/fbb_gen.toml, and their tests in tests/test_devices.py.
   * - 5
     - The macro's bench was unloaded, so pbb_applied (90% of VDD) passed while the loaded macro that sets every fbb library delivered 35% to 62% of VDD.
     - medium
     - A loaded bench with the adder's wells on the outputs, rows on the loaded bias and on the wells of the CI fbb library, and the unloaded rows renamed as switching checks.
     - The bench generator_loaded and its rows in signoff/fbb_gen.toml.
   * - 6
     - With real junctions the fit window of ten times the floor and a 5% slope band reached five decades, and the fits missed their own temperatures by up to 9% and the unseen ones by up to 11% (pfet_01v8 1/0.15 at VDS = 0.6 V, 5 C).
     - high
     - The window needs a hundred times the floor, at least 1e-15 A (ngspice reads currents in steps of 4.3e-19 A) and a 3% slope band, and the fitted current is the drain current less its floor.
     - tests/test_devices.py holds each limit just either side. The unseen rows of signoff/fbb_gen.toml, worst 3.5%.
   * - 7
     - At 50 C the PBB transition falls to 0.288 V, where M_A2's junction carries a third of its channel current, and eq. 10 places V_thp0 3.6 mV low. At 75 C the NBB error is 1.2 mV.
     - medium
     - None yet. Both rows stay open with their values and causes.
     - ``fbb_gen:spec:pbb_transition`` and ``fbb_gen:spec:nbb_transition`` in signoff/pending.
   * - 8
     - With the extracted cells in the load, every point of the loaded sweep at -15 C failed Newton, gmin and source stepping and fell back to a pseudo-transient of about a minute, so one deck ran past ten minutes. The cells' stack nodes are held only by the femtoamperes of their junctions there, and the generator's gmin is 1e-18 S. The same deck at gmin = 1e-15 ran in 10.6 s.
     - high
     - The load's copy of the cells has 1e-15 S from every net inside a cell to its VGND, the cell study's own gmin, while the generator's nodes keep 1e-18 S.
     - tests/test_generator.py (the shunts go on the inside nets alone). The -15 C loaded sweep runs in 13 s, and at 25 C the loaded outputs at 0.30 V and 0.40 V agree with the unshunted load to 0.1 mV.

Findings from runs of the built parts
-------------------------------------

These cases were found by running what is built, on clean clones of main.

.. list-table::
   :header-rows: 1
   :widths: 4 40 7 24 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - 1
     - At tt_025C_0v40_zbb every table began at a slew of 2822 ns while inv_8 gave a 510 ns output fall at 0.5 fF, so a path of library cells handed slews below the grid and OpenSTA extrapolated. A direct run of inv_8 at a 1854 ns input slew and 9.21 fF missed the extrapolated output slew by 7.6%. At 1.8 V the first index (10 ps) also lay above the fastest output slew (3 ps). The unseen-points gate simulates only points inside the grid.
     - high
     - The first slew index of every table lies at or below the library's slew floor, the fastest output slew at 0.5 fF measured at each corner. Each written library is read back and the run fails when its highest first slew index lies above its smallest transition value.
     - The check is tested in tests/test_coverage.py. tests/test_below_grid.py compares the sample library's inv_8 at a point between its first two slew indices with a direct ngspice run. The report's slew floor table gives both figures for every CI library.
   * - 2
     - Once the slew axis of inv_8 at tt_025C_0v40_zbb reached the library's fastest edge, its delay_fall table missed the unseen-points gate by 13.5% with 21 slew points. At 0.583 fF its delay falls from 17.9 us at a 127 us input slew through zero near 400 us to -2.3 us at 423 us, and halving cannot bring the relative error near a zero below 5%.
     - high
     - Where a missed delay changes sign inside its slew interval, the new row is placed at the zero. Tables start at 7 slews with the span of 150 and take more below it in the same ratio. The limits are 25 points an axis and eight rounds.
     - tests/test_cells.py places rows at a falling and a rising zero and keeps a tenth of the interval at each end. ``ridge-bias ci`` writes inv_8 at tt_025C_0v40_zbb with 23 slew points.
   * - 3
     - The level check admits an output up to 10% from its rail, while a transient had to settle within 2% of the rail. nand2_1 at tt_n15C_0v30_zbb holds 95.12% of VDD (A=1, B=0), so it was admitted and then stopped the run with a traceback, and no library was written for that corner or the next.
     - high
     - An edge has settled when it lies within 2% of the swing of the DC level of the final input state.
     - tests/test_measure.py and tests/test_cells.py at a level of 95% that settles and at one that stops 2.1% of the swing short, for a rising and a falling edge.
   * - 4
     - A deck failure or an unmeasurable point of one cell stopped the whole study.
     - high
     - The runner returns each failed deck beside the others, and the study leaves that cell out with the phase, deck and point and goes on.
     - tests/test_study.py fails each phase of one cell in turn, in both cell orders, and writes the other cell. tests/test_run.py runs a failing deck beside a good one on one and two workers.
   * - 5
     - The largest time step of a transient was a 25th of the slower output edge. buf_2 at tt_n15C_0v30_zbb rises in about 45 ms but falls in about 3 ms, so its fall was measured from three or four points and its fall slew read 8% high at a 23.9 ms input slew, which no number of table points could mend. At tt_025C_0v40_zbb the same error was 2% on buf_2's fall slew at a 100 us input slew.
     - high
     - The window follows the slower edge and the step the faster one, with the same cap on points.
     - tests/test_edge_resolution.py compares buf_2 at both corners with the same deck at a ten times smaller step, within 1%. In ``ridge-bias ci`` buf_2 at tt_025C_0v40_zbb needed 12 by 7 points where it had needed 20 by 11.
   * - 6
     - At tt_n15C_0v30_zbb the delay of inv_8's falling output crosses zero at a different input slew in every load column (near 19 ms at 2.44 fF and 57 ms at 20 fF), so neither halving nor a row at one zero brings every centre inside 5%. With 25 x 25 points inv_8 still missed by 3868% and nand2_1 by 1053%.
     - medium
     - None that keeps the gate. Both cells stay out of that corner's library and stand in signoff/pending with their errors.
     - ``ridge-bias cells --corner tt_n15C_0v30_zbb --corner tt_075C_0v80_zbb`` on inv_8, nand2_1, buf_2 and xor2_1, with the code of commit 50a33ad.

   * - 7
     - At tt_025C_0v40_fbb the delay of inv_8's falling output crosses zero at a 9.7 us input slew at 0.5 fF and at 150 us at 90 fF, so the row at the zero can't serve every column. With 25 slew points the study left out inv_8, nand3_4, nand2_1 and xor2_1 (inv_8 missed by 527%), and buf_2 alone could not be mapped.
     - high
     - A slew ceiling at 0.8 of the least input slew at which a delay of the library turns negative at the smallest load. Tables end there, and each output's loads end where its weakest edge reaches it.
     - tests/test_cells.py for the zero and the capped loads. ``ridge-bias ci`` writes all five CI cells at tt_025C_0v40_fbb, and signoff passes its arcs.
   * - 8
     - A buffer 2 whose pull-down NMOS was 16 times buffer 1's, against a single PMOS, applied the PBB bias at 0.30 V and 75 C (V_BSP 0.294 V) although N2 sat at 80% of VDD, because at that supply buffer 1 does not bring its output to the rail.
     - high
     - Buffer 2 is buffer 1 repeated, so both devices scale together and it switches where buffer 1 does.
     - The spec row pbb_withdrawn of signoff/fbb_gen.toml at tt_075C_0v30.
   * - 9
     - The level scan with inputs at the rails passed a buffer 2 of 8 (PBB) and 64 (NBB) copies, but with the inputs at the lowest high and highest low output of the library, fa_1, mux2i_1, nand3_4, o2bb2ai_1 and a21oi_2 held 87.0% to 89.7% of their swing at 0.30 V and 25 C.
     - high
     - The scan repeats with the inputs at the library's worst levels until they move by at most 1 mV, and buffer 2 was sized again with it (8 and 4 copies).
     - tests/test_generator.py (a scan that settles, one that does not within its rounds, the worst levels in both orders). ``ridge-bias ci`` runs the repeated scan at tt_025C_0v40_fbb.
   * - 10
     - The kit's p-well to deep n-well diode (sky130_fd_pr__model__parasitic__diode_pw2dn) conducted 0 A at 0.4 V of forward bias with an area of 146 um2 in ngspice 45, so it can't stand for the junctions between the wells in the load.
     - medium
     - The device itself carries 2.57 nA there at 25 C. Its series resistance of 9e-10 ohm leaves a drop of 2e-18 V, below double precision beside 0.4 V, so the source reads 0 A. The loaded generator decks now hold the same diode from VNB to VPB, with the card's current parameters read at run time and without that resistance, at the adder's p-well area (146 um2) and perimeter (227 um).
     - tests/test_wells.py compares the hand calculation from the model card with ngspice at 25 C and 30 C within 1% (0.2% and 0.01%), and the load's diode with the kit's device within 0.1%. tests/test_generator.py checks its area and perimeter for a row of cells.
   * - 11
     - The transient costs recorded from one ``ridge-bias ci`` run (0.244 s to 0.272 s) were the lowest of any run, so the CI sample counted 4022 CPU-seconds against the budget of 4200, while three clean runs of the same sample measured 4513, 5676 and 5379.
     - medium
     - Each recorded cost is the mean of the three clean runs. The sample then counts about 5190 CPU-seconds, and the budget is 5400 (45 minutes on two cores), up from the 4200 that held the two zbb corners alone.
     - tests/test_cli.py checks the estimate against the counts times the recorded costs, written out in the test. ``ridge-bias ci`` prints the counted and the measured figure.
   * - 12
     - Every device's drain current levels off at about 10 fA, the floor of its drain junction, whatever the temperature. At VSG = 0 each copy of the NBB M_B2 (pfet_01v8, 1/4 um, 86 copies) carries only that floor, so the junctions of the sink, not its channel, set the NBB transition, and eq. 12 places V_thn0 338 mV above NBB M_A2's threshold at the 25 C transition. The PBB M_A2 and M_B2 carry 10.7 fA at -15 C and 20.9 fA at 25 C, so the PBB transition error grows from 0.34 mV at 75 C to 2.35 mV at -15 C.
     - high
     - The floor was BSIM4's default for a transistor without junction geometry (review of the generator, 1). With the geometry, the sinks and the reference multipliers were sized again, and at the 25 C transitions the channels carry 16 times (PBB) and 614 times (NBB) their junctions.
     - reports/devices.md gives the channel and junction currents at every transition. nbb_mean_bias passes. pbb_transition and nbb_transition stay open (review of the generator, 7).
   * - 13
     - The device study adds 46 decks to CI (30 sweeps, 4 mismatch decks, 5 transition sweeps, 6 forced-level decks and one shifted-gate deck), 317 and 497 CPU-seconds in the clean runs of commits 48d309e and 676b914, which takes the CI sample's count to about 5600 CPU-seconds, past its budget of 5400.
     - medium
     - The budget is 6000 CPU-seconds (50 minutes on two cores). A device deck is costed at 8.85 CPU-seconds, the mean of those two runs.
     - tests/test_cli.py checks the device decks' cost against their count times the recorded cost, written out in the test. ``ridge-bias ci`` prints the counted and the measured figure.
   * - 14
     - At tt_025C_1v80_zbb every slew index ended at 0.298 ns (0.545 ns once the cells were extracted) where the kit's ends at 1.5 ns, and each output's max_capacitance was about a fifth of the kit's (inv_8 241 fF against 1035 fF). Direct runs at input slews of 0.39 to 1.19 ns missed the extrapolated values by up to 38%.
     - high
     - Loads run to the kit's max_capacitance at every corner, and the slew top lies 1.1 times past the largest output transition at those loads, at 1.8 V no lower than the kit's 1.5 ns. The ceiling applies only where the gate's 2 ps can't cover the rows around a delay's zero. Each library states default_max_transition, max_transition on inputs and max_capacitance on outputs, and the run fails at tt_025C_1v80_zbb where either lies below the kit's.
     - tests/test_coverage.py (an output's transition at max_capacitance just inside and just past the library's max_transition, either cell order, garbled and missing limits), tests/test_interp.py (the largest load off the grid in both axes and in the last interval), tests/test_cli.py (the kit's range just inside and just past). The CI report's range table.
   * - 15
     - xor2_1 B to X with A = 1, B falling at 12.06 us and 0.797 fF at tt_025C_0v40_fbb, inside the table, gave 2.88 us of output slew in a direct run against 3.06 us in the library, while the centres passed.
     - high
     - The table's second edge started a window after the first, before xor2_1's inner nodes had settled (3.04 us in that transient, 2.88 us with a 50 times longer gap). Each edge now runs in its own transient from the operating point of its starting vector. A dense grid across table cells then showed the largest error up to 1.15 times the centre's, so a centre answers for its interval at that factor, and the refinement bounds follow it.
     - tests/test_library_points.py runs the point from rest against the written library after ``ridge-bias ci``. tests/test_cells.py holds the gate just inside and just past its bound over 1.15.
   * - 16
     - With the ceiling lifted at 1.8 V, xor2_1's unconditional B to X table missed by 85.9% (208 ps of slew) with 25 by 25 points, because its slew is the slowest-delay state's and jumps where that state changes.
     - high
     - The unconditional table is held at the centres to its slowest state's delay, and its slew to the range of the states' slews, which is how signoff judges it. Rows and columns go to the tables of the arc that missed alone.
     - tests/test_cells.py (the unconditional delay against the slowest state and the slew against the states' range, in both orders, and a state without a centre).
   * - 17
     - The CI sample counted 5597 CPU-seconds of ngspice, 49 minutes on two cores before pytest and signoff. Each deck start cost 8 to 9 CPU-seconds, most of it in the legacy discrete models of the combined library.
     - medium
     - Decks load libs.tech/combined/continuous/sky130.lib.spice, whose sections hold the same models without the legacy ones (2.0 against 9.3 CPU-seconds to start a cell deck). The 0.40 V corners characterise inv_8, buf_2, nand2_1 and xor2_1, which run every path of the study once; ABC's mapper aborts on a library without a buffer, so buf_2 stays. The budget is 4200 CPU-seconds.
     - tests/test_models.py runs a cell transient and every device type of the studies with both model files and finds the raw data identical. tests/test_cli.py checks the budget by counts.
   * - 18
     - ``ridge-bias cells --corner tt_025C_0v40_nokit`` and a run with PDK_ROOT unset ended in a traceback, an unknown cell deleted the existing library, and a corner at 200 C was characterised.
     - medium
     - Each ends in one line naming the problem and a non-zero exit. A library is written to a file of its own and moved into place whole, and a run that keeps no cell leaves the old one. The cell study refuses a temperature outside -40 C to 100 C.
     - tests/test_bad_input.py.
   * - 19
     - Under ngspice the kit's ``mc`` section draws its process parameters (poly and active critical dimension) again for every device instance. Two identical nfet_01v8 at 0.65/0.15 um in one deck of seed 1002 carried 5.48 pA and 5.13 pA. That section's junction and LDD terms, ``GAUSS(0, 0.025, 1)``, never vary, because ngspice reads them as relative to a nominal of 0, and its die threshold and oxide terms are 0, with their spreads only in the commented statistics block of models_global.spice. A process sample was therefore no die, and the generator could not be seen sensing the cells' shift.
     - high
     - Each sample draws a die of its own in Python from every vary line of the kit's process statistics block, as the block defines gauss, lnorm and percent, and writes it into its copies of the parameter files under build/models/die, which every device of its deck shares. Random calls take ngspice's meanings (AGAUSS absolute, GAUSS relative to the parameter's nominal) and must agree with their vary lines. The die study judges eq. 11 and 12 with each sample's deciding threshold, and eq. 20 and 22 with the cells' devices and the generators' deciding thresholds as one normal vector, so the generator senses the cells' own shift. The die with the kit's mismatch gives the delay quantiles and is not judged.
     - tests/test_die.py (two identical devices of a die deck within 1e-9 and apart under ``tt_mm``, the ``nominal`` section against ``tt``, the drawn means and sigmas over the CI sample, and each garbled or unknown vary line or random call). tests/test_montecarlo.py (one stage against eq. 20 and 22 and a numerical integral, a path on a correlated die against 400,000 draws).
   * - 20
     - A sample deck with the paths and the arcs took 18 CPU-seconds, because every step of its transients evaluated the static generators, their load and the sweeps. Ten timed samples were as many as the CI budget held, and ten give a sampled sigma a standard error of 24%. At -15 C the windows came from the 0.40 V tables, and the paths at 0.30 V and 0.40 V did not cross inside them.
     - medium
     - The paths and the arcs run in circuits of their own in the same ngspice run, their wells sources set from the generators' operating point. The die decks load no random call, so a deck starts in a fifth of the time. CI times 50 die samples at 0.40 V and 25 C. Each point's windows come from its own typical decks, run again with longer windows where they don't cross, and a sample that does not cross runs again with its missed windows longer, each up to three rounds.
     - tests/test_montecarlo.py (the transients' circuits, their wells and their order). tests/test_montecarlo_built.py (seed 1000's path alone on its generators' own wells within 1% of the study's delay). The CI cost table in doc/characterisation.rst.
   * - 21
     - ``<`` and ``>`` redirect output in ngspice's control language, so ``let state = (v(pbb_n2) < 0.2)`` wrote a file and left the state undefined, and every sample took the slow branch of its transients without an error.
     - medium
     - The comparisons are ``lt`` and ``gt``.
     - tests/test_montecarlo.py refuses ``<`` or ``>`` in a sample deck's control lines other than its alter lines.
   * - 22
     - At 0.30 V, 50 C and 75 C, the NBB alone biased the wells; fa_1 flipped in up to 14 of 100 mismatch samples that no sizing ran.
     - high
     - The PBB's decision gates the NBB's buffer 1.
     - signoff/fbb_levels_grid.toml.

Review of the changed plan for the remaining steps
--------------------------------------------------

These cases were found by one reviewer reading the changed plan for the Monte Carlo, the side-state rule, the CI sample, the macro Liberty and the SG13G2 generator against the specification, and each was checked with short ngspice runs. The first was found by characterising fa_1, a21oi_2, mux2i_1 and o2bb2ai_1 and running signoff on them, and the third to the sixth by running the die Monte Carlo. The cases that concern the Monte Carlo and the SG13G2 generator are entered with those parts.

.. list-table::
   :header-rows: 1
   :widths: 4 40 7 24 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - 1
     - A unate arc with several side states kept the state that was slowest at its table centre. At tt_025C_1v80_zbb signoff found fa_1 B to COUT rising 9.0% fast at 347 ps and 1.303 fF (12.3% at 573.3 ps and 0.9015 fF, between points) against the state A=1, CIN=0, and mux2i_1 A0 to Y falling 10.3% fast at 28.33 ps and 9.585 fF (18.7% at 686.5 ps and 4.22 fF) against A1=0.
     - high
     - Every side state of an arc is simulated at every point, one copy of the cell a state in one deck, and a unate arc with several states is written as the pointwise slowest, each edge with that state's slew and energy. The refinement and the unseen-points gate work on that table.
     - tests/test_cells.py (the pointwise choice with crossing tables in either order, a state's point or quantity missing, a unate arc judged by its slowest table alone) and tests/test_liberty.py (one timing group without ``when``). ``signoff run signoff/ridge_run.toml`` on the nine cells written by ``ridge-bias cells`` with the cell code of commit f764041: SIGNOFF PASS, arcs 427 of 427, and ``signoff run signoff/ridge_run_low.toml`` at both 0.40 V corners: SIGNOFF PASS, arcs 852 of 852 (reports/nine_cells.md). At the four points above the written tables now lie -0.59%, -2.47%, -0.15% and -1.36% from the slowest state in the project's own arc decks.
   * - 2
     - Nine cells at tt_025C_1v80_zbb in CI came to about 2,600 CPU-seconds by counts, and the whole sample to about 5,600 against its budget of 4,200, before the side-state rule added some 900 more.
     - high
     - CI adds a21oi_2 and mux2i_1 at 1.8 V, and fa_1 and o2bb2ai_1 join the nine-cell libraries of ``make run``. The costs were measured again on the present decks, and each edge window now ends eight estimates past the ramps instead of fourteen, with the same time points up to its end. A transient is counted for each copy of a cell in a deck of several side states.
     - ``ridge-bias ci`` counts the sample against its budget. In a fresh build folder on the working tree that followed commit e6f136b the sample measured 3563 CPU-seconds, and the same decks counted 4972 at the costs recorded before. The clean run of ``bash .ci/run`` on commit f63d6a8 counted 3559 CPU-seconds against the budget of 4200 and measured 4080, in 1386 s on 8 cores (the cost table of doc/characterisation.rst). No run on two cores was made.
   * - 3
     - With a die drawn from the kit's process statistics, the NBB sink (pfet_01v8_lvt 1/8 um) moves by 48.9 mV of equivalent threshold against 17.9 mV for the cells' NMOS, because the kit's pfet_01v8_lvt die term has a std of 23 mV. The NBB's deciding threshold then spreads 53.8 mV, correlates with the cells' NMOS by 0.39 only, and applies the bias in 69% of the dies at 0.40 V and 25 C, where the typical generator applies it.
     - medium
     - None in the characteriser: the sink's device type is the generator's design (doc/generator.rst). The die study reports the deciding spread of each network beside its sensing device's, and eq. 12 takes it, so the mean bias stays within 0.02 V.
     - The die study's mean-bias table and threshold shifts in ``ridge-bias ci`` (reports/montecarlo.md).
   * - 4
     - With each stage's delay taken from typical decks whose two networks were forced the same way, the Monte Carlo of ``make run`` missed eq. 20 by up to 638% (the forward-biased path at -15 C and 0.50 V), where the PBB is applied in most dies and the NBB withdrawn. Given each die's own generator state and threshold shifts, single sampled delays still spread 10% to 31% about the stage model T e^(s/(m v_T)).
     - high
     - Each stage takes the typical delay of the joint state of both networks, from two more typical decks with one network forced on and the other off, because a stage's delay also follows its opposing device and the slew of its input. The worst mean error over that grid fell to 25.0%. The misses that remain stand on signoff/pending with their measured values.
     - tests/test_montecarlo.py (each joint state's delay from its own forced deck, a path on a correlated die against 400,000 draws). The stage model table of the die study (reports/montecarlo.md, reports/montecarlo_run.md).
   * - 5
     - With the paths in circuits of their own, the forward-biased path at -15 C and 0.80 V stopped on a timestep too small at an abstol of 1e-18 A, while its standing current is 2e-14 A.
     - medium
     - The timed circuits take an abstol of 1e-16 A.
     - The Monte Carlo of ``make run`` (``ridge-bias montecarlo``) at every point of the grid.
   * - 6
     - In a clean clone whose folder name held capitals, the first circuits loaded with ``circbyline`` could not find their include file, because ngspice folds the case of a ``circbyline`` line, its paths included.
     - high
     - Each timed circuit is written to a file under build/circuits named by the hash of its text and loaded with ``source``, which keeps the case.
     - tests/test_montecarlo.py (the circuits' paths keep their case, a file's name follows its text) and the clean run of ``bash .ci/run``.
   * - 7
     - At tt_n15C_0v30_zbb the slew ceiling capped the load index, and the load floor that sizes each window followed the capped axis, so the windows stood on the smallest loads alone. ``ridge-bias cells`` with the code of commit d187a92 left fa_1, mux2i_1, nand3_4, o2bb2ai_1, nand2_1 and xor2_1 out there, each with a rising output between 75% and 98% of its level at the window end at the fastest slew and 0.5 fF.
     - high
     - The load floor stays at a tenth of the kit's largest load, because the ceiling does not change the cell's own capacitance. A point whose output has not settled runs again in a deck of its own with four and then sixteen times the window after the ramp, with the same step, before its cell is left out, and the window itself now ends five estimates after the ramps.
     - tests/test_study.py (a late edge runs again and its cell is written; an edge that never settles runs the last window and is left out) and tests/test_cells.py (a stretched window keeps the lead and the step).
   * - 8
     - At tt_n15C_0v30_zbb and tt_n15C_0v80_zbb a21oi_2 was left out because the current it draws from VPWR with every input high (4.3e-19 A and -8.7e-19 A, 2^-60 A, whose sign changes with abstol) lay within a thousand times abstol, while the leakage that the library states for that state is 1.4e-15 W, most of it into VPB.
     - medium
     - The thousand-times check holds the leakage that the library states, from all four supplies. VPWR's share alone only comes off the switching energy, where 1e-18 W over a window is far below an edge's energy.
     - tests/test_cells.py (the leakage just either side of a thousand times abstol, through VPWR and through VPB, and a VPWR current of either sign below it beside a well current above).
   * - 9
     - A killed run once left ngspice writing into a worker folder that the next run had claimed, because the folder's lock died with the worker while its ngspice lived on.
     - high
     - One pool of workers lives as long as the run. ngspice inherits its folder's lock and is killed when its worker ends; a worker ends when the run does; SIGTERM stops the run as Ctrl-C does, and a stopped run ends its workers and their ngspice. Finished decks stay in the cache, which the next run reads.
     - tests/test_run.py (a run cut short by SIGTERM or SIGINT leaves no ngspice and the next run reads every finished deck from the cache; a run killed outright takes its ngspice with it).
   * - 10
     - At tt_n15C_0v80_zbb the largest step of a table transient is a 2000th of a window set by the slow rising edge and by the load floor of a tenth of the kit's largest load (103 fF for inv_8), while inv_8's falling output at a 1 ns input and 1.14 fF takes 0.2 ns: the window ran 878 ns with a 0.68 ns step, one to three time points fell between the slew thresholds, and the measured slew jumped between 0.17 and 0.39 ns along the slew index. ``ridge-bias cells`` with the code of commit d187a92 refined inv_8, nand2_1, xor2_1 and mux2i_1 to 25 points there and left them out. The same step made signoff's miss of inv_8 at tt_025C_0v30_zbb in the run of commit a1f5969: the table read 6.435 us of falling slew at 14.68 us and 0.946 fF, where a step forty times finer gives 6.002 us.
     - high
     - Each transient takes its window and step from its own output edge, built on the delay and slew that the slew floor measures for each state and edge at 0.5 fF, and the step also resolves the input ramp. An edge with fewer than ten time points between its slew thresholds runs again with a step four times finer, and the floor deck does the same. The side states of a non-unate arc go into one deck for each sense, because with both senses in one deck the step of the faster edge over the window of the slower one took 25,000 time points a transient for mux2i_1's select at tt_n15C_0v30_zbb. With the working tree that became commit b72959b signoff passed every arc of tt_025C_0v30_zbb (all nine cells) and tt_n15C_0v30_zbb (six cells, where the code of commit cb7c76f wrote three), and in ``make run`` on commit 6f8a61b every delay and slew of the 23 grid libraries (reports/grid.md).
     - tests/test_edge_resolution.py (six points of buf_2 and inv_8 within 1% of a step ten times finer), tests/test_cells.py and tests/test_study.py (windows and steps of each transient, a coarse edge run again with a finer step and written, an edge that is never resolved left out), and the signoff of the grid of ``make run``.
   * - 11
     - At tt_n15C_0v30_zbb the outputs of mux2i_1, o2bb2ai_1 and xor2_1 rise more slowly than the library's max_transition (the slew ceiling, 20.58 ms) at the least load when their input ramps at that slew (23.95, 23.35 and 20.86 ms). The Liberty writer can state no max_capacitance for such an output, raised an error and stopped the whole run.
     - high
     - Before a library is written, a cell whose output passes the library's max_transition at its least load is left out of it with that figure, and the library's max_transition follows the cells kept.
     - tests/test_liberty.py (a cell 0.1% past the max_transition at its least load left out in either order, one 0.1% within it kept).
   * - 12
     - ngspice 45 stopped a centre deck of o2bb2ai_1 at tt_n15C_0v80_zbb with "Timestep too small" at 0.432004 us, 6.3e-22 s short of the transient's stop time, and the cell was left out. The same deck with that stop time 0.23% later ran through.
     - medium
     - A deck that stops on a transient's last time point runs once more with every transient one step longer; a second such stop leaves the cell out.
     - tests/test_study.py (a table, centre and floor deck stopping once are run again and the cell written, twice and the cell left out) and tests/test_cells.py (the longer transients, and which errors count).
   * - 13
     - In a first ``make run`` on commit 3ec52f8, fa_1 was left out of tt_n15C_0v50_fbb because its SUM output for A falling (B=1, CIN=0) stood 3.8% of VDD from its DC level at the end of the slew floor's window. The floor deck had no longer window to run again with.
     - medium
     - A floor edge that has not settled runs the cell's floor deck again with a window four times longer, as the tables do.
     - tests/test_cells.py (a floor edge short of its level runs again with the longer window and the same step, and is measured).
   * - 14
     - Rows timed from an ideal input ramp miss the paths that they are played back into. Over the 200 die_mm samples of ``make run`` on commit 6f8a61b, the sum of the inv_8 rows' quantiles, scaled to each stage, put the inverter path's median 30% to 41% low and its 95% quantile 23% low, because on a die whose PMOS is slow the slow rising edge of one stage slows the falling stage that it drives, which an ideal ramp never does.
     - high
     - Every distribution arc is driven through two inv_8 stages, each loaded by three inv_8 input pins besides the next, and the die_mm block's paths are driven through the same two stages, so that a row's input moves with the die as a stage's input does.
     - tests/test_mcparts.py (the driver stages of an arc). The playback of ``ridge-bias ci``: the inverter path within 5.1% at its 5, 50 and 95% quantiles over 80 samples (reports/distribution.md).
   * - 15
     - The die-only sigma is not the shared part of a die_mm delay, because the generator's own mismatch also moves every cell's wells together. In ``ridge-bias ci`` inv_8 A to Y falling spreads 3.37 us over the die-only block and 3.20 us over the die_mm block, which would leave its independent part an imaginary number, and 43 of the 80 die_mm dies withdraw a bias at 0.40 V and 25 C.
     - medium
     - The independent part of each stage is the cells' own mismatch, the delay sigma over the mismatch block's timed samples (``tt_mm``, wells at the library's bias), written beside the die-only sigma.
     - tests/test_playback.py (the rule with no, half and whole own mismatch, in both stage orders). tests/test_distribution.py (the columns of both sigmas).
   * - 16
     - Played back from the rows, the adder's worst path (16 stages, 14 of them nand2_1 loaded by 1.94 fF or 5.55 fF) misses by up to 33.6% at its median over the 80 samples of ``ridge-bias ci``. Scaled from the rows at their 13 fF table centre, its nand2_1 stages at 1.94 fF come out 28% to 33% low at their median and those at 5.55 fF 14% to 20% high, so a stage's spread does not follow its nominal delay from one load to the other. The inverter path, whose stages sit near their rows' load, passes.
     - high
     - None that holds the bound. The rows of every stage of that path are left out of the model at every point, and the path stands in signoff/pending with its worst figure, which ``ridge-bias ci`` checks.
     - ``distribution:tt_025C_0v40_fbb:path_adder`` in signoff/pending. tests/test_cli.py (a miss that is not listed and a listed path that passes each fail).
   * - 17
     - With ``(* keep *)`` on the prefix wires of rtl/ks8.v, ABC keeps the wires but computes 17 of the 34 black-cell nets again from the adder's inputs on the CI sample's tt_025C_0v40_zbb library (g2[2] from a[1], a[2], b[1] and b[2], not from g1[2]), so OpenSTA would time a network other than the Kogge-Stone one.
     - high
     - Each black cell is a module under ``keep_hierarchy``, which ABC maps on its own, and the mapping flattens the design after ABC. The mapped netlist is checked for a black cell at spans 1, 2 and 4 of every bit before it is timed.
     - tests/test_proof.py (the kept network passes, the adder mapped without its hierarchy fails, and a level whose net is that of the level below fails).
   * - 18
     - At the cell decks' abstol of 1e-21 A, ngspice stops the whole mapped adder at its first time step ("Timestep too small; initial timepoint: trouble with node vcarry_in#branch", tt_025C_0v40_zbb).
     - medium
     - The proof's deck reads voltages alone and takes abstol = 1e-15 A. A step twice as coarse (a tenth of the fastest slew on the path, not a twentieth) and windows of twice OpenSTA's delay of each edge's own path, not three times the longer one, moved its two path delays by 0.003% and 0.10% at tt_025C_0v40_zbb and cut its cost to 55 CPU-seconds.
     - The proof of ``ridge-bias ci`` (reports/proof.md), and tests/test_proof_built.py, where an ngspice measure on the same deck gives the path delays within 1%.
   * - 19
     - Timed from the unconditional tables, which for xor2_1 are the slowest of its side states, the adder's rising path at tt_025C_0v40_zbb takes 577.3 us in OpenSTA against 564.3 us at transistor level, where the state that the path holds gives 564.7 us.
     - medium
     - The path is timed with its side inputs set by case analysis and the default arcs of non-unate pins disabled, so that only the ``when`` tables that hold stay, and the bound is held on that figure. The unconditional figure is reported beside it.
     - The proof's report, which gives both figures for every point.
   * - 20
     - sg13_lv_nmos takes SI units: a deck written in sky130's um, w=1 l=0.13, simulates a device a metre wide (-2.40 mA at VGS = 0.2 V where w=1u l=0.13u carries 2.52 nA), with no error or warning.
     - high
     - The kit is a parameter of the renderer, which writes each kit's own units and refuses an SG13G2 size outside the kit's limits, and a partial set of junction parameters, which the device subcircuits would take as 0.
     - tests/test_generator_sg13g2.py (the SG13G2 deck against a deck in metres written into the test, w=1 refused) and tests/test_generator.py (sky130's decks unchanged).
   * - 21
     - The PSP devices take no gmin, so sky130's check at a tenfold smaller gmin proves nothing for SG13G2. With 1e-12 S shunts on N1 and N2 at 0.40 V and -15 C, PBB V_N2 moves 7.95 mV and NBB V_N2 16.93 mV, against 1% of VDD, because about a picoampere holds N2 there.
     - medium
     - The SG13G2 study solves a shunted copy at -15 C and signoff/fbb_gen_sg13g2.toml holds each move to 4 mV. The four rows that fail stand in signoff/pending with their figures. No sizing has yet been found that holds N2 against the shunt.
     - ``fbb_gen_sg13g2:spec:*_shunt*`` in signoff/pending; tests/test_kit_study.py (the figures written, a deck that cannot run failing).
   * - 22
     - Loading ``mos_tt_stat`` and then ``mos_tt_mismatch`` in one deck silently gives plain tt, with ngspice warning that the subcircuits are redefined.
     - high
     - The runner fails every deck whose log holds a redefinition, and the sink study loads one statistical section a deck.
     - tests/test_generator_sg13g2.py (a log with the warning fails) and tests/test_sinks.py.
   * - 23
     - Every candidate PBB sink of SG13G2 either spreads from die to die about three times as far as the sensing PMOS (sg13_lv_nmos, 0.51 to 0.55 against 0.168 in log10 over 50 dies) or carries under ten times its junction at -15 C (sg13_hv_nmos), so the PBB transition follows the NMOS die.
     - medium
     - None yet. The report says that the SG13G2 PBB tracks the NMOS die, and eq. 11 must carry the sink's spread in the release's second part.
     - ``todo:release:sg13g2-nbb-sink`` and ``todo:release:sg13g2-devices`` in signoff/pending; the sink table of reports/generator_sg13g2.md.
