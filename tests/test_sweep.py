import csv
import datetime
import hashlib
import json
import os
import re
import shutil
import signal
from pathlib import Path

import pytest

from crossring_tvfit import cli, frequency, kit, pool, sweep
from crossring_tvfit.grids import QUALIFICATION, Point
from crossring_tvfit.pool import Job
from crossring_tvfit.resimulate import committed_qualification
from crossring_tvfit.rings import menu, parse_candidate

POINT = Point(60.0, 1.8)
EXPECTED = 1e-9
LEVEL_KEY = f"v(loop)@{0.9:.9g}"


def _job(points=(POINT,)):
    return Job("synthetic", "* synthetic\n", {}, {"points": list(points), "expected": EXPECTED, "step": 1e-12})


def _entry(periods, temp=60.0, vdd=1.8, start=1.3e-9):
    rising = [start]
    for period in periods:
        rising.append(rising[-1] + period)
    return {"key": "k" * 64, "returncode": 0, "error": None, "files": {"p0.raw": {
        "crossings": {LEVEL_KEY: {"rise": rising, "fall": [value + 0.5e-9 for value in rising]}},
        "readback": {"temp": [temp, temp], "vdd": [vdd, vdd]}}}}


def test_period_from_entry():
    result = sweep.derive(_entry([1.1e-9] * 5), _job())[0]
    assert result.period == pytest.approx(1.1e-9, rel=1e-12)
    assert result.frequency == pytest.approx(1 / 1.1e-9)


def test_acceptance_applies_to_cached_entry(monkeypatch):
    entry = _entry([1.1e-9, 1.1e-9 * (1 + 3e-5), 1.1e-9, 1.1e-9])
    assert sweep.derive(entry, _job())[0].period is not None

    monkeypatch.setattr(frequency, "AGREEMENT", 1e-5)
    again = sweep.derive(entry, _job())[0]
    assert again.period is None
    assert "spread" in again.reason


@pytest.mark.parametrize("temp, vdd", [(60.0 + 2e-6, 1.8), (60.0, 1.8 * (1 + 2e-6))])
def test_readback_mismatch_fails_point(temp, vdd):
    result = sweep.derive(_entry([1.1e-9] * 5, temp=temp, vdd=vdd), _job())[0]
    assert result.period is None and result.reason


def test_missing_raw_keeps_ngspice_error():
    entry = {"key": "k", "returncode": 1, "error": "Error: timestep too small", "files": {
        "p0.raw": {"missing": "transient stopped at 2e-10 s of 6.25e-09 s"}}}
    result = sweep.derive(entry, _job())[0]
    assert result.period is None
    assert "timestep too small" in result.reason and "stopped" in result.reason


def test_failed_job_fails_every_point():
    points = (POINT, Point(0.0, 1.95))
    results = sweep.derive({"failed": "ngspice ended by signal 9"}, _job(points))
    assert [result.period for result in results] == [None, None]
    assert all("signal" in result.reason for result in results)


def test_short_window_is_marked_for_retry():
    result = sweep.derive(_entry([1.1e-9] * 2), _job())[0]
    assert result.period is None and result.short


def _write_records(path, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=sweep.RECORD_FIELDS)
        writer.writeheader()
        writer.writerows(rows)


def _row(**changes):
    row = {"candidate": "nand2_1_n11_f1", "grid": "fit", "temp_c": "60", "vdd_v": "1.8",
           "frequency_hz": "9.0e8", "period_s": "1.1111111111e-09", "step_s": "1e-12", "key": "abc",
           "acceptance": sweep.ACCEPTANCE, "reason": ""}
    row.update(changes)
    return row


def test_records_reused_only_on_matching_key_and_rule(tmp_path):
    path = tmp_path / "frequencies.csv"
    _write_records(path, [_row()])
    records = sweep.Records(path)
    assert records.lookup("abc", POINT, "nand2_1_n11_f1").period == pytest.approx(1.1111111111e-09)
    assert records.lookup("abd", POINT, "nand2_1_n11_f1") is None
    assert records.lookup("abc", Point(70.0, 1.8), "nand2_1_n11_f1") is None

    _write_records(path, [_row(acceptance="periods>=2")])
    assert sweep.Records(path).lookup("abc", POINT, "nand2_1_n11_f1") is None


def test_records_bypassed_when_disabled(tmp_path):
    path = tmp_path / "frequencies.csv"
    _write_records(path, [_row()])
    assert sweep.Records(path, enabled=False).lookup("abc", POINT, "nand2_1_n11_f1") is None


def test_garbled_records_are_refused(tmp_path):
    path = tmp_path / "frequencies.csv"
    path.write_text("candidate,temp\nnand2_1_n11_f1,60\n")
    with pytest.raises(ValueError, match="missing"):
        sweep.Records(path)


def test_failed_record_keeps_its_reason(tmp_path):
    path = tmp_path / "frequencies.csv"
    _write_records(path, [_row(frequency_hz="", period_s="", reason="no oscillation")])
    result = sweep.Records(path).lookup("abc", POINT, "nand2_1_n11_f1")
    assert result.period is None and result.reason == "no oscillation"


def test_write_records_replaces_only_named_candidates(tmp_path):
    path = tmp_path / "frequencies.csv"
    _write_records(path, [_row(), _row(candidate="nand2_1_n21_f1")])
    sweep.write_records(path, [_row(period_s="2e-09")], {"nand2_1_n11_f1"})
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    assert sorted((row["candidate"], row["period_s"]) for row in rows) == [
        ("nand2_1_n11_f1", "2e-09"), ("nand2_1_n21_f1", "1.1111111111e-09")]


def test_points_per_deck_by_count():
    small = sweep.points_per_deck(parse_candidate("nand2_1_n11_f1"), 1e-12, 163)
    large = sweep.points_per_deck(parse_candidate("nand2_1_n31_f1"), 1e-12, 163)
    finer = sweep.points_per_deck(parse_candidate("nand2_1_n11_f1"), 0.5e-12, 163)
    assert 1 <= large < small <= 163
    assert finer < small
    assert sweep.points_per_deck(parse_candidate("nand2_1_n11_f1"), 1e-12, 3) == 3


def test_ring_deck_sets_temperature_after_every_reset():
    deck = sweep.ring_deck(parse_candidate("nand2_1_n11_f1"), [POINT, Point(120.0, 1.65)], 1e-12, EXPECTED)
    lines = [line.strip() for line in deck.splitlines()]
    resets = [index for index, line in enumerate(lines) if line == "reset"]
    assert len(resets) == 2
    for index in resets:
        assert lines[index - 1].startswith("alterparam vsup=")
        assert lines[index + 1].startswith("option temp=")
        assert lines[index + 2].startswith("tran ")
    assert deck.count(f'.include "{kit.section_models("tt")}"') == 1
    assert ".lib " not in deck
    assert "set num_threads=1" in deck


def test_qualification_rows_are_reused(tmp_path):
    path = tmp_path / "qualification.csv"
    row = {"candidate": "nand2_1_n11_f1", "step_s": "1e-12", "temp_c": "60", "vdd_v": "1.8",
           "period_s": "1.17e-09", "key": "qualify", "acceptance": sweep.ACCEPTANCE, "reason": "",
           "qualified_step_s": "1e-12"}
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=sweep.QUALIFICATION_FIELDS)
        writer.writeheader()
        writer.writerow(row)
    records = sweep.Records(tmp_path / "frequencies.csv", extra=(path,))
    assert records.lookup("qualify", POINT, "nand2_1_n11_f1").period == pytest.approx(1.17e-09)


# committed records

RESULTS = Path(__file__).resolve().parents[1] / "results"


def _committed(name):
    with open(RESULTS / name, newline="") as handle:
        return list(csv.DictReader(handle))


@pytest.mark.parametrize("candidate", sorted({row["candidate"] for row in _committed("frequencies.csv")}))
def test_committed_sweep_keys_are_reproduced(candidate):
    qualified = [row for row in _committed("qualification.csv") if row["candidate"] == candidate]
    rows = [row for row in _committed("frequencies.csv") if row["candidate"] == candidate]
    assert len({row["qualified_step_s"] for row in qualified}) == 1
    if not qualified[0]["qualified_step_s"]:
        assert len(rows) == 163 and not any(row["key"] or row["period_s"] for row in rows)
        return
    step = float(qualified[0]["qualified_step_s"])
    at_step = [row for row in qualified if float(row["step_s"]) == step]
    periods = [next(float(row["period_s"]) for row in reversed(at_step)
                    if float(row["temp_c"]) == point.temp and float(row["vdd_v"]) == point.vdd)
               for point in QUALIFICATION]
    qualification = sweep.Qualification(step, "", {step: periods}, None, [])
    chunks, jobs = sweep.sweep_jobs(parse_candidate(candidate), qualification, sweep.study_grids())

    keys = {}
    for chunk, job in zip(chunks, jobs):
        key = pool.job_key(job)
        keys.update({(grid, point.temp, point.vdd): key for grid, point in chunk})
    assert len(rows) == 163
    for row in rows:
        assert keys[(row["grid"], float(row["temp_c"]), float(row["vdd_v"]))] == row["key"]


class _DeckToRun(Exception):
    pass


class _RecordsOnly:
    """Stands in for the pool where every deck must come from the records."""

    workers, use_cache, store = 1, True, False

    def run(self, jobs, on_final=None):
        if jobs:
            raise _DeckToRun(" ".join(job.name for job in jobs))
        return {}


def _reproduce_qualification(folder, candidate):
    """A qualification from the rows alone rebuilds them. Rows without a qualified step are those of a qualification
    that ended with no step or of one in progress, which reuses every row and stops at its next deck."""
    with open(folder / "qualification.csv", newline="") as handle:
        own = [row for row in csv.DictReader(handle) if row["candidate"] == candidate]
    steps = {row["qualified_step_s"] for row in own}
    assert len(steps) == 1

    kept = []
    records = sweep.Records(None, extra=(folder / "qualification.csv",))
    try:
        qualification = sweep.qualify(_RecordsOnly(), records, parse_candidate(candidate), kept.append)
    except _DeckToRun as deck:
        assert steps == {""} and kept, f"{candidate}: deck {deck} has no rows"
        qualification = kept[-1]
    assert sweep.qualification_rows(parse_candidate(candidate), qualification) == own


@pytest.mark.parametrize("candidate", sorted({row["candidate"] for row in _committed("qualification.csv")}))
def test_committed_qualification_rows_are_reproduced(candidate):
    _reproduce_qualification(RESULTS, candidate)


# sweep command

N11, N21 = "nand2_1_n11_f1", "nand2_1_n21_f1"
QUALIFICATION_HEADER = ",".join(sweep.QUALIFICATION_FIELDS) + "\n"


def _qualified(candidate):
    reference = sweep.PointResult(QUALIFICATION[0], 1.17e-9, None, key="q" * 64)
    return sweep.Qualification(1e-12, "step 1e-12 s qualified", {1e-12: [1.17e-9, 1.39e-9, 1.0e-9]}, reference, [])


def _unqualified(candidate):
    reference = sweep.PointResult(QUALIFICATION[0], None, "no oscillation", key="q" * 64)
    return sweep.Qualification(None, "reference estimate failed: no oscillation", {}, reference, [])


def _swept(pool_, records, candidate, qualification, grids, keep=None):
    return {grid: [sweep.PointResult(point, 1.2e-9, None, key="s" * 64) for point in points]
            for grid, points in grids.items()}


def _sweep_command(path, *arguments):
    try:
        return cli.main(["--jobs", "1", *arguments, "sweep", N11, N21, "--records", str(path)])
    except KeyboardInterrupt:
        return "interrupt escaped the command"


def _table(path):
    with open(path, newline="") as handle:
        return list(csv.DictReader(handle))


@pytest.fixture
def old_records(tmp_path):
    path = tmp_path / "frequencies.csv"
    _write_records(path, [_row(candidate=N11, key="old"), _row(candidate=N21, key="old")])
    return path


def test_unqualified_candidate_leaves_no_stale_rows(old_records, monkeypatch, capsys):
    monkeypatch.setattr(sweep, "qualify", lambda pool_, records, candidate, progress=None:
                        _unqualified(candidate) if candidate.name == N11 else _qualified(candidate))
    monkeypatch.setattr(sweep, "sweep", _swept)

    assert _sweep_command(old_records) == 1
    assert "no qualified step, sweep not run" in capsys.readouterr().err

    rows = [row for row in _table(old_records) if row["candidate"] == N11]
    grids = sweep.study_grids()
    assert sorted((row["grid"], float(row["temp_c"]), float(row["vdd_v"])) for row in rows) == sorted(
        (grid, point.temp, point.vdd) for grid, points in grids.items() for point in points)
    assert all(row["period_s"] == "" and row["frequency_hz"] == "" for row in rows)
    assert all(row["reason"] == "no qualified step: reference estimate failed: no oscillation" for row in rows)

    records = sweep.Records(old_records)
    for row in rows:
        point = Point(float(row["temp_c"]), float(row["vdd_v"]))
        assert records.lookup(row["key"], point, N11) is None
        assert records.lookup("old", point, N11) is None


def test_finished_candidates_are_written_before_an_interrupt(old_records, monkeypatch, capsys):
    def interrupted(pool_, records, candidate, qualification, grids, keep=None):
        if candidate.name == N21:
            raise KeyboardInterrupt
        return _swept(pool_, records, candidate, qualification, grids)

    monkeypatch.setattr(sweep, "qualify", lambda pool_, records, candidate, progress=None: _qualified(candidate))
    monkeypatch.setattr(sweep, "sweep", interrupted)

    code = _sweep_command(old_records)

    assert code not in (0, "interrupt escaped the command")
    assert f"interrupted during {N21}" in capsys.readouterr().err
    rows = _table(old_records)
    assert {row["key"] for row in rows if row["candidate"] == N11} == {"s" * 64}
    assert len([row for row in rows if row["candidate"] == N11]) == 163
    assert [row["key"] for row in rows if row["candidate"] == N21] == ["old"]
    assert {row["candidate"] for row in _table(old_records.with_name("qualification.csv"))} == {N11, N21}


def test_no_cache_sweep_ignores_and_writes_records(old_records, monkeypatch, capsys):
    seen = []

    def qualify(pool_, records, candidate, progress=None):
        seen.append((records.lookup("old", POINT, candidate.name), pool_.use_cache, pool_.store))
        return _qualified(candidate)

    monkeypatch.setattr(sweep, "qualify", qualify)
    monkeypatch.setattr(sweep, "sweep", _swept)

    assert _sweep_command(old_records, "--no-cache") == 0
    assert seen == [(None, False, True)] * 2
    output = capsys.readouterr().out
    assert f"{N11}: 163 points measured, 0 failed" in output

    rows = _table(old_records)
    assert len(rows) == 2 * 163
    assert {row["key"] for row in rows} == {"s" * 64}
    assert len(_table(old_records.with_name("qualification.csv"))) == 2
    assert len(_table(old_records.with_name("sweep_runs.csv"))) == 1


def test_sweep_without_names_takes_the_whole_menu(tmp_path, monkeypatch, capsys):
    attempted = []

    def qualify(pool_, records, candidate, progress=None):
        attempted.append(candidate.name)
        return _qualified(candidate)

    monkeypatch.setattr(sweep, "qualify", qualify)
    monkeypatch.setattr(sweep, "sweep", _swept)

    assert cli.main(["--jobs", "1", "sweep", "--records", str(tmp_path / "frequencies.csv")]) == 0
    assert attempted == [candidate.name for candidate in menu()]
    assert len(attempted) == 30
    assert len({row["candidate"] for row in _table(tmp_path / "frequencies.csv")}) == 30


# sweep deck table

def _cache_entry(folder, key, seconds=12.5, points=2, changes=None):
    path = folder / key[:2] / f"{key}.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    entry = {"key": key, "seconds": seconds, "files": {f"p{index}.raw": {} for index in range(points)}}
    entry.update(changes or {})
    path.write_text(json.dumps(entry))
    return path


def test_deck_rows_from_the_cache_of_another_checkout(tmp_path):
    key = "a" * 64
    path = _cache_entry(tmp_path / "cache", key)
    stamp = datetime.datetime(2026, 12, 19, 12, 0).timestamp()
    os.utime(path, (stamp, stamp))

    assert sweep.deck_rows(N11, [key], tmp_path / "cache") == [
        {"candidate": N11, "key": key, "points": "2", "seconds": "12.500", "date": "2026-12-19"}]


def test_deck_rows_refuse_a_missing_entry(tmp_path):
    with pytest.raises(FileNotFoundError, match=f"of {N11} is missing"):
        sweep.deck_rows(N11, ["a" * 64], tmp_path)


@pytest.mark.parametrize("changes, match", [
    ({"seconds": None}, "no run time"),
    ({"seconds": "fast"}, "no run time"),
    ({"seconds": float("nan")}, "not a number of seconds"),
    ({"seconds": 0}, "not a number of seconds"),
    ({"seconds": -3.0}, "not a number of seconds"),
    ({"key": "b" * 64}, "not the entry"),
    ({"files": {}}, "not the entry"),
    ({"files": ["p0.raw"]}, "not the entry"),
])
def test_deck_rows_refuse_a_garbled_entry(tmp_path, changes, match):
    _cache_entry(tmp_path, "a" * 64, changes=changes)

    with pytest.raises(ValueError, match=match):
        sweep.deck_rows(N11, ["a" * 64], tmp_path)


def test_deck_rows_refuse_an_entry_that_is_not_json(tmp_path):
    _cache_entry(tmp_path, "a" * 64).write_text('{"key": ')

    with pytest.raises(ValueError, match="no run time"):
        sweep.deck_rows(N11, ["a" * 64], tmp_path)


KEPT, RERUN, CACHED, LOST, DROPPED = ("1" * 64, "2" * 64, "3" * 64, "4" * 64, "5" * 64)


def test_sweep_writes_the_deck_table(project, tmp_path, monkeypatch, capsys):
    records = tmp_path / "frequencies.csv"
    decks = tmp_path / "sweep_decks.csv"
    decks.write_text("candidate,key,points,seconds,date\n"
                     + "".join(f"{N11},{key},3,99.000,2026-01-02\n" for key in (KEPT, RERUN, DROPPED))
                     + f"{N21},{LOST},3,77.000,2026-01-03\n")
    cache = project / "build" / "cache"
    for key in (KEPT, RERUN, CACHED):
        _cache_entry(cache, key, seconds=5.0)

    def swept(pool_, records_, candidate, qualification, grids, keep=None):
        pool_.ran_keys.add(RERUN)
        keys = [KEPT, RERUN, CACHED, LOST]
        return {grid: [sweep.PointResult(point, 1.2e-9, None, key=keys[index % 4])
                       for index, point in enumerate(points)] for grid, points in grids.items()}

    monkeypatch.setattr(sweep, "qualify", lambda pool_, records_, candidate, progress=None: _qualified(candidate))
    monkeypatch.setattr(sweep, "sweep", swept)

    assert cli.main(["--jobs", "1", "sweep", N11, "--records", str(records)]) == 0

    today = datetime.date.today().isoformat()
    rows = {(row["candidate"], row["key"]): (row["seconds"], row["date"]) for row in _table(decks)}
    assert rows == {(N11, KEPT): ("99.000", "2026-01-02"), (N11, RERUN): ("5.000", today),
                    (N11, CACHED): ("5.000", today), (N21, LOST): ("77.000", "2026-01-03")}
    assert f"{N11}: 1 of 4 sweep deck(s) were taken from the committed records" in capsys.readouterr().err


def test_unqualified_candidate_leaves_no_deck_rows(project, tmp_path, monkeypatch):
    decks = tmp_path / "sweep_decks.csv"
    decks.write_text(f"candidate,key,points,seconds,date\n{N11},{KEPT},3,99.000,2026-01-02\n")
    monkeypatch.setattr(sweep, "qualify", lambda pool_, records_, candidate, progress=None: _unqualified(candidate))

    assert cli.main(["--jobs", "1", "sweep", N11, "--records", str(tmp_path / "frequencies.csv")]) == 1
    assert _table(decks) == []


# partial records of an unfinished candidate

class StoringPool:
    """Stands in for the pool: every deck gets an entry made from its points and is stored in the cache."""

    def __init__(self, stop_after=None, short=(), cut=(), step_error=0.0, stop_signal=None, failed=None):
        self.workers, self.use_cache, self.store = 1, True, True
        self.ran = self.cached = 0
        self.ran_keys = set()
        self.names = []
        self.stop_after = stop_after
        self.short = set(short)
        self.cut = set(cut)
        self.step_error = step_error
        self.stop_signal = stop_signal
        self.failed = failed or {}

    def run(self, jobs, on_final=None):
        entries = {}
        for job in jobs:
            if job.name in self.cut:
                entries[job.name] = {"failed": f"JobCut: {job.name}: ngspice ended by signal 9 (SIGKILL)", "cut": True}
                self.names.append(job.name)
                continue
            if job.name in self.failed:
                entries[job.name] = {"failed": self.failed[job.name]}
                self.names.append(job.name)
                continue
            entries[job.name] = entry = _deck_entry(job, sweep.job_key(job), job.name in self.short, self.step_error)
            pool.write_cache(entry)
            self.names.append(job.name)
            self.ran += 1
            self.ran_keys.add(entry["key"])
            if on_final:
                on_final(job, entry)
            if len(self.names) == self.stop_after:
                if self.stop_signal:
                    signal.raise_signal(self.stop_signal)
                raise KeyboardInterrupt
        return entries


def _deck_entry(job, key, short, step_error=0.0):
    """Six full periods per point after the discarded start, or two at the first point of a short deck; the period
    grows by step_error times the square of the step in ps."""
    t_discard, _ = frequency.window(job.info["expected"])
    files = {}
    for index, point in enumerate(job.info["points"]):
        period = 1e-9 * (1 + point.temp / 1000) / point.vdd * (1 + step_error * (job.info["step"] / 1e-12) ** 2)
        rising = [t_discard + 1e-12 + count * period for count in range(3 if short and index == 0 else 7)]
        files[f"p{index}.raw"] = {
            "crossings": {f"v({sweep.LOOP_NET})@{point.vdd / 2:.9g}": {"rise": rising, "fall": rising}},
            "readback": {"temp": [point.temp] * 2, "vdd": [point.vdd] * 2}}
    return {"key": key, "returncode": 0, "error": None, "files": files, "seconds": 2.5}


@pytest.fixture
def text_decks(project, monkeypatch):
    """Decks keyed by their text alone."""
    monkeypatch.setattr(sweep, "ring_deck", lambda candidate, points, step, expected, section="tt", measure=None:
                        f"* {candidate.name} {step:g} {expected:.6e} " + " ".join(point.label() for point in points))
    monkeypatch.setattr(sweep, "job_key", lambda job: hashlib.sha256(job.deck.encode()).hexdigest())


def _command_of(records, monkeypatch):
    """The sweep command of nand2_1_n11_f1 on a stand-in pool."""
    def run(stand_in):
        monkeypatch.setattr(cli, "Pool", lambda **options: stand_in)
        try:
            return cli.main(["--jobs", "1", "sweep", N11, "--records", str(records)])
        except KeyboardInterrupt:
            return "interrupt escaped the command"

    return run


@pytest.fixture
def partial_sweep(text_decks, tmp_path, monkeypatch):
    """A sweep command of nand2_1_n11_f1 (three decks)."""
    monkeypatch.setattr(sweep, "qualify", lambda pool_, records_, candidate, progress=None: _qualified(candidate))
    records = tmp_path / "frequencies.csv"
    _, jobs = sweep.sweep_jobs(parse_candidate(N11), _qualified(N11), sweep.study_grids())
    assert len(jobs) == 3
    return records, jobs, _command_of(records, monkeypatch)


def _keys(jobs):
    return [sweep.job_key(job) for job in jobs]


def test_interrupted_sweep_keeps_its_finished_decks(partial_sweep, capsys):
    records, jobs, run = partial_sweep
    stand_in = StoringPool(stop_after=2)

    assert run(stand_in) == 130
    assert f"2 finished sweep deck(s) of {N11} are kept in sweep_partial.csv" in capsys.readouterr().err

    done = [job for job in jobs if job.name in stand_in.names]
    partial = _table(records.with_name("sweep_partial.csv"))
    assert len(done) == 2
    assert len(partial) == sum(len(job.info["points"]) for job in done)
    assert {row["key"] for row in partial} == set(_keys(done))
    assert all(row["candidate"] == N11 and row["period_s"] and not row["reason"] for row in partial)
    assert {row["key"] for row in _table(records.with_name("sweep_decks.csv"))} == set(_keys(done))
    assert {row["candidate"] for row in _table(records.with_name("qualification.csv"))} == {N11}
    assert not records.exists()


def test_sweep_stopped_by_sigterm_keeps_its_finished_decks(partial_sweep, capsys):
    records, jobs, run = partial_sweep
    stand_in = StoringPool(stop_after=2, stop_signal=signal.SIGTERM)

    # a sweep that does not take the signal goes on past it
    def outside(number, frame):
        pass

    previous = signal.signal(signal.SIGTERM, outside)
    try:
        status = run(stand_in)
        restored = signal.getsignal(signal.SIGTERM)
    finally:
        signal.signal(signal.SIGTERM, previous)

    assert status == 128 + signal.SIGTERM
    assert restored is outside
    error = capsys.readouterr().err
    assert f"tvfit: sweep stopped by SIGTERM during {N11}" in error
    assert f"2 finished sweep deck(s) of {N11} are kept in sweep_partial.csv" in error
    done = [job for job in jobs if job.name in stand_in.names]
    assert len(done) == 2
    assert {row["key"] for row in _table(records.with_name("sweep_partial.csv"))} == set(_keys(done))
    assert not records.exists()


def test_resumed_sweep_runs_only_the_missing_decks(partial_sweep, project):
    records, jobs, run = partial_sweep
    assert run(StoringPool(stop_after=2)) == 130
    decks_before = _table(records.with_name("sweep_decks.csv"))

    # a new session starts without the cache
    shutil.rmtree(project / "build" / "cache")
    stand_in = StoringPool()
    assert run(stand_in) == 0

    assert stand_in.names == [jobs[2].name]
    rows = _table(records)
    assert len(rows) == 163 and all(row["period_s"] for row in rows)
    assert {row["key"] for row in rows} == set(_keys(jobs))
    assert _table(records.with_name("sweep_partial.csv")) == []
    decks = _table(records.with_name("sweep_decks.csv"))
    assert {row["key"] for row in decks} == set(_keys(jobs))
    assert all(row in decks for row in decks_before)


def test_short_rows_wait_for_their_retry(partial_sweep, project):
    records, jobs, run = partial_sweep
    short = jobs[0]
    assert run(StoringPool(stop_after=3, short=[short.name])) == 130

    partial = _table(records.with_name("sweep_partial.csv"))
    assert {row["key"] for row in partial} == set(_keys(jobs[1:]))
    assert not [row for row in partial if row["reason"]]

    shutil.rmtree(project / "build" / "cache")
    stand_in = StoringPool(short=[short.name])
    assert run(stand_in) == 0
    assert stand_in.names == [short.name, f"{short.name}_w2"]
    assert len({row["key"] for row in _table(records)}) == 4


def _measured(row):
    return row["grid"], row["temp_c"], row["vdd_v"], row["period_s"], row["key"], row["reason"]


def test_finished_retry_is_reused_with_its_deck(partial_sweep, project):
    records, jobs, run = partial_sweep
    assert run(StoringPool(stop_after=4, short=[jobs[0].name])) == 130

    partial = _table(records.with_name("sweep_partial.csv"))
    retried = [row for row in partial if row["key"] not in _keys(jobs)]
    assert len(partial) == 163 and len(retried) == 1 and retried[0]["period_s"]
    assert (float(retried[0]["temp_c"]), float(retried[0]["vdd_v"])) == (jobs[0].info["points"][0].temp,
                                                                         jobs[0].info["points"][0].vdd)

    shutil.rmtree(project / "build" / "cache")
    stand_in = StoringPool()
    assert run(stand_in) == 0
    assert stand_in.names == []
    assert {_measured(row) for row in _table(records)} == {_measured(row) for row in partial}


def test_candidate_in_the_records_gets_no_partial_rows(partial_sweep):
    records, jobs, run = partial_sweep
    _write_records(records, [_row(candidate=N11, key="old")])

    assert run(StoringPool(stop_after=2)) == 130
    assert not records.with_name("sweep_partial.csv").exists()
    assert [row["key"] for row in _table(records)] == ["old"]


# decks cut from outside

def test_cut_deck_stops_the_candidate_and_runs_again(partial_sweep, capsys):
    records, jobs, run = partial_sweep
    stand_in = StoringPool(cut=[jobs[1].name])

    assert run(stand_in) == cli.CUT_STATUS == 3
    error = capsys.readouterr().err
    assert f"tvfit: {jobs[1].name} was cut from outside: JobCut: {jobs[1].name}: ngspice ended by signal 9" in error
    assert f"sweep stopped during {N11} with exit status 3" in error
    assert f"2 finished sweep deck(s) of {N11} are kept in sweep_partial.csv" in error
    assert not records.exists()
    partial = _table(records.with_name("sweep_partial.csv"))
    assert {row["key"] for row in partial} == set(_keys([jobs[0], jobs[2]]))
    assert {row["key"] for row in _table(records.with_name("sweep_decks.csv"))} == set(_keys([jobs[0], jobs[2]]))

    again = StoringPool()
    assert run(again) == 0
    assert again.names == [jobs[1].name]
    assert len(_table(records)) == 163 and {row["key"] for row in _table(records)} == set(_keys(jobs))
    assert _table(records.with_name("sweep_partial.csv")) == []


def test_cut_estimate_stops_the_qualification(text_decks):
    estimate = f"{N11}_estimate"

    with pytest.raises(sweep.CandidateCut, match=f"{estimate} .JobCut: {estimate}: ngspice ended by signal 9"):
        sweep.qualify(StoringPool(cut=[estimate]), sweep.Records(None, enabled=False), parse_candidate(N11))


def test_cut_deck_is_a_failed_point_outside_the_sweep(text_decks):
    candidate = parse_candidate(N11)
    job = sweep.ring_job("period", candidate, [POINT], 1e-12, EXPECTED)

    [results] = sweep.measure(StoringPool(cut=["period"]), [job], sweep.Records(None, enabled=False), candidate)

    assert results[0].period is None and "signal 9" in results[0].reason


def test_deck_that_killed_its_workers_gives_failed_points(partial_sweep, capsys):
    records, jobs, run = partial_sweep
    reason = f"{jobs[1].name} killed its Dask worker on 2 attempts (tcp://127.0.0.1:40001, tcp://127.0.0.1:40002)"

    assert run(StoringPool(failed={jobs[1].name: reason})) == 1

    rows = _table(records)
    failed = [row for row in rows if row["reason"]]
    assert len(rows) == 163
    assert len(failed) == len(jobs[1].info["points"])
    assert all(row["period_s"] == "" and reason in row["reason"] for row in failed)
    assert _table(records.with_name("sweep_partial.csv")) == []
    assert "was cut from outside" not in capsys.readouterr().err


# qualification rows of an unfinished candidate

STEP_ERROR = 1e-4
ESTIMATE, Q4, Q2, Q1, Q05 = f"{N11}_estimate", *(f"{N11}_qualify_{fs}fs" for fs in (4000, 2000, 1000, 500))


@pytest.fixture
def qualifying(text_decks, tmp_path, monkeypatch):
    """A sweep command of nand2_1_n11_f1 whose step qualifies at 1 ps, after decks at 4, 2, 1 and 0.5 ps, and whose
    sweep is a stand-in."""
    monkeypatch.setattr(sweep, "sweep", _swept)
    records = tmp_path / "frequencies.csv"
    return records, records.with_name("qualification.csv"), _command_of(records, monkeypatch)


def _without_step(rows):
    return [{name: value for name, value in row.items() if name != "qualified_step_s"} for row in rows]


def _places(rows):
    return [(row["step_s"], row["temp_c"], row["vdd_v"]) for row in rows]


ESTIMATE_ROW = [("2e-12", "60", "1.8")]
AT_4PS = [("4e-12", f"{point.temp:g}", f"{point.vdd:.4g}") for point in QUALIFICATION]


def test_interrupted_qualification_keeps_its_finished_decks(qualifying, capsys):
    records, table, run = qualifying
    stand_in = StoringPool(stop_after=3, step_error=STEP_ERROR)

    assert run(stand_in) == 130
    assert stand_in.names == [ESTIMATE, Q4, Q2]
    assert f"the rows of 2 finished qualification deck(s) of {N11} are kept in qualification.csv" in \
        capsys.readouterr().err
    rows = _table(table)
    assert _places(rows) == ESTIMATE_ROW + AT_4PS
    assert all(row["candidate"] == N11 and row["period_s"] and not row["reason"] for row in rows)
    assert [row["qualified_step_s"] for row in rows] == [""] * 4
    assert len({row["key"] for row in rows}) == 2
    assert not records.exists()


def test_resumed_qualification_runs_only_the_later_decks(qualifying, project):
    records, table, run = qualifying
    assert run(StoringPool(stop_after=3, step_error=STEP_ERROR)) == 130
    before = _table(table)

    # a new session starts without the cache
    shutil.rmtree(project / "build" / "cache")
    stand_in = StoringPool(step_error=STEP_ERROR)
    assert run(stand_in) == 0

    assert stand_in.names == [Q2, Q1, Q05]
    rows = _table(table)
    assert len(rows) == 1 + 4 * len(QUALIFICATION)
    assert {row["qualified_step_s"] for row in rows} == {"1e-12"}
    assert _without_step(rows[:4]) == _without_step(before)
    assert len(_table(records)) == 163

    # the same rows as a run that was never interrupted
    for name in ("qualification.csv", "frequencies.csv"):
        records.with_name(name).unlink()
    shutil.rmtree(project / "build" / "cache")
    assert run(StoringPool(step_error=STEP_ERROR)) == 0
    assert _table(table) == rows


def test_qualification_rows_wait_for_their_retry(qualifying, project):
    records, table, run = qualifying
    assert run(StoringPool(stop_after=3, short=[Q4], step_error=STEP_ERROR)) == 130
    assert _places(_table(table)) == ESTIMATE_ROW

    stand_in = StoringPool(stop_after=3, short=[Q4], step_error=STEP_ERROR)
    assert run(stand_in) == 130
    assert stand_in.names == [Q4, f"{Q4}_w2", Q2]
    rows = _table(table)
    assert _places(rows) == ESTIMATE_ROW + AT_4PS
    assert all(row["period_s"] and not row["reason"] for row in rows)
    assert len({row["key"] for row in rows}) == 3 and rows[1]["key"] != rows[2]["key"] == rows[3]["key"]

    shutil.rmtree(project / "build" / "cache")
    stand_in = StoringPool(short=[Q4], step_error=STEP_ERROR)
    assert run(stand_in) == 0
    assert stand_in.names == [Q2, Q1, Q05]


def test_cut_qualification_deck_keeps_the_finished_ones(qualifying, capsys):
    records, table, run = qualifying

    assert run(StoringPool(cut=[Q2], step_error=STEP_ERROR)) == cli.CUT_STATUS
    assert f"the rows of 2 finished qualification deck(s) of {N11} are kept in qualification.csv" in \
        capsys.readouterr().err
    assert _places(_table(table)) == ESTIMATE_ROW + AT_4PS


def test_qualified_rows_stay_until_the_new_qualification_ends(qualifying, project):
    records, table, run = qualifying
    assert run(StoringPool(step_error=STEP_ERROR)) == 0

    # a stale 1 ps row makes its deck run again
    rows = _table(table)
    stale = next(row for row in rows if row["step_s"] == "1e-12")
    table.write_text(table.read_text().replace(stale["key"], "f" * 64))
    kept = table.read_text()
    shutil.rmtree(project / "build" / "cache")
    stand_in = StoringPool(stop_after=1, step_error=STEP_ERROR)

    assert run(stand_in) == 130
    assert stand_in.names == [Q1]
    assert table.read_text() == kept


def test_unqualified_candidate_in_the_records_keeps_its_finished_decks(qualifying):
    records, table, run = qualifying
    _write_records(records, [_row(candidate=N11, key="", frequency_hz="", period_s="", step_s="",
                                  reason="no qualified step: no oscillation")])
    table.write_text(QUALIFICATION_HEADER + f"{N11},2e-12,60,1.8,,{'e' * 64},{sweep.ACCEPTANCE},no oscillation,\n")

    assert run(StoringPool(stop_after=3, step_error=STEP_ERROR)) == 130
    assert _places(_table(table)) == ESTIMATE_ROW + AT_4PS
    assert len(_table(records)) == 1


def test_unfinished_qualification_has_no_committed_step(qualifying):
    records, table, run = qualifying
    assert run(StoringPool(stop_after=3, step_error=STEP_ERROR)) == 130

    with pytest.raises(ValueError, match=f"{N11}: no single qualified step .* its qualification has not finished"):
        committed_qualification(_table(table), N11)
    with pytest.raises(ValueError, match=f"{N11} has no single qualified step, because its rows carry none"):
        sweep.committed_qualification(table, N11)
    assert sweep.qualified_candidates(table) == set()


def test_unfinished_qualification_rows_are_reproduced(qualifying):
    records, table, run = qualifying
    assert run(StoringPool(stop_after=3, step_error=STEP_ERROR)) == 130
    _reproduce_qualification(table.parent, N11)

    # a qualified step on rows that stop short
    table.write_text(table.read_text().replace(",\n", ",1e-12\n"))
    with pytest.raises(AssertionError, match=f"{N11}: deck {Q2} has no rows"):
        _reproduce_qualification(table.parent, N11)
    table.write_text(table.read_text().replace(",1e-12\n", ",\n"))

    # 4 ps rows that no deck of the candidate gives
    table.write_text(table.read_text().replace(_table(table)[2]["key"], "f" * 64))
    with pytest.raises(AssertionError):
        _reproduce_qualification(table.parent, N11)


def test_qualified_candidates_of_a_table(tmp_path):
    path = tmp_path / "qualification.csv"
    assert sweep.qualified_candidates(path) == set()

    path.write_text(QUALIFICATION_HEADER + f"{N11},2e-12,60,1.8,1e-09,k,a,,1e-12\n{N21},2e-12,60,1.8,1e-09,k,a,,\n")
    assert sweep.qualified_candidates(path) == {N11}

    path.write_text("candidate,step_s\n")
    with pytest.raises(ValueError, match="qualified_step_s"):
        sweep.qualified_candidates(path)


# partial rows left behind by a sweep that stopped after writing its candidate

def test_partial_rows_of_a_recorded_candidate_are_dropped(partial_sweep, capsys):
    records, jobs, run = partial_sweep
    assert run(StoringPool()) == 0
    _write_records(records.with_name("sweep_partial.csv"), _table(records)[:40])
    capsys.readouterr()

    stand_in = StoringPool()
    assert run(stand_in) == 0
    assert f"{N11}: 40 stale row(s) dropped from sweep_partial.csv" in capsys.readouterr().err
    assert stand_in.names == []
    assert _table(records.with_name("sweep_partial.csv")) == []


def test_partial_rows_beside_an_incomplete_candidate_fail(partial_sweep, capsys):
    records, jobs, run = partial_sweep
    assert run(StoringPool()) == 0
    rows = _table(records)
    partial = records.with_name("sweep_partial.csv")
    _write_records(partial, rows[:40])
    _write_records(records, rows[1:])
    kept = partial.read_text()

    assert run(StoringPool()) == 2
    assert f"{N11} has 40 partial row(s), and frequencies.csv holds only 162 of its 163 grid points" in \
        capsys.readouterr().err
    assert partial.read_text() == kept


@pytest.mark.parametrize("table, edit, match", [
    ("sweep_partial.csv", lambda line: line.replace(f"{sweep.ACCEPTANCE},", sweep.ACCEPTANCE),
     "line 2: expected 10 fields"),
    ("frequencies.csv", lambda line: re.sub(r",fit,[^,]+,", ",fit,hot,", line),
     "line 2: temperature 'hot' is not a number"),
], ids=["short-partial-row", "garbled-frequency-row"])
def test_garbled_table_beside_stale_partial_rows_fails(partial_sweep, capsys, table, edit, match):
    records, jobs, run = partial_sweep
    assert run(StoringPool()) == 0
    partial = records.with_name("sweep_partial.csv")
    _write_records(partial, _table(records)[:40])
    header, first, *rest = records.with_name(table).read_text().splitlines(keepends=True)
    records.with_name(table).write_text("".join([header, edit(first), *rest]))
    kept = partial.read_text()

    assert run(StoringPool()) == 2
    assert re.search(match, capsys.readouterr().err)
    assert partial.read_text() == kept


def _partial_table(path, text=None):
    _write_records(path, [_row(candidate=N21, key="a" * 64)])
    if text is not None:
        path.write_text(path.read_text().replace(*text))
    return path


@pytest.mark.parametrize("text, match", [
    (("acceptance,", ""), r"columns \['acceptance'\] are missing"),
    ((",9.0e8,", ","), "line 2: expected 10 fields"),
    ((",60,", ",hot,"), "temperature 'hot' is not a number"),
    (("a" * 64, "abc"), "key 'abc' is not a SHA-256"),
    ((",fit,", ",train,"), "grid 'train' is neither fit nor heldout"),
    ((f"{sweep.ACCEPTANCE},\n", f"{sweep.ACCEPTANCE},no oscillation\n"), "or a reason, and not both"),
    ((",9.0e8,", ",,"), "or a reason, and not both"),
    (("1.1111111111e-09", "0"), "must be positive"),
    ((N21, "nand2_1_n20_f1"), "odd stage count"),
])
def test_garbled_partial_table_fails_the_sweep(tmp_path, capsys, text, match):
    path = _partial_table(tmp_path / "sweep_partial.csv", text)

    assert cli.main(["--jobs", "1", "sweep", N21, "--records", str(tmp_path / "frequencies.csv")]) == 2
    error = capsys.readouterr().err
    assert f"{path}" in error
    assert re.search(match, error)


def test_partial_rows_of_a_candidate_in_the_records_are_refused(tmp_path, capsys):
    path = _partial_table(tmp_path / "sweep_partial.csv")
    records = tmp_path / "frequencies.csv"
    _write_records(records, [_row(candidate=N11), _row(candidate=N21)])

    with pytest.raises(ValueError, match=f"line 2: {N21} also has rows in frequencies.csv"):
        sweep.read_partial(path, records)
    assert cli.main(["--jobs", "1", "sweep", N11, "--records", str(records)]) == 2
    assert f"{N21} has 1 partial row(s), and frequencies.csv holds only 1 of its 163 grid points" in \
        capsys.readouterr().err

    _write_records(records, [_row(candidate=N11)])
    assert [row["candidate"] for row in sweep.read_partial(path, records)] == [N21]


def test_partial_table_beside_other_records_is_read(tmp_path):
    path = _partial_table(tmp_path / "sweep_partial.csv")
    records = sweep.Records(tmp_path / "mine.csv", partial=path)

    assert records.lookup("a" * 64, POINT, N21).period == pytest.approx(1.1111111111e-09)
    assert sweep.Records(tmp_path / "mine.csv", enabled=False, partial=path).lookup("a" * 64, POINT, N21) is None


# committed partial records

def test_committed_partial_keys_are_reproduced():
    assert (RESULTS / "sweep_partial.csv").read_text().splitlines()[0] == ",".join(sweep.RECORD_FIELDS)
    rows = sweep.read_partial(RESULTS / "sweep_partial.csv", RESULTS / "frequencies.csv")
    qualification = _committed("qualification.csv")
    for name in sorted({row["candidate"] for row in rows}):
        qualified = committed_qualification(qualification, name)
        assert sweep.partial_key_problems(parse_candidate(name), qualified, rows) == []

    # deck rows of a candidate that frequencies.csv lacks belong to its partial rows
    swept = {row["candidate"] for row in _committed("frequencies.csv")}
    kept = {(row["candidate"], row["key"]) for row in rows}
    assert [row for row in _committed("sweep_decks.csv") if row["candidate"] not in swept
            and (row["candidate"], row["key"]) not in kept] == []


@pytest.fixture
def first_deck():
    qualification = committed_qualification(_committed("qualification.csv"), N11)
    chunks, jobs = sweep.sweep_jobs(parse_candidate(N11), qualification, sweep.study_grids())
    key = pool.job_key(jobs[0])
    rows = [{"candidate": N11, "grid": grid, "temp_c": f"{point.temp:g}", "vdd_v": f"{point.vdd:.4g}", "key": key}
            for grid, point in chunks[0]]
    return qualification, jobs[0], rows


def test_partial_rows_of_a_whole_deck_agree(first_deck):
    qualification, _, rows = first_deck

    assert sweep.partial_key_problems(parse_candidate(N11), qualification, rows) == []


def test_partial_row_of_a_retry_agrees(first_deck):
    qualification, job, rows = first_deck
    rows[3]["key"] = pool.job_key(sweep.window_retry(parse_candidate(N11), job, [3]))

    assert sweep.partial_key_problems(parse_candidate(N11), qualification, rows) == []


def test_stale_partial_rows_are_found(first_deck):
    qualification, job, rows = first_deck
    rows[3]["key"] = "f" * 64
    rows.append({**rows[0], "temp_c": "61"})

    problems = sweep.partial_key_problems(parse_candidate(N11), qualification, rows)
    assert len(problems) == 2
    assert "key ffffffffffff is that of neither its sweep deck" in problems[0]
    assert problems[1] == f"{N11} {rows[0]['grid']} 61 C {float(rows[0]['vdd_v']):g} V is in no sweep deck"


def test_deck_with_a_missing_partial_row_is_found(first_deck):
    qualification, job, rows = first_deck
    del rows[5]

    assert sweep.partial_key_problems(parse_candidate(N11), qualification, rows) == [
        f"{job.name}: 1 of its {len(rows) + 1} points have no partial row"]


# garbled record tables

TABLES = ("frequencies.csv", "qualification.csv", "sweep_partial.csv", "sweep_decks.csv", "sweep_runs.csv")
OTHER_PARTIAL_ROW = f"nor3_1_n11_f1,fit,60,1.8,9.0e8,1.1111111111e-09,1e-12,{'a' * 64},{sweep.ACCEPTANCE},\n"


@pytest.fixture
def swept_tables(text_decks, tmp_path, monkeypatch):
    """Every table of a finished sweep of nand2_1_n21_f1, the partial table with its header only, and the sweep
    command of nand2_1_n11_f1, whose decks are not in the records."""
    monkeypatch.setattr(sweep, "qualify", lambda pool_, records_, candidate, progress=None: _qualified(candidate))
    records = tmp_path / "frequencies.csv"
    monkeypatch.setattr(cli, "Pool", lambda **options: StoringPool())
    assert cli.main(["--jobs", "1", "sweep", N21, "--records", str(records)]) == 0
    assert all(records.with_name(name).is_file() for name in TABLES)
    return records, _command_of(records, monkeypatch)


def _field(index, value):
    def edit(line):
        fields = line.rstrip("\n").split(",")
        fields[index] = value
        return ",".join(fields) + "\n"

    return edit


def _garble(path, edit):
    """The first row edited, or a row added to a table with none."""
    header, *rows = path.read_text().splitlines(keepends=True)
    path.write_text("".join([header, edit(rows[0] if rows else OTHER_PARTIAL_ROW), *rows[1:]]))


def _contents(records):
    return {name: records.with_name(name).read_bytes() for name in TABLES}


@pytest.mark.parametrize("table, edit, match", [
    ("frequencies.csv", lambda line: ",".join(line.split(",")[:5]) + "\n", "expected 10 fields"),
    ("frequencies.csv", lambda line: line.replace("\n", ",1\n"), "expected 10 fields"),
    ("qualification.csv", _field(4, "fast"), "period 'fast' is not a number"),
    ("sweep_partial.csv", _field(6, "coarse"), "step 'coarse' is not a number"),
    ("sweep_decks.csv", _field(3, "fast"), "run time 'fast' is not a number"),
    ("sweep_runs.csv", _field(6, "long"), "wall time 'long' is not a number"),
], ids=["cut-after-frequency", "one-field-too-many", "qualification-period", "partial-step", "deck-seconds",
        "run-wall-time"])
def test_garbled_table_stops_the_sweep_before_any_deck(swept_tables, capsys, table, edit, match):
    records, run = swept_tables
    _garble(records.with_name(table), edit)
    before = _contents(records)
    stand_in = StoringPool()

    assert run(stand_in) == 2
    assert stand_in.names == []
    assert re.search(rf"{table} line 2: {match}", capsys.readouterr().err)
    assert _contents(records) == before


@pytest.mark.parametrize("table", TABLES)
def test_table_with_a_foreign_header_stops_the_sweep(swept_tables, capsys, table):
    records, run = swept_tables
    path = records.with_name(table)
    header, *rows = path.read_text().splitlines(keepends=True)
    fields = header.rstrip("\n").split(",")

    for garbled in (fields[1:] + fields[:1], fields + ["extra"], fields[:-1], None):
        path.write_text("" if garbled is None else ",".join(garbled) + "\n" + "".join(rows))
        before = _contents(records)
        stand_in = StoringPool()
        assert run(stand_in) == 2
        assert stand_in.names == []
        assert f"{path} line 1: " in capsys.readouterr().err
        assert _contents(records) == before


def test_table_that_is_not_text_is_refused(tmp_path):
    path = tmp_path / "sweep_runs.csv"
    path.write_bytes(",".join(sweep.RUN_FIELDS).encode() + b"\n\xff\xfe\n")

    with pytest.raises(ValueError, match=f"{path}: not a readable table"):
        sweep.read_runs(path)


def test_writers_refuse_a_garbled_table(swept_tables):
    records, _ = swept_tables
    writers = {
        "frequencies.csv": lambda path: sweep.write_records(path, [], {N11}),
        "qualification.csv": lambda path: sweep.write_table(path, sweep.QUALIFICATION_FIELDS, [], {N11}),
        "sweep_partial.csv": lambda path: sweep.write_records(path, [], {N11}),
        "sweep_decks.csv": lambda path: sweep.write_table(path, sweep.DECK_FIELDS, [], {N11}),
        "sweep_runs.csv": lambda path: cli._log_run(path, [N11], StoringPool(), 1.0),
    }
    for table, write in writers.items():
        path = records.with_name(table)
        _garble(path, lambda line: ",".join(line.split(",")[:3]) + "\n")
        kept = path.read_bytes()
        with pytest.raises(ValueError, match=rf"{path} line 2: expected \d+ fields"):
            write(path)
        assert path.read_bytes() == kept


def test_run_is_logged_on_a_line_of_its_own(tmp_path):
    path = tmp_path / "sweep_runs.csv"
    path.write_text(",".join(sweep.RUN_FIELDS) + f"\n2026-12-19,{N11},6,6,13,10,562")

    cli._log_run(path, [N11, N21], StoringPool(), 12.0)

    assert [row["candidates"] for row in sweep.read_runs(path)] == [N11, f"{N11} {N21}"]


def _one_row_table(path, fields, row, text=None):
    line = ",".join(row[name] for name in fields) + "\n"
    if text is not None:
        assert text[0] in line
        line = line.replace(*text)
    path.write_text(",".join(fields) + "\n" + line)
    return path


QUALIFICATION_ROW = {"candidate": N11, "step_s": "2e-12", "temp_c": "60", "vdd_v": "1.8", "period_s": "1.17e-09",
                     "key": "k", "acceptance": "a", "reason": "", "qualified_step_s": "1e-12"}
RUN_ROW = {"date": "2026-12-19", "candidates": f"{N11} {N21}", "workers": "1", "cores": "1", "decks_run": "0",
           "decks_cached": "0", "wall_s": "0"}


@pytest.mark.parametrize("text, match", [
    ((N11, "nand2_1_n011_f1"), "candidate 'nand2_1_n011_f1' is written nand2_1_n11_f1"),
    ((",2e-12,", ",0,"), "step '0' is not positive"),
    ((",60,", ",hot,"), "temperature 'hot' is not a number"),
    ((",1.8,", ",inf,"), "supply 'inf' is not finite"),
    ((",1.17e-09,", ",-1.17e-09,"), "period '-1.17e-09' is not positive"),
    ((",1.17e-09,", ",,"), "a row needs a period or a reason, and not both"),
    ((",a,,", ",a,no oscillation,"), "a row needs a period or a reason, and not both"),
    ((",1e-12", ",fine"), "qualified step 'fine' is not a number"),
])
def test_garbled_qualification_row_is_refused(tmp_path, text, match):
    path = _one_row_table(tmp_path / "qualification.csv", sweep.QUALIFICATION_FIELDS, QUALIFICATION_ROW, text)

    with pytest.raises(ValueError, match=f"{path} line 2: {match}"):
        sweep.read_qualification(path)


@pytest.mark.parametrize("text, match", [
    (("2026-12-19", "19.12.2026"), "date '19.12.2026' is not YYYY-MM-DD"),
    ((f"{N11} {N21}", f"{N11}  {N21}"), "candidate name '' is not CELL_nN_fF"),
    ((f"{N11} ", "nand2_1_n12_f1 "), "nand2_1_n12_f1: a ring needs an odd stage count"),
    ((",1,1,", ",0,1,"), "workers and cores must be at least 1"),
    ((",1,1,", ",1,0,"), "workers and cores must be at least 1"),
    ((",1,0,", ",1,-1,"), "decks_run '-1' is not a whole number"),
    ((",0,0,", ",0,2.5,"), "decks_cached '2.5' is not a whole number"),
    ((",0\n", ",-1\n"), "wall time '-1' is negative"),
])
def test_garbled_run_row_is_refused(tmp_path, text, match):
    path = _one_row_table(tmp_path / "sweep_runs.csv", sweep.RUN_FIELDS, RUN_ROW, text)

    with pytest.raises(ValueError, match=f"{path} line 2: {match}"):
        sweep.read_runs(path)


@pytest.mark.parametrize("text, match", [
    ((N11, "nand2_1_n011_f1"), "candidate 'nand2_1_n011_f1' is written nand2_1_n11_f1"),
    ((",1e-12,", ",0,"), "step '0' is not positive"),
    ((",1e-12,", ",coarse,"), "step 'coarse' is not a number"),
    ((",1e-12,", ",,"), "a measured row needs the step it was measured at"),
])
def test_garbled_frequency_row_is_refused(tmp_path, text, match):
    path = tmp_path / "frequencies.csv"
    _write_records(path, [_row()])
    path.write_text(path.read_text().replace(*text))

    with pytest.raises(ValueError, match=f"{path} line 2: {match}"):
        sweep.read_records(path)


def test_rows_at_the_limits_are_read(tmp_path):
    qualification = _one_row_table(tmp_path / "qualification.csv", sweep.QUALIFICATION_FIELDS,
                                    {**QUALIFICATION_ROW, "step_s": "1e-300", "period_s": "", "reason": "no oscillation",
                                     "qualified_step_s": ""})
    runs = _one_row_table(tmp_path / "sweep_runs.csv", sweep.RUN_FIELDS, {**RUN_ROW, "candidates": N11})
    records = tmp_path / "frequencies.csv"
    _write_records(records, [_row(step_s="1e-300"), _row(grid="heldout", key="", step_s="", frequency_hz="",
                                                         period_s="", reason="no qualified step: no oscillation")])

    assert len(sweep.read_qualification(qualification)) == 1
    assert len(sweep.read_runs(runs)) == 1
    assert len(sweep.read_records(records)) == 2


def test_committed_tables_read_cleanly():
    assert sweep.read_records(RESULTS / "frequencies.csv")
    assert sweep.read_qualification(RESULTS / "qualification.csv")
    assert sweep.read_partial(RESULTS / "sweep_partial.csv", RESULTS / "frequencies.csv") == []
    assert sweep.read_decks(RESULTS / "sweep_decks.csv")
    assert sweep.read_runs(RESULTS / "sweep_runs.csv")


# candidates named more than once

@pytest.mark.parametrize("names, given", [
    ([N11, N21, N11], f"{N11} {N11}"),
    ([N11, "nand2_1_n011_f1"], f"{N11} nand2_1_n011_f1"),
], ids=["same-spelling", "other-spelling"])
def test_candidate_named_twice_is_refused(tmp_path, monkeypatch, capsys, names, given):
    attempted = []

    def qualify(pool_, records, candidate, progress=None):
        attempted.append(candidate.name)
        return _qualified(candidate)

    monkeypatch.setattr(sweep, "qualify", qualify)
    monkeypatch.setattr(sweep, "sweep", _swept)

    assert cli.main(["--jobs", "1", "sweep", *names, "--records", str(tmp_path / "frequencies.csv")]) == 2
    assert f"candidate {N11} is named 2 times ({given})" in capsys.readouterr().err
    assert attempted == []
    assert list(tmp_path.iterdir()) == []
