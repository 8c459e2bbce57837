import csv
import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from ..grids import Point, fit_grid, heldout_grid
from ..rings import menu, parse_candidate

COLUMNS = ("candidate", "grid", "temp_c", "vdd_v", "frequency_hz", "reason")
GRIDS = {"fit": fit_grid(), "heldout": heldout_grid()}
POINT_TOLERANCE = 1e-6


class TableError(ValueError):
    pass


@dataclass(frozen=True)
class FailedPoint:
    grid: str
    point: Point
    reason: str

    def label(self) -> str:
        return f"{self.grid} {self.point.label()}: {self.reason}"


@dataclass
class FrequencyTable:
    """Frequencies of every candidate in menu order, each grid in its own point order."""

    path: Path
    candidates: list[str]
    frequencies: dict[str, dict[str, np.ndarray]]
    failed: dict[str, list[FailedPoint]] = field(default_factory=dict)

    @property
    def available(self) -> list[str]:
        return [name for name in self.candidates if not self.failed.get(name)]

    @property
    def left_out(self) -> list[str]:
        return [name for name in self.candidates if self.failed.get(name)]

    @property
    def absent(self) -> list[str]:
        return [candidate.name for candidate in menu() if candidate.name not in self.candidates]

    def at(self, name: str, grid: str = "fit") -> dict[Point, float]:
        return dict(zip(GRIDS[grid], self.frequencies[name][grid]))


def _number(text: str, what: str, where: str) -> float:
    try:
        value = float(text)
    except ValueError:
        raise TableError(f"{where}: {what} {text!r} is not a number") from None
    if not math.isfinite(value):
        raise TableError(f"{where}: {what} {text!r} is not finite")
    return value


def _grid_point(grid: str, temp: float, vdd: float, where: str) -> Point:
    for point in GRIDS[grid]:
        if abs(point.temp - temp) <= POINT_TOLERANCE and abs(point.vdd - vdd) <= POINT_TOLERANCE:
            return point
    raise TableError(f"{where}: {temp:g} C, {vdd:g} V is not a point of the {grid} grid")


def read_table(path: Path) -> FrequencyTable:
    path = Path(path)
    if not path.is_file():
        raise TableError(f"frequency table {path} is missing")
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        missing = [name for name in COLUMNS if name not in (reader.fieldnames or [])]
        if missing:
            raise TableError(f"{path}: columns {', '.join(missing)} are missing")
        rows = list(reader)

    # one value or one failure per candidate, grid and point
    known = {candidate.name for candidate in menu()}
    values: dict[tuple[str, str, Point], float | None] = {}
    reasons: dict[tuple[str, str, Point], str] = {}
    for line, row in enumerate(rows, start=2):
        where = f"{path}:{line}"
        if None in row or any(row[name] is None for name in COLUMNS):
            raise TableError(f"{where}: the row does not have one field for each column")
        name = row["candidate"].strip()
        try:
            parse_candidate(name)
        except ValueError as error:
            raise TableError(f"{where}: {error}") from None
        if name not in known:
            raise TableError(f"{where}: {name} is not a candidate of the menu")
        grid = row["grid"].strip()
        if grid not in GRIDS:
            raise TableError(f"{where}: grid {grid!r} is neither fit nor heldout")
        where = f"{where} ({name})"
        point = _grid_point(grid, _number(row["temp_c"], "temperature", where),
                            _number(row["vdd_v"], "supply", where), where)
        key = (name, grid, point)
        if key in values:
            raise TableError(f"{where}: {name} {grid} {point.label()} appears twice")

        text, reason = row["frequency_hz"].strip(), row["reason"].strip()
        if text:
            if reason:
                raise TableError(f"{where}: {point.label()} has both a frequency and the failure {reason!r}")
            frequency = _number(text, "frequency", where)
            if frequency <= 0:
                raise TableError(f"{where}: frequency {text} at {point.label()} is not positive")
            values[key] = frequency
        else:
            if not reason:
                raise TableError(f"{where}: {point.label()} has neither a frequency nor a failure reason")
            values[key] = None
            reasons[key] = reason

    # every point of both grids for every candidate named
    named = {name for name, _, _ in values}
    candidates = [candidate.name for candidate in menu() if candidate.name in named]
    frequencies: dict[str, dict[str, np.ndarray]] = {}
    failed: dict[str, list[FailedPoint]] = {}
    for name in candidates:
        frequencies[name] = {}
        for grid, points in GRIDS.items():
            for point in points:
                if (name, grid, point) not in values:
                    raise TableError(f"{path}: {name} has no row for {grid} point {point.label()}")
            column = [values[(name, grid, point)] for point in points]
            frequencies[name][grid] = np.array([np.nan if value is None else value for value in column])
            failed.setdefault(name, []).extend(FailedPoint(grid, point, reasons[(name, grid, point)])
                                               for point, value in zip(points, column) if value is None)
    if not candidates:
        raise TableError(f"{path}: the table holds no candidate")
    return FrequencyTable(path, candidates, frequencies, {name: points for name, points in failed.items() if points})
