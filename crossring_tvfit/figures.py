import csv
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
from .pool import cache_path
from .rings import menu, parse_candidate
from .sweep import ring_deck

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
            done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
            times.append(time.monotonic() - started)
            if done.returncode != 0:
                raise RuntimeError(f"load-only deck of {candidate} failed: {done.stdout[-500:]}{done.stderr[-500:]}")
    return statistics.median(times)


def _rows(path: Path) -> list[dict]:
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing")
    with open(path, newline="") as handle:
        return list(csv.DictReader(handle))


def _table(header: list[str], rows: list[list[str]]) -> list[str]:
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines.extend(f"     - {cell}" for cell in row[1:])
    return lines + [""]


def sweep_section(root: Path) -> list[str]:
    qualification = _rows(root / "results" / "qualification.csv")
    frequencies = _rows(root / "results" / "frequencies.csv")
    runs = _rows(root / "results" / "sweep_runs.csv")

    steps = {row["candidate"]: row["qualified_step_s"] for row in qualification}
    decks = defaultdict(set)
    measured = defaultdict(int)
    unswept = set()
    for row in frequencies:
        if row["key"]:
            decks[row["candidate"]].add(row["key"])
        else:
            unswept.add(row["candidate"])
        measured[row["candidate"]] += bool(row["period_s"])

    rows, core_seconds = [], 0.0
    for candidate in sorted(decks):
        load = load_seconds(candidate, float(steps[candidate]))
        seconds, points, shares = 0.0, 0, []
        for key in decks[candidate]:
            path = cache_path(key)
            if not path.is_file():
                raise FileNotFoundError(f"cache entry {path} of {candidate} is missing; run the sweep first")
            entry = json.loads(path.read_text())
            seconds += entry["seconds"]
            points += len(entry["files"])
            shares.append(load / entry["seconds"])
        core_seconds += seconds
        total = sum(1 for row in frequencies if row["candidate"] == candidate)
        rows.append([candidate, f"{float(steps[candidate]) * 1e12:g} ps", f"{measured[candidate]} of {total}",
                     str(len(decks[candidate])), f"{load:.1f} s",
                     f"{(seconds - load * len(decks[candidate])) / points:.2f} s",
                     f"{min(shares):.1%} to {max(shares):.1%}", f"{seconds / 3600:.2f} h"])
    lines = ["Ring sweeps", "-----------", "",
             "Figures of the sweep decks recorded in results/frequencies.csv. Deck run times are read from their "
             "cache entries. The model load is the median wall time of three runs of the same deck with its control "
             "block cut to quit, made when this file was generated, and its share is that time over each deck's run "
             "time. Time per point is the rest of the run time over the points. Decks that ran while other sweep "
             "commands shared the machine (results/sweep_runs.csv) take longer than on an idle one, and the model "
             "load is measured on the machine as it is when this file is generated.", ""]
    lines += _table(["candidate", "qualified step", "points measured", "sweep decks", "model load",
                     "time per point", "model load share", "core time"], rows)
    unswept -= set(decks)
    if unswept:
        lines += [f"Not swept, because no step qualified: {', '.join(sorted(unswept))}.", ""]
    if not runs:
        raise ValueError("results/sweep_runs.csv records no sweep command")
    wall_seconds = sum(_wall_seconds(row, line) for line, row in enumerate(runs, start=2))
    lines += [f"The {len(decks)} swept candidates of the {len(menu())} on the menu took {core_seconds / 3600:.2f} h of "
              "core time in all, counting their sweep decks and not the decks of the step qualification. The "
              f"{len(runs)} sweep commands below took {wall_seconds / 3600:.2f} h of wall time in all. They ran three "
              "or four at a time, so their wall times overlap, and the sum is an upper bound on the elapsed time of "
              "the sweeps.", ""]
    lines += ["Sweep commands as results/sweep_runs.csv records them:", ""]
    lines += _table(["date", "candidates", "workers", "cores", "decks run", "decks from cache", "wall time"],
                    [[row["date"], row["candidates"], row["workers"], row["cores"], row["decks_run"],
                      row["decks_cached"], f"{row['wall_s']} s"] for row in runs])
    return lines


def _wall_seconds(row: dict, line: int) -> float:
    text = row.get("wall_s")
    try:
        seconds = float(text)
    except (TypeError, ValueError):
        seconds = math.nan
    if not math.isfinite(seconds) or seconds < 0:
        raise ValueError(f"results/sweep_runs.csv:{line}: wall time {text!r} is not a number of seconds")
    return seconds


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


def ci_section(log: Path) -> list[str]:
    text = log.read_text()
    found = re.findall(r"^ci: make test took (\d+) s on (\d+) cores$", text, re.M)
    verdict = re.findall(r"^SIGNOFF (PASS|OPEN|FAIL|ERROR|PARTIAL)", text, re.M)
    if not found or not verdict:
        raise ValueError(f"{log} holds no complete run of .ci/run")
    seconds, cores = found[-1]
    return ["Continuous integration", "----------------------", "",
            f"One run of .ci/run on a clean clone with an empty HOME on {cores} cores: ``make test`` took "
            f"{int(seconds) / 60:.1f} min and signoff ended in SIGNOFF {verdict[-1]}.", ""]


def render(ci_log: Path | None = None) -> str:
    root = kit.project_root()
    lines = ["Measured figures", "================", "",
             ".. this file is generated by python3 -m crossring_tvfit figures from the committed results and the "
             "build folder of the run it describes", ""]
    for section in (sweep_section, library_section, leakage_section, signoff_section):
        lines += section(root) + [""]
    if ci_log is not None:
        lines += ci_section(ci_log)
    return "\n".join(lines).rstrip() + "\n"
