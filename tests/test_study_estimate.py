import csv
import math
import re
from pathlib import Path

import numpy as np
import pytest

from crossring_tvfit import cli
from crossring_tvfit.grids import Point, heldout_grid
from crossring_tvfit.study.coefficients import (FIELDS, CoefficientError, Estimate, estimate, read_coefficients,
                                                write_coefficients)
from crossring_tvfit.study.methods import METHODS, best_triple, run_methods
from crossring_tvfit.study.records import read_table
from crossring_tvfit.study.report import analyse

COMMITTED = Path(__file__).resolve().parents[1] / "results" / "frequencies.csv"
HELDOUT = heldout_grid()
TRIPLES = ("selected", "best")

# held-out point in the corner sub-range of 80 to 120 C and 1.65 to 1.75 V, well inside it
CORNER = HELDOUT.index(Point(105, 1.675))


@pytest.fixture(scope="module")
def found():
    table = read_table(COMMITTED)
    study = analyse(table)
    assert study.selection is not None and study.selection.complete
    best = study.search.label(best_triple(study.search))
    return table, {"selected": run_methods(table, study.selection.triple, "selected"),
                   "best": run_methods(table, best, "best")}


@pytest.fixture
def written(project, found):
    path = project / "results" / "coefficients.csv"
    write_coefficients(path, found[1], "python3 -m crossring_tvfit report")
    return path


def heldout_frequencies(found, role: str, index: int) -> tuple[float, float, float]:
    table, methods = found
    return tuple(float(table.frequencies[name]["heldout"][index]) for name in methods[role].triple)


def fit_frequencies(found, temp: float, vdd: float) -> np.ndarray:
    table, methods = found
    return np.array([table.at(name, "fit")[Point(temp, vdd)] for name in methods["selected"].triple])


def read_rows(path: Path) -> tuple[list[str], list[dict]]:
    lines = path.read_text().splitlines(keepends=True)
    comments = [line for line in lines if line.startswith("#")]
    return comments, list(csv.DictReader(line for line in lines if not line.startswith("#")))


def write_rows(path: Path, comments: list[str], rows: list[dict]) -> None:
    with open(path, "w", newline="") as handle:
        handle.writelines(comments)
        writer = csv.DictWriter(handle, fieldnames=FIELDS, lineterminator="\n")
        writer.writeheader()
        writer.writerows(rows)


def row_of(rows: list[dict], **wanted) -> int:
    matches = [index for index, row in enumerate(rows) if all(row[key] == value for key, value in wanted.items())]
    assert len(matches) == 1, wanted
    return matches[0]


def paper_form(row: dict, frequencies) -> float:
    a, b, c, d = (float(row[name]) for name in ("a_per_hz", "b_per_hz", "c_per_hz", "d"))
    return a * frequencies[0] + b * frequencies[1] + c * frequencies[2] + d


# written and read back

@pytest.mark.parametrize("role", TRIPLES)
@pytest.mark.parametrize("method", METHODS)
def test_file_reproduces_the_models_at_every_heldout_point(written, found, method, role):
    methods = found[1][role]
    coefficients = read_coefficients(written, method, role)
    model = methods.results[method]

    assert coefficients.rings == methods.triple
    for index, point in enumerate(HELDOUT):
        result = estimate(coefficients, heldout_frequencies(found, role, index))
        assert abs(result.temp - model.estimates[index, 0]) < 1e-9, point.label()
        assert abs(result.vdd - model.estimates[index, 1]) < 1e-12, point.label()
        if method == "hierarchical":
            supply, temp = methods.hierarchical.pick(np.array(heldout_frequencies(found, role, index)))
            cell = methods.hierarchical.cells[supply][temp]
            assert result.subrange == (cell.temp, cell.vdd), point.label()
        else:
            assert result.subrange is None


def test_hierarchical_estimate_by_hand(written, found):
    frequencies = heldout_frequencies(found, "selected", CORNER)
    _, rows = read_rows(written)
    mine = [row for row in rows if row["method"] == "hierarchical" and row["triple"] == "selected"]

    # full-range V picks the lowest supply sub-range, whose T picks the hottest temperature sub-range
    full_vdd = paper_form(mine[row_of(mine, part="full", target="V")], frequencies)
    assert 1.65 < full_vdd <= 1.75
    supply_temp = paper_form(mine[row_of(mine, part="supply", vdd_low_v="1.65", vdd_high_v="1.75", target="T")],
                             frequencies)
    assert 80 < supply_temp <= 120
    cell = {"part": "subrange", "temp_low_c": "80", "temp_high_c": "120", "vdd_low_v": "1.65", "vdd_high_v": "1.75"}
    temp = paper_form(mine[row_of(mine, **cell, target="T")], frequencies)
    vdd = paper_form(mine[row_of(mine, **cell, target="V")], frequencies)

    result = estimate(read_coefficients(written, "hierarchical"), frequencies)
    assert result.temp == pytest.approx(temp, abs=1e-9)
    assert result.vdd == pytest.approx(vdd, abs=1e-12)
    assert result.subrange == ((80.0, 120.0), (1.65, 1.75))
    assert abs(result.temp - 105) < 1 and abs(result.vdd - 1.675) < 0.002


def test_hierarchical_estimate_takes_the_temperature_of_the_supply_subrange(written, found):
    _, rows = read_rows(written)
    mine = [row for row in rows if row["method"] == "hierarchical" and row["triple"] == "selected"]
    full_temp = mine[row_of(mine, part="full", target="T")]
    full_vdd = mine[row_of(mine, part="full", target="V")]
    supply = mine[row_of(mine, part="supply", vdd_low_v="1.85", vdd_high_v="1.95", target="T")]

    # frequencies beside those of 80 C and 1.90 V at which the full-range T lies 1 C above the 80 C boundary and
    # the supply sub-range T 1 C below it, solved from the three linear forms, so that the case does not hang on
    # where the records put the two estimates
    forms = [full_temp, supply, full_vdd]
    matrix = np.array([[float(row[name]) for name in ("a_per_hz", "b_per_hz", "c_per_hz")] for row in forms])
    wanted = np.array([81.0, 79.0, 1.90]) - np.array([float(row["d"]) for row in forms])
    frequencies = tuple(np.linalg.solve(matrix, wanted).tolist())
    nearby = fit_frequencies(found, 80, 1.9)
    assert np.all(np.abs(np.array(frequencies) / nearby - 1) < 0.05), (frequencies, nearby)

    assert paper_form(full_vdd, frequencies) == pytest.approx(1.90, abs=1e-9)
    assert paper_form(full_temp, frequencies) == pytest.approx(81, abs=1e-6)
    assert paper_form(supply, frequencies) == pytest.approx(79, abs=1e-6)
    cell = {"part": "subrange", "temp_low_c": "40", "temp_high_c": "80", "vdd_low_v": "1.85", "vdd_high_v": "1.95"}

    result = estimate(read_coefficients(written, "hierarchical"), frequencies)
    assert result.subrange == ((40.0, 80.0), (1.85, 1.95))
    assert result.temp == pytest.approx(paper_form(mine[row_of(mine, **cell, target="T")], frequencies), abs=1e-9)
    assert result.vdd == pytest.approx(paper_form(mine[row_of(mine, **cell, target="V")], frequencies), abs=1e-12)


def test_differential_estimate_by_hand(written, found):
    frequencies = heldout_frequencies(found, "selected", CORNER)
    _, rows = read_rows(written)
    mine = [row for row in rows if row["method"] == "differential" and row["triple"] == "selected"]

    values = []
    for target in ("T", "V"):
        row = mine[row_of(mine, target=target)]
        shifted = [frequency - float(row[f"reference{index}_hz"]) for index, frequency in enumerate(frequencies, 1)]
        values.append(paper_form(row, shifted) + float(row["reference_value"]))

    assert [float(mine[row_of(mine, target=target)]["reference_value"]) for target in ("T", "V")] == [60.0, 1.8]
    result = estimate(read_coefficients(written, "differential"), frequencies)
    assert result.temp == pytest.approx(values[0], abs=1e-9)
    assert result.vdd == pytest.approx(values[1], abs=1e-12)


@pytest.mark.parametrize("method", METHODS)
def test_swapped_targets_in_the_file_are_caught(written, found, method):
    comments, rows = read_rows(written)
    for row in rows:
        row["target"] = {"T": "V", "V": "T"}[row["target"]]
    write_rows(written, comments, rows)

    result = estimate(read_coefficients(written, method), heldout_frequencies(found, "selected", CORNER))
    model = found[1]["selected"].results[method].estimates[CORNER]
    assert abs(result.temp - model[0]) > 10 and abs(result.vdd - model[1]) > 10


# refusals of the reader

def first_of(method: str):
    return lambda rows: next(index for index, row in enumerate(rows) if row["method"] == method)


def set_field(method: str, name: str, value: str):
    def change(rows):
        rows[first_of(method)(rows)][name] = value
        return rows
    return change


def drop_row(**wanted):
    def change(rows):
        del rows[row_of(rows, **wanted)]
        return rows
    return change


def double_row(**wanted):
    def change(rows):
        index = row_of(rows, **wanted)
        return rows[:index + 1] + [dict(rows[index])] + rows[index + 1:]
    return change


def other_rings(rows):
    index = [number for number, row in enumerate(rows) if row["method"] == "hierarchical"][5]
    rows[index]["ring2"] = "mux2i_1_n11_f1" if rows[index]["ring2"] != "mux2i_1_n11_f1" else "a21oi_1_n11_f1"
    return rows


def differ_reference(rows):
    second = [index for index, row in enumerate(rows) if row["method"] == "differential"][1]
    rows[second]["reference1_hz"] = repr(float(rows[second]["reference1_hz"]) * (1 + 1e-9))
    return rows


HIERARCHICAL_CELL = {"method": "hierarchical", "triple": "selected", "part": "subrange", "temp_low_c": "40",
                     "temp_high_c": "80", "vdd_low_v": "1.75", "vdd_high_v": "1.85"}

REFUSED = {
    "garbled slope": (set_field("full", "a_per_hz", "3.1e-05x"), "full", r"a_per_hz '3\.1e-05x' is not a number"),
    "non-finite intercept": (set_field("full", "d", "nan"), "full", r"d 'nan' is not finite"),
    "blank reference": (set_field("differential", "reference2_hz", ""), "differential",
                        r"reference2_hz '' is not a number"),
    "zero reference": (set_field("differential", "reference1_hz", "0"), "differential",
                       "a reference frequency is not positive"),
    "negative reference": (set_field("differential", "reference3_hz", "-212447410.15"), "differential",
                           "a reference frequency is not positive"),
    "unknown method": (set_field("hierarchical", "method", "calibrated"), "full",
                       "method, triple, part or target is not known"),
    "unknown triple": (set_field("hierarchical", "triple", "third"), "full",
                       "method, triple, part or target is not known"),
    "unknown part": (set_field("hierarchical", "part", "corner"), "hierarchical",
                     "method, triple, part or target is not known"),
    "unknown target": (set_field("full", "target", "P"), "full", "method, triple, part or target is not known"),
    "missing V": (drop_row(**HIERARCHICAL_CELL, target="V"), "hierarchical",
                  "hierarchical subrange part lacks the equation of T or of V"),
    "duplicate T": (double_row(**HIERARCHICAL_CELL, target="T"), "hierarchical", "T of this part appears twice"),
    "two ring lists": (other_rings, "hierarchical", "differ from"),
    "garbled row of another method": (set_field("hierarchical", "c_per_hz", "x"), "full",
                                      r"c_per_hz 'x' is not a number"),
    "reference on a full-range row": (set_field("full", "reference1_hz", "171146169.92"), "full",
                                      "only differential rows carry"),
    "T and V references differ": (differ_reference, "differential",
                                  "reference frequencies differ from those of the rows above"),
}


@pytest.mark.parametrize("change, method, message", list(REFUSED.values()), ids=list(REFUSED))
def test_reader_refuses_a_bad_row(written, change, method, message):
    comments, rows = read_rows(written)
    write_rows(written, comments, change(rows))

    with pytest.raises(CoefficientError, match=message):
        read_coefficients(written, method)


def test_reader_names_the_file_line_of_a_bad_row(written):
    comments, rows = read_rows(written)
    index = first_of("differential")(rows)
    rows[index]["b_per_hz"] = "five"
    write_rows(written, comments, rows)

    # comment lines, the header and the rows above come first in the file
    line = len(comments) + 1 + index + 1
    assert written.read_text().splitlines()[line - 1].split(",")[12] == "five"
    with pytest.raises(CoefficientError, match=re.escape(f"{written}:{line}: b_per_hz")):
        read_coefficients(written, "differential")


@pytest.mark.parametrize("edit", ["missing", "extra"])
def test_reader_refuses_a_row_without_one_field_per_column(written, edit):
    lines = written.read_text().splitlines(keepends=True)
    lines[4] = lines[4].rstrip("\n").rsplit(",", 1)[0] + "\n" if edit == "missing" else lines[4].rstrip("\n") + ",1\n"
    written.write_text("".join(lines))

    with pytest.raises(CoefficientError, match="does not have one field for each column"):
        read_coefficients(written, "hierarchical")


def test_reader_refuses_a_wrong_header(written):
    written.write_text(written.read_text().replace(",a_per_hz,", ",a_hz,", 1))

    with pytest.raises(CoefficientError, match="the header is not method,triple"):
        read_coefficients(written, "full")


def test_reader_refuses_a_missing_file(project):
    with pytest.raises(CoefficientError, match="is missing"):
        read_coefficients(project / "results" / "coefficients.csv", "full")


def test_reader_refuses_an_unknown_method(written):
    with pytest.raises(CoefficientError, match="'calibrated' is not one of full, differential, hierarchical"):
        read_coefficients(written, "calibrated")


def test_reader_refuses_a_triple_without_rows(project, found):
    path = project / "coefficients.csv"
    write_coefficients(path, {"selected": found[1]["selected"]}, "python3 -m crossring_tvfit report")

    assert read_coefficients(path, "full", "selected").rings == found[1]["selected"].triple
    with pytest.raises(CoefficientError, match="holds no full coefficients for the best triple"):
        read_coefficients(path, "full", "best")


def test_reader_refuses_a_method_without_rows(written):
    comments, rows = read_rows(written)
    write_rows(written, comments, [row for row in rows if row["method"] != "differential"])

    assert read_coefficients(written, "full").method == "full"
    with pytest.raises(CoefficientError, match="holds no differential coefficients for the selected triple"):
        read_coefficients(written, "differential")


@pytest.mark.parametrize("part", ["full", "supply", "subrange"])
def test_estimate_refuses_a_hierarchical_part_without_rows(written, found, part):
    comments, rows = read_rows(written)
    bounds = {"full": {}, "supply": {"vdd_low_v": "1.65", "vdd_high_v": "1.75"},
              "subrange": {"temp_low_c": "80", "vdd_low_v": "1.65"}}[part]
    kept = [row for row in rows if not (row["method"] == "hierarchical" and row["part"] == part
                                        and all(row[key] == value for key, value in bounds.items()))]
    assert len(rows) - len(kept) == 4
    write_rows(written, comments, kept)

    coefficients = read_coefficients(written, "hierarchical")
    with pytest.raises(CoefficientError, match=f"have no {part} rows"):
        estimate(coefficients, heldout_frequencies(found, "selected", CORNER))


# refusals of the estimate

@pytest.mark.parametrize("count", [2, 4])
def test_estimate_refuses_other_than_three_frequencies(written, count):
    coefficients = read_coefficients(written, "full")

    with pytest.raises(CoefficientError, match=f"{count} frequencies given for the three rings"):
        estimate(coefficients, (2.0e8,) * count)


@pytest.mark.parametrize("value", [0.0, -1.5e8, math.nan, math.inf, -math.inf])
@pytest.mark.parametrize("position", [0, 2])
def test_estimate_refuses_a_bad_frequency(written, found, value, position):
    coefficients = read_coefficients(written, "hierarchical")
    frequencies = list(heldout_frequencies(found, "selected", CORNER))
    frequencies[position] = value

    with pytest.raises(CoefficientError, match=f"of {coefficients.rings[position]} is not a positive number"):
        estimate(coefficients, tuple(frequencies))


@pytest.mark.parametrize("temp, vdd, outside", [
    (0.0, 1.65, False), (120.0, 1.95, False), (60.0, 1.8, False),
    (-1e-9, 1.8, True), (120 + 1e-9, 1.8, True), (60.0, 1.65 - 1e-12, True), (60.0, 1.95 + 1e-12, True),
])
def test_outside_at_each_limit(temp, vdd, outside):
    assert Estimate(temp, vdd).outside is outside


# tvfit estimate

def run(capsys, project, *arguments):
    status = cli.main(["--root", str(project), "estimate", *arguments])
    captured = capsys.readouterr()
    return status, captured.out.splitlines(), captured.err


def test_command_prints_t_v_and_subrange(capsys, project, written, found):
    frequencies = heldout_frequencies(found, "selected", CORNER)
    model = found[1]["selected"].results["hierarchical"].estimates[CORNER]

    status, lines, error = run(capsys, project, *map(repr, frequencies))
    assert (status, error) == (0, "")
    assert lines == [f"T {model[0]:.4f} C", f"V {model[1]:.5f} V", "sub-range 80 to 120 C, 1.65 to 1.75 V"]


@pytest.mark.parametrize("method", ["full", "differential"])
def test_command_prints_t_and_v_of_a_single_fit(capsys, project, written, found, method):
    frequencies = heldout_frequencies(found, "best", CORNER)
    model = found[1]["best"].results[method].estimates[CORNER]

    status, lines, error = run(capsys, project, "--method", method, "--triple", "best", *map(repr, frequencies))
    assert (status, error) == (0, "")
    assert lines == [f"T {model[0]:.4f} C", f"V {model[1]:.5f} V"]


# each side extrapolated one step of 20 C or 0.1 V past the fit grid
SIDES = {
    "cold": ((0, 1.8), (20, 1.8), "sub-range 0 to 40 C, 1.75 to 1.85 V"),
    "hot": ((120, 1.8), (100, 1.8), "sub-range 80 to 120 C, 1.75 to 1.85 V"),
    "low": ((60, 1.65), (60, 1.75), "sub-range 40 to 80 C, 1.65 to 1.75 V"),
    "high": ((60, 1.95), (60, 1.85), "sub-range 40 to 80 C, 1.85 to 1.95 V"),
}
NOTE = "note: the estimate lies outside the study range, 0 to 120 C and 1.65 to 1.95 V"


@pytest.mark.parametrize("side", list(SIDES))
@pytest.mark.parametrize("method", METHODS)
def test_command_notes_an_estimate_outside_the_study_range(capsys, project, written, found, side, method):
    edge, inner, subrange = SIDES[side]
    frequencies = 2 * fit_frequencies(found, *edge) - fit_frequencies(found, *inner)

    status, lines, error = run(capsys, project, "--method", method, *map(repr, frequencies.tolist()))
    assert (status, error) == (0, "")
    temp, vdd = float(lines[0].split()[1]), float(lines[1].split()[1])
    assert {"cold": temp < 0, "hot": temp > 120, "low": vdd < 1.65, "high": vdd > 1.95}[side]
    assert lines[2:] == ([subrange, NOTE] if method == "hierarchical" else [NOTE])


@pytest.mark.parametrize("count", [0, 2])
def test_command_names_the_missing_rings(capsys, project, written, found, count):
    rings = found[1]["selected"].triple
    frequencies = heldout_frequencies(found, "selected", CORNER)[:count]

    status, lines, error = run(capsys, project, *map(repr, frequencies))
    assert (status, lines) == (2, [])
    missing = ", ".join(f"F{index + 1} ({rings[index]})" for index in range(count, 3))
    assert f"no frequency for {missing};" in error
    assert f"F1 {rings[0]}, F2 {rings[1]}, F3 {rings[2]}" in error


def test_command_refuses_a_fourth_frequency(capsys, project, written, found):
    frequencies = heldout_frequencies(found, "selected", CORNER) + (2.0e8,)

    status, lines, error = run(capsys, project, *map(repr, frequencies))
    assert (status, lines) == (2, [])
    assert "4 frequencies given; the selected triple needs three" in error


@pytest.mark.parametrize("value", ["0", "-150000000.0", "nan", "inf"])
def test_command_refuses_a_bad_frequency(capsys, project, written, found, value):
    rings = found[1]["selected"].triple
    frequencies = list(map(repr, heldout_frequencies(found, "selected", CORNER)))
    frequencies[1] = value

    status, lines, error = run(capsys, project, *frequencies)
    assert (status, lines) == (2, [])
    assert f"of {rings[1]} is not a positive number" in error


def test_command_refuses_a_garbled_frequency(capsys, project, written):
    with pytest.raises(SystemExit) as stop:
        cli.main(["--root", str(project), "estimate", "1.5e8", "3.0e8Hz", "1.9e8"])
    assert stop.value.code == 2
    assert "frequency '3.0e8Hz' is not a number in hertz" in capsys.readouterr().err


def test_command_refuses_an_unknown_method(capsys, project, written):
    with pytest.raises(SystemExit) as stop:
        cli.main(["--root", str(project), "estimate", "--method", "calibrated", "1.5e8", "3.0e8", "1.9e8"])
    assert stop.value.code == 2
    assert "invalid choice: 'calibrated'" in capsys.readouterr().err


def test_command_refuses_a_garbled_coefficient_file(capsys, project, written, found):
    written.write_text(written.read_text().replace(",T,", ",P,", 1))

    status, lines, error = run(capsys, project, *map(repr, heldout_frequencies(found, "selected", CORNER)))
    assert (status, lines) == (2, [])
    assert "method, triple, part or target is not known" in error


def test_command_refuses_a_missing_coefficient_file(capsys, project):
    status, lines, error = run(capsys, project, "1.5e8", "3.0e8", "1.9e8")

    assert (status, lines) == (2, [])
    assert f"coefficient file {project / 'results' / 'coefficients.csv'} is missing" in error
