import shutil
from pathlib import Path

import pytest

from vela import cli
from vela.cells import describe
from vela.checks import spot
from vela.context import Context, partial_problem
from vela.extract import extract
from vela.kit import Kit, corner, trimmed_models
from vela.liberty import update
from vela.liberty.header import read_header

ROOT = Path(__file__).parents[1]
CELL = "sky130_fd_sc_hd__dfxtp_1"
CORNER = "tt_025C_1v80"
LIBRARY = ROOT / "lib" / f"vela_sky130_fd_sc_hd__{CORNER}.lib"


def spot_named(kind, timing_type):
    found = [item for item in spot.spots(describe(CELL, ROOT / "cells"))
             if item.kind == kind and item.arc.timing_type == timing_type]
    assert len(found) == 1
    return found[0]


def test_every_table_of_the_description_has_one_spot():
    found = spot.spots(describe(CELL, ROOT / "cells"))
    assert sorted((item.arc.timing_type, item.kind) for item in found) == sorted(
        [("rising_edge", kind) for kind in ("cell_rise", "rise_transition", "cell_fall", "fall_transition")]
        + [(timing_type, f"{edge}_constraint") for timing_type in ("setup_rising", "hold_rising",
                                                                    "min_pulse_width")
           for edge in ("rise", "fall")])


@pytest.mark.parametrize("committed, fresh, passed", [
    (100e-12, 100.99e-12, True),
    (100e-12, 101.01e-12, False),
    (100e-12, 98.99e-12, False),
    (10e-12, 10.49e-12, True),
    (10e-12, 10.51e-12, False),
    (10e-12, 9.49e-12, False),
])
def test_tolerance_is_one_percent_or_half_a_picosecond(committed, fresh, passed):
    row = spot.judge(spot_named("cell_rise", "rising_edge"), committed, fresh, [5e-12], [5e-12])
    assert row["passed"] is passed


def test_axis_other_than_the_grid_fails():
    row = spot.judge(spot_named("cell_rise", "rising_edge"), 100e-12, 100e-12, [5e-12, 1e-15],
                     [5e-12, 0.5e-15])
    assert not row["passed"] and "index_2" in row["reason"]


def test_committed_values_read_in_seconds():
    library, units = spot.read_library(LIBRARY)
    value, axes = spot.committed(library, units, spot_named("rise_constraint", "setup_rising"))
    assert value == pytest.approx(73.662e-12, abs=1e-15)
    assert axes == pytest.approx([5e-12, 5e-12])


def test_table_missing_from_the_library_fails(tmp_path):
    text = LIBRARY.read_text()
    start = text.index('cell ("sky130_fd_sc_hd__dfxtp_1")')
    cell = dict(update.split_library(text)[1])["sky130_fd_sc_hd__dfxtp_1"]
    assert cell.count('timing_type : "hold_rising";') == 1
    path = tmp_path / LIBRARY.name
    path.write_text(text[:start] + text[start:].replace(
        cell.strip(), cell.strip().replace('timing_type : "hold_rising";', 'timing_type : "hold_falling";'), 1))
    library, units = spot.read_library(path)
    with pytest.raises(spot.SpotError, match="missing from the library"):
        spot.committed(library, units, spot_named("rise_constraint", "hold_rising"))


def test_garbled_library_fails(tmp_path):
    path = tmp_path / LIBRARY.name
    text = LIBRARY.read_text()
    path.write_text(text[:text.rindex("\n", 0, 20000) + 1])
    with pytest.raises(spot.SpotError, match="never closed|ends inside"):
        spot.read_library(path)


def test_no_cell_to_check_says_so_and_passes(tmp_path, capsys):
    cells = tmp_path / "cells"
    cells.mkdir()
    shutil.copy(ROOT / "cells" / "seq6.txt", cells)
    shutil.copy(ROOT / "cells" / f"{CELL}.toml", cells)
    assert cli.main(["spot", "--cells", str(cells / "seq6.txt"), "--skip", CELL,
                     "--against", str(LIBRARY)]) == 0
    printed = capsys.readouterr().out
    assert "no described cell" in printed and "no table to check" in printed
    assert "skipped sky130_fd_sc_hd__dfrtp_4: not described" in printed


@pytest.fixture(scope="module")
def extracted_context(tmp_path_factory):
    kit = Kit()
    folder = tmp_path_factory.mktemp("spot")
    netlist = extract(kit, [CELL], out=folder / "extracted")[CELL]
    return Context(kit=kit, corner=corner(CORNER), cell=CELL, netlist=netlist,
                   models=trimmed_models(kit, CORNER, build=folder),
                   header=read_header(kit.liberty(CORNER), [CELL]), build=folder, workers=2,
                   description=describe(CELL, ROOT / "cells"))


def test_fresh_runs_equal_the_committed_library(extracted_context):
    chosen = [spot_named("cell_rise", "rising_edge"), spot_named("fall_constraint", "setup_rising")]
    rows, transients, partial = spot.check(extracted_context, LIBRARY, chosen)
    assert [row["passed"] for row in rows] == [True, True], spot.report(rows)
    assert transients > 2

    # the bisected table goes into the partial result, which reads back for this cell
    assert partial["measured"] == {"setup_fall": [{"position": [0, 0], "value": rows[1]["fresh"]}]}
    assert partial["constraint_slews"][0] == spot.first_point(extracted_context)[2]
    assert partial_problem(partial, extracted_context) is None
