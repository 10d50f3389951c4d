import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from vela import cells, spice
from vela.checks import clear, crosscheck, product, removal
from vela.checks.crosscheck import CrosscheckError
from vela.context import context as make_context
from vela.kit import Kit
from vela.measure import common, constraint, delay

ROOT = Path(__file__).resolve().parent.parent
CELL = "sky130_fd_sc_hd__dfrtp_4"
CORNER = "tt_025C_1v80"
DESCRIPTION = ROOT / "cells" / f"{CELL}.toml"
DELAY = "Q_RESET_B_cell_fall"
TRANSITION = "Q_RESET_B_fall_transition"
REMOVAL = "removal_rise"
SLEWS = common.slew_grid(common.DELAY_POINTS)
CONSTRAINT_SLEWS = common.constraint_grid(common.CONSTRAINT_POINTS)


@pytest.fixture(scope="module")
def run():
    return make_context(Kit(), CORNER, CELL, "extracted", 1,
                        description=cells.read_description(DESCRIPTION))


@pytest.fixture(scope="module")
def loads(run):
    header = run.header
    return common.load_grid(header.max_capacitance[CELL] * header.capacitance_scale)


@pytest.fixture(scope="module")
def arc(run):
    arc, = clear.clear_arcs(run.description)
    return arc


@pytest.fixture(scope="module")
def measured(run, arc, loads):
    """The product's delay, transition and energy at the check's point, from the product's own delay deck.

    The energy leaves out the product's leakage term, about 1e-3 of it over the window.
    """
    row, column = clear.POINT
    job = delay.delay_row(run, arc, SLEWS[row], [loads[column]], 0)
    values = spice.run_jobs([job], run.build, 1)[0]
    derate = run.header.number("slew_derate_from_library")
    return (values["p0_0_fall_delay"], values["p0_0_fall_transition"] / derate,
            run.vdd * values["p0_0_fall_charge"])


@pytest.fixture(scope="module")
def removal_value(run):
    row, column = removal.POINT
    return constraint.constraint_point(run, REMOVAL, CONSTRAINT_SLEWS[row], CONSTRAINT_SLEWS[column])


def result_with(loads, delay_value, transition_value, energy_value, edge="fall"):
    """A result whose clear tables and energy hold the given values everywhere."""
    shape = (len(SLEWS), len(loads))
    return {"slews": list(SLEWS), "loads": list(loads),
            "delay": {f"Q_RESET_B_cell_{edge}": np.full(shape, delay_value).tolist(),
                      f"Q_RESET_B_{edge}_transition": np.full(shape, transition_value).tolist()},
            "output_energy": {f"Q_RESET_B_{edge}": np.full(shape, energy_value).tolist()}}


def checked(run, loads, delay_value, transition_value, energy_value):
    rows = clear.check(run, product.ResultTables(result_with(loads, delay_value, transition_value, energy_value),
                                                 run.description))
    return {row["figure"].split()[-1]: row for row in rows}


# comparison


@pytest.mark.parametrize("second", [0.2e-12, 40e-12, 360e-12])
def test_bound_is_half_a_picosecond_or_one_percent(second):
    limit = max(0.5e-12, 0.01 * second)
    assert clear.within(second + 0.99 * limit, second)
    assert clear.within(second - 0.99 * limit, second)
    assert not clear.within(second + 1.01 * limit, second)
    assert not clear.within(second - 1.01 * limit, second)


# ngspice


def test_second_simulation_agrees_with_the_product(run, loads, measured):
    rows = checked(run, loads, *measured)
    assert set(rows) == {"cell_fall", "fall_transition", "fall_power"}
    for row in rows.values():
        assert row["passed"], row
        assert not row["alike"], row


def test_product_times_two_fails(run, loads, measured):
    rows = checked(run, loads, *(2 * value for value in measured))
    assert not any(row["passed"] for row in rows.values())


def test_transition_and_delay_swapped_fail(run, loads, measured):
    delay_value, transition_value, energy_value = measured
    rows = checked(run, loads, transition_value, delay_value, energy_value)
    assert not rows["cell_fall"]["passed"] and not rows["fall_transition"]["passed"]


def test_delay_and_transition_told_apart_in_both_orders(measured):
    delay_value, transition_value, _ = measured
    assert clear.told_apart(delay_value, transition_value)
    assert clear.told_apart(transition_value, delay_value)
    assert not clear.within(delay_value, transition_value)
    assert not clear.within(transition_value, delay_value)


def test_fall_handed_in_as_a_rise_fails(run, loads, measured):
    tables = product.ResultTables(result_with(loads, *measured, edge="rise"), run.description)
    with pytest.raises(CrosscheckError, match="cell_fall"):
        clear.check(run, tables)


def test_description_with_a_rising_output_fails(run, loads, measured, tmp_path):
    """A clear arc described with Q rising stores 0 first, and the clear leaves Q low with no edge."""
    text = DESCRIPTION.read_text().replace('timing_type = "clear"\ntiming_sense = "positive_unate"\n'
                                           'edge = [{ edge = "fall" }]',
                                           'timing_type = "clear"\ntiming_sense = "positive_unate"\n'
                                           'edge = [{ edge = "rise" }]')
    assert 'edge = [{ edge = "rise" }]' in text
    path = tmp_path / f"{CELL}.toml"
    path.write_text(text)
    swapped = make_context(Kit(), CORNER, CELL, "extracted", 1, description=cells.read_description(path))
    tables = product.ResultTables(result_with(loads, *measured, edge="rise"), swapped.description)
    with pytest.raises(CrosscheckError, match="crosscheck-clear-RESET_B-Q"):
        clear.check(swapped, tables)


# the product's values from a written library


def table_text(kind, template, axes, values, indent="            "):
    lines = [f'{indent}{kind} ("{template}") {{']
    for index, axis in enumerate(axes, start=1):
        lines.append(f'{indent}    index_{index} ("{", ".join(f"{value:.7g}" for value in axis)}");')
    rows = ", \\\n".join(f'{indent}        "{", ".join(f"{value:.7g}" for value in row)}"'
                         for row in np.atleast_2d(values))
    lines += [f"{indent}    values ( \\", f"{rows});", f"{indent}}}"]
    return "\n".join(lines)


def library_text(loads, delay_value, transition_value, energy_value, removal_value, sense="positive_unate",
                 delay_kind="cell_fall", transition_kind="fall_transition", energy_related="RESET_B"):
    """A small library in nanoseconds, picofarads and volts with the clear, its energy and the removal
    groups of the cell."""
    delays = (SLEWS * 1e9, loads * 1e12)
    constraints = (CONSTRAINT_SLEWS * 1e9, CONSTRAINT_SLEWS * 1e9)
    shape = (len(SLEWS), len(loads))
    square = (len(CONSTRAINT_SLEWS), len(CONSTRAINT_SLEWS))
    return f"""library ("vela_sky130_fd_sc_hd__{CORNER}") {{
    time_unit : "1ns";
    voltage_unit : "1V";
    capacitive_load_unit (1, "pf");
    power_lut_template ("vela_power_output") {{
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
    }}
    lu_table_template ("vela_delay") {{
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
    }}
    lu_table_template ("vela_constraint") {{
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
    }}
    cell ("{CELL}") {{
        pin ("Q") {{
            direction : "output";
        internal_power () {{
            related_pin : "{energy_related}";
{table_text("fall_power", "vela_power_output", delays, np.full(shape, energy_value * 1e12))}
        }}
        timing () {{
            related_pin : "RESET_B";
            timing_type : "clear";
            timing_sense : "{sense}";
{table_text(delay_kind, "vela_delay", delays, np.full(shape, delay_value * 1e9))}
{table_text(transition_kind, "vela_delay", delays, np.full(shape, transition_value * 1e9))}
        }}
        }}
        pin ("RESET_B") {{
            direction : "input";
        timing () {{
            related_pin : "CLK";
            timing_type : "removal_rising";
{table_text("rise_constraint", "vela_constraint", constraints, np.full(square, removal_value * 1e9))}
        }}
        }}
    }}
}}
"""


@pytest.fixture
def library(tmp_path, loads, measured, removal_value):
    def write(**changes):
        path = tmp_path / f"vela_sky130_fd_sc_hd__{CORNER}.lib"
        path.write_text(library_text(loads, *measured, removal_value, **changes))
        return path
    return write


def test_library_tables_read_by_pin_and_timing_type(run, arc, library, loads, measured, removal_value):
    tables = product.LibraryTables(library(), CELL, CORNER)
    (slews, read_loads), values = tables.delay(arc, "cell_fall")
    assert np.allclose(slews, SLEWS, rtol=1e-6) and np.allclose(read_loads, loads, rtol=1e-6)
    assert np.allclose(values, measured[0], rtol=1e-6)
    _, values = tables.energy(arc, "fall")
    assert np.allclose(values, measured[2], rtol=1e-6)
    (_, removal_arc, edge), = removal.removal_arcs(run.description)
    _, values = tables.constraint(REMOVAL, removal_arc, edge)
    assert np.allclose(values, removal_value, rtol=1e-6)


@pytest.mark.parametrize("changes, message", [
    (dict(delay_kind="cell_rise", transition_kind="rise_transition"), "cell_fall: missing"),
    (dict(sense="negative_unate"), "timing_sense negative_unate"),
    (dict(energy_related="CLK"), "internal_power related to RESET_B: 0 groups"),
])
def test_library_with_a_swapped_edge_or_sense_fails(run, arc, library, changes, message):
    with pytest.raises(CrosscheckError, match=message):
        clear.check(run, product.LibraryTables(library(**changes), CELL, CORNER))


def test_garbled_or_missing_library_fails(library, tmp_path):
    garbled = library()
    garbled.write_text(garbled.read_text()[:-40])
    with pytest.raises(CrosscheckError):
        product.LibraryTables(garbled, CELL, CORNER)
    with pytest.raises(CrosscheckError, match="missing"):
        product.LibraryTables(tmp_path / "nokit.lib", CELL, CORNER)


def test_library_without_the_cell_fails(library):
    with pytest.raises(CrosscheckError, match="0 cell groups"):
        product.LibraryTables(library(), "sky130_fd_sc_hd__dfxtp_1", CORNER)


def test_library_of_another_corner_fails(library):
    with pytest.raises(CrosscheckError, match="not ss_100C_1v60"):
        product.LibraryTables(library(), CELL, "ss_100C_1v60")


# vela crosscheck with the product's values from the library


def crosscheck_command(folder, cell_list, library_path):
    return subprocess.run([sys.executable, "-m", "vela.cli", "crosscheck", "-i", str(folder), "--cells",
                           str(cell_list), "--library", str(library_path), "--jobs", "1"],
                          cwd=ROOT, capture_output=True, text=True)


@pytest.fixture
def inputs(tmp_path):
    (tmp_path / "out" / CORNER).mkdir(parents=True)
    cell_list = tmp_path / "cells" / "list.txt"
    cell_list.parent.mkdir()
    cell_list.write_text(f"{CELL}\n")
    (cell_list.parent / DESCRIPTION.name).write_text(DESCRIPTION.read_text())
    return tmp_path / "out", cell_list


def test_command_checks_a_cell_from_the_library(inputs, library):
    folder, cell_list = inputs
    done = crosscheck_command(folder, cell_list, library())
    assert done.returncode == 0, done.stderr
    assert "clear RESET_B to Q cell_fall" in done.stdout
    assert "clear RESET_B to Q fall_transition" in done.stdout
    assert "removal RESET_B removal_rise" in done.stdout
    assert "MISS" not in done.stdout


def test_command_fails_on_a_missing_table(inputs, library):
    folder, cell_list = inputs
    done = crosscheck_command(folder, cell_list, library(delay_kind="cell_rise"))
    assert done.returncode == 1, done.stdout
    assert "cell_fall: missing" in done.stderr


def test_report_names_the_bound_in_picoseconds(run, loads, measured):
    rows = clear.check(run, product.ResultTables(result_with(loads, *measured), run.description))
    text = crosscheck.report(rows)
    assert "clear RESET_B to Q cell_fall" in text and f"{clear.bound(rows[0]['second']) * 1e12:.3g} ps" in text
