import math
import os
from dataclasses import dataclass
from pathlib import Path

from . import kit

JUNCTIONS = ("ad", "as", "pd", "ps")
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
NUMERIC = ("w", "l", "m") + JUNCTIONS


class FingerError(ValueError):
    pass


@dataclass(frozen=True)
class Merge:
    fingers: tuple[str, ...]
    model: str
    terminals: tuple[str, str, str, str]
    m: float

    @property
    def instance(self) -> str:
        return self.fingers[0]


@dataclass
class _Device:
    name: str
    terminals: tuple[str, str, str, str]
    model: str
    order: list[str]
    values: dict[str, str]
    numbers: dict[str, float]
    lines: list[int]

    @property
    def drain(self) -> str:
        return self.terminals[0].lower()

    @property
    def source(self) -> str:
        return self.terminals[2].lower()

    @property
    def m(self) -> float:
        return self.numbers.get("m", 1.0)

    def group(self) -> tuple:
        others = tuple(sorted((name, value.lower()) for name, value in self.values.items()
                              if name not in NUMERIC))
        return (self.model.lower(), self.terminals[1].lower(), self.terminals[3].lower(),
                tuple(sorted((self.drain, self.source))), self.numbers["w"], self.numbers["l"], self.m, others)


def _logical_lines(text: str) -> list[tuple[str, list[int]]]:
    """Lines with their '+' continuations joined, each with the indices of its physical lines."""
    lines: list[tuple[str, list[int]]] = []
    for index, line in enumerate(text.splitlines()):
        if line.startswith("+") and lines:
            joined, indices = lines[-1]
            lines[-1] = (joined + " " + line[1:], indices + [index])
        else:
            lines.append((line, [index]))
    return lines


def _device(line: str, lines: list[int], where: str) -> _Device:
    words = line.split()
    positional = [word for word in words if "=" not in word]
    if len(positional) != 6 or any("=" not in word for word in words[6:]):
        raise FingerError(f"{where}: expected a name, four terminals, a model and name=value parameters, "
                          f"found {line.strip()!r}")
    values: dict[str, str] = {}
    order: list[str] = []
    for word in words[6:]:
        name, value = word.split("=", 1)
        name = name.lower()
        if not name or not value:
            raise FingerError(f"{where}: parameter {word!r} has no name or no value")
        if name in values:
            raise FingerError(f"{where}: parameter {name} is given twice")
        values[name] = value
        order.append(name)

    numbers = {}
    for name in NUMERIC:
        if name not in values:
            continue
        try:
            numbers[name] = float(values[name])
        except ValueError:
            raise FingerError(f"{where}: {name}={values[name]} is not a number") from None
        if not math.isfinite(numbers[name]) or numbers[name] < 0:
            raise FingerError(f"{where}: {name}={values[name]} is not a finite size")
    if "w" not in numbers or "l" not in numbers:
        raise FingerError(f"{where}: the device has no w or no l")
    if numbers.get("m", 1.0) <= 0:
        raise FingerError(f"{where}: m={values['m']} is not positive")
    return _Device(words[0], tuple(words[1:5]), words[5], order, values, numbers, lines)


def _merged_line(devices: list[_Device]) -> str:
    first = devices[0]

    # totals per terminal of the first finger; a finger turned round brings its source side to the drain
    totals = {name: 0.0 for name in JUNCTIONS}
    for device in devices:
        turned = device.drain != first.drain
        for name in JUNCTIONS:
            totals[name] += device.m * device.numbers.get(SWAPPED[name] if turned else name, 0.0)

    # m on the instance reaches the BSIM4 device inside the kit's subcircuit, which scales every current and
    # charge by m, the junction ones included, so the areas and perimeters are written per finger (total / m)
    count = sum(device.m for device in devices)
    values = dict(first.values)
    order = list(first.order)
    for name in JUNCTIONS + ("m",):
        if name not in values and (name == "m" or any(name in device.values for device in devices)):
            order.append(name)
    for name in JUNCTIONS:
        values[name] = f"{totals[name] / count:.12g}"
    values["m"] = f"{count:.12g}"
    return " ".join([first.name, *first.terminals, first.model] + [f"{name}={values[name]}" for name in order])


def merge_subckt(text: str, cell: str, source: str = "netlist") -> tuple[str, list[Merge]]:
    """The netlist text with the parallel fingers of the cell's subcircuit merged, and the merges made."""
    name = kit.full_name(cell)
    physical = text.splitlines()
    start = end = None
    devices: list[_Device] = []
    for line, indices in _logical_lines(text):
        words = line.split()
        where = f"{source} line {indices[0] + 1}"
        keyword = words[0].lower() if words else ""
        if start is None:
            if keyword == ".subckt" and len(words) > 1 and words[1].lower() == name.lower():
                start = indices[0]
            continue
        if keyword == ".subckt":
            raise FingerError(f"{where}: a subcircuit inside {name} is not read")
        if keyword == ".ends":
            end = indices[0]
            break
        if keyword[:1] in ("x", "m"):
            devices.append(_device(line, indices, where))
    if start is None:
        raise FingerError(f"{source} holds no subcircuit {name}")
    if end is None:
        raise FingerError(f"{source}: subcircuit {name} has no .ends")

    groups: dict[tuple, list[_Device]] = {}
    for device in devices:
        groups.setdefault(device.group(), []).append(device)

    replaced: dict[int, str | None] = {}
    merges = []
    for members in groups.values():
        if len(members) < 2:
            continue
        first = members[0]
        replaced[first.lines[0]] = _merged_line(members)
        for index in first.lines[1:]:
            replaced[index] = None
        for device in members[1:]:
            for index in device.lines:
                replaced[index] = None
        merges.append(Merge(tuple(device.name for device in members), first.model, first.terminals,
                            sum(device.m for device in members)))

    kept = [replaced.get(index, line) for index, line in enumerate(physical)]
    merged = "\n".join(line for line in kept if line is not None)
    return merged + ("\n" if text.endswith("\n") else ""), merges


def merged_dir() -> Path:
    return kit.project_root() / "build" / "merged"


def merged_netlist(cell: str) -> Path:
    """The extracted netlist of a cell with its parallel fingers merged, written again only when it changes."""
    source = kit.extracted_netlist(cell)
    name = kit.full_name(cell)
    merged, _ = merge_subckt(source.read_text(), cell, str(source))

    # the file's text enters the key of every deck that includes it, so it names its source relative to the root
    try:
        label = source.relative_to(kit.project_root())
    except ValueError:
        label = source.name
    text = f"* generated by crossring_tvfit.fingers from {label}, parallel fingers merged\n" + merged

    path = merged_dir() / f"{name}.spice"
    if path.is_file() and path.read_text() == text:
        return path
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_suffix(f".tmp{os.getpid()}")
    partial.write_text(text)
    os.replace(partial, path)
    return path
