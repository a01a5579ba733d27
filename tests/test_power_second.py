import re
from pathlib import Path

import pytest

from ridgebias import cells, corners, deck, kit, raw
from ridgebias.run import Runner
from spice_log import printed

CASES = Path(__file__).resolve().parent / "cases"
RESULT = re.compile(r"^\s*([\w()]+)\s*=\s*([-+0-9.eE]+)(?:\s|$)", re.MULTILINE)

CELL = "nand2_1"
PINS = ("A", "B", "VGND", "VNB", "VPB", "VPWR", "Y")
CORNER = "tt_025C_1v80_zbb"
SECTION = "tt"
TEMP = 25.0
VDD = 1.8
SUPPLIES = {"pwr": VDD, "gnd": 0.0, "pb": VDD, "nb": 0.0}
LEAKAGE_STATES = {(1, 1): "11", (1, 0): "10", (0, 1): "01"}

SLEW = 0.1e-9
SMALL_LOAD = 10e-15
LARGE_LOAD = 100e-15
LOAD_FLOOR = 1e-14

# a straight ramp crosses 20% to 80% of the swing in 0.6 of its length
RAMP = SLEW / 0.6
RISE_START = 0.5e-9
FALL_START = 6.5e-9
STOP = 13e-9
RISE_WINDOW = (0.25e-9, 6.25e-9)
FALL_WINDOW = (6.25e-9, STOP)
STEP = 1e-12

LEAKAGE_SHARE = 0.01
ENERGY_SHARE = 0.03
CAPACITANCE_SHARE = 0.02
LOAD_TERM_SHARE = 0.10


def seconds(value):
    return f"{value:.6e}"


def results(log, names):
    return printed(log, names, RESULT)


def close(value, reference, share):
    return abs(value - reference) <= share * abs(reference)


def leakage_deck():
    text = deck.render((CASES / "second_leakage.sp").read_text(), cell=kit.full_name(CELL), corner=CORNER,
                       model_lib=kit.model_lib(), section=SECTION, cell_netlist=kit.cell_netlist(),
                       temp=f"{TEMP:g}", vdd=f"{VDD:g}")
    return deck.Deck("second leakage", text, TEMP, ("y_11", "y_10", "y_01"))


def energy_deck():
    text = deck.render((CASES / "second_energy.sp").read_text(), cell=kit.full_name(CELL), corner=CORNER,
                       model_lib=kit.model_lib(), section=SECTION, cell_netlist=kit.cell_netlist(),
                       temp=f"{TEMP:g}", vdd=f"{VDD:g}", rise_start=seconds(RISE_START),
                       rise_end=seconds(RISE_START + RAMP), fall_start=seconds(FALL_START),
                       fall_end=seconds(FALL_START + RAMP), small_load=f"{SMALL_LOAD:.6e}",
                       large_load=f"{LARGE_LOAD:.6e}", step=seconds(STEP), stop=seconds(STOP),
                       rise_window_start=seconds(RISE_WINDOW[0]), rise_window_end=seconds(RISE_WINDOW[1]),
                       fall_window_start=seconds(FALL_WINDOW[0]), fall_window_end=seconds(FALL_WINDOW[1]))
    return deck.Deck("second energy", text, TEMP, ("y_small", "y_large"))


def leakage_names():
    return [f"i(v{supply}_{tag})" for tag in LEAKAGE_STATES.values() for supply in SUPPLIES]


def energy_names():
    names = [f"{kind}_in_{edge}_{size}" for kind in ("supply", "level") for edge in ("rise", "fall")
             for size in ("small", "large")]
    return names + [f"charge_in_{edge}_small" for edge in ("rise", "fall")]


@pytest.fixture(scope="module")
def simulated(tmp_path_factory):
    corner = corners.parse(CORNER)
    assert (corner.vdd, corner.temp, corner.section) == (VDD, TEMP, SECTION)
    assert (corner.vpb, corner.vnb) == (SUPPLIES["pb"], SUPPLIES["nb"])
    assert kit.subckt_pins(CELL) == PINS, "the second decks wire the pins in this order"
    header = kit.header()
    assert header.slew_thresholds["rise"] == (0.2, 0.8) and header.slew_derate == 1.0, \
        "the second deck's ramp assumes 20% to 80% slews without derate"

    runner = Runner(tmp_path_factory.mktemp("build"), jobs=3, quiet=True)
    states_deck, inputs, outputs = cells.states_deck(CELL, corner)
    second_leakage, second_energy = leakage_deck(), energy_deck()
    outcomes = runner.run([states_deck, second_leakage, second_energy], study="power second")
    states = cells.read_states(CELL, corner, raw.read(outcomes[states_deck.digest].raw), inputs, outputs)

    # project figures at both loads in one arc deck, with windows from the cell's own floor
    states.load_floor = LOAD_FLOOR
    study = cells.Study(runner, corner, corner, [CELL], header=header)
    study.states = {CELL: states}
    arcs = cells.arcs_of(states.inputs, states.outputs, states.logic())
    fastest, failures = cells.slew_floor(runner, corner, [(CELL, [s for a in arcs for s in a.states], states)], header)
    assert fastest and not failures, failures
    arc = next(a for a in arcs if (a.pin, a.output) == ("A", "Y"))
    state = next(s for s in arc.states if s.side == {"B": 1})
    assert state.sense == "negative_unate"
    (small,), (large,) = study._run_points([(CELL, [state], [(SLEW, SMALL_LOAD), (SLEW, LARGE_LOAD)], "probe")])[0]

    currents = results(outcomes[second_leakage.digest].log, leakage_names())
    leakage, vpwr = {}, {}
    for vector, tag in LEAKAGE_STATES.items():
        leakage[vector] = -sum(volts * currents[f"i(v{supply}_{tag})"] for supply, volts in SUPPLIES.items())
        vpwr[vector] = -VDD * currents[f"i(vpwr_{tag})"]
    return dict(states=states, small=small, large=large, leakage=leakage, vpwr=vpwr,
                energy=results(outcomes[second_energy.digest].log, energy_names()))


# leakage

@pytest.mark.parametrize("vector", list(LEAKAGE_STATES))
def test_leakage_matches_second_simulation(simulated, vector):
    project, second = simulated["states"].leakage[vector], simulated["leakage"][vector]
    assert second > 0
    assert close(project, second, LEAKAGE_SHARE), (vector, project, second)


def test_leakage_of_the_two_single_high_states_differ(simulated):
    one, other = simulated["leakage"][(1, 0)], simulated["leakage"][(0, 1)]
    assert abs(one - other) > LEAKAGE_SHARE * max(one, other), (one, other)


# internal energy and pin capacitance

def expected_energies(simulated, size, load):
    """Output-fall and output-rise energies from the second deck's integrals, less leakage and the load."""
    values = simulated["energy"]
    leak = 0.5 * (simulated["vpwr"][(0, 1)] + simulated["vpwr"][(1, 1)])
    fall = values[f"supply_in_rise_{size}"] - leak * (RISE_WINDOW[1] - RISE_WINDOW[0])
    rise = values[f"supply_in_fall_{size}"] - leak * (FALL_WINDOW[1] - FALL_WINDOW[0]) - load * VDD * VDD
    return rise, fall


@pytest.mark.parametrize("size", ["small", "large"])
def test_second_deck_windows_hold_settled_edges(simulated, size):
    values = simulated["energy"]
    assert values[f"level_in_rise_{size}"] < 0.005 * VDD
    assert values[f"level_in_fall_{size}"] > 0.995 * VDD


def test_internal_energy_matches_second_simulation(simulated):
    rise, fall = expected_energies(simulated, "small", SMALL_LOAD)
    project = simulated["small"]
    assert rise > 0
    assert close(project["energy_rise"], rise, ENERGY_SHARE), (project["energy_rise"], rise)
    assert close(project["energy_fall"], fall, ENERGY_SHARE), (project["energy_fall"], fall)


def test_internal_energy_edges_differ(simulated):
    rise, fall = simulated["small"]["energy_rise"], simulated["small"]["energy_fall"]
    assert abs(rise - fall) > ENERGY_SHARE * max(abs(rise), abs(fall)), (rise, fall)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_pin_capacitance_matches_second_simulation(simulated, edge):
    second = abs(simulated["energy"][f"charge_in_{edge}_small"]) / VDD
    project = simulated["small"][f"charge_{edge}"] / simulated["states"].corner.vdd
    assert second > 0
    assert close(project, second, CAPACITANCE_SHARE), (edge, project, second)


# load term against C VDD squared

def test_load_term_is_c_vdd_squared(simulated):
    total = simulated["energy"]["supply_in_fall_large"]
    project = simulated["large"]["energy_rise"]
    hand = LARGE_LOAD * VDD * VDD
    assert close(project + hand, total, LOAD_TERM_SHARE), (project, hand, total)
    assert total > 1.5 * project, (project, total)
    assert not close(project + 2 * hand, total, LOAD_TERM_SHARE)


# parser

def test_missing_second_simulation_result_fails(tmp_path):
    log = tmp_path / "deck.log"
    log.write_text("i(vpwr_11) = -1.2e-11\nsupply_in_rise_small =  3.1e-15 from=  2.5e-10 to=  6.25e-09\n")
    assert results(log, ["i(vpwr_11)"]) == {"i(vpwr_11)": -1.2e-11}
    with pytest.raises(AssertionError, match="i\\(vgnd_11\\)"):
        results(log, ["i(vpwr_11)", "i(vgnd_11)"])


def test_result_printed_twice_fails(tmp_path):
    log = tmp_path / "deck.log"
    log.write_text("i(vpwr_11) = -1.2e-11\ni(vpwr_11) = -1.3e-11\n")
    with pytest.raises(AssertionError, match="twice"):
        results(log, ["i(vpwr_11)"])
