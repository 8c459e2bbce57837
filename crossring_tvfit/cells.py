import itertools
from dataclasses import dataclass, field
from typing import Callable

from .kit import KitError, full_name


@dataclass(frozen=True)
class CellSpec:
    name: str
    inputs: tuple[str, ...]
    output: str
    function: str
    logic: Callable[[dict[str, int]], int]
    switching_pin: str | None = None
    ring_sides: dict[str, int] = field(default_factory=dict)
    sense: str = "negative_unate"
    sequential: bool = False

    @property
    def full_name(self) -> str:
        return full_name(self.name)

    @property
    def ports(self) -> tuple[str, ...]:
        return self.inputs + ("VGND", "VNB", "VPB", "VPWR", self.output)

    def evaluate(self, levels: dict[str, int]) -> int:
        return self.logic(levels)

    def side_states(self, pin: str) -> list[dict[str, int]]:
        """Every assignment of the other inputs under which the output follows pin."""
        others = [name for name in self.inputs if name != pin]
        states = []
        for values in itertools.product((0, 1), repeat=len(others)):
            state = dict(zip(others, values))
            low = self.logic({**state, pin: 0})
            high = self.logic({**state, pin: 1})
            if low != high:
                states.append(state)
        return states

    def arc_sense(self, pin: str, state: dict[str, int]) -> str:
        low = self.logic({**state, pin: 0})
        high = self.logic({**state, pin: 1})
        if low == high:
            raise ValueError(f"{self.name} pin {pin} does not switch {self.output} under {state}")
        return "positive_unate" if high > low else "negative_unate"


def when_expression(state: dict[str, int]) -> str:
    return "&".join(name if value else f"!{name}" for name, value in state.items())


CELLS: dict[str, CellSpec] = {}


def _add(spec: CellSpec) -> None:
    CELLS[spec.name] = spec


_add(CellSpec("nand2_1", ("A", "B"), "Y", "(!A) | (!B)", lambda p: 1 - (p["A"] & p["B"]),
              switching_pin="A", ring_sides={"B": 1}))
_add(CellSpec("nand2_4", ("A", "B"), "Y", "(!A) | (!B)", lambda p: 1 - (p["A"] & p["B"]),
              switching_pin="A", ring_sides={"B": 1}))
_add(CellSpec("nor3_1", ("A", "B", "C"), "Y", "(!A&!B&!C)", lambda p: 1 - (p["A"] | p["B"] | p["C"]),
              switching_pin="A", ring_sides={"B": 0, "C": 0}))
_add(CellSpec("o21ai_2", ("A1", "A2", "B1"), "Y", "(!A1&!A2) | (!B1)",
              lambda p: 1 - ((p["A1"] | p["A2"]) & p["B1"]),
              switching_pin="A1", ring_sides={"A2": 0, "B1": 1}))
_add(CellSpec("a21oi_1", ("A1", "A2", "B1"), "Y", "(!A1&!B1) | (!A2&!B1)",
              lambda p: 1 - ((p["A1"] & p["A2"]) | p["B1"]),
              switching_pin="A1", ring_sides={"A2": 1, "B1": 0}))
_add(CellSpec("mux2i_1", ("A0", "A1", "S"), "Y", "(!A0&!S) | (!A1&S)",
              lambda p: 1 - (p["A1"] if p["S"] else p["A0"]),
              switching_pin="A0", ring_sides={"A1": 0, "S": 0}, sense="non_unate"))
_add(CellSpec("inv_1", ("A",), "Y", "(!A)", lambda p: 1 - p["A"]))
_add(CellSpec("buf_1", ("A",), "X", "(A)", lambda p: p["A"], sense="positive_unate"))
_add(CellSpec("dfxtp_1", ("CLK", "D"), "Q", "IQ", lambda p: p["D"], sequential=True))

RING_CELLS = ("nand2_1", "nand2_4", "nor3_1", "o21ai_2", "a21oi_1", "mux2i_1")


def cell(name: str) -> CellSpec:
    short = name.removeprefix("sky130_fd_sc_hd__")
    if short not in CELLS:
        raise KitError(f"unknown cell {name}; known cells: {', '.join(sorted(CELLS))}")
    return CELLS[short]
