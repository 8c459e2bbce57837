from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

import numpy as np


class RawFileError(Exception):
    pass


@dataclass
class Plot:
    title: str
    plotname: str
    flags: str
    variables: list[str]
    data: dict[str, np.ndarray] = field(default_factory=dict)

    def vector(self, name: str) -> np.ndarray:
        key = name.lower()
        if key not in self.data:
            present = ", ".join(self.variables)
            raise RawFileError(
                f"plot '{self.plotname}' has no vector '{name}'; present: {present}"
            )
        return self.data[key]


_IGNORED_KEYS = {"date", "command", "option", "offset", "dimensions"}
_KNOWN_FLAGS = {"real", "padded"}


def read_raw(path: str | Path) -> list[Plot]:
    path = Path(path)
    if not path.is_file():
        raise RawFileError(f"{path}: no such raw file")
    content = path.read_bytes()
    if not content.strip():
        raise RawFileError(f"{path}: raw file is empty")

    plots = []
    position = 0
    while True:
        position = _skip_blank_lines(content, position)
        if position >= len(content):
            break
        plot, position = _read_plot(path, content, position)
        plots.append(plot)
    return plots


def find_plot(plots: list[Plot], plotname_prefix: str) -> Plot:
    prefix = plotname_prefix.lower()
    matches = [plot for plot in plots if plot.plotname.lower().startswith(prefix)]
    names = ", ".join(f"'{plot.plotname}'" for plot in plots) or "none"
    if not matches:
        raise RawFileError(f"no plot named '{plotname_prefix}...'; plots present: {names}")
    if len(matches) > 1:
        raise RawFileError(
            f"{len(matches)} plots named '{plotname_prefix}...'; plots present: {names}"
        )
    return matches[0]


def require_stop_time(plot: Plot, t_stop: float, relative: float = 1e-9) -> None:
    """Raise unless the time axis of the plot reaches t_stop."""
    # ngspice writes the points it has after a "timestep too small" abort under
    # the usual "Transient Analysis" name, so only the last time gives it away
    time = plot.vector("time")
    if time[-1] < t_stop * (1.0 - relative):
        raise RawFileError(
            f"plot '{plot.plotname}' stops at {time[-1]:.6g} s before the requested "
            f"{t_stop:.6g} s; the analysis was cut short"
        )


def _skip_blank_lines(content: bytes, position: int) -> int:
    while position < len(content):
        end = content.find(b"\n", position)
        if end < 0:
            end = len(content)
        if content[position:end].strip():
            return position
        position = end + 1
    return len(content)


def _next_line(path: Path, content: bytes, position: int) -> tuple[str, int]:
    if position >= len(content):
        raise RawFileError(f"{path}: file ends inside a plot header")
    end = content.find(b"\n", position)
    if end < 0:
        end = len(content)
    try:
        line = content[position:end].decode("utf-8")
    except UnicodeDecodeError:
        raise RawFileError(
            f"{path}: header line at byte {position} is not text"
        ) from None
    return line.rstrip("\r"), end + 1


def _read_plot(path: Path, content: bytes, position: int) -> tuple[Plot, int]:
    header: dict[str, str] = {}
    variables: list[str] | None = None

    # header lines
    while True:
        line_start = position
        line, position = _next_line(path, content, position)
        if not line.strip():
            continue
        key, separator, value = line.partition(":")
        key = key.strip().lower()
        value = value.strip()
        if not separator or not key:
            raise RawFileError(f"{path}: cannot parse header line {line!r} at byte {line_start}")

        if key in ("binary", "values"):
            break
        if key == "variables":
            variables, position = _read_variables(path, content, position, header, value)
        elif key in ("title", "plotname", "flags", "no. variables", "no. points"):
            if key in header:
                raise RawFileError(f"{path}: '{line.partition(':')[0]}' given twice in one plot")
            header[key] = value
        elif key not in _IGNORED_KEYS:
            raise RawFileError(f"{path}: cannot parse header line {line!r} at byte {line_start}")

    # header completeness
    plotname = header.get("plotname", "")
    where = f"{path}: plot '{plotname}'"
    if "no. variables" not in header:
        raise RawFileError(f"{where}: missing 'No. Variables' entry")
    if "no. points" not in header:
        raise RawFileError(f"{where}: missing 'No. Points' entry")
    if variables is None:
        raise RawFileError(f"{where}: missing 'Variables:' entry")
    if "flags" not in header:
        raise RawFileError(f"{where}: missing 'Flags' entry")
    points = _parse_count(where, "No. Points", header["no. points"])
    if points == 0:
        raise RawFileError(f"{where}: 'No. Points' is 0, the plot holds no data")
    _check_flags(where, header["flags"])

    # values
    width = len(variables)
    if key == "binary":
        size = points * width * 8
        available = len(content) - position
        if available < size:
            raise RawFileError(
                f"{where}: binary section truncated, {available} bytes present, "
                f"{size} needed for {points} points of {width} variables"
            )
        table = np.frombuffer(content, dtype="<f8", count=points * width, offset=position)
        table = table.reshape(points, width)
        position += size
        after = _skip_blank_lines(content, position)
        if after < len(content) and not content.startswith(b"Title:", after):
            raise RawFileError(
                f"{where}: {len(content) - position} bytes after the binary section "
                "that do not start a new plot"
            )
    else:
        table, position = _read_values(where, content, position, points, width)

    # sanity of the numbers
    bad_rows, bad_columns = np.nonzero(~np.isfinite(table))
    if bad_rows.size:
        raise RawFileError(
            f"{where}: non-finite value in '{variables[bad_columns[0]]}' at point {bad_rows[0]}"
        )
    data = {}
    for column, name in enumerate(variables):
        data[name.lower()] = np.array(table[:, column], dtype=np.float64)
    if "time" in data:
        steps = np.diff(data["time"])
        if np.any(steps < 0):
            first = int(np.flatnonzero(steps < 0)[0])
            raise RawFileError(
                f"{where}: time decreases after point {first} "
                f"({data['time'][first]:.6g} s to {data['time'][first + 1]:.6g} s)"
            )

    plot = Plot(
        title=header.get("title", ""),
        plotname=plotname,
        flags=header["flags"],
        variables=variables,
        data=data,
    )
    return plot, position


def _parse_count(where: str, label: str, text: str) -> int:
    try:
        count = int(text)
    except ValueError:
        raise RawFileError(f"{where}: cannot parse '{label}: {text}'") from None
    if count < 0:
        raise RawFileError(f"{where}: negative '{label}: {text}'")
    return count


def _check_flags(where: str, flags: str) -> None:
    words = flags.lower().split()
    if "complex" in words:
        raise RawFileError(f"{where}: complex data not supported (Flags: {flags})")
    if "unpadded" in words:
        raise RawFileError(f"{where}: unpadded data not supported (Flags: {flags})")
    if "real" not in words:
        raise RawFileError(f"{where}: Flags '{flags}' do not say real")
    unknown = [word for word in words if word not in _KNOWN_FLAGS]
    if unknown:
        raise RawFileError(f"{where}: unknown flag '{unknown[0]}' in Flags: {flags}")


def _read_variables(
    path: Path, content: bytes, position: int, header: dict[str, str], rest: str
) -> tuple[list[str], int]:
    where = f"{path}: plot '{header.get('plotname', '')}'"
    if "no. variables" not in header:
        raise RawFileError(f"{where}: missing 'No. Variables' entry before 'Variables:'")
    count = _parse_count(where, "No. Variables", header["no. variables"])
    if count == 0:
        raise RawFileError(f"{where}: 'No. Variables' is 0")

    # some writers put the first variable on the Variables: line itself
    names: list[str] = []
    seen: set[str] = set()
    for index in range(count):
        if index == 0 and rest:
            line = rest
        else:
            line, position = _next_line(path, content, position)

        # names may hold spaces, such as "(v(a) + v(b))", so fields split on tabs
        stripped = line.strip()
        fields = stripped.split("\t") if "\t" in stripped else stripped.split()
        if len(fields) < 3 or fields[0].strip() != str(index) or not fields[1].strip():
            raise RawFileError(f"{where}: cannot parse variable line {line!r} (expected index {index})")
        name = fields[1].strip()
        if name.lower() in seen:
            raise RawFileError(f"{where}: variable '{name}' listed twice")
        seen.add(name.lower())
        names.append(name)
    return names, position


def _read_values(
    where: str, content: bytes, position: int, points: int, width: int
) -> tuple[np.ndarray, int]:
    tokens: list[bytes] = []
    while position < len(content):
        end = content.find(b"\n", position)
        if end < 0:
            end = len(content)
        line = content[position:end]
        if line[:1].isalpha():
            break
        tokens.extend(line.split())
        position = end + 1

    expected = points * (width + 1)
    if len(tokens) != expected:
        raise RawFileError(
            f"{where}: values section holds {len(tokens)} numbers, "
            f"{expected} expected for {points} points of {width} variables"
        )
    try:
        rows = np.array([float(token) for token in tokens], dtype=np.float64)
    except ValueError as error:
        raise RawFileError(f"{where}: cannot parse value ({error})") from None
    rows = rows.reshape(points, width + 1)
    if not np.array_equal(rows[:, 0], np.arange(points)):
        bad = int(np.flatnonzero(rows[:, 0] != np.arange(points))[0])
        raise RawFileError(f"{where}: point index {rows[bad, 0]:g} found where {bad} was expected")
    return rows[:, 1:], position
