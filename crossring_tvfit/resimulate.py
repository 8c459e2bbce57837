import csv
import math
from dataclasses import dataclass
from pathlib import Path

from . import kit
from .grids import QUALIFICATION, SLOW, Point
from .pool import JobFailed, Pool, job_key
from .rings import Candidate, parse_candidate
from .sweep import Qualification, deck_of_key, derive, finite_number, pair_job, qualification_of

LIMIT = 1e-6
SAMPLE_FIELDS = ("candidate", "temp_c", "vdd_v")


@dataclass(frozen=True)
class SampleRow:
    candidate: str
    point: Point


@dataclass
class Outcome:
    row: SampleRow
    committed: float | None = None
    fresh: float | None = None
    seconds: float | None = None
    reason: str | None = None

    @property
    def difference(self) -> float | None:
        if self.committed is None or self.fresh is None:
            return None
        return (self.fresh - self.committed) / self.committed

    @property
    def passed(self) -> bool:
        return self.reason is None and self.difference is not None and abs(self.difference) <= LIMIT


def read_sample(path: Path) -> list[SampleRow]:
    if not path.is_file():
        raise ValueError(f"resimulation sample {path} is missing")
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None:
            raise ValueError(f"resimulation sample {path} holds no rows")
        if tuple(reader.fieldnames) != SAMPLE_FIELDS:
            raise ValueError(f"{path}: header must be {','.join(SAMPLE_FIELDS)}, found {reader.fieldnames}")
        rows = []
        for line, record in enumerate(reader, 2):
            where = f"{path} line {line}"
            if None in record or None in record.values():
                raise ValueError(f"{where}: expected {len(SAMPLE_FIELDS)} fields")
            try:
                candidate = parse_candidate(record["candidate"].strip())
            except ValueError as error:
                raise ValueError(f"{where}: {error}") from None
            row = SampleRow(candidate.name, Point(finite_number(record["temp_c"], "temperature", where),
                                                  finite_number(record["vdd_v"], "supply", where)))
            if row in rows:
                raise ValueError(f"{where}: {row.candidate} {row.point.label()} is listed twice")
            rows.append(row)
    if not rows:
        raise ValueError(f"resimulation sample {path} holds no rows")
    return rows


def _same(first: Point, second: Point) -> bool:
    return math.isclose(first.temp, second.temp) and math.isclose(first.vdd, second.vdd)


def _at(row: dict, point: Point) -> bool:
    return _same(Point(float(row["temp_c"]), float(row["vdd_v"])), point)


def plan(sample: list[SampleRow], records: list[dict], qualification_rows: list[dict]):
    """One-point decks for the sample rows that can run, and the outcome of every row."""
    outcomes, jobs = [], []

    # each candidate's qualification is replayed once, however many sample rows it has
    read: dict[str, Qualification | Exception] = {}

    def qualification_of_candidate(name: str) -> Qualification:
        if name not in read:
            try:
                read[name] = qualification_of(qualification_rows, name, "the qualification records")
            except (ValueError, JobFailed, kit.KitError, OSError) as error:
                read[name] = error
        if isinstance(read[name], Exception):
            raise read[name]
        return read[name]

    for row in sample:
        outcome = Outcome(row)
        outcomes.append(outcome)
        own = [record for record in records if record["candidate"] == row.candidate]
        found = [record for record in own if _at(record, row.point)]
        if not found:
            outcome.reason = "not in the committed records"
            continue
        committed = found[0]
        if not committed["frequency_hz"]:
            outcome.reason = f"no committed frequency ({committed['reason'] or 'no reason given'})"
            continue
        outcome.committed = float(committed["frequency_hz"])
        try:
            candidate = parse_candidate(row.candidate)
            qualification = qualification_of_candidate(row.candidate)
            deck = deck_of_key(candidate, qualification, own, row.point, committed["key"])
            if not math.isclose(float(committed["step_s"]), deck.info["step"]):
                raise ValueError(f"committed step {committed['step_s']} s differs from the step "
                                 f"{deck.info['step']:g} s of its deck")
        except (ValueError, JobFailed, kit.KitError, OSError) as error:
            outcome.reason = str(error)
            continue

        # same steps, window, start and options as the sweep deck, so the point repeats its committed period
        info = deck.info
        jobs.append((outcome, pair_job(f"resimulate_{row.candidate}_{row.point.label()}", candidate, [row.point],
                                       info["step"], info["expected"], info["levels"], info["settle"],
                                       info["reltol"], info["section"])))
    return outcomes, jobs


def resimulate(pool: Pool, sample: list[SampleRow], records: list[dict],
               qualification_rows: list[dict]) -> list[Outcome]:
    if pool.use_cache or pool.store:
        raise ValueError("resimulation must run with the cache off")
    outcomes, jobs = plan(sample, records, qualification_rows)
    entries = pool.run([job for _, job in jobs])
    for outcome, job in jobs:
        entry = entries[job.name]
        outcome.seconds = entry.get("seconds")
        result = derive(entry, job)[0]
        if result.period is None:
            outcome.reason = f"simulation failed: {result.reason}"
        else:
            outcome.fresh = 1.0 / result.period
    return outcomes


def missing_coverage(sample: list[SampleRow], records: list[dict]) -> list[str]:
    """Ring cells with measured rows but no sample row, or no row of their slowest candidate at 120 C 1.65 V."""
    measured = [record for record in records if record["frequency_hz"]]
    problems = []
    for cell in dict.fromkeys(parse_candidate(record["candidate"]).cell for record in measured):
        if not any(parse_candidate(row.candidate).cell == cell for row in sample):
            problems.append(f"{cell}: no sample row")
        slow = {record["candidate"]: float(record["frequency_hz"]) for record in measured
                if parse_candidate(record["candidate"]).cell == cell and _at(record, SLOW)}
        if not slow:
            continue
        lowest = min(slow.values())
        slowest = sorted(name for name, frequency in slow.items() if frequency == lowest)
        if not any(row.candidate in slowest and _same(row.point, SLOW) for row in sample):
            problems.append(f"{cell}: no sample row of its slowest candidate {' or '.join(slowest)} at "
                            f"{SLOW.label()}")
    return problems
