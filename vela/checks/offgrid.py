import math

from vela.checks.interpolate import bilinear, linear
from vela.measure import constraint
from vela.measure import pulse

RELATIVE = 0.05
ABSOLUTE = 2e-12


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


def direct_value(context, name, related, constrained):
    if constrained is None:
        return pulse.pulse_point(context, name, related)
    return constraint.constraint_point(context, name, related, constrained)


def tables(description):
    """Every constraint table and every pulse table of a description, in its order."""
    constraints = dict.fromkeys(table for table, _, _ in constraint.constraint_records(description))
    pulses = dict.fromkeys(table for table, _, _, _ in pulse.pulse_records(description))
    return list(constraints), list(pulses)


def check(context, result):
    slews = result["constraint_slews"]
    constraints, pulses = tables(context.description)
    rows = []
    for name in constraints:
        for related, constrained in points(slews):
            table = bilinear(slews, slews, result["constraint"][name], related, constrained)
            direct = direct_value(context, name, related, constrained)
            rows.append(dict(cell=result["cell"], table_name=name, related=related,
                             constrained=constrained, table=table, direct=direct,
                             bound=bound(direct), passed=within(table, direct)))
    for name in pulses:
        for related, _ in points(slews):
            table = linear(slews, result["constraint"][name], related)
            direct = direct_value(context, name, related, None)
            rows.append(dict(cell=result["cell"], table_name=name, related=related,
                             constrained=None, table=table, direct=direct,
                             bound=bound(direct), passed=within(table, direct)))
    return rows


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
