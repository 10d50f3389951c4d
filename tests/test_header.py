import re

import pytest

from vela.kit import Kit
from vela.liberty.header import HeaderError, read_header, unit_scale

CORNER = "tt_025C_1v80"


@pytest.fixture(scope="module")
def kit_liberty():
    return Kit().liberty(CORNER)


@pytest.fixture(scope="module")
def header(kit_liberty):
    return read_header(kit_liberty)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_thresholds(header, edge):
    assert header.number(f"input_threshold_pct_{edge}") == 50
    assert header.number(f"output_threshold_pct_{edge}") == 50
    assert header.number(f"slew_lower_threshold_pct_{edge}") == 20
    assert header.number(f"slew_upper_threshold_pct_{edge}") == 80


def test_slew_derate(header):
    assert header.number("slew_derate_from_library") == 1.0


def test_units(header):
    assert header.units["time_unit"] == "1ns"
    assert header.capacitive_load_unit == (1.0, "pf")
    assert header.time_scale == pytest.approx(1e-9)
    assert header.capacitance_scale == pytest.approx(1e-12)


def test_nominal_voltage(header):
    assert header.number("nom_voltage") == 1.8


def test_voltage_map(header):
    voltages = dict(header.voltage_map)
    assert voltages["VPWR"] == 1.8
    assert voltages["VGND"] == 0


def test_missing_attribute(kit_liberty, tmp_path):
    text = kit_liberty.read_text()
    cut = re.sub(r"^\s*slew_derate_from_library\s*:[^\n]*\n", "", text, flags=re.MULTILINE)
    assert cut != text
    path = tmp_path / "cut.lib"
    path.write_text(cut)
    with pytest.raises(HeaderError, match="slew_derate_from_library"):
        read_header(path)


def test_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_header(tmp_path / "absent.lib")


def test_library_without_cells(kit_liberty, header, tmp_path):
    text = kit_liberty.read_text()
    path = tmp_path / "head.lib"
    path.write_text(text[:text.find("\n    cell (")] + "\n}\n")
    assert read_header(path).numbers == header.numbers


@pytest.mark.parametrize("text, base, scale", [
    ("1ns", "s", 1e-9),
    ("1nW", "W", 1e-9),
    ("1V", "V", 1.0),
])
def test_unit_scale(text, base, scale):
    assert unit_scale(text, base) == pytest.approx(scale)


def test_garbled_unit():
    with pytest.raises(HeaderError, match="parsec"):
        unit_scale("1 parsec", "s")
