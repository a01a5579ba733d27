import tomllib

import numpy as np
import pytest

from ridgebias import mismatch_levels as ml

POINT = ml.Point("tt_075C_0v30_fbb", 0.3, 75.0, 0.3, 0.289)
INV = ml.Cell("sky130_fd_sc_hd__inv_8", ("A", "VGND", "VNB", "VPB", "VPWR", "Y"), ("A",), ("Y",))
NAND = ml.Cell("sky130_fd_sc_hd__nand2_1", ("A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"), ("A", "B"), ("Y",))


def levels(rails, bias, expected=(1, 0), vdd=0.3):
    vectors = [{"A": 0}, {"A": 1}][:len(expected)]
    return ml.Levels("inv_8", vdd, vectors, [{"Y": bit} for bit in expected], [{"Y": v} for v in rails],
                     [{"Y": v} for v in bias])


# wrong side of VDD/2

@pytest.mark.parametrize("level, wrong", [(0.1501, False), (0.15, True), (0.1499, True)])
def test_a_high_output_just_either_side_of_half_supply(level, wrong):
    found = levels([0.3, 0.0], [level, 0.0])
    assert found.flips == ([(0, "Y")] if wrong else [])


@pytest.mark.parametrize("level, wrong", [(0.1499, False), (0.15, True), (0.1501, True)])
def test_a_low_output_just_either_side_of_half_supply(level, wrong):
    found = levels([0.3, 0.0], [0.3, level])
    assert found.flips == ([(1, "Y")] if wrong else [])


def test_an_output_wrong_at_the_rails_too_is_no_flip():
    found = levels([0.1, 0.0], [0.05, 0.2])
    assert found.wrong("rails") == {(0, "Y")}
    assert found.flips == [(1, "Y")]


@pytest.mark.parametrize("bias", [[0.27, 0.06], [0.24, 0.03]])
def test_worst_miss_of_unequal_misses_in_both_orders(bias):
    assert levels([0.3, 0.0], bias).miss("bias") == pytest.approx(0.2, rel=1e-9)


def test_worst_sample_and_flipped_seeds_in_both_orders():
    worse, better = levels([0.3, 0.0], [0.12, 0.0]), levels([0.3, 0.0], [0.25, 0.0])
    for samples in ({1: {"inv_8": worse}, 2: {"inv_8": better}}, {1: {"inv_8": better}, 2: {"inv_8": worse}}):
        row = ml.Row(POINT, samples)
        seed = next(s for s, found in samples.items() if found["inv_8"] is worse)
        assert row.worst("inv_8") == (seed, pytest.approx(0.6, rel=1e-9))
        assert row.flipped("inv_8") == [seed]


def test_figures_against_hand_calculation():
    found = ml.figures({"inv_8": levels([0.2997, 0.0006], [0.12, 0.0])})
    assert found == {"inv_8_flips": 1.0, "inv_8_bias_miss_pct": pytest.approx(60.0, rel=1e-9),
                     "inv_8_rails_miss_pct": pytest.approx(0.2, rel=1e-9)}


# reading a sample

def plots_of(cells, levels_by_state, count):
    plots = []
    for state in ml.STATES:
        for k in range(count):
            plots.append({cell.net(o): np.array([levels_by_state[state](cell, k)]) for cell in cells
                          for o in cell.outputs})
    return plots


def nand_level(vdd):
    def level(cell, k):
        vector = cell.vectors[k % len(cell.vectors)]
        return 0.0 if all(vector.values()) else vdd
    return level


def sample(logic=None):
    states = {"logic": logic or nand_level(ml.LOGIC_VDD), "rails": nand_level(0.3), "bias": nand_level(0.3)}
    return plots_of([INV, NAND], states, 4)


def test_a_sample_reads_each_cell_over_its_own_vectors():
    found = ml.read(sample(), [INV, NAND], POINT)
    assert [v["Y"] for v in found["nand2_1"].expected] == [1, 1, 1, 0]
    assert len(found["inv_8"].rails) == 2 and found["nand2_1"].flips == []


def test_a_sample_with_too_few_points_a_missing_vector_or_a_nan_fails():
    plots = sample()
    with pytest.raises(ml.LevelsError, match="operating points"):
        ml.read(plots[:-1], [INV, NAND], POINT)
    del plots[5]["nand2_1_y"]
    with pytest.raises(ml.LevelsError, match="rails"):
        ml.read(plots, [INV, NAND], POINT)
    plots = sample()
    plots[9]["inv_8_y"] = np.array([np.nan])
    with pytest.raises(ml.LevelsError, match="not one finite value"):
        ml.read(plots, [INV, NAND], POINT)


@pytest.mark.parametrize("level, fails", [(0.18, False), (0.1801, True), (1.62, False), (1.6199, True)])
def test_logic_level_just_either_side_of_its_share(level, fails):
    def logic(cell, k):
        return level if (cell is NAND and k == 0) else nand_level(ml.LOGIC_VDD)(cell, k)
    if fails:
        with pytest.raises(ml.LevelsError, match="has no logic"):
            ml.read(sample(logic), [INV, NAND], POINT)
    else:
        assert ml.read(sample(logic), [INV, NAND], POINT)["nand2_1"].expected[0]["Y"] == int(level > 1)


# the deck

def test_every_state_steps_every_vector_of_the_widest_cell():
    values, saves = ml.deck_values([INV, NAND], POINT)
    steps = values["steps"].splitlines()
    assert steps.count("op") == 3 * 4 and saves == ("inv_8_y", "nand2_1_y")
    assert "alter vpwr dc = 1.8" in steps and "alter vnb dc = 0.289" in steps
    first_bias = steps.index("alter vnb dc = 0.289")
    # inv_8 repeats its two vectors across the four steps
    assert [line for line in steps[first_bias:] if line.startswith("alter v_inv_8_a")] == [
        "alter v_inv_8_a dc = 0", "alter v_inv_8_a dc = 0.3", "alter v_inv_8_a dc = 0", "alter v_inv_8_a dc = 0.3"]
    assert "x_nand2_1 nand2_1_a nand2_1_b 0 nb pb pwr nand2_1_y sky130_fd_sc_hd__nand2_1" in values["instances"]


def test_a_cell_that_the_netlist_lacks_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt sky130_fd_sc_hd__inv_8 A VGND VNB VPB VPWR Y\nX0 Y A VGND VNB nfet w=1 l=1\n.ends\n")
    assert ml.cell_of("inv_8", str(netlist)).outputs == ("Y",)
    with pytest.raises(ml.LevelsError, match="nand2_1"):
        ml.cell_of("nand2_1", str(netlist))


# the bench

def test_bench_without_its_environment_fails(tmp_path):
    with pytest.raises(ml.LevelsError, match="_VPB and _VNB"):
        ml.run_bench({"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "0.3"}, ["inv_8"])


@pytest.mark.parametrize("missing", ["SIGNOFF_HEADER", "SIGNOFF_NETLIST"])
def test_bench_without_its_header_or_netlist_fails_before_ngspice(tmp_path, missing):
    environ = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_CORNER": "c", "SIGNOFF_VDD": "0.3", "SIGNOFF_TEMP": "75",
               "SIGNOFF_VPB": "0.3", "SIGNOFF_VNB": "0.289"}
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        environ[name] = str(tmp_path / f"{name.lower()}.sp")
        if name != missing:
            (tmp_path / f"{name.lower()}.sp").write_text("* present\n")
    with pytest.raises(ml.LevelsError, match="the levels bench has no"):
        ml.run_bench(environ, ["inv_8"])
    assert not (tmp_path / "levels.sp").exists()


def test_bench_whose_simulation_fails_raises(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt sky130_fd_sc_hd__inv_8 A VGND VNB VPB VPWR Y\n"
                       "X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends\n")
    header = tmp_path / "header.spice"
    header.write_text(f"* header\n.include {tmp_path / 'nofile.sp'}\n")
    environ = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_CORNER": "c", "SIGNOFF_VDD": "0.3", "SIGNOFF_TEMP": "75",
               "SIGNOFF_VPB": "0.3", "SIGNOFF_VNB": "0.289", "SIGNOFF_HEADER": str(header),
               "SIGNOFF_NETLIST": str(netlist)}
    with pytest.raises(ml.LevelsError, match="levels bench"):
        ml.run_bench(environ, ["inv_8"])


# signoff's configuration

def test_configuration_names_every_corner_in_every_row():
    points = [POINT, ml.Point("tt_025C_0v40_fbb", 0.4, 25.0, 0.011, 0.393)]
    config = tomllib.loads(ml.configuration(points, ("fa_1", "inv_8"), "ridge-bias ci", "here"))
    assert config["include"] == ml.COMMON
    assert [c["params"] for c in config["corner"]] == [{"vpb": 0.3, "vnb": 0.289}, {"vpb": 0.011, "vnb": 0.393}]
    assert [r["name"] for r in config["spec"]] == ["fa_1_flips", "inv_8_flips"]
    assert all(r["corners"] == ["tt_075C_0v30_fbb", "tt_025C_0v40_fbb"] and r["samples"] == ml.SIGNOFF_SAMPLES
               and r["max"] == 0 for r in config["spec"])
    fewer = tomllib.loads(ml.configuration(points, ("fa_1",), "ridge-bias ci", "here", samples=20))
    assert fewer["spec"][0]["samples"] == 20
    with pytest.raises(ml.LevelsError, match="no biased point"):
        ml.configuration([], ("fa_1",), "ridge-bias ci", "here")


def test_report_and_misses_name_the_first_flipped_seed():
    row = ml.Row(POINT, {3: {"inv_8": levels([0.3, 0.0], [0.12, 0.0])}, 4: {"inv_8": levels([0.3, 0.0], [0.29, 0.0])}})
    assert ml.misses({POINT: row}) == ["tt_075C_0v30_fbb inv_8: 1 of 2 samples compute wrong under the bias, first "
                                       "seed 3 with Y at 120.0 mV for A=0"]
    table = "\n".join(ml.report_section({POINT: row}))
    assert "| tt_075C_0v30_fbb | 0.300 | 0.289 | inv_8 1 of 2 (seed 3: Y at 120.0 mV for A=0) | 60.0% (inv_8, seed 3)" \
        in table


def test_signoff_runs_every_seed_of_the_row_and_the_search_runs_none_of_them():
    search = set(range(ml.FIRST_SEED, ml.FIRST_SEED + ml.SAMPLES))
    row = set(range(ml.ROW_FIRST, ml.ROW_FIRST + ml.ROW_SAMPLES))
    assert not search & row and len(row) >= 100
    assert row <= set(range(1, ml.SIGNOFF_SAMPLES + 1))


def test_the_report_names_the_seeds_that_its_rows_ran():
    row = ml.Row(POINT, {22: {"inv_8": levels([0.3, 0.0], [0.29, 0.0])}, 21: {"inv_8": levels([0.3, 0.0], [0.3, 0.0])}})
    assert ml.seed_range({POINT: row}) == (21, 22, 2)
    assert "seeds 21 to 22" in "\n".join(ml.report_section({POINT: row}))
    with pytest.raises(ml.LevelsError, match="no sample"):
        ml.seed_range({POINT: ml.Row(POINT)})
