import hashlib
import json
import math
import os
import pickle
import re
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np
from scipy import integrate, special, stats

from . import coverage, deck, devices, die, generator, kit, logic, mcparts, measure, netlist
from .run import RunError

DIE, DIE_MM, MISMATCH = "die", "die_mm", "mismatch"
SECTIONS = {DIE: "die", DIE_MM: "die_mm", MISMATCH: "tt_mm"}
# studies whose samples each load a die of their own, drawn from the kit's process statistics
DRAWN = (DIE, DIE_MM)
# the kit's own Monte Carlo section, whose draws are made again for every device instance under ngspice
KIT_SECTION = "mc"
KIT_STUDY = "montecarlo mc sweeps"
SEED_BASE = 1000
SUPPLIES = generator.LIBRARY_SUPPLIES
TEMPS = generator.LIBRARY_TEMPS
CI_TEMPS = (25.0,)
REFERENCE_POINT = (0.40, 25.0)
CI_DELAY_POINTS = (REFERENCE_POINT,)

BIAS_LIMIT_V = 0.05
DELAY_MEAN_LIMIT = 0.10
DELAY_SIGMA_LIMIT = 0.25
# the reduced load must give the loaded generator's outputs within the 10 mV that every fbb library is held to
LOAD_LIMIT_V = 0.010

GMIN = deck.GENERATOR_GMIN
ABSTOL = generator.ABSTOL
# the timed circuits hold cells alone: at 1e-18 A the path's transient at -15 C and 0.80 V stopped on a timestep too
# small, and 1e-16 A lies a hundred times below the least standing current they read (2e-14 A there)
TRANSIENT_ABSTOL = 1e-16
SWEEP_DRAIN = devices.MISMATCH_DRAIN
GATE_SWEEP = (-0.5, 0.5, 0.01)
SWEEP_ROLES = ("PBB M_A2", "PBB M_B2", "NBB M_A2", "NBB M_B2", "PBB M_A1", "NBB M_A1")
CELL_ROLES = {"rise": "PBB M_A2", "fall": "NBB M_A2"}      # the cells' PMOS and NMOS are these devices
CLASS_NETWORK = {"rise": "PBB", "fall": "NBB"}

# the timed circuits, loaded by the sample decks' control lines
CIRCUITS = kit.MODELS_DIR.parent / "circuits"

PATH_CELL = "inv_8"
PATH_STAGES = 4
FANOUT = 4
REFERENCE_CELLS = ("inv_8", "nand2_1")
REFERENCE_LIBRARY = "tt_025C_0v40_fbb"
WINDOW_FACTOR = 3.0
STEPS_PER_EDGE = 10
MAX_STEPS = 4000
# the typical decks size their windows from the library's fbb tables, which a withdrawn bias outlasts about tenfold
# at 0.40 V and 25 C; a typical deck that does not cross at a point runs again with that point's windows grown
ROUGH_FACTOR = 15.0
WINDOW_GROWTH = 10.0
TYPICAL_ROUNDS = 3
SAMPLE_ROUNDS = 3
QUANTILES = (0.00135, 0.02275, 0.15866, 0.5, 0.84134, 0.97725, 0.99865)
HISTOGRAM_BINS = np.linspace(-0.2, 0.2, 9)


class MonteCarloError(Exception):
    pass


# the adder's wells as one instance a cell and input state

def cell_functions(library):
    """Output pin -> function of every cell of a written library (parsed by coverage.read), by full cell name."""
    found = {}
    for cell in library.children("cell"):
        outputs = {}
        for pin in cell.children("pin"):
            if pin.attributes.get("direction") == "output":
                function = pin.attributes.get("function")
                if not function:
                    raise MonteCarloError(f"{cell.args[0]} pin {pin.args[0]} has no function")
                outputs[pin.args[0]] = function
        found[cell.args[0]] = outputs
    return found


def settle_logic(mapped, functions, rest):
    """Every net's logic value with the design's inputs held at rest."""
    values = {netlist.LOW: 0, netlist.HIGH: 1}
    for port in mapped.ports:
        if port.direction != "input":
            continue
        bus, _, bit = port.name.partition("[")
        if bus not in rest:
            raise MonteCarloError(f"input {port.name} of {mapped.top} has no rest value")
        values[port.net] = (rest[bus] >> (int(bit.rstrip("]")) if bit else 0)) & 1
    try:
        return netlist.settle(mapped, functions, values, lambda function, state: int(logic.evaluate(function, state)))
    except (netlist.NetlistError, logic.LogicError) as error:
        raise MonteCarloError(str(error)) from None


def load_groups(mapped, functions, rest):
    """(cell, input vector) -> count over the instances of the design at rest."""
    values = settle_logic(mapped, functions, rest)
    groups = {}
    for instance in mapped.instances:
        outputs = functions[kit.full_name(instance.cell)]
        vector = tuple(sorted((p, values[n]) for p, n in instance.pins.items() if p not in outputs))
        key = (kit.full_name(instance.cell), vector)
        groups[key] = groups.get(key, 0) + 1
    return groups


def reduced_load(groups, counts, cells_path, name="ridge_mc_load"):
    """A generator.Load with one kit cell a group, its count as the instance multiplier."""
    lines = [f".subckt {name} vdd vss vpb vnb"]
    for number, ((cell, vector), count) in enumerate(sorted(groups.items())):
        state = dict(vector)
        words = [f"xg{number}"]
        for pin in kit.subckt_pins(cell):
            if pin in ("VPWR", "VGND", "VPB", "VNB"):
                words.append({"VPWR": "vdd", "VGND": "vss", "VPB": "vpb", "VNB": "vnb"}[pin])
            elif pin in state:
                words.append("vdd" if state[pin] else "vss")
            else:
                words.append(f"g{number}_{pin.lower()}")
        words += [cell, f"m={count}"]
        lines.append(" ".join(words))
    lines.append(f".ends {name}")
    return generator.Load("\n".join(lines) + "\n", f"xload vdd 0 vpb vnb {name}\n", dict(counts),
                          cells=cells_path, junction=generator.well_junction(counts))


def adder_groups(library, workdir, rest=generator.REST):
    """The groups of the adder that generator.adder_load has mapped into workdir."""
    _, top = generator.ADDER
    mapped = netlist.read_mapped(Path(workdir) / f"{top}_mapped.json", top)
    functions = cell_functions(coverage.read(Path(library).read_text()))
    return load_groups(mapped, functions, rest), netlist.counts(mapped)


# reference arcs from the written library

@dataclass(frozen=True)
class Arc:
    cell: str
    pin: str
    output: str
    side: tuple            # (pin, bit) of every other input
    negative: bool
    slew: float            # s, the table's centre
    load: float            # F
    delay: tuple           # (rise, fall) of the output at the centre, s
    transition: tuple

    @property
    def label(self):
        return f"{self.cell} {self.pin}->{self.output}"

    def out_edge(self, in_edge):
        return {"rise": "fall", "fall": "rise"}[in_edge] if self.negative else in_edge


def library_cell(library, cell):
    full = kit.full_name(cell)
    group = next((c for c in library.children("cell") if c.args[0] == full), None)
    if group is None:
        raise MonteCarloError(f"{full} is not in the library")
    return full, group


def reference_arcs(library, header, names=REFERENCE_CELLS):
    templates = {g.args[0]: g for g in library.children("lu_table_template")}
    functions = cell_functions(library)
    found = []
    for name in names:
        full, group = library_cell(library, name)
        inputs = [p.args[0] for p in group.children("pin") if p.attributes.get("direction") == "input"]
        for pin in group.children("pin"):
            if pin.attributes.get("direction") != "output":
                continue
            function = functions[full][pin.args[0]]
            table = {tuple(v[p] for p in inputs): int(logic.evaluate(function, v)) for v in logic.vectors(inputs)}
            for timing in pin.children("timing"):
                related = timing.attributes.get("related_pin")
                sense = timing.attributes.get("timing_sense")
                if "when" in timing.attributes or sense not in ("negative_unate", "positive_unate"):
                    continue
                sides = [s for s, found_sense in logic.sensitizing(inputs, table, related) if found_sense == sense]
                if not sides:
                    raise MonteCarloError(f"{full} {related}: no side state gives its {sense} sense")
                parts = {}
                for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                    groups = timing.children(kind)
                    if len(groups) != 1:
                        raise MonteCarloError(f"{full} {related}->{pin.args[0]} has {len(groups)} {kind} tables")
                    parts[kind] = coverage._table(groups[0], templates, f"{full} {related}")
                slews, loads, variable, values = parts["cell_rise"]
                if loads is None:
                    raise MonteCarloError(f"{full} {related}: the delay table has no load index")
                i, j = len(slews) // 2, len(loads) // 2
                pick = {k: v[3][i][j] * header.time for k, v in parts.items()}
                found.append(Arc(name, related, pin.args[0], tuple(sorted(sides[0].items())),
                                 sense == "negative_unate", slews[i] * header.time, loads[j] * header.capacitance,
                                 (pick["cell_rise"], pick["cell_fall"]),
                                 (pick["rise_transition"], pick["fall_transition"])))
    return found


# the sample deck

@dataclass(frozen=True)
class Plan:
    """What a sample deck holds; equal plans give decks that differ only in model library, section and seed."""
    study: str
    temps: tuple
    supplies: tuple
    delay_points: tuple        # empty for a deck of bias and thresholds alone
    arcs: tuple
    estimates: tuple           # (key, value): the path's input slew at a point, and the least and greatest delay or
                               # slew of each group of transients there in each state, in s, for the windows
    fanout_load: float = 0.0   # F, the input capacitance of one path cell
    wells: tuple = None        # (VPB, VNB) of the library, where the cells' wells don't follow the generators
    sizes: generator.Sizes = generator.SIZES
    sweeps: bool = True        # False where the kit's mismatch would give each sweep device a draw of its own
    dist: tuple = ()           # (point, DistArcs) of the distribution model's arcs at each point that times them
    adder: tuple = ()          # Stages of the adder's path, timed at the reference point
    driven: bool = False       # the paths' inputs come through a path cell instead of straight from the source

    def estimate(self, key):
        for found, value in self.estimates:
            if found == key:
                return value
        raise MonteCarloError(f"no delay estimate for {key}")

    def dist_at(self, point):
        for found, arcs in self.dist:
            if found == point:
                return arcs
        return ()


@dataclass(frozen=True)
class Step:
    kind: str                  # bias, sweep or edges
    temp: float
    vdd: float = None
    edge: str = None           # the input edge of every source in the transient
    windows: tuple = ()        # (source, (lead, ramp, end)) of every input that switches


def _pins(cell, values):
    return " ".join(values.get(p, values.get(p.lower(), p.lower())) for p in kit.subckt_pins(cell))


def _path_lines(prefix, wells, fanout_load, driven=False):
    """A chain of path cells, each loaded by the inputs of FANOUT cells: the next stage and capacitors; a driven
    path takes its input edge from one more path cell."""
    cell = kit.full_name(PATH_CELL)
    source = f"{prefix}src" if driven else f"{prefix}in"
    lines = [f"v{prefix}pwr vdd {prefix}pwr 0", f"v{prefix}in {source} 0 pulse(0 0 0 1 1 1 1)"]
    if driven:
        lines += mcparts.driver_lines(prefix, source, f"{prefix}in", wells, (FANOUT - 1) * fanout_load)
    node = f"{prefix}in"
    for stage in range(1, PATH_STAGES + 1):
        out = f"{prefix}{stage}"
        common = {"VGND": "0", "VNB": wells[1], "VPB": wells[0], "VPWR": f"{prefix}pwr"}
        lines.append(f"x{prefix}{stage} " + _pins(PATH_CELL, {**common, "A": node, "Y": out}) + f" {cell}")
        count = FANOUT if stage == PATH_STAGES else FANOUT - 1
        lines.append(f"c{prefix}{stage} {out} 0 {count * fanout_load:.6e}")
        node = out
    return lines


def _arc_lines(number, arc, wells):
    values = {"VGND": "0", "VNB": wells[1], "VPB": wells[0], "VPWR": "vdd", arc.pin: f"r{number}_in",
              arc.output: f"r{number}_out"}
    values.update({pin: ("vdd" if bit else "0") for pin, bit in arc.side})
    return [f"vr{number} r{number}_in 0 pulse(0 0 0 1 1 1 1)",
            f"xr{number} " + _pins(arc.cell, values) + f" {kit.full_name(arc.cell)}",
            f"cr{number} r{number}_out 0 {arc.load:.6e}"]


def _sweep_lines(devices_list):
    lines = []
    for number, role in enumerate(SWEEP_ROLES):
        device = devices.device_for(devices_list, role)
        lines += [f"vs{number} s{number} 0 {device.sign * SWEEP_DRAIN:g}",
                  f"xs{number} s{number} g 0 0 sky130_fd_pr__{device.model} w={device.w:g} l={device.l:g} "
                  f"{deck.junctions(device.w)}"]
    return lines


def _ramp(slew, header):
    lower, upper = header.slew_thresholds["rise"]
    return measure.ramp_time(slew, lower, upper, header.slew_derate)


def _pulse(source, low, high, lead, ramp, stop):
    return (f"alter @{source}[pulse] = [ {low:g} {high:g} {lead:.6e} {ramp:.6e} {ramp:.6e} {4 * stop:.6e} "
            f"{8 * stop:.6e} ]")


def _quiet(source):
    return f"alter @{source}[pulse] = [ 0 0 0 1 1 1 1 ]"


def groups_at(plan, vdd, temp, header):
    """The transients of a point: (group, [(source, lead, ramp)]); the path's, and the arcs' at the reference point.

    Every input of a group switches in the same transient with the same edge, one transient an edge."""
    ramp = _ramp(plan.estimate(((vdd, temp), "slew")), header)
    found = [(prefix, [(f"v{prefix}in", ramp, ramp)]) for prefix in PATH_PREFIXES]
    if (vdd, temp) == REFERENCE_POINT and plan.arcs:
        found.append(("arcs", [(f"vr{index}", _ramp(arc.slew, header), _ramp(arc.slew, header))
                               for index, arc in enumerate(plan.arcs)]))
    arcs = plan.dist_at((vdd, temp))
    if arcs:
        index = plan.delay_points.index((vdd, temp))
        found.append((f"{mcparts.DIST}{index}", [(f"vd{n}", ramp, ramp) for n in range(len(arcs))]))
    if (vdd, temp) == REFERENCE_POINT and plan.adder:
        found.append((mcparts.ADDER, [(f"v{mcparts.ADDER}in", ramp, ramp)]))
    return found


def window_group(group):
    """The group whose windows a transient group takes: every point's distribution arcs share theirs."""
    return mcparts.DIST if group.startswith(mcparts.DIST) else group


def timing(plan, vdd, temp, group, sources, state):
    """Stop time and largest step of a group's transient, for samples with both networks applied or any other."""
    group = window_group(group)
    least, most = plan.estimate(((vdd, temp), group, state))
    start = max(lead + ramp for _, lead, ramp in sources)
    # a distribution arc's input comes through its driver stages, and the adder's estimate is its whole path
    span = PATH_STAGES * most if group in PATH_PREFIXES else \
        (mcparts.DRIVER_STAGES + 1) * most if group == mcparts.DIST else most
    stop = start + WINDOW_FACTOR * span
    return stop, max(least / STEPS_PER_EDGE, stop / MAX_STEPS)


def timed_circuits(plan, label, model_lib, section, cells, seed):
    """Group -> the netlist of its transients, each a circuit of its own after the generators' circuit.

    A path or the arcs then carry only their own cells in every step, their wells sources set from the generators'
    operating point, instead of the generators, their load, the sweeps and the other groups."""
    first = plan.delay_points[0][1]
    common = [f".lib {model_lib} {section}", f".include {cells}", f".temp {first:g}",
              f".option {seed} gmin={GMIN:g} abstol={TRANSIENT_ABSTOL:g} itl1=1000 itl2=1000 itl4=100 itl6=1000",
              f"vdd vdd 0 {REFERENCE_POINT[0]:g}"]
    wells = (["vwp vwp 0 0", "vwn vwn 0 0"] if plan.wells is None else
             [f"vwp vwp 0 {plan.wells[0]:g}", f"vwn vwn 0 {plan.wells[1]:g}"])
    fbb, zbb = PATH_PREFIXES
    found = {fbb: wells + _path_lines(fbb, ("vwp", "vwn"), plan.fanout_load, plan.driven),
             zbb: _path_lines(zbb, ("vdd", "0"), plan.fanout_load, plan.driven)}
    if plan.arcs:
        found["arcs"] = wells + [line for number, arc in enumerate(plan.arcs) for line in _arc_lines(number, arc,
                                                                                                     ("vwp", "vwn"))]
    for index, point in enumerate(plan.delay_points):
        arcs = plan.dist_at(point)
        if arcs:
            found[f"{mcparts.DIST}{index}"] = wells + mcparts.dist_lines(arcs, ("vwp", "vwn"),
                                                                          (FANOUT - 1) * plan.fanout_load)
    if plan.adder:
        found[mcparts.ADDER] = wells + mcparts.adder_lines(plan.adder, ("vwp", "vwn"), plan.driven,
                                                           (FANOUT - 1) * plan.fanout_load)
    return {group: "\n".join([f"* ridge-bias monte carlo {label} {group}"] + common + body + [".end"]) + "\n"
            for group, body in found.items()}


def sourced(circuits, folder=None):
    """Group -> the control line that loads its circuit, each written to a file named by its own hash.

    ngspice folds the case of a circbyline line, paths included, while source keeps it."""
    folder = Path(folder) if folder else CIRCUITS
    folder.mkdir(parents=True, exist_ok=True)
    found = {}
    for group, text in circuits.items():
        path = folder / f"{hashlib.sha256(text.encode()).hexdigest()[:24]}.cir"
        if not path.is_file() or path.read_text() != text:
            partial = path.with_name(f".{path.name}.{os.getpid()}")
            partial.write_text(text)
            os.replace(partial, path)
        found[group] = [f"source {path}"]
    return found


def group_saves(plan, group):
    if group in PATH_PREFIXES:
        return ["vdd"] + [f"{group}{s}" for s in ["in"] + list(range(1, PATH_STAGES + 1))] + [f"i(v{group}pwr)"]
    if group == mcparts.ADDER:
        return ["vdd"] + mcparts.adder_saves(plan.adder)
    if group.startswith(mcparts.DIST):
        return ["vdd"] + mcparts.dist_saves(plan.dist_at(plan.delay_points[int(group[len(mcparts.DIST):])]))
    return ["vdd"] + [f"r{n}_{k}" for n in range(len(plan.arcs)) for k in ("in", "out")]


def steps_of(plan, header, circuits=None):
    """Control lines, the temperature of every analysis, and the plot that each write adds, in order.

    The first circuit holds the generators, their load and the sweeps, and gives at each delay point the sample's
    well voltages and generator state from an operating point. The transients run in circuits of their own, whose
    wells are sources set to those voltages. Each transient's window and step follow that state, because a withdrawn
    bias slows the cells tenfold at 0.40 V; the input edges are the same in either state."""
    lines, layout, temps = [], [], []
    vdd_now = REFERENCE_POINT[0]
    for number, temp in enumerate(plan.temps):
        if number:
            lines.append(f"set temp = {temp:g}")
        lines += [f"dc vdd {SUPPLIES[0]:g} {SUPPLIES[-1]:g} 0.1", "write out.raw"]
        layout.append(Step("bias", temp))
        temps.append(temp)
        if plan.sweeps:
            start, stop, step = GATE_SWEEP
            lines += [f"dc vg {start:g} {stop:g} {step:g}", "write out.raw"]
            layout.append(Step("sweep", temp))
            temps.append(temp)
        for index, (vdd, point_temp) in enumerate(plan.delay_points):
            if point_temp != temp:
                continue
            if vdd != vdd_now:
                lines.append(f"alter vdd dc = {vdd:g}")
                vdd_now = vdd
            # a vector lives in its plot, so the wells and the state are kept in variables for the later circuits;
            # < and > redirect output in the control language, so the comparisons are lt and gt
            lines += ["op", "let well_p = v(vpb)", f"set wp{index} = $&well_p", "let well_n = v(vnb)",
                      f"set wn{index} = $&well_n",
                      f"let state = (v(pbb_n2) lt {vdd / 2:g}) * (v(nbb_n2) gt {vdd / 2:g})",
                      f"set applied{index} = $&state"]
            temps.append(temp)

    for group, circuit in (circuits or {}).items():
        lines += list(circuit) + ["save " + " ".join(group_saves(plan, group))]
        for index, (vdd, temp) in enumerate(plan.delay_points):
            sources = dict(groups_at(plan, vdd, temp, header)).get(group)
            if sources is None:
                continue
            lines += [f"set temp = {temp:g}", f"alter vdd dc = {vdd:g}"]
            if plan.wells is None and group != PATH_PREFIXES[1]:
                lines += [f"alter vwp dc = $wp{index}", f"alter vwn dc = $wn{index}"]
            fast = timing(plan, vdd, temp, group, sources, "applied")
            slow = timing(plan, vdd, temp, group, sources, "any")
            for edge, (low, high) in (("rise", (0, vdd)), ("fall", (vdd, 0))):
                lines += [_pulse(source, low, high, lead, ramp, slow[0]) for source, lead, ramp in sources]
                if plan.wells is None:
                    lines += [f"if $applied{index}", f"tran {fast[1]:.4e} {fast[0]:.6e} 0 {fast[1]:.4e}", "else",
                              f"tran {slow[1]:.4e} {slow[0]:.6e} 0 {slow[1]:.4e}", "end", "write out.raw"]
                else:
                    # the library's wells hold the bias applied whatever the sample's generators do
                    lines += [f"tran {fast[1]:.4e} {fast[0]:.6e} 0 {fast[1]:.4e}", "write out.raw"]
                layout.append(Step("edges", temp, vdd, edge, tuple((src, (lead, ramp, slow[0]))
                                                                  for src, lead, ramp in sources)))
                temps.append(temp)
            lines += [_quiet(source) for source, _, _ in sources]
    return lines, layout, tuple(temps)


FORCE = {"on": devices.FORCE_ON, "off": devices.FORCE_OFF,
         "on_off": "vforce_p pbb_n2 0 0\nvforce_n nbb_n2 0 0\n", "off_on": "vforce_p pbb_n2 vdd 0\nvforce_n nbb_n2 vdd 0\n"}
# the typical deck of each joint state of the two networks, (PBB applied, NBB applied)
JOINT = {(True, True): "on", (False, False): "off", (True, False): "on_off", (False, True): "off_on"}
STATES = tuple(JOINT)
BIAS_VECTORS = generator.OUTPUTS
SWEEP_VECTORS = ("v(g)",) + tuple(f"i(vs{n})" for n in range(len(SWEEP_ROLES)))
PATH_PREFIXES = ("pf", "pz")      # the path on the generators' wells and the same path at zero bias


def sample_deck(plan, header, load, section, seed=None, force=None, label=None, model_lib=None):
    """One deck a sample: loaded generators and threshold sweeps, and where the plan has delay points a second
    circuit with the path and the reference arcs."""
    devices_list = devices.devices_of(plan.sizes)
    model_lib = model_lib or kit.model_lib()
    saves = list(BIAS_VECTORS) + (list(SWEEP_VECTORS) if plan.sweeps else [])
    tag = label or f"{plan.study} {section} seed {seed}"
    seed_option = f"seed={seed}" if seed is not None else ""
    circuits = sourced(timed_circuits(plan, tag, model_lib, section, load.cells, seed_option)) \
        if plan.delay_points else {}
    steps, layout, temps = steps_of(plan, header, circuits)
    text = "\n".join(steps)
    if re.search(r"^\s*(reset|alterparam)\b", text, re.MULTILINE):
        raise MonteCarloError("a sample deck may not call reset or alterparam, which draw new random values")
    made = deck.make(f"monte carlo {tag}", "mc_sample.sp", plan.temps[0], vectors=("v(vdd)",),
                     study=f"montecarlo {plan.study}", generator=True, label=tag, model_lib=model_lib,
                     section=section, cells=load.cells, seed=seed_option, gmin=f"{GMIN:g}", abstol=f"{ABSTOL:g}",
                     generator_text=generator.subckts(plan.sizes), vdd=f"{REFERENCE_POINT[0]:g}",
                     load=load.lines() + (FORCE[force] if force else ""),
                     sweeps="\n".join(_sweep_lines(devices_list)) if plan.sweeps else "", saves=" ".join(saves),
                     steps=text)
    made.temps = temps
    return made, layout


# one sample's measurements

@dataclass
class Sample:
    seed: int
    bias: dict = field(default_factory=dict)        # (network, vdd, temp) -> V_BS
    n2: dict = field(default_factory=dict)          # (network, vdd, temp) -> V_N2
    n1: dict = field(default_factory=dict)          # (network, vdd, temp) -> V_N1
    sweeps: dict = field(default_factory=dict)      # (role, temp) -> (vgs in the device's sense, current)
    shifts: dict = field(default_factory=dict)      # (role, temp) -> threshold less the typical one, V
    delays: dict = field(default_factory=dict)      # (quantity, vdd, temp, input edge) -> delay, s
    slews: dict = field(default_factory=dict)
    inputs: dict = field(default_factory=dict)      # the input slew of each distribution arc, s
    stages: dict = field(default_factory=dict)      # (path prefix, vdd, temp, input edge) -> stage delays, s
    energy: dict = field(default_factory=dict)      # (path prefix, vdd, temp, input edge) -> J from VDD
    failures: list = field(default_factory=list)    # (quantity, point, reason)


def _crossing_delay(t, vin, vout, in_edge, out_edge, vdd, header, after, before):
    return measure.delay(t, vin, vout, in_edge, out_edge, vdd, header.input_threshold[in_edge],
                         header.output_threshold[out_edge], after, before)


def _level_text(v, vdd):
    return f"output at {v[-1] / vdd:.1%} of VDD at the window end"


def read_sample(plots, layout, plan, header, seed):
    """A Sample from the plots of one deck; a missing or garbled plot raises, a non-crossing is a failure."""
    if len(plots) != len(layout):
        raise MonteCarloError(f"seed {seed}: {len(plots)} plots for the {len(layout)} analyses of its deck")
    sample = Sample(seed)
    devices_list = devices.devices_of(plan.sizes)
    for plot, step in zip(plots, layout):
        try:
            if step.kind == "bias":
                curves = generator.read_curves(plot, step.temp)
                for vdd in plan.supplies:
                    for network, spec in devices.NETWORKS.items():
                        key = (network, vdd, step.temp)
                        sample.bias[key] = curves.at(vdd, spec["bias"])
                        sample.n2[key] = curves.at(vdd, spec["node"])
                        sample.n1[key] = curves.at(vdd, spec["n1"])
            elif step.kind == "sweep":
                gate = np.asarray(plot["v(g)"].real, float)
                for number, role in enumerate(SWEEP_ROLES):
                    device = devices.device_for(devices_list, role)
                    vgs = device.sign * gate
                    current = -device.sign * np.asarray(plot[f"i(vs{number})"].real, float)
                    order = np.argsort(vgs)
                    sample.sweeps[(role, step.temp)] = (vgs[order], current[order])
            elif step.kind == "edges":
                for source, window in step.windows:
                    if source in (f"v{p}in" for p in PATH_PREFIXES):
                        _read_path(sample, plot, step, window, source[1:-2], header, plan.driven)
                    elif source == f"v{mcparts.ADDER}in":
                        mcparts.read_adder(sample, plot, step, window, plan.adder, header, _level_text,
                                           plan.driven)
                    elif source.startswith("vd"):
                        index = int(source[2:])
                        mcparts.read_dist(sample, plot, step, window, plan.dist_at((step.vdd, step.temp))[index],
                                          index, header, _level_text)
                    else:
                        index = int(source[2:])
                        _read_arc(sample, plot, step, window, index, plan.arcs[index], header)
            else:
                raise MonteCarloError(f"unknown analysis kind {step.kind}")
        except (KeyError, ValueError, generator.GeneratorError) as error:
            raise MonteCarloError(f"seed {seed}, {step.kind} at {step.temp:g} C: {error}") from None
    return sample


def _group_of(what):
    """The transient group of a measured quantity's name."""
    for prefix in PATH_PREFIXES:
        if what.startswith(path_name(prefix)):
            return prefix
    if what.startswith("path adder"):
        return mcparts.ADDER
    if what.startswith("dist "):
        return mcparts.DIST
    return "arcs"


def path_name(prefix):
    return f"path {'fbb' if prefix == PATH_PREFIXES[0] else 'zbb'}"


def _read_path(sample, plot, step, window, prefix, header, driven=False):
    t = np.asarray(plot["time"].real, float)
    vin = np.asarray(plot[f"{prefix}in"].real, float)
    lead, _, end = window
    vdd = step.vdd
    start = mcparts.after_drivers(step.edge) if driven else step.edge
    key = (prefix, vdd, step.temp, start)
    node_in, edge_in, parts = vin, start, []
    try:
        for stage in range(1, PATH_STAGES + 1):
            out = np.asarray(plot[f"{prefix}{stage}"].real, float)
            edge_out = "fall" if edge_in == "rise" else "rise"
            parts.append(_crossing_delay(t, node_in, out, edge_in, edge_out, vdd, header, 0.5 * lead, end))
            node_in, edge_in = out, edge_out
    except measure.MeasureError as error:
        sample.failures.append((f"{path_name(prefix)} {start}", (vdd, step.temp),
                                f"{error}; " + _level_text(out, vdd)))
        return
    sample.stages[key] = parts
    sample.delays[(f"{path_name(prefix)} {start}", vdd, step.temp, start)] = float(sum(parts))
    # the switching energy alone, as the windows of the two paths differ in length
    current = -np.asarray(plot[f"i(v{prefix}pwr)"].real, float)
    sample.energy[key] = vdd * measure.integral(t, current - current[0], 0.0, float(t[-1]))


def _read_arc(sample, plot, step, window, index, arc, header):
    t = np.asarray(plot["time"].real, float)
    vin = np.asarray(plot[f"r{index}_in"].real, float)
    vout = np.asarray(plot[f"r{index}_out"].real, float)
    lead, _, end = window
    out_edge = arc.out_edge(step.edge)
    name = f"{arc.label} {out_edge}"
    try:
        delay = _crossing_delay(t, vin, vout, step.edge, out_edge, step.vdd, header, 0.5 * lead, end)
        lower, upper = header.slew_thresholds[out_edge]
        slew = measure.slew(t, vout, out_edge, step.vdd, lower, upper, header.slew_derate, 0.5 * lead, end)
    except measure.MeasureError as error:
        sample.failures.append((name, (step.vdd, step.temp), f"{error}; " + _level_text(vout, step.vdd)))
        return
    sample.delays[(name, step.vdd, step.temp, step.edge)] = delay
    sample.slews[(name, step.vdd, step.temp, step.edge)] = slew


# threshold shifts from each sample's own sweep

def threshold_shift(vgs, current, typical_vgs, typical_current, window, slope_factor, temp):
    """The sample's threshold less the typical one, from the log currents inside the typical window."""
    vgs, current = np.asarray(vgs, float), np.asarray(current, float)
    typical_vgs, typical_current = np.asarray(typical_vgs, float), np.asarray(typical_current, float)
    if vgs.shape != current.shape or typical_vgs.shape != typical_current.shape or vgs.size < 3:
        raise MonteCarloError("a threshold sweep is empty or ragged")
    if not (np.all(np.isfinite(current)) and np.all(np.isfinite(typical_current))):
        raise MonteCarloError("a threshold sweep holds a non-finite current")
    low, high = window
    inside = (vgs >= low - 1e-9) & (vgs <= high + 1e-9)
    if inside.sum() < devices.WINDOW_POINTS:
        raise MonteCarloError(f"the sweep holds {int(inside.sum())} points inside the window {low:g} to {high:g} V, "
                              f"fewer than {devices.WINDOW_POINTS}")
    ours = current[inside]
    theirs = np.interp(vgs[inside], typical_vgs, typical_current)
    if np.any(ours <= 0) or np.any(theirs <= 0):
        raise MonteCarloError("a threshold sweep reads a current that is not positive inside its window")
    return float(slope_factor * devices.thermal_voltage(temp) * np.mean(np.log(theirs) - np.log(ours)))


# predictions

def _orthant(mean, cov, thresholds, applied):
    """P(x_k >= t_k where applied[k], x_k < t_k elsewhere) of a normal x of one or two dimensions."""
    signs = np.array([-1.0 if a else 1.0 for a in applied])
    mean, cov = np.asarray(mean, float) * signs, np.asarray(cov, float) * np.outer(signs, signs)
    limits = np.asarray(thresholds, float) * signs
    spread = np.sqrt(np.diag(cov))
    if np.any(spread <= 0):
        raise MonteCarloError("a generator's deciding threshold has no spread")
    if len(limits) == 1:
        return float(special.ndtr((limits[0] - mean[0]) / spread[0]))
    rho = cov[0, 1] / (spread[0] * spread[1])
    if abs(rho) > 1 - 1e-9:
        raise MonteCarloError("the two generators' deciding thresholds move as one")
    z = (limits - mean) / spread
    return bivariate_cdf(z[0], z[1], rho)


def bivariate_cdf(a, b, rho):
    """P(X <= a, Y <= b) of standard normals of correlation rho, as one integral over X."""
    if a == -math.inf or b == -math.inf:
        return 0.0
    root = math.sqrt(1 - rho * rho)
    value, _ = integrate.quad(lambda x: math.exp(-x * x / 2) / math.sqrt(2 * math.pi)
                              * special.ndtr((b - rho * x) / root), -math.inf, a, epsabs=1e-13, epsrel=1e-10,
                              limit=200)
    return float(min(max(value, 0.0), 1.0))


def by_class(cls, off, on):
    """Delays of a stage that follow its own class's network alone, by joint state."""
    return cls, {state: on if state[0 if cls == "rise" else 1] else off for state in STATES}


def die_path_moments(stages, rates, mean, cov, thresholds):
    """Mean and sigma of a sum of stages on one die (eq. 20 and 22 taken over a path).

    The die is a normal vector z = (s_rise, x_rise, s_fall, x_fall): s the threshold shift of the cells' device of
    a class (PMOS for a rising output) and x that of its network's deciding threshold, applied where x >= its
    threshold. A stage of class c takes its typical delay in the joint state of the two networks, times
    e^(rate_c s_c). stages: (class, {(PBB applied, NBB applied): delay}); rates and thresholds: class -> value."""
    if not stages:
        raise MonteCarloError("a delay of no stage")
    mean, cov = np.asarray(mean, float), np.asarray(cov, float)
    if mean.shape != (4,) or cov.shape != (4, 4) or not (np.all(np.isfinite(mean)) and np.all(np.isfinite(cov))):
        raise MonteCarloError("the die's shifts are not a finite vector of four and its covariance")
    decide = [1, 3]
    limits = [thresholds["rise"], thresholds["fall"]]

    def expect(weights, state):
        b = np.zeros(4)
        for cls, weight in weights:
            b[0 if cls == "rise" else 2] += weight
        shifted = mean + cov @ b
        scale = math.exp(float(b @ mean + 0.5 * b @ cov @ b))
        return scale * _orthant(shifted[decide], cov[np.ix_(decide, decide)], limits, state)

    first = second = 0.0
    for state in STATES:
        for cls, delays in stages:
            first += delays[state] * expect([(cls, rates[cls])], state)
        for cls_i, delays_i in stages:
            for cls_j, delays_j in stages:
                second += delays_i[state] * delays_j[state] * expect([(cls_i, rates[cls_i]), (cls_j, rates[cls_j])],
                                                                     state)
    return first, math.sqrt(max(second - first * first, 0.0))


def quantiles(values, probabilities=QUANTILES):
    """The sample's quantiles at the given probabilities, linear between order statistics."""
    values = np.asarray(values, float)
    if values.size < 2 or not np.all(np.isfinite(values)):
        raise MonteCarloError(f"quantiles need two finite values or more, not {values.size}")
    return [float(q) for q in np.quantile(values, probabilities)]


def standard_errors(values):
    """Mean, sigma and their standard errors of a sample of two values or more."""
    values = np.asarray(values, float)
    if values.size < 2 or not np.all(np.isfinite(values)):
        raise MonteCarloError(f"statistics need two finite values or more, not {values.size}")
    mean, sigma = float(values.mean()), float(values.std(ddof=1))
    return mean, sigma, sigma / math.sqrt(values.size), sigma / math.sqrt(2 * (values.size - 1))


def worst(points, key):
    """The point whose key is largest in size; ties keep the first."""
    if not points:
        raise MonteCarloError("no point to judge")
    return max(points, key=lambda p: abs(key(p)))


def lognormal_fit(values):
    """Shape (sigma of ln t), median and the Kolmogorov-Smirnov distance of a lognormal fitted to the delays."""
    values = np.asarray(values, float)
    if values.size < 3 or np.any(values <= 0) or not np.all(np.isfinite(values)):
        raise MonteCarloError("a lognormal fit needs three positive delays or more")
    shape, _, scale = stats.lognorm.fit(values, floc=0)
    distance = stats.kstest(values, "lognorm", args=(shape, 0, scale)).statistic
    return float(shape), float(scale), float(distance)


def histogram(errors, bins=HISTOGRAM_BINS):
    """Counts per bin of relative errors, with those below and above the bins."""
    errors = np.asarray(errors, float)
    if not np.all(np.isfinite(errors)):
        raise MonteCarloError("an error to bin is not finite")
    counts, _ = np.histogram(np.clip(errors, bins[0], bins[-1]), bins)
    return [int(c) for c in counts]


# the study

def stage_estimate(library, header, cell=PATH_CELL, fanout=FANOUT):
    """A path stage's delay or slew, whichever is larger, from the library's own tables at a fanout of four."""
    return max(fanout_stage(library, header, cell, fanout).values())


def fanout_stage(library, header, cell=PATH_CELL, fanout=FANOUT, rounds=4):
    """Delays and slews in s (cell_rise, cell_fall, rise_transition, fall_transition) of a chain of the cell, each
    loaded by fanout of its input pins, from the library's own tables; the input slew is the output's, settled
    over rounds."""
    from . import interp
    templates = {g.args[0]: g for g in library.children("lu_table_template")}
    full, group = library_cell(library, cell)
    pins = {p.args[0]: p for p in group.children("pin")}
    load = fanout * fanout_capacitance(library, header, cell) / header.capacitance
    timing = pins["Y"].children("timing")[0]
    tables = {kind: coverage._table(timing.children(kind)[0], templates, full)
              for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
    slew = tables["cell_rise"][0][len(tables["cell_rise"][0]) // 2]
    for _ in range(rounds):
        found = {k: interp.bilinear(t[0], t[1], t[3], slew, load) for k, t in tables.items()}
        slew = max(found["rise_transition"], found["fall_transition"])
    return {kind: value * header.time for kind, value in found.items()}


def fanout_capacitance(library, header, cell=PATH_CELL):
    """The input capacitance of the path cell, from the library's own pin."""
    full, group = library_cell(library, cell)
    pins = {p.args[0]: p for p in group.children("pin")}
    try:
        return float(pins["A"].attributes["capacitance"]) * header.capacitance
    except (KeyError, ValueError):
        raise MonteCarloError(f"{full} pin A has no capacitance") from None


def scaled_estimate(reference, vdd, temp, slope_factor=1.4):
    """A stage delay scaled from the reference point as subthreshold drive scales, held from 0.6 V up."""
    vt = devices.thermal_voltage(temp)
    reach = min(vdd, 0.6)
    return reference * (REFERENCE_POINT[0] / vdd) * math.exp((REFERENCE_POINT[0] - reach) / (slope_factor * vt))


@dataclass
class Point:
    """One figure at one grid point: the sampled statistic beside its prediction."""
    what: str
    vdd: float
    temp: float
    count: int
    sampled: float
    error_of_sample: float     # standard error of the sampled statistic
    predicted: float
    limit: float
    relative: bool = False
    extra: dict = field(default_factory=dict)

    @property
    def error(self):
        if self.relative:
            return self.predicted / self.sampled - 1
        return self.predicted - self.sampled

    @property
    def passes(self):
        return abs(self.error) <= self.limit


@dataclass
class Result:
    study: str
    samples: int
    section: str
    bias: list = field(default_factory=list)         # Points of V_BSP and V_BSN
    delay_mean: list = field(default_factory=list)
    delay_sigma: list = field(default_factory=list)
    counts: list = field(default_factory=list)       # (network, vdd, temp, sampled, by the count of N2)
    spreads: dict = field(default_factory=dict)      # (role, temp) -> (mean shift, sigma)
    failures: list = field(default_factory=list)     # (seed, what, point, reason)
    left_out: list = field(default_factory=list)     # (what, point, reason) of the delay comparison
    histograms: dict = field(default_factory=dict)   # quantity -> counts
    lognormal: dict = field(default_factory=dict)    # (quantity, vdd, temp) -> (shape, median, ks distance)
    headline: dict = field(default_factory=dict)     # (vdd, temp) -> figures
    load_error: float = None                         # V, the reduced load against the mapped adder
    library_check: list = field(default_factory=list)  # (arc, edge, table delay, typical deck delay)
    decks: int = 0
    delay_samples: int = 0
    timed: dict = field(default_factory=dict)        # seed -> {quantity: delay} at the reference point
    stimulus: dict = field(default_factory=dict)     # the path's input ramp and fanout capacitance
    kit_spreads: dict = field(default_factory=dict)  # (role, temp) -> (mean shift, sigma) on the kit's mc section
    terms: list = field(default_factory=list)        # every drawn term and its drawn mean and spread
    quantiles: dict = field(default_factory=dict)    # (quantity, delay or slew, vdd, temp) -> values at QUANTILES
    stage_check: list = field(default_factory=list)  # (quantity, vdd, temp, median, sigma, agreeing, samples)

    def figures(self):
        prefix = {DIE: "mc", DIE_MM: "mc_die_mm", MISMATCH: "mc_mismatch"}[self.study]
        found = {}
        for network in devices.NETWORKS:
            points = [p for p in self.bias if p.what == network]
            if points:
                found[f"{prefix}_{network.lower()}_mean_bias_v"] = abs(worst(points, lambda p: p.error).error)
        if self.study == DIE:
            for name, points in (("delay_mean_pct", self.delay_mean), ("delay_sigma_pct", self.delay_sigma)):
                if points:
                    found[f"{prefix}_{name}"] = 100 * abs(worst(points, lambda p: p.error).error)
        if self.load_error is not None:
            found[f"{prefix}_reduced_load_mv"] = 1000 * self.load_error
        found[f"{prefix}_failed_samples"] = len({f[0] for f in self.failures if isinstance(f[0], int)})
        return found


@dataclass
class Measured:
    """What a study's decks gave, kept so that its comparisons can be made again without a simulator."""
    study: str
    samples: int
    delay_samples: int
    drawn: list             # Sample of every deck that ran
    typical: dict
    plan: Plan
    load_error: float
    failures: list
    fits: dict
    kit_sweeps: list = field(default_factory=list)   # Sample of each sweep deck on the kit's own mc section
    drawn_values: dict = field(default_factory=dict)  # seed -> term -> value of each die
    terms: list = field(default_factory=list)         # (Vary, file, nominal) of every drawn term
    decks: dict = field(default_factory=dict)         # seed -> digest of the deck whose samples were kept


def save_measured(measured, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(f".{path.name}.part")
    partial.write_bytes(pickle.dumps(measured))
    os.replace(partial, path)


def load_measured(path):
    path = Path(path)
    if not path.is_file():
        raise MonteCarloError(f"no measured Monte Carlo at {path}; ridge-bias ci writes it")
    try:
        found = pickle.loads(path.read_bytes())
    except Exception as error:
        raise MonteCarloError(f"{path} can't be read: {error}") from None
    if not isinstance(found, Measured):
        raise MonteCarloError(f"{path} holds no measured Monte Carlo")
    return found


def _applied(network, n2, vdd):
    falling = devices.NETWORKS[network]["falling"]
    return bool(n2 > vdd / 2) if falling else bool(n2 < vdd / 2)


class Study:
    def __init__(self, runner, load_library, reference_library, fits, study, samples, delay_samples=None,
                 temps=CI_TEMPS, supplies=SUPPLIES, delay_points=CI_DELAY_POINTS, wells=None, build="build", work=None,
                 sizes=generator.SIZES, log=print, kit_samples=0, dist_libraries=None, dist_cells=(), adder=()):
        self.runner = runner
        self.load_library = Path(load_library)
        self.reference_library = Path(reference_library)
        self.fits = fits
        self.study = study
        self.samples = samples
        self.delay_samples = min(self.samples, delay_samples if delay_samples is not None else self.samples)
        if not delay_points:
            self.delay_samples = 0
        self.temps = tuple(temps)
        self.supplies = tuple(supplies)
        self.delay_points = tuple(delay_points)
        self.wells = wells
        self.build = Path(build)
        self.work = Path(work) if work else self.build / "montecarlo"
        self.sizes = sizes
        self.log = log
        self.kit_samples = kit_samples
        self.dist_libraries = {point: Path(path) for point, path in (dist_libraries or {}).items()}
        self.dist_cells = tuple(dist_cells)
        self.adder = tuple(adder)
        self.header = kit.header()
        self.devices = devices.devices_of(sizes)
        if study not in SECTIONS:
            raise MonteCarloError(f"no Monte Carlo study {study}")
        if study == MISMATCH and wells is None:
            raise MonteCarloError("the mismatch study drives the cells' wells at the library's bias, which is not given")
        if study in DRAWN and wells is not None:
            raise MonteCarloError(f"the {study} study's cells take their wells from the sample's own generators")
        generator.check_temps(self.temps)

    def fit_of(self, role):
        return self.fits[devices.device_for(self.devices, role).key]

    # load

    def load(self):
        full = generator.adder_load(self.load_library, self.work / "synth")
        groups, counts = adder_groups(self.load_library, self.work / "synth")
        reduced = reduced_load(groups, counts, full.cells)
        decks = {}
        for temp in self.temps:
            decks[("full", temp)] = generator.dc_deck(temp, self.sizes, full, study="devices", metered=True)
            decks[("reduced", temp)] = generator.dc_deck(temp, self.sizes, reduced, label=f"reduced load {temp:g}C",
                                                         study=f"montecarlo {self.study}")
        plots = self.runner.read(list(decks.values()))
        error = 0.0
        for temp in self.temps:
            ours = generator.read_curves(plots[decks[("reduced", temp)].digest][0], temp)
            theirs = generator.read_curves(plots[decks[("full", temp)].digest][0], temp)
            for vdd in self.supplies:
                for name in ("vbsp", "vbsn"):
                    error = max(error, abs(ours.at(vdd, name) - theirs.at(vdd, name)))
        return reduced, error

    # decks

    @property
    def reference(self):
        if not hasattr(self, "_reference"):
            self._reference = coverage.read(self.reference_library.read_text())
        return self._reference

    def arcs(self):
        if not hasattr(self, "_arcs"):
            self._arcs = tuple(reference_arcs(self.reference, self.header))
        return self._arcs

    @property
    def sweeps(self):
        return self.study != DIE_MM

    def plan(self, estimates, delays=True):
        if not delays:
            return Plan(self.study, self.temps, self.supplies, (), (), (), 0.0, self.wells, self.sizes, self.sweeps)
        arcs = self.arcs() if REFERENCE_POINT in self.delay_points else ()
        adder = self.adder if REFERENCE_POINT in self.delay_points else ()
        return Plan(self.study, self.temps, self.supplies, self.delay_points, arcs, tuple(estimates.items()),
                    fanout_capacitance(self.reference, self.header), self.wells, self.sizes, self.sweeps,
                    self.dist(), adder, self.study == DIE_MM)

    def dist(self):
        """(point, arcs) of the distribution model at every delay point whose library is given."""
        if not hasattr(self, "_dist"):
            found = []
            for point in self.delay_points:
                path = self.dist_libraries.get(point)
                if path is None or not self.dist_cells:
                    continue
                try:
                    library = coverage.read(path.read_text())
                    present = {c.args[0] for c in library.children("cell")}
                    # a cell that the point's library leaves out has no reference point there
                    cells = [c for c in self.dist_cells if kit.full_name(c) in present]
                    missing = [c for c in self.dist_cells if c not in cells]
                    if missing:
                        self.log(f"monte carlo {self.study}: {path.name} leaves out {', '.join(missing)}, and the "
                                 f"distribution model has no rows for {'them' if len(missing) > 1 else 'it'} there",
                                 flush=True)
                    if cells:
                        found.append((point, tuple(mcparts.dist_arcs(library, self.header, cells))))
                except (OSError, coverage.CoverageError, mcparts.PartError) as error:
                    raise MonteCarloError(f"{path}: {error}") from None
            self._dist = tuple(found)
        return self._dist

    def rough_windows(self):
        rough = {}
        reference = stage_estimate(self.reference, self.header) if self.delay_points else 0.0
        for point in self.delay_points:
            stage = scaled_estimate(reference, *point)
            rough[(point, "slew")] = stage
            arcs = [v for arc in self.arcs() for v in arc.delay + arc.transition]
            # the path at zero bias is as slow as a withdrawn bias makes the other
            fbb, zbb = PATH_PREFIXES
            rough[(point, fbb, "applied")] = (stage / 2, 2 * stage)
            for key in ((fbb, "any"), (zbb, "applied"), (zbb, "any")):
                rough[(point, *key)] = (stage, ROUGH_FACTOR * stage)
            rough[(point, "arcs", "applied")] = (min(arcs) / 2, 2 * max(arcs))
            rough[(point, "arcs", "any")] = (min(arcs), ROUGH_FACTOR * max(arcs))
            dist = [v for found, arcs_there in self.dist() if found == point for arc in arcs_there
                    for v in arc.delay + arc.transition] + [stage]
            rough[(point, mcparts.DIST, "applied")] = (min(dist) / 2, 2 * max(dist))
            rough[(point, mcparts.DIST, "any")] = (min(dist), ROUGH_FACTOR * max(dist))
            if self.adder:
                length = len(self.adder) * max(dist)
                rough[(point, mcparts.ADDER, "applied")] = (min(dist) / 2, 2 * length)
                rough[(point, mcparts.ADDER, "any")] = (min(dist), ROUGH_FACTOR * length)
        return rough

    def typical(self, load):
        """The typical decks, free and with the generators' second stages forced, and the windows they give.

        A point whose typical decks don't cross inside their windows runs again with that point's windows grown,
        up to TYPICAL_ROUNDS rounds, so that every point's windows come from its own typical decks."""
        rough = self.rough_windows()
        from . import raw
        for round_number in range(TYPICAL_ROUNDS):
            # the typical decks keep the sweeps in every study and name none, so that the die studies share them
            plan = replace(self.plan(rough, delays=bool(self.delay_points)), sweeps=True)
            made = {force: sample_deck(plan, self.header, load, "tt", force=force,
                                       label=f"typical {force or 'free'}")
                    for force in (None, "on", "off")}
            outcomes = self.runner.run([d for d, _ in made.values()], f"montecarlo {self.study}")
            found = {force or "free": read_sample(raw.read(outcomes[d.digest].raw), layout, plan, self.header, None)
                     for force, (d, layout) in made.items()}
            short = {(point, _group_of(what)) for sample in found.values() for what, point, _ in sample.failures}
            if not short or round_number == TYPICAL_ROUNDS - 1:
                break
            for point, group in short:
                for state in ("applied", "any"):
                    least, most = rough[(point, group, state)]
                    rough[(point, group, state)] = (least, WINDOW_GROWTH * most)
            self.log(f"monte carlo {self.study}: typical decks did not cross at {len(short)} groups of points, run "
                     f"again with their windows {WINDOW_GROWTH:g} times longer", flush=True)

        # the joint states with one network applied give the model's delays there; they run on the windows of the
        # last round, which the samples' windows come from too
        if self.delay_points:
            mixed = {force: sample_deck(plan, self.header, load, "tt", force=force,
                                        label=f"typical {force}") for force in ("on_off", "off_on")}
            outcomes = self.runner.run([d for d, _ in mixed.values()], f"montecarlo {self.study}")
            found.update({force: read_sample(raw.read(outcomes[d.digest].raw), layout, plan, self.header, None)
                          for force, (d, layout) in mixed.items()})

        # a delay that even the last typical deck never gives keeps its rough window, and the samples record their
        # own failures there
        estimates = {k: v for k, v in rough.items() if k[1] == "slew"}
        for point in self.delay_points:
            for state, decks in (("applied", ("on",)), ("any", ("on", "off", "free"))):
                for prefix in PATH_PREFIXES:
                    stages = [d for name in decks for k, parts in found[name].stages.items()
                              if k[0] == prefix and k[1:3] == point for d in parts]
                    estimates[(point, prefix, state)] = (min(stages), max(stages)) if stages else \
                        rough[(point, prefix, state)]
                for group in ("arcs", mcparts.DIST):
                    values = [v for name in decks for k, v in list(found[name].delays.items())
                              + list(found[name].slews.items()) if k[1:3] == point and _group_of(k[0]) == group]
                    if (point, group, state) in rough:
                        estimates[(point, group, state)] = (min(values), max(values)) if values else \
                            rough[(point, group, state)]
                if (point, mcparts.ADDER, state) in rough:
                    paths = [parts for name in decks for k, parts in found[name].stages.items()
                             if k[0] == mcparts.ADDER and k[1:3] == point]
                    estimates[(point, mcparts.ADDER, state)] = \
                        (min(min(p) for p in paths), max(sum(p) for p in paths)) if paths else \
                        rough[(point, mcparts.ADDER, state)]
        return found, estimates

    def run(self):
        measured = self.measure()
        save_measured(measured, self.work / f"{self.study}.pickle")
        return self.compare(measured)

    def library(self, seed):
        """The model library and section of a sample, a die of its own or the kit's mismatch section, and the die's
        drawn values."""
        if self.study in DRAWN:
            try:
                path, values = die.write_die(seed, texts=self._die_texts, terms=self._die_terms)
            except die.DieError as error:
                raise MonteCarloError(f"seed {seed}: {error}") from None
            return path, SECTIONS[self.study], values
        return kit.model_lib(), SECTIONS[self.study], {}

    def measure(self):
        """Every sample deck run and read, with the typical decks and the fits that the comparisons need."""
        if self.study in DRAWN:
            try:
                self._die_texts = die.kit_texts()
                self._die_terms = die.read_terms(self._die_texts)
            except die.DieError as error:
                raise MonteCarloError(str(error)) from None
        load, load_error = self.load()
        typical, estimates = self.typical(load)
        plans = (self.plan(estimates), self.plan(estimates, delays=False))
        made, libraries = {}, {}
        for index in range(self.samples):
            libraries[index] = self.library(SEED_BASE + index)
            plan = plans[index >= self.delay_samples]
            made[index] = (*sample_deck(plan, self.header, load, libraries[index][1], SEED_BASE + index,
                                        model_lib=libraries[index][0]), plan)
        source = "a die each drawn from the kit's process statistics" if self.study in DRAWN else \
            f"the kit's {SECTIONS[self.study]} section"
        self.log(f"monte carlo {self.study}: {len(made)} sample decks, {source}, the first {self.delay_samples} "
                 "with the path and the reference arcs", flush=True)
        kit_decks = self.kit_sweep_decks() if self.study == DIE else []
        from . import raw
        read, failed, digests = {}, {}, {}
        for round_number in range(SAMPLE_ROUNDS):
            outcomes = self.runner.run([d for d, _, _ in made.values()], f"montecarlo {self.study}", keep_going=True)
            again = {}
            for index, (made_deck, layout, plan) in made.items():
                seed = SEED_BASE + index
                outcome = outcomes[made_deck.digest]
                if isinstance(outcome, RunError):
                    failed[index] = (seed, "deck", None, str(outcome))
                    read.pop(index, None)
                    continue
                sample = read_sample(raw.read(outcome.raw), layout, plan, self.header, seed)
                read[index] = sample
                digests[seed] = made_deck.digest
                # a die slower than the typical decks' windows allow runs again with the windows of its missed
                # groups grown
                short = {(point, _group_of(what)) for what, point, _ in sample.failures}
                if short and round_number < SAMPLE_ROUNDS - 1:
                    grown = dict(plan.estimates)
                    for point, group in short:
                        for state in ("applied", "any"):
                            least, most = grown[(point, group, state)]
                            grown[(point, group, state)] = (least, WINDOW_GROWTH * most)
                    plan = replace(plan, estimates=tuple(grown.items()))
                    again[index] = (*sample_deck(plan, self.header, load, libraries[index][1], seed,
                                                 model_lib=libraries[index][0]), plan)
            if not again:
                break
            self.log(f"monte carlo {self.study}: {len(again)} samples did not cross inside their windows, run again "
                     f"with those windows {WINDOW_GROWTH:g} times longer", flush=True)
            made = again
        failures = [(f"typical {name}", *f) for name, sample in typical.items() for f in sample.failures]
        samples = []
        for index in range(self.samples):
            if index in read:
                samples.append(read[index])
                failures += [(read[index].seed, *f) for f in read[index].failures]
            else:
                failures.append(failed[index])
        if kit_decks:
            outcomes = self.runner.run([d for d, _ in kit_decks], KIT_STUDY, keep_going=True)
        kit_samples = []
        for index, (made_deck, layout) in enumerate(kit_decks):
            outcome = outcomes[made_deck.digest]
            if isinstance(outcome, RunError):
                raise MonteCarloError(f"the {KIT_SECTION} section's sweep deck of seed {SEED_BASE + index}: {outcome}")
            kit_samples.append(read_sample(raw.read(outcome.raw), layout, plans[1], self.header, SEED_BASE + index))
        values = {s.seed: libraries[s.seed - SEED_BASE][2] for s in samples} if self.study in DRAWN else {}
        return Measured(self.study, self.samples, self.delay_samples, samples, typical, plans[0], load_error,
                        failures, self.fits, kit_samples, values,
                        [(t.vary, t.file, t.nominal) for t in getattr(self, "_die_terms", [])], digests)

    def kit_sweep_decks(self, count=None):
        """Decks of the threshold sweeps alone on the kit's own mc section, for the second row of the spreads."""
        count = self.kit_samples if count is None else count
        devices_list = devices.devices_of(self.sizes)
        lines, layout, temps = [], [], []
        for number, temp in enumerate(self.temps):
            if number:
                lines.append(f"set temp = {temp:g}")
            start, stop, step = GATE_SWEEP
            lines += [f"dc vg {start:g} {stop:g} {step:g}", "write out.raw"]
            layout.append(Step("sweep", temp))
            temps.append(temp)
        made = []
        for index in range(count):
            seed = SEED_BASE + index
            found = deck.make(f"monte carlo {KIT_SECTION} sweeps seed {seed}", "mc_sweeps.sp", self.temps[0],
                              vectors=SWEEP_VECTORS, study=KIT_STUDY,
                              label=f"{KIT_SECTION} section sweeps seed {seed}", model_lib=kit.model_lib(),
                              section=KIT_SECTION, seed=f"seed={seed}", gmin=f"{GMIN:g}", abstol=f"{ABSTOL:g}",
                              sweeps="\n".join(_sweep_lines(devices_list)), saves=" ".join(SWEEP_VECTORS),
                              steps="\n".join(lines))
            found.temps = tuple(temps)
            made.append((found, layout))
        return made

    def compare(self, measured):
        """The comparisons of one study from its measured samples; no deck is run."""
        if (measured.study, measured.samples, measured.delay_samples) != \
                (self.study, self.samples, self.delay_samples):
            raise MonteCarloError(f"the measured {measured.study} study holds {measured.samples} samples, "
                                  f"{measured.delay_samples} timed, against {self.samples} and "
                                  f"{self.delay_samples} asked for")
        samples, typical, plan = measured.drawn, measured.typical, measured.plan
        result = Result(self.study, self.samples, SECTIONS[self.study], load_error=measured.load_error,
                        decks=self.samples, failures=list(measured.failures))
        if len(samples) < 2:
            raise MonteCarloError(f"{len(samples)} of {self.samples} samples ran; statistics need two or more")
        if self.sweeps:
            self.shifts(samples, typical["free"], result)
            self.compare_bias(samples, typical, result)
        if self.study == DIE:
            if self.kit_samples and len(measured.kit_sweeps) != self.kit_samples:
                raise MonteCarloError(f"{len(measured.kit_sweeps)} sweep decks of the kit's {KIT_SECTION} section "
                                      f"were kept, against {self.kit_samples}")
            if measured.kit_sweeps:
                result.kit_spreads = self.spreads_of(measured.kit_sweeps, typical["free"])
            result.terms = term_rows(measured)
        timed = [s for s in samples if s.seed < SEED_BASE + self.delay_samples] if self.delay_points else []
        if self.delay_points and len(timed) < 2:
            raise MonteCarloError(f"{len(timed)} samples carry delays; statistics need two or more")
        if self.study == DIE and self.delay_points:
            self.compare_delays(timed, samples, typical, plan, result)
        elif self.delay_points:
            self.report_delays(timed, plan, result)
        result.delay_samples = len(timed)
        if REFERENCE_POINT in self.delay_points:
            result.timed = {s.seed: {k[0]: v for k, v in s.delays.items() if k[1:3] == REFERENCE_POINT}
                            for s in timed}
            ramp = _ramp(plan.estimate((REFERENCE_POINT, "slew")), self.header)
            result.stimulus = {"ramp_s": ramp, "lead_s": ramp, "fanout_load_f": plan.fanout_load}
        return result

    # thresholds

    def spreads_of(self, samples, typical):
        """(role, temp) -> (mean shift, sigma) over samples, each sample's shifts kept in it."""
        found = {}
        for temp in self.temps:
            for role in SWEEP_ROLES:
                fit = self.fit_of(role)
                curve = fit.fits[(SWEEP_DRAIN, 0.0)]
                low, high = curve.windows[temp][:2]
                slope_factor = curve.values["m"]
                vgs, current = typical.sweeps[(role, temp)]
                values = []
                for sample in samples:
                    ours = sample.sweeps[(role, temp)]
                    sample.shifts[(role, temp)] = threshold_shift(*ours, vgs, current, (low, high), slope_factor, temp)
                    values.append(sample.shifts[(role, temp)])
                found[(role, temp)] = (float(np.mean(values)), float(np.std(values, ddof=1)))
        return found

    def shifts(self, samples, typical, result):
        result.spreads = self.spreads_of(samples, typical)

    def thresholds(self, network, vdd, temp, n1):
        """The typical sensing threshold at VDS = VDD/2 and V_th0 (eq. 10 or its NBB counterpart)."""
        spec = devices.NETWORKS[network]
        sensing, sink = self.fit_of(spec["sensing"]), self.fit_of(spec["sink"])
        vth0 = spec["vth0"](vdd, n1, temp, sensing, sink, getattr(self.sizes, spec["multiplier"]))
        return sensing.operating(vdd / 2, temp)[0], vth0

    def sink_weight(self, network, vdd, temp):
        """m of the sensing device over m of the sink at VDS = VDD/2, the weight of the sink's shift in eq. 10."""
        spec = devices.NETWORKS[network]
        ms = self.fit_of(spec["sensing"]).operating(vdd / 2, temp)[1]
        mk = self.fit_of(spec["sink"]).operating(vdd / 2, temp)[1]
        return ms / mk

    def deciding(self, sample, network, vdd, temp):
        """A die's shift of its network's deciding threshold: the sensing device's less the weighted sink's."""
        spec = devices.NETWORKS[network]
        return (sample.shifts[(spec["sensing"], temp)]
                - self.sink_weight(network, vdd, temp) * sample.shifts[(spec["sink"], temp)])

    def compare_bias(self, samples, typical, result):
        """Eq. 11 and 12.

        On a die every device of a type shares one draw, so the deciding threshold of each sample is its sensing
        device's shift less the sink's weighted by eq. 10, and its spread is taken over the samples. Under tt_mm each
        device draws on its own, so the sensing and the sink spreads are combined, the sink's over the root of its
        copies. The NBB's buffer 1 passes its decision only while the PBB applies its bias, so the NBB's share is the
        probability that both deciding thresholds lie on the applied side: on a die, where the two move together
        through the shared NMOS and PMOS draws, over the normal of their samples' mean and covariance; under tt_mm,
        where they draw apart, eq. 12's share times eq. 11's. A sample counts as NBB-applied only where both second
        stages decide for the bias."""
        gates = {}
        for network, spec in devices.NETWORKS.items():
            for temp in self.temps:
                for vdd in self.supplies:
                    key = (network, vdd, temp)
                    on, off = typical["on"].bias[key], typical["off"].bias[key]
                    values = [s.bias[key] for s in samples]
                    mean, _, error, _ = standard_errors(values)
                    threshold, centre = self.thresholds(network, vdd, temp, typical["free"].n1[key])
                    sensing = result.spreads[(spec["sensing"], temp)]
                    shifts = None
                    if self.study in DRAWN:
                        shifts = [self.deciding(s, network, vdd, temp) for s in samples]
                        mu, sigma = threshold + float(np.mean(shifts)), float(np.std(shifts, ddof=1))
                    else:
                        sink = result.spreads[(spec["sink"], temp)]
                        weight = self.sink_weight(network, vdd, temp)
                        copies = getattr(self.sizes, spec["multiplier"])
                        sigma = math.hypot(sensing[1], weight * sink[1] / math.sqrt(copies))
                        mu = threshold + sensing[0] - weight * sink[0]
                    decided = float(devices.mean_bias(centre, mu, sigma, 1.0))
                    applied = [_applied(network, s.n2[key], vdd) for s in samples]
                    if network == "PBB":
                        gates[(vdd, temp)] = (decided, applied, shifts, centre - threshold)
                        both = decided
                    else:
                        gate, pbb, pbb_shifts, pbb_limit = gates[(vdd, temp)]
                        applied = [a and b for a, b in zip(applied, pbb)]
                        if shifts is None:
                            both = decided * gate
                        else:
                            pair = np.array([pbb_shifts, shifts])
                            both = _orthant(pair.mean(axis=1), np.cov(pair), (pbb_limit, centre - threshold),
                                            (True, True))
                    predicted = off + (on - off) * both
                    share = np.mean(applied)
                    n1 = [s.n1[key] for s in samples]
                    result.counts.append((network, vdd, temp, mean, off + share * (on - off)))
                    result.bias.append(Point(network, vdd, temp, len(values), mean, error, predicted, BIAS_LIMIT_V,
                                             extra={"vth0": centre, "mean": mu, "sigma": sigma, "on": on, "off": off,
                                                    "sensing_sigma": sensing[1], "n1_sigma": float(np.std(n1, ddof=1)),
                                                    "applied": float(share),
                                                    "predicted_share": both}))

    # delays

    def quantities(self, plan, vdd, temp):
        """(name, prefix or arc index, input edge) of every delay measured at a point."""
        found = [(f"{path_name(p)} {edge}", p, edge)
                 for p in PATH_PREFIXES for edge in ("rise", "fall")]
        if (vdd, temp) == REFERENCE_POINT:
            found += [(f"{arc.label} {arc.out_edge(edge)}", index, edge)
                      for index, arc in enumerate(plan.arcs) for edge in ("rise", "fall")]
        return found

    def _key(self, plan, source, vdd, temp, edge):
        if isinstance(source, str):
            return (f"{path_name(source)} {edge}", vdd, temp, edge)
        arc = plan.arcs[source]
        return (f"{arc.label} {arc.out_edge(edge)}", vdd, temp, edge)

    def stages_of(self, typical, plan, source, vdd, temp, edge):
        """(class, {joint state: typical delay}) of every stage of one quantity, each state's delay from the typical
        deck with both second stages forced to it; the path at zero bias takes the free deck's in every state."""
        missing = [name for name in JOINT.values() if name not in typical]
        if missing:
            raise MonteCarloError(f"no typical deck forced {', '.join(missing)}")
        decks = {state: typical["free" if source == PATH_PREFIXES[1] else JOINT[state]] for state in STATES}
        if isinstance(source, str):
            parts = {state: deck_.stages[(source, vdd, temp, edge)] for state, deck_ in decks.items()}
            found, out = [], edge
            for index in range(PATH_STAGES):
                out = "fall" if out == "rise" else "rise"
                found.append((out, {state: parts[state][index] for state in STATES}))
            return found
        arc = plan.arcs[source]
        key = self._key(plan, source, vdd, temp, edge)
        return [(arc.out_edge(edge), {state: deck_.delays[key] for state, deck_ in decks.items()})]

    def die_model(self, samples, typical, vdd, temp):
        """Rates 1/(m v_T), the mean and covariance of (s_rise, x_rise, s_fall, x_fall) over the dies, and each
        network's deciding threshold in the same terms, at one point."""
        rows, rates, limits = [], {}, {}
        for cls in ("rise", "fall"):
            role, network = CELL_ROLES[cls], CLASS_NETWORK[cls]
            rates[cls] = 1 / (self.fit_of(role).operating(vdd / 2, temp)[1] * devices.thermal_voltage(temp))
            threshold, centre = self.thresholds(network, vdd, temp, typical["free"].n1[(network, vdd, temp)])
            limits[cls] = centre - threshold
        for sample in samples:
            rows.append([sample.shifts[(CELL_ROLES["rise"], temp)], self.deciding(sample, "PBB", vdd, temp),
                         sample.shifts[(CELL_ROLES["fall"], temp)], self.deciding(sample, "NBB", vdd, temp)])
        rows = np.array(rows)
        return rates, rows.mean(axis=0), np.cov(rows, rowvar=False), limits

    def stage_check(self, timed, key, stages, rates, limits):
        """Each sample's delay over the stage model at its own generator state and threshold shifts: the median and
        the sigma of that ratio, and the samples whose deciding thresholds put both networks on the side that their
        V_N2 shows."""
        _, vdd, temp, _ = key
        ratios, agree = [], 0
        for sample in timed:
            state = {"rise": _applied("PBB", sample.n2[("PBB", vdd, temp)], vdd),
                     "fall": _applied("NBB", sample.n2[("NBB", vdd, temp)], vdd)}
            decided = {cls: self.deciding(sample, CLASS_NETWORK[cls], vdd, temp) >= limits[cls] for cls in state}
            agree += state == decided
            joint = (state["rise"], state["fall"])
            model = sum(delays[joint] * math.exp(rates[cls] * sample.shifts[(CELL_ROLES[cls], temp)])
                        for cls, delays in stages)
            ratios.append(sample.delays[key] / model)
        ratios = np.array(ratios)
        return float(np.median(ratios)), float(ratios.std(ddof=1)), agree, len(timed)

    def compare_delays(self, timed, samples, typical, plan, result):
        errors = {}
        for vdd, temp in self.delay_points:
            rates, mean_vector, cov, limits = self.die_model(samples, typical, vdd, temp)
            for name, source, edge in self.quantities(plan, vdd, temp):
                key = self._key(plan, source, vdd, temp, edge)
                failed = [f for f in result.failures if f[1] == name and f[2] == (vdd, temp)]
                if failed:
                    result.left_out.append((name, (vdd, temp), f"{len(failed)} samples failed, first seed "
                                                                f"{failed[0][0]}: {failed[0][3]}"))
                    continue
                values = np.array([s.delays[key] for s in timed])
                try:
                    stages = self.stages_of(typical, plan, source, vdd, temp, edge)
                except KeyError:
                    result.left_out.append((name, (vdd, temp), "a typical deck gives no delay there"))
                    continue
                mean, sigma = die_path_moments(stages, rates, mean_vector, cov, limits)
                result.stage_check.append((name, vdd, temp, *self.stage_check(timed, key, stages, rates, limits)))
                sampled, spread, error, spread_error = standard_errors(values)
                result.delay_mean.append(Point(name, vdd, temp, len(values), sampled, error, mean, DELAY_MEAN_LIMIT,
                                               relative=True))
                result.delay_sigma.append(Point(name, vdd, temp, len(values), spread, spread_error, sigma,
                                                DELAY_SIGMA_LIMIT, relative=True))
                errors.setdefault(name, []).extend(values / mean - 1)
                if len(values) >= 3:
                    result.lognormal[(name, vdd, temp)] = lognormal_fit(values)
            if (vdd, temp) == REFERENCE_POINT:
                for index, arc in enumerate(plan.arcs):
                    for edge in ("rise", "fall"):
                        key = self._key(plan, index, vdd, temp, edge)
                        out = arc.out_edge(edge)
                        table = arc.delay[0 if out == "rise" else 1]
                        result.library_check.append((arc.label, out, table, typical["free"].delays[key]))
            found = headline_figures(timed, vdd, temp)
            if found:
                result.headline[(vdd, temp)] = found
        result.histograms = {name: histogram(values) for name, values in errors.items()}

    def report_delays(self, samples, plan, result):
        for vdd, temp in self.delay_points:
            for name, source, edge in self.quantities(plan, vdd, temp):
                key = self._key(plan, source, vdd, temp, edge)
                values = [s.delays[key] for s in samples if key in s.delays]
                if len(values) < len(samples):
                    result.left_out.append((name, (vdd, temp), f"{len(samples) - len(values)} samples failed"))
                    continue
                if len(values) >= 3:
                    result.lognormal[(name, vdd, temp)] = lognormal_fit(values)
                sampled, sigma, error, sigma_error = standard_errors(values)
                result.delay_mean.append(Point(name, vdd, temp, len(values), sampled, error, float("nan"),
                                               DELAY_MEAN_LIMIT, relative=True))
                result.delay_sigma.append(Point(name, vdd, temp, len(values), sigma, sigma_error, float("nan"),
                                                DELAY_SIGMA_LIMIT, relative=True))
                result.quantiles[(name, "delay", vdd, temp)] = quantiles(values)
                slews = [s.slews[key] for s in samples if key in s.slews]
                if slews and len(slews) == len(values):
                    result.quantiles[(name, "slew", vdd, temp)] = quantiles(slews)


def term_rows(measured):
    """Each drawn term with its spread and the mean and spread of its drawn values over the samples that ran."""
    rows = []
    for vary, file, nominal in measured.terms:
        values = np.array([measured.drawn_values[s.seed][vary.name] for s in measured.drawn])
        if vary.dist == "lnorm":
            values = np.log(values / nominal)
        rows.append((vary.name, vary.dist, vary.std, vary.percent, file, nominal, float(values.mean()),
                     float(values.std(ddof=1))))
    return rows


def headline_figures(samples, vdd, temp):
    """The FBB paper's Table I figures for the inverter path at one point, from the samples that timed both paths."""
    fbb, zbb = PATH_PREFIXES
    rows = []
    for s in samples:
        keys = {p: [(f"{path_name(p)} {e}", vdd, temp, e) for e in ("rise", "fall")] for p in PATH_PREFIXES}
        if not all(k in s.delays for ks in keys.values() for k in ks):
            continue
        delay = {p: np.mean([s.delays[k] for k in keys[p]]) for p in PATH_PREFIXES}
        energy = {p: sum(s.energy[(p, vdd, temp, e)] for e in ("rise", "fall")) for p in PATH_PREFIXES}
        rows.append((delay[fbb], delay[zbb], energy[fbb], energy[zbb]))
    if len(rows) < 2:
        return None
    d_f, d_z, e_f, e_z = (np.array(c) for c in zip(*rows))
    return {
        "samples": len(rows),
        "delay_sigma_ratio": float(d_z.std(ddof=1) / d_f.std(ddof=1)),
        "relative_sigma_ratio": float((d_z.std(ddof=1) / d_z.mean()) / (d_f.std(ddof=1) / d_f.mean())),
        "delay_reduction": float(1 - d_f.mean() / d_z.mean()),
        "energy_increase": float(e_f.mean() / e_z.mean() - 1),
        "edp_improvement": float(1 - np.mean(e_f * d_f) / np.mean(e_z * d_z)),
    }


# report

PAPER_HEADLINE = {"delay_sigma_ratio": "7 to 9", "edp_improvement": "23% (-15 to 75 C), 42% (-15 to 45 C)",
                  "delay_reduction": "63%, 75%", "energy_increase": "33%, 23%"}


_table = generator._table


def _bin_labels(bins=HISTOGRAM_BINS):
    labels = [f"{bins[k]:+.0%} to {bins[k + 1]:+.0%}" for k in range(len(bins) - 1)]
    labels[0], labels[-1] = f"below {bins[1]:+.0%}", f"from {bins[-2]:+.0%}"
    return labels


def summary(result):
    return {
        "study": result.study, "section": result.section, "samples": result.samples,
        "delay_samples": result.delay_samples, "figures": result.figures(), "load_error_v": result.load_error,
        "bias": [dict(vars(p), error=p.error, passes=p.passes) for p in result.bias],
        "delay_mean": [dict(vars(p), error=p.error, passes=p.passes) for p in result.delay_mean],
        "delay_sigma": [dict(vars(p), error=p.error, passes=p.passes) for p in result.delay_sigma],
        "counts": result.counts, "spreads": [[*k, *v] for k, v in result.spreads.items()],
        "failures": result.failures, "left_out": result.left_out, "histograms": result.histograms,
        "lognormal": [[*k, *v] for k, v in result.lognormal.items()],
        "headline": [[*k, v] for k, v in result.headline.items()], "library_check": result.library_check,
        "timed": result.timed, "stimulus": result.stimulus,
        "kit_spreads": [[*k, *v] for k, v in result.kit_spreads.items()], "terms": result.terms,
        "quantiles": [[*k, v] for k, v in result.quantiles.items()], "probabilities": list(QUANTILES),
        "stage_check": result.stage_check}


TITLES = {DIE: "Die", DIE_MM: "Die with the kit's mismatch", MISMATCH: "Mismatch"}
SOURCES = {DIE: "a die each from the kit's process statistics (die section)",
           DIE_MM: "a die each from the kit's process statistics with the kit's mismatch (die_mm section)",
           MISMATCH: "the kit's tt_mm section"}


def _device_label(role, sizes=generator.SIZES):
    device = devices.device_for(devices.devices_of(sizes), role)
    return f"{device.model} {device.w:g}/{device.l:g} um ({role})"


def report_text(results, command):
    lines = ["# Monte Carlo", "", f"Made by `{command}`."]
    for result in results:
        lines += ["", f"## {TITLES[result.study]}", "",
                  f"{result.samples} sample decks, seeds {SEED_BASE} to {SEED_BASE + result.samples - 1}, "
                  f"{SOURCES[result.study]}; {result.delay_samples} of them carry the inverter path and the reference "
                  "arcs. The generators are loaded with the mapped adder's wells as one cell an input state "
                  f"({1000 * result.load_error:.2f} mV from the whole adder at the typical corner, against "
                  f"{1000 * LOAD_LIMIT_V:g} mV).", ""]
        if result.terms:
            rows = [(name, dist, f"{std:g}{'%' if percent else ''}", file, f"{nominal:g}", f"{mean:+.4g}",
                     f"{spread:.4g}") for name, dist, std, percent, file, nominal, mean, spread in result.terms]
            lines += ["### Drawn terms", "",
                      "Every vary line of the process block of the kit's statistics, drawn once a die from the "
                      "sample's seed. A gauss term is nominal + std z, or nominal (1 + std z / 100) where std is a "
                      "percentage, and an lnorm term nominal e^(std z); the drawn mean and sigma are of the value, "
                      "or of ln(value/nominal) for lnorm, over the samples that ran.", "",
                      _table(("term", "distribution", "std", "file", "nominal", "drawn mean", "drawn sigma"), rows),
                      ""]
        if result.spreads:
            rows = []
            for (role, temp), (mean, sigma) in result.spreads.items():
                kit_row = result.kit_spreads.get((role, temp))
                rows.append((_device_label(role), f"{temp:g}", f"{1000 * mean:+.2f}", f"{1000 * sigma:.2f}",
                             f"{1000 * kit_row[0]:+.2f}" if kit_row else "-",
                             f"{1000 * kit_row[1]:.2f}" if kit_row else "-"))
            second = (f" The last two columns come from decks of the sweeps alone on the kit's own {KIT_SECTION} "
                      "section with the same seeds, whose draws ngspice makes again for every device instance."
                      if result.kit_spreads else "")
            lines += ["### Threshold shifts", "",
                      "Each sample's equivalent threshold less the typical one, fitted over the typical window at "
                      f"VDS = {SWEEP_DRAIN:g} V from the sample's own sweep.{second}", "",
                      _table(("device", "temp (C)", "mean (mV)", "sigma (mV)", f"{KIT_SECTION} mean (mV)",
                              f"{KIT_SECTION} sigma (mV)"), rows), ""]
        if result.bias:
            rows = [(p.what, f"{p.temp:g}", f"{p.vdd:.2f}", p.count, f"{p.sampled:.4f} ± {p.error_of_sample:.4f}",
                     f"{p.predicted:.4f}", f"{p.error:+.4f}", f"{1000 * p.extra['sensing_sigma']:.2f}",
                     f"{1000 * p.extra['sigma']:.2f}", f"{1000 * p.extra['n1_sigma']:.2f}",
                     f"{p.extra['applied']:.3f}", "yes" if p.passes else "no") for p in result.bias]
            spread = ("On a die every device of a type shares one draw, so each sample's deciding threshold is its "
                      "sensing device's shift less the sink's, weighted by m of the sensing device over m of the "
                      "sink as in eq. 10, and its spread is taken over the samples." if result.study in DRAWN else
                      "Every device draws on its own, so the sensing spread is combined with the sink's over the "
                      "root of its copies.")
            lines += ["### Mean bias", "",
                      "The sampled mean of V_BSP and V_BSN with its standard error, beside eq. 11 and 12 with the "
                      "typical deck's V_th0 and forced on and off levels and the spreads from the samples' own "
                      f"sweeps. {spread} V_N1 is the typical deck's in eq. 10; its sigma over the samples is shown. "
                      "The share applied counts the samples whose V_N2 lies on the applied side. The bound is "
                      f"{BIAS_LIMIT_V:g} V.", "",
                      _table(("network", "temp (C)", "VDD (V)", "samples", "sampled (V)", "predicted (V)",
                              "error (V)", "sensing sigma (mV)", "deciding sigma (mV)", "V_N1 sigma (mV)",
                              "share applied", "within"), rows), ""]
            rows = [(n, f"{t:g}", f"{v:.2f}", f"{a:.4f}", f"{b:.4f}", f"{b - a:+.4f}")
                    for n, v, t, a, b in result.counts]
            lines += ["The same mean counted a second way: the share of samples whose V_N2 lies on the applied side "
                      "of VDD/2, times the forced on level, plus the off level for the rest.", "",
                      _table(("network", "temp (C)", "VDD (V)", "sampled mean (V)", "by the count (V)",
                              "difference (V)"), rows), ""]
        if result.delay_mean:
            judged = result.study == DIE
            rows = []
            for mean, sigma in zip(result.delay_mean, result.delay_sigma):
                rows.append((mean.what, f"{mean.temp:g}", f"{mean.vdd:.2f}", mean.count,
                             f"{mean.sampled * 1e6:.4g} ± {mean.error_of_sample * 1e6:.2g}",
                             f"{mean.predicted * 1e6:.4g}" if judged else "-",
                             f"{mean.error:+.1%}" if judged else "-",
                             f"{sigma.sampled * 1e6:.3g} ± {sigma.error_of_sample * 1e6:.2g}",
                             f"{sigma.predicted * 1e6:.3g}" if judged else "-",
                             f"{sigma.error:+.1%}" if judged else "-"))
            lines += ["### Delay", "",
                      ("The sampled mean and sigma of each delay with their standard errors, beside eq. 20 and 22 "
                       "taken over the path. A stage's delay is the typical deck's at the forced level of its "
                       "network, in place of D_0 e^(-gamma V_BS / (m v_T)), times e^(s / (m v_T)), s the die's shift "
                       "of the cells' device and m from the device fits; its network is applied where the die's "
                       "deciding threshold lies past V_th0. The shifts of both cell devices and both deciding "
                       "thresholds are taken as one normal vector with the mean and covariance of the samples' own "
                       f"sweeps. Bounds: mean {DELAY_MEAN_LIMIT:.0%}, sigma {DELAY_SIGMA_LIMIT:.0%}." if judged else
                       "These delays are reported, not compared with eq. 20 and 22: the kit's mismatch gives each "
                       "cell device a draw of its own, which the generator does not sense."), "",
                      _table(("delay", "temp (C)", "VDD (V)", "samples", "mean (us)", "predicted (us)", "error",
                              "sigma (us)", "predicted (us)", "error"), rows), ""]
        if result.stage_check:
            rows = [(n, f"{t:g}", f"{v:.2f}", f"{median:.3f}", f"{sigma:.3f}", f"{agree} of {count}")
                    for n, v, t, median, sigma, agree, count in result.stage_check]
            lines += ["### Stage model on each sample", "",
                      "Each timed sample's delay over the stage model at the sample's own generator state (its V_N2 "
                      "against VDD/2) and its own threshold shifts, so that the spread of the die is taken out: the "
                      "median and sigma of that ratio, and the samples whose deciding thresholds put both networks "
                      "on the side that their V_N2 shows.", "",
                      _table(("delay", "temp (C)", "VDD (V)", "median ratio", "sigma of the ratio",
                              "states decided alike"), rows), ""]
        if result.lognormal:
            rows = [(n, f"{t:g}", f"{v:.2f}", f"{shape:.4f}", f"{median * 1e6:.4g}", f"{distance:.3f}")
                    for (n, v, t), (shape, median, distance) in result.lognormal.items()]
            lines += ["### Lognormal fits", "",
                      _table(("delay", "temp (C)", "VDD (V)", "sigma of ln t", "median (us)", "KS distance"), rows),
                      ""]
        if result.histograms:
            labels = _bin_labels()
            rows = [(n, *c) for n, c in result.histograms.items()]
            lines += ["### Error histograms", "",
                      "Each sample's delay over the model's mean delay at its point, less one; counts per bin, the "
                      "edge bins holding all beyond.", "",
                      _table(("delay", *labels), rows), ""]
        if result.quantiles:
            rows = [(n, kind, f"{t:g}", f"{v:.2f}", *(f"{q * 1e6:.4g}" for q in values))
                    for (n, kind, v, t), values in result.quantiles.items()]
            lines += ["### Quantiles", "",
                      "The sampled delay and slew at the probabilities of -3 to +3 standard normal deviates, linear "
                      "between the order statistics, in us.", "",
                      _table(("quantity", "kind", "temp (C)", "VDD (V)", *(f"{p:.5g}" for p in QUANTILES)), rows),
                      ""]
        if result.library_check:
            rows = [(a, e, f"{t * 1e6:.4g}", f"{d * 1e6:.4g}", f"{d / t - 1:+.1%}")
                    for a, e, t, d in result.library_check]
            lines += ["### Library at the reference point", "",
                      f"The {REFERENCE_LIBRARY} library's delay at each table centre beside the typical deck, whose "
                      "wells follow its own loaded generators.", "",
                      _table(("arc", "output edge", "library (us)", "typical deck (us)", "difference"), rows), ""]
        for (vdd, temp), found in result.headline.items():
            rows = [(k, f"{v:.3g}" if "ratio" in k else f"{v:+.1%}", PAPER_HEADLINE.get(k, "-"))
                    for k, v in found.items() if k != "samples"]
            lines += [f"### Headline figures at {vdd:.2f} V, {temp:g} C", "",
                      f"The inverter path on its sample's generators against the same path at zero bias, "
                      f"{found['samples']} samples, delay the mean of rise and fall, energy the charge from VDD "
                      "over both transients beyond the standing current, times VDD. Reported beside the FBB paper's "
                      "Table I, never judged.", "",
                      _table(("figure", "these samples", "FBB paper"), rows), ""]
        failures = result.failures
        lines += ["### Failures", ""]
        if failures:
            rows = [(seed, what, f"{p[0]:.2f} V, {p[1]:g} C" if p else "-", reason)
                    for seed, what, p, reason in failures]
            lines += [_table(("seed", "what", "point", "reason"), rows), ""]
        else:
            lines += ["No sample failed.", ""]
        for what, point, reason in result.left_out:
            lines.append(f"Left out of the delay comparison: {what} at {point[0]:.2f} V, {point[1]:g} C ({reason}).")
        lines += ["", "### Figures", "", _table(("figure", "value"), [(k, f"{v:.4g}") for k, v in
                                                                     result.figures().items()]), ""]
    return "\n".join(lines)


def histogram_svg(name, counts, bins=HISTOGRAM_BINS):
    width, height, margin = 360, 200, 30
    top = max(max(counts), 1)
    bar = (width - 2 * margin) / len(counts)
    parts = [f'<svg xmlns="http://www.w3.org/2000/svg" width="{width}" height="{height}">',
             f'<text x="{margin}" y="16" font-size="12">{name}: sample over model less one</text>']
    for k, count in enumerate(counts):
        h = (height - 2 * margin) * count / top
        parts.append(f'<rect x="{margin + k * bar:.1f}" y="{height - margin - h:.1f}" width="{bar - 2:.1f}" '
                     f'height="{h:.1f}" fill="steelblue"/>')
        parts.append(f'<text x="{margin + k * bar:.1f}" y="{height - 12}" font-size="9">{bins[k]:+.2f}</text>')
    parts.append("</svg>")
    return "\n".join(parts) + "\n"


def write(results, build, command, name="montecarlo"):
    folder = Path(build) / "report"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.json").write_text(json.dumps([summary(r) for r in results], indent=1, default=str) + "\n")
    plots = folder / name
    plots.mkdir(exist_ok=True)
    for result in results:
        for quantity, counts in result.histograms.items():
            (plots / f"{result.study}_{re.sub(r'[^A-Za-z0-9]+', '_', quantity)}.svg").write_text(
                histogram_svg(quantity, counts))
    path = folder / f"{name}.md"
    path.write_text(report_text(results, command))
    return path
