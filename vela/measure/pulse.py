from vela.measure.common import CONSTRAINT_LOAD, DATA_SLEW, STARTUP, pwl, settle
from vela.measure.constraint import run_rows, search_row
from vela.spice import number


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


def pulse_row(context, level, value, slews):
    """Minimum high or low clock pulse for one data value along the slews, as one deck."""
    points = [pulse_settings(context, level, value, slew) for slew in slews]
    positions = [(row, value) for row in range(len(points))]
    return search_row(context, f"pulse_{level}", f"data {value}", points, positions)


def pulse_point(context, level, slew):
    """One direct pulse width from the full bracket at any slew, the wider of the two data values."""
    rows = [search_row(context, f"pulse_{level}", f"direct data {value}",
                       [pulse_settings(context, level, value, slew)], [(0, value)], [None])
            for value in (1, 0)]
    return max(points[0]["value"] for points in run_rows(context, rows))


def pulse_rows(context, slews):
    return [pulse_row(context, level, value, slews) for level in ("high", "low") for value in (1, 0)]


def widest(tables):
    """A pulse must serve both data values, so the wider one is written."""
    for level in ("high", "low"):
        name = f"pulse_{level}"
        tables[f"{name}_each"] = tables[name][:, :2].copy()
        tables[name] = tables[name][:, :2].max(axis=1, keepdims=True)
    return tables
