import math
import re
from pathlib import Path

import numpy as np
import pytest

from ridgebias import corners, coverage, deck, extract, kit
from ridgebias.interp import bilinear
from ridgebias.run import Runner
from spice_log import levels, printed

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
SAMPLE = ROOT / "libs" / "ridge_hd__tt_025C_0v40_zbb.lib"
RESULT = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)(?:\s|$)", re.MULTILINE)
CELL = "inv_8"
CORNER = "tt_025C_0v40_zbb"
# the load of the independent run that once missed below the old grid
LOAD = 9.21e-15
GATE_SHARE = 0.05
GATE_S = 2e-12
TABLES = {"delay_fall": "cell_fall", "slew_fall": "fall_transition", "delay_rise": "cell_rise",
          "slew_rise": "rise_transition"}


def seconds(value):
    return f"{value:.6e}"


def arc_tables(library, cell, pin, related):
    found = [c for c in library.children("cell") if c.args == [kit.full_name(cell)]]
    assert len(found) == 1, f"{SAMPLE.name} holds no {cell}"
    output = [p for p in found[0].children("pin") if p.args == [pin]]
    timing = [t for t in output[0].children("timing") if t.attributes.get("related_pin") == related]
    assert len(timing) == 1, f"{cell} has {len(timing)} timing groups from {related}"
    tables = {}
    for quantity, group in TABLES.items():
        table = [g for g in timing[0].groups if g.kind == group]
        assert len(table) == 1
        index_1 = [float(v) for v in table[0].complex["index_1"][0][0].split(",")]
        index_2 = [float(v) for v in table[0].complex["index_2"][0][0].split(",")]
        values = [[float(v) for v in row.split(",")] for row in table[0].complex["values"][0]]
        tables[quantity] = (np.array(index_1), np.array(index_2), np.array(values))
    return tables


@pytest.fixture(scope="module")
def case(tmp_path_factory):
    header = kit.header()
    corner = corners.parse(CORNER)
    assert header.slew_thresholds["rise"] == (0.2, 0.8) and header.slew_derate == 1.0, \
        "the direct deck's ramp assumes 20% to 80% slews without derate"
    assert kit.signal_pins(CELL) == ["A", "Y"]
    library = coverage.read(SAMPLE.read_text())
    tables = arc_tables(library, CELL, "Y", "A")
    slews, loads, _ = tables["delay_fall"]
    for quantity, (other_slews, other_loads, _) in tables.items():
        assert np.array_equal(other_slews, slews) and np.array_equal(other_loads, loads), quantity

    # between the first two slew indices and between two load indices
    slew = math.sqrt(slews[0] * slews[1]) * header.time
    load_index = LOAD / header.capacitance
    assert slews[0] * header.time < slew < slews[1] * header.time
    assert not np.any(np.isclose(loads, load_index, rtol=1e-3, atol=0)) and loads[0] < load_index < loads[-1]
    library_values = {q: bilinear(s, l, v, slew / header.time, load_index) * header.time
                      for q, (s, l, v) in tables.items()}

    # windows from the library's own figures
    ramp = slew / 0.6
    longest = max(library_values.values())
    half = 10 * (ramp + longest)
    rise_start, fall_start = 0.1 * half, 1.1 * half
    stop = 2.2 * half
    step = min(ramp, min(library_values.values())) / 50
    vdd = corner.vdd
    pins = " ".join({"A": "a", "Y": "y"}.get(p, p.lower()) for p in kit.subckt_pins(CELL))

    # the sample was characterised from the project's extraction, so the direct run simulates the same netlist
    netlist = extract.run([CELL], tmp_path_factory.mktemp("extract"))
    text = deck.render((CASES / "below_grid_inv.sp").read_text(), cell=kit.full_name(CELL), corner=CORNER,
                       model_lib=kit.model_lib(), section=corner.section, cell_netlist=netlist,
                       temp=f"{corner.temp:g}", vdd=f"{vdd:g}", pins=pins, load=f"{LOAD:.6e}",
                       rise_start=seconds(rise_start), rise_end=seconds(rise_start + ramp),
                       fall_start=seconds(fall_start), fall_end=seconds(fall_start + ramp), step=seconds(step),
                       stop=seconds(stop), **levels(header, vdd))
    runner = Runner(tmp_path_factory.mktemp("build"), jobs=1, quiet=True)
    direct = deck.Deck("below grid", text, corner.temp, ("a", "y"))
    outcome = runner.run([direct], study="below grid")[direct.digest]
    spice = printed(outcome.log, list(TABLES) + ["level_after_rise", "level_after_fall"], RESULT)
    return dict(library=library_values, spice=spice, slew=slew, vdd=vdd)


def test_direct_run_settles_in_both_windows(case):
    assert case["spice"]["level_after_rise"] < 0.02 * case["vdd"]
    assert case["spice"]["level_after_fall"] > 0.98 * case["vdd"]


@pytest.mark.parametrize("quantity", list(TABLES))
def test_first_slew_interval_matches_a_direct_run(case, quantity):
    table, direct = case["library"][quantity], case["spice"][quantity]
    assert direct > 0
    bound = max(GATE_SHARE * abs(direct), GATE_S)
    assert abs(table - direct) <= bound, (quantity, case["slew"], table, direct, f"{100 * (table / direct - 1):.2f}%")
