import numpy as np
import pytest

from ridgebias import sinks
from ridgebias.run import Runner
from ridgebias.sinks import Device, Figures, Slot, SinkError

SENSE = Figures(Device("sg13_lv_pmos", 1.0, 0.13), {t: 5e-9 for t in sinks.TEMPS}, {t: 4e-15 for t in sinks.TEMPS},
                0.2, 50)
LIMIT = sinks.SPREAD_SHARE * SENSE.spread


def made(length, channel=1e-14, ratios=(20.0, 20.0, 20.0), spread=0.05, model="sg13_hv_nmos"):
    channels = {t: channel * (1 + 0.1 * k) for k, t in enumerate(sinks.TEMPS)}
    return Figures(Device(model, 1.0, length), channels, {t: channels[t] / r for t, r in zip(sinks.TEMPS, ratios)},
                   spread, 50)


def study_of(pbb, nbb):
    sense_n = Figures(Device("sg13_lv_nmos", 1.0, 0.13), SENSE.channel, SENSE.junction, 0.2, 50)
    return sinks.Study({"pbb": SENSE, "nbb": sense_n}, {"pbb": tuple(pbb), "nbb": tuple(nbb)},
                       tuple(range(1000, 1050)), 1.2e-16, {"typical": [0.3] * 3, "die": [0.2] * 50})


# rule 1

def test_junction_rule_passes_just_above_its_factor():
    assert sinks.junction_rule(made(1.0, ratios=(10.01, 10.01, 10.01)))


@pytest.mark.parametrize("where", range(3))
def test_junction_rule_fails_just_below_its_factor_at_any_temperature(where):
    ratios = [50.0, 50.0, 50.0]
    ratios[where] = 9.99
    assert not sinks.junction_rule(made(1.0, ratios=ratios))
    choice = sinks.choose("pbb", [made(1.0, ratios=ratios)], SENSE)
    assert choice.passing == () and choice.chosen is None


def test_junction_rule_needs_every_temperature():
    figures = made(1.0)
    del figures.channel[-15.0]
    with pytest.raises(SinkError, match="-15 C"):
        sinks.junction_rule(figures)


# rule 2

def test_spread_rule_passes_just_below_half_the_sensing_spread():
    assert sinks.spread_rule(made(1.0, spread=LIMIT * 0.999), SENSE)


def test_spread_rule_fails_just_above_half_the_sensing_spread():
    assert not sinks.spread_rule(made(1.0, spread=LIMIT * 1.001), SENSE)
    assert sinks.choose("pbb", [made(1.0, spread=LIMIT * 1.001)], SENSE).chosen is None


def test_a_sensing_device_that_never_moves_fails_the_rule():
    flat = Figures(SENSE.device, SENSE.channel, SENSE.junction, 0.0, 50)
    with pytest.raises(SinkError):
        sinks.spread_rule(made(1.0), flat)


# choice

def test_choice_takes_the_largest_passing_channel_in_either_order():
    small, large = made(4.0, channel=2e-15), made(1.0, channel=3e-15)
    failing = made(0.5, channel=1e-12, spread=LIMIT * 1.001)
    for order in ([small, large, failing], [failing, large, small]):
        choice = sinks.choose("pbb", order, SENSE)
        assert choice.chosen is large
        assert sorted(c.device.l for c in choice.passing) == [1.0, 4.0]


def test_choice_keeps_only_candidates_that_pass_both_rules():
    both = made(1.0)
    leaky = made(2.0, channel=1e-11, ratios=(50.0, 50.0, 9.99))
    spread = made(4.0, channel=1e-11, spread=LIMIT * 1.001)
    choice = sinks.choose("nbb", [leaky, both, spread], SENSE)
    assert choice.passing == (both,) and choice.chosen is both


def test_no_passing_sink_leaves_the_generator_on_the_sink_die():
    study = study_of([made(1.0, spread=LIMIT * 1.001)], [made(1.0, ratios=(9.99, 50.0, 50.0), model="sg13_hv_pmos")])
    assert study.choice("pbb").chosen is None and study.choice("pbb").tracks == "NMOS"
    assert study.choice("nbb").chosen is None and study.choice("nbb").tracks == "PMOS"
    text = sinks.section(study, "a test run")
    assert "the SG13G2 PBB tracks the NMOS die" in text
    assert "the SG13G2 NBB tracks the PMOS die" in text


# report

def test_section_holds_every_device_with_its_verdicts():
    chosen = made(1.0, channel=6.6e-15)
    leaky = made(2.0, ratios=(50.0, 50.0, 9.99))
    study = study_of([chosen, leaky], [made(1.0, model="sg13_lv_pmos", spread=LIMIT * 1.001)])
    text = sinks.section(study, "run 7 of the sink study")
    assert text.startswith("## SG13G2 sinks\n\nFrom run 7 of the sink study.")
    rows = [line for line in text.splitlines() if line.startswith("| ")]
    assert len(rows) == 1 + 2 + 3
    assert "| PBB | sg13_hv_nmos | 1/1 | 6.6e-15 / 7.26e-15 / 7.92e-15 |" in text
    assert rows[2].endswith("| pass | pass |")
    assert rows[3].endswith("| fail | pass |")
    assert rows[5].endswith("| pass | fail |")
    assert "PBB sink: sg13_hv_nmos 1/1 um, 7.26e-15 A at 25 C" in text
    assert "53 decks in 10.9 CPU-s" in text


# reading

def write_raw(path, names, values):
    lines = ["Title: sinks", "Date: today", "Plotname: Operating Point", "Flags: real",
             f"No. Variables: {len(names)}", "No. Points: 1", "Variables:"]
    lines += [f"\t{k}\t{name}\tcurrent" for k, name in enumerate(names)]
    path.write_bytes(("\n".join(lines) + "\nBinary:\n").encode() + np.asarray(values, "<f8").tobytes())
    return path


SLOTS = sinks.layout({"pbb": Device("sg13_lv_pmos", 1.0, 0.13), "nbb": Device("sg13_lv_nmos", 1.0, 0.13)},
                     {"pbb": (Device("sg13_hv_nmos", 1.0, 1.0),), "nbb": ()})
NAMES = sinks.vectors_of(SLOTS)


def test_currents_are_read_in_each_devices_own_sense(tmp_path):
    path = write_raw(tmp_path / "out.raw", NAMES, [-5e-9, -4e-15, 3e-9, 2e-16, 7e-15, 2e-16])
    found = sinks.read_currents(path, SLOTS)
    assert found == ((5e-9, 4e-15), (3e-9, 2e-16), (7e-15, 2e-16))


def test_a_missing_raw_file_fails(tmp_path):
    with pytest.raises(SinkError, match="No such file"):
        sinks.read_currents(tmp_path / "out.raw", SLOTS)


def test_a_garbled_raw_file_fails(tmp_path):
    path = tmp_path / "out.raw"
    path.write_bytes(b"Title: sinks\nNo. Variables: two\nBinary:\n" + b"\0" * 16)
    with pytest.raises(SinkError, match="garbled"):
        sinks.read_currents(path, SLOTS)
    path.write_bytes(b"garbage")
    with pytest.raises(SinkError, match="Title"):
        sinks.read_currents(path, SLOTS)


def test_a_raw_file_without_a_device_fails(tmp_path):
    path = write_raw(tmp_path / "out.raw", NAMES[:4], [-5e-9, -4e-15, 3e-9, 2e-16])
    with pytest.raises(SinkError, match="i\\(vs2\\)"):
        sinks.read_currents(path, SLOTS)


def test_a_current_against_its_device_fails(tmp_path):
    path = write_raw(tmp_path / "out.raw", NAMES, [-5e-9, -4e-15, 3e-9, 2e-16, -7e-15, 2e-16])
    with pytest.raises(SinkError, match="sg13_hv_nmos 1/1"):
        sinks.read_currents(path, SLOTS)


def test_a_log_with_a_redefined_subcircuit_fails(tmp_path):
    path = write_raw(tmp_path / "out.raw", NAMES, [-5e-9, -4e-15, 3e-9, 2e-16, 7e-15, 2e-16])
    log = tmp_path / "deck.log"
    log.write_text("Warning: redefinition of .subckt sg13_lv_nmos, ignored\n")
    with pytest.raises(SinkError, match="redefinition"):
        sinks.read_currents(path, SLOTS, log)


def test_a_die_deck_needs_a_seed():
    with pytest.raises(SinkError, match="seed"):
        sinks.study_deck(25.0, "die")


def test_the_study_refuses_too_few_dies():
    with pytest.raises(SinkError, match="at least 50"):
        sinks.run(None, dies=49)


# seeds under ngspice

def test_the_seed_sets_the_die_and_a_deck_is_one_die(tmp_path):
    sense = Device("sg13_lv_pmos", 1.0, 0.13)
    slots = (Slot("pbb", "sense", sense), Slot("pbb", "sense", sense),
             Slot("pbb", "sink", Device("sg13_lv_nmos", 1.0, 8.0)),
             Slot("nbb", "sink", Device("sg13_hv_pmos", 1.0, 1.0)))
    decks = [sinks.study_deck(25.0, "die", 1000, slots), sinks.study_deck(25.0, "die", 1001, slots),
             sinks.study_deck(25.0, "die", 1000, slots, label="seed 1000 again")]
    runner = Runner(tmp_path / "build", jobs=1, quiet=True)
    try:
        outcomes = runner.run(decks, study="sinks")
    finally:
        runner.close()
    assert not any(outcomes[d.digest].cached for d in decks)
    first, second, again = (sinks.read_currents(outcomes[d.digest].raw, slots, outcomes[d.digest].log)
                            for d in decks)
    assert again == first
    assert all(a[0] != b[0] for a, b in zip(first, second))
    assert first[0] == first[1] and second[0] == second[1]
