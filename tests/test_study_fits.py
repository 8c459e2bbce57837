import csv
import math
from pathlib import Path

import numpy as np
import pytest

from crossring_tvfit.grids import REFERENCE, Point, fit_grid, heldout_grid
from crossring_tvfit.study.fits import differential_fit, errors, full_range_fit, reference_frequencies
from crossring_tvfit.study.methods import METHODS, MethodResult, Spread, best_triple, run_methods
from crossring_tvfit.study.records import FrequencyTable, TableError, read_table
from crossring_tvfit.study.report import analyse
from crossring_tvfit.study.search import SearchResult
from crossring_tvfit.study.subranges import true_subrange

COMMITTED = Path(__file__).resolve().parents[1] / "results" / "frequencies.csv"
FIT = np.array([[point.temp, point.vdd] for point in fit_grid()])
HELDOUT = np.array([[point.temp, point.vdd] for point in heldout_grid()])
RINGS = ("nand2_1_n11_f1", "nor3_1_n21_f1", "o21ai_2_n11_f2")

# each ring is offset + slope_T (T - 60) + slope_V (V - 1.8), with slope rows far from parallel
OFFSETS = np.array([4.1e8, 3.7e8, 4.4e8])
SLOPES = np.array([[-6.0e5, 5.2e8], [-1.1e6, 3.9e8], [2.5e5, 6.4e8]])


def linear(points: np.ndarray) -> np.ndarray:
    return OFFSETS + (points - [60.0, 1.8]) @ SLOPES.T


def linear_table() -> FrequencyTable:
    fit, heldout = linear(FIT), linear(HELDOUT)
    frequencies = {name: {"fit": fit[:, index].copy(), "heldout": heldout[:, index].copy()}
                   for index, name in enumerate(RINGS)}
    return FrequencyTable(Path("linear.csv"), list(RINGS), frequencies)


@pytest.fixture(scope="module")
def committed():
    table = read_table(COMMITTED)
    study = analyse(table)
    assert study.selection is not None and study.selection.complete
    return table, study.selection.triple


# exactly linear frequencies

def test_linear_frequencies_give_back_t_and_v_by_every_method():
    found = run_methods(linear_table(), RINGS, "selected")

    assert set(found.results) == set(METHODS)
    for method in METHODS:
        estimates = found.results[method].estimates
        assert estimates.shape == HELDOUT.shape
        assert np.max(np.abs(estimates[:, 0] - HELDOUT[:, 0])) < 1e-9, method
        assert np.max(np.abs(estimates[:, 1] - HELDOUT[:, 1])) < 1e-9, method
        assert np.max(np.abs(found.results[method].error)) < 1e-9, method


def test_linear_frequencies_pick_the_true_subrange():
    found = run_methods(linear_table(), RINGS, "selected")
    hierarchical = found.hierarchical

    for point, frequencies in zip(heldout_grid(), linear(HELDOUT)):
        assert hierarchical.pick(frequencies) == true_subrange(point.temp, point.vdd), point.label()


def test_linear_fit_objects_directly():
    fit, heldout = linear(FIT), linear(HELDOUT)
    reference, origin = linear(np.array([[60.0, 1.8]]))[0], np.array([60.0, 1.8])
    full = full_range_fit(fit, FIT)
    differential = differential_fit(fit, FIT, reference, origin)

    for model in (full, differential):
        assert np.max(np.abs(model.predict(heldout) - HELDOUT), axis=0) == pytest.approx([0, 0], abs=1e-9)

    # paper forms in hertz, the differential one in F - F0 about 60 C and 1.80 V
    paper = full.in_hertz()
    assert paper.shape == (4, 2)
    assert np.max(np.abs(heldout @ paper[:3] + paper[3] - HELDOUT), axis=0) == pytest.approx([0, 0], abs=1e-9)
    paper = differential.in_hertz()
    shifted = (heldout - reference) @ paper[:3] + paper[3] + origin
    assert np.max(np.abs(shifted - HELDOUT), axis=0) == pytest.approx([0, 0], abs=1e-9)


# committed table

def test_differential_and_full_range_agree_on_the_committed_table(committed):
    table, triple = committed
    found = run_methods(table, triple, "selected")
    full, differential = found.results["full"].error, found.results["differential"].error

    assert full.shape == differential.shape == HELDOUT.shape
    assert np.max(np.abs(full[:, 0] - differential[:, 0])) < 1e-9
    assert np.max(np.abs(full[:, 1] - differential[:, 1])) < 1e-9
    for target in (0, 1):
        assert found.results["differential"].spread(target).std == pytest.approx(
            found.results["full"].spread(target).std, rel=0, abs=1e-9)


@pytest.mark.parametrize("column", [np.nan, np.inf, 4.0e8], ids=["nan", "infinite", "constant"])
def test_full_range_fit_refuses_a_bad_frequency_column(column):
    fit = linear(FIT)
    fit[:, 1] = 4.0e8
    fit[3, 1] = column

    with pytest.raises(ValueError, match="not a finite number|does not change"):
        full_range_fit(fit, FIT)


def test_failed_point_stops_every_method():
    table = linear_table()
    table.frequencies[RINGS[1]]["heldout"][7] = np.nan

    with pytest.raises(ValueError, match="failed point"):
        run_methods(table, RINGS, "selected")


# held-out spread against hand arithmetic

def test_spread_of_a_small_error_vector():
    points = [Point(5, 1.675), Point(15, 1.675), Point(25, 1.725), Point(35, 1.725), Point(45, 1.775)]
    spread = Spread.of(np.array([2.0, -1.0, 4.0, -3.0, 3.0]), points)

    # population deviation (ddof 0): mean 5 / 5 = 1, squared deviations 1 + 4 + 9 + 16 + 4 = 34 over 5 points
    assert spread.mean == pytest.approx(1.0, rel=1e-12)
    assert spread.std == pytest.approx(math.sqrt(34 / 5), rel=1e-12)
    assert spread.std != pytest.approx(math.sqrt(34 / 4), rel=1e-3)
    assert spread.largest == pytest.approx(4.0, rel=1e-12)
    assert spread.where == Point(25, 1.725)


def test_method_spread_keeps_temperature_and_voltage_apart():
    points = heldout_grid()
    error = np.zeros((len(points), 2))
    error[[0, 10, 20, 30, 40], 0] = [2.0, -1.0, 4.0, -3.0, 3.0]
    error[[5, 71], 1] = [-0.002, 0.004]
    result = MethodResult("full", None, error, error, np.zeros((len(points), 3)))

    # population deviation (ddof 0) over the 72 held-out points
    assert len(points) == 72
    temperature, voltage = result.spread(0), result.spread(1)
    assert temperature.std == pytest.approx(math.sqrt(39 / 72 - (5 / 72) ** 2), rel=1e-12)
    assert temperature.mean == pytest.approx(5 / 72, rel=1e-12)
    assert temperature.largest == pytest.approx(4.0, rel=1e-12)
    assert temperature.where == Point(85, 1.725)
    assert voltage.std == pytest.approx(math.sqrt(20e-6 / 72 - (0.002 / 72) ** 2), rel=1e-12)
    assert voltage.mean == pytest.approx(0.002 / 72, rel=1e-12)
    assert voltage.largest == pytest.approx(0.004, rel=1e-12)
    assert voltage.where == Point(115, 1.925)


@pytest.mark.parametrize("error, largest, where", [
    ([5.0, 2.0, 1.0], 5.0, 0),
    ([1.0, 2.0, 5.0], 5.0, 2),
    ([3.0, -7.0, 5.0], 7.0, 1),
    ([-2.0, 1.5, -0.5], 2.0, 0),
], ids=["largest first", "largest last", "negative largest", "negative first"])
def test_largest_error_and_its_point(error, largest, where):
    points = [Point(5, 1.675), Point(55, 1.775), Point(115, 1.925)]
    spread = Spread.of(np.array(error), points)

    assert spread.largest == largest
    assert spread.where == points[where]


@pytest.mark.parametrize("error", [[], [1.0, np.nan], [np.inf, 0.5]], ids=["empty", "nan", "infinite"])
def test_spread_refuses_missing_or_non_finite_errors(error):
    with pytest.raises(ValueError, match="missing or not finite"):
        Spread.of(np.array(error), [Point(5, 1.675), Point(15, 1.675)])


def test_errors_refuse_a_count_mismatch():
    with pytest.raises(ValueError, match="estimates for"):
        errors(np.zeros((3, 2)), np.zeros((4, 2)))
    assert errors(np.array([[61.0, 1.79]]), np.array([[60.0, 1.8]])) == pytest.approx(np.array([[1.0, -0.01]]))


# best triple of the search

NAMES = ["a21oi_1_n11_f1", "mux2i_1_n11_f1", "nand2_1_n11_f1", "nor3_1_n11_f1", "o21ai_2_n11_f1"]


def search(triples, std) -> SearchResult:
    std = np.array(std, dtype=float)
    return SearchResult(list(NAMES), np.array(triples), std, np.zeros_like(std), 0.0, 0.0)


@pytest.mark.parametrize("order", [[0, 1, 2], [2, 1, 0]], ids=["winner first", "winner last"])
def test_best_triple_takes_the_lowest_normalised_sum(order):
    triples = [[0, 1, 2], [1, 2, 3], [2, 3, 4]]

    # normalised sums 0.75, 1.0 and 2, where the sums before division would pick [1, 2, 3]
    std = [[2.0, 0.001], [1.0, 0.003], [4.0, 0.004]]
    found = search([triples[index] for index in order], [std[index] for index in order])

    assert found.label(best_triple(found)) == ("a21oi_1_n11_f1", "mux2i_1_n11_f1", "nand2_1_n11_f1")


@pytest.mark.parametrize("order", [[0, 1, 2], [2, 1, 0]], ids=["lower temperature first", "lower temperature last"])
def test_best_triple_tie_goes_to_the_temperature_deviation(order):
    triples = [[0, 1, 2], [1, 2, 3], [2, 3, 4]]

    # sums 0.5 + 0.5 and 0.25 + 0.75 tie, and the lower temperature deviation wins in spite of the names
    std = [[2.0, 0.004], [4.0, 0.008], [1.0, 0.006]]
    found = search([triples[index] for index in order], [std[index] for index in order])

    assert found.label(best_triple(found)) == ("nand2_1_n11_f1", "nor3_1_n11_f1", "o21ai_2_n11_f1")


@pytest.mark.parametrize("order", [[0, 1, 2], [2, 1, 0]], ids=["names first", "names last"])
def test_best_triple_full_tie_goes_to_the_names(order):
    triples = [[1, 2, 3], [0, 2, 4], [2, 3, 4]]
    std = [[2.0, 0.002], [2.0, 0.002], [4.0, 0.004]]
    found = search([triples[index] for index in order], [std[index] for index in order])

    assert found.label(best_triple(found)) == ("a21oi_1_n11_f1", "nand2_1_n11_f1", "o21ai_2_n11_f1")


@pytest.mark.parametrize("excess, winner", [
    (0.5e-9, ("nand2_1_n11_f1", "nor3_1_n11_f1", "o21ai_2_n11_f1")),
    (2e-9, ("a21oi_1_n11_f1", "mux2i_1_n11_f1", "nand2_1_n11_f1")),
], ids=["inside the tie", "just past the tie"])
def test_best_triple_tie_limit(excess, winner):
    # sums 1.0 and 1.0 + excess, and only a tie within 1e-9 relative goes to the lower temperature deviation
    found = search([[0, 1, 2], [1, 2, 3], [2, 3, 4]], [[2.0, 0.004], [4.0, 0.008], [1.0, 0.008 * (0.75 + excess)]])

    assert found.label(best_triple(found)) == winner


# reference frequencies

def test_reference_frequency_is_the_committed_fit_grid_value(committed):
    table, triple = committed
    expected = {}
    with open(COMMITTED, newline="") as handle:
        for row in csv.DictReader(handle):
            if row["candidate"] in triple and row["grid"] == "fit" and float(row["temp_c"]) == 60 \
                    and abs(float(row["vdd_v"]) - 1.8) < 1e-9:
                expected[row["candidate"]] = float(row["frequency_hz"])

    assert list(reference_frequencies(table, triple)) == [expected[name] for name in triple]

    # the reverse order returns the reverse values
    assert list(reference_frequencies(table, triple[::-1])) == [expected[name] for name in triple[::-1]]


def test_table_without_the_reference_row_of_a_ring_fails(tmp_path):
    kept = tmp_path / "frequencies.csv"
    with open(COMMITTED, newline="") as source, open(kept, "w", newline="") as target:
        reader = csv.DictReader(source)
        writer = csv.DictWriter(target, fieldnames=reader.fieldnames, lineterminator="\n")
        writer.writeheader()
        writer.writerows(row for row in reader if not (row["candidate"] == "nand2_4_n31_f1" and row["grid"] == "fit"
                                                       and row["temp_c"] == "60" and row["vdd_v"] == "1.8"))

    with pytest.raises(TableError, match="nand2_4_n31_f1 has no row for fit point 60C_1.800V"):
        read_table(kept)


def test_reference_frequency_of_a_ring_not_in_the_table():
    with pytest.raises(ValueError, match="mux2i_1_n11_f1 is not in"):
        reference_frequencies(linear_table(), (RINGS[0], "mux2i_1_n11_f1", RINGS[2]))


def test_reference_frequency_of_a_failed_reference_point():
    table = linear_table()
    table.frequencies[RINGS[2]]["fit"][fit_grid().index(REFERENCE)] = np.nan

    with pytest.raises(ValueError, match=f"{RINGS[2]} has no frequency at the reference point"):
        reference_frequencies(table, RINGS)


@pytest.mark.parametrize("reference", [
    [4.1e8, 0.0, 4.4e8],
    [4.1e8, 3.7e8, -4.4e8],
    [4.1e8, np.nan, 4.4e8],
    [np.inf, 3.7e8, 4.4e8],
    [[4.1e8, 3.7e8, 4.4e8]],
    [4.1e8, 3.7e8],
    [4.1e8],
    4.1e8,
], ids=["zero", "negative", "nan", "infinite", "two-dimensional", "two rings", "one ring", "scalar"])
def test_differential_fit_refuses_bad_references(reference):
    fit = linear(FIT)

    with pytest.raises(ValueError, match="reference frequencies"):
        differential_fit(fit, FIT, np.array(reference), np.array([60.0, 1.8]))
