import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import decks, frequency, kit
from .cells import CellSpec, cell as cell_spec, when_expression
from .corners import SLOWEST, Corner
from .interpolate import bilinear
from .liberty_writer import Cell, InputPin, LeakageState, OutputPin, Table, TimingArc
from .libheader import Header
from .pool import Job, Pool

SLEW_FIRST = 5e-12
SLEW_LAST = 1.5e-9
LOAD_FIRST = 0.5e-15
TARGET_SLEW = 1.5e-9
GRID_POINTS = 8
SEARCH_LOADS = (50e-15, 200e-15)
REFINE_ROUNDS = 2
BOUND_FRACTION = 0.05
BOUND_SECONDS = 2e-12
EDGE_DELAY = 20e-12
HOLD_BASE = 0.3e-9
SETTLE_SLEWS = 5
SEARCH_HOLD = 12e-9
CAPACITANCE_POINT = (3, 0)
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
LEAKAGE_GMIN = 1e-21
GMIN_MARGIN = 100


class CharacterisationError(RuntimeError):
    pass


def geometric(first: float, last: float, count: int) -> list[float]:
    return [float(value) for value in np.geomspace(first, last, count)]


def midpoints(axis: list[float]) -> list[float]:
    return [(low + high) / 2 for low, high in zip(axis, axis[1:])]


@dataclass(frozen=True)
class Thresholds:
    input_rise: float
    input_fall: float
    output_rise: float
    output_fall: float
    lower_rise: float
    upper_rise: float
    lower_fall: float
    upper_fall: float
    derate: float

    @classmethod
    def from_header(cls, header: Header) -> "Thresholds":
        return cls(header.input_threshold_pct_rise / 100, header.input_threshold_pct_fall / 100,
                   header.output_threshold_pct_rise / 100, header.output_threshold_pct_fall / 100,
                   header.slew_lower_threshold_pct_rise / 100, header.slew_upper_threshold_pct_rise / 100,
                   header.slew_lower_threshold_pct_fall / 100, header.slew_upper_threshold_pct_fall / 100,
                   header.slew_derate_from_library)

    def slew_span(self, edge: str) -> float:
        if edge == "rise":
            return self.upper_rise - self.lower_rise
        if edge == "fall":
            return self.upper_fall - self.lower_fall
        raise ValueError(f"edge {edge!r} is neither rise nor fall")

    def ramp_time(self, slew: float, edge: str) -> float:
        """Full 0 to 100% time of a straight ramp that takes slew x derate between the edge's slew thresholds."""
        return slew * self.derate / self.slew_span(edge)

    def written_slew(self, threshold_time: float) -> float:
        return threshold_time / self.derate

    def output_levels(self) -> list[float]:
        return sorted({self.output_rise, self.output_fall, self.lower_rise, self.upper_rise, self.lower_fall,
                       self.upper_fall})

    def input_levels(self) -> list[float]:
        return sorted({self.input_rise, self.input_fall})


@dataclass(frozen=True)
class Arc:
    pin: str
    state: tuple[tuple[str, int], ...]
    sense: str

    @property
    def levels(self) -> dict[str, int]:
        return dict(self.state)

    @property
    def label(self) -> str:
        return self.pin + ("_" + "".join(f"{name}{value}" for name, value in self.state) if self.state else "")

    @property
    def when(self) -> str | None:
        return when_expression(self.levels) or None


def arcs_of(spec: CellSpec) -> list[Arc]:
    arcs = []
    for pin in spec.inputs:
        for state in spec.side_states(pin):
            arcs.append(Arc(pin, tuple(state.items()), spec.arc_sense(pin, state)))
    return arcs


@dataclass(frozen=True)
class Stimulus:
    slew: float
    load: float


def _stimulus_values(stimulus: Stimulus, thresholds: Thresholds, load_scale: float | None) -> dict:
    rise_ramp = thresholds.ramp_time(stimulus.slew, "rise")
    fall_ramp = thresholds.ramp_time(stimulus.slew, "fall")
    longer, shorter = max(rise_ramp, fall_ramp), min(rise_ramp, fall_ramp)
    if load_scale is None:
        hold = SEARCH_HOLD
        output_slew = TARGET_SLEW
    else:
        output_slew = max(10e-12, TARGET_SLEW * stimulus.load / load_scale)
        hold = HOLD_BASE + longer + SETTLE_SLEWS * output_slew
    tfall = EDGE_DELAY + rise_ramp + hold
    tstop = tfall + fall_ramp + hold
    tmax = min(max(min(shorter, output_slew) / 20, 0.25e-12), 5e-12)
    return {"rise_ramp": rise_ramp, "fall_ramp": fall_ramp, "tfall": tfall, "tstop": tstop, "tmax": tmax}


def _ports(spec: CellSpec, arc: Arc) -> str:
    nets = {"VGND": "0", "VNB": "0", "VPB": "vdd", "VPWR": "vdd", spec.output: "out", arc.pin: "in"}
    for name, value in arc.state:
        nets[name] = "vdd" if value else "0"
    return " ".join(nets[port] for port in spec.ports)


def transient_job(name: str, spec: CellSpec, arc: Arc, corner: Corner, stimuli: list[Stimulus],
                  thresholds: Thresholds, load_scale: float | None) -> Job:
    points, extract = [], {}
    for index, stimulus in enumerate(stimuli):
        values = _stimulus_values(stimulus, thresholds, load_scale)
        raw = f"c{index}.raw"
        points.append({"raw": raw, "load": decks.number(stimulus.load),
                       "rise_ramp": decks.number(values["rise_ramp"]), "fall_ramp": decks.number(values["fall_ramp"]),
                       "tfall": decks.number(values["tfall"]), "tstop": decks.number(values["tstop"]),
                       "tmax": decks.number(values["tmax"]), "tstep": decks.number(values["tmax"])})
        levels = [["v(in)", level * corner.vdd] for level in thresholds.input_levels()]
        levels += [["v(out)", level * corner.vdd] for level in thresholds.output_levels()]
        extract[raw] = {"crossings": levels, "stop": float(decks.number(values["tstop"])), "readback": {"temp": "v(tsense)", "vdd": "v(vdd)"},
                        "integrals": [["i(vin)", 0.0, float(decks.number(values["tfall"]))],
                                      ["i(vin)", float(decks.number(values["tfall"])),
                                       float(decks.number(values["tstop"]))]]}
    deck = decks.render(
        "characterise.sp.j2", cell=spec.full_name, pin=arc.label, corner=corner.name,
        vdd=decks.number(corner.vdd), temp=decks.number(corner.temp), models=kit.section_models(corner.section),
        section=corner.section, netlist=kit.extracted_netlist(spec.name), subckt=spec.full_name,
        ports=_ports(spec, arc), start="0", finish="{vsup}", delay=decks.number(EDGE_DELAY), points=points)
    return Job(name, deck, extract, {"stimuli": stimuli, "arc": arc, "corner": corner, "points": points})


def _one(values: list[float], after: float, before: float, what: str) -> float:
    inside = [value for value in values if after <= value < before]
    if len(inside) != 1:
        raise CharacterisationError(f"{what}: {len(inside)} crossings between {after:.4g} and {before:.4g} s")
    return inside[0]


def measure_point(data: dict, point: dict, arc: Arc, corner: Corner, thresholds: Thresholds) -> dict:
    """Delays, slews and input charge of one transient; raises on anything unexpected."""
    if "missing" in data:
        raise CharacterisationError(data["missing"])
    reason = frequency.check_readback(corner.temp, corner.vdd, data["readback"]["temp"], data["readback"]["vdd"])
    if reason:
        raise CharacterisationError(reason)

    def crossing(vector: str, level: float) -> dict:
        return data["crossings"][f"{vector}@{level * corner.vdd:.9g}"]

    tfall, tstop = float(point["tfall"]), float(point["tstop"])
    windows = {"first": (0.0, tfall), "second": (tfall, tstop + 1e-15)}
    output_first = "fall" if arc.sense == "negative_unate" else "rise"
    result = {}
    for window, (start, stop) in windows.items():
        input_edge = "rise" if window == "first" else "fall"
        output_edge = output_first if window == "first" else ("rise" if output_first == "fall" else "fall")
        input_level = thresholds.input_rise if input_edge == "rise" else thresholds.input_fall
        output_level = thresholds.output_rise if output_edge == "rise" else thresholds.output_fall
        lower = thresholds.lower_rise if output_edge == "rise" else thresholds.lower_fall
        upper = thresholds.upper_rise if output_edge == "rise" else thresholds.upper_fall
        other = "fall" if output_edge == "rise" else "rise"

        t_in = _one(crossing("v(in)", input_level)[input_edge], start, stop, f"input {input_edge}")
        t_out = _one(crossing("v(out)", output_level)[output_edge], start, stop, f"output {output_edge}")
        t_lower = _one(crossing("v(out)", lower)[output_edge], start, stop, f"output {output_edge} lower")
        t_upper = _one(crossing("v(out)", upper)[output_edge], start, stop, f"output {output_edge} upper")
        for level in (lower, output_level, upper):
            wrong = [value for value in crossing("v(out)", level)[other] if start <= value < stop]
            if wrong:
                raise CharacterisationError(f"output glitch: {other} crossing of {level:.0%} during the {output_edge}")
        result[f"cell_{output_edge}"] = t_out - t_in
        result[f"{output_edge}_transition"] = thresholds.written_slew(abs(t_upper - t_lower))

    charges = list(data["integrals"].values())
    result["charge_rise"] = -charges[0]
    result["charge_fall"] = charges[1]
    return result


def measure_job(entry: dict, job: Job, thresholds: Thresholds) -> list[dict | str]:
    """Per stimulus, the measured values or the reason it failed."""
    if "failed" in entry:
        return [entry["failed"]] * len(job.info["stimuli"])
    measured = []
    for point in job.info["points"]:
        data = entry["files"].get(point["raw"], {"missing": "no result"})
        try:
            measured.append(measure_point(data, point, job.info["arc"], job.info["corner"], thresholds))
        except (CharacterisationError, KeyError) as error:
            text = str(error) + (f" ({entry['error']})" if entry.get("error") else "")
            measured.append(text)
    return measured


def find_max_load(pool: Pool, spec: CellSpec, thresholds: Thresholds, corner: Corner = SLOWEST) -> tuple[float, dict]:
    """Load at which the slowest output slew reaches TARGET_SLEW, at the slowest corner and input slew."""
    arcs = arcs_of(spec)
    loads = list(SEARCH_LOADS)
    history = {}
    for round_index in range(3):
        jobs = [transient_job(f"{spec.name}_{corner.name}_{arc.label}_maxload{round_index}", spec, arc, corner,
                              [Stimulus(SLEW_LAST, load) for load in loads], thresholds, None) for arc in arcs]
        entries = pool.run(jobs)
        slews = []
        for job in jobs:
            for load, values in zip(loads, measure_job(entries[job.name], job, thresholds)):
                if isinstance(values, str):
                    raise CharacterisationError(f"{spec.name} max-load search at {load:.3g} F failed: {values}")
                slews.append((load, max(values["rise_transition"], values["fall_transition"])))
        by_load = {load: max(slew for point_load, slew in slews if point_load == load) for load in loads}
        history.update(by_load)
        if len(loads) == 1 and abs(by_load[loads[0]] / TARGET_SLEW - 1) < 0.02:
            return loads[0], history
        candidates = sorted(history.items(), key=lambda item: abs(item[1] - TARGET_SLEW))[:2]
        (low_load, low_slew), (high_load, high_slew) = sorted(candidates)
        estimate = low_load + (TARGET_SLEW - low_slew) * (high_load - low_load) / (high_slew - low_slew)
        loads = [float(f"{estimate:.3g}")]
    raise CharacterisationError(f"{spec.name}: max-load search did not settle within 2% ({history})")


@dataclass
class Grid:
    slews: list[float]
    loads: list[float]

    @classmethod
    def initial(cls, max_load: float) -> "Grid":
        return cls(geometric(SLEW_FIRST, SLEW_LAST, GRID_POINTS), geometric(LOAD_FIRST, max_load, GRID_POINTS))

    def stimuli(self) -> list[Stimulus]:
        return [Stimulus(slew, load) for slew in self.slews for load in self.loads]

    def unseen(self) -> list[Stimulus]:
        return [Stimulus(slew, load) for slew in midpoints(self.slews) for load in midpoints(self.loads)]


@dataclass
class TableCheck:
    arc: str
    table: str
    pin: str
    when: str | None
    worst_seconds: float
    worst_fraction: float
    worst_ratio: float
    at: tuple[float, float]
    points: int
    missed: tuple[int, ...] = ()
    unseen_slews_s: tuple[float, ...] = ()
    unseen_loads_f: tuple[float, ...] = ()
    simulated_s: tuple[float, ...] = ()

    @property
    def passed(self) -> bool:
        return self.worst_ratio <= 1.0


def compare(table: Table, stimuli: list[Stimulus], simulated: list[float], arc: str, name: str, pin: str = "",
            when: str | None = None) -> TableCheck:
    """Worst error of a table against direct runs, as a share of the bound of 5% or 2 ps."""
    if not stimuli or len(stimuli) != len(simulated):
        raise CharacterisationError(f"{arc} {name}: no unseen points to compare")
    worst, missed = None, []
    for index, (stimulus, value) in enumerate(zip(stimuli, simulated)):
        if value is None or not math.isfinite(value):
            raise CharacterisationError(f"{arc} {name}: unseen point {stimulus} has no simulated value")
        error = abs(bilinear(table, stimulus.slew, stimulus.load) - value)
        bound = max(BOUND_FRACTION * abs(value), BOUND_SECONDS)
        ratio = error / bound if math.isfinite(error) else math.inf
        if ratio > 1.0:
            missed.append(index)
        if worst is None or ratio > worst.worst_ratio or not math.isfinite(ratio):
            worst = TableCheck(arc, name, pin, when, error, error / abs(value) if value else math.inf, ratio,
                               (stimulus.slew, stimulus.load), len(stimuli))
    worst.missed = tuple(missed)
    worst.unseen_slews_s = tuple(stimulus.slew for stimulus in stimuli)
    worst.unseen_loads_f = tuple(stimulus.load for stimulus in stimuli)
    worst.simulated_s = tuple(simulated)
    return worst


@dataclass
class CornerResult:
    corner: Corner
    tables: dict[str, dict[str, Table]] = field(default_factory=dict)
    failures: dict[str, str] = field(default_factory=dict)
    checks: list[TableCheck] = field(default_factory=list)
    misses: dict[str, list[tuple[int, int]]] = field(default_factory=dict)
    capacitance: dict[str, tuple[float, float]] = field(default_factory=dict)
    leakage: list[LeakageState] = field(default_factory=list)


def _tables(grid: Grid, values: list[dict]) -> dict[str, Table]:
    rows = len(grid.slews)
    columns = len(grid.loads)
    out = {}
    for name in TABLES:
        matrix = [[values[row * columns + column][name] for column in range(columns)] for row in range(rows)]
        out[name] = Table(list(grid.slews), list(grid.loads), matrix)
    return out


def characterise_corner(pool: Pool, spec: CellSpec, corner: Corner, grid: Grid, thresholds: Thresholds,
                        round_index: int) -> CornerResult:
    result = CornerResult(corner)
    arcs = arcs_of(spec)
    load_scale = grid.loads[-1]
    unseen_stimuli = grid.unseen()
    grid_jobs = {arc: transient_job(f"{spec.name}_{corner.name}_{arc.label}_grid{round_index}", spec, arc, corner,
                                    grid.stimuli(), thresholds, load_scale) for arc in arcs}
    unseen_jobs = {arc: transient_job(f"{spec.name}_{corner.name}_{arc.label}_unseen{round_index}", spec, arc,
                                      corner, unseen_stimuli, thresholds, load_scale) for arc in arcs}
    entries = pool.run(list(grid_jobs.values()) + list(unseen_jobs.values()))

    for arc in arcs:
        measured = measure_job(entries[grid_jobs[arc].name], grid_jobs[arc], thresholds)
        failed = [(stimulus, value) for stimulus, value in zip(grid.stimuli(), measured) if isinstance(value, str)]
        if failed:
            stimulus, reason = failed[0]
            result.failures[arc.label] = (f"{len(failed)} grid point(s) failed, first at slew {stimulus.slew:.3g} s "
                                          f"load {stimulus.load:.3g} F: {reason}")
            continue
        tables = _tables(grid, measured)
        result.tables[arc.label] = tables
        if arc.pin not in result.capacitance:
            row, column = CAPACITANCE_POINT
            point = measured[row * len(grid.loads) + column]
            result.capacitance.setdefault(arc.pin, (point["charge_rise"] / corner.vdd,
                                                    point["charge_fall"] / corner.vdd))

        unseen = measure_job(entries[unseen_jobs[arc].name], unseen_jobs[arc], thresholds)
        failed = [value for value in unseen if isinstance(value, str)]
        if failed:
            result.failures[arc.label] = f"{len(failed)} unseen point(s) failed: {failed[0]}"
            continue
        misses = set()
        width = len(grid.loads) - 1
        for name in TABLES:
            check = compare(tables[name], unseen_stimuli, [value[name] for value in unseen], arc.label, name, arc.pin,
                            arc.when)
            result.checks.append(check)
            misses.update((index // width, index % width) for index in check.missed)
        if misses:
            result.misses[arc.label] = sorted(misses)

    return result


def junctions(netlist: Path, subckt: str) -> int:
    """Drain and source junctions of the subcircuit's transistors, each of which gmin shunts."""
    inside, found, transistors = False, False, 0
    for line in netlist.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1] == subckt
            found = found or inside
        elif keyword == ".ends":
            inside = False
        elif inside and any(re.match(r"sky130_fd_pr__[np]fet", word) for word in words[1:]):
            transistors += 1
    if not found:
        raise CharacterisationError(f"{netlist} holds no subcircuit {subckt}")
    if not transistors:
        raise CharacterisationError(f"{subckt} in {netlist} has no transistor")
    return 2 * transistors


def leakage_job_for(spec: CellSpec, corner: Corner) -> Job:
    states = []
    for index, values in enumerate(np.ndindex(*([2] * len(spec.inputs)))):
        levels = dict(zip(spec.inputs, (int(value) for value in values)))
        states.append({"raw": f"l{index}.raw", "levels": levels})
    ports = {"VGND": "0", "VNB": "0", "VPB": "vdd", "VPWR": "vdd", spec.output: "out"}
    ports.update({pin: pin for pin in spec.inputs})
    netlist = kit.extracted_netlist(spec.name)
    deck = decks.render("leakage.sp.j2", cell=spec.full_name, corner=corner.name, vdd=decks.number(corner.vdd),
                        temp=decks.number(corner.temp), models=kit.section_models(corner.section),
                        section=corner.section, netlist=netlist, subckt=spec.full_name, gmin=decks.number(LEAKAGE_GMIN),
                        ports=" ".join(ports[port] for port in spec.ports), inputs=list(spec.inputs), states=states)
    extract = {state["raw"]: {"values": ["i(vdd)"], "readback": {"temp": "v(tsense)", "vdd": "v(vdd)"}}
               for state in states}
    return Job(f"{spec.name}_{corner.name}_leakage", deck, extract,
               {"states": states, "gmin": LEAKAGE_GMIN, "junctions": junctions(netlist, spec.full_name)})


def leakage_states(entry: dict, job: Job, spec: CellSpec, corner: Corner) -> list[LeakageState]:
    if "failed" in entry:
        raise CharacterisationError(f"{spec.name} leakage at {corner.name}: {entry['failed']}")
    # the most that gmin alone can carry, with the full supply across every junction
    floor = job.info["junctions"] * job.info["gmin"] * corner.vdd ** 2
    states = []
    for state in job.info["states"]:
        when = when_expression(state["levels"])
        where = f"{spec.name} leakage {when} at {corner.name}"
        data = entry["files"].get(state["raw"], {"missing": "no result"})
        if "missing" in data:
            raise CharacterisationError(f"{where}: {data['missing']} {entry.get('error')}")
        reason = frequency.check_readback(corner.temp, corner.vdd, data["readback"]["temp"], data["readback"]["vdd"])
        if reason:
            raise CharacterisationError(f"{where}: {reason}")
        power = -data["values"]["i(vdd)"] * corner.vdd
        if not math.isfinite(power) or power <= 0:
            raise CharacterisationError(f"{where}: supply delivers {power:.3g} W")
        if power < GMIN_MARGIN * floor:
            raise CharacterisationError(f"{where}: {power:.3g} W is less than {GMIN_MARGIN} times the {floor:.3g} W "
                                        f"that gmin {job.info['gmin']:.3g} S can carry")
        states.append(LeakageState(when, power))
    return states


def leakage_of(pool: Pool, spec: CellSpec, corners: list[Corner]) -> dict[str, list[LeakageState]]:
    jobs = {corner.name: leakage_job_for(spec, corner) for corner in corners}
    entries = pool.run(list(jobs.values()))
    return {corner.name: leakage_states(entries[jobs[corner.name].name], jobs[corner.name], spec, corner)
            for corner in corners}


def refine(grid: Grid, misses: dict[str, list[tuple[int, int]]]) -> Grid:
    """Adds the midpoint of every index interval whose centre missed the bound."""
    slews, loads = set(grid.slews), set(grid.loads)
    mid_slews, mid_loads = midpoints(grid.slews), midpoints(grid.loads)
    for cells in misses.values():
        for row, column in cells:
            slews.add(mid_slews[row])
            loads.add(mid_loads[column])
    return Grid(sorted(slews), sorted(loads))


def liberty_cell(spec: CellSpec, result: CornerResult, max_load: float, area: float) -> tuple[Cell, list[str]]:
    """The cell as it can be written, and what had to be left out."""
    left_out = []
    by_pin: dict[str, list[Arc]] = {}
    for arc in arcs_of(spec):
        by_pin.setdefault(arc.pin, []).append(arc)
    timing = []
    for pin, arcs in by_pin.items():
        for arc in arcs:
            if arc.label in result.failures:
                left_out.append(f"{arc.label}: {result.failures[arc.label]}")
                continue
            tables = dict(result.tables[arc.label])
            for check in result.checks:
                if check.arc == arc.label and not check.passed:
                    left_out.append(f"{arc.label} {check.table}: unseen-point error {check.worst_seconds * 1e12:.2f} ps "
                                    f"({check.worst_fraction:.1%}) at slew {check.at[0]:.3g} s load {check.at[1]:.3g} F")
                    # a delay and its transition go out together, as a half pair does not read cleanly
                    edge = "rise" if "rise" in check.table else "fall"
                    for name in (f"cell_{edge}", f"{edge}_transition"):
                        tables[name] = None
            when = arc.when
            timing.append(TimingArc(pin, arc.sense, when, when, tables.get("cell_rise"), tables.get("cell_fall"),
                                    tables.get("rise_transition"), tables.get("fall_transition")))
    inputs = [InputPin(pin, *result.capacitance[pin]) for pin in spec.inputs if pin in result.capacitance]
    missing_pins = [pin for pin in spec.inputs if pin not in result.capacitance]
    if missing_pins:
        left_out.append(f"capacitance of {', '.join(missing_pins)} not measured")
    output = OutputPin(spec.output, spec.function, timing, max_load, None)
    footprint = spec.full_name.rsplit("_", 1)[0]
    return Cell(spec.full_name, area, footprint, inputs, [output], result.leakage), left_out
