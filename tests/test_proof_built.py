import json
import re
from pathlib import Path

import pytest

from ridgebias import corners, deck, kit, proof
from ridgebias.run import Runner

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"
CORNER = "tt_025C_0v40_fbb"
# ngspice's measure and the proof's own crossings read the same waveform, so they part only by the measure's
# interpolation between time points
SECOND_SHARE = 0.01

pytestmark = pytest.mark.built


def figures():
    path = BUILD / "report" / "proof.json"
    if not path.is_file():
        pytest.fail(f"{path} is not written; ridge-bias ci writes it before these tests run")
    points = json.loads(path.read_text())["points"]
    if CORNER not in points or "error" in points[CORNER]:
        pytest.fail(f"the proof at {CORNER} was not run or failed: {points.get(CORNER)}")
    return points[CORNER]


def test_the_ci_proof_passes_its_bound():
    found = figures()
    for edge, figure in found["edges"].items():
        assert abs(figure["case"] / figure["spice"] - 1) <= proof.PATH_LIMIT, edge


def test_the_path_delay_by_ngspice_measure(tmp_path):
    found = figures()
    text = (BUILD / "cache" / found["deck"] / "deck.sp").read_text()
    vdd = corners.parse(CORNER, 0.0, 0.0).vdd
    header = kit.header(BUILD / "lib" / f"ridge_hd__{CORNER}.lib")
    assert header.input_threshold == header.output_threshold == {"rise": 0.5, "fall": 0.5}
    start, end = found["nodes"]

    # one measure an edge, the first crossing of each after the ramp of its own start edge
    lines = text.splitlines()
    written = next(n for n, line in enumerate(lines) if line.strip() == "write out.raw")
    checks = [f"meas tran path_check{number} trig v({start}) val={vdd / 2:g} {edge}=1 "
              f"targ v({end}) val={vdd / 2:g} {figure['end_edge']}=1"
              for number, (edge, figure) in enumerate(found["edges"].items(), 1)]
    lines[written:written] = checks
    again = deck.Deck("proof again", "\n".join(lines) + "\n", 25.0, vectors=("time",),
                      study="proof second simulation")
    kit.simulate((BUILD / "extract" / "cells.spice").resolve())
    runner = Runner(build=tmp_path, jobs=1, quiet=True)
    outcome = runner.run([again])[again.digest]
    log = Path(outcome.log).read_text()
    for number, (edge, figure) in enumerate(found["edges"].items(), 1):
        printed = re.findall(rf"^path_check{number}\s*=\s*([-+0-9.eE]+)", log, re.MULTILINE)
        assert len(printed) == 1, f"{edge}: ngspice printed no measure"
        assert float(printed[0]) == pytest.approx(figure["spice"], rel=SECOND_SHARE), edge
