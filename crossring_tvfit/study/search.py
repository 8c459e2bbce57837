import itertools
import time
from dataclasses import dataclass

import numpy as np

from .fits import solve, standardise, with_intercept
from .selection import TIE, settle

TARGETS = ("temperature", "voltage")


@dataclass
class SearchResult:
    """Held-out error of the full-range fit for every triple; error is estimate minus true value."""

    names: list[str]
    triples: np.ndarray
    std: np.ndarray
    mean: np.ndarray
    seconds: float
    cpu_seconds: float

    @property
    def rms(self) -> np.ndarray:
        """Root mean square error of every triple, exact from the mean and the population deviation."""
        return np.sqrt(self.mean ** 2 + self.std ** 2)

    def label(self, index: int) -> tuple[str, ...]:
        return tuple(self.names[position] for position in self.triples[index])

    def index(self, triple: tuple[str, ...]) -> int:
        if len(set(triple)) != 3 or not set(triple) <= set(self.names):
            raise ValueError(f"triple {' '.join(triple)} is not in the search")
        positions = sorted(self.names.index(name) for name in triple)
        matches = np.flatnonzero(np.all(self.triples == positions, axis=1))
        if matches.size != 1:
            raise ValueError(f"triple {' '.join(triple)} is not in the search")
        return int(matches[0])

    def rank(self, index: int, target: int) -> int:
        """One plus the number of triples lower by more than TIE relative, so tied triples share a rank."""
        column = self.std[:, target]
        value = column[index]
        return 1 + int(np.count_nonzero(column < value - TIE * abs(value)))

    def ranks(self, target: int) -> np.ndarray:
        column = self.std[:, target]
        ordered = np.sort(column)
        return 1 + np.searchsorted(ordered, column - TIE * np.abs(column), side="left")

    def best(self, target: int) -> int:
        """Lowest error in the target, ties settled as in the selection with the other target next."""
        column, other = self.std[:, target], self.std[:, 1 - target]
        winner, _ = settle(range(len(self.triples)), [column.item, other.item], self.label)
        return winner

    @property
    def menu_mean(self) -> np.ndarray:
        return self.std.mean(axis=0)


def exhaustive(names: list[str], fit: np.ndarray, fit_targets: np.ndarray, heldout: np.ndarray,
               heldout_targets: np.ndarray) -> SearchResult:
    """fit and heldout hold one row per candidate; targets one row per point with T and V."""
    started, started_cpu = time.perf_counter(), time.process_time()
    if len(names) < 3:
        raise ValueError(f"the search needs three candidates or more, and the menu has {len(names)}")

    # each candidate scaled once by its own fit-grid mean and spread, as a fit of one triple would
    centre, scale = standardise(np.asarray(fit, dtype=float).T)
    scaled_fit = (np.asarray(fit, dtype=float).T - centre) / scale
    scaled_heldout = (np.asarray(heldout, dtype=float).T - centre) / scale
    if not np.all(np.isfinite(scaled_heldout)):
        raise ValueError("a held-out frequency of the search is not a finite number")

    triples = np.array(list(itertools.combinations(range(len(names)), 3)), dtype=int)
    design = with_intercept(np.moveaxis(scaled_fit[:, triples], 0, 1))
    coefficients = solve(design, np.asarray(fit_targets, dtype=float))

    estimate = with_intercept(np.moveaxis(scaled_heldout[:, triples], 0, 1)) @ coefficients
    error = estimate - np.asarray(heldout_targets, dtype=float)
    return SearchResult(list(names), triples, error.std(axis=1), error.mean(axis=1),
                        time.perf_counter() - started, time.process_time() - started_cpu)
