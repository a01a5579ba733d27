import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import deck, kit, logic, raw, run

# the cells' own mismatch: the kit's tt_mm section, drawn afresh for every device of a deck from its seed
SECTION = "tt_mm"
# the output-stage search of the generator runs these samples, seeds 1 to 20
SAMPLES = 20
FIRST_SEED = 1
# the row itself runs samples that the search does not run, seeds 21 to 120
ROW_FIRST = 21
ROW_SAMPLES = 100
# signoff numbers its samples from 1 with the same seeds, so its row runs every seed up to the row's last
SIGNOFF_SAMPLES = ROW_FIRST + ROW_SAMPLES - 1
# the point of an unloaded macro's wells bears the name of the loaded one with this suffix
UNLOADED = "_unloaded"
# the logic of each vector comes from the same sample at this supply with its wells at the rails
LOGIC_VDD = 1.8
LOGIC_SHARE = 0.1
GMIN = 1e-15
ABSTOL = 1e-21
STATES = ("logic", "rails", "bias")


class LevelsError(Exception):
    pass


@dataclass(frozen=True)
class Point:
    """An operating point with the wells that its fbb library takes."""
    name: str
    vdd: float
    temp: float
    vpb: float
    vnb: float


@dataclass(frozen=True)
class Cell:
    name: str
    pins: tuple
    inputs: tuple
    outputs: tuple

    @property
    def short(self):
        return self.name.removeprefix(kit.LIBRARY + "__")

    @property
    def vectors(self):
        return logic.vectors(list(self.inputs))

    def net(self, pin):
        return f"{self.short}_{pin.lower()}"


def cell_of(name, netlist=None):
    """A cell's pins from the netlist that the deck includes; a cell without an input or an output fails."""
    try:
        pins = kit.subckt_pins(kit.full_name(name), netlist)
        outputs = kit.output_pins(kit.full_name(name), netlist)
    except kit.KitError as error:
        raise LevelsError(str(error)) from None
    missing = [p for p in kit.POWER_PINS if p not in pins]
    if missing:
        raise LevelsError(f"{name}: .subckt lacks {', '.join(missing)}")
    inputs = tuple(p for p in pins if p not in kit.POWER_PINS and p not in outputs)
    if not inputs or not outputs:
        raise LevelsError(f"{name}: no input or no output among its pins")
    return Cell(kit.full_name(name), tuple(pins), inputs, tuple(outputs))


SUPPLY_NETS = {"VGND": "0", "VNB": "nb", "VPB": "pb", "VPWR": "pwr"}


def state_levels(point, state):
    """Supply, VPB and VNB of one state: the logic supply, or the point's supply with its wells at the rails or
    at the bias."""
    if state == "logic":
        return LOGIC_VDD, LOGIC_VDD, 0.0
    if state == "rails":
        return point.vdd, point.vdd, 0.0
    return point.vdd, point.vpb, point.vnb


def steps_of(cells):
    return max(len(c.vectors) for c in cells)


def deck_values(cells, point):
    """The instances, saved vectors and control steps of one sample: every cell once, through every vector in
    each state, a cell with fewer vectors than another repeating its own."""
    instances, saves = [], []
    for cell in cells:
        for pin in cell.inputs:
            instances.append(f"v_{cell.net(pin)} {cell.net(pin)} 0 0")
        nodes = [SUPPLY_NETS.get(p, cell.net(p)) for p in cell.pins]
        instances.append(f"x_{cell.short} {' '.join(nodes)} {cell.name}")
        saves += [cell.net(pin) for pin in cell.outputs]
    steps = []
    for state in STATES:
        supply, vpb, vnb = state_levels(point, state)
        steps += [f"alter vpwr dc = {supply:g}", f"alter vpb dc = {vpb:g}", f"alter vnb dc = {vnb:g}"]
        for k in range(steps_of(cells)):
            for cell in cells:
                vector = cell.vectors[k % len(cell.vectors)]
                steps += [f"alter v_{cell.net(pin)} dc = {supply if vector[pin] else 0:g}" for pin in cell.inputs]
            steps += ["op", "write out.raw"]
    return dict(instances="\n".join(instances), saves=" ".join(saves), steps="\n".join(steps),
                vdd=f"{point.vdd:g}", vpb=f"{point.vpb:g}", vnb=f"{point.vnb:g}", gmin=f"{GMIN:g}",
                abstol=f"{ABSTOL:g}"), tuple(saves)


def study_deck(cells, point, seed):
    """One sample of the kit's mismatch at the point, from the kit's tt_mm section and its seed."""
    values, saves = deck_values(cells, point)
    return deck.make(f"levels {point.name} seed {seed}", "cell_mismatch.sp", point.temp, vectors=saves,
                     study="levels", label=f"{point.name} seed {seed}",
                     models=f".lib {kit.model_lib()} {SECTION}", cell_netlist=kit.simulated_netlist(),
                     seed=f"seed={seed} ", **values)


@dataclass
class Levels:
    """One cell of one sample: the logic of each vector and its outputs at the rails and under bias."""
    cell: str
    vdd: float
    vectors: list
    expected: list        # vector -> output -> 0 or 1
    rails: list           # vector -> output -> V
    bias: list

    def wrong(self, state):
        found = getattr(self, state)
        return {(k, output) for k, levels in enumerate(found) for output, level in levels.items()
                if (level > self.vdd / 2) != bool(self.expected[k][output]) or level == self.vdd / 2}

    @property
    def flips(self):
        """Outputs that the bias puts on the wrong side of VDD/2 while the rails leave them right."""
        return sorted(self.wrong("bias") - self.wrong("rails"))

    def miss(self, state):
        """The worst distance of an output from the rail of its logic, as a share of VDD."""
        found = getattr(self, state)
        return max(abs(level - self.expected[k][output] * self.vdd) / self.vdd
                   for k, levels in enumerate(found) for output, level in levels.items())

    def text(self, k, output, state="bias"):
        vector = ", ".join(f"{pin}={bit}" for pin, bit in self.vectors[k].items())
        return f"{output} at {getattr(self, state)[k][output] * 1e3:.1f} mV for {vector}"


def _level(plot, name, where):
    try:
        values = np.asarray(plot[name].real, float)
    except (raw.RawError, KeyError) as error:
        raise LevelsError(f"{where}: {error}") from None
    if values.size != 1 or not np.isfinite(values[0]):
        raise LevelsError(f"{where}: {name} is not one finite value")
    return float(values[0])


def read(plots, cells, point):
    """The levels of every cell from the operating points of one sample, in the order that deck_values steps."""
    count = steps_of(cells)
    if len(plots) != len(STATES) * count:
        raise LevelsError(f"{point.name}: {len(plots)} operating points for {len(STATES)} states of {count} "
                          f"vectors")
    found = {}
    for cell in cells:
        by_state = {}
        for number, state in enumerate(STATES):
            by_state[state] = [{output: _level(plots[number * count + k], cell.net(output),
                                               f"{point.name} {cell.short} {state}")
                                for output in cell.outputs} for k in range(len(cell.vectors))]
        expected = []
        for k, levels in enumerate(by_state["logic"]):
            bits = {}
            for output, level in levels.items():
                if level >= (1 - LOGIC_SHARE) * LOGIC_VDD:
                    bits[output] = 1
                elif level <= LOGIC_SHARE * LOGIC_VDD:
                    bits[output] = 0
                else:
                    raise LevelsError(f"{point.name} {cell.short}: {output} sits at {level:.3f} V at "
                                      f"{LOGIC_VDD:g} V with its wells at the rails, so the vector has no logic")
            expected.append(bits)
        found[cell.short] = Levels(cell.short, point.vdd, cell.vectors, expected, by_state["rails"],
                                   by_state["bias"])
    return found


def figures(found):
    """The bench's figures: each cell's flips, and its worst miss under bias and at the rails in % of VDD."""
    out = {}
    for name, levels in found.items():
        out[f"{name}_flips"] = float(len(levels.flips))
        out[f"{name}_bias_miss_pct"] = 100 * levels.miss("bias")
        out[f"{name}_rails_miss_pct"] = 100 * levels.miss("rails")
    return out


def run_bench(environ, names):
    """signoff's bench: one sample of the cells at the corner and wells that signoff sets, with its header's
    mismatch and seed."""
    try:
        folder = Path(environ["SIGNOFF_DIR"])
        header, netlist = environ["SIGNOFF_HEADER"], environ["SIGNOFF_NETLIST"]
        point = Point(environ["SIGNOFF_CORNER"], float(environ["SIGNOFF_VDD"]), float(environ["SIGNOFF_TEMP"]),
                      float(environ["SIGNOFF_VPB"]), float(environ["SIGNOFF_VNB"]))
    except (KeyError, ValueError) as error:
        raise LevelsError(f"the levels bench needs SIGNOFF_DIR, _HEADER, _NETLIST, _CORNER, _VDD, _TEMP, _VPB and "
                          f"_VNB: {error}") from None
    for path, what in ((header, "header"), (netlist, "netlist")):
        if not Path(path).is_file():
            raise LevelsError(f"the levels bench has no {what} at {path}")
    cells = [cell_of(name, netlist) for name in names]
    values, _ = deck_values(cells, point)
    text = deck.render(deck.template("cell_mismatch.sp"), label=point.name, models=f".include {header}",
                       cell_netlist=netlist, temp=f"{point.temp:g}", seed="", **values)
    (folder / ".spiceinit").write_text(run.SPICEINIT)
    (folder / "levels.sp").write_text(text)
    (folder / "out.raw").unlink(missing_ok=True)
    done = subprocess.run(["ngspice", "-b", "levels.sp"], cwd=folder, capture_output=True, text=True,
                          stdin=subprocess.DEVNULL)
    log = done.stdout + done.stderr
    (folder / "levels.log").write_text(log)
    if done.returncode != 0:
        raise LevelsError(f"ngspice failed on the levels bench ({folder / 'levels.log'}): exit {done.returncode}")
    try:
        run.check_log(log, point.temp, f"the levels bench ({folder / 'levels.log'})")
        plots = raw.read(folder / "out.raw")
    except (run.RunError, raw.RawError, OSError) as error:
        raise LevelsError(str(error)) from None
    return figures(read(plots, cells, point))


@dataclass
class Row:
    """One point of the row: every sample's levels, by seed and cell."""
    point: Point
    samples: dict = field(default_factory=dict)     # seed -> cell -> Levels

    def flipped(self, cell):
        """Seeds whose bias makes the cell compute wrong where the rails leave it right."""
        return [seed for seed, found in self.samples.items() if found[cell].flips]

    def worst(self, cell, state="bias"):
        """The seed whose worst miss in the state is greatest, with that miss."""
        seed = max(self.samples, key=lambda s: (self.samples[s][cell].miss(state), -s))
        return seed, self.samples[seed][cell].miss(state)


def run_points(runner, points, names, samples=SAMPLES, first=FIRST_SEED):
    """The row at each point: samples decks a point, seeds first onward."""
    cells = [cell_of(name, kit.simulated_netlist()) for name in names]
    decks = {(point, seed): study_deck(cells, point, seed) for point in points
             for seed in range(first, first + samples)}
    plots = runner.read(list(decks.values()), "levels")
    rows = {point: Row(point) for point in points}
    for (point, seed), made in decks.items():
        found = plots[made.digest]
        if isinstance(found, Exception):
            raise LevelsError(f"{point.name} seed {seed}: {found}")
        rows[point].samples[seed] = read(found, cells, point)
    return rows


def misses(rows):
    """One line for each cell and point where a sample flips."""
    found = []
    for point, row in rows.items():
        for cell in sorted({c for levels in row.samples.values() for c in levels}):
            seeds = row.flipped(cell)
            if seeds:
                first = row.samples[seeds[0]][cell]
                k, output = first.flips[0]
                found.append(f"{point.name} {cell}: {len(seeds)} of {len(row.samples)} samples compute wrong under "
                             f"the bias, first seed {seeds[0]} with {first.text(k, output)}")
    return found


def seed_range(rows):
    seeds = sorted({seed for row in rows.values() for seed in row.samples})
    if not seeds:
        raise LevelsError("the levels row holds no sample")
    return seeds[0], seeds[-1], len(seeds)


def report_section(rows):
    first, last, count = seed_range(rows)
    lines = ["## Levels under the cells' mismatch", "",
             f"Every library cell at each biased point of the sweep, with the wells at the outputs of the macro loaded "
             f"by the adder and, under the point's name with `{UNLOADED}`, of the macro unloaded, in {count} samples "
             f"of the kit's {SECTION} section (a deck a sample, seeds {first} to {last}), its inputs driven at the "
             f"rails and its outputs unloaded. The output-stage search runs seeds {FIRST_SEED} to "
             f"{FIRST_SEED + SAMPLES - 1}. The logic of each vector comes from the same sample at "
             f"{LOGIC_VDD:.2f} V with its wells at the rails. A flip is an output that the bias puts on the wrong side "
             f"of VDD/2 while the same sample with its wells at the rails keeps it right, and signoff holds every "
             f"sample of every cell to none (signoff/fbb_levels_grid.toml, seeds 1 to {SIGNOFF_SAMPLES}). The worst "
             f"miss is an output's distance from the rail of its logic, as a share of VDD.", "",
             "| point | VPB (V) | VNB (V) | samples with a flip | worst miss under bias | worst miss at the rails |",
             "|---|---|---|---|---|---|"]
    for point, row in rows.items():
        cells = sorted({c for levels in row.samples.values() for c in levels})
        flipped = []
        for cell in cells:
            seeds = row.flipped(cell)
            if seeds:
                first = row.samples[seeds[0]][cell]
                flipped.append(f"{cell} {len(seeds)} of {len(row.samples)} (seed {seeds[0]}: "
                               f"{first.text(*first.flips[0])})")
        worst = {}
        for state in ("bias", "rails"):
            cell = max(cells, key=lambda c: (row.worst(c, state)[1], c))
            seed, miss = row.worst(cell, state)
            worst[state] = f"{miss:.1%} ({cell}, seed {seed})"
        lines.append(f"| {point.name} | {point.vpb:.3f} | {point.vnb:.3f} | {'; '.join(flipped) or 'none'} "
                     f"| {worst['bias']} | {worst['rails']} |")
    return lines + [""]


COMMON = "signoff/fbb_levels.common.toml"
ROW_ABOUT = ("outputs of {cell} that the bias puts on the wrong side of VDD/2 in a sample of the kit's mismatch that "
             "keeps them right with its wells at the rails")


def configuration(points, names, command, about, samples=SIGNOFF_SAMPLES):
    """signoff's configuration of the row at the given points, each with its wells as corner parameters, and a row
    a cell; signoff samples a row only at the corners that it names."""
    if not points:
        raise LevelsError("the levels row has no biased point to run at")
    lines = [f"# generated by `{command}` (ridgebias/mismatch_levels.py)", f"# {about}", f'include = "{COMMON}"', ""]
    for p in points:
        lines += ["[[corner]]", f'name = "{p.name}"', 'process = "tt"', f"vdd = {p.vdd:g}", f"temp = {p.temp:g}",
                  f"params = {{vpb = {p.vpb:.3f}, vnb = {p.vnb:.3f}}}", ""]
    where = ", ".join(f'"{p.name}"' for p in points)
    for name in names:
        short = kit.full_name(name).removeprefix(kit.LIBRARY + "__")
        lines += ["[[spec]]", f'name = "{short}_flips"', f'figure = "levels.{short}_flips"', "max = 0",
                  f"samples = {samples}", f"corners = [{where}]",
                  'reason = "every corner of this file; signoff samples a row only at the corners that it names"',
                  f'about = "{ROW_ABOUT.format(cell=short)}"', ""]
    return "\n".join(lines).rstrip("\n") + "\n"
