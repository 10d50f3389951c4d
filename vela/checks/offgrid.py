import math
from dataclasses import dataclass

import numpy as np

from vela.checks import spot
from vela.checks.interpolate import InterpolationError, bilinear, linear
from vela.context import CharacterisationError
from vela.liberty import update
from vela.measure import constraint
from vela.measure import pulse
from vela.measure.common import constraint_table, holds_grid

RELATIVE = 0.05
ABSOLUTE = 2e-12


class OffgridError(CharacterisationError):
    pass


def bound(direct):
    return max(RELATIVE * abs(direct), ABSOLUTE)


def within(table, direct):
    return abs(table - direct) <= bound(direct)


def midpoint(axis, interval):
    return math.sqrt(axis[interval] * axis[interval + 1])


def points(slews):
    """Two points off the grid in both axes; each axis has one in its last interval."""
    last = len(slews) - 2
    return [(midpoint(slews, 0), midpoint(slews, last)), (midpoint(slews, last), midpoint(slews, 0))]


def axis_index(axis, value):
    """The index of the axis point at value, or None where the axis has no point there."""
    for index, point in enumerate(axis):
        if abs(point - value) <= spot.AXIS_TOLERANCE * abs(value):
            return index
    return None


def table_points(slews, related_axis, constrained_axis):
    """The points off a constraint table's own grid, from the two points of the constraint grid.

    A point that the table took in as a grid point in both axes gives way to the
    centres of the four cells around it, and each of those in turn.
    """
    found, waiting = [], list(points(slews))
    while waiting:
        related, constrained = waiting.pop(0)
        row, column = axis_index(related_axis, related), axis_index(constrained_axis, constrained)
        if row is None or column is None:
            found.append((related, constrained))
            continue
        if not (0 < row < len(related_axis) - 1 and 0 < column < len(constrained_axis) - 1):
            raise OffgridError(f"grid point ({related * 1e12:.1f} ps, {constrained * 1e12:.1f} ps) taken in "
                               f"at the end of an axis")
        waiting[:0] = [(midpoint(related_axis, first), midpoint(constrained_axis, second))
                       for first in (row - 1, row) for second in (column - 1, column)]
    return found


@dataclass
class Target:
    """One table at one off-grid point and the tables of vela char whose worst it holds there."""
    table_name: str
    measured: list
    related: float
    constrained: float = None

    @property
    def pulse(self):
        return self.constrained is None


def tables(description):
    """Every constraint table and every pulse table of a description, in its order."""
    constraints = dict.fromkeys(table for table, _, _ in constraint.constraint_records(description))
    pulses = dict.fromkeys(table for table, _, _, _ in pulse.pulse_records(description))
    return list(constraints), list(pulses)


def result_table(result, name):
    """The axes and values of a written constraint table of a vela char result."""
    try:
        return constraint_table(result, name)
    except CharacterisationError as error:
        raise OffgridError(f"the result of {error}") from None


def result_targets(description, slews, result=None):
    """The points of every written constraint table and of every pulse table of a vela char result.

    A constraint table holds the worst of its side states, each bisected alone. Without
    the result the points are those of the constraint grid.
    """
    found = []
    for name, records in constraint.written_tables(description):
        axes = (slews, slews) if result is None else result_table(result, name)[0]
        found += [Target(name, records, related, constrained)
                  for related, constrained in table_points(slews, *axes)]
    _, pulses = tables(description)
    return found + [Target(name, [name], related) for name in pulses for related, _ in points(slews)]


def library_spots(description):
    """The constraint and pulse tables that a library holds, one for each edge of an arc."""
    return [found for found in spot.spots(description) if found.family in ("constraint", "pulse")]


def spot_targets(table, slews, axes=None):
    """The points of one table of the library, which holds the worst of its side states.

    axes are the table's own, or the constraint grid where they are not given.
    """
    if table.family == "pulse":
        return [Target(table.label, table.measured, related) for related, _ in points(slews)]
    related_axis, constrained_axis = (slews, slews) if axes is None else axes
    return [Target(table.label, table.measured, related, constrained)
            for related, constrained in table_points(slews, related_axis, constrained_axis)]


def library_targets(description, slews):
    return [target for table in library_spots(description) for target in spot_targets(table, slews)]


def target_rows(context, target, prediction=None):
    """The isolated bisections of one target, a deck each, from the full bracket or from a bracket
    around the prediction."""
    if target.pulse:
        return [row for name in target.measured
                for row in pulse.point_rows(context, name, target.related, prediction)]
    return [constraint.point_row(context, name, target.related, target.constrained, prediction)
            for name in target.measured]


def direct_values(context, targets, predictions):
    """The worst direct value of each target, from one batch of every bisection of the cell.

    Each bisection starts from plus or minus 16 ps around the table's value at the
    point, and widens until both ends hold, so that a table that is wrong costs
    transients and not the result.
    """
    if len(predictions) != len(targets):
        raise OffgridError(f"{len(predictions)} table values for {len(targets)} points")
    groups = [target_rows(context, target, float(prediction))
              for target, prediction in zip(targets, predictions)]
    values = constraint.run_rows(context, [row for group in groups for row in group])
    direct, start = [], 0
    for group in groups:
        direct.append(max(points[0]["value"] for points in values[start:start + len(group)]))
        start += len(group)
    return direct


def interpolated(axes, values, target, place):
    try:
        if target.pulse:
            return linear(axes[0], values, target.related)
        return bilinear(axes[0], axes[1], values, target.related, target.constrained)
    except InterpolationError as error:
        raise OffgridError(f"{place}: {error}") from None


def judged(cell, targets, table_values, direct):
    return [dict(cell=cell, table_name=target.table_name, related=target.related,
                 constrained=target.constrained, table=table, direct=float(value), bound=bound(value),
                 passed=bool(within(table, value)))
            for target, table, value in zip(targets, table_values, direct)]


def check(context, result):
    """Rows of every constraint and pulse table of a vela char result against direct bisections."""
    slews = result["constraint_slews"]
    targets = result_targets(context.description, slews, result)
    table_values = []
    for target in targets:
        axes, values = result_table(result, target.table_name)
        table_values.append(interpolated(axes, values, target, f"the result of {result['cell']}: "
                                                               f"{target.table_name}"))
    return judged(result["cell"], targets, table_values, direct_values(context, targets, table_values))


def library_table(library, table, slews):
    """One table of the library. A pulse table's axis must be the constraint grid that the points
    are taken from, and each axis of a constraint table must hold that grid."""
    axes, values = library.table_of(table.arc, table.kind)
    slews = np.asarray(slews, dtype=float)
    for index, axis in enumerate(axes, start=1):
        if table.family == "pulse":
            if len(axis) != len(slews) or np.any(np.abs(axis - slews) > spot.AXIS_TOLERANCE * slews):
                raise OffgridError(f"{library.source}: {table.place}: index_{index} is not the constraint "
                                   f"grid of vela char")
        elif not holds_grid(axis, slews):
            raise OffgridError(f"{library.source}: {table.place}: index_{index} does not hold the constraint "
                               f"grid of vela char")
    return axes, values


def library_points(context, library, left_out=()):
    """Each point of every constraint and pulse table of the cell, with the library's value there.

    left_out names the labels of tables that a build left out of the library.
    """
    _, _, slews = spot.grids(context)
    found = []
    for table in library_spots(context.description):
        if table.label in left_out:
            continue
        axes, values = library_table(library, table, slews)
        found += [(target, interpolated(axes, values, target, f"{library.source}: {table.place}"))
                  for target in spot_targets(table, slews, axes)]
    return found


def check_points(context, found):
    """Rows of the points that library_points read, against direct bisections."""
    targets = [target for target, _ in found]
    values = [value for _, value in found]
    return judged(context.cell, targets, values, direct_values(context, targets, values))


def check_library(context, library, left_out=()):
    """Rows of every constraint and pulse table of a cell without a fresh result, against its
    tables in a library; every table is read before any run."""
    return check_points(context, library_points(context, library, left_out))


def left_out_labels(description, corner_name, pending_text):
    """Labels of the tables that a build left out of the library for missing off the grid."""
    keys = update.left_out_keys(pending_text)
    return {found.label for found in spot.spots(description)
            if update.left_out_key(description.cell, corner_name, found.arc, found.kind) in keys}


def report(rows):
    lines = ["| cell | table | related slew (ps) | constrained slew (ps) | table (ps) | "
             "direct (ps) | error (ps) | bound (ps) | result |",
             "|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        constrained = "" if row["constrained"] is None else f"{row['constrained'] * 1e12:.1f}"
        lines.append(
            f"| {row['cell']} | {row['table_name']} | {row['related'] * 1e12:.1f} | {constrained} | "
            f"{row['table'] * 1e12:.2f} | {row['direct'] * 1e12:.2f} | "
            f"{(row['table'] - row['direct']) * 1e12:+.2f} | {row['bound'] * 1e12:.2f} | "
            f"{'pass' if row['passed'] else 'MISS'} |")
    return "\n".join(lines)
