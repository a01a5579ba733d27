import math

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


def test_stage_moments_against_the_integrals():
    states = [(0.3, OFF), (0.7, ON)]
    delay_first = lambda v: math.exp(RATE * v)
    first = normal_average(delay_first, SHIFT_MEAN, SIGMA, SHIFT_MEAN)
    second = normal_average(lambda v: delay_first(v) ** 2, SHIFT_MEAN, SIGMA, SHIFT_MEAN)
    m1, m2 = mc.stage_moments(RATE, SHIFT_MEAN, SIGMA, 1, states)
    levels = 0.3 * OFF + 0.7 * ON
    assert m1 == pytest.approx(first * levels, rel=0.01, abs=0)
    assert m2 == pytest.approx(second * (0.3 * OFF ** 2 + 0.7 * ON ** 2), rel=0.01, abs=0)


def test_stage_moments_of_parallel_devices_narrow_as_their_count():
    one = mc.stage_moments(RATE, 0.0, SIGMA, 1, [(1.0, ON)])
    eight = mc.stage_moments(RATE, 0.0, SIGMA / math.sqrt(8), 1, [(1.0, ON)])
    assert mc.stage_moments(RATE, 0.0, SIGMA, 8, [(1.0, ON)]) == pytest.approx(eight)
    assert eight[1] - eight[0] ** 2 < one[1] - one[0] ** 2


def test_path_moments_against_sampled_draws():
    rng = np.random.default_rng(7)
    models = {"rise": (RATE, 0.001, SIGMA, 0.8), "fall": (0.9 * RATE, -0.002, 2 * SIGMA, 0.3)}
    stages = [("fall", 2, 3e-6, 1e-6), ("rise", 1, 5e-6, 2e-6), ("fall", 4, 2e-6, 0.5e-6)]
    count = 400_000
    rise_on = rng.random(count) < 0.8
    fall_on = rng.random(count) < 0.3
    total = np.zeros(count)
    for cls, devices_count, off, on in stages:
        rate, shift, sigma, _ = models[cls]
        shifts = rng.normal(shift, sigma, (devices_count, count)).mean(axis=0)
        state = rise_on if cls == "rise" else fall_on
        total += np.where(state, on, off) * np.exp(rate * shifts)
    mean, sigma = mc.path_moments(stages, models)
    assert mean == pytest.approx(total.mean(), rel=0.005)
    assert sigma == pytest.approx(total.std(), rel=0.01)


def test_path_moments_of_no_stage_fail():
    with pytest.raises(MCError):
        mc.path_moments([], {})


NETLIST = """.subckt sky130_fd_sc_hd__nand2_1 A B VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X1 VPWR B Y VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X2 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X3 Y B n1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
.subckt sky130_fd_sc_hd__inv_2 A VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X2 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X3 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
"""


@pytest.mark.parametrize("cell,pin,edge,count", [("nand2_1", "A", "rise", 1), ("nand2_1", "B", "fall", 1),
                                                 ("inv_2", "A", "rise", 2), ("inv_2", "A", "fall", 2)])
def test_parallel_devices_count_the_gates_on_the_pin(cell, pin, edge, count):
    assert mc.parallel_devices(cell, pin, edge, NETLIST) == count


def test_parallel_devices_of_a_pin_that_drives_no_gate_fail():
    with pytest.raises(MCError):
        mc.parallel_devices("nand2_1", "C", "rise", NETLIST)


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
    return mc.Plan(mc.PROCESS, temps, mc.SUPPLIES, delay_points, (ARC,) if delay_points else (),
                   tuple(estimates.items()), 12e-15, wells)


def test_steps_list_every_analysis_temperature_and_keep_the_draw():
    lines, layout, temps = mc.steps_of(_plan(temps=(25.0, -15.0), delay_points=((0.4, 25.0),)), _Header())
    text = "\n".join(lines)
    kinds = [s.kind for s in layout]
    assert kinds == ["bias", "sweep"] + ["edges"] * 6 + ["bias", "sweep"]
    # the operating point that reads the generators' state is an analysis but writes no plot
    assert temps == (25.0,) * 9 + (-15.0,) * 2
    assert "set temp = -15" in text and "reset" not in text and "alterparam" not in text
    assert text.count("if $applied") == 6 and text.count("\nelse\n") == 6
    # < and > would redirect the control language's output to a file
    assert not any(mark in line for line in lines if not line.startswith("alter") for mark in "<>")


def test_a_deck_of_bias_alone_has_no_transient():
    lines, layout, temps = mc.steps_of(_plan(delay_points=()), _Header())
    assert [s.kind for s in layout] == ["bias", "sweep"] and len(temps) == 2
    assert not any(line.startswith("tran") for line in lines)


def test_a_sample_deck_that_would_draw_again_is_refused(monkeypatch):
    load = mc.generator.Load(".subckt l vdd vss vpb vnb\n.ends l\n", "xload vdd 0 vpb vnb l\n", {}, cells="/x.sp")
    original = mc.steps_of
    monkeypatch.setattr(mc, "steps_of", lambda plan, header: (original(plan, header)[0] + ["reset"],
                                                             *original(plan, header)[1:]))
    with pytest.raises(MCError, match="reset or alterparam"):
        mc.sample_deck(_plan(delay_points=()), _Header(), load, "mc", 1000)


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
    assert "vpb_lib vpb_lib 0 0.011" in made.text and "vnb_lib vnb_lib 0 0.393" in made.text
    cells = [line for line in made.text.splitlines() if line.startswith(("xpf", "xr"))]
    assert cells and all("vpb_lib" in line and " vpb " not in line for line in cells)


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
    return mc.Measured(mc.PROCESS, samples, 0, drawn, {}, plan, 0.001, [], {})


def test_measured_samples_come_back_whole(tmp_path):
    path = tmp_path / "montecarlo" / "process.pickle"
    mc.save_measured(_measured(), path)
    found = mc.load_measured(path)
    assert (found.study, found.samples, [s.seed for s in found.drawn]) == (mc.PROCESS, 3, [1000, 1001, 1002])
    assert found.plan == _measured().plan


def test_missing_or_garbled_measured_samples_fail(tmp_path):
    with pytest.raises(MCError, match="no measured"):
        mc.load_measured(tmp_path / "process.pickle")
    (tmp_path / "process.pickle").write_bytes(b"not a pickle")
    with pytest.raises(MCError, match="can't be read"):
        mc.load_measured(tmp_path / "process.pickle")


def test_comparisons_of_another_sample_count_are_refused(tmp_path):
    study = mc.Study(None, tmp_path / "a.lib", tmp_path / "b.lib", {}, mc.PROCESS, 4, 0, delay_points=())
    with pytest.raises(MCError, match="holds 3 samples"):
        study.compare(_measured(3))
