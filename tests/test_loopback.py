import itertools
import os
import signal
import socket
import subprocess
import sys
import time
from pathlib import Path
from types import SimpleNamespace

import pytest

from crossring_tvfit import loopback as loopback_module

ROOT = Path(__file__).resolve().parents[1]

# each script gets the scheduler address as its first argument
COUNT_THREADS = ("import sys; from distributed import Client; client = Client(sys.argv[1]); "
                 "print('threads', sorted(client.nthreads().values()), flush=True); sys.exit(3)")
KILL_ONE_WORKER = ("import os, signal, sys, time; from distributed import Client; client = Client(sys.argv[1]); "
                   "[pid] = client.run(os.getpid, workers=sorted(client.nthreads())[:1]).values(); "
                   "os.kill(pid, signal.SIGKILL); time.sleep(2)")
SPAWN_GROUP = ("import subprocess, sys; from distributed import Client; client = Client(sys.argv[1]); "
               "spawn = lambda: subprocess.Popen(['sleep', '600'], process_group=0).pid; "
               "print('spawned', client.submit(spawn).result(), flush=True)")


def loopback(*arguments, environment=None):
    return subprocess.run([sys.executable, "-m", "crossring_tvfit.loopback", *arguments], cwd=ROOT,
                          capture_output=True, text=True, timeout=90, env={**os.environ, **(environment or {})})


def address_of(output):
    line = next(line for line in output.splitlines() if line.startswith("loopback: scheduler "))
    host, port = line.split()[2].rstrip(",").removeprefix("tcp://").split(":")
    return host, int(port)


def answers(host, port):
    with socket.socket() as probe:
        probe.settimeout(1)
        return probe.connect_ex((host, port)) == 0


def test_command_runs_on_two_single_thread_workers_and_cluster_stops():
    done = loopback("--workers", "2", "--", sys.executable, "-c", COUNT_THREADS, "{scheduler}")

    assert done.returncode == 3, done.stderr
    assert "threads [1, 1]" in done.stdout
    assert "cluster stopped, command status 3" in done.stdout
    host, port = address_of(done.stdout)
    assert host == "127.0.0.1"
    assert not answers(host, port)


def test_worker_that_dies_fails_the_run():
    done = loopback("--workers", "2", "--", sys.executable, "-c", KILL_ONE_WORKER, "{scheduler}")

    assert done.returncode == 1
    assert "exited with status -9 during the run" in done.stderr
    assert not answers(*address_of(done.stdout))


def test_clock_far_ahead_cuts_nothing(monkeypatch, capfd):
    readings = itertools.count(0.0, 1e6)
    monkeypatch.setattr(loopback_module, "time", SimpleNamespace(monotonic=lambda: next(readings), sleep=time.sleep))

    status = loopback_module.main(["--workers", "1", "--", sys.executable, "-c", COUNT_THREADS, "{scheduler}"])

    output, error = capfd.readouterr()
    assert status == 3, error
    assert "threads [1]" in output
    assert "cluster stopped, command status 3" in output


def test_seconds_option_is_refused():
    done = loopback("--workers", "1", "--seconds", "8", "--", "true", "{scheduler}")

    assert done.returncode == 2
    assert "unrecognized arguments: --seconds" in done.stderr


def alive(pid):
    try:
        return Path(f"/proc/{pid}/stat").read_text().rsplit(")", 1)[1].split()[0] != "Z"
    except FileNotFoundError:
        return False


def children(pid):
    found = set()
    for task in Path(f"/proc/{pid}/task").iterdir():
        found.update(int(child) for child in (task / "children").read_text().split())
    return sorted(found)


# the command notes its pid and waits; SIGTERM makes it note that and end
WAIT_FOR_TERM = ("import os, pathlib, signal, sys, time\n"
                 "folder = pathlib.Path(sys.argv[2])\n"
                 "signal.signal(signal.SIGTERM, lambda *_: (folder.joinpath('terminated').touch(), sys.exit(0)))\n"
                 "folder.joinpath('pid').write_text(str(os.getpid()))\n"
                 "time.sleep(600)\n")


@pytest.mark.parametrize("name", ["INT", "TERM", "HUP"])
def test_stopped_loopback_ends_its_command_and_cluster(tmp_path, name):
    number = signal.Signals[f"SIG{name}"]
    with open(tmp_path / "out", "w") as output, open(tmp_path / "err", "w") as error:
        run = subprocess.Popen([sys.executable, "-m", "crossring_tvfit.loopback", "--workers", "1", "--",
                                sys.executable, "-c", WAIT_FOR_TERM, "{scheduler}", str(tmp_path)],
                               cwd=ROOT, stdout=output, stderr=error, start_new_session=True)
    started = []
    try:
        for _ in range(600):
            if (tmp_path / "pid").is_file() or run.poll() is not None:
                break
            time.sleep(0.1)
        assert (tmp_path / "pid").is_file(), (tmp_path / "err").read_text()
        started = children(run.pid)
        os.kill(run.pid, number)
        run.wait(timeout=60)
        for _ in range(50):
            if not any(map(alive, started)):
                break
            time.sleep(0.1)
        left = [pid for pid in started if alive(pid)]
    finally:
        for group in [run.pid, *started]:
            try:
                os.killpg(group, signal.SIGKILL)
            except ProcessLookupError:
                pass
        run.wait()

    assert len(started) == 3 and left == []
    assert run.returncode == 128 + number
    assert f"loopback: stopped by SIG{name}, cluster stopped" in (tmp_path / "err").read_text()
    assert (tmp_path / "terminated").is_file()
    assert not answers(*address_of((tmp_path / "out").read_text()))


def test_process_group_left_on_a_worker_is_killed_with_the_cluster():
    done = loopback("--workers", "1", "--", sys.executable, "-c", SPAWN_GROUP, "{scheduler}")

    assert done.returncode == 0, done.stderr
    pid = int(next(line for line in done.stdout.splitlines() if line.startswith("spawned ")).split()[1])
    try:
        for _ in range(50):
            if not alive(pid):
                break
            time.sleep(0.1)
        assert not alive(pid)
    finally:
        if alive(pid):
            os.kill(pid, signal.SIGKILL)


def test_missing_distributed_fails(tmp_path):
    (tmp_path / "distributed").mkdir()
    (tmp_path / "distributed" / "__init__.py").write_text("raise ImportError('no distributed here')\n")

    done = loopback("--", "true", "{scheduler}", environment={"PYTHONPATH": str(tmp_path)})

    assert done.returncode == 1
    assert "the distributed package cannot be imported: no distributed here" in done.stderr


def test_scheduler_that_does_not_start_fails(tmp_path):
    (tmp_path / "sitecustomize.py").write_text("import sys\nif sys.argv[1:2] == ['scheduler']:\n    sys.exit(4)\n")

    # python reports a failed site import as status 1

    done = loopback("--", "true", "{scheduler}", environment={"PYTHONPATH": str(tmp_path)})

    assert done.returncode == 1
    assert "dask scheduler exited with status 1" in done.stderr
    assert "SystemExit: 4" in done.stderr


def test_command_without_placeholder_is_refused():
    done = loopback("--", "true")

    assert done.returncode == 2
    assert "{scheduler}" in done.stderr


# project folder and package of the workers

WORKER_PATHS = ("import os, sys; from distributed import Client; client = Client(sys.argv[1]); "
                "probe = lambda: (os.environ['TVFIT_ROOT'], __import__('crossring_tvfit').__file__); "
                "print('worker', *client.submit(probe).result(), flush=True)")


def test_workers_take_the_project_folder_and_package_of_the_loopback(tmp_path):
    done = subprocess.run([sys.executable, "-m", "crossring_tvfit.loopback", "--workers", "1", "--", sys.executable,
                           "-c", WORKER_PATHS, "{scheduler}"], cwd=tmp_path, capture_output=True, text=True,
                          timeout=90, env={**{name: value for name, value in os.environ.items()
                                              if name != "TVFIT_ROOT"}, "PYTHONPATH": str(ROOT)})

    assert done.returncode == 0, done.stderr
    line = next(line for line in done.stdout.splitlines() if line.startswith("worker "))
    assert line.split()[1:] == [str(tmp_path), str(ROOT / "crossring_tvfit" / "__init__.py")]
