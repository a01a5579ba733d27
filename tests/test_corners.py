import math

import pytest

from ridgebias import corners
from ridgebias.corners import CornerError


def test_zbb_at_25c_and_0v40():
    corner = corners.parse("tt_025C_0v40_zbb")
    assert (corner.process, corner.temp, corner.vdd, corner.bias) == ("tt", 25.0, pytest.approx(0.40, rel=1e-6, abs=0), "zbb")
    assert corner.vpb == pytest.approx(0.40, rel=1e-6, abs=0) and corner.vnb == 0.0
    assert corner.kit_name == "tt_025C_0v40"
    assert corner.section == "tt"


def test_zbb_below_zero_celsius():
    corner = corners.parse("tt_n15C_0v30_zbb")
    assert corner.temp == -15.0
    assert corner.vdd == pytest.approx(0.30, rel=1e-6, abs=0)
    assert corner.vpb == pytest.approx(0.30, rel=1e-6, abs=0) and corner.vnb == 0.0
    assert corner.kit_name == "tt_n15C_0v30"


def test_reference_and_hot_corners():
    assert corners.parse("tt_025C_1v80_zbb").vdd == pytest.approx(1.80, rel=1e-6, abs=0)
    hot = corners.parse("tt_075C_0v80_zbb")
    assert (hot.temp, hot.vdd) == (75.0, pytest.approx(0.80, rel=1e-6, abs=0))


def test_fbb_takes_its_well_voltages():
    corner = corners.parse("tt_n15C_0v30_fbb", vpb=0.05, vnb=0.21)
    assert (corner.bias, corner.vpb, corner.vnb) == ("fbb", 0.05, 0.21)
    assert corner.temp == -15.0


@pytest.mark.parametrize("wells", [{}, {"vpb": 0.1}, {"vnb": 0.2}])
def test_fbb_needs_vpb_and_vnb(wells):
    with pytest.raises(CornerError, match="needs the generator's VPB and VNB"):
        corners.parse("tt_025C_0v40_fbb", **wells)


@pytest.mark.parametrize("vpb, vnb", [("low", 0.2), (0.1, math.nan), (math.inf, 0.2)])
def test_fbb_with_garbled_well_voltages(vpb, vnb):
    with pytest.raises(CornerError, match="well voltages"):
        corners.parse("tt_025C_0v40_fbb", vpb=vpb, vnb=vnb)


def test_zbb_refuses_well_voltages():
    with pytest.raises(CornerError, match="wells at the rails"):
        corners.parse("tt_025C_0v40_zbb", vpb=0.1, vnb=0.2)


@pytest.mark.parametrize("name", [
    "tt_25C_0v40_zbb",
    "tt_-15C_0v30_zbb",
    "tt_n015C_0v30_zbb",
    "tt_025C_0v4_zbb",
    "tt_025C_0.40_zbb",
    "tt_025C_0v40",
    "tt_025C_0v40_rbb",
    "ss_025C_0v40_zbb",
    "TT_025C_0v40_zbb",
    "tt_025C_0v40_zbb\n",
    " tt_025C_0v40_zbb",
    "",
])
def test_bad_names(name):
    with pytest.raises(CornerError, match="is not of the form"):
        corners.parse(name)


def test_liberty_name():
    assert corners.liberty_name(0.4) == "0v40"
    assert corners.liberty_name(1.8) == "1v80"
    assert corners.liberty_name(0.3) == "0v30"


@pytest.mark.parametrize("temp, vdd, name", [(-15.0, 0.30, "tt_n15C_0v30"), (25.0, 0.40, "tt_025C_0v40"),
                                             (75.0, 0.80, "tt_075C_0v80")])
def test_point_name_is_the_corner_name_without_its_bias(temp, vdd, name):
    assert corners.point_name(temp, vdd) == name
    assert corners.corner_name(temp, vdd, "fbb") == name + "_fbb"
    assert corners.parse(name + "_zbb").kit_name == name
