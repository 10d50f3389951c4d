import numpy as np

from vela.context import CharacterisationError
from vela.spice import number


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
AXIS_TOLERANCE = 1e-6


def slew_grid(points):
    return np.geomspace(SLEW_RANGE[0], SLEW_RANGE[1], points)


def holds_grid(axis, slews):
    """True where an axis rises through every point of the constraint grid, and any others."""
    axis = np.asarray(axis, dtype=float)
    return (axis.ndim == 1 and bool(np.all(np.diff(axis) > 0))
            and all(np.any(np.abs(axis - slew) <= AXIS_TOLERANCE * slew) for slew in slews))


def constraint_table(result, name):
    """The axes and values of a written constraint table of a vela char result, on the constraint
    grid or, where the table gained grid points, on its own axes.

    Each gained axis must rise through every point of the constraint grid, and the
    values must fill both axes.
    """
    cell = result.get("cell")
    slews = np.asarray(result["constraint_slews"], dtype=float)
    gained = result.get("refined", {}).get(name)
    if gained is None:
        if name not in result.get("constraint", {}):
            raise CharacterisationError(f"{cell}: {name}: missing")
        return (slews, slews), np.asarray(result["constraint"][name], dtype=float)
    try:
        axes = tuple(np.asarray(gained[key], dtype=float) for key in ("related", "constrained"))
        values = np.asarray(gained["values"], dtype=float)
    except (KeyError, TypeError, ValueError):
        raise CharacterisationError(f"{cell}: refined table {name} is garbled") from None
    for label, axis in zip(("related", "constrained"), axes):
        if not holds_grid(axis, slews):
            raise CharacterisationError(f"{cell}: refined table {name}: the {label} axis does not rise "
                                        f"through every point of the constraint grid")
    if values.shape != tuple(len(axis) for axis in axes) or not np.all(np.isfinite(values)):
        raise CharacterisationError(f"{cell}: refined table {name} has shape {values.shape} "
                                    f"on axes of {len(axes[0])} and {len(axes[1])} points")
    return axes, values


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


def add_counts(counts, **values):
    if counts is not None:
        for key, value in values.items():
            counts[key] = counts.get(key, 0) + value


def analyses(jobs, command):
    """Analyses of one kind in decks whose points are written out, with no loop."""
    return sum(line.split()[:1] == [command] for job in jobs for line in job.deck.splitlines())


def family(arc):
    if arc.kind == "constraint":
        return arc.timing_type.split("_")[0]
    return arc.kind


def arc_prefix(description, arc):
    """Empty for the first arc of its family, else the pins that tell it from the others.

    The first arc keeps the plain names, which the read-back, the validation and the
    constraint sigma address.
    """
    same = [other for other in description.arcs if family(other) == family(arc)]
    if same[0] == arc:
        return ""
    named = [other for other in same if (other.pin, other.related_pin) == (arc.pin, arc.related_pin)]
    if len(named) == 1:
        return f"{arc.pin}_{arc.related_pin}_"
    return f"{arc.pin}_{arc.related_pin}_{named.index(arc)}_"


def side_label(side):
    return "_".join(f"{pin}{level}" for pin, level in side.items())


def edge_names(arc):
    """rise or fall, with the side levels where an arc measures one edge in more than one side state."""
    names = []
    for edge in arc.edges:
        repeated = sum(other.edge == edge.edge for other in arc.edges) > 1
        names.append(f"{edge.edge}_{side_label(edge.side)}" if repeated else edge.edge)
    return names
