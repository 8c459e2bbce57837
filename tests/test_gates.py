import json
import math
import re
from dataclasses import asdict, replace

import pytest

from crossring_tvfit.charlib import TableCheck
from crossring_tvfit.cli import main
from crossring_tvfit.gates import check_pending, check_unseen
from crossring_tvfit.libheader import kit_liberty_path, read_header
from crossring_tvfit.liberty_writer import (
    Cell,
    Corner,
    InputPin,
    Library,
    OutputPin,
    Table,
    TimingArc,
    write_liberty,
)

PS = 1e-12
FF = 1e-15
CORNER = "tt_025C_1v80"
NAND = "sky130_fd_sc_hd__nand2_1"
MUX = "sky130_fd_sc_hd__mux2i_1"
INV = "sky130_fd_sc_hd__inv_1"
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


GRID = ([10 * PS, 500 * PS], [1 * FF, 50 * FF])
CENTRE = (255 * PS, 25.5 * FF)


def table(value):
    return Table(list(GRID[0]), list(GRID[1]), [[value, value * 2], [value * 1.5, value * 3]])


def centre(table):
    # bilinear at the centre of a 2x2 table is the mean of its corners
    return sum(sum(row) for row in table.values) / 4


def timing(pin, when, sense="negative_unate", leave_out=(), tables=None):
    tables = tables or {}
    found = {name: None if name in leave_out else tables.get(name, table((index + 1) * 10 * PS))
             for index, name in enumerate(TABLES)}
    return TimingArc(pin, sense, when, when, **found)


def nand_cell(leave_out=(), tables=None, reverse=False):
    tables = tables or {}
    arcs = [timing("A", "B", leave_out=leave_out, tables=tables.get("A")), timing("B", "A", tables=tables.get("B"))]
    return Cell(NAND, 3.7536, "sky130_fd_sc_hd__nand2", [InputPin("A", 2.3 * FF, 2.4 * FF),
                                                         InputPin("B", 2.2 * FF, 2.5 * FF)],
                [OutputPin("Y", "(!A) | (!B)", arcs[::-1] if reverse else arcs, 50 * FF)])


def inv_cell():
    return Cell(INV, 3.7536, "sky130_fd_sc_hd__inv", [InputPin("A", 2.3 * FF, 2.4 * FF)],
                [OutputPin("Y", "(!A)", [timing("A", None)], 50 * FF)])


def mux_cell(first_leave_out=()):
    arcs = [timing("A0", "!A1&!S"), timing("A1", "!A0&S"),
            timing("S", "!A0&A1", leave_out=first_leave_out), timing("S", "A0&!A1", sense="positive_unate")]
    pins = [InputPin(name, 2.0 * FF, 2.1 * FF) for name in ("A0", "A1", "S")]
    return Cell(MUX, 8.75, "sky130_fd_sc_hd__mux2i", pins, [OutputPin("Y", "(!A0&!S) | (!A1&S)", arcs, 50 * FF)])


def label(arc):
    if not arc.when:
        return arc.related_pin
    terms = [term[1:] + "0" if term.startswith("!") else term + "1" for term in arc.when.split("&")]
    return arc.related_pin + "_" + "".join(terms)


def stored(arc, name, simulated, points=(CENTRE,)):
    # the characterisation's own verdict is stored as a pass, so only the stored values can fail a table
    check = TableCheck(label(arc), name, arc.related_pin, arc.when, 0.0, 0.0, 0.0, points[0], len(points), (),
                       tuple(slew for slew, _ in points), tuple(load for _, load in points), tuple(simulated))
    return asdict(check) | {"passed": True}


def entries(cell, simulated=None):
    """Stored values of every table of the cell, equal to the table at the centre unless given."""
    simulated = simulated or {}
    found = []
    for arc in cell.output_pins[0].arcs:
        for name, written in arc.tables().items():
            found.append(stored(arc, name, [simulated.get((label(arc), name), centre(written))]))
    return found


def build(tmp_path, cells, report_cells, left_out=(), pending=None, header=None, grid=GRID):
    header = header or read_header(kit_liberty_path())
    library = Library(f"tvfit_{CORNER}", Corner(CORNER, "tt", 25.0, 1.8), header, cells)
    write_liberty(library, liberty_path(tmp_path))
    report = {"corners": [CORNER], "left_out": list(left_out),
              "cells": {name: {"slews_s": list(grid[0]), "loads_f": list(grid[1]),
                               "corners": {CORNER: {"checks": found}}} for name, found in report_cells.items()}}
    (tmp_path / "report.json").write_text(json.dumps(report, indent=1))
    if pending is not None:
        (tmp_path / "pending").write_text(pending)
    return tmp_path / "report.json", tmp_path / "pending"


def liberty_path(tmp_path):
    return tmp_path / CORNER / f"tvfit_{CORNER}.lib"


def edit_report(report, change):
    data = json.loads(report.read_text())
    change(data)
    report.write_text(json.dumps(data))


# check_pending


@pytest.mark.parametrize("key", [
    "tvfit:arcs",
    "tvfit:arcs:sky130_fd_sc_hd__nand2_1",
    "tvfit:reference",
    "tvfit:reference:x",
    "*:arcs",
    "tvfit-ci:reference:tt_025C_1v80",
    "tvfit:liberty:sky130_fd_sc_hd__nand2_1/unseen",
    "tvfit:UNSEEN_points",
    "tvfit:timed_path",
    "tvfit:goals:kit_median_error_tt_025C_1v80_constraints_pct",
])
def test_accuracy_gate_on_pending_list_is_refused(key):
    problems = check_pending(f"{key}    tables too coarse\n")

    assert len(problems) == 1
    assert key in problems[0]


@pytest.mark.parametrize("key", [
    "tvfit:liberty:sky130_fd_sc_hd__nor3_1/*/present",
    "tvfit:liberty:sky130_fd_sc_hd__nand2_1/tt_025C_1v80",
    "tvfit:liberty:tt_120C_1v65/present",
    "tvfit:arcsine",
    "tvfit:referenced",
])
def test_ordinary_row_is_accepted(key):
    assert check_pending(f"{key}  not characterised yet\n") == []


def test_project_pending_list_is_accepted():
    text = ("tvfit:liberty:sky130_fd_sc_hd__nand2_4/*/present    not characterised yet\n"
            "tvfit:liberty:sky130_fd_sc_hd__nor3_1/*/present    not characterised yet\n")

    assert check_pending(text) == []


def test_key_without_reason_is_refused():
    problems = check_pending("tvfit:liberty:sky130_fd_sc_hd__nor3_1/*/present  not characterised yet\n"
                             "tvfit:liberty:sky130_fd_sc_hd__inv_1/*/present\n")

    assert len(problems) == 1
    assert "line 2" in problems[0]


def test_comments_and_blank_lines_are_ignored():
    text = ("# cells still to come\n"
            "\n"
            "   \n"
            "  # tvfit:arcs  indented comment\n"
            "tvfit:liberty:sky130_fd_sc_hd__nor3_1/*/present  not characterised yet\n")

    assert check_pending(text) == []


def test_gate_after_ordinary_rows_is_refused():
    text = ("tvfit:liberty:sky130_fd_sc_hd__nor3_1/*/present  not characterised yet\n"
            "tvfit:arcs  the grid is too coarse\n")

    assert check_pending(text) == ["accuracy gate on the pending list: tvfit:arcs"]


# check_unseen


def test_every_table_at_its_stored_values_passes(tmp_path):
    cell = nand_cell()
    report, pending = build(tmp_path, [cell], {NAND: entries(cell)})

    result = check_unseen(report, pending)

    assert result.problems == []
    assert len(result.tables) == 8
    assert all(check.worst_seconds < 1e-20 for _, _, check in result.tables)


def test_tenfold_cell_rise_fails(tmp_path):
    tenfold = table(100 * PS)
    report, pending = build(tmp_path, [nand_cell(tables={"A": {"cell_rise": tenfold}})], {NAND: entries(nand_cell())})

    problems = check_unseen(report, pending).problems

    # 187.5 ps written against 18.75 ps simulated at the centre
    assert len(problems) == 1
    assert f"{NAND} {CORNER} A (B) cell_rise" in problems[0]
    assert "168.75 ps" in problems[0]


@pytest.mark.parametrize("simulated, error, passed", [
    (100 * PS, 5.01 * PS, False), (100 * PS, 4.99 * PS, True),
    (100 * PS, -5.01 * PS, False), (100 * PS, -4.99 * PS, True),
    (20 * PS, 2.01 * PS, False), (20 * PS, 1.99 * PS, True),
    (20 * PS, -2.01 * PS, False), (20 * PS, -1.99 * PS, True),
])
def test_bound_is_five_percent_or_two_ps(tmp_path, simulated, error, passed):
    cell = nand_cell(tables={"B": {"fall_transition": table((simulated + error) / 1.875)}})
    report, pending = build(tmp_path, [cell], {NAND: entries(cell, {("B_A1", "fall_transition"): simulated})})

    result = check_unseen(report, pending)

    assert (result.problems == []) is passed
    found = [check for _, _, check in result.tables if (check.pin, check.table) == ("B", "fall_transition")]
    assert found[0].worst_seconds == pytest.approx(abs(error), rel=1e-6)
    if not passed:
        assert "B (A) fall_transition" in result.problems[0]


@pytest.mark.parametrize("reverse", [False, True])
@pytest.mark.parametrize("errors", [(0.02, 0.04), (0.06, 0.08)])
def test_worst_of_two_arcs_in_either_order(tmp_path, reverse, errors):
    written = table(100 * PS)
    cell = nand_cell(tables={"A": {"cell_fall": written}, "B": {"cell_fall": written}}, reverse=reverse)
    simulated = {(arc, "cell_fall"): centre(written) / (1 + error) for arc, error in zip(("A_B1", "B_A1"), errors)}
    report, pending = build(tmp_path, [cell], {NAND: entries(cell, simulated)})

    result = check_unseen(report, pending)

    cell_name, worst = result.worst(CORNER)
    assert (cell_name, worst.pin, worst.table) == (NAND, "B", "cell_fall")
    assert worst.worst_fraction == pytest.approx(errors[1], rel=1e-6)
    failing = [problem for problem in result.problems if "cell_fall" in problem]
    assert len(failing) == (2 if errors[0] > 0.05 else 0)


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_point_of_a_table_in_either_order(tmp_path, reverse):
    flat = Table([10 * PS, 500 * PS], [1 * FF, 50 * FF], [[100 * PS, 100 * PS], [100 * PS, 100 * PS]])
    cell = Cell(INV, 3.7536, "sky130_fd_sc_hd__inv", [InputPin("A", 2.3 * FF, 2.4 * FF)],
                [OutputPin("Y", "(!A)", [TimingArc("A", "negative_unate", None, None, flat, flat, flat, flat)],
                           50 * FF)])
    points = [(55 * PS, 25.5 * FF), (300 * PS, 25.5 * FF)]
    simulated = [97 * PS, 94 * PS]
    if reverse:
        points, simulated = points[::-1], simulated[::-1]
    arc = cell.output_pins[0].arcs[0]
    found = [stored(arc, name, simulated if name == "cell_rise" else [100 * PS] * 2, points) for name in TABLES]
    report, pending = build(tmp_path, [cell], {INV: found}, grid=([10 * PS, 100 * PS, 500 * PS], GRID[1]))

    result = check_unseen(report, pending)

    # 6 ps against a bound of 4.7 ps
    assert len(result.problems) == 1
    assert "A cell_rise" in result.problems[0]
    worst = [check for _, _, check in result.tables if check.table == "cell_rise"][0]
    assert worst.at == pytest.approx((300 * PS, 25.5 * FF))
    assert worst.worst_seconds == pytest.approx(6 * PS, rel=1e-6)


# written on a finer grid than the characterised 2 x 2, with every corner different
HAND = Table([10 * PS, 100 * PS, 500 * PS], [1 * FF, 10 * FF, 50 * FF],
             [[10 * PS, 20 * PS, 40 * PS], [30 * PS, 50 * PS, 90 * PS], [60 * PS, 100 * PS, 200 * PS]])


@pytest.mark.parametrize("units", [None, ("1ps", (1.0, "ff"))], ids=["kit_units", "ps_ff"])
def test_table_off_the_characterised_grid_against_hand_calculation(tmp_path, units):
    header = read_header(kit_liberty_path())
    if units:
        header = replace(header, time_unit=units[0], capacitive_load_unit=units[1])
    cell = Cell(INV, 3.7536, "sky130_fd_sc_hd__inv", [InputPin("A", 2.3 * FF, 2.4 * FF)],
                [OutputPin("Y", "(!A)", [TimingArc("A", "negative_unate", None, None, HAND, HAND, HAND, HAND)],
                           50 * FF)])
    arc = cell.output_pins[0].arcs[0]
    point = (255 * PS, 15.5 * FF)
    report, pending = build(tmp_path, [cell], {INV: [stored(arc, name, [80 * PS], [point]) for name in TABLES]},
                            header=header, grid=([10 * PS, 500 * PS], [1 * FF, 30 * FF]))

    result = check_unseen(report, pending)

    # (255 ps, 15.5 fF) lies in the last interval of both axes, x = 155 / 400 = 0.3875 and
    # y = 5.5 / 40 = 0.1375 over 50, 90, 100 and 200 ps:
    # 0.52828125 * 50 + 0.08421875 * 90 + 0.33421875 * 100 + 0.05328125 * 200 = 78.071875 ps,
    # 1.928125 ps off the simulated 80 ps against a bound of 4 ps
    assert result.problems == []
    assert len(result.tables) == 4
    for _, _, check in result.tables:
        assert check.worst_seconds == pytest.approx(1.928125 * PS, rel=1e-9)
        assert check.worst_ratio == pytest.approx(1.928125 / 4, rel=1e-9)
        assert check.at == pytest.approx(point)


def test_stored_pass_is_not_trusted(tmp_path):
    cell = nand_cell()
    found = entries(cell, {("A_B1", "rise_transition"): 10 * PS})

    report, pending = build(tmp_path, [cell], {NAND: found})

    problems = check_unseen(report, pending).problems
    assert found[2]["passed"] is True
    assert len(problems) == 1
    assert "A (B) rise_transition" in problems[0]


def _set(key, value):
    return lambda check: check.update({key: value})


@pytest.mark.parametrize("change, reason", [
    (lambda check: check.pop("simulated_s"), "simulated_s is missing"),
    (_set("simulated_s", []), "simulated_s is missing"),
    (_set("simulated_s", [90 * PS, 90 * PS]), "1 slews, 1 loads and 2 simulated values"),
    (_set("simulated_s", [math.nan]), "not a finite number"),
    (_set("simulated_s", [math.inf]), "not a finite number"),
    (_set("simulated_s", [None]), "not a finite number"),
    (_set("simulated_s", ["9e-11"]), "not a finite number"),
    (_set("simulated_s", 9e-11), "simulated_s is missing"),
    (lambda check: check.pop("unseen_slews_s"), "unseen_slews_s is missing"),
    (_set("unseen_loads_f", [25.5 * FF, 25.5 * FF]), "1 slews, 2 loads"),
    (_set("unseen_slews_s", [100 * PS]), "not the 1 cell centres"),
])
def test_unusable_stored_values_fail(tmp_path, change, reason):
    cell = nand_cell()
    found = entries(cell)
    change(found[5])
    report, pending = build(tmp_path, [cell], {NAND: found})

    problems = check_unseen(report, pending).problems

    assert len(problems) == 1
    assert "B (A) cell_fall" in problems[0]
    assert reason in problems[0]


@pytest.mark.parametrize("change", [
    lambda cell: cell.pop("slews_s"),
    lambda cell: cell.update(loads_f=[1 * FF]),
    lambda cell: cell.update(slews_s=[500 * PS, 10 * PS]),
    lambda cell: cell.update(corners=[CORNER]),
    lambda cell: cell["corners"].update({CORNER: []}),
])
def test_unusable_cell_entry_fails(tmp_path, change):
    cell = nand_cell()
    report, pending = build(tmp_path, [cell], {NAND: entries(cell)})
    edit_report(report, lambda data: change(data["cells"][NAND]))

    problems = check_unseen(report, pending).problems

    assert len(problems) == 8


def test_written_table_without_stored_values(tmp_path):
    cell = nand_cell()
    found = [entry for entry in entries(cell) if (entry["arc"], entry["table"]) != ("B_A1", "fall_transition")]
    report, pending = build(tmp_path, [cell], {NAND: found})

    problems = check_unseen(report, pending).problems

    assert len(problems) == 1
    assert f"{CORNER} B (A) fall_transition" in problems[0]
    assert "0 stored unseen-point sets" in problems[0]


def test_written_table_with_two_stored_sets(tmp_path):
    cell = nand_cell()
    found = entries(cell)
    report, pending = build(tmp_path, [cell], {NAND: found + found[:1]})

    problems = check_unseen(report, pending).problems

    assert len(problems) == 1
    assert "A (B) cell_rise" in problems[0]
    assert "2 stored unseen-point sets" in problems[0]


def test_written_cell_missing_from_report(tmp_path):
    report, pending = build(tmp_path, [nand_cell(), inv_cell()], {NAND: entries(nand_cell())})

    problems = check_unseen(report, pending).problems

    assert len(problems) == 4
    assert all(INV in problem and "holds no" in problem for problem in problems)


def test_written_arc_missing_from_report(tmp_path):
    cell = nand_cell()
    report, pending = build(tmp_path, [cell], {NAND: [entry for entry in entries(cell) if entry["pin"] == "A"]})

    problems = check_unseen(report, pending).problems

    assert len(problems) == 4
    assert all("B (A)" in problem for problem in problems)


@pytest.mark.parametrize("garble", [
    lambda text: text[: len(text) // 2],
    lambda text: "",
    lambda text: text.replace('time_unit : "1ns";', "", 1),
    lambda text: text.replace('values ("', 'values ("x, ', 1),
    lambda text: re.sub(r'values \("[^,"]+, ', 'values ("', text, count=1),
    lambda text: re.sub(r"\n\s*index_2 \([^)]*\);", "", text),
    lambda text: text.replace(f'cell ("{NAND}")', "cell ()"),
    lambda text: text.replace('pin ("Y")', "pin ()"),
], ids=["truncated", "empty", "no_time_unit", "word_in_values", "short_row", "no_index_2", "nameless_cell",
        "nameless_pin"])
def test_garbled_liberty_fails(tmp_path, garble):
    cell = nand_cell()
    report, pending = build(tmp_path, [cell], {NAND: entries(cell)})
    path = liberty_path(tmp_path)
    path.write_text(garble(path.read_text()))

    problems = check_unseen(report, pending).problems

    assert len(problems) >= 1
    assert problems[0].startswith(f"{CORNER}: ")


LEFT_OUT = {"key": f"liberty:{NAND}/{CORNER}",
            "reason": "A_B1 cell_fall: unseen-point error 6.00 ps (6.0%) at slew 5e-11 s load 5e-15 F"}


def test_left_out_table_not_pending(tmp_path):
    report, pending = build(tmp_path, [nand_cell(leave_out=("cell_fall", "fall_transition"))],
                            {NAND: entries(nand_cell())}, [LEFT_OUT])

    problems = check_unseen(report, pending).problems

    assert len(problems) == 1
    assert "not on the pending list" in problems[0]


@pytest.mark.parametrize("row", [
    f"tvfit:liberty:{NAND}/*  unseen-point error above the bound",
    f"tvfit:liberty:{NAND}/{CORNER}  unseen-point error above the bound",
    f"liberty:{NAND}/*  unseen-point error above the bound",
])
def test_left_out_table_covered_by_pending_row(tmp_path, row):
    report, pending = build(tmp_path, [nand_cell(leave_out=("cell_fall", "fall_transition"))],
                            {NAND: entries(nand_cell())}, [LEFT_OUT], row + "\n")

    assert check_unseen(report, pending).problems == []


@pytest.mark.parametrize("row", [
    "tvfit:liberty:sky130_fd_sc_hd__nor3_1/*  not characterised yet",
    f"tvfit:liberty:{NAND}/tt_120C_1v65  not characterised yet",
    f"tvfit:liberty:{NAND}  not characterised yet",
    f"other:liberty:{NAND}/*  not characterised yet",
])
def test_pending_row_for_another_item_does_not_cover(tmp_path, row):
    report, pending = build(tmp_path, [nand_cell(leave_out=("cell_fall", "fall_transition"))],
                            {NAND: entries(nand_cell())}, [LEFT_OUT], row + "\n")

    problems = check_unseen(report, pending).problems

    assert len(problems) == 1
    assert "not on the pending list" in problems[0]


def test_missing_report(tmp_path):
    problems = check_unseen(tmp_path / "report.json", tmp_path / "pending").problems

    assert len(problems) == 1
    assert "missing" in problems[0]


def test_report_without_cells(tmp_path):
    (tmp_path / "report.json").write_text(json.dumps({"corners": [CORNER], "cells": {}, "left_out": []}))

    problems = check_unseen(tmp_path / "report.json", tmp_path / "pending").problems

    assert problems == ["the report holds no characterised cell"]


def test_missing_liberty_file(tmp_path):
    cell = nand_cell()
    report, pending = build(tmp_path, [cell], {NAND: entries(cell)})
    liberty_path(tmp_path).unlink()

    problems = check_unseen(report, pending).problems

    assert len(problems) == 1
    assert "is missing" in problems[0]


@pytest.mark.parametrize("text", [
    '{"cells": {',
    "[]",
    '{"corners": "tt_025C_1v80", "cells": {}, "left_out": []}',
    '{"corners": ["tt_025C_1v80"], "cells": [], "left_out": []}',
    '{"corners": [25], "cells": {}, "left_out": []}',
    '{"cells": {}, "left_out": []}',
])
def test_garbled_report_fails(tmp_path, text):
    (tmp_path / "report.json").write_text(text)

    problems = check_unseen(tmp_path / "report.json", tmp_path / "pending").problems

    assert len(problems) == 1
    assert "report.json" in problems[0]


def test_garbled_pending_list_fails(tmp_path):
    report, pending = build(tmp_path, [nand_cell(leave_out=("cell_fall", "fall_transition"))],
                            {NAND: entries(nand_cell())}, [LEFT_OUT], f"tvfit:liberty:{NAND}/*\n")

    problems = check_unseen(report, pending).problems

    assert any("line 1" in problem for problem in problems)


MUX_FAILED = {("S_A00A11", "cell_fall"): 40 * PS}


@pytest.mark.parametrize("failed_first", [True, False])
def test_written_failed_table_of_one_side_state(tmp_path, failed_first):
    found = entries(mux_cell(), MUX_FAILED)
    if not failed_first:
        found = found[::-1]
    report, pending = build(tmp_path, [mux_cell()], {MUX: found})

    problems = check_unseen(report, pending).problems

    assert len(problems) == 1
    assert "S (!A0&A1) cell_fall" in problems[0]


@pytest.mark.parametrize("failed_first", [True, False])
def test_left_out_failed_table_of_one_side_state(tmp_path, failed_first):
    found = entries(mux_cell(), MUX_FAILED)
    if not failed_first:
        found = found[::-1]
    left_out = {"key": f"liberty:{MUX}/{CORNER}", "reason": "S_A00A11 cell_fall: unseen-point error 3.00 ps"}
    report, pending = build(tmp_path, [mux_cell(first_leave_out=("cell_fall", "fall_transition"))],
                            {MUX: found}, [left_out], f"tvfit:liberty:{MUX}/*  unseen-point error\n")

    assert check_unseen(report, pending).problems == []


def test_command_fails_on_tenfold_table(tmp_path, capsys):
    report, pending = build(tmp_path, [nand_cell(tables={"A": {"cell_rise": table(100 * PS)}})],
                            {NAND: entries(nand_cell())})

    assert main(["check-unseen", "--report", str(report), "--pending", str(pending)]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert lines[-1] == "unseen-point gate: FAIL"
    assert any(line.startswith(f"{CORNER} worst: {NAND} A_B1 cell_rise,") for line in lines)


def test_command_passes_and_prints_every_table(tmp_path, capsys):
    cell = nand_cell()
    report, pending = build(tmp_path, [cell], {NAND: entries(cell)})

    assert main(["check-unseen", "--report", str(report), "--pending", str(pending)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[-1] == "unseen-point gate: pass"
    assert sum("worst unseen error" in line for line in lines) == 8
