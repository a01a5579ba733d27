import types
from pathlib import Path

import pytest

from ridgebias import coverage, mcparts, paths

LIBRARY = Path(__file__).resolve().parent / "cases" / "synth_small.lib"
UNITS = types.SimpleNamespace(time=1e-9, capacitance=1e-12)


@pytest.fixture(scope="module")
def library():
    return coverage.read(LIBRARY.read_text())


def test_rows_follow_the_library_arcs_and_their_when_states(library):
    arcs = mcparts.dist_arcs(library, UNITS, ("inv_8", "nand2_1", "xor2_1"))
    labels = [a.label for a in arcs]

    assert labels == ["inv_8 A->Y", "nand2_1 A->Y", "nand2_1 B->Y", "xor2_1 A->X when !B", "xor2_1 A->X when B",
                      "xor2_1 B->X when !A", "xor2_1 B->X when A"]
    xor = arcs[3]
    assert xor.side == (("B", 0),) and not xor.negative and xor.out_edge("rise") == "rise"
    assert arcs[4].negative and arcs[4].out_edge("rise") == "fall"
    assert arcs[1].side == (("B", 1),) and arcs[1].name("fall") == "dist nand2_1 A->Y fall"


def test_a_cell_that_the_library_lacks_fails(library):
    with pytest.raises(mcparts.PartError, match="o2bb2ai_1 is not in the library"):
        mcparts.dist_arcs(library, UNITS, ("inv_8", "o2bb2ai_1"))


def test_an_arc_is_driven_through_the_path_cell(library):
    arc = mcparts.dist_arcs(library, UNITS, ("nand2_1",))[0]
    lines = mcparts.dist_lines([arc], ("vwp", "vwn"), 3e-15)
    drivers = [line for line in lines if line.startswith("xd0_drive")]
    cell = next(line for line in lines if line.startswith("xd0 "))

    assert len(drivers) == mcparts.DRIVER_STAGES
    assert all(line.endswith("sky130_fd_sc_hd__inv_8") for line in drivers)
    assert " d0_in " in f" {cell} " and " d0_out " in f" {cell} " and cell.endswith("sky130_fd_sc_hd__nand2_1")
    assert "cd0 d0_out 0" in "\n".join(lines)
    assert mcparts.after_drivers("rise") == ("fall" if mcparts.DRIVER_STAGES % 2 else "rise")


def stage(cell, pin, in_edge, out_edge, load, next_pin, side=()):
    return paths.Stage("x", cell, pin, "Y", in_edge, out_edge, side, "", load, next_pin)


def test_the_adder_path_holds_its_sides_and_the_rest_of_each_net():
    stages = [stage("nand2_1", "A", "rise", "fall", 5e-15, 2e-15, (("B", 1),)),
              stage("inv_8", "A", "fall", "rise", 6e-15, 0.0)]
    lines = mcparts.adder_lines(stages, ("vwp", "vwn"))

    assert any(line.startswith("cpa1 pa1 0 3.000000e-15") for line in lines)
    assert any(line.startswith("cpa2 pa2 0 6.000000e-15") for line in lines)
    nand = next(line for line in lines if line.startswith("xpa1 "))
    assert " pain " in f" {nand} " and " vdd " in f" {nand} "
    assert mcparts.stage_edges(stages, "fall") == [("fall", "rise"), ("rise", "fall")]


def test_a_net_lighter_than_its_next_pin_fails():
    with pytest.raises(mcparts.PartError, match="below the next pin"):
        mcparts.adder_lines([stage("inv_8", "A", "rise", "fall", 1e-15, 2e-15)], ("vwp", "vwn"))


def test_a_cell_that_a_point_leaves_out_has_no_row_there():
    from ridgebias import montecarlo
    said = []
    point = montecarlo.REFERENCE_POINT
    study = montecarlo.Study(None, LIBRARY, LIBRARY, {}, montecarlo.DIE_MM, 2, delay_points=(point,),
                             dist_libraries={point: LIBRARY}, dist_cells=("inv_8", "o2bb2ai_1"),
                             log=lambda *a, **k: said.append(a[0]))

    (found, arcs), = study.dist()
    assert found == point and [a.label for a in arcs] == ["inv_8 A->Y"]
    assert "leaves out o2bb2ai_1, and the distribution model has no rows for it" in said[0]
