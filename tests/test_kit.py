import re

import pytest

from ridgebias import kit
from ridgebias.kit import KitError


@pytest.fixture(scope="module")
def shipped_header():
    chunk = []
    with open(kit.kit_liberty()) as handle:
        for line in handle:
            if line.strip().startswith("cell ("):
                break
            chunk.append(line)
    return "".join(chunk)


def garble(text, pattern, replacement):
    garbled, count = re.subn(pattern, replacement, text, flags=re.MULTILINE)
    assert count == 1, pattern
    return garbled


# shipped header

def test_header_of_the_shipped_hd_tt_liberty():
    header = kit.header()
    assert header.time == pytest.approx(1e-9, rel=1e-12)
    assert header.capacitance == pytest.approx(1e-12, rel=1e-12)
    assert header.voltage == 1.0
    assert header.input_threshold == {"rise": pytest.approx(0.5, rel=1e-6, abs=0), "fall": pytest.approx(0.5, rel=1e-6, abs=0)}
    assert header.output_threshold == {"rise": pytest.approx(0.5, rel=1e-6, abs=0), "fall": pytest.approx(0.5, rel=1e-6, abs=0)}
    assert header.slew_thresholds["rise"] == (pytest.approx(0.2, rel=1e-6, abs=0), pytest.approx(0.8, rel=1e-6, abs=0))
    assert header.slew_thresholds["fall"] == (pytest.approx(0.2, rel=1e-6, abs=0), pytest.approx(0.8, rel=1e-6, abs=0))
    assert header.slew_derate == pytest.approx(1.0, rel=1e-6, abs=0)
    assert header.max_transition == pytest.approx(1.5e-9, rel=1e-6, abs=0)


def test_parse_header_matches_header(shipped_header):
    parsed = kit.parse_header(shipped_header)
    assert parsed.values == kit.header().values


def test_header_of_a_missing_file(tmp_path):
    with pytest.raises(KitError, match="no shipped Liberty"):
        kit.header(tmp_path / "absent.lib")


# garbled headers

def test_header_without_time_unit(shipped_header):
    with pytest.raises(KitError, match="lacks time_unit"):
        kit.parse_header(garble(shipped_header, r"^\s*time_unit\s*:.*\n", ""))


def test_header_with_a_threshold_that_is_not_a_number(shipped_header):
    text = garble(shipped_header, r"(input_threshold_pct_rise\s*:\s*)[0-9.]+", r"\g<1>fifty")
    with pytest.raises(KitError, match="input_threshold_pct_rise is not a number"):
        kit.parse_header(text)


def test_header_without_capacitive_load_unit(shipped_header):
    with pytest.raises(KitError, match="lacks capacitive_load_unit"):
        kit.parse_header(garble(shipped_header, r"^\s*capacitive_load_unit\s*\(.*\n", ""))


def test_header_with_a_garbled_capacitive_scale(shipped_header):
    text = garble(shipped_header, r"capacitive_load_unit\s*\(\s*[0-9.]+", "capacitive_load_unit(1.0.0")
    with pytest.raises(KitError, match="scale"):
        kit.parse_header(text)


@pytest.mark.parametrize("unit", ['"10ps"', '"1 parsec"', '"1nV"'])
def test_header_with_a_time_unit_it_cannot_scale(shipped_header, unit):
    with pytest.raises(KitError, match="unit"):
        kit.parse_header(garble(shipped_header, r'(time_unit\s*:\s*)"1ns"', r"\g<1>" + unit))


def test_header_in_picoseconds(shipped_header):
    header = kit.parse_header(garble(shipped_header, r'(time_unit\s*:\s*)"1ns"', r'\g<1>"1ps"'))
    assert header.time == pytest.approx(1e-12, rel=1e-12)


@pytest.mark.parametrize("value, good", [("0.0", False), ("0.001", True), ("99.999", True), ("100.0", False)])
def test_header_threshold_just_past_each_limit(shipped_header, value, good):
    text = garble(shipped_header, r"(slew_lower_threshold_pct_rise\s*:\s*)[0-9.]+", r"\g<1>" + value)
    if good:
        assert kit.parse_header(text).slew_thresholds["rise"][0] == pytest.approx(float(value) / 100, rel=1e-6, abs=0)
    else:
        with pytest.raises(KitError, match="between 0 and 100"):
            kit.parse_header(text)


def test_header_with_a_derate_that_is_not_positive(shipped_header):
    text = garble(shipped_header, r"(slew_derate_from_library\s*:\s*)[0-9.]+", r"\g<1>0.0")
    with pytest.raises(KitError, match="not positive"):
        kit.parse_header(text)


# cell netlist and LEF

def test_pins_of_nand2_1():
    assert kit.subckt_pins("sky130_fd_sc_hd__nand2_1") == ("A", "B", "VGND", "VNB", "VPB", "VPWR", "Y")
    assert kit.signal_pins("nand2_1") == ["A", "B", "Y"]


def test_pins_of_xor2_1():
    assert kit.subckt_pins("xor2_1") == ("A", "B", "VGND", "VNB", "VPB", "VPWR", "X")
    assert kit.signal_pins("xor2_1") == ["A", "B", "X"]


def test_cell_that_does_not_exist():
    with pytest.raises(KitError, match="no .subckt sky130_fd_sc_hd__nand2_77"):
        kit.subckt_pins("nand2_77")
    with pytest.raises(KitError, match="no SIZE for sky130_fd_sc_hd__nand2_77"):
        kit.cell_area("nand2_77")


def test_cell_area_of_nand2_1():
    assert kit.cell_area("nand2_1") == pytest.approx(1.38 * 2.72, abs=1e-9)
    assert kit.cell_area("nand2_1") == pytest.approx(3.7536, abs=1e-9)


def test_netlist_without_power_pins(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".SUBCKT sky130_fd_sc_hd__made_1 A VGND VPWR Y\n.ENDS\n")
    assert kit.subckt_pins("made_1", netlist) == ("A", "VGND", "VPWR", "Y")


def test_lef_macro_without_size(tmp_path):
    lef = tmp_path / "cells.lef"
    lef.write_text("MACRO sky130_fd_sc_hd__made_1\n  CLASS CORE ;\nEND sky130_fd_sc_hd__made_1\n"
                   "MACRO sky130_fd_sc_hd__made_2\n  SIZE 0.46 BY 2.72 ;\nEND sky130_fd_sc_hd__made_2\n")
    with pytest.raises(KitError, match="no SIZE for sky130_fd_sc_hd__made_1"):
        kit.cell_area("made_1", lef)
    assert kit.cell_area("made_2", lef) == pytest.approx(1.2512, rel=1e-6, abs=0)


def test_full_name():
    assert kit.full_name("inv_1") == "sky130_fd_sc_hd__inv_1"
    assert kit.full_name("sky130_fd_sc_hd__inv_1") == "sky130_fd_sc_hd__inv_1"


# kit location

def test_made_up_kit_name(monkeypatch):
    monkeypatch.setenv("PDK", "nokit")
    with pytest.raises(KitError, match="no kit at \\$PDK_ROOT/nokit"):
        kit.kit_dir()
    with pytest.raises(KitError, match="nokit"):
        kit.model_lib()


def test_pdk_root_not_set(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT is not set"):
        kit.kit_dir()


def test_kit_files_exist():
    for path in (kit.model_lib(), kit.cell_netlist(), kit.kit_liberty(), kit.cell_lef()):
        assert path.is_file(), path.name


@pytest.mark.parametrize("cell, outputs", [("nand2_1", ("Y",)), ("xor2_1", ("X",)), ("buf_2", ("X",)),
                                           ("fa_1", ("COUT", "SUM")), ("mux2i_1", ("Y",))])
def test_output_pins_from_the_netlist(cell, outputs):
    assert kit.output_pins(cell) == outputs


def test_output_pins_of_a_missing_cell_fail():
    with pytest.raises(kit.KitError):
        kit.output_pins("nocell_1")


# the kit's own range of each cell

def test_limits_of_inv_8_and_xor2_1():
    inv = kit.limits("inv_8")
    assert inv.max_transition == {"A": pytest.approx(1.5e-9, rel=1e-9, abs=0)}
    assert inv.max_capacitance == {"Y": pytest.approx(1.035471e-12, rel=1e-9, abs=0)}
    xor = kit.limits("xor2_1")
    assert set(xor.max_transition) == {"A", "B"}
    assert xor.max_capacitance == {"X": pytest.approx(0.076914e-12, rel=1e-9, abs=0)}


def test_limits_of_a_cell_with_two_outputs():
    found = kit.limits("fa_1").max_capacitance
    assert found == {"COUT": pytest.approx(0.156565e-12, rel=1e-9, abs=0),
                     "SUM": pytest.approx(0.15565e-12, rel=1e-9, abs=0)}


def small_liberty(tmp_path, shipped_header, body):
    path = tmp_path / "small.lib"
    path.write_text(shipped_header + '    cell ("sky130_fd_sc_hd__inv_8") {\n' + body + "    }\n}\n")
    return path


GOOD_PINS = ('        pin ("A") {\n            direction : "input";\n            max_transition : 1.5;\n        }\n'
             '        pin ("Y") {\n            direction : "output";\n            max_capacitance : 0.25;\n'
             '            timing () {\n                related_pin : "A";\n            }\n        }\n')


def test_limits_of_a_small_liberty(tmp_path, shipped_header):
    found = kit.limits("inv_8", small_liberty(tmp_path, shipped_header, GOOD_PINS))
    assert found.max_transition == {"A": pytest.approx(1.5e-9, rel=1e-9, abs=0)}
    assert found.max_capacitance == {"Y": pytest.approx(0.25e-12, rel=1e-9, abs=0)}


@pytest.mark.parametrize("garble, message", [
    (lambda text: text.replace("            max_capacitance : 0.25;\n", ""), "states no max_capacitance"),
    (lambda text: text.replace("max_transition : 1.5", "max_transition : fast"), "not a number"),
    (lambda text: text.replace("max_capacitance : 0.25", "max_capacitance : 0"), "not positive"),
    (lambda text: text.replace('direction : "output"', 'direction : "sideways"'), "direction"),
])
def test_limits_of_a_garbled_liberty_fail(tmp_path, shipped_header, garble, message):
    with pytest.raises(KitError, match=message):
        kit.limits("inv_8", small_liberty(tmp_path, shipped_header, garble(GOOD_PINS)))


def test_limits_of_a_cell_the_liberty_lacks(tmp_path, shipped_header):
    with pytest.raises(KitError, match="no cell sky130_fd_sc_hd__nand2_1"):
        kit.limits("nand2_1", small_liberty(tmp_path, shipped_header, GOOD_PINS))


def test_pins_from_a_netlist_that_is_missing(tmp_path):
    with pytest.raises(KitError, match="no cell netlist at"):
        kit.subckt_pins("inv_8", tmp_path / "nokit.spice")


def test_a_thread_may_simulate_another_netlist_while_the_rest_keep_theirs(tmp_path):
    import threading

    chosen, plain = tmp_path / "extracted.spice", tmp_path / "plain.spice"
    chosen.write_text("* extracted\n")
    plain.write_text("* plain\n")
    before = kit.simulated_netlist()
    kit.simulate(chosen)
    inside, gate, seen = [], threading.Event(), []

    def other():
        with kit.simulating(plain):
            inside.append(kit.simulated_netlist())
            gate.wait()
        inside.append(kit.simulated_netlist())

    try:
        thread = threading.Thread(target=other)
        thread.start()
        seen.append(kit.simulated_netlist())
        gate.set()
        thread.join()
    finally:
        kit.simulate(before)
    assert inside == [plain.resolve(), chosen.resolve()]
    assert seen == [chosen.resolve()]


def test_a_missing_netlist_chosen_for_a_thread_fails(tmp_path):
    with kit.simulating(tmp_path / "nothere.spice"):
        with pytest.raises(kit.KitError, match="does not exist"):
            kit.simulated_netlist()
