import json
import shutil
from pathlib import Path

import pytest

from crossring_tvfit import figures
from crossring_tvfit.libheader import kit_liberty_path


def test_ci_section_reads_time_and_verdict(tmp_path):
    log = tmp_path / "ci.out"
    log.write_text("PASS  arcs\nSIGNOFF OPEN tvfit (not signed off)\nci: make test took 240 s on 2 cores\n")
    text = "\n".join(figures.ci_section(log))
    assert "4.0 min" in text and "2 cores" in text and "SIGNOFF OPEN" in text


@pytest.mark.parametrize("content", ["", "ci: make test took 240 s on 2 cores\n", "SIGNOFF PASS tvfit\n"])
def test_ci_section_refuses_incomplete_log(tmp_path, content):
    log = tmp_path / "ci.out"
    log.write_text(content)
    with pytest.raises(ValueError):
        figures.ci_section(log)


@pytest.mark.parametrize("section", [figures.sweep_section, figures.library_section, figures.leakage_section,
                                     figures.signoff_section])
def test_sections_refuse_missing_inputs(tmp_path, section):
    with pytest.raises(FileNotFoundError):
        section(tmp_path)


def test_signoff_section_needs_kit_median(tmp_path):
    report = tmp_path / "build" / "signoff" / "tvfit" / "report.json"
    report.parent.mkdir(parents=True)
    report.write_text('{"verdict": "OPEN", "figures": {}}')
    with pytest.raises(ValueError, match="kit median"):
        figures.signoff_section(tmp_path)


def test_sweep_section_lists_unswept_candidate(tmp_path, monkeypatch):
    monkeypatch.setenv("TVFIT_ROOT", str(tmp_path))
    monkeypatch.setattr(figures, "load_seconds", lambda candidate, step: 1.0)
    shutil.copytree(Path(__file__).parent / "cases" / "records_with_unswept_candidate", tmp_path / "results")
    entry = figures.cache_path("a" * 64)
    entry.parent.mkdir(parents=True)
    entry.write_text('{"seconds": 3.0, "files": {"p0.raw": {}}}')

    text = "\n".join(figures.sweep_section(tmp_path))

    assert "1 of 1" in text and "2.00 s" in text
    assert "Not swept, because no step qualified: nand2_1_n21_f1." in text


TWO_SWEPT = Path(__file__).parent / "cases" / "records_of_two_swept_candidates"


def two_swept(tmp_path, monkeypatch) -> Path:
    monkeypatch.setenv("TVFIT_ROOT", str(tmp_path))
    monkeypatch.setattr(figures, "load_seconds", lambda candidate, step: 1.0)
    shutil.copytree(TWO_SWEPT, tmp_path / "results")
    for key, seconds, files in (("b" * 64, 1800.0, 2), ("c" * 64, 900.0, 1), ("d" * 64, 5400.0, 1)):
        entry = figures.cache_path(key)
        entry.parent.mkdir(parents=True, exist_ok=True)
        entry.write_text(json.dumps({"seconds": seconds, "files": {f"p{index}.raw": {} for index in range(files)}}))
    return tmp_path


def test_sweep_totals_against_a_hand_sum(tmp_path, monkeypatch):
    # core time: nand2_1_n11_f1 1800 s + 900 s, nor3_1_n11_f1 5400 s, 8100 s = 2.25 h
    # wall time: 1200 s + 2400 s + 3600 s = 7200 s = 2.00 h
    lines = figures.sweep_section(two_swept(tmp_path, monkeypatch))

    assert ("The 2 swept candidates of the 30 on the menu took 2.25 h of core time in all, counting their sweep "
            "decks and not the decks of the step qualification. The 3 sweep commands below took 2.00 h of wall time "
            "in all. They ran three or four at a time, so their wall times overlap, and the sum is an upper bound on "
            "the elapsed time of the sweeps.") in lines
    assert "     - 0.75 h" in lines and "     - 1.50 h" in lines


@pytest.mark.parametrize("text", ["", "20 min", "nan", "-5"])
def test_sweep_totals_refuse_a_garbled_wall_time(tmp_path, monkeypatch, text):
    root = two_swept(tmp_path, monkeypatch)
    runs = root / "results" / "sweep_runs.csv"
    runs.write_text(runs.read_text().replace(",2400\n", f",{text}\n"))

    with pytest.raises(ValueError, match="sweep_runs.csv:3: wall time"):
        figures.sweep_section(root)


def test_sweep_totals_refuse_a_run_log_without_commands(tmp_path, monkeypatch):
    root = two_swept(tmp_path, monkeypatch)
    runs = root / "results" / "sweep_runs.csv"
    runs.write_text(runs.read_text().splitlines()[0] + "\n")

    with pytest.raises(ValueError, match="records no sweep command"):
        figures.sweep_section(root)


# kit leakage beside the written figure

CASE = Path(__file__).parent / "cases" / "leakage_two_cells.lib"
NAND2 = "sky130_fd_sc_hd__nand2_1"


def edited_case(tmp_path, old, new):
    text = CASE.read_text()
    assert old in text
    path = tmp_path / "edited.lib"
    path.write_text(text.replace(old, new, 1))
    return path


def test_kit_leakage_of_one_cell_in_watts():
    leakage = figures.kit_leakage(CASE, NAND2)

    assert leakage == pytest.approx({"!A&!B": 0.02e-12, "!A&B": 0.4e-12, "A&!B": 0.2e-12, "A&B": 8e-12}, rel=1e-12)


def test_kit_leakage_of_the_cell_before_stops_at_its_end():
    assert figures.kit_leakage(CASE, "sky130_fd_sc_hd__inv_1") == pytest.approx({"A": 9.5e-12}, rel=1e-12)


def test_kit_leakage_of_the_shipped_nand2_1_has_every_state():
    assert sorted(figures.kit_leakage(kit_liberty_path(), NAND2)) == ["!A&!B", "!A&B", "A&!B", "A&B"]


@pytest.mark.parametrize("old, new, match", [
    ('cell ("sky130_fd_sc_hd__nand2_1")', 'cell ("sky130_fd_sc_hd__nand2_2")', "no cell"),
    ("value : 0.4;", "value : none;", "value"),
    ("value : 0.4;", "value : -0.4;", "value"),
    ("value : 0.4;", "", "value"),
    ('when : "!A&B";', "", "when None"),
    ('when : "!A&B";', 'when : "A&B";', "two leakage_power"),
])
def test_kit_leakage_refuses_garbled_input(tmp_path, old, new, match):
    with pytest.raises(ValueError, match=match):
        figures.kit_leakage(edited_case(tmp_path, old, new), NAND2)


def test_kit_leakage_of_a_cell_without_leakage_raises(tmp_path):
    path = edited_case(tmp_path, '        leakage_power () {\n            value : 30;\n            when : "A&B";\n        }\n', "")

    with pytest.raises(ValueError, match="no leakage_power"):
        figures.kit_leakage(path, "sky130_fd_sc_hd__nand2_4")


def test_kit_leakage_of_an_unclosed_cell_raises(tmp_path):
    path = tmp_path / "unclosed.lib"
    path.write_text(CASE.read_text().rsplit("    }\n}", 1)[0])

    with pytest.raises(ValueError, match="not closed"):
        figures.kit_leakage(path, "sky130_fd_sc_hd__nand2_4")


def report_with(leakage):
    return {"cells": {NAND2: {"corners": {"tt_025C_1v80": {"leakage_w": leakage},
                                          "tt_120C_1v65": {"leakage_w": {"!A&!B": 2e-11}}}}}}


def test_leakage_rows_give_the_ratio_at_the_kit_corner_only():
    rows = figures.leakage_rows(report_with({"!A&!B": 0.01e-12, "A&B": 16e-12}), CASE)

    assert rows == [[NAND2, "tt_025C_1v80", "!A&!B", "0.01 pW", "0.02 pW", "0.50"],
                    [NAND2, "tt_025C_1v80", "A&B", "16 pW", "8 pW", "2.00"],
                    [NAND2, "tt_120C_1v65", "!A&!B", "20 pW", "no kit table", "none"]]


def test_leakage_rows_refuse_a_state_the_kit_lacks():
    with pytest.raises(ValueError, match="A&C"):
        figures.leakage_rows(report_with({"A&C": 1e-12}), CASE)


def test_leakage_section_reads_the_library_report(tmp_path, monkeypatch):
    report = tmp_path / "build" / "lib" / "report.json"
    report.parent.mkdir(parents=True)
    report.write_text(json.dumps(report_with({"!A&!B": 0.01e-12})))
    monkeypatch.setattr(figures, "kit_liberty_path", lambda: CASE)

    text = "\n".join(figures.leakage_section(tmp_path))

    assert "     - 0.02 pW\n     - 0.50" in text
    assert "     - 20 pW\n     - no kit table" in text
