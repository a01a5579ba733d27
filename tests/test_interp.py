import math

import numpy as np
import pytest

from ridgebias.interp import InterpolationError, bilinear, largest_load

SLEWS = [0.01, 0.05, 0.2]
LOADS = [0.001, 0.004, 0.02, 0.08]
TABLE = [
    [0.021, 0.034, 0.078, 0.245],
    [0.039, 0.051, 0.097, 0.262],
    [0.102, 0.118, 0.171, 0.349],
]


def by_hand(i, j, x, y):
    """Textbook bilinear form on the cell whose lower corner is (i, j), chosen by the caller."""
    x1, x2 = SLEWS[i], SLEWS[i + 1]
    y1, y2 = LOADS[j], LOADS[j + 1]
    f = TABLE
    return (f[i][j] * (x2 - x) * (y2 - y) + f[i + 1][j] * (x - x1) * (y2 - y)
            + f[i][j + 1] * (x2 - x) * (y - y1) + f[i + 1][j + 1] * (x - x1) * (y - y1)) / ((x2 - x1) * (y2 - y1))


def test_corners_all_differ():
    corners = [TABLE[0][0], TABLE[0][-1], TABLE[-1][0], TABLE[-1][-1]]
    assert len(set(corners)) == 4
    assert len({v for row in TABLE for v in row}) == 12


@pytest.mark.parametrize("i", range(3))
@pytest.mark.parametrize("j", range(4))
def test_exact_at_grid_points(i, j):
    assert bilinear(SLEWS, LOADS, TABLE, SLEWS[i], LOADS[j]) == pytest.approx(TABLE[i][j], abs=1e-15)


@pytest.mark.parametrize("i, j, x, y", [
    (0, 0, 0.03, 0.002),
    (0, 1, 0.013, 0.017),
    (1, 1, 0.11, 0.009),
    (1, 2, 0.17, 0.05),
    (1, 2, 0.199, 0.079),
    (0, 2, 0.04, 0.07),
    (1, 0, 0.06, 0.0035),
])
def test_off_the_grid_in_both_axes(i, j, x, y):
    assert SLEWS[i] < x < SLEWS[i + 1] and LOADS[j] < y < LOADS[j + 1]
    assert bilinear(SLEWS, LOADS, TABLE, x, y) == pytest.approx(by_hand(i, j, x, y), rel=1e-12)


def test_last_interval_of_each_axis_alone():
    assert bilinear(SLEWS, LOADS, TABLE, 0.15, LOADS[1]) == pytest.approx(
        TABLE[1][1] + (0.15 - 0.05) / 0.15 * (TABLE[2][1] - TABLE[1][1]), rel=1e-12)
    assert bilinear(SLEWS, LOADS, TABLE, SLEWS[0], 0.05) == pytest.approx(
        TABLE[0][2] + (0.05 - 0.02) / 0.06 * (TABLE[0][3] - TABLE[0][2]), rel=1e-12)


def test_centre_of_the_last_cell():
    expected = (TABLE[1][2] + TABLE[1][3] + TABLE[2][2] + TABLE[2][3]) / 4
    assert bilinear(SLEWS, LOADS, TABLE, 0.125, 0.05) == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("i, j, x, y", [
    (1, 2, 0.3, 0.1),
    (0, 0, 0.002, 0.0004),
    (0, 2, 0.001, 0.12),
    (1, 0, 0.26, 0.0002),
    (1, 1, 0.25, 0.01),
    (0, 2, 0.03, 0.1),
])
def test_linear_extrapolation_from_the_edge_cell(i, j, x, y):
    assert bilinear(SLEWS, LOADS, TABLE, x, y) == pytest.approx(by_hand(i, j, x, y), rel=1e-12)


def test_extrapolation_is_a_straight_line_along_each_axis():
    step = (TABLE[2][3] - TABLE[1][3]) / (SLEWS[2] - SLEWS[1])
    for x in (0.25, 0.4, 1.0):
        assert bilinear(SLEWS, LOADS, TABLE, x, LOADS[3]) == pytest.approx(TABLE[2][3] + step * (x - 0.2), rel=1e-12)
    step = (TABLE[0][1] - TABLE[0][0]) / (LOADS[1] - LOADS[0])
    for y in (0.0, 0.0005):
        assert bilinear(SLEWS, LOADS, TABLE, SLEWS[0], y) == pytest.approx(TABLE[0][0] + step * (y - 0.001), rel=1e-12)


def test_array_and_list_inputs_agree():
    a = bilinear(SLEWS, LOADS, TABLE, 0.07, 0.03)
    b = bilinear(np.array(SLEWS), np.array(LOADS), np.array(TABLE), 0.07, 0.03)
    assert a == b


@pytest.mark.parametrize("values", [np.array(TABLE).T, np.array(TABLE)[:, :3], np.array(TABLE)[:2], [TABLE]])
def test_shape_that_disagrees_with_the_indices(values):
    with pytest.raises(InterpolationError, match="shape"):
        bilinear(SLEWS, LOADS, values, 0.07, 0.03)


@pytest.mark.parametrize("slews, loads", [
    ([0.01, 0.05, 0.05], LOADS),
    ([0.01, 0.2, 0.05], LOADS),
    (SLEWS, [0.001, 0.004, 0.004, 0.08]),
    (SLEWS, [0.08, 0.02, 0.004, 0.001]),
    ([0.01, math.nan, 0.2], LOADS),
])
def test_index_that_does_not_rise(slews, loads):
    with pytest.raises(InterpolationError, match="rise strictly"):
        bilinear(slews, loads, TABLE, 0.07, 0.03)


def test_single_point_index():
    with pytest.raises(InterpolationError, match="two points"):
        bilinear([0.01], LOADS, [TABLE[0]], 0.01, 0.03)


def test_non_finite_lookup_or_table():
    with pytest.raises(InterpolationError, match="not finite"):
        bilinear(SLEWS, LOADS, TABLE, math.nan, 0.03)
    with pytest.raises(InterpolationError, match="not finite"):
        bilinear(SLEWS, LOADS, TABLE, 0.07, math.inf)
    garbled = np.array(TABLE)
    garbled[2, 1] = math.nan
    with pytest.raises(InterpolationError, match="non-finite"):
        bilinear(SLEWS, LOADS, garbled, 0.07, 0.03)


# the largest load within a limit, as the library's max_capacitance is found

def row_at(slew):
    return [bilinear(SLEWS, LOADS, TABLE, slew, load) for load in LOADS]


def crossing(row, j, limit):
    return LOADS[j] + (limit - row[j]) / (row[j + 1] - row[j]) * (LOADS[j + 1] - LOADS[j])


# the slew limit and the crossing inside the last interval of each axis, then both inside the first intervals
@pytest.mark.parametrize("slew, limit, j", [(0.15, 0.3, 2), (0.03, 0.06, 1)])
def test_largest_load_off_the_grid_in_both_axes(slew, limit, j):
    row = row_at(slew)
    assert row[j] < limit < row[j + 1]
    found = largest_load(SLEWS, LOADS, TABLE, slew, limit)
    assert found == pytest.approx(crossing(row, j, limit), rel=1e-12)
    assert LOADS[j] < found < LOADS[j + 1]
    assert bilinear(SLEWS, LOADS, TABLE, slew, found) == pytest.approx(limit, rel=1e-12)


def test_largest_load_just_inside_and_just_past():
    found = largest_load(SLEWS, LOADS, TABLE, 0.15, 0.3)
    assert bilinear(SLEWS, LOADS, TABLE, 0.15, found * (1 - 1e-9)) <= 0.3
    assert bilinear(SLEWS, LOADS, TABLE, 0.15, found * (1 + 1e-9)) > 0.3


def test_largest_load_never_reached_and_passed_at_once():
    assert largest_load(SLEWS, LOADS, TABLE, 0.2, 0.35) == LOADS[-1]
    assert largest_load(SLEWS, LOADS, TABLE, 0.2, TABLE[2][0] * 0.999) is None


@pytest.mark.parametrize("flip", [False, True])
def test_largest_load_takes_the_worst_slew_in_either_order(flip):
    # the row that passes the limit first is the first slew index in one order and the last in the other
    early, late = [0.02, 0.05, 0.08, 0.40], [0.03, 0.06, 0.09, 0.12]
    limit = 0.095
    table = [late, early] if flip else [early, late]
    found = largest_load([0.01, 0.2], LOADS, table, 0.2, limit)
    assert crossing(early, 2, limit) < crossing(late, 2, limit)
    assert found == pytest.approx(crossing(early, 2, limit), rel=1e-12)


def test_largest_load_slew_limit_outside_the_index_fails():
    with pytest.raises(InterpolationError, match="outside the slew index"):
        largest_load(SLEWS, LOADS, TABLE, 0.25, 0.3)


@pytest.mark.parametrize("values", [[[0.1, float("nan"), 0.3, 0.4]] * 3, [[0.1, 0.2]] * 3])
def test_largest_load_garbled_table_fails(values):
    with pytest.raises(InterpolationError):
        largest_load(SLEWS, LOADS, values, 0.1, 0.3)
