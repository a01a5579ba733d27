import os
import re
import subprocess
from pathlib import Path

import pytest

from ridgebias import generator as g, kit, macro

ROOT = Path(__file__).resolve().parent.parent


def written(tmp_path):
    found = macro.Point("tt_025C_0v40", 0.40, 25.0, 0.011, 0.393, True, True, 5e-9, 2e-9, 3e-9, 24e-9)
    return macro.write([found], tmp_path, kit.header(), "ridge-bias test", g.SIZES,
                       {"sky130_fd_sc_hd__inv_8": 4})[found.name]


def sta(environment):
    done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(ROOT / "sta" / "macro_leakage.tcl")],
                          capture_output=True, text=True, env={**os.environ, **environment}, stdin=subprocess.DEVNULL)
    return done.returncode, done.stdout + done.stderr


def test_opensta_reads_the_macro_beside_a_mapped_design_without_a_warning(tmp_path):
    path = written(tmp_path)
    code, out = sta({"RIDGE_CELL_LIB": str(ROOT / "libs" / "ridge_hd__tt_025C_0v40_zbb.lib"),
                     "RIDGE_MACRO_LIB": str(path), "RIDGE_NETLISTS": str(ROOT / "tests" / "cases" / "macro_pair.v"),
                     "RIDGE_TOP": "pair_fbb"})
    assert code == 0, out
    assert not re.search(r"warning|error", out, re.IGNORECASE), out
    row = re.search(r"^Macro\s+\S+\s+\S+\s+(\S+)", out, re.MULTILINE)
    assert row and float(row.group(1)) == pytest.approx(2e-9, rel=1e-6)
    instance = re.search(r"^\s*\S+\s+\S+\s+(\S+)\s+\S+\s+bias$", out, re.MULTILINE)
    assert instance and float(instance.group(1)) == pytest.approx(2e-9, rel=1e-6)


def test_opensta_script_without_its_top_fails():
    code, out = sta({"RIDGE_CELL_LIB": "x", "RIDGE_MACRO_LIB": "y", "RIDGE_NETLISTS": "z"})
    assert code != 0 and "RIDGE_TOP is not set" in out


def test_opensta_script_on_a_missing_macro_library_fails(tmp_path):
    code, out = sta({"RIDGE_CELL_LIB": str(ROOT / "libs" / "ridge_hd__tt_025C_0v40_zbb.lib"),
                     "RIDGE_MACRO_LIB": str(tmp_path / "nofile.lib"),
                     "RIDGE_NETLISTS": str(ROOT / "tests" / "cases" / "macro_pair.v"), "RIDGE_TOP": "pair_fbb"})
    assert code != 0 and "nofile.lib" in out
