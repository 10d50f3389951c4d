import json
from pathlib import Path
from types import SimpleNamespace

import pytest

from vela import cli
from vela.context import partial_problem
from vela.measure import common
from vela.variation.sensitivity import constraint as constraint_sensitivity

ROOT = Path(__file__).parents[1]
CELL = "sky130_fd_sc_hd__dfrtp_4"
CORNER = "tt_025C_1v80"
FIT = ROOT / "reports" / "pelgrom" / CORNER / "fit.json"
REMOVAL = 289.631e-12


def partial(netlist, measured=None):
    slews = [float(value) for value in common.constraint_grid(common.CONSTRAINT_POINTS)]
    return {"cell": CELL, "corner": CORNER, "netlist": str(netlist), "written_by": "vela spot",
            "slews": [float(value) for value in common.slew_grid(common.DELAY_POINTS)],
            "loads": [float(value) for value in common.load_grid(500e-15)], "constraint_slews": slews,
            "measured": measured or {"removal_rise": [{"position": [0, 0], "value": REMOVAL}]}}


@pytest.fixture
def stubbed(tmp_path, monkeypatch):
    """vela constraint-sigma with --point alone, its context and sensitivity run replaced."""
    netlist = tmp_path / "extracted" / f"{CELL}.spice"
    netlist.parent.mkdir()
    netlist.write_text("* stub\n")
    folder = tmp_path / "out" / CORNER
    folder.mkdir(parents=True)
    calls = []

    def context(kit, corner_name, cell, choice, jobs, description=None):
        return SimpleNamespace(cell=cell, corner=SimpleNamespace(name=corner_name), netlist=netlist,
                               description=description)

    def constraint_sigma_step(ctx, result, fit, folder, points, against=None, chosen=None):
        calls.append((ctx.cell, result, chosen))

    monkeypatch.setattr(cli, "CELLS_FOLDER", ROOT / "cells")
    monkeypatch.setattr(cli, "context", context)
    monkeypatch.setattr(cli, "constraint_sigma_step", constraint_sigma_step)
    words = ["constraint-sigma", "-i", str(tmp_path / "out"), "--fit", str(FIT)]
    return SimpleNamespace(words=words, path=folder / f"{CELL}.partial.json", netlist=netlist, calls=calls)


def run(stubbed, point, capsys):
    status = cli.main(stubbed.words + ["--point", point])
    return status, capsys.readouterr()


def test_measured_point_runs_from_the_fresh_value(stubbed, capsys):
    stubbed.path.write_text(json.dumps(partial(stubbed.netlist)))
    status, printed = run(stubbed, f"{CELL}:removal_rising:0,0", capsys)
    assert status == 0, printed.err
    [(cell, result, chosen)] = stubbed.calls
    assert cell == CELL and chosen == [("removal_rise", (0, 0))]
    [target] = constraint_sensitivity.targets(result, "validation", ["removal_rise"], None, chosen)
    assert target.value == REMOVAL and target.position == (0, 0)
    assert target.related == target.constrained == result["constraint_slews"][0]


def test_missing_partial_result_is_one_line_with_status_2(stubbed, capsys):
    status, printed = run(stubbed, f"{CELL}:removal_rising:0,0", capsys)
    assert status == 2
    lines = printed.err.splitlines()
    assert len(lines) == 1 and "partial.json missing" in lines[0] and "vela spot --results" in lines[0]
    assert stubbed.calls == []


@pytest.mark.parametrize("text, message", [
    ("{not json", "not JSON"),
    ("[]", "not an object"),
    (lambda good: dict(good, cell="sky130_fd_sc_hd__dfxtp_1"), "not sky130_fd_sc_hd__dfrtp_4"),
    (lambda good: dict(good, netlist="elsewhere.spice"), "measured on elsewhere.spice"),
    (lambda good: dict(good, constraint_slews=[5e-12, "a"]), "constraint_slews"),
    (lambda good: dict(good, measured={}), "no measured constraint points"),
    (lambda good: dict(good, measured={"removal_rise": [{"position": [0, 9], "value": REMOVAL}]}),
     "no position"),
    (lambda good: dict(good, measured={"removal_rise": [{"position": [0, 0], "value": "290p"}]}),
     "is not a number"),
])
def test_garbled_partial_result_is_one_line_with_status_2(stubbed, capsys, text, message):
    if callable(text):
        text = json.dumps(text(partial(stubbed.netlist)))
    stubbed.path.write_text(text)
    status, printed = run(stubbed, f"{CELL}:removal_rising:0,0", capsys)
    assert status == 2
    lines = printed.err.splitlines()
    assert len(lines) == 1 and message in lines[0]
    assert stubbed.calls == []


@pytest.mark.parametrize("point", [f"{CELL}:removal_rising:2,2", f"{CELL}:setup_rising:0,0"])
def test_point_outside_the_measured_points_is_refused(stubbed, capsys, point):
    stubbed.path.write_text(json.dumps(partial(stubbed.netlist)))
    status, printed = run(stubbed, point, capsys)
    assert status == 2
    lines = printed.err.splitlines()
    assert len(lines) == 1 and "holds fresh values at removal_rise (0, 0)" in lines[0]
    assert stubbed.calls == []


def test_targets_refuse_a_point_that_the_partial_result_lacks(tmp_path):
    result = partial(tmp_path / "cell.spice")
    with pytest.raises(constraint_sensitivity.ConstraintError, match=r"removal_rise at \(8, 8\): not measured"):
        constraint_sensitivity.targets(result, "validation", ["removal_rise"])


def test_constraint_sigma_needs_cells_or_points(stubbed, capsys):
    assert cli.main(stubbed.words) == 2
    assert "give --cells, --point or both" in capsys.readouterr().err


def test_partial_result_checked_against_the_run(tmp_path):
    netlist = tmp_path / "cell.spice"
    run_context = SimpleNamespace(cell=CELL, corner=SimpleNamespace(name=CORNER), netlist=netlist)
    assert partial_problem(partial(netlist), run_context) is None
    assert "not sky130_fd_sc_hd__dfrtp_4 at ff_n40C_1v95" in partial_problem(
        partial(netlist), SimpleNamespace(cell=CELL, corner=SimpleNamespace(name="ff_n40C_1v95"),
                                          netlist=netlist))
