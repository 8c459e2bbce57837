import csv
import runpy
from pathlib import Path

import pytest

from crossring_tvfit.grids import Point
from crossring_tvfit.study.records import POINT_TOLERANCE, TableError, read_table

CASES = Path(__file__).parent / "cases"
SYNTHETIC = runpy.run_path(str(CASES / "synthetic_menu.py"))
NAMES = ("nor3_1_n11_f1", "nand2_1_n11_f1", "mux2i_1_n11_f4")


def table_rows():
    return SYNTHETIC["rows"](NAMES)


def write(tmp_path, rows, fields=None) -> Path:
    path = tmp_path / "frequencies.csv"
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=fields or SYNTHETIC["FIELDS"], lineterminator="\n",
                                extrasaction="ignore")
        writer.writeheader()
        writer.writerows(rows)
    return path


def find(rows, name, grid, temp, vdd):
    return next(row for row in rows if row["candidate"] == name and row["grid"] == grid
                and float(row["temp_c"]) == temp and float(row["vdd_v"]) == vdd)


def test_reads_every_point_in_menu_order(tmp_path):
    table = read_table(write(tmp_path, table_rows()))

    assert table.candidates == ["nand2_1_n11_f1", "nor3_1_n11_f1", "mux2i_1_n11_f4"]
    assert table.available == table.candidates and table.left_out == []
    assert len(table.absent) == 27
    assert table.frequencies["nor3_1_n11_f1"]["fit"].shape == (91,)
    assert table.frequencies["nor3_1_n11_f1"]["heldout"].shape == (72,)
    assert table.at("nor3_1_n11_f1")[Point(60.0, 1.8)] == pytest.approx(
        SYNTHETIC["frequency"]("nor3_1_n11_f1", 60.0, 1.8), rel=1e-9)


def test_committed_records_read():
    table = read_table(Path(__file__).parent.parent / "results" / "frequencies.csv")

    assert "nand2_1_n11_f1" in table.candidates


def test_missing_table_fails(tmp_path):
    with pytest.raises(TableError, match="is missing"):
        read_table(tmp_path / "frequencies.csv")


def test_missing_column_fails(tmp_path):
    fields = [name for name in SYNTHETIC["FIELDS"] if name != "reason"]

    with pytest.raises(TableError, match="columns reason are missing"):
        read_table(write(tmp_path, table_rows(), fields))


def test_header_only_fails(tmp_path):
    with pytest.raises(TableError, match="holds no candidate"):
        read_table(write(tmp_path, []))


@pytest.mark.parametrize("text, message", [("1.2e9x", "is not a number"), ("inf", "is not finite"),
                                           ("0", "is not positive"), ("-7e8", "is not positive")])
def test_bad_frequency_fails_naming_the_candidate(tmp_path, text, message):
    rows = table_rows()
    find(rows, "nor3_1_n11_f1", "fit", 60.0, 1.8)["frequency_hz"] = text

    with pytest.raises(TableError, match=f"nor3_1_n11_f1.*{message}"):
        read_table(write(tmp_path, rows))


def test_unparsable_temperature_fails(tmp_path):
    rows = table_rows()
    find(rows, "nor3_1_n11_f1", "fit", 60.0, 1.8)["temp_c"] = "sixty"

    with pytest.raises(TableError, match="temperature 'sixty' is not a number"):
        read_table(write(tmp_path, rows))


def test_duplicate_row_fails(tmp_path):
    rows = table_rows()
    rows.append(dict(find(rows, "nand2_1_n11_f1", "heldout", 55.0, 1.775)))

    with pytest.raises(TableError, match="nand2_1_n11_f1 heldout 55C_1.775V appears twice"):
        read_table(write(tmp_path, rows))


def test_point_outside_the_grid_fails(tmp_path):
    rows = table_rows()
    find(rows, "nor3_1_n11_f1", "fit", 60.0, 1.8)["temp_c"] = "65"

    with pytest.raises(TableError, match="65 C, 1.8 V is not a point of the fit grid"):
        read_table(write(tmp_path, rows))


def test_point_within_the_tolerance_is_read(tmp_path):
    rows = table_rows()
    find(rows, "nor3_1_n11_f1", "fit", 60.0, 1.8)["temp_c"] = repr(60.0 + 0.9 * POINT_TOLERANCE)

    assert "nor3_1_n11_f1" in read_table(write(tmp_path, rows)).available


def test_point_just_past_the_tolerance_fails(tmp_path):
    rows = table_rows()
    find(rows, "nor3_1_n11_f1", "fit", 60.0, 1.8)["vdd_v"] = repr(1.8 + 1.1 * POINT_TOLERANCE)

    with pytest.raises(TableError, match="not a point of the fit grid"):
        read_table(write(tmp_path, rows))


def test_missing_point_fails_naming_candidate_and_point(tmp_path):
    rows = table_rows()
    rows.remove(find(rows, "mux2i_1_n11_f4", "fit", 120.0, 1.65))

    with pytest.raises(TableError, match="mux2i_1_n11_f4 has no row for fit point 120C_1.650V"):
        read_table(write(tmp_path, rows))


def test_short_row_fails(tmp_path):
    path = write(tmp_path, table_rows())
    with open(path, "a") as handle:
        handle.write("nor3_1_n21_f1,fit,60\n")

    with pytest.raises(TableError, match="one field for each column"):
        read_table(path)


def test_frequency_with_a_failure_reason_fails(tmp_path):
    rows = table_rows()
    find(rows, "nor3_1_n11_f1", "fit", 60.0, 1.8)["reason"] = "no oscillation"

    with pytest.raises(TableError, match="both a frequency and the failure"):
        read_table(write(tmp_path, rows))


def test_empty_frequency_without_reason_fails(tmp_path):
    rows = table_rows()
    find(rows, "nor3_1_n11_f1", "fit", 60.0, 1.8)["frequency_hz"] = ""

    with pytest.raises(TableError, match="neither a frequency nor a failure reason"):
        read_table(write(tmp_path, rows))


@pytest.mark.parametrize("name, message", [("nand2_1_n13_f1", "not a candidate of the menu"),
                                           ("nand2_1", "is not CELL_nN_fF"), ("inv_1_n11_f1", "not a ring cell")])
def test_unknown_candidate_fails(tmp_path, name, message):
    rows = table_rows()
    find(rows, "nor3_1_n11_f1", "fit", 60.0, 1.8)["candidate"] = name

    with pytest.raises(TableError, match=message):
        read_table(write(tmp_path, rows))


def test_unknown_grid_fails(tmp_path):
    rows = table_rows()
    find(rows, "nor3_1_n11_f1", "fit", 60.0, 1.8)["grid"] = "reference"

    with pytest.raises(TableError, match="grid 'reference' is neither fit nor heldout"):
        read_table(write(tmp_path, rows))


@pytest.mark.parametrize("grid, temp, vdd", [("fit", 0.0, 1.95), ("heldout", 115.0, 1.675)])
def test_failed_point_leaves_the_candidate_out(tmp_path, grid, temp, vdd):
    rows = table_rows()
    row = find(rows, "nor3_1_n11_f1", grid, temp, vdd)
    row["frequency_hz"], row["period_s"], row["reason"] = "", "", "no oscillation"
    table = read_table(write(tmp_path, rows))

    assert table.available == ["nand2_1_n11_f1", "mux2i_1_n11_f4"]
    assert table.left_out == ["nor3_1_n11_f1"]
    assert [failed.label() for failed in table.failed["nor3_1_n11_f1"]] == [
        f"{grid} {Point(temp, vdd).label()}: no oscillation"]
