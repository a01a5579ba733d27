import dataclasses
import math
from pathlib import Path

import numpy as np
import pytest
from scipy import integrate, stats

from ridgebias import coverage, devices, montecarlo as mc, run
from ridgebias.netlist import Instance, Mapped, Port

MCError = mc.MonteCarloError


# delay moments against numerical integrals over a normal threshold shift

RATE = 1 / (1.4 * 0.0257)
SIGMA = 5e-3
SHIFT_MEAN = 0.002
OFF, ON = 2e-6, 0.5e-6


def normal_average(function, mean, sigma, split):
    """Numerical E[function(V)] for V normal (mean, sigma), split at a step of the function."""
    density = lambda v: function(v) * math.exp(-((v - mean) / sigma) ** 2 / 2) / (math.sqrt(2 * math.pi) * sigma)
    low, high = mean - 12 * sigma, mean + 12 * sigma
    cut = min(max(split, low), high)
    return sum(integrate.quad(density, a, b, epsabs=0, epsrel=1e-10, limit=200)[0]
               for a, b in ((low, cut), (cut, high)) if b > a)


def _die(mean_rise=0.002, sigma_rise=SIGMA, sigma_fall=2 * SIGMA):
    """A die whose rising class decides on its own cell device's shift, and an independent falling network."""
    mean = np.array([mean_rise, mean_rise, 0.0, 0.0])
    cov = np.diag([sigma_rise ** 2, sigma_rise ** 2, sigma_fall ** 2, sigma_fall ** 2])
    cov[0, 1] = cov[1, 0] = sigma_rise ** 2
    cov[2, 3] = cov[3, 2] = sigma_fall ** 2
    return mean, cov


@pytest.mark.parametrize("threshold", [-0.004, 0.0, 0.006])
def test_one_stage_follows_eq_20_and_22(threshold):
    # one stage whose generator senses the cell's own device, as the FBB paper's inverter
    mean, cov = _die()
    rates = {"rise": RATE, "fall": RATE}
    found_mean, found_sigma = mc.die_path_moments([mc.by_class("rise", OFF, ON)], rates, mean, cov,
                                                  {"rise": threshold, "fall": 0.0})
    mu, sigma = mean[0], SIGMA
    below = stats.norm.cdf((threshold - mu - RATE * sigma ** 2) / sigma)
    first = math.exp(RATE * mu + (RATE * sigma) ** 2 / 2) * (OFF * below + ON * (1 - below))
    below2 = stats.norm.cdf((threshold - mu - 2 * RATE * sigma ** 2) / sigma)
    second = math.exp(2 * RATE * mu + 2 * (RATE * sigma) ** 2) * (OFF ** 2 * below2 + ON ** 2 * (1 - below2))
    assert found_mean == pytest.approx(first, rel=1e-7)
    assert found_sigma == pytest.approx(math.sqrt(second - first ** 2), rel=1e-6)


def test_one_stage_against_the_integrals():
    mean, cov = _die()
    threshold = 0.003
    delay = lambda v: math.exp(RATE * v) * (ON if v >= threshold else OFF)
    first = normal_average(delay, mean[0], SIGMA, threshold)
    second = normal_average(lambda v: delay(v) ** 2, mean[0], SIGMA, threshold)
    found_mean, found_sigma = mc.die_path_moments([mc.by_class("rise", OFF, ON)], {"rise": RATE, "fall": RATE}, mean, cov,
                                                  {"rise": threshold, "fall": 0.0})
    assert found_mean == pytest.approx(first, rel=1e-6)
    assert found_sigma == pytest.approx(math.sqrt(second - first ** 2), rel=1e-5)


def test_die_path_moments_against_sampled_draws():
    rng = np.random.default_rng(7)
    spread = np.array([0.020, 0.024, 0.015, 0.050])
    correlation = np.array([[1.0, 0.95, 0.3, 0.1], [0.95, 1.0, 0.25, -0.2], [0.3, 0.25, 1.0, 0.4],
                            [0.1, -0.2, 0.4, 1.0]])
    cov = correlation * np.outer(spread, spread)
    mean = np.array([0.003, -0.002, 0.001, 0.004])
    rates = {"rise": RATE, "fall": 0.9 * RATE}
    limits = {"rise": 0.01, "fall": -0.02}
    stages = [("fall", 3e-6, 1e-6), ("rise", 5e-6, 2e-6), ("fall", 2e-6, 0.5e-6)]
    # the middle stage is slower still where its own network is applied and the other withdrawn
    joint = [mc.by_class(*stage) for stage in stages]
    joint[1][1][(True, False)] = 3e-6
    count = 400_000
    draws = rng.multivariate_normal(mean, cov, count)
    total = np.zeros(count)
    rise_on, fall_on = draws[:, 1] >= limits["rise"], draws[:, 3] >= limits["fall"]
    for cls, delays in joint:
        shift = draws[:, 0] if cls == "rise" else draws[:, 2]
        level = sum(np.where(rise_on == p, 1.0, 0.0) * np.where(fall_on == n, 1.0, 0.0) * delays[(p, n)]
                    for p, n in mc.STATES)
        total += level * np.exp(rates[cls] * shift)
    found_mean, found_sigma = mc.die_path_moments(joint, rates, mean, cov, limits)
    assert found_mean == pytest.approx(total.mean(), rel=0.005)
    assert found_sigma == pytest.approx(total.std(), rel=0.01)


def test_die_path_moments_of_no_stage_or_a_garbled_die_fail():
    mean, cov = _die()
    args = ({"rise": RATE, "fall": RATE}, mean, cov, {"rise": 0.0, "fall": 0.0})
    with pytest.raises(MCError, match="no stage"):
        mc.die_path_moments([], *args)
    bad = cov.copy()
    bad[0, 0] = np.nan
    with pytest.raises(MCError, match="finite"):
        mc.die_path_moments([mc.by_class("rise", OFF, ON)], args[0], mean, bad, args[3])
    with pytest.raises(MCError, match="finite"):
        mc.die_path_moments([mc.by_class("rise", OFF, ON)], args[0], mean[:3], cov, args[3])
    # the two networks' deciding thresholds moving as one can't be split into four states
    tied = cov.copy()
    tied[np.ix_([1, 3], [1, 3])] = SIGMA ** 2
    with pytest.raises(MCError, match="move as one"):
        mc.die_path_moments([mc.by_class("rise", OFF, ON)], args[0], mean, tied, args[3])
    flat = cov.copy()
    flat[3, 3] = 0.0
    with pytest.raises(MCError, match="no spread"):
        mc.die_path_moments([mc.by_class("rise", OFF, ON)], args[0], mean, flat, args[3])


@pytest.mark.parametrize("rho", [-0.7, 0.0, 0.5, 0.9])
def test_bivariate_cdf_at_the_origin(rho):
    assert mc.bivariate_cdf(0.0, 0.0, rho) == pytest.approx(0.25 + math.asin(rho) / (2 * math.pi), abs=1e-10)


@pytest.mark.parametrize("a,b", [(0.7, -1.3), (-1.3, 0.7)])
def test_bivariate_cdf_of_independent_normals_is_the_product_in_either_order(a, b):
    assert mc.bivariate_cdf(a, b, 0.0) == pytest.approx(stats.norm.cdf(a) * stats.norm.cdf(b), abs=1e-10)
    assert mc.bivariate_cdf(a, -math.inf, 0.3) == 0.0


def test_quantiles_between_order_statistics():
    values = [4.0, 1.0, 3.0, 2.0, 5.0]
    assert mc.quantiles(values, (0.0, 0.5, 0.875, 1.0)) == pytest.approx([1.0, 3.0, 4.5, 5.0])


@pytest.mark.parametrize("values", [[1.0], [1.0, float("nan")], []])
def test_quantiles_of_too_few_or_garbled_values_fail(values):
    with pytest.raises(MCError):
        mc.quantiles(values)


@pytest.mark.parametrize("what,group", [("path fbb rise", "pf"), ("path zbb fall", "pz"),
                                        ("nand2_1 A->Y rise", "arcs")])
def test_group_of_a_quantity(what, group):
    assert mc._group_of(what) == group


# threshold shift of one sample

SLOPE = 1.4
GATE = np.round(np.arange(-0.5, 0.5001, 0.01), 3)
WINDOW = (0.0, 0.2)


def subthreshold(shift=0.0, vgs=GATE):
    return 1e-9 * np.exp((vgs - shift) / (SLOPE * devices.thermal_voltage(25.0)))


@pytest.mark.parametrize("shift", [0.007, -0.007])
def test_threshold_shift_has_the_sign_of_the_threshold_move(shift):
    found = mc.threshold_shift(GATE, subthreshold(shift), GATE, subthreshold(), WINDOW, SLOPE, 25.0)
    assert found == pytest.approx(shift, rel=0, abs=1e-5)


@pytest.mark.parametrize("high,fails", [(0.03, True), (0.04, False)])
def test_threshold_shift_needs_five_points_in_its_window(high, fails):
    arguments = (GATE, subthreshold(0.007), GATE, subthreshold(), (0.0, high), SLOPE, 25.0)
    assert devices.WINDOW_POINTS == 5
    if fails:
        with pytest.raises(MCError, match="fewer than 5"):
            mc.threshold_shift(*arguments)
    else:
        assert mc.threshold_shift(*arguments) == pytest.approx(0.007, rel=0, abs=1e-5)


def test_threshold_shift_of_a_ragged_sweep_fails():
    with pytest.raises(MCError, match="ragged"):
        mc.threshold_shift(GATE, subthreshold()[:-1], GATE, subthreshold(), WINDOW, SLOPE, 25.0)


@pytest.mark.parametrize("curve", ["sample", "typical"])
def test_threshold_shift_of_a_non_finite_current_fails(curve):
    sample, typical = subthreshold(0.007), subthreshold()
    # the bad point lies outside the window and still fails the sweep
    (sample if curve == "sample" else typical)[5] = np.nan
    with pytest.raises(MCError, match="non-finite"):
        mc.threshold_shift(GATE, sample, GATE, typical, WINDOW, SLOPE, 25.0)


@pytest.mark.parametrize("curve", ["sample", "typical"])
def test_threshold_shift_of_a_current_not_positive_in_the_window_fails(curve):
    sample, typical = subthreshold(0.007), subthreshold()
    inside = int(np.flatnonzero(GATE == 0.1)[0])
    (sample if curve == "sample" else typical)[inside] = 0.0
    with pytest.raises(MCError, match="not positive"):
        mc.threshold_shift(GATE, sample, GATE, typical, WINDOW, SLOPE, 25.0)


def test_threshold_shift_ignores_a_zero_current_outside_the_window():
    sample = subthreshold(0.007)
    sample[0] = 0.0
    found = mc.threshold_shift(GATE, sample, GATE, subthreshold(), WINDOW, SLOPE, 25.0)
    assert found == pytest.approx(0.007, rel=0, abs=1e-5)


class StandIn:
    def operating(self, vds, temp):
        return 0.5 + vds / 10 + temp / 1000, 1.4, -20.0


def test_standard_errors_of_a_known_sample():
    mean, sigma, mean_error, sigma_error = mc.standard_errors([1.0, 2.0, 3.0, 4.0, 6.0])
    # squares about 3.2 sum to 14.8 over four degrees of freedom
    assert mean == pytest.approx(3.2, rel=1e-12, abs=0)
    assert sigma == pytest.approx(math.sqrt(3.7), rel=1e-12, abs=0)
    assert mean_error == pytest.approx(math.sqrt(3.7 / 5), rel=1e-12, abs=0)
    assert sigma_error == pytest.approx(math.sqrt(3.7 / 8), rel=1e-12, abs=0)


def test_standard_errors_of_two_values():
    assert mc.standard_errors([1.0, 3.0]) == pytest.approx((2.0, math.sqrt(2), 1.0, 1.0), rel=1e-12, abs=0)


@pytest.mark.parametrize("values", [[1.0], [], [1.0, float("nan"), 2.0], [1.0, float("inf")]])
def test_standard_errors_of_too_few_or_garbled_values_fail(values):
    with pytest.raises(MCError, match="two finite values"):
        mc.standard_errors(values)


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("small,large", [(0.03, -0.05), (-0.03, 0.05)])
def test_worst_takes_the_largest_in_size_in_either_order(order, small, large):
    points = [("small", small), ("large", large)][::order]
    assert mc.worst(points, lambda p: p[1]) == ("large", large)


def test_worst_of_no_point_fails():
    with pytest.raises(MCError, match="no point"):
        mc.worst([], lambda p: p)


def point(sampled, predicted, limit, relative=False):
    return mc.Point("PBB", 0.4, 25.0, 50, sampled, 0.0, predicted, limit, relative)


@pytest.mark.parametrize("predicted,error", [(0.3125, 0.0625), (0.1875, -0.0625), (0.5, 0.25)])
def test_absolute_error_is_predicted_less_sampled(predicted, error):
    assert point(0.25, predicted, 1.0).error == error


@pytest.mark.parametrize("predicted,error", [(0.3125, 0.25), (0.1875, -0.25), (0.125, -0.5)])
def test_relative_error_is_predicted_over_sampled_less_one(predicted, error):
    assert point(0.25, predicted, 1.0, relative=True).error == error


@pytest.mark.parametrize("relative,limit", [(False, 0.0625), (True, 0.25)])
@pytest.mark.parametrize("predicted", [0.3125, 0.1875])
def test_point_passes_at_its_limit_and_fails_just_past_it(relative, limit, predicted):
    assert point(0.25, predicted, limit, relative).passes
    assert not point(0.25, predicted, limit - 1e-12, relative).passes
    assert not point(0.25, predicted + math.copysign(1e-12, predicted - 0.25), limit, relative).passes


@pytest.mark.parametrize("sampled,predicted", [(float("nan"), 0.25), (0.25, float("nan"))])
def test_point_with_a_missing_figure_fails(sampled, predicted):
    assert not point(sampled, predicted, 0.1).passes
    assert not point(sampled, predicted, 0.1, relative=True).passes


def test_histogram_counts_each_bin():
    assert len(mc.HISTOGRAM_BINS) == 9
    errors = [-0.17, -0.12, -0.11, -0.02, 0.03, 0.04, 0.045, 0.12, 0.19]
    assert mc.histogram(errors) == [1, 2, 0, 1, 3, 0, 1, 1]


def test_histogram_puts_errors_beyond_the_bins_in_the_edge_bins():
    errors = [-0.5, -0.2000001, 0.2000001, 3.0, 0.0001]
    assert mc.histogram(errors) == [2, 0, 0, 0, 1, 0, 0, 2]


@pytest.mark.parametrize("bad", [float("nan"), float("inf")])
def test_histogram_of_a_non_finite_error_fails(bad):
    with pytest.raises(MCError, match="not finite"):
        mc.histogram([0.01, bad])


def ks_distance(values, cdf):
    ordered = np.sort(values)
    count = len(ordered)
    found = cdf(ordered)
    return max(np.max(np.arange(1, count + 1) / count - found), np.max(found - np.arange(count) / count))


def test_lognormal_fit_of_lognormal_draws():
    mu, shape = math.log(3e-10), 0.15
    values = np.exp(np.random.default_rng(1).normal(mu, shape, 2000))
    found_shape, median, distance = mc.lognormal_fit(values)
    assert found_shape == pytest.approx(shape, rel=0.05, abs=0)
    assert median == pytest.approx(math.exp(mu), rel=0.02, abs=0)
    assert distance < 0.05
    # with the location held at zero the fit is the mean and spread of ln t
    logs = np.log(values)
    assert found_shape == pytest.approx(np.std(logs), rel=1e-3, abs=0)
    assert median == pytest.approx(math.exp(np.mean(logs)), rel=1e-4, abs=0)
    by_hand = ks_distance(values, lambda t: stats.norm.cdf((np.log(t) - np.mean(logs)) / np.std(logs)))
    assert distance == pytest.approx(by_hand, rel=0.01, abs=1e-4)


def test_lognormal_fit_of_three_delays():
    shape, median, _ = mc.lognormal_fit([1e-10, 2e-10, 4e-10])
    assert median == pytest.approx(2e-10, rel=1e-4, abs=0)
    assert shape == pytest.approx(math.log(2) * math.sqrt(2 / 3), rel=1e-3, abs=0)


@pytest.mark.parametrize("values", [[1e-10, 2e-10], [1e-10, 0.0, 2e-10], [1e-10, -1e-10, 2e-10],
                                    [1e-10, float("nan"), 2e-10]])
def test_lognormal_fit_of_too_few_or_garbled_delays_fails(values):
    with pytest.raises(MCError, match="three positive"):
        mc.lognormal_fit(values)


# logic state of the mapped load

INV = "sky130_fd_sc_hd__inv_8"
NAND = "sky130_fd_sc_hd__nand2_1"
FUNCTIONS = {INV: {"Y": "!A"}, NAND: {"Y": "(!A) | (!B)"}}
PORTS = [Port("a[0]", "a_0", "input"), Port("a[1]", "a_1", "input"), Port("en", "en", "input"),
         Port("y", "y", "output")]


def design(*instances, ports=PORTS):
    return Mapped("tiny", list(ports), list(instances))


def chain():
    # the nand is listed ahead of the inverter that drives it
    return design(Instance(NAND, "u2", {"A": "n1", "B": "a_1", "Y": "y"}),
                  Instance(INV, "u1", {"A": "a_0", "Y": "n1"}),
                  Instance(NAND, "u3", {"A": "en", "B": "VPWR", "Y": "z"}))


@pytest.mark.parametrize("rest,expected", [(0b10, (0, 1, 1, 0)), (0b01, (1, 0, 0, 1)), (0b11, (1, 1, 0, 1))])
def test_settle_logic_follows_the_chain(rest, expected):
    values = mc.settle_logic(chain(), FUNCTIONS, {"a": rest, "en": 1})
    assert tuple(values[n] for n in ("a_0", "a_1", "n1", "y")) == expected
    assert (values["en"], values["z"], values["VGND"], values["VPWR"]) == (1, 0, 0, 1)


def test_load_groups_count_cells_by_input_state():
    groups = mc.load_groups(chain(), FUNCTIONS, {"a": 0b10, "en": 1})
    assert groups == {(INV, (("A", 0),)): 1, (NAND, (("A", 1), ("B", 1))): 2}


def test_load_groups_split_one_cell_over_two_states():
    groups = mc.load_groups(chain(), FUNCTIONS, {"a": 0b10, "en": 0})
    assert groups == {(INV, (("A", 0),)): 1, (NAND, (("A", 1), ("B", 1))): 1, (NAND, (("A", 0), ("B", 1))): 1}


def test_settle_logic_of_a_cell_missing_from_the_library_fails():
    with pytest.raises(MCError, match="not in the library"):
        mc.settle_logic(chain(), {INV: FUNCTIONS[INV]}, {"a": 0, "en": 0})


def test_settle_logic_of_a_loop_fails():
    loop = design(Instance(INV, "u1", {"A": "n2", "Y": "n1"}), Instance(INV, "u2", {"A": "n1", "Y": "n2"}))
    with pytest.raises(MCError, match="2 cells of tiny are in a loop"):
        mc.settle_logic(loop, FUNCTIONS, {"a": 0, "en": 0})


def test_settle_logic_of_an_undriven_net_fails():
    open_input = design(Instance(INV, "u1", {"A": "nowhere", "Y": "n1"}))
    with pytest.raises(MCError, match="undriven"):
        mc.settle_logic(open_input, FUNCTIONS, {"a": 0, "en": 0})


def test_settle_logic_of_an_input_without_a_rest_value_fails():
    with pytest.raises(MCError, match="input en of tiny has no rest value"):
        mc.settle_logic(chain(), FUNCTIONS, {"a": 0})


# state of the sensing node

@pytest.mark.parametrize("network,n2,applied", [("PBB", 0.1999, True), ("PBB", 0.2001, False),
                                                ("NBB", 0.2001, True), ("NBB", 0.1999, False)])
def test_applied_either_side_of_half_the_supply(network, n2, applied):
    assert mc._applied(network, n2, 0.4) is applied


# analysis temperatures in the log

def log_of(*temps):
    return "Circuit: * t\n\n" + "".join(f"Doing analysis at TEMP = {t} and TNOM = 27.000000\n\nNo. of Data Rows : 5\n"
                                         for t in temps)


def test_check_log_takes_each_analysis_temperature_in_order():
    run.check_log(log_of("25.000000", "-15.000000"), (25.0, -15.0), "deck x")


@pytest.mark.parametrize("found,fails", [("-15.0000009", False), ("-15.0000011", True)])
def test_check_log_of_a_sequence_just_either_side_of_the_tolerance(found, fails):
    text = log_of("25.000000", found)
    if fails:
        with pytest.raises(run.RunError, match="ran at -15 C"):
            run.check_log(text, (25.0, -15.0), "deck x")
    else:
        run.check_log(text, (25.0, -15.0), "deck x")


def test_check_log_of_a_sequence_in_the_other_order_fails():
    with pytest.raises(run.RunError, match="ran at 25 C, the deck sets -15 C"):
        run.check_log(log_of("25.000000", "-15.000000"), (-15.0, 25.0), "deck x")


@pytest.mark.parametrize("found", [("25.000000",), ("25.000000", "-15.000000", "-15.000000")])
def test_check_log_with_a_count_other_than_the_decks_fails(found):
    with pytest.raises(run.RunError, match=f"reports {len(found)} analyses, the deck runs 2"):
        run.check_log(log_of(*found), (25.0, -15.0), "deck x")


def test_check_log_of_a_sequence_without_a_temperature_fails():
    with pytest.raises(run.RunError, match="no analysis temperature"):
        run.check_log(log_of(), (25.0, -15.0), "deck x")


def test_check_log_holds_every_analysis_to_one_temperature():
    run.check_log(log_of("25.000000", "25.000000"), 25.0, "deck x")
    with pytest.raises(run.RunError, match="ran at -15 C"):
        run.check_log(log_of("25.000000", "-15.000000"), 25.0, "deck x")


# functions from a written library

LIBERTY = """library(x) {
  cell(c1) {
    pin(A) { direction : input; }
    pin(Y) { direction : output; function : "!A"; }
  }
  cell(c2) {
    pin(A) { direction : input; }
    pin(B) { direction : input; }
    pin(Y) { direction : output; function : "(!A) | (!B)"; }
  }
}
"""


def test_cell_functions_of_a_written_library():
    assert mc.cell_functions(coverage.read(LIBERTY)) == {"c1": {"Y": "!A"}, "c2": {"Y": "(!A) | (!B)"}}


@pytest.mark.parametrize("pin", ['pin(Y) { direction : output; }', 'pin(Y) { direction : output; function : ""; }'])
def test_cell_functions_of_an_output_without_a_function_fails(pin):
    text = LIBERTY.replace('pin(Y) { direction : output; function : "!A"; }', pin)
    with pytest.raises(MCError, match="c1 pin Y has no function"):
        mc.cell_functions(coverage.read(text))


# sample decks

class _Header:
    slew_thresholds = {"rise": (0.2, 0.8), "fall": (0.2, 0.8)}
    slew_derate = 1.0
    input_threshold = {"rise": 0.5, "fall": 0.5}
    output_threshold = {"rise": 0.5, "fall": 0.5}


ARC = mc.Arc("inv_8", "A", "Y", (), True, 2e-6, 10e-15, (1e-6, 0.8e-6), (1.5e-6, 1.2e-6))


def _plan(delay_points=((0.4, 25.0),), temps=(25.0,), wells=None):
    estimates = {((0.4, 25.0), "slew"): 2e-6}
    for group in mc.PATH_PREFIXES + ("arcs",):
        estimates[((0.4, 25.0), group, "applied")] = (1e-6, 3e-6)
        estimates[((0.4, 25.0), group, "any")] = (1e-6, 30e-6)
    return mc.Plan(mc.DIE, temps, mc.SUPPLIES, delay_points, (ARC,) if delay_points else (),
                   tuple(estimates.items()), 12e-15, wells)


def _circuits(plan, folder):
    if not plan.delay_points:
        return {}
    return mc.sourced(mc.timed_circuits(plan, "test", "/m/Die.lib", "die", "/c/Cells.sp", "seed=1000"), folder)


def test_steps_list_every_analysis_temperature_and_keep_the_draw(tmp_path):
    plan = _plan(temps=(25.0, -15.0), delay_points=((0.4, 25.0),))
    lines, layout, temps = mc.steps_of(plan, _Header(), _circuits(plan, tmp_path))
    text = "\n".join(lines)
    kinds = [s.kind for s in layout]
    assert kinds == ["bias", "sweep", "bias", "sweep"] + ["edges"] * 6
    # the operating point that reads the generators' state is an analysis but writes no plot
    assert temps == (25.0,) * 3 + (-15.0,) * 2 + (25.0,) * 6
    assert "set temp = -15" in text and "reset" not in text and "alterparam" not in text
    assert text.count("if $applied0") == 6 and text.count("\nelse\n") == 6
    # < and > would redirect the control language's output to a file
    assert not any(mark in line for line in lines if not line.startswith("alter") for mark in "<>")


def test_transients_run_in_circuits_of_their_own_on_the_sample_wells(tmp_path):
    plan = _plan()
    lines, layout, _ = mc.steps_of(plan, _Header(), _circuits(plan, tmp_path))
    starts = [n for n, line in enumerate(lines) if line.startswith("source ")]
    first_tran = next(n for n, line in enumerate(lines) if line.startswith("tran"))
    op = next(n for n, line in enumerate(lines) if line == "op")
    assert len(starts) == 3 and op < starts[0] < first_tran
    circuits = [Path(lines[n].split(" ", 1)[1]).read_text() for n in starts]
    # ngspice folds the case of circbyline lines, so the circuits are files whose paths keep theirs
    assert all(".lib /m/Die.lib die\n" in text and ".include /c/Cells.sp\n" in text for text in circuits)
    assert not any("ridge_fbb" in text for text in circuits)
    # the forward-biased path and the arcs take the wells that the generators' operating point gave
    assert lines.count("alter vwp dc = $wp0") == 2 and lines.count("alter vwn dc = $wn0") == 2
    assert [s.windows[0][0] for s in layout if s.kind == "edges"] == ["vpfin"] * 2 + ["vpzin"] * 2 + ["vr0"] * 2


def test_a_circuit_file_is_named_by_its_text(tmp_path):
    first = mc.sourced({"pf": "* a\n.end\n"}, tmp_path)["pf"]
    again = mc.sourced({"pf": "* a\n.end\n"}, tmp_path)["pf"]
    other = mc.sourced({"pf": "* b\n.end\n"}, tmp_path)["pf"]
    assert first == again and first != other


def test_a_deck_of_bias_alone_has_no_transient():
    lines, layout, temps = mc.steps_of(_plan(delay_points=()), _Header())
    assert [s.kind for s in layout] == ["bias", "sweep"] and len(temps) == 2
    assert not any(line.startswith("tran") for line in lines)
    assert not any(line.startswith("source") for line in lines)


def test_a_deck_without_sweeps_writes_no_sweep():
    plan = dataclasses.replace(_plan(delay_points=()), sweeps=False)
    lines, layout, temps = mc.steps_of(plan, _Header())
    assert [s.kind for s in layout] == ["bias"] and temps == (25.0,)
    assert not any(line.startswith("dc vg") for line in lines)


def test_a_sample_deck_that_would_draw_again_is_refused(monkeypatch, tmp_path):
    original = mc.steps_of
    monkeypatch.setattr(mc, "steps_of", lambda *args: (original(*args)[0] + ["reset"], *original(*args)[1:]))
    with pytest.raises(MCError, match="reset or alterparam"):
        mc.sample_deck(_plan(delay_points=()), _Header(), _load(tmp_path), "mc", 1000)


def _load(tmp_path):
    cells = tmp_path / "cells.sp"
    cells.write_text("* cells\n")
    return mc.generator.Load(".subckt l vdd vss vpb vnb\n.ends l\n", "xload vdd 0 vpb vnb l\n", {}, cells=cells)


def test_sample_deck_counts_one_transient_of_each_branch(tmp_path):
    load = _load(tmp_path)
    made, layout = mc.sample_deck(_plan(), _Header(), load, "mc", 1003)
    assert made.transients == sum(s.kind == "edges" for s in layout) == 6
    assert "seed=1003" in made.text and "gmin=1e-18" in made.text
    assert made.temps == (25.0,) * 9


def test_mismatch_wells_are_sources_at_the_library_bias(tmp_path):
    load = _load(tmp_path)
    made, _ = mc.sample_deck(_plan(wells=(0.011, 0.393)), _Header(), load, "tt_mm", 1000)
    circuits = "".join(Path(line.split(" ", 1)[1]).read_text() for line in made.text.splitlines()
                       if line.startswith("source "))
    assert circuits.count("vwp vwp 0 0.011") == 2 and circuits.count("vwn vwn 0 0.393") == 2
    assert "alter vwp" not in made.text and "if $applied" not in made.text
    cells = [line for line in circuits.splitlines() if line.startswith(("xpf", "xr"))]
    assert cells and all("vwp" in line and "vwn" in line for line in cells)


def test_a_die_study_refuses_the_library_wells(tmp_path):
    with pytest.raises(MCError, match="own generators"):
        mc.Study(None, tmp_path / "a.lib", tmp_path / "b.lib", {}, mc.DIE, 4, 0, delay_points=(),
                 wells=(0.011, 0.393))


def test_a_sample_with_a_plot_short_fails():
    layout = [mc.Step("bias", 25.0), mc.Step("sweep", 25.0)]
    with pytest.raises(MCError, match="1 plots for the 2 analyses"):
        mc.read_sample([object()], layout, _plan(delay_points=()), _Header(), 1000)


def test_a_garbled_bias_plot_fails():
    class Plot(dict):
        pass

    plot = Plot({"v(vdd)": np.array([0.3, 0.4])})
    with pytest.raises(MCError, match="seed 1000, bias"):
        mc.read_sample([plot, plot], [mc.Step("bias", 25.0), mc.Step("sweep", 25.0)], _plan(delay_points=()),
                       _Header(), 1000)


def test_reduced_load_multiplies_each_group_and_ties_its_inputs():
    groups = {("sky130_fd_sc_hd__nand2_1", (("A", 1), ("B", 0))): 3, ("sky130_fd_sc_hd__inv_8", (("A", 0),)): 2}
    load = mc.reduced_load(groups, {"nand2_1": 3, "inv_8": 2}, "/x.sp")
    lines = load.subckt.splitlines()
    nand = next(line for line in lines if "nand2_1" in line)
    inv = next(line for line in lines if "inv_8" in line)
    assert nand.endswith("m=3") and inv.endswith("m=2")
    assert nand.split()[1:3] == ["vdd", "vss"]
    assert "vss vss vnb vpb vdd" in inv
    assert load.instance.startswith("xload vdd 0 vpb vnb") and "ridge_pw2dn" in load.junction


def test_headline_figures_by_hand():
    point = (0.4, 25.0)
    samples = []
    for seed, (fbb, zbb, e_fbb, e_zbb) in enumerate([(1.0, 10.0, 2.0, 1.0), (3.0, 20.0, 4.0, 3.0)]):
        sample = mc.Sample(seed)
        for prefix, delay, energy in (("pf", fbb, e_fbb), ("pz", zbb, e_zbb)):
            for edge in ("rise", "fall"):
                sample.delays[(f"{mc.path_name(prefix)} {edge}", *point, edge)] = delay
                sample.energy[(prefix, *point, edge)] = energy / 2
        samples.append(sample)
    found = mc.headline_figures(samples, *point)
    # fbb delays 1 and 3 (sigma sqrt 2), zbb 10 and 20 (sigma 5 sqrt 2); energies 2, 4 against 1, 3
    assert found["delay_sigma_ratio"] == pytest.approx(5.0)
    assert found["relative_sigma_ratio"] == pytest.approx((5 * math.sqrt(2) / 15) / (math.sqrt(2) / 2))
    assert found["delay_reduction"] == pytest.approx(1 - 2 / 15)
    assert found["energy_increase"] == pytest.approx(3 / 2 - 1)
    assert found["edp_improvement"] == pytest.approx(1 - (2 + 12) / (10 + 60))
    assert mc.headline_figures(samples[:1], *point) is None


# measured samples kept for the bench

def _measured(samples=3):
    plan = _plan(delay_points=())
    drawn = [mc.Sample(mc.SEED_BASE + k) for k in range(samples)]
    return mc.Measured(mc.DIE, samples, 0, drawn, {}, plan, 0.001, [], {})


def test_measured_samples_come_back_whole(tmp_path):
    path = tmp_path / "montecarlo" / "die.pickle"
    mc.save_measured(_measured(), path)
    found = mc.load_measured(path)
    assert (found.study, found.samples, [s.seed for s in found.drawn]) == (mc.DIE, 3, [1000, 1001, 1002])
    assert found.plan == _measured().plan


def test_missing_or_garbled_measured_samples_fail(tmp_path):
    with pytest.raises(MCError, match="no measured"):
        mc.load_measured(tmp_path / "die.pickle")
    (tmp_path / "die.pickle").write_bytes(b"not a pickle")
    with pytest.raises(MCError, match="can't be read"):
        mc.load_measured(tmp_path / "die.pickle")


def test_comparisons_of_another_sample_count_are_refused(tmp_path):
    study = mc.Study(None, tmp_path / "a.lib", tmp_path / "b.lib", {}, mc.DIE, 4, 0, delay_points=())
    with pytest.raises(MCError, match="holds 3 samples"):
        study.compare(_measured(3))


def test_term_rows_give_each_terms_drawn_mean_and_sigma():
    measured = _measured(3)
    gauss = mc.die.Vary("sw_polycd", "gauss", 1.5e-9)
    lognormal = mc.die.Vary("sw_rcvia", "lnorm", 0.26)
    measured.terms = [(gauss, "parameters_fet_tt.spice", 0.0), (lognormal, "parameters_res_nom.spice", 4.5)]
    measured.drawn_values = {seed: {"sw_polycd": value, "sw_rcvia": 4.5 * math.exp(value * 1e8)}
                             for seed, value in zip((1000, 1001, 1002), (1e-9, 2e-9, 6e-9))}
    rows = mc.term_rows(measured)
    assert [r[0] for r in rows] == ["sw_polycd", "sw_rcvia"]
    assert rows[0][6] == pytest.approx(3e-9) and rows[0][7] == pytest.approx(math.sqrt(7) * 1e-9)
    # a lognormal term is summed as ln(value / nominal)
    assert rows[1][6] == pytest.approx(0.3) and rows[1][7] == pytest.approx(math.sqrt(7) * 0.1)


def test_kit_sweep_decks_load_the_kits_own_mc_section(tmp_path):
    study = mc.Study(None, tmp_path / "a.lib", tmp_path / "b.lib", {}, mc.DIE, 4, 0, delay_points=(),
                     temps=(25.0, -15.0), kit_samples=2)
    made = study.kit_sweep_decks()
    assert len(made) == 2
    text = made[1][0].text
    assert " mc\n" in text.splitlines()[1] + "\n" and "seed=1001" in text
    assert [s.kind for s in made[1][1]] == ["sweep", "sweep"] and made[1][0].temps == (25.0, -15.0)
    assert made[1][0].study == mc.KIT_STUDY


def test_stage_check_takes_each_samples_own_state_and_shifts(tmp_path, monkeypatch):
    study = mc.Study(None, tmp_path / "a.lib", tmp_path / "b.lib", {}, mc.DIE, 2, 2, delay_points=())
    point = (0.4, 25.0)
    key = ("inv_8 A->Y rise", *point, "fall")
    samples = []
    # the first sample has its PBB applied (V_N2 low) and a slow die, the second withdrawn and a fast one
    for seed, (n2, shift, deciding, delay) in enumerate([(0.05, 0.01, 0.02, 2.0), (0.35, -0.01, -0.03, 9.0)]):
        sample = mc.Sample(seed)
        sample.n2 = {("PBB", *point): n2, ("NBB", *point): 0.35}
        sample.shifts = {(mc.CELL_ROLES["rise"], 25.0): shift, (mc.CELL_ROLES["fall"], 25.0): 0.0}
        sample.deciding = deciding
        sample.delays = {key: delay}
        samples.append(sample)
    monkeypatch.setattr(study, "deciding", lambda sample, network, vdd, temp:
                        sample.deciding if network == "PBB" else 1.0)
    rates = {"rise": 30.0, "fall": 30.0}
    median, sigma, agree, count = study.stage_check(samples, key, [mc.by_class("rise", 10.0, 1.0)], rates,
                                                    {"rise": 0.0, "fall": 0.0})
    ratios = [2.0 / (1.0 * math.exp(0.3)), 9.0 / (10.0 * math.exp(-0.3))]
    assert median == pytest.approx(np.median(ratios)) and sigma == pytest.approx(np.std(ratios, ddof=1))
    assert (agree, count) == (2, 2)
    # a deciding threshold on the other side of its V_N2 is counted apart
    samples[1].deciding = 0.03
    assert study.stage_check(samples, key, [mc.by_class("rise", 10.0, 1.0)], rates, {"rise": 0.0, "fall": 0.0})[2] == 1


def test_stages_take_each_joint_state_from_its_own_forced_deck(tmp_path):
    study = mc.Study(None, tmp_path / "a.lib", tmp_path / "b.lib", {}, mc.DIE, 2, 2, delay_points=())
    point = (0.4, 25.0)
    typical = {}
    for number, name in enumerate(("free", "on", "off", "on_off", "off_on")):
        sample = mc.Sample(None)
        for prefix in mc.PATH_PREFIXES:
            sample.stages[(prefix, *point, "rise")] = [10 * number + stage for stage in range(mc.PATH_STAGES)]
        typical[name] = sample
    found = study.stages_of(typical, _plan(), "pf", *point, "rise")
    # a rising input makes the first stage's output fall
    assert [cls for cls, _ in found] == ["fall", "rise", "fall", "rise"]
    assert found[1][1] == {(True, True): 11, (False, False): 21, (True, False): 31, (False, True): 41}
    zero_bias = study.stages_of(typical, _plan(), "pz", *point, "rise")
    assert all(set(delays.values()) == {stage} for stage, (_, delays) in enumerate(zero_bias))


def test_stages_without_a_forced_deck_fail(tmp_path):
    study = mc.Study(None, tmp_path / "a.lib", tmp_path / "b.lib", {}, mc.DIE, 2, 2, delay_points=())
    typical = {name: mc.Sample(None) for name in ("free", "on", "off", "off_on")}
    with pytest.raises(MCError, match="forced on_off"):
        study.stages_of(typical, _plan(), "pf", 0.4, 25.0, "rise")


def test_the_report_takes_its_own_name_whatever_the_histograms(tmp_path):
    result = mc.Result(mc.DIE, 2, "die", load_error=0.001)
    result.histograms = {"path fbb rise": [1, 0, 0, 0, 0, 0, 0, 1]}
    path = mc.write([result], tmp_path, "test", "montecarlo_run")
    assert path == tmp_path / "report" / "montecarlo_run.md" and path.is_file()
    assert (tmp_path / "report" / "montecarlo_run.json").is_file()
    assert (tmp_path / "report" / "montecarlo_run" / "die_path_fbb_rise.svg").is_file()


class _Levels:
    def __init__(self, bias, n1=None, n2=None):
        self.bias, self.n1, self.n2 = bias, n1 or {}, n2 or {}


def test_the_nbb_mean_bias_is_predicted_and_counted_only_where_the_pbb_applies_its_bias():
    # the PBB's threshold lies on its V_th0 (half its dies apply the bias), the NBB's far on its applied side; the
    # sampled NBB applies its bias in the two dies of four whose PBB applies its own
    study = object.__new__(mc.Study)
    study.temps, study.supplies, study.study, study.sizes = (25.0,), (0.4,), "tt_mm", mc.generator.SIZES
    study.thresholds = lambda network, vdd, temp, n1: (0.6, 0.6 if network == "PBB" else 0.3)
    study.sink_weight = lambda network, vdd, temp: 1.0
    pkey, nkey = ("PBB", 0.4, 25.0), ("NBB", 0.4, 25.0)
    typical = {"on": _Levels({pkey: 0.39, nkey: 0.36}), "off": _Levels({pkey: 0.0, nkey: 0.0}),
               "free": _Levels({}, n1={pkey: 0.32, nkey: 0.1})}
    samples = [_Levels({pkey: p * 0.39, nkey: p * 0.36}, n1={pkey: 0.32, nkey: 0.1},
                       n2={pkey: 0.0 if p else 0.4, nkey: 0.4}) for p in (1, 0, 1, 0)]
    result = mc.Result("tt_mm", 4, "tt_mm")
    result.spreads = {(role, 25.0): (0.0, 0.01) for role in ("PBB M_A2", "PBB M_B2", "NBB M_A2", "NBB M_B2")}
    study.compare_bias(samples, typical, result)
    nbb = [p for p in result.bias if p.extra["on"] == 0.36][0]
    assert nbb.predicted == pytest.approx(0.36 * 0.5, rel=1e-6)
    assert nbb.extra["applied"] == pytest.approx(0.5)
    assert [c[4] for c in result.counts if c[0] == "NBB"] == [pytest.approx(0.18)]


def test_on_a_die_the_nbb_share_takes_both_deciding_thresholds_jointly():
    # the deciding shifts of five dies, correlated across the two networks
    xp = np.array([-0.012, 0.004, -0.003, 0.011, 0.001])
    xn = np.array([-0.008, 0.006, -0.006, 0.007, 0.004])
    study = object.__new__(mc.Study)
    study.temps, study.supplies, study.study, study.sizes = (25.0,), (0.4,), mc.DIE, mc.generator.SIZES
    study.thresholds = lambda network, vdd, temp, n1: (0.6, 0.6 if network == "PBB" else 0.595)
    study.deciding = lambda s, network, vdd, temp: s.x[network]
    pkey, nkey = ("PBB", 0.4, 25.0), ("NBB", 0.4, 25.0)
    typical = {"on": _Levels({pkey: 0.39, nkey: 0.36}), "off": _Levels({pkey: 0.0, nkey: 0.0}),
               "free": _Levels({}, n1={pkey: 0.32, nkey: 0.1})}
    samples = []
    for p, n in zip(xp, xn):
        sample = _Levels({pkey: 0.2, nkey: 0.2}, n1={pkey: 0.32, nkey: 0.1}, n2={pkey: 0.0, nkey: 0.4})
        sample.x = {"PBB": p, "NBB": n}
        samples.append(sample)
    result = mc.Result(mc.DIE, 5, "die")
    result.spreads = {(role, 25.0): (0.0, 0.01) for role in ("PBB M_A2", "PBB M_B2", "NBB M_A2", "NBB M_B2")}
    study.compare_bias(samples, typical, result)
    nbb = [p for p in result.bias if p.extra["on"] == 0.36][0]
    # P(x_P >= 0 and x_N >= -0.005) over the samples' own normal, from scipy's bivariate normal
    pair = np.array([xp, xn])
    expected = stats.multivariate_normal(mean=-pair.mean(axis=1), cov=np.cov(pair)).cdf([0.0, 0.005])
    assert nbb.extra["predicted_share"] == pytest.approx(expected, abs=1e-6)
    assert nbb.predicted == pytest.approx(0.36 * expected, abs=1e-6)
    alone = 0.5 * math.erfc((-0.005 - xn.mean()) / (math.sqrt(2) * xn.std(ddof=1)))
    assert nbb.extra["predicted_share"] < alone - 0.1
