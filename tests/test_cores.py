import csv
import os

import pytest

from crossring_tvfit import cli, pool, sweep
from crossring_tvfit.grids import REFERENCE
from crossring_tvfit.pool import Pool, SchedulerError

N11 = "nand2_1_n11_f1"


class Reached(Exception):
    pass


def unqualified(pool_, records, candidate, progress=None):
    reference = sweep.PointResult(REFERENCE, None, "no oscillation", key="q" * 64)
    return sweep.Qualification(None, "reference estimate failed: no oscillation", {}, reference, [])


def reach(pool_, records, candidate, progress=None):
    raise Reached(pool_.workers)


@pytest.fixture
def four_cores(monkeypatch):
    monkeypatch.setattr(os, "sched_getaffinity", lambda pid: {2, 3, 4, 5})
    monkeypatch.setattr(os, "cpu_count", lambda: 8)


def run_sweep(tmp_path, *options):
    return cli.main([*options, "sweep", N11, "--records", str(tmp_path / "frequencies.csv")])


def run_rows(tmp_path):
    with open(tmp_path / "sweep_runs.csv", newline="") as handle:
        return list(csv.DictReader(handle))


# cores of this process

def test_cores_are_those_of_the_affinity_mask(four_cores):
    assert pool.local_cores() == 4
    assert Pool(quiet=True).workers == 4


def test_jobs_default_to_the_cores(project, tmp_path, four_cores, monkeypatch):
    monkeypatch.setattr(sweep, "qualify", reach)

    with pytest.raises(Reached) as reached:
        run_sweep(tmp_path)

    assert reached.value.args == (4,)


@pytest.mark.parametrize("options", [["--jobs", "4"], ["--jobs", "5", "--oversubscribe"]], ids=["at-cores", "over"])
def test_sweep_runs_within_the_cores_or_oversubscribed(project, tmp_path, four_cores, monkeypatch, options):
    monkeypatch.setattr(sweep, "qualify", reach)

    with pytest.raises(Reached):
        run_sweep(tmp_path, *options)


def test_sweep_refuses_jobs_above_the_cores(project, tmp_path, four_cores, monkeypatch, capsys):
    monkeypatch.setattr(sweep, "qualify", reach)

    assert run_sweep(tmp_path, "--jobs", "5") == 2

    assert ("tvfit: --jobs 5 is above the 4 core(s) this process may run on, which other sweep commands on the "
            "machine share too; give --oversubscribe to run anyway") in capsys.readouterr().err
    assert sorted(path.name for path in tmp_path.iterdir()) == ["project"]


@pytest.mark.parametrize("value", ["0", "-2", "two"])
def test_jobs_must_be_a_whole_number_from_one(project, tmp_path, monkeypatch, value, capsys):
    monkeypatch.setattr(sweep, "qualify", reach)

    with pytest.raises(SystemExit) as exited:
        run_sweep(tmp_path, "--jobs", value)

    assert exited.value.code == 2
    assert "--jobs" in capsys.readouterr().err


@pytest.mark.parametrize("options, expected", [
    (["--jobs", "3"], {"workers": "3", "cores": "4", "oversubscribe": "0"}),
    (["--jobs", "6", "--oversubscribe"], {"workers": "6", "cores": "4", "oversubscribe": "1"}),
], ids=["within", "oversubscribed"])
def test_run_table_says_whether_the_sweep_was_oversubscribed(project, tmp_path, four_cores, monkeypatch, options,
                                                             expected):
    monkeypatch.setattr(sweep, "qualify", unqualified)

    assert run_sweep(tmp_path, *options) == 1

    rows = run_rows(tmp_path)
    assert len(rows) == 1
    assert {name: rows[0][name] for name in expected} == expected
    assert sweep.read_runs(tmp_path / "sweep_runs.csv") == rows


# the run table

RUN = {"date": "2026-12-21", "candidates": N11, "workers": "4", "cores": "4", "decks_run": "1", "decks_cached": "0",
       "wall_s": "12", "oversubscribe": "0"}


def run_table(tmp_path, **changes):
    path = tmp_path / "sweep_runs.csv"
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=sweep.RUN_FIELDS, lineterminator="\n")
        writer.writeheader()
        writer.writerow({**RUN, **changes})
    return path


@pytest.mark.parametrize("changes", [{}, {"workers": "5", "oversubscribe": "1"}, {"workers": "9", "oversubscribe": ""},
                                     {"workers": "1", "oversubscribe": "1"}],
                         ids=["at-cores", "oversubscribed", "before-the-option", "below-cores-with-option"])
def test_run_rows_within_the_rule_are_read(tmp_path, changes):
    assert len(sweep.read_runs(run_table(tmp_path, **changes))) == 1


@pytest.mark.parametrize("changes, match", [
    ({"workers": "5"}, "5 workers on 4 cores without --oversubscribe"),
    ({"oversubscribe": "2"}, "oversubscribe '2' is neither 0 nor 1"),
    ({"oversubscribe": "yes"}, "oversubscribe 'yes' is neither 0 nor 1"),
    ({"oversubscribe": " 1"}, "oversubscribe ' 1' is neither 0 nor 1"),
], ids=["one-above-cores", "two", "word", "space"])
def test_run_rows_outside_the_rule_are_refused(tmp_path, changes, match):
    path = run_table(tmp_path, **changes)

    with pytest.raises(ValueError, match=f"{path} line 2: {match}"):
        sweep.read_runs(path)


def test_run_table_without_the_column_is_refused(tmp_path):
    path = tmp_path / "sweep_runs.csv"
    path.write_text(",".join(sweep.RUN_FIELDS[:-1]) + f"\n2026-12-21,{N11},4,4,1,0,12\n")

    with pytest.raises(ValueError, match=r"columns \['oversubscribe'\] are missing"):
        sweep.read_runs(path)


# hosts of Dask workers

THREADS = {"tcp://a:1": 1, "tcp://a:2": 2, "tcp://b:1": 4}
PLACED = {"tcp://a:1": ("a", [0, 1]), "tcp://a:2": ("a", [1, 2]), "tcp://b:1": ("b", [0, 1, 2, 3])}


def test_host_load_sums_threads_and_joins_cores_per_host():
    assert pool.host_load(THREADS, PLACED) == {"a": (3, 3), "b": (4, 4)}
    assert pool.oversubscribed(pool.host_load(THREADS, PLACED)) == []


@pytest.mark.parametrize("host", ["a", "b"])
def test_one_thread_above_the_cores_of_either_host_is_oversubscribed(host):
    address = "tcp://a:2" if host == "a" else "tcp://b:1"
    hosts = pool.host_load({**THREADS, address: THREADS[address] + 1}, PLACED)

    assert pool.oversubscribed(hosts) == [f"{host} has {hosts[host][0]} worker thread(s) on {hosts[host][1]} core(s)"]


@pytest.mark.parametrize("side", ["threads", "placed"])
def test_host_load_refuses_a_worker_seen_on_one_side_only(side):
    threads, placed = dict(THREADS), dict(PLACED)
    (threads if side == "threads" else placed).pop("tcp://b:1")

    with pytest.raises(SchedulerError, match="tcp://b:1 came or went"):
        pool.host_load(threads, placed)
