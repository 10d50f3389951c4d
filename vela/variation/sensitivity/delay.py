import dataclasses
import hashlib
import math
import time
from pathlib import Path

import numpy as np

from vela import kit as kits
from vela import spice
from vela.liberty import points as sigma_points
from vela.liberty import readback, writer
from vela.measure import common
from vela.measure import delay
from vela.spice import Job, number
from vela.variation import statistics
from vela.variation.transistors import SensitivityError, cell_parameters, delvto_check, threshold_gains


TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
SAMPLES = 100
SECOND_BOUND = 0.35
SEED = 1
CONTRIBUTORS = 5
SHARE_LIMIT = 0.0005
DROPPED_LIMIT = 0.005
CHECK_POINT = (2, 4)
CHECK_BOUND = 0.01
GRID = "grid"
SCREENING = "screening"
POINTS = (GRID, SCREENING)


class ScreeningError(SensitivityError):
    pass


def delay_arcs(context):
    """Every delay arc of the cell with its prefix and (table, kind) pairs."""
    description = context.description
    arcs = description.arcs_of("delay")
    if not arcs:
        raise SensitivityError(f"{description.path}: no delay arc to shift")
    return [(arc, common.arc_prefix(description, arc), delay.table_names(description, arc)) for arc in arcs]


def first_arc(context):
    return context.description.arcs_of("delay")[0]


def delay_points(context, slew, loads, row, arc=None, columns=None):
    """The stimulus of delay.delay_row, one point a chosen load."""
    arc = arc or first_arc(context)
    columns = range(len(loads)) if columns is None else columns
    return [delay.delay_point(context, arc, slew, loads[column], f"p{row}_{column}") for column in columns]


def runs(parameters):
    """Nominal, each parameter at plus and minus sigma, then nominal again."""
    listed = [dict(key="n0", label="as parsed", set=[], restore=[])]
    for parameter in parameters:
        for sign, tag in ((1, "p"), (-1, "m")):
            listed.append(dict(key=f"k{parameter.index}{tag}",
                               label=f"{parameter.name} {'+' if sign > 0 else '-'}{number(parameter.shift)}",
                               set=parameter.shift_lines(sign), restore=parameter.restore_lines()))
    listed.append(dict(key="n1", label="as parsed, after every restore", set=[], restore=[]))
    return listed


def render(context, title, points, parameters, run_list, seed=None, readouts=()):
    first = points[0]
    related = " and ".join(dict.fromkeys(point["related"] for point in points))
    return spice.DECKS.get_template("sensitivity.sp.j2").render(
        **context.common(title, first["sources"], {first["output"]: first["load"]}),
        title_detail=title, related=related, output=first["output"], half=number(context.half),
        points=points, parameters=parameters, runs=run_list, seed=seed, readouts=list(readouts))


def result_keys(run_list, points):
    return [f"{run['key']}_{point['key']}_{edge['name']}_{kind}" for run in run_list
            for point in points for edge in point["edges"] for kind in ("delay", "transition")]


def row_job(context, parameters, slew, loads, row, arc=None, columns=None, shifted=None):
    """One deck for chosen points of a delay table row of one arc: every run at each, models loaded once.

    shifted holds the parameters that run in a screened deck, and without it every parameter
    runs. The deck reads the parsed value of every parameter, so that decks of either kind
    can be held against each other.
    """
    arc = arc or first_arc(context)
    screened = shifted is not None
    shifted = shifted if screened else parameters
    prefix = common.arc_prefix(context.description, arc)
    points = delay_points(context, slew, loads, row, arc, columns)
    run_list = runs(shifted)
    title = f"sensitivity row {row}" if not prefix else f"sensitivity {arc.related_pin} to {arc.pin} row {row}"
    if screened:
        title += f", {len(shifted)} of {len(parameters)} parameters"
    deck = render(context, title, points, parameters, run_list)
    expect = result_keys(run_list, points) + [f"nominal_{parameter.index}" for parameter in parameters]
    return Job(f"{context.cell}-sensitivity-{prefix}{row}{'-screened' if screened else ''}", deck, expect)


def anchors(rows, columns):
    """The four corners and the centre of a table, where every parameter runs."""
    listed = [(0, 0), (0, columns - 1), (rows - 1, 0), (rows - 1, columns - 1), (rows // 2, columns // 2)]
    return list(dict.fromkeys(listed))


def layout(rows, columns):
    """The anchors, the check point and the screened points of a grid.

    A grid that the anchors cover has no screened point and no check point.
    """
    full = anchors(rows, columns)
    rest = [(row, column) for row in range(rows) for column in range(columns) if (row, column) not in full]
    if not rest:
        return full, None, []
    if CHECK_POINT not in rest:
        raise SensitivityError(f"the check point {CHECK_POINT} is not off the anchors of a "
                               f"{rows} x {columns} grid")
    return full, CHECK_POINT, [point for point in rest if point != CHECK_POINT]


def chosen_points(which, rows, columns):
    """The points that a run simulates: every point of the grid, or the anchors and the
    check point alone, where the screening is decided and checked."""
    if which == GRID:
        return [(row, column) for row in range(rows) for column in range(columns)]
    if which == SCREENING:
        full, check, _ = layout(rows, columns)
        return full + ([check] if check else [])
    raise SensitivityError(f"points {which!r}, neither {GRID} nor {SCREENING}")


def points_run(sigma):
    """The choice of points and the points run of a stored sensitivity result."""
    which, run = sigma.get("points"), sigma.get("run")
    if which not in POINTS or not isinstance(run, list) or not run:
        raise SensitivityError(f"the sensitivity result of {sigma.get('cell', 'a cell')} names no points "
                               f"run; run vela sensitivity again")
    shape = (len(sigma["slews"]), len(sigma["loads"]))
    run = [tuple(point) for point in run]
    if run != chosen_points(which, *shape):
        raise SensitivityError(f"the sensitivity result of {sigma['cell']} ran at {run}, not the "
                               f"{which} points of its {shape[0]} x {shape[1]} grid")
    return which, run


def empty_tables(context, keys, slews, loads):
    return {table: np.full((len(keys), len(slews), len(loads)), np.nan)
            for _, _, names in delay_arcs(context) for table, _ in names}


def point_jobs(context, parameters, slews, loads, points, shifted=None):
    """One deck a row of each delay arc with the given points of that row: (arc number, row,
    columns) of each deck and the decks, as row_job takes shifted."""
    arcs = delay_arcs(context)
    rows = {}
    for row, column in sorted(points):
        rows.setdefault(row, []).append(column)
    places = [(number_, row, columns) for number_ in range(len(arcs)) for row, columns in rows.items()]
    jobs = [row_job(context, parameters, slews[row], loads, row, arcs[number_][0], columns, shifted)
            for number_, row, columns in places]
    return places, jobs


def run_points(context, parameters, slews, loads, points, tables, counts=None, shifted=None):
    """Runs at the given points of every delay arc, into tables, as row_job takes shifted.

    One deck a row of each arc. Returns the parsed values of each deck and how many
    decks the result cache held.
    """
    arcs = delay_arcs(context)
    places, jobs = point_jobs(context, parameters, slews, loads, points, shifted)

    # the slowest rows first
    order = sorted(range(len(jobs)), key=lambda index: -slews[places[index][1]])
    cached = cached_count(jobs, context.build)
    finished = spice.run_jobs([jobs[index] for index in order], context.build, context.workers)
    results = [None] * len(jobs)
    for index, result in zip(order, finished):
        results[index] = result
    common.add_counts(counts, ngspice_runs=len(jobs), transients=common.analyses(jobs, "tran"))

    derate = context.header.number("slew_derate_from_library")
    keys = [run["key"] for run in runs(parameters)]
    where = {key: index for index, key in enumerate(keys)}
    ran = [run["key"] for run in runs(parameters if shifted is None else shifted)]
    for (number_, row, columns), result in zip(places, results):
        names = arcs[number_][2]
        for column in columns:
            for key in ran:
                for table, kind in names:
                    edge = kind.removeprefix("cell_").removesuffix("_transition")
                    found = f"{key}_p{row}_{column}_{edge}"
                    if kind.startswith("cell_"):
                        tables[table][where[key], row, column] = result[f"{found}_delay"]
                    else:
                        tables[table][where[key], row, column] = result[f"{found}_transition"] / derate
    parsed = [[result[f"nominal_{parameter.index}"] for parameter in parameters] for result in results]
    return parsed, cached


def screen(shares, count):
    """The parameters dropped off the anchors, from each table's variance shares at the anchors.

    shares maps each table to an array of one row for each of the count parameters and one
    column an anchor. A parameter is dropped when its share is below SHARE_LIMIT at every
    anchor of every table. When the dropped shares would add to DROPPED_LIMIT or more at any
    anchor of any table, every parameter is kept.
    """
    if not shares:
        raise SensitivityError("no variance shares to screen")
    checked = {}
    for name, values in shares.items():
        values = np.asarray(values, dtype=float)
        first = next(iter(checked.values()), values)
        if values.ndim != 2 or values.shape[0] != count or values.shape != first.shape or not values.size:
            raise SensitivityError(f"{name}: variance shares of shape {values.shape}, expected one "
                                   f"row for each of {count} parameters and one column an anchor")
        garbled = ~(np.isfinite(values) & (values >= 0))
        if np.any(garbled):
            raise SensitivityError(f"{name}: garbled variance share {float(values[garbled][0])!r} "
                                   f"where a share from 0 to 1 belongs")
        if not np.allclose(values.sum(axis=0), 1, rtol=0, atol=1e-9):
            raise SensitivityError(f"{name}: variance shares that add to "
                                   f"{', '.join(f'{total:.6g}' for total in values.sum(axis=0))}, not 1")
        checked[name] = values
    stacked = np.stack(list(checked.values()))
    largest = stacked.max(axis=(0, 2))
    candidates = np.flatnonzero(largest < SHARE_LIMIT)
    total = float(stacked[:, candidates].sum(axis=1).max()) if len(candidates) else 0.0
    dropped = candidates if total < DROPPED_LIMIT else candidates[:0]
    return {"largest": largest.tolist(), "candidates": candidates.tolist(), "dropped": dropped.tolist(),
            "dropped_share": total}


def check_agreement(name, position, full, screened):
    """Screened early and late sigma at the check point against the full ones."""
    for kind in ("early", "late"):
        if not abs(screened[kind] - full[kind]) <= CHECK_BOUND * full[kind]:
            raise ScreeningError(
                f"{name} at {tuple(position)}: screened {kind} sigma {screened[kind] * 1e12:.4g} ps "
                f"against {full[kind] * 1e12:.4g} ps with every parameter, "
                f"{100 * (screened[kind] / full[kind] - 1):+.2f}%, outside {CHECK_BOUND:.0%}")


def point_sigma(runs_of, sigmas, position, dropped):
    """Early and late sigma at one point with every parameter and with the dropped ones at zero."""
    at = (slice(None),) + tuple(position)
    slopes, curvatures = statistics.quadratic_response(runs_of["nominal"][at[1:]], runs_of["plus"][at],
                                                       runs_of["minus"][at], sigmas)
    kept = np.ones(len(sigmas))
    kept[dropped] = 0
    values = {}
    for label, scale in (("full", np.ones(len(sigmas))), ("screened", kept)):
        early, late, _ = statistics.early_late((slopes * scale)[:, None], (curvatures * scale)[:, None],
                                               sigmas)
        values[label] = {"early": float(early[0]), "late": float(late[0])}
    return values


def screened_runs(context, parameters, slews, loads, counts=None, points=GRID):
    """Every run's tables of every delay arc, with the dropped parameters screened off the anchors.

    The tables are arrays shaped (runs, slews, loads) by table name. A dropped parameter's
    plus and minus runs off the anchors hold the nominal value, so that it contributes nothing
    there, and this holds at the check point too, whose full runs serve the check alone.
    With points SCREENING only the anchors and the check point run, and the tables hold
    NaN at every other point.
    """
    keys = [run["key"] for run in runs(parameters)]
    tables = empty_tables(context, keys, slews, loads)
    full, check, rest = layout(len(slews), len(loads))
    ran = chosen_points(points, len(slews), len(loads))
    if points == SCREENING:
        rest = []
    record = {"run": [list(point) for point in ran], "anchors": [list(point) for point in full],
              "check_point": list(check) if check else None,
              "share_limit": SHARE_LIMIT, "dropped_limit": DROPPED_LIMIT, "check_bound": CHECK_BOUND,
              "largest": [], "candidates": [], "dropped": [], "dropped_share": 0.0, "check": []}

    # every parameter at the anchors and the check point
    parsed, cached = run_points(context, parameters, slews, loads, full + ([check] if check else []),
                                tables, counts)
    if check:
        sigmas = np.array([parameter.shift for parameter in parameters])
        at = (slice(None),) + tuple(np.array(full).T)
        split = split_runs(keys, {name: values[at] for name, values in tables.items()}, parameters)
        shares = {}
        for name, runs_of in split.items():
            slopes, curvatures = statistics.quadratic_response(runs_of["nominal"], runs_of["plus"],
                                                               runs_of["minus"], sigmas)
            shares[name] = statistics.variance_shares(slopes, curvatures, sigmas)
        record.update(screen(shares, len(parameters)))

        # the check fails before any screened run
        split = split_runs(keys, tables, parameters)
        for name, runs_of in split.items():
            values = point_sigma(runs_of, sigmas, check, record["dropped"])
            record["check"].append({"table": name, **values})
        for row in record["check"]:
            check_agreement(row["table"], check, row["full"], row["screened"])

        # the kept parameters everywhere else
        dropped = [parameters[position] for position in record["dropped"]]
        shifted = [parameter for parameter in parameters if parameter not in dropped]
        if rest:
            more, more_cached = run_points(context, parameters, slews, loads, rest, tables, counts, shifted)
            parsed += more
            cached += more_cached

        # dropped parameters stay at the nominal off the anchors
        where = {key: index for index, key in enumerate(keys)}
        for parameter in dropped:
            for point in [check] + rest:
                for values in tables.values():
                    for tag in ("p", "m"):
                        values[(where[f"k{parameter.index}{tag}"],) + point] = values[(where["n0"],) + point]
    at = (slice(None),) + tuple(np.array(ran).T)
    if any(np.isnan(values[at]).any() for values in tables.values()):
        raise SensitivityError("a run of the sensitivity tables was neither simulated nor screened")
    record["cached_decks"] = cached
    record["transients_without_screening"] = (len(delay_arcs(context)) * len(slews) * len(loads)
                                              * (2 * len(parameters) + 2))
    return keys, tables, np.array(parsed), record


def split_runs(keys, tables, parameters):
    """Opening nominal, plus runs, minus runs and closing nominal of each table."""
    where = {key: index for index, key in enumerate(keys)}
    plus = [where[f"k{parameter.index}p"] for parameter in parameters]
    minus = [where[f"k{parameter.index}m"] for parameter in parameters]
    return {name: {"nominal": values[where["n0"]], "plus": values[plus], "minus": values[minus],
                   "closing": values[where["n1"]]} for name, values in tables.items()}


def check_restored(split):
    """The closing nominal run must repeat the opening one to the printed digit."""
    for name, runs_of in split.items():
        if not np.array_equal(runs_of["closing"], runs_of["nominal"]):
            difference = np.abs(runs_of["closing"] - runs_of["nominal"])
            worst = np.unravel_index(np.argmax(difference), difference.shape)
            raise SensitivityError(
                f"{name}: the nominal run after every restore differs from the first at "
                f"{np.count_nonzero(difference)} points, most at {list(map(int, worst))} "
                f"by {difference[worst]:.3g} s; a parameter was not restored")


def check_parsed(parsed, parameters):
    """Every row's deck must have parsed the same values."""
    if not np.array_equal(parsed, np.broadcast_to(parsed[0], parsed.shape)):
        raise SensitivityError("the decks of the rows read different parsed values")
    return {parameter.index: float(value) for parameter, value in zip(parameters, parsed[0])}


def sigma_tables(split, parameters, draws=statistics.DRAWS, seed=statistics.SEED):
    """Early, late and plain sigma and variance shares of each table."""
    sigmas = np.array([parameter.shift for parameter in parameters])
    out = {}
    for name, runs_of in split.items():
        slopes, curvatures = statistics.quadratic_response(runs_of["nominal"], runs_of["plus"],
                                                           runs_of["minus"], sigmas)
        early, late, plain = statistics.early_late(slopes, curvatures, sigmas, draws, seed)
        out[name] = {"nominal": runs_of["nominal"], "early": early, "late": late, "sigma": plain,
                     "slopes": slopes, "curvatures": curvatures,
                     "shares": statistics.variance_shares(slopes, curvatures, sigmas)}
    return out


def sample_seed(seed, cell, index):
    digest = hashlib.sha256(f"{seed}:{cell}:{index}".encode()).digest()
    return int.from_bytes(digest[:4], "big") % 2 ** 31 + 1


def monte_carlo_jobs(context, parameters, slew, load, samples, seed):
    """One deck a sample with one point of every delay arc: the kit's mismatch drawn at parse."""
    mismatch = kits.trimmed_models(context.kit, context.corner.name, context.build, "mismatch")
    sampled = dataclasses.replace(context, models=mismatch)
    points = []
    for arc, prefix, _ in delay_arcs(context):
        point = delay.delay_point(sampled, arc, slew, load, f"{prefix.lower()}p0_0")
        points.append(point)
    run_list = [dict(key="mc", label="kit mismatch as drawn", set=[], restore=[])]
    readouts = [(str(parameter.index), parameter.query) for parameter in parameters]
    expect = result_keys(run_list, points) + [f"drawn_{name}" for name, _ in readouts]
    jobs = []
    for index in range(samples):
        deck = render(sampled, f"mismatch sample {index}", points, [], run_list,
                      seed=sample_seed(seed, context.cell, index), readouts=readouts)
        jobs.append(Job(f"{context.cell}-mismatch-{index}", deck, expect))
    return jobs


def second_check(sensitivity, monte_carlo):
    """Relative error of the sensitivity sigma against the Monte Carlo sigma, and the verdict."""
    if not (monte_carlo > 0 and math.isfinite(monte_carlo) and math.isfinite(sensitivity)):
        raise SensitivityError(f"Monte Carlo sigma {monte_carlo!r} cannot judge {sensitivity!r}")
    error = sensitivity / monte_carlo - 1
    return error, abs(error) <= SECOND_BOUND


def second_simulation(context, parameters, parsed, response, slews, loads, position, samples,
                      seed, counts=None):
    """Plain sigma of a kit-mismatch Monte Carlo against the response's sigma at one point."""
    row, column = position
    jobs = monte_carlo_jobs(context, parameters, slews[row], loads[column], samples, seed)
    cached = cached_count(jobs, context.build)
    results = spice.run_jobs(jobs, context.build, context.workers)
    common.add_counts(counts, ngspice_runs=len(jobs), transients=common.analyses(jobs, "tran"))
    derate = context.header.number("slew_derate_from_library")
    measured = {}
    for arc, prefix, names in delay_arcs(context):
        for table, kind in names:
            edge = kind.removeprefix("cell_").removesuffix("_transition")
            found = f"mc_{prefix.lower()}p0_0_{edge}"
            if kind.startswith("cell_"):
                measured[table] = [result[f"{found}_delay"] for result in results]
            else:
                measured[table] = [result[f"{found}_transition"] / derate for result in results]
    shifts = np.array([[result[f"drawn_{parameter.index}"] - parsed[parameter.index]
                        for parameter in parameters] for result in results])
    spread = shifts.std(axis=0, ddof=1)
    if np.any(spread == 0):
        dead = [parameters[index].name for index in np.flatnonzero(spread == 0)]
        raise SensitivityError(f"mismatch samples drew no spread for {', '.join(dead)}")
    rows = []
    for name, values in measured.items():
        values = np.array(values)
        if np.ptp(values) == 0:
            raise SensitivityError(f"{name}: the {samples} mismatch samples all gave {values[0]:g} s")
        table = response[name]
        slopes = table["slopes"][:, row, column]
        curvatures = table["curvatures"][:, row, column]
        predicted = table["nominal"][row, column] + shifts @ slopes + shifts ** 2 @ curvatures / 2
        plain = float(values.std(ddof=1))
        sensitivity = float(table["sigma"][row, column])
        error, passed = second_check(sensitivity, plain)
        rows.append({"table": name, "samples": samples, "monte_carlo_sigma": plain,
                     "monte_carlo_mean": float(values.mean()),
                     "sensitivity_sigma": sensitivity,
                     "early": float(table["early"][row, column]), "late": float(table["late"][row, column]),
                     "error": error, "passed": passed,
                     "predicted_sigma": float(predicted.std(ddof=1)),
                     "correlation": float(np.corrcoef(values, predicted)[0, 1])})
    ratios = {parameter.name: float(spread[index] / parameter.shift)
              for index, parameter in enumerate(parameters)}
    return {"slew": float(slews[row]), "load": float(loads[column]), "position": [row, column],
            "seed": seed, "rows": rows, "shift_ratios": ratios, "cached_decks": cached}


def spread(values, shape, run):
    """Values with one point run a column of the last axis, in a grid of the given shape
    that holds NaN at every point not run."""
    values = np.asarray(values, dtype=float)
    grid = np.full(values.shape[:-1] + tuple(shape), np.nan)
    rows, columns = np.array(run).T
    grid[..., rows, columns] = values
    return grid


def stored(values):
    """Nested lists of a table for JSON, with None at a point not run."""
    values = np.asarray(values, dtype=float)
    return np.where(np.isnan(values), None, values).tolist()


def response_of(keys, tables, parameters, points, run):
    """Sigma tables from every run's tables, with NaN at the points not run.

    Each point's sigma depends on its own runs and the shared draws alone, so the points
    run are taken out as one row and their values equal those of a run over the grid.
    """
    if points == GRID:
        split = split_runs(keys, tables, parameters)
        check_restored(split)
        return sigma_tables(split, parameters)
    at = (slice(None),) + tuple(np.array(run).T)
    split = split_runs(keys, {name: values[at] for name, values in tables.items()}, parameters)
    check_restored(split)
    shape = next(iter(tables.values())).shape[1:]
    return {name: {key: spread(value, shape, run) for key, value in table.items()}
            for name, table in sigma_tables(split, parameters).items()}


def characterise(context, fit, slews, loads, samples=SAMPLES, seed=SEED, position=None, points=GRID):
    """Sigma tables of one cell, with the second simulation at one point."""
    started = time.time()
    counts = {}
    parameters = cell_parameters(context.kit, context.corner.name, context.netlist, context.cell, fit)
    parameters, gains = threshold_gains(context.kit, context.corner.name, context.models,
                                        context.build, parameters)
    shifts = delvto_check(parameters, fit)
    keys, tables, parsed_rows, screening = screened_runs(context, parameters, slews, loads, counts, points)
    cached = screening.pop("cached_decks")
    run = [tuple(point) for point in screening.pop("run")]
    parsed = check_parsed(parsed_rows, parameters)
    response = response_of(keys, tables, parameters, points, run)
    sensitivity_seconds = time.time() - started
    sensitivity_counts = dict(counts)
    position = tuple(position or (len(slews) // 2, len(loads) // 2))
    if position not in run:
        raise SensitivityError(f"the second simulation at {position} is not a point run")
    second = second_simulation(context, parameters, parsed, response, slews, loads, position,
                               samples, seed, counts)
    return {
        "cell": context.cell, "corner": context.corner.name, "netlist": str(context.netlist),
        "fit": {key: fit[key] for key in ("path", "sha256", "synthetic")},
        "slews": list(map(float, slews)), "loads": list(map(float, loads)),
        "draws": statistics.DRAWS, "draw_seed": statistics.SEED,
        "parameters": [parameter.record() for parameter in parameters],
        "threshold_gains": gains,
        "delvto_shifts": shifts,
        "cached_decks": cached,
        "points": points,
        "run": [list(point) for point in run],
        "screening": screening,
        "parsed": {str(key): value for key, value in parsed.items()},
        "arcs": [{"pin": arc.pin, "related_pin": arc.related_pin, "timing_type": arc.timing_type,
                  "tables": dict(names)} for arc, _, names in delay_arcs(context)],
        "tables": {name: {key: stored(value) for key, value in table.items()}
                   for name, table in response.items()},
        "second_simulation": second,
        "counts": {"sensitivity": sensitivity_counts,
                   "second_simulation": {key: counts[key] - sensitivity_counts.get(key, 0)
                                         for key in counts}},
        "seconds": {"sensitivity": sensitivity_seconds, "total": time.time() - started},
    }


def liberty_sigma(sigma):
    """The early and late tables in seconds, as writer.cell_group takes them."""
    return {name: {"early": table["early"], "late": table["late"]} for name, table in sigma["tables"].items()}


def picoseconds(value):
    return f"{value * 1e12:.2f}"


def corner_rows(sigma):
    slews, loads = sigma["slews"], sigma["loads"]
    lines = ["| Table | Slew (ps) | Load (fF) | Nominal (ps) | Early (ps) | Late (ps) |",
             "|---|---|---|---|---|---|"]
    for name, table in sigma["tables"].items():
        for row in sorted({0, len(slews) - 1}):
            for column in sorted({0, len(loads) - 1}):
                lines.append(f"| {name} | {picoseconds(slews[row])} | {loads[column] * 1e15:.2f} | "
                             f"{picoseconds(table['nominal'][row][column])} | "
                             f"{picoseconds(table['early'][row][column])} | "
                             f"{picoseconds(table['late'][row][column])} |")
    return lines


def contributor_rows(sigma):
    lines = []
    parameters = sigma["parameters"]
    _, run = points_run(sigma)
    at = (slice(None),) + tuple(np.array(run).T)
    for name in sigma["tables"]:
        shares = np.asarray(sigma["tables"][name]["shares"], dtype=float)[at]
        mean = shares.mean(axis=1)
        low = shares.min(axis=1)
        high = shares.max(axis=1)
        lines += [f"### {name}", "",
                  "| Device | Model | W/L (um) | Term | sigma_k | Shift | Share of variance, mean over the table | Range over the table |",
                  "|---|---|---|---|---|---|---|---|"]
        for index in np.argsort(-mean)[:CONTRIBUTORS]:
            parameter = parameters[index]
            unit = "nm" if parameter["term"] == "toxe" else "mV"
            scale = 1e9 if parameter["term"] == "toxe" else 1e3
            geometry = f"{parameter['w']:g}/{parameter['l']:g}"
            lines.append(f"| {parameter['device']} | {parameter['model'].split('__')[1]} | {geometry} | "
                         f"{parameter['term']} | {parameter['sigma'] * scale:.4g} {unit} | "
                         f"{parameter['shift'] * scale:.4g} {unit} | {100 * mean[index]:.1f}% | {100 * low[index]:.1f} to {100 * high[index]:.1f}% |")
        lines.append("")
    return lines


def peak(sigma, index):
    """The table and anchor where a parameter's share is largest."""
    found = max((np.asarray(table["shares"])[(index,) + tuple(point)], name, point)
                for name, table in sigma["tables"].items() for point in sigma["screening"]["anchors"])
    return found[1], found[2]


def screening_rows(sigma):
    screening = sigma["screening"]
    parameters = sigma["parameters"]
    counts = sigma["counts"]["sensitivity"]
    which, run = points_run(sigma)
    anchors_text = ", ".join(f"({row}, {column})" for row, column in screening["anchors"])
    lines = [f"Every parameter runs at {anchors_text}, the four corners and the centre of each table."]
    if screening["check_point"] is None:
        return lines + ["The grid has no other point, so nothing is screened.", ""]
    if which == SCREENING:
        skipped = len(sigma["slews"]) * len(sigma["loads"]) - len(run)
        lines += ["", f"This run, with `--points screening`, simulates these points and the check point "
                      f"({screening['check_point'][0]}, {screening['check_point'][1]}) alone. The {skipped} "
                      "other points of each table are not run and hold no value, so the cell's .lib takes "
                      "no delay sigma table from it."]
    row, column = screening["check_point"]
    dropped = screening["dropped"]
    lines[0] += (f" A parameter whose share of the variance is below {100 * screening['share_limit']:g}% "
                 f"at all of them in every table is dropped at every other point, as long as the dropped "
                 f"shares add to less than {100 * screening['dropped_limit']:g}% at each of them in "
                 "every table. Otherwise every parameter is kept. A dropped parameter's plus and minus "
                 "runs are not simulated off these points, and it contributes nothing there.")
    if dropped:
        lines[0] += (f" {len(dropped)} of the {len(parameters)} parameters are dropped, and their "
                     f"shares add to at most {100 * screening['dropped_share']:.3f}%.")
    elif screening["candidates"]:
        lines[0] += (f" The {len(screening['candidates'])} parameters below the limit add to "
                     f"{100 * screening['dropped_share']:.3f}% at one point, so every parameter is kept.")
    else:
        nearest = int(np.argmin(screening["largest"]))
        table, point = peak(sigma, nearest)
        lines[0] += (" No parameter is below the limit, so every parameter is kept. The nearest is "
                     f"{parameters[nearest]['device']} {parameters[nearest]['term']}, whose share reaches "
                     f"{100 * screening['largest'][nearest]:.4f}% in {table} at ({point[0]}, {point[1]}).")
    lines.append("")
    if dropped:
        lines += ["| Device | Model | Term | Largest share at the five points |", "|---|---|---|---|"]
        for index in dropped:
            parameter = parameters[index]
            lines.append(f"| {parameter['device']} | {parameter['model'].split('__')[1]} | "
                         f"{parameter['term']} | {100 * screening['largest'][index]:.4f}% |")
        lines.append("")
    lines += [f"The check point ({row}, {column}) runs every parameter as well. Its screened early and "
              f"late sigma must agree with those of every parameter within "
              f"{100 * screening['check_bound']:g}%, or the command fails before the screened runs. "
              "The table holds the screened value there.", "",
              "| Table | Early, every parameter (ps) | Early, screened (ps) | Late, every parameter (ps) | "
              "Late, screened (ps) | Largest difference |", "|---|---|---|---|---|---|"]
    for item in screening["check"]:
        full, screened = item["full"], item["screened"]
        difference = max(abs(screened[kind] / full[kind] - 1) for kind in ("early", "late"))
        lines.append(f"| {item['table']} | {full['early'] * 1e12:.4f} | {screened['early'] * 1e12:.4f} | "
                     f"{full['late'] * 1e12:.4f} | {screened['late'] * 1e12:.4f} | "
                     f"{100 * difference:.3f}% |")
    lines += ["", "| Runs | Transients |", "|---|---|",
              f"| screened | {counts.get('transients', 0)} |",
              f"| every parameter at every point | {screening['transients_without_screening']} |", ""]
    return lines


def second_rows(second):
    lines = ["| Table | Monte Carlo sigma (ps) | Sensitivity sigma (ps) | Early (ps) | Late (ps) | "
             "Error | Within 35% | q at the drawn shifts, sigma (ps) | Correlation of q with the samples |",
             "|---|---|---|---|---|---|---|---|---|"]
    for row in second["rows"]:
        lines.append(f"| {row['table']} | {picoseconds(row['monte_carlo_sigma'])} | "
                     f"{picoseconds(row['sensitivity_sigma'])} | {picoseconds(row['early'])} | "
                     f"{picoseconds(row['late'])} | {100 * row['error']:+.1f}% | "
                     f"{'yes' if row['passed'] else 'no'} | {picoseconds(row['predicted_sigma'])} | "
                     f"{row['correlation']:.3f} |")
    return lines


def report(sigma, command, commit):
    counts = sigma["counts"]
    second = sigma["second_simulation"]
    ratios = np.array(list(second["shift_ratios"].values()))
    fit = sigma["fit"]
    special = [parameter for parameter in sigma["parameters"] if parameter["card"]]
    devices_count = len({parameter["device"] for parameter in sigma["parameters"]})
    lines = [
        f"# Delay and transition sigma of {sigma['cell']} at {sigma['corner']}", "",
        f"Written by `{command}` at commit {commit}, from the netlist {sigma['netlist']} and the fit "
        f"{fit['path']} (sha256 {fit['sha256'][:12]}).", "",
        "## Method", "",
        f"Each of the {devices_count} transistors of the extracted netlist is shifted by plus and minus its "
        f"own sigma, one parameter at a time, {len(sigma['parameters'])} parameters in all. "
        "nfet_01v8 and pfet_01v8_hvt shift the BSIM4 instance parameter delvto: the deck reads each "
        "instance's delvto after parsing, sets the read value plus or minus the shift with `alter` and "
        "restores the read value. sigma_k is the fitted sigma of the constant-current threshold at "
        "the device's W and L. delvto does not move that threshold one for one, because BSIM4's "
        "mobility depends on the threshold, so the shift is sigma_k divided by the gain of the "
        "threshold per volt of delvto, measured for each geometry before the run (central difference "
        "at plus and minus sigma_k, |Vds| = 50 mV, I = 100 nA x W/L). Where the fit file also holds a "
        "fit of the kit's drawn delvto, the shift must agree with it within 3%.", "",
        "| Device and geometry (um) | sigma_k (mV) | Threshold per volt of delvto | Shift (mV) | "
        "delvto fit (mV) | Shift against the delvto fit |", "|---|---|---|---|---|---|",
    ] + [f"| {name.split('__')[1]} | {row['sigma'] * 1e3:.2f} | {row['gain']:.4f} | "
         f"{row['shift'] * 1e3:.2f} | "
         + (f"{row['delvto_fit'] * 1e3:.2f} | {100 * row['difference']:+.2f}% |" if "delvto_fit" in row
            else "none | |")
         for name, row in sigma["delvto_shifts"].items()] + [
        "",
        "special_nfet_01v8 carries its mismatch in its model card, so ngspice gives each instance of the "
        "kit's subcircuit its own copy of the cards, named xdut.X:CARD"
        + (f" (vth0 of {special[0]['device']} reads as `@xdut.{special[0]['device'].lower()}:"
           f"{special[0]['card']}[vth0]`)" if special else "") + ". The deck reads vth0, voff and toxe of "
        "that copy after parsing, sets each in turn to the read value plus or minus its sigma with "
        "`altermod` on that copy alone, and restores it. The sigma of each term is the kit's own "
        "expression in the card the geometry bins to, MC_MM_SWITCH x AGAUSS(0,1,1) x "
        "(slope / sqrt(l w mult)), evaluated at the device's W and L with mult = 1. ngspice re-derives "
        "toxp from toxe on `altermod`, as it does when the card is parsed.", "",
        "A run with every parameter restored closes each deck and must repeat the opening nominal run "
        "exactly. Early and late sigma are the lower and upper semi-deviations about the median of the "
        f"diagonal quadratic response, sampled with {sigma['draws']:,} normal draws (seed "
        f"{sigma['draw_seed']}, antithetic pairs whitened to unit sample covariance).", "",
        "## Runs", "",
        "| Step | ngspice runs | Transients | Wall time (s) |",
        "|---|---|---|---|",
        f"| sensitivity, {len(points_run(sigma)[1])} points of the {len(sigma['slews'])} x "
        f"{len(sigma['loads'])} grid | "
        f"{counts['sensitivity'].get('ngspice_runs', 0)} | {counts['sensitivity'].get('transients', 0)} | "
        f"{sigma['seconds']['sensitivity']:.0f} |",
        f"| kit mismatch Monte Carlo, one point | {counts['second_simulation'].get('ngspice_runs', 0)} | "
        f"{counts['second_simulation'].get('transients', 0)} | "
        f"{sigma['seconds']['total'] - sigma['seconds']['sensitivity']:.0f} |", "",
        f"{sigma['cached_decks']} of the {counts['sensitivity'].get('ngspice_runs', 0)} sensitivity decks "
        f"and {second['cached_decks']} of the {counts['second_simulation'].get('ngspice_runs', 0)} Monte "
        "Carlo decks came from the result cache.", "",
        "## Screening", "",
    ] + screening_rows(sigma) + [
        "## Early and late at the table corners", "",
    ] + corner_rows(sigma) + ["", "## Largest contributors", "",
                              "Share of the response variance, s_k^2 x_k^2 + c_k^2 x_k^4 / 2 over the sum "
                              "with x_k the shift, of the five largest parameters of each table: the mean "
                              f"over the {len(points_run(sigma)[1])} points run and the range.",
                              ""]
    lines += contributor_rows(sigma)
    lines += [
        "## Second simulation", "",
        f"{second['rows'][0]['samples']} samples of the kit's own mismatch (models with MC_MM_SWITCH=1, "
        f"one deck a sample, seeds derived from {second['seed']}, the cell name and the sample index) "
        f"at slew {picoseconds(second['slew'])} ps and load {second['load'] * 1e15:.2f} fF. The plain "
        "standard deviation of the samples is compared with that of the response; the bound is 35%. "
        "Each sample's drawn shifts are read from the deck, and the response evaluated at them gives "
        "the last two columns.", "",
    ] + second_rows(second) + [
        "", f"The drawn spread of each parameter over the samples, divided by its shift, lies between "
        f"{ratios.min():.2f} and {ratios.max():.2f} (median {np.median(ratios):.2f}).", "",
    ]
    return "\n".join(lines)


def cached_count(jobs, build):
    """How many jobs the result cache already holds, for the report's wall times."""
    return sum((Path(build) / "cache" / f"{spice.cache_key(job.deck)}.json").exists() for job in jobs)


def check_nominal(sigma, result):
    """The unshifted runs must reproduce the characterised nominal tables exactly at every point run."""
    _, run = points_run(sigma)
    at = tuple(np.array(run).T)
    for name in sigma["tables"]:
        read = np.asarray(sigma["tables"][name]["nominal"], dtype=float)
        stored = np.asarray(result["delay"][name], dtype=float)
        if read.shape != stored.shape or not np.array_equal(read[at], stored[at]):
            raise SensitivityError(f"{name}: the unshifted runs differ from {result['cell']}.json; "
                                   f"run vela char again on the same netlist and models")


def readable(sigma):
    """The stored result with its early and late tables as arrays, NaN at a point not run."""
    tables = {name: dict(table, early=np.asarray(table["early"], dtype=float),
                         late=np.asarray(table["late"], dtype=float))
              for name, table in sigma["tables"].items()}
    return dict(sigma, tables=tables)


def write_library(kit, context, result, sigma, target, readback_copy):
    """The cell group into target with the sigma tables of a run over the grid, each read back.

    A run at the screening points alone leaves the delay sigma tables out of target and
    writes their figures at those points to CELL.sigma_points.json beside it, since a
    Liberty table cannot leave a point out. Returns the path of that file or None.
    """
    which, run = points_run(sigma)
    handed = liberty_sigma(readable(sigma))
    beside = sigma_points.path_of(Path(target).parent, result["cell"])
    area = writer.cell_area(kit.path(f"libs.ref/{kit.library}/lef/{kit.library}.lef"), result["cell"])
    cell_text = writer.cell_group(result, context.header, area, handed if which == GRID else None,
                                  context.description)
    counts = (len(result["slews"]), len(result["loads"]), len(result["constraint_slews"]))
    text = writer.library(f"vela_{result['cell']}", context.header, [cell_text.rstrip("\n")],
                           result["slews"], "read-back copy written by vela sensitivity", counts,
                           keep_sigma=True)
    readback_copy.parent.mkdir(parents=True, exist_ok=True)
    readback_copy.write_text(text)
    extra = (readback.sigma_tables(result, handed, context.header, context.description)
             if which == GRID else [])
    mismatches = readback.compare(readback_copy, result, context.header, extra, context.description)

    # the figures at the points run, read back as the library is
    if which == SCREENING:
        record = sigma_points.figures(result, handed, context.header, context.description, run)
        written = sigma_points.read(sigma_points.write(beside, record))
        mismatches += point_mismatches(written, handed, context)
    if mismatches:
        shown = "\n  ".join(mismatches[:10])
        raise SensitivityError(f"{readback_copy if which == GRID else beside} does not read back as "
                               f"written ({len(mismatches)} mismatches):\n  {shown}")
    target.write_text(cell_text)
    if which == GRID:
        beside.unlink(missing_ok=True)
        return None
    return beside


def point_mismatches(written, handed, context):
    """Figures of a points record that differ from the tables handed to the writer."""
    mismatches = []
    tables = {(arc.pin, arc.related_pin, arc.timing_type, f"ocv_sigma_{kind}"): table
              for arc in context.description.arcs_of("delay")
              for table, kind in delay.table_names(context.description, arc)}
    at = tuple(np.array(written["points"]).T)
    for record in written["tables"]:
        name = tables[tuple(record[key] for key in sigma_points.NAMING[:4])]
        expected = np.asarray(handed[name][record["sigma_type"]], dtype=float)[at] / context.header.time_scale
        read = np.array([np.nan if value is None else value for value in record["values"]])
        mismatches += [f"{record['group']} {record['sigma_type']}: {line}"
                       for line in readback.differences("values", read, expected)]
    return mismatches
