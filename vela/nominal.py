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


def delay_tables(context, slews, loads):
    jobs = [delay_row(context, slew, loads, row) for row, slew in enumerate(slews)]
    results = spice.run_jobs(jobs, context.build, context.workers)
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


def search_job(context, name, sources, waveform, settings):
    arcs = context.arcs
    rising = settings["output_edge"] == "rise"
    first, second = context.transition_levels(rising)
    final = context.level(100 * (1 - GLITCH)) if rising else context.level(100 * GLITCH)
    values = dict(
        related=arcs.clock, output=arcs.output, half=number(context.half), rise=rising,
        first=number(first), second=number(second), final=number(final),
        glitch=number(final) if settings.get("glitch") else "",
        pushout=PUSHOUT, resolution=number(RESOLUTION), waveform=waveform,
        end=number(settings["stop"] - MEASURE_MARGIN),
        **{key: (number(value) if isinstance(value, float) else value)
           for key, value in settings.items() if key != "glitch"})
    deck = DECKS.get_template("search.sp.j2").render(
        **context.common(name, sources, {arcs.output: number(CONSTRAINT_LOAD)}), **values)
    expect = ["reference_delay", "reference_transition", "passing_ok", "failing_ok", "value", "steps"]
    return Job(f"{context.cell}-{name.replace(' ', '-')}", deck, expect)


def constraint_job(context, kind, data_edge, related_slew, constrained_slew, key):
    """Setup or hold of the data pin against the rising clock, as one bisection deck."""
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
    settings = dict(output_edge=output_edge, related_edge="rise", output_anchor=capture,
                    follows="0", reference_after=capture - clock_ramp, passing=passing,
                    failing=failing, stop=stop, glitch=kind == "hold")
    return search_job(context, f"{kind} {data_edge} {key}", sources, moving, settings)


def pulse_job(context, level, value, slew, key):
    """Minimum high or low clock pulse that still captures the data value, as one deck."""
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
    settings = dict(output_edge="rise" if value else "fall", related_edge="rise",
                    output_anchor=anchor, follows=follows, reference_after=after,
                    passing=passing, failing=failing, stop=stop, glitch=False)
    return search_job(context, f"pulse {level} {value} {key}", sources, moving, settings)


def check_search(job, result):
    if result["passing_ok"] < 0.5:
        raise CharacterisationError(f"{job.name}: the passing end of the bracket fails")
    if result["failing_ok"] > 0.5:
        raise CharacterisationError(f"{job.name}: the failing end of the bracket passes")
    return result["value"]


def constraint_tables(context, slews):
    jobs, places = [], []
    for kind in ("setup", "hold"):
        for edge in ("rise", "fall"):
            for row, related in enumerate(slews):
                for column, constrained in enumerate(slews):
                    jobs.append(constraint_job(context, kind, edge, related, constrained,
                                               f"{row}_{column}"))
                    places.append((f"{kind}_{edge}", row, column))
    for level in ("high", "low"):
        for value in (1, 0):
            for row, slew in enumerate(slews):
                jobs.append(pulse_job(context, level, value, slew, f"{row}"))
                places.append((f"pulse_{level}", row, value))
    results = spice.run_jobs(jobs, context.build, context.workers)
    tables = {}
    for job, place, result in zip(jobs, places, results):
        name, row, column = place
        table = tables.setdefault(name, np.zeros((len(slews), len(slews))))
        table[row, column] = check_search(job, result)

    # a pulse must serve both data values, so the wider one is written
    for level in ("high", "low"):
        name = f"pulse_{level}"
        tables[f"{name}_each"] = tables[name][:, :2].copy()
        tables[name] = tables[name][:, :2].max(axis=1, keepdims=True)
    return tables


def constraint_point(context, kind, edge, related_slew, constrained_slew):
    """One direct bisection at any slew pair, for the off-grid check."""
    job = constraint_job(context, kind, edge, related_slew, constrained_slew, "direct")
    result = spice.run_jobs([job], context.build, 1)[0]
    return check_search(job, result)


def pulse_point(context, level, slew):
    """One direct pulse width at any slew, the wider of the two data values."""
    jobs = [pulse_job(context, level, value, slew, "direct") for value in (1, 0)]
    results = spice.run_jobs(jobs, context.build, context.workers)
    return max(check_search(job, result) for job, result in zip(jobs, results))


# input pins: capacitance and internal energy


def input_job(context, pin, slews):
    """Both edges of one input at each slew, with the output held."""
    arcs = context.arcs
    vdd = context.vdd
    points = []
    for index, slew in enumerate(slews):
        ramp = context.ramp(slew)
        span = settle(ramp, CONSTRAINT_LOAD)
        start = ramp / 2 + STARTUP
        edges = [(start + span, 1, ramp), (start + 2 * span, 0, ramp)]
        stop = start + 3 * span
        sources = {arcs.clock: pwl(0, [], vdd), arcs.data: pwl(0, [], vdd)}
        sources[pin] = pwl(0, edges, vdd)
        windows = [dict(name="rise", start=number(start + span - ramp / 2),
                        end=number(start + 2 * span - ramp / 2)),
                   dict(name="fall", start=number(start + 2 * span - ramp / 2),
                        end=number(stop))]
        points.append(dict(key=f"p{index}", stop=number(stop), sources=sources, windows=windows))
    deck = DECKS.get_template("input.sp.j2").render(
        **context.common(f"{pin} input charge", points[0]["sources"],
                         {arcs.output: number(CONSTRAINT_LOAD)}),
        pin=pin, points=points)
    expect = [f"{point['key']}_{window['name']}_{kind}" for point in points
              for window in point["windows"] for kind in ("pin", "supply")]
    return Job(f"{context.cell}-input-{pin}", deck, expect)


def input_tables(context, slews):
    arcs = context.arcs
    pins = list(arcs.inputs)
    capacitance_slews = [CAPACITANCE_SLEW]
    jobs = [input_job(context, pin, list(slews)) for pin in pins]
    jobs += [input_job(context, pin, capacitance_slews) for pin in pins]
    results = spice.run_jobs(jobs, context.build, context.workers)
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


def leakage(context):
    arcs = context.arcs
    states, nodes, job = leakage_jobs(context)
    settled = spice.run_jobs([job], context.build, 1)[0]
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
    delays = delay_tables(context, slews, loads)
    constraints = constraint_tables(context, constraint_slews)
    energy, capacitance = input_tables(context, slews)
    leak = leakage(context)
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
    }


def save(result, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(result, indent=1))
