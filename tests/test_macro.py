import tomllib

import numpy as np
import pytest

from ridgebias import generator as g, kit, macro

VDD = np.round(np.arange(0.30, 0.8001, 0.01), 2)
COUNTS = {"sky130_fd_sc_hd__inv_8": 4, "sky130_fd_sc_hd__nand2_1": 25}


def loaded(temp=25.0, vbsp=0.389, vbsn=0.393, macro_a=5e-9, nwell=2e-9, pwell=3e-9, total=29e-9, metered=True):
    """A loaded sweep whose outputs and currents are flat over the supply, apart from V_BSP's share."""
    flat = np.ones(VDD.shape)
    meters = (macro_a * flat, nwell * flat, pwell * flat) if metered else ()
    return g.Curves(temp, VDD.copy(), 0.3 * flat, 0.03 * flat, VDD - vbsp * VDD / 0.40, 0.1 * flat, 0.37 * flat,
                    vbsn * flat, total * flat, *meters)


def point(**changes):
    values = dict(name="tt_025C_0v40", vdd=0.40, temp=25.0, vbsp=0.011, vbsn=0.393, pbb=True, nbb=True,
                  supply=5e-9, nwell=2e-9, pwell=3e-9, load_supply=24e-9)
    values.update(changes)
    return macro.Point(**values)


# operating points from the loaded sweep

def test_point_takes_the_outputs_and_the_metered_currents_apart_from_the_load():
    found = macro.point_of(loaded(), 0.40)
    assert found.name == "tt_025C_0v40" and found.pbb and found.nbb
    # VBSP is the PMOS well itself, VDD less V_BSP; VBSN is V_BSN
    assert (found.vbsp, found.vbsn) == (pytest.approx(0.011, abs=1e-12), pytest.approx(0.393, abs=1e-12))
    assert found.supply == pytest.approx(5e-9, rel=1e-12)
    assert (found.nwell, found.pwell) == (pytest.approx(2e-9, rel=1e-12), pytest.approx(3e-9, rel=1e-12))
    assert found.load_supply == pytest.approx(24e-9, rel=1e-9)
    assert found.leakage == pytest.approx(2e-9, rel=1e-12)


def test_a_withdrawn_bias_reads_its_rail_and_is_named():
    found = macro.point_of(loaded(temp=75.0, vbsp=0.0), 0.40)
    assert found.name == "tt_075C_0v40" and not found.pbb and found.nbb
    assert found.vbsp == pytest.approx(0.40, abs=1e-12)
    assert found.withdrawn == ["VBSP at VPWR (0.400 V)"]
    assert macro.point_of(loaded(temp=-15.0, vbsn=0.0), 0.30).withdrawn == ["VBSN at VGND (0.000 V)"]


def test_a_sweep_without_meters_or_drawing_no_current_fails():
    with pytest.raises(macro.MacroError, match="no metered macro currents"):
        macro.point_of(loaded(metered=False), 0.40)
    with pytest.raises(macro.MacroError, match="draws 0 A"):
        macro.point_of(loaded(macro_a=0.0), 0.40)


def test_points_of_the_grid_in_order_and_a_point_outside_it_or_its_sweeps_fails():
    curves = {("loaded", t): loaded(temp=t) for t in (-15.0, 25.0, 75.0)}
    found = macro.points(curves)
    assert [p.name for p in found][:2] == ["tt_n15C_0v30", "tt_n15C_0v40"] and len(found) == 15
    assert found[-1].name == "tt_075C_0v80" and found[-1].vdd == 0.80
    assert [p.name for p in macro.points(curves, ["tt_025C_0v40"])] == ["tt_025C_0v40"]
    with pytest.raises(macro.MacroError, match="tt_025C_0v45 is not an operating point"):
        macro.points(curves, ["tt_025C_0v45"])
    del curves[("loaded", 75.0)]
    with pytest.raises(macro.MacroError, match="no loaded sweep at 75 C"):
        macro.points(curves)


# area

def test_drawn_area_against_hand_calculation():
    text = ("xa n1 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.26 as=0.26 pd=2.52 ps=2.52 m=2\n"
            "xb out n3 vss vss sky130_fd_pr__nfet_01v8 w=0.42\n+ l=4 ad=0.1092 as=0.1092 pd=1.36 ps=1.36\n"
            "vdd vdd 0 0.4\n")
    assert macro.drawn_area(text) == pytest.approx(1 * 0.67 * 2 + 0.42 * 4.52, rel=1e-12)
    with pytest.raises(macro.MacroError, match="numeric w, l or m: xb"):
        macro.drawn_area(text.replace("l=4", "l=long"))
    with pytest.raises(macro.MacroError, match="no transistor"):
        macro.drawn_area("vdd vdd 0 0.4\n")


def test_drawn_area_of_the_macro_against_its_sizes():
    s = g.SIZES
    ext = 2 * 0.26
    common = (s.b1_w * (s.b1_l + ext) + s.inv_n_w * (s.inv_n_l + ext) + s.inv_p_w * (s.inv_p_l + ext) * s.mul_trip)
    pbb = (s.a1_w * (s.a1_l + ext) * s.pbb_mul_a + 1.0 * (0.15 + ext) + s.pbb_b2_w * (s.pbb_b2_l + ext) * s.mul_n
           + s.inv_n_w * (s.inv_n_l + ext) * s.pbb_mul_out + s.inv_p_w * (s.inv_p_l + ext) * s.mul_trip * s.pbb_mul_out)
    nbb = (s.a1_w * (s.a1_l + ext) * s.nbb_mul_a + 0.65 * (0.15 + ext) + s.nbb_b2_w * (s.nbb_b2_l + ext) * s.mul_p
           + s.inv_n_w * (s.inv_n_l + ext) * s.nbb_mul_out + s.inv_p_w * (s.inv_p_l + ext) * s.mul_trip * s.nbb_mul_out)
    # the NBB's buffer 1 is a nand: one NMOS in series and a PMOS of gate_copies beside it, gated by the PBB
    gate = s.inv_n_w * (s.inv_n_l + ext) + s.inv_p_w * (s.inv_p_l + ext) * s.mul_trip * s.gate_ratio
    assert macro.drawn_area(g.subckts()) == pytest.approx(pbb + nbb + 2 * common + gate, rel=1e-12)


# the written library

@pytest.fixture
def header():
    return kit.header()


def written(tmp_path, header, found=None, **changes):
    found = found or point(**changes)
    paths = macro.write([found], tmp_path, header, "ridge-bias test", g.SIZES, COUNTS)
    return paths[found.name]


def test_library_holds_the_point_as_written(tmp_path, header):
    path = written(tmp_path, header)
    assert path.name == "ridge_fbb_gen__tt_025C_0v40.lib"
    text = path.read_text()
    found = macro.read_library(path)
    assert found["voltages"] == {"VPWR": 0.4, "VGND": 0.0, "VBSP": 0.011, "VBSN": 0.393}
    # 5 nA from VPWR at 0.40 V is 2 nW
    assert found["leakage"] == pytest.approx(2e-9, rel=1e-6)
    assert found["area"] == pytest.approx(macro.drawn_area(g.subckts()), rel=1e-6)
    assert 'leakage_power_unit : "1nW";' in text and "cell_leakage_power : 2;" in text
    assert 'operating_conditions ("tt_025C_0v40")' in text and "nom_voltage : 0.4;" in text
    assert "temperature : 25;" in text
    notes = " ".join(text.split())
    assert "its area is the sum of the drawn areas of its transistors" in notes
    assert "Both generators apply their bias here." in notes
    assert "current into VPWR at rest with that load (5 nA) times VDD. It includes the 3 nA that VBSN" in notes


def test_library_states_which_bias_is_withdrawn(tmp_path, header):
    text = " ".join(written(tmp_path, header, pbb=False, vbsp=0.40).read_text().split())
    assert "The macro withdraws one bias here: VBSP at VPWR (0.400 V)." in text
    text = " ".join(written(tmp_path, header, pbb=False, nbb=False, vbsp=0.40, vbsn=0.0).read_text().split())
    assert "withdraws both biases here: VBSP at VPWR (0.400 V) and VBSN at VGND (0.000 V)." in text


@pytest.mark.parametrize("change, message", [
    (('voltage_map ("VBSN", 0.393);\n', ""), "no voltage_map for VBSN"),
    (('voltage_map ("VBSN", 0.393);', 'voltage_map ("VBSN", low);'), "voltage_map VBSN is not a number"),
    (("pg_type : nwell;", "pg_type : pwell;"), "pg_pin VBSP is not nwell, output"),
    (("pg_type : pwell;\n            direction : output;", "pg_type : pwell;"), "pg_pin VBSN is not pwell, output"),
    (("dont_touch : true;", "dont_touch : false;"), "not dont_touch"),
    (("cell_leakage_power : 2;", "cell_leakage_power : 4;"), "differ"),
    (('related_pg_pin : "VPWR";', 'related_pg_pin : "VBSN";'), "one leakage_power group on VPWR"),
    (('leakage_power_unit : "1nW";', 'leakage_power_unit : "1nV";'), "not in W"),
    (("    }\n}\n", "    }\n"), "library group is not closed"),
])
def test_garbled_library_fails(tmp_path, header, change, message):
    path = written(tmp_path, header)
    text = path.read_text()
    assert change[0] in text
    path.write_text(text.replace(change[0], change[1], 1))
    with pytest.raises(macro.MacroError, match=message):
        macro.read_library(path)


def test_missing_library_fails(tmp_path):
    with pytest.raises(macro.MacroError, match="no macro library"):
        macro.read_library(tmp_path / "nofile.lib")


# the second simulation

def library(vbsp=0.011, vbsn=0.393, leakage=2e-9):
    return {"voltages": {"VPWR": 0.4, "VGND": 0.0, "VBSP": vbsp, "VBSN": vbsn}, "leakage": leakage}


def simulated(vbsp=0.011, vbsn=0.393, supply=5e-9):
    return {"VPWR": 0.4, "VGND": 0.0, "VBSP": vbsp, "VBSN": vbsn, "supply": supply, "nwell": 1e-9, "pwell": 2e-9}


@pytest.mark.parametrize("name", ["VBSP", "VBSN"])
@pytest.mark.parametrize("sign", [1, -1])
def test_voltage_map_just_either_side_of_its_limit(name, sign):
    near = {name.lower(): 0.2 + sign * 0.00099}
    assert macro.compare(library(**{name.lower(): 0.2}), simulated(**near))[name] == pytest.approx(-sign * 0.00099)
    with pytest.raises(macro.MacroError, match=f"voltage_map {name}"):
        macro.compare(library(**{name.lower(): 0.2}), simulated(**{name.lower(): 0.2 + sign * 0.00101}))


@pytest.mark.parametrize("share, fails", [(1.0199, False), (1.0201, True), (0.9801, False), (0.9799, True)])
def test_leakage_just_either_side_of_its_limit(share, fails):
    if fails:
        with pytest.raises(macro.MacroError, match="cell_leakage_power"):
            macro.compare(library(leakage=2e-9 * share), simulated())
    else:
        assert macro.compare(library(leakage=2e-9 * share), simulated())["leakage"] == pytest.approx(share - 1)


def test_a_factor_of_two_or_swapped_outputs_fail():
    with pytest.raises(macro.MacroError, match="cell_leakage_power"):
        macro.compare(library(leakage=4e-9), simulated())
    with pytest.raises(macro.MacroError, match="voltage_map VBSP"):
        macro.compare(library(vbsp=0.393, vbsn=0.011), simulated())


def test_a_second_simulation_drawing_nothing_fails():
    with pytest.raises(macro.MacroError, match="draws 0 A"):
        macro.compare(library(), simulated(supply=0.0))


class Plot(dict):
    def __getitem__(self, name):
        return dict.__getitem__(self, name)


def test_second_simulation_reads_its_meters_with_their_senses():
    plot = Plot({"v(vdd)": np.array([0.4]), "v(vbsp_node)": np.array([0.011]), "v(vbsn_node)": np.array([0.393]),
                 "i(vpwr_meter)": np.array([5e-9]), "i(vbsp_meter)": np.array([-2e-9]),
                 "i(vbsn_meter)": np.array([3e-9])})
    found = macro.simulated(plot)
    assert (found["VBSP"], found["VBSN"], found["supply"]) == (0.011, 0.393, 5e-9)
    assert (found["nwell"], found["pwell"]) == (2e-9, 3e-9)
    plot["v(vbsn_node)"] = np.array([0.3, 0.4])
    with pytest.raises(macro.MacroError, match="single finite v\\(vbsn_node\\)"):
        macro.simulated(plot)
    del plot["v(vbsn_node)"]
    with pytest.raises(macro.MacroError, match="lacks v\\(vbsn_node\\)"):
        macro.simulated(plot)


def test_second_simulation_deck_meters_the_macro_netlist_with_its_load(tmp_path):
    netlist, load = tmp_path / "ridge_fbb_gen.sp", tmp_path / "ridge_fbb_load.sp"
    netlist.write_text(g.macro_netlist())
    load.write_text(".subckt ridge_fbb_load vdd vpb_load vnb_load\n.ends ridge_fbb_load\n")
    made = macro.check_deck(point(temp=-15.0, vdd=0.3, name="tt_n15C_0v30"), netlist, load)
    assert made.temp == -15.0 and made.study == "macro"
    assert f".include {netlist}" in made.text and f".include {load}" in made.text
    assert "vdd vdd 0 0.3" in made.text and "xdut macro_vpwr 0 macro_vbsp macro_vbsn ridge_fbb_gen" in made.text
    assert "xload vdd vbsp_node vbsn_node ridge_fbb_load" in made.text
    assert "\nop\n" in made.text and "gmin=1e-18" in made.text


# report and signoff configuration

def test_report_section_gives_the_currents_apart():
    text = macro.report_section([point(), point(name="tt_075C_0v40", temp=75.0, pbb=False, vbsp=0.4)],
                                {"point": "tt_025C_0v40", "simulated": simulated(),
                                 "differences": {"VBSP": 0.0002, "VBSN": -0.0001, "leakage": 0.003}})
    assert "| tt_025C_0v40 | 0.011 | 0.393 | none | 5 | 2 | 3 | 2 | 24 |" in text
    assert "| tt_075C_0v40 | 0.400 | 0.393 | VBSP at VPWR (0.400 V) |" in text
    assert "differs by +0.20 mV, -0.10 mV and +0.300% of leakage" in text


def test_configuration_names_every_library_and_holds_the_bench_to_each_voltage_map():
    found = [point(), point(name="tt_n15C_0v30", temp=-15.0, vdd=0.3, vbsp=0.0, vbsn=0.298)]
    text = macro.configuration(found, "ridge-bias test")
    assert text.startswith("# generated by `ridge-bias test` (ridgebias/macro.py)")
    config = tomllib.loads(text)
    assert [c["lib"] for c in config["corner"]] == [["build/lib/ridge_fbb_gen__tt_025C_0v40.lib"],
                                                     ["build/lib/ridge_fbb_gen__tt_n15C_0v30.lib"]]
    assert config["corner"][1]["temp"] == -15 and config["corner"][1]["vdd"] == 0.3
    rows = {row["name"]: row for row in config["spec"]}
    assert (rows["vbsp_map_tt_025C_0v40"]["min"], rows["vbsp_map_tt_025C_0v40"]["max"]) == (0.001, 0.021)
    assert rows["vbsp_map_tt_025C_0v40"]["figure"] == "generator_loaded.vpb"
    assert (rows["vbsn_map_tt_n15C_0v30"]["min"], rows["vbsn_map_tt_n15C_0v30"]["max"]) == (0.288, 0.308)
    assert rows["vbsn_map_tt_n15C_0v30"]["corners"] == ["tt_n15C_0v30"]
    assert config["spice"]["options"] == "gmin=1e-18"
