import argparse
import csv
import datetime
import os
import shlex
import sys
import time
from pathlib import Path

from . import kit
from .cells import CELLS
from .corners import CI_CORNERS, LIBRARY_CORNERS, parse_corner
from .pool import Pool, SchedulerError, Stopped, local_cores, oversubscribed, stop_on_signals

RECORDS = "results/frequencies.csv"
QUALIFICATION_RECORDS = "results/qualification.csv"
CUT_STATUS = 3


def _pool(arguments) -> Pool:
    return Pool(workers=arguments.jobs, use_cache=not arguments.no_cache, scheduler=arguments.scheduler)


def command_extract(arguments) -> int:
    for name in arguments.cells or CELLS:
        print(kit.extracted_netlist(name))
    return 0


def command_sweep(arguments) -> int:
    from .rings import menu, parse_candidate
    from .sweep import (DECK_FIELDS, PARTIAL_NAME, QUALIFICATION_FIELDS, CandidateCut, PartialRecords, Records,
                        UnfinishedQualification, drop_finished_partial, qualification_rows, qualified_candidates,
                        qualify, read_decks, read_partial, read_qualification, read_records, read_runs, record_rows,
                        recorded_candidates, study_grids, sweep, swept_deck_rows, unswept_rows, write_records,
                        write_table)

    path = kit.project_root() / arguments.records
    qualification_path = path.with_name("qualification.csv")
    decks_path = path.with_name("sweep_decks.csv")
    partial_path = path.with_name(PARTIAL_NAME)
    candidates = [parse_candidate(name) for name in arguments.candidates] or menu()
    spellings: dict[str, list[str]] = {}
    for name, candidate in zip(arguments.candidates, candidates):
        spellings.setdefault(candidate.name, []).append(name)
    for name, given in spellings.items():
        if len(given) > 1:
            raise ValueError(f"candidate {name} is named {len(given)} times ({' '.join(given)}); name it once")

    # every table is read before anything runs or is written
    read_records(path)
    read_qualification(qualification_path)
    read_partial(partial_path, None)
    read_decks(decks_path)
    read_runs(path.with_name("sweep_runs.csv"))
    pool = Pool(workers=arguments.jobs, use_cache=not arguments.no_cache, store=True, scheduler=arguments.scheduler)
    workers, cores = sweep_cores(pool, arguments)

    for name, count in drop_finished_partial(partial_path, path).items():
        print(f"{name}: {count} stale row(s) dropped from {partial_path.name}, because {path.name} holds every "
              "grid point of the candidate", file=sys.stderr)
    records = Records(path, enabled=not arguments.no_cache, extra=(qualification_path,), partial=partial_path)
    swept = recorded_candidates(path)
    qualified = qualified_candidates(qualification_path)
    started = time.monotonic()
    failed, finished = 0, []
    for candidate in candidates:
        partial = unfinished = None
        try:
            # qualified rows stay until the new qualification ends, because the candidate's sweep rows and partial
            # rows were made at their step
            if candidate.name not in qualified:
                unfinished = UnfinishedQualification(qualification_path, candidate)
            qualification = qualify(pool, records, candidate, unfinished.keep if unfinished else None)
            print(f"{candidate.name}: {qualification.text}")
            write_table(qualification_path, QUALIFICATION_FIELDS, qualification_rows(candidate, qualification),
                        {candidate.name})
            unfinished = None
            if qualification.step is None:
                print(f"{candidate.name}: no qualified step, sweep not run", file=sys.stderr)
                rows = unswept_rows(candidate, qualification.text, study_grids())
                failed += 1
            else:
                # a candidate already in the records keeps its rows there until it finishes, and partial rows
                # beside them would be refused
                if candidate.name not in swept:
                    partial = PartialRecords(partial_path, decks_path, candidate, qualification.step, pool)
                results = sweep(pool, records, candidate, qualification, study_grids(),
                                keep=partial.keep if partial else None)
                rows = record_rows(candidate, qualification.step, results)
                bad = [result for points in results.values() for result in points if result.period is None]
                for result in bad:
                    print(f"{candidate.name} {result.point.label()} failed: {result.reason}", file=sys.stderr)
                failed += bool(bad)
                print(f"{candidate.name}: {sum(len(points) for points in results.values()) - len(bad)} points "
                      f"measured, {len(bad)} failed")
        except (KeyboardInterrupt, CandidateCut) as stop:
            kept = ""
            if unfinished and unfinished.decks:
                kept = (f"; the rows of {unfinished.decks} finished qualification deck(s) of {candidate.name} are "
                        f"kept in {qualification_path.name}")
            if partial and partial.decks:
                kept = (f"; {len(partial.decks)} finished sweep deck(s) of {candidate.name} are kept in "
                        f"{partial_path.name}")
            written = (f"the records of {len(finished)} finished candidate(s) are written "
                       f"({' '.join(finished) or 'none'}){kept}")
            if isinstance(stop, Stopped):
                print(f"tvfit: sweep stopped by {stop.signal.name} during {candidate.name}; {written}",
                      file=sys.stderr)
                return 128 + stop.signal
            if isinstance(stop, KeyboardInterrupt):
                print(f"tvfit: sweep interrupted during {candidate.name}; {written}", file=sys.stderr)
                return 130
            for name, reason in stop.decks.items():
                print(f"tvfit: {name} was cut from outside: {reason}", file=sys.stderr)
            print(f"tvfit: sweep stopped during {candidate.name} with exit status {CUT_STATUS}, and no frequency row "
                  f"is written for it; {written}; a new sweep runs the cut deck(s) again", file=sys.stderr)
            return CUT_STATUS

        # records are written per candidate, so that an interrupt loses no finished candidate
        write_records(path, rows, {candidate.name})
        keys = list(dict.fromkeys(row["key"] for row in rows if row["key"]))
        decks, unknown = swept_deck_rows(decks_path, candidate.name, keys, pool.ran_keys)
        write_table(decks_path, DECK_FIELDS, decks, {candidate.name}, order=lambda row: row["candidate"])
        write_records(partial_path, [], {candidate.name})
        if unknown:
            print(f"{candidate.name}: {len(unknown)} of {len(keys)} sweep deck(s) were taken from the committed "
                  f"records and have neither a row in {decks_path.name} nor a cache entry, so their run times are "
                  "not known", file=sys.stderr)
        swept.add(candidate.name)
        finished.append(candidate.name)
    _log_run(path.with_name("sweep_runs.csv"), [candidate.name for candidate in candidates], pool,
             time.monotonic() - started, (workers, cores), arguments.oversubscribe)
    return 1 if failed else 0


def sweep_cores(pool: Pool, arguments) -> tuple[int, int]:
    """Workers and cores of a sweep as it starts: --jobs and this process's own cores, or the Dask worker threads
    and the cores of their hosts. More ngspice runs at once than cores are refused without --oversubscribe."""
    oversubscribe = arguments.oversubscribe
    if arguments.scheduler is None:
        cores = local_cores()
        workers = arguments.jobs or cores
        if workers > cores and not oversubscribe:
            raise ValueError(f"--jobs {workers} is above the {cores} core(s) this process may run on, which "
                             "other sweep commands on the machine share too; give --oversubscribe to run anyway")
        return workers, cores

    # --jobs does not apply to a Dask scheduler, whose workers run one deck per thread on their own hosts
    hosts = pool.remote_hosts()
    crowded = oversubscribed(hosts)
    if crowded and not oversubscribe:
        raise SchedulerError(f"the Dask workers would run more decks at once than their hosts have cores "
                             f"({'; '.join(crowded)}); give --oversubscribe to run anyway")
    return sum(threads for threads, _ in hosts.values()), sum(cores for _, cores in hosts.values())


def _log_run(path: Path, candidates, pool: Pool, seconds: float, counted: tuple[int, int] | None = None,
             oversubscribe: bool = False) -> None:
    from .sweep import RUN_FIELDS, read_runs

    # a garbled table is refused here too, because an append would leave its rows as they are
    read_runs(path)
    workers, cores = counted or (pool.workers, local_cores())
    new = not path.is_file()
    ends_open = not new and not path.read_bytes().endswith(b"\n")
    with open(path, "a", newline="") as handle:
        if ends_open:
            handle.write("\n")
        writer = csv.DictWriter(handle, fieldnames=RUN_FIELDS, lineterminator="\n")
        if new:
            writer.writeheader()
        writer.writerow({"date": datetime.date.today().isoformat(), "candidates": " ".join(candidates),
                         "workers": workers, "cores": cores,
                         "decks_run": pool.ran, "decks_cached": pool.cached, "wall_s": f"{seconds:.0f}",
                         "oversubscribe": "1" if oversubscribe else "0"})


def command_period(arguments) -> int:
    from .grids import Point
    from .rings import parse_candidate
    from .sweep import STAGE_DELAY_GUESS, Records, measure_with_retry

    pool = _pool(arguments)
    point = Point(arguments.temp, arguments.vdd)
    failed = 0
    for name in arguments.candidates:
        candidate = parse_candidate(name)
        guess = 2 * candidate.stages * STAGE_DELAY_GUESS * candidate.fanout
        result = measure_with_retry(pool, Records(None, enabled=False), candidate,
                                    f"{candidate.name}_period_{point.label()}", [point], arguments.step, guess)[0]
        if result.period is None:
            print(f"{candidate.name} {point.label()}: failed, {result.reason}")
            failed += 1
        else:
            print(f"{candidate.name} {point.label()}: period {result.period:.6e} s at step {arguments.step:g} s")
    return 1 if failed else 0


def _point(text: str):
    from .grids import Point

    try:
        temp, vdd = text.split(":")
        return Point(float(temp), float(vdd))
    except ValueError as error:
        raise ValueError(f"point {text!r} is not TEMP:VDD, for example 60:1.8") from error


def command_compare_pools(arguments) -> int:
    from .grids import period_model
    from .pool import entry_differences, read_cache
    from .rings import parse_candidate
    from .grids import QUALIFICATION
    from .sweep import committed_qualification, pair_job

    if not arguments.scheduler:
        raise SchedulerError("compare-pools needs --scheduler ADDRESS")
    candidate = parse_candidate(arguments.candidate)
    qualification = committed_qualification(kit.project_root() / QUALIFICATION_RECORDS, candidate.name)
    step = qualification.step
    model = period_model(dict(zip(QUALIFICATION, qualification.periods[step])))
    jobs = [pair_job(f"{candidate.name}_pools_{point.label()}", candidate, [point], step, model(point),
                     qualification.levels, qualification.settle) for point in map(_point, arguments.points)]

    # the Dask run stores its entries, which are then read back from the cache
    remote_pool = Pool(use_cache=False, store=True, scheduler=arguments.scheduler)
    started = time.monotonic()
    remote = remote_pool.run(jobs)
    remote_seconds = time.monotonic() - started
    stored = {name: entry if "failed" in entry else read_cache(entry["key"]) for name, entry in remote.items()}

    local_pool = Pool(workers=arguments.jobs, use_cache=False, store=False)
    started = time.monotonic()
    local = local_pool.run(jobs)
    local_seconds = time.monotonic() - started

    problems = []
    for job in jobs:
        found = entry_differences(job.name, stored[job.name], local[job.name])
        problems.extend(found)
        seconds = [entry.get("seconds") for entry in (stored[job.name] or {}, local[job.name])]
        print(f"{job.name}: Dask {seconds[0]} s, local {seconds[1]} s, " + ("differs" if found else "identical"))
    print(f"{len(jobs)} deck(s) of {candidate.name} at step {step:g} s: Dask {remote_seconds:.1f} s wall on "
          f"{remote_pool.workers} worker thread(s), local {local_seconds:.1f} s wall on "
          f"{min(local_pool.workers, len(jobs))} process(es)")
    for line in problems:
        print(line)
    print("pool comparison: " + ("FAIL" if problems else "pass"))
    return 1 if problems else 0


def command_resimulate(arguments) -> int:
    from .resimulate import LIMIT, missing_coverage, read_sample, resimulate
    from .sweep import read_committed, read_qualification, read_records

    root = kit.project_root()
    sample = read_sample(root / arguments.sample)
    records = read_committed(root / arguments.records, read_records)
    qualification = read_committed((root / arguments.records).with_name("qualification.csv"), read_qualification)
    coverage = missing_coverage(sample, records)
    outcomes = resimulate(Pool(workers=arguments.jobs, use_cache=False, store=False), sample, records, qualification)
    for outcome in outcomes:
        label = f"{outcome.row.candidate} {outcome.row.point.label()}"
        if outcome.reason:
            print(f"{label}: FAIL, {outcome.reason}")
            continue
        print(f"{label}: committed {outcome.committed:.10e} Hz, new {outcome.fresh:.10e} Hz, difference "
              f"{outcome.difference:+.3e}, {outcome.seconds:.0f} s, {'pass' if outcome.passed else 'FAIL'}")
    for line in coverage:
        print(line)
    failed = sum(not outcome.passed for outcome in outcomes)
    print(f"resimulation: {len(outcomes) - failed} of {len(outcomes)} rows within {LIMIT:g} relative; "
          + ("FAIL" if failed or coverage else "pass"))
    return 1 if failed or coverage else 0


def command_library(arguments) -> int:
    from .library import build

    corners = [parse_corner(name) for name in arguments.corners] if arguments.corners else CI_CORNERS
    report = build(_pool(arguments), arguments.cells or ["nand2_1"], corners)
    for name, entry in report["cells"].items():
        for corner, data in entry["corners"].items():
            for check in data["checks"]:
                print(f"{name} {corner} {check['arc']} {check['table']}: worst unseen error "
                      f"{check['worst_seconds'] * 1e12:.3f} ps ({check['worst_fraction']:.2%}), "
                      f"{check['worst_ratio']:.2f} of the bound")
    for item in report["left_out"]:
        print(f"left out {item['key']}: {item['reason']}")
    return 0


def command_check_unseen(arguments) -> int:
    from .gates import check_unseen

    root = kit.project_root()
    result = check_unseen(root / arguments.report, root / arguments.pending)
    for cell, corner, check in result.tables:
        print(f"{cell} {corner} {check.arc} {check.table}: worst unseen error "
              f"{check.worst_seconds * 1e12:.3f} ps ({check.worst_fraction:.2%}), {check.worst_ratio:.2f} of the bound "
              f"at slew {check.at[0]:.4g} s load {check.at[1]:.4g} F over {check.points} points")
    for corner in dict.fromkeys(corner for _, corner, _ in result.tables):
        cell, check = result.worst(corner)
        print(f"{corner} worst: {cell} {check.arc} {check.table}, {check.worst_ratio:.2f} of the bound")
    for line in result.problems:
        print(line)
    print("unseen-point gate: " + ("FAIL" if result.problems else "pass"))
    return 1 if result.problems else 0


def command_pending(arguments) -> int:
    from .gates import check_pending

    path = kit.project_root() / arguments.pending
    text = path.read_text() if path.is_file() else None
    if text is None:
        print(f"{path} is missing")
        return 1
    print(text, end="")
    problems = check_pending(text)
    for line in problems:
        print(line)
    return 1 if problems else 0


def command_figures(arguments) -> int:
    from .figures import render

    root = kit.project_root()
    text = render(root / arguments.ci_log if arguments.ci_log else None, command=arguments.command_line)
    if arguments.output:
        (root / arguments.output).write_text(text)
    else:
        print(text, end="")
    return 0


def command_report(arguments) -> int:
    from .study.report import run

    root = kit.project_root()
    records = root / arguments.records
    try:
        label = records.resolve().relative_to(root.resolve()).as_posix()
    except ValueError:
        label = str(records)
    return run(records, root / arguments.output, root / arguments.pending,
               root / arguments.doc if arguments.doc else None, arguments.command_line, label,
               root / arguments.coefficients if arguments.coefficients else None, _pool(arguments))


def _frequency(text: str) -> float:
    try:
        return float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"frequency {text!r} is not a number in hertz") from None


def command_estimate(arguments) -> int:
    from .study.coefficients import estimate, read_coefficients

    coefficients = read_coefficients(kit.project_root() / arguments.coefficients, arguments.method, arguments.triple)
    given = arguments.frequencies
    if len(given) != 3:
        named = ", ".join(f"F{index + 1} {ring}" for index, ring in enumerate(coefficients.rings))
        missing = [f"F{index + 1} ({ring})" for index, ring in enumerate(coefficients.rings) if index >= len(given)]
        problem = f"no frequency for {', '.join(missing)}" if missing else f"{len(given)} frequencies given"
        raise ValueError(f"{problem}; the {arguments.triple} triple needs three, in the order {named}")
    result = estimate(coefficients, tuple(given))
    print(f"T {result.temp:.4f} C")
    print(f"V {result.vdd:.5f} V")
    if result.subrange is not None:
        (temp_low, temp_high), (vdd_low, vdd_high) = result.subrange
        print(f"sub-range {temp_low:g} to {temp_high:g} C, {vdd_low:.2f} to {vdd_high:.2f} V")
    if result.outside:
        print("note: the estimate lies outside the study range, 0 to 120 C and 1.65 to 1.95 V")
    return 0


def _jobs(text: str) -> int:
    try:
        value = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a whole number") from None
    if value < 1:
        raise argparse.ArgumentTypeError(f"{value} is below 1")
    return value


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="tvfit")
    parser.add_argument("--root", metavar="DIR", help="folder whose results/, signoff/ and build/ the command reads "
                        "and writes (default: the TVFIT_ROOT environment variable, else the current folder)")
    parser.add_argument("--jobs", type=_jobs, default=None, help="ngspice processes at once (default: the cores "
                        "this process may run on, as os.sched_getaffinity gives them)")
    parser.add_argument("--oversubscribe", action="store_true", help="let a sweep run more ngspice processes at "
                        "once than there are cores: --jobs above the local cores, or more Dask worker threads on a "
                        "host than it has cores")
    parser.add_argument("--scheduler", metavar="ADDRESS", help="run the decks on the Dask distributed cluster of this "
                        "scheduler (for example tcp://127.0.0.1:8786) instead of local processes")
    parser.add_argument("--no-cache", action="store_true", help="run ngspice afresh, reading neither the cache nor "
                        "the committed records (a sweep still stores its results and records)")
    commands = parser.add_subparsers(dest="command", required=True)

    extract = commands.add_parser("extract", help="extracted netlists of the cells")
    extract.add_argument("cells", nargs="*")
    extract.set_defaults(handler=command_extract)

    sweep = commands.add_parser("sweep", help="qualify and sweep ring candidates over the study grids",
                                epilog="exit status: 0 when every point is measured, 1 when a point failed or a "
                                "step did not qualify, 2 on unusable input, 3 when a deck was cut from outside (a "
                                "kill signal to ngspice or a dead worker), 130 on an interrupt, 143 on SIGTERM and "
                                "129 on SIGHUP")
    sweep.add_argument("candidates", nargs="*", help="default: every candidate of the menu")
    sweep.add_argument("--records", default=RECORDS)
    sweep.set_defaults(handler=command_sweep)

    period = commands.add_parser("period", help="ring period of candidates at one point")
    period.add_argument("candidates", nargs="+")
    period.add_argument("--temp", type=float, default=60.0)
    period.add_argument("--vdd", type=float, default=1.8)
    period.add_argument("--step", type=float, default=1e-12)
    period.set_defaults(handler=command_period)

    compare = commands.add_parser("compare-pools", help="run decks of a candidate on the Dask scheduler and on local "
                                  "processes, always afresh, and fail unless the entries are identical")
    compare.add_argument("candidate")
    compare.add_argument("--points", nargs="+", required=True, metavar="TEMP:VDD")
    compare.set_defaults(handler=command_compare_pools)


    resimulate = commands.add_parser("resimulate", help="run sampled committed rows again without the cache and "
                                     "compare their frequencies")
    resimulate.add_argument("--sample", default="tests/cases/resimulation_sample.csv")
    resimulate.add_argument("--records", default=RECORDS)
    resimulate.set_defaults(handler=command_resimulate)

    library = commands.add_parser("library", help="characterise cells and write Liberty")
    library.add_argument("--cells", nargs="*")
    library.add_argument("--corners", nargs="*", help=f"default {' '.join(corner.name for corner in CI_CORNERS)}; "
                         f"all: {' '.join(corner.name for corner in LIBRARY_CORNERS)}")
    library.set_defaults(handler=command_library)

    unseen = commands.add_parser("check-unseen", help="unseen-point gate on the written library")
    unseen.add_argument("--report", default="build/lib/report.json")
    unseen.add_argument("--pending", default="signoff/pending")
    unseen.set_defaults(handler=command_check_unseen)

    pending = commands.add_parser("pending", help="print signoff/pending and refuse an accuracy gate on it")
    pending.add_argument("--pending", default="signoff/pending")
    pending.set_defaults(handler=command_pending)

    figures = commands.add_parser("figures", help="measured figures of the last runs, as reStructuredText")
    figures.add_argument("--output")
    figures.add_argument("--ci-log", help="saved output of .ci/run whose time, resimulation sample and pool "
                         "comparison are reported")
    figures.set_defaults(handler=command_figures)

    report = commands.add_parser("report", help="linearity scores, RO1 to RO3 and the exhaustive triple search")
    report.add_argument("--records", default=RECORDS)
    report.add_argument("--output", default="build/report")
    report.add_argument("--pending", default="signoff/pending", help="pending list on which every left-out "
                        "candidate must stand as study:candidate:NAME")
    report.add_argument("--coefficients", metavar="FILE", help="also write the coefficient file of every method "
                        "and both triples here (for example results/coefficients.csv, which `tvfit estimate` reads); "
                        "it is always written to the output folder")
    report.add_argument("--doc", metavar="PAGE", help="also write the study page in reStructuredText "
                        "(for example doc/study.rst)")
    report.set_defaults(handler=command_report)

    estimate = commands.add_parser("estimate", help="temperature and supply from three measured ring frequencies")
    estimate.add_argument("--method", choices=("full", "differential", "hierarchical"), default="hierarchical")
    estimate.add_argument("--triple", choices=("selected", "best"), default="selected",
                          help="RO1 to RO3 of the selection, or the best triple of the exhaustive search")
    estimate.add_argument("--coefficients", default="results/coefficients.csv")
    estimate.add_argument("frequencies", nargs="*", type=_frequency, metavar="F",
                          help="frequencies of the triple's rings in hertz, in the order of the coefficient file")
    estimate.set_defaults(handler=command_estimate)

    argv = sys.argv[1:] if argv is None else list(argv)
    arguments = parser.parse_args(argv)
    if arguments.root is not None:
        if not Path(arguments.root).is_dir():
            print(f"tvfit: --root {arguments.root} is not a folder", file=sys.stderr)
            return 2

        # the root goes into the environment, so that signoff, ngspice and pool workers started here share it
        os.environ["TVFIT_ROOT"] = os.path.abspath(arguments.root)
    elif os.environ.get("TVFIT_ROOT") and not kit.project_root().is_dir():
        print(f"tvfit: TVFIT_ROOT {os.environ['TVFIT_ROOT']} is not a folder", file=sys.stderr)
        return 2
    arguments.command_line = "python3 -m crossring_tvfit " + shlex.join(argv)
    try:
        with stop_on_signals():
            return arguments.handler(arguments)
    except Stopped as stop:
        print(f"tvfit: stopped by {stop.signal.name}", file=sys.stderr)
        return 128 + stop.signal
    except (kit.KitError, SchedulerError, ValueError, FileNotFoundError) as error:
        print(f"tvfit: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
