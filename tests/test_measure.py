import math

import numpy as np
import pytest

from ridgebias import measure
from ridgebias.measure import MeasureError

VDD = 0.4


def pwl(knots, values, step=0.01):
    """Piecewise-linear waveform sampled on a grid that holds every knot."""
    t = np.round(np.arange(knots[0], knots[-1] + step / 2, step), 9)
    t = np.union1d(t, knots)
    return t, np.interp(t, knots, values)


# crossings

def test_crossing_interpolates_between_samples():
    t = np.linspace(0.0, 10.0, 11)
    v = VDD * t / 10
    assert measure.crossing(t, v, 0.23 * VDD, "rise") == pytest.approx(2.3, abs=1e-12)
    assert measure.crossing(t, v, 0.5 * VDD, "rise") == pytest.approx(5.0, abs=1e-12)
    assert measure.last_crossing(t, v, 0.77 * VDD, "rise") == pytest.approx(7.7, abs=1e-12)


def test_crossing_on_unequal_steps():
    t = np.array([0.0, 1.0, 1.5, 4.0])
    v = np.array([0.0, 0.1, 0.3, 0.4])
    assert measure.crossing(t, v, 0.2, "rise") == pytest.approx(1.25, abs=1e-12)
    assert measure.crossing(t, v, 0.32, "rise") == pytest.approx(1.5 + 2.5 * 0.2, abs=1e-12)


def test_rise_and_fall_are_told_apart():
    t, v = pwl([0, 1, 3, 5, 7, 9], [0, 0, VDD, VDD, 0, 0])
    assert measure.crossing(t, v, 0.5 * VDD, "rise") == pytest.approx(2.0, abs=1e-9)
    assert measure.crossing(t, v, 0.5 * VDD, "fall") == pytest.approx(6.0, abs=1e-9)
    assert measure.crossing(t, v, 0.25 * VDD, "fall") == pytest.approx(6.5, abs=1e-9)


def test_first_and_last_crossing_of_two_pulses():
    t, v = pwl([0, 1, 2, 3, 4, 5, 6, 7, 8], [0, 0, VDD, VDD, 0, 0, VDD, VDD, 0])
    assert measure.crossing(t, v, 0.5 * VDD, "rise") == pytest.approx(1.5, abs=1e-9)
    assert measure.last_crossing(t, v, 0.5 * VDD, "rise") == pytest.approx(5.5, abs=1e-9)
    assert measure.last_crossing(t, v, 0.5 * VDD, "fall") == pytest.approx(7.5, abs=1e-9)
    assert measure.crossing(t, v, 0.5 * VDD, "rise", after=2.0) == pytest.approx(5.5, abs=1e-9)
    assert measure.last_crossing(t, v, 0.5 * VDD, "rise", before=5.0) == pytest.approx(1.5, abs=1e-9)


def test_window_just_past_each_side_of_a_crossing():
    t, v = pwl([0, 1, 2, 3, 4, 5, 6, 7, 8], [0, 0, VDD, VDD, 0, 0, VDD, VDD, 0])
    assert measure.crossing(t, v, 0.5 * VDD, "rise", after=5.5 - 1e-6) == pytest.approx(5.5, abs=1e-9)
    with pytest.raises(MeasureError, match="no rise crossing"):
        measure.crossing(t, v, 0.5 * VDD, "rise", after=5.5 + 1e-6)
    assert measure.last_crossing(t, v, 0.5 * VDD, "rise", before=1.5 + 1e-6) == pytest.approx(1.5, abs=1e-9)
    with pytest.raises(MeasureError, match="no rise crossing"):
        measure.last_crossing(t, v, 0.5 * VDD, "rise", before=1.5 - 1e-6)


def test_waveform_that_never_crosses():
    t = np.linspace(0.0, 1.0, 50)
    v = np.full_like(t, 0.49 * VDD)
    with pytest.raises(MeasureError, match="no rise crossing"):
        measure.crossing(t, v, 0.5 * VDD, "rise")
    with pytest.raises(MeasureError, match="no fall crossing"):
        measure.last_crossing(t, v, 0.5 * VDD, "fall")


def test_rising_waveform_has_no_fall_crossing():
    t = np.linspace(0.0, 1.0, 11)
    with pytest.raises(MeasureError, match="no fall crossing"):
        measure.crossing(t, VDD * t, 0.5 * VDD, "fall")


def test_unknown_edge():
    t = np.linspace(0.0, 1.0, 11)
    with pytest.raises(MeasureError, match="rise or fall"):
        measure.crossing(t, VDD * t, 0.5 * VDD, "up")
    with pytest.raises(MeasureError, match="rise or fall"):
        measure.slew(t, VDD * t, "up", VDD, 0.2, 0.8)


# garbled waveforms

def test_non_monotonic_time():
    t = np.array([0.0, 1.0, 0.9, 2.0])
    with pytest.raises(MeasureError, match="monotonic"):
        measure.crossing(t, np.array([0.0, 0.1, 0.3, 0.4]), 0.2, "rise")


@pytest.mark.parametrize("where", ["time", "value"])
def test_nan_in_waveform(where):
    t = np.linspace(0.0, 1.0, 11)
    v = VDD * t
    if where == "time":
        t[4] = np.nan
    else:
        v[4] = np.nan
    with pytest.raises(MeasureError, match="non-finite"):
        measure.crossing(t, v, 0.5 * VDD, "rise")
    with pytest.raises(MeasureError, match="non-finite"):
        measure.integral(t, v, 0.1, 0.9)


def test_mismatched_lengths():
    with pytest.raises(MeasureError, match="equal"):
        measure.crossing(np.linspace(0, 1, 11), np.linspace(0, 1, 10), 0.5, "rise")
    with pytest.raises(MeasureError, match="equal"):
        measure.value_at(np.linspace(0, 1, 11), np.linspace(0, 1, 12), 0.5)


def test_too_short_or_not_flat():
    with pytest.raises(MeasureError, match="two points"):
        measure.crossing([0.0], [0.0], 0.5, "rise")
    with pytest.raises(MeasureError, match="1-d"):
        measure.crossing(np.zeros((2, 3)), np.zeros((2, 3)), 0.5, "rise")


# delay

def test_delay_of_a_delayed_ramp():
    t, vin = pwl([0, 1, 3, 10], [0, 0, VDD, VDD])
    _, vout = pwl([0, 2.5, 4.5, 10], [VDD, VDD, 0, 0])
    assert measure.delay(t, vin, vout, "rise", "fall", VDD, 0.5, 0.5) == pytest.approx(1.5, abs=1e-9)
    assert measure.delay(t, vin, vout, "rise", "fall", VDD, 0.3, 0.6) == pytest.approx(3.3 - 1.6, abs=1e-9)


def test_delay_of_both_edges_inside_their_windows():
    t, vin = pwl([0, 1, 2, 6, 7, 12], [0, 0, VDD, VDD, 0, 0])
    _, vout = pwl([0, 1.5, 2.5, 8, 8.5, 12], [VDD, VDD, 0, 0, VDD, VDD])
    assert measure.delay(t, vin, vout, "rise", "fall", VDD, 0.5, 0.5, 0.5, 5.0) == pytest.approx(0.5, abs=1e-9)
    assert measure.delay(t, vin, vout, "fall", "rise", VDD, 0.5, 0.5, 5.0, 12.0) == pytest.approx(1.75, abs=1e-9)


def test_output_ahead_of_a_slow_input_gives_a_negative_delay():
    t, vin = pwl([0, 10, 20], [0, VDD, VDD])
    _, vout = pwl([0, 2, 3, 20], [VDD, VDD, 0, 0])
    assert measure.delay(t, vin, vout, "rise", "fall", VDD, 0.5, 0.5, after=0.0) == pytest.approx(-2.5, abs=1e-9)


def test_delay_takes_the_last_output_crossing_after_a_glitch():
    t, vin = pwl([0, 1, 2, 10], [0, 0, VDD, VDD])
    _, vout = pwl([0, 1.2, 1.4, 1.6, 3, 4, 10], [VDD, VDD, 0.3 * VDD, VDD, VDD, 0, 0])
    assert measure.delay(t, vin, vout, "rise", "fall", VDD, 0.5, 0.5) == pytest.approx(3.5 - 1.5, abs=1e-9)


def test_delay_without_an_output_edge():
    t, vin = pwl([0, 1, 2, 10], [0, 0, VDD, VDD])
    vout = np.full_like(t, 0.6 * VDD)
    with pytest.raises(MeasureError, match="no fall crossing"):
        measure.delay(t, vin, vout, "rise", "fall", VDD, 0.5, 0.5)


@pytest.mark.parametrize("thresholds", [(0.0, 0.5), (0.5, 1.0), (-0.1, 0.5)])
def test_delay_thresholds_outside_the_swing(thresholds):
    t, vin = pwl([0, 1, 2, 10], [0, 0, VDD, VDD])
    with pytest.raises(MeasureError, match="inside the swing"):
        measure.delay(t, vin, VDD - vin, "rise", "fall", VDD, *thresholds)


# slew

def test_slew_of_a_rising_and_a_falling_ramp():
    t, v = pwl([0, 1, 6, 10, 12, 20], [0, 0, VDD, VDD, 0, 0])
    assert measure.slew(t, v, "rise", VDD, 0.2, 0.8, 1.0, 0, 8) == pytest.approx(3.0, abs=1e-9)
    assert measure.slew(t, v, "rise", VDD, 0.2, 0.8, 0.5, 0, 8) == pytest.approx(6.0, abs=1e-9)
    assert measure.slew(t, v, "fall", VDD, 0.2, 0.8, 1.0, 8, 20) == pytest.approx(1.2, abs=1e-9)
    assert measure.slew(t, v, "fall", VDD, 0.2, 0.8, 0.5, 8, 20) == pytest.approx(2.4, abs=1e-9)
    assert measure.slew(t, v, "rise", VDD, 0.1, 0.9, 1.0, 0, 8) == pytest.approx(4.0, abs=1e-9)


def test_slew_without_the_upper_threshold():
    t, v = pwl([0, 1, 6, 10], [0, 0, 0.7 * VDD, 0.7 * VDD])
    with pytest.raises(MeasureError, match="no rise crossing"):
        measure.slew(t, v, "rise", VDD, 0.2, 0.8)


@pytest.mark.parametrize("lower, upper", [(0.8, 0.2), (0.5, 0.5), (0.0, 0.8), (0.2, 1.0)])
def test_slew_thresholds_out_of_order(lower, upper):
    t, v = pwl([0, 1, 6, 10], [0, 0, VDD, VDD])
    with pytest.raises(MeasureError, match="thresholds"):
        measure.slew(t, v, "rise", VDD, lower, upper)


def test_slew_thresholds_just_in_order():
    t, v = pwl([0, 1, 6, 10], [0, 0, VDD, VDD])
    assert measure.slew(t, v, "rise", VDD, 0.5, 0.5 + 1e-6) == pytest.approx(5e-6, rel=1e-3)


@pytest.mark.parametrize("derate", [0.0, -0.5])
def test_slew_derate_not_positive(derate):
    t, v = pwl([0, 1, 6, 10], [0, 0, VDD, VDD])
    with pytest.raises(MeasureError, match="derate"):
        measure.slew(t, v, "rise", VDD, 0.2, 0.8, derate)


# time points on an edge

def test_edge_points_counts_the_samples_between_the_thresholds_of_the_last_edge():
    # sampled every 0.1 s: a first rise whose thresholds fall on samples (1.4 and 2.6 s), a fall, and a second rise
    # whose thresholds fall between them (21.35 and 22.55 s)
    t = np.round(np.arange(0.0, 30.0001, 0.1), 9)
    v = np.interp(t, [0, 1, 3, 10, 12, 20.95, 22.95, 30], [0, 0, VDD, VDD, 0, 0, VDD, VDD])
    assert measure.edge_points(t, v, "rise", VDD, 0.2, 0.8) == 12
    assert measure.edge_points(t, v, "rise", VDD, 0.2, 0.8, 0, 8) == 11
    assert measure.edge_points(t, v, "fall", VDD, 0.2, 0.8) == 11
    assert measure.edge_points(t, v, "rise", VDD, 0.25, 0.8, 0, 8) == 10


def test_edge_points_of_an_edge_one_sample_wide():
    t, v = np.array([0.0, 1.0, 2.0, 3.0]), np.array([0.0, 0.0, VDD, VDD])
    assert measure.edge_points(t, v, "rise", VDD, 0.2, 0.8) == 0


def test_edge_points_without_the_edge_or_with_a_garbled_input_fails():
    t, v = pwl([0, 1, 6, 10], [0, 0, 0.7 * VDD, 0.7 * VDD])
    with pytest.raises(MeasureError, match="no rise crossing"):
        measure.edge_points(t, v, "rise", VDD, 0.2, 0.8)
    with pytest.raises(MeasureError, match="edge must be rise or fall"):
        measure.edge_points(t, v, "up", VDD, 0.2, 0.8)
    with pytest.raises(MeasureError, match="thresholds"):
        measure.edge_points(t, v, "rise", VDD, 0.8, 0.2)
    with pytest.raises(MeasureError, match="non-finite"):
        measure.edge_points(t, np.where(t > 5, np.nan, v), "rise", VDD, 0.2, 0.8)


# settled levels

def test_settled_high_just_past_each_side_of_the_limit():
    assert not measure.settled(0.899 * VDD, VDD, 1)
    assert measure.settled(0.901 * VDD, VDD, 1)


def test_settled_low_just_past_each_side_of_the_limit():
    assert not measure.settled(0.101 * VDD, VDD, 0)
    assert measure.settled(0.099 * VDD, VDD, 0)


def test_settled_with_a_tighter_margin():
    assert not measure.settled(0.979 * VDD, VDD, True, 0.02)
    assert measure.settled(0.981 * VDD, VDD, True, 0.02)
    assert not measure.settled(0.021 * VDD, VDD, False, 0.02)
    assert measure.settled(0.019 * VDD, VDD, False, 0.02)


def test_settled_garbled_inputs():
    with pytest.raises(MeasureError, match="supply"):
        measure.settled(0.1, 0.0, 1)
    with pytest.raises(MeasureError, match="not finite"):
        measure.settled(math.nan, VDD, 1)
    with pytest.raises(MeasureError, match="margin"):
        measure.settled(0.1, VDD, 1, 0.5)


# integral

def test_integral_of_piecewise_linear_with_window_ends_between_samples():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    y = np.array([0.0, 2.0, 2.0, -1.0, 0.0])
    assert measure.integral(t, y, 0.5, 3.5) == pytest.approx(0.75 + 2.0 + 0.5 - 0.375, abs=1e-12)
    assert measure.integral(t, y, 1.25, 1.75) == pytest.approx(1.0, abs=1e-12)
    assert measure.integral(t, y, 0.0, 4.0) == pytest.approx(1.0 + 2.0 + 0.5 - 0.5, abs=1e-12)


def test_integral_of_a_sine_against_its_analytic_value():
    t = np.linspace(0.0, 2 * np.pi, 4001)
    start, end = 0.3037, 4.1113
    expected = math.cos(start) - math.cos(end)
    assert measure.integral(t, np.sin(t), start, end) == pytest.approx(expected, rel=1e-5)


@pytest.mark.parametrize("start, end", [(-0.1, 2.0), (1.0, 4.1), (2.0, 2.0), (3.0, 1.0), (5.0, 6.0)])
def test_integral_window_outside_the_waveform(start, end):
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    with pytest.raises(MeasureError, match="window"):
        measure.integral(t, np.ones_like(t), start, end)


# ramp and value

def test_ramp_time_of_a_slew_index():
    assert measure.ramp_time(0.3, 0.2, 0.8) == pytest.approx(0.5, rel=1e-6, abs=0)
    assert measure.ramp_time(0.3, 0.2, 0.8, 0.5) == pytest.approx(0.25, rel=1e-6, abs=0)
    assert measure.ramp_time(0.3, 0.1, 0.9) == pytest.approx(0.375, rel=1e-6, abs=0)


@pytest.mark.parametrize("derate", [1.0, 0.5])
def test_ramp_time_round_trip_through_slew(derate):
    index = 0.37
    full = measure.ramp_time(index, 0.2, 0.8, derate)
    t, v = pwl([0, 1, 1 + full, 5], [0, 0, VDD, VDD], step=1e-3)
    assert measure.slew(t, v, "rise", VDD, 0.2, 0.8, derate) == pytest.approx(index, rel=1e-9)


def test_ramp_time_garbled_inputs():
    with pytest.raises(MeasureError, match="thresholds"):
        measure.ramp_time(0.3, 0.8, 0.2)
    with pytest.raises(MeasureError, match="positive"):
        measure.ramp_time(0.3, 0.2, 0.8, 0.0)
    with pytest.raises(MeasureError, match="positive"):
        measure.ramp_time(-0.3, 0.2, 0.8)


def test_value_at():
    t = np.array([0.0, 1.0, 3.0])
    v = np.array([0.0, 0.2, 0.4])
    assert measure.value_at(t, v, 2.0) == pytest.approx(0.3, rel=1e-6, abs=0)
    assert measure.value_at(t, v, 3.0) == pytest.approx(0.4, rel=1e-6, abs=0)
    with pytest.raises(MeasureError, match="outside"):
        measure.value_at(t, v, 3.0001)
    with pytest.raises(MeasureError, match="outside"):
        measure.value_at(t, v, -0.0001)


def test_level_exactly_at_the_limit_counts_as_within():
    from ridgebias import measure as m
    assert m.settled(0.36, 0.4, 1)
    assert m.settled(0.04, 0.4, 0)


# settling against a DC level off the rail

@pytest.mark.parametrize("final, level, start, inside", [
    (0.3724, 0.38, 0.0, True), (0.3716, 0.38, 0.0, False), (0.3876, 0.38, 0.0, True), (0.3884, 0.38, 0.0, False),
    (0.0276, 0.02, 0.4, True), (0.0284, 0.02, 0.4, False), (0.0124, 0.02, 0.4, True), (0.0116, 0.02, 0.4, False),
])
def test_reached_just_inside_and_past_two_percent_of_the_swing(final, level, start, inside):
    assert measure.reached(final, level, start, 0.02) is inside


@pytest.mark.parametrize("final, level, start, margin, message", [
    (0.1, 0.2, 0.2, 0.02, "no swing"),
    (float("nan"), 0.38, 0.0, 0.02, "not all finite"),
    (0.38, float("inf"), 0.0, 0.02, "not all finite"),
    (0.38, 0.38, 0.0, 0.0, "margin"),
    (0.38, 0.38, 0.0, 0.5, "margin"),
])
def test_reached_with_garbled_levels_fails(final, level, start, margin, message):
    with pytest.raises(measure.MeasureError, match=message):
        measure.reached(final, level, start, margin)
