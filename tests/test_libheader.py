import re

import pytest

from crossring_tvfit.libheader import (
    KIT_LIBERTY_CORNER,
    Header,
    KitError,
    kit_liberty_path,
    read_header,
)

MADE_UP_ATTRIBUTES = {
    "capacitive_load_unit": '(1, "ff")',
    "time_unit": '"1ps"',
    "voltage_unit": '"1mV"',
    "current_unit": '"1uA"',
    "pulling_resistance_unit": '"1ohm"',
    "leakage_power_unit": '"1pW"',
    "input_threshold_pct_rise": "40",
    "input_threshold_pct_fall": "60",
    "output_threshold_pct_rise": "45",
    "output_threshold_pct_fall": "55",
    "slew_lower_threshold_pct_rise": "10",
    "slew_lower_threshold_pct_fall": "30",
    "slew_upper_threshold_pct_rise": "90",
    "slew_upper_threshold_pct_fall": "70",
    "slew_derate_from_library": "0.5",
}


def made_up_header(tmp_path, **changes):
    attributes = dict(MADE_UP_ATTRIBUTES)
    attributes.update(changes)
    lines = ['library ("made_up") {']
    for name, value in attributes.items():
        if value is None:
            continue
        separator = " " if value.startswith("(") else " : "
        lines.append(f"    {name}{separator}{value};")
    lines += ['    cell ("made_up_cell") {', "        area : 1;", "    }", "}"]
    path = tmp_path / "made_up.lib"
    path.write_text("\n".join(lines) + "\n")
    return path


def kit_header_copy(tmp_path, edit):
    text = kit_liberty_path().read_text()
    start = re.search(r"^\s*cell\s*\(", text, re.MULTILINE).start()
    path = tmp_path / "kit_header_copy.lib"
    path.write_text(edit(text[:start]) + "}\n")
    return path


# kit header
def test_kit_header_thresholds_and_units():
    header = read_header(kit_liberty_path())

    assert header.input_threshold_pct_rise == 50.0
    assert header.input_threshold_pct_fall == 50.0
    assert header.output_threshold_pct_rise == 50.0
    assert header.output_threshold_pct_fall == 50.0
    assert header.slew_lower_threshold_pct_rise == 20.0
    assert header.slew_lower_threshold_pct_fall == 20.0
    assert header.slew_upper_threshold_pct_rise == 80.0
    assert header.slew_upper_threshold_pct_fall == 80.0
    assert header.slew_derate_from_library == 1.0

    assert header.time_unit == "1ns"
    assert header.voltage_unit == "1V"
    assert header.leakage_power_unit == "1nW"
    assert header.capacitive_load_unit == (1.0, "pf")
    assert header.time_scale == pytest.approx(1e-9, rel=1e-12)
    assert header.capacitance_scale == pytest.approx(1e-12, rel=1e-12)
    assert header.power_scale == pytest.approx(1e-9, rel=1e-12)
    assert header.voltage_scale == pytest.approx(1.0, rel=1e-12)


def test_kit_path_names_corner():
    path = kit_liberty_path()
    assert path.name == f"sky130_fd_sc_hd__{KIT_LIBERTY_CORNER}.lib"


def test_kit_header_copy_without_attribute(tmp_path):
    path = kit_header_copy(
        tmp_path, lambda text: re.sub(r"^\s*slew_derate_from_library.*$", "", text, flags=re.MULTILINE)
    )
    with pytest.raises(KitError, match="slew_derate_from_library"):
        read_header(path)


def test_kit_header_copy_with_garbled_unit(tmp_path):
    path = kit_header_copy(tmp_path, lambda text: text.replace('"1ns"', '"1nz"'))
    with pytest.raises(KitError, match="time_unit"):
        read_header(path)


# made-up headers
def test_made_up_header_scales(tmp_path):
    header = read_header(made_up_header(tmp_path))
    assert header.time_scale == pytest.approx(1e-12, rel=1e-12)
    assert header.voltage_scale == pytest.approx(1e-3, rel=1e-12)
    assert header.power_scale == pytest.approx(1e-12, rel=1e-12)
    assert header.capacitance_scale == pytest.approx(1e-15, rel=1e-12)
    assert header.slew_lower_threshold_pct_fall == 30.0
    assert header.slew_derate_from_library == 0.5


@pytest.mark.parametrize("name", list(MADE_UP_ATTRIBUTES))
def test_missing_attribute_named(tmp_path, name):
    path = made_up_header(tmp_path, **{name: None})
    with pytest.raises(KitError, match=name):
        read_header(path)


@pytest.mark.parametrize(
    "name, text",
    [
        ("time_unit", '"1 lightyear"'),
        ("time_unit", '"ns"'),
        ("voltage_unit", '"1MV"'),
        ("current_unit", '"1uV"'),
        ("pulling_resistance_unit", '"1kohms"'),
        ("leakage_power_unit", '"1nw2"'),
    ],
)
def test_unknown_unit_named(tmp_path, name, text):
    with pytest.raises(KitError, match=name):
        read_header(made_up_header(tmp_path, **{name: text}))


def test_unknown_capacitance_unit(tmp_path):
    path = made_up_header(tmp_path)
    path.write_text(path.read_text().replace('(1, "ff")', '(1, "uf")'))
    with pytest.raises(KitError, match="capacitive_load_unit"):
        read_header(path)


@pytest.mark.parametrize(
    "name, value",
    [
        ("input_threshold_pct_rise", "100"),
        ("output_threshold_pct_fall", "0"),
        ("slew_lower_threshold_pct_rise", "0"),
        ("slew_upper_threshold_pct_fall", "100"),
        ("slew_lower_threshold_pct_rise", "89.999"),
        ("slew_derate_from_library", "1"),
    ],
)
def test_threshold_at_limit_reads(tmp_path, name, value):
    read_header(made_up_header(tmp_path, **{name: value}))


@pytest.mark.parametrize(
    "name, value",
    [
        ("input_threshold_pct_rise", "100.001"),
        ("output_threshold_pct_fall", "-0.001"),
        ("slew_lower_threshold_pct_fall", "-0.001"),
        ("slew_upper_threshold_pct_rise", "100.001"),
        ("slew_lower_threshold_pct_rise", "90"),
        ("slew_upper_threshold_pct_fall", "30"),
        ("slew_derate_from_library", "1.001"),
        ("slew_derate_from_library", "0"),
    ],
)
def test_threshold_past_limit_raises(tmp_path, name, value):
    with pytest.raises(KitError, match=name):
        read_header(made_up_header(tmp_path, **{name: value}))


def test_threshold_not_a_number(tmp_path):
    with pytest.raises(KitError, match="output_threshold_pct_rise"):
        read_header(made_up_header(tmp_path, output_threshold_pct_rise='"half"'))


def test_header_dataclass_checks_units():
    fields = dict(
        time_unit="1ns",
        voltage_unit="1V",
        current_unit="1mA",
        pulling_resistance_unit="1kohm",
        leakage_power_unit="1nW",
        capacitive_load_unit=(1.0, "pf"),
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
    assert Header(**fields).time_scale == pytest.approx(1e-9, rel=1e-12)
    with pytest.raises(KitError, match="voltage_unit"):
        Header(**{**fields, "voltage_unit": "1Volt"})
    with pytest.raises(KitError, match="capacitive_load_unit"):
        Header(**{**fields, "capacitive_load_unit": (0.0, "pf")})


# missing or garbled files
def test_missing_file_named(tmp_path):
    path = tmp_path / "absent.lib"
    with pytest.raises(KitError, match="absent.lib"):
        read_header(path)


def test_garbled_file_named(tmp_path):
    path = tmp_path / "garbled.lib"
    path.write_text('library ("garbled") {\n    time_unit : "1ns"\n    {{ ;;\n')
    with pytest.raises(KitError, match="garbled.lib"):
        read_header(path)


def test_top_group_not_library(tmp_path):
    path = tmp_path / "not_library.lib"
    path.write_text('cell ("lonely") {\n    area : 1;\n}\n')
    with pytest.raises(KitError, match="library"):
        read_header(path)


# kit location
def test_unknown_kit_named(monkeypatch):
    monkeypatch.setenv("PDK", "nokit")
    with pytest.raises(KitError, match="nokit"):
        kit_liberty_path()


def test_unknown_library_named():
    with pytest.raises(KitError, match="sky130_fd_sc_nolib"):
        kit_liberty_path(library="sky130_fd_sc_nolib")


def test_missing_pdk_root_named(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT"):
        kit_liberty_path()


def test_missing_pdk_named(monkeypatch):
    monkeypatch.delenv("PDK", raising=False)
    with pytest.raises(KitError, match=r"PDK\b"):
        kit_liberty_path()


def test_missing_pdk_root_directory_named(tmp_path):
    absent = tmp_path / "no_pdk_root"
    with pytest.raises(KitError, match="no_pdk_root"):
        kit_liberty_path(pdk_root=absent, pdk="sky130A")


def test_missing_kit_file_named(tmp_path):
    (tmp_path / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib").mkdir(parents=True)
    with pytest.raises(KitError, match=f"sky130_fd_sc_hd__{KIT_LIBERTY_CORNER}.lib"):
        kit_liberty_path(pdk_root=tmp_path, pdk="sky130A")
