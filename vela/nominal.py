import json
from dataclasses import dataclass
from pathlib import Path

import jinja2
import numpy as np

from vela import spice
from vela.arcs import cell_arcs, when
from vela.netlist import read_subcircuit
from vela.spice import Job, number

DECKS = jinja2.Environment(
    loader=jinja2.PackageLoader("vela", "decks"),
    undefined=jinja2.StrictUndefined,
    trim_blocks=True,
    lstrip_blocks=True,
    keep_trailing_newline=True,
)

STEP = 5e-12
PUSHOUT = 0.10
GLITCH = 0.10
RESOLUTION = 0.5e-12
DATA_SLEW = 50e-12
CAPACITANCE_SLEW = 50e-12
SLEW_RANGE = (5e-12, 1.5e-9)
MIN_LOAD = 0.5e-15
CONSTRAINT_LOAD = MIN_LOAD
DELAY_POINTS = 7
CONSTRAINT_POINTS = 9
CONSTRAINT_OFFSET = 100e-12
STARTUP = 0.1e-9
LEAKAGE_HOLD = 20e-9
MEASURE_MARGIN = 2e-12
BRACKET = 16e-12
POINT_FIELDS = ("value", "steps", "widenings", "transients", "reference_delay",
                "reference_transition")

# The default current tolerance lets the last step before tstop shrink to nothing
# on some bisection trials ("timestep too small" at tstop), so transients use a
# current tolerance of about 1 nA. Operating points keep the defaults.
TRANSIENT_OPTIONS = "method=gear reltol=1e-3 abstol=1.8e-9 chgtol=1e-16 trtol=0.15"


class CharacterisationError(Exception):
    pass


@dataclass
class Context:
    kit: object
    corner: object
    cell: str
    netlist: Path
    models: Path
    header: object
    build: Path
    workers: int = 0
    step: float = STEP

    @property
    def vdd(self):
        return self.corner.vdd

    @property
    def arcs(self):
        return cell_arcs(self.cell)

    def level(self, percent):
        return self.vdd * percent / 100.0

    @property
    def half(self):
        return self.level(self.header.number("output_threshold_pct_rise"))

    @property
    def input_half(self):
        return self.level(self.header.number("input_threshold_pct_rise"))

    def ramp(self, slew):
        """Full-swing duration of the library's straight ramp for a table slew."""
        lower = self.header.number("slew_lower_threshold_pct_rise")
        upper = self.header.number("slew_upper_threshold_pct_rise")
        return slew * self.header.number("slew_derate_from_library") / ((upper - lower) / 100.0)

    def transition_levels(self, rising):
        lower = self.level(self.header.number("slew_lower_threshold_pct_rise"))
        upper = self.level(self.header.number("slew_upper_threshold_pct_rise"))
        return (lower, upper) if rising else (upper, lower)

    def common(self, title, sources, loads, options=TRANSIENT_OPTIONS):
        ports = read_subcircuit(self.netlist, self.cell).ports
        if tuple(ports) != self.arcs.ports:
            raise CharacterisationError(f"{self.netlist}: ports {ports} are not {self.arcs.ports}")
        return dict(cell=self.cell, corner=self.corner.name, title=title, models=self.models,
                    netlist=Path(self.netlist).resolve(), temp=number(self.corner.temp), options=options,
                    vdd=number(self.vdd), sources=sources, loads=loads, ports=ports,
                    step=number(self.step))


def slew_grid(points):
    return np.geomspace(SLEW_RANGE[0], SLEW_RANGE[1], points)


def constraint_grid(points):
    """Slews spaced evenly in log(slew + 100 ps).

    Setup and hold bend most at large clock slews, where a purely geometric grid
    leaves its widest intervals, so the spacing narrows toward the top.
    """
    low, high = SLEW_RANGE
    return np.geomspace(low + CONSTRAINT_OFFSET, high + CONSTRAINT_OFFSET, points) - CONSTRAINT_OFFSET


def load_grid(max_capacitance):
    return np.geomspace(MIN_LOAD, max_capacitance, DELAY_POINTS)


def pwl(start, edges, vdd):
    """PWL points from a start level and (50% time, new level, full ramp) edges."""
    points = [(0.0, start * vdd)]
    level = start
    for middle, new, ramp in edges:
        first, last = middle - ramp / 2, middle + ramp / 2
        if first <= points[-1][0]:
            raise CharacterisationError(f"edges overlap at {middle:.4g} s")
        points += [(first, level * vdd), (last, new * vdd)]
        level = new
    return " ".join(f"{number(t)} {number(v)}" for t, v in points)


def settle(ramp, load):
    return ramp + 0.6e-9 + 40e3 * load


# run counts


def add_counts(counts, **values):
    if counts is not None:
        for key, value in values.items():
            counts[key] = counts.get(key, 0) + value


def analyses(jobs, command):
    """Analyses of one kind in decks whose points are written out, with no loop."""
    return sum(line.split()[:1] == [command] for job in jobs for line in job.deck.splitlines())


# delay and transition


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


# constraints by bisection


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


def search_point(context, settings, prediction):
    rising = settings["output_edge"] == "rise"
    first, second = context.transition_levels(rising)
    final = context.level(100 * (1 - GLITCH)) if rising else context.level(100 * GLITCH)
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
    return dict(
        place=settings["place"], fixed=fixed, moving=settings["moving"], rise=rising,
        output_edge=settings["output_edge"], related_edge=settings["related_edge"],
        first=number(first), second=number(second), final=number(final),
        glitch=number(final) if settings["glitch"] else "",
        output_anchor=number(settings["output_anchor"]), follows=settings["follows"],
        reference_after=number(settings["reference_after"]), stop=number(settings["stop"]),
        end=number(settings["stop"] - MEASURE_MARGIN), passing=number(passing), failing=number(failing),
        passing_limit=number(passing - RESOLUTION), failing_limit=number(failing + RESOLUTION),
        highest=number(passing - BRACKET), lowest=number(failing + BRACKET),
        bracket=bracket, prediction=guess)


def search_job(context, name, points, predictions):
    """One deck that bisects its points in order, each from its own reference transient.

    A prediction is None for the full bracket, "row" for the linear extrapolation of
    the two points before it, or a value.
    """
    if len(predictions) != len(points):
        raise CharacterisationError(f"{name}: {len(predictions)} predictions for {len(points)} points")
    if "row" in predictions[:2]:
        raise CharacterisationError(f"{name}: extrapolation needs the two points before it")
    arcs = context.arcs
    deck = DECKS.get_template("search.sp.j2").render(
        **context.common(name, points[0]["sources"], {arcs.output: number(CONSTRAINT_LOAD)}),
        related=arcs.clock, output=arcs.output, half=number(context.half), pushout=PUSHOUT,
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
               cost=sum(point["stop"] for point in points), job=job)


def constraint_settings(context, kind, data_edge, related_slew, constrained_slew):
    """Stimulus and pass test of setup or hold of the data pin against the rising clock."""
    arcs = context.arcs
    vdd = context.vdd
    clock_ramp = context.ramp(related_slew)
    data_ramp = context.ramp(constrained_slew)
    span = settle(clock_ramp, CONSTRAINT_LOAD)
    start = clock_ramp / 2 + STARTUP
    passing = clock_ramp / 2 + data_ramp / 2 + 1.5e-9
    failing = -(clock_ramp / 2 + data_ramp / 2 + 1.0e-9)
    new = 1 if data_edge == "rise" else 0
    if kind == "setup":
        initial = 1 - new
        earliest = start + span + data_ramp
        capture = max(start + 2 * span, earliest + passing + data_ramp)
        fixed = []
        sign = -1
        output_edge = data_edge
        stop = max(capture + 1.5 * span, capture - failing + data_ramp / 2 + 0.2e-9)
    else:
        initial = new
        change = max(start + 1.5 * span, start + clock_ramp / 2 + data_ramp / 2 + 0.5e-9)
        fixed = [(change, 1 - new, data_ramp)]
        earliest = change + data_ramp + 0.05e-9
        capture = max(start + 2 * span, earliest + data_ramp - failing)
        sign = 1
        output_edge = "fall" if data_edge == "rise" else "rise"
        stop = capture + passing + span
    clock = [(start, 1, clock_ramp), (start + span, 0, clock_ramp), (capture, 1, clock_ramp)]
    before = initial if not fixed else fixed[-1][1]
    prefix = pwl(initial, fixed, vdd)
    moving = moving_edge(arcs.data, prefix, capture, sign, before, new, data_ramp, vdd)
    reference = sign * passing
    sources = {arcs.clock: pwl(0, clock, vdd),
               arcs.data: pwl(initial, fixed + [(capture + reference, new, data_ramp)], vdd)}
    place = (f"related slew {related_slew * 1e12:.1f} ps, "
             f"constrained slew {constrained_slew * 1e12:.1f} ps")
    return dict(sources=sources, moving_pin=arcs.data, moving=moving, output_edge=output_edge,
                related_edge="rise", output_anchor=capture, follows="0",
                reference_after=capture - clock_ramp, passing=passing, failing=failing,
                stop=stop, glitch=kind == "hold", place=place)


def pulse_settings(context, level, value, slew):
    """Stimulus and pass test of a high or low clock pulse that must capture the data value."""
    arcs = context.arcs
    vdd = context.vdd
    ramp = context.ramp(slew)
    data_ramp = context.ramp(DATA_SLEW)
    span = settle(ramp, CONSTRAINT_LOAD)
    start = ramp / 2 + STARTUP
    passing = ramp + span
    failing = 1e-12
    initial = 1 - value
    if level == "high":
        data = [(start + 1.5 * span, value, data_ramp)]
        anchor = start + 2 * span + ramp
        fixed = [(start, 1, ramp), (start + span, 0, ramp)]
        follows, after = "0", anchor - ramp
        clock = fixed + [(anchor, 1, ramp), (anchor + passing, 0, ramp)]
    else:
        data = [(start + 0.5 * span, value, data_ramp)]
        anchor = start + span + ramp
        fixed = [(start, 1, ramp)]
        follows, after = "1", anchor + ramp
        clock = fixed + [(anchor, 0, ramp), (anchor + passing, 1, ramp)]
    prefix = pwl(0, fixed, vdd)
    moving = moving_pulse(arcs.clock, prefix, anchor, level == "high", ramp, vdd)
    stop = anchor + passing + 1.5 * span
    sources = {arcs.clock: pwl(0, clock, vdd), arcs.data: pwl(initial, data, vdd)}
    return dict(sources=sources, moving_pin=arcs.clock, moving=moving,
                output_edge="rise" if value else "fall", related_edge="rise",
                output_anchor=anchor, follows=follows, reference_after=after, passing=passing,
                failing=failing, stop=stop, glitch=False,
                place=f"slew {slew * 1e12:.1f} ps, data {value}")


def constraint_row(context, kind, edge, related_slew, constrained_slews, row):
    """Setup or hold along the constrained slews at one related slew, as one deck."""
    points = [constraint_settings(context, kind, edge, related_slew, constrained)
              for constrained in constrained_slews]
    positions = [(row, column) for column in range(len(points))]
    return search_row(context, f"{kind}_{edge}", f"row {row}", points, positions)


def pulse_row(context, level, value, slews):
    """Minimum high or low clock pulse for one data value along the slews, as one deck."""
    points = [pulse_settings(context, level, value, slew) for slew in slews]
    positions = [(row, value) for row in range(len(points))]
    return search_row(context, f"pulse_{level}", f"data {value}", points, positions)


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
        keys = {field: f"p{index}_{field}" for field in POINT_FIELDS}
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


def constraint_tables(context, slews, counts=None):
    rows = [constraint_row(context, kind, edge, related, slews, index)
            for kind in ("setup", "hold") for edge in ("rise", "fall")
            for index, related in enumerate(slews)]
    rows += [pulse_row(context, level, value, slews) for level in ("high", "low") for value in (1, 0)]
    values = run_rows(context, rows)
    tables = {}
    for row, points in zip(rows, values):
        table = tables.setdefault(row.table, np.zeros((len(slews), len(slews))))
        for position, point in zip(row.positions, points):
            table[position] = point["value"]
    count_searches(counts, rows, values)

    # a pulse must serve both data values, so the wider one is written
    for level in ("high", "low"):
        name = f"pulse_{level}"
        tables[f"{name}_each"] = tables[name][:, :2].copy()
        tables[name] = tables[name][:, :2].max(axis=1, keepdims=True)
    return tables


def constraint_point(context, kind, edge, related_slew, constrained_slew):
    """One direct bisection from the full bracket at any slew pair, for the off-grid check."""
    settings = constraint_settings(context, kind, edge, related_slew, constrained_slew)
    row = search_row(context, f"{kind}_{edge}", "direct", [settings], [(0, 0)], [None])
    return run_rows(context, [row], 1)[0][0]["value"]


def pulse_point(context, level, slew):
    """One direct pulse width from the full bracket at any slew, the wider of the two data values."""
    rows = [search_row(context, f"pulse_{level}", f"direct data {value}",
                       [pulse_settings(context, level, value, slew)], [(0, value)], [None])
            for value in (1, 0)]
    return max(points[0]["value"] for points in run_rows(context, rows))


# input pins: capacitance and internal energy


def input_job(context, pin, slews):
    """Both edges of one input at each slew, with the output stored low and held."""
    arcs = context.arcs
    vdd = context.vdd
    points = []
    for index, slew in enumerate(slews):
        ramp = context.ramp(slew)
        span = settle(ramp, CONSTRAINT_LOAD)
        start = ramp / 2 + STARTUP

        # The operating point at time zero leaves Q at an arbitrary level, so a clock
        # pulse with D low stores Q low first. Otherwise the first clock rise captures
        # and its energy is a clock to Q event.
        store = [(start, 1, ramp), (start + span, 0, ramp)]
        first = start + 2 * span
        edges = [(first, 1, ramp), (first + span, 0, ramp)]
        stop = first + 2 * span
        sources = {arcs.clock: pwl(0, store, vdd), arcs.data: pwl(0, [], vdd)}
        sources[pin] = pwl(0, store + edges if pin == arcs.clock else edges, vdd)
        windows = [dict(name="rise", start=number(first - ramp / 2),
                        end=number(first + span - ramp / 2)),
                   dict(name="fall", start=number(first + span - ramp / 2),
                        end=number(stop))]
        points.append(dict(key=f"p{index}", stop=number(stop), end=number(stop - MEASURE_MARGIN),
                           sources=sources, windows=windows))
    deck = DECKS.get_template("input.sp.j2").render(
        **context.common(f"{pin} input charge", points[0]["sources"],
                         {arcs.output: number(CONSTRAINT_LOAD)}),
        pin=pin, points=points, output=arcs.output)
    expect = [f"{point['key']}_{window['name']}_{kind}" for point in points
              for window in point["windows"] for kind in ("pin", "supply")]
    expect += [f"{point['key']}_output" for point in points]
    return Job(f"{context.cell}-input-{pin}", deck, expect)


def input_tables(context, slews, counts=None):
    arcs = context.arcs
    pins = list(arcs.inputs)
    capacitance_slews = [CAPACITANCE_SLEW]
    jobs = [input_job(context, pin, list(slews)) for pin in pins]
    jobs += [input_job(context, pin, capacitance_slews) for pin in pins]
    results = spice.run_jobs(jobs, context.build, context.workers)
    add_counts(counts, ngspice_runs=len(jobs), input_transients=analyses(jobs, "tran"))

    # the output must stay low through every measured edge
    for job, result in zip(jobs, results):
        for key, value in result.items():
            if key.endswith("_output") and value > GLITCH * context.vdd:
                raise CharacterisationError(f"{job.name}: {arcs.output} ends at {value:.3g} V, "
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


# leakage


def leakage_jobs(context):
    """Set each state by clocking, then solve its operating point from the settled nodes."""
    arcs = context.arcs
    vdd = context.vdd
    subcircuit = read_subcircuit(context.netlist, context.cell)
    nodes = sorted(set(subcircuit.devices[["drain", "gate", "source"]].values.ravel())
                   - set(subcircuit.ports))
    ramp = context.ramp(DATA_SLEW)
    span = settle(ramp, CONSTRAINT_LOAD)
    states = arcs.leakage_states()
    points = []
    for index, state in enumerate(states):
        start = ramp / 2 + STARTUP
        stored = state[arcs.output]
        clock = [(start + span, 1, ramp)]
        if not state[arcs.clock]:
            clock.append((start + 2 * span, 0, ramp))
        data = [(start, stored, ramp)] if stored else []
        if state[arcs.data] != stored:
            data.append((start + 2.5 * span, state[arcs.data], ramp))
        stop = start + 4 * span + LEAKAGE_HOLD
        points.append(dict(key=f"s{index}", stop=number(stop),
                           sources={arcs.clock: pwl(0, clock, vdd), arcs.data: pwl(0, data, vdd)}))
    deck = DECKS.get_template("state.sp.j2").render(
        **context.common("state settling", points[0]["sources"], {}),
        points=points, nodes=list(enumerate(nodes)), output=arcs.output)
    expect = [f"{point['key']}_n{number_}" for point in points for number_, _ in enumerate(nodes)]
    expect += [f"{point['key']}_output" for point in points]
    return states, nodes, Job(f"{context.cell}-states", deck, expect)


def leakage(context, counts=None):
    arcs = context.arcs
    states, nodes, job = leakage_jobs(context)
    settled = spice.run_jobs([job], context.build, 1)[0]
    add_counts(counts, ngspice_runs=1, state_transients=analyses([job], "tran"))
    jobs = []
    for index, state in enumerate(states):
        got = settled[f"s{index}_output"] > context.vdd / 2
        if got != bool(state[arcs.output]):
            raise CharacterisationError(f"{context.cell}: state {when(state)} not reached")
        nodeset = {f"xdut.{name}": settled[f"s{index}_n{number_}"] for number_, name in enumerate(nodes)}
        levels = {pin: number(state[pin] * context.vdd) for pin in arcs.inputs}
        deck = DECKS.get_template("leakage.sp.j2").render(
            **context.common(f"leakage {when(state)}", {}, {}, options=""),
            levels=levels, nodeset={key: number(value) for key, value in nodeset.items()},
            output=arcs.output)
        jobs.append(Job(f"{context.cell}-leakage-{index}", deck, ["power", "output"]))
    results = spice.run_jobs(jobs, context.build, context.workers)
    add_counts(counts, ngspice_runs=len(jobs), operating_points=analyses(jobs, "op"))
    table = []
    for state, result in zip(states, results):
        if (result["output"] > context.vdd / 2) != bool(state[arcs.output]):
            raise CharacterisationError(f"{context.cell}: operating point left state {when(state)}")
        table.append({"when": when(state), "power": result["power"]})
    return table


# whole cell


def characterise(context):
    arcs = context.arcs
    max_capacitance = context.header.max_capacitance[context.cell] * context.header.capacitance_scale
    slews = slew_grid(DELAY_POINTS)
    loads = load_grid(max_capacitance)
    constraint_slews = constraint_grid(CONSTRAINT_POINTS)
    counts = {}
    delays = delay_tables(context, slews, loads, counts)
    constraints = constraint_tables(context, constraint_slews, counts)
    energy, capacitance = input_tables(context, slews, counts)
    leak = leakage(context, counts)
    mean_leakage = float(np.mean([state["power"] for state in leak]))
    vdd = context.vdd

    # internal energy from the supply, less the load's CV^2 on a rise and leakage
    spans = np.array([[settle(context.ramp(slew), load) for load in loads] for slew in slews])
    output_energy = {
        "rise": vdd * delays["charge_rise"] - loads[None, :] * vdd ** 2 - mean_leakage * spans,
        "fall": vdd * delays["charge_fall"] - mean_leakage * spans,
    }
    input_spans = np.array([settle(context.ramp(slew), CONSTRAINT_LOAD) for slew in slews])
    input_energy = {key: vdd * value - mean_leakage * input_spans for key, value in energy.items()}
    return {
        "cell": context.cell,
        "corner": context.corner.name,
        "netlist": str(context.netlist),
        "vdd": vdd,
        "storage": arcs.storage,
        "function": arcs.function,
        "clock": arcs.clock,
        "data": arcs.data,
        "output": arcs.output,
        "slews": list(slews),
        "loads": list(loads),
        "constraint_slews": list(constraint_slews),
        "constraint_load": CONSTRAINT_LOAD,
        "max_capacitance": max_capacitance,
        "delay": {key: value.tolist() for key, value in delays.items()
                  if not key.startswith("charge")},
        "constraint": {key: value.tolist() for key, value in constraints.items()},
        "capacitance": capacitance,
        "output_energy": {key: value.tolist() for key, value in output_energy.items()},
        "input_energy": {key: value.tolist() for key, value in input_energy.items()},
        "leakage": leak,
        "counts": counts,
    }


def save(result, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(result, indent=1))
