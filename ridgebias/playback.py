import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import coverage, distribution, interp, kit, mcparts, measure, montecarlo
from . import deck as decks
from .run import RunError

TEMP = 25.0
INPUT = "in"
IMPEDANCE = 50
POINTS = 20000
RAMP_STEPS = 200
# the step follows the ramp, so a ramp far shorter than the path would write a raw file of gigabytes
POINT_LIMIT = 1_000_000
THRESHOLD = 0.5


class PlaybackError(Exception):
    pass


def _seconds(value):
    return f"{value:.9e}"


def _positive(value, what):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise PlaybackError(f"{what} {value!r} is not a number") from None
    if not math.isfinite(number) or number <= 0:
        raise PlaybackError(f"{what} {value!r} is not a positive finite number")
    return number


def _nodes(chains):
    """Each chain's stage nodes in order; the chain name keeps its lower case letters and digits."""
    if not chains:
        raise PlaybackError("no chain to play back")
    nodes, owners = {}, {}
    for name, stages in chains.items():
        clean = re.sub(r"[^a-z0-9]", "", str(name).lower())
        if not clean:
            raise PlaybackError(f"chain name {name!r} keeps no letter or digit")
        if clean in owners:
            raise PlaybackError(f"chains {owners[clean]!r} and {name!r} both become {clean}")
        owners[clean] = name
        if isinstance(stages, (str, bytes)) or not hasattr(stages, "__len__") or len(stages) == 0:
            raise PlaybackError(f"chain {name!r} holds no stage")
        nodes[name] = [f"{clean}_{index}" for index in range(1, len(stages) + 1)]
    return nodes


def _stages(chains, nodes):
    lines, longest = [], 0.0
    for name, stages in chains.items():
        previous, total = INPUT, 0.0
        lines.append(f"* chain {' '.join(str(name).split())}")
        for index, (value, node) in enumerate(zip(stages, nodes[name]), 1):
            delay = _positive(value, f"chain {name!r} stage {index} delay")
            total += delay
            lines += [f"e{node} {node}i 0 {previous} 0 1",
                      f"t{node} {node}i 0 {node} 0 z0={IMPEDANCE} td={_seconds(delay)}",
                      f"r{node} {node} 0 {IMPEDANCE}"]
            previous = node
        longest = max(longest, total)
    return lines, longest


def deck(chains, vdd, ramp, title):
    vdd = _positive(vdd, "supply")
    ramp = _positive(ramp, "ramp")
    nodes = _nodes(chains)
    lines, longest = _stages(chains, nodes)

    lead = ramp
    stop = lead + ramp + 1.5 * longest + 2 * ramp
    step = min(stop / POINTS, ramp / RAMP_STEPS)
    if stop / step > POINT_LIMIT:
        raise PlaybackError(f"a ramp of {ramp:g} s over a path of {longest:g} s takes {stop / step:.3g} time points, "
                            f"more than {POINT_LIMIT}")
    ends = [stages[-1] for stages in nodes.values()]
    label = " ".join(str(title).split())

    return decks.make(f"playback {label}", "playback.sp", TEMP, vectors=("time", INPUT, *ends),
                      study="playback", title=label, vdd=f"{vdd:.9g}", lead=_seconds(lead), ramp=_seconds(ramp),
                      width=_seconds(2 * stop), period=_seconds(4 * stop), stages="\n".join(lines),
                      saves=" ".join((INPUT, *ends)), step=_seconds(step), stop=_seconds(stop))


def _vector(plot, name):
    if name not in plot:
        raise PlaybackError(f"the plot holds no vector {name}")
    return np.asarray(plot[name].real, float)


def delays(plot, chains, vdd):
    nodes = _nodes(chains)
    t = _vector(plot, "time")
    vin = _vector(plot, INPUT)

    found = {}
    for name, stages in nodes.items():
        vout = _vector(plot, stages[-1])
        try:
            found[name] = measure.delay(t, vin, vout, "rise", "rise", vdd, THRESHOLD, THRESHOLD)
        except measure.MeasureError as error:
            raise PlaybackError(f"chain {name!r}: {error}") from None
    return found


def run(runner, chains, vdd, ramp, title):
    made = deck(chains, vdd, ramp, title)
    try:
        plots = runner.read([made], "playback")[made.digest]
    except RunError as error:
        raise PlaybackError(f"playback {title}: {error}") from None
    if len(plots) != 1:
        raise PlaybackError(f"playback {title}: the raw file holds {len(plots)} plots, not one")
    return delays(plots[0], chains, vdd)


# the path model

PLAYED = (0.05, 0.50, 0.95)
PATH_LIMIT = 0.10


@dataclass(frozen=True)
class Hop:
    """A path stage as the model sees it: the arc, its output edge and the load on its output."""
    cell: str
    pin: str
    output: str
    when: str
    edge: str
    load: float


def inverter_hops(plan, start):
    edge, found = start, []
    for _ in range(montecarlo.PATH_STAGES):
        edge = mcparts.flip(edge)
        found.append(Hop(montecarlo.PATH_CELL, "A", "Y", "", edge, montecarlo.FANOUT * plan.fanout_load))
    return found


def adder_hops(plan, start):
    return [Hop(s.cell, s.pin, s.output, s.when, out_edge, s.load)
            for s, (_, out_edge) in zip(plan.adder, mcparts.stage_edges(plan.adder, start))]


class Nominal:
    """The nominal library's delay and transition tables and pin capacitances, in s and F."""

    def __init__(self, library, header):
        templates = {g.args[0]: g for g in library.children("lu_table_template")}
        self.tables, self.pins = {}, {}
        for cell in library.children("cell"):
            name = cell.args[0].split("__", 1)[-1]
            for pin in cell.children("pin"):
                if "capacitance" in pin.attributes:
                    self.pins[(name, pin.args[0])] = float(pin.attributes["capacitance"]) * header.capacitance
                for timing in pin.children("timing"):
                    key = (name, timing.attributes.get("related_pin"), pin.args[0], timing.attributes.get("when", ""))
                    parts = {}
                    for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                        groups = timing.children(kind)
                        if len(groups) == 1:
                            slews, loads, _, values = coverage._table(groups[0], templates, f"{name} {kind}")
                            parts[kind] = (np.asarray(slews) * header.time, np.asarray(loads) * header.capacitance,
                                           np.asarray(values) * header.time)
                    self.tables[key] = parts

    def value(self, key, kind, slew, load):
        try:
            slews, loads, values = self.tables[key][kind]
        except KeyError:
            raise PlaybackError(f"the nominal library has no {kind} table for {' '.join(key)}") from None
        return interp.bilinear(slews, loads, values, slew, load)

    def capacitance(self, cell, pin):
        try:
            return self.pins[(cell, pin)]
        except KeyError:
            raise PlaybackError(f"the nominal library gives {cell} pin {pin} no capacitance") from None

    def driven_slew(self, source_slew, start, first_pin, fanout_load):
        """The input slew of a path's first stage behind the driver stages of the Monte Carlo's paths."""
        slew, key = source_slew, (mcparts.DRIVER_CELL, "A", "Y", "")
        edges = [start]
        for _ in range(mcparts.DRIVER_STAGES - 1):
            edges.insert(0, mcparts.flip(edges[0]))
        for number, edge in enumerate(edges, 1):
            load = (montecarlo.FANOUT - 1) * fanout_load + (first_pin if number == len(edges) else fanout_load)
            slew = self.value(key, f"{edge}_transition", slew, load)
        return slew


def stage_factors(hops, rows, nominal, input_slew):
    """Each stage's row and the nominal delay at the stage's own slew and load over that at the row's reference
    point; the slew passes from stage to stage through the nominal transition tables."""
    slew, found = input_slew, []
    for hop in hops:
        key = (hop.cell, hop.pin, hop.output, hop.when)
        row = rows.get(key + (hop.edge,))
        if row is None:
            raise PlaybackError(f"the model has no row for {' '.join(k for k in key if k)} {hop.edge}")
        here = nominal.value(key, f"cell_{hop.edge}", slew, hop.load)
        there = nominal.value(key, f"cell_{hop.edge}", row.slew, row.load)
        if not (here > 0 and there > 0):
            raise PlaybackError(f"{' '.join(key)} {hop.edge}: a nominal delay is not positive")
        found.append((row, here / there))
        slew = nominal.value(key, f"{hop.edge}_transition", slew, hop.load)
    return found


def combine(stages, probability):
    """The path's quantile at one probability and each stage's share of it.

    Each stage's deviation from its median splits into the part that the cells' own mismatch gives, which is
    independent from stage to stage, and the rest, which every stage on one die shares. The shared parts add, the
    independent parts add in quadrature, and the two add in quadrature."""
    index, middle = distribution.QUANTILES.index(probability), distribution.QUANTILES.index(0.5)
    medians, deviations, shared, independent = [], [], 0.0, 0.0
    for row, factor in stages:
        value, median = row.delay.quantiles[index], row.delay.quantiles[middle]
        where = f"{row.cell} {row.pin}->{row.output} {row.edge}"
        if not (math.isfinite(value) and math.isfinite(median)):
            raise PlaybackError(f"{where}: the model has no {probability:.0%} quantile")
        if not (math.isfinite(row.own_sigma) and row.delay.sigma > 0):
            raise PlaybackError(f"{where}: the model has no sigma of the cells' own mismatch")
        own = min(1.0, row.own_sigma / row.delay.sigma)
        deviation = factor * (value - median)
        medians.append(factor * median)
        deviations.append(deviation)
        shared += math.sqrt(1 - own * own) * deviation
        independent += (own * deviation) ** 2
    total = sum(deviations)
    spread = math.copysign(math.hypot(shared, math.sqrt(independent)), total) if total else 0.0
    return sum(medians) + spread, [m + (spread * d / total if total else 0.0) for m, d in zip(medians, deviations)]


@dataclass
class Comparison:
    path: str
    start: str
    probability: float
    model: float           # s, the quantile that the rule gives
    played: float          # s, read from the playback's raw file
    sampled: float         # s, the transistor-level samples' quantile
    interval: tuple        # its 95% confidence interval, None where unbounded
    samples: int
    failed: int

    @property
    def error(self):
        return self.played / self.sampled - 1

    @property
    def passes(self):
        return abs(self.error) <= PATH_LIMIT


PATHS = (("path fbb", inverter_hops), ("path adder", adder_hops))


def complete(measured, rows):
    """The paths whose every stage has its row in the model."""
    return [name for name, hops_of in PATHS
            if all((h.cell, h.pin, h.output, h.when, h.edge) in rows
                   for start in ("rise", "fall") for h in hops_of(measured.plan, start))]


def chains_of(measured, rows, nominal, names=None):
    """Every path, start edge and played quantile of the block as a chain of stage delays, with the rule's path
    quantile."""
    plan = measured.plan
    if not plan.adder:
        raise PlaybackError("the block timed no path of the adder")
    source = plan.estimate((montecarlo.REFERENCE_POINT, "slew"))
    chains, models = {}, {}
    for name, hops_of in PATHS:
        if names is not None and name not in names:
            continue
        for start in ("rise", "fall"):
            hops = hops_of(plan, start)
            first = source
            if plan.driven:
                first = nominal.driven_slew(source, start, nominal.capacitance(hops[0].cell, hops[0].pin),
                                            plan.fanout_load)
            stages = stage_factors(hops, rows, nominal, first)
            for probability in PLAYED:
                models[(name, start, probability)], chains[(name, start, probability)] = combine(stages, probability)
    return chains, models


def compare(runner, measured, rows, nominal, names=None):
    """The rule's path quantiles played back in ngspice beside the transistor-level samples' own."""
    chains, models = chains_of(measured, rows, nominal, names)
    if not chains:
        raise PlaybackError("no path of the block has all its rows in the model")
    vdd = montecarlo.REFERENCE_POINT[0]
    labels = {key: f"{key[0]} {key[1]} q{round(key[2] * 100):02d}" for key in chains}
    ramp = montecarlo._ramp(measured.plan.estimate((montecarlo.REFERENCE_POINT, "slew")), kit.header())
    played = run(runner, {labels[k]: v for k, v in chains.items()}, vdd, ramp, "delay distribution paths")
    last = montecarlo.SEED_BASE + measured.delay_samples
    found = []
    for key, model in models.items():
        name, start, probability = key
        wanted = (f"{name} {start}", *montecarlo.REFERENCE_POINT, start)
        values = [s.delays[wanted] for s in measured.drawn if s.seed < last and wanted in s.delays]
        if len(values) < 2:
            raise PlaybackError(f"{wanted[0]}: {len(values)} samples gave a delay")
        found.append(Comparison(name, start, probability, model, played[labels[key]],
                                distribution.quantile(values, probability),
                                distribution.interval(values, probability), len(values),
                                measured.delay_samples - len(values)))
    return found


def used_by(comparisons, measured):
    """Row key -> the paths that use it, for every path and start edge compared."""
    found = {}
    for name, hops_of in PATHS:
        for start in ("rise", "fall"):
            for hop in hops_of(measured.plan, start):
                found.setdefault((hop.cell, hop.pin, hop.output, hop.when, hop.edge), set()).add(name)
    return found


def run_model(runner, blocks, libraries, folder, run_name, units):
    """The model written at every point that the block timed, played back at the reference point against the
    block's transistor-level paths; the rows of a path that misses are left out of every point's file.

    Returns (point -> (path, rows written), comparisons, path -> rows left out)."""
    mixed = blocks[montecarlo.DIE_MM]
    written = distribution.write_model(folder, run_name, mixed, blocks.get(montecarlo.DIE),
                                       blocks.get(montecarlo.MISMATCH), libraries, units)
    if montecarlo.REFERENCE_POINT not in written:
        raise PlaybackError("the model is not written at the reference point, so no path can be played back")
    path = written[montecarlo.REFERENCE_POINT][0]
    _, rows = distribution.read(path)
    library = coverage.read(Path(libraries[montecarlo.REFERENCE_POINT]).read_text())
    comparisons = compare(runner, mixed, {distribution.row_key(r): r for r in rows}, Nominal(library, units))
    missed = {c.path for c in comparisons if not c.passes}
    users = used_by(comparisons, mixed)
    left = {name: sorted(k for k, paths in users.items() if name in paths) for name in missed}
    dropped = {k for keys in left.values() for k in keys}
    found = {}
    for point, (file, rows, first) in written.items():
        kept = [r for r in rows if distribution.row_key(r) not in dropped]
        if len(kept) < len(rows):
            distribution.write(file, kept, *first)
        found[point] = (file, kept)
    return found, comparisons, left


# report

def _us(value):
    return "-" if value is None or not math.isfinite(value) else f"{value * 1e6:.4g}"


def row_label(key):
    cell, pin, output, when, edge = key
    return f"{cell} {pin}->{output}" + (f" when {when}" if when else "") + f" {edge}"


def _with_interval(values, probability):
    if len(values) < distribution.TAIL_SAMPLES and probability in distribution.TAILS:
        return "-"
    low, high = distribution.interval(values, probability)
    return (f"{_us(distribution.quantile(values, probability))} ({'below' if low is None else _us(low)} to "
            f"{'above' if high is None else _us(high)})")


def report_text(written, comparisons, left, blocks, command):
    mixed = blocks[montecarlo.DIE_MM]
    table = montecarlo._table
    counts = ", ".join(f"{name} {blocks[name].delay_samples} timed" for name in
                       (montecarlo.DIE_MM, montecarlo.DIE, montecarlo.MISMATCH) if name in blocks)
    lines = ["# Delay distribution model", "", f"Made by `{command}` from the Monte Carlo blocks kept in the same "
             f"build ({counts}).", ""]
    cells = {a.cell for _, arcs in mixed.plan.dist for a in arcs}
    rows = []
    for point, (file, found) in sorted(written.items()):
        there = {a.cell for a in mixed.plan.dist_at(point)}
        rows.append((Path(file).name, len(found), found[0].samples + found[0].failed if found else "-",
                     sum(r.failed for r in found), ", ".join(sorted(cells - there)) or "-"))
    lines += ["## Files", "", table(("file", "rows", "block", "failed values", "cells that its library leaves out"),
                                    rows), ""]

    values = distribution.values_at(montecarlo.REFERENCE_POINT, mixed.plan.dist_at(montecarlo.REFERENCE_POINT), mixed)
    _, reference = written[montecarlo.REFERENCE_POINT]
    rows, spans = [], []
    for row in reference:
        found = values[distribution.row_key(row)]
        label = f"{row.cell} {row.pin}->{row.output}" + (f" when {row.when}" if row.when else "")
        rows.append((label, row.edge, _us(row.slew), f"{row.load * 1e15:.3g}", row.samples, row.failed,
                     _us(row.delay.mean), _us(row.delay.sigma), _us(row.die_sigma), _us(row.own_sigma)))
        spans.append((label, row.edge, *(_with_interval(found, p) for p in distribution.QUANTILES)))
    lines += [f"## Rows at {montecarlo.REFERENCE_LIBRARY}", "",
              "Slews and delays in us.", "",
              table(("arc", "edge", "slew", "load (fF)", "samples", "failed", "mean", "sigma", "die sigma",
                     "own sigma"), rows), "",
              "Each delay quantile with its distribution-free 95% confidence interval from the order statistics of "
              "the block's samples, in us; the 1% and 99% quantiles are not written under "
              f"{distribution.TAIL_SAMPLES} samples.", "",
              table(("arc", "edge", *(f"{p:.0%}" for p in distribution.QUANTILES)), spans), ""]

    rows = [(c.path, c.start, f"{c.probability:.0%}", _us(c.model), _us(c.played), _us(c.sampled),
             f"{'below' if c.interval[0] is None else _us(c.interval[0])} to "
             f"{'above' if c.interval[1] is None else _us(c.interval[1])}", c.samples, f"{c.error:+.1%}",
             "pass" if c.passes else "miss") for c in comparisons]
    lines += ["## Playback", "",
              f"Each path rebuilt from the model's rows as ideal delay lines and run in ngspice, against the same "
              f"path's quantile over the block's transistor-level samples; the bound is {PATH_LIMIT:.0%}. Delays "
              "in us.", "",
              table(("path", "start", "quantile", "rule", "raw file", "samples' quantile", "its 95% interval",
                     "samples", "error", "verdict"), rows), ""]
    if left:
        lines += ["## Left out", ""]
        for name, keys in sorted(left.items()):
            worst = max((c for c in comparisons if c.path == name), key=lambda c: abs(c.error))
            lines.append(f"The rows of {name} miss: {worst.start} start, {worst.probability:.0%} quantile, "
                         f"{worst.error:+.1%}. Left out of every file: " + ", ".join(row_label(k) for k in keys) + ".")
        lines.append("")
    return "\n".join(lines)
