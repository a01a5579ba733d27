import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import deck, kits, raw
from .kit import KitError

KIT = kits.SG13G2
HV_MODEL_FILE = "libs.tech/ngspice/models/cornerMOShv.lib"
STUDY = "sinks"
TEMPS = (-15.0, 25.0, 75.0)
DIE_TEMP = 25.0
PICK_TEMP = 25.0
DIES = 50
SEED_BASE = 1000

SINK_DRAIN_V = 0.40
VDD = 0.45
SENSE_DRAIN_V = VDD / 2
SENSE_GATE_V = 0.225
# the hv PMOS junction carries 7e-19 A at -15 C, so abstol sits far below its 1 pA default; with every node held
# by a source the currents read are the same to the bit at 1e-12, 1e-21 and 1e-24
ABSTOL = 1e-24
# ngspice converges the currents of a node that it solves only to about abstol, so every current read must lie
# this far above it
ABSTOL_MARGIN = 1000.0

# a junction at a tenth of the channel moves the sink current by at most 10%, a few millivolts of transition, and
# below that the junction's own temperature law takes over from the channel's that eq. 10 assumes
JUNCTION_FACTOR = 10.0
# with the sink spreading half as far as the sensing device, the two together spread sqrt(1.25) = 1.12 times the
# sensing device alone, so the transition still follows the sensing device's die
SPREAD_SHARE = 0.5

REDEFINITION = re.compile(r"\bredefinition\b", re.IGNORECASE)
GENERATORS = ("pbb", "nbb")
# the die that a generator follows when its sink moves more than its sensing device
SINK_KIND = {"pbb": "NMOS", "nbb": "PMOS"}


class SinkError(Exception):
    pass


@dataclass(frozen=True)
class Device:
    model: str
    w: float      # um
    l: float      # um

    @property
    def sign(self):
        return -1 if self.model.endswith("pmos") else 1

    @property
    def label(self):
        return f"{self.model} {self.w:g}/{self.l:g}"


LENGTHS_UM = (1.0, 2.0, 4.0, 8.0)
LEAST_LENGTH_UM = 0.13
SINKS = {
    "pbb": tuple(Device(model, 1.0, l) for model in ("sg13_lv_nmos", "sg13_hv_nmos") for l in LENGTHS_UM),
    "nbb": tuple(Device(model, 1.0, l) for model in ("sg13_lv_pmos", "sg13_hv_pmos") for l in LENGTHS_UM),
}
# the cells' own low-voltage devices at the kit's least length, as sky130's M_A2 sits at its own
SENSING = {"pbb": Device(KIT.pmos, 1.0, LEAST_LENGTH_UM), "nbb": Device(KIT.nmos, 1.0, LEAST_LENGTH_UM)}


def with_sinks(extra, sinks=SINKS):
    """The candidates with each generator's extra devices added after them, where they are not among them."""
    return {name: tuple(dict.fromkeys(tuple(sinks[name]) + tuple(extra.get(name, ())))) for name in GENERATORS}


@dataclass(frozen=True)
class Slot:
    generator: str
    role: str          # "sense" or "sink"
    device: Device


def layout(sensing=SENSING, sinks=SINKS):
    found = [Slot(name, "sense", sensing[name]) for name in GENERATORS]
    found += [Slot(name, "sink", device) for name in GENERATORS for device in sinks[name]]
    return tuple(found)


LAYOUT = layout()


# decks

def model_files():
    lv = KIT.model_lib()
    hv = KIT.root() / HV_MODEL_FILE
    if not hv.is_file():
        raise KitError(f"{KIT.name} has no model file {HV_MODEL_FILE}")
    return lv, hv


def instance_lines(slots):
    lines = []
    for k, slot in enumerate(slots):
        device, s = slot.device, slot.device.sign
        drain, gate = (SENSE_DRAIN_V, SENSE_GATE_V) if slot.role == "sense" else (SINK_DRAIN_V, 0.0)

        # source and bulk at ground, drain and gate in the device's own sense
        lines += [f"vd{k} d{k} 0 {s * drain:g}", f"vg{k} g{k} 0 {s * gate + 0.0:g}", f"vs{k} s{k} 0 0",
                  f"vb{k} b{k} 0 0",
                  f"x{k} d{k} g{k} s{k} b{k} {device.model} w={KIT.length(device.w):g} l={KIT.length(device.l):g}"]
    return lines


def vectors_of(slots):
    return tuple(name for k in range(len(slots)) for name in (f"i(vs{k})", f"i(vb{k})"))


def study_deck(temp, section, seed=None, slots=LAYOUT, label=None):
    """Every device of slots in one deck: section "typical" or "die" of the kit; a die deck must name its seed."""
    name = KIT.sections[section]
    if section == "die" and seed is None:
        raise SinkError("a die deck without a seed draws a die that no later run can repeat")

    # the lv and hv sections define disjoint subcircuits, so one deck may load both of the same kind
    libraries = "\n".join(f".lib {path} {name}" for path in model_files())
    tag = label or f"{name} {temp:g}C" + (f" seed {seed}" if seed is not None else "")
    vectors = vectors_of(slots)
    return deck.make(f"sinks {tag}", "sink.sp", temp, vectors=vectors, study=STUDY, kit=KIT, label=tag,
                     libraries=libraries, seed=f"seed={seed}" if seed is not None else "", abstol=f"{ABSTOL:g}",
                     instances="\n".join(instance_lines(slots)), osdi="\n".join(KIT.control_lines()),
                     saves=" ".join(vectors))


# reading

def check_log(text, where):
    for line in text.splitlines():
        if REDEFINITION.search(line):
            raise SinkError(f"{where}: {line.strip()}")


def read_currents(raw_path, slots=LAYOUT, log_path=None, where=None):
    """Channel and junction current of each slot in order, both positive in the device's own sense."""
    where = where or str(raw_path)
    try:
        if log_path is not None:
            check_log(Path(log_path).read_text(errors="replace"), where)
        plots = raw.read(raw_path)
    except (OSError, raw.RawError) as error:
        raise SinkError(f"{where}: {error}") from None
    if len(plots) != 1 or plots[0].points != 1:
        raise SinkError(f"{where}: {len(plots)} plots of {plots[0].points} points where one operating point was run")
    plot = plots[0]

    found = []
    for k, slot in enumerate(slots):
        try:
            channel = slot.device.sign * float(plot[f"i(vs{k})"][0].real)
            junction = slot.device.sign * float(plot[f"i(vb{k})"][0].real)
        except raw.RawError as error:
            raise SinkError(f"{where}: {error}") from None
        if not (channel > 0 and junction > 0 and math.isfinite(channel) and math.isfinite(junction)):
            raise SinkError(f"{where}: {slot.device.label} reads channel {channel:g} A and junction {junction:g} A, "
                            f"where both flow from drain to source and bulk")
        found.append((channel, junction))
    return tuple(found)


def log_spread(values):
    values = np.asarray(values, float)
    if values.size < 2 or np.any(values <= 0) or not np.all(np.isfinite(values)):
        raise SinkError(f"a spread needs two or more positive currents, not {values.tolist()}")
    return float(np.std(np.log10(values), ddof=1))


# rules

@dataclass(frozen=True)
class Figures:
    device: Device
    channel: dict      # temperature -> A, typical section
    junction: dict
    spread: float      # log10 spread over the dies at DIE_TEMP
    dies: int = 0

    def ratio(self, temp):
        return self.channel[temp] / self.junction[temp]


def junction_rule(figures, temps=TEMPS):
    try:
        pairs = [(figures.channel[t], figures.junction[t]) for t in temps]
    except KeyError as error:
        raise SinkError(f"{figures.device.label} has no current at {error.args[0]:g} C") from None
    for channel, junction in pairs:
        if not (channel > 0 and junction > 0):
            raise SinkError(f"{figures.device.label}: channel {channel:g} A, junction {junction:g} A")
    return all(channel >= JUNCTION_FACTOR * junction for channel, junction in pairs)


def spread_rule(figures, sensing):
    if not sensing.spread > 0 or not math.isfinite(figures.spread):
        raise SinkError(f"spreads of {figures.spread} for {figures.device.label} against {sensing.spread} for "
                        f"the sensing {sensing.device.label}")
    return figures.spread <= SPREAD_SHARE * sensing.spread


@dataclass(frozen=True)
class Choice:
    generator: str
    passing: tuple
    chosen: object         # the Figures of the chosen sink, or None

    @property
    def tracks(self):
        """The die that the generator follows: the sensing device's, or the sink's where no candidate passes."""
        return "sensing" if self.chosen else SINK_KIND[self.generator]


def choose(generator, candidates, sensing, temps=TEMPS):
    passing = tuple(c for c in candidates if junction_rule(c, temps) and spread_rule(c, sensing))
    if not passing:
        return Choice(generator, (), None)
    if any(PICK_TEMP not in c.channel for c in passing):
        raise SinkError(f"a passing candidate has no current at {PICK_TEMP:g} C")
    return Choice(generator, passing, max(passing, key=lambda c: c.channel[PICK_TEMP]))


# study

@dataclass
class Study:
    sensing: dict          # generator -> Figures
    sinks: dict            # generator -> tuple of Figures
    seeds: tuple
    least: float           # the least current read, A
    cpu: dict = field(default_factory=dict)      # "typical" and "die" -> CPU-s of each deck

    def choice(self, generator):
        return choose(generator, self.sinks[generator], self.sensing[generator])


def _cpu(outcome):
    path = Path(outcome.raw).parent / "cpu"
    try:
        return float(path.read_text())
    except (OSError, ValueError) as error:
        raise SinkError(f"no CPU time for deck {outcome.digest[:12]}: {error}") from None


def run(runner, dies=DIES, seed_base=SEED_BASE, temps=TEMPS, slots=LAYOUT):
    if dies < DIES:
        raise SinkError(f"{dies} dies; a spread takes at least {DIES}")
    if PICK_TEMP not in temps:
        raise SinkError(f"the temperatures {temps} leave out {PICK_TEMP:g} C, where the sink is picked")
    typical = {t: study_deck(t, "typical", slots=slots) for t in temps}
    seeds = tuple(seed_base + k for k in range(dies))
    die_decks = {seed: study_deck(DIE_TEMP, "die", seed, slots) for seed in seeds}
    outcomes = runner.run(list(typical.values()) + list(die_decks.values()), study=STUDY)

    def currents(made):
        outcome = outcomes[made.digest]
        return read_currents(outcome.raw, slots, outcome.log, made.name)

    at_temp = {t: currents(made) for t, made in typical.items()}
    by_die = {seed: currents(made) for seed, made in die_decks.items()}

    # a seed that failed to reach the draw would give every deck the same die
    seen = {}
    for seed, found in by_die.items():
        key = tuple(channel for channel, _ in found)
        if key in seen:
            raise SinkError(f"seeds {seen[key]} and {seed} give the same die")
        seen[key] = seed

    least = min(value for found in list(at_temp.values()) + list(by_die.values())
                for pair in found for value in pair)
    if least < ABSTOL_MARGIN * ABSTOL:
        raise SinkError(f"a deck reads {least:.3g} A, less than {ABSTOL_MARGIN:g} times its abstol of {ABSTOL:g} A")

    def figures(k):
        return Figures(slots[k].device, {t: at_temp[t][k][0] for t in temps}, {t: at_temp[t][k][1] for t in temps},
                       log_spread([by_die[seed][k][0] for seed in seeds]), len(seeds))

    sensing = {slot.generator: figures(k) for k, slot in enumerate(slots) if slot.role == "sense"}
    sinks = {name: tuple(figures(k) for k, slot in enumerate(slots) if slot.role == "sink" and slot.generator == name)
             for name in GENERATORS}
    cpu = {"typical": [_cpu(outcomes[d.digest]) for d in typical.values()],
           "die": [_cpu(outcomes[d.digest]) for d in die_decks.values()]}
    return Study(sensing, sinks, seeds, least, cpu)


# report

def _triple(values, temps, form="{:.3g}"):
    return " / ".join(form.format(values[t]) for t in temps)


def _temps_text(temps):
    words = [f"{t:g}" for t in temps]
    return (", ".join(words[:-1]) + " and " + words[-1] if len(words) > 1 else words[0]) + " C"


def _verdict(passed):
    return "pass" if passed else "fail"


def table_rows(study, temps=TEMPS):
    rows = []
    for name in GENERATORS:
        sense = study.sensing[name]
        rows.append((name.upper(), f"{sense.device.model} (sensing)", f"{sense.device.w:g}/{sense.device.l:g}",
                     _triple(sense.channel, temps), _triple(sense.junction, temps), "-", f"{sense.spread:.3f}",
                     "-", "-"))
        for sink in study.sinks[name]:
            ratios = {t: sink.ratio(t) for t in temps}
            rows.append((name.upper(), sink.device.model, f"{sink.device.w:g}/{sink.device.l:g}",
                         _triple(sink.channel, temps), _triple(sink.junction, temps), _triple(ratios, temps),
                         f"{sink.spread:.3f}", _verdict(junction_rule(sink, temps)),
                         _verdict(spread_rule(sink, sense))))
    return rows


def choice_line(study, name):
    choice = study.choice(name)
    if choice.chosen is None:
        return (f"No {name.upper()} candidate passes both rules, so the SG13G2 {name.upper()} tracks the "
                f"{SINK_KIND[name]} die.")
    chosen, count = choice.chosen, len(choice.passing)
    return (f"{name.upper()} sink: {chosen.device.label} um, {chosen.channel[PICK_TEMP]:.3g} A at {PICK_TEMP:g} C, "
            f"the largest channel current of the {count} passing candidate{'s' if count != 1 else ''}.")


def figures_of(study, name, device):
    found = next((f for f in study.sinks[name] if f.device == device), None)
    if found is None:
        raise SinkError(f"{device.label} is not among the {name} candidates of the study")
    return found


def verdict_line(study, name, device, temps=TEMPS):
    """Both rules on one candidate, such as the sink that a generator uses, with the figures that decide them."""
    found, sense = figures_of(study, name, device), study.sensing[name]
    ratios = {t: found.ratio(t) for t in temps}
    least = min(ratios, key=ratios.get)
    junction, spread = junction_rule(found, temps), spread_rule(found, sense)
    text = (f"The {name.upper()} sink {device.label} um: rule 1 {_verdict(junction)} (channel at least "
            f"{ratios[least]:.3g} times its junction, at {least:g} C, against {JUNCTION_FACTOR:g}), rule 2 "
            f"{_verdict(spread)} (spread {found.spread:.3f} against {SPREAD_SHARE:g} of the sensing "
            f"{sense.device.label}'s {sense.spread:.3f}, {SPREAD_SHARE * sense.spread:.3f})")
    if junction and spread:
        return text + f". It passes both, so the {name.upper()} transition follows the sensing device's die."
    consequences = []
    if not junction:
        consequences.append(f"at {least:g} C its drain junction carries more than a tenth of its channel, so there "
                            f"the junction's own temperature law weighs on the transition")
    if not spread:
        consequences.append(f"it spreads more than half as far as the sensing device, so the {name.upper()} "
                            f"transition follows the {SINK_KIND[name]} die too")
    joined = "; and ".join(consequences)
    return f"{text}. {joined[0].upper()}{joined[1:]}."


def section(study, run_name, heading="## SG13G2 sinks", temps=TEMPS, used=None):
    """The sink study as a markdown section for a report; run_name says which run gave it, and used names the
    sink that each generator uses, whose verdict follows the table."""
    at = f"{'/'.join(f'{t:g}' for t in temps)} C"
    header = ("Generator", "Device", "W/L (um)", f"Channel {at} (A)", f"Junction {at} (A)", f"Channel/junction {at}",
              "log10 spread", "Rule 1", "Rule 2")
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(row) + " |" for row in table_rows(study, temps)]
    dies = len(study.seeds)
    decks = len(study.cpu.get("typical", [])) + len(study.cpu.get("die", []))
    cpu = sum(study.cpu.get("typical", [])) + sum(study.cpu.get("die", []))
    lv, hv = Path(KIT.model_file).name, Path(HV_MODEL_FILE).name
    text = [
        heading, "",
        f"From {run_name}.", "",
        f"Each sink candidate sits at VGS = 0 with |VDS| = {SINK_DRAIN_V:.2f} V and its source and bulk at 0 V. Its "
        f"channel current is the current through its source and its junction current the current through its "
        f"bulk, in the typical sections ({KIT.sections['typical']} of {lv} and {hv}) at {_temps_text(temps)}. "
        f"The sensing devices sit at VDD = {VDD:.2f} V with "
        f"|VGS| = {SENSE_GATE_V:.3f} V and |VDS| = {SENSE_DRAIN_V:.3f} V, the PMOS with its source and n-well at "
        f"VDD. The log10 spread is the sample standard deviation of log10 of the channel current over {dies} dies "
        f"of {KIT.sections['die']} at {DIE_TEMP:g} C, one deck a die (seeds {study.seeds[0]} to "
        f"{study.seeds[-1]}), with the sensing devices and every candidate of a die in its deck. ngspice draws the "
        f"kit's process parameters once a deck, as it reads the deck, from the deck's .option seed.", "",
        f"Rule 1 asks a channel of at least {JUNCTION_FACTOR:g} times the junction at every temperature. Rule 2 "
        f"asks a spread of at most {SPREAD_SHARE:g} of the sensing device's of the same generator. The chosen sink "
        f"is the passing candidate with the largest channel current at {PICK_TEMP:g} C.", "",
        *lines, "",
        choice_line(study, "pbb"), "",
        choice_line(study, "nbb"), "",
        *[line for name, device in (used or {}).items() for line in (verdict_line(study, name, device, temps), "")],
        f"The least current read was {study.least:.3g} A, {study.least / ABSTOL:.3g} times the abstol of "
        f"{ABSTOL:g} A. The study ran {decks} decks in {cpu:.1f} CPU-s, "
        f"{cpu / decks if decks else 0:.2f} CPU-s a deck.",
    ]
    return "\n".join(text) + "\n"
