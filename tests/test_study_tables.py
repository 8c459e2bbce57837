import ast
import math
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

import crossring_tvfit
from crossring_tvfit.grids import Point
from crossring_tvfit.study.methods import Spread, moments
from crossring_tvfit.study.search import SearchResult
from crossring_tvfit.study.tables import figure_cell, moment_cells, table_iii_rows

PACKAGE = Path(crossring_tvfit.__file__).parent


# mean, deviation and RMS against hand arithmetic

@pytest.mark.parametrize("error", [[1.0, 3.0], [3.0, 1.0]], ids=["rising", "falling"])
def test_moments_of_two_errors(error):
    mean, deviation, rms = moments(np.array(error))

    # mean 2, deviation about it 1, RMS sqrt((1 + 9) / 2)
    assert mean == pytest.approx(2.0, rel=1e-12)
    assert deviation == pytest.approx(1.0, rel=1e-12)
    assert rms == pytest.approx(math.sqrt(5.0), rel=1e-12)


def test_constant_bias_has_no_deviation():
    mean, deviation, rms = moments(np.full(72, -0.505))

    assert mean == pytest.approx(-0.505, rel=1e-12)
    assert deviation == pytest.approx(0.0, abs=1e-12)
    assert rms == pytest.approx(0.505, rel=1e-12)


def test_rms_is_mean_and_deviation_in_quadrature():
    error = np.random.default_rng(11).normal(0.3, 1.4, 72)
    mean, deviation, rms = moments(error)

    assert rms ** 2 == pytest.approx(mean ** 2 + deviation ** 2, rel=1e-12)
    assert deviation == pytest.approx(error.std(ddof=0), rel=1e-12)
    assert deviation != pytest.approx(error.std(ddof=1), rel=1e-4)


@pytest.mark.parametrize("error", [[], [1.0, np.nan], [np.inf, 0.5], [-np.inf]], ids=["empty", "nan", "infinite",
                                                                                       "negative infinite"])
def test_moments_refuse_missing_or_non_finite_errors(error):
    with pytest.raises(ValueError, match="missing or not finite"):
        moments(np.array(error))


def test_spread_carries_the_rms():
    spread = Spread.of(np.array([0.3, -0.1, 0.5, 0.1]), [Point(5, 1.675), Point(15, 1.675), Point(25, 1.675),
                                                         Point(35, 1.675)])

    # mean 0.2, squares 0.09 + 0.01 + 0.25 + 0.01 over 4
    assert spread.mean == pytest.approx(0.2, rel=1e-12)
    assert spread.rms == pytest.approx(math.sqrt(0.09), rel=1e-12)
    assert spread.std == pytest.approx(math.sqrt(0.09 - 0.04), rel=1e-12)
    assert spread.largest == pytest.approx(0.5, rel=1e-12)
    assert spread.where == Point(25, 1.675)


def test_mean_cell_keeps_its_sign():
    assert moment_cells((-0.505, 1.408, 1.4958), 1.0, 3) == ["-0.505", "1.408", "1.496"]
    assert moment_cells((0.001302, 0.004046, 0.00425), 1e3, 3) == ["+1.302", "4.046", "4.250"]
    assert figure_cell("deviation", 0.171, 3) == "0.171"


# table of the search

@pytest.mark.parametrize("order", [(0, 1, 2, 3), (3, 2, 1, 0)], ids=["as listed", "reversed"])
def test_rank_1_column_follows_the_deviation(order):
    names = ["nand2_1_n11_f1", "nor3_1_n11_f1", "o21ai_2_n11_f1", "a21oi_1_n11_f1"]
    triples = np.array([[0, 1, 2], [0, 1, 3], [0, 2, 3], [1, 2, 3]])[list(order)]

    # the lowest deviation (0.5 C) has the largest mean, so its RMS of 1.030 C is not the lowest
    std = np.array([[1.0, 0.004], [0.5, 0.002], [0.8, 0.003], [0.9, 0.001]])[list(order)]
    mean = np.array([[0.0, 0.0], [0.9, -0.001], [0.1, 0.0], [0.0, 0.0]])[list(order)]
    search = SearchResult(names, triples, std, mean, 0.0, 0.0)
    selection = SimpleNamespace(complete=True, triple=("nand2_1_n11_f1", "nor3_1_n11_f1", "o21ai_2_n11_f1"))
    rows = table_iii_rows(SimpleNamespace(search=search, selection=selection))

    assert rows[0] == ["mean", "+0.000", "+0.900", "+0.250", "+0.000", "+0.000", "-0.250"]
    assert rows[1] == ["deviation", "1.000 (rank 4)", "0.500", "0.800", "4.000 (rank 4)", "1.000", "2.500"]
    assert rows[2][:3] == ["RMS", "1.000", f"{math.hypot(0.9, 0.5):.3f}"]
    assert rows[2][4:6] == ["4.000", "1.000"]


def test_unselected_triple_has_no_figures():
    names = ["nand2_1_n11_f1", "nand2_4_n11_f1", "nor3_1_n11_f1"]
    search = SearchResult(names, np.array([[0, 1, 2]]), np.array([[1.0, 0.004]]), np.array([[-0.5, 0.003]]), 0.0, 0.0)
    rows = table_iii_rows(SimpleNamespace(search=search, selection=None))

    assert [row[1] for row in rows] == [row[4] for row in rows] == ["none selected"] * 3
    assert [row[2] for row in rows] == ["-0.500", "1.000", "1.118"]


# imports of the package

def imported_modules(path: Path) -> set[str]:
    """Modules of the package that a file imports, at its top or inside a function."""
    name = ".".join(path.relative_to(PACKAGE.parent).with_suffix("").parts)
    package = name.rsplit(".", 1)[0] if path.name != "__init__.py" else name.removesuffix(".__init__")
    found = set()
    for node in ast.walk(ast.parse(path.read_text())):
        if isinstance(node, ast.ImportFrom):
            if node.level:
                base = package.split(".")[:len(package.split(".")) - node.level + 1]
                target = ".".join(base + ([node.module] if node.module else []))
            else:
                target = node.module or ""
            for alias in node.names:
                found.add(f"{target}.{alias.name}")
                found.add(target)
        elif isinstance(node, ast.Import):
            found.update(alias.name for alias in node.names)
    return found


def module_graph() -> dict[str, set[str]]:
    modules = {}
    for path in PACKAGE.rglob("*.py"):
        name = ".".join(path.relative_to(PACKAGE.parent).with_suffix("").parts).removesuffix(".__init__")
        modules[name] = path
    return {name: {target for target in imported_modules(path) if target in modules and target != name}
            for name, path in modules.items()}


def circles(graph: dict[str, set[str]]) -> list[list[str]]:
    found = []
    for start in sorted(graph):
        stack = [(start, [start])]
        seen = set()
        while stack:
            node, path = stack.pop()
            for target in sorted(graph[node]):
                if target == start:
                    found.append(path + [start])
                elif target not in seen and target > start:
                    seen.add(target)
                    stack.append((target, path + [target]))
    return found


def test_package_imports_form_no_circle():
    graph = module_graph()

    assert "crossring_tvfit.study.page" in graph["crossring_tvfit.study.report"]
    assert circles(graph) == []


def test_shared_tables_import_neither_page_nor_report():
    graph = module_graph()

    assert not graph["crossring_tvfit.study.tables"] & {"crossring_tvfit.study.page", "crossring_tvfit.study.report"}
    assert "crossring_tvfit.study.report" not in graph["crossring_tvfit.study.page"]


def test_circle_finder_sees_a_circle():
    graph = {"a": {"b"}, "b": {"c"}, "c": {"a"}, "d": {"a"}}

    assert circles(graph) == [["a", "b", "c", "a"]]
    assert circles({"a": {"b"}, "b": set()}) == []
