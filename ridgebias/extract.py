import os
import re
import subprocess
import tempfile
from collections import Counter
from pathlib import Path

from . import deck, kit

SCRIPT = Path(__file__).resolve().parent.parent / "magic" / "extract.tcl"
LIBRARY_FILE = "cells.spice"
NUMBER = re.compile(r"^([-+0-9.eE]+)([a-zA-Z]*)$")
SCALE = {"": 1.0, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class ExtractError(Exception):
    pass


def magicrc():
    path = kit.kit_dir() / "libs.tech" / "magic" / f"{kit.pdk_name()}.magicrc"
    if not path.is_file():
        raise ExtractError(f"no magicrc at $PDK_ROOT/{kit.pdk_name()}/libs.tech/magic")
    return path


def layouts():
    path = kit.kit_dir() / "libs.ref" / kit.LIBRARY / "mag"
    if not path.is_dir():
        raise ExtractError(f"no hd layouts at $PDK_ROOT/{kit.pdk_name()}/libs.ref/{kit.LIBRARY}/mag")
    return path


def value(text):
    """A SPICE number with an optional scale letter; kit netlists write 650000u for 0.65 (um under scale=1u)."""
    match = NUMBER.match(text)
    if not match or match.group(2).lower() not in SCALE:
        raise ExtractError(f"{text!r} is not a number")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def subckt(text, name):
    """Ports, devices and capacitors of one .subckt in a netlist's text."""
    ports, devices, capacitors, inside = None, [], [], False
    for statement in deck.statements(text):
        words = statement.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt" and words[1:2] == [name]:
            ports, inside = words[2:], True
        elif inside and head == ".ends":
            return ports, devices, capacitors
        elif inside and head.startswith(("x", "m")):
            model = next((w for w in words if w.startswith("sky130_fd_pr__")), None)
            if model is None:
                raise ExtractError(f"{name}: {words[0]} is no kit device")
            params = dict(w.split("=", 1) for w in words if "=" in w)
            devices.append((words[0], model, {k.lower(): value(v) for k, v in params.items()}))
        elif inside and head.startswith("c"):
            capacitors.append((words[1], words[2], value(words[3])))
    raise ExtractError(f"no complete .subckt {name}")


def signature(devices):
    return Counter((model, round(p["w"], 4), round(p["l"], 4)) for _, model, p in devices)


def check(name, extracted, plain):
    """The extraction against the kit's netlist: the same ports and the same devices, each with its junctions."""
    ports, devices, _ = extracted
    kit_ports, kit_devices, _ = plain
    if sorted(ports) != sorted(kit_ports):
        raise ExtractError(f"{name}: extracted ports {' '.join(ports)} differ from the kit's {' '.join(kit_ports)}")
    missing = signature(kit_devices) - signature(devices)
    extra = signature(devices) - signature(kit_devices)
    if missing or extra:
        raise ExtractError(f"{name}: devices differ from the kit's netlist, missing {dict(missing) or 'none'}, "
                           f"extra {dict(extra) or 'none'}")
    for label, _, params in devices:
        bare = [key for key in ("ad", "as", "pd", "ps") if params.get(key, 0.0) <= 0.0]
        if bare:
            raise ExtractError(f"{name}: {label} has no {', '.join(bare)}")


def ordered(text, name, ports):
    """The extracted .subckt with its ports in the kit netlist's order."""
    pattern = re.compile(rf"^\.subckt\s+{re.escape(name)}\s[^\n]*(\n\+[^\n]*)*", re.IGNORECASE | re.MULTILINE)
    if len(pattern.findall(text)) != 1:
        raise ExtractError(f"{name}: the extracted netlist holds no single .subckt line")
    return pattern.sub(f".subckt {name} " + " ".join(ports), text)


def canonical(text):
    """The netlist with its capacitors sorted by their nets, because Magic writes them in a different order each run
    and the deck's hash must not move with it."""
    lines, capacitors = [], []
    for line in text.splitlines():
        words = line.split()
        if words and words[0][:1] in "Cc" and len(words) == 4:
            capacitors.append((*sorted(words[1:3]), words[3]))
            continue
        if words[:1] == [".ends"]:
            lines += [f"C{k} {a} {b} {value}" for k, (a, b, value) in enumerate(sorted(capacitors))]
            capacitors = []
        lines.append(line)
    if capacitors:
        raise ExtractError("capacitors stand outside a .subckt")
    return "\n".join(lines) + "\n"


def run(cells, folder):
    """Extracts each cell with Magic into folder, checks it and writes folder/CELL.spice and the joined library."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    names = [kit.full_name(c) for c in cells]

    # magic works in a folder of its own, and each file is moved into place whole, because a deck of another
    # run on the same build may include the library at any moment
    with tempfile.TemporaryDirectory(dir=folder, prefix="magic-") as work:
        work = Path(work)
        environ = dict(os.environ, RIDGE_CELLS=" ".join(names), RIDGE_OUT=str(work), RIDGE_MAG=str(layouts()))
        done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc()), str(SCRIPT)], cwd=work,
                              env=environ, capture_output=True, text=True, stdin=subprocess.DEVNULL)
        (folder / "magic.log").write_text(done.stdout + done.stderr)
        if done.returncode != 0:
            raise ExtractError(f"magic exited {done.returncode} (log {folder / 'magic.log'})")
        plain_text = kit.cell_netlist().read_text()
        parts = [f"* {kit.LIBRARY} cells extracted by Magic from the kit's layouts, written by ridge-bias extract"]
        for name in names:
            path = work / f"{name}.spice"
            if not path.is_file():
                raise ExtractError(f"magic wrote no netlist for {name} (log {folder / 'magic.log'})")
            text = path.read_text()
            plain = subckt(plain_text, name)
            check(name, subckt(text, name), plain)
            text = canonical(ordered(text, name, plain[0]))
            path.write_text(text)
            parts.append(text.strip())
        (work / LIBRARY_FILE).write_text("\n\n".join(parts) + "\n")
        for name in [f"{n}.spice" for n in names] + [LIBRARY_FILE]:
            if not (folder / name).is_file() or (folder / name).read_text() != (work / name).read_text():
                os.replace(work / name, folder / name)
    return folder / LIBRARY_FILE
