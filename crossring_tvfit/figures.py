import csv
import json
from collections import defaultdict
from pathlib import Path

from . import kit
from .pool import cache_path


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
    for row in frequencies:
        decks[row["candidate"]].add(row["key"])
        measured[row["candidate"]] += bool(row["period_s"])

    rows = []
    for candidate in sorted(decks):
        seconds, analysis, points, shares = 0.0, 0.0, 0, []
        for key in decks[candidate]:
            path = cache_path(key)
            if not path.is_file():
                raise FileNotFoundError(f"cache entry {path} of {candidate} is missing; run the sweep first")
            entry = json.loads(path.read_text())
            if "analysis_seconds" not in entry:
                raise ValueError(f"cache entry {path} has no ngspice analysis time")
            seconds += entry["seconds"]
            analysis += entry["analysis_seconds"]
            points += len(entry["files"])
            shares.append(1 - entry["analysis_seconds"] / entry["seconds"])
        total = sum(1 for row in frequencies if row["candidate"] == candidate)
        rows.append([candidate, f"{float(steps[candidate]) * 1e12:g} ps", f"{measured[candidate]} of {total}",
                     str(len(decks[candidate])), f"{analysis / points:.2f} s",
                     f"{min(shares):.1%} to {max(shares):.1%}", f"{seconds / 3600:.2f} h"])
    lines = ["Ring sweeps", "-----------", "",
             "Figures of the sweep decks recorded in results/frequencies.csv, read from their cache entries. "
             "Time per point is ngspice's analysis time divided by the points of the deck; the model load share is "
             "the rest of each deck's run time.", ""]
    lines += _table(["candidate", "qualified step", "points measured", "sweep decks", "time per point",
                     "model load share", "core time"], rows)
    lines += ["Sweep commands as results/sweep_runs.csv records them:", ""]
    lines += _table(["date", "candidates", "workers", "cores", "decks run", "decks from cache", "wall time"],
                    [[row["date"], row["candidates"], row["workers"], row["cores"], row["decks_run"],
                      row["decks_cached"], f"{row['wall_s']} s"] for row in runs])
    return lines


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


def render() -> str:
    root = kit.project_root()
    lines = ["Measured figures", "================", "",
             ".. this file is generated by python3 -m crossring_tvfit figures from the committed results and the "
             "build folder of the run it describes", ""]
    for section in (sweep_section, library_section, signoff_section):
        lines += section(root) + [""]
    return "\n".join(lines).rstrip() + "\n"
