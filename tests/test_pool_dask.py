import contextlib
import csv
import io
import json
import math
import os
import re
import shutil
import signal
import socket
import subprocess
import sys
import threading
import time
from pathlib import Path

import dask
import pytest
from distributed import LocalCluster

from crossring_tvfit import cli, kit, pool, sweep
from crossring_tvfit.grids import FAST
from crossring_tvfit.pool import Job, Pool, SchedulerError
from crossring_tvfit.sweep import QUALIFICATION_FIELDS, committed_qualification
from test_pool import STOPS, handler_outside_pool, written
from test_resimulate import PERIODS as RESIMULATED_PERIODS
from test_resimulate import _levels as resimulated_levels
from test_resimulate import _qualification as resimulated_qualification

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
RAMP_DECK = (CASES / "decks" / "pwl_ramp.sp").read_text()
RAMP_EXTRACT = {"out.raw": {"crossings": [["v(a)", 0.5]], "stop": 3e-9}}


def start_cluster(workers=1, environment=None):
    # workers are spawned with the environment of this process, then given the extra variables
    return LocalCluster(n_workers=workers, threads_per_worker=1, processes=True, host="127.0.0.1",
                        dashboard_address=None, env=environment or {})


def remote_pool(address, **options):
    return Pool(use_cache=True, quiet=True, scheduler=address, **options)


def cache_files(project):
    return sorted((project / "build" / "cache").rglob("*.json"))


def without_timing(entry):
    return {name: value for name, value in entry.items() if name not in pool.TIMING_FIELDS}


@pytest.fixture
def fake_kits(tmp_path):
    """Two kits whose device parameters differ in one file."""
    for name, scale in (("kit_a", 1), ("kit_b", 2)):
        combined = tmp_path / name / "sky130A" / "libs.tech" / "combined"
        (combined / "continuous").mkdir(parents=True)
        (combined / "sky130.lib.spice").write_text(".lib tt\n.include continuous/models_fet.spice\n.endl tt\n")
        (combined / "continuous" / "models_fet.spice").write_text(f".param fet_scale={scale}\n")
    return tmp_path / "kit_a", tmp_path / "kit_b"


def kit_deck():
    return f'kit check\n.lib "{kit.models_lib()}" tt\n{RAMP_DECK.split(chr(10), 1)[1]}'


# same entry as the local pool

def test_dask_entry_equals_local_entry(project, fake_kits, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(fake_kits[0]))
    jobs = [Job("ramp", RAMP_DECK, RAMP_EXTRACT), Job("kit", kit_deck(), RAMP_EXTRACT)]
    local = Pool(workers=1, use_cache=False, quiet=True).run(jobs)

    with start_cluster(workers=2) as cluster:
        remote = remote_pool(cluster.scheduler_address).run(jobs)

    for job in jobs:
        stored = json.loads(pool.cache_path(pool.job_key(job)).read_text())
        assert stored == remote[job.name]
        assert without_timing(stored) == without_timing(local[job.name])
        assert pool.entry_differences(job.name, stored, local[job.name]) == []
        assert (project / "build" / "runs" / job.name / "out.raw").is_file()
    assert remote["ramp"]["files"]["out.raw"]["crossings"]["v(a)@0.5"]["rise"] == [pytest.approx(1.5e-9, abs=1e-15)]
    assert all(0 < entry["cpu_seconds"] <= entry["seconds"] for entry in [*remote.values(), *local.values()])


# environment mismatch

def test_worker_with_other_ngspice_fails_and_caches_nothing(project, tmp_path):
    wrapper = tmp_path / "bin" / "ngspice"
    wrapper.parent.mkdir()
    wrapper.write_text(f'#!/bin/sh\nif [ "$1" = "-v" ]; then echo "** ngspice-44 : Circuit level simulation program"; '
                       f'exit 0; fi\nexec {shutil.which("ngspice")} "$@"\n')
    wrapper.chmod(0o755)

    with start_cluster(environment={"PATH": f"{wrapper.parent}:{os.environ['PATH']}"}) as cluster:
        result = remote_pool(cluster.scheduler_address).run([Job("ramp", RAMP_DECK, RAMP_EXTRACT)])["ramp"]

    assert set(result) == {"failed"}
    assert result["failed"].startswith("environment mismatch on tcp://127.0.0.1:")
    assert "ngspice -v gives 'ngspice-44 : Circuit level simulation program' on the worker" in result["failed"]
    assert "'ngspice-45 : Circuit level simulation program' in the key" in result["failed"]
    assert cache_files(project) == []


def test_worker_with_other_kit_bytes_fails_and_caches_nothing(project, fake_kits, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(fake_kits[0]))
    job = Job("kit", kit_deck(), RAMP_EXTRACT)

    with start_cluster(environment={"PDK_ROOT": str(fake_kits[1])}) as cluster:
        result = remote_pool(cluster.scheduler_address).run([job])["kit"]

    assert set(result) == {"failed"}
    assert result["failed"].startswith("environment mismatch")
    assert "$PDK_ROOT/sky130A/libs.tech/combined/continuous/models_fet.spice has SHA-256" in result["failed"]
    assert "sky130.lib.spice" not in result["failed"]
    assert not (project / "build" / "runs" / "kit").exists()
    assert cache_files(project) == []


def test_worker_without_kit_fails_as_mismatch(project, fake_kits, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(fake_kits[0]))

    with start_cluster(environment={"PDK_ROOT": str(fake_kits[0].parent / "absent")}) as cluster:
        result = remote_pool(cluster.scheduler_address).run([Job("kit", kit_deck(), RAMP_EXTRACT)])["kit"]

    assert "the worker cannot read the deck's inputs: PDK_ROOT" in result["failed"]
    assert "absent is not a folder" in result["failed"]
    assert cache_files(project) == []


@pytest.fixture
def cluster(project):
    with start_cluster() as started:
        yield started.scheduler_address


@pytest.fixture
def model(tmp_path):
    path = tmp_path / "model.sp"
    path.write_text("r2 a 0 1k\n")
    return path


def model_deck(model):
    return RAMP_DECK.replace("r1 a 0 1k\n", f'r1 a 0 1k\n.include "{model}"\n')


def test_final_entries_reach_the_callback_in_the_client(project, cluster, model):
    removed = Job("removed", model_deck(model).replace("quit\n", f"shell rm {model}\nquit\n"), RAMP_EXTRACT)
    seen = []

    results = remote_pool(cluster).run([Job("ramp", RAMP_DECK, RAMP_EXTRACT), removed],
                                       on_final=lambda job, entry: seen.append((job.name, entry, os.getpid())))

    assert seen == [("ramp", results["ramp"], os.getpid())]
    assert set(results["removed"]) == {"failed"}
    assert pool.read_cache(results["ramp"]["key"]) == results["ramp"]


def test_file_edited_between_key_and_run_fails(project, cluster, model, monkeypatch):
    keyed = pool.key_record

    def key_then_edit(job):
        record = keyed(job)
        model.write_text("r2 a 0 3k\n")
        return record

    monkeypatch.setattr(pool, "key_record", key_then_edit)
    result = remote_pool(cluster).run([Job("waiting", model_deck(model), RAMP_EXTRACT)])["waiting"]

    assert set(result) == {"failed"}
    assert result["failed"].startswith("environment mismatch")
    assert f"{model} has SHA-256" in result["failed"]
    assert "while the deck ran" not in result["failed"]
    assert not (project / "build" / "runs" / "waiting").exists()
    assert cache_files(project) == []


def test_file_edited_while_the_deck_runs_fails(project, cluster, model):
    deck = model_deck(model).replace("quit\n", f"shell sed -i s/1k/3k/ {model}\nquit\n")

    result = remote_pool(cluster).run([Job("editor", deck, RAMP_EXTRACT)])["editor"]

    assert model.read_text() == "r2 a 0 3k\n"
    assert f"{model} changed on the worker while the deck ran" in result["failed"]
    assert cache_files(project) == []


def fake_ngspice(tmp_path, script):
    folder = tmp_path / "bin"
    folder.mkdir()
    (folder / "ngspice").symlink_to(CASES / "ngspice" / script)
    return {"PATH": f"{folder}:{os.environ['PATH']}", "REAL_NGSPICE": shutil.which("ngspice")}


def test_file_edited_and_restored_on_the_worker_fails(project, tmp_path, model):
    environment = {**fake_ngspice(tmp_path, "edit_and_restore.sh"), "EDITED_INPUT": str(model)}

    with start_cluster(environment=environment) as cluster:
        result = remote_pool(cluster.scheduler_address).run([Job("restored", model_deck(model), RAMP_EXTRACT)])

    assert model.read_text() == "r2 a 0 1k\n"
    assert result["restored"]["failed"].startswith("environment mismatch")
    assert result["restored"]["failed"].endswith(f"{model} changed on the worker while the deck ran")
    assert cache_files(project) == []


def test_file_removed_on_the_worker_fails(project, cluster, model):
    deck = model_deck(model).replace("quit\n", f"shell rm {model}\nquit\n")

    result = remote_pool(cluster).run([Job("removed", deck, RAMP_EXTRACT)])["removed"]

    assert result == {"failed": f"JobFailed: missing input: {model}"}
    assert cache_files(project) == []


# worker death

def killing_ngspice(tmp_path, kills):
    """Workers whose ngspice kills its worker on its first runs; the pid of every killed worker is noted."""
    killed = tmp_path / "killed"
    return {**fake_ngspice(tmp_path, "kill_worker_times.sh"), "KILLS": str(kills), "KILLED": str(killed)}, killed


def killed_workers(path):
    return path.read_text().split() if path.is_file() else []


@pytest.mark.parametrize("workers", [1, 2])
def test_deck_that_kills_its_worker_twice_fails_and_is_not_cut(project, tmp_path, workers):
    environment, killed = killing_ngspice(tmp_path, 9)

    # the nanny of each worker starts a new one in place of the killed one
    with dask.config.set({"distributed.scheduler.allowed-failures": 0}), \
            start_cluster(workers, environment) as cluster:
        result = remote_pool(cluster.scheduler_address).run([Job("killer", RAMP_DECK, RAMP_EXTRACT)])["killer"]

    assert set(result) == {"failed"}
    first, second = re.fullmatch(r"killer killed its Dask worker on 2 attempts \((\S+), (\S+)\)", result["failed"]).groups()
    assert first != second and first.startswith("tcp://127.0.0.1:")
    assert len(set(killed_workers(killed))) == 2
    assert cache_files(project) == []


def test_deck_whose_worker_died_once_runs_again_and_is_stored(project, tmp_path):
    environment, killed = killing_ngspice(tmp_path, 1)
    job = Job("survivor", RAMP_DECK, RAMP_EXTRACT)

    with dask.config.set({"distributed.scheduler.allowed-failures": 0}), start_cluster(1, environment) as cluster:
        entry = remote_pool(cluster.scheduler_address).run([job])["survivor"]

    assert len(killed_workers(killed)) == 1
    assert entry["files"]["out.raw"]["crossings"]["v(a)@0.5"]["rise"] == [pytest.approx(1.5e-9, abs=1e-15)]
    assert pool.read_cache(pool.job_key(job)) == entry


def test_scheduler_that_runs_a_deck_again_itself_gets_no_further_attempt(project, tmp_path):
    environment, killed = killing_ngspice(tmp_path, 9)

    with dask.config.set({"distributed.scheduler.allowed-failures": 1}), start_cluster(2, environment) as cluster:
        result = remote_pool(cluster.scheduler_address).run([Job("killer", RAMP_DECK, RAMP_EXTRACT)])["killer"]

    assert set(result) == {"failed"}
    assert re.fullmatch(r"killer killed its Dask worker on 2 attempts \(tcp://127\.0\.0\.1:\d+\)", result["failed"])
    assert len(killed_workers(killed)) == 2
    assert cache_files(project) == []


def test_signal_on_the_worker_cuts_or_fails_the_deck(project, tmp_path):
    body = RAMP_DECK.split("\n", 1)[1]
    jobs = [Job(name, f"signal {name.upper()}\n{body}", RAMP_EXTRACT) for name in ("kill", "segv")]

    with start_cluster(environment=fake_ngspice(tmp_path, "signal.sh")) as cluster:
        results = remote_pool(cluster.scheduler_address).run(jobs)

    assert results["kill"] == {"failed": "JobCut: kill: ngspice ended by signal 9 (SIGKILL)", "cut": True}
    assert results["segv"] == {"failed": "JobFailed: segv: ngspice ended by signal 11 (SIGSEGV)"}
    assert cache_files(project) == []


# scheduler address

def test_unreachable_scheduler_fails_clearly(project, monkeypatch):
    monkeypatch.setattr(pool, "CONNECT_SECONDS", 1)
    started = time.monotonic()

    with pytest.raises(SchedulerError, match=r"no Dask scheduler answers at tcp://127\.0\.0\.1:1"):
        remote_pool("tcp://127.0.0.1:1").run([Job("ramp", RAMP_DECK, RAMP_EXTRACT)])
    assert time.monotonic() - started < 10
    assert written(project) == []


def test_empty_scheduler_address_fails_on_the_command_line(project, capsys):
    assert cli.main(["--scheduler", "", "period", "nand2_1_n11_f1"]) == 2
    assert "the Dask scheduler address is empty" in capsys.readouterr().err


def test_scheduler_option_needs_an_address(capsys):
    with pytest.raises(SystemExit):
        cli.main(["--scheduler"])
    assert "--scheduler: expected one argument" in capsys.readouterr().err


def test_compare_pools_needs_scheduler(project, capsys):
    assert cli.main(["compare-pools", "nand2_1_n11_f1", "--points", "60:1.8"]) == 2
    assert "compare-pools needs --scheduler ADDRESS" in capsys.readouterr().err


# interrupt

SLOW_DECK = RAMP_DECK.replace("quit\n", "shell sleep 1.5\nshell touch finished\nquit\n")


@pytest.mark.parametrize("name", STOPS)
def test_interrupt_cancels_queued_futures_and_keeps_finished(project, cluster, name):
    number = signal.Signals[f"SIG{name}"]
    jobs = [Job(f"slow{index}", SLOW_DECK, RAMP_EXTRACT) for index in range(4)]
    interrupted = []

    def interrupt():
        interrupted.append(time.monotonic())
        os.kill(os.getpid(), number)

    started = time.monotonic()
    timer = threading.Timer(2.2, interrupt)
    timer.start()
    try:
        with handler_outside_pool(number) as taken, pytest.raises(KeyboardInterrupt) as stop:
            remote_pool(cluster).run(jobs)
        returned = time.monotonic()
    finally:
        timer.cancel()

    assert getattr(stop.value, "signal", signal.SIGINT) == number and taken == []

    # slow1 was running and would have ended on its worker near 3.2 s
    assert returned - interrupted[0] < 1.0
    time.sleep(max(0.0, started + 4.5 - time.monotonic()))
    runs = project / "build" / "runs"
    assert (runs / "slow0" / "finished").is_file()
    assert (runs / "slow1").is_dir() and not (runs / "slow1" / "finished").exists()
    assert not (runs / "slow2").exists() and not (runs / "slow3").exists()
    assert cache_files(project) == [pool.cache_path(pool.job_key(jobs[0]))]


# the loopback command holds its cluster until the release file appears
HOLD = ("import pathlib, sys, time\npathlib.Path(sys.argv[2]).write_text(sys.argv[1])\n"
        "for _ in range(1200):\n    if pathlib.Path(sys.argv[3]).exists(): break\n    time.sleep(0.1)\n")


def wait_for(condition, count=100):
    for _ in range(count):
        if condition():
            return True
        time.sleep(0.1)
    return condition()


@contextlib.contextmanager
def held_loopback(tmp_path, environment, workers=1):
    """Address of a loopback cluster held while the block runs; its output and status are filled in at the end."""
    address, release = tmp_path / "address", tmp_path / "release"
    cluster = subprocess.Popen([sys.executable, "-m", "crossring_tvfit.loopback", "--workers", str(workers), "--",
                                sys.executable, "-c", HOLD, "{scheduler}", str(address), str(release)],
                               cwd=ROOT, env={**os.environ, **environment, "PYTHONPATH": str(ROOT)},
                               stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    ended = {}
    try:
        assert wait_for(lambda: address.is_file() or cluster.poll() is not None, 600) and address.is_file()
        yield address.read_text(), ended
    finally:
        release.touch()
        ended["output"] = cluster.communicate(timeout=60)[0]
        ended["status"] = cluster.returncode


@pytest.mark.parametrize("name", STOPS)
def test_interrupt_kills_ngspice_running_on_a_loopback_worker(project, tmp_path, alive, name):
    number = signal.Signals[f"SIG{name}"]
    pids = project / "build" / "runs" / "slow" / "ngspice.pids"
    returned = threading.Event()

    def interrupt():
        if wait_for(lambda: pids.is_file() or returned.is_set(), 300) and not returned.is_set():
            os.kill(os.getpid(), number)

    with held_loopback(tmp_path, fake_ngspice(tmp_path, "slow.sh")) as (address, ended):
        interrupter = threading.Thread(target=interrupt)
        interrupter.start()
        try:
            with handler_outside_pool(number) as taken, pytest.raises(KeyboardInterrupt) as stop:
                remote_pool(address).run([Job("slow", RAMP_DECK, RAMP_EXTRACT)])
        finally:
            returned.set()
            interrupter.join()

        assert getattr(stop.value, "signal", signal.SIGINT) == number and taken == []
        started = [int(pid) for pid in pids.read_text().split()]
        assert len(started) == 2
        assert wait_for(lambda: not any(map(alive, started)), 50)
        assert cache_files(project) == []

    # the worker that killed its deck is the one that joined at the start
    assert ended["status"] == 0, ended["output"]
    assert "cluster stopped, command status 0" in ended["output"]


def test_deck_whose_only_worker_died_is_cut_once_no_worker_is_left(project, tmp_path, monkeypatch):
    monkeypatch.setattr(pool, "POLL_SECONDS", 0.5)
    monkeypatch.setattr(pool, "WORKERLESS_SECONDS", 2)
    environment, killed = killing_ngspice(tmp_path, 1)

    # a loopback worker runs without a nanny, so nothing takes the place of the killed one
    with held_loopback(tmp_path, environment) as (address, ended):
        result = remote_pool(address).run([Job("orphan", RAMP_DECK, RAMP_EXTRACT)])["orphan"]

    assert result == {"failed": f"the Dask scheduler at {address} had no worker for 2 s", "cut": True}
    assert len(killed_workers(killed)) == 1
    assert ended["status"] == 1 and "worker0 exited with status -9 during the run" in ended["output"]
    assert cache_files(project) == []


# mismatch and comparison rules

RECORD = {"ngspice": "******\n** ngspice-45 : Circuit level simulation program\n",
          "files": {"$PDK_ROOT/a.spice": "a" * 64, "$ROOT/b.spice": "b" * 64}}


def report(**changes):
    base = {"entry": {}, "ngspice": RECORD["ngspice"], "files": dict(RECORD["files"]), "changed": [],
            "unreadable": None, "worker": "tcp://127.0.0.1:9"}
    base.update(changes)
    return base


def test_matching_report_is_no_mismatch():
    assert pool.environment_mismatch(RECORD, report()) is None


@pytest.mark.parametrize("changes, expected", [
    ({"ngspice": RECORD["ngspice"].replace("45", "44")}, "ngspice -v gives 'ngspice-44 : Circuit level simulation "
                                                         "program' on the worker and 'ngspice-45 : Circuit level "
                                                         "simulation program' in the key"),
    ({"ngspice": RECORD["ngspice"] + "extra\n"}, "ngspice -v gives 'extra' on the worker and '' in the key"),
    ({"files": {"$PDK_ROOT/a.spice": "a" * 64, "$ROOT/b.spice": "c" * 64}},
     "$ROOT/b.spice has SHA-256 cccccccccccc on the worker and bbbbbbbbbbbb in the key"),
    ({"files": {"$PDK_ROOT/a.spice": "a" * 64}}, "$ROOT/b.spice was not read on the worker"),
    ({"files": {**RECORD["files"], "/tmp/c.spice": "c" * 64}}, "/tmp/c.spice was read on the worker but is not in the key"),
    ({"changed": ["$ROOT/b.spice"]}, "$ROOT/b.spice changed on the worker while the deck ran"),
    ({"unreadable": "missing input: /x"}, "the worker cannot read the deck's inputs: missing input: /x"),
], ids=["version", "extra-line", "digest", "not-read", "read-only-there", "changed", "unreadable"])
def test_mismatch_names_what_differs(changes, expected):
    assert pool.environment_mismatch(RECORD, report(**changes)) == expected


ENTRY = {"returncode": 0, "error": None, "seconds": 1.2, "ngspice": "ngspice-45 : Circuit level simulation program",
         "analysis_seconds": 0.4, "key": "k" * 64,
         "files": {"p0.raw": {"points": 10, "crossings": {"v(x)@0.9": {"rise": [1.25e-9, 2.5e-9], "fall": [2e-9]}},
                              "readback": {"temp": [60.0, 60.0], "vdd": [1.8, 1.8]}}}}


def changed(path, value):
    entry = json.loads(json.dumps(ENTRY))
    *parents, last = path
    target = entry
    for name in parents:
        target = target[name]
    target[last] = value
    return entry


def test_entries_equal_but_for_timing_agree():
    other = changed(["seconds"], 9.9)
    other["analysis_seconds"] = 3.3

    assert pool.entry_differences("deck", ENTRY, other) == []


ONE_ULP = math.nextafter(2.5e-9, 1.0)


@pytest.mark.parametrize("path, value", [
    (["files", "p0.raw", "crossings", "v(x)@0.9", "rise"], [1.25e-9, ONE_ULP]),
    (["files", "p0.raw", "readback", "vdd"], [1.8, math.nextafter(1.8, 0.0)]),
    (["returncode"], 1),
], ids=["crossing-one-ulp", "readback-one-ulp", "returncode"])
@pytest.mark.parametrize("order", ["first", "second"])
def test_entries_one_ulp_apart_differ(path, value, order):
    other = changed(path, value)
    pair = (other, ENTRY) if order == "first" else (ENTRY, other)

    assert pool.entry_differences("deck", *pair) == [f"deck: {path[0]} differs"]


@pytest.mark.parametrize("order", ["first", "second"])
def test_failed_or_missing_entry_fails_comparison(order):
    failed = {"failed": "environment mismatch on tcp://127.0.0.1:9: x"}
    pair = (failed, ENTRY) if order == "first" else (ENTRY, failed)

    assert pool.entry_differences("deck", *pair) == ["deck: environment mismatch on tcp://127.0.0.1:9: x"]
    assert pool.entry_differences("deck", None, ENTRY) == ["deck: an entry is missing"]
    assert pool.entry_differences("deck", ENTRY, None) == ["deck: an entry is missing"]


def test_entries_without_output_fail_comparison():
    empty = changed(["files"], {})

    assert pool.entry_differences("deck", empty, empty) == ["deck: the entries hold no simulator output"]


# committed qualification

N11 = "nand2_1_n11_f1"
LEVELS = "loop=0.0 n1=1.0 tap=0.0"


def qualification_row(run, step, point, period, qualified="2e-12", reason="", candidate=N11):
    pair = run == "pair" and period
    return {"candidate": candidate, "run": run, "step_s": step, "reltol": "1e-05", "temp_c": f"{point.temp:g}",
            "vdd_v": f"{point.vdd:g}", "period_s": period, "coarse_s": "1.2e-09" if pair else "",
            "fine_s": "1.1e-09" if pair else "", "first_s": "", "step_difference": "1.7e-04" if pair else "",
            "levels": LEVELS if run == "settled" else "", "key": "k", "acceptance": "a", "reason": reason,
            "qualified_step_s": qualified, "settle": "0" if qualified else ""}


def qualified_rows(qualified=True):
    """The rows that the sweep writes for a qualification at 4 ps, under the keys of the real decks."""
    rows = resimulated_qualification()
    if not qualified:
        rows = [{**row, "qualified_step_s": "", "settle": ""} for row in rows]
    return rows


def without_fast_pair(rows, replacement=()):
    index = next(index for index, row in enumerate(rows)
                 if row["run"] == "pair" and (float(row["temp_c"]), float(row["vdd_v"])) == (FAST.temp, FAST.vdd))
    return rows[:index] + list(replacement) + rows[index + 1:]


def qualification_table(path, rows, extra="", header=None):
    text = io.StringIO()
    writer = csv.DictWriter(text, fieldnames=QUALIFICATION_FIELDS, lineterminator="\n")
    writer.writeheader()
    writer.writerows(rows)
    table = text.getvalue()
    if header is not None:
        table = header + table.split("\n", 1)[1]
    path.write_text(table + extra)
    return path


def extra_row(**changes):
    """One more row, as a line of the table, after the rows of qualified_rows()."""
    text = io.StringIO()
    row = {**qualification_row("pair", "2e-12", FAST, "1.1e-09"), **changes}
    csv.DictWriter(text, fieldnames=QUALIFICATION_FIELDS, lineterminator="\n").writerow(row)
    return text.getvalue()


# the header and the seven rows of a qualification at its first step come first
EXTRA_LINE = 9


def test_committed_qualification_takes_the_qualified_step(tmp_path):
    qualification = committed_qualification(qualification_table(tmp_path / "q.csv", qualified_rows()), N11)

    assert qualification.step == 4e-12
    assert qualification.periods[qualification.step] == pytest.approx(RESIMULATED_PERIODS, rel=1e-10)
    assert (qualification.settle, qualification.levels) == (1, resimulated_levels(N11))
    assert qualification.step_difference == pytest.approx(3e-4, rel=1e-9)
    assert qualification.reference_period == pytest.approx(RESIMULATED_PERIODS[0], rel=1e-10)


@pytest.mark.parametrize("rows, message", [
    (lambda: qualified_rows(qualified=False), "no single qualified step"),
    (lambda: without_fast_pair(qualified_rows()), "lacks a pair period at 4e-12 s"),
    (lambda: [], "no single qualified step"),
    (lambda: without_fast_pair(qualified_rows(), [qualification_row("pair", "4e-12", FAST, "", "4e-12")]),
     r"line 6: a row needs a period \(or the levels of a settled run\) or a reason"),
], ids=["unqualified", "missing-point", "no-rows", "empty-period"])
def test_committed_qualification_refuses_incomplete_table(tmp_path, rows, message):
    with pytest.raises(ValueError, match=message):
        committed_qualification(qualification_table(tmp_path / "q.csv", rows()), N11)


def test_committed_qualification_refuses_a_failed_point_at_the_qualified_step(tmp_path):
    failed = qualification_row("pair", "4e-12", FAST, "", "4e-12", reason="no oscillation")
    path = qualification_table(tmp_path / "q.csv", without_fast_pair(qualified_rows(), [failed]))

    with pytest.raises(ValueError, match=rf"{N11} lacks a pair period at 4e-12 s for every qualification point"):
        committed_qualification(path, N11)


def test_committed_qualification_refuses_missing_or_garbled_file(tmp_path):
    with pytest.raises(FileNotFoundError, match="is missing"):
        committed_qualification(tmp_path / "absent.csv", N11)
    garbled = tmp_path / "garbled.csv"
    garbled.write_text(f"candidate;step_s\n{N11};1e-12\n")
    with pytest.raises(ValueError, match="columns"):
        committed_qualification(garbled, N11)


@pytest.mark.parametrize("extra, header, message", [
    (extra_row().replace("\n", ",x\n"), None, f"line {EXTRA_LINE}: expected {len(QUALIFICATION_FIELDS)} fields"),
    (extra_row(period_s="nan"), None, f"line {EXTRA_LINE}: period_s 'nan' is not finite"),
    (extra_row(candidate="nand2_1_n21_f1", temp_c="hot"), None,
     f"line {EXTRA_LINE}: temperature 'hot' is not a number"),
    (extra_row(candidate="ring_a"), None, f"line {EXTRA_LINE}: "),
    ("", ",".join(QUALIFICATION_FIELDS) + ",note\n", "line 1: the header is"),
], ids=["long-row", "nan-period", "other-candidate", "unknown-candidate", "extra-column"])
def test_committed_qualification_refuses_rows_the_sweep_refuses(tmp_path, extra, header, message):
    path = qualification_table(tmp_path / "q.csv", qualified_rows(), extra, header)

    with pytest.raises(ValueError, match=f"{path} {message}"):
        committed_qualification(path, N11)


def test_scheduler_without_workers_fails_clearly(project, monkeypatch):
    monkeypatch.setattr(pool, "CONNECT_SECONDS", 1)

    with start_cluster(workers=0) as cluster:
        with pytest.raises(SchedulerError, match="has had no worker for 1 s"):
            remote_pool(cluster.scheduler_address).run([Job("ramp", RAMP_DECK, RAMP_EXTRACT)])
    assert not (project / "build" / "runs").exists()


def test_workers_leaving_during_run_fail_the_waiting_decks(project, monkeypatch):
    monkeypatch.setattr(pool, "POLL_SECONDS", 0.5)
    monkeypatch.setattr(pool, "WORKERLESS_SECONDS", 2)
    jobs = [Job(f"slow{index}", SLOW_DECK, RAMP_EXTRACT) for index in range(2)]

    with start_cluster() as cluster:
        timer = threading.Timer(0.5, cluster.scale, [0])
        timer.start()
        try:
            results = remote_pool(cluster.scheduler_address).run(jobs)
        finally:
            timer.cancel()

    # the deck running when its worker left goes back to the queue and fails with the other
    reason = f"the Dask scheduler at {cluster.scheduler_address} had no worker for 2 s"
    assert results == {"slow0": {"failed": reason, "cut": True}, "slow1": {"failed": reason, "cut": True}}
    assert cache_files(project) == []


# cores of the workers' hosts

def test_sweep_refuses_dask_workers_above_the_cores_of_their_host(project, tmp_path, monkeypatch, capsys):
    from test_cores import Reached, reach

    monkeypatch.setattr(sweep, "qualify", reach)
    threads = pool.local_cores() + 1
    command = ["sweep", "nand2_1_n11_f1", "--records", str(tmp_path / "frequencies.csv")]

    with LocalCluster(n_workers=1, threads_per_worker=threads, processes=True, host="127.0.0.1",
                      dashboard_address=None) as cluster:
        refused = cli.main(["--scheduler", cluster.scheduler_address, *command])
        with pytest.raises(Reached):
            cli.main(["--scheduler", cluster.scheduler_address, "--oversubscribe", *command])

    assert refused == 2
    assert (f"{socket.gethostname()} has {threads} worker thread(s) on {threads - 1} core(s)); give --oversubscribe "
            "to run anyway") in capsys.readouterr().err
    assert not (tmp_path / "sweep_runs.csv").exists()


def test_sweep_takes_dask_workers_within_the_cores_of_their_host(project, tmp_path, monkeypatch):
    from test_cores import Reached, reach

    monkeypatch.setattr(sweep, "qualify", reach)

    with start_cluster(workers=2) as cluster, pytest.raises(Reached):
        cli.main(["--scheduler", cluster.scheduler_address, "sweep", "nand2_1_n11_f1", "--records",
                  str(tmp_path / "frequencies.csv")])
