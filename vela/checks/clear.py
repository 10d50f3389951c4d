import itertools

import numpy as np

from vela import spice
from vela.cells import evaluate
from vela.checks import crosscheck
from vela.checks.crosscheck import CrosscheckError, finite, measured
from vela.context import TRANSIENT_OPTIONS
from vela.measure.common import GLITCH
from vela.spice import DECKS, Job, number

RELATIVE_BOUND = 0.01
ABSOLUTE_BOUND = 0.5e-12
POINT = (3, 3)
WORKERS = 1
ASYNCHRONOUS = ("clear", "preset")

# stimulus
CLOCK_SLEW = 50e-12
START = 0.1e-9
CLOCK_HIGH = 1e-9
QUIET = 1e-9
TAIL = 1e-9
TAIL_PER_FARAD = 10e3
MARGIN = 2e-12


def bound(second):
    return max(ABSOLUTE_BOUND, RELATIVE_BOUND * abs(second))


def within(product, second):
    product = finite(product, "product value")
    second = finite(second, "second value")
    return abs(product - second) <= bound(second)


def told_apart(first, second):
    """Whether handing one figure in for the other fails the comparison."""
    return abs(first - second) > bound(first) + bound(second)


def clear_arcs(description):
    """Every clear and preset delay arc of the description."""
    return [arc for arc in description.arcs_of("delay") if arc.timing_type in ASYNCHRONOUS]


def tables(arc):
    """The delay and transition tables of the arc's one output edge."""
    if len(arc.edges) != 1:
        raise CrosscheckError(f"{arc.related_pin} {arc.timing_type} of {arc.pin} measures "
                              f"{len(arc.edges)} edges, not one")
    edge = arc.edges[0].edge
    return f"cell_{edge}", f"{edge}_transition"


def ramp(header, slew, edge):
    """Full swing of the library's straight ramp for a table slew."""
    lower = header.number(f"slew_lower_threshold_pct_{edge}")
    upper = header.number(f"slew_upper_threshold_pct_{edge}")
    return slew * header.number("slew_derate_from_library") * 100.0 / (upper - lower)


def active_level(expression, pin, levels, what):
    states = [bool(evaluate(expression, dict(levels, **{pin: level}))) for level in (0, 1)]
    if states[0] == states[1]:
        raise CrosscheckError(f"{what} {expression!r} does not follow {pin}")
    return 1 if states[1] else 0


def stimulus(description, arc):
    """Clock, related pin and held levels that store the opposite of the arc's output edge."""
    attributes = description.storage.get("attributes", {})
    variables = description.storage.get("variables", [])
    final = 1 if arc.edges[0].edge == "rise" else 0
    value = description.stored_output(arc.pin, 1 - final)
    levels = description.capture_levels(value, arc.edges[0].side)
    known = dict(levels, **{name: value if index == 0 else 1 - value
                            for index, name in enumerate(variables)})
    if arc.related_pin not in levels:
        raise CrosscheckError(f"{description.path}: {arc.related_pin} takes no level while the clock stores")
    if arc.timing_type not in attributes:
        raise CrosscheckError(f"{description.path}: the storage group has no {arc.timing_type}")
    active = active_level(attributes[arc.timing_type], arc.related_pin, known, arc.timing_type)
    if levels[arc.related_pin] == active:
        raise CrosscheckError(f"{description.path}: {arc.related_pin} is active while the clock stores")
    clock = description.storage_clock
    clocked = attributes.get("clocked_on", attributes.get("enable"))
    if clocked is None:
        raise CrosscheckError(f"{description.path}: the storage group names no clock")
    clock_active = active_level(clocked, clock, known, "the clock")
    others = [pin for pin in description.inputs if pin not in (clock, arc.related_pin)]
    missing = [pin for pin in others if pin not in levels]
    if missing:
        raise CrosscheckError(f"{description.path}: {', '.join(missing)} take no level")
    held = {pin: levels[pin] for pin in others}
    return dict(clock=clock, clock_active=clock_active, active=active, held=held, final=final)


def clear_job(context, arc, slew, load):
    """One transient: the clock stores, the related pin ramps at the table slew, Q drives the load."""
    description = context.description
    header = context.header
    vdd = context.vdd
    levels = stimulus(description, arc)
    related_edge = "rise" if levels["active"] else "fall"
    output_edge = arc.edges[0].edge

    # store with one clock pulse, then the straight ramp
    clock_ramp = ramp(header, CLOCK_SLEW, "rise")
    clock_times = [START, START + clock_ramp, START + clock_ramp + CLOCK_HIGH,
                   START + 2 * clock_ramp + CLOCK_HIGH]
    ramp_start = clock_times[3] + QUIET
    ramp_end = ramp_start + ramp(header, slew, related_edge)
    stop = ramp_end + TAIL + TAIL_PER_FARAD * load

    # fall thresholds come in the order the output crosses them
    lower = header.number(f"slew_lower_threshold_pct_{output_edge}") * vdd / 100
    upper = header.number(f"slew_upper_threshold_pct_{output_edge}") * vdd / 100
    first, second = (lower, upper) if output_edge == "rise" else (upper, lower)
    deck = DECKS.get_template("crosscheck_clear.sp.j2").render(
        cell=context.cell, corner=context.corner.name, timing_type=arc.timing_type,
        related=arc.related_pin, output=arc.pin, models=context.models, netlist=context.netlist.resolve(),
        temp=number(context.corner.temp), options=TRANSIENT_OPTIONS, vdd=number(vdd),
        clock=levels["clock"], clock_idle=number((1 - levels["clock_active"]) * vdd),
        clock_active=number(levels["clock_active"] * vdd), clock_times=[number(t) for t in clock_times],
        inactive=number((1 - levels["active"]) * vdd), active=number(levels["active"] * vdd),
        ramp_start=number(ramp_start), ramp_end=number(ramp_end),
        held={pin: number(level * vdd) for pin, level in levels["held"].items()},
        load=number(load), ports=list(description.ports), step=number(context.step), stop=number(stop),
        end=number(stop - MARGIN), related_edge=related_edge, output_edge=output_edge,
        related_threshold=number(header.number(f"input_threshold_pct_{related_edge}") * vdd / 100),
        output_threshold=number(header.number(f"output_threshold_pct_{output_edge}") * vdd / 100),
        first=number(first), second=number(second))
    name = f"{context.cell}-crosscheck-{arc.timing_type}-{arc.related_pin}-{arc.pin}"
    return Job(name, deck, ["stored", "final", "delay", "transition", "supply"]), levels["final"]


def second_values(context, results, job, final, load):
    """Delay, transition and internal energy, once the output held the stored value and reached
    the forced one.

    The energy is the supply charge from the ramp's start to the end times Vdd, less the
    load's C Vdd^2 on a rise. Leakage over the window is about 1e-3 of it and is not taken off.
    """
    vdd = context.vdd
    for key, level, what in (("stored", 1 - final, "did not hold the stored value"),
                             ("final", final, "did not reach the forced value")):
        if abs(measured(results, key) / vdd - level) > GLITCH:
            raise CrosscheckError(f"{job.name}: the output {what} ({measured(results, key):.3f} V)")
    derate = context.header.number("slew_derate_from_library")
    energy = vdd * measured(results, "supply") - final * load * vdd ** 2
    return measured(results, "delay"), measured(results, "transition") / derate, energy


def product_point(product, arc, point):
    """The slew, load and product values of the arc's two tables and its energy at one grid point."""
    delay_name, transition_name = tables(arc)
    energy_name = f"{arc.edges[0].edge}_power"
    delay_axes, delays = product.delay(arc, delay_name)
    transition_axes, transitions = product.delay(arc, transition_name)
    energy_axes, energies = product.energy(arc, arc.edges[0].edge)
    for name, axes in ((transition_name, transition_axes), (energy_name, energy_axes)):
        if any(not np.array_equal(one, other) for one, other in zip(delay_axes, axes)):
            raise CrosscheckError(f"{product.source}: {delay_name} and {name} of "
                                  f"{arc.related_pin} {arc.timing_type} have different axes")
    row, column = point
    if row >= delays.shape[0] or column >= delays.shape[1]:
        raise CrosscheckError(f"{product.source}: {delay_name} has no point {point}")
    return (float(delay_axes[0][row]), float(delay_axes[1][column]),
            {delay_name: float(delays[row, column]), transition_name: float(transitions[row, column]),
             energy_name: float(energies[row, column])})


def check(context, product, point=POINT):
    """Rows comparing each clear or preset arc's delay and transition with a deck of its own."""
    arcs = clear_arcs(context.description)
    points = [product_point(product, arc, point) for arc in arcs]
    built = [clear_job(context, arc, slew, load) for arc, (slew, load, _) in zip(arcs, points)]
    try:
        results = spice.run_jobs([job for job, _ in built], context.build, WORKERS)
    except spice.SpiceError as error:
        raise CrosscheckError(str(error)) from error
    rows = []
    for arc, (slew, load, values), (job, final), result in zip(arcs, points, built, results):
        *timed, energy = second_values(context, result, job, final, load)
        seconds = dict(zip(tables(arc), timed))
        place = f"slew {slew * 1e12:.4g} ps, load {load * 1e15:.4g} fF"
        family = []
        for name, second in seconds.items():
            family.append(dict(cell=context.cell, kind="clear" if arc.timing_type == "clear" else "preset",
                               figure=f"{arc.related_pin} to {arc.pin} {name}", point=place,
                               product=values[name], second=second, bound=bound(second),
                               relative=RELATIVE_BOUND, passed=within(values[name], second), alike=[]))
        for first, other in itertools.combinations(family, 2):
            if not told_apart(first["second"], other["second"]):
                first["alike"].append(other["figure"])
                other["alike"].append(first["figure"])
        energy_name = f"{arc.edges[0].edge}_power"
        family.append(crosscheck.make_row(context.cell, "energy", f"{arc.related_pin} to {arc.pin} {energy_name}",
                                          place, values[energy_name], energy, crosscheck.ENERGY_BOUND))
        rows += family
    return rows
