import numpy as np
import pytest

from ridgebias import cells, corners, kit
from ridgebias.cells import ArcState, CellError, Table

CORNER = corners.parse("tt_025C_0v40_zbb")
NAND2 = {(0, 0): (1,), (0, 1): (1,), (1, 0): (1,), (1, 1): (0,)}
XOR2 = {(a, b): (a ^ b,) for a in (0, 1) for b in (0, 1)}
CLEAN = {(0, 0): 0.4, (0, 1): 0.4, (1, 0): 0.4, (1, 1): 0.0}
DRIVES = {(0, 0): 4e-6, (0, 1): 2e-6, (1, 0): 3e-6, (1, 1): 1e-6}


# delay and slew at the slew floor of each state and output edge, all unequal
FLOOR_EDGES = {("A_Y_B1", "fall"): (2e-10, 1e-10), ("A_Y_B1", "rise"): (5e-10, 4e-10),
               ("B_Y_A1", "fall"): (3e-10, 1.5e-10), ("B_Y_A1", "rise"): (6e-10, 4.5e-10)}


def nand2(levels=None, drives=None, load_floor=0.0, edges=None):
    levels = levels or CLEAN
    drives = drives or DRIVES
    return cells.States("nand2_1", CORNER, ["A", "B"], ["Y"], {v: {"Y": volts} for v, volts in levels.items()},
                        leakage={v: 1e-12 for v in levels}, vpwr={v: 1e-12 for v in levels},
                        well={v: (0.0, 0.0) for v in levels}, drive={v: {"Y": amps} for v, amps in drives.items()},
                        load_floor=load_floor, edges=dict(FLOOR_EDGES if edges is None else edges))


def truth(inputs, function):
    return {bits: (int(bool(function(*bits))),) for bits in np.ndindex(*(2,) * len(inputs))}


# output levels

@pytest.mark.parametrize("vector, volts, fails", [
    ((0, 0), 0.3596, True), ((0, 0), 0.3604, False),
    ((1, 1), 0.0404, True), ((1, 1), 0.0396, False),
])
def test_failing_levels_just_past_the_margin(vector, volts, fails):
    failing = nand2({**CLEAN, vector: volts}).failing_levels(NAND2)
    if fails:
        assert failing == {"Y": (pytest.approx(0.899, rel=1e-6, abs=0), dict(zip(("A", "B"), vector)))}
    else:
        assert failing == {}


@pytest.mark.parametrize("low, high", [
    (((0, 1), 0.340), ((1, 0), 0.352)),
    (((0, 0), 0.350), ((1, 1), 0.048)),
])
@pytest.mark.parametrize("flip", [False, True])
def test_failing_levels_reports_the_lowest_held_share(low, high, flip):
    first, second = (high, low) if flip else (low, high)
    levels = {first[0]: first[1], second[0]: second[1]}
    levels.update({v: volts for v, volts in CLEAN.items() if v not in levels})
    held, when = nand2(levels).failing_levels(NAND2)["Y"]
    expected = low[1] / 0.4 if NAND2[low[0]][0] else 1 - low[1] / 0.4
    assert held == pytest.approx(expected, rel=1e-6, abs=0)
    assert when == dict(zip(("A", "B"), low[0]))


def test_logic_of_clean_levels():
    assert nand2().logic() == NAND2


@pytest.mark.parametrize("volts", [0.2, 0.3596, 0.0404])
def test_logic_between_the_margins_fails(volts):
    with pytest.raises(CellError, match="no logic value"):
        nand2({**CLEAN, (0, 1): volts}).logic()


# arcs

def test_arcs_of_nand2():
    arcs = cells.arcs_of(["A", "B"], ["Y"], NAND2)
    assert [(a.pin, a.output, a.sense, a.conditional) for a in arcs] == [
        ("A", "Y", "negative_unate", False), ("B", "Y", "negative_unate", False)]
    assert [[s.side for s in a.states] for a in arcs] == [[{"B": 1}], [{"A": 1}]]
    assert arcs[0].states[0].label == "A_Y_B1"


def test_arcs_of_xor2():
    arcs = cells.arcs_of(["A", "B"], ["X"], XOR2)
    assert [(a.pin, a.sense, a.conditional) for a in arcs] == [("A", "non_unate", True), ("B", "non_unate", True)]
    assert [(s.side, s.sense, s.when) for s in arcs[0].states] == [
        ({"B": 0}, "positive_unate", "!B"), ({"B": 1}, "negative_unate", "B")]
    assert [(s.side, s.sense) for s in arcs[1].states] == [({"A": 0}, "positive_unate"), ({"A": 1}, "negative_unate")]


def test_arcs_of_or3():
    arcs = cells.arcs_of(["A", "B", "C"], ["X"], truth("ABC", lambda a, b, c: a or b or c))
    first = arcs[0]
    assert (first.pin, first.sense, first.conditional) == ("A", "positive_unate", False)
    assert [s.side for s in first.states] == [{"B": 0, "C": 0}]


def test_arcs_of_o21ai_keep_every_side_state_of_a_unate_arc():
    arcs = cells.arcs_of(["A1", "A2", "B1"], ["Y"], truth("abc", lambda a1, a2, b1: not ((a1 or a2) and b1)))
    last = arcs[2]
    assert (last.pin, last.sense, last.conditional) == ("B1", "negative_unate", False)
    assert [s.side for s in last.states] == [{"A1": 0, "A2": 1}, {"A1": 1, "A2": 0}, {"A1": 1, "A2": 1}]
    assert all(s.sense == "negative_unate" for s in last.states)


# unseen-points gate

def row(actual, error, slew=1e-10, load=1e-15, quantity="delay_rise"):
    return (slew, load, quantity, 100 * error / abs(actual), error, actual)


@pytest.mark.parametrize("flip", [False, True])
def test_worst_centre_takes_the_highest_score_in_one_arc(flip):
    largest_error = row(1e-9, 4e-11, slew=1e-10)
    highest_score = row(1e-11, 1.6e-12, slew=2e-10)
    largest_share = row(1e-12, 1.5e-12, slew=3e-10)
    rows = [largest_error, highest_score, largest_share]
    rows = rows[::-1] if flip else rows
    worst = cells.worst_centre("nand2_1", {("nand2_1", "A_Y_B1"): rows})
    assert worst["slew"] == 2e-10 and not worst["gate_miss"]
    assert worst["score"] == pytest.approx(cells.INTERVAL_FACTOR * 0.8, rel=1e-6, abs=0)


@pytest.mark.parametrize("flip", [False, True])
def test_worst_centre_takes_the_highest_score_across_arcs(flip):
    errors = {("nand2_1", "A_Y_B1"): [row(1e-9, 4.5e-11)], ("nand2_1", "B_Y_A1"): [row(1e-9, 4.6e-11)],
              ("xor2_1", "A_X_B0"): [row(1e-9, 9e-11)]}
    if flip:
        errors = dict(reversed(list(errors.items())))
    worst = cells.worst_centre("nand2_1", errors)
    assert worst["arc"] == "B_Y_A1" and worst["error"] == 4.6e-11


# a centre answers for its interval at 1.15 times its error, so the gate holds it to 5% or 2 ps over 1.15
@pytest.mark.parametrize("actual, error, miss", [
    (1e-9, 5.01e-11 / 1.15, True), (1e-9, 4.99e-11 / 1.15, False), (-1e-9, 5.01e-11 / 1.15, True),
    (1e-11, 2.01e-12 / 1.15, True), (1e-11, 1.99e-12 / 1.15, False),
])
def test_worst_centre_gate_just_past_each_limit(actual, error, miss):
    assert cells.worst_centre("nand2_1", {("nand2_1", "A_Y_B1"): [row(actual, error)]})["gate_miss"] is miss


@pytest.mark.parametrize("errors", [{}, {("nand2_1", "A_Y_B1"): []}, {("xor2_1", "A_X_B0"): [row(1e-9, 1e-12)]}])
def test_worst_centre_without_centres_fails(errors):
    with pytest.raises(CellError, match="no cell centre"):
        cells.worst_centre("nand2_1", errors)


# default arc of a conditional arc

SLEWS = np.array([1e-11, 1e-10])
LOADS = np.array([1e-15, 2e-15, 4e-15])


def side_table(delay_rise, delay_fall, tag):
    table = Table(SLEWS.copy(), LOADS.copy())
    table.values = {"delay_rise": np.array(delay_rise) * 1e-12, "delay_fall": np.array(delay_fall) * 1e-12}
    for edge in ("rise", "fall"):
        table.values[f"slew_{edge}"] = np.full((2, 3), tag * 1e-11)
        table.values[f"energy_{edge}"] = np.full((2, 3), tag * 1e-15)
    return table


@pytest.mark.parametrize("flip", [False, True])
def test_default_table_is_the_pointwise_slowest(flip):
    first = side_table([[1, 5, 3], [4, 2, 6]], [[9, 1, 9], [1, 9, 1]], tag=1)
    second = side_table([[2, 4, 3.5], [3, 5, 1]], [[8, 2, 8], [2, 8, 2]], tag=2)
    merged = cells.default_table([second, first] if flip else [first, second])
    owner = {"rise": np.array([[2, 1, 2], [1, 2, 1]]), "fall": np.array([[1, 2, 1], [2, 1, 2]])}
    for edge, delays in (("rise", [[2, 5, 3.5], [4, 5, 6]]), ("fall", [[9, 2, 9], [2, 9, 2]])):
        assert np.allclose(merged.values[f"delay_{edge}"], np.array(delays) * 1e-12, rtol=1e-12, atol=0)
        assert np.allclose(merged.values[f"slew_{edge}"], owner[edge] * 1e-11, rtol=1e-12, atol=0)
        assert np.allclose(merged.values[f"energy_{edge}"], owner[edge] * 1e-15, rtol=1e-12, atol=0)
    assert np.array_equal(merged.slews, SLEWS) and np.array_equal(merged.loads, LOADS)


@pytest.mark.parametrize("flip", [False, True])
@pytest.mark.parametrize("quantity", ["delay_fall", "slew_rise", "energy_fall"])
def test_default_table_with_a_states_point_missing_fails(flip, quantity):
    first = side_table([[1, 5, 3], [4, 2, 6]], [[9, 1, 9], [1, 9, 1]], tag=1)
    second = side_table([[2, 4, 3.5], [3, 5, 1]], [[8, 2, 8], [2, 8, 2]], tag=2)
    second.values[quantity][1, 2] = np.nan
    with pytest.raises(CellError, match=f"lacks a value of {quantity}"):
        cells.default_table([second, first] if flip else [first, second])


def test_default_table_with_a_states_quantity_missing_fails():
    first = side_table([[1, 5, 3], [4, 2, 6]], [[9, 1, 9], [1, 9, 1]], tag=1)
    second = side_table([[2, 4, 3.5], [3, 5, 1]], [[8, 2, 8], [2, 8, 2]], tag=2)
    del second.values["slew_fall"]
    with pytest.raises(CellError, match="lacks a value of slew_fall"):
        cells.default_table([first, second])


@pytest.mark.parametrize("axis", ["slews", "loads"])
def test_default_table_of_different_indices_fails(axis):
    first = side_table([[1, 2, 3], [4, 5, 6]], [[1, 2, 3], [4, 5, 6]], tag=1)
    second = side_table([[1, 2, 3], [4, 5, 6]], [[1, 2, 3], [4, 5, 6]], tag=2)
    setattr(second, axis, getattr(second, axis) * 1.01)
    with pytest.raises(CellError, match="different indices"):
        cells.default_table([first, second])


def centre_values(delay_rise, slew_rise):
    return {"delay_rise": delay_rise * 1e-12, "delay_fall": 1e-12, "slew_rise": slew_rise * 1e-11, "slew_fall": 1e-11}


def errors_of(first_centre, second_centre, flip):
    """Centre errors of a two-state arc whose tables are the side tables above, with one centre given per state."""
    first = side_table([[1, 5, 3], [4, 2, 6]], [[9, 1, 9], [1, 9, 1]], tag=1)
    second = side_table([[2, 4, 3.5], [3, 5, 1]], [[8, 2, 8], [2, 8, 2]], tag=2)
    states = [ArcState("A", "X", "positive_unate", {"B": 0}), ArcState("A", "X", "negative_unate", {"B": 1})]
    centres = cells._grid(cells.centres(SLEWS), cells.centres(LOADS))
    seen = {}
    tables = {}
    pairs = [(states[0], first, first_centre), (states[1], second, second_centre)]
    for state, table, centre in (reversed(pairs) if flip else pairs):
        key = ("xor2_1", state.label)
        tables[key] = (state, table, {})
        seen[key] = {point: centre for point in centres}
    quantities = ("delay_rise", "delay_fall", "slew_rise", "slew_fall")
    return cells.Study._errors(tables, seen, quantities)[("xor2_1", "A_X")]


@pytest.mark.parametrize("flip", [False, True])
def test_unconditional_arc_delay_is_held_to_the_slowest_state(flip):
    group, merged, rows = errors_of(centre_values(7.0, 1.5), centre_values(4.0, 1.5), flip)
    assert group == ("xor2_1", "A", "X")
    found = {(round(s, 15), round(l, 18)): (q, error, actual) for s, l, q, _, error, actual in rows
             if q == "delay_rise"}
    # first centre: merged corners 2, 5, 4, 5 give 4 ps against the slower state's 7 ps
    (_, error, actual), = [v for k, v in found.items() if k[1] == round(1.5e-15, 18)]
    assert actual == pytest.approx(7e-12, rel=1e-12, abs=0)
    assert error == pytest.approx(3e-12, rel=1e-9, abs=0)


@pytest.mark.parametrize("flip", [False, True])
@pytest.mark.parametrize("slew, error", [(1.2, 0.0), (1.6, 0.1), (0.9, 0.2)])
def test_unconditional_arc_slew_may_be_any_states(flip, slew, error):
    # the merged slew at each centre lies between the states' own 1.0 and 2.0 (x 10 ps); the states' centres are
    # given around a band, and only the distance of the merged value outside that band counts
    low, high = (slew, 1.5) if slew < 1.5 else (1.5, slew)
    group, merged, rows = errors_of(centre_values(1.0, low), centre_values(1.0, high), flip)
    for s, l, quantity, pct, found, actual in rows:
        if quantity != "slew_rise":
            continue
        estimate = cells.bilinear(merged.slews, merged.loads, merged.values["slew_rise"], s, l)
        inside = min(max(estimate, low * 1e-11), high * 1e-11)
        assert found == pytest.approx(abs(estimate - inside), rel=1e-9, abs=1e-24)
        assert actual == pytest.approx(inside, rel=1e-12, abs=0)


@pytest.mark.parametrize("flip", [False, True])
def test_unate_arc_with_several_states_is_judged_by_its_slowest_alone(flip):
    first = side_table([[1, 5, 3], [4, 2, 6]], [[9, 1, 9], [1, 9, 1]], tag=1)
    second = side_table([[2, 4, 3.5], [3, 5, 1]], [[8, 2, 8], [2, 8, 2]], tag=2)
    states = [ArcState("B1", "Y", "negative_unate", {"A1": 0, "A2": 0}),
              ArcState("B1", "Y", "negative_unate", {"A1": 1, "A2": 0})]
    pairs = list(zip(states, (first, second), (centre_values(7.0, 1.5), centre_values(4.0, 1.5))))
    tables, seen = {}, {}
    centres = cells._grid(cells.centres(SLEWS), cells.centres(LOADS))
    for state, table, centre in (reversed(pairs) if flip else pairs):
        tables[("a21oi_2", state.label)] = (state, table, {})
        seen[("a21oi_2", state.label)] = {point: centre for point in centres}
    errors = cells.Study._errors(tables, seen, ("delay_rise", "delay_fall", "slew_rise", "slew_fall"))
    assert list(errors) == [("a21oi_2", "B1_Y")]
    group, merged, rows = errors[("a21oi_2", "B1_Y")]
    assert group == ("a21oi_2", "B1", "Y")
    actual = {round(l, 18): a for s, l, q, _, _, a in rows if q == "delay_rise"}
    assert actual[round(1.5e-15, 18)] == pytest.approx(7e-12, rel=1e-12, abs=0)


def test_unconditional_arc_without_a_states_centre_fails():
    first = side_table([[1, 5, 3], [4, 2, 6]], [[9, 1, 9], [1, 9, 1]], tag=1)
    second = side_table([[2, 4, 3.5], [3, 5, 1]], [[8, 2, 8], [2, 8, 2]], tag=2)
    states = [ArcState("A", "X", "positive_unate", {"B": 0}), ArcState("A", "X", "negative_unate", {"B": 1})]
    tables = {("xor2_1", s.label): (s, t, {}) for s, t in zip(states, (first, second))}
    centres = cells._grid(cells.centres(SLEWS), cells.centres(LOADS))
    seen = {("xor2_1", states[0].label): {p: centre_values(1.0, 1.0) for p in centres},
            ("xor2_1", states[1].label): {p: centre_values(1.0, 1.0) for p in centres[1:]}}
    with pytest.raises(CellError, match="lacks the centre"):
        cells.Study._errors(tables, seen, ("delay_rise", "delay_fall", "slew_rise", "slew_fall"))


# refinement

def test_grow_adds_the_largest_misses_up_to_the_limit():
    axis = np.arange(cells.MAX_POINTS - 2.0)
    middles = cells.centres(axis)
    for wanted in ({middles[2]: 3.0, middles[7]: 9.0, middles[10]: 6.0},
                   {middles[10]: 6.0, middles[7]: 9.0, middles[2]: 3.0}):
        grown = cells._grow(axis, wanted)
        assert len(grown) == cells.MAX_POINTS
        assert set(grown) - set(axis) == {middles[7], middles[10]}
        assert np.all(np.diff(grown) > 0)


def test_grow_adds_every_named_midpoint_with_room():
    axis = np.geomspace(1e-11, 1e-9, cells.POINTS)
    middles = cells.centres(axis)
    grown = cells._grow(axis, {middles[0]: 5.0, middles[5]: 7.0, axis[3]: 8.0})
    assert np.allclose(grown, np.sort(np.concatenate((axis, [middles[0], middles[5]]))), rtol=1e-12, atol=0)


@pytest.mark.parametrize("axis, wanted", [
    (np.arange(7.0), {}),
    (np.arange(7.0), {3.0: 9.0}),
    (np.arange(float(cells.MAX_POINTS)), {0.5: 9.0}),
])
def test_grow_leaves_the_axis_alone(axis, wanted):
    assert np.array_equal(cells._grow(axis, wanted), axis)


def curved_table(in_slew, in_load):
    slews = np.array([1.0, 2.0, 4.0, 8.0]) * 1e-10
    loads = np.array([1.0, 2.0, 4.0, 8.0]) * 1e-15
    s = slews[:, None] / 1e-10
    l = loads[None, :] / 1e-15
    values = 1e-11 * ((s * s if in_slew else s) + (l * l if in_load else l))
    table = Table(slews, loads)
    table.values = {"delay_rise": values}
    return table


@pytest.mark.parametrize("in_slew, in_load, tolerance, expected", [
    (True, False, 1e-9, (True, False)),
    (False, True, 1e-9, (False, True)),
    (True, True, 1e-13, (True, True)),
])
def test_split_axes_follows_the_curvature(in_slew, in_load, tolerance, expected):
    table = curved_table(in_slew, in_load)
    assert cells.split_axes(table, 3e-10, 3e-15, "delay_rise", tolerance) == expected


# drive and transient timing

def test_drive_current_of_the_vector_the_edge_ends_in():
    states = nand2()
    a_state = ArcState("A", "Y", "negative_unate", {"B": 1})
    b_state = ArcState("B", "Y", "negative_unate", {"A": 1})
    assert cells.drive_current(states, a_state, "fall") == DRIVES[(1, 1)]
    assert cells.drive_current(states, a_state, "rise") == DRIVES[(0, 1)]
    assert cells.drive_current(states, b_state, "rise") == DRIVES[(1, 0)]
    rising = ArcState("A", "Y", "positive_unate", {"B": 0})
    assert cells.drive_current(states, rising, "rise") == DRIVES[(1, 0)]
    assert cells.drive_current(states, rising, "fall") == DRIVES[(0, 0)]
    assert cells.slew_estimate(states, a_state, "rise", 5e-15) == pytest.approx(0.6 * 5e-15 * 0.4 / 2e-6, rel=1e-6, abs=0)


def test_zero_drive_fails():
    states = nand2(drives={**DRIVES, (0, 1): 0.0})
    state = ArcState("A", "Y", "negative_unate", {"B": 1})
    assert cells.drive_current(states, state, "fall") == DRIVES[(1, 1)]
    with pytest.raises(CellError, match="no drive current for A_Y_B1 rise"):
        cells.drive_current(states, state, "rise")


@pytest.mark.parametrize("in_edge, out_edge, vector", [("rise", "fall", (1, 1)), ("fall", "rise", (0, 1))])
@pytest.mark.parametrize("load", [cells.LOAD_MIN, 8e-15])
def test_edge_timing_follows_the_transients_own_output_edge(in_edge, out_edge, vector, load):
    header = kit.header()
    states = nand2(load_floor=5e-15)
    state = ArcState("A", "Y", "negative_unate", {"B": 1})
    ramp, lead, phase, step = cells.edge_timing(states, state, in_edge, 3e-10, load, header)
    delay, slew = FLOOR_EDGES[("A_Y_B1", out_edge)]
    edge = slew + 0.6 * (load - cells.LOAD_MIN) * 0.4 / DRIVES[vector]
    settle = delay + edge
    assert ramp == pytest.approx(3e-10 / 0.6, rel=1e-6, abs=0)
    assert lead == pytest.approx(0.05 * ramp + 0.25 * settle, rel=1e-6, abs=0)
    assert phase == pytest.approx(ramp + 3 * settle, rel=1e-6, abs=0)
    assert step == pytest.approx(max(min(edge, ramp) / 40, (2 * ramp + 14 * settle) / 2000), rel=1e-6, abs=0)
    assert cells._timing(states, state, 3e-10, load, header)[0 if in_edge == "rise" else 1] == (ramp, lead, phase,
                                                                                               step)


# a slow ramp takes the window's floor of a 2000th of two ramps and fourteen settling times, and a ramp shorter than
# the output edge a 40th of itself
@pytest.mark.parametrize("in_edge, out_edge, slew", [("rise", "fall", 3e-6), ("fall", "rise", 1.8e-10)])
def test_the_step_of_a_slow_and_of_a_fast_ramp(in_edge, out_edge, slew):
    states = nand2()
    state = ArcState("A", "Y", "negative_unate", {"B": 1})
    ramp, lead, phase, step = cells.edge_timing(states, state, in_edge, slew, cells.LOAD_MIN, kit.header())
    delay, edge = FLOOR_EDGES[("A_Y_B1", out_edge)]
    if ramp > edge:
        assert step == pytest.approx((2 * ramp + 14 * (delay + edge)) / 2000, rel=1e-9, abs=0) and step > edge / 40
    else:
        assert step == pytest.approx(ramp / 40, rel=1e-9, abs=0)


def test_a_state_without_its_floor_edge_fails():
    states = nand2(edges={k: v for k, v in FLOOR_EDGES.items() if k != ("A_Y_B1", "rise")})
    state = ArcState("A", "Y", "negative_unate", {"B": 1})
    cells.edge_timing(states, state, "rise", 3e-10, 1e-15, kit.header())
    with pytest.raises(CellError, match="A_Y_B1 rise has no edge at the slew floor"):
        cells.edge_timing(states, state, "fall", 3e-10, 1e-15, kit.header())


def test_a_stretched_window_keeps_the_lead_and_the_step_and_a_finer_step_only_the_step():
    header = kit.header()
    states = nand2()
    state = ArcState("A", "Y", "negative_unate", {"B": 1})
    ramp, lead, phase, step = cells.edge_timing(states, state, "rise", 3e-10, 1e-15, header)
    again = cells.edge_timing(states, state, "rise", 3e-10, 1e-15, header, stretch=4.0)
    delay, slew = FLOOR_EDGES[("A_Y_B1", "fall")]
    settle = delay + slew + 0.6 * 0.5e-15 * 0.4 / DRIVES[(1, 1)]
    assert again[:2] == (ramp, lead) and again[3] == step
    assert again[2] == pytest.approx(ramp + 12 * settle, rel=1e-9, abs=0)
    finer = cells.edge_timing(states, state, "rise", 3e-10, 1e-15, header, fine=4.0)
    assert finer[:3] == (ramp, lead, phase) and finer[3] == pytest.approx(step / 4, rel=1e-12, abs=0)


def test_side_states_share_each_transients_longest_window_and_finest_step():
    header = kit.header()
    states = nand2()
    a_state = ArcState("A", "Y", "negative_unate", {"B": 1})
    b_state = ArcState("B", "Y", "negative_unate", {"A": 1})
    both = cells.group_timing(states, [a_state, b_state], 3e-10, 2e-15, header)
    each = [cells._timing(states, s, 3e-10, 2e-15, header) for s in (a_state, b_state)]
    for number in range(2):
        found = [timing[number] for timing in each]
        assert both[number] == (found[0][0], max(t[1] for t in found), max(t[2] for t in found),
                                min(t[3] for t in found))


def test_a_nudged_deck_ends_every_transient_one_step_later():
    timings = [(1e-9, 2e-9, 8e-9, 1e-11), (1e-9, 3e-9, 9e-9, 2e-11)]
    plain = cells.edge_transients(["vin0"], 0.4, timings)
    nudged = cells.edge_transients(["vin0"], 0.4, timings, nudge=True)
    assert [line for line in plain if line.startswith("tran ")] == ["tran 1.0000e-11 1.000000e-08 0 1.0000e-11",
                                                                     "tran 2.0000e-11 1.200000e-08 0 2.0000e-11"]
    assert [line for line in nudged if line.startswith("tran ")] == ["tran 1.0000e-11 1.001000e-08 0 1.0000e-11",
                                                                      "tran 2.0000e-11 1.202000e-08 0 2.0000e-11"]
    assert [line for line in plain if not line.startswith("tran ")] == [
        line for line in nudged if not line.startswith("tran ")]


@pytest.mark.parametrize("text, short", [
    ('ngspice exited 1: doAnalyses: TRAN:  Timestep too small; time = 4.32004e-07, timestep = 6.337e-22', True),
    ("ngspice error: Error: Transient op failed, timestep too small", False),
    ("ngspice error: singular matrix", False),
])
def test_only_a_transient_that_stops_on_its_time_step_is_run_again(text, short):
    assert cells.ended_short(cells.RunError(f"deck 0123 (log none): {text}")) is short
    assert cells.ended_short(text) is False


def test_load_axis_ends_at_the_kits_max_capacitance():
    loads = cells.load_axis("nand2_1")
    assert len(loads) == cells.POINTS and loads[0] == pytest.approx(cells.LOAD_MIN, rel=1e-9, abs=0)
    assert loads[-1] == pytest.approx(0.166636e-12, rel=1e-9, abs=0)
    assert np.allclose(np.diff(np.log(loads)), np.log(loads[1] / loads[0]), rtol=1e-9, atol=0)


def test_load_axis_of_two_outputs_takes_the_larger():
    # fa_1 states 0.156565 pF on COUT and 0.15565 pF on SUM
    assert cells.load_axis("fa_1")[-1] == pytest.approx(0.156565e-12, rel=1e-9, abs=0)


# slew floor

def nand2_arc_states():
    return [s for a in cells.arcs_of(["A", "B"], ["Y"], NAND2) for s in a.states]


def test_slew_axis_reaches_below_the_floor_in_its_own_ratio():
    top = 2e-6
    base = np.geomspace(top / cells.SLEW_SPAN, top, cells.POINTS)
    ratio = base[1] / base[0]
    share = cells.FLOOR_SHARE

    # a floor whose share lies just below the span's first point takes one point more
    one = cells.slew_axis(top, base[0] / share * 0.999)
    assert np.allclose(one, np.concatenate(([base[0] / ratio], base)), rtol=1e-12, atol=0)
    exact = cells.slew_axis(top, base[0] / share)
    assert np.allclose(exact, base, rtol=1e-12, atol=0)

    # two ratios down, and every point of the span kept
    two = cells.slew_axis(top, base[0] / ratio / share * 0.999)
    assert len(two) == cells.POINTS + 2 and np.allclose(two[2:], base, rtol=1e-12, atol=0)
    assert two[0] <= share * base[0] / ratio * 0.999 < two[1]
    assert np.allclose(np.diff(np.log(two)), np.log(ratio), rtol=1e-9, atol=0)
    for floor in (0.0, -1e-9, float("nan")):
        with pytest.raises(CellError, match="slew floor"):
            cells.slew_axis(top, floor)


def test_slew_axis_top_at_or_below_the_floor_fails():
    assert cells.slew_axis(2e-6, 2e-6 * 0.999)[-1] == 2e-6
    with pytest.raises(CellError, match="does not lie above the slew floor"):
        cells.slew_axis(2e-6, 2e-6)


def test_floor_deck_holds_every_side_state_at_the_smallest_load():
    states = nand2(load_floor=5e-15)
    made, (ramp, lead, phase) = cells.floor_deck("nand2_1", CORNER, nand2_arc_states(), states, kit.header())
    text = made.text
    pins = kit.subckt_pins("nand2_1")
    assert text.startswith("* ridge-bias slew floor sky130_fd_sc_hd__nand2_1 tt_025C_0v40_zbb")
    assert made.transients == 2
    assert "\nv0_b s0_b 0 0.4\n" in text and "\nv1_a s1_a 0 0.4\n" in text
    # each edge its own transient from rest: both inputs rise in the first and fall in the second
    assert text.count("alter @vin0[pulse] = [ 0 0.4 ") == 1 and text.count("alter @vin1[pulse] = [ 0.4 0 ") == 1
    assert text.index("[ 0.4 0 ") > text.index("\ntran ") and text.count("\nwrite out.raw") == 2
    assert f"\nc0_y s0_y 0 {cells.LOAD_MIN:g}\n" in text and f"\nc1_y s1_y 0 {cells.LOAD_MIN:g}\n" in text
    assert text.count("pulse(0 0.4 ") == 2 and "\nvin0 s0_a 0 pulse" in text and "\nvin1 s1_b 0 pulse" in text
    wiring = {"VGND": "vgnd", "VNB": "vnb", "VPB": "vpb", "VPWR": "vpwr", "A": "s0_a", "B": "s0_b", "Y": "s0_y"}
    assert "\nx0 " + " ".join(wiring[p] for p in pins) + " sky130_fd_sc_hd__nand2_1\n" in text
    fastest = 0.6 * cells.LOAD_MIN * 0.4 / DRIVES[(1, 0)]
    assert ramp == pytest.approx(cells.FLOOR_INPUT_SHARE * fastest / 0.6, rel=1e-6, abs=0)
    assert made.vectors == ("s0_a", "s0_y", "s1_b", "s1_y")


def edge_wave(t, start, slew, rising, vdd=0.4):
    """A straight edge whose 20-80% time is slew."""
    length = slew / 0.6
    share = np.clip((t - start) / length, 0.0, 1.0)
    return vdd * (share if rising else 1 - share)


def floor_plot(timing, slews, settle=1.0, points=100001):
    """Inverting outputs of each instance, falling in the first transient and rising in the second, their edges
    starting as the input ramps end."""
    ramp, lead, phase = timing
    t = np.linspace(0.0, lead + phase, points)
    falling, rising = {"time": t}, {"time": t}
    for index, ((fall, rise), pin) in enumerate(zip(slews, ("a", "b"))):
        falling[f"s{index}_{pin}"] = np.interp(t, [lead, lead + ramp], [0.0, 0.4])
        rising[f"s{index}_{pin}"] = np.interp(t, [lead, lead + ramp], [0.4, 0.0])
        falling[f"s{index}_y"] = edge_wave(t, lead + ramp, fall, False)
        rising[f"s{index}_y"] = edge_wave(t, lead + ramp, rise, True) * settle
    return [falling, rising]


class FakeRunner:
    def __init__(self, plots):
        self.plots = plots

    def read(self, decks, study=None, keep_going=False):
        return {d.digest: self.plots[d.name.split()[1]] for d in decks}


def floor_entries(states):
    return [(cell, nand2_arc_states(), states) for cell in ("nand2_1", "nand2_2")]


@pytest.mark.parametrize("flip", [False, True])
def test_slew_floor_takes_the_fastest_edge_of_any_cell(flip, monkeypatch):
    states = nand2(load_floor=5e-15)
    monkeypatch.setattr(kit, "subckt_pins", lambda cell: ("A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"))
    _, timing = cells.floor_deck("nand2_1", CORNER, nand2_arc_states(), states, kit.header())
    slow = floor_plot(timing, [(4e-10, 9e-10), (5e-10, 8e-10)])
    fast = floor_plot(timing, [(6e-10, 3e-10), (4.5e-10, 7e-10)])
    plots = {"nand2_1": fast, "nand2_2": slow} if flip else {"nand2_1": slow, "nand2_2": fast}
    found, failures = cells.slew_floor(FakeRunner(plots), CORNER, floor_entries(states), kit.header())
    assert failures == {}
    assert found["slew"] == pytest.approx(3e-10, rel=1e-3)
    assert (found["cell"], found["arc"], found["edge"]) == ("nand2_2" if not flip else "nand2_1", "A_Y_B1", "rise")
    # each state's own edges stay with the states for the windows of its tables
    ramp = timing[0]
    delay, slew = states.edges[("B_Y_A1", "fall")]
    assert slew == pytest.approx(5e-10 if flip else 4.5e-10, rel=1e-3)
    assert delay == pytest.approx(ramp / 2 + slew / 1.2, rel=1e-3)


def test_slew_floor_of_an_edge_that_does_not_settle_fails(monkeypatch):
    states = nand2(load_floor=5e-15)
    monkeypatch.setattr(kit, "subckt_pins", lambda cell: ("A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"))
    _, timing = cells.floor_deck("nand2_1", CORNER, nand2_arc_states(), states, kit.header())
    plots = {"nand2_1": floor_plot(timing, [(4e-10, 9e-10), (5e-10, 8e-10)]),
             "nand2_2": floor_plot(timing, [(4e-10, 9e-10), (5e-10, 8e-10)], settle=0.97)}
    found, failures = cells.slew_floor(FakeRunner(plots), CORNER, floor_entries(states), kit.header())
    assert found["cell"] == "nand2_1" and found["slew"] == pytest.approx(4e-10, rel=1e-3)
    assert list(failures) == ["nand2_2"]
    assert "A_Y_B1 rise at the slew floor did not settle" in failures["nand2_2"]


class RoundRunner:
    """The plots of each call in turn, and the tran lines of every deck it was given."""

    def __init__(self, rounds):
        self.rounds = list(rounds)
        self.steps, self.stops = [], []

    def read(self, decks, study=None, keep_going=False):
        plots = self.rounds.pop(0)
        found = {}
        for d in decks:
            self.steps.append([float(line.split()[1]) for line in d.text.splitlines() if line.startswith("tran ")])
            self.stops.append([float(line.split()[2]) for line in d.text.splitlines() if line.startswith("tran ")])
            found[d.digest] = plots[d.name.split()[1]]
        return found


@pytest.mark.parametrize("rounds, resolved", [(1, True), (cells.RERUN_ROUNDS, True), (cells.RERUN_ROUNDS + 1, False)])
def test_a_coarse_floor_edge_runs_again_with_a_finer_step(rounds, resolved, monkeypatch):
    states = nand2(load_floor=5e-15)
    monkeypatch.setattr(kit, "subckt_pins", lambda cell: ("A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"))
    _, timing = cells.floor_deck("nand2_1", CORNER, nand2_arc_states(), states, kit.header())
    slews = [(4e-10, 9e-10), (5e-10, 8e-10)]
    length = timing[1] + timing[2]
    # seven or eight time points fall between the thresholds of the fastest edge of the coarse plot
    coarse = floor_plot(timing, slews, points=int(length / (4e-10 / 7.5)))
    fine = floor_plot(timing, slews)
    runner = RoundRunner([{"nand2_1": coarse}] * rounds + [{"nand2_1": fine}])
    found, failures = cells.slew_floor(runner, CORNER, [("nand2_1", nand2_arc_states(), states)], kit.header())
    assert len(runner.steps) == min(rounds + 1, cells.RERUN_ROUNDS + 1)
    for number, steps in enumerate(runner.steps):
        assert steps[0] == pytest.approx(runner.steps[0][0] / cells.STEP_GROWTH ** number, rel=1e-3)
    if resolved:
        assert failures == {} and found["slew"] == pytest.approx(4e-10, rel=1e-3)
    else:
        assert found is None and len(runner.steps) == cells.RERUN_ROUNDS + 1
        assert "fewer than 10" in failures["nand2_1"] and "time points between its slew thresholds" in failures["nand2_1"]


def test_a_floor_edge_that_has_not_settled_runs_again_with_a_longer_window(monkeypatch):
    states = nand2(load_floor=5e-15)
    monkeypatch.setattr(kit, "subckt_pins", lambda cell: ("A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"))
    _, timing = cells.floor_deck("nand2_1", CORNER, nand2_arc_states(), states, kit.header())
    slews = [(4e-10, 9e-10), (5e-10, 8e-10)]
    runner = RoundRunner([{"nand2_1": floor_plot(timing, slews, settle=0.97)}, {"nand2_1": floor_plot(timing, slews)}])
    found, failures = cells.slew_floor(runner, CORNER, [("nand2_1", nand2_arc_states(), states)], kit.header())
    assert failures == {} and found["slew"] == pytest.approx(4e-10, rel=1e-3)
    ramp, lead, phase = timing
    assert runner.steps[1] == runner.steps[0]
    settle = (phase - 2 * ramp) / cells.FLOOR_ESTIMATES
    assert runner.stops[1][0] == pytest.approx(runner.stops[0][0] + 3 * cells.FLOOR_ESTIMATES * settle, rel=1e-5)


def test_slew_floor_without_an_arc_has_no_edge():
    assert cells.slew_floor(FakeRunner({}), CORNER, [], kit.header()) == (None, {})


# settling against the DC level

def arc_plot(states, state, slew, load, low_final, high_final, inside=None):
    """One transient an input edge, with an inverted output that ends its window at the level given; inside sets
    the number of time points strictly between the output's 20% and 80% crossings."""
    timings = cells._timing(states, state, slew, load, kit.header())
    vdd = states.corner.vdd
    plots = []
    for (ramp, lead, phase, _), (start, end, before, after) in zip(
            timings, ((0, vdd, states.levels[(0, 1)]["Y"], low_final), (vdd, 0, states.levels[(1, 1)]["Y"], high_final))):
        t = np.linspace(0.0, lead + phase, 10001)
        edge = phase / 20
        middle = lead + ramp / 2
        if inside is not None:
            step = t[1]
            edge = inside * step / 0.6
            middle = (int(lead / step) + 0.5) * step - 0.2 * edge
        vin = np.interp(t, [lead, lead + ramp], [start, end])
        vout = np.interp(t, [middle, middle + edge], [before, after])
        plots.append({"time": t, "s0_a": vin, "s0_y": vout, "i(vpwr0)": np.full_like(t, -1e-12),
                      "i(vin0)": np.zeros_like(t)})
    return plots


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("short, settles", [(0.0, True), (0.019, True), (0.021, False)])
def test_edge_settles_within_two_percent_of_the_swing_of_its_dc_level(edge, short, settles):
    high, low = 0.95 * 0.4, 0.05 * 0.4
    states = nand2({**CLEAN, (0, 1): high, (1, 1): low}, load_floor=5e-15)
    state = ArcState("A", "Y", "negative_unate", {"B": 1})
    swing = high - low
    low_final = low + (short * swing if edge == "fall" else 0.0)
    high_final = high - (short * swing if edge == "rise" else 0.0)
    plot = arc_plot(states, state, 3e-10, 2e-15, low_final, high_final)
    if settles:
        found = cells.measure_point(plot, CORNER, state, 3e-10, 2e-15, states, kit.header())
        assert found[f"slew_{edge}"] > 0
    else:
        with pytest.raises(cells.measure.MeasureError, match=f"A_Y_B1 {edge} .* did not settle .*2.1% of the swing"):
            cells.measure_point(plot, CORNER, state, 3e-10, 2e-15, states, kit.header())


@pytest.mark.parametrize("inside, resolved", [(cells.EDGE_POINTS, True), (cells.EDGE_POINTS - 1, False)])
def test_an_edge_with_too_few_time_points_between_its_thresholds_is_unresolved(inside, resolved):
    states = nand2()
    state = ArcState("A", "Y", "negative_unate", {"B": 1})
    plots = arc_plot(states, state, 3e-10, 2e-15, 0.0, 0.4, inside=inside)
    for plot, edge in zip(plots, ("fall", "rise")):
        lower, upper = kit.header().slew_thresholds[edge]
        assert cells.measure.edge_points(plot["time"], plot["s0_y"], edge, 0.4, lower, upper) == inside
    if resolved:
        cells.measure_point(plots, CORNER, state, 3e-10, 2e-15, states, kit.header())
    else:
        with pytest.raises(cells.Unresolved, match=f"A_Y_B1 fall .* holds {inside} time points .*fewer than 10"):
            cells.measure_point(plots, CORNER, state, 3e-10, 2e-15, states, kit.header())


@pytest.mark.parametrize("count", [1, 3])
def test_a_point_without_two_transients_fails(count):
    states = nand2({**CLEAN, (0, 1): 0.38, (1, 1): 0.02}, load_floor=5e-15)
    state = ArcState("A", "Y", "negative_unate", {"B": 1})
    plots = arc_plot(states, state, 3e-10, 2e-15, 0.02, 0.38)
    with pytest.raises(CellError, match=f"{count} transients for two edges"):
        cells.measure_point((plots * 2)[:count], CORNER, state, 3e-10, 2e-15, states, kit.header())


def test_dc_levels_of_both_edges():
    states = nand2({**CLEAN, (0, 1): 0.38, (1, 1): 0.02})
    state = ArcState("A", "Y", "negative_unate", {"B": 1})
    assert cells.dc_levels(states, state, "rise") == (0.02, 0.38)
    assert cells.dc_levels(states, state, "fall") == (0.38, 0.02)


# rows at a sign change

def signed_table(rising):
    """Delay that falls through zero at 3e-4 s along slew (or rises through it), the same at both loads."""
    slews = np.array([1e-4, 2e-4, 4e-4, 8e-4])
    loads = np.array([1e-15, 2e-15])
    line = 1e-5 * (3 - slews / 1e-4)
    table = Table(slews, loads)
    table.values = {"delay_fall": np.stack([-line if rising else line] * 2, axis=1)}
    return table


@pytest.mark.parametrize("rising", [False, True])
@pytest.mark.parametrize("actual, expected", [(-0.2e-5, 2e-4 + 1e-4 / 1.2), (0.4e-5, 3e-4 + 0.4e-4 / 1.4)])
def test_sign_change_puts_the_row_at_the_zero(rising, actual, expected):
    sign = -1 if rising else 1
    found = cells.sign_change_slew(signed_table(rising), 3e-4, 1.5e-15, "delay_fall", sign * actual)
    assert found == pytest.approx(expected, rel=1e-9)


def test_sign_change_near_an_end_keeps_a_tenth_of_the_interval():
    table = signed_table(False)
    assert cells.sign_change_slew(table, 3e-4, 1.5e-15, "delay_fall", -100e-5) == pytest.approx(2.2e-4, rel=1e-6, abs=0)
    assert cells.sign_change_slew(table, 3e-4, 1.5e-15, "delay_fall", 100e-5) == pytest.approx(3.8e-4, rel=1e-6, abs=0)


def test_no_sign_change_gives_no_row():
    table = signed_table(False)
    assert cells.sign_change_slew(table, 1.5e-4, 1.5e-15, "delay_fall", 1.4e-5) is None
    assert cells.sign_change_slew(table, 6e-4, 1.5e-15, "delay_fall", -2.9e-5) is None


def test_grow_adds_a_point_off_the_middle():
    axis = np.array([1.0, 2.0, 4.0, 8.0])
    grown = cells._grow(axis, {2.5: 9.0, 3.0: 4.0, 0.5: 20.0, 8.0: 7.0, 9.0: 30.0})
    assert np.array_equal(grown, [1.0, 2.0, 2.5, 3.0, 4.0, 8.0])


# slew ceiling

def test_delay_zero_between_points_in_log_slew():
    slews = [1e-6, 2e-6, 4e-6, 8e-6]
    zero, slope = cells.delay_zero(slews, [3.0, 1.0, -1.0, -3.0])
    assert zero == pytest.approx(np.sqrt(2e-6 * 4e-6), rel=1e-9, abs=0)
    assert slope == pytest.approx(-2.0 / 2e-6, rel=1e-12, abs=0)
    assert cells.delay_zero(slews, [3.0, 2.0, 1.0, -1e-9])[0] == pytest.approx(8e-6, rel=1e-6, abs=0)
    assert cells.delay_zero(slews, [3.0, 2.0, 1.0, 0.5]) is None
    assert cells.delay_zero(slews, [-1.0, 2.0, 1.0, 0.5]) == (1e-6, 3.0 / 1e-6)


def test_delay_zero_takes_the_first_of_two():
    slews = [1e-6, 2e-6, 4e-6, 8e-6]
    zero, slope = cells.delay_zero(slews, [1.0, -1.0, 1.0, -1.0])
    assert zero == pytest.approx(np.sqrt(2e-12), rel=1e-9, abs=0)
    assert slope == pytest.approx(-2.0 / 1e-6, rel=1e-12, abs=0)


def finest(zero):
    return (cells.SLEW_SPAN ** (1 / (cells.POINTS - 1)) - 1) * zero / 2 ** cells.REFINE_ROUNDS


@pytest.mark.parametrize("zero", [6.8e-10, 1.2e-5])
def test_zero_beyond_reach_just_inside_and_just_past(zero):
    # the band of the absolute bound, 2 GATE_S / |slope| wide, against the finest rows the refinement places
    slope = -2 * cells.GATE_S / finest(zero)
    assert not cells.zero_beyond_reach(zero, slope * 0.999)
    assert cells.zero_beyond_reach(zero, slope * 1.001)
    assert cells.zero_beyond_reach(zero, -slope * 1.001)
    assert not cells.zero_beyond_reach(zero, 0.0)


def test_capped_top_where_the_transition_passes_the_ceiling():
    assert cells.capped_top(1e-12, 1e-7, 1e-7 * cells.RANGE_MARGIN) == 1e-12
    assert cells.capped_top(1e-12, 1e-7, 1e-7 * cells.RANGE_MARGIN * 0.999) == pytest.approx(0.999e-12, rel=1e-9,
                                                                                            abs=0)
    assert cells.capped_top(1e-12, 4e-7, 1e-7) == pytest.approx(1e-12 / (4 * cells.RANGE_MARGIN), rel=1e-9, abs=0)


# the library's slew top and its ceiling, picked over cells

def probing_study(corner, answers):
    """A study whose points are answered by answers(cell, state, slew, load), without a deck."""
    work = cells.Study(None, corner, corners.parse("tt_025C_1v80_zbb"), ["nand2_1", "inv_8"], kit.header(),
                       log=lambda text: None)
    work.states = {"nand2_1": nand2(), "inv_8": nand2()}
    work.floor = {"slew": 1e-12}

    def run_points(jobs):
        return [[[answers(cell, state, slew, load) for state in arc_states] for slew, load in points]
                for cell, arc_states, points, _ in jobs]

    work._run_points = run_points
    return work


def plans_of(cells_named):
    arcs = cells.arcs_of(["A", "B"], ["Y"], NAND2)
    return {cell: (NAND2, arcs, None, np.geomspace(cells.LOAD_MIN, 1e-13, cells.POINTS)) for cell in cells_named}


def edge(delay, slew):
    return {"delay_rise": delay, "delay_fall": delay, "slew_rise": slew, "slew_fall": slew}


@pytest.mark.parametrize("order", [("nand2_1", "inv_8"), ("inv_8", "nand2_1")])
def test_slew_top_follows_the_widest_cell_in_either_order(order):
    widths = {"nand2_1": 2e-6, "inv_8": 5e-6}
    work = probing_study(CORNER, lambda cell, state, slew, load: edge(1e-7, widths[cell]))
    found = work._slew_top(plans_of(order))
    assert found == widths
    assert work.top == pytest.approx(cells.RANGE_MARGIN * 5e-6, rel=1e-12, abs=0)


def test_slew_top_at_the_kits_corner_reaches_its_max_transition():
    work = probing_study(corners.parse("tt_025C_1v80_zbb"), lambda cell, state, slew, load: edge(1e-11, 3e-10))
    work._slew_top(plans_of(["nand2_1", "inv_8"]))
    assert work.top == pytest.approx(1.5e-9, rel=1e-9, abs=0)


@pytest.mark.parametrize("order", [("nand2_1", "inv_8"), ("inv_8", "nand2_1")])
def test_ceiling_takes_the_least_zero_beyond_reach_in_either_order(order):
    # nand2_1's delay falls through zero steeply near 4 us and inv_8's gently near 2 us, so only nand2_1's zero
    # lies beyond the reach of the refinement
    def answers(cell, state, slew, load):
        if cell == "nand2_1":
            return edge(-1e-2 * (slew - 4e-6), 1e-7)
        return edge(-1e-5 * (slew - 2e-6), 1e-7)

    work = probing_study(CORNER, answers)
    plans = plans_of(order)
    work.top = 1e-5
    for cell, (function, arcs, _, loads) in plans.items():
        plans[cell] = (function, arcs, cells.slew_axis(work.top, work.floor["slew"]), loads)
    work._slew_ceiling(plans, {"nand2_1": 1e-7, "inv_8": 1e-7})
    reach = {z["cell"]: z["ceiling"] for z in work.zeros}
    assert reach == {"nand2_1": True, "inv_8": False}
    assert work.ceiling == pytest.approx(cells.CEILING_SHARE * 4e-6, rel=0.05)
    assert work.top == work.ceiling


# the leakage floor of the DC states deck

def states_plots(pwr_amps, pb_amps):
    """Four operating points of a nand2 deck at 0.40 V: the sources' own currents, flowing out of their plus node."""
    plot = {"y_dut": np.array([0.4]), "i(vpwr_dut)": np.array([-pwr_amps]), "i(vgnd_dut)": np.array([pwr_amps]),
            "i(vpb_dut)": np.array([-pb_amps]), "i(vnb_dut)": np.array([0.0]), "i(vforce_y)": np.array([1e-6])}
    return [plot] * 4


# 1000 abstol at 0.40 V is 4e-19 W, which 0.40 V times the currents below just misses and just passes
@pytest.mark.parametrize("pwr, pb, fails", [
    (0.9e-18, 0.0, True), (1.1e-18, 0.0, False), (0.0, 0.9e-18, True), (0.0, 1.1e-18, False),
    (1e-25, 1e-15, False), (-1e-25, 1e-15, False),
])
def test_states_leakage_just_past_a_thousand_abstol(pwr, pb, fails):
    plots = states_plots(pwr, pb)
    if fails:
        with pytest.raises(CellError, match="within a thousand times abstol"):
            cells.read_states("nand2_1", CORNER, plots, ["A", "B"], ["Y"])
    else:
        found = cells.read_states("nand2_1", CORNER, plots, ["A", "B"], ["Y"])
        assert found.leakage[(1, 1)] == pytest.approx(0.4 * (pwr + pb), rel=1e-9, abs=0)
        assert found.vpwr[(1, 1)] == pytest.approx(0.4 * pwr, rel=1e-9, abs=0)
