import dataclasses
import json
from pathlib import Path

import numpy as np
import pytest

from vela import cells
from vela.checks import clear, crosscheck, product
from vela.context import context as make_context
from vela.kit import Kit
from vela.liberty import writer
from vela.liberty.header import read_header

ROOT = Path(__file__).resolve().parent.parent
CORNER = "tt_025C_1v80"
LIBRARY = ROOT / "lib" / f"vela_sky130_fd_sc_hd__{CORNER}.lib"
LATCH = "sky130_fd_sc_hd__dlxtp_1"
CLEARED = "sky130_fd_sc_hd__dfrtp_4"


def cell_context(cell):
    return make_context(Kit(), CORNER, cell, "extracted", 1,
                        description=cells.read_description(ROOT / "cells" / f"{cell}.toml"))


def related_arc(description, related):
    found = [arc for arc in description.arcs_of("delay") if arc.related_pin == related]
    assert len(found) == 1
    return found[0]


def test_every_delay_arc_of_an_output_has_its_energy_group():
    tables = product.LibraryTables(LIBRARY, LATCH, CORNER)
    description = cell_context(LATCH).description
    for arc in description.arcs_of("delay"):
        for edge in ("rise", "fall"):
            axes, values = tables.energy(arc, edge)
            delay_axes, _ = tables.delay(arc, f"cell_{edge}")
            assert all(np.array_equal(one, other) for one, other in zip(axes, delay_axes))
            assert np.all(values > 0)


def test_latch_gate_energy_against_the_capture_deck():
    run = cell_context(LATCH)
    arc = related_arc(run.description, "GATE")
    tables = product.LibraryTables(LIBRARY, LATCH, CORNER)
    (slews, loads), rise = tables.energy(arc, "rise")
    _, fall = tables.energy(arc, "fall")
    row, column = crosscheck.energy_point(dict(slews=slews, loads=loads, output_energy={"rise": rise}), run.vdd)
    points, job = crosscheck.output_energy_job(run, slews[row], loads[column])
    held, results = crosscheck.run(run, [crosscheck.hold_job(run), job])
    powers = crosscheck.hold_figures(run, held)
    seconds = crosscheck.output_seconds(run, points, results, loads[column], powers)
    for edge, values in (("rise", rise), ("fall", fall)):
        assert crosscheck.within(values[row, column], seconds[edge], crosscheck.ENERGY_BOUND), (
            f"{LATCH} Q {edge}_power related to GATE at ({row}, {column}): library "
            f"{values[row, column] * 1e15:.3f} fJ, capture deck {seconds[edge] * 1e15:.3f} fJ")



def test_an_output_edge_measured_in_two_side_states_is_refused():
    result = json.loads((ROOT / "tests" / "cases" / "dfxtp_1_result.json").read_text())
    description = cells.describe(result["cell"])
    arc = description.arcs_of("delay")[0]
    twice = dataclasses.replace(arc, edges=(cells.Edge("rise", {"D": 1}), cells.Edge("rise", {"D": 0})))
    changed = dataclasses.replace(description, arcs=tuple(twice if item == arc else item
                                                          for item in description.arcs))
    result["output_energy"] = {"rise_D1": result["output_energy"]["rise"],
                               "rise_D0": result["output_energy"]["rise"]}
    result["delay"].update({f"{kind}_{side}": result["delay"][kind] for kind in ("cell_rise", "rise_transition")
                            for side in ("D1", "D0")})
    header = read_header(Kit().liberty(CORNER), [result["cell"]])
    with pytest.raises(writer.LibertyError, match="one table an edge"):
        writer.cell_group(result, header, 1.0, description=changed)


def test_clear_arc_has_its_energy_group():
    description = cell_context(CLEARED).description
    arc = related_arc(description, "RESET_B")
    tables = product.LibraryTables(LIBRARY, CLEARED, CORNER)
    axes, values = tables.energy(arc, "fall")
    delay_axes, _ = tables.delay(arc, "cell_fall")
    assert all(np.array_equal(one, other) for one, other in zip(axes, delay_axes))
    assert np.all(values > 0)


def test_clear_energy_against_the_clear_deck():
    run = cell_context(CLEARED)
    tables = product.LibraryTables(LIBRARY, CLEARED, CORNER)
    rows = [row for row in clear.check(run, tables) if row["kind"] == "energy"]
    assert [row["figure"] for row in rows] == ["RESET_B to Q fall_power"]
    assert rows[0]["passed"], rows[0]
