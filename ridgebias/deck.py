import hashlib
import os
import re
import subprocess
import time
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

DECKS = Path(__file__).resolve().parent.parent / "decks"
PLACEHOLDER = re.compile(r"\{([A-Za-z_][A-Za-z0-9_]*)\}")
INCLUDE = re.compile(r"^\s*\.(include|inc|lib)\s+(\S+)(?:\s+(\S+))?", re.IGNORECASE)
GENERATOR_GMIN = 1e-18
# diffusion beyond the gate at an unshared end, as the kit's hd layouts draw it; Magic's extraction of
# sky130_fd_sc_hd__inv_8 gives its end devices as = 0.26 um2 and ps = 2.52 um at W = 1 um
DIFFUSION_UM = 0.26
TRANSISTOR = re.compile(r"^\s*[xm]\S*\s.*\bsky130_fd_pr__[np]fet\w*", re.IGNORECASE)
JUNCTION_KEYS = ("ad", "as", "pd", "ps")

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


def make(name, template_name, temp, vectors=(), study="", generator=False, part="", copies=1, **values):
    text = render(template(template_name), temp=f"{temp:g}", **values)
    if not text.lstrip().startswith("*"):
        raise DeckError(f"{name}: a deck starts with its title line")
    # ngspice runs in a worker folder, so a relative include would read another file than the one hashed
    for line in text.splitlines():
        match = INCLUDE.match(line)
        if match and not os.path.isabs(match.group(2).strip("'\"")):
            raise DeckError(f"{name}: include path {match.group(2)} is not absolute")
    check_junctions(text, name)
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


def check_junctions(text, name="deck"):
    """Every transistor drawn in the deck itself carries ad, as, pd and ps, else BSIM4 takes 1e-14 A a junction."""
    for statement in statements(text):
        if not TRANSISTOR.match(statement):
            continue
        given = {key.lower() for key in re.findall(r"\b(ad|as|pd|ps)\s*=\s*(?![\s=]|$)(?!(?:ad|as|pd|ps)\s*=)",
                                                   statement, re.IGNORECASE)}
        missing = [key for key in JUNCTION_KEYS if key not in given]
        if missing:
            raise DeckError(f"{name}: transistor without {', '.join(missing)}: {statement.split()[0]}")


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
