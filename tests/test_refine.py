import copy
import json
import math
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from vela.cells import describe
from vela.checks import offgrid
from vela.context import CharacterisationError
from vela.kit import Kit
from vela.liberty import readback, writer
from vela.liberty.header import read_header
from vela.measure import common, constraint, refine

CASES = Path(__file__).parent / "cases"
CORNER = "tt_025C_1v80"
PS = 1e-12
SLEWS = list(common.constraint_grid(common.CONSTRAINT_POINTS))
LAST = offgrid.midpoint(SLEWS, len(SLEWS) - 2)
FIRST = offgrid.midpoint(SLEWS, 0)


def plane(related, constrained):
    """Unequal corners and a cross term, which bilinear interpolation holds exactly."""
    return 3 * PS + 0.02 * related + 0.05 * constrained + 1e7 * related * constrained


def bend(scale):
    """Zero at both ends of the last related interval, bending between them so that the
    error at its midpoint is scale times half of the 2 ps bound."""
    size = refine.SHARE * offgrid.ABSOLUTE * scale / ((LAST - SLEWS[-2]) * (SLEWS[-1] - LAST))
    return lambda related, constrained: -size * (related - SLEWS[-2]) * (SLEWS[-1] - related)


def on_grid(function):
    return np.array([[function(related, constrained) for constrained in SLEWS] for related in SLEWS])


@pytest.fixture
def bisections(monkeypatch):
    """Fake bisections that return a function of the record and the slew pair, counting the decks."""
    truth, decks = {}, []

    def settings(context, arc, edge, related, constrained):
        return {"related": related, "constrained": constrained}

    def row(context, table, name, points, positions, predictions=None):
        return SimpleNamespace(table=table, name=name, settings=points)

    def run(context, rows, workers=None):
        decks.extend(rows)
        return [[{"value": truth[item.table](point["related"], point["constrained"])} for point in item.settings]
                for item in rows]

    monkeypatch.setattr(constraint, "constraint_settings", settings)
    monkeypatch.setattr(constraint, "search_row", row)
    monkeypatch.setattr(constraint, "run_rows", run)
    return SimpleNamespace(truth=truth, decks=decks)


def latch_free(cell="sky130_fd_sc_hd__dfxtp_1"):
    return SimpleNamespace(description=describe(cell), cell=cell)


def bent(bisections, scale):
    """dfxtp_1's setup of a falling D bent by scale, its other tables plane."""
    for name in ("setup_rise", "hold_rise", "hold_fall"):
        bisections.truth[name] = plane
    bisections.truth["setup_fall"] = bend(scale)


def tables_of(context, truth):
    found = {}
    for name, records in constraint.written_tables(context.description):
        found[name] = np.max([on_grid(truth[record]) for record in records], axis=0)
    return found


# where a table gains grid points


def test_error_just_past_half_the_bound_gains_both_coordinates(bisections):
    context = latch_free()
    bent(bisections, 1.01)
    gained = refine.refine(context, SLEWS, tables_of(context, bisections.truth))
    assert list(gained) == ["setup_fall"]
    table = gained["setup_fall"]
    assert table["related"] == sorted(SLEWS + [LAST]) and table["constrained"] == sorted(SLEWS + [FIRST])

    # the points already on the grid keep their values, the new ones are bisected
    truth = bisections.truth["setup_fall"]
    for row, related in enumerate(table["related"]):
        for column, constrained in enumerate(table["constrained"]):
            assert table["values"][row][column] == pytest.approx(truth(related, constrained), abs=1e-18)

    # a quarter of the error is left at the four centres, so a second round gains nothing
    centres = offgrid.table_points(SLEWS, table["related"], table["constrained"])
    assert len(centres) == 5 and (FIRST, LAST) in centres


def test_error_just_within_half_the_bound_gains_nothing(bisections):
    context = latch_free()
    bent(bisections, 0.99)
    assert refine.refine(context, SLEWS, tables_of(context, bisections.truth)) == {}
    assert len(bisections.decks) == 8


def test_gains_stop_after_the_last_round(bisections):
    context = latch_free()
    bent(bisections, 100)
    gained = refine.refine(context, SLEWS, tables_of(context, bisections.truth))
    table = gained["setup_fall"]

    # the first round takes in one point, the second the four centres around it
    assert len(table["related"]) == len(SLEWS) + 3 and len(table["constrained"]) == len(SLEWS) + 3
    # two points of each of four tables, then five of setup_fall, and no third round
    probed = [deck for deck in bisections.decks if deck.name == "direct"]
    assert len(probed) == 8 + 3 * 2 + 5

    # a row and a column, then two rows and two columns
    assert len(bisections.decks) - len(probed) == 2 + 4


@pytest.mark.parametrize("order", [1, -1])
def test_gained_points_hold_the_worst_side_state(bisections, order):
    context = latch_free("sky130_fd_sc_hd__sdfxtp_1")
    for name, records in constraint.written_tables(context.description):
        for record in records:
            bisections.truth[record] = plane
    first, second = dict(constraint.written_tables(context.description))["SCE_CLK_setup_rise"]
    shape = bend(1.5)
    bisections.truth[first] = lambda related, constrained: shape(related, constrained) + order * 3 * PS
    bisections.truth[second] = lambda related, constrained: shape(related, constrained) - order * 3 * PS
    gained = refine.refine(context, SLEWS, tables_of(context, bisections.truth))
    assert list(gained) == ["SCE_CLK_setup_rise"]
    table = gained["SCE_CLK_setup_rise"]
    row, column = table["related"].index(LAST), table["constrained"].index(FIRST)
    assert table["values"][row][column] == pytest.approx(shape(LAST, FIRST) + 3 * PS, abs=1e-18)


def test_failed_bisection_of_a_gained_line_fails(bisections, monkeypatch):
    context = latch_free()
    bent(bisections, 2)
    tables = tables_of(context, bisections.truth)
    calls = []

    def failing(context, rows, workers=None):
        calls.append(rows)
        if len(calls) > 1:
            raise CharacterisationError("setup fall gained line 0: the passing end fails at the full bracket")
        return [[{"value": bisections.truth[item.table](point["related"], point["constrained"])}
                 for point in item.settings] for item in rows]

    monkeypatch.setattr(constraint, "run_rows", failing)
    with pytest.raises(CharacterisationError, match="passing end fails"):
        refine.refine(context, SLEWS, tables)


def test_table_off_the_constraint_grid_fails(bisections):
    context = latch_free()
    tables = {name: np.zeros((len(SLEWS), len(SLEWS) - 1)) for name, _ in
              constraint.written_tables(context.description)}
    with pytest.raises(CharacterisationError, match="shape"):
        refine.refine(context, SLEWS, tables)


# the points off a table's own grid


def test_points_of_a_table_on_the_constraint_grid():
    assert offgrid.table_points(SLEWS, SLEWS, SLEWS) == offgrid.points(SLEWS)


def test_point_taken_in_gives_way_to_the_four_centres_around_it():
    related, constrained = sorted(SLEWS + [LAST]), sorted(SLEWS + [FIRST])
    found = offgrid.table_points(SLEWS, related, constrained)
    row, column = related.index(LAST), constrained.index(FIRST)
    centres = [(math.sqrt(related[first] * related[first + 1]),
                math.sqrt(constrained[second] * constrained[second + 1]))
               for first in (row - 1, row) for second in (column - 1, column)]
    assert found == [(FIRST, LAST)] + centres
    assert all(SLEWS[-2] < point[0] < SLEWS[-1] and SLEWS[0] < point[1] < SLEWS[1] for point in centres)


def test_point_taken_in_at_the_end_of_an_axis_fails():
    with pytest.raises(offgrid.OffgridError, match="end of an axis"):
        offgrid.table_points(SLEWS, [FIRST] + SLEWS[1:], [LAST] + SLEWS)


# the result's table with its gained points


def refined_result(function, garbage=50 * PS):
    """dfxtp_1's tables from one plane, setup_fall on gained axes and wrong on the constraint grid."""
    description = describe("sky130_fd_sc_hd__dfxtp_1")
    related, constrained = sorted(SLEWS + [LAST]), sorted(SLEWS + [FIRST])
    stored = {name: on_grid(function).tolist() for name, _ in constraint.written_tables(description)}
    stored["setup_fall"] = (on_grid(function) + garbage).tolist()
    for name in ("pulse_high", "pulse_low"):
        stored[name] = [[100 * PS]] * len(SLEWS)
    values = [[function(x, y) for y in constrained] for x in related]
    return {"cell": description.cell, "constraint_slews": SLEWS, "constraint": stored,
            "refined": {"setup_fall": {"related": related, "constrained": constrained, "values": values}}}


def test_check_interpolates_the_gained_table_off_the_grid(bisections, monkeypatch):
    context = latch_free()

    # the pulse tables keep the constraint grid and are checked by test_offgrid.py
    monkeypatch.setattr(offgrid, "tables", lambda description: ([], []))
    for name, _ in constraint.written_tables(context.description):
        bisections.truth[name] = plane
    rows = offgrid.check(context, refined_result(plane))
    setup = [row for row in rows if row["table_name"] == "setup_fall"]
    assert len(setup) == 5 and all(row["passed"] for row in rows)
    assert any(SLEWS[-2] < row["related"] < SLEWS[-1] and row["constrained"] < SLEWS[1] for row in setup)
    assert any(row["related"] < SLEWS[1] and SLEWS[-2] < row["constrained"] < SLEWS[-1] for row in setup)
    for row in setup:
        assert row["table"] == pytest.approx(plane(row["related"], row["constrained"]), abs=1e-18)


@pytest.mark.parametrize("change, message", [
    (lambda table: table["related"].remove(SLEWS[3]), "related axis"),
    (lambda table: table["constrained"].reverse(), "constrained axis"),
    (lambda table: table["values"].pop(), "shape"),
    (lambda table: table.pop("values"), "garbled"),
])
def test_garbled_gained_table_fails(change, message):
    result = refined_result(plane)
    change(result["refined"]["setup_fall"])
    with pytest.raises(CharacterisationError, match=message):
        common.constraint_table(result, "setup_fall")
    with pytest.raises(offgrid.OffgridError, match=message):
        offgrid.result_table(result, "setup_fall")


# written on its own axes and read back


@pytest.fixture(scope="module")
def header():
    return read_header(Kit().liberty(CORNER))


@pytest.fixture(scope="module")
def gained_result():
    result = json.loads((CASES / "dfxtp_1_result.json").read_text())
    base = np.asarray(result["constraint"]["setup_fall"])
    slews = result["constraint_slews"]
    last, first = offgrid.midpoint(slews, len(slews) - 2), offgrid.midpoint(slews, 0)
    related, constrained = sorted(slews + [last]), sorted(slews + [first])
    values = np.zeros((len(related), len(constrained)))
    for row, x in enumerate(related):
        for column, y in enumerate(constrained):
            old = (slews.index(x) if x in slews else None, slews.index(y) if y in slews else None)
            values[row, column] = base[old] if None not in old else -40 * PS - row * PS + column * 0.1 * PS
    result["refined"] = {"setup_fall": {"related": related, "constrained": constrained, "values": values.tolist()}}
    return result


def written(result, header, path):
    cell = writer.cell_group(result, header, 20.0)
    text = writer.library(f"vela_sky130_fd_sc_hd__{CORNER}", header, [cell.rstrip("\n")], result["slews"], "test")
    path.write_text(text)
    return path


def test_gained_table_written_on_its_own_axes_reads_back(gained_result, header, tmp_path):
    path = written(gained_result, header, tmp_path / "gained.lib")
    assert readback.compare(path, gained_result, header) == []
    text = path.read_text()
    assert f'index_1 ("{writer.axis(gained_result["refined"]["setup_fall"]["related"], 1e-9)}")' in text
    assert f'index_2 ("{writer.axis(gained_result["refined"]["setup_fall"]["constrained"], 1e-9)}")' in text

    # a gained value or the plain grid read against the written table differs
    changed = copy.deepcopy(gained_result)
    changed["refined"]["setup_fall"]["values"][-2][1] += 5 * PS
    assert any("setup_rising" in line for line in readback.compare(path, changed, header))
    plain = copy.deepcopy(gained_result)
    del plain["refined"]
    assert any("setup_rising" in line for line in readback.compare(path, plain, header))


def test_garbled_gained_table_is_not_written(gained_result, header):
    changed = copy.deepcopy(gained_result)
    changed["refined"]["setup_fall"]["values"] = changed["refined"]["setup_fall"]["values"][:-1]
    with pytest.raises(CharacterisationError, match="shape"):
        writer.cell_group(changed, header, 20.0)
