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

The CI sample's file begins as follows (the clean run of ``bash .ci/run`` on commit 31622bb)::

    # run ci, corner tt_025C_0v40_fbb, VPB 0.011 V, VNB 0.364 V, block 80 samples, time unit 1ns, capacitance unit 1pF, quantiles by order statistics (Hyndman and Fan definition 7), 1% and 99% empty under 200 samples
    cell,pin,output,when,edge,slew,load,samples,failed,delay_mean,delay_sigma,delay_die_sigma,delay_own_sigma,delay_q01,delay_q05,delay_q25,delay_q50,delay_q75,delay_q95,delay_q99,transition_mean,transition_sigma,transition_q01,transition_q05,transition_q25,transition_q50,transition_q75,transition_q95,transition_q99
    inv_8,A,Y,,fall,1599.42,0.0644142,80,0,3758.63,3555,3519.15,134.443,,1011.05,1400.92,2555.59,4536.67,11936.3,,2526.7,2460.14,,465.34,716.461,1597.34,3765.73,6893.75,

inv_8 A to Y falls in 2.56 us at the median over the 80 dies, 1.01 us at 5% and 11.9 us at 95%, behind an input edge of 1.60 us into 64.4 fF. Its sigma over the same dies without mismatch is 3.52 us, and over the cells' own mismatch alone 0.134 us.

The reader refuses a file with a missing or extra column, a garbled or non-finite number, an empty required field, a failed count below zero or one that does not make up the block with the samples, tails written under 200 samples, and quantiles that fall with p.

Playback
--------

``ridge-bias playback`` rebuilds the inverter path of the Monte Carlo and the adder's worst path from the file at tt_025C_0v40_fbb and runs each in ngspice, one deck holding every path, start edge and quantile side by side. A stage is a voltage-controlled source of gain 1 driving a lossless line (``z0=50``, ``td`` from the model) terminated in 50 ohm, so its far end is its input delayed by exactly TD. The path's delay is read from the raw file between the 50% crossings of its input and its last node.

A stage takes the row of its cell, arc, ``when`` and output edge. Its delay is scaled from the row's reference point to the stage's own input slew and load by the nominal library's tables: the row's quantile times the library's delay at the stage's point over that at the row's. The stage's input slew passes along the path through the library's transition tables, starting from the transition of the two driving inv_8 stages at the path's input slew.

The stages' quantiles are combined into the path's as follows. Each stage's deviation from its median, at probability p, splits into the share of its cells' own mismatch, k = delay_own_sigma / delay_sigma, which is independent from stage to stage, and the rest, sqrt(1 - k^2), which every stage of one die shares. The shared parts add, the independent parts add in quadrature, and the two add in quadrature:

    Q(p) = sum M_i + sign(D) sqrt((sum sqrt(1 - k_i^2) d_i)^2 + sum (k_i d_i)^2), with d_i = f_i (Q_i(p) - M_i),

where M_i is the stage's scaled median, f_i its scale and D the sum of the d_i. Each stage's TD is its median plus its share of the path's deviation, so the lines add up to Q(p).

The die-only sigma understates the shared part. In the die_mm block the generator's own devices carry mismatch too, and it moves the wells of every cell of the die together. At 0.40 V and 25 C 37 of the 80 die_mm samples of the CI block keep both biases applied, while the die-only block's generators follow the die alone, and inv_8 A to Y falling spreads 3.37 us over the die-only block against 3.20 us over die_mm. The cells' own mismatch is therefore taken from the mismatch block, and delay_die_sigma is written beside it for a user who wants the die's share.

Each of the three quantiles (5, 50 and 95%) of each path and start edge is compared with the same quantile over the block's transistor-level samples of that path, and the bound is the specification's 10% over whole timed paths. A path that misses has every row it uses left out of the model's file at every point, and stands in signoff/pending under ``distribution:tt_025C_0v40_fbb:`` with its worst figure. ``ridge-bias ci`` fails when a path misses and is not listed, or is listed and passes. The main job lists its misses under ``distribution_run:`` itself, as it does the cells it leaves out.

In the clean run of commit 31622bb the inverter path came within 8.0% at every quantile and start edge. The adder's path missed by up to 32.7% (its median with the start falling, 49.48 us against 73.55 us), and its rows stand in signoff/pending. In the clean run of commit e3140f9, before buffer 2 was sized again, each of its misses lay inside the sampled quantile's own 95% interval, so 80 samples could not tell it from sampling, but the bound is held to the sampled figure all the same, and scaled from the rows at their 13 fF table centre, its nand2_1 stages at 1.94 fF came out 28% to 33% low at their median and those at 5.55 fF 14% to 20% high.

tests/test_distribution_built.py checks the file with a second simulation: the median delay of inv_8 A to Y falling is the mean of two samples of the CI block, and each of their decks run again with an ngspice ``meas`` of that arc must give its delay within 1%, and the same holds for the median output slew, measured between the slew thresholds. In ``ridge-bias ci`` on the working tree of commit ab21d9f both passed, and the two delays agreed with their samples to the seven digits that ngspice prints.

Runs
----

``ridge-bias ci`` writes the file at tt_025C_0v40_fbb from 80 samples of the die_mm block with 50 timed samples of the die-only and of the mismatch block beside it, and plays it back. ``make run`` (``ridge-bias all``, and ``ridge-bias montecarlo`` alone) writes it at every point of the Monte Carlo grid from 200 samples, under the fbb corner's name where the generator biases the cells and the zbb corner's where it withdraws both biases, and plays it back at 0.40 V and 25 C. Only tt_025C_0v40_fbb is judged by a playback. reports/distribution.md holds the report of one CI run.

The main job's model has not been written whole. In ``ridge-bias --jobs 6 montecarlo`` on commit cfb69ff, on the libraries of the ``make run`` of commit 6f8a61b, the die-only block ran whole in 14,342 CPU-seconds and the first 22 decks of the die_mm block took 245 CPU-seconds each on average (176 to 293), against 36.6 for the 212 decks of that block in the ``make run`` of commit 6f8a61b, before the distribution arcs, because each deck times 16 arcs and their drivers at all 15 points. The run was stopped there. The block of 200 samples would come to about 49,000 CPU-seconds, which takes the main job from about two hours to near four on eight cores.
