import csv
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ..sweep import QUALIFICATION_AGREEMENT
from .methods import METHODS, TripleMethods, targets
from .subranges import TEMP_BOUNDS, VDD_BOUNDS, band

FIELDS = ("method", "triple", "ring1", "ring2", "ring3", "part", "temp_low_c", "temp_high_c", "vdd_low_v",
          "vdd_high_v", "target", "a_per_hz", "b_per_hz", "c_per_hz", "d", "reference1_hz", "reference2_hz",
          "reference3_hz", "reference_value", "margin", "allowance")
TRIPLES = ("selected", "best")
PARTS = ("full", "supply", "subrange")
STUDY_RANGE = ((TEMP_BOUNDS[0], TEMP_BOUNDS[-1]), (VDD_BOUNDS[0], VDD_BOUNDS[-1]))


def _pairs(bounds: tuple[float, ...]) -> list[tuple[float, float]]:
    return list(zip(bounds[:-1], bounds[1:]))


# bounds of each kind of part, as (temperature, supply)
BOUNDS = {
    "full": [STUDY_RANGE],
    "supply": [(STUDY_RANGE[0], vdd) for vdd in _pairs(VDD_BOUNDS)],
    "subrange": [(temp, vdd) for vdd in _pairs(VDD_BOUNDS) for temp in _pairs(TEMP_BOUNDS)],
}
METHOD_PARTS = {"full": ("full",), "differential": ("full",), "hierarchical": PARTS}
# relative error of a reading that the limits allow in every ring at once: the agreement within which a qualified
# sweep step holds the recorded frequencies
READING_ERROR = QUALIFICATION_AGREEMENT


class CoefficientError(ValueError):
    pass


@dataclass(frozen=True)
class Equation:
    """a F1 + b F2 + c F3 + d, or the same in F - F0 plus the reference value for the differential form."""

    slopes: tuple[float, float, float]
    intercept: float
    reference: tuple[float, float, float] | None = None
    origin: float = 0.0

    def __call__(self, frequencies: tuple[float, float, float]) -> float:
        shifted = frequencies if self.reference is None else [f - f0 for f, f0 in zip(frequencies, self.reference)]
        return math.fsum(a * f for a, f in zip(self.slopes, shifted)) + self.intercept + self.origin


def _number(value: float) -> str:
    return repr(float(value))


def _equations(in_hertz: np.ndarray, reference=None, origin=None) -> dict[str, Equation]:
    # the written text reads back to these same floats, so the estimator repeats this arithmetic exactly
    found = {}
    for target, name in enumerate(("T", "V")):
        slopes = tuple(float(in_hertz[index, target]) for index in range(3))
        shift = None if reference is None else tuple(float(value) for value in reference)
        found[name] = Equation(slopes, float(in_hertz[3, target]), shift,
                               0.0 if origin is None else float(origin[target]))
    return found


def _largest_errors(equations: dict[str, Equation], frequencies: np.ndarray) -> tuple[float, float]:
    truth = targets("fit")
    if frequencies is None or len(frequencies) != len(truth):
        raise ValueError("the fit-grid frequencies of the triple are missing, so its margins cannot be taken")
    rows = [tuple(row) for row in np.asarray(frequencies, dtype=float).tolist()]
    return tuple(max(abs(equations[name](row) - value) for row, value in zip(rows, truth[:, column]))
                 for column, name in enumerate(("T", "V")))


def _allowances(slopes: list[np.ndarray], frequencies: np.ndarray) -> tuple[float, float]:
    """The largest change of T and of V, over the fit grid and the equations that give the final estimate, that a
    reading error of READING_ERROR in every ring at once gives. slopes holds one array per part, its rows the
    three rings and its columns T and V."""
    rows = None if frequencies is None else np.abs(np.asarray(frequencies, dtype=float))
    if rows is None or rows.ndim != 2 or rows.shape[1] != 3 or not len(rows) or not slopes:
        raise ValueError("the fit-grid frequencies of the triple or its equations are missing, so its allowances "
                         "cannot be taken")
    return tuple(float(max(np.max(rows @ np.abs(each[:, target])) for each in slopes) * READING_ERROR)
                 for target in (0, 1))


def widened(margins: tuple[float, float], allowances: tuple[float, float]) -> tuple[tuple[float, float], ...]:
    """The study range widened on each side by the margin and the reading allowance of T and of V."""
    return tuple((low - (margin + allowance), high + (margin + allowance))
                 for (low, high), margin, allowance in zip(STUDY_RANGE, margins, allowances))


@dataclass(frozen=True)
class Acceptance:
    """Margin and reading allowance of T and V, in C and V, by which the study range is widened for one method."""

    margins: tuple[float, float]
    allowances: tuple[float, float]

    def limits(self) -> tuple[tuple[float, float], ...]:
        return widened(self.margins, self.allowances)


def acceptance(methods: TripleMethods) -> dict[str, Acceptance]:
    """The margins and reading allowances of each method of one triple.

    The margins of the single fits are their own largest fit-grid errors, taken with the written equations in the
    estimator's arithmetic. Those of the hierarchical method are E_T and E_V."""
    fit = methods.fit_frequencies
    full = methods.results["full"].model.in_hertz()
    differential = methods.results["differential"].model
    shifted = differential.in_hertz()
    hierarchical = methods.hierarchical
    cells = [cell.fit.in_hertz()[:3] for row in hierarchical.cells for cell in row]
    return {
        "full": Acceptance(_largest_errors(_equations(full), fit), _allowances([full[:3]], fit)),
        "differential": Acceptance(
            _largest_errors(_equations(shifted, differential.reference, differential.origin), fit),
            _allowances([shifted[:3]], fit)),
        "hierarchical": Acceptance((hierarchical.e_t, hierarchical.e_v), _allowances(cells, fit)),
    }


def _rows(method: str, triple_role: str, rings: tuple[str, ...], part: str, temp: tuple[float, float],
          vdd: tuple[float, float], in_hertz: np.ndarray, limits: Acceptance, reference=None,
          origin=None) -> list[dict]:
    rows = []
    for target, name in enumerate(("T", "V")):
        row = {"method": method, "triple": triple_role, "ring1": rings[0], "ring2": rings[1], "ring3": rings[2],
               "part": part, "temp_low_c": f"{temp[0]:g}", "temp_high_c": f"{temp[1]:g}",
               "vdd_low_v": f"{vdd[0]:g}", "vdd_high_v": f"{vdd[1]:g}", "target": name,
               "a_per_hz": _number(in_hertz[0, target]), "b_per_hz": _number(in_hertz[1, target]),
               "c_per_hz": _number(in_hertz[2, target]), "d": _number(in_hertz[3, target]),
               "reference1_hz": "", "reference2_hz": "", "reference3_hz": "", "reference_value": "",
               "margin": _number(limits.margins[target]), "allowance": _number(limits.allowances[target])}
        if reference is not None:
            row.update({f"reference{index + 1}_hz": _number(value) for index, value in enumerate(reference)})
            row["reference_value"] = _number(origin[target])
        rows.append(row)
    return rows


def coefficient_rows(found: dict[str, TripleMethods]) -> list[dict]:
    rows = []
    whole = STUDY_RANGE
    for role in TRIPLES:
        if role not in found:
            continue
        methods = found[role]
        rings = methods.triple
        limits = acceptance(methods)

        rows += _rows("full", role, rings, "full", *whole, methods.results["full"].model.in_hertz(), limits["full"])
        differential = methods.results["differential"].model
        rows += _rows("differential", role, rings, "full", *whole, differential.in_hertz(), limits["differential"],
                      differential.reference, differential.origin)

        hierarchical, shared = methods.hierarchical, limits["hierarchical"]
        rows += _rows("hierarchical", role, rings, "full", *whole, hierarchical.full.in_hertz(), shared)
        for supply in hierarchical.supplies:
            rows += _rows("hierarchical", role, rings, "supply", supply.temp, supply.vdd, supply.fit.in_hertz(),
                          shared)
        for cell in (cell for row in hierarchical.cells for cell in row):
            rows += _rows("hierarchical", role, rings, "subrange", cell.temp, cell.vdd, cell.fit.in_hertz(), shared)
    return rows


def write_coefficients(path: Path, found: dict[str, TripleMethods], command: str) -> None:
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        handle.write(f"# generated by {command}\n")
        writer = csv.DictWriter(handle, fieldnames=FIELDS, lineterminator="\n")
        writer.writeheader()
        writer.writerows(coefficient_rows(found))


def write_both_triples(path: Path, found: dict[str, TripleMethods], command: str) -> str:
    """Write the file only when both triples are fitted, so that the rows of a triple that this run could not fit
    are never dropped from a committed file. Returns the line to print."""
    unfitted = [role for role in TRIPLES if role not in found]
    if unfitted:
        return (f"note: the {' and '.join(unfitted)} triple{'s were' if len(unfitted) > 1 else ' was'} not fitted, "
                f"so {path} is left as it was")
    write_coefficients(path, found, command)
    return f"coefficients of the {' and '.join(TRIPLES)} triples written to {path}"


@dataclass
class Coefficients:
    method: str
    triple: str
    rings: tuple[str, str, str]
    equations: dict[tuple[str, tuple[float, float], tuple[float, float]], dict[str, Equation]]
    margins: dict[str, float]
    allowances: dict[str, float]

    def part(self, part: str, temp: tuple[float, float], vdd: tuple[float, float]) -> dict[str, Equation]:
        key = (part, temp, vdd)
        if key not in self.equations:
            raise CoefficientError(f"{self.method} coefficients of the {self.triple} triple have no {part} rows for "
                                   f"{temp[0]:g} to {temp[1]:g} C, {vdd[0]:g} to {vdd[1]:g} V")
        return self.equations[key]

    def limits(self) -> tuple[tuple[float, float], tuple[float, float]]:
        return widened((self.margins["T"], self.margins["V"]), (self.allowances["T"], self.allowances["V"]))


def _field(row: dict, name: str, where: str) -> float:
    text = (row.get(name) or "").strip()
    try:
        value = float(text)
    except ValueError:
        raise CoefficientError(f"{where}: {name} {text!r} is not a number") from None
    if not math.isfinite(value):
        raise CoefficientError(f"{where}: {name} {text!r} is not finite")
    return value


def _span(bounds: tuple[tuple[float, float], tuple[float, float]]) -> str:
    (temp_low, temp_high), (vdd_low, vdd_high) = bounds
    return f"{temp_low:g} to {temp_high:g} C, {vdd_low:g} to {vdd_high:g} V"


def read_coefficients(path: Path, method: str, triple: str = "selected") -> Coefficients:
    path = Path(path)
    if method not in METHODS:
        raise CoefficientError(f"method {method!r} is not one of {', '.join(METHODS)}")
    if not path.is_file():
        raise CoefficientError(f"coefficient file {path} is missing; `tvfit report` writes it")
    with open(path, newline="") as handle:
        numbered = [(number, line) for number, line in enumerate(handle, start=1) if not line.startswith("#")]
    reader = csv.DictReader(line for _, line in numbered)
    if tuple(reader.fieldnames or ()) != FIELDS:
        raise CoefficientError(f"{path}: the header is not {','.join(FIELDS)}")

    # every row is read, so a garbled row of another method or triple fails too; messages name the line of the
    # file, counting the comment lines that the reader does not see
    found: dict[tuple[str, str], Coefficients] = {}
    rings: dict[str, tuple[str, str, str]] = {}
    references: dict[tuple[str, str], tuple[float, float, float]] = {}
    for row in reader:
        where = f"{path}:{numbered[reader.line_num - 1][0]}"
        if None in row or any(row.get(name) is None for name in FIELDS):
            raise CoefficientError(f"{where}: the row does not have one field for each column")
        if row["method"] not in METHODS or row["triple"] not in TRIPLES or row["part"] not in PARTS \
                or row["target"] not in ("T", "V"):
            raise CoefficientError(f"{where}: method, triple, part or target is not known")
        if row["part"] not in METHOD_PARTS[row["method"]]:
            raise CoefficientError(f"{where}: a {row['method']} row has the part {row['part']}, which only "
                                   "hierarchical rows have")
        key = (row["method"], row["triple"])
        these = (row["ring1"], row["ring2"], row["ring3"])
        rings.setdefault(row["triple"], these)
        if these != rings[row["triple"]]:
            raise CoefficientError(f"{where}: rings {' '.join(these)} differ from {' '.join(rings[row['triple']])} "
                                   f"of the {row['triple']} triple above")
        if key not in found:
            found[key] = Coefficients(row["method"], row["triple"], these, {}, {}, {})
        temp = (_field(row, "temp_low_c", where), _field(row, "temp_high_c", where))
        vdd = (_field(row, "vdd_low_v", where), _field(row, "vdd_high_v", where))
        if (temp, vdd) not in BOUNDS[row["part"]]:
            allowed = {"full": "the study range", "supply": "one of the three supply bands",
                       "subrange": "one of the nine sub-ranges"}[row["part"]]
            raise CoefficientError(f"{where}: bounds {_span((temp, vdd))} of a {row['part']} part are not "
                                   f"{allowed}")
        slopes = tuple(_field(row, name, where) for name in ("a_per_hz", "b_per_hz", "c_per_hz"))
        reference, origin = None, 0.0
        names = [f"reference{index}_hz" for index in (1, 2, 3)] + ["reference_value"]
        if row["method"] == "differential":
            reference = tuple(_field(row, name, where) for name in names[:3])
            if any(value <= 0 for value in reference):
                raise CoefficientError(f"{where}: a reference frequency is not positive")
            if references.setdefault(key, reference) != reference:
                raise CoefficientError(f"{where}: reference frequencies differ from those of the rows above")
            origin = _field(row, "reference_value", where)
        elif any(row[name].strip() for name in names):
            raise CoefficientError(f"{where}: a {row['method']} row has a reference, which only differential rows "
                                   "carry")
        for name, kept in (("margin", found[key].margins), ("allowance", found[key].allowances)):
            value = _field(row, name, where)
            if value <= 0:
                raise CoefficientError(f"{where}: {name} {value!r} is not positive")
            if kept.setdefault(row["target"], value) != value:
                raise CoefficientError(f"{where}: {name} {value!r} of {row['target']} differs from "
                                       f"{kept[row['target']]!r} in the rows above")
        part = found[key].equations.setdefault((row["part"], temp, vdd), {})
        if row["target"] in part:
            raise CoefficientError(f"{where}: {row['target']} of this part appears twice")
        part[row["target"]] = Equation(slopes, _field(row, "d", where), reference, origin)

    # whole triples only
    for (name, role), coefficients in found.items():
        for bounds, part in coefficients.equations.items():
            if set(part) != {"T", "V"}:
                raise CoefficientError(f"{path}: {name} {bounds[0]} part lacks the equation of T or of V in the "
                                       f"{role} triple")
        wanted = [(part, *bounds) for part in METHOD_PARTS[name] for bounds in BOUNDS[part]]
        missing = [key for key in wanted if key not in coefficients.equations]
        if missing:
            listed = "; ".join(f"{part} {_span(bounds)}" for part, *bounds in missing)
            raise CoefficientError(f"{path}: the {name} coefficients of the {role} triple lack {len(missing)} of "
                                   f"their {len(wanted)} parts ({listed})")
    for role in rings:
        absent = [name for name in METHODS if (name, role) not in found]
        if absent:
            raise CoefficientError(f"{path}: the {role} triple has no {' or '.join(absent)} rows")
    if (method, triple) not in found:
        raise CoefficientError(f"{path} holds no {method} coefficients for the {triple} triple")
    return found[(method, triple)]


@dataclass
class Estimate:
    temp: float
    vdd: float
    subrange: tuple[tuple[float, float], tuple[float, float]] | None = None

    @property
    def outside(self) -> bool:
        (temp_low, temp_high), (vdd_low, vdd_high) = STUDY_RANGE
        return not (temp_low <= self.temp <= temp_high and vdd_low <= self.vdd <= vdd_high)


def _checked(coefficients: Coefficients, result: Estimate) -> Estimate:
    (temp_low, temp_high), (vdd_low, vdd_high) = coefficients.limits()
    if temp_low <= result.temp <= temp_high and vdd_low <= result.vdd <= vdd_high:
        return result
    order = ", ".join(f"F{index + 1} {ring}" for index, ring in enumerate(coefficients.rings))
    raise CoefficientError(
        f"estimate T {result.temp:.4f} C, V {result.vdd:.5f} V lies outside {temp_low:.4f} to {temp_high:.4f} C and "
        f"{vdd_low:.5f} to {vdd_high:.5f} V, the study range widened by the {coefficients.method} margins and "
        f"reading allowances of the {coefficients.triple} triple (T {coefficients.margins['T']:.4f} + "
        f"{coefficients.allowances['T']:.4f} C, V {coefficients.margins['V'] * 1e3:.3f} + "
        f"{coefficients.allowances['V'] * 1e3:.3f} mV); are the frequencies in the ring order of the coefficient "
        f"file, {order}?")


def estimate(coefficients: Coefficients, frequencies: tuple[float, float, float]) -> Estimate:
    if len(frequencies) != 3:
        raise CoefficientError(f"{len(frequencies)} frequencies given for the three rings "
                               f"{' '.join(coefficients.rings)}")
    for ring, value in zip(coefficients.rings, frequencies):
        if not math.isfinite(value) or value <= 0:
            raise CoefficientError(f"frequency {value!r} of {ring} is not a positive number")
    whole = STUDY_RANGE
    full = coefficients.part("full", *whole)
    if coefficients.method != "hierarchical":
        return _checked(coefficients, Estimate(full["T"](frequencies), full["V"](frequencies)))

    temps, vdds = _pairs(TEMP_BOUNDS), _pairs(VDD_BOUNDS)
    vdd = vdds[band(full["V"](frequencies), VDD_BOUNDS)]
    supply = coefficients.part("supply", whole[0], vdd)
    temp = temps[band(supply["T"](frequencies), TEMP_BOUNDS)]
    cell = coefficients.part("subrange", temp, vdd)
    return _checked(coefficients, Estimate(cell["T"](frequencies), cell["V"](frequencies), (temp, vdd)))
