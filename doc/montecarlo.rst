Monte Carlo
===========

The Monte Carlo study draws samples of the kit's statistical models and compares the sampled mean bias and delay with the predictions of the FBB paper's eq. 11, 12, 20 and 22, as derived again in the device study. It is ridgebias/montecarlo.py, with the die drawn by ridgebias/die.py. ``ridge-bias ci`` and ``ridge-bias all`` run it after the device study, whose fits it uses.

Studies
-------

.. list-table::
   :header-rows: 1

   * - Study
     - Model library of a sample
     - Judged
   * - die
     - a die of its own, drawn from the kit's process statistics (section ``die``)
     - eq. 11 and 12 against the sampled mean bias, eq. 20 and 22 against the sampled delays
   * - die_mm
     - the same die with the kit's mismatch (section ``die_mm``)
     - no; it gives the quantiles of the delay distribution model (doc/distribution.rst) and the transistor-level paths that its playback is held to
   * - mismatch
     - the kit's ``tt_mm`` section, the cells' wells at the tt_025C_0v40_fbb library's bias
     - eq. 11 and 12 against the sampled mean bias; its timed samples give the model's sigma of the cells' own mismatch

A die
-----

Under ngspice the kit's ``mc`` section draws its random terms again for every device instance, so two identical nfet_01v8 at 0.65/0.15 um in one deck carry different currents, and a sample of it is no die. That section also draws only the poly and active critical dimensions: its junction and LDD terms are ``GAUSS(0, 0.025, 1)``, which ngspice reads as relative to a nominal of 0, and the die threshold and oxide terms are 0 in models_global.spice, whose commented statistics block holds their spreads.

Each sample of the die studies therefore draws its own die in Python, once, from its seed (``numpy.random.default_rng(seed)``, one standard normal a term in the order of the block). Every ``vary`` line of the process block of models_global.spice is read with its distribution, its std and its percent flag, as the block's comment defines them:

.. list-table::
   :header-rows: 1

   * - Line
     - Drawn value
   * - ``dist=gauss std=s``
     - nominal + s z
   * - ``dist=gauss std=s percent=yes``
     - nominal (1 + s z / 100)
   * - ``dist=lnorm std=s``
     - nominal e^(s z)

The std is taken with ``process_mc_factor`` = 1, the value of every kit section. The nominal is the parameter's own value in parameters_fet_tt.spice, parameters_res_nom.spice, parameters_cap_nom.spice or models_global.spice. Each random call in those files must agree with its vary line under ngspice's meanings: ``AGAUSS(0, s, 1)`` is an absolute sigma, ``GAUSS(0, r, 1)`` a sigma relative to the parameter's nominal (a percentage of 100 r), ``EXP(AGAUSS(0, s, 1))`` a lognormal of sigma s. Read as an absolute sigma, ``GAUSS(0, 0.025, 1)`` would make sw_nsd_pw_cj 18.5 times its nominal. The kit's ngspice files add the lognormal factor to the nominal (``{4.5} + ...*EXP(AGAUSS(0, 0.26, 1))`` for sw_rcvia), which would double such a term under its ``mc`` section; the die takes nominal e^(s z), as the block defines it. These lognormal terms are of resistors and capacitors, which no deck of the study holds. A vary line or random call of another form, a random call that no vary line names or whose spread differs from it, a vary line whose parameter no file defines, or a missing or unreadable file fails the study.

The drawn values are written into the sample's copies of those four files under build/models/die/SEED, each as ``{nominal + process_mc_factor*MC_PR_SWITCH*(delta)}``. The whole right side is braced because ngspice refuses ``{...} + ...`` once no random call is left. The copy's library has three sections: ``die`` (MC_PR_SWITCH = 1, MC_MM_SWITCH = 0), ``die_mm`` (both 1) and ``nominal`` (both 0). The AGAUSS calls inside the device subcircuits are the kit's per-instance mismatch and stay with ngspice, so ``die_mm`` adds it to the die. A sample deck never loads the kit's ``mc`` section.

tests/test_die.py holds two identical devices of one die deck to the same current within 1e-9, finds them apart in a ``tt_mm`` deck, holds the ``nominal`` section to the kit's ``tt`` currents, and checks over the CI sample's 200 dies that each term's drawn mean and sigma lie within 4 standard errors of its nominal and std.

The kit's threshold terms scale with the device size: pfet_01v8_hvt takes ``sw_vth0_..._mc`` times (0.023 8/l + 0.977)(0.024 7/w + 0.976)(0.00055 56/(w l) + 0.99945), about 3 at 1/0.15 um. The die's equivalent threshold sigma of each device is therefore several times its vary line's std. The report prints it for each device of the sweeps, beside the same figure from decks of the sweeps alone on the kit's own ``mc`` section with the same seeds.

Sample decks
------------

Each sample is one deck of decks/mc_sample.sp with ``seed = 1000 + index``. Its first circuit holds the PBB and NBB generators with ``gmin=1e-18``, loaded with the wells of the mapped adder as one kit cell for each cell and input state of rtl/ks8.v at rest (46 cells in 11 instances, its count as the instance multiplier), and, outside die_mm, the threshold sweeps. It runs a DC sweep of VDD from 0.30 V to 0.80 V and the gate sweep at each temperature, and at each delay point an operating point whose V_BSP, V_BSN and generator state are kept in control-language variables.

The transients then run in circuits of their own, loaded in the same ngspice run with ``source`` from files under build/circuits named by the hash of their text (``circbyline`` would fold the case of their include paths): the inverter path on well sources set to that operating point's V_BSP and V_BSN, the same path at zero bias, and the reference arcs on the same well sources. A transient then carries only the cells of its group, not the generators, their load and the sweeps. In the mismatch study the well sources hold the tt_025C_0v40_fbb library's bias, so that the cells' delay spread comes from their own devices.

.. list-table::
   :header-rows: 1

   * - Part
     - Contents
   * - threshold sweeps
     - PBB M_A2 (the cells' PMOS), PBB M_B2, NBB M_A2 (the cells' NMOS), NBB M_B2, PBB M_A1 and NBB M_A1 at VDS = 0.20 V, gates from -0.5 V to 0.5 V in 10 mV steps
   * - inverter path
     - four sky130_fd_sc_hd__inv_8 in a chain, each loaded by the next and by three more inputs (four at the end) as capacitors of the library's pin capacitance
   * - reference arcs
     - inv_8 A to Y and nand2_1 A and B to Y at the centre of their tables in the tt_025C_0v40_fbb library
   * - distribution arcs
     - every arc of inv_8 and of the adder path's cells, each driven through two inv_8 stages loaded as path stages and loaded by its table's centre in the library of its point (doc/distribution.rst); die_mm at every timed point, the die and mismatch studies at 0.40 V and 25 C alone
   * - adder path
     - die_mm alone: the worst path that OpenSTA finds through rtl/ks8.v mapped onto the tt_025C_0v40_fbb library (16 stages from a[0] to sum[7] in CI), side inputs held, each stage loaded by the next and by capacitors for the rest of its net; the inverter path of die_mm is driven through the same two inv_8 stages

A deck never calls ``reset`` or ``alterparam``, because either draws new values under ``tt_mm``, and the renderer refuses one that does. Temperatures are stepped with ``set temp``, and the runner checks the temperature that ngspice reports for every analysis, in order, against the deck's own list. The comparisons of the state are ``lt`` and ``gt``, because ``<`` and ``>`` redirect output in ngspice's control language.

The typical generator with the reduced load is compared with the generator loaded by the whole adder at every supply of the study, and the largest difference of V_BSP or V_BSN is held to the 10 mV to which every fbb library's bias is held (signoff row ``mc_reduced_load``).

Windows
-------

A transient's window and step follow the sample's generator state, because a withdrawn bias slows the cells about tenfold at 0.40 V. Typical decks of the ``tt`` section size the windows and give the typical delays of the model: the generators free, with both second stages forced on, with both forced off, and with one forced on and the other off. The first three size the windows. They start from the library's fbb tables scaled to each point; a point whose typical decks don't cross inside their windows runs again with that point's windows ten times longer, up to three rounds. A sample then takes three times the typical decks' slowest delay, and a sample that still does not cross runs again with the windows of its missed groups ten times longer, up to three rounds. A sample that does not cross in its last round is a failure recorded with its output level at the window's end, and its delay is left out of the comparison at that point, which the report lists by name. A sample deck that ngspice can't finish is a failure with the reason. Neither gets a value.

Predictions
-----------

Each sample's threshold shift is fitted from its own sweep, as the mean difference of the log current from the typical deck's sweep over the typical fit's window at that temperature, times m v_T of the fit.

On a die every device of a type shares one draw, so a network's deciding threshold moves by x = s_A2 - (m_A2/m_B2) s_B2, its sensing device's shift less its sink's weighted as in eq. 10, with m at VDS = VDD/2. Eq. 11 and 12 take V_th0 from eq. 10 and its NBB counterpart at the typical deck's V_N1, the typical sensing threshold moved by the mean of x, and the spread of x over the samples. The on and off levels are the typical deck's outputs with the second stage forced. Under ``tt_mm`` every device draws on its own, so the mismatch study combines the sensing spread with the sink's over the root of its copies. The NBB applies its bias only while the PBB applies its own, so the NBB's predicted share is the probability that both deciding thresholds lie on the applied side: on a die, where the two move together through the shared NMOS and PMOS draws, under the normal of the samples' mean and covariance of the pair, and under ``tt_mm``, where they draw apart, eq. 12's share times eq. 11's. A sample counts as NBB-applied only where both second stages decide for the bias (tests/test_montecarlo.py holds both against scipy's bivariate normal and a count). For the delays, the joint state with the PBB withdrawn and the NBB's second stage deciding for the bias takes the typical deck forced so, whose NBB output the gate holds at its off level, as the macro gives it.

A stage's delay is T e^(s/(m v_T)), s the die's shift of the cells' device of its class (PMOS for a rising output, the PBB M_A2 device, NMOS the NBB M_A2 device), m from the device fit at VDS = VDD/2, and T the typical deck's delay in the joint state of both networks, which stands in for D_0 e^(-gamma V_BS / (m v_T)). A stage's delay follows both networks, because the opposing device and the slew of its input, which the previous stage of the other class drives, move with their biases. A network is on where its x lies past V_th0 less the typical threshold. The shifts of the two cell devices and the two deciding thresholds are taken as one normal vector with the mean and covariance of the samples' own sweeps, so the cells and the generator that senses them move together, as eq. 20 and 22 assume. The first and second moments of a path then follow exactly, summed over the four joint states: each product of stages weighs e^(b.mu + b'Cb/2) with the probability of the networks' joint state under the mean moved by Cb, a normal integral of two dimensions. For one stage whose generator senses the cell's own device this is eq. 20 and 22. tests/test_montecarlo.py checks one stage against that closed form and a numerical integral, and a path of three stages on a correlated die against 400,000 draws.

Counts
------

.. list-table::
   :header-rows: 1

   * - Run
     - die
     - die_mm
     - mismatch
     - Grid
   * - ``ridge-bias ci``
     - 200 samples, the first 50 timed; 50 sweep decks on the kit's ``mc`` section
     - 80 samples, all timed
     - 50 samples, all timed
     - 25 C; mean bias at 0.30, 0.40, 0.50, 0.60 and 0.80 V, delays at 0.40 V
   * - ``ridge-bias all``
     - 500 samples, the first 200 timed at every point; 200 sweep decks on ``mc``
     - 200 samples, all timed at every point
     - 200 samples timed at 0.40 V and 25 C
     - -15, 25 and 75 C; delays at every supply, the distribution arcs of die_mm too, reference arcs and the adder path at 0.40 V and 25 C

With 50 timed samples a sampled delay sigma carries a standard error near 10% of its value (24% with ten), which the report prints beside it. ``ridge-bias montecarlo`` runs the Monte Carlo of ``make run`` alone on the libraries that a build folder holds, into build/montecarlo/run and build/report/montecarlo_run.md, apart from the CI sample's, and writes its delay distribution model into build/dist/run; reports/montecarlo_run.md holds one such run. In ``make run`` the Monte Carlo starts once every library of the grid is written, because the distribution arcs of each point take their reference load from that point's own library.

Judged figures
--------------

``ridge-bias bench-montecarlo`` prints the figures for the ``montecarlo`` bench of signoff/fbb_gen.toml. ``ridge-bias ci`` keeps what each study measured (its samples, typical decks, plan, device fits and drawn dies) in build/montecarlo/, and the bench makes the comparisons again from that without running a deck, because signoff plants a fault in a copy of the project, whose decks name other paths and would miss the cache. It fails when the kept samples are missing, unreadable or of another count.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Source of the limit
   * - sampled against predicted mean V_BSP and V_BSN, die and mismatch, worst grid point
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

The headline figures of the FBB paper's Table I (delay-variation ratio, delay reduction, energy increase, EDP) are recomputed from the timed die samples and reported, never judged.

Every point of the report (build/report/montecarlo.md) prints the standard error of its sampled value. The sampled mean bias is also counted a second way, as the share of samples whose V_N2 lies on the applied side of VDD/2 times the forced on level plus the off level for the rest, and tests/test_montecarlo_built.py holds the two within 5 mV at 0.40 V and 25 C. The same file runs seed 1000's path alone on its die and its generators in one circuit, once with its wells following the generators' outputs through unity buffers and once with its own cells' wells on those outputs, and holds each delay within 1% of the study's. The fault ``erf_for_erfc_sampled`` plants erf in place of erfc in the prediction and fails ``mc_pbb_mean_bias``.
