from dataclasses import dataclass

import numpy as np

from .fits import FullRangeFit, full_range_fit

TEMP_BOUNDS = (0.0, 40.0, 80.0, 120.0)
VDD_BOUNDS = (1.65, 1.75, 1.85, 1.95)
MINIMUM_POINTS = 5


def band(value: float, bounds: tuple[float, ...]) -> int:
    """Sub-range of a value: a value on a boundary belongs to the lower sub-range, and one outside the study
    range to the nearest end sub-range."""
    if not np.isfinite(value):
        raise ValueError(f"estimate {value!r} is not a finite number, so it picks no sub-range")
    for index, upper in enumerate(bounds[1:-1]):
        if value <= upper:
            return index
    return len(bounds) - 2


@dataclass
class SubRange:
    temp: tuple[float, float]
    vdd: tuple[float, float]
    widened_temp: tuple[float, float]
    widened_vdd: tuple[float, float]
    points: int
    fit: FullRangeFit

    def label(self) -> str:
        return f"{self.temp[0]:g} to {self.temp[1]:g} C, {self.vdd[0]:.2f} to {self.vdd[1]:.2f} V"


@dataclass
class Hierarchical:
    full: FullRangeFit
    e_t: float
    e_v: float
    supplies: list[SubRange]
    cells: list[list[SubRange]]

    def pick(self, frequencies: np.ndarray) -> tuple[int, int]:
        """Supply sub-range from the full-range V, then temperature sub-range from that supply's T."""
        frequencies = np.asarray(frequencies, dtype=float)
        supply = band(float(self.full.predict(frequencies)[1]), VDD_BOUNDS)
        temp = band(float(self.supplies[supply].fit.predict(frequencies)[0]), TEMP_BOUNDS)
        return supply, temp

    def predict(self, frequencies: np.ndarray) -> np.ndarray:
        frequencies = np.atleast_2d(np.asarray(frequencies, dtype=float))
        result = np.empty((frequencies.shape[0], 2))
        for index, row in enumerate(frequencies):
            supply, temp = self.pick(row)
            result[index] = self.cells[supply][temp].fit.predict(row)
        return result

    def parts(self) -> list[tuple[str, SubRange]]:
        """The supply bands and then the nine cells, each with its kind."""
        return [*(("supply", part) for part in self.supplies),
                *(("sub-range", part) for row in self.cells for part in row)]


def _inside(values: np.ndarray, low: float, high: float) -> np.ndarray:
    return (values >= low) & (values <= high)


def _subrange(frequencies: np.ndarray, targets: np.ndarray, temp: tuple[float, float], vdd: tuple[float, float],
              e_t: float, e_v: float) -> SubRange:
    widened_temp, widened_vdd = (temp[0] - e_t, temp[1] + e_t), (vdd[0] - e_v, vdd[1] + e_v)
    chosen = _inside(targets[:, 0], *widened_temp) & _inside(targets[:, 1], *widened_vdd)
    count = int(np.count_nonzero(chosen))
    label = f"{temp[0]:g} to {temp[1]:g} C, {vdd[0]:.2f} to {vdd[1]:.2f} V"
    if count < MINIMUM_POINTS:
        raise ValueError(f"sub-range {label} holds {count} fit-grid points, fewer than {MINIMUM_POINTS}")
    try:
        fit = full_range_fit(frequencies[chosen], targets[chosen])
    except ValueError as error:
        raise ValueError(f"sub-range {label}: {error}") from None
    return SubRange(temp, vdd, widened_temp, widened_vdd, count, fit)


def hierarchical_fit(frequencies: np.ndarray, targets: np.ndarray) -> Hierarchical:
    """frequencies: fit-grid points by rings; targets: the same points by (T, V)."""
    frequencies, targets = np.asarray(frequencies, dtype=float), np.asarray(targets, dtype=float)
    full = full_range_fit(frequencies, targets)

    # widening by the largest full-range errors on the fit grid
    error = np.abs(full.predict(frequencies) - targets)
    e_t, e_v = float(error[:, 0].max()), float(error[:, 1].max())

    whole = (TEMP_BOUNDS[0], TEMP_BOUNDS[-1])
    supplies, cells = [], []
    for vdd in zip(VDD_BOUNDS[:-1], VDD_BOUNDS[1:]):
        supplies.append(_subrange(frequencies, targets, whole, vdd, e_t, e_v))
        cells.append([_subrange(frequencies, targets, temp, vdd, e_t, e_v)
                      for temp in zip(TEMP_BOUNDS[:-1], TEMP_BOUNDS[1:])])
    return Hierarchical(full, e_t, e_v, supplies, cells)


def true_subrange(temp: float, vdd: float) -> tuple[int, int]:
    return band(vdd, VDD_BOUNDS), band(temp, TEMP_BOUNDS)
