import math
from pathlib import Path

import numpy as np
import pytest

from crossring_tvfit.grids import fit_grid, heldout_grid
from crossring_tvfit.study.methods import MethodResult, TripleMethods, frequencies, targets
from crossring_tvfit.study.records import read_table
from crossring_tvfit.study.report import analyse
from crossring_tvfit.study.subranges import TEMP_BOUNDS, VDD_BOUNDS, band, hierarchical_fit

ROOT = Path(__file__).resolve().parents[1]
NOMINAL = {"temp": (0.0, 40.0, 80.0, 120.0), "vdd": (1.65, 1.75, 1.85, 1.95)}
BOUNDS = {"temp": TEMP_BOUNDS, "vdd": VDD_BOUNDS}
GRID_STEP = {"temp": 10.0, "vdd": 0.05}
NUDGE = 1e-9
FIT_TEMPS = [10.0 * index for index in range(13)]
FIT_VDDS = [round(1.65 + 0.05 * index, 4) for index in range(7)]


def nominal_band(value: float, quantity: str) -> int:
    """Lower sub-range on a boundary, end sub-range outside the study range."""
    return int(sum(value > boundary for boundary in NOMINAL[quantity][1:-1]))


def span(bounds) -> str:
    return f"{float(bounds[0]):.6g} to {float(bounds[1]):.6g}"


def pairs(bounds):
    return list(zip(bounds[:-1], bounds[1:]))


def full_range_errors(rings: np.ndarray, grid: np.ndarray) -> np.ndarray:
    """Estimate minus truth of T and V fitted as lines in the three frequencies, by numpy's least squares."""
    scaled = (rings - rings.mean(axis=0)) / rings.std(axis=0)
    design = np.column_stack([scaled, np.ones(len(rings))])
    coefficients, *_ = np.linalg.lstsq(design, grid, rcond=None)
    return design @ coefficients - grid


# synthetic rings, in Hz, of the size of the selected triple

def linear_rings(temp, vdd):
    temp, vdd = np.asarray(temp, dtype=float), np.asarray(vdd, dtype=float)
    return np.stack([1.7e8 * (1 + 0.9 * (vdd - 1.8) - 1.2e-3 * (temp - 60)),
                     3.4e8 * (1 + 0.6 * (vdd - 1.8) - 0.6e-3 * (temp - 60)),
                     2.1e8 * (1 + 1.1 * (vdd - 1.8) - 0.9e-3 * (temp - 60))], axis=1)


def bent_rings(temp, vdd):
    temp, vdd = np.asarray(temp, dtype=float), np.asarray(vdd, dtype=float)
    return linear_rings(temp, vdd) + np.stack([
        1.7e8 * (0.005 * np.exp((temp - 120) / 30) + 0.3 * (vdd - 1.8) ** 2),
        3.4e8 * 1e-6 * (temp - 60) ** 2,
        2.1e8 * 2.0 * (vdd - 1.8) ** 3], axis=1)


@pytest.fixture(scope="module")
def committed():
    table = read_table(ROOT / "results" / "frequencies.csv")
    triple = analyse(table).selection.triple
    rings, grid = frequencies(table, triple, "fit"), targets("fit")
    return rings, grid, hierarchical_fit(rings, grid)


# band

@pytest.mark.parametrize("quantity", ["temp", "vdd"])
def test_band_on_and_beside_every_boundary(quantity):
    problems = []
    for index, boundary in enumerate(NOMINAL[quantity][1:-1]):
        for value, want in ((boundary, index), (boundary - NUDGE, index), (boundary + NUDGE, index + 1)):
            got = band(value, BOUNDS[quantity])
            if got != want:
                problems.append(f"band({value!r}) is sub-range {got}, the nominal sub-range is {want}")
    assert not problems, "\n".join(problems)


@pytest.mark.parametrize("quantity", ["temp", "vdd"])
def test_band_at_and_outside_the_study_range(quantity):
    low, high = NOMINAL[quantity][0], NOMINAL[quantity][-1]
    last = len(NOMINAL[quantity]) - 2
    cases = [(low, 0), (low + NUDGE, 0), (low - NUDGE, 0), (low - 100 * GRID_STEP[quantity], 0),
             (high, last), (high - NUDGE, last), (high + NUDGE, last), (high + 100 * GRID_STEP[quantity], last)]
    problems = [f"band({value!r}) is sub-range {band(value, BOUNDS[quantity])}, the nominal sub-range is {want}"
                for value, want in cases if band(value, BOUNDS[quantity]) != want]
    assert not problems, "\n".join(problems)


@pytest.mark.parametrize("value", [math.nan, math.inf, -math.inf])
def test_band_refuses_an_estimate_that_is_not_a_number(value):
    for bounds in BOUNDS.values():
        with pytest.raises(ValueError, match="not a finite number"):
            band(value, bounds)


# sub-range table of the committed selected triple

def test_nine_subranges_have_the_nominal_bounds(committed):
    _, _, model = committed
    assert len(model.supplies) == 3 and [len(row) for row in model.cells] == [3, 3, 3]
    problems = []
    for row, vdd in enumerate(pairs(NOMINAL["vdd"])):
        supply = model.supplies[row]
        if (supply.temp, supply.vdd) != ((NOMINAL["temp"][0], NOMINAL["temp"][-1]), vdd):
            problems.append(f"supply sub-range {row} is {supply.label()}, the nominal sub-range is "
                            f"{span(NOMINAL['temp'][::3])} C by {span(vdd)} V")
        for column, temp in enumerate(pairs(NOMINAL["temp"])):
            cell = model.cells[row][column]
            if (cell.temp, cell.vdd) != (temp, vdd):
                problems.append(f"sub-range {row},{column} is {cell.label()}, the nominal sub-range is "
                                f"{span(temp)} C by {span(vdd)} V")
    assert not problems, "\n".join(problems)


def test_widened_bounds_are_nominal_plus_and_minus_the_largest_errors(committed):
    rings, grid, model = committed
    error = np.abs(full_range_errors(rings, grid))
    e_t, e_v = error[:, 0].max(), error[:, 1].max()
    assert model.e_t == pytest.approx(e_t, rel=1e-9) and model.e_v == pytest.approx(e_v, rel=1e-9)

    problems = []
    for row, vdd in enumerate(pairs(NOMINAL["vdd"])):
        for column, temp in enumerate(pairs(NOMINAL["temp"])):
            cell = model.cells[row][column]
            want = ((temp[0] - e_t, temp[1] + e_t), (vdd[0] - e_v, vdd[1] + e_v))
            if not np.allclose([cell.widened_temp, cell.widened_vdd], want, rtol=0, atol=1e-9):
                problems.append(f"sub-range {row},{column} is widened to {span(cell.widened_temp)} C by "
                                f"{span(cell.widened_vdd)} V, the nominal sub-range widened by E_T and E_V is "
                                f"{span(want[0])} C by {span(want[1])} V")
    assert not problems, "\n".join(problems)


def test_points_of_one_subrange_are_the_fit_grid_inside_its_widened_bounds(committed):
    rings, grid, model = committed
    error = np.abs(full_range_errors(rings, grid))
    e_t, e_v = error[:, 0].max(), error[:, 1].max()

    # 40 to 80 C by 1.75 to 1.85 V
    temps = [temp for temp in FIT_TEMPS if 40.0 - e_t <= temp <= 80.0 + e_t]
    vdds = [vdd for vdd in FIT_VDDS if 1.75 - e_v <= vdd <= 1.85 + e_v]
    cell = model.cells[1][1]
    assert cell.points == len(temps) * len(vdds), (
        f"sub-range {cell.label()} uses {cell.points} fit-grid points, the nominal sub-range widened by "
        f"E_T and E_V holds {len(temps)} temperatures by {len(vdds)} supplies")

    # its equations are those of a fit on exactly those points
    chosen = np.isin(grid[:, 0], temps) & np.isin(np.round(grid[:, 1], 4), vdds)
    own = full_range_errors(rings[chosen], grid[chosen]) + grid[chosen]
    assert np.allclose(cell.fit.predict(rings[chosen]), own, rtol=0, atol=1e-6)


def test_largest_full_range_error_is_picked_whichever_sign_it_has():
    points = fit_grid()
    temp, vdd = np.array([p.temp for p in points]), np.array([p.vdd for p in points])
    grid = np.column_stack([temp, vdd])

    # mirroring the rings in T and V turns the sign of every full-range error
    signs = []
    for rings in (bent_rings(temp, vdd), bent_rings(120.0 - temp, 3.6 - vdd)):
        error = full_range_errors(rings, grid)
        worst = np.abs(error).argmax(axis=0)
        assert np.all(np.abs(error.max(axis=0) + error.min(axis=0)) > 0.2 * np.abs(error).max(axis=0))
        signs.append(np.sign(error[worst, [0, 1]]).tolist())
        model = hierarchical_fit(rings, grid)
        assert model.e_t == pytest.approx(np.abs(error[:, 0]).max(), rel=1e-9)
        assert model.e_v == pytest.approx(np.abs(error[:, 1]).max(), rel=1e-9)
    assert signs == [[-1.0, -1.0], [1.0, 1.0]]


# picks

def test_points_beside_every_boundary_pick_their_nominal_subrange(committed):
    rings, grid, model = committed
    inner = {quantity: NOMINAL[quantity][1:-1] for quantity in NOMINAL}
    beside = {quantity: {round(boundary + sign * GRID_STEP[quantity], 4) for boundary in inner[quantity]
                         for sign in (-1, 1)} for quantity in NOMINAL}

    checked, problems = 0, []
    for row, (temp, vdd) in zip(rings, grid):
        temp, vdd = round(temp, 4), round(vdd, 4)
        if temp in inner["temp"] or vdd in inner["vdd"]:
            continue
        if temp not in beside["temp"] and vdd not in beside["vdd"]:
            continue
        checked += 1
        got, want = model.pick(row), (nominal_band(vdd, "vdd"), nominal_band(temp, "temp"))
        if got != want:
            problems.append(f"{temp:g} C {vdd:.2f} V picks sub-range {got}, the nominal sub-range is {want}")
    assert checked == 41
    assert not problems, "\n".join(problems)


def test_linear_rings_give_temperature_and_supply_back():
    fit_points, heldout_points = fit_grid(), heldout_grid()
    grid = np.array([[p.temp, p.vdd] for p in fit_points])
    model = hierarchical_fit(linear_rings(grid[:, 0], grid[:, 1]), grid)
    for truth in (grid, np.array([[p.temp, p.vdd] for p in heldout_points])):
        estimate = model.predict(linear_rings(truth[:, 0], truth[:, 1]))
        assert np.all(np.abs(estimate - truth) <= 1e-9), np.abs(estimate - truth).max(axis=0)


def test_a_ring_frequency_that_is_not_a_number_fails(committed):
    rings, _, model = committed
    row = rings[0].copy()
    row[1] = math.nan
    with pytest.raises(ValueError, match="not a finite number"):
        model.predict(row)


class ShiftedPick:
    """Stands in for the hierarchical model: picks by the nominal bounds from T and V carried in the row."""

    def pick(self, row):
        return nominal_band(row[1], "vdd"), nominal_band(row[0], "temp")


@pytest.mark.parametrize("shift, moved", [((+NUDGE, 0.0), 2 * 7), ((-NUDGE, 0.0), 0), ((0.0, +NUDGE), 2 * 13),
                                          ((+NUDGE, +NUDGE), 2 * 7 + 2 * 13 - 2 * 2)])
def test_boundary_picks_count_the_fit_grid_points_moved_off_their_own_subrange(shift, moved):
    grid = np.array([[p.temp, p.vdd] for p in fit_grid()])
    result = MethodResult("hierarchical", ShiftedPick(), grid, np.zeros_like(grid), np.zeros((len(grid), 3)))
    methods = TripleMethods("selected", ("a", "b", "c"), {"hierarchical": result}, grid + np.array(shift))

    count, points = methods.boundary_picks()

    # 2 inner temperature boundaries at 7 supplies, 2 inner supply boundaries at 13 temperatures, 4 on both
    assert count == 2 * 7 + 2 * 13 - 2 * 2
    assert len(points) == moved
