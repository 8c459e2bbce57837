import argparse
import json
import os
import signal
import subprocess
import sys
import tempfile
import time
from pathlib import Path

from . import kit
from .pool import Stopped, stop_on_signals

HOST = "127.0.0.1"
PLACEHOLDER = "{scheduler}"
POLL_SECONDS = 0.1


class ClusterError(RuntimeError):
    pass


def _start(command: list[str], log: Path, environment: dict) -> subprocess.Popen:
    with open(log, "w") as handle:
        return subprocess.Popen(command, stdin=subprocess.DEVNULL, stdout=handle, stderr=subprocess.STDOUT,
                                env=environment, cwd=kit.project_root(), start_new_session=True)


def _session_groups(session: int) -> set[int]:
    groups = set()
    for status in Path("/proc").glob("[0-9]*/stat"):
        try:
            fields = status.read_text().rsplit(")", 1)[1].split()
        except (OSError, IndexError):
            continue
        if int(fields[3]) == session:
            groups.add(int(fields[2]))
    return groups


def _kill_group(group: int) -> None:
    try:
        os.killpg(group, signal.SIGKILL)
    except ProcessLookupError:
        pass


def _stop(processes: list[subprocess.Popen]) -> None:
    # the cluster holds nothing worth a graceful close. Every ngspice on a worker leads its own process
    # group, so the groups left in the worker's session are killed once the worker can start no more
    for process in processes:
        _kill_group(process.pid)
        for group in _session_groups(process.pid):
            _kill_group(group)
        process.wait()


def _tail(log: Path) -> str:
    return "\n".join(log.read_text(errors="replace").splitlines()[-15:]) if log.is_file() else "(no log)"


def _check_running(processes: list[subprocess.Popen], logs: list[Path], when: str) -> None:
    for process, log in zip(processes, logs):
        if process.poll() is not None:
            raise ClusterError(f"{log.stem} exited with status {process.returncode} {when}:\n{_tail(log)}")


def _scheduler_address(path: Path, scheduler: subprocess.Popen, log: Path) -> str:
    while scheduler.poll() is None:
        if path.is_file():
            try:
                return json.loads(path.read_text())["address"]
            except (json.JSONDecodeError, KeyError):
                pass
        time.sleep(POLL_SECONDS)
    raise ClusterError(f"dask scheduler exited with status {scheduler.returncode}:\n{_tail(log)}")


def _client(address: str, processes: list[subprocess.Popen], logs: list[Path], when: str):
    from distributed import Client

    # Dask bounds every connection attempt by its own time-out, so an attempt that runs out is made again for as
    # long as every process of the cluster runs
    while True:
        _check_running(processes, logs, when)
        try:
            return Client(address, set_as_default=False)
        except (OSError, TimeoutError):
            time.sleep(POLL_SECONDS)


def _joined(address: str, count: int, processes: list[subprocess.Popen], logs: list[Path]) -> set[str]:
    with _client(address, processes, logs, "before the workers joined") as client:
        while True:
            _check_running(processes, logs, "before the workers joined")
            workers = set(client.nthreads())
            if len(workers) >= count:
                return workers
            time.sleep(POLL_SECONDS)


def _run_command(command: list[str], environment: dict) -> int:
    process = subprocess.Popen(command, stdin=subprocess.DEVNULL, env=environment)
    try:
        return process.wait()
    except KeyboardInterrupt:
        # the command is sent SIGTERM, so that it stops its own decks before the cluster goes, and a second
        # interrupt kills it
        try:
            if process.poll() is None:
                process.terminate()
                process.wait()
        finally:
            if process.poll() is None:
                process.kill()
                process.wait()
        raise


def run(arguments: list[str], workers: int) -> int:
    """Runs the command against a fresh loopback cluster; any fault of the cluster fails the run."""
    try:
        import distributed  # noqa: F401
    except ImportError as error:
        raise ClusterError(f"the distributed package cannot be imported: {error}") from error

    # workers import this process's own package and take its project folder
    environment = dict(os.environ)
    package = Path(__file__).resolve().parent.parent
    environment["PYTHONPATH"] = os.pathsep.join(filter(None, [str(package), os.environ.get("PYTHONPATH")]))
    environment["TVFIT_ROOT"] = str(kit.project_root())

    # a task whose worker dies fails at once instead of running again on another worker
    environment["DASK_DISTRIBUTED__SCHEDULER__ALLOWED_FAILURES"] = "0"

    with tempfile.TemporaryDirectory(prefix="tvfit-dask-") as folder:
        folder = Path(folder)
        scheduler_file = folder / "scheduler.json"
        processes: list[subprocess.Popen] = []
        logs: list[Path] = []
        try:
            logs.append(folder / "scheduler.log")
            processes.append(_start([sys.executable, "-m", "dask", "scheduler", "--host", HOST, "--port", "0",
                                     "--no-dashboard", "--scheduler-file", str(scheduler_file)], logs[0], environment))
            address = _scheduler_address(scheduler_file, processes[0], logs[0])
            for index in range(workers):
                logs.append(folder / f"worker{index}.log")
                processes.append(_start([sys.executable, "-m", "dask", "worker", address, "--host", HOST,
                                         "--nthreads", "1", "--no-nanny", "--no-dashboard", "--name", f"worker{index}",
                                         "--local-directory", str(folder / f"worker{index}")], logs[-1], environment))
            started = _joined(address, workers, processes, logs)
            print(f"loopback: scheduler {address}, {len(started)} worker(s) of one thread", flush=True)

            command = [address if word == PLACEHOLDER else word for word in arguments]
            status = _run_command(command, environment)

            # a worker that died and was replaced would still make the count
            _check_running(processes, logs, "during the run")
            with _client(address, processes, logs, "after the run") as client:
                ended = set(client.nthreads())
            if ended != started:
                raise ClusterError(f"the workers changed during the run: {sorted(started)} at the start, "
                                   f"{sorted(ended)} at the end")
            return status
        finally:
            _stop(processes)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m crossring_tvfit.loopback",
                                     description="run a command against a Dask cluster on 127.0.0.1, with "
                                                 f"{PLACEHOLDER} in its arguments replaced by the scheduler address; "
                                                 "the cluster stops when the command ends or on an interrupt, "
                                                 "SIGTERM or SIGHUP")
    parser.add_argument("--workers", type=int, default=2, help="worker processes of one thread each")
    parser.add_argument("command", nargs=argparse.REMAINDER)
    arguments = parser.parse_args(argv)
    command = arguments.command[1:] if arguments.command[:1] == ["--"] else arguments.command
    if not command or PLACEHOLDER not in command:
        parser.error(f"give a command after --, with {PLACEHOLDER} where the scheduler address goes")
    if arguments.workers < 1:
        parser.error("--workers must be at least 1")
    try:
        with stop_on_signals():
            status = run(command, arguments.workers)
    except ClusterError as error:
        print(f"loopback: {error}", file=sys.stderr)
        return 1
    except KeyboardInterrupt as stop:
        number = stop.signal if isinstance(stop, Stopped) else signal.SIGINT
        print(f"loopback: stopped by {number.name}, cluster stopped", file=sys.stderr)
        return 128 + number
    print(f"loopback: cluster stopped, command status {status}", flush=True)
    return status


if __name__ == "__main__":
    sys.exit(main())
