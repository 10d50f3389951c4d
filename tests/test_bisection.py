import numpy as np
import pytest

from vela import spice
from vela.context import STEP, CharacterisationError, Context
from vela.kit import Kit, corner, trimmed_models
from vela.liberty.header import read_header
from vela.measure import common
from vela.measure import constraint
from vela.measure.common import RESOLUTION

CORNER = "tt_025C_1v80"
CELL = "sky130_fd_sc_hd__dfxtp_1"
FAR = 300e-12
COARSE_STEP = 20e-12
ROW_TABLES = ("setup_rise", "hold_fall")


def make_context(folder, workers=1, step=STEP):
    """A context on the kit's schematic netlist, which simulates faster than the layout."""
    kit = Kit()
    return Context(kit=kit, corner=corner(CORNER), cell=CELL, netlist=kit.cell_netlist,
                           models=trimmed_models(kit, CORNER, build=folder),
                           header=read_header(kit.liberty(CORNER), [CELL]), build=folder,
                           workers=workers, step=step)


@pytest.fixture(scope="module")
def context(tmp_path_factory):
    return make_context(tmp_path_factory.mktemp("bisection"), workers=3)


@pytest.fixture(scope="module")
def slews():
    return common.constraint_grid(common.CONSTRAINT_POINTS)


def setup_point(context, slews, failing=None):
    arc, edge = constraint.find_record(context.description, "setup_rise")
    settings = constraint.constraint_settings(context, arc, edge, slews[0], slews[0])
    if failing is not None:
        settings["failing"] = failing
    return settings


def single_row(context, settings, prediction):
    return constraint.search_row(context, "setup_rise", "direct", [settings], [(0, 0)], [prediction])


@pytest.fixture(scope="module")
def full(context, slews):
    row = single_row(context, setup_point(context, slews), None)
    return constraint.run_rows(context, [row])[0][0]


def check_counts(point):
    assert point["transients"] == 3 + point["widenings"] + point["steps"]


# widening


def test_far_prediction_converges_from_both_sides(context, slews, full):
    rows = [single_row(context, setup_point(context, slews), full["value"] + sign * FAR)
            for sign in (1, -1)]
    above, below = (points[0] for points in constraint.run_rows(context, rows))
    print(f"full bracket {full['value'] * 1e12:.3f} ps in {full['transients']} transients; "
          f"from above {above['value'] * 1e12:.3f} ps in {above['transients']}, "
          f"from below {below['value'] * 1e12:.3f} ps in {below['transients']}")
    for point in (full, above, below):
        check_counts(point)
    for point in (above, below):
        assert point["widenings"] >= 4
        assert abs(point["value"] - full["value"]) <= RESOLUTION
    assert full["widenings"] == 0


def test_bracket_end_just_past_the_value(context, slews, full):
    # a full bracket whose failing end lies 1 ps past the value, then 1 ps short of it
    prediction = full["value"] + FAR
    past, short = (single_row(context, setup_point(context, slews, full["value"] + offset), prediction)
                   for offset in (1e-12, -1e-12))
    with pytest.raises(CharacterisationError,
                       match=r"setup_rise direct point 0 \(related slew 5\.0 ps.*failing end passes"):
        constraint.run_rows(context, [past])
    held = constraint.run_rows(context, [short])[0][0]
    assert abs(held["value"] - full["value"]) <= RESOLUTION


# rows and job counts


def test_rows_equal_with_one_and_four_jobs(tmp_path, slews):
    # equality holds at any time step, and a coarse one keeps the test short
    values = {}
    for workers in (1, 4):
        folder = tmp_path / f"jobs{workers}"
        context = make_context(folder, workers, COARSE_STEP)
        rows = [constraint.constraint_row(context, name, *constraint.find_record(
                    context.description, name), slews[0], slews[:3], 0) for name in ROW_TABLES]
        points = constraint.run_rows(context, rows)
        values[workers] = np.array([[point["value"] for point in row] for row in points])
        for row in points:
            assert [point["predicted"] for point in row] == [False, False, True]
            for point in row:
                check_counts(point)
    print("values (ps) at 1 job:\n", values[1] * 1e12)
    assert np.array_equal(values[1], values[4])


# results read from a deck


def garbled_row():
    job = spice.Job("row", "", [])
    return constraint.Row(table="setup_rise", name="row 3", places=["a", "b"], positions=[(3, 0), (3, 1)],
                       predicted=[False, False], cost=1.0, job=job,
                       fields=[constraint.POINT_FIELDS] * 2, settings=[{}, {}])


def point_results(count):
    results = {"failed_point": -1.0, "failed_end": 0.0}
    for index in range(count):
        for field in constraint.POINT_FIELDS:
            results[f"p{index}_{field}"] = 1.0
    return results


def test_row_values_complete():
    points = constraint.row_values(garbled_row(), point_results(2))
    assert [point["steps"] for point in points] == [1, 1]


@pytest.mark.parametrize("failed, end, message", [
    (1.0, 1.0, r"setup_rise row 3 point 1 \(b\): the passing end fails"),
    (0.0, 0.0, r"setup_rise row 3 point 0 \(a\): the failing end passes"),
    (2.0, 1.0, "garbled failed point"),
    (0.5, 1.0, "garbled failed point"),
])
def test_row_values_failed_point(failed, end, message):
    results = dict(point_results(2), failed_point=failed, failed_end=end)
    with pytest.raises(CharacterisationError, match=message):
        constraint.row_values(garbled_row(), results)


def test_row_values_missing_point():
    results = point_results(2)
    del results["p1_transients"]
    with pytest.raises(CharacterisationError, match="missing: p1_transients"):
        constraint.row_values(garbled_row(), results)


def test_row_extrapolation_needs_two_points(context, slews):
    settings = setup_point(context, slews)
    with pytest.raises(CharacterisationError, match="two points before"):
        constraint.search_row(context, "setup_rise", "row 0", [settings, settings], [(0, 0), (0, 1)],
                           [None, "row"])
