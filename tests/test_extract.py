import re

import pytest

from ridgebias import extract, kit

NAND = """* kit
.subckt sky130_fd_sc_hd__nand2_1 A B VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X1 VGND B a_113_47# VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X2 a_113_47# A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X3 VPWR B Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends
"""
EXTRACTED = """* magic
.subckt sky130_fd_sc_hd__nand2_1 VPWR Y A B VGND VNB VPB
X0 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.135 ps=1.27 w=1 l=0.15
X1 Y A a_113_47# VNB sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.08775 ps=0.92 w=0.65 l=0.15
X2 a_113_47# B VGND VNB sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.169 ps=1.82 w=0.65
+ l=0.15
X3 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.26 ps=2.52 w=1 l=0.15
C0 VPWR VGND 0.03219f
C1 Y B 0.04807f
.ends
"""
NAME = "sky130_fd_sc_hd__nand2_1"


def parts(text):
    return extract.subckt(text, NAME)


# numbers

@pytest.mark.parametrize("text,expected", [("650000u", 0.65), ("1e+06u", 1.0), ("0.135", 0.135), ("0.048f", 4.8e-17)])
def test_value_of_a_spice_number(text, expected):
    assert extract.value(text) == pytest.approx(expected, rel=1e-12, abs=0)


@pytest.mark.parametrize("text", ["abc", "0.1q", ""])
def test_garbled_number_fails(text):
    with pytest.raises(extract.ExtractError, match="not a number"):
        extract.value(text)


# parsing and the check against the kit

def test_subckt_reads_ports_devices_and_capacitors():
    ports, devices, capacitors = parts(EXTRACTED)
    assert ports == ["VPWR", "Y", "A", "B", "VGND", "VNB", "VPB"]
    assert [d[0] for d in devices] == ["X0", "X1", "X2", "X3"]
    assert devices[2][2]["l"] == pytest.approx(0.15, rel=1e-12, abs=0)
    assert capacitors[1] == ("Y", "B", pytest.approx(4.807e-17, rel=1e-9, abs=0))


def test_subckt_without_its_end_fails():
    with pytest.raises(extract.ExtractError, match="no complete"):
        extract.subckt(EXTRACTED.replace(".ends", ""), NAME)


def test_extraction_that_matches_the_kit_passes():
    extract.check(NAME, parts(EXTRACTED), parts(NAND))


def test_extraction_short_of_a_port_fails():
    short = EXTRACTED.replace("VPWR Y A B VGND VNB VPB", "VPWR Y A B VGND VPB")
    with pytest.raises(extract.ExtractError, match="ports"):
        extract.check(NAME, parts(short), parts(NAND))


def test_extraction_short_of_a_device_fails():
    short = re.sub(r"^X3 .*\n", "", EXTRACTED, flags=re.MULTILINE)
    with pytest.raises(extract.ExtractError, match="missing .*pfet_01v8_hvt"):
        extract.check(NAME, parts(short), parts(NAND))


def test_extraction_with_a_device_of_another_size_fails():
    wider = EXTRACTED.replace("w=0.65 l=0.15\n", "w=0.74 l=0.15\n", 1)
    with pytest.raises(extract.ExtractError, match="extra"):
        extract.check(NAME, parts(wider), parts(NAND))


def test_extracted_device_without_its_junctions_fails():
    bare = EXTRACTED.replace("ad=0.26 pd=2.52 as=0.135 ps=1.27 ", "", 1)
    with pytest.raises(extract.ExtractError, match="X0 has no ad, as, pd, ps"):
        extract.check(NAME, parts(bare), parts(NAND))


def test_ports_are_put_in_the_kit_order():
    text = extract.ordered(EXTRACTED, NAME, parts(NAND)[0])
    assert parts(text)[0] == ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"]
    with pytest.raises(extract.ExtractError, match="single"):
        extract.ordered(EXTRACTED + EXTRACTED, NAME, parts(NAND)[0])


# magic on the kit's own layout

def test_inv_8_extraction_against_its_layout(tmp_path):
    layout = extract.layouts() / "sky130_fd_sc_hd__inv_8.mag"
    before = sorted(p.name for p in extract.layouts().glob("*.ext"))

    library = extract.run(["inv_8"], tmp_path)
    ports, devices, capacitors = extract.subckt(library.read_text(), "sky130_fd_sc_hd__inv_8")
    assert ports == list(kit.subckt_pins("inv_8"))
    assert sorted(p.name for p in extract.layouts().glob("*.ext")) == before

    # the first n diffusion of the layout runs from x = 60 to 112 beside the gate and from y = 47 to 177, in
    # magic's units of 5 nm: an unshared end of 0.26 um by 0.65 um
    rects = re.findall(r"^rect (\d+) (\d+) (\d+) (\d+)$",
                       layout.read_text().split("<< ndiff >>")[1].split("<<")[0], flags=re.MULTILINE)
    end = [tuple(map(int, r)) for r in rects if r[0] == "60" and r[2] == "112"]
    length = (112 - 60) * 0.005
    width = (max(r[3] for r in end) - min(r[1] for r in end)) * 0.005
    assert (length, width) == pytest.approx((0.26, 0.65), rel=1e-9, abs=0)
    hand_area, hand_perimeter = length * width, 2 * (length + width)
    ends = [p for _, model, p in devices if model.endswith("nfet_01v8")
            and (abs(p["as"] - hand_area) < 1e-9 or abs(p["ad"] - hand_area) < 1e-9)]
    assert ends, "no nfet of inv_8 carries the hand-calculated end diffusion"
    for p in ends:
        assert max(p["as"], p["ad"]) == pytest.approx(hand_area, rel=1e-6, abs=0)
        assert max(p["ps"], p["pd"]) == pytest.approx(hand_perimeter, rel=1e-6, abs=0)
    assert sum(c for _, _, c in capacitors) > 1e-15


def test_capacitors_are_sorted_whatever_order_magic_wrote():
    swapped = EXTRACTED.replace("C0 VPWR VGND 0.03219f\nC1 Y B 0.04807f", "C0 Y B 0.04807f\nC1 VPWR VGND 0.03219f")
    assert extract.canonical(swapped) == extract.canonical(EXTRACTED)
    assert "C0 B Y 0.04807f\nC1 VGND VPWR 0.03219f\n.ends" in extract.canonical(EXTRACTED)
    with pytest.raises(extract.ExtractError, match="outside"):
        extract.canonical("C1 a b 1f\n")
