import re

import pytest
from liberty.parser import parse_liberty

from crossring_tvfit import kit
from crossring_tvfit.cells import cell, when_expression
from crossring_tvfit.charlib import LEAKAGE_GMIN, leakage_job_for
from crossring_tvfit.corners import CI_CORNERS, parse_corner
from crossring_tvfit.libheader import header_from_group
from crossring_tvfit.pool import Job, Pool

from conftest import RECORDS

pytestmark = pytest.mark.library

CURRENT = 1e-6
SECOND_GMIN = 1e-24
STATES = ["!A&!B", "!A&B", "A&!B", "A&B"]


# the library that make library wrote in the project folder the suite started from, read and never written
def _library(corner):
    path = RECORDS / "build" / "lib" / corner.name / f"tvfit_{corner.name}.lib"
    assert path.is_file(), f"{path} is missing: build the library first"
    library = parse_liberty(path.read_text())
    return library, header_from_group(library, path)


def _deck(corner, body: str, control: str, options: str = "") -> str:
    return "\n".join([
        f"* second simulation {corner.name}",
        f'.lib "{kit.models_lib()}" {corner.section}',
        f'.include "{kit.extracted_netlist("nand2_1")}"',
        f"vdd vdd 0 {corner.vdd}",
        body,
        options,
        ".control", "set num_threads=1", f"option temp={corner.temp}", control, "quit", ".endc", ".end", ""])


def _run(tmp_path, name, deck):
    entry = Pool(workers=1, use_cache=False, runs=tmp_path, quiet=True).run([Job(name, deck, {})])[name]
    assert "failed" not in entry and entry["returncode"] == 0, entry
    return (tmp_path / name / "ngspice.log").read_text()


def _value(log: str, name: str) -> float:
    found = re.findall(rf"^{name}\s*=\s*([-+0-9.eE]+)", log, re.M)
    assert found, f"ngspice printed no {name}"
    return float(found[-1])


@pytest.mark.parametrize("corner", CI_CORNERS, ids=lambda corner: corner.name)
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_pin_capacitance_against_constant_current_charge(tmp_path, corner, edge):
    library, header = _library(corner)
    written = float(library.get_group("cell", "sky130_fd_sc_hd__nand2_1").get_group("pin", "A")[
        f"{edge}_capacitance"]) * header.capacitance_scale

    # a constant current slews pin A across the swing while B holds the output sensitive
    start, stop = (0.05, 0.95) if edge == "rise" else (0.95, 0.05)
    source = (f"iin 0 a {CURRENT}" if edge == "rise" else f"iin a 0 {CURRENT}")
    initial = "0" if edge == "rise" else f"{corner.vdd}"
    body = "\n".join([source, f"vb b 0 {corner.vdd}", "cload y 0 5f", f".ic v(a)={initial}",
                      f"xdut a b 0 0 vdd vdd y {cell('nand2_1').full_name}"])
    direction = "rise" if edge == "rise" else "fall"
    control = "\n".join([
        "tran 10p 20n 0 10p",
        f"meas tran t_start when v(a)={start * corner.vdd} {direction}=1",
        f"meas tran t_stop when v(a)={stop * corner.vdd} {direction}=1"])
    log = _run(tmp_path, f"cap_{edge}", _deck(corner, body, control))
    charged = CURRENT * (_value(log, "t_stop") - _value(log, "t_start")) / (0.9 * corner.vdd)

    assert written == pytest.approx(charged, rel=0.2), (
        f"{edge}_capacitance {written:.4g} F against {charged:.4g} F from a constant-current charge")


def _second_leakage(tmp_path, corner) -> dict[str, float]:
    """Supply power of every input state, averaged over a transient at SECOND_GMIN."""
    # one copy of the cell per state, each on its own supply source
    lines, measures = [], []
    full = cell("nand2_1").full_name
    for index, when in enumerate(STATES):
        levels = {name: 0.0 if f"!{name}" in when.split("&") else corner.vdd for name in ("A", "B")}
        lines += [f"vs{index} s{index} 0 {corner.vdd}", f"va{index} a{index} 0 {levels['A']}",
                  f"vb{index} b{index} 0 {levels['B']}",
                  f"x{index} a{index} b{index} 0 0 s{index} s{index} y{index} {full}"]
        measures.append(f"meas tran supply{index} avg i(vs{index}) from=100n to=200n")
    control = "\n".join(["tran 1n 200n 0 1n"] + measures)
    log = _run(tmp_path, f"leakage_{corner.name}",
               _deck(corner, "\n".join(lines), control, f".option gmin={SECOND_GMIN:g}"))
    return {when: -_value(log, f"supply{index}") * corner.vdd for index, when in enumerate(STATES)}


def _leakage_misses(written: dict[str, float], simulated: dict[str, float]) -> list[str]:
    assert sorted(written) == sorted(simulated) == STATES
    return [f"leakage {when}: {written[when]:.4g} W written against {simulated[when]:.4g} W averaged over a transient"
            for when in STATES if written[when] != pytest.approx(simulated[when], rel=0.05)]


def _written_leakage(corner) -> dict[str, float]:
    library, header = _library(corner)
    return {str(group["when"]).strip('"'): float(group["value"]) * header.power_scale
            for group in library.get_group("cell", "sky130_fd_sc_hd__nand2_1").get_groups("leakage_power")}


def test_second_simulation_runs_far_below_the_product_gmin():
    assert SECOND_GMIN * 1000 <= LEAKAGE_GMIN


@pytest.mark.parametrize("corner", CI_CORNERS, ids=lambda corner: corner.name)
def test_leakage_against_transient_supply_current(tmp_path, corner):
    assert _leakage_misses(_written_leakage(corner), _second_leakage(tmp_path, corner)) == []


def test_leakage_of_nand2_1_with_both_inputs_low_at_25c():
    written = _written_leakage(parse_corner("tt_025C_1v80"))

    assert 0 < written["!A&!B"] < 0.1e-12


@pytest.mark.parametrize("corner", CI_CORNERS, ids=lambda corner: corner.name)
def test_second_simulation_refuses_leakage_at_default_gmin(tmp_path, corner):
    # the product's own deck with its gmin put back to ngspice's default of 1e-12 S
    job = leakage_job_for(cell("nand2_1"), corner)
    deck, count = re.subn(r"^\.option gmin=\S+$", ".option gmin=1e-12", job.deck, flags=re.M)
    assert count == 1
    job = Job("default_gmin", deck, job.extract, job.info)
    entry = Pool(workers=1, use_cache=False, runs=tmp_path, quiet=True).run([job])["default_gmin"]
    assert "failed" not in entry, entry
    written = {when_expression(state["levels"]): -entry["files"][state["raw"]]["values"]["i(vdd)"] * corner.vdd
               for state in job.info["states"]}

    assert len(_leakage_misses(written, _second_leakage(tmp_path, corner))) == 4
