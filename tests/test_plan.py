import json
import math

import pytest

from vela import cli, plan, usage
from vela.cells import describe
from vela.checks import offgrid, product
from vela.context import Context
from vela.extract import extract
from vela.kit import Kit, corner, trimmed_models
from vela.liberty.header import read_header
from vela.checks import spot
from vela.measure import common, constraint
from vela.variation import transistors
from vela.variation.sensitivity import delay as delay_sensitivity

CELL = "sky130_fd_sc_hd__dfxtp_1"
CORNER = "tt_025C_1v80"
FIT = f"reports/pelgrom/{CORNER}/fit.json"
PS = 1e-12


def status(words):
    try:
        return cli.main(words)
    except SystemExit as error:
        return error.code if isinstance(error.code, int) else 1


# one bisection counted from its bracket


def test_bisection_of_a_counted_bracket():

    # 3 ns at 0.5 ps is 6000 resolutions, 13 halvings
    assert constraint.bisection_transients("pushout", 3000 * PS, 0.5 * PS) == 1 + 2 + 13
    assert constraint.bisection_transients("glitch", 3000 * PS, 0.5 * PS) == 2 + 13


def test_bisection_just_past_a_power_of_two():
    assert constraint.bisection_transients("glitch", 64 * 0.5 * PS, 0.5 * PS) == 2 + 6
    assert constraint.bisection_transients("glitch", 64.01 * 0.5 * PS, 0.5 * PS) == 2 + 7


@pytest.mark.parametrize("width", [0.0, -1 * PS, math.nan])
def test_bisection_of_a_garbled_bracket_fails(width):
    with pytest.raises(Exception):
        constraint.bisection_transients("pushout", width, 0.5 * PS)


def test_planned_part_refuses_a_garbled_count():
    planned = plan.Planned()
    planned.add("delay", 3)
    planned.add("delay", 4)
    assert planned.transients == 7
    for count in (-1, 2.5, None):
        with pytest.raises(plan.PlanError):
            planned.add("delay", count)


# one bisection in ngspice against its plan


@pytest.fixture(scope="module")
def context(tmp_path_factory):
    folder = tmp_path_factory.mktemp("plan")
    kit = Kit()
    netlist = extract(kit, [CELL], out=folder / "extracted")[CELL]
    return Context(kit=kit, corner=corner(CORNER), cell=CELL, netlist=netlist,
                   models=trimmed_models(kit, CORNER, build=folder),
                   header=read_header(kit.liberty(CORNER), [CELL]), build=folder, workers=1,
                   description=describe(CELL))


def test_isolated_bisection_runs_its_planned_transients(context):
    slew = common.SLEW_RANGE[0]
    arc, edge = constraint.find_record(context.description, "setup_rise")
    settings = constraint.constraint_settings(context, arc, edge, slew, slew)
    row = constraint.search_row(context, "setup_rise", "direct", [settings], [(0, 0)], [None])
    point = constraint.run_rows(context, [row], 1)[0][0]
    assert point["widenings"] == 0
    assert point["transients"] == constraint.planned_transients([row])


def test_nominal_plan_equals_the_full_bracket_run_of_the_bench(context):

    # reports/bench.md: the 'before' row, where every bisection started from its full
    # bracket, ran 5953 transients for dfxtp_1 at tt_025C_1v80
    planned = plan.Planned()
    plan.nominal(context, planned)
    assert planned.transients - planned.parts["off the grid"] == 5953

    # two points off the grid of each of the four tables, each from its full bracket of 17
    assert planned.parts["off the grid"] == 8 * 17


def test_screening_plan_counts_every_transient_of_its_decks(context):
    fit = transistors.read_fit(FIT, CORNER)
    parameters = transistors.cell_parameters(context.kit, CORNER, context.netlist, CELL, fit)
    slews, loads, _ = spot.grids(context)
    planned = plan.Planned()
    plan.sensitivity(context, len(parameters), delay_sensitivity.SAMPLES, planned, "screening")
    chosen = delay_sensitivity.chosen_points("screening", len(slews), len(loads))
    _, jobs = delay_sensitivity.point_jobs(context, parameters, slews, loads, chosen)
    centre = (slews[len(slews) // 2], loads[len(loads) // 2])
    samples = delay_sensitivity.monte_carlo_jobs(context, parameters, *centre, delay_sensitivity.SAMPLES,
                                                 delay_sensitivity.SEED)
    assert planned.parts == {"sensitivity": common.analyses(jobs, "tran"),
                             "second simulation": common.analyses(samples, "tran")}

    # the grid runs the same decks at every point
    grid = plan.Planned()
    plan.sensitivity(context, len(parameters), delay_sensitivity.SAMPLES, grid)
    assert grid.parts["sensitivity"] * len(chosen) == planned.parts["sensitivity"] * len(slews) * len(loads)


# plans beside the steps


def step_record(costs, order, name):
    costs.mkdir(parents=True, exist_ok=True)
    (costs / f"{order:02d}-{usage.slug(name)}.json").write_text(json.dumps(
        {"name": name, "wall": 1.0, "runs": 2, "cached": 0, "transients": 10, "seconds": 60.0,
         "apart": False, "exit": 0}))


def test_budget_sets_each_step_beside_its_plan(tmp_path, capsys):
    costs = tmp_path / "costs"
    step_record(costs, 1, "char")
    step_record(costs, 2, "pytest")
    usage.write_plan(costs, "char", {"delay": 12})
    usage.write_plan(costs, "pytest", {}, "python is not a VELA command")
    assert status(["budget", "--costs", str(costs), "--budget", "10", "--planned"]) == 0
    printed = capsys.readouterr().out
    assert "| char | 1 | 2 | 0 | 12 | 10 |" in printed
    assert "none counted, python is not a VELA command" in printed
    assert "planned: 12 transients, with none counted for pytest" in printed


def test_budget_fails_on_a_missing_or_other_plan(tmp_path):
    costs = tmp_path / "costs"
    step_record(costs, 1, "char")
    arguments = ["budget", "--costs", str(costs), "--budget", "10", "--planned"]
    assert status(arguments) == 1
    usage.write_plan(costs, "other", {"delay": 12})
    assert status(arguments) == 1


def test_budget_fails_on_a_garbled_plan(tmp_path):
    costs = tmp_path / "costs"
    step_record(costs, 1, "char")
    usage.write_plan(costs, "char", {"delay": 12})
    path = next((costs / "plan").glob("01-*.json"))
    path.write_text(json.dumps({"name": "char", "parts": {"delay": -3}, "reason": ""}))
    assert status(["budget", "--costs", str(costs), "--budget", "10", "--planned"]) == 1


def test_plan_of_other_commands_and_garbled_lines(tmp_path, capsys):
    costs = str(tmp_path / "costs")
    assert status(["plan", "--costs", costs, "pending", "--", "cat", "signoff/pending"]) == 0
    assert "none counted, cat is not a VELA command" in capsys.readouterr().out
    assert status(["plan", "--costs", costs, "empty", "--"]) == 2
    assert status(["plan", "--costs", costs, "garbled", "--", "vela", "char", "--nokit-option"]) == 2


# the off-grid step, from the committed library


def listed(tmp_path, cell, others=()):
    """A cell list with one described cell and an empty result folder."""
    cells = tmp_path / "cells" / "list.txt"
    cells.parent.mkdir()
    cells.write_text("".join(f"{name}\n" for name in (cell, *others)))
    (cells.parent / f"{cell}.toml").write_text(describe(cell).path.read_text())
    (tmp_path / "out" / CORNER).mkdir(parents=True)
    return cells


def test_offgrid_plan_counts_the_bisections_of_the_library_check(tmp_path, monkeypatch, capsys):
    cell = "sky130_fd_sc_hd__dfrtp_4"
    cells = listed(tmp_path, cell, ["sky130_fd_sc_hd__dlxtp_1"])
    library = f"lib/vela_sky130_fd_sc_hd__{CORNER}.lib"
    costs = tmp_path / "costs"
    assert status(["plan", "--costs", str(costs), "off the grid", "--", "vela", "offgrid", "-i",
                   str(tmp_path / "out"), "--cells", str(cells), "--library", library]) == 0
    planned = json.loads(next((costs / "plan").glob("01-*.json")).read_text())["parts"]
    capsys.readouterr()

    # the rows that the check would run, each from its full bracket
    ran = []
    monkeypatch.setattr(offgrid.constraint, "run_rows",
                        lambda context, rows, workers=None: ran.extend(rows) or [[{"value": 0.0}]] * len(rows))
    ctx = cli.context(Kit(), CORNER, cell, "extracted", 1, describe(cell, cells.parent))
    left_out = cli.left_out_tables(ctx.description, CORNER)
    rows = offgrid.check_library(ctx, product.LibraryTables(library, cell, CORNER), left_out)
    assert left_out == set()

    # two points a table, but five for the setup of a falling D, which took one in as a grid point
    assert len(rows) == 21 and len(ran) == 25
    assert planned == {"bisections": constraint.planned_transients(ran)}


@pytest.mark.parametrize("library", [None, "garbled", "missing"])
def test_offgrid_plan_of_a_library_cell_fails_without_its_library(tmp_path, capsys, library):
    cells = listed(tmp_path, "sky130_fd_sc_hd__dfrtp_4")
    command = ["plan", "--costs", str(tmp_path / "costs"), "off the grid", "--", "vela", "offgrid", "-i",
               str(tmp_path / "out"), "--cells", str(cells)]
    if library == "garbled":
        path = tmp_path / f"vela_sky130_fd_sc_hd__{CORNER}.lib"
        path.write_text('library ("vela") { cell ("x") { pin ("D") {')
        command += ["--library", str(path)]
    elif library == "missing":
        command += ["--library", str(tmp_path / "none.lib")]
    assert status(command) == 1
    assert len(capsys.readouterr().err.strip().splitlines()) == 1
