import dataclasses
import os
import re
from pathlib import Path

import pytest

from vela import cells, specify
from vela.checks import criteria
from vela.measure import constraint
from vela.context import context as make_context
from vela.kit import Kit

CELLS = Path(__file__).resolve().parent.parent / "cells"
DESCRIPTIONS = sorted(CELLS.glob("sky130_fd_sc_hd__*.toml"))
CORNER = "tt_025C_1v80"
SLEW = 100e-12


@pytest.fixture(scope="module")
def verilog():
    return Path(os.environ["PDK_ROOT"]) / "sky130A" / specify.VERILOG


def copy(path, folder, text):
    target = Path(folder) / path.name
    target.write_text(text)
    return target


# specify block


@pytest.mark.parametrize("path", DESCRIPTIONS, ids=lambda path: path.stem)
def test_arcs_agree_with_specify(path, verilog):
    missing, extra = specify.compare(cells.read_description(path), verilog)
    assert not missing, f"in the kit's specify block, not in {path.name}: {missing}"
    assert not extra, f"in {path.name}, not in the kit's specify block: {extra}"


@pytest.mark.parametrize("path", DESCRIPTIONS, ids=lambda path: path.stem)
def test_removed_arc_fails(path, verilog, tmp_path):
    text = path.read_text()
    parts = text.split("[[arc]]")
    shorter = copy(path, tmp_path, "[[arc]]".join(parts[:-1]).rstrip() + "\n")
    missing, extra = specify.compare(cells.read_description(shorter), verilog)
    assert missing and not extra


@pytest.mark.parametrize("path", DESCRIPTIONS, ids=lambda path: path.stem)
def test_extra_arc_fails(path, verilog, tmp_path):
    description = cells.read_description(path)
    arc = description.arcs_of("delay")[0]
    longer = copy(path, tmp_path, path.read_text() + f'''
[[arc]]
pin = "{arc.pin}"
related_pin = "{arc.related_pin}"
timing_type = "{'falling_edge' if arc.timing_type == 'rising_edge' else 'rising_edge'}"
timing_sense = "non_unate"
edge = [{{ edge = "rise" }}]
''')
    missing, extra = specify.compare(cells.read_description(longer), verilog)
    assert extra and not missing


def test_garbled_or_missing_verilog_fails(tmp_path):
    cell = DESCRIPTIONS[0].stem
    garbled = tmp_path / "garbled.v"
    garbled.write_text(f"module {cell} (Q, CLK, D);\nspecify\n( posedge CLK =>> Q ) = 0 ;\nendspecify\nendmodule\n")
    with pytest.raises(specify.SpecifyError, match="cannot read"):
        specify.read_specify(garbled, cell)
    other = tmp_path / "other.v"
    other.write_text("module nokit_cell (Q);\nendmodule\n")
    with pytest.raises(specify.SpecifyError, match=f"no module {cell}"):
        specify.read_specify(other, cell)
    empty = tmp_path / "empty.v"
    empty.write_text(f"module {cell} (Q);\nendmodule\n")
    with pytest.raises(specify.SpecifyError, match="no specify block"):
        specify.read_specify(empty, cell)
    with pytest.raises(specify.SpecifyError, match="no Verilog file"):
        specify.read_specify(tmp_path / "missing.v", cell)


# reader


def reads_wrong(path, folder, text, message):
    target = copy(path, folder, text)
    with pytest.raises(cells.DescriptionError, match=message) as error:
        cells.read_description(target)
    assert str(target) in str(error.value)


@pytest.mark.parametrize("path", DESCRIPTIONS[:1], ids=lambda path: path.stem)
def test_reader_refuses_bad_records(path, tmp_path):
    text = path.read_text()
    reads_wrong(path, tmp_path, re.sub(r'^timing_type = .*\n', "", text, count=1, flags=re.MULTILINE),
                "timing_type must be a non-empty string")
    reads_wrong(path, tmp_path, text.replace("[storage]", '[pins.NOPORT]\ndirection = "input"\n\n[storage]'),
                "pin NOPORT is not a port")
    reads_wrong(path, tmp_path, text.replace('criterion = "pushout"', 'criterion = "sideways"', 1),
                "criterion 'sideways' is not one of")
    reads_wrong(path, tmp_path, text.replace('criterion = "pushout"', 'criterion = "glitch"', 1),
                "a glitch criterion has no output edge")


# correct results


@pytest.fixture(scope="module")
def simulated(request):
    kit = Kit()
    results = {}
    for path in DESCRIPTIONS:
        run = make_context(kit, CORNER, path.stem, "extracted", 1,
                           description=cells.read_description(path))
        results[path.stem] = (run, criteria.simulate(run, SLEW))
    return results


@pytest.mark.parametrize("path", DESCRIPTIONS, ids=lambda path: path.stem)
def test_correct_results_match_criteria(path, simulated):
    run, points = simulated[path.stem]
    wrong = [(name, criteria.judge(run, edge, values)) for name, edge, values in points
             if criteria.judge(run, edge, values)]
    assert not wrong


@pytest.mark.parametrize("path", DESCRIPTIONS, ids=lambda path: path.stem)
def test_flipped_criterion_fails(path, simulated):
    run, points = simulated[path.stem]
    for name, edge, values in points:
        if edge.criterion == "pushout":
            flipped = dataclasses.replace(edge, criterion="glitch", output_edge="")
        else:
            flipped = dataclasses.replace(edge, criterion="pushout", output_edge="rise")
        assert criteria.judge(run, flipped, values), f"{name} {edge} passes with its criterion flipped"


def records_of(simulated, family):
    run, points = simulated["sky130_fd_sc_hd__dfrtp_4"]
    found = [(edge, values) for name, edge, values in points if name.startswith(family)]
    assert found, f"dfrtp_4 has no {family} record"
    return run, found


def test_removal_marked_pushout_fails(simulated):
    run, found = records_of(simulated, "removal")
    for edge, values in found:
        for output_edge in ("rise", "fall"):
            marked = dataclasses.replace(edge, criterion="pushout", output_edge=output_edge)
            assert criteria.judge(run, marked, values)


def test_recovery_marked_glitch_fails(simulated):
    run, found = records_of(simulated, "recovery")
    for edge, values in found:
        assert criteria.judge(run, dataclasses.replace(edge, criterion="glitch", output_edge=""), values)


# test view of a scan flip-flop


SCAN = CELLS / "sky130_fd_sc_hd__sdfxtp_1.toml"


def test_scan_cell_writes_its_test_view():
    from vela.liberty import writer
    view = writer.test_view(cells.read_description(SCAN))
    assert view["storage"]["attributes"] == {"clocked_on": "CLK", "next_state": "D"}
    kinds = {pin["name"]: pin["attributes"].get("signal_type") for pin in view["pins"]}
    assert kinds == {"CLK": None, "D": None, "SCD": '"test_scan_in"', "SCE": '"test_scan_enable"',
                     "Q": '"test_scan_out"'}
    assert writer.test_view(cells.read_description(CELLS / "sky130_fd_sc_hd__dfxtp_1.toml")) is None


@pytest.mark.parametrize("change, message", [
    ('signal_type = { SCD = "test_scan_in", SCE = "test_scan_enable", Q = "test_scan_out" }',
     "signal_type must name the scan pins"),
    ('signal_type = { SCD = "scan_in", SCE = "test_scan_enable", Q = "test_scan_out" }',
     "signal_type 'scan_in' of SCD"),
    ('signal_type = { SCX = "test_scan_in", SCE = "test_scan_enable", Q = "test_scan_out" }',
     "SCX is not a pin"),
])
def test_garbled_test_view_fails(tmp_path, change, message):
    text = SCAN.read_text()
    line = 'signal_type = { SCD = "test_scan_in", SCE = "test_scan_enable", Q = "test_scan_out" }'
    replaced = text.replace(line, "signal_type = {}" if change == line else change)
    with pytest.raises(cells.DescriptionError, match=message):
        cells.read_description(copy(SCAN, tmp_path, replaced))


# stored value before a constrained edge


ENABLE = CELLS / "sky130_fd_sc_hd__edfxtp_1.toml"


def source_levels(text, vdd):
    """The levels of a PWL source in time order, as 0 and 1."""
    values = [float(value) for value in text.split()[1::2]]
    levels = [round(value / vdd) for value in values]
    return [level for index, level in enumerate(levels) if index == 0 or level != levels[index - 1]]


@pytest.mark.parametrize("table, d_levels, de_levels", [
    ("DE_CLK_setup_fall_D1", [0, 1], [1, 0]),
    ("DE_CLK_setup_rise_D0", [1, 0], [1, 0, 1]),
    ("DE_CLK_hold_fall_D1", [0, 1], [1, 0, 1, 0]),
])
def test_enable_edges_store_their_value_first(simulated, table, d_levels, de_levels):
    run, _ = simulated[ENABLE.stem]
    arc, edge = constraint.find_record(run.description, table)
    settings = constraint.constraint_settings(run, arc, edge, SLEW, SLEW)
    assert source_levels(settings["sources"]["D"], run.vdd) == d_levels
    assert source_levels(settings["sources"]["DE"], run.vdd) == de_levels


def test_stored_value_must_be_a_level(tmp_path):
    text = ENABLE.read_text().replace("stored = 0", "stored = 2", 1)
    with pytest.raises(cells.DescriptionError, match="stored must be 0 or 1"):
        cells.read_description(copy(ENABLE, tmp_path, text))


# latch and clock gate


LATCH = CELLS / "sky130_fd_sc_hd__dlxtp_1.toml"
GATE = CELLS / "sky130_fd_sc_hd__dlclkp_2.toml"
GATE_TABLE = 'table = "L L : - : L, L H : - : H, H - : - : N"'


def test_statetable_gives_enable_and_data_in():
    description = cells.read_description(GATE)
    assert description.attributes == {"enable": "!CLK", "data_in": "GATE"}
    assert description.storage_clock == "CLK" and description.storage_inputs == ("GATE",)
    assert description.stored_output("GCLK", 1) == 1 and description.stored_output("GCLK", 0) == 0
    assert not description.follows_while_open("GCLK")
    assert cells.read_description(LATCH).follows_while_open("Q")


@pytest.mark.parametrize("change, message", [
    ('table = "L L : - : L, L H : -, H - : - : N"', "cannot read the row"),
    ('table = "L L : - : H, L H : - : H, H - : - : N"', "must take the level of one input"),
    ('table = "L L : - : L, L H : - : H"', "CLK&!GATE matches 0 rows"),
    ('table = "L L : - : L, L H : - : H, H - : - : N, H H : - : N"', "CLK&GATE matches 2 rows"),
    ('table = "L L : - : L, L H : - : H, H - : - : X"', "cannot read the row"),
    ('table = ""', "table must be a non-empty string"),
])
def test_garbled_statetable_fails(tmp_path, change, message):
    reads_wrong(GATE, tmp_path, GATE.read_text().replace(GATE_TABLE, change), message)


def test_clock_gate_pins_and_kind_are_checked(tmp_path):
    text = GATE.read_text()
    reads_wrong(GATE, tmp_path, text.replace('variables = ["M0"]', 'variables = ["M1"]'),
                "M1 is not an internal pin")
    reads_wrong(GATE, tmp_path, text.replace('"latch_posedge"', '"latch_sideways"'),
                "clock_gating_integrated_cell 'latch_sideways' is not one of")
    reads_wrong(LATCH, tmp_path, LATCH.read_text().replace('data_in = "D"\n', ""),
                "data_in must be a non-empty string")


def test_leakage_states_follow_an_open_latch():
    latch = [cells.when(state) for state in cells.read_description(LATCH).leakage_states()]
    assert latch == ["GATE&D&Q", "GATE&!D&!Q", "!GATE&D&Q", "!GATE&D&!Q", "!GATE&!D&Q", "!GATE&!D&!Q"]
    gate = {cells.when(state) for state in cells.read_description(GATE).leakage_states()}
    assert gate == {"CLK&!GATE&!GCLK", "!CLK&GATE&!GCLK", "CLK&GATE&GCLK", "!CLK&!GATE&!GCLK",
                    "CLK&GATE&!GCLK", "CLK&!GATE&GCLK"}


def test_combinational_arc_holds_the_side_pins(simulated):
    from vela.measure import delay
    run, _ = simulated[LATCH.stem]
    arc = run.description.arcs_of("delay")[0]
    point = delay.delay_point(run, arc, SLEW, 1e-15, "p0_0")
    assert source_levels(point["sources"]["D"], run.vdd) == [0, 1, 0]
    assert source_levels(point["sources"]["GATE"], run.vdd) == [1]
    assert [(edge["related"], edge["output"]) for edge in point["edges"]] == [("rise", "rise"), ("fall", "fall")]
    inverted = dataclasses.replace(arc, timing_sense="negative_unate")
    point = delay.delay_point(run, inverted, SLEW, 1e-15, "p0_0")
    assert source_levels(point["sources"]["D"], run.vdd) == [1, 0, 1]
    for sense in ("non_unate", ""):
        with pytest.raises(Exception, match="timing_sense must be one of"):
            delay.delay_point(run, dataclasses.replace(arc, timing_sense=sense), SLEW, 1e-15, "p0_0")
    split = dataclasses.replace(arc, edges=(arc.edges[0], dataclasses.replace(arc.edges[1], side={"GATE": 0})))
    with pytest.raises(Exception, match="more than one side state"):
        delay.delay_point(run, split, SLEW, 1e-15, "p0_0")


def test_latch_setup_pushes_out_the_data_delay(simulated):
    run, _ = simulated[LATCH.stem]
    arc, edge = constraint.find_record(run.description, "setup_rise")
    settings = constraint.constraint_settings(run, arc, edge, SLEW, SLEW)
    assert (settings["reference_pin"], settings["reference_edge"], settings["follows"]) == ("D", "rise", "-1")
    arc, edge = constraint.find_record(run.description, "hold_rise")
    settings = constraint.constraint_settings(run, arc, edge, SLEW, SLEW)
    change = [float(value) for value in settings["sources"]["D"].split()[::2]][2]
    assert settings["settled"] > change
    gate, _ = simulated[GATE.stem]
    arc, edge = constraint.find_record(gate.description, "setup_rise")
    settings = constraint.constraint_settings(gate, arc, edge, SLEW, SLEW)
    assert (settings["reference_pin"], settings["reference_edge"], settings["follows"]) == ("CLK", "rise", "0")


def test_gated_clock_pulse_times_its_first_edge(simulated):
    from vela.measure import pulse
    found = {}
    for stem in (GATE.stem, "sky130_fd_sc_hd__dfxtp_1"):
        run, _ = simulated[stem]
        for table, _, arc, edge in pulse.pulse_records(run.description):
            if edge.edge == "fall":
                settings = pulse.pulse_settings(run, arc, edge, SLEW)
                found[(stem, tuple(edge.side.items()))] = (settings["follows"], settings["reference_edge"],
                                                           settings["glitch"])
    assert found[(GATE.stem, (("GATE", 0),))] == ("0", "fall", True)
    assert found[(GATE.stem, (("GATE", 1),))] == ("1", "rise", False)
    assert {value for key, value in found.items() if key[0] != GATE.stem} == {("1", "rise", False)}
