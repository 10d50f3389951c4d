import numpy as np

from vela import spice
from vela.context import CharacterisationError
from vela.measure.common import DATA_SLEW, STARTUP, add_counts, analyses, arc_prefix, edge_names, pwl, settle
from vela.spice import DECKS, Job, number

CLOCKED = ("rising_edge", "falling_edge")


def input_levels(context, arc):
    """Each input's level before each measured edge, from the record's side levels and the storage."""
    description = context.description
    levels = []
    for edge in arc.edges:
        value = 1 if edge.edge == "rise" else 0
        stored = description.stored_output(arc.pin, value)
        levels.append(description.capture_levels(stored, edge.side))
    missing = [pin for pin in description.inputs
               if pin != arc.related_pin and any(pin not in level for level in levels)]
    if missing:
        raise CharacterisationError(f"{description.path}: {arc.related_pin} to {arc.pin} leaves "
                                    f"{', '.join(missing)} with no level")
    return levels


def delay_point(context, arc, slew, load, key):
    """One load's stimulus: the related pin captures before each measured edge, then measures it.

    Each input takes the level of the last measured edge at first, so that the first
    capture stores the opposite of the first measured edge.
    """
    if arc.timing_type not in CLOCKED:
        raise CharacterisationError(f"{context.description.path}: no stimulus for {arc.timing_type} arcs")
    vdd = context.vdd
    related_ramp = context.ramp(slew)
    data_ramp = context.ramp(DATA_SLEW)
    active = 1 if arc.timing_type == "rising_edge" else 0
    related_edge = "rise" if active else "fall"
    levels = input_levels(context, arc)
    count = 2 * len(arc.edges) + 1
    span = settle(related_ramp, load)
    start = related_ramp / 2 + STARTUP
    related = [(start + k * span, active if k % 2 == 0 else 1 - active, related_ramp) for k in range(count)]
    stop = start + count * span
    sources = {arc.related_pin: pwl(1 - active, related, vdd)}
    for pin in context.description.inputs:
        if pin == arc.related_pin:
            continue
        level = levels[-1][pin]
        changes = []
        for index, state in enumerate(levels):
            if state[pin] != level:
                changes.append((start + (2 * index + 1.5) * span, state[pin], data_ramp))
                level = state[pin]
        sources[pin] = pwl(levels[-1][pin], changes, vdd)
    edges = []
    for index, (edge, name) in enumerate(zip(arc.edges, edge_names(arc))):
        after = start + (2 * index + 1.5) * span
        window_start = start + (2 * index + 2) * span
        window_end = start + (2 * index + 3) * span if index + 1 < len(arc.edges) else stop + related_ramp / 2
        first, second = context.transition_levels(edge.edge == "rise")
        edges.append(dict(name=name, related=related_edge, output=edge.edge, after=number(after),
                          first=number(first), second=number(second),
                          window=(number(window_start - related_ramp / 2),
                                  number(window_end - related_ramp / 2))))
    return dict(key=key, slew=number(slew), load=number(load), stop=number(stop), edges=edges,
                sources=sources)


def delay_row(context, arc, slew, loads, row):
    points = [delay_point(context, arc, slew, load, f"p{row}_{column}") for column, load in enumerate(loads)]
    first = points[0]
    prefix = arc_prefix(context.description, arc)
    title = f"delay row {row}" if not prefix else f"delay {arc.related_pin} to {arc.pin} row {row}"
    deck = DECKS.get_template("delay.sp.j2").render(
        **context.common(title, first["sources"], {arc.pin: first["load"]}),
        related=arc.related_pin, output=arc.pin, half=number(context.half), points=points)
    expect = [f"{point['key']}_{edge['name']}_{kind}" for point in points
              for edge in point["edges"] for kind in ("delay", "transition", "charge")]
    return Job(f"{context.cell}-delay-{prefix}{row}", deck, expect)


def delay_tables(context, slews, loads, counts=None):
    """cell_, transition and charge tables of every delay arc, named by edge after the arc's prefix."""
    description = context.description
    arcs = description.arcs_of("delay")
    jobs = [delay_row(context, arc, slew, loads, row) for arc in arcs for row, slew in enumerate(slews)]
    results = spice.run_jobs(jobs, context.build, context.workers)
    add_counts(counts, ngspice_runs=len(jobs), delay_transients=analyses(jobs, "tran"))
    derate = context.header.number("slew_derate_from_library")
    tables = {}
    for number_, arc in enumerate(arcs):
        prefix = arc_prefix(description, arc)
        for edge, name in zip(arc.edges, edge_names(arc)):
            for kind in (f"cell_{name}", f"{name}_transition", f"charge_{name}"):
                tables[prefix + kind] = np.zeros((len(slews), len(loads)))
        for row in range(len(slews)):
            result = results[number_ * len(slews) + row]
            for column in range(len(loads)):
                key = f"p{row}_{column}"
                for name in edge_names(arc):
                    tables[f"{prefix}cell_{name}"][row, column] = result[f"{key}_{name}_delay"]
                    tables[f"{prefix}{name}_transition"][row, column] = (
                        result[f"{key}_{name}_transition"] / derate)
                    tables[f"{prefix}charge_{name}"][row, column] = result[f"{key}_{name}_charge"]
    return tables
