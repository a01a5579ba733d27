import json
import subprocess
from pathlib import Path

import pytest

from ridgebias import coverage, kit, paths, synth
from ridgebias.netlist import read_mapped

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
LIBRARY = CASES / "synth_small.lib"
NETLIST = CASES / "paths" / "chain.v"
JSON = NETLIST.with_suffix(".json")
SLEW = 0.05e-9
LOAD = 5e-15
# every input pin of synth_small.lib
PIN = 0.002e-12


def approx(value):
    return pytest.approx(value, rel=1e-9)


def run(tmp_path, netlist=NETLIST):
    return paths.worst_path(LIBRARY, netlist, "chain", SLEW, LOAD, tmp_path)


def test_the_chain_by_hand(tmp_path):
    start, end, stages = run(tmp_path)
    assert (start, end) == ("a", "y")
    assert stages == [
        paths.Stage("g1", "inv_8", "A", "Y", "rise", "fall", (), "", approx(2 * PIN), approx(PIN)),
        paths.Stage("g2", "nand2_1", "B", "Y", "fall", "rise", (("A", 1),), "", approx(PIN + LOAD), approx(PIN)),
        paths.Stage("g3", "xor2_1", "A", "X", "rise", "rise", (("B", 0),), "!B", approx(LOAD), 0.0),
    ]


def test_a_falling_start_is_turned_to_rise(tmp_path):
    run(tmp_path)
    text = (tmp_path / "worst_path.json").read_text()
    edges = paths.edges((tmp_path / "worst_path.log").read_text())
    falling = {pin: paths.FLIP[edge] for pin, edge in edges.items()}
    assert paths.parse_report(text, falling) == paths.parse_report(text, edges)


def test_the_json_case_is_what_yosys_writes(tmp_path):
    written = tmp_path / "chain.json"
    command = ("read_liberty -lib ../synth_small.lib; read_verilog chain.v; hierarchy -top chain; select chain; "
               f"write_json -selected {written}")
    done = subprocess.run(["yosys", "-q", "-p", command], cwd=NETLIST.parent, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    assert json.loads(written.read_text())["modules"] == json.loads(JSON.read_text())["modules"]


def test_the_instances_that_opensta_reports_are_in_the_json(tmp_path):
    synth.map_design(LIBRARY, ROOT / "rtl" / "ks8.v", "ks8", tmp_path, keep=False)
    _, _, stages = paths.worst_path(LIBRARY, tmp_path / "ks8_mapped.v", "ks8", SLEW, LOAD, tmp_path / "sta")
    cells = json.loads((tmp_path / "ks8_mapped.json").read_text())["modules"]["ks8"]["cells"]
    assert len(stages) > 5 and all(stage.instance in cells for stage in stages)


def test_a_cell_the_library_lacks_fails(tmp_path):
    netlist = tmp_path / "chain.v"
    netlist.write_text(NETLIST.read_text().replace("buf_2", "buf_4"))
    netlist.with_suffix(".json").write_text(JSON.read_text().replace("buf_2", "buf_4"))
    with pytest.raises(paths.PathError, match="buf_4"):
        run(tmp_path, netlist)


def test_a_missing_netlist_or_sta_fails(tmp_path, monkeypatch):
    with pytest.raises(paths.PathError, match="no mapped netlist .*none.v"):
        run(tmp_path, tmp_path / "none.v")
    lone = tmp_path / "lone.v"
    lone.write_text(NETLIST.read_text())
    with pytest.raises(paths.PathError, match="no mapped netlist .*lone.json"):
        run(tmp_path, lone)
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(paths.PathError, match="not on PATH"):
        run(tmp_path)


@pytest.mark.parametrize("damage", [lambda t: t[: len(t) // 2], lambda t: t.replace('"source_path"', '"path"'),
                                    lambda t: t.replace('"g2/B"', '"g2/A"')])
def test_a_garbled_report_fails(tmp_path, damage):
    run(tmp_path)
    text = (tmp_path / "worst_path.json").read_text()
    edges = paths.edges((tmp_path / "worst_path.log").read_text())
    with pytest.raises(paths.PathError):
        paths.parse_report(damage(text), edges)


def test_an_unexpected_sta_line_fails():
    with pytest.raises(paths.PathError, match="unexpected line"):
        paths.edges("edge a ^\nreport follows\n")


def test_edges_that_no_side_state_gives_fail():
    library = coverage.read(LIBRARY.read_text())
    hops = [("g2", "sky130_fd_sc_hd__nand2_1", "B", "Y", "fall", "fall")]
    with pytest.raises(paths.PathError, match="no side state"):
        paths.stages(hops, library, read_mapped(JSON, "chain"), kit.header(LIBRARY), LOAD)
