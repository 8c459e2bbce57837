import bisect
import math

from .liberty_writer import Table


def _interval(axis: list[float], value: float) -> tuple[int, float]:
    # clamp to the end intervals so that a point off the grid is
    # extrapolated along the line through the last two points
    lower = bisect.bisect_right(axis, value) - 1
    lower = min(max(lower, 0), len(axis) - 2)
    fraction = (value - axis[lower]) / (axis[lower + 1] - axis[lower])
    return lower, fraction


def bilinear(table: Table, slew: float, load: float) -> float:
    rows, columns = len(table.index_1), len(table.index_2)
    if rows < 2 or columns < 2:
        raise ValueError(f"bilinear needs a table of at least 2x2, got {rows}x{columns}")
    if len(table.values) != rows or any(len(row) != columns for row in table.values):
        raise ValueError(f"table values do not match its {rows}x{columns} indices")
    for name, axis in (("index_1", table.index_1), ("index_2", table.index_2)):
        if any(b <= a for a, b in zip(axis, axis[1:])):
            raise ValueError(f"table {name} is not strictly increasing: {axis}")
    if not math.isfinite(slew):
        raise ValueError(f"slew is not finite: {slew}")
    if not math.isfinite(load):
        raise ValueError(f"load is not finite: {load}")

    i, x = _interval(table.index_1, slew)
    j, y = _interval(table.index_2, load)
    values = table.values
    return (
        (1 - x) * (1 - y) * values[i][j]
        + (1 - x) * y * values[i][j + 1]
        + x * (1 - y) * values[i + 1][j]
        + x * y * values[i + 1][j + 1]
    )
