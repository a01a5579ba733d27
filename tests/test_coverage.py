import re

import numpy as np
import pytest

from ridgebias import cells, corners, coverage, kit, liberty
from ridgebias.cells import Arc, ArcState, CellResult, Table
from ridgebias.coverage import CoverageError

CORNER = corners.parse("tt_025C_0v40_zbb")
LOADS = np.array([0.5e-15, 2e-15, 8e-15])


def result(cell, first_slew, least_transition):
    """A one-input cell whose tables all differ; its smallest transition sits at the first point of slew_fall."""
    slews = np.array([first_slew, 1.5e-6, 6e-6])
    table = Table(slews, LOADS.copy())
    grid = 1 + np.arange(9.0).reshape(3, 3)
    table.values = {"delay_rise": grid * 2e-7, "delay_fall": grid * 1.5e-7, "slew_rise": 1e-6 + grid * 0.5e-6,
                    "slew_fall": least_transition + (grid - 1) * 1e-7, "energy_rise": grid * 1e-17,
                    "energy_fall": grid * 0.8e-17}
    output = "Y" if cell.startswith("inv") else "X"
    sense = "negative_unate" if output == "Y" else "positive_unate"
    state = ArcState("A", output, sense, {})
    leakage = {(0,): 1e-12, (1,): 2e-12}
    states = cells.States(cell, CORNER, ["A"], [output], {v: {output: 0.0} for v in leakage}, leakage,
                          vpwr=dict(leakage), well={v: (0.0, 0.0) for v in leakage},
                          drive={v: {output: 1e-6} for v in leakage})
    function = "(!A)" if output == "Y" else "(A)"
    return CellResult(cell, CORNER, ["A"], [output], {output: function}, states,
                      [Arc("A", output, sense, [state], conditional=False)], {state.label: table}, {},
                      {"A": {"rise": 2e-15, "fall": 3e-15}}, {}, slews, LOADS.copy())


def library(*results):
    return liberty.Writer(CORNER, kit.header(), "ridge-bias test").text(list(results))


# limit

def test_first_index_equal_to_the_smallest_transition_passes():
    found = coverage.check(library(result("inv_8", 305.5e-9, 305.5e-9)))
    assert found["first_slew_index"] == pytest.approx(305.5e-9, rel=1e-6, abs=0)
    assert found["smallest_transition"] == pytest.approx(305.5e-9, rel=1e-6, abs=0)
    assert found["smallest_transition_at"] == "sky130_fd_sc_hd__inv_8/Y fall_transition"


def test_first_index_just_above_the_smallest_transition_fails():
    with pytest.raises(CoverageError, match="first slew index 305.5 .* above the smallest output slew 305.4"):
        coverage.check(library(result("inv_8", 305.5e-9, 305.4e-9)))


# greatest first index and least transition, in both orders

@pytest.mark.parametrize("flip", [False, True])
def test_the_highest_first_index_of_any_cell_counts(flip):
    low = result("inv_8", 200e-9, 300e-9)
    high = result("buf_2", 400e-9, 900e-9)
    with pytest.raises(CoverageError, match=r"400 \(sky130_fd_sc_hd__buf_2/X"):
        coverage.check(library(*([high, low] if flip else [low, high])))


@pytest.mark.parametrize("flip", [False, True])
def test_the_smallest_transition_of_any_cell_counts(flip):
    fast = result("inv_8", 250e-9, 260e-9)
    slow = result("buf_2", 250e-9, 700e-9)
    found = coverage.check(library(*([slow, fast] if flip else [fast, slow])))
    assert found["smallest_transition"] == pytest.approx(260e-9, rel=1e-6, abs=0)
    assert found["smallest_transition_at"].startswith("sky130_fd_sc_hd__inv_8/")
    below = result("buf_2", 250e-9, 240e-9)
    with pytest.raises(CoverageError, match="smallest output slew 240 "):
        coverage.check(library(*([below, fast] if flip else [fast, below])))


def test_the_slew_index_is_found_through_the_template_variables():
    text = library(result("inv_8", 305.5e-9, 305.4e-9))
    with pytest.raises(CoverageError, match="above the smallest output slew"):
        coverage.check(text)
    # with the variables swapped the loads are the slew index: 0.0005 lies below every transition, and the
    # inputs' max_transition lies past the last of them
    swapped = re.sub(r"variable_1 : (\w+);\n(\s+)variable_2 : (\w+);", r"variable_1 : \3;\n\2variable_2 : \1;",
                     library(result("inv_8", 305.5e-9, 400e-9)))
    assert swapped.count("variable_2 : input_net_transition;") == 1
    with pytest.raises(CoverageError, match="max_transition 6000 of A lies past the last slew index 0.008"):
        coverage.check(swapped)


# missing or garbled input

GARBLES = [
    (lambda t: t[:t.rindex("}")], "not closed|ends inside"),
    (lambda t: t.replace('values ("', 'values ("x, ', 1), "other than numbers"),
    (lambda t: t.replace("index_1 (\"305.5, 1500, 6000\");", "index_1 (\"305.5, 1500\");", 1), "values are not"),
    (lambda t: t.replace('cell_rise ("delay_3x3")', 'cell_rise ("delay_9x9")', 1), "does not define"),
    (lambda t: t.replace("variable_1 : input_net_transition;", "variable_1 : total_output_net_capacitance;"),
     "no single input transition variable"),
    (lambda t: t.replace("index_1 (\"305.5, 1500, 6000\");", "index_1 (\"1500, 305.5, 6000\");", 1),
     "does not rise"),
    (lambda t: t.replace('time_unit : "1ns";', 'time_unit : "1fs";'), "time_unit"),
    (lambda t: t.replace("/* Generated", "/ * Generated", 1), "expected"),
    (lambda t: t + "/* trailing", "unclosed comment"),
    (lambda t: t.replace("rise_transition", "rise_slope").replace("fall_transition", "fall_slope"),
     "no transition table"),
    (lambda t: t + t, "exactly one library"),
]


@pytest.mark.parametrize("garble, message", GARBLES)
def test_garbled_library_fails(garble, message):
    text = library(result("inv_8", 305.5e-9, 305.5e-9))
    coverage.check(text)
    with pytest.raises(CoverageError, match=message):
        coverage.check(garble(text))


def test_missing_library_fails(tmp_path):
    with pytest.raises(CoverageError, match="no library at"):
        coverage.check_file(tmp_path / "ridge_hd__tt_025C_0v40_zbb.lib")


def test_written_file_is_read(tmp_path):
    path = tmp_path / "ridge_hd__tt_025C_0v40_zbb.lib"
    path.write_text(library(result("inv_8", 305.5e-9, 400e-9)))
    assert coverage.check_file(path)["first_slew_index"] == pytest.approx(305.5e-9, rel=1e-6, abs=0)


# range: a path of the library's own cells within its limits stays inside the tables

def reaching(cell, top_transition):
    """A cell whose rise transition at the last slew index reaches top_transition at the last load."""
    found = result(cell, 250e-9, 300e-9)
    table = found.tables["A_Y" if cell.startswith("inv") else "A_X"]
    table.values["slew_rise"] = np.array([[1.0, 1.5, 2.2], [1.2, 1.8, 2.9], [1.4, 2.1, top_transition * 1e6]]) * 1e-6
    return found


def max_capacitance(text, cell):
    block = text[text.index(f'cell ("sky130_fd_sc_hd__{cell}")'):]
    return float(re.search(r"max_capacitance : ([0-9.e+-]+);", block).group(1))


def test_max_capacitance_where_the_transition_reaches_the_limit_passes():
    text = library(reaching("inv_8", 9e-6))
    found = coverage.check(text)
    written = max_capacitance(text, "inv_8")
    assert 0.002 < written < 0.008
    assert found["max_transition"] == pytest.approx(6e-6, rel=1e-9, abs=0)
    assert found["largest_transition"] == pytest.approx(6e-6, rel=1e-6, abs=0)
    assert found["range"]["sky130_fd_sc_hd__inv_8"]["max_capacitance"]["Y"] == pytest.approx(written * 1e-12,
                                                                                          rel=1e-9, abs=0)
    assert found["range"]["sky130_fd_sc_hd__inv_8"]["max_transition"]["A"] == pytest.approx(6e-6, rel=1e-9, abs=0)


@pytest.mark.parametrize("factor, passes", [(0.9999, True), (1.0001, False)])
def test_max_capacitance_just_inside_and_just_past(factor, passes):
    text = library(reaching("inv_8", 9e-6))
    written = max_capacitance(text, "inv_8")
    moved = text.replace(f"max_capacitance : {written:.7g};", f"max_capacitance : {written * factor:.7g};")
    assert moved != text
    if passes:
        coverage.check(moved)
    else:
        with pytest.raises(CoverageError, match="inv_8/Y rise_transition from A: transition .* lies above the "
                                                "library's max_transition 6000"):
            coverage.check(moved)


@pytest.mark.parametrize("flip", [False, True])
def test_the_output_past_the_limit_is_named_in_either_order(flip):
    keeps = library(reaching("inv_8", 9e-6))
    short = library(reaching("buf_2", 5e-6))
    assert max_capacitance(short, "buf_2") == pytest.approx(0.008, rel=1e-9)
    # buf_2 stays inside at its last load; inv_8 is given that same load
    both = library(*([reaching("buf_2", 5e-6), reaching("inv_8", 9e-6)] if flip else
                     [reaching("inv_8", 9e-6), reaching("buf_2", 5e-6)]))
    found = coverage.check(both)
    assert found["largest_transition_at"].startswith("sky130_fd_sc_hd__inv_8/Y")
    written = max_capacitance(keeps, "inv_8")
    past = both.replace(f"max_capacitance : {written:.7g};", "max_capacitance : 0.008;")
    with pytest.raises(CoverageError, match="sky130_fd_sc_hd__inv_8/Y rise_transition"):
        coverage.check(past)


def test_an_input_limit_below_the_default_is_the_library_limit():
    text = library(reaching("inv_8", 9e-6))
    # at 4 us of max_transition the written max_capacitance lets the transition pass the library's limit
    lowered = re.sub(r"(\n\s+)max_transition : 6000;", r"\1max_transition : 4000;", text, count=1)
    assert lowered != text
    with pytest.raises(CoverageError, match="lies above the library's max_transition 4000"):
        coverage.check(lowered)


@pytest.mark.parametrize("garble, message", [
    (lambda t: t.replace("    default_max_transition : 6000;\n", ""), "the library states no default_max_transition"),
    (lambda t: re.sub(r"\n\s*max_transition : 6000;", "", t, count=1), "inv_8/A states no max_transition"),
    (lambda t: re.sub(r"\n\s*max_capacitance : [0-9.]+;", "", t, count=1), "inv_8/Y states no max_capacitance"),
    (lambda t: re.sub(r"max_capacitance : [0-9.]+;", "max_capacitance : 9;", t, count=1),
     "max_capacitance 9 lies past the last load index 0.008"),
    (lambda t: re.sub(r"max_capacitance : [0-9.]+;", "max_capacitance : big;", t, count=1), "other than numbers"),
    (lambda t: re.sub(r"(\n\s+)max_transition : 6000;", r"\1max_transition : 7000;", t, count=1),
     "max_transition 7000 of A lies past the last slew index 6000"),
    (lambda t: t.replace("    default_max_transition : 6000;", "    default_max_transition : -1;"), "not one positive"),
    (lambda t: t.replace("variable_2 : total_output_net_capacitance;", "variable_2 : related_pin_transition;"),
     "not indexed by input slew and load"),
])
def test_garbled_range_fails(garble, message):
    text = library(reaching("inv_8", 9e-6))
    coverage.check(text)
    with pytest.raises(CoverageError, match=message):
        coverage.check(garble(text))
