import csv
import functools
from pathlib import Path

import pytest

from crossring_tvfit import cli, frequency, resimulate, sweep
from crossring_tvfit.grids import FAST, QUALIFICATION, REFERENCE, SLOW, Point
from crossring_tvfit.pool import Pool, job_key
from crossring_tvfit.rings import parse_candidate
from crossring_tvfit.sweep import QUALIFICATION_FIELDS, RECORD_FIELDS

ROOT = Path(__file__).resolve().parents[1]
N11, N21 = "nand2_1_n11_f1", "nand2_1_n21_f1"
HELDOUT = Point(55.0, 1.775)
STEP = 4e-12
PERIODS = [1.1726311535e-09, 1.3855562038e-09, 1.0017696032e-09]
COMMITTED = 7.2171861566e+08


# synthetic records with the keys of the real sweep decks

def _levels(candidate=N11):
    return {net: 0.25 if index % 2 else 0.75 for index, net in enumerate(sweep.ring_nodes(parse_candidate(candidate)))}


class Qualifying:
    """Stands in for the pool in a qualification: rings of the periods given at the qualification points, a step error
    that the extrapolation removes and a first period 1e-5 long, so that 4 ps qualifies with one period discarded."""

    workers, use_cache, store = 1, True, False

    def __init__(self, candidate, periods, tight=None):
        self.candidate = candidate
        self.periods = dict(zip(QUALIFICATION, periods))
        self.tight = tight or {}
        self.ran = self.cached = 0
        self.ran_keys = set()

    def run(self, jobs, on_final=None):
        entries = {}
        for job in jobs:
            entries[job.name] = entry = {"key": job_key(job), "returncode": 0, "error": None, "seconds": 1.0,
                                         "files": self.files(job)}
            if on_final:
                on_final(job, entry)
        return entries

    def files(self, job):
        files = {}
        for index, point in enumerate(job.info["points"]):
            edge = f"v({sweep.LOOP_NET})@{point.vdd / 2:.9g}"
            readback = {"temp": [point.temp] * 2, "vdd": [point.vdd] * 2}
            period = self.periods[point]
            if job.info.get("settled"):
                levels = {f"v({net})": value for net, value in _levels(self.candidate).items()}
                files["p0_0.raw"] = {"crossings": {edge: {"rise": [], "fall": []}}, "readback": readback,
                                     "levels": {"time": 7.4 * period, "values": levels}}
                continue
            if "runs" not in job.info:
                start = frequency.window(job.info["expected"])[0] + 1e-12
                rising = [start + count * period for count in range(7)]
                files[f"p{index}.raw"] = {"crossings": {edge: {"rise": rising, "fall": rising}}, "readback": readback}
                continue
            # tight names the pair steps whose tight deck is off by a relative offset
            if "_tight_" in job.name:
                period *= 1 + self.tight.get(job.name.rsplit("_", 1)[1], 0.0)
            for run, step in enumerate(job.info["runs"]):
                length = period * (1 + STEP_ERROR * (step / 1e-12) ** 2)
                rising = [0.1 * length, 0.1 * length + length * (1 + 1e-5)]
                while len(rising) < job.info["settle"] + 4:
                    rising.append(rising[-1] + length)
                files[f"p{index}_{run}.raw"] = {"crossings": {edge: {"rise": rising, "fall": rising}},
                                                "readback": readback}
        return files


STEP_ERROR = 2.5e-5


@functools.cache
def _qualified(candidate, periods):
    ring = parse_candidate(candidate)
    qualification = sweep.qualify(Qualifying(candidate, periods), sweep.Records(None, enabled=False), ring)
    assert (qualification.step, qualification.settle) == (STEP, 1)
    return tuple(sweep.qualification_rows(ring, qualification))


def _qualification(candidate=N11, periods=PERIODS):
    """Rows of a qualification at 4 ps with one settling period, as the sweep writes them, under the keys of the
    real decks."""
    return [dict(row) for row in _qualified(candidate, tuple(periods))]


def _jobs(candidate=N11, periods=PERIODS):
    qualification = sweep.qualification_of(_qualification(candidate, periods), candidate, "rows")
    return sweep.sweep_jobs(parse_candidate(candidate), qualification, sweep.study_grids())


def _deck_of(point, candidate=N11):
    chunks, jobs = _jobs(candidate)
    return next((chunk, job) for chunk, job in zip(chunks, jobs) if any(item == point for _, item in chunk))


def _index(point, chunk):
    return next(index for index, (_, item) in enumerate(chunk) if item == point)


def _record(point, frequency_hz=COMMITTED, candidate=N11, key=None, reason="", step="4e-12"):
    if key is None:
        key = job_key(_deck_of(point, candidate)[1])
    grid = "fit" if point.temp % 10 == 0 else "heldout"
    return {"candidate": candidate, "grid": grid, "temp_c": f"{point.temp:g}", "vdd_v": f"{point.vdd:.4g}",
            "frequency_hz": "" if frequency_hz is None else f"{frequency_hz:.10e}",
            "period_s": "" if frequency_hz is None else f"{1 / frequency_hz:.10e}", "step_s": step, "key": key,
            "acceptance": sweep.PAIR_ACCEPTANCE, "reason": reason,
            "step_difference": "" if frequency_hz is None else "2.0e-04"}


def _write(path, fields, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=fields, lineterminator="\n")
        writer.writeheader()
        writer.writerows(rows)
    return path


class StandIn:
    """Pool stand-in that answers each pair deck with both runs of a ring of the period given for its point."""

    def __init__(self, period_of, workers=None, use_cache=True, store=None):
        self.period_of = period_of
        self.use_cache = use_cache
        self.store = use_cache if store is None else store
        self.jobs = []

    def run(self, jobs):
        self.jobs.extend(jobs)
        entries = {}
        for job in jobs:
            point = job.info["points"][0]
            period = self.period_of(point)
            if isinstance(period, dict):
                entries[job.name] = period
                continue
            stop = sweep.pair_stop(job.info["expected"], job.info["settle"])
            rise = [0.1 * period + index * period for index in range(int(stop / period - 0.1) + 1)]
            data = {"crossings": {f"v(loop)@{point.vdd / 2:.9g}": {"rise": rise, "fall": rise}},
                    "readback": {"temp": [point.temp] * 2, "vdd": [point.vdd] * 2}}
            entries[job.name] = {"key": "r", "returncode": 0, "error": None, "seconds": 1.0,
                                 "files": {f"p0_{run}.raw": data for run in range(len(job.info["runs"]))}}
        return entries


@pytest.fixture
def setup(tmp_path, monkeypatch):
    """Sample, records and qualification in tmp_path, and the command with a stand-in pool."""
    made = []

    def make(sample_rows, records, period_of):
        sample = tmp_path / "sample.csv"
        sample.write_text("candidate,temp_c,vdd_v\n" + "".join(f"{row}\n" for row in sample_rows))
        path = _write(tmp_path / "frequencies.csv", RECORD_FIELDS, records)
        _write(tmp_path / "qualification.csv", QUALIFICATION_FIELDS, _qualification())

        def pool(workers=None, use_cache=True, store=None):
            made.append(StandIn(period_of, workers, use_cache, store))
            return made[-1]

        monkeypatch.setattr(cli, "Pool", pool)
        return lambda *options: cli.main(["--jobs", "1", *options, "resimulate", "--sample", str(sample),
                                          "--records", str(path)])
    make.pools = made
    return make


def _exact(point):
    return 1 / COMMITTED


# limit

@pytest.mark.parametrize("difference, code", [(+1.001e-6, 1), (+0.999e-6, 0), (-1.001e-6, 1), (-0.999e-6, 0)])
def test_difference_against_limit(setup, capsys, difference, code):
    command = setup(["nand2_1_n11_f1,120,1.65"], [_record(SLOW)], lambda point: 1 / (COMMITTED * (1 + difference)))

    assert command() == code
    output = capsys.readouterr().out
    assert f"difference {difference:+.3e}" in output
    assert output.strip().endswith("FAIL" if code else "pass")


def test_outcome_difference_in_both_directions():
    row = resimulate.SampleRow(N11, SLOW)
    higher = resimulate.Outcome(row, committed=1e9, fresh=1e9 * (1 + 2e-6))
    lower = resimulate.Outcome(row, committed=1e9 * (1 + 2e-6), fresh=1e9)
    assert higher.difference == pytest.approx(2e-6, rel=1e-6) and not higher.passed
    assert lower.difference == pytest.approx(-2e-6 / (1 + 2e-6), rel=1e-6) and not lower.passed


# cache and records bypassed

def test_pool_never_reads_or_stores_cache(setup):
    command = setup(["nand2_1_n11_f1,120,1.65"], [_record(SLOW)], _exact)

    assert command() == 0
    assert [(pool.use_cache, pool.store) for pool in setup.pools] == [(False, False)]


def test_cached_pool_is_refused():
    with pytest.raises(ValueError, match="cache off"):
        resimulate.resimulate(Pool(workers=1, use_cache=True), [], [], [])


def test_committed_frequency_is_not_taken_as_result(setup, capsys):
    command = setup(["nand2_1_n11_f1,120,1.65"], [_record(SLOW)], lambda point: 1 / (COMMITTED * 1.01))

    assert command() == 1
    assert "difference +1.000e-02" in capsys.readouterr().out


# deck of a sampled point

def test_one_point_deck_keeps_step_and_window_of_its_sweep_deck(setup):
    command = setup(["nand2_1_n11_f1,55,1.775"], [_record(HELDOUT)], _exact)
    chunk, sweep_job = _deck_of(HELDOUT)

    assert command() == 0
    (job,) = setup.pools[0].jobs
    assert len(chunk) > 1 and job.info["points"] == [HELDOUT]
    for name in ("expected", "step", "runs", "settle", "reltol", "levels", "section"):
        assert job.info[name] == sweep_job.info[name], name
    assert job.info["runs"] == [4e-12, 2e-12] and job.info["settle"] == 1
    for start in ("tran ", ".ic ", ".option reltol="):
        lines = [line for line in job.deck.splitlines() if line.startswith(start)]
        assert set(lines) == {line for line in sweep_job.deck.splitlines() if line.startswith(start)}, start
    assert ".option reltol=1e-05" in job.deck.splitlines()


def _retried_record(point, retry, step="4e-12"):
    chunk, sweep_job = _deck_of(point)
    job = retry(parse_candidate(N11), sweep_job, [_index(point, chunk)])
    return sweep_job, job, _record(point, key=job_key(job), step=step)


def test_window_retried_point_runs_with_twice_the_window(setup):
    sweep_job, retry, record = _retried_record(SLOW, sweep.window_retry)
    command = setup(["nand2_1_n11_f1,120,1.65"], [record], _exact)

    assert command() == 0
    (job,) = setup.pools[0].jobs
    assert job.info["expected"] == 2 * sweep_job.info["expected"] and job.info["step"] == STEP
    assert job.deck.split("\n", 1)[1] == retry.deck.split("\n", 1)[1]


def test_step_retried_point_runs_at_half_the_steps(setup):
    sweep_job, retry, record = _retried_record(SLOW, sweep.step_retry, step="2e-12")
    command = setup(["nand2_1_n11_f1,120,1.65"], [record], _exact)

    assert command() == 0
    (job,) = setup.pools[0].jobs
    assert job.info["expected"] == sweep_job.info["expected"]
    assert job.info["step"] == 2e-12 and job.info["runs"] == [2e-12, 1e-12]
    assert job.deck.split("\n", 1)[1] == retry.deck.split("\n", 1)[1]


def test_step_retried_row_at_the_main_step_fails(setup, capsys):
    _, _, record = _retried_record(SLOW, sweep.step_retry)
    command = setup(["nand2_1_n11_f1,120,1.65"], [record], _exact)

    assert command() == 1
    assert "committed step 4e-12 s differs from the step 2e-12 s of its deck" in capsys.readouterr().out
    assert setup.pools[0].jobs == []


def test_stale_key_fails(setup, capsys):
    command = setup(["nand2_1_n11_f1,120,1.65"], [_record(SLOW, key="0" * 64)], _exact)

    assert command() == 1
    assert "matches neither its sweep deck" in capsys.readouterr().out
    assert setup.pools[0].jobs == []


# rows that cannot be compared

def test_row_absent_from_records_fails(setup, capsys):
    command = setup(["nand2_1_n11_f1,120,1.65", "nand2_1_n11_f1,55,1.775"], [_record(SLOW)], _exact)

    assert command() == 1
    output = capsys.readouterr().out
    assert "nand2_1_n11_f1 55C_1.775V: FAIL, not in the committed records" in output
    assert "1 of 2 rows within" in output


def test_row_without_frequency_fails(setup, capsys):
    command = setup(["nand2_1_n11_f1,120,1.65"], [_record(SLOW, frequency_hz=None, reason="no oscillation")], _exact)

    assert command() == 1
    assert "no committed frequency (no oscillation)" in capsys.readouterr().out


@pytest.mark.parametrize("answer, reason", [
    ({"failed": "ngspice ended by signal 9"}, "signal 9"),
    ({"key": "r", "returncode": 1, "error": "Error: timestep too small", "files": {
        "p0_0.raw": {"missing": "transient stopped at 2e-10 s of 6.24e-09 s"}}}, "timestep too small"),
])
def test_failed_simulation_fails(setup, capsys, answer, reason):
    command = setup(["nand2_1_n11_f1,120,1.65"], [_record(SLOW)], lambda point: answer)

    assert command() == 1
    output = capsys.readouterr().out
    assert "FAIL, simulation failed" in output and reason in output


def test_too_few_periods_fails_without_retry(setup, capsys):
    command = setup(["nand2_1_n11_f1,120,1.65"], [_record(SLOW)], lambda point: 5e-9)

    assert command() == 1
    assert "full periods" in capsys.readouterr().out
    assert len(setup.pools[0].jobs) == 1


# sample file

@pytest.mark.parametrize("text, message", [
    (None, "is missing"),
    ("", "holds no rows"),
    ("candidate,temp_c,vdd_v\n", "holds no rows"),
    ("candidate,temp,vdd\nnand2_1_n11_f1,120,1.65\n", "header must be"),
    ("candidate,temp_c,vdd_v\nnand2_1_n11_f1,hot,1.65\n", "not a number"),
    ("candidate,temp_c,vdd_v\nnand2_1_n11_f1,120\n", "expected 3 fields"),
    ("candidate,temp_c,vdd_v\nnand2_1_n11_f1,120,1.65,x\n", "expected 3 fields"),
    ("candidate,temp_c,vdd_v\nnokit_1_n11_f1,120,1.65\n", "not a ring cell"),
    ("candidate,temp_c,vdd_v\nnand2_1_n11_f1,120,1.65\nnand2_1_n11_f1,120.0,1.650\n", "listed twice"),
])
def test_bad_sample_fails_before_any_run(setup, tmp_path, capsys, text, message):
    command = setup(["nand2_1_n11_f1,120,1.65"], [_record(SLOW)], _exact)
    sample = tmp_path / "sample.csv"
    if text is None:
        sample.unlink()
    else:
        sample.write_text(text)

    assert command() == 2
    assert message in capsys.readouterr().err
    assert setup.pools == []


# committed tables

@pytest.mark.parametrize("name", ["frequencies.csv", "qualification.csv"])
def test_missing_committed_table_fails(setup, tmp_path, capsys, name):
    command = setup(["nand2_1_n11_f1,120,1.65"], [_record(SLOW)], _exact)
    (tmp_path / name).unlink()

    assert command() == 2
    assert f"{name} is missing" in capsys.readouterr().err
    assert setup.pools == []


@pytest.mark.parametrize("name, change, message", [
    ("frequencies.csv", lambda rows: rows + [rows[1] + ["x"]], "line 3: expected 11 fields"),
    ("frequencies.csv", lambda rows: rows + [rows[1]], f"line 3: {N11} fit 120 C 1.65 V is listed twice"),
    ("frequencies.csv", lambda rows: rows + [[N11, "heldout", "55", "1.775", "nan", *rows[1][5:]]],
     "line 3: frequency 'nan' is not finite"),
    ("frequencies.csv", lambda rows: rows[:1] + [[N11, "other", *rows[1][2:]]],
     "line 2: grid 'other' is neither fit nor heldout"),
    ("frequencies.csv", lambda rows: [rows[0] + ["note"], rows[1] + [""]], "line 1: the header is"),
    ("qualification.csv", lambda rows: rows + [rows[3] + ["x"]], "line 9: expected 17 fields"),
    ("qualification.csv", lambda rows: rows + [[N21, *rows[3][1:6], "nan", *rows[3][7:]]],
     "line 9: period_s 'nan' is not finite"),
    ("qualification.csv", lambda rows: rows + [["ring_a", *rows[3][1:]]], "line 9: "),
    ("qualification.csv", lambda rows: rows[:1] + [[*rows[1][:11], "loop=0.5", *rows[1][12:]]] + rows[2:],
     "line 2: a settled run has levels and no other run has them"),
    ("qualification.csv", lambda rows: [rows[0] + ["note"]] + [row + [""] for row in rows[1:]],
     "line 1: the header is"),
], ids=["long-row", "listed-twice", "nan-frequency", "unknown-grid", "extra-column",
        "long-qualification-row", "nan-period", "unknown-candidate", "levels-on-the-estimate",
        "extra-qualification-column"])
def test_rows_the_sweep_refuses_fail_before_any_run(setup, tmp_path, capsys, name, change, message):
    command = setup(["nand2_1_n11_f1,120,1.65"], [_record(SLOW)], _exact)
    path = tmp_path / name
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    with open(path, "w", newline="") as handle:
        csv.writer(handle, lineterminator="\n").writerows(change(rows))

    assert command() == 2
    assert f"{path} {message}" in capsys.readouterr().err
    assert setup.pools == []


# the qualification as the sweep reads it

FAILED_PAIR = {"period_s": "", "coarse_s": "", "fine_s": "", "first_s": "", "step_difference": "",
               "reason": "run at 4e-12 s: 1 full periods after discarding 1, fewer than 2"}


def _place(rows, run, point):
    return next(index for index, row in enumerate(rows)
                if row["run"] == run and (float(row["temp_c"]), float(row["vdd_v"])) == (point.temp, point.vdd))


def _refused(rows, message):
    with pytest.raises(ValueError, match=message):
        sweep.qualification_of(rows, N11, "rows")


@pytest.mark.parametrize("failed_first", [True, False])
def test_failed_and_measured_pair_rows_at_one_point_are_refused(failed_first):
    rows = _qualification()
    index = _place(rows, "pair", SLOW)
    failed = {**rows[index], **FAILED_PAIR}
    rows[index:index + 1] = [failed, rows[index]] if failed_first else [rows[index], failed]

    _refused(rows, f"rows: {N11} has 2 pair rows at {SLOW.label()} and 4e-12 s")


@pytest.mark.parametrize("factor", [1 + 1e-9, 1 - 1e-9])
def test_two_measured_pair_rows_at_one_point_are_refused(factor):
    rows = _qualification()
    index = _place(rows, "pair", SLOW)
    other = {**rows[index], "period_s": f"{float(rows[index]['period_s']) * factor:.10e}"}
    rows.insert(index + 1, other)

    _refused(rows, f"rows: {N11} has 2 pair rows at {SLOW.label()} and 4e-12 s")


class _DeckToRun(Exception):
    pass


class _NothingRuns:
    workers, use_cache, store = 1, True, False
    ran_keys = set()

    def run(self, jobs, on_final=None):
        if jobs:
            raise _DeckToRun(" ".join(job.name for job in jobs))
        return {}


def test_failed_pair_row_first_fails_the_step_in_the_sweep_too():
    rows = _qualification()
    index = _place(rows, "pair", SLOW)
    rows.insert(index, {**rows[index], **FAILED_PAIR})
    records = sweep.Records(None)
    records.rows = rows

    with pytest.raises(_DeckToRun, match=f"{N11}_pair_2000fs"):
        sweep.qualify(_NothingRuns(), records, parse_candidate(N11))


@pytest.mark.parametrize("offset, qualified", [(1.1e-5, False), (-1.1e-5, False), (0.9e-5, True), (-0.9e-5, True)])
@pytest.mark.parametrize("point", [REFERENCE, FAST])
def test_tight_row_is_judged_as_the_sweep_judges_it(point, offset, qualified):
    rows = _qualification()
    index = _place(rows, "tight", point)
    period = float(rows[index]["period_s"])
    rows[index]["period_s"] = f"{period / (1 + offset):.10e}"

    if qualified:
        assert sweep.qualification_of(rows, N11, "rows").step == STEP
    else:
        _refused(rows, f"rows: {N11} has no rows of its deck.s. {N11}_pair_2000fs, which the sweep would run again")


def test_settling_choice_that_the_rows_do_not_give_is_refused():
    rows = [{**row, "settle": "0"} for row in _qualification()]

    _refused(rows, f"rows: {N11} estimate row at 2e-12 s, 60 C and 1.8 V is not the row that the sweep writes from "
                   r"its decks \(settle differ\)")


def test_stale_key_of_a_qualification_deck_is_refused():
    rows = _qualification()
    rows[_place(rows, "tight", FAST)]["key"] = "0" * 64

    _refused(rows, f"rows: {N11} has no rows of its deck.s. {N11}_tight_4000fs")


def _qualified_after(tight):
    ring = parse_candidate(N11)
    qualification = sweep.qualify(Qualifying(N11, PERIODS, tight), sweep.Records(None, enabled=False), ring)
    return qualification, sweep.qualification_rows(ring, qualification)


def test_qualified_step_that_the_sweep_would_not_qualify_is_refused():
    qualification, rows = _qualified_after({"4000fs": 2e-5})
    assert qualification.step == 2e-12 and sweep.qualification_of(rows, N11, "rows").step == 2e-12

    # the tight deck at 4 ps made to agree, so that the sweep qualifies 4 ps from the same rows
    for row in rows:
        if row["run"] == "tight" and row["step_s"] == "1e-12":
            row["period_s"] = f"{float(row['period_s']) / (1 + 2e-5):.10e}"
    _refused(rows, f"rows: {N11} has the qualified step 2e-12 s in its rows, while the sweep qualifies 4e-12 s "
                   "from them")


def test_qualified_step_where_the_sweep_qualifies_none_is_refused():
    tight = {label: 2e-5 for label in ("4000fs", "2000fs", "1000fs", "500fs")}
    qualification, rows = _qualified_after(tight)
    assert qualification.step is None and len(rows) == 2 + 4 * 5

    rows = [{**row, "qualified_step_s": "5e-13", "settle": "1"} for row in rows]
    _refused(rows, f"rows: {N11} has the qualified step 5e-13 s in its rows, while the sweep qualifies no step "
                   "from them")


def test_row_the_sweep_does_not_write_is_refused():
    rows = _qualification()
    rows.append({**rows[_place(rows, "pair", SLOW)], "run": "tight", "step_s": "1e-12", "reltol": "1e-06"})

    _refused(rows, f"rows: {N11} has 8 rows, and the sweep writes 7 from its decks")


def test_resimulation_refuses_a_qualification_the_sweep_would_run_again(setup, tmp_path, capsys):
    command = setup(["nand2_1_n11_f1,120,1.65", "nand2_1_n11_f1,55,1.775"], [_record(SLOW), _record(HELDOUT)],
                    _exact)
    rows = _qualification()
    rows[_place(rows, "tight", FAST)]["key"] = "0" * 64
    _write(tmp_path / "qualification.csv", QUALIFICATION_FIELDS, rows)

    assert command() == 1
    output = capsys.readouterr().out
    for point in (SLOW, HELDOUT):
        assert (f"{N11} {point.label()}: FAIL, the qualification records: {N11} has no rows of its deck(s) "
                f"{N11}_tight_4000fs") in output
    assert "resimulation: 0 of 2 rows within" in output
    assert setup.pools[0].jobs == []


@pytest.mark.parametrize("failed_first", [True, False])
def test_resimulation_refuses_a_point_listed_twice(setup, tmp_path, capsys, failed_first):
    command = setup(["nand2_1_n11_f1,120,1.65"], [_record(SLOW)], _exact)
    rows = _qualification()
    index = _place(rows, "pair", SLOW)
    failed = {**rows[index], **FAILED_PAIR}
    rows[index:index + 1] = [failed, rows[index]] if failed_first else [rows[index], failed]
    _write(tmp_path / "qualification.csv", QUALIFICATION_FIELDS, rows)

    assert command() == 2
    assert (f"qualification.csv line {index + 3}: the pair run of {N11} at 4e-12 s, 120 C and 1.65 V is listed "
            "twice") in capsys.readouterr().err
    assert setup.pools == []


# qualification in progress

def _unfinished(candidate=N21):
    return [{**row, "qualified_step_s": "", "settle": ""} for row in _qualification(candidate)]


def test_qualification_in_progress_beside_the_sample(setup, tmp_path, capsys):
    command = setup([f"{N11},120,1.65", f"{N21},120,1.65"], [_record(SLOW)], _exact)
    _write(tmp_path / "qualification.csv", QUALIFICATION_FIELDS, _unfinished() + _qualification())

    assert command() == 1
    output = capsys.readouterr().out
    assert f"{N11} {SLOW.label()}: committed {COMMITTED:.10e} Hz" in output and "+0.000e+00" in output
    assert f"{N21} {SLOW.label()}: FAIL, not in the committed records" in output
    assert "resimulation: 1 of 2 rows within" in output


def test_swept_candidate_whose_qualification_is_in_progress_fails(setup, tmp_path, capsys):
    command = setup([f"{N11},120,1.65"], [_record(SLOW)], _exact)
    _write(tmp_path / "qualification.csv", QUALIFICATION_FIELDS, _unfinished(N11))

    assert command() == 1
    assert (f"{N11} {SLOW.label()}: FAIL, the qualification records: {N11} has no single qualified step, because "
            "its rows carry none (no step qualified, or its qualification has not finished)") in capsys.readouterr().out
    assert setup.pools[0].jobs == []


# coverage of the ring cells

def _row(candidate, temp, vdd, frequency_hz):
    return {"candidate": candidate, "temp_c": f"{temp:g}", "vdd_v": f"{vdd:.4g}", "frequency_hz": frequency_hz}


def _sample(*items):
    return [resimulate.SampleRow(candidate, Point(temp, vdd)) for candidate, temp, vdd in items]


def test_committed_sample_covers_every_swept_cell():
    sample = resimulate.read_sample(ROOT / "tests" / "cases" / "resimulation_sample.csv")
    records = sweep.read_committed(ROOT / "results" / "frequencies.csv", sweep.read_records)

    assert records, "the committed records hold no candidate: results/frequencies.csv has no rows"
    assert resimulate.missing_coverage(sample, records) == []


def test_cell_without_sample_row_is_listed():
    records = [_row(N11, 120, 1.65, "7.2e8"), _row("nand2_4_n11_f1", 60, 1.8, "9.1e8")]

    assert resimulate.missing_coverage(_sample((N11, 120, 1.65)), records) == ["nand2_4: no sample row"]


def test_cell_with_only_failed_rows_needs_no_sample_row():
    records = [_row(N11, 120, 1.65, "7.2e8"), _row("nand2_4_n11_f1", 120, 1.65, "")]

    assert resimulate.missing_coverage(_sample((N11, 120, 1.65)), records) == []


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("slow, fast", [(N21, N11), (N11, N21)])
def test_slowest_candidate_at_slow_point_is_required(order, slow, fast):
    records = [_row(slow, 120, 1.65, "3.8e8"), _row(fast, 120, 1.65, "7.2e8"), _row(fast, 60, 1.8, "8.5e8")][::order]

    assert resimulate.missing_coverage(_sample((slow, 120, 1.65)), records) == []
    assert resimulate.missing_coverage(_sample((fast, 120, 1.65), (slow, 60, 1.8)), records) == [
        f"nand2_1: no sample row of its slowest candidate {slow} at 120C_1.650V"]


def test_tied_slowest_candidates_take_either():
    records = [_row(N11, 120, 1.65, "3.8e8"), _row(N21, 120, 1.65, "3.8e8")]

    assert resimulate.missing_coverage(_sample((N21, 120, 1.65)), records) == []
    assert resimulate.missing_coverage(_sample((N11, 60, 1.8)), records) == [
        f"nand2_1: no sample row of its slowest candidate {N11} or {N21} at 120C_1.650V"]


def test_command_fails_on_missing_coverage(setup, tmp_path, capsys):
    other = _record(SLOW, candidate="nand2_4_n11_f1", key="k")
    command = setup(["nand2_1_n11_f1,120,1.65"], [_record(SLOW), other], _exact)

    assert command() == 1
    output = capsys.readouterr().out
    assert "nand2_4: no sample row" in output and output.strip().endswith("FAIL")
