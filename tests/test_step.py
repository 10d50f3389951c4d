from pathlib import Path

import pytest

from vela import spice
from vela.context import STEP, Context
from vela.extract import extract
from vela.kit import Kit, corner, trimmed_models
from vela.liberty.header import read_header
from vela.measure import common
from vela.measure import delay

CORNER = "tt_025C_1v80"
CELL = "sky130_fd_sc_hd__dfxtp_1"
FINE_STEP = 1e-12
TOLERANCE = 0.2e-12
ROWS = (0, common.DELAY_POINTS - 1)
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


@pytest.fixture(scope="module")
def grid_corners(tmp_path_factory):
    """Table values at the four grid corners, at the maximum and the fine step."""
    kit = Kit()
    folder = tmp_path_factory.mktemp("step")
    netlist = extract(kit, [CELL], out=folder / "extracted")[CELL]
    header = read_header(kit.liberty(CORNER), [CELL])
    models = trimmed_models(kit, CORNER, build=folder)
    slews = common.slew_grid(common.DELAY_POINTS)
    loads = common.load_grid(header.max_capacitance[CELL] * header.capacitance_scale)
    ends = [loads[0], loads[-1]]
    derate = header.number("slew_derate_from_library")

    # rows 0 and 6 at both steps
    jobs, places = [], []
    for step in (STEP, FINE_STEP):
        context = Context(kit=kit, corner=corner(CORNER), cell=CELL, netlist=netlist,
                                  models=models, header=header, build=folder, step=step)
        for row in ROWS:
            jobs.append(delay.delay_row(context, context.description.arcs_of("delay")[0], slews[row], ends, row))
            places.append((step, row))
    results = spice.run_jobs(jobs, folder, workers=len(jobs))

    values = {}
    for (step, row), result in zip(places, results):
        for column, load_index in enumerate((0, len(loads) - 1)):
            key = f"p{row}_{column}"
            for edge in ("rise", "fall"):
                values[step, "cell_" + edge, row, load_index] = result[f"{key}_{edge}_delay"]
                values[step, edge + "_transition", row, load_index] = (
                    result[f"{key}_{edge}_transition"] / derate)
    return values


@pytest.mark.parametrize("table", TABLES)
@pytest.mark.parametrize("row, column", [(0, 0), (0, 6), (6, 0), (6, 6)])
def test_step_converged(grid_corners, table, row, column):
    coarse = grid_corners[STEP, table, row, column]
    fine = grid_corners[FINE_STEP, table, row, column]
    print(f"{table}[{row},{column}] 5 ps {coarse * 1e12:.4f} ps, 1 ps {fine * 1e12:.4f} ps, "
          f"difference {(coarse - fine) * 1e12:+.4f} ps")
    assert abs(coarse - fine) <= TOLERANCE


def test_worst_step_difference(grid_corners):
    worst = max(((abs(grid_corners[STEP, table, row, column]
                      - grid_corners[FINE_STEP, table, row, column]), table, row, column)
                 for table in TABLES for row in ROWS for column in (0, 6)))
    difference, table, row, column = worst
    print(f"worst step difference {difference * 1e12:.4f} ps in {table}[{row},{column}]")
    assert difference <= TOLERANCE
