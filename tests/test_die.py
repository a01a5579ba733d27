import math
import re
import subprocess

import numpy as np
import pytest

from ridgebias import deck, die, kit
from ridgebias.cli import MC_CI
from ridgebias.montecarlo import SEED_BASE

SEEDS = range(SEED_BASE, SEED_BASE + MC_CI["die"][0])
RANDOM_CALL = re.compile(r"\b(a?gauss|exp)\s*\(", re.IGNORECASE)
DEVICE = "sky130_fd_pr__nfet_01v8"


@pytest.fixture(scope="module")
def texts():
    return die.kit_texts()


@pytest.fixture(scope="module")
def terms(texts):
    return die.read_terms(texts)


@pytest.fixture(scope="module")
def dies(terms):
    return [die.draw(terms, seed) for seed in SEEDS]


def process_varies(text):
    block = re.search(r"^\*\s*process\s*\{(.*?)^\*\s*\}", text, re.MULTILINE | re.DOTALL).group(1)
    return re.findall(r"^\*\s*vary\s+(\w+)", block, re.MULTILINE)


def edited(texts, name, pattern, replacement):
    changed = dict(texts)
    changed[name], count = re.subn(pattern, replacement, texts[name], count=1, flags=re.MULTILINE)
    assert count == 1, pattern
    return changed


def vary_line(name):
    return rf"^\*\s*vary\s+{name}\s.*$"


# kit's statistics

def test_every_vary_line_of_the_process_block_is_a_term(texts, terms):
    names = process_varies(texts[die.GLOBAL])
    assert len(names) > 0
    assert [t.vary.name for t in terms] == names

    for term in terms:
        if term.file == die.GLOBAL:
            assert term.call == ""
            assert re.search(rf"^\+\s*{term.vary.name}\s*=\s*[-+0-9.eE]+\s*$", texts[die.GLOBAL], re.MULTILINE)
        else:
            assert term.file in die.PARAMETER_FILES
            line = re.search(rf"^\.param\s+{term.vary.name}\s*=.*$", texts[term.file], re.MULTILINE).group(0)
            assert RANDOM_CALL.search(line)


def test_percent_terms_carry_their_nominal(terms):
    junction = {t.vary.name: t for t in terms}["sw_nsd_pw_cj"]
    assert junction.file == "parameters_fet_tt.spice"
    assert junction.call == "gauss"
    assert junction.vary.dist == "gauss" and junction.vary.percent
    assert junction.nominal == pytest.approx(0.00135, rel=1e-12)
    assert junction.vary.sigma(junction.nominal) == pytest.approx(0.025 * 0.00135, rel=1e-12)


# garbled input

GARBLED = {
    "uniform": (die.GLOBAL, vary_line("sw_polycd"), "*  vary sw_polycd dist=unif std=1.5e-9*process_mc_factor",
                "distribution unif"),
    "std of another factor": (die.GLOBAL, vary_line("sw_polycd"),
                              "*  vary sw_polycd dist=gauss std=1.5e-9*mismatch_factor", "not a number times"),
    "std not a number": (die.GLOBAL, vary_line("sw_polycd"), "*  vary sw_polycd dist=gauss std=wide*process_mc_factor",
                         "not a number times"),
    "unknown field": (die.GLOBAL, vary_line("sw_polycd"),
                      "*  vary sw_polycd dist=gauss std=1.5e-9*process_mc_factor corr=0.5", "unknown field corr"),
    "percent on lnorm": (die.GLOBAL, vary_line("sw_li_cap"),
                         "*  vary sw_li_cap dist=lnorm std=0.1*process_mc_factor percent=yes", "percent=yes"),
    "vary of no parameter": (die.GLOBAL, vary_line("sw_polycd"),
                             r"\g<0>\n*  vary sw_polycd_wide dist=gauss std=1.5e-9*process_mc_factor",
                             "no file defines .*sw_polycd_wide"),
    "call of no vary": ("parameters_fet_tt.spice", r"^(\.param sw_sky130_fd_pr__pfet_01v8_de_rd_mult = \{[^}]*\})$",
                        r"\1 + process_mc_factor*MC_PR_SWITCH*AGAUSS(0,0.01,1)", "no vary line names it"),
    "spread off its vary": ("parameters_fet_tt.spice", r"AGAUSS\(0,1\.5e-09,1\)", "AGAUSS(0,1.6e-09,1)",
                            r"sw_polycd draws agauss\(1\.6e-09\)"),
    "relative call on an absolute vary": ("parameters_fet_tt.spice", r"AGAUSS\(0,1\.5e-09,1\)",
                                          "GAUSS(0,1.5e-09,1)", r"sw_polycd draws gauss\("),
    "uniform call": ("parameters_fet_tt.spice", r"AGAUSS\(0,1\.5e-09,1\)", "AUNIF(0,1.5e-09,1)",
                     "not one that is read"),
}


@pytest.mark.parametrize("case", GARBLED, ids=str)
def test_garbled_statistics_fail(texts, case):
    name, pattern, replacement, message = GARBLED[case]
    with pytest.raises(die.DieError, match=message):
        die.read_terms(edited(texts, name, pattern, replacement))


def test_missing_files_fail(tmp_path):
    with pytest.raises(die.DieError, match=die.GLOBAL):
        die.kit_texts(tmp_path)


MISTYPED = {
    "std": (die.GLOBAL, vary_line("sw_polycd"), "*  vary sw_polycd dist=gauss std=1..5e-9*process_mc_factor"),
    "spread": ("parameters_fet_tt.spice", r"AGAUSS\(0,1\.5e-09,1\)", "AGAUSS(0,1..5e-09,1)"),
    "nominal": ("parameters_fet_tt.spice", r"^(\.param sw_polycd = )\{0\.0\+", r"\1{0..0+"),
    "global value": (die.GLOBAL, r"^\+ sw_tox_lv_mc = 0$", "+ sw_tox_lv_mc = 0..0"),
}


@pytest.mark.parametrize("case", MISTYPED, ids=str)
def test_mistyped_numbers_fail(texts, case):
    with pytest.raises(die.DieError):
        die.read_terms(edited(texts, *MISTYPED[case]))


def test_std_without_the_process_factor_fails(texts):
    bare = edited(texts, die.GLOBAL, vary_line("sw_polycd"), "*  vary sw_polycd dist=gauss std=1.5e-9")
    with pytest.raises(die.DieError):
        die.read_terms(bare)


# value meanings

def test_values_of_each_distribution():
    absolute = die.Vary("sw_fox_cap", "gauss", 0.0475)
    assert absolute.value(1.0, 1) == pytest.approx(1.0475, rel=1e-12)
    assert absolute.value(1.0, -1) == pytest.approx(0.9525, rel=1e-12)
    assert absolute.sigma(1.0) == 0.0475

    percent = die.Vary("sw_nsd_pw_cj", "gauss", 2.5, percent=True)
    assert percent.value(0.00135, 1) == pytest.approx(0.00138375, rel=1e-12)
    assert percent.value(0.00135, -1) == pytest.approx(0.00131625, rel=1e-12)
    assert percent.sigma(0.00135) == pytest.approx(3.375e-5, rel=1e-12)

    lognormal = die.Vary("sw_rcvia", "lnorm", 0.26)
    assert lognormal.value(4.5, 1) == pytest.approx(5.836185390, rel=1e-9)
    assert lognormal.value(4.5, -1) == pytest.approx(3.469732136, rel=1e-9)
    assert lognormal.sigma(4.5) == 0.26


def test_percent_term_draws_relative_to_its_nominal(dies):
    # read as absolute, GAUSS(0,0.025,1) would spread by 0.025, some 18.5 times the nominal itself
    drawn = np.array([values["sw_nsd_pw_cj"] for values in dies])
    assert np.std(drawn, ddof=1) == pytest.approx(0.025 * 0.00135, rel=0.2)


# draw statistics

def test_draws_match_each_term_over_the_ci_seeds(terms, dies):
    # 4 standard errors, because about a hundred comparisons on fixed seeds would trip a tighter bound by chance
    count = len(dies)
    for term in terms:
        drawn = np.array([values[term.vary.name] for values in dies])
        if term.vary.dist == "lnorm":
            drawn, centre = np.log(drawn / term.nominal), 0.0
        else:
            centre = term.nominal
        sigma = term.vary.sigma(term.nominal)
        assert abs(drawn.mean() - centre) < 4 * sigma / math.sqrt(count), term.vary.name
        assert abs(drawn.std(ddof=1) - sigma) < 4 * sigma / math.sqrt(2 * (count - 1)), term.vary.name


def test_a_seed_draws_one_die(terms):
    assert die.draw(terms, SEED_BASE) == die.draw(terms, SEED_BASE)
    first, second = die.draw(terms, SEED_BASE), die.draw(terms, SEED_BASE + 1)
    assert all(first[name] != second[name] for name in first)


# written files

def test_written_texts_fix_every_term(texts, terms):
    values = die.draw(terms, 1002)
    written = die.write_texts(texts, terms, values)
    by_name = {t.vary.name: t for t in terms}

    for name in die.PARAMETER_FILES:
        assert not RANDOM_CALL.search(written[name]), name

    for name in (die.GLOBAL,) + die.PARAMETER_FILES:
        kit_lines, new_lines = texts[name].splitlines(), written[name].splitlines()
        assert len(kit_lines) == len(new_lines)
        varied = 0
        for old, new in zip(kit_lines, new_lines):
            fixed = re.match(r"^(?:\.param|\+)\s+(\w+) = \{([-+0-9.eE]+) \+ process_mc_factor\*MC_PR_SWITCH\*"
                             r"\(([-+0-9.eE]+)\)\}$", new)
            if not fixed:
                assert new == old
                continue
            term = by_name[fixed.group(1)]
            assert term.file == name
            assert float(fixed.group(2)) == pytest.approx(term.nominal, rel=1e-11)
            assert float(fixed.group(2)) + float(fixed.group(3)) == pytest.approx(values[term.vary.name], rel=1e-10)
            varied += 1
        assert varied == sum(t.file == name for t in terms)


def test_written_library_sections(tmp_path):
    path, values = die.write_die(1002, root=tmp_path)
    assert path == tmp_path / "1002" / "sky130.lib.spice"
    assert values == die.draw(die.read_terms(die.kit_texts()), 1002)

    text = path.read_text()
    for section, (process, mismatch) in die.SECTIONS.items():
        body = re.search(rf"^\.lib {section}\n(.*?)^\.endl {section}$", text, re.MULTILINE | re.DOTALL).group(1)
        assert f".param MC_PR_SWITCH={process}\n" in body
        assert f".param MC_MM_SWITCH={mismatch}\n" in body
        for name in (die.GLOBAL,) + die.PARAMETER_FILES:
            assert f".include {tmp_path / '1002' / name}\n" in body
    assert set(die.SECTIONS) == {"die", "die_mm", "nominal"}


# die in ngspice

@pytest.fixture(scope="module")
def die_library(tmp_path_factory):
    path, _ = die.write_die(1002, root=tmp_path_factory.mktemp("die"))
    return path


def pair_currents(folder, name, library, section, seed=None):
    """Drain currents of two identical nfets side by side on one section."""
    sizes = f"w=0.65 l=0.15 {deck.junctions(0.65)}"
    text = "\n".join([
        f"* die pair {name}", f".lib {library} {section}",
        *([f".option seed={seed}"] if seed is not None else []),
        ".option abstol=1e-18",
        "vg g 0 0.2", "vd d 0 0.4",
        f"x1 d g 0 0 {DEVICE} {sizes}", f"x2 d g 0 0 {DEVICE} {sizes}",
        ".control", "set numdgt=12", "op",
        f"print @m.x1.m{DEVICE}[id] @m.x2.m{DEVICE}[id]", ".endc", ".end", ""])
    (folder / f"{name}.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdin=subprocess.DEVNULL,
                          capture_output=True, text=True, errors="replace")
    assert done.returncode == 0, done.stdout + done.stderr
    found = dict(re.findall(r"^@m\.(x[12])\.m\w+\[id\]\s*=\s*(\S+)", done.stdout, re.MULTILINE))
    assert set(found) == {"x1", "x2"}, done.stdout
    return float(found["x1"]), float(found["x2"])


def test_die_carries_no_mismatch(tmp_path, die_library):
    first, second = pair_currents(tmp_path, "die", die_library, "die")
    assert first > 0
    assert second == pytest.approx(first, rel=1e-9)


def test_kit_mismatch_splits_the_pair(tmp_path):
    first, second = pair_currents(tmp_path, "tt_mm", kit.model_lib(), "tt_mm", seed=1002)
    assert abs(first - second) > 0.01 * abs(first)


def test_nominal_section_is_the_kit_tt(tmp_path, die_library):
    nominal = pair_currents(tmp_path, "nominal", die_library, "nominal")
    typical = pair_currents(tmp_path, "tt", kit.model_lib(), "tt")
    assert nominal == pytest.approx(typical, rel=1e-9)


def test_die_moves_the_current_off_tt(tmp_path, die_library):
    drawn, _ = pair_currents(tmp_path, "die", die_library, "die")
    typical, _ = pair_currents(tmp_path, "tt", kit.model_lib(), "tt")
    assert abs(drawn - typical) > 1e-3 * typical
