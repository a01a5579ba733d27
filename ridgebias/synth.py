import json
import os
import re
import subprocess
from collections import Counter
from pathlib import Path

CELL_GROUP = re.compile(r'^\s*cell\s*\(\s*"?([^"\s)]+)"?\s*\)\s*\{', re.MULTILINE)
SEQUENTIAL_GROUP = re.compile(r"^\s*(ff|latch|ff_bank|latch_bank)\s*\(", re.MULTILINE)
ERROR_LINE = re.compile(r"\bERROR:")


class SynthError(Exception):
    pass


def library_cells(liberty):
    path = Path(liberty)
    if not path.is_file():
        raise SynthError(f"no Liberty file {path}")
    names = CELL_GROUP.findall(path.read_text(errors="replace"))
    if not names:
        raise SynthError(f"{path}: no cell groups")
    return names


def has_sequential(liberty):
    return bool(SEQUENTIAL_GROUP.search(Path(liberty).read_text(errors="replace")))


def _quote(path):
    text = str(Path(path).resolve())
    if '"' in text:
        raise SynthError(f"path {text} holds a double quote, which a Yosys script cannot carry")
    return f'"{text}"'


def script(liberty, verilog, top, netlist, stat, avoid=(), keep=True):
    """Yosys script that maps top and writes it as Verilog to netlist and as JSON beside it."""
    lib = _quote(liberty)
    lines = [f"read_verilog {_quote(verilog)}"]
    if not keep:
        lines += ["attrmap -remove keep -remove keep_hierarchy", "attrmap -modattr -remove keep_hierarchy"]
    lines.append(f"synth -top {top} -flatten")

    # flops map only where the library has them; a design flop left over is then caught as a foreign cell
    if has_sequential(liberty):
        lines.append(f"dfflibmap -liberty {lib}")
    lines += [f"abc -liberty {lib}" + "".join(f" -dont_use {name}" for name in avoid),

              # a submodule under keep_hierarchy is mapped on its own, so that ABC keeps its boundary, and is
              # flattened only after; flatten leaves a $scopeinfo cell, which holds no logic, for each submodule
              # that it dissolves
              "setattr -mod -unset keep_hierarchy",
              "flatten",
              "delete t:$scopeinfo",
              "opt_clean",

              # write_verilog makes up its own _N_ names for private wires and cells, which write_json does not
              # share, so both writers get the names that rename gives; OpenSTA reports the Verilog's names and
              # the cells are looked up by them in the JSON
              "rename -enumerate",
              f"tee -q -o {_quote(stat)} stat -json -liberty {lib}",
              f"write_json {_quote(Path(netlist).with_suffix('.json'))}",
              f"write_verilog -noattr {_quote(netlist)}"]
    return "\n".join(lines) + "\n"


def _environment():
    env = dict(os.environ)

    # yosys-abc stalls when TMPDIR is long and TERM is unset, so both are pinned here
    env["TMPDIR"] = "/tmp"
    if not env.get("TERM") or env["TERM"] == "dumb":
        env["TERM"] = "xterm"
    return env


def _stat_counts(path, log):
    if not path.is_file():
        raise SynthError(f"Yosys wrote no statistics (log {log})")
    try:
        design = json.loads(path.read_text())["design"]
        return {name: int(count) for name, count in design["num_cells_by_type"].items()}
    except (ValueError, KeyError, TypeError, AttributeError) as error:
        raise SynthError(f"unreadable statistics {path}: {error} (log {log})") from None


def _json_counts(path, top, log):
    if not path.is_file():
        raise SynthError(f"Yosys wrote no JSON netlist (log {log})")
    try:
        kinds = [cell["type"] for cell in json.loads(path.read_text())["modules"][top]["cells"].values()]
        if not all(isinstance(kind, str) for kind in kinds):
            raise TypeError("a cell type is not a string")
        return dict(Counter(kinds))
    except (ValueError, KeyError, TypeError, AttributeError) as error:
        raise SynthError(f"unreadable JSON netlist {path}: {type(error).__name__} {error} (log {log})") from None


def map_design(liberty, verilog, top, workdir, only=None, keep=True):
    """Maps top onto the Liberty cells with Yosys and ABC; returns the cell count of each type used.

    With only, ABC is given just those cells of the library, each of which must be in it. With keep=False the
    design's keep and keep_hierarchy attributes are dropped as it is read, so that ABC maps it freely."""
    cells = set(library_cells(liberty))
    avoid = ()
    if only is not None:
        absent = sorted(set(only) - cells)
        if absent:
            raise SynthError(f"{Path(liberty).name} lacks {', '.join(absent)}")
        avoid = sorted(cells - set(only))
        cells = set(only)
    if not Path(verilog).is_file():
        raise SynthError(f"no Verilog file {verilog}")
    workdir = Path(workdir).resolve()
    liberty = Path(liberty).resolve()
    verilog = Path(verilog).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    log = workdir / "yosys.log"
    netlist = workdir / f"{top}_mapped.v"
    written = netlist.with_suffix(".json")
    stat = workdir / "stat.json"
    for stale in (log, netlist, written, stat):
        stale.unlink(missing_ok=True)
    (workdir / "map.ys").write_text(script(liberty, verilog, top, netlist, stat, avoid, keep))

    try:
        done = subprocess.run(["yosys", "-q", "-l", str(log), "-s", "map.ys"], cwd=workdir, env=_environment(),
                              stdin=subprocess.DEVNULL, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                              text=True, errors="replace")
    except FileNotFoundError:
        raise SynthError("yosys is not on PATH") from None
    (workdir / "yosys.out").write_text(done.stdout)

    # checks
    text = log.read_text(errors="replace") if log.is_file() else ""
    errors = [line.strip() for line in (text + "\n" + done.stdout).splitlines() if ERROR_LINE.search(line)]
    if done.returncode != 0:
        first = errors[0] if errors else "no ERROR line"
        raise SynthError(f"yosys exited {done.returncode}: {first} (log {log})")
    if errors:
        raise SynthError(f"yosys reported {errors[0]} (log {log})")
    counts = _stat_counts(stat, log)
    if not counts:
        raise SynthError(f"the mapped {top} holds no cells (log {log})")
    where = f"in {Path(liberty).name}" if only is None else f"among the cells given from {Path(liberty).name}"
    foreign = sorted(kind for kind in counts if kind not in cells)
    if foreign:
        raise SynthError(f"the mapped {top} still holds cells not {where}: {', '.join(foreign)} (log {log})")
    if not netlist.is_file():
        raise SynthError(f"Yosys wrote no netlist (log {log})")
    found = _json_counts(written, top, log)
    foreign = sorted(kind for kind in found if kind not in cells)
    if foreign:
        raise SynthError(f"{written.name} holds cells not {where}: {', '.join(foreign)} (log {log})")
    if found != counts:
        raise SynthError(f"{written.name} cells {found} differ from the statistics {counts} (log {log})")
    return counts


def map_all(libraries, verilog, top, workdir):
    """Maps top onto every library; raises naming each library that fails after trying them all."""
    libraries = [Path(lib) for lib in libraries]
    if not libraries:
        raise SynthError("no Liberty files to map onto")
    stems = Counter(lib.stem for lib in libraries)
    doubled = sorted(stem for stem, count in stems.items() if count > 1)
    if doubled:
        raise SynthError(f"libraries share a name: {', '.join(doubled)}")

    results, failures = {}, []
    for lib in libraries:
        try:
            results[str(lib)] = map_design(lib, verilog, top, Path(workdir) / lib.stem)
        except SynthError as error:
            failures.append(f"{lib.name}: {error}")
    if failures:
        raise SynthError(f"{len(failures)} of {len(libraries)} libraries do not map {top}:\n" + "\n".join(failures))
    return results
