import ast
from pathlib import Path

import pytest

import crossring_tvfit

PACKAGE = Path(crossring_tvfit.__file__).parent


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
