import copy
import dataclasses
import math
import re
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from vela import spice
from vela.cells import describe
from vela.checks import validation
from vela.context import CharacterisationError
from vela.measure import common
from vela.measure import constraint
from vela.spice import Job, number
from vela.variation import statistics, transistors


TABLES = ("setup_rise", "setup_fall", "hold_rise", "hold_fall")
SCREEN = 0.25e-12
SIGMA_MOVE = 0.01
WIDTH = 0.5e-12
NO_ESTIMATE = 12e-12
CHUNK = 8
CONTRIBUTORS = 5
SCREENING_PLACES = ((0, 0), (0, 2), (2, 0), (2, 2), (1, 1))
STAND_IN_FRACTION = 0.1
STAND_IN_AGREEMENT = 0.25
STAND_IN_FLOOR = 0.1e-12
CHECK_FRACTION = 0.01
CHECK_FLOOR = 0.25e-12


class ConstraintError(CharacterisationError):
    pass


@dataclass(frozen=True)
class Target:
    """One point of a constraint sigma table: its subgrid place and the nominal value."""
    table: str
    subgrid: tuple
    position: tuple
    related: float
    constrained: float
    value: float
    state: str = ""

    @property
    def key(self):
        return f"{self.table}_{self.subgrid[0]}{self.subgrid[1]}"

    @property
    def measured(self):
        """The side-state record that is simulated: the one that sets the table here."""
        return self.state or self.table

    @property
    def place(self):
        state = f" set by {self.state}" if self.state and self.state != self.table else ""
        return (f"{self.table} ({self.subgrid[0]}, {self.subgrid[1]}){state}, related slew "
                f"{self.related * 1e12:.1f} ps, constrained slew {self.constrained * 1e12:.1f} ps")

    def record(self):
        return {"table": self.table, "subgrid": list(self.subgrid), "position": list(self.position),
                "related": self.related, "constrained": self.constrained, "value": self.value,
                "state": self.state}


def subgrid(count):
    """First, middle and last index of a nominal constraint axis."""
    if count < 3:
        raise ConstraintError(f"a constraint axis of {count} points has no middle")
    return [0, count // 2, count - 1]


def validation_subgrid():
    """Two opposite corners of a 3 x 3 sigma table."""
    return validation.table_positions("ocv_sigma_rise_constraint", (3, 3))


def constraint_tables(description):
    """Tables of setup, hold, recovery and removal that Liberty holds, one for each constrained edge."""
    return [table for table, _ in constraint.written_tables(description)]


def targets(result, which="validation", tables=None, description=None, chosen=None):
    """The points of each table; chosen, if given, keeps only its (table, subgrid place) pairs."""
    description = description or describe(result["cell"])
    if tables is None:
        tables = constraint_tables(description)
    slews = np.asarray(result["constraint_slews"], dtype=float)
    indices = subgrid(len(slews))
    if which == "validation":
        places = validation_subgrid()
    elif which == "subgrid":
        places = [(row, column) for row in range(3) for column in range(3)]
    else:
        raise ConstraintError(f"points are validation or subgrid, not {which!r}")
    found = []
    for table in tables:
        for row, column in places:
            if chosen is not None and (table, (row, column)) not in chosen:
                continue
            position = (indices[row], indices[column])
            state = constraint.setter(description, table,
                                      lambda record: nominal_value(result, record, position))
            found.append(Target(table, (row, column), position, float(slews[position[0]]),
                                float(slews[position[1]]), nominal_value(result, state, position),
                                state if state != table else ""))
    return found


def nominal_value(result, table, position):
    """The nominal constraint at a grid position of a full result, or of a partial one where it was measured."""
    if "measured" in result:
        for point in result["measured"].get(table, []):
            if tuple(point["position"]) == tuple(position):
                return float(point["value"])
        raise ConstraintError(f"{result['cell']} {table} at {tuple(position)}: not measured in the partial "
                              f"result, which holds fresh values at its measured points alone")
    size = len(result["constraint_slews"])
    values = np.asarray(result["constraint"][table], dtype=float)
    if values.shape != (size, size):
        raise ConstraintError(f"{table} has shape {values.shape}, not {size} x {size}")
    return float(values[position])


def point_fields(context, target):
    arc, edge = constraint.find_record(context.description, target.measured)
    settings = constraint.constraint_settings(context, arc, edge, target.related, target.constrained)
    return settings, constraint.search_point(context, settings, target.value)


def render(context, target, title, parameters, runs, nominal_value=None):
    settings, point = point_fields(context, target)
    start = target.value if nominal_value is None else nominal_value
    return spice.DECKS.get_template("constraint_sensitivity.sp.j2").render(
        **context.common(title, settings["sources"], {settings["output"]: number(common.CONSTRAINT_LOAD)}),
        related=settings["related"], output=settings["output"], half=number(context.half), pushout=common.PUSHOUT,
        resolution=number(common.RESOLUTION), half_resolution=number(common.RESOLUTION / 2),
        width=number(WIDTH), points=[], point=point, parameters=parameters, runs=runs,
        nominal_value=number(start))


SEARCH_FIELDS = ("held", "value", "failing", "steps", "widenings", "transients")
RUN_FIELDS = {
    "nominal": ("reference_delay",) + tuple(f"search_{field}" for field in SEARCH_FIELDS)
    + ("slope_value", "transients"),
    "screen": ("reference_delay", "delay", "delay_captured", "transients"),
    "search": ("reference_delay",) + SEARCH_FIELDS,
}

# the glitch limit has no output edge, so no reference delay and nothing to screen
GLITCH_FIELDS = {
    "nominal": tuple(f"search_{field}" for field in SEARCH_FIELDS) + ("transients",),
    "search": SEARCH_FIELDS,
}

# printed only once the nominal search has held
NOMINAL_ENDS = ("failing_limit", "failing_final", "failing_glitch", "delay", "delay_captured",
                "slope_delay", "slope_delay_captured")


def criterion(context, target):
    return constraint.find_record(context.description, target.measured)[1].criterion


def method(context, target):
    """Regula falsi where a delay is pushed out; the glitch limit is a step and keeps the bisection."""
    return "bisection" if criterion(context, target) == "glitch" else "falsi"


def run_fields(context, target, kind):
    fields = GLITCH_FIELDS if criterion(context, target) == "glitch" else RUN_FIELDS
    if kind not in fields:
        raise ConstraintError(f"{target.place}: no {kind} run where the glitch limit decides")
    return fields[kind]


def shift_run(parameter, sign, kind, prediction=None, search="falsi"):
    tag = "p" if sign > 0 else "m"
    return dict(key=f"k{parameter.index}{tag}", kind=kind, prediction=prediction, method=search,
                label=f"{parameter.name} {'+' if sign > 0 else '-'}{number(parameter.shift)}",
                set=parameter.shift_lines(sign), restore=parameter.restore_lines(),
                parameter=parameter.index, sign=sign)


def job(context, target, name, parameters, runs, nominal_value=None):
    deck = render(context, target, f"{target.table} constraint sensitivity {name}", parameters, runs,
                  nominal_value)
    expect = [f"{run['key']}_{field}" for run in runs for field in run_fields(context, target, run["kind"])]
    expect += [f"nominal_{parameter.index}" for parameter in parameters]
    return Job(f"{context.cell}-constraint-{target.key}-{name}", deck, expect)


def nominal_job(context, target, search=None):
    """The nominal searched from the table's value by the same search as the shifted runs."""
    run = dict(key="n", kind="nominal", label="as parsed", set=[], restore=[], prediction=None,
               method=search or method(context, target))
    return job(context, target, f"nominal-{run['method']}", [], [run])


def chunks(items, size):
    return [items[start:start + size] for start in range(0, len(items), size)]


def shift_jobs(context, target, parameters, runs, name, nominal_value=None):
    """Decks of at most CHUNK shifted runs, each reading the parameters it shifts.

    A few runs are spread over the workers, one deck each, since a deck runs its searches
    one after another.
    """
    by_index = {parameter.index: parameter for parameter in parameters}
    size = max(1, min(CHUNK, math.ceil(len(runs) / spice.jobs_or_default(context.workers))))
    jobs = []
    for number_, part in enumerate(chunks(runs, size)):
        used = sorted({run["parameter"] for run in part})
        jobs.append((part, job(context, target, f"{name}-{number_}", [by_index[index] for index in used],
                               part, nominal_value)))
    return jobs


def parameter_variance(plus, minus):
    """Variance of the diagonal quadratic term with constraint changes plus and minus at +-sigma."""
    plus, minus = np.asarray(plus, dtype=float), np.asarray(minus, dtype=float)
    return ((plus - minus) / 2) ** 2 + (plus + minus) ** 2 / 2


def bound_variance(plus_bound, minus_bound):
    """The most variance a parameter can add with its changes within their bounds."""
    return max(parameter_variance(plus_bound * a, minus_bound * b)
               for a in (-1, 1) for b in (-1, 1))


def sigma_move(unscreened_variance, screened_variance):
    """Relative move of the sigma if the screened parameters took their bounds."""
    if unscreened_variance <= 0:
        return math.inf if screened_variance > 0 else 0.0
    return math.sqrt(1 + screened_variance / unscreened_variance) - 1


def screened_set(changes, bounds, candidates, move=SIGMA_MOVE):
    """Candidates left screened: the largest bounds go back to the search until the move holds.

    changes maps each parameter to (plus, minus), the searched changes or, before
    those exist, the estimates; bounds maps each candidate to (plus bound, minus bound).
    """
    screened = sorted(candidates, key=lambda index: (-max(bounds[index]), index))
    while screened:
        unscreened = sum(float(parameter_variance(*changes[index])) for index in changes
                         if index not in screened)
        added = sum(bound_variance(*bounds[index]) for index in screened)
        if sigma_move(unscreened, added) < move:
            break
        screened.pop(0)
    return sorted(screened)


def classify(nominal_result, target, criterion="pushout"):
    """What sets the nominal constraint: the pushout, or the glitch limit and final state.

    The pass test at the failing end of the nominal search decides: where the output
    there reaches its state with no glitch, only the pushout failed.
    """
    if nominal_result["n_search_held"] < 0.5:
        raise ConstraintError(f"{target.place}: the nominal search from {target.value * 1e12:.2f} ps "
                              f"never held up to the full bracket")
    found = nominal_result["n_search_value"]
    if abs(found - target.value) > 2 * common.RESOLUTION:
        raise ConstraintError(f"{target.place}: the nominal search found {found * 1e12:.2f} ps against "
                              f"{target.value * 1e12:.2f} ps in the table, more than "
                              f"{2 * common.RESOLUTION * 1e12:g} ps apart")
    if criterion == "glitch":
        return "glitch or final state"
    missing = [name for name in NOMINAL_ENDS if f"n_{name}" not in nominal_result]
    if missing:
        raise ConstraintError(f"{target.place}: the nominal deck printed no {', '.join(missing)}")
    limit, final, glitch = (nominal_result[f"n_failing_{name}"] > 0.5 for name in ("limit", "final", "glitch"))
    if limit and final and glitch:
        raise ConstraintError(f"{target.place}: the failing end of the nominal search passes")
    return "pushout" if (not limit and final and glitch) else "glitch or final state"


def nominal_slope(nominal_result, target):
    """Slope of the delay against the data edge time across the boundary, from the final ends."""
    for key in ("n_delay_captured", "n_slope_delay_captured"):
        if nominal_result[key] < 0.5:
            raise ConstraintError(f"{target.place}: the nominal cell does not capture at the ends of "
                                  f"its search")
    step = nominal_result["n_search_value"] - nominal_result["n_slope_value"]
    if not step > 0:
        raise ConstraintError(f"{target.place}: the slope's failing point {step * 1e12:g} ps from the "
                              f"passing end")
    slope = (nominal_result["n_slope_delay"] - nominal_result["n_delay"]) / step
    if not slope > 0:
        raise ConstraintError(f"{target.place}: the delay does not fall as the data edge moves "
                              f"away from the clock (slope {slope:g})")
    return slope


def estimate(nominal_result, screen_result, key, slope):
    """(signed change, bound) of the constraint from the two screening transients."""
    if screen_result[f"{key}_delay_captured"] < 0.5:
        return None, math.inf
    reference = screen_result[f"{key}_reference_delay"] - nominal_result["n_reference_delay"]
    delay = screen_result[f"{key}_delay"] - nominal_result["n_delay"]
    change = (delay - (1 + common.PUSHOUT) * reference) / slope
    return change, abs(change)


def screened_sigma(estimates):
    """Sigma of the linear estimates of the parameters that have both."""
    return math.sqrt(sum(float(parameter_variance(plus, minus)) for plus, minus in estimates
                         if plus is not None and minus is not None))


def stands_in(plus, minus, sigma):
    """The signed estimates stand in for the search only where both are small and agree in size."""
    if plus is None or minus is None or not sigma > 0:
        return False
    larger, smaller = max(abs(plus), abs(minus)), min(abs(plus), abs(minus))
    if not larger < STAND_IN_FRACTION * sigma:
        return False
    return larger - smaller <= max(STAND_IN_AGREEMENT * larger, STAND_IN_FLOOR)


def search_values(results, run, target, fields=RUN_FIELDS["search"]):
    if results[f"{run['key']}_held"] < 0.5:
        raise ConstraintError(f"{target.place}: {run['label']}: the bracket never held up to the "
                              f"full bracket")
    return {field: results[f"{run['key']}_{field}"] for field in fields}


def prediction(nominal, previous, estimated, index, sign):
    """Start of a shifted search: the change at the previous point of the row, else the estimate."""
    if previous is not None and (index, sign) in previous:
        return nominal + previous[(index, sign)]
    if estimated is not None:
        return nominal + estimated
    return nominal


def search_shifts(context, target, parameters, wanted, starts, nominal_value, counts, name,
                  key="rebisection"):
    """Searched changes of the wanted parameters at both signs, by (index, sign)."""
    by_index = {parameter.index: parameter for parameter in parameters}
    runs = [shift_run(by_index[index], sign, "search", number(starts[(index, sign)]),
                      method(context, target))
            for index in wanted for sign in (1, -1)]
    pairs = shift_jobs(context, target, parameters, runs, name)
    finished = spice.run_jobs([item for _, item in pairs], context.build, context.workers)
    found = {}
    for (part, _), result in zip(pairs, finished):
        for run in part:
            values = search_values(result, run, target, run_fields(context, target, "search"))
            found[(run["parameter"], run["sign"])] = dict(
                value=values["value"], change=values["value"] - nominal_value,
                search_reference_delay=values.get("reference_delay"), steps=int(values["steps"]),
                widenings=int(values["widenings"]), transients=int(values["transients"]))
            count(counts, key, values["transients"])
    return found


def side_name(sign):
    return "plus" if sign > 0 else "minus"


def run_point(context, target, parameters, counts, screen=True, previous=None, dropped=()):
    """Constraint changes of every shifted parameter at one point.

    With screen, each shift's two screening transients give its bound and signed estimate
    where a delay is pushed out; without, the parameters in dropped count as unchanged and
    the rest are searched. previous maps (index, sign) to the change at the previous point
    of the row, where the searches start.
    """
    nominal_result = spice.run_jobs([nominal_job(context, target)], context.build, 1)[0]
    count(counts, "nominal", nominal_result["n_transients"])
    kind = classify(nominal_result, target, criterion(context, target))
    nominal_value = nominal_result["n_search_value"]
    record = {"target": target.record(), "kind": kind, "nominal_search": nominal_value,
              "nominal_failing": nominal_result["n_search_failing"], "method": method(context, target),
              "reference_delay": nominal_result.get("n_reference_delay"),
              "delay": nominal_result.get("n_delay"), "parameters": {}, "screen": False,
              "nominal_transients": int(round(nominal_result["n_transients"]))}
    entries = {parameter.index: {"plus": {}, "minus": {}} for parameter in parameters}
    estimates = {parameter.index: (None, None) for parameter in parameters}
    candidates, bounds = [], {}
    screening = screen and kind == "pushout"
    if kind == "pushout":
        record["slope"] = nominal_slope(nominal_result, target)
    if screening:
        record["screen"] = True
        slope = record["slope"]
        runs = [shift_run(parameter, sign, "screen") for parameter in parameters for sign in (1, -1)]
        pairs = shift_jobs(context, target, parameters, runs, "screen", nominal_value)
        finished = spice.run_jobs([item for _, item in pairs], context.build, context.workers)
        signed = {}
        for (part, _), result in zip(pairs, finished):
            for run in part:
                change, bound = estimate(nominal_result, result, run["key"], slope)
                signed[(run["parameter"], run["sign"])] = change
                entries[run["parameter"]][side_name(run["sign"])].update(
                    estimate=change, bound=bound,
                    reference_delay=result[f"{run['key']}_reference_delay"],
                    screen_delay=result[f"{run['key']}_delay"] if change is not None else None)
                count(counts, "screening", result[f"{run['key']}_transients"])
        for index, entry in entries.items():
            estimates[index] = (signed[(index, 1)], signed[(index, -1)])
            bounds[index] = (entry["plus"]["bound"], entry["minus"]["bound"])
            if max(bounds[index]) < SCREEN:
                candidates.append(index)
        record["screened_sigma"] = screened_sigma(estimates.values())

    # drop, stand in or search, then recheck the move with the new changes; a shift with no
    # estimate does not capture at the nominal and counts as a large change until searched
    changes = {index: tuple(value if value is not None else NO_ESTIMATE for value in pair)
               for index, pair in estimates.items()}
    if screening:
        screened = screened_set(changes, bounds, candidates)
    else:
        screened = sorted(index for index in dropped if index in entries)
    done = set()
    how = {}
    rounds = 0
    while True:
        wanted = sorted(set(entries) - set(screened) - done)
        if not wanted:
            break
        rounds += 1
        searched = []
        for index in wanted:
            plus, minus = estimates[index]
            if screening and stands_in(plus, minus, record["screened_sigma"]):
                how[index] = "stand-in"
                for sign, value in ((1, plus), (-1, minus)):
                    entries[index][side_name(sign)]["change"] = value
            else:
                searched.append(index)
        starts = {(index, sign): prediction(nominal_value, previous, estimates[index][0 if sign > 0 else 1],
                                            index, sign)
                  for index in searched for sign in (1, -1)}
        found = search_shifts(context, target, parameters, searched, starts, nominal_value, counts,
                              f"search{rounds}") if searched else {}
        for (index, sign), values in found.items():
            how[index] = "searched"
            entries[index][side_name(sign)].update(values)
        done.update(wanted)
        for index in wanted:
            changes[index] = (entries[index]["plus"]["change"], entries[index]["minus"]["change"])
        if screening:
            screened = screened_set(changes, bounds, screened)
    unscreened = sum(float(parameter_variance(*changes[index])) for index in changes
                     if index not in screened)
    added = sum(bound_variance(*bounds[index]) for index in screened if index in bounds)
    for index, entry in entries.items():
        entry["screened"] = index in screened
        entry["how"] = "dropped" if index in screened else how[index]
        if index in screened:
            entry["plus"]["change"] = entry["minus"]["change"] = 0.0
    record.update(parameters={str(index): entry for index, entry in entries.items()},
                  screened=sorted(screened), rounds=rounds,
                  sigma_move=sigma_move(unscreened, added) if screening else None)
    return record


def count(counts, key, value):
    common.add_counts(counts, **{f"{key}_transients": int(round(value))})


def point_response(record, parameters):
    """Slopes and curvatures of the constraint at one point, one row a parameter."""
    shifts = np.array([parameter.shift for parameter in parameters])
    plus = np.array([[record["parameters"][str(p.index)]["plus"]["change"]] for p in parameters])
    minus = np.array([[record["parameters"][str(p.index)]["minus"]["change"]] for p in parameters])
    slopes, curvatures = statistics.quadratic_response(np.zeros(1), plus, minus, shifts)
    return slopes[:, 0], curvatures[:, 0]


def point_sigma(record, parameters):
    slopes, curvatures = point_response(record, parameters)
    shifts = np.array([parameter.shift for parameter in parameters])
    early, late, plain = statistics.early_late(slopes[:, None], curvatures[:, None], shifts)
    shares = statistics.variance_shares(slopes[:, None], curvatures[:, None], shifts)[:, 0]
    return {"early": float(early[0]), "late": float(late[0]), "sigma": float(plain[0]),
            "slopes": slopes.tolist(), "curvatures": curvatures.tolist(), "shares": shares.tolist()}


def previous_changes(records, target):
    """Changes at the nearest earlier point of the target's row already run, by index."""
    row, column = target.subgrid
    earlier = [record for record in records
               if record["target"]["table"] == target.table and record["target"]["subgrid"][0] == row
               and record["target"]["subgrid"][1] < column]
    if not earlier:
        return None
    nearest = max(earlier, key=lambda record: record["target"]["subgrid"][1])
    return {(int(index), sign): entry[side_name(sign)]["change"]
            for index, entry in nearest["parameters"].items() for sign in (1, -1)}


def dropped_everywhere(records):
    """Parameters dropped at every screened point, kept only if their bounds move no sigma by 1%."""
    screened = [record for record in records if record["screen"]]
    if not screened:
        return []
    common_set = set.intersection(*(set(record["screened"]) for record in screened))
    for record in screened:
        entries = record["parameters"]
        unscreened = sum(float(parameter_variance(entries[index]["plus"]["change"],
                                                  entries[index]["minus"]["change"]))
                         for index in entries if int(index) not in common_set)
        added = sum(bound_variance(entries[str(index)]["plus"]["bound"], entries[str(index)]["minus"]["bound"])
                    for index in common_set)
        if sigma_move(unscreened, added) >= SIGMA_MOVE:
            return []
    return sorted(common_set)


def searched_transients(records):
    """Mean transients of one searched shift over the records."""
    counts = [entry[side]["transients"] for record in records for entry in record["parameters"].values()
              for side in ("plus", "minus") if entry["how"] == "searched"]
    return float(np.mean(counts)) if counts else float(constraint.bisection_transients("pushout", 2 * WIDTH))


def mode_costs(records, parameter_count, dropped):
    """Transients a point of each mode would take, from the points run with the screen."""
    screened = [record for record in records if record["screen"]]
    if not screened:
        return None
    search = searched_transients(screened)
    nominal = float(np.mean([record["nominal_transients"] for record in screened]))
    searched = float(np.mean([sum(entry["how"] == "searched" for entry in record["parameters"].values())
                              for record in screened]))
    return {"screen": nominal + 4 * parameter_count + 2 * searched * search,
            "skip": nominal + 2 * (parameter_count - len(dropped)) * search}


def steepest(records):
    """The pushout point with the steepest slope; the first by index among equals."""
    pushout = [record for record in records if record["kind"] == "pushout"]
    if not pushout:
        return None
    return max(pushout, key=lambda item: (item["slope"], [-place for place in item["target"]["subgrid"]]))


def check_point(context, table_records, parameters, counts):
    """Every parameter searched at the point of steepest slope; its sigma must match the table's."""
    record = steepest(table_records)
    if record is None:
        return None
    target = Target(**{key: tuple(value) if isinstance(value, list) else value
                       for key, value in record["target"].items()})
    full = copy.deepcopy(record)
    wanted = sorted(int(index) for index, entry in record["parameters"].items() if entry["how"] != "searched")
    nominal_value = record["nominal_search"]
    starts = {(index, sign): nominal_value + record["parameters"][str(index)][side_name(sign)]["change"]
              for index in wanted for sign in (1, -1)}
    found = search_shifts(context, target, parameters, wanted, starts, nominal_value, counts, "check",
                          "check") if wanted else {}
    for (index, sign), values in found.items():
        full["parameters"][str(index)][side_name(sign)].update(values)
    built, searched = point_sigma(record, parameters), point_sigma(full, parameters)
    return check_result(record, built, searched, len(wanted))


def check_result(record, built, searched, count_searched):
    limit = max(CHECK_FRACTION * searched["sigma"], CHECK_FLOOR)
    errors = {name: built[name] - searched[name] for name in ("early", "late")}
    passed = all(abs(error) <= limit for error in errors.values())
    return {"subgrid": record["target"]["subgrid"], "slope": record["slope"], "added": count_searched,
            "built": {name: built[name] for name in ("early", "late", "sigma")},
            "searched": {name: searched[name] for name in ("early", "late", "sigma")},
            "errors": errors, "limit": limit, "passed": passed}


def table_points(context, table_targets, parameters, counts):
    """The points of one table: the screening places first, then the rest by the cheaper mode."""
    first = [target for target in table_targets if target.subgrid in SCREENING_PLACES]
    rest = [target for target in table_targets if target.subgrid not in SCREENING_PLACES]
    records = []
    for target in first:
        records.append(timed_point(context, target, parameters, counts, records, screen=True))
    dropped = dropped_everywhere(records)
    costs = mode_costs(records, len(parameters), dropped)
    screen = costs is None or costs["screen"] <= costs["skip"]
    for target in rest:
        records.append(timed_point(context, target, parameters, counts, records, screen=screen,
                                   dropped=dropped))
    check = check_point(context, records, parameters, counts)
    summary = {"table": table_targets[0].table, "rest": "screen" if screen else "skip",
               "rest_points": len(rest), "dropped": dropped, "costs": costs, "check": check}
    if check is not None and not check["passed"]:
        place = check["subgrid"]
        raise ConstraintError(
            f"{summary['table']} ({place[0]}, {place[1]}): with every parameter searched early and late "
            f"are {check['searched']['early'] * 1e12:.3f} and {check['searched']['late'] * 1e12:.3f} ps "
            f"against {check['built']['early'] * 1e12:.3f} and {check['built']['late'] * 1e12:.3f} ps, "
            f"past {check['limit'] * 1e12:.3f} ps")
    return records, summary


def timed_point(context, target, parameters, counts, records, **options):
    started = time.time()
    record = run_point(context, target, parameters, counts, previous=previous_changes(records, target),
                       **options)
    record.update(point_sigma(record, parameters))
    record["seconds"] = time.time() - started
    return record


def run_targets(context, chosen, parameters, counts):
    """Every chosen point with each table's summary, in the order of the tables.

    The points of a table run one after another, each starting from the one before, so the
    tables run side by side, each with its share of the workers.
    """
    names = list(dict.fromkeys(target.table for target in chosen))
    share = dataclasses.replace(context, workers=math.ceil(spice.jobs_or_default(context.workers) / len(names)))
    table_counts = [{} for _ in names]
    with ThreadPoolExecutor(len(names)) as pool:
        futures = [pool.submit(table_points, share, [target for target in chosen if target.table == name],
                               parameters, table_counts[index])
                   for index, name in enumerate(names)]
        finished = [future.result() for future in futures]
    for found in table_counts:
        common.add_counts(counts, **found)
    points = [record for records, _ in finished for record in records]
    return points, [summary for _, summary in finished]


def characterise(context, fit, result, which="validation", tables=None, chosen=None):
    """Constraint sigma at the chosen points of one cell."""
    started = time.time()
    parameters = transistors.cell_parameters(context.kit, context.corner.name, context.netlist,
                                             context.cell, fit)
    parameters, gains = transistors.threshold_gains(context.kit, context.corner.name, context.models,
                                                    context.build, parameters)
    transistors.delvto_check(parameters, fit)
    counts = {}
    found = targets(result, which, tables, context.description, chosen)
    points, summaries = run_targets(context, found, parameters, counts)
    parsed = parsed_values(context, found[0], parameters)
    return {
        "cell": context.cell, "corner": context.corner.name, "netlist": str(context.netlist),
        "fit": {key: fit[key] for key in ("path", "sha256", "synthetic")},
        "which": which if chosen is None else "points",
        "constraint_slews": list(map(float, result["constraint_slews"])),
        "subgrid": subgrid(len(result["constraint_slews"])),
        "parameters": [parameter.record() for parameter in parameters], "threshold_gains": gains,
        "parsed": parsed, "points": points, "tables": summaries, "counts": counts,
        "seconds": time.time() - started, "screen": SCREEN, "sigma_move_limit": SIGMA_MOVE, "width": WIDTH,
    }


def parsed_values(context, target, parameters):
    """Each parameter as parsed, read by a deck with no runs."""
    result = spice.run_jobs([job(context, target, "parsed", parameters, [])], context.build, 1)[0]
    return {str(parameter.index): result[f"nominal_{parameter.index}"] for parameter in parameters}


def find_point(sigma, table, place):
    for record in sigma["points"]:
        if record["target"]["table"] == table and tuple(record["target"]["subgrid"]) == tuple(place):
            return record
    return None


def sigma_tables(sigma):
    """Early and late 3 x 3 tables in seconds, by table; a point not built raises."""
    tables = {}
    for table in dict.fromkeys(record["target"]["table"] for record in sigma["points"]):
        out = {"early": np.zeros((3, 3)), "late": np.zeros((3, 3))}
        for row in range(3):
            for column in range(3):
                record = find_point(sigma, table, (row, column))
                if record is None:
                    raise ConstraintError(f"{table} ({row}, {column}) was not built; "
                                          f"run with --points subgrid")
                for sigma_type in out:
                    out[sigma_type][row, column] = record[sigma_type]
        tables[table] = out
    return tables


def picoseconds(value):
    return f"{value * 1e12:.2f}"


def transient_counts(sigma):
    counts = sigma["counts"]
    return {key: int(counts.get(f"{key}_transients", 0))
            for key in ("nominal", "screening", "rebisection", "check")}


def point_rows(sigma):
    lines = ["| Table | Subgrid place | Related slew (ps) | Constrained slew (ps) | Nominal (ps) | Set by | "
             "Screen | Dropped | Stand-in | Searched | Dropped move of sigma | Early (ps) | Late (ps) | "
             "Transients | Wall (s) |", "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for record in sigma["points"]:
        target = record["target"]
        entries = record["parameters"].values()
        transients = sum(int(entry[side].get("transients", 0)) for entry in entries for side in ("plus", "minus"))
        screening = sum(2 for entry in entries for side in ("plus", "minus") if entry[side].get("bound") is not None)
        how = [entry["how"] for entry in entries]
        move = "none" if record["sigma_move"] is None else f"{100 * record['sigma_move']:.2f}%"
        state = f" in {target['state']}" if target.get("state") else ""
        lines.append(f"| {target['table']}{state} | ({target['subgrid'][0]}, {target['subgrid'][1]}) | "
                     f"{picoseconds(target['related'])} | {picoseconds(target['constrained'])} | "
                     f"{picoseconds(target['value'])} | {record['kind']} | "
                     f"{'yes' if record['screen'] else 'no'} | {how.count('dropped')} | "
                     f"{how.count('stand-in')} | {how.count('searched')} | {move} | "
                     f"{picoseconds(record['early'])} | {picoseconds(record['late'])} | "
                     f"{record['nominal_transients'] + screening + transients} | {record['seconds']:.0f} |")
    return lines


def contributor_rows(sigma, record):
    parameters = sigma["parameters"]
    shares = np.asarray(record["shares"])
    lines = ["| Parameter | Model | W/L (um) | Change at +sigma (ps) | Change at -sigma (ps) | "
             "Share of variance |", "|---|---|---|---|---|---|"]
    for index in np.argsort(-shares)[:CONTRIBUTORS]:
        parameter = parameters[index]
        entry = record["parameters"][str(parameter["index"])]
        lines.append(f"| {parameter['device']} {parameter['term']} | "
                     f"{parameter['model'].split('__')[-1]} | {parameter['w']:g}/{parameter['l']:g} | "
                     f"{entry['plus']['change'] * 1e12:+.3f} | {entry['minus']['change'] * 1e12:+.3f} | "
                     f"{100 * shares[index]:.1f}% |")
    return lines


def screened_rows(sigma, record):
    parameters = sigma["parameters"]
    lines = ["| Parameter | Bound at +sigma (ps) | Bound at -sigma (ps) | Estimate at +sigma (ps) | "
             "Estimate at -sigma (ps) |", "|---|---|---|---|---|"]
    for index in record["screened"]:
        entry = record["parameters"][str(index)]
        lines.append(f"| {parameters[index]['device']} {parameters[index]['term']} | "
                     f"{entry['plus']['bound'] * 1e12:.3f} | {entry['minus']['bound'] * 1e12:.3f} | "
                     f"{entry['plus']['estimate'] * 1e12:+.3f} | {entry['minus']['estimate'] * 1e12:+.3f} |")
    return lines


def gate_lines(rows):
    lines = ["| Table | Sigma | Related slew (ns) | Constrained slew (ns) | Sensitivity (ps) | "
             "Reference (ps) | Standard error (ps) | Plain (ps) | Plain error (ps) | Correlation of q | "
             "Bound (ps) | Error | Result |", "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        lines.append(f"| {row['timing_type']} {row['table'].removeprefix('ocv_sigma_')} | "
                     f"{row['sigma_type']} | {row['index_1']} | {row['index_2']} | "
                     f"{row['sensitivity'] * 1e12:.3f} | {row['reference'] * 1e12:.3f} | "
                     f"{row['reference_error'] * 1e12:.3f} | {row['plain'] * 1e12:.3f} | "
                     f"{row['plain_error'] * 1e12:.3f} | {row['correlation']:.3f} | "
                     f"{row['bound'] * 1e12:.3f} | {100 * (row['sensitivity'] / row['reference'] - 1):+.1f}% | "
                     f"{row['result']} |")
    return lines


def table_lines(sigma):
    """Each table's mode off the screening places and its check point."""
    lines = ["| Table | Other points | Mode | Transients a point, screen | Transients a point, search "
             "| Dropped everywhere | Check point | Early, built / searched (ps) | Late, built / searched (ps) "
             "| Limit (ps) | Result |", "|---|---|---|---|---|---|---|---|---|---|---|"]
    for summary in sigma.get("tables", []):
        costs, check = summary["costs"], summary["check"]
        cost = (f"{costs['screen']:.0f} | {costs['skip']:.0f}" if costs else "none | none")
        if check is None:
            checked = "none, every parameter searched | | | | "
        else:
            checked = (f"({check['subgrid'][0]}, {check['subgrid'][1]}) | "
                       f"{check['built']['early'] * 1e12:.3f} / {check['searched']['early'] * 1e12:.3f} | "
                       f"{check['built']['late'] * 1e12:.3f} / {check['searched']['late'] * 1e12:.3f} | "
                       f"{check['limit'] * 1e12:.3f} | {'pass' if check['passed'] else 'fail'}")
        lines.append(f"| {summary['table']} | {summary['rest_points']} | {summary['rest']} | {cost} | "
                     f"{len(summary['dropped'])} | {checked} |")
    return lines + [""]


def glitch_lines(sigma):
    """Where the glitch limit or the final state sets a point, nothing is screened there."""
    glitch = [record for record in sigma["points"] if record["kind"] != "pushout"]
    if not glitch:
        return []
    screened = sum(len(record["screened"]) for record in glitch)
    return [f"At {len(glitch)} of the {len(sigma['points'])} points the glitch limit or the final state "
            f"sets the nominal constraint. No output edge exists there, so no parameter is screened "
            f"({screened} screened) and every shift is searched by bisection.", ""]


def report_section(sigma, command, commit, samples=None, rows=None, shift_rows=None, threshold=None):
    counts = transient_counts(sigma)
    total = sum(counts.values())
    first = sigma["points"][0]
    lines = [
        "## Constraint sigma", "",
        f"Written by `{command}` at commit {commit}. At each point the nominal constraint is searched "
        "again in the sensitivity deck from the table's value, and each shifted parameter is searched "
        "against the shifted cell's own reference delay, measured in the same deck, by the same search, "
        "so that every change is taken against a nominal found the same way. Where the pushout decides, "
        "the search is a regula falsi (Illinois) on the output voltage at the pushout limit time, with a "
        "secant point within a quarter of the bracket of either end replaced by the midpoint; where the "
        "glitch limit decides, it is a bisection. Each search starts from the nominal plus the "
        "parameter's change at the previous point of the row, or else its screening estimate, with a "
        f"bracket of plus or minus {WIDTH * 1e12:g} ps that widens until it holds, and stops when its "
        f"ends lie within {common.RESOLUTION * 1e12:g} ps.", "",
        "Where the pushout sets the nominal constraint, two transients a shift (the reference and the "
        "delay at the nominal constraint) give the signed linear change (delta_delay - 1.1 "
        "delta_reference) / slope, with the slope taken across the boundary from the final ends of the "
        f"nominal search. A parameter whose changes are both below {SCREEN * 1e12:g} ps in size counts "
        f"as unchanged, as long as the dropped bounds together move the sigma by less than "
        f"{100 * SIGMA_MOVE:g}%. The signed changes stand in for the search where both are below "
        f"{STAND_IN_FRACTION:g} of the point's screened sigma and agree in size within "
        f"{100 * STAND_IN_AGREEMENT:g}% or {STAND_IN_FLOOR * 1e12:g} ps. The screen runs at the corners and "
        "the centre of each subgrid; the other points either screen too or search every parameter that "
        "one of those five kept, whichever the five points' counts make cheaper. At the point of each "
        "table with the steepest slope every parameter is also searched, and early and late must agree "
        f"within {100 * CHECK_FRACTION:g}% of sigma or {CHECK_FLOOR * 1e12:g} ps.", "",
        "| Step | Transients |", "|---|---|",
        f"| nominal search, reference and slope | {counts['nominal']} |",
        f"| screening, 2 a shift | {counts['screening']} |",
        f"| search | {counts['rebisection']} |",
        f"| every parameter searched at the check point | {counts['check']} |",
        f"| all, {len(sigma['points'])} points, {sigma['seconds']:.0f} s wall | {total} |", "",
    ] + table_lines(sigma) + glitch_lines(sigma) + point_rows(sigma) + [
        "", f"### Largest contributors, {first['target']['table']} at "
        f"({first['target']['subgrid'][0]}, {first['target']['subgrid'][1]})", "",
    ] + contributor_rows(sigma, first) + [
        "", f"### Screened parameters, {first['target']['table']} at "
        f"({first['target']['subgrid'][0]}, {first['target']['subgrid'][1]})", "",
    ] + screened_rows(sigma, first) + [""]
    if samples is not None and rows is not None:
        transients = np.asarray(samples["transients"])
        misses = np.abs(np.asarray(samples["predictions"]) - np.asarray(samples["values"]))
        median_miss, worst_miss = float(np.median(misses)), float(np.max(misses))
        lines += [
            "### Against Monte Carlo", "",
            f"{samples['samples']} samples of the kit's mismatch, seeds from --seed {samples['seed']}, the "
            "cell and the sample index as for the delay samples. Each sample deck measures the delays "
            "at the four delay table corners and bisects every validation point from q at the "
            "sample's drawn shifts with a bracket of plus or minus 4 ps or a tenth of the point's sigma, "
            f"whichever is larger ({half_widths(samples)}), that widens until it holds. "
            f"{int(transients.sum()) + samples['delay_transients']} transients in "
            f"{samples['seconds']:.0f} s wall with {samples['cached_decks']} of the {samples['samples']} "
            f"sample decks from the result cache, {transients.mean():.2f} transients a bisection, "
            f"{int(np.sum(np.asarray(samples['widenings']) > 0))} of {transients.size} bisections widened. "
            f"The prediction from q lay {median_miss * 1e12:.2f} ps from the bisected value in the "
            f"median, {worst_miss * 1e12:.2f} ps at most. "
            "The bound is 20% of the reference or 2 ps, whichever is larger.", "",
        ]
        if shift_rows:
            ratios = [row["ratio"] for row in shift_rows]
            lines += [f"The drawn shifts of the {len(shift_rows)} parameters have variance ratios to the "
                      f"kit's sigmas from {min(ratios):.3f} to {max(ratios):.3f}, each inside its bounds "
                      f"at 0.1% for the whole run (from {min(row['low'] for row in shift_rows):.3f} to "
                      f"{max(row['high'] for row in shift_rows):.3f}).", ""]
        lines += gate_lines(rows) + [""] + order_lines(rows, threshold)
    return "\n".join(lines)


def half_widths(samples):
    widths = samples.get("half_widths")
    if not widths:
        raise ConstraintError("the samples record no bracket half-widths")
    low, high = min(widths) * 1e12, max(widths) * 1e12
    return f"{low:.1f} ps" if round(low, 1) == round(high, 1) else f"{low:.1f} to {high:.1f} ps"


def order_lines(rows, threshold):
    points = {}
    for row in rows:
        points[(row["constraint"], row["slew_index"], row["load_index"])] = row
    resolved = [row for row in points.values() if row["resolved"]]
    disagree = [row for row in resolved if "order" in row["reason"].split()]
    if not resolved:
        verdict = "the order check judges none of them"
    elif disagree:
        verdict = (f"the judged tables disagree with its order at {len(disagree)} of them: "
                   + ", ".join(f"{row['constraint']} ({row['slew_index']}, {row['load_index']})"
                               for row in disagree))
    else:
        verdict = "the judged tables agree with its order at each"
    lines = [f"The reference resolves early and late at {threshold:.2f} standard errors of their "
             f"difference at {len(resolved)} of the {len(points)} points, and {verdict}.", ""]
    lines += ["| Table | Point | Early - late (ps) | Standard errors | Resolved |", "|---|---|---|---|---|"]
    for row in points.values():
        lines.append(f"| {row['constraint']} | ({row['slew_index']}, {row['load_index']}) | "
                     f"{row['difference'] * 1e12:+.2f} | {row['difference'] / row['difference_error']:+.2f} | "
                     f"{'yes' if row['resolved'] else 'no'} |")
    return lines + [""]


def write_section(path, section):
    """The report with its constraint section replaced, or the section alone if there is no report."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    text = path.read_text() if path.is_file() else ""
    head = SECTION.split(text, maxsplit=1)[0].rstrip("\n")
    path.write_text((head + "\n\n" if head else "") + section.rstrip("\n") + "\n")
    return path


SECTION = re.compile(r"^## Constraint sigma$", re.MULTILINE)
