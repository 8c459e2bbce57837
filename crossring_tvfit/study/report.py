import csv
import hashlib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from ..gates import pending_keys
from ..grids import FIT_TEMPS
from ..rings import menu
from .baseline import BaselineError, BaselineFit, Threshold, baseline_lines, fit_baseline, threshold_voltages
from .coefficients import write_both_triples, write_coefficients
from .linearity import Scores, scores
from .methods import METHODS, TITLES, TripleMethods, best_triple, run_methods
from .page import render
from .records import GRIDS, FrequencyTable, read_table
from .search import SearchResult, exhaustive
from .selection import ROLES, Selection, gate_type, select
from .tables import (ACCEPTANCE_HEADER, TABLE_IV_HEADER, acceptance_rows, pending_key, spread_cells, subrange_row,
                     table_iii_rows, table_iv)


@dataclass
class Study:
    table: FrequencyTable
    scores: dict[str, Scores]
    selection: Selection | None
    search: SearchResult | None
    problems: list[str]
    methods: dict[str, TripleMethods] = field(default_factory=dict)
    thresholds: dict[float, Threshold] | None = None
    baseline: dict[str, BaselineFit] = field(default_factory=dict)

    @property
    def complete(self) -> bool:
        return (self.selection is not None and self.selection.complete and self.search is not None
                and set(self.methods) == {"selected", "best"} and self.thresholds is not None
                and set(self.baseline) == set(self.scores))


def targets(grid: str) -> np.ndarray:
    return np.array([[point.temp, point.vdd] for point in GRIDS[grid]])


def triples_of(selection: Selection | None, search: SearchResult | None) -> dict[str, tuple[str, ...]]:
    found = {}
    if selection is not None and selection.complete:
        found["selected"] = selection.triple
    if search is not None:
        found["best"] = search.label(best_triple(search))
    return found


def add_baseline(study: Study, pool) -> None:
    """Delay model of every scored candidate, with Vt from one DC deck of the ring cells' devices."""
    study.thresholds = threshold_voltages(pool, [float(temp) for temp in FIT_TEMPS])
    for name in study.scores:
        try:
            study.baseline[name] = fit_baseline(name, study.table, study.thresholds)
        except BaselineError as error:
            study.problems.append(f"baseline of {name}: {error}")


def analyse(table: FrequencyTable, pool=None) -> Study:
    names = table.available
    problems = []
    menu_size = len(menu())
    if len(table.candidates) < menu_size:
        problems.append(f"the table holds {len(table.candidates)} of the {menu_size} menu candidates")
    if table.left_out:
        problems.append(f"{len(table.left_out)} candidate(s) left out for failed points: {', '.join(table.left_out)}")

    found = {name: scores(table.at(name), name) for name in names}
    selection = select(found) if found else None
    if selection is None:
        problems.append("no candidate is available, so nothing is selected")
    else:
        problems.extend(selection.problems)

    search = None
    if len(names) >= 3:
        search = exhaustive(names, np.array([table.frequencies[name]["fit"] for name in names]), targets("fit"),
                            np.array([table.frequencies[name]["heldout"] for name in names]), targets("heldout"))
    else:
        problems.append(f"the menu has {len(names)} available candidate(s), so there is no triple to fit or rank")
    if selection is not None and not selection.complete:
        problems.append("no triple is selected, so the selected triple has no rank")

    methods = {}
    for role, triple in triples_of(selection, search).items():
        try:
            methods[role] = run_methods(table, triple, role)
        except ValueError as error:
            problems.append(f"{role} triple {' '.join(triple)}: {error}")
    study = Study(table, found, selection, search, problems, methods)
    if pool is not None:
        add_baseline(study, pool)
    return study


def _digest(path: Path) -> str:
    return hashlib.sha256(path.read_bytes()).hexdigest()


def columns(rows: list[list[str]]) -> list[str]:
    widths = [max(len(row[index]) for row in rows) for index in range(len(rows[0]))]
    return ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]


def table_iii(study: Study) -> list[str]:
    """Held-out error mean, deviation and RMS of the search in the layout of the paper's table III."""
    rows = [["", "figure", "temperature error (C), selected", "rank 1", "mean", "voltage error (mV), selected",
             "rank 1", "mean"]]
    rows += [["sky130 tt" if index == 0 else "", *row] for index, row in enumerate(table_iii_rows(study))]
    return columns(rows)


HISTOGRAM_BINS = 10


def method_lines(methods: TripleMethods) -> list[str]:
    rows = [["method", "T mean (C)", "T std (C)", "T RMS (C)", "T largest (C)", "at", "V mean (mV)", "V std (mV)",
             "V RMS (mV)", "V largest (mV)", "at"]]
    for method in METHODS:
        result = methods.results[method]
        temp, vdd = result.spread(0), result.spread(1)
        rows.append([TITLES[method], *spread_cells(temp, 1.0, 4), f"{temp.largest:.4f}", temp.where.label(),
                     *spread_cells(vdd, 1e3, 4), f"{vdd.largest * 1e3:.4f}", vdd.where.label()])
    return columns(rows)


def histogram_lines(values: np.ndarray, unit: str, bins: int = HISTOGRAM_BINS) -> list[str]:
    """Counts of the errors in equal bins over plus and minus the largest absolute error."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError("a histogram was given no errors or an error that is not a finite number")
    reach = float(np.abs(values).max()) or 1.0
    counts, edges = np.histogram(values, bins=bins, range=(-reach, reach))
    return [f"{low:+10.4f} to {high:+10.4f} {unit} |{'#' * count:<{counts.max()}} {count}"
            for low, high, count in zip(edges[:-1], edges[1:], counts)]


def subrange_lines(methods: TripleMethods) -> list[str]:
    model = methods.hierarchical
    lines = [f"E_T {model.e_t:.4f} C, E_V {model.e_v * 1e3:.4f} mV (largest full-range errors on the fit grid)"]
    rows = [["part", "nominal T (C)", "nominal V (V)", "widened T (C)", "widened V (V)", "points"]]
    rows += [subrange_row(kind, part, 3) for kind, part in model.parts()]
    lines += columns(rows)
    off = methods.off_subrange()
    lines.append(f"held-out points whose picked sub-range is not their own: {len(off)} of {len(GRIDS['heldout'])}"
                 + (f" ({', '.join(point.label() for point in off)})" if off else ""))
    count, moved = methods.boundary_picks()
    lines.append(f"fit-grid points on a nominal boundary picked into a neighbouring sub-range: {len(moved)} of {count}"
                 + (f" ({', '.join(point.label() for point in moved)})" if moved else ""))
    return lines


def methods_report(study: Study) -> list[str]:
    lines = [f"error is the estimate minus the true value on the {len(GRIDS['heldout'])} held-out points; std is the "
             "population standard deviation about the mean error, and RMS squared is mean squared plus std squared",
             ""]
    for role, methods in study.methods.items():
        lines.append(f"{role} triple: {' '.join(methods.triple)}")
        lines += method_lines(methods)
        lines.append("")
        lines.append("estimator limits: the study range widened by the margin and the reading allowance")
        lines += columns([ACCEPTANCE_HEADER, *acceptance_rows(methods, 4)])
        lines.append("")
        lines += subrange_lines(methods)
        lines.append("")
        lines.append("held-out error mean, deviation and RMS beside the deviations of table IV of the paper "
                     "(180 nm, for comparison only)")
        lines += columns([TABLE_IV_HEADER, *table_iv(methods, 4)])
        lines.append("")
        for method in METHODS:
            error = methods.results[method].error
            lines.append(f"{role} {TITLES[method]}: temperature error on the {len(error)} held-out points")
            lines += histogram_lines(error[:, 0], "C")
            lines.append(f"{role} {TITLES[method]}: voltage error on the {len(error)} held-out points")
            lines += histogram_lines(error[:, 1] * 1e3, "mV")
            lines.append("")
    return lines


def histogram_chart(path: Path, methods: TripleMethods, method: str) -> None:
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    error = methods.results[method].error
    figure, axes = pyplot.subplots(1, 2, figsize=(9, 3.6))
    for axis, values, label in ((axes[0], error[:, 0], "temperature error (C)"),
                                (axes[1], error[:, 1] * 1e3, "voltage error (mV)")):
        reach = float(np.abs(values).max()) or 1.0
        axis.hist(values, bins=HISTOGRAM_BINS, range=(-reach, reach), color="tab:blue", edgecolor="black")
        axis.set_xlabel(label)
        axis.set_ylabel("held-out points")
    figure.suptitle(f"{TITLES[method]}, {methods.role} triple {' '.join(methods.triple)}", fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=120)
    pyplot.close(figure)


def summary(study: Study) -> list[str]:
    table = study.table
    lines = [f"records: {table.path} (sha256 {_digest(table.path)})",
             f"menu: {len(table.available)} of {len(menu())} candidates available "
             f"({len(table.candidates)} in the table, {len(table.left_out)} left out, {len(table.absent)} absent)"]
    for problem in study.problems:
        lines.append(f"note: {problem}")
    lines.append("")
    if study.selection is not None:
        for role in ROLES:
            pick = study.selection.picks.get(role)
            if pick is None:
                lines.append(f"{role}: none")
            else:
                unit = f" {pick.measure.unit}" if pick.measure.unit else ""
                lines.append(f"{role}: {pick.candidate}, {pick.measure.label} {pick.score:.6g}{unit}")
        lines.append("")
    search = study.search
    if search is not None:
        lines.append(f"exhaustive search: {len(search.triples)} triples, full-range fit on the {len(GRIDS['fit'])} "
                     f"fit-grid points, error mean, standard deviation about the mean and RMS on the "
                     f"{len(GRIDS['heldout'])} held-out points")
        lines.extend(table_iii(study))
        for target, name in enumerate(("temperature", "voltage")):
            lines.append(f"rank 1 in {name}: {' '.join(search.label(search.best(target)))}")
        lines.append(f"search time: {search.cpu_seconds:.3f} s CPU, {search.seconds:.3f} s wall")
    for role, methods in study.methods.items():
        lines.append("")
        lines.append(f"{role} triple: {' '.join(methods.triple)}, held-out errors")
        lines += method_lines(methods)
    if study.selection is not None and study.baseline:
        lines.append("")
        for name in study.selection.triple:
            fit = study.baseline.get(name)
            if fit is not None:
                lines.append(f"baseline {name}: worst residual {fit.dc.worst:+.3%} at {fit.dc.worst_point.label()} "
                             f"with the DC Vt, {fit.free.worst:+.3%} at {fit.free.worst_point.label()} with Vt free")
    return lines


def score_lines(study: Study) -> list[str]:
    normalised = study.selection.normalised.values if study.selection else {}
    lines = [f"{'candidate':<18}{'gate type':<22}{'voltage (V^2)':>16}{'temperature (C^2)':>20}{'normalised sum':>17}"]
    for name, score in study.scores.items():
        lines.append(f"{name:<18}{gate_type(name):<22}{score.voltage:>16.6e}{score.temperature:>20.6e}"
                     f"{normalised[name]:>17.6f}")
    return lines


def left_out_lines(table: FrequencyTable) -> list[str]:
    lines = []
    for name in table.left_out:
        lines.append(f"{name}: left out, {len(table.failed[name])} failed point(s)")
        lines.extend(f"  {failed.label()}" for failed in table.failed[name])
    for name in table.absent:
        lines.append(f"{name}: not in the table")
    return lines or ["none"]


def write_ranking(path: Path, search: SearchResult) -> None:
    ranks = [search.ranks(0), search.ranks(1)]
    rms = search.rms
    order = sorted(range(len(search.triples)),
                   key=lambda index: (ranks[0][index], ranks[1][index], tuple(sorted(search.label(index)))))
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(["rank_temperature", "rank_voltage", "std_temperature_c", "std_voltage_mv",
                         "mean_temperature_c", "mean_voltage_mv", "rms_temperature_c", "rms_voltage_mv", "ring1",
                         "ring2", "ring3"])
        for index in order:
            writer.writerow([ranks[0][index], ranks[1][index], f"{search.std[index, 0]:.6g}",
                             f"{search.std[index, 1] * 1e3:.6g}", f"{search.mean[index, 0]:.6g}",
                             f"{search.mean[index, 1] * 1e3:.6g}", f"{rms[index, 0]:.6g}",
                             f"{rms[index, 1] * 1e3:.6g}", *search.label(index)])


def bar_chart(path: Path, values: dict[str, float], label: str, chosen: set[str]) -> None:
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    names = list(values)
    figure, axes = pyplot.subplots(figsize=(max(6.0, 0.35 * len(names) + 2), 4.5))
    axes.bar(range(len(names)), [values[name] for name in names],
             color=["tab:orange" if name in chosen else "tab:blue" for name in names])
    axes.set_xticks(range(len(names)), names, rotation=90, fontsize=7)
    axes.set_ylabel(label)
    axes.set_title("RO1 to RO3 in orange", fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=120)
    pyplot.close(figure)


FILES = ("summary.txt", "scores.txt", "selection.txt", "left_out.txt", "ranking.csv", "voltage_score.png",
         "temperature_score.png", "normalised_sum.png", "methods.txt", "coefficients.csv", "baseline.txt",
         *(f"histogram_{role}_{method}.png" for role in ("selected", "best") for method in METHODS))


def clear(output: Path) -> None:
    for name in FILES:
        (output / name).unlink(missing_ok=True)


def write(output: Path, study: Study) -> list[str]:
    output.mkdir(parents=True, exist_ok=True)
    clear(output)
    lines = summary(study)
    (output / "summary.txt").write_text("\n".join(lines) + "\n")
    (output / "left_out.txt").write_text("\n".join(left_out_lines(study.table)) + "\n")
    if study.selection is not None:
        (output / "scores.txt").write_text("\n".join(score_lines(study)) + "\n")
        selection = [pick.reason() for pick in study.selection.picks.values()] + study.selection.problems
        (output / "selection.txt").write_text("\n".join(selection) + "\n")
        chosen = set(study.selection.triple)
        bar_chart(output / "voltage_score.png", {name: score.voltage for name, score in study.scores.items()},
                  "voltage score (V^2)", chosen)
        bar_chart(output / "temperature_score.png",
                  {name: score.temperature for name, score in study.scores.items()}, "temperature score (C^2)", chosen)
        bar_chart(output / "normalised_sum.png", study.selection.normalised.values, "normalised score sum", chosen)
    if study.search is not None:
        write_ranking(output / "ranking.csv", study.search)
    if study.baseline:
        rings = [name for name in (study.selection.triple if study.selection else ()) if name in study.baseline]
        (output / "baseline.txt").write_text("\n".join(baseline_lines(study.baseline, study.thresholds, rings)) + "\n")
    if study.methods:
        (output / "methods.txt").write_text("\n".join(methods_report(study)) + "\n")
        for role, methods in study.methods.items():
            for method in METHODS:
                histogram_chart(output / f"histogram_{role}_{method}.png", methods, method)
    return lines


CANDIDATES_KEY = "study:candidates"


class PendingError(ValueError):
    pass


def check_left_out(table: FrequencyTable, pending: Path) -> None:
    """The pending list must name exactly the candidates that the study lacks."""
    if not pending.is_file():
        raise PendingError(f"{pending} is missing, so the left-out candidates cannot be checked against it")
    try:
        listed = set(pending_keys(pending.read_text()))
    except ValueError as error:
        raise PendingError(f"{pending} does not read: {error}") from None

    problems = []
    for name in table.left_out:
        if pending_key(name) not in listed:
            first = table.failed[name][0]
            problems.append(f"{name} is left out for {len(table.failed[name])} failed point(s) ({first.label()}), "
                            f"but {pending} has no row {pending_key(name)}")

    # stale rows hide a candidate that has since been measured
    known = {candidate.name for candidate in menu()}
    for key in sorted(listed):
        if not key.startswith(pending_key("")):
            continue
        name = key[len(pending_key("")):]
        if name not in known:
            problems.append(f"{pending} row {key} names no candidate of the menu")
        elif name in table.available:
            problems.append(f"{pending} row {key} is stale: every point of {name} is measured")

    absent = [name for name in table.absent if pending_key(name) not in listed]
    if absent and CANDIDATES_KEY not in listed:
        problems.append(f"{len(absent)} menu candidate(s) are not in the records ({', '.join(absent)}), but {pending} "
                        f"has neither the row {CANDIDATES_KEY} nor a row of their own")
    if not table.absent and CANDIDATES_KEY in listed:
        problems.append(f"{pending} row {CANDIDATES_KEY} is stale: every menu candidate is in the records")
    if problems:
        raise PendingError("\n".join(problems))


def run(records: Path, output: Path, pending: Path, page: Path | None = None, command: str = "",
        records_label: str | None = None, coefficients: Path | None = None, pool=None) -> int:
    # an earlier report must not stand beside a table that fails to read
    clear(output)
    table = read_table(records)
    check_left_out(table, pending)
    study = analyse(table, pool)
    for line in write(output, study):
        print(line)
    print(f"report written to {output}")
    if study.methods:
        write_coefficients(output / "coefficients.csv", study.methods, command)
        print(f"coefficients of the {' and '.join(study.methods)} triples written to {output / 'coefficients.csv'}")
    if coefficients is not None:
        print(write_both_triples(coefficients, study.methods, command))
    if page is not None:
        page.parent.mkdir(parents=True, exist_ok=True)
        page.write_text(render(study, command, records_label or str(records)))
        print(f"study page written to {page}")
    return 0 if study.complete else 1
