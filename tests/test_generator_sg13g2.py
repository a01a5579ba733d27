import json

import numpy as np
import pytest

from ridgebias import cli, deck, generator as g, kit, kits, run
from ridgebias.run import Runner

VDD = np.round(np.arange(0.30, 0.8001, 0.01), 2)

# the unloaded sweep at 25 C of the committed SG13G2 sizes, as the renderer must give it in SI units
WRITTEN = """* ridge-bias generator dc unloaded 25C
.lib {model_lib} mos_tt
.temp 25
.option gmin=1e-18 abstol=1e-21 itl1=1000 itl2=1000 itl6=1000 chgtol=1e-20
.subckt ridge_fbb_pbb vdd vss n1 n2 on out
xa1 n1 n1 vdd vdd sg13_lv_pmos w=1u l=0.13u m=15
xb1 vss vdd n1 vss sg13_lv_pmos w=1u l=0.13u
xa2 n2 n1 vdd vdd sg13_lv_pmos w=1.12u l=0.13u
xb2 n2 vss vss vss sg13_lv_nmos w=0.42u l=10u m=1
xi1n on n2 vss vss sg13_lv_nmos w=0.42u l=4u
xi1p on n2 vdd vdd sg13_lv_pmos w=1u l=0.25u m=8
xo2n out on vss vss sg13_lv_nmos w=0.42u l=4u m=64
xo2p out on vdd vdd sg13_lv_pmos w=1u l=0.25u m=512
.ends
.subckt ridge_fbb_nbb vdd vss n1 n2 on out
xa1 n1 n1 vss vss sg13_lv_nmos w=1u l=0.13u m=75
xb1 vdd vss n1 vdd sg13_lv_nmos w=1u l=0.13u
xa2 n2 n1 vss vss sg13_lv_nmos w=0.74u l=0.13u
xb2 n2 vdd vdd vdd sg13_lv_pmos w=10u l=3u m=1
xi1n n3 n2 vss vss sg13_lv_nmos w=0.42u l=4u
xi1p n3 n2 vdd vdd sg13_lv_pmos w=1u l=0.25u m=8
xo2n out n3 vss vss sg13_lv_nmos w=0.42u l=4u m=64
xo2p out n3 vdd vdd sg13_lv_pmos w=1u l=0.25u m=512
.ends
vdd vdd 0 0.3
xpbb vdd 0 pbb_n1 pbb_n2 pbb_on vpb ridge_fbb_pbb
xnbb vdd 0 nbb_n1 nbb_n2 pbb_on vnb ridge_fbb_nbb
.control
pre_osdi {osdi}/psp103.osdi
pre_osdi {osdi}/psp103_nqs.osdi
pre_osdi {osdi}/r3_cmc.osdi
pre_osdi {osdi}/mosvar.osdi
set filetype=binary
save v(vdd) pbb_n1 pbb_n2 vpb nbb_n1 nbb_n2 vnb i(vdd)
dc vdd 0.3 0.8 0.01
write out.raw
.endc
.end
"""


def lines_of(text):
    """Statements without comments and blank lines, each as words with the numbers of key=value read out."""
    found = []
    for line in text.splitlines():
        line = line.strip()
        if not line or line.startswith("*") and found:
            continue
        words = []
        for word in line.split():
            key, _, value = word.partition("=")
            number = deck.spice_number(value) if value else None
            words.append((key, number) if number is not None else word)
        found.append(words)
    return found


def same_words(a, b):
    if len(a) != len(b):
        return False
    for x, y in zip(a, b):
        if isinstance(x, tuple) and isinstance(y, tuple):
            if x[0] != y[0] or x[1] != pytest.approx(y[1], rel=1e-9, abs=0):
                return False
        elif x != y:
            return False
    return True


# the renderer

def test_sg13g2_deck_against_hand_written_deck_in_si_units():
    osdi = kit.pdk_root() / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    written = WRITTEN.format(model_lib=kits.SG13G2.model_lib(), osdi=osdi)
    rendered = lines_of(g.dc_deck(25.0, g.SG13G2_SIZES).text)
    expected = lines_of(written)
    assert len(rendered) == len(expected)
    for found, wanted in zip(rendered, expected):
        assert same_words(found, wanted), (found, wanted)


def test_sg13g2_sizes_are_in_um_and_render_in_metres():
    values = g.SG13G2_SIZES.values()
    assert values["a1_l"] == "1.3e-07" and values["a2p_w"] == "1.12e-06" and values["nbb_b2_w"] == "1e-05"
    assert values["pbb_b2_model"] == "sg13_lv_nmos" and values["nbb_out_p"] == str(8 * 64)
    text = g.subckts(g.SG13G2_SIZES)
    assert "{" not in text and text.count(".subckt") == 2
    assert not any(f" {key}=" in text for key in deck.JUNCTION_KEYS)


def test_sink_device_is_a_parameter_of_the_sizes():
    sizes = g.replace(g.SG13G2_SIZES, nbb_b2_model="sg13_lv_nmos", nbb_b2_w=2.0, nbb_b2_l=5.0, mul_p=3)
    assert "xb2 n2 vdd vdd vdd sg13_lv_nmos w=2e-06 l=5e-06 m=3" in g.subckts(sizes)
    assert g.sink_of(sizes, "nbb") == g.Sink("nbb", "sg13_lv_nmos", 2.0, 5.0)


def test_every_sg13g2_deck_loads_the_compiled_models_at_the_head_of_its_control():
    sizes = g.SG13G2_SIZES
    sinks = [g.Sink("pbb", "sg13_lv_nmos", 0.42, 10.0), g.Sink("nbb", "sg13_lv_pmos", 10.0, 3.0)]
    made = [g.dc_deck(25.0, sizes), g.reference_deck(25.0, sizes, candidates=(1, 2)),
            g.trip_deck(sizes, candidates=(1, 2)), g.settle_deck(g.Transient(-15.0, 0.30), sizes),
            g.dc_deck(-15.0, sizes, extra=g.shunts(), label="shunt check unloaded"),
            g.junction_deck(25.0, sinks, sizes)]
    control = kits.SG13G2.control_lines()
    assert len(control) == 4
    for found in made:
        lines = found.text.splitlines()
        head = lines.index(".control") + 1
        assert lines[head:head + len(control)] == control, found.name
        assert "num_threads" not in found.text
        assert f".lib {kits.SG13G2.model_lib()} mos_tt" in found.text
        deck.check_generator_gmin(found.text, found.name)
        deck.check_geometry(found.text, found.name, kits.SG13G2)


def test_shunt_deck_shunts_n1_and_n2_of_both_networks():
    text = g.dc_deck(-15.0, g.SG13G2_SIZES, extra=g.shunts(), label="shunt check").text
    for node in ("pbb_n1", "pbb_n2", "nbb_n1", "nbb_n2"):
        assert f"rshunt_{node} {node} 0 1e+12" in text


# kits

def test_unknown_kit_is_refused_in_one_line(tmp_path):
    with pytest.raises(kits.KitError, match="unknown kit 'nokit'; the kits are sky130, sg13g2"):
        kits.get("nokit")
    with pytest.raises(SystemExit) as stopped:
        cli.main(["--build", str(tmp_path), "generator", "--kit", "nokit"])
    message = str(stopped.value.code)
    assert "nokit" in message and "\n" not in message
    assert not (tmp_path / "run").exists()


def test_temperatures_inside_each_kits_corners():
    g.check_temps((-40.0, 125.0), kits.SG13G2)
    with pytest.raises(g.GeneratorError, match="outside -40 to 125 C"):
        g.check_temps((125.1,), kits.SG13G2)
    with pytest.raises(g.GeneratorError, match="outside -40 to 100 C"):
        g.check_temps((101.0,))


# junctions and geometry by kit

SKY = "x1 d g 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15"
IHP = "x1 d g 0 0 sg13_lv_nmos w=1u l=0.13u"


@pytest.mark.parametrize("kit_given", [None, kits.SKY130, kits.SG13G2])
def test_a_sky130_transistor_needs_its_junctions_whatever_the_kit(kit_given):
    with pytest.raises(deck.DeckError, match="without ad, as, pd, ps: x1$"):
        deck.check_junctions(f"* t\n{SKY}\n", "case", kit_given)
    deck.check_junctions(f"* t\n{SKY} ad=0.26 as=0.26 pd=2.52 ps=2.52\n", "case", kit_given)


def test_an_sg13g2_transistor_takes_all_four_junctions_or_none():
    deck.check_junctions(f"* t\n{IHP}\n", "case", kits.SG13G2)
    deck.check_junctions(f"* t\n{IHP} ad=2.5e-13 as=2.5e-13 pd=2.2e-06 ps=2.2e-06\n", "case", kits.SG13G2)
    with pytest.raises(deck.DeckError, match="with as but without ad, pd, ps, which its subcircuit then takes as 0"):
        deck.check_junctions(f"* t\n{IHP} as=2.5e-13\n", "case", kits.SG13G2)
    with pytest.raises(deck.DeckError, match="with ad, as, pd but without ps"):
        deck.check_junctions(f"* t\n{IHP}\n+ ad=1e-13 as=1e-13 pd=1e-6\n", "case", kits.SG13G2)


@pytest.mark.parametrize("sizes", ["w=1u l=0.13u", "w=1e-06 l=1.3e-07", "w=20u l=10u ng=2", "w=0.15u l=130n"])
def test_sg13g2_sizes_in_metres_pass(sizes):
    deck.check_geometry(f"* t\nx1 d g 0 0 sg13_lv_nmos {sizes}\n", "case", kits.SG13G2)


@pytest.mark.parametrize("sizes, message", [
    ("w=1 l=0.13", "w=1 of x1 lies outside"),
    ("w=1u l=0.13", "l=0.13 of x1 lies outside"),
    ("w=20u l=10u", "w=20u of x1 lies outside"),
    ("w=1u l=0.12u", "l=0.12u of x1 lies outside"),
    ("w='2*x' l=0.13u", "is not a plain number"),
    ("l=0.13u", "transistor without w"),
])
def test_sg13g2_sizes_outside_the_kit_or_unread_fail(sizes, message):
    with pytest.raises(deck.DeckError, match=message):
        deck.check_geometry(f"* t\nx1 d g 0 0 sg13_lv_pmos {sizes}\n", "case", kits.SG13G2)


def test_geometry_of_other_kits_is_not_read():
    deck.check_geometry(f"* t\n{SKY}\n", "case", kits.SKY130)
    deck.check_geometry("* t\nx1 d g 0 0 sg13_lv_nmos w=1 l=0.13\n", "case", None)


# the runner's log check

LOG = ("Circuit: * ridge-bias sinks\n"
       "{line}\n"
       "Doing analysis at TEMP = 25.000000 and TNOM = 27.000000\n"
       "No. of Data Rows : 1\n")


@pytest.mark.parametrize("line", ["Warning: redefinition of .subckt sg13_lv_nmos, ignored",
                                  "Warning: redefinition of .subckt sg13_lv_pmos"])
def test_a_subcircuit_redefinition_fails_the_deck(line):
    with pytest.raises(run.RunError, match="a subcircuit is defined twice.*sg13_lv_"):
        run.check_log(LOG.format(line=line), 25.0, "deck x")
    run.check_log(LOG.format(line="Note: No compatibility mode selected!"), 25.0, "deck x")


# the shunt check

def curves(temp=-15.0, **nodes):
    base = {name: np.full(VDD.shape, 0.1) for name in ("pbb_n1", "pbb_n2", "vpb", "nbb_n1", "nbb_n2", "vnb")}
    base["vpb"] = np.where(VDD < 0.45, 0.0, VDD)
    base["vnb"] = np.where(VDD < 0.50, VDD, 0.0)
    base["pbb_n2"] = np.where(VDD < 0.45, 0.01, VDD)
    base["nbb_n2"] = np.where(VDD < 0.50, VDD, 0.01)
    base.update(nodes)
    return g.Curves(temp, VDD.copy(), base["pbb_n1"], base["pbb_n2"], base["vpb"], base["nbb_n1"], base["nbb_n2"],
                    base["vnb"], VDD * 1e-9)


@pytest.mark.parametrize("move, passed", [(0.0039, True), (0.0041, False)])
def test_shunt_check_just_either_side_of_its_limit(move, passed):
    base = curves()
    found = g.shunt_change(base, curves(nbb_n1=np.full(VDD.shape, 0.1 + move)), 0.40)
    assert found["passed"] is passed and found["worst"] == "nbb_n1"
    assert found["change_v"]["nbb_n1"] == pytest.approx(move, rel=1e-6, abs=0)
    assert found["limit_v"] == pytest.approx(0.004, rel=1e-12)


def test_shunt_check_finds_the_largest_move_and_both_transitions():
    shifted = curves(pbb_n2=np.where(VDD < 0.475, 0.01, VDD))
    found = g.shunt_change(curves(), shifted, 0.40)
    assert found["largest"]["pbb_n2"] == {"change_v": pytest.approx(0.46), "vdd": pytest.approx(0.47)}
    assert found["transitions"]["base"]["pbb_n2"] < found["transitions"]["shunted"]["pbb_n2"]
    assert found["passed"]
    with pytest.raises(g.GeneratorError, match="other supplies"):
        g.shunt_change(curves(), g.Curves(-15.0, VDD + 0.001, *[np.zeros(VDD.shape)] * 7), 0.40)


# the sink search

def test_sink_candidates_start_at_sky130s_width_and_the_kits_longest_length():
    rounds = g.sink_candidates(g.SG13G2_SIZES, "nbb")
    assert [sink.w for sink in rounds[0]] == [g.SIZES.nbb_b2_w] * len(g.SINK_LENGTHS_UM)
    assert [sink.w for sink in rounds[1]] == [10.0] * len(g.SINK_LENGTHS_UM)
    assert rounds[0][0].l == 10.0 and rounds[0][-1].l == min(g.SINK_LENGTHS_UM)
    assert g.sink_candidates(g.SG13G2_SIZES, "pbb")[0][0] == g.Sink("pbb", "sg13_lv_nmos", 0.42, 10.0)
    with pytest.raises(g.GeneratorError, match="no device sizes"):
        g.sink_candidates(g.SIZES, "pbb")


@pytest.mark.parametrize("found, places", [
    ({1: 0.40, 2: 0.45}, True), ({1: 0.4499, 2: 0.4501}, True), ({1: None, 2: 0.4499}, False),
    ({1: 0.46, 2: 0.50}, False), ({1: None, 2: None}, False)])
def test_a_sink_places_the_transition_when_its_multipliers_reach_both_sides(found, places):
    assert g.SinkSearch.places(found) is places


class Study:
    """Reads canned plots in place of ngspice, by the sinks of each reference deck."""

    def __init__(self, places):
        self.places = places
        self.asked = []

    def read(self, groups):
        plots = {}
        for kind, decks in groups.items():
            for made in decks:
                self.asked.append(kind)
                if kind == "sink junctions":
                    count = made.text.count("xsink")
                    plots[made.digest] = [{**{f"i(vs{k})": np.array([1e-12]) for k in range(count)},
                                           **{f"i(vb{k})": np.array([1e-15]) for k in range(count)}}]
                    continue
                plot = {"v(vdd)": np.array(VDD)}
                for prefix, name in (("ps", "pbb"), ("ns", "nbb")):
                    where = made.text.index(f"x{prefix[0]}b2_1 ")
                    line = made.text[where:made.text.index("\n", where)]
                    crossing = 0.42 if any(size in line for size in self.places[name]) else 0.2
                    for k in g.REFERENCE_CANDIDATES:
                        edge = crossing + 0.001 * k
                        up = np.where(VDD < edge, 0.0, VDD)
                        plot[f"{prefix}{k}"] = up if name == "pbb" else VDD - up
                plots[made.digest] = [plot]
        return plots


def test_sink_search_takes_the_longest_sink_that_places_and_widens_only_where_none_does():
    # the canned plots place the pbb transition at 0.42/10 and 0.42/4, and the nbb one at 10/3 alone
    study = Study({"pbb": ("w=4.2e-07 l=1e-05", "w=4.2e-07 l=4e-06"), "nbb": ("w=1e-05 l=3e-06",)})
    found = g.sink_search(study, g.SG13G2_SIZES)
    assert found.chosen == {"pbb": g.Sink("pbb", "sg13_lv_nmos", 0.42, 10.0),
                            "nbb": g.Sink("nbb", "sg13_lv_pmos", 10.0, 3.0)}
    lengths = len(g.SINK_LENGTHS_UM)
    assert study.asked.count("sink search") == 2 * lengths and study.asked.count("sink junctions") == 6
    assert len(found.rows["pbb"]) == lengths and len(found.rows["nbb"]) == 2 * lengths
    assert [row["places"] for row in found.data()["rows"]["pbb"]].count(True) == 2


def test_sink_search_without_a_placing_sink_fails():
    with pytest.raises(g.GeneratorError, match="no sink candidate places the nbb transition"):
        g.sink_search(Study({"pbb": ("w=4.2e-07 l=1e-05",), "nbb": ()}), g.SG13G2_SIZES)


def test_settling_of_an_unloaded_kit_study_needs_its_unloaded_sweep():
    study = g.KitStudy(None, temps=(25.0,))
    assert {r.temp for r in study.settle_runs} == {-15.0, 25.0, 75.0}
    assert {r.kind for r in study.settle_runs} == {"power-up"} and {r.vdd for r in study.settle_runs} == {0.30}
    with pytest.raises(g.GeneratorError, match="no unloaded sweep"):
        study.settle(None, {}, "unloaded")


def test_kit_study_without_its_shunt_temperature_fails():
    with pytest.raises(g.GeneratorError, match="shunt check runs at -15 C"):
        g.KitStudy(None, temps=(25.0,)).run()


# the report

def result(passed=True):
    found = {("unloaded", t): curves(t) for t in (-15.0, 25.0)}
    shunted = curves(nbb_n2=np.where(VDD < 0.50, VDD, 0.01) + (0.0 if passed else 0.017))
    sinks = {"rows": {"pbb": [{"sink": "sg13_lv_nmos 0.42/10", "w_um": 0.42, "l_um": 10.0, "lowest": 0.315,
                               "highest": 0.615, "places": True, "mul_a": 15, "transition": 0.4475,
                               "channel_over_junction": {"-15": 1.9e6, "25": 3e5, "75": 5e4}}],
                      "nbb": [{"sink": "sg13_lv_pmos 1/10", "w_um": 1.0, "l_um": 10.0, "lowest": None,
                               "highest": None, "places": False, "mul_a": None, "transition": None,
                               "channel_over_junction": {"-15": 846.0, "25": 61.0, "75": 5.8}}]},
             "chosen": {"pbb": "sg13_lv_nmos 0.42/10", "nbb": "sg13_lv_pmos 10/3"}}
    sizing = {"pbb_transition": 0.4475, "nbb_transition": 0.4498, "trip": 0.2217,
              "neighbours": {"pbb_mul_a": [0.441, 0.4535], "nbb_mul_a": [0.4489, None], "mul_trip": [0.21, 0.23]},
              "sinks": sinks}
    settle = [g.Settling(g.Transient(-15.0, 0.30), {"V_BSP": 0.3, "V_BSN": 0.3}, {"V_BSP": 8e-4, "V_BSN": 8e-6},
                         {"V_BSP": 0.3, "V_BSN": 0.3}, 40.0)]
    return g.Result(g.SG13G2_SIZES, sizing, None, found, {}, [], settle, {},
                    shunt={"unloaded": g.shunt_change(found[("unloaded", -15.0)], shunted, 0.40)},
                    costs={"sink search": {"a": 4.3, "b": 4.5}, "dc sweep unloaded": {"c": 0.19}})


def test_kit_report_of_an_unloaded_run(tmp_path):
    path = g.write_kit(result(passed=False), tmp_path, "ridge-bias generator --kit sg13g2")
    assert path == tmp_path / "generator_sg13g2" / "report.md"
    text = path.read_text()
    assert text.startswith("# Generator, sg13g2\n")
    assert "Unloaded: no load of the kit's cells was given to this run." in text
    assert "V_BSP loaded" not in text and "| 25 | 0.40 | unloaded |" in text
    assert "| PBB | sg13_lv_nmos 0.42/10 | 0.315 to 0.615 | 15 (0.4475 V) | 1.9e+06 / 3e+05 / 5e+04 | chosen |" in text
    assert "| NBB | sg13_lv_pmos 1/10 | no crossing | none | 846 / 61 / 5.8 |  |" in text
    assert "The unloaded check fails: the largest move at 0.40 V is 17.000 mV of nbb_n2" in text
    assert "| sink search | 2 | 4.30 to 4.50 | 8.8 |" in text
    assert "(0.4489 V and none)" in text
    figures = json.loads((tmp_path / "generator_sg13g2" / "generator.json").read_text())
    assert figures["kit"] == "sg13g2" and figures["load"] is None
    assert figures["transitions"]["-15"]["unloaded"]["vbsp"] == pytest.approx(0.445, abs=1e-9)
    assert (tmp_path / "generator_sg13g2" / "curves_unloaded_n15C.csv").is_file()
    assert not list((tmp_path / "generator_sg13g2").glob("curves_loaded_*"))


def test_failed_shunt_check_is_named():
    assert g.failed_checks(result(passed=True)) == []
    found = g.failed_checks(result(passed=False))
    assert found == ["a 1e-12 S shunt on N1 and N2 moves nbb_n2 of the unloaded generator by 17.00 mV at 0.4 V and "
                     "-15 C, over 4 mV"]


class FakeStudy:
    outcome = None
    made = []

    def __init__(self, runner, sizes, load, **options):
        assert sizes is g.SG13G2_SIZES and load.counts == {"sg13g2_inv_1": 2}
        FakeStudy.made.append(options)

    def run(self):
        return FakeStudy.outcome


def fake_load(workdir):
    cells = workdir.parent / "cells.spice"
    cells.parent.mkdir(parents=True, exist_ok=True)
    cells.write_text("* no cells\n")
    return g.Load(".subckt ks8 a y VPWR VGND VPB VNB\n.ends ks8\n", "xload 0 y_load vdd 0 vpb vnb ks8\n",
                  {"sg13g2_inv_1": 2}, cells=cells)


@pytest.mark.parametrize("passed", [True, False])
def test_the_cli_writes_the_shunt_figures_and_goes_on_past_a_failed_shunt(tmp_path, monkeypatch, capsys, passed):
    monkeypatch.setattr(g, "KitStudy", FakeStudy)
    monkeypatch.setattr(cli.sg13g2_cells, "adder_load", fake_load)
    monkeypatch.setattr(cli, "extracted", lambda build: pytest.fail("the sg13g2 study extracted sky130 cells"))
    FakeStudy.outcome, FakeStudy.made = result(passed), []
    assert cli.main(["--build", str(tmp_path), "generator", "--kit", "sg13g2"]) == 0
    assert FakeStudy.made[0]["scan"] is not None and not FakeStudy.made[0].get("lean")
    folder = tmp_path / "generator_sg13g2"
    figures = json.loads((folder / "generator.json").read_text())["shunt_check"]["unloaded"]
    assert set(figures["change_v"]) == set(g.NODES) and figures["passed"] is passed
    assert figures["change_v"]["nbb_n2"] == pytest.approx(0.0 if passed else 0.017, abs=1e-12)
    printed = capsys.readouterr().out
    assert ("moves nbb_n2 of the unloaded generator by 17.00 mV" in printed) is not passed
    assert "signoff/fbb_gen_sg13g2.toml" in (folder / "report.md").read_text()
    assert (folder / "ridge_fbb_gen_sg13g2.sp").read_text().startswith("* ridge_fbb_gen_sg13g2: ")


def test_the_default_kit_keeps_the_sky130_study(tmp_path, monkeypatch):
    class Extracted(Exception):
        pass

    def extracted(build):
        raise Extracted

    monkeypatch.setattr(cli, "extracted", extracted)
    monkeypatch.setattr(g, "KitStudy", lambda *a, **k: pytest.fail("the sky130 study ran the kit study"))
    for argv in (["generator"], ["generator", "--kit", "sky130"]):
        with pytest.raises(Extracted):
            cli.main(["--build", str(tmp_path)] + argv)


# ngspice

def test_sg13g2_unloaded_sweep_at_25C(tmp_path):
    runner = Runner(tmp_path, jobs=1, quiet=True)
    made = g.dc_deck(25.0, g.SG13G2_SIZES)
    curve = g.read_curves(runner.read([made], "generator")[made.digest][0], 25.0)
    assert curve.at(0.30, "vbsp") == pytest.approx(0.30, abs=0.003)
    assert curve.at(0.30, "vbsn") == pytest.approx(0.30, abs=0.003)
    assert curve.at(0.80, "vbsp") == pytest.approx(0.0, abs=0.003)
    assert curve.at(0.80, "vbsn") == pytest.approx(0.0, abs=0.003)
    # the crossings of the committed study at 25 C, build/generator_sg13g2/report.md
    assert g.transition(curve.vdd, curve.pbb_n2) == pytest.approx(0.4449, abs=0.0005)
    assert g.transition(curve.vdd, curve.nbb_n2, falling=True) == pytest.approx(0.4562, abs=0.0005)
    assert runner.ledger.rows["generator"]["decks"] == 1


def test_loaded_sweep_runs_when_a_load_is_given(tmp_path):
    # wells drawn as resistors: a load of the kit's cells falls back to a transient op at several supplies
    cells = tmp_path / "cells.spice"
    cells.write_text("* no cells\n")
    load = g.Load("", "rwell_p vdd vpb 1e9\nrwell_n vnb 0 1e9\n", {"resistor": 2}, cells=cells)
    study = g.KitStudy(Runner(tmp_path / "build", jobs=2, quiet=True), load=load, temps=(25.0,))
    found = study.sweeps(load)
    assert {("unloaded", 25.0), ("loaded", 25.0), ("point loaded", 25.0), ("shunt loaded", -15.0)} <= set(found)
    loaded, unloaded = found[("loaded", 25.0)], found[("unloaded", 25.0)]
    assert loaded.macro is not None and unloaded.macro is None
    assert loaded.at(0.40, "nwell") == pytest.approx(loaded.at(0.40, "vbsp") / 1e9, rel=1e-3)
    assert 0 < unloaded.at(0.30, "vbsp") - loaded.at(0.30, "vbsp") < 1e-4
    assert set(study.costs) == {"dc sweep unloaded", "dc sweep loaded", "operating point", "shunt check"}
