Cell characterisation
=====================

The cell study turns the kit's transistor netlists into NLDM Liberty at one operating point at a time. Every figure comes from ngspice 45 runs of the decks in decks/, read back with the project's own raw-file reader and measured in NumPy.

Simulation set-up
-----------------

Decks load the models with ``.lib`` of libs.tech/combined/continuous/sky130.lib.spice (section ``tt``) and include the cells as the project extracts them from the kit's layouts. ``ridge-bias extract`` (which ``ridge-bias cells``, ``ci``, ``all`` and ``generator`` run first) has Magic read each library cell from libs.ref/sky130_fd_sc_hd/mag with the kit's magicrc, through magic/extract.tcl, and write a flat netlist with each device's junction area and perimeter and the wiring capacitance (C only) into build/extract/. Magic writes its .ext files there too, never beside the kit's layouts. Each extraction is checked against the kit's SPICE netlist: the same ports, which are then put in the kit's order, and the same devices by type, width and length, each with ad, as, pd and ps. signoff/ridge.toml names the same files (``extracted``), so the netlist that is characterised is the one that signoff simulates, and the kit median is held to the extracted bound of 10%.

The kit's plain SPICE netlist has no junction geometry and no wiring. It is characterised only at tt_025C_1v80_zbb, by ``ridge-bias all`` (``ridge-bias cells --plain`` alone), into build/lib_plain/, and signoff/ridge_plain.toml compares it with the kit's tables against the plain bound of 25%. ``make run`` writes its figure to build/report/plain_reference.md. Every cell deck sets ``gmin=1e-15``, and the DC decks, which read leakage and well currents of femtoamperes once the junctions carry their geometry, set ``abstol=1e-21``. The study fails a cell whose leakage in any input state lies within a thousand times that abstol at VDD. VPWR's share alone only comes off the switching energy and is not held to it: at tt_n15C_0v80_zbb a21oi_2 with every input high draws -6.9e-19 A from VPWR, a sign that changes with abstol, beside 1.7e-15 A into VPB. signoff/ridge.toml passes the same option to signoff, because at 0.40 V the default of 1e-12 moves slow edges of small loads by about 4% (inv_8 fall slew at 29.7 us input slew and 1.17 fF: 6.10 us at 1e-15 against 6.34 us at 1e-12).

VPWR, VGND, VPB and VNB are driven by their own sources. At a ``zbb`` corner VPB is at VDD and VNB at ground.

A deck is hashed with SHA-256 together with the ngspice version and the content of every file it includes, followed through ``.include`` and the chosen ``.lib`` section. The hash names the cache entry under build/cache/. An entry is made only after the raw file has been read back whole and holds every vector the study asked for, so an interrupted or failed run leaves none. A run fails, with the deck hash and the log named, when ngspice exits non-zero, prints an error line, writes no raw file, lacks a vector, or reports an analysis temperature other than the deck's own. Each worker has its own run folder with a ``.spiceinit`` that sets one thread.

Thresholds
----------

Delay and slew thresholds, the slew derate and the units are read at run time from the header of the kit's sky130_fd_sc_hd__tt_025C_1v80.lib and written unchanged into every library.

.. list-table::
   :header-rows: 1

   * - quantity
     - definition
   * - delay
     - input crossing of ``input_threshold_pct`` to the last output crossing of ``output_threshold_pct`` in the edge's window
   * - slew
     - time between the lower and upper slew thresholds, divided by ``slew_derate_from_library``
   * - input edge
     - a straight ramp between the rails whose threshold-to-threshold time equals the slew index times the derate

Steps of the study
------------------

1. **DC states.** One deck a cell runs an operating point for every input vector. A free copy of the cell gives the output levels and the leakage, and a second copy with its outputs held at VDD/2 gives the drive current of each state. The logic function is read from these levels at tt_025C_1v80_zbb and written as a minimal sum of products.
2. **Level check.** At the corner being characterised, every output in every state must lie within 10% of the rail that the function names. A cell that misses is left out of that library and listed with its worst level.
3. **Arcs.** An arc is an input-output pair whose output toggles with the input under some side state. Every side state of an arc is simulated at every point, one copy of the cell a state in the same deck, each with its own supply and input source and all driven by the same ramp into the same load. A unate arc with several side states (a21oi_2's B1, mux2i_1's A0 and A1, fa_1's COUT arcs and all four arcs of o2bb2ai_1) is written as one table that takes, at every point and for each edge, the slowest state's delay together with that state's slew and energy. A non-unate arc (xor2_1, mux2i_1's S, fa_1's SUM) gets one table per side state with ``when`` and ``sdf_cond``, and an unconditional ``non_unate`` table made by the same pointwise rule.
4. **Slew floor.** One deck a cell holds a copy of the cell for every side state of every arc, each driving 0.5 fF from an input edge a tenth as long as the fastest drive estimate. Each input edge runs in a transient of its own from rest, as in step 8, with a window of five drive estimates at a tenth of the kit's largest load, which stands for the cell's own capacitance, and a largest step of an 8000th of two ramp times and fourteen such estimates. Where an edge has not settled at the window end, the cell's floor deck runs again with a window four times longer, and where an edge holds fewer than ten time points between its slew thresholds, with a step four times finer, in three rounds at most. The floor keeps each state's delay and slew for each edge, on which step 8 builds its windows. The least output slew over every cell, arc and edge of the library is the corner's slew floor.
5. **Indices.** The load index runs geometrically over 7 points from 0.5 fF to the largest ``max_capacitance`` that the kit's tt_025C_1v80 Liberty states on any output of the cell. The same loads serve every corner. The slew index of every cell of a library ends at the library's slew top and runs geometrically over 7 points with a span of 150. Points are then added below in the same ratio until the first lies at or below 0.8 of the slew floor. The factor of 0.8 is needed because the least output slew need not follow the fastest input (inv_8 at tt_025C_1v80_zbb fell in 2.68 ps from a 2.72 ps input against 2.72 ps from the floor's near step).
6. **Slew top.** Each side state of each arc is simulated at its cell's largest load, first at the input slew that the drive current predicts and then at 1.1 times the largest output transition that the first probe found. The slew top is 1.1 times the largest output transition of the second probe, and at tt_025C_1v80_zbb at least the kit's own ``max_transition`` (1.5 ns). A path of the library's own cells then hands every input a slew inside its tables.
7. **Slew ceiling.** Each side state of each arc is simulated at the smallest load over the whole slew index. Where a delay turns negative at a slew s0 with a slope k (delay over input slew), the gate's absolute bound of 2 ps holds the delay over a band of 4 ps / |k| around the zero, and the refinement can place rows no closer than the first slew interval over 2\ :sup:`8` (0.51% of s0). Where the band is the narrower, the cell centres next to the zero are held to 5% of a vanishing delay and the gate can't be met, so the least such s0 of the library, times 0.8, becomes the corner's slew ceiling. The slew top then falls to the ceiling, and each cell's load index ends where its output transition, taken as proportional to load from the slew-top probe, reaches the ceiling over 1.1. Elsewhere the tables run through the zero, and step 9 places a row on it.
8. **Tables.** Each arc is one deck holding its side states, and ``alter`` steps the ramp and the load between transients. Each transient holds one input edge, and starts from the operating point of the vector that the edge leaves. The window and the largest time step of each transient follow its own output edge. Its edge time is the floor's slew for that state and edge plus the drive estimate (0.6 C VDD over the drive current) of the load beyond 0.5 fF, and its settling time is the floor's delay plus the edge time. The window starts a quarter of a settling time and a twentieth of the ramp before the input edge, and ends three settling times after the ramp. The largest step is a 40th of the edge time or of the input ramp, whichever is shorter, but no less than a 2000th of two ramp times and fourteen settling times. Where a deck holds several side states, each transient takes the longest window and the finest step of its states. The side states of a non-unate arc go into one deck for each sense, because copies whose outputs rise and fall in the same transient would take the slower edge's window at the faster edge's step (25,000 time points a transient for mux2i_1's select at tt_n15C_0v30_zbb). A point whose output has not settled at the window end runs again in a deck of its own with four times that window after the ramp and the same step, and a point whose output edge holds fewer than ten time points between its slew thresholds runs again with a step four times finer. After three such rounds its cell is left out. ngspice 45 can stop a transient with a time step below its least one when its last time point falls a few zeptoseconds short of the stop time, so a deck that stops so runs once more with every transient one step longer. An edge has settled when its output lies, at the end of its window, within 2% of the swing of the DC level that the cell holds in the final input state, taken from the corner's DC states. The level check admits outputs up to 10% from the rail (nand2_1 holds 95.1% of VDD at tt_n15C_0v30_zbb), so settling is judged against the cell's own level and not the rail. The delay and slew thresholds stay the header's fractions of VDD.
9. **Refinement.** Every cell centre of every table (the midpoint of both intervals) is simulated in a further deck. Where bilinear interpolation misses by more than 3.91% or 1.57 ps, the midpoint is added on the axis whose second difference explains the miss, largest misses first, up to 25 points an axis and eight rounds. The new rows and columns go to the tables of the arc that missed alone, and the side states of an arc share theirs. Where the missed delay changes sign along the slew inside the interval, the new row is placed where it crosses zero instead (see below). These bounds are 0.9 of the gate's 5% or 2 ps over the interval factor of step 10, because signoff's own transient differs from this study's by up to 0.4% at grid points.
10. **Unseen-points gate.** After refinement, each simulated centre of the written tables answers for its whole table cell at 1.15 times its own error, and the worst such figure is the cell's unseen-points figure. The pointwise slowest table of an arc with several side states is held at the same centres, its delay to the slowest state's and its slew to the range of the states' slews, since any of the states may be the one that switches. The side states' own tables of a unate arc are not written, so they are not judged. A cell whose figure passes 5% or 2 ps is left out of the library and listed with that error.

The factor of 1.15 is measured. For the worst centre of each cell at each corner of the CI sample (13 in all, from the ``ridge-bias ci`` run of the working tree that followed commit 5b315b9, with the refinement bounds then at 4.5% and 1.8 ps), a 7 by 7 grid of points across its table cell was simulated and compared with the written library, 52 quantities in all. The largest error on a grid stood at most 0.124 of the gate's bound above its centre's, and at most 1.15 times it (nand2_1 A to Y falling at tt_025C_1v80_zbb, 0.947 of the bound at a third of the load interval and two thirds of the slew interval, against 0.823 at the centre). Bilinear interpolation leaves an error that is the sum of a curvature term along each axis, and where the two bend in opposite senses or the curvature changes across the cell, the centre does not carry the largest error. No point of the 52 grids passed the bound.

Until commit b72959b both transients of a point took the window of the slower output edge, estimated at a load no smaller than a tenth of the kit's largest, and a step no finer than a 2000th of that window. At a corner where one edge is far faster than the other, the faster edge then held one to three time points between its slew thresholds, and the table was wrong where the study's own centres, simulated with the same step, agreed with it. At tt_n15C_0v30_zbb inv_8's falling output at a 471 us input and 4.31 fF read 28% slow in slew and 7.7% fast in delay against a step forty times finer, and ``ridge-bias cells`` with the code of commit cb7c76f left six of the nine cells out there on falling slews between points. At tt_025C_0v30_zbb signoff found inv_8's falling slew 7.2% off between points (6.435 us from the table at 14.68 us and 0.946 fF against 6.001 us), where the same point with a step forty times finer gives 6.002 us. tests/test_edge_resolution.py holds both points, a third of inv_8 at tt_n15C_0v80_zbb and three of buf_2 within 1% of a step ten times finer with the present windows and steps, the largest difference 0.26% (buf_2's rising delay at tt_n15C_0v80_zbb). With both transients on one window the step of a 25th of the edge alone left that rising delay of inv_8 1.2% fast where the edge is six times the ramp, so the step also follows the ramp. Over the 40,150 edges of the nine cells at tt_025C_0v30_zbb, tt_n15C_0v30_zbb and tt_n15C_0v80_zbb with windows of five settling times after two ramp times (``ridge-bias cells`` on the working tree that followed commit cb7c76f), the latest output came within 2% of its final value 1.91 settling times after the ramp, and over the 55,654 edges of a first ``make run`` on commit c110103, stopped after 17 minutes with windows of three settling times after two ramp times, 2.34 (nand3_4 at tt_025C_1v80_zbb), so the window ends three settling times after the ramp. In that run the transients whose ramp was ten or more settling times long held 36% of all time points. The step keeps its floor from a window of fourteen settling times, so a stretched window has the same time points up to the shorter one's end.

Each edge starts from rest because a cell's inner nodes settle far later than its output. Before commit a7d44dc one transient held both edges, the falling input a window after the rising one. At tt_025C_0v40_fbb with the wells at VPB 0.154 V and VNB 0.247 V (the study of commit 3aefb8e, run again in a separate work tree), xor2_1's rising output X for B falling at an input slew of 12.06 us and 0.797 fF, with A = 1, measured 3.04 us in that transient, and 2.94, 2.89 and 2.88 us with the gap between the edges stretched 4, 16 and 50 times. A run from rest gave 2.88 us, against 3.06 us interpolated from the library. Over a grid of 9 by 9 points across that table cell, the study's own transients lay within 1.22% of the interpolated values, the largest at the centre. The gate had compared like with like, and the 6.2% was the unsettled start of the second edge, not interpolation. At the bias of the present fbb corner (VPB 0.011 V, VNB 0.393 V) the library of the two-edge transients missed the same point by 12.2% (3.35 us against 2.98 us from rest). tests/test_library_points.py runs the point from rest against the written library after ``ridge-bias ci``. In the clean run of commit a7d44dc the library gave 2.991 us of output slew against 2.983 us from rest (0.26%), and 8.69 us of delay against 8.72 us.

The first slew index sits below the slew floor because a cell of the library can be driven by any other cell of it. A path built from the library's own cells then hands each cell an input slew at or above its first index, so OpenSTA never extrapolates below the grid, where the unseen-points gate can't see. In the ``bash .ci/run`` of commit 54b383d, where the first index was the top over 150 alone, tt_025C_0v40_zbb started at 2822 ns while inv_8 gave a 510 ns fall at 0.5 fF, and a direct run of inv_8 at a 1854 ns input slew and 9.21 fF missed the extrapolated output slew by 7.6%. The refinement treats the widened first interval as any other.

At low supply a slow input edge makes the delay change sign. In an arc deck of the study stepped over 25 input slews at 0.583 fF, the output of inv_8 at tt_025C_0v40_zbb falls 17.9 us after a 127 us input edge crosses half supply, 0.24 us after a 398 us edge and 2.3 us before a 423 us edge, because the inverter switches below half supply. Near such a zero the relative part of the gate asks for an error far below a microsecond, and halving the interval does not get there when the zero lies near a cell centre. A row placed at the zero gives centres on both sides whose values are a slope times half an interval, which the gate can hold. With this rule inv_8 at tt_025C_0v40_zbb passed with 23 slew points and 16 loads after six rounds of new rows, where the midpoint rule still missed by 13.5% at 21 points.

Under forward bias the zero moves with the load across the whole table, as it does at the cold corner below. With the wells at VPB 0.154 V and VNB 0.336 V (an earlier sizing of the generator's output stage) the delay of inv_8's falling output at 0.40 V and 25 C crosses zero near a 9.7 us input slew at 0.5 fF, 19 us at 6.7 fF, 38 us at 25 fF and 150 us at 90 fF, while the slew index reached about 80 us. Without a ceiling the study left inv_8, nand3_4, nand2_1 and xor2_1 out of that library with 25 slew points (inv_8's delay_fall missed by 527%, 12.1 ns, at a 19 us slew and 2.44 fF) after 11054 transients and 5275 CPU-seconds, and buf_2 alone could not be mapped. With a ceiling of 10.6 us all five cells passed with at most 15 slew points in 2391 transients and 1495 CPU-seconds. That run is the measured reason for the ceiling, and no run without it has been made at the present bias.

Until commit 5b315b9 the ceiling was set wherever a delay turned negative, and it cut tt_025C_1v80_zbb to 545 ps, a third of the kit's range. At 1.8 V the 2 ps of the gate covers the zero, so the ceiling now applies only where the band of step 7 is narrower than the finest rows. In the clean run of ``bash .ci/run`` on commit a7d44dc (build/report/cells.json), the zeros at the smallest load and their bands were:

.. list-table::
   :header-rows: 1

   * - corner
     - zero
     - slope
     - band of 2 ps
     - finest rows
     - ceiling
   * - tt_025C_1v80_zbb
     - inv_8 falling, 634 ps
     - -0.059
     - 68 ps
     - 3.2 ps
     - none
   * - tt_025C_0v40_zbb
     - no delay turns negative up to the slew top of 564 us
     -
     -
     -
     - none
   * - tt_025C_0v40_fbb
     - inv_8 falling, 18.1 us
     - -0.138
     - 29 ps
     - 92 ns
     - 14.5 us

At tt_025C_1v80_zbb the tables then run through inv_8's zero, and all five cells met the gate, inv_8 at 0.89 of its bound (10.9%, 1.55 ps, within the 2 ps). signoff's median error against the kit's tables at tt_025C_1v80 was 8.10% against the extracted bound of 10%, and the plain netlist's, from commit d4e7986, 16.33% against 25%. With a21oi_2 and mux2i_1 in the CI sample it is 6.77% (clean run of commit 7d68517), over the nine library cells 7.14% (reports/nine_cells.md), and the plain netlist's over the nine 10.53% (reports/plain_reference.md).

The limits of 25 points and eight rounds were raised from 15 points and five rounds for inv_8 at tt_025C_0v40_zbb. They are counts, so a run never stops on time. With them, the slew floor and the step of step 8, ``ridge-bias ci`` in a fresh build folder on an 8-core machine took 3515 CPU-seconds of ngspice in 132 decks (code of commit 50a33ad), against 2531 in 120 decks before (commit 54b383d), inside the CI budget of 4200.

The cold, low-supply corner
---------------------------

At tt_n15C_0v30_zbb the sign change spreads across the whole table. In arc decks of the study stepped over nine input slews from 4 ms to 64 ms, the delay of inv_8's falling output crosses zero near 19 ms at 2.44 fF, 24 ms at 4.89 fF, 35 ms at 10 fF and 57 ms at 20 fF. Every load column then needs a row at its own zero, and 25 rows are not enough. With the plain netlist and the windows of that time the gate could not be reached there. From the extraction, with the slew ceiling of step 7 and each transient's step taken from its own edge (step 8), ``make run`` on commit 6f8a61b wrote fa_1, a21oi_2, nand3_4, inv_8, buf_2 and nand2_1 at that corner, the worst within 0.87 of the gate's bound (reports/grid.md). mux2i_1, o2bb2ai_1 and xor2_1 were left out there because their rising outputs at the least load, driven at the library's max_transition, rise more slowly than it (see below). Each cell that a run leaves out stands in signoff/pending by name with its reason.

Cells left out
--------------

A cell is left out of a corner's library, and listed with the reason, when its level check fails, when the unseen-points gate misses, when one of its decks fails, when one of its points can't be measured (an edge that does not settle, does not cross or is not resolved), or when an output of it, at the least load and an input at the library's max_transition, passes that max_transition, because no ``max_capacitance`` inside the library's range can then be stated for it. The library's max_transition is the least last slew index of the cells kept. In ``make run`` on commit 6f8a61b the last rule left out 14 cells at the four coldest or most forward-biased corners (mux2i_1, o2bb2ai_1 and xor2_1 at tt_n15C_0v30_zbb, with rising outputs up to 16% past the max_transition of 20.6 ms; reports/grid.md). Stating a lower max_transition on such a cell's inputs would keep it, and is not built. The reason names the phase, the deck and, for a point, its slew and load. The study goes on with the other cells and corners, and a failure of one cell never stops another. CI fails when a CI cell is left out without a row on signoff/pending, because signoff checks that every cell of the configuration is in the library.

Power and capacitance
---------------------

.. list-table::
   :header-rows: 1

   * - figure
     - definition
   * - leakage
     - power drawn from all four supplies in each input state at ``gmin=1e-15``; ``cell_leakage_power`` is the mean over states
   * - internal energy
     - energy from VPWR over the edge window, less the mean VPWR leakage of the two states times the window, less the load's C VDD\ :sup:`2` on an output rise; written as ``rise_power`` and ``fall_power`` on the output, indexed as the delay tables
   * - pin capacitance
     - charge from the input source over each input edge's window divided by VDD, at the middle point of the first arc's table; ``capacitance`` is the mean of rise and fall

Libraries
---------

Each operating point and bias state gives build/lib/ridge_hd__CORNER.lib. Cells keep their kit names and pg_pin groups. ``nom_voltage``, ``nom_temperature``, the operating conditions and the ``voltage_map`` of VPWR, VGND, VPB and VNB take the corner's values, The area of each cell is taken from the kit's LEF. Each library states its range in Liberty's own names. ``default_max_transition`` and the ``max_transition`` of every input are the library's slew top, which is the last slew index of every table. The ``max_capacitance`` of each output is the largest load, up to the last load index, at which every transition table of the output, at every input slew up to the slew top, stays within that ``max_transition`` under bilinear interpolation. Each table carries its own indices, and a template exists for each table shape.

The main job and its grid
-------------------------

``ridge-bias all`` (the first step of ``make run``) characterises the nine cells at tt_025C_1v80_zbb and at every operating point of the grid: tt at 0.30, 0.40, 0.50, 0.60 and 0.80 V and -15, 25 and 75 C with the wells at the rails (15 corners), and the same points with the wells at the loaded generator's outputs of the same run wherever it applies a bias. Where the generator withdraws both biases the fbb library would equal the zbb one, so none is written and the grid report says so. The reference corner, the 15 zbb corners and the plain-netlist library start together; the generator and the device study start when the reference library, onto which their load is mapped, is written; each fbb corner starts when the generator gives its wells; and the Monte Carlo starts when the device fits and every library of the grid are there, because the delay distribution model takes each point's reference loads from that point's library (doc/distribution.rst). Each study runs in a thread of its own and hands its decks to one pool of ngspice workers, one a core, that lives as long as the run, so the rounds of one corner no longer leave cores idle while its slowest deck finishes.

As each cell of each corner finishes its decks of a round, the run prints one line: the corner and cell, the decks done so far, how many of them came from the cache or failed, and how many decks of that round the study still waits for. Ctrl-C or SIGTERM stops the run: it ends its workers, each of which kills its ngspice, and an ngspice whose worker dies by any other way is killed with it. Each ngspice also holds its worker's folder lock, so no other run claims a folder that it still writes in. Every finished deck is in the cache, and the next run reads it from there (tests/test_run.py cuts a run short both ways and kills one outright).

The run writes build/report/grid.md and grid.json: per corner the cells written and left out, the library's ``max_transition`` and the range of its outputs' ``max_capacitance``, the worst unseen-points figure, VPB and VNB, and the corner's decks, transients and CPU-seconds; then the corners whose bias is withdrawn, every cell left out with its reason, and the run's wall time and CPU. It also writes signoff/ridge_grid.toml, signoff's configuration of every grid library that it wrote, with each corner's wells from the run (ridgebias/grid.py is its generator, and its first line says so), and build/report/grid_pending.txt with the row that signoff/pending needs for each cell or corner left out (``ridge_grid:liberty:CELL/CORNER/present``). The same rows replace the ``ridge_grid`` rows of signoff/pending, so that the list holds what the last run left out and no row stands under which nothing fails. ``make run`` then runs signoff on signoff/ridge_run.toml, signoff/ridge_grid.toml and signoff/ridge_plain.toml.

Checks
------

Every library is read back as soon as it is written, and the run fails when the file can't be read or when either of two checks fails. Its highest first slew index must not lie above the smallest value of any of its transition tables. And no output's largest transition at its ``max_capacitance`` may lie above the library's ``max_transition`` (the least of ``default_max_transition`` and every input's ``max_transition``), so that a path of the library's own cells within its limits never leaves the tables. That check also fails a library that lacks one of these attributes, or whose tables stop short of an input's ``max_transition`` or an output's ``max_capacitance``. Limits are written to seven figures, so a value within one part in a million of its limit passes. At tt_025C_1v80_zbb the run also fails when a ``max_transition`` or ``max_capacitance`` lies below the kit's own for that pin.

``ridge-bias ci`` characterises the CI sample afresh: inv_8, nand3_4, buf_2, nand2_1, xor2_1, a21oi_2 and mux2i_1 at tt_025C_1v80_zbb, and inv_8, buf_2, nand2_1 and xor2_1 at tt_025C_0v40_zbb. a21oi_2 and mux2i_1 bring unate arcs with several side states and a non-unate select where the kit's tables judge them. It runs the generator study at -15, 25 and 75 C, characterises the same four cells at tt_025C_0v40_fbb at the loaded generator's output, maps rtl/cmp4.v and rtl/ks8.v onto every library with Yosys and ABC (failing on any cell left unmapped), runs the adder proof at tt_025C_0v40_fbb (doc/proof.rst), and fails when the sample's cost passes its budget of 4200 CPU-seconds (35 minutes on two cores). The four cells at 0.40 V run every path of the study once (a single-state arc, a side state, a non-unate arc with its conditional tables, and the ceiling), and ABC's mapper aborts on a library without a buffer, so buf_2 stays. ``make run`` characterises all nine at every corner.

The cost is counted, not timed. A transient is one copy of a cell through one edge, so a deck of three side states counts three for each ``tran``. Each cell deck run is charged 0.87 s for its start and each transient the recorded cost of its corner (0.035 s at tt_025C_1v80_zbb, 0.0216 s at tt_025C_0v40_zbb and 0.0211 s at tt_025C_0v40_fbb), from the clean run of ``bash .ci/run`` on commit f6e8464, whose windows and steps follow each transient's own output edge (step 8); that run measured 1432 CPU-seconds in all, of which the three cell corners took 466, 186 and 149. The same decks took 656, 254 and 208 CPU-seconds on commit b72959b, whose windows ran three settling times past two ramp times. Each generator deck is charged 3.88 s and each device deck 2.57 s whole, from ``ridge-bias ci`` in a fresh build folder on the working tree that followed commit e6f136b. The Monte Carlo (doc/montecarlo.rst) charges each deck of the die studies 0.61 s, each transient 1.23 s in the die study and 1.49 s in the die with mismatch, whose transients also hold the distribution model's arcs and the adder's path, each mismatch deck 2.72 s and each of its transients 1.01 s, each sweep deck of the kit's ``mc`` section 0.68 s and the playback deck 6.9 s, from the clean run of ``bash .ci/run`` on commit aa7438f (8 cores, nothing else running; 3987 CPU-seconds measured in all, 3504 counted at the costs recorded before, which came from runs with part of the decks in the cache). The start is the mean of the DC states decks, a transient the rest of its corner's CPU over its transients, and a study's deck its CPU over its decks. The proof's deck, the whole mapped adder through both edges of its path, is charged 56.0 s, the mean of its decks at tt_025C_0v40_fbb and tt_025C_0v40_zbb in ``ridge-bias --jobs 2 proof`` on the working tree that followed commit 5f194ae. The same decks counted 4972 CPU-seconds at the costs recorded before, which were measured before the decks loaded the filtered model library and with the longer windows.

.. list-table::
   :header-rows: 1

   * - clean run of ``bash .ci/run``
     - d4e7986
     - a7d44dc
     - 3d78126
     - f63d6a8
     - 45d12ca
     - f6e8464
     - e3140f9
   * - cell decks run (1.8 V, 0.40 V zbb, 0.40 V fbb)
     - 45, 69, 74
     - 89, 76, 68
     - 89, 76, 68
     - 121, 58, 52 (an arc's side states in one deck)
     - 121, 58, 52
     - 142, 77, 69 (windows and steps of each transient's own edge)
     - 142, 77, 69
   * - transients
     - 1140, 3162, 2889 (two edges each)
     - 5007, 5474, 4188 (one edge each)
     - 5012, 5478, 4192 (one edge each)
     - 9762, 5486, 4200 (one copy of a cell through one edge each)
     - 9762, 5486, 4200
     - 9762, 5488, 4202
     - 9762, 5488, 4202
   * - generator and device decks
     - 45 and 46
     - 45 and 46
     - 45 and 46
     - 43 and 46
     - 43 and 46
     - 45 and 46, and the macro's operating point
     - 45 and 46, and the macro's operating point
   * - Monte Carlo decks and transients
     - none
     - none
     - process 204 and mismatch 53, 78 transients
     - process 204 and mismatch 53, 78 transients
     - die 210 with 354 transients, die with mismatch 18 with 108, mismatch 53, mc sweeps 50
     - die 210 with 354 transients, die with mismatch 13 with 78, mismatch 53, mc sweeps 50
     - die 210 with 472 transients, die with mismatch 92 with 920, mismatch 55 with 440, mc sweeps 50, the playback deck
   * - CPU-seconds by counts
     - 5429
     - 3298 (3279 at the costs above)
     - 4187
     - 3559
     - 3524
     - 2361
     - 3504
   * - CPU-seconds measured
     - 4554
     - 3258
     - 4466
     - 4080
     - 3979
     - 1432
     - 3706
   * - wall time on 8 cores
     - 1271 s
     - 1198 s
     - 1438 s
     - 1386 s
     - 1424 s
     - 661 s
     - 2366 s with two ngspice workers (``JOBS=2``), another job on six cores for its first 18 minutes

A corner or study without a recorded cost fails the check, so a new CI corner is costed first. Timed CPU-seconds can't serve as the gate because the same decks and transients took 4513, 5676 and 5379 CPU-seconds in three clean runs of commits 4554dc1, 70f6516 and 5b809e8. The measured figure is printed beside the estimate. ``signoff run signoff/ridge.toml`` then reads the reference library with OpenSTA and Yosys, compares it with the kit's own tables and simulates grid and between points again, and ``signoff run signoff/ridge_low.toml`` does the same for the 0.40 V libraries without the kit's tables.

Two changes cut the cost of a deck. Decks load libs.tech/combined/continuous/sky130.lib.spice, whose ``tt`` section holds the same device models as the combined file's without its legacy discrete models (RF devices, vpp capacitors, SONOS and SRAM cells). One DC states deck of a cell at 0.40 V took 9.3 CPU-seconds with the combined file and 2.0 with the continuous one, and six decks of the studies' kinds (an arc table, DC states, a slew floor, a well current, a device sweep and a generator sweep) gave raw files identical to the last bit with both. tests/test_models.py runs a cell transient and every device type that the studies draw both ways and compares the raw data. And each transient holds one edge, 0.158 CPU-seconds a transient at tt_025C_1v80_zbb against 0.387 for the two edges of a transient before.
