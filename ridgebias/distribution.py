import csv
import math
import re
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np
from scipy.stats import binom

from .montecarlo import SEED_BASE

QUANTILES = (0.01, 0.05, 0.25, 0.50, 0.75, 0.95, 0.99)
TAILS = (0.01, 0.99)
TAIL_SAMPLES = 200
EDGES = ("rise", "fall")
PREFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
RULE = (f"quantiles by order statistics (Hyndman and Fan definition 7), "
        f"1% and 99% empty under {TAIL_SAMPLES} samples")
FIRST_LINE = re.compile(r"# run ([^\s,]+), corner ([^\s,]+), VPB (\S+) V, VNB (\S+) V, block (\d+) samples, "
                        r"time unit (\S+), capacitance unit (\S+), " + re.escape(RULE))
KEYS = tuple(f"q{round(p * 100):02d}" for p in QUANTILES)
COLUMNS = ("cell", "pin", "output", "when", "edge", "slew", "load", "samples", "failed",
           "delay_mean", "delay_sigma", "delay_die_sigma", "delay_own_sigma",
           *(f"delay_{key}" for key in KEYS),
           "transition_mean", "transition_sigma", *(f"transition_{key}" for key in KEYS))
OPTIONAL = {"delay_die_sigma", "delay_own_sigma", "delay_q01", "delay_q99", "transition_q01", "transition_q99"}


class DistributionError(Exception):
    pass


def _sorted(values):
    values = np.sort(np.asarray(values, dtype=float).ravel())
    if values.size == 0:
        raise DistributionError("no values")
    if not np.all(np.isfinite(values)):
        raise DistributionError("a value is not finite")
    return values


def quantile(values, p):
    values = _sorted(values)
    if not 0 <= p <= 1:
        raise DistributionError(f"quantile {p} outside 0..1")
    h = (values.size - 1) * p
    low = math.floor(h)
    high = min(low + 1, values.size - 1)
    return float(values[low] + (h - low) * (values[high] - values[low]))


def interval(values, p, level=0.95):
    """Distribution-free interval (X_(l), X_(u)) of the p quantile, ranks one-based.

    With B ~ binomial(n, p) and a tail of (1 - level) / 2 on each side, l is the largest rank with
    P(B <= l - 1) <= tail and u the smallest with P(B <= u - 1) >= 1 - tail, so that
    P(X_(l) <= xi_p <= X_(u)) = P(l <= B <= u - 1) >= level. A rank of 0 or n + 1 gives None:
    the interval is unbounded on that side."""
    values = _sorted(values)
    if not 0 <= p <= 1:
        raise DistributionError(f"quantile {p} outside 0..1")
    if not 0 < level < 1:
        raise DistributionError(f"confidence level {level} outside (0, 1)")
    n = values.size
    tail = (1 - level) / 2
    cdf = binom.cdf(np.arange(n + 1), n, p)
    lower = int(np.sum(cdf <= tail))
    upper = 1 + int(np.sum(cdf < 1 - tail))
    return (float(values[lower - 1]) if lower >= 1 else None,
            float(values[upper - 1]) if upper <= n else None)


@dataclass(frozen=True)
class Stats:
    mean: float
    sigma: float
    quantiles: tuple


def stats(values):
    values = _sorted(values)
    if values.size < 2:
        raise DistributionError(f"{values.size} value, two or more needed")
    tails = values.size < TAIL_SAMPLES
    return Stats(float(np.mean(values)), float(np.std(values, ddof=1)),
                 tuple(math.nan if tails and p in TAILS else quantile(values, p) for p in QUANTILES))


@dataclass(frozen=True)
class Row:
    cell: str
    pin: str
    output: str
    when: str
    edge: str
    slew: float
    load: float
    samples: int
    failed: int
    delay: Stats
    transition: Stats
    die_sigma: float
    own_sigma: float


def _unit(scale, symbol):
    for prefix, value in PREFIXES.items():
        if math.isclose(scale, value, rel_tol=1e-9):
            return f"1{prefix}{symbol}"
    raise DistributionError(f"unit {scale} {symbol} is not a power of a thousand")


def _scale(text, symbol):
    match = re.fullmatch(r"1([fpnum]?)" + symbol, text)
    if not match:
        raise DistributionError(f"unit {text!r} is not 1{symbol} with a prefix")
    return PREFIXES[match.group(1)]


def _check(row, block):
    if not (row.cell and row.pin and row.output):
        raise DistributionError("cell, pin and output must be named")
    if row.edge not in EDGES:
        raise DistributionError(f"edge {row.edge!r} is neither rise nor fall")
    if not (math.isfinite(row.slew) and math.isfinite(row.load)):
        raise DistributionError("slew and load must be finite")
    if row.samples < 2:
        raise DistributionError(f"{row.samples} samples, two or more needed")
    if not 0 <= row.failed <= block:
        raise DistributionError(f"{row.failed} failed samples outside 0..{block}")
    if row.samples + row.failed != block:
        raise DistributionError(f"{row.samples} samples and {row.failed} failed differ from the block of {block}")
    for name, values in (("delay", row.delay), ("transition", row.transition)):
        if not (math.isfinite(values.mean) and math.isfinite(values.sigma)) or values.sigma < 0:
            raise DistributionError(f"{name} mean or sigma missing or sigma negative")
        if len(values.quantiles) != len(QUANTILES):
            raise DistributionError(f"{name} has {len(values.quantiles)} quantiles, not {len(QUANTILES)}")
        for p, value in zip(QUANTILES, values.quantiles):
            if math.isnan(value) != (p in TAILS and row.samples < TAIL_SAMPLES):
                raise DistributionError(f"{name} {p:.0%} quantile {'missing' if math.isnan(value) else 'given'} "
                                        f"at {row.samples} samples")
        given = [value for value in values.quantiles if not math.isnan(value)]
        if any(b < a for a, b in zip(given, given[1:])):
            raise DistributionError(f"{name} quantiles decrease with p")


def _untailed(values):
    return replace(values, quantiles=tuple(math.nan if p in TAILS else value
                                           for p, value in zip(QUANTILES, values.quantiles)))


def _field(value, scale):
    return "" if math.isnan(value) else f"{value / scale:.6g}"


def write(path, rows, run, corner, vpb, vnb, time_unit, capacitance_unit, block):
    for name in (run, corner):
        if not re.fullmatch(r"[^\s,]+", name):
            raise DistributionError(f"run or corner name {name!r} is empty or holds a space or comma")
    first = (f"# run {run}, corner {corner}, VPB {vpb:.6g} V, VNB {vnb:.6g} V, block {block} samples, "
             f"time unit {_unit(time_unit, 's')}, capacitance unit {_unit(capacitance_unit, 'F')}, {RULE}")
    records = []
    for row in rows:
        # blank the tails under TAIL_SAMPLES here, so that a caller's extrapolated tail never reaches the file
        if row.samples < TAIL_SAMPLES:
            row = replace(row, delay=_untailed(row.delay), transition=_untailed(row.transition))
        try:
            _check(row, block)
        except DistributionError as error:
            raise DistributionError(f"{row.cell} {row.pin} {row.output} {row.edge}: {error}") from None
        records.append([row.cell, row.pin, row.output, row.when, row.edge, _field(row.slew, time_unit),
                        _field(row.load, capacitance_unit), row.samples, row.failed,
                        _field(row.delay.mean, time_unit), _field(row.delay.sigma, time_unit),
                        _field(row.die_sigma, time_unit), _field(row.own_sigma, time_unit),
                        *(_field(value, time_unit) for value in row.delay.quantiles),
                        _field(row.transition.mean, time_unit), _field(row.transition.sigma, time_unit),
                        *(_field(value, time_unit) for value in row.transition.quantiles)])

    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        handle.write(first + "\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(COLUMNS)
        writer.writerows(records)


def _header(line):
    match = FIRST_LINE.fullmatch(line.rstrip("\r\n"))
    if not match:
        raise DistributionError("line 1: not a distribution model's first line")
    run, corner, vpb, vnb, block, time_text, capacitance_text = match.groups()
    try:
        vpb, vnb = float(vpb), float(vnb)
    except ValueError:
        raise DistributionError(f"line 1: garbled VPB {vpb!r} or VNB {vnb!r}") from None
    if not (math.isfinite(vpb) and math.isfinite(vnb)):
        raise DistributionError("line 1: VPB or VNB not finite")
    try:
        time_unit, capacitance_unit = _scale(time_text, "s"), _scale(capacitance_text, "F")
    except DistributionError as error:
        raise DistributionError(f"line 1: {error}") from None
    return {"run": run, "corner": corner, "vpb": vpb, "vnb": vnb, "block": int(block),
            "time_unit": time_unit, "capacitance_unit": capacitance_unit}


def _row(fields, header):
    def number(name, scale):
        text = fields[name]
        if text == "":
            if name in OPTIONAL:
                return math.nan
            raise DistributionError(f"{name} is empty")
        try:
            value = float(text)
        except ValueError:
            raise DistributionError(f"{name} {text!r} is not a number") from None
        if not math.isfinite(value):
            raise DistributionError(f"{name} {text!r} is not finite")
        return value * scale

    def count(name):
        try:
            return int(fields[name])
        except ValueError:
            raise DistributionError(f"{name} {fields[name]!r} is not a whole number") from None

    def spread(kind):
        return Stats(number(f"{kind}_mean", seconds), number(f"{kind}_sigma", seconds),
                     tuple(number(f"{kind}_{key}", seconds) for key in KEYS))

    seconds = header["time_unit"]
    return Row(fields["cell"], fields["pin"], fields["output"], fields["when"], fields["edge"],
               number("slew", seconds), number("load", header["capacitance_unit"]), count("samples"),
               count("failed"), spread("delay"), spread("transition"),
               number("delay_die_sigma", seconds), number("delay_own_sigma", seconds))


def read(path):
    path = Path(path)
    if not path.is_file():
        raise DistributionError(f"{path}: no such file")
    with path.open(newline="") as handle:
        first = handle.readline()
        if not first:
            raise DistributionError(f"{path} line 1: empty file")
        try:
            header = _header(first)
        except DistributionError as error:
            raise DistributionError(f"{path} {error}") from None

        # csv counts its lines from the second line of the file
        reader = csv.reader(handle)
        names = next(reader, None)
        if names is None or tuple(names) != COLUMNS:
            missing = [name for name in COLUMNS if name not in (names or [])]
            extra = [name for name in (names or []) if name not in COLUMNS]
            raise DistributionError(f"{path} line 2: columns differ (missing {missing}, extra {extra}, "
                                    f"or out of order)")
        rows = []
        for record in reader:
            line = reader.line_num + 1
            try:
                if len(record) != len(COLUMNS):
                    raise DistributionError(f"{len(record)} fields, {len(COLUMNS)} expected")
                row = _row(dict(zip(COLUMNS, record)), header)
                _check(row, header["block"])
            except DistributionError as error:
                raise DistributionError(f"{path} line {line}: {error}") from None
            rows.append(row)
    return header, rows


def _timed(measured, key):
    if measured is None:
        return []
    last = SEED_BASE + measured.delay_samples
    return [s.delays[key] for s in measured.drawn if s.seed < last and key in s.delays]


def row_key(row):
    return (row.cell, row.pin, row.output, row.when, row.edge)


def values_at(point, arcs, mixed):
    """Row key -> the delays of the block's timed samples that gave one, at one point."""
    last = SEED_BASE + mixed.delay_samples
    found = {}
    for arc in arcs:
        for in_edge in EDGES:
            out_edge = arc.out_edge(in_edge)
            key = (arc.name(out_edge), *point, in_edge)
            found[(arc.cell, arc.pin, arc.output, arc.when, out_edge)] = \
                [s.delays[key] for s in mixed.drawn if s.seed < last and key in s.delays]
    return found


def rows_at(point, arcs, mixed, die=None, own=None):
    """A row for each arc and output edge at one point, from the timed samples of the block with the die and the
    kit's mismatch, with the delay sigma over the die-only block and over the block of the cells' own mismatch
    beside it where those timed the same arc."""
    typical = mixed.typical.get("free")
    if typical is None:
        raise DistributionError("the block kept no typical deck")
    last = SEED_BASE + mixed.delay_samples
    timed = [s for s in mixed.drawn if s.seed < last]
    rows = []
    for arc in arcs:
        for in_edge in EDGES:
            out_edge = arc.out_edge(in_edge)
            key = (arc.name(out_edge), *point, in_edge)
            delays = [s.delays[key] for s in timed if key in s.delays]
            slews = [s.slews[key] for s in timed if key in s.delays]
            if len(delays) < 2:
                raise DistributionError(f"{key[0]} at {point[0]:g} V, {point[1]:g} C: {len(delays)} of "
                                        f"{mixed.delay_samples} samples gave a delay")
            if key not in typical.inputs:
                raise DistributionError(f"{key[0]} at {point[0]:g} V, {point[1]:g} C: the typical deck gives no "
                                        "input slew")
            spreads = []
            for block in (die, own):
                values = _timed(block, key)
                spreads.append(float(np.std(values, ddof=1)) if len(values) >= 2 else math.nan)
            rows.append(Row(arc.cell, arc.pin, arc.output, arc.when, out_edge, typical.inputs[key], arc.load,
                            len(delays), mixed.delay_samples - len(delays), stats(delays), stats(slews), *spreads))
    return rows


def library_bias(text):
    """VPB and VNB of a library's voltage_map."""
    found = dict(re.findall(r'voltage_map\s*\(\s*"?(VPB|VNB)"?\s*,\s*([-+0-9.eE]+)\s*\)', text))
    if set(found) != {"VPB", "VNB"}:
        raise DistributionError("the library maps no VPB or no VNB voltage")
    return float(found["VPB"]), float(found["VNB"])


def write_model(folder, run, mixed, die, own, libraries, units):
    """A CSV for each point at which the block with the die and the kit's mismatch timed the model's arcs, named
    by the corner of the library whose tables give the reference points there. Returns point -> (path, rows,
    the first line's fields)."""
    found = {}
    for point, arcs in mixed.plan.dist:
        library = libraries.get(point)
        if library is None:
            raise DistributionError(f"no library is given at {point[0]:g} V, {point[1]:g} C")
        corner = Path(library).stem.split("__", 1)[-1]
        vpb, vnb = library_bias(Path(library).read_text())
        rows = rows_at(point, arcs, mixed, die, own)
        path = Path(folder) / f"{corner}.csv"
        first = (run, corner, vpb, vnb, units.time, units.capacitance, mixed.delay_samples)
        write(path, rows, *first)
        found[point] = (path, rows, first)
    return found
