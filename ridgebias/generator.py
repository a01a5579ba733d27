import csv
import json
import math
from dataclasses import asdict, dataclass, field, replace
from pathlib import Path

import numpy as np

from . import cells, corners, deck, kit, logic, netlist, report, synth, wells

TEMPS = (-15.0, 5.0, 25.0, 50.0, 75.0)
SWEEP = (0.30, 0.80, 0.01)
TARGET_VDD = 0.45
TARGET_TEMP = 25.0
GMIN = deck.GENERATOR_GMIN
# the sinks and the supply carry femtoamperes, so abstol sits far below its 1 pA default
ABSTOL = 1e-21
GMIN_POINT = (0.40, 25.0)
# a tenfold smaller gmin may move an output by at most this share of VDD
GMIN_SHARE = 0.01
# settling: power-up from 0 V to each supply, and steps of the supply both ways, loaded
SETTLE_POWER_UPS = (0.30, 0.50, 0.80)
SETTLE_STEPS = ((0.30, 0.80), (0.80, 0.30))
SETTLE_TEMPS = (-15.0, 25.0, 75.0)
SETTLE_STOP_S = 40.0
SETTLE_POINTS = 4000
# an output has settled from the time after which it stays this close to its DC level at the final supply
SETTLE_BAND_V = 0.010
# a network counts as biased when its forward bias is at least this share of VDD
APPLIED_SHARE = 0.1
LIBRARY_CELLS = ("fa_1", "a21oi_2", "mux2i_1", "nand3_4", "inv_8", "o2bb2ai_1", "buf_2", "nand2_1", "xor2_1")
LIBRARY_SUPPLIES = (0.30, 0.40, 0.50, 0.60, 0.80)
LIBRARY_TEMPS = (-15.0, 25.0, 75.0)
LEVEL_TEMP = 25.0
ADDER = ("rtl/ks8.v", "ks8")
# the adder that loads the wells is mapped onto these cells alone, whatever else the library holds, so that
# the load and the fbb bias stay put as cells join the library
LOAD_CELLS = ("inv_8", "nand3_4", "buf_2", "nand2_1", "xor2_1")
# the adder's inputs while it loads the wells: a = 0x5a, b = 0x33, carry_in = 0
REST = {"a": 0x5A, "b": 0x33, "carry_in": 0}
REFERENCE_CANDIDATES = tuple(range(1, 129))
TRIP_CANDIDATES = (1, 2, 4, 8, 16, 32, 64, 128, 256, 512)
# buffer 2 holds at most this many copies of buffer 1, an area limit
LARGEST_OUT = 64
ROOT = Path(__file__).resolve().parent.parent


class GeneratorError(Exception):
    pass


@dataclass(frozen=True)
class Sizes:
    """Device sizes in um; multipliers are device counts in parallel."""
    a1_w: float = 1.0
    a1_l: float = 0.15
    b1_w: float = 1.0
    b1_l: float = 0.15
    pbb_mul_a: int = 2
    nbb_mul_a: int = 32
    pbb_b2_model: str = "nfet_01v8"
    pbb_b2_w: float = 0.42
    pbb_b2_l: float = 20.0
    mul_n: int = 1
    nbb_b2_model: str = "pfet_01v8_lvt"
    nbb_b2_w: float = 1.0
    nbb_b2_l: float = 8.0
    mul_p: int = 1
    inv_n_w: float = 0.42
    inv_n_l: float = 4.0
    inv_p_w: float = 1.0
    inv_p_l: float = 0.25
    mul_trip: int = 8
    pbb_mul_out: int = 64
    nbb_mul_out: int = 64

    def values(self):
        found = {k: v if isinstance(v, str) else f"{v:g}" for k, v in asdict(self).items()}

        # buffer 2 is buffer 1 repeated, so it switches where buffer 1 does
        found["pbb_out_p"] = str(self.mul_trip * self.pbb_mul_out)
        found["nbb_out_p"] = str(self.mul_trip * self.nbb_mul_out)

        # junction area and perimeter of each device group
        widths = {"a1": self.a1_w, "b1": self.b1_w, "a2p": FIXED["M_A2"][0], "a2n": FIXED["NBB M_A2"][0],
                  "pbb_b2": self.pbb_b2_w, "nbb_b2": self.nbb_b2_w, "inv_n": self.inv_n_w, "inv_p": self.inv_p_w}
        for group, w in widths.items():
            found[f"{group}_ad"] = f"{w * deck.DIFFUSION_UM:.6g}"
            found[f"{group}_pd"] = f"{2 * (w + deck.DIFFUSION_UM):.6g}"
        return found


SIZES = Sizes()


def subckts(sizes=SIZES):
    return deck.render(deck.template("generator.sp"), **sizes.values())


@dataclass
class Load:
    """The wells of a mapped design, as a subcircuit of kit cells held at one input vector."""
    subckt: str
    instance: str
    counts: dict
    cells: Path = None      # the netlist of its cells, shunted as the generator decks include it
    junction: str = ""      # the p-well over deep n-well diode between its wells, as a model and an instance

    def lines(self):
        return self.subckt + self.instance + "\n" + self.junction


def adder_load(library, workdir, rest=REST):
    verilog, top = ADDER
    synth.map_design(library, ROOT / verilog, top, workdir, only=[kit.full_name(cell) for cell in LOAD_CELLS],
                     keep=False)
    mapped = netlist.read_mapped(Path(workdir) / f"{top}_mapped.json", top)
    # beside the extraction it comes from, so that every study on the build includes the same file, but never
    # into the kit's tree when the plain netlist is simulated
    source = kit.simulated_netlist()
    inside_kit = kit.pdk_root().resolve() in source.parents
    cells = (Path(workdir).resolve() if inside_kit else source.parent) / f"{source.stem}_shunted.spice"
    text = shunted(source.read_text())
    if not cells.is_file() or cells.read_text() != text:
        cells.write_text(text)
    load = load_of(mapped, rest)
    return replace(load, cells=cells, junction=well_junction(load.counts))


# the n-well edge of the hd layouts lies this far above the cell's foot, so the p-well below it is this high
PWELL_HEIGHT_UM = 1.305


def well_junction(counts, anode="vnb", cathode="vpb"):
    """The kit's p-well over deep n-well diode for a row of the given cells, from its model card.

    Its series resistance is left out, because the card's 9e-10 ohm hides the diode's current below double
    precision at the nodes that it joins."""
    width = sum(count * kit.cell_size(cell)[0] for cell, count in counts.items())
    if not width > 0:
        raise GeneratorError("a load without cells has no well junction")
    area, perimeter = width * PWELL_HEIGHT_UM, 2 * (width + PWELL_HEIGHT_UM)
    card = wells.diode_card()
    model = " ".join(f"{key}={value:g}" for key, value in card.items())
    return (f"dwells {anode} {cathode} ridge_pw2dn area={area:.6g} pj={perimeter:.6g}\n"
            f".model ridge_pw2dn d level=3 {model}\n")


# a conductance on every net inside a load cell, the cell study's own gmin
LOAD_SHUNT_S = 1e-15


def shunted(text, conductance=LOAD_SHUNT_S):
    """The cell netlist with a conductance from each net inside a .subckt to that cell's VGND.

    The stack nodes of an extracted cell are held only by the femtoamperes of its junctions when cold, so at the
    generator's gmin of 1e-18 S they float, and every point of a loaded sweep at -15 C fell back to a pseudo-
    transient (about a minute a point). The cell study runs these cells at gmin = 1e-15 S."""
    lines, ports, nets, count = [], None, [], 0
    for line in deck.statements(text):
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".subckt":
            ports, nets = {w.lower() for w in words[2:]}, []
            if "vgnd" not in ports:
                raise GeneratorError(f"{words[1]} has no VGND port to shunt its nets to")
        elif head == ".ends" and ports is not None:
            for net in dict.fromkeys(nets):
                if net.lower() not in ports:
                    lines.append(f"rshunt{count} {net} VGND {1 / conductance:g}")
                    count += 1
            ports = None
        elif ports is not None and head.startswith(("x", "m")):
            nets += words[1:5]
        lines.append(line)
    if not count:
        raise GeneratorError("the cell netlist holds no net inside a .subckt to shunt")
    return "\n".join(lines) + "\n"


def load_of(mapped, rest=REST):
    words = []
    for port in mapped.ports:
        if port.direction != "input":
            words.append(f"{port.net}_load")
            continue
        bus, _, bit = port.name.partition("[")
        if bus not in rest:
            raise GeneratorError(f"input {port.name} of {mapped.top} has no rest value")
        index = int(bit.rstrip("]")) if bit else 0
        words.append("vdd" if (rest[bus] >> index) & 1 else "0")
    instance = netlist._wrapped(["xload"] + words + ["vdd", "0", "vpb", "vnb", mapped.top])
    return Load(netlist.spice_subckt(mapped), instance, netlist.counts(mapped))


# the macro's supply and outputs as the deck wires them: straight to the supply and the wells, or through meters
DIRECT = dict(macro_vdd="vdd", pbb_out="vpb", nbb_out="vnb")
METERED = dict(macro_vdd="macro_vpwr", pbb_out="macro_vbsp", nbb_out="macro_vbsn")
METERS = ("vpwr_meter vdd macro_vpwr 0\n"
          "vbsp_meter macro_vbsp vpb 0\n"
          "vbsn_meter macro_vbsn vnb 0\n")
METER_VECTORS = ("i(vpwr_meter)", "i(vbsp_meter)", "i(vbsn_meter)")


def _common(gmin=GMIN, metered=False):
    return dict(model_lib=kit.model_lib(), section="tt", gmin=f"{gmin:g}", abstol=f"{ABSTOL:g}",
                **(METERED if metered else DIRECT))


OUTPUTS = ("v(vdd)", "pbb_n1", "pbb_n2", "vpb", "nbb_n1", "nbb_n2", "vnb", "i(vdd)")


def dc_deck(temp, sizes=SIZES, load=None, gmin=GMIN, sweep=SWEEP, label=None, extra="", text=None,
            analysis=None, vectors=OUTPUTS, study="generator", metered=False):
    """A DC analysis of both generators; metered, the macro's supply and output currents are read apart from the
    load's."""
    start, stop, step = sweep
    includes = f".include {load.cells}" if load else ""
    tag = label or f"{'loaded' if load else 'unloaded'} {temp:g}C"
    return deck.make(f"generator dc {tag}", "generator_dc.sp", temp,
                     vectors=vectors + (METER_VECTORS if metered else ()), study=study,
                     generator=True, label=tag, includes=includes, generator_text=text or subckts(sizes),
                     vdd=f"{start:g}", load=(METERS if metered else "") + (load.lines() if load else "") + extra,
                     saves=" ".join(METER_VECTORS) if metered else "",
                     analysis=analysis or f"dc vdd {start:g} {stop:g} {step:g}", **_common(gmin, metered))


@dataclass
class Curves:
    temp: float
    vdd: np.ndarray
    pbb_n1: np.ndarray
    pbb_n2: np.ndarray
    vpb: np.ndarray
    nbb_n1: np.ndarray
    nbb_n2: np.ndarray
    vnb: np.ndarray
    supply: np.ndarray     # amps out of VDD
    macro: np.ndarray = None    # amps into the macro's VPWR, where the deck meters it
    nwell: np.ndarray = None    # amps that the n-wells return through VBSP
    pwell: np.ndarray = None    # amps that VBSN delivers into the p-wells

    @property
    def vbsp(self):
        return self.vdd - self.vpb

    @property
    def vbsn(self):
        return self.vnb

    def at(self, vdd, name):
        return point(self.vdd, getattr(self, name), vdd)

    def at_point(self, name):
        values = np.atleast_1d(getattr(self, name))
        if values.size != 1 or not np.isfinite(values[0]):
            raise GeneratorError(f"{name} is not one finite operating point")
        return float(values[0])


def point(axis, values, where):
    axis, values = np.asarray(axis, float), np.asarray(values, float)
    if axis.size < 2 or axis.shape != values.shape or not np.all(np.isfinite(values)):
        raise GeneratorError("a curve is empty, ragged or holds a non-finite value")
    if np.any(np.diff(axis) <= 0):
        raise GeneratorError("a sweep axis is not increasing")
    if not axis[0] - 1e-9 <= where <= axis[-1] + 1e-9:
        raise GeneratorError(f"{where:g} V lies outside the sweep {axis[0]:g} to {axis[-1]:g} V")
    return float(np.interp(where, axis, values))


def read_curves(plot, temp):
    try:
        found = {name: np.asarray(plot[name].real, float) for name in OUTPUTS}
    except Exception as error:
        raise GeneratorError(f"generator sweep at {temp:g} C: {error}") from None
    least = float(np.min(np.abs(found["i(vdd)"])))
    if least < 1000 * ABSTOL:
        raise GeneratorError(f"generator sweep at {temp:g} C reads a supply current of {least:.3g} A, less than a "
                             f"thousand times its abstol of {ABSTOL:g} A")
    meters = {}
    if any(name in plot for name in METER_VECTORS):
        try:
            meters = {name: np.asarray(plot[name].real, float) for name in METER_VECTORS}
        except Exception as error:
            raise GeneratorError(f"generator sweep at {temp:g} C: {error}") from None
    return Curves(temp, found["v(vdd)"], found["pbb_n1"], found["pbb_n2"], found["vpb"], found["nbb_n1"],
                  found["nbb_n2"], found["vnb"], -found["i(vdd)"],
                  *((meters["i(vpwr_meter)"], -meters["i(vbsp_meter)"], meters["i(vbsn_meter)"]) if meters else ()))


def first_rise(axis, values):
    """Lowest axis value at which values go from below zero to zero or above, or None."""
    for k in range(len(axis) - 1):
        if values[k] < 0 <= values[k + 1]:
            return float(axis[k] + (axis[k + 1] - axis[k]) * -values[k] / (values[k + 1] - values[k]))
    return None


def transition(vdd, node, falling=False):
    """Lowest supply at which the node crosses VDD/2 on its way up (falling: down), or None."""
    vdd, node = np.asarray(vdd, float), np.asarray(node, float)
    if vdd.size < 2 or vdd.shape != node.shape or not np.all(np.isfinite(node)) or np.any(vdd <= 0):
        raise GeneratorError("a transition needs a finite sweep of two or more positive supplies")
    share = node / vdd - 0.5
    return first_rise(vdd, -share if falling else share)


def applied(bias, vdd):
    return bias >= APPLIED_SHARE * vdd


# sizing sweeps

def reference_deck(temp, sizes=SIZES, candidates=REFERENCE_CANDIDATES):
    """A reference and second stage of each generator for each candidate reference multiplier mul_A."""
    pbb_sink = (f"sky130_fd_pr__{sizes.pbb_b2_model} w={sizes.pbb_b2_w:g} l={sizes.pbb_b2_l:g} "
                f"{deck.junctions(sizes.pbb_b2_w)} m={sizes.mul_n}")
    nbb_sink = (f"sky130_fd_pr__{sizes.nbb_b2_model} w={sizes.nbb_b2_w:g} l={sizes.nbb_b2_l:g} "
                f"{deck.junctions(sizes.nbb_b2_w)} m={sizes.mul_p}")
    a1 = f"w={sizes.a1_w:g} l={sizes.a1_l:g} {deck.junctions(sizes.a1_w)}"
    b1 = f"w={sizes.b1_w:g} l={sizes.b1_l:g} {deck.junctions(sizes.b1_w)}"
    lines, saves = [], []
    for k in candidates:
        lines += [f"xpa1_{k} pr{k} pr{k} vdd vdd sky130_fd_pr__pfet_01v8 {a1} m={k}",
                  f"xpb1_{k} 0 vdd pr{k} 0 sky130_fd_pr__pfet_01v8 {b1}",
                  f"xpa2_{k} ps{k} pr{k} vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 {deck.junctions(1.0)}",
                  f"xpb2_{k} ps{k} 0 0 0 {pbb_sink}",
                  f"xna1_{k} nr{k} nr{k} 0 0 sky130_fd_pr__nfet_01v8 {a1} m={k}",
                  f"xnb1_{k} vdd 0 nr{k} vdd sky130_fd_pr__nfet_01v8 {b1}",
                  f"xna2_{k} ns{k} nr{k} 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 {deck.junctions(0.65)}",
                  f"xnb2_{k} ns{k} vdd vdd vdd {nbb_sink}"]
        saves += [f"ps{k}", f"ns{k}"]
    start, stop, step = SWEEP
    return deck.make(f"generator reference {temp:g}C", "generator_dc.sp", temp, vectors=OUTPUTS + tuple(saves),
                     study="generator", generator=True, label=f"reference {temp:g}C", includes="",
                     generator_text=subckts(sizes), vdd=f"{start:g}", load="\n".join(lines),
                     saves=" ".join(saves), analysis=f"dc vdd {start:g} {stop:g} {step:g}", **_common())


def reference_transitions(plot, candidates=REFERENCE_CANDIDATES):
    vdd = np.asarray(plot["v(vdd)"].real, float)
    return ({k: transition(vdd, plot[f"ps{k}"].real) for k in candidates},
            {k: transition(vdd, plot[f"ns{k}"].real, falling=True) for k in candidates})


def nearest(found, target=TARGET_VDD):
    """The candidate whose transition lies nearest the target; a tie goes to the smaller candidate."""
    scored = [(abs(v - target), k) for k, v in found.items() if v is not None]
    if not scored:
        raise GeneratorError("no candidate crosses VDD/2 inside the sweep")
    return min(scored)[1]


def trip_deck(sizes=SIZES, candidates=TRIP_CANDIDATES, vdd=TARGET_VDD, temp=TARGET_TEMP):
    lines, saves = [], []
    for k in candidates:
        lines += [f"xtn{k} t{k} vin 0 0 sky130_fd_pr__nfet_01v8 w={sizes.inv_n_w:g} l={sizes.inv_n_l:g} "
                  f"{deck.junctions(sizes.inv_n_w)}",
                  f"xtp{k} t{k} vin vdd vdd sky130_fd_pr__pfet_01v8 w={sizes.inv_p_w:g} l={sizes.inv_p_l:g} "
                  f"{deck.junctions(sizes.inv_p_w)} m={k}"]
        saves.append(f"t{k}")
    lines.append("vin vin 0 0")
    return deck.make(f"generator trip {temp:g}C", "generator_dc.sp", temp, vectors=("v(vin)",) + tuple(saves),
                     study="generator", generator=True, label=f"trip {vdd:g}V {temp:g}C", includes="",
                     generator_text=subckts(sizes), vdd=f"{vdd:g}", load="\n".join(lines),
                     saves="v(vin) " + " ".join(saves),
                     analysis=f"dc vin 0 {vdd:g} {vdd / 450:g}", **_common())


def trip_points(plot, vdd=TARGET_VDD, candidates=TRIP_CANDIDATES):
    vin = np.asarray(plot["v(vin)"].real, float)
    return {k: first_rise(vin, 0.5 - np.asarray(plot[f"t{k}"].real, float) / vdd) for k in candidates}


# settling

@dataclass(frozen=True)
class Transient:
    """A supply ramp of 1 us to vdd: from 0 V with every node at 0 V, or a step from the operating point at start."""
    temp: float
    vdd: float
    start: float = 0.0

    @property
    def kind(self):
        if self.start == 0:
            return "power-up"
        return "step up" if self.vdd > self.start else "step down"


def settle_runs(temps=SETTLE_TEMPS, power_ups=SETTLE_POWER_UPS, steps=SETTLE_STEPS):
    return ([Transient(temp, vdd) for temp in temps for vdd in power_ups]
            + [Transient(temp, stop, start) for temp in temps for start, stop in steps])


def settle_deck(run, sizes=SIZES, load=None, stop=SETTLE_STOP_S):
    includes = f".include {load.cells}" if load else ""
    state = "loaded" if load else "unloaded"
    tag = (f"settle {run.vdd:g}V {run.temp:g}C {state}" if run.kind == "power-up"
           else f"settle {run.start:g}V to {run.vdd:g}V {run.temp:g}C {state}")
    step = stop / SETTLE_POINTS
    return deck.make(f"generator {tag}", "generator_dc.sp", run.temp, vectors=("time",) + OUTPUTS,
                     study="generator", generator=True, label=tag, includes=includes,
                     generator_text=subckts(sizes), vdd=f"pwl(0 {run.start:g} 1u {run.vdd:g})",
                     load=load.lines() if load else "", saves="",
                     analysis=f"tran {step:g} {stop:g} 0 {step:g}" + (" uic" if run.kind == "power-up" else ""),
                     **_common())


class Unsettled(GeneratorError):
    pass


def settle_time(t, v, final, band=SETTLE_BAND_V):
    """Time after which v stays within band of its final value; Unsettled when the end is still outside."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    if t.size < 2 or t.shape != v.shape or not np.all(np.isfinite(v)) or not np.all(np.isfinite(t)):
        raise GeneratorError("a settling waveform is empty, ragged or holds a non-finite value")
    if not band > 0:
        raise GeneratorError(f"a settling band of {band:g} V")
    outside = np.abs(v - final) > band
    if outside[-1]:
        raise Unsettled(f"not within {band * 1e3:g} mV of {final:.4g} V by {t[-1]:g} s, at {v[-1]:.4g} V")
    if not outside.any():
        return 0.0
    last = int(np.nonzero(outside)[0][-1])
    target = final + math.copysign(band, v[last] - final)
    a, b = v[last], v[last + 1]
    return float(t[last] + (t[last + 1] - t[last]) * (target - a) / (b - a)) if b != a else float(t[last + 1])


SETTLED_OUTPUTS = ("V_BSP", "V_BSN")


def settling(run, plot, curve, stop=SETTLE_STOP_S):
    """The settling of V_BSP and V_BSN in one transient against the loaded DC levels at its final supply."""
    try:
        t = np.asarray(plot["time"].real, float)
        vdd = np.asarray(plot["v(vdd)"].real, float)
        waves = {"V_BSP": vdd - np.asarray(plot["vpb"].real, float), "V_BSN": np.asarray(plot["vnb"].real, float)}
    except Exception as error:
        raise GeneratorError(f"settling {run.kind} to {run.vdd:g} V at {run.temp:g} C: {error}") from None
    if t.size < 2 or not t[-1] >= stop * (1 - 1e-9):
        raise GeneratorError(f"settling {run.kind} to {run.vdd:g} V at {run.temp:g} C ends at "
                             f"{t[-1] if t.size else 0:g} s, short of its {stop:g} s window")
    final = {"V_BSP": curve.at(run.vdd, "vbsp"), "V_BSN": curve.at(run.vdd, "vbsn")}
    times, last = {}, {}
    for name in SETTLED_OUTPUTS:
        last[name] = float(waves[name][-1])
        try:
            times[name] = settle_time(t, waves[name], final[name])
        except Unsettled:
            times[name] = None
    return Settling(run, final, times, last, float(t[-1]))


# one-point checks

NODES = ("pbb_n1", "pbb_n2", "vbsp", "nbb_n1", "nbb_n2", "vbsn")
# a sweep and a single operating point of the same circuit must agree this closely
POINT_V = 1e-3
POINT_SHARE = 0.01


def compare_point(sweep, single, vdd):
    """The sweep's value at vdd against a separate operating point there, node voltages and supply current."""
    for name in NODES:
        a, b = sweep.at(vdd, name), single.at_point(name)
        if abs(a - b) > POINT_V:
            raise GeneratorError(f"{name} at {vdd:g} V and {sweep.temp:g} C: the sweep gives {a:.4f} V, "
                                 f"an operating point {b:.4f} V")
    a, b = sweep.at(vdd, "supply"), single.at_point("supply")
    if abs(a - b) > POINT_SHARE * abs(b):
        raise GeneratorError(f"supply current at {vdd:g} V and {sweep.temp:g} C: the sweep gives {a:.4g} A, "
                             f"an operating point {b:.4g} A")


def gmin_change(base, smaller, vdd, share=GMIN_SHARE):
    change = {name: abs(smaller.at_point(name) - base.at_point(name)) for name in NODES}
    worst = max(change, key=change.get)
    if change[worst] > share * vdd:
        raise GeneratorError(f"gmin {GMIN / 10:g} moves {worst} by {change[worst] * 1e3:.2f} mV at {vdd:g} V, "
                             f"over {share:.0%} of VDD")
    return change


# level scan

def level_scan(runner, corner, reference, cell_names, inputs_at=None):
    """Cells whose DC outputs miss a rail by more than 10% at the corner, with the worst level of each."""
    levels, failures, _ = _scan(runner, corner, reference, cell_names, inputs_at)
    return levels, failures


def _scan(runner, corner, reference, cell_names, inputs_at=None):
    found, failures = {}, {}
    for label, where in (("reference", reference), ("corner", corner)):
        decks, meta = [], {}
        for cell in cell_names:
            if cell in failures:
                continue
            try:
                made, inputs, outputs = cells.states_deck(cell, where, inputs_at if label == "corner" else None)
            except cells.LEFT_OUT as error:
                failures[cell] = f"DC states at {where.name}: {error}"
                continue
            decks.append(made)
            meta[cell] = (made, inputs, outputs)
        plots = runner.read(decks, "generator", keep_going=True) if decks else {}
        for cell, (made, inputs, outputs) in meta.items():
            try:
                count = len(logic.vectors(inputs))
                found[(label, cell)] = cells.read_states(cell, where, cells._plots(plots[made.digest], count, made),
                                                         inputs, outputs)
            except cells.LEFT_OUT as error:
                failures[cell] = f"DC states at {where.name}: {error}"
    levels, kept = {}, {}
    for cell in cell_names:
        if cell in failures:
            continue
        try:
            function = found[("reference", cell)].logic()
        except cells.LEFT_OUT as error:
            failures[cell] = f"logic at {reference.name}: {error}"
            continue
        levels[cell] = found[("corner", cell)].failing_levels(function)
        kept[cell] = (found[("corner", cell)], function)
    return levels, failures, kept


def worst_levels(kept):
    """The lowest logic-1 and the highest logic-0 output over the cells that hold their levels."""
    low, high = None, None
    for cell, (states, function) in kept.items():
        for vector, values in states.levels.items():
            for index, output in enumerate(states.outputs):
                if function[vector][index]:
                    high = values[output] if high is None else min(high, values[output])
                else:
                    low = values[output] if low is None else max(low, values[output])
    if low is None or high is None:
        raise GeneratorError("no cell holds both levels, so no input level can be taken from the library")
    return low, high


# rounds of the scan with inputs at the library's own worst levels, and the change that ends them
LEVEL_ROUNDS = 5
LEVEL_SETTLE_V = 1e-3


def iterated_level_scan(runner, corner, reference, cell_names, rounds=LEVEL_ROUNDS):
    """The level scan driven first from the rails, then from the worst levels that the surviving cells output.

    A cell that fails in any round is left out with the level and the input levels of that round."""
    inputs_at = (0.0, corner.vdd)
    left_out, remaining = {}, list(cell_names)
    for _ in range(rounds):
        levels, failures, kept = _scan(runner, corner, reference, remaining, inputs_at)
        where = f" with inputs at {inputs_at[0] * 1e3:.1f} and {inputs_at[1] * 1e3:.1f} mV"
        for cell, failing in levels.items():
            if failing:
                left_out[cell] = level_text(failing) + where
                kept.pop(cell, None)
        left_out.update(failures)
        remaining = list(kept)
        if not remaining:
            return left_out, inputs_at
        found = worst_levels(kept)
        if max(abs(a - b) for a, b in zip(found, inputs_at)) <= LEVEL_SETTLE_V:
            return left_out, inputs_at
        inputs_at = found
    raise GeneratorError(f"{corner.name}: input levels still moved by more than {LEVEL_SETTLE_V * 1e3:g} mV "
                         f"after {rounds} rounds of the level scan")


def level_text(failing):
    return ", ".join(f"{output} holds {held:.1%} of its swing at "
                     f"{', '.join(f'{k}={v}' for k, v in when.items())}"
                     for output, (held, when) in failing.items())


@dataclass
class Point:
    corner: str
    vdd: float
    temp: float
    vbsp: float
    vbsn: float
    pbb: bool
    nbb: bool
    left_out: dict = field(default_factory=dict)     # cell -> reason
    inputs_at: tuple = None                          # the input levels at which the scan settled

    @property
    def vpb(self):
        return round(self.vdd - self.vbsp, 3)

    @property
    def vnb(self):
        return round(self.vbsn, 3)

    @property
    def biased(self):
        return self.pbb or self.nbb


def bias_point(curves, vdd):
    name = f"tt_{_temp_text(curves.temp)}C_{corners.liberty_name(vdd)}_fbb"
    vbsp, vbsn = curves.at(vdd, "vbsp"), curves.at(vdd, "vbsn")
    return Point(name, vdd, curves.temp, vbsp, vbsn, applied(vbsp, vdd), applied(vbsn, vdd))


def _temp_text(temp):
    return f"n{-temp:02.0f}" if temp < 0 else f"{temp:03.0f}"


# output stage sizing

def loaded_points(runner, sizes, load, temp, supplies):
    made = dc_deck(temp, sizes, load)
    curves = read_curves(runner.read([made], "generator")[made.digest][0], temp)
    return [bias_point(curves, vdd) for vdd in supplies]


def holds_levels(runner, points, reference, cell_names):
    """True when every cell keeps its levels at every biased point; the reasons otherwise."""
    misses = []
    for found in points:
        if not found.biased:
            continue
        corner = corners.parse(found.corner, vpb=found.vpb, vnb=found.vnb)
        left_out, _ = iterated_level_scan(runner, corner, reference, cell_names)
        misses += [f"{found.corner} {cell}: {reason}" for cell, reason in left_out.items()]
    return not misses, misses


def size_output_stage(runner, load, reference, sizes=SIZES, cell_names=LIBRARY_CELLS, temp=LEVEL_TEMP,
                      supplies=LIBRARY_SUPPLIES, largest=LARGEST_OUT, log=print):
    """Doubles each drive multiplier in turn while every library cell keeps its levels under the loaded bias."""
    trial = replace(sizes, pbb_mul_out=1, nbb_mul_out=1)
    passed, misses = holds_levels(runner, loaded_points(runner, trial, load, temp, supplies), reference, cell_names)
    if not passed:
        raise GeneratorError("the unit drive devices already break levels: " + "; ".join(misses))
    grew = True
    while grew:
        grew = False
        for name in ("pbb_mul_out", "nbb_mul_out"):
            if getattr(trial, name) * 2 > largest:
                continue
            wider = replace(trial, **{name: getattr(trial, name) * 2})
            points = loaded_points(runner, wider, load, temp, supplies)
            passed, misses = holds_levels(runner, points, reference, cell_names)
            log(f"{name} = {getattr(wider, name)}: " + ("levels hold" if passed else misses[0]))
            if passed:
                trial, grew = wider, True
    return trial


# study

@dataclass
class Settling:
    run: Transient
    final: dict          # output -> DC level at the final supply, V
    times: dict          # output -> seconds after which it stays within SETTLE_BAND_V, None where it never does
    last: dict           # output -> its value at the end of the window, V
    window: float

    @property
    def settled(self):
        return all(value is not None for value in self.times.values())


class Study:
    def __init__(self, runner, library, sizes=SIZES, temps=TEMPS, level_points=None, well_points=None,
                 cell_names=LIBRARY_CELLS, settle=None, build="build", log=print):
        self.runner = runner
        self.library = library
        self.sizes = sizes
        self.temps = tuple(temps)
        self.level_points = level_points
        self.well_points = well_points if well_points is not None else ((0.40, 25.0),)
        self.cell_names = tuple(cell_names)
        self.settle_runs = tuple(settle_runs() if settle is None else settle)
        self.build = Path(build)
        self.log = log
        self.reference = corners.parse("tt_025C_1v80_zbb")

    def check_sizes(self):
        reference, trip = reference_deck(TARGET_TEMP, self.sizes), trip_deck(self.sizes)
        plots = self.runner.read([reference, trip], "generator")
        pbb, nbb = reference_transitions(plots[reference.digest][0])
        trips = trip_points(plots[trip.digest][0])
        found = {"pbb_mul_a": nearest(pbb), "nbb_mul_a": nearest(nbb), "mul_trip": nearest(trips, TARGET_VDD / 2)}
        stale = [f"{k} is {getattr(self.sizes, k)}, the sweep places it at {v}" for k, v in found.items()
                 if getattr(self.sizes, k) != v]
        if stale:
            raise GeneratorError("generator sizes are out of date: " + "; ".join(stale))
        pbb_a, nbb_a = self.sizes.pbb_mul_a, self.sizes.nbb_mul_a
        return {"pbb_transition": pbb[pbb_a], "nbb_transition": nbb[nbb_a], "trip": trips[self.sizes.mul_trip],
                "neighbours": {"pbb_mul_a": [pbb.get(pbb_a - 1), pbb.get(pbb_a + 1)],
                               "nbb_mul_a": [nbb.get(nbb_a - 1), nbb.get(nbb_a + 1)]}}

    def sweeps(self, load):
        decks = {}
        for temp in self.temps:
            decks[("unloaded", temp)] = dc_deck(temp, self.sizes)
            decks[("loaded", temp)] = dc_deck(temp, self.sizes, load, metered=True)
        vdd, temp = GMIN_POINT
        one = (vdd, vdd, 0.01)
        decks[("gmin", temp)] = dc_deck(temp, self.sizes, load, gmin=GMIN / 10, sweep=one, label="gmin check")
        decks[("point loaded", temp)] = dc_deck(temp, self.sizes, load, sweep=one, label="point loaded")
        decks[("point unloaded", temp)] = dc_deck(temp, self.sizes, sweep=one, label="point unloaded")
        plots = self.runner.read(list(decks.values()), "generator")
        return {key: read_curves(plots[made.digest][0], key[1]) for key, made in decks.items()}

    def settle(self, load, curves):
        missing = sorted({run.temp for run in self.settle_runs} - set(self.temps))
        if missing:
            raise GeneratorError(f"settling at {missing} C, where the study has no loaded sweep")
        decks = {run: settle_deck(run, self.sizes, load) for run in self.settle_runs}
        plots = self.runner.read(list(decks.values()), "generator")
        return [settling(run, plots[made.digest][0], curves[("loaded", run.temp)]) for run, made in decks.items()]

    def levels(self, points):
        for found in points:
            if not found.biased:
                continue
            corner = corners.parse(found.corner, vpb=found.vpb, vnb=found.vnb)
            found.left_out, found.inputs_at = iterated_level_scan(self.runner, corner, self.reference,
                                                                  self.cell_names)

    def wells(self):
        found = {}
        for vdd, temp in self.well_points:
            corner = corners.parse(f"tt_{_temp_text(temp)}C_{corners.liberty_name(vdd)}_zbb")
            decks = {cell: wells.wells_deck(cell, corner) for cell in self.cell_names}
            plots = self.runner.read([d for d, _, _ in decks.values()], "generator")
            for cell, (made, inputs, outputs) in decks.items():
                count = 2 * len(logic.vectors(inputs))
                found[(vdd, temp, cell)] = wells.read_wells(cell, corner, cells._plots(plots[made.digest], count,
                                                                                        made), inputs, outputs)
        return found

    def run(self):
        sizing = self.check_sizes()
        load = adder_load(self.library, self.build / "generator" / "synth")
        self.log(f"generator load: {ADDER[1]} mapped onto {Path(self.library).name}, "
                 + ", ".join(f"{k.split('__')[-1]} {v}" for k, v in sorted(load.counts.items())))
        curves = self.sweeps(load)
        vdd, temp = GMIN_POINT
        for kind in ("loaded", "unloaded"):
            if temp in self.temps:
                compare_point(curves[(kind, temp)], curves[(f"point {kind}", temp)], vdd)
        change = gmin_change(curves[("point loaded", temp)], curves[("gmin", temp)], vdd)
        points = []
        level_points = self.level_points if self.level_points is not None else \
            [(vdd, temp) for temp in LIBRARY_TEMPS if temp in self.temps for vdd in LIBRARY_SUPPLIES]
        for vdd, temp in level_points:
            points.append(bias_point(curves[("loaded", temp)], vdd))
        self.levels(points)
        settling = self.settle(load, curves) if self.settle_runs else []
        well_curves = self.wells() if self.well_points else {}
        return Result(self.sizes, sizing, load, curves, change, points, settling, well_curves)


@dataclass
class Result:
    sizes: Sizes
    sizing: dict
    load: Load
    curves: dict
    gmin_change: dict
    points: list
    settling: list
    wells: dict

    def point(self, corner):
        for found in self.points:
            if found.corner == corner:
                return found
        raise GeneratorError(f"no generator point for {corner}")


MODEL_TEMPS = report.MODEL_TEMPERATURES


def check_temps(temps):
    low, high = MODEL_TEMPS
    outside = [t for t in temps if not low <= t <= high]
    if outside:
        raise GeneratorError(f"temperatures {outside} lie outside {low:g} to {high:g} C, where the kit's own "
                             f"corners use these models")


SIZE_ROWS = (
    ("M_A1", "pfet_01v8", "a1_w", "a1_l", "pbb_mul_a",
     "eq. 3: the same device as M_B1, mul_A times wider; mul_A places V_N2 = VDD/2 nearest 0.45 V at 25 C in a "
     "DC sweep of 128 candidates"),
    ("M_B1", "pfet_01v8, n-well at ground", "b1_w", "b1_l", None,
     "eq. 2: forward-biased by V_N1 to lower its threshold"),
    ("M_A2", "pfet_01v8_hvt", None, None, None, "eq. 9 and 10: the cells' own PMOS at 1/0.15 um"),
    ("M_B2", "pbb_b2_model", "pbb_b2_w", "pbb_b2_l", "mul_n",
     "eq. 9 and 10: one long device, so that process moves it little"),
    ("buffer 1 NMOS", "nfet_01v8", "inv_n_w", "inv_n_l", None, "eq. 4: long, so the PMOS sets the switching point"),
    ("buffer 1 PMOS", "pfet_01v8", "inv_p_w", "inv_p_l", "mul_trip",
     "eq. 4: the multiplier places the switching point nearest VDD/2 at 0.45 V and 25 C"),
    ("buffer 2", "buffer 1 repeated", None, None, "pbb_mul_out",
     "loaded levels: the largest power of two up to 64 at which every library cell keeps 90% levels at 25 C"),
    ("NBB M_A1", "nfet_01v8", "a1_w", "a1_l", "nbb_mul_a", "eq. 3, mirrored; mul_A places the NBB transition "
     "nearest 0.45 V at 25 C"),
    ("NBB M_B1", "nfet_01v8, p-well at VDD in a deep n-well", "b1_w", "b1_l", None, "eq. 2, mirrored"),
    ("NBB M_A2", "nfet_01v8", None, None, None, "eq. 12: the cells' own NMOS at 0.65/0.15 um"),
    ("NBB M_B2", "nbb_b2_model", "nbb_b2_w", "nbb_b2_l", "mul_p",
     "eq. 12: pfet_01v8 conducts no more than its own drain junction at VGS = 0 at any length from 0.35 um, so "
     "the sink is the kit's low-threshold PMOS"),
    ("NBB buffer 2", "buffer 1 repeated", None, None, "nbb_mul_out", "loaded levels, as the PBB buffer 2"),
)
FIXED = {"M_A2": (1.0, 0.15), "NBB M_A2": (0.65, 0.15)}


def size_table(sizes):
    rows = []
    for device, kind, width, length, mult, reason in SIZE_ROWS:
        w, l = FIXED.get(device, (None, None))
        w = getattr(sizes, width) if width else w
        l = getattr(sizes, length) if length else l
        kind = getattr(sizes, kind, kind)
        rows.append((device, kind, f"{w:g}/{l:g}" if w else "", str(getattr(sizes, mult)) if mult else "1", reason))
    return rows


def _table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(c) for c in row) + " |" for row in rows]
    return "\n".join(lines)


def _mv(value):
    return f"{value * 1e3:.1f}" if value is not None else "none"


def summary(result):
    """Figures of a run as plain data, for the JSON report and the tests."""
    transitions = {}
    for (kind, temp), curve in result.curves.items():
        if kind not in ("loaded", "unloaded"):
            continue
        transitions.setdefault(f"{temp:g}", {})[kind] = {
            "pbb_n2": transition(curve.vdd, curve.pbb_n2), "nbb_n2": transition(curve.vdd, curve.nbb_n2, True),
            "vbsp": transition(curve.vdd, curve.vbsp, True), "vbsn": transition(curve.vdd, curve.vbsn, True)}
    return {
        "sizes": asdict(result.sizes),
        "sizing": result.sizing,
        "load": result.load.counts,
        "transitions": transitions,
        "gmin_change_v": result.gmin_change,
        "points": [{"corner": p.corner, "vdd": p.vdd, "temp": p.temp, "vbsp": p.vbsp, "vbsn": p.vbsn,
                    "vpb": p.vpb, "vnb": p.vnb, "pbb": p.pbb, "nbb": p.nbb, "left_out": p.left_out,
                    "inputs_at": p.inputs_at}
                   for p in result.points],
        "settling": [{"temp": s.run.temp, "from_v": s.run.start, "to_v": s.run.vdd, "kind": s.run.kind,
                      "window_s": s.window, "final_v": s.final, "time_s": s.times, "last_v": s.last}
                     for s in result.settling],
    }


def write_curves(result, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for (kind, temp), curve in result.curves.items():
        if kind not in ("loaded", "unloaded"):
            continue
        with open(folder / f"curves_{kind}_{_temp_text(temp)}C.csv", "w", newline="") as handle:
            out = csv.writer(handle)
            out.writerow(["vdd", "pbb_vn1", "pbb_vn2", "vbsp", "nbb_vn1", "nbb_vn2", "vbsn", "supply_a"])
            for row in zip(curve.vdd, curve.pbb_n1, curve.pbb_n2, curve.vbsp, curve.nbb_n1, curve.nbb_n2,
                           curve.vbsn, curve.supply):
                out.writerow([f"{row[0]:.3f}"] + [f"{v:.6g}" for v in row[1:]])


def plot_svg(result, path):
    """V_BSP and V_BSN against VDD at every temperature, loaded and unloaded."""
    width, height, margin = 720, 420, 50
    x0, x1 = SWEEP[0], SWEEP[1]

    def x(v):
        return margin + (v - x0) / (x1 - x0) * (width - 2 * margin)

    def y(v):
        return height - margin - v / x1 * (height - 2 * margin)

    colours = ["#1f77b4", "#2ca02c", "#7f7f7f", "#ff7f0e", "#d62728"]
    parts = [f'<svg xmlns="http://www.w3.org/2000/svg" width="{width}" height="{height}">',
             f'<rect width="{width}" height="{height}" fill="white"/>',
             f'<line x1="{margin}" y1="{y(0)}" x2="{width - margin}" y2="{y(0)}" stroke="black"/>',
             f'<line x1="{margin}" y1="{y(0)}" x2="{margin}" y2="{margin}" stroke="black"/>',
             f'<text x="{width / 2}" y="{height - 10}" text-anchor="middle">VDD (V)</text>',
             f'<text x="12" y="{margin - 20}">V_BSP solid, V_BSN dashed; thin unloaded, thick loaded (V)</text>']
    for tick in np.arange(0.3, 0.81, 0.1):
        parts.append(f'<text x="{x(tick)}" y="{y(0) + 16}" text-anchor="middle">{tick:.1f}</text>')
        parts.append(f'<text x="{margin - 6}" y="{y(tick) + 4}" text-anchor="end">{tick:.1f}</text>')
    temps = sorted({temp for kind, temp in result.curves if kind == "loaded"})
    for index, temp in enumerate(temps):
        colour = colours[index % len(colours)]
        for kind, stroke in (("unloaded", 1), ("loaded", 2.5)):
            curve = result.curves.get((kind, temp))
            if curve is None:
                continue
            for values, dash in ((curve.vbsp, ""), (curve.vbsn, ' stroke-dasharray="6,4"')):
                points = " ".join(f"{x(a):.1f},{y(b):.1f}" for a, b in zip(curve.vdd, values))
                parts.append(f'<polyline fill="none" stroke="{colour}" stroke-width="{stroke}"{dash} '
                             f'points="{points}"/>')
        parts.append(f'<text x="{width - margin - 60}" y="{margin + 16 * index}" fill="{colour}">{temp:g} C</text>')
    parts.append("</svg>")
    Path(path).write_text("\n".join(parts) + "\n")


def report_text(result, command):
    data = summary(result)
    lines = ["# Generator", "",
             f"Made by `{command}`. The typical (tt) models of the kit were used at every temperature, and each "
             f"temperature lies between {MODEL_TEMPS[0]:g} C and {MODEL_TEMPS[1]:g} C, the range of the kit's own "
             f"hd Liberty corners. Every generator deck ran at gmin = {GMIN:g} S.", "",
             "## Sizes", "",
             _table(("device", "type", "W/L (um)", "multiplier", "fixed by"), size_table(result.sizes)), "",
             f"The sweep at 25 C places the PBB transition at {data['sizing']['pbb_transition']:.3f} V with "
             f"mul_A = {result.sizes.pbb_mul_a} and the NBB transition at {data['sizing']['nbb_transition']:.3f} V "
             f"with mul_A = {result.sizes.nbb_mul_a}. Buffer 1 switches at {data['sizing']['trip']:.3f} V of a "
             f"0.45 V supply. Every device carries the junction area and perimeter of its width with "
             f"{deck.DIFFUSION_UM:g} um of diffusion beyond the gate.", "",
             "## Transition supply", "",
             "The supply at which V_N2 crosses VDD/2 (PBB rising, NBB falling), and the supply at which each "
             "buffered output falls through VDD/2 of forward bias. 'none' means no crossing from 0.30 to 0.80 V.",
             ""]
    rows = []
    for temp, kinds in sorted(data["transitions"].items(), key=lambda item: float(item[0])):
        un, lo = kinds.get("unloaded", {}), kinds.get("loaded", {})
        rows.append((temp, _mv(un.get("pbb_n2")), _mv(un.get("nbb_n2")), _mv(un.get("vbsp")), _mv(un.get("vbsn")),
                     _mv(lo.get("vbsp")), _mv(lo.get("vbsn"))))
    lines += [_table(("temp (C)", "PBB V_N2 (mV)", "NBB V_N2 (mV)", "V_BSP unloaded", "V_BSN unloaded",
                      "V_BSP loaded", "V_BSN loaded"), rows), ""]
    lines += ["## Bias at the library supplies", "",
              f"Loaded by the wells of {ADDER[1]} ("
              + ", ".join(f"{k.split('__')[-1]} {v}" for k, v in sorted(result.load.counts.items()))
              + f"), its inputs held at a = 0x{REST['a']:02x}, b = 0x{REST['b']:02x}, carry_in = {REST['carry_in']}.",
              ""]
    rows = []
    for (kind, temp), curve in sorted(result.curves.items(), key=lambda item: (item[0][1], item[0][0])):
        if kind not in ("loaded", "unloaded"):
            continue
        for vdd in LIBRARY_SUPPLIES:
            macro = curve.at(vdd, "macro") if curve.macro is not None else None
            if kind == "unloaded":
                macro = curve.at(vdd, "supply")
            rows.append((f"{temp:g}", f"{vdd:.2f}", kind, f"{curve.at(vdd, 'pbb_n1'):.3f}",
                         f"{curve.at(vdd, 'pbb_n2'):.3f}", f"{curve.at(vdd, 'vbsp'):.3f}",
                         f"{curve.at(vdd, 'nbb_n1'):.3f}", f"{curve.at(vdd, 'nbb_n2'):.3f}",
                         f"{curve.at(vdd, 'vbsn'):.3f}", f"{curve.at(vdd, 'supply') * 1e9:.3g}",
                         f"{macro * 1e9:.3g}" if macro is not None else "not metered"))
    lines += [_table(("temp (C)", "VDD (V)", "load", "PBB V_N1", "PBB V_N2", "V_BSP", "NBB V_N1", "NBB V_N2",
                      "V_BSN", "I_VDD (nA)", "macro I_VPWR (nA)"), rows), ""]
    lines += ["I_VDD of a loaded row includes the adder's own supply current. The macro's own current into VPWR is "
              "metered apart in the loaded sweep, and in the unloaded one it is the whole supply current.", ""]
    if ("loaded", LEVEL_TEMP) in result.curves and ("unloaded", LEVEL_TEMP) in result.curves:
        loaded, unloaded = result.curves[("loaded", LEVEL_TEMP)], result.curves[("unloaded", LEVEL_TEMP)]
        costs = [f"{unloaded.at(v, 'vbsp') - loaded.at(v, 'vbsp'):.3f} V of V_BSP and "
                 f"{unloaded.at(v, 'vbsn') - loaded.at(v, 'vbsn'):.3f} V of V_BSN at {v:.2f} V"
                 for v in LIBRARY_SUPPLIES if applied(unloaded.at(v, "vbsp"), v) or applied(unloaded.at(v, "vbsn"), v)]
        lines += [f"Buffer 2 ({result.sizes.pbb_mul_out} and {result.sizes.nbb_mul_out} copies of buffer 1) is sized "
                  f"so that every library cell keeps its levels at {LEVEL_TEMP:g} C. Against the unloaded outputs "
                  f"the load then costs " + ", and ".join(costs) + ".", ""]
    lines += ["## Libraries and levels", ""]
    rows = []
    for found in result.points:
        state = "fbb" if found.biased else "withdrawn, equals zbb"
        settled = (f"{found.inputs_at[0] * 1e3:.1f} / {found.inputs_at[1] * 1e3:.1f}"
                   if found.inputs_at else "not scanned")
        rows.append((found.corner, f"{found.vpb:.3f}", f"{found.vnb:.3f}", state, settled,
                     "; ".join(f"{cell} ({reason})" for cell, reason in sorted(found.left_out.items())) or "none"))
    lines += ["Each biased point is scanned with the inputs at the rails and then at the lowest logic-1 and the "
              "highest logic-0 output of the cells that hold their levels, until those move by at most "
              f"{LEVEL_SETTLE_V * 1e3:g} mV.", "",
              _table(("corner", "VPB (V)", "VNB (V)", "state", "input levels at the end (mV)",
                      "cells left out by the level scan"), rows), ""]
    gmin_vdd, gmin_temp = GMIN_POINT
    worst = max(data["gmin_change_v"].items(), key=lambda item: item[1])
    lines += [f"A tenfold smaller gmin ({GMIN / 10:g} S) moves no output by more than {worst[1] * 1e3:.3f} mV "
              f"({worst[0]}) at {gmin_vdd:.2f} V and {gmin_temp:g} C, loaded.", ""]
    if result.settling:
        lines += settling_section(result.settling)
    if result.wells:
        lines += ["## Well currents", "",
                  "Mean over input vectors of the current out of VPB and into VNB of each cell, each well "
                  "forward-biased alone by the given voltage.", ""]
        rows = []
        for (vdd, temp, cell), found in sorted(result.wells.items()):
            biases = [b for b in (0.1, 0.2, 0.3, 0.4) if b <= vdd + 1e-9]
            rows.append((cell, f"{vdd:.2f}", f"{temp:g}")
                        + tuple(f"{found.mean_pb(b) * 1e9:.3g} / {found.mean_nb(b) * 1e9:.3g}" for b in biases))
        lines += [_table(("cell", "VDD (V)", "temp (C)", "0.1 V (nA)", "0.2 V (nA)", "0.3 V (nA)", "0.4 V (nA)"),
                         rows), ""]
    return "\n".join(lines)


def settling_section(found):
    """The settling table; a run still outside its band at the end of its window is listed with its last value."""
    lines = ["## Settling", "",
             f"Each transient ramps the supply in 1 us, from 0 V with every node at 0 V (power-up) or from the "
             f"operating point at its first supply (step), with the adder's wells on the outputs, and runs for "
             f"{found[0].window:g} s. An output has settled at the time after which it stays within "
             f"{SETTLE_BAND_V * 1e3:g} mV of its loaded DC level at the final supply.", ""]
    rows = []
    for s in found:
        cells = []
        for name in SETTLED_OUTPUTS:
            time = s.times[name]
            cells += [f"{s.final[name]:.3f}", f"{time:.3g}" if time is not None else "not settled"]
        rows.append((s.run.kind, f"{s.run.start:.2f}", f"{s.run.vdd:.2f}", f"{s.run.temp:g}", *cells))
    lines += [_table(("run", "from (V)", "to (V)", "temp (C)", "V_BSP final (V)", "V_BSP (s)", "V_BSN final (V)",
                      "V_BSN (s)"), rows), ""]
    late = [(s, name) for s in found for name in SETTLED_OUTPUTS if s.times[name] is None]
    if late:
        lines += ["Not settled within the window:", ""]
        lines += [f"- {name}, {s.run.kind} from {s.run.start:.2f} V to {s.run.vdd:.2f} V at {s.run.temp:g} C: "
                  f"{s.last[name]:.4f} V at {s.window:g} s against {s.final[name]:.4f} V" for s, name in late]
        lines.append("")
    timed = [(s.times[name], name, s) for s in found for name in SETTLED_OUTPUTS if s.times[name] is not None]
    if timed:
        worst = max(timed, key=lambda item: item[0])
        lines += [f"The slowest output that settled is {worst[1]} after the {worst[2].run.kind} from "
                  f"{worst[2].run.start:.2f} V to {worst[2].run.vdd:.2f} V at {worst[2].run.temp:g} C, "
                  f"{worst[0]:.3g} s.", ""]
    return lines


def write(result, build, command, sections=()):
    folder = Path(build) / "generator"
    write_curves(result, folder)
    plot_svg(result, folder / "bias.svg")
    report = Path(build) / "report"
    report.mkdir(parents=True, exist_ok=True)
    (report / "generator.json").write_text(json.dumps(summary(result), indent=1) + "\n")
    (report / "generator.md").write_text(report_text(result, command) + "".join("\n" + text for text in sections))
    return report / "generator.md"


# macro netlist and its signoff bench

MACRO = "ridge_fbb_gen"
BENCH_FIGURES = (("pbb_vn1", "v(xdut.pbb_n1)"), ("pbb_vn2", "v(xdut.pbb_n2)"), ("vbsp", "vbsp"),
                 ("nbb_vn1", "v(xdut.nbb_n1)"), ("nbb_vn2", "v(xdut.nbb_n2)"), ("vbsn", "vbsn"))


def macro_netlist(sizes=SIZES):
    return "\n".join([
        f"* {MACRO}: the PBB and NBB generators as one macro, written by ridge-bias from decks/generator.sp",
        subckts(sizes),
        f".subckt {MACRO} VPWR VGND VBSP VBSN",
        "xpbb VPWR VGND pbb_n1 pbb_n2 VBSP ridge_fbb_pbb",
        "xnbb VPWR VGND nbb_n1 nbb_n2 VBSN ridge_fbb_nbb",
        f".ends {MACRO}", ""])


LOAD = "ridge_fbb_load"


def load_netlist(load):
    """The wells of the stated design as one subcircuit on VDD, VPB and VNB, for the loaded bench."""
    words = load.instance.replace("\n+", " ").split()
    if words[-5:-1] != ["vdd", "0", "vpb", "vnb"]:
        raise GeneratorError("the load's instance does not end in its supplies vdd, 0, vpb and vnb")
    instance = netlist._wrapped(words[:-3] + ["vpb_load", "vnb_load", words[-1]])
    return "\n".join([
        f"* {LOAD}: the wells of {ADDER[1]} as mapped for the generator study, written by ridge-bias",
        f".include {load.cells}",
        load.subckt.rstrip(),
        f".subckt {LOAD} vdd vpb_load vnb_load",
        instance.rstrip(),
        load.junction.replace("dwells vnb vpb ", "dwells vnb_load vpb_load ").rstrip(),
        f".ends {LOAD}", ""])


def bench_deck(header, netlist_path, vdd, load_path=None):
    load = [f".include {load_path}", f"xload vdd vbsp_node vbsn_node {LOAD}"] if load_path else []
    return "\n".join([
        f"* ridge-bias {MACRO} bench{' loaded' if load_path else ''}",
        f".include {header}",
        f".include {netlist_path}",
        f".option gmin={GMIN:g} abstol={ABSTOL:g}",
        f"vdd vdd 0 {vdd:g}",
        f"xdut vdd 0 vbsp_node vbsn_node {MACRO}",
        *load,
        ".control",
        "set filetype=binary",
        "op",
        "let vbsp = v(vdd) - v(vbsp_node)",
        "let vbsn = v(vbsn_node)",
        "write out.raw " + " ".join(vector for _, vector in BENCH_FIGURES),
        ".endc",
        ".end", ""])


def bench_figures(plot, vdd):
    """The bench's figures from its operating point; the shares are of VDD."""
    found = {}
    for name, vector in BENCH_FIGURES:
        values = plot[vector]
        if values.size != 1 or not np.isfinite(values[0].real):
            raise GeneratorError(f"bench vector {vector} is not one finite value")
        found[name] = float(values[0].real)
    found["vbsp_share"] = found["vbsp"] / vdd
    found["vbsn_share"] = found["vbsn"] / vdd
    found["vpb"] = vdd - found["vbsp"]
    found["vnb"] = found["vbsn"]
    return found


def run_bench(environ, load_path=None):
    """The signoff bench: one operating point of the macro at the corner that signoff sets, loaded or not."""
    import subprocess
    from . import raw
    try:
        folder = Path(environ["SIGNOFF_DIR"])
        header, netlist_path = environ["SIGNOFF_HEADER"], environ["SIGNOFF_NETLIST"]
        vdd = float(environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        raise GeneratorError(f"the bench needs SIGNOFF_DIR, _HEADER, _NETLIST and _VDD: {error}") from None
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    if load_path is not None and not Path(load_path).is_file():
        raise GeneratorError(f"the loaded bench needs {load_path}; run the generator study first")
    (folder / "bench.sp").write_text(bench_deck(header, netlist_path, vdd,
                                                Path(load_path).resolve() if load_path else None))
    (folder / "out.raw").unlink(missing_ok=True)
    done = subprocess.run(["ngspice", "-b", "bench.sp"], cwd=folder, capture_output=True, text=True,
                          stdin=subprocess.DEVNULL)
    (folder / "bench.log").write_text(done.stdout + done.stderr)
    bad = [line for line in (done.stdout + done.stderr).splitlines() if "error" in line.lower()]
    if done.returncode != 0 or bad:
        raise GeneratorError(f"ngspice failed on the bench ({folder / 'bench.log'}): "
                             + (bad[0] if bad else f"exit {done.returncode}"))
    return bench_figures(raw.read(folder / "out.raw")[0], vdd)
