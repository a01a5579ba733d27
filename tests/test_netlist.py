import copy
import json
import os
import re
import subprocess
from pathlib import Path

import pytest

from ridgebias import kit, netlist, raw, run, synth

ROOT = Path(__file__).resolve().parent.parent
LIBRARY = Path(__file__).resolve().parent / "cases" / "synth_small.lib"
KEPT = LIBRARY.parent / "synth_keep.v"
DESIGN = ROOT / "rtl" / "ks8.v"
VDD = 1.8
TEMP = 25.0
VECTORS = [(0, 0, 0), (255, 1, 0), (170, 85, 1), (128, 128, 0), (15, 241, 0), (99, 27, 0), (255, 255, 1)]


# mapped as the generator's load maps it
@pytest.fixture(scope="module")
def ks8(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ks8")
    counts = synth.map_design(LIBRARY, DESIGN, "ks8", folder, keep=False)
    return counts, netlist.read_mapped(folder / "ks8_mapped.json", "ks8")


def test_ks8_subckt_matches_mapping(ks8):
    counts, mapped = ks8
    assert netlist.counts(mapped) == counts
    assert [p.net for p in mapped.ports] == ([f"a_{i}" for i in range(8)] + [f"b_{i}" for i in range(8)]
                                             + ["carry_in"] + [f"sum_{i}" for i in range(8)] + ["carry_out"])
    text = netlist.spice_subckt(mapped)
    lines = text.splitlines()
    assert lines[0].startswith(".subckt ks8 a_0 a_1") and lines[-1] == ".ends ks8"
    assert "VPWR VGND VPB VNB" in lines[1]
    rows = [line.split() for line in lines if line.startswith("X")]
    assert len(rows) == sum(counts.values())
    for row in rows:
        assert len(row) == len(kit.subckt_pins(row[-1])) + 2


def test_a_kept_wire_names_its_net(tmp_path):
    design = tmp_path / "synth_keep.v"
    design.write_text(re.sub(r"\(\* *keep_hierarchy *\*\)\s*", "", KEPT.read_text()))
    counts = synth.map_design(LIBRARY, design, "synth_keep", tmp_path)
    mapped = netlist.read_mapped(tmp_path / "synth_keep_mapped.json", "synth_keep")
    assert netlist.counts(mapped) == counts
    assert "both" in {net for instance in mapped.instances for net in instance.pins.values()}
    assert mapped.names["both"] == "both" and mapped.names["cell.a"] == "b"


def bits(name, value, width=8):
    return {f"{name}_{i}": (value >> i) & 1 for i in range(width)}


def test_ks8_adds_in_ngspice(ks8, tmp_path):
    _, mapped = ks8
    inputs = [p.net for p in mapped.ports if p.direction == "input"]
    outputs = [p.net for p in mapped.ports if p.direction == "output"]
    ports = " ".join(p.net for p in mapped.ports)

    # deck
    steps = []
    for a, b, carry in VECTORS:
        levels = {**bits("a", a), **bits("b", b), "carry_in": carry}
        steps += [f"alter v_{net} dc = {VDD * levels[net]:g}" for net in inputs]
        steps += ["op", "write out.raw"]
    deck = "\n".join([
        "* ks8 dc operating points",
        f".lib {kit.model_lib()} tt",
        f".include {kit.cell_netlist()}",
        f".temp {TEMP:g}",
        netlist.spice_subckt(mapped),
        f"vpwr vpwr 0 {VDD:g}", "vgnd vgnd 0 0", f"vpb vpb 0 {VDD:g}", "vnb vnb 0 0",
        *[f"v_{net} {net} 0 0" for net in inputs],
        f"xdut {ports} vpwr vgnd vpb vnb ks8",
        ".control", "set filetype=binary", "set appendwrite", f"save {' '.join(outputs)}",
        *steps, ".endc", ".end", ""])
    (tmp_path / "ks8.sp").write_text(deck)
    (tmp_path / ".spiceinit").write_text(run.SPICEINIT)

    # run
    done = subprocess.run(["ngspice", "-b", "ks8.sp"], cwd=tmp_path, stdin=subprocess.DEVNULL,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, errors="replace",
                          env={**os.environ, "OMP_NUM_THREADS": "1"}, timeout=120)
    assert done.returncode == 0, done.stdout[-2000:]
    run.check_log(done.stdout, TEMP, "ks8.sp")
    plots = raw.read(tmp_path / "out.raw")
    assert len(plots) == len(VECTORS)

    # settled and correct
    for (a, b, carry), plot in zip(VECTORS, plots):
        total = a + b + carry
        expected = {**bits("sum", total), "carry_out": total >> 8}
        for net in outputs:
            volts = float(plot[net][0])
            settled = volts > 0.9 * VDD if expected[net] else volts < 0.1 * VDD
            assert settled, f"{a}+{b}+{carry}: {net} at {volts:.3f} V, expected {expected[net]}"


def cell(kind, **pins):
    return {"hide_name": 0, "type": f"sky130_fd_sc_hd__{kind}", "parameters": {}, "attributes": {},
            "connections": pins}


def net(bits, hidden=False, **extra):
    return {"hide_name": int(hidden), "bits": bits, "attributes": {}, **extra}


def write(tmp_path, module, top="t"):
    path = tmp_path / f"{top}.json"
    path.write_text(json.dumps({"creator": "Yosys", "modules": {top: module}}, indent=2))
    return path


HAND = {
    "attributes": {},
    "ports": {"a": {"direction": "input", "bits": [2, 3]}, "y": {"direction": "output", "bits": [4]},
              "s": {"direction": "output", "bits": [7], "offset": 2}},
    "cells": {
        "_1_": cell("nand2_1", A=[3], B=["1"], Y=[5]),
        "_2_": cell("nand3_4", A=[5], B=[2], C=["1"], Y=[4]),
        "_4_": cell("inv_8", A=[4], Y=[]),
        "_5_": cell("buf_2", A=[5], X=[6]),
        "_6_": cell("inv_8", A=[6], Y=[7]),
        "$abc$12$x": cell("inv_8", A=[2], Y=[8]),
    },
    "netnames": {
        "$abc$9$new_n5": net([5], hidden=True),
        "A_0": net([8]),
        "_3_": net([4]),
        "_7_": net([5]),
        "_9_": net([6]),
        "a": net([2, 3]),
        "g1": net(["x", 6, "0"], offset=1),
        "s": net([7], offset=2),
        "u1.n": net([5]),
        "y": net([4]),
    },
}


def test_names_aliases_constants_and_open_outputs(tmp_path):
    mapped = netlist.read_mapped(write(tmp_path, HAND), "t")
    assert [(p.name, p.net, p.direction) for p in mapped.ports] == [
        ("a[0]", "a_0", "input"), ("a[1]", "a_1", "input"), ("y", "y", "output"), ("s[2]", "s_2", "output")]
    pins = {i.name: i.pins for i in mapped.instances}
    assert pins["_1_"] == {"A": "a_1", "B": "VPWR", "Y": "u1_n"}
    assert pins["_2_"] == {"A": "u1_n", "B": "a_0", "C": "VPWR", "Y": "y"}
    assert pins["_4_"] == {"A": "y", "Y": "open_4_y"}
    assert pins["_5_"] == {"A": "u1_n", "X": "g1_2"}
    assert pins["_6_"] == {"A": "g1_2", "Y": "s_2"}
    assert pins["_abc_12_x"] == {"A": "a_0", "Y": "A_0_1"}
    assert mapped.names == {"A_0": "A_0_1", "_3_": "y", "_7_": "u1_n", "_9_": "g1_2", "a[0]": "a_0", "a[1]": "a_1",
                            "g1[2]": "g1_2", "g1[3]": "VGND", "s[2]": "s_2", "u1.n": "u1_n", "y": "y"}
    text = netlist.spice_subckt(mapped, power=("vdd", "vss", "vnw", "vpw"))
    assert text.splitlines()[0] == ".subckt t a_0 a_1 y s_2 vdd vss vnw vpw"
    assert "X_1_ a_1 vdd vss vpw vnw vdd u1_n sky130_fd_sc_hd__nand2_1" in text


def test_an_upto_bus_keeps_its_indices(tmp_path):
    module = {"ports": {"a": {"direction": "input", "bits": [2, 3], "upto": 1}, "y": {"direction": "output",
                                                                                     "bits": [4]}},
              "cells": {"_1_": cell("nand2_1", A=[2], B=[3], Y=[4])}, "netnames": {}}
    mapped = netlist.read_mapped(write(tmp_path, module), "t")
    assert [p.name for p in mapped.ports] == ["a[1]", "a[0]", "y"]
    assert mapped.instances[0].pins == {"A": "a_1", "B": "a_0", "Y": "y"}


def test_an_inout_port_may_feed_an_input(tmp_path):
    module = {"ports": {"a": {"direction": "inout", "bits": [2]}, "y": {"direction": "output", "bits": [3]}},
              "cells": {"_1_": cell("inv_8", A=[2], Y=[3])}, "netnames": {}}
    mapped = netlist.read_mapped(write(tmp_path, module), "t")
    assert mapped.instances[0].pins == {"A": "a", "Y": "y"}


INVERTER = {
    "ports": {"a": {"direction": "input", "bits": [2]}, "b": {"direction": "input", "bits": [3]},
              "y": {"direction": "output", "bits": [4]}},
    "cells": {"_1_": cell("inv_8", A=[2], Y=[4])},
    "netnames": {"a": net([2]), "b": net([3]), "n": net([5]), "y": net([4])},
}


def inverter(module):
    return module["cells"]["_1_"]


@pytest.mark.parametrize("damage, message", [
    (lambda m: inverter(m).update(type="sky130_fd_sc_hd__inv_99"), r"unknown cell type sky130_fd_sc_hd__inv_99"),
    (lambda m: inverter(m).update(type="$_NOT_"), r"unknown cell type \$_NOT_, which is no sky130_fd_sc_hd cell"),
    (lambda m: inverter(m).update(parameters={"WIDTH": "1"}), r"sky130_fd_sc_hd__inv_8 _1_ carries parameters"),
    (lambda m: inverter(m)["connections"].update(VPWR=["1"]), r"_1_ connects power pin VPWR"),
    (lambda m: inverter(m)["connections"].update(Z=inverter(m)["connections"].pop("Y")),
     r"sky130_fd_sc_hd__inv_8 _1_ has pin 'Z', which the kit cell lacks"),
    (lambda m: inverter(m)["connections"].update(A=[2, 3]), r"_1_ pin A takes 2 bits"),
    (lambda m: inverter(m).update(type="sky130_fd_sc_hd__nand2_1"), r"_1_ leaves input B unconnected"),
    (lambda m: inverter(m)["connections"].update(A=[]), r"_1_ leaves input A unconnected"),
    (lambda m: inverter(m)["connections"].update(A=["x"]), r"_1_ pin A is tied to the unknown constant x"),
    (lambda m: inverter(m)["connections"].update(A=["z"]), r"_1_ pin A is tied to the unknown constant z"),
    (lambda m: m["ports"]["y"].update(bits=["0"]), r"port y is tied to 1'b0, which needs a tie cell"),
    (lambda m: m["ports"]["a"].update(bits=["1"]), r"port a is tied to 1'b1, which needs a tie cell"),
    (lambda m: m["ports"]["y"].update(bits=["x"]), r"port y is tied to 1'bx, which nothing drives"),
    (lambda m: m["ports"]["y"].update(bits=[3]), r"ports b and y are one net, which a subckt cannot carry"),
    (lambda m: m["cells"].update(_2_=cell("inv_8", A=[3], Y=[4])), r"net y is driven by _1_\.Y and _2_\.Y"),
    (lambda m: inverter(m)["connections"].update(Y=[3]), r"net b is driven by input b and _1_\.Y"),
    (lambda m: inverter(m)["connections"].update(Y=["0"]), r"net VGND is driven by 1'b0 and _1_\.Y"),
    (lambda m: inverter(m)["connections"].update(A=[5]), r"_1_ input A is on net n, which nothing drives"),
    (lambda m: m["cells"].clear(), r"output y is not driven"),
    (lambda m: m.pop("cells"), r"module t has no 'cells'"),
    (lambda m: m.pop("netnames"), r"module t has no 'netnames'"),
    (lambda m: m["ports"]["a"].pop("direction"), r"port a has no 'direction'"),
    (lambda m: m["netnames"]["n"].pop("bits"), r"net n has no 'bits'"),
    (lambda m: inverter(m).pop("type"), r"cell _1_ has no 'type'"),
    (lambda m: inverter(m).pop("connections"), r"sky130_fd_sc_hd__inv_8 _1_ has no 'connections'"),
    (lambda m: m.update(cells=[inverter(m)]), r"module t has a 'cells' that is not an object"),
    (lambda m: m["cells"].update(_1_="inv_8"), r"cell _1_ is not a JSON object"),
    (lambda m: inverter(m).update(type=8), r"cell _1_ has a 'type' that is not a string"),
    (lambda m: inverter(m).update(parameters=[]), r"_1_ parameters is not a JSON object"),
    (lambda m: inverter(m)["connections"].update(A=2), r"_1_ pin A is not a list of bits"),
    (lambda m: m["ports"]["a"].update(bits=[True]), r"port a holds the bit True"),
    (lambda m: m["ports"]["a"].update(bits=[-2]), r"port a holds the bit -2"),
    (lambda m: m["netnames"]["n"].update(bits=["5"]), r"net n holds the bit '5'"),
    (lambda m: m["ports"]["a"].update(direction="sideways"), r"port a has the direction 'sideways'"),
    (lambda m: m["ports"]["a"].update(offset="2"), r"port a has an offset that is not a number"),
])
def test_a_faulty_netlist_fails(tmp_path, damage, message):
    module = copy.deepcopy(INVERTER)
    assert netlist.read_mapped(write(tmp_path, module), "t").instances
    damage(module)
    with pytest.raises(netlist.NetlistError, match=r"t\.json: .*" + message):
        netlist.read_mapped(write(tmp_path, module), "t")


@pytest.mark.parametrize("text, message", [
    ('{"modules": {"t": {"ports": {', r"unreadable JSON: Expecting"),
    ("", r"unreadable JSON: Expecting value"),
    ('{"modules": {"t": {"ports": {}, "cells": {"_1_": {}, "_1_": {}}, "netnames": {}}}}',
     r"unreadable JSON: key '_1_' appears twice in one object"),
    ('[{"modules": {}}]', r"the file is not a JSON object"),
    ('{"creator": "Yosys"}', r"the file has no 'modules'"),
    ('{"modules": []}', r"the file has a 'modules' that is not an object"),
    ('{"modules": {"t": 3}}', r"module t is not a JSON object"),
])
def test_a_garbled_file_fails(tmp_path, text, message):
    path = tmp_path / "t.json"
    path.write_text(text)
    with pytest.raises(netlist.NetlistError, match=r"t\.json: " + message):
        netlist.read_mapped(path, "t")


def test_missing_netlist_or_module_fails(tmp_path):
    with pytest.raises(netlist.NetlistError, match="no mapped netlist"):
        netlist.read_mapped(tmp_path / "absent.json", "t")
    with pytest.raises(netlist.NetlistError, match=r"t\.json: no module ks8"):
        netlist.read_mapped(write(tmp_path, INVERTER), "ks8")
