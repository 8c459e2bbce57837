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

    for cell, entry in report.get("cells", {}).items():
        for corner, data in entry["corners"].items():
            library = report_path.parent / corner / f"tvfit_{corner}.lib"
            if not library.is_file():
                problems.append(f"{cell} {corner}: {library} is missing")
                continue
            written = {(key[2], key[1], key[4]) for key in read_tables(library) if key[0] == cell}
            checked = {}
            for check in data["checks"]:
                checked[(check["arc"].split("_")[0], "", check["table"])] = check
            for pin, output, table in sorted(written):
                arcs = [check for (arc_pin, _, name), check in checked.items() if arc_pin == pin and name == table]
                if not arcs:
                    problems.append(f"{cell} {corner} {pin} {table}: written without an unseen-point check")
                for check in arcs:
                    if not check["passed"]:
                        problems.append(f"{cell} {corner} {check['arc']} {table}: written although its unseen-point "
                                        f"error is {check['worst_seconds'] * 1e12:.2f} ps "
                                        f"({check['worst_fraction']:.1%})")
    for item in report.get("left_out", []):
        if not any(_covers(key, item["key"]) for key in listed):
            problems.append(f"{item['key']} left out but not on the pending list: {item['reason']}")
    return problems


def _covers(pattern: str, key: str) -> bool:
    regex = "^" + re.escape(pattern).replace(r"\*", ".*") + "$"
    return re.match(regex, key) is not None or re.match(regex, "tvfit:" + key) is not None
