import csv
import json
import math
from dataclasses import dataclass
from pathlib import Path

TEMPS = (-15.0, 25.0, 75.0)
BIAS_POINT = (0.40, 25.0)
COLUMNS = ("vdd", "vbsp", "vbsn")


class CompareError(Exception):
    pass


@dataclass
class KitCurves:
    """One kit's loaded generator, as its study wrote it: curves by temperature and the study's figures."""
    name: str
    curves: dict        # temp -> {"vdd": [...], "vbsp": [...], "vbsn": [...]}
    figures: dict       # the study's summary


def _temp_text(temp):
    return f"n{-temp:02.0f}" if temp < 0 else f"{temp:03.0f}"


def read_curves(path):
    if not Path(path).is_file():
        raise CompareError(f"no curves {path}")
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise CompareError(f"{path} holds no rows")
    found = {column: [] for column in COLUMNS}
    for number, row in enumerate(rows, 2):
        for column in COLUMNS:
            try:
                value = float(row[column])
            except (KeyError, TypeError, ValueError):
                raise CompareError(f"{path}:{number}: no number in column {column}") from None
            if not math.isfinite(value):
                raise CompareError(f"{path}:{number}: {column} is {value}")
            found[column].append(value)
    if any(b <= a for a, b in zip(found["vdd"], found["vdd"][1:])):
        raise CompareError(f"{path}: VDD does not rise from row to row")
    return found


def read_kit(name, folder, summary, temps=TEMPS):
    curves = {temp: read_curves(Path(folder) / f"curves_loaded_{_temp_text(temp)}C.csv") for temp in temps}
    if not Path(summary).is_file():
        raise CompareError(f"no study figures {summary}")
    try:
        figures = json.loads(Path(summary).read_text())
    except ValueError as error:
        raise CompareError(f"{summary}: {error}") from None
    return KitCurves(name, curves, figures)


def at(curve, column, vdd):
    """The curve's value at a supply of the sweep, which must lie on its grid."""
    for value, found in zip(curve["vdd"], curve[column]):
        if abs(value - vdd) < 1e-6:
            return found
    raise CompareError(f"the sweep holds no point at {vdd:g} V")


def transitions(kit):
    try:
        return {float(temp): entry["loaded"] for temp, entry in kit.figures["transitions"].items()
                if "loaded" in entry}
    except (KeyError, TypeError, AttributeError):
        raise CompareError(f"the {kit.name} figures hold no loaded transitions") from None


def settling(kit, kind="power-up", supply=0.30):
    """The latest time of each output to settle over the study's power-ups to one supply, which both kits run at
    each temperature, and the runs that never did."""
    try:
        latest, never = {}, []
        for run in kit.figures["settling"]:
            if run["kind"] != kind or abs(run["to_v"] - supply) > 1e-6:
                continue
            for output, seconds in run["time_s"].items():
                if seconds is None:
                    never.append(f"{output} {run['kind']} to {run['to_v']:g} V at {run['temp']:g} C")
                else:
                    latest[output] = max(latest.get(output, 0.0), seconds)
        if not latest and not never:
            raise CompareError(f"the {kit.name} study ran no {kind} to {supply:g} V")
        return latest, never
    except (KeyError, TypeError, AttributeError):
        raise CompareError(f"the {kit.name} figures hold no readable settling") from None


def _volts(value):
    return "-" if value is None else f"{value:.3f}"


def section(kits, run, temps=TEMPS):
    """The side-by-side section: transitions, loaded bias at 0.40 V and 25 C, and settling, of every kit."""
    found = [transitions(kit) for kit in kits]
    missing = [f"{kit.name} at {temp:g} C" for kit, entry in zip(kits, found) for temp in temps if temp not in entry]
    if missing:
        raise CompareError(f"no loaded transitions of {', '.join(missing)}")
    names = [kit.name for kit in kits]
    lines = ["## The two kits side by side", "",
             f"Both generators are loaded by the wells of rtl/ks8.v mapped onto each kit's own cells, from {run}. "
             f"A transition is the supply in V at which each output falls through half of VDD, the bias being "
             f"applied below it; '-' is an output that does not cross from 0.30 to 0.80 V. Every temperature lies "
             f"inside each kit's model range.", "",
             "| temperature | " + " | ".join(f"{name} V_BSP" for name in names) + " | "
             + " | ".join(f"{name} V_BSN" for name in names) + " |",
             "|---|" + "---|" * (2 * len(kits))]
    for temp in temps:
        lines.append(f"| {temp:g} C | " + " | ".join(_volts(entry[temp].get("vbsp")) for entry in found) + " | "
                     + " | ".join(_volts(entry[temp].get("vbsn")) for entry in found) + " |")
    vdd, temp = BIAS_POINT
    lines += ["", f"Loaded outputs at {vdd:.2f} V and {temp:g} C, and the latest time over the power-ups to 0.30 V "
                  f"at {', '.join(f'{t:g}' for t in temps)} C for each output to stay within 10 mV of its level.", "",
              "| kit | V_BSP | V_BSN | V_BSP settles | V_BSN settles | power-ups that never settle |",
              "|---|---|---|---|---|---|"]
    for kit in kits:
        curve = kit.curves[temp]
        latest, never = settling(kit)
        lines.append(f"| {kit.name} | {at(curve, 'vbsp', vdd):.3f} V | {at(curve, 'vbsn', vdd):.3f} V | "
                     f"{_seconds(latest.get('V_BSP'))} | {_seconds(latest.get('V_BSN'))} | "
                     f"{'; '.join(never) or 'none'} |")
    return "\n".join(lines) + "\n"


def _seconds(value):
    return "-" if value is None else f"{value:.3g} s"


def plot_svg(kits, path, temps=TEMPS):
    """Both kits' loaded V_BSP and V_BSN against VDD at each temperature, a panel a kit."""
    panel, height, margin = 420, 420, 50
    width = panel * len(kits)
    low, high = 0.30, 0.80
    colours = {-15.0: "#1f77b4", 25.0: "#7f7f7f", 75.0: "#d62728"}
    parts = [f'<svg xmlns="http://www.w3.org/2000/svg" width="{width}" height="{height}">',
             f'<rect width="{width}" height="{height}" fill="white"/>']
    for number, kit in enumerate(kits):
        left = number * panel

        def x(v):
            return left + margin + (v - low) / (high - low) * (panel - 2 * margin)

        def y(v):
            return height - margin - v / high * (height - 2 * margin)

        parts += [f'<line x1="{x(low)}" y1="{y(0)}" x2="{x(high)}" y2="{y(0)}" stroke="black"/>',
                  f'<line x1="{x(low)}" y1="{y(0)}" x2="{x(low)}" y2="{y(high)}" stroke="black"/>',
                  f'<text x="{left + panel / 2}" y="{margin - 24}" text-anchor="middle">{kit.name}, loaded: V_BSP '
                  f'solid, V_BSN dashed (V)</text>',
                  f'<text x="{left + panel / 2}" y="{height - 10}" text-anchor="middle">VDD (V)</text>']
        for tick in (0.3, 0.4, 0.5, 0.6, 0.7, 0.8):
            parts.append(f'<text x="{x(tick):.1f}" y="{y(0) + 16:.1f}" text-anchor="middle">{tick:.1f}</text>')
        for tick in (0.0, 0.2, 0.4, 0.6, 0.8):
            parts.append(f'<text x="{x(low) - 6:.1f}" y="{y(tick) + 4:.1f}" text-anchor="end">{tick:.1f}</text>')
        for index, temp in enumerate(temps):
            curve = kit.curves[temp]
            colour = colours.get(temp, "#000000")
            for column, dash in (("vbsp", ""), ("vbsn", ' stroke-dasharray="6,4"')):
                points = " ".join(f"{x(a):.1f},{y(b):.1f}" for a, b in zip(curve["vdd"], curve[column]))
                parts.append(f'<polyline fill="none" stroke="{colour}" stroke-width="2"{dash} points="{points}"/>')
            parts.append(f'<text x="{left + panel - margin - 40}" y="{margin + 16 * index}" fill="{colour}">'
                         f'{temp:g} C</text>')
    parts.append("</svg>")
    Path(path).write_text("\n".join(parts) + "\n")
