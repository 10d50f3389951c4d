import numpy as np
import pytest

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
