import csv
import math
import os
import runpy
import shutil
from pathlib import Path

import numpy as np
import pytest

from crossring_tvfit import cli
from crossring_tvfit.study.records import read_table
from crossring_tvfit.study.report import analyse

CASES = Path(__file__).parent / "cases"
SYNTHETIC = runpy.run_path(str(CASES / "synthetic_menu.py"))
PNG = b"\x89PNG\r\n\x1a\n"


def write(path: Path, rows) -> Path:
    return SYNTHETIC["write"](path, rows)


def pending(folder: Path, text: str = "study:candidates  not swept yet\n") -> list[str]:
    (folder / "pending").write_text(text)
    return ["--pending", str(folder / "pending")]


@pytest.fixture(scope="module")
def full_menu(tmp_path_factory):
    folder = tmp_path_factory.mktemp("menu")
    records = write(folder / "frequencies.csv", SYNTHETIC["rows"]())
    status = cli.main(["report", "--records", str(records), "--output", str(folder / "report")]
                      + pending(folder, ""))
    return records, folder / "report", status


def test_full_menu_report(full_menu, capsys):
    records, output, status = full_menu

    assert status == 0
    for name in ("summary.txt", "scores.txt", "selection.txt", "left_out.txt", "ranking.csv"):
        assert (output / name).read_text().strip()
    for name in ("voltage_score.png", "temperature_score.png", "normalised_sum.png"):
        assert (output / name).read_bytes().startswith(PNG)
    summary = (output / "summary.txt").read_text()
    assert "menu: 30 of 30 candidates available" in summary
    assert "exhaustive search: 4060 triples" in summary
    assert (output / "left_out.txt").read_text() == "none\n"


def test_report_figures_match_the_study(full_menu):
    records, output, _ = full_menu
    study = analyse(read_table(records))
    search = study.search
    index = search.index(study.selection.triple)
    summary = (output / "summary.txt").read_text()

    assert f"{search.std[index, 0]:.3f} (rank {search.rank(index, 0)})" in summary
    assert f"{search.std[index, 1] * 1e3:.3f} (rank {search.rank(index, 1)})" in summary
    assert f"{search.menu_mean[0]:.3f}" in summary
    for role, pick in study.selection.picks.items():
        assert f"{role}: {pick.candidate}," in summary

    with open(output / "ranking.csv", newline="") as handle:
        rows = list(csv.DictReader(handle))
    assert len(rows) == 4060
    selected = next(row for row in rows if set(row[name] for name in ("ring1", "ring2", "ring3"))
                    == set(study.selection.triple))
    assert int(selected["rank_temperature"]) == search.rank(index, 0)
    assert float(selected["std_voltage_mv"]) == pytest.approx(search.std[index, 1] * 1e3, rel=1e-5)
    assert [int(row["rank_temperature"]) for row in rows] == sorted(int(row["rank_temperature"]) for row in rows)


def test_scores_file_against_the_score_functions(full_menu):
    records, output, _ = full_menu
    lines = (output / "scores.txt").read_text().splitlines()
    row = next(line.split() for line in lines if line.startswith("nor3_1_n21_f1 "))
    study = analyse(read_table(records))

    assert float(row[-3]) == pytest.approx(study.scores["nor3_1_n21_f1"].voltage, rel=1e-6)
    assert float(row[-2]) == pytest.approx(study.scores["nor3_1_n21_f1"].temperature, rel=1e-6)


def test_two_candidates_of_one_type_cannot_select(tmp_path):
    records = write(tmp_path / "frequencies.csv", SYNTHETIC["rows"](("nand2_1_n11_f1", "nand2_1_n21_f1")))
    status = cli.main(["report", "--records", str(records), "--output", str(tmp_path / "report")] + pending(tmp_path))
    summary = (tmp_path / "report" / "summary.txt").read_text()

    assert status == 1
    assert "menu: 2 of 30 candidates available" in summary
    assert "no triple to fit or rank" in summary
    assert "RO2: none" in summary and "RO3: none" in summary
    assert not (tmp_path / "report" / "ranking.csv").exists()


def test_failed_candidate_is_left_out_and_the_rest_searched(tmp_path):
    rows = SYNTHETIC["rows"](("nand2_1_n11_f1", "nor3_1_n21_f1", "o21ai_2_n11_f2", "a21oi_1_n11_f4",
                              "mux2i_1_n11_f4", "mux2i_1_n31_f1"))
    for row in rows:
        if row["candidate"] == "a21oi_1_n11_f4" and row["grid"] == "fit" and row["temp_c"] == "120":
            row["frequency_hz"], row["period_s"], row["reason"] = "", "", "no oscillation"
    records = write(tmp_path / "frequencies.csv", rows)
    pending(tmp_path, "study:candidates  not swept yet\nstudy:candidate:a21oi_1_n11_f4  no oscillation at 120 C\n")
    status = cli.main(["report", "--records", str(records), "--output", str(tmp_path / "report"),
                       "--pending", str(tmp_path / "pending")])
    output = tmp_path / "report"

    assert status == 0
    left_out = (output / "left_out.txt").read_text()
    assert left_out.startswith("a21oi_1_n11_f4: left out, 7 failed point(s)\n")
    assert "  fit 120C_1.650V: no oscillation" in left_out
    assert "exhaustive search: 10 triples" in (output / "summary.txt").read_text()
    assert "a21oi_1_n11_f4" not in (output / "scores.txt").read_text()
    assert "a21oi_1_n11_f4" not in (output / "ranking.csv").read_text()


@pytest.mark.parametrize("damage", ["missing", "garbled"])
def test_bad_table_fails_the_command(tmp_path, capsys, damage):
    records = tmp_path / "frequencies.csv"
    if damage == "garbled":
        rows = SYNTHETIC["rows"](("nor3_1_n11_f1",))
        rows[10]["frequency_hz"] = "7.1e8.2"
        write(records, rows)
    status = cli.main(["report", "--records", str(records), "--output", str(tmp_path / "report")] + pending(tmp_path))

    assert status == 2
    assert ("is missing" if damage == "missing" else "nor3_1_n11_f1") in capsys.readouterr().err
    assert not (tmp_path / "report" / "summary.txt").exists()


def test_stale_report_files_are_removed(tmp_path):
    output = tmp_path / "report"
    output.mkdir()
    (output / "ranking.csv").write_text("old\n")
    records = write(tmp_path / "frequencies.csv", SYNTHETIC["rows"](("nand2_1_n11_f1",)))

    assert cli.main(["report", "--records", str(records), "--output", str(output)] + pending(tmp_path)) == 1
    assert not (output / "ranking.csv").exists()


def test_search_time_is_reported(full_menu):
    summary = (full_menu[1] / "summary.txt").read_text()

    assert any(line.startswith("search time: ") and line.endswith(" s wall") for line in summary.splitlines())
    assert np.isfinite(float(summary.split("search time: ")[1].split()[0]))


def test_bad_table_removes_an_earlier_report(tmp_path):
    output = tmp_path / "report"
    records = write(tmp_path / "frequencies.csv", SYNTHETIC["rows"](("nand2_1_n11_f1",)))
    cli.main(["report", "--records", str(records), "--output", str(output)] + pending(tmp_path))
    assert (output / "summary.txt").exists()
    records.write_text("candidate,grid\n")

    assert cli.main(["report", "--records", str(records), "--output", str(output)] + pending(tmp_path)) == 2
    assert not (output / "summary.txt").exists()


def test_every_candidate_failed(tmp_path):
    rows = SYNTHETIC["rows"](("nor3_1_n11_f1",))
    rows[0]["frequency_hz"], rows[0]["period_s"], rows[0]["reason"] = "", "", "no qualified step: no oscillation"
    records = write(tmp_path / "frequencies.csv", rows)
    output = tmp_path / "report"
    pending(tmp_path, "study:candidates  not swept yet\nstudy:candidate:nor3_1_n11_f1  no qualified step\n")

    assert cli.main(["report", "--records", str(records), "--output", str(output),
                     "--pending", str(tmp_path / "pending")]) == 1
    assert "menu: 0 of 30 candidates available" in (output / "summary.txt").read_text()
    assert (output / "left_out.txt").read_text().startswith("nor3_1_n11_f1: left out, 1 failed point(s)\n")
    assert not (output / "scores.txt").exists()


def test_candidates_row_is_stale_once_the_menu_is_in_the_records(full_menu, tmp_path, capsys):
    records = full_menu[0]
    status = cli.main(["report", "--records", str(records), "--output", str(tmp_path / "report")] + pending(tmp_path))

    assert status == 2
    assert "row study:candidates is stale: every menu candidate is in the records" in capsys.readouterr().err


def test_qualification_in_progress_beside_the_records(tmp_path):
    """The study reads frequencies.csv alone, so that a candidate whose qualification is in progress is not swept."""
    names = ("nand2_1_n11_f1", "nor3_1_n21_f1", "o21ai_2_n11_f2", "a21oi_1_n11_f4", "mux2i_1_n11_f4")
    unfinished = "".join(f"nand2_4_n21_f1,{step},60,1.8,1.3e-09,{key * 64},rule,,\n"
                         for step, key in (("2e-12", "e"), ("4e-12", "f")))
    reports = []
    for folder in (tmp_path / "alone", tmp_path / "beside"):
        folder.mkdir()
        records = write(folder / "frequencies.csv", SYNTHETIC["rows"](names))
        if folder.name == "beside":
            (folder / "qualification.csv").write_text(
                "candidate,step_s,temp_c,vdd_v,period_s,key,acceptance,reason,qualified_step_s\n" + unfinished)
        assert cli.main(["report", "--records", str(records), "--output", str(folder / "report")]
                        + pending(folder)) == 0
        reports.append({name: (folder / "report" / name).read_text()
                        for name in ("scores.txt", "selection.txt", "left_out.txt", "ranking.csv")})

    assert reports[0] == reports[1]
    assert "menu: 5 of 30 candidates available" in (tmp_path / "beside" / "report" / "summary.txt").read_text()
    assert "nand2_4_n21_f1: not in the table\n" in reports[1]["left_out.txt"]
    assert "nand2_4_n21_f1" not in reports[1]["scores.txt"] + reports[1]["ranking.csv"]


# report of a triple with a known bias

BIASED = runpy.run_path(str(CASES / "biased_triple.py"))


def whole_range(figures) -> list[float]:
    mean = sum(bias for bias, _, _ in figures) / 3
    rms = math.sqrt(sum(value ** 2 for _, _, value in figures) / 3)
    return [mean, math.sqrt(rms ** 2 - mean ** 2), rms]


def cells(figures, scale: float) -> list[str]:
    mean, deviation, rms = figures
    return [f"{mean * scale:+.4f}", f"{deviation * scale:.4f}", f"{rms * scale:.4f}"]


@pytest.fixture(scope="module")
def biased_report(tmp_path_factory):
    folder = tmp_path_factory.mktemp("biased")
    root = folder / "project"

    # the DC deck of the baseline writes its models, runs and cache under the project root, so the root is a copy
    extracted = Path(os.environ["TVFIT_ROOT"]) / "build" / "extracted"
    shutil.copytree(extracted, root / "build" / "extracted")
    records = BIASED["write"](folder / "frequencies.csv")
    with pytest.MonkeyPatch.context() as patch:
        patch.setenv("TVFIT_ROOT", str(root))
        status = cli.main(["report", "--records", str(records), "--output", str(folder / "report")]
                          + pending(folder))
    return folder / "report", status


def test_known_bias_in_the_method_lines(biased_report):
    output, status = biased_report
    temp, vdd = whole_range(BIASED["TEMP_FIGURES"]), whole_range(BIASED["VDD_FIGURES"])
    summary = (output / "summary.txt").read_text().splitlines()
    methods = (output / "methods.txt").read_text().splitlines()

    assert status == 0
    for lines in (summary, methods):
        # the method lines of each triple, not the table of estimator limits that also opens with "method"
        starts = [index for index, line in enumerate(lines) if line.split()[:3] == ["method", "T", "mean"]]
        headers = [lines[index].split() for index in starts]
        assert headers == [["method", "T", "mean", "(C)", "T", "std", "(C)", "T", "RMS", "(C)", "T", "largest", "(C)",
                            "at", "V", "mean", "(mV)", "V", "std", "(mV)", "V", "RMS", "(mV)", "V", "largest",
                            "(mV)", "at"]] * 2
        rows = [line.split() for index in starts for line in lines[index + 1:index + 4]]
        assert [row[0] for row in rows] == ["full", "differential", "hierarchical"] * 2
        for row in rows:
            figures = row[2:] if row[0] == "full" else row[1:]
            assert figures[0:3] == cells(temp, 1.0), row
            assert figures[5:8] == cells(vdd, 1e3), row


def test_methods_file_says_the_deviation_is_taken_about_the_mean(biased_report):
    lines = (biased_report[0] / "methods.txt").read_text().splitlines()

    assert lines[0] == ("error is the estimate minus the true value on the 72 held-out points; std is the population "
                        "standard deviation about the mean error, and RMS squared is mean squared plus std squared")


def test_known_bias_in_the_summary_table_of_the_search(biased_report):
    lines = (biased_report[0] / "summary.txt").read_text().splitlines()
    temp, vdd = whole_range(BIASED["TEMP_FIGURES"]), whole_range(BIASED["VDD_FIGURES"])
    start = next(index for index, line in enumerate(lines) if line.startswith("exhaustive search: "))

    assert lines[start].endswith("error mean, standard deviation about the mean and RMS on the 72 held-out points")
    rows = [line.split() for line in lines[start + 2:start + 5]]
    assert rows[0][:2] == ["sky130", "tt"]
    rows[0] = rows[0][2:]
    for index, row in enumerate(rows):
        temp_cell, vdd_cell = f"{temp[index]:{'+' if index == 0 else ''}.3f}", \
            f"{vdd[index] * 1e3:{'+' if index == 0 else ''}.3f}"
        rank = ["(rank", "1)"] if index == 1 else []
        assert row == [("mean", "deviation", "RMS")[index], temp_cell, *rank, temp_cell, temp_cell, vdd_cell, *rank,
                       vdd_cell, vdd_cell]


def test_known_bias_by_sub_range_in_the_methods_file(biased_report):
    lines = (biased_report[0] / "methods.txt").read_text().splitlines()
    starts = [index for index, line in enumerate(lines) if line.startswith("held-out error mean, deviation and RMS")]
    temp, vdd = whole_range(BIASED["TEMP_FIGURES"]), whole_range(BIASED["VDD_FIGURES"])

    assert len(starts) == 2
    for start in starts:
        rows = [line.split() for line in lines[start + 2:start + 14]]
        assert rows[0][:7] == ["sky130", "full", "range", "mean", "1.65", "to", "1.95"]
        assert rows[0][7:] == ["V", cells(temp, 1.0)[0], cells(vdd, 1e3)[0]]
        assert rows[1] == ["deviation", cells(temp, 1.0)[1], cells(vdd, 1e3)[1]]
        assert rows[2] == ["RMS", cells(temp, 1.0)[2], cells(vdd, 1e3)[2]]

        # supply sub-ranges from the highest, temperature sub-ranges from the lowest
        for position, supply in enumerate((2, 1, 0)):
            block = rows[3 + 3 * position:6 + 3 * position]
            label = ("1.65 to 1.75 V", "1.75 to 1.85 V", "1.85 to 1.95 V")[supply]
            assert block[0][:7] == ["sky130", "sub-range", "mean", *label.split()]
            block[0] = block[0][2:3] + block[0][7:]
            for index, row in enumerate(block):
                assert row[0] == ("mean", "deviation", "RMS")[index]
                assert row[1:4] == [cells(figures, 1.0)[index] for figures in BIASED["TEMP_FIGURES"]], row
                assert row[4:] == [cells(BIASED["VDD_FIGURES"][supply], 1e3)[index]] * 3, row


def test_ranking_gives_the_rms_beside_the_deviation(biased_report):
    with open(biased_report[0] / "ranking.csv", newline="") as handle:
        rows = list(csv.DictReader(handle))
    temp, vdd = whole_range(BIASED["TEMP_FIGURES"]), whole_range(BIASED["VDD_FIGURES"])

    assert len(rows) == 1
    for unit, scale, figures in (("temperature_c", 1.0, temp), ("voltage_mv", 1e3, vdd)):
        found = [float(rows[0][f"{name}_{unit}"]) for name in ("mean", "std", "rms")]
        assert found == pytest.approx([value * scale for value in figures], rel=1e-5)
