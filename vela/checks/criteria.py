from vela import spice
from vela.measure.common import CONSTRAINT_LOAD, GLITCH, MEASURE_MARGIN
from vela.measure.constraint import constraint_records, constraint_settings
from vela.measure.pulse import pulse_records, pulse_settings
from vela.spice import DECKS, Job, number

FIELDS = ("start", "end", "high", "low")


def correct_points(context, slew):
    """Every constrained edge and side state with its moving edge at the passing end of the bracket."""
    description = context.description
    points = [(f"{table} {arc.pin}", edge, constraint_settings(context, arc, edge, slew, slew))
              for table, arc, edge in constraint_records(description)]
    points += [(f"{table} {arc.related_pin}", edge, pulse_settings(context, arc, edge, slew))
               for table, _, arc, edge in pulse_records(description)]
    return points


def correct_job(context, points):
    """One deck that simulates each point once, far from its constraint."""
    listed = []
    for name, _, settings in points:
        fixed = [f"alter @v{pin.lower()}[pwl] = [ {pwl} ]" for pin, pwl in settings["sources"].items()
                 if pin != settings["moving_pin"]]
        listed.append(dict(place=f"{name} {settings['place']}", fixed=fixed, moving=settings["moving"],
                           passing=number(settings["passing"]), stop=number(settings["stop"]),
                           settled=number(settings["settled"]),
                           end=number(settings["stop"] - MEASURE_MARGIN), output=settings["output"]))
    outputs = dict.fromkeys(settings["output"] for _, _, settings in points)
    deck = DECKS.get_template("correct.sp.j2").render(
        **context.common("correct results far from each constraint", points[0][2]["sources"],
                         {output: number(CONSTRAINT_LOAD) for output in outputs}),
        points=listed)
    expect = [f"p{index}_{field}" for index in range(len(points)) for field in FIELDS]
    return Job(f"{context.cell}-correct-results", deck, expect)


def judge(context, edge, values):
    """Where the result disagrees with the edge's criterion, what it shows; else an empty string.

    A pushout criterion needs an output edge toward output_edge. A glitch criterion needs
    the output within the glitch limit of one rail from the stored state to the end.
    """
    half = context.vdd / 2
    low, high = context.level(100 * GLITCH), context.level(100 * (1 - GLITCH))
    quiet = values["high"] < low or values["low"] > high
    if edge.criterion == "glitch":
        return "" if quiet else (f"output moves between {values['low']:.3f} and {values['high']:.3f} V "
                                 f"where the glitch limit expects no edge")
    rising = edge.output_edge == "rise"
    moved = (values["start"] < half < values["end"]) if rising else (values["start"] > half > values["end"])
    return "" if moved else (f"output goes from {values['start']:.3f} to {values['end']:.3f} V with no "
                             f"{edge.output_edge} edge for the pushout")


def simulate(context, slew):
    """(name, edge record, measured output levels) of every constrained edge and side state."""
    points = correct_points(context, slew)
    result = spice.run_jobs([correct_job(context, points)], context.build, 1)[0]
    return [(name, edge, {field: result[f"p{index}_{field}"] for field in FIELDS})
            for index, (name, edge, _) in enumerate(points)]
