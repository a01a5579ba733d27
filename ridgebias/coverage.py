import math
import re
from dataclasses import dataclass, field
from pathlib import Path

from .interp import InterpolationError, bilinear

TOKEN = re.compile(r'\s+|/\*.*?\*/|\\\n|"(?:[^"\\]|\\.)*"|[(){}:;,]|[^\s(){}:;,"]+', re.DOTALL)
TIME_UNITS = {"1ps": 1e-12, "1ns": 1e-9, "1us": 1e-6}
CAPACITANCE_UNITS = {"ff": 1e-15, "pf": 1e-12}
# limits and indices are written to seven figures, so a limit met exactly may read this much past
ROUNDING = 1e-6
SLEW_VARIABLES = ("input_net_transition", "input_transition_time")
TIMING_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
POWER_TABLES = ("rise_power", "fall_power")
TRANSITION_TABLES = ("rise_transition", "fall_transition")


class CoverageError(Exception):
    pass


@dataclass
class Group:
    kind: str
    args: list
    attributes: dict = field(default_factory=dict)
    complex: dict = field(default_factory=dict)
    groups: list = field(default_factory=list)

    def children(self, kind):
        return [g for g in self.groups if g.kind == kind]


def _tokens(text):
    position = 0
    tokens = []
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise CoverageError(f"unreadable Liberty at character {position}")
        word = match.group(0)
        position = match.end()
        if word.startswith("/*") and not (len(word) >= 4 and word.endswith("*/")):
            raise CoverageError("unclosed comment")
        if word.isspace() or word.startswith("/*") or word == "\\\n":
            continue
        tokens.append(word)
    return tokens


def _value(word):
    return word[1:-1] if word.startswith('"') else word


class _Reader:
    def __init__(self, tokens):
        self.tokens = tokens
        self.index = 0

    def peek(self):
        return self.tokens[self.index] if self.index < len(self.tokens) else None

    def take(self, expected=None):
        word = self.peek()
        if word is None:
            raise CoverageError("Liberty ends inside a group")
        if expected is not None and word != expected:
            raise CoverageError(f"expected {expected!r}, found {word!r} (token {self.index})")
        self.index += 1
        return word

    def name(self):
        word = self.take()
        if word in "(){}:;," or word.startswith('"'):
            raise CoverageError(f"expected a name, found {word!r} (token {self.index})")
        return word

    def statement(self, parent):
        kind = self.name()
        if self.peek() == ":":
            self.take()
            words = []
            while self.peek() not in (";", None, "}"):
                words.append(_value(self.take()))
            self.take(";")
            if not words:
                raise CoverageError(f"{kind} has no value")
            parent.attributes[kind] = " ".join(words)
            return
        self.take("(")
        args = []
        while self.peek() != ")":
            word = self.take()
            if word == ",":
                continue
            if word in "(){}:;":
                raise CoverageError(f"unexpected {word!r} in the arguments of {kind}")
            args.append(_value(word))
        self.take(")")
        if self.peek() == "{":
            self.take()
            group = Group(kind, args)
            while self.peek() != "}":
                if self.peek() is None:
                    raise CoverageError(f"{kind} group is not closed")
                self.statement(group)
            self.take("}")
            parent.groups.append(group)
        else:
            self.take(";")
            parent.complex.setdefault(kind, []).append(args)


def read(text):
    reader = _Reader(_tokens(text))
    top = Group("file", [])
    while reader.peek() is not None:
        reader.statement(top)
    libraries = top.children("library")
    if len(libraries) != 1 or top.attributes or top.complex or len(top.groups) != 1:
        raise CoverageError("a Liberty file holds exactly one library group")
    return libraries[0]


def _numbers(text, what):
    try:
        values = [float(v) for v in text.replace(",", " ").split()]
    except ValueError:
        raise CoverageError(f"{what} holds something other than numbers: {text!r}") from None
    if not values or not all(math.isfinite(v) for v in values):
        raise CoverageError(f"{what} is empty or not finite")
    return values


def _index(group, name, template, what):
    if name in group.complex:
        lists = group.complex[name]
    elif template is not None and name in template.complex:
        lists = template.complex[name]
    else:
        raise CoverageError(f"{what} has no {name}")
    if len(lists) != 1 or len(lists[0]) != 1:
        raise CoverageError(f"{what} has {name} other than one quoted list")
    values = _numbers(lists[0][0], f"{what} {name}")
    if any(b <= a for a, b in zip(values, values[1:])):
        raise CoverageError(f"{what} {name} does not rise strictly")
    return values


def _table(group, templates, where):
    """Slew index, the other index and its variable, and the values [slew][other] of one table.

    A scalar has neither index; a table of slew alone has no other index, and one value a slew."""
    what = f"{where} {group.kind}"
    if len(group.args) != 1:
        raise CoverageError(f"{what} names no template")
    name = group.args[0]
    if name == "scalar":
        rows = group.complex.get("values")
        if rows is None or len(rows) != 1 or len(rows[0]) != 1:
            raise CoverageError(f"{what} has no single value")
        value = _numbers(rows[0][0], f"{what} values")
        if len(value) != 1:
            raise CoverageError(f"{what} holds {len(value)} values")
        return None, None, None, [value]
    template = templates.get(name)
    if template is None:
        raise CoverageError(f"{what} uses template {name}, which the library does not define")
    variables = [template.attributes.get(f"variable_{n}") for n in (1, 2)]
    if sum(v in SLEW_VARIABLES for v in variables) != 1:
        raise CoverageError(f"template {name} has no single input transition variable ({variables})")
    axis = variables.index(next(v for v in variables if v in SLEW_VARIABLES)) + 1
    first = _index(group, "index_1", template, what)
    rows = group.complex.get("values")
    if rows is None or len(rows) != 1:
        raise CoverageError(f"{what} has no values")
    values = [_numbers(row, f"{what} values") for row in rows[0]]
    if variables[1]:
        second = _index(group, "index_2", template, what)
        shape = (len(first), len(second))
    else:
        second, shape = None, (1, len(first))
    if len(values) != shape[0] or any(len(row) != shape[1] for row in values):
        raise CoverageError(f"{what} values are not {shape[0]} x {shape[1]}")
    if second is None:
        return first, None, None, [[v] for v in values[0]]
    if axis == 1:
        return first, second, variables[1], values
    return second, first, variables[0], [list(column) for column in zip(*values)]


def _limit(attributes, key, what):
    if key not in attributes:
        raise CoverageError(f"{what} states no {key}")
    value = _numbers(attributes[key], f"{what} {key}")
    if len(value) != 1 or not value[0] > 0:
        raise CoverageError(f"{what} {key} is not one positive number")
    return value[0]


def check_range(library, templates):
    """Fails a library in which an output's largest transition at its max_capacitance lies above the library's
    max_transition, so that a path of its own cells within its limits would leave the tables.

    The library's max_transition is the least of default_max_transition and every input's max_transition. Each
    transition table must reach its related input's max_transition and its output's max_capacitance."""
    default = _limit(library.attributes, "default_max_transition", "the library")
    cells = {}
    for cell in library.children("cell"):
        name = cell.args[0] if cell.args else "?"
        inputs, outputs = {}, {}
        for pin in cell.children("pin"):
            where = f"{name}/{pin.args[0] if pin.args else '?'}"
            direction = pin.attributes.get("direction")
            if direction == "input":
                inputs[pin.args[0]] = _limit(pin.attributes, "max_transition", where)
            elif direction == "output":
                outputs[pin.args[0]] = (_limit(pin.attributes, "max_capacitance", where), pin, where)
            else:
                raise CoverageError(f"{where} has direction {direction!r}")
        cells[name] = (inputs, outputs)
    limit = min([default] + [v for inputs, _ in cells.values() for v in inputs.values()])
    ranges, worst = {}, None
    for name, (inputs, outputs) in cells.items():
        ranges[name] = {"max_transition": dict(inputs), "max_capacitance": {}}
        for output, (capacitance, pin, where) in outputs.items():
            ranges[name]["max_capacitance"][output] = capacitance
            tables = [(g.attributes.get("related_pin"), t) for g in pin.children("timing") for t in g.groups
                      if t.kind in TRANSITION_TABLES]
            if not tables:
                raise CoverageError(f"{where} has no transition table")
            for related, table in tables:
                what = f"{where} {table.kind} from {related}"
                if related not in inputs:
                    raise CoverageError(f"{what}: related pin is not an input of the cell")
                slews, loads, variable, values = _table(table, templates, where)
                if variable != "total_output_net_capacitance":
                    raise CoverageError(f"{what}: its template is not indexed by input slew and load")
                reach = inputs[related]
                if reach > slews[-1] * (1 + ROUNDING):
                    raise CoverageError(f"{what}: max_transition {reach:g} of {related} lies past the last slew "
                                        f"index {slews[-1]:g}")
                if capacitance > loads[-1] * (1 + ROUNDING):
                    raise CoverageError(f"{what}: max_capacitance {capacitance:g} lies past the last load index "
                                        f"{loads[-1]:g}")
                drive = [s for s in slews if s < reach] + [min(reach, slews[-1])]
                load = min(capacitance, loads[-1])
                try:
                    largest = max(bilinear(slews, loads, values, s, load) for s in drive)
                except InterpolationError as error:
                    raise CoverageError(f"{what}: {error}") from None
                if worst is None or largest / limit > worst[0] / worst[1]:
                    worst = (largest, limit, what)
                if largest > limit * (1 + ROUNDING):
                    raise CoverageError(f"{what}: transition {largest:g} at max_capacitance {capacitance:g} lies "
                                        f"above the library's max_transition {limit:g}")
    if worst is None:
        raise CoverageError("the library holds no output with a transition table")
    return {"max_transition": limit, "cells": ranges, "largest_transition": worst[0], "largest_transition_at": worst[2]}


def check(text):
    """Highest first slew index against the lowest output slew of the library; raises when the index is above."""
    library = read(text)
    unit = library.attributes.get("time_unit")
    if unit not in TIME_UNITS:
        raise CoverageError(f"time_unit {unit!r} is not one of {', '.join(TIME_UNITS)}")
    templates = {}
    for kind in ("lu_table_template", "power_lut_template"):
        for template in library.children(kind):
            if len(template.args) != 1:
                raise CoverageError(f"{kind} without one name")
            templates[template.args[0]] = template
    highest, lowest = None, None
    for cell in library.children("cell"):
        for pin in cell.children("pin"):
            where = f"{cell.args[0] if cell.args else '?'}/{pin.args[0] if pin.args else '?'}"
            tables = [t for g in pin.children("timing") for t in g.groups if t.kind in TIMING_TABLES]
            tables += [t for g in pin.children("internal_power") for t in g.groups if t.kind in POWER_TABLES]
            for table in tables:
                slews, _, _, grid = _table(table, templates, where)
                if slews is not None and (highest is None or slews[0] > highest[0]):
                    highest = (slews[0], where, table.kind)
                if table.kind in TRANSITION_TABLES:
                    least = min(v for row in grid for v in row)
                    if lowest is None or least < lowest[0]:
                        lowest = (least, where, table.kind)
    if lowest is None or highest is None:
        raise CoverageError("the library holds no transition table indexed by input slew")
    scale = TIME_UNITS[unit]
    found = {"first_slew_index": highest[0] * scale, "first_slew_index_at": f"{highest[1]} {highest[2]}",
             "smallest_transition": lowest[0] * scale, "smallest_transition_at": f"{lowest[1]} {lowest[2]}"}
    if highest[0] > lowest[0]:
        raise CoverageError(f"first slew index {highest[0]:g} ({found['first_slew_index_at']}) lies above the "
                            f"smallest output slew {lowest[0]:g} ({found['smallest_transition_at']}), in {unit}")
    loads = library.complex.get("capacitive_load_unit")
    if not loads or len(loads) != 1 or len(loads[0]) != 2:
        raise CoverageError("the library has no single capacitive_load_unit")
    try:
        load_scale = float(loads[0][0]) * CAPACITANCE_UNITS[loads[0][1].lower()]
    except (ValueError, KeyError):
        raise CoverageError(f"capacitive_load_unit {loads[0]} is not a number of ff or pf") from None
    reach = check_range(library, templates)
    found["max_transition"] = reach["max_transition"] * scale
    found["largest_transition"] = reach["largest_transition"] * scale
    found["largest_transition_at"] = reach["largest_transition_at"]
    found["range"] = {cell: {"max_transition": {p: v * scale for p, v in limits["max_transition"].items()},
                             "max_capacitance": {p: v * load_scale for p, v in limits["max_capacitance"].items()}}
                      for cell, limits in reach["cells"].items()}
    return found


def check_file(path):
    path = Path(path)
    if not path.is_file():
        raise CoverageError(f"no library at {path}")
    return check(path.read_text())
