from pathlib import Path

import numpy as np
import pytest
from spicelib import RawRead

from ridgebias import raw

CASES = Path(__file__).parent / "cases"
BINARY = ["raw_op.raw", "raw_dc.raw", "raw_tran.raw", "raw_ac.raw", "raw_multi.raw", "raw_generator.raw"]


def blob(name):
    return (CASES / name).read_bytes()


def title_line(name):
    return (CASES / name).with_suffix(".sp").read_text().splitlines()[0].strip()


# every vector against spicelib

@pytest.mark.parametrize("name", BINARY)
def test_every_vector_matches_spicelib(name):
    ours = raw.read(CASES / name)
    theirs = RawRead(str(CASES / name), dialect="ngspice", verbose=False).plots

    assert len(ours) == len(theirs)
    for plot, other in zip(ours, theirs):
        assert plot.name == other.get_plot_name()
        assert plot.names == list(other.get_trace_names())
        assert plot.complex == ("complex" in other.flags)
        assert plot.points == other.nPoints
        for vector in plot.names:
            expected = np.asarray(other.get_trace(vector).get_wave(0))
            found = plot[vector]
            assert found.dtype == (np.complex128 if plot.complex else np.float64)
            assert found.shape == expected.shape
            assert np.array_equal(found, expected), f"{name} {plot.name} {vector}"


@pytest.mark.parametrize("name", BINARY)
def test_title_is_the_deck_title_line(name):
    for plot in raw.read(CASES / name):
        assert plot.title == title_line(name)


def test_cases_cover_each_analysis():
    kinds = {name: [(p.name, p.complex, p.points) for p in raw.read(CASES / name)] for name in BINARY}

    assert kinds["raw_op.raw"] == [("Operating Point", False, 1)]
    assert kinds["raw_dc.raw"][0][:2] == ("DC transfer characteristic", False)
    assert kinds["raw_tran.raw"][0][:2] == ("Transient Analysis", False)
    assert kinds["raw_ac.raw"][0][:2] == ("AC Analysis", True)
    assert [k[:2] for k in kinds["raw_multi.raw"]] == [
        ("Operating Point", False), ("DC transfer characteristic", False),
        ("AC Analysis", True), ("Transient Analysis", False)]
    assert all(kinds[name][0][2] > 10 for name in ("raw_dc.raw", "raw_tran.raw", "raw_ac.raw"))


def test_complex_values_are_not_real():
    plot = raw.read(CASES / "raw_ac.raw")[0]
    out = plot["out"]

    assert np.all(np.abs(out.imag[1:]) > 0)
    assert abs(out[-1]) < abs(out[0])
    assert np.allclose(plot["frequency"].imag, 0)


# generator lookup

def test_generator_vbsp_and_vbsn_are_kept_apart():
    plot = raw.read(CASES / "raw_generator.raw")[0]
    other = RawRead(str(CASES / "raw_generator.raw"), dialect="ngspice", verbose=False)

    vbsp, vbsn = plot["vbsp"], plot["vbsn"]
    assert np.all(vbsp != vbsn)
    assert np.array_equal(vbsp, other.get_trace("vbsp").get_wave(0))
    assert np.array_equal(vbsn, other.get_trace("v(vbsn)").get_wave(0))
    assert np.array_equal(plot["v(vbsn)"], vbsn)
    assert np.array_equal(plot["v(vbsp)"], vbsp)
    assert not np.array_equal(plot["pbb_n1"], plot["nbb_n1"])
    assert np.allclose(plot["vdd"], plot["v(v-sweep)"])

    # at -15 C from 0.46 V the PBB generator holds its bias and the NBB generator has withdrawn
    assert vbsp[0] > 0.9 * plot["vdd"][0] and vbsn[0] < 0.1 * plot["vdd"][0]


# name mapping

def test_voltage_and_branch_names_map_to_one_vector():
    plot = raw.read(CASES / "raw_op.raw")[0]

    assert plot.names == ["v(vdd)", "v(a)", "v(b)", "i(vdd)"]
    assert np.array_equal(plot["a"], plot["v(a)"])
    assert np.array_equal(plot["V(A)"], plot["v(a)"])
    assert np.array_equal(plot["vdd#branch"], plot["i(vdd)"])
    assert np.array_equal(plot["I(VDD)"], plot["i(vdd)"])
    assert not np.array_equal(plot["vdd"], plot["i(vdd)"])
    assert "vdd#branch" in plot and "v(b)" in plot and "b" in plot


def test_missing_vector_raises():
    plot = raw.read(CASES / "raw_op.raw")[0]

    assert "nosuch" not in plot
    assert "i(a)" not in plot
    with pytest.raises(raw.RawError, match=r"vector 'nosuch' not in plot 'Operating Point'"):
        plot["nosuch"]
    with pytest.raises(raw.RawError, match="not in plot"):
        plot.vector("i(a)")


def test_ambiguous_name_raises():
    data = np.array([[1.0, 2.0, 3.0]])
    plot = raw.Plot("* t", "Operating Point", ["real"], ["v(a)", "a", "i(vdd)"], ["voltage"] * 3, data)

    with pytest.raises(raw.RawError, match="ambiguous"):
        plot["a"]
    assert plot["vdd#branch"][0] == 3.0


# garbled inputs

def test_truncated_file_raises():
    whole = blob("raw_tran.raw")
    for cut in (1, 8, len(whole) // 3):
        with pytest.raises(raw.RawError, match="truncated"):
            raw.parse(whole[:-cut], "raw_tran.raw")


def test_truncated_second_plot_raises():
    whole = blob("raw_multi.raw")
    second = whole.index(b"Title:", 1)
    with pytest.raises(raw.RawError, match="'DC transfer characteristic' truncated"):
        raw.parse(whole[:second + 600], "raw_multi.raw")


def test_file_cut_inside_header_raises():
    whole = blob("raw_op.raw")
    with pytest.raises(raw.RawError, match="ends before 'Binary:'"):
        raw.parse(whole[:whole.index(b"Variables:")], "raw_op.raw")


def test_missing_points_field_raises():
    whole = blob("raw_dc.raw")
    start = whole.index(b"No. Points:")
    garbled = whole[:start] + whole[whole.index(b"\n", start) + 1:]
    with pytest.raises(raw.RawError, match="No. Points"):
        raw.parse(garbled, "raw_dc.raw")


@pytest.mark.parametrize("value, message", [(b"many", "garbled"), (b"-37", "declares 4 variables and -37 points")])
def test_garbled_points_field_raises(value, message):
    garbled = blob("raw_dc.raw").replace(b"No. Points: 37", b"No. Points: " + value)
    with pytest.raises(raw.RawError, match=f"raw_dc.raw: .*{message}"):
        raw.parse(garbled, "raw_dc.raw")


@pytest.mark.parametrize("declared", [b"3", b"5"])
def test_variable_count_that_disagrees_raises(declared):
    garbled = blob("raw_dc.raw").replace(b"No. Variables: 4", b"No. Variables: " + declared)
    with pytest.raises(raw.RawError, match=f"4 variables listed, {int(declared)} declared"):
        raw.parse(garbled, "raw_dc.raw")


def test_garbled_variable_line_raises():
    garbled = blob("raw_dc.raw").replace(b"\t1\tv(a)\tvoltage", b"\tone\tv(a)\tvoltage")
    with pytest.raises(raw.RawError, match="garbled variable line"):
        raw.parse(garbled, "raw_dc.raw")


def test_ascii_file_raises():
    with pytest.raises(raw.RawError, match="ascii raw file"):
        raw.read(CASES / "ascii_op.raw")


def test_empty_file_raises(tmp_path):
    empty = tmp_path / "empty.raw"
    empty.write_bytes(b"")
    with pytest.raises(raw.RawError, match="empty.raw: no plot"):
        raw.read(empty)


def test_trailing_bytes_raise():
    with pytest.raises(raw.RawError, match="expected 'Title:'"):
        raw.parse(blob("raw_op.raw") + b"\0" * 8, "raw_op.raw")


def test_missing_file_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        raw.read(tmp_path / "nofile.raw")
