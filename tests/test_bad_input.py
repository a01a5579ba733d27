from pathlib import Path
from types import SimpleNamespace

import pytest

from fake_cells import FakeRunner
from ridgebias import cli, corners

CORNER = "tt_025C_0v40_zbb"
LIBRARY = f"ridge_hd__{CORNER}.lib"
OLD = b"library (ridge_hd__tt_025C_0v40_zbb) {\n  /* five cells of the run before */\n}\n"
NEW = "library (ridge_hd__tt_025C_0v40_zbb) {\n" + "  cell (inv_8) { }\n" * 2000 + "}\n"


class Unrun:
    """A runner that fails the test if any deck reaches it."""

    def __init__(self, *args, **kwargs):
        pass

    def read(self, decks, study=None, keep_going=False):
        raise AssertionError(f"{len(decks)} decks reached the runner")

    run = read


class KeptStudy:
    """Keeps every cell it is given, without a deck."""

    seen = []

    def __init__(self, runner, corner, reference, cell_names, header=None):
        self.corner = corner
        self.cells = list(cell_names)
        self.excluded, self.floor, self.ceiling, self.top, self.zeros = [], None, None, None, []
        KeptStudy.seen.append(corner)

    def run(self):
        return {c: SimpleNamespace(cell=c, slews=[1e-10], loads=[1e-15], worst=None) for c in self.cells}


class Writer:
    def __init__(self, corner, header, command):
        pass

    def in_range(self, kept):
        return kept, {}

    def text(self, kept):
        return NEW


class BrokenWriter(Writer):
    def text(self, kept):
        raise RuntimeError("the writer failed halfway through the tables")


def refusal(argv):
    """The message main() exits with; Python prints a string code to stderr and exits with status 1."""
    with pytest.raises(SystemExit) as caught:
        cli.main(argv)
    message = caught.value.code
    assert isinstance(message, str) and message.strip()
    assert "\n" not in message
    return message


@pytest.fixture
def unrun(monkeypatch):
    monkeypatch.setattr(cli, "Runner", Unrun)


@pytest.fixture
def old_library(tmp_path):
    path = tmp_path / "lib" / LIBRARY
    path.parent.mkdir()
    path.write_bytes(OLD)
    return path


@pytest.fixture
def kept(monkeypatch):
    KeptStudy.seen = []
    monkeypatch.setattr(cli.cells, "Study", KeptStudy)
    monkeypatch.setattr(cli.liberty, "Writer", Writer)
    monkeypatch.setattr(cli.coverage, "check_file", lambda path: {})


def cells_argv(tmp_path, corner, *cell_names):
    argv = ["--build", str(tmp_path), "--jobs", "2", "cells", "--plain", "--out", str(tmp_path / "lib"),
            "--corner", corner]
    for cell in cell_names:
        argv += ["--cell", cell]
    return argv


def test_a_corner_of_no_kit_is_refused(tmp_path, unrun):
    message = refusal(cells_argv(tmp_path, "tt_025C_0v40_nokit", "inv_8"))
    assert "tt_025C_0v40_nokit" in message
    assert "not of the form" in message


@pytest.mark.parametrize("argv", [["cells", "--plain", "--corner", CORNER, "--cell", "inv_8"],
                                  ["cells", "--corner", CORNER, "--cell", "inv_8"],
                                  ["extract"]])
def test_an_unset_pdk_root_is_named(tmp_path, monkeypatch, unrun, argv):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    message = refusal(["--build", str(tmp_path)] + argv)
    assert "PDK_ROOT is not set" in message


def test_an_unknown_cell_is_refused_before_any_deck(tmp_path, unrun, old_library):
    message = refusal(cells_argv(tmp_path, CORNER, "inv_8", "nand9_1"))
    assert message.startswith("unknown cell nand9_1:")
    assert old_library.read_bytes() == OLD
    assert sorted(p.name for p in old_library.parent.iterdir()) == [LIBRARY]


def test_a_study_that_keeps_no_cell_leaves_the_library(tmp_path, old_library, capsys):
    runner = FakeRunner(fail="states")
    summary = cli.characterise(runner, [CORNER], ["inv_8"], str(tmp_path), str(old_library.parent), "test")
    assert runner.names
    assert summary[CORNER]["library"] is None
    assert [e["cell"] for e in summary[CORNER]["excluded"]] == ["inv_8"]
    assert old_library.read_bytes() == OLD
    assert sorted(p.name for p in old_library.parent.iterdir()) == [LIBRARY]
    assert f"no cell kept, so {old_library} is left as it was" in capsys.readouterr().out


def test_a_library_is_replaced_whole(tmp_path, monkeypatch, old_library, kept):
    seen = []
    write_text = Path.write_text

    def watched(self, text, *args, **kwargs):
        seen.append(old_library.read_bytes())
        return write_text(self, text, *args, **kwargs)

    monkeypatch.setattr(Path, "write_text", watched)
    summary = cli.characterise(None, [CORNER], ["inv_8"], str(tmp_path), str(old_library.parent), "test")
    assert seen == [OLD]
    assert old_library.read_text() == NEW
    assert summary[CORNER]["library"] == str(old_library)
    assert sorted(p.name for p in old_library.parent.iterdir()) == [LIBRARY]


def test_a_writer_failing_midway_leaves_the_old_library(tmp_path, monkeypatch, old_library, kept):
    monkeypatch.setattr(cli.liberty, "Writer", BrokenWriter)
    with pytest.raises(RuntimeError, match="halfway"):
        cli.characterise(None, [CORNER], ["inv_8"], str(tmp_path), str(old_library.parent), "test")
    assert old_library.read_bytes() == OLD
    assert sorted(p.name for p in old_library.parent.iterdir()) == [LIBRARY]


def test_a_disk_filling_midway_leaves_the_old_library(tmp_path, monkeypatch, old_library, kept):
    write_text = Path.write_text

    def half(self, text, *args, **kwargs):
        write_text(self, text[:len(text) // 2], *args, **kwargs)
        raise OSError(28, "No space left on device")

    monkeypatch.setattr(Path, "write_text", half)
    with pytest.raises(OSError, match="No space left"):
        cli.characterise(None, [CORNER], ["inv_8"], str(tmp_path), str(old_library.parent), "test")
    assert old_library.read_bytes() == OLD
    assert sorted(p.name for p in old_library.parent.iterdir()) == [LIBRARY]


@pytest.mark.parametrize("name", ["tt_101C_0v40_zbb", "tt_n41C_0v40_zbb"])
def test_a_temperature_past_the_models_is_refused(tmp_path, unrun, name):
    message = refusal(cells_argv(tmp_path, name, "inv_8"))
    assert message.startswith(f"{name}: ")
    assert "outside -40 C to 100 C" in message
    assert not (tmp_path / "lib").exists()


@pytest.mark.parametrize("name, temp", [("tt_100C_0v40_zbb", 100.0), ("tt_n40C_0v40_zbb", -40.0)])
def test_the_ends_of_the_models_pass(tmp_path, kept, name, temp):
    corners.check_temperature(corners.parse(name))
    summary = cli.characterise(None, [name], ["inv_8"], str(tmp_path), str(tmp_path / "lib"), "test")
    assert [c.temp for c in KeptStudy.seen] == [temp]
    assert summary[name]["temp"] == temp
