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
CELL = "sky130_fd_sc_hd__dlxtp_1"
PS = 1e-12

# GATE stays open this long before it closes, and the reference D edge lies in its middle
OPEN = 2.4e-9
PASSING = 0.8e-9
FAILING = -0.4e-9

DECK = """* {{ cell }} D edge against the closing GATE edge, {{ corner }}
{% include "cell.sp.j2" %}
.control
set numdgt=12
tran {{ step }} {{ stop }}
meas tran late find v(Q) at={{ late }}
meas tran final find v(Q) at={{ stop_before }}
let vela_late = late
let vela_final = final
print vela_late vela_final
{% if reference %}
meas tran crossing when v(Q)={{ half }} {{ edge }}=1 td={{ after }}
let vela_crossing = crossing
print vela_crossing
{% endif %}
.endc
.end
"""


@pytest.fixture(scope="module")
def run():
    return make_context(Kit(), CORNER, CELL, "extracted", 1,
                        description=cells.read_description(ROOT / "cells" / f"{CELL}.toml"))


def gate_edges(run, related_slew):
    """GATE open from the operating point, closing and opening once, then the closing edge timed."""
    ramp = run.ramp(related_slew)
    span = common.settle(ramp, common.CONSTRAINT_LOAD)
    start = ramp / 2 + common.STARTUP
    opening = start + span
    closing = opening + OPEN
    return [(start, 0, ramp), (opening, 1, ramp), (closing, 0, ramp)], opening, closing


def transient(run, related_slew, constrained_slew, edge, data_time, limit=None):
    """One run with a D edge at data_time; Q at the limit and at the end, and Q's crossing time."""
    edges, opening, closing = gate_edges(run, related_slew)
    new = 1 if edge == "rise" else 0
    stop = closing + 2e-9
    sources = {"GATE": pwl(1, edges, run.vdd),
               "D": pwl(1 - new, [(data_time, new, run.ramp(constrained_slew))], run.vdd)}
    deck = DECKS.from_string(DECK).render(
        **run.common("latch setup", sources, {"Q": number(common.CONSTRAINT_LOAD)}),
        half=number(run.half), edge=edge, after=number(data_time), late=number(limit or stop / 2),
        stop=number(stop), stop_before=number(stop - 1e-12), reference=limit is None)
    expect = ["late", "final"] + (["crossing"] if limit is None else [])
    name = f"{CELL}-latch-setup-{edge}-{data_time * 1e15:.0f}"
    return spice.run_jobs([Job(name, deck, expect)], run.build, 1)[0]


def direct_setup(run, related_slew, constrained_slew, edge):
    """Bisection to 0.5 ps of the D edge before the closing edge at which D to Q pushes out by 10%."""
    _, opening, closing = gate_edges(run, related_slew)
    reference_time = (opening + closing) / 2
    reference = transient(run, related_slew, constrained_slew, edge, reference_time)["crossing"] - reference_time
    new = 1 if edge == "rise" else 0

    def passes(setup):
        data_time = closing - setup
        values = transient(run, related_slew, constrained_slew, edge, data_time,
                           data_time + (1 + common.PUSHOUT) * reference)
        crossed = values["late"] > run.half if new else values["late"] < run.half
        settled = abs(values["final"] - new * run.vdd) <= common.GLITCH * run.vdd
        return crossed and settled

    high, low = PASSING, FAILING
    assert passes(high) and not passes(low)
    while high - low > common.RESOLUTION:
        middle = (high + low) / 2
        if passes(middle):
            high = middle
        else:
            low = middle
    return high


@pytest.fixture(scope="module")
def committed(run):
    arc, = [arc for arc in run.description.arcs_of("constraint") if arc.timing_type == "setup_falling"]
    tables = product.LibraryTables(LIBRARY, CELL, CORNER)
    return {edge: tables.table_of(arc, f"{edge}_constraint") for edge in ("rise", "fall")}


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("slews", [None, (15.4 * PS, 15.4 * PS)], ids=["first grid point", "off the grid"])
def test_setup_matches_a_reference_far_from_both_gate_edges(run, committed, edge, slews):
    axes, values = committed[edge]
    related_slew, constrained_slew = slews or (float(axes[0][0]), float(axes[1][0]))
    direct = direct_setup(run, related_slew, constrained_slew, edge)
    table = interpolate.bilinear(axes[0], axes[1], values, related_slew, constrained_slew)
    assert abs(table - direct) <= max(0.05 * abs(direct), 2 * PS), (
        f"{CELL} setup_falling {edge}_constraint at {related_slew / PS:.1f}, {constrained_slew / PS:.1f} ps: "
        f"library {table / PS:.1f} ps, direct {direct / PS:.1f} ps")
