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
    written, logic = synth.netlist_counts(tmp_path / "cmp4_mapped.v")
    assert written == counts and logic == 0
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
INVERTER = "module cmp4(a, y);\n  input a;\n  output y;\n  sky130_fd_sc_hd__inv_8 _1_ (\n    .A(a),\n    .Y(y)\n  );\n"


@pytest.mark.parametrize("stat_text, netlist_text, message", [
    (None, INVERTER + "endmodule\n", "wrote no statistics"),
    ('{"design": {"num_cells', INVERTER + "endmodule\n", "unreadable statistics"),
    ('{"modules": {}}', INVERTER + "endmodule\n", "unreadable statistics"),
    (STAT, None, "wrote no netlist"),
    (STAT, INVERTER + "  assign z = ~a;\nendmodule\n", "1 assign statements with logic operators"),
    (STAT, INVERTER + "  sky130_fd_sc_hd__inv_8 _2_ (\n    .A(y),\n    .Y(z)\n  );\nendmodule\n",
     "differ from the statistics"),
])
def test_stat_and_netlist_checks(tmp_path, monkeypatch, stat_text, netlist_text, message):
    body = ""
    if stat_text is not None:
        body += f"cat > stat.json <<'END'\n{stat_text}\nEND\n"
    if netlist_text is not None:
        body += f"cat > cmp4_mapped.v <<'END'\n{netlist_text}END\n"
    fake_yosys(tmp_path, monkeypatch, body + "exit 0\n")
    with pytest.raises(synth.SynthError, match=message):
        synth.map_design(LIBRARY, DESIGN, "cmp4", tmp_path / "run")


def test_fake_yosys_files_pass_when_consistent(tmp_path, monkeypatch):
    fake_yosys(tmp_path, monkeypatch, f"cat > stat.json <<'END'\n{STAT}\nEND\n"
                                      f"cat > cmp4_mapped.v <<'END'\n{INVERTER}endmodule\nEND\nexit 0\n")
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


def test_netlist_counts_find_leftover_logic(tmp_path):
    netlist = tmp_path / "n.v"
    netlist.write_text("module t(a, b, y, z);\n  input a;\n  input b;\n  output y;\n  output z;\n"
                       "  sky130_fd_sc_hd__inv_8 _1_ (\n    .A(a),\n    .Y(y)\n  );\n"
                       "  assign z = a & b;\n  assign \\w-1  = a;\nendmodule\n")
    assert synth.netlist_counts(netlist) == ({"sky130_fd_sc_hd__inv_8": 1}, 1)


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
