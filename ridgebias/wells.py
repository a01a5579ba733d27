import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import deck, kit, logic
from .cells import CellError, _common, _vector_key
from .corners import Corner

SWEEP_STEPS = 40
SWEEP = "v-sweep"
# ngspice adds the step up point by point, so a sweep can end a few parts in 1e16 short of its rail
SLACK = 1e-9


@dataclass
class Sweep:
    volts: np.ndarray     # well voltage
    amps: np.ndarray      # leaving the cell at VPB, or entering it at VNB
    levels: dict          # output -> volts

    def at(self, volts):
        order = np.argsort(self.volts)
        grid, amps = self.volts[order], self.amps[order]
        if not grid[0] - SLACK <= volts <= grid[-1] + SLACK:
            return None
        return float(np.interp(volts, grid, amps))


@dataclass
class Wells:
    """Well currents of every input vector of one cell, each well swept on its own.

    Both currents are positive under forward bias. cells.read_states keeps the sources' own currents, which
    have the opposite sign."""
    cell: str
    corner: Corner
    inputs: list
    outputs: list
    pb: dict              # vector -> Sweep of VPB from VDD down to 0, VNB at 0
    nb: dict              # vector -> Sweep of VNB from 0 up to VDD, VPB at VDD

    def _currents(self, sweeps, volts, bias, well):
        found = {}
        for vector, sweep in sweeps.items():
            amps = sweep.at(volts)
            if amps is None:
                raise CellError(f"{self.cell} {self.corner.name}: the {well} sweep of "
                                f"{dict(zip(self.inputs, vector))} spans {sweep.volts.min():g} to "
                                f"{sweep.volts.max():g} V, not {bias:g} V of forward bias")
            found[vector] = amps
        return found

    def pb_at(self, bias):
        return self._currents(self.pb, self.corner.vdd - bias, bias, "VPB")

    def nb_at(self, bias):
        return self._currents(self.nb, bias, bias, "VNB")

    def mean_pb(self, bias):
        return float(np.mean(list(self.pb_at(bias).values())))

    def mean_nb(self, bias):
        return float(np.mean(list(self.nb_at(bias).values())))

    def _worst(self, currents):
        vector = max(currents, key=currents.get)
        return currents[vector], dict(zip(self.inputs, vector))

    def worst_pb(self, bias):
        return self._worst(self.pb_at(bias))

    def worst_nb(self, bias):
        return self._worst(self.nb_at(bias))


def wells_deck(cell, corner, step=None):
    pins = kit.subckt_pins(cell)
    outputs = list(kit.output_pins(cell))
    if not outputs:
        raise CellError(f"{cell}: no pin of the netlist reaches a drain or source")
    inputs = [p for p in kit.signal_pins(cell) if p not in outputs]
    step = corner.vdd / SWEEP_STEPS if step is None else step
    if not 0 < step <= corner.vdd:
        raise CellError(f"{cell} {corner.name}: sweep step {step:g} V does not fit in {corner.vdd:g} V")

    supply = {"VGND": "gnd_dut", "VNB": "nb_dut", "VPB": "pb_dut", "VPWR": "pwr_dut"}
    nodes = " ".join(supply.get(p, p.lower()) for p in pins)
    sources = "\n".join(f"v_{p.lower()} {p.lower()} 0 0" for p in inputs)
    saves = ["i(vpb_dut)", "i(vnb_dut)"] + [o.lower() for o in outputs]

    vdd = f"{corner.vdd:g}"
    steps = []
    for vector in logic.vectors(inputs):
        for pin, bit in vector.items():
            steps.append(f"alter v_{pin.lower()} dc = {corner.vdd * bit:g}")
        steps += [f"dc vpb_dut {vdd} 0 {-step:g}", "write out.raw", f"dc vnb_dut 0 {vdd} {step:g}", "write out.raw"]

    made = deck.make(f"wells {cell} {corner.name}", "cell_wells.sp", corner.temp, vectors=[SWEEP] + saves,
                     study="wells", cell=kit.full_name(cell), pins=nodes, inputs=sources, saves=" ".join(saves),
                     steps="\n".join(steps), **_common(corner))
    return made, inputs, outputs


def _sweep(plot, source, sign, outputs):
    volts = np.asarray(plot[SWEEP]).real.astype(float)
    amps = sign * np.asarray(plot[source]).real.astype(float)
    levels = {o: np.asarray(plot[o.lower()]).real.astype(float) for o in outputs}
    return Sweep(volts, amps, levels)


def read_wells(cell, corner, plots, inputs, outputs):
    vectors = logic.vectors(inputs)
    if len(plots) != 2 * len(vectors):
        raise CellError(f"{cell} {corner.name}: {len(plots)} sweeps for {len(vectors)} vectors, two each")
    names = [SWEEP, "i(vpb_dut)", "i(vnb_dut)"] + [o.lower() for o in outputs]
    for index, plot in enumerate(plots):
        missing = [n for n in names if n not in plot]
        if missing:
            raise CellError(f"{cell} {corner.name}: sweep {index} lacks {', '.join(missing)}")

    # the n-well current leaves the cell into VPB, and the p-well current enters it from VNB
    pb, nb = {}, {}
    for number, vector in enumerate(vectors):
        key = _vector_key(vector, inputs)
        pb[key] = _sweep(plots[2 * number], "i(vpb_dut)", 1, outputs)
        nb[key] = _sweep(plots[2 * number + 1], "i(vnb_dut)", -1, outputs)
    return Wells(cell, corner, inputs, outputs, pb, nb)


# the junction between the wells

WELL_DIODE = "sky130_fd_pr__model__parasitic__diode_pw2dn"
CARD_KEYS = ("js", "jsw", "n", "eg", "xti", "tref", "gap1", "gap2")
BOLTZMANN_V = 8.617333262e-5
ZERO_C = 273.15


def diode_card(name=WELL_DIODE, path=None):
    """The current parameters of one of the kit's diodes, as its model card in the combined models gives them."""
    path = Path(path) if path else kit.kit_dir() / "libs.tech" / "combined" / "continuous" / "models_diodes.spice"
    inside, found = False, {}
    for line in path.read_text().splitlines():
        words = line.split()
        if words[:2] == [".subckt", name]:
            inside = True
        elif inside and words[:1] == [".ends"]:
            break
        elif inside:
            match = re.match(r"^\+\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", line)
            if match and match.group(1).lower() in CARD_KEYS:
                found[match.group(1).lower()] = float(match.group(2))
    missing = [key for key in CARD_KEYS if key not in found]
    if not inside or missing:
        raise CellError(f"{name}: no model card with {', '.join(missing or CARD_KEYS)} in {path.name}")
    return found


def junction_current(card, volts, temp, area, perimeter):
    """Forward current of the diode with its area in um2 and perimeter in um, as ngspice reads the kit's cards.

    The saturation current js area + jsw perimeter at tref follows the band gap eg - gap1 T^2 / (T + gap2) and
    (T / tref)^(xti / n) to the temperature. ngspice scales the two parts apart, 1.4% above and 4.4% below this
    at 25 C, which cancel to 0.2% at 146 um2 and 112 um."""
    temperature, nominal = temp + ZERO_C, card["tref"] + ZERO_C

    def gap(kelvin):
        return card["eg"] - card["gap1"] * kelvin * kelvin / (kelvin + card["gap2"])

    factor = (math.exp((gap(nominal) / nominal - gap(temperature) / temperature) / (BOLTZMANN_V * card["n"]))
              * (temperature / nominal) ** (card["xti"] / card["n"]))
    saturation = (card["js"] * area + card["jsw"] * perimeter) * factor
    return saturation * math.expm1(volts / (card["n"] * BOLTZMANN_V * temperature))
