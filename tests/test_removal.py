from pathlib import Path

import numpy as np
import pytest

from vela import cells, spice
from vela.checks import criteria, crosscheck, removal
from vela.checks.product import ResultTables
from vela.context import context as make_context
from vela.kit import Kit
from vela.measure import constraint
from vela.measure.common import CONSTRAINT_POINTS, RESOLUTION, constraint_grid

CELL = "sky130_fd_sc_hd__dfrtp_4"
CORNER = "tt_025C_1v80"
DESCRIPTION = Path(__file__).resolve().parent.parent / "cells" / f"{CELL}.toml"
TABLE = "removal_rise"
SLEWS = constraint_grid(CONSTRAINT_POINTS)
MOVED = 20e-12


@pytest.fixture(scope="module")
def run():
    return make_context(Kit(), CORNER, CELL, "extracted", 1,
                        description=cells.read_description(DESCRIPTION))


@pytest.fixture(scope="module")
def product(run):
    """The product's removal at the check's grid point, by a search from the full bracket."""
    row, column = removal.POINT
    return constraint.constraint_point(run, TABLE, SLEWS[row], SLEWS[column])


def result_with(run, value):
    """The product's tables with the value at every point."""
    table = np.full((CONSTRAINT_POINTS, CONSTRAINT_POINTS), value)
    return ResultTables({"constraint_slews": list(SLEWS), "constraint": {TABLE: table.tolist()}},
                                run.description)


# comparison


@pytest.mark.parametrize("second", [20e-12, 40e-12, 300e-12])
def test_bound_is_two_picoseconds_or_five_percent(second):
    limit = max(2e-12, 0.05 * second)
    assert removal.within(second + 0.99 * limit, second)
    assert removal.within(second - 0.99 * limit, second)
    assert not removal.within(second + 1.01 * limit, second)
    assert not removal.within(second - 1.01 * limit, second)


def test_three_picoseconds_off_a_small_removal_fails():
    assert not removal.within(43e-12, 40e-12)
    assert not removal.within(37e-12, 40e-12)


# ngspice


def simulated(run, settings):
    job = criteria.correct_job(run, [("early removal", None, settings)])
    result = spice.run_jobs([job], run.build, 1)[0]
    return {field: result[f"p0_{field}"] for field in criteria.FIELDS}


def test_glitch_bisection_rejects_a_rising_output(run, product):
    """The release 20 ps early lets the clock capture D = 1; the search must reject that end."""
    arc, edge = constraint.find_record(run.description, TABLE)
    row, column = removal.POINT
    settings = constraint.constraint_settings(run, arc, edge, SLEWS[row], SLEWS[column])

    # the output rises where the release comes early
    values = simulated(run, dict(settings, passing=product - MOVED))
    assert values["end"] > 0.9 * run.vdd
    assert criteria.judge(run, edge, values)

    # a bracket whose failing end is that point holds without widening
    found = constraint.search_row(run, TABLE, "rejects", [settings], [(0, 0)],
                                  [product - MOVED + constraint.BRACKET])
    point, = constraint.run_rows(run, [found], 1)[0]
    assert point["widenings"] == 0
    assert abs(point["value"] - product) <= RESOLUTION


def test_second_removal_agrees_with_the_product(run, product):
    rows = removal.check(run, result_with(run, product))
    assert len(rows) == 1 and rows[0]["passed"], rows
    assert abs(rows[0]["second"] - product) <= RESOLUTION + removal.RESOLUTION


@pytest.mark.xfail(strict=True, reason="the removal at the check's point is about 450 ps, where 5% is "
                                       "about 23 ps, so 3 ps lies inside the bound")
@pytest.mark.parametrize("sign", [1, -1])
def test_product_three_picoseconds_off_fails(run, product, sign):
    rows = removal.check(run, result_with(run, product + sign * 3e-12))
    assert not rows[0]["passed"], rows


def test_removal_row_in_the_report(run, product):
    text = crosscheck.report(removal.check(run, result_with(run, product)))
    assert "removal RESET_B removal_rise" in text and "pass" in text
