import math

import pytest

from crossring_tvfit.interpolate import bilinear
from crossring_tvfit.liberty_writer import Table

PS = 1e-12
FF = 1e-15
UNIT = 1e-11

# nine different values; the centre is not the plane through its neighbours
TABLE = Table(
    index_1=[100 * PS, 200 * PS, 400 * PS],
    index_2=[1 * FF, 3 * FF, 7 * FF],
    values=[
        [1 * UNIT, 2 * UNIT, 5 * UNIT],
        [3 * UNIT, 7 * UNIT, 8 * UNIT],
        [6 * UNIT, 9 * UNIT, 15 * UNIT],
    ],
)


def expect(value):
    return pytest.approx(value * UNIT, rel=1e-12)


def test_first_interval_both_axes():
    # x = 0.5, y = 0.5 over 1, 2, 3, 7
    assert bilinear(TABLE, 150 * PS, 2 * FF) == expect(3.25)


def test_last_interval_both_axes():
    # x = 0.5, y = 0.75 over 7, 8, 9, 15
    assert bilinear(TABLE, 300 * PS, 6 * FF) == expect(10.625)


def test_first_slew_interval_last_load_interval():
    # x = 0.25, y = 0.25 over 2, 5, 7, 8
    assert bilinear(TABLE, 125 * PS, 4 * FF) == expect(3.875)


def test_last_slew_interval_first_load_interval():
    # x = 0.75, y = 0.25 over 3, 7, 6, 9
    assert bilinear(TABLE, 350 * PS, 1.5 * FF) == expect(6.0625)


def test_last_interval_of_a_two_by_three_table():
    # x = 0.75, y = 0.25 over 4, 5, 7, 13; the axes cannot be swapped on a table that is not square
    table = Table([100 * PS, 300 * PS], [1 * FF, 2 * FF, 6 * FF], [[1 * UNIT, 4 * UNIT, 5 * UNIT],
                                                                   [2 * UNIT, 7 * UNIT, 13 * UNIT]])
    assert bilinear(table, 250 * PS, 3 * FF) == expect(7.4375)


@pytest.mark.parametrize(
    "slew, load, value",
    [
        (100 * PS, 1 * FF, 1),
        (200 * PS, 3 * FF, 7),
        (400 * PS, 7 * FF, 15),
        (100 * PS, 7 * FF, 5),
        (400 * PS, 1 * FF, 6),
    ],
)
def test_on_grid_points(slew, load, value):
    assert bilinear(TABLE, slew, load) == expect(value)


def test_on_grid_in_slew_only():
    # halfway between 7 and 8
    assert bilinear(TABLE, 200 * PS, 5 * FF) == expect(7.5)


def test_extrapolated_above_grid():
    # x = 1.5, y = 1.5 from the last cell 7, 8, 9, 15
    assert bilinear(TABLE, 500 * PS, 9 * FF) == expect(22.75)


def test_extrapolated_below_grid():
    # x = -0.5, y = -0.5 from the first cell 1, 2, 3, 7
    assert bilinear(TABLE, 50 * PS, 0 * FF) == expect(0.25)


@pytest.mark.parametrize(
    "index_1, index_2",
    [
        ([100 * PS], [1 * FF, 3 * FF]),
        ([100 * PS, 200 * PS], [1 * FF]),
    ],
)
def test_table_smaller_than_two_by_two(index_1, index_2):
    table = Table(index_1, index_2, [[1 * UNIT] * len(index_2) for _ in index_1])
    with pytest.raises(ValueError, match="2x2"):
        bilinear(table, 150 * PS, 2 * FF)


@pytest.mark.parametrize("slew, load", [(math.nan, 2 * FF), (150 * PS, math.inf), (-math.inf, 2 * FF)])
def test_non_finite_point(slew, load):
    with pytest.raises(ValueError, match="finite"):
        bilinear(TABLE, slew, load)


def test_ragged_table():
    table = Table(TABLE.index_1, TABLE.index_2, [row[:2] for row in TABLE.values])
    with pytest.raises(ValueError, match="values"):
        bilinear(table, 150 * PS, 2 * FF)
