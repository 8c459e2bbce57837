import csv
import datetime
import hashlib
import json
import math
import os
import re
import shutil
import signal
from pathlib import Path

import pytest

from crossring_tvfit import cli, decks, fingers, frequency, kit, pool, raw, sweep
from crossring_tvfit.grids import FAST, QUALIFICATION, REFERENCE, SLOW, Point
from crossring_tvfit.pool import Job, Pool
from crossring_tvfit.rings import menu, parse_candidate

POINT = Point(60.0, 1.8)
EXPECTED = 1e-9
LEVEL_KEY = f"v(loop)@{0.9:.9g}"
N11, N21 = "nand2_1_n11_f1", "nand2_1_n21_f1"


def _job(points=(POINT,)):
    return Job("synthetic", "* synthetic\n", {}, {"points": list(points), "expected": EXPECTED, "step": 1e-12})


def _entry(periods, temp=60.0, vdd=1.8, start=1.3e-9):
    rising = [start]
    for period in periods:
        rising.append(rising[-1] + period)
    return {"key": "k" * 64, "returncode": 0, "error": None, "files": {"p0.raw": {
        "crossings": {LEVEL_KEY: {"rise": rising, "fall": [value + 0.5e-9 for value in rising]}},
        "readback": {"temp": [temp, temp], "vdd": [vdd, vdd]}}}}


def test_period_from_entry():
    result = sweep.derive(_entry([1.1e-9] * 5), _job())[0]
    assert result.period == pytest.approx(1.1e-9, rel=1e-12)
    assert result.frequency == pytest.approx(1 / 1.1e-9)


def test_acceptance_applies_to_cached_entry(monkeypatch):
    entry = _entry([1.1e-9, 1.1e-9 * (1 + 3e-5), 1.1e-9, 1.1e-9])
    assert sweep.derive(entry, _job())[0].period is not None

    monkeypatch.setattr(frequency, "AGREEMENT", 1e-5)
    again = sweep.derive(entry, _job())[0]
    assert again.period is None
    assert "spread" in again.reason


@pytest.mark.parametrize("temp, vdd", [(60.0 + 2e-6, 1.8), (60.0, 1.8 * (1 + 2e-6))])
def test_readback_mismatch_fails_point(temp, vdd):
    result = sweep.derive(_entry([1.1e-9] * 5, temp=temp, vdd=vdd), _job())[0]
    assert result.period is None and result.reason


def test_missing_raw_keeps_ngspice_error():
    entry = {"key": "k", "returncode": 1, "error": "Error: timestep too small", "files": {
        "p0.raw": {"missing": "transient stopped at 2e-10 s of 6.25e-09 s"}}}
    result = sweep.derive(entry, _job())[0]
    assert result.period is None
    assert "timestep too small" in result.reason and "stopped" in result.reason


def test_failed_job_fails_every_point():
    points = (POINT, Point(0.0, 1.95))
    results = sweep.derive({"failed": "ngspice ended by signal 9"}, _job(points))
    assert [result.period for result in results] == [None, None]
    assert all("signal" in result.reason for result in results)


def test_short_window_is_marked_for_retry():
    result = sweep.derive(_entry([1.1e-9] * 2), _job())[0]
    assert result.period is None and result.short


# pair runs

COARSE, FINE = 1.0003e-9, 1.000075e-9


def _pair_job(points=(POINT,), settle=1, step=4e-12, **info):
    return Job("pair", "* pair\n", {}, {"points": list(points), "expected": EXPECTED, "step": step,
                                         "runs": [step, step / 2], "settle": settle, "reltol": sweep.SWEEP_RELTOL,
                                         "levels": {}, "section": "tt", **info})


def _run(period, count=5, first=None, start=0.1e-9, temp=60.0, vdd=1.8):
    """A raw file's entry with count rising crossings one period apart, the first period of length first."""
    rising = [start, start + (period if first is None else first)]
    while len(rising) < count:
        rising.append(rising[-1] + period)

    # falling crossings a period of their own apart, so that a reader of the wrong edge gets another period
    falling = [value + 0.4 * period + 0.01 * period * index for index, value in enumerate(rising)]
    return {"crossings": {f"v(loop)@{vdd / 2:.9g}": {"rise": rising, "fall": falling}},
            "readback": {"temp": [temp, temp], "vdd": [vdd, vdd]}}


def _pair_entry(*runs, index=0):
    return {"key": "p" * 64, "returncode": 0, "error": None,
            "files": {f"p{index}_{run}.raw": data for run, data in enumerate(runs)}}


def test_pair_period_and_step_difference_against_a_hand_calculation():
    entry = _pair_entry(_run(COARSE, first=COARSE * 1.001), _run(FINE, first=FINE * 1.002))
    [result] = sweep.derive_pair(entry, _pair_job())

    # (4 x 1.000075 - 1.0003) / 3 = 1.0 ns, and d = (1.0003 - 1.000075) / 1.0 = 2.25e-4
    assert result.period == pytest.approx(1.0e-9, rel=1e-12)
    assert result.step_difference == pytest.approx(2.25e-4, rel=1e-6)
    assert result.runs == pytest.approx([COARSE, FINE], rel=1e-12)
    assert result.first == pytest.approx(FINE * 1.002, rel=1e-12)
    assert result.step == 4e-12 and result.key == "p" * 64 and result.reason is None


def test_pair_is_read_through_derive():
    entry = _pair_entry(_run(COARSE), _run(FINE))

    assert sweep.derive(entry, _pair_job())[0].period == sweep.derive_pair(entry, _pair_job())[0].period


def test_unsettled_first_period_is_measured_without_its_discard():
    entry = _pair_entry(_run(COARSE, first=COARSE * 1.001), _run(FINE, first=FINE * 1.001))

    [result] = sweep.derive_pair(entry, _pair_job(settle=0))
    assert result.period is None
    assert result.reason.startswith("run at 4e-12 s: measured periods differ by")


def test_pair_of_several_points_reads_each_file():
    slow = Point(120.0, 1.65)
    entry = _pair_entry(_run(COARSE), _run(FINE))
    entry["files"].update(_pair_entry(_run(2 * COARSE, temp=120.0, vdd=1.65), _run(2 * FINE, temp=120.0, vdd=1.65),
                                      index=1)["files"])

    first, second = sweep.derive_pair(entry, _pair_job([POINT, slow]))
    assert first.point == POINT and first.period == pytest.approx(1.0e-9, rel=1e-12)
    assert second.point == slow and second.period == pytest.approx(2.0e-9, rel=1e-12)


def test_pair_without_its_second_run_fails():
    entry = _pair_entry(_run(COARSE))

    [result] = sweep.derive_pair(entry, _pair_job())
    assert result.period is None and result.reason == "no result" and not result.short


def test_pair_run_stopped_early_keeps_the_ngspice_error():
    entry = _pair_entry(_run(COARSE), {"missing": "transient stopped at 2e-10 s of 4.5e-09 s"})
    entry["error"] = "Error: timestep too small"

    [result] = sweep.derive_pair(entry, _pair_job())
    assert result.period is None
    assert "stopped at 2e-10 s" in result.reason and "timestep too small" in result.reason


@pytest.mark.parametrize("settle", [0, 1])
def test_short_pair_run_is_marked_for_retry(settle):
    entry = _pair_entry(_run(COARSE, count=settle + 3), _run(FINE, count=settle + 2))

    [result] = sweep.derive_pair(entry, _pair_job(settle=settle))
    assert result.period is None and result.short
    assert result.reason == f"run at 2e-12 s: 1 full periods after discarding {settle}, fewer than 2"


@pytest.mark.parametrize("run", [0, 1])
@pytest.mark.parametrize("temp, vdd", [(60.0 + 2e-6, 1.8), (60.0, 1.8 * (1 + 2e-6))])
def test_pair_readback_mismatch_fails_point(run, temp, vdd):
    runs = [_run(COARSE), _run(FINE)]
    runs[run]["readback"] = {"temp": [temp, temp], "vdd": [vdd, vdd]}

    [result] = sweep.derive_pair(_pair_entry(*runs), _pair_job())
    assert result.period is None and "readback" in result.reason and not result.short


def test_failed_pair_deck_fails_every_point():
    results = sweep.derive_pair({"failed": "ngspice ended by signal 9"}, _pair_job([POINT, FAST]))

    assert [(result.period, result.reason, result.step) for result in results] == [
        (None, "ngspice ended by signal 9", 4e-12)] * 2


def test_pair_acceptance_applies_to_cached_entry(monkeypatch):
    fine = _run(FINE, count=3)
    rising = fine["crossings"][LEVEL_KEY]["rise"]
    rising.append(rising[-1] + FINE * (1 + 8e-6))
    entry = _pair_entry(_run(COARSE), fine)
    assert sweep.derive_pair(entry, _pair_job())[0].period is not None

    monkeypatch.setattr(frequency, "PERIOD_AGREEMENT", 5e-6)
    again = sweep.derive_pair(entry, _pair_job())[0]
    assert again.period is None and "measured periods differ" in again.reason


def test_settled_run_gives_its_levels():
    data = _run(1.0e-9, count=9)
    data["levels"] = {"time": 8.3e-9, "values": {"v(loop)": 0.4, "v(n1)": 0.93, "v(tap)": 0.35}}
    job = Job("settled", "* settled\n", {}, {"points": [REFERENCE], "expected": EXPECTED, "step": 2e-12,
                                              "settled": True})

    [result] = sweep.derive(_pair_entry(data), job)
    assert result.levels == {"loop": 0.4, "n1": 0.93, "tap": 0.35}
    assert result.period is None and result.reason is None

    del data["levels"]
    [result] = sweep.derive(_pair_entry(data), job)
    assert result.levels is None and result.reason == "the settled run gave no levels"


# step difference against the qualification's

D_QUALIFICATION, P_QUALIFICATION, P_POINT = 2.0e-4, 1.0e-9, 1.25e-9

# 2e-4 x (1.0 / 1.25)^2
SCALED = 1.28e-4


def _judged(d, halved=False, period=P_POINT):
    qualification = sweep.Qualification(4e-12, "", {}, None, [], {}, 1, D_QUALIFICATION, P_QUALIFICATION)
    result = sweep.PointResult(SLOW, period, None, key="j" * 64, runs=[1.0, 1.0], step_difference=d, step=4e-12)
    return sweep.judge(result, qualification, halved)


@pytest.mark.parametrize("ratio, inside", [(2 * (1 - 1e-6), True), (2 * (1 + 1e-6), False),
                                           (0.5 * (1 + 1e-6), True), (0.5 * (1 - 1e-6), False)])
@pytest.mark.parametrize("halved", [False, True])
def test_step_difference_against_the_factor_of_2(ratio, inside, halved):
    expected = SCALED / (4 if halved else 1)
    judged = _judged(ratio * expected, halved)

    if inside:
        assert judged.period == P_POINT and judged.reason is None and not judged.off_step
        return
    assert judged.period is None
    assert judged.off_step is not halved
    assert judged.reason == (f"step difference {ratio * expected:.3g} lies outside a factor of 2 of {expected:.3g}"
                             + (" at half the steps too" if halved else ""))
    assert judged.step_difference == ratio * expected and judged.key == "j" * 64 and judged.step == 4e-12


def test_step_difference_of_the_qualification_period_is_not_scaled():
    assert _judged(1.9 * D_QUALIFICATION, period=P_QUALIFICATION).period == P_QUALIFICATION
    assert _judged(2.1 * D_QUALIFICATION, period=P_QUALIFICATION).period is None


def test_step_difference_of_the_wrong_sign_is_outside():
    assert _judged(-SCALED).off_step


def test_point_without_a_step_difference_is_not_judged():
    qualification = sweep.Qualification(4e-12, "", {}, None, [], {}, 1, D_QUALIFICATION, P_QUALIFICATION)
    failed = sweep.PointResult(SLOW, None, "no oscillation")
    single = sweep.PointResult(SLOW, P_POINT, None, runs=[P_POINT])

    assert sweep.judge(failed, qualification) is failed
    assert sweep.judge(single, qualification) is single


def _judged_at(step, d):
    qualification = sweep.Qualification(4e-12, "", {}, None, [], {}, 1, D_QUALIFICATION, P_QUALIFICATION)
    result = sweep.PointResult(SLOW, P_POINT, None, key="j" * 64, runs=[1.0, 1.0], step_difference=d, step=step)
    return sweep.judge(result, qualification)


# a row that the records hold for a step retry carries the halved step, and is judged against d / 4
@pytest.mark.parametrize("step, halved", [(2e-12, True), (4e-12 * (1 - 1e-6), True), (4e-12 * (1 - 1e-10), False),
                                          (4e-12, False)])
def test_row_below_the_qualified_step_is_judged_at_half_the_steps(step, halved):
    quarter, whole = _judged_at(step, SCALED / 4), _judged_at(step, SCALED)

    accepted, refused = (quarter, whole) if halved else (whole, quarter)
    assert accepted.period == P_POINT and accepted.reason is None and not accepted.off_step
    assert refused.period is None and refused.off_step is not halved and refused.step == step
    assert refused.reason.endswith(" at half the steps too") is halved


# record tables

def _write_records(path, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=sweep.RECORD_FIELDS)
        writer.writeheader()
        writer.writerows(rows)


def _row(**changes):
    row = {"candidate": N11, "grid": "fit", "temp_c": "60", "vdd_v": "1.8", "frequency_hz": "9.0e8",
           "period_s": "1.1111111111e-09", "step_s": "1e-12", "key": "abc", "acceptance": sweep.PAIR_ACCEPTANCE,
           "reason": "", "step_difference": "1.5e-05"}
    row.update(changes)
    return row


def test_records_reused_only_on_matching_key_and_rule(tmp_path):
    path = tmp_path / "frequencies.csv"
    _write_records(path, [_row()])
    records = sweep.Records(path)
    found = records.lookup("abc", POINT, N11)
    assert found.period == pytest.approx(1.1111111111e-09)
    assert found.step_difference == 1.5e-05 and found.step == 1e-12
    assert records.lookup("abd", POINT, N11) is None
    assert records.lookup("abc", Point(70.0, 1.8), N11) is None
    assert records.lookup("abc", POINT, N21) is None

    _write_records(path, [_row(acceptance="periods>=2")])
    assert sweep.Records(path).lookup("abc", POINT, N11) is None


def test_records_bypassed_when_disabled(tmp_path):
    path = tmp_path / "frequencies.csv"
    _write_records(path, [_row()])
    assert sweep.Records(path, enabled=False).lookup("abc", POINT, N11) is None
    assert sweep.Records(path, enabled=False).keys_at(POINT, N11) == []


@pytest.mark.parametrize("first, second", [("abc", "abd"), ("abd", "abc")])
def test_keys_at_a_point_in_table_order(tmp_path, first, second):
    path = tmp_path / "frequencies.csv"
    _write_records(path, [_row(key=first), _row(grid="heldout", key=second),
                          _row(grid="heldout", temp_c="0", key="abe")])
    qualification = _one_row_table(tmp_path / "qualification.csv", sweep.QUALIFICATION_FIELDS,
                                   {**QUALIFICATION_ROW, "key": first, "acceptance": sweep.PAIR_ACCEPTANCE})

    # the qualification row repeats the first key at the same point
    assert sweep.Records(path, extra=(qualification,)).keys_at(POINT, N11) == [first, second]


@pytest.mark.parametrize("changes", [
    {"candidate": N21}, {"temp_c": "60.001"}, {"vdd_v": "1.801"}, {"acceptance": "periods>=2"},
    {"key": "", "acceptance": sweep.ACCEPTANCE},
], ids=["other-candidate", "other-temperature", "other-supply", "other-rule", "no-key"])
def test_keys_at_leaves_out_rows_that_are_not_reused(tmp_path, changes):
    path = tmp_path / "frequencies.csv"
    _write_records(path, [_row(key="abc"), _row(grid="heldout", **{"key": "abd", **changes})])

    assert sweep.Records(path).keys_at(POINT, N11) == ["abc"]


def test_garbled_records_are_refused(tmp_path):
    path = tmp_path / "frequencies.csv"
    path.write_text("candidate,temp\nnand2_1_n11_f1,60\n")
    with pytest.raises(ValueError, match="missing"):
        sweep.Records(path)


def test_failed_record_keeps_its_reason(tmp_path):
    path = tmp_path / "frequencies.csv"
    _write_records(path, [_row(frequency_hz="", period_s="", reason="no oscillation")])
    result = sweep.Records(path).lookup("abc", POINT, N11)
    assert result.period is None and result.reason == "no oscillation"


def test_write_records_replaces_only_named_candidates(tmp_path):
    path = tmp_path / "frequencies.csv"
    _write_records(path, [_row(), _row(candidate=N21)])
    sweep.write_records(path, [_row(period_s="2e-09")], {N11})
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    assert sorted((row["candidate"], row["period_s"]) for row in rows) == [
        (N11, "2e-09"), (N21, "1.1111111111e-09")]


def test_record_rows_carry_the_step_and_step_difference_of_each_point():
    results = {"fit": [sweep.PointResult(POINT, 1.0e-9, None, key="a" * 64, step_difference=2.25e-4, step=2e-12),
                       sweep.PointResult(SLOW, None, "no oscillation", key="a" * 64)]}

    first, second = sweep.record_rows(parse_candidate(N11), 4e-12, results)
    assert (first["step_s"], first["step_difference"], first["period_s"], first["acceptance"]) == (
        "2e-12", "2.250000e-04", "1.0000000000e-09", sweep.PAIR_ACCEPTANCE)
    assert (second["step_s"], second["step_difference"], second["period_s"], second["reason"]) == (
        "4e-12", "", "", "no oscillation")


def test_points_per_deck_by_count():
    for name in (N11, "nand2_1_n31_f1", "nand2_4_n11_f4"):
        for step in (4e-12, 0.5e-12):
            assert sweep.points_per_deck(parse_candidate(name), step, 163) == math.ceil(163 / sweep.SWEEP_DECKS)
    assert sweep.points_per_deck(parse_candidate(N11), 1e-12, 3) == 1
    assert sweep.points_per_deck(parse_candidate(N11), 1e-12, 17) == 2


# decks

def _levels(name):
    return {net: 0.25 if index % 2 else 0.75 for index, net in enumerate(sweep.ring_nodes(parse_candidate(name)))}


def test_ring_deck_sets_temperature_after_every_reset():
    deck = sweep.ring_deck(parse_candidate(N11), [POINT, Point(120.0, 1.65)], 1e-12, EXPECTED)
    lines = [line.strip() for line in deck.splitlines()]
    resets = [index for index, line in enumerate(lines) if line == "reset"]
    assert len(resets) == 2
    for index in resets:
        assert lines[index - 1].startswith("alterparam vsup=")
        assert lines[index + 1].startswith("option temp=")
        assert lines[index + 2].startswith("tran ")
    assert deck.count(f'.include "{kit.section_models("tt")}"') == 1
    assert ".lib " not in deck
    assert "set num_threads=1" in deck


def test_pair_deck_runs_both_steps_from_the_settled_levels():
    candidate = parse_candidate(N11)
    levels = _levels(N11)
    job = sweep.pair_job("pair", candidate, [POINT, SLOW], 4e-12, EXPECTED, levels, 1)
    lines = [line.strip() for line in job.deck.splitlines()]

    # 1.25 x 1 ns x (1 + 2 + 0.5 + 0.1)
    stop = decks.number(4.5e-9)
    resets = [index for index, line in enumerate(lines) if line == "reset"]
    assert len(resets) == 2
    for point, index in zip(range(2), resets):
        assert lines[index + 1].startswith("option temp=")
        assert lines[index + 2] == f"tran 4e-12 {stop} 0 4e-12"
        assert lines[index + 3].startswith(f"write p{point}_0.raw v(loop) v(vdd)")
        assert lines[index + 4] == f"tran 2e-12 {stop} 0 2e-12"
        assert lines[index + 5].startswith(f"write p{point}_1.raw v(loop) v(vdd)")
    assert ".option reltol=1e-05" in lines
    initial = [line for line in lines if line.startswith(".ic ")]
    assert initial == [f".ic v({net})={{{value!r}*vsup}}" for net, value in sorted(levels.items())]
    assert set(levels) == set(sweep.ring_nodes(candidate))
    assert {"loop", "tap", "xen.a_113_47", "xs10.a_113_47", "xtap.a_27_47"} <= set(levels)
    assert sorted(job.extract) == ["p0_0.raw", "p0_1.raw", "p1_0.raw", "p1_1.raw"]
    assert {spec["stop"] for spec in job.extract.values()} == {4.5e-9}


def test_pair_stop_against_a_hand_calculation():
    assert sweep.pair_stop(1e-9, 1) == pytest.approx(4.5e-9, rel=1e-12)
    assert sweep.pair_stop(1e-9, 0) == pytest.approx(3.25e-9, rel=1e-12)


def test_pair_deck_refuses_levels_without_every_ring_net():
    levels = _levels(N11)
    del levels["n4"]

    with pytest.raises(ValueError, match=f"{N11}: no settled level for n4"):
        sweep.pair_job("pair", parse_candidate(N11), [POINT], 4e-12, EXPECTED, levels, 1)


def test_settled_deck_saves_every_node_of_the_ring():
    candidate = parse_candidate("nand2_1_n11_f2")
    job = sweep.settled_job("settled", candidate, EXPECTED)
    nets = sweep.top_nets(candidate)
    nodes = sweep.ring_nodes(candidate)

    assert sorted(nets) == sorted(["loop", "tap"] + [f"n{index}" for index in range(1, 11)]
                                  + [f"open{index}_1" for index in range(11)])

    # every instance (enable, 10 stages, 11 dummies, tap) adds the inner nodes of its cell
    inner = {name: sweep.cell_nodes(fingers.merged_netlist(name)) for name in candidate.cells_used()}
    assert len(nodes) == len(nets) + (1 + 10 + 11) * len(inner["nand2_1"]) + len(inner["buf_1"])
    assert "xs1." + inner["nand2_1"][0] in nodes and "xtap." + inner["buf_1"][0] in nodes
    assert job.extract["p0_0.raw"]["levels"]["vectors"] == [f"v({node})" for node in nodes]
    assert job.extract["p0_0.raw"]["stop"] == pytest.approx(1.25 * EXPECTED * sweep.SETTLED_PERIODS)
    start = 1.25 * EXPECTED * (sweep.SETTLED_PERIODS - sweep.SETTLED_KEPT)
    assert f" {float(sweep.decks.number(start)):.6g}" in job.deck or sweep.decks.number(start) in job.deck
    assert "reset" in job.deck and ".ic v(loop)={0}" in job.deck
    assert f"save v({nodes[-1]})" in job.deck


def test_settled_deck_writes_only_its_last_periods():
    candidate = parse_candidate(N11)
    job = sweep.settled_job("settled", candidate, EXPECTED)
    lines = [line.strip() for line in job.deck.splitlines()]

    # 1.25 x 1 ns x 8 periods, of which the last 3 are written
    stop, start = decks.number(10e-9), decks.number(6.25e-9)
    [tran] = [index for index, line in enumerate(lines) if line.startswith("tran ")]
    assert lines[tran] == f"tran 2e-12 {stop} {start} 2e-12"
    assert lines[tran + 1] == "write p0_0.raw"
    saves = [line for line in lines if line.startswith("save ")]
    assert saves == [f"save v({node})" for node in sweep.ring_nodes(candidate)] + ["save v(vdd) v(tsense)"]
    assert lines.index(saves[-1]) == tran - 1


def test_single_net_deck_writes_from_time_zero():
    lines = [line.strip() for line in sweep.ring_deck(parse_candidate(N11), [POINT], 1e-12, EXPECTED).splitlines()]

    assert not any(line.startswith("save ") for line in lines)
    [tran] = [index for index, line in enumerate(lines) if line.startswith("tran ")]
    assert lines[tran].split()[3] == "0"
    assert lines[tran + 1] == "write p0.raw v(loop) v(vdd) v(tsense)"


CELL_NETLIST = Path(__file__).parent / "cases" / "netlists" / "inner_nodes.spice"


def test_cell_nodes_of_a_small_netlist():
    # ports and node 0 are left out, every other node is listed once, in the order it first appears
    assert sweep.cell_nodes(CELL_NETLIST) == ["mid", "low", "wire"]


def test_cell_nodes_of_a_missing_netlist_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        sweep.cell_nodes(tmp_path / "absent.spice")


def test_cell_nodes_of_a_netlist_without_a_subcircuit_fails(tmp_path):
    path = tmp_path / "nokit_1.spice"
    path.write_text("".join(line + "\n" for line in CELL_NETLIST.read_text().splitlines()
                            if not line.startswith(".subckt")))

    # every port would otherwise be taken for an inner node
    with pytest.raises(ValueError, match=re.escape(str(path))):
        sweep.cell_nodes(path)


def _netlists(tmp_path, inner):
    """Made-up netlists of the cells of a ring, each with the given inner nodes."""
    paths = {}
    for name, nodes in inner.items():
        ports = {"buf_1": "A VGND VNB VPB VPWR X"}.get(name, "A B C VGND VNB VPB VPWR Y")
        devices = [f"X{index} {node} A VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=0.15" for index, node in enumerate(nodes)]
        paths[name] = tmp_path / f"{name}.spice"
        paths[name].write_text("\n".join([f".subckt {kit.full_name(name)} {ports}", *devices, ".ends"]) + "\n")
    return paths.__getitem__


def test_ring_nodes_with_fan_out_by_count(tmp_path):
    candidate = parse_candidate("nor3_1_n11_f4")
    nodes = sweep.ring_nodes(candidate, _netlists(tmp_path, {"nor3_1": ["p1", "p2"], "nand2_1": ["s"],
                                                             "buf_1": ["mid"]}))

    # loop, n1 to n10, three open outputs on each of the 11 ring nets and the tap
    nets = sweep.top_nets(candidate)
    assert len(nets) == 1 + 10 + 3 * 11 + 1
    assert nodes[:len(nets)] == nets

    # 10 stages and 30 dummies of nor3_1, the enable gate and its 3 dummies of nand2_1, the tap buffer
    inner = nodes[len(nets):]
    assert len(inner) == 2 * 40 + 1 * 4 + 1 == 85
    assert len(set(nodes)) == len(nodes)
    assert inner[:3] == ["xen.s", "xs1.p1", "xs1.p2"]
    assert {"xd10_3.p1", "xd10_3.p2", "xd0_3.s", "xtap.mid"} <= set(inner)
    assert "xd0_3.p1" not in inner and "xen.p1" not in inner


def test_ring_nodes_of_a_menu_ring_with_fan_out():
    candidate = parse_candidate("nor3_1_n11_f4")
    nodes = sweep.ring_nodes(candidate)

    # nor3_1 holds a_193_297 and a_109_297 between its pull-up devices, nand2_1 a_113_47 and buf_1 a_27_47
    assert sweep.cell_nodes(fingers.merged_netlist("nor3_1")) == ["a_193_297", "a_109_297"]
    assert len(nodes) == 45 + 2 * 40 + 4 + 1
    assert {"xd10_3.a_109_297", "xd0_3.a_113_47", "xtap.a_27_47"} <= set(nodes)


def test_settled_start_sets_every_node_in_ngspice(tmp_path):
    candidate = parse_candidate("nor3_1_n11_f2")
    nodes = sweep.ring_nodes(candidate)
    levels = {node: (index + 1) / (len(nodes) + 1) for index, node in enumerate(nodes)}

    # a few steps at 1.65 V, saving every node, so that the first sample holds the initial solution
    deck = sweep.ring_deck(candidate, [SLOW], 2e-12, EXPECTED, runs=[2e-12], levels=levels, saved=nodes, stop=10e-12)
    pool.run_job(Job("initial", deck, {}), tmp_path)
    [plot] = raw.read_raw(tmp_path / "initial" / "p0_0.raw")

    assert plot.data["time"][0] == 0.0
    first = {node: float(plot.vector(f"v({node})")[0]) for node in nodes}
    assert first == pytest.approx({node: level * SLOW.vdd for node, level in levels.items()}, abs=1e-6)


def test_settled_run_keeps_its_last_periods_in_ngspice(tmp_path):
    candidate = parse_candidate(N11)
    job = sweep.settled_job("settled", candidate, EXPECTED)
    entry = pool.run_job(job, tmp_path)
    [plot] = raw.read_raw(tmp_path / "settled" / "p0_0.raw")
    [result] = sweep.derive(entry, job)

    # nothing before 1.25 x 1 ns x 5 is written, and every node of the ring has its level
    assert 6.25e-9 <= plot.data["time"][0] <= 6.25e-9 + 2e-12
    assert plot.data["time"][-1] == pytest.approx(10e-9, rel=1e-9)
    assert result.reason is None and sorted(result.levels) == sorted(sweep.ring_nodes(candidate))
    assert all(-0.1 < level < 1.1 for level in result.levels.values())


# sweep of a pool stand-in

# the stand-in's step error: a quadratic term that makes d follow the square of the period ratio, and a cubic term
# that the extrapolation leaves over
QUADRATIC = 2.5e-5


def _base(point):
    return 1e-9 * (1 + point.temp / 1000) / point.vdd


def _stand_in_period(point, step, cubic=0.0, factor=1.0):
    size = step / 1e-12
    return _base(point) * (1 + factor * (QUADRATIC * size ** 2 + cubic * size ** 3)
                           * (_base(REFERENCE) / _base(point)) ** 2)


def _stand_in_difference(step, point=REFERENCE):
    coarse, fine = _stand_in_period(point, step), _stand_in_period(point, step / 2)
    return frequency.step_difference(coarse, fine)


class StoringPool:
    """Stands in for the pool: every deck gets an entry made from its points and is stored in the cache. short names
    the decks whose first point (or the points given by index) gets too few periods, scale multiplies the step error
    at points of a deck, first sets the first period's offset at a point of every pair deck, tight offsets the
    periods at a point of every tight deck."""

    def __init__(self, stop_after=None, short=(), cut=(), stop_signal=None, failed=None, cubic=0.0, scale=None,
                 first=None, tight=None, levels=True):
        self.workers, self.use_cache, self.store = 1, True, True
        self.ran = self.cached = 0
        self.ran_keys = set()
        self.names = []
        self.stop_after = stop_after
        self.short = short if isinstance(short, dict) else {name: {0} for name in short}
        self.cut = set(cut)
        self.stop_signal = stop_signal
        self.failed = failed or {}
        self.cubic = cubic
        self.scale = scale or {}
        self.first = first or {}
        self.tight = tight or {}
        self.levels = levels

    def run(self, jobs, on_final=None):
        entries = {}
        for job in jobs:
            if job.name in self.cut:
                entries[job.name] = {"failed": f"JobCut: {job.name}: ngspice ended by signal 9 (SIGKILL)", "cut": True}
                self.names.append(job.name)
                continue
            if job.name in self.failed:
                entries[job.name] = {"failed": self.failed[job.name]}
                self.names.append(job.name)
                continue
            entries[job.name] = entry = self.entry(job, sweep.job_key(job))
            pool.write_cache(entry)
            self.names.append(job.name)
            self.ran += 1
            self.ran_keys.add(entry["key"])
            if on_final:
                on_final(job, entry)
            if len(self.names) == self.stop_after:
                if self.stop_signal:
                    signal.raise_signal(self.stop_signal)
                raise KeyboardInterrupt
        return entries

    def entry(self, job, key):
        files = {}
        short = self.short.get(job.name, set())
        for index, point in enumerate(job.info["points"]):
            readback = {"temp": [point.temp] * 2, "vdd": [point.vdd] * 2}
            edge = f"v({sweep.LOOP_NET})@{point.vdd / 2:.9g}"
            if job.info.get("settled"):
                period = _base(point)
                rising = [period * (count + 0.5) for count in range(8)]
                files["p0_0.raw"] = data = {"crossings": {edge: {"rise": rising, "fall": rising}},
                                            "readback": readback}
                if self.levels:
                    name = job.name.removesuffix("_settled")
                    data["levels"] = {"time": 7.4 * period,
                                      "values": {f"v({net})": value for net, value in _levels(name).items()}}
                continue
            if "runs" not in job.info:
                # six full periods after the discard time, or two
                t_discard, _ = frequency.window(job.info["expected"])
                period = _stand_in_period(point, job.info["step"])
                rising = [t_discard + 1e-12 + count * period for count in range(3 if index in short else 7)]
                files[f"p{index}.raw"] = {"crossings": {edge: {"rise": rising, "fall": rising}}, "readback": readback}
                continue
            offset = self.tight.get(index, 0.0) if "_tight_" in job.name else 0.0
            for run, step in enumerate(job.info["runs"]):
                period = _stand_in_period(point, step, self.cubic, self.scale.get(job.name, {}).get(index, 1.0))
                period *= 1 + offset
                count = job.info["settle"] + (2 if index in short else 4)
                rising = [0.1 * period, 0.1 * period + period * (1 + self.first.get(index, 0.0))]
                while len(rising) < count:
                    rising.append(rising[-1] + period)
                files[f"p{index}_{run}.raw"] = {
                    "crossings": {edge: {"rise": rising, "fall": [value + period / 2 for value in rising]}},
                    "readback": readback}
        return {"key": key, "returncode": 0, "error": None, "files": files, "seconds": 2.5}


@pytest.fixture
def text_decks(project, monkeypatch):
    """Decks keyed by their text alone, with times to six digits as the deck template has them."""
    def deck(candidate, points, step, expected, section="tt", measure=None, runs=None, reltol=sweep.RELTOL,
             levels=None, saved=None, stop=None, start=0.0):
        times = " ".join(decks.number(value) for value in [step, expected, stop or 0, start] + (runs or []))
        return (f"* {candidate.name} {section} {times} {reltol:g} {measure} {saved} {sweep.format_levels(levels)} "
                + " ".join(point.label() for point in points))

    monkeypatch.setattr(sweep, "ring_deck", deck)
    monkeypatch.setattr(sweep, "job_key", lambda job: hashlib.sha256(job.deck.encode()).hexdigest())


def _qualified(candidate, step=1e-12):
    name = candidate if isinstance(candidate, str) else candidate.name
    reference = sweep.PointResult(REFERENCE, _base(REFERENCE), None, key="q" * 64)
    return sweep.Qualification(step, f"step {step:g} s qualified", {step: [_base(point) for point in QUALIFICATION]},
                               reference, [], _levels(name), 0, _stand_in_difference(step), _base(REFERENCE))


def _unqualified(candidate):
    reference = sweep.PointResult(REFERENCE, None, "no oscillation", key="q" * 64)
    return sweep.Qualification(None, "reference estimate failed: no oscillation", {}, reference, [])


EIGHT = {"fit": [Point(temp, vdd) for temp in (0.0, 120.0) for vdd in (1.65, 1.75, 1.85, 1.95)]}


@pytest.fixture
def two_decks(text_decks, monkeypatch):
    """Eight points of nand2_1_n11_f1 in two pair decks of four at 1 ps, and their keep calls."""
    monkeypatch.setattr(sweep, "SWEEP_DECKS", 2)
    candidate = parse_candidate(N11)
    qualification = _qualified(N11)
    chunks, jobs = sweep.sweep_jobs(candidate, qualification, EIGHT)
    assert [len(chunk) for chunk in chunks] == [4, 4]
    kept = []
    return candidate, qualification, chunks, jobs, kept, lambda chunk, results: kept.append((chunk, results))


def _retried(candidate, job, kind, indices):
    return (sweep.window_retry if kind == "w2" else sweep.step_retry)(candidate, job, indices)


def test_sweep_retries_short_and_outlying_points(two_decks):
    candidate, qualification, chunks, jobs, kept, keep = two_decks
    first, second = (job.name for job in jobs)
    stand_in = StoringPool(short={first: {0}}, scale={second: {1: 3.0, 2: 3.0}, f"{second}_h2": {1: 3.0}})

    results = sweep.sweep(stand_in, sweep.Records(None, enabled=False), candidate, qualification, EIGHT, keep)

    assert stand_in.names == [first, second, f"{first}_w2", f"{second}_h2"]
    window = _retried(candidate, jobs[0], "w2", [0])
    halved = _retried(candidate, jobs[1], "h2", [1, 2])
    assert window.info["points"] == [chunks[0][0][1]] and window.info["expected"] == 2 * jobs[0].info["expected"]
    assert halved.info["points"] == [chunks[1][1][1], chunks[1][2][1]]
    assert halved.info["runs"] == [0.5e-12, 0.25e-12] and halved.info["settle"] == 0

    # the keep of each deck comes once, with its final rows
    assert [chunk for chunk, _ in kept] == chunks
    by_point = {}
    for chunk, final in kept:
        assert not any(result.short or result.off_step for result in final)
        by_point.update({point: result for (_, point), result in zip(chunk, final)})
    retried, healed, failed = chunks[0][0][1], chunks[1][1][1], chunks[1][2][1]
    assert (by_point[retried].key, by_point[retried].step) == (sweep.job_key(window), 1e-12)
    assert (by_point[healed].key, by_point[healed].step) == (sweep.job_key(halved), 0.5e-12)
    assert by_point[healed].step_difference == pytest.approx(_stand_in_difference(0.5e-12, healed), rel=1e-9)
    assert by_point[failed].period is None and by_point[failed].key == sweep.job_key(halved)
    assert by_point[failed].reason.endswith("lies outside a factor of 2 of "
                                            f"{_stand_in_difference(0.5e-12, failed):.3g} at half the steps too")
    for point, result in by_point.items():
        if point != failed:
            assert result.period == pytest.approx(_base(point), rel=1e-9) and result.reason is None

    # results by grid, in the order of supply and temperature
    assert [result.point for result in results["fit"]] == sorted(EIGHT["fit"], key=lambda item: (item.vdd, item.temp))
    assert {result.point: result for result in results["fit"]} == by_point


def test_point_still_short_after_its_retry_fails(two_decks):
    candidate, qualification, chunks, jobs, kept, keep = two_decks
    first = jobs[0].name
    stand_in = StoringPool(short={first: {2}, f"{first}_w2": {0}})

    sweep.sweep(stand_in, sweep.Records(None, enabled=False), candidate, qualification, EIGHT, keep)

    assert stand_in.names == [first, jobs[1].name, f"{first}_w2"]
    chunk, final = kept[1]
    assert chunk == chunks[0] and len(kept) == 2
    assert final[2].period is None and not final[2].short
    assert final[2].reason == "run at 1e-12 s: 1 full periods after discarding 0, fewer than 2"


def test_window_retry_of_an_outlying_point_goes_on_to_half_the_steps(two_decks):
    candidate, qualification, chunks, jobs, kept, keep = two_decks
    first = jobs[0].name
    stand_in = StoringPool(short={first: {3}}, scale={f"{first}_w2": {0: 0.3}})

    sweep.sweep(stand_in, sweep.Records(None, enabled=False), candidate, qualification, EIGHT, keep)

    assert stand_in.names == [first, jobs[1].name, f"{first}_w2", f"{first}_h2"]
    [(chunk, final)] = [item for item in kept if item[0] == chunks[0]]
    assert final[3].key == sweep.job_key(_retried(candidate, jobs[0], "h2", [3]))
    assert final[3].step == 0.5e-12 and final[3].period == pytest.approx(_base(chunk[3][1]), rel=1e-9)


class _DeckToRun(Exception):
    pass


class _RecordsOnly:
    """Stands in for the pool where every deck must come from the records."""

    workers, use_cache, store = 1, True, False

    def run(self, jobs, on_final=None):
        if jobs:
            raise _DeckToRun(" ".join(job.name for job in jobs))
        return {}


def _resweep(two_decks, tmp_path, stand_in):
    """The rows of a sweep written to a frequency table, and a second sweep that must take them all from it."""
    candidate, qualification, chunks, jobs, kept, keep = two_decks
    first = sweep.sweep(stand_in, sweep.Records(None, enabled=False), candidate, qualification, EIGHT, keep)
    path = tmp_path / "frequencies.csv"
    sweep.write_records(path, sweep.record_rows(candidate, qualification.step, first), set())

    again = sweep.sweep(_RecordsOnly(), sweep.Records(path), candidate, qualification, EIGHT)

    def fields(result):
        return (result.point, result.key, result.step, result.reason,
                None if result.period is None else f"{result.period:.10e}")

    assert [fields(result) for result in again["fit"]] == [fields(result) for result in first["fit"]]
    return first


def test_records_reused_under_all_three_keys(two_decks, tmp_path):
    candidate, qualification, chunks, jobs, _, _ = two_decks
    first, second = (job.name for job in jobs)
    stand_in = StoringPool(short={first: {0}}, scale={second: {1: 3.0, 2: 3.0}})

    results = _resweep(two_decks, tmp_path, stand_in)
    keys = {sweep.job_key(job) for job in jobs + [_retried(candidate, jobs[0], "w2", [0]),
                                                  _retried(candidate, jobs[1], "h2", [1, 2])]}
    assert {result.key for result in results["fit"]} == keys

    # the rows of each deck as recorded() finds them
    records = sweep.Records(tmp_path / "frequencies.csv")
    for chunk, job in zip(chunks, jobs):
        rows = sweep.recorded(records, candidate, job)
        by_point = {result.point: result for result in results["fit"]}
        assert [(row.point, row.key, row.step) for row in rows] == [
            (point, by_point[point].key, by_point[point].step) for _, point in chunk]


def test_records_reused_after_a_step_retry_with_a_failed_point(two_decks, tmp_path):
    _, _, _, jobs, _, _ = two_decks
    second = jobs[1].name
    stand_in = StoringPool(scale={second: {1: 3.0, 2: 3.0}, f"{second}_h2": {1: 3.0}})

    results = _resweep(two_decks, tmp_path, stand_in)
    assert sum(result.period is None for result in results["fit"]) == 1


def test_records_reused_for_a_deck_with_both_retries(two_decks, tmp_path):
    _, _, _, jobs, _, _ = two_decks
    first = jobs[0].name
    stand_in = StoringPool(short={first: {0}}, scale={first: {1: 3.0}})

    results = _resweep(two_decks, tmp_path, stand_in)
    assert len({result.key for result in results["fit"]}) == 4


def _recorded_deck(two_decks, tmp_path, keys):
    """recorded() for the first deck, with a row at each of its points under the key given for it."""
    candidate, qualification, _, jobs, _, _ = two_decks
    job = jobs[0]
    results = {"fit": [sweep.PointResult(point, _base(point), None, key=key, step=job.info["step"])
                       for point, key in zip(job.info["points"], keys)]}
    path = tmp_path / "frequencies.csv"
    sweep.write_records(path, sweep.record_rows(candidate, qualification.step, results), set())
    return sweep.recorded(sweep.Records(path), candidate, job)


@pytest.mark.parametrize("kind", ["w2", "h2"])
def test_recorded_finds_the_rows_of_one_retry(two_decks, tmp_path, kind):
    candidate, _, _, jobs, _, _ = two_decks
    main, retry = sweep.job_key(jobs[0]), sweep.job_key(_retried(candidate, jobs[0], kind, [1, 3]))
    keys = [main, retry, main, retry]

    rows = _recorded_deck(two_decks, tmp_path, keys)
    assert [row.key for row in rows] == keys
    assert [row.period for row in rows] == pytest.approx([_base(point) for point in jobs[0].info["points"]])


@pytest.mark.parametrize("window, halved", [(1, 3), (3, 1)])
def test_recorded_finds_the_rows_of_both_retries(two_decks, tmp_path, window, halved):
    candidate, _, _, jobs, _, _ = two_decks
    keys = [sweep.job_key(jobs[0])] * 4
    keys[window] = sweep.job_key(_retried(candidate, jobs[0], "w2", [window]))
    keys[halved] = sweep.job_key(_retried(candidate, jobs[0], "h2", [halved]))

    assert [row.key for row in _recorded_deck(two_decks, tmp_path, keys)] == keys


@pytest.mark.parametrize("case", ["other-points", "swapped", "unknown"])
def test_recorded_refuses_a_row_of_no_retry_of_its_points(two_decks, tmp_path, case):
    candidate, _, _, jobs, _, _ = two_decks
    keys = [sweep.job_key(jobs[0])] * 4
    if case == "other-points":
        keys[1] = sweep.job_key(_retried(candidate, jobs[0], "w2", [1, 2]))
    elif case == "swapped":
        keys[1] = sweep.job_key(_retried(candidate, jobs[0], "h2", [3]))
        keys[3] = sweep.job_key(_retried(candidate, jobs[0], "w2", [1]))
    else:
        keys[1] = "f" * 64

    assert _recorded_deck(two_decks, tmp_path, keys) is None


def test_failed_retry_deck_gives_a_failed_point(two_decks):
    candidate, qualification, chunks, jobs, kept, keep = two_decks
    first = jobs[0].name
    reason = f"{first}_w2 killed its Dask worker on 2 attempts (tcp://127.0.0.1:40001, tcp://127.0.0.1:40002)"
    stand_in = StoringPool(short={first: {0}}, failed={f"{first}_w2": reason})

    results = sweep.sweep(stand_in, sweep.Records(None, enabled=False), candidate, qualification, EIGHT, keep)

    assert stand_in.names == [first, jobs[1].name, f"{first}_w2"]
    by_point = {result.point: result for result in results["fit"]}
    final = [by_point[point] for _, point in chunks[0]]
    assert final[0].period is None and final[0].reason == reason and not final[0].short and not final[0].key
    assert all(result.period is not None for result in final[1:])
    assert sum(result.period is None for result in results["fit"]) == 1

    # the failed retry has no key, so its deck is not kept as finished
    assert [chunk for chunk, _ in kept] == [chunks[1]]


# qualification of a pool stand-in

NAMES = {kind: f"{N11}_{kind}" for kind in ("estimate", "settled")}
NAMES.update({f"{kind}{step}": f"{N11}_{kind}_{step * 1000}fs" for kind in ("pair", "tight") for step in (4, 2, 1)})


def _qualify(stand_in, progress=None):
    return sweep.qualify(stand_in, sweep.Records(None, enabled=False), parse_candidate(N11), progress)


def test_first_step_qualifies(text_decks):
    stand_in = StoringPool()
    qualification = _qualify(stand_in)

    assert stand_in.names == [NAMES[name] for name in ("estimate", "settled", "pair4", "tight4")]
    assert qualification.step == 4e-12 and qualification.settle == 0
    assert qualification.levels == _levels(N11)
    assert qualification.step_difference == pytest.approx(_stand_in_difference(4e-12), rel=1e-9)
    assert qualification.reference_period == pytest.approx(_base(REFERENCE), rel=1e-9)
    assert qualification.periods[4e-12] == pytest.approx([_base(point) for point in QUALIFICATION], rel=1e-9)
    assert [(run, step, result.point) for run, step, result in qualification.rows] == (
        [("settled", 2e-12, REFERENCE)] + [("pair", 4e-12, point) for point in QUALIFICATION]
        + [("tight", 1e-12, point) for point in (REFERENCE, FAST)])
    assert qualification.text.startswith("step 4e-12 s qualified")


def test_step_that_fails_gives_way_to_the_next(text_decks):
    # the cubic term leaves b h^3 (1/6 - 1/384) between the pair and the tight extrapolation: 5.3e-5 at 4 ps and
    # 6.6e-6 at 2 ps
    stand_in = StoringPool(cubic=5e-6)
    qualification = _qualify(stand_in)

    assert stand_in.names == [NAMES[name] for name in ("estimate", "settled", "pair4", "tight4", "pair2", "tight2")]
    assert qualification.step == 2e-12
    assert sorted(qualification.periods) == [2e-12, 4e-12]
    worst = 5e-6 * 8 * (1 / 6 - 1 / 384) * (_base(REFERENCE) / _base(FAST)) ** 2
    found = re.search(r"lies within (\S+) of the extrapolation", qualification.text)
    assert float(found.group(1)) == pytest.approx(worst, rel=1e-2)


@pytest.mark.parametrize("offsets, where", [({0: 0.5e-5, 1: 1.01e-5}, FAST), ({0: 1.01e-5, 1: 0.5e-5}, REFERENCE)])
def test_agreement_just_past_the_limit_fails_at_the_worst_point(text_decks, offsets, where):
    qualification = _qualify(StoringPool(tight=offsets))

    assert qualification.step is None and qualification.settle is None
    error = 1.01e-5 / (1 + 1.01e-5)
    assert qualification.text == "no step qualified; " + "; ".join(
        f"{step:g} s: {error:.2e} from the reference at {where.label()}" for step in sweep.PAIR_STEPS)


@pytest.mark.parametrize("offsets", [{0: 0.99e-5, 1: 0.5e-5}, {0: 0.5e-5, 1: 0.99e-5}])
def test_agreement_just_inside_the_limit_qualifies(text_decks, offsets):
    assert _qualify(StoringPool(tight=offsets)).step == 4e-12


@pytest.mark.parametrize("index", [0, 1, 2])
@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("offset, settle", [(1.1e-6, 1), (0.9e-6, 0)])
def test_settle_follows_the_worst_first_period(text_decks, index, sign, offset, settle):
    qualification = _qualify(StoringPool(first={index: sign * offset}))

    assert qualification.step == 4e-12 and qualification.settle == settle
    assert f"{offset:.2e}" in qualification.text


def test_settled_run_without_levels_stops_the_qualification(text_decks):
    stand_in = StoringPool(levels=False)
    qualification = _qualify(stand_in)

    assert stand_in.names == [NAMES["estimate"], NAMES["settled"]]
    assert qualification.step is None and qualification.levels is None
    assert qualification.text == "settled run failed: the settled run gave no levels"


def test_failed_estimate_runs_nothing_else(text_decks):
    stand_in = StoringPool(failed={NAMES["estimate"]: "ngspice ended by signal 6 (SIGABRT)"})
    qualification = _qualify(stand_in)

    assert stand_in.names == [NAMES["estimate"]]
    assert qualification.text == "reference estimate failed: ngspice ended by signal 6 (SIGABRT)"


def test_progress_reports_every_finished_deck(text_decks):
    seen = []
    _qualify(StoringPool(cubic=5e-6), lambda qualification: seen.append(
        (qualification.step, [(run, step) for run, step, _ in qualification.rows])))

    assert [rows for _, rows in seen] == [
        [], [("settled", 2e-12)], [("settled", 2e-12)] + [("pair", 4e-12)] * 3,
        [("settled", 2e-12)] + [("pair", 4e-12)] * 3 + [("tight", 1e-12)] * 2,
        [("settled", 2e-12)] + [("pair", 4e-12)] * 3 + [("tight", 1e-12)] * 2 + [("pair", 2e-12)] * 3,
        [("settled", 2e-12)] + [("pair", 4e-12)] * 3 + [("tight", 1e-12)] * 2 + [("pair", 2e-12)] * 3
        + [("tight", 0.5e-12)] * 2]
    assert {step for step, _ in seen} == {None}


# qualification and pair periods of real rings

def _qualified_by_ngspice(name, folder):
    """The qualification of a candidate from ngspice runs, one at a time, without the cache."""
    stand_in = Pool(workers=1, use_cache=False, runs=folder, quiet=True)
    qualification = sweep.qualify(stand_in, sweep.Records(None, enabled=False), parse_candidate(name))
    assert qualification.step is not None, qualification.text
    return qualification


def _first_offsets(qualification):
    return {result.point: (result.first - result.runs[-1]) / result.runs[-1] for run, step, result in qualification.rows
            if run == "pair" and step == qualification.step}


# the smallest rings, N = 3, hold the cells of the menu's rings and qualify at the same step in a fraction of the time

def test_a21oi_ring_discards_its_first_period(tmp_path):
    qualification = _qualified_by_ngspice("a21oi_1_n3_f1", tmp_path)
    offsets = _first_offsets(qualification)

    assert set(offsets) == set(QUALIFICATION)
    assert qualification.settle == 1, f"first-period offsets {offsets}: {qualification.text}"
    assert max(abs(offset) for offset in offsets.values()) > frequency.SETTLED_FIRST


REFERENCE_STEP = 0.25e-12
REFERENCE_AGREEMENT = 2e-5


def test_pair_period_against_a_fine_reference(tmp_path):
    candidate = parse_candidate("nand2_1_n3_f1")
    qualification = _qualified_by_ngspice(candidate.name, tmp_path)
    [pair] = [result for run, step, result in qualification.rows
              if run == "pair" and step == qualification.step and result.point == REFERENCE]

    # one run at 0.25 ps and reltol 1e-6 from the same settled levels, measured after the same discard
    expected = 1.25 * pair.period
    stop = sweep.pair_stop(expected, qualification.settle)
    deck = sweep.ring_deck(candidate, [REFERENCE], REFERENCE_STEP, expected, runs=[REFERENCE_STEP],
                           reltol=sweep.REFERENCE_RELTOL, levels=qualification.levels, stop=stop)
    job = Job("fine_reference", deck, sweep._extract([REFERENCE], ["p{index}_0.raw"], stop),
              {"points": [REFERENCE], "expected": expected, "step": REFERENCE_STEP, "runs": [REFERENCE_STEP],
               "settle": qualification.settle})
    entry = Pool(workers=1, use_cache=False, runs=tmp_path, quiet=True).run([job])[job.name]
    [fine] = sweep.derive(entry, job)
    assert fine.period is not None, f"reference run failed: {fine.reason}"

    # the correction at 4 ps is about 4e-4 of the period, so a wrong factor on it would leave 1e-4 or more
    difference = (pair.period - fine.period) / fine.period
    assert abs(difference) <= REFERENCE_AGREEMENT, (
        f"pair period {pair.period:.10e} s at {qualification.step:g} s differs from the {REFERENCE_STEP:g} s run "
        f"{fine.period:.10e} s by {difference:+.2e}")
    assert abs(pair.runs[0] - fine.period) / fine.period > 5 * REFERENCE_AGREEMENT


# qualification rows

def test_qualification_rows_are_read_back(text_decks, tmp_path):
    qualification = _qualify(StoringPool(cubic=5e-6, first={1: 2e-6}))
    path = tmp_path / "qualification.csv"
    rows = sweep.qualification_rows(parse_candidate(N11), qualification)
    sweep.write_table(path, sweep.QUALIFICATION_FIELDS, rows, set())

    assert [row["run"] for row in rows] == ["estimate", "settled"] + ["pair"] * 3 + ["tight"] * 2 + ["pair"] * 3 + [
        "tight"] * 2
    assert {(row["qualified_step_s"], row["settle"]) for row in rows} == {("2e-12", "1")}
    assert sweep.read_qualification(path) == rows
    for read in (sweep.committed_qualification(path, N11), sweep.qualification_of(rows, N11, "rows")):
        assert (read.step, read.settle, read.levels) == (2e-12, 1, _levels(N11))
        assert read.step_difference == pytest.approx(qualification.step_difference, rel=1e-6)
        assert read.reference_period == pytest.approx(qualification.reference_period, rel=1e-10)
        assert read.periods[2e-12] == pytest.approx(qualification.periods[2e-12], rel=1e-10)


def test_qualification_of_a_candidate_without_rows_fails(tmp_path):
    with pytest.raises(ValueError, match=f"rows: {N21} has no single qualified step"):
        sweep.qualification_of([], N21, "rows")


@pytest.fixture
def qualified_rows(text_decks):
    qualification = _qualify(StoringPool())
    return sweep.qualification_rows(parse_candidate(N11), qualification)


def test_qualification_of_rows_with_two_settled_runs_fails(qualified_rows):
    rows = qualified_rows + [qualified_rows[1]]

    with pytest.raises(ValueError, match=f"rows: {N11} has 2 settled runs with levels, exactly one needed"):
        sweep.qualification_of(rows, N11, "rows")


@pytest.mark.parametrize("point", QUALIFICATION)
def test_qualification_of_rows_without_a_pair_point_fails(qualified_rows, point):
    rows = [row for row in qualified_rows
            if not (row["run"] == "pair" and float(row["temp_c"]) == point.temp and float(row["vdd_v"]) == point.vdd)]

    with pytest.raises(ValueError, match=f"{N11} lacks a pair period at 4e-12 s for every qualification point"):
        sweep.qualification_of(rows, N11, "rows")


def test_qualification_of_rows_without_the_reference_step_difference_fails(qualified_rows):
    qualified_rows[2]["step_difference"] = ""

    with pytest.raises(ValueError, match=f"{N11} has no step difference at 60C_1.800V and 4e-12 s"):
        sweep.qualification_of(qualified_rows, N11, "rows")


def test_qualification_rows_are_reused(tmp_path):
    path = _one_row_table(tmp_path / "qualification.csv", sweep.QUALIFICATION_FIELDS,
                          {**QUALIFICATION_ROW, "key": "qualify", "acceptance": sweep.PAIR_ACCEPTANCE})
    found = sweep.Records(tmp_path / "frequencies.csv", extra=(path,)).lookup("qualify", POINT, N11)

    assert found.period == pytest.approx(1.17e-09) and found.runs == [1.1704e-09, 1.1702e-09]
    assert (found.first, found.step_difference, found.step, found.levels) == (1.1701e-09, 1.7e-04, 2e-12, None)


def test_settled_row_is_reused_with_its_levels(tmp_path):
    path = _one_row_table(tmp_path / "qualification.csv", sweep.QUALIFICATION_FIELDS,
                          {**SETTLED_ROW, "key": "settled", "acceptance": sweep.PAIR_ACCEPTANCE})
    found = sweep.Records(None, extra=(path,)).lookup("settled", POINT, N11)

    assert found.levels == {"loop": 0.25, "n1": 0.75} and found.period is None and found.reason is None


@pytest.mark.parametrize("levels", [{"loop": 0.1 + 0.2, "n1": 1 / 3, "tap": 0.0, "n2": 1.0}, None])
def test_levels_text_round_trip(levels):
    assert sweep.parse_levels(sweep.format_levels(levels)) == levels


# committed records

RESULTS = Path(__file__).resolve().parents[1] / "results"
NO_CANDIDATE = pytest.param("", id="no-candidate")


def _committed(name):
    with open(RESULTS / name, newline="") as handle:
        return list(csv.DictReader(handle))


def committed_candidates(name):
    """Candidates of a committed table, or one empty name that fails the test it is given to."""
    return sorted({row["candidate"] for row in _committed(name)}) or [NO_CANDIDATE]


def _same(row, point):
    return math.isclose(float(row["temp_c"]), point.temp) and math.isclose(float(row["vdd_v"]), point.vdd)


@pytest.mark.parametrize("candidate", committed_candidates("frequencies.csv"))
def test_committed_sweep_keys_are_reproduced(candidate):
    assert candidate, "the committed records hold no candidate: results/frequencies.csv has no rows"
    rows = [row for row in _committed("frequencies.csv") if row["candidate"] == candidate]
    qualified = [row for row in _committed("qualification.csv") if row["candidate"] == candidate]
    assert len(rows) == 163
    assert len({row["qualified_step_s"] for row in qualified}) == 1
    if not qualified[0]["qualified_step_s"]:
        assert not any(row["key"] or row["period_s"] for row in rows)
        return

    ring = parse_candidate(candidate)
    qualification = sweep.committed_qualification(RESULTS / "qualification.csv", candidate)
    chunks, jobs = sweep.sweep_jobs(ring, qualification, sweep.study_grids())
    decks = {}
    for chunk, job in zip(chunks, jobs):
        key = pool.job_key(job)
        decks.update({(grid, point.temp, point.vdd): (key, job) for grid, point in chunk})
    for row in rows:
        key, job = decks[(row["grid"], float(row["temp_c"]), float(row["vdd_v"]))]

        # a retried point carries the key of its window or step retry, which deck_of_key rebuilds
        if row["key"] != key:
            point = Point(float(row["temp_c"]), float(row["vdd_v"]))
            job = sweep.deck_of_key(ring, qualification, rows, point, row["key"])
        assert float(row["step_s"]) == pytest.approx(job.info["step"], rel=1e-9)


def _reproduce_qualification(folder, candidate):
    """A qualification from the rows alone rebuilds them. Rows without a qualified step are those of a qualification
    that ended with no step or of one in progress, which reuses every row and stops at its next deck."""
    with open(folder / "qualification.csv", newline="") as handle:
        own = [row for row in csv.DictReader(handle) if row["candidate"] == candidate]
    steps = {row["qualified_step_s"] for row in own}
    assert len(steps) == 1

    kept = []
    records = sweep.Records(None, extra=(folder / "qualification.csv",))
    try:
        qualification = sweep.qualify(_RecordsOnly(), records, parse_candidate(candidate), kept.append)
    except _DeckToRun as deck:
        assert steps == {""} and kept, f"{candidate}: deck {deck} has no rows"
        qualification = kept[-1]
    assert sweep.qualification_rows(parse_candidate(candidate), qualification) == own


@pytest.mark.parametrize("candidate", committed_candidates("qualification.csv"))
def test_committed_qualification_rows_are_reproduced(candidate):
    assert candidate, "the committed records hold no candidate: results/qualification.csv has no rows"
    _reproduce_qualification(RESULTS, candidate)


# sweep command

def _swept(pool_, records, candidate, qualification, grids, keep=None):
    return {grid: [sweep.PointResult(point, 1.2e-9, None, key="s" * 64) for point in points]
            for grid, points in grids.items()}


def _sweep_command(path, *arguments):
    try:
        return cli.main(["--jobs", "1", *arguments, "sweep", N11, N21, "--records", str(path)])
    except KeyboardInterrupt:
        return "interrupt escaped the command"


def _table(path):
    with open(path, newline="") as handle:
        return list(csv.DictReader(handle))


@pytest.fixture
def old_records(tmp_path):
    path = tmp_path / "frequencies.csv"
    _write_records(path, [_row(candidate=N11, key="old"), _row(candidate=N21, key="old")])
    return path


def test_unqualified_candidate_leaves_no_stale_rows(old_records, monkeypatch, capsys):
    monkeypatch.setattr(sweep, "qualify", lambda pool_, records, candidate, progress=None:
                        _unqualified(candidate) if candidate.name == N11 else _qualified(candidate))
    monkeypatch.setattr(sweep, "sweep", _swept)

    assert _sweep_command(old_records) == 1
    assert "no qualified step, sweep not run" in capsys.readouterr().err

    rows = [row for row in _table(old_records) if row["candidate"] == N11]
    grids = sweep.study_grids()
    assert sorted((row["grid"], float(row["temp_c"]), float(row["vdd_v"])) for row in rows) == sorted(
        (grid, point.temp, point.vdd) for grid, points in grids.items() for point in points)
    assert all(row["period_s"] == "" and row["frequency_hz"] == "" for row in rows)
    assert all(row["reason"] == "no qualified step: reference estimate failed: no oscillation" for row in rows)

    records = sweep.Records(old_records)
    for row in rows:
        point = Point(float(row["temp_c"]), float(row["vdd_v"]))
        assert records.lookup(row["key"], point, N11) is None
        assert records.lookup("old", point, N11) is None


def test_finished_candidates_are_written_before_an_interrupt(old_records, monkeypatch, capsys):
    def interrupted(pool_, records, candidate, qualification, grids, keep=None):
        if candidate.name == N21:
            raise KeyboardInterrupt
        return _swept(pool_, records, candidate, qualification, grids)

    monkeypatch.setattr(sweep, "qualify", lambda pool_, records, candidate, progress=None: _qualified(candidate))
    monkeypatch.setattr(sweep, "sweep", interrupted)

    code = _sweep_command(old_records)

    assert code not in (0, "interrupt escaped the command")
    assert f"interrupted during {N21}" in capsys.readouterr().err
    rows = _table(old_records)
    assert {row["key"] for row in rows if row["candidate"] == N11} == {"s" * 64}
    assert len([row for row in rows if row["candidate"] == N11]) == 163
    assert [row["key"] for row in rows if row["candidate"] == N21] == ["old"]
    assert {row["candidate"] for row in _table(old_records.with_name("qualification.csv"))} == {N11, N21}


def test_no_cache_sweep_ignores_and_writes_records(old_records, monkeypatch, capsys):
    seen = []

    def qualify(pool_, records, candidate, progress=None):
        seen.append((records.lookup("old", POINT, candidate.name), pool_.use_cache, pool_.store))
        return _qualified(candidate)

    monkeypatch.setattr(sweep, "qualify", qualify)
    monkeypatch.setattr(sweep, "sweep", _swept)

    assert _sweep_command(old_records, "--no-cache") == 0
    assert seen == [(None, False, True)] * 2
    output = capsys.readouterr().out
    assert f"{N11}: 163 points measured, 0 failed" in output

    rows = _table(old_records)
    assert len(rows) == 2 * 163
    assert {row["key"] for row in rows} == {"s" * 64}
    assert len(_table(old_records.with_name("qualification.csv"))) == 2
    assert len(_table(old_records.with_name("sweep_runs.csv"))) == 1


def test_sweep_without_names_takes_the_whole_menu(tmp_path, monkeypatch, capsys):
    attempted = []

    def qualify(pool_, records, candidate, progress=None):
        attempted.append(candidate.name)
        return _qualified(candidate)

    monkeypatch.setattr(sweep, "qualify", qualify)
    monkeypatch.setattr(sweep, "sweep", _swept)

    assert cli.main(["--jobs", "1", "sweep", "--records", str(tmp_path / "frequencies.csv")]) == 0
    assert attempted == [candidate.name for candidate in menu()]
    assert len(attempted) == 30
    assert len({row["candidate"] for row in _table(tmp_path / "frequencies.csv")}) == 30


# sweep deck table

def _cache_entry(folder, key, seconds=12.5, points=2, changes=None):
    path = folder / key[:2] / f"{key}.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    entry = {"key": key, "seconds": seconds, "files": {f"p{index}_0.raw": {} for index in range(points)}}
    entry.update(changes or {})
    path.write_text(json.dumps(entry))
    return path


def test_deck_rows_from_the_cache_of_another_checkout(tmp_path):
    key = "a" * 64
    path = _cache_entry(tmp_path / "cache", key)
    stamp = datetime.datetime(2026, 12, 19, 12, 0).timestamp()
    os.utime(path, (stamp, stamp))

    assert sweep.deck_rows(N11, [key], tmp_path / "cache") == [
        {"candidate": N11, "key": key, "points": "2", "seconds": "12.500", "cpu_s": "", "date": "2026-12-19"}]


def test_deck_rows_carry_the_cpu_time_of_the_entry(tmp_path):
    _cache_entry(tmp_path, "a" * 64, changes={"cpu_seconds": 3.25})

    assert sweep.deck_rows(N11, ["a" * 64], tmp_path)[0]["cpu_s"] == "3.250"


def test_deck_rows_refuse_a_missing_entry(tmp_path):
    with pytest.raises(FileNotFoundError, match=f"of {N11} is missing"):
        sweep.deck_rows(N11, ["a" * 64], tmp_path)


@pytest.mark.parametrize("changes, match", [
    ({"seconds": None}, "no run time"),
    ({"seconds": "fast"}, "no run time"),
    ({"seconds": float("nan")}, "not a number of seconds"),
    ({"seconds": 0}, "not a number of seconds"),
    ({"seconds": -3.0}, "not a number of seconds"),
    ({"key": "b" * 64}, "not the entry"),
    ({"files": {}}, "not the entry"),
    ({"files": ["p0.raw"]}, "not the entry"),
    ({"cpu_seconds": "fast"}, "CPU time 'fast' is not a number of seconds"),
    ({"cpu_seconds": float("nan")}, "CPU time nan is not a number of seconds"),
    ({"cpu_seconds": 0}, "CPU time 0 is not a number of seconds"),
    ({"cpu_seconds": -0.001}, "CPU time -0.001 is not a number of seconds"),
])
def test_deck_rows_refuse_a_garbled_entry(tmp_path, changes, match):
    _cache_entry(tmp_path, "a" * 64, changes=changes)

    with pytest.raises(ValueError, match=match):
        sweep.deck_rows(N11, ["a" * 64], tmp_path)


def test_deck_rows_refuse_an_entry_that_is_not_json(tmp_path):
    _cache_entry(tmp_path, "a" * 64).write_text('{"key": ')

    with pytest.raises(ValueError, match="no run time"):
        sweep.deck_rows(N11, ["a" * 64], tmp_path)


KEPT, RERUN, CACHED, LOST, DROPPED = ("1" * 64, "2" * 64, "3" * 64, "4" * 64, "5" * 64)


def test_sweep_writes_the_deck_table(project, tmp_path, monkeypatch, capsys):
    records = tmp_path / "frequencies.csv"
    decks_path = tmp_path / "sweep_decks.csv"
    decks_path.write_text("candidate,key,points,seconds,cpu_s,date\n"
                          + "".join(f"{N11},{key},3,99.000,,2026-01-02\n" for key in (KEPT, RERUN, DROPPED))
                          + f"{N21},{LOST},3,77.000,,2026-01-03\n")
    cache = project / "build" / "cache"
    for key in (KEPT, RERUN, CACHED):
        _cache_entry(cache, key, seconds=5.0)

    def swept(pool_, records_, candidate, qualification, grids, keep=None):
        pool_.ran_keys.add(RERUN)
        keys = [KEPT, RERUN, CACHED, LOST]
        return {grid: [sweep.PointResult(point, 1.2e-9, None, key=keys[index % 4])
                       for index, point in enumerate(points)] for grid, points in grids.items()}

    monkeypatch.setattr(sweep, "qualify", lambda pool_, records_, candidate, progress=None: _qualified(candidate))
    monkeypatch.setattr(sweep, "sweep", swept)

    assert cli.main(["--jobs", "1", "sweep", N11, "--records", str(records)]) == 0

    today = datetime.date.today().isoformat()
    rows = {(row["candidate"], row["key"]): (row["seconds"], row["date"]) for row in _table(decks_path)}
    assert rows == {(N11, KEPT): ("99.000", "2026-01-02"), (N11, RERUN): ("5.000", today),
                    (N11, CACHED): ("5.000", today), (N21, LOST): ("77.000", "2026-01-03")}
    assert f"{N11}: 1 of 4 sweep deck(s) were taken from the committed records" in capsys.readouterr().err


def test_unqualified_candidate_leaves_no_deck_rows(project, tmp_path, monkeypatch):
    decks_path = tmp_path / "sweep_decks.csv"
    decks_path.write_text(f"candidate,key,points,seconds,cpu_s,date\n{N11},{KEPT},3,99.000,,2026-01-02\n")
    monkeypatch.setattr(sweep, "qualify", lambda pool_, records_, candidate, progress=None: _unqualified(candidate))

    assert cli.main(["--jobs", "1", "sweep", N11, "--records", str(tmp_path / "frequencies.csv")]) == 1
    assert _table(decks_path) == []


# partial records of an unfinished candidate

def _command_of(records, monkeypatch):
    """The sweep command of nand2_1_n11_f1 on a stand-in pool."""
    def run(stand_in):
        monkeypatch.setattr(cli, "Pool", lambda **options: stand_in)
        try:
            return cli.main(["--jobs", "1", "sweep", N11, "--records", str(records)])
        except KeyboardInterrupt:
            return "interrupt escaped the command"

    return run


@pytest.fixture
def partial_sweep(text_decks, tmp_path, monkeypatch):
    """A sweep command of nand2_1_n11_f1, whose 163 points make 15 decks of 11 or fewer."""
    monkeypatch.setattr(sweep, "qualify", lambda pool_, records_, candidate, progress=None: _qualified(candidate))
    records = tmp_path / "frequencies.csv"
    _, jobs = sweep.sweep_jobs(parse_candidate(N11), _qualified(N11), sweep.study_grids())
    assert len(jobs) == 15
    return records, jobs, _command_of(records, monkeypatch)


def _keys(jobs):
    return [sweep.job_key(job) for job in jobs]


def test_interrupted_sweep_keeps_its_finished_decks(partial_sweep, capsys):
    records, jobs, run = partial_sweep
    stand_in = StoringPool(stop_after=2)

    assert run(stand_in) == 130
    assert f"2 finished sweep deck(s) of {N11} are kept in sweep_partial.csv" in capsys.readouterr().err

    done = [job for job in jobs if job.name in stand_in.names]
    partial = _table(records.with_name("sweep_partial.csv"))
    assert len(done) == 2
    assert len(partial) == sum(len(job.info["points"]) for job in done)
    assert {row["key"] for row in partial} == set(_keys(done))
    assert all(row["candidate"] == N11 and row["period_s"] and row["step_difference"] and not row["reason"]
               for row in partial)
    assert {row["key"] for row in _table(records.with_name("sweep_decks.csv"))} == set(_keys(done))
    assert {row["candidate"] for row in _table(records.with_name("qualification.csv"))} == {N11}
    assert not records.exists()


def test_sweep_stopped_by_sigterm_keeps_its_finished_decks(partial_sweep, capsys):
    records, jobs, run = partial_sweep
    stand_in = StoringPool(stop_after=2, stop_signal=signal.SIGTERM)

    # a sweep that does not take the signal goes on past it
    def outside(number, frame):
        pass

    previous = signal.signal(signal.SIGTERM, outside)
    try:
        status = run(stand_in)
        restored = signal.getsignal(signal.SIGTERM)
    finally:
        signal.signal(signal.SIGTERM, previous)

    assert status == 128 + signal.SIGTERM
    assert restored is outside
    error = capsys.readouterr().err
    assert f"tvfit: sweep stopped by SIGTERM during {N11}" in error
    assert f"2 finished sweep deck(s) of {N11} are kept in sweep_partial.csv" in error
    done = [job for job in jobs if job.name in stand_in.names]
    assert len(done) == 2
    assert {row["key"] for row in _table(records.with_name("sweep_partial.csv"))} == set(_keys(done))
    assert not records.exists()


def test_resumed_sweep_runs_only_the_missing_decks(partial_sweep, project):
    records, jobs, run = partial_sweep
    assert run(StoringPool(stop_after=2)) == 130
    decks_before = _table(records.with_name("sweep_decks.csv"))

    # a new session starts without the cache
    shutil.rmtree(project / "build" / "cache")
    stand_in = StoringPool()
    assert run(stand_in) == 0

    assert stand_in.names == [job.name for job in jobs[2:]]
    rows = _table(records)
    assert len(rows) == 163 and all(row["period_s"] for row in rows)
    assert {row["key"] for row in rows} == set(_keys(jobs))
    assert _table(records.with_name("sweep_partial.csv")) == []
    decks_after = _table(records.with_name("sweep_decks.csv"))
    assert {row["key"] for row in decks_after} == set(_keys(jobs))
    assert all(row in decks_after for row in decks_before)


def test_short_rows_wait_for_their_retry(partial_sweep, project):
    records, jobs, run = partial_sweep
    short = jobs[0]
    assert run(StoringPool(stop_after=len(jobs), short=[short.name])) == 130

    partial = _table(records.with_name("sweep_partial.csv"))
    assert {row["key"] for row in partial} == set(_keys(jobs[1:]))
    assert not [row for row in partial if row["reason"]]

    shutil.rmtree(project / "build" / "cache")
    stand_in = StoringPool(short=[short.name])
    assert run(stand_in) == 0
    assert stand_in.names == [short.name, f"{short.name}_w2"]
    assert len({row["key"] for row in _table(records)}) == len(jobs) + 1


def test_outlying_rows_wait_for_their_step_retry(partial_sweep, project):
    records, jobs, run = partial_sweep
    outlying = jobs[3]
    scale = {outlying.name: {1: 3.0}}
    assert run(StoringPool(stop_after=len(jobs), scale=scale)) == 130

    partial = _table(records.with_name("sweep_partial.csv"))
    assert {row["key"] for row in partial} == set(_keys(jobs)) - {sweep.job_key(outlying)}

    shutil.rmtree(project / "build" / "cache")
    stand_in = StoringPool(scale=scale)
    assert run(stand_in) == 0
    assert stand_in.names == [outlying.name, f"{outlying.name}_h2"]
    [row] = [row for row in _table(records) if row["step_s"] == "5e-13"]
    point = outlying.info["points"][1]
    assert (float(row["temp_c"]), float(row["vdd_v"])) == (point.temp, point.vdd) and row["period_s"]


def _measured(row):
    return row["grid"], row["temp_c"], row["vdd_v"], row["period_s"], row["key"], row["reason"]


def test_finished_retry_is_reused_with_its_deck(partial_sweep, project):
    records, jobs, run = partial_sweep
    assert run(StoringPool(stop_after=len(jobs) + 1, short=[jobs[0].name])) == 130

    partial = _table(records.with_name("sweep_partial.csv"))
    retried = [row for row in partial if row["key"] not in _keys(jobs)]
    assert len(partial) == 163 and len(retried) == 1 and retried[0]["period_s"]
    assert (float(retried[0]["temp_c"]), float(retried[0]["vdd_v"])) == (jobs[0].info["points"][0].temp,
                                                                         jobs[0].info["points"][0].vdd)

    shutil.rmtree(project / "build" / "cache")
    stand_in = StoringPool()
    assert run(stand_in) == 0
    assert stand_in.names == []
    assert {_measured(row) for row in _table(records)} == {_measured(row) for row in partial}


def test_candidate_in_the_records_gets_no_partial_rows(partial_sweep):
    records, jobs, run = partial_sweep
    _write_records(records, [_row(candidate=N11, key="old")])

    assert run(StoringPool(stop_after=2)) == 130
    assert not records.with_name("sweep_partial.csv").exists()
    assert [row["key"] for row in _table(records)] == ["old"]


# a deck that failed without being cut

CHANGED = "inputs changed while the deck waited or ran: key 0123456789ab became ba9876543210"


def _resumed_after_a_failed_deck(records, jobs, run, failed, stopped, retried=()):
    """The partial table after the first sweep leaves out the failed deck and the decks that did not finish, and
    the next sweep runs exactly those again and finishes. retried names the kept decks whose short point finished
    its retry."""
    kept = [job for job in jobs if job not in stopped and job is not failed]
    candidate = parse_candidate(N11)
    keys = set(_keys(kept)) | {sweep.job_key(sweep.window_retry(candidate, job, [0])) for job in retried}
    partial = _table(records.with_name("sweep_partial.csv"))
    assert {row["key"] for row in partial} == keys
    assert all(row["key"] and row["acceptance"] == sweep.PAIR_ACCEPTANCE for row in partial)
    assert {row["key"] for row in _table(records.with_name("sweep_decks.csv"))} == keys
    assert not records.exists()

    again = StoringPool(short=[job.name for job in stopped])
    assert run(again) == 0
    assert again.names == [failed.name] + [name for job in stopped for name in (job.name, f"{job.name}_w2")]
    rows = _table(records)
    assert len(rows) == 163 and all(row["period_s"] for row in rows)
    assert _table(records.with_name("sweep_partial.csv")) == []


def test_failed_deck_beside_a_cut_retry_runs_again(partial_sweep, capsys):
    records, jobs, run = partial_sweep
    failed, short = jobs[1], jobs[2]
    stand_in = StoringPool(failed={failed.name: CHANGED}, short=[short.name], cut=[f"{short.name}_w2"])

    assert run(stand_in) == cli.CUT_STATUS
    error = capsys.readouterr().err
    assert f"tvfit: {short.name}_w2 was cut from outside" in error
    assert f"; {len(jobs) - 2} finished sweep deck(s) of {N11} are kept in sweep_partial.csv" in error
    _resumed_after_a_failed_deck(records, jobs, run, failed, [short])


def test_failed_deck_beside_a_sigterm_in_the_retry_pass_runs_again(partial_sweep, capsys):
    records, jobs, run = partial_sweep
    failed, first, second = jobs[1], jobs[2], jobs[3]

    # the signal comes once the first of the two window retries has finished
    stand_in = StoringPool(failed={failed.name: CHANGED}, short=[first.name, second.name],
                           stop_after=len(jobs) + 1, stop_signal=signal.SIGTERM)
    previous = signal.signal(signal.SIGTERM, lambda number, frame: None)
    try:
        status = run(stand_in)
    finally:
        signal.signal(signal.SIGTERM, previous)

    assert status == 128 + signal.SIGTERM
    assert stand_in.names[-1] == f"{first.name}_w2"
    error = capsys.readouterr().err
    assert f"; {len(jobs) - 2} finished sweep deck(s) of {N11} are kept in sweep_partial.csv" in error
    _resumed_after_a_failed_deck(records, jobs, run, failed, [second], retried=[first])


def test_failed_retry_keeps_its_deck_out_of_the_partial_table(partial_sweep, capsys):
    records, jobs, run = partial_sweep
    first, second = jobs[2], jobs[3]
    reason = f"{first.name}_w2 killed its Dask worker on 2 attempts (tcp://127.0.0.1:40001, tcp://127.0.0.1:40002)"
    stand_in = StoringPool(short=[first.name], failed={f"{first.name}_w2": reason}, scale={second.name: {1: 3.0}},
                           cut=[f"{second.name}_h2"])

    assert run(stand_in) == cli.CUT_STATUS
    assert f"; {len(jobs) - 2} finished sweep deck(s) of {N11} are kept" in capsys.readouterr().err
    partial = _table(records.with_name("sweep_partial.csv"))
    assert {row["key"] for row in partial} == set(_keys(jobs)) - {sweep.job_key(first), sweep.job_key(second)}

    again = StoringPool()
    assert run(again) == 0
    assert again.names == [first.name, second.name]


# acceptance of a row by the kind of its deck

def test_failed_pair_deck_rows_carry_the_pair_acceptance(partial_sweep):
    records, jobs, run = partial_sweep

    assert run(StoringPool(failed={jobs[1].name: CHANGED})) == 1
    rows = _table(records)
    failed = [row for row in rows if row["reason"]]
    assert len(failed) == len(jobs[1].info["points"]) and all(row["key"] == "" for row in failed)
    assert {row["acceptance"] for row in rows} == {sweep.PAIR_ACCEPTANCE}


def test_record_rows_of_a_failed_point_without_a_key_carry_the_pair_acceptance():
    results = {"fit": [sweep.PointResult(POINT, None, CHANGED, step=1e-12),
                       sweep.PointResult(SLOW, 1e-9, None, key="a" * 64, step=1e-12)]}

    rows = sweep.record_rows(parse_candidate(N11), 1e-12, results)
    assert [row["acceptance"] for row in rows] == [sweep.PAIR_ACCEPTANCE] * 2


def test_unswept_rows_carry_no_acceptance():
    rows = sweep.unswept_rows(parse_candidate(N11), "reference estimate failed: no oscillation", sweep.study_grids())

    assert len(rows) == 163
    assert {(row["key"], row["acceptance"], row["period_s"]) for row in rows} == {("", "", "")}


# decks cut from outside

def test_cut_deck_stops_the_candidate_and_runs_again(partial_sweep, capsys):
    records, jobs, run = partial_sweep
    stand_in = StoringPool(cut=[jobs[1].name])

    assert run(stand_in) == cli.CUT_STATUS == 3
    error = capsys.readouterr().err
    assert f"tvfit: {jobs[1].name} was cut from outside: JobCut: {jobs[1].name}: ngspice ended by signal 9" in error
    assert f"sweep stopped during {N11} with exit status 3" in error
    assert f"{len(jobs) - 1} finished sweep deck(s) of {N11} are kept in sweep_partial.csv" in error
    assert not records.exists()
    kept = [job for job in jobs if job is not jobs[1]]
    assert {row["key"] for row in _table(records.with_name("sweep_partial.csv"))} == set(_keys(kept))
    assert {row["key"] for row in _table(records.with_name("sweep_decks.csv"))} == set(_keys(kept))

    again = StoringPool()
    assert run(again) == 0
    assert again.names == [jobs[1].name]
    assert len(_table(records)) == 163 and {row["key"] for row in _table(records)} == set(_keys(jobs))
    assert _table(records.with_name("sweep_partial.csv")) == []


@pytest.mark.parametrize("kind", ["estimate", "settled"])
def test_cut_qualification_deck_stops_the_qualification(text_decks, kind):
    name = NAMES[kind]

    with pytest.raises(sweep.CandidateCut, match=f"{name} .JobCut: {name}: ngspice ended by signal 9"):
        sweep.qualify(StoringPool(cut=[name]), sweep.Records(None, enabled=False), parse_candidate(N11))


def test_cut_deck_is_a_failed_point_outside_the_sweep(text_decks):
    candidate = parse_candidate(N11)
    job = sweep.ring_job("period", candidate, [POINT], 1e-12, EXPECTED)

    [results] = sweep.measure(StoringPool(cut=["period"]), [job], sweep.Records(None, enabled=False), candidate)

    assert results[0].period is None and "signal 9" in results[0].reason


def test_deck_that_killed_its_workers_gives_failed_points(partial_sweep, capsys):
    records, jobs, run = partial_sweep
    reason = f"{jobs[1].name} killed its Dask worker on 2 attempts (tcp://127.0.0.1:40001, tcp://127.0.0.1:40002)"

    assert run(StoringPool(failed={jobs[1].name: reason})) == 1

    rows = _table(records)
    failed = [row for row in rows if row["reason"]]
    assert len(rows) == 163
    assert len(failed) == len(jobs[1].info["points"])
    assert all(row["period_s"] == "" and reason in row["reason"] for row in failed)
    assert _table(records.with_name("sweep_partial.csv")) == []
    assert "was cut from outside" not in capsys.readouterr().err


# qualification rows of an unfinished candidate

CUBIC = 2e-5
QUALIFYING = [NAMES[name] for name in ("estimate", "settled", "pair4", "tight4", "pair2", "tight2", "pair1", "tight1")]


@pytest.fixture
def qualifying(text_decks, tmp_path, monkeypatch):
    """A sweep command of nand2_1_n11_f1 whose step qualifies at 1 ps, after pair and tight decks at 4, 2 and 1 ps,
    and whose sweep is a stand-in. The cubic term leaves 2.1e-4, 2.6e-5 and 3.3e-6 between the pair and the tight
    extrapolation at 4, 2 and 1 ps."""
    monkeypatch.setattr(sweep, "sweep", _swept)
    records = tmp_path / "frequencies.csv"
    return records, records.with_name("qualification.csv"), _command_of(records, monkeypatch)


def _without_step(rows):
    return [{name: value for name, value in row.items() if name not in ("qualified_step_s", "settle")}
            for row in rows]


def _places(rows):
    return [(row["run"], row["step_s"], row["temp_c"], row["vdd_v"]) for row in rows]


FIRST_ROWS = [("estimate", "2e-12", "60", "1.8"), ("settled", "2e-12", "60", "1.8")]
AT_4PS = [("pair", "4e-12", f"{point.temp:g}", f"{point.vdd:.4g}") for point in QUALIFICATION]


def test_interrupted_qualification_keeps_its_finished_decks(qualifying, capsys):
    records, table, run = qualifying
    stand_in = StoringPool(stop_after=4, cubic=CUBIC)

    assert run(stand_in) == 130
    assert stand_in.names == QUALIFYING[:4]
    assert f"the rows of 3 finished qualification deck(s) of {N11} are kept in qualification.csv" in \
        capsys.readouterr().err
    rows = _table(table)
    assert _places(rows) == FIRST_ROWS + AT_4PS
    assert all(row["candidate"] == N11 and not row["reason"] for row in rows)
    assert all(row["period_s"] for row in rows if row["run"] != "settled")
    assert rows[1]["levels"] == sweep.format_levels(_levels(N11)) and not rows[1]["period_s"]
    assert [(row["qualified_step_s"], row["settle"]) for row in rows] == [("", "")] * 5
    assert len({row["key"] for row in rows}) == 3
    assert not records.exists()


def test_resumed_qualification_runs_only_the_later_decks(qualifying, project):
    records, table, run = qualifying
    assert run(StoringPool(stop_after=4, cubic=CUBIC)) == 130
    before = _table(table)

    # a new session starts without the cache
    shutil.rmtree(project / "build" / "cache")
    stand_in = StoringPool(cubic=CUBIC)
    assert run(stand_in) == 0

    assert stand_in.names == QUALIFYING[3:]
    rows = _table(table)
    assert len(rows) == 2 + 3 * (len(QUALIFICATION) + 2)
    assert {(row["qualified_step_s"], row["settle"]) for row in rows} == {("1e-12", "0")}
    assert _without_step(rows[:5]) == _without_step(before)
    assert len(_table(records)) == 163

    # the same rows as a run that was never interrupted
    for name in ("qualification.csv", "frequencies.csv"):
        records.with_name(name).unlink()
    shutil.rmtree(project / "build" / "cache")
    assert run(StoringPool(cubic=CUBIC)) == 0
    assert _table(table) == rows


def test_qualification_rows_wait_for_their_retry(qualifying, project):
    records, table, run = qualifying
    pair = NAMES["pair4"]
    assert run(StoringPool(stop_after=3, short=[pair], cubic=CUBIC)) == 130
    assert _places(_table(table)) == FIRST_ROWS

    stand_in = StoringPool(stop_after=3, short=[pair], cubic=CUBIC)
    assert run(stand_in) == 130
    assert stand_in.names == [pair, f"{pair}_w2", NAMES["tight4"]]
    rows = _table(table)
    assert _places(rows) == FIRST_ROWS + AT_4PS
    assert all(row["period_s"] and not row["reason"] for row in rows[2:])
    assert len({row["key"] for row in rows}) == 4 and rows[2]["key"] != rows[3]["key"] == rows[4]["key"]

    shutil.rmtree(project / "build" / "cache")
    stand_in = StoringPool(short=[pair], cubic=CUBIC)
    assert run(stand_in) == 0
    assert stand_in.names == QUALIFYING[3:]


def test_cut_qualification_deck_keeps_the_finished_ones(qualifying, capsys):
    records, table, run = qualifying

    assert run(StoringPool(cut=[NAMES["tight4"]], cubic=CUBIC)) == cli.CUT_STATUS
    assert f"the rows of 3 finished qualification deck(s) of {N11} are kept in qualification.csv" in \
        capsys.readouterr().err
    assert _places(_table(table)) == FIRST_ROWS + AT_4PS


def test_failed_qualification_deck_beside_a_cut_one_is_not_counted(qualifying, capsys):
    records, table, run = qualifying

    assert run(StoringPool(failed={NAMES["pair4"]: CHANGED}, cut=[NAMES["pair2"]], cubic=CUBIC)) == cli.CUT_STATUS
    assert f"the rows of 2 finished qualification deck(s) of {N11} are kept in qualification.csv" in \
        capsys.readouterr().err
    rows = _table(table)
    assert _places(rows) == FIRST_ROWS + AT_4PS
    assert [row["key"] == "" for row in rows] == [False, False, True, True, True]

    again = StoringPool(cubic=CUBIC)
    assert run(again) == 0
    assert again.names == QUALIFYING[2:]


def test_qualified_rows_stay_until_the_new_qualification_ends(qualifying, project):
    records, table, run = qualifying
    assert run(StoringPool(cubic=CUBIC)) == 0

    # a stale 1 ps row makes its deck run again
    rows = _table(table)
    stale = next(row for row in rows if row["step_s"] == "1e-12" and row["run"] == "pair")
    table.write_text(table.read_text().replace(stale["key"], "f" * 64))
    kept = table.read_text()
    shutil.rmtree(project / "build" / "cache")
    stand_in = StoringPool(stop_after=1, cubic=CUBIC)

    assert run(stand_in) == 130
    assert stand_in.names == [NAMES["pair1"]]
    assert table.read_text() == kept


def test_unqualified_candidate_in_the_records_keeps_its_finished_decks(qualifying):
    records, table, run = qualifying
    _write_records(records, [_row(candidate=N11, key="", frequency_hz="", period_s="", step_s="",
                                  step_difference="", reason="no qualified step: no oscillation")])
    table.write_text(QUALIFICATION_HEADER + f"{N11},estimate,2e-12,0.0001,60,1.8,,,,,,,{'e' * 64},"
                     f"{sweep.ACCEPTANCE},no oscillation,,\n")

    assert run(StoringPool(stop_after=4, cubic=CUBIC)) == 130
    assert _places(_table(table)) == FIRST_ROWS + AT_4PS
    assert len(_table(records)) == 1


def test_unfinished_qualification_has_no_committed_step(qualifying):
    records, table, run = qualifying
    assert run(StoringPool(stop_after=4, cubic=CUBIC)) == 130

    with pytest.raises(ValueError, match=f"rows: {N11} has no single qualified step, because its rows carry none "
                                         r"\(no step qualified, or its qualification has not finished\)"):
        sweep.qualification_of(_table(table), N11, "rows")
    with pytest.raises(ValueError, match=f"{N11} has no single qualified step, because its rows carry none"):
        sweep.committed_qualification(table, N11)
    assert sweep.qualified_candidates(table) == set()


def test_unfinished_qualification_rows_are_reproduced(qualifying):
    records, table, run = qualifying
    assert run(StoringPool(stop_after=4, cubic=CUBIC)) == 130
    _reproduce_qualification(table.parent, N11)

    # a qualified step on rows that stop short
    table.write_text(table.read_text().replace(",,\n", ",1e-12,1\n"))
    with pytest.raises(AssertionError, match=f"{N11}: deck {NAMES['tight4']} has no rows"):
        _reproduce_qualification(table.parent, N11)
    table.write_text(table.read_text().replace(",1e-12,1\n", ",,\n"))

    # 4 ps rows that no deck of the candidate gives
    table.write_text(table.read_text().replace(_table(table)[2]["key"], "f" * 64))
    with pytest.raises(AssertionError):
        _reproduce_qualification(table.parent, N11)


QUALIFICATION_HEADER = ",".join(sweep.QUALIFICATION_FIELDS) + "\n"


def test_qualified_candidates_of_a_table(tmp_path):
    path = tmp_path / "qualification.csv"
    assert sweep.qualified_candidates(path) == set()

    path.write_text(QUALIFICATION_HEADER + f"{N11},estimate,2e-12,0.0001,60,1.8,1e-09,,,,,,k,a,,1e-12,0\n"
                    f"{N21},estimate,2e-12,0.0001,60,1.8,1e-09,,,,,,k,a,,,\n")
    assert sweep.qualified_candidates(path) == {N11}

    path.write_text("candidate,step_s\n")
    with pytest.raises(ValueError, match="qualified_step_s"):
        sweep.qualified_candidates(path)


# partial rows left behind by a sweep that stopped after writing its candidate

def test_partial_rows_of_a_recorded_candidate_are_dropped(partial_sweep, capsys):
    records, jobs, run = partial_sweep
    assert run(StoringPool()) == 0
    _write_records(records.with_name("sweep_partial.csv"), _table(records)[:40])
    capsys.readouterr()

    stand_in = StoringPool()
    assert run(stand_in) == 0
    assert f"{N11}: 40 stale row(s) dropped from sweep_partial.csv" in capsys.readouterr().err
    assert stand_in.names == []
    assert _table(records.with_name("sweep_partial.csv")) == []


def test_partial_rows_beside_an_incomplete_candidate_fail(partial_sweep, capsys):
    records, jobs, run = partial_sweep
    assert run(StoringPool()) == 0
    rows = _table(records)
    partial = records.with_name("sweep_partial.csv")
    _write_records(partial, rows[:40])
    _write_records(records, rows[1:])
    kept = partial.read_text()

    assert run(StoringPool()) == 2
    assert f"{N11} has 40 partial row(s), and frequencies.csv holds only 162 of its 163 grid points" in \
        capsys.readouterr().err
    assert partial.read_text() == kept


@pytest.mark.parametrize("table, edit, match", [
    ("sweep_partial.csv", lambda line: line.replace(f"{sweep.PAIR_ACCEPTANCE},", sweep.PAIR_ACCEPTANCE),
     "line 2: expected 11 fields"),
    ("frequencies.csv", lambda line: re.sub(r",fit,[^,]+,", ",fit,hot,", line),
     "line 2: temperature 'hot' is not a number"),
], ids=["short-partial-row", "garbled-frequency-row"])
def test_garbled_table_beside_stale_partial_rows_fails(partial_sweep, capsys, table, edit, match):
    records, jobs, run = partial_sweep
    assert run(StoringPool()) == 0
    partial = records.with_name("sweep_partial.csv")
    _write_records(partial, _table(records)[:40])
    header, first, *rest = records.with_name(table).read_text().splitlines(keepends=True)
    records.with_name(table).write_text("".join([header, edit(first), *rest]))
    kept = partial.read_text()

    assert run(StoringPool()) == 2
    assert re.search(match, capsys.readouterr().err)
    assert partial.read_text() == kept


def _partial_table(path, text=None):
    _write_records(path, [_row(candidate=N21, key="a" * 64)])
    if text is not None:
        path.write_text(path.read_text().replace(*text))
    return path


@pytest.mark.parametrize("text, match", [
    (("acceptance,", ""), r"columns \['acceptance'\] are missing"),
    ((",9.0e8,", ","), "line 2: expected 11 fields"),
    ((",60,", ",hot,"), "temperature 'hot' is not a number"),
    (("a" * 64, "abc"), "key 'abc' is not a SHA-256"),
    ((",fit,", ",train,"), "grid 'train' is neither fit nor heldout"),
    ((f"{sweep.PAIR_ACCEPTANCE},,", f"{sweep.PAIR_ACCEPTANCE},no oscillation,"), "or a reason, and not both"),
    ((",9.0e8,", ",,"), "or a reason, and not both"),
    (("1.1111111111e-09", "0"), "must be positive"),
    ((N21, "nand2_1_n20_f1"), "odd stage count"),
])
def test_garbled_partial_table_fails_the_sweep(tmp_path, capsys, text, match):
    path = _partial_table(tmp_path / "sweep_partial.csv", text)

    assert cli.main(["--jobs", "1", "sweep", N21, "--records", str(tmp_path / "frequencies.csv")]) == 2
    error = capsys.readouterr().err
    assert f"{path}" in error
    assert re.search(match, error)


def test_partial_rows_of_a_candidate_in_the_records_are_refused(tmp_path, capsys):
    path = _partial_table(tmp_path / "sweep_partial.csv")
    records = tmp_path / "frequencies.csv"
    _write_records(records, [_row(candidate=N11), _row(candidate=N21)])

    with pytest.raises(ValueError, match=f"line 2: {N21} also has rows in frequencies.csv"):
        sweep.read_partial(path, records)
    assert cli.main(["--jobs", "1", "sweep", N11, "--records", str(records)]) == 2
    assert f"{N21} has 1 partial row(s), and frequencies.csv holds only 1 of its 163 grid points" in \
        capsys.readouterr().err

    _write_records(records, [_row(candidate=N11)])
    assert [row["candidate"] for row in sweep.read_partial(path, records)] == [N21]


def test_partial_table_beside_other_records_is_read(tmp_path):
    path = _partial_table(tmp_path / "sweep_partial.csv")
    records = sweep.Records(tmp_path / "mine.csv", partial=path)

    assert records.lookup("a" * 64, POINT, N21).period == pytest.approx(1.1111111111e-09)
    assert sweep.Records(tmp_path / "mine.csv", enabled=False, partial=path).lookup("a" * 64, POINT, N21) is None


# committed partial records

def test_committed_partial_keys_are_reproduced():
    assert (RESULTS / "sweep_partial.csv").read_text().splitlines()[0] == ",".join(sweep.RECORD_FIELDS)
    rows = sweep.read_partial(RESULTS / "sweep_partial.csv", RESULTS / "frequencies.csv")
    for name in sorted({row["candidate"] for row in rows}):
        qualified = sweep.committed_qualification(RESULTS / "qualification.csv", name)
        assert sweep.partial_key_problems(parse_candidate(name), qualified, rows) == []

    # deck rows of a candidate that frequencies.csv lacks belong to its partial rows
    swept = {row["candidate"] for row in _committed("frequencies.csv")}
    kept = {(row["candidate"], row["key"]) for row in rows}
    assert [row for row in _committed("sweep_decks.csv") if row["candidate"] not in swept
            and (row["candidate"], row["key"]) not in kept] == []


@pytest.fixture
def first_deck():
    qualification = _qualified(N11, 4e-12)
    chunks, jobs = sweep.sweep_jobs(parse_candidate(N11), qualification, sweep.study_grids())
    key = pool.job_key(jobs[0])
    rows = [{"candidate": N11, "grid": grid, "temp_c": f"{point.temp:g}", "vdd_v": f"{point.vdd:.4g}", "key": key}
            for grid, point in chunks[0]]
    return qualification, jobs[0], rows


def test_partial_rows_of_a_whole_deck_agree(first_deck):
    qualification, _, rows = first_deck

    assert sweep.partial_key_problems(parse_candidate(N11), qualification, rows) == []


@pytest.mark.parametrize("retry", [sweep.window_retry, sweep.step_retry])
def test_partial_rows_of_retries_agree(first_deck, retry):
    qualification, job, rows = first_deck
    key = pool.job_key(retry(parse_candidate(N11), job, [3, 5]))
    rows[3]["key"] = rows[5]["key"] = key

    assert sweep.partial_key_problems(parse_candidate(N11), qualification, rows) == []


def test_partial_rows_of_both_retries_in_one_deck_agree(first_deck):
    qualification, job, rows = first_deck
    rows[3]["key"] = pool.job_key(sweep.window_retry(parse_candidate(N11), job, [3]))
    rows[5]["key"] = pool.job_key(sweep.step_retry(parse_candidate(N11), job, [5]))

    assert sweep.partial_key_problems(parse_candidate(N11), qualification, rows) == []


def test_stale_partial_rows_are_found(first_deck):
    qualification, job, rows = first_deck
    rows[3]["key"] = "f" * 64
    rows.append({**rows[0], "temp_c": "61"})

    problems = sweep.partial_key_problems(parse_candidate(N11), qualification, rows)
    assert len(problems) == 2
    assert "key ffffffffffff is that of neither its sweep deck" in problems[0]
    assert problems[1] == f"{N11} {rows[0]['grid']} 61 C {float(rows[0]['vdd_v']):g} V is in no sweep deck"


def test_partial_row_of_another_retry_set_is_stale(first_deck):
    qualification, job, rows = first_deck
    rows[3]["key"] = pool.job_key(sweep.step_retry(parse_candidate(N11), job, [3, 4]))

    [problem] = sweep.partial_key_problems(parse_candidate(N11), qualification, rows)
    assert "is that of neither its sweep deck" in problem


def test_deck_with_a_missing_partial_row_is_found(first_deck):
    qualification, job, rows = first_deck
    del rows[5]

    assert sweep.partial_key_problems(parse_candidate(N11), qualification, rows) == [
        f"{job.name}: 1 of its {len(rows) + 1} points have no partial row"]


# deck of a committed key

@pytest.mark.parametrize("kind", ["main", "w2", "h2"])
def test_deck_of_key_rebuilds_the_deck_of_a_row(first_deck, kind):
    qualification, job, rows = first_deck
    candidate = parse_candidate(N11)
    expected = job if kind == "main" else _retried(candidate, job, kind, [2, 4])
    key = pool.job_key(expected)
    for index in (2, 4):
        rows[index]["key"] = key
    point = job.info["points"][4]

    found = sweep.deck_of_key(candidate, qualification, rows, point, key)
    assert found.deck == expected.deck and found.info["step"] == expected.info["step"]


def test_deck_of_a_stale_key_fails(first_deck):
    qualification, job, rows = first_deck
    rows[0]["key"] = "f" * 64

    with pytest.raises(ValueError, match="matches neither its sweep deck"):
        sweep.deck_of_key(parse_candidate(N11), qualification, rows, job.info["points"][0], "f" * 64)
    with pytest.raises(ValueError, match="61C_1.800V is not a study grid point"):
        sweep.deck_of_key(parse_candidate(N11), qualification, rows, Point(61.0, 1.8), "f" * 64)


# garbled record tables

TABLES = ("frequencies.csv", "qualification.csv", "sweep_partial.csv", "sweep_decks.csv", "sweep_runs.csv")
OTHER_PARTIAL_ROW = f"nor3_1_n11_f1,fit,60,1.8,9.0e8,1.1111111111e-09,1e-12,{'a' * 64},{sweep.ACCEPTANCE},,\n"


@pytest.fixture
def swept_tables(text_decks, tmp_path, monkeypatch):
    """Every table of a finished sweep of nand2_1_n21_f1, the partial table with its header only, and the sweep
    command of nand2_1_n11_f1, whose decks are not in the records."""
    monkeypatch.setattr(sweep, "qualify", lambda pool_, records_, candidate, progress=None: _qualified(candidate))
    records = tmp_path / "frequencies.csv"
    monkeypatch.setattr(cli, "Pool", lambda **options: StoringPool())
    assert cli.main(["--jobs", "1", "sweep", N21, "--records", str(records)]) == 0
    assert all(records.with_name(name).is_file() for name in TABLES)
    return records, _command_of(records, monkeypatch)


def _field(index, value):
    def edit(line):
        fields = line.rstrip("\n").split(",")
        fields[index] = value
        return ",".join(fields) + "\n"

    return edit


def _garble(path, edit):
    """The first row edited, or a row added to a table with none."""
    header, *rows = path.read_text().splitlines(keepends=True)
    path.write_text("".join([header, edit(rows[0] if rows else OTHER_PARTIAL_ROW), *rows[1:]]))


def _contents(records):
    return {name: records.with_name(name).read_bytes() for name in TABLES}


@pytest.mark.parametrize("table, edit, match", [
    ("frequencies.csv", lambda line: ",".join(line.split(",")[:5]) + "\n", "expected 11 fields"),
    ("frequencies.csv", lambda line: line.replace("\n", ",1\n"), "expected 11 fields"),
    ("qualification.csv", _field(6, "fast"), "period_s 'fast' is not a number"),
    ("sweep_partial.csv", _field(6, "coarse"), "step 'coarse' is not a number"),
    ("sweep_decks.csv", _field(3, "fast"), "run time 'fast' is not a number"),
    ("sweep_runs.csv", _field(6, "long"), "wall time 'long' is not a number"),
], ids=["cut-after-frequency", "one-field-too-many", "qualification-period", "partial-step", "deck-seconds",
        "run-wall-time"])
def test_garbled_table_stops_the_sweep_before_any_deck(swept_tables, capsys, table, edit, match):
    records, run = swept_tables
    _garble(records.with_name(table), edit)
    before = _contents(records)
    stand_in = StoringPool()

    assert run(stand_in) == 2
    assert stand_in.names == []
    assert re.search(rf"{table} line 2: {match}", capsys.readouterr().err)
    assert _contents(records) == before


@pytest.mark.parametrize("table", TABLES)
def test_table_with_a_foreign_header_stops_the_sweep(swept_tables, capsys, table):
    records, run = swept_tables
    path = records.with_name(table)
    header, *rows = path.read_text().splitlines(keepends=True)
    fields = header.rstrip("\n").split(",")

    for garbled in (fields[1:] + fields[:1], fields + ["extra"], fields[:-1], None):
        path.write_text("" if garbled is None else ",".join(garbled) + "\n" + "".join(rows))
        before = _contents(records)
        stand_in = StoringPool()
        assert run(stand_in) == 2
        assert stand_in.names == []
        assert f"{path} line 1: " in capsys.readouterr().err
        assert _contents(records) == before


def test_table_that_is_not_text_is_refused(tmp_path):
    path = tmp_path / "sweep_runs.csv"
    path.write_bytes(",".join(sweep.RUN_FIELDS).encode() + b"\n\xff\xfe\n")

    with pytest.raises(ValueError, match=f"{path}: not a readable table"):
        sweep.read_runs(path)


def test_writers_refuse_a_garbled_table(swept_tables):
    records, _ = swept_tables
    writers = {
        "frequencies.csv": lambda path: sweep.write_records(path, [], {N11}),
        "qualification.csv": lambda path: sweep.write_table(path, sweep.QUALIFICATION_FIELDS, [], {N11}),
        "sweep_partial.csv": lambda path: sweep.write_records(path, [], {N11}),
        "sweep_decks.csv": lambda path: sweep.write_table(path, sweep.DECK_FIELDS, [], {N11}),
        "sweep_runs.csv": lambda path: cli._log_run(path, [N11], StoringPool(), 1.0),
    }
    for table, write in writers.items():
        path = records.with_name(table)
        _garble(path, lambda line: ",".join(line.split(",")[:3]) + "\n")
        kept = path.read_bytes()
        with pytest.raises(ValueError, match=rf"{path} line 2: expected \d+ fields"):
            write(path)
        assert path.read_bytes() == kept


def test_run_is_logged_on_a_line_of_its_own(tmp_path):
    path = tmp_path / "sweep_runs.csv"
    path.write_text(",".join(sweep.RUN_FIELDS) + f"\n2026-12-19,{N11},6,6,13,10,562,")

    cli._log_run(path, [N11, N21], StoringPool(), 12.0)

    assert [row["candidates"] for row in sweep.read_runs(path)] == [N11, f"{N11} {N21}"]


def _one_row_table(path, fields, row, text=None):
    line = ",".join(row[name] for name in fields) + "\n"
    if text is not None:
        assert text[0] in line
        line = line.replace(*text)
    path.write_text(",".join(fields) + "\n" + line)
    return path


QUALIFICATION_ROW = {"candidate": N11, "run": "pair", "step_s": "2e-12", "reltol": "1e-05", "temp_c": "60",
                     "vdd_v": "1.8", "period_s": "1.17e-09", "coarse_s": "1.1704e-09", "fine_s": "1.1702e-09",
                     "first_s": "1.1701e-09", "step_difference": "1.7e-04", "levels": "", "key": "k",
                     "acceptance": "a", "reason": "", "qualified_step_s": "2e-12", "settle": "1"}
SETTLED_ROW = {**QUALIFICATION_ROW, "run": "settled", "period_s": "", "coarse_s": "", "fine_s": "", "first_s": "",
               "step_difference": "", "levels": "loop=0.25 n1=0.75"}
RUN_ROW = {"date": "2026-12-19", "candidates": f"{N11} {N21}", "workers": "1", "cores": "1", "decks_run": "0",
           "decks_cached": "0", "wall_s": "0", "oversubscribe": "0"}
NEEDS_ONE = "a row needs a period (or the levels of a settled run) or a reason, and not both"


@pytest.mark.parametrize("row, text, match", [
    (QUALIFICATION_ROW, (N11, "nand2_1_n011_f1"), "candidate 'nand2_1_n011_f1' is written nand2_1_n11_f1"),
    (QUALIFICATION_ROW, (",pair,", ",sweep,"), "run 'sweep' is not one of estimate, settled, pair, tight"),
    (QUALIFICATION_ROW, (",2e-12,1e-05,", ",0,1e-05,"), "step '0' is not positive"),
    (QUALIFICATION_ROW, (",1e-05,", ",0,"), "reltol '0' is not positive"),
    (QUALIFICATION_ROW, (",60,", ",hot,"), "temperature 'hot' is not a number"),
    (QUALIFICATION_ROW, (",1.8,", ",inf,"), "supply 'inf' is not finite"),
    (QUALIFICATION_ROW, (",1.17e-09,", ",-1.17e-09,"), "period_s '-1.17e-09' is not positive"),
    (QUALIFICATION_ROW, (",1.17e-09,", ",,"), NEEDS_ONE),
    (QUALIFICATION_ROW, (",a,,", ",a,no oscillation,"), NEEDS_ONE),
    (QUALIFICATION_ROW, (",1.1701e-09,", ",0,"), "first_s '0' is not positive"),
    (QUALIFICATION_ROW, (",1.1704e-09,", ",nan,"), "coarse_s 'nan' is not finite"),
    (QUALIFICATION_ROW, (",1.7e-04,", ",big,"), "step difference 'big' is not a number"),
    (QUALIFICATION_ROW, (",2e-12,1\n", ",fine,1\n"), "qualified_step_s 'fine' is not a number"),
    (QUALIFICATION_ROW, (",1\n", ",2\n"), "settle '2' is neither 0 nor 1"),
    (QUALIFICATION_ROW, (",2e-12,1\n", ",,1\n"), "a qualified step and its settling choice come together"),
    (QUALIFICATION_ROW, (",2e-12,1\n", ",2e-12,\n"), "a qualified step and its settling choice come together"),
    (QUALIFICATION_ROW, (",1.7e-04,,", ",1.7e-04,loop=0.5,"), "a settled run has levels and no other run has them"),
    (QUALIFICATION_ROW, (",1.7e-04,,", ",1.7e-04,loop=high,"), "settled level of loop 'high' is not a number"),
    (SETTLED_ROW, ("loop=0.25 n1=0.75", ""), "a settled run has levels and no other run has them"),
    (SETTLED_ROW, ("loop=0.25 n1=0.75", "loop=0.25 loop=0.75"), "settled level 'loop=0.75' is not NET=VALUE"),
    (SETTLED_ROW, ("loop=0.25 n1=0.75", "loop=0.25  n1=0.75"), "settled level '' is not NET=VALUE"),
    (SETTLED_ROW, ("loop=0.25 n1=0.75", "loop0.25 n1=0.75"), "settled level 'loop0.25' is not NET=VALUE"),
    (SETTLED_ROW, ("loop=0.25 n1=0.75", "loop=0.25 n1=inf"), "settled level of n1 'inf' is not finite"),
])
def test_garbled_qualification_row_is_refused(tmp_path, row, text, match):
    path = _one_row_table(tmp_path / "qualification.csv", sweep.QUALIFICATION_FIELDS, row, text)

    with pytest.raises(ValueError, match=re.escape(f"{path} line 2: {match}")):
        sweep.read_qualification(path)


FAILED_QUALIFICATION_ROW = {**QUALIFICATION_ROW, "period_s": "", "coarse_s": "", "fine_s": "", "first_s": "",
                            "step_difference": "", "reason": "run at 2e-12 s: no oscillation"}


def _qualification_table(path, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=sweep.QUALIFICATION_FIELDS, lineterminator="\n")
        writer.writeheader()
        writer.writerows(rows)
    return path


@pytest.mark.parametrize("first, second", [
    (FAILED_QUALIFICATION_ROW, QUALIFICATION_ROW),
    (QUALIFICATION_ROW, FAILED_QUALIFICATION_ROW),
    (QUALIFICATION_ROW, {**QUALIFICATION_ROW, "period_s": "1.1700000001e-09"}),
    ({**QUALIFICATION_ROW, "step_s": "2.0e-12", "temp_c": "60.0"}, QUALIFICATION_ROW),
], ids=["failed-first", "measured-first", "two-periods", "other-spelling"])
def test_qualification_run_listed_twice_at_a_point_is_refused(tmp_path, first, second):
    path = _qualification_table(tmp_path / "qualification.csv", [first, second])

    with pytest.raises(ValueError, match=re.escape(f"{path} line 3: the pair run of {N11} at ") + ".* is listed twice"):
        sweep.read_qualification(path)


@pytest.mark.parametrize("changes", [{"candidate": N21}, {"run": "tight"}, {"step_s": "1e-12"},
                                     {"temp_c": "0", "vdd_v": "1.95"}, {"vdd_v": "1.8000001"}])
def test_qualification_rows_at_another_place_are_read(tmp_path, changes):
    rows = [QUALIFICATION_ROW, {**QUALIFICATION_ROW, **changes}]

    assert sweep.read_qualification(_qualification_table(tmp_path / "qualification.csv", rows)) == rows


@pytest.mark.parametrize("text, match", [
    (("2026-12-19", "19.12.2026"), "date '19.12.2026' is not YYYY-MM-DD"),
    ((f"{N11} {N21}", f"{N11}  {N21}"), "candidate name '' is not CELL_nN_fF"),
    ((f"{N11} ", "nand2_1_n12_f1 "), "nand2_1_n12_f1: a ring needs an odd stage count"),
    ((",1,1,", ",0,1,"), "workers and cores must be at least 1"),
    ((",1,1,", ",1,0,"), "workers and cores must be at least 1"),
    ((",1,0,", ",1,-1,"), "decks_run '-1' is not a whole number"),
    ((",0,0,", ",0,2.5,"), "decks_cached '2.5' is not a whole number"),
    ((",0,0\n", ",-1,0\n"), "wall time '-1' is negative"),
])
def test_garbled_run_row_is_refused(tmp_path, text, match):
    path = _one_row_table(tmp_path / "sweep_runs.csv", sweep.RUN_FIELDS, RUN_ROW, text)

    with pytest.raises(ValueError, match=f"{path} line 2: {match}"):
        sweep.read_runs(path)


@pytest.mark.parametrize("text, match", [
    ((N11, "nand2_1_n011_f1"), "candidate 'nand2_1_n011_f1' is written nand2_1_n11_f1"),
    ((",1e-12,", ",0,"), "step '0' is not positive"),
    ((",1e-12,", ",coarse,"), "step 'coarse' is not a number"),
    ((",1e-12,", ",,"), "a measured row needs the step it was measured at"),
])
def test_garbled_frequency_row_is_refused(tmp_path, text, match):
    path = tmp_path / "frequencies.csv"
    _write_records(path, [_row()])
    path.write_text(path.read_text().replace(*text))

    with pytest.raises(ValueError, match=f"{path} line 2: {match}"):
        sweep.read_records(path)


def test_rows_at_the_limits_are_read(tmp_path):
    qualification = _one_row_table(tmp_path / "qualification.csv", sweep.QUALIFICATION_FIELDS,
                                    {**QUALIFICATION_ROW, "step_s": "1e-300", "period_s": "",
                                     "reason": "no oscillation", "qualified_step_s": "", "settle": ""})
    settled = _one_row_table(tmp_path / "settled.csv", sweep.QUALIFICATION_FIELDS,
                             {**SETTLED_ROW, "levels": "", "reason": "the settled run gave no levels"})
    runs = _one_row_table(tmp_path / "sweep_runs.csv", sweep.RUN_FIELDS, {**RUN_ROW, "candidates": N11})
    records = tmp_path / "frequencies.csv"
    _write_records(records, [_row(step_s="1e-300"), _row(grid="heldout", key="", step_s="", frequency_hz="",
                                                         period_s="", reason="no qualified step: no oscillation")])

    assert len(sweep.read_qualification(qualification)) == 1
    assert len(sweep.read_qualification(settled)) == 1
    assert len(sweep.read_runs(runs)) == 1
    assert len(sweep.read_records(records)) == 2


def test_committed_tables_read_cleanly():
    sweep.read_partial(RESULTS / "sweep_partial.csv", RESULTS / "frequencies.csv")
    assert sweep.read_runs(RESULTS / "sweep_runs.csv"), (
        "the committed records hold no sweep command: results/sweep_runs.csv has no rows")
    for name, read in (("frequencies.csv", sweep.read_records), ("qualification.csv", sweep.read_qualification),
                       ("sweep_decks.csv", sweep.read_decks)):
        assert read(RESULTS / name), f"the committed records hold no candidate: results/{name} has no rows"


# candidates named more than once

@pytest.mark.parametrize("names, given", [
    ([N11, N21, N11], f"{N11} {N11}"),
    ([N11, "nand2_1_n011_f1"], f"{N11} nand2_1_n011_f1"),
], ids=["same-spelling", "other-spelling"])
def test_candidate_named_twice_is_refused(tmp_path, monkeypatch, capsys, names, given):
    attempted = []

    def qualify(pool_, records, candidate, progress=None):
        attempted.append(candidate.name)
        return _qualified(candidate)

    monkeypatch.setattr(sweep, "qualify", qualify)
    monkeypatch.setattr(sweep, "sweep", _swept)

    assert cli.main(["--jobs", "1", "sweep", *names, "--records", str(tmp_path / "frequencies.csv")]) == 2
    assert f"candidate {N11} is named 2 times ({given})" in capsys.readouterr().err
    assert attempted == []
    assert list(tmp_path.iterdir()) == []
