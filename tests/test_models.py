import shutil

import numpy as np
import pytest

from ridgebias import corners, deck, generator, kit, wells
from ridgebias.run import RunError, Runner


def combined_lib():
    return kit.kit_dir() / "libs.tech" / "combined" / "sky130.lib.spice"


def continuous_lib():
    return kit.kit_dir() / "libs.tech" / "combined" / "continuous" / "sky130.lib.spice"


def bench(model_lib):
    """A cell's transient, and every device type that the generator and the load draw, at one operating point."""
    text = "\n".join([
        "* models continuous against combined",
        f".lib {model_lib} tt",
        f".include {kit.cell_netlist()}",
        ".temp 50",
        ".option gmin=1e-15",
        "vpwr vpwr 0 0.4", "vgnd vgnd 0 0", "vpb vpb 0 0.2", "vnb vnb 0 0.2",
        "vin a 0 pulse(0 0.4 1e-8 2e-7 2e-7 1e-6 4e-6)",
        "xinv a vgnd vnb vpb vpwr y sky130_fd_sc_hd__inv_8",
        "cload y 0 5f",
        "vg g 0 0.3", "vd d 0 0.4",
        *(f"x{index} d g 0 0 sky130_fd_pr__{name} w=1 l=0.5 ad=0.26 as=0.26 pd=2.52 ps=2.52"
          for index, name in enumerate(("nfet_01v8", "nfet_01v8_lvt"))),
        *(f"x{index + 2} 0 g d d sky130_fd_pr__{name} w=1 l=0.5 ad=0.26 as=0.26 pd=2.52 ps=2.52"
          for index, name in enumerate(("pfet_01v8", "pfet_01v8_hvt", "pfet_01v8_lvt"))),
        "vdio p 0 0.3", f"xd p 0 {wells.WELL_DIODE} area=146 perim=227",
        ".control", "set filetype=binary", "save y a i(vpwr) i(vd) i(vdio) i(vpb) i(vnb)",
        "op", "write out.raw", "set appendwrite", "tran 2e-9 2.2e-6", "write out.raw", ".endc", ".end", ""])
    return deck.Deck(f"models {model_lib.parent.name}", text, 50.0, ("y", "a", "i(vpwr)", "i(vd)"), "models")


def test_written_models_simulate_exactly_as_the_kit_files(tmp_path):
    libraries = (kit.model_lib(), continuous_lib(), combined_lib())
    assert len(set(libraries)) == 3
    made = [bench(library) for library in libraries]
    plots = Runner(tmp_path / "build", jobs=3, quiet=True).read(made)
    ours, *theirs = [plots[entry.digest] for entry in made]
    for kits in theirs:
        assert len(ours) == len(kits) == 2
        for mine, other in zip(ours, kits):
            assert mine.names == other.names
            assert mine.data.shape == other.data.shape
            assert np.array_equal(mine.data, other.data)

    # the transient reached both rails and the devices drew current
    y = ours[1]["y"].real
    assert y.max() > 0.36 and y.min() < 0.04
    assert abs(float(ours[0]["i(vd)"].real[0])) > 1e-9


def test_a_fet_outside_the_written_models_fails_its_deck(tmp_path):
    assert "nfet_03v3_nvt" not in kit.MODEL_DEVICES
    text = "\n".join([
        "* fet outside the written models", f".lib {kit.model_lib()} tt", ".temp 27",
        "vd d 0 0.4", "vg g 0 0.3",
        "x1 d g 0 0 sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.26 as=0.26 pd=2.52 ps=2.52",
        ".control", "set filetype=binary", "op", "write out.raw", ".endc", ".end", ""])
    made = deck.Deck("models unknown fet", text, 27.0, ("i(vd)",), "models")
    with pytest.raises(RunError, match="(?i)unknown subckt"):
        Runner(tmp_path / "build", jobs=1, quiet=True).read([made])


def test_the_models_are_written_again_and_only_on_a_change(tmp_path, monkeypatch):
    monkeypatch.setattr(kit, "MODELS_DIR", tmp_path / "models")
    library = kit.model_lib()
    assert library.parent == tmp_path / "models"
    shutil.rmtree(library.parent)

    assert kit.model_lib() == library
    fets = library.parent / "models_fet.spice"
    assert f".include {fets}\n" in library.read_text()
    written = {path: path.stat().st_mtime_ns for path in (library, fets)}
    kit.model_lib()
    assert {path: path.stat().st_mtime_ns for path in written} == written

    # a changed file is put back
    fets.write_text("* stale\n")
    kit.model_lib()
    assert fets.read_text().startswith("* written by ridge-bias from ")


def test_the_filter_keeps_the_named_devices_and_every_line_outside_a_block():
    text = ("* models\n.param shared=1\n"
            ".subckt sky130_fd_pr__nfet_01v8 d g s b\nm0 d g s b n\n.ends sky130_fd_pr__nfet_01v8\n"
            ".subckt sky130_fd_pr__nfet_03v3_nvt d g s b\nm0 d g s b n3\n.ends\n")
    assert kit.filter_models(text, ("nfet_01v8",)) == text.split(".subckt sky130_fd_pr__nfet_03v3_nvt")[0]
    with pytest.raises(kit.KitError, match="pfet_01v8"):
        kit.filter_models(text, ("nfet_01v8", "pfet_01v8"))
    with pytest.raises(kit.KitError, match=".ends without"):
        kit.filter_models(text + ".ends\n", ("nfet_01v8",))


def test_the_sections_of_the_studies_are_in_the_continuous_library():
    text = kit.model_lib().read_text()
    for section in {corners.parse("tt_025C_0v40_zbb").section, generator._common()["section"]}:
        assert f"\n.lib {section}\n" in text and f"\n.endl {section}\n" in text
