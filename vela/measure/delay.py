import numpy as np

from vela import spice
from vela.measure.common import DATA_SLEW, STARTUP, add_counts, analyses, pwl, settle
from vela.spice import DECKS, Job, number


def delay_row(context, slew, loads, row):
    arcs = context.arcs
    vdd = context.vdd
    clock_ramp = context.ramp(slew)
    data_ramp = context.ramp(DATA_SLEW)
    points = []
    for column, load in enumerate(loads):
        span = settle(clock_ramp, load)
        start = clock_ramp / 2 + STARTUP
        clock = [(start + k * span, 1 - k % 2, clock_ramp) for k in range(5)]
        data = [(start + 1.5 * span, 1, data_ramp), (start + 3.5 * span, 0, data_ramp)]
        stop = start + 5 * span
        edges = []
        for name, after, window_start, window_end in (
                ("rise", start + 1.5 * span, start + 2 * span, start + 3 * span),
                ("fall", start + 3.5 * span, start + 4 * span, stop + clock_ramp / 2)):
            rising = name == "rise"
            first, second = context.transition_levels(rising)
            edges.append(dict(name=name, related="rise", output=name, after=number(after),
                              first=number(first), second=number(second),
                              window=(number(window_start - clock_ramp / 2),
                                      number(window_end - clock_ramp / 2))))
        points.append(dict(key=f"p{row}_{column}", slew=number(slew), load=number(load),
                           stop=number(stop), edges=edges,
                           sources={arcs.clock: pwl(0, clock, vdd), arcs.data: pwl(0, data, vdd)}))
    first = points[0]
    deck = DECKS.get_template("delay.sp.j2").render(
        **context.common(f"delay row {row}", first["sources"], {arcs.output: first["load"]}),
        related=arcs.clock, output=arcs.output, half=number(context.half), points=points)
    expect = [f"{point['key']}_{edge['name']}_{kind}" for point in points
              for edge in point["edges"] for kind in ("delay", "transition", "charge")]
    return Job(f"{context.cell}-delay-{row}", deck, expect)


def delay_tables(context, slews, loads, counts=None):
    jobs = [delay_row(context, slew, loads, row) for row, slew in enumerate(slews)]
    results = spice.run_jobs(jobs, context.build, context.workers)
    add_counts(counts, ngspice_runs=len(jobs), delay_transients=analyses(jobs, "tran"))
    derate = context.header.number("slew_derate_from_library")
    tables = {name: np.zeros((len(slews), len(loads)))
              for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition",
                           "charge_rise", "charge_fall")}
    for row, result in enumerate(results):
        for column in range(len(loads)):
            key = f"p{row}_{column}"
            for edge in ("rise", "fall"):
                tables[f"cell_{edge}"][row, column] = result[f"{key}_{edge}_delay"]
                tables[f"{edge}_transition"][row, column] = result[f"{key}_{edge}_transition"] / derate
                tables[f"charge_{edge}"][row, column] = result[f"{key}_{edge}_charge"]
    return tables
