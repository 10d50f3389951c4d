from pathlib import Path

import pytest

from vela import spice
from vela.cells import describe
from vela.checks import criteria
from vela.context import context as make_context
from vela.kit import Kit
from vela.measure import common, constraint
from vela.netlist import read_subcircuit
from vela.variation import transistors
from vela.variation.sensitivity import constraint as constraint_sensitivity

CASES = Path(__file__).parent / "cases"
FIT = CASES / "sensitivity_fit_synthetic.json"
CELL = "sky130_fd_sc_hd__dlclkp_2"
CORNER = "tt_025C_1v80"
SLEW = common.SLEW_RANGE[0]
PS = 1e-12


@pytest.fixture(scope="module")
def run(tmp_path_factory):
    return make_context(Kit(), CORNER, CELL, "extracted", 2, build=tmp_path_factory.mktemp("clock_gate"),
                        description=describe(CELL))


def outputs_at(run, table, x):
    """GCLK's levels with the moving edge placed at x, as the correct-results deck measures them."""
    arc, edge = constraint.find_record(run.description, table)
    settings = dict(constraint.constraint_settings(run, arc, edge, SLEW, SLEW), passing=x)
    job = criteria.correct_job(run, [(table, edge, settings)])
    result = spice.run_jobs([job], run.build, 1)[0]
    return {field: result[f"p0_{field}"] for field in criteria.FIELDS}


def test_setup_bisection_rejects_a_runt_pulse(run):
    value = constraint.constraint_point(run, "setup_fall", SLEW, SLEW)

    # GATE falling just before CLK rises leaves a runt GCLK pulse that ends low
    low, high = run.level(100 * common.GLITCH), run.level(100 * (1 - common.GLITCH))
    runts = []
    for step in (1, 2, 4, 8, 16):
        levels = outputs_at(run, "setup_fall", value - step * PS)
        if low < levels["high"] < high and levels["end"] < low:
            runts.append(step)
    assert runts, "no runt GCLK pulse short of the setup found"

    # the setup found lies on the passing side of every runt, and a point at it is quiet
    levels = outputs_at(run, "setup_fall", value)
    assert levels["high"] < low and levels["end"] < low


def test_hold_of_a_rising_gate_keeps_the_input_stage(run):
    fit = transistors.read_fit(FIT, CORNER)
    parameters = transistors.cell_parameters(run.kit, CORNER, run.netlist, CELL, fit)
    parameters, _ = transistors.threshold_gains(run.kit, CORNER, run.models, run.build, parameters)
    devices = read_subcircuit(run.netlist, CELL).devices
    stage = set(devices[devices["gate"] == "GATE"]["name"])
    chosen = [parameter for parameter in parameters if parameter.device in stage]
    assert len(chosen) == 2
    value = constraint.constraint_point(run, "hold_rise", SLEW, SLEW)
    target = constraint_sensitivity.Target("hold_rise", (0, 0), (0, 0), SLEW, SLEW, value)
    record = constraint_sensitivity.run_point(run, target, chosen, {})

    # no output edge at the nominal point, so nothing is screened and every shift is searched
    assert record["kind"] != "pushout" and not record["screen"]
    entries = [record["parameters"][str(parameter.index)] for parameter in chosen]
    assert all(entry["how"] == "searched" and not entry["screened"] for entry in entries)
    moved = [entry for entry in entries
             if max(abs(entry["plus"]["change"]), abs(entry["minus"]["change"])) > 2 * common.RESOLUTION]
    assert moved, [(entry["plus"]["change"], entry["minus"]["change"]) for entry in entries]
