import csv
import importlib.util
import json
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from crossring_tvfit import cli, figures, kit
from crossring_tvfit.libheader import kit_liberty_path

CASES = Path(__file__).parent / "cases"
COMMIT = "0123456789abcdef0123456789abcdef01234567"
COMMIT_LINE = f"ci: commit {COMMIT}\n"


def test_ci_section_reads_time_and_verdict(tmp_path):
    log = tmp_path / "ci.out"
    log.write_text(COMMIT_LINE + "PASS  arcs\nSIGNOFF OPEN tvfit (not signed off)\n"
                   "ci: make test took 240 s on 2 cores\n")
    text = "\n".join(figures.ci_section(log))
    assert "4.0 min" in text and "2 cores" in text and "SIGNOFF OPEN" in text
    assert f"One run of .ci/run at commit ``{COMMIT}`` on a clean clone" in text


@pytest.mark.parametrize("content", ["", COMMIT_LINE, COMMIT_LINE + "ci: make test took 240 s on 2 cores\n",
                                     COMMIT_LINE + "SIGNOFF PASS tvfit\n"])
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
    shutil.copytree(CASES / "records_with_unswept_candidate", tmp_path / "results")

    text = "\n".join(figures.sweep_section(tmp_path))

    assert "1 of 1" in text and "2.00 s" in text
    assert "Not swept, because no step qualified: nand2_1_n21_f1." in text


TWO_SWEPT = CASES / "records_of_two_swept_candidates"
N11, NOR3 = "nand2_1_n11_f1", "nor3_1_n11_f1"


def two_swept(tmp_path, monkeypatch, loads=None) -> Path:
    monkeypatch.setenv("TVFIT_ROOT", str(tmp_path))
    loads = [] if loads is None else loads
    monkeypatch.setattr(figures, "load_seconds", lambda candidate, step: loads.append(candidate) or 1.0)
    shutil.copytree(TWO_SWEPT, tmp_path / "results")
    return tmp_path


def table_rows(lines) -> dict[str, list[str]]:
    rows = {}
    for line in lines:
        if line.startswith("   * - "):
            cells = rows.setdefault(line[7:], [])
        elif line.startswith("     - "):
            cells.append(line[7:])
    return rows


def edit(path: Path, old: str, new: str) -> None:
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


def test_sweep_totals_against_a_hand_sum(tmp_path, monkeypatch):
    # core time: nand2_1_n11_f1 1800 s + 900 s, nor3_1_n11_f1 5400 s, 8100 s = 2.25 h
    # wall time: 1200 s + 2400 s + 3600 s = 7200 s = 2.00 h
    lines = figures.sweep_section(two_swept(tmp_path, monkeypatch))

    assert ("The 2 swept candidates of the 30 on the menu took 2.25 h of core time in all, counting their sweep "
            "decks and not the decks of the step qualification. The 3 sweep commands below took 2.00 h of wall time "
            "in all. Up to six of them ran at a time (results/README.md), so their wall times overlap, and the sum "
            "is an upper bound on the elapsed time of the sweeps.") in lines
    assert "     - 0.75 h" in lines and "     - 1.50 h" in lines


def test_time_per_point_against_a_hand_calculation(tmp_path, monkeypatch):
    # nand2_1_n11_f1: 2700 s over two decks of 2 and 1 points, less 1 s of model load per deck, (2700 - 2) / 3
    # nor3_1_n11_f1: one deck of one point, 5400 s less 1 s
    rows = table_rows(figures.sweep_section(two_swept(tmp_path, monkeypatch)))

    assert rows[N11] == ["1 ps", "3 of 3", "2", "1.0 s", "899.33 s", "0.1% to 0.1%", "0.75 h",
                         "results/sweep_decks.csv"]
    assert rows[NOR3][3:6] == ["1.0 s", "5399.00 s", "0.0% to 0.0%"]


@pytest.mark.parametrize("text", ["", "20 min", "nan", "-5"])
def test_sweep_totals_refuse_a_garbled_wall_time(tmp_path, monkeypatch, text):
    root = two_swept(tmp_path, monkeypatch)
    runs = root / "results" / "sweep_runs.csv"
    runs.write_text(runs.read_text().replace(",2400\n", f",{text}\n"))

    with pytest.raises(ValueError, match="sweep_runs.csv line 3: wall time"):
        figures.sweep_section(root)


def test_sweep_totals_refuse_a_run_log_without_commands(tmp_path, monkeypatch):
    root = two_swept(tmp_path, monkeypatch)
    runs = root / "results" / "sweep_runs.csv"
    runs.write_text(runs.read_text().splitlines()[0] + "\n")

    with pytest.raises(ValueError, match="records no sweep command"):
        figures.sweep_section(root)


# qualification in progress

N21 = "nand2_1_n21_f1"
UNFINISHED = (f"{N21},2e-12,60,1.8,1.3e-09,{'e' * 64},rule,,\n"
              + "".join(f"{N21},4e-12,{temp},{vdd},{period},{'f' * 64},rule,,\n"
                        for temp, vdd, period in ((60, 1.8, "1.31e-09"), (120, 1.65, "1.55e-09"), (0, 1.95, "1.12e-09"))))
IN_PROGRESS = (f"Qualification in progress, with the rows of the finished qualification decks in "
               f"results/qualification.csv and not counted above: {N21}.")


def test_sweep_section_names_a_qualification_in_progress(tmp_path, monkeypatch):
    root = two_swept(tmp_path, monkeypatch)
    before = figures.sweep_section(root)
    table = root / "results" / "qualification.csv"
    table.write_text(table.read_text() + UNFINISHED)

    lines = figures.sweep_section(root)
    index = lines.index(IN_PROGRESS)
    assert lines[:index] + lines[index + 2:] == before
    assert set(table_rows(lines)) == set(table_rows(before))


def test_unqualified_candidate_is_not_in_progress(tmp_path, monkeypatch):
    monkeypatch.setenv("TVFIT_ROOT", str(tmp_path))
    monkeypatch.setattr(figures, "load_seconds", lambda candidate, step: 1.0)
    shutil.copytree(CASES / "records_with_unswept_candidate", tmp_path / "results")

    text = "\n".join(figures.sweep_section(tmp_path))

    assert "Not swept, because no step qualified: nand2_1_n21_f1." in text
    assert "in progress" not in text


@pytest.mark.parametrize("old, new, match", [
    (",1e-12\n", ",\n", f"no single qualified step of {N11}, which results/frequencies.csv records as swept"),
    (",1e-12\n", ",1e-12\nnand2_1_n11_f1,2e-12,60,1.8,1.17e-09,q,rule,,2e-12\n", f"no single qualified step of {N11}"),
    ("nand2_1_n11_f1,", "nand2_1_n11_f2,", f"no single qualified step of {N11}"),
    (",1e-12\n", ",1ps\n", "qualification.csv line 2: qualified step '1ps' is not a number"),
    (",1e-12\n", ",0\n", "qualification.csv line 2: qualified step '0' is not positive"),
    (",1e-12\n", ",1e-12,extra\n", "qualification.csv line 2: expected 9 fields"),
    (",qualified_step_s\n", ",step\n", r"columns \['qualified_step_s'\] are missing"),
], ids=["in-progress", "two-steps", "no-rows", "garbled", "zero", "extra-field", "no-column"])
def test_sweep_section_refuses_a_swept_candidate_without_one_step(tmp_path, monkeypatch, old, new, match):
    root = two_swept(tmp_path, monkeypatch)
    edit(root / "results" / "qualification.csv", old, new)

    with pytest.raises(ValueError, match=match):
        figures.sweep_section(root)


# deck times

D_ROW = f"{NOR3},{'d' * 64},1,5400.000,2026-12-19\n"


@pytest.mark.parametrize("old, new, match", [
    ("d" * 64, "d" * 63, "not a SHA-256"),
    ("d" * 64, "D" * 64, "not a SHA-256"),
    (",1,5400.000", ",0,5400.000", "points"),
    (",1,5400.000", ",one,5400.000", "points"),
    ("5400.000", "nan", "run time"),
    ("5400.000", "-5400", "run time"),
    ("5400.000", "0", "run time"),
    ("5400.000", "", "run time"),
    ("2026-12-19\n", "19/12/2026\n", "date"),
    ("2026-12-19\n", "2026-12-19,extra\n", "fields"),
    ("5400.000,2026-12-19\n", "5400.000\n", "fields"),
    ("candidate,key,", "candidate,deck,", "columns"),
    (D_ROW, D_ROW.replace(NOR3, N11).replace("d" * 64, "b" * 64), "listed twice"),
])
def test_sweep_section_refuses_a_garbled_deck_row(tmp_path, monkeypatch, old, new, match):
    root = two_swept(tmp_path, monkeypatch)
    edit(root / "results" / "sweep_decks.csv", old, new)

    with pytest.raises(ValueError, match=match):
        figures.sweep_section(root)


@pytest.mark.parametrize("table", ["frequencies.csv", "qualification.csv", "sweep_decks.csv",
                                   "sweep_decks_carried.csv", "sweep_runs.csv"])
def test_sweep_section_refuses_a_missing_table(tmp_path, monkeypatch, table):
    root = two_swept(tmp_path, monkeypatch)
    (root / "results" / table).unlink()

    with pytest.raises(FileNotFoundError, match=f"{table} is missing"):
        figures.sweep_section(root)


def test_sweep_section_refuses_a_candidate_without_deck_rows(tmp_path, monkeypatch):
    root = two_swept(tmp_path, monkeypatch)
    edit(root / "results" / "sweep_decks.csv", D_ROW, "")

    with pytest.raises(ValueError, match=f"{NOR3} has no row in results/sweep_decks.csv and no carried-over row"):
        figures.sweep_section(root)


def test_sweep_section_refuses_a_deck_missing_from_the_table(tmp_path, monkeypatch):
    root = two_swept(tmp_path, monkeypatch)
    edit(root / "results" / "sweep_decks.csv", f"{N11},{'c' * 64},1,900.000,2026-12-19\n", "")

    with pytest.raises(ValueError, match=f"{N11} names 0 deck.* and lacks 1"):
        figures.sweep_section(root)


def test_sweep_section_refuses_rows_of_a_candidate_not_swept(tmp_path, monkeypatch):
    root = two_swept(tmp_path, monkeypatch)
    edit(root / "results" / "sweep_decks.csv", D_ROW, D_ROW + D_ROW.replace(NOR3, "nor3_1_n21_f1").replace("d", "e"))

    with pytest.raises(ValueError, match="nor3_1_n21_f1, which results/frequencies.csv does not record as swept"):
        figures.sweep_section(root)


# carried-over rows

def carried(tmp_path, monkeypatch, loads=None) -> Path:
    root = two_swept(tmp_path, monkeypatch, loads)
    edit(root / "results" / "sweep_decks.csv", D_ROW, "")
    shutil.copy(CASES / "carried_nor3_1_n11_f1.csv", root / "results" / "sweep_decks_carried.csv")
    return root


def test_carried_over_row_prints_unchanged_without_a_new_model_load(tmp_path, monkeypatch):
    loads = []
    lines = figures.sweep_section(carried(tmp_path, monkeypatch, loads))

    assert table_rows(lines)[NOR3] == ["2 ps", "1 of 1", "1", "9.4 s", "11.55 s", "0.9% to 1.1%", "0.53 h",
                                       "carried over from commit c0c7158"]
    assert loads == [N11]
    assert any("core time as printed, rounded to 0.01 h" in line for line in lines)


def test_committed_carried_over_rows_print_the_figures_of_their_commit(monkeypatch):
    root = kit.project_root()
    earlier = table_rows((CASES / "ring_sweeps_at_c0c7158.rst").read_text().splitlines())
    earlier.pop("candidate")
    with open(root / "results" / "sweep_decks_carried.csv", newline="") as handle:
        names = {row["candidate"] for row in csv.DictReader(handle)}
    monkeypatch.setattr(figures, "load_seconds", lambda candidate, step:
                        pytest.fail(f"model load of {candidate}") if candidate in names else 1.0)

    rows = table_rows(figures.sweep_section(root))

    assert len(earlier) == 15 and set(earlier) <= set(rows)
    for candidate, cells in earlier.items():
        if candidate in names:
            assert rows[candidate] == cells + ["carried over from commit c0c7158"]


@pytest.mark.parametrize("old, new, match", [
    (",1,9.4,", ",2,9.4,", "2 sweep decks but 1 keys"),
    ("d" * 64, "d" * 64 + " " + "d" * 64, "distinct"),
    ("d" * 64, "x" * 64, "SHA-256"),
    (",9.4,", ",9.4 s,", "model_load_s"),
    (",11.55,", ",,", "time_per_point_s"),
    (",0.9,1.1,", ",1.2,1.1,", "least model load share exceeds"),
    (",0.53,", ",-0.53,", "core_h"),
    (",c0c7158,", ",,", "commit and source"),
    ("core_h,commit,source", "core_h,commit", "columns"),
])
def test_sweep_section_refuses_a_garbled_carried_over_row(tmp_path, monkeypatch, old, new, match):
    root = carried(tmp_path, monkeypatch)
    edit(root / "results" / "sweep_decks_carried.csv", old, new)

    with pytest.raises(ValueError, match=match):
        figures.sweep_section(root)


def test_carried_over_row_of_other_decks_is_refused(tmp_path, monkeypatch):
    root = carried(tmp_path, monkeypatch)
    edit(root / "results" / "sweep_decks_carried.csv", "d" * 64, "e" * 64)

    with pytest.raises(ValueError, match=f"the carried-over row of {NOR3} names 1 deck"):
        figures.sweep_section(root)


def test_measured_rows_take_the_place_of_a_carried_over_row(tmp_path, monkeypatch):
    root = carried(tmp_path, monkeypatch)
    path = root / "results" / "sweep_decks.csv"
    path.write_text(path.read_text() + D_ROW)

    assert table_rows(figures.sweep_section(root))[NOR3][-1] == "results/sweep_decks.csv"


# rows the sweep refuses

def extra_column(text: str) -> str:
    return text.replace("\n", ",note\n")


@pytest.mark.parametrize("table, old, new, match", [
    ("frequencies.csv", f"{N11},fit,60,", f"{N11},fit,hot,", "line 2: temperature 'hot' is not a number"),
    ("frequencies.csv", "d" * 64 + ",rule,\n", "d" * 64 + ",rule\n", "line 5: expected 10 fields"),
    ("frequencies.csv", None, None, "line 1: the header is .*,note, not "),
    ("qualification.csv", ",1.17e-09,q,", ",fast,q,", "line 2: period 'fast' is not a number"),
    ("qualification.csv", f"{NOR3},2e-12,", f"{NOR3},0,", "line 3: step '0' is not positive"),
    ("qualification.csv", ",2.44e-09,q,", ",,q,", "line 3: a row needs a period or a reason"),
    ("qualification.csv", None, None, "line 1: the header is .*,note, not "),
    ("sweep_decks.csv", f"{N11},{'c' * 64}", f"nand2_1_n011_f1,{'c' * 64}",
     f"line 3: candidate 'nand2_1_n011_f1' is written {N11}"),
    ("sweep_decks.csv", f"{'c' * 64},1,900.000,2026-12-19", f"{'c' * 64},1,900.000,20261219",
     "line 3: date '20261219' is not YYYY-MM-DD"),
    ("sweep_decks.csv", None, None, "line 1: the header is .*,note, not "),
    ("sweep_decks_carried.csv", f"{NOR3},", ",", "line 2: candidate name '' is not CELL_nN_fF"),
    ("sweep_decks_carried.csv", None, None, "line 1: the header is .*,note, not "),
    ("sweep_runs.csv", f"2026-12-19,{NOR3},", f"19.12.2026,{NOR3},", "line 3: date '19.12.2026' is not YYYY-MM-DD"),
    ("sweep_runs.csv", f"2026-12-19,{NOR3},", f"2026-W51-6,{NOR3},", "line 3: date '2026-W51-6' is not YYYY-MM-DD"),
    ("sweep_runs.csv", f"{NOR3},2,8,", f"{NOR3},0,8,", "line 3: workers and cores must be at least 1"),
    ("sweep_runs.csv", f"{NOR3},2,8,", f"{NOR3},2,eight,", "line 3: cores 'eight' is not a whole number"),
    ("sweep_runs.csv", f",{NOR3},", ",nor3_1_n011_f1,", f"line 3: candidate 'nor3_1_n011_f1' is written {NOR3}"),
    ("sweep_runs.csv", None, None, "line 1: the header is .*,note, not "),
], ids=["frequency-temperature", "frequency-short-row", "frequency-header", "qualification-period",
        "qualification-step", "qualification-neither", "qualification-header", "decks-candidate", "decks-basic-date",
        "decks-header", "carried-no-candidate", "carried-header", "runs-date", "runs-week-date", "runs-workers",
        "runs-cores", "runs-candidate", "runs-header"])
def test_sweep_section_refuses_every_row_that_the_sweep_refuses(tmp_path, monkeypatch, table, old, new, match):
    root = carried(tmp_path, monkeypatch)
    path = root / "results" / table
    if old is None:
        path.write_text(extra_column(path.read_text()))
    else:
        edit(path, old, new)

    with pytest.raises(ValueError, match=f"{table} {match}"):
        figures.sweep_section(root)


def load_generator():
    spec = importlib.util.spec_from_file_location("carry_sweep_figures",
                                                  kit.project_root() / "results" / "carry_sweep_figures.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_generator_writes_the_committed_carried_over_rows():
    generator = load_generator()
    results = kit.project_root() / "results"
    with open(results / "sweep_decks_carried.csv", newline="") as handle:
        committed = list(csv.DictReader(handle))

    rows = generator.carried_rows((CASES / "ring_sweeps_at_c0c7158.rst").read_text(),
                                  (results / "frequencies.csv").read_text(), "c0c7158")

    assert rows == committed


@pytest.mark.parametrize("old, new, match", [
    ("     - 8.5 s\n", "     - 8.5 ms\n", "does not read"),
    ("     - 1.0% to 1.2%\n", "     - 1.0%\n", "does not read"),
    ("     - 0.43 h\n", "", "7 cells, not 8"),
    ("     - 2\n     - 8.5 s", "     - 3\n     - 8.5 s", "3 sweep decks in the table, 2 keys"),
    ("Ring sweeps\n", "Ring sweep\n", "no Ring sweeps section"),
    ("     - model load\n", "     - load\n", "header"),
])
def test_generator_refuses_a_garbled_table(old, new, match):
    text = (CASES / "ring_sweeps_at_c0c7158.rst").read_text()
    assert old in text
    records = (kit.project_root() / "results" / "frequencies.csv").read_text()

    with pytest.raises(ValueError, match=match):
        load_generator().carried_rows(text.replace(old, new, 1), records, "c0c7158")


# sections of the CI log

CI_RUN = CASES / "ci_run.out"


def ci_log(tmp_path, old="", new="") -> Path:
    text = CI_RUN.read_text()
    assert old in text
    path = tmp_path / "ci.out"
    path.write_text(text.replace(old, new, 1) if old else text)
    return path


def test_resimulation_section_reads_the_sample_figures(tmp_path):
    rows = table_rows(figures.resimulation_section(ci_log(tmp_path)))

    assert rows == {"figure": ["value"], "rows run": ["3"], "rows within the limit": ["3"],
                    "limit": ["1e-06 relative"], "largest relative difference": ["-3.100e-07 (nand2_1_n21_f1 0C_1.950V)"],
                    "outcome": ["pass"]}


@pytest.mark.parametrize("order", [1, -1])
def test_resimulation_section_finds_the_largest_difference_in_either_order(tmp_path, order):
    lines = CI_RUN.read_text().splitlines()
    rows = [line for line in lines if ": committed " in line]
    path = tmp_path / "ci.out"
    path.write_text("\n".join(rows[::order] + [line for line in lines if line not in rows]) + "\n")

    assert table_rows(figures.resimulation_section(path))["largest relative difference"] == [
        "-3.100e-07 (nand2_1_n21_f1 0C_1.950V)"]


@pytest.mark.parametrize("old, new, match", [
    ("resimulation: 3 of 3 rows within 1e-06 relative; pass\n", "", "0 resimulation summary lines"),
    ("difference -3.100e-07", "difference -3.1OOe-07", "difference"),
    ("new 4.4012332034e+08 Hz", "new 4.4O12332034e+08 Hz", "new frequency"),
    ("3 of 3 rows within 1e-06", "3 of 3 rows within 1e-O6", "limit"),
    ("3 of 3 rows", "3 of 4 rows", "4 rows, but 3 rows were compared"),
    ("3 of 3 rows", "3x of 3 rows", "rows within"),
])
def test_resimulation_section_refuses_a_missing_or_garbled_figure(tmp_path, old, new, match):
    with pytest.raises(ValueError, match=match):
        figures.resimulation_section(ci_log(tmp_path, old, new))


def test_pools_section_reads_the_comparison_figures(tmp_path):
    rows = table_rows(figures.pools_section(ci_log(tmp_path)))

    assert rows["decks compared"] == ["2 of nand2_1_n11_f1 at step 1e-12 s"]
    assert rows["identical entries"] == ["2 of 2"]
    assert rows["cluster"] == ["2 worker(s) of one thread, 2 worker thread(s) seen by compare-pools"]
    assert rows["outcome"] == ["pass, command status 0"]


@pytest.mark.parametrize("old, new, match", [
    ("pool comparison: pass\n", "", "0 pool comparison outcome lines"),
    ("loopback: scheduler", "scheduler", "0 loopback cluster start lines"),
    ("loopback: cluster stopped", "cluster stopped", "0 loopback cluster stop lines"),
    ("2 deck(s) of", "2x deck(s) of", "decks"),
    ("Dask 18.3 s wall", "Dask 18,3 s wall", "Dask wall time"),
    ("2 worker(s) of one thread", "two worker(s) of one thread", "workers"),
    ("2 deck(s) of", "3 deck(s) of", "3 deck.* but 2 were compared"),
])
def test_pools_section_refuses_a_missing_or_garbled_figure(tmp_path, old, new, match):
    with pytest.raises(ValueError, match=match):
        figures.pools_section(ci_log(tmp_path, old, new))


@pytest.mark.parametrize("section", [figures.ci_section, figures.resimulation_section, figures.pools_section])
def test_ci_log_sections_name_the_commit_of_the_log(tmp_path, section):
    other = "fedcba9876543210fedcba9876543210fedcba98"
    text = "\n".join(section(ci_log(tmp_path, COMMIT, other)))

    assert f"``{other}``" in text and COMMIT not in text


@pytest.mark.parametrize("old, new, match", [
    (COMMIT_LINE, "", "holds 0 'ci: commit' lines, not one"),
    (COMMIT_LINE, COMMIT_LINE * 2, "holds 2 'ci: commit' lines, not one"),
    (COMMIT_LINE, COMMIT_LINE + "ci: commit fedcba9876543210fedcba9876543210fedcba98\n", "holds 2"),
    (COMMIT, COMMIT[:7], "does not give a commit of 40 hex digits"),
    (COMMIT, COMMIT.upper(), "does not give a commit"),
    (COMMIT, COMMIT + "0", "does not give a commit"),
    (COMMIT, COMMIT + " (dirty)", "does not give a commit"),
    (COMMIT_LINE, "ci: commit\n", "does not give a commit"),
    (COMMIT_LINE, "ci: commit  " + COMMIT + "\n", "does not give a commit"),
])
@pytest.mark.parametrize("section", [figures.ci_section, figures.resimulation_section, figures.pools_section])
def test_ci_log_sections_refuse_a_missing_repeated_or_garbled_commit(tmp_path, section, old, new, match):
    log = ci_log(tmp_path, old, new)

    with pytest.raises(ValueError, match=match) as raised:
        section(log)
    assert str(raised.value).startswith(str(log))


def test_ci_run_prints_the_commit_line_first(tmp_path):
    root = kit.project_root()
    script = (root / ".ci" / "run").read_text().splitlines()
    first = script.index('cd "$(dirname "$0")/.."') + 1
    printed = subprocess.run(["bash", "-c", script[first]], cwd=root, capture_output=True, text=True, check=True).stdout
    log = tmp_path / "ci.out"
    log.write_text(printed)

    assert printed.count("\n") == 1
    assert figures.ci_commit(log, printed) == git(root, "rev-parse", "HEAD")


def test_figures_command_fails_on_a_log_without_the_pool_comparison(tmp_path, monkeypatch, capsys):
    for name in ("sweep_section", "library_section", "leakage_section", "signoff_section"):
        monkeypatch.setattr(figures, name, lambda root: [])

    assert cli.main(["figures", "--ci-log", str(ci_log(tmp_path, "pool comparison: pass\n", ""))]) == 2
    assert "pool comparison outcome" in capsys.readouterr().err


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


# candidates cut short mid-sweep

PARTIAL_ROW = f"nor3_1_n21_f1,fit,60,1.8,4.1e8,2.44e-09,2e-12,{'e' * 64},rule,\n"
PARTIAL_DECK = f"nor3_1_n21_f1,{'e' * 64},1,3600.000,2026-12-20\n"


def partly_swept(tmp_path, monkeypatch) -> Path:
    root = two_swept(tmp_path, monkeypatch)
    header = (root / "results" / "frequencies.csv").read_text().splitlines()[0]
    (root / "results" / "sweep_partial.csv").write_text(header + "\n" + PARTIAL_ROW)
    edit(root / "results" / "sweep_decks.csv", D_ROW, D_ROW + PARTIAL_DECK)
    return root


def test_partly_swept_candidate_is_listed_and_not_counted(tmp_path, monkeypatch):
    lines = figures.sweep_section(partly_swept(tmp_path, monkeypatch))

    assert ("Partly swept, with the rows of their finished decks in results/sweep_partial.csv and not counted above: "
            "nor3_1_n21_f1 (1 deck(s), 1 points, 1.00 h).") in lines
    assert any("took 2.25 h of core time in all" in line for line in lines)
    assert "nor3_1_n21_f1" not in table_rows(lines)


def test_partly_swept_candidate_needs_its_deck_rows(tmp_path, monkeypatch):
    root = partly_swept(tmp_path, monkeypatch)
    edit(root / "results" / "sweep_decks.csv", PARTIAL_DECK, "")

    with pytest.raises(ValueError, match="gives 0 deck.* of the partly swept nor3_1_n21_f1, whose rows in "
                                         "results/sweep_partial.csv come from 1"):
        figures.sweep_section(root)


def test_garbled_partial_table_fails_the_figures(tmp_path, monkeypatch):
    root = partly_swept(tmp_path, monkeypatch)
    edit(root / "results" / "sweep_partial.csv", "4.1e8,2.44e-09", "4.1e8,2.44e-0x")

    with pytest.raises(ValueError, match="sweep_partial.csv"):
        figures.sweep_section(root)


# command and records commit of the whole file

def no_sections(monkeypatch, root: Path) -> None:
    monkeypatch.setenv("TVFIT_ROOT", str(root))
    for name in ("sweep_section", "library_section", "leakage_section", "signoff_section"):
        monkeypatch.setattr(figures, name, lambda root: [])


def git(folder: Path, *arguments: str) -> str:
    return subprocess.run(["git", "-C", str(folder), *arguments], capture_output=True, text=True,
                          check=True).stdout.strip()


RECORDS = ["results/frequencies.csv", "results/qualification.csv", "results/sweep_decks.csv",
           "results/sweep_decks_carried.csv", "results/sweep_partial.csv", "results/sweep_runs.csv"]


def test_figures_name_their_command_and_the_commit_of_the_records(monkeypatch):
    root = kit.project_root()
    no_sections(monkeypatch, root)
    command = "python3 -m crossring_tvfit figures --output doc/figures.rst"
    lines = figures.render(command=command).splitlines()
    rows = table_rows(lines)

    assert lines[3] == f".. generated by {command}"
    assert rows["command"] == [f"``{command}``"]
    assert rows["records"] == [", ".join(RECORDS)]
    assert rows["records commit"] == [f"``{git(root, 'log', '-1', '--format=%H', '--', *RECORDS)}``"]


def test_figures_command_writes_its_own_command_line(tmp_path, monkeypatch):
    no_sections(monkeypatch, kit.project_root())
    output = tmp_path / "figures.rst"
    monkeypatch.setattr(sys, "argv", ["tvfit", "figures", "--output", str(output)])

    assert cli.main() == 0
    lines = output.read_text().splitlines()
    assert lines[3] == f".. generated by python3 -m crossring_tvfit figures --output {output}"
    assert table_rows(lines)["command"] == [f"``python3 -m crossring_tvfit figures --output {output}``"]


def test_figures_name_the_commit_of_the_ci_run(tmp_path, monkeypatch):
    no_sections(monkeypatch, kit.project_root())
    monkeypatch.setattr(figures, "resimulation_section", lambda log: [])
    monkeypatch.setattr(figures, "pools_section", lambda log: [])
    text = figures.render(ci_log(tmp_path), "python3 -m crossring_tvfit figures --ci-log ci.out")

    assert f"One run of .ci/run at commit ``{COMMIT}``" in text


def test_figures_outside_a_checkout_say_so(tmp_path, monkeypatch):
    shutil.copytree(TWO_SWEPT, tmp_path / "results")
    no_sections(monkeypatch, tmp_path)

    assert table_rows(figures.render(command="tvfit figures").splitlines())["records commit"] == [
        "none, because the records are not in a git checkout"]


def checkout(tmp_path: Path) -> Path:
    """A git checkout whose one commit holds two record files."""
    (tmp_path / "results").mkdir()
    for name in ("frequencies.csv", "sweep_runs.csv"):
        (tmp_path / "results" / name).write_text("candidate\n")
    git(tmp_path, "init", "-q")
    git(tmp_path, "add", "results")
    git(tmp_path, "-c", "user.name=tvfit", "-c", "user.email=tvfit@localhost", "commit", "-q", "-m", "records")
    return tmp_path


def test_figures_note_uncommitted_records(tmp_path, monkeypatch):
    root = checkout(tmp_path)
    no_sections(monkeypatch, root)
    commit = git(root, "rev-parse", "HEAD")
    (root / "results" / "sweep_runs.csv").write_text("candidate\nnand2_1_n11_f1\n")
    (root / "results" / "sweep_partial.csv").write_text("candidate\n")
    (root / "results" / "unrelated.csv").write_text("candidate\n")

    assert table_rows(figures.render(command="tvfit figures").splitlines())["records commit"] == [
        f"``{commit}``, and the working tree holds uncommitted changes to results/sweep_partial.csv, "
        "results/sweep_runs.csv"]


def test_figures_of_clean_records_give_the_commit_alone(tmp_path, monkeypatch):
    root = checkout(tmp_path)
    no_sections(monkeypatch, root)
    commit = git(root, "rev-parse", "HEAD")
    (root / "notes.txt").write_text("later\n")
    git(root, "add", "notes.txt")
    git(root, "-c", "user.name=tvfit", "-c", "user.email=tvfit@localhost", "commit", "-q", "-m", "notes")

    assert table_rows(figures.render(command="tvfit figures").splitlines())["records commit"] == [f"``{commit}``"]


def test_figures_of_records_that_no_commit_holds(tmp_path, monkeypatch):
    (tmp_path / "results").mkdir()
    (tmp_path / "results" / "frequencies.csv").write_text("candidate\n")
    git(tmp_path, "init", "-q")
    no_sections(monkeypatch, tmp_path)

    assert table_rows(figures.render(command="tvfit figures").splitlines())["records commit"] == [
        "none, because no commit holds the records, and the working tree holds uncommitted changes to "
        "results/frequencies.csv"]


def test_figures_fail_without_git(tmp_path, monkeypatch):
    no_sections(monkeypatch, kit.project_root())
    monkeypatch.setenv("PATH", str(tmp_path))

    with pytest.raises(ValueError, match="git is not installed, so the commit of the records is not known"):
        figures.render(command="tvfit figures")


def test_figures_fail_when_git_fails(tmp_path, monkeypatch):
    no_sections(monkeypatch, kit.project_root())
    stand_in = tmp_path / "git"
    stand_in.write_text("#!/bin/sh\necho 'fatal: detected dubious ownership' >&2\nexit 128\n")
    stand_in.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tmp_path}:/usr/bin:/bin")

    with pytest.raises(ValueError, match="git rev-parse --show-toplevel failed in .*: fatal: detected dubious"):
        figures.render(command="tvfit figures")
