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
