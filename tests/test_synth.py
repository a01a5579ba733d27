import json
import os
import re
import stat
from pathlib import Path

import pytest

from ridgebias import synth

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
LIBRARY = CASES / "synth_small.lib"
DESIGN = ROOT / "rtl" / "cmp4.v"
ADDER = ROOT / "rtl" / "ks8.v"
KEPT = CASES / "synth_keep.v"
KEEP = r"\(\* *keep(_hierarchy)? *\*\)\s*"
KEEP_HIERARCHY = r"\(\* *keep_hierarchy *\*\)\s*"
KINDS = {"inv_8", "nand2_1", "buf_2", "xor2_1", "nand3_4"}


def only_cells(tmp_path, keep):
    """Copy of the test library that keeps the named cells."""
    text = LIBRARY.read_text()
    starts = [m.start() for m in re.finditer(r'^    cell \(', text, re.MULTILINE)]
    head, tail = text[:starts[0]], text[text.rindex("}"):]
    blocks = [text[a:b] for a, b in zip(starts, starts[1:] + [text.rindex("}")])]
    chosen = [b for b in blocks if re.search(r'cell \("sky130_fd_sc_hd__(\w+)"\)', b).group(1) in keep]
    path = tmp_path / f"{'_'.join(sorted(keep))}.lib"
    path.write_text(head + "".join(chosen) + tail)
    return path


def test_cmp4_maps_onto_library_cells(tmp_path):
    counts = synth.map_design(LIBRARY, DESIGN, "cmp4", tmp_path)
    names = set(synth.library_cells(LIBRARY))
    assert {n.split("__")[1] for n in names} == KINDS
    assert counts and set(counts) <= names
    assert all(count > 0 for count in counts.values())
    cells = json.loads((tmp_path / "cmp4_mapped.json").read_text())["modules"]["cmp4"]["cells"]
    assert len(cells) == sum(counts.values()) and all(re.fullmatch(r"_\d+_", name) for name in cells)
    assert (tmp_path / "cmp4_mapped.v").is_file()
    assert {"sky130_fd_sc_hd__xor2_1", "sky130_fd_sc_hd__nand2_1"} <= set(counts)


def test_only_the_cells_given_are_mapped(tmp_path):
    given = ["sky130_fd_sc_hd__inv_8", "sky130_fd_sc_hd__nand2_1", "sky130_fd_sc_hd__buf_2"]
    counts = synth.map_design(LIBRARY, DESIGN, "cmp4", tmp_path, only=given)
    assert counts and set(counts) <= set(given)
    assert "-dont_use sky130_fd_sc_hd__xor2_1" in (tmp_path / "map.ys").read_text()


def test_a_cell_given_that_the_library_lacks_fails(tmp_path):
    with pytest.raises(synth.SynthError, match="lacks sky130_fd_sc_hd__fa_1"):
        synth.map_design(LIBRARY, DESIGN, "cmp4", tmp_path, only=["sky130_fd_sc_hd__inv_8", "sky130_fd_sc_hd__fa_1"])


def test_smallest_mapping_library_maps(tmp_path):
    lib = only_cells(tmp_path, {"inv_8", "nand2_1", "buf_2"})
    counts = synth.map_design(lib, DESIGN, "cmp4", tmp_path / "run")
    assert set(counts) <= set(synth.library_cells(lib))


@pytest.mark.parametrize("dropped", ["inv_8", "nand2_1", "buf_2"])
def test_library_short_of_abc_minimum_fails(tmp_path, dropped):
    lib = only_cells(tmp_path, KINDS - {dropped})
    with pytest.raises(synth.SynthError, match="ABC"):
        synth.map_design(lib, DESIGN, "cmp4", tmp_path / "run")


def test_one_cell_library_fails(tmp_path):
    lib = only_cells(tmp_path, {"inv_8"})
    assert synth.library_cells(lib) == ["sky130_fd_sc_hd__inv_8"]
    with pytest.raises(synth.SynthError, match=r"exited 1.*yosys\.log"):
        synth.map_design(lib, DESIGN, "cmp4", tmp_path / "run")


def test_garbled_library_fails(tmp_path):
    lib = tmp_path / "garbled.lib"
    lib.write_text(LIBRARY.read_text()[:6000])
    with pytest.raises(synth.SynthError, match="yosys exited"):
        synth.map_design(lib, DESIGN, "cmp4", tmp_path / "run")


def test_library_without_cells_fails_before_yosys(tmp_path):
    lib = tmp_path / "empty.lib"
    text = LIBRARY.read_text()
    lib.write_text(text[:text.index("    cell (")] + "}\n")
    with pytest.raises(synth.SynthError, match="no cell groups"):
        synth.map_design(lib, DESIGN, "cmp4", tmp_path / "run")
    assert not (tmp_path / "run").exists()


def test_missing_inputs_fail(tmp_path):
    with pytest.raises(synth.SynthError, match="no Liberty file"):
        synth.map_design(tmp_path / "absent.lib", DESIGN, "cmp4", tmp_path / "run")
    with pytest.raises(synth.SynthError, match="no Verilog file"):
        synth.map_design(LIBRARY, tmp_path / "absent.v", "cmp4", tmp_path / "run")


def test_verilog_syntax_error_fails(tmp_path):
    bad = tmp_path / "bad.v"
    bad.write_text(DESIGN.read_text().replace("assign equal = (a == b);", "assign equal = (a == );"))
    with pytest.raises(synth.SynthError, match=r"syntax error.*yosys\.log"):
        synth.map_design(LIBRARY, bad, "cmp4", tmp_path / "run")


def test_flop_left_unmapped_fails(tmp_path):
    with pytest.raises(synth.SynthError, match=r"not in synth_small\.lib: \$_DFF_P_"):
        synth.map_design(LIBRARY, CASES / "synth_flop.v", "synth_flop", tmp_path)


def fake_yosys(tmp_path, monkeypatch, body):
    folder = tmp_path / "bin"
    folder.mkdir()
    tool = folder / "yosys"
    tool.write_text("#!/bin/sh\n" + body)
    tool.chmod(tool.stat().st_mode | stat.S_IXUSR)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")


def test_error_line_with_zero_exit_fails(tmp_path, monkeypatch):
    fake_yosys(tmp_path, monkeypatch, 'echo "ERROR: Liberty parse stopped" > "$3"\nexit 0\n')
    with pytest.raises(synth.SynthError, match="reported ERROR: Liberty parse stopped"):
        synth.map_design(LIBRARY, DESIGN, "cmp4", tmp_path / "run")


STAT = '{"design": {"num_cells_by_type": {"sky130_fd_sc_hd__inv_8": 1}}}'
VERILOG = ("module cmp4(a, y);\n  input a;\n  output y;\n  sky130_fd_sc_hd__inv_8 _1_ (\n    .A(a),\n    .Y(y)\n  );\n"
           "endmodule\n")


def mapped_json(*kinds):
    cells = {f"_{number}_": {"hide_name": 0, "type": kind, "parameters": {}, "attributes": {},
                             "connections": {"A": [2], "Y": [3]}} for number, kind in enumerate(kinds, 1)}
    return json.dumps({"modules": {"cmp4": {"ports": {}, "cells": cells, "netnames": {}}}})


INVERTER = mapped_json("sky130_fd_sc_hd__inv_8")


@pytest.mark.parametrize("stat_text, verilog_text, json_text, message", [
    (None, VERILOG, INVERTER, "wrote no statistics"),
    ('{"design": {"num_cells', VERILOG, INVERTER, "unreadable statistics"),
    ('{"modules": {}}', VERILOG, INVERTER, "unreadable statistics"),
    (STAT, None, INVERTER, "wrote no netlist"),
    (STAT, VERILOG, None, "wrote no JSON netlist"),
    (STAT, VERILOG, INVERTER[:40], "unreadable JSON netlist"),
    (STAT, VERILOG, INVERTER.replace('"cells"', '"cell"'), "unreadable JSON netlist .*KeyError 'cells'"),
    (STAT, VERILOG, INVERTER.replace('"modules": {"cmp4"', '"modules": {"ks8"'), "unreadable JSON netlist"),
    (STAT, VERILOG, INVERTER.replace('"sky130_fd_sc_hd__inv_8"', "8"), "a cell type is not a string"),
    (STAT, VERILOG, mapped_json("$_AND_"), r"cmp4_mapped\.json holds cells not in synth_small\.lib: \$_AND_"),
    (STAT, VERILOG, mapped_json("sky130_fd_sc_hd__inv_8", "sky130_fd_sc_hd__inv_8"), "differ from the statistics"),
])
def test_stat_and_netlist_checks(tmp_path, monkeypatch, stat_text, verilog_text, json_text, message):
    body = ""
    for name, text in (("stat.json", stat_text), ("cmp4_mapped.v", verilog_text), ("cmp4_mapped.json", json_text)):
        if text is not None:
            body += f"cat > {name} <<'END'\n{text}\nEND\n"
    fake_yosys(tmp_path, monkeypatch, body + "exit 0\n")
    with pytest.raises(synth.SynthError, match=message):
        synth.map_design(LIBRARY, DESIGN, "cmp4", tmp_path / "run")


def test_a_foreign_cell_among_the_cells_given_fails(tmp_path, monkeypatch):
    fake_yosys(tmp_path, monkeypatch, f"cat > stat.json <<'END'\n{STAT}\nEND\n"
                                      f"cat > cmp4_mapped.v <<'END'\n{VERILOG}END\n"
                                      f"cat > cmp4_mapped.json <<'END'\n{mapped_json('sky130_fd_sc_hd__buf_2')}\n"
                                      "END\nexit 0\n")
    with pytest.raises(synth.SynthError, match=r"json holds cells not among the cells given from synth_small\.lib: "
                                               r"sky130_fd_sc_hd__buf_2"):
        synth.map_design(LIBRARY, DESIGN, "cmp4", tmp_path / "run",
                         only=["sky130_fd_sc_hd__inv_8", "sky130_fd_sc_hd__nand2_1"])


def test_fake_yosys_files_pass_when_consistent(tmp_path, monkeypatch):
    fake_yosys(tmp_path, monkeypatch, f"cat > stat.json <<'END'\n{STAT}\nEND\n"
                                      f"cat > cmp4_mapped.v <<'END'\n{VERILOG}END\n"
                                      f"cat > cmp4_mapped.json <<'END'\n{INVERTER}\nEND\nexit 0\n")
    assert synth.map_design(LIBRARY, DESIGN, "cmp4", tmp_path / "run") == {"sky130_fd_sc_hd__inv_8": 1}


def test_design_without_cells_fails(tmp_path):
    wire = tmp_path / "wire.v"
    wire.write_text("module wire_only (input wire a, output wire y);\n    assign y = a;\nendmodule\n")
    with pytest.raises(synth.SynthError, match="holds no cells"):
        synth.map_design(LIBRARY, wire, "wire_only", tmp_path / "run")


def test_dfflibmap_only_with_library_flops(tmp_path):
    plain = synth.script(LIBRARY, DESIGN, "cmp4", tmp_path / "n.v", tmp_path / "s.json")
    assert "dfflibmap -liberty" not in plain and "abc -liberty" in plain
    flop = tmp_path / "flop.lib"
    flop.write_text(LIBRARY.read_text().replace('        area : ', '        ff ("IQ", "IQN") {\n'
                                                '            next_state : "A";\n            clocked_on : "A";\n'
                                                '        }\n        area : ', 1))
    assert synth.has_sequential(flop) and not synth.has_sequential(LIBRARY)
    assert "dfflibmap -liberty" in synth.script(flop, DESIGN, "cmp4", tmp_path / "n.v", tmp_path / "s.json")


def test_missing_yosys_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(synth.SynthError, match="not on PATH"):
        synth.map_design(LIBRARY, DESIGN, "cmp4", tmp_path / "run")


def test_both_netlists_take_the_enumerated_names(tmp_path):
    lines = synth.script(LIBRARY, DESIGN, "cmp4", tmp_path / "n.v", tmp_path / "s.json").splitlines()
    rename = lines.index("rename -enumerate")
    json_line = lines.index(f'write_json "{tmp_path / "n.json"}"')
    verilog_line = lines.index(f'write_verilog -noattr "{tmp_path / "n.v"}"')
    assert lines[rename - 1] == "opt_clean" and rename < json_line and rename < verilog_line
    assert not any(line.startswith("attrmap") for line in lines)


def test_keep_false_drops_keep_as_the_design_is_read(tmp_path):
    lines = synth.script(LIBRARY, DESIGN, "cmp4", tmp_path / "n.v", tmp_path / "s.json", keep=False).splitlines()
    assert lines[0].startswith("read_verilog ")
    assert lines[1:3] == ["attrmap -remove keep -remove keep_hierarchy", "attrmap -modattr -remove keep_hierarchy"]
    assert lines[3].startswith("synth -top cmp4")


def without(tmp_path, source, pattern):
    path = tmp_path / source.name
    path.write_text(re.sub(pattern, "", source.read_text()))
    return path


def test_keep_false_maps_as_without_the_keep_attributes(tmp_path):
    plain = without(tmp_path, KEPT, KEEP)
    free = synth.map_design(LIBRARY, plain, "synth_keep", tmp_path / "plain")
    assert synth.map_design(LIBRARY, KEPT, "synth_keep", tmp_path / "free", keep=False) == free


def test_kept_wires_and_submodules_hold_through_the_mapping(tmp_path):
    held = synth.map_design(LIBRARY, KEPT, "synth_keep", tmp_path / "held")
    cells = json.loads((tmp_path / "held" / "synth_keep_mapped.json").read_text())["modules"]["synth_keep"]["cells"]
    assert {cell["type"] for cell in cells.values()} <= set(synth.library_cells(LIBRARY))
    free = synth.map_design(LIBRARY, KEPT, "synth_keep", tmp_path / "free", keep=False)
    assert sum(held.values()) >= sum(free.values())
    wires = synth.map_design(LIBRARY, without(tmp_path, KEPT, KEEP_HIERARCHY), "synth_keep", tmp_path / "wires")
    assert sum(wires.values()) > sum(free.values())
    nets = json.loads((tmp_path / "wires" / "synth_keep_mapped.json").read_text())["modules"]["synth_keep"]["netnames"]
    assert "both" in nets


def test_keep_false_maps_the_adder_as_without_its_keep_attributes(tmp_path):
    plain = synth.map_design(LIBRARY, without(tmp_path, ADDER, KEEP), "ks8", tmp_path / "plain")
    assert synth.map_design(LIBRARY, ADDER, "ks8", tmp_path / "free", keep=False) == plain


def test_map_all_names_each_failing_library(tmp_path):
    one = only_cells(tmp_path, {"inv_8"})
    with pytest.raises(synth.SynthError, match=r"(?s)1 of 2 libraries.*inv_8\.lib: yosys exited"):
        synth.map_all([LIBRARY, one], DESIGN, "cmp4", tmp_path / "all")
    results = synth.map_all([LIBRARY], DESIGN, "cmp4", tmp_path / "good")
    assert list(results) == [str(LIBRARY)] and results[str(LIBRARY)]
    with pytest.raises(synth.SynthError, match="no Liberty files"):
        synth.map_all([], DESIGN, "cmp4", tmp_path / "none")
    twin = tmp_path / "twin"
    twin.mkdir()
    (twin / LIBRARY.name).write_text(LIBRARY.read_text())
    with pytest.raises(synth.SynthError, match="share a name: synth_small"):
        synth.map_all([LIBRARY, twin / LIBRARY.name], DESIGN, "cmp4", tmp_path / "twins")
