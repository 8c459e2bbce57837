import os
import subprocess
import sys
from pathlib import Path

import pytest

from crossring_tvfit import kit

CHECKOUT = Path(__file__).resolve().parents[1]


def git(folder: Path, *arguments: str) -> str:
    return subprocess.run(["git", "--no-optional-locks", "-C", str(folder), *arguments], capture_output=True,
                          text=True, check=True).stdout


# project folders

@pytest.fixture(scope="module")
def module_root():
    return kit.project_root()


def test_test_runs_in_a_fresh_project_folder_outside_the_checkout(tmp_path):
    root = kit.project_root()

    assert not root.resolve().is_relative_to(CHECKOUT)
    assert not root.is_relative_to(tmp_path)
    assert [path.relative_to(root).as_posix() for path in sorted(root.rglob("*")) if path.is_dir()] == [
        "build", "build/extracted"]
    assert sorted(path.name for path in (root / "build" / "extracted").iterdir()) == sorted(
        path.name for path in (CHECKOUT / "build" / "extracted").iterdir())


def test_module_fixture_runs_outside_the_checkout(module_root):
    assert not module_root.resolve().is_relative_to(CHECKOUT)
    assert module_root != kit.project_root()


def test_test_that_points_the_root_at_the_checkout_fails(monkeypatch):
    import conftest

    for root, fails in ((CHECKOUT, True), (CHECKOUT / "." / "tests" / "..", True), (CHECKOUT / "tests", False)):
        call = conftest.pytest_runtest_call(None)
        next(call)
        monkeypatch.setenv("TVFIT_ROOT", str(root))
        if fails:
            with pytest.raises(AssertionError, match="TVFIT_ROOT names the checkout"):
                call.send("outcome")
        else:
            with pytest.raises(StopIteration) as ended:
                call.send("outcome")
            assert ended.value.value == "outcome"


def test_checkout_copy_holds_the_working_tree_at_its_commit(checkout):
    assert kit.project_root() == checkout and not checkout.resolve().is_relative_to(CHECKOUT)
    assert git(checkout, "rev-parse", "HEAD") == git(CHECKOUT, "rev-parse", "HEAD")
    assert git(checkout, "status", "--porcelain") == git(CHECKOUT, "status", "--porcelain")
    for name in git(CHECKOUT, "ls-files", "results", "doc").split():
        assert (checkout / name).read_bytes() == (CHECKOUT / name).read_bytes(), name


# worker count

def test_auto_worker_count_follows_the_cores_the_suite_may_use(tmp_path):
    cores = sorted(os.sched_getaffinity(0))[:2]
    environment = {name: value for name, value in os.environ.items()
                   if not name.startswith(("PYTEST_XDIST", "PYTEST_CURRENT"))}
    test = "tests/test_parallel.py::test_module_fixture_runs_outside_the_checkout"
    done = subprocess.run([sys.executable, "-m", "pytest", "-n", "auto", "-p", "no:cacheprovider", "--basetemp",
                           str(tmp_path / "inner"), test], cwd=CHECKOUT,
                          env=environment, preexec_fn=lambda: os.sched_setaffinity(0, cores), capture_output=True,
                          text=True)

    assert done.returncode == 0, done.stdout + done.stderr
    created = [line for line in done.stdout.splitlines() if line.startswith("created:")]
    assert created == [f"created: {len(cores)}/{len(cores)} worker{'s' if len(cores) > 1 else ''}"], done.stdout
