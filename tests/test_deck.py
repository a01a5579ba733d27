import time
from pathlib import Path

import pytest

from ridgebias import deck

DIVIDER = "* divider\nr1 a 0 1k\nv1 a 0 1\n.end\n"


# render

def test_render_fills_placeholders():
    assert deck.render("* t {cell}\nv1 a 0 {vdd}\n", cell="inv_1", vdd=0.4) == "* t inv_1\nv1 a 0 0.4\n"


def test_render_raises_on_placeholder_without_value():
    with pytest.raises(deck.DeckError, match="without a value: load, vdd$"):
        deck.render("* t {cell}\nv1 a 0 {vdd}\nc1 a 0 {load}\n", cell="inv_1")


def test_render_leaves_spice_expressions():
    assert deck.render("r1 a 0 {2*r}\n", r=1) == "r1 a 0 {2*r}\n"


def test_make_checks_title_and_generator_gmin(tmp_path, monkeypatch):
    monkeypatch.setattr(deck, "DECKS", tmp_path)
    (tmp_path / "good.sp").write_text("* case {cell}\n.option gmin={gmin}\n.temp {temp}\n.end\n")
    (tmp_path / "untitled.sp").write_text("r1 a 0 1k\n.temp {temp}\n.end\n")

    made = deck.make("good", "good.sp", 25, vectors=["v(a)"], generator=True, cell="x", gmin="1e-18")
    assert made.text == "* case x\n.option gmin=1e-18\n.temp 25\n.end\n"
    assert made.temp == 25.0 and made.vectors == ("v(a)",)
    with pytest.raises(deck.DeckError, match="gmin=1e-12"):
        deck.make("loose", "good.sp", 25, generator=True, cell="x", gmin="1e-12")
    with pytest.raises(deck.DeckError, match="title line"):
        deck.make("untitled", "untitled.sp", 25)
    with pytest.raises(deck.DeckError, match="no deck template nodeck.sp"):
        deck.make("none", "nodeck.sp", 25)


def test_transients_counts_tran_lines():
    text = "* t\n.tran 1n 10n\n.control\ntran 1n 10n\n  tran 1n 20n\nlet trans = 1\n.endc\n"
    assert deck.Deck("t", text, 25).transients == 3


def test_transients_counts_one_branch_of_an_if():
    text = "* t\n.control\nif $applied\ntran 1n 10n\nelse\n\ntran 1n 20n\nend\ntran 1n 5n\n.endc\n"
    assert deck.Deck("t", text, 25).transients == 2


# digest

def test_digest_is_stable_and_follows_the_text():
    first = deck.digest(DIVIDER)

    assert deck.digest(DIVIDER) == first
    assert deck.Deck("a", DIVIDER, 25).digest == first
    assert deck.digest(DIVIDER.replace("1k", "2k")) != first
    assert deck.digest(DIVIDER + "\n") != first


def test_digest_follows_the_ngspice_version(monkeypatch):
    first = deck.digest(DIVIDER)
    monkeypatch.setattr(deck, "ngspice_version", lambda: "ngspice-0")
    assert deck.digest(DIVIDER) != first


def test_digest_follows_included_content(tmp_path):
    included = tmp_path / "part.spice"
    included.write_text("r2 a b 1k\n")
    text = f"* t\n.include {included}\n{DIVIDER}"

    first = deck.digest(text)
    assert deck.digest(text) == first

    included.write_text("r2 a b 2k\n")
    second = deck.digest(text)
    assert second != first
    assert deck.digest(text) == second

    included.write_text("r2 a b 1k\n")
    assert deck.digest(text) == first


def test_digest_follows_nested_include_through_settled_cache(tmp_path, monkeypatch):
    monkeypatch.setattr(deck, "RACY_NS", 0)
    inner = tmp_path / "inner.spice"
    outer = tmp_path / "outer.spice"
    inner.write_text("r3 b 0 1k\n")
    outer.write_text(".include inner.spice\n")
    text = f"* t\n.include {outer}\n{DIVIDER}"

    first = deck.digest(text)
    time.sleep(0.05)
    inner.write_text("r3 b 0 5k\n")
    assert deck.digest(text) != first


def test_digest_follows_a_relative_include(tmp_path, monkeypatch):
    (tmp_path / "part.spice").write_text("r2 a b 1k\n")
    monkeypatch.chdir(tmp_path)
    text = f"* t\n.include part.spice\n{DIVIDER}"

    first = deck.digest(text)
    (tmp_path / "part.spice").write_text("r2 a b 3k\n")
    assert deck.digest(text) != first


def test_digest_raises_on_missing_include(tmp_path):
    with pytest.raises(deck.DeckError, match="nofile.spice does not exist"):
        deck.digest(f"* t\n.include {tmp_path / 'nofile.spice'}\n.end\n")


# included files

@pytest.fixture
def library(tmp_path):
    (tmp_path / "models").mkdir()
    (tmp_path / "models" / "typical.spice").write_text(".include corner.spice\n")
    (tmp_path / "models" / "corner.spice").write_text(".param skew=0\n")
    (tmp_path / "models" / "fast.spice").write_text(".param skew=1\n")
    (tmp_path / "models" / "common.spice").write_text(".param unit=1\n")
    (tmp_path / "models" / "all.lib").write_text(
        "* models\n"
        ".lib tt\n.include typical.spice\n.lib all.lib base\n.endl tt\n\n"
        ".lib ff\n.include fast.spice\n.lib all.lib base\n.endl ff\n\n"
        ".lib base\n.inc 'common.spice'\n.endl base\n")
    return tmp_path


def named(files):
    return sorted((Path(path).name, section) for path, section in files)


def test_included_files_follow_only_the_chosen_section(library):
    lib = library / "models" / "all.lib"

    typical = deck.included_files([f".lib {lib} tt"], library)
    fast = deck.included_files([f".LIB {lib} ff"], library)

    assert named(typical) == [("all.lib", "base"), ("all.lib", "tt"), ("common.spice", None),
                              ("corner.spice", None), ("typical.spice", None)]
    assert named(fast) == [("all.lib", "base"), ("all.lib", "ff"), ("common.spice", None), ("fast.spice", None)]


def test_included_files_follow_plain_include(library):
    files = deck.included_files(["* t", "r1 a 0 1k", ".include models/typical.spice"], library)
    assert named(files) == [("corner.spice", None), ("typical.spice", None)]


def test_digest_ignores_an_unchosen_section(library):
    text = f"* t\n.lib {library / 'models' / 'all.lib'} tt\n{DIVIDER}"

    first = deck.digest(text)
    (library / "models" / "fast.spice").write_text(".param skew=2\n")
    assert deck.digest(text) == first
    (library / "models" / "corner.spice").write_text(".param skew=3\n")
    assert deck.digest(text) != first


def test_missing_section_raises(library):
    with pytest.raises(deck.DeckError, match="no section ss in all.lib"):
        deck.included_files([f".lib {library / 'models' / 'all.lib'} ss"], library)


# generator gmin

def generator(option):
    return f"* generator\n{option}\nvdd vdd 0 0.4\n.end\n"


@pytest.mark.parametrize("option", ["", ".option gmin=1e-17", ".option gmin=1.01e-18", ".option gmin = 1e-12",
                                    "* .option gmin=1e-18", ".option reltol=1e-4 $ gmin=1e-18",
                                    ".option gmin=1e-18\n.option gmin=1e-12", ".option gmin=1e-12\n.option gmin=1e-18",
                                    ".option gmin=1f"])
def test_generator_gmin_refused(option):
    with pytest.raises(deck.DeckError, match="gmin"):
        deck.check_generator_gmin(generator(option), "pbb")


@pytest.mark.parametrize("option", [".option gmin=1e-18", ".option gmin=0.99e-18", ".option GMIN=1e-19",
                                    ".options reltol=1e-4 gmin=1e-19 itl1=500",
                                    ".control\noption gmin=1e-18\n.endc"])
def test_generator_gmin_accepted(option):
    deck.check_generator_gmin(generator(option), "pbb")


def test_generator_gmin_garbled_raises():
    with pytest.raises(deck.DeckError, match="gmin=1e-18x is not a plain number"):
        deck.check_generator_gmin(generator(".option gmin=1e-18x"), "pbb")


def test_make_refuses_a_relative_include(tmp_path, monkeypatch):
    monkeypatch.setattr(deck, "DECKS", tmp_path)
    (tmp_path / "relative.sp").write_text("* relative include\n.include models.spice\n.end\n")
    with pytest.raises(deck.DeckError, match="not absolute"):
        deck.make("relative", "relative.sp", 25)
