from .coefficients import READING_ERROR, acceptance
from .methods import SUBRANGE_LABELS, TITLES, Spread, TripleMethods, moments

FIGURES = ("mean", "deviation", "RMS")

# table IV of the paper, 180 nm: full range, then supply sub-ranges from the highest, by temperature sub-range
PAPER_TABLE_IV = {
    "full": (3.21, 11.77),
    "supply": {2: ((0.86, 0.93, 0.99), (3.58, 3.58, 3.55)),
               1: ((0.86, 0.91, 0.98), (3.97, 3.32, 3.34)),
               0: ((0.94, 0.91, 0.94), (4.17, 3.52, 2.98))},
}

TABLE_IV_HEADER = ["rows", "figure", "supply", "T full (C)", *(f"T {label}" for label in SUBRANGE_LABELS["temp"]),
                   "V full (mV)", *(f"V {label}" for label in SUBRANGE_LABELS["temp"])]


def pending_key(name: str) -> str:
    return f"study:candidate:{name}"


def figure_cell(figure: str, value: float, digits: int) -> str:
    """A mean error keeps its sign, so that a bias reads as one."""
    return f"{value:+.{digits}f}" if figure == "mean" else f"{value:.{digits}f}"


def moment_cells(values: tuple[float, float, float], scale: float, digits: int) -> list[str]:
    return [figure_cell(figure, value * scale, digits) for figure, value in zip(FIGURES, values)]


def spread_cells(spread: Spread, scale: float, digits: int) -> list[str]:
    return moment_cells((spread.mean, spread.std, spread.rms), scale, digits)


def table_iii_rows(study, digits: int = 3) -> list[list[str]]:
    """Mean, deviation and RMS of the full-range held-out error of the search in the layout of the paper's table
    III: the selected triple with its rank in deviation, the rank 1 triple and the mean over every triple, T in C
    and then V in mV."""
    search = study.search
    selected = None
    if study.selection is not None and study.selection.complete:
        selected = search.index(study.selection.triple)

    values = {"mean": search.mean, "deviation": search.std, "RMS": search.rms}
    rows = []
    for figure in FIGURES:
        row = [figure]
        for target, scale in ((0, 1.0), (1, 1e3)):
            column = values[figure][:, target] * scale
            if selected is None:
                row.append("none selected")
            elif figure == "deviation":
                row.append(f"{figure_cell(figure, column[selected], digits)} (rank {search.rank(selected, target)})")
            else:
                row.append(figure_cell(figure, column[selected], digits))
            row.append(figure_cell(figure, column[search.best(target)], digits))
            row.append(figure_cell(figure, column.mean(), digits))
        rows.append(row)
    return rows


def subrange_row(kind: str, part, digits: int) -> list[str]:
    return [kind, f"{part.temp[0]:g} to {part.temp[1]:g}", f"{part.vdd[0]:.2f} to {part.vdd[1]:.2f}",
            f"{part.widened_temp[0]:.{digits}f} to {part.widened_temp[1]:.{digits}f}",
            f"{part.widened_vdd[0]:.4f} to {part.widened_vdd[1]:.4f}", str(part.points)]


READING_TEXT = f"{READING_ERROR:g}".replace("e-0", "e-")
ACCEPTANCE_HEADER = ["method", "T margin (C)", "T allowance (C)", "widened T (C)", "V margin (mV)",
                     "V allowance (mV)", "widened V (V)"]
ACCEPTANCE_TEXT = ("The estimator answers an estimate within 0 to 120 C and 1.65 to 1.95 V widened on each side by "
                   "the margin and the reading allowance of its method and triple. The margin is the largest "
                   "fit-grid error of the method's equations, E_T and E_V for the hierarchical method. The reading "
                   "allowance is the largest change of the estimate on the fit grid that a reading error of "
                   f"{READING_TEXT} of every ring's frequency at once gives through the equations that give the "
                   f"final value. {READING_TEXT} is the agreement within which a qualified sweep step holds the "
                   "recorded frequencies.")


def acceptance_rows(methods: TripleMethods, digits: int) -> list[list[str]]:
    """Margin, reading allowance and widened range of T (C) and V (mV, the range in V) for each method."""
    rows = []
    for method, limits in acceptance(methods).items():
        (temp_margin, vdd_margin), (temp_allowance, vdd_allowance) = limits.margins, limits.allowances
        (temp_low, temp_high), (vdd_low, vdd_high) = limits.limits()
        rows.append([TITLES[method], f"{temp_margin:.{digits}f}", f"{temp_allowance:.{digits}f}",
                     f"{temp_low:.{digits}f} to {temp_high:.{digits}f}",
                     f"{vdd_margin * 1e3:.{digits}f}", f"{vdd_allowance * 1e3:.{digits}f}",
                     f"{vdd_low:.{digits + 2}f} to {vdd_high:.{digits + 2}f}"])
    return rows


def table_iv(methods: TripleMethods, digits: int = 3) -> list[list[str]]:
    """Rows of held-out error figures in the layout of the paper's table IV, ours then the paper's deviations."""
    rows = []
    full = [moments(methods.results["full"].error[:, target]) for target in (0, 1)]
    for index, figure in enumerate(FIGURES):
        first = index == 0
        rows.append(["sky130 full range" if first else "", figure, "1.65 to 1.95 V" if first else "",
                     figure_cell(figure, full[0][index], digits), "", "", "",
                     figure_cell(figure, full[1][index] * 1e3, digits), "", "", ""])

    groups = methods.by_subrange()
    for supply in (2, 1, 0):
        temps = [moments(groups[(supply, temp)][:, 0]) for temp in range(3)]
        vdds = [moments(groups[(supply, temp)][:, 1]) for temp in range(3)]
        for index, figure in enumerate(FIGURES):
            first = index == 0
            rows.append(["sky130 sub-range" if first else "", figure,
                         SUBRANGE_LABELS["vdd"][supply] if first else "", "",
                         *(figure_cell(figure, values[index], digits) for values in temps), "",
                         *(figure_cell(figure, values[index] * 1e3, digits) for values in vdds)])

    paper_t, paper_v = PAPER_TABLE_IV["full"]
    rows.append(["paper 180 nm full range", "deviation", "1.65 to 1.95 V", f"{paper_t:.2f}", "", "", "",
                 f"{paper_v:.2f}", "", "", ""])
    for supply in (2, 1, 0):
        temps, vdds = PAPER_TABLE_IV["supply"][supply]
        rows.append(["paper 180 nm sub-range", "deviation", SUBRANGE_LABELS["vdd"][supply], "",
                     *(f"{value:.2f}" for value in temps), "", *(f"{value:.2f}" for value in vdds)])
    return rows
