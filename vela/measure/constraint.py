import math
from dataclasses import dataclass

import numpy as np

from vela import spice
from vela.context import CharacterisationError
from vela.measure.common import (CONSTRAINT_LOAD, DATA_SLEW, GLITCH, MEASURE_MARGIN, PUSHOUT, RESOLUTION,
                                 STARTUP, add_counts, arc_prefix, edge_names, family, pwl, settle)
from vela.spice import DECKS, Job, number


BRACKET = 16e-12
POINT_FIELDS = ("value", "steps", "widenings", "transients", "reference_delay",
                "reference_transition")
GLITCH_FIELDS = ("value", "steps", "widenings", "transients")


def moving_edge(pin, prefix, anchor, sign, before, after, ramp, vdd):
    """Control lines that place an edge at anchor + sign * x for the variable $x."""
    offset = "+" if sign > 0 else "-"
    return [
        f"let ta = {number(anchor)} {offset} ($x) - {number(ramp / 2)}",
        f"let tb = {number(anchor)} {offset} ($x) + {number(ramp / 2)}",
        'set ta = "$&ta"',
        'set tb = "$&tb"',
        f"alter @v{pin.lower()}[pwl] = [ {prefix} $ta {number(before * vdd)} $tb {number(after * vdd)} ]",
    ]


@dataclass
class Row:
    """One search deck and the table places of its points, in the order it walks them."""
    table: str
    name: str
    places: list
    positions: list
    predicted: list
    cost: float
    job: Job
    fields: list
    settings: list


def search_point(context, settings, prediction):
    passing, failing = settings["passing"], settings["failing"]
    if passing - failing <= 2 * (BRACKET + RESOLUTION):
        raise CharacterisationError(f"{settings['place']}: full bracket narrower than a predicted one")
    if prediction is None:
        bracket, guess = "full", ""
    elif prediction == "row":
        bracket, guess = "row", ""
    else:
        bracket, guess = "given", number(prediction)
    fixed = [f"alter @v{pin.lower()}[pwl] = [ {pwl} ]" for pin, pwl in settings["sources"].items()
             if pin != settings["moving_pin"]]
    point = dict(
        place=settings["place"], fixed=fixed, moving=settings["moving"],
        related_edge=settings["related_edge"], reference_pin=settings["reference_pin"],
        reference_edge=settings["reference_edge"], output_anchor=number(settings["output_anchor"]),
        follows=settings["follows"], reference_after=number(settings["reference_after"]),
        stop=number(settings["stop"]), end=number(settings["stop"] - MEASURE_MARGIN),
        passing=number(passing), failing=number(failing),
        passing_limit=number(passing - RESOLUTION), failing_limit=number(failing + RESOLUTION),
        highest=number(passing - BRACKET), lowest=number(failing + BRACKET),
        bracket=bracket, prediction=guess, criterion=settings["criterion"])
    if settings["criterion"] == "glitch":

        # no output edge to time, so the output must stay near one rail from the stored state on
        return dict(point, rise=False, output_edge="", settled=number(settings["settled"]),
                    low=number(context.level(100 * GLITCH)), high=number(context.level(100 * (1 - GLITCH))))
    rising = settings["output_edge"] == "rise"
    first, second = context.transition_levels(rising)
    final = context.level(100 * (1 - GLITCH)) if rising else context.level(100 * GLITCH)
    return dict(point, rise=rising, output_edge=settings["output_edge"], first=number(first),
                second=number(second), final=number(final),
                glitch=number(final) if settings["glitch"] else "")


def search_job(context, name, points, predictions):
    """One deck that bisects its points in order, each from its own reference transient.

    A prediction is None for the full bracket, "row" for the linear extrapolation of
    the two points before it, or a value.
    """
    if len(predictions) != len(points):
        raise CharacterisationError(f"{name}: {len(predictions)} predictions for {len(points)} points")
    if "row" in predictions[:2]:
        raise CharacterisationError(f"{name}: extrapolation needs the two points before it")
    output, related = points[0]["output"], points[0]["related"]
    deck = DECKS.get_template("search.sp.j2").render(
        **context.common(name, points[0]["sources"], {output: number(CONSTRAINT_LOAD)}),
        related=related, output=output, half=number(context.half), pushout=PUSHOUT,
        resolution=number(RESOLUTION), width=number(BRACKET),
        points=[search_point(context, settings, prediction)
                for settings, prediction in zip(points, predictions)])
    return Job(f"{context.cell}-{name.replace(' ', '-')}", deck, ["failed_point", "failed_end"])


def search_row(context, table, name, points, positions, predictions=None):
    """A row whose first two points take the full bracket and the rest a prediction."""
    if predictions is None:
        predictions = [None if index < 2 else "row" for index in range(len(points))]
    job = search_job(context, f"{table.replace('_', ' ')} {name}", points, predictions)
    return Row(table=table, name=name, places=[point["place"] for point in points],
               positions=positions, predicted=[prediction is not None for prediction in predictions],
               cost=sum(point["stop"] for point in points), job=job,
               fields=[GLITCH_FIELDS if point["criterion"] == "glitch" else POINT_FIELDS for point in points],
               settings=points)


def bisection_transients(criterion, width, resolution=RESOLUTION):
    """Transients of one bisection that never widens: the reference where a delay is pushed
    out, the two bracket ends and the halvings of the bracket down to the resolution."""
    if not width > 0 or not resolution > 0:
        raise CharacterisationError(f"a bracket of {width!r} s at a resolution of {resolution!r} s")
    halvings = max(math.ceil(math.log2(width / resolution) - 1e-9), 0)
    return (0 if criterion == "glitch" else 1) + 2 + halvings


def planned_transients(rows):
    """Every point of the rows bisected alone from its full bracket, as if no prediction held."""
    return sum(bisection_transients(settings["criterion"], settings["passing"] - settings["failing"])
               for row in rows for settings in row.settings)


def held_sources(context, sources, side, where):
    """Constant sources for the side pins; every input must then have a source."""
    for pin, level in side.items():
        sources[pin] = pwl(level, [], context.vdd)
    missing = [pin for pin in context.description.inputs if pin not in sources]
    if missing:
        raise CharacterisationError(f"{context.description.path}: {where} leaves {', '.join(missing)} "
                                    f"with no level")
    return sources


def constraint_settings(context, arc, edge, related_slew, constrained_slew):
    """Stimulus and pass test of one constrained edge of a setup, hold, recovery or removal arc."""
    vdd = context.vdd
    kind = "setup" if family(arc) in ("setup", "recovery") else "hold"
    active = 1 if arc.timing_type.endswith("_rising") else 0
    related_ramp = context.ramp(related_slew)
    constrained_ramp = context.ramp(constrained_slew)
    span = settle(related_ramp, CONSTRAINT_LOAD)
    start = related_ramp / 2 + STARTUP
    passing = related_ramp / 2 + constrained_ramp / 2 + 1.5e-9
    failing = -(related_ramp / 2 + constrained_ramp / 2 + 1.0e-9)
    new = 1 if edge.edge == "rise" else 0
    settled = start + span
    description = context.description
    output = description.observed(arc.related_pin)
    passes = arc.pin in description.storage_inputs and description.follows_while_open(output)
    if description.reads(output, arc.related_pin):

        # the output follows the related pin's return edge too, so the window opens later
        settled = start + 1.5 * span
    if kind == "setup":
        initial = 1 - new
        earliest = start + span + constrained_ramp
        if passes:

            # The output follows the moving edge while the related pin holds the latch
            # open, so the edge comes a settling span after it opens. Nearer the opening
            # edge the latch's internal clock is still switching, and on dlxtp_1 at 5 ps
            # slews the reference D to Q delay taken there is 24 to 28 ps off.
            earliest += span
        capture = max(start + 2 * span, earliest + passing + constrained_ramp)
        fixed = []
        sign = -1
        stop = max(capture + 1.5 * span, capture - failing + constrained_ramp / 2 + 0.2e-9)
        if passes:

            # the pushout limit follows the moving edge, out to the failing end
            stop = max(stop, capture - failing + constrained_ramp / 2 + 1.5e-9)
    else:
        initial = new
        change = max(start + 1.5 * span, start + related_ramp / 2 + constrained_ramp / 2 + 0.5e-9)
        fixed = [(change, 1 - new, constrained_ramp)]
        earliest = change + constrained_ramp + 0.05e-9
        if arc.pin in description.asynchronous_pins() or passes:

            # The clear or preset, or the open latch, passes the edge before the closing
            # one to the output, so the glitch window opens once it has settled and the
            # moving edge comes later.
            settled = change + constrained_ramp / 2 + span
            earliest = settled + constrained_ramp / 2
        capture = max(start + 2 * span, earliest + constrained_ramp - failing)
        sign = 1
        stop = capture + passing + span
    related = [(start, active, related_ramp), (start + span, 1 - active, related_ramp),
               (capture, active, related_ramp)]
    before = initial if not fixed else fixed[-1][1]
    first, preset = initial, {}
    if edge.stored is not None:

        # Where the first clock edge would keep an unknown value (an enable that is off),
        # other levels store the record's value and the pins move to theirs after it.
        preset = context.description.capture_levels(edge.stored)
        switch = (start + span / 2, context.ramp(DATA_SLEW))
        first = preset.get(arc.pin, initial)
        if first != initial:
            fixed = [(switch[0], initial, switch[1])] + fixed
    prefix = pwl(first, fixed, vdd)
    moving = moving_edge(arc.pin, prefix, capture, sign, before, new, constrained_ramp, vdd)
    reference = sign * passing
    sources = {arc.related_pin: pwl(1 - active, related, vdd),
               arc.pin: pwl(first, fixed + [(capture + reference, new, constrained_ramp)], vdd)}
    held_sources(context, sources, edge.side, f"{arc.timing_type} of {arc.pin}")
    for pin, level in edge.side.items():
        if pin in preset and preset[pin] != level:
            sources[pin] = pwl(preset[pin], [(switch[0], level, switch[1])], vdd)
    place = (f"related slew {related_slew * 1e12:.1f} ps, "
             f"constrained slew {constrained_slew * 1e12:.1f} ps")
    related_edge = "rise" if active else "fall"
    reference = dict(reference_pin=arc.related_pin, reference_edge=related_edge, follows="0",
                     reference_after=capture - related_ramp)
    if passes and kind == "setup":

        # an open latch pushes out the delay from the moving edge itself
        reference = dict(reference_pin=arc.pin, reference_edge=edge.edge, follows="-1",
                         reference_after=capture - passing - constrained_ramp)
    return dict(sources=sources, moving_pin=arc.pin, moving=moving, output_edge=edge.output_edge,
                related_edge=related_edge, output_anchor=capture, passing=passing, failing=failing,
                stop=stop, glitch=kind == "hold", place=place, criterion=edge.criterion,
                settled=settled, related=arc.related_pin, output=output, **reference)


def constraint_records(description, families=("setup", "hold", "recovery", "removal")):
    """(table, arc, edge) of every constrained edge and side state, in the order of the description."""
    records = []
    for arc in description.arcs_of("constraint"):
        if family(arc) not in families:
            continue
        prefix = arc_prefix(description, arc)
        for edge, name in zip(arc.edges, edge_names(arc)):
            records.append((f"{prefix}{family(arc)}_{name}", arc, edge))
    return records


def written_tables(description, families=("setup", "hold", "recovery", "removal")):
    """(table, records) of every constraint table that Liberty holds, in the order of the description.

    An edge measured in one side state writes its record's table. An edge measured in
    more than one writes the worst of them under the plain edge name.
    """
    written = {}
    for table, arc, edge in constraint_records(description, families):
        name = f"{arc_prefix(description, arc)}{family(arc)}_{edge.edge}"
        written.setdefault(name, []).append(table)
    return [(name if len(records) > 1 else records[0], records) for name, records in written.items()]


def find_record(description, table):
    """The arc and edge record of a table; a worst of several side states gives its first record."""
    for name, arc, edge in constraint_records(description):
        if name == table:
            return arc, edge
    for name, records in written_tables(description):
        if name == table:
            return find_record(description, records[0])
    raise CharacterisationError(f"{description.path}: no constrained edge makes the table {table}")


def setter(description, table, value_of):
    """The side-state record whose value sets a written table at one point.

    value_of gives a record's value there. The largest value sets the table, the
    first record in the description's order on a tie.
    """
    for name, records in written_tables(description):
        if name == table:
            values = [value_of(record) for record in records]
            return records[int(np.argmax(values))]
    find_record(description, table)
    return table


def constraint_row(context, table, arc, edge, related_slew, constrained_slews, row):
    """One constrained edge along the constrained slews at one related slew, as one deck."""
    points = [constraint_settings(context, arc, edge, related_slew, constrained)
              for constrained in constrained_slews]
    positions = [(row, column) for column in range(len(points))]
    return search_row(context, table, f"row {row}", points, positions)


def row_values(row, result):
    """Each point's value and counts, or an error naming the point whose bracket never held."""
    failed = result["failed_point"]
    if failed != -1:
        index = int(failed)
        if index != failed or not 0 <= index < len(row.places):
            raise CharacterisationError(f"{row.job.name}: garbled failed point {failed}")
        end = "passing end fails" if result["failed_end"] > 0.5 else "failing end passes"
        raise CharacterisationError(f"{row.table} {row.name} point {index} ({row.places[index]}): "
                                    f"the {end} at the full bracket")
    points = []
    for index in range(len(row.places)):
        keys = {field: f"p{index}_{field}" for field in row.fields[index]}
        missing = [key for key in keys.values() if key not in result]
        if missing:
            raise CharacterisationError(f"{row.job.name}: results missing: {', '.join(missing)}")
        point = {field: result[key] for field, key in keys.items()}
        for field in ("steps", "widenings", "transients"):
            point[field] = int(round(point[field]))
        point["predicted"] = row.predicted[index]
        points.append(point)
    return points


def run_rows(context, rows, workers=None):
    """Point values of each row; the costliest decks start first to shorten the tail."""
    workers = context.workers if workers is None else workers
    order = sorted(range(len(rows)), key=lambda index: -rows[index].cost)
    results = spice.run_jobs([rows[index].job for index in order], context.build, workers)
    values = [None] * len(rows)
    for index, result in zip(order, results):
        values[index] = row_values(rows[index], result)
    return values


def count_searches(counts, rows, values):
    points = [point for row_points in values for point in row_points]
    predicted = [point for point in points if point["predicted"]]
    add_counts(counts, ngspice_runs=len(rows), bisections=len(points),
               predicted_bisections=len(predicted),
               constraint_transients=sum(point["transients"] for point in points),
               predicted_transients=sum(point["transients"] for point in predicted),
               bisection_steps=sum(point["steps"] for point in points),
               widenings=sum(point["widenings"] for point in points))


def constraint_rows(context, slews):
    """Rows of every constrained edge, one deck for each related slew."""
    return [constraint_row(context, table, arc, edge, related, slews, index)
            for table, arc, edge in constraint_records(context.description)
            for index, related in enumerate(slews)]


def row_tables(rows, values, size):
    """Each row's point values placed in its table."""
    tables = {}
    for row, points in zip(rows, values):
        table = tables.setdefault(row.table, np.zeros((size, size)))
        for position, point in zip(row.positions, points):
            table[position] = point["value"]
    return tables


def point_row(context, table, related_slew, constrained_slew, prediction=None):
    """One bisection at any slew pair, as a deck of its own, from the full bracket or from a
    bracket around the prediction that widens until both ends hold."""
    arc, edge = find_record(context.description, table)
    settings = constraint_settings(context, arc, edge, related_slew, constrained_slew)
    return search_row(context, table, "direct", [settings], [(0, 0)], [prediction])


def constraint_point(context, table, related_slew, constrained_slew):
    """One direct bisection from the full bracket at any slew pair."""
    return run_rows(context, [point_row(context, table, related_slew, constrained_slew)], 1)[0][0]["value"]


def worst(tables, description):
    """Where an edge is measured in more than one side state, the table holds the largest value."""
    for name, records in written_tables(description):
        if len(records) > 1:
            tables[name] = np.max([tables[record] for record in records], axis=0)
    return tables
