from pathlib import Path

import jinja2

_environment = jinja2.Environment(
    loader=jinja2.FileSystemLoader(str(Path(__file__).parent / "decks")),
    undefined=jinja2.StrictUndefined,
    trim_blocks=True,
    lstrip_blocks=True,
    keep_trailing_newline=True,
)


def render(template: str, **values) -> str:
    return _environment.get_template(template).render(**values)


def number(value: float) -> str:
    return f"{value:.6g}"
