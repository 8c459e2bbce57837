import json
import math
import numbers
import re
from dataclasses import dataclass, field
from pathlib import Path

from .charlib import CharacterisationError, Stimulus, TableCheck, compare, midpoints
from .liberty_writer import read_tables

GATE_PATTERNS = (
    re.compile(r"^[\w*-]+:(arcs|reference)(:|$)"),
    re.compile(r"(unseen|timed_path|kit_median)", re.I),
)


def pending_keys(text: str) -> list[str]:
    keys = []
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped or stripped.startswith("#"):
            continue
        parts = stripped.split(None, 1)
        if len(parts) < 2:
            raise ValueError(f"signoff/pending line {number} has a key but no reason: {stripped}")
        keys.append(parts[0])
    return keys


def check_pending(text: str) -> list[str]:
    """Accuracy gates must never stand on the pending list."""
    try:
        keys = pending_keys(text)
    except ValueError as error:
        return [str(error)]
    return [f"accuracy gate on the pending list: {key}" for key in keys
            if any(pattern.search(key) for pattern in GATE_PATTERNS)]


@dataclass
class UnseenResult:
    problems: list[str] = field(default_factory=list)
    tables: list[tuple[str, str, TableCheck]] = field(default_factory=list)

    def worst(self, corner: str) -> tuple[str, TableCheck] | None:
        found = [(cell, check) for cell, name, check in self.tables if name == corner]
        if not found:
            return None
        return max(found, key=lambda item: _rank(item[1].worst_ratio))


def _rank(ratio: float) -> float:
    return ratio if math.isfinite(ratio) else math.inf


def _is_number(value) -> bool:
    return isinstance(value, numbers.Real) and not isinstance(value, bool) and math.isfinite(value)


def _numbers(entry: dict, key: str) -> list[float] | str:
    values = entry.get(key)
    if not isinstance(values, list) or not values:
        return f"{key} is missing or empty"
    if not all(_is_number(value) for value in values):
        return f"{key} holds a value that is not a finite number"
    return [float(value) for value in values]


def _same_points(stored: list[tuple[float, float]], expected: list[tuple[float, float]]) -> bool:
    return len(stored) == len(expected) and all(
        math.isclose(a, b, rel_tol=1e-9) and math.isclose(c, d, rel_tol=1e-9)
        for (a, c), (b, d) in zip(sorted(stored), sorted(expected)))


def unseen_points(entry: dict, grid: tuple[list[float], list[float]]) -> tuple[list[Stimulus], list[float]] | str:
    """Stored stimuli and ngspice values of one table, or why they cannot be used."""
    slews = _numbers(entry, "unseen_slews_s")
    loads = _numbers(entry, "unseen_loads_f")
    simulated = _numbers(entry, "simulated_s")
    for found in (slews, loads, simulated):
        if isinstance(found, str):
            return found
    if not len(slews) == len(loads) == len(simulated):
        return f"{len(slews)} slews, {len(loads)} loads and {len(simulated)} simulated values"

    # the stored points must be the centres of every index cell of the characterised grid
    expected = [(slew, load) for slew in midpoints(grid[0]) for load in midpoints(grid[1])]
    if not _same_points(list(zip(slews, loads)), expected):
        return (f"the {len(slews)} stored points are not the {len(expected)} cell centres of the "
                f"{len(grid[0])} x {len(grid[1])} grid")
    return [Stimulus(slew, load) for slew, load in zip(slews, loads)], simulated


def _grid(entry) -> tuple[list[float], list[float]] | str:
    axes = []
    for key in ("slews_s", "loads_f"):
        axis = _numbers(entry, key)
        if isinstance(axis, str):
            return axis
        if len(axis) < 2 or any(b <= a for a, b in zip(axis, axis[1:])):
            return f"{key} is not an increasing axis of at least 2 points"
        axes.append(axis)
    return axes[0], axes[1]


def _label(pin: str, when: str | None) -> str:
    return f"{pin} ({when})" if when else pin


def check_corner(library: Path, corner: str, cells: dict) -> UnseenResult:
    """Every table of one written Liberty against the stored ngspice values at its unseen points."""
    result = UnseenResult()
    try:
        tables = read_tables(library)
    except (ValueError, FileNotFoundError) as error:
        result.problems.append(f"{corner}: {error}")
        return result

    for (cell, _, related, when, name), table in sorted(tables.items(), key=str):
        where = f"{cell} {corner} {_label(related, when)} {name}"
        entry = cells.get(cell)
        corners = entry.get("corners") if isinstance(entry, dict) else None
        if not isinstance(corners, dict) or not isinstance(corners.get(corner), dict):
            result.problems.append(f"{where}: written, but the report holds no {cell} at {corner}")
            continue
        checks = corners[corner].get("checks")
        found = [check for check in checks or [] if isinstance(check, dict) and check.get("pin") == related
                 and check.get("when") == when and check.get("table") == name]
        if len(found) != 1:
            result.problems.append(f"{where}: written with {len(found)} stored unseen-point sets instead of 1")
            continue
        grid = _grid(entry)
        points = grid if isinstance(grid, str) else unseen_points(found[0], grid)
        if isinstance(points, str):
            result.problems.append(f"{where}: {points}")
            continue
        try:
            check = compare(table, *points, found[0].get("arc", related), name, related, when)
        except (CharacterisationError, ValueError) as error:
            result.problems.append(f"{where}: {error}")
            continue
        result.tables.append((cell, corner, check))
        if not check.passed:
            result.problems.append(
                f"{where}: written although its unseen-point error is {check.worst_seconds * 1e12:.2f} ps "
                f"({check.worst_fraction:.1%}, {check.worst_ratio:.2f} of the bound) at slew {check.at[0]:.4g} s "
                f"load {check.at[1]:.4g} F")
    return result


def check_unseen(report_path: Path, pending_path: Path) -> UnseenResult:
    """Every written table meets the bound at its unseen points; every part left out is listed as pending."""
    result = UnseenResult()
    if not report_path.is_file():
        result.problems.append(f"{report_path} is missing: the library was not built")
        return result
    try:
        report = json.loads(report_path.read_text())
    except ValueError as error:
        result.problems.append(f"{report_path} does not parse: {error}")
        return result
    if not isinstance(report, dict) or not isinstance(report.get("cells"), dict) \
            or not isinstance(report.get("corners"), list) or not isinstance(report.get("left_out", []), list) \
            or not all(isinstance(corner, str) for corner in report["corners"]):
        result.problems.append(f"{report_path} lacks its corners, cells or left_out section")
        return result
    try:
        listed = set(pending_keys(pending_path.read_text() if pending_path.is_file() else ""))
    except ValueError as error:
        result.problems.append(str(error))
        listed = set()
    cells = report["cells"]
    if not cells:
        result.problems.append("the report holds no characterised cell")

    corners = report["corners"]
    for stale in sorted(report_path.parent.glob("*/*.lib")):
        if stale.parent.name not in corners:
            result.problems.append(f"{stale} belongs to no corner of the report")
    for corner in corners:
        library = report_path.parent / corner / f"tvfit_{corner}.lib"
        if not library.is_file():
            if any(isinstance(entry, dict) and corner in (entry.get("corners") or {}) for entry in cells.values()):
                result.problems.append(f"{corner}: {library} is missing")
            continue
        found = check_corner(library, corner, cells)
        result.problems += found.problems
        result.tables += found.tables

    for item in report.get("left_out", []):
        if not isinstance(item, dict) or not isinstance(item.get("key"), str):
            result.problems.append(f"left_out entry without a key: {item!r}")
        elif not any(_covers(key, item["key"]) for key in listed):
            result.problems.append(f"{item['key']} left out but not on the pending list: {item.get('reason')}")
    return result


def _covers(pattern: str, key: str) -> bool:
    regex = "^" + re.escape(pattern).replace(r"\*", ".*") + "$"
    return re.match(regex, key) is not None or re.match(regex, "tvfit:" + key) is not None
