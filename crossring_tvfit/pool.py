import concurrent.futures
import contextlib
import hashlib
import itertools
import json
import os
import re
import shutil
import signal
import socket
import subprocess
import sys
import threading
import time
from collections.abc import Callable
from concurrent.futures import CancelledError
from concurrent.futures.process import BrokenProcessPool
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import frequency, kit
from .raw import RawFileError, read_raw


class JobFailed(RuntimeError):
    """A run that did not end by itself, or whose inputs or outputs were unusable; never cached."""


class JobCut(JobFailed):
    """A run ended from outside (a kill signal to ngspice), which says nothing of the deck."""


# signals that an operator, a supervisor or the OOM killer sends; any other signal is ngspice crashing on the deck
CUT_SIGNALS = {signal.SIGKILL, signal.SIGTERM, signal.SIGINT, signal.SIGHUP, signal.SIGQUIT}


@dataclass
class Job:
    name: str
    deck: str
    extract: dict
    info: dict = field(default_factory=dict)


_include = re.compile(r"^[ \t]*\.(lib|include|inc)[ \t]+(\"[^\"]+\"|'[^']+'|\S+)(?:[ \t]+(\S+))?", re.I | re.M)


def _unquote(text: str) -> str:
    return text.strip("\"'")


def _section_text(path: Path, section: str) -> str:
    lines = path.read_text(errors="replace").splitlines()
    inside, kept = False, []
    for line in lines:
        words = line.split()
        if not inside and len(words) == 2 and words[0].lower() == ".lib" and words[1].lower() == section.lower():
            inside = True
            continue
        if inside and words and words[0].lower() == ".endl":
            return "\n".join(kept)
        if inside:
            kept.append(line)
    raise JobFailed(f"section {section} not found in {path}")


RACY_NS = 2_000_000_000


def _remembered(memo: dict, path: Path, detail, read):
    """Value read from a file, kept while its inode, size, mtime and ctime all stay the same."""
    status = path.stat()
    token = (str(path), detail, status.st_dev, status.st_ino, status.st_size, status.st_mtime_ns, status.st_ctime_ns)
    if token in memo:
        return memo[token]
    value = read()

    # an edit within the file system's timestamp resolution keeps every stamp, so a file changed
    # in the last two seconds is read again on every use
    if time.time_ns() - max(status.st_mtime_ns, status.st_ctime_ns) > RACY_NS:
        memo[token] = value
    return value


_texts: dict[tuple, str] = {}


def _file_text(path: Path, section: str | None) -> str:
    """A model file's text, or one of its sections."""
    return _remembered(_texts, path, section,
                       lambda: _section_text(path, section) if section else path.read_text(errors="replace"))


def included_files(text: str, base: Path, seen: dict | None = None) -> dict[str, Path]:
    """Every file a deck reads, followed through .lib sections and .include."""
    seen = {} if seen is None else seen
    for match in _include.finditer(text):
        kind, target, section = match.group(1).lower(), _unquote(match.group(2)), match.group(3)
        if kind == "lib" and section is None:
            continue
        path = Path(target)
        if not path.is_absolute():
            path = base / path
        if not path.is_file():
            raise JobFailed(f"missing input: {path}")

        # labels keep symbolic links, so that a kit reached through a link still maps onto $PDK_ROOT
        path = Path(os.path.abspath(path))
        label = f"{path}" + (f" {section}" if kind == "lib" else "")
        if label in seen:
            continue
        seen[label] = path
        included_files(_file_text(path, section if kind == "lib" else None), path.parent, seen)
    return seen


# a root matches as whole path components only, so that /x/proj leaves /x/proj-pdk and /x/projects alone
_word_start = r"(?<![^\s\"'])"
_word_end = r"(?=[/\s\"']|\Z)"
_tokens = re.compile(rf"{_word_start}(\$PDK_ROOT|\$ROOT){_word_end}")


def _spellings(value: str) -> set[str]:
    """A root as os.path.abspath writes it and, where that drops a .. component, as pathlib keeps it."""
    return {spelling for spelling in (os.path.abspath(value), str(Path(value))) if os.path.isabs(spelling)}


def _root_tokens() -> dict[str, str]:
    tokens = {}
    for value, token in ((str(kit.project_root()), "$ROOT"), (os.environ.get("PDK_ROOT", ""), "$PDK_ROOT")):
        if value:
            for spelling in _spellings(value):
                tokens.setdefault(spelling, token)
    return tokens


def _normalise(text: str, tokens: dict[str, str] | None = None) -> str:
    """The project root and PDK_ROOT in a deck, a label or a file replaced by $ROOT and $PDK_ROOT."""
    tokens = _root_tokens() if tokens is None else tokens
    if not tokens:
        return text

    # the longer root goes first, because one root may lie inside the other
    roots = "|".join(re.escape(spelling) for spelling in sorted(tokens, key=len, reverse=True))
    return re.sub(rf"{_word_start}({roots}){_word_end}", lambda match: tokens[match.group(1)], text)


def _localise(text: str) -> str:
    """The tokens of _normalise replaced by this machine's own project root and PDK_ROOT."""
    def root(match: re.Match) -> str:
        return os.path.abspath(kit.pdk_root() if match.group(1) == "$PDK_ROOT" else kit.project_root())

    return _tokens.sub(root, text)


_digests: dict[tuple, str] = {}


def _portable_digest(path: Path, tokens: dict[str, str]) -> str:
    data = path.read_bytes()
    if any(spelling.encode() in data for spelling in tokens):
        data = _normalise(data.decode("utf-8", "surrogateescape"), tokens).encode("utf-8", "surrogateescape")
    return hashlib.sha256(data).hexdigest()


def file_digest(path: Path) -> str:
    """SHA-256 of a file with the roots replaced as in the deck, because the generated model files name the kit's
    files by absolute path."""
    tokens = _root_tokens()
    return _remembered(_digests, path, tuple(sorted(tokens.items())), lambda: _portable_digest(path, tokens))


def read_inputs(deck: str) -> dict[str, str]:
    """SHA-256 of every file the deck reads, by normalised label."""
    files = included_files(deck, kit.project_root())
    return {_normalise(label): file_digest(path) for label, path in sorted(files.items())}


def input_status(deck: str) -> dict[str, tuple]:
    """Device, inode, size, mtime and ctime of every file the deck reads, by normalised label."""
    files = included_files(deck, kit.project_root())
    status = {}
    for label, path in sorted(files.items()):
        stat = path.stat()
        status[_normalise(label)] = (stat.st_dev, stat.st_ino, stat.st_size, stat.st_mtime_ns, stat.st_ctime_ns)
    return status


def differing_labels(before: dict, after: dict) -> list[str]:
    return sorted(label for label in before.keys() | after.keys() if before.get(label) != after.get(label))


def key_record(job: Job) -> dict:
    return {
        "deck": _normalise(job.deck),
        "extract": job.extract,
        "files": read_inputs(job.deck),
        "ngspice": kit.ngspice_version(),
        "crossing": frequency.CROSSING_VERSION,
    }


def record_key(record: dict) -> str:
    return hashlib.sha256(json.dumps(record, sort_keys=True).encode()).hexdigest()


def job_key(job: Job) -> str:
    return record_key(key_record(job))


def cache_dir() -> Path:
    return kit.project_root() / "build" / "cache"


def cache_path(key: str) -> Path:
    return cache_dir() / key[:2] / f"{key}.json"


def read_cache(key: str) -> dict | None:
    path = cache_path(key)
    if not path.is_file():
        return None
    try:
        entry = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError):
        path.unlink()
        return None
    if not isinstance(entry, dict) or entry.get("key") != key or "files" not in entry:
        path.unlink()
        return None
    return entry


def write_cache(entry: dict) -> None:
    path = cache_path(entry["key"])
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_suffix(f".tmp{os.getpid()}")
    partial.write_text(json.dumps(entry))
    os.replace(partial, path)


def _error_lines(text: str) -> str | None:
    lines = [line.strip() for line in text.splitlines() if re.search(r"\berror\b|fatal|aborted|too small", line, re.I)]
    return "\n".join(lines)[-2000:] or None


def _extract_file(path: Path, spec: dict) -> dict:
    plots = read_raw(path)
    if len(plots) != 1:
        raise RawFileError(f"{path}: expected one plot, found {len(plots)}")
    plot = plots[0]
    result: dict = {"points": len(plot.data["time"]) if "time" in plot.data else 1}
    time_axis = plot.data.get("time")
    if "stop" in spec and (time_axis is None or time_axis[-1] < spec["stop"] * (1 - 1e-9)):
        reached = "nothing" if time_axis is None else f"{time_axis[-1]:.4g} s"
        return {"missing": f"transient stopped at {reached} of {spec['stop']:.4g} s"}

    for vector, level in spec.get("crossings", []):
        rising, falling = frequency.crossings(time_axis, plot.vector(vector), level)
        result.setdefault("crossings", {})[f"{vector}@{level:.9g}"] = {"rise": rising.tolist(), "fall": falling.tolist()}

    if "levels" in spec:
        levels = spec["levels"]
        rising, _ = frequency.crossings(time_axis, plot.vector(levels["edge"]), levels["level"])
        waveforms = {vector: plot.vector(vector) for vector in levels["vectors"]}
        result["levels"] = {"time": frequency.settled_time(rising),
                            "values": frequency.settled_levels(time_axis, waveforms, rising, levels["supply"])}

    if "readback" in spec:
        result["readback"] = {}
        for label, vector in spec["readback"].items():
            values = plot.vector(vector)
            result["readback"][label] = [float(values.min()), float(values.max())]

    for vector, start, stop in spec.get("integrals", []):
        values = plot.vector(vector)
        mask = (time_axis >= start) & (time_axis <= stop)
        grid = np.concatenate(([start], time_axis[mask], [stop]))
        samples = np.interp(grid, time_axis, values)
        result.setdefault("integrals", {})[f"{vector}@{start:.9g}:{stop:.9g}"] = float(np.trapezoid(samples, grid))

    for vector in spec.get("values", []):
        result.setdefault("values", {})[vector] = float(plot.vector(vector)[-1])
    return result


STOP_POLL_SECONDS = 0.5
EXIT_POLL_SECONDS = 0.02


def _ngspice(job: Job, folder: Path, log, stopped: Callable[[], bool] | None) -> tuple[int, float]:
    """Return code and CPU time (user plus system) of the ngspice process as the kernel gives them at its exit."""
    # -n leaves out any .spiceinit, which can change the integration method and so the result but not the key
    command = ["ngspice", "-n", "-b", "deck.sp"]
    options = {"cwd": folder, "stdin": subprocess.DEVNULL, "stdout": log, "stderr": subprocess.STDOUT,
               "env": {**os.environ, "OMP_NUM_THREADS": "1"}}

    # ngspice leads its own process group under a client's stop, so that the stop ends it with its children
    grouped = stopped is not None
    process = subprocess.Popen(command, **options, **({"process_group": 0} if grouped else {}))

    # the child is reaped here with os.wait4, because Popen.wait discards its resource usage
    try:
        polled = time.monotonic()
        while True:
            pid, status, usage = os.wait4(process.pid, os.WNOHANG if grouped else 0)
            if pid:
                process.returncode = os.waitstatus_to_exitcode(status)
                return process.returncode, usage.ru_utime + usage.ru_stime
            time.sleep(EXIT_POLL_SECONDS)
            if time.monotonic() - polled >= STOP_POLL_SECONDS:
                polled = time.monotonic()
                if stopped():
                    raise JobFailed(f"{job.name}: ngspice stopped by an interrupt of the client")
    finally:
        if process.returncode is None:
            try:
                if grouped:
                    os.killpg(process.pid, signal.SIGKILL)
                else:
                    process.kill()
            except ProcessLookupError:
                pass
            process.wait()


def run_job(job: Job, runs: Path, stopped: Callable[[], bool] | None = None) -> dict:
    """One deck in its own run folder; with stopped given, ngspice is killed as soon as stopped() is true."""
    folder = runs / job.name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / "deck.sp").write_text(job.deck)

    started = time.monotonic()
    with open(folder / "ngspice.log", "w") as log:
        returncode, cpu_seconds = _ngspice(job, folder, log, stopped)
    seconds = time.monotonic() - started
    if returncode < 0:
        number = -returncode
        try:
            label = f"{number} ({signal.Signals(number).name})"
        except ValueError:
            label = f"{number}"
        if number in CUT_SIGNALS:
            raise JobCut(f"{job.name}: ngspice ended by signal {label}")
        raise JobFailed(f"{job.name}: ngspice ended by signal {label}")
    output = (folder / "ngspice.log").read_text(errors="replace")

    entry = {"returncode": returncode, "error": _error_lines(output), "files": {}, "seconds": round(seconds, 3),
             "cpu_seconds": round(cpu_seconds, 3), "ngspice": kit.ngspice_release()}
    usage = re.search(r"Total analysis time \(seconds\)\s*=\s*([\d.]+)", output)
    if usage:
        entry["analysis_seconds"] = float(usage.group(1))
    for name, spec in job.extract.items():
        path = folder / name
        if not path.is_file():
            entry["files"][name] = {"missing": f"ngspice wrote no {name}"}
            continue
        try:
            entry["files"][name] = _extract_file(path, spec)
        except RawFileError as error:
            raise JobFailed(f"{job.name}: unusable raw file: {error}") from error
        except ValueError as error:
            entry["files"][name] = {"missing": f"{name}: {error}"}
    return entry


class Stopped(KeyboardInterrupt):
    """SIGTERM or SIGHUP, which stops a pool as an interrupt does."""

    def __init__(self, number: int):
        super().__init__(number)
        self.signal = signal.Signals(number)


STOP_SIGNALS = (signal.SIGTERM, signal.SIGHUP)
_stopping = False
_held: int | None = None


def _raise_stopped(number: int, frame) -> None:
    global _stopping, _held
    # a second signal would cut short the stop that the first one started
    if _stopping:
        _held = _held or number
        return
    _stopping = True
    raise Stopped(number)


@contextlib.contextmanager
def _stopping_pool():
    """The block runs with SIGTERM and SIGHUP held back. After a stop that no signal began (an exception in the
    run), the flag is cleared again and a signal held back meanwhile is raised as Stopped."""
    global _stopping, _held
    if _stopping:
        yield
        return
    _stopping, _held = True, None
    try:
        yield
    finally:
        held, _stopping, _held = _held, False, None
    if held is not None:
        raise Stopped(held)


@contextlib.contextmanager
def stop_on_signals():
    """SIGTERM and SIGHUP raise Stopped in the main thread while the block runs, and the handlers found at its start
    are put back at its end. A signal that is ignored at the start (SIGHUP under nohup) stays ignored."""
    global _stopping
    if threading.current_thread() is not threading.main_thread():
        yield
        return

    # a guard inside another one starts a new run, so a stop that the caller caught is over
    if any(signal.getsignal(number) is _raise_stopped for number in STOP_SIGNALS):
        _stopping = False
        yield
        return

    previous = {}
    for number in STOP_SIGNALS:
        handler = signal.getsignal(number)
        if handler is not None and handler != signal.SIG_IGN:
            previous[number] = handler
    _stopping = False
    try:
        for number in previous:
            signal.signal(number, _raise_stopped)
        yield
    finally:
        for number, handler in previous.items():
            signal.signal(number, handler)


def _start_worker() -> None:
    # each worker leads its own process group, so that the pool stops it together with its ngspice
    # run, and a terminal interrupt reaches only the parent, which stops the pool itself
    os.setpgid(0, 0)
    os.environ["OMP_NUM_THREADS"] = "1"

    # a forked worker inherits the parent's handlers, and a broken pool ends its workers with SIGTERM
    for number in STOP_SIGNALS:
        if signal.getsignal(number) is _raise_stopped:
            signal.signal(number, signal.SIG_DFL)


def unchanged_inputs(deck: str, before: dict, during: str) -> dict:
    """Status of the deck's inputs now; JobFailed when it differs from before."""
    try:
        now = input_status(deck)
    except (JobFailed, kit.KitError, OSError) as error:
        raise JobFailed(f"inputs changed while the deck {during}: {error}") from None
    touched = differing_labels(before, now)
    if touched:
        raise JobFailed(f"inputs changed while the deck {during}: {', '.join(touched)} changed on disk")
    return now


def _worker(job: Job, runs: str, key: str, submitted: dict) -> dict:
    # a deck whose inputs changed in the queue is refused before ngspice starts, so that one rewrite of a
    # model file costs no full runs of the decks queued behind it
    started = unchanged_inputs(job.deck, submitted, "waited")
    entry = run_job(job, Path(runs))
    unchanged_inputs(job.deck, started, "ran")
    entry["key"] = key
    return entry


def _remote_worker(job: Job, runs: str, stop, expected: dict) -> dict:
    """A job on a Dask worker, with the worker's own ngspice -v and the digests of what the deck read. The deck
    does not run when these already differ from expected, the key's record."""
    from distributed import get_worker

    report = {"entry": None, "files": {}, "changed": [], "unreadable": None, "worker": get_worker().address}
    try:
        report["ngspice"] = kit.read_ngspice_version()
    except kit.KitError as error:
        report["ngspice"] = str(error)
    try:
        deck = _localise(job.deck)
        status = input_status(deck)
        before = read_inputs(deck)
    except (JobFailed, kit.KitError, OSError) as error:
        report["unreadable"] = str(error)
        return report
    if report["ngspice"] != expected["ngspice"] or before != expected["files"]:
        report["files"] = before
        return report

    report["entry"] = run_job(Job(job.name, deck, job.extract), Path(_localise(runs)), stop.is_set)
    report["files"] = read_inputs(deck)
    report["changed"] = sorted(set(differing_labels(before, report["files"]))
                               | set(differing_labels(status, input_status(deck))))
    return report


def _differing_line(ours: str, theirs: str) -> tuple[str, str]:
    if kit.release_line(ours) != kit.release_line(theirs):
        return kit.release_line(ours) or "", kit.release_line(theirs) or ""
    for first, second in itertools.zip_longest(ours.splitlines(), theirs.splitlines(), fillvalue=""):
        if first != second:
            return first.strip("* ").strip(), second.strip("* ").strip()
    return "", ""


def environment_mismatch(record: dict, report: dict) -> str | None:
    """What a worker's ngspice and input files show that differs from the key's record."""
    problems = []
    if report["ngspice"] != record["ngspice"]:
        ours, theirs = _differing_line(record["ngspice"], report["ngspice"])
        problems.append(f"ngspice -v gives '{theirs}' on the worker and '{ours}' in the key")
    if report["unreadable"]:
        problems.append(f"the worker cannot read the deck's inputs: {report['unreadable']}")
        return "; ".join(problems)

    for label in sorted(record["files"].keys() | report["files"].keys()):
        ours, theirs = record["files"].get(label), report["files"].get(label)
        if theirs is None:
            problems.append(f"{label} was not read on the worker")
        elif ours is None:
            problems.append(f"{label} was read on the worker but is not in the key")
        elif ours != theirs:
            problems.append(f"{label} has SHA-256 {theirs[:12]} on the worker and {ours[:12]} in the key")
    problems.extend(f"{label} changed on the worker while the deck ran" for label in report["changed"])
    return "; ".join(problems) or None


TIMING_FIELDS = ("seconds", "cpu_seconds", "analysis_seconds")


def entry_differences(name: str, first: dict, second: dict) -> list[str]:
    """Fields of two cache entries that differ, timing fields aside; equal floats must be equal bit for bit."""
    if not isinstance(first, dict) or not isinstance(second, dict):
        return [f"{name}: an entry is missing"]
    problems = [f"{name}: {entry['failed']}" for entry in (first, second) if "failed" in entry]
    if problems:
        return problems
    keys = (first.keys() | second.keys()) - set(TIMING_FIELDS)
    for field in sorted(keys):
        if json.dumps(first.get(field), sort_keys=True) != json.dumps(second.get(field), sort_keys=True):
            problems.append(f"{name}: {field} differs")
    if not first.get("files"):
        problems.append(f"{name}: the entries hold no simulator output")
    return problems


def is_cut(error: Exception) -> bool:
    """An error that tells of a deck stopped from outside, not of the deck itself."""
    return isinstance(error, (JobCut, BrokenProcessPool, CancelledError))


def worker_death(future) -> tuple[int, str] | None:
    """Attempts of a Dask future whose workers died while running it, and the address of the last such worker."""
    if future.status != "error":
        return None
    from distributed.scheduler import KilledWorker

    error = future.exception()
    if not isinstance(error, KilledWorker):
        return None

    # a scheduler that allows failures has already run the task again on as many other workers
    return error.allowed_failures + 1, error.last_worker.address


def _stop_workers(processes: list) -> None:
    for process in processes:
        try:
            os.killpg(process.pid, signal.SIGKILL)
        except (ProcessLookupError, PermissionError):
            pass
        process.kill()


class SchedulerError(RuntimeError):
    """A Dask scheduler that cannot be used; no job was run."""


def local_cores() -> int:
    """Cores that this process and the ngspice runs it starts may use."""
    # the affinity mask and not os.cpu_count(), because ngspice inherits the mask, so that under
    # taskset -c 2-7 six cores are there to share however many the machine has
    return len(os.sched_getaffinity(0))


def _worker_host() -> tuple[str, list[int]]:
    return socket.gethostname(), sorted(os.sched_getaffinity(0))


def host_load(threads: dict[str, int], placed: dict[str, tuple[str, list[int]]]) -> dict[str, tuple[int, int]]:
    """Worker threads and cores by host, from the threads of every worker and its host and affinity. The cores of
    a host are those that any of its workers may use."""
    missing = sorted(set(threads) ^ set(placed))
    if missing:
        raise SchedulerError(f"workers {', '.join(missing)} came or went while their cores were counted")
    hosts: dict[str, tuple[int, set]] = {}
    for address, count in threads.items():
        host, cpus = placed[address]
        total, cores = hosts.get(host, (0, set()))
        hosts[host] = (total + count, cores | set(cpus))
    return {host: (total, len(cores)) for host, (total, cores) in sorted(hosts.items())}


def oversubscribed(hosts: dict[str, tuple[int, int]]) -> list[str]:
    return [f"{host} has {threads} worker thread(s) on {cores} core(s)"
            for host, (threads, cores) in hosts.items() if threads > cores]


CONNECT_SECONDS = 20
POLL_SECONDS = 2
WORKERLESS_SECONDS = 60
KILLING_ATTEMPTS = 2


class Pool:
    def __init__(self, workers: int | None = None, use_cache: bool = True, runs: Path | None = None,
                 quiet: bool = False, store: bool | None = None, scheduler: str | None = None):
        self.workers = workers or local_cores()
        self.use_cache = use_cache
        self.store = use_cache if store is None else store
        self.runs = runs or kit.project_root() / "build" / "runs"
        self.quiet = quiet
        self.scheduler = scheduler
        if scheduler is not None and not scheduler.strip():
            raise SchedulerError("the Dask scheduler address is empty")
        self.ran = 0
        self.cached = 0
        self.ran_keys: set[str] = set()
        self.cpu_seconds = 0.0
        self.cpu_unknown = 0
        self.on_final: Callable[[Job, dict], None] | None = None

    def run(self, jobs: list[Job], on_final: Callable[[Job, dict], None] | None = None) -> dict[str, dict]:
        """Entries by job name; a failed job gives {"failed": reason} and is not cached, and one stopped from
        outside (a kill signal, a dead local worker) also has "cut": True. on_final(job, entry) is called in this
        process for every other job, as soon as its entry is read from the cache or stored. SIGTERM and SIGHUP stop
        the run as an interrupt does and raise Stopped."""
        names = [job.name for job in jobs]
        if len(set(names)) != len(names):
            raise ValueError("job names must be unique: each job has its own run folder")
        self.on_final = on_final
        try:
            with stop_on_signals():
                return self._run(jobs)
        finally:
            self.on_final = None

    def _run(self, jobs: list[Job]) -> dict[str, dict]:
        results: dict[str, dict] = {}
        pending = []
        for job in jobs:
            try:
                status = input_status(job.deck)
                record = key_record(job)
            except (JobFailed, kit.KitError, OSError) as error:
                results[job.name] = {"failed": str(error)}
                continue
            key = record_key(record)
            entry = read_cache(key) if self.use_cache else None
            if entry is not None:
                results[job.name] = entry
                self.cached += 1
                if self.on_final:
                    self.on_final(job, entry)
            else:
                pending.append((job, key, record, status))

        total = len(pending)
        self.ran += total
        if not total:
            return results
        if self.scheduler:
            self._run_remote(pending, results, len(jobs) - total)
        else:
            self._run_local(pending, results, len(jobs) - total)
        return results

    def _run_local(self, pending: list, results: dict, cached: int) -> None:
        total = len(pending)
        self._progress(f"running {total} deck(s) on {min(self.workers, total)} worker(s), {cached} from cache")
        executor = concurrent.futures.ProcessPoolExecutor(max_workers=min(self.workers, total),
                                                          initializer=_start_worker)
        futures = {}
        try:
            for job, key, _, status in pending:
                futures[executor.submit(_worker, job, str(self.runs), key, status)] = (job, key, None)
            processes = list((executor._processes or {}).values())
            for finished, future in enumerate(concurrent.futures.as_completed(futures), 1):
                self._finish(future.result, *futures[future], results, f"[{finished}/{total}]")
        except BaseException as error:
            with _stopping_pool():
                self._stop(executor, futures, results, error)
            raise

        # a broken pool only terminates its workers, so the ngspice runs left in their groups are killed here
        if executor._broken:
            _stop_workers(processes)
        executor.shutdown()

    def _connect(self):
        try:
            from distributed import Client
        except ImportError as error:
            raise SchedulerError("--scheduler needs the distributed package (requirements.txt)") from error
        try:
            client = Client(self.scheduler, timeout=CONNECT_SECONDS, set_as_default=False)
        except (OSError, TimeoutError, ValueError) as error:
            raise SchedulerError(f"no Dask scheduler answers at {self.scheduler}: {error}") from error
        try:
            client.wait_for_workers(1, timeout=CONNECT_SECONDS)
        except TimeoutError as error:
            client.close()
            raise SchedulerError(f"the Dask scheduler at {self.scheduler} has had no worker for "
                                 f"{CONNECT_SECONDS} s") from error
        return client

    def remote_hosts(self) -> dict[str, tuple[int, int]]:
        """Worker threads and cores by host of the Dask scheduler's workers, as the workers give them now."""
        client = self._connect()
        try:
            return host_load(client.nthreads(), client.run(_worker_host))
        finally:
            client.close(timeout=5)

    def _run_remote(self, pending: list, results: dict, cached: int) -> None:
        from distributed import Event, wait

        client = self._connect()
        total = len(pending)
        try:
            self.workers = sum(client.nthreads().values())
            self._progress(f"running {total} deck(s) on the Dask scheduler at {self.scheduler} "
                           f"({self.workers} worker thread(s)), {cached} from cache")
            runs = _normalise(str(self.runs))
            stop = Event(client=client)
            futures, waiting, order, deaths = {}, set(), {}, {}

            def submit(job: Job, key: str, record: dict, status: dict) -> None:
                future = client.submit(_remote_worker, Job(job.name, _normalise(job.deck), job.extract), runs, stop,
                                       {"ngspice": record["ngspice"], "files": record["files"]},
                                       pure=False, priority=-order[job.name])
                futures[future] = (job, key, record)
                waiting.add(future)

            finished, workerless = 0, 0.0
            try:
                for index, item in enumerate(pending):
                    order[item[0].name] = index
                    submit(*item)
                while waiting:
                    try:
                        with client.as_current():
                            wait(waiting, timeout=POLL_SECONDS, return_when="FIRST_COMPLETED")
                    except (TimeoutError, CancelledError):
                        pass
                    done = {future for future in waiting if future.status in ("finished", "error", "cancelled")}
                    waiting -= done
                    for future in done:
                        item = futures[future]
                        if self._killed_worker(future, item[0], deaths, results, f"[{finished + 1}/{total}]"):
                            submit(*pending[order[item[0].name]])
                            del futures[future]
                            continue
                        finished += 1
                        if item[0].name not in results:
                            self._finish(future.result, *item, results, f"[{finished}/{total}]")
                    workerless = 0.0 if done or client.nthreads() else workerless + POLL_SECONDS
                    if workerless >= WORKERLESS_SECONDS:
                        self._fail_waiting(client, waiting, futures, results)
                        return
            except BaseException as error:
                with _stopping_pool():
                    self._stop_remote(client, stop, futures, results, error)
                raise
        finally:
            client.close(timeout=5)

    def _killed_worker(self, future, job: Job, deaths: dict, results: dict, label: str) -> bool:
        """Whether a deck whose worker died runs once more; after its last attempt it is a failed deck."""
        death = worker_death(future)
        if death is None:
            return False
        deaths.setdefault(job.name, []).append(death)
        attempts = sum(count for count, _ in deaths[job.name])
        if attempts < KILLING_ATTEMPTS:
            self._progress(f"{label} {job.name}: worker {death[1]} died during the deck, which runs once more")
            return True

        # a deck that kills every worker it runs on would otherwise stop every sweep that reaches it
        workers = ", ".join(worker for _, worker in deaths[job.name])
        results[job.name] = {"failed": f"{job.name} killed its Dask worker on {attempts} attempts ({workers})"}
        self._progress(f"{label} {job.name} failed: {results[job.name]['failed']}")
        return False

    def _fail_waiting(self, client, waiting: set, futures: dict, results: dict) -> None:
        client.cancel(list(waiting), force=True)
        for future in waiting:
            results[futures[future][0].name] = {"failed": f"the Dask scheduler at {self.scheduler} had no worker "
                                                          f"for {WORKERLESS_SECONDS} s", "cut": True}
        self._progress(f"{len(waiting)} deck(s) failed: the scheduler had no worker for {WORKERLESS_SECONDS} s")

    def _finish(self, result, job: Job, key: str, record: dict | None, results: dict, count: str) -> None:
        try:
            outcome = result()
        except Exception as error:
            results[job.name] = {"failed": f"{type(error).__name__}: {error}"}
            if is_cut(error):
                results[job.name]["cut"] = True
                self._progress(f"{count} {job.name} cut: {error}")
            else:
                self._progress(f"{count} {job.name} failed: {error}")
            return

        # a Dask worker may see another ngspice or other files under the same names
        if record is not None:
            mismatch = environment_mismatch(record, outcome)
            if mismatch:
                results[job.name] = {"failed": f"environment mismatch on {outcome['worker']}: {mismatch}"}
                self._progress(f"{count} {job.name} failed: {results[job.name]['failed']}")
                return
            entry = outcome["entry"]
            entry["key"] = key
        else:
            entry = outcome

        if self.store:
            try:
                write_cache(entry)
            except OSError as error:
                results[job.name] = {"failed": f"cache write failed: {error}"}
                return
        results[job.name] = entry
        self.ran_keys.add(key)
        if "cpu_seconds" in entry:
            self.cpu_seconds += entry["cpu_seconds"]
        else:
            self.cpu_unknown += 1
        self._progress(f"{count} {job.name} {entry['seconds']:.1f} s")
        if self.on_final:
            self.on_final(job, entry)

    def _stop(self, executor, futures: dict, results: dict, cause: BaseException) -> None:
        """Cancel the queue, kill running decks and keep the entries of finished ones."""
        # the executor offers no public list of its workers in this Python
        processes = list((executor._processes or {}).values())
        executor.shutdown(wait=False, cancel_futures=True)
        _stop_workers(processes)
        kept = 0
        for future, (job, *keyed) in futures.items():
            if job.name in results or not future.done() or future.cancelled() or future.exception() is not None:
                continue
            self._finish(future.result, job, *keyed, results, "[interrupted]")
            kept += "failed" not in results[job.name]
        self._report_stop(kept, futures, results, cause)

    def _stop_remote(self, client, stop, futures: dict, results: dict, cause: BaseException) -> None:
        """Stop the running decks, cancel the queued futures and keep the entries of finished ones."""
        stop.set()
        client.cancel([future for future in futures if not future.done()], force=True)
        kept = 0
        for future, (job, *keyed) in futures.items():
            if job.name in results or future.status != "finished":
                continue
            self._finish(future.result, job, *keyed, results, "[interrupted]")
            kept += "failed" not in results[job.name]
        self._report_stop(kept, futures, results, cause)

    def _report_stop(self, kept: int, futures: dict, results: dict, cause: BaseException) -> None:
        label = f"stopped by {cause.signal.name}" if isinstance(cause, Stopped) else "interrupted"
        dropped = {job.name for job, *_ in futures.values()} - results.keys()
        self._progress(f"{label}: {kept} finished deck(s) kept, {len(dropped)} dropped")

    def _progress(self, text: str) -> None:
        if not self.quiet:
            print(text, file=sys.stderr, flush=True)
