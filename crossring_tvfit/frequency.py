from __future__ import annotations

import math
from dataclasses import dataclass

import numpy as np

CROSSING_VERSION = "2"
NEWTON_ITERATIONS = 100
NEWTON_RESOLUTION = 1e-12

ESTIMATE_FACTOR = 1.25
WINDOW_PERIODS = 5
MIN_PERIODS = 3
AGREEMENT = 5e-5

TEMPERATURE_TOLERANCE = 1e-6
SUPPLY_TOLERANCE = 1e-6

HALVING_LIMIT = 1e-4
MIN_STEP = 0.125e-12
QUALIFICATION_POINTS = ((60.0, 1.80), (120.0, 1.65), (0.0, 1.95))

_STEP_MATCH = 1e-9

MEASURED_PERIODS = 2
PERIOD_AGREEMENT = 1e-5
SETTLED_FIRST = 1e-6
SETTLED_LEAD = 0.1
SETTLED_CROSSINGS = 3
STEP_FACTOR = 2.0


def crossings(time, values, level: float) -> tuple[np.ndarray, np.ndarray]:
    """Rising and falling times at which values pass through level."""
    time = np.asarray(time, dtype=np.float64)
    values = np.asarray(values, dtype=np.float64)
    if time.ndim != 1 or values.ndim != 1:
        raise ValueError("time and values must be one-dimensional")
    if time.size != values.size:
        raise ValueError(f"time has {time.size} samples, values has {values.size}")
    if time.size < 2:
        raise ValueError(f"need at least two samples, got {time.size}")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values)) and math.isfinite(level)):
        raise ValueError("non-finite time, value or level")
    if np.any(np.diff(time) < 0):
        raise ValueError("time is not non-decreasing")

    # side of the level, a sample on the level keeps the side it came from
    side = np.sign(values - level)
    nonzero = np.flatnonzero(side)
    if nonzero.size == 0:
        return np.empty(0), np.empty(0)
    side[: nonzero[0]] = side[nonzero[0]]
    last_set = np.where(side != 0, np.arange(side.size), 0)
    side = side[np.maximum.accumulate(last_set)]

    # root of the local cubic inside each straddling interval
    rising = np.flatnonzero((side[:-1] < 0) & (side[1:] > 0))
    falling = np.flatnonzero((side[:-1] > 0) & (side[1:] < 0))
    return _cubic_crossings(time, values, level, rising), _cubic_crossings(time, values, level, falling)


def _cubic_crossings(time: np.ndarray, values: np.ndarray, level: float, index: np.ndarray) -> np.ndarray:
    """Crossing times inside the intervals [index, index + 1], each from the cubic through four samples."""
    if index.size == 0:
        return np.empty(0)
    t0, t1 = time[index], time[index + 1]
    width = t1 - t0
    y0 = values[index] - level
    y1 = values[index + 1] - level

    # the first and last intervals lack a side sample and take the quadratic through three samples,
    # a run of two samples the line, and a side sample at the same time as its neighbour is dropped
    has_left = index >= 1
    has_right = index + 2 < time.size
    left = np.maximum(index - 1, 0)
    right = np.minimum(index + 2, time.size - 1)
    has_left &= time[left] < t0
    has_right &= time[right] > t1
    instant = width <= 0
    has_left &= ~instant
    has_right &= ~instant
    scale = np.where(instant, 1.0, width)

    # newton form on s = (t - t0) / width with nodes 0, 1, then left, then right
    s_left = np.where(has_left, (time[left] - t0) / scale, -1.0)
    s_right = np.where(has_right, (time[right] - t0) / scale, 2.0)
    y_left = values[left] - level
    y_right = values[right] - level
    c1 = y1 - y0
    third = np.where(has_left, s_left, s_right)
    y_third = np.where(has_left, y_left, y_right)
    c2 = np.where(has_left | has_right, ((y_third - y1) / (third - 1.0) - c1) / third, 0.0)
    both = has_left & has_right
    upper = ((y_right - y_left) / (s_right - s_left) - (y_left - y1) / (s_left - 1.0)) / (s_right - 1.0)
    c3 = np.where(both, (upper - c2) / s_right, 0.0)

    # bracketed newton from the linear estimate, so that the root stays inside the interval
    sense = np.sign(y1)
    low = np.zeros_like(y0)
    high = np.ones_like(y0)
    s = -y0 / c1
    done = y0 == 0
    for _ in range(NEWTON_ITERATIONS):
        quadratic = c2 + (s - third) * c3
        linear = c1 + (s - 1.0) * quadratic
        value = sense * (y0 + s * linear)
        slope = sense * (linear + s * (quadratic + (s - 1.0) * c3))
        low = np.where(value < 0, s, low)
        high = np.where(value > 0, s, high)
        with np.errstate(divide="ignore", invalid="ignore"):
            step = s - value / slope
        bisect = ~np.isfinite(step) | (step <= low) | (step >= high)
        following = np.where(value == 0, s, np.where(bisect, 0.5 * (low + high), step))
        settled = (value == 0) | (np.abs(following - s) <= NEWTON_RESOLUTION)
        s = np.where(done, s, following)
        done |= settled
        if np.all(done):
            break
    if not np.all(done):
        raise ValueError(f"cubic crossing search did not settle in {NEWTON_ITERATIONS} iterations")
    return np.where(instant, t0, t0 + s * scale)


def window(expected_period: float) -> tuple[float, float]:
    """Discard time and stop time for a point of the given expected period."""
    if not (math.isfinite(expected_period) and expected_period > 0):
        raise ValueError(f"expected period must be positive and finite, got {expected_period!r}")
    estimate = ESTIMATE_FACTOR * expected_period
    return estimate, WINDOW_PERIODS * estimate


@dataclass(frozen=True)
class PeriodResult:
    period: float | None
    count: int
    spread: float | None
    reason: str | None
    short: bool = False

    @property
    def accepted(self) -> bool:
        return self.reason is None


def _checked_rising(rising) -> np.ndarray:
    rising = np.asarray(rising, dtype=np.float64)
    if rising.ndim != 1:
        raise ValueError("rising crossings must be one-dimensional")
    if not np.all(np.isfinite(rising)):
        raise ValueError("non-finite rising crossing")
    if np.any(np.diff(rising) <= 0):
        raise ValueError("rising crossings are not strictly increasing")
    return rising


def measure_period(rising, t_discard: float) -> PeriodResult:
    rising = _checked_rising(rising)
    if not math.isfinite(t_discard):
        raise ValueError("non-finite discard time")

    if rising.size == 0:
        return PeriodResult(period=None, count=0, spread=None, reason="no oscillation")

    kept = rising[rising > t_discard]
    periods = np.diff(kept)
    count = int(periods.size)
    if count < MIN_PERIODS:
        return PeriodResult(
            period=None,
            count=count,
            spread=None,
            reason=f"{count} full periods after {t_discard:.6g} s, fewer than {MIN_PERIODS}",
            short=True,
        )

    mean = float(np.mean(periods))
    spread = float((np.max(periods) - np.min(periods)) / mean)
    if spread > AGREEMENT:
        return PeriodResult(
            period=None,
            count=count,
            spread=spread,
            reason=f"period spread {spread:.3g} over {count} periods exceeds {AGREEMENT:g}",
        )
    return PeriodResult(period=mean, count=count, spread=spread, reason=None)


def ring_period(edges: dict, t_discard: float) -> PeriodResult:
    """Period of a ring node from its crossing record, one period between rising crossings."""
    return measure_period(edges["rise"], t_discard)


def check_readback(temp_requested: float, vdd_requested: float, temp_read, vdd_read) -> str | None:
    """Reason why the saved temperature or supply disagrees with the request, or None."""
    reasons = [
        _readback_reason("temperature", "C", temp_requested, temp_read, relative=False),
        _readback_reason("supply", "V", vdd_requested, vdd_read, relative=True),
    ]
    reasons = [reason for reason in reasons if reason is not None]
    return "; ".join(reasons) if reasons else None


def _readback_reason(label: str, unit: str, requested: float, read, relative: bool) -> str | None:
    try:
        requested = float(requested)
        read = np.asarray(read, dtype=np.float64).ravel()
    except (TypeError, ValueError):
        return f"{label} readback is not numeric"
    if read.size == 0:
        return f"{label} readback is empty"
    if not math.isfinite(requested):
        return f"requested {label} {requested} is not finite"
    if not np.all(np.isfinite(read)):
        return f"{label} readback holds non-finite values"

    if relative:
        if requested == 0:
            return f"requested {label} is zero, a relative readback check cannot run"
        error = np.abs(read - requested) / abs(requested)
        tolerance_text = f"{SUPPLY_TOLERANCE:g} relative"
        tolerance = SUPPLY_TOLERANCE
    else:
        error = np.abs(read - requested)
        tolerance_text = f"{TEMPERATURE_TOLERANCE:g} {unit}"
        tolerance = TEMPERATURE_TOLERANCE

    worst = int(np.argmax(error))
    if error[worst] > tolerance:
        return (
            f"{label} readback {read[worst]:.9g} {unit} differs from requested "
            f"{requested:.9g} {unit} by more than {tolerance_text}"
        )
    return None


def _validate_steps(periods: dict[float, list[float | None]]) -> None:
    if not periods:
        raise ValueError("no step has been simulated")
    for step, values in periods.items():
        if not (isinstance(step, (int, float)) and math.isfinite(step) and step > 0):
            raise ValueError(f"step {step!r} is not a positive finite number")
        if len(values) != len(QUALIFICATION_POINTS):
            raise ValueError(
                f"step {step:g} s has {len(values)} periods, "
                f"{len(QUALIFICATION_POINTS)} expected"
            )
        for value in values:
            if value is None:
                continue
            if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
                raise ValueError(f"step {step:g} s has period {value!r}, not a positive finite number")


def _present(periods: dict[float, list[float | None]], step: float) -> float | None:
    for key in periods:
        if abs(key - step) <= _STEP_MATCH * step:
            return key
    return None


def _point_name(index: int) -> str:
    temperature, supply = QUALIFICATION_POINTS[index]
    return f"{temperature:g} C {supply:.2f} V"


def _compare(coarse: list[float | None], fine: list[float | None]) -> tuple[float | None, str | None]:
    """Worst relative change between two steps, or why the pair fails."""
    worst = 0.0
    for index, (p_coarse, p_fine) in enumerate(zip(coarse, fine)):
        if p_coarse is None or p_fine is None:
            return None, f"no period at {_point_name(index)}"
        change = abs(p_coarse - p_fine) / p_fine
        if change >= HALVING_LIMIT:
            return change, f"change {change:.2e} at {_point_name(index)}"
        worst = max(worst, change)
    return worst, None


def qualify_step(periods: dict[float, list[float | None]]) -> tuple[float | None, str]:
    _validate_steps(periods)

    failures = []
    for step in sorted(periods, reverse=True):
        half = _present(periods, step / 2)
        if half is None:
            continue
        change, failure = _compare(periods[step], periods[half])
        if failure is None:
            return step, (
                f"step {step:g} s qualified: periods change by at most {change:.2e} "
                f"against {half:g} s at all {len(QUALIFICATION_POINTS)} points "
                f"(limit {HALVING_LIMIT:g})"
            )
        failures.append(f"{step:g} s against {half:g} s: {failure}")

    if not failures:
        steps = ", ".join(f"{step:g}" for step in sorted(periods, reverse=True))
        return None, f"no step has its half present (steps {steps} s)"
    return None, "no step qualified; " + "; ".join(failures)


def next_step_to_run(periods: dict[float, list[float | None]]) -> float | None:
    """Next halved step to simulate, or None when the set decides or MIN_STEP is reached."""
    step, _ = qualify_step(periods)
    if step is not None:
        return None

    step = max(periods)
    while True:
        half = step / 2
        if half < MIN_STEP * (1 - _STEP_MATCH):
            return None
        present = _present(periods, half)
        if present is None:
            return half
        step = present


# step pair


def _positive(label: str, value) -> float:
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{label} {value!r} is not a number") from None
    if not (math.isfinite(value) and value > 0):
        raise ValueError(f"{label} {value!r} is not positive and finite")
    return value


def extrapolate(coarse: float, fine: float) -> float:
    """Period extrapolated to zero step from the periods at steps h and h/2."""
    coarse = _positive("period at h", coarse)
    fine = _positive("period at h/2", fine)
    period = (4 * fine - coarse) / 3
    if not period > 0:
        raise ValueError(f"periods {coarse!r} at h and {fine!r} at h/2 extrapolate to {period!r}")
    return period


def step_difference(coarse: float, fine: float) -> float:
    """d = (P(h) - P(h/2)) / P, with P the extrapolated period."""
    period = extrapolate(coarse, fine)
    return (float(coarse) - float(fine)) / period


def scaled_difference(d_qualification: float, period_qualification: float, period: float) -> float:
    """The qualification's d carried to another period, as the step error follows h^2 over the edges."""
    try:
        d_qualification = float(d_qualification)
    except (TypeError, ValueError):
        raise ValueError(f"qualification d {d_qualification!r} is not a number") from None
    if not math.isfinite(d_qualification):
        raise ValueError(f"qualification d {d_qualification!r} is not finite")
    if d_qualification == 0:
        raise ValueError("qualification d is zero, no point can be compared with it")
    period_qualification = _positive("qualification period", period_qualification)
    period = _positive("period", period)
    return d_qualification * (period_qualification / period) ** 2


def consistent(d: float, d_qualification: float, period_qualification: float, period: float) -> bool:
    """Whether d lies within STEP_FACTOR of the qualification's d scaled to this period."""
    expected = scaled_difference(d_qualification, period_qualification, period)
    try:
        d = float(d)
    except (TypeError, ValueError):
        raise ValueError(f"d {d!r} is not a number") from None
    if not math.isfinite(d):
        raise ValueError(f"d {d!r} is not finite")
    ratio = d / expected
    return 1 / STEP_FACTOR <= ratio <= STEP_FACTOR


# settled start


def _discard_count(discard) -> int:
    if isinstance(discard, bool) or not isinstance(discard, (int, np.integer)) or discard not in (0, 1):
        raise ValueError(f"periods to discard must be 0 or 1, got {discard!r}")
    return int(discard)


def two_periods(rising, discard: int) -> PeriodResult:
    """Mean of the MEASURED_PERIODS periods after the discarded ones, counted from the first rising crossing."""
    rising = _checked_rising(rising)
    discard = _discard_count(discard)
    if rising.size == 0:
        return PeriodResult(period=None, count=0, spread=None, reason="no oscillation")

    available = max(rising.size - 1 - discard, 0)
    if available < MEASURED_PERIODS:
        return PeriodResult(
            period=None,
            count=available,
            spread=None,
            reason=f"{available} full periods after discarding {discard}, fewer than {MEASURED_PERIODS}",
            short=True,
        )

    periods = np.diff(rising[discard : discard + MEASURED_PERIODS + 1])
    mean = float(np.mean(periods))
    spread = float((np.max(periods) - np.min(periods)) / mean)
    if spread > PERIOD_AGREEMENT:
        return PeriodResult(
            period=None,
            count=MEASURED_PERIODS,
            spread=spread,
            reason=f"measured periods differ by {spread:.3g}, more than {PERIOD_AGREEMENT:g}",
        )
    return PeriodResult(period=mean, count=MEASURED_PERIODS, spread=spread, reason=None)


def first_period_offset(rising) -> float:
    """(first period - second period) / second period of a run from the settled start."""
    rising = _checked_rising(rising)
    if rising.size < 3:
        raise ValueError(f"{rising.size} rising crossings, a first and a second period need 3")
    first, second = np.diff(rising[:3])
    return float((first - second) / second)


def first_period_settled(rising) -> bool:
    return abs(first_period_offset(rising)) <= SETTLED_FIRST


def settled_time(rising) -> float:
    """SETTLED_LEAD of a period before the last rising crossing, which has a full period before it."""
    rising = _checked_rising(rising)
    if rising.size < SETTLED_CROSSINGS:
        raise ValueError(f"{rising.size} rising crossings, a settled run needs {SETTLED_CROSSINGS}")
    return float(rising[-1] - SETTLED_LEAD * (rising[-1] - rising[-2]))


def settled_levels(time, waveforms: dict, rising, supply: float) -> dict[str, float]:
    """k = v(node) / supply of every node at the settled time, linear in time between samples."""
    time = np.asarray(time, dtype=np.float64)
    if time.ndim != 1 or time.size < 2:
        raise ValueError("time must be one-dimensional with at least two samples")
    if not np.all(np.isfinite(time)):
        raise ValueError("non-finite time")
    if np.any(np.diff(time) < 0):
        raise ValueError("time is not non-decreasing")
    supply = _positive("supply", supply)
    if not waveforms:
        raise ValueError("no node waveform given")

    at = settled_time(rising)
    if not time[0] <= at <= time[-1]:
        raise ValueError(f"settled time {at:.6g} s lies outside the run ({time[0]:.6g} to {time[-1]:.6g} s)")

    levels = {}
    for node, values in waveforms.items():
        values = np.asarray(values, dtype=np.float64)
        if values.shape != time.shape:
            raise ValueError(f"{node} has {values.size} samples, time has {time.size}")
        if not np.all(np.isfinite(values)):
            raise ValueError(f"{node} holds non-finite values")
        levels[node] = float(np.interp(at, time, values)) / supply
    return levels
