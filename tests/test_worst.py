import numpy as np
import pytest

from vela import cells
from vela.cells import Arc, Description, Edge
from vela.measure import constraint, pulse


def description(arcs):
    pins = {"CLK": {"direction": "input", "clock": True}, "D": {"direction": "input"},
            "S": {"direction": "input"}, "Q": {"direction": "output", "function": "IQ"}}
    return Description(cell="nokit_cell", ports=("CLK", "D", "S", "Q"), pins=pins,
                       storage={"group": "ff", "variables": ["IQ", "IQ_N"],
                                "attributes": {"clocked_on": "CLK", "next_state": "D"}},
                       arcs=tuple(arcs), leakage_pins=("CLK", "D", "Q"))


SETUP = Arc(pin="D", related_pin="CLK", timing_type="setup_rising", edges=(
    Edge("rise", {"S": 0}, "pushout", "rise"), Edge("rise", {"S": 1}, "pushout", "rise"),
    Edge("fall", {"S": 0}, "pushout", "fall")))
PULSE = Arc(pin="CLK", related_pin="CLK", timing_type="min_pulse_width", edges=(
    Edge("rise", {"D": 1}, "pushout", "rise"), Edge("rise", {"D": 0}, "pushout", "fall")))


@pytest.mark.parametrize("order", [(1, 2), (2, 1)])
def test_worst_side_state_is_the_largest_in_either_order(order):
    first = np.array([[10.0, -5.0], [3.0, 7.0]]) * order[0]
    second = np.array([[10.0, -5.0], [3.0, 7.0]]) * order[1]
    second[0, 1] = -1.0
    tables = {"setup_rise_S0": first, "setup_rise_S1": second, "setup_fall": first}
    worst = constraint.worst(tables, description([SETUP]))
    assert np.array_equal(worst["setup_rise"], np.maximum(first, second))
    assert np.array_equal(worst["setup_fall"], first)


@pytest.mark.parametrize("order", [(4.0, 6.0), (6.0, 4.0)])
def test_widest_pulse_over_side_states_in_either_order(order):
    table = np.array([[order[0], order[1]], [order[1] + 1, order[0]]])
    widest = pulse.widest({"pulse_high": table}, description([SETUP, PULSE]))
    assert widest["pulse_high"].ravel().tolist() == [max(order), max(order[1] + 1, order[0])]
    assert np.array_equal(widest["pulse_high_each"], table)


def test_written_tables_name_the_worst_of_several_side_states():
    written = constraint.written_tables(description([SETUP]))
    assert written == [("setup_rise", ["setup_rise_S0", "setup_rise_S1"]), ("setup_fall", ["setup_fall"])]


@pytest.mark.parametrize("values, state", [((3.0, 4.0), "setup_rise_S1"), ((4.0, 3.0), "setup_rise_S0"),
                                           ((4.0, 4.0), "setup_rise_S0")])
def test_setter_is_the_larger_side_state_in_either_order(values, state):
    found = dict(zip(("setup_rise_S0", "setup_rise_S1"), values))
    assert constraint.setter(description([SETUP]), "setup_rise", found.get) == state


def test_setter_of_a_single_state_is_its_table():
    assert constraint.setter(description([SETUP]), "setup_fall", {}.get) == "setup_fall"


def test_setter_of_an_unknown_table_fails():
    with pytest.raises(Exception, match="no constrained edge makes the table hold_rise"):
        constraint.setter(description([SETUP]), "hold_rise", {}.get)


def test_worst_table_finds_its_first_record():
    arc, edge = constraint.find_record(description([SETUP]), "setup_rise")
    assert (arc.pin, edge.edge, edge.side) == ("D", "rise", {"S": 0})


SCAN = Description(
    cell="nokit_scan", ports=("CLK", "D", "SCD", "SCE", "Q"),
    pins={"CLK": {"direction": "input", "clock": True}, "D": {"direction": "input"},
          "SCD": {"direction": "input"}, "SCE": {"direction": "input"},
          "Q": {"direction": "output", "function": "IQ"}},
    storage={"group": "ff", "variables": ["IQ", "IQ_N"],
             "attributes": {"clocked_on": "CLK", "next_state": "(D&!SCE) | (SCD&SCE)"}},
    arcs=(Arc(pin="Q", related_pin="CLK", timing_type="rising_edge", edges=(Edge("rise"),)),),
    leakage_pins=("CLK", "D", "Q"))


@pytest.mark.parametrize("side, output_edge", [({"D": 1, "SCE": 0, "SCD": 0}, "rise"),
                                               ({"D": 0, "SCE": 0, "SCD": 0}, "fall")])
def test_pulse_starts_from_levels_that_store_the_other_value(side, output_edge):
    arc = Arc(pin="CLK", related_pin="CLK", timing_type="min_pulse_width",
              edges=(Edge("rise", side, "pushout", output_edge),))
    first = pulse.first_levels(SCAN, arc, arc.edges[0])
    stored = 1 if output_edge == "rise" else 0
    known = dict(first, IQ=stored, IQ_N=1 - stored)
    assert set(first) == set(side)
    assert cells.evaluate(SCAN.storage["attributes"]["next_state"], known) == 1 - stored
    assert cells.evaluate(SCAN.storage["attributes"]["next_state"], dict(side, IQ=0, IQ_N=1)) == stored
