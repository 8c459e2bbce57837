from collections.abc import Callable
from dataclasses import dataclass, field

from ..rings import parse_candidate
from .linearity import Scores

TIE = 1e-9
ROLES = ("RO1", "RO2", "RO3")


@dataclass(frozen=True)
class Measure:
    label: str
    unit: str
    values: dict[str, float]


@dataclass
class Pick:
    role: str
    candidate: str
    gate_type: str
    measure: Measure
    ranked: list[str]
    skipped: list[str]
    ties: list[str] = field(default_factory=list)

    @property
    def score(self) -> float:
        return self.measure.values[self.candidate]

    def reason(self) -> str:
        unit = f" {self.measure.unit}" if self.measure.unit else ""
        text = f"{self.role} {self.candidate}: lowest {self.measure.label} {self.score:.6g}{unit}"
        beaten = [name for name in self.ranked if name != self.candidate]
        if beaten:
            text += "; beat " + ", ".join(f"{name} ({self.measure.values[name]:.6g})" for name in beaten)
        else:
            text += "; no other candidate was eligible"
        if self.skipped:
            text += "; skipped for gate type " + ", ".join(self.skipped)
        for tie in self.ties:
            text += f"; {tie}"
        return text


@dataclass
class Selection:
    picks: dict[str, Pick]
    problems: list[str]
    normalised: Measure

    @property
    def complete(self) -> bool:
        return all(role in self.picks for role in ROLES)

    @property
    def triple(self) -> tuple[str, ...]:
        return tuple(self.picks[role].candidate for role in ROLES if role in self.picks)


def gate_type(name: str) -> str:
    return parse_candidate(name).gate_type


def settle(entries: list, measures: list[Callable], names: Callable) -> tuple[object, list[list]]:
    """Lowest entry by the first measure, and the entries tied on each measure, in name order.

    Values within TIE relative of the lowest tie and go to the next measure. A tie left after the last measure
    goes to the entry whose names, sorted alphabetically, come first as a tuple.
    """
    def order(entry) -> tuple[str, ...]:
        return tuple(sorted(names(entry)))

    remaining = sorted(entries, key=order)
    tied_on = []
    for measure in measures:
        values = [measure(entry) for entry in remaining]
        best = min(values)
        remaining = [entry for entry, value in zip(remaining, values) if value <= best + TIE * abs(best)]
        tied_on.append(remaining)
    return remaining[0], tied_on


def lowest(names: list[str], measures: list[Measure]) -> tuple[str, list[str]]:
    winner, tied_on = settle(names, [lambda name, measure=measure: measure.values[name] for measure in measures],
                             lambda name: (name,))
    ties = [f"{', '.join(tied)} tied on the {measure.label} within {TIE:g} relative"
            for measure, tied in zip(measures, tied_on) if len(tied) > 1]
    if len(tied_on[-1]) > 1:
        ties.append(f"{winner} taken by name")
    return winner, ties


def _pick(role: str, names: list[str], measures: list[Measure], excluded_types: set[str]) -> Pick | None:
    eligible = [name for name in names if gate_type(name) not in excluded_types]
    skipped = [name for name in names if gate_type(name) in excluded_types]
    if not eligible:
        return None
    winner, ties = lowest(eligible, measures)
    first = measures[0].values
    ranked = [winner] + sorted((name for name in eligible if name != winner), key=lambda name: (first[name], name))
    return Pick(role, winner, gate_type(winner), measures[0], ranked, skipped, ties)


def normalised_sum(scores: dict[str, Scores]) -> dict[str, float]:
    """Each score over its largest value in the menu; a score that is zero for every candidate adds nothing."""
    largest_voltage = max(score.voltage for score in scores.values())
    largest_temperature = max(score.temperature for score in scores.values())
    return {name: (score.voltage / largest_voltage if largest_voltage > 0 else 0.0)
            + (score.temperature / largest_temperature if largest_temperature > 0 else 0.0)
            for name, score in scores.items()}


def select(scores: dict[str, Scores]) -> Selection:
    if not scores:
        raise ValueError("no candidate is available for the selection")
    names = list(scores)
    voltage = Measure("voltage score", "V^2", {name: scores[name].voltage for name in names})
    temperature = Measure("temperature score", "C^2", {name: scores[name].temperature for name in names})
    combined = Measure("normalised score sum", "", normalised_sum(scores))

    picks: dict[str, Pick] = {}
    problems: list[str] = []
    ro1 = _pick("RO1", names, [voltage, temperature], set())
    picks["RO1"] = ro1

    ro2 = _pick("RO2", names, [temperature, voltage], {ro1.gate_type})
    if ro2 is None:
        problems.append(f"RO2: no candidate has another gate type than RO1 {ro1.candidate} ({ro1.gate_type})")
        problems.append("RO3: not selected, because RO2 is not")
        return Selection(picks, problems, combined)
    picks["RO2"] = ro2

    ro3 = _pick("RO3", names, [combined, voltage], {ro1.gate_type, ro2.gate_type})
    if ro3 is None:
        problems.append(f"RO3: no candidate has a gate type other than those of RO1 {ro1.candidate} "
                        f"({ro1.gate_type}) and RO2 {ro2.candidate} ({ro2.gate_type})")
        return Selection(picks, problems, combined)
    picks["RO3"] = ro3
    return Selection(picks, problems, combined)
