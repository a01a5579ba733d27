import pytest

from ridgebias import cells, corners, coverage, kit, liberty
from fake_cells import FakeRunner

CORNER = corners.parse("tt_025C_0v40_zbb")
REFERENCE = corners.parse("tt_025C_1v80_zbb")
CELLS = ["inv_1", "inv_2"]


def study(runner, names=CELLS):
    return cells.Study(runner, CORNER, REFERENCE, names, kit.header(), log=lambda text: None)


def test_both_cells_are_written():
    found = study(FakeRunner()).run()
    assert sorted(found) == CELLS
    assert all(not r.worst["gate_miss"] for r in found.values())


def test_a_level_of_95_percent_is_admitted_and_settles():
    runner = FakeRunner(high={"inv_2": 0.95})
    work = study(runner)
    found = work.run()
    assert sorted(found) == CELLS and work.excluded == []
    assert found["inv_2"].states.levels[(0,)]["Y"] == pytest.approx(0.38, rel=1e-6, abs=0)


@pytest.mark.parametrize("fail, phase", [
    ("table inv_2", "table of A_Y"),
    ("centre inv_2", "cell centres of A_Y"),
    ("floor inv_2", "slew floor"),
    ("states inv_2 tt_025C_0v40_zbb", "DC states at tt_025C_0v40_zbb"),
    ("states inv_2 tt_025C_1v80_zbb", "DC states at tt_025C_1v80_zbb"),
])
@pytest.mark.parametrize("order", [CELLS, CELLS[::-1]])
def test_a_failing_deck_leaves_one_cell_out_and_the_next_is_written(fail, phase, order, tmp_path):
    work = study(FakeRunner(fail=fail), order)
    found = work.run()
    assert list(found) == ["inv_1"]
    assert [(e.cell, e.corner) for e in work.excluded] == [("inv_2", CORNER.name)]
    assert phase in work.excluded[0].reason and "singular matrix" in work.excluded[0].reason
    path = tmp_path / "ridge_hd__tt_025C_0v40_zbb.lib"
    path.write_text(liberty.Writer(CORNER, kit.header(), "ridge-bias test").text([found["inv_1"]]))
    assert "sky130_fd_sc_hd__inv_2" not in path.read_text()
    coverage.check_file(path)


def test_an_unsettled_point_names_the_cell_and_the_point():
    work = study(FakeRunner(high={"inv_2": 0.95}, drop={"inv_2": 0.021}))
    found = work.run()
    assert list(found) == ["inv_1"]
    assert "did not settle" in work.excluded[0].reason and " at slew " in work.excluded[0].reason


# edges four times slower than the floor and the drive tell end past their window, and edges ten times faster hold a
# few time points at the first step; the table keeps the edges that the cell makes
@pytest.mark.parametrize("slow, quantity", [(4.0, "delay_fall"), (0.1, "slew_fall")])
def test_a_late_or_coarse_edge_runs_again_and_its_cell_is_written(slow, quantity):
    runner = FakeRunner(slow={"inv_2": slow})
    work = study(runner)
    found = work.run()
    assert sorted(found) == CELLS and work.excluded == []
    again = [name for name in runner.names if "-again" in name]
    assert again and all(name.split()[1] == "inv_2" for name in again)
    first, second = found["inv_1"].tables["A_Y"], found["inv_2"].tables["A_Y"]
    ratio = second.values[quantity][0, -1] / first.values[quantity][0, -1]
    assert ratio > 3 if slow > 1 else ratio < 0.5


def test_an_edge_that_is_never_resolved_is_left_out():
    runner = FakeRunner(slow={"inv_2": 1e-5})
    work = study(runner)
    found = work.run()
    assert list(found) == ["inv_1"]
    assert "time points between its slew thresholds" in work.excluded[0].reason
    assert any(f"-again{cells.RERUN_ROUNDS}" in name for name in runner.names)
    assert not any(f"-again{cells.RERUN_ROUNDS + 1}" in name for name in runner.names)


def test_an_edge_that_never_settles_runs_the_last_round_and_is_left_out():
    runner = FakeRunner(high={"inv_2": 0.95}, drop={"inv_2": 0.021})
    work = study(runner)
    work.run()
    assert [e.cell for e in work.excluded] == ["inv_2"]
    assert any(f"-again{cells.RERUN_ROUNDS}" in name for name in runner.names)
    assert not any(f"-again{cells.RERUN_ROUNDS + 1}" in name for name in runner.names)


@pytest.mark.parametrize("word", ["table inv_2", "centre inv_2", "floor inv_2"])
def test_a_deck_that_stops_short_of_its_end_runs_once_more_a_step_longer(word):
    runner = FakeRunner(short={word: 1})
    work = study(runner)
    found = work.run()
    assert sorted(found) == CELLS and work.excluded == []
    assert sum(word in name for name in runner.names) >= 2


@pytest.mark.parametrize("word", ["table inv_2", "floor inv_2"])
def test_a_deck_that_stops_short_twice_leaves_its_cell_out(word):
    work = study(FakeRunner(short={word: 2}))
    found = work.run()
    assert list(found) == ["inv_1"]
    assert "Timestep too small" in work.excluded[0].reason


def test_every_cell_failing_writes_nothing():
    work = study(FakeRunner(fail="floor"))
    assert work.run() == {}
    assert sorted(e.cell for e in work.excluded) == CELLS
    assert work.floor is None
