import math
from pathlib import Path

import numpy as np
import pytest

from ridgebias import coverage, interp, kit, netlist, proof, synth
from ridgebias.netlist import Instance, Mapped, Port

ROOT = Path(__file__).resolve().parent.parent
SMALL = Path(__file__).resolve().parent / "cases" / "synth_small.lib"
SAMPLE = ROOT / "libs" / "ridge_hd__tt_025C_0v40_zbb.lib"
NAND = kit.full_name("nand2_1")
XOR = kit.full_name("xor2_1")
INV = kit.full_name("inv_8")
FUNCTIONS = {NAND: {"Y": "!(A&B)"}, XOR: {"X": "(A&!B) | (!A&B)"}, INV: {"Y": "!A"}}


def small():
    """n1 = nand(a, b), y = xor(n1, c) and z = nand(a, n1), whose side input a moves with its start."""
    ports = [Port("a", "a", "input"), Port("b", "b", "input"), Port("c", "c", "input"),
             Port("y", "y", "output"), Port("z", "z", "output")]
    instances = [Instance(NAND, "_1_", {"A": "a", "B": "b", "Y": "n1"}),
                 Instance(XOR, "_2_", {"A": "n1", "B": "c", "X": "y"}),
                 Instance(NAND, "_3_", {"A": "a", "B": "n1", "Y": "z"})]
    return Mapped("small", ports, instances)


def timed(*points):
    return proof.TimedPath(tuple(proof.Point(pin, edge, 0.0, 0.0) for pin, edge in points))


# sensitising vectors

def test_vector_rising_start():
    path = timed(("a", "rise"), ("_1_/A", "rise"), ("_1_/Y", "fall"), ("_2_/A", "fall"), ("_2_/X", "rise"),
                 ("y", "rise"))
    assert proof.sensitising(small(), FUNCTIONS, path) == {"b": 1, "c": 1}


def test_vector_falling_start():
    path = timed(("a", "fall"), ("_1_/A", "fall"), ("_1_/Y", "rise"), ("_2_/A", "rise"), ("_2_/X", "rise"),
                 ("y", "rise"))
    assert proof.sensitising(small(), FUNCTIONS, path) == {"b": 1, "c": 0}


def test_vector_other_sense_of_xor():
    path = timed(("a", "rise"), ("_1_/A", "rise"), ("_1_/Y", "fall"), ("_2_/A", "fall"), ("_2_/X", "fall"),
                 ("y", "fall"))
    assert proof.sensitising(small(), FUNCTIONS, path) == {"b": 1, "c": 0}


def test_side_input_that_moves_is_no_vector():
    path = timed(("a", "rise"), ("_1_/A", "rise"), ("_1_/Y", "fall"), ("_3_/B", "fall"), ("_3_/Y", "rise"),
                 ("z", "rise"))
    assert proof.sensitising(small(), FUNCTIONS, path) is None


def test_edges_that_no_vector_gives():
    path = timed(("a", "rise"), ("_1_/A", "rise"), ("_1_/Y", "rise"), ("_2_/A", "rise"), ("_2_/X", "rise"),
                 ("y", "rise"))
    assert proof.sensitising(small(), FUNCTIONS, path) is None


Y_PATH = (("a", "rise"), ("_1_/A", "rise"), ("_1_/Y", "fall"), ("_2_/A", "fall"), ("_2_/X", "rise"), ("y", "rise"))
Z_PATH = (("a", "rise"), ("_1_/A", "rise"), ("_1_/Y", "fall"), ("_3_/B", "fall"), ("_3_/Y", "rise"), ("z", "rise"))


@pytest.mark.parametrize("order, skipped", [((Z_PATH, Y_PATH), 1), ((Y_PATH, Z_PATH), 0)])
def test_the_first_sensitised_path_in_either_order(order, skipped):
    found = proof.first_sensitised([timed(*points) for points in order], small(), FUNCTIONS)
    assert found[0] == skipped and found[1].end == "y" and found[2] == {"b": 1, "c": 1}


def test_no_sensitised_path_fails():
    with pytest.raises(proof.ProofError, match="no vector sensitises any of the 1 longest"):
        proof.first_sensitised([timed(*Z_PATH)], small(), FUNCTIONS)


def test_too_many_free_inputs_fail():
    path = timed(("a", "rise"), ("_1_/A", "rise"), ("_1_/Y", "fall"), ("_2_/A", "fall"), ("_2_/X", "rise"),
                 ("y", "rise"))
    with pytest.raises(proof.ProofError, match="more than the search's 1"):
        proof.sensitising(small(), FUNCTIONS, path, limit=1)


def test_path_through_two_cells_at_once_fails():
    path = timed(("a", "rise"), ("_1_/A", "rise"), ("_2_/X", "fall"), ("y", "fall"))
    with pytest.raises(proof.ProofError, match="not one cell"):
        proof.sensitising(small(), FUNCTIONS, path)


def test_cell_outside_library_fails():
    with pytest.raises(proof.ProofError, match="not in the library"):
        proof.evaluate(small(), {NAND: FUNCTIONS[NAND]}, {"a": np.array([True]), "b": np.array([True]),
                                                           "c": np.array([False])})


def test_side_inputs_are_reported_before_the_edge():
    path = timed(("a", "rise"), ("_1_/A", "rise"), ("_1_/Y", "fall"), ("_2_/A", "fall"), ("_2_/X", "rise"),
                 ("y", "rise"))
    sides = proof.side_inputs(small(), FUNCTIONS, path, {"b": 1, "c": 1})
    assert [(stage.instance, held) for stage, held in sides] == [("_1_", {"B": 1}), ("_2_", {"B": 1})]


# prefix network

def ks8_mapped(folder, keep=True):
    synth.map_design(SMALL, ROOT / "rtl" / "ks8.v", "ks8", folder, keep=keep)
    return netlist.read_mapped(Path(folder) / "ks8_mapped.json", "ks8")


def test_kept_prefix_network_passes(tmp_path):
    assert proof.prefix_network(ks8_mapped(tmp_path))


def test_adder_without_prefix_network_fails(tmp_path):
    with pytest.raises(proof.ProofError, match="no net g"):
        proof.prefix_network(ks8_mapped(tmp_path, keep=False))


def test_black_cell_that_skips_a_level_fails(tmp_path):
    mapped = ks8_mapped(tmp_path)

    # g2[5] read straight from the level below its own, as a chain would
    names = dict(mapped.names)
    names["g1[3]"] = names["g0[3]"]
    bent = Mapped(mapped.top, mapped.ports, mapped.instances, mapped.source, names)
    with pytest.raises(proof.ProofError, match="g1\\[3\\]"):
        proof.prefix_network(bent)


# OpenSTA's paths

PRINTED = """path 0
point a ^ 0.0 1.0
point _1_/A ^ 0.0 1.0
point _1_/Y v 2e-6 3.0
point y v 2e-6 3.0
path 1
point b ^ 0.0 1.0
point _1_/B ^ 0.0 1.0
point _1_/Y v 3e-6 3.0
point y v 3e-6 3.0
"""


def test_paths_are_read_in_the_library_unit():
    paths = proof.parse_paths(PRINTED, 1e-9)
    point = paths["0"].points[2]
    assert (point.pin, point.edge, point.arrival) == ("_1_/Y", "fall", 2e-6)
    assert point.slew == pytest.approx(3e-9)
    assert paths["1"].delay == pytest.approx(3e-6)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_longest_path_first_in_either_order(order, monkeypatch, tmp_path):
    blocks = PRINTED.split("path ")[1:]
    text = "".join("path " + blocks[i] for i in order)
    monkeypatch.setattr(proof, "_sta", lambda *args: text)
    found = proof.longest_paths("lib", "v", "small", 1e-6, 1e-15, kit.header(SAMPLE), tmp_path)
    assert [p.start for p in found] == ["b", "a"]


@pytest.mark.parametrize("text, message", [
    ("path 0\npoint a ^ zero 1.0\npoint y v 1 1\n", "unreadable point"),
    ("path 0\npoint a ^ nan 1.0\npoint y v 1 1\n", "finite"),
    ("path 0\npoint a ^ 0 1.0\n", "1 points"),
    ("point a ^ 0 1.0\n", "unexpected line"),
    ("path 0\npoint a ^ 0 1\npoint y v 1 1\npath 0\n", "twice"),
    ("path 0\npoint a x 0 1\npoint y v 1 1\n", "unexpected line"),
])
def test_garbled_paths_fail(text, message):
    with pytest.raises(proof.ProofError, match=message):
        proof.parse_paths(text)


def test_missing_sta_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(proof.shutil, "which", lambda name: None)
    with pytest.raises(proof.ProofError, match="not on PATH"):
        proof._sta({}, tmp_path, "paths")


# the drive

def test_drive_is_the_fanout_of_four_slew():
    library = coverage.read(SAMPLE.read_text())
    units = kit.header(SAMPLE)
    slew, load = proof.drive(library, units)
    cell = [c for c in library.children("cell") if c.args == [INV]][0]
    pins = {p.args[0]: p for p in cell.children("pin")}
    assert load == pytest.approx(4 * float(pins["A"].attributes["capacitance"]) * units.capacitance)
    templates = {g.args[0]: g for g in library.children("lu_table_template")}
    timing = pins["Y"].children("timing")[0]
    settled = max(interp.bilinear(*(lambda t: (t[0], t[1], t[3]))(
        coverage._table(timing.children(kind)[0], templates, "inv_8")), slew / units.time,
        load / units.capacitance) for kind in ("rise_transition", "fall_transition"))
    assert slew == pytest.approx(settled * units.time, rel=1e-3)


# measurement

class Plot(dict):
    def __getitem__(self, name):
        return super().__getitem__(name)


def wave(t, edges, vdd):
    """A wave that steps through each (time, level) in turn, with 1 us ramps."""
    v = np.full_like(t, edges[0][1])
    for (start, level), (_, before) in zip(edges[1:], edges[:-1]):
        v = np.where(t >= start, np.clip(before + (level - before) * (t - start) / 1e-6, min(before, level),
                                         max(before, level)), v)
    return v


def test_stage_and_path_delays(tmp_path):
    t = np.linspace(0, 100e-6, 100001)
    vdd = 0.4
    path = timed(("a", "rise"), ("_1_/A", "rise"), ("_1_/Y", "fall"), ("y", "fall"))
    plot = Plot(time=t, a=wave(t, [(0, 0), (10e-6, vdd), (50e-6, 0)], vdd),
                y=wave(t, [(0, vdd), (14e-6, 0), (57e-6, vdd)], vdd))
    found = proof.measured(plot, ["a", "y"], path, vdd, kit.header(SAMPLE), 40e-6)
    assert found["rise"][0] == pytest.approx(4e-6, rel=1e-3)
    assert found["fall"][0] == pytest.approx(7e-6, rel=1e-3)


def test_far_end_that_never_crosses_fails():
    t = np.linspace(0, 100e-6, 10001)
    vdd = 0.4
    path = timed(("a", "rise"), ("_1_/A", "rise"), ("_1_/Y", "fall"), ("y", "fall"))
    plot = Plot(time=t, a=wave(t, [(0, 0), (10e-6, vdd), (50e-6, 0)], vdd), y=np.full_like(t, vdd))
    with pytest.raises(proof.ProofError, match="y never crosses"):
        proof.measured(plot, ["a", "y"], path, vdd, kit.header(SAMPLE), 40e-6)


def test_missing_vector_fails():
    t = np.linspace(0, 1e-6, 11)
    path = timed(("a", "rise"), ("_1_/A", "rise"), ("_1_/Y", "fall"), ("y", "fall"))
    with pytest.raises(proof.ProofError, match="lacks a vector"):
        proof.measured(Plot(time=t, a=t), ["a", "y"], path, 0.4, kit.header(SAMPLE), 0.5e-6)


# the bound

def result(case_rise, spice_rise, case_fall=1.0, spice_fall=1.0):
    path = timed(("a", "rise"), ("y", "rise"))
    timing = {"rise": (path, proof.TimedPath((proof.Point("a", "rise", 0.0, 0.0),
                                              proof.Point("y", "rise", case_rise, 0.0)))),
              "fall": (path, proof.TimedPath((proof.Point("a", "fall", 0.0, 0.0),
                                              proof.Point("y", "fall", case_fall, 0.0))))}
    return proof.Result("tt_025C_0v40_fbb", {}, 1e-6, 1e-15, path, 0, {}, [], timing,
                        {"rise": (spice_rise, ()), "fall": (spice_fall, ())})


@pytest.mark.parametrize("case, spice, missed", [
    (1.1001, 1.0, True), (1.0999, 1.0, False), (0.8999, 1.0, True), (0.9001, 1.0, False)])
def test_bound_on_either_side(case, spice, missed):
    assert bool(proof.misses({"p": result(case, spice)})) is missed


@pytest.mark.parametrize("rise, fall", [((1.2, 1.0), (1.0, 1.0)), ((1.0, 1.0), (1.2, 1.0))])
def test_either_edge_can_miss(rise, fall):
    found = result(*rise, *fall)
    assert math.isclose(found.worst, 0.2)
    assert len(proof.misses({"p": found})) == 1


def test_point_not_proved_is_a_miss():
    assert proof.misses({"p": proof.ProofError("no vector")}) == ["p: no vector"]
