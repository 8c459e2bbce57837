import math
import numbers
from dataclasses import dataclass, field
from pathlib import Path

from liberty.parser import parse_liberty

from .libheader import Header, KitError, header_from_group

TABLE_NAMES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
TIMING_SENSES = ("negative_unate", "positive_unate", "non_unate")
TEMPLATE_PREFIX = "tvfit_delay_"
DIGITS = 10


@dataclass
class Table:
    index_1: list[float]
    index_2: list[float]
    values: list[list[float]]


@dataclass
class TimingArc:
    related_pin: str
    timing_sense: str
    when: str | None = None
    sdf_cond: str | None = None
    cell_rise: Table | None = None
    cell_fall: Table | None = None
    rise_transition: Table | None = None
    fall_transition: Table | None = None

    def tables(self) -> dict[str, Table]:
        found = {name: getattr(self, name) for name in TABLE_NAMES}
        return {name: table for name, table in found.items() if table is not None}


@dataclass
class InputPin:
    name: str
    rise_capacitance: float
    fall_capacitance: float


@dataclass
class OutputPin:
    name: str
    function: str
    arcs: list[TimingArc] = field(default_factory=list)
    max_capacitance: float | None = None
    max_transition: float | None = None


@dataclass
class LeakageState:
    when: str
    power: float


@dataclass
class Cell:
    name: str
    area: float
    footprint: str
    input_pins: list[InputPin]
    output_pins: list[OutputPin]
    leakage: list[LeakageState] = field(default_factory=list)


@dataclass
class Corner:
    name: str
    process: str
    temperature: float
    voltage: float


@dataclass
class Library:
    name: str
    corner: Corner
    header: Header
    cells: list[Cell]


def _number(value: float) -> str:
    text = format(value, f".{DIGITS}g")
    return "0" if text == "-0" else text


def _row(values) -> str:
    return '"' + ", ".join(_number(value) for value in values) + '"'


# input checks
def _check_name(text, where):
    if not isinstance(text, str) or not text.strip() or '"' in text or "\n" in text:
        raise ValueError(f"{where}: bad name or expression {text!r}")


def _check_finite(value, where):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise ValueError(f"{where}: {value!r} is not a finite number")


def _check_capacitance(value, where):
    _check_finite(value, where)
    if value < 0:
        raise ValueError(f"{where}: negative capacitance {value!r}")


def _check_axis(axis, where):
    if len(axis) == 0:
        raise ValueError(f"{where}: empty")
    for value in axis:
        _check_finite(value, where)
        if value < 0:
            raise ValueError(f"{where}: negative value {value!r}")
    for lower, upper in zip(axis, axis[1:]):
        if not upper > lower:
            raise ValueError(f"{where}: not strictly increasing at {lower!r}, {upper!r}")


def _check_table(table: Table, where: str):
    _check_axis(table.index_1, f"{where} index_1")
    _check_axis(table.index_2, f"{where} index_2")
    if len(table.values) != len(table.index_1):
        raise ValueError(
            f"{where} values: {len(table.values)} rows for {len(table.index_1)} index_1 points"
        )
    for i, row in enumerate(table.values):
        if len(row) != len(table.index_2):
            raise ValueError(
                f"{where} values: row {i} has {len(row)} entries for "
                f"{len(table.index_2)} index_2 points"
            )
        for value in row:
            _check_finite(value, f"{where} values row {i}")


def _check_cell(cell: Cell):
    where = f"cell {cell.name}"
    _check_name(cell.name, "cell")
    _check_name(cell.footprint, f"{where} cell_footprint")
    _check_finite(cell.area, f"{where} area")
    if cell.area <= 0:
        raise ValueError(f"{where} area: {cell.area!r} is not positive")

    names = [pin.name for pin in cell.input_pins + cell.output_pins]
    for name in names:
        _check_name(name, f"{where} pin")
    if len(set(names)) != len(names):
        raise ValueError(f"{where}: pin names repeat: {names}")
    inputs = {pin.name for pin in cell.input_pins}

    for pin in cell.input_pins:
        _check_capacitance(pin.rise_capacitance, f"{where} pin {pin.name} rise_capacitance")
        _check_capacitance(pin.fall_capacitance, f"{where} pin {pin.name} fall_capacitance")

    for pin in cell.output_pins:
        pin_where = f"{where} pin {pin.name}"
        _check_name(pin.function, f"{pin_where} function")
        if pin.max_capacitance is not None:
            _check_capacitance(pin.max_capacitance, f"{pin_where} max_capacitance")
        if pin.max_transition is not None:
            _check_finite(pin.max_transition, f"{pin_where} max_transition")
            if pin.max_transition <= 0:
                raise ValueError(f"{pin_where} max_transition: {pin.max_transition!r} is not positive")

        seen = set()
        for arc in pin.arcs:
            arc_where = f"{pin_where} related_pin {arc.related_pin}"
            if arc.when is not None:
                arc_where += f" when {arc.when}"
                _check_name(arc.when, f"{arc_where} when")
            if arc.sdf_cond is not None:
                _check_name(arc.sdf_cond, f"{arc_where} sdf_cond")
            if arc.related_pin not in inputs:
                raise ValueError(f"{arc_where}: related_pin is not an input pin of the cell")
            if arc.timing_sense not in TIMING_SENSES:
                raise ValueError(f"{arc_where}: unknown timing_sense {arc.timing_sense!r}")
            if (arc.related_pin, arc.when) in seen:
                raise ValueError(f"{arc_where}: arc appears twice")
            seen.add((arc.related_pin, arc.when))
            for name, table in arc.tables().items():
                _check_table(table, f"{arc_where} {name}")

            # refuse a delay table without the transition table of the same
            # edge, or the reverse: opensta warns on reading such an arc
            for delay, transition in (("cell_rise", "rise_transition"), ("cell_fall", "fall_transition")):
                if (getattr(arc, delay) is None) != (getattr(arc, transition) is None):
                    raise ValueError(f"{arc_where}: {delay} and {transition} must be given together")

    for state in cell.leakage:
        _check_name(state.when, f"{where} leakage_power when")
        _check_finite(state.power, f"{where} leakage_power when {state.when}")
        if state.power < 0:
            raise ValueError(
                f"{where} leakage_power when {state.when}: negative power {state.power!r}"
            )


def _check_library(library: Library):
    _check_name(library.name, "library")
    _check_name(library.corner.name, "corner")
    _check_name(library.corner.process, f"corner {library.corner.name} process")
    _check_finite(library.corner.temperature, f"corner {library.corner.name} temperature")
    _check_finite(library.corner.voltage, f"corner {library.corner.name} voltage")
    if library.corner.voltage <= 0:
        raise ValueError(f"corner {library.corner.name} voltage: {library.corner.voltage!r} is not positive")

    names = [cell.name for cell in library.cells]
    if len(set(names)) != len(names):
        raise ValueError(f"library {library.name}: cell names repeat: {names}")
    for cell in library.cells:
        _check_cell(cell)


# text assembly
class _Lines:
    def __init__(self):
        self.lines = []
        self.depth = 0

    def add(self, text):
        self.lines.append("    " * self.depth + text)

    def attribute(self, name, value):
        self.add(f"{name} : {value};")

    def open(self, text):
        self.add(text + " {")
        self.depth += 1

    def close(self):
        self.depth -= 1
        self.add("}")

    def rows(self, name, rows):
        if len(rows) == 1:
            self.add(f"{name} ({rows[0]});")
            return
        self.add(f"{name} ({rows[0]}, \\")
        pad = " " * (len(name) + 2)
        for row in rows[1:-1]:
            self.add(f"{pad}{row}, \\")
        self.add(f"{pad}{rows[-1]});")


def _scaled_axes(table: Table, header: Header):
    index_1 = _row(value / header.time_scale for value in table.index_1)
    index_2 = _row(value / header.capacitance_scale for value in table.index_2)
    return index_1, index_2


def _templates(library: Library) -> dict:
    templates = {}
    for cell in library.cells:
        for pin in cell.output_pins:
            for arc in pin.arcs:
                for table in arc.tables().values():
                    key = _scaled_axes(table, library.header)
                    if key not in templates:
                        templates[key] = f"{TEMPLATE_PREFIX}{len(templates) + 1}"
    return templates


def _default_max_transition(library: Library) -> float | None:
    limits = [
        pin.max_transition
        for cell in library.cells
        for pin in cell.output_pins
        if pin.max_transition is not None
    ]
    if limits:
        return max(limits)
    slews = [
        table.index_1[-1]
        for cell in library.cells
        for pin in cell.output_pins
        for arc in pin.arcs
        for table in arc.tables().values()
    ]
    return max(slews) if slews else None


def _write_header(out: _Lines, library: Library, templates: dict):
    header = library.header
    corner = library.corner
    volts = corner.voltage / header.voltage_scale

    out.attribute("comment", f'"generated by crossring_tvfit for corner {corner.name}"')
    out.attribute("delay_model", "table_lookup")
    out.attribute("time_unit", f'"{header.time_unit}"')
    out.attribute("voltage_unit", f'"{header.voltage_unit}"')
    out.attribute("current_unit", f'"{header.current_unit}"')
    out.attribute("pulling_resistance_unit", f'"{header.pulling_resistance_unit}"')
    out.attribute("leakage_power_unit", f'"{header.leakage_power_unit}"')
    magnitude, unit = header.capacitive_load_unit
    out.add(f'capacitive_load_unit ({_number(magnitude)}, "{unit}");')

    for edge in ("rise", "fall"):
        for name in (
            "input_threshold_pct",
            "output_threshold_pct",
            "slew_lower_threshold_pct",
            "slew_upper_threshold_pct",
        ):
            attribute = f"{name}_{edge}"
            out.attribute(attribute, _number(getattr(header, attribute)))
    out.attribute("slew_derate_from_library", _number(header.slew_derate_from_library))

    # liberty takes a process scaling number here, not a corner name;
    # the corner name goes in operating_conditions as process_corner
    out.attribute("nom_process", "1")
    out.attribute("nom_temperature", _number(corner.temperature))
    out.attribute("nom_voltage", _number(volts))
    out.open(f'operating_conditions ("{corner.name}")')
    out.attribute("process_corner", f'"{corner.process}"')
    out.attribute("process", "1")
    out.attribute("temperature", _number(corner.temperature))
    out.attribute("voltage", _number(volts))
    out.close()
    out.attribute("default_operating_conditions", f'"{corner.name}"')

    out.add(f"voltage_map (VPWR, {_number(volts)});")
    out.add("voltage_map (VGND, 0);")
    out.add(f"voltage_map (VPB, {_number(volts)});")
    out.add("voltage_map (VNB, 0);")

    default_max_transition = _default_max_transition(library)
    if default_max_transition is not None:
        out.attribute("default_max_transition", _number(default_max_transition / header.time_scale))

    for (index_1, index_2), name in templates.items():
        out.open(f"lu_table_template ({name})")
        out.attribute("variable_1", "input_net_transition")
        out.attribute("variable_2", "total_output_net_capacitance")
        out.add(f"index_1 ({index_1});")
        out.add(f"index_2 ({index_2});")
        out.close()


def _write_pg_pins(out: _Lines):
    for name, pg_type in (
        ("VPWR", "primary_power"),
        ("VGND", "primary_ground"),
        ("VPB", "nwell"),
        ("VNB", "pwell"),
    ):
        out.open(f'pg_pin ("{name}")')
        out.attribute("voltage_name", f'"{name}"')
        out.attribute("pg_type", pg_type)
        out.close()


def _write_arc(out: _Lines, arc: TimingArc, header: Header, templates: dict):
    tables = arc.tables()
    if not tables:
        return
    out.open("timing ()")
    out.attribute("related_pin", f'"{arc.related_pin}"')
    out.attribute("timing_sense", arc.timing_sense)
    out.attribute("timing_type", "combinational")
    if arc.when is not None:
        out.attribute("when", f'"{arc.when}"')
    if arc.sdf_cond is not None:
        out.attribute("sdf_cond", f'"{arc.sdf_cond}"')
    for name, table in tables.items():
        index_1, index_2 = _scaled_axes(table, header)
        out.open(f"{name} ({templates[index_1, index_2]})")
        out.add(f"index_1 ({index_1});")
        out.add(f"index_2 ({index_2});")
        rows = [_row(value / header.time_scale for value in row) for row in table.values]
        out.rows("values", rows)
        out.close()
    out.close()


def _write_cell(out: _Lines, cell: Cell, header: Header, templates: dict):
    farads = header.capacitance_scale

    out.open(f'cell ("{cell.name}")')
    out.attribute("area", _number(cell.area))
    out.attribute("cell_footprint", f'"{cell.footprint}"')
    if cell.leakage:
        mean = sum(state.power for state in cell.leakage) / len(cell.leakage)
        out.attribute("cell_leakage_power", _number(mean / header.power_scale))
    for state in cell.leakage:
        out.open("leakage_power ()")
        out.attribute("when", f'"{state.when}"')
        out.attribute("value", _number(state.power / header.power_scale))
        out.close()

    _write_pg_pins(out)

    for pin in cell.input_pins:
        out.open(f'pin ("{pin.name}")')
        out.attribute("direction", "input")
        out.attribute("related_power_pin", '"VPWR"')
        out.attribute("related_ground_pin", '"VGND"')
        largest = max(pin.rise_capacitance, pin.fall_capacitance)
        out.attribute("capacitance", _number(largest / farads))
        out.attribute("rise_capacitance", _number(pin.rise_capacitance / farads))
        out.attribute("fall_capacitance", _number(pin.fall_capacitance / farads))
        out.close()

    for pin in cell.output_pins:
        out.open(f'pin ("{pin.name}")')
        out.attribute("direction", "output")
        out.attribute("function", f'"{pin.function}"')
        out.attribute("related_power_pin", '"VPWR"')
        out.attribute("related_ground_pin", '"VGND"')
        if pin.max_capacitance is not None:
            out.attribute("max_capacitance", _number(pin.max_capacitance / farads))
        if pin.max_transition is not None:
            out.attribute("max_transition", _number(pin.max_transition / header.time_scale))
        for arc in pin.arcs:
            _write_arc(out, arc, header, templates)
        out.close()

    out.close()


def liberty_text(library: Library) -> str:
    _check_library(library)
    templates = _templates(library)

    out = _Lines()
    out.open(f'library ("{library.name}")')
    _write_header(out, library, templates)
    for cell in library.cells:
        _write_cell(out, cell, library.header, templates)
    out.close()
    return "\n".join(out.lines) + "\n"


def write_liberty(library: Library, path) -> Path:
    text = liberty_text(library)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text, encoding="utf-8")
    return path


# reading back
def _plain(value):
    return getattr(value, "value", value)


def _parse_numbers(value, where) -> list[float]:
    items = value if isinstance(value, list) else [value]
    parsed = []
    for item in items:
        text = str(_plain(item)).replace("\\\n", " ")
        for part in text.split(","):
            try:
                number = float(part)
            except ValueError:
                raise ValueError(f"{where}: {part.strip()!r} is not a number") from None
            if not math.isfinite(number):
                raise ValueError(f"{where}: {part.strip()!r} is not finite")
            parsed.append(number)
    return parsed


def _rows(value, where) -> list[list[float]]:
    items = value if isinstance(value, list) else [value]
    return [_parse_numbers(item, where) for item in items]


def _read_templates(library, path) -> dict:
    templates = {}
    for group in library.get_groups("lu_table_template"):
        name = str(_plain(group.args[0])) if group.args else ""
        where = f"{path} lu_table_template {name}"
        variable_1 = str(_plain(group.get("variable_1")))
        variable_2 = str(_plain(group.get("variable_2")))
        if (variable_1, variable_2) != ("input_net_transition", "total_output_net_capacitance"):
            raise ValueError(f"{where}: unexpected variables {variable_1}, {variable_2}")
        index_1 = group.get("index_1")
        index_2 = group.get("index_2")
        templates[name] = (
            None if index_1 is None else _parse_numbers(index_1, f"{where} index_1"),
            None if index_2 is None else _parse_numbers(index_2, f"{where} index_2"),
        )
    return templates


def _read_table(group, template, header: Header, where) -> Table:
    axes = []
    for position, name in enumerate(("index_1", "index_2")):
        value = group.get(name)
        if value is not None:
            axes.append(_parse_numbers(value, f"{where} {name}"))
        elif template is not None and template[position] is not None:
            axes.append(template[position])
        else:
            raise ValueError(f"{where}: {name} is missing")
    index_1, index_2 = axes

    value = group.get("values")
    if value is None:
        raise ValueError(f"{where}: values is missing")
    rows = _rows(value, f"{where} values")
    if len(rows) != len(index_1) or any(len(row) != len(index_2) for row in rows):
        raise ValueError(f"{where}: values do not match {len(index_1)}x{len(index_2)} indices")

    return Table(
        index_1=[value * header.time_scale for value in index_1],
        index_2=[value * header.capacitance_scale for value in index_2],
        values=[[value * header.time_scale for value in row] for row in rows],
    )


def _group_name(group, where) -> str:
    if len(group.args) != 1:
        raise ValueError(f"{where}: expected one name, got {len(group.args)}")
    return str(_plain(group.args[0]))


def read_tables(path) -> dict:
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"Liberty file {path} does not exist")
    try:
        library = parse_liberty(path.read_text(encoding="utf-8", errors="replace"))
    except Exception as error:
        raise ValueError(f"Liberty file {path} does not parse: {error}") from None
    try:
        header = header_from_group(library, path)
    except KitError as error:
        raise ValueError(str(error)) from None
    templates = _read_templates(library, path)

    tables = {}
    for cell in library.get_groups("cell"):
        cell_name = _group_name(cell, f"{path} cell")
        for pin in cell.get_groups("pin"):
            pin_name = _group_name(pin, f"{path} cell {cell_name} pin")
            for timing in pin.get_groups("timing"):
                related_pin = timing.get("related_pin")
                if related_pin is None:
                    raise ValueError(f"{path} cell {cell_name} pin {pin_name}: timing without related_pin")
                related_pin = str(_plain(related_pin))
                when = timing.get("when")
                when = None if when is None else str(_plain(when))
                for table_name in TABLE_NAMES:
                    for group in timing.get_groups(table_name):
                        template_name = str(_plain(group.args[0])) if group.args else ""
                        key = (cell_name, pin_name, related_pin, when, table_name)
                        where = f"{path} cell {cell_name} pin {pin_name} related_pin {related_pin} {table_name}"
                        if key in tables:
                            raise ValueError(f"{where}: table appears twice")
                        tables[key] = _read_table(group, templates.get(template_name), header, where)
    return tables
