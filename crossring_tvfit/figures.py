import csv
import io
import json
import math
import os
import re
import resource
import statistics
import subprocess
import tempfile
from collections import defaultdict
from collections.abc import Callable
from pathlib import Path

from liberty.parser import parse_liberty

from . import kit
from .grids import REFERENCE
from .libheader import KIT_LIBERTY_CORNER, kit_liberty_path, read_header
from .provenance import own_command, records_commit
from .rings import menu, parse_candidate
from .sweep import (DECK_FIELDS, HEX_KEY, PARTIAL_NAME, RECORD_FIELDS, RUN_FIELDS, check_candidate, deck_times,
                    finite_number, read_committed, read_partial, read_qualification, read_records, read_runs,
                    ring_deck)

LOAD_RUNS = 3


def _children_cpu() -> float:
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def load_seconds(candidate: str, step: float) -> float:
    """CPU time of ngspice reading a sweep deck's models and netlists and quitting, median of three runs."""
    deck = ring_deck(parse_candidate(candidate), [REFERENCE], step, 1e-9)
    deck = re.sub(r"\.control.*?\.endc", ".control\nquit\n.endc", deck, flags=re.S)
    times = []
    with tempfile.TemporaryDirectory() as folder:
        (Path(folder) / "deck.sp").write_text(deck)
        for _ in range(LOAD_RUNS):
            started = _children_cpu()
            done = subprocess.run(["ngspice", "-n", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
            times.append(_children_cpu() - started)
            if done.returncode != 0:
                raise RuntimeError(f"load-only deck of {candidate} failed: {done.stdout[-500:]}{done.stderr[-500:]}")
    return statistics.median(times)


def _table(header: list[str], rows: list[list[str]]) -> list[str]:
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines.extend(f"     - {cell}" for cell in row[1:])
    return lines + [""]


def _number(text, where: str, label: str, positive: bool = False) -> float:
    try:
        value = float(text)
    except (TypeError, ValueError):
        value = math.nan
    if not math.isfinite(value) or value < 0 or (positive and value == 0):
        raise ValueError(f"{where}: {label} {text!r} is not a {'positive' if positive else 'non-negative'} number")
    return value


def _count(text, where: str, label: str) -> int:
    if not isinstance(text, str) or not text.isdigit() or int(text) < 1:
        raise ValueError(f"{where}: {label} {text!r} is not a positive whole number")
    return int(text)


FIRST_SWEEP = "15bb209"
FIRST_RECORD_FIELDS = [name for name in RECORD_FIELDS if name != "step_difference"]
FIRST_DECK_FIELDS = [name for name in DECK_FIELDS if name != "cpu_s"]
FIRST_RUN_FIELDS = [name for name in RUN_FIELDS if name != "oversubscribe"]
CARRIED_FIGURES = ("model_load_s", "time_per_point_s", "load_share_min_pct", "load_share_max_pct", "core_h")
CARRIED_FIELDS = ["candidate", "keys", "sweep_decks", *CARRIED_FIGURES, "commit", "source"]
TARGET_CORE_HOURS = 16
MENU_CORES = 8
PILOT = (11, 1)


def history(checkout: Path, commit: str = FIRST_SWEEP) -> Callable[[str], str]:
    """Reader of a record table, by its name under results/, as the commit holds it."""
    def read(name: str) -> str:
        try:
            done = subprocess.run(["git", "-C", str(checkout), "show", f"{commit}:results/{name}"],
                                  capture_output=True, text=True, env={**os.environ, "LC_ALL": "C"})
        except FileNotFoundError:
            raise ValueError(f"git is not installed, so results/{name} at commit {commit} cannot be read") from None
        if done.returncode != 0:
            raise ValueError(f"results/{name} at commit {commit} cannot be read in {checkout}: "
                             f"{done.stderr.strip()}")
        return done.stdout
    return read


def _text_rows(text: str, fields: list[str], where: str) -> list[tuple[str, dict]]:
    reader = csv.DictReader(io.StringIO(text))
    rows = []
    try:
        if reader.fieldnames != fields:
            raise ValueError(f"{where} line 1: the header is {','.join(reader.fieldnames or [])}, "
                             f"not {','.join(fields)}")
        for row in reader:
            place = f"{where} line {reader.line_num}"
            if None in row or None in row.values():
                raise ValueError(f"{place}: expected {len(fields)} fields")
            rows.append((place, row))
    except csv.Error as error:
        raise ValueError(f"{where}: not a readable table ({error})") from None
    return rows


def _grid_point(row: dict, where: str) -> tuple[str, float, float]:
    if row["grid"] not in ("fit", "heldout"):
        raise ValueError(f"{where}: grid {row['grid']!r} is neither fit nor heldout")
    return (row["grid"], round(finite_number(row["temp_c"], "temperature", where), 6),
            round(finite_number(row["vdd_v"], "supply", where), 6))


def _point_label(point: tuple[str, float, float]) -> str:
    return f"{point[0]} {point[1]:g} C {point[2]:g} V"


def _differing_keys(candidate: str, recorded: set[str], found: set[str], label: str, records: str) -> str:
    return (f"{label} of {candidate} names {len(found - recorded)} deck(s) that {records} does not and "
            f"lacks {len(recorded - found)} that it does")


def _first_periods(read: Callable[[str], str], label: str) -> dict[str, dict]:
    candidates: dict[str, dict] = {}
    for where, row in _text_rows(read("frequencies.csv"), FIRST_RECORD_FIELDS, f"results/frequencies.csv at {label}"):
        check_candidate(row["candidate"], where)
        entry = candidates.setdefault(row["candidate"], {"periods": {}, "keys": set(), "points": set()})
        point = _grid_point(row, where)
        if point in entry["points"]:
            raise ValueError(f"{where}: {row['candidate']} {_point_label(point)} is listed twice")
        entry["points"].add(point)
        if row["period_s"]:
            period = finite_number(row["period_s"], "period", where)
            if period <= 0:
                raise ValueError(f"{where}: period {row['period_s']!r} is not positive")
            entry["periods"][point] = period
        elif not row["reason"]:
            raise ValueError(f"{where}: a row needs a period or a reason")
        if row["key"]:
            if not HEX_KEY.fullmatch(row["key"]):
                raise ValueError(f"{where}: key {row['key']!r} is not a SHA-256 in hex")
            entry["keys"].add(row["key"])
    return candidates


def _first_decks(read: Callable[[str], str], label: str) -> dict[str, dict[str, float]]:
    decks: dict[str, dict[str, float]] = defaultdict(dict)
    for where, row in _text_rows(read("sweep_decks.csv"), FIRST_DECK_FIELDS, f"results/sweep_decks.csv at {label}"):
        check_candidate(row["candidate"], where)
        if not HEX_KEY.fullmatch(row["key"]) or row["key"] in decks[row["candidate"]]:
            raise ValueError(f"{where}: key {row['key']!r} is not a SHA-256 in hex once per deck")
        _count(row["points"], where, "points")
        decks[row["candidate"]][row["key"]] = _number(row["seconds"], where, "run time", positive=True)
    return decks


def _first_carried(read: Callable[[str], str], label: str) -> dict[str, tuple[str, dict, set[str]]]:
    carried = {}
    for where, row in _text_rows(read("sweep_decks_carried.csv"), CARRIED_FIELDS,
                                 f"results/sweep_decks_carried.csv at {label}"):
        check_candidate(row["candidate"], where)
        if row["candidate"] in carried:
            raise ValueError(f"{where}: {row['candidate']} is listed twice")
        keys = row["keys"].split()
        if not keys or len(set(keys)) != len(keys) or not all(HEX_KEY.fullmatch(key) for key in keys):
            raise ValueError(f"{where}: keys must be distinct SHA-256 keys in hex, separated by spaces")
        if _count(row["sweep_decks"], where, "sweep decks") != len(keys):
            raise ValueError(f"{where}: {row['sweep_decks']} sweep decks but {len(keys)} keys")
        for name in CARRIED_FIGURES:
            _number(row[name], where, name)
        carried[row["candidate"]] = (where, row, set(keys))
    return carried


def first_sweep(read: Callable[[str], str], label: str = f"commit {FIRST_SWEEP}") -> dict[str, dict]:
    """Periods by grid point, points, sweep decks, core seconds and the source of the run times of every candidate
    of the first sweep. read(name) gives the text of results/NAME as the first sweep left it."""
    candidates = _first_periods(read, label)
    decks = _first_decks(read, label)
    carried = _first_carried(read, label)
    stale = sorted((set(decks) | set(carried)) - set(candidates))
    if stale:
        raise ValueError(f"run times at {label} are given for {', '.join(stale)}, which its frequency table lacks")

    figures = {}
    for name, entry in sorted(candidates.items()):
        points = len(entry["points"])
        if name in decks:
            if set(decks[name]) != entry["keys"]:
                raise ValueError(_differing_keys(name, entry["keys"], set(decks[name]), "sweep_decks.csv",
                                                 f"the frequency table at {label}"))
            seconds, source = sum(decks[name].values()), "sweep_decks.csv"
        elif name in carried:
            where, row, keys = carried[name]
            if keys != entry["keys"]:
                raise ValueError(_differing_keys(name, entry["keys"], keys, "the carried-over row",
                                                 f"the frequency table at {label}"))

            # rebuilt from the time per point and model load, which were printed finer than the core time
            seconds = float(row["time_per_point_s"]) * points + float(row["model_load_s"]) * len(keys)
            slack = 0.005 * 3600 + 0.005 * points + 0.05 * len(keys)
            if abs(seconds - float(row["core_h"]) * 3600) > slack:
                raise ValueError(f"{where}: the time per point and model load give {seconds / 3600:.4f} h, which "
                                 f"differs from the core time {row['core_h']} h by more than their rounding")
            source = f"sweep_decks_carried.csv, as printed at commit {row['commit']}"
        else:
            raise ValueError(f"{name} has no run times at {label}")
        figures[name] = {"periods": entry["periods"], "points": points, "decks": len(entry["keys"]),
                         "seconds": seconds, "source": source}
    return figures


def period_differences(new: dict, old: dict) -> dict:
    """Relative differences (new - old) / old of the periods at the points where both have one: the largest in
    magnitude with its point, the median, and how many are positive, negative and zero."""
    common = sorted(set(new) & set(old))
    if not common:
        raise ValueError("no point has a period in both sweeps")
    differences = [((new[point] - old[point]) / old[point], point) for point in common]
    largest, where = max(differences, key=lambda item: abs(item[0]))
    values = [value for value, _ in differences]
    return {"compared": len(values), "largest": largest, "at": where, "median": statistics.median(values),
            "positive": sum(value > 0 for value in values), "negative": sum(value < 0 for value in values),
            "zero": values.count(0.0)}


def project_menu(pilot: dict[str, float], first: dict[str, float],
                 candidates: list[str] | None = None) -> tuple[list[dict], float]:
    """Core seconds of the candidates (the menu by default) projected from the new core seconds of each cell's
    N = 11, F = 1 candidate (pilot), every candidate scaled by its first-sweep core seconds over those of its cell's
    N = 11, F = 1 candidate (first)."""
    def positive(table: dict[str, float], name: str, label: str) -> float:
        value = table.get(name)
        if value is None or not math.isfinite(value) or value <= 0:
            raise ValueError(f"{label} of {name} is {value!r}, not a positive number of seconds")
        return value

    rows = []
    for candidate in menu() if candidates is None else [parse_candidate(name) for name in candidates]:
        base = f"{candidate.cell}_n{PILOT[0]}_f{PILOT[1]}"
        ratio = positive(first, candidate.name, "first-sweep core time") / positive(first, base,
                                                                                     "first-sweep core time")
        rows.append({"candidate": candidate.name, "pilot": base, "ratio": ratio,
                     "seconds": positive(pilot, base, "new core time") * ratio})
    return rows, sum(row["seconds"] for row in rows)


def cached_seconds(cache: Path, key: str) -> tuple[float, float | None] | None:
    """Wall and CPU time of a deck as its cache entry gives them, None when the cache holds no entry. The CPU time
    is None in an entry written before the pool recorded it."""
    path = cache / key[:2] / f"{key}.json"
    if not path.is_file():
        return None
    try:
        entry = json.loads(path.read_text())
        seconds = float(entry["seconds"])
        same = entry.get("key") == key
        cpu = entry.get("cpu_seconds")
        cpu = None if cpu is None else float(cpu)
    except (ValueError, KeyError, TypeError, AttributeError) as error:
        raise ValueError(f"{path}: no run time in the cache entry ({error})") from None
    if not same or not math.isfinite(seconds) or seconds <= 0:
        raise ValueError(f"{path}: not the entry of deck {key[:12]} with a positive run time")
    if cpu is not None and (not math.isfinite(cpu) or cpu <= 0):
        raise ValueError(f"{path}: CPU time {entry['cpu_seconds']!r} is not a positive number of seconds")
    return seconds, cpu


def core_seconds(seconds: float, cpu: float | None) -> float:
    """A deck's core time: its CPU time, or its wall time where it has none."""
    return seconds if cpu is None else cpu


def _hours(seconds: float) -> str:
    return f"{seconds / 3600:.3f} h"


def sweep_section(root: Path, read_first: Callable[[str], str] | None = None) -> list[str]:
    """The Ring sweeps section from the records under root, beside the first sweep as read_first gives its
    tables (the commit FIRST_SWEEP of root's history by default)."""
    results = root / "results"
    qualification = read_committed(results / "qualification.csv", read_qualification)
    frequencies = read_committed(results / "frequencies.csv", read_records)
    runs = read_committed(results / "sweep_runs.csv", read_runs)
    times = read_committed(results / "sweep_decks.csv", deck_times)
    partial_rows = read_partial(results / PARTIAL_NAME, results / "frequencies.csv")
    read_first = read_first or history(root)
    first = first_sweep(read_first)

    # the first sweep's commands stay in its history
    first_runs = [row for _, row in _text_rows(read_first("sweep_runs.csv"), FIRST_RUN_FIELDS,
                                               f"results/sweep_runs.csv at commit {FIRST_SWEEP}")]
    for index, row in enumerate(runs):
        if {name: row[name] for name in FIRST_RUN_FIELDS} in first_runs:
            raise ValueError(f"results/sweep_runs.csv line {index + 2}: the command of {row['date']} "
                             f"({row['candidates']}) is one of the first sweep's, whose rows stay at commit "
                             f"{FIRST_SWEEP}")

    qualified = defaultdict(set)
    qualification_keys = defaultdict(set)
    for row in qualification:
        qualified[row["candidate"]].add((row["qualified_step_s"], row["settle"]))
        if row["key"]:
            qualification_keys[row["candidate"]].add(row["key"])
    by_candidate = defaultdict(list)
    decks = defaultdict(set)
    for row in frequencies:
        by_candidate[row["candidate"]].append(row)
        if row["key"]:
            decks[row["candidate"]].add(row["key"])
    unswept = set(by_candidate) - set(decks)

    # decks of a candidate cut short mid-sweep keep their times beside their partial rows
    partial = defaultdict(set)
    partial_points = defaultdict(int)
    for row in partial_rows:
        partial[row["candidate"]].add(row["key"])
        partial_points[row["candidate"]] += 1
    for candidate, keys in partial.items():
        found = {row["key"] for row in times.get(candidate, [])}
        if found != keys:
            raise ValueError(f"results/sweep_decks.csv gives {len(found)} deck(s) of the partly swept {candidate}, "
                             f"whose rows in results/{PARTIAL_NAME} come from {len(keys)}")

    stale = sorted(set(times) - set(decks) - set(partial))
    if stale:
        raise ValueError(f"deck times are given for {', '.join(stale)}, which results/frequencies.csv does not "
                         "record as swept")

    choices = {}
    for candidate in sorted(decks):
        found = qualified[candidate]
        if len(found) != 1 or not min(found)[0]:
            raise ValueError(f"results/qualification.csv gives no single qualified step of {candidate}, which "
                             "results/frequencies.csv records as swept")
        step, settle = min(found)
        choices[candidate] = (float(step), int(settle))
        if candidate not in first:
            raise ValueError(f"{candidate} has no rows in the first sweep at commit {FIRST_SWEEP}")
        if candidate not in times:
            raise ValueError(f"{candidate} has no row in results/sweep_decks.csv; its deck run times are not known")
        if {row["key"] for row in times[candidate]} != decks[candidate]:
            raise ValueError(_differing_keys(candidate, decks[candidate], {row["key"] for row in times[candidate]},
                                             "results/sweep_decks.csv", "results/frequencies.csv"))

    # qualification decks by their cache entries, which are not committed
    cache = root / "build" / "cache"
    qualification_seconds, qualification_found, qualification_wall = {}, {}, {}
    for candidate in sorted(by_candidate):
        found = [cached_seconds(cache, key) for key in sorted(qualification_keys[candidate])]
        qualification_found[candidate] = (sum(value is not None for value in found), len(found))
        if found and None not in found:
            qualification_seconds[candidate] = sum(core_seconds(*value) for value in found)
            qualification_wall[candidate] = [seconds for seconds, cpu in found if cpu is None]

    points_rows, time_rows, first_rows, period_rows = [], [], [], []
    sweep_seconds, sweep_wall = {}, {}
    for candidate in sorted(decks):
        rows = by_candidate[candidate]
        step, settle = choices[candidate]
        failed = sum(not row["period_s"] for row in rows)
        halved = [row for row in rows if row["step_s"] and math.isclose(float(row["step_s"]), step / 2)]
        points_rows.append([candidate, f"{step * 1e12:g} ps", str(settle), f"{len(rows) - failed} of {len(rows)}",
                            str(failed), str(len(halved)), str(sum(not row["period_s"] for row in halved))])

        own = times[candidate]
        load = load_seconds(candidate, step)
        cores = [core_seconds(row["seconds"], row["cpu_seconds"]) for row in own]
        seconds = sum(cores)
        sweep_seconds[candidate] = seconds
        sweep_wall[candidate] = [row["seconds"] for row in own if row["cpu_seconds"] is None]
        shares = [load / value for value in cores]
        if candidate in qualification_seconds:
            spent = f"{_hours(qualification_seconds[candidate])} ({qualification_found[candidate][1]} decks)"
        else:
            spent = "not known, cache entries of {} of {} decks".format(*qualification_found[candidate])
        timed = f"{len(own) - len(sweep_wall[candidate])} of {len(own)}"
        if candidate in qualification_wall:
            count = qualification_found[candidate][1]
            timed += f", {count - len(qualification_wall[candidate])} of {count}"
        time_rows.append([candidate, str(len(own)), f"{load:.2f} s", f"{min(shares):.1%} to {max(shares):.1%}",
                          f"{(seconds - load * len(own)) / len(rows):.2f} s", _hours(seconds), spent, timed])

        earlier = first[candidate]
        first_rows.append([candidate, f"{seconds / len(rows):.2f} s", f"{earlier['seconds'] / earlier['points']:.2f} s",
                           _hours(seconds), _hours(earlier["seconds"]), f"{seconds / earlier['seconds']:.3f}",
                           earlier["source"]])

        periods = {_grid_point(row, candidate): float(row["period_s"]) for row in rows if row["period_s"]}
        if not set(periods) & set(earlier["periods"]):
            period_rows.append([candidate, "0", "none", "", "none", ""])
            continue
        found = period_differences(periods, earlier["periods"])
        period_rows.append([candidate, str(found["compared"]), f"{found['largest']:+.3e}", _point_label(found["at"]),
                            f"{found['median']:+.3e}", f"{found['positive']}, {found['negative']}, {found['zero']}"])

    lines = ["Ring sweeps", "-----------", "",
             "Figures of the sweep with pair decks from a settled start, as results/frequencies.csv and "
             "results/qualification.csv record it, beside the first sweep of the menu as the records at commit "
             f"{FIRST_SWEEP} hold it.", "",
             "Qualification and points", "~~~~~~~~~~~~~~~~~~~~~~~~", "",
             "The qualified step h and the periods discarded before the two measured ones are those of the "
             "candidate's rows in results/qualification.csv. A point run again at half the steps is a row of "
             "results/frequencies.csv whose step is h/2, because its step difference lay outside a factor of 2 of "
             "the qualification's or its two periods disagreed, and it is failed when either still held there.", ""]
    lines += _table(["candidate", "qualified step", "periods discarded", "points measured", "failed points",
                     "run again at half the steps", "failed after it"], points_rows)

    lines += ["Run time", "~~~~~~~~", "",
              "The core time of a sweep deck is the CPU time of its ngspice process, user plus system, as "
              "results/sweep_decks.csv gives it. A row written before the pool recorded CPU time has none, and its "
              "wall time counts instead. The last column gives the decks timed by CPU time, of the sweep decks and "
              "then of the qualification decks. The model load is the median CPU time of three runs of the "
              "candidate's deck with its control block cut to quit, made when this file was generated, and its "
              "share is that time over each deck's core time. Time per point is the rest of the core time over the "
              "candidate's grid points, so the runs of retried points count in it. A sweep deck whose every point "
              "was run again carries no row, and its time is not counted.", "",
              "The qualification core time is the sum of the core times in the cache entries of every deck whose "
              "key a qualification row of the candidate carries, read from build/cache when this file was "
              "generated. A deck whose every point was run again with twice the window carries no row and is not "
              "counted, and neither are the model load runs above. Where the cache lacks an entry, the figure "
              "is not known.", ""]
    lines += _table(["candidate", "sweep decks", "model load", "model load share", "time per point", "core time",
                     "qualification core time", "decks timed by CPU"], time_rows)

    lines += ["Against the first sweep", "~~~~~~~~~~~~~~~~~~~~~~~", "",
              "The first sweep ran one step per point, and its decks loaded the models through the combined "
              f"library. Its run times are wall times, read at commit {FIRST_SWEEP} from sweep_decks.csv or, "
              "for a candidate swept before that table existed, rebuilt from the time per point and model load of "
              "its row in sweep_decks_carried.csv. Run time per point is the core time of the sweep decks over the "
              "grid points, model load included, in both sweeps, and the ratio is that of the core times.", ""]
    lines += _table(["candidate", "run time per point", "first sweep run time per point", "core time",
                     "first sweep core time", "ratio", "first sweep run times"], first_rows)

    lines += ["Period differences", "~~~~~~~~~~~~~~~~~~", "",
              "Relative difference (new − first) / first of the period at every grid point measured in both "
              f"sweeps, with the first sweep's periods from results/frequencies.csv at commit {FIRST_SWEEP}. The "
              "largest is the one of greatest magnitude.", ""]
    lines += _table(["candidate", "points compared", "largest difference", "at", "median difference",
                     "longer, shorter, equal"], period_rows)

    if partial:
        parts = []
        for candidate in sorted(partial):
            own = times[candidate]
            spent = sum(core_seconds(row["seconds"], row["cpu_seconds"]) for row in own)
            parts.append(f"{candidate} ({len(own)} deck(s), {partial_points[candidate]} points, "
                         f"{spent / 3600:.2f} h)")
        lines += [f"Partly swept, with the rows of their finished decks in results/{PARTIAL_NAME} and not counted "
                  f"above: {', '.join(parts)}.", ""]
    if unswept:
        lines += [f"Not swept, because no step qualified: {', '.join(sorted(unswept))}.", ""]

    # rows without a qualified step of a candidate that frequencies.csv lacks are those of an unfinished qualification
    listed = set(by_candidate)
    unfinished = sorted(candidate for candidate, found in qualified.items()
                        if {step for step, _ in found} == {""} and candidate not in listed
                        and candidate not in partial)
    if unfinished:
        lines += ["Qualification in progress, with the rows of the finished qualification decks in "
                  f"results/qualification.csv and not counted above: {', '.join(unfinished)}.", ""]

    if not runs:
        raise ValueError("results/sweep_runs.csv records no sweep command")
    swept_seconds = sum(sweep_seconds.values())
    known = sum(qualification_seconds.values())
    total = swept_seconds + known
    wall_seconds = sum(float(row["wall_s"]) for row in runs)
    full = sum(float(row["wall_s"]) for row in runs if int(row["cores"]) == MENU_CORES)
    lacking = sorted(set(by_candidate) - set(qualification_seconds))
    wall_decks = [value for candidate in decks for value in sweep_wall[candidate]]
    wall_qualification = [value for candidate in qualification_seconds for value in qualification_wall[candidate]]
    lines += ["Menu", "~~~~", "",
              f"{len(decks)} of the {len(menu())} candidates on the menu are swept. Their sweep decks took "
              f"{swept_seconds / 3600:.2f} h of core time, and the qualification decks of {len(qualification_seconds)} "
              f"of the {len(by_candidate)} candidates in results/frequencies.csv took {known / 3600:.2f} h"
              + (f" (not known for {', '.join(lacking)})" if lacking else "")
              + f". The {total / 3600:.2f} core-hours in all stand against the target of {TARGET_CORE_HOURS} "
              f"core-hours (2 h on {MENU_CORES} cores) and would take {total / 3600 / MENU_CORES:.2f} h on "
              f"{MENU_CORES} busy cores.", "",
              f"Of these core-hours, {sum(wall_decks) / 3600:.2f} h are the wall times of {len(wall_decks)} sweep "
              f"decks and {sum(wall_qualification) / 3600:.2f} h those of {len(wall_qualification)} qualification "
              "decks that have no CPU time, and the rest is CPU time. A deck that waited for a core while sweep "
              "commands with more workers in all than the machine has cores ran at once has a wall time above its "
              "CPU time, so the core-hours that rest on wall times are an upper bound.", "",
              f"The {len(runs)} sweep commands of results/sweep_runs.csv took {wall_seconds / 3600:.2f} h of wall "
              f"time in all, {full / 3600:.2f} h of it in commands given {MENU_CORES} cores. Commands that ran at the "
              "same time overlap, so the sum is an upper bound on their elapsed time.", ""]
    lines += _table(["date", "candidates", "workers", "cores", "oversubscribed", "decks run", "decks from cache",
                     "wall time"],
                    [[row["date"], row["candidates"], row["workers"], row["cores"],
                      {"0": "no", "1": "yes"}.get(row["oversubscribe"], "not recorded"), row["decks_run"],
                      row["decks_cached"], f"{row['wall_s']} s"] for row in runs])
    return lines + projection_lines(sweep_seconds, qualification_seconds, first)


def projection_lines(sweep_seconds: dict[str, float], qualification_seconds: dict[str, float],
                     first: dict[str, dict]) -> list[str]:
    bases = sorted({f"{candidate.cell}_n{PILOT[0]}_f{PILOT[1]}" for candidate in menu()})
    lines = ["Pilot projection", "~~~~~~~~~~~~~~~~", ""]
    waiting = [base for base in bases if base not in sweep_seconds or base not in qualification_seconds]
    if waiting:
        return lines + ["The projection of the menu needs the new core time of every cell's N = 11, F = 1 "
                        f"candidate, sweep and qualification decks, and lacks that of {', '.join(waiting)}.", ""]
    pilot = {base: sweep_seconds[base] + qualification_seconds[base] for base in bases}
    rows, total = project_menu(pilot, {name: entry["seconds"] for name, entry in first.items()})
    lines += ["The core time of the menu is projected from the new core time of each cell's N = 11, F = 1 "
              "candidate, its sweep and qualification decks, as given above. Every candidate takes that time "
              "scaled by its first-sweep core time over that of its cell's N = 11, F = 1 candidate, from the "
              f"first sweep's sweep decks at commit {FIRST_SWEEP}, whose qualification decks were not timed. The "
              f"projected {total / 3600:.2f} core-hours stand against the target of {TARGET_CORE_HOURS}.", ""]
    return lines + _table(["candidate", "scaled from", "new core time of that candidate", "first-sweep ratio",
                           "projected core time"],
                          [[row["candidate"], row["pilot"], _hours(pilot[row["pilot"]]), f"{row['ratio']:.3f}",
                            _hours(row["seconds"])] for row in rows])


def _cell_group(text: str, cell: str, source) -> str:
    match = re.search(rf'^\s*cell\s*\(\s*"?{re.escape(cell)}"?\s*\)\s*{{', text, re.M)
    if not match:
        raise ValueError(f"{source} holds no cell {cell}")
    depth = 0
    for index in range(match.end() - 1, len(text)):
        depth += {"{": 1, "}": -1}.get(text[index], 0)
        if depth == 0:
            return text[match.start():index + 1]
    raise ValueError(f"{source}: cell {cell} is not closed")


def kit_leakage(path: Path, cell: str) -> dict[str, float]:
    """Leakage of one cell in a shipped Liberty, in W by `when`, read for comparison and never written."""
    scale = read_header(path).power_scale
    group = _cell_group(path.read_text(), cell, path)
    try:
        states = parse_liberty(f"library (kit) {{\n{group}\n}}\n").get_group("cell", cell).get_groups("leakage_power")
    except Exception as error:
        raise ValueError(f"{path}: cell {cell} does not parse: {error}") from None
    leakage = {}
    for state in states:
        when, value = state.get("when"), state.get("value")
        try:
            power = float(str(value)) * scale
        except (TypeError, ValueError):
            power = math.nan
        if when is None or not math.isfinite(power) or power <= 0:
            raise ValueError(f"{path}: {cell} leakage_power when {when} has value {value}")
        when = str(when).strip('"')
        if when in leakage:
            raise ValueError(f"{path}: {cell} has two leakage_power groups when {when}")
        leakage[when] = power
    if not leakage:
        raise ValueError(f"{path}: {cell} has no leakage_power")
    return leakage


def leakage_rows(report: dict, kit_path: Path) -> list[list[str]]:
    rows = []
    for cell, entry in report["cells"].items():
        for corner, data in entry["corners"].items():
            kit = kit_leakage(kit_path, cell) if corner == KIT_LIBERTY_CORNER else {}
            for when, power in data["leakage_w"].items():
                if kit and when not in kit:
                    raise ValueError(f"{kit_path}: {cell} has no leakage_power when {when}")
                rows.append([cell, corner, when, f"{power * 1e12:.4g} pW",
                             f"{kit[when] * 1e12:.4g} pW" if kit else "no kit table",
                             f"{power / kit[when]:.2f}" if kit else "none"])
    return rows


def library_section(root: Path) -> list[str]:
    path = root / "build" / "lib" / "report.json"
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing; build the library first")
    report = json.loads(path.read_text())
    run = report["run"]
    spent = (f"{run['cpu_seconds']:.0f} s of ngspice CPU time" if "cpu_seconds" in run
             else "no CPU time recorded")
    if run.get("decks_without_cpu"):
        spent += f" ({run['decks_without_cpu']} decks run without one)"
    lines = ["Characterisation", "----------------", "",
             f"From build/lib/report.json of one library build at {', '.join(report['corners'])} with "
             f"{run['workers']} workers on {run['cores']} cores, {run['decks_run']} decks run and "
             f"{run['decks_cached']} taken from the cache, {run['seconds']:.0f} s of wall time in all and "
             f"{spent}. The characterisation time of a corner is the wall time of its grid and unseen-point decks, "
             "and its CPU time is that of the same decks as ngspice ran them in this build, so a deck taken from "
             "the cache adds none.", ""]
    rows = []
    for cell, entry in report["cells"].items():
        cpu = entry.get("corner_cpu_seconds", {})
        for corner, seconds in entry["corner_seconds"].items():
            rows.append([cell, corner, f"{seconds:.0f} s",
                         f"{cpu[corner]:.0f} s" if corner in cpu else "not recorded",
                         f"{entry['max_load_f'] * 1e15:.3g} fF", f"{len(entry['slews_s'])} x {len(entry['loads_f'])}"])
    lines += _table(["cell", "corner", "characterisation time", "CPU time", "largest load", "grid"], rows)
    for cell, entry in report["cells"].items():
        for index, step in enumerate(entry["refinement"]):
            missed = "; ".join(f"{arc} at index cells {', '.join(str(tuple(item)) for item in cells)}"
                               for arc, cells in step["misses"].items()) or "none"
            lines.append(f"{cell}, round {index} on a {step['slews']} x {step['loads']} grid: centres that missed: "
                         f"{missed}.")
            lines.append("")
    rows = []
    for cell, entry in report["cells"].items():
        for corner, data in entry["corners"].items():
            for check in data["checks"]:
                rows.append([f"{cell} {check['arc']}", corner, check["table"],
                             f"{check['worst_seconds'] * 1e12:.2f} ps", f"{check['worst_fraction']:.2%}",
                             f"{check['worst_ratio']:.2f}", "pass" if check["passed"] else "miss"])
    lines += ["Worst unseen-point error of every table against direct ngspice runs at the 49 cell centres. The "
              "share of the bound is the error over 5% of the simulated value or 2 ps, whichever is larger.", ""]
    lines += _table(["arc", "corner", "table", "worst error", "relative", "share of bound", "verdict"], rows)
    for item in report["left_out"]:
        lines.append(f"Left out: {item['key']}, {item['reason']}.")
    return lines


def leakage_section(root: Path) -> list[str]:
    path = root / "build" / "lib" / "report.json"
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing; build the library first")
    report = json.loads(path.read_text())
    lines = ["Leakage", "-------", "",
             f"Leakage of every input state from build/lib/report.json, beside the kit's {KIT_LIBERTY_CORNER} table "
             "for the same cell and state. The kit ships no table at the other corners. The ratio is a figure only "
             "and gates nothing.", ""]
    return lines + _table(["cell", "corner", "state", "written", "kit table", "written / kit"],
                          leakage_rows(report, kit_liberty_path()))


def signoff_section(root: Path) -> list[str]:
    path = root / "build" / "signoff" / "tvfit" / "report.json"
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing; run signoff first")
    report = json.loads(path.read_text())
    medians = {name: value for name, value in report["figures"].items() if name.startswith("kit_median")}
    if not medians:
        raise ValueError(f"{path} holds no kit median figure")
    lines = ["Sign-off", "--------", "",
             f"From build/signoff/tvfit/report.json of ``signoff run signoff/tvfit.toml``, verdict {report['verdict']}.",
             ""]
    lines += _table(["figure", "value"], [[name, f"{value:.2f}"] for name, value in sorted(medians.items())])
    return lines


CI_COMMIT = re.compile(r"^ci: commit(.*)$", re.M)


def ci_commit(log: Path, text: str) -> str:
    """Commit of the run that .ci/run prints on its first line."""
    found = CI_COMMIT.findall(text)
    if len(found) != 1:
        raise ValueError(f"{log} holds {len(found)} 'ci: commit' lines, not one")
    if not re.fullmatch(r" [0-9a-f]{40}", found[0]):
        raise ValueError(f"{log}: {'ci: commit' + found[0]!r} does not give a commit of 40 hex digits")
    return found[0][1:]


def ci_section(log: Path) -> list[str]:
    text = log.read_text()
    commit = ci_commit(log, text)
    found = re.findall(r"^ci: make test took (\d+) s on (\d+) cores$", text, re.M)
    verdict = re.findall(r"^SIGNOFF (PASS|OPEN|FAIL|ERROR|PARTIAL)", text, re.M)
    if not found or not verdict:
        raise ValueError(f"{log} holds no complete run of .ci/run")
    seconds, cores = found[-1]
    return ["Continuous integration", "----------------------", "",
            f"One run of .ci/run at commit ``{commit}`` on a clean clone with an empty HOME on {cores} cores: "
            f"``make test`` took {int(seconds) / 60:.1f} min and signoff ended in SIGNOFF {verdict[-1]}.", ""]


RESIMULATED_ROW = re.compile(r"^(\S+ \S+): committed (\S+) Hz, new (\S+) Hz, difference (\S+), (\S+) s, (pass|FAIL)$",
                             re.M)
RESIMULATION_FAILED_ROW = re.compile(r"^\S+ \S+: FAIL, .+$", re.M)
RESIMULATION_SUMMARY = re.compile(r"^resimulation: (\S+) of (\S+) rows within (\S+) relative; (pass|FAIL)$", re.M)


def _single(pattern: re.Pattern, text: str, log: Path, what: str) -> re.Match:
    found = list(pattern.finditer(text))
    if len(found) != 1:
        raise ValueError(f"{log} holds {len(found)} {what} lines, not one")
    return found[0]


def _whole(text: str, where: str, label: str) -> int:
    if not text.isdigit():
        raise ValueError(f"{where}: {label} {text!r} is not a whole number")
    return int(text)


def resimulation_section(log: Path) -> list[str]:
    text = log.read_text()
    commit = ci_commit(log, text)
    summary = _single(RESIMULATION_SUMMARY, text, log, "resimulation summary")
    where = f"{log}: {summary.group(0)!r}"
    within, total = _whole(summary.group(1), where, "rows within"), _whole(summary.group(2), where, "rows")
    limit = _number(summary.group(3), where, "limit", positive=True)

    rows = []
    for match in RESIMULATED_ROW.finditer(text, 0, summary.start()):
        where = f"{log}: {match.group(0)!r}"
        for index, label in ((2, "committed frequency"), (3, "new frequency"), (5, "run time")):
            _number(match.group(index), where, label)
        try:
            difference = float(match.group(4))
        except ValueError:
            difference = math.nan
        if not math.isfinite(difference):
            raise ValueError(f"{where}: difference {match.group(4)!r} is not a number")
        rows.append((abs(difference), match.group(4), match.group(1)))
    failed = len(RESIMULATION_FAILED_ROW.findall(text, 0, summary.start()))
    if len(rows) + failed != total or within > total:
        raise ValueError(f"{log}: the resimulation summary gives {within} of {total} rows, but {len(rows)} rows were "
                         f"compared and {failed} failed before it")
    if not rows:
        raise ValueError(f"{log}: no resimulated row was compared")
    largest = max(rows, key=lambda row: row[0])

    return ["Resimulation sample", "-------------------", "",
            f"From the output of ``python3 -m crossring_tvfit resimulate`` in the CI run of commit ``{commit}``, "
            "which simulates the rows of the resimulation sample again with the cache and the committed records "
            "bypassed.", ""] + _table(
        ["figure", "value"],
        [["rows run", str(total)], ["rows within the limit", str(within)], ["limit", f"{limit:g} relative"],
         ["largest relative difference", f"{largest[1]} ({largest[2]})"], ["outcome", summary.group(4)]])


LOOPBACK_START = re.compile(r"^loopback: scheduler (\S+), (\S+) worker\(s\) of one thread$", re.M)
LOOPBACK_END = re.compile(r"^loopback: cluster stopped, command status (\S+)$", re.M)
COMPARED_DECK = re.compile(r"^\S+_pools_\S+: Dask \S+ s, local \S+ s, (identical|differs)$", re.M)
POOL_SUMMARY = re.compile(r"^(\S+) deck\(s\) of (\S+) at step (\S+) s: Dask (\S+) s wall on (\S+) worker thread\(s\), "
                          r"local (\S+) s wall on (\S+) process\(es\)$", re.M)
POOL_OUTCOME = re.compile(r"^pool comparison: (pass|FAIL)$", re.M)


def pools_section(log: Path) -> list[str]:
    text = log.read_text()
    commit = ci_commit(log, text)
    start = _single(LOOPBACK_START, text, log, "loopback cluster start")
    end = _single(LOOPBACK_END, text, log, "loopback cluster stop")
    summary = _single(POOL_SUMMARY, text, log, "pool comparison summary")
    outcome = _single(POOL_OUTCOME, text, log, "pool comparison outcome")
    if not start.end() < summary.start() < outcome.start() < end.start():
        raise ValueError(f"{log}: compare-pools did not run between the start and the stop of the loopback cluster")

    where = f"{log}: {summary.group(0)!r}"
    decks = _whole(summary.group(1), where, "decks")
    step = _number(summary.group(3), where, "step", positive=True)
    dask_seconds = _number(summary.group(4), where, "Dask wall time")
    threads = _whole(summary.group(5), where, "worker threads")
    local_seconds = _number(summary.group(6), where, "local wall time")
    processes = _whole(summary.group(7), where, "processes")
    workers = _whole(start.group(2), f"{log}: {start.group(0)!r}", "workers")
    status = _whole(end.group(1), f"{log}: {end.group(0)!r}", "command status")
    verdicts = COMPARED_DECK.findall(text, start.end(), summary.start())
    if len(verdicts) != decks:
        raise ValueError(f"{log}: the pool comparison summary gives {decks} deck(s), but {len(verdicts)} were "
                         "compared before it")

    return ["Pool comparison", "---------------", "",
            "From the output of ``compare-pools`` under ``python3 -m crossring_tvfit.loopback`` in the CI run of "
            f"commit ``{commit}``, which runs the same decks afresh on a Dask cluster on 127.0.0.1 and on local "
            "processes and compares their entries but for the run times.", ""] + _table(
        ["figure", "value"],
        [["decks compared", f"{decks} of {summary.group(2)} at step {step:g} s"],
         ["identical entries", f"{verdicts.count('identical')} of {decks}"],
         ["cluster", f"{workers} worker(s) of one thread, {threads} worker thread(s) seen by compare-pools"],
         ["wall time", f"{dask_seconds:.1f} s on the cluster, {local_seconds:.1f} s on {processes} local process(es)"],
         ["outcome", f"{outcome.group(1)}, command status {status}"]])


RECORD_NAMES = ("frequencies.csv", "qualification.csv", "sweep_decks.csv", PARTIAL_NAME, "sweep_runs.csv")


def run_section(root: Path, command: str, with_log: bool) -> list[str]:
    records = [f"results/{name}" for name in RECORD_NAMES]
    text = ("The command below wrote this file. The ring sweep figures are read from the records named, and the "
            "records commit is the last commit that changed any of them. The first sweep's figures are read from "
            f"the records at commit {FIRST_SWEEP}, and the qualification core times from the cache entries under "
            "build/cache. The characterisation, leakage and sign-off figures are read from the build folder as it "
            "was when the command ran.")
    if with_log:
        text += " The sections taken from the CI log name the commit of that run."
    return ["Run", "---", "", text, ""] + _table(
        ["item", "value"],
        [["command", f"``{command}``"], ["records", ", ".join(records)],
         ["records commit", records_commit([root / name for name in records])]])


def render(ci_log: Path | None = None, command: str | None = None) -> str:
    """Measured figures as reStructuredText; command defaults to this process's own command line."""
    root = kit.project_root()
    command = command or own_command()
    lines = ["Measured figures", "================", "", f".. generated by {command}", ""]
    for section in (sweep_section, library_section, leakage_section, signoff_section):
        lines += section(root) + [""]
    if ci_log is not None:
        for section in (ci_section, resimulation_section, pools_section):
            lines += section(ci_log) + [""]
    lines += run_section(root, command, ci_log is not None)
    return "\n".join(lines).rstrip() + "\n"
