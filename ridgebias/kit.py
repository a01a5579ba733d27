import os
import re
import threading
from contextlib import contextmanager
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

from . import coverage


class KitError(Exception):
    pass


LIBRARY = "sky130_fd_sc_hd"
REFERENCE_CORNER = "tt_025C_1v80"


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    return Path(root)


def pdk_name():
    return os.environ.get("PDK", "sky130A")


def kit_dir():
    path = pdk_root() / pdk_name()
    if not path.is_dir():
        raise KitError(f"no kit at $PDK_ROOT/{pdk_name()}")
    return path


MODEL_DEVICES = ("nfet_01v8", "nfet_01v8_lvt", "pfet_01v8", "pfet_01v8_hvt", "pfet_01v8_lvt")
DEVICE_PREFIX = "sky130_fd_pr__"
MODELS_DIR = Path(__file__).resolve().parent.parent / "build" / "models"
FET_MODELS = "models_fet.spice"
_INCLUDE = re.compile(r"^(\s*\.include\s+)(['\"]?)([^\s'\"]+)\2(.*)$", re.IGNORECASE)
_WRITTEN = {}


def model_lib():
    # the continuous library's sections hold the same device models as the combined file's, without the legacy
    # discrete models (RF, vpp caps, SONOS, SRAM) that took three quarters of every deck's start
    # the copy written here holds only the FETs of MODEL_DEVICES, because parsing the kit's models_fet.spice was
    # most of the rest. Any other FET fails its deck with ngspice's unknown-subcircuit error, which the runner reports.
    source = kit_dir() / "libs.tech" / "combined" / "continuous"
    folder = MODELS_DIR
    library, fets = _model_texts(str(source), str(folder))
    folder.mkdir(parents=True, exist_ok=True)
    _write_changed(folder / FET_MODELS, fets)
    _write_changed(folder / "sky130.lib.spice", library)
    return folder / "sky130.lib.spice"


def filter_models(text, devices=MODEL_DEVICES):
    """The kit's FET models with only the .subckt blocks of the given devices, and every line outside a block."""
    wanted = {(DEVICE_PREFIX + name).lower() for name in devices}
    kept, found, block = [], [], None
    for number, line in enumerate(text.splitlines(keepends=True), 1):
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt":
            if block is not None or len(words) < 2:
                raise KitError(f"{FET_MODELS} line {number}: .subckt inside another or without a name")
            name, block = words[1].lower(), []
        if block is None:
            if keyword == ".ends":
                raise KitError(f"{FET_MODELS} line {number}: .ends without a .subckt")
            kept.append(line)
            continue
        block.append(line)
        if keyword == ".ends":
            if name in wanted:
                kept += block
                found.append(name)
            block = None
    if block is not None:
        raise KitError(f"{FET_MODELS}: .subckt {name} has no .ends")

    missing = [name for name in devices if found.count((DEVICE_PREFIX + name).lower()) != 1]
    if missing:
        raise KitError(f"{FET_MODELS} has no single .subckt of {', '.join(missing)}")
    return "".join(kept)


@lru_cache(maxsize=None)
def _model_texts(source, folder):
    source, folder = Path(source), Path(folder)
    try:
        library = (source / "sky130.lib.spice").read_text()
        fets = (source / FET_MODELS).read_text()
    except OSError as error:
        raise KitError(f"continuous model library: {error.strerror}: {Path(error.filename).name}") from None
    banner = (f"* written by ridge-bias from {source.relative_to(pdk_root())}/{{}} of the kit, "
              f"with only the FETs {', '.join(MODEL_DEVICES)}\n")

    # absolute includes
    lines = []
    for line in library.splitlines(keepends=True):
        match = _INCLUDE.match(line)
        if match and not Path(match.group(3)).is_absolute():
            target = folder / FET_MODELS if match.group(3) == FET_MODELS else source / match.group(3)
            line = f"{match.group(1)}{target}{match.group(4)}\n"
        lines.append(line)

    return banner.format("sky130.lib.spice") + "".join(lines), banner.format(FET_MODELS) + filter_models(fets)


_WRITING = threading.Lock()


def _write_changed(path, text):
    # studies of several corners ask for the model library at once from threads of their own
    with _WRITING:
        _write_changed_alone(path, text)


def _write_changed_alone(path, text):
    # write through a temporary file, and only on a change, because the deck cache keys included files by their
    # stamps and a new stamp makes every deck hash the library again
    try:
        stamp = _file_stamp(path)
        if _WRITTEN.get(path) == (stamp, text) or path.read_text() == text:
            _WRITTEN[path] = (stamp, text)
            return
    except FileNotFoundError:
        pass

    temporary = path.with_name(f".{path.name}.{os.getpid()}")
    temporary.write_text(text)
    os.replace(temporary, path)
    _WRITTEN[path] = (_file_stamp(path), text)


def _file_stamp(path):
    stat = path.stat()
    return stat.st_ino, stat.st_size, stat.st_mtime_ns


def cell_netlist():
    return kit_dir() / "libs.ref" / LIBRARY / "spice" / f"{LIBRARY}.spice"


_SIMULATED = []


def simulate(path):
    """Cell decks include this netlist from here on: the project's extraction, or the kit's own for the plain bound."""
    _SIMULATED[:] = [Path(path).resolve()]


_LOCAL = threading.local()


@contextmanager
def simulating(path):
    """In this thread alone, cell decks include this netlist while the block runs, so that a study of the kit's
    plain netlist may run beside studies of the extraction."""
    before = getattr(_LOCAL, "path", None)
    _LOCAL.path = Path(path).resolve()
    try:
        yield
    finally:
        _LOCAL.path = before


def simulated_netlist():
    chosen = getattr(_LOCAL, "path", None) or (_SIMULATED[0] if _SIMULATED else None)
    if chosen is None:
        raise KitError("no cell netlist is chosen for simulation; the cells are extracted first")
    if not chosen.is_file():
        raise KitError(f"the cell netlist {chosen} does not exist")
    return chosen


def kit_liberty(corner=REFERENCE_CORNER):
    return kit_dir() / "libs.ref" / LIBRARY / "lib" / f"{LIBRARY}__{corner}.lib"


def cell_lef():
    return kit_dir() / "libs.ref" / LIBRARY / "lef" / f"{LIBRARY}.lef"


def full_name(cell):
    return cell if cell.startswith(LIBRARY + "__") else f"{LIBRARY}__{cell}"


POWER_PINS = ("VGND", "VNB", "VPB", "VPWR")


@lru_cache(maxsize=None)
def subckt_pins(cell, netlist=None):
    netlist = Path(netlist) if netlist else cell_netlist()
    if not netlist.is_file():
        raise KitError(f"no cell netlist at {netlist}")
    name = full_name(cell)
    with open(netlist) as handle:
        for line in handle:
            parts = line.split()
            if len(parts) >= 2 and parts[0].lower() == ".subckt" and parts[1] == name:
                return tuple(parts[2:])
    raise KitError(f"no .subckt {name} in {netlist.name}")


@lru_cache(maxsize=None)
def output_pins(cell, netlist=None):
    """Signal pins that reach a transistor's drain or source; inputs reach gates alone."""
    netlist = Path(netlist) if netlist else cell_netlist()
    name = full_name(cell)
    pins = subckt_pins(cell, netlist)
    inside, diffusion = False, set()
    with open(netlist) as handle:
        for line in handle:
            parts = line.split()
            if not parts:
                continue
            if parts[0].lower() == ".subckt" and parts[1:2] == [name]:
                inside = True
                continue
            if inside and parts[0].lower() == ".ends":
                break
            if inside and parts[0][:1].upper() in ("X", "M") and len(parts) >= 5:
                diffusion.update((parts[1], parts[3]))
    if not inside:
        raise KitError(f"no .subckt {name} in {netlist.name}")
    return tuple(p for p in pins if p in diffusion and p not in POWER_PINS)


def signal_pins(cell):
    pins = subckt_pins(cell)
    missing = [p for p in POWER_PINS if p not in pins]
    if missing:
        raise KitError(f"{cell}: .subckt lacks {', '.join(missing)}")
    return [p for p in pins if p not in POWER_PINS]


@lru_cache(maxsize=None)
def cell_size(cell, lef=None):
    """Width and height of a cell in um, from the kit's LEF."""
    lef = Path(lef) if lef else cell_lef()
    name = full_name(cell)
    inside = False
    with open(lef) as handle:
        for line in handle:
            parts = line.split()
            if parts[:2] == ["MACRO", name]:
                inside = True
            elif inside and parts[:1] == ["SIZE"]:
                return float(parts[1]), float(parts[3])
            elif inside and parts[:1] == ["END"] and parts[1:2] == [name]:
                break
    raise KitError(f"no SIZE for {name} in {lef.name}")


def cell_area(cell, lef=None):
    width, height = cell_size(cell, lef)
    return round(width * height, 6)


HEADER_KEYS = {
    "time_unit", "voltage_unit", "current_unit", "leakage_power_unit", "pulling_resistance_unit",
    "capacitive_load_unit", "input_threshold_pct_rise", "input_threshold_pct_fall",
    "output_threshold_pct_rise", "output_threshold_pct_fall", "slew_lower_threshold_pct_rise",
    "slew_lower_threshold_pct_fall", "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
    "slew_derate_from_library", "default_max_transition", "default_fanout_load",
    "default_inout_pin_cap", "default_input_pin_cap", "default_output_pin_cap",
    "default_leakage_power_density", "default_cell_leakage_power", "delay_model",
    "in_place_swap_mode", "bus_naming_style",
}

_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3}


def _unit(text, base):
    match = re.fullmatch(r'"?\s*1?\s*([fpnumk]?)' + base + r'\s*"?', text.strip(), re.IGNORECASE)
    if not match:
        raise KitError(f"unit {text!r} is not in {base}")
    return _SCALE[match.group(1).lower()]


class Header:
    """Units, thresholds and defaults of the shipped hd Liberty, as SI scale factors and fractions."""

    def __init__(self, values, capacitive_unit):
        self.values = values
        self.time = _unit(values["time_unit"], "s")
        self.voltage = _unit(values["voltage_unit"], "V")
        self.current = _unit(values["current_unit"], "A")
        self.leakage_power = _unit(values["leakage_power_unit"], "W")
        self.resistance = _unit(values["pulling_resistance_unit"], "ohm")
        number, unit = capacitive_unit
        self.capacitive_raw = capacitive_unit
        try:
            scale = float(number)
        except ValueError:
            raise KitError(f"capacitive_load_unit scale {number!r} is not a number") from None
        self.capacitance = scale * _unit(unit, "f")
        self.energy = self.capacitance * self.voltage * self.voltage

    def fraction(self, key):
        return float(self.values[key]) / 100.0

    @property
    def input_threshold(self):
        return {"rise": self.fraction("input_threshold_pct_rise"), "fall": self.fraction("input_threshold_pct_fall")}

    @property
    def output_threshold(self):
        return {"rise": self.fraction("output_threshold_pct_rise"), "fall": self.fraction("output_threshold_pct_fall")}

    @property
    def slew_thresholds(self):
        return {
            "rise": (self.fraction("slew_lower_threshold_pct_rise"), self.fraction("slew_upper_threshold_pct_rise")),
            "fall": (self.fraction("slew_lower_threshold_pct_fall"), self.fraction("slew_upper_threshold_pct_fall")),
        }

    @property
    def slew_derate(self):
        return float(self.values["slew_derate_from_library"])

    @property
    def max_transition(self):
        return float(self.values["default_max_transition"]) * self.time


def parse_header(text):
    values = {}
    capacitive = None
    for line in text.splitlines():
        stripped = line.strip()
        if stripped.startswith(("cell (", "cell(")):
            break
        match = re.match(r"(\w+)\s*:\s*(.+?)\s*;\s*$", stripped)
        if match and match.group(1) in HEADER_KEYS:
            values[match.group(1)] = match.group(2).strip().strip('"')
            continue
        match = re.match(r'capacitive_load_unit\s*\(\s*([0-9.eE+-]+)\s*,\s*"?(\w+)"?\s*\)', stripped)
        if match:
            capacitive = (match.group(1), match.group(2))
    needed = ["time_unit", "voltage_unit", "current_unit", "leakage_power_unit", "pulling_resistance_unit",
              "input_threshold_pct_rise", "input_threshold_pct_fall", "output_threshold_pct_rise",
              "output_threshold_pct_fall", "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
              "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall", "slew_derate_from_library",
              "default_max_transition"]
    missing = [k for k in needed if k not in values]
    if missing or capacitive is None:
        raise KitError("Liberty header lacks " + ", ".join(missing + ([] if capacitive else ["capacitive_load_unit"])))
    for key in needed[5:]:
        try:
            number = float(values[key])
        except ValueError:
            raise KitError(f"Liberty header {key} is not a number: {values[key]!r}") from None
        if key.endswith("_pct_rise") or key.endswith("_pct_fall"):
            if not 0 < number < 100:
                raise KitError(f"Liberty header {key} is {number}, not between 0 and 100")
        elif not number > 0:
            raise KitError(f"Liberty header {key} is {number}, not positive")
    return Header(values, capacitive)


@lru_cache(maxsize=None)
def header(path=None):
    path = Path(path) if path else kit_liberty()
    if not path.is_file():
        raise KitError(f"no shipped Liberty at {path.name}")
    chunk = []
    with open(path) as handle:
        for line in handle:
            if line.strip().startswith("cell ("):
                break
            chunk.append(line)
    return parse_header("".join(chunk))


@dataclass(frozen=True)
class Limits:
    """A cell's range in the shipped Liberty, in seconds and farads."""
    max_transition: dict      # input pin -> seconds
    max_capacitance: dict     # output pin -> farads


@lru_cache(maxsize=None)
def _liberty(path):
    try:
        return coverage.read(Path(path).read_text())
    except (OSError, coverage.CoverageError) as error:
        raise KitError(f"{Path(path).name}: {error}") from None


@lru_cache(maxsize=None)
def limits(cell, path=None):
    """max_transition of each input and max_capacitance of each output of one cell in the shipped Liberty."""
    path = Path(path) if path else kit_liberty()
    units = header(path)
    groups = [c for c in _liberty(path).children("cell") if c.args == [full_name(cell)]]
    if len(groups) != 1:
        raise KitError(f"no cell {full_name(cell)} in {path.name}")
    pins = {pin.args[0]: pin.attributes for pin in groups[0].children("pin") if pin.args}
    transition, capacitance = {}, {}
    for name, attributes in pins.items():
        direction = attributes.get("direction")
        key, scale, found = (("max_transition", units.time, transition) if direction == "input" else
                             ("max_capacitance", units.capacitance, capacitance) if direction == "output" else
                             (None, None, None))
        if key is None:
            raise KitError(f"{full_name(cell)} pin {name} in {path.name} has direction {direction!r}")
        if key not in attributes:
            raise KitError(f"{full_name(cell)} pin {name} in {path.name} states no {key}")
        try:
            value = float(attributes[key]) * scale
        except ValueError:
            raise KitError(f"{full_name(cell)} pin {name} {key} is not a number: {attributes[key]!r}") from None
        if not value > 0:
            raise KitError(f"{full_name(cell)} pin {name} {key} is {value:g}, not positive")
        found[name] = value
    if not transition or not capacitance:
        raise KitError(f"{full_name(cell)} in {path.name} has no input or no output pin")
    return Limits(transition, capacitance)
