import os
from pathlib import Path

import pytest
from distributed import LocalCluster

import test_sweep
from crossring_tvfit import kit, pool, sweep
from crossring_tvfit.grids import Point
from crossring_tvfit.pool import Job, Pool
from crossring_tvfit.rings import parse_candidate, ring_netlist

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
KIT = kit.pdk_root()
SWEPT = sorted({row["candidate"] for row in test_sweep._committed("frequencies.csv")})
CANDIDATES = SWEPT or [test_sweep.NO_CANDIDATE]
CELL_CANDIDATES = sorted({parse_candidate(name).cell: name for name in reversed(SWEPT)}.values()) or [
    test_sweep.NO_CANDIDATE]

TOKEN_DECK = ('keys\n.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt\n'
              '.include "$ROOT/build/extracted/cell.spice"\n.end\n')
TOKEN_FILES = {"$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt",
               "$PDK_ROOT/sky130A/libs.tech/combined/continuous/models_fet.spice",
               "$ROOT/build/extracted/cell.spice"}

SPELLINGS = {
    "trailing slash": lambda path: f"{path}/",
    "doubled slash": lambda path: f"{path.parent}//{path.name}",
    "dot component": lambda path: f"{path.parent}/./{path.name}",
    "dot-dot component": lambda path: f"{path}/../{path.name}",
}

# project folder and PDK_ROOT, below one temporary folder
LAYOUTS = {
    "apart": ("work/proj", "kits/pdk"),
    "kit beside the project": ("proj", "proj-pdk"),
    "kit inside the project": ("proj", "proj/pdk"),
    "project inside the kit folder": ("pdk/proj", "pdk"),
}


def fake_kit(folder: Path) -> Path:
    combined = folder / "sky130A" / "libs.tech" / "combined"
    (combined / "continuous").mkdir(parents=True)
    (combined / "sky130.lib.spice").write_text(".lib tt\n.include continuous/models_fet.spice\n.endl tt\n")
    (combined / "continuous" / "models_fet.spice").write_text(".param fet_scale=1\n")
    return folder


def fake_project(folder: Path) -> Path:
    extracted = folder / "build" / "extracted"
    extracted.mkdir(parents=True, exist_ok=True)
    (extracted / "cell.spice").write_text(".subckt cell a y\nr1 a y 1k\n.ends cell\n")
    return folder


def use(monkeypatch, project: Path | str, pdk: Path | str) -> None:
    monkeypatch.setenv("TVFIT_ROOT", str(project))
    monkeypatch.setenv("PDK_ROOT", str(pdk))


def deck() -> str:
    return f'keys\n.lib "{kit.models_lib()}" tt\n.include "{kit.extracted_dir() / "cell.spice"}"\n.end\n'


def key_record() -> dict:
    return pool.key_record(Job("keys", deck(), {}))


# spellings of the same folders

@pytest.mark.parametrize("variable", ["PDK_ROOT", "TVFIT_ROOT"])
@pytest.mark.parametrize("spelling", SPELLINGS)
def test_key_is_the_same_for_every_spelling_of_a_root(project, tmp_path, monkeypatch, variable, spelling):
    use(monkeypatch, fake_project(project), fake_kit(tmp_path / "pdk"))
    plain = key_record()

    monkeypatch.setenv(variable, SPELLINGS[spelling](Path(os.environ[variable])))
    spelled = key_record()

    assert plain["deck"] == TOKEN_DECK
    assert set(plain["files"]) == TOKEN_FILES
    assert spelled == plain


# layouts of project and kit

@pytest.mark.parametrize("layout", list(LAYOUTS)[1:])
def test_key_is_the_same_in_every_layout(tmp_path, monkeypatch, layout):
    records = {}
    for name in ("apart", layout):
        project, pdk = (tmp_path / name / part for part in LAYOUTS[name])
        fake_kit(pdk)
        fake_project(project)
        use(monkeypatch, project, pdk)
        records[name] = key_record()
        assert pool._localise(records[name]["deck"]) == deck()

    assert records[layout]["deck"] == TOKEN_DECK
    assert set(records[layout]["files"]) == TOKEN_FILES
    assert pool.record_key(records[layout]) == pool.record_key(records["apart"])


def test_path_that_only_starts_with_a_root_is_left_alone(monkeypatch):
    use(monkeypatch, "/x/proj", "/x/pdk")

    for text in ['.include "/x/projects/cell.spice"', ".include /x/proj-pdk/cell.spice", "/x/project",
                 '.lib "/x/pdk2/models.lib" tt', ".include /y/x/proj/cell.spice", "$ROOTS $PDK_ROOTED x$ROOT"]:
        assert pool._normalise(text) == text
        assert pool._localise(text) == text
    assert pool._normalise('.include "/x/proj/cell.spice"\n/x/pdk') == '.include "$ROOT/cell.spice"\n$PDK_ROOT'


def test_worker_gets_its_own_paths_back(tmp_path, monkeypatch):
    client_project, client_kit = fake_project(tmp_path / "client" / "proj"), fake_kit(tmp_path / "client" / "proj-pdk")
    worker_project = fake_project(tmp_path / "worker" / "proj")
    worker_kit = fake_kit(worker_project / "pdk")
    use(monkeypatch, worker_project, worker_kit)
    own = deck()
    use(monkeypatch, client_project, client_kit)
    sent = pool._normalise(deck())

    use(monkeypatch, f"{worker_project}/", f"{worker_kit}/")

    assert sent == TOKEN_DECK
    assert pool._localise(sent) == own
    assert pool._normalise(own) == sent
    assert pool._localise("$ROOT $PDK_ROOT") == f"{worker_project} {worker_kit}"


def test_dask_worker_with_its_own_spelling_of_the_roots(project, tmp_path, monkeypatch):
    pdk = fake_kit(tmp_path / "pdk")
    monkeypatch.setenv("PDK_ROOT", str(pdk))
    ramp = (CASES / "decks" / "pwl_ramp.sp").read_text().split("\n", 1)[1]
    job = Job("kit", f'kit check\n.lib "{kit.models_lib()}" tt\n{ramp}',
              {"out.raw": {"crossings": [["v(a)", 0.5]], "stop": 3e-9}})

    with LocalCluster(n_workers=1, threads_per_worker=1, processes=True, host="127.0.0.1", dashboard_address=None,
                      env={"PDK_ROOT": f"{pdk}//", "TVFIT_ROOT": f"{project}/."}) as cluster:
        entry = Pool(use_cache=True, quiet=True, scheduler=cluster.scheduler_address).run([job])["kit"]

    assert "failed" not in entry
    assert pool.cache_path(pool.job_key(job)).is_file()
    assert (project / "build" / "runs" / "kit" / "out.raw").is_file()


# committed keys

@pytest.fixture(scope="module")
def linked_layouts(tmp_path_factory):
    """The project and the kit of this machine, reached through links in each layout."""
    base = tmp_path_factory.mktemp("layouts")
    for name, (project, pdk) in LAYOUTS.items():
        project, pdk = base / name / project, base / name / pdk
        for folder in (project, pdk):
            folder.mkdir(parents=True, exist_ok=True)
        # only the extracted netlists are shared: the generated model files of a layout spell its kit its own
        # way, and a sweep running in the checkout would see its own files rewritten under its decks
        (project / "build").mkdir()
        (project / "build" / "extracted").symlink_to(ROOT / "build" / "extracted")
        (pdk / kit.KIT).symlink_to(KIT / kit.KIT)
    return base


@pytest.mark.parametrize("candidate", CANDIDATES)
def test_committed_keys_with_a_trailing_slash_on_the_kit(monkeypatch, candidate):
    monkeypatch.setenv("PDK_ROOT", f"{KIT}/")

    test_sweep.test_committed_sweep_keys_are_reproduced(candidate)


@pytest.mark.parametrize("layout", list(LAYOUTS)[1:])
@pytest.mark.parametrize("candidate", CELL_CANDIDATES)
def test_committed_keys_in_other_layouts(linked_layouts, monkeypatch, layout, candidate):
    project, pdk = LAYOUTS[layout]
    use(monkeypatch, linked_layouts / layout / project, linked_layouts / layout / pdk)

    test_sweep.test_committed_sweep_keys_are_reproduced(candidate)


# user init file

def test_user_spiceinit_leaves_the_entry_unchanged(tmp_path, monkeypatch):
    candidate = parse_candidate("nand2_1_n11_f1")

    # a pair deck from the alternating rails, the tap following the loop net
    _, alternating = ring_netlist(candidate)
    levels = {net: 0.0 if alternating.get(net, alternating["loop"]) == "0" else 1.0
              for net in sweep.ring_nodes(candidate)}
    guess = 2 * candidate.stages * sweep.STAGE_DELAY_GUESS * candidate.fanout
    job = sweep.pair_job("spiceinit", candidate, [Point(60.0, 1.8)], 4e-12, guess, levels, 1)

    entries = {}
    for name, init in (("empty", None), ("gear", "option method=gear\n")):
        home = tmp_path / name
        home.mkdir()
        if init:
            (home / ".spiceinit").write_text(init)
        monkeypatch.setenv("HOME", str(home))
        entries[name] = Pool(workers=1, use_cache=False, quiet=True, runs=tmp_path / f"runs_{name}").run([job])[job.name]

    assert pool.entry_differences(job.name, entries["empty"], entries["gear"]) == []
    assert sweep.derive(entries["empty"], job)[0].period is not None
