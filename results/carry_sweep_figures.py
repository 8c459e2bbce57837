#!/usr/bin/env python3
"""Writes sweep_decks_carried.csv from the Ring sweeps table and the sweep records of one commit."""
import csv
import re
import subprocess
import sys
from pathlib import Path

COMMIT = "c0c7158"
HEADER = ["candidate", "qualified step", "points measured", "sweep decks", "model load", "time per point",
          "model load share", "core time"]
FIELDS = ["candidate", "keys", "sweep_decks", "model_load_s", "time_per_point_s", "load_share_min_pct",
          "load_share_max_pct", "core_h", "commit", "source"]
SOURCE = ("Ring sweeps section of Measured figures as generated at this commit from the cache entries of its sweep "
          "decks, which were not kept. Written by results/carry_sweep_figures.py.")


def ring_sweeps_table(text: str) -> list[list[str]]:
    match = re.search(r"^Ring sweeps\n-+\n", text, re.M)
    if not match:
        raise ValueError("the figures hold no Ring sweeps section")
    table = text.index(".. list-table::", match.end())
    rows = []
    for line in text[table:].splitlines()[1:]:
        if line.startswith("   * - "):
            rows.append([line[len("   * - "):]])
        elif line.startswith("     - ") and rows:
            rows[-1].append(line[len("     - "):])
        elif rows and not line.strip():
            break
        elif line.strip() and not line.startswith("   :"):
            raise ValueError(f"unexpected line in the Ring sweeps table: {line!r}")
    if not rows or rows[0] != HEADER:
        raise ValueError(f"the Ring sweeps table has the header {rows[0] if rows else None}, not {HEADER}")
    return rows[1:]


def _figure(pattern: str, cell: str, candidate: str) -> tuple[str, ...]:
    match = re.fullmatch(pattern, cell)
    if not match:
        raise ValueError(f"{candidate}: {cell!r} does not read as {pattern}")
    return match.groups()


def carried_rows(figures: str, records: str, commit: str) -> list[dict]:
    keys = {}
    for row in csv.DictReader(records.splitlines()):
        if row["key"]:
            keys.setdefault(row["candidate"], set()).add(row["key"])
    rows = []
    for cells in ring_sweeps_table(figures):
        if len(cells) != len(HEADER):
            raise ValueError(f"{cells[0]}: {len(cells)} cells, not {len(HEADER)}")
        candidate = cells[0]
        number = r"(\d+(?:\.\d+)?)"
        (decks,) = _figure(r"(\d+)", cells[3], candidate)
        (load,) = _figure(number + " s", cells[4], candidate)
        (per_point,) = _figure(number + " s", cells[5], candidate)
        least, most = _figure(number + "% to " + number + "%", cells[6], candidate)
        (core,) = _figure(number + " h", cells[7], candidate)
        if len(keys.get(candidate, ())) != int(decks):
            raise ValueError(f"{candidate}: {decks} sweep decks in the table, {len(keys.get(candidate, ()))} keys "
                             "in the records")
        rows.append({"candidate": candidate, "keys": " ".join(sorted(keys[candidate])), "sweep_decks": decks,
                     "model_load_s": load, "time_per_point_s": per_point, "load_share_min_pct": least,
                     "load_share_max_pct": most, "core_h": core, "commit": commit, "source": SOURCE})
    return rows


def main() -> int:
    root = Path(__file__).resolve().parents[1]

    def shown(path: str) -> str:
        return subprocess.run(["git", "show", f"{COMMIT}:{path}"], cwd=root, check=True, capture_output=True,
                              text=True).stdout

    rows = carried_rows(shown("doc/figures.rst"), shown("results/frequencies.csv"), COMMIT)
    with open(root / "results" / "sweep_decks_carried.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=FIELDS, lineterminator="\n")
        writer.writeheader()
        writer.writerows(rows)
    print(f"{len(rows)} carried-over rows from commit {COMMIT}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
