import re
from pathlib import Path

import pytest

from vela import cli
from vela.cells import read_cell_list
from vela.checks import mapping, spef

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


# SPEF and SDF of the mapped netlist


def test_spef_capacitance_of_the_gated_clock_is_its_pins_and_wire(tmp_path):
    assert run_map(tmp_path, LIBRARY) == 0
    text = (tmp_path / "paths" / "tt_025C_1v80" / "mapped.v").read_text()
    design, ports, instances = spef.read_netlist(text)
    capacitances = spef.pin_capacitances(LIBRARY, 1e-12)
    nets, total = spef.net_capacitances(ports, instances, capacitances)
    gated = next(net for net, connected in nets.items() if any(pin == "GCLK" for _, pin, _ in connected))

    # summed here: four dfxtp_1 clock pins, the gate's output, and a wire of 1 fF and 0.5 fF a pin
    clock = capacitances["sky130_fd_sc_hd__dfxtp_1"]["CLK"]
    assert len(nets[gated]) == 5
    assert total[gated] == pytest.approx(4 * clock + 1e-15 + 5 * 0.5e-15, rel=1e-9)
    assert f"*D_NET {gated} {total[gated] * 1e12:.6g}" in (tmp_path / "paths" / "tt_025C_1v80" / "mapped.spef").read_text()


def test_planted_spef_net_that_the_netlist_lacks_fails(tmp_path):
    assert run_map(tmp_path, LIBRARY) == 0
    folder = tmp_path / "paths" / "tt_025C_1v80"
    text = (folder / "mapped.spef").read_text()
    planted = folder / "planted.spef"
    planted.write_text(text + "\n*D_NET nokit_net 0.001\n*CONN\n*P nokit_net I\n*CAP\n1 nokit_net 0.001\n*END\n")
    with pytest.raises(spef.SpefError, match="OpenSTA complained"):
        spef.run_sta(LIBRARY, folder / "mapped.v", "pipeline", planted, folder / "planted.sdf", folder / "planted.log")
    spef.run_sta(LIBRARY, folder / "mapped.v", "pipeline", folder / "mapped.spef", folder / "again.sdf",
                 folder / "again.log")


def test_garbled_netlist_or_library_fails(tmp_path):
    library = tmp_path / "empty.lib"
    library.write_text("library (x) {\n}\n")
    with pytest.raises(spef.SpefError, match="no module"):
        spef.read_netlist("wire a;\n")
    with pytest.raises(spef.SpefError, match="no instance"):
        spef.read_netlist("module pipeline(a);\n  input a;\nendmodule\n")
    with pytest.raises(spef.SpefError, match="no cell group"):
        spef.pin_capacitances(library, 1e-12)
    library.write_text("library (x) {\n")
    with pytest.raises(spef.SpefError, match="does not parse"):
        spef.pin_capacitances(library, 1e-12)
    _, ports, instances = spef.read_netlist("module top(a);\n  input a;\n  nokit_cell u (\n    .A(a)\n  );\nendmodule\n")
    with pytest.raises(spef.SpefError, match="no cell nokit_cell"):
        spef.net_capacitances(ports, instances, {"other": {}})
