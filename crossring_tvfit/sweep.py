import csv
import datetime
import json
import math
import re
from collections.abc import Callable
from dataclasses import dataclass
from pathlib import Path

from . import decks, fingers, frequency, kit
from .grids import QUALIFICATION, REFERENCE, Point, fit_grid, heldout_grid, period_model
from .pool import Job, JobFailed, Pool, cache_dir, cache_path, job_key
from .rings import LOOP_NET, Candidate, parse_candidate, ring_netlist

STEPS = (4e-12, 2e-12, 1e-12, 0.5e-12, 0.25e-12, 0.125e-12)
ESTIMATE_STEP = 2e-12
STAGE_DELAY_GUESS = 60e-12
RELTOL = 1e-4
SLOW_GUESS = 1.6
ACCEPTANCE = f"periods>={frequency.MIN_PERIODS} spread<={frequency.AGREEMENT:g} estimate={frequency.ESTIMATE_FACTOR:g}"
POINT_BUDGET = 16000
PARTIAL_NAME = "sweep_partial.csv"
RECORD_FIELDS = ["candidate", "grid", "temp_c", "vdd_v", "frequency_hz", "period_s", "step_s", "key", "acceptance",
                 "reason"]


@dataclass
class PointResult:
    point: Point
    period: float | None
    reason: str | None
    short: bool = False
    key: str = ""

    @property
    def frequency(self) -> float | None:
        return None if self.period is None else 1.0 / self.period


def ring_deck(candidate: Candidate, points: list[Point], step: float, expected: float, section: str = "tt",
              measure: tuple[int, int] | None = None, netlist: Callable[[str], Path] | None = None) -> str:
    """The sweep deck of a candidate, with the merged cell netlists unless netlist gives another source."""
    lines, initial = ring_netlist(candidate)
    netlists = [(netlist or fingers.merged_netlist)(name) for name in candidate.cells_used()]
    _, t_stop = frequency.window(expected)
    return decks.render(
        "ring_sweep.sp.j2", candidate=candidate.name, models=kit.section_models(section), section=section,
        netlists=netlists, instances=lines, initial=initial, ring_node=LOOP_NET, step=decks.number(step), reltol=decks.number(RELTOL),
        tstop=decks.number(t_stop), measure=measure,
        points=[{"temp": decks.number(point.temp), "vdd": decks.number(point.vdd), "raw": f"p{index}.raw",
                 "half": decks.number(point.vdd / 2)}
                for index, point in enumerate(points)])


def ring_job(name: str, candidate: Candidate, points: list[Point], step: float, expected: float,
             measure: tuple[int, int] | None = None) -> Job:
    _, t_stop = frequency.window(expected)
    extract = {f"p{index}.raw": {"crossings": [[f"v({LOOP_NET})", point.vdd / 2]], "stop": float(decks.number(t_stop)),
                                 "readback": {"temp": "v(tsense)", "vdd": "v(vdd)"}}
               for index, point in enumerate(points)}
    return Job(name, ring_deck(candidate, points, step, expected, measure=measure), extract,
               {"points": points, "expected": expected, "step": step})


def window_retry(candidate: Candidate, job: Job, indices: list[int]) -> Job:
    """The deck that runs the short points of a deck again with twice its window."""
    retry = ring_job(f"{job.name}_w2", candidate, [job.info["points"][index] for index in indices], job.info["step"],
                     2 * job.info["expected"])
    retry.info["retry"] = True
    return retry


def derive(entry: dict, job: Job) -> list[PointResult]:
    """Periods and acceptance from a cache entry, computed afresh on every read."""
    points = job.info["points"]
    t_discard, _ = frequency.window(job.info["expected"])
    key = entry.get("key", "")
    if "failed" in entry:
        return [PointResult(point, None, entry["failed"], key=key) for point in points]
    results = []
    for index, point in enumerate(points):
        data = entry["files"].get(f"p{index}.raw")
        if data is None or "missing" in data:
            reason = (data or {}).get("missing", "no result") + (f" ({entry['error']})" if entry.get("error") else "")
            results.append(PointResult(point, None, reason, key=key))
            continue
        reason = frequency.check_readback(point.temp, point.vdd, data["readback"]["temp"], data["readback"]["vdd"])
        if reason:
            results.append(PointResult(point, None, reason, key=key))
            continue
        edges = data["crossings"][f"v({LOOP_NET})@{point.vdd / 2:.9g}"]
        measured = frequency.ring_period(edges, t_discard)
        results.append(PointResult(point, measured.period, measured.reason, measured.short, key))
    return results


class Records:
    """Committed rows, reused where the key and the acceptance rule still match."""

    def __init__(self, path: Path | None, enabled: bool = True, extra: tuple[Path, ...] = (),
                 partial: Path | None = None):
        """Rows of the frequency table at path and of the qualification tables in extra."""
        self.path = path
        self.rows: list[dict] = []
        self.enabled = enabled
        if enabled:
            if path is not None:
                self.rows.extend(read_records(path))
            for source in extra:
                self.rows.extend(read_qualification(source))

        # the partial table is checked even when it is not read, because the sweep writes it either way
        if partial is not None:
            rows = read_partial(partial, path)
            if enabled:
                self.rows.extend(rows)

    def lookup(self, key: str, point: Point, candidate: str) -> PointResult | None:
        """A row without a key (a point whose candidate was never swept) is never reused."""
        if not self.enabled or not key:
            return None
        for row in self.rows:
            if (row["key"] == key and row["candidate"] == candidate and row["acceptance"] == ACCEPTANCE
                    and math.isclose(float(row["temp_c"]), point.temp) and math.isclose(float(row["vdd_v"]), point.vdd)):
                period = float(row["period_s"]) if row["period_s"] else None
                return PointResult(point, period, row["reason"] or None, key=key)
        return None


def recorded(records: Records, candidate: Candidate, job: Job) -> list[PointResult] | None:
    """Rows of a deck from the records, its short points found under the key of their retry."""
    if not records.enabled:
        return None
    try:
        key = job_key(job)
        rows = [records.lookup(key, point, candidate.name) for point in job.info["points"]]
        missing = [index for index, row in enumerate(rows) if row is None]
        if missing and not job.info.get("retry"):
            retry = window_retry(candidate, job, missing)
            again = [records.lookup(job_key(retry), point, candidate.name) for point in retry.info["points"]]
            for index, row in zip(missing, again):
                rows[index] = row
    except (JobFailed, kit.KitError, OSError):
        return None
    return rows if all(row is not None for row in rows) else None


class CandidateCut(RuntimeError):
    """Decks of a candidate stopped from outside, so that the candidate cannot finish in this run."""

    def __init__(self, candidate: str, decks: dict[str, str]):
        super().__init__(f"{candidate}: {len(decks)} deck(s) cut: "
                         + "; ".join(f"{name} ({reason})" for name, reason in decks.items()))
        self.candidate = candidate
        self.decks = decks


def measure(pool: Pool, jobs: list[Job], records: Records, candidate: Candidate,
            finished: Callable[[Job, list[PointResult]], None] | None = None,
            stop_on_cut: bool = False) -> list[list[PointResult]]:
    """Results of every deck; finished(job, results) is called as soon as the results of a deck are final. With
    stop_on_cut, a deck stopped from outside raises CandidateCut once the pool has returned."""
    outcome: dict[str, list[PointResult]] = {}
    to_run = []
    for job in jobs:
        rows = recorded(records, candidate, job)
        if rows is None:
            to_run.append(job)
            continue
        outcome[job.name] = rows
        if finished:
            finished(job, rows)

    def stored(job: Job, entry: dict) -> None:
        outcome[job.name] = derive(entry, job)
        finished(job, outcome[job.name])

    entries = pool.run(to_run, on_final=stored if finished else None)
    cut = {job.name: entries[job.name]["failed"] for job in to_run if entries[job.name].get("cut")}
    if cut and stop_on_cut:
        raise CandidateCut(candidate.name, cut)
    for job in to_run:
        if job.name not in outcome:
            outcome[job.name] = derive(entries[job.name], job)
    return [outcome[job.name] for job in jobs]


def measure_with_retry(pool: Pool, records: Records, candidate: Candidate, name: str, points: list[Point],
                       step: float, expected: float, stop_on_cut: bool = False) -> list[PointResult]:
    """One deck; points with too few periods run once more with twice the window."""
    job = ring_job(name, candidate, points, step, expected)
    results = measure(pool, [job], records, candidate, stop_on_cut=stop_on_cut)[0]
    short = [index for index, result in enumerate(results) if result.short]
    if short:
        again = measure(pool, [window_retry(candidate, job, short)], records, candidate, stop_on_cut=stop_on_cut)[0]
        for index, result in zip(short, again):
            results[index] = result
    return results


@dataclass
class Qualification:
    step: float | None
    text: str
    periods: dict[float, list[float | None]]
    reference: PointResult
    rows: list[tuple[float, PointResult]]


UNFINISHED = "qualification in progress"


def qualify(pool: Pool, records: Records, candidate: Candidate,
            progress: Callable[[Qualification], None] | None = None) -> Qualification:
    """Qualified step of a candidate. As soon as the estimate deck or a step deck has its final results, its window
    retry included, progress is called with the decks finished so far and no step."""
    guess = 2 * candidate.stages * STAGE_DELAY_GUESS * candidate.fanout
    reference = measure_with_retry(pool, records, candidate, f"{candidate.name}_estimate", [REFERENCE],
                                   ESTIMATE_STEP, guess, stop_on_cut=True)[0]
    if progress:
        progress(Qualification(None, UNFINISHED, {}, reference, []))
    if reference.period is None:
        return Qualification(None, f"reference estimate failed: {reference.reason}", {}, reference, [])

    expected = SLOW_GUESS * reference.period
    periods: dict[float, list[float | None]] = {}
    rows: list[tuple[float, PointResult]] = []
    for step in STEPS:
        results = measure_with_retry(pool, records, candidate, f"{candidate.name}_qualify_{step * 1e15:.0f}fs",
                                     list(QUALIFICATION), step, expected, stop_on_cut=True)
        rows.extend((step, result) for result in results)
        periods[step] = [result.period for result in results]
        if progress:
            progress(Qualification(None, UNFINISHED, dict(periods), reference, list(rows)))
        if all(result.period for result in results):
            model = period_model({result.point: result.period for result in results})
            expected = max(model(point) for point in QUALIFICATION)
        chosen, text = frequency.qualify_step(periods)
        if chosen is not None:
            return Qualification(chosen, text, periods, reference, rows)
    chosen, text = frequency.qualify_step(periods)
    return Qualification(chosen, text, periods, reference, rows)


def points_per_deck(candidate: Candidate, step: float, total: int) -> int:
    """Deck size by count, so that the model load stays a small share of every deck."""
    work = candidate.stages ** 2 * (candidate.fanout + 1) / (step * 1e12)
    return max(1, min(total, int(POINT_BUDGET / work)))


def sweep_jobs(candidate: Candidate, qualification: Qualification,
               grids: dict[str, list[Point]]) -> tuple[list[list[tuple[str, Point]]], list[Job]]:
    """Grid points, slowest first, split into decks at the qualified step."""
    step = qualification.step
    final = qualification.periods[step]
    model = period_model(dict(zip(QUALIFICATION, final)))
    ordered = [(grid, point) for grid, points in grids.items() for point in points]
    ordered.sort(key=lambda item: (-model(item[1]), item[0]))
    count = math.ceil(len(ordered) / points_per_deck(candidate, step, len(ordered)))
    bounds = [round(index * len(ordered) / count) for index in range(count + 1)]
    chunks = [ordered[start:stop] for start, stop in zip(bounds, bounds[1:])]

    jobs = []
    for index, chunk in enumerate(chunks):
        points = [point for _, point in chunk]
        jobs.append(ring_job(f"{candidate.name}_sweep_{index:02d}", candidate, points, step,
                             max(model(point) for point in points)))
    return chunks, jobs


Keep = Callable[[list[tuple[str, Point]], list[PointResult]], None]


def sweep(pool: Pool, records: Records, candidate: Candidate, qualification: Qualification,
          grids: dict[str, list[Point]], keep: Keep | None = None) -> dict[str, list[PointResult]]:
    """Results by grid; keep(chunk, results) is called for every deck as soon as none of its points is short."""
    chunks, jobs = sweep_jobs(candidate, qualification, grids)
    chunk_of = {job.name: chunk for chunk, job in zip(chunks, jobs)}

    def finished(job: Job, results: list[PointResult]) -> None:
        if keep and not any(result.short for result in results):
            keep(chunk_of[job.name], results)

    measured = measure(pool, jobs, records, candidate, finished, stop_on_cut=True)

    # a deck with short points is kept only when its retry has replaced them
    retries = {}
    for job, results in zip(jobs, measured):
        short = [index for index, result in enumerate(results) if result.short]
        if short:
            retries[f"{job.name}_w2"] = (job, results, short, window_retry(candidate, job, short))

    def retried(retry: Job, again: list[PointResult]) -> None:
        job, results, short, _ = retries[retry.name]
        merged = list(results)
        for index, result in zip(short, again):
            merged[index] = result
        if keep:
            keep(chunk_of[job.name], merged)

    again = measure(pool, [retry for *_, retry in retries.values()], records, candidate, retried, stop_on_cut=True)
    for (_, results, short, _), results_again in zip(retries.values(), again):
        for index, result in zip(short, results_again):
            results[index] = result

    by_grid: dict[str, list[PointResult]] = {grid: [] for grid in grids}
    flat = [result for results in measured for result in results]
    for (grid, _), result in zip([item for chunk in chunks for item in chunk], flat):
        by_grid[grid].append(result)
    for grid in by_grid:
        by_grid[grid].sort(key=lambda result: (result.point.vdd, result.point.temp))
    return by_grid


def study_grids() -> dict[str, list[Point]]:
    return {"fit": fit_grid(), "heldout": heldout_grid()}


def record_rows(candidate: Candidate, step: float | None, results: dict[str, list[PointResult]]) -> list[dict]:
    rows = []
    for grid, points in results.items():
        for result in points:
            rows.append({
                "candidate": candidate.name, "grid": grid, "temp_c": f"{result.point.temp:g}",
                "vdd_v": f"{result.point.vdd:.4g}",
                "frequency_hz": "" if result.period is None else f"{1.0 / result.period:.10e}",
                "period_s": "" if result.period is None else f"{result.period:.10e}",
                "step_s": "" if step is None else f"{step:.4g}", "key": result.key, "acceptance": ACCEPTANCE,
                "reason": result.reason or "",
            })
    return rows


def unswept_rows(candidate: Candidate, reason: str, grids: dict[str, list[Point]]) -> list[dict]:
    """One keyless row per grid point of a candidate whose step did not qualify."""
    failed = {grid: [PointResult(point, None, f"no qualified step: {reason}") for point in points]
              for grid, points in grids.items()}
    return record_rows(candidate, None, failed)


QUALIFICATION_FIELDS = ["candidate", "step_s", "temp_c", "vdd_v", "period_s", "key", "acceptance", "reason",
                        "qualified_step_s"]


def qualification_rows(candidate: Candidate, qualification: Qualification) -> list[dict]:
    rows = []
    for step, result in [(ESTIMATE_STEP, qualification.reference)] + qualification.rows:
        rows.append({"candidate": candidate.name, "step_s": f"{step:.4g}", "temp_c": f"{result.point.temp:g}",
                     "vdd_v": f"{result.point.vdd:.4g}",
                     "period_s": "" if result.period is None else f"{result.period:.10e}", "key": result.key,
                     "acceptance": ACCEPTANCE, "reason": result.reason or "",
                     "qualified_step_s": "" if qualification.step is None else f"{qualification.step:.4g}"})
    return rows


def qualified_candidates(path: Path) -> set[str]:
    """Candidates whose rows in a qualification table carry a qualified step, none when it does not exist."""
    return {row["candidate"] for row in read_qualification(path) if row["qualified_step_s"]}


class UnfinishedQualification:
    """Rows of the finished qualification decks of a candidate, with no qualified step, written as each deck
    finishes until the qualification ends."""

    def __init__(self, path: Path, candidate: Candidate):
        self.path = path
        self.candidate = candidate
        self.decks = 0

    def keep(self, qualification: Qualification) -> None:
        write_table(self.path, QUALIFICATION_FIELDS, qualification_rows(self.candidate, qualification),
                    {self.candidate.name})
        self.decks = 1 + len(qualification.periods)


def write_table(path: Path, fields: list[str], rows: list[dict], replace: set[str], order=None) -> None:
    """Rows of the named candidates replace their old rows; the rest are kept. The table on disk is read with its
    own reader first, because csv would write a short row back padded and fail on a long one."""
    kept = [row for row in READERS[tuple(fields)](path) if row["candidate"] not in replace]
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_suffix(".tmp")
    with open(partial, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=fields, lineterminator="\n")
        writer.writeheader()
        writer.writerows(sorted(kept + rows, key=order) if order else kept + rows)
    partial.replace(path)


def write_records(path: Path, rows: list[dict], replace: set[str]) -> None:
    write_table(path, RECORD_FIELDS, rows, replace,
                order=lambda row: (row["candidate"], row["grid"], float(row["vdd_v"]), float(row["temp_c"])))


def recorded_candidates(path: Path) -> set[str]:
    """Candidates with rows in a frequency table, none when it does not exist."""
    return {row["candidate"] for row in read_records(path)}


def finite_number(text: str, label: str, where: str) -> float:
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise ValueError(f"{where}: {label} {text!r} is not a number") from None
    if not math.isfinite(value):
        raise ValueError(f"{where}: {label} {text!r} is not finite")
    return value


HEX_KEY = re.compile(r"[0-9a-f]{64}")
WHOLE = re.compile(r"[0-9]+")
ISO_DATE = re.compile(r"[0-9]{4}-[0-9]{2}-[0-9]{2}")
RUN_FIELDS = ["date", "candidates", "workers", "cores", "decks_run", "decks_cached", "wall_s"]


def table_rows(path: Path, fields: list[str]) -> list[tuple[str, dict]]:
    """Rows of a record table, each with its file and line, none when the table does not exist. The header must
    be exactly the table's columns and every row must have one field for each."""
    if not path.is_file():
        return []
    rows = []
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            header = reader.fieldnames
            if not header:
                raise ValueError(f"{path} line 1: the table has no header")
            if header != fields:
                missing = [name for name in fields if name not in header]
                raise ValueError(f"{path} line 1: " + (f"columns {missing} are missing" if missing else
                                                       f"the header is {','.join(header)}, not {','.join(fields)}"))
            for row in reader:
                where = f"{path} line {reader.line_num}"
                if None in row or None in row.values():
                    raise ValueError(f"{where}: expected {len(fields)} fields")
                rows.append((where, row))
    except (csv.Error, UnicodeDecodeError) as error:
        raise ValueError(f"{path}: not a readable table ({error})") from None
    return rows


def check_candidate(text: str, where: str) -> None:
    try:
        name = parse_candidate(text).name
    except ValueError as error:
        raise ValueError(f"{where}: {error}") from None
    if name != text:
        raise ValueError(f"{where}: candidate {text!r} is written {name} in the records")


def _positive(text: str, label: str, where: str) -> float:
    value = finite_number(text, label, where)
    if value <= 0:
        raise ValueError(f"{where}: {label} {text!r} is not positive")
    return value


def _date(text: str, where: str) -> None:
    # fromisoformat alone also takes 20261219 and 2026-W51-6
    try:
        if not ISO_DATE.fullmatch(text):
            raise ValueError
        datetime.date.fromisoformat(text)
    except ValueError:
        raise ValueError(f"{where}: date {text!r} is not YYYY-MM-DD") from None


def _record_rows(path: Path) -> list[tuple[str, dict]]:
    """Rows in the columns of the frequency table, with the rules of both tables that use them."""
    rows, seen = [], set()
    for where, row in table_rows(path, RECORD_FIELDS):
        check_candidate(row["candidate"], where)
        if row["grid"] not in ("fit", "heldout"):
            raise ValueError(f"{where}: grid {row['grid']!r} is neither fit nor heldout")
        point = (row["candidate"], row["grid"], finite_number(row["temp_c"], "temperature", where),
                 finite_number(row["vdd_v"], "supply", where))
        if point in seen:
            raise ValueError(f"{where}: {row['candidate']} {row['grid']} {row['temp_c']} C {row['vdd_v']} V "
                             "is listed twice")
        seen.add(point)
        if bool(row["period_s"]) == bool(row["reason"]) or bool(row["period_s"]) != bool(row["frequency_hz"]):
            raise ValueError(f"{where}: a row needs a period and a frequency, or a reason, and not both")
        if row["period_s"] and min(finite_number(row["period_s"], "period", where),
                                   finite_number(row["frequency_hz"], "frequency", where)) <= 0:
            raise ValueError(f"{where}: period and frequency must be positive")
        if row["step_s"]:
            _positive(row["step_s"], "step", where)
        elif row["period_s"]:
            raise ValueError(f"{where}: a measured row needs the step it was measured at")
        rows.append((where, row))
    return rows


def read_records(path: Path) -> list[dict]:
    """Rows of a frequency table, checked, none when it does not exist."""
    return [row for _, row in _record_rows(path)]


def read_committed(path: Path, read):
    """A committed record table read with its own reader; unlike a table the sweep writes, it must exist."""
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing")
    return read(path)


def read_partial(path: Path, records: Path | None) -> list[dict]:
    """Rows of the partial table, checked, none of them of a candidate that the frequency table holds."""
    swept = recorded_candidates(records) if records is not None else set()
    rows = []
    for where, row in _record_rows(path):
        if row["candidate"] in swept:
            raise ValueError(f"{where}: {row['candidate']} also has rows in {records.name}, "
                             "so its partial rows are stale and must be removed")
        if not HEX_KEY.fullmatch(row["key"]):
            raise ValueError(f"{where}: key {row['key']!r} is not a SHA-256 in hex")
        rows.append(row)
    return rows


def read_qualification(path: Path) -> list[dict]:
    """Rows of a qualification table, checked, none when it does not exist."""
    rows = []
    for where, row in table_rows(path, QUALIFICATION_FIELDS):
        check_candidate(row["candidate"], where)
        _positive(row["step_s"], "step", where)
        finite_number(row["temp_c"], "temperature", where)
        finite_number(row["vdd_v"], "supply", where)
        if bool(row["period_s"]) == bool(row["reason"]):
            raise ValueError(f"{where}: a row needs a period or a reason, and not both")
        if row["period_s"]:
            _positive(row["period_s"], "period", where)
        if row["qualified_step_s"]:
            _positive(row["qualified_step_s"], "qualified step", where)
        rows.append(row)
    return rows


def _deck_rows(path: Path) -> list[tuple[str, dict]]:
    rows, seen = [], set()
    for where, row in table_rows(path, DECK_FIELDS):
        check_candidate(row["candidate"], where)
        if not HEX_KEY.fullmatch(row["key"]):
            raise ValueError(f"{where}: key {row['key']!r} is not a SHA-256 in hex")
        if row["key"] in seen:
            raise ValueError(f"{where}: key {row['key'][:12]} is listed twice")
        seen.add(row["key"])
        _date(row["date"], where)
        if not WHOLE.fullmatch(row["points"]) or int(row["points"]) < 1:
            raise ValueError(f"{where}: points {row['points']!r} is not a positive whole number")
        _positive(row["seconds"], "run time", where)
        rows.append((where, row))
    return rows


def read_decks(path: Path) -> list[dict]:
    """Rows of the sweep deck table, checked, none when it does not exist."""
    return [row for _, row in _deck_rows(path)]


def deck_times(path: Path) -> dict[str, list[dict]]:
    """Rows of the sweep deck table by candidate, each with its points and seconds as numbers."""
    by_candidate: dict[str, list[dict]] = {}
    for _, row in _deck_rows(path):
        by_candidate.setdefault(row["candidate"], []).append(
            {"key": row["key"], "points": int(row["points"]), "seconds": float(row["seconds"])})
    return by_candidate


def read_runs(path: Path) -> list[dict]:
    """Rows of the sweep command table, checked, none when it does not exist."""
    rows = []
    for where, row in table_rows(path, RUN_FIELDS):
        _date(row["date"], where)
        for name in row["candidates"].split(" "):
            check_candidate(name, where)
        for name in ("workers", "cores", "decks_run", "decks_cached"):
            if not WHOLE.fullmatch(row[name]):
                raise ValueError(f"{where}: {name} {row[name]!r} is not a whole number")
        if min(int(row["workers"]), int(row["cores"])) < 1:
            raise ValueError(f"{where}: workers and cores must be at least 1")
        if finite_number(row["wall_s"], "wall time", where) < 0:
            raise ValueError(f"{where}: wall time {row['wall_s']!r} is negative")
        rows.append(row)
    return rows


def drop_finished_partial(path: Path, records: Path) -> dict[str, int]:
    """Remove the partial rows of candidates whose every grid point the frequency table holds; rows dropped by
    candidate. A sweep stopped between writing a finished candidate and clearing its partial rows leaves such rows."""
    recorded = read_records(records)
    swept = {row["candidate"] for row in recorded}
    stale = {}
    for row in read_partial(path, None):
        if row["candidate"] in swept:
            stale[row["candidate"]] = stale.get(row["candidate"], 0) + 1
    if not stale:
        return {}

    grid_points = {_grid_point(grid, point.temp, point.vdd) for grid, points in study_grids().items()
                   for point in points}
    held = {name: set() for name in stale}
    for row in recorded:
        if row["candidate"] in held:
            held[row["candidate"]].add(_grid_point(row["grid"], float(row["temp_c"]), float(row["vdd_v"])))
    for name in sorted(stale):
        found = len(grid_points & held[name])
        if found != len(grid_points):
            raise ValueError(f"{path}: {name} has {stale[name]} partial row(s), and {records.name} holds only "
                             f"{found} of its {len(grid_points)} grid points, so it is not known which of the two "
                             "tables is stale")

    write_records(path, [], set(stale))
    return stale


class PartialRecords:
    """Rows of the finished sweep decks of a candidate, written as each deck finishes until the candidate does."""

    def __init__(self, path: Path, decks_path: Path, candidate: Candidate, step: float, pool: Pool):
        self.path = path
        self.decks_path = decks_path
        self.candidate = candidate
        self.step = step
        self.pool = pool
        self.decks: dict[tuple, list[dict]] = {}

        # read once, because every write replaces the candidate's deck rows with those of the decks kept so far
        self.earlier = earlier_deck_rows(decks_path, candidate.name)

    def keep(self, chunk: list[tuple[str, Point]], results: list[PointResult]) -> None:
        by_grid: dict[str, list[PointResult]] = {}
        for (grid, _), result in zip(chunk, results):
            by_grid.setdefault(grid, []).append(result)
        self.decks[tuple(chunk)] = record_rows(self.candidate, self.step, by_grid)
        rows = [row for deck in self.decks.values() for row in deck]
        write_records(self.path, rows, {self.candidate.name})

        keys = list(dict.fromkeys(row["key"] for row in rows))
        decks, _ = swept_deck_rows(self.decks_path, self.candidate.name, keys, self.pool.ran_keys, self.earlier)
        write_table(self.decks_path, DECK_FIELDS, decks, {self.candidate.name}, order=lambda row: row["candidate"])


def _grid_point(grid: str, temp: float, vdd: float) -> tuple:
    return grid, round(temp, 6), round(vdd, 6)


def partial_key_problems(candidate: Candidate, qualification: Qualification, rows: list[dict]) -> list[str]:
    """Partial rows of a candidate whose key is that of neither their sweep deck nor its retry, and decks with rows
    at only some of their points."""
    own = {_grid_point(row["grid"], float(row["temp_c"]), float(row["vdd_v"])): row
           for row in rows if row["candidate"] == candidate.name}
    chunks, jobs = sweep_jobs(candidate, qualification, study_grids())
    problems, placed = [], set()
    for chunk, job in zip(chunks, jobs):
        points = [_grid_point(grid, point.temp, point.vdd) for grid, point in chunk]
        found = [own.get(point) for point in points]
        placed.update(point for point, row in zip(points, found) if row)
        if not any(found):
            continue
        if not all(found):
            problems.append(f"{job.name}: {found.count(None)} of its {len(found)} points have no partial row")
            continue
        main = job_key(job)
        retried = [index for index, row in enumerate(found) if row["key"] != main]
        retry = job_key(window_retry(candidate, job, retried)) if retried else None
        for index in retried:
            if found[index]["key"] != retry:
                grid, temp, vdd = points[index]
                problems.append(f"{candidate.name} {grid} {temp:g} C {vdd:g} V: key {found[index]['key'][:12]} is that "
                                f"of neither its sweep deck {main[:12]} nor that deck's retry {retry[:12]}")
    for grid, temp, vdd in sorted(set(own) - placed):
        problems.append(f"{candidate.name} {grid} {temp:g} C {vdd:g} V is in no sweep deck")
    return problems


DECK_FIELDS = ["candidate", "key", "points", "seconds", "date"]


def deck_rows(candidate: str, keys, cache: Path | None = None) -> list[dict]:
    """Rows of the sweep deck table from the cache entries of these keys, dated by the entry file."""
    folder = cache_dir() if cache is None else cache
    rows = []
    for key in keys:
        path = folder / key[:2] / f"{key}.json"
        if not path.is_file():
            raise FileNotFoundError(f"cache entry {path} of {candidate} is missing")
        try:
            entry = json.loads(path.read_text())
            seconds = float(entry["seconds"])
            files = entry["files"]
        except (ValueError, KeyError, TypeError) as error:
            raise ValueError(f"{path}: no run time in the cache entry ({error})") from None
        if entry.get("key") != key or not isinstance(files, dict) or not files:
            raise ValueError(f"{path}: not the entry of a deck with key {key}")
        if not math.isfinite(seconds) or seconds <= 0:
            raise ValueError(f"{path}: run time {entry['seconds']!r} is not a number of seconds")
        rows.append({"candidate": candidate, "key": key, "points": str(len(files)), "seconds": f"{seconds:.3f}",
                     "date": datetime.date.fromtimestamp(path.stat().st_mtime).isoformat()})
    return rows


def earlier_deck_rows(path: Path, candidate: str) -> dict[str, dict]:
    return {row["key"]: row for row in read_decks(path) if row["candidate"] == candidate}


def swept_deck_rows(path: Path, candidate: str, keys: list[str], ran: set[str],
                    earlier: dict[str, dict] | None = None) -> tuple[list[dict], list[str]]:
    """Rows of one candidate's decks, and the keys left without a row; a deck not run again keeps its earlier row."""
    earlier = earlier_deck_rows(path, candidate) if earlier is None else earlier
    rows, unknown = [], []
    for key in keys:
        if key in earlier and key not in ran:
            rows.append(earlier[key])
        elif cache_path(key).is_file():
            rows.extend(deck_rows(candidate, [key]))
        else:
            unknown.append(key)
    return rows, unknown


def unqualified_hint(steps: set[str]) -> str:
    if steps == {""}:
        return ", because its rows carry none (no step qualified, or its qualification has not finished)"
    return ""


def committed_qualification(path: Path, candidate: str) -> tuple[float, dict[Point, float]]:
    """Qualified step of a candidate and its periods at that step, read from the committed table."""
    rows = [row for row in read_committed(path, read_qualification) if row["candidate"] == candidate]
    steps = {row["qualified_step_s"] for row in rows}
    if len(steps) != 1 or not rows[0]["qualified_step_s"]:
        raise ValueError(f"{path}: {candidate} has no single qualified step{unqualified_hint(steps)}")

    # the estimate row comes first, so a qualification row at the same step and point replaces it
    step = float(rows[0]["qualified_step_s"])
    periods = {}
    for row in rows:
        if not math.isclose(float(row["step_s"]), step):
            continue
        point = Point(float(row["temp_c"]), float(row["vdd_v"]))
        if not row["period_s"]:
            raise ValueError(f"{path}: {candidate} has no period at {point.label()} and step {step:g} s "
                             f"({row['reason']})")
        periods[point] = float(row["period_s"])
    if set(periods) != set(QUALIFICATION):
        raise ValueError(f"{path}: {candidate} lacks a period at {step:g} s for every qualification point")
    return step, periods


READERS = {tuple(RECORD_FIELDS): read_records, tuple(QUALIFICATION_FIELDS): read_qualification,
           tuple(DECK_FIELDS): read_decks}
