import fcntl
import os
import signal
import subprocess
import sys
import time
from pathlib import Path

import pytest

from ridgebias import raw, run
from ridgebias.deck import Deck

RC = """* run case rc step
vin in 0 pulse(0 1 0.1n 0.1n 0.1n 1n 3n)
r1 in out 1k
c1 out 0 0.1p
.temp 25

.control
set filetype=binary
set appendwrite
save v(in) v(out) i(vin)
tran 10p 1n
write out.raw
tran 10p 2n
write out.raw
.endc
.end
"""


def rc(old, new):
    assert old in RC
    return RC.replace(old, new)


@pytest.fixture
def runner(tmp_path):
    return run.Runner(tmp_path / "build", jobs=1, quiet=True)


def cache_entries(runner):
    folder = runner.build / "cache"
    return sorted(p.name for p in folder.iterdir()) if folder.is_dir() else []


# a good deck

def test_deck_lands_in_cache_after_read_back(runner, monkeypatch):
    deck = Deck("rc", RC, 25, vectors=("v(out)", "i(vin)"))
    cache = runner.build / "cache" / deck.digest
    reads = []
    original = raw.read

    def read(path):
        reads.append((path, cache.exists()))
        return original(path)

    monkeypatch.setattr(run.raw, "read", read)
    outcome = runner.run([deck])[deck.digest]

    assert reads == [(runner.build / "run" / "w0" / "out.raw", False)]
    assert not outcome.cached
    assert outcome.raw == cache / "out.raw"
    assert sorted(p.name for p in cache.iterdir()) == ["cpu", "deck.log", "deck.sp", "out.raw"]
    assert (cache / "deck.sp").read_text() == RC
    assert cache_entries(runner) == [deck.digest]

    plots = raw.read(outcome.raw)
    assert [p.name for p in plots] == ["Transient Analysis"] * 2
    assert plots[1]["time"][-1] == pytest.approx(2e-9, rel=1e-6, abs=0)


def test_second_run_is_served_from_cache(runner):
    deck = Deck("rc", RC, 25, vectors=("v(out)",))
    first = runner.run([deck])[deck.digest]
    stamp = first.raw.stat().st_mtime_ns

    again = run.Runner(runner.build, jobs=1).run([deck])[deck.digest]

    assert again.cached and again.cpu == 0.0
    assert again.raw == first.raw
    assert again.raw.stat().st_mtime_ns == stamp


def test_worker_runs_one_thread(runner):
    deck = Deck("rc", RC, 25, vectors=("v(out)",))
    runner.run([deck])
    assert (runner.build / "run" / "w0" / ".spiceinit").read_text() == "set num_threads=1\n"


def test_run_folder_held_by_another_process_is_skipped(runner):
    deck = Deck("rc", RC, 25, vectors=("v(out)",))
    held = runner.build / "run" / "w0"
    held.mkdir(parents=True)
    (held / "deck.sp").write_text("* other runner\n")

    with open(held / ".lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX | fcntl.LOCK_NB)
        outcome = runner.run([deck])[deck.digest]

    assert (held / "deck.sp").read_text() == "* other runner\n"
    assert (runner.build / "run" / "w1" / ".spiceinit").is_file()
    assert (outcome.raw.parent / "deck.sp").read_text() == RC


def test_read_back_failure_leaves_no_cache_entry(runner, monkeypatch):
    deck = Deck("rc", RC, 25, vectors=("v(out)",))

    def read(path):
        raise raw.RawError(f"{path}: plot 'Transient Analysis' truncated")

    monkeypatch.setattr(run.raw, "read", read)
    with pytest.raises(run.RunError, match="truncated"):
        runner.run([deck])
    assert cache_entries(runner) == []


# failed decks

FAILURES = {
    "unknown subckt": (rc("r1 in out 1k", "x1 in out nosub"), 25, (), r"exited 1: .*unknown subckt"),
    "control error": (rc(".endc", "let bad = v(nosuch)\n.endc"), 25, (), "ngspice error"),
    "bad node": (rc("r1 in out 1k", "r1 in 1k"), 25, (), "ignored"),
    "missing vector": (RC, 25, ("v(out)", "v(nosuch)"), r"plot 0 lacks v\(nosuch\)$"),
    "no write": (rc("write out.raw", "echo done"), 25, (), "no raw file"),
    "temp in deck": (rc(".temp 25", ".temp 27"), 25, (), "ran at 27 C, the deck sets 25 C"),
    "no temp": (rc(".temp 25", ""), 25, (), "ran at 27 C, the deck sets 25 C"),
    "set temp": (rc("tran 10p 2n", "set temp=50\ntran 10p 2n"), 25, (), "ran at 50 C, the deck sets 25 C"),
    "exit code": (rc(".endc", "quit 3\n.endc"), 25, (), "exited 3$"),
}


@pytest.mark.parametrize("case", FAILURES)
def test_failed_deck_raises_and_leaves_no_cache_entry(runner, case):
    text, temp, vectors, message = FAILURES[case]
    assert text != RC or vectors
    deck = Deck(case, text, temp, vectors=vectors)
    log = runner.build / "failed" / deck.digest / "deck.log"

    with pytest.raises(run.RunError, match=message) as failure:
        runner.run([deck])

    assert f"deck {deck.digest[:12]} " in str(failure.value)
    assert str(log) in str(failure.value)
    assert log.is_file()
    assert cache_entries(runner) == []
    assert runner.ledger.rows == {"decks": {"decks": 0, "cached": 0, "failed": 1, "transients": 0, "cpu": 0.0}}


def test_failed_deck_is_not_served_on_rerun(runner):
    deck = Deck("temp", rc(".temp 25", ".temp 27"), 25)
    for _ in range(2):
        with pytest.raises(run.RunError, match="ran at 27 C"):
            runner.run([deck])
    assert cache_entries(runner) == []


def test_missing_ngspice_raises(runner, monkeypatch):
    deck = Deck("rc", RC, 25)
    monkeypatch.setenv("PATH", str(runner.build / "nobin"))
    with pytest.raises(run.RunError, match="ngspice is not runnable"):
        runner.run([deck])
    assert cache_entries(runner) == []


# log checks

LOG = "Circuit: * t\n\nDoing analysis at TEMP = {} and TNOM = 27.000000\n\nNo. of Data Rows : 5\n"


@pytest.mark.parametrize("found", ["25.000000", "25.0000009", "24.9999991"])
def test_check_log_within_tolerance(found):
    run.check_log(LOG.format(found), 25, "deck x")


@pytest.mark.parametrize("found", ["25.0000011", "24.9999989", "-25.000000", "27.000000"])
def test_check_log_past_tolerance(found):
    with pytest.raises(run.RunError, match="deck x: analysis ran at"):
        run.check_log(LOG.format(found), 25, "deck x")


@pytest.mark.parametrize("temps", [("25.000000", "75.000000"), ("75.000000", "25.000000")])
def test_check_log_each_analysis(temps):
    text = LOG.format(temps[0]) + LOG.format(temps[1])
    with pytest.raises(run.RunError, match="ran at 75 C"):
        run.check_log(text, 25, "deck x")
    run.check_log(LOG.format("-15.000000") * 2, -15, "deck x")


def test_check_log_without_temperature_raises():
    with pytest.raises(run.RunError, match="no analysis temperature"):
        run.check_log("Circuit: * t\nNo. of Data Rows : 5\n", 25, "deck x")


@pytest.mark.parametrize("line", ["Error: unknown subckt: x1 a b nosuch", "doAnalyses: TRAN:  Timestep too small",
                                  "Warning: 'r1 a 1k' is not a valid resistor instance line, ignored!",
                                  "Error: RHS \"v(nosuch)\" invalid", "run simulation(s) aborted"])
def test_check_log_error_lines(line):
    with pytest.raises(run.RunError, match="deck x: ngspice error"):
        run.check_log(LOG.format("25.000000") + line + "\n", 25, "deck x")


def test_check_raw_garbled_file(tmp_path):
    path = tmp_path / "out.raw"
    path.write_bytes(b"Title: * t\nPlotname: Operating Point\n")
    with pytest.raises(run.RunError, match="deck x: .*ends before 'Binary:'"):
        run.check_raw(path, (), "deck x")


# ledger

def test_ledger_counts_decks_transients_and_cpu(runner):
    deck = Deck("rc", RC, 25, vectors=("v(out)",), study="rc")
    assert deck.transients == 2
    runner.run([deck, deck])

    row = runner.ledger.rows["rc"]
    assert (row["decks"], row["cached"], row["transients"]) == (1, 0, 2)
    assert row["cpu"] > 0

    rerun = run.Runner(runner.build, jobs=1)
    rerun.run([deck])
    assert rerun.ledger.rows["rc"] == {"decks": 0, "cached": 1, "failed": 0, "transients": 0, "cpu": 0.0}
    assert rerun.ledger.lines() == ["rc: 0 decks run (1 from cache, 0 failed), 0 transients, 0.0 CPU-s"]


def test_ledger_counts_each_part_beside_its_study(runner):
    first = Deck("rc a", RC, 25, vectors=("v(out)",), study="cells", part="inv_8", copies=3)
    second = Deck("rc b", rc("tran 10p 2n", "tran 10p 3n"), 25, vectors=("v(out)",), study="cells", part="buf_2")
    bad = Deck("rc c", rc("r1 in out 1k", "r1 in out 1k\nx1 out nothere"), 25, study="cells", part="buf_2")
    runner.run([first, second, bad], keep_going=True)
    rows, parts = runner.ledger.rows, runner.ledger.parts
    # each of the first deck's two transients holds three copies of a cell, so it counts six
    assert rows["cells"]["decks"] == 2 and rows["cells"]["failed"] == 1 and rows["cells"]["transients"] == 8
    assert (parts["cells inv_8"]["decks"], parts["cells inv_8"]["transients"]) == (1, 6)
    assert (parts["cells buf_2"]["decks"], parts["cells buf_2"]["failed"]) == (1, 1)
    assert parts["cells inv_8"]["cpu"] + parts["cells buf_2"]["cpu"] == pytest.approx(rows["cells"]["cpu"], rel=1e-9)


@pytest.mark.parametrize("jobs", [1, 2])
@pytest.mark.parametrize("flip", [False, True])
def test_keep_going_returns_the_failure_beside_the_good_deck(tmp_path, jobs, flip):
    good = Deck("good", RC, 25, vectors=("v(out)",))
    bad = Deck("bad", rc(".temp 25", ".temp 27"), 25)
    runner = run.Runner(tmp_path / "build", jobs=jobs)
    decks = [bad, good] if flip else [good, bad]

    outcomes = runner.read(decks, study="mixed", keep_going=True)

    assert isinstance(outcomes[bad.digest], run.RunError)
    assert "ran at 27 C" in str(outcomes[bad.digest])
    assert [p.name for p in outcomes[good.digest]] == ["Transient Analysis"] * 2
    row = runner.ledger.rows["mixed"]
    assert (row["decks"], row["failed"]) == (1, 1)
    with pytest.raises(run.RunError, match="ran at 27 C"):
        run.Runner(tmp_path / "build", jobs=jobs).run(decks)


def test_pool_runs_each_deck_once(tmp_path):
    decks = [Deck(f"rc {r}", rc("r1 in out 1k", f"r1 in out {r}"), 25, vectors=("v(out)",)) for r in ("1k", "2k")]
    runner = run.Runner(tmp_path / "build", jobs=2)

    outcomes = runner.run(decks + decks[:1], study="pool")

    assert sorted(outcomes) == sorted(d.digest for d in decks)
    assert not any(o.cached for o in outcomes.values())
    assert runner.ledger.rows["pool"]["decks"] == 2
    assert runner.ledger.rows["pool"]["transients"] == 4
    plots = runner.read(decks)
    assert not (plots[decks[0].digest][1]["out"] == plots[decks[1].digest][1]["out"]).all()


def test_no_deck_gives_no_outcome(tmp_path):
    runner = run.Runner(tmp_path / "build", jobs=4)
    assert runner.run([]) == {} and runner.read([], keep_going=True) == {}


# a run stopped and started again

SLOW = """* run case slow {number}
vin in 0 pulse(0 1 0 1n 1n 2n 6n)
r1 in out {number}k
c1 out 0 0.1p
.temp 25

.control
set filetype=binary
save v(out)
option interp
tran 1n 60n 0 0.1p
write out.raw
.endc
.end
"""
DRIVER = """import signal
import sys
from ridgebias import run
from ridgebias.deck import Deck
# a shell starts a background job with SIGINT ignored, and the test's driver must take it as a terminal's Ctrl-C
signal.signal(signal.SIGINT, signal.default_int_handler)
run.handle_stop()
runner = run.Runner(sys.argv[1], jobs=2, quiet=True)
decks = [Deck(f"slow {n}", sys.argv[2].format(number=n), 25, vectors=("v(out)",))
         for n in range(1, int(sys.argv[3]) + 1)]
try:
    runner.run(decks)
except KeyboardInterrupt:
    run.stop_all()
    sys.exit(130)
"""
ROOT = Path(__file__).resolve().parent.parent
POLLS = 1200
# enough decks that a loaded machine can't finish them all between the second deck and the signal
SLOW_DECKS = 10


def slow_decks():
    return [Deck(f"slow {n}", SLOW.format(number=n), 25, vectors=("v(out)",)) for n in range(1, SLOW_DECKS + 1)]


def ngspice_under(folder):
    """Process ids of every ngspice whose working folder lies under folder."""
    found = []
    for entry in Path("/proc").iterdir():
        if not entry.name.isdigit():
            continue
        try:
            command = (entry / "cmdline").read_bytes().split(b"\0")[0]
            cwd = os.readlink(entry / "cwd")
        except OSError:
            continue
        if command.endswith(b"ngspice") and Path(cwd).is_relative_to(folder):
            found.append(int(entry.name))
    return found


def start_driver(tmp_path):
    build = tmp_path / "build"
    script = tmp_path / "driver.py"
    script.write_text(DRIVER)
    process = subprocess.Popen([sys.executable, str(script), str(build), SLOW, str(SLOW_DECKS)], cwd=tmp_path,
                               env={**os.environ, "PYTHONPATH": str(ROOT)})
    for _ in range(POLLS):
        if len(list((build / "cache").glob("*/out.raw"))) >= 2 if (build / "cache").is_dir() else False:
            break
        time.sleep(0.1)
    else:
        process.kill()
        pytest.fail("the driver finished no two decks")
    return build, process


def wait_for_none(folder):
    for _ in range(POLLS):
        if not ngspice_under(folder):
            return []
        time.sleep(0.05)
    return ngspice_under(folder)


@pytest.mark.parametrize("sig", [signal.SIGTERM, signal.SIGINT])
def test_run_cut_short_ends_its_ngspice_and_the_next_run_reuses_every_finished_deck(tmp_path, sig):
    build, process = start_driver(tmp_path)
    assert ngspice_under(build)
    process.send_signal(sig)
    assert process.wait() == 130
    assert wait_for_none(build) == []
    finished = len(list((build / "cache").glob("*/out.raw")))
    assert 2 <= finished < SLOW_DECKS

    again = run.Runner(build, jobs=2, quiet=True)
    outcomes = again.run(slow_decks(), study="slow")
    again.close()
    assert sum(o.cached for o in outcomes.values()) == finished
    assert again.ledger.rows["slow"]["decks"] == SLOW_DECKS - finished


def test_killed_run_takes_its_ngspice_with_it(tmp_path):
    build, process = start_driver(tmp_path)
    process.kill()
    process.wait()
    assert wait_for_none(build) == []


def test_a_line_of_progress_as_each_part_finishes_its_decks(tmp_path):
    lines = []
    runner = run.Runner(tmp_path / "build", jobs=2, log=lambda text, **kw: lines.append(text))
    decks = [Deck(f"rc {r}", rc("r1 in out 1k", f"r1 in out {r}"), 25, vectors=("v(out)",), study="cells x",
                  part=part) for r, part in (("1k", "inv_8"), ("2k", "inv_8"), ("3k", "buf_2"))]
    runner.run(decks)
    runner.run(decks[:1])
    runner.close()
    # whichever part finishes first has the other's deck or decks still to do
    first, second = lines[:2]
    assert {line.split(":")[0] for line in lines[:2]} == {"cells x inv_8", "cells x buf_2"}
    assert second.endswith(", 0 of this round to do")
    assert first.endswith(", 1 of this round to do") or first.endswith(", 2 of this round to do")
    assert "cells x inv_8: 2 decks done (0 from cache, 0 failed)" in " ".join(lines[:2])
    assert "cells x buf_2: 1 decks done (0 from cache, 0 failed)" in " ".join(lines[:2])
    assert lines[2] == "cells x inv_8: 3 decks done (1 from cache, 0 failed), 0 of this round to do"


# the queue of a runner shared by several studies

@pytest.mark.parametrize("ranks", [(1, 0), (0, 1)])
def test_a_free_slot_goes_to_the_lower_rank_then_to_the_first_that_asked(ranks):
    import threading

    gate = run.Gate(1)
    gate.acquire(0)
    order, started = [], []

    def wait_for(name, rank):
        started.append(name)
        gate.acquire(rank)
        order.append(name)
        gate.release()

    threads = []
    for name, rank in (("first", ranks[0]), ("second", ranks[1]), ("third", max(ranks))):
        threads.append(threading.Thread(target=wait_for, args=(name, rank)))
        threads[-1].start()
        while len(started) < len(threads) or len(gate.waiting) < len(threads):
            time.sleep(0.01)
    gate.release()
    for thread in threads:
        thread.join()
    low = "first" if ranks[0] < ranks[1] else "second"
    high = [name for name in ("first", "second", "third") if name != low]
    assert order == [low] + high


def test_a_deck_in_flight_for_one_study_is_shared_by_another(tmp_path):
    import threading

    runner = run.Runner(tmp_path / "build", jobs=2, quiet=True)
    deck = slow_decks()[0]
    found = {}

    def study(name):
        found[name] = runner.run([deck], study=name)[deck.digest]

    threads = [threading.Thread(target=study, args=(name,)) for name in ("one", "two")]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    runner.close()
    rows = runner.ledger.rows
    assert rows["one"]["decks"] + rows["two"]["decks"] == 1
    assert rows["one"]["cached"] + rows["two"]["cached"] == 1
    assert rows["one"]["cpu"] + rows["two"]["cpu"] == found["one"].cpu + found["two"].cpu > 0
    assert len(list((tmp_path / "build" / "cache").iterdir())) == 1


def test_a_waiter_stopped_while_it_waits_gives_up_its_place():
    gate = run.Gate(1)
    gate.acquire(0)
    calls = []

    def stop_once(*args, **kwargs):
        calls.append(True)
        raise KeyboardInterrupt("stopped")

    gate.changed.wait = stop_once
    with pytest.raises(KeyboardInterrupt):
        gate.acquire(0)
    assert calls and gate.waiting == []
    gate.release()
    gate.acquire(1)
    assert gate.busy == 1
