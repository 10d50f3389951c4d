import json
import math
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from vela import cli
from vela.cells import describe
from vela.checks import offgrid, product
from vela.checks.crosscheck import CrosscheckError
from vela.liberty import update
from vela.context import context as make_context
from vela.kit import Kit
from vela.measure import common

ROOT = Path(__file__).parents[1]
CELL = "sky130_fd_sc_hd__dfrtp_4"
OTHER = "sky130_fd_sc_hd__dfxtp_1"
UNDESCRIBED = "sky130_fd_sc_hd__dlxtp_1"
CORNER = "tt_025C_1v80"
SLEWS = common.constraint_grid(common.CONSTRAINT_POINTS)
PS = 1e-12


def test_bound_relative_and_absolute():
    # 5% of 100 ps is 5 ps
    assert offgrid.within(104.9e-12, 100e-12)
    assert not offgrid.within(105.1e-12, 100e-12)
    assert not offgrid.within(94.9e-12, 100e-12)
    # below 40 ps the 2 ps floor applies
    assert offgrid.within(11.9e-12, 10e-12)
    assert not offgrid.within(12.1e-12, 10e-12)
    assert not offgrid.within(-7.9e-12, -10e-12 - 0.2e-12)
    assert offgrid.bound(-100e-12) == pytest.approx(5e-12)


def test_points_off_grid_in_both_axes_one_in_last_interval():
    slews = [5e-12, 50e-12, 300e-12, 1500e-12]
    chosen = offgrid.points(slews)
    for related, constrained in chosen:
        assert related not in slews and constrained not in slews
    assert any(slews[-2] < related < slews[-1] for related, _ in chosen)
    assert any(slews[-2] < constrained < slews[-1] for _, constrained in chosen)


def test_report_marks_misses():
    rows = [dict(cell="c", table_name="setup_rise", related=1e-11, constrained=2e-11,
                 table=1.1e-10, direct=1e-10, bound=5e-12, passed=False)]
    assert "MISS" in offgrid.report(rows)


def test_tables_of_every_constraint_and_pulse_arc():
    assert offgrid.tables(describe("sky130_fd_sc_hd__dfxtp_1")) == (
        ["setup_rise", "setup_fall", "hold_rise", "hold_fall"], ["pulse_high", "pulse_low"])
    constraints, pulses = offgrid.tables(describe("sky130_fd_sc_hd__dfrtp_4"))
    assert constraints[:4] == ["setup_rise", "setup_fall", "hold_rise", "hold_fall"]
    assert len(constraints) == 6 and any("recovery" in name for name in constraints)
    assert any("removal" in name for name in constraints)
    assert len(pulses) == 3 and pulses[:2] == ["pulse_high", "pulse_low"]


def test_points_of_a_nine_by_nine_table():
    assert len(SLEWS) == 9
    first = math.sqrt(SLEWS[0] * SLEWS[1])
    last = math.sqrt(SLEWS[7] * SLEWS[8])
    assert offgrid.points(SLEWS) == [(pytest.approx(first), pytest.approx(last)),
                                     (pytest.approx(last), pytest.approx(first))]
    assert SLEWS[0] < first < SLEWS[1] and SLEWS[7] < last < SLEWS[8]


# a library of the cell's constraint and pulse tables, in nanoseconds


def constraint_values(base, step=PS):
    """Unequal corners and a cross term, so that neither axis nor a transposition goes unseen."""
    rows, columns = np.indices((len(SLEWS), len(SLEWS)))
    return base + step * (3 * rows + 7 * columns + 0.5 * rows * columns ** 2)


def pulse_values(base):
    return base + 4 * PS * np.arange(len(SLEWS)) ** 1.5


def figures(values):
    return ", ".join(f"{value * 1e9:.7g}" for value in values)


def table_text(kind, values, axis, axis_2=None):
    axis_2 = axis if axis_2 is None else axis_2
    index_2 = "" if np.ndim(values) == 1 else f'                    index_2 ("{figures(axis_2)}");\n'
    rows = [values] if np.ndim(values) == 1 else values
    written = ", \\\n".join(f'                        "{figures(row)}"' for row in rows)
    template = "vela_pulse" if np.ndim(values) == 1 else "vela_constraint"
    return (f'                {kind} ("{template}") {{\n'
            f'                    index_1 ("{figures(axis)}");\n{index_2}'
            f"                    values ( \\\n{written});\n                }}\n")


def library_values():
    """The base of each table of the cell, all different, in the order of the description."""
    spots = offgrid.library_spots(describe(CELL))
    return {spot.label: (pulse_values if spot.family == "pulse" else constraint_values)(150 * PS + 20 * PS * index)
            for index, spot in enumerate(spots)}


def library_text(values, left_out=(), axis=SLEWS, cell=CELL, gained=None):
    pins = {}
    for spot in offgrid.library_spots(describe(CELL)):
        if spot.label in left_out:
            continue
        arc = spot.arc
        timing = pins.setdefault(arc.pin, {}).setdefault((arc.related_pin, arc.timing_type, arc.when), [])
        axes = (gained or {}).get(spot.label, (axis, None))
        timing.append(table_text(spot.kind, values[spot.label], *axes))
    groups = []
    for pin, timings in pins.items():
        inner = ""
        for (related, timing_type, when), tables in timings.items():
            condition = f'                when : "{when}";\n' if when else ""
            inner += (f"            timing () {{\n                related_pin : \"{related}\";\n"
                      f'                timing_type : "{timing_type}";\n{condition}'
                      + "".join(tables) + "            }\n")
        groups.append(f'        pin ("{pin}") {{\n            direction : "input";\n{inner}        }}\n')
    return (f'library ("vela_sky130_fd_sc_hd__{CORNER}") {{\n    time_unit : "1ns";\n'
            f'    capacitive_load_unit (1, "pf");\n'
            f'    lu_table_template ("vela_constraint") {{\n        variable_1 : "related_pin_transition";\n'
            f'        variable_2 : "constrained_pin_transition";\n    }}\n'
            f'    lu_table_template ("vela_pulse") {{\n        variable_1 : "related_pin_transition";\n    }}\n'
            f'    cell ("{cell}") {{\n' + "".join(groups) + "    }\n}\n")


@pytest.fixture(scope="module")
def run():
    return make_context(Kit(), CORNER, CELL, "extracted", 1, description=describe(CELL))


@pytest.fixture
def library(tmp_path):
    def write(values=None, **changes):
        path = tmp_path / f"vela_sky130_fd_sc_hd__{CORNER}.lib"
        path.write_text(library_text(values or library_values(), **changes))
        return path
    return write


@pytest.fixture
def bisections(monkeypatch):
    """Two side states a target, whose direct values a test sets; the bisections run are kept."""
    stub = SimpleNamespace(runs=[], direct=None, predictions=[])

    def target_rows(context, target, prediction=None):
        stub.predictions.append((target, prediction))
        return [(target, state) for state in (0, 1)]

    def run_rows(context, rows, workers=None):
        stub.runs.extend(rows)
        return [[{"value": stub.direct(target, state)}] for target, state in rows]

    monkeypatch.setattr(offgrid, "target_rows", target_rows)
    monkeypatch.setattr(offgrid.constraint, "run_rows", run_rows)
    return stub


def by_hand(values, related, constrained):
    """Linear in each index between the neighbouring grid points."""
    row = int(np.searchsorted(SLEWS, related)) - 1
    u = (related - SLEWS[row]) / (SLEWS[row + 1] - SLEWS[row])
    if constrained is None:
        return values[row] * (1 - u) + values[row + 1] * u
    column = int(np.searchsorted(SLEWS, constrained)) - 1
    v = (constrained - SLEWS[column]) / (SLEWS[column + 1] - SLEWS[column])
    return (values[row, column] * (1 - u) * (1 - v) + values[row + 1, column] * u * (1 - v)
            + values[row, column + 1] * (1 - u) * v + values[row + 1, column + 1] * u * v)


def checked(run, path):
    return offgrid.check_library(run, product.LibraryTables(path, CELL, CORNER))


# the check of a cell from the library


def test_library_tables_interpolated_off_the_grid_in_both_axes(run, library, bisections):
    values = library_values()
    bisections.direct = lambda target, state: by_hand(values[target.table_name], target.related,
                                                      target.constrained)
    rows = checked(run, library(values))
    assert len(rows) == 2 * len(values) and all(row["passed"] for row in rows)
    for row in rows:
        assert row["table"] == pytest.approx(by_hand(values[row["table_name"]], row["related"],
                                                     row["constrained"]), abs=1e-16)

    # each bisection starts around the table's value at its point
    assert [(target.table_name, target.related) for target, _ in bisections.predictions] == \
        [(row["table_name"], row["related"]) for row in rows]
    assert [prediction for _, prediction in bisections.predictions] == [row["table"] for row in rows]

    # related slew along index_1: a transposed lookup would move the value
    setup = "pin D (CLK setup_rising when RESET_B) rise_constraint"
    first, second = [row for row in rows if row["table_name"] == setup]
    assert first["table"] != pytest.approx(by_hand(values[setup].T, first["related"], first["constrained"]))
    assert second["related"] > SLEWS[7] and first["constrained"] > SLEWS[7]


@pytest.mark.parametrize("base", [300 * PS, 10 * PS])
@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("factor, passed", [(0.99, True), (1.01, False)])
def test_point_just_within_the_bound_passes_and_just_past_fails(run, library, bisections, base, sign,
                                                                 factor, passed):
    values = library_values()
    label = "pin RESET_B (CLK removal_rising) rise_constraint"
    values[label] = constraint_values(base, step=base / 300)

    def direct(target, state):
        table = by_hand(values[target.table_name], target.related, target.constrained)
        if target.table_name != label:
            return table

        # the bound is 5% of the direct value, or 2 ps below 40 ps
        if base > 40 * PS:
            return table / (1 + sign * factor * offgrid.RELATIVE)
        assert abs(table) + offgrid.ABSOLUTE < 40 * PS
        return table - sign * factor * offgrid.ABSOLUTE

    bisections.direct = direct
    rows = checked(run, library(values))
    judged = [row for row in rows if row["table_name"] == label]
    assert len(judged) == 2
    assert all(row["passed"] is passed for row in judged)
    assert all(row["passed"] for row in rows if row["table_name"] != label)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_side_state_is_the_direct_value(run, library, bisections, order):
    values = library_values()
    shifts = dict(zip(order, (0.0, 30 * PS)))
    bisections.direct = lambda target, state: (by_hand(values[target.table_name], target.related,
                                                       target.constrained) - shifts[state])
    rows = checked(run, library(values))
    assert all(row["passed"] for row in rows)
    assert all(row["direct"] == pytest.approx(row["table"], abs=1e-16) for row in rows)


def test_missing_table_fails_before_any_run(run, library, bisections):
    path = library(left_out=["pin D (CLK hold_rising when RESET_B) fall_constraint"])
    with pytest.raises(CrosscheckError, match="hold_rising.*fall_constraint: missing"):
        checked(run, path)
    path = library(left_out=["pin RESET_B (CLK recovery_rising) rise_constraint"])
    with pytest.raises(CrosscheckError, match="recovery_rising.*0 timing groups"):
        checked(run, path)
    assert bisections.runs == []


def test_axis_other_than_the_grid_fails(run, library, bisections):
    axis = SLEWS.copy()
    axis[4] *= 1.01
    with pytest.raises(offgrid.OffgridError, match="index_1 does not hold the constraint grid"):
        checked(run, library(axis=axis))
    assert bisections.runs == []


def by_hand_on(related_axis, constrained_axis, values, related, constrained):
    row = int(np.searchsorted(related_axis, related)) - 1
    column = int(np.searchsorted(constrained_axis, constrained)) - 1
    u = (related - related_axis[row]) / (related_axis[row + 1] - related_axis[row])
    v = (constrained - constrained_axis[column]) / (constrained_axis[column + 1] - constrained_axis[column])
    return (values[row, column] * (1 - u) * (1 - v) + values[row + 1, column] * u * (1 - v)
            + values[row, column + 1] * (1 - u) * v + values[row + 1, column + 1] * u * v)


def test_table_with_gained_grid_points_is_checked_around_them(run, library, bisections):
    values = library_values()
    label = "pin D (CLK setup_rising when RESET_B) fall_constraint"
    last, first = offgrid.midpoint(SLEWS, 7), offgrid.midpoint(SLEWS, 0)
    related, constrained = np.sort(np.append(SLEWS, last)), np.sort(np.append(SLEWS, first))
    rows, columns = np.indices((len(related), len(constrained)))
    values[label] = 150 * PS + PS * (3 * rows + 7 * columns + 0.5 * rows * columns ** 2)
    bisections.direct = lambda target, state: (
        by_hand_on(related, constrained, values[label], target.related, target.constrained)
        if target.table_name == label else by_hand(values[target.table_name], target.related, target.constrained))
    checked_rows = checked(run, library(values, gained={label: (related, constrained)}))
    judged = [row for row in checked_rows if row["table_name"] == label]
    assert all(row["passed"] for row in checked_rows)

    # the other point of the grid, then the centres of the four cells around the point taken in
    expected = offgrid.table_points(SLEWS, related, constrained)
    assert [row["related"] for row in judged] == pytest.approx([point[0] for point in expected], rel=1e-6)
    assert [row["constrained"] for row in judged] == pytest.approx([point[1] for point in expected], rel=1e-6)
    assert len(judged) == 5 and sum(SLEWS[7] < row["related"] < SLEWS[8] for row in judged) == 4
    for row in judged:
        assert row["table"] == pytest.approx(by_hand_on(related, constrained, values[label], row["related"],
                                                        row["constrained"]), abs=1e-16)


def test_garbled_library_fails(library):
    path = library()
    path.write_text(path.read_text()[:-60])
    with pytest.raises(CrosscheckError, match="does not parse"):
        product.LibraryTables(path, CELL, CORNER)


def test_cell_missing_from_the_library_fails(library):
    with pytest.raises(CrosscheckError, match="0 cell groups"):
        product.LibraryTables(library(cell=OTHER), CELL, CORNER)


def test_rows_of_a_pulse_target_are_its_side_states(run):
    targets = offgrid.library_targets(run.description, SLEWS)
    pulses = [target for target in targets if target.pulse]
    assert [target.measured for target in pulses] == [["pulse_high"]] * 2 + [["pulse_low"]] * 2 + [
        ["RESET_B_RESET_B_pulse_low"]] * 2
    rows = offgrid.target_rows(run, pulses[-1])
    assert [row.settings[0]["moving_pin"] for row in rows] == ["RESET_B"]
    rows = offgrid.target_rows(run, pulses[0])
    assert [row.settings[0]["moving_pin"] for row in rows] == ["CLK", "CLK"]
    removal = next(target for target in targets if target.measured == ["removal_rise"])
    rows = offgrid.target_rows(run, removal)
    assert [row.settings[0]["criterion"] for row in rows] == ["glitch"]


# vela offgrid over a cell list


@pytest.fixture
def listed(tmp_path):
    cells = tmp_path / "cells" / "list.txt"
    cells.parent.mkdir()
    cells.write_text(f"{CELL}\n{UNDESCRIBED}\n")
    (cells.parent / f"{CELL}.toml").write_text((ROOT / "cells" / f"{CELL}.toml").read_text())
    (tmp_path / "out" / CORNER).mkdir(parents=True)
    return ["--build", str(tmp_path / "build"), "offgrid", "-i", str(tmp_path / "out"), "--cells", str(cells),
            "--jobs", "1"]


def status(words):
    """The exit status, with a failed check's message as the main program prints it."""
    try:
        return cli.main(words), ""
    except SystemExit as error:
        return (error.code, "") if isinstance(error.code, int) else (1, str(error.code))


def test_command_checks_a_listed_cell_from_the_library(listed, library, bisections, capsys):
    values = library_values()
    bisections.direct = lambda target, state: by_hand(values[target.table_name], target.related,
                                                      target.constrained)
    assert status(listed + ["--library", str(library(values))]) == (0, "")
    printed = capsys.readouterr()
    assert printed.out.count(f"| {CELL} |") == 2 * len(values) and "MISS" not in printed.out
    skipped, = [line for line in printed.err.splitlines() if UNDESCRIBED in line]
    assert skipped.startswith(f"skipped {UNDESCRIBED}") and "not described" in skipped


def test_command_fails_on_a_miss(listed, library, bisections, capsys):
    values = library_values()
    bisections.direct = lambda target, state: 2 * by_hand(values[target.table_name], target.related,
                                                          target.constrained)
    code, message = status(listed + ["--library", str(library(values))])
    assert code == 1 and message == f"vela offgrid: {2 * len(values)} points outside the bound"
    assert capsys.readouterr().out.count("| MISS |") == 2 * len(values)


@pytest.mark.parametrize("change", ["missing table", "garbled", "other cell"])
def test_command_fails_on_a_missing_table_garbled_library_or_missing_cell(listed, library, bisections,
                                                                          capsys, change):
    if change == "missing table":
        path = library(left_out=["pin CLK (CLK min_pulse_width) fall_constraint"])
    elif change == "other cell":
        path = library(cell=OTHER)
    else:
        path = library()
        path.write_text(path.read_text()[:-60])
    assert status(listed + ["--library", str(path)]) == (1, "")
    assert capsys.readouterr().err.splitlines()[-1].startswith("vela offgrid:")
    assert bisections.runs == []


def test_command_without_a_library_is_a_user_error(listed, bisections, capsys):
    assert status(listed) == (2, "")
    assert "give --library" in capsys.readouterr().err


def test_command_with_no_cell_to_check_fails(listed, library, tmp_path):
    cells = tmp_path / "cells" / "undescribed.txt"
    cells.write_text(f"{UNDESCRIBED}\n")
    words = listed[:listed.index("--cells") + 1] + [str(cells), "--library", str(library())]
    assert status(words) == (1, "vela offgrid: no cell to check")


def test_library_is_read_before_a_fresh_result_runs(listed, library, bisections, tmp_path):
    result = {"cell": OTHER, "constraint_slews": list(SLEWS),
              "constraint": {name: constraint_values(100 * PS).tolist()
                             for name in offgrid.tables(describe(OTHER))[0]}}
    (tmp_path / "out" / CORNER / f"{OTHER}.json").write_text(json.dumps(result))
    path = library(left_out=["pin RESET_B (CLK removal_rising) rise_constraint"])
    assert status(listed + ["--library", str(path)]) == (1, "")
    assert bisections.runs == []


@pytest.fixture(autouse=True)
def no_table_left_out(tmp_path, monkeypatch):
    """The checks here judge their own libraries, whatever the project's pending list leaves out."""
    monkeypatch.setattr(cli, "PENDING", tmp_path / "pending")


def test_row_of_a_target_brackets_its_prediction(run):
    setup = [target for target in offgrid.library_targets(run.description, SLEWS)
             if not target.pulse][0]
    row, = offgrid.target_rows(run, setup, 40 * PS)
    assert "let pred = 4e-11" in row.job.deck
    full, = offgrid.target_rows(run, setup)
    assert "let pred" not in full.job.deck


def test_unequal_counts_of_points_and_values_fail(run):
    targets = offgrid.library_targets(run.description, SLEWS)[:2]
    with pytest.raises(offgrid.OffgridError, match="1 table values for 2 points"):
        offgrid.direct_values(run, targets, [1e-12])


def test_a_left_out_table_does_not_stop_the_next_cell(listed, library, bisections, tmp_path, capsys):
    spot = next(spot for spot in offgrid.library_spots(describe(CELL)) if spot.family == "pulse")
    (tmp_path / "pending").write_text(
        f"{update.left_out_key(CELL, CORNER, spot.arc, spot.kind)}  left out for a test\n")
    cells = Path(listed[listed.index("--cells") + 1])
    cells.write_text(f"{CELL}\n{OTHER}\n")
    (cells.parent / f"{OTHER}.toml").write_text((ROOT / "cells" / f"{OTHER}.toml").read_text())
    assert status(listed + ["--library", str(library(left_out=[spot.label]))]) == (1, "")
    printed = capsys.readouterr()
    assert f"skipped {spot.place}: left out of the library" in printed.out
    assert OTHER in printed.err.splitlines()[-1] and bisections.runs == []
