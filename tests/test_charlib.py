import copy
import dataclasses
import math
import re
from pathlib import Path

import pytest

from crossring_tvfit.cells import cell
from crossring_tvfit.charlib import (
    Arc,
    CharacterisationError,
    CornerResult,
    Grid,
    Stimulus,
    TableCheck,
    Thresholds,
    arcs_of,
    compare,
    geometric,
    junctions,
    leakage_job_for,
    leakage_states,
    liberty_cell,
    measure_point,
    midpoints,
    refine,
    transient_job,
)
from crossring_tvfit import library
from crossring_tvfit.corners import parse_corner
from crossring_tvfit.libheader import kit_liberty_path, read_header
from crossring_tvfit.liberty_writer import Corner, LeakageState, Library, Table, liberty_text

PS = 1e-12
FF = 1e-15
CORNER = parse_corner("tt_025C_1v80")
THRESHOLDS = Thresholds(0.5, 0.5, 0.5, 0.5, 0.2, 0.8, 0.2, 0.8, 1.0)
POINT = {"raw": "c0.raw", "tfall": "1e-09", "tstop": "2e-09"}
NAND_A = Arc("A", (("B", 1),), "negative_unate")


def level_key(vector, level, vdd=CORNER.vdd):
    return f"{vector}@{level * vdd:.9g}"


def falling_then_rising():
    return {
        "points": 400,
        "crossings": {
            level_key("v(in)", 0.5): {"rise": [100e-12], "fall": [1.1e-9]},
            level_key("v(out)", 0.2): {"rise": [1.105e-9], "fall": [135e-12]},
            level_key("v(out)", 0.5): {"rise": [1.12e-9], "fall": [120e-12]},
            level_key("v(out)", 0.8): {"rise": [1.14e-9], "fall": [110e-12]},
        },
        "readback": {"temp": [25.0, 25.0], "vdd": [1.8, 1.8]},
        "integrals": {"i(vin)@0:1e-09": -5.4e-15, "i(vin)@1e-09:2e-09": 4.9e-15},
    }


def rising_then_falling():
    data = falling_then_rising()
    data["crossings"].update({
        level_key("v(out)", 0.2): {"rise": [110e-12], "fall": [1.14e-9]},
        level_key("v(out)", 0.5): {"rise": [120e-12], "fall": [1.12e-9]},
        level_key("v(out)", 0.8): {"rise": [135e-12], "fall": [1.105e-9]},
    })
    return data


def flat_table(value):
    return Table([1 * PS, 1000 * PS], [1 * FF, 100 * FF], [[value, value], [value, value]])


# thresholds


def test_ramp_time_of_20_80_slew():
    # 0.6 ns between 20% and 80% is 60% of the swing, so the full ramp is 1.0 ns
    assert THRESHOLDS.ramp_time(0.6e-9, "rise") == pytest.approx(1.0e-9, rel=1e-12)
    assert THRESHOLDS.ramp_time(0.6e-9, "fall") == pytest.approx(1.0e-9, rel=1e-12)


def test_ramp_time_halves_at_half_derate():
    derated = Thresholds(0.5, 0.5, 0.5, 0.5, 0.2, 0.8, 0.2, 0.8, 0.5)

    # 0.6 ns times 0.5 is 0.3 ns between 20% and 80%, so the full ramp is 0.5 ns
    assert derated.ramp_time(0.6e-9, "rise") == pytest.approx(0.5e-9, rel=1e-12)


def test_ramp_time_of_each_edge_from_its_own_thresholds():
    thresholds = Thresholds(0.5, 0.5, 0.5, 0.5, 0.2, 0.8, 0.3, 0.7, 0.5)

    assert thresholds.ramp_time(0.6e-9, "rise") == pytest.approx(0.5e-9, rel=1e-12)
    assert thresholds.ramp_time(0.6e-9, "fall") == pytest.approx(0.75e-9, rel=1e-12)


def test_ramp_time_of_unknown_edge_raises():
    with pytest.raises(ValueError):
        THRESHOLDS.ramp_time(0.6e-9, "both")


def test_thresholds_of_kit_header():
    thresholds = Thresholds.from_header(read_header(kit_liberty_path()))

    assert thresholds == THRESHOLDS
    assert thresholds.output_levels() == [0.2, 0.5, 0.8]
    assert thresholds.input_levels() == [0.5]


# half derate, fall thresholds 30% to 70%


def half_derate_header():
    return dataclasses.replace(read_header(kit_liberty_path()), slew_lower_threshold_pct_fall=30.0,
                               slew_upper_threshold_pct_fall=70.0, slew_derate_from_library=0.5)


def input_waveform(deck):
    """Corner points of the input pwl of a characterisation deck's first point, with its parameters put in."""
    values = dict(re.findall(r"(\w+)=(\S+)", re.search(r"^\.param (.*)$", deck, re.M).group(1)))
    first = deck.split("\nreset\n")[0]
    values.update(re.findall(r"^alterparam (\w+)=(\S+)$", first, re.M))
    numbers = {name: float(value) for name, value in values.items()}
    tokens = re.search(r"^vin in 0 pwl\((.*)\)$", deck, re.M).group(1).split()
    times = [float(eval(token.strip("{}"), {}, numbers)) for token in tokens]
    return list(zip(times[0::2], times[1::2]))


def ramp_crossing(waveform, level, rising):
    for (t0, v0), (t1, v1) in zip(waveform, waveform[1:]):
        if (v0 < level <= v1) if rising else (v0 > level >= v1):
            return t0 + (level - v0) * (t1 - t0) / (v1 - v0)
    raise AssertionError(f"the input never crosses {level} V")


def test_half_derate_thresholds_from_header():
    thresholds = Thresholds.from_header(half_derate_header())

    assert thresholds == Thresholds(0.5, 0.5, 0.5, 0.5, 0.2, 0.8, 0.3, 0.7, 0.5)


def test_deck_ramps_take_slew_times_derate_between_their_own_thresholds():
    thresholds = Thresholds.from_header(half_derate_header())
    job = transient_job("half_derate", cell("nand2_1"), NAND_A, CORNER, [Stimulus(0.6e-9, 10 * FF)], thresholds,
                        100 * FF)

    waveform = input_waveform(job.deck)
    vdd = CORNER.vdd
    rise = ramp_crossing(waveform, 0.8 * vdd, True) - ramp_crossing(waveform, 0.2 * vdd, True)
    fall = ramp_crossing(waveform, 0.3 * vdd, False) - ramp_crossing(waveform, 0.7 * vdd, False)

    # 0.6 ns index slew times 0.5 is 0.3 ns between the thresholds of either edge
    assert rise == pytest.approx(0.3e-9, rel=1e-4)
    assert fall == pytest.approx(0.3e-9, rel=1e-4)


def test_deck_ramps_of_kit_header_are_unchanged():
    thresholds = Thresholds.from_header(read_header(kit_liberty_path()))
    job = transient_job("kit", cell("nand2_1"), NAND_A, CORNER, [Stimulus(0.6e-9, 10 * FF)], thresholds, 100 * FF)

    waveform = input_waveform(job.deck)
    vdd = CORNER.vdd

    assert ramp_crossing(waveform, 0.8 * vdd, True) - ramp_crossing(waveform, 0.2 * vdd, True) == pytest.approx(
        0.6e-9, rel=1e-4)
    assert ramp_crossing(waveform, 0.2 * vdd, False) - ramp_crossing(waveform, 0.8 * vdd, False) == pytest.approx(
        0.6e-9, rel=1e-4)


def test_written_slew_is_threshold_time_over_derate():
    derated = Thresholds(0.5, 0.5, 0.5, 0.5, 0.2, 0.8, 0.2, 0.8, 0.5)

    result = measure_point(falling_then_rising(), POINT, NAND_A, CORNER, derated)

    # 25 ps between 80% and 20% of the falling output is a 50 ps Liberty slew at derate 0.5
    assert result["fall_transition"] == pytest.approx(50 * PS, abs=1e-16)
    assert result["rise_transition"] == pytest.approx(70 * PS, abs=1e-16)
    assert result["cell_fall"] == pytest.approx(20 * PS, abs=1e-16)


def test_falling_output_slew_between_fall_thresholds():
    thresholds = Thresholds.from_header(half_derate_header())
    data = falling_then_rising()
    data["crossings"].update({
        level_key("v(out)", 0.3): {"rise": [1.108e-9], "fall": [128e-12]},
        level_key("v(out)", 0.7): {"rise": [1.135e-9], "fall": [113e-12]},
    })

    result = measure_point(data, POINT, NAND_A, CORNER, thresholds)

    assert thresholds.output_levels() == [0.2, 0.3, 0.5, 0.7, 0.8]
    assert result["fall_transition"] == pytest.approx(30 * PS, abs=1e-16)
    assert result["rise_transition"] == pytest.approx(70 * PS, abs=1e-16)


# measure_point


def test_negative_unate_delays_and_slews():
    result = measure_point(falling_then_rising(), POINT, NAND_A, CORNER, THRESHOLDS)

    assert result["cell_fall"] == pytest.approx(20 * PS, abs=1e-16)
    assert result["fall_transition"] == pytest.approx(25 * PS, abs=1e-16)
    assert result["cell_rise"] == pytest.approx(20 * PS, abs=1e-16)
    assert result["rise_transition"] == pytest.approx(35 * PS, abs=1e-16)


def test_input_charge_is_positive_on_both_edges():
    result = measure_point(falling_then_rising(), POINT, NAND_A, CORNER, THRESHOLDS)

    assert result["charge_rise"] == pytest.approx(5.4e-15)
    assert result["charge_fall"] == pytest.approx(4.9e-15)


def test_positive_unate_delays_and_slews():
    arc = Arc("S", (("A0", 0), ("A1", 1)), "positive_unate")

    result = measure_point(rising_then_falling(), POINT, arc, CORNER, THRESHOLDS)

    assert result["cell_rise"] == pytest.approx(20 * PS, abs=1e-16)
    assert result["rise_transition"] == pytest.approx(25 * PS, abs=1e-16)
    assert result["cell_fall"] == pytest.approx(20 * PS, abs=1e-16)
    assert result["fall_transition"] == pytest.approx(35 * PS, abs=1e-16)


@pytest.mark.parametrize("data, sense", [(falling_then_rising, "positive_unate"),
                                         (rising_then_falling, "negative_unate")])
def test_wrong_sense_raises(data, sense):
    arc = Arc("A", (("B", 1),), sense)

    with pytest.raises(CharacterisationError):
        measure_point(data(), POINT, arc, CORNER, THRESHOLDS)


@pytest.mark.parametrize("level, edge, time", [(0.5, "rise", 125e-12), (0.2, "rise", 140e-12),
                                               (0.8, "fall", 1.13e-9)])
def test_glitch_in_wrong_direction_raises(level, edge, time):
    data = falling_then_rising()
    data["crossings"][level_key("v(out)", level)][edge].append(time)

    with pytest.raises(CharacterisationError, match="glitch"):
        measure_point(data, POINT, NAND_A, CORNER, THRESHOLDS)


@pytest.mark.parametrize("level, edge, time", [(0.5, "fall", 150e-12), (0.2, "rise", 1.2e-9),
                                               (0.8, "fall", 0.999e-9)])
def test_two_crossings_of_one_level_in_one_window_raise(level, edge, time):
    data = falling_then_rising()
    data["crossings"][level_key("v(out)", level)][edge].append(time)

    with pytest.raises(CharacterisationError, match="2 crossings"):
        measure_point(data, POINT, NAND_A, CORNER, THRESHOLDS)


def test_crossing_after_stop_is_ignored():
    data = falling_then_rising()
    data["crossings"][level_key("v(out)", 0.5)]["rise"].append(2.1e-9)

    result = measure_point(data, POINT, NAND_A, CORNER, THRESHOLDS)

    assert result["cell_rise"] == pytest.approx(20 * PS, abs=1e-16)


@pytest.mark.parametrize("vector, level, edge", [("v(in)", 0.5, "rise"), ("v(in)", 0.5, "fall"),
                                                 ("v(out)", 0.2, "fall"), ("v(out)", 0.8, "rise")])
def test_missing_crossing_raises(vector, level, edge):
    data = falling_then_rising()
    data["crossings"][level_key(vector, level)][edge] = []

    with pytest.raises(CharacterisationError, match="0 crossings"):
        measure_point(data, POINT, NAND_A, CORNER, THRESHOLDS)


def test_missing_level_raises():
    data = falling_then_rising()
    del data["crossings"][level_key("v(out)", 0.8)]

    with pytest.raises((CharacterisationError, KeyError)):
        measure_point(data, POINT, NAND_A, CORNER, THRESHOLDS)


def test_readback_temperature_just_inside_passes():
    data = falling_then_rising()
    data["readback"]["temp"] = [25.0, 25.0 + 0.5e-6]

    measure_point(data, POINT, NAND_A, CORNER, THRESHOLDS)


@pytest.mark.parametrize("temps", [[25.0, 25.0 + 2e-6], [25.0 - 2e-6, 25.0]])
def test_readback_temperature_off_raises(temps):
    data = falling_then_rising()
    data["readback"]["temp"] = temps

    with pytest.raises(CharacterisationError, match="temperature"):
        measure_point(data, POINT, NAND_A, CORNER, THRESHOLDS)


def test_readback_supply_off_raises():
    data = falling_then_rising()
    data["readback"]["vdd"] = [1.8, 1.8 * (1 + 2e-6)]

    with pytest.raises(CharacterisationError, match="supply"):
        measure_point(data, POINT, NAND_A, CORNER, THRESHOLDS)


def test_empty_readback_raises():
    data = falling_then_rising()
    data["readback"]["temp"] = []

    with pytest.raises(CharacterisationError):
        measure_point(data, POINT, NAND_A, CORNER, THRESHOLDS)


def test_missing_file_raises():
    data = {"missing": "transient stopped at 1.2e-09 s of 2e-09 s"}

    with pytest.raises(CharacterisationError, match="stopped"):
        measure_point(data, POINT, NAND_A, CORNER, THRESHOLDS)


# compare


@pytest.mark.parametrize("simulated, error, passed", [
    (100 * PS, 4.9 * PS, True), (100 * PS, 5.1 * PS, False),
    (100 * PS, -4.9 * PS, True), (100 * PS, -5.1 * PS, False),
    (20 * PS, 1.9 * PS, True), (20 * PS, 2.1 * PS, False),
    (20 * PS, -1.9 * PS, True), (20 * PS, -2.1 * PS, False),
])
def test_bound_is_five_percent_or_two_ps(simulated, error, passed):
    check = compare(flat_table(simulated + error), [Stimulus(30 * PS, 10 * FF)], [simulated], "A_B1", "cell_fall")

    assert check.passed is passed
    assert check.worst_seconds == pytest.approx(abs(error), rel=1e-6)
    assert check.worst_fraction == pytest.approx(abs(error) / simulated, rel=1e-6)
    assert check.points == 1


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_point_is_picked_in_either_order(reverse):
    stimuli = [Stimulus(20 * PS, 10 * FF), Stimulus(200 * PS, 50 * FF)]
    simulated = [99 * PS, 90 * PS]
    if reverse:
        stimuli, simulated = stimuli[::-1], simulated[::-1]

    check = compare(flat_table(100 * PS), stimuli, simulated, "A_B1", "cell_fall")

    assert check.at == (200 * PS, 50 * FF)
    assert check.worst_seconds == pytest.approx(10 * PS, rel=1e-6)
    assert not check.passed


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_is_by_share_of_bound_not_by_seconds(reverse):
    table = Table([1 * PS, 1000 * PS], [1 * FF, 100 * FF], [[21.9 * PS, 21.9 * PS], [1040 * PS, 1040 * PS]])
    stimuli = [Stimulus(1 * PS, 1 * FF), Stimulus(1000 * PS, 1 * FF)]
    simulated = [20 * PS, 1000 * PS]
    if reverse:
        stimuli, simulated = stimuli[::-1], simulated[::-1]

    check = compare(table, stimuli, simulated, "A_B1", "cell_rise")

    assert check.at == (1 * PS, 1 * FF)
    assert check.worst_ratio == pytest.approx(0.95, rel=1e-6)
    assert check.passed


def test_empty_points_raise():
    with pytest.raises(CharacterisationError):
        compare(flat_table(100 * PS), [], [], "A_B1", "cell_fall")


def test_unequal_lengths_raise():
    with pytest.raises(CharacterisationError):
        compare(flat_table(100 * PS), [Stimulus(30 * PS, 10 * FF)], [100 * PS, 100 * PS], "A_B1", "cell_fall")


@pytest.mark.parametrize("bad", [None, math.nan, math.inf])
@pytest.mark.parametrize("position", [0, 1])
def test_missing_simulated_value_raises(bad, position):
    simulated = [100 * PS, 100 * PS]
    simulated[position] = bad

    with pytest.raises(CharacterisationError):
        compare(flat_table(100 * PS), [Stimulus(30 * PS, 10 * FF), Stimulus(300 * PS, 10 * FF)], simulated,
                "A_B1", "cell_fall")


@pytest.mark.parametrize("position", [
    0,
    1,
])
def test_nan_table_value_fails(position):
    table = Table([1 * PS, 100 * PS, 1000 * PS], [1 * FF, 100 * FF],
                  [[100 * PS, 100 * PS], [100 * PS, 100 * PS], [math.nan, 100 * PS]])
    stimuli = [Stimulus(50 * PS, 10 * FF), Stimulus(500 * PS, 10 * FF)]
    if position == 0:
        stimuli = stimuli[::-1]

    try:
        check = compare(table, stimuli, [100 * PS, 100 * PS], "A_B1", "cell_fall")
    except CharacterisationError:
        return
    assert not check.passed


# refine


def test_refine_adds_arithmetic_midpoints():
    grid = Grid([1.0, 2.0, 4.0, 8.0], [10.0, 20.0, 40.0])

    refined = refine(grid, {"A_B1": [(1, 0)], "B_A1": [(1, 0), (0, 1)]})

    assert refined.slews == [1.0, 1.5, 2.0, 3.0, 4.0, 8.0]
    assert refined.loads == [10.0, 15.0, 20.0, 30.0, 40.0]


def test_refine_miss_in_last_interval():
    grid = Grid([1.0, 2.0, 4.0, 8.0], [10.0, 20.0, 40.0])

    refined = refine(grid, {"A_B1": [(2, 1)]})

    assert refined.slews == [1.0, 2.0, 4.0, 6.0, 8.0]
    assert refined.loads == [10.0, 20.0, 30.0, 40.0]


def test_refine_without_misses_keeps_grid():
    grid = Grid([1.0, 2.0, 4.0, 8.0], [10.0, 20.0, 40.0])

    refined = refine(grid, {})

    assert refined.slews == grid.slews
    assert refined.loads == grid.loads


@pytest.mark.parametrize("miss", [(3, 0), (0, 2)])
def test_refine_miss_past_the_grid_raises(miss):
    grid = Grid([1.0, 2.0, 4.0, 8.0], [10.0, 20.0, 40.0])

    with pytest.raises(IndexError):
        refine(grid, {"A_B1": [miss]})


# arcs


def test_nand2_arcs():
    assert arcs_of(cell("nand2_1")) == [Arc("A", (("B", 1),), "negative_unate"),
                                        Arc("B", (("A", 1),), "negative_unate")]


def test_a21oi_b1_has_three_side_states():
    states = [arc.levels for arc in arcs_of(cell("a21oi_1")) if arc.pin == "B1"]

    assert states == [{"A1": 0, "A2": 0}, {"A1": 0, "A2": 1}, {"A1": 1, "A2": 0}]


def test_mux2i_select_has_opposite_senses():
    arcs = {arc.levels["A0"]: arc for arc in arcs_of(cell("mux2i_1")) if arc.pin == "S"}

    assert len(arcs) == 2
    assert arcs[0].levels == {"A0": 0, "A1": 1}
    assert arcs[0].sense == "negative_unate"
    assert arcs[1].levels == {"A0": 1, "A1": 0}
    assert arcs[1].sense == "positive_unate"


def test_arc_label_and_when():
    arc = Arc("B1", (("A1", 1), ("A2", 0)), "negative_unate")

    assert arc.label == "B1_A11A20"
    assert arc.when == "A1&!A2"
    assert Arc("A", (), "negative_unate").when is None


# index axes


def test_geometric_axis():
    axis = geometric(5e-12, 1.5e-9, 8)
    ratios = [high / low for low, high in zip(axis, axis[1:])]

    assert len(axis) == 8
    assert axis[0] == 5e-12
    assert axis[-1] == 1.5e-9
    assert ratios == pytest.approx([(1.5e-9 / 5e-12) ** (1 / 7)] * 7, rel=1e-12)


def test_midpoints_of_geometric_axis():
    axis = geometric(5e-12, 1.5e-9, 8)

    middle = midpoints(axis)

    assert len(middle) == 7
    assert middle == pytest.approx([(low + high) / 2 for low, high in zip(axis, axis[1:])], rel=1e-15)
    assert all(low < value < high for low, value, high in zip(axis, middle, axis[1:]))


def test_geometric_from_zero_raises():
    with pytest.raises(ValueError):
        geometric(0.0, 1.5e-9, 8)


# liberty_cell


def four_tables(scale):
    return {name: flat_table(scale * (index + 1) * PS)
            for index, name in enumerate(("cell_rise", "cell_fall", "rise_transition", "fall_transition"))}


def nand_result(failed_arc=None, failed_table=None, ratio=1.2):
    result = CornerResult(CORNER)
    result.tables = {"A_B1": four_tables(10), "B_A1": four_tables(20)}
    for arc in ("A_B1", "B_A1"):
        for table in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            bad = arc == failed_arc and table == failed_table
            result.checks.append(TableCheck(arc, table, arc[0], "B" if arc == "A_B1" else "A",
                                            6 * PS if bad else 0.5 * PS, 0.06 if bad else 0.005,
                                            ratio if bad else 0.25, (50 * PS, 5 * FF), 49))
    result.capacitance = {"A": (2.3 * FF, 2.4 * FF), "B": (2.2 * FF, 2.5 * FF)}
    result.leakage = [LeakageState("!A&!B", 1e-12), LeakageState("A&B", 3e-12)]
    return result


def timing_of(liberty, pin):
    return next(arc for arc in liberty.output_pins[0].arcs if arc.related_pin == pin)


def test_all_checks_passed_keeps_every_table():
    liberty, left_out = liberty_cell(cell("nand2_1"), nand_result(), 50 * FF, 3.7536)

    assert left_out == []
    assert set(timing_of(liberty, "A").tables()) == {"cell_rise", "cell_fall", "rise_transition", "fall_transition"}
    assert set(timing_of(liberty, "B").tables()) == {"cell_rise", "cell_fall", "rise_transition", "fall_transition"}
    assert timing_of(liberty, "A").when == "B"
    assert [pin.name for pin in liberty.input_pins] == ["A", "B"]


@pytest.mark.parametrize("failed, dropped", [
    ("cell_fall", {"cell_fall", "fall_transition"}),
    ("fall_transition", {"cell_fall", "fall_transition"}),
    ("cell_rise", {"cell_rise", "rise_transition"}),
    ("rise_transition", {"cell_rise", "rise_transition"}),
])
def test_failed_check_leaves_out_delay_and_transition(failed, dropped):
    liberty, left_out = liberty_cell(cell("nand2_1"), nand_result("A_B1", failed), 50 * FF, 3.7536)

    kept = {"cell_rise", "cell_fall", "rise_transition", "fall_transition"} - dropped
    assert set(timing_of(liberty, "A").tables()) == kept
    assert set(timing_of(liberty, "B").tables()) == {"cell_rise", "cell_fall", "rise_transition", "fall_transition"}
    assert len(left_out) == 1
    assert left_out[0].startswith(f"A_B1 {failed}:")
    assert "6.00 ps" in left_out[0]
    assert "6.0%" in left_out[0]


def test_check_at_the_bound_is_kept_and_just_past_is_left_out():
    at_bound, left_out = liberty_cell(cell("nand2_1"), nand_result("A_B1", "cell_fall", 1.0), 50 * FF, 3.7536)
    past, left_past = liberty_cell(cell("nand2_1"), nand_result("A_B1", "cell_fall", 1.001), 50 * FF, 3.7536)

    assert left_out == []
    assert "cell_fall" in timing_of(at_bound, "A").tables()
    assert len(left_past) == 1
    assert "cell_fall" not in timing_of(past, "A").tables()


def test_cell_with_left_out_table_writes():
    liberty, _ = liberty_cell(cell("nand2_1"), nand_result("A_B1", "cell_fall"), 50 * FF, 3.7536)
    library = Library("tvfit_tt_025C_1v80", Corner("tt_025C_1v80", "tt", 25.0, 1.8),
                      read_header(kit_liberty_path()), [liberty])

    text = liberty_text(library)

    assert text.count("cell_fall (") == 1
    assert text.count("cell_rise (") == 2


def test_failed_arc_is_left_out_with_its_reason():
    result = nand_result()
    del result.tables["B_A1"]
    result.failures["B_A1"] = "3 grid point(s) failed"

    liberty, left_out = liberty_cell(cell("nand2_1"), result, 50 * FF, 3.7536)

    assert [arc.related_pin for arc in liberty.output_pins[0].arcs] == ["A"]
    assert left_out == ["B_A1: 3 grid point(s) failed"]


def test_unmeasured_capacitance_is_listed():
    result = nand_result()
    del result.capacitance["B"]

    liberty, left_out = liberty_cell(cell("nand2_1"), result, 50 * FF, 3.7536)

    assert [pin.name for pin in liberty.input_pins] == ["A"]
    assert left_out == ["capacitance of B not measured"]


def test_arc_without_tables_or_failure_raises():
    result = nand_result()
    del result.tables["B_A1"]

    with pytest.raises(KeyError):
        liberty_cell(cell("nand2_1"), result, 50 * FF, 3.7536)


def test_results_are_not_changed():
    result = nand_result("A_B1", "cell_fall")
    before = copy.deepcopy(result.tables)

    liberty_cell(cell("nand2_1"), result, 50 * FF, 3.7536)

    assert result.tables == before


@pytest.mark.parametrize("bad_first", [True, False])
def test_compare_lists_every_missed_point(bad_first):
    table = Table([1 * PS, 100 * PS], [1 * FF, 100 * FF], [[100 * PS, 100 * PS], [100 * PS, 100 * PS]])
    stimuli = [Stimulus(50 * PS, 50 * FF)] * 3
    simulated = [120 * PS, 100 * PS, 100 * PS] if bad_first else [100 * PS, 100 * PS, 120 * PS]
    check = compare(table, stimuli, simulated, "A_B1", "cell_rise")
    assert check.missed == ((0,) if bad_first else (2,))
    assert check.worst_seconds == pytest.approx(20 * PS)


def test_compare_keeps_every_stimulus_and_value_in_order():
    stimuli = [Stimulus(20 * PS, 10 * FF), Stimulus(200 * PS, 50 * FF), Stimulus(20 * PS, 50 * FF)]
    simulated = [99 * PS, 90 * PS, 101 * PS]

    check = compare(flat_table(100 * PS), stimuli, simulated, "A_B1", "cell_fall")

    assert check.unseen_slews_s == (20 * PS, 200 * PS, 20 * PS)
    assert check.unseen_loads_f == (10 * FF, 50 * FF, 50 * FF)
    assert check.simulated_s == (99 * PS, 90 * PS, 101 * PS)


# leakage

NAND2_JUNCTIONS = 8


def leakage_entry(job, current, corner=CORNER):
    readback = {"temp": [corner.temp, corner.temp], "vdd": [corner.vdd, corner.vdd]}
    return {"returncode": 0, "files": {state["raw"]: {"values": {"i(vdd)": current}, "readback": dict(readback)}
                                       for state in job.info["states"]}}


def test_leakage_deck_runs_at_low_gmin():
    job = leakage_job_for(cell("nand2_1"), CORNER)

    assert re.findall(r"^\.option gmin=(\S+)$", job.deck, re.M) == ["1e-21"]
    assert job.deck.index(".option gmin") < job.deck.index(".control")


def test_nand2_1_has_four_transistors_of_two_junctions():
    assert leakage_job_for(cell("nand2_1"), CORNER).info["junctions"] == NAND2_JUNCTIONS


def test_leakage_of_every_state():
    job = leakage_job_for(cell("nand2_1"), CORNER)

    states = leakage_states(leakage_entry(job, -9.79e-15), job, cell("nand2_1"), CORNER)

    assert [state.when for state in states] == ["!A&!B", "!A&B", "A&!B", "A&B"]
    assert [state.power for state in states] == pytest.approx([9.79e-15 * 1.8] * 4, rel=1e-12)


def test_leakage_of_a_deck_at_default_gmin_is_refused():
    # nand2_1 with both inputs low at 25 C and 1.8 V draws 1.85 pA when ngspice runs at gmin 1e-12
    job = leakage_job_for(cell("nand2_1"), CORNER)
    job = dataclasses.replace(job, info=job.info | {"gmin": 1e-12})

    with pytest.raises(CharacterisationError, match="gmin 1e-12 S"):
        leakage_states(leakage_entry(job, -1.85227e-12), job, cell("nand2_1"), CORNER)


@pytest.mark.parametrize("share, passes", [(1.001, True), (0.999, False)])
def test_leakage_just_either_side_of_the_gmin_floor(share, passes):
    # 100 times what gmin alone can carry, 8 junctions at 1e-21 S each with 1.8 V across
    floor_current = 100 * NAND2_JUNCTIONS * 1e-21 * 1.8
    job = leakage_job_for(cell("nand2_1"), CORNER)
    entry = leakage_entry(job, -9.79e-15)
    entry["files"]["l2.raw"]["values"]["i(vdd)"] = -floor_current * share

    if passes:
        states = leakage_states(entry, job, cell("nand2_1"), CORNER)
        assert states[2].power == pytest.approx(floor_current * share * 1.8, rel=1e-12)
    else:
        with pytest.raises(CharacterisationError, match="A&!B"):
            leakage_states(entry, job, cell("nand2_1"), CORNER)


@pytest.mark.parametrize("current", [0.0, 1e-14, math.nan])
def test_leakage_without_supply_current_is_refused(current):
    job = leakage_job_for(cell("nand2_1"), CORNER)

    with pytest.raises(CharacterisationError):
        leakage_states(leakage_entry(job, current), job, cell("nand2_1"), CORNER)


def test_leakage_missing_state_is_refused():
    job = leakage_job_for(cell("nand2_1"), CORNER)
    entry = leakage_entry(job, -9.79e-15)
    del entry["files"]["l3.raw"]

    with pytest.raises(CharacterisationError):
        leakage_states(entry, job, cell("nand2_1"), CORNER)


def test_leakage_readback_off_is_refused():
    job = leakage_job_for(cell("nand2_1"), CORNER)
    entry = leakage_entry(job, -9.79e-15)
    entry["files"]["l0.raw"]["readback"]["temp"] = [27.0, 27.0]

    with pytest.raises(CharacterisationError, match="temperature"):
        leakage_states(entry, job, cell("nand2_1"), CORNER)


def test_junctions_of_a_netlist_without_transistors_raise(tmp_path):
    netlist = tmp_path / "empty.spice"
    netlist.write_text(".subckt sky130_fd_sc_hd__nand2_1 A B VGND VNB VPB VPWR Y\nR0 A Y 1k\n.ends\n")

    with pytest.raises(CharacterisationError, match="no transistor"):
        junctions(netlist, "sky130_fd_sc_hd__nand2_1")


def test_junctions_of_a_missing_subcircuit_raise(tmp_path):
    netlist = tmp_path / "other.spice"
    netlist.write_text(".subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y\n"
                       "X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n.ends\n")

    with pytest.raises(CharacterisationError, match="nand2_1"):
        junctions(netlist, "sky130_fd_sc_hd__nand2_1")


def test_junctions_stop_at_the_end_of_the_subcircuit(tmp_path):
    netlist = Path(__file__).parent / "cases" / "netlists" / "two_subcircuits.spice"

    assert junctions(netlist, "sky130_fd_sc_hd__inv_1") == 4


# leakage scheduling


CORNERS = [parse_corner("tt_025C_1v80"), parse_corner("tt_120C_1v65")]


class SyntheticPool:
    """Answers every deck with made-up crossings: 100 ps delays on the grid, 120 ps at the unseen points."""

    workers = 2
    use_cache = False
    ran = 0
    cached = 0
    cpu_seconds = 0.0
    cpu_unknown = 0

    def __init__(self):
        self.names = []

    def run(self, jobs):
        self.names.extend(job.name for job in jobs)
        return {job.name: self.entry(job) for job in jobs}

    def entry(self, job):
        corner = next(corner for corner in CORNERS if corner.name in job.name)
        if "states" in job.info:
            return leakage_entry(job, -9.79e-15, corner)
        delay = 120 * PS if "unseen" in job.name else 100 * PS
        files = {}
        for point in job.info["points"]:
            spec = job.extract[point["raw"]]
            tfall = float(point["tfall"])
            edges = {"in": (10 * PS, tfall + 10 * PS), "out": (10 * PS + delay, tfall + 10 * PS + delay)}
            crossings = {}
            for vector, volts in spec["crossings"]:
                level = volts / corner.vdd
                start, end = edges["in"] if vector == "v(in)" else edges["out"]
                if vector == "v(in)":
                    crossings[f"{vector}@{volts:.9g}"] = {"rise": [start], "fall": [end]}
                else:
                    # the output falls first and rises second, 10 ps from 100% to 0% each way
                    shift = (0.5 - level) * 10 * PS
                    crossings[f"{vector}@{volts:.9g}"] = {"rise": [end - shift], "fall": [start + shift]}
            files[point["raw"]] = {"crossings": crossings,
                                   "readback": {"temp": [corner.temp] * 2, "vdd": [corner.vdd] * 2},
                                   "integrals": {"rise": -4e-15, "fall": 4e-15}}
        return {"returncode": 0, "files": files}


def test_leakage_runs_once_per_cell_and_corner(monkeypatch):
    monkeypatch.setattr(library, "find_max_load", lambda pool, spec, thresholds: (100 * FF, {}))
    pool = SyntheticPool()

    built = library.characterise_cell(pool, "nand2_1", CORNERS, THRESHOLDS)

    assert built["rounds"] == 2
    leakage = [name for name in pool.names if "leakage" in name]
    assert sorted(leakage) == ["nand2_1_tt_025C_1v80_leakage", "nand2_1_tt_120C_1v65_leakage"]
    for corner in CORNERS:
        assert [state.when for state in built["results"][corner.name].leakage] == ["!A&!B", "!A&B", "A&!B", "A&B"]
