import re
from pathlib import Path

import pytest

from vela.kit import Kit
from vela.netlist import NetlistError, read_subcircuit, spice_number

CASES = Path(__file__).parent / "cases"


@pytest.mark.parametrize("text, value", [
    ("0.20451f", 0.20451e-15),
    ("420000u", 0.42),
    ("1e+06u", 1.0),
    ("150000U", 0.15),
    ("2meg", 2e6),
    ("3k", 3e3),
    ("5m", 5e-3),
    ("7n", 7e-9),
    ("8p", 8e-12),
    ("10fF", 1e-14),
    ("0", 0.0),
    (".5", 0.5),
])
def test_spice_number(text, value):
    assert spice_number(text) == pytest.approx(value, rel=1e-12)


def test_spice_number_garbled():
    with pytest.raises(ValueError, match="1.x0"):
        spice_number("1.x0")


def test_continuation_lines():
    netlist = read_subcircuit(CASES / "continuation.spice", "two_inverters")
    assert netlist.ports == ["A", "Y", "VGND", "VNB", "VPB", "VPWR"]
    devices = netlist.devices
    assert list(devices["name"]) == ["X0", "X1"]
    assert list(devices["model"]) == ["sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt"]
    assert list(devices["w"]) == pytest.approx([0.42, 1.0])
    assert list(devices["l"]) == pytest.approx([0.15, 0.15])
    assert list(devices["nf"]) == [1, 2]
    assert devices[["ad", "as_", "pd", "ps"]].isna().all().all()
    assert netlist.capacitors.empty


def test_magic_style():
    netlist = read_subcircuit(CASES / "magic_style.spice", "inverter")
    assert netlist.ports == ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
    pfet = netlist.devices.set_index("name").loc["X1"]
    assert (pfet["drain"], pfet["gate"], pfet["source"], pfet["bulk"]) == ("Y", "A", "VPWR", "VPB")
    assert (pfet["w"], pfet["l"]) == pytest.approx((1.0, 0.15))
    assert (pfet["ad"], pfet["as_"], pfet["pd"], pfet["ps"]) == pytest.approx((0.26, 0.135, 2.52, 1.27))
    capacitors = netlist.capacitors
    assert list(capacitors["name"]) == ["C0", "C1", "C2"]
    assert list(capacitors["farads"]) == pytest.approx([0.20451e-15, 0.0, 1.49072e-15])
    assert tuple(capacitors.iloc[0][["node1", "node2"]]) == ("A", "Y")


def test_kit_netlist():
    netlist = read_subcircuit(Kit().cell_netlist, "sky130_fd_sc_hd__dfxtp_1")
    assert netlist.ports == ["CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q"]
    assert len(netlist.devices) == 24
    assert netlist.devices["w"].min() == pytest.approx(0.36)
    assert netlist.devices["w"].max() == pytest.approx(1.0)
    assert set(netlist.devices["l"].round(6)) == {0.15}


@pytest.mark.parametrize("case, line", [("garbled_device.spice", 4), ("garbled_value.spice", 5)])
def test_garbled_device_line(case, line):
    path = CASES / case
    with pytest.raises(NetlistError, match=re.escape(f"{path}:{line}:")):
        read_subcircuit(path, "inverter")


def test_missing_subcircuit():
    path = CASES / "magic_style.spice"
    with pytest.raises(NetlistError, match=re.escape(f"{path}: no subcircuit nosuchcell")):
        read_subcircuit(path, "nosuchcell")


def test_missing_file(tmp_path):
    with pytest.raises(NetlistError, match="netlist missing"):
        read_subcircuit(tmp_path / "none.spice", "inverter")
