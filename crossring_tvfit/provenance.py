import os
import shlex
import subprocess
import sys
from pathlib import Path


def own_command() -> str:
    """Command line of this process, in the form that cli.main gives the study page."""
    return "python3 -m crossring_tvfit " + shlex.join(sys.argv[1:])


def _git(folder: Path, *arguments: str) -> subprocess.CompletedProcess:
    # git's own messages are matched below, so they must not be translated
    try:
        return subprocess.run(["git", "-C", str(folder), *arguments], capture_output=True, text=True,
                              env={**os.environ, "LC_ALL": "C"})
    except FileNotFoundError:
        raise ValueError("git is not installed, so the commit of the records is not known") from None


def _checked(done: subprocess.CompletedProcess, folder: Path) -> str:
    if done.returncode != 0:
        raise ValueError(f"git {' '.join(done.args[3:])} failed in {folder}: {done.stderr.strip()}")
    return done.stdout


def records_commit(paths: list[Path]) -> str:
    """Last commit that changed any of the paths, with a note on uncommitted changes to them."""
    folder = paths[0].resolve().parent
    found = _git(folder, "rev-parse", "--show-toplevel")
    if found.returncode != 0 and "not a git repository" in found.stderr:
        return "none, because the records are not in a git checkout"
    top = Path(_checked(found, folder).strip()).resolve()
    names = [path.resolve().relative_to(top).as_posix() for path in paths]

    # a checkout without any commit has no HEAD for git log to start from
    if _git(top, "rev-parse", "--verify", "--quiet", "HEAD").returncode != 0:
        commit = ""
    else:
        commit = _checked(_git(top, "log", "-1", "--format=%H", "--", *names), top).strip()
    status = _git(top, "status", "--porcelain", "--untracked-files=all", "--ignored", "--", *names)
    changed = [line[3:] for line in _checked(status, top).splitlines()]

    text = f"``{commit}``" if commit else "none, because no commit holds the records"
    if changed:
        text += f", and the working tree holds uncommitted changes to {', '.join(sorted(changed))}"
    return text
