import math
import re
from pathlib import Path

import pytest

from ridgebias import deck, distribution, kit, montecarlo as mc
from ridgebias.run import Runner

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"
MODEL = BUILD / "dist" / f"{mc.REFERENCE_LIBRARY}.csv"
# ngspice's measure and the study's own crossings read the same waveform, so they part only by the measure's
# interpolation between time points
SECOND_SHARE = 0.01
# the row held to a second simulation: an inverting arc, whose output falls on its input's rising edge, that the model
# holds; inv_8's rows are left out of the model while the inverter path misses (signoff/pending)
ROW = ("xor2_1", "A", "X", "B")
LABEL = "xor2_1 A->X when B"

pytestmark = pytest.mark.built


def model():
    if not MODEL.is_file():
        pytest.fail(f"{MODEL} is not written; ridge-bias ci writes it before these tests run")
    return distribution.read(MODEL)


def test_the_model_names_its_corner_and_the_library_bias():
    header, rows = model()
    library = BUILD / "lib" / f"ridge_hd__{mc.REFERENCE_LIBRARY}.lib"

    assert header["corner"] == mc.REFERENCE_LIBRARY
    assert (header["vpb"], header["vnb"]) == pytest.approx(distribution.library_bias(library.read_text()))
    assert header["block"] >= 20
    assert any((r.cell, r.pin, r.output, r.when, r.edge) == (*ROW, "fall") for r in rows)


def again_with(mixed, seed, number, measure_line):
    """The sample's own deck, with one ngspice measure after the rising transient of its distribution arcs."""
    text = (BUILD / "cache" / mixed.decks[seed] / "deck.sp").read_text()
    lines = text.splitlines()
    start = next(n for n, line in enumerate(lines) if line.startswith("source ")
                 and Path(line.split(None, 1)[1]).read_text().splitlines()[0].endswith(" dist0"))
    written = next(n for n in range(start, len(lines)) if lines[n].strip() == "write out.raw")
    lines.insert(written, measure_line)
    return deck.Deck(f"seed {seed} again", "\n".join(lines) + "\n", mc.REFERENCE_POINT[1], vectors=("v(vdd)",),
                     study="distribution second simulation")


@pytest.mark.parametrize("kind", ["delay", "transition"])
def test_the_median_of_a_falling_row_by_a_second_simulation(tmp_path, kind):
    _, rows = model()
    row = next((r for r in rows if (r.cell, r.pin, r.output, r.when, r.edge) == (*ROW, "fall")), None)
    if row is None:
        pytest.fail(f"{MODEL} holds no falling row of {LABEL}")
    mixed = mc.load_measured(BUILD / "montecarlo" / f"{mc.DIE_MM}.pickle")
    arcs = mixed.plan.dist_at(mc.REFERENCE_POINT)
    number, arc = next((n, a) for n, a in enumerate(arcs) if a.label == LABEL)
    key = (arc.name("fall"), *mc.REFERENCE_POINT, "rise")
    last = mc.SEED_BASE + mixed.delay_samples
    found = {"delay": lambda s: s.delays, "transition": lambda s: s.slews}[kind]
    timed = sorted((found(s)[key], s.seed) for s in mixed.drawn if s.seed < last and key in found(s))

    # the median of an even count is the mean of the two middle samples
    middle = (len(timed) - 1) * 0.5
    chosen = {timed[math.floor(middle)], timed[math.ceil(middle)]}
    stats = row.delay if kind == "delay" else row.transition
    assert stats.quantiles[distribution.QUANTILES.index(0.5)] == \
        pytest.approx(sum(value for value, _ in chosen) / len(chosen), rel=1e-5)

    header = kit.header()
    assert header.input_threshold["rise"] == header.output_threshold["fall"] == 0.5
    lower, upper = header.slew_thresholds["fall"]
    vdd = mc.REFERENCE_POINT[0]
    if kind == "delay":
        line = (f"meas tran median_check trig v(d{number}_in) val={vdd / 2:g} rise=1 "
                f"targ v(d{number}_out) val={vdd / 2:g} fall=1")
    else:
        line = (f"meas tran median_check trig v(d{number}_out) val={upper * vdd:g} fall=1 "
                f"targ v(d{number}_out) val={lower * vdd:g} fall=1")
    runner = Runner(build=tmp_path, jobs=1, quiet=True)
    kit.simulate((BUILD / "extract" / "cells.spice").resolve())
    for value, seed in chosen:
        again = again_with(mixed, seed, number, line)
        outcome = runner.run([again])[again.digest]
        printed = re.findall(r"^median_check\s*=\s*([-+0-9.eE]+)", Path(outcome.log).read_text(), re.MULTILINE)
        assert len(printed) == 1, f"seed {seed}: ngspice printed no measure"
        measured = float(printed[0]) / (header.slew_derate if kind == "transition" else 1.0)
        assert measured == pytest.approx(value, rel=SECOND_SHARE), f"seed {seed}"
