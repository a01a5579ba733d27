import math
from pathlib import Path

import numpy as np
import pytest

from ridgebias import coverage, deck, kit
from ridgebias.interp import bilinear
from ridgebias.run import Runner

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"
GATE_PCT = 5.0
GATE_S = 2e-12
# a step a thousandth of the input ramp, ten times finer than the study's finest
STEP_SHARE = 1e-3

# xor2_1 B to X when A, B falling, at a point that no table saw: its output slew missed the tables of commit
# 3aefb8e by 6.2% in a run from rest, while the study's own second edge of a transient gave the tables' value
POINTS = [
    ("tt_025C_0v40_fbb", "xor2_1", "B", "X", "A", "fall", 12.06e-6, 0.797e-15),
]

pytestmark = pytest.mark.built


def library(corner):
    path = BUILD / "lib" / f"ridge_hd__{corner}.lib"
    if not path.is_file():
        pytest.fail(f"{path} is not written; ridge-bias ci writes it before these tests run")
    return coverage.read(path.read_text())


def table(cell_group, pin, output, when, kind):
    for group in cell_group.children("pin"):
        if group.args[0] != output:
            continue
        for timing in group.children("timing"):
            if timing.attributes.get("related_pin") == pin and timing.attributes.get("when") == when:
                found = [t for t in timing.groups if t.kind == kind]
                if len(found) == 1:
                    return found[0]
    pytest.fail(f"no {kind} from {pin} to {output} when {when}")


def numbers(text):
    return [float(v) for v in text.replace(",", " ").split()]


def looked_up(lib, cell, pin, output, when, kind, slew, load):
    """Bilinear lookup, in seconds, of one table at a point inside it."""
    group = next(c for c in lib.children("cell") if c.args[0] == kit.full_name(cell))
    found = table(group, pin, output, when, kind)
    slews = np.array(numbers(found.complex["index_1"][0][0])) * 1e-9
    loads = np.array(numbers(found.complex["index_2"][0][0])) * 1e-12
    values = np.array([numbers(row) for row in found.complex["values"][0]]) * 1e-9
    assert slews[0] < slew < slews[-1] and loads[0] < load < loads[-1], "the point lies outside the table"
    return bilinear(slews, loads, values, slew, load)


def header_fraction(lib, key):
    return float(lib.attributes[key]) / 100


def direct_run(lib, corner, cell, pin, output, side, edge, slew, load, tmp_path):
    """One input edge from rest, in a deck of its own, measured by the library's thresholds."""
    voltages = {args[0]: float(args[1]) for args in lib.complex["voltage_map"]}
    vdd = voltages["VPWR"]
    lower, upper = header_fraction(lib, f"slew_lower_threshold_pct_{edge}"), \
        header_fraction(lib, f"slew_upper_threshold_pct_{edge}")
    derate = float(lib.attributes["slew_derate_from_library"])
    ramp = slew * derate / (upper - lower)
    start, end = (vdd, 0.0) if edge == "fall" else (0.0, vdd)
    lead = ramp / 10
    stop = lead + ramp + 2 * ramp
    pins = [{"VPWR": "vpwr", "VGND": "0", "VPB": "vpb", "VNB": "vnb", pin: "b", output: "x"}.get(p, "a")
            for p in kit.subckt_pins(cell)]
    temp = float(lib.attributes["nom_temperature"])
    text = "\n".join([
        f"* direct {cell} {pin} {edge} when {side} {corner}",
        f".lib {kit.model_lib()} tt",
        f".include {BUILD / 'extract' / 'cells.spice'}",
        f".temp {temp:g}",
        ".option gmin=1e-15",
        f"vpwr vpwr 0 {vdd:g}", f"vpb vpb 0 {voltages['VPB']:g}", f"vnb vnb 0 {voltages['VNB']:g}",
        f"va a 0 {vdd:g}",
        f"vb b 0 pwl(0 {start:g} {lead:.6e} {start:g} {lead + ramp:.6e} {end:g})",
        f"xdut {' '.join(pins)} {kit.full_name(cell)}",
        f"cload x 0 {load:.6e}",
        ".control", "set filetype=binary", "save b x",
        f"tran {STEP_SHARE * ramp:.4e} {stop:.6e} 0 {STEP_SHARE * ramp:.4e}", "write out.raw", ".endc", ".end", ""])
    made = deck.Deck(f"direct {cell} {corner}", text, temp, ("b", "x"), "points")
    plot = Runner(tmp_path / "build", jobs=1, quiet=True).read([made])[made.digest][0]
    t, vin, vout = plot["time"].real, plot["b"].real, plot["x"].real
    rising = vout[-1] > vout[0]

    def crossing(wave, level, up):
        above = wave >= level if up else wave <= level
        k = int(np.argmax(above))
        assert above[k] and k > 0, f"no crossing of {level:g} V"
        return t[k - 1] + (level - wave[k - 1]) / (wave[k] - wave[k - 1]) * (t[k] - t[k - 1])

    out_edge = "rise" if rising else "fall"
    into = crossing(vin, header_fraction(lib, f"input_threshold_pct_{edge}") * vdd, edge == "rise")
    out = crossing(vout, header_fraction(lib, f"output_threshold_pct_{out_edge}") * vdd, rising)
    low = crossing(vout, header_fraction(lib, f"slew_lower_threshold_pct_{out_edge}") * vdd, rising)
    high = crossing(vout, header_fraction(lib, f"slew_upper_threshold_pct_{out_edge}") * vdd, rising)
    return out_edge, {"cell": out - into, "transition": abs(high - low) / derate}


@pytest.mark.parametrize("corner, cell, pin, output, side, edge, slew, load", POINTS)
def test_point_between_the_indices_against_a_direct_run(tmp_path, corner, cell, pin, output, side, edge, slew, load):
    lib = library(corner)
    out_edge, found = direct_run(lib, corner, cell, pin, output, side, edge, slew, load, tmp_path)
    misses = []
    for quantity, kind in (("cell", f"cell_{out_edge}"), ("transition", f"{out_edge}_transition")):
        value = looked_up(lib, cell, pin, output, side, kind, slew, load)
        bound = max(GATE_PCT / 100 * abs(found[quantity]), GATE_S)
        error = abs(value - found[quantity])
        if not error <= bound or math.isnan(error):
            misses.append(f"{kind} {value:.4g} s against {found[quantity]:.4g} s ({100 * error / found[quantity]:.1f}%)")
    assert not misses, "; ".join(misses)
