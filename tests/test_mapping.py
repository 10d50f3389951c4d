import re
from pathlib import Path

import pytest

from vela import cli
from vela.cells import read_cell_list
from vela.checks import mapping

ROOT = Path(__file__).resolve().parents[1]
LIBRARY = ROOT / "lib" / "vela_sky130_fd_sc_hd__tt_025C_1v80.lib"
SIX = read_cell_list(ROOT / "cells" / "seq6.txt")


def run_map(tmp_path, library):
    try:
        return cli.main(["map", "--library", str(library), "--design", str(ROOT / "sta" / "pipeline.v"),
                         "--cells", str(ROOT / "cells" / "seq6.txt"), "--out", str(tmp_path / "paths")])
    except SystemExit as error:
        return error.code


def without_cell(text, cell):
    """A library text with one cell group cut out."""
    start = text.index(f'cell ("{cell}")')
    start = text.rindex("\n", 0, start) + 1
    end = re.compile(r"^    }\n", re.MULTILINE).search(text, start).end()
    return text[:start] + text[end:]


def test_design_maps_onto_every_cell_of_the_library(tmp_path, capsys):
    assert run_map(tmp_path, LIBRARY) == 0
    out = capsys.readouterr().out
    assert all(f"| {cell} |" in out for cell in SIX)


def test_netlist_lacking_a_held_cell_fails():
    counts = {cell: 1 for cell in SIX if cell != "sky130_fd_sc_hd__dlxtp_1"}
    assert mapping.missing_cells(counts, SIX, SIX) == ["sky130_fd_sc_hd__dlxtp_1"]
    assert mapping.missing_cells(counts, [cell for cell in SIX if "dlxtp" not in cell], SIX) == []
    assert mapping.missing_cells({cell: 1 for cell in SIX}, SIX, SIX) == []


def test_a_cell_that_the_library_lacks_is_not_required(tmp_path, capsys):
    library = tmp_path / LIBRARY.name
    library.write_text(without_cell(LIBRARY.read_text(), "sky130_fd_sc_hd__dlclkp_2"))
    assert run_map(tmp_path, library) == 0
    assert "sky130_fd_sc_hd__dlclkp_2" not in capsys.readouterr().out


def test_a_planted_unmapped_cell_fails(tmp_path, monkeypatch, capsys):
    real = mapping.run_yosys

    def lose_latch(*arguments):
        return re.sub(r"sky130_fd_sc_hd__dlxtp_1 ", "nokit_latch ", real(*arguments))

    monkeypatch.setattr(mapping, "run_yosys", lose_latch)
    code = run_map(tmp_path, LIBRARY)
    assert code == "vela map: " + f"{LIBRARY} holds sky130_fd_sc_hd__dlxtp_1, which the mapped netlist lacks"


@pytest.mark.parametrize("text, message", [(None, "missing"), ("library (x) {\n}\n", "no cell group")])
def test_missing_or_garbled_library_fails(tmp_path, capsys, text, message):
    library = tmp_path / LIBRARY.name
    if text is not None:
        library.write_text(text)
    assert run_map(tmp_path, library) == 2
    assert message in capsys.readouterr().err


def test_yosys_error_fails(tmp_path, capsys):
    design = tmp_path / "broken.v"
    design.write_text("module pipeline (input a;\n")
    code = cli.main(["map", "--library", str(LIBRARY), "--design", str(design), "--out", str(tmp_path / "paths")])
    assert code == 2 and "yosys failed" in capsys.readouterr().err
