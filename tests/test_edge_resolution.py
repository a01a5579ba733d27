import re

import pytest

from ridgebias import cells, corners, deck, kit, raw
from ridgebias.run import Runner

CELL = "buf_2"
REFERENCE = "tt_025C_1v80_zbb"
# slow input edges, where the output edge is far shorter than the window
POINTS = {"tt_025C_0v40_zbb": (1e-4, 5e-15), "tt_n15C_0v30_zbb": (2.39e-2, 1.526e-14),
          # a fast edge at a small load, where a step sized for the slow rising edge left the fall a few points
          "tt_n15C_0v80_zbb": (6.1e-10, 1.143e-15)}
FINER = 10
SHARE = 0.01
QUANTITIES = ("delay_rise", "delay_fall", "slew_rise", "slew_fall")


def finer(text):
    """The same deck with a largest time step ten times smaller."""
    def shrink(match):
        step = float(match.group(1)) / FINER
        return f"tran {step:.4e} {match.group(2)} 0 {step:.4e}"
    changed, count = re.subn(r"^tran (\S+) (\S+) 0 \S+$", shrink, text, flags=re.MULTILINE)
    assert count == 2
    return changed


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    header = kit.header()
    runner = Runner(tmp_path_factory.mktemp("build"), jobs=4, quiet=True)
    reference = corners.parse(REFERENCE)
    found = {}
    for name, (slew, load) in POINTS.items():
        corner = corners.parse(name)
        study = cells.Study(runner, corner, reference, [CELL], header, log=lambda text: None)
        ref = study._states(reference)[CELL]
        states = study._states(corner)[CELL]
        arcs = cells.arcs_of(ref.inputs, ref.outputs, ref.logic())
        states.load_floor = cells.load_axis(CELL)[-1] / cells.LOAD_FLOOR_SHARE
        state = arcs[0].states[0]
        made = cells.arc_deck(CELL, corner, [state], states.inputs, states.outputs, [(slew, load)], states, header)
        fine = deck.Deck(f"{made.name} finer", finer(made.text), made.temp, made.vectors)
        outcomes = runner.run([made, fine], study="edge resolution")
        found[name] = [cells.measure_point(raw.read(outcomes[d.digest].raw)[:2], corner, state, slew, load, states,
                                           header) for d in (made, fine)]
    return found


# a listed miss (signoff/pending, tests:edge_resolution:tt_n15C_0v80_zbb): the study's step, a 2000th of the window
# that the slow rising edge and the load floor set, leaves buf_2's rising delay there 1.3% from a ten times finer step
MISSES = {("tt_n15C_0v80_zbb", "delay_rise")}
CASES = [pytest.param(name, quantity, marks=pytest.mark.xfail(strict=True, reason="listed miss: step too coarse"))
         if (name, quantity) in MISSES else (name, quantity) for name in POINTS for quantity in QUANTITIES]


@pytest.mark.parametrize("name, quantity", CASES)
def test_study_step_matches_a_ten_times_finer_step(runs, name, quantity):
    study, fine = (values[quantity] for values in runs[name])
    assert abs(study - fine) <= SHARE * abs(fine), (name, quantity, study, fine)


def test_finer_changes_only_the_step():
    text = "* t\n.control\ntran 2.0000e-09 1.000000e-06 0 2.0000e-09\ntran 2.0000e-09 1.000000e-06 0 2.0000e-09\n.endc\n"
    assert finer(text) == ("* t\n.control\ntran 2.0000e-10 1.000000e-06 0 2.0000e-10\n"
                           "tran 2.0000e-10 1.000000e-06 0 2.0000e-10\n.endc\n")
