import ast
from pathlib import Path

import pytest

TESTS = Path(__file__).parent
MOST_LINES = 5


def long_literals(path: Path) -> list[tuple[int, int]]:
    found = []
    for node in ast.walk(ast.parse(path.read_text(), str(path))):
        if isinstance(node, ast.Constant) and isinstance(node.value, str):
            text = node.value
        elif isinstance(node, ast.JoinedStr):
            text = "".join(part.value for part in node.values if isinstance(part, ast.Constant))
        else:
            continue
        lines = text.count("\n")
        if lines > MOST_LINES:
            found.append((node.lineno, lines))
    return found


@pytest.mark.parametrize("path", sorted(TESTS.glob("test_*.py")), ids=lambda path: path.name)
def test_long_inputs_live_in_cases(path):
    assert long_literals(path) == [], f"{path.name}: inputs of more than {MOST_LINES} lines belong in tests/cases"


def test_a_six_line_literal_is_found(tmp_path):
    path = tmp_path / "test_sample.py"
    path.write_text('SHORT = "a\\nb\\nc\\nd\\ne\\n"\nDECK = "1\\n2\\n3\\n4\\n5\\n6\\n"\n')

    assert long_literals(path) == [(2, 6)]


def test_garbled_test_file_fails(tmp_path):
    path = tmp_path / "test_garbled.py"
    path.write_text('DECK = """\n')

    with pytest.raises(SyntaxError):
        long_literals(path)
