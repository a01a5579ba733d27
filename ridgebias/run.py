import fcntl
import itertools
import os
import re
import resource
import shutil
import subprocess
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import raw

ERROR_LINE = re.compile(
    r"^\s*error\b|\berror:|simulation\(s\) aborted|timestep too small|singular matrix"
    r"|no such vector|failed!|could not find|unknown subckt|unknown model|cannot open|\bignored\b",
    re.IGNORECASE)
TEMP_LINE = re.compile(r"Doing analysis at TEMP\s*=\s*([-0-9.eE+]+)")
SPICEINIT = "set num_threads=1\n"
_CLAIMED = {}


class RunError(Exception):
    pass


@dataclass
class Outcome:
    digest: str
    raw: Path
    log: Path
    cpu: float
    cached: bool
    transients: int


def _worker_dir(build):
    # each process holds a lock on its run folder for its lifetime, so two runners on one build never share one
    key = (str(build), os.getpid())
    if key in _CLAIMED:
        return _CLAIMED[key][0]
    for number in itertools.count():
        path = Path(build) / "run" / f"w{number}"
        path.mkdir(parents=True, exist_ok=True)
        handle = open(path / ".lock", "w")
        try:
            fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            handle.close()
            continue
        (path / ".spiceinit").write_text(SPICEINIT)
        _CLAIMED[key] = (path, handle)
        return path


def check_log(text, temp, where):
    """temp is the deck's one temperature, or the sequence of every analysis's where the deck steps it."""
    for line in text.splitlines():
        if ERROR_LINE.search(line):
            raise RunError(f"{where}: ngspice error: {line.strip()}")
    temps = [float(t) for t in TEMP_LINE.findall(text)]
    if not temps:
        raise RunError(f"{where}: the log reports no analysis temperature")
    if isinstance(temp, tuple):
        if len(temps) != len(temp):
            raise RunError(f"{where}: the log reports {len(temps)} analyses, the deck runs {len(temp)}")
        wanted = temp
    else:
        wanted = [temp] * len(temps)
    for found, expected in zip(temps, wanted):
        if abs(found - expected) > 1e-6:
            raise RunError(f"{where}: analysis ran at {found:g} C, the deck sets {expected:g} C")


def check_raw(path, vectors, where):
    if not path.is_file():
        raise RunError(f"{where}: no raw file")
    try:
        plots = raw.read(path)
    except raw.RawError as error:
        raise RunError(f"{where}: {error}") from None
    for index, plot in enumerate(plots):
        missing = [v for v in vectors if v not in plot]
        if missing:
            raise RunError(f"{where}: plot {index} lacks {', '.join(missing)}")
    return plots


def simulate(job):
    text, digest, temp, vectors, build, transients = job
    cache = Path(build) / "cache" / digest
    if (cache / "out.raw").is_file():
        return Outcome(digest, cache / "out.raw", cache / "deck.log", 0.0, True, transients)
    folder = _worker_dir(build)
    for stale in ("out.raw", "deck.log", "deck.sp"):
        (folder / stale).unlink(missing_ok=True)
    (folder / "deck.sp").write_text(text)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(folder / "deck.log", "w") as log:
        try:
            code = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                  stdin=subprocess.DEVNULL, env={**os.environ, "OMP_NUM_THREADS": "1"}).returncode
        except OSError as error:
            raise RunError(f"deck {digest[:12]}: ngspice is not runnable: {error}") from None
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    keep = Path(build) / "failed" / digest
    where = f"deck {digest[:12]} (log {keep / 'deck.log'})"
    try:
        log_text = (folder / "deck.log").read_text(errors="replace")
        if code != 0:
            first = next((line.strip() for line in log_text.splitlines() if ERROR_LINE.search(line)), "")
            raise RunError(f"{where}: ngspice exited {code}" + (f": {first}" if first else ""))
        check_log(log_text, temp, where)
        check_raw(folder / "out.raw", vectors, where)
    except RunError:
        shutil.rmtree(keep, ignore_errors=True)
        shutil.copytree(folder, keep)
        raise
    staging = cache.with_name(digest + f".part{os.getpid()}")
    shutil.rmtree(staging, ignore_errors=True)
    staging.mkdir(parents=True)
    for name in ("out.raw", "deck.log", "deck.sp"):
        shutil.move(str(folder / name), staging / name)
    (staging / "cpu").write_text(f"{cpu:.3f}\n")
    try:
        os.rename(staging, cache)
    except OSError:
        shutil.rmtree(staging, ignore_errors=True)
    return Outcome(digest, cache / "out.raw", cache / "deck.log", cpu, False, transients)


def _attempt(function, job):
    try:
        return function(job)
    except RunError as error:
        return error


class Ledger:
    """Decks, transients and CPU of each study, and of each part of a study (a cell) where decks name one."""

    def __init__(self):
        self.rows = {}
        self.parts = {}

    @staticmethod
    def _row(rows, key):
        return rows.setdefault(key, {"decks": 0, "cached": 0, "failed": 0, "transients": 0, "cpu": 0.0})

    def fail(self, study, part=""):
        for rows, key in self._keys(study, part):
            self._row(rows, key)["failed"] += 1

    def add(self, study, outcome, part=""):
        for rows, key in self._keys(study, part):
            row = self._row(rows, key)
            if outcome.cached:
                row["cached"] += 1
            else:
                row["decks"] += 1
                row["transients"] += outcome.transients
                row["cpu"] += outcome.cpu

    def _keys(self, study, part):
        return [(self.rows, study)] + ([(self.parts, f"{study} {part}")] if part else [])

    def lines(self):
        return [f"{study}: {r['decks']} decks run ({r['cached']} from cache, {r['failed']} failed), "
                f"{r['transients']} transients, {r['cpu']:.1f} CPU-s" for study, r in self.rows.items()]


class Runner:
    def __init__(self, build="build", jobs=None, quiet=False):
        self.build = Path(build).resolve()
        self.jobs = jobs or os.cpu_count() or 1
        self.ledger = Ledger()
        self.quiet = quiet

    def run(self, decks, study=None, keep_going=False):
        """Outcomes by digest. With keep_going a failed deck's entry is its RunError, raised otherwise."""
        unique = {}
        for deck in decks:
            unique.setdefault(deck.digest, deck)
        jobs = [(d.text, d.digest, tuple(d.temps) or d.temp, d.vectors, str(self.build), d.transients * d.copies)
                for d in unique.values()]
        results = {}
        if len(jobs) <= 1 or self.jobs == 1:
            outcomes = [_attempt(simulate, job) for job in jobs]
        else:
            with ProcessPoolExecutor(max_workers=min(self.jobs, len(jobs))) as pool:
                outcomes = list(pool.map(_attempt, [simulate] * len(jobs), jobs))
        for deck, outcome in zip(unique.values(), outcomes):
            if isinstance(outcome, RunError):
                self.ledger.fail(study or deck.study or "decks", deck.part)
            else:
                self.ledger.add(study or deck.study or "decks", outcome, deck.part)
            results[deck.digest] = outcome
        if not keep_going:
            for outcome in results.values():
                if isinstance(outcome, RunError):
                    raise outcome
        return results

    def read(self, decks, study=None, keep_going=False):
        outcomes = self.run(decks, study, keep_going)
        return {d.digest: outcomes[d.digest] if isinstance(outcomes[d.digest], RunError)
                else raw.read(outcomes[d.digest].raw) for d in decks}

    def report(self, stream=sys.stdout):
        for line in self.ledger.lines():
            print(line, file=stream)
