import re
from pathlib import Path

import jinja2
import numpy as np

from vela.cells import describe
from vela.measure.common import arc_prefix, constraint_table, family
from vela.measure.power import energy_keys

TEMPLATES = jinja2.Environment(
    loader=jinja2.PackageLoader("vela", "liberty"),
    undefined=jinja2.StrictUndefined,
    trim_blocks=True,
    lstrip_blocks=True,
    keep_trailing_newline=True,
)

DELAY_TEMPLATE = "vela_delay"
CONSTRAINT_TEMPLATE = "vela_constraint"
PULSE_TEMPLATE = "vela_pulse"
OUTPUT_POWER_TEMPLATE = "vela_power_output"
INPUT_POWER_TEMPLATE = "vela_power_input"
DRIVER_TEMPLATE = "vela_driver_waveform"
INDENT = "    "

PG_PINS = (
    {"name": "VGND", "type": "primary_ground", "bias": "VNB"},
    {"name": "VNB", "type": "pwell", "bias": ""},
    {"name": "VPB", "type": "nwell", "bias": ""},
    {"name": "VPWR", "type": "primary_power", "bias": "VPB"},
)


class LibertyError(Exception):
    pass


def figure(value):
    return f"{value:.7g}"


def axis(values, scale):
    return ", ".join(figure(value / scale) for value in values)


def rows(table, scale):
    table = np.atleast_2d(np.asarray(table, dtype=float))
    lines = ['"' + ", ".join(figure(value / scale) for value in row) + '"' for row in table]
    return ", \\\n".join(lines)


def cell_area(lef, cell):
    text = Path(lef).read_text()
    match = re.search(rf"MACRO {re.escape(cell)}\s.*?SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", text, re.S)
    if not match:
        raise LibertyError(f"{lef}: no SIZE for {cell}")
    return float(match.group(1)) * float(match.group(2))


def table(kind, template, axes, values, sigma_type=""):
    return {"kind": kind, "template": template, "axes": axes, "rows": values,
            "sigma_type": sigma_type}


SIGMA_TYPES = ("early", "late")
SIGMA_GROUP = re.compile(r"^[ \t]*ocv_sigma_\w+ \(.*?\) \{\n.*?^[ \t]*\}\n(?:[ \t]*\n)?",
                         re.MULTILINE | re.DOTALL)


def without_sigma(text):
    """Liberty text with every ocv_sigma table group removed."""
    return SIGMA_GROUP.sub("", text)


def cell_group(result, header, area, sigma=None, description=None):
    """The cell group of one characterised cell, in the header's units.

    sigma, if given, holds early and late tables in seconds for each delay and
    transition table, written after its nominal table on the same axes. Pins, their
    timing groups and the storage group come from the cell's description.
    """
    time = header.time_scale
    capacitance = header.capacitance_scale
    energy = header.energy_scale
    power = header.power_scale
    slews = axis(result["slews"], time)
    loads = axis(result["loads"], capacitance)
    constraint_slews = axis(result["constraint_slews"], time)
    if description is None:
        description = describe(result["cell"])
    delay = result["delay"]
    constraint = result["constraint"]

    def delay_tables(prefix, kind):
        tables = [table(kind, DELAY_TEMPLATE, [slews, loads], rows(delay[prefix + kind], time))]
        if sigma is not None:
            tables += [table(f"ocv_sigma_{kind}", DELAY_TEMPLATE, [slews, loads],
                             rows(sigma[prefix + kind][sigma_type], time), sigma_type)
                       for sigma_type in SIGMA_TYPES]
        return tables

    def input_power(pin):
        return {"related": "", "tables": [
            table(f"{edge}_power", INPUT_POWER_TEMPLATE, [slews],
                  rows(result["input_energy"][f"{pin}_{edge}"], energy))
            for edge in ("rise", "fall")]}

    def output_power(arc):
        """One internal_power group for the arc, a table for each output edge that it measures."""
        found = [(edge.edge, key) for _, edge, key in energy_keys(description, [arc])]
        edges = [edge for edge, _ in found]
        if len(set(edges)) != len(edges):
            raise LibertyError(f"{description.path}: {arc.related_pin} to {arc.pin} measures an output edge "
                               f"in more than one side state, and internal_power holds one table an edge")
        return {"related": arc.related_pin, "tables": [
            table(f"{edge}_power", OUTPUT_POWER_TEMPLATE, [slews, loads],
                  rows(result["output_energy"][key], energy)) for edge, key in found]}

    def input_attributes(pin, is_clock):
        rise = result["capacitance"][f"{pin}_rise"]
        fall = result["capacitance"][f"{pin}_fall"]
        return {**gating_attributes(description.pins[pin]),
                "clock": '"true"' if is_clock else '"false"',
                "capacitance": figure((rise + fall) / 2 / capacitance),
                "rise_capacitance": figure(rise / capacitance),
                "fall_capacitance": figure(fall / capacitance),
                "max_transition": figure(max(result["slews"]) / time)}

    def arc_tables(arc):
        prefix = arc_prefix(description, arc)
        edges = list(dict.fromkeys(edge.edge for edge in arc.edges))
        if arc.kind == "delay":
            return [item for edge in edges for kind in (f"cell_{edge}", f"{edge}_transition")
                    for item in delay_tables(prefix, kind)]
        if arc.kind == "pulse":
            return [table(f"{edge}_constraint", PULSE_TEMPLATE, [constraint_slews],
                          rows(np.asarray(constraint[f"{prefix}pulse_{'high' if edge == 'rise' else 'low'}"]).ravel(),
                               time))
                    for edge in edges]
        return [constraint_group(edge, f"{prefix}{family(arc)}_{edge}") for edge in edges]

    def constraint_group(edge, name):
        (related, constrained), values = constraint_table(result, name)
        return table(f"{edge}_constraint", CONSTRAINT_TEMPLATE, [axis(related, time), axis(constrained, time)],
                     rows(values, time))

    def timing(arc):
        return {"related": arc.related_pin, "type": arc.timing_type, "sense": arc.timing_sense,
                "when": arc.when, "sdf_cond": arc.sdf_cond, "tables": arc_tables(arc)}

    # an arc that the result lists as unmeasured has no tables and no timing group
    unmeasured = set(result.get("unmeasured", ()))
    written = [arc for arc in description.arcs
               if f"{arc.pin} {arc.timing_type} {arc.related_pin}" not in unmeasured]
    pins = []
    for name, pin in description.pins.items():
        timings = [timing(arc) for arc in written if arc.pin == name]
        if pin["direction"] == "input":
            pins.append({"name": name, "direction": "input",
                         "attributes": input_attributes(name, bool(pin.get("clock"))),
                         "power": [input_power(name)], "timings": timings})
        elif pin["direction"] == "output":
            arcs = [arc for arc in description.arcs_of("delay") if arc.pin == name]
            prefixes = [arc_prefix(description, arc) for arc in arcs]
            transitions = np.array([delay[f"{prefix}{edge}_transition"] for prefix in prefixes
                                    for edge in ("rise", "fall") if f"{prefix}{edge}_transition" in delay])
            pins.append({
                "name": name, "direction": "output",
                "attributes": {**gating_attributes(pin),
                               function_attribute(pin): f'"{description.function(name)}"',
                               "max_capacitance": figure(result["max_capacitance"] / capacitance),
                               "max_transition": figure(transitions.max() / time)},
                "power": [output_power(arc) for arc in written if arc.kind == "delay" and arc.pin == name],
                "timings": timings})
        else:
            attributes = {"internal_node": f'"{pin["internal_node"]}"'} if "internal_node" in pin else {}
            pins.append({"name": name, "direction": "internal", "attributes": attributes, "power": [],
                         "timings": timings})
    leakage = [{"when": state["when"], "value": figure(state["power"] / power)}
               for state in result["leakage"]]
    mean = np.mean([state["power"] for state in result["leakage"]])
    text = TEMPLATES.get_template("cell.lib.j2").render(
        cell=result["cell"], area=figure(area),
        footprint=result["cell"].rsplit("_", 1)[0], cell_leakage=figure(mean / power),
        driver="ramp", leakage=leakage, storage=description.storage, pg_pins=PG_PINS, pins=pins,
        test_cell=test_view(description), clock_gating=description.clock_gating)
    return indented(text, depth=1)


GATING_PINS = ("clock_gate_clock_pin", "clock_gate_enable_pin", "clock_gate_out_pin")


def gating_attributes(pin):
    """A clock gate's pin roles, as Liberty writes them."""
    return {key: '"true"' for key in GATING_PINS if pin.get(key)}


def function_attribute(pin):
    """state_function where an output reads an internal pin, else function."""
    return "state_function" if "state_function" in pin else "function"


def test_view(description):
    """The test_cell group of a scan flip-flop: the storage in test mode and the scan pins."""
    if not description.test_cell:
        return None
    attributes = dict(description.storage.get("attributes", {}))
    attributes["next_state"] = description.test_cell["next_state"]
    kinds = description.test_cell["signal_type"]
    pins = []
    for name, pin in description.pins.items():
        if pin["direction"] == "internal":
            continue
        attributes_of_pin = {"direction": f'"{pin["direction"]}"'}
        if pin["direction"] == "output":
            attributes_of_pin["function"] = f'"{description.function(name)}"'
        if name in kinds:
            attributes_of_pin["signal_type"] = f'"{kinds[name]}"'
        pins.append({"name": name, "attributes": attributes_of_pin})
    return {"storage": dict(description.storage, attributes=attributes), "pins": pins}


def templates(slew_count, load_count, constraint_count):
    ordinal = lambda count: ", ".join(str(index + 1) for index in range(count))
    return [
        {"kind": "lu_table_template", "name": DELAY_TEMPLATE,
         "variables": ["input_net_transition", "total_output_net_capacitance"],
         "indices": [ordinal(slew_count), ordinal(load_count)]},
        {"kind": "lu_table_template", "name": CONSTRAINT_TEMPLATE,
         "variables": ["related_pin_transition", "constrained_pin_transition"],
         "indices": [ordinal(constraint_count), ordinal(constraint_count)]},
        {"kind": "lu_table_template", "name": PULSE_TEMPLATE,
         "variables": ["related_pin_transition"], "indices": [ordinal(constraint_count)]},
        {"kind": "power_lut_template", "name": OUTPUT_POWER_TEMPLATE,
         "variables": ["input_transition_time", "total_output_net_capacitance"],
         "indices": [ordinal(slew_count), ordinal(load_count)]},
        {"kind": "power_lut_template", "name": INPUT_POWER_TEMPLATE,
         "variables": ["input_transition_time"], "indices": [ordinal(slew_count)]},
        {"kind": "lu_table_template", "name": DRIVER_TEMPLATE,
         "variables": ["input_net_transition", "normalized_voltage"],
         "indices": [ordinal(slew_count), ordinal(3)]},
    ]


def driver_waveform(slews, header):
    """The library's straight ramp: full swing in slew x derate / (upper - lower)."""
    time = header.time_scale
    lower = header.number("slew_lower_threshold_pct_rise") / 100
    upper = header.number("slew_upper_threshold_pct_rise") / 100
    derate = header.number("slew_derate_from_library")
    levels = [0.0, 0.5, 1.0]
    values = rows([[slew * derate / (upper - lower) * level / time for level in levels]
                   for slew in slews], 1.0)
    return {"template": DRIVER_TEMPLATE, "name": "ramp",
            "index_1": axis(slews, time), "index_2": ", ".join(figure(v) for v in levels),
            "rows": values}


def library(name, header, cells, slews, comment, counts=(7, 7, 7), keep_sigma=False):
    """A whole library: the corner's header attributes, VELA's templates and the cell groups.

    ocv_sigma tables are dropped unless keep_sigma is set, because a library takes
    them only with a passing Monte Carlo validation row for each.
    """
    if not keep_sigma:
        cells = [without_sigma(cell) for cell in cells]
    numbers = {key: figure(value) for key, value in header.numbers.items()}
    conditions = dict(header.operating_conditions)
    conditions.setdefault("tree_type", "balanced_tree")
    driver = driver_waveform(slews, header)
    text = TEMPLATES.get_template("header.lib.j2").render(
        name=name, comment=comment, units=header.units,
        capacitive_load_unit=(figure(header.capacitive_load_unit[0]), header.capacitive_load_unit[1]),
        numbers=numbers, operating_conditions=conditions, voltage_map=header.voltage_map,
        max_transition=figure(max(slews) / header.time_scale),
        templates=templates(*counts), driver=driver, cells=cells)
    return indented(text)


def braces(line):
    """Opening less closing braces outside quoted strings."""
    count, quoted = 0, False
    for character in line:
        if character == '"':
            quoted = not quoted
        elif not quoted and character == "{":
            count += 1
        elif not quoted and character == "}":
            count -= 1
    return count


def indented(text, depth=0):
    """Liberty text indented four spaces a group level, with continued values rows
    aligned under the first row's opening quote."""
    lines = []
    align = None
    start = depth
    for raw in text.splitlines():
        line = raw.strip()

        # blank lines inside groups are dropped
        if not line:
            continue
        if align is not None:
            lines.append(" " * align + line)
        else:
            level = depth - 1 if line.startswith("}") else depth
            if level < start:
                raise LibertyError(f"unbalanced braces at: {line[:60]}")
            pad = INDENT * level
            lines.append(pad + line)
            quote = line.find('"')
            align = len(pad) + quote if line.endswith("\\") and quote >= 0 else None
            depth += braces(line)
            continue
        if not line.endswith("\\"):
            align = None
    if depth != start:
        raise LibertyError(f"{depth - start} groups left open")
    return "\n".join(lines) + "\n"
