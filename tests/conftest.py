import os
import shutil
import signal
from pathlib import Path

import pytest

# the suite reads the checkout's records wherever it is started from
os.environ.setdefault("TVFIT_ROOT", str(Path(__file__).resolve().parents[1]))

# a suite started in the background of a non-interactive shell inherits an ignored SIGINT, which the interrupt
# tests and their child processes need; a Python handler is reset to the default in every child at exec
if signal.getsignal(signal.SIGINT) == signal.SIG_IGN:
    signal.signal(signal.SIGINT, signal.default_int_handler)


@pytest.fixture
def project(tmp_path, monkeypatch):
    root = tmp_path / "project"
    root.mkdir()

    # the settled start reads the inner nodes of every ring cell from the extracted netlists
    extracted = Path(os.environ["TVFIT_ROOT"]) / "build" / "extracted"
    if extracted.is_dir():
        shutil.copytree(extracted, root / "build" / "extracted")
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
    """A test that writes another text into the checkout's generated model files would fail the decks of a sweep
    running in the same checkout, so the suite fails when a file that was there at its start has changed."""
    folder = Path(os.environ["TVFIT_ROOT"]) / "build" / "models"
    before = {path: path.stat().st_mtime_ns for path in folder.glob("*.spice")} if folder.is_dir() else {}
    yield
    changed = [path.name for path, stamp in before.items() if not path.is_file() or path.stat().st_mtime_ns != stamp]
    assert not changed, f"the suite rewrote the generated model files {', '.join(changed)} of the checkout"
