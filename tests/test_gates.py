import json
import re
from dataclasses import asdict

import pytest

from crossring_tvfit.charlib import TableCheck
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


def table(value):
    return Table([10 * PS, 500 * PS], [1 * FF, 50 * FF], [[value, value * 2], [value * 1.5, value * 3]])


def timing(pin, when, sense="negative_unate", leave_out=()):
    tables = {name: None if name in leave_out else table((index + 1) * 10 * PS) for index, name in enumerate(TABLES)}
    return TimingArc(pin, sense, when, when, **tables)


def nand_cell(leave_out=()):
    arcs = [timing("A", "B", leave_out=leave_out), timing("B", "A")]
    return Cell(NAND, 3.7536, "sky130_fd_sc_hd__nand2", [InputPin("A", 2.3 * FF, 2.4 * FF),
                                                         InputPin("B", 2.2 * FF, 2.5 * FF)],
                [OutputPin("Y", "(!A) | (!B)", arcs, 50 * FF)])


def inv_cell():
    return Cell(INV, 3.7536, "sky130_fd_sc_hd__inv", [InputPin("A", 2.3 * FF, 2.4 * FF)],
                [OutputPin("Y", "(!A)", [timing("A", None)], 50 * FF)])


def mux_cell(first_leave_out=()):
    arcs = [timing("A0", "!A1&!S"), timing("A1", "!A0&S"),
            timing("S", "!A0&A1", leave_out=first_leave_out), timing("S", "A0&!A1", sense="positive_unate")]
    pins = [InputPin(name, 2.0 * FF, 2.1 * FF) for name in ("A0", "A1", "S")]
    return Cell(MUX, 8.75, "sky130_fd_sc_hd__mux2i", pins, [OutputPin("Y", "(!A0&!S) | (!A1&S)", arcs, 50 * FF)])


def pin_and_when(arc):
    pin, _, state = arc.partition("_")
    terms = [name if value == "1" else f"!{name}" for name, value in re.findall(r"([A-Z]+\d?)([01])", state)]
    return pin, "&".join(terms) or None


def check(arc, name, ratio=0.25):
    worst = ratio * 2 * PS
    table_check = TableCheck(arc, name, *pin_and_when(arc), worst, worst / (40 * PS), ratio, (50 * PS, 5 * FF), 49)
    return asdict(table_check) | {"passed": table_check.passed}


def checks(arcs, failed=()):
    return [check(arc, name, 1.5 if (arc, name) in failed else 0.25) for arc in arcs for name in TABLES]


def build(tmp_path, cells, report_cells, left_out=(), pending=None):
    library = Library(f"tvfit_{CORNER}", Corner(CORNER, "tt", 25.0, 1.8), read_header(kit_liberty_path()), cells)
    write_liberty(library, tmp_path / CORNER / f"tvfit_{CORNER}.lib")
    report = {"corners": [CORNER], "left_out": list(left_out),
              "cells": {name: {"corners": {CORNER: {"checks": entries}}} for name, entries in report_cells.items()}}
    (tmp_path / "report.json").write_text(json.dumps(report, indent=1))
    if pending is not None:
        (tmp_path / "pending").write_text(pending)
    return tmp_path / "report.json", tmp_path / "pending"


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


def test_all_checks_passed(tmp_path):
    report, pending = build(tmp_path, [nand_cell()], {NAND: checks(["A_B1", "B_A1"])})

    assert check_unseen(report, pending) == []


@pytest.mark.parametrize("arc, name", [("A_B1", "cell_fall"), ("B_A1", "rise_transition")])
def test_written_table_with_failed_check(tmp_path, arc, name):
    report, pending = build(tmp_path, [nand_cell()], {NAND: checks(["A_B1", "B_A1"], failed=[(arc, name)])})

    problems = check_unseen(report, pending)

    assert len(problems) == 1
    assert f"{arc} {name}" in problems[0]
    assert "3.00 ps" in problems[0]


def test_written_table_without_check(tmp_path):
    entries = [entry for entry in checks(["A_B1", "B_A1"]) if entry["table"] != "fall_transition"
               or entry["arc"] != "B_A1"]
    report, pending = build(tmp_path, [nand_cell()], {NAND: entries})

    problems = check_unseen(report, pending)

    assert len(problems) == 1
    assert f"{CORNER} B (A) fall_transition" in problems[0]
    assert "without an unseen-point check" in problems[0]


def test_written_cell_missing_from_report(tmp_path):
    report, pending = build(tmp_path, [nand_cell(), inv_cell()], {NAND: checks(["A_B1", "B_A1"])})

    problems = check_unseen(report, pending)

    assert any(INV in problem for problem in problems)


LEFT_OUT = {"key": f"liberty:{NAND}/{CORNER}",
            "reason": "A_B1 cell_fall: unseen-point error 6.00 ps (6.0%) at slew 5e-11 s load 5e-15 F"}


def test_left_out_table_not_pending(tmp_path):
    report, pending = build(tmp_path, [nand_cell(leave_out=("cell_fall", "fall_transition"))],
                            {NAND: checks(["A_B1", "B_A1"], failed=[("A_B1", "cell_fall")])}, [LEFT_OUT])

    problems = check_unseen(report, pending)

    assert len(problems) == 1
    assert "not on the pending list" in problems[0]


@pytest.mark.parametrize("row", [
    f"tvfit:liberty:{NAND}/*  unseen-point error above the bound",
    f"tvfit:liberty:{NAND}/{CORNER}  unseen-point error above the bound",
    f"liberty:{NAND}/*  unseen-point error above the bound",
])
def test_left_out_table_covered_by_pending_row(tmp_path, row):
    report, pending = build(tmp_path, [nand_cell(leave_out=("cell_fall", "fall_transition"))],
                            {NAND: checks(["A_B1", "B_A1"], failed=[("A_B1", "cell_fall")])}, [LEFT_OUT], row + "\n")

    assert check_unseen(report, pending) == []


@pytest.mark.parametrize("row", [
    "tvfit:liberty:sky130_fd_sc_hd__nor3_1/*  not characterised yet",
    f"tvfit:liberty:{NAND}/tt_120C_1v65  not characterised yet",
    f"tvfit:liberty:{NAND}  not characterised yet",
    f"other:liberty:{NAND}/*  not characterised yet",
])
def test_pending_row_for_another_item_does_not_cover(tmp_path, row):
    report, pending = build(tmp_path, [nand_cell(leave_out=("cell_fall", "fall_transition"))],
                            {NAND: checks(["A_B1", "B_A1"], failed=[("A_B1", "cell_fall")])}, [LEFT_OUT], row + "\n")

    problems = check_unseen(report, pending)

    assert len(problems) == 1
    assert "not on the pending list" in problems[0]


def test_missing_report(tmp_path):
    problems = check_unseen(tmp_path / "report.json", tmp_path / "pending")

    assert len(problems) == 1
    assert "missing" in problems[0]


def test_report_without_cells(tmp_path):
    (tmp_path / "report.json").write_text(json.dumps({"corners": [CORNER], "cells": {}, "left_out": []}))

    problems = check_unseen(tmp_path / "report.json", tmp_path / "pending")

    assert problems == ["the report holds no characterised cell"]


def test_missing_liberty_file(tmp_path):
    report, pending = build(tmp_path, [nand_cell()], {NAND: checks(["A_B1", "B_A1"])})
    (tmp_path / CORNER / f"tvfit_{CORNER}.lib").unlink()

    problems = check_unseen(report, pending)

    assert len(problems) == 1
    assert "is missing" in problems[0]


def test_garbled_report_raises(tmp_path):
    (tmp_path / "report.json").write_text('{"cells": {')

    with pytest.raises(ValueError):
        check_unseen(tmp_path / "report.json", tmp_path / "pending")


MUX_ARCS = ["A0_A10S0", "A1_A00S1", "S_A00A11", "S_A01A10"]


@pytest.mark.parametrize("failed_first", [True, False])
def test_written_failed_table_of_one_side_state(tmp_path, failed_first):
    entries = checks(MUX_ARCS, failed=[("S_A00A11", "cell_fall")])
    if not failed_first:
        entries = entries[::-1]
    report, pending = build(tmp_path, [mux_cell()], {MUX: entries})

    problems = check_unseen(report, pending)

    assert len(problems) == 1
    assert "S_A00A11 cell_fall" in problems[0]


@pytest.mark.parametrize("failed_first", [True, False])
def test_left_out_failed_table_of_one_side_state(tmp_path, failed_first):
    entries = checks(MUX_ARCS, failed=[("S_A00A11", "cell_fall")])
    if not failed_first:
        entries = entries[::-1]
    left_out = {"key": f"liberty:{MUX}/{CORNER}", "reason": "S_A00A11 cell_fall: unseen-point error 3.00 ps"}
    report, pending = build(tmp_path, [mux_cell(first_leave_out=("cell_fall", "fall_transition"))],
                            {MUX: entries}, [left_out], f"tvfit:liberty:{MUX}/*  unseen-point error\n")

    assert check_unseen(report, pending) == []
