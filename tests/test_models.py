import json
import os
import re
import shutil
from pathlib import Path

import pytest

from crossring_tvfit import charlib, figures, kit, pool, sweep
from crossring_tvfit.cells import cell
from crossring_tvfit.corners import parse_corner
from crossring_tvfit.grids import Point
from crossring_tvfit.pool import Job, Pool
from crossring_tvfit.rings import LOOP_NET, parse_candidate
from crossring_tvfit.study.baseline import threshold_job

CASES = Path(__file__).parent / "cases"
RING = "nand2_1_n11_f1"


def expected_body(combined: Path, section: str) -> list[str]:
    """The section's .param lines and its includes made absolute, read from the combined file by pattern."""
    text = combined.read_text()
    body = re.search(rf"^\.lib {section}\n(.*?)^\.endl {section}$", text, re.S | re.M).group(1)
    lines = []
    for line in body.splitlines():
        if line.startswith(".param"):
            lines.append(line)
        elif line.startswith(".include"):
            name = line.split()[1].strip('"')
            lines.append(f'.include "{os.path.normpath(combined.parent / name)}"')
    return lines


def include_line(section: str = "tt") -> str:
    return f'.include "{kit.section_models(section)}"'


def key(section: str = "tt") -> str:
    return pool.job_key(Job("models", f"models\n{include_line(section)}\n.end\n", {}))


# sections of the kit's combined library

@pytest.mark.parametrize("section", ["tt", "ss"])
def test_generated_file_holds_the_section_of_the_combined_library(section):
    combined = kit.models_lib()
    lines = kit.section_models(section).read_text().splitlines()

    assert lines[0] == f"* generated from the combined library {combined}, section {section}"
    assert lines[1:] == expected_body(combined, section)
    assert len([line for line in lines if line.startswith(".include")]) == 13
    for line in lines[1:]:
        if line.startswith(".include"):
            path = Path(line.split('"')[1])
            assert path.is_absolute() and path.is_file()


def test_ss_file_differs_from_tt_in_its_corner_files_only():
    folder = f"{kit.models_lib().parent}/"
    tt, ss = ([line.replace(folder, "") for line in kit.section_models(section).read_text().splitlines()[1:]]
              for section in ("tt", "ss"))

    assert len(tt) == len(ss)
    assert [(one, other) for one, other in zip(tt, ss) if one != other] == [
        ('.include "continuous/parameters_fet_tt.spice"', '.include "continuous/parameters_fet_ss.spice"'),
        ('.include "corners/tt.spice"', '.include "corners/ss.spice"'),
        ('.include "corners/tt/specialized_cells.spice"', '.include "corners/ss/specialized_cells.spice"'),
    ]


def test_generated_file_reads_the_files_of_the_lib_section(tmp_path):
    through_lib = pool.included_files(f'.lib "{kit.models_lib()}" tt\n', tmp_path)
    generated = pool.included_files(include_line() + "\n", tmp_path)

    assert f"{kit.models_lib()} tt" in through_lib
    assert str(kit.section_models()) in generated
    assert len(generated) > 100
    assert set(through_lib.values()) - {kit.models_lib()} == set(generated.values()) - {kit.section_models()}


def test_every_deck_includes_the_generated_file():
    corner = parse_corner("tt_025C_1v80")
    spec = cell("nand2_1")
    thresholds = charlib.Thresholds(0.5, 0.5, 0.5, 0.5, 0.2, 0.8, 0.2, 0.8, 1.0)
    arc = charlib.Arc("A", (("B", 1),), "negative_unate")
    decks = {
        "ring": sweep.ring_deck(parse_candidate(RING), [Point(60.0, 1.8)], 1e-12, 1.17e-9),
        "characterisation": charlib.transient_job("models", spec, arc, corner,
                                                  [charlib.Stimulus(0.6e-9, 1e-14)], thresholds, 1e-13).deck,
        "leakage": charlib.leakage_job_for(spec, corner).deck,
        "threshold": threshold_job([60.0]).deck,
    }

    for name, deck in decks.items():
        lines = deck.splitlines()
        assert lines.count(include_line()) == 1, name
        assert "* process section tt" in lines, name
        assert not [line for line in lines if line.lower().startswith(".lib")], name


def test_load_only_deck_of_the_figures_runs():
    assert figures.load_seconds(RING, 1e-12) > 0


# a ring point with either way of loading the models

def test_ring_point_is_bit_identical_through_lib_and_generated_file(tmp_path):
    job = sweep.ring_job("generated", parse_candidate("nand2_1_n3_f1"), [Point(60.0, 1.8)], 1e-12, 0.336e-9)
    through_lib = Job("through_lib", job.deck.replace(include_line(), f'.lib "{kit.models_lib()}" tt'), job.extract)
    assert through_lib.deck != job.deck

    entries = Pool(workers=1, use_cache=False, store=False, quiet=True, runs=tmp_path).run([job, through_lib])

    generated, lib = entries["generated"], entries["through_lib"]
    assert "failed" not in generated and "failed" not in lib
    assert generated["returncode"] == lib["returncode"] == 0
    rises = generated["files"]["p0.raw"]["crossings"][f"v({LOOP_NET})@0.9"]["rise"]
    assert len(rises) >= 4
    assert json.dumps(generated["files"], sort_keys=True) == json.dumps(lib["files"], sort_keys=True)


# small combined libraries of a made-up kit

@pytest.fixture
def nokit(tmp_path, monkeypatch):
    combined = tmp_path / "pdk" / "sky130A" / "libs.tech" / "combined"
    shutil.copytree(CASES / "combined", combined)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    monkeypatch.setenv("PDK", "sky130A")
    monkeypatch.setenv("TVFIT_ROOT", str(tmp_path))
    return combined


def edit(path: Path, old: str, new: str) -> None:
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


def test_small_library_gives_its_section(nokit):
    path = kit.section_models("tt")

    assert path == nokit.parents[3] / "build" / "models" / "sky130A_tt.spice"
    assert path.read_text().splitlines() == [
        f"* generated from the combined library {nokit / 'sky130.lib.spice'}, section tt",
        ".param MC_MM_SWITCH=0",
        ".param corner_factor=1",
        f'.include "{nokit}/continuous/parameters_fet_tt.spice"',
        f'.include "{nokit}/continuous/models_fet.spice"',
        f'.include "{nokit}/corners/tt.spice"',
    ]


@pytest.mark.parametrize("section, change, message", [
    ("tt", lambda folder: (folder / "sky130.lib.spice").unlink(), "combined device models missing"),
    ("ff", None, "section ff is missing"),
    ("tt", lambda folder: edit(folder / "sky130.lib.spice", "* slow corner (ss)", ".lib tt\n.endl tt"), "appears 2 times"),
    ("ss", lambda folder: edit(folder / "sky130.lib.spice", ".endl ss", "* end"), "section ss has no .endl in"),
    ("tt", lambda folder: edit(folder / "sky130.lib.spice", ".endl tt", "* end"), "no .endl before '.lib ss'"),
    ("tt", lambda folder: edit(folder / "sky130.lib.spice", ".endl tt", ".endl ss"), "ends with '.endl ss'"),
    ("tt", lambda folder: edit(folder / "sky130.lib.spice", ".endl tt", "r1 a 0 1k\n.endl tt"),
     "not a comment, .param or .include at .* line 11: r1 a 0 1k"),
    ("tt", lambda folder: edit(folder / "sky130.lib.spice", ".endl tt", ".lib other.lib ff\n.endl tt"),
     "not a comment, .param or .include"),
    ("tt", lambda folder: (folder / "continuous" / "models_fet.spice").unlink(),
     '"continuous/models_fet.spice", which does not exist'),
    ("tt", lambda folder: edit(folder / "sky130.lib.spice", "corners/tt.spice", "corners/tt.spice extra.spice"),
     "include that cannot be read"),
])
def test_unusable_section_fails_and_writes_nothing(nokit, section, change, message):
    if change:
        change(nokit)

    with pytest.raises(kit.KitError, match=message):
        kit.section_models(section)
    assert not (nokit.parents[3] / "build" / "models").exists()


def test_section_name_must_be_plain(nokit):
    with pytest.raises(kit.KitError, match="not a plain name"):
        kit.section_models("../tt")


def test_file_is_written_only_when_its_text_changes(nokit):
    path = kit.section_models("tt")
    before = path.stat()

    assert kit.section_models("tt") == path
    after = path.stat()
    assert (after.st_ino, after.st_mtime_ns, after.st_ctime_ns) == (before.st_ino, before.st_mtime_ns,
                                                                   before.st_ctime_ns)

    edit(nokit / "sky130.lib.spice", ".param corner_factor=1\n\n.include continuous/parameters_fet_tt",
         ".param corner_factor=2\n\n.include continuous/parameters_fet_tt")
    kit.section_models("tt")
    assert ".param corner_factor=2" in path.read_text().splitlines()
    assert path.stat().st_ino != before.st_ino
    assert sorted(item.name for item in path.parent.iterdir()) == ["sky130A_tt.spice"]


def test_key_is_the_same_wherever_the_kit_and_project_lie(tmp_path, monkeypatch):
    keys = []
    for project, pdk in (("one/proj", "one/pdk"), ("two/proj", "two/proj/kits")):
        shutil.copytree(CASES / "combined", tmp_path / pdk / "sky130A" / "libs.tech" / "combined")
        (tmp_path / project).mkdir(parents=True, exist_ok=True)
        monkeypatch.setenv("PDK_ROOT", str(tmp_path / pdk))
        monkeypatch.setenv("TVFIT_ROOT", str(tmp_path / project))
        keys.append(key())
        assert str(tmp_path / pdk) in kit.section_models().read_text()

    (tmp_path / "link").symlink_to(tmp_path / "one" / "pdk")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "link"))
    monkeypatch.setenv("TVFIT_ROOT", str(tmp_path / "one" / "proj"))
    keys.append(key())

    assert keys[0] == keys[1] == keys[2]


# the key follows what the generated file includes

@pytest.fixture
def kit_copy(tmp_path, monkeypatch):
    """The kit's combined folder copied, with its device files reached through a link."""
    real = kit.kit_dir()
    copy = tmp_path / "pdk" / "sky130A"
    shutil.copytree(real / "libs.tech" / "combined", copy / "libs.tech" / "combined")
    (copy / "libs.ref").symlink_to(real / "libs.ref")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    monkeypatch.setenv("TVFIT_ROOT", str(tmp_path))
    return copy / "libs.tech" / "combined"


@pytest.mark.parametrize("name", ["continuous/models_fet.spice", "corners/tt/nonfet.spice"])
def test_key_changes_with_a_file_that_the_generated_file_includes(kit_copy, name):
    before = key()
    path = kit_copy / name
    original = path.read_text()

    path.write_text(original + "* edited\n")
    assert key() != before

    path.write_text(original)
    assert key() == before


def test_key_follows_its_own_section_only(kit_copy):
    before = key()

    (kit_copy / "continuous" / "parameters_fet_ss.spice").write_text("* edited\n")
    edit(kit_copy / "sky130.lib.spice", ".endl ss", ".param ss_only=1\n.endl ss")
    assert key() == before

    edit(kit_copy / "sky130.lib.spice", ".endl tt", ".param tt_only=1\n.endl tt")
    assert key() != before
