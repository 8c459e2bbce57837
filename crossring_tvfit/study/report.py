import csv
import hashlib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ..gates import pending_keys
from ..rings import menu
from .linearity import Scores, scores
from .page import pending_key, render
from .records import GRIDS, FrequencyTable, read_table
from .search import SearchResult, exhaustive
from .selection import ROLES, Selection, gate_type, select


@dataclass
class Study:
    table: FrequencyTable
    scores: dict[str, Scores]
    selection: Selection | None
    search: SearchResult | None
    problems: list[str]

    @property
    def complete(self) -> bool:
        return self.selection is not None and self.selection.complete and self.search is not None


def targets(grid: str) -> np.ndarray:
    return np.array([[point.temp, point.vdd] for point in GRIDS[grid]])


def analyse(table: FrequencyTable) -> Study:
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
    return Study(table, found, selection, search, problems)


def _digest(path: Path) -> str:
    return hashlib.sha256(path.read_bytes()).hexdigest()


def columns(rows: list[list[str]]) -> list[str]:
    widths = [max(len(row[index]) for row in rows) for index in range(len(rows[0]))]
    return ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]


def table_iii(study: Study) -> list[str]:
    """Held-out error standard deviation in the layout of the paper's table III."""
    search = study.search
    rows = [["", "temperature error (C), selected", "rank 1", "mean", "voltage error (mV), selected", "rank 1", "mean"],
            ["sky130 tt"]]
    for target, scale in ((0, 1.0), (1, 1e3)):
        if study.selection is not None and study.selection.complete:
            index = search.index(study.selection.triple)
            rows[1].append(f"{search.std[index, target] * scale:.3f} (rank {search.rank(index, target)})")
        else:
            rows[1].append("none")
        rows[1].append(f"{search.std[search.best(target), target] * scale:.3f}")
        rows[1].append(f"{search.menu_mean[target] * scale:.3f}")
    return columns(rows)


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
                     f"fit-grid points, error standard deviation on the {len(GRIDS['heldout'])} held-out points")
        lines.extend(table_iii(study))
        for target, name in enumerate(("temperature", "voltage")):
            lines.append(f"rank 1 in {name}: {' '.join(search.label(search.best(target)))}")
        if study.selection is not None and study.selection.complete:
            index = search.index(study.selection.triple)
            lines.append(f"selected triple mean error: {search.mean[index, 0]:.4f} C, "
                         f"{search.mean[index, 1] * 1e3:.4f} mV")
        lines.append(f"search time: {search.cpu_seconds:.3f} s CPU, {search.seconds:.3f} s wall")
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
    order = sorted(range(len(search.triples)),
                   key=lambda index: (ranks[0][index], ranks[1][index], tuple(sorted(search.label(index)))))
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(["rank_temperature", "rank_voltage", "std_temperature_c", "std_voltage_mv",
                         "mean_temperature_c", "mean_voltage_mv", "ring1", "ring2", "ring3"])
        for index in order:
            writer.writerow([ranks[0][index], ranks[1][index], f"{search.std[index, 0]:.6g}",
                             f"{search.std[index, 1] * 1e3:.6g}", f"{search.mean[index, 0]:.6g}",
                             f"{search.mean[index, 1] * 1e3:.6g}", *search.label(index)])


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
         "temperature_score.png", "normalised_sum.png")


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
        records_label: str | None = None) -> int:
    # an earlier report must not stand beside a table that fails to read
    clear(output)
    table = read_table(records)
    check_left_out(table, pending)
    study = analyse(table)
    for line in write(output, study):
        print(line)
    print(f"report written to {output}")
    if page is not None:
        page.parent.mkdir(parents=True, exist_ok=True)
        page.write_text(render(study, command, records_label or str(records)))
        print(f"study page written to {page}")
    return 0 if study.complete else 1
