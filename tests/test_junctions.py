import numpy as np
import pytest

from ridgebias import deck, devices, kit
from ridgebias.run import Runner

NFET = "x1 d g 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15"
GEOMETRY = {"ad": "0.26", "as": "0.26", "pd": "2.52", "ps": "2.52"}
OFF_BIAS = ((0.4, 0.0),)
OFF_GATE = -0.3


def written(values):
    return " ".join(f"{key}={value}" for key, value in values.items())


# geometry

@pytest.mark.parametrize("w,area,perimeter", [(1.0, 0.26, 2.52), (0.42, 0.1092, 1.36)])
def test_junctions_of_width(w, area, perimeter):
    found = dict(pair.split("=") for pair in deck.junctions(w).split())
    assert list(found) == ["ad", "as", "pd", "ps"]
    for key, expected in (("ad", area), ("as", area), ("pd", perimeter), ("ps", perimeter)):
        assert float(found[key]) == pytest.approx(expected, rel=1e-9, abs=0)


# the check

def test_transistor_with_all_four_passes():
    deck.check_junctions(f"* t\n{NFET} {written(GEOMETRY)}\n.end\n")


@pytest.mark.parametrize("key", ["ad", "as", "pd", "ps"])
def test_transistor_missing_one_raises(key):
    values = {k: v for k, v in GEOMETRY.items() if k != key}
    with pytest.raises(deck.DeckError, match=f"case: transistor without {key}: x1$"):
        deck.check_junctions(f"* t\n{NFET} {written(values)}\n.end\n", "case")


def test_continuation_lines_are_joined():
    deck.check_junctions(f"* t\n{NFET}\n+ ad=0.26 as=0.26\n+ pd=2.52 ps=2.52\n.end\n")
    with pytest.raises(deck.DeckError, match="without ps: x1$"):
        deck.check_junctions(f"* t\n{NFET}\n+ ad=0.26 as=0.26\n+ pd=2.52\n.end\n")


def test_m_instance_is_checked():
    deck.check_junctions(f"* t\nM2 d g 0 0 sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 {written(GEOMETRY)}\n")
    with pytest.raises(deck.DeckError, match="without ad, as, pd, ps: M2$"):
        deck.check_junctions("* t\nM2 d g 0 0 sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15\n")


def test_comments_and_kit_cells_are_ignored():
    deck.check_junctions("")
    deck.check_junctions(f"* {NFET}\n*{NFET}\nx1 a b vgnd vnb vpb vpwr sky130_fd_sc_hd__inv_8\n.end\n")


# ngspice 45 runs each of these without an error and without the junctions it seems to carry
@pytest.mark.parametrize("line", [
    f"{NFET} ad= as=0.26 pd=2.52 ps=2.52",
    f"{NFET} $ {written(GEOMETRY)}",
    "x1 d g 0 0\n  + sky130_fd_pr__nfet_01v8 w=1 l=0.15",
], ids=["empty-value", "inline-comment", "indented-continuation"])
def test_junctions_ngspice_drops_are_refused(line):
    with pytest.raises(deck.DeckError, match="transistor without"):
        deck.check_junctions(f"* t\n{line}\n.end\n")
        pytest.fail(f"check_junctions passed a transistor whose junctions ngspice drops: {line!r}")


def test_make_refuses_a_bare_transistor(tmp_path, monkeypatch):
    monkeypatch.setattr(deck, "DECKS", tmp_path)
    (tmp_path / "bare.sp").write_text(f"* bare\n.temp {{temp}}\n{NFET}\n.end\n")
    with pytest.raises(deck.DeckError, match="bare: transistor without ad, as, pd, ps: x1$"):
        deck.make("bare", "bare.sp", 25)


# off current against temperature and width

@pytest.fixture(scope="module")
def off_currents(tmp_path_factory):
    narrow = devices.Device("nfet_01v8", 0.42, 0.15, ("narrow",))
    wide = devices.Device("nfet_01v8", 4.2, 0.15, ("wide",))
    cases = [(narrow, -15.0), (narrow, 25.0), (narrow, 75.0), (wide, 75.0)]
    decks = [devices.sweep_deck(device, temp, OFF_BIAS) for device, temp in cases]
    plots = Runner(tmp_path_factory.mktemp("build"), jobs=4, quiet=True).read(decks)

    found = {}
    for (device, temp), made in zip(cases, decks):
        curve = devices.read_sweep(plots[made.digest][0], device, temp, OFF_BIAS)[0]
        found[(device.w, temp)] = float(np.interp(OFF_GATE, curve.vgs, curve.current))
    return found


def test_off_current_rises_with_temperature(off_currents):
    cold, room, hot = (off_currents[(0.42, t)] for t in (-15.0, 25.0, 75.0))
    assert cold < room < hot, f"off current {cold:.3e}, {room:.3e}, {hot:.3e} A at -15, 25, 75 C"
    assert hot > 100 * cold, f"off current only {hot / cold:.1f} times higher at 75 C than at -15 C"


def test_off_current_rises_with_width(off_currents):
    narrow, wide = off_currents[(0.42, 75.0)], off_currents[(4.2, 75.0)]
    assert wide > 5 * narrow, f"W 4.2 um carries {wide:.3e} A, W 0.42 um {narrow:.3e} A at 75 C"


# abstol

def test_sweep_agrees_with_operating_points(tmp_path):
    # pmos sense: own-sense VGS is -v(g), and the drain sits 0.05 V below the grounded source
    gates = (0.05, 0.15, 0.30)
    points = "".join(f"alter vg dc={-gate:g}\nop\nwrite out.raw\n" for gate in gates)
    text = (f"* junctions abstol pfet_01v8_hvt\n.lib {kit.model_lib()} tt\n.temp 5\n"
            f".option gmin=1e-18 abstol=1e-22\n\nvg g 0 0\nvd d 0 -0.05\n"
            f"x1 d g 0 0 sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 {deck.junctions(1.0)}\n\n"
            f".control\nset filetype=binary\nset appendwrite\nsave v(g) i(vd)\n"
            f"dc vg 0.8 -0.8 -0.005\nwrite out.raw\n{points}.endc\n.end\n")
    deck.check_junctions(text, "abstol")
    made = deck.Deck("junctions abstol", text, 5.0, ("v(g)", "i(vd)"), "junctions")
    sweep, *operating = Runner(tmp_path / "build", jobs=1, quiet=True).read([made])[made.digest]
    assert len(operating) == len(gates)

    vgs, current = -sweep["v(g)"].real, sweep["i(vd)"].real
    order = np.argsort(vgs)
    found = [float(plot["i(vd)"].real[0]) for plot in operating]
    assert sum(value < 1e-12 for value in found) >= 2, f"operating currents {found} A"
    least = min(found)
    for gate, plot, value in zip(gates, operating, found):
        assert -plot["v(g)"].real[0] == pytest.approx(gate, rel=0, abs=1e-12)
        swept = float(np.interp(gate, vgs[order], current[order]))
        assert swept == pytest.approx(value, rel=1e-3, abs=0), \
            f"VGS {gate:g} V: sweep {swept:.6e} A, operating point {value:.6e} A (least {least:.3e} A)"
