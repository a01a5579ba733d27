import ctypes
import dataclasses
import fcntl
import heapq
import itertools
import os
import re
import resource
import shutil
import signal
import subprocess
import sys
import threading
from concurrent.futures import FIRST_COMPLETED, ProcessPoolExecutor, wait
from dataclasses import dataclass
from pathlib import Path

from . import raw

ERROR_LINE = re.compile(
    r"^\s*error\b|\berror:|simulation\(s\) aborted|timestep too small|singular matrix"
    r"|no such vector|failed!|could not find|unknown subckt|unknown model|cannot open|\bignored\b",
    re.IGNORECASE)
TEMP_LINE = re.compile(r"Doing analysis at TEMP\s*=\s*([-0-9.eE+]+)")
# ngspice keeps the first of two subcircuits of one name and only warns, so mos_tt_stat and then
# mos_tt_mismatch in one deck run plain tt
REDEFINITION = re.compile(r"\bredefinition of\b", re.IGNORECASE)
SPICEINIT = "set num_threads=1\n"
_CLAIMED = {}
# the ngspice process that this worker runs now, which a stop ends
_CURRENT = {}
# every runner of this process with a live pool, so that a stop can end their workers
_LIVE = set()
PR_SET_PDEATHSIG = 1


class RunError(Exception):
    pass


class Stopped(Exception):
    """The run was stopped, and its runner takes no more decks."""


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


_LIBC = ctypes.CDLL(None, use_errno=True)


def _die_with_parent(sig):
    """Asks Linux to send sig to this process when the thread that started it ends."""
    if _LIBC.prctl(PR_SET_PDEATHSIG, int(sig), 0, 0, 0) != 0:
        raise OSError(ctypes.get_errno(), "prctl(PR_SET_PDEATHSIG) failed")


def _ngspice_start():
    # an ngspice whose worker ends, however it ends, is killed with it
    _die_with_parent(signal.SIGKILL)


def _worker_stop(signum, frame):
    # the interrupted code may hold the process's own locks, so the handler only signals and leaves
    found = _CURRENT.get("process")
    if found is not None:
        try:
            os.kill(found.pid, signal.SIGKILL)
        except OSError:
            pass
    os._exit(128 + signum)


def _worker_id(_):
    return os.getpid()


def _worker_start():
    """A pool worker ends with the process that started it and ends its ngspice when it is stopped."""
    signal.signal(signal.SIGINT, signal.SIG_IGN)
    signal.signal(signal.SIGTERM, _worker_stop)
    _die_with_parent(signal.SIGTERM)


def check_log(text, temp, where):
    """temp is the deck's one temperature, or the sequence of every analysis's where the deck steps it."""
    for line in text.splitlines():
        if REDEFINITION.search(line):
            raise RunError(f"{where}: a subcircuit is defined twice, so the deck runs other models than it loads: "
                           f"{line.strip()}")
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
    lock = _CLAIMED[(str(build), os.getpid())][1]
    for stale in ("out.raw", "deck.log", "deck.sp"):
        (folder / stale).unlink(missing_ok=True)
    (folder / "deck.sp").write_text(text)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(folder / "deck.log", "w") as log:
        # ngspice holds the run folder's lock too, so that no other run claims the folder while it writes there
        try:
            process = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=log,
                                       stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                                       env={**os.environ, "OMP_NUM_THREADS": "1"}, pass_fds=(lock.fileno(),),
                                       preexec_fn=_ngspice_start)
        except OSError as error:
            raise RunError(f"deck {digest[:12]}: ngspice is not runnable: {error}") from None
        _CURRENT["process"] = process
        try:
            code = process.wait()
        finally:
            _CURRENT.pop("process", None)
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


class Gate:
    """At most slots decks in flight; a free slot goes to the waiter of the lowest rank, and within a rank to the
    first that asked."""

    def __init__(self, slots):
        self.slots = slots
        self.busy = 0
        self.waiting = []
        self.ticket = itertools.count()
        self.changed = threading.Condition()

    def acquire(self, rank):
        with self.changed:
            mine = (rank, next(self.ticket))
            heapq.heappush(self.waiting, mine)
            try:
                while self.busy >= self.slots or self.waiting[0] != mine:
                    self.changed.wait()
            except BaseException:
                # a waiter stopped while it waits gives up its place, or the ones behind it would wait for ever
                self.waiting.remove(mine)
                heapq.heapify(self.waiting)
                self.changed.notify_all()
                raise
            heapq.heappop(self.waiting)
            self.busy += 1
            self.changed.notify_all()

    def release(self):
        with self.changed:
            self.busy -= 1
            self.changed.notify_all()


class Runner:
    """Runs decks on one pool of worker processes that lives as long as the runner, so that several studies may
    hand it decks from threads of their own while it keeps every core busy.

    rank gives each study's decks their place in the queue (lowest first), so that the studies that others wait
    for run first; a deck that another study has in flight is waited for, not run twice."""

    def __init__(self, build="build", jobs=None, quiet=False, log=print, rank=None):
        self.build = Path(build).resolve()
        self.jobs = jobs or os.cpu_count() or 1
        self.ledger = Ledger()
        self.quiet = quiet
        self.log = log
        self.rank = rank or (lambda study: 0)
        self._lock = threading.Lock()
        self._inline = threading.Lock()
        self._pool = None
        self._stopped = False
        self._gate = Gate(self.jobs)
        self._flight = threading.Lock()
        self._flying = {}

    def _executor(self):
        with self._lock:
            if self._stopped:
                raise Stopped("the run was stopped")
            if self._pool is None:
                self._pool = ProcessPoolExecutor(max_workers=self.jobs, initializer=_worker_start)
                # every worker is started now, from this thread, so that each ends with this process
                list(self._pool.map(_worker_id, range(self.jobs)))
                _LIVE.add(self)
            return self._pool

    def run(self, decks, study=None, keep_going=False):
        """Outcomes by digest. With keep_going a failed deck's entry is its RunError, raised otherwise."""
        unique = {}
        for deck in decks:
            unique.setdefault(deck.digest, deck)
        jobs = {d.digest: (d.text, d.digest, tuple(d.temps) or d.temp, d.vectors, str(self.build),
                           d.transients * d.copies) for d in unique.values()}
        results = {}
        if self.jobs == 1:
            with self._inline:
                for digest, job in jobs.items():
                    results[digest] = self._count(unique[digest], _attempt(simulate, job), study)
        elif jobs:
            pending, shared = {}, set()
            for digest, job in jobs.items():
                future, mine = self._submit(digest, job, self.rank(study or unique[digest].study))
                if not mine:
                    shared.add(digest)
                pending[future] = digest
            left = {}
            for digest in pending.values():
                key = self._progress_key(unique[digest], study)
                left[key] = left.get(key, 0) + 1
            while pending:
                done, _ = wait(pending, return_when=FIRST_COMPLETED)
                for future in done:
                    digest = pending.pop(future)
                    outcome = future.result()
                    if digest in shared and not isinstance(outcome, RunError):
                        # another study ran it, so here it counts as read from the cache
                        outcome = dataclasses.replace(outcome, cached=True, cpu=0.0)
                    results[digest] = self._count(unique[digest], outcome, study)
                    key = self._progress_key(unique[digest], study)
                    left[key] -= 1
                    if not left[key] and key[1]:
                        self._progress(key, sum(left.values()))
        if not keep_going:
            for outcome in results.values():
                if isinstance(outcome, RunError):
                    raise outcome
        return {digest: results[digest] for digest in unique}

    def _submit(self, digest, job, rank):
        """Waits for a free slot in rank order and hands the deck to the pool; a deck that another study has in
        flight is shared instead. Returns the future and whether this call started it."""
        with self._flight:
            found = self._flying.get(digest)
        if found is not None:
            return found, False
        self._gate.acquire(rank)
        try:
            with self._flight:
                found = self._flying.get(digest)
                if found is None:
                    future = self._executor().submit(_attempt, simulate, job)
                    self._flying[digest] = future
        except BaseException:
            self._gate.release()
            raise
        if found is not None:
            self._gate.release()
            return found, False
        future.add_done_callback(lambda done: self._landed(digest, done))
        return future, True

    def _landed(self, digest, future):
        with self._flight:
            if self._flying.get(digest) is future:
                del self._flying[digest]
        self._gate.release()

    @staticmethod
    def _progress_key(deck, study):
        return study or deck.study or "decks", deck.part

    def _progress(self, key, to_do):
        """One line as a part (a cell) of a study finishes its decks of this call."""
        if self.quiet:
            return
        with self._lock:
            row = self.ledger.parts.get(f"{key[0]} {key[1]}", {})
            self.log(f"{key[0]} {key[1]}: {row.get('decks', 0) + row.get('cached', 0)} decks done "
                     f"({row.get('cached', 0)} from cache, {row.get('failed', 0)} failed), {to_do} of this round "
                     f"to do", flush=True)

    def _count(self, deck, outcome, study):
        with self._lock:
            if isinstance(outcome, RunError):
                self.ledger.fail(study or deck.study or "decks", deck.part)
            else:
                self.ledger.add(study or deck.study or "decks", outcome, deck.part)
        return outcome

    def read(self, decks, study=None, keep_going=False):
        outcomes = self.run(decks, study, keep_going)
        return {d.digest: outcomes[d.digest] if isinstance(outcomes[d.digest], RunError)
                else raw.read(outcomes[d.digest].raw) for d in decks}

    def close(self, stop=False):
        """Ends the pool's workers, and with them their ngspice processes; with stop, no deck runs after."""
        with self._lock:
            self._stopped = self._stopped or stop
            pool, self._pool = self._pool, None
            _LIVE.discard(self)
        if pool is None:
            return
        workers = list(getattr(pool, "_processes", {}).values())
        for worker in workers:
            if worker.is_alive():
                worker.terminate()
        for worker in workers:
            worker.join(10)
        pool.shutdown(wait=False, cancel_futures=True)

    def report(self, stream=sys.stdout):
        for line in self.ledger.lines():
            print(line, file=stream)


def stop_all():
    """Ends every live runner's workers and their ngspice processes; a run that is stopped calls this."""
    for runner in list(_LIVE):
        runner.close(stop=True)


def _stop_signal(signum, frame):
    raise KeyboardInterrupt(f"signal {signum}")


def handle_stop():
    """A SIGTERM stops the run as an interrupt does, so that it ends its own ngspice processes."""
    signal.signal(signal.SIGTERM, _stop_signal)
