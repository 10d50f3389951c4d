import re
from dataclasses import dataclass
from pathlib import Path

VERILOG = "libs.ref/sky130_fd_sc_hd/verilog/sky130_fd_sc_hd.v"

EDGE = {"posedge": "rise", "negedge": "fall"}
SUFFIX = {"posedge": "rising", "negedge": "falling"}

PATH = re.compile(r"^\(\s*(?:(posedge|negedge)\s+)?(\w+)\s*(\+|-)?=>\s*(?:\(\s*(\w+)\s*(\+|-)?:\s*\w+\s*\)|(\w+))\s*\)\s*=")
WIDTH = re.compile(r"^\$width\s*\(\s*(posedge|negedge)\s+(\w+)\s*(?:&&&\s*(\w+))?\s*,")
CHECK = re.compile(r"^\$(setuphold|recrem)\s*\(\s*(posedge|negedge)\s+(\w+)\s*,\s*(posedge|negedge)\s+(\w+)\s*,"
                   r"(?:[^,]*,){3}\s*(\w+)\s*,")


class SpecifyError(Exception):
    pass


@dataclass(frozen=True)
class Check:
    """One arc of a specify block, in the description's terms."""
    pin: str
    related_pin: str
    timing_type: str
    edge: str
    condition: str = ""


def modules(text, cell):
    """The text of every definition of module cell; the kit defines some modules more than once."""
    found = re.findall(rf"^module\s+{re.escape(cell)}\s*\(.*?^endmodule", text, re.MULTILINE | re.DOTALL)
    if not found:
        raise SpecifyError(f"no module {cell}")
    return found


def specify_lines(module):
    blocks = re.findall(r"^\s*specify\s*$(.*?)^\s*endspecify", module, re.MULTILINE | re.DOTALL)
    lines = []
    for block in blocks:
        for line in block.splitlines():
            line = line.split("//", 1)[0].strip()
            if line:
                lines.append(line)
    return lines


def read_line(line, clears):
    """The arcs that one specify line stands for; an unread line is an error."""
    match = PATH.match(line)
    if match:
        edge, related, polarity, output, _, plain = match.groups()
        pin = output or plain
        if edge is None:
            return [Check(pin, related, "combinational", "")]
        if related in clears:
            return [Check(pin, related, clears[related], "")]
        return [Check(pin, related, f"{SUFFIX[edge]}_edge", "")]
    match = WIDTH.match(line)
    if match:
        edge, pin, condition = match.groups()
        return [Check(pin, pin, "min_pulse_width", EDGE[edge], condition or "")]
    match = CHECK.match(line)
    if match:
        kind, first_edge, first, second_edge, second, condition = match.groups()
        if kind == "setuphold":
            return [Check(second, first, f"{name}_{SUFFIX[first_edge]}", EDGE[second_edge], condition)
                    for name in ("setup", "hold")]
        return [Check(first, second, f"{name}_{SUFFIX[second_edge]}", EDGE[first_edge], condition)
                for name in ("recovery", "removal")]
    raise SpecifyError(f"cannot read the specify line {line!r}")


def clear_pins(description):
    """Pins that clear or preset the storage, from its clear and preset functions."""
    attributes = description.storage.get("attributes", {})
    found = {}
    for key in ("clear", "preset"):
        for pin in re.findall(r"\w+", attributes.get(key, "")):
            found[pin] = key
    return found


def read_specify(path, cell, clears=None):
    """Every arc of the cell's specify block, as a set of Check records."""
    path = Path(path)
    if not path.is_file():
        raise SpecifyError(f"{path}: no Verilog file")
    text = path.read_text(errors="replace")
    checks = set()
    for module in modules(text, cell):
        for line in specify_lines(module):
            checks.update(read_line(line, clears or {}))
    if not checks:
        raise SpecifyError(f"{path}: module {cell} has no specify block")
    return checks


def described(description):
    """The description's arcs as Check records without conditions."""
    checks = set()
    for arc in description.arcs:
        edges = [""] if arc.kind == "delay" else [edge.edge for edge in arc.edges]
        checks.update(Check(arc.pin, arc.related_pin, arc.timing_type, edge) for edge in edges)
    return checks


def compare(description, path):
    """Arcs of the specify block missing from the description, and described arcs it lacks."""
    kit = {Check(check.pin, check.related_pin, check.timing_type, check.edge)
           for check in read_specify(path, description.cell, clear_pins(description))}
    have = described(description)
    return sorted(kit - have, key=str), sorted(have - kit, key=str)
