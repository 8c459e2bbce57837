"""Records of three rings whose frequencies are exact linear sums of 1, T, V and one shared curve, so that every
method fits the fit grid exactly, with held-out rows taken at a known offset from their true point.

Within each nominal sub-range the offsets alternate between bias + spread and bias - spread in held-out grid
order, so that the sub-range has mean error bias, deviation spread and RMS sqrt(bias^2 + spread^2). The T figures
depend on the temperature sub-range and the V figures on the supply sub-range, lowest first.
"""
import csv
from pathlib import Path

from crossring_tvfit.grids import fit_grid, heldout_grid
from crossring_tvfit.study.subranges import true_subrange

FIELDS = ["candidate", "grid", "temp_c", "vdd_v", "frequency_hz", "period_s", "step_s", "key", "acceptance", "reason"]

# bias, spread and RMS by sub-range, T in C and V in V
TEMP_FIGURES = ((-0.3, 0.4, 0.5), (-0.6, 0.8, 1.0), (-0.5, 1.2, 1.3))
VDD_FIGURES = ((0.003, 0.004, 0.005), (0.006, 0.008, 0.010), (-0.005, 0.012, 0.013))

# intercept (Hz), per C, per V, and per unit of the shared curve
RINGS = {
    "nand2_1_n11_f1": (1.0e9, -1.0e6, 5.0e8, 2.0e6),
    "nor3_1_n11_f1": (0.8e9, -0.5e6, 6.0e8, -1.0e6),
    "o21ai_2_n11_f1": (0.9e9, -1.5e6, 3.0e8, 0.5e6),
}


def frequency(name: str, temp: float, vdd: float) -> float:
    intercept, per_temp, per_vdd, per_curve = RINGS[name]
    curve = (temp - 60.0) ** 2 / 100.0 + 400.0 * (vdd - 1.8) ** 2
    return intercept + per_temp * temp + per_vdd * vdd + per_curve * curve


def offsets() -> list[tuple[float, float]]:
    seen: dict[tuple[int, int], int] = {}
    result = []
    for point in heldout_grid():
        supply, temp = key = true_subrange(point.temp, point.vdd)
        sign = 1.0 if seen.get(key, 0) % 2 == 0 else -1.0
        seen[key] = seen.get(key, 0) + 1
        (temp_bias, temp_spread, _), (vdd_bias, vdd_spread, _) = TEMP_FIGURES[temp], VDD_FIGURES[supply]
        result.append((temp_bias + sign * temp_spread, vdd_bias + sign * vdd_spread))
    return result


def rows() -> list[dict]:
    table = []
    for name in RINGS:
        shifted = [(point, point.temp + temp, point.vdd + vdd)
                   for point, (temp, vdd) in zip(heldout_grid(), offsets())]
        for grid, points in (("fit", [(point, point.temp, point.vdd) for point in fit_grid()]),
                             ("heldout", shifted)):
            for point, temp, vdd in points:
                value = frequency(name, temp, vdd)
                table.append({"candidate": name, "grid": grid, "temp_c": f"{point.temp:g}",
                              "vdd_v": f"{point.vdd:.4g}", "frequency_hz": repr(value),
                              "period_s": repr(1 / value), "step_s": "1e-12", "key": "biased",
                              "acceptance": "biased", "reason": ""})
    return table


def write(path: Path) -> Path:
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=FIELDS, lineterminator="\n")
        writer.writeheader()
        writer.writerows(rows())
    return path
