from pathlib import Path

import numpy as np

from vela.checks import validation
from vela.checks.crosscheck import CrosscheckError, finite
from vela.liberty import header as headers
from vela.liberty import readback
from vela.measure.common import arc_prefix
from vela.measure.power import energy_keys


def grid_table(axes, values, name):
    """Axes and values as float arrays, each value finite and the shape that of the axes."""
    axes = tuple(np.asarray(axis, dtype=float) for axis in axes)
    values = np.asarray(values, dtype=float)
    if values.shape != tuple(len(axis) for axis in axes):
        raise CrosscheckError(f"{name} has shape {values.shape}, its axes "
                              f"{tuple(len(axis) for axis in axes)}")
    for value in [*values.flat, *(value for axis in axes for value in axis)]:
        finite(float(value), f"a figure of {name}")
    return axes, values


class ResultTables:
    """The product's tables of one cell from its vela char result, named as the result names them."""

    def __init__(self, result, description):
        self.result = result
        self.description = description
        self.source = f"the result of {description.cell}"

    def entry(self, key, inner=None):
        container = self.result.get(key) if isinstance(self.result, dict) else None
        if container is None or (inner is not None and inner not in container):
            raise CrosscheckError(f"{self.source} has no {key} {inner or ''}".rstrip())
        return container if inner is None else container[inner]

    def delay(self, arc, kind):
        name = arc_prefix(self.description, arc) + kind
        return grid_table((self.entry("slews"), self.entry("loads")), self.entry("delay", name), name)

    def constraint(self, table, arc, edge):
        slews = self.entry("constraint_slews")
        return grid_table((slews, slews), self.entry("constraint", table), table)

    def energy(self, arc, edge):
        keys = [key for _, measured, key in energy_keys(self.description, [arc]) if measured.edge == edge]
        if len(keys) != 1:
            raise CrosscheckError(f"{self.source}: {arc.related_pin} to {arc.pin} measures the {edge} "
                                  f"of the output {len(keys)} times")
        return grid_table((self.entry("slews"), self.entry("loads")), self.entry("output_energy", keys[0]),
                          f"output_energy {keys[0]}")


class LibraryTables:
    """The product's tables of one cell from a written library, found by pin, related pin and timing_type."""

    def __init__(self, path, cell, corner_name):
        self.path = Path(path)
        self.cell_name = cell
        self.source = str(path)
        try:
            library = validation.read_library(self.path)
            named = validation.library_corner(self.path)
        except validation.ValidationError as error:
            raise CrosscheckError(str(error)) from None
        if named != corner_name:
            raise CrosscheckError(f"{path} is the library of {named}, not {corner_name}")
        cells = library.get_groups("cell", cell)
        if len(cells) != 1:
            raise CrosscheckError(f"{path}: {len(cells)} cell groups {cell}")
        self.cell = cells[0]
        self.library = library
        self.templates = readback.templates(library)
        self.time = self.unit(library, "time_unit", "s")
        self.capacitance = self.unit(library, "capacitive_load_unit", "F")

    def unit(self, library, name, base):
        value = library.get(name)
        if isinstance(value, list) and len(value) == 2:
            value = f"{float(value[0]):g}{readback.text(value[1])}"
        try:
            return headers.unit_scale(readback.text(value), base)
        except headers.HeaderError as error:
            raise CrosscheckError(f"{self.path}: {name}: {error}") from None

    def timing(self, arc):
        place = f"{self.cell_name} pin {arc.pin} ({arc.related_pin} {arc.timing_type})"
        pins = self.cell.get_groups("pin", arc.pin)
        if len(pins) != 1:
            raise CrosscheckError(f"{self.path}: {len(pins)} pin groups {arc.pin} in {self.cell_name}")
        found = [group for group in pins[0].get_groups("timing")
                 if readback.text(group.get("related_pin")) == arc.related_pin
                 and readback.text(group.get("timing_type")) == arc.timing_type
                 and readback.text(group.get("when")) == arc.when]
        if len(found) != 1:
            raise CrosscheckError(f"{self.path}: {place}: {len(found)} timing groups")
        sense = readback.text(found[0].get("timing_sense"))
        if sense != arc.timing_sense:
            raise CrosscheckError(f"{self.path}: {place}: timing_sense {sense or 'none'}, "
                                  f"the description {arc.timing_sense or 'none'}")
        return found[0], place

    def table(self, arc, kind, variables, scales):
        timing, place = self.timing(arc)
        return self.lookup(timing, f"{place} {kind}", kind, variables, scales, self.time)

    def energy(self, arc, edge):
        """The output's internal energy related to the arc's related pin, for one output edge."""
        place = f"{self.cell_name} pin {arc.pin} internal_power related to {arc.related_pin}"
        pins = self.cell.get_groups("pin", arc.pin)
        if len(pins) != 1:
            raise CrosscheckError(f"{self.path}: {len(pins)} pin groups {arc.pin} in {self.cell_name}")
        found = [group for group in pins[0].get_groups("internal_power")
                 if readback.text(group.get("related_pin")) == arc.related_pin]
        if len(found) != 1:
            raise CrosscheckError(f"{self.path}: {place}: {len(found)} groups")
        energy_unit = self.capacitance * self.unit(self.library, "voltage_unit", "V") ** 2
        return self.lookup(found[0], f"{place} {edge}_power", f"{edge}_power", readback.OUTPUT_POWER_VARIABLES,
                           (self.time, self.capacitance), energy_unit)

    def lookup(self, owner, place, kind, variables, scales, value_scale):
        """The nominal table of that kind in the owner group, on the axes of its template."""
        groups = [group for group in owner.get_groups(kind) if group.get("sigma_type") is None]
        if len(groups) != 1:
            raise CrosscheckError(f"{self.path}: {place}: " + ("missing" if not groups else
                                                               f"written {len(groups)} times"))
        group = groups[0]

        # the template names what each index holds
        name = readback.text(group.args[0]) if group.args else ""
        template = self.templates.get(name)
        if template is None:
            raise CrosscheckError(f"{self.path}: {place}: template {name!r} is not defined")
        read = tuple(readback.text(template.get(f"variable_{index}"))
                     for index in range(1, len(variables) + 1))
        if read != variables:
            raise CrosscheckError(f"{self.path}: {place}: template {name} has variables {read}, "
                                  f"not {variables}")
        axes = []
        for index, scale in enumerate(scales, start=1):
            key = f"index_{index}"
            source = group if group.get(key) is not None else template
            if source.get(key) is None:
                raise CrosscheckError(f"{self.path}: {place}: no {key}")
            axes.append(np.ravel(source.get_array(key)) * scale)
        values = np.asarray(group.get_array("values"), dtype=float) * value_scale

        # a one-dimensional table parses as a single row
        if len(variables) == 1 and values.ndim == 2 and values.shape[0] == 1:
            values = values[0]
        return grid_table(axes, values, place)

    def delay(self, arc, kind):
        return self.table(arc, kind, readback.DELAY_VARIABLES, (self.time, self.capacitance))

    def constraint(self, table, arc, edge):
        return self.table(arc, f"{edge.edge}_constraint", readback.CONSTRAINT_VARIABLES,
                          (self.time, self.time))

    def table_of(self, arc, kind):
        """The table of that kind in the arc's timing group, with the variables of the arc's family."""
        if arc.kind == "delay":
            return self.delay(arc, kind)
        if arc.kind == "pulse":
            return self.table(arc, kind, readback.PULSE_VARIABLES, (self.time,))
        return self.table(arc, kind, readback.CONSTRAINT_VARIABLES, (self.time, self.time))
