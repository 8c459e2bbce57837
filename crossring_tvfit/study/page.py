import csv
import hashlib
from pathlib import Path

from ..provenance import records_commit
from ..rings import menu
from .methods import METHODS, TITLES
from .records import GRIDS
from .selection import ROLES, gate_type
from .tables import (ACCEPTANCE_HEADER, ACCEPTANCE_TEXT, TABLE_IV_HEADER, acceptance_rows, pending_key,
                     spread_cells, subrange_row, table_iii_rows, table_iv)

PAPER = '"Temperature and Voltage Measurement for Field Test Using an Aging-Tolerant Monitor"'

# table III of the paper, 180 nm row: selected (rank), rank 1, average, for temperature (C) then voltage (mV)
PAPER_TABLE_III = ("1.19 (rank 22)", "1.00", "1.82", "2.66 (rank 3)", "1.99", "4.79")


def list_table(header: list[str], rows: list[list[str]]) -> list[str]:
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines.extend(f"     - {cell}".rstrip() for cell in row[1:])
    return lines + [""]


def heading(text: str, underline: str) -> list[str]:
    return [text, underline * len(text), ""]


def names(items: list[str]) -> str:
    if len(items) == 1:
        return items[0]
    return ", ".join(items[:-1]) + " and " + items[-1]


def data_rows(path: Path) -> int:
    with open(path, newline="") as handle:
        return sum(1 for _ in csv.reader(handle)) - 1


def menu_section(study) -> list[str]:
    table = study.table
    size = len(menu())
    lines = heading("Menu", "-")
    text = (f"The records hold {len(table.candidates)} of the {size} menu candidates, and "
            f"{len(table.available)} of them are scored.")
    if table.absent:
        text += f" Absent from the records: {names(table.absent)}."
    lines += [text, ""]
    if not table.left_out:
        return lines + ["No candidate is left out for failed points.", ""]

    lines += ["A candidate with a failed point on either grid is left out of the scores, the selection and the "
              "search, and stands on signoff/pending under its own key.", ""]
    rows = []
    for name in table.left_out:
        failed = table.failed[name]
        rows.append([name, str(len(failed)), f"{failed[0].grid} {failed[0].point.label()}: {failed[0].reason}",
                     f"``{pending_key(name)}``"])
    return lines + list_table(["candidate", "failed points", "first failed point", "pending key"], rows)


def selection_section(study) -> list[str]:
    lines = heading("Selection", "-")
    selection = study.selection
    if selection is None:
        return lines + ["No candidate is scored, so nothing is selected.", ""]

    lines += [f"The normalised sum divides each score by its largest value over the {len(study.scores)} scored "
              "candidates, so it changes as candidates are added.", ""]
    rows = []
    for role in ROLES:
        pick = selection.picks.get(role)
        if pick is None:
            rows.append([role, "none", "", "", "", ""])
            continue
        score = study.scores[pick.candidate]
        rows.append([role, pick.candidate, f"``{gate_type(pick.candidate)}``", f"{score.voltage:.4g}",
                     f"{score.temperature:.4g}", f"{selection.normalised.values[pick.candidate]:.4f}"])
    lines += list_table(["pick", "candidate", "gate type", "voltage score (V²)", "temperature score (C²)",
                         "normalised sum"], rows)
    if "RO2" not in selection.picks:
        lines += ["RO2 and RO3 are not selected, because every scored candidate has the gate type of RO1.", ""]
    elif "RO3" not in selection.picks:
        lines += ["RO3 is not selected, because every scored candidate has the gate type of RO1 or RO2.", ""]
    return lines


def search_section(study) -> list[str]:
    lines = heading("Exhaustive search", "-")
    search = study.search
    if search is None:
        return lines + [f"The records hold {len(study.table.available)} scored candidate(s), so there is no triple "
                        "to fit or rank.", ""]

    count = len(search.triples)
    triples = "the one triple" if count == 1 else f"each of the {count} triples"
    lines += [f"T and V are fitted as linear functions of F1, F2 and F3 on the {len(GRIDS['fit'])} fit-grid points "
              f"for {triples} of the {len(search.names)} scored candidates. The table gives the mean, the "
              f"standard deviation and the RMS of the error on the {len(GRIDS['heldout'])} held-out points in the "
              f"layout of table III of {PAPER}. The deviation is taken about the mean error of each triple, so a "
              f"bias shows in the mean and the RMS alone. Ranks are by deviation and out of {count}. The rank 1 "
              "column gives the figures of the triple with the lowest deviation, and the menu mean is the mean over "
              "every triple.", ""]
    label = f"sky130_fd_sc_hd tt, {len(search.names)} candidates"
    rows = [[label if index == 0 else "", *row] for index, row in enumerate(table_iii_rows(study))]
    rows.append(["paper, 180 nm, for comparison only", "deviation", *PAPER_TABLE_III])
    lines += list_table(["rings", "figure", "temperature error, selected (C)", "rank 1 (C)", "menu mean (C)",
                         "voltage error, selected (mV)", "rank 1 (mV)", "menu mean (mV)"], rows)

    best = [names(list(search.label(search.best(target)))) for target in (0, 1)]
    lines += [f"Rank 1 in temperature is {best[0]}. Rank 1 in voltage is {best[1]}.", ""]
    lines += ["The paper's figures are those of its 180 nm rings, ranked among the triples of its own menu. They are "
              "set beside the figures of this project for comparison and check nothing.", ""]
    return lines


def methods_section(study) -> list[str]:
    lines = heading("Temperature and voltage", "-")
    if not study.methods:
        return lines + ["No triple is fitted, so no method is reported.", ""]

    lines += [f"Each method is fitted on the {len(GRIDS['fit'])} fit-grid points and scored on the "
              f"{len(GRIDS['heldout'])} held-out points, for the selected triple and for the best triple of the "
              "search, which has the lowest sum of its temperature and voltage deviations each divided by its "
              "largest value over the triples. An error is the estimate minus the true value. The table gives "
              "the mean error, the population standard deviation of the errors about that mean, and the RMS error, "
              "whose square is the sum of the squares of the other two. A bias shows in the mean and the RMS, and "
              "not in the deviation. The coefficients are in results/coefficients.csv.", ""]
    rows = []
    for role, methods in study.methods.items():
        for method in METHODS:
            result = methods.results[method]
            temp, vdd = result.spread(0), result.spread(1)
            rows.append([f"{role}: {names(list(methods.triple))}" if method == METHODS[0] else "", TITLES[method],
                         *spread_cells(temp, 1.0, 3), f"{temp.largest:.3f} at {temp.where.label()}",
                         *spread_cells(vdd, 1e3, 3), f"{vdd.largest * 1e3:.3f} at {vdd.where.label()}"])
    lines += list_table(["triple", "method", "T mean (C)", "T deviation (C)", "T RMS (C)", "largest T error (C)",
                         "V mean (mV)", "V deviation (mV)", "V RMS (mV)", "largest V error (mV)"], rows)
    lines += ["The differential form is an affine change of variables of the full range on tt rows, so both give "
              "the same errors. Its F0 is the tt frequency of each ring at 60 C and 1.80 V.", ""]

    lines += heading("Estimator limits", "~")
    lines += [ACCEPTANCE_TEXT, ""]
    rows = [[f"{role}: {names(list(methods.triple))}" if index == 0 else "", *row]
            for role, methods in study.methods.items() for index, row in enumerate(acceptance_rows(methods, 3))]
    lines += list_table(["triple", *ACCEPTANCE_HEADER], rows)

    for role, methods in study.methods.items():
        model = methods.hierarchical
        lines += heading(f"Sub-ranges of the {role} triple", "~")
        off = methods.off_subrange()
        count, moved = methods.boundary_picks()
        lines += [f"E_T is {model.e_t:.3f} C and E_V is {model.e_v * 1e3:.2f} mV, the largest full-range errors on "
                  "the fit grid. Each sub-range is fitted on the fit-grid points inside its widened bounds. The "
                  f"method picks a sub-range other than the true point's own for {len(off)} of the "
                  f"{len(GRIDS['heldout'])} held-out points. Of the {count} fit-grid points that lie on a "
                  f"nominal boundary, {len(moved)} are picked into the neighbouring sub-range, whose widened bounds "
                  "hold them.", ""]
        rows = [subrange_row(kind, part, 2) for kind, part in model.parts()]
        lines += list_table(["equation", "T (C)", "V (V)", "widened T (C)", "widened V (V)", "fit points"], rows)
        lines += [f"Held-out errors of the {role} triple by the sub-range of the true point, beside the deviations "
                  f"of table IV of {PAPER} (180 nm, for comparison only). The full range row is that of the full "
                  "range method and the sub-range rows are those of the hierarchical method. Each sky130 sub-range "
                  "holds 8 held-out points.", ""]
        lines += list_table(TABLE_IV_HEADER, table_iv(methods))
    return lines


def baseline_section(study) -> list[str]:
    lines = heading("Physics baseline", "-")
    if study.thresholds is None:
        return lines + ["The DC deck of the physics baseline was not run for this page, so no baseline is given.", ""]

    lines += ["The stage delay Td = 1 / (2 N F) of every scored candidate is fitted on the fit grid to "
              "K Vdd / (Vdd − Vt)², equation 1 of \"Detecting Delay Flaws by Very-Low-Voltage Testing\". In the dc "
              "fit Vt is the smaller of Vtn and \\|Vtp\\| from the DC deck at each temperature and only K is fitted. "
              "In the free fit K and one Vt per temperature are fitted. A residual is the model over the simulated "
              "delay, less one, and the table gives the residual of largest magnitude with its point.", ""]
    rows = []
    for name, fit in study.baseline.items():
        rows.append([name, f"{fit.dc.k * 1e12:.3f}", f"{fit.dc.worst:+.2%}", fit.dc.worst_point.label(),
                     f"{fit.free.k * 1e12:.3f}", f"{fit.free.worst:+.2%}", fit.free.worst_point.label()])
    lines += list_table(["candidate", "K, dc (ps V)", "worst residual, dc", "at", "K, free (ps V)",
                         "worst residual, free", "at"], rows)
    missing = [name for name in study.scores if name not in study.baseline]
    if missing:
        lines += [f"No baseline fit for {names(missing)}.", ""]

    rings = [name for name in (study.selection.triple if study.selection else ()) if name in study.baseline]
    if rings:
        lines += [f"Thresholds from the DC deck beside the free Vt of {names(rings)}, in volts.", ""]
        rows = []
        for temp, threshold in study.thresholds.items():
            rows.append([f"{temp:g}", f"{threshold.nfet:.4f}", f"{threshold.pfet:.4f}", f"{threshold.smaller:.4f}",
                         *(f"{study.baseline[name].free.thresholds[temp]:.4f}" for name in rings)])
        lines += list_table(["T (C)", "Vtn", "\\|Vtp\\|", "smaller", *(f"free, {name}" for name in rings)], rows)
    return lines


def run_section(study, command: str, records: str) -> list[str]:
    path = study.table.path
    digest = hashlib.sha256(path.read_bytes()).hexdigest()
    lines = heading("Run", "-")
    lines += ["The command below wrote this page from the records named. It runs no ring simulation, and its one "
              "simulation is the DC deck of the physics baseline, which the job pool may read from its cache. The "
              "records commit is the last commit that changed the records file.", ""]
    return lines + list_table(["item", "value"], [["command", f"``{command}``"], ["records", records],
                                                  ["records commit", records_commit([path])],
                                                  ["records SHA-256", f"``{digest}``"],
                                                  ["records rows", f"{data_rows(path)} below the header"]])


def render(study, command: str, records: str) -> str:
    """reStructuredText page of one study; records is the table's path as the page should name it."""
    lines = [f".. generated by {command}", ""]
    lines += heading("Ring selection study", "=")
    lines += [f"RO1, RO2 and RO3 are selected from the linearity scores of the ring candidates in {records} by the "
              f"three steps of section III.D of {PAPER}, and the selected triple is ranked against every triple "
              "of the same candidates. The manual's section \"Linearity scores and selection\" gives the scores, "
              f"the rules and the search. These figures cover {len(study.table.available)} of the {len(menu())} "
              "menu candidates.", ""]
    for section in (selection_section(study), search_section(study), methods_section(study),
                    baseline_section(study), menu_section(study),
                    run_section(study, command, records)):
        lines += section
    return "\n".join(lines).rstrip() + "\n"
