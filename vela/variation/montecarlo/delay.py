import dataclasses
import json
import time
from pathlib import Path

import numpy as np

from vela import kit as kits
from vela import spice
from vela.measure import common
from vela.measure import delay
from vela.spice import Job, number
from vela.variation.montecarlo.estimator import FIRST_SAMPLES, MonteCarloError, sample_seed
from vela.variation.sensitivity.delay import delay_arcs


TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
SAMPLES = 200
SEED = 1


def validation_positions(slews, loads):
    """The four corners of a delay table, as (slew index, load index)."""
    rows, columns = len(slews), len(loads)
    if rows < 2 or columns < 2:
        raise MonteCarloError(f"a {rows} x {columns} table has no four corners")
    return [(0, 0), (0, columns - 1), (rows - 1, 0), (rows - 1, columns - 1)]


def point(context, slew, load, key, arc=None):
    """The stimulus and measurements of delay.delay_row at one slew and load, of one arc."""
    arc, names = next((found, names) for found, _, names in delay_arcs(context) if arc in (None, found))
    item = delay.delay_point(context, arc, slew, load, key)
    item["tables"] = names
    item["column"] = 0
    return item


def points(context, slews, loads, positions):
    """Every delay arc's points at the positions, each with its tables and its column among them."""
    listed = []
    for arc, prefix, names in delay_arcs(context):
        for column, (row, load) in enumerate(positions):
            item = delay.delay_point(context, arc, slews[row], loads[load],
                                     prefix.lower() + position_key((row, load)))
            item["tables"] = names
            item["column"] = column
            listed.append(item)
    return listed


def position_key(position):
    return f"p{position[0]}_{position[1]}"


def table_columns(listed):
    """Table names in the order of the listed points, each once."""
    return list(dict.fromkeys(table for item in listed for table, _ in item["tables"]))


def render(context, title, parameters, listed, seed=None, analyse=True):
    """A deck that reads the drawn values and, if analyse is set, measures every point."""
    first = listed[0]
    related = " and ".join(dict.fromkeys(item["related"] for item in listed))
    return spice.DECKS.get_template("montecarlo.sp.j2").render(
        **context.common(title, first["sources"], {first["output"]: first["load"]}),
        title_detail=title, related=related, output=first["output"], half=number(context.half),
        parameters=parameters, points=listed if analyse else [], seed=seed)


def measurement_keys(listed):
    return [f"{item['key']}_{edge['name']}_{kind}" for item in listed for edge in item["edges"]
            for kind in ("delay", "transition")]


def sample_job(context, parameters, listed, seed, index):
    deck = render(context, f"mismatch sample {index}", parameters, listed,
                  seed=sample_seed(seed, context.cell, index))
    expect = ([f"before_{parameter.key}" for parameter in parameters]
              + [f"after_{parameter.key}" for parameter in parameters] + measurement_keys(listed))
    return Job(f"{context.cell}-montecarlo-{index}", deck, expect)


def nominal_job(context, parameters, listed):
    """A deck that only reads each parameter as parsed with the nominal models."""
    deck = render(context, "nominal parameters", parameters, listed, analyse=False)
    return Job(f"{context.cell}-montecarlo-nominal", deck,
               [f"before_{parameter.key}" for parameter in parameters])


def collect(results, parameters, listed, parsed, derate, first_index=0):
    """Recorded shifts (samples, parameters) and measured values by table (samples, points)."""
    shifts = np.zeros((len(results), len(parameters)))
    columns = max((item["column"] for item in listed), default=-1) + 1
    measured = {name: np.zeros((len(results), columns)) for name in table_columns(listed)}
    for sample, result in enumerate(results):
        for parameter in parameters:
            before, after = result[f"before_{parameter.key}"], result[f"after_{parameter.key}"]
            if before != after:
                raise MonteCarloError(f"sample {first_index + sample}: {parameter.name} read "
                                      f"{before!r} before the loop and {after!r} after it")
            shifts[sample, parameter.index] = before - parsed[parameter.index]
        for item in listed:
            for table, kind in item["tables"]:
                edge = kind.removeprefix("cell_").removesuffix("_transition")
                found = f"{item['key']}_{edge}"
                if kind.startswith("cell_"):
                    measured[table][sample, item["column"]] = result[f"{found}_delay"]
                else:
                    measured[table][sample, item["column"]] = result[f"{found}_transition"] / derate
    return shifts, measured


def check_spread(shifts, measured, parameters, listed):
    """A set in which a measurement or a drawn parameter does not vary is an error."""
    count = len(shifts)
    flat = []
    for name, table in measured.items():
        for column in range(table.shape[1]):
            values = table[:, column]
            place = f"{name} at point {column}"
            if not np.all(np.isfinite(values)):
                raise MonteCarloError(f"{place}: a sample gave no value")
            if np.ptp(values) == 0:
                flat.append(place)
    dead = [parameter.name for parameter in parameters if np.ptp(shifts[:, parameter.index]) == 0]
    if flat or dead:
        shown = ", ".join((flat + dead)[:8])
        raise MonteCarloError(f"zero spread over the first {count} mismatch samples ({shown}"
                              f"{' and more' if len(flat) + len(dead) > 8 else ''}); "
                              f"the deck draws no mismatch for these")


def run_samples(context, parameters, slews, loads, samples, seed, counts=None, first=FIRST_SAMPLES):
    """Every sample's recorded shifts and measured values at the validation points.

    The first few samples run and are checked for spread before the rest start,
    so that a deck without mismatch fails in seconds.
    """
    if samples <= first:
        raise MonteCarloError(f"{samples} samples; more than the {first} checked first are needed")
    positions = validation_positions(slews, loads)
    mismatch = dataclasses.replace(
        context, models=kits.trimmed_models(context.kit, context.corner.name, context.build,
                                            "mismatch"))
    plain = dataclasses.replace(
        context, models=kits.trimmed_models(context.kit, context.corner.name, context.build,
                                            "nominal"))
    listed = points(mismatch, slews, loads, positions)
    derate = context.header.number("slew_derate_from_library")

    # nominal values to subtract
    read = spice.run_jobs([nominal_job(plain, parameters, listed)], context.build, 1)[0]
    parsed = np.array([read[f"before_{parameter.key}"] for parameter in parameters])

    # first samples, then the rest
    started = time.time()
    jobs = [sample_job(mismatch, parameters, listed, seed, index) for index in range(samples)]
    head = spice.run_jobs(jobs[:first], context.build, context.workers)
    head_shifts, head_measured = collect(head, parameters, listed, parsed, derate)
    check_spread(head_shifts, head_measured, parameters, listed)
    tail = spice.run_jobs(jobs[first:], context.build, context.workers)
    tail_shifts, tail_measured = collect(tail, parameters, listed, parsed, derate, first)
    shifts = np.concatenate([head_shifts, tail_shifts])
    measured = {name: np.concatenate([head_measured[name], tail_measured[name]]) for name in head_measured}
    check_spread(shifts, measured, parameters, listed)
    common.add_counts(counts, ngspice_runs=len(jobs) + 1, transients=samples * len(listed))
    return {
        "cell": context.cell, "corner": context.corner.name, "netlist": str(context.netlist),
        "models": str(mismatch.models), "seed": seed, "samples": samples,
        "sample_seeds": [sample_seed(seed, context.cell, index) for index in range(samples)],
        "slews": list(map(float, slews)), "loads": list(map(float, loads)),
        "positions": [list(position) for position in positions],
        "parameters": [parameter.record() for parameter in parameters],
        "parsed": parsed.tolist(), "shifts": shifts.tolist(),
        "arcs": [{"pin": arc.pin, "related_pin": arc.related_pin, "timing_type": arc.timing_type,
                  "tables": dict(names)} for arc, _, names in delay_arcs(context)],
        "measured": {name: values.tolist() for name, values in measured.items()},
        "transients": samples * len(listed), "seconds": time.time() - started,
    }


def read_samples(path):
    path = Path(path)
    if not path.is_file():
        raise MonteCarloError(f"Monte Carlo samples missing: {path}; run vela montecarlo first")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise MonteCarloError(f"{path}: not JSON: {error}") from None
    required = ("cell", "corner", "samples", "slews", "loads", "positions", "parameters", "parsed",
                "shifts", "measured")
    missing = [key for key in required if key not in data]
    if missing:
        raise MonteCarloError(f"{path}: no {', '.join(missing)}")
    count = data["samples"]
    shifts = np.asarray(data["shifts"], dtype=float)
    if shifts.shape != (count, len(data["parameters"])):
        raise MonteCarloError(f"{path}: shifts have shape {shifts.shape}, expected "
                              f"({count}, {len(data['parameters'])})")
    if not data["measured"]:
        raise MonteCarloError(f"{path}: no measured tables")
    for name in data["measured"]:
        values = np.asarray(data["measured"][name], dtype=float)
        if values.shape != (count, len(data["positions"])):
            raise MonteCarloError(f"{path}: {name} has shape {values.shape}, expected "
                                  f"({count}, {len(data['positions'])})")
        if not np.all(np.isfinite(values)):
            raise MonteCarloError(f"{path}: {name} holds values that are not finite")
    if not np.all(np.isfinite(shifts)):
        raise MonteCarloError(f"{path}: shifts hold values that are not finite")
    return data
