Body-bias generator
===================

The macro holds two generators of the forward body bias paper (section 2.1, Fig. 1), one for the PMOS wells (PBB) and one for the NMOS wells (NBB). Each has a two-transistor reference, a sensing stage and a buffer of two inverters. The subcircuits are in decks/generator.sp, and ridgebias/generator.py renders them with the sizes below, sweeps them and writes the report build/report/generator.md.

Circuit
-------

In the PBB generator the reference is the diode-connected M_A1 from VDD to N1 and M_B1 from N1 to ground with its gate at VDD and its n-well at ground. The sensing PMOS M_A2, the cells' own pfet_01v8_hvt at 1/0.15 um, conducts from VDD to N2 with its gate at N1, against the long NMOS sink M_B2. A weak M_A2 (low supply, low temperature, slow PMOS) leaves N2 low, and the buffer then pulls the PMOS wells to ground. The NBB generator is the mirror image, with the cells' own nfet_01v8 at 0.65/0.15 um sensing and a long low-threshold PMOS sink, and its buffer pulls the NMOS wells to VDD. The NBB's buffer 1 is a NAND of its N2 and the PBB's buffer-1 output ON, which is high while the PBB applies its bias, so the NBB applies its bias only while the PBB applies its own. The paper's generators withdraw the bias at high temperature because the sensing device gains faster with temperature than the sink. The PBB does (its transition falls by more than 300 mV from -15 C to 75 C), but no sink of the kit does so for the NBB (below), whose transition stays near 0.45 V at every temperature. The generator is characterised at tt alone. On a die whose NMOS are slow the NBB's second stage withdraws its bias at a lower supply than at tt, on one whose NMOS are fast it holds it to a higher one, and on one whose NMOS are slow and PMOS fast it holds it at every supply up to 0.80 V, where the gate passes it only while the PBB applies its own. The gate thus also withholds the NMOS bias on a die whose PMOS are fast enough for the PBB to withdraw, whatever its NMOS: over the 200 dies of the CI Monte Carlo at 0.40 V and 25 C the PBB applies its bias on 70.5% of them and the gated NBB on 49.0% (reports/montecarlo.md). The NMOS M_B1 of the NBB reference has its p-well at VDD, so it sits in a deep n-well of its own.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - VPWR
     - supply
     - VDD, 0.30 V to 0.80 V
   * - VGND
     - ground
     -
   * - VBSP
     - output
     - the PMOS well voltage; V_BSP = VDD - V(VBSP)
   * - VBSN
     - output
     - the NMOS well voltage; V_BSN = V(VBSN)

Both figures read VDD when the forward bias is fully applied and 0 when it is withdrawn. A network counts as biased when its figure is at least 10% of VDD.

Sizes
-----

Every device is a sky130_fd_pr device of the kit's combined models, section ``tt``, and carries the junction area and perimeter of its width (ad = as = 0.26 W, pd = ps = 2 (W + 0.26), in um). The 0.26 um is the diffusion that the kit's hd layouts draw beyond the gate at an unshared end. Magic's extraction of sky130_fd_sc_hd__inv_8 from the kit's layout gives its end devices as = 0.26 um2 and ps = 2.52 um at W = 1 um. The deck renderer refuses a transistor drawn without ad, as, pd and ps, because BSIM4 then takes a fixed saturation current of 1e-14 A for each junction at every size and temperature.

.. list-table::
   :header-rows: 1

   * - Device
     - Type
     - W/L (um)
     - Multiplier
     - Set by
   * - M_A1
     - pfet_01v8 (NBB: nfet_01v8)
     - 1/0.15
     - 2 (PBB), 32 (NBB)
     - eq. 3. M_A1 and M_B1 are the same device, so V_N1 does not depend on their threshold. The multiplier mul_A is the one whose V_N2 = VDD/2 crossing lies nearest 0.45 V at 25 C in a DC sweep of 128 candidates side by side.
   * - M_B1
     - pfet_01v8 (NBB: nfet_01v8)
     - 1/0.15
     - 1
     - eq. 2, forward-biased by its own source voltage
   * - M_A2
     - pfet_01v8_hvt (NBB: nfet_01v8)
     - 1/0.15 (NBB: 0.65/0.15)
     - 1
     - the cells' own devices, so that the sensed threshold is theirs
   * - M_B2
     - nfet_01v8 (NBB: pfet_01v8_lvt)
     - 0.42/20 (NBB: 1/8)
     - 1
     - eq. 9 and 10. One long device. Length does not shrink the kit's die-to-die threshold spread, and the NBB sink's is larger than that of the sensing NMOS. In an operating point of the two devices alone at 25 C, VDS = 0.225 V and the sensing device's gate at 0.1175 V, the sink carries 0.083, 11.5 and 59 times its tt current on the kit's ss, ff and fs sections, against 0.31, 4.2 and 0.11 times for the sensing NMOS, so the NBB transition follows the PMOS die more than the NMOS die.
   * - buffer 1
     - nfet_01v8 0.42/4, pfet_01v8 1/0.25
     -
     - 1 on the NMOS, 8 on the PMOS
     - eq. 4. The PMOS multiplier among powers of two whose switching point lies nearest VDD/2 at 0.45 V and 25 C.
   * - NBB buffer 1 gate
     - nfet_01v8 0.42/4 in series with buffer 1's NMOS, pfet_01v8 1/0.25 beside its PMOS
     -
     - 1 on the NMOS, 64 on the PMOS
     - makes the NBB's buffer 1 a NAND of N2 and the PBB's buffer-1 output. Against its one NMOS the gate's PMOS outweighs the ratio of the PBB's buffer 2 (eight PMOS a NMOS) eight times, so on the PBB's buffer-1 output the gate switches above that buffer 2: as that output falls, the NBB withdraws before the PBB does, and as it rises the PBB applies its bias first. The study fails when the gate does not switch above buffer 2 at 0.30 V and 0.45 V at every temperature of its sweep, and reports where buffer 1 switches on N2 with its NMOS stacked.
   * - buffer 2
     - buffer 1 repeated
     -
     - 64 (PBB and NBB)
     - the loaded levels, below

The sink's channel must carry more than its own drain junction at the transition, or the junction sets the transition and eq. 10 no longer holds. A sweep of candidate sinks at VGS = 0 and VDS = 0.225 V gave the following currents.

.. list-table::
   :header-rows: 1

   * - Device
     - Channel over drain junction at -15 / 25 / 75 C
   * - nfet_01v8 0.42/1
     - 1600 / 129 / 10.9
   * - nfet_01v8 0.42/20
     - 392 / 24.7 / 2.4
   * - pfet_01v8 1/0.35
     - 1.2 / 1.1 / 1.1
   * - pfet_01v8 1/4
     - 1.05 / 1.0 / 1.0
   * - pfet_01v8_lvt 1/8
     - above 1000 at every temperature (1/4: 76500 / 9560 / 1000)

The kit's pfet_01v8 conducts no more than its own drain junction at VGS = 0 at any length from 0.35 um, so no multiplier of it can make a PMOS sink. The NBB sink is therefore the kit's low-threshold pfet_01v8_lvt, long enough that one device places the transition with the reference multiplier. The PBB sink keeps the long nfet_01v8, whose channel carries 25 times its junction at 25 C. The reference multiplier mul_A moves the transition by about 24 mV per doubling against about 45 mV for each added sink device, so it is the finer of the two, and the NBB multiplier of 32 gives steps of about 1 mV. The sweep at 25 C places the PBB transition at 0.448 V (neighbours 0.417 V and 0.466 V) and the NBB transition at 0.450 V (0.449 V and 0.451 V).

Operation over supply and temperature
-------------------------------------

The sweep runs VDD from 0.30 V to 0.80 V in 10 mV steps, one deck a temperature, at -15, 5, 25, 50 and 75 C (CI runs -15, 25 and 75 C). At 25 C both generators apply the bias below 0.45 V and withdraw it above. Cold weakens the PMOS sensing device far more than the reference moves, so the PBB holds its bias up to 0.62 V at -15 C and 0.54 V at 5 C, withdraws it above 0.29 V at 50 C, and at 75 C has withdrawn at every supply of the sweep. Its V_N2 stays above VDD/2 down to 0.10 V, but at the lowest supplies the buffer no longer holds V_BSP near 0, and the output is biased there. The NBB's V_N2 transition hardly moves with temperature (442.8 mV at -15 C to 452.5 mV at 75 C), because its sink, a low-threshold PMOS, gains with temperature nearly as fast as the sensing NMOS. Its buffer 1 passes that decision only while the PBB applies its bias, so V_BSN withdraws with V_BSP: at 50 C and 75 C neither network is biased at any supply of the sweep. The transition supply of each generator and output at each temperature is in the report.

The reference sits further from eq. 3 than the paper's argument assumes, because M_B1's source junction is forward-biased by its own well. In the PBB reference the source of M_B1 (at V_N1, 0.32 V at a supply of 0.40 V) sits above its n-well at ground, and in the NBB reference the source (at V_N1, 0.08 V to 0.12 V) sits below its p-well at VDD. Eq. 3 with the fitted slope factor, gamma and eta gives 0.342 V and 0.011 V at 0.40 V and 25 C, against 0.324 V and 0.098 V simulated (reports/devices.md). With M_B1's source junction shrunk to 1e-6 um2 in a trial deck, the simulated values moved to 0.328 V and 0.028 V at 25 C (0.326 V and 0.033 V at -15 C), so the junction accounts for most of the difference in the NBB reference.

The sky130 models are used only between -40 C and 100 C, the extremes of the kit's own hd Liberty corners, and the study refuses a temperature outside that range.

Every deck that holds a generator sets ``gmin=1e-18``, because the sink carries femtoamperes at -15 C and the default of 1e-12 S would swamp it. The deck renderer refuses a generator deck without that option. At 0.40 V and 25 C the loaded generator is solved again with ``gmin=1e-19``, and the study fails when any node moves by more than 1% of VDD. The same point is also solved as a single operating point, loaded and unloaded, and must agree with the sweep within 1 mV on every node and 1% on the supply current.

The wells as a load
-------------------

Under forward bias the source and drain junctions of every cell conduct, so the buffer can't hold the rail. The generator decks are therefore loaded with the wells of rtl/ks8.v, an 8-bit Kogge-Stone adder that Yosys maps onto inv_8, nand3_4, buf_2, nand2_1 and xor2_1 of the tt_025C_1v80_zbb library. The library's other cells are withheld from ABC (``-dont_use``), so that the load, and with it the bias of every fbb library, does not move as cells join the library. Every cell of the mapped netlist is instantiated from the project's extraction of the kit's layouts (doc/characterisation.rst), with its junctions and wiring capacitance, its VPB on VBSP and its VNB on VBSN, and the adder's inputs are held at a = 0x5a, b = 0x33 and carry_in = 0. The mapping removes the ``keep_hierarchy`` of the adder's black cells, which the proof needs (doc/proof.rst), so ABC rebuilds the prefix network as a ripple chain of nand2_1 and xor2_1, and the load is 25 nand2_1, 15 xor2_1, 4 inv_8 and 2 nand3_4. The proof's adder, which keeps its black cells, holds 118 cells on the CI sample's four cells at tt_025C_0v40_fbb, and the output stage has not been sized for it (``todo:generator:proof-load``). With that adder and its junction between the wells on the outputs, at 0.40 V and 25 C, the generator gives VPB 0.024 V and VNB 0.384 V against the fbb library's 0.011 V and 0.393 V, and the proof's path a[4] to sum[7] runs 9.0% (rise start) and 8.5% (fall start) slower than with its wells at the library's bias, inside the specification's 10% there (the proof's deck of ``ridge-bias --jobs 8 ci`` on the working tree that followed commit ccc13bd, run again with the macro and the junction in place of its well sources). No check holds that figure, and it was not taken at the other fbb points. The fbb libraries hold only for a design whose wells load the generator no more than the 46-cell ripple adder. The bias of every fbb library is the loaded output at that library's supply and temperature.

The study also reports the current that each library cell draws from each well against the forward bias, averaged over its input vectors, from a DC sweep of each well alone (decks/cell_wells.sp).

The extracted cells' stack nodes are held only by the femtoamperes of their junctions when cold, so at the generator's gmin of 1e-18 S they float, and every point of the loaded sweep at -15 C fell back to a pseudo-transient of about a minute. The load's copy of the cells (build/extract/cells_shunted.spice) therefore has 1e-15 S from every net inside a cell to its VGND, the gmin at which the cell study runs the same cells. The -15 C sweep then takes 13 s, and at 25 C the loaded outputs at 0.30 V and 0.40 V are the same to 0.1 mV with and without the shunts.

Buffer 2 sets how far the loaded wells are pulled. Full forward bias can break output levels, so buffer 2 is sized by the level scan and by the levels under mismatch below. Starting from one copy of buffer 1, the PBB and the NBB multipliers are doubled in turn, up to 64 copies, while at every biased library supply at -15, 5, 25, 50 and 75 C every library cell keeps each output within 10% of its rail at the loaded bias and no sample of the search's own 20 of the kit's mismatch (seeds 1 to 20, which the levels row below does not run) computes wrong under it. ``ridge-bias generator --size`` runs that search. ``ridge-bias --jobs 6 generator --size`` on the working tree that followed commit de42130, with the NBB gated by eight NMOS and one PMOS, grew both to 64 copies, the most the search tries, in 30 minutes (2117 CPU-s of generator decks and 4305 of levels decks). It has not run again with today's gate (one NMOS, 64 PMOS), which moves the loaded wells at the grid's points by 1 mV at most (V_BSN 0.295 V to 0.294 V at 0.30 V and 25 C, every other point the same to 1 mV, in ``ridge-bias --jobs 8 generator`` on the two trees). At 0.40 V and 25 C the loaded generator gives V_BSP = 0.389 V and V_BSN = 0.393 V against 0.400 V each unloaded, with the junction between the wells below in the load, and at 0.30 V and -15 C V_BSN = 0.298 V. With the kit's plain netlist, whose junctions all carry BSIM4's default of 1e-14 A, the typical level scan alone had stopped the search at 8 and 4 copies.

The junction between the wells is part of the load. Magic extracts the n-well to p-well boundary of a cell as a capacitance only, so the junction is drawn as the kit's diode for a p-well over its deep n-well (sky130_fd_pr__model__parasitic__diode_pw2dn), from VNB to VPB, with the current parameters of its model card read at run time (js = 1.4693e-17 A/um2, jsw = 7.41e-18 A/um, n = 1.0791, eg = 1.17 eV with gap1 and gap2, xti = 3, tref = 30 C). Its area is the adder's 112 um of cells times the 1.305 um of p-well below the n-well edge of the hd layouts (146 um2), and its perimeter that of one row (227 um). The card's series resistance of 9e-10 ohm is left out. It leaves a drop below double precision beside 0.4 V, so a source in series with the kit's own device reads 0 A while the device carries 2.57 nA, which is why the diode was once thought to conduct nothing. The model's current is also computed in closed form from the card, with its area in um2 and perimeter in um as ngspice reads them: 2.575 nA at 146 um2, 112 um, 0.4 V and 25 C against 2.571 nA in ngspice (tests/test_wells.py).

Level scan
----------

At every loaded fbb point where a generator applies its bias, each library cell is solved at every input vector with its wells at the loaded values, and a cell whose output misses a rail by more than 10% of VDD is left out of that fbb library and listed with its level. The logic of each vector comes from the cell at 1.80 V with its wells at the rails. The scan starts with the inputs at the rails and is repeated with the inputs at the lowest logic-1 and the highest logic-0 level that the remaining cells output, because a cell in a design is driven by other cells. It ends when those levels move by at most 1 mV, and fails after five rounds. A point where both generators withdraw the bias has no fbb library, because it equals the zbb library. In the full study (reports/generator.md) every library cell keeps its levels at every biased point of the library grid, -15 C and 0.30 V included, where the loaded wells sit at VPB 0.000 V and VNB 0.285 V. With the kit's plain netlist, whose every junction carried 1e-14 A, the same scan had left out all nine cells there.

Levels under mismatch
---------------------

The level scan holds the cells at their typical devices. A row of the macro's specification also holds each library cell under its own mismatch, because a cell whose typical level keeps a margin of a few per cent of VDD can compute wrong on ordinary silicon. At every biased point, samples of the kit's ``tt_mm`` section are drawn, one deck a sample (ridgebias/mismatch_levels.py, decks/cell_mismatch.sp). A deck holds every library cell once, with its inputs driven at the rails and its outputs unloaded, and solves each vector three times: at 1.80 V with the wells at the rails, which gives the vector's logic, then at the point's supply with the wells at the rails and at the generator's wells. A flip is an output that the bias puts on the wrong side of VDD/2 in a sample that keeps it right with its wells at the rails. Every sample of every cell must have none.

The row runs seeds 21 to 120, and the search for buffer 2 above runs seeds 1 to 20, so the row's samples are not those that sized the output stage. It runs each point twice: with the wells at the outputs of the macro loaded by the adder, and at those of the macro unloaded (the point's name with ``_unloaded``), which stands for the lightest design, a single cell, whose well current does not pull the outputs from the rails. signoff judges the row through ``ridge-bias bench-levels``, which takes signoff's header with its own mismatch and seed; signoff numbers its samples from 1, so its rows run seeds 1 to 120. signoff/fbb_levels.toml, which ``ridge-bias ci`` writes, runs it at tt_025C_0v40_fbb, loaded and unloaded. signoff/fbb_levels_grid.toml, which the full study writes, runs it at every biased point of the sweep at all five temperatures, loaded and unloaded, and ``make run`` runs it. The full study also runs the row on its own decks and reports it.

In ``ridge-bias --jobs 8 generator`` on the working tree that followed commit ccc13bd, with today's gate, one sample of one cell flips at one point: seed 96 computes fa_1 wrong at 0.30 V and -15 C, both loaded (V_BSN 0.298 V, SUM at 0.0 mV for A=1, B=0, CIN=0, where 1 is due) and unloaded (COUT at 184.6 mV for the same vector). There both networks apply their bias. With VPB at 0 the sample computes right up to VNB = 0.270 V and flips from 0.2748 V, while nbb_switched_on holds the unloaded V_BSN at 90% of VDD, 0.270 V, or more there (operating points of fa_1 alone at VNB 0.200, 0.250, 0.2664, 0.270, 0.2748, 0.280 and 0.300 V in seeds 1 to 120, on the working tree that followed commit de42130; the cell decks hold no generator); no other of those samples flips at any of those wells. ``signoff run signoff/fbb_levels_grid.toml`` on the build of that run, seeds 1 to 120 at its 18 corners (2160 runs, 956 s on eight cores), failed fa_1_flips at sample 96 of tt_n15C_0v30_fbb and tt_n15C_0v30_fbb_unloaded alone, and it stands in signoff/pending as ``fbb_levels_grid:spec:fa_1_flips``. At every other biased point no sample of any cell flips, loaded or unloaded. The worst output under bias elsewhere is mux2i_1's at 0.30 V and 25 C unloaded, 12.4% of VDD from its rail in seed 118, and at the rails no output misses by more than 5.4% (mux2i_1 at 0.30 V and -15 C). tests/test_mismatch_levels_built.py settles sample 2 at tt_025C_0v40_fbb again with a 200 s transient from rest, and the transient's outputs must lie within 1% of VDD of the operating point's. A 200 s transient from rest of seed 96 at 0.30 V and -15 C, VPB 0 and VNB 0.285 V, on that tree, left SUM at 0.0 mV as the operating point did.

Settling
--------

The settling transients are loaded by the adder's wells and run at -15, 25 and 75 C. A power-up ramps the supply from 0 V to 0.30, 0.50 or 0.80 V in 1 us with every node starting at 0 V, and a step ramps it from 0.30 V to 0.80 V or back in 1 us, starting from the operating point at the first supply. Each transient lasts 40 s with a time step of at most 10 ms. An output has settled at the time after which V_BSP or V_BSN stays within 10 mV of its loaded DC level at the final supply, taken from the loaded sweep. A run that is still outside that band at the end of its window is given no time. The report lists it with its last value, and the study goes on.

.. list-table::
   :header-rows: 1

   * - Run
     - Where
     - Slowest output (s)
   * - power-up to 0.30 V
     - -15 C
     - 2.2 (V_BSN; V_BSP 1.99)
   * - power-up to 0.50 V
     - -15 C
     - 1.85 (V_BSP)
   * - power-up to 0.80 V
     - -15 C
     - 0.00023 (V_BSP)
   * - step from 0.30 V to 0.80 V
     - -15 C
     - 0.057 (V_BSP)
   * - step from 0.80 V to 0.30 V
     - -15 C
     - 6.52 (V_BSN; V_BSP 6.32)

The table gives the coldest point, where every run is slowest. After the step down the withdrawn PBB must apply its bias again, and its N2 falls only as fast as the femtoamperes of the long sink discharge the gate of buffer 1. The NBB, whose gate switches above the PBB's buffer 2, applies its bias 0.2 s after the PBB. After the step up the bias is withdrawn within 57 ms, during which the wells stay forward-biased at the higher supply. Every one of the fifteen runs settled within its window in ``ridge-bias --jobs 8 generator`` on the working tree that followed commit ccc13bd, with today's gate, and reports/generator.md holds each time. When that command first ran them, on the working tree that followed commit 01c571b, a transient took 9.2 to 15.6 CPU-seconds, 166 in all. CI runs the power-up to 0.30 V at the three temperatures and both steps at -15 C, and ``make run`` and ``ridge-bias generator`` run all fifteen.

Macro library
-------------

build/lib/ridge_fbb_gen__POINT.lib describes the macro at one operating point, named as the kit names its corners (tt_025C_0v40, for example). ``ridge-bias generator`` and ``ridge-bias all`` write it at each of the fifteen points of the library grid from the generator study of the same run, and ``ridge-bias ci`` writes it at tt_025C_0v40. The header takes the units and thresholds of the kit's hd Liberty and the operating conditions of the point. The one cell, ridge_fbb_gen, is ``dont_use``, ``dont_touch`` and ``is_macro_cell``, and has no signal pin.

.. list-table::
   :header-rows: 1

   * - pg_pin
     - pg_type
     - direction
     - voltage_map
   * - VPWR
     - primary_power
     -
     - VDD
   * - VGND
     - primary_ground
     -
     - 0
   * - VBSP
     - nwell
     - output
     - the loaded PBB output, which is the VPB of the biased cells
   * - VBSN
     - pwell
     - output
     - the loaded NBB output, which is the VNB of the biased cells

The voltage_map of VBSP and VBSN holds the loaded outputs to 1 mV, as the fbb library of the same point takes them. Where the generator withdraws a bias, the output lies within 0.5 mV of its rail at every point of the grid, so it reads VDD on VBSP or 0 on VBSN, and the file and the report name each withdrawn output.

The leakage is the current into the macro's VPWR at rest, with the adder's wells on its outputs as the generator study loads them, times VDD. The study's loaded sweeps meter that current apart from the load's, through zero-volt sources in series with the macro's VPWR, VBSP and VBSN. The current that VBSN delivers into the p-wells comes from VPWR and is part of the leakage. The current that the n-wells return through VBSP flows to VGND, part of it from the p-wells through the junction between the wells, and is not drawn from VPWR. The report gives it beside the leakage, with the load's own supply current. At 0.40 V and 25 C (reports/generator.md) the macro draws 14.13 nA (5.65 nW), of which 14.09 nA goes into the p-wells, while the n-wells return 16.61 nA and the load draws 14.99 nA from its own supply. Unloaded, the macro draws 0.038 nA there.

The macro has no layout, so its area is the sum over its transistors of W (L + 2 x 0.26 um) times the multiplier, the gate and both diffusions as the netlist's junction areas draw them, which is 1141 um2 (1141.134 in the library). Wells, the deep n-well of the NBB reference, spacing and wiring are not counted, and the file says so.

Every run of the generator study reads the written library at tt_025C_0v40 back and compares it with an operating point of the macro netlist alone (build/generator/ridge_fbb_gen.sp) with the same load (build/generator/ridge_fbb_load.sp), at the supply and temperature of that point. Each voltage_map must agree within 1 mV and the leakage within 2%, so a factor of 2 or VBSP and VBSN swapped (0.35 V apart there) fails the run. In ``ridge-bias --jobs 8 generator`` on the working tree that followed commit ccc13bd, with today's gate, the library differed by -0.22 mV on VBSP, +0.22 mV on VBSN and less than 0.001% on leakage.

sta/macro_leakage.tcl reads a cell library and the macro library of one point, links a netlist that holds the macro beside a mapped design, and reports leakage power, with the paths in the environment (RIDGE_CELL_LIB, RIDGE_MACRO_LIB, RIDGE_NETLISTS and RIDGE_TOP). After ``ridge-bias ci`` the built tests run it on tt_025C_0v40_fbb with rtl/cmp4.v as Yosys maps it, and sta/cmp4_fbb.v, which places the macro beside it. They fail on any warning or error from OpenSTA, and when the macro's leakage in its report differs from the library. OpenSTA counts the macro in the Macro group of report_power and lists VBSP and VBSN as bias pins.

signoff/fbb_gen.toml names the library at tt_025C_0v40, so that signoff's liberty check reads it there. signoff/fbb_gen_grid.toml, which the generator study writes from its points, names it at all fifteen and holds signoff's loaded bench to each point's voltage_map within 10 mV, and ``make run`` runs it. On the libraries of ``ridge-bias --jobs 8 generator`` on the working tree that followed commit ccc13bd, with today's gate, it ended in SIGNOFF PASS, with every bench output within 0.50 mV of its voltage_map, which is rounded to 1 mV.

Sign-off
--------

signoff/fbb_gen.toml judges the macro as a cell with no logic, through two benches at each of its corners. ``ridge-bias bench-generator`` solves the unloaded macro at the corner that signoff sets, reads the raw file with the project's own reader and prints V_N1, V_N2, V_BSP and V_BSN of both generators, the two shares of VDD and the well voltages VPB and VNB. ``ridge-bias bench-generator --loaded`` does the same with the wells of the mapped adder on VBSP and VBSN (build/generator/ridge_fbb_load.sp, written by the generator study), which is the macro that every fbb library sees. The macro's specification is a row each for where it must apply and where it must withdraw each bias, unloaded and loaded, and a row each for the loaded well voltages at the one fbb library that CI writes.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Corners
   * - pbb_switched_on, nbb_switched_on
     - unloaded V_BSP (V_BSN) at least 90% of VDD, a switching check
     - below the transition of each network, the NBB's where the PBB applies its bias
   * - pbb_switched_off, nbb_switched_off
     - unloaded V_BSP (V_BSN) at most 10% of VDD, a switching check
     - above the transition of each network, and the NBB's at 75 C, where the PBB has withdrawn
   * - pbb_loaded_applied, nbb_loaded_applied
     - loaded V_BSP (V_BSN) at least 10% of VDD, the share at which a network counts as biased
     - the library supplies below the transition, the NBB's where the PBB applies its bias
   * - pbb_loaded_withdrawn, nbb_loaded_withdrawn
     - loaded V_BSP (V_BSN) at most 10% of VDD
     - the library supplies above the transition, and the NBB's at 75 C
   * - loaded_vpb_library, loaded_vnb_library
     - loaded VPB and VNB within 10 mV of the wells of tt_025C_0v40_fbb in signoff/ridge_low.toml
     - tt_025C_0v40

The unloaded outputs swing to the rail, while the loaded ones stop where the buffer's current meets the wells' (0.389 V of V_BSP and 0.393 V of V_BSN at 0.40 V and 25 C), so only the loaded rows hold the bias that the fbb libraries use.

The planted fault tests/faults/vbsn_read_as_vbsp.patch makes the raw reader return V_BSP for V_BSN. At 0.60 V and -15 C the PBB applies its bias while the NBB has withdrawn, so the fault fails nbb_switched_off there. The reader's comparison with spicelib (tests/test_raw.py) reads a sweep of the same generator at -15 C from 0.46 V to 0.60 V, tests/cases/raw_generator.raw, whose V_BSP and V_BSN differ at every point.

The fbb library of the CI sample, tt_025C_0v40_fbb, is judged in signoff/ridge_low.toml with VPB and VNB from corner parameters. ``ridge-bias ci`` fails when those parameters differ from the loaded output by more than 0.5 mV, so the library and signoff always simulate the same wells.

SG13G2 generator
----------------

The same two generators are built from the IHP SG13G2 kit's low-voltage devices, sg13_lv_pmos and sg13_lv_nmos (decks/generator_sg13g2.sp), and ``ridge-bias generator --kit sg13g2`` runs the study on them. The kit is a parameter of the study and of the deck renderer (ridgebias/kits.py), not a copy of the sky130 code, and tests/test_generator.py holds sky130's decks to digests of their texts. The SG13G2 NBB's buffer 1 stays an inverter: its subcircuit takes the PBB's buffer-1 output as a port and leaves it unused, because the gate answers sky130's levels under mismatch, which the SG13G2 study does not run. The kits differ in the following ways.

.. list-table::
   :header-rows: 1

   * - Item
     - sky130
     - SG13G2
   * - models
     - libs.tech/combined/continuous, section ``tt``
     - libs.tech/ngspice/models/cornerMOSlv.lib, section ``mos_tt``, with the compiled PSP models that the kit's own .spiceinit names, loaded by ``pre_osdi`` at the head of each deck's control section
   * - geometry
     - um, under the models' own scale
     - metres; ``w=1 l=0.13`` is a device a metre wide with no error or warning, so the renderer refuses a size outside the kit's limits
   * - junctions
     - ad, as, pd and ps drawn on every device
     - none given, because the device subcircuits compute them; a partial set is refused
   * - small-current check
     - the loaded generator at 0.40 V and 25 C solved again at gmin = 1e-19 S, every node within 1% of VDD of its value at 1e-18 S
     - the PSP devices take no gmin, so N1 and N2 of both networks are shunted by 1e-12 S at -15 C instead

The sizes follow sky130's rules (reports/generator_sg13g2.md). The sensing devices are fingers of sg13g2_inv_8, sg13_lv_pmos at 1.12/0.13 um and sg13_lv_nmos at 0.74/0.13 um. The sink search tries one device at sky130's width from the kit's longest length down, then at the kit's widest finger. The PBB sink is sg13_lv_nmos at 0.42/10 um with mul_A = 15, which places the transition at 0.4475 V at 25 C. No sg13_lv_pmos 1 um wide places the NBB transition at any length from 1 to 10 um, so the NBB sink is sg13_lv_pmos at 10/3 um with mul_A = 75 (0.4498 V). Buffer 1 takes 8 PMOS copies.

The sink rule is extended by the die spread (ridgebias/sinks.py). A sink must carry at least ten times its own drain junction at VGS = 0 at -15, 25 and 75 C, and the standard deviation of log10 of its current over 50 dies of ``mos_tt_stat`` (a deck a die, seeds 1000 to 1049) must be at most half that of the sensing device, because the transition follows whichever of the two moves more. Every sg13_lv_nmos spreads 0.51 to 0.55 against 0.168 for the sensing PMOS, and sg13_hv_nmos carries under ten times its junction at -15 C, so no PBB sink passes and the SG13G2 PBB tracks the NMOS die. The NBB sink spreads 0.182 against a limit of 0.262 but carries only 8.82 times its junction at 75 C. sg13_lv_pmos at 1/1 um passes both rules but places no transition. Both stand in signoff/pending (``todo:release:sg13g2-nbb-sink``).

The kit's standard cells tie every bulk to VDD or VSS and have no well pins, so no library of biased SG13G2 cells is written. The generator is loaded by rtl/ks8.v mapped by Yosys onto the kit's own sg13g2_stdcell Liberty with its hierarchy removed (40 cells), in a netlist that ridgebias/sg13g2_cells.py writes from the kit's own with every PMOS bulk moved to a VPB pin and every NMOS bulk to a VNB pin. Its first lines say that it describes cells whose wells are separated from the rails, which the kit's layouts don't draw. No junction between the wells is drawn, because the layouts hold no isolated p-well to size one from. At 0.40 V under full forward bias the load draws 8.4 pA, 0.58 nA and 35 nA from its n-wells at -15, 25 and 75 C, and it moves no output by as much as 1 mV.

.. list-table::
   :header-rows: 1

   * - Temperature
     - V_BSP transition, loaded
     - V_BSN transition, loaded
   * - -15 C
     - 0.445 V
     - 0.625 V
   * - 5 C
     - 0.455 V
     - 0.535 V
   * - 25 C
     - 0.444 V
     - 0.484 V
   * - 50 C
     - 0.405 V
     - 0.485 V
   * - 75 C
     - 0.335 V
     - 0.505 V

The SG13G2 sensing stage has little gain, so V_N2 drifts near VDD/2 and buffer 1's switching point sets where the outputs switch. At -15 C the NBB output switches 100 mV above its V_N2 crossing, and at some points buffer 1 draws crowbar current (957 nA at 0.40 V and 50 C). The power-ups to 0.30 V settle within 0.784 ms, V_BSP at -15 C being the slowest. The shunts move PBB V_N2 by 7.95 mV and NBB V_N2 by 16.93 mV at 0.40 V and -15 C, against 4 mV, because a picoampere holds N2 there. Those rows stand in signoff/pending.

The level scan solves 15 cells (those of the load and the kit's counterparts of sky130's library cells) at every input vector with the wells at the loaded VPB and VNB. Every cell keeps its levels at 0.30 and 0.40 V at 25 C, where the bias applies, and also with the wells at full forward bias (VPB = 0, VNB = VDD) at every library supply, the worst being 9.9 mV and 792.2 mV at 0.80 V. Buffer 2 therefore takes the 64 copies of its area limit, which the doubling rule would reach.

signoff/fbb_gen_sg13g2.toml (kit ``ihp-sg13g2``) holds the SG13G2 macro, through ``ridge-bias bench-generator --kit sg13g2`` and its ``--loaded`` form, to switching rows unloaded and loaded on both sides of each transition at -15, 25 and 75 C, to the loaded bias at 0.40 V and 25 C, and to the shunt move of each N node at 0.40 V and -15 C. ``ridge-bias ci`` runs a lean form of the study (the reference and trip decks, the sweeps at -15, 25 and 75 C, the loaded shunt check and the loaded power-up to 0.30 V at -15 C), and ``ridge-bias compare-kits`` writes both kits' loaded curves side by side into build/report/kits.md and kits.svg (reports/kits.md). The SG13G2 device fits and Monte Carlo are the release's second part and stand in signoff/pending.
