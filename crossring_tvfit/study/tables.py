from .methods import SUBRANGE_LABELS, TripleMethods

# table IV of the paper, 180 nm: full range, then supply sub-ranges from the highest, by temperature sub-range
PAPER_TABLE_IV = {
    "full": (3.21, 11.77),
    "supply": {2: ((0.86, 0.93, 0.99), (3.58, 3.58, 3.55)),
               1: ((0.86, 0.91, 0.98), (3.97, 3.32, 3.34)),
               0: ((0.94, 0.91, 0.94), (4.17, 3.52, 2.98))},
}

TABLE_IV_HEADER = ["rows", "supply", "T full (C)", *(f"T {label}" for label in SUBRANGE_LABELS["temp"]),
                   "V full (mV)", *(f"V {label}" for label in SUBRANGE_LABELS["temp"])]


def pending_key(name: str) -> str:
    return f"study:candidate:{name}"


def subrange_row(kind: str, part, digits: int) -> list[str]:
    return [kind, f"{part.temp[0]:g} to {part.temp[1]:g}", f"{part.vdd[0]:.2f} to {part.vdd[1]:.2f}",
            f"{part.widened_temp[0]:.{digits}f} to {part.widened_temp[1]:.{digits}f}",
            f"{part.widened_vdd[0]:.4f} to {part.widened_vdd[1]:.4f}", str(part.points)]


def table_iv(methods: TripleMethods) -> list[list[str]]:
    """Rows of held-out error deviations in the layout of the paper's table IV, ours then the paper's."""
    groups = methods.by_subrange()
    full_t, full_v = methods.results["full"].spread(0).std, methods.results["full"].spread(1).std
    rows = [["sky130 full range", "1.65 to 1.95 V", f"{full_t:.3f}", "", "", "", f"{full_v * 1e3:.3f}", "", "", ""]]
    for supply in (2, 1, 0):
        temps = [groups[(supply, temp)][:, 0].std() for temp in range(3)]
        vdds = [groups[(supply, temp)][:, 1].std() * 1e3 for temp in range(3)]
        rows.append(["sky130 sub-range", SUBRANGE_LABELS["vdd"][supply], "", *(f"{value:.3f}" for value in temps),
                     "", *(f"{value:.3f}" for value in vdds)])
    paper_t, paper_v = PAPER_TABLE_IV["full"]
    rows.append(["paper 180 nm full range", "1.65 to 1.95 V", f"{paper_t:.2f}", "", "", "", f"{paper_v:.2f}", "",
                 "", ""])
    for supply in (2, 1, 0):
        temps, vdds = PAPER_TABLE_IV["supply"][supply]
        rows.append(["paper 180 nm sub-range", SUBRANGE_LABELS["vdd"][supply], "",
                     *(f"{value:.2f}" for value in temps), "", *(f"{value:.2f}" for value in vdds)])
    return rows
