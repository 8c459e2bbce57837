import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from crossring_tvfit.frequency import check_readback, crossings
from crossring_tvfit.raw import Plot, RawFileError, find_plot, read_raw, require_stop_time

CASES = Path(__file__).parent / "cases"


def case_deck(name):
    return (CASES / "decks" / name).read_text()


NAMES = ["time", "v(a)", "v(b)", "v(t)", "v(vdd)"]

GOOD_DECK = case_deck("raw_reader_check.sp")

# the b source blows up near 0.11 ns and ngspice stops with "timestep too small"
ABORTED_DECK = case_deck("aborted_transient.sp")

REJECTED_DECK = case_deck("rejected_transient.sp")


def _run_ngspice(directory, name, deck):
    executable = shutil.which("ngspice")
    assert executable is not None, "ngspice is not on PATH; the raw reader cannot be checked"
    (directory / name).write_text(deck)
    return subprocess.run(
        [executable, "-n", "-b", name], cwd=directory, capture_output=True, text=True, check=False
    )


@pytest.fixture(scope="module")
def simulated(tmp_path_factory):
    directory = tmp_path_factory.mktemp("ngspice")
    _run_ngspice(directory, "good.cir", GOOD_DECK)
    _run_ngspice(directory, "aborted.cir", ABORTED_DECK)
    _run_ngspice(directory, "rejected.cir", REJECTED_DECK)
    return directory


def _write_binary(path, names, rows, flags="real", points=None):
    rows = np.asarray(rows, dtype="<f8")
    lines = [
        "Title: synthetic",
        "Date: none",
        "Plotname: Transient Analysis",
        f"Flags: {flags}",
        f"No. Variables: {len(names)}",
        f"No. Points: {len(rows) if points is None else points}",
        "Variables:",
    ]
    for index, name in enumerate(names):
        kind = "time" if name == "time" else "voltage"
        lines.append(f"\t{index}\t{name}\t{kind}")
    text = "\n".join(lines) + "\nBinary:\n"
    path.write_bytes(text.encode() + rows.tobytes())
    return path


# real ngspice output


def test_binary_raw_from_ngspice(simulated):
    plots = read_raw(simulated / "binary.raw")

    assert len(plots) == 1
    plot = plots[0]
    assert plot.title == "raw reader check"
    assert plot.plotname == "Transient Analysis"
    assert plot.flags == "real"
    assert plot.variables == NAMES
    time = plot.vector("time")
    assert time[0] == 0.0
    assert time[-1] == pytest.approx(2e-9, rel=1e-12)
    assert np.all(np.diff(time) >= 0)
    require_stop_time(plot, 2e-9)

    rising, falling = crossings(time, plot.vector("V(A)"), 0.9)
    np.testing.assert_allclose(rising, [0.125e-9, 1.125e-9], rtol=1e-9)
    np.testing.assert_allclose(falling, [0.575e-9, 1.575e-9], rtol=1e-9)
    assert check_readback(60.0, 1.8, plot.vector("v(t)"), plot.vector("v(vdd)")) is None
    assert check_readback(27.0, 1.8, plot.vector("v(t)"), plot.vector("v(vdd)")) is not None


def test_ascii_raw_matches_binary(simulated):
    binary = read_raw(simulated / "binary.raw")[0]
    ascii_plots = read_raw(simulated / "ascii.raw")

    assert len(ascii_plots) == 1
    plot = ascii_plots[0]
    assert plot.variables == NAMES
    for name in NAMES:
        np.testing.assert_allclose(plot.vector(name), binary.vector(name), rtol=1e-14, atol=1e-25)


def test_appended_plots(simulated):
    plots = read_raw(simulated / "appended.raw")

    names = [plot.plotname for plot in plots]
    assert names == ["Transient Analysis", "Transient Analysis", "Operating Point"]
    assert plots[0].vector("time")[-1] == pytest.approx(2e-9, rel=1e-12)
    assert plots[1].vector("time")[-1] == pytest.approx(1e-9, rel=1e-12)
    # ngspice writes the scale of a plot first even when not asked for, and an
    # operating point has no time, so its first node takes that place
    assert plots[2].variables == ["v(vdd)", "v(a)", "v(b)"]
    assert plots[2].vector("v(vdd)").tolist() == [1.8]
    assert find_plot(plots, "operating") is plots[2]
    with pytest.raises(RawFileError, match="2 plots"):
        find_plot(plots, "Transient")


def test_aborted_transient_is_caught_by_stop_time(simulated):
    plot = find_plot(read_raw(simulated / "aborted.raw"), "Transient")
    with pytest.raises(RawFileError, match="cut short"):
        require_stop_time(plot, 2e-9)


def test_write_after_rejected_analysis_raises(simulated):
    with pytest.raises(RawFileError, match="complex data not supported"):
        read_raw(simulated / "rejected.raw")


# bad files


def test_missing_file(tmp_path):
    with pytest.raises(RawFileError, match="no such raw file"):
        read_raw(tmp_path / "absent.raw")


def test_empty_file(tmp_path):
    path = tmp_path / "empty.raw"
    path.write_bytes(b"")
    with pytest.raises(RawFileError, match="empty"):
        read_raw(path)


def test_truncated_ngspice_binary(simulated, tmp_path):
    content = (simulated / "binary.raw").read_bytes()
    path = tmp_path / "cut.raw"
    path.write_bytes(content[:-5])
    with pytest.raises(RawFileError, match="truncated"):
        read_raw(path)


def test_truncated_ngspice_ascii(simulated, tmp_path):
    lines = (simulated / "ascii.raw").read_text().splitlines(keepends=True)
    path = tmp_path / "cut.raw"
    path.write_text("".join(lines[:-4]))
    with pytest.raises(RawFileError, match="values section"):
        read_raw(path)


def test_binary_size_one_byte_short(tmp_path):
    rows = [[0.0, 1.0], [1e-12, 2.0]]
    path = _write_binary(tmp_path / "exact.raw", ["time", "v(a)"], rows)
    assert read_raw(path)[0].vector("v(a)").tolist() == [1.0, 2.0]

    path.write_bytes(path.read_bytes()[:-1])
    with pytest.raises(RawFileError, match="truncated"):
        read_raw(path)


@pytest.mark.parametrize(
    "old, new, message",
    [
        (b"No. Points: ", b"No. Pints: ", "cannot parse header line"),
        (b"No. Points: 2", b"No. Points: x2", "cannot parse 'No. Points"),
        (b"Flags: real", b"Flags real", "cannot parse header line"),
        (b"\t1\tv(a)\tvoltage", b"\tone\tv(a)\tvoltage", "cannot parse variable line"),
        (b"No. Variables: 2\n", b"", "missing 'No. Variables'"),
        (b"No. Points: 2\n", b"", "missing 'No. Points'"),
        (b"Variables:\n\t0\ttime\ttime\n\t1\tv(a)\tvoltage\n", b"", "missing 'Variables:'"),
    ],
)
def test_garbled_header(tmp_path, old, new, message):
    path = _write_binary(tmp_path / "good.raw", ["time", "v(a)"], [[0.0, 1.0], [1e-12, 2.0]])
    content = path.read_bytes()
    assert read_raw(path)

    assert old in content
    path.write_bytes(content.replace(old, new, 1))
    with pytest.raises(RawFileError, match=message):
        read_raw(path)


def test_garbled_ngspice_header(simulated, tmp_path):
    content = (simulated / "binary.raw").read_bytes()
    path = tmp_path / "garbled.raw"
    path.write_bytes(content.replace(b"Plotname:", b"Plotname\x00", 1))
    with pytest.raises(RawFileError, match="cannot parse header line"):
        read_raw(path)


def test_complex_flags(tmp_path):
    rows = [[1.0, 0.0, 1.0, 0.0]]
    path = _write_binary(tmp_path / "ac.raw", ["frequency", "v(a)"], rows, flags="complex", points=1)
    with pytest.raises(RawFileError, match="complex data not supported"):
        read_raw(path)


@pytest.mark.parametrize("bad", [np.nan, np.inf, -np.inf])
def test_non_finite_value(tmp_path, bad):
    path = _write_binary(tmp_path / "nan.raw", ["time", "v(a)"], [[0.0, 1.0], [1e-12, bad]])
    with pytest.raises(RawFileError, match="non-finite value in 'v\\(a\\)' at point 1"):
        read_raw(path)


def test_time_must_not_decrease(tmp_path):
    path = _write_binary(tmp_path / "back.raw", ["time", "v(a)"], [[0.0, 1.0], [2e-12, 1.0], [1e-12, 1.0]])
    with pytest.raises(RawFileError, match="time decreases after point 1"):
        read_raw(path)

    path = _write_binary(tmp_path / "flat.raw", ["time", "v(a)"], [[0.0, 1.0], [1e-12, 1.0], [1e-12, 1.0]])
    assert len(read_raw(path)[0].vector("time")) == 3


def test_bytes_after_binary_section(tmp_path):
    path = _write_binary(tmp_path / "long.raw", ["time", "v(a)"], [[0.0, 1.0], [1e-12, 2.0]])
    path.write_bytes(path.read_bytes() + b"\x01\x02\x03")
    with pytest.raises(RawFileError, match="do not start a new plot"):
        read_raw(path)


def test_missing_vector_names_present_ones():
    plot = Plot(title="t", plotname="Transient Analysis", flags="real", variables=["time", "v(a)"],
                data={"time": np.zeros(2), "v(a)": np.zeros(2)})
    with pytest.raises(RawFileError, match=r"no vector 'v\(b\)'; present: time, v\(a\)"):
        plot.vector("v(b)")


def test_find_plot_without_match():
    plot = Plot(title="t", plotname="Operating Point", flags="real", variables=["v(a)"],
                data={"v(a)": np.zeros(1)})
    with pytest.raises(RawFileError, match="plots present: 'Operating Point'"):
        find_plot([plot], "Transient")
