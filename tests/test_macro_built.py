import json
import os
import re
import subprocess
from pathlib import Path

import pytest

from ridgebias import macro, synth

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"
POINT = macro.CHECK_POINT
CELLS = f"ridge_hd__{POINT}_fbb"

pytestmark = pytest.mark.built


def built(path):
    if not path.is_file():
        pytest.fail(f"{path} is not written; ridge-bias ci writes it before these tests run")
    return path


def test_opensta_links_the_macro_beside_the_mapped_design_and_reports_its_leakage(tmp_path):
    library = built(BUILD / "lib" / f"{macro.MACRO}__{POINT}.lib")
    cells = built(BUILD / "lib" / f"{CELLS}.lib")
    synth.map_design(cells, ROOT / "rtl" / "cmp4.v", "cmp4", tmp_path)
    environment = {"RIDGE_CELL_LIB": str(cells), "RIDGE_MACRO_LIB": str(library),
                   "RIDGE_NETLISTS": f"{tmp_path / 'cmp4_mapped.v'} {ROOT / 'sta' / 'cmp4_fbb.v'}",
                   "RIDGE_TOP": "cmp4_fbb"}
    done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(ROOT / "sta" / "macro_leakage.tcl")],
                          capture_output=True, text=True, env={**os.environ, **environment}, stdin=subprocess.DEVNULL)
    out = done.stdout + done.stderr
    (tmp_path / "sta.log").write_text(out)
    assert done.returncode == 0, out
    assert not re.search(r"warning|error", out, re.IGNORECASE), out
    leakage = macro.read_library(library)["leakage"]
    row = re.search(r"^Macro\s+\S+\s+\S+\s+(\S+)", out, re.MULTILINE)
    assert row and float(row.group(1)) == pytest.approx(leakage, rel=1e-5), out
    instance = re.search(r"^\s*\S+\s+\S+\s+(\S+)\s+\S+\s+bias$", out, re.MULTILINE)
    assert instance and float(instance.group(1)) == pytest.approx(leakage, rel=1e-5), out


def test_the_ci_point_was_checked_against_the_macro_netlist():
    found = json.loads(built(BUILD / "report" / "macro.json").read_text())
    assert found["check"] and found["check"]["point"] == POINT
    assert abs(found["check"]["differences"]["leakage"]) <= macro.CHECK_SHARE
    for name in ("VBSP", "VBSN"):
        assert abs(found["check"]["differences"][name]) <= macro.CHECK_V
