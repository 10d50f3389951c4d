from dataclasses import dataclass
from pathlib import Path

import numpy as np
from liberty.parser import parse_liberty

from vela.cells import describe
from vela.measure import delay
from vela.measure.common import arc_prefix, constraint_table, family
from vela.measure.power import energy_keys

DELAY_VARIABLES = ("input_net_transition", "total_output_net_capacitance")
CONSTRAINT_VARIABLES = ("related_pin_transition", "constrained_pin_transition")
PULSE_VARIABLES = ("related_pin_transition",)
OUTPUT_POWER_VARIABLES = ("input_transition_time", "total_output_net_capacitance")
INPUT_POWER_VARIABLES = ("input_transition_time",)

# Values are written to 7 significant digits, so a read-back value may lie half a unit
# of the seventh digit from the stored one. The small margin covers the unit division.
DIGITS_TOLERANCE = 5e-7 * (1 + 1e-6)


class ReadbackError(Exception):
    pass


@dataclass
class Table:
    """One table the library must hold, in the library's units."""
    pin: str
    group: str
    related: str
    timing_type: str
    kind: str
    variables: tuple
    axes: tuple
    values: np.ndarray
    sigma_type: str = ""

    @property
    def place(self):
        owner = " ".join(part for part in (self.related, self.timing_type) if part)
        sigma = f" sigma_type {self.sigma_type}" if self.sigma_type else ""
        return f"pin {self.pin} {self.group} ({owner or 'no related pin'}) {self.kind}{sigma}"


def text(value):
    if value is None:
        return ""
    return str(getattr(value, "value", value))


def expected_tables(result, header, description=None):
    """The nominal tables of one characterised result, converted to the header's units."""
    description = description or describe(result["cell"])
    time = header.time_scale
    capacitance = header.capacitance_scale
    energy = header.energy_scale
    slews = np.asarray(result["slews"]) / time
    loads = np.asarray(result["loads"]) / capacitance
    constraint_slews = np.asarray(result["constraint_slews"]) / time
    tables = []
    for arc in description.arcs:
        prefix = arc_prefix(description, arc)
        edges = list(dict.fromkeys(edge.edge for edge in arc.edges))

        # delay arcs
        if arc.kind == "delay":
            for table, kind in delay.table_names(description, arc):
                tables.append(Table(arc.pin, "timing", arc.related_pin, arc.timing_type, kind,
                                    DELAY_VARIABLES, (slews, loads), np.asarray(result["delay"][table]) / time))

        # pulse widths
        elif arc.kind == "pulse":
            for edge in edges:
                level = "high" if edge == "rise" else "low"
                values = np.ravel(result["constraint"][f"{prefix}pulse_{level}"]) / time
                tables.append(Table(arc.pin, "timing", arc.related_pin, arc.timing_type, f"{edge}_constraint",
                                    PULSE_VARIABLES, (constraint_slews,), values))

        # setup, hold, recovery and removal
        else:
            for edge in edges:
                axes, values = constraint_table(result, f"{prefix}{family(arc)}_{edge}")
                tables.append(Table(arc.pin, "timing", arc.related_pin, arc.timing_type, f"{edge}_constraint",
                                    CONSTRAINT_VARIABLES, tuple(axis / time for axis in axes), values / time))

    # internal energy of each delay arc
    for arc, edge, key in energy_keys(description, description.arcs_of("delay")):
        tables.append(Table(arc.pin, "internal_power", arc.related_pin, "", f"{edge.edge}_power",
                            OUTPUT_POWER_VARIABLES, (slews, loads),
                            np.asarray(result["output_energy"][key]) / energy))
    for pin in description.inputs:
        for edge in ("rise", "fall"):
            tables.append(Table(pin, "internal_power", "", "", f"{edge}_power",
                                INPUT_POWER_VARIABLES, (slews,),
                                np.asarray(result["input_energy"][f"{pin}_{edge}"]) / energy))
    return tables


def sigma_tables(result, sigma, header, description=None):
    """The early and late ocv_sigma tables of every delay arc, in the header's units.

    sigma holds, for each delay and transition table named as in the result, early
    and late values in seconds on the result's slew and load axes.
    """
    description = description or describe(result["cell"])
    time = header.time_scale
    slews = np.asarray(result["slews"]) / time
    loads = np.asarray(result["loads"]) / header.capacitance_scale
    tables = []
    for arc in description.arcs_of("delay"):
        for table, kind in delay.table_names(description, arc):
            for sigma_type in ("early", "late"):
                tables.append(Table(arc.pin, "timing", arc.related_pin, arc.timing_type,
                                    f"ocv_sigma_{kind}", DELAY_VARIABLES, (slews, loads),
                                    np.asarray(sigma[table][sigma_type]) / time, sigma_type))
    return tables


def differences(name, read, expected):
    read = np.asarray(read, dtype=float)
    expected = np.asarray(expected, dtype=float)
    if read.shape != expected.shape:
        return [f"{name} has shape {read.shape}, the result {expected.shape}"]
    wrong = np.argwhere(np.abs(read - expected) > DIGITS_TOLERANCE * np.abs(expected))
    if not len(wrong):
        return []
    first = tuple(int(index) for index in wrong[0])
    return [f"{name} differs at {len(wrong)} of {expected.size} points, first at {list(first)}: "
            f"reads {read[first]:.7g}, the result {expected[first]:.7g}"]


def find(cell, table):
    pins = cell.get_groups("pin", table.pin)
    if len(pins) != 1:
        raise ReadbackError(f"{table.place}: the library has {len(pins)} pin groups {table.pin}")
    owners = [group for group in pins[0].get_groups(table.group)
              if text(group.get("related_pin")) == table.related
              and text(group.get("timing_type")) == table.timing_type]
    found = [group for owner in owners for group in owner.get_groups(table.kind)
             if text(group.get("sigma_type")) == table.sigma_type]
    if not found:
        raise ReadbackError(f"{table.place}: missing from the library")
    return found


def templates(library):
    named = {}
    for kind in ("lu_table_template", "power_lut_template"):
        for group in library.get_groups(kind):
            named[text(group.args[0])] = group
    return named


def check_table(group, table, known):
    mismatches = []
    name = text(group.args[0]) if group.args else ""
    template = known.get(name)
    if template is None:
        return [f"{table.place}: template {name!r} is not defined"]
    variables = tuple(text(template.get(f"variable_{index + 1}"))
                      for index in range(len(table.variables)))
    if variables != table.variables:
        mismatches.append(f"{table.place}: template {name} has variables {variables}, "
                          f"expected {table.variables}")

    # a table without its own index takes the template's
    for index, expected in enumerate(table.axes, start=1):
        key = f"index_{index}"
        source = group if group.get(key) is not None else template
        if source.get(key) is None:
            mismatches.append(f"{table.place}: no {key}")
            continue
        axis = np.ravel(source.get_array(key))
        mismatches += [f"{table.place}: {line}" for line in differences(key, axis, expected)]

    values = group.get_array("values")
    if np.ndim(table.values) == 1:
        if values.shape[0] != 1:
            return mismatches + [f"{table.place}: values has {values.shape[0]} rows, expected 1"]
        values = values[0]
    mismatches += [f"{table.place}: {line}" for line in differences("values", values, table.values)]
    return mismatches


def check_units(library, header):
    mismatches = []
    for key in ("time_unit", "voltage_unit", "leakage_power_unit"):
        if text(library.get(key)) != header.units[key]:
            mismatches.append(f"library {key} is {text(library.get(key))!r}, "
                              f"the header {header.units[key]!r}")
    load_unit = library.get("capacitive_load_unit") or []
    read = (float(load_unit[0]), text(load_unit[1]).lower()) if len(load_unit) == 2 else ()
    value, unit = header.capacitive_load_unit
    if read != (value, unit.lower()):
        mismatches.append(f"library capacitive_load_unit is {read}, "
                          f"the header {header.capacitive_load_unit}")
    return mismatches


def check_leakage(cell, result, header):
    read = {}
    for group in cell.get_groups("leakage_power"):
        read.setdefault(text(group.get("when")), []).append(float(group.get("value")))
    mismatches = []
    for state in result["leakage"]:
        when = state["when"]
        if when not in read:
            raise ReadbackError(f"leakage_power when {when}: missing from the library")
        if len(read[when]) > 1:
            mismatches.append(f"leakage_power when {when}: written {len(read[when])} times")
        mismatches += [f"leakage_power when {when}: {line}" for line in
                       differences("value", read[when][0], state["power"] / header.power_scale)]
    return mismatches


def compare(library_path, result, header, extra=(), description=None, omitted=()):
    """Mismatches between a written library and the result it was written from.

    The result's nominal tables are always checked. Further tables, such as sigma
    tables, are passed as Table records in extra. A table the result holds but the
    library lacks raises ReadbackError, unless omitted names its (pin, related pin,
    timing_type, kind), for a table left out of the library with its sigma tables.
    """
    library = parse_liberty(Path(library_path).read_text())
    cells = library.get_groups("cell", result["cell"])
    if len(cells) != 1:
        raise ReadbackError(f"{library_path}: {len(cells)} cell groups {result['cell']}")
    cell = cells[0]
    known = templates(library)
    mismatches = check_units(library, header)
    for table in expected_tables(result, header, description) + list(extra):
        if (table.pin, table.related, table.timing_type, table.kind.removeprefix("ocv_sigma_")) in omitted:
            continue
        found = find(cell, table)
        if len(found) > 1:
            mismatches.append(f"{table.place}: written {len(found)} times")
        mismatches += check_table(found[0], table, known)
    mismatches += check_leakage(cell, result, header)
    return mismatches
