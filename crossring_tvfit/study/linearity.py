from dataclasses import dataclass

import numpy as np

from ..grids import FIT_TEMPS, FIT_VDDS, Point

VOLTAGE_TEMPS = (30.0, 60.0, 90.0)
VOLTAGE_VDDS = tuple(vdd for vdd in FIT_VDDS if 1.70 - 1e-9 <= vdd <= 1.90 + 1e-9)
TEMPERATURE_VDDS = (1.70, 1.80, 1.90)
TEMPERATURE_TEMPS = tuple(temp for temp in FIT_TEMPS if 20 <= temp <= 100)


@dataclass(frozen=True)
class Scores:
    voltage: float
    temperature: float


def line_mse(frequency: np.ndarray, target: np.ndarray) -> float:
    """Mean-square error of target fitted as a least-squares line in frequency, over the point count."""
    frequency = np.asarray(frequency, dtype=float)
    target = np.asarray(target, dtype=float)
    if frequency.shape != target.shape or frequency.size < 3:
        raise ValueError("a linearity line needs matching frequency and target values at three points or more")
    if not np.all(np.isfinite(frequency)):
        raise ValueError("a linearity line was given a frequency that is not a finite number")

    # centred sums, so that the absolute frequency does not enter the rounding
    x = frequency - frequency.mean()
    y = target - target.mean()
    spread = np.dot(x, x)
    if spread == 0:
        raise ValueError("frequency does not change over the points of a linearity line")
    residual = y - x * (np.dot(x, y) / spread)
    return float(np.dot(residual, residual) / residual.size)


def _values(frequencies: dict[Point, float], points: list[Point], name: str) -> np.ndarray:
    missing = [point.label() for point in points if point not in frequencies]
    if missing:
        raise ValueError(f"{name} has no frequency at {', '.join(missing)}")
    return np.array([frequencies[point] for point in points])


def _summed_mse(frequencies: dict[Point, float], lines: list[list[Point]], target, name: str) -> float:
    return sum(line_mse(_values(frequencies, points, name), np.array([target(point) for point in points]))
               for points in lines)


def voltage_score(frequencies: dict[Point, float], name: str = "candidate") -> float:
    """Sum over 30, 60 and 90 C of the mean-square error of V as a line in F (V^2)."""
    lines = [[Point(temp, vdd) for vdd in VOLTAGE_VDDS] for temp in VOLTAGE_TEMPS]
    return _summed_mse(frequencies, lines, lambda point: point.vdd, name)


def temperature_score(frequencies: dict[Point, float], name: str = "candidate") -> float:
    """Sum over 1.70, 1.80 and 1.90 V of the mean-square error of T as a line in F (C^2)."""
    lines = [[Point(temp, vdd) for temp in TEMPERATURE_TEMPS] for vdd in TEMPERATURE_VDDS]
    return _summed_mse(frequencies, lines, lambda point: point.temp, name)


def scores(frequencies: dict[Point, float], name: str = "candidate") -> Scores:
    return Scores(voltage_score(frequencies, name), temperature_score(frequencies, name))
