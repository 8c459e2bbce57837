import json
import os
import time
from dataclasses import asdict
from pathlib import Path

from . import kit
from .cells import cell as cell_spec
from .charlib import (REFINE_ROUNDS, CharacterisationError, Grid, Thresholds, characterise_corner, find_max_load,
                      leakage_of, liberty_cell, refine)
from .corners import Corner
from .libheader import kit_liberty_path, read_header
from .liberty_writer import Corner as LibertyCorner
from .liberty_writer import Library, write_liberty
from .pool import Pool

LIBRARY_PREFIX = "tvfit"


def library_dir() -> Path:
    return kit.project_root() / "build" / "lib"


def library_path(corner: Corner) -> Path:
    return library_dir() / corner.name / f"{LIBRARY_PREFIX}_{corner.name}.lib"


def characterise_cell(pool: Pool, name: str, corners: list[Corner], thresholds: Thresholds) -> dict:
    spec = cell_spec(name)
    if spec.sequential:
        raise CharacterisationError(f"{spec.full_name} is sequential; its characterisation is not built yet")
    max_load, search = find_max_load(pool, spec, thresholds)
    leakage = leakage_of(pool, spec, corners)
    grid = Grid.initial(max_load)
    seconds: dict[str, float] = {}
    cpu_seconds: dict[str, float] = {}
    history = []
    for round_index in range(REFINE_ROUNDS + 1):
        results = {}
        for corner in corners:
            started, spent = time.monotonic(), pool.cpu_seconds
            results[corner.name] = characterise_corner(pool, spec, corner, grid, thresholds, round_index)
            seconds[corner.name] = seconds.get(corner.name, 0.0) + time.monotonic() - started
            cpu_seconds[corner.name] = cpu_seconds.get(corner.name, 0.0) + pool.cpu_seconds - spent
        misses = {}
        for result in results.values():
            for arc, cells in result.misses.items():
                misses.setdefault(arc, []).extend(cells)
        history.append({"slews": len(grid.slews), "loads": len(grid.loads),
                        "misses": {f"{corner} {arc}": cells for corner, result in results.items()
                                   for arc, cells in result.misses.items()}})
        if not misses or round_index == REFINE_ROUNDS:
            break
        grid = refine(grid, misses)
    for corner in corners:
        results[corner.name].leakage = leakage[corner.name]
    return {"spec": spec, "max_load": max_load, "search": search, "grid": grid, "results": results,
            "rounds": round_index, "seconds": seconds, "cpu_seconds": cpu_seconds, "history": history}


def build(pool: Pool, cells: list[str], corners: list[Corner]) -> dict:
    header = read_header(kit_liberty_path())
    thresholds = Thresholds.from_header(header)
    started = time.monotonic()
    report = {"corners": [corner.name for corner in corners], "cells": {}, "left_out": [],
              "run": {"workers": pool.workers, "cores": len(os.sched_getaffinity(0)), "cache": pool.use_cache}}
    written: dict[str, list] = {corner.name: [] for corner in corners}

    for name in cells:
        spec = cell_spec(name)
        try:
            built = characterise_cell(pool, name, corners, thresholds)
        except CharacterisationError as error:
            for corner in corners:
                report["left_out"].append({"key": f"liberty:{spec.full_name}/{corner.name}/present",
                                           "reason": str(error)})
            continue
        area = kit.cell_area(name)
        entry = {"corner_seconds": built["seconds"], "corner_cpu_seconds": built["cpu_seconds"],
                 "max_load_f": built["max_load"], "slews_s": built["grid"].slews, "loads_f": built["grid"].loads,
                 "refinement_rounds": built["rounds"], "refinement": built["history"], "corners": {}}
        for corner in corners:
            result = built["results"][corner.name]
            liberty, left_out = liberty_cell(spec, result, built["max_load"], area)
            entry["corners"][corner.name] = {
                "checks": [asdict(check) | {"passed": check.passed} for check in result.checks],
                "failures": result.failures,
                "capacitance_f": result.capacitance,
                "leakage_w": {state.when: state.power for state in result.leakage},
            }
            for text in left_out:
                report["left_out"].append({"key": f"liberty:{spec.full_name}/{corner.name}", "reason": text})
            if liberty.output_pins[0].arcs:
                written[corner.name].append(liberty)
        report["cells"][spec.full_name] = entry

    for corner in corners:
        library = Library(f"{LIBRARY_PREFIX}_{corner.name}",
                          LibertyCorner(corner.name, corner.process, corner.temp, corner.vdd), header,
                          written[corner.name])
        path = library_path(corner)
        path.parent.mkdir(parents=True, exist_ok=True)
        if written[corner.name]:
            write_liberty(library, path)
        elif path.exists():
            path.unlink()
    report["run"].update({"seconds": round(time.monotonic() - started, 1), "decks_run": pool.ran,
                          "decks_cached": pool.cached, "cpu_seconds": round(pool.cpu_seconds, 1),
                          "decks_without_cpu": pool.cpu_unknown})
    library_dir().mkdir(parents=True, exist_ok=True)
    (library_dir() / "report.json").write_text(json.dumps(report, indent=1, default=str))
    return report
