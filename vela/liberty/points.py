import json
import math
import numbers
from pathlib import Path

import numpy as np

from vela.liberty import writer
from vela.measure import delay

SUFFIX = ".sigma_points.json"
NAMING = ("pin", "related_pin", "timing_type", "group", "sigma_type")


class PointsError(Exception):
    pass


def path_of(folder, cell):
    return Path(folder) / f"{cell}{SUFFIX}"


def figure(value, scale):
    """A value as the Liberty writer prints it, or None for a point with no value."""
    value = float(value)
    return float(writer.figure(value / scale)) if math.isfinite(value) else None


def figures(result, sigma, header, description, run):
    """The figures that the Liberty writer would print for each delay sigma table at the points run.

    sigma holds early and late tables in seconds on the result's axes, as writer.cell_group
    takes them. A point run where a table holds no value is written as None, and every
    reader takes it as a difference.
    """
    time = header.time_scale
    shape = (len(result["slews"]), len(result["loads"]))
    tables = []
    for arc in description.arcs_of("delay"):
        for table, kind in delay.table_names(description, arc):
            for sigma_type in writer.SIGMA_TYPES:
                values = np.asarray(sigma[table][sigma_type], dtype=float)
                if values.shape != shape:
                    raise PointsError(f"{table} {sigma_type}: shape {values.shape}, the grid {shape}")
                tables.append({"pin": arc.pin, "related_pin": arc.related_pin,
                               "timing_type": arc.timing_type, "group": f"ocv_sigma_{kind}",
                               "sigma_type": sigma_type,
                               "values": [figure(values[row, column], time) for row, column in run]})
    load_value, load_unit = header.capacitive_load_unit
    return {"cell": result["cell"], "corner": result["corner"], "time_unit": header.units["time_unit"],
            "capacitive_load_unit": [float(load_value), load_unit],
            "index_1": [figure(value, time) for value in result["slews"]],
            "index_2": [figure(value, header.capacitance_scale) for value in result["loads"]],
            "points": [list(point) for point in run], "tables": tables}


def write(path, record):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(record, indent=1) + "\n")
    return path


def is_number(value):
    return isinstance(value, numbers.Real) and not isinstance(value, bool) and math.isfinite(value)


def read(path):
    """A stored points record, checked field by field; a missing or garbled one is an error."""
    path = Path(path)
    if not path.is_file():
        raise PointsError(f"sigma points missing: {path}")
    try:
        record = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise PointsError(f"{path}: not JSON: {error}") from None

    def garbled(what):
        return PointsError(f"{path}: garbled {what}")

    if not isinstance(record, dict):
        raise garbled("record")
    for key in ("cell", "corner", "time_unit"):
        if not isinstance(record.get(key), str) or not record[key]:
            raise garbled(key)
    unit = record.get("capacitive_load_unit")
    if not isinstance(unit, list) or len(unit) != 2 or not is_number(unit[0]) or not isinstance(unit[1], str):
        raise garbled("capacitive_load_unit")
    for key in ("index_1", "index_2"):
        axis = record.get(key)
        if not isinstance(axis, list) or len(axis) < 2 or not all(is_number(value) for value in axis):
            raise garbled(key)
    shape = (len(record["index_1"]), len(record["index_2"]))
    run = record.get("points")
    if not isinstance(run, list) or not run:
        raise garbled("points")
    for point in run:
        if not (isinstance(point, list) and len(point) == 2 and all(type(index) is int for index in point)
                and 0 <= point[0] < shape[0] and 0 <= point[1] < shape[1]):
            raise garbled(f"point {point!r} of a {shape[0]} x {shape[1]} grid")
    if len({tuple(point) for point in run}) != len(run):
        raise garbled("points, one given twice")
    tables = record.get("tables")
    if not isinstance(tables, list) or not tables:
        raise garbled("tables")
    seen = set()
    for table in tables:
        if not isinstance(table, dict) or not all(isinstance(table.get(key), str) for key in NAMING):
            raise garbled("table naming")
        key = tuple(table[key] for key in NAMING)
        if key in seen:
            raise garbled(f"table {' '.join(key)}, given twice")
        seen.add(key)
        values = table.get("values")
        if not isinstance(values, list) or len(values) != len(run) \
                or not all(value is None or is_number(value) for value in values):
            raise garbled(f"values of {' '.join(key)}")
    return record


def grid(record, table):
    """A table's values in a grid of the record's axes, NaN at every point not run or without a value."""
    values = np.full((len(record["index_1"]), len(record["index_2"])), np.nan)
    for (row, column), value in zip(record["points"], table["values"]):
        if value is not None:
            values[row, column] = value
    return values


def skipped(record):
    """The points of the grid that the record does not hold, in order."""
    run = {tuple(point) for point in record["points"]}
    return [(row, column) for row in range(len(record["index_1"])) for column in range(len(record["index_2"]))
            if (row, column) not in run]
