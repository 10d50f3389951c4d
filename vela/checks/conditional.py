from vela import spice
from vela.checks.crosscheck import CrosscheckError, finite, measured
from vela.measure.common import CONSTRAINT_LOAD, GLITCH, MEASURE_MARGIN, PUSHOUT, STARTUP, pwl, settle
from vela.measure.constraint import constraint_records
from vela.spice import DECKS, Job, number

RESOLUTION = 0.1e-12
ABSOLUTE_BOUND = 2e-12
RELATIVE_BOUND = 0.05
POINT = (4, 4)
WORKERS = 1

# the moving edge leads the clock edge by EARLY at one end and trails it by LATE at the other
EARLY = 2.0e-9
LATE = -1.0e-9


def bound(second):
    return max(ABSOLUTE_BOUND, RELATIVE_BOUND * abs(second))


def within(product, second):
    product = finite(product, "product setup")
    second = finite(second, "second setup")
    return abs(product - second) <= bound(second)


def conditional_setups(description):
    """(table, arc, edge) of the rising edge of each setup that a when condition enables.

    A condition on a clear or preset pin is left out, and so is an edge measured in
    more than one side state, whose table is the worst of several decks.
    """
    asynchronous = description.asynchronous_pins()
    found = []
    for table, arc, edge in constraint_records(description, ("setup",)):
        if not arc.when or arc.timing_type != "setup_rising" or edge.edge != "rise" \
                or edge.criterion != "pushout":
            continue
        if any(pin in arc.when for pin in asynchronous):
            continue
        if sum(other.edge == edge.edge for other in arc.edges) > 1:
            continue
        found.append((table, arc, edge))
    return found


def setup_job(context, arc, edge, related_slew, constrained_slew):
    """A deck of its own: store the other value with the side levels held, then bisect the edge.

    One clock edge stores the value opposite to the moving edge's, and the capture
    edge follows. The criterion is the product's: the clock to output delay may grow
    by the pushout share over its value with the edge far ahead.
    """
    description = context.description
    vdd = context.vdd
    pin, related = arc.pin, arc.related_pin
    output = description.observed(related)
    clock_ramp = context.ramp(related_slew)
    pin_ramp = context.ramp(constrained_slew)
    span = settle(max(clock_ramp, pin_ramp), CONSTRAINT_LOAD)
    new = 1 if edge.edge == "rise" else 0
    rising = edge.output_edge == "rise"

    # store, then the capture edge with the moving edge before it
    first = clock_ramp / 2 + STARTUP
    window = first + span + clock_ramp
    clock_edge = window + EARLY + pin_ramp + clock_ramp
    stop = clock_edge - LATE + pin_ramp + 2 * span
    clock = [(first, 1, clock_ramp), (first + span, 0, clock_ramp), (clock_edge, 1, clock_ramp)]
    prefix = pwl(1 - new, [], vdd)
    sources = {related: pwl(0, clock, vdd),
               pin: pwl(1 - new, [(clock_edge - EARLY, new, pin_ramp)], vdd)}
    for name, level in edge.side.items():
        sources[name] = pwl(level, [], vdd)
    missing = [name for name in description.inputs if name not in sources]
    if missing:
        raise CrosscheckError(f"setup of {pin} leaves {', '.join(missing)} with no level")
    half = vdd / 2
    final = (1 - GLITCH) * vdd if rising else GLITCH * vdd
    passed = (f"(qlate > {number(half)}) & (qend > {number(final)})" if rising
              else f"(qlate < {number(half)}) & (qend < {number(final)})")
    deck = DECKS.get_template("crosscheck_setup.sp.j2").render(
        **context.common(f"setup of {pin}", sources, {output: number(CONSTRAINT_LOAD)}),
        pin=pin, related=related, output=output, condition=arc.when, prefix=prefix,
        before=number((1 - new) * vdd), after=number(new * vdd), half_ramp=number(pin_ramp / 2),
        clock_edge=number(clock_edge), early=number(EARLY), late=number(LATE),
        resolution=number(RESOLUTION), pushout=PUSHOUT, half=number(half),
        output_edge=edge.output_edge, window=number(window), passed=passed,
        end=number(stop - MEASURE_MARGIN), stop=number(stop))
    name = f"{context.cell}-crosscheck-setup-{pin}-{edge.edge}"
    return Job(name, deck, ["value", "delay", "early_ok", "late_ok", "steps", "transients"])


def second_value(results, job):
    """The bisected setup, once both ends of the bracket held."""
    if measured(results, "early_ok") < 0.5:
        raise CrosscheckError(f"{job.name}: the edge {EARLY * 1e9:g} ns before the clock edge fails")
    if measured(results, "late_ok") > 0.5:
        raise CrosscheckError(f"{job.name}: the edge {-LATE * 1e9:g} ns after the clock edge passes")
    return measured(results, "value")


def check(context, product, point=POINT):
    """Rows comparing each conditional setup table at one grid point with the direct bisection.

    product gives the tables, from a vela char result or from a written library.
    """
    row, column = point
    records = conditional_setups(context.description)
    points = []
    for table, arc, edge in records:
        (related_slews, constrained_slews), values = product.constraint(table, arc, edge)
        if row >= values.shape[0] or column >= values.shape[1]:
            raise CrosscheckError(f"{product.source}: {table} has no point {point}")
        points.append((float(related_slews[row]), float(constrained_slews[column]),
                       finite(float(values[row, column]), f"{table} {point}")))
    jobs = [setup_job(context, arc, edge, related, constrained)
            for (_, arc, edge), (related, constrained, _) in zip(records, points)]
    try:
        results = spice.run_jobs(jobs, context.build, WORKERS)
    except spice.SpiceError as error:
        raise CrosscheckError(str(error)) from error
    rows = []
    for (table, arc, edge), (related, constrained, value), job, results_of_job in zip(
            records, points, jobs, results):
        second = second_value(results_of_job, job)
        rows.append(dict(cell=context.cell, kind="setup", figure=f"{arc.pin} {table} when {arc.when}",
                         point=f"related slew {related * 1e12:.4g} ps, constrained slew "
                               f"{constrained * 1e12:.4g} ps",
                         product=value, second=second, bound=bound(second),
                         relative=RELATIVE_BOUND, passed=within(value, second), alike=[]))
    return rows
