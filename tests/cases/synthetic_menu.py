"""Frequency table of the 30 menu candidates from a delay formula, with no simulation behind it.

Each stage delay is Vdd / (mobility(T) (Vdd - Vt(T))^alpha), with constants made up per cell so that the
cells differ in shape. Run as a script with a path to write the table there.
"""
import csv
import sys
from pathlib import Path

from crossring_tvfit.grids import fit_grid, heldout_grid
from crossring_tvfit.rings import menu

FIELDS = ["candidate", "grid", "temp_c", "vdd_v", "frequency_hz", "period_s", "step_s", "key", "acceptance", "reason"]

# threshold at 25 C (V), its slope (V/C), alpha, mobility exponent, relative drive
CELLS = {
    "nand2_1": (0.45, 0.0010, 1.30, 1.5, 1.0),
    "nand2_4": (0.45, 0.0010, 1.32, 1.5, 0.8),
    "nor3_1": (0.50, 0.0012, 1.45, 1.6, 2.0),
    "o21ai_2": (0.47, 0.0011, 1.35, 1.4, 1.3),
    "a21oi_1": (0.48, 0.0009, 1.40, 1.7, 1.5),
    "mux2i_1": (0.52, 0.0013, 1.50, 1.3, 1.8),
}
UNIT_DELAY = 20e-12


def stage_delay(cell: str, temp: float, vdd: float, fanout: int = 1) -> float:
    threshold, slope, alpha, mobility, drive = CELLS[cell]
    alpha += 0.04 * (fanout - 1)
    kelvin = temp + 273.15
    return (UNIT_DELAY * drive * (1 + 0.9 * (fanout - 1)) * vdd
            / ((kelvin / 300) ** -mobility * (vdd - threshold + slope * (temp - 25)) ** alpha))


def frequency(name: str, temp: float, vdd: float) -> float:
    candidate = next(candidate for candidate in menu() if candidate.name == name)
    period = 2 * ((candidate.stages - 1) * stage_delay(candidate.cell, temp, vdd, candidate.fanout)
                  + stage_delay(candidate.enable_cell, temp, vdd))
    return 1 / period


def rows(names=None) -> list[dict]:
    table = []
    for candidate in menu():
        if names is not None and candidate.name not in names:
            continue
        for grid, points in (("fit", fit_grid()), ("heldout", heldout_grid())):
            for point in points:
                value = frequency(candidate.name, point.temp, point.vdd)
                table.append({"candidate": candidate.name, "grid": grid, "temp_c": f"{point.temp:g}",
                              "vdd_v": f"{point.vdd:.4g}", "frequency_hz": f"{value:.10e}",
                              "period_s": f"{1 / value:.10e}", "step_s": "1e-12", "key": "synthetic",
                              "acceptance": "synthetic", "reason": ""})
    return table


def write(path: Path, table: list[dict]) -> Path:
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=FIELDS, lineterminator="\n")
        writer.writeheader()
        writer.writerows(table)
    return path


if __name__ == "__main__":
    write(Path(sys.argv[1]), rows())
