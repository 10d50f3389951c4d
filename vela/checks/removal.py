from vela import spice
from vela.checks.crosscheck import CrosscheckError, finite, measured
from vela.measure.common import CONSTRAINT_LOAD, GLITCH, MEASURE_MARGIN, STARTUP, pwl, settle
from vela.measure.constraint import constraint_records
from vela.spice import DECKS, Job, number

RESOLUTION = 0.1e-12
ABSOLUTE_BOUND = 2e-12
RELATIVE_BOUND = 0.05
POINT = (4, 4)
WORKERS = 1

# bracket of the removed edge about the clock edge
EARLY = -1.0e-9
LATE = 2.0e-9


def bound(second):
    return max(ABSOLUTE_BOUND, RELATIVE_BOUND * abs(second))


def within(product, second):
    product = finite(product, "product removal")
    second = finite(second, "second removal")
    return abs(product - second) <= bound(second)


def removal_arcs(description):
    """(table, arc, edge) of every removal edge of the description."""
    return constraint_records(description, ("removal",))


def removal_job(context, arc, edge, related_slew, constrained_slew):
    """A deck of its own: store the other value, clear or preset it, then bisect the release.

    The clock stores the value that the side levels give, the pin under test then
    forces the stored value, and the clock edge follows once the output has settled.
    The release must leave the output within the glitch limit of its forced rail.
    """
    description = context.description
    vdd = context.vdd
    pin, related = arc.pin, arc.related_pin
    output = description.observed(related)
    forced = 0 if description.asynchronous_pins()[pin] == "clear" else 1
    rail = description.stored_output(output, forced)
    clock_ramp = context.ramp(related_slew)
    pin_ramp = context.ramp(constrained_slew)
    span = settle(max(clock_ramp, pin_ramp), CONSTRAINT_LOAD)
    active = 1 if arc.timing_type.endswith("_rising") else 0
    release = 1 if edge.edge == "rise" else 0

    # store, force, then the clock edge with the release around it
    first = clock_ramp / 2 + STARTUP
    force = first + 2 * span
    window = force + pin_ramp / 2 + span
    clock_edge = window - EARLY + pin_ramp
    stop = clock_edge + LATE + pin_ramp + span
    clock = [(first, active, clock_ramp), (first + span, 1 - active, clock_ramp),
             (clock_edge, active, clock_ramp)]
    prefix = pwl(release, [(force, 1 - release, pin_ramp)], vdd)
    sources = {related: pwl(1 - active, clock, vdd),
               pin: pwl(release, [(force, 1 - release, pin_ramp), (clock_edge + LATE, release, pin_ramp)], vdd)}
    for name, level in edge.side.items():
        sources[name] = pwl(level, [], vdd)
    missing = [name for name in description.inputs if name not in sources]
    if missing:
        raise CrosscheckError(f"removal of {pin} leaves {', '.join(missing)} with no level")
    glitch = GLITCH * vdd
    deck = DECKS.get_template("crosscheck_removal.sp.j2").render(
        **context.common(f"removal of {pin}", sources, {output: number(CONSTRAINT_LOAD)}),
        pin=pin, related=related, output=output, prefix=prefix,
        before=number((1 - release) * vdd), after=number(release * vdd),
        half_ramp=number(pin_ramp / 2), clock_edge=number(clock_edge),
        early=number(EARLY), late=number(LATE), resolution=number(RESOLUTION),
        window=number(window), end=number(stop - MEASURE_MARGIN), stop=number(stop),
        limit=number(rail * vdd + glitch), floor=number(rail * vdd - glitch))
    name = f"{context.cell}-crosscheck-removal-{pin}-{edge.edge}"
    return Job(name, deck, ["value", "late_kept", "early_kept", "steps", "transients"])


def second_value(context, results, job):
    """The bisected removal, once both ends of the bracket held."""
    if measured(results, "late_kept") < 0.5:
        raise CrosscheckError(f"{job.name}: the release {LATE * 1e9:g} ns after the clock edge "
                              f"does not keep the output")
    if measured(results, "early_kept") > 0.5:
        raise CrosscheckError(f"{job.name}: the release {-EARLY * 1e9:g} ns before the clock edge "
                              f"keeps the output")
    return measured(results, "value")


def check(context, product, point=POINT):
    """Rows comparing each removal table at one grid point with the direct bisection.

    product gives the tables, from a vela char result or from a written library.
    """
    row, column = point
    records = removal_arcs(context.description)
    points = []
    for table, arc, edge in records:
        (related_slews, constrained_slews), values = product.constraint(table, arc, edge)
        if row >= values.shape[0] or column >= values.shape[1]:
            raise CrosscheckError(f"{product.source}: {table} has no point {point}")
        points.append((float(related_slews[row]), float(constrained_slews[column]),
                       finite(float(values[row, column]), f"{table} {point}")))
    jobs = [removal_job(context, arc, edge, related, constrained)
            for (_, arc, edge), (related, constrained, _) in zip(records, points)]
    try:
        results = spice.run_jobs(jobs, context.build, WORKERS)
    except spice.SpiceError as error:
        raise CrosscheckError(str(error)) from error
    rows = []
    for (table, arc, edge), (related, constrained, value), job, results_of_job in zip(
            records, points, jobs, results):
        second = second_value(context, results_of_job, job)
        rows.append(dict(cell=context.cell, kind="removal", figure=f"{arc.pin} {table}",
                         point=f"related slew {related * 1e12:.4g} ps, constrained slew "
                               f"{constrained * 1e12:.4g} ps",
                         product=value, second=second, bound=bound(second),
                         relative=RELATIVE_BOUND, passed=within(value, second), alike=[]))
    return rows
