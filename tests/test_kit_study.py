import json
import re
from dataclasses import replace

import numpy as np
import pytest

from ridgebias import cli, deck, generator as g, kits, run, sinks

CPU_S = 1.5


def ramp(axis, edge, rising=True, width=0.04):
    """A share of VDD that crosses one half at edge and runs linearly across it, so that the crossing is exact."""
    share = np.clip((np.asarray(axis) - edge) / width + 0.5, 0.0, 1.0)
    return share if rising else 1.0 - share


def sweep_axis(text, name):
    start, stop, step = (float(word) for word in re.search(rf"^dc {name} (\S+) (\S+) (\S+)$", text, re.M).groups())
    return np.round(np.arange(start, stop + step / 2, step), 6)


def generator_plot(made, shunt_move):
    """A DC sweep of both generators: PBB applies its bias below 0.45 V and NBB below 0.48 V."""
    vdd = sweep_axis(made.text, "vdd")
    columns = {"v(vdd)": vdd, "pbb_n1": 0.9 * vdd, "pbb_n2": vdd * ramp(vdd, 0.45),
               "vpb": vdd * ramp(vdd, 0.45), "nbb_n1": 0.02 * vdd, "nbb_n2": vdd * ramp(vdd, 0.48, False),
               "vnb": vdd * ramp(vdd, 0.48, False), "i(vdd)": -1e-9 * vdd}
    if "rshunt_nbb_n2" in made.text:
        columns["nbb_n2"] = columns["nbb_n2"] + shunt_move
    if "vpwr_meter" in made.text:
        columns.update({"i(vpwr_meter)": 1e-9 * vdd, "i(vbsp_meter)": -1e-12 * vdd, "i(vbsn_meter)": 1e-12 * vdd})
    return columns


def reference_plot(made, pbb=15, nbb=75):
    vdd = sweep_axis(made.text, "vdd")
    columns = {"v(vdd)": vdd}
    for k in g.REFERENCE_CANDIDATES:
        columns[f"ps{k}"] = vdd * ramp(vdd, g.TARGET_VDD + 0.002 * (k - pbb))
        columns[f"ns{k}"] = vdd * ramp(vdd, g.TARGET_VDD + 0.002 * (k - nbb), False)
    return columns


def trip_plot(made, chosen=8):
    vin = sweep_axis(made.text, "vin")
    columns = {"v(vin)": vin}
    for k in g.TRIP_CANDIDATES:
        columns[f"t{k}"] = g.TARGET_VDD * ramp(vin, g.TARGET_VDD / 2 + 0.01 * np.log2(k / chosen), False, 0.02)
    return columns


def settle_plot(made):
    final = float(re.search(r"pwl\(0 \S+ 1u (\S+)\)", made.text).group(1))
    time = np.linspace(0.0, g.SETTLE_STOP_S, 101)
    level = np.full(time.shape, final)
    return {"time": time, "v(vdd)": level, "pbb_n1": 0.9 * level, "pbb_n2": 0.0 * level, "vpb": 0.0 * level,
            "nbb_n1": 0.02 * level, "nbb_n2": level, "vnb": level, "i(vdd)": -1e-9 * level}


def sink_plot(made):
    """Every slot of a sink deck; a die deck scales each current by its seed, so that no two dies agree."""
    seed = re.search(r"seed=(\d+)", made.text)
    scale = 1.0 + 0.01 * (int(seed.group(1)) % 97) if seed else 1.0
    columns = {}
    for k in range(sum(1 for name in made.vectors if name.startswith("i(vs"))):
        line = re.search(rf"^x{k} d{k} g{k} s{k} b{k} (\S+) ", made.text, re.M)
        sign = -1 if line.group(1).endswith("pmos") else 1
        columns[f"i(vs{k})"] = np.array([sign * 1e-12 * scale ** (k + 1)])
        columns[f"i(vb{k})"] = np.array([sign * 1e-16])
    return columns


def write_raw(path, columns):
    names = list(columns)
    data = np.column_stack([np.asarray(columns[name], float) for name in names])
    lines = ["Title: canned", "Date: today", "Plotname: canned", "Flags: real", f"No. Variables: {len(names)}",
             f"No. Points: {data.shape[0]}", "Variables:"]
    lines += [f"\t{k}\t{name}\tvoltage" for k, name in enumerate(names)]
    path.write_bytes(("\n".join(lines) + "\nBinary:\n").encode() + data.astype("<f8").tobytes())


class CannedRunner:
    """Answers each deck with a raw file that its kind would write, and records each deck by its ledger row."""

    def __init__(self, folder, shunt_move=0.017, broken=()):
        self.build = folder
        self.shunt_move = shunt_move
        self.broken = broken
        self.ran = []

    def run(self, decks, study=None, keep_going=False):
        found = {}
        for made in decks:
            self.ran.append((study or made.study, made.name))
            where = self.build / "cache" / made.digest
            where.mkdir(parents=True, exist_ok=True)
            if made.name.startswith("sinks "):
                columns = sink_plot(made)
            elif made.name.startswith("generator reference"):
                columns = reference_plot(made)
            elif made.name.startswith("generator trip"):
                columns = trip_plot(made)
            elif made.name.startswith("generator settle"):
                columns = settle_plot(made)
            else:
                columns = generator_plot(made, self.shunt_move)
            if any(word in made.name for word in self.broken):
                columns.pop(next(name for name in ("nbb_n2", "ps15", "t8") if name in columns), None)
            write_raw(where / "out.raw", columns)
            (where / "cpu").write_text(f"{CPU_S}\n")
            (where / "deck.log").write_text(f"Doing analysis at TEMP = {made.temp:f}\n")
            found[made.digest] = run.Outcome(made.digest, where / "out.raw", where / "deck.log", CPU_S, False,
                                             made.transients)
        return found

    def rows(self):
        counts = {}
        for study, _ in self.ran:
            counts[study] = counts.get(study, 0) + 1
        return counts


class Scan:
    """A level scan that leaves a cell out when either well is biased past its share of VDD."""

    def __init__(self, vdd, vpb, vnb, pbb_share, nbb_share):
        self.vdd, self.vpb, self.vnb, self.temp = vdd, vpb, vnb, g.LEVEL_TEMP
        self.levels = {"sg13g2_inv_1": {(0,): {"Y": vdd}, (1,): {"Y": 0.0}}}
        self.expected = {"sg13g2_inv_1": {(0,): {"Y": 1}, (1,): {"Y": 0}}}
        broken = (vdd - vpb) > pbb_share * vdd + 1e-9 or vnb > nbb_share * vdd + 1e-9
        self.left_out = {"sg13g2_inv_1": f"Y misses at {vdd:g} V"} if broken else {}

    def worst(self):
        return 0.0, self.vdd


class Scans:
    def __init__(self, pbb_share=1.0, nbb_share=1.0):
        self.shares = (pbb_share, nbb_share)
        self.asked = []

    def __call__(self, vdd, temp, vpb, vnb):
        assert temp == g.LEVEL_TEMP
        self.asked.append((vdd, vpb, vnb))
        return Scan(vdd, vpb, vnb, *self.shares)


def load(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text("* no cells\n")
    return g.Load(".subckt ks8 a y VPWR VGND VPB VNB\n.ends ks8\n", "xload 0 y_load vdd 0 vpb vnb ks8\n",
                  {"sg13g2_inv_1": 2}, cells=cells)


SIZING = {"pbb_transition": 0.45, "nbb_transition": 0.45, "trip": 0.225,
          "neighbours": {"pbb_mul_a": [0.448, 0.452], "nbb_mul_a": [0.448, 0.452], "mul_trip": [0.215, 0.235]}}


class FullStudy(g.KitStudy):
    """The full form with the sink search left out, whose canned plots would place other sinks."""

    def check_sizes(self):
        return dict(SIZING)


# the shunt check

def test_a_shunt_past_its_limit_is_a_figure_of_the_study_not_a_stop(tmp_path):
    runner = CannedRunner(tmp_path, shunt_move=0.017)
    result = FullStudy(runner, load=load(tmp_path), scan=Scans(), settle=()).run()
    for kind in ("loaded", "unloaded"):
        found = result.shunt[kind]
        assert not found["passed"] and found["worst"] == "nbb_n2"
        assert found["change_v"]["nbb_n2"] == pytest.approx(0.017, abs=1e-12)
    figures = json.loads(json.dumps(g.summary(result)))["shunt_check"]
    assert {kind: set(found["change_v"]) for kind, found in figures.items()} == {"loaded": set(g.NODES),
                                                                                 "unloaded": set(g.NODES)}
    assert len(g.failed_checks(result)) == 2
    text = g.kit_report_text(result, "ridge-bias generator --kit sg13g2")
    assert "The loaded check fails: the largest move at 0.40 V is 17.000 mV of nbb_n2" in text
    assert "does not stop the study" in text


@pytest.mark.parametrize("broken", ["shunt check loaded", "shunt check unloaded"])
def test_a_shunt_check_that_cannot_run_fails_the_study(tmp_path, broken):
    runner = CannedRunner(tmp_path, broken=(broken,))
    with pytest.raises(g.GeneratorError, match="generator sweep at -15 C"):
        FullStudy(runner, load=load(tmp_path), scan=Scans(), settle=()).run()


def test_the_full_study_needs_its_load_and_its_scan(tmp_path):
    with pytest.raises(g.GeneratorError, match="needs the load, the scan and that temperature"):
        FullStudy(CannedRunner(tmp_path), load=load(tmp_path)).run()
    with pytest.raises(g.GeneratorError, match="needs the load"):
        FullStudy(CannedRunner(tmp_path), scan=Scans()).run()
    with pytest.raises(g.GeneratorError, match="no load was given"):
        g.KitStudy(CannedRunner(tmp_path), lean=True, temps=(-15.0, 25.0)).run()


# the level scan and buffer 2

def test_the_level_scan_runs_where_the_loaded_generator_biases(tmp_path):
    scans = Scans()
    result = FullStudy(CannedRunner(tmp_path), load=load(tmp_path), scan=scans, settle=()).run()
    biased = [p.corner for p in result.points if p.biased]
    assert biased == ["tt_025C_0v30_fbb", "tt_025C_0v40_fbb"] and list(result.scans) == biased
    assert result.scans["tt_025C_0v40_fbb"].vpb == pytest.approx(0.0, abs=1e-3)
    assert result.scans["tt_025C_0v40_fbb"].vnb == pytest.approx(0.40, abs=1e-3)
    assert [vdd for vdd, _, _ in scans.asked[:2]] == [0.30, 0.40]
    assert scans.asked[2:] == [(vdd, 0.0, vdd) for vdd in g.LIBRARY_SUPPLIES]
    stage = result.output_stage
    assert stage["method"] == "full forward bias" and stage["trials"] == []
    assert (stage["pbb_mul_out"], stage["nbb_mul_out"]) == (64, 64)
    text = g.kit_report_text(result, "ridge-bias generator --kit sg13g2")
    assert "| tt_025C_0v40_fbb | 0.000 | 0.400 | fbb | 0.0 | 400.0 | none |" in text
    assert "| tt_025C_0v50_fbb | 0.500 | 0.000 | withdrawn, not scanned |" in text
    assert "takes the 64 copies of its area limit" in text


def holding(pbb_most, nbb_most, tried):
    def holds(trial):
        tried.append((trial.pbb_mul_out, trial.nbb_mul_out))
        misses = [f"pbb at {trial.pbb_mul_out}"] * (trial.pbb_mul_out > pbb_most)
        misses += [f"nbb at {trial.nbb_mul_out}"] * (trial.nbb_mul_out > nbb_most)
        return not misses, misses
    return holds


@pytest.mark.parametrize("pbb_most, nbb_most", [(8, 32), (32, 8), (64, 64), (1, 1)])
def test_the_doubling_rule_stops_each_multiplier_at_its_last_kept_level(pbb_most, nbb_most):
    tried = []
    sizes, trials = g.grow_output_stage(holding(pbb_most, nbb_most, tried), g.SG13G2_SIZES, log=lambda text: None)
    assert (sizes.pbb_mul_out, sizes.nbb_mul_out) == (pbb_most, nbb_most)
    assert tried[0] == (1, 1) and trials[0] == ("unit", 1, [])
    assert tried[1] == (2, 1)
    assert max(p for p, _ in tried) == min(2 * pbb_most, 64)
    assert max(n for _, n in tried) == min(2 * nbb_most, 64)
    failed = [(name, copies) for name, copies, misses in trials if misses]
    assert all(copies > (pbb_most if name == "pbb_mul_out" else nbb_most) for name, copies in failed)


def test_the_doubling_rule_fails_where_one_copy_breaks_a_level():
    with pytest.raises(g.GeneratorError, match="unit drive devices already break levels: pbb at 1"):
        g.grow_output_stage(holding(0, 64, []), g.SG13G2_SIZES)


class Trials(FullStudy):
    """Each trial's loaded sweep biases each well by its copies' share of 64."""

    def loaded_sweep(self, trial, temp=g.LEVEL_TEMP):
        vdd = np.round(np.arange(0.30, 0.8001, 0.01), 2)
        pbb, nbb = min(1.0, trial.pbb_mul_out / 64), min(1.0, trial.nbb_mul_out / 64)
        below = vdd < 0.45
        return g.Curves(temp, vdd, 0.9 * vdd, vdd, np.where(below, vdd * (1 - pbb), vdd), 0.02 * vdd, 0 * vdd,
                        np.where(below, vdd * nbb, 0.0), 1e-9 * vdd)


@pytest.mark.parametrize("shares, placed", [((0.2, 0.6), (8, 32)), ((0.6, 0.2), (32, 8))])
def test_the_doubling_rule_runs_on_the_scans_where_full_bias_breaks_a_level(tmp_path, shares, placed):
    scans = Scans(*shares)
    study = Trials(CannedRunner(tmp_path), load=load(tmp_path), scan=scans, settle=())
    sizes, stage = study.output_stage()
    assert (sizes.pbb_mul_out, sizes.nbb_mul_out) == placed
    assert stage["method"] == "doubling" and stage["trials"][0]["multiplier"] == "unit"
    assert stage["full_bias"]["0.30"]["left_out"]
    with pytest.raises(g.GeneratorError, match=f"pbb_mul_out is 64, the level scan places it at {placed[0]}"):
        study.run()


# the sink rules

def test_the_full_study_reports_the_sink_rules_with_the_generators_own_sinks(tmp_path):
    runner = CannedRunner(tmp_path)
    result = FullStudy(runner, load=load(tmp_path), scan=Scans(), settle=()).run()
    study, used = result.sink_rules
    assert used == {"pbb": sinks.Device("sg13_lv_nmos", 0.42, 10.0), "nbb": sinks.Device("sg13_lv_pmos", 10.0, 3.0)}
    for name, device in used.items():
        assert study.sinks[name][-1].device == device
        assert len(study.sinks[name]) == len(sinks.SINKS[name]) + 1
    assert runner.rows()["sinks"] == len(sinks.TEMPS) + sinks.DIES
    text = g.kit_report_text(result, "ridge-bias generator --kit sg13g2")
    assert "## Sink rules\n\nFrom `ridge-bias generator --kit sg13g2`." in text
    assert "| PBB | sg13_lv_nmos | 0.42/10 |" in text and "| NBB | sg13_lv_pmos | 10/3 |" in text
    assert "The NBB sink sg13_lv_pmos 10/3 um: rule 1 " in text
    figures = g.summary(result)["sink_rules"]
    assert figures["used"]["nbb"]["sink"] == "sg13_lv_pmos 10/3"
    assert set(figures["tracks"]) == {"pbb", "nbb"}


def test_sink_candidates_take_the_generators_sinks_once():
    extra = {"pbb": (sinks.Device("sg13_lv_nmos", 0.42, 10.0),), "nbb": (sinks.SINKS["nbb"][0],)}
    found = sinks.with_sinks(extra)
    assert found["pbb"] == sinks.SINKS["pbb"] + extra["pbb"]
    assert found["nbb"] == sinks.SINKS["nbb"]


# CI's lean form

CI_KINDS = {"reference search": 1, "trip search": 1, "dc sweep unloaded": 3, "dc sweep loaded": 3, "shunt check": 1,
            "power-up transient": 1}


def test_cis_lean_form_runs_its_deck_list_alone(tmp_path, monkeypatch):
    monkeypatch.setattr(cli.sg13g2_cells, "adder_load", lambda workdir: load(tmp_path))
    runner = CannedRunner(tmp_path, shunt_move=0.0)
    study = cli.kit_study(runner, tmp_path, kits.SG13G2, ci=True)
    assert study.lean and study.scan is None and study.temps == cli.CI_GENERATOR_TEMPS
    result = study.run()
    assert runner.rows() == {f"generator sg13g2 {kind}": count for kind, count in CI_KINDS.items()}
    names = {name for _, name in runner.ran}
    assert names >= {"generator dc loaded -15C", "generator dc unloaded 75C", "generator dc shunt check loaded",
                     "generator settle 0.3V -15C loaded", "generator reference 25C", "generator trip 25C"}
    assert "generator dc shunt check unloaded" not in names
    assert list(result.shunt) == ["loaded"] and result.points == [] and result.sink_rules is None
    assert result.output_stage is None
    text = g.kit_report_text(result, "ridge-bias ci")
    assert "This is CI's lean form." in text and "### Sink search" not in text and "## Level scan" not in text


def test_every_deck_kind_of_cis_lean_form_has_a_recorded_cost():
    ledger = run.Ledger()
    for kind, count in CI_KINDS.items():
        ledger.rows[f"generator sg13g2 {kind}"] = {"decks": count, "cached": 0, "failed": 0,
                                                    "transients": count * (kind == "power-up transient"),
                                                    "cpu": 0.0}
    hand = sum(cli.STUDY_COSTS[f"generator sg13g2 {kind}"][0] * count
               + cli.STUDY_COSTS[f"generator sg13g2 {kind}"][1] * count * (kind == "power-up transient")
               for kind, count in CI_KINDS.items())
    assert cli.cost_estimate(ledger) == pytest.approx(hand, rel=1e-12)
    assert 0 < hand < cli.CI_BUDGET_CPU_S


def test_cis_lean_form_fails_on_stale_multipliers(tmp_path, monkeypatch):
    monkeypatch.setattr(cli.sg13g2_cells, "adder_load", lambda workdir: load(tmp_path))
    study = cli.kit_study(CannedRunner(tmp_path), tmp_path, kits.SG13G2, ci=True)
    study.sizes = replace(study.sizes, nbb_mul_a=74)
    with pytest.raises(g.GeneratorError, match="nbb_mul_a is 74, the search places it at 75"):
        study.run()


# the macro and its bench

def test_the_sg13g2_macro_and_bench_decks_are_in_si_units_and_load_the_compiled_models(tmp_path):
    macro = g.macro_netlist(g.SG13G2_SIZES)
    assert macro.startswith("* ridge_fbb_gen_sg13g2: ") and ".subckt ridge_fbb_gen_sg13g2 VPWR VGND VBSP VBSN" in macro
    deck.check_geometry(macro, "macro", kits.SG13G2)
    assert "xb2 n2 vdd vdd vdd sg13_lv_pmos w=1e-05 l=3e-06 m=1" in macro
    text = g.bench_deck("/h.sp", "/n.sp", 0.4, "/l.sp", kits.SG13G2)
    lines = text.splitlines()
    assert lines[0] == "* ridge-bias ridge_fbb_gen_sg13g2 bench loaded"
    head = lines.index(".control") + 1
    assert lines[head:head + 4] == kits.SG13G2.control_lines()
    assert "xdut vdd 0 vbsp_node vbsn_node ridge_fbb_gen_sg13g2" in lines
    assert "xload vdd vbsp_node vbsn_node ridge_fbb_load_sg13g2" in lines
    assert "xload_shunted vdd shunted_vbsp_node shunted_vbsn_node ridge_fbb_load_sg13g2" in lines
    for node in g.SHUNTED_NODES:
        assert f"rshunt_shunted_{node} shunted_{node} 0 1e+12" in lines
    assert lines[-3].startswith("write out.raw ") and lines[-3].endswith(" v(shunted_nbb_n2)")
    sky = g.bench_deck("/h.sp", "/n.sp", 0.4, "/l.sp")
    assert "shunted" not in sky and "pre_osdi" not in sky and "ridge_fbb_load vdd" not in sky
    assert "xload vdd vbsp_node vbsn_node ridge_fbb_load" in sky


def test_the_loaded_sg13g2_bench_needs_its_load(tmp_path, monkeypatch):
    environ = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n", "SIGNOFF_VDD": "0.4",
               "SIGNOFF_TEMP": "-15"}
    for name, value in environ.items():
        monkeypatch.setenv(name, value)
    with pytest.raises(SystemExit, match="needs .*generator_sg13g2/ridge_fbb_load_sg13g2.sp"):
        cli.main(["--build", str(tmp_path / "build"), "bench-generator", "--kit", "sg13g2", "--loaded"])
    with pytest.raises(g.GeneratorError, match="SIGNOFF_TEMP"):
        g.run_bench({k: v for k, v in environ.items() if k != "SIGNOFF_TEMP"}, kit=kits.SG13G2)


def test_the_sg13g2_bench_under_ngspice_gives_the_studys_shunt_moves(tmp_path):
    netlist_path = tmp_path / "macro.sp"
    netlist_path.write_text(g.macro_netlist(g.SG13G2_SIZES))
    header = tmp_path / "header.spice"
    header.write_text(f"* tt_n15C_0v40\n.lib {kits.SG13G2.model_lib()} mos_tt\n.temp -15\n.param vdd=0.4\n")
    environ = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist_path),
               "SIGNOFF_VDD": "0.4", "SIGNOFF_TEMP": "-15"}
    found = g.run_bench(environ, kit=kits.SG13G2)
    assert found["vbsp_share"] > 0.99 and found["vbsn_share"] > 0.99
    # the unloaded shunt check of the full study at 0.40 V and -15 C, build/generator_sg13g2/report.md
    assert found["nbb_n2_shunt_v"] == pytest.approx(0.01693, abs=2e-4)
    assert found["pbb_n2_shunt_v"] == pytest.approx(0.00795, abs=2e-4)
    assert found["nbb_n1_shunt_v"] < 1e-4
    with pytest.raises(g.GeneratorError, match="analysis ran at -15 C, the deck sets 25 C"):
        g.run_bench({**environ, "SIGNOFF_TEMP": "25"}, kit=kits.SG13G2)
