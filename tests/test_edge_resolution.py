import re

import pytest

from ridgebias import cells, corners, deck, kit, raw
from ridgebias.run import Runner

REFERENCE = "tt_025C_1v80_zbb"
# slow input edges, where the output edge is far shorter than the window
POINTS = {("buf_2", "tt_025C_0v40_zbb"): (1e-4, 5e-15), ("buf_2", "tt_n15C_0v30_zbb"): (2.39e-2, 1.526e-14),
          # fast edges at small loads, where a step sized for the slow rising edge left the fall a few points: buf_2
          # and inv_8 at tt_n15C_0v80_zbb, inv_8 where its falling slew once read 28% slow, and the point where
          # signoff found inv_8's table 7.2% off between points at tt_025C_0v30_zbb
          ("buf_2", "tt_n15C_0v80_zbb"): (6.1e-10, 1.143e-15), ("inv_8", "tt_n15C_0v80_zbb"): (1e-9, 1.14e-15),
          ("inv_8", "tt_n15C_0v30_zbb"): (4.713e-4, 4.311e-15), ("inv_8", "tt_025C_0v30_zbb"): (1.468e-5, 0.946e-15)}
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
    for (cell, name), (slew, load) in POINTS.items():
        corner = corners.parse(name)
        study = cells.Study(runner, corner, reference, [cell], header, log=lambda text: None)
        ref = study._states(reference)[cell]
        states = study._states(corner)[cell]
        arcs = cells.arcs_of(ref.inputs, ref.outputs, ref.logic())
        states.load_floor = cells.load_axis(cell)[-1] / cells.LOAD_FLOOR_SHARE
        fastest, failures = cells.slew_floor(runner, corner, [(cell, [s for a in arcs for s in a.states], states)],
                                             header)
        assert fastest and not failures, failures
        state = arcs[0].states[0]
        made = cells.arc_deck(cell, corner, [state], states.inputs, states.outputs, [(slew, load)], states, header)
        fine = deck.Deck(f"{made.name} finer", finer(made.text), made.temp, made.vectors)
        outcomes = runner.run([made, fine], study="edge resolution")
        found[(cell, name)] = [cells.measure_point(raw.read(outcomes[d.digest].raw)[:2], corner, state, slew, load,
                                                   states, header) for d in (made, fine)]
    return found


@pytest.mark.parametrize("cell, name", list(POINTS))
@pytest.mark.parametrize("quantity", QUANTITIES)
def test_study_step_matches_a_ten_times_finer_step(runs, cell, name, quantity):
    study, fine = (values[quantity] for values in runs[(cell, name)])
    assert abs(study - fine) <= SHARE * abs(fine), (cell, name, quantity, study, fine)


def test_finer_changes_only_the_step():
    text = "* t\n.control\ntran 2.0000e-09 1.000000e-06 0 2.0000e-09\ntran 2.0000e-09 1.000000e-06 0 2.0000e-09\n.endc\n"
    assert finer(text) == ("* t\n.control\ntran 2.0000e-10 1.000000e-06 0 2.0000e-10\n"
                           "tran 2.0000e-10 1.000000e-06 0 2.0000e-10\n.endc\n")
