import os
import subprocess
from pathlib import Path

import pytest

from ridgebias import kit, netlist, raw, run, synth

ROOT = Path(__file__).resolve().parent.parent
LIBRARY = Path(__file__).resolve().parent / "cases" / "synth_small.lib"
DESIGN = ROOT / "rtl" / "ks8.v"
VDD = 1.8
TEMP = 25.0
VECTORS = [(0, 0, 0), (255, 1, 0), (170, 85, 1), (128, 128, 0), (15, 241, 0), (99, 27, 0), (255, 255, 1)]


@pytest.fixture(scope="module")
def ks8(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ks8")
    counts = synth.map_design(LIBRARY, DESIGN, "ks8", folder)
    return counts, netlist.read_mapped(folder / "ks8_mapped.v", "ks8")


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


HAND = """module t(a, y);
  input [1:0] a;
  wire [1:0] a;
  output y;
  wire y;
  wire \\u1.n ;
  wire _3_;
  sky130_fd_sc_hd__nand2_1 _1_ (
    .A(a[1]),
    .B(1'h1),
    .Y(\\u1.n )
  );
  sky130_fd_sc_hd__nand3_4 _2_ (
    .A(\\u1.n ),
    .B(a[0]),
    .C(1'b1),
    .Y(_3_)
  );
  sky130_fd_sc_hd__inv_8 _4_ (
    .A(y),
    .Y()
  );
  assign y = _3_;
endmodule
"""


def test_names_aliases_constants_and_open_outputs(tmp_path):
    path = tmp_path / "t.v"
    path.write_text(HAND)
    mapped = netlist.read_mapped(path, "t")
    assert [(p.name, p.net, p.direction) for p in mapped.ports] == [
        ("a[0]", "a_0", "input"), ("a[1]", "a_1", "input"), ("y", "y", "output")]
    pins = {i.name: i.pins for i in mapped.instances}
    assert pins["_1_"] == {"A": "a_1", "B": "VPWR", "Y": "u1_n"}
    assert pins["_2_"] == {"A": "u1_n", "B": "a_0", "C": "VPWR", "Y": "y"}
    assert pins["_4_"] == {"A": "y", "Y": "open_4_y"}
    text = netlist.spice_subckt(mapped, power=("vdd", "vss", "vnw", "vpw"))
    assert text.splitlines()[0] == ".subckt t a_0 a_1 y vdd vss vnw vpw"
    assert "X_1_ a_1 vdd vss vpw vnw vdd u1_n sky130_fd_sc_hd__nand2_1" in text


INVERTER = "  sky130_fd_sc_hd__inv_8 _1_ (\n    .A(a),\n    .Y(y)\n  );\n"


@pytest.mark.parametrize("body, message", [
    ("  assign y = a & b;\n", r"t\.v:6: assign holds the logic operator '&'"),
    (INVERTER.replace("inv_8", "inv_99"), r"t\.v:6: unknown cell type sky130_fd_sc_hd__inv_99"),
    ("  \\$_NOT_  _1_ (\n    .A(a),\n    .Y(y)\n  );\n", r"t\.v:6: unknown cell type \$_NOT_"),
    (INVERTER.replace(".Y(", ".Z("), r"t\.v:8: sky130_fd_sc_hd__inv_8 _1_ has pin 'Z'"),
    (INVERTER.replace("inv_8", "nand2_1"), r"t\.v:6: .* leaves input B unconnected"),
    (INVERTER.replace(".A(a)", ".A(n)"), r"t\.v:6: .* input A is on net n, which nothing drives"),
])
def test_garbled_netlist_fails(tmp_path, body, message):
    path = tmp_path / "t.v"
    path.write_text(f"module t(a, b, y);\n  input a;\n  input b;\n  output y;\n  wire n;\n{body}endmodule\n")
    with pytest.raises(netlist.NetlistError, match=message):
        netlist.read_mapped(path, "t")


def test_missing_netlist_or_module_fails(tmp_path):
    with pytest.raises(netlist.NetlistError, match="no mapped netlist"):
        netlist.read_mapped(tmp_path / "absent.v", "t")
    path = tmp_path / "t.v"
    path.write_text(f"module t(a, y);\n  input a;\n  output y;\n{INVERTER}endmodule\n")
    with pytest.raises(netlist.NetlistError, match="no module ks8"):
        netlist.read_mapped(path, "ks8")
