import math

import numpy as np
import pytest

from ridgebias import playback
from ridgebias.run import RunError, Runner

VDD = 0.4
RAMP = 0.3e-6
CHAINS = {"path A": [1.234e-6, 0.567e-6], "short": [0.9e-6]}


def flat_plot(rise_at):
    t = np.linspace(0.0, 4e-6, 4001)
    rising = np.clip((t - 0.3e-6) / RAMP, 0.0, 1.0) * VDD
    late = np.clip((t - 0.3e-6 - rise_at) / RAMP, 0.0, 1.0) * VDD
    return {"time": t, "in": rising, "patha_2": late, "short_1": np.zeros_like(t)}


# played back in ngspice

def test_path_delay_is_the_sum_of_its_stages(tmp_path):
    runner = Runner(build=tmp_path, jobs=1, quiet=True)
    found = playback.run(runner, CHAINS, VDD, RAMP, "two chains")

    assert set(found) == set(CHAINS)
    for name, stages in CHAINS.items():
        assert found[name] == pytest.approx(sum(stages), rel=1e-3)


# deck

def test_deck_drives_each_stage_through_a_matched_line():
    made = playback.deck(CHAINS, VDD, RAMP, "two chains")
    lines = made.text.splitlines()

    assert lines[0] == "* ridge-bias playback two chains"
    assert "epatha_2 patha_2i 0 patha_1 0 1" in lines
    assert "tpatha_2 patha_2i 0 patha_2 0 z0=50 td=5.670000000e-07" in lines
    assert "rpatha_2 patha_2 0 50" in lines
    assert "save in patha_2 short_1" in lines
    assert made.vectors == ("time", "in", "patha_2", "short_1")
    assert made.study == "playback"


@pytest.mark.parametrize("bad", [0.0, -1e-9, math.nan, math.inf, "fast"])
def test_a_garbled_stage_delay_fails(bad):
    with pytest.raises(playback.PlaybackError, match="stage 2"):
        playback.deck({"path": [1e-9, bad]}, VDD, RAMP, "bad")


@pytest.mark.parametrize("chains", [{}, {"path": []}, {"--": [1e-9]}, {"Path": [1e-9], "path": [2e-9]}])
def test_an_empty_or_clashing_chain_fails(chains):
    with pytest.raises(playback.PlaybackError):
        playback.deck(chains, VDD, RAMP, "bad")


def test_a_ramp_far_shorter_than_the_path_fails():
    with pytest.raises(playback.PlaybackError, match="time points"):
        playback.deck({"path": [1e-6]}, VDD, 1e-12, "bad")


# reading the plot

def test_delays_read_each_chain():
    plot = flat_plot(1.8e-6)
    plot["short_1"] = plot["patha_2"]

    found = playback.delays(plot, CHAINS, VDD)

    assert found["path A"] == pytest.approx(1.8e-6, rel=1e-9)
    assert found["short"] == pytest.approx(1.8e-6, rel=1e-9)


def test_a_missing_last_node_fails():
    plot = flat_plot(1.8e-6)
    del plot["patha_2"]

    with pytest.raises(playback.PlaybackError, match="patha_2"):
        playback.delays(plot, CHAINS, VDD)


def test_a_last_node_that_never_crosses_fails():
    with pytest.raises(playback.PlaybackError, match="short"):
        playback.delays(flat_plot(1.8e-6), CHAINS, VDD)


def test_a_failed_run_fails():
    class Failing:
        def read(self, decks, study=None):
            raise RunError("deck 123: ngspice exited 1")

    with pytest.raises(playback.PlaybackError, match="exited 1"):
        playback.run(Failing(), CHAINS, VDD, RAMP, "failing")


# the path model

def row(median, low, high, sigma=1.0, own=0.0, edge="fall", cell="inv_8", pin="A"):
    """A model row whose delay quantiles are low, median and high at 5, 50 and 95%."""
    from ridgebias import distribution
    quantiles = (math.nan, low, (low + median) / 2, median, (median + high) / 2, high, math.nan)
    stats = distribution.Stats(median, sigma, quantiles)
    return distribution.Row(cell, pin, "Y", "", edge, 1e-6, 1e-14, 40, 0, stats, stats, math.nan, own)


def test_one_stage_plays_its_own_quantiles_scaled():
    stages = [(row(2.0, 1.0, 5.0), 1.5)]

    assert playback.combine(stages, 0.05)[0] == pytest.approx(1.5)
    assert playback.combine(stages, 0.50)[0] == pytest.approx(3.0)
    assert playback.combine(stages, 0.95)[0] == pytest.approx(7.5)


@pytest.mark.parametrize("flip", [False, True])
def test_shared_stages_add_and_own_mismatch_adds_in_quadrature(flip):
    shared = [(row(2.0, 1.0, 5.0), 1.0), (row(4.0, 3.0, 10.0), 1.0)]
    alone = [(row(2.0, 1.0, 5.0, own=1.0), 1.0), (row(4.0, 3.0, 10.0, own=1.0), 1.0)]
    if flip:
        shared.reverse()
        alone.reverse()

    assert playback.combine(shared, 0.95)[0] == pytest.approx(6.0 + 3.0 + 6.0)
    assert playback.combine(shared, 0.05)[0] == pytest.approx(6.0 - 1.0 - 1.0)
    assert playback.combine(alone, 0.95)[0] == pytest.approx(6.0 + math.hypot(3.0, 6.0))
    assert playback.combine(alone, 0.05)[0] == pytest.approx(6.0 - math.hypot(1.0, 1.0))


def test_half_own_mismatch_splits_each_deviation():
    own = 0.6
    stages = [(row(2.0, 1.0, 5.0, own=own), 1.0), (row(4.0, 3.0, 10.0, own=own), 1.0)]
    shared = math.sqrt(1 - own * own) * (3.0 + 6.0)
    independent = math.hypot(own * 3.0, own * 6.0)

    assert playback.combine(stages, 0.95)[0] == pytest.approx(6.0 + math.hypot(shared, independent))


def test_stage_delays_sum_to_the_path_quantile():
    stages = [(row(2.0, 1.0, 5.0, own=0.5), 1.2), (row(4.0, 3.0, 10.0, own=0.5), 0.8)]
    path, delays = playback.combine(stages, 0.95)

    assert sum(delays) == pytest.approx(path)
    assert all(d > 0 for d in delays)


def test_a_row_without_its_own_mismatch_or_quantile_fails():
    with pytest.raises(playback.PlaybackError, match="own mismatch"):
        playback.combine([(row(2.0, 1.0, 5.0, own=math.nan), 1.0)], 0.95)
    with pytest.raises(playback.PlaybackError, match="quantile"):
        playback.combine([(row(2.0, math.nan, 5.0), 1.0)], 0.05)


class Tables:
    """A nominal library whose delay grows with slew and load, and whose transition is the slew plus the load."""

    def value(self, key, kind, slew, load):
        if kind.startswith("cell_"):
            return 1e-6 + 0.5 * slew + 1e8 * load
        return slew + 1e8 * load


def test_stage_factors_follow_each_stage_slew_and_load():
    rows = {("inv_8", "A", "Y", "", "fall"): row(2e-6, 1e-6, 5e-6, edge="fall")}
    hops = [playback.Hop("inv_8", "A", "Y", "", "fall", 2e-14), playback.Hop("inv_8", "A", "Y", "", "fall", 3e-14)]
    found = playback.stage_factors(hops, rows, Tables(), 2e-6)

    reference = 1e-6 + 0.5 * 1e-6 + 1e8 * 1e-14
    assert found[0][1] == pytest.approx((1e-6 + 0.5 * 2e-6 + 1e8 * 2e-14) / reference)
    # the second stage's slew is the first stage's transition
    assert found[1][1] == pytest.approx((1e-6 + 0.5 * (2e-6 + 2e-6) + 1e8 * 3e-14) / reference)


def test_a_stage_without_its_row_fails():
    hops = [playback.Hop("inv_8", "A", "Y", "", "rise", 2e-14)]
    with pytest.raises(playback.PlaybackError, match="no row"):
        playback.stage_factors(hops, {}, Tables(), 2e-6)
