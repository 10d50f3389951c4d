from pathlib import Path

import pytest

from vela import cells, spice
from vela.checks import interpolate, product
from vela.context import context as make_context
from vela.kit import Kit
from vela.measure import common
from vela.measure.common import pwl
from vela.spice import DECKS, Job, number

ROOT = Path(__file__).resolve().parent.parent
CORNER = "tt_025C_1v80"
LIBRARY = ROOT / "lib" / f"vela_sky130_fd_sc_hd__{CORNER}.lib"
CELL = "sky130_fd_sc_hd__edfxtp_1"
PS = 1e-12
FF = 1e-15

# D settles this long before the measured edge, well past the cell's setup of about 0.33 ns
LEAD = 1.5e-9


@pytest.fixture(scope="module")
def run():
    return make_context(Kit(), CORNER, CELL, "extracted", 1,
                        description=cells.read_description(ROOT / "cells" / f"{CELL}.toml"))


def settled_fall(run, slew, load):
    """CLK to Q fall with Q stored high and D low long before the capture edge, DE high."""
    clock_ramp = run.ramp(slew)
    data_ramp = run.ramp(common.DATA_SLEW)
    store = 0.1e-9 + clock_ramp / 2
    release = store + 1e-9
    measured = release + 0.5e-9 + LEAD
    change = measured - LEAD
    stop = measured + common.settle(clock_ramp, load)
    point = dict(key="p0_0", slew=number(slew), load=number(load), stop=number(stop),
                 related="CLK", output="Q",
                 sources={"CLK": pwl(0, [(store, 1, clock_ramp), (release, 0, clock_ramp),
                                         (measured, 1, clock_ramp)], run.vdd),
                          "D": pwl(1, [(change, 0, data_ramp)], run.vdd),
                          "DE": pwl(1, [], run.vdd)},
                 edges=[dict(name="fall", related="rise", output="fall", after=number(change),
                             first=number(run.level(80)), second=number(run.level(20)),
                             window=(number(measured - clock_ramp / 2), number(stop)))])
    deck = DECKS.get_template("delay.sp.j2").render(
        **run.common("settled data", point["sources"], {"Q": point["load"]}),
        related="CLK", output="Q", half=number(run.half), points=[point])
    job = Job(f"{CELL}-settled-fall", deck, ["p0_0_fall_delay"])
    return spice.run_jobs([job], run.build, 1)[0]["p0_0_fall_delay"]


@pytest.fixture(scope="module")
def committed(run):
    arc = run.description.arcs_of("delay")[0]
    return product.LibraryTables(LIBRARY, CELL, CORNER).delay(arc, "cell_fall")


@pytest.mark.parametrize("slew, load", [(None, None), (8.0 * PS, 0.81 * FF)],
                         ids=["first grid point", "off the grid"])
def test_clock_to_q_fall_matches_a_run_with_data_settled(run, committed, slew, load):
    axes, values = committed
    if slew is None:
        slew, load = float(axes[0][0]), float(axes[1][0])
    direct = settled_fall(run, slew, load)
    table = interpolate.bilinear(axes[0], axes[1], values, slew, load)
    assert abs(table - direct) <= max(0.05 * direct, 2 * PS), (
        f"{CELL} cell_fall at {slew / PS:.1f} ps, {load / FF:.2f} fF: library {table / PS:.1f} ps, "
        f"direct {direct / PS:.1f} ps")
