import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "bench_table.py"
CORNERS = ("tt_025C_0v40_zbb", "tt_025C_1v80_zbb")
WAY = re.compile(r"^  (one deck for the table|one deck per point): (\d+) decks?, (\d+) transients, ([\d.]+) CPU-s, "
                 r"([\d.]+) CPU-s per entry$", re.MULTILINE)


def bench(build, *args):
    return subprocess.run([sys.executable, str(SCRIPT), "--jobs", "4", "--build", str(build), *args],
                          capture_output=True, text=True, cwd=ROOT)


@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    build = tmp_path_factory.mktemp("bench")
    done = bench(build, "--points", "2")
    assert done.returncode == 0, done.stdout + done.stderr
    return build, done.stdout


def test_both_corners_of_a_two_by_two_table_on_the_extracted_cells(extracted):
    build, text = extracted
    heads = re.findall(r"^sky130_fd_sc_hd__nand3_4 A_Y_B1_C1 at (\S+) on the extracted cells: 2x2 table", text,
                       re.MULTILINE)
    assert heads == list(CORNERS)
    ways = WAY.findall(text)
    assert [(w[0], w[1], w[2]) for w in ways] == [("one deck for the table", "1", "8"),
                                                  ("one deck per point", "4", "8")] * 2
    for way in ways:
        assert float(way[3]) > 0 and float(way[4]) == pytest.approx(float(way[3]) / 4, abs=0.004)
    starts = [float(v) for v in re.findall(r"ngspice start .*: ([\d.]+) CPU-s$", text, re.MULTILINE)]
    assert len(starts) == 2 and all(v > 0 for v in starts)
    assert (build / "bench_table.txt").read_text() in text


def test_both_ways_give_the_same_delays_and_slews(extracted):
    differences = [float(v) for v in re.findall(r"difference between the two ways: ([\d.]+)%", extracted[1])]
    assert len(differences) == 2 and max(differences) <= 1e-6


def test_a_second_run_does_not_take_the_bench_decks_from_the_cache(extracted):
    build, _ = extracted
    done = bench(build, "--points", "2", "--corner", CORNERS[0])
    assert done.returncode == 0, done.stdout + done.stderr
    assert "no deck from the cache" in done.stdout


def test_the_plain_netlist_with_the_flag(tmp_path):
    done = bench(tmp_path, "--points", "2", "--corner", CORNERS[0], "--plain")
    assert done.returncode == 0, done.stdout + done.stderr
    assert "at tt_025C_0v40_zbb on the kit's plain netlist: 2x2 table" in done.stdout
    assert not (tmp_path / "extract").exists()


@pytest.mark.parametrize("points", ["1", "99", "two"])
def test_a_table_size_off_the_axes_fails(tmp_path, points):
    done = bench(tmp_path, "--points", points, "--corner", CORNERS[0], "--plain")
    assert done.returncode != 0
    assert "--points" in done.stderr or "invalid int value" in done.stderr
