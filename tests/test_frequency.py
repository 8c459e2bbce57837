import math

import numpy as np
import pytest

from crossring_tvfit.frequency import (
    AGREEMENT,
    HALVING_LIMIT,
    MEASURED_PERIODS,
    MIN_PERIODS,
    MIN_STEP,
    PERIOD_AGREEMENT,
    SETTLED_FIRST,
    check_readback,
    consistent,
    crossings,
    extrapolate,
    first_period_offset,
    first_period_settled,
    measure_period,
    next_step_to_run,
    qualify_step,
    scaled_difference,
    settled_levels,
    settled_time,
    step_difference,
    two_periods,
    window,
)

PERIOD = 789e-12


def _trapezoid(time, period, edge):
    phase = np.mod(time, period) / period
    rise = edge / period
    return np.interp(phase, [0.0, rise, 0.5, 0.5 + rise, 1.0], [0.0, 1.8, 1.8, 0.0, 0.0])


def _rising_from_periods(periods, start=1e-9):
    return start + np.concatenate([[0.0], np.cumsum(periods)])


# crossings


@pytest.mark.parametrize("shape", ["sine", "trapezoid"])
def test_period_of_known_50_percent_duty_waveform(shape):
    t_discard, t_stop = window(PERIOD)
    time = np.arange(0.0, t_stop, 0.7e-12)
    if shape == "sine":
        values = 0.9 + 0.9 * np.sin(2 * np.pi * time / PERIOD)
    else:
        values = _trapezoid(time, PERIOD, 40e-12)

    rising, falling = crossings(time, values, 0.9)
    result = measure_period(rising, t_discard)

    assert result.period is not None
    assert result.period == pytest.approx(PERIOD, rel=1e-6)
    assert result.accepted
    assert result.count >= MIN_PERIODS
    assert abs(len(rising) - len(falling)) <= 1


def test_crossing_worked_example_inside_run():
    rising, _ = crossings([-1.0, 0.0, 1.0, 2.0], [-1.0, 0.0, 1.0, 8.0], 0.5)

    # the four samples lie on t^3, the line through the middle two would give 0.5
    assert rising.tolist() == [pytest.approx(0.5 ** (1 / 3), rel=1e-12)]


def test_crossing_worked_example_in_end_intervals():
    rising, falling = crossings([0.0, 1.0, 2.0, 3.0], [0.0, 2.0, 4.0, 0.0], 1.0)

    # first interval: the three samples are on a line; last interval: 4 - u - 3u^2 = 1 with u = t - 2
    assert rising.tolist() == [pytest.approx(0.5, rel=1e-12)]
    assert falling.tolist() == [pytest.approx(2 + (math.sqrt(37) - 1) / 6, rel=1e-12)]


def test_sample_exactly_on_level_gives_one_crossing():
    rising, falling = crossings([0, 1, 2, 3, 4], [0.0, 1.0, 2.0, 1.0, 0.0], 1.0)
    assert rising.tolist() == [1.0]
    assert falling.tolist() == [3.0]


@pytest.mark.parametrize("values", [[0.0, 1.0, 0.0], [2.0, 1.0, 2.0], [1.0, 1.0, 1.0]])
def test_touching_the_level_is_no_crossing(values):
    rising, falling = crossings([0, 1, 2], values, 1.0)
    assert rising.size == 0
    assert falling.size == 0


def test_plateau_on_level_gives_one_crossing():
    rising, falling = crossings([0, 1, 2, 3], [0.0, 1.0, 1.0, 2.0], 1.0)
    assert rising.tolist() == [2.0]
    assert falling.size == 0


def test_rising_and_falling_edges_not_swapped():
    # slow rise over 0.8 sampled every 0.1, fast fall over 0.2 sampled every 0.05
    time = np.concatenate([np.linspace(0.0, 0.7, 8), np.linspace(0.8, 0.95, 4),
                           np.linspace(1.0, 1.7, 8), np.linspace(1.8, 2.0, 5)])
    values = np.interp(time, [0.0, 0.8, 1.0, 1.8, 2.0], [0.0, 1.0, 0.0, 1.0, 0.0])

    rising, falling = crossings(time, values, 0.3)

    np.testing.assert_allclose(rising, [0.24, 1.24], rtol=1e-12)
    np.testing.assert_allclose(falling, [0.94, 1.94], rtol=1e-12)


@pytest.mark.parametrize(
    "time, values, level",
    [
        ([0.0, 1.0, 2.0], [0.0, 1.0], 0.5),
        ([0.0], [0.0], 0.5),
        ([], [], 0.5),
        ([0.0, 1.0], [0.0, math.nan], 0.5),
        ([0.0, math.inf], [0.0, 1.0], 0.5),
        ([0.0, 1.0], [0.0, 1.0], math.nan),
        ([1.0, 0.0], [0.0, 1.0], 0.5),
    ],
)
def test_crossings_rejects_bad_input(time, values, level):
    with pytest.raises(ValueError):
        crossings(time, values, level)


def _linear_rising(time, values, level):
    index = np.flatnonzero((values[:-1] < level) & (values[1:] > level))
    return time[index] + (level - values[index]) * (time[index + 1] - time[index]) / (values[index + 1] - values[index])


def _sine(time):
    return 0.9 + 0.9 * np.sin(2 * np.pi * time / PERIOD)


# level of sin = 0.5, where the curvature is not zero, rising at P/12 and falling at 5P/12
SINE_LEVEL = 1.35


def test_cubic_crossing_of_coarse_sine_beats_the_line():
    step = PERIOD / 40
    time = 0.3 * step + step * np.arange(240)
    values = _sine(time)

    rising, falling = crossings(time, values, SINE_LEVEL)
    known_rising = PERIOD / 12 + PERIOD * np.arange(rising.size)
    known_falling = 5 * PERIOD / 12 + PERIOD * np.arange(falling.size)
    linear = _linear_rising(time, values, SINE_LEVEL)

    # measured: rising 1.7e-7 and falling 1.2e-6 of a period from the cubic, rising 4.1e-5 from the line
    assert rising.size == linear.size == 6
    cubic_error = np.max(np.abs(rising - known_rising)) / PERIOD
    linear_error = np.max(np.abs(linear - known_rising)) / PERIOD
    assert cubic_error < 1e-6
    assert linear_error > 3e-5
    assert np.max(np.abs(falling - known_falling)) / PERIOD < 3e-6


def test_crossings_in_first_and_last_interval():
    step = PERIOD / 40
    crossing = PERIOD / 12
    time = crossing - 0.3 * step + step * np.arange(42)
    values = _sine(time)

    rising, _ = crossings(time, values, SINE_LEVEL)
    linear = _linear_rising(time, values, SINE_LEVEL)

    # three samples at each end, measured 3.5e-5 and 2.9e-5 of a period against 2.5e-4 for the line
    known = np.array([crossing, crossing + PERIOD])
    assert time[0] < known[0] < time[1] and time[-2] < known[1] < time[-1]
    cubic_error = np.abs(rising - known) / PERIOD
    linear_error = np.abs(linear - known) / PERIOD
    assert np.all(cubic_error < 5e-5)
    assert np.all(linear_error > 2e-4)


def test_two_samples_give_the_line():
    rising, falling = crossings([1.0, 3.0], [0.0, 4.0], 1.0)
    assert rising.tolist() == [1.5]
    assert falling.size == 0


def test_interval_of_zero_length_gives_its_time():
    rising, _ = crossings([0.0, 1.0, 1.0, 2.0, 3.0], [0.0, 0.4, 0.6, 1.0, 1.2], 0.5)
    assert rising.tolist() == [1.0]


@pytest.mark.parametrize("seed", range(5))
def test_cubic_crossing_stays_inside_its_interval(seed):
    generator = np.random.default_rng(seed)
    time = np.cumsum(generator.uniform(0.1, 2.0, 400))
    values = generator.normal(0.0, 1.0, 400)

    rising, falling = crossings(time, values, 0.2)

    for found, sense in ((rising, 1), (falling, -1)):
        index = np.flatnonzero((sense * (values[:-1] - 0.2) < 0) & (sense * (values[1:] - 0.2) > 0))
        assert found.size == index.size
        assert np.all(found >= time[index])
        assert np.all(found <= time[index + 1])

        # a root of the cubic through the four samples, away from the ends
        for at, start in zip(found, index):
            if 1 <= start <= time.size - 3:
                around = slice(start - 1, start + 3)
                cubic = np.polyfit(time[around] - time[start], values[around], 3)
                assert np.polyval(cubic, at - time[start]) == pytest.approx(0.2, abs=1e-9)


# window


def test_window_covers_five_estimated_periods():
    t_discard, t_stop = window(800e-12)
    assert t_discard == pytest.approx(1e-9, rel=1e-12)
    assert t_stop == pytest.approx(5e-9, rel=1e-12)


@pytest.mark.parametrize("expected", [0.0, -1e-9, math.nan, math.inf])
def test_window_rejects_bad_period(expected):
    with pytest.raises(ValueError):
        window(expected)


# period measurement


def _spread_periods(spread, long_first):
    mean = 1e-9
    periods = [mean * (1 - spread / 2), mean, mean * (1 + spread / 2)]
    return periods[::-1] if long_first else periods


@pytest.mark.parametrize("long_first", [False, True])
def test_spread_just_inside_agreement_is_accepted(long_first):
    result = measure_period(_rising_from_periods(_spread_periods(4.9e-5, long_first)), 0.5e-9)
    assert result.accepted
    assert result.spread == pytest.approx(4.9e-5, rel=1e-6)
    assert result.period == pytest.approx(1e-9, rel=1e-12)


@pytest.mark.parametrize("long_first", [False, True])
def test_spread_just_past_agreement_is_rejected(long_first):
    result = measure_period(_rising_from_periods(_spread_periods(5.1e-5, long_first)), 0.5e-9)
    assert not result.accepted
    assert result.period is None
    assert result.spread == pytest.approx(5.1e-5, rel=1e-6)
    assert "5.1e-05" in result.reason
    assert not result.short
    assert AGREEMENT == 5e-5


def test_three_full_periods_are_accepted():
    result = measure_period(_rising_from_periods([1e-9] * 3), 0.5e-9)
    assert result.accepted
    assert result.count == 3
    assert result.period == pytest.approx(1e-9, rel=1e-12)


def test_two_full_periods_are_short():
    result = measure_period(_rising_from_periods([1e-9] * 2), 0.5e-9)
    assert not result.accepted
    assert result.short
    assert result.count == 2
    assert result.period is None
    assert "2 full periods" in result.reason


def test_crossing_at_discard_time_is_discarded():
    rising = _rising_from_periods([1e-9] * 3)
    result = measure_period(rising, rising[0])
    assert result.short
    assert result.count == 2


def test_early_periods_before_discard_are_ignored():
    rising = np.concatenate([[0.1e-9, 0.5e-9], _rising_from_periods([1e-9] * 3)])
    result = measure_period(rising, 0.7e-9)
    assert result.accepted
    assert result.period == pytest.approx(1e-9, rel=1e-12)


def test_no_rising_crossing_is_no_oscillation():
    result = measure_period([], 1e-9)
    assert result.reason == "no oscillation"
    assert result.period is None
    assert not result.short


@pytest.mark.parametrize(
    "rising, t_discard",
    [([1e-9, math.nan, 3e-9], 0.0), ([1e-9, 2e-9], math.inf), ([2e-9, 1e-9, 3e-9], 0.0), ([1e-9, 1e-9], 0.0)],
)
def test_measure_period_rejects_garbled_crossings(rising, t_discard):
    with pytest.raises(ValueError):
        measure_period(rising, t_discard)


# readback


def test_readback_agrees():
    assert check_readback(60.0, 1.8, np.full(5, 60.0 + 0.5e-6), np.full(5, 1.8 * (1 + 0.5e-6))) is None


@pytest.mark.parametrize("offset", [2e-6, -2e-6])
def test_temperature_off_by_two_micro_is_rejected(offset):
    reason = check_readback(60.0, 1.8, np.full(4, 60.0 + offset), np.full(4, 1.8))
    assert reason is not None
    assert "temperature" in reason
    assert "supply" not in reason


@pytest.mark.parametrize("relative", [2e-6, -2e-6])
def test_supply_off_by_two_micro_relative_is_rejected(relative):
    reason = check_readback(60.0, 1.8, np.full(4, 60.0), np.full(4, 1.8 * (1 + relative)))
    assert reason is not None
    assert "supply" in reason
    assert "temperature" not in reason


@pytest.mark.parametrize("position", [0, -1])
def test_readback_checks_every_sample(position):
    temperature = np.full(6, 120.0)
    temperature[position] += 2e-6
    assert check_readback(120.0, 1.65, temperature, np.full(6, 1.65)) is not None


@pytest.mark.parametrize(
    "temp_read, vdd_read",
    [([], [1.8]), ([60.0], []), ([math.nan], [1.8]), ([60.0], [math.inf]), (None, [1.8])],
)
def test_readback_bad_input_is_a_reason(temp_read, vdd_read):
    assert check_readback(60.0, 1.8, temp_read, vdd_read) is not None


def test_readback_zero_supply_request_is_a_reason():
    assert check_readback(60.0, 0.0, [60.0], [0.0]) is not None


# step qualification


def _pair(change, point=0, sign=1.0):
    fine = [1.0e-9, 1.1e-9, 0.9e-9]
    coarse = list(fine)
    coarse[point] = fine[point] * (1 + sign * change)
    return coarse, fine


@pytest.mark.parametrize("point", [0, 1, 2])
@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_halving_change_just_inside_limit_qualifies(point, sign):
    coarse, fine = _pair(0.99e-4, point, sign)
    step, text = qualify_step({1e-12: coarse, 0.5e-12: fine})
    assert step == 1e-12
    assert "1e-12" in text


@pytest.mark.parametrize("point", [0, 1, 2])
@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_halving_change_just_past_limit_fails(point, sign):
    coarse, fine = _pair(1.01e-4, point, sign)
    step, reason = qualify_step({1e-12: coarse, 0.5e-12: fine})
    assert step is None
    assert "1.01e-04" in reason
    assert HALVING_LIMIT == 1e-4


def _chain(passes):
    """Periods for steps 1, 0.5, 0.25 ps; passes[i] says whether pair i meets the limit."""
    base = [1.0e-9, 1.1e-9, 0.9e-9]
    steps = [1e-12, 0.5e-12, 0.25e-12]
    periods = {steps[-1]: list(base)}
    for index in (1, 0):
        change = 0.5e-4 if passes[index] else 3e-4
        periods[steps[index]] = [p * (1 + change) for p in periods[steps[index + 1]]]
    return periods


@pytest.mark.parametrize("reverse", [False, True])
@pytest.mark.parametrize(
    "passes, expected",
    [((True, True), 1e-12), ((False, True), 0.5e-12), ((True, False), 1e-12), ((False, False), None)],
)
def test_largest_passing_step_is_picked(passes, expected, reverse):
    periods = _chain(passes)
    if reverse:
        periods = dict(reversed(list(periods.items())))
    step, _ = qualify_step(periods)
    assert step == expected


def test_failed_point_disqualifies_pair():
    periods = _chain((True, True))
    periods[0.5e-12] = [periods[0.5e-12][0], None, periods[0.5e-12][2]]
    step, reason = qualify_step(periods)
    assert step is None
    assert "no period at 120 C 1.65 V" in reason


def test_step_without_half_cannot_qualify():
    step, reason = qualify_step({1e-12: [1e-9, 1e-9, 1e-9], 0.25e-12: [1e-9, 1e-9, 1e-9]})
    assert step is None
    assert "half" in reason


@pytest.mark.parametrize(
    "periods",
    [
        {},
        {1e-12: [1e-9, 1e-9]},
        {-1e-12: [1e-9] * 3},
        {1e-12: [1e-9, math.nan, 1e-9]},
        {1e-12: [1e-9, -1e-9, 1e-9]},
    ],
)
def test_qualify_rejects_garbled_input(periods):
    with pytest.raises(ValueError):
        qualify_step(periods)


def test_next_step_walks_down_by_halves():
    assert next_step_to_run({1e-12: [1e-9] * 3}) == 0.5e-12
    assert next_step_to_run({1e-12: [1e-9] * 3, 0.25e-12: [1e-9] * 3}) == 0.5e-12
    assert next_step_to_run(_chain((False, False))) == 0.125e-12


def test_next_step_stops_when_decided():
    assert next_step_to_run(_chain((False, True))) is None


def test_next_step_stops_at_min_step():
    steps = [1e-12, 0.5e-12, 0.25e-12, MIN_STEP]
    periods = {step: [1e-9 * (1 + 3e-4 * k)] * 3 for k, step in enumerate(steps)}
    assert qualify_step(periods)[0] is None
    assert next_step_to_run(periods) is None


def test_next_step_rejects_empty_set():
    with pytest.raises(ValueError):
        next_step_to_run({})


# step pair


def _quadratic_pair(correction):
    # P(h) = P0 (1 + c h^2) at h = 4 ps and 2 ps, with c h^2 = correction
    return PERIOD * (1 + correction), PERIOD * (1 + correction / 4)


@pytest.mark.parametrize("correction", [4.3e-4, -4.3e-4])
def test_extrapolation_of_quadratic_error_gives_the_period(correction):
    coarse, fine = _quadratic_pair(correction)
    assert extrapolate(coarse, fine) == pytest.approx(PERIOD, rel=1e-12)

    # d = (P(h) - P(h/2)) / P0 = 3/4 c h^2, with the sign of the correction
    d = step_difference(coarse, fine)
    assert d == pytest.approx(0.75 * correction, rel=1e-9)
    assert math.copysign(1.0, d) == math.copysign(1.0, correction)


def test_extrapolation_worked_example():
    # (4 x 1.001 - 1.004) / 3 = 1.0 and d = (1.004 - 1.001) / 1.0
    assert extrapolate(1.004e-9, 1.001e-9) == pytest.approx(1.0e-9, rel=1e-12)
    assert step_difference(1.004e-9, 1.001e-9) == pytest.approx(3e-3, rel=1e-9)


@pytest.mark.parametrize(
    "coarse, fine",
    [(0.0, 1e-9), (1e-9, -1e-9), (math.nan, 1e-9), (1e-9, math.inf), (5e-9, 1e-9), (None, 1e-9), ("fast", 1e-9)],
)
def test_extrapolation_refuses_bad_periods(coarse, fine):
    with pytest.raises(ValueError):
        extrapolate(coarse, fine)
    with pytest.raises(ValueError):
        step_difference(coarse, fine)


def test_scaling_by_period_squared_worked_example():
    # 2e-4 x (1.0 / 0.5)^2 = 8e-4, an exponent of 1 would give 4e-4 and an inverted ratio 5e-5
    assert scaled_difference(2e-4, 1.0e-9, 0.5e-9) == pytest.approx(8e-4, rel=1e-12)
    assert consistent(1.6e-3, 2e-4, 1.0e-9, 0.5e-9)
    assert not consistent(3.9e-4, 2e-4, 1.0e-9, 0.5e-9)
    assert not consistent(1.7e-3, 2e-4, 1.0e-9, 0.5e-9)


@pytest.mark.parametrize("sign", [1.0, -1.0])
@pytest.mark.parametrize(
    "ratio, inside",
    [(0.5, True), (0.5 * (1 + 1e-9), True), (0.5 * (1 - 1e-9), False),
     (2.0, True), (2.0 * (1 - 1e-9), True), (2.0 * (1 + 1e-9), False)],
)
def test_consistency_limits(ratio, inside, sign):
    d_qualification = sign * 4e-4
    assert consistent(ratio * d_qualification, d_qualification, 0.8e-9, 0.8e-9) is inside


@pytest.mark.parametrize("d, d_qualification", [(-4e-4, 4e-4), (4e-4, -4e-4), (0.0, 4e-4)])
def test_difference_of_wrong_sign_is_outside(d, d_qualification):
    assert not consistent(d, d_qualification, 0.8e-9, 0.8e-9)


@pytest.mark.parametrize(
    "d, d_qualification, period_qualification, period",
    [
        (4e-4, 0.0, 1e-9, 1e-9),
        (4e-4, math.nan, 1e-9, 1e-9),
        (math.inf, 4e-4, 1e-9, 1e-9),
        (math.nan, 4e-4, 1e-9, 1e-9),
        (4e-4, 4e-4, 0.0, 1e-9),
        (4e-4, 4e-4, 1e-9, -1e-9),
        (4e-4, 4e-4, math.inf, 1e-9),
        (4e-4, 4e-4, 1e-9, math.nan),
        (None, 4e-4, 1e-9, 1e-9),
    ],
)
def test_consistency_refuses_bad_input(d, d_qualification, period_qualification, period):
    with pytest.raises(ValueError):
        consistent(d, d_qualification, period_qualification, period)


# two periods after the settling part


def _two_apart(difference, long_first):
    periods = [PERIOD * (1 - difference / 2), PERIOD * (1 + difference / 2)]
    return periods[::-1] if long_first else periods


@pytest.mark.parametrize("long_first", [False, True])
def test_two_periods_just_inside_agreement(long_first):
    result = two_periods(_rising_from_periods(_two_apart(0.9e-5, long_first)), 0)
    assert result.accepted
    assert result.period == pytest.approx(PERIOD, rel=1e-12)
    assert result.spread == pytest.approx(0.9e-5, rel=1e-6)
    assert result.count == MEASURED_PERIODS == 2


@pytest.mark.parametrize("long_first", [False, True])
def test_two_periods_just_past_agreement(long_first):
    result = two_periods(_rising_from_periods(_two_apart(1.1e-5, long_first)), 0)
    assert not result.accepted
    assert result.period is None
    assert not result.short
    assert "1.1e-05" in result.reason
    assert PERIOD_AGREEMENT == 1e-5


@pytest.mark.parametrize("periods, discard", [([PERIOD], 0), ([PERIOD, PERIOD], 1), ([], 0), ([], 1)])
def test_fewer_than_two_periods_after_discard_fail(periods, discard):
    result = two_periods(_rising_from_periods(periods), discard)
    assert not result.accepted
    assert result.short
    assert result.period is None
    assert "fewer than 2" in result.reason


def test_no_rising_crossing_is_no_oscillation_after_settling():
    result = two_periods([], 1)
    assert result.reason == "no oscillation"
    assert not result.short


def test_discarding_one_period_drops_exactly_the_first():
    # a slow first period, two equal ones, then one that only a longer measurement would see
    rising = _rising_from_periods([1.3 * PERIOD, PERIOD, PERIOD, 5 * PERIOD])

    settled = two_periods(rising, 1)
    assert settled.accepted
    assert settled.period == pytest.approx(PERIOD, rel=1e-12)

    unsettled = two_periods(rising, 0)
    assert not unsettled.accepted
    assert unsettled.spread == pytest.approx(0.3 / 1.15, rel=1e-9)


def test_two_periods_from_the_first_crossing_not_by_time():
    rising = _rising_from_periods([PERIOD, PERIOD, 2 * PERIOD], start=50e-9)
    result = two_periods(rising, 0)
    assert result.period == pytest.approx(PERIOD, rel=1e-12)


@pytest.mark.parametrize("discard", [2, -1, 0.0, 1.0, True, None, "1"])
def test_two_periods_refuses_other_discards(discard):
    with pytest.raises(ValueError):
        two_periods(_rising_from_periods([PERIOD] * 3), discard)


@pytest.mark.parametrize(
    "rising", [[1e-9, math.nan, 3e-9, 4e-9], [2e-9, 1e-9, 3e-9, 4e-9], [1e-9, 1e-9, 2e-9, 3e-9]])
def test_two_periods_refuses_garbled_crossings(rising):
    with pytest.raises(ValueError):
        two_periods(rising, 0)


@pytest.mark.parametrize("sign", [1.0, -1.0])
@pytest.mark.parametrize("offset, settled", [(0.9e-6, True), (1.1e-6, False)])
def test_first_period_against_the_second(offset, settled, sign):
    rising = _rising_from_periods([PERIOD * (1 + sign * offset), PERIOD, PERIOD])
    assert first_period_offset(rising) == pytest.approx(sign * offset, rel=1e-6)
    assert first_period_settled(rising) is settled
    assert SETTLED_FIRST == 1e-6


@pytest.mark.parametrize("rising", [[], [1e-9], [1e-9, 2e-9], [1e-9, 3e-9, 2e-9], [1e-9, 2e-9, math.inf]])
def test_first_period_check_refuses_short_or_garbled_runs(rising):
    with pytest.raises(ValueError):
        first_period_settled(rising)


# settled levels


def _settled_run():
    # samples every 0.2 ns from 0.1 ns, so the chosen time 4.8 ns falls between 4.7 and 4.9 ns
    time = 0.1e-9 + 0.2e-9 * np.arange(30)
    index = np.arange(30)
    waveforms = {"v(x1)": 0.1 + 0.2 * time / 1e-9, "v(x2)": 1e-3 * index ** 2}
    return time, waveforms, [1e-9, 3e-9, 5e-9]


def test_settled_levels_worked_example():
    time, waveforms, rising = _settled_run()

    # last crossing 5 ns with a 2 ns period before it, so 4.8 ns
    assert settled_time(rising) == pytest.approx(4.8e-9, rel=1e-12)
    levels = settled_levels(time, waveforms, rising, 1.8)

    # x1: 0.1 + 0.2 x 4.8 = 1.06 V, x2: halfway between 23^2 and 24^2 mV, 0.5525 V
    assert set(levels) == {"v(x1)", "v(x2)"}
    assert levels["v(x1)"] == pytest.approx(1.06 / 1.8, rel=1e-12)
    assert levels["v(x2)"] == pytest.approx(0.5525 / 1.8, rel=1e-12)


def test_settled_levels_use_the_last_crossing():
    time, waveforms, rising = _settled_run()
    levels = settled_levels(time, waveforms, [0.4e-9] + rising, 1.8)
    assert levels["v(x1)"] == pytest.approx(1.06 / 1.8, rel=1e-12)


@pytest.mark.parametrize("rising", [[1e-9, 3e-9], [3e-9], []])
def test_settled_levels_refuse_fewer_than_three_crossings(rising):
    time, waveforms, _ = _settled_run()
    with pytest.raises(ValueError, match="rising crossings"):
        settled_levels(time, waveforms, rising, 1.8)


@pytest.mark.parametrize("position", [0, 24, -1])
@pytest.mark.parametrize("bad", [math.nan, math.inf])
def test_settled_levels_refuse_non_finite_node(position, bad):
    time, waveforms, rising = _settled_run()
    waveforms["v(x2)"] = waveforms["v(x2)"].copy()
    waveforms["v(x2)"][position] = bad
    with pytest.raises(ValueError, match="v\\(x2\\)"):
        settled_levels(time, waveforms, rising, 1.8)


@pytest.mark.parametrize(
    "change", ["no nodes", "short node", "zero supply", "nan supply", "unsorted time", "late crossings"])
def test_settled_levels_refuse_garbled_runs(change):
    time, waveforms, rising = _settled_run()
    supply = 1.8
    if change == "no nodes":
        waveforms = {}
    elif change == "short node":
        waveforms["v(x1)"] = waveforms["v(x1)"][:-1]
    elif change == "zero supply":
        supply = 0.0
    elif change == "nan supply":
        supply = math.nan
    elif change == "unsorted time":
        time = time[::-1]
    else:
        rising = [10e-9, 12e-9, 14e-9]
    with pytest.raises(ValueError):
        settled_levels(time, waveforms, rising, supply)
