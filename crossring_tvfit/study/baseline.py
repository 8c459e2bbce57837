import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from .. import decks, frequency, kit
from ..grids import FIT_TEMPS, Point, fit_grid
from ..pool import Job, Pool
from ..rings import menu, parse_candidate
from .records import FrequencyTable

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8_hvt"
SECTION = "tt"
CURRENT_PER_SQUARE = 100e-9
DRAIN = 1.80
GATE_STEP = 1e-3
STEP_MATCH = 1e-9
TEMP_MATCH = 1e-6
FREE_LOWEST = 0.0
FREE_HIGHEST = 1.6
FREE_TOLERANCE = 1e-12
FREE_EVALUATIONS = 2000
VALUES = ("gate_below", "gate_above", "current_below", "current_above", "crossing_count")


class BaselineError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    label: str
    model: str
    width: float
    length: float
    polarity: int

    @property
    def name(self) -> str:
        return self.model.removeprefix("sky130_fd_pr__")

    @property
    def target(self) -> float:
        """Drain current magnitude that defines the threshold (A), rounded as the deck writes it."""
        return float(decks.number(CURRENT_PER_SQUARE * self.width / self.length))


@dataclass(frozen=True)
class Threshold:
    """Threshold magnitudes (V) of both devices at one temperature (C)."""

    temp: float
    nfet: float
    pfet: float

    @property
    def smaller(self) -> float:
        return min(self.nfet, self.pfet)


# sizes in the extracted netlists

def _instance_lines(netlist: Path) -> list[str]:
    lines: list[str] = []
    for line in netlist.read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return [line for line in lines if line[:1].lower() in ("x", "m")]


def cell_sizes(netlist: Path, cell: str) -> dict[str, tuple[float, float]]:
    """Width and length (um) of the one size of each threshold model that the cell holds."""
    sizes: dict[str, set[tuple[float, float]]] = {NFET: set(), PFET: set()}
    for line in _instance_lines(netlist):
        words = line.split()
        models = [word for word in words if word.startswith("sky130_fd_pr__")]
        if not models:
            continue
        if models[0] not in sizes:
            raise BaselineError(f"{cell} in {netlist} holds {models[0]}, which the threshold run does not cover")
        parameters = dict(word.lower().split("=", 1) for word in words if "=" in word)
        try:
            sizes[models[0]].add((float(parameters["w"]), float(parameters["l"])))
        except (KeyError, ValueError):
            raise BaselineError(f"{cell} in {netlist}: no readable w and l in {line.strip()!r}") from None

    found = {}
    for model, values in sizes.items():
        if not values:
            raise BaselineError(f"{cell} in {netlist} holds no {model}")
        if len(values) > 1:
            listed = ", ".join(f"w={width:g} l={length:g}" for width, length in sorted(values))
            raise BaselineError(f"{cell} in {netlist} holds {len(values)} sizes of {model} ({listed})")
        found[model] = values.pop()
    return found


def ring_sizes() -> dict[str, tuple[float, float]]:
    """The size of each threshold model, which every ring cell of the menu must share."""
    by_cell = {}
    for cell in sorted({candidate.cell for candidate in menu()}):
        by_cell[cell] = cell_sizes(kit.extracted_netlist(cell), cell)
    first = next(iter(by_cell.values()))
    for model in (NFET, PFET):
        if len({sizes[model] for sizes in by_cell.values()}) > 1:
            listed = ", ".join(f"{cell} w={sizes[model][0]:g} l={sizes[model][1]:g}" for cell, sizes in by_cell.items())
            raise BaselineError(f"the ring cells differ in the size of {model}: {listed}")
    return first


def devices() -> list[Device]:
    sizes = ring_sizes()
    return [Device("n", NFET, *sizes[NFET], 1), Device("p", PFET, *sizes[PFET], -1)]


# dc threshold runs

def threshold_job(temps: list[float]) -> Job:
    temps = [float(temp) for temp in temps]
    if not temps or not all(math.isfinite(temp) for temp in temps):
        raise BaselineError(f"threshold run needs finite temperatures, got {temps}")
    if len({decks.number(temp) for temp in temps}) != len(temps):
        raise BaselineError(f"threshold run got a temperature twice: {temps}")

    parts = devices()
    points = [{"temp": decks.number(temp), "raw": {device.label: f"{device.label}{index}.raw" for device in parts}}
              for index, temp in enumerate(temps)]
    rows = [{"label": device.label, "model": device.model, "w": decks.number(device.width),
             "l": decks.number(device.length), "drain": decks.number(device.polarity * DRAIN),
             "stop": decks.number(device.polarity * DRAIN), "step": decks.number(device.polarity * GATE_STEP),
             "target": decks.number(device.target)} for device in parts]
    deck = decks.render("threshold.sp.j2", models=kit.section_models(SECTION), section=SECTION, devices=rows,
                        points=points)
    extract = {point["raw"][device.label]: {"values": list(VALUES),
                                            "readback": {"temp": "v(tsense)", "drain": f"v({device.label}d)"}}
               for point in points for device in parts}
    return Job("threshold", deck, extract, {"temps": temps, "devices": parts, "points": points})


def crossing_voltage(gate_below: float, gate_above: float, current_below: float, current_above: float,
                     target: float) -> float:
    """|Vgs| at which log|Id| reaches log(target), linear between the two samples."""
    share = (math.log(target) - math.log(current_below)) / (math.log(current_above) - math.log(current_below))
    low, high = abs(gate_below), abs(gate_above)
    return low + share * (high - low)


def _threshold_of(data: dict, device: Device, temp: float) -> float:
    where = f"{device.name} at {temp:g} C"
    if "missing" in data:
        raise BaselineError(f"{where}: {data['missing']}")
    reason = frequency.check_readback(temp, device.polarity * DRAIN, data["readback"]["temp"],
                                      data["readback"]["drain"])
    if reason:
        raise BaselineError(f"{where}: {reason}")

    values = data["values"]
    if not all(math.isfinite(values[name]) for name in VALUES):
        raise BaselineError(f"{where}: the run holds a value that is not finite")
    crossings = values["crossing_count"]
    if crossings == 0:
        raise BaselineError(f"{where}: |Id| never reaches {device.target:.4g} A over |Vgs| 0 to {DRAIN:g} V")
    if crossings != 1:
        raise BaselineError(f"{where}: |Id| passes {device.target:.4g} A {crossings:g} times over the sweep")
    gate_below, gate_above = abs(values["gate_below"]), abs(values["gate_above"])
    current_below, current_above = values["current_below"], values["current_above"]
    if abs(gate_above - gate_below - GATE_STEP) > STEP_MATCH:
        raise BaselineError(f"{where}: samples at {gate_below:.6g} V and {gate_above:.6g} V are not one step apart")
    if not 0 < current_below < device.target <= current_above:
        raise BaselineError(f"{where}: {current_below:.6g} A and {current_above:.6g} A do not bracket "
                            f"{device.target:.6g} A")
    return crossing_voltage(gate_below, gate_above, current_below, current_above, device.target)


def read_thresholds(entry: dict, job: Job) -> dict[float, Threshold]:
    if "failed" in entry:
        raise BaselineError(f"threshold run failed: {entry['failed']}")
    found = {}
    for temp, point in zip(job.info["temps"], job.info["points"]):
        magnitudes = {}
        for device in job.info["devices"]:
            data = entry["files"].get(point["raw"][device.label], {"missing": "no result"})
            try:
                magnitudes[device.model] = _threshold_of(data, device, temp)
            except BaselineError as error:
                raise BaselineError(f"{error}" + (f" ({entry['error']})" if entry.get("error") else "")) from None
            except KeyError as error:
                raise BaselineError(f"{device.name} at {temp:g} C: the result has no {error}") from None
        found[temp] = Threshold(temp, magnitudes[NFET], magnitudes[PFET])
    return found


def threshold_voltages(pool: Pool, temps: list[float]) -> dict[float, Threshold]:
    job = threshold_job(temps)
    return read_thresholds(pool.run([job])[job.name], job)


# delay model fits

@dataclass(frozen=True)
class ModelFit:
    """K (s V), the Vt used at each fit-grid temperature (V), the relative residuals K Vdd / (Vdd - Vt)^2 / Td - 1
    in fit-grid order, and the residual of largest magnitude with its point."""

    k: float
    thresholds: dict[float, float]
    residuals: np.ndarray
    worst: float
    worst_point: Point


@dataclass(frozen=True)
class BaselineFit:
    name: str
    stages: int
    delays: np.ndarray
    dc: ModelFit
    free: ModelFit


def stage_delays(name: str, table: FrequencyTable) -> np.ndarray:
    """Td = period / (2N) on the fit grid, in its order."""
    points = fit_grid()
    if name not in table.frequencies:
        raise BaselineError(f"{name} is not in the frequency table {table.path}")
    failed = [point for point in table.failed.get(name, []) if point.grid == "fit"]
    if failed:
        raise BaselineError(f"{name} has {len(failed)} failed fit-grid point(s), first {failed[0].label()}")
    values = np.asarray(table.frequencies[name]["fit"], dtype=float)
    if values.shape != (len(points),):
        raise BaselineError(f"{name} has {values.size} fit-grid frequencies, {len(points)} expected")
    bad = np.flatnonzero(~(np.isfinite(values) & (values > 0)))
    if bad.size:
        raise BaselineError(f"{name}: frequency {values[bad[0]]!r} at {points[bad[0]].label()} is not a positive number")
    return 1.0 / (2 * parse_candidate(name).stages * values)


def threshold_at(thresholds: dict[float, Threshold], temp: float) -> Threshold:
    matches = [value for key, value in thresholds.items() if abs(key - temp) <= TEMP_MATCH]
    if len(matches) != 1:
        raise BaselineError(f"{len(matches)} threshold results at {temp:g} C, exactly one needed")
    return matches[0]


def worst_residual(residuals: np.ndarray, points: list[Point]) -> tuple[float, Point]:
    residuals = np.asarray(residuals, dtype=float)
    if residuals.size != len(points) or not residuals.size:
        raise BaselineError(f"{residuals.size} residuals for {len(points)} points")
    if not np.all(np.isfinite(residuals)):
        raise BaselineError("a residual of the delay model is not finite")

    # argmax returns the first of equal magnitudes, so a tie goes to the earlier fit-grid point
    index = int(np.argmax(np.abs(residuals)))
    return float(residuals[index]), points[index]


def delay_shape(vdds: np.ndarray, thresholds: np.ndarray) -> np.ndarray:
    """Vdd / (Vdd - Vt)^2."""
    overdrive = vdds - thresholds
    if np.any(overdrive <= 0):
        raise BaselineError("Vt reaches Vdd at a point of the delay model")
    return vdds / overdrive ** 2


def fixed_threshold_fit(delays: np.ndarray, vdds: np.ndarray, thresholds: np.ndarray) -> tuple[float, np.ndarray]:
    """K by least squares of the relative residuals with Vt given, and those residuals."""
    ratio = delay_shape(np.asarray(vdds, dtype=float), np.asarray(thresholds, dtype=float)) / np.asarray(delays)
    k = float(ratio.sum() / (ratio @ ratio))
    return k, k * ratio - 1


def free_threshold_fit(delays: np.ndarray, vdds: np.ndarray, columns: np.ndarray, start_k: float,
                       start_thresholds: np.ndarray, name: str = "candidate") -> tuple[float, np.ndarray, np.ndarray]:
    """One K and one Vt per column (temperature), least squares of the relative residuals."""
    delays, vdds = np.asarray(delays, dtype=float), np.asarray(vdds, dtype=float)
    count = len(start_thresholds)

    # K is solved as a multiple of start_k, so that every unknown is of order one
    def residuals(values):
        return values[0] * start_k * delay_shape(vdds, values[1:][columns]) / delays - 1

    def jacobian(values):
        thresholds = values[1:][columns]
        matrix = np.zeros((delays.size, count + 1))
        matrix[:, 0] = start_k * delay_shape(vdds, thresholds) / delays
        matrix[np.arange(delays.size), columns + 1] = (
            2 * values[0] * start_k * vdds / (vdds - thresholds) ** 3 / delays)
        return matrix

    start = np.concatenate([[1.0], start_thresholds])
    lower = np.concatenate([[0.0], np.full(count, FREE_LOWEST)])
    upper = np.concatenate([[np.inf], np.full(count, FREE_HIGHEST)])
    result = least_squares(residuals, start, jac=jacobian, bounds=(lower, upper), xtol=FREE_TOLERANCE,
                           ftol=FREE_TOLERANCE, gtol=FREE_TOLERANCE, max_nfev=FREE_EVALUATIONS)
    if result.status <= 0:
        raise BaselineError(f"{name}: the fit with Vt free did not converge (status {result.status}, {result.message})")
    return float(result.x[0] * start_k), result.x[1:].copy(), residuals(result.x)


def fit_baseline(name: str, table: FrequencyTable, thresholds: dict[float, Threshold]) -> BaselineFit:
    points = fit_grid()
    delays = stage_delays(name, table)
    temps = [float(temp) for temp in FIT_TEMPS]
    dc = np.array([threshold_at(thresholds, temp).smaller for temp in temps])
    columns = np.array([temps.index(point.temp) for point in points])
    vdds = np.array([point.vdd for point in points])

    k_dc, residuals_dc = fixed_threshold_fit(delays, vdds, dc[columns])
    k_free, free, residuals_free = free_threshold_fit(delays, vdds, columns, k_dc, dc, name)
    fits = []
    for k, used, residuals in ((k_dc, dc, residuals_dc), (k_free, free, residuals_free)):
        worst, where = worst_residual(residuals, points)
        fits.append(ModelFit(k, dict(zip(temps, used.tolist())), residuals, worst, where))
    return BaselineFit(name, parse_candidate(name).stages, delays, *fits)


# report text

def baseline_lines(fits: dict[str, BaselineFit], thresholds: dict[float, Threshold], rings: list[str]) -> list[str]:
    lines = ["Td = K Vdd / (Vdd - Vt)^2 with Td = period / (2N); residual = model / simulated - 1",
             "dc: Vt = min(Vtn, |Vtp|) from the DC run, K fitted; free: K and one Vt per temperature fitted",
             "",
             f"{'candidate':<18} {'K dc (ps V)':>11} {'worst dc':>9} {'at':>12} "
             f"{'K free (ps V)':>13} {'worst free':>10} {'at':>12}"]
    for name, fit in fits.items():
        lines.append(f"{name:<18} {fit.dc.k * 1e12:>11.4f} {fit.dc.worst:>+9.3%} {fit.dc.worst_point.label():>12} "
                     f"{fit.free.k * 1e12:>13.4f} {fit.free.worst:>+10.3%} {fit.free.worst_point.label():>12}")

    for ring in rings:
        if ring not in fits:
            raise BaselineError(f"{ring} has no baseline fit")
        lines += ["", f"{ring} thresholds (V)",
                  f"{'T (C)':>6} {'Vtn':>7} {'|Vtp|':>7} {'smaller':>7} {'free':>7}"]
        for temp, free in fits[ring].free.thresholds.items():
            dc = threshold_at(thresholds, temp)
            lines.append(f"{temp:>6g} {dc.nfet:>7.4f} {dc.pfet:>7.4f} {dc.smaller:>7.4f} {free:>7.4f}")
    return lines
