import csv
import io
import json
import math
import statistics
from pathlib import Path

from . import corners, kit
from .cells import GATE_PCT, GATE_S, INTERVAL_FACTOR, REFINE_PCT, REFINE_S

CONFIGURATION = "ridge"
# signoff's table of every point compared with the kit's, in the folder of each configuration's run
REFERENCE_NAME = Path("models") / "reference.tt_025C_1v80_zbb.csv"
SIGNOFF_REPORT = Path("signoff") / CONFIGURATION / "report.json"
REFERENCE_TABLE = Path("signoff") / CONFIGURATION / REFERENCE_NAME
# the median of the reference table's points must give signoff's own figure to this many percentage points, which
# its six printed figures allow
MEDIAN_AGREEMENT_PCT = 0.01
PLAIN_REPORT = Path("signoff") / "ridge_plain" / "report.json"
MODEL_TEMPERATURES = corners.MODEL_TEMPERATURES
CORNER_KEYS = ("vdd", "temp", "vpb", "vnb", "cells", "excluded", "slew_floor", "slew_ceiling", "coverage")


class ReportError(Exception):
    pass


def _load(path, what):
    if not path.is_file():
        raise ReportError(f"{what} is missing ({path})")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ReportError(f"{what} is not readable JSON: {error}") from None


def kit_median(signoff):
    figures = signoff.get("figures")
    if not isinstance(figures, dict):
        raise ReportError("signoff's report has no figures")
    found = {k: v for k, v in figures.items() if k.startswith("kit_median_error_")}
    if not found:
        raise ReportError("signoff's report holds no kit median error")
    for key, value in found.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ReportError(f"signoff's {key} is not a number: {value!r}")
    return found


def cell_medians(text, figure):
    """Median error of each cell's delays and slews against the kit's tables, from signoff's reference table.

    The median over every point must agree with signoff's own figure, or the table was not read as signoff
    counted it."""
    rows = list(csv.DictReader(io.StringIO(text)))
    if not rows or not {"cell", "own_ps", "kit_ps"} <= set(rows[0]):
        raise ReportError("signoff's reference table lacks its cell, own_ps and kit_ps columns or its rows")
    errors = {}
    for number, row in enumerate(rows, 2):
        try:
            own, kit_value = float(row["own_ps"]), float(row["kit_ps"])
        except (TypeError, ValueError):
            raise ReportError(f"signoff's reference table, line {number}: {row!r} is not a pair of numbers") from None
        if not (math.isfinite(own) and math.isfinite(kit_value)) or kit_value == 0 or not row["cell"]:
            raise ReportError(f"signoff's reference table, line {number}: {row!r} can't give an error")
        errors.setdefault(row["cell"], []).append(100 * abs(own / kit_value - 1))
    whole = statistics.median([e for found in errors.values() for e in found])
    if abs(whole - figure) > MEDIAN_AGREEMENT_PCT:
        raise ReportError(f"the median of signoff's reference table, {whole:.4f}%, is not its figure of "
                          f"{figure:.4f}%")
    return {cell: (len(found), statistics.median(found)) for cell, found in errors.items()}


def reference_medians(build, configuration, signoff):
    """Each cell's median error from the reference table of signoff's run of signoff/CONFIGURATION.toml."""
    figures = kit_median(signoff)
    table = Path(build) / "signoff" / configuration / REFERENCE_NAME
    if not table.is_file():
        raise ReportError(f"signoff's reference table is missing ({table})")
    if len(figures) != 1:
        raise ReportError(f"signoff's report holds {len(figures)} kit medians, where the reference table has one")
    return cell_medians(table.read_text(), next(iter(figures.values())))


def median_table(medians, configuration):
    lines = ["Each cell's median error, taken as |own / kit - 1| over the points of signoff's reference table "
             f"(build/signoff/{configuration}/{REFERENCE_NAME}), whose median over all points "
             "gives signoff's figure:", "", "| cell | points | median error |", "|---|---|---|"]
    lines += [f"| {cell.replace(kit.LIBRARY + '__', '')} | {count} | {median:.2f}% |"
              for cell, (count, median) in medians.items()]
    return lines + [""]


def median_line(key, value, config, signoff):
    bound = "10% for extracted netlists" if "extracted" in key else "25% for plain netlists"
    return (f"The median error of delays and slews against the kit's own tables ({key}) is {value:.2f}% "
            f"(bound {bound}), as measured by `signoff run {config}` (verdict {signoff.get('verdict', 'unknown')}).")


def plain(build):
    """The plain-netlist library's median against the kit's tables, from signoff's report on it."""
    build = Path(build)
    signoff = _load(build / PLAIN_REPORT, "signoff's report on the plain library")
    lines = ["# Plain netlists against the kit's tables", "",
             "Made by `ridge-bias report --plain` from the report of `signoff run signoff/ridge_plain.toml` on the "
             "library that `ridge-bias all` writes at tt_025C_1v80_zbb from the kit's plain SPICE netlist, which "
             "has no junction geometry and no wiring.", ""]
    lines += [median_line(key, value, "signoff/ridge_plain.toml", signoff)
              for key, value in sorted(kit_median(signoff).items())]
    configuration = PLAIN_REPORT.parent.name
    lines += [""] + median_table(reference_medians(build, configuration, signoff), configuration)
    out = build / "report" / "plain_reference.md"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines) + "\n")
    return out


def _time(seconds):
    for scale, unit in ((1e-6, "us"), (1e-9, "ns")):
        if abs(seconds) >= scale:
            return f"{seconds / scale:.3g} {unit}"
    return f"{seconds * 1e12:.3g} ps"


def render(cells, signoff, medians=None, configuration=CONFIGURATION):
    if not isinstance(cells, dict) or not isinstance(signoff, dict):
        raise ReportError("the cell summary and signoff's report must each be a JSON object")
    corners = cells.get("corners")
    cost = cells.get("cost")
    if not corners or cost is None:
        raise ReportError("the cell summary lacks its corners or its cost")
    lines = ["# Cell characterisation", ""]
    lines += ["Made by `ridge-bias report` from build/report/cells.json (written by the last `ridge-bias ci` "
              f"or `ridge-bias all`) and from the report of `signoff run signoff/{configuration}.toml`.", ""]
    lines += ["## Operating points", "",
              "| corner | VDD (V) | temperature (C) | VPB (V) | VNB (V) | cells written | cells left out |",
              "|---|---|---|---|---|---|---|"]
    for name, entry in corners.items():
        missing = [k for k in CORNER_KEYS if k not in entry]
        if missing:
            raise ReportError(f"{name}: the cell summary lacks {', '.join(missing)}")
        low, high = MODEL_TEMPERATURES
        if not low <= entry["temp"] <= high:
            raise ReportError(f"{name}: {entry['temp']} C lies outside the sky130 model range")
        lines.append(f"| {name} | {entry['vdd']:.2f} | {entry['temp']:g} | {entry['vpb']:.3f} | {entry['vnb']:.3f} "
                     f"| {len(entry['cells'])} | {len(entry['excluded'])} |")
    lines += ["", f"Every temperature lies inside the range of the sky130 models ({MODEL_TEMPERATURES[0]:g} C to "
              f"{MODEL_TEMPERATURES[1]:g} C, the extremes of the kit's own hd Liberty corners).", ""]

    lines += ["## Kit reference", ""]
    lines += [median_line(key, value, f"signoff/{configuration}.toml", signoff)
              for key, value in sorted(kit_median(signoff).items())]
    lines += [""]
    if medians:
        lines += median_table(medians, configuration)

    lines += ["## Tables and unseen points", "",
              "Each table starts at 7 loads by 7 slews, with more slews where the axis reaches down to the slew "
              "floor. Every cell centre is simulated, and a row or column is added to the tables of an arc where "
              f"bilinear interpolation misses by more than {REFINE_PCT:.2f}% or {REFINE_S * 1e12:.2f} ps. "
              "The pointwise slowest table of an arc with several side states is held at the same centres to its "
              "slowest state's delay and to its states' range of slews. A centre answers for its whole interval at "
              f"{INTERVAL_FACTOR:g} times its error, and the worst such figure of the final tables is the "
              f"unseen-points figure (bound {GATE_PCT:g}% or {GATE_S * 1e12:g} ps).", "",
              "The table lists, for each cell, the centre whose error stands nearest its bound, and its share of the "
              "bound at that factor.", "",
              "| corner | cell | points (slew x load) | error | share of bound | arc and quantity |",
              "|---|---|---|---|---|---|"]
    for name, entry in corners.items():
        for cell, data in entry["cells"].items():
            worst = data["worst_centre"]
            lines.append(f"| {name} | {cell} | {data['points'][0]} x {data['points'][1]} | {worst['pct']:.2f}% "
                         f"({_time(worst['error'])}) | {worst['score']:.2f} | "
                         f"{worst['arc']} {worst['quantity']} |")
    lines += ["", "## Slew index floor", "",
              "The first slew index of every table lies at or below the fastest output slew that any cell of the "
              "library gives at the smallest load with a near-step input. After each library is written, its "
              "highest first slew index is checked against the smallest value of every transition table in it. "
              "Where a delay of the library turns negative at the smallest load so fast that the gate's 2 ps can't "
              "cover the rows around its zero, the tables end at the slew ceiling, 0.8 of the least such input "
              "slew.", "",
              "| corner | fastest output slew | from | highest first slew index | smallest transition | in "
              "| slew ceiling |",
              "|---|---|---|---|---|---|---|"]
    for name, entry in corners.items():
        floor, reach = entry["slew_floor"], entry["coverage"]
        if reach is None:
            lines.append(f"| {name} | no library written | | | | | |")
            continue
        ceiling = entry["slew_ceiling"]
        if ceiling is not None and not (isinstance(ceiling, (int, float)) and ceiling > 0):
            raise ReportError(f"{name}: the slew ceiling {ceiling!r} is not a positive time")
        if not floor:
            raise ReportError(f"{name}: a library was written without a slew floor")
        lines.append(f"| {name} | {_time(floor['slew'])} | {floor['cell']} {floor['arc']} {floor['edge']} "
                     f"| {_time(reach['first_slew_index'])} | {_time(reach['smallest_transition'])} "
                     f"| {reach['smallest_transition_at']} | {_time(ceiling) if ceiling else 'none'} |")
    lines += range_section(corners)
    lines += left_out_section(corners)
    mapped = cells.get("mapped") or {}
    if mapped:
        lines += ["", "## Mapping", "", "Yosys and ABC map each design onto every written library. The cells that "
                  "ABC used:", "", "| design | library | cells |", "|---|---|---|"]
        for design, libraries in mapped.items():
            for library, used in libraries.items():
                names = ", ".join(f"{name.replace(kit.LIBRARY + '__', '')} {count}"
                                  for name, count in sorted(used.items()))
                lines.append(f"| {design} | {library} | {names} |")
    lines += ["", "## Cost", "", "| study | decks run | from cache | failed | transients | CPU-s |",
              "|---|---|---|---|---|---|"]
    for study, row in list(cost.items()) + list((cells.get("cost_by_cell") or {}).items()):
        lines.append(f"| {study} | {row['decks']} | {row['cached']} | {row['failed']} | {row['transients']} "
                     f"| {row['cpu']:.0f} |")
    return "\n".join(lines) + "\n"


def left_out_section(corners):
    """Every cell left out of a corner's library, with its reason."""
    left = [(name, e) for name, entry in corners.items() for e in entry["excluded"]]
    lines = ["", "## Cells left out", ""]
    if left:
        lines += ["| corner | cell | reason |", "|---|---|---|"]
        lines += [f"| {name} | {e['cell']} | {e['reason']} |" for name, e in left]
    else:
        lines.append("No cell was left out of a written library.")
    return lines


def _capacitance(farads):
    return f"{farads * 1e15:.4g} fF"


def range_section(corners):
    """Each library's max_transition and each output's max_capacitance, against the kit's at tt_025C_1v80."""
    lines = ["", "## Range", "",
             "Every table of a library ends at its max_transition, and each output's max_capacitance is the largest "
             "load at which its transitions stay within it, as the written library states them. The kit's figures "
             "are those of its own Liberty at tt_025C_1v80, which tt_025C_1v80_zbb must reach.", "",
             "| corner | cell | max_transition | kit's | output | max_capacitance | kit's |",
             "|---|---|---|---|---|---|---|"]
    for name, entry in corners.items():
        reach = entry["coverage"]
        if reach is None:
            continue
        if not isinstance(reach.get("range"), dict):
            raise ReportError(f"{name}: the library's read-back holds no range")
        for cell, limits in reach["range"].items():
            own = kit.limits(cell)
            for pin, farads in sorted(limits["max_capacitance"].items()):
                if pin not in own.max_capacitance:
                    raise ReportError(f"{name}: {cell} has an output {pin} that the kit's Liberty lacks")
                lines.append(f"| {name} | {cell.replace(kit.LIBRARY + '__', '')} "
                             f"| {_time(min(limits['max_transition'].values()))} "
                             f"| {_time(min(own.max_transition.values()))} | {pin} | {_capacitance(farads)} "
                             f"| {_capacitance(own.max_capacitance[pin])} |")
    return lines


def write(build, configuration=CONFIGURATION):
    """The summary of the last cell run with the figures of signoff's run of signoff/CONFIGURATION.toml, as
    build/report/summary.md for the CI sample's configuration and summary_CONFIGURATION.md for another."""
    build = Path(build)
    cells = _load(build / "report" / "cells.json", "the cell summary")
    signoff = _load(build / "signoff" / configuration / "report.json", "signoff's report")
    text = render(cells, signoff, reference_medians(build, configuration, signoff), configuration)
    out = build / "report" / ("summary.md" if configuration == CONFIGURATION else f"summary_{configuration}.md")
    out.write_text(text)
    return out
