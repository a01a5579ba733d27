import json
import math
import re
import textwrap
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np

from . import corners, coverage, deck, generator, kit
from .liberty import COPIED, QUOTED, number

MACRO = generator.MACRO
SUPPLIES = generator.LIBRARY_SUPPLIES
TEMPS = generator.LIBRARY_TEMPS
CHECK_POINT = "tt_025C_0v40"
# the written library against a second simulation of the macro netlist with the same load
CHECK_V = 1e-3
CHECK_SHARE = 0.02
PG_PINS = (("VPWR", "primary_power", None), ("VGND", "primary_ground", None), ("VBSP", "nwell", "output"),
           ("VBSN", "pwell", "output"))
CONFIGURATION = "fbb_gen_grid"
# the loaded bench in signoff may differ from a library's voltage_map by this much, as for the fbb library in CI
BENCH_TOLERANCE_V = 0.010
TRANSISTOR = re.compile(r"^\s*x\S*\s.*\bsky130_fd_pr__[np]fet\w*", re.IGNORECASE)


class MacroError(Exception):
    pass


@dataclass(frozen=True)
class Point:
    """The loaded macro at rest at one operating point: its outputs, V, and its currents, A."""
    name: str
    vdd: float
    temp: float
    vbsp: float          # the VBSP output, the VPB of the biased cells
    vbsn: float          # the VBSN output, the VNB of the biased cells
    pbb: bool            # the PBB applies its bias
    nbb: bool
    supply: float        # into the macro's VPWR
    nwell: float         # returned by the n-wells through VBSP to VGND
    pwell: float         # delivered by VBSN into the p-wells, from the macro's VPWR
    load_supply: float   # the load's own supply current

    @property
    def leakage(self):
        return self.supply * self.vdd

    @property
    def withdrawn(self):
        """The outputs whose bias is withdrawn, each with the rail that it then holds."""
        found = []
        if not self.pbb:
            found.append(f"VBSP at VPWR ({self.vbsp:.3f} V)")
        if not self.nbb:
            found.append(f"VBSN at VGND ({self.vbsn:.3f} V)")
        return found


def point_of(curve, vdd):
    """The macro's point at vdd from the loaded sweep of its temperature, whose macro currents are metered."""
    if curve.macro is None or curve.nwell is None or curve.pwell is None:
        raise MacroError(f"the loaded sweep at {curve.temp:g} C carries no metered macro currents")
    found = generator.bias_point(curve, vdd)
    supply = curve.at(vdd, "macro")
    if not supply > 0:
        raise MacroError(f"the macro draws {supply:.4g} A from VPWR at {vdd:g} V and {curve.temp:g} C")
    return Point(corners.point_name(curve.temp, vdd), vdd, curve.temp, found.vpb, found.vnb, found.pbb, found.nbb,
                 supply, curve.at(vdd, "nwell"), curve.at(vdd, "pwell"), curve.at(vdd, "supply") - supply)


def points(curves, names=None):
    """The grid's points in order, or those named; a name outside the grid or without its sweep fails."""
    grid = {corners.point_name(temp, vdd): (temp, vdd) for temp in TEMPS for vdd in SUPPLIES}
    chosen = list(grid) if names is None else list(names)
    unknown = [name for name in chosen if name not in grid]
    if unknown:
        raise MacroError(f"{', '.join(unknown)} is not an operating point of the grid")
    found = []
    for name in chosen:
        temp, vdd = grid[name]
        curve = curves.get(("loaded", temp))
        if curve is None:
            raise MacroError(f"{name}: the generator study has no loaded sweep at {temp:g} C")
        found.append(point_of(curve, vdd))
    return found


def drawn_area(text, extent=deck.DIFFUSION_UM):
    """The sum over the netlist's transistors of W (L + 2 extent) m in um2: gate and both diffusions."""
    total, count = 0.0, 0
    for statement in deck.statements(text):
        if not TRANSISTOR.match(statement):
            continue
        values = dict(re.findall(r"\b(w|l|m)\s*=\s*([^\s=]+)", statement, re.IGNORECASE))
        values = {key.lower(): value for key, value in values.items()}
        try:
            width, length = float(values["w"]), float(values["l"])
            copies = float(values.get("m", 1))
        except (KeyError, ValueError):
            raise MacroError(f"transistor without a numeric w, l or m: {statement.split()[0]}") from None
        if not (width > 0 and length > 0 and copies >= 1):
            raise MacroError(f"transistor {statement.split()[0]} is drawn {width:g}/{length:g} um, m={copies:g}")
        total += width * (length + 2 * extent) * copies
        count += 1
    if not count:
        raise MacroError("the macro netlist holds no transistor")
    return total


def library_name(point):
    return f"{MACRO}__{point.name}"


def _nano(value):
    return f"{value * 1e9:.4g} nA"


def text(point, header, command, area, counts):
    load = ", ".join(f"{name.split('__')[-1]} {count}" for name, count in sorted(counts.items()))
    rest = generator.REST
    if point.pbb and point.nbb:
        state = "Both generators apply their bias here."
    else:
        state = (f"The macro withdraws {'one bias' if point.pbb or point.nbb else 'both biases'} here: "
                 + " and ".join(point.withdrawn) + ".")
    notes = [f"Generated by ridge-bias ({command}) from its own generator study at {point.name}: VDD {point.vdd:g} V, "
             f"{point.temp:g} C, the kit's tt models, gmin {generator.GMIN:g} S.",
             f"VBSP and VBSN carry the wells of {generator.ADDER[1]} as mapped for that study ({load}), its inputs "
             f"held at a = 0x{rest['a']:02x}, b = 0x{rest['b']:02x} and carry_in = {rest['carry_in']}, and the "
             f"voltage_map holds the loaded outputs.", state,
             f"cell_leakage_power is the current into VPWR at rest with that load ({_nano(point.supply)}) times VDD.",
             f"It includes the {_nano(point.pwell)} that VBSN delivers into the p-wells.",
             f"The {_nano(point.nwell)} that the n-wells return through VBSP flows to VGND and is not drawn from VPWR, "
             f"and the load's own supply current ({_nano(point.load_supply)}) is the load's, so neither is included.",
             "The macro has no layout, so its area is the sum of the drawn areas of its transistors, "
             f"W (L + 2 x {deck.DIFFUSION_UM:g} um) times the multiplier for each, which covers the gate and both "
             "diffusions but no well, spacing or wiring."]
    wrapped = textwrap.wrap(" ".join(notes), 112)
    out = ["/* " + wrapped[0]] + ["   " + line for line in wrapped[1:]]
    out[-1] += " */"
    out += [f'library ("{library_name(point)}") {{', '    technology ("cmos");']
    for key in COPIED:
        value = header.values[key]
        out.append(f'    {key} : "{value}";' if key in QUOTED else f"    {key} : {value};")
    scale, unit = header.capacitive_raw
    out.append(f'    capacitive_load_unit ({scale}, "{unit}");')
    out += ["    nom_process : 1;", f"    nom_temperature : {number(point.temp)};",
            f"    nom_voltage : {number(point.vdd)};",
            f'    operating_conditions ("{point.name}") {{', "        process : 1;",
            f"        temperature : {number(point.temp)};", f"        voltage : {number(point.vdd)};",
            '        tree_type : "balanced_tree";', "    }",
            f'    default_operating_conditions : "{point.name}";']
    for name, value in (("VPWR", point.vdd), ("VGND", 0.0), ("VBSP", point.vbsp), ("VBSN", point.vbsn)):
        out.append(f'    voltage_map ("{name}", {number(value)});')
    leakage = number(point.leakage / header.leakage_power)
    out += [f'    cell ("{MACRO}") {{',
            f"        area : {number(area)};",
            "        dont_use : true;",
            "        dont_touch : true;",
            "        is_macro_cell : true;",
            f"        cell_leakage_power : {leakage};",
            "        leakage_power () {",
            '            related_pg_pin : "VPWR";',
            f"            value : {leakage};",
            "        }"]
    for name, kind, direction in PG_PINS:
        out += [f'        pg_pin ("{name}") {{', f"            pg_type : {kind};"]
        if direction:
            out.append(f"            direction : {direction};")
        out += [f'            voltage_name : "{name}";', "        }"]
    out += ["    }", "}"]
    return "\n".join(out) + "\n"


def write(found, folder, header, command, sizes, counts):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    area = drawn_area(generator.subckts(sizes))
    paths = {}
    for point in found:
        path = folder / f"{library_name(point)}.lib"
        path.write_text(text(point, header, command, area, counts))
        paths[point.name] = path
    return paths


# reading a written library back

def read_library(path):
    """The voltage_map, leakage (W) and pg_pins of a macro library, which must hold exactly the one cell."""
    path = Path(path)
    if not path.is_file():
        raise MacroError(f"no macro library {path}")
    try:
        library = coverage.read(path.read_text())
        unit = kit._unit(library.attributes["leakage_power_unit"], "W")
    except (coverage.CoverageError, kit.KitError, KeyError) as error:
        raise MacroError(f"{path}: {error}") from None
    voltages = {}
    for args in library.complex.get("voltage_map", []):
        if len(args) != 2 or args[0] in voltages:
            raise MacroError(f"{path}: voltage_map {args} is garbled or given twice")
        voltages[args[0]] = _float(args[1], f"{path}: voltage_map {args[0]}")
    missing = [name for name, _, _ in PG_PINS if name not in voltages]
    if missing:
        raise MacroError(f"{path}: no voltage_map for {', '.join(missing)}")
    cells = library.children("cell")
    if [c.args for c in cells] != [[MACRO]]:
        raise MacroError(f"{path}: the library holds {[c.args for c in cells]}, not the one cell {MACRO}")
    cell = cells[0]
    for key in ("dont_use", "dont_touch"):
        if cell.attributes.get(key) != "true":
            raise MacroError(f"{path}: {MACRO} is not {key}")
    pins = {group.args[0]: group.attributes for group in cell.children("pg_pin")}
    for name, kind, direction in PG_PINS:
        found = pins.get(name, {})
        if found.get("pg_type") != kind or found.get("direction") != direction or found.get("voltage_name") != name:
            raise MacroError(f"{path}: pg_pin {name} is not {kind}" + (f", {direction}" if direction else "")
                             + f" on voltage {name}")
    leakage = _float(cell.attributes.get("cell_leakage_power"), f"{path}: cell_leakage_power") * unit
    groups = cell.children("leakage_power")
    if len(groups) != 1 or groups[0].attributes.get("related_pg_pin") != "VPWR":
        raise MacroError(f"{path}: {MACRO} needs one leakage_power group on VPWR")
    if _float(groups[0].attributes.get("value"), f"{path}: leakage_power") * unit != leakage:
        raise MacroError(f"{path}: the leakage_power group and cell_leakage_power differ")
    return {"voltages": voltages, "leakage": leakage, "area": _float(cell.attributes.get("area"), f"{path}: area")}


def _float(text, what):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise MacroError(f"{what} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise MacroError(f"{what} is not finite")
    return value


# the second simulation: the macro netlist alone with the same load, at one operating point

CHECK_VECTORS = ("v(vdd)", "v(vbsp_node)", "v(vbsn_node)", "i(vpwr_meter)", "i(vbsp_meter)", "i(vbsn_meter)")


def check_deck(point, netlist_path, load_path):
    return deck.make(f"{MACRO} operating point {point.name}", "macro_op.sp", point.temp, vectors=CHECK_VECTORS,
                     study="macro", generator=True, label=point.name, macro=MACRO, load=generator.LOAD,
                     netlist=Path(netlist_path).resolve(), load_netlist=Path(load_path).resolve(),
                     vdd=f"{point.vdd:g}", model_lib=kit.model_lib(), section="tt", gmin=f"{generator.GMIN:g}",
                     abstol=f"{generator.ABSTOL:g}")


def simulated(plot):
    """The second simulation's outputs and the current into VPWR."""
    found = {}
    for name in CHECK_VECTORS:
        try:
            values = np.atleast_1d(plot[name].real)
        except Exception as error:
            raise MacroError(f"the macro's operating point lacks {name}: {error}") from None
        if values.size != 1 or not np.isfinite(values[0]):
            raise MacroError(f"the macro's operating point holds no single finite {name}")
        found[name] = float(values[0])
    return {"VPWR": found["v(vdd)"], "VGND": 0.0, "VBSP": found["v(vbsp_node)"], "VBSN": found["v(vbsn_node)"],
            "supply": found["i(vpwr_meter)"], "nwell": -found["i(vbsp_meter)"], "pwell": found["i(vbsn_meter)"]}


def compare(library, found, volts=CHECK_V, share=CHECK_SHARE):
    """The written library against the second simulation: each voltage_map within volts, the leakage within share.

    Returns the differences; a miss raises."""
    differences = {}
    for name, _, _ in PG_PINS:
        differences[name] = library["voltages"][name] - found[name]
        if abs(differences[name]) > volts:
            raise MacroError(f"voltage_map {name} is {library['voltages'][name]:.4f} V, the macro netlist gives "
                             f"{found[name]:.4f} V")
    leakage = found["supply"] * found["VPWR"]
    if not leakage > 0:
        raise MacroError(f"the macro netlist draws {found['supply']:.4g} A from VPWR")
    differences["leakage"] = library["leakage"] / leakage - 1
    if abs(differences["leakage"]) > share:
        raise MacroError(f"cell_leakage_power is {library['leakage']:.4g} W, the macro netlist gives "
                         f"{leakage:.4g} W")
    return differences


def check(runner, point, library_path, netlist_path, load_path):
    made = check_deck(point, netlist_path, load_path)
    plot = runner.read([made], "macro")[made.digest][0]
    found = simulated(plot)
    differences = compare(read_library(library_path), found)
    return {"point": point.name, "simulated": found, "differences": differences}


# report and signoff

def report_section(found, checked=None):
    lines = ["## Macro library", "",
             f"build/lib/{MACRO}__POINT.lib holds the macro at each operating point below, loaded by the wells of "
             f"{generator.ADDER[1]} at rest. The leakage is the current into the macro's VPWR times VDD, and holds "
             "the current that VBSN delivers into the p-wells. The current that the n-wells return through VBSP "
             "flows to VGND, part of it from the p-wells through the junction between the wells, and is not drawn "
             "from VPWR. It is given beside the leakage with the load's own supply current, and neither is in it.",
             "",
             "| point | VBSP (V) | VBSN (V) | withdrawn | macro I_VPWR (nA) | leakage (nW) | into the p-wells (nA) "
             "| from the n-wells (nA) | load's supply (nA) |",
             "|---|---|---|---|---|---|---|---|---|"]
    for p in found:
        withdrawn = ", ".join(p.withdrawn) or "none"
        lines.append(f"| {p.name} | {p.vbsp:.3f} | {p.vbsn:.3f} | {withdrawn} | {p.supply * 1e9:.4g} "
                     f"| {p.leakage * 1e9:.4g} | {p.pwell * 1e9:.4g} | {p.nwell * 1e9:.4g} "
                     f"| {p.load_supply * 1e9:.4g} |")
    lines.append("")
    if checked:
        sim, diff = checked["simulated"], checked["differences"]
        lines += [f"At {checked['point']} an operating point of the macro netlist alone (build/generator/{MACRO}.sp) "
                  f"with the same load gives VBSP {sim['VBSP']:.4f} V, VBSN {sim['VBSN']:.4f} V and "
                  f"{sim['supply'] * 1e9:.4g} nA into VPWR. The written library differs by "
                  f"{diff['VBSP'] * 1e3:+.2f} mV, {diff['VBSN'] * 1e3:+.2f} mV and {diff['leakage'] * 100:+.3f}% of "
                  f"leakage, against {CHECK_V * 1e3:g} mV and {CHECK_SHARE:.0%}.", ""]
    return "\n".join(lines)


def summary(found, checked=None):
    return {"points": [asdict(p) | {"leakage_w": p.leakage} for p in found], "check": checked}


def configuration(found, command):
    """signoff's configuration of the macro library at every point, with the loaded bench held to each
    voltage_map."""
    lines = [f"# generated by `{command}` (ridgebias/macro.py) from the operating points of its generator study; the",
             "# macro library at each of them, and signoff's loaded bench held to its voltage_map",
             'kind = "models"', 'kit = "sky130"', ""]
    for p in found:
        lines += ["[[corner]]", f'name = "{p.name}"', 'process = "tt"', f"vdd = {p.vdd:g}", f"temp = {p.temp:g}",
                  f'lib = ["build/lib/{library_name(p)}.lib"]', ""]
    lines += ["[library]", f'cells = ["{MACRO}"]', "",
              "[[cell]]", f'name = "{MACRO}"', f'netlist = "build/generator/{MACRO}.sp"', 'bench = "generator_loaded"',
              'reason = "a bias generator has no logic and no timing arc; its loaded bench and the rows below stand in"',
              "", "[[bench]]", 'name = "generator_loaded"', f'cell = "{MACRO}"',
              'command = "env PYTHONPATH=. build/venv/bin/python -m ridgebias.cli bench-generator --loaded"', ""]
    for p in found:
        for well, figure, value in (("VBSP", "vpb", p.vbsp), ("VBSN", "vnb", p.vbsn)):
            lines += ["[[spec]]", f'name = "{well.lower()}_map_{p.name}"', f'figure = "generator_loaded.{figure}"',
                      f"min = {value - BENCH_TOLERANCE_V:.3f}", f"max = {value + BENCH_TOLERANCE_V:.3f}",
                      'unit = "V"', f'corners = ["{p.name}"]', 'reason = "the voltage_map of this point\'s library"',
                      f'about = "{well} of the loaded macro within {BENCH_TOLERANCE_V * 1e3:g} mV of the voltage_map '
                      f'of {library_name(p)}"', ""]
    lines += ["# gmin: the generator's nodes carry femtoamperes, which the default of 1e-12 S would swamp",
              "[spice]", f'options = "gmin={generator.GMIN:g}"']
    return "\n".join(lines) + "\n"


def write_all(result, build, command, header, names=None, root=None, runner=None, netlists=None):
    """The macro libraries of the study's points, checked at CHECK_POINT where it is among them; with root, the
    signoff configuration of them all. Returns the report section."""
    found = points(result.curves, names)
    paths = write(found, Path(build) / "lib", header, command, result.sizes, result.load.counts)
    checked = None
    if runner is not None and CHECK_POINT in paths:
        point = next(p for p in found if p.name == CHECK_POINT)
        checked = check(runner, point, paths[CHECK_POINT], *netlists)
    folder = Path(build) / "report"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "macro.json").write_text(json.dumps(summary(found, checked), indent=1) + "\n")
    if root is not None:
        (Path(root) / "signoff" / f"{CONFIGURATION}.toml").write_text(configuration(found, command))
    return report_section(found, checked), paths
