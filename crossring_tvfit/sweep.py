import csv
import datetime
import json
import math
import re
from collections.abc import Callable
from dataclasses import dataclass, field
from pathlib import Path

from . import decks, fingers, frequency, kit
from .grids import FAST, QUALIFICATION, REFERENCE, Point, fit_grid, heldout_grid, period_model
from .pool import Job, JobFailed, Pool, cache_dir, cache_path, job_key
from .rings import LOOP_NET, Candidate, parse_candidate, ring_netlist

STEPS = (4e-12, 2e-12, 1e-12, 0.5e-12, 0.25e-12, 0.125e-12)
ESTIMATE_STEP = 2e-12
STAGE_DELAY_GUESS = 60e-12
RELTOL = 1e-4

# pair decks: each point runs at h and h/2 from a settled start, at a reltol below which the step sets the error
PAIR_STEPS = (4e-12, 2e-12, 1e-12, 0.5e-12)
SWEEP_RELTOL = 1e-5
REFERENCE_RELTOL = 1e-6
QUALIFICATION_AGREEMENT = 1e-5
SETTLED_PERIODS = 8
SETTLED_KEPT = 3
SWEEP_DECKS = 16
SLOW_GUESS = 1.6
ACCEPTANCE = f"periods>={frequency.MIN_PERIODS} spread<={frequency.AGREEMENT:g} estimate={frequency.ESTIMATE_FACTOR:g}"
PAIR_ACCEPTANCE = (f"pair reltol={SWEEP_RELTOL:g} periods={frequency.MEASURED_PERIODS} "
                   f"agreement={frequency.PERIOD_AGREEMENT:g} d within 2x")
POINT_BUDGET = 16000
PARTIAL_NAME = "sweep_partial.csv"
RECORD_FIELDS = ["candidate", "grid", "temp_c", "vdd_v", "frequency_hz", "period_s", "step_s", "key", "acceptance",
                 "reason", "step_difference"]


@dataclass
class PointResult:
    point: Point
    period: float | None
    reason: str | None
    short: bool = False
    key: str = ""
    runs: list = field(default_factory=list)
    step_difference: float | None = None
    first: float | None = None
    levels: dict | None = None
    off_step: bool = False
    step: float | None = None

    @property
    def frequency(self) -> float | None:
        return None if self.period is None else 1.0 / self.period


def initial_levels(candidate: Candidate, levels: dict[str, float] | None) -> dict[str, str]:
    """Alternating rails on the ring nets, or the settled level k of every node as k vsup."""
    _, alternating = ring_netlist(candidate)
    if levels is None:
        return alternating
    missing = sorted(set(ring_nodes(candidate)) - set(levels))
    if missing:
        raise ValueError(f"{candidate.name}: no settled level for {', '.join(missing)}")
    return {net: f"{levels[net]!r}*vsup" for net in sorted(levels)}


def top_nets(candidate: Candidate) -> list[str]:
    """Every net of the ring outside its cells: ring nets, open dummy outputs and the tap output."""
    lines, alternating = ring_netlist(candidate)
    nets = list(alternating)
    for line in lines:
        for word in line.split()[1:-1]:
            if word not in nets and word not in ("0", "vdd", "en"):
                nets.append(word)
    return nets


def cell_nodes(path: Path) -> list[str]:
    """Nodes inside the subcircuit of a cell netlist that are not its ports, in the order they appear."""
    ports, nodes = None, []
    for line in path.read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            ports = words[2:]
        elif words[0][0] in "XxMm" and len(words) >= 6:
            nodes += words[1:5]
        elif words[0][0] in "Cc" and len(words) >= 4:
            nodes += words[1:3]
    if not ports:
        raise ValueError(f"{path} holds no .subckt line, so the inner nodes of its cell are not known")
    return list(dict.fromkeys(node for node in nodes if node not in ports and node != "0"))


def ring_nodes(candidate: Candidate, netlist: Callable[[str], Path] | None = None) -> list[str]:
    """Every node that the settled start sets: the nets of the ring and the inner nodes of every cell instance,
    named as ngspice names them (xs1.a_27_47)."""
    lines, _ = ring_netlist(candidate)
    inner = {}
    nodes = top_nets(candidate)
    for line in lines:
        words = line.split()
        if not words[0].startswith("x"):
            continue
        name = next(name for name in candidate.cells_used() if kit.full_name(name) == words[-1])
        if name not in inner:
            inner[name] = cell_nodes((netlist or fingers.merged_netlist)(name))
        nodes += [f"{words[0]}.{node}".lower() for node in inner[name]]
    return nodes


def pair_stop(expected: float, settle: int) -> float:
    """Stop time from a settled start, whose first rising crossing comes near 0.1 period: the discarded and the
    measured periods and half a period to spare, at the estimate factor."""
    periods = settle + frequency.MEASURED_PERIODS + 0.5
    return frequency.ESTIMATE_FACTOR * expected * (periods + frequency.SETTLED_LEAD)


def ring_deck(candidate: Candidate, points: list[Point], step: float, expected: float, section: str = "tt",
              measure: tuple[int, int] | None = None, runs: list[float] | None = None, reltol: float = RELTOL,
              levels: dict[str, float] | None = None, saved: list[str] | None = None,
              stop: float | None = None, netlist: Callable[[str], Path] | None = None,
              start: float = 0.0) -> str:
    """The sweep deck of a candidate, with the merged cell netlists unless netlist gives another source."""
    lines, _ = ring_netlist(candidate)
    netlists = [(netlist or fingers.merged_netlist)(name) for name in candidate.cells_used()]
    t_stop = frequency.window(expected)[1] if stop is None else stop
    runs = [step] if runs is None else runs
    names = (lambda index, run: f"p{index}.raw") if len(runs) == 1 and levels is None and saved is None \
        else (lambda index, run: f"p{index}_{run}.raw")
    return decks.render(
        "ring_sweep.sp.j2", candidate=candidate.name, models=kit.section_models(section), section=section,
        netlists=netlists, instances=lines, initial=initial_levels(candidate, levels), ring_node=LOOP_NET,
        reltol=decks.number(reltol), tstop=decks.number(t_stop), tstart=decks.number(start), measure=measure,
        saved=saved or [LOOP_NET],
        points=[{"temp": decks.number(point.temp), "vdd": decks.number(point.vdd), "half": decks.number(point.vdd / 2),
                 "runs": [{"step": decks.number(value), "raw": names(index, run)} for run, value in enumerate(runs)]}
                for index, point in enumerate(points)])


def _extract(points: list[Point], names: list[str], t_stop: float, levels_of: list[str] | None = None) -> dict:
    extract = {}
    for index, point in enumerate(points):
        for name in names:
            spec = {"crossings": [[f"v({LOOP_NET})", point.vdd / 2]], "stop": float(decks.number(t_stop)),
                    "readback": {"temp": "v(tsense)", "vdd": "v(vdd)"}}
            if levels_of:
                spec["levels"] = {"edge": f"v({LOOP_NET})", "level": point.vdd / 2,
                                  "vectors": [f"v({net})" for net in levels_of], "supply": point.vdd}
            extract[name.format(index=index)] = spec
    return extract


def ring_job(name: str, candidate: Candidate, points: list[Point], step: float, expected: float,
             measure: tuple[int, int] | None = None) -> Job:
    """One run per point at one step from alternating rails, as the estimate and the period command use."""
    _, t_stop = frequency.window(expected)
    return Job(name, ring_deck(candidate, points, step, expected, measure=measure),
               _extract(points, ["p{index}.raw"], t_stop), {"points": points, "expected": expected, "step": step})


def settled_job(name: str, candidate: Candidate, expected: float, section: str = "tt") -> Job:
    """A long run at the reference point from alternating rails, which gives the settled level of every node.
    Only its last SETTLED_KEPT estimated periods are written, because it saves every node of the ring."""
    nodes = ring_nodes(candidate)
    stop = frequency.ESTIMATE_FACTOR * expected * SETTLED_PERIODS
    start = stop - frequency.ESTIMATE_FACTOR * expected * SETTLED_KEPT
    deck = ring_deck(candidate, [REFERENCE], ESTIMATE_STEP, expected, section, runs=[ESTIMATE_STEP],
                     reltol=SWEEP_RELTOL, saved=nodes, stop=stop, start=start)
    return Job(name, deck, _extract([REFERENCE], ["p{index}_0.raw"], stop, nodes),
               {"points": [REFERENCE], "expected": expected, "step": ESTIMATE_STEP, "settled": True})


def pair_job(name: str, candidate: Candidate, points: list[Point], step: float, expected: float,
             levels: dict[str, float], settle: int, reltol: float = SWEEP_RELTOL, section: str = "tt") -> Job:
    """Every point at step and step/2 in one session from the settled levels; settle periods are discarded."""
    runs = [step, step / 2]
    stop = pair_stop(expected, settle)
    deck = ring_deck(candidate, points, step, expected, section, runs=runs, reltol=reltol, levels=levels, stop=stop)
    return Job(name, deck, _extract(points, [f"p{{index}}_{run}.raw" for run in range(len(runs))], stop),
               {"points": points, "expected": expected, "step": step, "runs": runs, "settle": settle,
                "reltol": reltol, "levels": levels, "section": section})


def window_retry(candidate: Candidate, job: Job, indices: list[int]) -> Job:
    """The deck that runs the short points of a deck again with twice its window."""
    points = [job.info["points"][index] for index in indices]
    if "runs" in job.info:
        retry = pair_job(f"{job.name}_w2", candidate, points, job.info["step"], 2 * job.info["expected"],
                         job.info["levels"], job.info["settle"], job.info["reltol"], job.info["section"])
    else:
        retry = ring_job(f"{job.name}_w2", candidate, points, job.info["step"], 2 * job.info["expected"])
    retry.info["retry"] = True
    return retry


def step_retry(candidate: Candidate, job: Job, indices: list[int]) -> Job:
    """The pair deck that runs the points of a pair deck whose step difference is out of bounds again at half the
    steps."""
    points = [job.info["points"][index] for index in indices]
    retry = pair_job(f"{job.name}_h2", candidate, points, job.info["step"] / 2, job.info["expected"],
                     job.info["levels"], job.info["settle"], job.info["reltol"], job.info["section"])
    retry.info["step_retry"] = True
    return retry


def _missing(entry: dict, data: dict | None) -> str:
    return (data or {}).get("missing", "no result") + (f" ({entry['error']})" if entry.get("error") else "")


def _run_period(data: dict, point: Point, settle: int) -> tuple[frequency.PeriodResult, float | None]:
    """Mean of the measured periods after settle discarded ones, and the first period of the run."""
    rising = data["crossings"][f"v({LOOP_NET})@{point.vdd / 2:.9g}"]["rise"]
    first = rising[1] - rising[0] if len(rising) >= 2 else None
    return frequency.two_periods(rising, settle), first


def derive(entry: dict, job: Job) -> list[PointResult]:
    """Periods and acceptance from a cache entry, computed afresh on every read."""
    if "runs" in job.info or job.info.get("settled"):
        return derive_pair(entry, job)
    points = job.info["points"]
    t_discard, _ = frequency.window(job.info["expected"])
    key = entry.get("key", "")
    if "failed" in entry:
        return [PointResult(point, None, entry["failed"], key=key) for point in points]
    results = []
    for index, point in enumerate(points):
        data = entry["files"].get(f"p{index}.raw")
        if data is None or "missing" in data:
            results.append(PointResult(point, None, _missing(entry, data), key=key))
            continue
        reason = frequency.check_readback(point.temp, point.vdd, data["readback"]["temp"], data["readback"]["vdd"])
        if reason:
            results.append(PointResult(point, None, reason, key=key))
            continue
        edges = data["crossings"][f"v({LOOP_NET})@{point.vdd / 2:.9g}"]
        measured = frequency.ring_period(edges, t_discard)
        results.append(PointResult(point, measured.period, measured.reason, measured.short, key))
    return results


def derive_pair(entry: dict, job: Job) -> list[PointResult]:
    """A pair point's period extrapolated from its runs at h and h/2 as (4 P(h/2) - P(h)) / 3, with
    d = (P(h) - P(h/2)) / P; a settled run gives the levels of its nets."""
    points = job.info["points"]
    runs = job.info.get("runs", [job.info["step"]])
    settle = job.info.get("settle", 0)
    step = job.info["step"]
    key = entry.get("key", "")
    if "failed" in entry:
        return [PointResult(point, None, entry["failed"], key=key, step=step) for point in points]
    results = []
    for index, point in enumerate(points):
        periods, firsts, reason, short, disagree = [], [], None, False, False
        for run in range(len(runs)):
            data = entry["files"].get(f"p{index}_{run}.raw")
            if data is None or "missing" in data:
                reason = _missing(entry, data)
                break
            reason = frequency.check_readback(point.temp, point.vdd, data["readback"]["temp"],
                                              data["readback"]["vdd"])
            if reason:
                break
            if job.info.get("settled"):
                levels = data.get("levels")
                if not isinstance(levels, dict) or "values" not in levels:
                    reason = "the settled run gave no levels"
                    break
                values = {name[2:-1] if name.startswith("v(") else name: value
                          for name, value in levels["values"].items()}
                return [PointResult(point, None, None, key=key, levels=values)]
            measured, first = _run_period(data, point, settle)
            if measured.reason:
                reason, short = f"run at {runs[run]:g} s: {measured.reason}", measured.short

                # periods that disagree at the maximum step are step noise as often as settling, so such a point
                # goes to the retry at half the steps, as a point of an outlying d does
                disagree = measured.spread is not None and not measured.short
                break
            periods.append(measured.period)
            firsts.append(first)
        if reason:
            results.append(PointResult(point, None, reason, short, key, step=step,
                                       off_step=disagree and not job.info.get("step_retry")))
            continue
        if len(periods) == 1:
            results.append(PointResult(point, periods[0], None, key=key, runs=periods, first=firsts[0], step=step))
            continue
        coarse, fine = periods
        period = frequency.extrapolate(coarse, fine)
        results.append(PointResult(point, period, None, key=key, runs=periods,
                                   step_difference=frequency.step_difference(coarse, fine), first=firsts[-1],
                                   step=step))
    return results


def _number_or_none(text: str | None) -> float | None:
    return float(text) if text else None


def format_levels(levels: dict[str, float] | None) -> str:
    return "" if levels is None else " ".join(f"{net}={value!r}" for net, value in levels.items())


def parse_levels(text: str, where: str = "levels") -> dict[str, float] | None:
    if not text:
        return None
    levels = {}
    for item in text.split(" "):
        net, _, value = item.partition("=")
        if not net or not value or net in levels:
            raise ValueError(f"{where}: settled level {item!r} is not NET=VALUE, once per net")
        levels[net] = finite_number(value, f"settled level of {net}", where)
    return levels


def result_of_row(row: dict, point: Point, key: str) -> PointResult:
    """A point's result as a record row keeps it; pair rows also carry their runs, first period and levels."""
    runs = [value for value in (_number_or_none(row.get("coarse_s")), _number_or_none(row.get("fine_s")))
            if value is not None]
    return PointResult(point, _number_or_none(row["period_s"]), row["reason"] or None, key=key, runs=runs,
                       step_difference=_number_or_none(row.get("step_difference")),
                       first=_number_or_none(row.get("first_s")), levels=parse_levels(row.get("levels", "")),
                       step=_number_or_none(row.get("step_s")))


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

    def keys_at(self, point: Point, candidate: str) -> list[str]:
        """Keys of the reusable rows of a candidate at a point."""
        if not self.enabled:
            return []
        return list(dict.fromkeys(
            row["key"] for row in self.rows
            if row["key"] and row["candidate"] == candidate and row["acceptance"] in (ACCEPTANCE, PAIR_ACCEPTANCE)
            and math.isclose(float(row["temp_c"]), point.temp) and math.isclose(float(row["vdd_v"]), point.vdd)))

    def lookup(self, key: str, point: Point, candidate: str) -> PointResult | None:
        """A row without a key (a point whose candidate was never swept) is never reused."""
        if not self.enabled or not key:
            return None
        for row in self.rows:
            if (row["key"] == key and row["candidate"] == candidate and row["acceptance"] in (ACCEPTANCE, PAIR_ACCEPTANCE)
                    and math.isclose(float(row["temp_c"]), point.temp) and math.isclose(float(row["vdd_v"]), point.vdd)):
                return result_of_row(row, point, key)
        return None


def recorded(records: Records, candidate: Candidate, job: Job) -> list[PointResult] | None:
    """Rows of a deck from the records, its retried points found under the key of their retry deck. The retried
    points of a deck share the key of their retry, so the missing points are grouped by the keys their rows carry."""
    if not records.enabled:
        return None
    try:
        key = job_key(job)
        points = job.info["points"]
        rows = [records.lookup(key, point, candidate.name) for point in points]
        missing = [index for index, row in enumerate(rows) if row is None]
        if not missing or job.info.get("retry") or job.info.get("step_retry"):
            return rows if not missing else None

        groups: dict[str, list[int]] = {}
        for index in missing:
            for other in records.keys_at(points[index], candidate.name):
                if other != key:
                    groups.setdefault(other, []).append(index)
        for other, indices in groups.items():
            retries = [window_retry(candidate, job, indices)]
            if "runs" in job.info:
                retries.append(step_retry(candidate, job, indices))
            for retry in retries:
                if job_key(retry) != other:
                    continue
                for index, point in zip(indices, retry.info["points"]):
                    rows[index] = rows[index] or records.lookup(other, point, candidate.name)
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
    rows: list[tuple[str, float, PointResult]]
    levels: dict[str, float] | None = None
    settle: int | None = None
    step_difference: float | None = None
    reference_period: float | None = None


UNFINISHED = "qualification in progress"


def run_with_retry(pool: Pool, records: Records, candidate: Candidate, job: Job,
                   stop_on_cut: bool = False) -> list[PointResult]:
    """One deck; points with too few periods run once more with twice the window."""
    results = measure(pool, [job], records, candidate, stop_on_cut=stop_on_cut)[0]
    short = [index for index, result in enumerate(results) if result.short]
    if short:
        again = measure(pool, [window_retry(candidate, job, short)], records, candidate, stop_on_cut=stop_on_cut)[0]
        for index, result in zip(short, again):
            results[index] = result
    return results


def _first_settled(results: list[PointResult]) -> tuple[bool, float]:
    """Whether the first period of every run at h/2 lies within SETTLED_FIRST of the periods measured after it."""
    worst = max(abs(result.first - result.runs[-1]) / result.runs[-1] for result in results)
    return worst <= frequency.SETTLED_FIRST, worst


def qualify(pool: Pool, records: Records, candidate: Candidate,
            progress: Callable[[Qualification], None] | None = None, section: str = "tt") -> Qualification:
    """Qualified pair step, settled levels and settling choice of a candidate. As soon as a deck has its final
    results, its window retry included, progress is called with the decks finished so far and no step."""
    guess = 2 * candidate.stages * STAGE_DELAY_GUESS * candidate.fanout
    reference = measure_with_retry(pool, records, candidate, f"{candidate.name}_estimate", [REFERENCE],
                                   ESTIMATE_STEP, guess, stop_on_cut=True)[0]
    rows: list[tuple[str, float, PointResult]] = []
    if progress:
        progress(Qualification(None, UNFINISHED, {}, reference, []))
    if reference.period is None:
        return Qualification(None, f"reference estimate failed: {reference.reason}", {}, reference, [])

    settled = run_with_retry(pool, records, candidate, settled_job(f"{candidate.name}_settled", candidate,
                                                                    reference.period, section), stop_on_cut=True)[0]
    rows.append(("settled", ESTIMATE_STEP, settled))
    if progress:
        progress(Qualification(None, UNFINISHED, {}, reference, list(rows)))
    if settled.levels is None:
        return Qualification(None, f"settled run failed: {settled.reason}", {}, reference, rows)
    levels = settled.levels

    expected = SLOW_GUESS * reference.period
    periods: dict[float, list[float | None]] = {}
    failures = []
    for step in PAIR_STEPS:
        label = f"{step * 1e15:.0f}fs"
        pair = run_with_retry(pool, records, candidate, pair_job(f"{candidate.name}_pair_{label}", candidate,
                                                                 list(QUALIFICATION), step, expected, levels, 1,
                                                                 SWEEP_RELTOL, section), stop_on_cut=True)
        rows.extend(("pair", step, result) for result in pair)
        periods[step] = [result.period for result in pair]
        if progress:
            progress(Qualification(None, UNFINISHED, dict(periods), reference, list(rows), levels))
        if not all(result.period for result in pair):
            failures.append(f"{step:g} s: " + "; ".join(f"{result.point.label()} {result.reason}"
                                                        for result in pair if result.period is None))
            continue
        model = period_model({result.point: result.period for result in pair})
        expected = max(model(point) for point in QUALIFICATION)

        tight = run_with_retry(pool, records, candidate, pair_job(f"{candidate.name}_tight_{label}", candidate,
                                                                  [REFERENCE, FAST], step / 4, expected, levels, 1,
                                                                  REFERENCE_RELTOL, section), stop_on_cut=True)
        rows.extend(("tight", step / 4, result) for result in tight)
        if progress:
            progress(Qualification(None, UNFINISHED, dict(periods), reference, list(rows), levels))
        if not all(result.period for result in tight):
            failures.append(f"{step:g} s reference: " + "; ".join(f"{result.point.label()} {result.reason}"
                                                                  for result in tight if result.period is None))
            continue

        by_point = {result.point: result for result in pair}
        errors = [(abs(by_point[result.point].period - result.period) / result.period, result.point)
                  for result in tight]
        worst, where = max(errors, key=lambda item: item[0])
        if worst > QUALIFICATION_AGREEMENT:
            failures.append(f"{step:g} s: {worst:.2e} from the reference at {where.label()}")
            continue

        settled_first, first_error = _first_settled(pair)
        settle = 0 if settled_first else 1
        text = (f"step {step:g} s qualified: the pair extrapolation lies within {worst:.2e} of the extrapolation "
                f"from {step / 4:g} s and {step / 8:g} s at reltol {REFERENCE_RELTOL:g} (limit "
                f"{QUALIFICATION_AGREEMENT:g}); the first period differs from the settled one by up to "
                f"{first_error:.2e} (limit {frequency.SETTLED_FIRST:g}), so {settle} period is discarded")
        reference_pair = by_point[REFERENCE]
        return Qualification(step, text, periods, reference, rows, levels, settle, reference_pair.step_difference,
                             reference_pair.period)
    return Qualification(None, "no step qualified; " + "; ".join(failures), periods, reference, rows, levels)


def points_per_deck(candidate: Candidate, step: float, total: int) -> int:
    """Deck size by count: the section's own model files load in well under a second, so a candidate's points are
    split into SWEEP_DECKS decks, enough to keep every worker busy and to lose little to an interrupted deck."""
    return max(1, math.ceil(total / SWEEP_DECKS))


def sweep_jobs(candidate: Candidate, qualification: Qualification,
               grids: dict[str, list[Point]]) -> tuple[list[list[tuple[str, Point]]], list[Job]]:
    """Grid points, slowest first, split into pair decks at the qualified step."""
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
        jobs.append(pair_job(f"{candidate.name}_sweep_{index:02d}", candidate, points, step,
                             max(model(point) for point in points), qualification.levels, qualification.settle))
    return chunks, jobs


def judge(result: PointResult, qualification: Qualification, halved: bool = False) -> PointResult:
    """A pair point whose step difference lies outside a factor of 2 of the qualification's, scaled by the square
    of the period ratio (and by 1/4 at half the steps), is marked for a run at half the steps, or failed after
    one."""
    if result.period is None or result.step_difference is None:
        return result

    # a row taken from the records of a step retry carries its own, halved step
    halved = halved or (result.step is not None and result.step < qualification.step * (1 - 1e-9))
    expected = qualification.step_difference / (4 if halved else 1)
    if frequency.consistent(result.step_difference, expected, qualification.reference_period, result.period):
        return result
    scaled = expected * (qualification.reference_period / result.period) ** 2
    reason = (f"step difference {result.step_difference:.3g} lies outside a factor of 2 of {scaled:.3g}"
              + (" at half the steps too" if halved else ""))
    return PointResult(result.point, None, reason, key=result.key, runs=result.runs,
                       step_difference=result.step_difference, off_step=not halved, step=result.step)


Keep = Callable[[list[tuple[str, Point]], list[PointResult]], None]


def sweep(pool: Pool, records: Records, candidate: Candidate, qualification: Qualification,
          grids: dict[str, list[Point]], keep: Keep | None = None) -> dict[str, list[PointResult]]:
    """Results by grid; keep(chunk, results) is called for every deck as soon as its results are final, with its
    short points run again with twice the window and its points of an outlying step difference at half the steps."""
    chunks, jobs = sweep_jobs(candidate, qualification, grids)
    chunk_of = {job.name: chunk for chunk, job in zip(chunks, jobs)}
    final: dict[str, list[PointResult]] = {}

    def pending(results: list[PointResult]) -> bool:
        return any(result.short or result.off_step for result in results)

    # a point without a key comes from a deck that failed and was not cached, so its deck is not kept as finished
    # and the next sweep runs it again
    def settle_deck(job: Job, results: list[PointResult]) -> None:
        final[job.name] = results
        if keep and not pending(results) and all(result.key for result in results):
            keep(chunk_of[job.name], results)

    def finished(job: Job, results: list[PointResult]) -> None:
        settle_deck(job, [judge(result, qualification) for result in results])

    # a deck that failed without being cut reaches no callback, so its results come from the return value
    for job, results in zip(jobs, measure(pool, jobs, records, candidate, finished, stop_on_cut=True)):
        if job.name not in final:
            settle_deck(job, [judge(result, qualification) for result in results])

    # short points, then points whose step difference is out of bounds, each with a deck of their own
    for kind in ("short", "off_step"):
        retries = {}
        for job in jobs:
            results = final[job.name]
            indices = [index for index, result in enumerate(results) if getattr(result, kind)]
            if indices:
                retry = (window_retry if kind == "short" else step_retry)(candidate, job, indices)
                retries[retry.name] = (job, indices, retry)

        def retried(retry: Job, again: list[PointResult]) -> None:
            job, indices, _ = retries[retry.name]
            merged = list(final[job.name])
            for index, result in zip(indices, again):
                merged[index] = judge(result, qualification, halved=kind == "off_step" or
                                      bool(job.info.get("step_retry")))
            settle_deck(job, merged)

        pending_retries = [retry for *_, retry in retries.values()]
        seen = set()

        def once(retry: Job, again: list[PointResult]) -> None:
            seen.add(retry.name)
            retried(retry, again)

        for retry, again in zip(pending_retries, measure(pool, pending_retries, records, candidate, once,
                                                         stop_on_cut=True)):
            if retry.name not in seen:
                retried(retry, again)

    # a point still short or out of bounds after its retry is a failed point
    for job in jobs:
        results = final[job.name]
        if pending(results):
            settle_deck(job, [PointResult(result.point, None, result.reason or "short window after its retry",
                                          key=result.key, runs=result.runs, step_difference=result.step_difference,
                                          step=result.step)
                              if result.short or result.off_step else result for result in results])

    by_grid: dict[str, list[PointResult]] = {grid: [] for grid in grids}
    for job in jobs:
        for (grid, _), result in zip(chunk_of[job.name], final[job.name]):
            by_grid[grid].append(result)
    for grid in by_grid:
        by_grid[grid].sort(key=lambda result: (result.point.vdd, result.point.temp))
    return by_grid


def study_grids() -> dict[str, list[Point]]:
    return {"fit": fit_grid(), "heldout": heldout_grid()}


def record_rows(candidate: Candidate, step: float | None, results: dict[str, list[PointResult]],
                acceptance: str = PAIR_ACCEPTANCE) -> list[dict]:
    """Rows of the frequency table; every sweep deck is a pair deck, failed or not, so its rows carry the pair
    acceptance."""
    rows = []
    for grid, points in results.items():
        for result in points:
            at = result.step if result.step is not None else step
            rows.append({
                "candidate": candidate.name, "grid": grid, "temp_c": f"{result.point.temp:g}",
                "vdd_v": f"{result.point.vdd:.4g}",
                "frequency_hz": "" if result.period is None else f"{1.0 / result.period:.10e}",
                "period_s": "" if result.period is None else f"{result.period:.10e}",
                "step_s": "" if at is None else f"{at:.4g}", "key": result.key,
                "acceptance": acceptance, "reason": result.reason or "",
                "step_difference": "" if result.step_difference is None else f"{result.step_difference:.6e}",
            })
    return rows


def unswept_rows(candidate: Candidate, reason: str, grids: dict[str, list[Point]]) -> list[dict]:
    """One row per grid point of a candidate whose step did not qualify, with neither a key nor an acceptance,
    because no deck made it."""
    failed = {grid: [PointResult(point, None, f"no qualified step: {reason}") for point in points]
              for grid, points in grids.items()}
    return record_rows(candidate, None, failed, "")


QUALIFICATION_FIELDS = ["candidate", "run", "step_s", "reltol", "temp_c", "vdd_v", "period_s", "coarse_s", "fine_s",
                        "first_s", "step_difference", "levels", "key", "acceptance", "reason", "qualified_step_s",
                        "settle"]
RUNS = ("estimate", "settled", "pair", "tight")


def _seconds(value: float | None) -> str:
    return "" if value is None else f"{value:.10e}"


def qualification_rows(candidate: Candidate, qualification: Qualification) -> list[dict]:
    reltols = {"estimate": RELTOL, "settled": SWEEP_RELTOL, "pair": SWEEP_RELTOL, "tight": REFERENCE_RELTOL}
    rows = []
    for run, step, result in [("estimate", ESTIMATE_STEP, qualification.reference)] + qualification.rows:
        runs = result.runs if len(result.runs) == 2 else [None, None]
        rows.append({"candidate": candidate.name, "run": run, "step_s": f"{step:.4g}", "reltol": f"{reltols[run]:g}",
                     "temp_c": f"{result.point.temp:g}", "vdd_v": f"{result.point.vdd:.4g}",
                     "period_s": _seconds(result.period), "coarse_s": _seconds(runs[0]), "fine_s": _seconds(runs[1]),
                     "first_s": _seconds(result.first),
                     "step_difference": "" if result.step_difference is None else f"{result.step_difference:.6e}",
                     "levels": format_levels(result.levels), "key": result.key,
                     "acceptance": ACCEPTANCE if run == "estimate" else PAIR_ACCEPTANCE, "reason": result.reason or "",
                     "qualified_step_s": "" if qualification.step is None else f"{qualification.step:.4g}",
                     "settle": "" if qualification.settle is None else str(qualification.settle)})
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

        # a deck that failed without a cache entry has no key and runs again, so it is not counted as finished
        runs = [("estimate", ESTIMATE_STEP, qualification.reference)] + qualification.rows
        self.decks = len({(run, step) for run, step, result in runs if result.key})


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
RUN_FIELDS = ["date", "candidates", "workers", "cores", "decks_run", "decks_cached", "wall_s", "oversubscribe"]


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
    rows, seen = [], set()
    for where, row in table_rows(path, QUALIFICATION_FIELDS):
        check_candidate(row["candidate"], where)
        if row["run"] not in RUNS:
            raise ValueError(f"{where}: run {row['run']!r} is not one of {', '.join(RUNS)}")
        place = (row["candidate"], row["run"], _positive(row["step_s"], "step", where),
                 finite_number(row["temp_c"], "temperature", where), finite_number(row["vdd_v"], "supply", where))
        if place in seen:
            raise ValueError(f"{where}: the {row['run']} run of {row['candidate']} at {row['step_s']} s, "
                             f"{row['temp_c']} C and {row['vdd_v']} V is listed twice")
        seen.add(place)
        _positive(row["reltol"], "reltol", where)
        levels = parse_levels(row["levels"], where)
        if (levels is None) == (row["run"] == "settled") and not row["reason"]:
            raise ValueError(f"{where}: a settled run has levels and no other run has them")
        if bool(row["period_s"] or levels) == bool(row["reason"]):
            raise ValueError(f"{where}: a row needs a period (or the levels of a settled run) or a reason, "
                             "and not both")
        for name in ("period_s", "coarse_s", "fine_s", "first_s", "qualified_step_s"):
            if row[name]:
                _positive(row[name], name, where)
        if row["step_difference"]:
            finite_number(row["step_difference"], "step difference", where)
        if row["settle"] not in ("", "0", "1"):
            raise ValueError(f"{where}: settle {row['settle']!r} is neither 0 nor 1")
        if bool(row["settle"]) != bool(row["qualified_step_s"]):
            raise ValueError(f"{where}: a qualified step and its settling choice come together")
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
        if row["cpu_s"]:
            _positive(row["cpu_s"], "CPU time", where)
        rows.append((where, row))
    return rows


def read_decks(path: Path) -> list[dict]:
    """Rows of the sweep deck table, checked, none when it does not exist."""
    return [row for _, row in _deck_rows(path)]


def deck_times(path: Path) -> dict[str, list[dict]]:
    """Rows of the sweep deck table by candidate, each with its points, seconds and CPU seconds as numbers, the
    CPU seconds None where the row has none."""
    by_candidate: dict[str, list[dict]] = {}
    for _, row in _deck_rows(path):
        by_candidate.setdefault(row["candidate"], []).append(
            {"key": row["key"], "points": int(row["points"]), "seconds": float(row["seconds"]),
             "cpu_seconds": float(row["cpu_s"]) if row["cpu_s"] else None})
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

        # empty in the rows written before the option existed
        if row["oversubscribe"] not in ("", "0", "1"):
            raise ValueError(f"{where}: oversubscribe {row['oversubscribe']!r} is neither 0 nor 1")
        if row["oversubscribe"] == "0" and int(row["workers"]) > int(row["cores"]):
            raise ValueError(f"{where}: {row['workers']} workers on {row['cores']} cores without --oversubscribe")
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
        groups: dict[str, list[int]] = {}
        for index, row in enumerate(found):
            if row["key"] != main:
                groups.setdefault(row["key"], []).append(index)
        for key, indices in groups.items():
            retries = {job_key(window_retry(candidate, job, indices))}
            if "runs" in job.info:
                retries.add(job_key(step_retry(candidate, job, indices)))
            if key in retries:
                continue
            for index in indices:
                grid, temp, vdd = points[index]
                problems.append(f"{candidate.name} {grid} {temp:g} C {vdd:g} V: key {key[:12]} is that of neither "
                                f"its sweep deck {main[:12]} nor a window or step retry of it")
    for grid, temp, vdd in sorted(set(own) - placed):
        problems.append(f"{candidate.name} {grid} {temp:g} C {vdd:g} V is in no sweep deck")
    return problems


DECK_FIELDS = ["candidate", "key", "points", "seconds", "cpu_s", "date"]


def deck_rows(candidate: str, keys, cache: Path | None = None) -> list[dict]:
    """Rows of the sweep deck table from the cache entries of these keys, dated by the entry file. The CPU time is
    left empty for an entry written before the pool recorded it."""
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
        cpu = entry.get("cpu_seconds")
        if cpu is not None and (not isinstance(cpu, (int, float)) or not math.isfinite(cpu) or cpu <= 0):
            raise ValueError(f"{path}: CPU time {cpu!r} is not a number of seconds")

        # a pair deck writes two raw files per point, p0_0.raw and p0_1.raw
        points = {re.match(r"p(\d+)", name).group(1) for name in files if re.match(r"p(\d+)", name)}
        rows.append({"candidate": candidate, "key": key, "points": str(len(points)), "seconds": f"{seconds:.3f}",
                     "cpu_s": "" if cpu is None else f"{cpu:.3f}",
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


class DeckWithoutRows(ValueError):
    pass


class RecordsOnly:
    """Stands in for the pool where every deck must come from the records, so that nothing runs."""

    workers, use_cache, store = 1, True, False

    def __init__(self):
        self.ran = self.cached = 0
        self.ran_keys: set[str] = set()

    def run(self, jobs: list[Job], on_final=None) -> dict[str, dict]:
        if jobs:
            raise DeckWithoutRows(", ".join(job.name for job in jobs))
        return {}


def qualification_of(rows: list[dict], candidate: str, where: str) -> Qualification:
    """The qualification of a candidate as the sweep reads it from its rows: every deck is taken from the rows by
    its key, as a resumed sweep takes it, and the rows must be exactly those that the sweep writes from them."""
    rows = [row for row in rows if row["candidate"] == candidate]
    steps = {row["qualified_step_s"] for row in rows}
    if len(steps) != 1 or not rows[0]["qualified_step_s"]:
        raise ValueError(f"{where}: {candidate} has no single qualified step{unqualified_hint(steps)}")
    step = float(rows[0]["qualified_step_s"])

    settled = [row for row in rows if row["run"] == "settled" and row["levels"]]
    if len(settled) != 1:
        raise ValueError(f"{where}: {candidate} has {len(settled)} settled runs with levels, exactly one needed")

    # one measured pair row at every qualification point of the qualified step
    pairs: dict[Point, list[dict]] = {point: [] for point in QUALIFICATION}
    for row in rows:
        point = Point(float(row["temp_c"]), float(row["vdd_v"]))
        if row["run"] == "pair" and math.isclose(float(row["step_s"]), step) and point in pairs:
            pairs[point].append(row)
    for point, found in pairs.items():
        if len(found) > 1:
            raise ValueError(f"{where}: {candidate} has {len(found)} pair rows at {point.label()} and {step:g} s")
    if not all(found and found[0]["period_s"] for found in pairs.values()):
        raise ValueError(f"{where}: {candidate} lacks a pair period at {step:g} s for every qualification point")
    if not pairs[REFERENCE][0]["step_difference"]:
        raise ValueError(f"{where}: {candidate} has no step difference at {REFERENCE.label()} and {step:g} s")

    # the sweep's own qualification, replayed from the rows
    records = Records(None)
    records.rows = rows
    ring = parse_candidate(candidate)
    try:
        qualification = qualify(RecordsOnly(), records, ring)
    except DeckWithoutRows as decks:
        raise ValueError(f"{where}: {candidate} has no rows of its deck(s) {decks}, which the sweep would run "
                         "again, so its rows are stale or incomplete") from None
    if qualification.step is None or not math.isclose(qualification.step, step):
        found = "no step" if qualification.step is None else f"{qualification.step:g} s"
        raise ValueError(f"{where}: {candidate} has the qualified step {step:g} s in its rows, while the sweep "
                         f"qualifies {found} from them")
    written = qualification_rows(ring, qualification)
    for row, expected in zip(rows, written):
        if row != expected:
            fields = [name for name in QUALIFICATION_FIELDS if row[name] != expected[name]]
            raise ValueError(f"{where}: {candidate} {row['run']} row at {row['step_s']} s, {row['temp_c']} C and "
                             f"{row['vdd_v']} V is not the row that the sweep writes from its decks "
                             f"({', '.join(fields)} differ)")
    if len(written) != len(rows):
        raise ValueError(f"{where}: {candidate} has {len(rows)} rows, and the sweep writes {len(written)} from its "
                         "decks")
    return qualification


def committed_qualification(path: Path, candidate: str) -> Qualification:
    return qualification_of(read_committed(path, read_qualification), candidate, str(path))


def deck_of_key(candidate: Candidate, qualification: Qualification, rows: list[dict], point: Point,
                key: str) -> Job:
    """The sweep deck, window retry or step retry whose key a committed row of this point carries."""
    def at(row: dict, item: Point) -> bool:
        return math.isclose(float(row["temp_c"]), item.temp) and math.isclose(float(row["vdd_v"]), item.vdd)

    chunks, jobs = sweep_jobs(candidate, qualification, study_grids())
    for chunk, job in zip(chunks, jobs):
        points = [item for _, item in chunk]
        if not any(math.isclose(item.temp, point.temp) and math.isclose(item.vdd, point.vdd) for item in points):
            continue
        main = job_key(job)
        if key == main:
            return job

        # the retried points of a deck share the key of their retry deck
        same = [index for index, item in enumerate(points)
                if any(row["key"] == key and at(row, item) for row in rows)]
        for retry in (window_retry(candidate, job, same), step_retry(candidate, job, same)):
            if key == job_key(retry):
                return retry
        raise ValueError(f"committed key {key[:12]} matches neither its sweep deck {main[:12]} nor a window or step "
                         "retry of it; the records or the qualification records are stale")
    raise ValueError(f"{point.label()} is not a study grid point")


READERS = {tuple(RECORD_FIELDS): read_records, tuple(QUALIFICATION_FIELDS): read_qualification,
           tuple(DECK_FIELDS): read_decks}
