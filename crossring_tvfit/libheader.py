import math
import os
import re
from dataclasses import dataclass
from pathlib import Path

from liberty.parser import parse_liberty

from .kit import KitError
KIT_LIBERTY_CORNER = "tt_025C_1v80"




def kit_liberty_path(pdk_root=None, pdk=None, library="sky130_fd_sc_hd") -> Path:
    if pdk_root is None:
        pdk_root = os.environ.get("PDK_ROOT")
        if not pdk_root:
            raise KitError("environment variable PDK_ROOT is not set")
    if pdk is None:
        pdk = os.environ.get("PDK")
        if not pdk:
            raise KitError("environment variable PDK is not set")

    root = Path(pdk_root)
    if not root.is_dir():
        raise KitError(f"PDK_ROOT directory {root} does not exist")
    kit = root / pdk
    if not kit.is_dir():
        raise KitError(f"PDK {pdk!r} not found: no directory {kit}")
    lib_dir = kit / "libs.ref" / library / "lib"
    if not lib_dir.is_dir():
        raise KitError(f"library {library!r} not found: no directory {lib_dir}")
    path = lib_dir / f"{library}__{KIT_LIBERTY_CORNER}.lib"
    if not path.is_file():
        raise KitError(f"kit Liberty file {path} does not exist")
    return path


# unit strings
_UNIT_BASES = {
    "time_unit": "s",
    "voltage_unit": "V",
    "current_unit": "A",
    "pulling_resistance_unit": "ohm",
    "leakage_power_unit": "W",
}
_PREFIXES = {"": 1.0, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
_UNIT = re.compile(r"^\s*([0-9]+(?:\.[0-9]*)?)\s*([a-zA-Z]+)\s*$")


def _unit_scale(attribute: str, text: str, base: str) -> float:
    match = _UNIT.match(str(text))
    if match:
        magnitude = float(match.group(1))
        suffix = match.group(2)
        if suffix.lower().endswith(base.lower()):
            prefix = suffix[: len(suffix) - len(base)]
            if prefix in _PREFIXES and magnitude > 0:
                return magnitude * _PREFIXES[prefix]
    raise KitError(f"{attribute}: unknown unit {text!r}")


def _capacitance_scale(value) -> float:
    try:
        magnitude, unit = value
        magnitude = float(magnitude)
    except (TypeError, ValueError):
        raise KitError(f"capacitive_load_unit: expected (number, unit), got {value!r}") from None
    scales = {"ff": 1e-15, "pf": 1e-12}
    if str(unit).lower() not in scales or not math.isfinite(magnitude) or magnitude <= 0:
        raise KitError(f"capacitive_load_unit: unknown unit {value!r}")
    return magnitude * scales[str(unit).lower()]


@dataclass(frozen=True)
class Header:
    time_unit: str
    voltage_unit: str
    current_unit: str
    pulling_resistance_unit: str
    leakage_power_unit: str
    capacitive_load_unit: tuple
    input_threshold_pct_rise: float
    input_threshold_pct_fall: float
    output_threshold_pct_rise: float
    output_threshold_pct_fall: float
    slew_lower_threshold_pct_rise: float
    slew_lower_threshold_pct_fall: float
    slew_upper_threshold_pct_rise: float
    slew_upper_threshold_pct_fall: float
    slew_derate_from_library: float

    def __post_init__(self):
        for name, base in _UNIT_BASES.items():
            _unit_scale(name, getattr(self, name), base)
        _capacitance_scale(self.capacitive_load_unit)

        for name in THRESHOLD_ATTRIBUTES:
            value = getattr(self, name)
            if not isinstance(value, (int, float)) or not 0.0 <= value <= 100.0:
                raise KitError(f"{name}: {value!r} is not a percentage in 0..100")
        for edge in ("rise", "fall"):
            lower = getattr(self, f"slew_lower_threshold_pct_{edge}")
            upper = getattr(self, f"slew_upper_threshold_pct_{edge}")
            if not lower < upper:
                raise KitError(
                    f"slew_lower_threshold_pct_{edge} ({lower}) is not below "
                    f"slew_upper_threshold_pct_{edge} ({upper})"
                )

        derate = self.slew_derate_from_library
        if not isinstance(derate, (int, float)) or not 0.0 < derate <= 1.0:
            raise KitError(f"slew_derate_from_library: {derate!r} is not in (0, 1]")

    @property
    def time_scale(self) -> float:
        return _unit_scale("time_unit", self.time_unit, "s")

    @property
    def voltage_scale(self) -> float:
        return _unit_scale("voltage_unit", self.voltage_unit, "V")

    @property
    def power_scale(self) -> float:
        return _unit_scale("leakage_power_unit", self.leakage_power_unit, "W")

    @property
    def capacitance_scale(self) -> float:
        return _capacitance_scale(self.capacitive_load_unit)


THRESHOLD_ATTRIBUTES = (
    "input_threshold_pct_rise",
    "input_threshold_pct_fall",
    "output_threshold_pct_rise",
    "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise",
    "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise",
    "slew_upper_threshold_pct_fall",
)


def _plain(value):
    return getattr(value, "value", value)


def header_from_group(library, source) -> Header:
    if library.group_name != "library":
        raise KitError(f"{source}: top group is {library.group_name!r}, not library")

    fields = {}
    for name in _UNIT_BASES:
        value = library.get(name)
        if value is None:
            raise KitError(f"{source}: attribute {name} is missing")
        fields[name] = str(_plain(value))

    value = library.get("capacitive_load_unit")
    if value is None:
        raise KitError(f"{source}: attribute capacitive_load_unit is missing")
    if not isinstance(value, list) or len(value) != 2:
        raise KitError(f"{source}: capacitive_load_unit {value!r} is not (number, unit)")
    try:
        magnitude = float(_plain(value[0]))
    except ValueError:
        raise KitError(f"{source}: capacitive_load_unit {value!r} is not (number, unit)") from None
    fields["capacitive_load_unit"] = (magnitude, str(_plain(value[1])))

    for name in THRESHOLD_ATTRIBUTES + ("slew_derate_from_library",):
        value = library.get(name)
        if value is None:
            raise KitError(f"{source}: attribute {name} is missing")
        try:
            fields[name] = float(_plain(value))
        except (TypeError, ValueError):
            raise KitError(f"{source}: attribute {name} is not a number: {value!r}") from None

    try:
        return Header(**fields)
    except KitError as error:
        raise KitError(f"{source}: {error}") from None


_CELL_START = re.compile(r"^\s*cell\s*\(")


def _header_text(path: Path) -> str:
    # stop at the first cell group: the kit file is about 13 MB and a
    # whole parse takes seconds, while the header alone takes milliseconds
    lines = []
    with open(path, encoding="utf-8", errors="replace") as stream:
        for line in stream:
            if _CELL_START.match(line):
                lines.append("}\n")
                break
            lines.append(line)
    return "".join(lines)


def read_header(path) -> Header:
    path = Path(path)
    if not path.is_file():
        raise KitError(f"Liberty file {path} does not exist")

    text = _header_text(path)
    try:
        library = parse_liberty(text)
    except Exception as error:
        raise KitError(f"Liberty file {path} does not parse: {error}") from None

    return header_from_group(library, path)
