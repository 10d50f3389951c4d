from pathlib import Path

import pytest

from vela import cells, spice
from vela.checks import interpolate, product
from vela.context import context as make_context
from vela.kit import Kit
from vela.liberty import update
from vela.measure import common, delay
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


# data changes against the committed constraint tables


CLOCKED_CELLS = ["sky130_fd_sc_hd__dfxtp_1", "sky130_fd_sc_hd__dfrtp_4", "sky130_fd_sc_hd__sdfxtp_1",
                 "sky130_fd_sc_hd__edfxtp_1", "sky130_fd_sc_hd__dlxtp_1"]
PENDING = ROOT / "signoff" / "pending"


def edge_tables(description, timing_type, left_out):
    """(arc, kind) of every constraint table of that timing_type that the library holds."""
    found = []
    for arc in description.arcs_of("constraint"):
        if arc.timing_type != timing_type:
            continue
        for kind in sorted({f"{edge.edge}_constraint" for edge in arc.edges}):
            key = update.left_out_key(description.cell, CORNER, arc, kind)
            if key not in left_out:
                found.append((arc, kind))
    return found


def worst_constraint(tables, library, related_slew):
    """The largest setup or hold of the tables at that related slew and the data pins' slew."""
    values = []
    for arc, kind in tables:
        axes, table = library.table_of(arc, kind)

        # the grid's ends, read back from the library's digits, may lie a rounding outside
        slew = min(max(related_slew, axes[0][0]), axes[0][-1])
        values.append(interpolate.bilinear(axes[0], axes[1], table, slew, common.DATA_SLEW))
    return max(values)


def data_changes(point):
    """Times of the non-related pins' edges, read back from the PWL sources."""
    changes = []
    for pin, text in point["sources"].items():
        if pin == point["related"]:
            continue
        times = [float(value) for value in text.split()[0::2]]
        changes += [(times[index] + times[index + 1]) / 2 for index in range(1, len(times) - 1, 2)]
    return changes


def related_edges(point):
    text = point["sources"][point["related"]]
    times = [float(value) for value in text.split()[0::2]]
    return [(times[index] + times[index + 1]) / 2 for index in range(1, len(times) - 1, 2)]


@pytest.mark.parametrize("cell", CLOCKED_CELLS)
def test_data_changes_outside_the_committed_setup_and_hold(cell):
    description = cells.read_description(ROOT / "cells" / f"{cell}.toml")
    run = make_context(Kit(), CORNER, cell, "extracted", 1, description=description)
    library = product.LibraryTables(LIBRARY, cell, CORNER)
    left_out = update.left_out_keys(PENDING.read_text())
    loads = common.load_grid(run.header.max_capacitance[cell] * run.header.capacitance_scale)
    checked = 0
    for arc in description.arcs_of("delay"):
        if arc.timing_type not in delay.CLOCKED:
            continue
        active, inactive = ("rising", "falling") if arc.timing_type == "rising_edge" else ("falling", "rising")
        setups = edge_tables(description, f"setup_{active}", left_out)
        holds = edge_tables(description, f"hold_{inactive}", left_out)
        assert setups or holds, f"{cell}: no setup of the {active} or hold of the {inactive} edge"
        for slew in common.slew_grid(common.DELAY_POINTS):
            point = delay.delay_point(run, arc, float(slew), float(loads[0]), "p0_0")
            edges = related_edges(point)
            measured, closing = edges[2::2], edges[1::2]
            for change in data_changes(point):
                following = min(edge for edge in measured if edge > change)
                preceding = max(edge for edge in closing if edge < change)
                if setups:
                    assert following - change > worst_constraint(setups, library, slew)
                if holds:
                    assert change - preceding > worst_constraint(holds, library, slew)
                checked += 1
    assert checked
