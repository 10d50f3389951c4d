import itertools
import math

import numpy as np

from vela import spice
from vela.cells import when
from vela.context import TRANSIENT_OPTIONS, CharacterisationError
from vela.measure.common import CONSTRAINT_LOAD, pwl
from vela.measure.leakage import leakage_output
from vela.measure.power import energy_keys
from vela.netlist import read_subcircuit
from vela.spice import DECKS, Job, number

WORKERS = 2

CAPACITANCE_BOUND = 0.01
LEAKAGE_BOUND = 1e-3
ENERGY_BOUND = 0.01

# stimulus
EDGE_SLEW = 50e-12
EDGE_GAP = 1e-9
STARTUP = 0.1e-9
MARGIN = 2e-12
QUIET_LOAD = CONSTRAINT_LOAD
HELD = 0.1

# hold
HOLD = 1.0
HOLD_WINDOW = 0.1
HOLD_STEP = 1e-3
SETTLED = 0.1

# energy windows
FINE_STEP = 1e-12
LEAD = 0.1e-9
TAIL = 2e-9
TAIL_PER_FARAD = 100e3
SWING = 0.9

# small-signal capacitance
BIAS_POINTS = 361
FREQUENCY = 1e6

# The hold keeps ngspice's default current tolerance, because the product's
# transient setting of 1.8 nA is far above a leakage current of 30 pA.
HOLD_OPTIONS = "method=gear"

UNITS = {"capacitance": ("fF", 1e15), "leakage": ("pW", 1e12), "energy": ("fJ", 1e15),
         "removal": ("ps", 1e12), "clear": ("ps", 1e12), "preset": ("ps", 1e12), "setup": ("ps", 1e12)}

# kinds whose bound has an absolute floor
FLOORED = ("removal", "clear", "preset", "setup")


class CrosscheckError(CharacterisationError):
    pass


# comparison


def finite(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise CrosscheckError(f"{name} is not a finite number: {value!r}")
    return float(value)


def bound(second, relative):
    return relative * abs(second)


def within(product, second, relative):
    """The product's value against the second value, relative to the second value."""
    product = finite(product, "product value")
    second = finite(second, "second value")
    if second == 0:
        raise CrosscheckError("second value is zero, so no relative bound exists")
    return abs(product - second) <= bound(second, relative)


def told_apart(first, second, relative):
    """Whether a swap of two figures fails even when the product errs by a whole bound."""
    return abs(first - second) > bound(first, relative) + bound(second, relative)


def make_row(cell, kind, figure, point, product, second, relative):
    return dict(cell=cell, kind=kind, figure=figure, point=point, product=float(product),
                second=float(second), bound=bound(second, relative), relative=relative,
                passed=within(product, second, relative), alike=[])


def mark_alike(rows):
    """Name, on each row, the rows of its family that a swap with would not fail."""
    for first, second in itertools.combinations(rows, 2):
        if not told_apart(first["second"], second["second"], first["relative"]):
            first["alike"].append(second["figure"])
            second["alike"].append(first["figure"])
    return rows


def measured(results, key):
    if key not in results:
        raise CrosscheckError(f"measurement {key} missing")
    return finite(results[key], f"measurement {key}")


# the characterised result


def entry(container, key, where=""):
    if not isinstance(container, dict) or key not in container:
        raise CrosscheckError(f"result has no {where}{key}")
    return container[key]


def table(values, shape, name):
    if not isinstance(values, list):
        raise CrosscheckError(f"{name} is not a list of numbers")
    try:
        array = np.array(values, dtype=object)
    except ValueError:
        raise CrosscheckError(f"{name} is not a rectangular table") from None
    if array.shape != shape:
        raise CrosscheckError(f"{name} has shape {array.shape}, not {shape}")
    for value in array.flat:
        finite(value, f"a value of {name}")
    return array.astype(float)


def axis(result, key):
    values = entry(result, key)
    array = table(values, (len(values) if isinstance(values, list) else 0,), key)
    if len(array) < 2 or np.any(np.diff(array) <= 0) or array[0] <= 0:
        raise CrosscheckError(f"{key} is not an increasing axis of two or more positive values")
    return array


def read_result(context, result):
    """The figures to check, with every key present and every value finite."""
    description = context.description
    cell = entry(result, "cell")
    if cell != context.cell:
        raise CrosscheckError(f"result is for {cell}, not {context.cell}")
    vdd = finite(entry(result, "vdd"), "vdd")
    if abs(vdd - context.vdd) > 1e-9:
        raise CrosscheckError(f"result vdd {vdd} differs from the corner's {context.vdd}")
    slews = axis(result, "slews")
    loads = axis(result, "loads")

    capacitance, input_energy = {}, {}
    for pin in description.inputs:
        for edge in ("rise", "fall"):
            key = f"{pin}_{edge}"
            capacitance[key] = finite(entry(entry(result, "capacitance"), key, "capacitance "),
                                      f"capacitance {key}")
            input_energy[key] = table(entry(entry(result, "input_energy"), key, "input_energy "),
                                      (len(slews),), f"input_energy {key}")
    keys = clocked_energy(description)
    output_energy = {edge: table(entry(entry(result, "output_energy"), key, "output_energy "),
                                 (len(slews), len(loads)), f"output_energy {key}")
                     for edge, key in keys.items()}

    leakage = {}
    states = entry(result, "leakage")
    if not isinstance(states, list):
        raise CrosscheckError("result leakage is not a list of states")
    for item in states:
        name = entry(item, "when", "leakage ")
        if name in leakage:
            raise CrosscheckError(f"leakage state {name} appears twice")
        leakage[name] = finite(entry(item, "power", f"leakage {name} "), f"leakage {name}")
    expected = [when(state) for state in description.leakage_states()]
    if sorted(leakage) != sorted(expected):
        raise CrosscheckError(f"leakage states {sorted(leakage)} are not {sorted(expected)}")
    return dict(slews=slews, loads=loads, capacitance=capacitance, input_energy=input_energy,
                output_energy=output_energy, leakage=leakage)


def clocked_energy(description):
    """The result's output energy key of each edge of the first arc related to the storage clock.

    The capture deck switches the output with an edge of the storage clock, so on a
    latch it checks the GATE to Q energy and not that of the first arc, D to Q.
    """
    arcs = [arc for arc in description.arcs_of("delay") if arc.related_pin == description.storage_clock]
    if not arcs:
        raise CrosscheckError(f"{description.path}: no delay arc is related to the storage clock "
                              f"{description.storage_clock}")
    keys = {edge.edge: key for _, edge, key in energy_keys(description, arcs[:1])}
    if sorted(keys) != ["fall", "rise"] or len(arcs[0].edges) != 2:
        raise CrosscheckError(f"{description.path}: {arcs[0].related_pin} to {arcs[0].pin} does not "
                              f"measure one rise and one fall of the output")
    return {edge: keys[edge] for edge in ("rise", "fall")}


def energy_point(figures, vdd):
    """The middle slew and the smallest load whose C Vdd^2 reaches the rise energy there.

    At that load a missing or doubled C Vdd^2 term moves the rise figure by at
    least its own size.
    """
    row = len(figures["slews"]) // 2
    rise = abs(figures["output_energy"]["rise"][row])
    loads = figures["loads"]
    for column, load in enumerate(loads):
        if load * vdd ** 2 >= rise[column]:
            return row, column
    return row, len(loads) - 1


# transient decks


def state_nodes(context):
    subcircuit = read_subcircuit(context.netlist, context.cell)
    return sorted(set(subcircuit.devices[["drain", "gate", "source"]].values.ravel())
                  - set(subcircuit.ports))


def transient_job(context, name, points, nodes=(), options=TRANSIENT_OPTIONS):
    values = context.common(name, points[0]["sources"], {}, options=options)
    deck = DECKS.get_template("crosscheck_transient.sp.j2").render(
        **values, output=output_of(context), load=points[0]["load"], points=points,
        nodes=list(enumerate(nodes)))
    expect = []
    for point in points:
        for measure in point["windows"]:
            prefix = f"{point['key']}_{measure['name']}"
            expect += [f"{prefix}_{kind}" for kind in ("supply", "load", "initial", "output")]
            expect += [f"{prefix}_{pin.lower()}" for pin in point["sources"]]
        expect += [f"{point['key']}_n{index}" for index in range(len(nodes))]
    return Job(f"{context.cell}-crosscheck-{name.replace(' ', '-')}", deck, expect)


def window(name, start, end, final=None, load_share=False):
    return dict(name=name, start=number(start), end=number(end), duration=end - start,
                final=final, load_share=load_share)


def capture(value, start, ramp):
    """Clock edges that store the data value, and the time after them."""
    gap = ramp + EDGE_GAP
    return [(start + gap, 1, ramp), (start + 2 * gap, 0, ramp)], start + 3 * gap


def output_of(context):
    return leakage_output(context.description)


def stored_levels(context, output_level, held=None):
    """The storing clock and the input levels that store output_level."""
    description = context.description
    stored = description.stored_output(output_of(context), output_level)
    return description.storage_clock, description.capture_levels(stored, held)


def quiet_state(context):
    """Every input low but those that must be high to store the output low, and the output low."""
    clock, levels = stored_levels(context, 0)
    return {clock: 0, **levels, output_of(context): 0}


def hold_point(context, index, state):
    """Store the state's output, set its inputs, then hold until the slow nodes settle.

    A node held only by off transistors approaches its level as 1/t, and about
    1 nA still flows 20 ns after the last edge, so the hold lasts a second. The
    maximum step grows with it and the hold costs a few hundred steps.
    """
    ramp = context.ramp(EDGE_SLEW)
    stored = state[output_of(context)]
    clock_pin, levels = stored_levels(context, stored)
    clock, after = capture(stored, ramp / 2 + STARTUP, ramp)
    if state.get(clock_pin, 0):
        clock.append((after, 1, ramp))
        after += ramp + EDGE_GAP
    sources = {clock_pin: pwl(0, clock, context.vdd)}
    for pin, level in levels.items():
        final = state.get(pin, level)
        sources[pin] = pwl(level, [(after, final, ramp)] if final != level else [], context.vdd)
    end = after + HOLD
    windows = [window("previous", end - 2 * HOLD_WINDOW, end - HOLD_WINDOW),
               window("last", end - HOLD_WINDOW, end)]
    return dict(key=f"s{index}", stop=number(end + MARGIN), limit=number(HOLD_STEP),
                load=number(QUIET_LOAD), windows=windows, sources=sources)


def hold_job(context):
    points = [hold_point(context, index, state)
              for index, state in enumerate(context.description.leakage_states())]
    return transient_job(context, "hold", points, nodes=state_nodes(context), options=HOLD_OPTIONS)


def hold_power(context, results, index, state, name):
    """Mean power of every source over a hold window, as the operating point counts it."""
    prefix = f"s{index}_{name}"
    energy = context.vdd * measured(results, f"{prefix}_supply")

    # input pins held high draw gate leakage from their sources
    energy += sum(state[pin] * context.vdd * measured(results, f"{prefix}_{pin.lower()}")
                  for pin in context.description.inputs)
    return energy / HOLD_WINDOW


def check_level(context, value, high, what):
    if abs(value / context.vdd - high) > HELD:
        raise CrosscheckError(f"{context.cell}: {what} left {output_of(context)} at {value:.3f} V")


def hold_figures(context, results):
    """Leakage of each state at the end of its hold, checked for state and settling."""
    powers = {}
    for index, state in enumerate(context.description.leakage_states()):
        name = when(state)
        check_level(context, measured(results, f"s{index}_last_output"), state[output_of(context)],
                    f"hold of {name}")
        previous = hold_power(context, results, index, state, "previous")
        last = hold_power(context, results, index, state, "last")
        if last <= 0:
            raise CrosscheckError(f"{context.cell}: hold of {name} gives {last:.4g} W")
        if abs(previous - last) > SETTLED * bound(last, LEAKAGE_BOUND):
            raise CrosscheckError(f"{context.cell}: hold of {name} has not settled "
                                  f"({previous:.6g} W then {last:.6g} W)")
        powers[name] = last
    return powers


def held_nodes(context, results, state):
    index = context.description.leakage_states().index(state)
    return {f"xdut.{node}": number(measured(results, f"s{index}_n{position}"))
            for position, node in enumerate(state_nodes(context))}


def edge_window(name, edge_time, ramp, load, final, load_share=False):
    start = edge_time - ramp / 2 - LEAD
    end = edge_time + ramp / 2 + TAIL + TAIL_PER_FARAD * load
    return window(name, start, end, final, load_share), end


def output_energy_job(context, slew, load):
    """One rising clock edge at the grid point for each output edge, after its own set-up."""
    ramp = context.ramp(slew)
    data_ramp = context.ramp(EDGE_SLEW)
    output = output_of(context)
    points = []
    for edge in ("rise", "fall"):
        new = 1 if edge == "rise" else 0
        clock_pin, before = stored_levels(context, 1 - new)
        _, levels = stored_levels(context, new)
        clock, after = capture(1 - new, ramp / 2 + STARTUP, ramp)
        sources = {pin: pwl(level, [(after, levels[pin], data_ramp)] if levels[pin] != level else [],
                            context.vdd) for pin, level in before.items()}
        edge_time = after + data_ramp + ramp + EDGE_GAP
        clock.append((edge_time, 1, ramp))
        sources = {clock_pin: pwl(0, clock, context.vdd), **sources}
        final = {clock_pin: 1, **levels, output: new}
        measure, end = edge_window(edge, edge_time, ramp, load, final, load_share=new == 1)
        points.append(dict(key=edge, stop=number(end + MARGIN), limit=number(FINE_STEP),
                           load=number(load), windows=[measure], edge=edge, sources=sources))
    return points, transient_job(context, "output energy", points)


def input_energy_job(context, slew):
    """Both edges of each input with the other input low and the output stored low."""
    ramp = context.ramp(slew)
    points = []
    clock_pin, levels = stored_levels(context, 0)
    low = quiet_state(context)
    for pin in context.description.inputs:
        clock, after = capture(0, ramp / 2 + STARTUP, ramp)
        first = after + ramp + EDGE_GAP
        quiet = low[pin]
        names = ("rise", "fall") if quiet == 0 else ("fall", "rise")
        rise, middle = edge_window(names[0], first, ramp, QUIET_LOAD, dict(low, **{pin: 1 - quiet}))
        second = middle + LEAD + ramp / 2
        fall, end = edge_window(names[1], second, ramp, QUIET_LOAD, low)
        edges = [(first, 1 - quiet, ramp), (second, quiet, ramp)]
        sources = {clock_pin: pwl(0, clock + edges if pin == clock_pin else clock, context.vdd)}
        sources.update({name: pwl(level, edges if pin == name else [], context.vdd)
                        for name, level in levels.items()})
        points.append(dict(key=pin.lower(), pin=pin, stop=number(end + MARGIN),
                           limit=number(FINE_STEP), load=number(QUIET_LOAD),
                           windows=[rise, fall], sources=sources))
    return points, transient_job(context, "input energy", points)


def window_energy(context, results, prefix, measure, powers):
    """Supply energy over the window, less the load's share and the final state's leakage.

    On a rising output the load's share is the charge measured into the load
    capacitor times Vdd; on a falling output the load discharges into VGND and
    takes nothing from the supply.
    """
    energy = context.vdd * measured(results, f"{prefix}_supply")
    if measure["load_share"]:
        energy -= context.vdd * measured(results, f"{prefix}_load")
    return energy - powers[when(measure["final"])] * measure["duration"]


def output_seconds(context, points, results, load, powers):
    """The second value of the output energy of each edge of the capture deck."""
    seconds = {}
    for point in points:
        measure = point["windows"][0]
        prefix = f"{point['key']}_{measure['name']}"
        check_swing(context, results, prefix, load, point["edge"] == "rise")
        seconds[point["edge"]] = window_energy(context, results, prefix, measure, powers)
    return seconds


def check_swing(context, results, prefix, load, rising):
    """The output made its whole edge inside the window, seen at both ends and in the load."""
    check_level(context, measured(results, f"{prefix}_initial"), 0 if rising else 1,
                f"the start of window {prefix}")
    check_level(context, measured(results, f"{prefix}_output"), 1 if rising else 0,
                f"window {prefix}")
    charge = measured(results, f"{prefix}_load") * (1 if rising else -1)
    if charge < SWING * load * context.vdd:
        raise CrosscheckError(f"{context.cell}: window {prefix} moved {charge:.4g} C into the "
                              f"load, short of {SWING} C Vdd")


def check_quiet(context, results, prefix):
    for kind in ("initial", "output"):
        check_level(context, measured(results, f"{prefix}_{kind}"), 0, f"window {prefix}")


# small-signal capacitance


def capacitance_job(context, pin, nodeset):
    levels = {name: number(0.0) for name in context.description.inputs}
    values = context.common(f"{pin} small-signal capacitance against bias", {}, {}, options="")
    deck = DECKS.get_template("crosscheck_capacitance.sp.j2").render(
        **values, pin=pin, levels=levels, nodeset=nodeset, output=output_of(context),
        points=BIAS_POINTS, bias_step=number(context.vdd / (BIAS_POINTS - 1)),
        frequency=number(FREQUENCY))
    expect = [f"{kind}{index}" for index in range(BIAS_POINTS) for kind in ("output", "capacitance")]
    return Job(f"{context.cell}-crosscheck-capacitance-{pin}", deck, expect)


def bias_average(context, results):
    """Charge over swing, the trapezoid integral of capacitance over bias divided by Vdd."""
    for index in range(BIAS_POINTS):
        check_level(context, measured(results, f"output{index}"), 0, f"bias point {index}")
    bias = np.linspace(0.0, context.vdd, BIAS_POINTS)
    capacitance = np.array([measured(results, f"capacitance{index}") for index in range(BIAS_POINTS)])
    return float(np.trapezoid(capacitance, bias) / context.vdd)


# whole check


def run(context, jobs):
    try:
        return spice.run_jobs(jobs, context.build, WORKERS)
    except spice.SpiceError as error:
        raise CrosscheckError(str(error)) from error


def picoseconds(value):
    return f"{value * 1e12:.4g} ps"


def check(context, result):
    description = context.description
    cell = context.cell
    vdd = context.vdd
    figures = read_result(context, result)
    row, column = energy_point(figures, vdd)
    slew = figures["slews"][row]
    load = figures["loads"][column]

    # transients
    output_points, output_job = output_energy_job(context, slew, load)
    input_points, input_job = input_energy_job(context, slew)
    held, output_results, input_results = run(context, [hold_job(context), output_job, input_job])

    powers = hold_figures(context, held)

    # sweeps from the nodes of the all-low hold
    low = {pin: level for pin, level in quiet_state(context).items() if pin in description.leakage_pins}
    nodeset = held_nodes(context, held, low)
    sweeps = run(context, [capacitance_job(context, pin, nodeset) for pin in description.inputs])

    # capacitance
    capacitance = []
    for pin, sweep in zip(description.inputs, sweeps):
        second = bias_average(context, sweep)
        others = ", ".join(f"{name} {'high' if level else 'low'}" for name, level in quiet_state(context).items()
                           if name != pin)
        for edge in ("rise", "fall"):
            capacitance.append(make_row(
                cell, "capacitance", f"{pin} {edge}", f"0 to {vdd:g} V, {others}",
                figures["capacitance"][f"{pin}_{edge}"], second, CAPACITANCE_BOUND))

    # leakage
    point = f"last {HOLD_WINDOW:g} s of a {HOLD:g} s hold"
    leakage = [make_row(cell, "leakage", name, point, figures["leakage"][name], powers[name],
                        LEAKAGE_BOUND) for name in powers]

    # internal energy at one grid point
    output_energy = []
    seconds = output_seconds(context, output_points, output_results, load, powers)
    for edge, second in seconds.items():
        output_energy.append(make_row(
            cell, "energy", f"output {edge}", f"{description.storage_clock} slew {picoseconds(slew)}, "
            f"load {load * 1e15:.4g} fF", figures["output_energy"][edge][row, column],
            second, ENERGY_BOUND))

    input_energy = []
    for point in input_points:
        for measure in point["windows"]:
            prefix = f"{point['key']}_{measure['name']}"
            check_quiet(context, input_results, prefix)
            second = window_energy(context, input_results, prefix, measure, powers)
            key = f"{point['pin']}_{measure['name']}"
            input_energy.append(make_row(
                cell, "energy", f"input {point['pin']} {measure['name']}",
                f"slew {picoseconds(slew)}", figures["input_energy"][key][row], second,
                ENERGY_BOUND))

    # swaps each bound can see
    rows = []
    for family in (capacitance, leakage, output_energy, input_energy):
        rows += mark_alike(family)
    return rows


def report(rows):
    lines = ["| cell | figure | point | product | second | difference | bound | "
             "swap not caught with | result |",
             "|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        unit, scale = UNITS[row["kind"]]
        difference = (row["product"] - row["second"]) / abs(row["second"])
        alike = ", ".join(row["alike"]) or "none"
        limit = f"{row['relative'] * 100:g}%"
        if row["kind"] in FLOORED:
            limit = f"{row['bound'] * scale:.3g} {unit}"
        lines.append(
            f"| {row['cell']} | {row['kind']} {row['figure']} | {row['point']} | "
            f"{row['product'] * scale:.5g} {unit} | {row['second'] * scale:.5g} {unit} | "
            f"{difference * 100:+.3f}% | {limit} | {alike} | "
            f"{'pass' if row['passed'] else 'MISS'} |")
    return "\n".join(lines)
