import numpy as np
import pytest

from ridgebias import corners, deck, generator, kit, wells
from ridgebias.run import Runner


def combined_lib():
    return kit.kit_dir() / "libs.tech" / "combined" / "sky130.lib.spice"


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


def test_continuous_models_simulate_exactly_as_the_combined_file(tmp_path):
    assert kit.model_lib() != combined_lib()
    made = [bench(kit.model_lib()), bench(combined_lib())]
    plots = Runner(tmp_path / "build", jobs=2, quiet=True).read(made)
    ours, theirs = plots[made[0].digest], plots[made[1].digest]
    assert len(ours) == len(theirs) == 2
    for mine, kits in zip(ours, theirs):
        assert mine.names == kits.names
        assert mine.data.shape == kits.data.shape
        assert np.array_equal(mine.data, kits.data)

    # the transient reached both rails and the devices drew current
    y = ours[1]["y"].real
    assert y.max() > 0.36 and y.min() < 0.04
    assert abs(float(ours[0]["i(vd)"].real[0])) > 1e-9


def test_the_sections_of_the_studies_are_in_the_continuous_library():
    text = kit.model_lib().read_text()
    for section in {corners.parse("tt_025C_0v40_zbb").section, generator._common()["section"]}:
        assert f"\n.lib {section}\n" in text and f"\n.endl {section}\n" in text
