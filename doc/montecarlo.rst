Monte Carlo
===========

The Monte Carlo study draws samples of the kit's statistical models and compares the sampled mean bias and delay with the predictions of the FBB paper's eq. 11, 12, 20 and 22, as derived again in the device study. It is ridgebias/montecarlo.py. ``ridge-bias ci`` and ``ridge-bias all`` run it after the device study, whose fits it uses.

Sample decks
------------

Each sample is one deck of decks/mc_sample.sp with its own seed, ``seed = 1000 + index``. The process study reads the ``mc`` section of the kit's continuous model library and the mismatch study reads ``tt_mm``. One parse serves every measurement of a sample. The deck never calls ``reset`` or ``alterparam``, because either draws new values, and the renderer refuses a sample deck that does. Temperatures are stepped with ``set temp``, and the runner checks the temperature that ngspice reports for every analysis, in order, against the deck's own list.

.. list-table::
   :header-rows: 1

   * - Part
     - Contents
   * - generators
     - the PBB and NBB generators with ``gmin=1e-18``, loaded with the wells of the mapped adder
   * - load
     - one kit cell for each cell and input state of rtl/ks8.v at rest, its count as the instance multiplier (46 cells in 11 instances), and the junction between the wells
   * - threshold sweeps
     - PBB M_A2 (the cells' PMOS), PBB M_B2, NBB M_A2 (the cells' NMOS) and NBB M_B2 at VDS = 0.20 V, gates swept from -0.5 V to 0.5 V in 10 mV steps
   * - inverter path
     - four sky130_fd_sc_hd__inv_8 in a chain on the sample's own wells, each loaded by the next and by three more inputs (four at the end) as capacitors of the library's pin capacitance, and the same path at zero bias
   * - reference arcs
     - inv_8 A to Y and nand2_1 A and B to Y at the centre of their tables in the tt_025C_0v40_fbb library
   * - analyses
     - a DC sweep of VDD from 0.30 V to 0.80 V, the gate sweep, and at each delay point an operating point and one transient an input edge for each path and for the arcs together

The typical generator with the reduced load is compared with the generator loaded by the whole adder at every supply of the study, and the largest difference of V_BSP or V_BSN is held to the 10 mV to which every fbb library's bias is held (signoff row ``mc_reduced_load``).

A transient's window and step follow the state of the sample's own generators, read from the operating point before the transients, because a withdrawn bias slows the cells about tenfold at 0.40 V. The comparisons are ``lt`` and ``gt``, as ``<`` and ``>`` redirect output in ngspice's control language. The input edges are the same in either state. Three typical decks of the ``tt`` section, the generators free and with their second stages forced on and off, size both windows and give the typical delays of the model. The transients run with ngspice's device bypass, which skips the static generators, load and sweeps at each step. The deck of seed 1000, in an earlier form with one transient an edge for all inputs, took 13.8 CPU-seconds with it against 68.3 without, with every delay within 0.012%, and the DC analyses, which keep it off, gave identical raw data.

In the mismatch study the cells' wells are driven at the tt_025C_0v40_fbb library's bias rather than by the sample's generators, so that the cells' delay spread comes from their own devices.

Draws per device
----------------

Under ngspice the kit's ``mc`` section draws its process parameters (poly and active critical dimension) again for every device instance, as ``tt_mm`` does for mismatch. Two identical nfet_01v8 at 0.65/0.15 um in one deck of seed 1002 carried 11.6 pA and 13.0 pA, where the ``tt`` section gives 12.9 pA for both. No parameter is shared by every device of a type, so a process sample's generators sense their own devices, not the cells'. The sweep instances therefore give the spread of a device of each size, not the values of the generator's devices, and the process study is judged as a mismatch study is.

Predictions
-----------

Each sample's threshold shift is fitted from its own sweep, as the mean difference of the log current from the typical deck's sweep over the typical fit's window at that temperature, times m v_T of the fit. Eq. 11 and 12 take V_th0 from eq. 10 and its NBB counterpart at the typical deck's V_N1, the mean threshold as the typical one moved by the mean shifts, and the spread of the sensing device combined with the sink's, weighted by m_A2/m_B2 as in the device study. The on and off levels are the typical deck's outputs with the second stage forced.

A stage's delay is T e^(a dV), with a = 1/(m v_T) of the device fit at VDS = VDD/2, dV the mean shift of the n devices in parallel whose gate is the switching input (eight for inv_8, one for nand2_1), normal with spread sigma/sqrt(n), and T the typical deck's delay with the bias on or off, which stands in for D_0 e^(-gamma V_BS / (m v_T)). A rising output takes the PMOS and the PBB's state, a falling one the NMOS and the NBB's. The state is on with the share that eq. 11 or 12 gives and independent of the cells' devices, as the draws are per device. Eq. 20 and 22 then give each stage's first and second moments, and a path sums its stages over the four joint states of the two networks. tests/test_montecarlo.py checks the stage moments against numerical integrals and the path moments against 400,000 draws.

Failures
--------

A sample whose output does not cross its threshold inside its window is a failure recorded with its output level at the window's end. Its delay is left out of the comparison at that point, which the report lists by name. A sample deck that ngspice can't finish is a failure with the reason. Neither gets a value.

Counts
------

.. list-table::
   :header-rows: 1

   * - Run
     - Process
     - Mismatch
     - Grid
   * - ``ridge-bias ci``
     - 200 samples, the first 10 with the paths and the arcs
     - 50 samples, no transients
     - 25 C; mean bias at 0.30, 0.40, 0.50, 0.60 and 0.80 V, delays at 0.40 V
   * - ``ridge-bias all``
     - 500 samples, the first 200 with the paths and the arcs
     - 200 samples with the path and the arcs at the library's bias
     - -15, 25 and 75 C; process delays at every supply, arcs at 0.40 V and 25 C

A sample deck of bias and thresholds alone cost 2.85 CPU-seconds on average and one with the paths and the arcs 18.0 (14.4 to 20.9) in ``ridge-bias ci`` in a fresh build folder on the working tree that became the commit building the study. Ten timed samples are as many as the CI budget of 4200 CPU-seconds holds, and with ten the sampled delay sigma carries a standard error of about a quarter of its value, which the report prints beside it. The mean delay's standard error stays below 1%.

Judged figures
--------------

``ridge-bias bench-montecarlo`` prints the figures for the ``montecarlo`` bench of signoff/fbb_gen.toml. ``ridge-bias ci`` keeps what each study measured (its samples, typical decks, plan and device fits) in build/montecarlo/, and the bench makes the comparisons again from that without running a deck, because signoff plants a fault in a copy of the project, whose decks name other paths and would miss the cache. It fails when the kept samples are missing, unreadable or of another count.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Source of the limit
   * - sampled against predicted mean V_BSP and V_BSN, process and mismatch, worst grid point
     - 0.05 V
     - the specification
   * - sampled against predicted mean delay, worst delay and point
     - 10%
     - the specification
   * - sampled against predicted delay sigma, worst delay and point
     - 25%
     - the specification
   * - reduced load against the whole adder
     - 10 mV
     - the bias tolerance of every fbb library

Every point of the report (build/report/montecarlo.md, and reports/montecarlo.md for the clean run of commit 3d78126) prints the standard error of its sampled value. The sampled mean bias is also counted a second way, as the share of samples whose V_N2 lies on the applied side of VDD/2 times the forced on level plus the off level for the rest, and tests/test_montecarlo_built.py holds the two within 5 mV at 0.40 V and 25 C. The same file runs seed 1000's path alone in a deck of its own and holds its delay within 1% of the study's. The fault ``erf_for_erfc_sampled`` plants erf in place of erfc in the prediction and fails ``mc_pbb_mean_bias``.
