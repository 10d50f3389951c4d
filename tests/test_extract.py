import re
import shutil
from collections import Counter
from pathlib import Path

import pytest

from vela.cells import CellListError, read_cell_list
from vela.extract import ExtractError, extract, order_ports, sort_capacitors
import vela.extract
from vela.kit import Kit, KitError
from vela.netlist import read_subcircuit

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
CELL_LIST = ROOT / "cells" / "seq6.txt"
CELLS = read_cell_list(CELL_LIST)


@pytest.fixture(scope="module")
def kit():
    return Kit()


@pytest.fixture(scope="module")
def extracted(kit, tmp_path_factory):
    out = tmp_path_factory.mktemp("extract") / "extracted"
    return extract(kit, CELL_LIST, out=out)


def geometry(devices):
    return Counter(zip(devices["model"], devices["w"].round(6), devices["l"].round(6)))


def test_all_cells_written(extracted):
    assert list(extracted) == CELLS
    assert all(path.is_file() for path in extracted.values())


@pytest.mark.parametrize("cell", CELLS)
def test_devices_match_kit(cell, kit, extracted):
    layout = read_subcircuit(extracted[cell], cell).devices
    schematic = read_subcircuit(kit.cell_netlist, cell).devices
    assert len(layout) == len(schematic)
    assert Counter(layout["model"]) == Counter(schematic["model"])
    assert geometry(layout) == geometry(schematic)


@pytest.mark.parametrize("cell", CELLS)
def test_junction_geometry(cell, extracted):
    devices = read_subcircuit(extracted[cell], cell).devices
    assert (devices[["ad", "as_", "pd", "ps"]] > 0).all().all()


@pytest.mark.parametrize("cell", CELLS)
def test_capacitors(cell, extracted):
    capacitors = read_subcircuit(extracted[cell], cell).capacitors
    assert len(capacitors) > 0
    assert (capacitors["farads"] >= 0).all()
    assert capacitors["farads"].max() > 0


@pytest.mark.parametrize("cell", CELLS)
def test_port_order(cell, kit, extracted):
    ports = read_subcircuit(kit.cell_netlist, cell).ports
    assert read_subcircuit(extracted[cell], cell).ports == ports
    headers = [line for line in extracted[cell].read_text().splitlines()
               if line.lower().startswith(".subckt")]
    assert headers == [f".subckt {cell} {' '.join(ports)}"]


def test_repeatable(kit, extracted, tmp_path):
    cell = CELLS[0]
    again = extract(kit, [cell], out=tmp_path / "extracted")
    assert again[cell].read_bytes() == extracted[cell].read_bytes()


def test_reorder_header():
    path = CASES / "reordered_ports.spice"
    ports = ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
    text = order_ports(path.read_text(), "inverter", ports)
    assert "* ports reordered to the kit netlist's order; Magic wrote VPWR VGND A Y VNB VPB" in text
    assert ".subckt inverter A VGND VNB VPB VPWR Y\n" in text
    assert text.count("\n+") == 0
    assert order_ports(text, "inverter", ports) == text


def test_reorder_header_other_ports():
    text = (CASES / "reordered_ports.spice").read_text()
    with pytest.raises(ExtractError, match="not the kit's ports"):
        order_ports(text, "inverter", ["A", "VGND", "VNB", "VPB", "VPWR", "X"])


def test_sort_capacitors():
    text = sort_capacitors((CASES / "reordered_ports.spice").read_text())
    capacitors = [line for line in text.splitlines() if line.startswith("C")]
    assert capacitors == ["C0 A Y 0.20451f", "C1 Y VGND 0.1f"]
    assert sort_capacitors(text) == text


def test_garbled_cell_list(kit, tmp_path):
    cells = tmp_path / "cells.txt"
    cells.write_text("# two cells\nsky130_fd_sc_hd__dfxtp_1\nsky130_fd_sc_hd__dfxtp 1\n")
    with pytest.raises(CellListError, match=re.escape(f"{cells}:3:")):
        extract(kit, cells, out=tmp_path / "extracted")


def partial_kit(root, link_magic=False):
    """A kit folder under root with the magicrc and the cell netlist and no layouts."""
    real = Kit()
    magic = root / "sky130A" / "libs.tech" / "magic"
    spice = root / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "spice"
    spice.mkdir(parents=True)
    (spice / "sky130_fd_sc_hd.spice").symlink_to(real.cell_netlist)
    if link_magic:
        magic.parent.mkdir(parents=True)
        magic.symlink_to(real.magicrc.parent)
    else:
        magic.mkdir(parents=True)
        shutil.copyfile(real.magicrc, magic / "sky130A.magicrc")
    return Kit("sky130A", root=root)


def test_missing_layout(tmp_path):
    kit = partial_kit(tmp_path / "pdk")
    missing = kit.root / "libs.ref/sky130_fd_sc_hd/mag/sky130_fd_sc_hd__dfxtp_1.mag"
    with pytest.raises(KitError, match=re.escape(str(missing))):
        extract(kit, ["sky130_fd_sc_hd__dfxtp_1"], out=tmp_path / "extracted")


def test_unknown_kit():
    with pytest.raises(KitError, match="nokit"):
        Kit("nokit")


def test_garbled_layout(tmp_path):
    kit = partial_kit(tmp_path / "pdk", link_magic=True)
    cell = "sky130_fd_sc_hd__dfxtp_1"
    layout = kit.root / "libs.ref/sky130_fd_sc_hd/mag" / f"{cell}.mag"
    layout.parent.mkdir(parents=True)
    layout.write_text("magic\ntech sky130A\n<< garbage >>\nrect 0 0 zz\n")
    with pytest.raises(ExtractError, match=cell) as failure:
        extract(kit, [cell], out=tmp_path / "extracted")
    assert "magic log tail" in str(failure.value)
    assert "format error" in str(failure.value)
    assert not (tmp_path / "extracted" / f"{cell}.spice").exists()


def test_magic_missing(kit, tmp_path, monkeypatch):
    monkeypatch.setattr(vela.extract, "MAGIC", "nomagic")
    with pytest.raises(ExtractError, match="nomagic is not on the PATH"):
        extract(kit, [CELLS[0]], out=tmp_path / "extracted")
