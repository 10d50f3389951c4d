import itertools
from dataclasses import dataclass, field


class NotBuilt(Exception):
    pass


@dataclass(frozen=True)
class FlipFlop:
    cell: str
    clock: str
    data: str
    output: str
    ports: tuple
    next_state: str
    inputs: tuple = field(default=())

    @property
    def storage(self):
        return {"group": "ff", "variables": ("IQ", "IQ_N"),
                "attributes": {"clocked_on": self.clock, "next_state": self.next_state}}

    @property
    def function(self):
        return "IQ"

    def leakage_states(self):
        """Every (clock, data, output) level combination, in the order written."""
        states = []
        for clock, data, output in itertools.product((1, 0), repeat=3):
            states.append({self.clock: clock, self.data: data, self.output: output})
        return states


CELLS = {
    "sky130_fd_sc_hd__dfxtp_1": FlipFlop(
        cell="sky130_fd_sc_hd__dfxtp_1", clock="CLK", data="D", output="Q",
        ports=("CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q"), next_state="D",
        inputs=("CLK", "D")),
}


def cell_arcs(cell):
    if cell not in CELLS:
        raise NotBuilt(f"{cell} is not characterised yet; it stands in signoff/pending")
    return CELLS[cell]


def when(state):
    return "&".join(pin if level else f"!{pin}" for pin, level in state.items())
