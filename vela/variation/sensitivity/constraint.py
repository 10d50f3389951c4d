import math
import re
import time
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
WIDTH = 12e-12
SLOPE_STEP = 1e-12
CHUNK = 8
CONTRIBUTORS = 5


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

    @property
    def key(self):
        return f"{self.table}_{self.subgrid[0]}{self.subgrid[1]}"

    @property
    def place(self):
        return (f"{self.table} ({self.subgrid[0]}, {self.subgrid[1]}), related slew "
                f"{self.related * 1e12:.1f} ps, constrained slew {self.constrained * 1e12:.1f} ps")

    def record(self):
        return {"table": self.table, "subgrid": list(self.subgrid), "position": list(self.position),
                "related": self.related, "constrained": self.constrained, "value": self.value}


def subgrid(count):
    """First, middle and last index of a nominal constraint axis."""
    if count < 3:
        raise ConstraintError(f"a constraint axis of {count} points has no middle")
    return [0, count // 2, count - 1]


def validation_subgrid():
    """Two opposite corners of a 3 x 3 sigma table."""
    return validation.table_positions("ocv_sigma_rise_constraint", (3, 3))


def constraint_tables(description):
    """Tables of every constrained edge and side state of setup, hold, recovery and removal arcs."""
    return [table for table, _, _ in constraint.constraint_records(description)]


def targets(result, which="validation", tables=None, description=None, chosen=None):
    """The points of each table; chosen, if given, keeps only its (table, subgrid place) pairs."""
    if tables is None:
        tables = constraint_tables(description or describe(result["cell"]))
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
            found.append(Target(table, (row, column), position, float(slews[position[0]]),
                                float(slews[position[1]]), nominal_value(result, table, position)))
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
    arc, edge = constraint.find_record(context.description, target.table)
    settings = constraint.constraint_settings(context, arc, edge, target.related, target.constrained)
    return settings, constraint.search_point(context, settings, target.value)


def render(context, target, title, parameters, runs):
    settings, point = point_fields(context, target)
    return spice.DECKS.get_template("constraint_sensitivity.sp.j2").render(
        **context.common(title, settings["sources"], {settings["output"]: number(common.CONSTRAINT_LOAD)}),
        related=settings["related"], output=settings["output"], half=number(context.half), pushout=common.PUSHOUT,
        resolution=number(common.RESOLUTION), width=number(WIDTH), points=[], point=point,
        parameters=parameters, runs=runs, nominal_value=number(target.value),
        below=number(target.value - common.RESOLUTION),
        slope_point=number(target.value + SLOPE_STEP))


RUN_FIELDS = {
    "nominal": ("reference_delay", "passes", "below_limit", "below_final", "below_glitch", "delay",
                "delay_captured", "slope_delay", "slope_delay_captured", "transients"),
    "screen": ("reference_delay", "delay", "delay_captured", "transients"),
    "search": ("reference_delay", "held", "value", "steps", "widenings", "transients"),
}

# the glitch limit has no output edge, so no reference delay and nothing to screen
GLITCH_FIELDS = {
    "nominal": ("passes", "below_passes", "transients"),
    "search": ("held", "value", "steps", "widenings", "transients"),
}


def criterion(context, target):
    return constraint.find_record(context.description, target.table)[1].criterion


def run_fields(context, target, kind):
    fields = GLITCH_FIELDS if criterion(context, target) == "glitch" else RUN_FIELDS
    if kind not in fields:
        raise ConstraintError(f"{target.place}: no {kind} run where the glitch limit decides")
    return fields[kind]


def shift_run(parameter, sign, kind, prediction=None):
    tag = "p" if sign > 0 else "m"
    return dict(key=f"k{parameter.index}{tag}", kind=kind, prediction=prediction,
                label=f"{parameter.name} {'+' if sign > 0 else '-'}{number(parameter.shift)}",
                set=parameter.shift_lines(sign), restore=parameter.restore_lines(),
                parameter=parameter.index, sign=sign)


def job(context, target, name, parameters, runs):
    deck = render(context, target, f"{target.table} constraint sensitivity {name}", parameters, runs)
    expect = [f"{run['key']}_{field}" for run in runs for field in run_fields(context, target, run["kind"])]
    expect += [f"nominal_{parameter.index}" for parameter in parameters]
    return Job(f"{context.cell}-constraint-{target.key}-{name}", deck, expect)


def nominal_job(context, target):
    run = dict(key="n", kind="nominal", label="as parsed", set=[], restore=[], prediction=None)
    return job(context, target, "nominal", [], [run])


def chunks(items, size):
    return [items[start:start + size] for start in range(0, len(items), size)]


def shift_jobs(context, target, parameters, runs, name):
    """Decks of at most CHUNK shifted runs, each reading the parameters it shifts."""
    by_index = {parameter.index: parameter for parameter in parameters}
    jobs = []
    for number_, part in enumerate(chunks(runs, CHUNK)):
        used = sorted({run["parameter"] for run in part})
        jobs.append((part, job(context, target, f"{name}-{number_}", [by_index[index] for index in used],
                               part)))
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
    """Candidates left screened: the largest bounds go back to re-bisection until the move holds.

    changes maps each parameter to (plus, minus), the re-bisected changes or, before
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
    """What sets the nominal constraint: the pushout or the glitch limit and final state."""
    if nominal_result["n_passes"] < 0.5:
        raise ConstraintError(f"{target.place}: the nominal constraint {target.value * 1e12:.2f} ps "
                              f"fails the pass test in the sensitivity deck")
    if criterion == "glitch":
        if nominal_result["n_below_passes"] > 0.5:
            raise ConstraintError(f"{target.place}: {common.RESOLUTION * 1e12:g} ps below the nominal "
                                  f"constraint the trial still passes")
        return "glitch or final state"
    limit, final, glitch = (nominal_result[f"n_below_{name}"] > 0.5
                            for name in ("limit", "final", "glitch"))
    if limit and final and glitch:
        raise ConstraintError(f"{target.place}: {common.RESOLUTION * 1e12:g} ps below the nominal "
                              f"constraint the trial still passes")
    return "pushout" if (not limit and final and glitch) else "glitch or final state"


def nominal_slope(nominal_result, target):
    for key in ("n_delay_captured", "n_slope_delay_captured"):
        if nominal_result[key] < 0.5:
            raise ConstraintError(f"{target.place}: the nominal cell does not capture at the nominal "
                                  f"constraint")
    slope = (nominal_result["n_delay"] - nominal_result["n_slope_delay"]) / SLOPE_STEP
    if not slope > 0:
        raise ConstraintError(f"{target.place}: the delay does not fall as the data edge moves "
                              f"away from the clock (slope {slope:g})")
    return slope


def estimate(nominal_result, screen_result, key, slope):
    """(estimated change, bound) of the constraint from the two screening transients."""
    if screen_result[f"{key}_delay_captured"] < 0.5:
        return None, math.inf
    reference = screen_result[f"{key}_reference_delay"] - nominal_result["n_reference_delay"]
    delay = screen_result[f"{key}_delay"] - nominal_result["n_delay"]
    change = (delay - (1 + common.PUSHOUT) * reference) / slope
    return change, abs(change)


def search_values(results, run, target, fields=RUN_FIELDS["search"]):
    if results[f"{run['key']}_held"] < 0.5:
        raise ConstraintError(f"{target.place}: {run['label']}: the bracket never held up to the "
                              f"full bracket")
    return {field: results[f"{run['key']}_{field}"] for field in fields}


def run_point(context, target, parameters, counts):
    """Constraint changes of every shifted parameter at one point, with the screening record."""
    nominal_result = spice.run_jobs([nominal_job(context, target)], context.build, 1)[0]
    count(counts, "nominal", nominal_result["n_transients"])
    kind = classify(nominal_result, target, criterion(context, target))
    record = {"target": target.record(), "kind": kind,
              "reference_delay": nominal_result.get("n_reference_delay"),
              "delay": nominal_result.get("n_delay"), "parameters": {},
              "nominal_transients": int(round(nominal_result["n_transients"]))}
    entries = {parameter.index: {"plus": {}, "minus": {}} for parameter in parameters}
    predictions = {}
    candidates, bounds = [], {}
    if kind == "pushout":
        slope = nominal_slope(nominal_result, target)
        record["slope"] = slope
        runs = [shift_run(parameter, sign, "screen") for parameter in parameters for sign in (1, -1)]
        pairs = shift_jobs(context, target, parameters, runs, "screen")
        finished = spice.run_jobs([item for _, item in pairs], context.build, context.workers)
        for (part, _), result in zip(pairs, finished):
            for run in part:
                change, bound = estimate(nominal_result, result, run["key"], slope)
                side = "plus" if run["sign"] > 0 else "minus"
                entries[run["parameter"]][side].update(
                    estimate=change, bound=bound,
                    reference_delay=result[f"{run['key']}_reference_delay"],
                    screen_delay=result[f"{run['key']}_delay"] if change is not None else None)
                predictions[(run["parameter"], run["sign"])] = (
                    target.value + change if change is not None else target.value + WIDTH)
                count(counts, "screening", result[f"{run['key']}_transients"])
        for index, entry in entries.items():
            bounds[index] = (entry["plus"]["bound"], entry["minus"]["bound"])
            if max(bounds[index]) < SCREEN:
                candidates.append(index)
    else:
        for parameter in parameters:
            for sign in (1, -1):
                predictions[(parameter.index, sign)] = target.value

    # re-bisect, then recheck the move with the re-bisected changes
    changes = {index: tuple(entry[side].get("estimate") if entry[side].get("estimate") is not None
                            else WIDTH for side in ("plus", "minus"))
               for index, entry in entries.items()}
    screened = screened_set(changes, bounds, candidates)
    bisected = set()
    by_index = {parameter.index: parameter for parameter in parameters}
    rounds = 0
    while True:
        wanted = sorted(set(by_index) - set(screened) - bisected)
        if not wanted:
            break
        rounds += 1
        runs = [shift_run(by_index[index], sign, "search", number(predictions[(index, sign)]))
                for index in wanted for sign in (1, -1)]
        pairs = shift_jobs(context, target, parameters, runs, f"search{rounds}")
        finished = spice.run_jobs([item for _, item in pairs], context.build, context.workers)
        for (part, _), result in zip(pairs, finished):
            for run in part:
                values = search_values(result, run, target, run_fields(context, target, "search"))
                side = "plus" if run["sign"] > 0 else "minus"
                entries[run["parameter"]][side].update(
                    value=values["value"], change=values["value"] - target.value,
                    search_reference_delay=values.get("reference_delay"),
                    steps=int(values["steps"]), widenings=int(values["widenings"]),
                    transients=int(values["transients"]))
                count(counts, "rebisection", values["transients"])
        bisected.update(wanted)
        for index in wanted:
            changes[index] = (entries[index]["plus"]["change"], entries[index]["minus"]["change"])
        screened = screened_set(changes, bounds, [index for index in screened])
    unscreened = sum(float(parameter_variance(*changes[index])) for index in changes
                     if index not in screened)
    added = sum(bound_variance(*bounds[index]) for index in screened)
    for index, entry in entries.items():
        entry["screened"] = index in screened
        if index in screened:
            entry["plus"]["change"] = entry["minus"]["change"] = 0.0
    record.update(parameters={str(index): entry for index, entry in entries.items()},
                  screened=sorted(screened), rounds=rounds,
                  sigma_move=sigma_move(unscreened, added))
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


def characterise(context, fit, result, which="validation", tables=None):
    """Constraint sigma at the chosen points of one cell."""
    started = time.time()
    parameters = transistors.cell_parameters(context.kit, context.corner.name, context.netlist,
                                             context.cell, fit)
    parameters, gains = transistors.threshold_gains(context.kit, context.corner.name, context.models,
                                                    context.build, parameters)
    transistors.delvto_check(parameters, fit)
    counts = {}
    points = []
    chosen = targets(result, which, tables, context.description)
    for target in chosen:
        point_started = time.time()
        record = run_point(context, target, parameters, counts)
        record.update(point_sigma(record, parameters))
        record["seconds"] = time.time() - point_started
        points.append(record)
    parsed = parsed_values(context, chosen[0], parameters)
    return {
        "cell": context.cell, "corner": context.corner.name, "netlist": str(context.netlist),
        "fit": {key: fit[key] for key in ("path", "sha256", "synthetic")}, "which": which,
        "constraint_slews": list(map(float, result["constraint_slews"])),
        "subgrid": subgrid(len(result["constraint_slews"])),
        "parameters": [parameter.record() for parameter in parameters], "threshold_gains": gains,
        "parsed": parsed, "points": points, "counts": counts, "seconds": time.time() - started,
        "screen": SCREEN, "sigma_move_limit": SIGMA_MOVE, "width": WIDTH,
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
    return {key: int(counts.get(f"{key}_transients", 0)) for key in ("nominal", "screening", "rebisection")}


def point_rows(sigma):
    lines = ["| Table | Subgrid place | Related slew (ps) | Constrained slew (ps) | Nominal (ps) | Set by | "
             "Screened | Re-bisected | Screened move of sigma | Early (ps) | Late (ps) | Transients | "
             "Wall (s) |", "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for record in sigma["points"]:
        target = record["target"]
        transients = sum(int(entry[side].get("transients", 0)) for entry in record["parameters"].values()
                         for side in ("plus", "minus"))
        screening = sum(2 for entry in record["parameters"].values() for side in ("plus", "minus")
                        if entry[side].get("bound") is not None)
        nominal = record.get("nominal_transients", 5)
        lines.append(f"| {target['table']} | ({target['subgrid'][0]}, {target['subgrid'][1]}) | "
                     f"{picoseconds(target['related'])} | {picoseconds(target['constrained'])} | "
                     f"{picoseconds(target['value'])} | {record['kind']} | {len(record['screened'])} | "
                     f"{len(record['parameters']) - len(record['screened'])} | "
                     f"{100 * record['sigma_move']:.2f}% | {picoseconds(record['early'])} | "
                     f"{picoseconds(record['late'])} | {nominal + screening + transients} | "
                     f"{record['seconds']:.0f} |")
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


def glitch_lines(sigma):
    """Where the glitch limit or the final state sets a point, nothing is screened there."""
    glitch = [record for record in sigma["points"] if record["kind"] != "pushout"]
    if not glitch:
        return []
    screened = sum(len(record["screened"]) for record in glitch)
    return [f"At {len(glitch)} of the {len(sigma['points'])} points the glitch limit or the final state "
            f"sets the nominal constraint. No output edge exists there, so no parameter is screened "
            f"({screened} screened) and every shift is re-bisected.", ""]


def report_section(sigma, command, commit, samples=None, rows=None, shift_rows=None, threshold=None):
    counts = transient_counts(sigma)
    total = sum(counts.values())
    first = sigma["points"][0]
    lines = [
        "## Constraint sigma", "",
        f"Written by `{command}` at commit {commit}. Each shifted parameter is re-bisected against the "
        "shifted cell's own reference delay, measured in the same deck, from the nominal constraint with "
        f"a secant step and a bracket of plus or minus {WIDTH * 1e12:g} ps that widens until it holds, to "
        f"{common.RESOLUTION * 1e12:g} ps. Where the pushout sets the nominal constraint, two transients "
        "a shift (the reference and the delay at the nominal constraint) bound the change by "
        "abs(delta_delay - 1.1 delta_reference) / slope, with the slope taken over the "
        f"{SLOPE_STEP * 1e12:g} ps after the nominal constraint. A parameter whose bounds at plus and "
        f"minus sigma are both below {SCREEN * 1e12:g} ps is not re-bisected and counts as unchanged, "
        f"as long as the screened bounds together move the sigma by less than {100 * SIGMA_MOVE:g}%; "
        "otherwise the largest go back to re-bisection. Where the glitch limit or the final state sets "
        "the nominal constraint, every parameter is re-bisected from the nominal.", "",
        "| Step | Transients |", "|---|---|",
        f"| nominal reference, pass check and slope, 5 a point | {counts['nominal']} |",
        f"| screening, 2 a shift | {counts['screening']} |",
        f"| re-bisection | {counts['rebisection']} |",
        f"| all, {len(sigma['points'])} points, {sigma['seconds']:.0f} s wall | {total} |", "",
    ] + glitch_lines(sigma) + point_rows(sigma) + [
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
            f"sample's drawn shifts with a bracket of plus or minus {constraint.BRACKET * 1e12:g} ps. "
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
