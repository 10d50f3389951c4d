from vela import spice
from vela.cells import when
from vela.context import CharacterisationError
from vela.measure.common import (CONSTRAINT_LOAD, DATA_SLEW, LEAKAGE_HOLD, STARTUP, add_counts, analyses, pwl,
                                 settle)
from vela.netlist import read_subcircuit
from vela.spice import DECKS, Job, number


def leakage_output(description):
    outputs = [pin for pin in description.leakage_pins if pin in description.outputs]
    return outputs[0] if outputs else description.outputs[0]


def state_sources(context, state, start, span, ramp):
    """Store the state's output through the storing clock, then set the other inputs to the state.

    A clear or preset pin is inactive while the clock stores, and takes its level with
    the other inputs afterwards, so that a state with the clear active is reached by
    clearing.
    """
    description = context.description
    vdd = context.vdd
    clock = description.storage_clock
    output = leakage_output(description)
    stored = description.stored_output(output, state[output]) if output in state else 0
    asynchronous = description.asynchronous_pins()
    stores = description.capture_levels(stored, {pin: state[pin] for pin in state
                                                 if pin in description.inputs
                                                 and pin not in description.storage_inputs
                                                 and pin not in asynchronous
                                                 and pin != clock})
    edges = [(start + span, 1, ramp)]
    if not state.get(clock, 0):
        edges.append((start + 2 * span, 0, ramp))
    sources = {clock: pwl(0, edges, vdd)}
    for pin in description.inputs:
        if pin == clock:
            continue
        level = stores[pin]
        changes = [(start, level, ramp)] if level else []
        final = state.get(pin, level)
        if final != level:
            changes.append((start + 2.5 * span, final, ramp))
        sources[pin] = pwl(0, changes, vdd)
    return sources


def leakage_jobs(context):
    """Set each state by clocking, then solve its operating point from the settled nodes."""
    description = context.description
    subcircuit = read_subcircuit(context.netlist, context.cell)
    nodes = sorted(set(subcircuit.devices[["drain", "gate", "source"]].values.ravel())
                   - set(subcircuit.ports))
    ramp = context.ramp(DATA_SLEW)
    span = settle(ramp, CONSTRAINT_LOAD)
    states = description.leakage_states()
    points = []
    for index, state in enumerate(states):
        start = ramp / 2 + STARTUP
        stop = start + 4 * span + LEAKAGE_HOLD
        points.append(dict(key=f"s{index}", stop=number(stop),
                           sources=state_sources(context, state, start, span, ramp)))
    deck = DECKS.get_template("state.sp.j2").render(
        **context.common("state settling", points[0]["sources"], {}),
        points=points, nodes=list(enumerate(nodes)), output=leakage_output(description))
    expect = [f"{point['key']}_n{number_}" for point in points for number_, _ in enumerate(nodes)]
    expect += [f"{point['key']}_output" for point in points]
    return states, nodes, Job(f"{context.cell}-states", deck, expect)


def leakage(context, counts=None):
    description = context.description
    output = leakage_output(description)
    states, nodes, job = leakage_jobs(context)
    settled = spice.run_jobs([job], context.build, 1)[0]
    add_counts(counts, ngspice_runs=1, state_transients=analyses([job], "tran"))
    jobs = []
    for index, state in enumerate(states):
        got = settled[f"s{index}_output"] > context.vdd / 2
        if got != bool(state[output]):
            raise CharacterisationError(f"{context.cell}: state {when(state)} not reached")
        nodeset = {f"xdut.{name}": settled[f"s{index}_n{number_}"] for number_, name in enumerate(nodes)}
        levels = {pin: number(state[pin] * context.vdd) for pin in description.inputs}
        deck = DECKS.get_template("leakage.sp.j2").render(
            **context.common(f"leakage {when(state)}", {}, {}, options=""),
            levels=levels, nodeset={key: number(value) for key, value in nodeset.items()},
            output=output)
        jobs.append(Job(f"{context.cell}-leakage-{index}", deck, ["power", "output"]))
    results = spice.run_jobs(jobs, context.build, context.workers)
    add_counts(counts, ngspice_runs=len(jobs), operating_points=analyses(jobs, "op"))
    table = []
    for state, result in zip(states, results):
        if (result["output"] > context.vdd / 2) != bool(state[output]):
            raise CharacterisationError(f"{context.cell}: operating point left state {when(state)}")
        table.append({"when": when(state), "power": result["power"]})
    return table
