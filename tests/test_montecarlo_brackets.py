import math

import pytest

from vela import plan, spice
from vela.context import Context
from vela.extract import extract
from vela.kit import Kit, corner, trimmed_models
from vela.liberty.header import read_header
from vela.measure import common, constraint
from vela.variation.montecarlo import constraint as constraint_samples
from vela.variation.sensitivity.constraint import ConstraintError, Target

CELL = "sky130_fd_sc_hd__dfxtp_1"
CORNER = "tt_025C_1v80"
PS = 1e-12


# the half-width rule


@pytest.mark.parametrize("sigma, width", [(39.9 * PS, 4 * PS), (40.1 * PS, 4.01 * PS)])
def test_half_width_takes_the_larger_either_side_of_40_ps(sigma, width):
    assert constraint_samples.half_width(sigma) == pytest.approx(width, rel=1e-9)


@pytest.mark.parametrize("sigma", [None, "8e-11", True, -1 * PS, 0.0, math.nan, math.inf])
def test_missing_or_garbled_sigma_fails(sigma):
    with pytest.raises(ConstraintError, match="sets no bracket"):
        constraint_samples.half_width(sigma)


# one sample deck in ngspice


@pytest.fixture(scope="module")
def context(tmp_path_factory):
    folder = tmp_path_factory.mktemp("brackets")
    kit = Kit()
    netlist = extract(kit, [CELL], out=folder / "extracted")[CELL]
    return Context(kit=kit, corner=corner(CORNER), cell=CELL, netlist=netlist,
                   models=trimmed_models(kit, CORNER, build=folder),
                   header=read_header(kit.liberty(CORNER), [CELL]), build=folder, workers=1)


def listed_at(context, target, **sigma):
    """The sample targets of a sensitivity result that holds one point with no terms."""
    record = dict(target=target.record(), slopes=[], curvatures=[], **sigma)
    return constraint_samples.sample_targets(context, {"points": [record]}, [], [])


def test_targets_need_the_point_sigma(context):
    slew = common.SLEW_RANGE[0]
    target = Target("setup_rise", (0, 0), (0, 0), slew, slew, 50 * PS)
    listed = listed_at(context, target, sigma=80 * PS)
    assert listed[0]["half_width"] == pytest.approx(8 * PS, rel=1e-9)
    with pytest.raises(ConstraintError, match=r"setup_rise \(0, 0\).*None s sets no bracket"):
        listed_at(context, target)


def test_plan_counts_the_floor_bracket(context):

    # reference, two ends and four halvings of 8 ps down to 0.5 ps
    planned = plan.Planned()
    plan.constraint_validate(context, ["setup_rise"], 2, 50, False, planned)
    assert planned.parts == {"constraint samples": 50 * 2 * (1 + 2 + 4)}


def test_a_missed_prediction_widens_to_the_full_bracket_answer(context):
    slew = common.SLEW_RANGE[0]
    full = constraint.constraint_point(context, "setup_rise", slew, slew)

    # no terms, so the prediction is the target's value, 20 ps on the passing side
    target = Target("setup_rise", (0, 0), (0, 0), slew, slew, full + 20 * PS)
    listed = listed_at(context, target, sigma=10 * PS)
    job = constraint_samples.sample_job(context, [], [], listed, 1, 0)
    assert "set whi = 4e-12" in job.deck
    found = spice.run_jobs([job], context.build, 1)[0]
    assert found[f"{target.key}_held"] == 1
    assert found[f"{target.key}_prediction"] == pytest.approx(full + 20 * PS, abs=1e-15)
    assert found[f"{target.key}_widenings"] > 0
    assert abs(found[f"{target.key}_value"] - full) <= common.RESOLUTION
