import hashlib
import os
import re
import subprocess
import time
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

from . import kits

DECKS = Path(__file__).resolve().parent.parent / "decks"
PLACEHOLDER = re.compile(r"\{([A-Za-z_][A-Za-z0-9_]*)\}")
INCLUDE = re.compile(r"^\s*\.(include|inc|lib)\s+(\S+)(?:\s+(\S+))?", re.IGNORECASE)
GENERATOR_GMIN = 1e-18
# diffusion beyond the gate at an unshared end, as the kit's hd layouts draw it; Magic's extraction of
# sky130_fd_sc_hd__inv_8 gives its end devices as = 0.26 um2 and ps = 2.52 um at W = 1 um
DIFFUSION_UM = 0.26
JUNCTION_KEYS = ("ad", "as", "pd", "ps")
GIVEN = re.compile(r"\b(ad|as|pd|ps)\s*=\s*(?![\s=]|$)(?!(?:ad|as|pd|ps)\s*=)", re.IGNORECASE)
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
          "f": 1e-15}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|mil|[tgkmunpf])?[a-z]*", re.IGNORECASE)

# a file stamped within this window may change again under the same stamp, so it is hashed afresh and not cached
RACY_NS = 2_000_000_000
_INCLUDES = {}


class DeckError(Exception):
    pass


@dataclass
class Deck:
    name: str
    text: str
    temp: float
    vectors: tuple = ()
    study: str = ""
    temps: tuple = ()      # every analysis's temperature in order, where a deck steps it
    part: str = ""         # what the ledger also counts it under, such as a cell
    copies: int = 1        # copies of a cell that each transient holds, each counted as a transient of its own
    digest: str = field(default="", init=False)

    def __post_init__(self):
        self.digest = digest(self.text)

    @property
    def transients(self):
        """Transients run; of the two branches of a control-language if, only the first is counted."""
        count, previous = 0, ""
        for line in self.text.splitlines():
            word = line.strip().lower()
            if re.match(r"\.?tran\s", word) and previous != "else":
                count += 1
            if word:
                previous = word
        return count


def template(name):
    path = DECKS / name
    if not path.is_file():
        raise DeckError(f"no deck template {name}")
    return path.read_text()


def render(text, **values):
    missing = sorted({m for m in PLACEHOLDER.findall(text) if m not in values})
    if missing:
        raise DeckError("deck placeholders without a value: " + ", ".join(missing))
    return PLACEHOLDER.sub(lambda m: str(values[m.group(1)]), text)


def make(name, template_name, temp, vectors=(), study="", generator=False, part="", copies=1, kit=None, **values):
    text = render(template(template_name), temp=f"{temp:g}", **values)
    if not text.lstrip().startswith("*"):
        raise DeckError(f"{name}: a deck starts with its title line")
    # ngspice runs in a worker folder, so a relative include would read another file than the one hashed
    for line in text.splitlines():
        match = INCLUDE.match(line)
        if match and not os.path.isabs(match.group(2).strip("'\"")):
            raise DeckError(f"{name}: include path {match.group(2)} is not absolute")
    check_junctions(text, name, kit)
    check_geometry(text, name, kit)
    if generator:
        check_generator_gmin(text, name)
    return Deck(name=name, text=text, temp=float(temp), vectors=tuple(vectors), study=study, part=part,
                copies=copies)


def junctions(w, extent=DIFFUSION_UM):
    """Drain and source area (um2) and perimeter (um) of a device of width w whose diffusion ends unshared."""
    area, perimeter = w * extent, 2 * (w + extent)
    return f"ad={area:.6g} as={area:.6g} pd={perimeter:.6g} ps={perimeter:.6g}"


def statements(text):
    """SPICE statements with continuation lines joined and inline comments dropped."""
    statement = ""
    for line in text.splitlines():
        line = re.split(r"(?:^|\s)[;$]", line, maxsplit=1)[0]
        if line.lstrip().startswith("+"):
            statement += " " + line.lstrip()[1:]
            continue
        if statement:
            yield statement
        statement = line
    if statement:
        yield statement


def check_junctions(text, name="deck", kit=None):
    """Every sky130 transistor drawn in the deck itself carries ad, as, pd and ps, else BSIM4 takes 1e-14 A a
    junction. A transistor of a kit whose subcircuits compute their junctions carries all four or none, because
    those subcircuits take as to mean that all four are given."""
    checked = [kits.SKY130] + ([kit] if kit is not None and kit is not kits.SKY130 else [])
    for statement in statements(text):
        owner = next((k for k in checked if k.transistor(statement)), None)
        if owner is None:
            continue
        given = {key.lower() for key in GIVEN.findall(statement)}
        missing = [key for key in JUNCTION_KEYS if key not in given]
        if owner.junctions == "drawn" and missing:
            raise DeckError(f"{name}: transistor without {', '.join(missing)}: {statement.split()[0]}")
        if owner.junctions == "model" and given and missing:
            raise DeckError(f"{name}: {owner.name} transistor with {', '.join(sorted(given))} but without "
                            f"{', '.join(missing)}, which its subcircuit then takes as 0: {statement.split()[0]}")


def spice_number(text):
    """A SPICE number with its scale suffix, or None where the text is not one (an expression, say)."""
    match = NUMBER.fullmatch(text.strip())
    if not match:
        return None
    return float(match.group(1)) * SCALES.get((match.group(2) or "").lower(), 1.0)


def check_geometry(text, name="deck", kit=None):
    """The kit's transistors take their width and length in its own unit, within the sizes that it draws.

    sg13_lv_nmos takes metres and runs w=1 l=0.13, a device a metre wide, without an error, so a size written in
    um is caught here."""
    if kit is None or not kit.widths_um:
        return
    for statement in statements(text):
        if not kit.transistor(statement):
            continue
        device = statement.split()[0]
        found = dict((key.lower(), value) for key, value in
                     re.findall(r"\b(w|l|ng)\s*=\s*(\S+)", statement, re.IGNORECASE))
        fingers = spice_number(found.get("ng", "1"))
        for key, (least, most) in (("w", kit.widths_um), ("l", kit.lengths_um)):
            if key not in found:
                raise DeckError(f"{name}: {kit.name} transistor without {key}: {device}")
            value = spice_number(found[key])
            if value is None or fingers is None:
                raise DeckError(f"{name}: {key}={found[key]} of {device} is not a plain number")
            scale = fingers if key == "w" else 1
            low, high = kit.length(least), kit.length(most) * scale
            if not low * (1 - 1e-9) <= value <= high * (1 + 1e-9):
                raise DeckError(f"{name}: {key}={found[key]} of {device} lies outside {low:g} to {high:g}, the "
                                f"{kit.name} sizes in its unit of {kit.geometry_unit:g} m")


def check_generator_gmin(text, name="deck"):
    found = []
    for line in text.splitlines():
        line = re.split(r"(?:^|\s)[;$]", line, maxsplit=1)[0]
        if line.lstrip().startswith("*"):
            continue
        found += re.findall(r"\bgmin\s*=\s*(\S+)", line, re.IGNORECASE)
    if not found:
        raise DeckError(f"{name}: a generator deck must set gmin={GENERATOR_GMIN:g}")
    for value in found:
        try:
            number = float(value)
        except ValueError:
            raise DeckError(f"{name}: gmin={value} is not a plain number") from None
        if number > GENERATOR_GMIN:
            raise DeckError(f"{name}: gmin={value} in a generator deck; it must be {GENERATOR_GMIN:g} or less")


@lru_cache(maxsize=1)
def ngspice_version():
    try:
        out = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, check=True).stdout
    except (OSError, subprocess.CalledProcessError) as error:
        raise DeckError(f"ngspice is not runnable: {error}") from None
    lines = [line.strip("* ").strip() for line in out.splitlines() if "ngspice" in line.lower()]
    if not lines:
        raise DeckError("ngspice -v printed no version")
    return lines[0]


@lru_cache(maxsize=None)
def _file_digest(path, stamp):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def _stamp(path):
    stat = os.stat(path)
    return stat.st_ino, stat.st_size, stat.st_mtime_ns, stat.st_ctime_ns


def _settled(stamp):
    return time.time_ns() - max(stamp[2], stamp[3]) > RACY_NS


def file_digest(path):
    stamp = _stamp(path)
    if not _settled(stamp):
        return hashlib.sha256(Path(path).read_bytes()).hexdigest()
    return _file_digest(str(path), stamp)


def _lines(path, section=None):
    lines = Path(path).read_text(errors="replace").splitlines()
    if section is None:
        return lines
    inside, chosen = False, []
    for line in lines:
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".lib" and words[1].lower() == section.lower():
            inside = True
            continue
        if inside and words[:1] and words[0].lower() == ".endl":
            break
        if inside:
            chosen.append(line)
    if not inside:
        raise DeckError(f"no section {section} in {Path(path).name}")
    return chosen


def included_files(lines, base, seen=None):
    seen = {} if seen is None else seen
    for line in lines:
        match = INCLUDE.match(line)
        if not match:
            continue
        kind, target, section = match.groups()
        target = target.strip("'\"")
        if kind.lower() == "lib" and section is None:
            continue
        path = Path(target) if os.path.isabs(target) else Path(base) / target
        if not path.is_file():
            raise DeckError(f"included file {target} does not exist")
        key = (str(path.resolve()), section.lower() if kind.lower() == "lib" and section else None)
        if key in seen:
            continue
        seen[key] = file_digest(path)
        included_files(_lines(path, key[1]), path.parent, seen)
    return seen


def _includes_digest(include_lines):
    key = (include_lines, str(Path.cwd()))
    known = _INCLUDES.get(key)
    if known is not None:
        try:
            if all(_stamp(path) == stamp for path, stamp in known[1].items()):
                return known[0]
        except OSError:
            pass
    files = included_files(include_lines, Path.cwd())
    stamps = {path: _stamp(path) for path, _ in files}
    value = hashlib.sha256("".join(f"{p}|{s}|{d}\n" for (p, s), d in sorted(files.items())).encode()).hexdigest()
    if all(_settled(stamp) for stamp in stamps.values()):
        _INCLUDES[key] = (value, stamps)
    return value


def digest(text):
    include_lines = tuple(line for line in text.splitlines() if INCLUDE.match(line))
    parts = [ngspice_version(), _includes_digest(include_lines), text]
    return hashlib.sha256("\0".join(parts).encode()).hexdigest()
