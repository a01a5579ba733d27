import types

import pytest

from ridgebias import cli
from ridgebias.run import Ledger

LOW, HIGH = "tt_025C_0v40_zbb", "tt_025C_1v80_zbb"


def ledger_with(*rows):
    """rows: (corner, decks, transients, failed); measured CPU is set far from the estimate on purpose."""
    ledger = Ledger()
    for corner, decks, transients, failed in rows:
        ledger.rows[f"cells {corner}"] = {"decks": decks, "cached": 0, "failed": failed, "transients": transients,
                                          "cpu": 99999.0}
    return ledger


def transients_for(corner, seconds):
    return seconds / cli.TRANSIENT_S[corner]


def test_estimate_by_hand():
    ledger = ledger_with((LOW, 10, 1000, 1), (HIGH, 4, 200, 0))
    hand = 0.87 * 11 + 0.0216 * 1000 + 0.87 * 4 + 0.035 * 200
    assert cli.cost_estimate(ledger) == pytest.approx(hand, rel=1e-12)


def test_generator_decks_are_costed_whole():
    ledger = ledger_with((LOW, 1, 10, 0))
    ledger.rows["generator"] = {"decks": 20, "cached": 3, "failed": 1, "transients": 3, "cpu": 1.0}
    hand = 0.87 * 1 + 0.0216 * 10 + 3.88 * 21 + 7.20 * 3
    assert cli.cost_estimate(ledger) == pytest.approx(hand, rel=1e-12)


def test_the_macro_check_is_costed_by_its_decks():
    ledger = ledger_with((LOW, 1, 10, 0))
    ledger.rows["macro"] = {"decks": 1, "cached": 0, "failed": 1, "transients": 0, "cpu": 1.0}
    hand = 0.87 * 1 + 0.0216 * 10 + 2.72 * 2
    assert cli.cost_estimate(ledger) == pytest.approx(hand, rel=1e-12)


def test_device_decks_are_costed_whole():
    ledger = ledger_with((HIGH, 2, 5, 0))
    ledger.rows["devices"] = {"decks": 46, "cached": 3, "failed": 0, "transients": 0, "cpu": 1.0}
    hand = 0.87 * 2 + 0.035 * 5 + 2.57 * 46
    assert cli.cost_estimate(ledger) == pytest.approx(hand, rel=1e-12)


def test_budget_just_inside_passes():
    count = transients_for(LOW, cli.CI_BUDGET_CPU_S - 0.1)
    assert cli.check_budget(ledger_with((LOW, 0, count, 0))) == pytest.approx(cli.CI_BUDGET_CPU_S - 0.1, rel=1e-6,
                                                                               abs=0)


def test_budget_just_past_fails():
    count = transients_for(LOW, cli.CI_BUDGET_CPU_S + 0.1)
    with pytest.raises(SystemExit, match="past its budget"):
        cli.check_budget(ledger_with((LOW, 0, count, 0)))


@pytest.mark.parametrize("flip", [False, True])
def test_budget_counts_every_corner(flip):
    small, large = (HIGH, 1, 0, 0), (LOW, 0, transients_for(LOW, cli.CI_BUDGET_CPU_S), 0)
    with pytest.raises(SystemExit, match="past its budget"):
        cli.check_budget(ledger_with(*([large, small] if flip else [small, large])))


@pytest.mark.parametrize("study", ["cells tt_n15C_0v30_zbb", "cells", "bench"])
def test_a_study_without_a_recorded_cost_fails(study):
    ledger = ledger_with((LOW, 1, 1, 0))
    ledger.rows[study] = {"decks": 0, "cached": 1, "failed": 0, "transients": 0, "cpu": 0.0}
    with pytest.raises(SystemExit, match="no recorded cost"):
        cli.check_budget(ledger)


# the reference corner's range against the kit's own

def reach(transition, capacitance):
    return {"sky130_fd_sc_hd__inv_8": {"max_transition": {"A": transition}, "max_capacitance": {"Y": capacitance}}}


@pytest.mark.parametrize("transition, capacitance, short", [
    (1.5e-9, 1.035471e-12, []),
    (1.6e-9, 1.2e-12, []),
    (1.5e-9 * (1 - 2e-6), 1.035471e-12, ["A max_transition"]),
    (1.5e-9, 1.035471e-12 * (1 - 2e-6), ["Y max_capacitance"]),
    (1.0e-9, 0.5e-12, ["A max_transition", "Y max_capacitance"]),
])
def test_kit_shortfall_just_inside_and_just_past(transition, capacitance, short):
    found = cli.kit_shortfall(reach(transition, capacitance))
    assert [" ".join(line.split()[0:2]).split("/")[1] for line in found] == short


def test_kit_shortfall_of_a_pin_the_library_lacks():
    found = cli.kit_shortfall({"sky130_fd_sc_hd__inv_8": {"max_transition": {}, "max_capacitance": {"Y": 2e-12}}})
    assert found == ["sky130_fd_sc_hd__inv_8/A max_transition None against the kit's 1.5e-09"]


def test_monte_carlo_decks_and_transients_are_costed():
    ledger = ledger_with((LOW, 1, 0, 0))
    ledger.rows["montecarlo die"] = {"decks": 204, "cached": 2, "failed": 1, "transients": 78, "cpu": 1.0}
    ledger.rows["montecarlo die_mm"] = {"decks": 16, "cached": 1, "failed": 0, "transients": 96, "cpu": 1.0}
    ledger.rows["montecarlo mismatch"] = {"decks": 53, "cached": 0, "failed": 0, "transients": 40, "cpu": 1.0}
    ledger.rows["montecarlo mc sweeps"] = {"decks": 50, "cached": 0, "failed": 0, "transients": 0, "cpu": 1.0}
    ledger.rows["playback"] = {"decks": 1, "cached": 0, "failed": 0, "transients": 1, "cpu": 1.0}
    hand = (0.87 * 1 + 0.61 * 205 + 1.23 * 78 + 0.61 * 16 + 1.49 * 96 + 2.72 * 53 + 1.01 * 40 + 0.68 * 50
            + 6.9 * 1)
    assert cli.cost_estimate(ledger) == pytest.approx(hand, rel=1e-12)


def test_the_grid_holds_every_supply_and_temperature_of_the_generator_study_in_both_bias_states():
    for bias in ("zbb", "fbb"):
        names = cli.grid_names(bias)
        assert len(names) == 15 == len(set(names))
        assert "tt_n15C_0v30_" + bias in names and "tt_075C_0v80_" + bias in names
        assert "tt_025C_0v40_" + bias in names
    assert cli.CI_FBB in cli.grid_names("fbb")


# the main job's order, on stand-ins for each study

class Fits:
    fits = "fits"


def main_job_stand_ins(monkeypatch, biased, fail=None):
    """Replaces every study of the main job; returns the calls in the order they started."""
    import threading

    from ridgebias import generator

    calls, lock = [], threading.Lock()
    bias = cli.signoff_bias(cli.ROOT / cli.SIGNOFF, cli.CI_FBB)

    def record(*what):
        with lock:
            calls.append(what)

    def characterise(runner, names, cells, build, out, command, biases=None):
        record("cells", names[0], (biases or {}).get(names[0]))
        if fail == names[0]:
            raise SystemExit(f"{names[0]}: planted failure")
        return {names[0]: {"library": f"{out}/{names[0]}.lib"}}

    def points():
        found = []
        for name in cli.grid_names("fbb"):
            corner = cli.corners.parse(name, 0.0, 0.0)
            on = name in biased
            vbsp = corner.vdd - bias[0] if name == cli.CI_FBB else 0.1
            vbsn = bias[1] if name == cli.CI_FBB else 0.2
            found.append(generator.Point(name, corner.vdd, corner.temp, vbsp, vbsn, on, on))
        return found

    def run_generator(runner, build, command, ci):
        record("generator")
        return generator.Result(None, {}, None, {}, {}, points(), [], {})

    monkeypatch.setattr(cli, "characterise", characterise)
    monkeypatch.setattr(cli, "run_generator", run_generator)
    monkeypatch.setattr(cli, "run_devices", lambda *a: record("devices") or Fits())
    monkeypatch.setattr(cli, "run_montecarlo", lambda *a: record("montecarlo"))
    monkeypatch.setattr(cli, "plain_library", lambda *a: record("plain"))
    stopped = []
    monkeypatch.setattr(cli.runs, "stop_all", lambda: stopped.append(True))
    return calls, stopped


def test_the_main_job_writes_fbb_corners_where_the_generator_biases_and_lists_the_rest(monkeypatch):
    biased = {cli.CI_FBB, "tt_075C_0v30_fbb"}
    calls, stopped = main_job_stand_ins(monkeypatch, biased)
    summary, withdrawn = cli.main_job(types.SimpleNamespace(), "build", "ridge-bias all")
    assert list(summary)[0] == cli.REFERENCE
    assert list(summary)[1:16] == cli.grid_names("zbb")
    assert set(list(summary)[16:]) == biased
    assert set(withdrawn) == set(cli.grid_names("fbb")) - biased
    fbb_calls = {call[1]: call[2] for call in calls if call[0] == "cells" and call[1].endswith("_fbb")}
    assert fbb_calls[cli.CI_FBB] == cli.signoff_bias(cli.ROOT / cli.SIGNOFF, cli.CI_FBB)
    assert fbb_calls["tt_075C_0v30_fbb"] == (round(0.3 - 0.1, 3), 0.2)
    order = [call[0] if call[0] != "cells" else call[1] for call in calls]
    assert order.index("generator") > order.index(cli.REFERENCE)
    assert order.index("montecarlo") > max(order.index("devices"), order.index(cli.CI_FBB))
    assert stopped == []


def test_a_failing_corner_stops_every_study_of_the_main_job(monkeypatch):
    calls, stopped = main_job_stand_ins(monkeypatch, {cli.CI_FBB}, fail="tt_025C_0v50_zbb")
    with pytest.raises(SystemExit, match="tt_025C_0v50_zbb: planted failure"):
        cli.main_job(types.SimpleNamespace(), "build", "ridge-bias all")
    assert stopped == [True]


@pytest.mark.parametrize("study, rank", [
    ("cells tt_025C_1v80_zbb", 0), ("cells tt_025C_0v40_fbb", 0), ("generator", 0), ("devices", 0),
    ("montecarlo die", 0), ("montecarlo mc sweeps", 0), ("cells tt_025C_0v40_zbb", 1),
    ("cells tt_075C_0v30_fbb", 1), ("generators", 1), ("montecarlos", 1), ("cells", 1),
])
def test_the_studies_that_others_wait_for_go_first(study, rank):
    assert cli.main_job_rank(study) == rank


# the delay distribution model's pending rows

def comparison(path, error):
    from ridgebias import playback
    return playback.Comparison(path, "rise", 0.5, 1.0, 1.0 + error, 1.0, (0.9, 1.1), 40, 0)


MISSED = [comparison("path fbb", 0.02), comparison("path adder", 0.101), comparison("path adder", -0.2)]
LEFT = {"path adder": [("nand2_1", "A", "Y", "", "fall")]}
KEY = "distribution:tt_025C_0v40_fbb:path_adder"


def test_a_listed_miss_passes(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text(f"todo:x  y\n{KEY}  -20.0% at the 50% quantile\n")
    cli.check_distribution(MISSED, LEFT, pending)


def test_a_miss_that_is_not_listed_fails_with_its_figure(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("todo:x  y\n")
    with pytest.raises(SystemExit, match=r"path_adder  -20\.0% at the 50% quantile"):
        cli.check_distribution(MISSED, LEFT, pending)


def test_a_listed_path_that_passes_fails(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text(f"{KEY}  old\n")
    with pytest.raises(SystemExit, match="whose paths pass"):
        cli.check_distribution([comparison("path adder", 0.099)], {}, pending)


def test_a_missing_pending_list_fails(tmp_path):
    with pytest.raises(SystemExit, match="missing"):
        cli.check_distribution(MISSED, LEFT, tmp_path / "pending")


def test_the_worst_figure_of_a_path_names_its_row():
    rows = cli.distribution_rows(list(reversed(MISSED)), LEFT, "distribution")
    assert rows == [(KEY, rows[0][1])]
    assert rows[0][1].startswith("-20.0% at the 50% quantile")
    assert rows[0][1].endswith("nand2_1 A->Y fall")


def test_the_main_job_replaces_its_own_rows(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("a  1\ndistribution_run:tt_025C_0v40_fbb:path_fbb  old\ntodo:x  y\n")
    cli.merge_distribution(MISSED, LEFT, pending)
    lines = pending.read_text().splitlines()
    assert lines[0] == "a  1"
    assert lines[1].startswith("distribution_run:tt_025C_0v40_fbb:path_adder  -20.0%")
    assert lines[2] == "todo:x  y"


def test_only_the_block_with_mismatch_times_the_model_at_every_point():
    from ridgebias import montecarlo
    grid = {"delay_points": ((0.3, -15.0), montecarlo.REFERENCE_POINT, (0.8, 75.0))}
    assert cli.dist_points(montecarlo.DIE_MM, grid) == grid["delay_points"]
    assert cli.dist_points(montecarlo.DIE, grid) == [montecarlo.REFERENCE_POINT]
    assert cli.dist_points(montecarlo.MISMATCH, {"delay_points": ()}) == []


def test_the_proof_runs_zbb_at_each_supply_and_fbb_where_its_library_is_written(tmp_path):
    (tmp_path / "lib").mkdir()
    (tmp_path / "lib" / "ridge_hd__tt_025C_0v40_fbb.lib").write_text("")
    assert cli.proof_corners(tmp_path) == ["tt_025C_0v40_zbb", "tt_025C_0v40_fbb", "tt_025C_0v50_zbb",
                                           "tt_025C_0v80_zbb"]


def test_the_main_job_proves_fbb_where_its_run_wrote_the_library(tmp_path):
    summary = {"tt_025C_0v40_fbb": {"library": "ridge_hd__tt_025C_0v40_fbb.lib"}, "tt_025C_0v50_fbb": {"library": None}}
    (tmp_path / "lib").mkdir()
    (tmp_path / "lib" / "ridge_hd__tt_025C_0v50_fbb.lib").write_text("")
    assert cli.proof_corners(tmp_path, summary) == ["tt_025C_0v40_zbb", "tt_025C_0v40_fbb", "tt_025C_0v50_zbb",
                                                    "tt_025C_0v80_zbb"]


def test_the_proof_without_its_library_fails(tmp_path):
    with pytest.raises(SystemExit, match="the proof needs"):
        cli.run_proof(None, tmp_path, "ridge-bias proof", ["tt_025C_0v40_fbb"])


def test_a_proof_miss_fails_and_none_passes():
    cli.check_proof([])
    with pytest.raises(SystemExit, match="misses its bound"):
        cli.check_proof(["tt_025C_0v40_fbb: +10.01%"])


def test_the_proof_deck_is_costed():
    ledger = Ledger()
    ledger.rows["proof"] = {"decks": 1, "cached": 0, "failed": 0, "transients": 1, "cpu": 99999.0}
    assert cli.cost_estimate(ledger) == pytest.approx(cli.STUDY_COSTS["proof"][0])


def test_a_generator_error_ends_in_a_message(monkeypatch):
    def fail(argv):
        raise cli.generator.GeneratorError("generator sizes are out of date: pbb_mul_a is 2")

    monkeypatch.setattr(cli, "dispatch", fail)
    with pytest.raises(SystemExit, match="generator sizes are out of date"):
        cli.main([])
