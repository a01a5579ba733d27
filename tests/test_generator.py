import hashlib
import math

import numpy as np
import pytest

from ridgebias import cli, deck, generator as g, kits

VDD = np.round(np.arange(0.30, 0.8001, 0.01), 2)


def curves(**nodes):
    base = {name: np.full(VDD.shape, 0.1) for name in ("pbb_n1", "pbb_n2", "vpb", "nbb_n1", "nbb_n2", "vnb")}
    base.update(nodes)
    return g.Curves(25.0, VDD.copy(), base["pbb_n1"], base["pbb_n2"], base["vpb"], base["nbb_n1"], base["nbb_n2"],
                    base["vnb"], nodes.get("supply", VDD * 1e-9))


def single(**values):
    found = {name: np.array([values.get(name, 0.1)]) for name in ("pbb_n1", "pbb_n2", "vpb", "nbb_n1", "nbb_n2",
                                                                   "vnb")}
    return g.Curves(25.0, np.array([0.40]), found["pbb_n1"], found["pbb_n2"], found["vpb"], found["nbb_n1"],
                    found["nbb_n2"], found["vnb"], np.array([values.get("supply", 0.4e-9)]))


# transition supply

def test_transition_between_sweep_points():
    node = np.where(VDD < 0.455, 0.0, VDD)
    node[VDD == 0.46] = 0.46 * 0.75
    # share - 1/2 goes from -0.5 at 0.45 V to +0.25 at 0.46 V, so the crossing lies two thirds of the way
    assert g.transition(VDD, node) == pytest.approx(0.45 + 0.01 * 0.5 / 0.75, abs=1e-9)


def test_transition_in_last_interval_and_none():
    node = np.where(VDD < 0.795, 0.1 * VDD, VDD)
    assert g.transition(VDD, node) == pytest.approx(0.79 + 0.01 * 0.4 / 0.9, abs=1e-9)
    assert g.transition(VDD, 0.9 * VDD) is None
    assert g.transition(VDD, 0.1 * VDD) is None


def test_falling_transition_takes_the_other_sense():
    node = np.where(VDD < 0.5, VDD, 0.0)
    assert g.transition(VDD, node, falling=True) == pytest.approx(0.495, abs=1e-9)
    assert g.transition(VDD, node) is None


@pytest.mark.parametrize("bad", [np.full(VDD.shape, np.nan), np.zeros(3)])
def test_transition_of_garbled_curve_raises(bad):
    with pytest.raises(g.GeneratorError):
        g.transition(VDD, bad)


def test_nearest_candidate_in_both_orders():
    assert g.nearest({1: 0.40, 2: 0.46, 3: 0.52}) == 2
    assert g.nearest({3: 0.52, 2: 0.46, 1: 0.40}) == 2
    assert g.nearest({1: 0.44, 2: 0.46}) == 1
    assert g.nearest({2: 0.46, 1: 0.44}) == 1
    assert g.nearest({1: None, 2: 0.60}) == 2
    with pytest.raises(g.GeneratorError, match="no candidate"):
        g.nearest({1: None, 2: None})


# interpolation on the sweep

def test_point_off_grid_and_in_last_interval():
    values = VDD ** 2
    assert g.point(VDD, values, 0.405) == pytest.approx((0.40 ** 2 + 0.41 ** 2) / 2, rel=1e-9)
    assert g.point(VDD, values, 0.795) == pytest.approx((0.79 ** 2 + 0.80 ** 2) / 2, rel=1e-9)
    with pytest.raises(g.GeneratorError, match="outside the sweep"):
        g.point(VDD, values, 0.81)
    with pytest.raises(g.GeneratorError, match="not increasing"):
        g.point(VDD[::-1], values, 0.5)


def test_applied_just_either_side_of_its_share():
    assert g.applied(0.0401, 0.40)
    assert not g.applied(0.0399, 0.40)


# settling

def test_settle_time_of_an_exponential_against_hand_calculation():
    tau, final = 0.2, 0.3
    t = np.linspace(0, 5, 50001)
    v = final * (1 - np.exp(-t / tau))
    assert g.settle_time(t, v, final) == pytest.approx(tau * math.log(final / 0.010), rel=1e-4)


def test_settle_time_counts_the_last_excursion():
    t = np.linspace(0, 10, 1001)
    v = np.where((t > 4) & (t < 6), 0.2, 0.1)
    assert g.settle_time(t, v, 0.1) == pytest.approx(6.0, abs=0.011)
    assert g.settle_time(t, np.full(t.shape, 0.1), 0.1) == 0.0


@pytest.mark.parametrize("sign", [1, -1])
def test_settle_time_just_either_side_of_its_band_at_the_end(sign):
    t = np.linspace(0, 1, 101)
    v = np.full(t.shape, 0.1)
    v[-1] = 0.1 + sign * 0.0101
    with pytest.raises(g.Unsettled, match="not within 10 mV"):
        g.settle_time(t, v, 0.1)
    v[-1] = 0.1 + sign * 0.0099
    assert g.settle_time(t, v, 0.1) == pytest.approx(0.0, abs=0.011)


@pytest.mark.parametrize("t, v", [(np.arange(3.0), np.array([0.0, np.nan, 0.1])), (np.arange(3.0), np.zeros(2)),
                                  (np.zeros(1), np.zeros(1))])
def test_settle_time_of_garbled_waveform_raises(t, v):
    with pytest.raises(g.GeneratorError) as raised:
        g.settle_time(t, v, 0.1)
    assert not isinstance(raised.value, g.Unsettled)


class Plot(dict):
    def __getitem__(self, name):
        return dict.__getitem__(self, name)


def transient(vpb, vnb, vdd=0.3, stop=g.SETTLE_STOP_S, points=4001):
    t = np.linspace(0, stop, points)
    return Plot({"time": t, "v(vdd)": np.full(t.shape, vdd), "vpb": vpb(t), "vnb": vnb(t)})


def test_settling_gives_a_time_to_a_settled_output_and_the_last_value_of_one_that_is_not():
    run = g.Transient(25.0, 0.30)
    curve = curves(vpb=VDD - 0.25, vnb=np.full(VDD.shape, 0.28))
    # V_BSP = 0.3 - vpb reaches 0.25 V with a time constant of 1 s; V_BSN stops 11 mV short of 0.28 V
    plot = transient(lambda t: 0.3 - 0.25 * (1 - np.exp(-t)), lambda t: np.full(t.shape, 0.269))
    found = g.settling(run, plot, curve)
    assert found.times["V_BSP"] == pytest.approx(math.log(0.25 / 0.010), abs=0.011)
    assert found.times["V_BSN"] is None and found.last["V_BSN"] == pytest.approx(0.269, rel=1e-9, abs=0)
    assert found.final == {"V_BSP": pytest.approx(0.25, rel=1e-9, abs=0), "V_BSN": pytest.approx(0.28, rel=1e-9, abs=0)}
    assert not found.settled and found.window == g.SETTLE_STOP_S


def test_settling_of_a_step_takes_the_levels_at_its_final_supply():
    run = g.Transient(25.0, 0.80, 0.30)
    curve = curves(vpb=np.where(VDD > 0.45, VDD, VDD - 0.25), vnb=np.where(VDD > 0.45, 0.0, 0.28))
    plot = transient(lambda t: np.full(t.shape, 0.795), lambda t: np.full(t.shape, 0.009), vdd=0.8)
    found = g.settling(run, plot, curve)
    assert found.final["V_BSP"] == pytest.approx(0.0, abs=1e-12) and found.final["V_BSN"] == pytest.approx(0.0, abs=1e-12)
    assert found.times == {"V_BSP": 0.0, "V_BSN": 0.0} and found.settled


def test_settling_that_ends_short_of_its_window_or_lacks_a_vector_fails():
    run = g.Transient(25.0, 0.30)
    curve = curves()
    short = transient(lambda t: np.zeros(t.shape), lambda t: np.zeros(t.shape), stop=g.SETTLE_STOP_S * 0.99)
    with pytest.raises(g.GeneratorError, match="short of its 40 s window"):
        g.settling(run, short, curve)
    plot = transient(lambda t: np.zeros(t.shape), lambda t: np.zeros(t.shape))
    del plot["vnb"]
    with pytest.raises(g.GeneratorError, match="power-up to 0.3 V at 25 C"):
        g.settling(run, plot, curve)


def test_settling_runs_and_their_decks():
    runs = g.settle_runs()
    assert len(runs) == 15 == len(set(runs))
    assert [r.kind for r in runs].count("power-up") == 9
    assert g.Transient(-15.0, 0.80, 0.30) in runs and g.Transient(75.0, 0.30, 0.80) in runs
    up = g.settle_deck(g.Transient(-15.0, 0.50))
    assert "pwl(0 0 1u 0.5)" in up.text and up.text.count(" uic") == 1 and up.transients == 1
    down = g.settle_deck(g.Transient(-15.0, 0.30, 0.80))
    assert "pwl(0 0.8 1u 0.3)" in down.text and " uic" not in down.text
    assert "tran 0.01 40 0 0.01" in down.text
    assert g.Transient(25.0, 0.30, 0.80).kind == "step down" and g.Transient(25.0, 0.80, 0.30).kind == "step up"


def test_ci_settles_at_every_temperature_and_steps_both_ways_once():
    runs = cli.CI_SETTLING
    assert {r.temp for r in runs if r.kind == "power-up"} == {-15.0, 25.0, 75.0}
    assert sorted(r.kind for r in runs if r.kind != "power-up") == ["step down", "step up"]
    assert set(runs) <= set(g.settle_runs())


def test_settling_at_a_temperature_without_a_loaded_sweep_fails():
    study = g.Study(None, None, temps=(25.0,), settle=[g.Transient(-15.0, 0.30)])
    with pytest.raises(g.GeneratorError, match="no loaded sweep"):
        study.settle(None, {})


def settled(temp, vdd, start, bsp, bsn):
    return g.Settling(g.Transient(temp, vdd, start), {"V_BSP": 0.1, "V_BSN": 0.2}, {"V_BSP": bsp, "V_BSN": bsn},
                      {"V_BSP": 0.1, "V_BSN": 0.25}, 40.0)


@pytest.mark.parametrize("flip", [False, True])
def test_settling_section_lists_an_unsettled_run_and_names_the_slowest_in_both_orders(flip):
    found = [settled(-15.0, 0.30, 0.80, 2.5, None), settled(25.0, 0.80, 0.30, 0.01, 3.5)]
    text = "\n".join(g.settling_section(found[::-1] if flip else found))
    assert "| step down | 0.80 | 0.30 | -15 | 0.100 | 2.5 | 0.200 | not settled |" in text
    assert "- V_BSN, step down from 0.80 V to 0.30 V at -15 C: 0.2500 V at 40 s against 0.2000 V" in text
    assert "V_BSN after the step up from 0.30 V to 0.80 V at 25 C, 3.5 s" in text


# one-point checks

def test_sweep_and_operating_point_must_agree():
    sweep = curves(vpb=np.full(VDD.shape, 0.2))
    g.compare_point(sweep, single(vpb=0.2009), 0.40)
    with pytest.raises(g.GeneratorError, match="vbsp at 0.4 V"):
        g.compare_point(sweep, single(vpb=0.2011), 0.40)
    with pytest.raises(g.GeneratorError, match="vbsp at 0.4 V"):
        g.compare_point(sweep, single(vpb=0.1989), 0.40)
    with pytest.raises(g.GeneratorError, match="supply current"):
        g.compare_point(sweep, single(vpb=0.2, supply=0.4e-9 * 1.02), 0.40)


def test_gmin_change_just_past_its_limit_and_worst_of_unequal_changes():
    base = single(vpb=0.2, vnb=0.3)
    assert max(g.gmin_change(base, single(vpb=0.2039, vnb=0.3), 0.40).values()) == pytest.approx(0.0039, rel=1e-6, abs=0)
    change = g.gmin_change(base, single(vpb=0.201, vnb=0.302), 0.40)
    assert max(change, key=change.get) == "vbsn"
    change = g.gmin_change(base, single(vpb=0.202, vnb=0.301), 0.40)
    assert max(change, key=change.get) == "vbsp"
    with pytest.raises(g.GeneratorError, match="moves vbsn"):
        g.gmin_change(base, single(vpb=0.2, vnb=0.3041), 0.40)


def test_operating_point_that_is_a_sweep_raises():
    with pytest.raises(g.GeneratorError, match="not one finite"):
        curves().at_point("vpb")


# decks

def test_every_generator_deck_sets_its_gmin():
    made = [g.dc_deck(25.0), g.reference_deck(25.0, candidates=(1, 2)), g.trip_deck(candidates=(1, 2)),
            g.settle_deck(g.Transient(-15.0, 0.30)), g.settle_deck(g.Transient(25.0, 0.30, 0.80))]
    for found in made:
        assert f"gmin={g.GMIN:g}" in found.text
        deck.check_generator_gmin(found.text, found.name)
    deck.check_generator_gmin(g.bench_deck("/h.sp", "/n.sp", 0.3))


def test_renderer_refuses_a_generator_deck_without_low_gmin(tmp_path, monkeypatch):
    monkeypatch.setattr(deck, "DECKS", tmp_path)
    (tmp_path / "plain.sp").write_text("* plain\n.temp {temp}\n.option gmin={gmin}\n.end\n")
    with pytest.raises(deck.DeckError, match="must be 1e-18 or less"):
        deck.make("plain", "plain.sp", 25, generator=True, gmin="1e-15")
    (tmp_path / "none.sp").write_text("* none\n.temp {temp}\n.end\n")
    with pytest.raises(deck.DeckError, match="must set gmin"):
        deck.make("none", "none.sp", 25, generator=True)
    assert deck.make("low", "plain.sp", 25, generator=True, gmin="1e-19").temp == 25


def test_sizes_render_into_both_subcircuits():
    text = g.subckts(g.replace(g.SIZES, mul_n=7, mul_p=91, pbb_mul_out=3))
    assert "m=7" in text and "m=91" in text
    assert f"m={g.SIZES.mul_trip * 3}" in text
    assert text.count(".subckt") == 2 and "{" not in text


def test_temperatures_inside_the_model_range():
    g.check_temps(g.TEMPS)
    g.check_temps((-40.0, 100.0))
    with pytest.raises(g.GeneratorError, match="outside"):
        g.check_temps((-40.1,))
    with pytest.raises(g.GeneratorError, match="outside"):
        g.check_temps((100.1,))


def test_corner_name_of_a_bias_point():
    found = g.bias_point(curves(vpb=VDD - 0.25, vnb=np.full(VDD.shape, 0.2)), 0.40)
    assert found.corner == "tt_025C_0v40_fbb"
    assert (found.vpb, found.vnb) == (0.15, 0.2)
    assert found.pbb and found.nbb
    cold = g.Curves(-15.0, *[getattr(curves(), n) for n in ("vdd", "pbb_n1", "pbb_n2")], VDD.copy(),
                    *[getattr(curves(), n) for n in ("nbb_n1", "nbb_n2")], np.zeros(VDD.shape), VDD * 1e-9)
    found = g.bias_point(cold, 0.30)
    assert found.corner == "tt_n15C_0v30_fbb" and not found.biased


def test_bench_figures_are_shares_of_vdd():
    class Plot(dict):
        def __getitem__(self, name):
            return dict.__getitem__(self, name)
    plot = Plot({vector: np.array([0.1 + index / 100]) for index, (_, vector) in enumerate(g.BENCH_FIGURES)})
    found = g.bench_figures(plot, 0.4)
    assert found["vbsp"] == pytest.approx(0.12, rel=1e-6, abs=0) and found["vbsn"] == pytest.approx(0.15, rel=1e-6, abs=0)
    assert found["vbsp_share"] == pytest.approx(0.3, rel=1e-6, abs=0) and found["vbsn_share"] == pytest.approx(0.375, rel=1e-6, abs=0)
    # the wells themselves: VPB = VDD - V_BSP, VNB = V_BSN
    assert found["vpb"] == pytest.approx(0.28, rel=1e-6, abs=0) and found["vnb"] == pytest.approx(0.15, rel=1e-6, abs=0)
    plot["vbsn"] = np.array([np.nan])
    with pytest.raises(g.GeneratorError, match="vbsn"):
        g.bench_figures(plot, 0.4)


# the bias that signoff simulates

def test_committed_bias_just_inside_and_past_its_tolerance():
    cli.check_bias((0.1500, 0.2000), (0.1504, 0.1996), "tt_025C_0v40_fbb")
    with pytest.raises(SystemExit, match="VPB = 0.150 V"):
        cli.check_bias((0.1500, 0.2000), (0.1506, 0.2000), "tt_025C_0v40_fbb")
    with pytest.raises(SystemExit, match="VNB = 0.200 V"):
        cli.check_bias((0.1500, 0.2000), (0.1500, 0.1994), "tt_025C_0v40_fbb")


def test_signoff_bias_missing_or_garbled(tmp_path):
    path = tmp_path / "s.toml"
    path.write_text('[[corner]]\nname = "a"\nparams = {vpb = 0.1, vnb = 0.2}\n[[corner]]\nname = "b"\n')
    assert cli.signoff_bias(path, "a") == (0.1, 0.2)
    with pytest.raises(SystemExit, match="sets no vpb"):
        cli.signoff_bias(path, "b")
    with pytest.raises(SystemExit, match="no corner c"):
        cli.signoff_bias(path, "c")
    path.write_text("[[corner]\n")
    with pytest.raises(SystemExit):
        cli.signoff_bias(path, "a")



# level scan

def test_level_scan_just_either_side_of_the_limit():
    from fake_cells import FakeRunner
    from ridgebias import corners
    corner = corners.parse("tt_025C_0v40_fbb", vpb=0.15, vnb=0.3)
    reference = corners.parse("tt_025C_1v80_zbb")
    runner = FakeRunner(high={("inv_8", corner.name): 0.899, ("inv_2", corner.name): 0.901})
    levels, failures = g.level_scan(runner, corner, reference, ("inv_8", "inv_2"))
    assert failures == {}
    assert levels["inv_2"] == {}
    held, when = levels["inv_8"]["Y"]
    assert held == pytest.approx(0.899, rel=1e-9, abs=0) and when == {"A": 0}
    assert g.level_text(levels["inv_8"]) == "Y holds 89.9% of its swing at A=0"


def test_level_scan_lists_a_failed_deck_and_a_cell_without_logic():
    from fake_cells import FakeRunner
    from ridgebias import corners
    corner = corners.parse("tt_025C_0v40_fbb", vpb=0.15, vnb=0.3)
    reference = corners.parse("tt_025C_1v80_zbb")
    runner = FakeRunner(fail="inv_4", high={("inv_2", reference.name): 0.5})
    levels, failures = g.level_scan(runner, corner, reference, ("inv_8", "inv_4", "inv_2"))
    assert set(levels) == {"inv_8"} and levels["inv_8"] == {}
    assert "singular matrix" in failures["inv_4"]
    assert "no logic value" in failures["inv_2"]


@pytest.mark.parametrize("order", [("inv_8", "inv_2"), ("inv_2", "inv_8")])
def test_iterated_scan_settles_at_the_lowest_high_level(order):
    from fake_cells import FakeRunner
    from ridgebias import corners
    corner = corners.parse("tt_025C_0v40_fbb", vpb=0.15, vnb=0.3)
    runner = FakeRunner(high={("inv_8", corner.name): 0.92, ("inv_2", corner.name): 0.95})
    left_out, inputs_at = g.iterated_level_scan(runner, corner, corners.parse("tt_025C_1v80_zbb"), order)
    assert left_out == {}
    assert inputs_at == (0.0, pytest.approx(0.92 * 0.4, rel=1e-9, abs=0))


def test_iterated_scan_that_does_not_settle_within_its_rounds_fails():
    from fake_cells import FakeRunner
    from ridgebias import corners
    corner = corners.parse("tt_025C_0v40_fbb", vpb=0.15, vnb=0.3)
    runner = FakeRunner(high={("inv_8", corner.name): 0.92})
    with pytest.raises(g.GeneratorError, match="after 1 rounds"):
        g.iterated_level_scan(runner, corner, corners.parse("tt_025C_1v80_zbb"), ("inv_8",), rounds=1)
    left_out, _ = g.iterated_level_scan(runner, corner, corners.parse("tt_025C_1v80_zbb"), ("inv_8",), rounds=2)
    assert left_out == {}


def test_worst_levels_in_both_orders_and_without_a_level():
    from ridgebias import corners
    corner = corners.parse("tt_025C_0v40_zbb")
    a = (cells_states(corner, {(0,): 0.37, (1,): 0.01}), {(0,): (1,), (1,): (0,)})
    b = (cells_states(corner, {(0,): 0.39, (1,): 0.03}), {(0,): (1,), (1,): (0,)})
    assert g.worst_levels({"a": a, "b": b}) == (0.03, 0.37)
    assert g.worst_levels({"b": b, "a": a}) == (0.03, 0.37)
    only_high = (cells_states(corner, {(0,): 0.39}), {(0,): (1,)})
    with pytest.raises(g.GeneratorError, match="no cell holds both"):
        g.worst_levels({"c": only_high})


def cells_states(corner, outputs):
    from ridgebias import cells
    return cells.States("x", corner, ["A"], ["Y"], {v: {"Y": level} for v, level in outputs.items()}, {}, {}, {}, {})


# load and reading

def test_adder_inputs_take_the_rest_vector_and_a_missing_one_fails():
    from ridgebias import netlist
    ports = [netlist.Port("a[0]", "a_0", "input"), netlist.Port("a[1]", "a_1", "input"),
             netlist.Port("carry_in", "carry_in", "input"), netlist.Port("sum[0]", "sum_0", "output")]
    mapped = netlist.Mapped("ks8", ports, [])
    load = g.load_of(mapped, {"a": 0b10, "carry_in": 1})
    assert load.instance.split()[:5] == ["xload", "0", "vdd", "vdd", "sum_0_load"]
    assert load.instance.split()[5:] == ["vdd", "0", "vpb", "vnb", "ks8"]
    with pytest.raises(g.GeneratorError, match="carry_in of ks8 has no rest value"):
        g.load_of(mapped, {"a": 0})


def test_a_sweep_without_a_vector_fails():
    class Plot(dict):
        def __getitem__(self, name):
            return dict.__getitem__(self, name)
    plot = Plot({name: np.zeros(3) for name in g.OUTPUTS if name != "vnb"})
    with pytest.raises(g.GeneratorError, match="at 25 C"):
        g.read_curves(plot, 25.0)


@pytest.mark.parametrize("least,fails", [(0.999e-18, True), (1.001e-18, False)])
def test_supply_current_just_either_side_of_a_thousand_times_abstol(least, fails):
    class Plot(dict):
        def __getitem__(self, name):
            return dict.__getitem__(self, name)
    plot = Plot({name: np.full(3, 0.2) for name in g.OUTPUTS})
    plot["v(vdd)"] = np.array([0.3, 0.4, 0.5])
    plot["i(vdd)"] = np.array([-1e-12, -least, -1e-9])
    if fails:
        with pytest.raises(g.GeneratorError, match="thousand times its abstol"):
            g.read_curves(plot, 25.0)
    else:
        assert g.read_curves(plot, 25.0).supply[1] == pytest.approx(least, rel=1e-9, abs=0)


def test_bench_without_its_environment_fails(tmp_path):
    with pytest.raises(g.GeneratorError, match="SIGNOFF_DIR"):
        g.run_bench({"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "0.3"})
    with pytest.raises(g.GeneratorError, match="SIGNOFF_DIR"):
        g.run_bench({"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n",
                     "SIGNOFF_VDD": "low"})


def test_bench_whose_simulation_fails_raises(tmp_path):
    netlist_path = tmp_path / "macro.sp"
    netlist_path.write_text(g.macro_netlist())
    header = tmp_path / "header.sp"
    header.write_text(f"* header\n.include {tmp_path / 'nofile.sp'}\n")
    environ = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist_path),
               "SIGNOFF_VDD": "0.3"}
    with pytest.raises(g.GeneratorError, match="ngspice failed on the bench"):
        g.run_bench(environ)


@pytest.mark.parametrize("missing", ["SIGNOFF_HEADER", "SIGNOFF_NETLIST"])
def test_bench_without_its_header_or_netlist_fails_before_ngspice(tmp_path, missing):
    environ = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "0.3", "SIGNOFF_TEMP": "25"}
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        environ[name] = str(tmp_path / f"{name.lower()}.sp")
        if name != missing:
            (tmp_path / f"{name.lower()}.sp").write_text("* present\n")
    what = "header" if missing == "SIGNOFF_HEADER" else "netlist"
    for chosen in (kits.SKY130, kits.SG13G2):
        with pytest.raises(g.GeneratorError, match=f"the bench has no {what} at"):
            g.run_bench(environ, kit=chosen)
    assert not (tmp_path / "bench.sp").exists()


def test_loaded_bench_deck_puts_the_load_on_the_outputs():
    load = g.Load(".subckt ks8 a b x VPWR VGND VPB VNB\n.ends\n", "xload vdd 0 x_load vdd 0 vpb vnb ks8\n", {})
    text = g.load_netlist(load)
    assert ".subckt ridge_fbb_load vdd vpb_load vnb_load" in text
    assert "xload vdd 0 x_load vdd 0 vpb_load vnb_load ks8" in text
    bench = g.bench_deck("/h.sp", "/n.sp", 0.4, "/l.sp")
    assert ".include /l.sp" in bench and "xload vdd vbsp_node vbsn_node ridge_fbb_load" in bench
    assert "ridge_fbb_load" not in g.bench_deck("/h.sp", "/n.sp", 0.4)


def test_load_whose_instance_lacks_its_supplies_fails():
    load = g.Load(".subckt ks8 a VPWR VGND VPB VNB\n.ends\n", "xload vdd 0 vpb ks8\n", {})
    with pytest.raises(g.GeneratorError, match="supplies"):
        g.load_netlist(load)


def test_loaded_bench_without_its_load_fails(tmp_path):
    environ = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n", "SIGNOFF_VDD": "0.3"}
    with pytest.raises(g.GeneratorError, match="needs .*nofile.sp"):
        g.run_bench(environ, tmp_path / "nofile.sp")


def test_trip_point_of_a_falling_output_against_hand_calculation():
    class Plot(dict):
        def __getitem__(self, name):
            return dict.__getitem__(self, name)
    vin = np.linspace(0, 0.45, 10)
    # the output falls from VDD to 0 over the sweep, so it passes VDD/2 where vin is 0.225 V
    plot = Plot({"v(vin)": vin, "t1": 0.45 - vin, "t2": np.full(10, 0.45)})
    found = g.trip_points(plot, 0.45, (1, 2))
    assert found[1] == pytest.approx(0.225, rel=1e-9, abs=0) and found[2] is None


def test_shunts_go_on_the_nets_inside_each_cell_only():
    text = (".subckt cell A VGND VNB VPB VPWR Y\nX0 Y A mid VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n"
            "X1 mid A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65\n+ l=0.15\n.ends\n")
    found = g.shunted(text, 1e-15)
    assert [line for line in found.splitlines() if line.startswith("rshunt")] == ["rshunt0 mid VGND 1e+15"]
    assert found.index("rshunt0") < found.index(".ends")
    with pytest.raises(g.GeneratorError, match="no net inside"):
        g.shunted(text.replace("mid", "Y"), 1e-15)
    with pytest.raises(g.GeneratorError, match="no VGND"):
        g.shunted(text.replace("VGND", "GND"), 1e-15)


def test_well_junction_of_a_row_of_cells():
    lines = g.well_junction({"sky130_fd_sc_hd__inv_8": 2}).splitlines()
    # two inv_8 of 4.14 um each, 1.305 um of p-well below the n-well edge
    area, perimeter = 8.28 * 1.305, 2 * (8.28 + 1.305)
    words = dict(w.split("=") for w in lines[0].split()[4:])
    assert lines[0].split()[:4] == ["dwells", "vnb", "vpb", "ridge_pw2dn"]
    assert (float(words["area"]), float(words["pj"])) == pytest.approx((area, perimeter), rel=1e-5, abs=0)
    assert lines[1].startswith(".model ridge_pw2dn d level=3 js=1.4693e-17 jsw=7.41e-18")
    assert " rs=" not in lines[1]
    with pytest.raises(g.GeneratorError, match="without cells"):
        g.well_junction({})


# the macro's own currents

def test_a_metered_deck_wires_the_macro_through_its_meters_and_a_plain_one_does_not(tmp_path):
    cells = tmp_path / "cells.sp"
    cells.write_text("* cells\n")
    load = g.Load(".subckt ks8 a VPWR VGND VPB VNB\n.ends\n", "xload 0 vdd 0 vpb vnb ks8\n", {}, cells=cells)
    metered = g.dc_deck(25.0, load=load, metered=True)
    assert "xpbb macro_vpwr 0 pbb_n1 pbb_n2 pbb_on macro_vbsp ridge_fbb_pbb" in metered.text
    assert "xnbb macro_vpwr 0 nbb_n1 nbb_n2 pbb_on macro_vbsn ridge_fbb_nbb" in metered.text
    assert "vpwr_meter vdd macro_vpwr 0" in metered.text and "vbsn_meter macro_vbsn vnb 0" in metered.text
    assert set(g.METER_VECTORS) <= set(metered.vectors)
    plain = g.dc_deck(25.0, load=load)
    assert "xpbb vdd 0 pbb_n1 pbb_n2 pbb_on vpb ridge_fbb_pbb" in plain.text and "vpwr_meter" not in plain.text


def test_meters_read_with_their_senses():
    plot = Plot({name: np.full(3, 0.2) for name in g.OUTPUTS})
    plot["v(vdd)"] = np.array([0.3, 0.4, 0.5])
    plot["i(vdd)"] = np.full(3, -5e-9)
    plot["i(vpwr_meter)"] = np.full(3, 2e-9)
    plot["i(vbsp_meter)"] = np.full(3, -3e-9)
    plot["i(vbsn_meter)"] = np.full(3, 1e-9)
    found = g.read_curves(plot, 25.0)
    assert found.at(0.4, "macro") == pytest.approx(2e-9, rel=1e-12)
    assert found.at(0.4, "nwell") == pytest.approx(3e-9, rel=1e-12)
    assert found.at(0.4, "pwell") == pytest.approx(1e-9, rel=1e-12)
    del plot["i(vbsn_meter)"]
    with pytest.raises(g.GeneratorError, match="at 25 C"):
        g.read_curves(plot, 25.0)
    for name in ("i(vpwr_meter)", "i(vbsp_meter)"):
        del plot[name]
    assert g.read_curves(plot, 25.0).macro is None


# sky130 decks against digests of their texts as rendered once the NBB's buffer 1 became a nand with the PBB's
# buffer-1 output, its gate PMOS at 64 copies and its gate NMOS at one (issue 45), so that a change to the renderer shows

BEFORE = {
    "subckts": "9971da67b4b17a8af9c7b2eed732c0f23ae57c8b0ec98e814c60587fbde4f585",
    "subckts_other": "40846de3161beb790e2fdd297d108585db4bdac520dd7801afd58a423c206cd3",
    "dc_unloaded_25": "a31fb948c06c2d38db2517f52e20b0b09ba0dbf6c0f6b10649c8c4a486ef01a2",
    "dc_loaded_metered_n15": "559fecd5d443f2a71508b844ef8720c0857498ddbd1a7fd6d46d5b835a3efb22",
    "dc_gmin_check": "c922b81c79ce580f47b1674bcb03bfae9d6e97766e5b27cc57744e07a3b9922d",
    "reference_25": "af9fb2c87df0ead53848fa177bd84115aa9bbbe271ea0067a4d9405932da3ab8",
    "trip": "962470c8530f8c9effe464a1425b09d04cf41155e0e95247a5420e001378167c",
    "settle_power_up": "1aedc2c6f71044f614e7933ef88f1825dd1abe0ce1a5140154f624d20b0545b5",
    "settle_step_down": "8c4c7879f6e29589b060feb8e8e7db23489079cfa15acbb42e7fcb9d8f245bd3",
    "macro_netlist": "da484f4dc38925b6d40e093e238b90e55a1cf3556570df8dd0e43cf2dd09c567",
    "bench": "00b9cd6b4a8ee95bcb577e49fa0f51758db32eceb95c7f6d1924d550c5c02529",
}


def test_sky130_decks_render_as_their_digests(tmp_path):
    # the digests are of each text with the model library and the load's cells named by placeholders
    cells = tmp_path / "cells.spice"
    cells.write_text("* cells\n")
    load = g.Load(".subckt ks8 a VPWR VGND VPB VNB\n.ends\n", "xload 0 vdd 0 vpb vnb ks8\n", {"inv_8": 4},
                  cells=cells, junction="dwells vnb vpb ridge_pw2dn area=146 pj=227\n"
                                        ".model ridge_pw2dn d level=3 js=1e-17\n")
    # fixed sizes, so that a change of sizes does not move the digests
    sizes = g.replace(g.SIZES, pbb_mul_out=64, nbb_mul_out=64)
    other = g.replace(sizes, mul_n=3, mul_p=5, pbb_mul_out=4, a1_w=2.0, pbb_b2_l=10.0)
    texts = {
        "subckts": g.subckts(sizes),
        "subckts_other": g.subckts(other),
        "dc_unloaded_25": g.dc_deck(25.0, sizes).text,
        "dc_loaded_metered_n15": g.dc_deck(-15.0, sizes, load=load, metered=True).text,
        "dc_gmin_check": g.dc_deck(25.0, sizes, load=load, gmin=g.GMIN / 10, sweep=(0.40, 0.40, 0.01),
                                   label="gmin check").text,
        "reference_25": g.reference_deck(25.0, sizes).text,
        "trip": g.trip_deck(sizes).text,
        "settle_power_up": g.settle_deck(g.Transient(-15.0, 0.30), sizes, load=load).text,
        "settle_step_down": g.settle_deck(g.Transient(25.0, 0.30, 0.80), sizes).text,
        "macro_netlist": g.macro_netlist(sizes),
        "bench": g.bench_deck("/h.sp", "/n.sp", 0.4, "/l.sp"),
    }
    library = str(g.kits.SKY130.model_lib())
    for name, text in texts.items():
        plain = text.replace(library, "{model_lib}").replace(str(cells), "{cells}")
        assert hashlib.sha256(plain.encode()).hexdigest() == BEFORE[name], name
    assert "pre_osdi" not in texts["dc_unloaded_25"]


def test_the_mismatch_row_takes_the_biased_points_with_their_wells():
    biased = g.Point("tt_075C_0v30_fbb", 0.3, 75.0, 0.0, 0.2894, False, True)
    withdrawn = g.Point("tt_075C_0v80_fbb", 0.8, 75.0, 0.0, 0.0, False, False)
    found = g.mismatch_points([withdrawn, biased])
    assert found == [g.mismatch_levels.Point("tt_075C_0v30_fbb", 0.3, 75.0, 0.3, 0.289)]
    assert g.mismatch_points([biased], "_unloaded")[0].name == "tt_075C_0v30_fbb_unloaded"


def test_the_row_takes_the_loaded_then_the_unloaded_wells_at_their_biased_points():
    vdd = np.array([0.3, 0.4, 0.5])
    zero = np.zeros(3)

    def curves(vnb):
        return g.Curves(25.0, vdd, zero, zero, vdd.copy(), zero, zero, np.array(vnb), zero + 1e-9)

    found = g.row_points({("loaded", 25.0): curves([0.25, 0.02, 0.0]),
                          ("unloaded", 25.0): curves([0.3, 0.4, 0.0])}, [25.0], supplies=(0.3, 0.4, 0.5))
    assert [(p.name, p.vdd, p.vnb) for p in found] == [("tt_025C_0v30_fbb", 0.3, 0.25),
                                                       ("tt_025C_0v30_fbb_unloaded", 0.3, 0.3),
                                                       ("tt_025C_0v40_fbb_unloaded", 0.4, 0.4)]


def test_gated_buffer_1_switching_points_and_a_copy_that_never_switches():
    vin = np.linspace(0, 0.45, 451)

    class Plot(dict):
        pass

    # buffer 1 falls through VDD/2 at 0.2 V, its gated copy at 0.21 V, the PBB's buffer 2 at 0.22 V and the gate at
    # 0.30 V
    plot = Plot({"v(vin)": vin + 0j, **{name: np.where(vin < at, 0.45, 0.0) + 0j for name, at in
                                        (("inv", 0.2), ("nand", 0.21), ("out", 0.22), ("gate", 0.30))}})
    found = g.gate_trips(plot)
    assert [found[k] for k in ("inv", "nand", "out", "gate")] == pytest.approx([0.2, 0.21, 0.22, 0.3], abs=1e-3)
    g.check_gate_order(found, "here")
    plot["nand"] = np.full(vin.size, 0.45) + 0j
    with pytest.raises(g.GeneratorError, match="nand does not switch"):
        g.gate_trips(plot)
    deck_text = g.gate_trip_deck().text
    assert "xgateq gate vin vdd vdd" in deck_text and "m=64" in deck_text


@pytest.mark.parametrize("gate,fails", [(0.2201, False), (0.2199, True), (0.22, True)])
def test_the_gate_must_switch_above_the_pbb_buffer_2(gate, fails):
    found = {"inv": 0.2, "nand": 0.2, "out": 0.22, "gate": gate}
    if fails:
        with pytest.raises(g.GeneratorError, match="holds its bias where the PBB has withdrawn"):
            g.check_gate_order(found, "0.3 V and 25 C")
    else:
        g.check_gate_order(found, "0.3 V and 25 C")
