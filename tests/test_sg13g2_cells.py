import json

import numpy as np
import pytest

from ridgebias import generator, kit, netlist, raw, run
from ridgebias import sg13g2_cells as cells

HAND = """* two cells of the test
.subckt hand_inv Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
.ends

.subckt hand_nand2 Y A
+ B VDD VSS
XN0 Y A net1
+ VSS sg13_lv_nmos w=740.00n l=130.00n
XN1 net1 B VSS VSS sg13_lv_nmos w=740.00n l=130.00n
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n
XP1 Y B VDD VDD sg13_lv_pmos w=1.12u l=130.00n
.ends
"""


def rows(text):
    return [line.split() for line in text.splitlines() if line and not line.startswith("*")]


def test_rewiring_moves_each_bulk_to_its_well_pin():
    found = rows(cells.rewired(HAND))
    assert found[0] == [".subckt", "hand_inv", "Y", "A", "VDD", "VSS", "VPB", "VNB"]
    assert found[1][:6] == ["XN0", "Y", "A", "VSS", "VNB", "sg13_lv_nmos"]
    assert found[2][:6] == ["XP0", "Y", "A", "VDD", "VPB", "sg13_lv_pmos"]
    assert found[1][6:] == ["w=740.00n", "l=130.00n", "ng=1", "m=1"]

    # continuation lines
    assert found[4] == [".subckt", "hand_nand2", "Y", "A", "B", "VDD", "VSS", "VPB", "VNB"]
    assert found[5][:6] == ["XN0", "Y", "A", "net1", "VNB", "sg13_lv_nmos"]
    assert [row[4] for row in found[6:9]] == ["VNB", "VPB", "VPB"]
    assert cells.rewired(HAND).splitlines()[0] == "* two cells of the test"


@pytest.mark.parametrize("line, message", [
    ("XP0 Y A VDD net1 sg13_lv_pmos w=1.12u l=130.00n", r"line 4: hand_inv XP0, a sg13_lv_pmos, has its well "
                                                         r"terminal on net1, neither rail; it belongs on VDD"),
    ("XP0 Y A VDD VSS sg13_lv_pmos w=1.12u l=130.00n", r"XP0, a sg13_lv_pmos, has its well terminal on VSS, the "
                                                        r"other rail"),
    ("XP0 Y A VDD VDD nokit_pmos w=1.12u l=130.00n", r"XP0 is nokit_pmos of no known kind"),
    ("MP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n", r"MP0 is an element of no known kind"),
    ("XP0 Y A VDD VPB sg13_lv_pmos w=1.12u l=130.00n", r"XP0 has its well terminal on VPB"),
])
def test_a_device_off_its_rail_fails(line, message):
    text = HAND.replace("XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1", line)
    assert text != HAND
    with pytest.raises(cells.CellsError, match=message):
        cells.rewired(text)


def test_a_cell_with_well_pins_or_without_its_end_fails():
    with pytest.raises(cells.CellsError, match="hand_inv already has a pin VPB"):
        cells.rewired(HAND.replace("hand_inv Y A VDD VSS", "hand_inv Y A VDD VSS VPB"))
    with pytest.raises(cells.CellsError, match="hand_nand2 has no .ends"):
        cells.rewired(HAND.rstrip().removesuffix(".ends"))


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    return cells.write(tmp_path_factory.mktemp("sg13g2"))


def test_the_written_netlist_says_what_it_describes(written):
    text = written.read_text()
    head = " ".join(text.splitlines()[:4])
    assert "cells whose wells are separated from the rails, which the kit's layouts don't draw" in head
    assert "written by ridge-bias from libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice of the kit" in head
    found = rows(text)
    subckts = [row for row in found if row[0] == ".subckt"]
    assert len(subckts) == 84 and all(row[-4:] == ["VDD", "VSS", "VPB", "VNB"] for row in subckts)
    devices = [row for row in found if row[0].startswith("X") and row[5:6] and row[5].startswith("sg13_lv")]
    assert len(devices) == 924
    assert {(row[5], row[4]) for row in devices} == {("sg13_lv_nmos", "VNB"), ("sg13_lv_pmos", "VPB")}


def cell(kind, **pins):
    return {"hide_name": 0, "type": kind, "parameters": {}, "attributes": {}, "connections": pins}


def design(tmp_path, *instances):
    module = {
        "ports": {"a": {"direction": "input", "bits": [2]}, "y": {"direction": "output", "bits": [3]}},
        "cells": {f"_{k}_": instance for k, instance in enumerate(instances, 1)},
        "netnames": {"a": {"hide_name": 0, "bits": [2]}, "y": {"hide_name": 0, "bits": [3]}},
    }
    path = tmp_path / "t.json"
    path.write_text(json.dumps({"creator": "Yosys", "modules": {"t": module}}))
    return path


def test_the_reader_takes_an_sg13g2_cell(tmp_path, written):
    library = cells.library(written)
    mapped = netlist.read_mapped(design(tmp_path, cell("sg13g2_inv_1", A=[2], Y=[3])), "t", library)
    assert [(i.cell, i.pins) for i in mapped.instances] == [("sg13g2_inv_1", {"Y": "y", "A": "a"})]
    assert mapped.library == library
    lines = netlist.spice_subckt(mapped).splitlines()
    assert lines == [".subckt t a y VPWR VGND VPB VNB", "X_1_ y a VPWR VGND VPB VNB sg13g2_inv_1", ".ends t"]


def test_the_reader_keeps_each_library_to_its_cells(tmp_path, written):
    library = cells.library(written)
    with pytest.raises(netlist.NetlistError, match="which is no sg13g2_stdcell cell"):
        netlist.read_mapped(design(tmp_path, cell("sky130_fd_sc_hd__inv_8", A=[2], Y=[3])), "t", library)
    with pytest.raises(netlist.NetlistError, match="connects power pin VDD"):
        netlist.read_mapped(design(tmp_path, cell("sg13g2_inv_1", A=[2], Y=[3], VDD=[2])), "t", library)
    with pytest.raises(netlist.NetlistError, match="connects power pin VPB"):
        netlist.read_mapped(design(tmp_path, cell("sg13g2_inv_1", A=[2], Y=[3], VPB=[2])), "t", library)
    with pytest.raises(netlist.NetlistError, match="unknown cell type sg13g2_nokit_1"):
        netlist.read_mapped(design(tmp_path, cell("sg13g2_nokit_1", A=[2], Y=[3])), "t", library)
    with pytest.raises(netlist.NetlistError, match="which is no sky130_fd_sc_hd cell"):
        netlist.read_mapped(design(tmp_path, cell("sg13g2_inv_1", A=[2], Y=[3])), "t")


def test_the_reader_fails_without_the_rewired_netlist(tmp_path):
    with pytest.raises(kit.KitError, match="no cell netlist"):
        netlist.read_mapped(design(tmp_path, cell("sg13g2_inv_1", A=[2], Y=[3])), "t",
                            cells.library(tmp_path / "absent.spice"))


ADDER_CELLS = {"sg13g2_a21oi_1": 3, "sg13g2_and2_1": 4, "sg13g2_nand2_1": 4, "sg13g2_nand2b_1": 4,
               "sg13g2_nor2_1": 4, "sg13g2_nor2b_1": 1, "sg13g2_o21ai_1": 5, "sg13g2_or2_1": 4,
               "sg13g2_xnor2_1": 8, "sg13g2_xor2_1": 3}


@pytest.fixture(scope="module")
def load(tmp_path_factory):
    return cells.adder_load(tmp_path_factory.mktemp("sg13g2_load"))


def test_the_load_holds_the_adder_at_rest(load):
    assert load.counts == ADDER_CELLS
    words = load.instance.replace("\n+", "").split()
    a = ["vdd" if (generator.REST["a"] >> i) & 1 else "0" for i in range(8)]
    b = ["vdd" if (generator.REST["b"] >> i) & 1 else "0" for i in range(8)]
    assert words[:18] == ["xload"] + a + b + ["0"]
    assert a == ["0", "vdd", "0", "vdd", "vdd", "0", "vdd", "0"]
    assert words[18:27] == [f"sum_{i}_load" for i in range(8)] + ["carry_out_load"]
    assert words[27:] == ["vdd", "0", "vpb", "vnb", "ks8"]
    assert load.cells.name == cells.NETLIST and load.cells.is_file()
    assert load.junction == ""
    assert load.subckt.count(" VPWR VGND VPB VNB sg13g2_") == 40


def test_the_load_draws_its_n_wells_at_25C(load, tmp_path):
    runner = run.Runner(tmp_path / "build", jobs=1, quiet=True)
    found = cells.well_currents(runner, load, temps=(25.0,))[25.0]
    assert 0.55e-9 < found.nwell < 0.61e-9
    assert found.pwell > 0 and found.supply > 0


def test_an_inverter_holds_its_levels_without_bias(tmp_path):
    runner = run.Runner(tmp_path / "build", jobs=1, quiet=True)
    levels, left_out = cells.level_scan(runner, 0.40, 25.0, 0.40, 0.0, ["inv_1"])
    assert left_out == {}
    assert set(levels) == {"sg13g2_inv_1"}
    found = levels["sg13g2_inv_1"]
    assert found[(0,)]["Y"] > 0.36 and found[(1,)]["Y"] < 0.04


class Replay:
    """A runner that answers every deck with the given output levels, the reference at the kit's supply."""

    def __init__(self, build, levels):
        self.build = build
        self.levels = levels

    def read(self, decks, study=None):
        made, = decks
        names = list(made.vectors)
        values = [self.levels[name] if name.startswith("scan_") else
                  cells.REFERENCE_VDD * (self.levels[name.replace("ref_", "scan_", 1)] > 0.2) for name in names]
        plot = raw.Plot("levels", "Operating Point", "real", names, ["voltage"] * len(names),
                        np.array([values], dtype=float))
        return {made.digest: [plot]}


def test_a_cell_off_its_rail_is_left_out_with_its_level(tmp_path, written):
    runner = Replay(tmp_path, {"scan_inv_1_0_y": 0.30, "scan_inv_1_1_y": 0.01})
    levels, left_out = cells.level_scan(runner, 0.40, 25.0, 0.0, 0.40, ["sg13g2_inv_1"], netlist_path=written)
    assert levels == {"sg13g2_inv_1": {(0,): {"Y": 0.30}, (1,): {"Y": 0.01}}}
    assert left_out == {"sg13g2_inv_1": "Y at 300.0 mV holds 75.0% of its swing at A=0"}
