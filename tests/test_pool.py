import contextlib
import json
import os
import re
import resource
import shutil
import signal
import subprocess
import sys
import threading
import time
from pathlib import Path

import pytest

from crossring_tvfit import cli, frequency, kit, pool
from crossring_tvfit.pool import Job, JobFailed, Pool

CASES = Path(__file__).parent / "cases"


def case_deck(name):
    return (CASES / "decks" / name).read_text()


RAMP_DECK = case_deck("pwl_ramp.sp")

REJECTED_DECK = case_deck("rejected_model.sp")

# ngspice itself cuts its raw file short through the shell command
TRUNCATED_DECK = case_deck("truncated_raw.sp")

RAMP_EXTRACT = {"out.raw": {"crossings": [["v(a)", 0.5]], "stop": 3e-9}}


def ramp_job(name="ramp", deck=RAMP_DECK, extract=RAMP_EXTRACT):
    return Job(name, deck, extract)


def run_pool(jobs, use_cache=True):
    return Pool(workers=1, use_cache=use_cache, quiet=True).run(jobs)


def cache_files(project):
    return sorted((project / "build" / "cache").rglob("*.json"))


def written(project):
    """What a run left under build/, beside the extracted netlists that the project fixture copies in."""
    build = project / "build"
    return sorted(path.name for path in build.iterdir() if path.name != "extracted") if build.is_dir() else []


def rise(entry):
    return entry["files"]["out.raw"]["crossings"]["v(a)@0.5"]["rise"]


# run and cache

def test_ramp_crossing_and_second_run_from_cache(project):
    job = ramp_job()
    first = run_pool([job])["ramp"]

    assert first["returncode"] == 0
    assert rise(first) == [pytest.approx(1.5e-9, abs=1e-15)]
    assert first["files"]["out.raw"]["crossings"]["v(a)@0.5"]["fall"] == []
    assert pool.cache_path(pool.job_key(job)).is_file()

    folder = project / "build" / "runs" / "ramp"
    shutil.rmtree(folder)
    second = run_pool([job])["ramp"]

    assert second == first
    assert not folder.exists()


def test_run_job_directly(project, tmp_path):
    entry = pool.run_job(ramp_job(), tmp_path / "runs")

    assert rise(entry) == [pytest.approx(1.5e-9, abs=1e-15)]
    assert (tmp_path / "runs" / "ramp" / "out.raw").is_file()
    assert "key" not in entry


# key

@pytest.fixture
def inputs(tmp_path):
    folder = tmp_path / "inputs"
    shutil.copytree(CASES / "include_tree", folder)
    return folder


def included_deck(inputs):
    return case_deck("include_check.sp").format(models=inputs / "models.lib", sub=inputs / "sub.sp")


def test_included_files_follow_include_and_named_section(project, inputs):
    files = pool.included_files(included_deck(inputs), project)

    assert set(files.values()) == {
        (inputs / "models.lib").resolve(),
        (inputs / "one.sp").resolve(),
        (inputs / "sub.sp").resolve(),
        (inputs / "deeper" / "leaf.sp").resolve(),
    }


@pytest.mark.parametrize("path, text", [
    ("sub.sp", 'r2 a b 22k\n.include "deeper/leaf.sp"\nc2 b 0 1f\n'),
    ("deeper/leaf.sp", "r3 b 0 22k\n"),
    ("one.sp", ".param q_one=11\n"),
])
def test_key_follows_included_content(project, inputs, path, text):
    job = Job("keyed", included_deck(inputs), RAMP_EXTRACT)
    before = pool.job_key(job)

    (inputs / path).write_text(text)

    assert pool.job_key(job) != before


def test_key_follows_deck_spec_and_crossing_version(project, inputs, monkeypatch):
    job = Job("keyed", included_deck(inputs), RAMP_EXTRACT)
    before = pool.job_key(job)

    assert pool.job_key(Job("keyed", job.deck.replace("r1 a 0 1k", "r1 a 0 2k"), job.extract)) != before
    assert pool.job_key(Job("keyed", job.deck, {"out.raw": {"crossings": [["v(a)", 0.6]], "stop": 3e-9}})) != before
    assert pool.job_key(Job("renamed", job.deck, job.extract)) == before

    monkeypatch.setattr(frequency, "CROSSING_VERSION", frequency.CROSSING_VERSION + "-next")
    assert pool.job_key(job) != before


def test_key_ignores_files_of_other_sections(project, inputs):
    job = Job("keyed", included_deck(inputs), RAMP_EXTRACT)
    before = pool.job_key(job)

    (inputs / "two.sp").write_text(".param q_two=22\n")
    assert pool.job_key(job) == before

    # the .lib file itself is hashed whole, so an edit in another section still changes the key
    library = inputs / "models.lib"
    library.write_text(library.read_text().replace("p_two=2", "p_two=22"))
    assert pool.job_key(job) != before


def test_key_follows_second_of_adjacent_includes(project, tmp_path):
    (tmp_path / "first.sp").write_text("r2 a 0 1k\n")
    (tmp_path / "second.sp").write_text("r3 a 0 1k\n")
    deck = f'adjacent\n.include "{tmp_path / "first.sp"}"\n.include "{tmp_path / "second.sp"}"\n.end\n'
    job = Job("adjacent", deck, RAMP_EXTRACT)
    before = pool.job_key(job)

    (tmp_path / "second.sp").write_text("r3 a 0 22k\n")

    assert pool.job_key(job) != before


# failures are not cached

def test_signal_is_not_cached_and_runs_again(project, tmp_path, monkeypatch):
    monkeypatch.setattr(kit, "_version", kit.ngspice_version())
    real_path = os.environ["PATH"]
    bin_folder = tmp_path / "bin"
    bin_folder.mkdir()
    script = bin_folder / "ngspice"
    script.write_text("#!/bin/sh\nkill -9 $$\n")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{bin_folder}:{real_path}")
    job = ramp_job()

    with pytest.raises(pool.JobCut, match="signal 9"):
        pool.run_job(job, tmp_path / "runs")
    failed = run_pool([job])["ramp"]
    assert set(failed) == {"failed", "cut"}
    assert "signal 9" in failed["failed"]
    assert cache_files(project) == []

    monkeypatch.setenv("PATH", real_path)
    entry = run_pool([job])["ramp"]
    assert rise(entry) == [pytest.approx(1.5e-9, abs=1e-15)]
    assert cache_files(project) == [pool.cache_path(pool.job_key(job))]


@pytest.fixture
def stand_in(tmp_path, monkeypatch):
    def install(script):
        folder = tmp_path / "bin"
        folder.mkdir()
        (folder / "ngspice").symlink_to(CASES / "ngspice" / script)
        monkeypatch.setenv("REAL_NGSPICE", shutil.which("ngspice"))
        monkeypatch.setenv("PATH", f"{folder}:{os.environ['PATH']}")
    return install


def signal_deck(name):
    return f"signal {name}\n" + RAMP_DECK.split("\n", 1)[1]


@pytest.mark.parametrize("name, cut", [("KILL", True), ("TERM", True), ("SEGV", False)])
def test_outside_signal_cuts_the_deck_and_a_crash_fails_it(project, stand_in, name, cut):
    stand_in("signal.sh")
    job = ramp_job(deck=signal_deck(name))

    entry = run_pool([job])["ramp"]

    kind, number = "JobCut" if cut else "JobFailed", signal.Signals[f"SIG{name}"].value
    assert entry["failed"] == f"{kind}: ramp: ngspice ended by signal {number} (SIG{name})"
    assert entry == ({"failed": entry["failed"], "cut": True} if cut else {"failed": entry["failed"]})
    assert cache_files(project) == []


def test_dead_worker_cuts_its_decks_and_leaves_no_ngspice(project, stand_in, alive):
    stand_in("kill_worker.sh")
    jobs = [ramp_job("killer"), ramp_job("queued", RAMP_DECK.replace("1k", "2k"))]

    results = run_pool(jobs)

    pid = int((project / "build" / "runs" / "killer" / "ngspice.pid").read_text())
    try:
        for name in ("killer", "queued"):
            assert results[name]["cut"] is True
            assert results[name]["failed"].startswith("BrokenProcessPool: ")
        deadline = time.monotonic() + 2
        while alive(pid) and time.monotonic() < deadline:
            time.sleep(0.05)
        assert not alive(pid)
        assert cache_files(project) == []
    finally:
        if alive(pid):
            os.killpg(os.getpgid(pid), signal.SIGKILL)


def test_missing_include_fails_and_names_file(project, tmp_path):
    absent = tmp_path / "absent.sp"
    deck = RAMP_DECK.replace("r1 a 0 1k\n", f'r1 a 0 1k\n.include "{absent}"\n')

    result = run_pool([ramp_job(deck=deck)])["ramp"]

    assert set(result) == {"failed"}
    assert str(absent) in result["failed"]
    assert not (project / "build" / "runs" / "ramp").exists()
    assert cache_files(project) == []


def test_rejected_deck_caches_ngspice_error(project):
    job = ramp_job(name="rejected", deck=REJECTED_DECK)

    entry = run_pool([job])["rejected"]

    assert entry["returncode"] != 0
    assert "Error on line 3" in entry["error"]
    assert entry["files"] == {"out.raw": {"missing": "ngspice wrote no out.raw"}}
    assert pool.read_cache(pool.job_key(job)) == entry


def test_truncated_raw_fails_and_is_not_cached(project, tmp_path):
    job = ramp_job(name="truncated", deck=TRUNCATED_DECK)

    with pytest.raises(JobFailed, match="unusable raw file"):
        pool.run_job(job, tmp_path / "runs")
    result = run_pool([job])["truncated"]

    assert set(result) == {"failed"}
    assert "truncated" in result["failed"]
    assert cache_files(project) == []


def test_cache_write_error_fails_and_is_not_cached(project):
    (project / "build").mkdir(exist_ok=True)
    (project / "build" / "cache").write_text("not a folder\n")

    result = run_pool([ramp_job()])["ramp"]

    assert set(result) == {"failed"}
    assert result["failed"].startswith("cache write failed")


# corrupted entries

def wrong_key(entry):
    planted = json.loads(json.dumps(entry))
    planted["key"] = "0" * 64
    planted["files"]["out.raw"]["crossings"]["v(a)@0.5"]["rise"] = [9e-9]
    return json.dumps(planted).encode()


@pytest.mark.parametrize("corrupt", [lambda entry: b"\xff\xfe{garbage", wrong_key], ids=["garbage", "wrong-key"])
def test_corrupted_entry_runs_again_and_is_rewritten(project, corrupt):
    job = ramp_job()
    entry = run_pool([job])["ramp"]
    path = pool.cache_path(entry["key"])
    path.write_bytes(corrupt(entry))
    folder = project / "build" / "runs" / "ramp"
    shutil.rmtree(folder)

    again = run_pool([job])["ramp"]

    assert (folder / "out.raw").is_file()
    assert rise(again) == [pytest.approx(1.5e-9, abs=1e-15)]
    assert json.loads(path.read_text())["key"] == entry["key"]
    assert pool.read_cache(entry["key"]) == again


# cache off

def test_no_cache_runs_ngspice_and_writes_nothing(project):
    job = ramp_job()
    entry = run_pool([job])["ramp"]
    path = pool.cache_path(entry["key"])
    planted = json.loads(path.read_text())
    planted["files"]["out.raw"]["crossings"]["v(a)@0.5"]["rise"] = [9e-9]
    path.write_text(json.dumps(planted))
    shutil.rmtree(project / "build" / "runs")

    fresh = run_pool([job], use_cache=False)["ramp"]

    assert (project / "build" / "runs" / "ramp" / "out.raw").is_file()
    assert rise(fresh) == [pytest.approx(1.5e-9, abs=1e-15)]
    assert json.loads(path.read_text()) == planted


def test_fresh_run_replaces_entry_when_stored(project):
    job = ramp_job()
    entry = run_pool([job])["ramp"]
    path = pool.cache_path(entry["key"])
    planted = json.loads(path.read_text())
    planted["files"]["out.raw"]["crossings"]["v(a)@0.5"]["rise"] = [9e-9]
    path.write_text(json.dumps(planted))

    fresh = Pool(workers=1, use_cache=False, store=True, quiet=True).run([job])["ramp"]

    assert rise(fresh) == [pytest.approx(1.5e-9, abs=1e-15)]
    assert pool.read_cache(entry["key"]) == fresh


def test_no_cache_on_empty_project_writes_no_entry(project):
    entry = run_pool([ramp_job()], use_cache=False)["ramp"]

    assert rise(entry) == [pytest.approx(1.5e-9, abs=1e-15)]
    assert not (project / "build" / "cache").exists()


def test_duplicate_names_are_refused(project):
    with pytest.raises(ValueError, match="unique"):
        run_pool([ramp_job(), ramp_job(deck=RAMP_DECK.replace("1k", "2k"))])

    assert written(project) == []


# sky130 models

def tt_section_includes(models):
    text = models.read_text()
    section = text[text.index("\n.lib tt\n"):text.index("\n.endl tt")]
    return {(models.parent / name).resolve() for name in re.findall(r"^\.include\s+(\S+)", section, re.M)}


@pytest.fixture
def models():
    try:
        return kit.models_lib()
    except kit.KitError as error:
        pytest.skip(str(error))


def test_models_tt_section_keeps_to_tt(project, models):
    files = pool.included_files(f'.lib "{models}" tt\n', project)

    assert f"{models.resolve()} tt" in files
    assert f"{models.resolve()} ff" not in files
    paths = [str(path) for path in files.values()]
    assert any(path.endswith("combined/corners/tt.spice") for path in paths)
    assert any(path.endswith("continuous/parameters_fet_tt.spice") for path in paths)
    assert not [path for path in paths if re.search(r"(/|_)ff(/|\.|_)", path)]


def test_models_tt_section_lists_every_include(project, models):
    files = set(pool.included_files(f'.lib "{models}" tt\n', project).values())

    assert tt_section_includes(models) <= files


# inputs edited while a job waits

def test_input_edited_in_queue_fails_and_is_not_cached(project, model):
    editor = RAMP_DECK.replace("quit\n", f"shell sed -i s/1k/3k/ {model}\nquit\n")
    waiting = RAMP_DECK.replace("r1 a 0 1k\n", f'r1 a 0 1k\n.include "{model}"\n')
    queued = pool.job_key(ramp_job("waiting", waiting))

    results = run_pool([ramp_job("editor", editor), ramp_job("waiting", waiting)])

    assert model.read_text() == "r2 a 0 3k\n"
    assert set(results["waiting"]) == {"failed"}
    assert "changed" in results["waiting"]["failed"]
    assert pool.read_cache(queued) is None
    assert cache_files(project) == [pool.cache_path(pool.job_key(ramp_job("editor", editor)))]


# inputs edited and restored while a deck runs

@pytest.fixture
def editing_ngspice(stand_in):
    stand_in("edit_and_restore.sh")


@pytest.fixture
def model(tmp_path):
    path = tmp_path / "model.sp"
    path.write_text("r2 a 0 1k\n")
    return path


def model_job(name, model, deck=RAMP_DECK):
    return ramp_job(name, deck.replace("r1 a 0 1k\n", f'r1 a 0 1k\n.include "{model}"\n'))


def test_input_edited_and_restored_during_run_fails(project, model, editing_ngspice, monkeypatch):
    monkeypatch.setenv("EDITED_INPUT", str(model))
    job = model_job("restored", model)
    before = model.stat()
    key = pool.job_key(job)

    result = run_pool([job])["restored"]

    # only the ctime tells the edit apart
    after = model.stat()
    assert (after.st_ino, after.st_size, after.st_mtime_ns) == (before.st_ino, before.st_size, before.st_mtime_ns)
    assert after.st_ctime_ns != before.st_ctime_ns
    assert pool.job_key(job) == key
    assert set(result) == {"failed"}
    assert result["failed"] == f"JobFailed: inputs changed while the deck ran: {model} changed on disk"
    assert cache_files(project) == []


def test_untouched_input_passes_beside_edited_file(project, tmp_path, model, editing_ngspice, monkeypatch):
    other = tmp_path / "other.sp"
    other.write_text("r9 a 0 1k\n")
    monkeypatch.setenv("EDITED_INPUT", str(other))
    job = model_job("untouched", model)

    entry = run_pool([job])["untouched"]

    assert other.read_text() == "r9 a 0 1k\n"
    assert rise(entry) == [pytest.approx(1.5e-9, abs=1e-15)]
    assert cache_files(project) == [pool.cache_path(pool.job_key(job))]


def test_input_removed_during_run_fails(project, model):
    job = model_job("removed", model, RAMP_DECK.replace("quit\n", f"shell rm {model}\nquit\n"))

    result = run_pool([job])["removed"]

    assert not model.exists()
    assert result == {"failed": f"JobFailed: inputs changed while the deck ran: missing input: {model}"}
    assert cache_files(project) == []


def test_input_edited_while_the_deck_waits_is_refused_before_ngspice(project, model):
    editor = RAMP_DECK.replace("quit\n", f"shell sed -i s/1k/3k/ {model}\nquit\n")

    results = run_pool([ramp_job("editor", editor), model_job("waiting", model)])

    assert model.read_text() == "r2 a 0 3k\n"
    assert results["waiting"] == {"failed": f"JobFailed: inputs changed while the deck waited: {model} changed on disk"}
    assert not (project / "build" / "runs" / "waiting").exists()
    assert cache_files(project) == [pool.cache_path(pool.job_key(ramp_job("editor", editor)))]


def test_input_edited_while_the_deck_runs_is_refused_after_it(project, model):
    job = model_job("editor", model, RAMP_DECK.replace("quit\n", f"shell sed -i s/1k/3k/ {model}\nquit\n"))

    result = run_pool([job])["editor"]

    assert model.read_text() == "r2 a 0 3k\n"
    assert result == {"failed": f"JobFailed: inputs changed while the deck ran: {model} changed on disk"}
    assert (project / "build" / "runs" / "editor" / "out.raw").is_file()
    assert cache_files(project) == []


STATUS = {"$ROOT/a.sp": (1, 2, 3, 4, 5), "$PDK_ROOT/b.spice": (1, 7, 3, 4, 5)}


@pytest.mark.parametrize("field", range(5), ids=["device", "inode", "size", "mtime", "ctime"])
def test_status_one_field_apart_differs(field):
    stamp = list(STATUS["$PDK_ROOT/b.spice"])
    stamp[field] += 1
    moved = {**STATUS, "$PDK_ROOT/b.spice": tuple(stamp)}

    assert pool.differing_labels(STATUS, moved) == ["$PDK_ROOT/b.spice"]
    assert pool.differing_labels(moved, STATUS) == ["$PDK_ROOT/b.spice"]
    assert pool.differing_labels(STATUS, dict(STATUS)) == []


def test_status_of_file_on_one_side_differs():
    fewer = {"$ROOT/a.sp": STATUS["$ROOT/a.sp"]}

    assert pool.differing_labels(STATUS, fewer) == ["$PDK_ROOT/b.spice"]
    assert pool.differing_labels(fewer, STATUS) == ["$PDK_ROOT/b.spice"]


# digest memo

def test_digest_follows_edit_that_keeps_size_and_mtime(tmp_path):
    path = tmp_path / "model.sp"
    path.write_text("r2 a 0 1k\n")
    status = path.stat()
    before = pool.file_digest(path)

    path.write_text("r2 a 0 3k\n")
    os.utime(path, ns=(status.st_atime_ns, status.st_mtime_ns))

    assert pool.file_digest(path) != before


# interrupts

SLOW_DECK = RAMP_DECK.replace("quit\n", "shell sleep 1.5\nshell touch finished\nquit\n")
SLOW_JOBS = [f"slow{index}" for index in range(4)]


def slow_jobs():
    return [ramp_job(name, SLOW_DECK) for name in SLOW_JOBS]


def check_interrupted(project, seconds):
    # the first deck ends near 1.6 s and the second would end near 3.1 s
    assert seconds < 0.6
    time.sleep(3.5 - 2.2)
    runs = project / "build" / "runs"
    assert (runs / "slow0" / "finished").is_file()
    assert not (runs / "slow1" / "finished").exists()
    assert not (runs / "slow2").exists() and not (runs / "slow3").exists()
    assert cache_files(project) == [pool.cache_path(pool.job_key(slow_jobs()[0]))]


STOPS = ["INT", "TERM", "HUP"]


@contextlib.contextmanager
def handler_outside_pool(number):
    """A handler that only notes the signal, so that a run the pool does not stop goes on; SIGINT keeps Python's own."""
    taken = []
    if number == signal.SIGINT:
        yield taken
        return
    previous = signal.signal(number, lambda *_: taken.append(number))
    try:
        yield taken
    finally:
        signal.signal(number, previous)


@pytest.mark.parametrize("name", STOPS)
def test_interrupt_of_parent_cancels_queue_and_keeps_finished(project, name):
    number = signal.Signals[f"SIG{name}"]
    interrupted = []

    def interrupt():
        interrupted.append(time.monotonic())
        os.kill(os.getpid(), number)

    timer = threading.Timer(2.2, interrupt)
    timer.start()
    try:
        with handler_outside_pool(number) as taken:
            before = signal.getsignal(number)
            with pytest.raises(KeyboardInterrupt) as stop:
                run_pool(slow_jobs())
            returned = time.monotonic()
            after = signal.getsignal(number)
    finally:
        timer.cancel()

    assert getattr(stop.value, "signal", signal.SIGINT) == number
    assert taken == [] and after is before
    check_interrupted(project, returned - interrupted[0])


INTERRUPTED_RUN = CASES / "interrupted_pool_run.py"


def pool_run(workers, deck, names):
    return subprocess.Popen([sys.executable, "-c", INTERRUPTED_RUN.read_text(), str(workers), deck, *names],
                            stdout=subprocess.PIPE, text=True, start_new_session=True,
                            cwd=Path(__file__).resolve().parents[1])


def pool_workers(pid):
    """Children of a pool's parent that lead their own process group."""
    children = set()
    for task in Path(f"/proc/{pid}/task").iterdir():
        children.update(int(child) for child in (task / "children").read_text().split())
    groups = {}
    for child in children:
        try:
            groups[child] = os.getpgid(child)
        except ProcessLookupError:
            pass
    return sorted(child for child, group in groups.items() if group == child)


def kill_groups(pids):
    for pid in pids:
        try:
            os.killpg(pid, signal.SIGKILL)
        except ProcessLookupError:
            pass


def left_alive(alive, pids):
    for _ in range(40):
        if not any(map(alive, pids)):
            break
        time.sleep(0.05)
    return [pid for pid in pids if alive(pid)]


def ended_run(run, alive, pids):
    """Output of a pool's parent and the given processes still alive once it has ended; a worker left alive holds
    the output pipe open, so every group is killed before the output is read."""
    try:
        run.wait(timeout=10)
        left = left_alive(alive, pids)
    finally:
        if run.poll() is None:
            os.killpg(run.pid, signal.SIGKILL)
        kill_groups(pids)
        output = run.stdout.read()
        run.wait()
    return output, left


@pytest.mark.parametrize("name", STOPS)
def test_interrupt_of_process_group_cancels_queue_and_keeps_finished(project, alive, name):
    run = pool_run(1, SLOW_DECK, SLOW_JOBS)
    assert run.stdout.readline() == "ready\n"
    time.sleep(2.2)
    workers = pool_workers(run.pid)
    interrupted = time.monotonic()
    os.killpg(run.pid, signal.Signals[f"SIG{name}"])
    output, left = ended_run(run, alive, workers)

    assert len(workers) == 1 and left == []
    returned, stop = output.split() or ["inf", "none"]
    assert stop == f"SIG{name}"
    check_interrupted(project, float(returned) - interrupted)


@pytest.mark.parametrize("name", ["TERM", "HUP"])
def test_stop_signal_of_parent_kills_every_worker_and_its_ngspice(project, stand_in, alive, name):
    stand_in("slow.sh")
    run = pool_run(2, RAMP_DECK, ["slow0", "slow1", "queued"])
    runs = project / "build" / "runs"
    assert run.stdout.readline() == "ready\n"
    for _ in range(200):
        if all((runs / name / "ngspice.pids").is_file() for name in ("slow0", "slow1")):
            break
        time.sleep(0.05)
    workers = pool_workers(run.pid)
    started = [int(pid) for name in ("slow0", "slow1") for pid in (runs / name / "ngspice.pids").read_text().split()]
    os.kill(run.pid, signal.Signals[f"SIG{name}"])
    output, left = ended_run(run, alive, workers + started)

    assert len(workers) == 2 and len(started) == 4
    assert left == []
    assert output.split()[1:] == [f"SIG{name}"]
    assert not (runs / "queued").exists()
    assert cache_files(project) == []


def test_run_after_a_failed_run_in_the_same_guard_stops_on_sigterm(project):
    def refuse(job, entry):
        raise ValueError("refused by the caller")

    timer = threading.Timer(2.2, os.kill, (os.getpid(), signal.SIGTERM))
    with handler_outside_pool(signal.SIGTERM) as taken, pool.stop_on_signals():
        with pytest.raises(ValueError, match="refused by the caller"):
            Pool(workers=1, quiet=True).run([ramp_job()], on_final=refuse)
        timer.start()
        started = time.monotonic()
        try:
            with pytest.raises(pool.Stopped) as stop:
                run_pool(slow_jobs())
        finally:
            timer.cancel()
        returned = time.monotonic()

    assert stop.value.signal == signal.SIGTERM and taken == []
    assert returned - started < 3.0
    runs = project / "build" / "runs"
    assert (runs / "slow0" / "finished").is_file()
    assert not (runs / "slow2").exists() and not (runs / "slow3").exists()


def test_signal_held_back_during_the_stop_of_a_failed_run_is_raised_after_it():
    held = []
    with handler_outside_pool(signal.SIGTERM), pool.stop_on_signals():
        with pytest.raises(pool.Stopped) as stop:
            with pool._stopping_pool():
                signal.raise_signal(signal.SIGTERM)
                held.append(True)
        with pytest.raises(pool.Stopped):
            signal.raise_signal(signal.SIGTERM)

    assert held == [True] and stop.value.signal == signal.SIGTERM


def test_ignored_hangup_stays_ignored_and_handlers_come_back(project):
    seen = []

    def hang_up(job, entry):
        seen.append(job.name)
        signal.raise_signal(signal.SIGHUP)

    previous = signal.signal(signal.SIGHUP, signal.SIG_IGN)
    try:
        results = Pool(workers=1, quiet=True).run([ramp_job("first"), ramp_job("second", RAMP_DECK.replace("1k", "2k"))],
                                                  on_final=hang_up)
        assert signal.getsignal(signal.SIGHUP) == signal.SIG_IGN
        assert signal.getsignal(signal.SIGTERM) == signal.SIG_DFL
    finally:
        signal.signal(signal.SIGHUP, previous)

    assert seen == ["first", "second"]
    assert all("failed" not in entry for entry in results.values())


def test_stop_signal_in_a_command_ends_it_with_the_signal_status(project, monkeypatch, capsys):
    def hung_up(arguments):
        signal.raise_signal(signal.SIGHUP)
        return 0

    monkeypatch.setattr(cli, "command_period", hung_up)
    with handler_outside_pool(signal.SIGHUP) as taken:
        before = signal.getsignal(signal.SIGHUP)
        status = cli.main(["period", "nand2_1_n11_f1"])
        after = signal.getsignal(signal.SIGHUP)

    assert status == 128 + signal.SIGHUP
    assert "tvfit: stopped by SIGHUP" in capsys.readouterr().err
    assert taken == [] and after is before


# kit reached through a symbolic link

@pytest.fixture
def kit_tree(tmp_path):
    combined = tmp_path / "tree" / "sky130A" / "libs.tech" / "combined"
    (combined / "continuous").mkdir(parents=True)
    (combined / "sky130.lib.spice").write_text(".lib tt\n.include continuous/models_fet.spice\n.endl tt\n")
    (combined / "continuous" / "models_fet.spice").write_text(".param fet_scale=1\n")
    (tmp_path / "linked").mkdir()
    (tmp_path / "linked" / "sky130A").symlink_to(tmp_path / "tree" / "sky130A")
    (tmp_path / "link").symlink_to(tmp_path / "tree")
    return tmp_path


def kit_key(root, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(root))
    deck = f'kit check\n.lib "{kit.models_lib()}" tt\n{RAMP_DECK.split(chr(10), 1)[1]}'
    return pool.job_key(Job("kit", deck, RAMP_EXTRACT))


@pytest.mark.parametrize("linked", ["linked", "link"], ids=["kit-linked", "root-linked"])
def test_key_of_kit_through_link_equals_plain(project, kit_tree, monkeypatch, linked):
    plain = kit_key(kit_tree / "tree", monkeypatch)

    assert kit_key(kit_tree / linked, monkeypatch) == plain


def test_ran_keys_name_the_decks_run_and_not_those_from_the_cache(project):
    job = ramp_job()
    first, second = Pool(workers=1, quiet=True), Pool(workers=1, quiet=True)
    first.run([job])
    second.run([job])

    assert first.ran_keys == {pool.job_key(job)}
    assert second.ran_keys == set() and second.cached == 1


# entries passed on as they become final

def test_final_entries_reach_the_callback_in_this_process(project, tmp_path):
    cached, fresh = ramp_job("cached"), ramp_job("fresh", RAMP_DECK.replace("1k", "2k"))
    absent = tmp_path / "absent.sp"
    unreadable = ramp_job("unreadable", RAMP_DECK.replace("r1 a 0 1k\n", f'r1 a 0 1k\n.include "{absent}"\n'))
    truncated = ramp_job("truncated", TRUNCATED_DECK)
    run_pool([cached])
    seen = []

    results = Pool(workers=2, quiet=True).run([cached, fresh, unreadable, truncated],
                                              on_final=lambda job, entry: seen.append((job.name, entry, os.getpid())))

    assert sorted(name for name, _, _ in seen) == ["cached", "fresh"]
    assert all(entry is results[name] and pid == os.getpid() for name, entry, pid in seen)
    assert set(results["unreadable"]) == set(results["truncated"]) == {"failed"}


# cpu time

def test_cpu_time_of_a_ring_deck_matches_the_rusage_of_children(project, tmp_path):
    from crossring_tvfit.grids import REFERENCE
    from crossring_tvfit.rings import parse_candidate
    from crossring_tvfit.sweep import ESTIMATE_STEP, ring_job

    job = ring_job("estimate", parse_candidate("nand2_1_n11_f1"), [REFERENCE], ESTIMATE_STEP, 1.5e-9)
    kit.ngspice_release()

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    entry = pool.run_job(job, tmp_path / "runs")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)

    children = after.ru_utime - before.ru_utime + after.ru_stime - before.ru_stime
    assert entry["files"]["p0.raw"]["points"] > 1000
    assert entry["cpu_seconds"] > 0.5
    assert entry["cpu_seconds"] == pytest.approx(children, rel=0.05)


def test_pool_adds_up_the_cpu_time_of_the_decks_it_ran(project):
    jobs = [ramp_job("first"), ramp_job("second", RAMP_DECK.replace("1k", "2k"))]
    fresh, again = Pool(workers=2, quiet=True), Pool(workers=1, quiet=True)

    entries = fresh.run(jobs)
    again.run(jobs)

    assert all(0 < entry["cpu_seconds"] <= entry["seconds"] for entry in entries.values())
    assert fresh.cpu_seconds == pytest.approx(sum(entry["cpu_seconds"] for entry in entries.values()), abs=1e-9)
    assert (fresh.cpu_unknown, again.cpu_seconds, again.cpu_unknown, again.cached) == (0, 0.0, 0, 2)
