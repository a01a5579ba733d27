import json
from pathlib import Path

import numpy as np
import pytest

from ridgebias import deck, die, generator, kit, measure, montecarlo as mc
from ridgebias.run import Runner

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"
SEED = mc.SEED_BASE
# the deck alone holds the path on its generators' own wells, where the study holds it in a circuit of its own with
# sources at the generators' operating point; it takes its own steps, so its delay may differ by those
ALONE_SHARE = 0.01
# the count and the sampled mean differ only by the spread of the samples' on levels; a factor of two on the level
# or a swapped sense moves them apart by a fifth of VDD or more
COUNT_LIMIT_V = 0.005

pytestmark = pytest.mark.built


def study(name):
    path = BUILD / "report" / "montecarlo.json"
    if not path.is_file():
        pytest.fail(f"{path} is not written; ridge-bias ci writes it before these tests run")
    found = [r for r in json.loads(path.read_text()) if r["study"] == name]
    if len(found) != 1:
        pytest.fail(f"{path} holds {len(found)} {name} studies")
    return found[0]


def test_the_sampled_mean_bias_matches_the_count_of_applied_samples():
    result = study(mc.DIE)
    vdd, temp = mc.REFERENCE_POINT
    rows = [r for r in result["counts"] if r[1] == vdd and r[2] == temp]
    assert len(rows) == 2
    for network, _, _, sampled, counted in rows:
        assert abs(sampled - counted) <= COUNT_LIMIT_V, network
        # the NBB withdraws with the PBB on the dies whose PMOS are fast, so it is applied on about half the dies
        # here; each network must still be biased in the mean (10% of VDD), or the two ways would agree at 0
        assert sampled >= generator.APPLIED_SHARE * vdd, f"{network} is biased at the reference point"


def alone_delay(tmp_path, apart):
    """Seed SEED's path fbb rise on its own generators; apart, the path's wells follow the generators' outputs
    through unity buffers, so that its cells do not load them, as the study's sources at their operating point
    do not."""
    result = study(mc.DIE)
    timed = result["timed"].get(str(SEED))
    if not timed:
        pytest.fail(f"seed {SEED} carries no delay in the die study")
    stimulus = result["stimulus"]
    library = BUILD / "lib" / "ridge_hd__tt_025C_1v80_zbb.lib"
    kit.simulate((BUILD / "extract" / "cells.spice").resolve())
    full = generator.adder_load(library, tmp_path / "synth")
    groups, counts = mc.adder_groups(library, tmp_path / "synth")
    load = mc.reduced_load(groups, counts, full.cells)
    vdd, temp = mc.REFERENCE_POINT
    library_path, _ = die.write_die(SEED)
    ramp, lead = stimulus["ramp_s"], stimulus["lead_s"]
    stop = lead + ramp + 40 * ramp
    step = ramp / 200
    wells = ("path_vpb", "path_vnb") if apart else ("vpb", "vnb")
    followers = ["epath_vpb path_vpb 0 vpb 0 1", "epath_vnb path_vnb 0 vnb 0 1"] if apart else []
    text = "\n".join([
        f"* seed {SEED} alone: the path on its own generators",
        f".lib {library_path} {mc.SECTIONS[mc.DIE]}",
        f".include {load.cells}",
        f".temp {temp:g}",
        f".option seed={SEED} gmin={mc.GMIN:g} abstol={mc.ABSTOL:g} itl1=1000 itl2=1000 itl4=100 itl6=1000",
        generator.subckts(),
        f"vdd vdd 0 {vdd:g}",
        "xpbb vdd 0 pbb_n1 pbb_n2 pbb_on vpb ridge_fbb_pbb",
        "xnbb vdd 0 nbb_n1 nbb_n2 pbb_on vnb ridge_fbb_nbb",
        load.lines(),
        *followers,
        "vg g 0 0",
        *mc._sweep_lines(mc.devices.devices_of()),
        *mc._path_lines("pf", wells, stimulus["fanout_load_f"]),
        ".control", "set filetype=binary", "save pfin pf4",
        f"option abstol={mc.TRANSIENT_ABSTOL:g}",
        mc._pulse("vpfin", 0, vdd, lead, ramp, stop),
        f"tran {step:.4e} {stop:.6e} 0 {step:.4e}", "write out.raw", ".endc", ".end", ""])
    made = deck.Deck(f"seed {SEED} alone", text, temp, ("pfin", "pf4"), "montecarlo")
    plot = Runner(tmp_path / "build", jobs=1, quiet=True).read([made])[made.digest][0]
    t = plot["time"].real
    delay = measure.delay(t, plot["pfin"].real, plot["pf4"].real, "rise", "rise", vdd, 0.5, 0.5, 0.5 * lead, t[-1])
    return delay, timed["path fbb rise"]


def test_one_sample_alone_gives_its_path_delay(tmp_path):
    delay, timed = alone_delay(tmp_path, apart=True)
    assert delay == pytest.approx(timed, rel=ALONE_SHARE)


def test_one_sample_alone_with_its_path_on_the_generators_wells(tmp_path):
    delay, timed = alone_delay(tmp_path, apart=False)
    assert delay == pytest.approx(timed, rel=ALONE_SHARE)


def test_the_die_threshold_sigma_of_the_cells_pmos_by_hand():
    # the kit scales pfet_01v8_hvt's die threshold term, std 9 mV, by its size terms, about 3.04 at 1/0.15 um; the
    # critical dimensions and the oxide add a little, so the sampled sigma must lie near the term alone
    w, l = 1.0, 0.15
    scale = (0.023 * 8 / l + 0.977) * (0.024 * 7 / w + 0.976) * (0.00055 * 56 / (w * l) + 0.99945)
    expected = 0.009 * scale
    result = study(mc.DIE)
    vdd, temp = mc.REFERENCE_POINT
    sigma = next(row[3] for row in result["spreads"] if row[0] == mc.CELL_ROLES["rise"] and row[1] == temp)
    assert sigma == pytest.approx(expected, rel=0.25)
