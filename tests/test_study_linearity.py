import numpy as np
import pytest

from crossring_tvfit.grids import Point
from crossring_tvfit.study import linearity
from crossring_tvfit.study.linearity import temperature_score, voltage_score

VDDS = (1.70, 1.75, 1.80, 1.85, 1.90)
TEMPS = (20, 30, 40, 50, 60, 70, 80, 90, 100)


def voltage_table(columns: dict[float, list[float]]) -> dict[Point, float]:
    return {Point(temp, vdd): value for temp, values in columns.items() for vdd, value in zip(VDDS, values)}


def temperature_table(columns: dict[float, list[float]]) -> dict[Point, float]:
    return {Point(temp, vdd): value for vdd, values in columns.items() for temp, value in zip(TEMPS, values)}


def test_voltage_score_by_hand():
    # F = 0, 1, 2, 3, 6 against V = 1.70 to 1.90: Sxx = 21.2, Sxy = 0.70, Syy = 0.025,
    # so the squared residuals sum to 0.025 - 0.49 / 21.2 = 1/530 and the mean square is 1/2650
    bent = [0.0, 1.0, 2.0, 3.0, 6.0]
    table = voltage_table({30.0: bent, 60.0: [0.0, 1.0, 2.0, 3.0, 4.0], 90.0: [value * 1e9 for value in bent]})

    assert voltage_score(table) == pytest.approx(2 / 2650, rel=1e-12)


def test_temperature_score_by_hand():
    # F deviations -5, -3, -2, -1, 0, 1, 2, 3, 5 against T - 60 = -40 to 40: Sxx = 78, Sxy = 680,
    # Syy = 6000, so the squared residuals sum to 6000 - 680^2 / 78 = 2800/39 and the mean square is 2800/351
    bent = [-1.0, 1.0, 2.0, 3.0, 4.0, 5.0, 6.0, 7.0, 9.0]
    table = temperature_table({1.70: bent, 1.80: [float(value) for value in range(9)], 1.90: bent})

    assert temperature_score(table) == pytest.approx(2 * 2800 / 351, rel=1e-12)


def test_mean_square_divides_by_the_point_count():
    frequency = np.array([0.0, 1.0, 2.0, 3.0, 6.0])
    target = np.array(VDDS)
    slope, intercept = np.polyfit(frequency, target, 1)
    residual = target - (slope * frequency + intercept)

    assert linearity.line_mse(frequency, target) == pytest.approx(np.sum(residual ** 2) / 5, rel=1e-12)


def _curved(scale: float, offset: float = 0.0) -> dict[Point, float]:
    points = {Point(temp, vdd) for temp in linearity.VOLTAGE_TEMPS for vdd in VDDS}
    points |= {Point(temp, vdd) for vdd in linearity.TEMPERATURE_VDDS for temp in TEMPS}
    return {point: offset + scale * (1 + 0.3 * point.vdd ** 2 - 2e-3 * point.temp + 4e-6 * point.temp ** 2)
            for point in points}


@pytest.mark.parametrize("scale", [1e-3, 7.3e8, 4e10])
def test_scores_do_not_change_when_frequency_is_scaled(scale):
    reference = linearity.scores(_curved(1.0))
    scaled = linearity.scores(_curved(scale))

    assert reference.voltage > 0 and reference.temperature > 0
    assert scaled.voltage == pytest.approx(reference.voltage, rel=1e-9)
    assert scaled.temperature == pytest.approx(reference.temperature, rel=1e-9)


def test_scores_do_not_change_when_frequency_is_shifted():
    reference = linearity.scores(_curved(1e9))
    shifted = linearity.scores(_curved(1e9, offset=2e8))

    assert shifted.voltage == pytest.approx(reference.voltage, rel=1e-9)
    assert shifted.temperature == pytest.approx(reference.temperature, rel=1e-9)


def test_missing_point_is_named():
    table = _curved(1e9)
    del table[Point(60.0, 1.85)]

    with pytest.raises(ValueError, match="nor3_1_n11_f1 has no frequency at 60C_1.850V"):
        voltage_score(table, "nor3_1_n11_f1")


def test_constant_frequency_fails():
    table = voltage_table({30.0: [1e9] * 5, 60.0: [1.0, 2.0, 3.0, 4.0, 5.0], 90.0: [1.0, 2.0, 3.0, 4.0, 5.0]})

    with pytest.raises(ValueError, match="does not change"):
        voltage_score(table)


def test_non_finite_frequency_fails():
    table = voltage_table({30.0: [1.0, 2.0, float("nan"), 4.0, 5.0], 60.0: [1.0, 2.0, 3.0, 4.0, 5.0],
                           90.0: [1.0, 2.0, 3.0, 4.0, 5.0]})

    with pytest.raises(ValueError, match="not a finite number"):
        voltage_score(table)


def test_scoring_points_are_fit_grid_points():
    from crossring_tvfit.grids import fit_grid

    grid = set(fit_grid())
    assert linearity.VOLTAGE_VDDS == VDDS
    assert linearity.TEMPERATURE_TEMPS == TEMPS
    assert all(Point(temp, vdd) in grid for temp in linearity.VOLTAGE_TEMPS for vdd in VDDS)
    assert all(Point(temp, vdd) in grid for vdd in linearity.TEMPERATURE_VDDS for temp in TEMPS)
