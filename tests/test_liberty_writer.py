import copy
import math
import re

import pytest
from liberty.parser import parse_liberty

from crossring_tvfit.libheader import Header
from crossring_tvfit.liberty_writer import (
    Cell,
    Corner,
    InputPin,
    LeakageState,
    Library,
    OutputPin,
    Table,
    TimingArc,
    read_tables,
    write_liberty,
)

PS = 1e-12
FF = 1e-15
NAND = "sky130_fd_sc_hd__nand2_1"
INV = "sky130_fd_sc_hd__inv_1"


def header(time_unit="1ns", capacitance_unit="pf", leakage_power_unit="1nW"):
    return Header(
        time_unit=time_unit,
        voltage_unit="1V",
        current_unit="1mA",
        pulling_resistance_unit="1kohm",
        leakage_power_unit=leakage_power_unit,
        capacitive_load_unit=(1.0, capacitance_unit),
        input_threshold_pct_rise=50.0,
        input_threshold_pct_fall=50.0,
        output_threshold_pct_rise=50.0,
        output_threshold_pct_fall=50.0,
        slew_lower_threshold_pct_rise=20.0,
        slew_lower_threshold_pct_fall=20.0,
        slew_upper_threshold_pct_rise=80.0,
        slew_upper_threshold_pct_fall=80.0,
        slew_derate_from_library=1.0,
    )


def grid(first, step_slew, step_load, slews, loads):
    return Table(
        index_1=list(slews),
        index_2=list(loads),
        values=[
            [first + step_slew * i + step_load * j + 0.37 * PS * i * j for j in range(len(loads))]
            for i in range(len(slews))
        ],
    )


NAND_SLEWS = [15 * PS, 90 * PS, 600 * PS]
NAND_LOADS = [0.5 * FF, 6 * FF, 35 * FF]
INV_SLEWS = [10 * PS, 250 * PS]
INV_LOADS = [1 * FF, 4 * FF, 16 * FF, 64 * FF]


def nand_arc(related_pin, when, first):
    return TimingArc(
        related_pin=related_pin,
        timing_sense="negative_unate",
        when=when,
        sdf_cond=when,
        cell_rise=grid(first, 11 * PS, 23 * PS, NAND_SLEWS, NAND_LOADS),
        cell_fall=grid(first * 0.8, 9 * PS, 17 * PS, NAND_SLEWS, NAND_LOADS),
        rise_transition=grid(first * 0.6, 5 * PS, 41 * PS, NAND_SLEWS, NAND_LOADS),
        fall_transition=grid(first * 0.5, 4 * PS, 29 * PS, NAND_SLEWS, NAND_LOADS),
    )


def two_cells(time_unit="1ns", capacitance_unit="pf", leakage_power_unit="1nW"):
    nand = Cell(
        name=NAND,
        area=3.7536,
        footprint="sky130_fd_sc_hd__nand2",
        input_pins=[InputPin("A", 2.31 * FF, 2.17 * FF), InputPin("B", 2.26 * FF, 2.41 * FF)],
        output_pins=[
            OutputPin(
                name="Y",
                function="(!A) | (!B)",
                arcs=[nand_arc("A", "B", 31 * PS), nand_arc("B", "A", 37 * PS)],
                max_capacitance=52 * FF,
                max_transition=1.4e-9,
            )
        ],
        leakage=[
            LeakageState("!A&!B", 1.3e-12),
            LeakageState("!A&B", 2.9e-12),
            LeakageState("A&!B", 3.1e-12),
            LeakageState("A&B", 7.7e-12),
        ],
    )
    inv = Cell(
        name=INV,
        area=2.5,
        footprint="sky130_fd_sc_hd__inv",
        input_pins=[InputPin("A", 2.2 * FF, 2.4 * FF)],
        output_pins=[
            OutputPin(
                name="Y",
                function="!A",
                arcs=[
                    TimingArc(
                        related_pin="A",
                        timing_sense="negative_unate",
                        cell_rise=grid(19 * PS, 13 * PS, 7 * PS, INV_SLEWS, INV_LOADS),
                        rise_transition=grid(14 * PS, 3 * PS, 21 * PS, INV_SLEWS, INV_LOADS),
                    )
                ],
            )
        ],
        leakage=[LeakageState("A", 4.4e-12), LeakageState("!A", 2.2e-12)],
    )
    return Library(
        name="tvfit_test",
        corner=Corner("tt_025C_1v80", "tt", 25.0, 1.8),
        header=header(time_unit, capacitance_unit, leakage_power_unit),
        cells=[nand, inv],
    )


def parsed(path):
    return parse_liberty(path.read_text())


def number(value):
    return float(getattr(value, "value", value))


def first_row(group, name):
    return [float(part) for part in group.get(name)[0].value.split(",")]


def assert_same_table(read, written):
    assert read.index_1 == pytest.approx(written.index_1, rel=1e-9)
    assert read.index_2 == pytest.approx(written.index_2, rel=1e-9)
    assert len(read.values) == len(written.values)
    for read_row, written_row in zip(read.values, written.values):
        assert read_row == pytest.approx(written_row, rel=1e-9)


# round trip
@pytest.mark.parametrize(
    "time_unit, capacitance_unit, leakage_power_unit",
    [("1ns", "pf", "1nW"), ("1ps", "ff", "1pW"), ("10ps", "pf", "1uW")],
)
def test_round_trip(tmp_path, time_unit, capacitance_unit, leakage_power_unit):
    library = two_cells(time_unit, capacitance_unit, leakage_power_unit)
    path = write_liberty(library, tmp_path / "two.lib")
    tables = read_tables(path)

    expected = {}
    for cell in library.cells:
        for pin in cell.output_pins:
            for arc in pin.arcs:
                for name, table in arc.tables().items():
                    expected[cell.name, pin.name, arc.related_pin, arc.when, name] = table
    assert set(tables) == set(expected)
    assert len(tables) == 10
    for key, table in expected.items():
        assert_same_table(tables[key], table)


def test_written_numbers_in_library_units(tmp_path):
    path = write_liberty(two_cells(), tmp_path / "two.lib")
    library = parsed(path)
    nand = library.get_group("cell", NAND)

    timing = nand.get_group("pin", "Y").get_groups("timing")[0]
    cell_rise = timing.get_group("cell_rise")
    assert first_row(cell_rise, "index_1") == pytest.approx([0.015, 0.09, 0.6], rel=1e-9)
    assert first_row(cell_rise, "index_2") == pytest.approx([0.0005, 0.006, 0.035], rel=1e-9)
    assert first_row(cell_rise, "values") == pytest.approx([0.031, 0.054, 0.077], rel=1e-9)

    pin_a = nand.get_group("pin", "A")
    assert number(pin_a.get("capacitance")) == pytest.approx(0.00231, rel=1e-9)
    assert number(pin_a.get("rise_capacitance")) == pytest.approx(0.00231, rel=1e-9)
    assert number(pin_a.get("fall_capacitance")) == pytest.approx(0.00217, rel=1e-9)
    pin_b = nand.get_group("pin", "B")
    assert number(pin_b.get("capacitance")) == pytest.approx(0.00241, rel=1e-9)

    pin_y = nand.get_group("pin", "Y")
    assert number(pin_y.get("max_capacitance")) == pytest.approx(0.052, rel=1e-9)
    assert number(pin_y.get("max_transition")) == pytest.approx(1.4, rel=1e-9)

    assert number(nand.get("cell_leakage_power")) == pytest.approx(0.00375, rel=1e-9)
    values = sorted(number(group.get("value")) for group in nand.get_groups("leakage_power"))
    assert values == pytest.approx([0.0013, 0.0029, 0.0031, 0.0077], rel=1e-9)
    assert number(nand.get("area")) == pytest.approx(3.7536, rel=1e-12)

    assert number(library.get("default_max_transition")) == pytest.approx(1.4, rel=1e-9)
    assert number(library.get("nom_voltage")) == pytest.approx(1.8, rel=1e-12)


def test_picosecond_units_scale_by_a_thousand(tmp_path):
    nanoseconds = parsed(write_liberty(two_cells("1ns", "pf"), tmp_path / "ns.lib"))
    picoseconds = parsed(write_liberty(two_cells("1ps", "ff"), tmp_path / "ps.lib"))

    def values(library):
        timing = library.get_group("cell", NAND).get_group("pin", "Y").get_groups("timing")[0]
        table = timing.get_group("cell_fall")
        return first_row(table, "values") + first_row(table, "index_2")

    assert values(picoseconds) == pytest.approx([1000 * v for v in values(nanoseconds)], rel=1e-9)


def test_header_attributes(tmp_path):
    path = write_liberty(two_cells(), tmp_path / "two.lib")
    library = parsed(path)

    assert "crossring_tvfit" in library.get("comment").value
    assert "tt_025C_1v80" in library.get("comment").value
    assert str(library.get("delay_model")) == "table_lookup"
    assert library.get("time_unit").value == "1ns"
    assert number(library.get("slew_lower_threshold_pct_rise")) == 20.0
    assert number(library.get("slew_upper_threshold_pct_fall")) == 80.0
    assert number(library.get("slew_derate_from_library")) == 1.0
    assert len(library.get_groups("operating_conditions")) == 1
    voltage_maps = {str(entry[0]): number(entry[1]) for entry in library.get_attributes("voltage_map")}
    assert voltage_maps == {"VPWR": 1.8, "VGND": 0.0, "VPB": 1.8, "VNB": 0.0}

    templates = library.get_groups("lu_table_template")
    assert len(templates) == 2
    assert len({str(template.args[0]) for template in templates}) == 2

    pg_types = {
        str(group.args[0].value): str(group.get("pg_type"))
        for group in library.get_group("cell", INV).get_groups("pg_pin")
    }
    assert pg_types == {"VPWR": "primary_power", "VGND": "primary_ground", "VPB": "nwell", "VNB": "pwell"}


# tables left out
def test_none_table_left_out(tmp_path):
    tables = read_tables(write_liberty(two_cells(), tmp_path / "two.lib"))
    inverter = {key[-1] for key in tables if key[0] == INV}
    assert inverter == {"cell_rise", "rise_transition"}


@pytest.mark.parametrize("name", ["cell_rise", "rise_transition", "cell_fall", "fall_transition"])
def test_half_edge_pair_named(tmp_path, name):
    library = two_cells()
    setattr(library.cells[0].output_pins[0].arcs[1], name, None)
    with pytest.raises(ValueError, match=rf"{NAND} pin Y related_pin B when A.*{name}"):
        write_liberty(library, tmp_path / "bad.lib")


def test_arc_without_tables_left_out(tmp_path):
    library = two_cells()
    pin = library.cells[0].output_pins[0]
    pin.arcs[1] = TimingArc(related_pin="B", timing_sense="negative_unate", when="A")
    path = write_liberty(library, tmp_path / "two.lib")

    timings = parsed(path).get_group("cell", NAND).get_group("pin", "Y").get_groups("timing")
    assert [timing.get("related_pin").value for timing in timings] == ["A"]
    assert not any(key[2] == "B" for key in read_tables(path))


# input checks
def nand_table(library, name="cell_rise"):
    return getattr(library.cells[0].output_pins[0].arcs[0], name)


def test_nan_value_named(tmp_path):
    library = two_cells()
    nand_table(library, "cell_fall").values[1][2] = math.nan
    with pytest.raises(ValueError, match=rf"{NAND}.*pin Y.*related_pin A.*cell_fall"):
        write_liberty(library, tmp_path / "bad.lib")
    assert not (tmp_path / "bad.lib").exists()


def test_infinite_index_named(tmp_path):
    library = two_cells()
    nand_table(library, "rise_transition").index_2[2] = math.inf
    with pytest.raises(ValueError, match=rf"{NAND}.*rise_transition index_2"):
        write_liberty(library, tmp_path / "bad.lib")


@pytest.mark.parametrize("name", ["index_1", "index_2"])
def test_repeated_index_named(tmp_path, name):
    library = two_cells()
    axis = getattr(nand_table(library), name)
    axis[2] = axis[1]
    with pytest.raises(ValueError, match=rf"{NAND}.*cell_rise {name}.*increasing"):
        write_liberty(library, tmp_path / "bad.lib")


def test_decreasing_index_named(tmp_path):
    library = two_cells()
    nand_table(library).index_1.reverse()
    with pytest.raises(ValueError, match="index_1.*increasing"):
        write_liberty(library, tmp_path / "bad.lib")


def test_ragged_values_named(tmp_path):
    library = two_cells()
    nand_table(library, "fall_transition").values[0].pop()
    with pytest.raises(ValueError, match=rf"{NAND}.*fall_transition values.*row 0"):
        write_liberty(library, tmp_path / "bad.lib")


def test_missing_row_named(tmp_path):
    library = two_cells()
    nand_table(library).values.pop()
    with pytest.raises(ValueError, match="cell_rise values"):
        write_liberty(library, tmp_path / "bad.lib")


def test_negative_load_named(tmp_path):
    library = two_cells()
    nand_table(library).index_2[0] = -1e-18
    with pytest.raises(ValueError, match="cell_rise index_2.*negative"):
        write_liberty(library, tmp_path / "bad.lib")


def test_zero_capacitance_written(tmp_path):
    library = two_cells()
    library.cells[1].input_pins[0].fall_capacitance = 0.0
    write_liberty(library, tmp_path / "zero.lib")


def test_negative_capacitance_named(tmp_path):
    library = two_cells()
    library.cells[1].input_pins[0].fall_capacitance = -1e-18
    with pytest.raises(ValueError, match=rf"{INV} pin A fall_capacitance.*negative"):
        write_liberty(library, tmp_path / "bad.lib")


def test_negative_max_capacitance_named(tmp_path):
    library = two_cells()
    library.cells[0].output_pins[0].max_capacitance = -1e-18
    with pytest.raises(ValueError, match=rf"{NAND} pin Y max_capacitance"):
        write_liberty(library, tmp_path / "bad.lib")


def test_negative_leakage_named(tmp_path):
    library = two_cells()
    library.cells[1].leakage[0].power = -1e-15
    with pytest.raises(ValueError, match=rf"{INV} leakage_power when A"):
        write_liberty(library, tmp_path / "bad.lib")


def test_unknown_timing_sense_named(tmp_path):
    library = two_cells()
    library.cells[0].output_pins[0].arcs[0].timing_sense = "negative"
    with pytest.raises(ValueError, match="timing_sense"):
        write_liberty(library, tmp_path / "bad.lib")


def test_related_pin_must_be_input(tmp_path):
    library = two_cells()
    library.cells[0].output_pins[0].arcs[0].related_pin = "C"
    with pytest.raises(ValueError, match=rf"{NAND} pin Y related_pin C"):
        write_liberty(library, tmp_path / "bad.lib")


def test_input_left_unchanged(tmp_path):
    library = two_cells()
    before = copy.deepcopy(library)
    write_liberty(library, tmp_path / "two.lib")
    assert library == before


# reading back
def test_read_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError, match="absent.lib"):
        read_tables(tmp_path / "absent.lib")


def test_read_garbled_file(tmp_path):
    path = write_liberty(two_cells(), tmp_path / "two.lib")
    path.write_text(path.read_text()[:-200])
    with pytest.raises(ValueError, match="two.lib"):
        read_tables(path)


def test_read_garbled_number(tmp_path):
    path = write_liberty(two_cells(), tmp_path / "two.lib")
    text = path.read_text()
    path.write_text(text.replace('values ("0.031, ', 'values ("0.0x31, ', 1))
    with pytest.raises(ValueError, match="cell_rise values"):
        read_tables(path)


def test_read_without_units(tmp_path):
    path = write_liberty(two_cells(), tmp_path / "two.lib")
    path.write_text(path.read_text().replace('    time_unit : "1ns";\n', ""))
    with pytest.raises(ValueError, match="time_unit"):
        read_tables(path)


def test_read_short_values(tmp_path):
    path = write_liberty(two_cells(), tmp_path / "two.lib")
    text = path.read_text()
    path.write_text(text.replace('values ("0.031, 0.054, 0.077", \\', 'values ("0.031, 0.054", \\', 1))
    with pytest.raises(ValueError, match="values do not match"):
        read_tables(path)


@pytest.mark.parametrize("group", ["cell", "pin"])
def test_read_group_without_name(tmp_path, group):
    path = write_liberty(two_cells(), tmp_path / "two.lib")
    path.write_text(re.sub(rf'\b{group} \("[^"]*"\)', f"{group} ()", path.read_text(), count=1))
    with pytest.raises(ValueError, match=f"{group}: expected one name, got 0"):
        read_tables(path)
