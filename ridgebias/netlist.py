import json
import re
from collections import Counter
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

from . import kit

DIRECTIONS = ("input", "output", "inout")
GENERATED = re.compile(r"_\d+_")
LOW, HIGH = "VGND", "VPWR"
SUPPLY = dict(zip(("VPWR", "VGND", "VPB", "VNB"), range(4)))
CONSTANTS = {"0": LOW, "1": HIGH}
UNKNOWN = ("x", "z")
BIT_TEXTS = tuple(CONSTANTS) + UNKNOWN
KINDS = {dict: "an object", list: "a list", str: "a string"}


class NetlistError(Exception):
    pass


@dataclass(frozen=True)
class Library:
    """A standard-cell library as the reader takes it: the prefix of its cell names, its SPICE netlist, and each
    power pin with the role among VPWR, VGND, VPB and VNB that it plays in a subckt of the mapped design."""
    name: str
    prefix: str
    power: tuple               # (pin, role) pairs
    netlist: Path = None       # None: the kit's sky130_fd_sc_hd netlist, with the pin lists of kit.subckt_pins

    @property
    def power_pins(self):
        return tuple(pin for pin, _ in self.power)

    def role(self, pin):
        return dict(self.power).get(pin)

    def full_name(self, cell):
        if self.netlist is None:
            return kit.full_name(cell)
        return cell if cell.startswith(self.prefix) else self.prefix + cell

    def cell_netlist(self):
        return kit.cell_netlist() if self.netlist is None else Path(self.netlist)

    def pins(self, cell):
        if self.netlist is None:
            return kit.subckt_pins(cell)
        return self._cell(cell)[0]

    def outputs(self, cell):
        if self.netlist is None:
            return kit.output_pins(cell)
        return self._cell(cell)[1]

    def _cell(self, cell):
        path = self.cell_netlist()
        try:
            stat = path.stat()
        except OSError:
            raise kit.KitError(f"no cell netlist at {path}") from None
        found = _subckts(str(path), (stat.st_ino, stat.st_size, stat.st_mtime_ns), self.power_pins)
        name = self.full_name(cell)
        if name not in found:
            raise kit.KitError(f"no .subckt {name} in {path.name}")
        return found[name]


SKY130_HD = Library(kit.LIBRARY, kit.LIBRARY + "__", tuple((pin, pin) for pin in SUPPLY))


@lru_cache(maxsize=None)
def _subckts(path, stamp, power):
    """Each .subckt's pins and its output pins, those that reach a transistor's drain or source, by name."""
    found, name, diffusion = {}, None, set()
    for line in _joined(Path(path).read_text(errors="replace")):
        parts = line.split()
        head = parts[0].lower() if parts else ""
        if head == ".subckt":
            if len(parts) < 2:
                raise kit.KitError(f"{Path(path).name}: a .subckt without a name")
            if name is not None:
                raise kit.KitError(f"{Path(path).name}: .subckt {parts[1]} inside {name}")
            name, diffusion = parts[1], set()
            found[name] = tuple(part for part in parts[2:] if "=" not in part and part.lower() != "params:")
        elif head == ".ends" and name is not None:
            pins = found[name]
            found[name] = (pins, tuple(p for p in pins if p in diffusion and p not in power))
            name = None
        elif name is not None and head[:1] in ("x", "m") and len(parts) >= 5:
            diffusion.update((parts[1], parts[3]))
    if name is not None:
        raise kit.KitError(f"{Path(path).name}: .subckt {name} has no .ends")
    return found


def _joined(text):
    """Statements with their continuation lines joined; comment lines between them are dropped."""
    statement = None
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and statement is not None:
            statement += " " + stripped[1:]
            continue
        if statement is not None:
            yield statement
        statement = stripped
    if statement is not None:
        yield statement


@dataclass(frozen=True)
class Port:
    name: str
    net: str
    direction: str


@dataclass(frozen=True)
class Instance:
    cell: str
    name: str
    pins: dict


@dataclass
class Mapped:
    top: str
    ports: list
    instances: list
    source: Path = None
    names: dict = field(default_factory=dict)   # each bit of a public net name, as "g1[3]", to its net
    library: Library = None                     # the cells' library; None is sky130_fd_sc_hd


def _library_of(mapped, library=None):
    return library or mapped.library or SKY130_HD


def _safe(text):
    text = re.sub(r"[^A-Za-z0-9_]+", "_", text)
    if not text or not (text[0].isalpha() or text[0] == "_"):
        text = "n" + text
    return text


def _bit_text(name, index):
    return name if index is None else f"{name}[{index}]"


def _bit_safe(name, index):
    base = name if re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", name) else _safe(name)
    return base if index is None else f"{base}_{str(index).replace('-', 'm')}"


class _Names:
    """SPICE names, unique without regard to case since ngspice folds case."""

    def __init__(self, reserved=()):
        self.used = {name.lower() for name in reserved}

    def take(self, wanted):
        name, suffix = wanted, 0
        while name.lower() in self.used:
            suffix += 1
            name = f"{wanted}_{suffix}"
        self.used.add(name.lower())
        return name


def _unique_keys(pairs):
    found = {}
    for key, value in pairs:
        if key in found:
            raise ValueError(f"key {key!r} appears twice in one object")
        found[key] = value
    return found


class _Reader:
    def __init__(self, path):
        self.path = Path(path)

    def fail(self, message):
        raise NetlistError(f"{self.path}: {message}") from None

    def table(self, value, where):
        if not isinstance(value, dict):
            self.fail(f"{where} is not a JSON object")
        return value

    def member(self, table, key, kind, where):
        if key not in table:
            self.fail(f"{where} has no {key!r}")
        value = table[key]
        if not isinstance(value, kind):
            self.fail(f"{where} has a {key!r} that is not {KINDS[kind]}")
        return value

    def bits(self, found, where):
        """Bits least significant first, each a net number or one of the strings 0, 1, x and z."""
        if not isinstance(found, list):
            self.fail(f"{where} is not a list of bits")
        for bit in found:
            number = isinstance(bit, int) and not isinstance(bit, bool) and bit >= 0
            if not number and not (isinstance(bit, str) and bit in BIT_TEXTS):
                self.fail(f"{where} holds the bit {bit!r}, which is neither a net number nor 0, 1, x or z")
        return found

    def indices(self, table, width, where):
        """The HDL index of each bit, least significant first; None for a plain one-bit wire."""
        offset = table.get("offset", 0)
        if not isinstance(offset, int) or isinstance(offset, bool):
            self.fail(f"{where} has an offset that is not a number")
        upto = bool(table.get("upto", 0))
        if width == 1 and offset == 0 and not upto:
            return [None]
        return [offset + width - 1 - i if upto else offset + i for i in range(width)]


def read_mapped(path, top, library=None):
    """Reads the flattened top from a netlist that Yosys wrote with write_json.

    Ports come bit by bit, least significant bit first as in Yosys write_spice. Nets carry SPICE-safe names, the
    most readable that Yosys gives them, and constant nets are named VGND and VPWR. Unused outputs of cells get
    their own nets. The cells come from library, sky130_fd_sc_hd by default.
    """
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"no mapped netlist {path}")
    cell_library = library or SKY130_HD
    netlist = cell_library.cell_netlist()
    if not netlist.is_file():
        if cell_library.netlist is None:
            raise kit.KitError(f"no kit cell netlist {netlist.name} under $PDK_ROOT")
        raise kit.KitError(f"no cell netlist {netlist}")
    reader = _Reader(path)
    try:
        design = json.loads(path.read_text(errors="replace"), object_pairs_hook=_unique_keys)
    except ValueError as error:
        reader.fail(f"unreadable JSON: {error}")
    modules = reader.member(reader.table(design, "the file"), "modules", dict, "the file")
    if top not in modules:
        reader.fail(f"no module {top}")
    where = f"module {top}"
    module = reader.table(modules[top], where)
    ports = reader.member(module, "ports", dict, where)
    cells = reader.member(module, "cells", dict, where)
    netnames = reader.member(module, "netnames", dict, where)

    # port bits
    port_bits, port_of = [], {}
    for name, entry in ports.items():
        entry = reader.table(entry, f"port {name}")
        direction = reader.member(entry, "direction", str, f"port {name}")
        if direction not in DIRECTIONS:
            reader.fail(f"port {name} has the direction {direction!r}")
        bits = reader.bits(reader.member(entry, "bits", list, f"port {name}"), f"port {name}")
        for bit, index in zip(bits, reader.indices(entry, len(bits), f"port {name}")):
            label = _bit_text(name, index)
            if bit in CONSTANTS:
                reader.fail(f"port {label} is tied to 1'b{bit}, which needs a tie cell")
            if bit in UNKNOWN:
                reader.fail(f"port {label} is tied to 1'b{bit}, which nothing drives")
            if bit in port_of:
                reader.fail(f"ports {port_of[bit]} and {label} are one net, which a subckt cannot carry")
            port_of[bit] = label
            port_bits.append((bit, name, index, direction))

    # readable names: public before hidden, given before generated _N_, then first in the file
    readable, public = {}, {}
    for order, (name, entry) in enumerate(netnames.items()):
        entry = reader.table(entry, f"net {name}")
        bits = reader.bits(reader.member(entry, "bits", list, f"net {name}"), f"net {name}")
        hidden = bool(entry.get("hide_name")) or name.startswith("$")
        for bit, index in zip(bits, reader.indices(entry, len(bits), f"net {name}")):
            rank = (hidden, bool(GENERATED.fullmatch(name)), order, index or 0)
            if isinstance(bit, int) and (bit not in readable or rank < readable[bit][0]):
                readable[bit] = (rank, name, index)
            if not hidden and bit not in UNKNOWN:
                public[_bit_text(name, index)] = bit

    # cells
    raw = []
    for name, entry in cells.items():
        entry = reader.table(entry, f"cell {name}")
        cell = reader.member(entry, "type", str, f"cell {name}")
        label = f"{cell} {name}"
        if not cell.startswith(cell_library.prefix):
            reader.fail(f"cell {name} has the unknown cell type {cell}, which is no {cell_library.name} cell")
        if reader.table(entry.get("parameters", {}), f"{label} parameters"):
            reader.fail(f"{label} carries parameters")
        try:
            pins, outputs = cell_library.pins(cell), set(cell_library.outputs(cell))
        except kit.KitError as error:
            reader.fail(f"cell {name} has the unknown cell type {cell} ({error})")
        connected = {}
        for pin, bits in reader.member(entry, "connections", dict, label).items():
            if pin in cell_library.power_pins:
                reader.fail(f"{label} connects power pin {pin}, which the subckt ties itself")
            if pin not in pins:
                reader.fail(f"{label} has pin {pin!r}, which the kit cell lacks")
            bits = reader.bits(bits, f"{label} pin {pin}")
            if len(bits) > 1:
                reader.fail(f"{label} pin {pin} takes {len(bits)} bits")
            if bits and bits[0] in UNKNOWN:
                reader.fail(f"{label} pin {pin} is tied to the unknown constant {bits[0]}")
            connected[pin] = bits[0] if bits else None
        for pin in pins:
            if pin not in cell_library.power_pins and pin not in outputs and connected.get(pin) is None:
                reader.fail(f"{label} leaves input {pin} unconnected")
        raw.append((cell, name, pins, outputs, connected))

    # net names
    spice = _Names(("0", "gnd") + tuple(SUPPLY))
    chosen = dict(CONSTANTS)
    for bit, name, index, _ in port_bits:
        chosen[bit] = spice.take(_bit_safe(name, index))

    def net_of(bit):
        if bit not in chosen:
            _, name, index = readable.get(bit, (None, f"net_{bit}", None))
            chosen[bit] = spice.take(_bit_safe(name, index))
        return chosen[bit]

    ports = [Port(_bit_text(name, index), net_of(bit), direction) for bit, name, index, direction in port_bits]
    instances, places = [], _Names()
    for cell, name, pins, outputs, connected in raw:
        place = places.take(_bit_safe(name, None))
        wiring = {}
        for pin in pins:
            if pin in cell_library.power_pins:
                continue
            bit = connected.get(pin)
            wiring[pin] = net_of(bit) if bit is not None else spice.take(f"open_{place.strip('_')}_{pin.lower()}")
        instances.append((Instance(cell, place, wiring), outputs))

    # drivers
    drivers = {LOW: ["1'b0"], HIGH: ["1'b1"]}
    for port in ports:
        if port.direction == "input":
            drivers.setdefault(port.net, []).append(f"input {port.name}")
    for instance, outputs in instances:
        for pin in outputs:
            drivers.setdefault(instance.pins[pin], []).append(f"{instance.name}.{pin}")
    for net, sources in drivers.items():
        if len(sources) > 1:
            reader.fail(f"net {net} is driven by {' and '.join(sources)}")
    shared = {port.net for port in ports if port.direction == "inout"}
    for instance, outputs in instances:
        for pin, net in instance.pins.items():
            if pin not in outputs and net not in drivers and net not in shared:
                reader.fail(f"{instance.cell} {instance.name} input {pin} is on net {net}, which nothing drives")
    for port in ports:
        if port.direction == "output" and port.net not in drivers:
            reader.fail(f"output {port.name} is not driven")

    names = {text: net_of(bit) for text, bit in public.items()}
    return Mapped(top, ports, [instance for instance, _ in instances], path, names,
                  None if library is None else cell_library)


def _wrapped(words, width=100):
    lines, current = [], ""
    for word in words:
        if current and len(current) + 1 + len(word) > width:
            lines.append(current)
            current = "+ " + word
        else:
            current = f"{current} {word}" if current else word
    lines.append(current)
    return "\n".join(lines)


def spice_subckt(mapped, name=None, power=("VPWR", "VGND", "VPB", "VNB"), library=None):
    """Text of a .subckt of library cells; its ports are the top's port bits and then the four supplies, in the
    order of the roles VPWR, VGND, VPB and VNB. The library is the one that the netlist was read with unless given."""
    library = _library_of(mapped, library)
    name = name or _safe(mapped.top)
    power = tuple(power)
    if len(power) != 4 or len({p.lower() for p in power}) != 4 or any(_safe(p) != p for p in power):
        raise NetlistError(f"power names {power} are not four distinct SPICE names")
    nets = {p.net for p in mapped.ports} | {n for i in mapped.instances for n in i.pins.values()}
    clash = sorted(n for n in nets - {LOW, HIGH} if n.lower() in {p.lower() for p in power})
    if clash:
        raise NetlistError(f"net {clash[0]} clashes with a power name")
    supply = {LOW: power[SUPPLY["VGND"]], HIGH: power[SUPPLY["VPWR"]]}

    lines = [_wrapped([".subckt", name] + [p.net for p in mapped.ports] + list(power))]
    for instance in mapped.instances:
        words = [f"X{instance.name}"]
        for pin in library.pins(instance.cell):
            role = library.role(pin)
            if role is not None:
                words.append(power[SUPPLY[role]])
            else:
                net = instance.pins[pin]
                words.append(supply.get(net, net))
        words.append(library.full_name(instance.cell))
        lines.append(_wrapped(words))
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def counts(mapped):
    return dict(Counter(instance.cell for instance in mapped.instances))


def settle(mapped, functions, values, evaluate):
    """Every net's value from the input nets' values, cell by cell in order. functions gives each cell's output
    pin -> function by full cell name, and evaluate(function, state) a function's value."""
    values = dict(values)
    library = _library_of(mapped)
    waiting = list(mapped.instances)
    while waiting:
        left = []
        for instance in waiting:
            outputs = functions.get(library.full_name(instance.cell))
            if outputs is None:
                raise NetlistError(f"{instance.cell} is not in the library")
            inputs = {pin: net for pin, net in instance.pins.items() if pin not in outputs}
            if not all(net in values for net in inputs.values()):
                left.append(instance)
                continue
            state = {pin: values[net] for pin, net in inputs.items()}
            for pin, function in outputs.items():
                values[instance.pins[pin]] = evaluate(function, state)
        if len(left) == len(waiting):
            raise NetlistError(f"{len(left)} cells of {mapped.top} are in a loop or read an undriven net")
        waiting = left
    return values
