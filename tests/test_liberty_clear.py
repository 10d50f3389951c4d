import copy
import json
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from vela import cells
from vela.kit import Kit
from vela.liberty import writer
from vela.liberty.header import read_header
from vela.liberty.readback import text

CASES = Path(__file__).parent / "cases"
CELLS = Path(__file__).resolve().parent.parent / "cells"
CELL = "sky130_fd_sc_hd__dfrtp_4"
CORNER = "tt_025C_1v80"


@pytest.fixture(scope="module")
def description():
    return cells.read_description(CELLS / f"{CELL}.toml")


@pytest.fixture(scope="module")
def result(description):
    """dfxtp_1's stored figures under dfrtp_4's table names, with the clear arc unmeasured."""
    stored = json.loads((CASES / "dfxtp_1_result.json").read_text())
    made = copy.deepcopy(stored)
    made["cell"] = CELL
    tables = stored["constraint"]
    made["constraint"].update(recovery_rise=tables["setup_rise"], removal_rise=tables["hold_rise"],
                              RESET_B_RESET_B_pulse_low=tables["pulse_low"])
    for edge in ("rise", "fall"):
        made["capacitance"][f"RESET_B_{edge}"] = stored["capacitance"][f"D_{edge}"]
        made["input_energy"][f"RESET_B_{edge}"] = stored["input_energy"][f"D_{edge}"]
    made["leakage"] = [{"when": cells.when(state), "power": 1e-11} for state in description.leakage_states()]
    made["unmeasured"] = ["Q clear RESET_B"]
    return made


@pytest.fixture(scope="module")
def cell(result, description):
    kit = Kit()
    header = read_header(kit.liberty(CORNER))
    area = writer.cell_area(kit.path(f"libs.ref/{kit.library}/lef/{kit.library}.lef"), CELL)
    group = writer.cell_group(result, header, area, description=description)
    library = writer.library("vela_test", header, [group.rstrip("\n")], result["slews"], "test library")
    return parse_liberty(library).get_groups("cell", CELL)[0]


def timing_groups(cell, pin):
    return [(text(group["related_pin"]), text(group["timing_type"]), group)
            for group in cell.get_groups("pin", pin)[0].get_groups("timing")]


def test_flip_flop_with_clear(cell):
    group = cell.get_groups("ff")[0]
    assert text(group["clear"]) == "!RESET_B"
    assert text(group["clocked_on"]) == "CLK"
    assert text(group["next_state"]) == "D"


def test_timing_groups_of_each_pin(cell):
    assert [(related, kind) for related, kind, _ in timing_groups(cell, "D")] == [
        ("CLK", "setup_rising"), ("CLK", "hold_rising")]
    for _, _, group in timing_groups(cell, "D"):
        assert text(group["when"]) == "RESET_B"
        assert text(group["sdf_cond"]) == "RESET_B === 1'b1"
    assert [(related, kind) for related, kind, _ in timing_groups(cell, "RESET_B")] == [
        ("CLK", "recovery_rising"), ("CLK", "removal_rising"), ("RESET_B", "min_pulse_width")]
    pulse = timing_groups(cell, "RESET_B")[2][2]
    assert pulse.get_groups("fall_constraint") and not pulse.get_groups("rise_constraint")
    assert [(related, kind) for related, kind, _ in timing_groups(cell, "CLK")] == [("CLK", "min_pulse_width")]


def test_unmeasured_clear_arc_is_not_written(cell):
    assert [(related, kind) for related, kind, _ in timing_groups(cell, "Q")] == [("CLK", "rising_edge")]


def test_twelve_leakage_states_none_cleared_with_q_high(cell):
    states = [text(group["when"]) for group in cell.get_groups("leakage_power")]
    assert len(states) == 12
    assert not [state for state in states if "!RESET_B" in state and "!Q" not in state]


def test_internal_power_and_capacitance_of_reset(cell):
    reset = cell.get_groups("pin", "RESET_B")[0]
    assert float(reset["rise_capacitance"]) > 0 and float(reset["fall_capacitance"]) > 0
    assert reset.get_groups("internal_power")
