Delay distributions
===================

The delay distribution model is a CSV file for each operating point of the Monte Carlo, build/dist/CORNER.csv, with one row for each cell, arc and output edge. A row gives the delay and output slew of the arc over the samples of the Monte Carlo block that holds both the die's draw and the kit's mismatch (die_mm, doc/montecarlo.rst), at the arc's reference slew and load. Neither OpenSTA nor Yosys reads the file, so it is played back in ngspice against the transistor-level paths of the same block. ridgebias/distribution.py reads and writes it, and ridgebias/playback.py plays it back.

Rows
----

The model carries every arc of the cells that its paths use: inv_8, the cell of the inverter path, and the cells of the adder's worst path. An arc that the library splits by side state (a non-unate arc such as xor2_1 A to X) has a row for each state, under the Liberty ``when`` of that state. An arc without ``when`` has one row, in the first side state that sensitizes it.

Each arc is timed in every timed sample of the block by a transient of its own. Its input is driven through two stages of inv_8, each loaded by three inv_8 input pins besides the next stage, from a ramp at the inverter path's input slew, and its output carries the centre load of its table in the library of that point. The input therefore moves with the die as it does inside a path: on a die whose PMOS is slow, the rising edge that reaches a falling arc is slow too. The slew column is the typical deck's slew at the arc's input (the ``tt`` section, generators free), and the load column is the table's centre. The paths of the block are driven through the same two stages, so that their first stage sees what a row saw.

Format
------

The first line is a comment that names the run, the corner, the corner's VPB and VNB from its library's ``voltage_map``, the block's sample count, the units and the quantile rule. The second line holds the column names. Times are in the Liberty header's time unit and capacitances in its capacitance unit (1ns and 1pF for sky130).

.. list-table::
   :header-rows: 1

   * - Column
     - Contents
   * - cell, pin, output, when
     - the arc, with the Liberty ``when`` of its state or empty
   * - edge
     - the output edge, ``rise`` or ``fall``
   * - slew, load
     - the reference point
   * - samples, failed
     - the samples that gave a delay, and those whose deck or crossing failed, which are never filled in; together they make the block
   * - delay_mean, delay_sigma
     - over the samples, sigma with n - 1
   * - delay_die_sigma
     - the delay sigma of the same arc over the die-only block, whose samples are the same dies without mismatch; 0.40 V and 25 C alone, empty elsewhere
   * - delay_own_sigma
     - the delay sigma over the mismatch block, the kit's ``tt_mm`` section with the wells at the library's bias, which is the cells' own mismatch alone; 0.40 V and 25 C alone, empty elsewhere
   * - delay_q01 to delay_q99
     - the 1, 5, 25, 50, 75, 95 and 99% quantiles
   * - transition_mean, transition_sigma, transition_q01 to transition_q99
     - the same of the output slew

Quantiles are empirical, Hyndman and Fan's definition 7: the p quantile of n sorted samples lies at rank h = (n - 1) p + 1, linear between the two order statistics around it. The 1% and 99% quantiles of a block of fewer than 200 samples are empty, never extrapolated. The report (build/report/distribution.md) gives each quantile at the reference point with its distribution-free 95% confidence interval: the order statistics whose ranks the binomial distribution of n and p places 2.5% into each tail, or unbounded on a side where no rank does. A block of 72 samples is the least that bounds both sides of the 5% and 95% quantiles, and CI runs 80.

The CI sample's file begins as follows (``ridge-bias --jobs 8 ci`` on the working tree that followed commit ccc13bd, with the NBB gated by the PBB and buffer 2 at 64 copies a side)::

    # run ci, corner tt_025C_0v40_fbb, VPB 0.011 V, VNB 0.393 V, block 80 samples, time unit 1ns, capacitance unit 1pF, quantiles by order statistics (Hyndman and Fan definition 7), 1% and 99% empty under 200 samples
    cell,pin,output,when,edge,slew,load,samples,failed,delay_mean,delay_sigma,delay_die_sigma,delay_own_sigma,delay_q01,delay_q05,delay_q25,delay_q50,delay_q75,delay_q95,delay_q99,transition_mean,transition_sigma,transition_q01,transition_q05,transition_q25,transition_q50,transition_q75,transition_q95,transition_q99
    xor2_1,A,X,B,fall,1385.16,0.00377958,80,0,8124.63,13339.2,5095.93,290.511,,822.507,1266.52,3331.08,9569.83,20691.1,,5174.28,9808.23,,404.522,686.925,2479.47,6883.56,12281.1,

xor2_1 A to X with B high falls in 3.33 us at the median over the 80 dies, 0.82 us at 5% and 20.7 us at 95%, behind an input edge of 1.39 us into 3.78 fF. Its sigma over the same dies without mismatch is 5.10 us, and over the cells' own mismatch alone 0.29 us.

The reader refuses a file whose first line is not the model's, with a missing, extra or reordered column, a garbled or non-finite number, an empty required field, a count that is not a whole number, a failed count below zero or one that does not make up the block with the samples, tails written under 200 samples or left empty at 200 or more, and quantiles that fall with p.

Playback
--------

``ridge-bias playback`` rebuilds the inverter path of the Monte Carlo and the adder's worst path from the file at tt_025C_0v40_fbb and runs each in ngspice, one deck holding every path, start edge and quantile side by side. A stage is a voltage-controlled source of gain 1 driving a lossless line (``z0=50``, ``td`` from the model) terminated in 50 ohm, so its far end is its input delayed by exactly TD. The path's delay is read from the raw file between the 50% crossings of its input and its last node.

A stage takes the row of its cell, arc, ``when`` and output edge. Its delay is scaled from the row's reference point to the stage's own input slew and load by the nominal library's tables: the row's quantile times the library's delay at the stage's point over that at the row's. The stage's input slew passes along the path through the library's transition tables, starting from the transition of the two driving inv_8 stages at the path's input slew.

The stages' quantiles are combined into the path's as follows. Each stage's deviation from its median, at probability p, splits into the share of its cells' own mismatch, k = delay_own_sigma / delay_sigma (at most 1), which is independent from stage to stage, and the rest, sqrt(1 - k^2), which every stage of one die shares. The shared parts add, the independent parts add in quadrature, and the two add in quadrature:

    Q(p) = sum M_i + sign(D) sqrt((sum sqrt(1 - k_i^2) d_i)^2 + sum (k_i d_i)^2), with d_i = f_i (Q_i(p) - M_i),

where M_i is the stage's scaled median, f_i its scale, Q_i(p) its row's quantile and D the sum of the d_i. Each stage's TD is its median plus its share of the path's deviation, in proportion to its d_i, so the lines add up to Q(p).

The cells' own mismatch is taken from the mismatch block and not inferred from the die-only block. In the die_mm block the generator's own devices carry mismatch too, so the bias that it applies no longer follows the die alone, and it moves the wells of every cell of the die together. The die-only block does not hold that spread, and the rule counts it as shared. For the row that Format shows, from ``ridge-bias --jobs 8 ci`` on the working tree that followed commit ccc13bd, the die-only and own sigmas in quadrature come to 38% of its 13.34 us sigma over the die_mm block, and k is 0.022. delay_die_sigma is written beside delay_own_sigma for a user who wants the die's share.

Each of the three quantiles (5, 50 and 95%) of each path and start edge is compared with the same quantile over the block's transistor-level samples of that path, and the bound is the specification's 10% over whole timed paths. A path that misses has every row it uses left out of the model's file at every point, and stands in signoff/pending under ``distribution:tt_025C_0v40_fbb:`` with its worst figure. ``ridge-bias ci`` fails when a path misses and is not listed, or is listed and passes. The main job lists its misses under ``distribution_run:`` itself, as it does the cells it leaves out.

In the same CI run both paths miss: their rows are left out of the file and stand in signoff/pending with their worst figures, and reports/distribution.md gives every path, start edge and quantile.

tests/test_distribution_built.py checks the file with a second simulation: the median delay of xor2_1 A to X falling with B high, an inverting arc that the file holds while inv_8's rows are left out, is the mean of two samples of the CI block, and each of their decks run again with an ngspice ``meas`` of that arc must give its delay within 1%, and the same holds for the median output slew, measured between the slew thresholds. After that run both passed (``pytest -m built`` on that build).

Runs
----

``ridge-bias ci`` writes the file at tt_025C_0v40_fbb from 80 samples of the die_mm block with 50 timed samples of the die-only and of the mismatch block beside it, and plays it back. ``make run`` (``ridge-bias all``, and ``ridge-bias montecarlo`` alone) writes it at every point of the Monte Carlo grid from 200 samples, under the fbb corner's name where the generator biases the cells and the zbb corner's where it withdraws both biases, and plays it back at 0.40 V and 25 C. Only tt_025C_0v40_fbb is judged by a playback. reports/distribution.md holds the report of one CI run.

The main job's model has not been written whole. In ``ridge-bias --jobs 6 montecarlo`` on commit cfb69ff, on the libraries of the ``make run`` of commit 6f8a61b, the die-only block ran whole in 14,342 CPU-seconds and the first 22 decks of the die_mm block took 245 CPU-seconds each on average (176 to 293), against 36.6 for the 212 decks of that block in the ``make run`` of commit 6f8a61b, before the distribution arcs, because each deck times 16 arcs and their drivers at all 15 points. The run was stopped there. The block of 200 samples would come to about 49,000 CPU-seconds, which takes the main job from about two hours to near four on eight cores.
