import math
import re
from dataclasses import dataclass, field

import numpy as np

from . import deck, kit, logic, measure
from .corners import Corner
from .interp import bilinear
from .run import RunError

GMIN = 1e-15
# the dc decks read leakage and well currents down to femtoamperes once the junctions carry their geometry
ABSTOL = 1e-21
POINTS = 7
MAX_POINTS = 25
SLEW_SPAN = 150.0
LOAD_MIN = 0.5e-15
LEVEL_MARGIN = 0.1
# the largest error over a 7 by 7 grid of points across a table cell was up to 1.15 times the error at its centre
# (nand2_1 A to Y falling at tt_025C_1v80_zbb, 0.947 of the gate's bound against 0.823), so a centre answers for its
# whole interval at 1.15 times its own error
INTERVAL_FACTOR = 1.15
# refinement aims inside that because signoff's own transient differs from ours by up to 0.4% at grid points
REFINE_PCT = 4.5 / INTERVAL_FACTOR
REFINE_S = 1.8e-12 / INTERVAL_FACTOR
REFINE_ROUNDS = 8
# the load that stands for a cell's own capacitance in the floor's window, before the floor has measured its edges
LOAD_FLOOR_SHARE = 10.0
# The window ends this many estimates of the transient's own output edge after the input ramp, and starts a
# quarter of one before the input edge. Over the 40,150 edges of the nine cells at tt_025C_0v30_zbb,
# tt_n15C_0v30_zbb and tt_n15C_0v80_zbb with windows of five after two ramp times (ridge-bias cells on the working
# tree that followed commit cb7c76f) the latest output came within 2% of its final value 1.91 estimates after the
# ramp, and over 55,654 edges of a first make run on commit c110103, with three after two ramp times, 2.34 (nand3_4
# at tt_025C_1v80_zbb). A point whose
# output has not settled at the window end runs again in a deck of its own with the window after the ramp four
# times longer, and one whose output edge has fewer than EDGE_POINTS time points between its slew thresholds with a
# step four times finer, over at most RERUN_ROUNDS rounds before its cell is left out.
WINDOW_ESTIMATES = 3
LEAD_ESTIMATES = 0.25
# the floor's window stands on estimates at the load floor, which the edges of the tables once needed 4.1 of
FLOOR_ESTIMATES = 5
WINDOW_GROWTH = 4.0
STEP_GROWTH = 4.0
RERUN_ROUNDS = 3
# The largest step is a 40th of the transient's own output edge or of its input ramp, whichever is shorter. At
# tt_n15C_0v30_zbb inv_8's falling output at 471 us and 4.31 fF, with one to three time points between its slew
# thresholds under a step sized for the rising edge, read 28% slow in slew and 7.7% fast in delay; and at
# tt_n15C_0v80_zbb its rising delay at 1 ns and 1.14 fF read 1.2% fast at a 25th of the edge alone, which is six
# times the ramp.
EDGE_STEPS = 40
EDGE_POINTS = 10
# the step never falls below a 2000th of a window of 14 estimates, so that a shorter window keeps the same time
# points up to its end, and a slow ramp is not cut into more points than its output edge needs
STEP_SPAN_ESTIMATES = 14
MAX_STEPS = 2000
# the floor deck resolves the fastest edges of the corner before any estimate of them is measured
FLOOR_STEPS = 8000
GATE_PCT = 5.0
GATE_S = 2e-12
SETTLE_MARGIN = 0.02
# the floor's input edge is a tenth of the fastest estimate, so the measured output slew is the cell's own
FLOOR_INPUT_SHARE = 0.1
# the least output slew need not follow the fastest input: inv_8 at 1.8 V fell in 2.68 ps from a 2.72 ps
# input and in 2.72 ps from a near step, so the first slew index sits below the measured floor
FLOOR_SHARE = 0.8


class CellError(Exception):
    pass


class Unsettled(measure.MeasureError):
    """An output that has not reached its DC level at the window end."""


class Unresolved(measure.MeasureError):
    """An output edge with too few time points between its slew thresholds for its step."""


# failures that leave one cell out of one library while the study goes on
LEFT_OUT = (CellError, measure.MeasureError, RunError, deck.DeckError, kit.KitError)


@dataclass
class States:
    """DC results of every input vector of one cell at one corner."""
    cell: str
    corner: Corner
    inputs: list
    outputs: list
    levels: dict          # vector -> {output: volts}
    leakage: dict         # vector -> watts from all four supplies
    vpwr: dict            # vector -> watts from VPWR alone
    well: dict            # vector -> (amps out of VPB, amps into VNB)
    drive: dict           # vector -> {output: amps at half supply}
    load_floor: float = 0.0
    edges: dict = field(default_factory=dict)   # (state label, output edge) -> (delay, slew) at the slew floor

    def logic(self):
        table = {}
        for vector, levels in self.levels.items():
            bits = []
            for output in self.outputs:
                fraction = measure.level_fraction(levels[output], self.corner.vdd)
                if fraction >= 1 - LEVEL_MARGIN:
                    bits.append(1)
                elif fraction <= LEVEL_MARGIN:
                    bits.append(0)
                else:
                    raise CellError(f"{self.cell} {self.corner.name}: {output} at {fraction:.1%} of VDD for "
                                    f"{dict(zip(self.inputs, vector))}; no logic value")
            table[vector] = tuple(bits)
        return table

    def failing_levels(self, function):
        """Worst level per output where the DC output misses the rail that the function names."""
        worst = {}
        for vector, levels in self.levels.items():
            for index, output in enumerate(self.outputs):
                expected = function[vector][index]
                fraction = measure.level_fraction(levels[output], self.corner.vdd)
                if not measure.settled(levels[output], self.corner.vdd, expected, LEVEL_MARGIN):
                    held = fraction if expected else 1 - fraction
                    if output not in worst or held < worst[output][0]:
                        worst[output] = (held, dict(zip(self.inputs, vector)))
        return worst


@dataclass
class ArcState:
    pin: str
    output: str
    sense: str
    side: dict

    @property
    def when(self):
        return logic.when_text(self.side) if self.side else ""

    @property
    def label(self):
        tag = "_".join(f"{k}{v}" for k, v in self.side.items())
        return f"{self.pin}_{self.output}" + (f"_{tag}" if tag else "")

    def edges(self):
        """Output edge caused by the input rising, then by the input falling."""
        if self.sense == "positive_unate":
            return ("rise", "fall")
        return ("fall", "rise")


@dataclass
class Arc:
    pin: str
    output: str
    sense: str
    states: list
    conditional: bool


@dataclass
class Table:
    slews: np.ndarray
    loads: np.ndarray
    values: dict = field(default_factory=dict)   # quantity -> 2-d array [slew, load]


@dataclass
class CellResult:
    cell: str
    corner: Corner
    inputs: list
    outputs: list
    functions: dict
    states: States
    arcs: list
    tables: dict            # ArcState.label -> Table
    defaults: dict          # (pin, output) -> Table for non-unate default arcs
    capacitance: dict       # pin -> {"rise": F, "fall": F}
    worst: dict             # the largest error of interpolation at a simulated cell centre
    slews: np.ndarray = None
    loads: np.ndarray = None


def _vector_key(vector, pins):
    return tuple(vector[p] for p in pins)


def _common(corner):
    return dict(model_lib=kit.model_lib(), cell_netlist=kit.simulated_netlist(), section=corner.section,
                corner=corner.name, vdd=f"{corner.vdd:g}", vpb=f"{corner.vpb:g}", vnb=f"{corner.vnb:g}",
                gmin=f"{GMIN:g}", abstol=f"{ABSTOL:g}")


def states_deck(cell, corner, inputs_at=None):
    """DC states of every input vector; inputs_at gives the (low, high) input levels, the rails by default."""
    low, high = inputs_at if inputs_at is not None else (0.0, corner.vdd)
    pins = kit.subckt_pins(cell)
    inputs = kit.signal_pins(cell)
    outputs = list(kit.output_pins(cell))
    if not outputs:
        raise CellError(f"{cell}: no pin of the netlist reaches a drain or source")
    inputs = [p for p in inputs if p not in outputs]
    supply = {"VGND": "gnd", "VNB": "nb", "VPB": "pb", "VPWR": "pwr"}
    dut = " ".join(f"{supply[p]}_dut" if p in supply else (f"{p.lower()}_dut" if p in outputs else p.lower())
                   for p in pins)
    drv = " ".join(f"{supply[p]}_drv" if p in supply else (f"{p.lower()}_drv" if p in outputs else p.lower())
                   for p in pins)
    forces = "\n".join(f"vforce_{o.lower()} {o.lower()}_drv 0 {corner.vdd / 2:g}" for o in outputs)
    sources = "\n".join(f"v_{p.lower()} {p.lower()} 0 0" for p in inputs)
    saves = [f"{o.lower()}_dut" for o in outputs]
    saves += [f"i(v{s}_dut)" for s in ("pwr", "gnd", "pb", "nb")]
    saves += [f"i(vforce_{o.lower()})" for o in outputs]
    steps = []
    for vector in logic.vectors(inputs):
        for pin, bit in vector.items():
            steps.append(f"alter v_{pin.lower()} dc = {high if bit else low:g}")
        steps += ["op", "write out.raw"]
    return deck.make(f"states {cell} {corner.name}", "cell_states.sp", corner.temp, vectors=saves,
                     study="cells", part=cell, cell=kit.full_name(cell), dut_pins=dut, drv_pins=drv, forces=forces,
                     inputs=sources, saves=" ".join(saves), steps="\n".join(steps), **_common(corner)), \
        inputs, outputs


def read_states(cell, corner, plots, inputs, outputs):
    vectors = logic.vectors(inputs)
    if len(plots) != len(vectors):
        raise CellError(f"{cell} {corner.name}: {len(plots)} operating points for {len(vectors)} vectors")
    levels, leakage, vpwr, well, drive = {}, {}, {}, {}, {}
    volts = {"pwr": corner.vdd, "gnd": 0.0, "pb": corner.vpb, "nb": corner.vnb}
    for vector, plot in zip(vectors, plots):
        key = _vector_key(vector, inputs)
        levels[key] = {o: float(plot[f"{o.lower()}_dut"][0].real) for o in outputs}
        leakage[key] = -sum(volts[s] * float(plot[f"i(v{s}_dut)"][0].real) for s in volts)
        vpwr[key] = -corner.vdd * float(plot["i(vpwr_dut)"][0].real)
        # the leakage that the library states must stand far above abstol; VPWR's share alone only comes off the
        # switching energy, and at tt_n15C_0v80_zbb a21oi_2 with every input high draws -6.9e-19 A from VPWR
        # (its sign changes with abstol) beside 1.7e-15 A into VPB
        if abs(leakage[key]) < 1000 * ABSTOL * corner.vdd:
            raise CellError(f"{cell} at {corner.name}: the leakage {leakage[key]:.3g} W of {key} lies within a "
                            f"thousand times abstol ({ABSTOL:g} A) at VDD")
        well[key] = (-float(plot["i(vpb_dut)"][0].real), float(plot["i(vnb_dut)"][0].real))
        drive[key] = {o: abs(float(plot[f"i(vforce_{o.lower()})"][0].real)) for o in outputs}
    return States(cell, corner, inputs, outputs, levels, leakage, vpwr, well, drive)


def arcs_of(inputs, outputs, function):
    arcs = []
    for index, output in enumerate(outputs):
        table = {v: bits[index] for v, bits in function.items()}
        for pin in inputs:
            found = logic.sensitizing(inputs, table, pin)
            if not found:
                continue
            senses = {sense for _, sense in found}
            states = [ArcState(pin, output, sense, side) for side, sense in found]
            if len(senses) == 1:
                arcs.append(Arc(pin, output, senses.pop(), states, conditional=False))
            else:
                arcs.append(Arc(pin, output, "non_unate", states, conditional=True))
    return arcs


def final_vector(state, inputs, bit):
    return _vector_key({**state.side, state.pin: bit}, inputs)


def drive_current(states, state, edge):
    """Drive of the output at half supply in the state that the edge ends in."""
    rising_input = state.edges()[0] == edge
    vector = final_vector(state, states.inputs, 1 if rising_input else 0)
    current = states.drive[vector][state.output]
    if current <= 0:
        raise CellError(f"{states.cell}: no drive current for {state.label} {edge}")
    return current


# share of the swing between the slew thresholds, used only to size windows and axes
ESTIMATE_SWING = 0.6


def slew_estimate(states, state, edge, load):
    return ESTIMATE_SWING * load * states.corner.vdd / drive_current(states, state, edge)


def load_axis(cell):
    """Loads up to the largest max_capacitance that the kit states on any output of the cell."""
    return np.geomspace(LOAD_MIN, max(kit.limits(cell).max_capacitance.values()), POINTS)


def slew_axis(top, floor):
    """Up to the library's slew top, and down in the same ratio past the library's fastest edge."""
    if not floor > 0:
        raise CellError(f"slew floor {floor} is not positive")
    if not top > floor:
        raise CellError(f"slew top {top:.4g} s does not lie above the slew floor {floor:.4g} s")
    axis = list(np.geomspace(top / SLEW_SPAN, top, POINTS))
    ratio = axis[1] / axis[0]
    while axis[0] > FLOOR_SHARE * floor:
        axis.insert(0, axis[0] / ratio)
    return np.array(axis)


# the slew top lies this far above the largest output transition at a cell's top load, so that a path of the
# library's own cells at its max_capacitance stays inside the tables
RANGE_MARGIN = 1.1
# the tables end at this share of the least input slew at which a delay of the library reaches zero
CEILING_SHARE = 0.8


def delay_zero(slews, delays):
    """Least slew at which a delay reaches zero, interpolated in log slew, and the delay's slope there.

    None where the delay stays positive."""
    if delays[0] <= 0:
        return slews[0], (delays[1] - delays[0]) / (slews[1] - slews[0])
    for k in range(len(slews) - 1):
        if delays[k] > 0 >= delays[k + 1]:
            a, b = np.log(slews[k]), np.log(slews[k + 1])
            zero = float(np.exp(a + (b - a) * delays[k] / (delays[k] - delays[k + 1])))
            return zero, (delays[k + 1] - delays[k]) / (slews[k + 1] - slews[k])
    return None


def zero_beyond_reach(zero, slope):
    """True where the gate can't be met near a delay's zero.

    Within 2 GATE_S / |slope| of the zero the delay lies inside the gate's absolute bound. The refinement places
    rows no closer than the first slew interval over 2 ** REFINE_ROUNDS, so where that band is narrower, the
    cell centres next to the zero are held to a relative bound of a vanishing delay."""
    band = 2 * GATE_S / abs(slope) if slope else math.inf
    finest = (SLEW_SPAN ** (1 / (POINTS - 1)) - 1) * zero / 2 ** REFINE_ROUNDS
    return band < finest


def capped_top(top_load, transition, ceiling):
    """Largest load below which the output transition, proportional to load, stays under the ceiling."""
    if transition * RANGE_MARGIN <= ceiling:
        return top_load
    return top_load * ceiling / (transition * RANGE_MARGIN)


def edge_timing(states, state, in_edge, slew, load, header, stretch=1.0, fine=1.0):
    """Input ramp, quiet time before the input edge, window after it and largest step of the transient of one
    input edge.

    Window and step follow that transient's own output edge: its delay and slew at the slew floor, where the cell's
    own capacitance dominates, and the drive current over the load beyond the floor's. stretch lengthens the window
    after the ramp and keeps the step, so that the time points up to the shorter window's end stay the same; fine
    divides the step."""
    lower, upper = header.slew_thresholds["rise"]
    ramp = measure.ramp_time(slew, lower, upper, header.slew_derate)
    out_edge = state.edges()[0 if in_edge == "rise" else 1]
    found = states.edges.get((state.label, out_edge))
    if found is None:
        raise CellError(f"{states.cell}: {state.label} {out_edge} has no edge at the slew floor")
    delay, edge = found
    edge += slew_estimate(states, state, out_edge, max(load - LOAD_MIN, 0.0))
    settle = max(delay, 0.0) + edge
    lead = 0.05 * ramp + LEAD_ESTIMATES * settle
    phase = ramp + WINDOW_ESTIMATES * settle * stretch
    step = max(min(edge, ramp) / EDGE_STEPS, (2 * ramp + STEP_SPAN_ESTIMATES * settle) / MAX_STEPS) / fine
    return ramp, lead, phase, step


def _timing(states, state, slew, load, header, stretch=1.0, fine=1.0):
    """The timing of the input's rising transient, then of its falling one."""
    return [edge_timing(states, state, edge, slew, load, header, stretch, fine) for edge in ("rise", "fall")]


def edge_transients(sources, vdd, timings, nudge=False):
    """Control lines of one transient an input edge, rising then falling, each with its own timing; nudge ends
    every transient one step later.

    Each starts from the operating point of the vector it leaves, because after an edge the output settles long
    before the cell's inner nodes, which shifted a following edge's slew by 6%."""
    lines = []
    for (low, high), (ramp, lead, phase, step) in zip(((0, vdd), (vdd, 0)), timings):
        lines += [f"alter @{source}[pulse] = [ {low:g} {high:g} {lead:.6e} {ramp:.6e} {ramp:.6e} {4 * phase:.6e} "
                  f"{8 * phase:.6e} ]" for source in sources]
        lines += [f"tran {step:.4e} {lead + phase + (step if nudge else 0.0):.6e} 0 {step:.4e}", "write out.raw"]
    return lines


# ngspice 45 can stop a transient with a time step below its least one when its last time point falls a few
# zeptoseconds short of the stop time (o2bb2ai_1 at tt_n15C_0v80_zbb: 6.3e-22 s left of 0.432 us), so a deck that
# stops so runs once more with every transient a step longer
END_FAILURE = re.compile(r"TRAN:\s+Timestep too small")


def ended_short(outcome):
    return isinstance(outcome, RunError) and bool(END_FAILURE.search(str(outcome)))


def group_timing(states, arc_states, slew, load, header, stretch=1.0, fine=1.0):
    """One input ramp for several side states in one transient: for each input edge the longest lead and window and
    the finest step."""
    timings = [_timing(states, state, slew, load, header, stretch, fine) for state in arc_states]
    return [(found[0][0], max(t[1] for t in found), max(t[2] for t in found), min(t[3] for t in found))
            for found in zip(*timings)]


def arc_deck(cell, corner, arc_states, inputs, outputs, points, states, header, tag="table", scales=None,
             nudge=False):
    """The side states of one arc side by side, one copy of the cell a state with its own supply and input source,
    every copy driven by the same ramp into the same load in each transient; scales gives a point's window stretch
    and step division where they are not 1."""
    pins = kit.subckt_pins(cell)
    first = arc_states[0]
    if any((s.pin, s.output) != (first.pin, first.output) for s in arc_states):
        raise CellError(f"{cell}: the states of one arc deck must share their input and output")
    supply = {"VGND": "vgnd", "VNB": "vnb", "VPB": "vpb"}
    lines, saves = [], []
    for index, state in enumerate(arc_states):
        node = {p: f"s{index}_{p.lower()}" for p in pins if p not in supply}
        lines.append(f"* {state.label}")
        lines.append(f"vpwr{index} {node['VPWR']} 0 {corner.vdd:g}")
        lines.append(f"vin{index} {node[state.pin]} 0 pulse(0 {corner.vdd:g} 0 1 1 1 1)")
        lines += [f"v{index}_{p.lower()} {node[p]} 0 {corner.vdd * b:g}" for p, b in state.side.items()]
        lines.append(f"x{index} " + " ".join(supply.get(p) or node[p] for p in pins) + f" {kit.full_name(cell)}")
        lines.append(f"cload{index} {node[state.output]} 0 1f")
        lines += [f"c{index}_{o.lower()} {node[o]} 0 {LOAD_MIN:g}" for o in outputs if o != state.output]
        saves += [node[state.pin], node[state.output], f"i(vpwr{index})", f"i(vin{index})"]
    steps = []
    for slew, load in points:
        stretch, fine = (scales or {}).get((slew, load), (1.0, 1.0))
        timings = group_timing(states, arc_states, slew, load, header, stretch, fine)
        steps += [f"alter @cload{index}[capacitance] = {load:.6e}" for index in range(len(arc_states))]
        steps += edge_transients([f"vin{index}" for index in range(len(arc_states))], corner.vdd, timings, nudge)
    label = "+".join(state.label for state in arc_states)
    return deck.make(f"{tag} {cell} {label} {corner.name}", "cell_arc.sp", corner.temp, vectors=saves,
                     study="cells", part=cell, copies=len(arc_states), cell=kit.full_name(cell), arc=label,
                     instances="\n".join(lines), saves=" ".join(saves), steps="\n".join(steps), **_common(corner))


def edge_vectors(state, inputs, in_edge):
    """Input vectors before and after the arc's input edge."""
    rising = in_edge == "rise"
    return final_vector(state, inputs, 0 if rising else 1), final_vector(state, inputs, 1 if rising else 0)


def dc_levels(states, state, in_edge):
    """DC level of the arc's output in the state that the edge ends in, and in the state it starts from."""
    before, after = edge_vectors(state, states.inputs, in_edge)
    return states.levels[after][state.output], states.levels[before][state.output]


def _check_settled(t, vout, end, states, state, in_edge, what):
    """The output at the window end must lie within 2% of the swing of its own DC level, which may sit off the rail."""
    level, start = dc_levels(states, state, in_edge)
    final = measure.value_at(t, vout, end)
    vdd = states.corner.vdd
    if not measure.reached(final, level, start, SETTLE_MARGIN):
        raise Unsettled(f"{what} did not settle ({final / vdd:.1%} of VDD at the window end, "
                                   f"{abs(final - level) / abs(level - start):.1%} of the swing from its DC level "
                                   f"of {level / vdd:.1%})")


def check_resolved(t, vout, edge, vdd, header, start, end, what):
    """The output edge must hold EDGE_POINTS time points between its slew thresholds."""
    lower, upper = header.slew_thresholds[edge]
    found = measure.edge_points(t, vout, edge, vdd, lower, upper, start, end)
    if found < EDGE_POINTS:
        raise Unresolved(f"{what} holds {found} time points between its slew thresholds, fewer than {EDGE_POINTS}")


def measure_point(plots, corner, state, slew, load, states, header, index=0, leads=None):
    """Delays, slews, energies and input charges of both output edges, each from its own transient.

    index names the copy of the cell in an arc deck, and leads gives the quiet time before the input edge of each
    of the deck's two transients where it holds several states."""
    if len(plots) != 2:
        raise CellError(f"{state.label} at {slew:.3e} s, {load:.3e} F: {len(plots)} transients for two edges")
    if leads is None:
        leads = [timing[1] for timing in _timing(states, state, slew, load, header)]
    vdd = corner.vdd
    result = {}
    for plot, in_edge, out_edge, lead in zip(plots, ("rise", "fall"), state.edges(), leads):
        t = plot["time"].real
        vin = plot[f"s{index}_{state.pin.lower()}"].real
        vout = plot[f"s{index}_{state.output.lower()}"].real
        supply = -plot[f"i(vpwr{index})"].real * vdd
        charge = -plot[f"i(vin{index})"].real
        start, end = 0.5 * lead, float(t[-1])
        what = f"{state.label} {out_edge} at {slew:.3e} s, {load:.3e} F"
        _check_settled(t, vout, end, states, state, in_edge, what)
        check_resolved(t, vout, out_edge, vdd, header, start, end, what)
        lower, upper = header.slew_thresholds[out_edge]
        result[f"delay_{out_edge}"] = measure.delay(t, vin, vout, in_edge, out_edge, vdd,
                                                    header.input_threshold[in_edge],
                                                    header.output_threshold[out_edge], start, end)
        result[f"slew_{out_edge}"] = measure.slew(t, vout, out_edge, vdd, lower, upper, header.slew_derate,
                                                  start, end)
        before_vector, after_vector = edge_vectors(state, states.inputs, in_edge)
        leak = 0.5 * (_vpwr_leakage(states, before_vector) + _vpwr_leakage(states, after_vector))
        energy = measure.integral(t, supply, start, end) - leak * (end - start)
        if out_edge == "rise":
            energy -= load * vdd * vdd
        result[f"energy_{out_edge}"] = energy
        result[f"charge_{in_edge}"] = abs(measure.integral(t, charge, start, end))
    return result


def _vpwr_leakage(states, vector):
    return states.vpwr[vector]


def floor_timing(states, arc_states, header, fine=1.0, stretch=1.0):
    """Input ramp, lead, window and largest step of a floor deck: a near step, and a window that the slower edge of
    every state sets at the load floor, which stands for the cell's own capacitance before the floor measures it.
    stretch lengthens the window and fine divides the step."""
    lower, upper = header.slew_thresholds["rise"]
    edges = [(state, edge) for state in arc_states for edge in ("rise", "fall")]
    fastest = min(slew_estimate(states, state, edge, LOAD_MIN) for state, edge in edges)
    ramp = measure.ramp_time(FLOOR_INPUT_SHARE * fastest, lower, upper, header.slew_derate)
    settle = max(slew_estimate(states, state, edge, max(LOAD_MIN, states.load_floor)) for state, edge in edges)
    lead = 0.05 * ramp + settle
    phase = 2 * ramp + FLOOR_ESTIMATES * settle * stretch
    step = (2 * ramp + STEP_SPAN_ESTIMATES * settle) / FLOOR_STEPS / fine
    return ramp, lead, phase, step


def floor_deck(cell, corner, arc_states, states, header, fine=1.0, nudge=False, stretch=1.0):
    """Every side state of every arc of one cell side by side, each at the smallest load, driven by a near step."""
    pins = kit.subckt_pins(cell)
    supply = {p: p.lower() for p in kit.POWER_PINS}
    ramp, lead, phase, step = floor_timing(states, arc_states, header, fine, stretch)
    lines, saves = [], []
    for index, state in enumerate(arc_states):
        node = {p: f"s{index}_{p.lower()}" for p in pins if p not in supply}
        lines.append(f"* {state.label}")
        lines.append(f"vin{index} {node[state.pin]} 0 pulse(0 {corner.vdd:g} {lead:.6e} {ramp:.6e} {ramp:.6e} "
                     f"{4 * phase:.6e} {8 * phase:.6e})")
        lines += [f"v{index}_{p.lower()} {node[p]} 0 {corner.vdd * b:g}" for p, b in state.side.items()]
        lines.append(f"x{index} " + " ".join(supply.get(p) or node[p] for p in pins) + f" {kit.full_name(cell)}")
        lines += [f"c{index}_{o.lower()} {node[o]} 0 {LOAD_MIN:g}" for o in states.outputs]
        saves += [node[state.pin], node[state.output]]
    steps = edge_transients([f"vin{index}" for index in range(len(arc_states))], corner.vdd,
                            [(ramp, lead, phase, step)] * 2, nudge)
    made = deck.make(f"floor {cell} {corner.name}", "cell_floor.sp", corner.temp, vectors=saves, study="cells",
                     part=cell, copies=len(arc_states),
                     cell=kit.full_name(cell), instances="\n".join(lines), saves=" ".join(saves),
                     steps="\n".join(steps), **_common(corner))
    return made, (ramp, lead, phase)


def measure_floor(plots, corner, arc_states, states, timing, header):
    """Delay and output slew of both edges of every instance of a floor deck, one transient an edge:
    [(state, edge, delay, slew)]."""
    ramp, lead, phase = timing
    found = []
    for index, state in enumerate(arc_states):
        for plot, in_edge, out_edge in zip(plots, ("rise", "fall"), state.edges()):
            t = plot["time"].real
            vin = plot[f"s{index}_{state.pin.lower()}"].real
            vout = plot[f"s{index}_{state.output.lower()}"].real
            start, end = 0.5 * lead, float(t[-1])
            what = f"{state.label} {out_edge} at the slew floor"
            _check_settled(t, vout, end, states, state, in_edge, what)
            check_resolved(t, vout, out_edge, corner.vdd, header, start, end, what)
            lower, upper = header.slew_thresholds[out_edge]
            delay = measure.delay(t, vin, vout, in_edge, out_edge, corner.vdd, header.input_threshold[in_edge],
                                  header.output_threshold[out_edge], start, end)
            found.append((state, out_edge, delay, measure.slew(t, vout, out_edge, corner.vdd, lower, upper,
                                                               header.slew_derate, start, end)))
    return found


def centres(values):
    return (values[:-1] + values[1:]) / 2


def _midpoint_error(axis, values, k):
    """Linear-interpolation error at the middle of interval k, from second differences at its ends."""
    worst = 0.0
    h = axis[k + 1] - axis[k]
    for node in (k, k + 1):
        if 0 < node < len(axis) - 1:
            left = (values[node] - values[node - 1]) / (axis[node] - axis[node - 1])
            right = (values[node + 1] - values[node]) / (axis[node + 1] - axis[node])
            second = 2 * (right - left) / (axis[node + 1] - axis[node - 1])
            worst = max(worst, h * h / 8 * abs(second))
    return worst


def sign_change_slew(table, slew, load, quantity, actual):
    """Where a quantity changes sign along slew inside the missed interval, the slew of its zero, else None.

    Near a zero the relative bound can't be met by halving, so the row goes where the value crosses zero."""
    i = int(np.searchsorted(table.slews, slew) - 1)
    low, high = table.slews[i], table.slews[i + 1]
    below = bilinear(table.slews, table.loads, table.values[quantity], low, load)
    above = bilinear(table.slews, table.loads, table.values[quantity], high, load)
    for (s0, v0), (s1, v1) in (((low, below), (slew, actual)), ((slew, actual), (high, above))):
        if v0 == 0 or v1 == 0 or (v0 < 0) != (v1 < 0):
            root = s0 + (s1 - s0) * v0 / (v0 - v1) if v0 != v1 else s0
            width = high - low
            return float(min(max(root, low + 0.1 * width), high - 0.1 * width))
    return None


def split_axes(table, slew, load, quantity, tolerance):
    """Which axes to split for a missed centre: the one whose curvature explains the miss, or both."""
    i = int(np.searchsorted(table.slews, slew) - 1)
    j = int(np.searchsorted(table.loads, load) - 1)
    values = table.values[quantity]
    along_slew = max(_midpoint_error(table.slews, values[:, c], i) for c in (j, j + 1))
    along_load = max(_midpoint_error(table.loads, values[r, :], j) for r in (i, i + 1))
    split_slew = along_slew >= along_load or along_slew > tolerance
    split_load = along_load > along_slew or along_load > tolerance
    return split_slew, split_load


def slew_floor(runner, corner, entries, header):
    """Fastest output slew at the smallest load over every side state of every arc of the cells given, with each
    state's delay and slew there kept in its States for the windows and steps of the tables.

    entries: (cell, arc states, States) for each cell of the library. A cell whose floor edge has not settled
    runs again with a longer window, and one whose edge holds too few time points with a finer step, RERUN_ROUNDS
    times at most. Returns the fastest edge, or None when no cell could be measured, and the reason for each cell
    that could not."""
    failures, measured = {}, {}
    waiting = [(cell, arc_states, states, 1.0, 1.0) for cell, arc_states, states in entries]
    for round_ in range(RERUN_ROUNDS + 1):
        decks, owners = [], []
        for cell, arc_states, states, fine, stretch in waiting:
            try:
                made, timing = floor_deck(cell, corner, arc_states, states, header, fine, stretch=stretch)
            except LEFT_OUT as error:
                failures[cell] = f"slew floor: {error}"
                continue
            decks.append(made)
            owners.append((cell, arc_states, states, fine, stretch, timing))
        plots = runner.read(decks, f"cells {corner.name}", keep_going=True) if decks else {}
        for number, (made, (cell, arc_states, states, fine, stretch, timing)) in enumerate(zip(decks, owners)):
            if ended_short(plots[made.digest]):
                decks[number], _ = floor_deck(cell, corner, arc_states, states, header, fine, True, stretch)
                plots.update(runner.read([decks[number]], f"cells {corner.name}", keep_going=True))
        waiting = []
        for made, (cell, arc_states, states, fine, stretch, timing) in zip(decks, owners):
            try:
                found = _plots(plots[made.digest], 2, made)
                measured[cell] = (states, measure_floor(found, corner, arc_states, states, timing, header))
            except (Unsettled, Unresolved) as error:
                if round_ == RERUN_ROUNDS:
                    failures[cell] = f"slew floor: {error}"
                elif isinstance(error, Unsettled):
                    waiting.append((cell, arc_states, states, fine, stretch * WINDOW_GROWTH))
                else:
                    waiting.append((cell, arc_states, states, fine * STEP_GROWTH, stretch))
            except LEFT_OUT as error:
                failures[cell] = f"slew floor: {error}"
        if not waiting:
            break
    fastest = None
    for cell, (states, edges) in measured.items():
        for state, edge, delay, slew in edges:
            states.edges[(state.label, edge)] = (delay, slew)
            if fastest is None or slew < fastest["slew"]:
                fastest = {"slew": slew, "cell": cell, "arc": state.label, "edge": edge}
    return fastest, failures


def _plots(found, count, made):
    if isinstance(found, RunError):
        raise found
    if len(found) != count:
        raise CellError(f"{made.name}: {len(found)} analyses for {count}")
    return found


@dataclass
class Excluded:
    cell: str
    corner: str
    reason: str


def by_sense(arc_states):
    """The side states of an arc in one list a sense, so that the copies of one deck switch their outputs the same
    way: a non-unate arc's copies that rise and fall together would take the slower edge's window at the faster
    edge's step (25,000 time points a transient for mux2i_1's select at tt_n15C_0v30_zbb)."""
    found = {}
    for state in arc_states:
        found.setdefault(state.sense, []).append(state)
    return list(found.values())


def _group(key, state):
    """The arc that a table belongs to: its side states share their indices."""
    return key[0], state.pin, state.output


def _grid(slews, loads):
    return [(s, l) for s in slews for l in loads]


class Study:
    """Characterises a list of cells at one corner, phase by phase so that each phase fills the pool.

    A cell whose deck fails or whose point can't be measured is left out with the reason, and the rest go on."""

    def __init__(self, runner, corner, reference, cells, header=None, log=print):
        self.runner = runner
        self.corner = corner
        self.reference = reference
        self.cells = list(cells)
        self.header = header or kit.header()
        self.log = log
        self.excluded = []
        self.floor = None
        self.ceiling = None
        self.top = None
        self.zeros = []

    def _leave_out(self, cell, reason, plans=None, tables=None):
        self.excluded.append(Excluded(cell, self.corner.name, reason))
        self.log(f"{cell} left out of {self.corner.name}: {reason}")
        if plans is not None:
            plans.pop(cell, None)
        if tables is not None:
            for key in [k for k in tables if k[0] == cell]:
                del tables[key]

    def _gone(self):
        return {e.cell for e in self.excluded}

    def _states(self, corner):
        decks, meta = [], {}
        for cell in self.cells:
            if cell in self._gone():
                continue
            try:
                d, inputs, outputs = states_deck(cell, corner)
            except LEFT_OUT as error:
                self._leave_out(cell, f"DC states at {corner.name}: {error}")
                continue
            decks.append(d)
            meta[cell] = (d, inputs, outputs)
        plots = self.runner.read(decks, f"cells {corner.name}", keep_going=True) if decks else {}
        found = {}
        for cell, (d, inputs, outputs) in meta.items():
            try:
                found[cell] = read_states(cell, corner, _plots(plots[d.digest], len(logic.vectors(inputs)), d),
                                          inputs, outputs)
            except LEFT_OUT as error:
                self._leave_out(cell, f"DC states at {corner.name}: {error}")
        return found

    def _run_points(self, jobs):
        """jobs: list of (cell, arc states, points, tag), the states of one arc simulated together; returns for
        each job, point by point, a measured dict for each state, or the error.

        A point whose output has not settled runs again with a longer window, and one whose output edge is too
        coarse with a finer step, in RERUN_ROUNDS rounds at most; each keeps what an earlier round gave it."""
        found = self._run_once(jobs)
        scales = [{} for _ in jobs]
        for round_ in range(1, RERUN_ROUNDS + 1):
            again, owners, late, coarse = [], [], 0, 0
            for number, ((cell, arc_states, points, tag), measured) in enumerate(zip(jobs, found)):
                if isinstance(measured, Exception):
                    continue
                redo = {}
                for point, value in zip(points, measured):
                    if not isinstance(value, (Unsettled, Unresolved)):
                        continue
                    stretch, fine = scales[number].get(point, (1.0, 1.0))
                    if isinstance(value, Unsettled):
                        stretch *= WINDOW_GROWTH
                        late += 1
                    else:
                        fine *= STEP_GROWTH
                        coarse += 1
                    redo[point] = (stretch, fine)
                if redo:
                    scales[number].update(redo)
                    again.append((cell, arc_states, list(redo), f"{tag}-again{round_}", redo))
                    owners.append(number)
            if not again:
                break
            self.log(f"{self.corner.name}: {late} points run again with a longer window and {coarse} with a finer "
                     f"step (round {round_})")
            for number, job, measured in zip(owners, again, self._run_once(again)):
                if isinstance(measured, Exception):
                    found[number] = measured
                    continue
                redone = dict(zip(job[2], measured))
                found[number] = [redone.get(p, v) for p, v in zip(jobs[number][2], found[number])]
        results = []
        for (cell, arc_states, points, *_), measured in zip(jobs, found):
            if not isinstance(measured, Exception):
                measured = next((v for v in measured if isinstance(v, Exception)), measured)
            results.append(measured)
        return results

    def _run_once(self, jobs):
        """One deck a job; for each job a list with, point by point, the measured states or the point's error, or
        the deck's error. A job may end with the window stretch and step division of each of its points."""
        decks = []
        for cell, arc_states, points, tag, *scales in jobs:
            st = self.states[cell]
            try:
                decks.append(arc_deck(cell, self.corner, arc_states, st.inputs, st.outputs, points, st, self.header,
                                      tag, scales[0] if scales else None))
            except LEFT_OUT as error:
                decks.append(error)
        made = [d for d in decks if isinstance(d, deck.Deck)]
        plots = self.runner.read(made, f"cells {self.corner.name}", keep_going=True) if made else {}
        again = []
        for number, ((cell, arc_states, points, tag, *scales), d) in enumerate(zip(jobs, decks)):
            if isinstance(d, deck.Deck) and ended_short(plots[d.digest]):
                st = self.states[cell]
                decks[number] = arc_deck(cell, self.corner, arc_states, st.inputs, st.outputs, points, st,
                                         self.header, tag, scales[0] if scales else None, nudge=True)
                again.append(decks[number])
        if again:
            plots.update(self.runner.read(again, f"cells {self.corner.name}", keep_going=True))
        results = []
        for (cell, arc_states, points, *_), d in zip(jobs, decks):
            try:
                if not isinstance(d, deck.Deck):
                    raise d
                found = _plots(plots[d.digest], 2 * len(points), d)
            except LEFT_OUT as error:
                results.append(error)
                continue
            measured = []
            for number, (slew, load) in enumerate(points):
                leads = [timing[1] for timing in group_timing(self.states[cell], arc_states, slew, load, self.header)]
                try:
                    measured.append([measure_point(found[2 * number:2 * number + 2], self.corner, state, slew,
                                                   load, self.states[cell], self.header, index, leads)
                                     for index, state in enumerate(arc_states)])
                except measure.MeasureError as error:
                    kind = type(error) if isinstance(error, (Unsettled, Unresolved)) else measure.MeasureError
                    measured.append(kind(f"{d.name} at slew {slew:.4g} s, load {load:.4g} F: {error}"))
            results.append(measured)
        return results

    def run(self):
        self.excluded = []
        self.floor = None
        self.ceiling = None
        self.top = None
        reference = self._states(self.reference)
        self.states = reference if self.reference == self.corner else self._states(self.corner)
        plans = {}
        for cell in self.cells:
            if cell not in reference or cell not in self.states:
                continue
            ref = reference[cell]
            try:
                function = ref.logic()
                failing = self.states[cell].failing_levels(function)
                if failing:
                    self._leave_out(cell, ", ".join(f"{o} holds {held:.1%} of its swing at {when}"
                                                    for o, (held, when) in failing.items()))
                    continue
                arcs = arcs_of(ref.inputs, ref.outputs, function)
                if not arcs:
                    raise CellError(f"{cell}: no timing arc found")
                loads = load_axis(cell)
            except LEFT_OUT as error:
                self._leave_out(cell, str(error))
                continue
            self.states[cell].load_floor = loads[-1] / LOAD_FLOOR_SHARE
            plans[cell] = (function, arcs, None, loads)
        if not plans:
            return {}
        self.floor, failures = self._slew_floor(plans)
        for cell, reason in failures.items():
            self._leave_out(cell, reason, plans)
        if not plans:
            return {}
        transitions = self._slew_top(plans)
        if not transitions:
            return {}
        for cell, (function, arcs, _, loads) in list(plans.items()):
            try:
                plans[cell] = (function, arcs, slew_axis(self.top, self.floor["slew"]), loads)
            except LEFT_OUT as error:
                self._leave_out(cell, str(error), plans)
        done = self._slew_ceiling(plans, transitions)
        return self._tables(plans, done)

    def _probe_top(self, plans, slews):
        """Largest output transition of each cell at its top load, each arc state driven at the slew given."""
        jobs = [(cell, states, [(slews[cell], loads[-1])], "range")
                for cell, (_, arcs, _, loads) in plans.items() for arc in arcs for states in by_sense(arc.states)]
        found = {}
        for (cell, arc_states, _, _), values in zip(jobs, self._run_points(jobs)):
            if isinstance(values, Exception):
                self._leave_out(cell, f"range probe of {arc_states[0].pin} to {arc_states[0].output}: {values}",
                                plans)
                continue
            if cell in plans:
                found[cell] = max([found.get(cell, 0.0)] + [v[q] for v in values[0]
                                                              for q in ("slew_rise", "slew_fall")])
        return {cell: value for cell, value in found.items() if cell in plans}

    def _slew_top(self, plans):
        """The library's slew top: past the largest output transition at the top loads, and at the reference
        corner past the kit's own max_transition. Two probes, the second driven near the top it finds."""
        guess = {cell: max(slew_estimate(self.states[cell], s, e, loads[-1])
                           for a in arcs for s in a.states for e in ("rise", "fall"))
                 for cell, (_, arcs, _, loads) in plans.items()}
        kit_top = (max(v for cell in plans for v in kit.limits(cell).max_transition.values())
                   if self.corner.name == self.reference.name else 0.0)
        first = self._probe_top(plans, guess)
        if not first:
            return None
        drive = max(kit_top, RANGE_MARGIN * max(first.values()))
        second = self._probe_top(plans, {cell: drive for cell in plans})
        if not second:
            return None
        self.top = max(kit_top, RANGE_MARGIN * max(second.values()))
        widest = max(second, key=second.get)
        self.log(f"{self.corner.name}: slew top {self.top:.4g} s, past {widest}'s transition of "
                 f"{second[widest]:.4g} s at {plans[widest][3][-1]:.4g} F")
        return second

    def _slew_ceiling(self, plans, transitions):
        """Caps every table below the least input slew at which a delay of the library turns negative, where the
        gate can't be met near that zero (zero_beyond_reach).

        The zero moves with the load, so the tables end below it and each output's load ends where its output
        transition reaches that slew."""
        jobs = [(cell, states, [(slew, loads[0]) for slew in slews], "ceiling")
                for cell, (_, arcs, slews, loads) in plans.items() for arc in arcs for states in by_sense(arc.states)]
        measured = self._run_points(jobs) if jobs else []
        zeros, done = [], {}
        self.zeros = []
        for (cell, arc_states, points, _), values in zip(jobs, measured):
            if isinstance(values, Exception):
                self._leave_out(cell, f"slew ceiling probe of {arc_states[0].pin} to {arc_states[0].output}: "
                                      f"{values}", plans)
                continue
            for index, state in enumerate(arc_states):
                done[(cell, state.label)] = dict(zip(points, (v[index] for v in values)))
                for quantity in ("delay_rise", "delay_fall"):
                    found = delay_zero([p[0] for p in points], [v[index][quantity] for v in values])
                    if found is None:
                        continue
                    zero, slope = found
                    beyond = zero_beyond_reach(zero, slope)
                    self.zeros.append({"cell": cell, "arc": state.label, "quantity": quantity, "slew": float(zero),
                                       "slope": float(slope), "ceiling": bool(beyond)})
                    if beyond:
                        zeros.append((zero, cell, state.label, quantity))
        done = {key: values for key, values in done.items() if key[0] in plans}
        if not zeros:
            return done
        zero, cell, label, quantity = min(zeros)
        self.ceiling = CEILING_SHARE * zero
        self.top = min(self.top, self.ceiling)
        self.log(f"{self.corner.name}: slew ceiling {self.ceiling:.4g} s, below the zero of {cell} {label} "
                 f"{quantity} at {zero:.4g} s")
        for cell, (function, arcs, slews, loads) in list(plans.items()):
            try:
                top = capped_top(loads[-1], transitions[cell], self.ceiling)
                if top <= LOAD_MIN * 2:
                    raise CellError(f"{cell}: its output transition reaches the slew ceiling of "
                                    f"{self.ceiling:.4g} s at {top:.3g} F, too close to the least load of "
                                    f"{LOAD_MIN:g} F for a table")
                loads = np.geomspace(LOAD_MIN, top, POINTS)
                slews = slew_axis(self.top, self.floor["slew"])
            except LEFT_OUT as error:
                self._leave_out(cell, str(error), plans)
                continue
            # the load floor stands for the cell's own output and stack capacitance, which the ceiling does not
            # change: at tt_n15C_0v30_zbb a floor taken from the capped axis left six cells' rising outputs short
            # of their level at the window end
            plans[cell] = (function, arcs, slews, loads)
            for key in [k for k in done if k[0] == cell]:
                del done[key]
        return done

    def _slew_floor(self, plans):
        entries = [(cell, [s for a in arcs for s in a.states], self.states[cell])
                   for cell, (_, arcs, _, _) in plans.items()]
        fastest, failures = slew_floor(self.runner, self.corner, entries, self.header)
        if fastest:
            self.log(f"{self.corner.name}: fastest output slew {fastest['slew']:.4g} s ({fastest['cell']} "
                     f"{fastest['arc']} {fastest['edge']} at {LOAD_MIN:g} F)")
        return fastest, failures

    def _tables(self, plans, done=None):
        tables = {}
        for cell, (_, arcs, slews, loads) in plans.items():
            for arc in arcs:
                for state in arc.states:
                    known = dict((done or {}).get((cell, state.label), {}))
                    tables[(cell, state.label)] = (state, Table(slews.copy(), loads.copy()), known)
        self._fill(tables)
        errors = self._refine(tables)
        results = {}
        for cell, (function, arcs, slews, loads) in plans.items():
            if cell in self._gone():
                continue
            own = {label: t for (c, label), (_, t, _) in tables.items() if c == cell}
            worst = worst_centre(cell, errors)
            if worst["gate_miss"]:
                size = own.get(worst["arc"]) or next(t for label, t in own.items() if label.startswith(worst["arc"]))
                text = (f"between points, {worst['arc']} {worst['quantity']} misses by {worst['pct']:.1f}% "
                        f"({worst['error'] * 1e12:.3g} ps) at slew {worst['slew']:.4g} s, load {worst['load']:.4g} F "
                        f"with {len(size.slews)} x {len(size.loads)} points")
                self._leave_out(cell, text)
                continue
            defaults = {}
            for arc in arcs:
                if len(arc.states) > 1:
                    defaults[(arc.pin, arc.output)] = default_table([own[s.label] for s in arc.states])
            capacitance = self._capacitance(cell, arcs, tables)
            st = self.states[cell]
            functions = {o: logic.sum_of_products(st.inputs, [v for v, bits in function.items() if bits[i]])
                         for i, o in enumerate(st.outputs)}
            first = next(iter(own.values()))
            results[cell] = CellResult(cell, self.corner, st.inputs, st.outputs, functions, st, arcs, own,
                                       defaults, capacitance, worst, first.slews, first.loads)
        return results

    def _arc_points(self, tables, wanted, tag, what, keys=None):
        """Runs the points that each table still wants, one deck an arc with its side states together.

        Returns {key: {point: measured}} and, by cell, the first failure."""
        members, points = {}, {}
        for key, (state, table, _) in tables.items():
            if keys is not None and key not in keys:
                continue
            group = _group(key, state)
            members.setdefault(group, []).append(key)
            found = points.setdefault(group, [])
            found += [p for p in wanted(key) if p not in found]
        jobs, owners = [], []
        for group, keys_of in members.items():
            if not points[group]:
                continue
            for states in by_sense([tables[k][0] for k in keys_of]):
                jobs.append((group[0], states, points[group], tag))
                owners.append([k for k in keys_of if tables[k][0] in states])
        results, failed = {}, {}
        measured_all = self._run_points(jobs) if jobs else []
        for keys_of, (cell, _, wanted_points, _), measured in zip(owners, jobs, measured_all):
            if isinstance(measured, Exception):
                failed.setdefault(cell, f"{what} of {keys_of[0][1]}: {measured}")
                continue
            for index, key in enumerate(keys_of):
                results[key] = {point: values[index] for point, values in zip(wanted_points, measured)}
        return results, failed

    def _fill(self, tables, only=None):
        def missing(key):
            _, table, done = tables[key]
            return [p for p in _grid(table.slews, table.loads) if p not in done]

        found, failed = self._arc_points(tables, missing, "table", "table", only)
        for key, measured in found.items():
            tables[key][2].update(measured)
        for cell, reason in failed.items():
            self._leave_out(cell, reason, tables=tables)
        for key, (state, table, done) in tables.items():
            quantities = sorted(next(iter(done.values())).keys())
            table.values = {q: np.array([[done[(s, l)][q] for l in table.loads] for s in table.slews])
                            for q in quantities}

    def _refine(self, tables):
        """Simulates every cell centre; where interpolation misses, adds the midpoint on the axis that bends.

        Rows and columns go to the tables of the arc that missed alone. The side states of an arc share their
        indices, and their pointwise slowest table is held to the same bound at the same centres."""
        quantities = ("delay_rise", "delay_fall", "slew_rise", "slew_fall")
        seen = {key: {} for key in tables}
        for round_ in range(REFINE_ROUNDS + 1):
            found, failed = self._arc_points(
                tables, lambda key: [p for p in _grid(centres(tables[key][1].slews), centres(tables[key][1].loads))
                                     if p not in seen[key]], "centre", "cell centres")
            for key, measured in found.items():
                seen[key].update(measured)
            for cell, reason in failed.items():
                self._leave_out(cell, reason, tables=tables)
            errors = self._errors(tables, seen, quantities)
            split, count = {}, 0
            for key, (group, table, rows_found) in errors.items():
                for slew, load, quantity, pct, error, actual in rows_found:
                    tolerance = max(REFINE_PCT / 100 * abs(actual), REFINE_S)
                    if error <= tolerance:
                        continue
                    count += 1
                    rows, columns = split.setdefault(group, ({}, {}))
                    zero = sign_change_slew(table, slew, load, quantity, actual)
                    if zero is not None:
                        rows[zero] = max(rows.get(zero, 0.0), pct)
                        continue
                    by_slew, by_load = split_axes(table, slew, load, quantity, tolerance)
                    if by_slew:
                        rows[slew] = max(rows.get(slew, 0.0), pct)
                    if by_load:
                        columns[load] = max(columns.get(load, 0.0), pct)
            if not count or round_ == REFINE_ROUNDS:
                break
            grown = set()
            for group, (rows, columns) in split.items():
                for key, (state, table, _) in tables.items():
                    if _group(key, state) != group:
                        continue
                    slews = _grow(table.slews, rows)
                    loads = _grow(table.loads, columns)
                    if len(slews) == len(table.slews) and len(loads) == len(table.loads):
                        continue
                    table.slews, table.loads = slews, loads
                    grown.add(key)
            if not grown:
                break
            self.log(f"{self.corner.name}: refining {len(grown)} tables after {count} misses")
            self._fill(tables, only=grown)
        return {key: found for key, (_, _, found) in self._errors(tables, seen, quantities).items()}

    @staticmethod
    def _errors(tables, seen, quantities):
        """Centre errors of every written table: each state's of a non-unate arc, the only one of a single-state
        arc, and the pointwise slowest of every arc with several states.

        A unate arc with several side states is written as its pointwise slowest alone, so its states' own tables
        are not judged. Returns key -> (arc group, table, errors); a slowest table's key is the cell with the arc's
        pin and output."""
        found, members = {}, {}
        for key, (state, _, _) in tables.items():
            members.setdefault(_group(key, state), []).append(key)
        for group, keys in members.items():
            senses = {tables[k][0].sense for k in keys}
            if len(keys) == 1 or len(senses) > 1:
                for key in keys:
                    found[key] = (group, tables[key][1], Study._centre_errors(tables[key][1], seen[key], quantities))
            if len(keys) < 2:
                continue
            merged = default_table([tables[k][1] for k in keys])
            rows = []
            for slew, load in _grid(centres(merged.slews), centres(merged.loads)):
                points = [seen[k].get((slew, load)) for k in keys]
                if any(p is None for p in points):
                    raise CellError(f"{group[0]} {group[1]} to {group[2]}: a side state lacks the centre at slew "
                                    f"{slew:.4g} s, load {load:.4g} F")
                for quantity in quantities:
                    estimate = bilinear(merged.slews, merged.loads, merged.values[quantity], slew, load)
                    values = [p[quantity] for p in points]
                    # the unconditional table's delay is the slowest state's, and its slew may be any state's
                    if quantity.startswith("delay"):
                        actual = max(values)
                    else:
                        actual = min(max(estimate, min(values)), max(values))
                    error = abs(estimate - actual)
                    pct = 100 * error / abs(actual) if actual else math.inf
                    rows.append((slew, load, quantity, pct, error, actual))
            found[(group[0], f"{group[1]}_{group[2]}")] = (group, merged, rows)
        return found

    @staticmethod
    def _centre_errors(table, seen, quantities):
        found = []
        for slew, load in _grid(centres(table.slews), centres(table.loads)):
            values = seen.get((slew, load))
            if values is None:
                raise CellError(f"a table lacks the centre at slew {slew:.4g} s, load {load:.4g} F")
            for quantity in quantities:
                estimate = bilinear(table.slews, table.loads, table.values[quantity], slew, load)
                actual = values[quantity]
                error = abs(estimate - actual)
                pct = 100 * error / abs(actual) if actual else math.inf
                found.append((slew, load, quantity, pct, error, actual))
        return found

    def _capacitance(self, cell, arcs, tables):
        found = {}
        st = self.states[cell]
        for arc in arcs:
            if arc.pin in found:
                continue
            state, table, done = tables[(cell, arc.states[0].label)]
            middle = (table.slews[len(table.slews) // 2], table.loads[len(table.loads) // 2])
            values = done[middle]
            found[arc.pin] = {edge: values[f"charge_{edge}"] / st.corner.vdd for edge in ("rise", "fall")}
        return found


def worst_centre(cell, errors):
    """The interval whose error, its centre's times INTERVAL_FACTOR, stands furthest past the bound of the
    unseen-points gate, or nearest it."""
    worst = None
    for (owner, label), rows in errors.items():
        if owner != cell:
            continue
        for slew, load, quantity, pct, error, actual in rows:
            bound = max(GATE_PCT / 100 * abs(actual), GATE_S)
            score = INTERVAL_FACTOR * error / bound
            if worst is None or score > worst["score"]:
                worst = {"arc": label, "slew": slew, "load": load, "quantity": quantity, "pct": pct,
                         "error": error, "score": score, "gate_miss": INTERVAL_FACTOR * error > bound}
    if worst is None:
        raise CellError(f"{cell}: no cell centre was simulated")
    return worst


def _grow(axis, wanted):
    """Adds the points named in wanted (point -> worst miss) inside the axis, largest miss first, up to MAX_POINTS.

    A point that lies on the axis already, or outside it, is not added."""
    room = MAX_POINTS - len(axis)
    inside = [(pct, value) for value, pct in wanted.items()
              if axis[0] < value < axis[-1] and not np.any(np.isclose(axis, value, rtol=1e-9, atol=0))]
    if room <= 0 or not inside:
        return axis
    chosen = []
    for pct, value in sorted(inside, reverse=True):
        if len(chosen) == room:
            break
        if not any(math.isclose(value, c, rel_tol=1e-9) for c in chosen):
            chosen.append(value)
    return np.array(sorted(list(axis) + chosen))


def default_table(tables):
    """Pointwise slowest of several side-state tables: each edge keeps the delay, slew and energy of that state."""
    first = tables[0]
    for other in tables[1:]:
        if not (np.array_equal(other.slews, first.slews) and np.array_equal(other.loads, first.loads)):
            raise CellError("side-state tables of one arc have different indices")
    shape = (len(first.slews), len(first.loads))
    merged = Table(first.slews.copy(), first.loads.copy())
    for edge in ("rise", "fall"):
        for index, table in enumerate(tables):
            for quantity in (f"delay_{edge}", f"slew_{edge}", f"energy_{edge}"):
                values = table.values.get(quantity)
                if values is None or np.shape(values) != shape or not np.all(np.isfinite(values)):
                    raise CellError(f"side state {index} of an arc lacks a value of {quantity} at some point")
        stack = np.stack([t.values[f"delay_{edge}"] for t in tables])
        choice = np.argmax(stack, axis=0)
        for quantity in (f"delay_{edge}", f"slew_{edge}", f"energy_{edge}"):
            values = np.stack([t.values[quantity] for t in tables])
            merged.values[quantity] = np.take_along_axis(values, choice[None], axis=0)[0]
    return merged
