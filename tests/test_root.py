import os
import shutil
import subprocess
from pathlib import Path

import pytest

from crossring_tvfit import cli, kit
from crossring_tvfit.study.report import FILES

CHECKOUT = Path(__file__).resolve().parents[1]
VENV = CHECKOUT / "build" / "venv"


def _work_folder(folder: Path) -> Path:
    shutil.copytree(CHECKOUT / "results", folder / "results")
    (folder / "signoff").mkdir()
    shutil.copy(CHECKOUT / "signoff" / "pending", folder / "signoff" / "pending")

    # the physics baseline reads the device sizes of the ring cells from their extracted netlists
    shutil.copytree(CHECKOUT / "build" / "extracted", folder / "build" / "extracted")
    return folder


def _report_files(folder: Path) -> list[str]:
    report = folder / "build" / "report"
    return sorted(path.name for path in report.iterdir()) if report.is_dir() else []


@pytest.fixture
def no_root(monkeypatch):
    # set before it is removed, so that monkeypatch also removes the root that main puts in the environment
    monkeypatch.setenv("TVFIT_ROOT", "")
    monkeypatch.delenv("TVFIT_ROOT")


@pytest.fixture
def folders(tmp_path, monkeypatch, no_root):
    """Three folders whose pending lists name their own folder."""
    made = {}
    for name in ("option", "environment", "current"):
        (tmp_path / name / "signoff").mkdir(parents=True)
        (tmp_path / name / "signoff" / "pending").write_text(f"study:{name}_folder    pending list of {name}\n")
        made[name] = tmp_path / name
    monkeypatch.chdir(made["current"])
    return made


def _pending_of(capsys, *options) -> str:
    assert cli.main([*options, "pending"]) == 0
    return capsys.readouterr().out.split()[0]


# root order

def test_root_option_wins_over_environment(folders, monkeypatch, capsys):
    monkeypatch.setenv("TVFIT_ROOT", str(folders["environment"]))
    assert _pending_of(capsys, "--root", str(folders["option"])) == "study:option_folder"
    assert kit.project_root() == folders["option"]


def test_environment_wins_over_current_folder(folders, monkeypatch, capsys):
    monkeypatch.setenv("TVFIT_ROOT", str(folders["environment"]))
    assert _pending_of(capsys) == "study:environment_folder"


def test_current_folder_by_default(folders, capsys):
    assert _pending_of(capsys) == "study:current_folder"


def test_relative_root_is_taken_from_current_folder(folders, monkeypatch, capsys):
    monkeypatch.chdir(folders["option"].parent)
    assert _pending_of(capsys, "--root", "option") == "study:option_folder"
    assert os.environ["TVFIT_ROOT"] == str(folders["option"])


@pytest.mark.parametrize("kind", ["missing", "file"])
def test_root_that_is_no_folder_fails(folders, capsys, kind):
    path = folders["current"] / "signoff" / ("absent" if kind == "missing" else "pending")
    assert cli.main(["--root", str(path), "pending"]) == 2
    assert f"tvfit: --root {path} is not a folder" in capsys.readouterr().err


def test_environment_root_that_is_no_folder_fails(folders, monkeypatch, capsys):
    monkeypatch.setenv("TVFIT_ROOT", str(folders["current"] / "absent"))
    assert cli.main(["pending"]) == 2
    assert "is not a folder" in capsys.readouterr().err


# report outside the checkout

def test_report_lands_in_current_folder(tmp_path, monkeypatch, no_root):
    work = _work_folder(tmp_path / "work")
    monkeypatch.chdir(work)
    assert cli.main(["report"]) == 0
    assert _report_files(work) == sorted(FILES)


@pytest.mark.installed
@pytest.mark.parametrize("option", [False, True], ids=["current_folder", "root_option"])
def test_installed_report_lands_in_work_folder(tmp_path, option):
    python = VENV / "bin" / "python"
    assert python.is_file(), f"{python} is missing; make installed builds the virtual environment"
    where = subprocess.run([python, "-c", "import crossring_tvfit; print(crossring_tvfit.__file__)"], cwd=tmp_path,
                           capture_output=True, text=True)
    assert where.returncode == 0, where.stderr
    site = Path(where.stdout.strip()).parent.parent
    assert site.is_relative_to(VENV), f"crossring_tvfit is imported from {site}, not from {VENV}"

    work = _work_folder(tmp_path / "work")
    environment = {name: value for name, value in os.environ.items() if name != "TVFIT_ROOT"}
    command = [VENV / "bin" / "tvfit", *(["--root", str(work)] if option else []), "report"]
    done = subprocess.run(command, cwd=tmp_path if option else work, env=environment, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    assert _report_files(work) == sorted(FILES)
    assert not (site / "build").exists(), f"tvfit wrote into {site / 'build'}"
    assert not (tmp_path / "build").exists()
