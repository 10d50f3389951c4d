from dataclasses import dataclass, field
from pathlib import Path

from vela.checks import clear as clear_check
from vela.checks import conditional as conditional_check
from vela.checks import crosscheck as crosscheck_check
from vela.checks import offgrid as offgrid_check
from vela.checks import product
from vela.checks import removal as removal_check
from vela.checks import spot as spot_check
from vela.measure import capacitance, constraint, delay, leakage, pulse
from vela.measure.common import analyses
from vela.variation.montecarlo import constraint as constraint_samples
from vela.variation.montecarlo import delay as delay_samples
from vela.variation.sensitivity import constraint as constraint_sensitivity
from vela.variation.sensitivity import delay as delay_sensitivity

PENDING = "signoff/pending"


class PlanError(Exception):
    pass


@dataclass
class Planned:
    """Planned transients of one step, by part, or the reason that none are planned."""
    parts: dict = field(default_factory=dict)
    reason: str = ""

    @property
    def transients(self):
        return sum(self.parts.values()) if not self.reason else None

    def add(self, name, count):
        if not isinstance(count, int) or isinstance(count, bool) or count < 0:
            raise PlanError(f"{name}: {count!r} planned transients")
        self.parts[name] = self.parts.get(name, 0) + count


def nominal(context, plan):
    """vela char without sigma: delay rows, every constraint and pulse point bisected alone,
    input edges and the settling of the leakage states."""
    slews, loads, constraint_slews = spot_check.grids(context)
    arcs = [arc for arc in context.description.arcs_of("delay")
            if arc.timing_type in delay.BUILT]
    plan.add("delay", analyses([delay.delay_row(context, arc, slew, loads, row) for arc in arcs
                                for row, slew in enumerate(slews)], "tran"))
    rows = constraint.constraint_rows(context, constraint_slews) + pulse.pulse_rows(context, constraint_slews)
    plan.add("bisections", constraint.planned_transients(rows))

    # the first round of points off the grid; the points that a table gains are not known before
    probes = [target for target in offgrid_check.result_targets(context.description, constraint_slews)
              if not target.pulse]
    plan.add("off the grid", constraint.planned_transients(
        [row for target in probes for row in offgrid_check.target_rows(context, target)]))
    plan.add("input", analyses(capacitance.input_jobs(context, slews), "tran"))
    _, _, job = leakage.leakage_jobs(context)
    plan.add("state", analyses([job], "tran"))


def left_out(context):
    """Labels of the cell's tables that a build left out of the library."""
    pending = Path(PENDING).read_text() if Path(PENDING).is_file() else ""
    return offgrid_check.left_out_labels(context.description, context.corner.name, pending)


def offgrid(context, with_result, plan, library=None):
    """The points off the grid of every constraint and pulse table, each edge and side state
    bisected alone from its full bracket, from the cell's result or else from the library.

    A result's table is counted at the two points of the constraint grid, since the
    grid points that it gains are not known before it runs. A library's table is
    counted at the points of its own axes.
    """
    _, _, slews = spot_check.grids(context)
    if with_result:
        targets = offgrid_check.result_targets(context.description, slews)
    else:
        if library is None:
            raise PlanError(f"{context.cell} has no result; the plan needs --library")
        try:
            tables = product.LibraryTables(library, context.cell, context.corner.name)
            found = offgrid_check.library_points(context, tables, left_out(context))
        except (offgrid_check.OffgridError, crosscheck_check.CrosscheckError) as error:
            raise PlanError(str(error)) from None
        targets = [target for target, _ in found]
    rows = [row for target in targets for row in offgrid_check.target_rows(context, target)]
    plan.add("bisections", constraint.planned_transients(rows))


def spot(context, plan):
    """The first point of every table: one delay deck an arc and an isolated bisection an edge."""
    found = spot_check.batch(context, [found for found in spot_check.spots(context.description)
                                       if found.label not in left_out(context)])
    plan.add("delay", analyses(list(found.delay_jobs.values()), "tran"))
    plan.add("bisections", sum(constraint.planned_transients(rows) for rows in found.search_rows.values()))


def crosscheck(context, with_result, plan):
    """The hold, energy and capacitance decks of a cell with a fresh result, and the clear
    delay, removal and conditional setup decks of its own, each bisected from its whole window."""
    slews, loads, _ = spot_check.grids(context)
    if with_result:
        _, output_job = crosscheck_check.output_energy_job(context, slews[0], loads[0])
        _, input_job = crosscheck_check.input_energy_job(context, slews[0])
        plan.add("second simulations", analyses([crosscheck_check.hold_job(context), output_job, input_job],
                                                "tran"))
    jobs = [clear_check.clear_job(context, arc, slews[0], loads[0])[0]
            for arc in clear_check.clear_arcs(context.description)]
    plan.add("clear", analyses(jobs, "tran"))
    width = removal_check.LATE - removal_check.EARLY
    plan.add("removal", len(removal_check.removal_arcs(context.description))
             * constraint.bisection_transients("glitch", width, removal_check.RESOLUTION))
    width = conditional_check.EARLY - conditional_check.LATE
    plan.add("conditional setup", len(conditional_check.conditional_setups(context.description))
             * constraint.bisection_transients("pushout", width, conditional_check.RESOLUTION))


def sensitivity(context, parameter_count, samples, plan, points=delay_sensitivity.GRID):
    """Every parameter at plus and minus sigma between two nominal runs, at every point of
    every delay row or at the screening points alone, and the kit mismatch samples of the
    second simulation."""
    slews, loads, _ = spot_check.grids(context)
    arcs = delay_sensitivity.delay_arcs(context)
    chosen = delay_sensitivity.chosen_points(points, len(slews), len(loads))
    plan.add("sensitivity", len(arcs) * len(chosen) * (2 * parameter_count + 2))
    plan.add("second simulation", samples * len(arcs))


def montecarlo(context, samples, plan):
    """The four corners of every delay arc in each sample."""
    slews, loads, _ = spot_check.grids(context)
    corners = len(delay_samples.validation_positions(slews, loads))
    plan.add("delay samples", samples * corners * len(delay_sensitivity.delay_arcs(context)))


def criterion(context, table):
    return constraint.find_record(context.description, table)[1].criterion


def constraint_sigma(context, tables, point_count, parameter_count, plan):
    """At each point the nominal search from its bracket, with the pass test at its failing end
    and the delays at both ends where a delay is pushed out, two screening transients a shift,
    and every shift re-bisected from its bracket, as if none were screened or predicted. A
    regula falsi is counted as the bisection of the same bracket."""
    width = 2 * constraint_sensitivity.WIDTH
    for table in tables:
        kind = criterion(context, table)
        shifts = 2 * parameter_count
        ends = 0 if kind == "glitch" else 3
        plan.add("nominal", point_count * (constraint.bisection_transients(kind, width) + ends))
        if kind != "glitch":
            plan.add("screening", point_count * 2 * shifts)
        plan.add("rebisection", point_count * shifts * constraint.bisection_transients(kind, width))


def constraint_validate(context, tables, point_count, samples, with_delays, plan):
    """Each sample bisects every point from its bracket, and measures the corner delays where
    delay samples of the same seeds exist. The sigma that sets a point's bracket is not known
    when planning, so each bracket is planned at the floor of its half-width, plus or minus 4 ps,
    and as never widening."""
    width = 2 * constraint_samples.BRACKET_FLOOR
    for table in tables:
        plan.add("constraint samples", samples * point_count
                 * constraint.bisection_transients(criterion(context, table), width))
    if with_delays:
        montecarlo(context, samples, plan)


def line(name, planned):
    if planned.reason:
        return f"planned {name}: none counted, {planned.reason}"
    parts = ", ".join(f"{part} {count}" for part, count in planned.parts.items())
    return f"planned {name}: {planned.transients} transients" + (f" ({parts})" if parts else "")
