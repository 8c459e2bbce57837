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
