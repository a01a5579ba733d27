from dataclasses import dataclass, replace
from pathlib import Path

from . import deck, generator, kit, kits, logic, measure, netlist, synth
from .kit import KitError

KIT = kits.SG13G2
STUDY = "sg13g2 cells"
PREFIX = "sg13g2_"
NETLIST = "sg13g2_stdcell_wells.spice"
RAILS = {"VPB": "VDD", "VNB": "VSS"}
WELL_PINS = tuple(RAILS)

# the terminal of each kit device that lies in a well, and that well's pin
WELL_TERMINALS = {
    "sg13_lv_nmos": (3, "VNB"),
    "sg13_hv_nmos": (3, "VNB"),
    "sg13_lv_pmos": (3, "VPB"),
    "sg13_hv_pmos": (3, "VPB"),
    "dantenna": (0, "VNB"),
    "dpantenna": (1, "VPB"),
}
# elements without a well terminal
NO_WELL = ("r", "c", "l")

BANNER = ("* {cells} with the wells of every cell on two pins of their own, VPB for the n-well and VNB for the "
          "p-well,\n"
          "* after the cell's own pins: every PMOS bulk is moved from VDD to VPB and every NMOS bulk from VSS to VNB\n"
          "* it describes cells whose wells are separated from the rails, which the kit's layouts don't draw\n"
          "* written by ridge-bias from {source} of the kit {pdk}\n")

# the load draws picoamperes from its n-wells at -15 C, so abstol sits far below its 1 pA default
ABSTOL = 1e-21
# every current read must lie this far above abstol
ABSTOL_MARGIN = 1000.0
LEVEL_MARGIN = 0.1
# the logic of each vector comes from the cell at the kit's own supply with its wells at the rails
REFERENCE_VDD = 1.2
WELL_VDD = 0.40
WELL_TEMPS = (-15.0, 25.0, 75.0)


class CellsError(Exception):
    pass


def _fail(number, text):
    raise CellsError(f"line {number}: {text}")


def _statements(text):
    """(line number, statement, line) for each statement with its continuation lines joined, and for each comment
    or blank line, whose statement is None."""
    found = []
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if stripped.startswith("+") and found and found[-1][1] is not None:
            first, statement, _ = found[-1]
            found[-1] = (first, f"{statement} {stripped[1:].strip()}", None)
        elif not stripped or stripped.startswith("*"):
            found.append((number, None, line))
        else:
            found.append((number, stripped, None))
    return found


def _model_index(words):
    """The index of a subcircuit instance's model name: the last word before its parameters."""
    end = next((i for i, word in enumerate(words) if "=" in word), len(words))
    return end - 1


def rewired(text):
    """The kit's cell netlist with VPB and VNB appended to the pins of each .subckt and every well terminal moved
    from its rail to them."""
    lines, cell = [], None
    for first, statement, line in _statements(text):
        if statement is None:
            lines.append(line)
            continue
        words = statement.split()
        head = words[0].lower()

        # cell pins
        if head == ".subckt":
            if len(words) < 2:
                _fail(first, "a .subckt without a name")
            if cell is not None:
                _fail(first, f".subckt {words[1]} inside {cell}")
            cell = words[1]
            end = next((i for i, word in enumerate(words) if "=" in word or word.lower() == "params:"), len(words))
            clash = sorted({word.upper() for word in words[2:end]} & set(WELL_PINS))
            if clash:
                _fail(first, f"{cell} already has a pin {clash[0]}")
            lines.append(" ".join(words[:end] + list(WELL_PINS) + words[end:]))
            continue
        if head == ".ends":
            if cell is None:
                _fail(first, ".ends without a .subckt")
            cell = None
            lines.append(statement)
            continue
        if head.startswith("."):
            lines.append(statement)
            continue

        # devices
        where = f"{cell} {words[0]}" if cell else words[0]
        if head[0] in NO_WELL:
            lines.append(statement)
            continue
        if cell is None:
            _fail(first, f"device {where} lies outside any .subckt, so it has no wells to move to")
        index = _model_index(words) if head[0] == "x" else -1
        model = words[index].lower() if index > 0 else ""
        if model not in WELL_TERMINALS:
            _fail(first, f"{where} is {model or 'an element'} of no known kind, so its well terminal is not known")
        terminal, well = WELL_TERMINALS[model]
        nodes = words[1:index]
        if terminal >= len(nodes):
            _fail(first, f"{where} has {len(nodes)} nodes, too few for a {model}")
        found = nodes[terminal]
        if found.upper() in WELL_PINS:
            _fail(first, f"{where} has its well terminal on {found}, a net name that the well pins take")
        if found.upper() != RAILS[well]:
            other = next((rail for rail in RAILS.values() if rail != RAILS[well]), "")
            kind = "the other rail" if found.upper() == other else "neither rail"
            _fail(first, f"{where}, a {model}, has its well terminal on {found}, {kind}; it belongs on "
                         f"{RAILS[well]}")
        words[1 + terminal] = well
        lines.append(" ".join(words))
    if cell is not None:
        raise CellsError(f".subckt {cell} has no .ends")
    return "\n".join(lines) + "\n"


def kit_netlist():
    path = KIT.root() / KIT.cell_netlist
    if not path.is_file():
        raise KitError(f"{KIT.name} has no cell netlist {KIT.cell_netlist}")
    return path


def kit_liberty():
    path = KIT.root() / KIT.cell_liberty
    if not path.is_file():
        raise KitError(f"{KIT.name} has no cell Liberty {KIT.cell_liberty}")
    return path


def write(folder):
    """Writes the rewired netlist into folder, only on a change; returns its path."""
    source = kit_netlist()
    banner = BANNER.format(cells=KIT.cells, source=KIT.cell_netlist, pdk=KIT.pdk)
    try:
        text = banner + rewired(source.read_text(errors="replace"))
    except CellsError as error:
        raise CellsError(f"{source}: {error}") from None
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / NETLIST
    kit._write_changed(path, text)
    return path


def library(path):
    """The rewired cells as netlist.read_mapped takes them; VPB and VNB are power pins as VDD and VSS are."""
    return netlist.Library(KIT.cells, PREFIX, (("VDD", "VPWR"), ("VSS", "VGND"), ("VPB", "VPB"), ("VNB", "VNB")),
                           Path(path))


# the load

def adder_load(workdir):
    """The wells of rtl/ks8.v mapped onto the kit's cells, with every bulk on VPB or VNB, as a generator load."""
    workdir = Path(workdir).resolve()
    verilog, top = generator.ADDER

    # the sky130 load is held to LOAD_CELLS because it maps onto the project's own library, which gains cells;
    # the kit's Liberty does not change with the project, so it is mapped whole
    synth.map_design(kit_liberty(), generator.ROOT / verilog, top, workdir, keep=False)
    cells = write(workdir)
    mapped = netlist.read_mapped(workdir / f"{top}_mapped.json", top, library(cells))

    # no junction between the wells: the kit's cells sit on the common substrate, and the kit's one model of an
    # isolated p-well, the isolbox of its diode models, has no place or area in these layouts to size it by
    return replace(generator.load_of(mapped), cells=cells)


def _common(netlist_path):
    return dict(model_lib=KIT.model_lib(), section=KIT.sections["typical"], cell_netlist=netlist_path,
                abstol=f"{ABSTOL:g}", control="\n".join(KIT.control_lines()))


@dataclass(frozen=True)
class WellCurrents:
    temp: float
    nwell: float     # out of the n-wells into VPB
    pwell: float     # from VNB into the p-wells
    supply: float    # from VDD


LOAD_VECTORS = ("i(vdd)", "i(vpb)", "i(vnb)")


def load_deck(load, temp, vdd=WELL_VDD, vpb=0.0, vnb=WELL_VDD):
    label = f"{temp:g}C {vdd:g}V vpb {vpb:g} vnb {vnb:g}"
    return deck.make(f"sg13g2 load wells {label}", "sg13g2_load.sp", temp, vectors=LOAD_VECTORS, study=STUDY,
                     part="load", label=label, vdd=f"{vdd:g}", vpb=f"{vpb:g}", vnb=f"{vnb:g}", load=load.lines(),
                     saves=" ".join(LOAD_VECTORS), **_common(load.cells))


def well_currents(runner, load, temps=WELL_TEMPS, vdd=WELL_VDD, vpb=0.0, vnb=WELL_VDD):
    """The load's well and supply currents at each temperature, from one operating point each."""
    decks = [load_deck(load, temp, vdd, vpb, vnb) for temp in temps]
    plots = runner.read(decks, STUDY)
    found = {}
    for made in decks:
        plot = _single(plots[made.digest], made)
        values = {name: float(plot[name][0].real) for name in LOAD_VECTORS}
        currents = WellCurrents(made.temp, values["i(vpb)"], -values["i(vnb)"], -values["i(vdd)"])
        for what, amps in (("n-well", currents.nwell), ("p-well", currents.pwell)):
            if abs(amps) < ABSTOL_MARGIN * ABSTOL:
                raise CellsError(f"{made.name}: the {what} current {amps:.3g} A lies within {ABSTOL_MARGIN:g} times "
                                 f"abstol ({ABSTOL:g} A)")
        found[made.temp] = currents
    return found


def _single(plots, made):
    if len(plots) != 1:
        raise CellsError(f"{made.name}: {len(plots)} analyses for one operating point")
    return plots[0]


# level scan

@dataclass(frozen=True)
class Cell:
    name: str
    inputs: tuple
    outputs: tuple

    @property
    def short(self):
        return self.name.removeprefix(PREFIX)

    def vectors(self):
        return logic.vectors(list(self.inputs))


def cell_pins(cells_library, name):
    full = cells_library.full_name(name)
    pins = cells_library.pins(full)
    outputs = tuple(cells_library.outputs(full))
    if not outputs:
        raise CellsError(f"{full}: no pin of the netlist reaches a drain or source")
    inputs = tuple(p for p in pins if p not in cells_library.power_pins and p not in outputs)
    return Cell(full, inputs, outputs)


def _instance(cells_library, cell, side, index, vector, supply, vpb, vnb):
    nets = {"VDD": supply, "VSS": "0", "VPB": vpb, "VNB": vnb}
    words = [f"x{side}_{cell.short}_{index}"]
    for pin in cells_library.pins(cell.name):
        if pin in nets:
            words.append(nets[pin])
        elif pin in cell.outputs:
            words.append(_node(side, cell, index, pin))
        else:
            words.append(supply if vector[pin] else "0")
    words.append(cell.name)
    return " ".join(words)


def _node(side, cell, index, pin):
    return f"{side}_{cell.short}_{index}_{pin.lower()}"


def levels_deck(cells_library, cells, vdd, temp, vpb, vnb):
    """Every vector of every cell side by side in one operating point, at the point and at the kit's supply with
    the wells at the rails."""
    scan, reference, saves = [], [], []
    for cell in cells:
        for index, vector in enumerate(cell.vectors()):
            scan.append(_instance(cells_library, cell, "scan", index, vector, "scan_vdd", "scan_vpb", "scan_vnb"))
            reference.append(_instance(cells_library, cell, "ref", index, vector, "ref_vdd", "ref_vdd", "0"))
            saves += [_node(side, cell, index, pin) for side in ("scan", "ref") for pin in cell.outputs]
    label = f"{temp:g}C {vdd:g}V vpb {vpb:g} vnb {vnb:g}"
    return deck.make(f"sg13g2 levels {label}", "sg13g2_levels.sp", temp, vectors=saves, study=STUDY, part="levels",
                     label=label, vdd=f"{vdd:g}", vpb=f"{vpb:g}", vnb=f"{vnb:g}", reference_vdd=f"{REFERENCE_VDD:g}",
                     scan="\n".join(scan), reference="\n".join(reference), saves=" ".join(saves),
                     **_common(cells_library.cell_netlist()))


def _logic(level, vdd, where):
    fraction = measure.level_fraction(level, vdd)
    if fraction >= 1 - LEVEL_MARGIN:
        return 1
    if fraction <= LEVEL_MARGIN:
        return 0
    raise CellsError(f"{where}: {fraction:.1%} of VDD at {vdd:g} V with the wells at the rails; no logic value")


# the kit's counterparts of sky130's library cells; it has no fa_1 and no o2bb2ai_1, and nand3_1 and mux2_1 stand
# for nand3_4 and mux2i_1. nand2_1 and xor2_1 come with the load.
LIBRARY_CELLS = ("inv_8", "buf_2", "nand3_1", "a21oi_2", "mux2_1")


def level_cells(load):
    """The cells of the load and the kit's counterparts of sky130's library cells, by full name."""
    return tuple(dict.fromkeys(sorted(load.counts) + [PREFIX + name for name in LIBRARY_CELLS]))


@dataclass
class Scan:
    """One level scan: the levels, cell -> {vector: {output: volts}}, the logic value that each should hold, and
    the cells left out with the worst level of each output that lies further than 10% of VDD from its rail."""
    vdd: float
    temp: float
    vpb: float
    vnb: float
    levels: dict
    expected: dict
    left_out: dict

    def worst(self):
        """The highest logic-0 and the lowest logic-1 output over every cell and vector, in volts."""
        zeros, ones = [], []
        for cell, vectors in self.levels.items():
            for vector, outputs in vectors.items():
                for pin, level in outputs.items():
                    (ones if self.expected[cell][vector][pin] else zeros).append(level)
        if not zeros or not ones:
            raise CellsError(f"the scan at {self.vdd:g} V holds no logic-0 or no logic-1 output")
        return max(zeros), min(ones)


def level_scan(runner, vdd, temp, vpb, vnb, cells, netlist_path=None):
    """The DC output of every cell at every input vector with the wells at vpb and vnb, inputs at the rails.

    Returns the levels, cell -> {vector: {output: volts}} with each vector as its input bits in pin order, and
    the cells left out, cell -> the worst level of each output that lies further than 10% of VDD from its rail."""
    found = scan(runner, vdd, temp, vpb, vnb, cells, netlist_path)
    return found.levels, found.left_out


def scan(runner, vdd, temp, vpb, vnb, cells, netlist_path=None):
    """The level scan with the logic value of each output; see level_scan."""
    path = netlist_path or write(Path(runner.build) / "sg13g2")
    cells_library = library(path)
    chosen = [cell_pins(cells_library, name) for name in dict.fromkeys(cells)]
    made = levels_deck(cells_library, chosen, vdd, temp, vpb, vnb)
    plot = _single(runner.read([made], STUDY)[made.digest], made)

    levels, expected, left_out = {}, {}, {}
    for cell in chosen:
        found, logic_of, worst = {}, {}, {}
        for index, vector in enumerate(cell.vectors()):
            key = tuple(vector[pin] for pin in cell.inputs)
            found[key], logic_of[key] = {}, {}
            for pin in cell.outputs:
                reference = float(plot[_node("ref", cell, index, pin)][0].real)
                level = float(plot[_node("scan", cell, index, pin)][0].real)
                wanted = _logic(reference, REFERENCE_VDD, f"{cell.name} {pin} at {vector}")
                found[key][pin], logic_of[key][pin] = level, wanted
                if measure.settled(level, vdd, wanted, LEVEL_MARGIN):
                    continue
                fraction = measure.level_fraction(level, vdd)
                held = fraction if wanted else 1 - fraction
                if pin not in worst or held < worst[pin][0]:
                    worst[pin] = (held, level, vector)
        levels[cell.name], expected[cell.name] = found, logic_of
        if worst:
            left_out[cell.name] = ", ".join(
                f"{pin} at {level * 1e3:.1f} mV holds {held:.1%} of its swing at "
                f"{', '.join(f'{k}={v}' for k, v in vector.items())}" for pin, (held, level, vector) in worst.items())
    return Scan(vdd, temp, vpb, vnb, levels, expected, left_out)
