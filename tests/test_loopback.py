import os
import signal
import socket
import subprocess
import sys
import time
from pathlib import Path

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


def loopback(*arguments, environment=None, seconds=60):
    started = time.monotonic()
    done = subprocess.run([sys.executable, "-m", "crossring_tvfit.loopback", *arguments], cwd=ROOT,
                          capture_output=True, text=True, timeout=seconds + 30, env={**os.environ, **(environment or {})})
    return done, time.monotonic() - started


def address_of(output):
    line = next(line for line in output.splitlines() if line.startswith("loopback: scheduler "))
    host, port = line.split()[2].rstrip(",").removeprefix("tcp://").split(":")
    return host, int(port)


def answers(host, port):
    with socket.socket() as probe:
        probe.settimeout(1)
        return probe.connect_ex((host, port)) == 0


def test_command_runs_on_two_single_thread_workers_and_cluster_stops():
    done, _ = loopback("--workers", "2", "--", sys.executable, "-c", COUNT_THREADS, "{scheduler}")

    assert done.returncode == 3, done.stderr
    assert "threads [1, 1]" in done.stdout
    assert "cluster stopped, command status 3" in done.stdout
    host, port = address_of(done.stdout)
    assert host == "127.0.0.1"
    assert not answers(host, port)


def test_worker_that_dies_fails_the_run():
    done, _ = loopback("--workers", "2", "--", sys.executable, "-c", KILL_ONE_WORKER, "{scheduler}")

    assert done.returncode == 1
    assert "exited with status -9 during the run" in done.stderr
    assert not answers(*address_of(done.stdout))


def test_command_past_the_limit_fails_and_cluster_stops():
    done, seconds = loopback("--workers", "1", "--seconds", "8", "--", sys.executable, "-c",
                             "import time; time.sleep(60)", "{scheduler}")

    assert done.returncode == 1
    assert "did not end within 8 s" in done.stderr
    assert seconds < 20
    assert not answers(*address_of(done.stdout))


def alive(pid):
    try:
        return Path(f"/proc/{pid}/stat").read_text().rsplit(")", 1)[1].split()[0] != "Z"
    except FileNotFoundError:
        return False


def test_process_group_left_on_a_worker_is_killed_with_the_cluster():
    done, _ = loopback("--workers", "1", "--", sys.executable, "-c", SPAWN_GROUP, "{scheduler}")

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

    done, _ = loopback("--", "true", "{scheduler}", environment={"PYTHONPATH": str(tmp_path)})

    assert done.returncode == 1
    assert "the distributed package cannot be imported: no distributed here" in done.stderr


def test_scheduler_that_does_not_start_fails(tmp_path):
    (tmp_path / "sitecustomize.py").write_text("import sys\nif sys.argv[1:2] == ['scheduler']:\n    sys.exit(4)\n")

    # python reports a failed site import as status 1

    done, _ = loopback("--", "true", "{scheduler}", environment={"PYTHONPATH": str(tmp_path)})

    assert done.returncode == 1
    assert "dask scheduler exited with status 1" in done.stderr
    assert "SystemExit: 4" in done.stderr


def test_command_without_placeholder_is_refused():
    done, _ = loopback("--", "true")

    assert done.returncode == 2
    assert "{scheduler}" in done.stderr
