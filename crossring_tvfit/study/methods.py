from dataclasses import dataclass

import numpy as np

from ..grids import REFERENCE, Point
from .fits import DifferentialFit, FullRangeFit, differential_fit, errors, full_range_fit, reference_frequencies
from .records import GRIDS, FrequencyTable
from .search import SearchResult
from .selection import settle
from .subranges import TEMP_BOUNDS, VDD_BOUNDS, Hierarchical, hierarchical_fit, true_subrange

METHODS = ("full", "differential", "hierarchical")
TITLES = {"full": "full range", "differential": "differential", "hierarchical": "hierarchical"}


def targets(grid: str) -> np.ndarray:
    return np.array([[point.temp, point.vdd] for point in GRIDS[grid]])


def moments(error: np.ndarray) -> tuple[float, float, float]:
    """Mean, population standard deviation about the mean, and root mean square of one set of errors."""
    error = np.asarray(error, dtype=float)
    if error.size == 0 or not np.all(np.isfinite(error)):
        raise ValueError("held-out errors are missing or not finite")
    return float(error.mean()), float(error.std()), float(np.sqrt(np.mean(error ** 2)))


@dataclass
class Spread:
    """Held-out error figures of one target: mean, population standard deviation about the mean, root mean
    square, and the largest absolute error with its point."""

    std: float
    mean: float
    rms: float
    largest: float
    where: Point

    @classmethod
    def of(cls, error: np.ndarray, points: list[Point]) -> "Spread":
        mean, std, rms = moments(error)
        error = np.asarray(error, dtype=float)
        worst = int(np.argmax(np.abs(error)))
        return cls(std=std, mean=mean, rms=rms, largest=float(abs(error[worst])), where=points[worst])


@dataclass
class MethodResult:
    method: str
    model: FullRangeFit | DifferentialFit | Hierarchical
    estimates: np.ndarray
    error: np.ndarray
    heldout: np.ndarray

    def spread(self, target: int) -> Spread:
        return Spread.of(self.error[:, target], GRIDS["heldout"])


@dataclass
class TripleMethods:
    role: str
    triple: tuple[str, ...]
    results: dict[str, MethodResult]
    fit_frequencies: np.ndarray | None = None

    @property
    def hierarchical(self) -> Hierarchical:
        return self.results["hierarchical"].model

    def off_subrange(self) -> list[Point]:
        """Held-out points for which the hierarchical method picks another sub-range than that of the true point."""
        model = self.hierarchical
        heldout = GRIDS["heldout"]
        rows = frequencies_of(self.results["hierarchical"])
        return [point for point, row in zip(heldout, rows) if model.pick(row) != true_subrange(point.temp, point.vdd)]

    def boundary_picks(self) -> tuple[int, list[Point]]:
        """Fit-grid points on a nominal boundary, and those of them that the method picks into the upper
        neighbour or another sub-range than their own."""
        model = self.hierarchical
        on_boundary = [(index, point) for index, point in enumerate(GRIDS["fit"])
                       if point.temp in TEMP_BOUNDS[1:-1] or point.vdd in VDD_BOUNDS[1:-1]]
        rows = self.fit_frequencies
        moved = [point for index, point in on_boundary
                 if model.pick(rows[index]) != true_subrange(point.temp, point.vdd)]
        return len(on_boundary), moved

    def by_subrange(self) -> dict[tuple[int, int], np.ndarray]:
        """Hierarchical held-out errors grouped by the nominal sub-range of each point's true T and V."""
        groups: dict[tuple[int, int], list[np.ndarray]] = {}
        for point, error in zip(GRIDS["heldout"], self.results["hierarchical"].error):
            groups.setdefault(true_subrange(point.temp, point.vdd), []).append(error)
        return {key: np.array(value) for key, value in sorted(groups.items())}


def frequencies_of(result: MethodResult) -> np.ndarray:
    return result.heldout


def frequencies(table: FrequencyTable, triple: tuple[str, ...], grid: str) -> np.ndarray:
    return np.array([table.frequencies[name][grid] for name in triple]).T


def run_methods(table: FrequencyTable, triple: tuple[str, ...], role: str) -> TripleMethods:
    fit, heldout = frequencies(table, triple, "fit"), frequencies(table, triple, "heldout")
    if not (np.all(np.isfinite(fit)) and np.all(np.isfinite(heldout))):
        raise ValueError(f"triple {' '.join(triple)} has a failed point, so no method is fitted")
    fit_targets, heldout_targets = targets("fit"), targets("heldout")

    models = {"full": full_range_fit(fit, fit_targets),
              "differential": differential_fit(fit, fit_targets, reference_frequencies(table, triple),
                                               np.array([REFERENCE.temp, REFERENCE.vdd])),
              "hierarchical": hierarchical_fit(fit, fit_targets)}
    results = {}
    for method in METHODS:
        estimates = np.atleast_2d(models[method].predict(heldout))
        results[method] = MethodResult(method, models[method], estimates, errors(estimates, heldout_targets),
                                       heldout)
    return TripleMethods(role, tuple(triple), results, fit)


def best_triple(search: SearchResult) -> int:
    """Lowest sum of the held-out temperature and voltage deviations, each divided by its largest value over
    the triples, as RO3 is picked from the scores; ties by temperature deviation, then by names."""
    normalised = (search.std / search.std.max(axis=0)).sum(axis=1)
    winner, _ = settle(range(len(search.triples)), [normalised.item, search.std[:, 0].item], search.label)
    return winner


SUBRANGE_LABELS = {
    "temp": [f"{low:g} to {high:g} C" for low, high in zip(TEMP_BOUNDS[:-1], TEMP_BOUNDS[1:])],
    "vdd": [f"{low:.2f} to {high:.2f} V" for low, high in zip(VDD_BOUNDS[:-1], VDD_BOUNDS[1:])],
}
