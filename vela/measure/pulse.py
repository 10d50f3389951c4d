from vela.context import CharacterisationError
from vela.measure.common import CONSTRAINT_LOAD, DATA_SLEW, STARTUP, arc_prefix, pwl, settle
from vela.measure.constraint import held_sources, search_row
from vela.spice import number


def moving_pulse(pin, prefix, anchor, high, ramp, vdd):
    """Control lines for a pulse whose 50% points are anchor and anchor + $x.

    A pulse narrower than the ramp becomes a triangle that turns before the far rail,
    so that the 50% width stays x at any slew.
    """
    base, top = (0.0, vdd) if high else (vdd, 0.0)
    toward = 1 if high else -1
    return [
        f"if $x > {number(ramp)}",
        f"  let t1 = {number(anchor - ramp / 2)}",
        f"  let t2 = {number(anchor + ramp / 2)}",
        f"  let t3 = {number(anchor - ramp / 2)} + ($x)",
        f"  let t4 = {number(anchor + ramp / 2)} + ($x)",
        '  set t1 = "$&t1"',
        '  set t2 = "$&t2"',
        '  set t3 = "$&t3"',
        '  set t4 = "$&t4"',
        f"  alter @v{pin.lower()}[pwl] = [ {prefix} $t1 {number(base)} $t2 {number(top)} $t3 {number(top)} $t4 {number(base)} ]",
        "else",
        f"  let t1 = {number(anchor - ramp / 2)}",
        f"  let t2 = {number(anchor)} + ($x)/2",
        f"  let t3 = {number(anchor + ramp / 2)} + ($x)",
        f"  let peak = {number(vdd / 2)} + {toward}*{number(vdd)}*($x)/{number(2 * ramp)}",
        '  set t1 = "$&t1"',
        '  set t2 = "$&t2"',
        '  set t3 = "$&t3"',
        '  set peak = "$&peak"',
        f"  alter @v{pin.lower()}[pwl] = [ {prefix} $t1 {number(base)} $t2 $peak $t3 {number(base)} ]",
        "end",
    ]


def first_levels(description, arc, edge):
    """Side levels before the pulse, which store the value opposite to the one the pulse must store.

    The side pins that the storage reads take the first levels that store that value.
    A scan multiplexer stores the same value with every select and data pin inverted,
    so inverting the side levels alone is not enough.
    """
    output = description.observed(arc.related_pin)
    rising = edge.output_edge == "rise"
    after = next(value for value in (0, 1) if description.stored_output(output, value) == rising)
    read = description.storage_inputs
    held = {pin: level for pin, level in edge.side.items() if pin not in read}
    levels = description.capture_levels(1 - after, held)
    return {pin: level for pin, level in levels.items() if pin in edge.side}


def pulse_settings(context, arc, edge, slew):
    """Stimulus and pass test of a pulse on the related pin that must store the record's side state.

    A high pulse is an arc's rise edge and a low pulse its fall edge. The side pins that
    the storage reads start at the other level, so that the pulse must store a change.
    """
    description = context.description
    if arc.related_pin in description.asynchronous_pins():
        return clearing_pulse_settings(context, arc, edge, slew)
    vdd = context.vdd
    ramp = context.ramp(slew)
    data_ramp = context.ramp(DATA_SLEW)
    span = settle(ramp, CONSTRAINT_LOAD)
    start = ramp / 2 + STARTUP
    passing = ramp + span
    failing = 1e-12
    high = edge.edge == "rise"
    if high:
        change = start + 1.5 * span
        anchor = start + 2 * span + ramp
        fixed = [(start, 1, ramp), (start + span, 0, ramp)]
        follows, after = "0", anchor - ramp
        clock = fixed + [(anchor, 1, ramp), (anchor + passing, 0, ramp)]
    else:
        change = start + 0.5 * span
        anchor = start + span + ramp
        fixed = [(start, 1, ramp)]
        follows, after = "1", anchor + ramp
        clock = fixed + [(anchor, 0, ramp), (anchor + passing, 1, ramp)]
    related_edge, glitch = "rise", False
    output = description.observed(arc.related_pin)
    pulse_level = 1 if high else 0
    target = 1 if edge.output_edge == "rise" else 0
    if (description.reads(output, arc.related_pin)
            and all(description.output_level(output, value, {arc.related_pin: pulse_level}) == target
                    for value in (0, 1))):

        # The pulse level alone sets the output, as on a gated clock, so the output edge
        # follows the pulse's first edge and must not come back at its second.
        follows, after, glitch = "0", anchor - ramp, True
        related_edge = edge.edge
    prefix = pwl(0, fixed, vdd)
    moving = moving_pulse(arc.related_pin, prefix, anchor, high, ramp, vdd)
    stop = anchor + passing + 1.5 * span
    sources = {arc.related_pin: pwl(0, clock, vdd)}
    for pin, start_level in first_levels(description, arc, edge).items():
        level = edge.side.get(pin, start_level)
        sources[pin] = (pwl(start_level, [(change, level, data_ramp)], vdd) if start_level != level
                        else pwl(level, [], vdd))
    held_sources(context, sources, {}, f"min_pulse_width of {arc.related_pin}")
    state = " ".join(str(level) for level in edge.side.values())
    return dict(sources=sources, moving_pin=arc.related_pin, moving=moving,
                output_edge=edge.output_edge, related_edge=related_edge, reference_pin=arc.related_pin,
                reference_edge=related_edge, output_anchor=anchor,
                follows=follows, reference_after=after, passing=passing, failing=failing, stop=stop,
                glitch=glitch, place=f"slew {slew * 1e12:.1f} ps, data {state}",
                criterion=edge.criterion, settled=start + span, related=arc.related_pin,
                output=output, state=state)


def clearing_pulse_settings(context, arc, edge, slew):
    """Stimulus and pass test of a pulse on a clear or preset pin, which must change a stored value.

    The pin starts active and turns inactive, the storage clock then stores the
    other value from the side levels, and the pulse to the active level follows. The
    output edge follows the pulse's first edge, so that edge's delay is pushed out.
    """
    description = context.description
    vdd = context.vdd
    ramp = context.ramp(slew)
    clock_ramp = context.ramp(DATA_SLEW)
    span = settle(ramp, CONSTRAINT_LOAD)
    start = ramp / 2 + STARTUP
    passing = ramp + span
    failing = 1e-12
    high = edge.edge == "rise"
    inactive = 0 if high else 1
    fixed = [(start, inactive, ramp)]
    clock = description.storage_clock
    stores = [(start + span, 1, clock_ramp), (start + 2 * span, 0, clock_ramp)]
    anchor = start + 3 * span + ramp
    prefix = pwl(1 - inactive, fixed, vdd)
    moving = moving_pulse(arc.related_pin, prefix, anchor, high, ramp, vdd)
    stop = anchor + passing + 1.5 * span
    sources = {arc.related_pin: pwl(1 - inactive, fixed + [(anchor, 1 - inactive, ramp),
                                                           (anchor + passing, inactive, ramp)], vdd),
               clock: pwl(0, stores, vdd)}
    held_sources(context, sources, edge.side, f"min_pulse_width of {arc.related_pin}")
    state = " ".join(str(level) for level in edge.side.values())
    return dict(sources=sources, moving_pin=arc.related_pin, moving=moving,
                output_edge=edge.output_edge, related_edge=edge.edge, reference_pin=arc.related_pin,
                reference_edge=edge.edge, output_anchor=anchor,
                follows="0", reference_after=anchor - ramp, passing=passing, failing=failing,
                stop=stop, glitch=False, place=f"slew {slew * 1e12:.1f} ps, data {state}",
                criterion=edge.criterion, settled=start + 2.5 * span, related=arc.related_pin,
                output=description.observed(arc.related_pin), state=state)


def pulse_records(description):
    """(table, column, arc, edge) of every pulse edge and side state."""
    records = []
    for arc in description.arcs_of("pulse"):
        prefix = arc_prefix(description, arc)
        for edge in arc.edges:
            level = "high" if edge.edge == "rise" else "low"
            column = sum(other.edge == edge.edge for other in arc.edges[:arc.edges.index(edge)])
            records.append((f"{prefix}pulse_{level}", column, arc, edge))
    return records


def pulse_row(context, table, column, arc, edge, slews):
    """Minimum pulse for one side state along the slews, as one deck."""
    points = [pulse_settings(context, arc, edge, slew) for slew in slews]
    positions = [(row, column) for row in range(len(points))]
    return search_row(context, table, f"data {points[0]['state']}", points, positions)


def point_rows(context, table, slew, prediction=None):
    """One bisection at any slew for each side state of the table, from the full bracket or from
    a bracket around the prediction."""
    rows = [search_row(context, table, f"direct data {settings['state']}", [settings], [(0, column)],
                       [prediction])
            for name, column, arc, edge in pulse_records(context.description) if name == table
            for settings in [pulse_settings(context, arc, edge, slew)]]
    if not rows:
        raise CharacterisationError(f"{context.description.path}: no pulse edge makes the table {table}")
    return rows


def pulse_rows(context, slews):
    return [pulse_row(context, table, column, arc, edge, slews)
            for table, column, arc, edge in pulse_records(context.description)]


def widest(tables, description):
    """A pulse must serve every side state, so the widest is written."""
    names = {table: 0 for table, _, _, _ in pulse_records(description)}
    for table, column, _, _ in pulse_records(description):
        names[table] = max(names[table], column + 1)
    for name, count in names.items():
        tables[f"{name}_each"] = tables[name][:, :count].copy()
        tables[name] = tables[name][:, :count].max(axis=1, keepdims=True)
    return tables
