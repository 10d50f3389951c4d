import numpy as np

from vela import spice
from vela.context import CharacterisationError
from vela.cells import evaluate
from vela.measure.common import DATA_SLEW, STARTUP, add_counts, analyses, arc_prefix, edge_names, pwl, settle
from vela.spice import DECKS, Job, number

CLOCKED = ("rising_edge", "falling_edge")
ASYNCHRONOUS = ("clear", "preset")
COMBINATIONAL = ("combinational",)
BUILT = CLOCKED + ASYNCHRONOUS + COMBINATIONAL
UNATE = ("positive_unate", "negative_unate")

# The other inputs change this many spans before each measured edge. At one span the
# falling D of edfxtp_1 still draws 2.4% of the Q fall energy inside the window.
LEAD = 2.0

# spans from one active edge of the related pin to the next
CYCLE = 1.5 + LEAD


def table_names(description, arc):
    """(table, kind) of each delay and transition table of an arc, kind without the arc's prefix."""
    prefix = arc_prefix(description, arc)
    kinds = [f"cell_{name}" for name in edge_names(arc)] + [f"{name}_transition" for name in edge_names(arc)]
    return [(prefix + kind, kind) for kind in kinds]


def delay_table_names(description):
    return [table for arc in description.arcs_of("delay") for table, _ in table_names(description, arc)]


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
    capture stores the opposite of the first measured edge. The related pin is active
    for a span, and the other inputs change half a span after its closing edge and LEAD
    spans before the measured edge, so that they settle well outside its setup window.
    """
    if arc.timing_type in ASYNCHRONOUS:
        return asynchronous_point(context, arc, slew, load, key)
    if arc.timing_type in COMBINATIONAL:
        return combinational_point(context, arc, slew, load, key)
    if arc.timing_type not in CLOCKED:
        raise CharacterisationError(f"{context.description.path}: no stimulus for {arc.timing_type} arcs")
    vdd = context.vdd
    related_ramp = context.ramp(slew)
    data_ramp = context.ramp(DATA_SLEW)
    active = 1 if arc.timing_type == "rising_edge" else 0
    related_edge = "rise" if active else "fall"
    levels = input_levels(context, arc)
    span = settle(related_ramp, load)
    start = related_ramp / 2 + STARTUP

    # active edges a cycle apart, each but the last followed by the inactive edge
    captures = [start + index * CYCLE * span for index in range(len(arc.edges) + 1)]
    related = []
    for capture in captures[:-1]:
        related += [(capture, active, related_ramp), (capture + span, 1 - active, related_ramp)]
    related.append((captures[-1], active, related_ramp))
    stop = captures[-1] + span
    sources = {arc.related_pin: pwl(1 - active, related, vdd)}

    # other inputs LEAD spans before each measured edge
    for pin in context.description.inputs:
        if pin == arc.related_pin:
            continue
        level = levels[-1][pin]
        changes = []
        for index, state in enumerate(levels):
            if state[pin] != level:
                changes.append((captures[index + 1] - LEAD * span, state[pin], data_ramp))
                level = state[pin]
        sources[pin] = pwl(levels[-1][pin], changes, vdd)

    edges = []
    for index, (edge, name) in enumerate(zip(arc.edges, edge_names(arc))):
        measured = captures[index + 1]
        first, second = context.transition_levels(edge.edge == "rise")
        edges.append(dict(name=name, related=related_edge, output=edge.edge,
                          after=number(measured - LEAD * span),
                          first=number(first), second=number(second),
                          window=(number(measured - related_ramp / 2),
                                  number(measured + span - related_ramp / 2))))
    return dict(key=key, slew=number(slew), load=number(load), stop=number(stop), edges=edges,
                sources=sources, related=arc.related_pin, output=arc.pin)


def combinational_point(context, arc, slew, load, key):
    """Each measured edge follows one edge of the related pin, with the side pins held.

    The first edge comes a span after the start, so that the output settles from the
    operating point first. The related pin returns between two measured edges in the
    same direction, and every edge is a span after the one before it.
    """
    description = context.description
    if arc.timing_sense not in UNATE:
        raise CharacterisationError(f"{description.path}: {arc.related_pin} to {arc.pin} is combinational, "
                                    f"so its timing_sense must be one of {', '.join(UNATE)}")
    sides = {tuple(sorted(edge.side.items())) for edge in arc.edges}
    if len(sides) != 1:
        raise CharacterisationError(f"{description.path}: {arc.related_pin} to {arc.pin} measures its "
                                    f"edges in more than one side state")
    side = arc.edges[0].side
    missing = [pin for pin in description.inputs if pin != arc.related_pin and pin not in side]
    if missing:
        raise CharacterisationError(f"{description.path}: {arc.related_pin} to {arc.pin} leaves "
                                    f"{', '.join(missing)} with no level")
    vdd = context.vdd
    ramp = context.ramp(slew)
    span = settle(ramp, load)
    start = ramp / 2 + STARTUP
    inverting = arc.timing_sense == "negative_unate"
    targets = [int((edge.edge == "rise") != inverting) for edge in arc.edges]

    # related pin edges, a return edge where two measured edges go the same way
    level = 1 - targets[0]
    time = start + span
    changes, measured = [], []
    for target in targets:
        if target == level:
            changes.append((time, 1 - level, ramp))
            time += span
        changes.append((time, target, ramp))
        measured.append(time)
        level = target
        time += span
    stop = time
    sources = {arc.related_pin: pwl(1 - targets[0], changes, vdd)}
    for pin in description.inputs:
        if pin != arc.related_pin:
            sources[pin] = pwl(side[pin], [], vdd)
    edges = []
    for edge, name, target, middle in zip(arc.edges, edge_names(arc), targets, measured):
        first, second = context.transition_levels(edge.edge == "rise")
        edges.append(dict(name=name, related="rise" if target else "fall", output=edge.edge,
                          after=number(middle - span / 2), first=number(first), second=number(second),
                          window=(number(middle - ramp / 2), number(middle + span - ramp / 2))))
    return dict(key=key, slew=number(slew), load=number(load), stop=number(stop), edges=edges,
                sources=sources, related=arc.related_pin, output=arc.pin)


def active_level(description, expression, pin, levels):
    """The level of pin at which a storage attribute such as clear or clocked_on holds."""
    states = [evaluate(expression, dict(levels, **{pin: level})) for level in (0, 1)]
    if states[0] == states[1]:
        raise CharacterisationError(f"{description.path}: {expression!r} does not follow {pin}")
    return 1 if states[1] else 0


def asynchronous_point(context, arc, slew, load, key):
    """A clear or preset edge from the opposite stored value.

    The storage clock pulses once with the levels that store the opposite of the
    measured output edge, then the related pin takes its active level.
    """
    description = context.description
    if len(arc.edges) != 1:
        raise CharacterisationError(f"{description.path}: {arc.timing_type} of {arc.pin} measures one "
                                    f"edge, not {len(arc.edges)}")
    edge = arc.edges[0]
    attributes = description.storage.get("attributes", {})
    if arc.timing_type not in attributes:
        raise CharacterisationError(f"{description.path}: the storage group has no {arc.timing_type}")
    vdd = context.vdd
    stored = description.stored_output(arc.pin, 0 if edge.edge == "rise" else 1)
    levels = description.capture_levels(stored, edge.side)
    clock = description.storage_clock
    variables = description.storage.get("variables", [])
    known = dict(levels, **{name: (stored if index == 0 else 1 - stored) for index, name in enumerate(variables)})
    active = active_level(description, attributes[arc.timing_type], arc.related_pin, known)
    if levels.get(arc.related_pin, 1 - active) == active:
        raise CharacterisationError(f"{description.path}: {arc.related_pin} stores no value at its "
                                    f"inactive level")
    clocked = attributes.get("clocked_on", attributes.get("enable", clock))
    clock_on = active_level(description, clocked, clock, known)

    # store, then act
    clock_ramp = context.ramp(DATA_SLEW)
    related_ramp = context.ramp(slew)
    span = settle(clock_ramp, load)
    store = clock_ramp / 2 + STARTUP
    close = store + span
    act = close + span + related_ramp / 2
    stop = act + settle(related_ramp, load)
    sources = {clock: pwl(1 - clock_on, [(store, clock_on, clock_ramp), (close, 1 - clock_on, clock_ramp)], vdd),
               arc.related_pin: pwl(1 - active, [(act, active, related_ramp)], vdd)}
    for pin in description.inputs:
        if pin not in sources:
            if pin not in levels:
                raise CharacterisationError(f"{description.path}: {arc.related_pin} to {arc.pin} leaves "
                                            f"{pin} with no level")
            sources[pin] = pwl(levels[pin], [], vdd)
    first, second = context.transition_levels(edge.edge == "rise")
    edges = [dict(name=edge_names(arc)[0], related="rise" if active else "fall", output=edge.edge,
                  after=number(close + span / 2), first=number(first), second=number(second),
                  window=(number(act - related_ramp / 2), number(stop)))]
    return dict(key=key, slew=number(slew), load=number(load), stop=number(stop), edges=edges,
                sources=sources, related=arc.related_pin, output=arc.pin)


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
