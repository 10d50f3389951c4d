import copy
import json
import subprocess
from pathlib import Path

import numpy as np
import pytest
from liberty.parser import parse_liberty

from vela.cells import describe, when
from vela.kit import Kit
from vela.liberty import readback, writer
from vela.liberty import sigma as sigma_groups
from vela.liberty.header import read_header
from vela.liberty.readback import ReadbackError, text

CASES = Path(__file__).parent / "cases"
CORNER = "tt_025C_1v80"


@pytest.fixture(scope="module")
def kit():
    return Kit()


@pytest.fixture(scope="module")
def header(kit):
    return read_header(kit.liberty(CORNER))


@pytest.fixture(scope="module")
def lef(kit):
    return kit.path(f"libs.ref/{kit.library}/lef/{kit.library}.lef")


@pytest.fixture(scope="module")
def result():
    return json.loads((CASES / "dfxtp_1_result.json").read_text())


@pytest.fixture(scope="module")
def written(result, header, lef, tmp_path_factory):
    area = writer.cell_area(lef, result["cell"])
    cell = writer.cell_group(result, header, area)
    name = f"vela_sky130_fd_sc_hd__{CORNER}"
    text = writer.library(name, header, [cell.rstrip("\n")], result["slews"], "test library")
    path = tmp_path_factory.mktemp("liberty") / f"{name}.lib"
    path.write_text(text)
    return path


@pytest.fixture(scope="module")
def library(written):
    return parse_liberty(written.read_text())


@pytest.fixture(scope="module")
def cell(library, result):
    return library.get_groups("cell", result["cell"])[0]


def pin(cell, name):
    return cell.get_groups("pin", name)[0]


def timings(cell, name):
    return pin(cell, name).get_groups("timing")


def transposed(table):
    return np.asarray(table).T.tolist()


# read-back


def test_readback_agrees(written, result, header):
    assert readback.compare(written, result, header) == []


def test_values_in_library_units(cell, result):
    output = timings(cell, "Q")[0]
    cell_rise = output.get_group("cell_rise")
    assert cell_rise.get_array("values")[0][0] == pytest.approx(result["delay"]["cell_rise"][0][0] * 1e9)
    assert cell_rise.get_array("index_1")[0][1] == pytest.approx(result["slews"][1] * 1e9)
    assert cell_rise.get_array("index_2")[0][1] == pytest.approx(result["loads"][1] * 1e12)
    power = pin(cell, "Q").get_groups("internal_power")[0].get_group("rise_power")
    assert power.get_array("values")[0][0] == pytest.approx(result["output_energy"]["rise"][0][0] * 1e12)
    leakage = cell.get_groups("leakage_power")[0]
    assert text(leakage["when"]) == result["leakage"][0]["when"]
    assert float(leakage["value"]) == pytest.approx(result["leakage"][0]["power"] * 1e9)


@pytest.mark.parametrize("section, name, shown", [
    ("delay", "cell_rise", "cell_rise"),
    ("delay", "fall_transition", "fall_transition"),
    ("constraint", "setup_rise", "setup_rising"),
    ("constraint", "hold_fall", "hold_rising"),
    ("output_energy", "fall", "fall_power"),
])
def test_transposed_table_found(written, result, header, section, name, shown):
    changed = copy.deepcopy(result)
    changed[section][name] = transposed(changed[section][name])
    mismatches = readback.compare(written, changed, header)
    assert len(mismatches) == 1
    assert shown in mismatches[0]


def test_scaled_axis_found(written, result, header):
    changed = copy.deepcopy(result)
    changed["loads"] = [load * 1e3 for load in changed["loads"]]
    mismatches = readback.compare(written, changed, header)
    assert mismatches and all("index_2" in line for line in mismatches)


def test_missing_table_raises(written, result, header, tmp_path):
    cut = tmp_path / "cut.lib"
    cut.write_text(written.read_text().replace("fall_transition (", "other_transition ("))
    with pytest.raises(ReadbackError, match="fall_transition"):
        readback.compare(cut, result, header)


def test_missing_leakage_state_raises(written, result, header):
    changed = copy.deepcopy(result)
    changed["leakage"][0]["when"] = "CLK&D"
    with pytest.raises(ReadbackError, match="CLK&D"):
        readback.compare(written, changed, header)


# library attributes


def test_header_numbers(library, header):
    for key, value in header.numbers.items():
        assert float(library[key]) == value, key


def test_units(library, header):
    for key, value in header.units.items():
        assert text(library[key]) == value, key
    value, unit = library["capacitive_load_unit"]
    assert (float(value), text(unit)) == header.capacitive_load_unit


def test_operating_conditions(library, header):
    expected = header.operating_conditions
    assert text(library["default_operating_conditions"]) == expected["name"]
    conditions = library.get_groups("operating_conditions", expected["name"])[0]
    for key in ("voltage", "process", "temperature"):
        assert float(conditions[key]) == float(expected[key]), key


def test_voltage_map(library, header):
    read = [(text(name), float(volts))
            for name, volts in library.get_attributes("voltage_map")]
    assert read == header.voltage_map


def test_pg_pins(cell):
    types = {text(group.args[0]): text(group["pg_type"]) for group in cell.get_groups("pg_pin")}
    assert types == {"VPWR": "primary_power", "VGND": "primary_ground",
                     "VPB": "nwell", "VNB": "pwell"}


@pytest.mark.parametrize("name", ["CLK", "D", "Q"])
def test_related_supplies(cell, name):
    assert text(pin(cell, name)["related_power_pin"]) == "VPWR"
    assert text(pin(cell, name)["related_ground_pin"]) == "VGND"


def test_output_arc(cell):
    (timing,) = timings(cell, "Q")
    assert text(timing["related_pin"]) == "CLK"
    assert text(timing["timing_type"]) == "rising_edge"
    assert text(timing["timing_sense"]) == "non_unate"


def test_data_checks(cell):
    kinds = {(text(timing["related_pin"]), text(timing["timing_type"]))
             for timing in timings(cell, "D")}
    assert kinds == {("CLK", "setup_rising"), ("CLK", "hold_rising")}


def test_clock_pulse_width(cell):
    kinds = [text(timing["timing_type"]) for timing in timings(cell, "CLK")]
    assert kinds == ["min_pulse_width"]


def test_storage(cell):
    (flop,) = cell.get_groups("ff")
    assert [text(name) for name in flop.args] == ["IQ", "IQ_N"]
    assert text(flop["clocked_on"]) == "CLK"
    assert text(flop["next_state"]) == "D"


# other readers


def opensta_output(library, folder):
    """OpenSTA's output on reading a library and counting its cells, which must hold no complaint."""
    script = folder / "read.tcl"
    script.write_text(f"read_liberty {library}\n"
                      f'puts "cells [llength [get_lib_cells */*]]"\n')
    done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)],
                          capture_output=True, text=True, timeout=120)
    output = done.stdout + done.stderr
    assert done.returncode == 0, output
    assert "Warning" not in output and "Error" not in output, output
    return output


def test_opensta_reads(written, tmp_path):
    assert "cells 1" in opensta_output(written, tmp_path)


def test_yosys_reads(written):
    done = subprocess.run(["yosys", "-p", f"read_liberty -lib {written}"],
                          capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "Imported 1 cell types" in done.stdout


# area


def test_cell_area(lef):
    assert writer.cell_area(lef, "sky130_fd_sc_hd__dfxtp_1") == pytest.approx(7.36 * 2.72)


def test_unknown_cell_area(lef):
    with pytest.raises(writer.LibertyError):
        writer.cell_area(lef, "sky130_fd_sc_hd__nocell_1")


# indentation


def check_indentation(text):
    """Every line four spaces a group level deep, continued values rows under the first quote."""
    depth, align = 0, None
    for number, line in enumerate(text.splitlines(), start=1):
        stripped = line.strip()
        assert stripped, f"line {number} is blank"
        if align is not None:
            assert line == " " * align + stripped, f"line {number} not under the first row: {line!r}"
        else:
            level = depth - 1 if stripped.startswith("}") else depth
            assert line == "    " * level + stripped, f"line {number} not at depth {level}: {line!r}"
            align = len(line) - len(stripped) + stripped.index('"') if stripped.endswith("\\") else None
            depth += writer.braces(stripped)
            continue
        if not stripped.endswith("\\"):
            align = None
    assert depth == 0


def test_written_cell_indented_by_depth(written):
    text = written.read_text()
    check_indentation(text)
    lines = text.splitlines()
    start = lines.index('    cell ("sky130_fd_sc_hd__dfxtp_1") {')
    values = next(index for index in range(start, len(lines))
                  if lines[index].startswith("                    values (") and lines[index].endswith("\\"))
    assert lines[values + 1].startswith(" " * len('                    values (') + '"')


def test_constraint_sigma_groups_at_their_depth(result, header, lef):
    cell = writer.cell_group(result, header, writer.cell_area(lef, result["cell"]))
    values = {"early": np.full((3, 3), 5e-12), "late": np.full((3, 3), 6e-12)}
    tables = {name: values for name in ("setup_rise", "setup_fall", "hold_rise", "hold_fall")}
    axis = np.asarray(result["constraint_slews"])
    cell = sigma_groups.insert_tables(cell, describe(result["cell"]), tables, axis, header)
    check_indentation("library (x) {\n" + cell + "}\n")
    text = writer.library("vela_test", header, [cell.rstrip("\n")], result["slews"], "test library",
                          keep_sigma=True)
    check_indentation(text)
    lines = text.splitlines()
    sigma = [line for line in lines if line.strip().startswith("ocv_sigma_")]
    constraint = [line for line in lines if line.strip().startswith(("rise_constraint (", "fall_constraint ("))]
    assert len(sigma) == 8
    for line in sigma + constraint:
        assert line.startswith(" " * 16) and line[16] != " "


def test_indentation_of_a_garbled_text():
    assert writer.indented('a () {\n  b : "x { y";\n      }\n') == 'a () {\n    b : "x { y";\n}\n'
    with pytest.raises(writer.LibertyError, match="unbalanced"):
        writer.indented("a () {\n}\n}\n")
    with pytest.raises(writer.LibertyError, match="1 groups left open"):
        writer.indented("a () {\n b () {\n}\n")


# latch and clock gate


def renamed(result, cell, pins, leakage):
    """The dfxtp_1 case result under another cell's pins, with its leakage states."""
    other = copy.deepcopy(result)
    other["cell"] = cell
    for key in ("capacitance", "input_energy"):
        other[key] = {f"{pins[name.split('_')[0]]}_{name.split('_')[1]}": value
                      for name, value in result[key].items()}
    other["leakage"] = [{"when": when, "power": 1e-11 * (index + 1)} for index, when in enumerate(leakage)]
    return other


@pytest.fixture(scope="module")
def gate_library(result, header, lef, tmp_path_factory):
    description = describe("sky130_fd_sc_hd__dlclkp_2")
    leakage = [when(state) for state in description.leakage_states()]
    gate = renamed(result, description.cell, {"CLK": "CLK", "D": "GATE"}, leakage)
    gate["constraint"] = {key: value for key, value in result["constraint"].items() if "high" not in key}
    cells = [writer.cell_group(gate, header, writer.cell_area(lef, description.cell), description=description)]
    latch = describe("sky130_fd_sc_hd__dlxtp_1")
    leakage = [when(state) for state in latch.leakage_states()]
    data = renamed(result, latch.cell, {"CLK": "GATE", "D": "D"}, leakage)
    data["delay"].update({f"Q_GATE_{kind}": value for kind, value in result["delay"].items()})
    data["output_energy"].update({f"Q_GATE_{edge}": value for edge, value in result["output_energy"].items()})
    data["constraint"] = {key: value for key, value in result["constraint"].items() if "low" not in key}
    cells.append(writer.cell_group(data, header, writer.cell_area(lef, latch.cell), description=latch))
    name = f"vela_sky130_fd_sc_hd__{CORNER}"
    text = writer.library(name, header, [cell.rstrip("\n") for cell in cells], result["slews"], "test library")
    path = tmp_path_factory.mktemp("gate") / f"{name}.lib"
    path.write_text(text)
    return path


def test_clock_gate_writes_its_statetable_and_pin_roles(gate_library):
    cell = parse_liberty(gate_library.read_text()).get_groups("cell", "sky130_fd_sc_hd__dlclkp_2")[0]
    assert text(cell["clock_gating_integrated_cell"]) == "latch_posedge"
    (table,) = cell.get_groups("statetable")
    assert [text(name) for name in table.args] == ["CLK GATE", "M0"]
    assert text(table["table"]) == "L L : - : L, L H : - : H, H - : - : N"
    assert text(pin(cell, "CLK")["clock_gate_clock_pin"]) == "true"
    assert text(pin(cell, "GATE")["clock_gate_enable_pin"]) == "true"
    assert text(pin(cell, "GCLK")["clock_gate_out_pin"]) == "true"
    assert text(pin(cell, "GCLK")["state_function"]) == "CLK&M0"
    assert pin(cell, "GCLK")["function"] is None
    assert text(pin(cell, "M0")["internal_node"]) == "M0"
    assert text(pin(cell, "M0")["direction"]) == "internal"
    kinds = {(text(timing["related_pin"]), text(timing["timing_type"])) for timing in timings(cell, "GATE")}
    assert kinds == {("CLK", "setup_rising"), ("CLK", "hold_rising")}


def test_latch_writes_its_latch_group_and_data_arc(gate_library):
    cell = parse_liberty(gate_library.read_text()).get_groups("cell", "sky130_fd_sc_hd__dlxtp_1")[0]
    (latch,) = cell.get_groups("latch")
    assert [text(name) for name in latch.args] == ["IQ", "IQ_N"]
    assert text(latch["enable"]) == "GATE" and text(latch["data_in"]) == "D"
    arcs = {(text(timing["related_pin"]), text(timing["timing_type"]), text(timing["timing_sense"]))
            for timing in timings(cell, "Q")}
    assert arcs == {("D", "combinational", "positive_unate"), ("GATE", "rising_edge", "non_unate")}
    kinds = {text(timing["timing_type"]) for timing in timings(cell, "D")}
    assert kinds == {"setup_falling", "hold_falling"}


def test_opensta_and_yosys_read_the_latch_and_clock_gate(gate_library, tmp_path):
    assert "cells 2" in opensta_output(gate_library, tmp_path)
    done = subprocess.run(["yosys", "-p", f"read_liberty -lib {gate_library}"],
                          capture_output=True, text=True, timeout=120)
    assert done.returncode == 0 and "Imported 2 cell types" in done.stdout, done.stdout + done.stderr
