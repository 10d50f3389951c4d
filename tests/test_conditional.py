from pathlib import Path

import numpy as np
import pytest

from vela import cells
from vela.checks import conditional, crosscheck
from vela.checks.crosscheck import CrosscheckError
from vela.checks.product import ResultTables
from vela.context import context as make_context
from vela.kit import Kit
from vela.measure import constraint
from vela.measure.common import CONSTRAINT_POINTS, RESOLUTION, constraint_grid

CELLS = Path(__file__).resolve().parent.parent / "cells"
CELL = "sky130_fd_sc_hd__sdfxtp_1"
CORNER = "tt_025C_1v80"
TABLE = "SCD_CLK_setup_rise"
SLEWS = constraint_grid(CONSTRAINT_POINTS)


def description(name):
    return cells.read_description(CELLS / f"sky130_fd_sc_hd__{name}.toml")


@pytest.fixture(scope="module")
def run():
    return make_context(Kit(), CORNER, CELL, "extracted", 1, description=description("sdfxtp_1"))


@pytest.fixture(scope="module")
def product(run):
    """The product's setup of SCD at the check's grid point, by a search from the full bracket."""
    row, column = conditional.POINT
    return {table: constraint.constraint_point(run, table, SLEWS[row], SLEWS[column])
            for table in (TABLE, "SCD_CLK_setup_fall")}


def result_with(run, values):
    """The product's tables with one value at every point of each."""
    tables = {table: np.full((CONSTRAINT_POINTS, CONSTRAINT_POINTS), value).tolist()
              for table, value in values.items()}
    return ResultTables({"constraint_slews": list(SLEWS), "constraint": tables}, run.description)


# choice of arcs


@pytest.mark.parametrize("name, tables", [
    ("sdfxtp_1", ["setup_rise", "SCD_CLK_setup_rise"]),
    ("edfxtp_1", ["setup_rise"]),
    ("dfrtp_4", []),
    ("dfxtp_1", []),
])
def test_rising_edges_of_conditional_setups_are_chosen(name, tables):
    found = conditional.conditional_setups(description(name))
    assert [table for table, _, _ in found] == tables


# comparison


@pytest.mark.parametrize("second", [20e-12, 40e-12, 300e-12])
def test_bound_is_two_picoseconds_or_five_percent(second):
    limit = max(2e-12, 0.05 * second)
    assert conditional.within(second + 0.99 * limit, second)
    assert conditional.within(second - 0.99 * limit, second)
    assert not conditional.within(second + 1.01 * limit, second)
    assert not conditional.within(second - 1.01 * limit, second)


def test_missing_or_failed_ends_fail():
    job = conditional.Job("nokit-setup", "", [])
    with pytest.raises(CrosscheckError, match="early_ok missing"):
        conditional.second_value({"value": 1e-11, "late_ok": 0.0}, job)
    with pytest.raises(CrosscheckError, match="before the clock edge fails"):
        conditional.second_value({"value": 1e-11, "early_ok": 0.0, "late_ok": 0.0}, job)
    with pytest.raises(CrosscheckError, match="after the clock edge passes"):
        conditional.second_value({"value": 1e-11, "early_ok": 1.0, "late_ok": 1.0}, job)
    with pytest.raises(CrosscheckError, match="not a finite number"):
        conditional.second_value({"value": float("nan"), "early_ok": 1.0, "late_ok": 0.0}, job)


# ngspice


def test_second_setup_agrees_with_the_product(run, product):
    rows = [row for row in conditional.check(run, result_with(run, {"setup_rise": 0.0, **product}))
            if TABLE in row["figure"]]
    assert len(rows) == 1 and rows[0]["passed"], rows
    assert abs(rows[0]["second"] - product[TABLE]) <= RESOLUTION + conditional.RESOLUTION


def test_swapped_edge_fails(run, product):
    """The falling edge's setup handed in for the rising edge's lies outside the bound."""
    swapped = {"setup_rise": 0.0, TABLE: product["SCD_CLK_setup_fall"]}
    rows = [row for row in conditional.check(run, result_with(run, swapped)) if TABLE in row["figure"]]
    assert not rows[0]["passed"], rows


def test_setup_row_in_the_report(run, product):
    text = crosscheck.report(conditional.check(run, result_with(run, {"setup_rise": 0.0, **product})))
    assert "setup SCD SCD_CLK_setup_rise when SCE" in text and "ps" in text
