import itertools
import runpy
from pathlib import Path

import numpy as np
import pytest

from crossring_tvfit.grids import fit_grid, heldout_grid
from crossring_tvfit.study.fits import full_range_fit
from crossring_tvfit.study.search import SearchResult, exhaustive
from crossring_tvfit.study.selection import TIE

CASES = Path(__file__).parent / "cases"
SYNTHETIC = runpy.run_path(str(CASES / "synthetic_menu.py"))
FIT = np.array([[point.temp, point.vdd] for point in fit_grid()])
HELDOUT = np.array([[point.temp, point.vdd] for point in heldout_grid()])
SMALL = ("nand2_1_n11_f1", "nand2_4_n11_f4", "nor3_1_n21_f1", "o21ai_2_n11_f2", "a21oi_1_n31_f1", "mux2i_1_n11_f4")


def frequencies(names, points):
    return np.array([[SYNTHETIC["frequency"](name, temp, vdd) for temp, vdd in points] for name in names])


def small_search():
    return exhaustive(list(SMALL), frequencies(SMALL, FIT), FIT, frequencies(SMALL, HELDOUT), HELDOUT)


def by_hand(triple):
    """Raw lstsq of T and V on F1, F2, F3 in GHz and a column of ones, for one triple alone."""
    design = np.column_stack([frequencies(triple, FIT).T / 1e9, np.ones(len(FIT))])
    coefficients, *_ = np.linalg.lstsq(design, FIT, rcond=None)
    error = np.column_stack([frequencies(triple, HELDOUT).T / 1e9, np.ones(len(HELDOUT))]) @ coefficients - HELDOUT
    return error.std(axis=0), error.mean(axis=0)


def test_exactly_linear_frequencies_give_back_t_and_v():
    slopes = np.array([[-1.2e6, 6.1e8], [-0.4e6, 9.0e8], [0.3e6, 4.5e8]])
    offsets = np.array([7.0e8, 5.0e8, 9.0e8])
    fit = offsets + FIT @ slopes.T
    fitted = full_range_fit(fit, FIT)
    estimate = fitted.predict(offsets + HELDOUT @ slopes.T)

    assert np.max(np.abs(estimate[:, 0] - HELDOUT[:, 0])) < 1e-9
    assert np.max(np.abs(estimate[:, 1] - HELDOUT[:, 1])) < 1e-9

    result = exhaustive(["a", "b", "c"], fit.T, FIT, (offsets + HELDOUT @ slopes.T).T, HELDOUT)
    assert np.all(result.std < 1e-9) and np.all(np.abs(result.mean) < 1e-9)


def test_coefficients_in_hertz_reproduce_the_fit():
    fit = frequencies(SMALL[:3], FIT).T
    fitted = full_range_fit(fit, FIT)
    paper = fitted.in_hertz()

    assert np.allclose(fit @ paper[:3] + paper[3], fitted.predict(fit), rtol=0, atol=1e-9)


def test_one_triple_against_lstsq():
    result = small_search()
    triple = ("nand2_1_n11_f1", "o21ai_2_n11_f2", "mux2i_1_n11_f4")
    std, mean = by_hand(triple)
    index = result.index(triple)

    assert result.std[index] == pytest.approx(std, rel=1e-6)
    assert result.mean[index] == pytest.approx(mean, rel=1e-5, abs=1e-9)


def test_ranks_and_menu_mean_against_a_loop():
    result = small_search()
    triples = list(itertools.combinations(SMALL, 3))
    stds = np.array([by_hand(triple)[0] for triple in triples])

    assert len(result.triples) == 20
    assert result.menu_mean == pytest.approx(stds.mean(axis=0), rel=1e-6)
    for target in (0, 1):
        order = np.argsort(stds[:, target])
        for place, position in enumerate(order):
            index = result.index(triples[position])
            assert result.rank(index, target) == place + 1
            assert result.ranks(target)[index] == place + 1
        assert result.label(result.best(target)) == triples[order[0]]


def test_search_size_for_thirty_candidates():
    names = [candidate for candidate in SYNTHETIC["CELLS"]]
    menu = [f"{cell}_n{stages}_f{fanout}" for cell in names for stages, fanout in
            ((11, 1), (21, 1), (31, 1), (11, 2), (11, 4))]
    result = exhaustive(menu, frequencies(menu, FIT), FIT, frequencies(menu, HELDOUT), HELDOUT)

    assert len(result.triples) == 4060
    assert np.all(np.isfinite(result.std))


def test_fewer_than_three_candidates_fail():
    with pytest.raises(ValueError, match="three candidates or more"):
        exhaustive(list(SMALL[:2]), frequencies(SMALL[:2], FIT), FIT, frequencies(SMALL[:2], HELDOUT), HELDOUT)


def test_constant_frequency_fails():
    fit = frequencies(SMALL[:3], FIT)
    fit[1] = 1e9

    with pytest.raises(ValueError, match="does not change"):
        exhaustive(list(SMALL[:3]), fit, FIT, frequencies(SMALL[:3], HELDOUT), HELDOUT)


def test_missing_heldout_frequency_fails():
    heldout = frequencies(SMALL[:3], HELDOUT)
    heldout[2, 5] = np.nan

    with pytest.raises(ValueError, match="not a finite number"):
        exhaustive(list(SMALL[:3]), frequencies(SMALL[:3], FIT), FIT, heldout, HELDOUT)


def made_up(std):
    """A result over four named candidates, whose four triples carry the given (T, V) deviations."""
    return SearchResult(["a", "b", "c", "d"], np.array(list(itertools.combinations(range(4), 3))),
                        np.array(std, dtype=float), np.zeros((4, 2)), 0.0, 0.0)


@pytest.mark.parametrize("order", [(1.0, 2.0), (2.0, 1.0)])
def test_rank_in_both_orders(order):
    result = made_up([[order[0], order[1]], [order[1], order[0]], [5.0, 5.0], [6.0, 6.0]])
    first = 0 if order[0] < order[1] else 1

    assert result.rank(first, 0) == 1 and result.rank(1 - first, 0) == 2
    assert result.rank(first, 1) == 2 and result.rank(1 - first, 1) == 1
    assert result.best(0) == first and result.best(1) == 1 - first


def test_ties_share_a_rank_and_go_to_the_other_error():
    result = made_up([[2.0, 4.0], [2.0 * (1 + 0.5 * TIE), 3.0], [1.0, 9.0], [7.0, 1.0]])

    assert [result.rank(index, 0) for index in range(4)] == [2, 2, 1, 4]
    assert list(result.ranks(0)) == [2, 2, 1, 4]
    result.std[2, 0] = 3.0
    assert result.best(0) == 1


def test_just_past_the_tie_limit_is_not_a_tie():
    result = made_up([[2.0, 4.0], [2.0 * (1 + 2 * TIE), 3.0], [1.0, 9.0], [7.0, 1.0]])

    assert [result.rank(index, 0) for index in range(4)] == [2, 3, 1, 4]
    result.std[2, 0] = 3.0
    assert result.best(0) == 0


def test_full_tie_goes_to_the_names():
    result = made_up([[1.0, 1.0], [1.0, 1.0], [1.0, 1.0], [1.0, 1.0]])

    assert result.label(result.best(0)) == ("a", "b", "c")
    assert result.label(result.best(1)) == ("a", "b", "c")
    assert set(result.ranks(0)) == {1}


@pytest.mark.parametrize("target", [0, 1])
def test_tie_goes_to_the_sorted_names_of_a_menu_out_of_name_order(target):
    # triples in menu order: (b, a, c), (b, a, d), (b, c, d), (a, c, d); the second and fourth tie on both errors,
    # and their sorted names (a, b, d) come before (a, c, d) although the label (a, c, d) comes before (b, a, d)
    result = SearchResult(["b", "a", "c", "d"], np.array(list(itertools.combinations(range(4), 3))),
                          np.array([[3.0, 3.0], [1.0, 2.0], [4.0, 4.0], [1.0 * (1 + 0.5 * TIE), 2.0]]),
                          np.zeros((4, 2)), 0.0, 0.0)

    assert result.label(result.best(target)) == ("b", "a", "d")


def test_unknown_triple_fails():
    with pytest.raises(ValueError, match="not in the search"):
        made_up([[1.0, 1.0]] * 4).index(("a", "b", "e"))
