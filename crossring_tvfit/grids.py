from dataclasses import dataclass

import numpy as np


@dataclass(frozen=True)
class Point:
    temp: float
    vdd: float

    def label(self) -> str:
        return f"{self.temp:g}C_{self.vdd:.3f}V"


def _range(start: float, stop: float, step: float, digits: int) -> list[float]:
    count = int(round((stop - start) / step)) + 1
    return [round(start + index * step, digits) for index in range(count)]


FIT_TEMPS = _range(0, 120, 10, 3)
FIT_VDDS = _range(1.65, 1.95, 0.05, 4)
HELDOUT_TEMPS = _range(5, 115, 10, 3)
HELDOUT_VDDS = _range(1.675, 1.925, 0.05, 4)

REFERENCE = Point(60.0, 1.80)
SLOW = Point(120.0, 1.65)
FAST = Point(0.0, 1.95)
QUALIFICATION = (REFERENCE, SLOW, FAST)


def fit_grid() -> list[Point]:
    return [Point(temp, vdd) for vdd in FIT_VDDS for temp in FIT_TEMPS]


def heldout_grid() -> list[Point]:
    return [Point(temp, vdd) for vdd in HELDOUT_VDDS for temp in HELDOUT_TEMPS]


def period_model(periods: dict[Point, float]):
    """log P = a + b T + c log V through the three qualification points."""
    points = list(periods)
    if len(points) != 3:
        raise ValueError("the period model needs exactly three points")
    for point, period in periods.items():
        if period is None or not np.isfinite(period) or period <= 0:
            raise ValueError(f"period {period!r} at {point.label()} is not a positive number")
    matrix = np.array([[1.0, point.temp, np.log(point.vdd)] for point in points])
    values = np.log([periods[point] for point in points])
    coefficients = np.linalg.solve(matrix, values)

    def model(point: Point) -> float:
        return float(np.exp(coefficients @ [1.0, point.temp, np.log(point.vdd)]))
    return model
