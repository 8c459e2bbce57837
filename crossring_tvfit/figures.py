import json
import math
import re
import statistics
import subprocess
import tempfile
import time
from collections import defaultdict
from pathlib import Path

from liberty.parser import parse_liberty

from . import kit
from .grids import REFERENCE
from .libheader import KIT_LIBERTY_CORNER, kit_liberty_path, read_header
from .provenance import own_command, records_commit
from .rings import menu, parse_candidate
from .sweep import (HEX_KEY, PARTIAL_NAME, check_candidate, deck_times, read_committed, read_partial,
                    read_qualification, read_records, read_runs, ring_deck, table_rows)

LOAD_RUNS = 3


def load_seconds(candidate: str, step: float) -> float:
    """Wall time of ngspice reading a sweep deck's models and netlists and quitting, median of three runs."""
    deck = ring_deck(parse_candidate(candidate), [REFERENCE], step, 1e-9)
    deck = re.sub(r"\.control.*?\.endc", ".control\nquit\n.endc", deck, flags=re.S)
    times = []
    with tempfile.TemporaryDirectory() as folder:
        (Path(folder) / "deck.sp").write_text(deck)
        for _ in range(LOAD_RUNS):
            started = time.monotonic()
            done = subprocess.run(["ngspice", "-n", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
            times.append(time.monotonic() - started)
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


CARRIED_FIGURES = ("model_load_s", "time_per_point_s", "load_share_min_pct", "load_share_max_pct", "core_h")
CARRIED_FIELDS = ["candidate", "keys", "sweep_decks", *CARRIED_FIGURES, "commit", "source"]


def carried_rows(path: Path) -> dict[str, dict]:
    """Carried-over rows by candidate, checked but kept as text so that they print as they were."""
    carried = {}
    for where, row in read_committed(path, lambda found: table_rows(found, CARRIED_FIELDS)):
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
        if float(row["load_share_min_pct"]) > float(row["load_share_max_pct"]):
            raise ValueError(f"{where}: the least model load share exceeds the greatest")
        if not re.fullmatch(r"[0-9a-f]{7,40}", row["commit"]) or not row["source"].strip():
            raise ValueError(f"{where}: a carried-over row needs its commit and source")
        carried[row["candidate"]] = {**row, "keys": set(keys)}
    return carried


def _differing_keys(candidate: str, recorded: set[str], found: set[str], label: str) -> str:
    return (f"{label} of {candidate} names {len(found - recorded)} deck(s) that results/frequencies.csv does not and "
            f"lacks {len(recorded - found)} that it does")


def sweep_section(root: Path) -> list[str]:
    results = root / "results"
    qualification = read_committed(results / "qualification.csv", read_qualification)
    frequencies = read_committed(results / "frequencies.csv", read_records)
    runs = read_committed(results / "sweep_runs.csv", read_runs)
    times = read_committed(results / "sweep_decks.csv", deck_times)
    carried = carried_rows(results / "sweep_decks_carried.csv")

    qualified = defaultdict(set)
    for row in qualification:
        qualified[row["candidate"]].add(row["qualified_step_s"])
    decks = defaultdict(set)
    measured = defaultdict(int)
    unswept = set()
    listed = {row["candidate"] for row in frequencies}
    for row in frequencies:
        if row["key"]:
            decks[row["candidate"]].add(row["key"])
        else:
            unswept.add(row["candidate"])
        measured[row["candidate"]] += bool(row["period_s"])

    # decks of a candidate cut short mid-sweep keep their times beside their partial rows
    partial = defaultdict(set)
    for row in read_partial(results / PARTIAL_NAME, results / "frequencies.csv"):
        partial[row["candidate"]].add(row["key"])
    for candidate, keys in partial.items():
        found = {row["key"] for row in times.get(candidate, [])}
        if found != keys:
            raise ValueError(f"results/sweep_decks.csv gives {len(found)} deck(s) of the partly swept {candidate}, "
                             f"whose rows in results/{PARTIAL_NAME} come from {len(keys)}")

    stale = sorted((set(times) | set(carried)) - set(decks) - set(partial))
    if stale:
        raise ValueError(f"deck times are given for {', '.join(stale)}, which results/frequencies.csv does not "
                         "record as swept")

    steps = {}
    for candidate in sorted(decks):
        if len(qualified[candidate]) != 1 or "" in qualified[candidate]:
            raise ValueError(f"results/qualification.csv gives no single qualified step of {candidate}, which "
                             "results/frequencies.csv records as swept")
        steps[candidate] = float(min(qualified[candidate]))

    rows, core_seconds, carried_over = [], 0.0, []
    for candidate in sorted(decks):
        total = sum(1 for row in frequencies if row["candidate"] == candidate)
        head = [candidate, f"{steps[candidate] * 1e12:g} ps", f"{measured[candidate]} of {total}",
                str(len(decks[candidate]))]
        if candidate in times:
            own = times[candidate]
            found = {row["key"] for row in own}
            if found != decks[candidate]:
                raise ValueError(_differing_keys(candidate, decks[candidate], found, "results/sweep_decks.csv"))
            load = load_seconds(candidate, steps[candidate])
            seconds = sum(row["seconds"] for row in own)
            points = sum(row["points"] for row in own)
            shares = [load / row["seconds"] for row in own]
            core_seconds += seconds
            rows.append(head + [f"{load:.1f} s", f"{(seconds - load * len(own)) / points:.2f} s",
                                f"{min(shares):.1%} to {max(shares):.1%}", f"{seconds / 3600:.2f} h",
                                "results/sweep_decks.csv"])
        elif candidate in carried:
            row = carried[candidate]
            if row["keys"] != decks[candidate]:
                raise ValueError(_differing_keys(candidate, decks[candidate], row["keys"], "the carried-over row"))
            core_seconds += float(row["core_h"]) * 3600
            carried_over.append(candidate)
            rows.append(head + [f"{row['model_load_s']} s", f"{row['time_per_point_s']} s",
                                f"{row['load_share_min_pct']}% to {row['load_share_max_pct']}%",
                                f"{row['core_h']} h", f"carried over from commit {row['commit']}"])
        else:
            raise ValueError(f"{candidate} has no row in results/sweep_decks.csv and no carried-over row; its "
                             "deck run times are not known")

    lines = ["Ring sweeps", "-----------", "",
             "Figures of the sweep decks recorded in results/frequencies.csv. The run time of every deck, as the "
             "pool measured its ngspice run, is read from results/sweep_decks.csv. The model load is the median "
             "wall time of three runs of the same deck with its control block cut to quit, made when this file was "
             "generated, and its share is that time over each deck's run time. Time per point is the rest of the "
             "run time over the points. Decks that ran while other sweep commands shared the machine "
             "(results/sweep_runs.csv) take longer than on an idle one, and the model load is measured on the "
             "machine as it is when this file is generated.", ""]
    if carried_over:
        lines += ["A row carried over from an earlier commit repeats the sweep decks, model load, time per point, "
                  "model load share and core time of the Ring sweeps table generated at that commit, because the "
                  "cache entries they were made from were not kept (results/sweep_decks_carried.csv). Its model "
                  "load was measured when that table was generated, and none is measured for it now.", ""]
    lines += _table(["candidate", "qualified step", "points measured", "sweep decks", "model load",
                     "time per point", "model load share", "core time", "deck times"], rows)
    if partial:
        parts = []
        for candidate in sorted(partial):
            own = times[candidate]
            parts.append(f"{candidate} ({len(own)} deck(s), {sum(row['points'] for row in own)} points, "
                         f"{sum(row['seconds'] for row in own) / 3600:.2f} h)")
        lines += [f"Partly swept, with the rows of their finished decks in results/{PARTIAL_NAME} and not counted "
                  f"above: {', '.join(parts)}.", ""]
    unswept -= set(decks)
    if unswept:
        lines += [f"Not swept, because no step qualified: {', '.join(sorted(unswept))}.", ""]

    # rows without a qualified step of a candidate that frequencies.csv lacks are those of an unfinished qualification
    unfinished = sorted(candidate for candidate, found in qualified.items()
                        if found == {""} and candidate not in listed and candidate not in partial)
    if unfinished:
        lines += ["Qualification in progress, with the rows of the finished qualification decks in "
                  f"results/qualification.csv and not counted above: {', '.join(unfinished)}.", ""]
    if not runs:
        raise ValueError("results/sweep_runs.csv records no sweep command")
    wall_seconds = sum(float(row["wall_s"]) for row in runs)
    rounding = (" Carried-over rows count with their core time as printed, rounded to 0.01 h." if carried_over
                else "")
    lines += [f"The {len(decks)} swept candidates of the {len(menu())} on the menu took {core_seconds / 3600:.2f} h of "
              "core time in all, counting their sweep decks and not the decks of the step qualification."
              f"{rounding} The {len(runs)} sweep commands below took {wall_seconds / 3600:.2f} h of wall time in "
              "all. Up to six of them ran at a time (results/README.md), so their wall times overlap, and the sum "
              "is an upper bound on the elapsed time of the sweeps.", ""]
    lines += ["Sweep commands as results/sweep_runs.csv records them:", ""]
    lines += _table(["date", "candidates", "workers", "cores", "decks run", "decks from cache", "wall time"],
                    [[row["date"], row["candidates"], row["workers"], row["cores"], row["decks_run"],
                      row["decks_cached"], f"{row['wall_s']} s"] for row in runs])
    return lines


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
    lines = ["Characterisation", "----------------", "",
             f"From build/lib/report.json of one library build at {', '.join(report['corners'])} with "
             f"{run['workers']} workers on {run['cores']} cores, {run['decks_run']} decks run and "
             f"{run['decks_cached']} taken from the cache, {run['seconds']:.0f} s in all.", ""]
    rows = []
    for cell, entry in report["cells"].items():
        for corner, seconds in entry["corner_seconds"].items():
            rows.append([cell, corner, f"{seconds:.0f} s", f"{entry['max_load_f'] * 1e15:.3g} fF",
                         f"{len(entry['slews_s'])} x {len(entry['loads_f'])}"])
    lines += _table(["cell", "corner", "characterisation time", "largest load", "grid"], rows)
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


RECORD_NAMES = ("frequencies.csv", "qualification.csv", "sweep_decks.csv", "sweep_decks_carried.csv", PARTIAL_NAME,
                "sweep_runs.csv")


def run_section(root: Path, command: str, with_log: bool) -> list[str]:
    records = [f"results/{name}" for name in RECORD_NAMES]
    text = ("The command below wrote this file. The ring sweep figures are read from the records named, and the "
            "records commit is the last commit that changed any of them. The characterisation, leakage and "
            "sign-off figures are read from the build folder as it was when the command ran.")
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
