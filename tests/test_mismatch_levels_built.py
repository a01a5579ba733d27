import subprocess
import tomllib
from pathlib import Path

import pytest

from ridgebias import extract, kit, raw, run
from ridgebias import mismatch_levels as ml

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"
# the operating point and the transient both settle the same sample, so they part only by the transient's own
# truncation at its last time point
SECOND_SHARE = 0.01
SETTLE_S = 200.0

pytestmark = pytest.mark.built


def ci_point(name="tt_025C_0v40_fbb"):
    config = tomllib.loads((ROOT / "signoff" / "fbb_levels.toml").read_text())
    corner = next((c for c in config["corner"] if c["name"] == name), None)
    if corner is None:
        pytest.fail(f"signoff/fbb_levels.toml has no corner {name}; ridge-bias ci writes it")
    return ml.Point(name, corner["vdd"], corner["temp"], corner["params"]["vpb"], corner["params"]["vnb"])


def solve(text, folder):
    folder.mkdir()
    (folder / ".spiceinit").write_text(run.SPICEINIT)
    (folder / "deck.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                          stdin=subprocess.DEVNULL)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    return raw.read(folder / "out.raw")


def test_a_level_under_bias_against_a_transient_from_rest(tmp_path):
    netlist = BUILD / "extract" / extract.LIBRARY_FILE
    if not netlist.is_file():
        pytest.fail(f"{netlist} is missing; ridge-bias ci extracts it before these tests run")
    kit.simulate(netlist.resolve())
    point, seed = ci_point(), ml.FIRST_SEED + 1
    cells = [ml.cell_of("fa_1")]
    made = ml.study_deck(cells, point, seed)
    found = ml.read(solve(made.text, tmp_path / "op"), cells, point)["fa_1"]

    # the same devices, drawn from the same seed, settled from every node at 0 V by a transient alone
    vector = {"A": 1, "B": 1, "CIN": 1}
    k = found.vectors.index(vector)
    head = made.text[:made.text.index(".control")]
    sources = [f"alter vpwr dc = {point.vdd:g}", f"alter vpb dc = {point.vpb:g}", f"alter vnb dc = {point.vnb:g}"]
    sources += [f"alter v_fa_1_{pin.lower()} dc = {point.vdd:g}" for pin in vector]
    control = [".control", "set filetype=binary", "save fa_1_sum fa_1_cout", *sources,
               f"tran {SETTLE_S / 1000:g} {SETTLE_S:g} uic", "write out.raw", ".endc", ".end", ""]
    plot = solve(head + "\n".join(control), tmp_path / "tran")[0]
    for output in ("SUM", "COUT"):
        settled = float(plot[f"fa_1_{output.lower()}"].real[-1])
        assert abs(settled - found.bias[k][output]) <= SECOND_SHARE * point.vdd, output
