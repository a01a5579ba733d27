import json
import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from . import coverage, kit, logic
from .netlist import NetlistError, read_mapped

SCRIPT = Path(__file__).resolve().parent.parent / "sta" / "worst_path.tcl"
EDGES = {"^": "rise", "v": "fall"}
FLIP = {"rise": "fall", "fall": "rise"}


class PathError(Exception):
    pass


@dataclass(frozen=True)
class Stage:
    instance: str
    cell: str
    pin: str
    output: str
    in_edge: str
    out_edge: str
    side: tuple
    when: str
    load: float
    next_pin_capacitance: float


def worst_path(library, netlist, top, input_slew, output_load, workdir):
    """Start port, end port and stages of the design's worst path by OpenSTA, with the start rising.

    OpenSTA reads the Verilog netlist, and the cells are read from the Yosys JSON beside it."""
    sta = shutil.which("sta")
    if sta is None:
        raise PathError("OpenSTA (sta) is not on PATH")
    library, netlist, workdir = Path(library), Path(netlist), Path(workdir)
    if not netlist.is_file():
        raise PathError(f"no mapped netlist {netlist}")
    try:
        cells = coverage.read(library.read_text())
        units = kit.header(library)
        mapped = read_mapped(netlist.with_suffix(".json"), top)
    except (OSError, coverage.CoverageError, kit.KitError, NetlistError) as error:
        raise PathError(str(error)) from None

    # timing
    workdir.mkdir(parents=True, exist_ok=True)
    report = workdir / "worst_path.json"
    report.unlink(missing_ok=True)
    environment = {**os.environ, "RIDGE_LIB": str(library), "RIDGE_NETLIST": str(netlist), "RIDGE_TOP": top,
                   "RIDGE_INPUT_SLEW": f"{input_slew / units.time:.9g}",
                   "RIDGE_OUTPUT_LOAD": f"{output_load / units.capacitance:.9g}", "RIDGE_REPORT": str(report)}
    done = subprocess.run([sta, "-no_init", "-no_splash", "-exit", str(SCRIPT)], capture_output=True, text=True,
                          env=environment, stdin=subprocess.DEVNULL)
    output = done.stdout + done.stderr
    (workdir / "worst_path.log").write_text(output)
    flagged = re.search(r"^\s*(Error|Warning)\b.*$", output, re.MULTILINE)
    if flagged:
        raise PathError(f"sta: {flagged.group().strip()}")
    if done.returncode != 0:
        raise PathError(f"sta exits with {done.returncode}")
    if not report.is_file():
        raise PathError(f"sta wrote no report {report.name}")

    start, end, hops = parse_report(report.read_text(), edges(output))
    return start, end, stages(hops, cells, mapped, units, output_load)


def edges(output):
    """Pin -> edge from the lines that sta/worst_path.tcl prints, in path order."""
    found = {}
    for line in output.splitlines():
        match = re.fullmatch(r"edge (\S+) ([v^])", line.strip())
        if not match:
            if line.strip():
                raise PathError(f"sta printed an unexpected line: {line.strip()}")
            continue
        found[match.group(1)] = EDGES[match.group(2)]
    return found


def parse_report(text, pin_edges):
    """Start port, end port and the cells of the report's one path as (instance, cell, pin, output, in_edge,
    out_edge), its edges flipped where needed so that the start rises."""
    try:
        checks = json.loads(text)["checks"]
        if len(checks) != 1:
            raise PathError(f"the sta report holds {len(checks)} paths, not one")
        start, end = checks[0]["startpoint"], checks[0]["endpoint"]
        points = [(point["instance"], point["cell"], point["pin"]) for point in checks[0]["source_path"]]
    except (ValueError, KeyError, IndexError, TypeError) as error:
        raise PathError(f"unreadable sta report: {type(error).__name__} {error}") from None
    if [pin for _, _, pin in points] != list(pin_edges):
        raise PathError("the sta report and the printed edges name different pins")
    if not points:
        raise PathError("the sta report's path is empty")
    flip = pin_edges[points[0][2]] == "fall"
    edge = {pin: FLIP[found] if flip else found for pin, found in pin_edges.items()}

    cells = [point for point in points if point[0]]
    if len(cells) % 2:
        raise PathError(f"the sta report's path holds {len(cells)} cell pins, not pairs")
    hops = []
    for (instance, cell, pin), (other, _, output) in zip(cells[::2], cells[1::2]):
        if other != instance or not pin.startswith(instance + "/") or not output.startswith(instance + "/"):
            raise PathError(f"the sta report's path enters {pin} and leaves {output}")
        hops.append((instance, cell, pin[len(instance) + 1:], output[len(instance) + 1:], edge[pin], edge[output]))
    return start, end, hops


def stages(hops, library, mapped, units, output_load):
    cells = {cell.args[0]: cell for cell in library.children("cell")}
    instances = {instance.name: instance for instance in mapped.instances}
    primary = {port.net for port in mapped.ports if port.direction == "output"}

    def pins(cell):
        if cell not in cells:
            raise PathError(f"{cell} is not in the library")
        return {pin.args[0]: pin for pin in cells[cell].children("pin")}

    def capacitance(cell, pin):
        try:
            return float(pins(cell)[pin].attributes["capacitance"]) * units.capacitance
        except (KeyError, ValueError):
            raise PathError(f"{cell} pin {pin} has no capacitance in the library") from None

    def sinks(net):
        for instance in mapped.instances:
            cell = kit.full_name(instance.cell)
            for pin, wired in instance.pins.items():
                if wired == net and pin in pins(cell) and pins(cell)[pin].attributes.get("direction") == "input":
                    yield capacitance(cell, pin)

    found = []
    for number, (name, cell, pin, output, in_edge, out_edge) in enumerate(hops):
        instance = instances.get(name)
        if instance is None or kit.full_name(instance.cell) != cell:
            raise PathError(f"{mapped.top} has no {cell} {name}")
        where = f"{cell} {name} {pin} -> {output}"
        group = pins(cell)
        inputs = [p for p, g in group.items() if g.attributes.get("direction") == "input"]
        function = group[output].attributes.get("function") if output in group else None
        if pin not in inputs or not function:
            raise PathError(f"{where}: the library has no such arc")

        # side state
        sense = "positive_unate" if in_edge == out_edge else "negative_unate"
        try:
            table = {tuple(v[p] for p in inputs): int(logic.evaluate(function, v)) for v in logic.vectors(inputs)}
            sides = [side for side, found_sense in logic.sensitizing(inputs, table, pin) if found_sense == sense]
            if not sides:
                raise PathError(f"{where}: no side state gives {in_edge} to {out_edge}")
            arcs = [t for t in group[output].children("timing") if t.attributes.get("related_pin") == pin]
            conditions = [t.attributes["when"] for t in arcs if "when" in t.attributes
                          and t.attributes.get("timing_sense") == sense
                          and logic.evaluate(t.attributes["when"], sides[0])]
        except logic.LogicError as error:
            raise PathError(f"{where}: {error}") from None
        if any("when" in t.attributes for t in arcs) and not conditions:
            raise PathError(f"{where}: no {sense} arc's when holds for {logic.when_text(sides[0])}")

        # loads
        net = instance.pins[output]
        load = sum(sinks(net)) + (output_load if net in primary else 0.0)
        following = capacitance(hops[number + 1][1], hops[number + 1][2]) if number + 1 < len(hops) else 0.0
        found.append(Stage(name, cell.removeprefix(kit.LIBRARY + "__"), pin, output, in_edge, out_edge,
                           tuple(sorted(sides[0].items())), conditions[0] if conditions else "", load, following))
    if not found:
        raise PathError(f"the worst path of {mapped.top} passes no cell")
    return found
