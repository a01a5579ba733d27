import re
from pathlib import Path

import pytest

from ridgebias import deck, kit, measure, raw
from ridgebias.run import Runner
from spice_log import levels, printed

CASES = Path(__file__).resolve().parent / "cases"
RESULT = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s+targ\s*=", re.MULTILINE)
TEMP = 25.0


def ramp(header, slew_index):
    lower, upper = header.slew_thresholds["rise"]
    return measure.ramp_time(slew_index * header.time, lower, upper, header.slew_derate)


def seconds(value):
    return f"{value:.9e}"


def rc_case(header):
    vdd = 0.4
    rise_start, fall_start, full = 0.1 * header.time, 1.5 * header.time, ramp(header, 0.2)
    step, stop = 0.002 * header.time, 3.0 * header.time
    text = deck.render((CASES / "measure_rc.sp").read_text(), temp=f"{TEMP:g}", vdd=vdd, resistance="10k",
                       load=f"{0.01 * header.capacitance:.6e}", rise_start=seconds(rise_start),
                       rise_end=seconds(rise_start + full), fall_start=seconds(fall_start),
                       fall_end=seconds(fall_start + full), step=seconds(step), stop=seconds(stop),
                       **levels(header, vdd))
    windows = {"rise": (rise_start, fall_start), "fall": (fall_start, stop)}
    arcs = [("in", "out", "rise", "rise", "delay_rise", "slew_rise"),
            ("in", "out", "fall", "fall", "delay_fall", "slew_fall")]
    return dict(deck=deck.Deck("measure rc", text, TEMP, ("in", "out")), vdd=vdd, step=step, windows=windows,
                arcs=arcs)


def inverter_case(header):
    vdd, cell = 1.8, "inv_1"
    if kit.signal_pins(cell) != ["A", "Y"]:
        raise AssertionError(f"{cell} pins are {kit.signal_pins(cell)}, the deck drives A and reads Y")
    fast, slow = ramp(header, 0.05), ramp(header, 6.0)
    rise_start, fall_start = 0.1 * header.time, 11.0 * header.time
    step, stop = 0.002 * header.time, 22.0 * header.time

    def pins(tag):
        return " ".join({"A": f"a_{tag}", "Y": f"y_{tag}"}.get(p, p.lower()) for p in kit.subckt_pins(cell))

    text = deck.render((CASES / "measure_inv.sp").read_text(), cell=kit.full_name(cell), model_lib=kit.model_lib(),
                       section="tt", cell_netlist=kit.cell_netlist(), temp=f"{TEMP:g}", vdd=vdd,
                       load=f"{0.002 * header.capacitance:.6e}", rise_start=seconds(rise_start),
                       fast_rise_end=seconds(rise_start + fast), slow_rise_end=seconds(rise_start + slow),
                       fall_start=seconds(fall_start), fast_fall_end=seconds(fall_start + fast),
                       slow_fall_end=seconds(fall_start + slow), fast_pins=pins("fast"), slow_pins=pins("slow"),
                       step=seconds(step), stop=seconds(stop), **levels(header, vdd))
    windows = {"rise": (rise_start, fall_start), "fall": (fall_start, stop)}
    arcs = []
    for tag in ("fast", "slow"):
        arcs.append((f"a_{tag}", f"y_{tag}", "rise", "fall", f"delay_fall_{tag}", f"slew_fall_{tag}"))
        arcs.append((f"a_{tag}", f"y_{tag}", "fall", "rise", f"delay_rise_{tag}", f"slew_rise_{tag}"))
    saves = ("a_fast", "y_fast", "a_slow", "y_slow")
    return dict(deck=deck.Deck("measure inv_1", text, TEMP, saves), vdd=vdd, step=step, windows=windows, arcs=arcs)


def spice_results(log, names):
    return printed(log, names, RESULT)


@pytest.fixture(scope="module")
def header():
    return kit.header()


@pytest.fixture(scope="module")
def runs(header, tmp_path_factory):
    cases = {"rc": rc_case(header), "inv": inverter_case(header)}
    runner = Runner(tmp_path_factory.mktemp("build"), jobs=1, quiet=True)
    outcomes = runner.run([case["deck"] for case in cases.values()], study="measure")
    for case in cases.values():
        outcome = outcomes[case["deck"].digest]
        names = [name for arc in case["arcs"] for name in arc[4:]]
        case["spice"] = spice_results(outcome.log, names)
        plots = raw.read(outcome.raw)
        assert len(plots) == 1
        case["plot"] = plots[0]
    return cases


def ours(case, header, arc):
    vin_name, vout_name, in_edge, out_edge, _, _ = arc
    plot, vdd = case["plot"], case["vdd"]
    t = plot["time"].real
    vin, vout = plot[vin_name].real, plot[vout_name].real
    after, before = case["windows"][in_edge]
    lower, upper = header.slew_thresholds[out_edge]
    delay = measure.delay(t, vin, vout, in_edge, out_edge, vdd, header.input_threshold[in_edge],
                          header.output_threshold[out_edge], after, before)
    slew = measure.slew(t, vout, out_edge, vdd, lower, upper, header.slew_derate, after, before)
    return delay, slew


@pytest.mark.parametrize("name", ["rc", "inv"])
def test_numpy_measurements_match_spice_measure(runs, header, name):
    case = runs[name]
    tolerance = case["step"] / header.time
    for arc in case["arcs"]:
        delay, slew = ours(case, header, arc)
        spice_delay = case["spice"][arc[4]]
        spice_slew = case["spice"][arc[5]] / header.slew_derate
        assert abs(delay - spice_delay) / header.time <= tolerance, (arc[4], delay, spice_delay)
        assert abs(slew - spice_slew) / header.time <= tolerance, (arc[5], slew, spice_slew)
        assert slew > 0


def test_rc_delays_are_positive(runs, header):
    case = runs["rc"]
    for arc in case["arcs"]:
        assert ours(case, header, arc)[0] > 0


def test_slow_input_gives_a_negative_fall_delay(runs, header):
    case = runs["inv"]
    arc = next(a for a in case["arcs"] if a[4] == "delay_fall_slow")
    delay, _ = ours(case, header, arc)
    assert delay < -case["step"]
    assert case["spice"]["delay_fall_slow"] < -case["step"]


def test_missing_measure_result_fails(tmp_path):
    log = tmp_path / "deck.log"
    log.write_text("delay_rise          =  9.251055e-11 targ=  3.591605e-10 trig=  2.666500e-10\n")
    with pytest.raises(AssertionError, match="slew_rise"):
        spice_results(log, ["delay_rise", "slew_rise"])
