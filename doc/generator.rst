Body-bias generator
===================

The macro holds two generators of the forward body bias paper (section 2.1, Fig. 1), one for the PMOS wells (PBB) and one for the NMOS wells (NBB). Each has a two-transistor reference, a sensing stage and a buffer of two inverters. The subcircuits are in decks/generator.sp, and ridgebias/generator.py renders them with the sizes below, sweeps them and writes the report build/report/generator.md.

Circuit
-------

In the PBB generator the reference is the diode-connected M_A1 from VDD to N1 and M_B1 from N1 to ground with its gate at VDD and its n-well at ground. The sensing PMOS M_A2, the cells' own pfet_01v8_hvt at 1/0.15 um, conducts from VDD to N2 with its gate at N1, against the long NMOS sink M_B2. A weak M_A2 (low supply, low temperature, slow PMOS) leaves N2 low, and the buffer then pulls the PMOS wells to ground. The NBB generator is the mirror image, with the cells' own nfet_01v8 at 0.65/0.15 um sensing and a long PMOS sink, and its buffer pulls the NMOS wells to VDD. The NMOS M_B1 of the NBB reference has its p-well at VDD, so it sits in a deep n-well of its own.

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

Every device is a sky130_fd_pr device of the kit's combined models, section ``tt``.

.. list-table::
   :header-rows: 1

   * - Device
     - Type
     - W/L (um)
     - Multiplier
     - Set by
   * - M_A1
     - pfet_01v8
     - 1/0.15
     - 16 (PBB), 64 (NBB)
     - eq. 3. M_A1 and M_B1 are the same device, so V_N1 does not depend on their threshold. The multiplier holds VDD - V_N1 at 20% of VDD in the PBB reference at 0.45 V and 25 C.
   * - M_B1
     - pfet_01v8 (NBB: nfet_01v8)
     - 1/0.15
     - 1
     - eq. 2, forward-biased by its own source voltage
   * - M_B2
     - nfet_01v8 (NBB: pfet_01v8)
     - 0.42/20 (NBB: 1/4)
     - mul_n = 1, mul_p = 86
     - eq. 9 and 10. The multiplier is the one whose V_N2 = VDD/2 crossing lies nearest 0.45 V at 25 C in a DC sweep of 160 candidates side by side.
   * - buffer 1
     - nfet_01v8 0.42/4, pfet_01v8 1/0.25
     - 
     - 8 on the PMOS
     - eq. 4. The multiplier among powers of two whose switching point lies nearest VDD/2 at 0.45 V and 25 C.
   * - buffer 2
     - buffer 1 repeated
     -
     - 8 (PBB), 4 (NBB)
     - the loaded levels, below

A single sink device sets the PBB transition, at 0.454 V, and two of them would place it at 0.521 V, so the PBB multiplier can't be set more finely. In trial sweeps of the sensing stage the sink hardly weakened with length (a pfet_01v8 sink of 1/1 um gave the same transitions as one of 1/4 um, and an nfet_01v8 sink of 0.42/20 um moved the transition by 42 mV against one of 1/4 um), so a longer device does not help. The NBB sink is weaker per device, so its multiplier gives steps of about 1 mV. The device fits explain the weak effect of length: at zero gate bias each copy of the NBB sink conducts only the 10 fA floor of its drain junction, and the PBB sink about twice that, and the floor does not depend on length (doc/devices.rst, second stage on the leakage floor).

The NBB reference holds V_N1 further from ground than the PBB reference holds it from VDD. The forward-biased junction of the NBB's M_B1 (p-well at VDD) feeds N1 a current that the sensing NMOS sees as gate drive.

Operation over supply and temperature
-------------------------------------

The sweep runs VDD from 0.30 V to 0.80 V in 10 mV steps, one deck a temperature, at -15, 5, 25, 50 and 75 C (CI runs -15, 25 and 75 C). At 25 C both generators apply the bias below 0.45 V and withdraw it above. Cold weakens the sensing devices, so the NBB holds its bias up to 0.51 V at -15 C. At 75 C the PBB has withdrawn at every supply from 0.30 V, and the NBB holds its bias only below 0.36 V. The transition supply of each generator at each temperature is in the report.

The sky130 models are used only between -40 C and 100 C, the extremes of the kit's own hd Liberty corners, and the study refuses a temperature outside that range.

Every deck that holds a generator sets ``gmin=1e-18``, because the sink carries femtoamperes at -15 C and the default of 1e-12 S would swamp it. The deck renderer refuses a generator deck without that option. At 0.40 V and 25 C the loaded generator is solved again with ``gmin=1e-19``, and the study fails when any node moves by more than 1% of VDD. The same point is also solved as a single operating point, loaded and unloaded, and must agree with the sweep within 1 mV on every node and 1% on the supply current.

The wells as a load
-------------------

Under forward bias the source and drain junctions of every cell conduct, so the buffer can't hold the rail. The generator decks are therefore loaded with the wells of rtl/ks8.v, an 8-bit Kogge-Stone adder that Yosys maps onto the tt_025C_0v40_zbb library. Every cell of the mapped netlist is instantiated from the kit's SPICE netlist with its VPB on VBSP and its VNB on VBSN, and the adder's inputs are held at a = 0x5a, b = 0x33 and carry_in = 0. ABC rebuilds the prefix network as a ripple chain of nand2_1 and xor2_1, so the load is 25 nand2_1, 15 xor2_1, 4 inv_8 and 2 nand3_4. The bias of every fbb library is the loaded output at that library's supply and temperature.

The study also reports the current that each library cell draws from each well against the forward bias, averaged over its input vectors, from a DC sweep of each well alone (decks/cell_wells.sp).

Buffer 2 sets how far the loaded wells are pulled. Full forward bias breaks output levels, so buffer 2 is sized by the level scan below. Starting from one copy of buffer 1, the PBB and the NBB multipliers are doubled in turn while every library cell keeps each output within 10% of its rail at the loaded bias at 0.30 V and 0.40 V and 25 C, up to 64 copies. ``ridge-bias generator --size`` runs that search. It gave 8 for the PBB, where 16 left mux2i_1 at 87.6% of its swing at 0.30 V, and 4 for the NBB, where 8 left mux2i_1 at 89.6% at 0.30 V with its inputs at the library's own worst levels. At 0.40 V and 25 C the loaded generator then gives V_BSP = 0.246 V and V_BSN = 0.247 V against 0.400 V each unloaded, so the levels cost 0.154 V of PMOS bias and 0.153 V of NMOS bias.

Level scan
----------

At every loaded fbb point where a generator applies its bias, each library cell is solved at every input vector with its wells at the loaded values, and a cell whose output misses a rail by more than 10% of VDD is left out of that fbb library and listed with its level. The logic of each vector comes from the cell at 1.80 V with its wells at the rails. The scan starts with the inputs at the rails and is repeated with the inputs at the lowest logic-1 and the highest logic-0 level that the remaining cells output, because a cell in a design is driven by other cells. It ends when those levels move by at most 1 mV, and fails after five rounds. A point where both generators withdraw the bias has no fbb library, because it equals the zbb library.

Settling
--------

Power-up is a transient from 0 V to 0.30 V in 1 us at -15, 25 and 75 C with the adder's wells as load. The settling time of a node is the time after which it stays within 1% of VDD of its DC level at 0.30 V, and the study fails when a node is still outside that band at the end of the 40 s transient. The slowest node is the PBB's N2 at -15 C, where the sink's femtoamperes charge the gate capacitance of buffer 1.

Sign-off
--------

signoff/fbb_gen.toml judges the macro as a cell with no logic. Its bench is ``ridge-bias bench-generator``, which solves the unloaded macro at the corner that signoff sets, reads the raw file with the project's own reader and prints V_N1, V_N2, V_BSP and V_BSN of both generators and the two shares of VDD. The macro's specification is a row each for where it must apply and where it must withdraw each bias.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Corners
   * - pbb_applied
     - V_BSP at least 90% of VDD
     - 0.30 V and 0.40 V at -15 C and 25 C
   * - pbb_withdrawn
     - V_BSP at most 10% of VDD
     - 0.60 V at -15 C, 0.50 V and 0.80 V at 25 C, 0.30 V, 0.40 V and 0.80 V at 75 C
   * - nbb_applied
     - V_BSN at least 90% of VDD
     - 0.30 V and 0.40 V at -15 C and 25 C, 0.30 V at 75 C
   * - nbb_withdrawn
     - V_BSN at most 10% of VDD
     - 0.60 V at -15 C, 0.50 V and 0.80 V at 25 C, 0.40 V and 0.80 V at 75 C

The planted fault tests/faults/vbsn_read_as_vbsp.patch makes the raw reader return V_BSP for V_BSN. At 0.30 V and 75 C the PBB has withdrawn while the NBB applies its bias, so the fault fails nbb_applied there. The reader's comparison with spicelib (tests/test_raw.py) reads a sweep of the same generator at 75 C, tests/cases/raw_generator.raw, whose V_BSP and V_BSN differ at every point.

The fbb library of the CI sample, tt_025C_0v40_fbb, is judged in signoff/ridge.toml with VPB and VNB from corner parameters. ``ridge-bias ci`` fails when those parameters differ from the loaded output by more than 0.5 mV, so the library and signoff always simulate the same wells.
