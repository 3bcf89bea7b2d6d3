# ngspice worker pool

import fcntl
import hashlib
import inspect
import os
import queue
import re
import signal
import subprocess
import sys
import threading
import time
from pathlib import Path

from opvar.spice import BUILD
from opvar.spice import cache as spice_cache

LOG_TAIL = 20

# A bound for a hung run only. The longest good runs (59-stage rings) take
# minutes, and CI must still end well inside its hour.
TIME_LIMIT = 900

# Lines that mark a failed run. Notes, warnings and gmin or source stepping
# messages are left alone, because ngspice prints them on good runs too.
FAILURE = re.compile(
    r"^\s*(error\b|fatal\b|doanalyses:)"
    r"|timestep too small"
    r"|simulation\(s\) aborted"
    r"|simulation interrupted"
    r"|no simulations run",
    re.IGNORECASE | re.MULTILINE,
)


class RunError(Exception):
    def __init__(self, deck: str, tail: str, reason: str = "ngspice run failed"):
        super().__init__(deck, tail)
        self.deck = deck
        self.tail = tail
        self.reason = reason

    def __str__(self) -> str:
        return f"{self.deck}: {self.reason}\n{self.tail}"


def code_version(*modules: str) -> str:
    """Hash of the source of the named modules, for use as a measurement code version."""
    digest = hashlib.sha256()
    for name in modules:
        module = sys.modules.get(name) or __import__(name, fromlist=["_"])
        digest.update(name.encode() + b"\0" + inspect.getsource(module).encode())
    return digest.hexdigest()[:16]


def measure_identity(measure) -> tuple[dict, str]:
    """Settings and code version that a cached measurement is keyed on."""
    settings = getattr(measure, "settings", None)
    version = getattr(measure, "version", None)
    if not isinstance(settings, dict) or not isinstance(version, str) or not version:
        raise ValueError(
            f"{measure!r} has no 'settings' dict and 'version' string, so its results cannot be cached")

    # Key the source of the measurement's own module
    module = getattr(type(measure), "__module__", None)
    if module == "__main__":
        spec = getattr(sys.modules["__main__"], "__spec__", None)
        module = spec.name if spec else None
    if not module or module == "builtins":
        raise ValueError(f"{measure!r} is defined in no importable module, so its code cannot be keyed")
    try:
        own = code_version(module)
    except (ImportError, OSError, TypeError) as error:
        raise ValueError(f"the source of {module}, which defines {measure!r}, cannot be read: {error}") from None
    return settings, f"{version}+{module}:{own}"


def deck_key(deck, kit, measure) -> str:
    settings, version = measure_identity(measure)
    return spice_cache.key(deck, kit, settings, version)


def default_workers() -> int:
    text = os.environ.get("OPVAR_WORKERS")
    if text is None:
        return len(os.sched_getaffinity(0))
    try:
        workers = int(text)
    except ValueError:
        raise ValueError(f"OPVAR_WORKERS must be an integer, not {text!r}") from None
    if workers < 1:
        raise ValueError(f"OPVAR_WORKERS must be at least 1, not {workers}")
    return workers


def failure(log: str) -> str | None:
    """First line of an ngspice log that shows a failed run."""
    match = FAILURE.search(log)
    if not match:
        return None
    start = log.rfind("\n", 0, match.start()) + 1
    end = log.find("\n", match.end())
    return log[start:end if end >= 0 else len(log)].strip()


def tail(text: str, count: int = LOG_TAIL) -> str:
    return "\n".join(text.splitlines()[-count:])


class Worker:
    """One run folder per kit, locked for the life of the worker."""

    def __init__(self, root: Path, kits: dict):
        self.root = root
        self.kits = kits
        self.folders: dict[str, Path] = {}
        self.locks = []

    def folder(self, kit_name: str) -> Path:
        if kit_name in self.folders:
            return self.folders[kit_name]
        base = self.root / kit_name
        base.mkdir(parents=True, exist_ok=True)

        # Take the first folder that no other worker holds
        number = 0
        while True:
            folder = base / f"w{number:02d}"
            folder.mkdir(exist_ok=True)
            lock = open(folder / ".lock", "w")
            try:
                fcntl.flock(lock, fcntl.LOCK_EX | fcntl.LOCK_NB)
                break
            except BlockingIOError:
                lock.close()
                number += 1
        self.locks.append(lock)
        (folder / ".spiceinit").write_text(self.kits[kit_name].spiceinit_text())
        self.folders[kit_name] = folder
        return folder

    def release(self) -> None:
        for lock in self.locks:
            fcntl.flock(lock, fcntl.LOCK_UN)
            lock.close()
        self.locks = []

    def simulate(self, deck) -> tuple[Path, str, float]:
        """Run ngspice on one deck and return its raw file, log tail and CPU seconds."""
        folder = self.folder(deck.kit)
        deck_path = folder / "deck.sp"
        log_path = folder / "deck.log"
        raw_path = folder / "out.raw"
        raw_path.unlink(missing_ok=True)
        deck_path.write_text(deck.text)

        # Start a session of its own, to end any shell that the deck started on a time-out too
        environment = dict(os.environ, OMP_NUM_THREADS="1")
        limit = TIME_LIMIT
        try:
            with open(log_path, "w") as log:
                process = subprocess.Popen(["ngspice", "-b", deck_path.name], cwd=folder, env=environment,
                                           stdin=subprocess.DEVNULL, stdout=log, stderr=subprocess.STDOUT,
                                           start_new_session=True)
                code, seconds = _wait(process, limit)
        except OSError as error:
            raise RunError(deck.name, "", f"cannot start ngspice: {error}") from error
        text = log_path.read_text(errors="replace")

        if code is None:
            raise RunError(deck.name, tail(text), f"ngspice did not finish within {limit} s and was stopped")
        if code != 0:
            raise RunError(deck.name, tail(text), f"ngspice exited with code {code}")
        line = failure(text)
        if line is not None:
            raise RunError(deck.name, tail(text), f"ngspice reported '{line}'")
        if not raw_path.is_file() or raw_path.stat().st_size == 0:
            raise RunError(deck.name, tail(text), f"ngspice wrote no {raw_path.name}")
        return raw_path, tail(text), seconds


def _wait(process: subprocess.Popen, limit: float) -> tuple[int | None, float]:
    """Exit code (None after a time-out) and user plus system CPU seconds of one run.

    The child is reaped with os.wait4 to read its own resource usage, which the
    process-wide RUSAGE_CHILDREN cannot give while other workers run.
    """
    expired = threading.Event()

    def stop() -> None:
        expired.set()
        try:
            os.killpg(process.pid, signal.SIGKILL)
        except ProcessLookupError:
            pass

    timer = threading.Timer(limit, stop)
    timer.start()
    try:
        _, status, usage = os.wait4(process.pid, 0)
    finally:
        timer.cancel()
    process.returncode = os.waitstatus_to_exitcode(status)
    if expired.is_set():
        return None, usage.ru_utime + usage.ru_stime
    return process.returncode, usage.ru_utime + usage.ru_stime


def _load_kits(decks, kit) -> dict:
    from opvar.kits import load_kit

    kits = {}
    for deck in decks:
        if deck.kit in kits:
            continue
        if kit is not None and kit.name == deck.kit:
            kits[deck.kit] = kit
        else:
            kits[deck.kit] = load_kit(deck.kit)
    return kits


def run(decks, measure, workers=None, cache=None, label="", kit=None, root=None) -> list[dict]:
    """Simulate and measure every deck, in parallel, and return the measurements in deck order.

    A cache that is closed (a replay of recorded decks) must hold every deck, and one
    with a note method is told the key, measurement, CPU seconds and label of each.
    """
    decks = list(decks)
    names = [deck.name for deck in decks]
    if len(set(names)) != len(names):
        repeated = sorted({name for name in names if names.count(name) > 1})
        raise ValueError(f"deck names repeat: {', '.join(repeated)}")
    workers = default_workers() if workers is None else int(workers)
    if workers < 1:
        raise ValueError(f"workers must be at least 1, not {workers}")
    root = Path(root) if root else BUILD / "run"
    kits = _load_kits(decks, kit)
    prefix = f"{label} " if label else ""
    total = len(decks)
    results: list = [None] * total
    spent: list = [None] * total
    done = 0

    def report(name: str, note: str) -> None:
        nonlocal done
        done += 1
        print(f"{prefix}[{done}/{total}] {name} {note}", flush=True)

    # Take cached results first
    keys = [None] * total
    pending = []
    if cache is not None:
        settings, version = measure_identity(measure)
    for index, deck in enumerate(decks):
        if cache is not None:
            keys[index] = spice_cache.key(deck, kits[deck.kit], settings, version)
            entry = cache.get(keys[index])
            if entry is not None:
                if "measurement" not in entry:
                    raise spice_cache.CacheError(f"cache entry of {deck.name} has no measurement")
                results[index] = entry["measurement"]
                spent[index] = entry.get("seconds")
                report(deck.name, "cached")
                continue
            if getattr(cache, "closed", False):
                raise spice_cache.CacheError(f"{deck.name}: deck key {keys[index]} is not in {cache}")
        pending.append(index)
    if not pending:
        return _noted(cache, decks, keys, results, spent, label)

    jobs: queue.Queue = queue.Queue()
    for index in pending:
        jobs.put(index)
    finished: queue.Queue = queue.Queue()
    stop = threading.Event()

    def work() -> None:
        worker = Worker(root, kits)
        try:
            while not stop.is_set():
                try:
                    index = jobs.get_nowait()
                except queue.Empty:
                    return
                deck = decks[index]
                start = time.perf_counter()
                try:
                    raw_path, log_tail, seconds = worker.simulate(deck)
                    try:
                        value = measure(raw_path, deck)
                    finally:
                        raw_path.unlink(missing_ok=True)
                    if not isinstance(value, dict):
                        raise TypeError(f"{deck.name}: measurement returned {type(value).__name__}, not dict")
                    if cache is not None:
                        cache.put(keys[index], {"measurement": value, "log": log_tail.splitlines(),
                                                "seconds": seconds})
                except BaseException as error:
                    if not isinstance(error, RunError):
                        error.add_note(f"while measuring deck {deck.name}")
                    stop.set()
                    finished.put((index, error, 0.0, 0.0))
                    return
                finished.put((index, value, time.perf_counter() - start, seconds))
        finally:
            worker.release()

    threads = [threading.Thread(target=work, daemon=True) for _ in range(min(workers, len(pending)))]
    for thread in threads:
        thread.start()

    # Collect results as they finish
    errors = []
    while any(thread.is_alive() for thread in threads) or not finished.empty():
        try:
            index, value, seconds, cpu = finished.get(timeout=0.5)
        except queue.Empty:
            continue
        if isinstance(value, BaseException):
            errors.append(value)
            continue
        results[index] = value
        spent[index] = cpu
        report(decks[index].name, f"{seconds:.1f} s")
    for thread in threads:
        thread.join()
    if errors:
        raise errors[0]
    missing = [decks[index].name for index in pending if results[index] is None]
    if missing:
        raise RuntimeError(f"{len(missing)} decks were not run: {', '.join(missing[:5])}")
    return _noted(cache, decks, keys, results, spent, label)


def _noted(cache, decks, keys, results, spent, label) -> list[dict]:
    note = getattr(cache, "note", None)
    if note is not None:
        for deck, key, result, seconds in zip(decks, keys, results, spent):
            note(deck, key, result, seconds, label)
    return results
