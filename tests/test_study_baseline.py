import math
import re
from pathlib import Path

import numpy as np
import pytest

from crossring_tvfit import kit
from crossring_tvfit.grids import FIT_TEMPS, Point, fit_grid
from crossring_tvfit.pool import Job, Pool
from crossring_tvfit.rings import parse_candidate
from crossring_tvfit.study import baseline
from crossring_tvfit.study.baseline import (NFET, PFET, BaselineError, Threshold, baseline_lines, cell_sizes,
                                            crossing_voltage, fit_baseline, fixed_threshold_fit, free_threshold_fit,
                                            read_thresholds, threshold_job, threshold_voltages, worst_residual)
from crossring_tvfit.study.records import FailedPoint, FrequencyTable

CASES = Path(__file__).parent / "cases"
NAME = "nor3_1_n11_f4"
TEMPS = [float(temp) for temp in FIT_TEMPS]
POINTS = fit_grid()
NFET_TARGET = 100e-9 * 0.65 / 0.15
PFET_TARGET = 100e-9 * 1 / 0.15


def synthetic_thresholds() -> dict[float, Threshold]:
    # |Vtp| is the smaller one below 50 C and Vtn above it
    return {temp: Threshold(temp, 0.62 - 0.001 * temp, 0.58 - 0.0002 * temp) for temp in TEMPS}


def exact_delays(k: float, thresholds: dict[float, Threshold]) -> np.ndarray:
    return np.array([k * point.vdd / (point.vdd - thresholds[point.temp].smaller) ** 2 for point in POINTS])


def table_of(delays, name: str = NAME) -> FrequencyTable:
    stages = parse_candidate(name).stages
    frequencies = {name: {"fit": 1 / (2 * stages * np.asarray(delays, dtype=float)), "heldout": np.ones(72)}}
    return FrequencyTable(Path("synthetic.csv"), [name], frequencies)


# sizes from the extracted netlists

def test_ring_cell_sizes_come_from_the_netlist():
    sizes = cell_sizes(kit.extracted_netlist("nand2_1"), "nand2_1")

    assert sizes == {NFET: (0.65, 0.15), PFET: (1.0, 0.15)}


def write_cell(folder: Path, *devices: str) -> Path:
    path = folder / "cell.spice"
    lines = [".subckt cell A Y VGND VPWR"] + [f"X{index} {line}" for index, line in enumerate(devices)] + [".ends"]
    path.write_text("\n".join(lines) + "\n")
    return path


N_065 = f"Y A VGND VGND {NFET} w=0.65 l=0.15"
P_100 = f"Y A VPWR VPWR {PFET} w=1 l=0.15"


@pytest.mark.parametrize("devices, message", [
    ((N_065, f"Y A VGND VGND {NFET} w=0.42 l=0.15", P_100), f"2 sizes of {NFET}"),
    ((N_065, P_100, f"Y A VPWR VPWR {PFET} w=1 l=0.18"), f"2 sizes of {PFET}"),
    ((P_100,), f"no {NFET}"),
    ((N_065,), f"no {PFET}"),
    ((N_065, P_100, "Y A VPWR VPWR sky130_fd_pr__pfet_01v8 w=1 l=0.15"), "does not cover"),
    ((N_065, f"Y A VPWR VPWR {PFET} w=1"), "no readable w and l"),
])
def test_cell_without_exactly_one_size_of_each_model_fails(tmp_path, devices, message):
    with pytest.raises(BaselineError, match=re.escape(message)):
        cell_sizes(write_cell(tmp_path, *devices), "cell")


def test_ring_cells_of_differing_sizes_fail(tmp_path, monkeypatch):
    other = write_cell(tmp_path, f"Y A VGND VGND {NFET} w=0.42 l=0.15", P_100)
    real = kit.extracted_netlist
    monkeypatch.setattr(kit, "extracted_netlist", lambda cell: other if cell == "mux2i_1" else real(cell))

    with pytest.raises(BaselineError, match=f"ring cells differ in the size of {NFET}"):
        threshold_job([25.0])


# deck

def test_deck_sets_the_temperature_after_every_reset():
    job = threshold_job([0.0, 60.0, 120.0])
    lines = job.deck.splitlines()
    resets = [index for index, line in enumerate(lines) if line.strip() == "reset"]

    assert [lines[index + 1] for index in resets] == ["option temp=0", "option temp=60", "option temp=120"]
    assert f"xn nd ng 0 0 {NFET} w=0.65 l=0.15" in lines
    assert f"xp pd pg 0 0 {PFET} w=1 l=0.15" in lines
    assert "dc vng 0 1.8 0.001" in lines and "dc vpg 0 -1.8 -0.001" in lines
    assert [device.target for device in job.info["devices"]] == pytest.approx([NFET_TARGET, PFET_TARGET], rel=1e-5)


def test_twice_the_same_temperature_fails():
    with pytest.raises(BaselineError, match="twice"):
        threshold_job([60.0, 60.0])


# threshold against a second simulation

def operating_point_job(name: str, device: str, width: float, length: float, drain: float, gate: float,
                        temp: float) -> Job:
    deck = (CASES / "decks" / "threshold_operating_point.sp").read_text().format(
        models=kit.models_lib(), model=device, width=f"{width:g}", length=f"{length:g}", drain=f"{drain:g}",
        gate=repr(gate), temp=f"{temp:g}")
    return Job(name, deck, {"op.raw": {"values": ["i(vd)"], "readback": {"temp": "v(tsense)"}}})


def test_threshold_gives_the_target_current_in_an_operating_point(tmp_path):
    thresholds = threshold_voltages(Pool(workers=1, use_cache=False, runs=tmp_path / "dc", quiet=True), [0.0, 120.0])

    jobs = [operating_point_job("nfet_120", NFET, 0.65, 0.15, 1.8, thresholds[120.0].nfet, 120.0),
            operating_point_job("pfet_0", PFET, 1.0, 0.15, -1.8, -thresholds[0.0].pfet, 0.0)]
    entries = Pool(workers=1, use_cache=False, runs=tmp_path / "op", quiet=True).run(jobs)
    for job, temp, target in ((jobs[0], 120.0, NFET_TARGET), (jobs[1], 0.0, PFET_TARGET)):
        data = entries[job.name]["files"]["op.raw"]
        assert data["readback"]["temp"] == pytest.approx([temp, temp], abs=1e-6)
        current = abs(data["values"]["i(vd)"])
        assert current == pytest.approx(target, rel=0.01), (
            f"{job.name}: {current:.5g} A at the extracted threshold, {target:.5g} A expected")


def test_current_that_never_reaches_the_target_fails(tmp_path, monkeypatch):
    # 1 mA per square is far above what either device carries at 1.8 V
    monkeypatch.setattr(baseline, "CURRENT_PER_SQUARE", 1e-3)

    with pytest.raises(BaselineError, match=r"nfet_01v8 at 25 C: \|Id\| never reaches"):
        threshold_voltages(Pool(workers=1, use_cache=False, runs=tmp_path, quiet=True), [25.0])


def test_second_threshold_run_reads_the_cache(project):
    # the project fixture already holds a copy of the extracted netlists

    first_pool, second_pool = Pool(workers=1, quiet=True), Pool(workers=1, quiet=True)
    first = threshold_voltages(first_pool, [60.0])
    second = threshold_voltages(second_pool, [60.0])

    assert (first_pool.ran, second_pool.ran, second_pool.cached) == (1, 0, 1)
    assert second == first


# reading the threshold run

def threshold_entry(job: Job) -> dict:
    files = {}
    for temp, point in zip(job.info["temps"], job.info["points"]):
        for device in job.info["devices"]:
            sign = device.polarity
            files[point["raw"][device.label]] = {
                "readback": {"temp": [temp, temp], "drain": [sign * 1.8, sign * 1.8]},
                "values": {"gate_below": sign * 0.600, "gate_above": sign * 0.601, "crossing_count": 1.0,
                           "current_below": 0.9 * device.target, "current_above": 1.1 * device.target}}
    return {"returncode": 0, "files": files}


def test_crossing_is_linear_in_log_current():
    # the target is the geometric mean of the two samples, so it lies halfway in log|Id|
    assert crossing_voltage(0.5, 0.501, 1e-7, 4e-7, 2e-7) == pytest.approx(0.5005, abs=1e-12)
    assert crossing_voltage(-0.5, -0.501, 1e-7, 4e-7, 2e-7) == pytest.approx(0.5005, abs=1e-12)


def test_threshold_entry_gives_both_devices():
    job = threshold_job([0.0, 60.0])
    entry = threshold_entry(job)
    target = job.info["devices"][1].target
    entry["files"]["p1.raw"]["values"].update(current_below=target / 2, current_above=target * 2)

    found = read_thresholds(entry, job)

    share = math.log(1 / 0.9) / math.log(1.1 / 0.9)
    assert found[0.0].nfet == pytest.approx(0.600 + share * 0.001, abs=1e-12)
    assert found[60.0].pfet == pytest.approx(0.6005, abs=1e-12)
    assert found[60.0].smaller == found[60.0].pfet < found[60.0].nfet


@pytest.mark.parametrize("offset, passes", [(0.5e-6, True), (2e-6, False)])
def test_temperature_read_back_just_either_side_of_the_tolerance(offset, passes):
    job = threshold_job([60.0])
    entry = threshold_entry(job)
    entry["files"]["p0.raw"]["readback"]["temp"] = [60.0 + offset, 60.0 + offset]

    if passes:
        assert read_thresholds(entry, job)[60.0].pfet > 0
    else:
        with pytest.raises(BaselineError, match="pfet_01v8_hvt at 60 C: temperature readback"):
            read_thresholds(entry, job)


def test_wrong_temperature_read_back_fails():
    job = threshold_job([0.0, 120.0])
    entry = threshold_entry(job)
    entry["files"]["n1.raw"]["readback"]["temp"] = [27.0, 27.0]

    with pytest.raises(BaselineError, match="nfet_01v8 at 120 C: temperature readback 27"):
        read_thresholds(entry, job)


def test_wrong_drain_read_back_fails():
    job = threshold_job([60.0])
    entry = threshold_entry(job)
    entry["files"]["p0.raw"]["readback"]["drain"] = [1.8, 1.8]

    with pytest.raises(BaselineError, match="pfet_01v8_hvt at 60 C"):
        read_thresholds(entry, job)


@pytest.mark.parametrize("count, message", [(0.0, "never reaches"), (2.0, "passes .* 2 times"), (math.nan, "not finite")])
def test_current_without_exactly_one_crossing_fails(count, message):
    job = threshold_job([60.0])
    entry = threshold_entry(job)
    entry["files"]["n0.raw"]["values"]["crossing_count"] = count

    with pytest.raises(BaselineError, match=f"nfet_01v8 at 60 C: .*{message}"):
        read_thresholds(entry, job)


def test_sample_on_the_target_is_the_one_above():
    job = threshold_job([60.0])
    target = job.info["devices"][0].target
    entry = threshold_entry(job)
    entry["files"]["n0.raw"]["values"]["current_above"] = target

    assert read_thresholds(entry, job)[60.0].nfet == pytest.approx(0.601, abs=1e-12)

    entry["files"]["n0.raw"]["values"].update(current_below=target, current_above=1.1 * target)
    with pytest.raises(BaselineError, match="do not bracket"):
        read_thresholds(entry, job)


@pytest.mark.parametrize("values", [
    {"gate_above": 0.602},
    {"gate_below": 0.601, "gate_above": 0.600},
    {"current_below": 1.2 * NFET_TARGET},
    {"current_below": 0.0},
])
def test_garbled_bracket_fails(values):
    job = threshold_job([60.0])
    entry = threshold_entry(job)
    entry["files"]["n0.raw"]["values"].update(values)

    with pytest.raises(BaselineError, match="nfet_01v8 at 60 C"):
        read_thresholds(entry, job)


def test_missing_or_failed_threshold_result_fails():
    job = threshold_job([0.0, 60.0])
    entry = threshold_entry(job)
    entry["files"]["p1.raw"] = {"missing": "ngspice wrote no p1.raw"}
    entry["error"] = "Error: no such vector"

    with pytest.raises(BaselineError, match=r"pfet_01v8_hvt at 60 C: ngspice wrote no p1.raw \(Error: no such vector\)"):
        read_thresholds(entry, job)

    del entry["files"]["p1.raw"]
    with pytest.raises(BaselineError, match="pfet_01v8_hvt at 60 C: no result"):
        read_thresholds(entry, job)

    del entry["files"]["n0.raw"]["values"]["gate_above"]
    with pytest.raises(BaselineError, match="nfet_01v8 at 0 C: the result has no 'gate_above'"):
        read_thresholds(entry, job)

    with pytest.raises(BaselineError, match="threshold run failed: killed"):
        read_thresholds({"failed": "killed"}, job)


# delay model fits

def test_k_and_residuals_by_hand():
    # x = Vdd / (Vdd - Vt)^2 is 1.25, 1.7 and 1.9; the delays make u = x / Td equal to 1, 2 and 4 (1/ns)
    vdds = np.array([1.8, 1.7, 1.9])
    thresholds = np.array([0.6, 0.7, 0.9])
    delays = np.array([1.25e-9, 0.85e-9, 0.475e-9])

    k, residuals = fixed_threshold_fit(delays, vdds, thresholds)

    # K = (1 + 2 + 4) / (1 + 4 + 16) ns = 1/3 ns, and K u - 1 = -2/3, -1/3, +1/3
    assert k == pytest.approx(1e-9 / 3, rel=1e-12)
    assert residuals == pytest.approx([-2 / 3, -1 / 3, 1 / 3], abs=1e-12)


def test_k_and_worst_residual_of_one_slow_point_by_hand():
    k0 = 60e-12
    thresholds = synthetic_thresholds()
    delays = exact_delays(k0, thresholds)
    slow = POINTS.index(Point(120.0, 1.65))
    delays[slow] *= 1.1

    fit = fit_baseline(NAME, table_of(delays), thresholds)

    # u = 1/K0 at 90 points and 1/(1.1 K0) at one, so K = K0 (90 + 1/1.1) / (90 + 1/1.21)
    ratio = (90 + 1 / 1.1) / (90 + 1 / 1.21)
    assert fit.dc.k == pytest.approx(k0 * ratio, rel=1e-9)
    assert fit.dc.worst_point == Point(120.0, 1.65)
    assert fit.dc.worst == pytest.approx(ratio / 1.1 - 1, abs=1e-9)
    assert fit.dc.residuals[0] == pytest.approx(ratio - 1, abs=1e-9)


def test_exact_delays_give_back_k_and_thresholds():
    k0 = 60e-12
    thresholds = synthetic_thresholds()
    delays = exact_delays(k0, thresholds)

    fit = fit_baseline(NAME, table_of(delays), thresholds)
    assert fit.stages == 11
    assert fit.delays == pytest.approx(delays, rel=1e-12)
    assert fit.dc.k == pytest.approx(k0, rel=1e-9)
    assert np.max(np.abs(fit.dc.residuals)) < 1e-12

    # the free fit starts 30 mV away from the thresholds that made the delays
    offset = {temp: Threshold(temp, value.nfet + 0.03, value.pfet + 0.03) for temp, value in thresholds.items()}
    fit = fit_baseline(NAME, table_of(delays), offset)
    assert fit.free.k == pytest.approx(k0, rel=1e-6)
    assert [fit.free.thresholds[temp] for temp in TEMPS] == pytest.approx(
        [thresholds[temp].smaller for temp in TEMPS], abs=1e-6)
    assert fit.dc.thresholds[0.0] == pytest.approx(0.61)


@pytest.mark.parametrize("true, held", [(1.59, False), (1.61, True)])
def test_free_threshold_just_either_side_of_its_bound(true, held):
    columns = np.array([TEMPS.index(point.temp) for point in POINTS])
    vdds = np.array([point.vdd for point in POINTS])
    delays = 30e-12 * vdds / (vdds - true) ** 2
    start = np.full(len(TEMPS), 1.55)

    k, free, residuals = free_threshold_fit(delays, vdds, columns, 30e-12, start)

    if held:
        assert np.max(free) == pytest.approx(1.6, abs=1e-9)
        assert np.max(np.abs(residuals)) > 0.1
    else:
        assert free == pytest.approx(np.full(len(TEMPS), true), abs=1e-6)


def test_free_fit_that_stops_early_fails(monkeypatch):
    monkeypatch.setattr(baseline, "FREE_EVALUATIONS", 1)
    thresholds = synthetic_thresholds()
    offset = {temp: Threshold(temp, value.nfet + 0.03, value.pfet + 0.03) for temp, value in thresholds.items()}

    with pytest.raises(BaselineError, match=f"{NAME}: the fit with Vt free did not converge"):
        fit_baseline(NAME, table_of(exact_delays(60e-12, thresholds)), offset)


@pytest.mark.parametrize("threshold, passes", [(1.6499, True), (1.65, False)])
def test_dc_threshold_just_either_side_of_the_lowest_supply(threshold, passes):
    vdds = np.array([1.65, 1.8])
    delays = np.array([1e-9, 1e-10])
    if passes:
        assert fixed_threshold_fit(delays, vdds, np.array([threshold, 0.6]))[0] > 0
    else:
        with pytest.raises(BaselineError, match="Vt reaches Vdd"):
            fixed_threshold_fit(delays, vdds, np.array([threshold, 0.6]))


@pytest.mark.parametrize("residuals, index", [
    ([0.03, -0.01, 0.02], 0),
    ([0.02, -0.01, 0.03], 2),
    ([-0.03, 0.01, 0.02], 0),
    ([0.02, 0.01, -0.03], 2),
    ([0.02, -0.02, 0.01], 0),
])
def test_worst_residual_in_either_order(residuals, index):
    points = [Point(0.0, 1.65), Point(10.0, 1.65), Point(0.0, 1.70)]

    assert worst_residual(np.array(residuals), points) == (residuals[index], points[index])


def test_worst_residual_of_garbled_input_fails():
    with pytest.raises(BaselineError):
        worst_residual(np.array([0.1, math.nan]), POINTS[:2])
    with pytest.raises(BaselineError):
        worst_residual(np.array([0.1]), POINTS[:2])


@pytest.mark.parametrize("value", [0.0, -1e9, math.nan])
def test_non_positive_frequency_fails(value):
    table = table_of(exact_delays(60e-12, synthetic_thresholds()))
    table.frequencies[NAME]["fit"][40] = value

    with pytest.raises(BaselineError, match=f"{NAME}: frequency .* at {POINTS[40].label()} is not a positive"):
        fit_baseline(NAME, table, synthetic_thresholds())


def test_failed_point_or_absent_candidate_fails():
    table = table_of(exact_delays(60e-12, synthetic_thresholds()))
    table.frequencies[NAME]["fit"][5] = math.nan
    table.failed[NAME] = [FailedPoint("fit", POINTS[5], "ring did not oscillate")]

    with pytest.raises(BaselineError, match=f"{NAME} has 1 failed fit-grid point"):
        fit_baseline(NAME, table, synthetic_thresholds())
    with pytest.raises(BaselineError, match="nand2_1_n11_f1 is not in the frequency table"):
        fit_baseline("nand2_1_n11_f1", table, synthetic_thresholds())


def test_missing_threshold_temperature_fails():
    thresholds = synthetic_thresholds()
    del thresholds[70.0]

    with pytest.raises(BaselineError, match="0 threshold results at 70 C"):
        fit_baseline(NAME, table_of(exact_delays(60e-12, synthetic_thresholds())), thresholds)


# report text

def test_report_lines_hold_every_candidate_and_the_named_rings():
    thresholds = synthetic_thresholds()
    fits = {NAME: fit_baseline(NAME, table_of(exact_delays(60e-12, thresholds)), thresholds)}

    lines = baseline_lines(fits, thresholds, [NAME])

    row = next(line for line in lines if line.startswith(NAME))
    assert row.split()[1] == "60.0000"
    table = lines[lines.index(f"{NAME} thresholds (V)") + 2:]
    assert len(table) == 13
    assert table[0].split() == ["0", "0.6200", "0.5800", "0.5800", "0.5800"]
    assert table[-1].split() == ["120", "0.5000", "0.5560", "0.5000", "0.5000"]

    with pytest.raises(BaselineError, match="nand2_1_n11_f1 has no baseline fit"):
        baseline_lines(fits, thresholds, ["nand2_1_n11_f1"])
