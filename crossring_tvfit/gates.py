import json
import re
from pathlib import Path

from .liberty_writer import read_tables

GATE_PATTERNS = (
    re.compile(r"^[\w*-]+:(arcs|reference)(:|$)"),
    re.compile(r"(unseen|timed_path|kit_median)", re.I),
)


def pending_keys(text: str) -> list[str]:
    keys = []
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped or stripped.startswith("#"):
            continue
        parts = stripped.split(None, 1)
        if len(parts) < 2:
            raise ValueError(f"signoff/pending line {number} has a key but no reason: {stripped}")
        keys.append(parts[0])
    return keys


def check_pending(text: str) -> list[str]:
    """Accuracy gates must never stand on the pending list."""
    try:
        keys = pending_keys(text)
    except ValueError as error:
        return [str(error)]
    return [f"accuracy gate on the pending list: {key}" for key in keys
            if any(pattern.search(key) for pattern in GATE_PATTERNS)]


def check_unseen(report_path: Path, pending_path: Path) -> list[str]:
    """Every written table passed its unseen points; every part left out is listed as pending."""
    if not report_path.is_file():
        return [f"{report_path} is missing: the library was not built"]
    report = json.loads(report_path.read_text())
    pending = pending_path.read_text() if pending_path.is_file() else ""
    listed = set(pending_keys(pending))
    problems = []
    if not report.get("cells"):
        problems.append("the report holds no characterised cell")

    corners = report.get("corners", [])
    for stale in sorted(report_path.parent.glob("*/*.lib")):
        if stale.parent.name not in corners:
            problems.append(f"{stale} belongs to no corner of the report")
    for corner in corners:
        library = report_path.parent / corner / f"tvfit_{corner}.lib"
        if not library.is_file():
            if any(corner in entry["corners"] for entry in report.get("cells", {}).values()):
                problems.append(f"{corner}: {library} is missing")
            continue
        for cell, output, related, when, table in sorted(read_tables(library), key=str):
            checks = report.get("cells", {}).get(cell, {}).get("corners", {}).get(corner, {}).get("checks", [])
            found = [check for check in checks
                     if check.get("pin") == related and check.get("when") == when and check["table"] == table]
            if not found:
                problems.append(f"{cell} {corner} {related} ({when}) {table}: written without an unseen-point check")
            for check in found:
                if not check["passed"]:
                    problems.append(f"{cell} {corner} {check['arc']} {table}: written although its unseen-point "
                                    f"error is {check['worst_seconds'] * 1e12:.2f} ps ({check['worst_fraction']:.1%})")
    for item in report.get("left_out", []):
        if not any(_covers(key, item["key"]) for key in listed):
            problems.append(f"{item['key']} left out but not on the pending list: {item['reason']}")
    return problems


def _covers(pattern: str, key: str) -> bool:
    regex = "^" + re.escape(pattern).replace(r"\*", ".*") + "$"
    return re.match(regex, key) is not None or re.match(regex, "tvfit:" + key) is not None
