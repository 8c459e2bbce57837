from dataclasses import dataclass

import numpy as np

from ..grids import REFERENCE


def solve(design: np.ndarray, targets: np.ndarray) -> np.ndarray:
    """Least squares of every stacked design matrix against the same targets, by SVD.

    Singular values below max(rows, columns) * eps of the largest are dropped, the cut-off that
    numpy.linalg.lstsq uses by default, so a rank-deficient triple gets the minimum-norm solution
    that lstsq would give.
    """
    u, singular, vt = np.linalg.svd(design, full_matrices=False)
    cutoff = np.finfo(float).eps * max(design.shape[-2:]) * singular[..., :1]
    inverse = np.where(singular > cutoff, 1.0 / np.where(singular > cutoff, singular, 1.0), 0.0)
    projected = np.swapaxes(u, -1, -2) @ targets
    return np.swapaxes(vt, -1, -2) @ (inverse[..., :, None] * projected)


@dataclass
class FullRangeFit:
    """T and V as linear functions of F1, F2, F3 with an intercept, fitted on centred and scaled frequencies.

    Each frequency is centred on its fit-grid mean and divided by its fit-grid standard deviation before
    the fit, because raw frequencies near 1e9 Hz beside a column of ones give a badly conditioned design.
    """

    centre: np.ndarray
    scale: np.ndarray
    coefficients: np.ndarray

    def predict(self, frequencies: np.ndarray) -> np.ndarray:
        scaled = (np.asarray(frequencies, dtype=float) - self.centre) / self.scale
        return scaled @ self.coefficients[:-1] + self.coefficients[-1]

    def in_hertz(self) -> np.ndarray:
        """Coefficients of the paper's form, a F1 + b F2 + c F3 + d, one column per target."""
        slopes = self.coefficients[:-1] / self.scale[:, None]
        intercept = self.coefficients[-1] - (self.centre[:, None] * slopes).sum(axis=0)
        return np.vstack([slopes, intercept])


def standardise(frequencies: np.ndarray) -> tuple[np.ndarray, np.ndarray]:
    frequencies = np.asarray(frequencies, dtype=float)
    if not np.all(np.isfinite(frequencies)):
        raise ValueError("a fit was given a frequency that is not a finite number")
    centre = frequencies.mean(axis=-2)
    scale = frequencies.std(axis=-2)
    if np.any(scale == 0):
        raise ValueError("a frequency column of the fit does not change over the fit grid")
    return centre, scale


def with_intercept(scaled: np.ndarray) -> np.ndarray:
    ones = np.ones(scaled.shape[:-1] + (1,))
    return np.concatenate([scaled, ones], axis=-1)


def full_range_fit(frequencies: np.ndarray, targets: np.ndarray) -> FullRangeFit:
    """frequencies: points by rings; targets: points by (T, V)."""
    centre, scale = standardise(frequencies)
    design = with_intercept((np.asarray(frequencies, dtype=float) - centre) / scale)
    return FullRangeFit(centre, scale, solve(design, np.asarray(targets, dtype=float)))


@dataclass
class DifferentialFit:
    """Paper equations (9) and (10): dT and dV linear in dF about the reference point."""

    reference: np.ndarray
    origin: np.ndarray
    linear: FullRangeFit

    def predict(self, frequencies: np.ndarray) -> np.ndarray:
        return self.linear.predict(np.asarray(frequencies, dtype=float) - self.reference) + self.origin

    def in_hertz(self) -> np.ndarray:
        return self.linear.in_hertz()


def differential_fit(frequencies: np.ndarray, targets: np.ndarray, reference: np.ndarray,
                     origin: np.ndarray) -> DifferentialFit:
    reference = np.asarray(reference, dtype=float)
    rings = np.shape(frequencies)[-1]
    if reference.shape != (rings,) or not np.all(np.isfinite(reference)) or np.any(reference <= 0):
        raise ValueError(f"reference frequencies {reference.tolist()} are not positive numbers, one per ring")
    origin = np.asarray(origin, dtype=float)
    shifted = np.asarray(frequencies, dtype=float) - reference
    return DifferentialFit(reference, origin, full_range_fit(shifted, np.asarray(targets, dtype=float) - origin))


def reference_frequencies(table, names) -> np.ndarray:
    """F0 of each ring: its tt frequency at the reference point, 60 C and 1.80 V, from the records."""
    values = []
    for name in names:
        if name not in table.frequencies:
            raise ValueError(f"{name} is not in {table.path}, so it has no reference frequency")
        frequency = table.at(name, "fit").get(REFERENCE)
        if frequency is None or not np.isfinite(frequency):
            raise ValueError(f"{name} has no frequency at the reference point {REFERENCE.label()} in {table.path}")
        values.append(frequency)
    return np.array(values)


def errors(estimates: np.ndarray, truth: np.ndarray) -> np.ndarray:
    """Estimate minus true value, points by (T, V)."""
    estimates, truth = np.asarray(estimates, dtype=float), np.asarray(truth, dtype=float)
    if estimates.shape != truth.shape:
        raise ValueError(f"{estimates.shape[0]} estimates for {truth.shape[0]} points")
    return estimates - truth
