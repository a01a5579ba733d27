"""The operating-point grid of the main job: its report and the signoff configuration of its libraries."""
import json
import os
from pathlib import Path

from . import cells, kit
from .report import _capacitance, _time, left_out_section

CONFIGURATION = "ridge_grid"
FULL_NAMES = [kit.full_name(cell) for cell in ("fa_1", "a21oi_2", "mux2i_1", "nand3_4", "inv_8", "o2bb2ai_1",
                                                "buf_2", "nand2_1", "xor2_1")]


class GridError(Exception):
    pass


def _worst(entry):
    """The cell centre of a corner that stands nearest the unseen-points bound, or past it: (cell, figures)."""
    worst = None
    for cell, data in entry["cells"].items():
        found = data.get("worst_centre")
        if not isinstance(found, dict) or "score" not in found:
            raise GridError(f"{cell} lacks its worst cell centre")
        if worst is None or found["score"] > worst[1]["score"]:
            worst = (cell, found)
    return worst


def _range(entry):
    """The library's max_transition and the least and greatest max_capacitance of its outputs."""
    reach = entry.get("coverage")
    if not isinstance(reach, dict) or not isinstance(reach.get("range"), dict):
        raise GridError("the library's read-back holds no range")
    transitions, loads = [], []
    for cell, limits in reach["range"].items():
        transitions += list(limits["max_transition"].values())
        loads += list(limits["max_capacitance"].values())
    if not transitions or not loads:
        raise GridError("the library states no max_transition or max_capacitance")
    return min(transitions), min(loads), max(loads)


def render(summary, withdrawn, cost, command, wall, cores):
    """The grid report: per corner the cells written and left out, the stated range, the worst unseen-points
    figure, the wells and the cost; the whole run's wall time and CPU."""
    lines = ["# Operating-point grid", "",
             f"Made by `{command}` on a {cores}-core machine. Every corner characterises the nine library cells from "
             "the project's Magic extraction; a corner's cost is that of its own cell decks, and a deck read from "
             "the cache costs nothing.", "",
             "| corner | VDD (V) | T (C) | VPB (V) | VNB (V) | cells written | left out | max_transition "
             "| max_capacitance | worst unseen points | decks | transients | CPU-s |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for name, entry in summary.items():
        row = cost.get(f"cells {name}")
        if row is None:
            raise GridError(f"{name}: the run's ledger holds no cell decks of this corner")
        if entry["library"]:
            transition, least, greatest = _range(entry)
            cell, worst = _worst(entry)
            unseen = (f"{cells.INTERVAL_FACTOR * worst['pct']:.2f}% ({_time(cells.INTERVAL_FACTOR * worst['error'])})"
                      f", {worst['score']:.2f} of the bound, {cell} {worst['arc']} {worst['quantity']}")
            reach = (_time(transition), f"{_capacitance(least)} to {_capacitance(greatest)}")
        else:
            reach, unseen = ("no library", ""), ""
        lines.append(f"| {name} | {entry['vdd']:.2f} | {entry['temp']:g} | {entry['vpb']:.3f} | {entry['vnb']:.3f} "
                     f"| {len(entry['cells'])} | {len(entry['excluded'])} | {reach[0]} | {reach[1]} | {unseen} "
                     f"| {row['decks']} ({row['cached']} from cache) | {row['transients']} | {row['cpu']:.0f} |")
    lines += ["", "The unseen-points figure is 1.15 times the worst cell centre's interpolation error, against the "
              "specification's 5% or 2 ps; max_capacitance runs from the least to the greatest over the outputs of "
              "the library.", ""]
    lines += ["## Withdrawn bias", ""]
    if withdrawn:
        lines += ["Where the loaded generator withdraws both biases the fbb library equals the zbb one, and none is "
                  "written.", "", "| corner | VPB (V) | VNB (V) | equals |", "|---|---|---|---|"]
        lines += [f"| {name} | {found['vpb']:.3f} | {found['vnb']:.3f} | {name[:-3]}zbb |"
                  for name, found in withdrawn.items()]
    else:
        lines.append("The generator applies a bias at every operating point of the grid.")
    lines += left_out_section(summary)
    total = sum(row["cpu"] for row in cost.values())
    lines += ["", "## Run", "", f"{wall / 60:.0f} minutes of wall time, {total:.0f} CPU-seconds of ngspice in all "
              f"studies of the run, on {cores} cores.", "", "| study | decks run | from cache | failed | transients "
              "| CPU-s |", "|---|---|---|---|---|---|"]
    lines += [f"| {study} | {row['decks']} | {row['cached']} | {row['failed']} | {row['transients']} | {row['cpu']:.0f} |"
              for study, row in cost.items()]
    return "\n".join(lines) + "\n"


def configuration(summary, command):
    """signoff's configuration of every written library of the grid, and the pending rows of what is left out:
    a cell as ridge_grid:liberty:CELL/CORNER/present, a corner without a library as ridge_grid:liberty:CORNER/present."""
    lines = [f"# generated by `{command}` (ridgebias/grid.py) from the corners and biases of its run; the nine library",
             "# cells at every operating point of the grid that the run wrote",
             'kind = "models"', 'kit = "sky130hd"', ""]
    pending = []
    for name, entry in summary.items():
        lines += ["[[corner]]", f'name = "{name}"', f"vdd = {entry['vdd']:g}", f"temp = {entry['temp']:g}"]
        if entry["library"]:
            lines.append(f'lib = ["build/lib/{Path(entry["library"]).name}"]')
        else:
            pending.append((f"{CONFIGURATION}:liberty:{name}/present", "no cell was kept"))
        reason = "the kit ships no Liberty below 1.28 V" + (" and none with forward-biased wells"
                                                            if name.endswith("_fbb") else "")
        lines += [f'unlike_kit = "{reason}"', f"params = {{vpb = {entry['vpb']:g}, vnb = {entry['vnb']:g}}}", ""]
        for left in entry["excluded"]:
            pending.append((f"{CONFIGURATION}:liberty:{kit.full_name(left['cell'])}/{name}/present", left["reason"]))
    lines += ["[library]", "cells = ["] + [f'    "{cell}",' for cell in FULL_NAMES] + ["]"]
    lines += ['bias = {VPB = "vpb", VNB = "vnb"}',
              "# the project's own Magic extraction of the kit's layouts, which every corner simulates",
              'extracted = "build/extract/{cell}.spice"', "",
              "# the characteriser runs every deck at this gmin", "[spice]", 'options = "gmin=1e-15"']
    return "\n".join(lines) + "\n", pending


def merge_pending(text, rows, prefix=f"{CONFIGURATION}:liberty:"):
    """signoff/pending with the rows under prefix, what this configuration left out, replaced by rows, which go
    where the first of them stood, or else before the first todo row. Other rows of the configuration, such as
    signoff's findings on a written library, stay."""
    lines = text.splitlines(keepends=True)
    mine = [n for n, line in enumerate(lines) if line.startswith(prefix)]
    kept = [line for line in lines if not line.startswith(prefix)]
    if mine:
        at = mine[0]
    else:
        at = next((n for n, line in enumerate(kept) if line.startswith("todo:")), len(kept))
    if kept and at == len(kept) and not kept[-1].endswith("\n"):
        kept[-1] += "\n"
    return "".join(kept[:at] + [f"{key}  {reason}\n" for key, reason in rows] + kept[at:])


def write(summary, withdrawn, ledger, build, command, wall, root):
    """Writes build/report/grid.md and grid.json, and the signoff configuration signoff/ridge_grid.toml with its
    pending rows beside it in build/report/grid_pending.txt and in signoff/pending, where they replace the rows of
    the last run. summary holds the grid's corners alone."""
    build = Path(build)
    folder = build / "report"
    folder.mkdir(parents=True, exist_ok=True)
    cores = os.cpu_count() or 1
    points = {name: {"vdd": p.vdd, "temp": p.temp, "vpb": p.vpb, "vnb": p.vnb} for name, p in withdrawn.items()}
    text = render(summary, points, ledger.rows, command, wall, cores)
    (folder / "grid.md").write_text(text)
    (folder / "grid.json").write_text(json.dumps({"corners": summary, "withdrawn": points, "cost": ledger.rows,
                                                  "wall_s": wall, "cores": cores}, indent=1) + "\n")
    config, pending = configuration(summary, command)
    (Path(root) / "signoff" / f"{CONFIGURATION}.toml").write_text(config)
    (folder / "grid_pending.txt").write_text("".join(f"{key}  {reason}\n" for key, reason in pending))
    listed = Path(root) / "signoff" / "pending"
    if not listed.is_file():
        raise GridError(f"{listed} is missing")
    listed.write_text(merge_pending(listed.read_text(), pending))
    return folder / "grid.md"
