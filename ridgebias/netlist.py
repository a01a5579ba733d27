import re
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

from . import kit

TOKEN = re.compile(r"""
    (?P<space>\s+)
  | (?P<comment>/\*.*?\*/|//[^\n]*)
  | (?P<escaped>\\\S+)
  | (?P<number>\d*\s*'[sS]?[bBoOdDhH]\s*[0-9a-fA-FxXzZ?_]+|\d+)
  | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<punct>[()\[\]{}:;,.=#])
  | (?P<operator>.)
""", re.VERBOSE | re.DOTALL)
DIRECTIONS = ("input", "output", "inout")
GENERATED = re.compile(r"_\d+_")
LOW, HIGH = "VGND", "VPWR"
SUPPLY = dict(zip(("VPWR", "VGND", "VPB", "VNB"), range(4)))


class NetlistError(Exception):
    pass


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


@dataclass(frozen=True)
class Token:
    kind: str
    text: str
    line: int


def tokens(text):
    found, line, position = [], 1, 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if match.lastgroup not in ("space", "comment"):
            found.append(Token(match.lastgroup, match.group(), line))
        line += match.group().count("\n")
        position = match.end()
    return found


def statements(items, top, path):
    """Statements of module top, each a list of tokens without its semicolon."""
    index = 0
    while index < len(items):
        if items[index].text == "module" and index + 1 < len(items) and _plain(items[index + 1]) == top:
            break
        index += 1
    else:
        raise NetlistError(f"{path}: no module {top}")
    found, current = [], []
    for item in items[index:]:
        if item.text == "endmodule":
            if current:
                raise NetlistError(f"{path}:{current[0].line}: statement without ';' before endmodule")
            return found
        if item.text == ";":
            if not current:
                raise NetlistError(f"{path}:{item.line}: empty statement")
            found.append(current)
            current = []
        else:
            current.append(item)
    raise NetlistError(f"{path}: module {top} has no endmodule")


def _plain(token):
    return token.text[1:] if token.kind == "escaped" else token.text


def _constant(token, path):
    text = re.sub(r"[\s_]", "", token.text)
    if "'" not in text:
        return None
    width, _, digits = text.partition("'")
    digits = digits.lstrip("sS")
    base, digits = digits[0].lower(), digits[1:].lower()
    if base == "d":
        if not digits.isdigit():
            raise NetlistError(f"{path}:{token.line}: constant {token.text} is not fully known")
        bits = bin(int(digits))[2:]
    else:
        size = {"b": 1, "o": 3, "h": 4}[base]
        bits = ""
        for digit in digits:
            if digit in "xz?":
                bits += "x" * size
            else:
                try:
                    bits += format(int(digit, 16 if base == "h" else 8 if base == "o" else 2), f"0{size}b")
                except ValueError:
                    raise NetlistError(f"{path}:{token.line}: bad digit in constant {token.text}") from None
    width = int(width) if width else 32
    pad = "x" if bits[:1] == "x" else "0"
    bits = (pad * width + bits)[-width:]
    return [(None, bit) for bit in bits]


class _Reader:
    def __init__(self, path, top):
        self.path = Path(path)
        self.top = top
        self.ranges = {}
        self.order = {}
        self.lines = {}

    def fail(self, where, message):
        line = where.line if isinstance(where, Token) else where
        raise NetlistError(f"{self.path}:{line}: {message}")

    def bits(self, name, token):
        if name not in self.ranges:
            self.declare(name, None, token)
        span = self.ranges[name]
        if span is None:
            return [(name, None)]
        left, right = span
        step = -1 if left >= right else 1
        return [(name, index) for index in range(left, right + step, step)]

    def declare(self, name, span, token):
        if name in self.ranges and self.ranges[name] != span:
            self.fail(token, f"{name} is declared with two widths")
        self.ranges[name] = span
        self.order.setdefault(name, len(self.order))
        self.lines.setdefault(name, token.line)

    def span(self, items, position):
        """Reads [m:n] or [m] at position; returns ((m, n), next position)."""
        try:
            first = int(items[position + 1].text)
            if items[position + 2].text == "]":
                return (first, first), position + 3
            if items[position + 2].text == ":" and items[position + 4].text == "]":
                return (first, int(items[position + 3].text)), position + 5
        except (IndexError, ValueError):
            pass
        self.fail(items[position], "unreadable bit select")

    def expression(self, items, position):
        """Bits of the expression at position, most significant first; returns (bits, next position)."""
        if position >= len(items):
            self.fail(items[-1], "expression ends early")
        token = items[position]
        if token.text == "{":
            if position + 2 < len(items) and items[position + 1].kind == "number" and items[position + 2].text == "{":
                count = int(items[position + 1].text)
                inner, position = self.expression(items, position + 2)
                if position >= len(items) or items[position].text != "}":
                    self.fail(token, "unreadable replication")
                return inner * count, position + 1
            bits = []
            while True:
                part, position = self.expression(items, position + 1)
                bits += part
                if position >= len(items):
                    self.fail(token, "unclosed concatenation")
                if items[position].text == "}":
                    return bits, position + 1
                if items[position].text != ",":
                    self.fail(items[position], f"unexpected {items[position].text!r} in concatenation")
        if token.kind == "number":
            bits = _constant(token, self.path)
            if bits is None:
                self.fail(token, f"unsized constant {token.text}")
            return bits, position + 1
        if token.kind in ("name", "escaped"):
            name = _plain(token)
            every = self.bits(name, token)
            if position + 1 < len(items) and items[position + 1].text == "[":
                (left, right), after = self.span(items, position + 1)
                step = -1 if left >= right else 1
                chosen = [(name, index) for index in range(left, right + step, step)]
                missing = [bit for bit in chosen if bit not in every]
                if missing:
                    self.fail(token, f"{name}[{missing[0][1]}] is outside its declared range")
                return chosen, after
            return every, position + 1
        self.fail(token, f"unexpected {token.text!r}")


class _Nets:
    """Union of net bits joined by plain assigns."""

    def __init__(self):
        self.parent = {}

    def find(self, bit):
        self.parent.setdefault(bit, bit)
        while self.parent[bit] != bit:
            self.parent[bit] = self.parent[self.parent[bit]]
            bit = self.parent[bit]
        return bit

    def join(self, first, second):
        self.parent[self.find(first)] = self.find(second)

    def groups(self):
        found = {}
        for bit in self.parent:
            found.setdefault(self.find(bit), []).append(bit)
        return found


def _safe(text):
    text = re.sub(r"[^A-Za-z0-9_]+", "_", text)
    if not text or not (text[0].isalpha() or text[0] == "_"):
        text = "n" + text
    return text


def _bit_text(bit):
    name, index = bit
    return name if index is None else f"{name}[{index}]"


def _bit_safe(bit):
    name, index = bit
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


def _cell_pins(cell, token, reader):
    try:
        return kit.subckt_pins(cell), set(kit.output_pins(cell))
    except kit.KitError as error:
        reader.fail(token, f"unknown cell type {cell} ({error})")


def read_mapped(path, top):
    """Reads a flattened netlist that Yosys wrote with write_verilog -noattr.

    Ports come bit by bit, least significant bit first as in Yosys write_spice. Nets carry SPICE-safe names,
    and constant nets are named VGND and VPWR. Unused outputs of cells get their own nets.
    """
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"no mapped netlist {path}")
    netlist = kit.cell_netlist()
    if not netlist.is_file():
        raise kit.KitError(f"no kit cell netlist {netlist.name} under $PDK_ROOT")
    reader = _Reader(path, top)
    body = statements(tokens(path.read_text(errors="replace")), top, path)

    # port list
    header = body[0]
    if len(header) < 2 or header[0].text != "module":
        reader.fail(header[0], "unreadable module header")
    names = [_plain(t) for t in header[3:-1:2]] if len(header) > 2 else []
    if len(header) > 2 and (header[2].text != "(" or header[-1].text != ")"
                            or any(t.text != "," for t in header[4:-1:2])
                            or any(t.kind not in ("name", "escaped") for t in header[3:-1:2])):
        reader.fail(header[0], "the port list is not a plain list of names")

    # statements by kind
    directions, assigns, placements = {}, [], []
    for statement in body[1:]:
        head = statement[0]
        if head.text in DIRECTIONS + ("wire", "reg"):
            position, span = 1, None
            while position < len(statement) and statement[position].text in ("signed", "wire", "reg"):
                position += 1
            if position < len(statement) and statement[position].text == "[":
                span, position = reader.span(statement, position)
            if position >= len(statement):
                reader.fail(head, "declaration without a name")
            for token in statement[position::2]:
                if token.kind not in ("name", "escaped"):
                    reader.fail(token, f"unexpected {token.text!r} in a declaration")
                reader.declare(_plain(token), span, token)
                if head.text in DIRECTIONS:
                    directions[_plain(token)] = head.text
            if any(t.text != "," for t in statement[position + 1::2]):
                reader.fail(head, "unreadable declaration")
        elif head.text == "assign":
            assigns.append(statement)
        elif head.kind in ("name", "escaped") and len(statement) > 1:
            placements.append(statement)
        else:
            reader.fail(head, f"unexpected statement beginning {head.text!r}")
    for name in names:
        if name not in directions:
            reader.fail(header[0], f"port {name} has no direction")
    undeclared = sorted(set(directions) - set(names))
    if undeclared:
        reader.fail(header[0], f"{undeclared[0]} has a direction but is not in the port list")

    # plain assigns merge nets
    nets, joined = _Nets(), {}
    for statement in assigns:
        operator = next((t for t in statement if t.kind == "operator"), None)
        if operator:
            reader.fail(statement[0], f"assign holds the logic operator {operator.text!r}")
        if "=" not in [t.text for t in statement]:
            reader.fail(statement[0], "assign without '='")
        left, position = reader.expression(statement, 1)
        if position >= len(statement) or statement[position].text != "=":
            reader.fail(statement[0], "unreadable assign target")
        right, position = reader.expression(statement, position + 1)
        if position != len(statement):
            reader.fail(statement[position], f"unexpected {statement[position].text!r} in assign")
        if len(left) != len(right):
            reader.fail(statement[0], f"assign joins {len(left)} bits to {len(right)}")
        for target, source in zip(left, right):
            if target[0] is None:
                reader.fail(statement[0], "assign to a constant")
            nets.find(target)
            joined.setdefault(target, statement[0].line)
            if source != (None, "x"):
                nets.join(target, source)
                joined.setdefault(source, statement[0].line)

    # instances
    raw, seen = [], set()
    for statement in placements:
        cell_token, name_token = statement[0], statement[1]
        cell = _plain(cell_token)
        if name_token.text == "#":
            reader.fail(name_token, f"{cell} carries parameters")
        if not cell.startswith(kit.LIBRARY + "__"):
            reader.fail(cell_token, f"unknown cell type {cell}")
        pins, outputs = _cell_pins(cell, cell_token, reader)
        label = f"{cell} {_plain(name_token)}"
        if _plain(name_token) in seen:
            reader.fail(name_token, f"instance name {_plain(name_token)} is used twice")
        seen.add(_plain(name_token))
        if len(statement) < 4 or statement[2].text != "(" or statement[-1].text != ")":
            reader.fail(cell_token, f"{label} has an unreadable pin list")
        connected, position = {}, 3
        while position < len(statement) - 1:
            if statement[position].text != ".":
                reader.fail(statement[position], f"{label} connects pins by position")
            pin = statement[position + 1].text if position + 1 < len(statement) else ""
            if pin in kit.POWER_PINS:
                reader.fail(statement[position], f"{label} connects power pin {pin}, which the subckt ties itself")
            if pin not in pins:
                reader.fail(statement[position], f"{label} has pin {pin!r}, which the kit cell lacks")
            if pin in connected:
                reader.fail(statement[position], f"{label} connects {pin} twice")
            if position + 3 >= len(statement) or statement[position + 2].text != "(":
                reader.fail(statement[position], f"{label} pin {pin} is unreadable")
            if statement[position + 3].text == ")":
                bits, position = [], position + 4
            else:
                bits, position = reader.expression(statement, position + 3)
                if position >= len(statement) or statement[position].text != ")":
                    reader.fail(statement[position - 1], f"{label} pin {pin} is unreadable")
                position += 1
            if len(bits) > 1:
                reader.fail(statement[position - 1], f"{label} pin {pin} takes {len(bits)} bits")
            connected[pin] = bits[0] if bits else None
            if position < len(statement) - 1:
                if statement[position].text != ",":
                    reader.fail(statement[position], f"{label} has an unreadable pin list")
                position += 1
        for pin in pins:
            if pin not in kit.POWER_PINS and pin not in outputs and connected.get(pin) is None:
                reader.fail(cell_token, f"{label} leaves input {pin} unconnected")
        for pin, bit in connected.items():
            if bit == (None, "x"):
                reader.fail(cell_token, f"{label} pin {pin} is tied to an unknown constant")
            if bit is not None:
                nets.find(bit)
        raw.append((cell, name_token, pins, outputs, connected))

    # one name for each group of joined bits
    port_bits = []
    for name in names:
        port_bits += [(bit, directions[name]) for bit in reversed(reader.bits(name, header[0]))]
    port_of = {bit: direction for bit, direction in port_bits}
    spice = _Names(("0", "gnd") + tuple(SUPPLY))
    chosen = {}
    for root, members in nets.groups().items():
        constants = sorted({bit[1] for bit in members if bit[0] is None})
        ports = [bit for bit in members if bit in port_of]
        line = min((joined[bit] for bit in members if bit in joined), default=header[0].line)
        if len(constants) > 1:
            reader.fail(line, "assigns tie 1'b0 to 1'b1")
        if constants and ports:
            reader.fail(line, f"port {_bit_text(ports[0])} is tied to 1'b{constants[0]}, which needs a tie cell")
        if len(ports) > 1:
            reader.fail(line, f"ports {_bit_text(ports[0])} and {_bit_text(ports[1])} are one net, "
                              f"which a subckt cannot carry")
        if constants:
            chosen[root] = LOW if constants[0] == "0" else HIGH
    for bit, _ in port_bits:
        chosen[nets.find(bit)] = spice.take(_bit_safe(bit))

    groups = nets.groups()

    def net_of(bit):
        root = nets.find(bit)
        if root not in chosen:
            members = [b for b in groups[root] if b[0] is not None]
            best = min(members, key=lambda b: (bool(GENERATED.fullmatch(b[0])), reader.order.get(b[0], 0),
                                               b[1] if b[1] is not None else 0))
            chosen[root] = spice.take(_bit_safe(best))
        return chosen[root]

    ports = [Port(_bit_text(bit), net_of(bit), direction) for bit, direction in port_bits]
    instances, places = [], _Names()
    for cell, name_token, pins, outputs, connected in raw:
        name = places.take(_bit_safe((_plain(name_token), None)))
        wiring = {}
        for pin in pins:
            if pin in kit.POWER_PINS:
                continue
            bit = connected.get(pin)
            wiring[pin] = net_of(bit) if bit is not None else spice.take(f"open_{name.strip('_')}_{pin.lower()}")
        instances.append((Instance(cell, name, wiring), name_token, outputs))

    # drivers
    declared = {port.name: reader.lines[bit[0]] for port, (bit, _) in zip(ports, port_bits)}
    drivers = {LOW: [("1'b0", 0)], HIGH: [("1'b1", 0)]}
    for port in ports:
        if port.direction == "input":
            drivers.setdefault(port.net, []).append((f"input {port.name}", declared[port.name]))
    for instance, token, outputs in instances:
        for pin in outputs:
            drivers.setdefault(instance.pins[pin], []).append((f"{instance.name}.{pin}", token.line))
    for net, sources in drivers.items():
        if len(sources) > 1:
            reader.fail(sources[-1][1], f"net {net} is driven by {' and '.join(s for s, _ in sources)}")
    shared = {port.net for port in ports if port.direction == "inout"}
    for instance, token, outputs in instances:
        for pin, net in instance.pins.items():
            if pin not in outputs and net not in drivers and net not in shared:
                reader.fail(token, f"{instance.cell} {instance.name} input {pin} is on net {net}, "
                                   f"which nothing drives")
    for port in ports:
        if port.direction == "output" and port.net not in drivers:
            reader.fail(declared[port.name], f"output {port.name} is not driven")

    return Mapped(top, ports, [instance for instance, _, _ in instances], path)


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


def spice_subckt(mapped, name=None, power=("VPWR", "VGND", "VPB", "VNB")):
    """Text of a .subckt of kit cells; its ports are the top's port bits and then the four supplies."""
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
        for pin in kit.subckt_pins(instance.cell):
            if pin in SUPPLY:
                words.append(power[SUPPLY[pin]])
            else:
                net = instance.pins[pin]
                words.append(supply.get(net, net))
        words.append(kit.full_name(instance.cell))
        lines.append(_wrapped(words))
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def counts(mapped):
    return dict(Counter(instance.cell for instance in mapped.instances))
