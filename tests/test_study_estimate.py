import csv
import itertools
import math
import re
import runpy
from pathlib import Path

import numpy as np
import pytest

from crossring_tvfit import cli
from crossring_tvfit.grids import Point, fit_grid, heldout_grid
from crossring_tvfit.study import report
from crossring_tvfit.study.coefficients import (FIELDS, READING_ERROR, CoefficientError, Coefficients, Equation,
                                                Estimate, _allowances, estimate, read_coefficients,
                                                write_coefficients)
from crossring_tvfit.study.methods import METHODS, best_triple, run_methods
from crossring_tvfit.study.records import read_table
from crossring_tvfit.study.report import analyse
from crossring_tvfit.study.tables import acceptance_rows

COMMITTED = Path(__file__).resolve().parents[1] / "results" / "frequencies.csv"
HELDOUT = heldout_grid()
FIT = fit_grid()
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


def form(row: dict, frequencies) -> float:
    if row["method"] != "differential":
        return paper_form(row, frequencies)
    shifted = [frequency - float(row[f"reference{index}_hz"]) for index, frequency in enumerate(frequencies, 1)]
    return paper_form(row, shifted) + float(row["reference_value"])


def pick(value: float, bounds: tuple[float, ...]) -> int:
    return next((index for index, upper in enumerate(bounds[1:-1]) if value <= upper), len(bounds) - 2)


def part_rows(written: Path, method: str, role: str, frequencies) -> dict[str, dict]:
    """The T and V rows that the method applies to these frequencies, picked from the file by this test's own
    lookup, not by the estimator."""
    _, rows = read_rows(written)
    mine = [row for row in rows if row["method"] == method and row["triple"] == role]
    full = {row["target"]: row for row in mine if row["part"] == "full"}
    if method != "hierarchical":
        return full
    temps, vdds = ("0", "40", "80", "120"), ("1.65", "1.75", "1.85", "1.95")
    supply = pick(form(full["V"], frequencies), tuple(map(float, vdds)))
    band = {"vdd_low_v": vdds[supply], "vdd_high_v": vdds[supply + 1]}
    temp = pick(form(mine[row_of(mine, part="supply", **band, target="T")], frequencies), tuple(map(float, temps)))
    cell = {"part": "subrange", "temp_low_c": temps[temp], "temp_high_c": temps[temp + 1], **band}
    return {target: mine[row_of(mine, **cell, target=target)] for target in ("T", "V")}


def estimate_by_hand(written: Path, method: str, role: str, frequencies) -> tuple[float, float]:
    rows = part_rows(written, method, role, frequencies)
    return form(rows["T"], frequencies), form(rows["V"], frequencies)


def fit_rows(found, role: str) -> list[tuple[float, float, float]]:
    table, methods = found
    return [tuple(table.at(name, "fit")[point] for name in methods[role].triple) for point in FIT]


def margins_by_hand(found, written: Path, method: str, role: str) -> tuple[float, float]:
    """E_T and E_V for the hierarchical method, and the largest fit-grid errors of the written equations for the
    other two."""
    if method == "hierarchical":
        model = found[1][role].hierarchical
        return model.e_t, model.e_v
    rows = part_rows(written, method, role, None)
    truth = [(point.temp, point.vdd) for point in FIT]
    return tuple(max(abs(form(rows[target], frequencies) - true[index])
                     for frequencies, true in zip(fit_rows(found, role), truth))
                 for index, target in enumerate(("T", "V")))


def allowances_by_hand(found, written: Path, method: str, role: str) -> tuple[float, float]:
    """1e-5 of the largest sum of |slope| x frequency over the fit grid and over the rows that give the final
    estimate: the full part of the single fits and the nine sub-ranges of the hierarchical method."""
    _, rows = read_rows(written)
    final = "subrange" if method == "hierarchical" else "full"
    mine = [row for row in rows if (row["method"], row["triple"], row["part"]) == (method, role, final)]
    assert len(mine) == (18 if method == "hierarchical" else 2)
    found_rows = fit_rows(found, role)
    return tuple(1e-5 * max(sum(abs(float(row[name])) * frequency
                                for name, frequency in zip(("a_per_hz", "b_per_hz", "c_per_hz"), frequencies))
                            for row in mine if row["target"] == target for frequencies in found_rows)
                 for target in ("T", "V"))


def widened(found, written: Path, method: str, role: str) -> tuple[tuple[float, float], tuple[float, float]]:
    """0 to 120 C and 1.65 to 1.95 V widened on each side by the margin and the reading allowance."""
    margins = margins_by_hand(found, written, method, role)
    allowances = allowances_by_hand(found, written, method, role)
    temp, vdd = (margin + allowance for margin, allowance in zip(margins, allowances))
    return (-temp, 120 + temp), (1.65 - vdd, 1.95 + vdd)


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

    with pytest.raises(CoefficientError, match="lies outside"):
        estimate(read_coefficients(written, method), heldout_frequencies(found, "selected", CORNER))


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


@pytest.mark.parametrize("method", METHODS)
def test_reader_refuses_a_triple_without_one_method(written, method):
    comments, rows = read_rows(written)
    write_rows(written, comments, [row for row in rows if (row["method"], row["triple"]) != (method, "best")])

    for wanted in METHODS:
        with pytest.raises(CoefficientError, match=f"the best triple has no {method} rows"):
            read_coefficients(written, wanted, "selected")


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
SIDES = {"cold": ((0, 1.8), (20, 1.8)), "hot": ((120, 1.8), (100, 1.8)), "low": ((60, 1.65), (60, 1.75)),
         "high": ((60, 1.95), (60, 1.85))}
NOTE = "note: the estimate lies outside the study range, 0 to 120 C and 1.65 to 1.95 V"


@pytest.mark.parametrize("side", list(SIDES))
@pytest.mark.parametrize("method", METHODS)
def test_command_refuses_an_estimate_one_step_past_the_grid(capsys, project, written, found, side, method):
    edge, inner = SIDES[side]
    frequencies = 2 * fit_frequencies(found, *edge) - fit_frequencies(found, *inner)

    # a step of 20 C or 0.1 V is wider than every margin and allowance of the selected triple together
    temp, vdd = estimate_by_hand(written, method, "selected", tuple(frequencies.tolist()))
    (temp_low, temp_high), (vdd_low, vdd_high) = widened(found, written, method, "selected")
    assert {"cold": temp < temp_low, "hot": temp > temp_high, "low": vdd < vdd_low, "high": vdd > vdd_high}[side]

    status, lines, error = run(capsys, project, "--method", method, *map(repr, frequencies.tolist()))
    assert (status, lines) == (2, [])
    assert "ring order of the coefficient file" in error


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


# whole-file refusals

REFERENCE_POINT = Point(60, 1.8)


def rewrite(written: Path, change) -> None:
    comments, rows = read_rows(written)
    write_rows(written, comments, change(rows))


def assert_refused_for_every_reading(written: Path, message: str) -> None:
    for method in METHODS:
        for role in TRIPLES:
            with pytest.raises(CoefficientError, match=message):
                read_coefficients(written, method, role)


def test_cell_bounds_of_the_review_refuse_the_file(capsys, project, written, found):
    def narrow(rows):
        cell = {"method": "hierarchical", "triple": "selected", "part": "subrange", "temp_low_c": "80",
                "temp_high_c": "120", "vdd_low_v": "1.85", "vdd_high_v": "1.95"}
        for target in ("T", "V"):
            rows[row_of(rows, **cell, target=target)]["temp_high_c"] = "102"
        return rows
    rewrite(written, narrow)

    message = "bounds 80 to 102 C, 1.85 to 1.95 V of a subrange part are not one of the nine sub-ranges"
    assert_refused_for_every_reading(written, message)
    frequencies = fit_frequencies(found, REFERENCE_POINT.temp, REFERENCE_POINT.vdd)
    status, lines, error = run(capsys, project, *map(repr, frequencies.tolist()))
    assert (status, lines) == (2, [])
    assert message in error


BOUNDS = {
    "full part short of 120 C": ({"method": "full", "part": "full"}, "temp_high_c", "100",
                                 "0 to 100 C, 1.65 to 1.95 V of a full part are not the study range"),
    "full part above 1.65 V": ({"method": "differential", "part": "full"}, "vdd_low_v", "1.7",
                               "0 to 120 C, 1.7 to 1.95 V of a full part are not the study range"),
    "hierarchical full part": ({"method": "hierarchical", "part": "full"}, "temp_low_c", "-10",
                               "-10 to 120 C, 1.65 to 1.95 V of a full part are not the study range"),
    "supply band over two bands": ({"method": "hierarchical", "part": "supply", "vdd_low_v": "1.65"}, "vdd_high_v",
                                   "1.85", "0 to 120 C, 1.65 to 1.85 V of a supply part are not one of the three "
                                   "supply bands"),
    "supply band short of 0 C": ({"method": "hierarchical", "part": "supply", "vdd_low_v": "1.75"}, "temp_low_c",
                                 "40", "40 to 120 C, 1.75 to 1.85 V of a supply part are not one of the three"),
    "sub-range over two cells": ({"method": "hierarchical", "part": "subrange", "temp_low_c": "0",
                                  "vdd_low_v": "1.65"}, "temp_high_c", "80",
                                 "0 to 80 C, 1.65 to 1.75 V of a subrange part are not one of the nine"),
    "sub-range off the band": ({"method": "hierarchical", "part": "subrange", "temp_low_c": "40",
                                "vdd_low_v": "1.85"}, "vdd_high_v", "1.9",
                               "40 to 80 C, 1.85 to 1.9 V of a subrange part are not one of the nine"),
    "sub-range bounds of a supply band": ({"method": "hierarchical", "part": "supply", "vdd_low_v": "1.85"},
                                          "part", "subrange",
                                          "0 to 120 C, 1.85 to 1.95 V of a subrange part are not one of the nine"),
    "supply part of the full range method": ({"method": "full", "part": "full"}, "part", "supply",
                                             "a full row has the part supply, which only hierarchical rows have"),
    "sub-range part of the differential method": ({"method": "differential", "part": "full"}, "part", "subrange",
                                                  "a differential row has the part subrange"),
}


@pytest.mark.parametrize("role", TRIPLES)
@pytest.mark.parametrize("wanted, name, value, message", list(BOUNDS.values()), ids=list(BOUNDS))
def test_bounds_that_are_not_a_part_refuse_the_file(written, role, wanted, name, value, message):
    def change(rows):
        for target in ("T", "V"):
            rows[row_of(rows, **wanted, triple=role, target=target)][name] = value
        return rows
    rewrite(written, change)

    assert_refused_for_every_reading(written, re.escape(message))


HIERARCHICAL_PARTS = [("full", "0", "120", "1.65", "1.95")] + [
    ("supply", "0", "120", low, high) for low, high in (("1.65", "1.75"), ("1.75", "1.85"), ("1.85", "1.95"))] + [
    ("subrange", temp_low, temp_high, vdd_low, vdd_high)
    for vdd_low, vdd_high in (("1.65", "1.75"), ("1.75", "1.85"), ("1.85", "1.95"))
    for temp_low, temp_high in (("0", "40"), ("40", "80"), ("80", "120"))]


@pytest.mark.parametrize("role", TRIPLES)
@pytest.mark.parametrize("part", HIERARCHICAL_PARTS, ids=["-".join(part) for part in HIERARCHICAL_PARTS])
def test_hierarchical_triple_without_one_of_its_parts_refuses_the_file(written, role, part):
    name, temp_low, temp_high, vdd_low, vdd_high = part
    bounds = {"part": name, "temp_low_c": temp_low, "temp_high_c": temp_high, "vdd_low_v": vdd_low,
              "vdd_high_v": vdd_high}

    def drop(rows):
        kept = [row for row in rows if not (row["method"] == "hierarchical" and row["triple"] == role
                                            and all(row[key] == value for key, value in bounds.items()))]
        assert len(rows) - len(kept) == 2
        return kept
    rewrite(written, drop)

    message = (f"the hierarchical coefficients of the {role} triple lack 1 of their 13 parts ({name} {temp_low} to "
               f"{temp_high} C, {vdd_low} to {vdd_high} V)")
    assert_refused_for_every_reading(written, re.escape(message))


def test_hierarchical_file_of_the_report_has_13_parts_per_triple(written):
    _, rows = read_rows(written)
    for role in TRIPLES:
        parts = {tuple(row[name] for name in ("part", "temp_low_c", "temp_high_c", "vdd_low_v", "vdd_high_v"))
                 for row in rows if row["method"] == "hierarchical" and row["triple"] == role}
        assert parts == set(HIERARCHICAL_PARTS)


@pytest.mark.parametrize("role", TRIPLES)
@pytest.mark.parametrize("method", METHODS)
def test_rings_of_one_triple_that_differ_between_methods_refuse_the_file(written, found, method, role):
    rings = found[1][role].triple
    other = next(name for name in ("mux2i_1_n11_f1", "a21oi_1_n11_f1") if name not in rings)

    # every row of the one method is changed alike, so each method on its own is consistent
    def change(rows):
        for row in rows:
            if (row["method"], row["triple"]) == (method, role):
                row["ring3"] = other
        return rows
    rewrite(written, change)

    assert_refused_for_every_reading(written, f"differ from .* of the {role} triple above")


MARGINS = {
    "garbled": ("8.9x", r"{} '8\.9x' is not a number"),
    "blank": ("", "{} '' is not a number"),
    "infinite": ("inf", "{} 'inf' is not finite"),
    "zero": ("0", "{} 0.0 is not positive"),
    "negative": ("-8.9", r"{} -8\.9 is not positive"),
}


def refused_for_a_bad_value(written: Path, column: str, method: str, value: str, message: str) -> None:
    rewrite(written, set_field(method, column, value))

    assert_refused_for_every_reading(written, message.format(column))


@pytest.mark.parametrize("method", METHODS)
@pytest.mark.parametrize("value, message", list(MARGINS.values()), ids=list(MARGINS))
def test_bad_margin_refuses_the_file(written, method, value, message):
    refused_for_a_bad_value(written, "margin", method, value, message)


@pytest.mark.parametrize("method", METHODS)
@pytest.mark.parametrize("value, message", list(MARGINS.values()), ids=list(MARGINS))
def test_bad_allowance_refuses_the_file(written, method, value, message):
    refused_for_a_bad_value(written, "allowance", method, value, message)


def refused_when_a_part_differs(written: Path, column: str, role: str, target: str) -> None:
    def change(rows):
        last = [index for index, row in enumerate(rows)
                if (row["method"], row["triple"], row["target"]) == ("hierarchical", role, target)][-1]
        rows[last][column] = repr(float(rows[last][column]) * (1 + 1e-12))
        return rows
    rewrite(written, change)

    assert_refused_for_every_reading(written, f"{column} .* of {target} differs from .* in the rows above")


@pytest.mark.parametrize("target", ["T", "V"])
@pytest.mark.parametrize("role", TRIPLES)
def test_margins_that_differ_between_parts_refuse_the_file(written, role, target):
    refused_when_a_part_differs(written, "margin", role, target)


@pytest.mark.parametrize("target", ["T", "V"])
@pytest.mark.parametrize("role", TRIPLES)
def test_allowances_that_differ_between_parts_refuse_the_file(written, role, target):
    refused_when_a_part_differs(written, "allowance", role, target)


def without_column(written: Path, column: str) -> None:
    comments, rows = read_rows(written)
    with open(written, "w", newline="") as handle:
        handle.writelines(comments)
        writer = csv.DictWriter(handle, fieldnames=[name for name in FIELDS if name != column],
                                lineterminator="\n", extrasaction="ignore")
        writer.writeheader()
        writer.writerows(rows)

    with pytest.raises(CoefficientError, match="the header is not"):
        read_coefficients(written, "hierarchical")


def test_file_without_the_margin_column_is_refused(written):
    without_column(written, "margin")


def test_file_without_the_allowance_column_is_refused(written):
    without_column(written, "allowance")


@pytest.mark.parametrize("role", TRIPLES)
@pytest.mark.parametrize("method", METHODS)
def test_margins_are_the_largest_fit_grid_errors(written, found, method, role):
    coefficients = read_coefficients(written, method, role)
    temp, vdd = margins_by_hand(found, written, method, role)

    if method == "hierarchical":
        model = found[1][role].hierarchical
        assert coefficients.margins == {"T": model.e_t, "V": model.e_v}
    assert coefficients.margins["T"] == pytest.approx(temp, abs=1e-9)
    assert coefficients.margins["V"] == pytest.approx(vdd, abs=1e-12)


@pytest.mark.parametrize("role", TRIPLES)
@pytest.mark.parametrize("method", METHODS)
def test_allowances_are_the_largest_change_of_a_reading_error_of_every_ring(written, found, method, role):
    coefficients = read_coefficients(written, method, role)
    temp, vdd = allowances_by_hand(found, written, method, role)

    assert coefficients.allowances["T"] == pytest.approx(temp, rel=1e-12)
    assert coefficients.allowances["V"] == pytest.approx(vdd, rel=1e-12)
    limits = [value for pair in coefficients.limits() for value in pair]
    assert limits == pytest.approx([value for pair in widened(found, written, method, role) for value in pair],
                                   rel=1e-12)


# estimates past the widened range

@pytest.mark.parametrize("role", TRIPLES)
@pytest.mark.parametrize("method", METHODS)
def test_every_fit_grid_point_is_answered(written, found, method, role):
    # the full-range V of the selected triple at 0 C and 1.65 V lies its reading allowance inside its limit
    table, methods = found
    coefficients = read_coefficients(written, method, role)
    for point in FIT:
        estimate(coefficients, tuple(table.at(name, "fit")[point] for name in methods[role].triple))


# a reading that departs from the records by the sweep's own agreement of 1e-5
READING = 1e-5


def worst_fit_points(written: Path, found, role: str) -> list[Point]:
    """The fit-grid points of the largest T and V errors of each method, by this test's own arithmetic."""
    worst = set()
    rows = fit_rows(found, role)
    for method in METHODS:
        errors = [estimate_by_hand(written, method, role, row) for row in rows]
        for axis, truth in ((0, [point.temp for point in FIT]), (1, [point.vdd for point in FIT])):
            worst.add(FIT[max(range(len(FIT)), key=lambda index: abs(errors[index][axis] - truth[index]))])
    return sorted(worst, key=lambda point: (point.temp, point.vdd))


@pytest.mark.parametrize("role", TRIPLES)
@pytest.mark.parametrize("method", METHODS)
def test_a_reading_error_of_one_ring_at_the_worst_fit_grid_point_is_answered(written, found, method, role):
    coefficients = read_coefficients(written, method, role)
    points = worst_fit_points(written, found, role)
    assert points, "no worst fit-grid point found"
    rows = fit_rows(found, role)
    refused = []
    for point in points:
        recorded = rows[FIT.index(point)]
        for ring in range(3):
            for sign in (1, -1):
                reading = list(recorded)
                reading[ring] *= 1 + sign * READING
                try:
                    estimate(coefficients, tuple(reading))
                except CoefficientError as error:
                    refused.append(f"{point.label()} F{ring + 1} {sign * READING:+g}: {error}")
    assert not refused, "\n".join(refused)


@pytest.mark.parametrize("role", TRIPLES)
@pytest.mark.parametrize("method", METHODS)
def test_a_reading_error_of_every_ring_at_once_at_the_worst_fit_grid_point_is_answered(written, found, method,
                                                                                       role):
    # the allowance is taken for every ring at once, so every one of the eight sets of signs is answered
    coefficients = read_coefficients(written, method, role)
    rows = fit_rows(found, role)
    for point in worst_fit_points(written, found, role):
        recorded = rows[FIT.index(point)]
        for signs in itertools.product((1, -1), repeat=3):
            estimate(coefficients, tuple(frequency * (1 + sign * READING) for frequency, sign in zip(recorded, signs)))


def frequencies_for(written: Path, found, method: str, role: str, temp: float, vdd: float, start: Point):
    """Frequencies near those of a fit-grid point whose estimate is the given T and V, solved from the rows that
    the method picks and solved again until the pick holds."""
    frequencies = np.array([found[0].at(name, "fit")[start] for name in found[1][role].triple])
    picked = None
    for _ in range(5):
        rows = part_rows(written, method, role, frequencies)
        if picked is not None and rows == picked:
            return tuple(frequencies.tolist())
        picked = rows
        slopes = np.array([[float(rows[target][name]) for name in ("a_per_hz", "b_per_hz", "c_per_hz")]
                           for target in ("T", "V")])
        wanted = np.array([temp, vdd]) - np.array([form(rows[target], frequencies) for target in ("T", "V")])
        frequencies = frequencies + np.linalg.lstsq(slopes, wanted, rcond=None)[0]
    raise AssertionError(f"no stable pick for {temp} C, {vdd} V")


# each limit from both sides, 1e-6 C or 1e-9 V away
STEP = {"T": 1e-6, "V": 1e-9}
LIMITS = {"cold": ("T", 0, -1, Point(0, 1.8)), "hot": ("T", 0, 1, Point(120, 1.8)),
          "low": ("V", 1, -1, Point(60, 1.65)), "high": ("V", 1, 1, Point(60, 1.95))}


@pytest.mark.parametrize("inside", [True, False], ids=["inside", "outside"])
@pytest.mark.parametrize("side", list(LIMITS))
@pytest.mark.parametrize("method", METHODS)
def test_command_at_the_widened_limit(capsys, project, written, found, method, side, inside):
    target, axis, sign, start = LIMITS[side]
    limits = widened(found, written, method, "selected")
    limit = limits[axis][0 if sign < 0 else 1]
    value = limit + (-sign if inside else sign) * STEP[target]
    temp, vdd = (value, 1.8) if target == "T" else (60.0, value)
    frequencies = frequencies_for(written, found, method, "selected", temp, vdd, start)

    by_hand = estimate_by_hand(written, method, "selected", frequencies)
    assert by_hand[axis] == pytest.approx(value, abs=STEP[target] / 100)
    status, lines, error = run(capsys, project, "--method", method, *map(repr, frequencies))
    if inside:
        assert (status, error) == (0, "")
        assert lines[-1] == NOTE
        assert float(lines[axis].split()[1]) == pytest.approx(value, abs={"T": 1e-4, "V": 1e-5}[target])
    else:
        assert (status, lines) == (2, [])
        (temp_low, temp_high), (vdd_low, vdd_high) = limits
        assert (f"lies outside {temp_low:.4f} to {temp_high:.4f} C and {vdd_low:.5f} to {vdd_high:.5f} V, the study "
                f"range widened by the {method} margins and reading allowances of the selected triple") in error
        assert "are the frequencies in the ring order of the coefficient file, F1 " in error


def test_swapped_rings_of_the_review_are_refused(capsys, project, written, found):
    rings = found[1]["selected"].triple
    assert rings == ("nor3_1_n11_f4", "nand2_4_n31_f1", "o21ai_2_n11_f4")
    assert fit_frequencies(found, 60, 1.8).tolist() == [171148219.76, 346546245.07, 212454881.41]

    status, lines, error = run(capsys, project, "346546245.07", "171148219.76", "212454881.41")
    assert (status, lines) == (2, [])
    assert "estimate T 6263.9" in error and "lies outside -9.2241 to 129.2241 C and 1.62733 to 1.97267 V" in error
    assert (f"are the frequencies in the ring order of the coefficient file, F1 {rings[0]}, F2 {rings[1]}, "
            f"F3 {rings[2]}?") in error


def hand_coefficients() -> Coefficients:
    # T = F1 - 1000 and V = F2, with margins of 2 C and 0.25 V and allowances of 0.5 C and 0.125 V, so that each
    # sum is exact
    whole = ((0.0, 120.0), (1.65, 1.95))
    equations = {("full", *whole): {"T": Equation((1.0, 0.0, 0.0), -1000.0), "V": Equation((0.0, 1.0, 0.0), 0.0)}}
    return Coefficients("full", "selected", ("ring_a", "ring_b", "ring_c"), equations, {"T": 2.0, "V": 0.25},
                        {"T": 0.5, "V": 0.125})


@pytest.mark.parametrize("side", ["cold", "hot", "low", "high"])
def test_estimate_exactly_on_the_widened_limit_and_one_step_past(side):
    coefficients = hand_coefficients()
    (temp_low, temp_high), (vdd_low, vdd_high) = coefficients.limits()
    assert (temp_low, temp_high, vdd_low, vdd_high) == (-2.5, 122.5, 1.65 - 0.375, 1.95 + 0.375)
    temp, vdd = {"cold": (temp_low, 1.8), "hot": (temp_high, 1.8), "low": (60.0, vdd_low),
                 "high": (60.0, vdd_high)}[side]
    frequencies = (temp + 1000, vdd, 1.0)

    result = estimate(coefficients, frequencies)
    assert result.outside and (result.temp, result.vdd) == (temp, vdd)
    axis, away = {"cold": (0, 0.0), "hot": (0, 2000.0), "low": (1, 0.0), "high": (1, 10.0)}[side]
    past = list(frequencies)
    past[axis] = math.nextafter(past[axis], away)
    with pytest.raises(CoefficientError, match=r"lies outside -2\.5000 to 122\.5000 C and 1\.27500 to 2\.32500 V"):
        estimate(coefficients, tuple(past))


# report --coefficients

def committed_copy(project: Path) -> Path:
    path = project / "results" / "coefficients.csv"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(COMMITTED.with_name("coefficients.csv").read_text())
    return path


def report_with(project: Path, names, capsys) -> tuple[int, str]:
    synthetic = runpy.run_path(str(Path(__file__).parent / "cases" / "synthetic_menu.py"))
    records = synthetic["write"](project / "frequencies.csv", synthetic["rows"](names))
    (project / "pending").write_text("" if names is None else "study:candidates  not swept yet\n")
    path = project / "results" / "coefficients.csv"
    status = report.run(records, project / "report", project / "pending", command="report",
                        coefficients=path)
    return status, capsys.readouterr().out


def test_report_with_one_triple_leaves_the_coefficient_file_alone(capsys, project):
    path = committed_copy(project)
    before = path.read_bytes()

    status, out = report_with(project, ("nand2_1_n11_f1", "nand2_1_n21_f1", "nor3_1_n21_f1"), capsys)
    assert status == 1
    assert f"note: the selected triple was not fitted, so {path} is left as it was" in out
    assert path.read_bytes() == before
    assert read_coefficients(project / "report" / "coefficients.csv", "hierarchical", "best")


def test_report_without_a_triple_leaves_the_coefficient_file_alone(capsys, project):
    path = committed_copy(project)
    before = path.read_bytes()

    status, out = report_with(project, ("nand2_1_n11_f1", "nand2_1_n21_f1"), capsys)
    assert status == 1
    assert f"note: the selected and best triples were not fitted, so {path} is left as it was" in out
    assert path.read_bytes() == before


def test_report_with_both_triples_writes_the_coefficient_file(capsys, project):
    path = committed_copy(project)
    before = path.read_text()

    status, out = report_with(project, None, capsys)
    assert f"coefficients of the selected and best triples written to {path}" in out
    assert path.read_text() == (project / "report" / "coefficients.csv").read_text() != before
    for role in TRIPLES:
        assert read_coefficients(path, "hierarchical", role).triple == role


# reading allowance

def test_allowance_is_the_largest_over_equations_and_rows_in_either_order():
    small = np.array([[1.0, 0.5], [0.0, 0.0], [-1.0, 0.0]])
    large = np.array([[0.0, 0.0], [3.0, -2.0], [0.0, 0.0]])
    rows = np.array([[10.0, 100.0, 1.0], [20.0, 50.0, 30.0]])
    # T: small gives 10 + 1 = 11 and 20 + 30 = 50, large 300 and 150; V: small 5 and 10, large 200 and 100
    for slopes in ([small, large], [large, small]):
        for order in (rows, rows[::-1]):
            assert _allowances(slopes, order) == pytest.approx((300 * READING_ERROR, 200 * READING_ERROR), rel=1e-15)


@pytest.mark.parametrize("frequencies", [None, np.empty((0, 3)), np.ones((4, 2))], ids=["none", "empty", "garbled"])
def test_allowance_without_fit_frequencies_fails(frequencies):
    with pytest.raises(ValueError, match="allowances cannot be taken"):
        _allowances([np.ones((3, 2))], frequencies)


def test_allowance_without_equations_fails():
    with pytest.raises(ValueError, match="allowances cannot be taken"):
        _allowances([], np.ones((4, 3)))


def test_reading_error_of_the_limits_is_that_of_the_readings_above():
    assert READING_ERROR == READING == 1e-5


@pytest.mark.parametrize("role", TRIPLES)
def test_limits_table_gives_the_margins_allowances_and_ranges_of_the_file(written, found, role):
    rows = acceptance_rows(found[1][role], 4)
    assert [row[0] for row in rows] == ["full range", "differential", "hierarchical"]
    for method, row in zip(METHODS, rows):
        coefficients = read_coefficients(written, method, role)
        (temp_low, temp_high), (vdd_low, vdd_high) = coefficients.limits()
        assert row[1:] == [f"{coefficients.margins['T']:.4f}", f"{coefficients.allowances['T']:.4f}",
                           f"{temp_low:.4f} to {temp_high:.4f}", f"{coefficients.margins['V'] * 1e3:.4f}",
                           f"{coefficients.allowances['V'] * 1e3:.4f}", f"{vdd_low:.6f} to {vdd_high:.6f}"]


def test_widened_ranges_of_the_selected_triple_in_the_manual(written):
    # the manual gives them to 0.01 C and 0.1 mV
    ranges = {method: read_coefficients(written, method).limits() for method in METHODS}
    for method in ("full", "differential"):
        assert [f"{value:.2f}" for value in ranges[method][0]] == ["-9.11", "129.11"]
        assert [f"{value:.4f}" for value in ranges[method][1]] == ["1.6275", "1.9725"]
    assert [f"{value:.2f}" for value in ranges["hierarchical"][0]] == ["-9.22", "129.22"]
    assert [f"{value:.4f}" for value in ranges["hierarchical"][1]] == ["1.6273", "1.9727"]
