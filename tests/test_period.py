import re

import numpy as np
import pytest

from crossring_tvfit import frequency
from crossring_tvfit.grids import REFERENCE
from crossring_tvfit.pool import Job, Pool
from crossring_tvfit.rings import parse_candidate
from crossring_tvfit.sweep import (STAGE_DELAY_GUESS, derive, derive_pair, pair_job, pair_stop, ring_deck, ring_job,
                                   settled_job)

KNOWN_PERIOD = 789e-12


def _square_wave(period: float, cycles: int, samples: int) -> tuple[np.ndarray, np.ndarray]:
    time = np.linspace(0.0, cycles * period, cycles * samples + 1)
    phase = np.mod(time / period + 0.1, 1.0)
    values = np.where(phase < 0.5, 1.8, 0.0)

    # finite edges of 2% of a period, so that every crossing lies inside a sample interval
    edge = 0.02 * period
    for start in np.arange(-0.1, cycles + 1) * period:
        for at, low, high in ((start, 0.0, 1.8), (start + period / 2, 1.8, 0.0)):
            mask = (time >= at) & (time <= at + edge)
            values[mask] = low + (high - low) * (time[mask] - at) / edge
    return time, values


def test_reader_period_of_50_percent_duty_waveform():
    time, values = _square_wave(KNOWN_PERIOD, 12, 400)
    rising, falling = frequency.crossings(time, values, 0.9)
    high = falling[1:6] - rising[:5] if falling[0] > rising[0] else falling[:5] - rising[:5]
    assert np.allclose(high, KNOWN_PERIOD / 2, rtol=1e-6)

    result = frequency.ring_period({"rise": rising.tolist(), "fall": falling.tolist()}, 2 * KNOWN_PERIOD)
    assert result.period is not None, f"point rejected: {result.reason}"
    assert result.period == pytest.approx(KNOWN_PERIOD, rel=1e-6), (
        f"measured period {result.period:.6g} s differs from the known period {KNOWN_PERIOD:.6g} s")


def test_pair_reader_period_of_50_percent_duty_waveforms():
    # runs at h and h/2 of 1.0003 and 1.000075 times the known period extrapolate to it
    coarse, fine = KNOWN_PERIOD * 1.0003, KNOWN_PERIOD * 1.000075
    files = {}
    for run, period in enumerate((coarse, fine)):
        time, values = _square_wave(period, 6, 400)
        rising, falling = frequency.crossings(time, values, 0.9)
        files[f"p0_{run}.raw"] = {"crossings": {f"v(loop)@{0.9:.9g}": {"rise": rising.tolist(),
                                                                       "fall": falling.tolist()}},
                                  "readback": {"temp": [60.0] * 2, "vdd": [1.8] * 2}}
    job = Job("pair", "* pair\n", {}, {"points": [REFERENCE], "expected": KNOWN_PERIOD, "step": 4e-12,
                                       "runs": [4e-12, 2e-12], "settle": 1})

    [result] = derive_pair({"key": "k" * 64, "files": files}, job)
    assert result.period is not None, f"point rejected: {result.reason}"
    for measured, known in zip(result.runs, (coarse, fine)):
        assert measured == pytest.approx(known, rel=1e-6), (
            f"pair run period {measured:.6g} s differs from the known period {known:.6g} s")
    assert result.period == pytest.approx(KNOWN_PERIOD, rel=1e-6), (
        f"extrapolated period {result.period:.6g} s differs from the known period {KNOWN_PERIOD:.6g} s")


def test_ring_period_against_ngspice_meas(tmp_path):
    candidate = parse_candidate("nand2_1_n11_f1")
    job = ring_job("meas_check", candidate, [REFERENCE], 1e-12, 2e-9, measure=(3, 7))
    entry = Pool(workers=1, use_cache=False, runs=tmp_path, quiet=True).run([job])[job.name]
    assert "failed" not in entry, entry.get("failed")

    log = (tmp_path / job.name / "ngspice.log").read_text()
    found = dict(re.findall(r"^(first_rise|last_rise)\s*=\s*([-+0-9.eE]+)", log, re.M))
    assert set(found) == {"first_rise", "last_rise"}, "ngspice .meas printed no crossing times"
    meas_period = (float(found["last_rise"]) - float(found["first_rise"])) / 4

    result = derive(entry, job)[0]
    assert result.period is not None, f"point rejected: {result.reason}"
    assert result.period == pytest.approx(meas_period, rel=1e-3), (
        f"reader period {result.period:.6g} s differs from the ngspice .meas period {meas_period:.6g} s")


PAIR_MEAS_TOLERANCE = 2e-5


def test_pair_run_period_against_ngspice_meas(tmp_path):
    candidate = parse_candidate("nand2_1_n11_f1")
    guess = 2 * candidate.stages * STAGE_DELAY_GUESS * candidate.fanout
    pool = Pool(workers=1, use_cache=False, runs=tmp_path, quiet=True)
    settled = settled_job("meas_settled", candidate, guess)
    [start] = derive(pool.run([settled])[settled.name], settled)
    assert start.levels, f"settled run failed: {start.reason}"

    # the sweep's pair deck, with .meas of the rising crossings that bound the two measured periods of its h/2 run
    settle = 1
    job = pair_job("meas_pair", candidate, [REFERENCE], 4e-12, guess, start.levels, settle)
    measured = ring_deck(candidate, [REFERENCE], 4e-12, guess, runs=job.info["runs"], reltol=job.info["reltol"],
                         levels=start.levels, stop=pair_stop(guess, settle), measure=(settle + 1, settle + 3))
    assert [line for line in measured.splitlines() if not line.startswith("meas ")] == job.deck.splitlines()
    job.deck = measured
    entry = pool.run([job])[job.name]
    assert "failed" not in entry, entry.get("failed")

    log = (tmp_path / job.name / "ngspice.log").read_text()
    found = dict(re.findall(r"^(first_rise|last_rise)\s*=\s*([-+0-9.eE]+)", log, re.M))
    assert set(found) == {"first_rise", "last_rise"}, "ngspice .meas printed no crossing times"
    meas_period = (float(found["last_rise"]) - float(found["first_rise"])) / 2

    [result] = derive(entry, job)
    assert result.period is not None, f"point rejected: {result.reason}"
    assert result.runs[1] == pytest.approx(meas_period, rel=PAIR_MEAS_TOLERANCE), (
        f"reader period {result.runs[1]:.9g} s of the run at 2 ps differs from the ngspice .meas period "
        f"{meas_period:.9g} s")
