import csv
import math
from dataclasses import astuple, replace

import numpy as np
import pytest
from scipy.stats import binom

from ridgebias.distribution import (COLUMNS, QUANTILES, DistributionError, Row, Stats, interval, library_bias,
                                    quantile, read, rows_at, stats, write)

# squares, so that the interpolation between neighbours is not the same at every rank
SQUARES = [float(k * k) for k in range(1, 21)]
SHUFFLED = [SQUARES[i] for i in np.random.default_rng(7).permutation(20)]
ORDERS = [SQUARES, SQUARES[::-1], SHUFFLED]


def row(block, failed=2, cell="inv_8", when="", die_sigma=math.nan):
    rng = np.random.default_rng(block)
    samples = block - failed
    return Row(cell, "A", "Y", when, "fall", 0.1e-9, 4.2e-15, samples, failed,
               stats(20e-12 + 2e-12 * rng.standard_normal(samples)),
               stats(35e-12 + 3e-12 * rng.standard_normal(samples)), die_sigma, 1.3e-12)


def flat(item):
    return [value for field in astuple(item) for value in (field if isinstance(field, tuple) else (field,))]


def same(first, second):
    for a, b in zip(flat(first), flat(second), strict=True):
        assert a == (b if isinstance(b, (str, int)) else pytest.approx(b, rel=1e-5, nan_ok=True))


def written(tmp_path, block, rows=None):
    path = tmp_path / "model" / "distribution.csv"
    write(path, rows or [row(block)], "ci", "tt_025C_0v40_fbb", 0.4, -0.1, 1e-9, 1e-12, block)
    return path


def fields(path):
    with path.open(newline="") as handle:
        return list(csv.reader(handle.readlines()[1:]))


def corrupt(tmp_path, path, column, text):
    first = path.read_text().splitlines()[0]
    table = fields(path)
    table[1][table[0].index(column)] = text
    bad = tmp_path / "bad.csv"
    with bad.open("w", newline="") as handle:
        handle.write(first + "\n")
        csv.writer(handle, lineterminator="\n").writerows(table)
    return bad


@pytest.mark.parametrize("values", ORDERS)
def test_quantile_definition_7(values):
    assert quantile(values, 0.5) == pytest.approx((100 + 121) / 2)
    assert quantile(values, 0.05) == pytest.approx(1 + 0.95 * (4 - 1))
    assert quantile(values, 0.25) == pytest.approx(25 + 0.75 * (36 - 25))
    assert quantile(values, 0.99) == pytest.approx(361 + 0.81 * (400 - 361))
    assert quantile(values, 0) == 1 and quantile(values, 1) == 400


@pytest.mark.parametrize("values, p", [([], 0.5), ([1.0, math.nan], 0.5), ([1.0, math.inf], 0.5),
                                       (SQUARES, -1e-9), (SQUARES, 1 + 1e-9), (SQUARES, math.nan)])
def test_quantile_refuses(values, p):
    with pytest.raises(DistributionError):
        quantile(values, p)


@pytest.mark.parametrize("values", ORDERS)
def test_interval(values):
    assert binom.cdf(14, 20, 0.5) - binom.cdf(5, 20, 0.5) == pytest.approx(0.9586, abs=1e-4)
    assert interval(values, 0.5) == (36, 225)
    assert interval(values, 0.05) == (None, 16)
    assert interval(values, 0.95) == (289, None)


@pytest.mark.parametrize("level", [0, 1])
def test_interval_level_limits(level):
    with pytest.raises(DistributionError):
        interval(SQUARES, 0.5, level)


def test_stats():
    assert stats(SHUFFLED).sigma == pytest.approx(np.std(SQUARES, ddof=1))
    assert math.isnan(stats(range(199)).quantiles[0]) and math.isnan(stats(range(199)).quantiles[-1])
    assert stats(range(200)).quantiles[0] == pytest.approx(1.99)
    with pytest.raises(DistributionError):
        stats([1.0])


def test_round_trip(tmp_path):
    rows = [row(250), row(250, failed=0, cell="nand2_1", when="!B", die_sigma=0.8e-12)]
    header, back = read(written(tmp_path, 250, rows))
    assert header == {"run": "ci", "corner": "tt_025C_0v40_fbb", "vpb": 0.4, "vnb": -0.1, "block": 250,
                      "time_unit": 1e-9, "capacitance_unit": 1e-12}
    assert len(back) == 2
    for first, second in zip(rows, back):
        same(first, second)
    assert fields(written(tmp_path, 250))[1][COLUMNS.index("load")] == "0.0042"


@pytest.mark.parametrize("block, empty", [(199, True), (200, False)])
def test_tails_at_the_limit(tmp_path, block, empty):
    table = fields(written(tmp_path, block, [row(block, failed=0)]))
    tails = [table[1][COLUMNS.index(name)] for name in ("delay_q01", "delay_q99", "transition_q01",
                                                         "transition_q99")]
    assert [text == "" for text in tails] == [empty] * 4


def test_extrapolated_tails_are_not_written(tmp_path):
    full = row(200, failed=0)
    given = replace(row(199, failed=0), delay=full.delay, transition=full.transition)
    _, back = read(written(tmp_path, 199, [given]))
    assert math.isnan(back[0].delay.quantiles[0]) and math.isnan(back[0].transition.quantiles[-1])


@pytest.mark.parametrize("column, text", [
    ("delay_mean", "1.2.3"), ("delay_mean", ""), ("delay_mean", "nan"), ("edge", "up"), ("cell", ""),
    ("failed", "-1"), ("failed", "251"), ("failed", "3"), ("samples", "1.0"), ("delay_sigma", "-0.001"),
    ("delay_q25", "1"), ("delay_q01", ""), ("transition_q50", "0.001"),
])
def test_bad_field(tmp_path, column, text):
    with pytest.raises(DistributionError, match="line 3"):
        read(corrupt(tmp_path, written(tmp_path, 250), column, text))


def test_tails_given_under_the_limit(tmp_path):
    with pytest.raises(DistributionError, match="line 3"):
        read(corrupt(tmp_path, written(tmp_path, 199), "delay_q99", "1"))


def test_samples_below_two(tmp_path):
    path = written(tmp_path, 250)
    with pytest.raises(DistributionError, match="line 3"):
        read(corrupt(tmp_path, corrupt(tmp_path, path, "samples", "1"), "failed", "249"))


@pytest.mark.parametrize("drop", [True, False])
def test_missing_or_extra_column(tmp_path, drop):
    path = written(tmp_path, 250)
    lines = path.read_text().splitlines()
    lines[1:] = [line.rsplit(",", 1)[0] if drop else line + ",0" for line in lines[1:]]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(DistributionError, match="line 2"):
        read(path)


def test_short_row(tmp_path):
    path = written(tmp_path, 250)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:2] + [lines[2].rsplit(",", 1)[0]]) + "\n")
    with pytest.raises(DistributionError, match="line 3"):
        read(path)


@pytest.mark.parametrize("first", ["", "cell,pin\n", "# run ci, corner tt, VPB x V, VNB 0 V\n"])
def test_bad_first_line(tmp_path, first):
    path = written(tmp_path, 250)
    path.write_text(first + "\n".join(path.read_text().splitlines()[1:]) if first else "")
    with pytest.raises(DistributionError, match="line 1"):
        read(path)


def test_garbled_units(tmp_path):
    path = written(tmp_path, 250)
    path.write_text(path.read_text().replace("time unit 1ns", "time unit 1nF", 1))
    with pytest.raises(DistributionError, match="line 1"):
        read(path)
    with pytest.raises(DistributionError):
        write(tmp_path / "odd.csv", [row(250)], "ci", "tt", 0.4, 0.0, 2e-9, 1e-12, 250)


def test_missing_file(tmp_path):
    with pytest.raises(DistributionError, match="no such file"):
        read(tmp_path / "absent.csv")


@pytest.mark.parametrize("run", ["", "two words", "a,b"])
def test_bad_run_name(tmp_path, run):
    with pytest.raises(DistributionError):
        write(tmp_path / "d.csv", [row(250)], run, "tt", 0.4, 0.0, 1e-9, 1e-12, 250)


# rows from the Monte Carlo blocks

def _blocks():
    import types
    from ridgebias import mcparts, montecarlo
    arc = mcparts.DistArc("inv_8", "A", "Y", "", (), True, 1e-6, 5e-14, (1e-6, 1e-6), (1e-6, 1e-6))
    point = montecarlo.REFERENCE_POINT
    fall = (arc.name("fall"), *point, "rise")
    rise = (arc.name("rise"), *point, "fall")

    def block(delays, timed):
        drawn = []
        for index, value in enumerate(delays):
            sample = montecarlo.Sample(montecarlo.SEED_BASE + index)
            if value is not None:
                sample.delays[fall] = sample.delays[rise] = value
                sample.slews[fall] = sample.slews[rise] = 2 * value
            drawn.append(sample)
        typical = montecarlo.Sample(None)
        typical.inputs[fall], typical.inputs[rise] = 0.7e-6, 1.6e-6
        return types.SimpleNamespace(drawn=drawn, delay_samples=timed, typical={"free": typical})

    return arc, point, block


def test_rows_count_failed_samples_and_carry_the_other_blocks_sigma():
    arc, point, block = _blocks()
    mixed = block([1.0, 3.0, None, 2.0, 9.0], 4)
    die = block([1.0, 2.0, 3.0], 3)
    rows = rows_at(point, [arc], mixed, die, None)

    fall = next(r for r in rows if r.edge == "fall")
    assert (fall.samples, fall.failed) == (3, 1)
    assert fall.delay.mean == pytest.approx(2.0)
    assert fall.slew == pytest.approx(0.7e-6) and fall.load == pytest.approx(5e-14)
    assert fall.die_sigma == pytest.approx(1.0)
    assert math.isnan(fall.own_sigma)
    assert fall.transition.mean == pytest.approx(4.0)


def test_rows_of_a_block_with_fewer_than_two_values_fail():
    arc, point, block = _blocks()
    with pytest.raises(DistributionError, match="1 of 2 samples"):
        rows_at(point, [arc], block([1.0, None], 2))


def test_the_library_bias_comes_from_its_voltage_map():
    text = 'voltage_map ("VPWR", 0.4);\n    voltage_map ("VPB", 0.011);\n    voltage_map (VNB, 0.393);\n'
    assert library_bias(text) == (0.011, 0.393)
    with pytest.raises(DistributionError, match="VPB"):
        library_bias('voltage_map ("VPWR", 0.4);')
