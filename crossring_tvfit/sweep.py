import csv
import datetime
import json
import math
from dataclasses import dataclass
from pathlib import Path

from . import decks, frequency, kit
from .grids import QUALIFICATION, REFERENCE, Point, fit_grid, heldout_grid, period_model
from .pool import Job, JobFailed, Pool, cache_dir, cache_path, job_key
from .rings import LOOP_NET, Candidate, ring_netlist

STEPS = (4e-12, 2e-12, 1e-12, 0.5e-12, 0.25e-12, 0.125e-12)
ESTIMATE_STEP = 2e-12
STAGE_DELAY_GUESS = 60e-12
RELTOL = 1e-4
SLOW_GUESS = 1.6
ACCEPTANCE = f"periods>={frequency.MIN_PERIODS} spread<={frequency.AGREEMENT:g} estimate={frequency.ESTIMATE_FACTOR:g}"
POINT_BUDGET = 16000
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
              measure: tuple[int, int] | None = None) -> str:
    lines, initial = ring_netlist(candidate)
    netlists = [kit.extracted_netlist(name) for name in candidate.cells_used()]
    _, t_stop = frequency.window(expected)
    return decks.render(
        "ring_sweep.sp.j2", candidate=candidate.name, models=kit.models_lib(), section=section,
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

    needed = {"candidate", "temp_c", "vdd_v", "period_s", "key", "acceptance", "reason"}

    def __init__(self, path: Path | None, enabled: bool = True, extra: tuple[Path, ...] = ()):
        self.path = path
        self.rows: list[dict] = []
        self.enabled = enabled
        for source in ((path,) if path is not None else ()) + tuple(extra):
            if enabled and source.is_file():
                with open(source, newline="") as handle:
                    reader = csv.DictReader(handle)
                    missing = self.needed - set(reader.fieldnames or [])
                    if missing:
                        raise ValueError(f"{source}: columns {sorted(missing)} are missing")
                    self.rows.extend(reader)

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


def measure(pool: Pool, jobs: list[Job], records: Records, candidate: str) -> list[list[PointResult]]:
    outcome: dict[str, list[PointResult]] = {}
    to_run = []
    for job in jobs:
        try:
            key = job_key(job)
        except (JobFailed, kit.KitError, OSError):
            to_run.append(job)
            continue
        rows = [records.lookup(key, point, candidate) for point in job.info["points"]]
        if all(row is not None for row in rows):
            outcome[job.name] = rows
        else:
            to_run.append(job)
    entries = pool.run(to_run)
    for job in to_run:
        outcome[job.name] = derive(entries[job.name], job)
    return [outcome[job.name] for job in jobs]


def measure_with_retry(pool: Pool, records: Records, candidate: Candidate, name: str, points: list[Point],
                       step: float, expected: float) -> list[PointResult]:
    """One deck; points with too few periods run once more with twice the window."""
    job = ring_job(name, candidate, points, step, expected)
    results = measure(pool, [job], records, candidate.name)[0]
    short = [index for index, result in enumerate(results) if result.short]
    if short:
        retry = ring_job(f"{name}_w2", candidate, [points[index] for index in short], step, 2 * expected)
        again = measure(pool, [retry], records, candidate.name)[0]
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


def qualify(pool: Pool, records: Records, candidate: Candidate) -> Qualification:
    guess = 2 * candidate.stages * STAGE_DELAY_GUESS * candidate.fanout
    reference = measure_with_retry(pool, records, candidate, f"{candidate.name}_estimate", [REFERENCE],
                                   ESTIMATE_STEP, guess)[0]
    if reference.period is None:
        return Qualification(None, f"reference estimate failed: {reference.reason}", {}, reference, [])

    expected = SLOW_GUESS * reference.period
    periods: dict[float, list[float | None]] = {}
    rows: list[tuple[float, PointResult]] = []
    for step in STEPS:
        results = measure_with_retry(pool, records, candidate, f"{candidate.name}_qualify_{step * 1e15:.0f}fs",
                                     list(QUALIFICATION), step, expected)
        rows.extend((step, result) for result in results)
        periods[step] = [result.period for result in results]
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


def sweep(pool: Pool, records: Records, candidate: Candidate, qualification: Qualification,
          grids: dict[str, list[Point]]) -> dict[str, list[PointResult]]:
    step = qualification.step
    chunks, jobs = sweep_jobs(candidate, qualification, grids)
    measured = measure(pool, jobs, records, candidate.name)

    retries = []
    for job, results in zip(jobs, measured):
        short = [index for index, result in enumerate(results) if result.short]
        if short:
            retry = ring_job(f"{job.name}_w2", candidate, [job.info["points"][index] for index in short], step,
                             2 * job.info["expected"])
            retries.append((results, short, retry))
    again = measure(pool, [retry for _, _, retry in retries], records, candidate.name)
    for (results, short, _), results_again in zip(retries, again):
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


def write_table(path: Path, fields: list[str], rows: list[dict], replace: set[str], order=None) -> None:
    """Rows of the named candidates replace their old rows; the rest are kept."""
    kept = []
    if path.is_file():
        with open(path, newline="") as handle:
            kept = [row for row in csv.DictReader(handle) if row["candidate"] not in replace]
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


def swept_deck_rows(path: Path, candidate: str, keys: list[str], ran: set[str]) -> tuple[list[dict], list[str]]:
    """Rows of one candidate's decks, and the keys left without a row; a deck not run again keeps its earlier row."""
    earlier = {}
    if path.is_file():
        with open(path, newline="") as handle:
            earlier = {row["key"]: row for row in csv.DictReader(handle) if row["candidate"] == candidate}
    rows, unknown = [], []
    for key in keys:
        if key in earlier and key not in ran:
            rows.append(earlier[key])
        elif cache_path(key).is_file():
            rows.extend(deck_rows(candidate, [key]))
        else:
            unknown.append(key)
    return rows, unknown


def committed_qualification(path: Path, candidate: str) -> tuple[float, dict[Point, float]]:
    """Qualified step of a candidate and its periods at that step, read from the committed table."""
    if not path.is_file():
        raise ValueError(f"{path} is missing")
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        missing = {"candidate", "step_s", "temp_c", "vdd_v", "period_s", "qualified_step_s"} - set(reader.fieldnames or [])
        if missing:
            raise ValueError(f"{path}: columns {sorted(missing)} are missing")
        rows = [row for row in reader if row["candidate"] == candidate]
    steps = {row["qualified_step_s"] for row in rows}
    if len(steps) != 1 or not rows[0]["qualified_step_s"]:
        raise ValueError(f"{path}: {candidate} has no single qualified step")

    # the estimate row comes first, so a qualification row at the same step and point replaces it
    step = float(rows[0]["qualified_step_s"])
    periods = {}
    for row in rows:
        if math.isclose(float(row["step_s"]), step):
            periods[Point(float(row["temp_c"]), float(row["vdd_v"]))] = float(row["period_s"])
    if set(periods) != set(QUALIFICATION):
        raise ValueError(f"{path}: {candidate} lacks a period at {step:g} s for every qualification point")
    return step, periods
