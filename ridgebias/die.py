import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import kit

GLOBAL = "models_global.spice"
PARAMETER_FILES = ("parameters_fet_tt.spice", "parameters_res_nom.spice", "parameters_cap_nom.spice")
MODEL_FILES = ("models_bjt.spice", "models_diodes.spice", "models_resistors.spice", "models_capacitors.spice")
# the statistics block is drawn with the factor that the kit's own sections set
PROCESS_FACTOR = 1.0
SECTIONS = {"die": (1, 0), "die_mm": (1, 1), "nominal": (0, 0)}   # name -> (MC_PR_SWITCH, MC_MM_SWITCH)

_VARY = re.compile(r"^\*\s*vary\s+(\w+)\s+(.*)$", re.IGNORECASE)
_STD = re.compile(r"^([-+0-9.eE]+)\s*\*\s*process_mc_factor$", re.IGNORECASE)
_PARAM = re.compile(r"^\.param\s+(\w+)\s*=\s*(.*)$", re.IGNORECASE)
_GLOBAL_TERM = re.compile(r"^\+\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$")
_NOMINAL = re.compile(r"^\{\s*([-+0-9.eE]+)\s*\+\s*corner_factor\s*\*\s*([-+0-9.eE]+)\s*\}$", re.IGNORECASE)
_RANDOM = re.compile(r"\b(a?gauss|aunif|unif|limit|exp)\s*\(", re.IGNORECASE)
_SWITCHED = re.compile(
    r"^(\{[^}]*\})\s*\+\s*process_mc_factor\s*\*\s*MC_PR_SWITCH\s*\*\s*"
    r"(?:(AGAUSS|GAUSS)\(\s*0\s*,\s*([-+0-9.eE]+)\s*,\s*1\s*\)"
    r"|EXP\(\s*AGAUSS\(\s*0\s*,\s*([-+0-9.eE]+)\s*,\s*1\s*\)\s*\))\s*$", re.IGNORECASE)


class DieError(Exception):
    pass


def _float(text, where):
    try:
        return float(text)
    except ValueError:
        raise DieError(f"{where}: {text} is not a number") from None


@dataclass(frozen=True)
class Vary:
    name: str
    dist: str          # gauss or lnorm
    std: float         # with the process factor applied; a percentage where percent is set
    percent: bool = False

    def value(self, nominal, z):
        """The drawn value for a standard normal z, as the block's comment defines each distribution."""
        if self.dist == "lnorm":
            return nominal * math.exp(self.std * z)
        if self.percent:
            return nominal * (1 + self.std / 100 * z)
        return nominal + self.std * z

    def sigma(self, nominal):
        """The spread of a gauss term; the sigma of ln(value/nominal) for lnorm."""
        if self.dist == "lnorm":
            return self.std
        return abs(nominal) * self.std / 100 if self.percent else self.std


@dataclass(frozen=True)
class Term:
    vary: Vary
    file: str
    nominal: float
    call: str          # the random call that the kit's file holds for it, or "" in models_global.spice


def read_statistics(text):
    """The vary lines of the process block of the commented statistics section of models_global.spice."""
    found, block = [], None
    for number, line in enumerate(text.splitlines(), 1):
        words = line.lstrip("* \t").split()
        if not words:
            continue
        head = words[0].lower()
        if head.endswith("{") and head[:-1] in ("process", "mismatch"):
            block = head[:-1]
            continue
        if head == "}":
            block = None
            continue
        if block != "process":
            continue
        match = _VARY.match(line.strip())
        if not match:
            raise DieError(f"{GLOBAL} line {number}: not a vary line inside the process block: {line.strip()}")
        name, rest = match.groups()
        fields = {}
        for word in rest.split():
            key, _, value = word.partition("=")
            if not value or key.lower() not in ("dist", "std", "percent"):
                raise DieError(f"{GLOBAL} line {number}: vary {name} has an unknown field {word}")
            fields[key.lower()] = value
        dist = fields.get("dist", "").lower()
        if dist not in ("gauss", "lnorm"):
            raise DieError(f"{GLOBAL} line {number}: vary {name} has distribution {dist or 'none'}")
        std = _STD.match(fields.get("std", ""))
        if not std:
            raise DieError(f"{GLOBAL} line {number}: vary {name} has std {fields.get('std')}, not a number times "
                           "process_mc_factor")
        percent = fields.get("percent", "no").lower()
        if percent not in ("yes", "no") or (percent == "yes" and dist != "gauss"):
            raise DieError(f"{GLOBAL} line {number}: vary {name} has percent={fields.get('percent')}")
        if any(v.name == name for v in found):
            raise DieError(f"{GLOBAL} line {number}: vary {name} comes twice")
        value = _float(std.group(1), f"{GLOBAL} line {number}")
        found.append(Vary(name, dist, value * PROCESS_FACTOR, percent == "yes"))
    if not found:
        raise DieError(f"{GLOBAL} holds no process statistics block")
    return found


def _call_agrees(vary, kind, value, nominal):
    # ngspice's AGAUSS(0, s, 1) is absolute and GAUSS(0, r, 1) relative to the nominal of its own first argument,
    # which the kit's files set to 0, so a GAUSS term is read as relative to the parameter's nominal
    if kind == "agauss":
        return vary.dist == "gauss" and not vary.percent and math.isclose(value, vary.std, rel_tol=1e-9)
    if kind == "gauss":
        return vary.dist == "gauss" and vary.percent and math.isclose(100 * value, vary.std, rel_tol=1e-9)
    return vary.dist == "lnorm" and math.isclose(value, vary.std, rel_tol=1e-9)


def read_terms(texts):
    """Every varied term with its nominal, from the texts of models_global.spice and the parameter files.

    A random call that no vary line names, or one whose spread differs from its vary line, fails, and so does a
    vary line whose parameter no file defines."""
    order = read_statistics(texts[GLOBAL])
    varies = {v.name.lower(): v for v in order}
    terms = {}
    for number, line in enumerate(texts[GLOBAL].splitlines(), 1):
        match = _GLOBAL_TERM.match(line.strip())
        if match and match.group(1).lower() in varies:
            vary = varies[match.group(1).lower()]
            terms[vary.name.lower()] = Term(vary, GLOBAL, _float(match.group(2), f"{GLOBAL} line {number}"), "")
    for name in PARAMETER_FILES:
        for number, line in enumerate(texts[name].splitlines(), 1):
            match = _PARAM.match(line.strip())
            if not match:
                if _RANDOM.search(line) and not line.lstrip().startswith("*"):
                    raise DieError(f"{name} line {number}: a random call outside a .param line")
                continue
            parameter, right = match.group(1), match.group(2).strip()
            if not _RANDOM.search(right):
                continue
            switched = _SWITCHED.match(right)
            if not switched:
                raise DieError(f"{name} line {number}: the random call of {parameter} is not one that is read")
            nominal = _NOMINAL.match(switched.group(1))
            if not nominal:
                raise DieError(f"{name} line {number}: the nominal of {parameter} is not a number")
            vary = varies.get(parameter.lower())
            if vary is None:
                raise DieError(f"{name} line {number}: {parameter} is random but no vary line names it")
            kind = (switched.group(2) or "exp").lower()
            where = f"{name} line {number}"
            spread = _float(switched.group(3) or switched.group(4), where)
            value = _float(nominal.group(1), where) + _float(nominal.group(2), where)
            if not _call_agrees(vary, kind, spread, value):
                raise DieError(f"{name} line {number}: {parameter} draws {kind}({spread:g}) where its vary line "
                               f"gives {vary.dist} std={vary.std:g}{' percent' if vary.percent else ''}")
            if vary.name.lower() in terms:
                raise DieError(f"{name} line {number}: {parameter} is defined twice")
            terms[vary.name.lower()] = Term(vary, name, value, kind)
    missing = [v.name for key, v in varies.items() if key not in terms]
    if missing:
        raise DieError(f"no file defines the varied parameters {', '.join(missing)}")
    return [terms[v.name.lower()] for v in order]


def kit_texts(source=None):
    source = Path(source) if source else kit.kit_dir() / "libs.tech" / "combined" / "continuous"
    texts = {}
    for name in (GLOBAL,) + PARAMETER_FILES:
        try:
            texts[name] = (source / name).read_text()
        except (OSError, UnicodeDecodeError) as error:
            raise DieError(f"the kit's {name} can't be read: {error}") from None
    return texts


def draw(terms, seed):
    """One die: every term's value from one standard normal each, in the order of the vary lines."""
    normals = np.random.default_rng(seed).standard_normal(len(terms))
    return {t.vary.name: t.vary.value(t.nominal, float(z)) for t, z in zip(terms, normals)}


def _number(value):
    return f"{value:.12g}"


def write_texts(texts, terms, values):
    """The kit's files with each varied term fixed at the die's value behind the process switch."""
    by_name = {t.vary.name.lower(): t for t in terms}
    written = {}
    for name in (GLOBAL,) + PARAMETER_FILES:
        lines = []
        for line in texts[name].splitlines():
            stripped = line.strip()
            match = (_GLOBAL_TERM if name == GLOBAL else _PARAM).match(stripped)
            term = by_name.get(match.group(1).lower()) if match else None
            if term is not None and term.file == name:
                delta = values[term.vary.name] - term.nominal
                # the whole right side is braced, as ngspice refuses {...} + ... once no random call is left
                right = (f"{{{_number(term.nominal)} + process_mc_factor*MC_PR_SWITCH*({_number(delta)})}}")
                line = (f"+ {match.group(1)} = {right}" if name == GLOBAL else f".param {match.group(1)} = {right}")
            lines.append(line)
        written[name] = "\n".join(lines) + "\n"
    return written


def library_text(folder, source):
    """A model library whose sections load one die's files: die, die_mm (with the kit's mismatch) and nominal."""
    folder, source = Path(folder), Path(source)
    parts = []
    for section, (process, mismatch) in SECTIONS.items():
        parts += [f".lib {section}", f".param MC_MM_SWITCH={mismatch}", f".param MC_PR_SWITCH={process}",
                  ".param corner_factor=1", f".param process_mc_factor={PROCESS_FACTOR:g}", ".param mismatch_factor=1"]
        parts += [f".include {folder / name}" for name in PARAMETER_FILES]
        parts += [f".include {folder / GLOBAL}", f".include {kit.MODELS_DIR / kit.FET_MODELS}"]
        parts += [f".include {source / name}" for name in MODEL_FILES]
        parts += [f".endl {section}", ""]
    return "* written by ridge-bias: one die of the kit's process statistics\n" + "\n".join(parts)


def write_die(seed, root=None, texts=None, terms=None):
    """The library of one die under build/models/die/SEED; returns its path and the drawn values."""
    kit.model_lib()
    source = kit.kit_dir() / "libs.tech" / "combined" / "continuous"
    texts = texts if texts is not None else kit_texts(source)
    terms = terms if terms is not None else read_terms(texts)
    values = draw(terms, seed)
    folder = Path(root or kit.MODELS_DIR / "die") / str(seed)
    folder.mkdir(parents=True, exist_ok=True)
    banner = f"* written by ridge-bias from the kit's {{}} with the die of seed {seed}\n"
    for name, text in write_texts(texts, terms, values).items():
        kit._write_changed(folder / name, banner.format(name) + text)
    path = folder / "sky130.lib.spice"
    kit._write_changed(path, library_text(folder, source))
    return path, values
