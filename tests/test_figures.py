import pytest

from crossring_tvfit import figures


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


@pytest.mark.parametrize("section", [figures.sweep_section, figures.library_section, figures.signoff_section])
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
    results = tmp_path / "results"
    results.mkdir()
    (results / "qualification.csv").write_text(
        "candidate,step_s,temp_c,vdd_v,period_s,key,acceptance,reason,qualified_step_s\n"
        "nand2_1_n11_f1,1e-12,60,1.8,1.17e-09,q,rule,,1e-12\n"
        "nand2_1_n21_f1,2e-12,60,1.8,,q,rule,no oscillation,\n")
    (results / "frequencies.csv").write_text(
        "candidate,grid,temp_c,vdd_v,frequency_hz,period_s,step_s,key,acceptance,reason\n"
        f"nand2_1_n11_f1,fit,60,1.8,8.5e8,1.17e-09,1e-12,{'a' * 64},rule,\n"
        "nand2_1_n21_f1,fit,60,1.8,,,,,rule,no qualified step: no oscillation\n")
    (results / "sweep_runs.csv").write_text(
        "date,candidates,workers,cores,decks_run,decks_cached,wall_s\n2026-12-19,nand2_1_n11_f1,1,1,1,0,3\n")
    entry = figures.cache_path("a" * 64)
    entry.parent.mkdir(parents=True)
    entry.write_text('{"seconds": 3.0, "files": {"p0.raw": {}}}')

    text = "\n".join(figures.sweep_section(tmp_path))

    assert "1 of 1" in text and "2.00 s" in text
    assert "Not swept, because no step qualified: nand2_1_n21_f1." in text
