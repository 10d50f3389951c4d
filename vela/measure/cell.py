import dataclasses
import json
import sys
from pathlib import Path

import numpy as np

from vela.context import CharacterisationError
from vela.measure import capacitance, constraint, delay, leakage, power, pulse, refine
from vela.measure.common import CONSTRAINT_LOAD, CONSTRAINT_POINTS, DELAY_POINTS, constraint_grid, load_grid, slew_grid


def characterise(context):
    max_capacitance = context.header.max_capacitance[context.cell] * context.header.capacitance_scale
    slews = slew_grid(DELAY_POINTS)
    loads = load_grid(max_capacitance)
    constraint_slews = constraint_grid(CONSTRAINT_POINTS)
    counts = {}
    delays, unmeasured = delay_tables(context, slews, loads, counts)

    # setup, hold and pulse rows share one pool, costliest first
    rows = constraint.constraint_rows(context, constraint_slews) + pulse.pulse_rows(context, constraint_slews)
    values = constraint.run_rows(context, rows)
    constraint.count_searches(counts, rows, values)
    tables = constraint.row_tables(rows, values, len(constraint_slews))
    constraints = pulse.widest(constraint.worst(tables, context.description), context.description)
    refined = refine.refine(context, constraint_slews, constraints)

    charges, pin_capacitance = capacitance.input_tables(context, slews, counts)
    leak = leakage.leakage(context, counts)
    mean_leakage = float(np.mean([state["power"] for state in leak]))
    measured = [arc for arc in context.description.arcs_of("delay") if arc.timing_type in delay.BUILT]
    output_energy = power.output_energy(context, delays, slews, loads, mean_leakage, measured)
    input_energy = power.input_energy(context, charges, slews, mean_leakage)
    description = context.description
    first = description.arcs_of("delay")[0]
    setup = [arc for arc in description.arcs_of("constraint") if arc.related_pin == first.related_pin]
    return {
        "cell": context.cell,
        "corner": context.corner.name,
        "netlist": str(context.netlist),
        "vdd": context.vdd,
        "storage": description.storage,
        "function": description.function(first.pin),

        # readback, validation and the constraint sigma still address one arc of each family
        "clock": first.related_pin,
        "data": setup[0].pin if setup else "",
        "output": first.pin,
        "slews": list(slews),
        "loads": list(loads),
        "constraint_slews": list(constraint_slews),
        "constraint_load": CONSTRAINT_LOAD,
        "max_capacitance": max_capacitance,
        "delay": {key: value.tolist() for key, value in delays.items()
                  if not key.startswith("charge")},
        "constraint": {key: value.tolist() for key, value in constraints.items()},
        "refined": refined,
        "capacitance": pin_capacitance,
        "output_energy": {key: value.tolist() for key, value in output_energy.items()},
        "input_energy": {key: value.tolist() for key, value in input_energy.items()},
        "leakage": leak,
        "unmeasured": unmeasured,
        "counts": counts,
    }


def delay_tables(context, slews, loads, counts):
    """Tables of the delay arcs that vela.measure.delay has a stimulus for, and the arcs left out.

    The first delay arc keeps the plain table names, so leaving a later arc out does
    not rename the tables of the others.
    """
    description = context.description
    arcs = description.arcs_of("delay")
    built = delay.BUILT
    kept = tuple(arc for arc in description.arcs if arc.kind != "delay" or arc.timing_type in built)
    unmeasured = [f"{arc.pin} {arc.timing_type} {arc.related_pin}" for arc in arcs
                  if arc.timing_type not in built]
    if not arcs or arcs[0].timing_type not in built:
        raise CharacterisationError(f"{description.path}: no stimulus for the first delay arc")
    for name in unmeasured:
        print(f"{context.cell}: {name} not measured, no stimulus for it", file=sys.stderr)
    reduced = dataclasses.replace(context, description=dataclasses.replace(description, arcs=kept))
    return delay.delay_tables(reduced, slews, loads, counts), unmeasured


def save(result, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(result, indent=1))
