import json

import pytest

from ridgebias import kit_compare as compare

HEADER = "vdd,pbb_vn1,pbb_vn2,vbsp,nbb_vn1,nbb_vn2,vbsn,supply_a\n"


def curves(folder, temps=compare.TEMPS, rows=((0.30, 0.29, 0.28), (0.40, 0.38, 0.37), (0.50, 0.01, 0.02))):
    folder.mkdir(parents=True, exist_ok=True)
    for temp in temps:
        text = HEADER + "".join(f"{v:.3f},0,0,{p},0,0,{n},1e-9\n" for v, p, n in rows)
        (folder / f"curves_loaded_{compare._temp_text(temp)}C.csv").write_text(text)


def figures(path, settling=()):
    transitions = {f"{t:g}": {"loaded": {"vbsp": 0.45, "vbsn": None, "pbb_n2": 0.45, "nbb_n2": 0.44}}
                   for t in compare.TEMPS}
    path.write_text(json.dumps({"transitions": transitions, "settling": list(settling)}))


def run(temp, kind, vdd, times):
    return {"temp": temp, "kind": kind, "from_v": 0.0, "to_v": vdd, "time_s": times}


def test_section_holds_both_kits(tmp_path):
    for name in ("sky130", "sg13g2"):
        curves(tmp_path / name)
        figures(tmp_path / f"{name}.json", [run(25.0, "power-up", 0.3, {"V_BSP": 2.0, "V_BSN": 0.5})])
    kits = [compare.read_kit(name, tmp_path / name, tmp_path / f"{name}.json") for name in ("sky130", "sg13g2")]
    text = compare.section(kits, "a test run")
    assert "| temperature | sky130 V_BSP | sg13g2 V_BSP | sky130 V_BSN | sg13g2 V_BSN |" in text
    assert "| 25 C | 0.450 | 0.450 | - | - |" in text
    assert "| sg13g2 | 0.380 V | 0.370 V | 2 s | 0.5 s | none |" in text
    compare.plot_svg(kits, tmp_path / "both.svg")
    assert (tmp_path / "both.svg").read_text().count("<polyline") == 12


@pytest.mark.parametrize("order", [(2.0, 7.5), (7.5, 2.0)])
def test_latest_settling_in_either_order(tmp_path, order):
    curves(tmp_path / "kit")
    figures(tmp_path / "kit.json", [run(-15.0, "power-up", 0.3, {"V_BSP": order[0], "V_BSN": None}),
                                    run(25.0, "power-up", 0.3, {"V_BSP": order[1], "V_BSN": 1.0})])
    latest, never = compare.settling(compare.read_kit("kit", tmp_path / "kit", tmp_path / "kit.json"))
    assert latest == {"V_BSP": 7.5, "V_BSN": 1.0}
    assert never == ["V_BSN power-up to 0.3 V at -15 C"]


def test_a_step_is_not_a_power_up(tmp_path):
    curves(tmp_path / "kit")
    figures(tmp_path / "kit.json", [run(-15.0, "step down", 0.3, {"V_BSP": 9.0, "V_BSN": 9.0}),
                                    run(25.0, "power-up", 0.3, {"V_BSP": 2.0, "V_BSN": 1.0})])
    latest, _ = compare.settling(compare.read_kit("kit", tmp_path / "kit", tmp_path / "kit.json"))
    assert latest == {"V_BSP": 2.0, "V_BSN": 1.0}
    figures(tmp_path / "kit.json", [run(25.0, "power-up", 0.8, {"V_BSP": 2.0, "V_BSN": 1.0})])
    with pytest.raises(compare.CompareError, match="no power-up to 0.3 V"):
        compare.settling(compare.read_kit("kit", tmp_path / "kit", tmp_path / "kit.json"))


def test_a_kit_without_a_temperature_fails(tmp_path):
    curves(tmp_path / "kit")
    figures(tmp_path / "kit.json", [run(25.0, "power-up", 0.3, {"V_BSP": 2.0, "V_BSN": 1.0})])
    found = compare.read_kit("kit", tmp_path / "kit", tmp_path / "kit.json")
    del found.figures["transitions"]["75"]
    with pytest.raises(compare.CompareError, match="no loaded transitions of kit at 75 C"):
        compare.section([found], "a test run")


@pytest.mark.parametrize("text, message", [
    (HEADER, "holds no rows"),
    (HEADER + "0.300,0,0,x,0,0,0.1,0\n", "no number in column vbsp"),
    (HEADER + "0.300,0,0,nan,0,0,0.1,0\n", "vbsp is nan"),
    (HEADER + "0.400,0,0,0.1,0,0,0.1,0\n0.300,0,0,0.1,0,0,0.1,0\n", "does not rise"),
    ("vdd,vbsp\n0.3,0.1\n", "no number in column vbsn"),
])
def test_garbled_curves_fail(tmp_path, text, message):
    path = tmp_path / "curves.csv"
    path.write_text(text)
    with pytest.raises(compare.CompareError, match=message):
        compare.read_curves(path)


def test_missing_curves_and_figures_fail(tmp_path):
    with pytest.raises(compare.CompareError, match="no curves"):
        compare.read_kit("kit", tmp_path, tmp_path / "kit.json")
    curves(tmp_path / "kit")
    with pytest.raises(compare.CompareError, match="no study figures"):
        compare.read_kit("kit", tmp_path / "kit", tmp_path / "kit.json")
    (tmp_path / "kit.json").write_text("{")
    with pytest.raises(compare.CompareError, match="kit.json"):
        compare.read_kit("kit", tmp_path / "kit", tmp_path / "kit.json")


def test_a_supply_off_the_sweep_fails(tmp_path):
    curves(tmp_path / "kit")
    figures(tmp_path / "kit.json")
    kit = compare.read_kit("kit", tmp_path / "kit", tmp_path / "kit.json")
    assert compare.at(kit.curves[25.0], "vbsp", 0.40) == 0.38
    with pytest.raises(compare.CompareError, match="no point at 0.45 V"):
        compare.at(kit.curves[25.0], "vbsp", 0.45)
