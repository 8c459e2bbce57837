import re
from dataclasses import dataclass

from .cells import RING_CELLS, cell

ENABLE_CELL = "nand2_1"
MATCHED_ENABLE = {"nand2_4": "nand2_4"}
TAP_CELL = "buf_1"
TAP_LOAD = 5e-15
MENU = ((11, 1), (21, 1), (31, 1), (11, 2), (11, 4))
LOOP_NET = "loop"


@dataclass(frozen=True)
class Candidate:
    cell: str
    stages: int
    fanout: int

    @property
    def name(self) -> str:
        return f"{self.cell}_n{self.stages}_f{self.fanout}"

    @property
    def gate_type(self) -> str:
        return cell(self.cell).function

    @property
    def enable_cell(self) -> str:
        return MATCHED_ENABLE.get(self.cell, ENABLE_CELL)

    def cells_used(self) -> list[str]:
        return sorted({self.cell, self.enable_cell, TAP_CELL})


def parse_candidate(name: str) -> Candidate:
    match = re.fullmatch(r"([a-z0-9]+_\d+)_n(\d+)_f(\d+)", name)
    if not match:
        raise ValueError(f"candidate name {name!r} is not CELL_nN_fF")
    candidate = Candidate(match.group(1), int(match.group(2)), int(match.group(3)))
    if candidate.cell not in RING_CELLS:
        raise ValueError(f"{candidate.cell} is not a ring cell ({', '.join(RING_CELLS)})")
    if candidate.stages < 3 or candidate.stages % 2 == 0:
        raise ValueError(f"{name}: a ring needs an odd stage count of at least 3")
    if candidate.fanout < 1:
        raise ValueError(f"{name}: fan-out must be at least 1")
    return candidate


def menu() -> list[Candidate]:
    return [Candidate(name, stages, fanout) for name in RING_CELLS for stages, fanout in MENU]


def _instance(label: str, cell_name: str, pins: dict[str, str]) -> str:
    spec = cell(cell_name)
    nets = [pins[port] for port in spec.ports]
    return f"x{label} {' '.join(nets)} {spec.full_name}"


def _level(value: int) -> str:
    return "vdd" if value else "0"


def _stage_pins(cell_name: str, pin: str, net_in: str, net_out: str, sides: dict[str, int]) -> dict[str, str]:
    spec = cell(cell_name)
    pins = {"VGND": "0", "VNB": "0", "VPB": "vdd", "VPWR": "vdd", spec.output: net_out, pin: net_in}
    for name, value in sides.items():
        pins[name] = _level(value)
    return pins


def ring_netlist(candidate: Candidate) -> tuple[list[str], dict[str, str]]:
    """Instance lines of the ring and its tap, and the alternating initial levels."""
    spec = cell(candidate.cell)
    enable_name = candidate.enable_cell
    enable = cell(enable_name)
    lines = []
    nets = [LOOP_NET] + [f"n{index}" for index in range(1, candidate.stages)]

    # enable gate: loop input on A, EN on B
    # a nand2_4 ring gets a nand2_4 enable, because a nand2_1 driving a fourfold input would weigh
    # more at N = 11 than at N = 31 and tilt the 1/sqrt(N) slope
    lines.append(_instance("en", enable_name, {"A": LOOP_NET, "B": "en", "VGND": "0", "VNB": "0",
                                               "VPB": "vdd", "VPWR": "vdd", enable.output: nets[1]}))

    # stages, each with fan-out dummies of the cell it drives
    for index in range(1, candidate.stages):
        net_in = nets[index]
        net_out = nets[index + 1] if index + 1 < candidate.stages else LOOP_NET
        lines.append(_instance(f"s{index}", candidate.cell,
                               _stage_pins(candidate.cell, spec.switching_pin, net_in, net_out, spec.ring_sides)))
        for dummy in range(1, candidate.fanout):
            lines.append(_instance(f"d{index}_{dummy}", candidate.cell,
                                   _stage_pins(candidate.cell, spec.switching_pin, net_in,
                                               f"open{index}_{dummy}", spec.ring_sides)))
    for dummy in range(1, candidate.fanout):
        lines.append(_instance(f"d0_{dummy}", enable_name,
                               _stage_pins(enable_name, "A", LOOP_NET, f"open0_{dummy}", {"B": 1})))

    # counter tap
    tap = cell(TAP_CELL)
    lines.append(_instance("tap", TAP_CELL, {"A": LOOP_NET, "VGND": "0", "VNB": "0", "VPB": "vdd",
                                             "VPWR": "vdd", tap.output: "tap"}))
    lines.append(f"ctap tap 0 {TAP_LOAD:g}")

    initial = {net: ("0" if index % 2 == 0 else "vsup") for index, net in enumerate(nets)}
    return lines, initial
