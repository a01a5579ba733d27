Adder proof
===========

The proof maps an 8-bit Kogge-Stone adder onto a written library with Yosys, times it in OpenSTA and compares the path that OpenSTA finds longest with a transistor-level run of the whole mapped adder. ``ridge-bias proof`` runs it on the libraries in build/lib, ``ridge-bias ci`` at tt_025C_0v40_fbb and ``make run`` at every supply and bias state below. ridgebias/proof.py holds the study and sta/proof.tcl the timing.

Design
------

rtl/ks8.v computes the bit generate and propagate (carry_in folded into bit 0), three levels of black cells at spans 1, 2 and 4, and the sum from the bit propagate and the last level's generate. Each black cell is the module ks8_black under ``keep_hierarchy``, so that ABC maps every black cell on its own. The mapping script flattens the design after ABC, so the netlist that OpenSTA and ngspice read is flat and holds kit cells alone.

Without the hierarchy ABC maps the adder as a ripple chain (46 cells on the CI sample's tt_025C_0v40_fbb library, 16 of them on the worst path that the Monte Carlo times). With ``(* keep *)`` on the prefix wires instead, the wires stay, but ABC computes 17 of the 34 black-cell nets again from the inputs (g2[2] from a[1], a[2], b[1] and b[2], not from g1[2]) on the CI sample's tt_025C_0v40_zbb library. The check below rejects both.

The generator's well load and the Monte Carlo's adder path map the same file with the hierarchy and every keep removed, as ABC would map it freely. That keeps them at the ripple form on which they were built. signoff/pending carries the difference as ``todo:generator:proof-load``.

Prefix network check
--------------------

The mapped netlist is read from Yosys's JSON (``write_json``), never from its Verilog. For every span s and every bit i from s to 7, the generate and propagate nets of that level must be driven by cells of their own. Traced back through cells, the generate must read the previous level's generate and propagate of bit i and its generate of bit i - s, and nothing but nets of the previous level. The propagate must read the previous level's propagate of bits i and i - s in the same way. A netlist that lacks a net, or whose cone reaches past the previous level, fails with the nets it lacks.

Timing
------

The start point is driven at a stated input transition, the output slew of the library's own inv_8 at a fanout of four, and every output carries four inv_8 input pins. Both are read from the library of the point and given in the report.

OpenSTA lists the 400 longest paths of the adder. A path is taken when a vector of the other 16 inputs sensitises it statically. Under that vector, the start's edge must carry every pin of the path through the edge that OpenSTA reports, while every side input of the path's cells holds the same value before and after. The vectors are searched in full by evaluating the mapped netlist's functions from the library, all 65,536 at once, and the first in count order is taken. Where the longest path has no such vector, the next that has one is taken and the report says how many were passed over.

The path is then timed twice. Without case analysis OpenSTA takes the unconditional tables, which for a non-unate arc are the slowest of its side states. With the side inputs set by ``set_case_analysis`` and ``sta_cond_default_arcs_enabled`` at 0, only the ``when`` tables whose condition holds stay enabled. OpenSTA then writes SDF and reads it back, and the path from the SDF must give the same delay within 1e-4. Any OpenSTA warning or error fails the point. The same path with every edge reversed is timed as well, because the vector sensitises it too.

Transistor-level run
--------------------

The deck holds the whole mapped adder as a subcircuit of the project's extracted cells, every instance present, with VPB and VNB at the library's ``voltage_map``. The start ramps through the path's edge and back at the stated transition, the other inputs are held at the vector and every output carries the stated load. Each half of the transient runs twice OpenSTA's delay of its path after its ramp, so that a path slower than that, far past the bound, never crosses. The step is a tenth of the fastest slew on the path. gmin is 1e-15 S as in the cell decks, and abstol is 1e-15 A, because the deck reads voltages alone and ngspice stopped the adder's first time step at the cell decks' 1e-21 A ("Timestep too small" at tt_025C_0v40_zbb).

The delay runs from the start's 50% crossing to the end's, with each cell output on the path crossing in turn. A node of the path that never crosses fails the point, and is never taken as a delay.

Bound
-----

The delay from case analysis must lie within 10% of the transistor-level delay, the specification's bound over whole timed paths, for both edges of the start. It is an accuracy gate, so ``ridge-bias ci`` and ``ridge-bias all`` fail when a point misses or cannot be proved.

.. list-table::
   :header-rows: 1

   * - run
     - corners
   * - ``ridge-bias ci``
     - tt_025C_0v40_fbb on the CI sample's four cells
   * - ``make run`` and ``ridge-bias proof``
     - tt_025C_0v40_zbb, tt_025C_0v50_zbb and tt_025C_0v80_zbb, with fbb wherever that library is written (the generator withdraws the bias at 0.50 and 0.80 V at 25 C, so tt_025C_0v40_fbb alone)

reports/proof.md holds the figures of the last such run, with each path's stages and side inputs.
