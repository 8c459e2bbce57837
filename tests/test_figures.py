import json
import math
import shutil
import subprocess
import sys
import time
from pathlib import Path

import pytest

from crossring_tvfit import cli, figures
from crossring_tvfit.libheader import kit_liberty_path
from crossring_tvfit.rings import menu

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


TWO_SWEPT = CASES / "records_of_two_swept_candidates"
FIRST = CASES / "first_sweep_of_two_candidates"
N11, NOR3, N21 = "nand2_1_n11_f1", "nor3_1_n11_f1", "nand2_1_n21_f1"
QUALIFICATION_SECONDS = {"1" * 64: 60.0, "2" * 64: 120.0, "3" * 64: 180.0, "4" * 64: 240.0, "5" * 64: 480.0}


def cache_entry(root: Path, key: str, entry) -> Path:
    path = root / "build" / "cache" / key[:2] / f"{key}.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(entry))
    return path


def swept(tmp_path, monkeypatch, case=TWO_SWEPT, loads=None) -> Path:
    """Records of the pair sweep under tmp_path/results, the first sweep's tables under tmp_path/first, and the
    cache entries of the qualification decks."""
    monkeypatch.setenv("TVFIT_ROOT", str(tmp_path))
    loads = [] if loads is None else loads
    monkeypatch.setattr(figures, "load_seconds", lambda candidate, step: loads.append((candidate, step)) or 1.0)
    shutil.copytree(case, tmp_path / "results")
    shutil.copytree(FIRST, tmp_path / "first")
    for key, seconds in QUALIFICATION_SECONDS.items():
        cache_entry(tmp_path, key, {"key": key, "seconds": seconds, "returncode": 0, "files": {}})
    return tmp_path


def section(root: Path) -> list[str]:
    return figures.sweep_section(root, lambda name: (root / "first" / name).read_text())


def table_rows(lines) -> dict[str, list[str]]:
    rows = {}
    for line in lines:
        if line.startswith("   * - "):
            cells = rows.setdefault(line[7:], [])
        elif line.startswith("     - "):
            cells.append(line[7:])
    return rows


def tables(lines) -> list[dict[str, list[str]]]:
    """Rows of each list-table in turn, by their first cell."""
    found = []
    for line in lines:
        if line == ".. list-table::":
            found.append([])
        elif found and line.startswith(("   * - ", "     - ")):
            found[-1].append(line)
    return [table_rows(table) for table in found]


def edit(path: Path, old: str, new: str, count: int = 1) -> None:
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, count))


def test_sweep_section_lists_unswept_candidate(tmp_path, monkeypatch):
    text = "\n".join(section(swept(tmp_path, monkeypatch, CASES / "records_with_unswept_candidate")))

    assert "Not swept, because no step qualified: nand2_1_n21_f1." in text
    assert "1 of the 30 candidates on the menu are swept" in text


def test_qualification_and_points_of_each_candidate(tmp_path, monkeypatch):
    # nor3_1_n11_f1: 0 C 1.95 V failed after its run at 1 ps, half the qualified 2 ps; 120 C 1.65 V failed at 2 ps
    points = tables(section(swept(tmp_path, monkeypatch)))[0]

    assert points["candidate"] == ["qualified step", "periods discarded", "points measured", "failed points",
                                   "run again at half the steps", "failed after it"]
    assert points[N11] == ["4 ps", "0", "3 of 3", "0", "1", "0"]
    assert points[NOR3] == ["2 ps", "1", "1 of 3", "2", "1", "1"]


def test_run_time_against_a_hand_calculation(tmp_path, monkeypatch):
    # nand2_1_n11_f1: decks of 1800 s and 900 s over 3 grid points, less 1 s of model load per deck, (2700 - 2) / 3;
    # qualification decks 60 s + 120 s + 180 s = 0.100 h
    # nor3_1_n11_f1: 5400 s and 1800 s, (7200 - 2) / 3; qualification 240 s + 480 s = 0.200 h
    loads = []
    run_time = tables(section(swept(tmp_path, monkeypatch, loads=loads)))[1]

    assert run_time[N11] == ["2", "1.00 s", "0.1% to 0.1%", "899.33 s", "0.750 h", "0.100 h (3 decks)",
                             "0 of 2, 0 of 3"]
    assert run_time[NOR3] == ["2", "1.00 s", "0.0% to 0.1%", "2399.33 s", "2.000 h", "0.200 h (2 decks)",
                              "0 of 2, 0 of 2"]
    assert loads == [(N11, 4e-12), (NOR3, 2e-12)]



def test_model_load_is_the_cpu_time_of_the_load_only_runs(project, monkeypatch):
    runs = []
    real = figures.subprocess.run

    def timed(*arguments, **options):
        started = time.monotonic()
        done = real(*arguments, **options)
        runs.append(time.monotonic() - started)
        return done

    monkeypatch.setattr(figures.subprocess, "run", timed)
    spent = figures._children_cpu()
    load = figures.load_seconds(N11, 4e-12)

    assert len(runs) == figures.LOAD_RUNS
    assert 0 < load <= sorted(runs)[1]
    assert load <= figures._children_cpu() - spent

def test_core_time_is_cpu_time_where_a_deck_has_it(tmp_path, monkeypatch):
    # nand2_1_n11_f1: deck b 1500 s of CPU time beside its 1800 s of wall time, deck c 900 s of wall time only,
    # (1500 + 900 - 2) / 3; qualification deck 1 30 s of CPU time, 30 s + 120 s + 180 s = 0.092 h
    # menu: 2400 s + 7200 s of sweep decks, 330 s + 720 s of qualification decks, 10650 s = 2.96 h; wall times
    # 900 s + 5400 s + 1800 s of three sweep decks and 120 s + 180 s + 240 s + 480 s of four qualification decks
    root = swept(tmp_path, monkeypatch)
    edit(root / "results" / "sweep_decks.csv", ",1800.000,,", ",1800.000,1500.000,")
    cache_entry(root, "1" * 64, {"key": "1" * 64, "seconds": 60.0, "cpu_seconds": 30.0, "returncode": 0, "files": {}})

    lines = section(root)

    assert tables(lines)[1][N11] == ["2", "1.00 s", "0.1% to 0.1%", "799.33 s", "0.667 h", "0.092 h (3 decks)",
                                     "1 of 2, 1 of 3"]
    assert any("Their sweep decks took 2.67 h of core time, and the qualification decks of 2 of the 2 candidates "
               "in results/frequencies.csv took 0.29 h. The 2.96 core-hours in all" in line for line in lines)
    assert any(line.startswith("Of these core-hours, 2.25 h are the wall times of 3 sweep decks and 0.28 h those "
                               "of 4 qualification decks that have no CPU time") for line in lines)


def test_sweep_commands_say_whether_they_were_oversubscribed(tmp_path, monkeypatch):
    root = swept(tmp_path, monkeypatch)
    edit(root / "results" / "sweep_runs.csv", ",1200,\n", ",1200,0\n")
    edit(root / "results" / "sweep_runs.csv", ",2400,\n", ",2400,1\n")

    lines = section(root)
    runs = next(table for table in tables(lines) if "date" in table)

    assert runs["date"][3] == "oversubscribed"
    text = "\n".join(lines)
    assert f"{N11}\n     - 2\n     - 8\n     - no\n" in text
    assert f"{NOR3}\n     - 2\n     - 6\n     - yes\n" in text
    assert f"{N11} {NOR3}\n     - 2\n     - 8\n     - not recorded\n" in text


def test_first_sweep_beside_against_a_hand_calculation(tmp_path, monkeypatch):
    # first sweep of nand2_1_n11_f1 rebuilt from its carried-over row: 1200 s x 3 points + 10 s x 1 deck = 3610 s
    # first sweep of nor3_1_n11_f1: one deck of 9000 s over 3 points
    beside = tables(section(swept(tmp_path, monkeypatch)))[2]

    assert beside[N11] == ["900.00 s", "1203.33 s", "0.750 h", "1.003 h", "0.748",
                           "sweep_decks_carried.csv, as printed at commit c0c7158"]
    assert beside[NOR3] == ["2400.00 s", "3000.00 s", "2.000 h", "2.500 h", "0.800", "sweep_decks.csv"]


def test_period_differences_against_a_hand_calculation(tmp_path, monkeypatch):
    # nand2_1_n11_f1: (1.1726 - 1.1725) / 1.1725 = +8.53e-05, (1.19 - 1.2) / 1.2 = -8.333e-03, 0 at held-out 65 C
    # nor3_1_n11_f1: (2.44 - 2.4) / 2.4 = +1.667e-02 at its one measured point
    periods = tables(section(swept(tmp_path, monkeypatch)))[3]

    assert periods[N11] == ["3", "-8.333e-03", "fit 70 C 1.8 V", "+0.000e+00", "1, 1, 1"]
    assert periods[NOR3] == ["1", "+1.667e-02", "fit 60 C 1.8 V", "+1.667e-02", "1, 0, 0"]


A, B, C, D = ("fit", 0.0, 1.65), ("fit", 10.0, 1.65), ("heldout", 5.0, 1.675), ("heldout", 15.0, 1.675)


@pytest.mark.parametrize("new, largest, at", [
    ({A: 1.03, B: 0.96}, -0.04, B),
    ({A: 0.96, B: 1.03}, -0.04, A),
    ({A: 1.05, B: 0.98}, 0.05, A),
    ({A: 0.98, B: 1.05}, 0.05, B),
], ids=["negative-second", "negative-first", "positive-first", "positive-second"])
def test_period_differences_pick_the_largest_magnitude_in_either_order(new, largest, at):
    found = figures.period_differences(new, {A: 1.0, B: 1.0})

    assert found["largest"] == pytest.approx(largest, rel=1e-12) and found["at"] == at


def test_period_differences_median_and_signs():
    # differences +0.01, +0.03, -0.02, 0: the median of four is (0 + 0.01) / 2
    old = {A: 2.0, B: 2.0, C: 2.0, D: 2.0}
    found = figures.period_differences({A: 2.02, B: 2.06, C: 1.96, D: 2.0}, old)

    assert found["median"] == pytest.approx(0.005, rel=1e-9)
    assert (found["compared"], found["positive"], found["negative"], found["zero"]) == (4, 2, 1, 1)


def test_period_differences_compare_only_points_of_both():
    found = figures.period_differences({A: 1.1, B: 1.0}, {A: 1.0, C: 1.0})

    assert found["compared"] == 1 and found["median"] == pytest.approx(0.1, rel=1e-9)


def test_period_differences_without_a_common_point_fail():
    with pytest.raises(ValueError, match="no point has a period in both sweeps"):
        figures.period_differences({A: 1.0}, {B: 1.0})


# pilot projection

SMALL_MENU = [N11, N21, NOR3, "nor3_1_n31_f1"]
SMALL_FIRST = {N11: 1000.0, N21: 3000.0, NOR3: 2000.0, "nor3_1_n31_f1": 5000.0}


def test_projection_of_a_small_menu_against_a_hand_calculation():
    # nand2_1: 400 s x (1 + 3000 / 1000); nor3_1: 1000 s x (1 + 5000 / 2000); 1600 s + 3500 s
    rows, total = figures.project_menu({N11: 400.0, NOR3: 1000.0}, SMALL_FIRST, SMALL_MENU)

    assert total == pytest.approx(5100.0, rel=1e-12)
    assert [(row["candidate"], row["pilot"]) for row in rows] == [(N11, N11), (N21, N11), (NOR3, NOR3),
                                                                  ("nor3_1_n31_f1", NOR3)]
    assert [row["ratio"] for row in rows] == pytest.approx([1.0, 3.0, 1.0, 2.5], rel=1e-12)
    assert [row["seconds"] for row in rows] == pytest.approx([400.0, 1200.0, 1000.0, 2500.0], rel=1e-12)


@pytest.mark.parametrize("pilot, first, match", [
    ({N11: 400.0}, SMALL_FIRST, "new core time of nor3_1_n11_f1 is None"),
    ({N11: 400.0, NOR3: 0.0}, SMALL_FIRST, "new core time of nor3_1_n11_f1 is 0.0"),
    ({N11: 400.0, NOR3: math.nan}, SMALL_FIRST, "new core time of nor3_1_n11_f1 is nan"),
    ({N11: 400.0, NOR3: 1000.0}, {**SMALL_FIRST, N21: -1.0}, "first-sweep core time of nand2_1_n21_f1 is -1.0"),
    ({N11: 400.0, NOR3: 1000.0}, {name: value for name, value in SMALL_FIRST.items() if name != NOR3},
     "first-sweep core time of nor3_1_n11_f1 is None"),
], ids=["no-pilot", "zero-pilot", "nan-pilot", "negative-first", "no-first"])
def test_projection_fails_without_every_figure(pilot, first, match):
    with pytest.raises(ValueError, match=match):
        figures.project_menu(pilot, first, SMALL_MENU)


def test_projection_lines_of_the_whole_menu():
    # first-sweep core time 100 s x N x F; each cell's ratios 1 + 21/11 + 31/11 + 2 + 4 = 129/11, and each
    # N = 11, F = 1 candidate took 3600 s + 360 s, so the menu takes 6 x 3960 s x 129 / 11 = 278640 s = 77.40 h
    first = {candidate.name: {"seconds": 100.0 * candidate.stages * candidate.fanout} for candidate in menu()}
    bases = [name for name in first if name.endswith("_n11_f1")]
    lines = figures.projection_lines(dict.fromkeys(bases, 3600.0), dict.fromkeys(bases, 360.0), first)

    assert any("The projected 77.40 core-hours stand against the target of 16." in line for line in lines)
    assert table_rows(lines)["nor3_1_n11_f4"] == [NOR3, "1.100 h", "4.000", "4.400 h"]
    assert len(table_rows(lines)) == 31


def test_projection_waits_for_every_cell(tmp_path, monkeypatch):
    lines = section(swept(tmp_path, monkeypatch))

    assert lines[-2] == ("The projection of the menu needs the new core time of every cell's N = 11, F = 1 "
                         "candidate, sweep and qualification decks, and lacks that of a21oi_1_n11_f1, "
                         "mux2i_1_n11_f1, nand2_4_n11_f1, o21ai_2_n11_f1.")


def test_projection_waits_for_a_qualification_time(tmp_path, monkeypatch):
    first = {candidate.name: {"seconds": 100.0} for candidate in menu()}
    bases = [name for name in first if name.endswith("_n11_f1")]
    times = dict.fromkeys(bases, 3600.0)

    lines = figures.projection_lines(times, {name: 360.0 for name in bases if name != N11}, first)

    assert lines[-2].endswith("and lacks that of nand2_1_n11_f1.")


# menu totals

def test_menu_totals_against_a_hand_sum(tmp_path, monkeypatch):
    # core time: 2700 s + 7200 s of sweep decks, 360 s + 720 s of qualification decks, 10980 s = 3.05 h, / 8 cores
    # wall time: 1200 s + 2400 s + 3600 s = 2.00 h, of which 1200 s + 3600 s on 8 cores
    lines = section(swept(tmp_path, monkeypatch))

    assert ("2 of the 30 candidates on the menu are swept. Their sweep decks took 2.75 h of core time, and the "
            "qualification decks of 2 of the 2 candidates in results/frequencies.csv took 0.30 h. The 3.05 "
            "core-hours in all stand against the target of 16 core-hours (2 h on 8 cores) and would take 0.38 h "
            "on 8 busy cores.") in lines
    assert ("The 3 sweep commands of results/sweep_runs.csv took 2.00 h of wall time in all, 1.33 h of it in "
            "commands given 8 cores. Commands that ran at the same time overlap, so the sum is an upper bound on "
            "their elapsed time.") in lines


def test_qualification_time_without_every_cache_entry_is_not_known(tmp_path, monkeypatch):
    root = swept(tmp_path, monkeypatch)
    (root / "build" / "cache" / "22" / f"{'2' * 64}.json").unlink()

    lines = section(root)

    assert tables(lines)[1][N11][-2:] == ["not known, cache entries of 2 of 3 decks", "0 of 2"]
    assert any("the qualification decks of 1 of the 2 candidates in results/frequencies.csv took 0.20 h (not known "
               "for nand2_1_n11_f1)." in line for line in lines)


@pytest.mark.parametrize("entry, match", [
    ("{", "no run time in the cache entry"),
    ({"key": "2" * 64}, "no run time in the cache entry"),
    ({"key": "2" * 64, "seconds": "slow"}, "no run time in the cache entry"),
    ({"key": "2" * 64, "seconds": 0}, "positive run time"),
    ({"key": "3" * 64, "seconds": 120.0}, "not the entry of deck 222222222222"),
    ([120.0], "no run time in the cache entry"),
    ({"key": "2" * 64, "seconds": 120.0, "cpu_seconds": "fast"}, "no run time in the cache entry"),
    ({"key": "2" * 64, "seconds": 120.0, "cpu_seconds": 0}, "CPU time 0 is not a positive number"),
    ({"key": "2" * 64, "seconds": 120.0, "cpu_seconds": -1.0}, "CPU time -1.0 is not a positive number"),
    ({"key": "2" * 64, "seconds": 120.0, "cpu_seconds": "nan"}, "CPU time 'nan' is not a positive number"),
], ids=["garbled", "no-seconds", "text-seconds", "zero-seconds", "other-key", "list", "text-cpu", "zero-cpu",
        "negative-cpu", "nan-cpu"])
def test_garbled_cache_entry_of_a_qualification_deck_fails(tmp_path, monkeypatch, entry, match):
    root = swept(tmp_path, monkeypatch)
    path = root / "build" / "cache" / "22" / f"{'2' * 64}.json"
    path.write_text(entry if isinstance(entry, str) else json.dumps(entry))

    with pytest.raises(ValueError, match=match):
        section(root)


@pytest.mark.parametrize("text", ["", "20 min", "nan", "-5"])
def test_sweep_totals_refuse_a_garbled_wall_time(tmp_path, monkeypatch, text):
    root = swept(tmp_path, monkeypatch)
    edit(root / "results" / "sweep_runs.csv", ",2400,\n", f",{text},\n")

    with pytest.raises(ValueError, match="sweep_runs.csv line 3: wall time"):
        section(root)


def test_sweep_totals_refuse_a_run_log_without_commands(tmp_path, monkeypatch):
    root = swept(tmp_path, monkeypatch)
    runs = root / "results" / "sweep_runs.csv"
    runs.write_text(runs.read_text().splitlines()[0] + "\n")

    with pytest.raises(ValueError, match="records no sweep command"):
        section(root)


def test_sweep_totals_refuse_a_command_of_the_first_sweep(tmp_path, monkeypatch):
    root = swept(tmp_path, monkeypatch)
    runs = root / "results" / "sweep_runs.csv"
    runs.write_text(runs.read_text() + (root / "first" / "sweep_runs.csv").read_text().splitlines()[1] + ",1\n")

    with pytest.raises(ValueError, match="sweep_runs.csv line 5: the command of 2026-12-19 .* is one of the first "
                                         "sweep's, whose rows stay at commit 15bb209"):
        section(root)


# the first sweep's tables

def test_first_sweep_at_its_commit_against_its_records(checkout):
    # a21oi_1_n11_f4: its two deck rows, 8924.284 s + 9755.547 s
    # nand2_1_n11_f1: carried over, 5.64 s x 163 points + 11.2 s x 3 decks = 952.92 s, printed as 0.26 h
    # the menu: 77.68 core-hours as the plan states it, with carried rows rounded to 0.01 h
    first = figures.first_sweep(figures.history(checkout))

    assert sorted(first) == sorted(candidate.name for candidate in menu())
    assert all(entry["points"] == 163 and len(entry["periods"]) == 163 for entry in first.values())
    assert first["a21oi_1_n11_f4"]["seconds"] == pytest.approx(18679.831, abs=1e-6)
    assert first["a21oi_1_n11_f4"]["source"] == "sweep_decks.csv"
    assert first[N11]["seconds"] == pytest.approx(952.92, abs=1e-6) and first[N11]["decks"] == 3
    assert first[N11]["source"] == "sweep_decks_carried.csv, as printed at commit c0c7158"
    assert sum(entry["seconds"] for entry in first.values()) / 3600 == pytest.approx(77.68, abs=0.015)
    assert first[N11]["periods"][("fit", 60.0, 1.8)] == pytest.approx(1.1727e-9, rel=1e-3)


def test_first_sweep_at_a_missing_commit_fails(checkout):
    read = figures.history(checkout, "0" * 40)

    with pytest.raises(ValueError, match=f"results/frequencies.csv at commit {'0' * 40} cannot be read"):
        figures.first_sweep(read)


def test_first_sweep_outside_a_checkout_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("TVFIT_ROOT", str(tmp_path))
    monkeypatch.setattr(figures, "load_seconds", lambda candidate, step: 1.0)
    shutil.copytree(TWO_SWEPT, tmp_path / "results")

    with pytest.raises(ValueError, match="results/frequencies.csv at commit 15bb209 cannot be read"):
        figures.sweep_section(tmp_path)


CARRIED_ROW = "1,10.0,1200.00,0.3,0.3,1.00,c0c7158"


@pytest.mark.parametrize("table, old, new, match", [
    ("frequencies.csv", "acceptance,reason\n", "acceptance,reason,step_difference\n", "line 1: the header is"),
    ("frequencies.csv", ",1.2e-09,", ",fast,", "line 3: period 'fast' is not a number"),
    ("frequencies.csv", ",1.2e-09,", ",-1.2e-09,", "line 3: period '-1.2e-09' is not positive"),
    ("frequencies.csv", "nand2_1_n11_f1,fit,70,", "nand2_1_n11_f1,fit,60,", "line 3: .* is listed twice"),
    ("frequencies.csv", ",2.0e-09,", ",,", "line 5: a row needs a period or a reason"),
    ("sweep_decks.csv", ",9000.000,", ",0,", "line 2: run time '0' is not a positive number"),
    ("sweep_decks.csv", ",3,9000.000,", ",three,9000.000,", "line 2: points 'three'"),
    ("sweep_decks_carried.csv", CARRIED_ROW, CARRIED_ROW.replace(",1.00,", ",1.10,"),
     "line 2: the time per point and model load give 1.0028 h, which differs from the core time 1.10 h"),
    ("sweep_decks_carried.csv", CARRIED_ROW, CARRIED_ROW.replace(",1200.00,", ",1200 s,"), "time_per_point_s"),
    ("sweep_decks_carried.csv", CARRIED_ROW, CARRIED_ROW.replace("1,", "2,", 1), "2 sweep decks but 1 keys"),
    ("sweep_decks_carried.csv", "f" * 64, "e" * 64, "the carried-over row of nand2_1_n11_f1 names 1 deck"),
    ("sweep_decks_carried.csv", "nand2_1_n11_f1,", "nand2_4_n11_f1,", "given for nand2_4_n11_f1"),
], ids=["frequency-header", "frequency-period", "frequency-negative", "frequency-twice", "frequency-neither",
        "decks-seconds", "decks-points", "carried-core-time", "carried-figure", "carried-decks", "carried-keys",
        "carried-stale"])
def test_garbled_first_sweep_table_fails(tmp_path, monkeypatch, table, old, new, match):
    root = swept(tmp_path, monkeypatch)
    edit(root / "first" / table, old, new)

    with pytest.raises(ValueError, match=match):
        section(root)


def test_first_sweep_without_run_times_of_a_candidate_fails(tmp_path, monkeypatch):
    root = swept(tmp_path, monkeypatch)
    path = root / "first" / "sweep_decks.csv"
    path.write_text(path.read_text().splitlines()[0] + "\n")

    with pytest.raises(ValueError, match=f"{NOR3} has no run times at commit 15bb209"):
        section(root)


def test_candidate_missing_from_the_first_sweep_fails(tmp_path, monkeypatch):
    root = swept(tmp_path, monkeypatch)
    for name in ("frequencies.csv", "sweep_decks.csv"):
        path = root / "first" / name
        path.write_text("".join(line for line in path.read_text().splitlines(True) if not line.startswith(NOR3)))

    with pytest.raises(ValueError, match=f"{NOR3} has no rows in the first sweep at commit 15bb209"):
        section(root)


@pytest.mark.parametrize("table", ["frequencies.csv", "sweep_decks.csv", "sweep_decks_carried.csv",
                                   "sweep_runs.csv"])
def test_missing_first_sweep_table_fails(tmp_path, monkeypatch, table):
    root = swept(tmp_path, monkeypatch)
    (root / "first" / table).unlink()

    with pytest.raises(FileNotFoundError):
        section(root)


# qualification in progress

UNFINISHED = (f"{N21},estimate,2e-12,0.0001,60,1.8,1.3e-09,,,,,,{'e' * 64},rule,,,\n"
              f"{N21},settled,2e-12,1e-05,60,1.8,,,,,,loop=0.003 n1=1.0,{'f' * 64},rule,,,\n")
IN_PROGRESS = (f"Qualification in progress, with the rows of the finished qualification decks in "
               f"results/qualification.csv and not counted above: {N21}.")


def test_sweep_section_names_a_qualification_in_progress(tmp_path, monkeypatch):
    root = swept(tmp_path, monkeypatch)
    before = section(root)
    table = root / "results" / "qualification.csv"
    table.write_text(table.read_text() + UNFINISHED)

    lines = section(root)
    index = lines.index(IN_PROGRESS)
    assert lines[:index] + lines[index + 2:] == before


def test_unqualified_candidate_is_not_in_progress(tmp_path, monkeypatch):
    text = "\n".join(section(swept(tmp_path, monkeypatch, CASES / "records_with_unswept_candidate")))

    assert "Not swept, because no step qualified: nand2_1_n21_f1." in text
    assert "in progress" not in text


@pytest.mark.parametrize("old, new, count, match", [
    (",4e-12,0\n", ",,\n", 3, f"no single qualified step of {N11}, which results/frequencies.csv records as swept"),
    (",4e-12,0\n", ",4e-12,0\nnand2_1_n11_f1,pair,2e-12,1e-05,60,1.8,1.17e-09,,,,,,q,rule,,2e-12,0\n", 1,
     f"no single qualified step of {N11}"),
    (",4e-12,0\n", ",4e-12,1\n", 1, f"no single qualified step of {N11}"),
    ("nand2_1_n11_f1,", "nand2_1_n11_f2,", 3, f"no single qualified step of {N11}"),
    (",4e-12,0\n", ",4ps,0\n", 1, "qualification.csv line 2: qualified_step_s '4ps' is not a number"),
    (",4e-12,0\n", ",0,0\n", 1, "qualification.csv line 2: qualified_step_s '0' is not positive"),
    (",4e-12,0\n", ",4e-12,2\n", 1, "qualification.csv line 2: settle '2' is neither 0 nor 1"),
    (",4e-12,0\n", ",4e-12,\n", 1, "qualification.csv line 2: a qualified step and its settling choice"),
    (",4e-12,0\n", ",4e-12,0,extra\n", 1, "qualification.csv line 2: expected 17 fields"),
    (",settle\n", ",choice\n", 1, r"columns \['settle'\] are missing"),
], ids=["in-progress", "two-steps", "two-choices", "no-rows", "garbled", "zero", "garbled-settle", "no-settle",
        "extra-field", "no-column"])
def test_sweep_section_refuses_a_swept_candidate_without_one_step(tmp_path, monkeypatch, old, new, count, match):
    root = swept(tmp_path, monkeypatch)
    edit(root / "results" / "qualification.csv", old, new, count)

    with pytest.raises(ValueError, match=match):
        section(root)


# deck times

D_ROW = f"{NOR3},{'d' * 64},4,5400.000,,2026-12-21\n"


@pytest.mark.parametrize("old, new, match", [
    ("d" * 64, "d" * 63, "not a SHA-256"),
    ("d" * 64, "D" * 64, "not a SHA-256"),
    (",4,5400.000", ",0,5400.000", "points"),
    (",4,5400.000", ",one,5400.000", "points"),
    ("5400.000", "nan", "run time"),
    ("5400.000", "-5400", "run time"),
    ("5400.000", "0", "run time"),
    ("5400.000", "", "run time"),
    ("5400.000,,2026-12-21\n", "5400.000,,21/12/2026\n", "date"),
    ("5400.000,,2026-12-21\n", "5400.000,,2026-12-21,extra\n", "fields"),
    ("5400.000,,2026-12-21\n", "5400.000,,\n", "date"),
    ("5400.000,,2026-12-21\n", "5400.000,2026-12-21\n", "fields"),
    ("5400.000,,", "5400.000,nan,", "CPU time"),
    ("5400.000,,", "5400.000,0,", "CPU time"),
    ("5400.000,,", "5400.000,-1.5,", "CPU time"),
    ("5400.000,,", "5400.000,slow,", "CPU time"),
    ("candidate,key,", "candidate,deck,", "columns"),
    (D_ROW, D_ROW.replace(NOR3, N11).replace("d" * 64, "b" * 64), "listed twice"),
])
def test_sweep_section_refuses_a_garbled_deck_row(tmp_path, monkeypatch, old, new, match):
    root = swept(tmp_path, monkeypatch)
    edit(root / "results" / "sweep_decks.csv", old, new)

    with pytest.raises(ValueError, match=match):
        section(root)


@pytest.mark.parametrize("table", ["frequencies.csv", "qualification.csv", "sweep_decks.csv", "sweep_runs.csv"])
def test_sweep_section_refuses_a_missing_table(tmp_path, monkeypatch, table):
    root = swept(tmp_path, monkeypatch)
    (root / "results" / table).unlink()

    with pytest.raises(FileNotFoundError, match=f"{table} is missing"):
        section(root)


def test_sweep_section_refuses_a_candidate_without_deck_rows(tmp_path, monkeypatch):
    root = swept(tmp_path, monkeypatch)
    edit(root / "results" / "sweep_decks.csv", D_ROW, "")
    edit(root / "results" / "sweep_decks.csv", f"{NOR3},{'e' * 64},2,1800.000,,2026-12-21\n", "")

    with pytest.raises(ValueError, match=f"{NOR3} has no row in results/sweep_decks.csv"):
        section(root)


def test_sweep_section_refuses_a_deck_missing_from_the_table(tmp_path, monkeypatch):
    root = swept(tmp_path, monkeypatch)
    edit(root / "results" / "sweep_decks.csv", f"{N11},{'c' * 64},2,900.000,,2026-12-21\n", "")

    with pytest.raises(ValueError, match=f"{N11} names 0 deck.* and lacks 1"):
        section(root)


def test_sweep_section_refuses_rows_of_a_candidate_not_swept(tmp_path, monkeypatch):
    root = swept(tmp_path, monkeypatch)
    edit(root / "results" / "sweep_decks.csv", D_ROW, D_ROW + D_ROW.replace(NOR3, "nor3_1_n21_f1").replace("d", "9"))

    with pytest.raises(ValueError, match="nor3_1_n21_f1, which results/frequencies.csv does not record as swept"):
        section(root)


# rows the sweep refuses

def extra_column(text: str) -> str:
    return text.replace("\n", ",note\n")


@pytest.mark.parametrize("table, old, new, match", [
    ("frequencies.csv", f"{N11},fit,60,", f"{N11},fit,hot,", "line 2: temperature 'hot' is not a number"),
    ("frequencies.csv", ",rule,,1.4e-04\n", ",rule,\n", "line 6: expected 11 fields"),
    ("frequencies.csv", None, None, "line 1: the header is .*,note, not "),
    ("qualification.csv", ",1.17e-09,,", ",fast,,", "line 2: period_s 'fast' is not a number"),
    ("qualification.csv", f"{NOR3},estimate,2e-12,", f"{NOR3},estimate,0,", "line 5: step '0' is not positive"),
    ("qualification.csv", ",1.17e-09,,", ",,,", "line 2: a row needs a period"),
    ("qualification.csv", f"{NOR3},estimate,", f"{NOR3},warm,", "line 5: run 'warm' is not one of"),
    ("qualification.csv", None, None, "line 1: the header is .*,note, not "),
    ("sweep_decks.csv", f"{N11},{'c' * 64}", f"nand2_1_n011_f1,{'c' * 64}",
     f"line 3: candidate 'nand2_1_n011_f1' is written {N11}"),
    ("sweep_decks.csv", f"{'c' * 64},2,900.000,,2026-12-21", f"{'c' * 64},2,900.000,,20261221",
     "line 3: date '20261221' is not YYYY-MM-DD"),
    ("sweep_decks.csv", None, None, "line 1: the header is .*,note, not "),
    ("sweep_runs.csv", f"2026-12-21,{NOR3},", f"21.12.2026,{NOR3},", "line 3: date '21.12.2026' is not YYYY-MM-DD"),
    ("sweep_runs.csv", f"2026-12-21,{NOR3},", f"2026-W51-1,{NOR3},", "line 3: date '2026-W51-1' is not YYYY-MM-DD"),
    ("sweep_runs.csv", f"{NOR3},2,6,", f"{NOR3},0,6,", "line 3: workers and cores must be at least 1"),
    ("sweep_runs.csv", f"{NOR3},2,6,", f"{NOR3},2,six,", "line 3: cores 'six' is not a whole number"),
    ("sweep_runs.csv", f",{NOR3},", ",nor3_1_n011_f1,", f"line 3: candidate 'nor3_1_n011_f1' is written {NOR3}"),
    ("sweep_runs.csv", None, None, "line 1: the header is .*,note, not "),
], ids=["frequency-temperature", "frequency-short-row", "frequency-header", "qualification-period",
        "qualification-step", "qualification-neither", "qualification-run", "qualification-header",
        "decks-candidate", "decks-basic-date", "decks-header", "runs-date", "runs-week-date", "runs-workers",
        "runs-cores", "runs-candidate", "runs-header"])
def test_sweep_section_refuses_every_row_that_the_sweep_refuses(tmp_path, monkeypatch, table, old, new, match):
    root = swept(tmp_path, monkeypatch)
    path = root / "results" / table
    if old is None:
        path.write_text(extra_column(path.read_text()))
    else:
        edit(path, old, new)

    with pytest.raises(ValueError, match=f"{table} {match}"):
        section(root)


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


def test_ci_run_prints_the_commit_line_first(tmp_path, checkout):
    root = checkout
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



# characterisation times

def library_report(tmp_path, cpu: bool) -> Path:
    run = {"workers": 2, "cores": 6, "decks_run": 10, "decks_cached": 2, "seconds": 300.0, "cache": True}
    entry = {"corner_seconds": {"tt_025C_1v80": 120.0, "tt_120C_1v65": 150.0}, "max_load_f": 5e-14,
             "slews_s": [1e-11] * 8, "loads_f": [1e-15] * 8, "refinement": [], "corners": {}}
    if cpu:
        run.update({"cpu_seconds": 410.0, "decks_without_cpu": 0})
        entry["corner_cpu_seconds"] = {"tt_025C_1v80": 190.0, "tt_120C_1v65": 220.0}
    path = tmp_path / "build" / "lib" / "report.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps({"corners": ["tt_025C_1v80", "tt_120C_1v65"], "cells": {NAND2: entry},
                                "left_out": [], "run": run}))
    return tmp_path


def test_library_section_gives_wall_and_cpu_time_of_each_corner(tmp_path):
    lines = figures.library_section(library_report(tmp_path, cpu=True))
    rows = tables(lines)[0]

    assert rows["cell"][:3] == ["corner", "characterisation time", "CPU time"]
    assert rows[NAND2] == ["tt_025C_1v80", "120 s", "190 s", "50 fF", "8 x 8",
                           "tt_120C_1v65", "150 s", "220 s", "50 fF", "8 x 8"]
    assert "300 s of wall time in all and 410 s of ngspice CPU time." in lines[3]


def test_library_section_of_a_report_without_cpu_time_says_so(tmp_path):
    lines = figures.library_section(library_report(tmp_path, cpu=False))

    assert tables(lines)[0][NAND2][2] == "not recorded"
    assert "300 s of wall time in all and no CPU time recorded." in lines[3]


# candidates cut short mid-sweep

PARTIAL_ROWS = (f"nor3_1_n21_f1,fit,60,1.8,4.1e8,2.44e-09,2e-12,{'7' * 64},rule,,1.4e-04\n"
                f"nor3_1_n21_f1,fit,70,1.8,4.0e8,2.50e-09,2e-12,{'7' * 64},rule,,1.4e-04\n")
PARTIAL_DECK = f"nor3_1_n21_f1,{'7' * 64},4,3600.000,,2026-12-21\n"


def partly_swept(tmp_path, monkeypatch) -> Path:
    root = swept(tmp_path, monkeypatch)
    header = (root / "results" / "frequencies.csv").read_text().splitlines()[0]
    (root / "results" / "sweep_partial.csv").write_text(header + "\n" + PARTIAL_ROWS)
    edit(root / "results" / "sweep_decks.csv", D_ROW, D_ROW + PARTIAL_DECK)
    return root


def test_partly_swept_candidate_is_listed_and_not_counted(tmp_path, monkeypatch):
    lines = section(partly_swept(tmp_path, monkeypatch))

    assert ("Partly swept, with the rows of their finished decks in results/sweep_partial.csv and not counted above: "
            "nor3_1_n21_f1 (1 deck(s), 2 points, 1.00 h).") in lines
    assert any("Their sweep decks took 2.75 h of core time" in line for line in lines)
    assert all("nor3_1_n21_f1" not in table for table in tables(lines)[:4])


def test_partly_swept_candidate_needs_its_deck_rows(tmp_path, monkeypatch):
    root = partly_swept(tmp_path, monkeypatch)
    edit(root / "results" / "sweep_decks.csv", PARTIAL_DECK, "")

    with pytest.raises(ValueError, match="gives 0 deck.* of the partly swept nor3_1_n21_f1, whose rows in "
                                         "results/sweep_partial.csv come from 1"):
        section(root)


def test_garbled_partial_table_fails_the_figures(tmp_path, monkeypatch):
    root = partly_swept(tmp_path, monkeypatch)
    edit(root / "results" / "sweep_partial.csv", "4.1e8,2.44e-09", "4.1e8,2.44e-0x")

    with pytest.raises(ValueError, match="sweep_partial.csv"):
        section(root)


# command and records commit of the whole file

def no_sections(monkeypatch, root: Path) -> None:
    monkeypatch.setenv("TVFIT_ROOT", str(root))
    for name in ("sweep_section", "library_section", "leakage_section", "signoff_section"):
        monkeypatch.setattr(figures, name, lambda root: [])


def git(folder: Path, *arguments: str) -> str:
    return subprocess.run(["git", "-C", str(folder), *arguments], capture_output=True, text=True,
                          check=True).stdout.strip()


RECORDS = ["results/frequencies.csv", "results/qualification.csv", "results/sweep_decks.csv",
           "results/sweep_partial.csv", "results/sweep_runs.csv"]


def test_figures_name_their_command_and_the_commit_of_the_records(monkeypatch, checkout):
    root = checkout
    no_sections(monkeypatch, root)
    command = "python3 -m crossring_tvfit figures --output doc/figures.rst"
    lines = figures.render(command=command).splitlines()
    rows = table_rows(lines)

    assert lines[3] == f".. generated by {command}"
    assert rows["command"] == [f"``{command}``"]
    assert rows["records"] == [", ".join(RECORDS)]
    assert rows["records commit"] == [f"``{git(root, 'log', '-1', '--format=%H', '--', *RECORDS)}``"]


def test_figures_command_writes_its_own_command_line(tmp_path, monkeypatch, checkout):
    no_sections(monkeypatch, checkout)
    output = tmp_path / "figures.rst"
    monkeypatch.setattr(sys, "argv", ["tvfit", "figures", "--output", str(output)])

    assert cli.main() == 0
    lines = output.read_text().splitlines()
    assert lines[3] == f".. generated by python3 -m crossring_tvfit figures --output {output}"
    assert table_rows(lines)["command"] == [f"``python3 -m crossring_tvfit figures --output {output}``"]


def test_figures_name_the_commit_of_the_ci_run(tmp_path, monkeypatch, checkout):
    no_sections(monkeypatch, checkout)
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


def test_figures_fail_without_git(tmp_path, monkeypatch, checkout):
    no_sections(monkeypatch, checkout)
    monkeypatch.setenv("PATH", str(tmp_path))

    with pytest.raises(ValueError, match="git is not installed, so the commit of the records is not known"):
        figures.render(command="tvfit figures")


def test_figures_fail_when_git_fails(tmp_path, monkeypatch, checkout):
    no_sections(monkeypatch, checkout)
    stand_in = tmp_path / "git"
    stand_in.write_text("#!/bin/sh\necho 'fatal: detected dubious ownership' >&2\nexit 128\n")
    stand_in.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tmp_path}:/usr/bin:/bin")

    with pytest.raises(ValueError, match="git rev-parse --show-toplevel failed in .*: fatal: detected dubious"):
        figures.render(command="tvfit figures")
