import re
import subprocess
from pathlib import Path

from vela.checks import validation
from vela.liberty.readback import text

# lumped wire estimate of a net: a fixed part and a part for each pin it connects
WIRE_BASE = 1e-15
WIRE_PER_PIN = 0.5e-15
TIMEOUT = 300

MODULE = re.compile(r"^module\s+(\w+)\s*\((.*?)\);", re.MULTILINE | re.DOTALL)
DECLARATION = re.compile(r"^\s*(input|output)\s+(?:\[(\d+):(\d+)\]\s+)?(\w+)\s*;", re.MULTILINE)
INSTANCE = re.compile(r"^\s*(\w+)\s+(\\?\S+)\s*\((.*?)\);", re.MULTILINE | re.DOTALL)
CONNECTION = re.compile(r"\.(\w+)\(([^()]*)\)")


class SpefError(Exception):
    pass


def read_netlist(text):
    """(module, ports with directions, instances as (cell, name, {pin: net})) of a mapped netlist."""
    module = MODULE.search(text)
    if not module:
        raise SpefError("no module in the mapped netlist")
    ports = {}
    for direction, high, low, name in DECLARATION.findall(text):
        if high:
            for bit in range(int(low), int(high) + 1):
                ports[f"{name}[{bit}]"] = direction
        else:
            ports[name] = direction
    instances = []
    for cell, name, body in INSTANCE.findall(text[module.end():]):
        if cell in ("input", "output", "wire", "assign", "endmodule"):
            continue
        pins = {pin: net.strip() for pin, net in CONNECTION.findall(body)}
        if not pins:
            raise SpefError(f"instance {name} of {cell} connects no pin")
        instances.append((cell, name.lstrip("\\"), pins))
    if not instances:
        raise SpefError("the mapped netlist has no instance")
    return module.group(1), ports, instances


def pin_capacitances(library, unit):
    """Each cell's input pin capacitances in farads, from a Liberty file whose load unit is unit farads."""
    try:
        parsed = validation.read_library(library)
    except validation.ValidationError as error:
        raise SpefError(str(error)) from None
    capacitances = {}
    for cell in parsed.get_groups("cell"):
        capacitances[text(cell.args[0])] = {
            text(pin.args[0]): float(pin["capacitance"]) * unit for pin in cell.get_groups("pin")
            if text(pin["direction"]) == "input" and pin["capacitance"] is not None}
    if not capacitances:
        raise SpefError(f"{library}: no cell group")
    return capacitances


def net_capacitances(ports, instances, capacitances):
    """(pins of each net, lumped capacitance in farads): input pins of the cells plus the wire."""
    nets, loads = {}, {}
    for port, direction in ports.items():
        nets.setdefault(port, []).append((None, port, "I" if direction == "input" else "O"))
    for cell, name, pins in instances:
        if cell not in capacitances:
            raise SpefError(f"{name}: the library has no cell {cell}")
        for pin, net in pins.items():
            nets.setdefault(net, []).append((name, pin, "I" if pin in capacitances[cell] else "O"))
            loads[net] = loads.get(net, 0.0) + capacitances[cell].get(pin, 0.0)
    total = {net: loads.get(net, 0.0) + WIRE_BASE + WIRE_PER_PIN * len(connected)
             for net, connected in nets.items()}
    return nets, total


def spef_text(design, nets, total):
    """A SPEF of lumped net capacitances in picofarads."""
    lines = ['*SPEF "IEEE 1481-1998"', f'*DESIGN "{design}"', '*DATE ""', '*VENDOR "vela"', '*PROGRAM "vela paths"',
             '*VERSION "1"', '*DESIGN_FLOW "NETLIST_TYPE_VERILOG"', "*DIVIDER /", "*DELIMITER :",
             "*BUS_DELIMITER [ ]", "*T_UNIT 1 NS", "*C_UNIT 1 PF", "*R_UNIT 1 OHM", "*L_UNIT 1 HENRY", "",
             "*PORTS"]
    lines += [f"{net} {kind}" for net, connected in nets.items() for name, pin, kind in connected if name is None]
    for net, connected in nets.items():
        lines += ["", f"*D_NET {net} {total[net] * 1e12:.6g}", "*CONN"]
        for name, pin, kind in connected:
            lines.append(f"*P {net} {'I' if kind == 'I' else 'O'}" if name is None else f"*I {name}:{pin} {kind}")
        name, pin, _ = connected[0]
        node = net if name is None else f"{name}:{pin}"
        lines += ["*CAP", f"1 {node} {total[net] * 1e12:.6g}", "*END"]
    return "\n".join(lines) + "\n"


STA_SCRIPT = """read_liberty {library}
read_verilog {netlist}
link_design {design}
set sta_preset_clear_arcs_enabled 1
puts "vela: sta_preset_clear_arcs_enabled $sta_preset_clear_arcs_enabled"
read_spef {spef}
create_clock -name clk -period 10 [get_ports clk]
set_input_transition 0.05 [all_inputs]
write_sdf -no_timestamp {sdf}
read_sdf {sdf}
puts "vela: read back {sdf}"
"""


def run_sta(library, netlist, design, spef, sdf, log):
    """OpenSTA reads the library, netlist and SPEF, writes the SDF and reads it back; its log must
    hold no warning or error."""
    script = Path(log).with_suffix(".tcl")
    script.write_text(STA_SCRIPT.format(library=library, netlist=netlist, design=design, spef=spef, sdf=sdf))
    try:
        done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True,
                              text=True, timeout=TIMEOUT)
    except FileNotFoundError:
        raise SpefError("sta is not on the PATH") from None
    except subprocess.TimeoutExpired:
        raise SpefError(f"OpenSTA did not finish within {TIMEOUT} s") from None
    output = done.stdout + done.stderr
    Path(log).write_text(output)
    complaints = [line for line in output.splitlines() if re.search(r"\b(Warning|Error)\b", line)]
    if done.returncode != 0 or complaints:
        raise SpefError(f"OpenSTA complained ({log}): {complaints[0] if complaints else f'exit {done.returncode}'}")
    if "vela: sta_preset_clear_arcs_enabled 1" not in output or f"vela: read back {sdf}" not in output:
        raise SpefError(f"OpenSTA did not finish its script ({log})")
    return output
