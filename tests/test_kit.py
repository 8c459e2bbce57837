import re
from pathlib import Path

import pytest

from crossring_tvfit import cells, kit, rings
from crossring_tvfit.corners import parse_corner
from crossring_tvfit.grids import (
    FAST,
    QUALIFICATION,
    REFERENCE,
    SLOW,
    Point,
    fit_grid,
    heldout_grid,
    period_model,
)
from crossring_tvfit.kit import KitError


@pytest.fixture
def fresh_area(monkeypatch):
    monkeypatch.setattr(kit, "_area_cache", {})


LEF_CASES = Path(__file__).parent / "cases" / "lef"


def fake_lef(tmp_path, text):
    folder = tmp_path / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lef"
    folder.mkdir(parents=True)
    (folder / "sky130_fd_sc_hd.lef").write_text(text)
    return tmp_path


# kit


def test_unknown_kit(monkeypatch):
    monkeypatch.setenv("PDK", "nokit")

    with pytest.raises(KitError, match="nokit"):
        kit.models_lib()


def test_pdk_root_unset(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)

    with pytest.raises(KitError, match="PDK_ROOT"):
        kit.models_lib()


def test_pdk_root_not_a_folder(monkeypatch, tmp_path):
    (tmp_path / "file").write_text("")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "file"))

    with pytest.raises(KitError, match="PDK_ROOT"):
        kit.kit_dir()


def test_pdk_root_without_kit(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.setenv("PDK", "sky130A")

    with pytest.raises(KitError, match=re.escape(str(tmp_path / "sky130A"))):
        kit.models_lib()


def test_kit_without_lef(monkeypatch, tmp_path, fresh_area):
    (tmp_path / "sky130A").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.setenv("PDK", "sky130A")

    with pytest.raises(KitError, match="LEF missing"):
        kit.cell_area("nand2_1")


def test_unknown_cell():
    with pytest.raises(KitError, match="nand9_9"):
        cells.cell("nand9_9")


def test_cell_by_full_name():
    assert cells.cell("sky130_fd_sc_hd__nand2_1") is cells.cell("nand2_1")


def test_nand2_area_from_lef(fresh_area):
    assert kit.cell_area("nand2_1") == pytest.approx(1.38 * 2.72, abs=1e-9)
    assert kit.cell_area("sky130_fd_sc_hd__nand2_1") == pytest.approx(1.38 * 2.72, abs=1e-9)


def test_area_of_cell_missing_from_lef(fresh_area):
    with pytest.raises(KitError, match="nand9_9"):
        kit.cell_area("nand9_9")


def test_macro_without_size_is_refused(monkeypatch, tmp_path, fresh_area):
    root = fake_lef(tmp_path, (LEF_CASES / "macro_without_size.lef").read_text())
    monkeypatch.setenv("PDK_ROOT", str(root))
    monkeypatch.setenv("PDK", "sky130A")

    with pytest.raises(KitError):
        kit.cell_area("nand2_1")


def test_area_of_similar_macro_names(monkeypatch, tmp_path, fresh_area):
    root = fake_lef(tmp_path, (LEF_CASES / "similar_macro_names.lef").read_text())
    monkeypatch.setenv("PDK_ROOT", str(root))
    monkeypatch.setenv("PDK", "sky130A")

    assert kit.cell_area("nand2_1") == pytest.approx(1.38 * 2.72, abs=1e-9)


def test_extraction_failure_is_reported(monkeypatch, tmp_path):
    monkeypatch.setenv("TVFIT_ROOT", str(tmp_path))

    with pytest.raises(KitError, match="signoff extract failed") as error:
        kit.extracted_netlist("nand2_1")
    assert "tvfit.toml" in str(error.value)


def test_missing_netlist_without_extraction(monkeypatch, tmp_path):
    monkeypatch.setenv("TVFIT_ROOT", str(tmp_path))

    with pytest.raises(KitError, match="missing"):
        kit.extracted_netlist("nand2_1", extract=False)


def test_extracted_netlist_is_reused(monkeypatch, tmp_path):
    netlist = tmp_path / "build" / "extracted" / "sky130_fd_sc_hd__nand2_1.spice"
    netlist.parent.mkdir(parents=True)
    netlist.write_text(".subckt sky130_fd_sc_hd__nand2_1 A B VGND VNB VPB VPWR Y\n.ends\n")
    monkeypatch.setenv("TVFIT_ROOT", str(tmp_path))

    assert kit.extracted_netlist("nand2_1") == netlist
    assert kit.subckt_ports(netlist, "nand2_1") == ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"]


def test_netlist_without_subcircuit(tmp_path):
    netlist = tmp_path / "other.spice"
    netlist.write_text(".subckt sky130_fd_sc_hd__nand2_12 A B VGND VNB VPB VPWR Y\n.ends\n")

    with pytest.raises(KitError, match="nand2_1"):
        kit.subckt_ports(netlist, "nand2_1")


# ring cells


@pytest.mark.parametrize("name", cells.RING_CELLS)
def test_ring_sides_sensitise_an_inverting_stage(name):
    spec = cells.cell(name)

    assert set(spec.ring_sides) | {spec.switching_pin} == set(spec.inputs)
    assert spec.switching_pin not in spec.ring_sides
    assert spec.evaluate({**spec.ring_sides, spec.switching_pin: 0}) == 1
    assert spec.evaluate({**spec.ring_sides, spec.switching_pin: 1}) == 0


# ring netlist


def instances(lines):
    found = {}
    for line in lines:
        if not line.startswith("x"):
            continue
        parts = line.split()
        spec = cells.cell(parts[-1])
        assert len(parts) == len(spec.ports) + 2, line
        found[parts[0]] = (spec, dict(zip(spec.ports, parts[1:-1])))
    return found


def level(net):
    return {"vdd": 1, "0": 0, "en": 1}[net]


def loop_stages(candidate):
    lines, initial = rings.ring_netlist(candidate)
    found = instances(lines)
    nets = set(initial)
    drivers = {}
    for label, (spec, pins) in found.items():
        if pins[spec.output] in nets:
            assert pins[spec.output] not in drivers, f"{pins[spec.output]} has two drivers"
            drivers[pins[spec.output]] = (label, spec, pins)
    return lines, initial, found, drivers


@pytest.mark.parametrize("name", cells.RING_CELLS)
def test_every_loop_stage_inverts(name):
    _, initial, _, drivers = loop_stages(rings.Candidate(name, 11, 2))

    assert set(drivers) == set(initial)
    for label, spec, pins in drivers.values():
        inputs = [pin for pin in spec.inputs if pins[pin] in initial]
        assert len(inputs) == 1, label
        sides = {pin: level(pins[pin]) for pin in spec.inputs if pin != inputs[0]}
        assert spec.evaluate({**sides, inputs[0]: 0}) == 1, label
        assert spec.evaluate({**sides, inputs[0]: 1}) == 0, label


def test_nand2_ring_loop():
    lines, initial, found, drivers = loop_stages(rings.parse_candidate("nand2_1_n11_f1"))

    assert len(drivers) == 11
    assert drivers["n1"][0] == "xen"
    assert drivers["n1"][2]["A"] == rings.LOOP_NET
    assert drivers["n1"][2]["B"] == "en"

    following = {}
    for net, (label, spec, pins) in drivers.items():
        inputs = [pins[pin] for pin in spec.inputs if pins[pin] in initial]
        following[inputs[0]] = net
    net, visited = rings.LOOP_NET, []
    for _ in range(11):
        visited.append(net)
        net = following[net]
    assert net == rings.LOOP_NET
    assert len(set(visited)) == 11


@pytest.mark.parametrize("name, enable", [("nand2_4", "nand2_4"), ("nand2_1", "nand2_1"), ("nor3_1", "nand2_1"),
                                           ("mux2i_1", "nand2_1")])
def test_enable_gate_and_loop_dummies_match_the_ring(name, enable):
    _, _, found, drivers = loop_stages(rings.Candidate(name, 11, 4))

    assert drivers["n1"][1].name == enable
    on_loop = [spec.name for label, (spec, pins) in found.items()
               if label != "xtap" and any(pins[pin] == rings.LOOP_NET for pin in spec.inputs)]
    assert on_loop == [enable] * 4
    assert sorted(rings.Candidate(name, 11, 4).cells_used()) == sorted({name, enable, "buf_1"})


def test_nand2_ring_tap():
    lines, _, found, _ = loop_stages(rings.parse_candidate("nand2_1_n11_f1"))

    spec, pins = found["xtap"]
    assert spec.name == "buf_1"
    assert pins["A"] == rings.LOOP_NET
    capacitors = [line.split() for line in lines if line.startswith("c")]
    assert len(capacitors) == 1
    assert capacitors[0][1] == pins["X"]
    assert capacitors[0][2] == "0"
    assert float(capacitors[0][3]) == pytest.approx(5e-15, rel=1e-12)


@pytest.mark.parametrize("fanout", [1, 4])
def test_each_net_has_its_fanout(fanout):
    _, initial, found, _ = loop_stages(rings.parse_candidate(f"nand2_1_n11_f{fanout}"))

    loads = {net: 0 for net in initial}
    for label, (spec, pins) in found.items():
        if label == "xtap":
            continue
        for pin in spec.inputs:
            if pins[pin] in loads:
                loads[pins[pin]] += 1
    assert loads == {net: fanout for net in initial}


def test_dummy_outputs_are_open():
    _, initial, found, _ = loop_stages(rings.Candidate("nor3_1", 11, 4))

    outputs = [pins[spec.output] for spec, pins in found.values() if pins[spec.output] not in initial]
    inputs = [pins[pin] for spec, pins in found.values() for pin in spec.inputs]
    assert len(outputs) == 11 * 3 + 1
    assert len(set(outputs)) == len(outputs)
    assert not set(outputs) & set(inputs)


def test_initial_levels_alternate():
    _, initial = rings.ring_netlist(rings.parse_candidate("nand2_1_n11_f1"))
    order = [rings.LOOP_NET] + [f"n{index}" for index in range(1, 11)]

    assert list(initial) == order
    assert set(initial.values()) == {"0", "vsup"}
    assert all(initial[low] != initial[high] for low, high in zip(order, order[1:]))


@pytest.mark.parametrize("name", ["nand2_1_n3_f1", "nand2_1_n11_f1", "mux2i_1_n31_f4"])
def test_candidate_accepted(name):
    assert rings.parse_candidate(name).name == name


@pytest.mark.parametrize("name", ["nand2_1_n10_f1", "nand2_1_n1_f1", "nand2_1_n11_f0", "nokit_n11_f1",
                                  "inv_1_n11_f1", "nand2_1_n11", "", "nand2_1_n11_f1_x"])
def test_candidate_refused(name):
    with pytest.raises(ValueError):
        rings.parse_candidate(name)


# corners


def test_corner_name():
    corner = parse_corner("tt_025C_1v80")

    assert corner.temp == 25.0
    assert corner.vdd == pytest.approx(1.80, abs=1e-12)
    assert corner.process == "tt"
    assert corner.section == "tt"


def test_slowest_corner_name():
    corner = parse_corner("tt_120C_1v65")

    assert corner.temp == 120.0
    assert corner.vdd == pytest.approx(1.65, abs=1e-12)


@pytest.mark.parametrize("name", ["tt_n40C_1v60", "ss_n40C_1v60"])
def test_corner_below_zero(name):
    corner = parse_corner(name)

    assert corner.temp == -40.0
    assert corner.vdd == pytest.approx(1.60, abs=1e-12)


@pytest.mark.parametrize("name", ["tt_025C_1v8", "tt_025C_1.80", "nokit_025C_1v80", "tt_025_1v80",
                                  "tt_-40C_1v60", "tt_025C_1v80_x", ""])
def test_garbled_corner(name):
    with pytest.raises(ValueError):
        parse_corner(name)


# grids


def test_fit_grid_size():
    points = fit_grid()

    assert len(points) == 91
    assert len(set(points)) == 91


def test_heldout_grid_size():
    points = heldout_grid()

    assert len(points) == 72
    assert len(set(points)) == 72


def test_grids_share_no_point():
    assert not set(fit_grid()) & set(heldout_grid())


def test_heldout_points_lie_inside_fit_range():
    fit = fit_grid()
    temps = [point.temp for point in fit]
    vdds = [point.vdd for point in fit]

    for point in heldout_grid():
        assert min(temps) < point.temp < max(temps)
        assert min(vdds) < point.vdd < max(vdds)


def test_linearity_subsets_lie_in_fit_grid():
    fit = set(fit_grid())
    supply_sweep = [Point(temp, vdd) for temp in (30.0, 60.0, 90.0) for vdd in (1.70, 1.75, 1.80, 1.85, 1.90)]
    temperature_sweep = [Point(float(temp), vdd) for vdd in (1.70, 1.80, 1.90) for temp in range(20, 101, 10)]

    assert not [point for point in supply_sweep + temperature_sweep if point not in fit]


def test_qualification_points_lie_in_fit_grid():
    assert set(QUALIFICATION) <= set(fit_grid())


def test_period_model_through_three_points():
    periods = {REFERENCE: 1.00e-9, SLOW: 1.35e-9, FAST: 0.82e-9}

    model = period_model(periods)

    for point, period in periods.items():
        assert model(point) == pytest.approx(period, rel=1e-12)


@pytest.mark.parametrize("count", [2, 4])
def test_period_model_needs_three_points(count):
    points = [REFERENCE, SLOW, FAST, Point(30.0, 1.70)][:count]

    with pytest.raises(ValueError):
        period_model({point: 1e-9 for point in points})


@pytest.mark.filterwarnings("ignore::RuntimeWarning")
@pytest.mark.parametrize("bad", [0.0, -1e-9, float("nan")])
def test_period_model_refuses_bad_period(bad):
    with pytest.raises(ValueError):
        period_model({REFERENCE: 1e-9, SLOW: bad, FAST: 0.8e-9})
