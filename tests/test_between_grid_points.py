from pathlib import Path

import pytest

from vela.cells import describe
from vela.checks import offgrid, product
from vela.checks.interpolate import bilinear
from vela.context import context as make_context
from vela.kit import Kit
from vela.measure import constraint

ROOT = Path(__file__).resolve().parent.parent
CORNER = "tt_025C_1v80"
LIBRARY = ROOT / "lib" / f"vela_sky130_fd_sc_hd__{CORNER}.lib"
PS = 1e-12

# points where a committed table bends between its grid points, away from the
# points that vela offgrid takes; each row stays once its table holds there
ROWS = [
    ("sky130_fd_sc_hd__dfrtp_4", "setup_fall", 1269 * PS, 30 * PS),
    ("sky130_fd_sc_hd__dfxtp_1", "setup_fall", 1269 * PS, 30 * PS),
]


@pytest.mark.parametrize("cell, table, related, constrained", ROWS)
def test_committed_table_holds_between_grid_points(cell, table, related, constrained):
    description = describe(cell)
    arc, edge = constraint.find_record(description, table)
    (related_slews, constrained_slews), values = product.LibraryTables(LIBRARY, cell, CORNER).constraint(
        table, arc, edge)
    assert related not in related_slews and constrained not in constrained_slews
    value = bilinear(related_slews, constrained_slews, values, related, constrained)

    # one isolated bisection from the full bracket, as a grid point of vela char is searched
    run = make_context(Kit(), CORNER, cell, "extracted", 1, description=description)
    direct = constraint.constraint_point(run, table, related, constrained)
    assert offgrid.within(value, direct), (
        f"{cell} {table} at {related / PS:.0f} ps and {constrained / PS:.0f} ps: table {value / PS:.2f} ps, "
        f"direct {direct / PS:.2f} ps, error {(value - direct) / PS:+.2f} ps, bound {offgrid.bound(direct) / PS:.2f} ps")
