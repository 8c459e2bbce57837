import re
from dataclasses import dataclass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp: float
    vdd: float

    @property
    def section(self) -> str:
        return self.process


def parse_corner(name: str) -> Corner:
    match = re.fullmatch(r"(tt|ff|ss|sf|fs)_(n?)(\d{2,3})C_(\d)v(\d{2})", name)
    if not match:
        raise ValueError(f"corner name {name!r} is not PROCESS_TTTC_XvYY (for example tt_025C_1v80)")
    temp = float(match.group(3)) * (-1 if match.group(2) else 1)
    vdd = int(match.group(4)) + int(match.group(5)) / 100
    return Corner(name, match.group(1), temp, vdd)


LIBRARY_CORNERS = [parse_corner(name) for name in (
    "tt_025C_1v80", "tt_100C_1v80",
    "tt_000C_1v65", "tt_000C_1v80", "tt_000C_1v95",
    "tt_060C_1v65", "tt_060C_1v80", "tt_060C_1v95",
    "tt_120C_1v65", "tt_120C_1v80", "tt_120C_1v95",
)]
CI_CORNERS = [parse_corner("tt_025C_1v80"), parse_corner("tt_120C_1v65")]
SLOWEST = parse_corner("tt_120C_1v65")
