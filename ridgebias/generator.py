import csv
import json
import math
from dataclasses import asdict, dataclass, field, replace
from pathlib import Path
from typing import ClassVar

import numpy as np

from . import cells, corners, deck, kit, kits, logic, mismatch_levels, netlist, raw, report, sinks, synth, wells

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
    kit: ClassVar[kits.Kit] = kits.SKY130
    template: ClassVar[str] = "generator.sp"
    # the short model names of the devices that the sizes do not name
    models: ClassVar[dict] = {"reference_p": "pfet_01v8", "reference_n": "nfet_01v8", "sense_p": "pfet_01v8_hvt",
                              "sense_n": "nfet_01v8", "buffer_n": "nfet_01v8", "buffer_p": "pfet_01v8"}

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
    # buffer 2 as `ridge-bias generator --size` placed it on the working tree that followed commit de42130, whose
    # NBB gate had eight NMOS and one PMOS; today's gate moves the loaded wells at the grid's points by 1 mV at most
    # (doc/generator.rst), and the search has not run again
    pbb_mul_out: int = 64
    nbb_mul_out: int = 64
    # copies of the NBB gate's PMOS for each of buffer 1's PMOS: against its one NMOS the gate then outweighs the
    # ratio of buffer 2 of the PBB eight times, so it switches above it on their common input
    gate_ratio: int = 8

    def values(self):
        found = {k: v if isinstance(v, str) else f"{v:g}" for k, v in asdict(self).items()}

        # buffer 2 is buffer 1 repeated, so it switches where buffer 1 does
        found["pbb_out_p"] = str(self.mul_trip * self.pbb_mul_out)
        found["nbb_out_p"] = str(self.mul_trip * self.nbb_mul_out)
        found["gate_p"] = str(self.gate_copies)

        # junction area and perimeter of each device group
        widths = {"a1": self.a1_w, "b1": self.b1_w, "a2p": FIXED["M_A2"][0], "a2n": FIXED["NBB M_A2"][0],
                  "pbb_b2": self.pbb_b2_w, "nbb_b2": self.nbb_b2_w, "inv_n": self.inv_n_w, "inv_p": self.inv_p_w}
        for group, w in widths.items():
            found[f"{group}_ad"] = f"{w * deck.DIFFUSION_UM:.6g}"
            found[f"{group}_pd"] = f"{2 * (w + deck.DIFFUSION_UM):.6g}"
        return found

    @property
    def sensing(self):
        return FIXED

    @property
    def gate_copies(self):
        return self.mul_trip * self.gate_ratio

    def transistor(self, name, nodes, model, w, l, m=None):
        """One device of the kit, from its short model name and its size in um."""
        words = [name, nodes, self.kit.device(model), f"w={self.kit.length(w):g}", f"l={self.kit.length(l):g}"]
        if self.kit.junctions == "drawn":
            words.append(deck.junctions(w))
        if m is not None:
            words.append(f"m={m}")
        return " ".join(words)


@dataclass(frozen=True)
class Sg13g2Sizes(Sizes):
    """The same generator from the SG13G2 kit's low-voltage devices, in um as sky130's; the decks take metres."""
    kit: ClassVar[kits.Kit] = kits.SG13G2
    template: ClassVar[str] = "generator_sg13g2.sp"
    models: ClassVar[dict] = {"reference_p": "sg13_lv_pmos", "reference_n": "sg13_lv_nmos",
                              "sense_p": "sg13_lv_pmos", "sense_n": "sg13_lv_nmos", "buffer_n": "sg13_lv_nmos",
                              "buffer_p": "sg13_lv_pmos"}

    # the sinks, mul_A, mul_trip and buffer 2 that `ridge-bias --jobs 2 generator --kit sg13g2 --size` placed on
    # the working tree that followed commit 215192f; the study fails when its searches place others, and the
    # sizes that this class does not name are sky130's
    a1_l: float = 0.13
    b1_l: float = 0.13
    pbb_mul_a: int = 15
    nbb_mul_a: int = 75
    pbb_b2_model: str = "sg13_lv_nmos"
    pbb_b2_l: float = 10.0
    nbb_b2_model: str = "sg13_lv_pmos"
    nbb_b2_w: float = 10.0
    nbb_b2_l: float = 3.0
    pbb_mul_out: int = 64
    nbb_mul_out: int = 64

    def values(self):
        found = {}
        for key, value in asdict(self).items():
            found[key] = f"{self.kit.length(value):g}" if key.endswith(("_w", "_l")) else str(value)
        for group, (w, l) in (("a2p", self.sensing["M_A2"]), ("a2n", self.sensing["NBB M_A2"])):
            found[f"{group}_w"], found[f"{group}_l"] = f"{self.kit.length(w):g}", f"{self.kit.length(l):g}"
        found["pbb_out_p"] = str(self.mul_trip * self.pbb_mul_out)
        found["nbb_out_p"] = str(self.mul_trip * self.nbb_mul_out)
        return found

    @property
    def sensing(self):
        return SG13G2_SENSING


SIZES = Sizes()
# the cells' own devices, those of sg13g2_inv_8 a finger
SG13G2_SENSING = {"M_A2": (1.12, 0.13), "NBB M_A2": (0.74, 0.13)}
SG13G2_SIZES = Sg13g2Sizes()
SIZE_SETS = {"sky130": SIZES, "sg13g2": SG13G2_SIZES}


def subckts(sizes=SIZES):
    return deck.render(deck.template(sizes.template), **sizes.values())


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


# The default chgtol of 1e-14 C lies above the femtocoulombs on N1 and N2, so the truncation error there goes
# unchecked, and the loaded SG13G2 power-up to 0.30 V at 75 C stopped on a timestep too small at pbb_n1; gear
# integration failed the same run at 25 C.
KIT_OPTIONS = {"sg13g2": "chgtol=1e-20"}


def _common(gmin=GMIN, metered=False, kit=kits.SKY130):
    options = f" {KIT_OPTIONS[kit.name]}" if kit.name in KIT_OPTIONS else ""
    return dict(model_lib=kit.model_lib(), section=kit.sections["typical"], gmin=f"{gmin:g}", abstol=f"{ABSTOL:g}",
                options=options, control="".join(line + "\n" for line in kit.control_lines()),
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
                     analysis=analysis or f"dc vdd {start:g} {stop:g} {step:g}", kit=sizes.kit,
                     **_common(gmin, metered, sizes.kit))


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
    device, models = sizes.transistor, sizes.models
    (a2p_w, a2p_l), (a2n_w, a2n_l) = sizes.sensing["M_A2"], sizes.sensing["NBB M_A2"]
    lines, saves = [], []
    for k in candidates:
        lines += [device(f"xpa1_{k}", f"pr{k} pr{k} vdd vdd", models["reference_p"], sizes.a1_w, sizes.a1_l, k),
                  device(f"xpb1_{k}", f"0 vdd pr{k} 0", models["reference_p"], sizes.b1_w, sizes.b1_l),
                  device(f"xpa2_{k}", f"ps{k} pr{k} vdd vdd", models["sense_p"], a2p_w, a2p_l),
                  device(f"xpb2_{k}", f"ps{k} 0 0 0", sizes.pbb_b2_model, sizes.pbb_b2_w, sizes.pbb_b2_l,
                         sizes.mul_n),
                  device(f"xna1_{k}", f"nr{k} nr{k} 0 0", models["reference_n"], sizes.a1_w, sizes.a1_l, k),
                  device(f"xnb1_{k}", f"vdd 0 nr{k} vdd", models["reference_n"], sizes.b1_w, sizes.b1_l),
                  device(f"xna2_{k}", f"ns{k} nr{k} 0 0", models["sense_n"], a2n_w, a2n_l),
                  device(f"xnb2_{k}", f"ns{k} vdd vdd vdd", sizes.nbb_b2_model, sizes.nbb_b2_w, sizes.nbb_b2_l,
                         sizes.mul_p)]
        saves += [f"ps{k}", f"ns{k}"]
    start, stop, step = SWEEP
    return deck.make(f"generator reference {temp:g}C", "generator_dc.sp", temp, vectors=OUTPUTS + tuple(saves),
                     study="generator", generator=True, label=f"reference {temp:g}C", includes="",
                     generator_text=subckts(sizes), vdd=f"{start:g}", load="\n".join(lines),
                     saves=" ".join(saves), analysis=f"dc vdd {start:g} {stop:g} {step:g}", kit=sizes.kit,
                     **_common(kit=sizes.kit))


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
    device, models = sizes.transistor, sizes.models
    lines, saves = [], []
    for k in candidates:
        lines += [device(f"xtn{k}", f"t{k} vin 0 0", models["buffer_n"], sizes.inv_n_w, sizes.inv_n_l),
                  device(f"xtp{k}", f"t{k} vin vdd vdd", models["buffer_p"], sizes.inv_p_w, sizes.inv_p_l, k)]
        saves.append(f"t{k}")
    lines.append("vin vin 0 0")
    return deck.make(f"generator trip {temp:g}C", "generator_dc.sp", temp, vectors=("v(vin)",) + tuple(saves),
                     study="generator", generator=True, label=f"trip {vdd:g}V {temp:g}C", includes="",
                     generator_text=subckts(sizes), vdd=f"{vdd:g}", load="\n".join(lines),
                     saves="v(vin) " + " ".join(saves),
                     analysis=f"dc vin 0 {vdd:g} {vdd / 450:g}", kit=sizes.kit, **_common(kit=sizes.kit))


def trip_points(plot, vdd=TARGET_VDD, candidates=TRIP_CANDIDATES):
    vin = np.asarray(plot["v(vin)"].real, float)
    return {k: first_rise(vin, 0.5 - np.asarray(plot[f"t{k}"].real, float) / vdd) for k in candidates}


GATE_TRIP_VDD = 0.30


def gate_trip_deck(sizes=SIZES, vdd=TARGET_VDD, temp=TARGET_TEMP):
    """From the sizes as the subcircuits draw them, side by side: buffer 1 (inv), the NBB's gated buffer 1 swept on
    its N2 with the gate's input at VDD, as while the PBB applies its bias (nand), buffer 2 of the PBB swept on its
    input, the PBB's buffer-1 output (out), and the gated buffer 1 swept on that same input with N2 at VDD (gate)."""
    device, models = sizes.transistor, sizes.models
    n, p = models["buffer_n"], models["buffer_p"]
    lines = [device("xtn", "inv vin 0 0", n, sizes.inv_n_w, sizes.inv_n_l),
             device("xtp", "inv vin vdd vdd", p, sizes.inv_p_w, sizes.inv_p_l, sizes.mul_trip)]
    for name, n2, on in (("nand", "vin", "vdd"), ("gate", "vdd", "vin")):
        lines += [device(f"x{name}n", f"{name} {n2} {name}_stack 0", n, sizes.inv_n_w, sizes.inv_n_l),
                  device(f"x{name}g", f"{name}_stack {on} 0 0", n, sizes.inv_n_w, sizes.inv_n_l),
                  device(f"x{name}p", f"{name} {n2} vdd vdd", p, sizes.inv_p_w, sizes.inv_p_l, sizes.mul_trip),
                  device(f"x{name}q", f"{name} {on} vdd vdd", p, sizes.inv_p_w, sizes.inv_p_l, sizes.gate_copies)]
    lines += [device("xon", "out vin 0 0", n, sizes.inv_n_w, sizes.inv_n_l, sizes.pbb_mul_out),
              device("xop", "out vin vdd vdd", p, sizes.inv_p_w, sizes.inv_p_l, sizes.mul_trip * sizes.pbb_mul_out),
              "vin vin 0 0"]
    saves = ("inv", "nand", "out", "gate")
    return deck.make(f"generator gate trip {vdd:g}V {temp:g}C", "generator_dc.sp", temp,
                     vectors=("v(vin)",) + saves, study="generator", generator=True,
                     label=f"gate trip {vdd:g}V {temp:g}C", includes="", generator_text=subckts(sizes),
                     vdd=f"{vdd:g}", load="\n".join(lines), saves="v(vin) " + " ".join(saves),
                     analysis=f"dc vin 0 {vdd:g} {vdd / 450:g}", kit=sizes.kit, **_common(kit=sizes.kit))


def gate_trips(plot, vdd=TARGET_VDD):
    """The switching point of each stage of gate_trip_deck in V, or fails where one does not switch."""
    vin = np.asarray(plot["v(vin)"].real, float)
    found = {name: first_rise(vin, 0.5 - np.asarray(plot[name].real, float) / vdd)
             for name in ("inv", "nand", "out", "gate")}
    missing = [name for name, value in found.items() if value is None]
    if missing:
        raise GeneratorError(f"{', '.join(missing)} does not switch in the sweep to {vdd:g} V")
    return found


def check_gate_order(found, where):
    """The NBB's gate must switch on the PBB's buffer-1 output above the PBB's buffer 2, so that as that output falls
    the NBB withdraws first and as it rises the PBB applies first; fails otherwise."""
    if not found["gate"] > found["out"]:
        raise GeneratorError(f"at {where} the NBB's gate switches at {found['gate'] * 1e3:.1f} mV of the PBB's "
                             f"buffer-1 output, not above the PBB's buffer 2 at {found['out'] * 1e3:.1f} mV, so the "
                             f"NBB holds its bias where the PBB has withdrawn")


# sink search

GENERATORS = ("pbb", "nbb")
# the sink is one device at sky130's width and the longest of these lengths that places the transition with a
# reference multiplier; where none does, it takes the kit's widest finger
SINK_LENGTHS_UM = (10.0, 8.0, 6.0, 5.0, 4.0, 3.0, 2.5, 2.0, 1.5, 1.0)
SINK_TEMPS = (-15.0, 25.0, 75.0)


@dataclass(frozen=True)
class Sink:
    generator: str
    model: str
    w: float     # um
    l: float

    @property
    def label(self):
        return f"{self.model} {self.w:g}/{self.l:g}"


def sink_of(sizes, generator):
    return Sink(generator, *(getattr(sizes, f"{generator}_b2_{key}") for key in ("model", "w", "l")))


def with_sink(sizes, sink):
    return replace(sizes, **{f"{sink.generator}_b2_model": sink.model, f"{sink.generator}_b2_w": sink.w,
                             f"{sink.generator}_b2_l": sink.l})


def sink_candidates(sizes, generator, lengths=SINK_LENGTHS_UM):
    """Rounds of candidates: sky130's width first, then the kit's widest finger, each longest first."""
    if not sizes.kit.widths_um or not sizes.kit.lengths_um:
        raise GeneratorError(f"the {sizes.kit.name} kit holds no device sizes to search sinks in")
    model = getattr(sizes, f"{generator}_b2_model")
    most = sizes.kit.lengths_um[1]
    widths = dict.fromkeys((getattr(SIZES, f"{generator}_b2_w"), sizes.kit.widths_um[1]))
    return [[Sink(generator, model, w, l) for l in lengths if l <= most] for w in widths]


def junction_deck(temp, sinks, sizes, vds=TARGET_VDD / 2):
    """Each sink alone at VGS = 0 and |VDS| = vds, with its source and its bulk metered apart."""
    lines, saves = [], []
    for k, sink in enumerate(sinks):
        # the pbb sink pulls N2 to ground and the nbb sink to VDD, as the subcircuits wire them
        sign = 1 if sink.generator == "pbb" else -1
        lines += [f"vd{k} d{k} 0 {sign * vds:g}", f"vs{k} s{k} 0 0", f"vb{k} b{k} 0 0",
                  sizes.transistor(f"xsink{k}", f"d{k} 0 s{k} b{k}", sink.model, sink.w, sink.l)]
        saves += [f"i(vs{k})", f"i(vb{k})"]
    return deck.make(f"generator sinks {temp:g}C", "generator_sinks.sp", temp, vectors=tuple(saves),
                     study="generator", generator=True, label=f"{temp:g}C", devices="\n".join(lines),
                     saves=" ".join(saves), kit=sizes.kit, **_common(kit=sizes.kit))


def junction_ratios(plot, sinks, temp):
    """Channel over drain junction of each sink."""
    found = []
    for k, sink in enumerate(sinks):
        channel, junction = (abs(float(plot[name].real[0])) for name in (f"i(vs{k})", f"i(vb{k})"))
        least = min(channel, junction)
        if not least > 1000 * ABSTOL:
            raise GeneratorError(f"sink {sink.label} at {temp:g} C reads {least:.3g} A, less than a thousand times "
                                 f"its abstol of {ABSTOL:g} A")
        found.append(channel / junction)
    return found


@dataclass
class SinkSearch:
    rows: dict       # generator -> [(Sink, transitions by mul_A, channel over junction by temperature)]
    chosen: dict     # generator -> Sink

    @staticmethod
    def places(transitions, target=TARGET_VDD):
        found = [v for v in transitions.values() if v is not None]
        return bool(found) and min(found) <= target <= max(found)

    def data(self):
        rows = {}
        for name, entries in self.rows.items():
            rows[name] = []
            for sink, found, ratios in entries:
                crossed = [v for v in found.values() if v is not None]
                best = nearest(found) if crossed else None
                rows[name].append({"sink": sink.label, "w_um": sink.w, "l_um": sink.l,
                                   "lowest": min(crossed) if crossed else None,
                                   "highest": max(crossed) if crossed else None, "places": self.places(found),
                                   "mul_a": best, "transition": found[best] if best else None,
                                   "channel_over_junction": {f"{t:g}": r for t, r in ratios.items()}})
        return {"rows": rows, "chosen": {name: sink.label for name, sink in self.chosen.items()}}


def sink_search(study, sizes, lengths=SINK_LENGTHS_UM, temps=SINK_TEMPS, candidates=REFERENCE_CANDIDATES):
    """The first sink of each generator, in the rounds of sink_candidates, whose reference multipliers place
    the transition across TARGET_VDD at 25 C and whose channel outweighs its drain junction at every temperature.

    A deck holds a candidate of each generator side by side, since the two networks share no node."""
    rounds = {name: sink_candidates(sizes, name, lengths) for name in GENERATORS}
    rows, chosen = {name: [] for name in GENERATORS}, {}
    for number in range(max(len(found) for found in rounds.values())):
        trying = {name: rounds[name][number] for name in GENERATORS
                  if name not in chosen and number < len(rounds[name])}
        if not trying:
            break
        count = max(len(found) for found in trying.values())
        decks = []
        for index in range(count):
            trial = sizes
            for found in trying.values():
                if index < len(found):
                    trial = with_sink(trial, found[index])
            decks.append(reference_deck(TARGET_TEMP, trial, candidates))
        everyone = [sink for found in trying.values() for sink in found]
        junctions = {temp: junction_deck(temp, everyone, sizes) for temp in temps}
        plots = study.read({"sink search": decks, "sink junctions": list(junctions.values())})
        ratios = {temp: junction_ratios(plots[made.digest][0], everyone, temp) for temp, made in junctions.items()}
        for name, found in trying.items():
            for index, sink in enumerate(found):
                pbb, nbb = reference_transitions(plots[decks[index].digest][0], candidates)
                transitions = pbb if name == "pbb" else nbb
                where = everyone.index(sink)
                by_temp = {temp: ratios[temp][where] for temp in temps}
                rows[name].append((sink, transitions, by_temp))
                if name not in chosen and SinkSearch.places(transitions) and all(r > 1 for r in by_temp.values()):
                    chosen[name] = sink
    missing = [name for name in GENERATORS if name not in chosen]
    if missing:
        raise GeneratorError(f"no sink candidate places the {', '.join(missing)} transition at {TARGET_VDD:g} V")
    return SinkSearch(rows, chosen)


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
                     kit=sizes.kit, **_common(kit=sizes.kit))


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

def loaded_points(runner, sizes, load, temps, supplies):
    decks = {temp: dc_deck(temp, sizes, load) for temp in temps}
    plots = runner.read(list(decks.values()), "generator")
    return [bias_point(read_curves(plots[made.digest][0], temp), vdd) for temp, made in decks.items()
            for vdd in supplies]


def mismatch_points(points, suffix=""):
    """The biased points among points, as the mismatch row takes them, each name with the suffix."""
    return [mismatch_levels.Point(p.corner + suffix, p.vdd, p.temp, p.vpb, p.vnb) for p in points if p.biased]


def row_points(curves, temps, supplies=LIBRARY_SUPPLIES):
    """The biased points of the levels row: the loaded macro's wells, then the unloaded macro's, at each
    temperature and supply."""
    found = []
    for kind, suffix in (("loaded", ""), ("unloaded", mismatch_levels.UNLOADED)):
        found += mismatch_points([bias_point(curves[(kind, temp)], vdd) for temp in temps for vdd in supplies],
                                 suffix)
    return found


def holds_levels(runner, points, reference, cell_names):
    """True when every cell keeps its levels at every biased point, and no sample of the search's seeds of the kit's
    mismatch computes wrong under the bias where it computes right at the rails; the reasons otherwise."""
    misses = []
    for found in points:
        if not found.biased:
            continue
        corner = corners.parse(found.corner, vpb=found.vpb, vnb=found.vnb)
        left_out, _ = iterated_level_scan(runner, corner, reference, cell_names)
        misses += [f"{found.corner} {cell}: {reason}" for cell, reason in left_out.items()]
    biased = mismatch_points(points)
    if biased:
        misses += mismatch_levels.misses(mismatch_levels.run_points(runner, biased, cell_names))
    return not misses, misses


def size_output_stage(runner, load, reference, sizes=SIZES, cell_names=LIBRARY_CELLS, temps=TEMPS,
                      supplies=LIBRARY_SUPPLIES, largest=LARGEST_OUT, log=print):
    """Doubles each drive multiplier in turn while every library cell keeps its levels under the loaded bias, and
    keeps its logic in every sample of the search's seeds of the kit's mismatch (seeds 1 to 20, none of which the
    levels row runs), at every biased supply and temperature of the sweep."""
    def holds(trial):
        return holds_levels(runner, loaded_points(runner, trial, load, temps, supplies), reference, cell_names)

    return grow_output_stage(holds, sizes, largest, log)[0]


def grow_output_stage(holds, sizes, largest=LARGEST_OUT, log=print):
    """From one copy of buffer 1, doubles the PBB and then the NBB multiplier in turn while holds(trial) finds
    every level kept, up to largest; a multiplier that fails is tried again after the other one grows.

    holds returns whether the trial keeps every level and the misses. Returns the sizes and each trial as
    (multiplier, copies, misses)."""
    trial = replace(sizes, pbb_mul_out=1, nbb_mul_out=1)
    passed, misses = holds(trial)
    trials = [("unit", 1, list(misses))]
    if not passed:
        raise GeneratorError("the unit drive devices already break levels: " + "; ".join(misses))
    grew = True
    while grew:
        grew = False
        for name in ("pbb_mul_out", "nbb_mul_out"):
            if getattr(trial, name) * 2 > largest:
                continue
            wider = replace(trial, **{name: getattr(trial, name) * 2})
            passed, misses = holds(wider)
            trials.append((name, getattr(wider, name), list(misses)))
            log(f"{name} = {getattr(wider, name)}: " + ("levels hold" if passed else misses[0]))
            if passed:
                trial, grew = wider, True
    return trial, trials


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
                 cell_names=LIBRARY_CELLS, settle=None, build="build", log=print, mismatch=True):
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
        self.mismatch = mismatch

    def check_sizes(self):
        reference, trip = reference_deck(TARGET_TEMP, self.sizes), trip_deck(self.sizes)
        gates = {(vdd, temp): gate_trip_deck(self.sizes, vdd, temp) for vdd in (GATE_TRIP_VDD, TARGET_VDD)
                 for temp in self.temps}
        plots = self.read({"reference search": [reference], "trip search": [trip, *gates.values()]})
        pbb, nbb = reference_transitions(plots[reference.digest][0])
        trips = trip_points(plots[trip.digest][0])
        gate_order = {}
        for (vdd, temp), made in gates.items():
            found = gate_trips(plots[made.digest][0], vdd)
            check_gate_order(found, f"{vdd:g} V and {temp:g} C")
            gate_order[f"{vdd:g} V {temp:g} C"] = found
        gated = gate_order[f"{TARGET_VDD:g} V {TARGET_TEMP:g} C"]
        found = {"pbb_mul_a": nearest(pbb), "nbb_mul_a": nearest(nbb), "mul_trip": nearest(trips, TARGET_VDD / 2)}
        stale = [f"{k} is {getattr(self.sizes, k)}, the sweep places it at {v}" for k, v in found.items()
                 if getattr(self.sizes, k) != v]
        if stale:
            raise GeneratorError("generator sizes are out of date: " + "; ".join(stale))
        pbb_a, nbb_a = self.sizes.pbb_mul_a, self.sizes.nbb_mul_a
        return {"pbb_transition": pbb[pbb_a], "nbb_transition": nbb[nbb_a], "trip": trips[self.sizes.mul_trip],
                "gate_trip": gated["nand"], "gate_order": gate_order, "neighbours": {"pbb_mul_a": [pbb.get(pbb_a - 1), pbb.get(pbb_a + 1)],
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

    def read(self, groups):
        """Plots by digest of the decks of every kind in groups, run side by side."""
        return self.runner.read([made for decks in groups.values() for made in decks], "generator")

    def settle(self, load, curves, kind="loaded"):
        missing = sorted({run.temp for run in self.settle_runs} - set(self.temps))
        if missing:
            raise GeneratorError(f"settling at {missing} C, where the study has no {kind} sweep")
        decks = {run: settle_deck(run, self.sizes, load) for run in self.settle_runs}
        plots = self.read({f"{run_kinds(self.settle_runs)} transient": list(decks.values())})
        return [settling(run, plots[made.digest][0], curves[(kind, run.temp)]) for run, made in decks.items()]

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
        rows = None
        if self.mismatch:
            rows = mismatch_levels.run_points(self.runner, row_points(curves, self.temps), self.cell_names,
                                              samples=mismatch_levels.ROW_SAMPLES, first=mismatch_levels.ROW_FIRST)
        settling = self.settle(load, curves) if self.settle_runs else []
        well_curves = self.wells() if self.well_points else {}
        return Result(self.sizes, sizing, load, curves, change, points, settling, well_curves, rows=rows)


SEARCHED = tuple(f"{name}_b2_{key}" for name in GENERATORS for key in ("model", "w", "l")) + (
    "pbb_mul_a", "nbb_mul_a", "mul_trip")


def run_kinds(runs):
    return " and ".join(dict.fromkeys(run.kind for run in runs))


SHUNT_S = 1e-12
SHUNT_TEMP = -15.0
SHUNTED_NODES = ("pbb_n1", "pbb_n2", "nbb_n1", "nbb_n2")
SG13G2_SETTLING = tuple(settle_runs(power_ups=(0.30,), steps=()))


def shunts(conductance=SHUNT_S, nodes=SHUNTED_NODES):
    return "".join(f"rshunt_{node} {node} 0 {1 / conductance:g}\n" for node in nodes)


def shunt_change(base, shunted, vdd, share=GMIN_SHARE):
    """The move of every node at vdd when N1 and N2 are shunted to ground, and whether each stays within the
    share of VDD that the smaller gmin is held to."""
    change = {name: abs(shunted.at(vdd, name) - base.at(vdd, name)) for name in NODES}
    worst = max(change, key=change.get)
    if not np.array_equal(base.vdd, shunted.vdd):
        raise GeneratorError("the shunted sweep runs over other supplies than its base")
    largest = {}
    for name in NODES:
        moved = np.abs(np.asarray(getattr(shunted, name)) - np.asarray(getattr(base, name)))
        where = int(np.argmax(moved))
        largest[name] = {"change_v": float(moved[where]), "vdd": float(base.vdd[where])}
    return {"vdd": vdd, "temp": base.temp, "change_v": change, "worst": worst, "limit_v": share * vdd,
            "passed": change[worst] <= share * vdd, "largest": largest,
            "transitions": {"base": transitions_of(base), "shunted": transitions_of(shunted)}}


def failed_checks(result):
    return [f"a {SHUNT_S:g} S shunt on N1 and N2 moves {found['worst']} of the {kind} generator by "
            f"{found['change_v'][found['worst']] * 1e3:.2f} mV at {found['vdd']:g} V and {found['temp']:g} C, over "
            f"{found['limit_v'] * 1e3:g} mV" for kind, found in (result.shunt or {}).items() if not found["passed"]]


def transitions_of(curve):
    return {"pbb_n2": transition(curve.vdd, curve.pbb_n2), "nbb_n2": transition(curve.vdd, curve.nbb_n2, True),
            "vbsp": transition(curve.vdd, curve.vbsp, True), "vbsn": transition(curve.vdd, curve.vbsn, True)}


FULL_BIAS_REASON = ("every cell keeps its levels with its wells at full forward bias (VPB = 0, VNB = VDD) at "
                    "{temp:g} C at every library supply, and a loaded output lies between the rails, so buffer 2 "
                    "takes the {largest} copies of its area limit, the most that the doubling rule tries, without "
                    "its trials")


class KitStudy(Study):
    """The generator of a kit other than sky130, SG13G2 by default: its sizes and their searches, sweeps unloaded
    and loaded by the kit's cells, the shunt check, settling, the level scan of the kit's cells under the loaded
    bias and the output stage that it sizes, and the sink rules.

    scan(vdd, temp, vpb, vnb) is the level scan of the kit's cells, returning their levels, their worst levels
    (worst()) and the cells left out (left_out). lean is CI's form: the sizes are checked by the reference and
    trip decks alone, and it runs no sink search, sink rules, level scan or operating point, and the shunt check
    loaded alone."""

    def __init__(self, runner, sizes=SG13G2_SIZES, load=None, temps=TEMPS, settle=None, build="build", log=print,
                 scan=None, lean=False):
        super().__init__(runner, None, sizes, temps, level_points=[], well_points=(), cell_names=(),
                         settle=SG13G2_SETTLING if settle is None else settle, build=build, log=log,
                         mismatch=False)
        self.load = load
        self.scan = scan
        self.lean = lean
        self.costs = {}

    def read(self, groups):
        """Plots by digest; each kind of deck is its own row of the runner's ledger, so that CI can cost it."""
        tagged = [replace(made, study=f"generator {self.sizes.kit.name} {kind}")
                  for kind, decks in groups.items() for made in decks]
        outcomes = self.runner.run(tagged)
        for kind, decks in groups.items():
            for made in decks:
                self.costs.setdefault(kind, {})[made.digest] = deck_cpu(outcomes[made.digest])
        return {digest: raw.read(outcome.raw) for digest, outcome in outcomes.items()}

    def place(self, trial):
        """The reference multipliers and the buffer 1 multiplier that the reference and trip decks place with
        trial's sinks, and their figures."""
        reference, trip = reference_deck(TARGET_TEMP, trial), trip_deck(trial)
        plots = self.read({"reference search": [reference], "trip search": [trip]})
        pbb, nbb = reference_transitions(plots[reference.digest][0])
        trips = trip_points(plots[trip.digest][0])
        found = replace(trial, pbb_mul_a=nearest(pbb), nbb_mul_a=nearest(nbb), mul_trip=nearest(trips, TARGET_VDD / 2))
        pbb_a, nbb_a = found.pbb_mul_a, found.nbb_mul_a
        return found, {"pbb_transition": pbb[pbb_a], "nbb_transition": nbb[nbb_a], "trip": trips[found.mul_trip],
                       "neighbours": {"pbb_mul_a": [pbb.get(pbb_a - 1), pbb.get(pbb_a + 1)],
                                      "nbb_mul_a": [nbb.get(nbb_a - 1), nbb.get(nbb_a + 1)],
                                      "mul_trip": [trips.get(found.mul_trip // 2), trips.get(found.mul_trip * 2)]}}

    def search(self):
        """The sizes that the sink, reference and trip searches place, and their figures."""
        sinks_found = sink_search(self, self.sizes)
        trial = self.sizes
        for sink in sinks_found.chosen.values():
            trial = with_sink(trial, sink)
        found, sizing = self.place(trial)
        sizing["sinks"] = sinks_found.data()
        return found, sizing

    def check_sizes(self):
        found, sizing = self.place(self.sizes) if self.lean else self.search()
        checked = ("pbb_mul_a", "nbb_mul_a", "mul_trip") if self.lean else SEARCHED
        stale = [f"{k} is {getattr(self.sizes, k)}, the search places it at {getattr(found, k)}" for k in checked
                 if getattr(self.sizes, k) != getattr(found, k)]
        if stale:
            raise GeneratorError("generator sizes are out of date: " + "; ".join(stale))
        return sizing

    def sweeps(self, load):
        decks, kinds = {}, {}
        for temp in self.temps:
            decks[("unloaded", temp)], kinds[("unloaded", temp)] = dc_deck(temp, self.sizes), "dc sweep unloaded"
            if load:
                decks[("loaded", temp)] = dc_deck(temp, self.sizes, load, metered=True)
                kinds[("loaded", temp)] = "dc sweep loaded"
        vdd, temp = GMIN_POINT
        one = (vdd, vdd, 0.01)
        for kind in self.checked_kinds(load):
            chosen = load if kind == "loaded" else None
            if temp in self.temps and not self.lean:
                decks[(f"point {kind}", temp)] = dc_deck(temp, self.sizes, chosen, sweep=one,
                                                         label=f"point {kind}")
                kinds[(f"point {kind}", temp)] = "operating point"
            decks[(f"shunt {kind}", SHUNT_TEMP)] = dc_deck(SHUNT_TEMP, self.sizes, chosen, extra=shunts(),
                                                           label=f"shunt check {kind}")
            kinds[(f"shunt {kind}", SHUNT_TEMP)] = "shunt check"
        groups = {}
        for key, kind in kinds.items():
            groups.setdefault(kind, []).append(decks[key])
        plots = self.read(groups)
        return {key: read_curves(plots[made.digest][0], key[1]) for key, made in decks.items()}

    def checked_kinds(self, load):
        if self.lean:
            return ("loaded",)
        return ("loaded", "unloaded") if load else ("unloaded",)

    def scan_levels(self, curves):
        """The level scan at each library supply at LEVEL_TEMP where the loaded generator applies a bias, with its
        wells at the loaded VPB and VNB."""
        points, scans = [], {}
        for vdd in LIBRARY_SUPPLIES:
            found = bias_point(curves[("loaded", LEVEL_TEMP)], vdd)
            if found.biased:
                scans[found.corner] = self.scan(vdd, LEVEL_TEMP, found.vpb, found.vnb)
                found.left_out = dict(scans[found.corner].left_out)
            points.append(found)
        return points, scans

    def loaded_sweep(self, trial, temp=LEVEL_TEMP):
        made = dc_deck(temp, trial, self.load, metered=True)
        return read_curves(self.read({"output stage sweep": [made]})[made.digest][0], temp)

    def trial_holds(self, trial):
        """A loaded sweep of trial at LEVEL_TEMP and the level scan at each library supply that it biases."""
        curve, misses = self.loaded_sweep(trial), []
        for vdd in LIBRARY_SUPPLIES:
            found = bias_point(curve, vdd)
            if found.biased:
                left_out = self.scan(vdd, LEVEL_TEMP, found.vpb, found.vnb).left_out
                misses += [f"{found.corner} {cell}: {reason}" for cell, reason in sorted(left_out.items())]
        return not misses, misses

    def output_stage(self):
        """Buffer 2 by sky130's rule, the largest power of two up to LARGEST_OUT at which every cell keeps its
        levels under the loaded bias; where every cell keeps them at full forward bias at every library supply,
        that bound itself without the rule's trials. Returns the sizes and the figures."""
        full = {vdd: self.scan(vdd, LEVEL_TEMP, 0.0, vdd) for vdd in LIBRARY_SUPPLIES}
        trials = []
        if not any(found.left_out for found in full.values()):
            method = "full forward bias"
            chosen = replace(self.sizes, pbb_mul_out=LARGEST_OUT, nbb_mul_out=LARGEST_OUT)
        else:
            method = "doubling"
            chosen, trials = grow_output_stage(self.trial_holds, self.sizes, log=self.log)
        return chosen, {"method": method, "temp": LEVEL_TEMP, "largest": LARGEST_OUT,
                "pbb_mul_out": chosen.pbb_mul_out, "nbb_mul_out": chosen.nbb_mul_out,
                "full_bias": {f"{vdd:.2f}": scan_data(found) for vdd, found in full.items()},
                "trials": [{"multiplier": name, "copies": copies, "misses": misses} for name, copies, misses in trials]}

    def sink_rules(self):
        """The sink rules over the kit's candidates and the generator's own sinks."""
        if self.sizes.kit is not sinks.KIT:
            raise GeneratorError(f"the sink rules are written for {sinks.KIT.name}, not {self.sizes.kit.name}")
        used = {name: sinks.Device(*(getattr(self.sizes, f"{name}_b2_{key}") for key in ("model", "w", "l")))
                for name in GENERATORS}
        slots = sinks.layout(sinks=sinks.with_sinks({name: (device,) for name, device in used.items()}))
        return sinks.run(self.runner, slots=slots), used

    def run(self):
        check_temps(self.temps, self.sizes.kit)
        if SHUNT_TEMP not in self.temps:
            raise GeneratorError(f"the shunt check runs at {SHUNT_TEMP:g} C, where the study has no sweep")
        if self.lean and not self.load:
            raise GeneratorError("the lean form checks the loaded generator, and no load was given")
        if not self.lean and (self.scan is None or not self.load or LEVEL_TEMP not in self.temps):
            raise GeneratorError(f"the full study scans the levels of a load's cells at {LEVEL_TEMP:g} C, and needs "
                                 f"the load, the scan and that temperature")
        sizing = self.check_sizes()
        load = self.load
        if load:
            self.log("generator load: " + ", ".join(f"{k} {v}" for k, v in sorted(load.counts.items())))
        curves = self.sweeps(load)
        vdd, temp = GMIN_POINT
        if temp in self.temps and not self.lean:
            for kind in ("loaded", "unloaded") if load else ("unloaded",):
                compare_point(curves[(kind, temp)], curves[(f"point {kind}", temp)], vdd)

        # a shunt that moves a node past its limit is a figure of the report and of signoff, not a stop
        shunt = {kind: shunt_change(curves[(kind, SHUNT_TEMP)], curves[(f"shunt {kind}", SHUNT_TEMP)], vdd)
                 for kind in self.checked_kinds(load)}

        points, scans, stage, rules = [], {}, None, None
        if not self.lean:
            points, scans = self.scan_levels(curves)
            placed, stage = self.output_stage()
            stale = [f"{k} is {getattr(self.sizes, k)}, the level scan places it at {getattr(placed, k)}"
                     for k in ("pbb_mul_out", "nbb_mul_out") if getattr(self.sizes, k) != getattr(placed, k)]
            if stale:
                raise GeneratorError("generator sizes are out of date: " + "; ".join(stale))
        kind = "loaded" if load else "unloaded"
        found = self.settle(load, curves, kind) if self.settle_runs else []
        if not self.lean:
            rules = self.sink_rules()
        return Result(self.sizes, sizing, load, curves, {}, points, found, {}, shunt=shunt, costs=self.costs,
                      scans=scans, output_stage=stage, sink_rules=rules, lean=self.lean)


def scan_data(found):
    highest_zero, lowest_one = found.worst()
    return {"vdd": found.vdd, "temp": found.temp, "vpb": found.vpb, "vnb": found.vnb, "highest_zero_v": highest_zero,
            "lowest_one_v": lowest_one, "cells": len(found.levels), "left_out": dict(found.left_out)}


def deck_cpu(outcome):
    """CPU-seconds of a deck's own run, also where this run read it from the cache."""
    path = Path(outcome.raw).parent / "cpu"
    try:
        return float(path.read_text())
    except (OSError, ValueError):
        raise GeneratorError(f"no CPU time beside {outcome.raw}") from None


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
    shunt: dict = None      # kind -> the shunt check, where the kit's models take no gmin
    costs: dict = None      # kind of deck -> digest -> CPU-seconds
    scans: dict = None      # corner -> the level scan of a kit's cells there
    output_stage: dict = None
    sink_rules: tuple = None     # the sink study and each generator's own sink
    lean: bool = False
    rows: dict = None       # mismatch_levels.Point -> the row of the cells' levels under mismatch there

    def point(self, corner):
        for found in self.points:
            if found.corner == corner:
                return found
        raise GeneratorError(f"no generator point for {corner}")


MODEL_TEMPS = report.MODEL_TEMPERATURES


def check_temps(temps, kit=kits.SKY130):
    low, high = kit.corner_temps or MODEL_TEMPS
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
     "loaded levels: doubled in turn with the NBB's up to 64 while every library cell keeps 90% levels and no sample "
     "of the search's 20 of the kit's mismatch (seeds 1 to 20) computes wrong under the bias, at every biased supply "
     "from -15 C to 75 C"),
    ("NBB M_A1", "nfet_01v8", "a1_w", "a1_l", "nbb_mul_a", "eq. 3, mirrored; mul_A places the NBB transition "
     "nearest 0.45 V at 25 C"),
    ("NBB M_B1", "nfet_01v8, p-well at VDD in a deep n-well", "b1_w", "b1_l", None, "eq. 2, mirrored"),
    ("NBB M_A2", "nfet_01v8", None, None, None, "eq. 12: the cells' own NMOS at 0.65/0.15 um"),
    ("NBB M_B2", "nbb_b2_model", "nbb_b2_w", "nbb_b2_l", "mul_p",
     "eq. 12: pfet_01v8 conducts no more than its own drain junction at VGS = 0 at any length from 0.35 um, so "
     "the sink is the kit's low-threshold PMOS"),
    ("NBB buffer 1 gate NMOS", "nfet_01v8", "inv_n_w", "inv_n_l", None,
     "in series with buffer 1's NMOS, its gate on the PBB's buffer-1 output, so that the NBB applies its bias only "
     "while the PBB applies its own"),
    ("NBB buffer 1 gate PMOS", "pfet_01v8", "inv_p_w", "inv_p_l", "gate_copies",
     "beside buffer 1's PMOS, its gate on the PBB's buffer-1 output: holds buffer 1's output high, and so the NBB's "
     "output low, while the PBB withdraws its bias; gate_ratio times buffer 1's PMOS, so that as the PBB's buffer-1 "
     "output falls the NBB withdraws before the PBB's buffer 2 does"),
    ("NBB buffer 2", "buffer 1 repeated", None, None, "nbb_mul_out", "loaded levels, as the PBB buffer 2"),
)
FIXED = {"M_A2": (1.0, 0.15), "NBB M_A2": (0.65, 0.15)}


SG13G2_SIZE_ROWS = (
    ("M_A1", "sg13_lv_pmos", "a1_w", "a1_l", "pbb_mul_a",
     "eq. 3: the same device as M_B1, mul_A times wider; mul_A places V_N2 = VDD/2 nearest 0.45 V at 25 C in a "
     "DC sweep of 128 candidates"),
    ("M_B1", "sg13_lv_pmos, n-well at ground", "b1_w", "b1_l", None,
     "eq. 2: forward-biased by V_N1 to lower its threshold"),
    ("M_A2", "sg13_lv_pmos", None, None, None, "eq. 9 and 10: the cells' own PMOS, a finger of sg13g2_inv_8"),
    ("M_B2", "pbb_b2_model", "pbb_b2_w", "pbb_b2_l", "mul_n", "eq. 9 and 10: one device, from the sink search"),
    ("buffer 1 NMOS", "sg13_lv_nmos", "inv_n_w", "inv_n_l", None,
     "eq. 4: long, so the PMOS sets the switching point"),
    ("buffer 1 PMOS", "sg13_lv_pmos", "inv_p_w", "inv_p_l", "mul_trip",
     "eq. 4: the multiplier places the switching point nearest VDD/2 at 0.45 V and 25 C"),
    ("buffer 2", "buffer 1 repeated", None, None, "pbb_mul_out",
     "loaded levels: the largest power of two up to 64 at which every scanned cell keeps 90% levels at 25 C"),
    ("NBB M_A1", "sg13_lv_nmos", "a1_w", "a1_l", "nbb_mul_a", "eq. 3, mirrored; mul_A places the NBB transition "
     "nearest 0.45 V at 25 C"),
    ("NBB M_B1", "sg13_lv_nmos, isolated p-well at VDD", "b1_w", "b1_l", None, "eq. 2, mirrored"),
    ("NBB M_A2", "sg13_lv_nmos", None, None, None, "eq. 12: the cells' own NMOS, a finger of sg13g2_inv_8"),
    ("NBB M_B2", "nbb_b2_model", "nbb_b2_w", "nbb_b2_l", "mul_p", "eq. 12: one device, from the sink search"),
    ("NBB buffer 2", "buffer 1 repeated", None, None, "nbb_mul_out", "as the PBB buffer 2"),
)
ROWS = {"sky130": SIZE_ROWS, "sg13g2": SG13G2_SIZE_ROWS}


def size_table(sizes):
    rows = []
    for device, kind, width, length, mult, reason in ROWS[sizes.kit.name]:
        w, l = sizes.sensing.get(device, (None, None))
        w = getattr(sizes, width) if width else w
        l = getattr(sizes, length) if length else l
        kind = getattr(sizes, kind, kind)
        rows.append((device, kind, f"{w:g}/{l:g}" if w else "", str(getattr(sizes, mult)) if mult else "1", reason))
    return rows


def _table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(c) for c in row) + " |" for row in rows]
    return "\n".join(lines)


def _gate_text(order, name):
    return ", ".join(f"{found[name] * 1e3:.1f} mV at {where}" for where, found in order.items())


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
    found = {
        "kit": result.sizes.kit.name,
        "sizes": asdict(result.sizes),
        "sizing": result.sizing,
        "load": result.load.counts if result.load else None,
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
    if result.shunt is not None:
        found["shunt_check"] = result.shunt
    if result.scans is not None:
        found["level_scans"] = {corner: scan_data(scan) for corner, scan in result.scans.items()}
    if result.output_stage is not None:
        found["output_stage"] = result.output_stage
    if result.sink_rules is not None:
        study, used = result.sink_rules
        found["sink_rules"] = {
            "tracks": {name: study.choice(name).tracks for name in GENERATORS},
            "chosen": {name: study.choice(name).chosen.device.label if study.choice(name).chosen else None
                       for name in GENERATORS},
            "used": {name: sink_verdict(study, name, device) for name, device in used.items()},
            "seeds": [study.seeds[0], study.seeds[-1]]}
    if result.costs is not None:
        found["form"] = "lean" if result.lean else "full"
        found["cpu_s"] = {kind: sorted(costs.values()) for kind, costs in result.costs.items()}
    return found


def sink_verdict(study, name, device):
    figures, sense = sinks.figures_of(study, name, device), study.sensing[name]
    return {"sink": device.label, "junction_rule": sinks.junction_rule(figures),
            "spread_rule": sinks.spread_rule(figures, sense), "spread": figures.spread,
            "sensing_spread": sense.spread,
            "channel_over_junction": {f"{t:g}": figures.ratio(t) for t in sinks.TEMPS}}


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
    temps = sorted({temp for kind, temp in result.curves if kind in ("loaded", "unloaded")})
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
             f"with mul_A = {result.sizes.nbb_mul_a}. Buffer 1 switches at {data['sizing']['trip']:.4f} V of a "
             f"0.45 V supply, and the NBB's buffer 1, gated by the PBB's, at {data['sizing']['gate_trip']:.4f} V "
             f"while the PBB applies its bias. On the PBB's buffer-1 output the NBB's gate switches at "
             f"{_gate_text(data['sizing']['gate_order'], 'gate')} and the PBB's buffer 2 at "
             f"{_gate_text(data['sizing']['gate_order'], 'out')}, so the NBB withdraws first. Every device carries the junction area and perimeter of its width with "
             f"{deck.DIFFUSION_UM:g} um of diffusion beyond the gate.", "",
             "## Transition supply", "",
             "The supply at which V_N2 crosses VDD/2 (PBB rising, NBB falling), and the supply at which each "
             "buffered output falls through VDD/2 of forward bias. 'none' means no crossing from 0.30 to 0.80 V.",
             ""]
    lines += [transition_table(data), ""]
    lines += ["## Bias at the library supplies", "",
              f"Loaded by the wells of {ADDER[1]} ("
              + ", ".join(f"{k.split('__')[-1]} {v}" for k, v in sorted(result.load.counts.items()))
              + f"), its inputs held at a = 0x{REST['a']:02x}, b = 0x{REST['b']:02x}, carry_in = {REST['carry_in']}.",
              ""]
    lines += [bias_table(result), ""]
    lines += ["I_VDD of a loaded row includes the adder's own supply current. The macro's own current into VPWR is "
              "metered apart in the loaded sweep, and in the unloaded one it is the whole supply current.", ""]
    if ("loaded", LEVEL_TEMP) in result.curves and ("unloaded", LEVEL_TEMP) in result.curves:
        loaded, unloaded = result.curves[("loaded", LEVEL_TEMP)], result.curves[("unloaded", LEVEL_TEMP)]
        costs = [f"{unloaded.at(v, 'vbsp') - loaded.at(v, 'vbsp'):.3f} V of V_BSP and "
                 f"{unloaded.at(v, 'vbsn') - loaded.at(v, 'vbsn'):.3f} V of V_BSN at {v:.2f} V"
                 for v in LIBRARY_SUPPLIES if applied(unloaded.at(v, "vbsp"), v) or applied(unloaded.at(v, "vbsn"), v)]
        lines += [f"Buffer 2 ({result.sizes.pbb_mul_out} and {result.sizes.nbb_mul_out} copies of buffer 1) is sized "
                  "so that every library cell keeps its levels, and no sample of the kit's mismatch computes "
                  "wrong under the bias, at every biased supply and temperature of the sweep. Against the unloaded "
                  f"outputs at {LEVEL_TEMP:g} C "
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
    if result.rows is not None:
        lines += mismatch_levels.report_section(result.rows)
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


def transition_table(data):
    rows, loaded = [], any("loaded" in kinds for kinds in data["transitions"].values())
    for temp, kinds in sorted(data["transitions"].items(), key=lambda item: float(item[0])):
        un, lo = kinds.get("unloaded", {}), kinds.get("loaded", {})
        rows.append((temp, _mv(un.get("pbb_n2")), _mv(un.get("nbb_n2")), _mv(un.get("vbsp")), _mv(un.get("vbsn")))
                    + ((_mv(lo.get("vbsp")), _mv(lo.get("vbsn"))) if loaded else ()))
    return _table(("temp (C)", "PBB V_N2 (mV)", "NBB V_N2 (mV)", "V_BSP unloaded", "V_BSN unloaded")
                  + (("V_BSP loaded", "V_BSN loaded") if loaded else ()), rows)


def bias_table(result, supplies=LIBRARY_SUPPLIES):
    rows = []
    for (kind, temp), curve in sorted(result.curves.items(), key=lambda item: (item[0][1], item[0][0])):
        if kind not in ("loaded", "unloaded"):
            continue
        for vdd in supplies:
            macro = curve.at(vdd, "macro") if curve.macro is not None else None
            if kind == "unloaded":
                macro = curve.at(vdd, "supply")
            rows.append((f"{temp:g}", f"{vdd:.2f}", kind, f"{curve.at(vdd, 'pbb_n1'):.3f}",
                         f"{curve.at(vdd, 'pbb_n2'):.3f}", f"{curve.at(vdd, 'vbsp'):.3f}",
                         f"{curve.at(vdd, 'nbb_n1'):.3f}", f"{curve.at(vdd, 'nbb_n2'):.3f}",
                         f"{curve.at(vdd, 'vbsn'):.3f}", f"{curve.at(vdd, 'supply') * 1e9:.3g}",
                         f"{macro * 1e9:.3g}" if macro is not None else "not metered"))
    return _table(("temp (C)", "VDD (V)", "load", "PBB V_N1", "PBB V_N2", "V_BSP", "NBB V_N1", "NBB V_N2",
                   "V_BSN", "I_VDD (nA)", "macro I_VPWR (nA)"), rows)


def settling_section(found, where="with the adder's wells on the outputs", level="loaded"):
    """The settling table; a run still outside its band at the end of its window is listed with its last value."""
    lines = ["## Settling", "",
             f"Each transient ramps the supply in 1 us, from 0 V with every node at 0 V (power-up) or from the "
             f"operating point at its first supply (step), {where}, and runs for "
             f"{found[0].window:g} s. An output has settled at the time after which it stays within "
             f"{SETTLE_BAND_V * 1e3:g} mV of its {level} DC level at the final supply.", ""]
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


def kit_report_text(result, command, run_name=None):
    """The report of a kit other than sky130: sizes and their searches, sweeps, shunt check, level scan and output
    stage, settling, sink rules and cost. run_name names the run in the sink rules' section."""
    data, sizes, chosen = summary(result), result.sizes, result.sizes.kit
    sizing, low, high = data["sizing"], *chosen.corner_temps
    near = sizing["neighbours"]
    lines = [f"# Generator, {chosen.name}", "",
             f"Made by `{command}`. The kit's typical models ({Path(chosen.model_file).name}, section "
             f"{chosen.sections['typical']}, with the compiled models that its own .spiceinit loads) were used at "
             f"every temperature, and each temperature lies between {low:g} C and {high:g} C, the range of the "
             f"kit's own {chosen.cells} Liberty corners. The devices take their sizes in metres and compute their "
             f"own junction areas and perimeters. Every generator deck sets gmin = {GMIN:g} S, which the PSP "
             f"devices do not take, so N1 and N2 are checked with shunt resistors instead.", ""]
    if result.lean:
        lines += ["This is CI's lean form. The reference and trip decks check the committed multipliers, the sweeps "
                  "run at " + ", ".join(f"{t:g}" for t in sorted({t for _, t in result.curves})) + " C, and the "
                  "shunt check runs loaded alone. The sink search, the sink rules, the level scan and its output "
                  "stage and the operating points run under the full study, `ridge-bias generator --kit "
                  f"{chosen.name}`.", ""]
    lines += ["## Sizes", "",
              _table(("device", "type", "W/L (um)", "multiplier", "fixed by"), size_table(sizes)), "",
              f"The sweep at 25 C places the PBB transition at {sizing['pbb_transition']:.4f} V with "
              f"mul_A = {sizes.pbb_mul_a} ({_volt_list(near['pbb_mul_a'])} with one less and one more) and the NBB "
              f"transition at {sizing['nbb_transition']:.4f} V with mul_A = {sizes.nbb_mul_a} "
              f"({_volt_list(near['nbb_mul_a'])}). Buffer 1 switches at {sizing['trip']:.4f} V of a 0.45 V supply "
              f"with {sizes.mul_trip} PMOS copies ({_volt_list(near['mul_trip'])} with half and twice as many).", ""]
    if "sinks" in sizing:
        lines += sink_search_section(sizing["sinks"], chosen)
    lines += ["## Transition supply", "",
              "The supply at which V_N2 crosses VDD/2 (PBB rising, NBB falling), and the supply at which each "
              "buffered output falls through VDD/2 of forward bias. 'none' means no crossing from 0.30 to 0.80 V.",
              "", transition_table(data), ""]
    lines += ["## Bias at the library supplies", "",
              ("Loaded by " + ", ".join(f"{k} {v}" for k, v in sorted(result.load.counts.items())) + "."
               if result.load else "Unloaded: no load of the kit's cells was given to this run."), "",
              bias_table(result), ""]
    vdd, temp = GMIN_POINT
    if ("point unloaded", temp) in result.curves:
        lines += [f"At {vdd:.2f} V and {temp:g} C each sweep agrees with a separate operating point within "
                  f"{POINT_V * 1e3:g} mV on every node and {POINT_SHARE:.0%} on the supply current.", ""]
    if result.scans is not None and not result.lean:
        lines += level_section(result)
    if result.output_stage is not None:
        lines += output_stage_section(result.output_stage)
    lines += shunt_section(result.shunt, chosen)
    if result.settling:
        lines += settling_section(result.settling, "with the wells of the load on the outputs" if result.load
                                  else "unloaded", "loaded" if result.load else "unloaded")
    if result.sink_rules is not None:
        study, used = result.sink_rules
        lines += [sinks.section(study, run_name or f"`{command}`", heading="## Sink rules", used=used).rstrip(), ""]
    lines += cost_section(result.costs or {})
    return "\n".join(lines)


def sink_search_section(found, chosen):
    lines = ["### Sink search", "",
             f"Each sink is one device, tried at sky130's width and each length from the kit's longest down "
             f"({', '.join(f'{l:g}' for l in SINK_LENGTHS_UM)} um), then at the kit's widest finger "
             f"({chosen.widths_um[1]:g} um). The first that places the transition, that is whose "
             f"{len(REFERENCE_CANDIDATES)} reference multipliers give transitions on both sides of {TARGET_VDD:g} V "
             f"at 25 C, and whose channel carries more than its own drain junction at VGS = 0 and VDS = VDD/2 at "
             f"{', '.join(f'{t:g}' for t in SINK_TEMPS)} C, is the sink.", ""]
    rows = []
    for name, entries in found["rows"].items():
        for row in entries:
            span = (f"{row['lowest']:.3f} to {row['highest']:.3f}" if row["lowest"] is not None
                    else "no crossing")
            best = f"{row['mul_a']} ({row['transition']:.4f} V)" if row["mul_a"] else "none"
            ratios = " / ".join(f"{value:.3g}" for value in row["channel_over_junction"].values())
            rows.append((name.upper(), row["sink"], span, best, ratios,
                         "chosen" if row["sink"] == found["chosen"][name] else ""))
    return lines + [_table(("network", "sink (W/L um)", "transitions over mul_A (V)", "nearest mul_A",
                            "channel over junction at " + " / ".join(f"{t:g}" for t in SINK_TEMPS) + " C", ""),
                           rows), ""]


def _levels_mv(found):
    return f"{found['highest_zero_v'] * 1e3:.1f}", f"{found['lowest_one_v'] * 1e3:.1f}"


def _left_out_text(left_out):
    return "; ".join(f"{cell} ({reason})" for cell, reason in sorted(left_out.items())) or "none"


def level_section(result):
    scans = {corner: scan_data(found) for corner, found in result.scans.items()}
    counts = sorted({found["cells"] for found in scans.values()})
    rows = []
    for point in result.points:
        found = scans.get(point.corner)
        if found is None:
            rows.append((point.corner, f"{point.vpb:.3f}", f"{point.vnb:.3f}", "withdrawn, not scanned", "", "", ""))
            continue
        rows.append((point.corner, f"{found['vpb']:.3f}", f"{found['vnb']:.3f}", "fbb", *_levels_mv(found),
                     _left_out_text(found["left_out"])))
    cells = f"{counts[0]} cells" if len(counts) == 1 else "the cells"
    return ["## Level scan", "",
            f"At each library supply at {LEVEL_TEMP:g} C where the loaded generator applies a bias, {cells} (those "
            f"of the load and the kit's counterparts of sky130's library cells) are solved at every input vector "
            f"with their wells at the loaded VPB and VNB and their inputs at the rails. The logic of each vector "
            f"comes from the cell at the kit's 1.2 V with its wells at the rails, and a cell whose output misses its "
            f"rail by more than 10% of VDD is left out. The worst levels are the highest logic-0 and the lowest "
            f"logic-1 output over every cell and vector.", "",
            _table(("corner", "VPB (V)", "VNB (V)", "state", "highest 0 (mV)", "lowest 1 (mV)",
                    "cells left out"), rows), ""]


def output_stage_section(stage):
    lines = ["## Output stage", "",
             f"Buffer 2 follows sky130's rule: from one copy of buffer 1, the PBB and the NBB multiplier are doubled "
             f"in turn while every cell of the level scan keeps its levels at every library supply at "
             f"{stage['temp']:g} C that the loaded generator biases, up to {stage['largest']} copies. The scan was "
             f"first run with the wells at full forward bias, VPB = 0 V and VNB = VDD:", ""]
    rows = [(vdd, *_levels_mv(found), _left_out_text(found["left_out"]))
            for vdd, found in stage["full_bias"].items()]
    lines += [_table(("VDD (V)", "highest 0 (mV)", "lowest 1 (mV)", "cells left out"), rows), ""]
    if stage["method"] == "full forward bias":
        reason = FULL_BIAS_REASON.format(temp=stage["temp"], largest=stage["largest"])
        return lines + [f"So {reason}: {stage['pbb_mul_out']} PBB and {stage['nbb_mul_out']} NBB copies.", ""]
    rows = [(trial["multiplier"], trial["copies"], "; ".join(trial["misses"]) or "levels hold")
            for trial in stage["trials"]]
    return lines + ["A cell breaks its levels there, so each trial ran a loaded sweep at "
                    f"{stage['temp']:g} C and the scan at each supply that it biases:", "",
                    _table(("multiplier", "copies", "outcome"), rows), "",
                    f"Buffer 2 takes {stage['pbb_mul_out']} PBB and {stage['nbb_mul_out']} NBB copies.", ""]


def _volt_list(values):
    return " and ".join(f"{v:.4f} V" if v is not None else "none" for v in values)


def shunt_section(checks, kit=kits.SG13G2):
    lines = ["## Shunt check", "",
             f"The sweep at {SHUNT_TEMP:g} C is run again with {SHUNT_S:g} S from each of N1 and N2 of both "
             f"networks to ground. Every node is held to {GMIN_SHARE:.0%} of VDD at "
             f"{GMIN_POINT[0]:.2f} V, as sky130's generator is held at a tenfold smaller gmin. A move past the "
             f"limit does not stop the study: the move of each N node at {GMIN_POINT[0]:.2f} V and {SHUNT_TEMP:g} C "
             f"is also a row of signoff/fbb_gen_{kit.name}.toml, whose bench solves the macro beside a shunted "
             f"copy and holds each move to the same limit.", ""]
    for kind, found in checks.items():
        rows = [(name, f"{found['change_v'][name] * 1e3:.3f}", f"{found['largest'][name]['change_v'] * 1e3:.3f}",
                 f"{found['largest'][name]['vdd']:.2f}") for name in NODES]
        lines += [f"{kind.capitalize()}:", "",
                  _table(("node", f"move at {found['vdd']:.2f} V (mV)", "largest move (mV)", "at VDD (V)"), rows),
                  ""]
        base, shunted = found["transitions"]["base"], found["transitions"]["shunted"]
        rows = [(name, _mv(base[name]), _mv(shunted[name])) for name in base]
        lines += [_table(("transition", "without shunts (mV)", "with shunts (mV)"), rows), ""]
        verdict = "passes" if found["passed"] else "fails"
        lines += [f"The {kind} check {verdict}: the largest move at {found['vdd']:.2f} V is "
                  f"{found['change_v'][found['worst']] * 1e3:.3f} mV of {found['worst']} against a limit of "
                  f"{found['limit_v'] * 1e3:g} mV.", ""]
    return lines


def cost_section(costs):
    rows = [(kind, len(found), f"{min(found.values()):.2f} to {max(found.values()):.2f}",
             f"{sum(found.values()):.1f}") for kind, found in costs.items() if found]
    return ["## Cost", "",
            "CPU-seconds of each deck's own ngspice run, one thread a run; a deck read from the cache counts the "
            "run that wrote it.", "",
            _table(("deck", "decks", "CPU-s each", "CPU-s in all"), rows), ""]


def kit_folder(build, kit):
    return Path(build) / f"generator_{kit.name}"


def write_kit(result, build, command):
    """The report, figures, curves and plot, and the macro and load netlists that signoff's benches include."""
    folder = kit_folder(build, result.sizes.kit)
    write_curves(result, folder)
    plot_svg(result, folder / "bias.svg")
    (folder / "generator.json").write_text(json.dumps(summary(result), indent=1) + "\n")
    (folder / "report.md").write_text(kit_report_text(result, command))
    (folder / f"{macro_name(result.sizes.kit)}.sp").write_text(macro_netlist(result.sizes))
    if result.load:
        (folder / f"{load_name(result.sizes.kit)}.sp").write_text(load_netlist(result.load, result.sizes.kit))
    return folder / "report.md"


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
LOAD = "ridge_fbb_load"


def macro_name(kit=kits.SKY130):
    return MACRO if kit is kits.SKY130 else f"{MACRO}_{kit.name}"


def load_name(kit=kits.SKY130):
    return LOAD if kit is kits.SKY130 else f"{LOAD}_{kit.name}"


def macro_netlist(sizes=SIZES):
    name = macro_name(sizes.kit)
    return "\n".join([
        f"* {name}: the PBB and NBB generators as one macro, written by ridge-bias from decks/{sizes.template}",
        subckts(sizes),
        f".subckt {name} VPWR VGND VBSP VBSN",
        "xpbb VPWR VGND pbb_n1 pbb_n2 pbb_on VBSP ridge_fbb_pbb",
        "xnbb VPWR VGND nbb_n1 nbb_n2 pbb_on VBSN ridge_fbb_nbb",
        f".ends {name}", ""])


def load_netlist(load, kit=kits.SKY130):
    """The wells of the stated design as one subcircuit on VDD, VPB and VNB, for the loaded bench."""
    name = load_name(kit)
    words = load.instance.replace("\n+", " ").split()
    if words[-5:-1] != ["vdd", "0", "vpb", "vnb"]:
        raise GeneratorError("the load's instance does not end in its supplies vdd, 0, vpb and vnb")
    instance = netlist._wrapped(words[:-3] + ["vpb_load", "vnb_load", words[-1]])
    lines = [f"* {name}: the wells of {ADDER[1]} as mapped for the generator study, written by ridge-bias",
             f".include {load.cells}",
             load.subckt.rstrip(),
             f".subckt {name} vdd vpb_load vnb_load",
             instance.rstrip()]
    if load.junction:
        lines.append(load.junction.replace("dwells vnb vpb ", "dwells vnb_load vpb_load ").rstrip())
    return "\n".join(lines + [f".ends {name}", ""])


def bench_deck(header, netlist_path, vdd, load_path=None, kit=kits.SKY130):
    """The bench's operating point. Where the kit's models take no gmin, a second copy of both generators, with
    N1 and N2 shunted as in the study's shunt check and loaded alike, runs beside the macro."""
    load_cell = load_name(kit)
    load = [f".include {load_path}", f"xload vdd vbsp_node vbsn_node {load_cell}"] if load_path else []
    vectors = [vector for _, vector in BENCH_FIGURES]
    shunted = []
    if kit.gmin_check == "shunt":
        shunted = ["xpbb_shunted vdd 0 shunted_pbb_n1 shunted_pbb_n2 shunted_pbb_on shunted_vbsp_node ridge_fbb_pbb",
                   "xnbb_shunted vdd 0 shunted_nbb_n1 shunted_nbb_n2 shunted_pbb_on shunted_vbsn_node ridge_fbb_nbb",
                   shunts(nodes=[f"shunted_{node}" for node in SHUNTED_NODES]).rstrip()]
        if load_path:
            shunted.append(f"xload_shunted vdd shunted_vbsp_node shunted_vbsn_node {load_cell}")
        vectors += [f"v(shunted_{node})" for node in SHUNTED_NODES]
    return "\n".join([
        f"* ridge-bias {macro_name(kit)} bench{' loaded' if load_path else ''}",
        f".include {header}",
        f".include {netlist_path}",
        f".option gmin={GMIN:g} abstol={ABSTOL:g}",
        f"vdd vdd 0 {vdd:g}",
        f"xdut vdd 0 vbsp_node vbsn_node {macro_name(kit)}",
        *load,
        *shunted,
        ".control",
        *kit.control_lines(),
        "set filetype=binary",
        "op",
        "let vbsp = v(vdd) - v(vbsp_node)",
        "let vbsn = v(vbsn_node)",
        "write out.raw " + " ".join(vectors),
        ".endc",
        ".end", ""])


def bench_figures(plot, vdd, kit=kits.SKY130):
    """The bench's figures from its operating point; the shares are of VDD, and the shunt figures the move of
    each shunted node in volts."""
    found = {}

    def one(vector):
        values = plot[vector]
        if values.size != 1 or not np.isfinite(values[0].real):
            raise GeneratorError(f"bench vector {vector} is not one finite value")
        return float(values[0].real)

    for name, vector in BENCH_FIGURES:
        found[name] = one(vector)
    found["vbsp_share"] = found["vbsp"] / vdd
    found["vbsn_share"] = found["vbsn"] / vdd
    found["vpb"] = vdd - found["vbsp"]
    found["vnb"] = found["vbsn"]
    if kit.gmin_check == "shunt":
        for node in SHUNTED_NODES:
            found[f"{node}_shunt_v"] = abs(one(f"v(shunted_{node})") - one(f"v(xdut.{node})"))
    return found


def run_bench(environ, load_path=None, kit=kits.SKY130):
    """The signoff bench: one operating point of the macro at the corner that signoff sets, loaded or not."""
    import subprocess
    from . import run
    try:
        folder = Path(environ["SIGNOFF_DIR"])
        header, netlist_path = environ["SIGNOFF_HEADER"], environ["SIGNOFF_NETLIST"]
        vdd = float(environ["SIGNOFF_VDD"])
        temp = float(environ["SIGNOFF_TEMP"]) if kit is not kits.SKY130 else None
    except (KeyError, ValueError) as error:
        raise GeneratorError(f"the bench needs SIGNOFF_DIR, _HEADER, _NETLIST, _VDD and _TEMP: {error}") from None
    if load_path is not None and not Path(load_path).is_file():
        raise GeneratorError(f"the loaded bench needs {load_path}; run the generator study first")
    for path, what in ((header, "header"), (netlist_path, "netlist")):
        if not Path(path).is_file():
            raise GeneratorError(f"the bench has no {what} at {path}")
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    (folder / "bench.sp").write_text(bench_deck(header, netlist_path, vdd,
                                                Path(load_path).resolve() if load_path else None, kit))
    (folder / "out.raw").unlink(missing_ok=True)
    done = subprocess.run(["ngspice", "-b", "bench.sp"], cwd=folder, capture_output=True, text=True,
                          stdin=subprocess.DEVNULL)
    text = done.stdout + done.stderr
    (folder / "bench.log").write_text(text)
    bad = [line for line in text.splitlines() if "error" in line.lower()]
    if done.returncode != 0 or bad:
        raise GeneratorError(f"ngspice failed on the bench ({folder / 'bench.log'}): "
                             + (bad[0] if bad else f"exit {done.returncode}"))
    if temp is not None:
        try:
            run.check_log(text, temp, f"the bench ({folder / 'bench.log'})")
        except run.RunError as error:
            raise GeneratorError(str(error)) from None
    try:
        plots = raw.read(folder / "out.raw")
    except (OSError, raw.RawError) as error:
        raise GeneratorError(f"the bench's raw file: {error}") from None
    return bench_figures(plots[0], vdd, kit)
