import os
import re

import numpy as np
import pytest

from fake_cells import Plot
from ridgebias import cells, corners, deck, extract, generator, kit, logic
from ridgebias.run import Runner
from ridgebias import wells
from ridgebias.wells import read_wells, wells_deck

ZBB = corners.parse("tt_025C_0v40_zbb")
INPUTS = ["A", "B"]
OUTPUTS = ["Y"]
# amps per unit of a vector's scale at forward biases of 0 to 0.4 V in steps of 0.1 V
SHAPE = np.array([0.0, 1.0, 3.0, 7.0, 15.0]) * 1e-9
AGREEMENT = 0.02
CELLS = ["inv_8", "nand2_1"]


def synthetic(pb_scales, nb_scales):
    bias = np.linspace(0.0, ZBB.vdd, len(SHAPE))
    plots = []
    for pb_scale, nb_scale in zip(pb_scales, nb_scales):
        plots.append(Plot({"v-sweep": ZBB.vdd - bias, "i(vpb_dut)": pb_scale * SHAPE,
                           "i(vnb_dut)": np.zeros_like(bias), "y": np.full_like(bias, ZBB.vdd)}))
        plots.append(Plot({"v-sweep": bias, "i(vpb_dut)": np.zeros_like(bias), "i(vnb_dut)": -nb_scale * SHAPE,
                           "y": np.full_like(bias, ZBB.vdd)}))
    return plots


# deck text

def test_deck_of_nand2():
    made, inputs, outputs = wells_deck("sky130_fd_sc_hd__nand2_1", ZBB)
    lines = made.text.splitlines()
    assert lines[0] == "* ridge-bias well current sky130_fd_sc_hd__nand2_1 tt_025C_0v40_zbb"
    assert (inputs, outputs) == (["A", "B"], ["Y"])
    assert ".option gmin=1e-15 abstol=1e-21 itl1=500 itl2=200 itl6=200" in lines
    assert [line for line in lines if line.startswith("x")] == \
        ["xdut a b gnd_dut nb_dut pb_dut pwr_dut y sky130_fd_sc_hd__nand2_1"]

    includes = [deck.INCLUDE.match(line) for line in lines if deck.INCLUDE.match(line)]
    assert len(includes) == 2
    assert all(os.path.isabs(match.group(2)) for match in includes)

    control = lines[lines.index(".control"):]
    expected = []
    for vector in logic.vectors(inputs):
        expected += [f"alter v_a dc = {0.4 * vector['A']:g}", f"alter v_b dc = {0.4 * vector['B']:g}",
                     "dc vpb_dut 0.4 0 -0.01", "write out.raw", "dc vnb_dut 0 0.4 0.01", "write out.raw"]
    assert control[control.index("alter v_a dc = 0"):control.index(".endc")] == expected
    assert made.study == "wells"


# reading sweeps

@pytest.mark.parametrize("flip", [False, True])
def test_mean_and_worst_of_unequal_vectors(flip):
    scales = [1.0, 2.0, 4.0, 9.0]
    pb_scales = scales[::-1] if flip else scales
    nb_scales = scales if flip else scales[::-1]
    found = read_wells("nand2_1", ZBB, synthetic(pb_scales, nb_scales), INPUTS, OUTPUTS)
    vectors = [(0, 0), (0, 1), (1, 0), (1, 1)]

    assert found.mean_pb(0.1) == pytest.approx(4.0e-9, rel=1e-9, abs=0)
    assert found.mean_nb(0.1) == pytest.approx(4.0e-9, rel=1e-9, abs=0)
    assert found.worst_pb(0.3) == (pytest.approx(63e-9, rel=1e-9, abs=0), dict(zip(INPUTS, vectors[0 if flip else 3])))
    assert found.worst_nb(0.3) == (pytest.approx(63e-9, rel=1e-9, abs=0), dict(zip(INPUTS, vectors[3 if flip else 0])))


@pytest.mark.parametrize("bias, expected", [(0.25, 5e-9), (0.35, 11e-9), (0.4, 15e-9), (0.0, 0.0)])
def test_interpolation_on_the_swept_grid(bias, expected):
    found = read_wells("nand2_1", ZBB, synthetic([1.0, 1.0, 3.0, 3.0], [2.0] * 4), INPUTS, OUTPUTS)
    assert found.mean_pb(bias) == pytest.approx(2 * expected, rel=1e-9, abs=0)
    assert found.mean_nb(bias) == pytest.approx(2 * expected, rel=1e-9, abs=0)
    assert found.worst_pb(bias)[0] == pytest.approx(3 * expected, rel=1e-9, abs=0)


@pytest.mark.parametrize("bias", [0.41, -0.01])
@pytest.mark.parametrize("well", ["pb", "nb"])
def test_bias_past_the_sweep_fails(bias, well):
    found = read_wells("nand2_1", ZBB, synthetic([1.0] * 4, [1.0] * 4), INPUTS, OUTPUTS)
    with pytest.raises(cells.CellError, match="forward bias"):
        getattr(found, f"mean_{well}")(bias)
    with pytest.raises(cells.CellError, match="forward bias"):
        getattr(found, f"worst_{well}")(bias)


@pytest.mark.parametrize("count", [7, 9, 4])
def test_wrong_sweep_count_fails(count):
    plots = synthetic([1.0] * 8, [1.0] * 8)[:count]
    with pytest.raises(cells.CellError, match="sweeps for 4 vectors"):
        read_wells("nand2_1", ZBB, plots, INPUTS, OUTPUTS)


@pytest.mark.parametrize("name", ["v-sweep", "i(vpb_dut)", "i(vnb_dut)", "y"])
def test_missing_vector_fails(name):
    plots = synthetic([1.0] * 4, [1.0] * 4)
    del plots[5][name]
    with pytest.raises(cells.CellError, match=re.escape(f"sweep 5 lacks {name}")):
        read_wells("nand2_1", ZBB, plots, INPUTS, OUTPUTS)


# swept currents against the operating points of the DC states deck

@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    runner = Runner(tmp_path_factory.mktemp("build"), jobs=2, quiet=True)
    nwell = corners.parse("tt_025C_0v40_fbb", vpb=0.2, vnb=0.0)
    pwell = corners.parse("tt_025C_0v40_fbb", vpb=0.4, vnb=0.2)
    decks = {cell: (wells_deck(cell, ZBB), cells.states_deck(cell, nwell), cells.states_deck(cell, pwell))
             for cell in CELLS}
    plots = runner.read([made[0] for found in decks.values() for made in found])
    results = {}
    for cell, (swept, at_nwell, at_pwell) in decks.items():
        results[cell] = (read_wells(cell, ZBB, plots[swept[0].digest], *swept[1:]),
                         cells.read_states(cell, nwell, plots[at_nwell[0].digest], *at_nwell[1:]),
                         cells.read_states(cell, pwell, plots[at_pwell[0].digest], *at_pwell[1:]))
    return results


@pytest.mark.parametrize("cell", CELLS)
def test_sweeps_land_on_the_compared_bias(measured, cell):
    swept = measured[cell][0]
    for sweeps, volts in ((swept.pb, ZBB.vdd - 0.2), (swept.nb, 0.2)):
        for sweep in sweeps.values():
            assert np.min(np.abs(sweep.volts - volts)) < 1e-12


@pytest.mark.parametrize("cell", CELLS)
def test_swept_current_matches_the_operating_point(measured, cell):
    swept, nwell, pwell = measured[cell]
    assert set(swept.pb) == set(swept.nb) == set(nwell.well) == set(pwell.well)

    # read_states keeps the sources' own currents, which have the opposite sign
    for vector, current in swept.pb_at(0.2).items():
        assert -nwell.well[vector][0] > 0
        assert current == pytest.approx(-nwell.well[vector][0], rel=AGREEMENT, abs=0)
    for vector, current in swept.nb_at(0.2).items():
        assert -pwell.well[vector][1] > 0
        assert current == pytest.approx(-pwell.well[vector][1], rel=AGREEMENT, abs=0)


@pytest.mark.parametrize("cell", CELLS)
def test_current_grows_with_forward_bias(measured, cell):
    swept = measured[cell][0]
    biases = [0.1, 0.2, 0.3, 0.4]
    for currents in ([swept.pb_at(b) for b in biases], [swept.nb_at(b) for b in biases]):
        for vector in swept.pb:
            rising = [c[vector] for c in currents]
            assert rising[0] > 0
            assert all(b > a for a, b in zip(rising, rising[1:]))

    # lowering VPB means walking the VPB sweep from its start
    for sweep in swept.pb.values():
        assert np.all(np.diff(sweep.volts) < 0)
        assert sweep.amps[-1] > sweep.amps[len(sweep.amps) // 2] > 0


# extracted junctions against temperature

WELL_TEMPS = (-15.0, 25.0, 75.0)
FORWARD_V = 0.3


def forward_deck(library, names, temp, vdd=0.4):
    lines = [f"* well current of every library cell at {FORWARD_V:g} v of forward bias {temp:g}C",
             f".lib {kit.model_lib()} tt", f".include {library}", f".temp {temp:g}",
             f".option gmin=1e-15 abstol=1e-21", f"vpwr vpwr 0 {vdd:g}", "vgnd vgnd 0 0"]
    saves = []
    for index, name in enumerate(names):
        nodes = {"VPWR": "vpwr", "VGND": "vgnd", "VPB": f"pb{index}", "VNB": f"nb{index}"}
        pins = [nodes.get(pin, "vgnd" if pin in kit.signal_pins(name) and pin not in kit.output_pins(name)
                          else f"out{index}_{pin.lower()}") for pin in kit.subckt_pins(name)]
        lines += [f"vpb{index} pb{index} 0 {vdd - FORWARD_V:g}", f"vnb{index} nb{index} 0 {FORWARD_V:g}",
                  f"x{index} " + " ".join(pins) + f" {kit.full_name(name)}"]
        saves += [f"i(vpb{index})", f"i(vnb{index})"]
    lines += [".control", "set filetype=binary", "save " + " ".join(saves), "op", "write out.raw", ".endc", ".end"]
    return deck.Deck(f"well current {temp:g}C", "\n".join(lines) + "\n", temp, tuple(saves), "wells")


def test_each_extracted_cell_draws_more_well_current_when_hotter(tmp_path):
    names = generator.LIBRARY_CELLS
    library = extract.run(names, tmp_path / "extract")
    made = [forward_deck(library, names, temp) for temp in WELL_TEMPS]
    plots = Runner(tmp_path / "build", jobs=3, quiet=True).read(made)
    for index, name in enumerate(names):
        for well in ("vpb", "vnb"):
            found = [abs(float(plots[m.digest][0][f"i({well}{index})"].real[0])) for m in made]
            assert found[0] < found[1] < found[2], f"{name} {well} at {FORWARD_V:g} V: {found} A at {WELL_TEMPS} C"


# the junction between the wells, in closed form against ngspice

DIODE = "d.xd.dsky130_fd_pr__model__parasitic__diode_pw2dn"


@pytest.mark.parametrize("temp", [25.0, 30.0])
def test_well_junction_in_closed_form_against_ngspice(tmp_path, temp):
    # area in um2 and perimeter in um, as ngspice reads them whatever the option scale
    area, perimeter, volts = 146.0, 112.0, 0.4
    text = "\n".join([
        "* well junction in closed form", f".lib {kit.model_lib()} tt", f".temp {temp:g}", ".option gmin=1e-18 abstol=1e-21",
        f"vd a 0 {volts:g}", f"xd a 0 {wells.WELL_DIODE} area={area:g} perim={perimeter:g}",
        f"vload b 0 {volts:g}", f"dload b 0 ridge_pw2dn area={area:g} pj={perimeter:g}",
        generator.well_junction({"sky130_fd_sc_hd__inv_8": 1}).splitlines()[1],
        ".control", "set filetype=binary", f"save @{DIODE}[id] i(vd) i(vload)", "op", "write out.raw", ".endc",
        ".end", ""])
    made = deck.Deck(f"well junction {temp:g}C", text, temp, (f"i(@{DIODE}[id])", "i(vload)"), "wells")
    plot = Runner(tmp_path / "build", jobs=1, quiet=True).read([made])[made.digest][0]
    simulated = float(plot[f"i(@{DIODE}[id])"].real[0])

    # the model that the generator's load draws, without the card's series resistance, reads at its source what
    # the kit's device carries inside
    assert -float(plot["i(vload)"].real[0]) == pytest.approx(simulated, rel=1e-3, abs=0)

    card = wells.diode_card()
    # 1.4693e-17 A/um2 * 146 um2 + 7.41e-18 A/um * 112 um at tref, 30 C
    assert card["js"] * area + card["jsw"] * perimeter == pytest.approx(2.9751e-15, rel=1e-4, abs=0)
    assert wells.junction_current(card, volts, temp, area, perimeter) == pytest.approx(simulated, rel=0.01, abs=0)


def test_diode_card_that_lacks_a_parameter_fails(tmp_path):
    cards = tmp_path / "cards.spice"
    cards.write_text(f".subckt {wells.WELL_DIODE} a c\n.model diodeint d\n+ js = 1e-17\n+ n = 1.07\n.ends\n")
    with pytest.raises(cells.CellError, match="jsw"):
        wells.diode_card(path=cards)
