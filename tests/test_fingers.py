import dataclasses
import os

import pytest

from crossring_tvfit import charlib, fingers, kit
from crossring_tvfit.cells import RING_CELLS, cell
from crossring_tvfit.corners import parse_corner
from crossring_tvfit.grids import REFERENCE
from crossring_tvfit.pool import Pool
from crossring_tvfit.rings import TAP_CELL, Candidate, parse_candidate
from crossring_tvfit.sweep import derive, ring_deck, ring_job

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8_hvt"
SIZE = "w=0.65 l=0.15"
HEAD = ".subckt sky130_fd_sc_hd__nokit_1 A Y VGND VNB"


def _subckt(*devices: str) -> str:
    return "\n".join([HEAD, *devices, "Cw0 A Y 1e-17", ".ends"]) + "\n"


def _devices(text: str) -> list[str]:
    return [line for line in text.splitlines() if line[:1] in ("X", "x")]


def _parameters(line: str) -> dict[str, float]:
    return {word.split("=")[0]: float(word.split("=")[1]) for word in line.split() if "=" in word}


# merges that must happen

def test_equal_fingers_merge_into_one_instance_with_summed_junctions():
    text, merges = fingers.merge_subckt(_subckt(
        f"X0 Y A VGND VNB {NFET} ad=0.1 pd=1 as=0.2 ps=2 {SIZE}",
        f"X1 Y A VGND VNB {NFET} ad=0.3 pd=3 as=0.6 ps=6 {SIZE}"), "nokit_1")

    lines = _devices(text)
    assert len(lines) == 1 and lines[0].split()[:6] == ["X0", "Y", "A", "VGND", "VNB", NFET]
    values = _parameters(lines[0])
    assert values["m"] == 2
    assert values["m"] * values["ad"] == pytest.approx(0.4, rel=1e-12)
    assert values["m"] * values["as"] == pytest.approx(0.8, rel=1e-12)
    assert values["m"] * values["pd"] == pytest.approx(4, rel=1e-12)
    assert values["m"] * values["ps"] == pytest.approx(8, rel=1e-12)
    assert (values["w"], values["l"]) == (0.65, 0.15)
    assert [(merge.fingers, merge.m) for merge in merges] == [(("X0", "X1"), 2)]


def test_finger_with_drain_and_source_swapped_brings_its_junctions_to_the_right_terminal():
    text, merges = fingers.merge_subckt(_subckt(
        f"X0 Y A VGND VNB {NFET} ad=0.1 pd=1 as=0.2 ps=2 {SIZE}",
        f"X1 VGND A Y VNB {NFET} ad=0.5 pd=5 as=0.7 ps=7 {SIZE}"), "nokit_1")

    lines = _devices(text)
    assert len(lines) == 1 and lines[0].split()[1:5] == ["Y", "A", "VGND", "VNB"]
    values = _parameters(lines[0])
    assert values["m"] * values["ad"] == pytest.approx(0.1 + 0.7, rel=1e-12)
    assert values["m"] * values["as"] == pytest.approx(0.2 + 0.5, rel=1e-12)
    assert values["m"] * values["pd"] == pytest.approx(1 + 7, rel=1e-12)
    assert values["m"] * values["ps"] == pytest.approx(2 + 5, rel=1e-12)
    assert len(merges) == 1


def test_fingers_that_carry_m_add_their_counts():
    text, _ = fingers.merge_subckt(_subckt(
        f"X0 Y A VGND VNB {NFET} ad=0.1 pd=1 as=0.1 ps=1 {SIZE} m=2",
        f"X1 Y A VGND VNB {NFET} ad=0.4 pd=4 as=0.1 ps=1 {SIZE} m=2"), "nokit_1")

    values = _parameters(_devices(text)[0])
    assert values["m"] == 4
    assert values["m"] * values["ad"] == pytest.approx(2 * 0.1 + 2 * 0.4, rel=1e-12)


def test_continuation_lines_are_read_and_other_lines_are_kept():
    source = _subckt(f"X0 Y A VGND VNB {NFET}\n+ ad=0.1 pd=1 as=0.1 ps=1 {SIZE}",
                     f"X1 Y A VGND VNB {NFET} ad=0.1 pd=1 as=0.1 ps=1 {SIZE}",
                     f"X2 Y Y VGND VNB {NFET} ad=0.1 pd=1 as=0.1 ps=1 {SIZE}")
    text, merges = fingers.merge_subckt(source, "nokit_1")

    assert text.splitlines()[0] == HEAD
    assert "Cw0 A Y 1e-17" in text.splitlines()
    assert [line.split()[0] for line in _devices(text)] == ["X0", "X2"]
    assert _devices(text)[1] == f"X2 Y Y VGND VNB {NFET} ad=0.1 pd=1 as=0.1 ps=1 {SIZE}"
    assert not any(line.startswith("+") for line in text.splitlines())
    assert len(merges) == 1


# merges that must not happen

@pytest.mark.parametrize("second", [
    f"X1 Y A VGND VNB {NFET} ad=0.1 pd=1 as=0.1 ps=1 w=0.65 l=0.18",
    f"X1 Y A VGND VNB {NFET} ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.15",
    f"X1 Y Y VGND VNB {NFET} ad=0.1 pd=1 as=0.1 ps=1 {SIZE}",
    f"X1 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 {SIZE}",
    f"X1 Y A VGND VGND {NFET} ad=0.1 pd=1 as=0.1 ps=1 {SIZE}",
    f"X1 Y A A VNB {NFET} ad=0.1 pd=1 as=0.1 ps=1 {SIZE}",
    f"X1 Y A VGND VNB {NFET} ad=0.1 pd=1 as=0.1 ps=1 {SIZE} nf=2",
    f"X1 Y A VGND VNB {NFET} ad=0.1 pd=1 as=0.1 ps=1 {SIZE} m=2",
], ids=["length", "width", "gate", "model", "bulk", "source", "other_parameter", "multiplier"])
def test_devices_that_are_not_parallel_stay_apart(second):
    first = f"X0 Y A VGND VNB {NFET} ad=0.1 pd=1 as=0.1 ps=1 {SIZE}"
    source = _subckt(first, second)
    text, merges = fingers.merge_subckt(source, "nokit_1")

    assert merges == []
    assert text == source


def test_only_the_named_subcircuit_is_merged():
    pair = [f"X{index} Y A VGND VNB {NFET} ad=0.1 pd=1 as=0.1 ps=1 {SIZE}" for index in range(2)]
    other = "\n".join([".subckt other A Y VGND VNB", *pair, ".ends"]) + "\n"
    text, merges = fingers.merge_subckt(other + _subckt(*pair), "nokit_1")

    assert text.startswith(other)
    assert len(_devices(text)) == 3 and len(merges) == 1


# garbled netlists

@pytest.mark.parametrize("garbled, says", [
    (f"X1 Y A VGND {NFET} ad=0.1 pd=1 as=0.1 ps=1 {SIZE}", "four terminals"),
    (f"X1 Y A VGND VNB {NFET} ad=0.1 pd=1 as=0.1 ps=1 w=0.65", "no w or no l"),
    (f"X1 Y A VGND VNB {NFET} ad=0.1x pd=1 as=0.1 ps=1 {SIZE}", "not a number"),
    (f"X1 Y A VGND VNB {NFET} ad=0.1 ad=0.2 pd=1 as=0.1 ps=1 {SIZE}", "given twice"),
    (f"X1 Y A VGND VNB {NFET} ad= pd=1 as=0.1 ps=1 {SIZE}", "no value"),
    (f"X1 Y A VGND VNB {NFET} ad = 0.1 pd=1 as=0.1 ps=1 {SIZE}", "four terminals"),
    (f"X1 Y A VGND VNB {NFET} ad=-0.1 pd=1 as=0.1 ps=1 {SIZE}", "not a finite size"),
    (f"X1 Y A VGND VNB {NFET} ad=0.1 pd=1 as=0.1 ps=1 {SIZE} m=0", "not positive"),
], ids=["terminal_missing", "length_missing", "not_a_number", "twice", "empty", "spaced", "negative", "no_multiple"])
def test_garbled_instance_fails_with_its_line(garbled, says):
    source = _subckt(f"X0 Y A VGND VNB {NFET} ad=0.1 pd=1 as=0.1 ps=1 {SIZE}", garbled)
    with pytest.raises(fingers.FingerError, match=f"cell.spice line 3: .*{says}"):
        fingers.merge_subckt(source, "nokit_1", "cell.spice")


def test_missing_subcircuit_or_ends_fails():
    with pytest.raises(fingers.FingerError, match="no subcircuit sky130_fd_sc_hd__nand2_1"):
        fingers.merge_subckt(_subckt(), "nand2_1")
    with pytest.raises(fingers.FingerError, match="no .ends"):
        fingers.merge_subckt(_subckt().replace(".ends", "* end"), "nokit_1")


def test_garbled_extracted_netlist_fails_with_file_and_line(project):
    extracted = kit.extracted_dir() / "sky130_fd_sc_hd__nand2_1.spice"
    extracted.parent.mkdir(parents=True, exist_ok=True)
    extracted.write_text(_subckt(f"X0 Y A VGND {NFET} {SIZE}").replace("nokit_1", "nand2_1"))

    with pytest.raises(fingers.FingerError, match=f"{extracted} line 2: "):
        fingers.merged_netlist("nand2_1")
    assert not (fingers.merged_dir() / extracted.name).exists()


# merged netlist files

def test_merged_netlist_names_its_source_and_is_written_only_when_it_changes(project):
    extracted = kit.extracted_dir() / "sky130_fd_sc_hd__nand2_1.spice"
    extracted.parent.mkdir(parents=True, exist_ok=True)
    pair = [f"X{index} Y A VGND VNB {NFET} ad=0.1 pd=1 as=0.1 ps=1 {SIZE}" for index in range(2)]
    extracted.write_text(_subckt(*pair).replace("nokit_1", "nand2_1"))

    path = fingers.merged_netlist("nand2_1")
    assert path == project / "build" / "merged" / "sky130_fd_sc_hd__nand2_1.spice"
    lines = path.read_text().splitlines()
    assert lines[0] == ("* generated by crossring_tvfit.fingers from build/extracted/sky130_fd_sc_hd__nand2_1.spice, "
                        "parallel fingers merged")
    assert len(_devices(path.read_text())) == 1

    stamp = path.stat().st_mtime_ns
    os.utime(path, ns=(stamp - 10**9, stamp - 10**9))
    fingers.merged_netlist("nand2_1")
    assert path.stat().st_mtime_ns == stamp - 10**9

    extracted.write_text(_subckt(pair[0]).replace("nokit_1", "nand2_1"))
    fingers.merged_netlist("nand2_1")
    assert path.stat().st_mtime_ns != stamp - 10**9
    assert _devices(path.read_text()) == [pair[0]]
    assert list(path.parent.iterdir()) == [path]


# the menu's cells

DEVICES_AFTER_MERGE = {"nand2_1": 4, "nand2_4": 4, "nor3_1": 6, "o21ai_2": 6, "a21oi_1": 6, "mux2i_1": 10,
                       TAP_CELL: 4}


@pytest.mark.parametrize("name", sorted(DEVICES_AFTER_MERGE))
def test_device_count_of_every_ring_deck_cell_after_merging(name):
    assert len(_devices(fingers.merged_netlist(name).read_text())) == DEVICES_AFTER_MERGE[name]


def test_every_cell_of_a_ring_deck_has_its_count():
    used = {name for cell_name in RING_CELLS for name in Candidate(cell_name, 11, 1).cells_used()}
    assert used == set(DEVICES_AFTER_MERGE)


def test_nand2_4_junctions_against_a_sum_of_its_fingers():
    text = fingers.merged_netlist("nand2_4").read_text()
    pull_down = [line for line in _devices(text) if line.split()[1:6] == ["a_27_47", "A", "Y", "VNB", NFET]]
    assert len(pull_down) == 1
    values = _parameters(pull_down[0])

    # X0 and X1 drain on a_27_47 (0.08775 and 0.169 um2), X10 and X12 source on it (0.08775 each)
    assert values["m"] == 4
    assert values["m"] * values["ad"] == pytest.approx(0.08775 + 0.169 + 0.08775 + 0.08775, rel=1e-12)
    assert values["m"] * values["pd"] == pytest.approx(0.92 + 1.82 + 0.92 + 0.92, rel=1e-12)


def test_ring_deck_includes_the_merged_netlists():
    candidate = parse_candidate("nand2_4_n11_f1")
    merged = ring_deck(candidate, [REFERENCE], 1e-12, 1e-9)
    extracted = ring_deck(candidate, [REFERENCE], 1e-12, 1e-9, netlist=kit.extracted_netlist)

    # the section's model file comes first, then one netlist per cell
    includes = [line for line in merged.splitlines() if line.startswith(".include")]
    netlists = [f'.include "{fingers.merged_dir() / cell(name).full_name}.spice"' for name in candidate.cells_used()]
    assert includes == [f'.include "{kit.section_models("tt")}"'] + netlists
    changed = [(ours, theirs) for ours, theirs in zip(merged.splitlines(), extracted.splitlines()) if ours != theirs]
    assert [ours for ours, _ in changed] == netlists
    assert all(theirs.startswith(f'.include "{kit.extracted_dir()}/') for _, theirs in changed)


def test_characterisation_and_leakage_keep_the_extracted_netlist():
    spec = cell("nand2_4")
    corner = parse_corner("tt_025C_1v80")
    thresholds = charlib.Thresholds(0.5, 0.5, 0.5, 0.5, 0.2, 0.8, 0.2, 0.8, 1.0)
    decks = [charlib.transient_job("fingers", spec, charlib.arcs_of(spec)[0], corner,
                                   [charlib.Stimulus(20e-12, 1e-15)], thresholds, None).deck,
             charlib.leakage_job_for(spec, corner).deck]
    for deck in decks:
        assert f'.include "{kit.extracted_netlist("nand2_4")}"' in deck
        assert "build/merged" not in deck


# period of the merged ring against the extracted one

PROOF_STEP = 0.5e-12
PROOF_RELTOL = 1e-6
PROOF_AGREEMENT = 1e-6

# the smallest ring, N = 3, holds the ring cell, its enable cell and the tap as the menu's rings do; its rough
# periods at 60 C and 1.80 V, about 5% above the simulated ones, only place the measurement window
PROOF_STAGES = 3
ROUGH_PERIOD = {"nand2_1": 0.36e-9, "nand2_4": 0.30e-9, "nor3_1": 0.68e-9, "o21ai_2": 0.58e-9, "a21oi_1": 0.54e-9,
                "mux2i_1": 0.48e-9}


def proof(name, runs):
    """Entries and jobs of the merged and the extracted deck of a ring cell, run afresh one after the other."""
    # ring_deck takes its reltol as an argument, so the decks of ring_job are written again at PROOF_RELTOL
    candidate = Candidate(name, PROOF_STAGES, 1)
    template = ring_job(f"{name}_merged", candidate, [REFERENCE], PROOF_STEP, ROUGH_PERIOD[name])
    decks = [ring_deck(candidate, [REFERENCE], PROOF_STEP, ROUGH_PERIOD[name], reltol=PROOF_RELTOL,
                       netlist=source) for source in (None, kit.extracted_netlist)]
    jobs = (dataclasses.replace(template, deck=decks[0]),
            dataclasses.replace(template, name=f"{name}_extracted", deck=decks[1]))
    entries = Pool(workers=1, use_cache=False, store=False, runs=runs, quiet=True).run(list(jobs))
    return [(job, entries[job.name]) for job in jobs]


@pytest.mark.parametrize("name", RING_CELLS)
def test_merged_ring_period_matches_the_extracted_ring(tmp_path, name):
    periods, seconds = [], []
    for job, entry in proof(name, tmp_path):
        assert "failed" not in entry, entry.get("failed")
        assert f"reltol={PROOF_RELTOL:g}" in job.deck and f"tran {PROOF_STEP:g} " in job.deck
        result = derive(entry, job)[0]
        assert result.period is not None, f"{job.name}: {result.reason}"
        periods.append(result.period)
        seconds.append((entry["seconds"], entry.get("analysis_seconds")))

    merged, extracted = periods
    difference = (merged - extracted) / extracted
    print(f"{name}_n{PROOF_STAGES}_f1 merged {merged:.10e} s extracted {extracted:.10e} s difference "
          f"{difference:+.2e} seconds merged {seconds[0]} extracted {seconds[1]}")
    assert abs(difference) <= PROOF_AGREEMENT, (
        f"{name}: merged period {merged:.10e} s differs from the extracted {extracted:.10e} s by {difference:+.2e}")
