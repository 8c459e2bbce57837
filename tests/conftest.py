import os
import shutil
import signal
import subprocess
from pathlib import Path

import pytest

CHECKOUT = Path(__file__).resolve().parents[1]

# the suite reads the checkout's records wherever it is started from
os.environ.setdefault("TVFIT_ROOT", str(CHECKOUT))
RECORDS = Path(os.environ["TVFIT_ROOT"])

# a suite started in the background of a non-interactive shell inherits an ignored SIGINT, which the interrupt
# tests and their child processes need; a Python handler is reset to the default in every child at exec
if signal.getsignal(signal.SIGINT) == signal.SIG_IGN:
    signal.signal(signal.SIGINT, signal.default_int_handler)


@pytest.hookimpl(optionalhook=True)
def pytest_xdist_auto_num_workers(config):
    """Workers for -n auto: the cores this process may run on. pytest-xdist would count every core of the machine
    when psutil is installed, as distributed installs it, and so ignore taskset."""
    if "PYTEST_XDIST_AUTO_NUM_WORKERS" in os.environ:
        return None
    return len(os.sched_getaffinity(0))


# tests that interrupt running decks at set times and check which decks had finished, so a loaded machine can
# fail them; make unit runs them in one process after the parallel run
ALONE = {
    "test_pool.py": ["test_interrupt_of_parent_cancels_queue_and_keeps_finished",
                     "test_interrupt_of_process_group_cancels_queue_and_keeps_finished"],
    "test_pool_dask.py": ["test_interrupt_cancels_queued_futures_and_keeps_finished"],
}


@pytest.hookimpl(tryfirst=True)
def pytest_collection_modifyitems(config, items):
    # long tests first, so that a parallel run does not end waiting for one that started late
    items.sort(key=lambda item: item.get_closest_marker("long") is None)

    found = set()
    for item in items:
        if item.originalname in ALONE.get(item.path.name, []):
            item.add_marker(pytest.mark.alone)
            found.add((item.path.name, item.originalname))

    # a renamed test would otherwise drop out of the list unnoticed
    collected = {item.path.name for item in items}
    missing = [f"{module}::{name}" for module, names in ALONE.items() if module in collected for name in names
               if (module, name) not in found]
    if missing and not config.getoption("-k") and not any("::" in argument for argument in config.args):
        raise pytest.UsageError(f"tests listed to run alone were not collected: {', '.join(missing)}")


def new_project(folder: Path) -> Path:
    folder.mkdir(parents=True, exist_ok=True)

    # the settled start reads the inner nodes of every ring cell from the extracted netlists
    extracted = RECORDS / "build" / "extracted"
    if extracted.is_dir():
        shutil.copytree(extracted, folder / "build" / "extracted")
    return folder


# nothing that the suite runs writes into the checkout's build/ or results/, because tests on parallel workers would
# share its cache, run folders and generated netlists there, and a sweep may be running in it

@pytest.fixture(scope="session", autouse=True)
def worker_root(tmp_path_factory):
    """Project folder of the fixtures that serve a whole module, one for each worker process."""
    root = new_project(tmp_path_factory.mktemp("worker") / "project")
    with pytest.MonkeyPatch.context() as patch:
        patch.setenv("TVFIT_ROOT", str(root))
        yield root


@pytest.fixture(autouse=True)
def own_root(tmp_path_factory, monkeypatch):
    """Project folder of every test, outside its tmp_path."""
    root = new_project(tmp_path_factory.mktemp("root") / "project")
    monkeypatch.setenv("TVFIT_ROOT", str(root))
    return root


@pytest.hookimpl(wrapper=True)
def pytest_runtest_call(item):
    """A test that points TVFIT_ROOT at the checkout fails, because whatever it runs would write there."""
    result = yield
    root = os.environ.get("TVFIT_ROOT")
    if root and Path(root).resolve() == CHECKOUT.resolve():
        raise AssertionError(f"TVFIT_ROOT names the checkout {root}; a test runs in its own project folder")
    return result


@pytest.fixture
def project(tmp_path, monkeypatch):
    root = new_project(tmp_path / "project")
    monkeypatch.setenv("TVFIT_ROOT", str(root))
    return root


def _git(folder: Path, *arguments: str) -> str:
    return subprocess.run(["git", "-C", str(folder), *arguments], capture_output=True, text=True,
                          check=True).stdout


@pytest.fixture
def checkout(tmp_path, monkeypatch):
    """A clone of the checkout at its commit, holding the files of its working tree, for tests of the committed
    records, their commits and the pages written from them. The clone borrows the objects of the checkout."""
    root = tmp_path / "checkout"
    _git(tmp_path, "clone", "--quiet", "--shared", "--no-checkout", str(RECORDS), str(root))
    _git(root, "checkout", "--quiet", "--detach", _git(RECORDS, "rev-parse", "HEAD").strip())

    # uncommitted changes and new files come along, deleted files go
    present = set(_git(RECORDS, "ls-files", "-z", "--cached", "--others", "--exclude-standard").split("\0")) - {""}
    for name in present:
        source = RECORDS / name
        if source.is_file():
            (root / name).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(source, root / name)
        elif (root / name).is_file():
            (root / name).unlink()

    new_project(root)
    monkeypatch.setenv("TVFIT_ROOT", str(root))
    return root


def _alive(pid):
    try:
        state = Path(f"/proc/{pid}/stat").read_text().rsplit(")", 1)[1].split()[0]
    except FileNotFoundError:
        return False
    return state != "Z"


@pytest.fixture
def alive():
    """Whether a process runs, a zombie counting as ended."""
    return _alive


@pytest.fixture(scope="session", autouse=True)
def checkout_models_left_alone():
    """A test that writes another text into the checkout's generated model files or merged netlists would fail the
    decks of a sweep running in the same checkout, so the suite fails when a file that was there at its start has
    changed."""
    files = [path for folder in ("models", "merged") for path in (RECORDS / "build" / folder).glob("*.spice")]
    before = {path: path.stat().st_mtime_ns for path in files}
    yield
    changed = [path.name for path, stamp in before.items() if not path.is_file() or path.stat().st_mtime_ns != stamp]
    assert not changed, f"the suite rewrote the generated model files {', '.join(changed)} of the checkout"
