import re
import shutil
import subprocess

import numpy as np
import pytest

from ridgebias import cells, corners, kit, liberty
from ridgebias.cells import Arc, ArcState, CellResult, Table

CORNER = corners.parse("tt_n15C_0v45_fbb", vpb=0.1, vnb=0.3)
INV_SLEWS = np.array([2e-11, 3e-10])
INV_LOADS = np.array([1e-15, 4e-15, 1.6e-14])
XOR_SLEWS = np.array([2e-11, 1e-10, 3e-10])
XOR_LOADS = np.array([1e-15, 5e-15])


def states(cell, inputs, outputs, leakage):
    vectors = list(leakage)
    return cells.States(cell, CORNER, inputs, outputs, {v: {o: 0.0 for o in outputs} for v in vectors}, leakage,
                        vpwr=dict(leakage), well={v: (0.0, 0.0) for v in vectors},
                        drive={v: {o: 1e-6 for o in outputs} for v in vectors})


def filled(slews, loads, base):
    """Table whose entries all differ, each quantity on its own scale."""
    table = Table(slews.copy(), loads.copy())
    grid = base + np.arange(len(slews) * len(loads)).reshape(len(slews), len(loads))
    scales = {"delay_rise": 1e-11, "delay_fall": 1.3e-11, "slew_rise": 0.5e-11, "slew_fall": 0.6e-11,
              "energy_rise": 1e-15, "energy_fall": -0.7e-15}
    table.values = {q: grid * scale for q, scale in scales.items()}
    return table


def inverter():
    table = filled(INV_SLEWS, INV_LOADS, 11.0)
    table.values["delay_rise"][0, 0] = 1.234e-10
    state = ArcState("A", "Y", "negative_unate", {})
    return CellResult("inv_8", CORNER, ["A"], ["Y"], {"Y": "(!A)"},
                      states("inv_8", ["A"], ["Y"], {(0,): 1e-12, (1,): 3e-12}),
                      [Arc("A", "Y", "negative_unate", [state], conditional=False)], {state.label: table}, {},
                      {"A": {"rise": 2e-15, "fall": 3e-15}}, {}, INV_SLEWS, INV_LOADS)


def xor():
    arcs = cells.arcs_of(["A", "B"], ["X"], {(a, b): (a ^ b,) for a in (0, 1) for b in (0, 1)})
    tables = {s.label: filled(XOR_SLEWS, XOR_LOADS, 20.0 + 7 * n)
              for n, s in enumerate(s for a in arcs for s in a.states)}
    defaults = {(a.pin, a.output): cells.default_table([tables[s.label] for s in a.states]) for a in arcs}
    leakage = {(0, 0): 1e-12, (0, 1): 2e-12, (1, 0): 3e-12, (1, 1): 4e-12}
    return CellResult("xor2_1", CORNER, ["A", "B"], ["X"], {"X": "(!A&B) | (A&!B)"},
                      states("xor2_1", ["A", "B"], ["X"], leakage), arcs, tables, defaults,
                      {"A": {"rise": 4e-15, "fall": 5e-15}, "B": {"rise": 6e-15, "fall": 7e-15}}, {},
                      XOR_SLEWS, XOR_LOADS)


def a21oi():
    """a21oi_2, whose B1 to Y arc is unate with three side states."""
    inputs = ["A1", "A2", "B1"]
    truth = {(a1, a2, b1): (int(not ((a1 and a2) or b1)),) for a1 in (0, 1) for a2 in (0, 1) for b1 in (0, 1)}
    arcs = cells.arcs_of(inputs, ["Y"], truth)
    tables = {s.label: filled(XOR_SLEWS, XOR_LOADS, 11.0 + 2 * n)
              for n, s in enumerate(s for a in arcs for s in a.states)}
    # the first state of B1 is the slowest at one point of each edge, the last elsewhere
    first = next(a for a in arcs if a.pin == "B1").states[0].label
    for quantity in ("delay_rise", "delay_fall"):
        tables[first].values[quantity][0, 0] *= 10
    defaults = {(a.pin, a.output): cells.default_table([tables[s.label] for s in a.states])
                for a in arcs if len(a.states) > 1}
    leakage = {v: 1e-12 * (1 + n) for n, v in enumerate(truth)}
    return CellResult("a21oi_2", CORNER, inputs, ["Y"], {"Y": "(!A1&!B1) | (!A2&!B1)"},
                      states("a21oi_2", inputs, ["Y"], leakage), arcs, tables, defaults,
                      {p: {"rise": 2e-15, "fall": 3e-15} for p in inputs}, {}, XOR_SLEWS, XOR_LOADS)


@pytest.fixture(scope="module")
def header():
    return kit.header()


@pytest.fixture(scope="module")
def text(header):
    return liberty.Writer(CORNER, header, "ridge-bias test").text([inverter(), xor()])


def block(text, opening):
    """The group that opens with the given line, up to its matching brace."""
    start = text.index(opening)
    depth = 0
    for index in range(text.index("{", start), len(text)):
        depth += {"{": 1, "}": -1}.get(text[index], 0)
        if depth == 0:
            return text[start:index + 1]
    raise AssertionError(f"{opening} is not closed")


def groups(text, opening):
    found, start = [], 0
    while (start := text.find(opening, start)) >= 0:
        found.append(block(text[start:], opening))
        start += 1
    return found


def attribute(text, name):
    match = re.search(rf"^\s*{name}\s*:\s*\"?([^\";]*)\"?\s*;", text, re.MULTILINE)
    assert match, name
    return match.group(1)


def floats(text):
    return [float(v) for v in text.split(",")]


def table_of(text, group):
    match = re.search(rf'{group} \("(\w+)"\) \{{\s*index_1 \("([^"]*)"\);\s*index_2 \("([^"]*)"\);'
                      r'\s*values \((.*?)\);', text, re.DOTALL)
    assert match, group
    rows = [floats(r) for r in re.findall(r'"([^"]*)"', match.group(4))]
    return match.group(1), floats(match.group(2)), floats(match.group(3)), np.array(rows)


def test_library_units_follow_the_header(text, header):
    assert header.time == pytest.approx(1e-9, rel=1e-6, abs=0) and header.capacitance == pytest.approx(1e-12, rel=1e-6, abs=0)
    assert attribute(text, "time_unit") == "1ns"
    assert attribute(text, "leakage_power_unit") == "1nW"
    assert re.search(r'capacitive_load_unit \(1(\.0*)?, "pf"\);', text)


def test_operating_point(text):
    assert float(attribute(text, "nom_voltage")) == 0.45
    assert float(attribute(text, "nom_temperature")) == -15
    conditions = block(text, 'operating_conditions ("tt_n15C_0v45_fbb")')
    assert float(attribute(conditions, "voltage")) == 0.45
    assert float(attribute(conditions, "temperature")) == -15
    assert attribute(text, "default_operating_conditions") == "tt_n15C_0v45_fbb"
    assert 'library ("ridge_hd__tt_n15C_0v45_fbb")' in text
    found = dict(re.findall(r'voltage_map \("(\w+)", ([-0-9.e]+)\);', text))
    assert {k: float(v) for k, v in found.items()} == {"VPWR": 0.45, "VGND": 0.0, "VPB": 0.1, "VNB": 0.3}


def test_inverter_tables(text):
    cell = block(text, 'cell ("sky130_fd_sc_hd__inv_8")')
    table = inverter().tables["A_Y"]
    assert cell.count("timing ()") == 1
    timing = block(cell, "timing ()")
    assert attribute(timing, "timing_sense") == "negative_unate" and "when" not in timing
    assert re.search(r'values \("0\.1234, ', block(timing, "cell_rise"))
    for group, quantity, unit in (("cell_rise", "delay_rise", 1e-9), ("cell_fall", "delay_fall", 1e-9),
                                  ("rise_transition", "slew_rise", 1e-9), ("fall_transition", "slew_fall", 1e-9),
                                  ("rise_power", "energy_rise", 1e-12), ("fall_power", "energy_fall", 1e-12)):
        template, index_1, index_2, values = table_of(cell, group)
        assert template == ("delay_2x3" if quantity.startswith(("delay", "slew")) else "energy_2x3")
        assert index_1 == pytest.approx(INV_SLEWS / 1e-9, rel=1e-6)
        assert index_2 == pytest.approx(INV_LOADS / 1e-12, rel=1e-6)
        assert values.shape == (2, 3)
        assert np.allclose(values, table.values[quantity] / unit, rtol=1e-6, atol=0), group


def test_inverter_pins_and_leakage(text):
    cell = block(text, 'cell ("sky130_fd_sc_hd__inv_8")')
    assert float(attribute(cell, "area")) == pytest.approx(kit.cell_area("inv_8"), rel=1e-6, abs=0)
    pin = block(cell, 'pin ("A")')
    assert float(attribute(pin, "capacitance")) == pytest.approx(0.0025, rel=1e-6, abs=0)
    assert float(attribute(pin, "rise_capacitance")) == pytest.approx(0.002, rel=1e-6, abs=0)
    assert float(attribute(pin, "fall_capacitance")) == pytest.approx(0.003, rel=1e-6, abs=0)
    output = block(cell, 'pin ("Y")')
    assert float(attribute(output, "max_capacitance")) == pytest.approx(0.016, rel=1e-6, abs=0)
    assert attribute(output, "function") == "(!A)"
    assert float(attribute(cell, "cell_leakage_power")) == pytest.approx(0.002, rel=1e-6, abs=0)
    leakage = {attribute(g, "when"): float(attribute(g, "value")) for g in groups(cell, "leakage_power ()")}
    assert leakage == {"!A": pytest.approx(0.001, rel=1e-6, abs=0), "A": pytest.approx(0.003, rel=1e-6, abs=0)}
    power = dict(re.findall(r'pg_pin \("(\w+)"\) \{\s*pg_type : (\w+);', cell))
    assert power == {"VGND": "primary_ground", "VNB": "pwell", "VPB": "nwell", "VPWR": "primary_power"}


def test_conditional_arcs_write_when_and_sdf_cond(text):
    cell = block(text, 'cell ("sky130_fd_sc_hd__xor2_1")')
    result = xor()
    timings = [t for t in groups(cell, "timing ()") if attribute(t, "related_pin") == "A"]
    assert len(timings) == 3
    conditional = {attribute(t, "when"): t for t in timings if "when" in t}
    assert set(conditional) == {"!B", "B"}
    for when, timing in conditional.items():
        assert attribute(timing, "sdf_cond") == when
        label = "A_X_B0" if when == "!B" else "A_X_B1"
        sense = "positive_unate" if when == "!B" else "negative_unate"
        assert attribute(timing, "timing_sense") == sense
        _, _, _, values = table_of(timing, "cell_fall")
        assert np.allclose(values, result.tables[label].values["delay_fall"] / 1e-9, rtol=1e-6, atol=0)
    default = next(t for t in timings if "when" not in t)
    assert attribute(default, "timing_sense") == "non_unate" and "sdf_cond" not in default
    _, _, _, values = table_of(default, "cell_rise")
    assert np.allclose(values, result.defaults[("A", "X")].values["delay_rise"] / 1e-9, rtol=1e-6, atol=0)
    powers = [p for p in groups(cell, "internal_power ()") if attribute(p, "related_pin") == "A"]
    assert sorted(attribute(p, "when") for p in powers if "when" in p) == ["!B", "B"] and len(powers) == 3


def test_unate_arc_with_several_states_writes_its_pointwise_slowest_alone(header):
    result = a21oi()
    arc = next(a for a in result.arcs if a.pin == "B1")
    assert len(arc.states) == 3 and not arc.conditional
    slowest = result.defaults[("B1", "Y")]
    assert not any(np.array_equal(result.tables[s.label].values["delay_rise"], slowest.values["delay_rise"])
                   for s in arc.states)
    cell = block(liberty.Writer(CORNER, header, "ridge-bias test").text([result]), 'cell ("sky130_fd_sc_hd__a21oi_2")')
    timings = [t for t in groups(cell, "timing ()") if attribute(t, "related_pin") == "B1"]
    assert len(timings) == 1
    assert "when" not in timings[0] and attribute(timings[0], "timing_sense") == "negative_unate"
    for group, quantity in (("cell_rise", "delay_rise"), ("fall_transition", "slew_fall")):
        _, _, _, values = table_of(timings[0], group)
        assert np.allclose(values, slowest.values[quantity] / 1e-9, rtol=1e-6, atol=0)
    powers = [p for p in groups(cell, "internal_power ()") if attribute(p, "related_pin") == "B1"]
    assert len(powers) == 1 and "when" not in powers[0]


def test_templates_exist_for_each_shape(text):
    used = set(re.findall(r'(?:cell_rise|cell_fall|rise_transition|fall_transition|rise_power|fall_power) '
                          r'\("(\w+)"\)', text))
    assert used == {"delay_2x3", "energy_2x3", "delay_3x2", "energy_3x2"}
    for name in used:
        kind = "lu_table_template" if name.startswith("delay") else "power_lut_template"
        template = block(text, f'{kind} ("{name}")')
        rows, columns = (int(n) for n in name.split("_")[1].split("x"))
        assert len(floats(re.search(r'index_1 \("([^"]*)"\)', template).group(1))) == rows
        assert len(floats(re.search(r'index_2 \("([^"]*)"\)', template).group(1))) == columns


def test_opensta_reads_the_library(text, tmp_path):
    sta = shutil.which("sta")
    assert sta, "OpenSTA (sta) is not on PATH"
    library = tmp_path / "written.lib"
    library.write_text(text)
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {library}\n"
                      f"puts \"cells [llength [get_lib_cells {liberty.library_name(CORNER)}/*]]\"\n")
    run = subprocess.run([sta, "-no_init", "-exit", str(script)], capture_output=True, text=True)
    output = run.stdout + run.stderr
    assert run.returncode == 0, output
    assert "Warning" not in output and "Error" not in output, output
    assert "cells 2" in output, output


def slow_at_the_least_load(result, share):
    """The result with its output's rising transition at the least load and the last slew index raised to share
    times that index."""
    for table in result.tables.values():
        table.values["slew_rise"][-1, 0] = share * table.slews[-1]
    for table in result.defaults.values():
        table.values["slew_rise"][-1, 0] = share * table.slews[-1]
    return result


@pytest.mark.parametrize("order", [0, 1])
def test_a_cell_past_the_max_transition_at_its_least_load_is_left_out_of_the_range(header, order):
    slow = slow_at_the_least_load(xor(), 1.001)
    results = [inverter(), slow] if order == 0 else [slow, inverter()]
    writer = liberty.Writer(CORNER, header, "ridge-bias test")
    kept, dropped = writer.in_range(results)
    assert [r.cell for r in kept] == ["inv_8"] and list(dropped) == ["xor2_1"]
    assert re.search(r"X: slew_rise reaches 3\.003e-10 s at the least load, past the max_transition of 3e-10 s",
                     dropped["xor2_1"]), dropped
    with pytest.raises(liberty.LibertyError, match="past the max_transition"):
        liberty.Writer(CORNER, header, "ridge-bias test").text(results)


def test_a_cell_just_within_the_max_transition_at_its_least_load_stays(header):
    kept, dropped = liberty.Writer(CORNER, header, "t").in_range([inverter(), slow_at_the_least_load(xor(), 0.999)])
    assert [r.cell for r in kept] == ["inv_8", "xor2_1"] and dropped == {}


def test_no_cells_fails(header):
    with pytest.raises(liberty.LibertyError, match="no cell to write"):
        liberty.Writer(CORNER, header, "ridge-bias test").text([])


@pytest.mark.parametrize("garble, message", [
    (lambda values: values.T, "does not match its indices"),
    (lambda values: np.where(values == values.max(), np.nan, values), "non-finite"),
])
def test_garbled_table_fails(header, garble, message):
    result = inverter()
    table = result.tables["A_Y"]
    table.values["slew_fall"] = garble(table.values["slew_fall"])
    with pytest.raises(liberty.LibertyError, match=f"fall_transition table .*{message}"):
        liberty.Writer(CORNER, header, "ridge-bias test").text([result])


def test_header_names_the_netlist_simulated(header, tmp_path):
    assert "on cells from the kit's plain SPICE netlist" in liberty.Writer(CORNER, header, "t").text([inverter()])
    extracted = tmp_path / "cells.spice"
    extracted.write_text("* extracted\n")
    kit.simulate(extracted)
    assert "on cells from the project's Magic extraction" in liberty.Writer(CORNER, header, "t").text([inverter()])
