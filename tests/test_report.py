import copy
import json

import pytest

from ridgebias import report
from ridgebias.report import ReportError

MEDIAN = "kit_median_error_tt_025C_1v80_zbb_plain_pct"
SIGNOFF = {"verdict": "pass", "figures": {MEDIAN: 10.615846, "other_figure": 3.0}}
CELLS = {
    "corners": {
        "tt_025C_0v40_zbb": {
            "library": "lib/ridge_hd__tt_025C_0v40_zbb.lib", "vdd": 0.4, "temp": 25.0, "vpb": 0.4, "vnb": 0.0,
            "cells": {"nand2_1": {"points": [9, 11],
                                  "worst_centre": {"arc": "A_Y_B1", "slew": 1e-9, "load": 1e-15,
                                                   "quantity": "delay_fall", "pct": 3.25, "error": 1.5e-12,
                                                   "score": 0.75, "gate_miss": False}}},
            "excluded": [{"cell": "xor2_1", "reason": "X holds 88.0% of its swing at {'A': 0, 'B': 1}"}],
            "slew_floor": {"slew": 3.055e-7, "cell": "nand2_1", "arc": "A_Y_B1", "edge": "fall"},
            "slew_ceiling": 2.5e-4,
            "coverage": {"first_slew_index": 3.055e-7, "first_slew_index_at": "sky130_fd_sc_hd__nand2_1/Y cell_rise",
                         "smallest_transition": 3.1e-7,
                         "smallest_transition_at": "sky130_fd_sc_hd__nand2_1/Y fall_transition",
                         "range": {"sky130_fd_sc_hd__nand2_1": {"max_transition": {"A": 3e-4, "B": 3e-4},
                                                                "max_capacitance": {"Y": 1.5e-13}}}},
        },
    },
    "cost": {"cells": {"decks": 12, "cached": 3, "failed": 1, "transients": 240, "cpu": 81.4}},
}


def summary(**changes):
    cells = copy.deepcopy(CELLS)
    cells["corners"]["tt_025C_0v40_zbb"].update(changes)
    return cells


def test_render_writes_the_kit_median():
    text = report.render(CELLS, SIGNOFF)
    line = next(line for line in text.splitlines() if MEDIAN in line)
    assert "is 10.62%" in line and "verdict pass" in line
    assert "other_figure" not in text
    assert "| tt_025C_0v40_zbb | nand2_1 | 9 x 11 | 3.25% (1.5 ps) | 0.75 | A_Y_B1 delay_fall |" in text
    assert "| tt_025C_0v40_zbb | xor2_1 |" in text
    assert "| cells | 12 | 3 | 1 | 240 | 81 |" in text
    assert "| tt_025C_0v40_zbb | nand2_1 | 300 us | 1.5 ns | Y | 150 fF | 166.6 fF |" in text


@pytest.mark.parametrize("change, message", [
    (lambda reach: reach.pop("range"), "holds no range"),
    (lambda reach: reach["range"]["sky130_fd_sc_hd__nand2_1"]["max_capacitance"].update({"Q": 1e-13}),
     "output Q that the kit's Liberty lacks"),
])
def test_range_that_is_missing_or_garbled_fails(change, message):
    cells = copy.deepcopy(CELLS)
    change(cells["corners"]["tt_025C_0v40_zbb"]["coverage"])
    with pytest.raises(ReportError, match=message):
        report.render(cells, SIGNOFF)


@pytest.mark.parametrize("signoff, message", [
    ({"verdict": "pass"}, "no figures"),
    ({"figures": ["kit_median_error_x"]}, "no figures"),
    ({"figures": {"other_figure": 3.0}}, "no kit median"),
    ({"figures": {MEDIAN: "n/a"}}, "not a number"),
    ({"figures": {MEDIAN: None}}, "not a number"),
    ({"figures": {MEDIAN: float("nan")}}, "not a number"),
])
def test_signoff_report_without_a_kit_median_fails(signoff, message):
    with pytest.raises(ReportError, match=message):
        report.render(CELLS, signoff)


@pytest.mark.parametrize("temp, good", [(-40.1, False), (-40.0, True), (100.0, True), (100.1, False)])
def test_temperature_just_past_each_model_limit(temp, good):
    if good:
        assert f"| {temp:g} |" in report.render(summary(temp=temp), SIGNOFF)
    else:
        with pytest.raises(ReportError, match="outside the sky130 model range"):
            report.render(summary(temp=temp), SIGNOFF)


@pytest.mark.parametrize("cells", [{"cost": CELLS["cost"]}, {"corners": {}, "cost": CELLS["cost"]},
                                   {"corners": CELLS["corners"]}])
def test_summary_without_corners_or_cost_fails(cells):
    with pytest.raises(ReportError, match="lacks its corners or its cost"):
        report.render(cells, SIGNOFF)


def test_render_writes_the_slew_floor():
    text = report.render(CELLS, SIGNOFF)
    assert ("| tt_025C_0v40_zbb | 305 ns | nand2_1 A_Y_B1 fall | 305 ns | 310 ns "
            "| sky130_fd_sc_hd__nand2_1/Y fall_transition | 250 us |") in text
    text = report.render(summary(slew_ceiling=None), SIGNOFF)
    assert "| sky130_fd_sc_hd__nand2_1/Y fall_transition | none |" in text


@pytest.mark.parametrize("ceiling", [0.0, -1e-6, "fast"])
def test_garbled_slew_ceiling_fails(ceiling):
    with pytest.raises(ReportError, match="slew ceiling"):
        report.render(summary(slew_ceiling=ceiling), SIGNOFF)


def test_corner_without_a_library_has_no_floor_row():
    text = report.render(summary(coverage=None, slew_floor=None, cells={}), SIGNOFF)
    assert "| tt_025C_0v40_zbb | no library written |" in text


def test_library_without_its_slew_floor_fails():
    with pytest.raises(ReportError, match="without a slew floor"):
        report.render(summary(slew_floor=None), SIGNOFF)


@pytest.mark.parametrize("key", ["slew_floor", "slew_ceiling", "coverage"])
def test_corner_without_its_floor_section_fails(key):
    cells = summary()
    del cells["corners"]["tt_025C_0v40_zbb"][key]
    with pytest.raises(ReportError, match=f"lacks {key}"):
        report.render(cells, SIGNOFF)


def test_corner_without_its_temperature_fails():
    cells = summary()
    del cells["corners"]["tt_025C_0v40_zbb"]["temp"]
    with pytest.raises(ReportError, match="tt_025C_0v40_zbb: the cell summary lacks temp"):
        report.render(cells, SIGNOFF)


# errors of 5%, 20% and 10.615846%, so that the median over all points is signoff's figure above
REFERENCE_ROWS = ["sky130_fd_sc_hd__inv_8,A-Y,combinational,cell_fall,0 0,105,100",
                  "sky130_fd_sc_hd__inv_8,A-Y,combinational,cell_rise,0 0,80,100",
                  "sky130_fd_sc_hd__nand2_1,A-Y,combinational,cell_rise,1 2,110.615846,100"]
HEADER = "cell,arc,timing_type,table,index,own_ps,kit_ps"


def reference(rows=REFERENCE_ROWS):
    return "\n".join([HEADER] + rows) + "\n"


@pytest.mark.parametrize("flip", [False, True])
def test_cell_medians_against_a_hand_calculation(flip):
    rows = list(reversed(REFERENCE_ROWS)) if flip else REFERENCE_ROWS
    found = report.cell_medians(reference(rows), 10.615846)
    assert found["sky130_fd_sc_hd__inv_8"] == (2, pytest.approx(12.5, rel=1e-9, abs=0))
    assert found["sky130_fd_sc_hd__nand2_1"] == (1, pytest.approx(10.615846, rel=1e-9, abs=0))


@pytest.mark.parametrize("figure, agrees", [(10.615846 + 0.0099, True), (10.615846 + 0.0101, False),
                                            (10.615846 - 0.0101, False)])
def test_cell_medians_against_signoffs_figure_just_inside_and_just_past(figure, agrees):
    if agrees:
        assert report.cell_medians(reference(), figure)
    else:
        with pytest.raises(ReportError, match="is not its figure"):
            report.cell_medians(reference(), figure)


@pytest.mark.parametrize("text, message", [
    ("", "lacks its cell"),
    ("cell,arc,own\nx,y,1\n", "lacks its cell"),
    (reference(REFERENCE_ROWS + ["sky130_fd_sc_hd__inv_8,A-Y,combinational,cell_fall,0 1,n/a,100"]), "line 5"),
    (reference(REFERENCE_ROWS + ["sky130_fd_sc_hd__inv_8,A-Y,combinational,cell_fall,0 1,100"]), "line 5"),
    (reference(REFERENCE_ROWS + ["sky130_fd_sc_hd__inv_8,A-Y,combinational,cell_fall,0 1,100,0"]), "line 5"),
])
def test_garbled_reference_table_fails(text, message):
    with pytest.raises(ReportError, match=message):
        report.cell_medians(text, 10.615846)


def place(build, cells=CELLS, signoff=SIGNOFF, table=reference()):
    (build / "report").mkdir(parents=True)
    (build / report.SIGNOFF_REPORT).parent.mkdir(parents=True)
    if table is not None:
        (build / report.REFERENCE_TABLE).parent.mkdir(parents=True)
        (build / report.REFERENCE_TABLE).write_text(table)
    if cells is not None:
        (build / "report" / "cells.json").write_text(cells if isinstance(cells, str) else json.dumps(cells))
    if signoff is not None:
        (build / report.SIGNOFF_REPORT).write_text(signoff if isinstance(signoff, str) else json.dumps(signoff))


def test_write_from_disk(tmp_path):
    place(tmp_path)
    out = report.write(tmp_path)
    assert out == tmp_path / "report" / "summary.md"
    assert "is 10.62%" in out.read_text()
    assert "| inv_8 | 2 | 12.50% |" in out.read_text()


def test_write_without_the_reference_table_fails(tmp_path):
    place(tmp_path, table=None)
    with pytest.raises(ReportError, match="reference table is missing"):
        report.write(tmp_path)


@pytest.mark.parametrize("cells, signoff, message", [
    (CELLS, None, "signoff's report is missing"),
    (None, SIGNOFF, "the cell summary is missing"),
    (CELLS, '{"figures": {', "signoff's report is not readable JSON"),
    ('{"corners"', SIGNOFF, "the cell summary is not readable JSON"),
])
def test_write_without_readable_inputs_fails(tmp_path, cells, signoff, message):
    place(tmp_path, cells, signoff)
    with pytest.raises(ReportError, match=message):
        report.write(tmp_path)
    assert not (tmp_path / "report" / "summary.md").exists()


def test_top_level_list_is_refused():
    from ridgebias import report as r
    with pytest.raises(r.ReportError, match="JSON object"):
        r.render([], {})


@pytest.mark.parametrize("key,bound", [("kit_median_error_tt_025C_1v80_zbb_extracted_pct", "bound 10% for extracted"),
                                       (MEDIAN, "bound 25% for plain")])
def test_median_line_names_the_bound_of_its_netlist(key, bound):
    assert bound in report.median_line(key, 9.5, "signoff/ridge.toml", SIGNOFF)


def test_plain_report_from_signoff(tmp_path):
    folder = tmp_path / "signoff" / "ridge_plain"
    folder.mkdir(parents=True)
    (folder / "report.json").write_text(json.dumps(SIGNOFF))
    (folder / "models").mkdir()
    (folder / "models" / "reference.tt_025C_1v80_zbb.csv").write_text(reference())
    text = report.plain(tmp_path).read_text()
    assert "is 10.62% (bound 25% for plain netlists)" in text and "signoff/ridge_plain.toml" in text
    assert "| nand2_1 | 1 | 10.62% |" in text and "build/signoff/ridge_plain/models" in text


def test_plain_report_without_its_reference_table_fails(tmp_path):
    folder = tmp_path / "signoff" / "ridge_plain"
    folder.mkdir(parents=True)
    (folder / "report.json").write_text(json.dumps(SIGNOFF))
    with pytest.raises(ReportError, match="reference table is missing"):
        report.plain(tmp_path)


def test_plain_report_without_signoff_fails(tmp_path):
    with pytest.raises(ReportError, match="plain library is missing"):
        report.plain(tmp_path)


def test_render_lists_the_cells_that_abc_used_and_the_cost_of_each_cell():
    cells = copy.deepcopy(CELLS)
    cells["mapped"] = {"ks8": {"ridge_hd__tt_025C_0v40_zbb": {"sky130_fd_sc_hd__xor2_1": 15,
                                                              "sky130_fd_sc_hd__nand2_1": 25}}}
    cells["cost_by_cell"] = {"cells tt_025C_0v40_zbb nand2_1": {"decks": 5, "cached": 0, "failed": 0,
                                                                 "transients": 100, "cpu": 20.4}}
    text = report.render(cells, SIGNOFF)
    assert "| ks8 | ridge_hd__tt_025C_0v40_zbb | nand2_1 25, xor2_1 15 |" in text
    assert "| cells tt_025C_0v40_zbb nand2_1 | 5 | 0 | 0 | 100 | 20 |" in text


def test_write_for_another_configuration(tmp_path):
    place(tmp_path)
    other = tmp_path / "signoff" / "ridge_run"
    (other / "models").mkdir(parents=True)
    (other / "report.json").write_text(json.dumps(SIGNOFF))
    (other / "models" / "reference.tt_025C_1v80_zbb.csv").write_text(reference())
    out = report.write(tmp_path, "ridge_run")
    assert out == tmp_path / "report" / "summary_ridge_run.md"
    assert "`signoff run signoff/ridge_run.toml`" in out.read_text()
    assert "| inv_8 | 2 | 12.50% |" in out.read_text()
