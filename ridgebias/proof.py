import json
import math
import os
import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import corners, coverage, deck, distribution, kit, logic, measure, montecarlo, netlist, synth
from .run import RunError

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "sta" / "proof.tcl"
DESIGN = ("rtl/ks8.v", "ks8")
SUPPLIES = (0.40, 0.50, 0.80)
TEMP = 25.0
# the specification's bound on a whole timed path against its transistor-level run
PATH_LIMIT = 0.10
SPANS = (1, 2, 4)
WIDTH = 8
# the longest paths that OpenSTA lists, in order, for the first that a vector sensitises
PATH_COUNT = 400
# the vector search holds one array element for each setting of the inputs off the path
FREE_INPUT_LIMIT = 20
# the start point is driven at the output slew of this cell at a fanout of four, and every output carries four of its
# input pins
DRIVE_CELL = "inv_8"
FANOUT = 4
# the transient runs twice OpenSTA's delay of each edge's path after its ramp, so that a path slower than that, far
# past the bound, never crosses; the step is a tenth of the fastest edge on the path
WINDOW_FACTOR = 2.0
STEPS_PER_EDGE = 10
# OpenSTA's path from the SDF that it wrote must give the same delay within SDF's six digits
SDF_AGREEMENT = 1e-4
EDGES = {"^": "rise", "v": "fall"}
FLIP = {"rise": "fall", "fall": "rise"}
GMIN = 1e-15
# the deck reads voltages alone, and the adder's first time step fails at the cell decks' 1e-21 A
ABSTOL = 1e-15
INSTANCE = "xdut"


class ProofError(Exception):
    pass


@dataclass(frozen=True)
class Point:
    pin: str
    edge: str
    arrival: float
    slew: float


@dataclass(frozen=True)
class Stage:
    instance: str
    cell: str
    pin: str
    output: str
    in_edge: str
    out_edge: str


@dataclass(frozen=True)
class TimedPath:
    points: tuple

    @property
    def start(self):
        return self.points[0].pin

    @property
    def end(self):
        return self.points[-1].pin

    @property
    def start_edge(self):
        return self.points[0].edge

    @property
    def end_edge(self):
        return self.points[-1].edge

    @property
    def delay(self):
        return self.points[-1].arrival - self.points[0].arrival

    def flipped(self):
        return TimedPath(tuple(Point(p.pin, FLIP[p.edge], math.nan, math.nan) for p in self.points))

    def key(self):
        return tuple((p.pin, p.edge) for p in self.points)


def stages(path, mapped):
    """The cells of a path, each entered at an input pin and left at its output."""
    instances = {instance.name: instance for instance in mapped.instances}
    ports = {port.name for port in mapped.ports}
    inner = path.points[1:-1]
    if path.start not in ports or path.end not in ports:
        raise ProofError(f"the path from {path.start} to {path.end} does not run between ports of {mapped.top}")
    if len(inner) % 2 or not inner:
        raise ProofError(f"the path from {path.start} to {path.end} holds {len(inner)} cell pins, not pairs")
    found = []
    for entry, leave in zip(inner[::2], inner[1::2]):
        name, _, pin = entry.pin.rpartition("/")
        other, _, output = leave.pin.rpartition("/")
        instance = instances.get(name)
        if not name or other != name or instance is None:
            raise ProofError(f"the path enters {entry.pin} and leaves {leave.pin}, not one cell of {mapped.top}")
        if pin not in instance.pins or output not in instance.pins:
            raise ProofError(f"{instance.cell} {name} has no pin {pin} or {output}")
        found.append(Stage(name, instance.cell, pin, output, entry.edge, leave.edge))
    return found


# logic

def evaluate(mapped, functions, values):
    """Every net's value from the input nets' values (arrays, one element a vector), cell by cell in order."""
    size = len(next(iter(values.values()))) if values else 1
    given = {netlist.LOW: np.zeros(size, bool), netlist.HIGH: np.ones(size, bool), **values}
    try:
        return netlist.settle(mapped, functions, given, logic.evaluate_array)
    except (netlist.NetlistError, logic.LogicError) as error:
        raise ProofError(str(error)) from None


def sensitising(mapped, functions, path, limit=FREE_INPUT_LIMIT):
    """The first setting of the other inputs, counted up from all zeros with the first port as the lowest bit,
    under which the start's edge takes every pin of the path through its own edge while every side input of the
    path's cells holds still; None where no setting does."""
    chosen = stages(path, mapped)
    inputs = [port for port in mapped.ports if port.direction == "input"]
    start = next((port for port in inputs if port.name == path.start), None)
    if start is None:
        raise ProofError(f"the path starts at {path.start}, which is not an input of {mapped.top}")
    free = [port for port in inputs if port is not start]
    if len(free) > limit:
        raise ProofError(f"{mapped.top} has {len(free)} inputs off the path, more than the search's {limit}")
    count = 1 << len(free)
    index = np.arange(count, dtype=np.int64)
    given = {port.net: ((index >> bit) & 1).astype(bool) for bit, port in enumerate(free)}
    before = path.start_edge == "fall"
    states = [evaluate(mapped, functions, {**given, start.net: np.full(count, level)}) for level in (before, not before)]

    def moves(net, edge):
        return (states[0][net] == (edge == "fall")) & (states[1][net] == (edge == "rise"))

    held = moves(start.net, path.start_edge)
    instances = {instance.name: instance for instance in mapped.instances}
    for stage in chosen:
        instance = instances[stage.instance]
        outputs = functions[kit.full_name(instance.cell)]
        for pin, net in instance.pins.items():
            if pin == stage.pin:
                held &= moves(net, stage.in_edge)
            elif pin not in outputs:
                held &= states[0][net] == states[1][net]
        held &= moves(instance.pins[stage.output], stage.out_edge)
    end = next(port for port in mapped.ports if port.name == path.end)
    held &= moves(end.net, path.end_edge)

    hits = np.nonzero(held)[0]
    if not hits.size:
        return None
    first = int(hits[0])
    return {port.name: (first >> bit) & 1 for bit, port in enumerate(free)}


def side_inputs(mapped, functions, path, vector):
    """(stage, {side pin: value}) along the path, the start taken before its edge."""
    start = next(port for port in mapped.ports if port.name == path.start)
    values = {port.net: np.array([bool(vector[port.name])]) for port in mapped.ports if port.name in vector}
    values[start.net] = np.array([path.start_edge == "fall"])
    nets = evaluate(mapped, functions, values)
    instances = {instance.name: instance for instance in mapped.instances}
    found = []
    for stage in stages(path, mapped):
        instance = instances[stage.instance]
        outputs = functions[kit.full_name(instance.cell)]
        found.append((stage, {pin: int(nets[net][0]) for pin, net in sorted(instance.pins.items())
                              if pin != stage.pin and pin not in outputs}))
    return found


# prefix network

def prefix_network(mapped, spans=SPANS, width=WIDTH):
    """Fails unless every bit at and above each span holds a black cell: its generate and propagate driven by cells
    whose inputs, traced back, reach the previous level's generate and propagate of its own bit and of the bit one
    span below, and nothing but that level's nets."""
    names = getattr(mapped, "names", None) or {}
    outputs = {}
    for instance in mapped.instances:
        try:
            driven = set(kit.output_pins(instance.cell))
        except kit.KitError as error:
            raise ProofError(f"{instance.cell}: {error}") from None
        for pin in driven:
            outputs[instance.pins[pin]] = [net for other, net in instance.pins.items() if other not in driven]
    inputs = {port.net for port in mapped.ports if port.direction == "input"}

    def net(kind, level, bit):
        found = names.get(f"{kind}{level}[{bit}]")
        if found is None:
            raise ProofError(f"the mapped {mapped.top} has no net {kind}{level}[{bit}]")
        return found

    def leaves(start, stop):
        found, seen, todo = set(), set(), [start]
        while todo:
            current = todo.pop()
            if current in seen:
                continue
            seen.add(current)
            if current != start and current in stop:
                found.add(current)
            elif current in outputs:
                todo += outputs[current]
            else:
                found.add(current)
        return found

    missing = []
    previous = 0
    for span in spans:
        stop = {net(kind, previous, bit) for kind in "gp" for bit in range(width)}
        for bit in range(span, width):
            for kind, wanted in (("g", {("g", bit), ("p", bit), ("g", bit - span)}),
                                 ("p", {("p", bit), ("p", bit - span)})):
                here = net(kind, span, bit)
                need = {net(k, previous, b) for k, b in wanted}
                if here in stop or here in inputs or here not in outputs:
                    missing.append(f"{kind}{span}[{bit}] is not driven by a cell of its own")
                    continue
                reached = leaves(here, stop)
                stray = sorted(reached - stop)
                if stray or not need <= reached:
                    lost = sorted(f"{k}{previous}[{b}]" for k, b in wanted if net(k, previous, b) not in reached)
                    missing.append(f"{kind}{span}[{bit}] reads {', '.join(stray) or 'no stray net'}"
                                   + (f" and not {', '.join(lost)}" if lost else ""))
        previous = span
    if missing:
        raise ProofError(f"the mapped {mapped.top} lacks {len(missing)} black-cell nets of its prefix network: "
                         + "; ".join(missing))
    return True


# timing

def drive(library, header, cell=DRIVE_CELL, fanout=FANOUT):
    """The stated input transition and output load: the slew of the library's own cell at a fanout of four, and
    four of its input pins."""
    try:
        found = montecarlo.fanout_stage(library, header, cell, fanout, rounds=6)
        load = fanout * montecarlo.fanout_capacitance(library, header, cell)
    except (montecarlo.MonteCarloError, KeyError, IndexError, ValueError, coverage.CoverageError) as error:
        raise ProofError(f"the library lacks the {cell} that states the drive: {error}") from None
    return max(found["rise_transition"], found["fall_transition"]), load


def _sta(environment, workdir, label):
    sta = shutil.which("sta")
    if sta is None:
        raise ProofError("OpenSTA (sta) is not on PATH")
    done = subprocess.run([sta, "-no_init", "-no_splash", "-exit", str(SCRIPT)], capture_output=True, text=True,
                          env={**os.environ, **environment}, stdin=subprocess.DEVNULL)
    output = done.stdout + done.stderr
    (Path(workdir) / f"sta_{label}.log").write_text(output)
    flagged = re.search(r"^\s*(Error|Warning)\b.*$", output, re.MULTILINE)
    if flagged:
        raise ProofError(f"sta: {flagged.group().strip()}")
    if done.returncode != 0:
        raise ProofError(f"sta exits with {done.returncode}")
    return output


def parse_paths(output, time_unit=1.0):
    """The paths that sta/proof.tcl printed, by label, each with its points in order; slews come in the library's
    time unit."""
    found, current = {}, None
    for line in output.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "path" and len(words) == 2:
            if words[1] in found:
                raise ProofError(f"sta printed path {words[1]} twice")
            current = found[words[1]] = []
            continue
        if words[0] == "point" and len(words) == 5 and current is not None and words[2] in EDGES:
            try:
                arrival, slew = float(words[3]), float(words[4])
            except ValueError:
                raise ProofError(f"sta printed an unreadable point: {line.strip()}") from None
            if not (math.isfinite(arrival) and math.isfinite(slew)):
                raise ProofError(f"sta printed a point without a finite arrival: {line.strip()}")
            current.append(Point(words[1], EDGES[words[2]], arrival, slew * time_unit))
            continue
        raise ProofError(f"sta printed an unexpected line: {line.strip()}")
    paths = {}
    for label, points in found.items():
        if len(points) < 2:
            raise ProofError(f"sta's path {label} holds {len(points)} points")
        paths[label] = TimedPath(tuple(points))
    return paths


def _environment(library, verilog, top, slew, load, units):
    return {"RIDGE_LIB": str(library), "RIDGE_NETLIST": str(verilog), "RIDGE_TOP": top,
            "RIDGE_INPUT_SLEW": f"{slew / units.time:.9g}", "RIDGE_OUTPUT_LOAD": f"{load / units.capacitance:.9g}"}


def longest_paths(library, verilog, top, slew, load, units, workdir, count=PATH_COUNT):
    """OpenSTA's longest paths through the design, the longest first."""
    output = _sta({**_environment(library, verilog, top, slew, load, units), "RIDGE_MODE": "paths",
                   "RIDGE_PATHS": str(count)}, workdir, "paths")
    found = list(parse_paths(output, units.time).values())
    if not found:
        raise ProofError(f"sta found no path through {top}")
    return sorted(found, key=lambda p: -p.delay)


def _tcl_word(text):
    if re.search(r"[\s{}\\]", text):
        raise ProofError(f"the name {text!r} cannot be passed to the Tcl")
    return text


def time_path(library, verilog, top, slew, load, units, path, vector, workdir):
    """OpenSTA's delay of one path from its unconditional tables, with its side inputs set by case analysis, and
    with the case again from the SDF that OpenSTA wrote; each as a TimedPath."""
    workdir = Path(workdir)
    environment = {**_environment(library, verilog, top, slew, load, units), "RIDGE_MODE": "path",
                   "RIDGE_FROM": f"{path.start_edge} {_tcl_word(path.start)}",
                   "RIDGE_THROUGH": " ".join(f"{{{p.edge} {_tcl_word(p.pin)}}}" for p in path.points[1:-1]),
                   "RIDGE_TO": f"{path.end_edge} {_tcl_word(path.end)}",
                   "RIDGE_CASE": " ".join(f"{_tcl_word(port)} {value}" for port, value in sorted(vector.items())),
                   "RIDGE_REPORT": str(workdir / f"path_{path.start_edge}.rpt"),
                   "RIDGE_SDF": str(workdir / f"{top}_{path.start_edge}.sdf")}
    found = parse_paths(_sta(environment, workdir, f"path_{path.start_edge}"), units.time)
    if set(found) != {"unconditional", "case", "sdf"}:
        raise ProofError(f"sta printed the paths {', '.join(sorted(found))}, not unconditional, case and sdf")
    for label, timed in found.items():
        if timed.key() != path.key():
            raise ProofError(f"sta's {label} path is not the path asked for")
    case, read = found["case"].delay, found["sdf"].delay
    if not abs(read - case) <= SDF_AGREEMENT * abs(case):
        raise ProofError(f"the path from the SDF that sta wrote takes {read:.6g} s against {case:.6g} s")
    return found["unconditional"], found["case"], found["sdf"]


# transistor level

def _seconds(value):
    return f"{value:.9g}"


def proof_deck(mapped, corner, path, vector, slew, load, units, delays):
    """The whole mapped design at transistor level: the start ramps through the path's edge and back, the other
    inputs sit at the vector and every output carries the stated load. delays gives OpenSTA's delay of the path
    for the start's edge and then for the other, which size the windows."""
    lower, upper = units.fraction("slew_lower_threshold_pct_rise"), units.fraction("slew_upper_threshold_pct_rise")
    ramp = measure.ramp_time(slew, lower, upper)
    lead = ramp
    second = lead + ramp + WINDOW_FACTOR * delays[0]
    stop = second + ramp + WINDOW_FACTOR * delays[1]
    slews = [p.slew for p in path.points[1:] if p.slew > 0]
    step = min(slews + [ramp]) / STEPS_PER_EDGE

    start = next(port for port in mapped.ports if port.name == path.start)
    first, last = (0.0, corner.vdd) if path.start_edge == "rise" else (corner.vdd, 0.0)
    sources = [f"v{start.net} {start.net} 0 pwl(0 {first:g} {_seconds(lead)} {first:g} {_seconds(lead + ramp)} "
               f"{last:g} {_seconds(second)} {last:g} {_seconds(second + ramp)} {first:g})"]
    for port in mapped.ports:
        if port.direction == "input" and port is not start:
            if port.name not in vector:
                raise ProofError(f"the vector sets no value for {port.name}")
            sources.append(f"v{port.net} {port.net} 0 {corner.vdd * vector[port.name]:g}")
    loads = [f"c{port.net} {port.net} 0 {load:.6e}" for port in mapped.ports if port.direction == "output"]
    words = [INSTANCE] + [port.net for port in mapped.ports] + ["vpwr", "vgnd", "vpb", "vnb", mapped.top]
    saves = path_nodes(mapped, path)
    made = deck.make(f"proof {mapped.top} {corner.name} {path.start}", "proof.sp", corner.temp, study="proof",
                     part=corner.name, vectors=("time", *saves), top=mapped.top, corner=corner.name,
                     path=f"{path.start} to {path.end}", model_lib=kit.model_lib(), section=corner.section,
                     cell_netlist=kit.simulated_netlist(), gmin=f"{GMIN:g}", abstol=f"{ABSTOL:g}",
                     vdd=f"{corner.vdd:g}", vpb=f"{corner.vpb:g}", vnb=f"{corner.vnb:g}",
                     subckt=netlist.spice_subckt(mapped).rstrip(), instance=netlist._wrapped(words),
                     sources="\n".join(sources), loads="\n".join(loads), saves=" ".join(saves),
                     step=_seconds(step), stop=_seconds(stop))
    return made, second


def path_nodes(mapped, path):
    """The nodes of the start, of every cell output on the path and of the end, as the deck saves them."""
    ports = {port.name: port.net for port in mapped.ports}
    instances = {instance.name: instance for instance in mapped.instances}
    nodes = [ports[path.start]]
    for stage in stages(path, mapped):
        net = instances[stage.instance].pins[stage.output]
        nodes.append(net if net in ports.values() else f"{INSTANCE}.{net}")
    return nodes


def measured(plot, nodes, path, vdd, units, second):
    """The delay of the path for each start edge, start to end, and of each stage, from the raw file."""
    try:
        t = np.asarray(plot["time"].real, float)
        waves = [np.asarray(plot[node].real, float) for node in nodes]
    except Exception as error:
        raise ProofError(f"the proof's raw file lacks a vector: {error}") from None
    threshold_in, threshold_out = units.input_threshold, units.output_threshold
    found = {}
    for timed, after, before in ((path, None, second), (path.flipped(), second, None)):
        edges = [timed.points[0].edge] + [p.edge for p in timed.points[2::2]]
        times = []
        try:
            for wave, edge in zip(waves, edges):
                level = (threshold_in if not times else threshold_out)[edge] * vdd
                times.append(measure.crossing(t, wave, level, edge, after=times[-1] if times else after,
                                              before=before))
        except measure.MeasureError as error:
            node = nodes[len(times)]
            raise ProofError(f"{node} never crosses on the {timed.start_edge} edge of {path.start}: {error}") from None
        found[timed.start_edge] = (times[-1] - times[0], tuple(b - a for a, b in zip(times, times[1:])))
    return found


# points

@dataclass
class Result:
    corner: str
    cells: dict
    slew: float
    load: float
    path: TimedPath
    skipped: int                 # longer paths that no vector sensitises
    vector: dict
    sides: list
    timing: dict                 # start edge -> (unconditional, case) TimedPath
    spice: dict                  # start edge -> (delay, stage delays)
    deck: str = ""
    nodes: tuple = ()            # the deck's start and end nodes
    notes: list = field(default_factory=list)

    def error(self, edge):
        return self.timing[edge][1].delay / self.spice[edge][0] - 1.0

    @property
    def worst(self):
        return max(abs(self.error(edge)) for edge in self.spice)


def corner_of(library):
    text = Path(library).read_text()
    name = Path(library).stem.split("__", 1)[-1]
    try:
        vpb, vnb = distribution.library_bias(text)
    except distribution.DistributionError as error:
        raise ProofError(f"{Path(library).name}: {error}") from None
    return corners.parse(name, *((None, None) if name.endswith("_zbb") else (vpb, vnb)))


def prepare(library, workdir, design=DESIGN):
    """The design mapped onto the library and checked for its prefix network, with OpenSTA's longest paths and
    the first of them that a vector sensitises."""
    library, workdir = Path(library).resolve(), Path(workdir).resolve()
    verilog, top = design
    try:
        counts = synth.map_design(library, ROOT / verilog, top, workdir)
        mapped = netlist.read_mapped(workdir / f"{top}_mapped.json", top)
    except (synth.SynthError, netlist.NetlistError) as error:
        raise ProofError(f"{library.name}: {error}") from None
    prefix_network(mapped)
    text = coverage.read(library.read_text())
    units = kit.header(library)
    try:
        functions = montecarlo.cell_functions(text)
    except montecarlo.MonteCarloError as error:
        raise ProofError(f"{library.name}: {error}") from None
    slew, load = drive(text, units)
    candidates = longest_paths(library, workdir / f"{top}_mapped.v", top, slew, load, units, workdir)
    skipped, path, vector = first_sensitised(candidates, mapped, functions)
    return dict(counts=counts, mapped=mapped, functions=functions, units=units, slew=slew, load=load, path=path,
                vector=vector, skipped=skipped, workdir=workdir, library=library, top=top)


def first_sensitised(candidates, mapped, functions):
    """The first of the paths, in their order, that a vector sensitises: (paths passed over, path, vector)."""
    for skipped, path in enumerate(candidates):
        vector = sensitising(mapped, functions, path)
        if vector is not None:
            return skipped, path, vector
    raise ProofError(f"no vector sensitises any of the {len(candidates)} longest paths of {mapped.top}")


@dataclass
class Plan:
    corner: object
    found: dict
    timing: dict
    deck: object
    second: float


def plan_point(library, workdir):
    """Everything of one point up to its transistor-level deck."""
    corner = corner_of(library)
    found = prepare(library, workdir)
    path, vector, units = found["path"], found["vector"], found["units"]
    timing = {}
    for timed in (path, path.flipped()):
        unconditional, case, _ = time_path(found["library"], found["workdir"] / f"{found['top']}_mapped.v",
                                           found["top"], found["slew"], found["load"], units, timed, vector,
                                           found["workdir"])
        timing[timed.start_edge] = (unconditional, case)
    found["path"] = timing[path.start_edge][1]
    made, second = proof_deck(found["mapped"], corner, found["path"], vector, found["slew"], found["load"], units,
                              [timing[path.start_edge][0].delay, timing[FLIP[path.start_edge]][0].delay])
    return Plan(corner, found, timing, made, second)


def finish_point(plan, plots):
    found, corner = plan.found, plan.corner
    if len(plots) != 1:
        raise ProofError(f"proof at {corner.name}: the raw file holds {len(plots)} plots, not one")
    mapped, path = found["mapped"], found["path"]
    nodes = path_nodes(mapped, path)
    spice = measured(plots[0], nodes, path, corner.vdd, found["units"], plan.second)
    return Result(corner.name, found["counts"], found["slew"], found["load"], path, found["skipped"],
                  found["vector"], side_inputs(mapped, found["functions"], path, found["vector"]), plan.timing,
                  spice, plan.deck.digest, (nodes[0], nodes[-1]))


def run_points(runner, libraries, folder):
    """The proof at every library given, its decks run together; a point that fails is its ProofError."""
    plans, results = {}, {}
    for library in libraries:
        name = Path(library).stem.split("__", 1)[-1]
        try:
            plans[name] = plan_point(library, Path(folder) / name)
        except ProofError as error:
            results[name] = error
    outcomes = runner.read([plan.deck for plan in plans.values()], "proof", keep_going=True)
    for name, plan in plans.items():
        outcome = outcomes[plan.deck.digest]
        if isinstance(outcome, RunError):
            results[name] = ProofError(f"proof at {name}: {outcome}")
            continue
        try:
            results[name] = finish_point(plan, outcome)
        except ProofError as error:
            results[name] = error
    return {name: results[name] for name in sorted(results, key=_order)}


def _order(name):
    corner = corners.parse(name, *((None, None) if name.endswith("_zbb") else (0.0, 0.0)))
    return corner.vdd, corner.bias


# report

def _short(cell):
    return cell.removeprefix(kit.LIBRARY + "__")


def _us(value):
    return f"{value * 1e6:.4g}"


def misses(results):
    """A line for every point that misses the bound or could not be proved."""
    found = []
    for name, result in results.items():
        if isinstance(result, Exception):
            found.append(f"{name}: {result}")
            continue
        for edge in result.spice:
            error = result.error(edge)
            if not abs(error) <= PATH_LIMIT:
                found.append(f"{name}: the {edge} start's path takes {_us(result.timing[edge][1].delay)} us in "
                             f"OpenSTA with case analysis against {_us(result.spice[edge][0])} us at transistor "
                             f"level, {100 * error:+.2f}% past the {100 * PATH_LIMIT:g}% bound")
    return found


def report_text(results, command, absent=()):
    lines = ["# Adder proof", "",
             f"Made by `{command}`. rtl/ks8.v is mapped by Yosys and ABC onto each library, OpenSTA times it, and "
             f"the worst path that a vector of the other inputs sensitises is run at transistor level with every "
             f"cell of the mapped adder present, its wells at the library's bias. Delays are in us. The error is "
             f"OpenSTA's delay with the side inputs set by case analysis against the transistor-level delay, and "
             f"the bound is {100 * PATH_LIMIT:g}%. Every point is at {TEMP:g} C, inside the kit's model range.", "",
             "| corner | cells | start | end | start edge | OpenSTA unconditional | OpenSTA case analysis | "
             "transistor level | error | verdict |", "|---|---|---|---|---|---|---|---|---|---|"]
    for name, result in results.items():
        if isinstance(result, Exception):
            lines.append(f"| {name} | - | - | - | - | - | - | - | - | not proved |")
            continue
        for edge in (result.path.start_edge, FLIP[result.path.start_edge]):
            unconditional, case = result.timing[edge]
            error = result.error(edge)
            lines.append(f"| {name} | {sum(result.cells.values())} | {result.path.start} | {result.path.end} | "
                         f"{edge} | {_us(unconditional.delay)} | {_us(case.delay)} | {_us(result.spice[edge][0])} | "
                         f"{100 * error:+.2f}% | {'pass' if abs(error) <= PATH_LIMIT else 'miss'} |")
    lines.append("")
    for name in absent:
        lines.append(f"No library of {name} was given, so the proof did not run there.")
    failed = [f"{name}: {result}" for name, result in results.items() if isinstance(result, Exception)]
    if failed or absent:
        lines.append("")
    if failed:
        lines += ["## Points not proved", ""] + [f"- {line}" for line in failed] + [""]

    for name, result in results.items():
        if isinstance(result, Exception):
            continue
        edge = result.path.start_edge
        case = result.timing[edge][1]
        arrivals = [p.arrival for p in case.points]
        stage_sta = [b - a for a, b in zip(arrivals[0::2], arrivals[2::2])]
        vector = " ".join(f"{port}={value}" for port, value in sorted(result.vector.items()))
        skipped = (f"OpenSTA's {result.skipped} longer paths are not sensitised by any vector with their side "
                   f"inputs held, so this is the longest path that is. " if result.skipped else
                   "This is OpenSTA's longest path. ")
        lines += [f"## {name}", "",
                  f"{skipped}The start is driven at {_us(result.slew)} us, the slew of "
                  f"{DRIVE_CELL} at a fanout of {FANOUT}, and every output carries {result.load * 1e15:.4g} fF. "
                  f"The mapped adder holds {', '.join(f'{_short(c)} {n}' for c, n in sorted(result.cells.items()))}. "
                  f"The other inputs are held at {vector}.", "",
                  "| stage | cell | arc | edges | side inputs | OpenSTA | transistor level |",
                  "|---|---|---|---|---|---|---|"]
        for number, ((stage, sides), sta_delay, spice_delay) in enumerate(
                zip(result.sides, stage_sta, result.spice[edge][1]), 1):
            held = " ".join(f"{pin}={value}" for pin, value in sides.items()) or "-"
            lines.append(f"| {number} | {_short(stage.cell)} {stage.instance} | "
                         f"{stage.pin}->{stage.output} | {stage.in_edge} to {stage.out_edge} | {held} | "
                         f"{_us(sta_delay)} | {_us(spice_delay)} |")
        lines.append("")
    return "\n".join(lines)


def write(build, results, command, absent=()):
    folder = Path(build) / "report"
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "proof.md"
    path.write_text(report_text(results, command, absent) + "\n")
    figures = {}
    for name, result in results.items():
        if isinstance(result, Exception):
            figures[name] = {"error": str(result)}
            continue
        figures[name] = {"cells": result.cells, "start": result.path.start, "end": result.path.end,
                         "skipped": result.skipped, "vector": result.vector, "slew": result.slew,
                         "load": result.load, "deck": result.deck, "nodes": list(result.nodes),
                         "edges": {edge: {"end_edge": result.timing[edge][1].end_edge,
                                          "unconditional": result.timing[edge][0].delay,
                                          "case": result.timing[edge][1].delay, "spice": result.spice[edge][0],
                                          "error": result.error(edge)} for edge in result.spice}}
    (folder / "proof.json").write_text(json.dumps({"command": command, "limit": PATH_LIMIT, "points": figures},
                                                  indent=1) + "\n")
    return path
