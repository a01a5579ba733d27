import math
from pathlib import Path

import numpy as np
import pytest
from scipy import integrate

from ridgebias import devices as d, generator as g, raw

CASES = Path(__file__).resolve().parent / "cases"
VGS = np.round(np.arange(-0.3, 0.8001, 0.005), 3)
TRUTH = {"vth": 0.6, "vth_tc": -1.5e-3, "i0_power": 0.5, "m": 1.35}


def model_current(values, temp, vds=0.4, area=1 / 0.15, vgs=VGS):
    return np.exp(d.log_current(values, area, temp, vgs, vds))


def with_floor_and_bend(current, floor=1e-14, knee=2e-7):
    # a leakage floor below and a softer slope above the knee, as moderate inversion gives
    return floor + current / (1 + (current / knee) ** 4) ** 0.125


def curve_set(values=TRUTH, vds=0.4, vbs=0.0, area=1 / 0.15):
    return {t: d.Curve(t, vds, vbs, VGS.copy(), with_floor_and_bend(model_current(values, t, vds, area)))
            for t in d.TEMPS}


# window

def stepped(slopes, floor_points=20):
    """A curve whose log10 slope is slopes[k] over the k-th run of 20 points, after a flat floor."""
    log = [-14.0] * floor_points
    for slope in slopes:
        for _ in range(20):
            log.append(log[-1] + slope * 0.005)
    vgs = np.arange(len(log)) * 0.005
    return vgs, 10 ** np.array(log)


def test_window_keeps_slopes_within_three_percent_of_the_steepest():
    vgs, current = stepped([10.0, 10.0, 11.0, 12.0, 12.0 / 1.029, 12.0 / 1.031, 6.0])
    found = d.window(vgs, current)
    slope = np.gradient(np.log10(current), vgs)
    assert np.all(slope[found.start:found.stop] >= 12.0 / 1.03)
    # the run at 1/1.029 of the steepest is in, the one at 1/1.031 is out
    assert found.stop == 20 + 100
    assert found.start == 20 + 60
    assert found.swing == pytest.approx(1 / 12.0, rel=1e-9, abs=0)


def test_window_starts_a_hundred_times_above_the_floor():
    vgs, current = stepped([10.0] * 5 + [5.0])
    found = d.window(vgs, current)
    # each run of 20 points at 10 decades a volt climbs one decade
    assert found.start == 20 + 39
    floor = current.min()
    assert current[found.start] >= 100 * floor
    assert current[found.start - 1] < 100 * floor


def test_window_point_just_below_a_hundred_times_the_floor_is_left_out():
    vgs, current = stepped([10.0] * 5 + [5.0])
    floor = current.min()
    base = d.window(vgs, current).start
    nudged = current.copy()
    nudged[base] = 99.9 * floor
    assert d.window(vgs, nudged).start > base
    nudged[base] = 100.1 * floor
    assert d.window(vgs, nudged).start <= base


def test_window_leaves_out_points_below_the_least_current():
    vgs, current = stepped([10.0] * 6 + [5.0])
    low = current * 1e-4
    found = d.window(vgs, low)
    # the floor sits at 1e-18 A, so the least current of 1e-15 A and not a hundred times the floor bounds the window
    assert low[found.start] >= d.LEAST_CURRENT
    assert low[found.start - 1] < d.LEAST_CURRENT
    assert found.start == 20 + 59


@pytest.mark.parametrize("change", ["nan", "backwards", "negative", "short"])
def test_window_refuses_a_garbled_sweep(change):
    vgs, current = stepped([10.0, 12.0, 6.0])
    if change == "nan":
        current[30] = np.nan
    elif change == "backwards":
        vgs[30], vgs[31] = vgs[31], vgs[30]
    elif change == "negative":
        current[5] = -1e-15
    else:
        vgs, current = vgs[:10], current[:10]
    with pytest.raises(d.DeviceError):
        d.window(vgs, current)


def test_window_that_reaches_the_end_of_the_sweep_fails():
    vgs, current = stepped([10.0, 12.0])
    with pytest.raises(d.DeviceError, match="end of the sweep"):
        d.window(vgs, current)


def test_window_of_four_points_fails():
    slopes = [0.0] * 20 + [10.0] * 60 + [12.0] * 4 + [8.0] * 20
    log = -14.0 + np.cumsum(slopes) * 0.005
    # only three central slopes reach 12 / 1.03
    with pytest.raises(d.DeviceError, match="fewer than"):
        d.window(np.arange(len(log)) * 0.005, 10 ** log)


# fit

def test_fit_recovers_the_equation_and_predicts_the_unseen_temperatures():
    fit = d.fit_curve(curve_set(), 1 / 0.15)
    # the window admits slopes 5% off the steepest, so floor and bend still leave a few percent at its ends
    assert fit.values["vth"] == pytest.approx(TRUTH["vth"], rel=0, abs=1e-3)
    assert fit.values["vth_tc"] == pytest.approx(TRUTH["vth_tc"], rel=0.01, abs=0)
    assert fit.values["m"] == pytest.approx(TRUTH["m"], rel=0.01, abs=0)
    assert fit.values["i0_power"] == pytest.approx(TRUTH["i0_power"], rel=0, abs=0.05)
    assert fit.unseen[0] < d.UNSEEN_LIMIT


def test_fit_needs_every_temperature():
    curves = curve_set()
    del curves[50.0]
    with pytest.raises(d.DeviceError, match="50 C"):
        d.fit_curve(curves, 1 / 0.15)


def case_curves():
    device = d.device_for(d.devices_of(), "PBB M_A2")
    found = {}
    for temp in d.TEMPS:
        name = f"device_a2_{'n' if temp < 0 else ''}{abs(temp):02.0f}C.raw"
        found[temp] = d.read_sweep(raw.read(CASES / name)[0], device, temp, ((0.20, 0.0),))[0]
    return device, found


def test_slope_factor_of_m_a2_against_two_points_of_its_curve():
    device, curves = case_curves()
    fit = d.fit_curve(curves, device.area)
    c = curves[25.0]
    low, high = d.window(c.vgs, c.current).start, d.window(c.vgs, c.current).stop - 1
    # m = (V2 - V1) / (vT ln(I2 / I1)), from the ends of the 25 C window
    hand = (c.vgs[high] - c.vgs[low]) / (d.thermal_voltage(25.0) * math.log(c.current[high] / c.current[low]))
    assert fit.values["m"] == pytest.approx(hand, rel=0.02, abs=0)
    assert 1.2 < hand < 1.5
    assert fit.unseen[0] <= d.UNSEEN_LIMIT


def test_read_sweep_without_its_current_fails():
    device, _ = case_curves()
    plot = raw.read(CASES / "device_a2_25C.raw")[0]
    with pytest.raises(d.DeviceError, match="i\\(vd1\\)"):
        d.read_sweep(plot, device, 25.0, ((0.20, 0.0), (0.40, 0.0)))


# worst and interpolation

def fake(vth_by_drain, unseen=(0.01, 5.0), m=1.3, power=0.0, vth_tc=-1e-3, vbs=0.0):
    return {(vds, vbs): d.CurveFit(vds, vbs, {"vth": vth, "vth_tc": vth_tc, "i0_power": power, "m": m + vds / 10},
                                   {}, {}, {5.0: 0.0, 50.0: 0.0, unseen[1]: unseen[0]})
            for vds, vth in vth_by_drain.items()}


def device_fit(fits, label="pfet_01v8_hvt"):
    return d.DeviceFit(d.Device(label, 1.0, 0.15, ("PBB M_A2",)), fits, 0.05, 0.0, 0.2, 0.0, 0.6)


@pytest.mark.parametrize("order", [1, -1])
def test_device_unseen_picks_the_worst_bias_in_either_order(order):
    fits = {**fake({0.1: 0.6}, (0.02, 5.0)), **fake({0.4: 0.58}, (0.04, 50.0))}
    items = list(fits.items())[::order]
    found = device_fit(dict(items)).unseen
    assert found == (0.04, 50.0, (0.4, 0.0))


@pytest.mark.parametrize("order", [1, -1])
def test_worst_unseen_over_devices_in_either_order(order):
    a = device_fit(fake({0.1: 0.6}, (0.045, 5.0)), "pfet_01v8_hvt")
    b = device_fit(fake({0.1: 0.6}, (0.051, 50.0)), "nfet_01v8")
    assert d.worst_unseen([a, b][::order]) == (0.051, "nfet_01v8 1/0.15")
    assert not b.passes and a.passes


def test_operating_point_between_drains_and_in_the_last_interval():
    fit = device_fit(fake({0.05: 0.70, 0.20: 0.68, 0.60: 0.65, 0.80: 0.61}))
    vth, m, log_i0 = fit.operating(0.125, 50.0)
    # halfway between 0.05 and 0.20 V, each threshold moved by -1 mV/K over 25 K
    assert vth == pytest.approx(0.69 - 0.025, rel=1e-9, abs=0)
    assert m == pytest.approx(1.3 + 0.0125, rel=1e-9, abs=0)
    assert log_i0 == pytest.approx(math.log(d.UNIT_CURRENT / 0.15), rel=1e-9, abs=0)
    vth, m, _ = fit.operating(0.75, -15.0)
    assert vth == pytest.approx(0.65 + 0.75 * (0.61 - 0.65) + 0.04, rel=1e-9, abs=0)
    assert m == pytest.approx(1.3 + 0.075, rel=1e-9, abs=0)
    with pytest.raises(d.DeviceError, match="outside"):
        fit.operating(0.9, 25.0)


def test_current_from_a_fit_against_a_hand_calculation():
    sink = d.DeviceFit(d.Device("nfet_01v8", 0.42, 20.0, ("PBB M_B2",)),
                       fake({0.2: 0.50, 0.3: 0.48}, m=1.5, power=1.0), 0, 0, 0, 0, 0.5)
    # at VDS = 0.225 V: Vth 0.495 V at 25 C less 25 mV at 50 C, m 1.5 + 0.0225, I0 100 nA * 0.021 * (323.15/298.15)
    vt = 8.617333262e-5 * 323.15
    hand = 100e-9 * 0.021 * (323.15 / 298.15) * math.exp((0.0 - 0.470) / (1.5225 * vt)) * (1 - math.exp(-0.225 / vt))
    assert sink.current(0.0, 0.225, 50.0) == pytest.approx(hand, rel=1e-9, abs=0)
    # 2.276e-9 A * exp(-11.086) * 0.99969
    assert hand == pytest.approx(3.488e-14, rel=1e-3, abs=0)


@pytest.mark.parametrize("total,floor,expected", [(5e-15, 1e-15, (4e-15, 1e-15)), (1e-15, 2e-15, (0.0, 1e-15))])
def test_split_current_into_channel_and_junction(total, floor, expected):
    assert d.split_current(total, floor) == pytest.approx(expected, rel=1e-12, abs=0)


@pytest.mark.parametrize("total,floor", [(0.0, 1e-15), (1e-15, float("nan")), (-1e-15, 1e-16)])
def test_split_of_a_garbled_current_fails(total, floor):
    with pytest.raises(d.DeviceError, match="can't be split"):
        d.split_current(total, floor)


def test_reference_level_balances_eq_3():
    vdd, temp, m, gamma, eta, ratio = 0.4, 25.0, 1.5, 0.3, 0.1, 2.0
    vt = d.thermal_voltage(temp)
    for drain in (0.0, eta):
        x = d.reference_level(vdd, temp, m, gamma, drain, ratio)
        left = (-x + (gamma + drain) * (vdd - x)) / (m * vt) + math.log(1 - math.exp(-(vdd - x) / vt))
        right = math.log(ratio) + (1 + drain) * x / (m * vt) + math.log(1 - math.exp(-x / vt))
        assert left == pytest.approx(right, rel=1e-6, abs=1e-9)
        assert 0 < x < vdd / 2
    # a wider M_A1 lowers the voltage across it
    assert d.reference_level(vdd, temp, m, gamma, 0.0, 4.0) < d.reference_level(vdd, temp, m, gamma, 0.0, 2.0)


def test_reference_level_without_a_root_fails():
    with pytest.raises(d.DeviceError, match="no root"):
        d.reference_level(0.4, 25.0, 1.5, 0.3, 0.0, 1e-30)


def test_eta_and_gamma_from_thresholds():
    fits = {}
    for vds in (0.05, 0.4, 0.8):
        fits.update(fake({vds: 0.7 - 0.06 * vds}))
    for vbs in (0.2, 0.4):
        fits.update(fake({0.8: 0.7 - 0.06 * 0.8 - 0.24 * vbs}, vbs=vbs))
    eta, _, gamma, _, vth0 = d.coefficients(fits)
    assert (eta, gamma, vth0) == pytest.approx((0.06, 0.24, 0.7), rel=1e-6, abs=0)
    with pytest.raises(d.DeviceError, match="two drain"):
        d.coefficients(fake({0.8: 0.6}))


# eq. 10 and its NBB counterpart

def test_pbb_vth0_balances_the_two_currents_at_half_the_supply():
    sensing = device_fit(fake({0.1: 0.70, 0.3: 0.69}, m=1.33))
    sink = d.DeviceFit(d.Device("nfet_01v8", 0.42, 20.0, ("PBB M_B2",)),
                       fake({0.1: 0.48, 0.3: 0.47}, m=1.56, power=0.4), 0, 0, 0, 0, 0.48)
    vdd, vn1, temp = 0.4, 0.33, 50.0
    vth0 = d.pbb_vth0(vdd, vn1, temp, sensing, sink, 3)
    # with M_A2's threshold at vth0 the two subthreshold currents are equal at V_N2 = VDD/2
    _, mp, log_p = sensing.operating(0.2, temp)
    vthn, mn, log_n = sink.operating(0.2, temp)
    vt = d.thermal_voltage(temp)
    up = log_p + (vdd - vn1 - vth0) / (mp * vt)
    down = math.log(3) + log_n + (0 - vthn) / (mn * vt)
    assert up == pytest.approx(down, rel=1e-12, abs=0)
    assert vth0 == pytest.approx(vdd - vn1 + vthn * mp / mn + mp * vt * (log_p - log_n - math.log(3)),
                                 rel=1e-12, abs=0)


def test_nbb_vth0_balances_the_two_currents_at_half_the_supply():
    sensing = d.DeviceFit(d.Device("nfet_01v8", 0.65, 0.15, ("NBB M_A2",)), fake({0.1: 0.64, 0.3: 0.63}, m=1.45),
                          0, 0, 0, 0, 0.64)
    sink = d.DeviceFit(d.Device("pfet_01v8", 1.0, 4.0, ("NBB M_B2",)), fake({0.1: 0.84, 0.3: 0.83}, m=1.37),
                       0, 0, 0, 0, 0.84)
    vdd, vn1, temp = 0.45, 0.15, 25.0
    vth0 = d.nbb_vth0(vdd, vn1, temp, sensing, sink, 86)
    _, mn, log_n = sensing.operating(0.225, temp)
    vthp, mp, log_p = sink.operating(0.225, temp)
    vt = d.thermal_voltage(temp)
    assert log_n + (vn1 - vth0) / (mn * vt) == pytest.approx(math.log(86) + log_p - vthp / (mp * vt),
                                                             rel=1e-12, abs=0)


# eq. 11 to 22 against numerical integrals over a normal threshold

SIGMA = 0.02
OFFSETS = (-0.03, 0.0, 0.025)


def normal_average(function, mean, sigma, split):
    """Numerical E[function(V)] for V normal (mean, sigma), split at a step of the function."""
    density = lambda v: function(v) * math.exp(-((v - mean) / sigma) ** 2 / 2) / (math.sqrt(2 * math.pi) * sigma)
    low, high = mean - 12 * sigma, mean + 12 * sigma
    parts = [(low, min(max(split, low), high)), (min(max(split, low), high), high)]
    return sum(integrate.quad(density, a, b, epsabs=0, epsrel=1e-10, limit=200)[0] for a, b in parts if b > a)


def step(vth0, on, off):
    return lambda v: on if v >= vth0 else off


@pytest.mark.parametrize("offset", OFFSETS)
def test_mean_bias_against_the_integral(offset):
    mean, vth0 = 0.6, 0.6 + offset
    found = d.mean_bias(vth0, mean, SIGMA, 0.246, 0.004)
    numeric = normal_average(step(vth0, 0.246, 0.004), mean, SIGMA, vth0)
    assert found == pytest.approx(numeric, rel=0.01, abs=0)


@pytest.mark.parametrize("offset", OFFSETS)
def test_sensitivity_against_a_difference_of_the_integral(offset):
    mean, vth0, h = 0.6, 0.6 + offset, 1e-4
    numeric = (normal_average(step(vth0, 0.3, 0.0), mean + h, SIGMA, vth0)
               - normal_average(step(vth0, 0.3, 0.0), mean - h, SIGMA, vth0)) / (2 * h)
    assert d.bias_sensitivity(vth0, mean, SIGMA, 0.3) == pytest.approx(numeric, rel=0.01, abs=0)
    assert d.bias_sensitivity(vth0, mean, SIGMA, 0.3) > 0


@pytest.mark.parametrize("offset", OFFSETS)
def test_delay_mean_and_sigma_against_the_integrals(offset):
    mean, vth0, m, vt, gamma, on = 0.6, 0.6 + offset, 1.33, d.thermal_voltage(25.0), 0.2, 0.25
    rate = 1 / (m * vt)
    delay = lambda v: math.exp(rate * (v - gamma * (on if v >= vth0 else 0.0)))
    first = normal_average(delay, mean, SIGMA, vth0)
    second = normal_average(lambda v: delay(v) ** 2, mean, SIGMA, vth0)
    zero_bias = math.exp(rate * mean + (rate * SIGMA) ** 2 / 2)
    found_mean, found_sigma = d.delay_moments(zero_bias, vth0, mean, SIGMA, m, vt, gamma, on)
    assert found_mean == pytest.approx(first, rel=0.01, abs=0)
    assert found_sigma == pytest.approx(math.sqrt(second - first ** 2), rel=0.01, abs=0)


@pytest.mark.parametrize("offset", OFFSETS)
def test_leakage_factor_against_the_integral(offset):
    mean, vth0, m, vt, gamma, on = 0.6, 0.6 + offset, 1.33, d.thermal_voltage(25.0), 0.2, 0.25
    rate = 1 / (m * vt)
    leak = lambda v: math.exp(rate * (-v + gamma * (on if v >= vth0 else 0.0)))
    zero_bias = math.exp(-rate * mean + (rate * SIGMA) ** 2 / 2)
    found = d.leakage_factor(vth0, mean, SIGMA, m, vt, gamma, on) * zero_bias
    assert found == pytest.approx(normal_average(leak, mean, SIGMA, vth0), rel=0.01, abs=0)


def test_mean_bias_away_from_the_transition_takes_each_level():
    # five spreads away the other level weighs erfc(5 / sqrt(2)) / 2 = 2.9e-7
    assert d.mean_bias(0.5, 0.6, SIGMA, 0.25, 0.01) == pytest.approx(0.25, rel=1e-6, abs=0)
    assert d.mean_bias(0.7, 0.6, SIGMA, 0.25, 0.01) == pytest.approx(0.01, rel=1e-5, abs=0)


def test_smoothed_sensitivity_of_an_ideal_step():
    shift = np.round(np.arange(-0.12, 0.12001, 0.0005), 5)
    output = np.where(shift >= 0.003, 0.25, 0.0)
    # the output turns on 3 mV above the typical threshold, as a vth0 3 mV above the mean
    expected = d.bias_sensitivity(0.003, 0.0, 0.015, 0.25)
    assert d.smoothed_sensitivity(shift, output, 0.015) == pytest.approx(expected, rel=0.01, abs=0)
    with pytest.raises(d.DeviceError, match="narrower"):
        d.smoothed_sensitivity(shift, output, 0.03)
    with pytest.raises(d.DeviceError):
        d.smoothed_sensitivity(shift[::-1], output, 0.015)


# spread and judged points

def test_mismatch_spread_of_shifted_copies():
    fit = d.fit_curve(curve_set(vds=0.2), 1 / 0.15)
    shifts = (-0.01, 0.0, 0.004, 0.02)
    copies = [d.Curve(25.0, 0.2, 0.0, VGS.copy(),
                      with_floor_and_bend(model_current({**TRUTH, "vth": TRUTH["vth"] + s}, 25.0, 0.2)))
              for s in shifts]
    sigma, found = d.mismatch_spread(copies, fit, 1 / 0.15)
    assert sigma == pytest.approx(np.std(shifts, ddof=1), rel=0.01, abs=0)
    with pytest.raises(d.DeviceError, match="three"):
        d.mismatch_spread(copies[:2], fit, 1 / 0.15)


@pytest.mark.parametrize("offset,away", [(0.0801, True), (0.0799, False), (-0.0801, True), (-0.0799, False)])
def test_grid_point_is_away_four_spreads_from_the_transition(offset, away):
    point = d.GridPoint("PBB", 25.0, 0.4, 0.6 + offset, 0.6, 0.02, 0.25, 0.0, 0.0, 0.0)
    assert point.away is away



@pytest.mark.parametrize("gate,away", [(0.0801, True), (0.0799, False), (-0.0801, True), (-0.0799, False)])
def test_an_nbb_point_is_away_only_where_its_gate_is_too(gate, away):
    point = d.GridPoint("NBB", 25.0, 0.4, 0.7, 0.6, 0.02, 0.25, 0.0, 0.0, 0.0, gate_offset=gate, gate_sigma=0.02)
    assert point.away is away


class _Fit:
    def operating(self, vds, temp):
        return 0.6, 1.4


class _Curve:
    def __init__(self, values):
        self.values = values

    def at(self, vdd, name):
        return self.values[name]


def test_the_nbb_share_is_eq_12_times_the_pbb_share_of_eq_11(monkeypatch):
    # at 0.3 V the PBB's threshold lies on its V_th0 (eq. 11 gives half) and the NBB's far on its applied side; at
    # 0.4 V the PBB lies far on its withdrawn side, so the NBB withdraws too
    vth0 = {("PBB", 0.3): 0.6, ("PBB", 0.4): 0.9, ("NBB", 0.3): 0.3, ("NBB", 0.4): 0.3}
    for network in ("PBB", "NBB"):
        monkeypatch.setitem(d.NETWORKS, network, dict(d.NETWORKS[network],
                            vth0=lambda vdd, n1, temp, sensing, sink, m, n=network: vth0[(n, vdd)]))
    study = object.__new__(d.Study)
    study.sizes, study.grid_temps, study.grid_supplies = g.SIZES, (25.0,), (0.3, 0.4)
    study.fit_of = lambda fits, role: _Fit()
    levels = {"pbb_n1": 0.3, "nbb_n1": 0.1, "vbsp": 0.0, "vbsn": 0.0}
    curves = {("transition", 25.0): _Curve(levels), ("loaded", 25.0): _Curve(levels),
              ("on", 25.0): _Curve(dict(levels, vbsp=0.3, vbsn=0.28)), ("off", 25.0): _Curve(levels)}
    found = {(p.network, p.vdd): p for p in study.grid({}, curves, {"PBB": 0.01, "NBB": 0.02})}
    assert found[("PBB", 0.3)].predicted == pytest.approx(0.15, rel=1e-9)
    assert found[("NBB", 0.3)].predicted == pytest.approx(0.14, rel=1e-6)
    assert found[("NBB", 0.4)].predicted == pytest.approx(0.0, abs=1e-12)
    assert not found[("NBB", 0.3)].away and found[("NBB", 0.4)].away

@pytest.mark.parametrize("order", [1, -1])
def test_figures_take_the_worst_transition_and_point(order):
    result = d.Result({})
    result.transitions = [d.Transition("PBB", 25.0, 0.45, 0.700, 0.7012),
                          d.Transition("PBB", -15.0, 0.43, 0.772, 0.7700)][::order]
    result.grid = [d.GridPoint("PBB", 25.0, 0.3, 0.5, 0.6, 0.01, 0.2, 0.0, 0.19, 0.2),
                   d.GridPoint("PBB", 25.0, 0.8, 0.7, 0.6, 0.01, 0.2, 0.0, 0.03, 0.0)][::order]
    found = result.figures()
    assert found["pbb_transition_mv"] == pytest.approx(2.0, rel=1e-6, abs=0)
    # errors of 0.01 V and 0.03 V over a swing of 0.2 V
    assert found["pbb_mean_bias_pct"] == pytest.approx(15.0, rel=1e-6, abs=0)
    assert found["pbb_side_misses"] == 0
    assert "nbb_transition_mv" not in found and "sensitivity_error_pct" not in found


@pytest.mark.parametrize("typical,miss", [(0.101, True), (0.099, False)])
def test_side_miss_just_either_side_of_the_middle(typical, miss):
    # eq. 11 puts this point off (0 V); the middle of on and off is 0.1 V
    point = d.GridPoint("PBB", 25.0, 0.8, 0.7, 0.6, 0.01, 0.2, 0.0, typical, 0.0)
    assert point.side_miss is miss


def test_side_misses_are_counted_over_every_point_near_or_away():
    result = d.Result({})
    result.grid = [d.GridPoint("PBB", 25.0, 0.3, 0.5, 0.6, 0.01, 0.2, 0.0, 0.0, 0.2),
                   d.GridPoint("PBB", 25.0, 0.4, 0.6005, 0.6, 0.01, 0.2, 0.0, 0.2, 0.09)]
    found = result.figures()
    assert found["pbb_side_misses"] == 2
    assert found["pbb_mean_bias_pct"] == pytest.approx(100.0, rel=1e-6, abs=0)


def test_share_of_a_swing_that_is_not_positive_fails():
    point = d.GridPoint("NBB", 25.0, 0.3, 0.5, 0.6, 0.01, 0.0, 0.0, 0.0, 0.0)
    with pytest.raises(d.DeviceError, match="does not lie above"):
        point.share


# decks

def test_sweep_deck_biases_each_body_forward():
    devices = d.devices_of()
    p, n = d.device_for(devices, "PBB M_A2"), d.device_for(devices, "PBB M_B2")
    p_text, n_text = d.sweep_deck(p, 25.0).text, d.sweep_deck(n, 25.0).text
    last = len(d.biases()) - 1
    assert f"vb{last} b{last} 0 -0.4" in p_text and f"vd{last} d{last} 0 -0.8" in p_text
    assert f"vb{last} b{last} 0 0.4" in n_text and f"vd{last} d{last} 0 0.8" in n_text
    assert "dc vg -0.8 0.8 0.005" in n_text and "dc vg 0.8 -0.8 -0.005" in p_text


def test_devices_of_the_generator_and_cells():
    found = {x.label: x.roles for x in d.devices_of()}
    assert found["pfet_01v8_hvt 1/0.15"] == ("PBB M_A2", "cells' PMOS")
    assert found["pfet_01v8 1/0.15"] == ("PBB M_A1", "PBB M_B1")
    assert len(found) == 6


def test_shifted_subckts_move_only_pbb_m_a2():
    text = d.shifted_subckts(d.generator.SIZES)
    assert text.count("vshift a2g n1 0") == 1
    assert "xa2 n2 a2g vdd vdd sky130_fd_pr__pfet_01v8_hvt" in text
    assert "xa2 n2 n1 vss vss sky130_fd_pr__nfet_01v8" in text


def test_simulated_current_between_gate_and_drain_points_and_in_the_last_interval():
    study = object.__new__(d.Study)
    study.devices = d.devices_of()
    key = d.device_for(study.devices, "PBB M_A2").key
    vgs = np.array([0.0, 0.1, 0.2, 0.3])
    log = lambda v, vds: -30.0 + 20.0 * v + 3.0 * vds + 5.0 * v * vds
    study.curves = {key: {25.0: [d.Curve(25.0, vds, 0.0, vgs, np.exp(log(vgs, vds))) for vds in (0.1, 0.2, 0.4)]
                          + [d.Curve(25.0, 0.4, 0.2, vgs, np.full(4, 1.0))]}}
    # linear in VGS between sweep points, then linear in log over VDS
    found, floor = study.simulated_current("PBB M_A2", 0.05, 0.15, 25.0)
    assert math.log(found) == pytest.approx((log(0.05, 0.1) + log(0.05, 0.2)) / 2, rel=1e-12, abs=0)
    assert math.log(floor) == pytest.approx((log(0.0, 0.1) + log(0.0, 0.2)) / 2, rel=1e-12, abs=0)
    found, _ = study.simulated_current("PBB M_A2", 0.275, 0.35, 25.0)
    upper = 0.75 * log(0.3, 0.4) + 0.25 * log(0.2, 0.4)
    lower = 0.75 * log(0.3, 0.2) + 0.25 * log(0.2, 0.2)
    assert math.log(found) == pytest.approx(0.25 * lower + 0.75 * upper, rel=1e-12, abs=0)


def test_a_sensing_device_that_misses_its_fit_makes_no_prediction(monkeypatch):
    study = object.__new__(d.Study)
    study.devices = d.devices_of()
    fits = {}
    for device in study.devices:
        miss = (0.062, 5.0) if "PBB M_A2" in device.roles else (0.01, 50.0)
        fits[device.key] = d.DeviceFit(device, fake({0.1: 0.6, 0.2: 0.59}, miss), 0, 0, 0, 0, 0.6)
    monkeypatch.setattr(study, "sweeps", lambda: fits)
    result = study.run()
    assert list(result.unused) == ["pfet_01v8_hvt 1/0.15"]
    assert "PBB M_A2" in result.missing[0]
    assert set(result.figures()) == {f"unseen_{k}" for k in fits}
    assert result.figures()["unseen_pfet_01v8_hvt_1x0p15"] == pytest.approx(6.2, rel=1e-9, abs=0)


def test_device_bench_without_a_library_fails(tmp_path):
    from ridgebias import cli
    with pytest.raises(SystemExit, match="needs"):
        cli.bench_devices(tmp_path)


@pytest.mark.parametrize("least,fails", [(0.999e-18, True), (1.001e-18, False)])
def test_abstol_check_just_either_side_of_a_thousand_times(least, fails):
    curves = [d.Curve(25.0, 0.1, 0.0, np.arange(3.0), np.array([1e-12, least, 1e-15]))]
    if fails:
        with pytest.raises(d.DeviceError, match="thousand times"):
            d.check_abstol(curves, 1e-21)
    else:
        assert d.check_abstol(curves, 1e-21) == least


@pytest.mark.parametrize("applied,threshold,error", [(False, 0.60, 0.0), (False, 0.62, -0.01), (True, 0.62, 0.0),
                                                      (True, 0.60, 0.01)])
def test_transition_without_a_crossing_counts_only_the_wrong_side(applied, threshold, error):
    found = d.Transition("PBB", 75.0, 0.10, 0.61, threshold, crossed=False, applied=applied)
    assert found.error == pytest.approx(error, rel=1e-9, abs=1e-12)
