import numpy as np

from vela import spice
from vela.context import CharacterisationError
from vela.measure.common import (CAPACITANCE_SLEW, CONSTRAINT_LOAD, GLITCH, MEASURE_MARGIN, STARTUP, add_counts,
                                 analyses, pwl, settle)
from vela.spice import DECKS, Job, number


def quiet_levels(description, output):
    """The storing clock and the level of every other input that store output low."""
    clock = description.storage_clock
    return clock, description.capture_levels(description.stored_output(output, 0))


def input_job(context, pin, slews):
    """Both edges of one input at each slew, with the output stored low and held."""
    description = context.description
    output = description.outputs[0]
    clock, levels = quiet_levels(description, output)
    vdd = context.vdd
    points = []
    for index, slew in enumerate(slews):
        ramp = context.ramp(slew)
        span = settle(ramp, CONSTRAINT_LOAD)
        start = ramp / 2 + STARTUP

        # The operating point at time zero leaves the output at an arbitrary level, so a
        # clock pulse stores it low first. Otherwise the first clock edge captures and
        # its energy is a clock to output event.
        store = [(start, 1, ramp), (start + span, 0, ramp)]
        first = start + 2 * span
        quiet = 0 if pin == clock else levels[pin]
        edges = [(first, 1 - quiet, ramp), (first + span, quiet, ramp)]
        stop = first + 2 * span
        sources = {clock: pwl(0, store, vdd)}
        sources.update({name: pwl(level, [], vdd) for name, level in levels.items()})
        sources[pin] = pwl(quiet, store + edges if pin == clock else edges, vdd)
        names = ("rise", "fall") if quiet == 0 else ("fall", "rise")
        windows = [dict(name=names[0], start=number(first - ramp / 2),
                        end=number(first + span - ramp / 2)),
                   dict(name=names[1], start=number(first + span - ramp / 2),
                        end=number(stop))]
        points.append(dict(key=f"p{index}", stop=number(stop), end=number(stop - MEASURE_MARGIN),
                           sources=sources, windows=windows))
    deck = DECKS.get_template("input.sp.j2").render(
        **context.common(f"{pin} input charge", points[0]["sources"],
                         {output: number(CONSTRAINT_LOAD)}),
        pin=pin, points=points, output=output)
    expect = [f"{point['key']}_{window['name']}_{kind}" for point in points
              for window in point["windows"] for kind in ("pin", "supply")]
    expect += [f"{point['key']}_output" for point in points]
    return Job(f"{context.cell}-input-{pin}", deck, expect)


def input_jobs(context, slews):
    """Every input pin's edges at the table slews, then at the capacitance slew."""
    pins = list(context.description.inputs)
    jobs = [input_job(context, pin, list(slews)) for pin in pins]
    return jobs + [input_job(context, pin, [CAPACITANCE_SLEW]) for pin in pins]


def input_tables(context, slews, counts=None):
    description = context.description
    pins = list(description.inputs)
    jobs = input_jobs(context, slews)
    results = spice.run_jobs(jobs, context.build, context.workers)
    add_counts(counts, ngspice_runs=len(jobs), input_transients=analyses(jobs, "tran"))

    # the output must stay low through every measured edge
    for job, result in zip(jobs, results):
        for key, value in result.items():
            if key.endswith("_output") and value > GLITCH * context.vdd:
                raise CharacterisationError(f"{job.name}: {description.outputs[0]} ends at {value:.3g} V, "
                                            f"not held low")
    energy, capacitance = {}, {}
    for pin, result in zip(pins, results[:len(pins)]):
        for edge in ("rise", "fall"):
            energy[f"{pin}_{edge}"] = np.array(
                [result[f"p{index}_{edge}_supply"] for index in range(len(slews))])
    for pin, result in zip(pins, results[len(pins):]):
        for edge in ("rise", "fall"):
            capacitance[f"{pin}_{edge}"] = abs(result[f"p0_{edge}_pin"]) / context.vdd
    return energy, capacitance
