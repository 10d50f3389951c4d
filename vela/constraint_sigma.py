import csv
import dataclasses
import json
import math
import re
import subprocess
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from vela import kit as kits
from vela import liberty as writer
from vela import montecarlo, nominal, revision, sensitivity, spice, statistics, validation
from vela.spice import Job, number

TABLES = ("setup_rise", "setup_fall", "hold_rise", "hold_fall")
TIMING_TYPES = {"setup": "setup_rising", "hold": "hold_rising"}
SIGMA_GROUPS = {"rise": "ocv_sigma_rise_constraint", "fall": "ocv_sigma_fall_constraint"}

SCREEN = 0.25e-12
SIGMA_MOVE = 0.01
WIDTH = 12e-12
SLOPE_STEP = 1e-12
CHUNK = 8
SAMPLES = 50
SEED = 1
CONTRIBUTORS = 5


class ConstraintError(nominal.CharacterisationError):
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
    def kind(self):
        return self.table.split("_")[0]

    @property
    def edge(self):
        return self.table.split("_")[1]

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


def targets(result, which="validation", tables=TABLES):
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
        values = np.asarray(result["constraint"][table], dtype=float)
        if values.shape != (len(slews), len(slews)):
            raise ConstraintError(f"{table} has shape {values.shape}, not {len(slews)} x {len(slews)}")
        for row, column in places:
            position = (indices[row], indices[column])
            found.append(Target(table, (row, column), position, float(slews[position[0]]),
                                float(slews[position[1]]), float(values[position])))
    return found


# decks


def point_fields(context, target):
    settings = nominal.constraint_settings(context, target.kind, target.edge, target.related,
                                           target.constrained)
    return settings, nominal.search_point(context, settings, target.value)


def render(context, target, title, parameters, runs):
    arcs = context.arcs
    settings, point = point_fields(context, target)
    return nominal.DECKS.get_template("constraint_sensitivity.sp.j2").render(
        **context.common(title, settings["sources"], {arcs.output: number(nominal.CONSTRAINT_LOAD)}),
        related=arcs.clock, output=arcs.output, half=number(context.half), pushout=nominal.PUSHOUT,
        resolution=number(nominal.RESOLUTION), width=number(WIDTH), points=[], point=point,
        parameters=parameters, runs=runs, nominal_value=number(target.value),
        below=number(target.value - nominal.RESOLUTION),
        slope_point=number(target.value + SLOPE_STEP))


RUN_FIELDS = {
    "nominal": ("reference_delay", "passes", "below_limit", "below_final", "below_glitch", "delay",
                "delay_captured", "slope_delay", "slope_delay_captured", "transients"),
    "screen": ("reference_delay", "delay", "delay_captured", "transients"),
    "search": ("reference_delay", "held", "value", "steps", "widenings", "transients"),
}


def shift_run(parameter, sign, kind, prediction=None):
    tag = "p" if sign > 0 else "m"
    return dict(key=f"k{parameter.index}{tag}", kind=kind, prediction=prediction,
                label=f"{parameter.name} {'+' if sign > 0 else '-'}{number(parameter.shift)}",
                set=parameter.shift_lines(sign), restore=parameter.restore_lines(),
                parameter=parameter.index, sign=sign)


def job(context, target, name, parameters, runs):
    deck = render(context, target, f"{target.table} constraint sensitivity {name}", parameters, runs)
    expect = [f"{run['key']}_{field}" for run in runs for field in RUN_FIELDS[run["kind"]]]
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


# screening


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


def classify(nominal_result, target):
    """What sets the nominal constraint: the pushout or the glitch limit and final state."""
    if nominal_result["n_passes"] < 0.5:
        raise ConstraintError(f"{target.place}: the nominal constraint {target.value * 1e12:.2f} ps "
                              f"fails the pass test in the sensitivity deck")
    limit, final, glitch = (nominal_result[f"n_below_{name}"] > 0.5
                            for name in ("limit", "final", "glitch"))
    if limit and final and glitch:
        raise ConstraintError(f"{target.place}: {nominal.RESOLUTION * 1e12:g} ps below the nominal "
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
    change = (delay - (1 + nominal.PUSHOUT) * reference) / slope
    return change, abs(change)


def search_values(results, run, target):
    if results[f"{run['key']}_held"] < 0.5:
        raise ConstraintError(f"{target.place}: {run['label']}: the bracket never held up to the "
                              f"full bracket")
    return {field: results[f"{run['key']}_{field}"] for field in RUN_FIELDS["search"]}


def run_point(context, target, parameters, counts):
    """Constraint changes of every shifted parameter at one point, with the screening record."""
    nominal_result = spice.run_jobs([nominal_job(context, target)], context.build, 1)[0]
    count(counts, "nominal", nominal_result["n_transients"])
    kind = classify(nominal_result, target)
    record = {"target": target.record(), "kind": kind,
              "reference_delay": nominal_result["n_reference_delay"],
              "delay": nominal_result["n_delay"], "parameters": {}}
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
                values = search_values(result, run, target)
                side = "plus" if run["sign"] > 0 else "minus"
                entries[run["parameter"]][side].update(
                    value=values["value"], change=values["value"] - target.value,
                    search_reference_delay=values["reference_delay"],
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
    nominal.add_counts(counts, **{f"{key}_transients": int(round(value))})


# sigma from the changes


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


def characterise(context, fit, result, which="validation", tables=TABLES):
    """Constraint sigma at the chosen points of one cell."""
    started = time.time()
    parameters = sensitivity.cell_parameters(context.kit, context.corner.name, context.netlist,
                                             context.cell, fit)
    parameters, gains = sensitivity.threshold_gains(context.kit, context.corner.name, context.models,
                                                    context.build, parameters)
    sensitivity.delvto_check(parameters, fit)
    counts = {}
    points = []
    for target in targets(result, which, tables):
        point_started = time.time()
        record = run_point(context, target, parameters, counts)
        record.update(point_sigma(record, parameters))
        record["seconds"] = time.time() - point_started
        points.append(record)
    parsed = parsed_values(context, targets(result, which, tables)[0], parameters)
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
    for table in TABLES:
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


# Liberty


def sigma_group(kind, axes, values, sigma_type, indent):
    pad = " " * indent
    rows = ", \\\n".join(f'{pad}    "{", ".join(writer.figure(value) for value in row)}"'
                         for row in values)
    return (f'{pad}{kind} ("{writer.CONSTRAINT_TEMPLATE}") {{\n'
            f'{pad}    sigma_type : "{sigma_type}";\n'
            f'{pad}    index_1 ("{axes[0]}");\n'
            f'{pad}    index_2 ("{axes[1]}");\n'
            f'{pad}    values ({rows.lstrip()});\n'
            f'{pad}}}\n')


TIMING = re.compile(r'^(?P<pad>[ \t]*)timing \(\) \{\n(?P<body>.*?)^(?P=pad)\}\n', re.MULTILINE | re.DOTALL)
CONSTRAINT_GROUP = re.compile(r'^(?P<pad>[ \t]*)(?P<edge>rise|fall)_constraint \("[^"]*"\) \{\n.*?^[ \t]*\}\n',
                              re.MULTILINE | re.DOTALL)


def insert_tables(cell_text, data_pin, related_pin, tables, axis, header):
    """Cell text with the early and late constraint sigma tables after each constraint table.

    tables holds early and late 3 x 3 values in seconds by table name, axis the
    three slews in seconds; the groups carry their own index_1 and index_2.
    """
    time_scale = header.time_scale
    axes = [writer.axis(axis, time_scale)] * 2
    pin = re.search(rf'^([ \t]*)pin \("{re.escape(data_pin)}"\) \{{\n', cell_text, re.MULTILINE)
    if not pin:
        raise ConstraintError(f"no pin {data_pin} in the cell text")
    closing = re.compile(rf"^{pin.group(1)}\}}\n", re.MULTILINE).search(cell_text, pin.end())
    start, end = pin.end(), closing.start()
    body = cell_text[start:end]
    written = set()

    def timing(match):
        text = match.group(0)
        kind = next((name for name, timing_type in TIMING_TYPES.items()
                     if f'timing_type : "{timing_type}";' in text), None)
        if kind is None or f'related_pin : "{related_pin}";' not in text:
            return text
        if "ocv_sigma_" in text:
            raise ConstraintError(f"{data_pin} {TIMING_TYPES[kind]} already holds sigma tables")

        def group(found):
            table = f"{kind}_{found.group('edge')}"
            written.add(table)
            indent = len(found.group("pad").expandtabs())
            return found.group(0) + "".join(
                sigma_group(SIGMA_GROUPS[found.group("edge")], axes,
                            np.asarray(tables[table][sigma_type]) / time_scale, sigma_type, indent)
                for sigma_type in ("early", "late"))
        return CONSTRAINT_GROUP.sub(group, text)

    body = TIMING.sub(timing, body)
    missing = sorted(set(tables) - written)
    if missing:
        raise ConstraintError(f"no constraint group for {', '.join(missing)} in pin {data_pin}")
    return cell_text[:start] + body + cell_text[end:]


def read_tables(library, cell, data_pin, related_pin):
    """Constraint sigma records of a parsed library by (table, sigma_type)."""
    found = {}
    for record in validation.sigma_groups(library):
        if (record["cell"], record["pin"], record["related_pin"]) != (cell, data_pin, related_pin):
            continue
        if "constraint" not in record["table"]:
            continue
        kind = next(name for name, timing_type in TIMING_TYPES.items()
                    if timing_type == record["timing_type"])
        edge = "rise" if "rise" in record["table"] else "fall"
        key = (f"{kind}_{edge}", record["sigma_type"])
        if key in found:
            raise ConstraintError(f"{cell} {data_pin}: {record['table']} {record['sigma_type']} "
                                  f"written twice in {record['timing_type']}")
        found[key] = record
    return found


def check_read_back(library, result, tables, axis, header):
    """Every written constraint sigma table must read back with its axes and values."""
    found = read_tables(library, result["cell"], result["data"], result["clock"])
    expected_axis = np.asarray(axis) / header.time_scale
    problems = []
    for table in TABLES:
        for sigma_type in ("early", "late"):
            record = found.get((table, sigma_type))
            if record is None:
                problems.append(f"{table} {sigma_type}: not read back")
                continue
            for key in ("index_1", "index_2"):
                if record[key] is None or not np.allclose(record[key], expected_axis, rtol=1e-6):
                    problems.append(f"{table} {sigma_type}: {key} is {record[key]}")
            written = np.asarray(tables[table][sigma_type]) / header.time_scale
            if record["values"].shape != written.shape or not np.allclose(record["values"], written,
                                                                           rtol=1e-6, atol=0):
                problems.append(f"{table} {sigma_type}: values {record['values'].tolist()} against "
                                f"{written.tolist()}")
    extra = sorted(set(found) - {(table, kind) for table in TABLES for kind in ("early", "late")})
    problems += [f"{table} {kind}: not expected" for table, kind in extra]
    return problems


STA_SCRIPT = "read_liberty {library}\nexit\n"
STA_WARNING = re.compile(r"^(Warning|Error)\b")


def sta_read(path, build):
    """Warnings and errors of OpenSTA reading one library; a missing sta fails."""
    script = Path(build) / "constraint_sigma_read.tcl"
    script.parent.mkdir(parents=True, exist_ok=True)
    script.write_text(STA_SCRIPT.format(library=Path(path).resolve()))
    try:
        done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)],
                              capture_output=True, text=True, timeout=600, stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise ConstraintError("sta is not on the PATH") from None
    output = done.stdout + done.stderr
    if done.returncode != 0:
        raise ConstraintError(f"sta exit {done.returncode} reading {path}: {output.strip()[-400:]}")
    return [line for line in output.splitlines()
            if STA_WARNING.match(line) or "warning" in line.lower()]


# Monte Carlo at the validation points


def matched(sigma, drawn, parsed):
    """The sensitivity path's parameter index of each drawn parameter, checked as for the delays."""
    samples = {"parameters": [parameter.record() for parameter in drawn], "parsed": list(parsed)}
    _, order = validation.matched_parameters(samples, sigma)
    return order


def point_terms(record, order, parsed):
    """Prediction terms of one point in drawn order: slope and half the curvature per unit shift."""
    slopes = np.asarray(record["slopes"], dtype=float)[order]
    curvatures = np.asarray(record["curvatures"], dtype=float)[order]
    return [dict(key=str(index), parsed=number(parsed[index]), slope=number(slope),
                 half_curvature=number(curvature / 2))
            for index, (slope, curvature) in enumerate(zip(slopes, curvatures))]


def sample_targets(context, sigma, order, parsed):
    found = []
    for record in sigma["points"]:
        target = Target(**{key: tuple(value) if isinstance(value, list) else value
                           for key, value in record["target"].items()})
        settings, point = point_fields(context, target)
        found.append(dict(key=target.key, target=target, point=point, sources=settings["sources"],
                          value=number(target.value), terms=point_terms(record, order, parsed)))
    return found


SAMPLE_FIELDS = ("prediction", "reference_delay", "held", "value", "steps", "widenings", "transients")


def sample_job(context, parameters, delays, listed, seed, index):
    arcs = context.arcs
    first = delays[0]
    deck = nominal.DECKS.get_template("montecarlo_constraint.sp.j2").render(
        **context.common(f"sample {index}", first["sources"], {arcs.output: first["load"]}),
        seed=montecarlo.sample_seed(seed, context.cell, index), parameters=parameters,
        delays=delays, targets=listed, related=arcs.clock, output=arcs.output,
        half=number(context.half), pushout=nominal.PUSHOUT, resolution=number(nominal.RESOLUTION),
        width=number(nominal.BRACKET), constraint_load=number(nominal.CONSTRAINT_LOAD),
        points=[], point=listed[0]["point"], runs=[], nominal_value="0", below="0", slope_point="0")
    expect = ([f"before_{parameter.key}" for parameter in parameters]
              + [f"after_{parameter.key}" for parameter in parameters]
              + montecarlo.measurement_keys(delays)
              + [f"{item['key']}_{field}" for item in listed for field in SAMPLE_FIELDS])
    return Job(f"{context.cell}-montecarlo-constraint-{index}", deck, expect)


def collect(results, parameters, listed, parsed, first_index=0):
    """Recorded shifts, constraint values and bisection counts of a run of samples."""
    shifts = np.zeros((len(results), len(parameters)))
    values = np.zeros((len(results), len(listed)))
    predictions = np.zeros_like(values)
    transients = np.zeros_like(values)
    widenings = np.zeros_like(values)
    for sample, result in enumerate(results):
        for parameter in parameters:
            before, after = result[f"before_{parameter.key}"], result[f"after_{parameter.key}"]
            if before != after:
                raise ConstraintError(f"sample {first_index + sample}: {parameter.name} read {before!r} "
                                      f"before the bisections and {after!r} after them")
            shifts[sample, parameter.index] = before - parsed[parameter.index]
        for column, item in enumerate(listed):
            if result[f"{item['key']}_held"] < 0.5:
                raise ConstraintError(f"sample {first_index + sample}: {item['target'].place}: the "
                                      f"bracket never held up to the full bracket")
            values[sample, column] = result[f"{item['key']}_value"]
            predictions[sample, column] = result[f"{item['key']}_prediction"]
            transients[sample, column] = result[f"{item['key']}_transients"]
            widenings[sample, column] = result[f"{item['key']}_widenings"]
    return shifts, values, predictions, transients, widenings


def check_spread(shifts, values, parameters, listed):
    flat = [item["key"] for column, item in enumerate(listed) if np.ptp(values[:, column]) == 0]
    dead = [parameter.name for parameter in parameters if np.ptp(shifts[:, parameter.index]) == 0]
    if flat or dead:
        raise ConstraintError(f"zero spread over {len(shifts)} mismatch samples ("
                              f"{', '.join((flat + dead)[:8])}); the deck draws no mismatch for these")


def run_samples(context, sigma, result, samples, seed, first=montecarlo.FIRST_SAMPLES):
    """Constraint bisections and corner delays of each sample, with the recorded shifts."""
    if samples <= first:
        raise ConstraintError(f"{samples} samples; more than the {first} checked first are needed")
    mismatch = dataclasses.replace(context, models=kits.trimmed_models(
        context.kit, context.corner.name, context.build, "mismatch"))
    plain = dataclasses.replace(context, models=kits.trimmed_models(
        context.kit, context.corner.name, context.build, "nominal"))
    parameters = montecarlo.drawn_parameters(context.kit, context.corner.name, context.netlist,
                                             context.cell)
    slews, loads = np.asarray(result["slews"]), np.asarray(result["loads"])
    delays = montecarlo.points(mismatch, slews, loads, montecarlo.validation_positions(slews, loads))
    read = spice.run_jobs([montecarlo.nominal_job(plain, parameters, delays)], context.build, 1)[0]
    parsed = np.array([read[f"before_{parameter.key}"] for parameter in parameters])
    order = matched(sigma, parameters, parsed)
    listed = sample_targets(mismatch, sigma, order, parsed)

    started = time.time()
    jobs = [sample_job(mismatch, parameters, delays, listed, seed, index) for index in range(samples)]
    cached = sensitivity.cached_count(jobs, context.build)
    head = spice.run_jobs(jobs[:first], context.build, context.workers)
    parts = [collect(head, parameters, listed, parsed)]
    check_spread(parts[0][0], parts[0][1], parameters, listed)
    tail = spice.run_jobs(jobs[first:], context.build, context.workers)
    parts.append(collect(tail, parameters, listed, parsed, first))
    shifts, values, predictions, transients, widenings = (np.concatenate([part[index] for part in parts])
                                                          for index in range(5))
    check_spread(shifts, values, parameters, listed)
    derate = context.header.number("slew_derate_from_library")
    _, measured = montecarlo.collect(head + tail, parameters, delays, parsed, derate)
    return {
        "cell": context.cell, "corner": context.corner.name, "seed": seed, "samples": samples,
        "sample_seeds": [montecarlo.sample_seed(seed, context.cell, index) for index in range(samples)],
        "parameters": [parameter.record() for parameter in parameters], "parsed": parsed.tolist(),
        "order": order, "targets": [item["target"].record() for item in listed],
        "shifts": shifts.tolist(), "values": values.tolist(), "predictions": predictions.tolist(),
        "transients": transients.tolist(), "widenings": widenings.tolist(),
        "delays": {name: table.tolist() for name, table in measured.items()},
        "delay_transients": samples * len(delays), "seconds": time.time() - started,
        "cached_decks": cached,
    }


def same_draws(constraint_samples, delay_samples):
    """Samples of both sets with the same seed must have drawn the same shifts and delays."""
    if delay_samples is None:
        return None
    count = min(constraint_samples["samples"], delay_samples["samples"])
    if constraint_samples["sample_seeds"][:count] != delay_samples.get("sample_seeds", [])[:count]:
        raise ConstraintError("the constraint and delay samples were drawn with other seeds")
    ours = np.asarray(constraint_samples["shifts"])[:count]
    theirs = np.asarray(delay_samples["shifts"])[:count]
    if ours.shape != theirs.shape or not np.array_equal(ours, theirs):
        raise ConstraintError("a constraint sample drew other shifts than the delay sample of its seed")
    for name, values in constraint_samples["delays"].items():
        if not np.array_equal(np.asarray(values)[:count], np.asarray(delay_samples["measured"][name])[:count]):
            raise ConstraintError(f"{name}: a constraint sample measured other delays than the delay "
                                  f"sample of its seed")
    return count


# the gate


def reference(sigma, samples, kit_sigmas, tests, level=montecarlo.LEVEL):
    """Shift check and the control-variate estimate at each sampled point."""
    drawn = [montecarlo.Drawn(**record) for record in samples["parameters"]]
    order = matched(sigma, drawn, samples["parsed"])
    if order != samples["order"]:
        raise ConstraintError("the samples were predicted with another parameter order")
    shifts = np.asarray(samples["shifts"], dtype=float)
    sigmas, errors, counts = montecarlo.first_term_sigmas(drawn, kit_sigmas)
    shift_rows = montecarlo.shift_check(shifts, drawn, sigmas, counts, tests, level)
    if not all(row["passed"] for row in shift_rows):
        return {"shift_rows": shift_rows, "failed": "shift check"}
    records = []
    for item in samples["targets"]:
        record = find_point(sigma, item["table"], item["subgrid"])
        if record is None or record["target"] != item:
            raise ConstraintError(f"{item['table']} {item['subgrid']}: the samples were taken at "
                                  f"another point than the sensitivity result")
        records.append(record)
    slopes = np.array([np.asarray(record["slopes"])[order] for record in records]).T
    curvatures = np.array([np.asarray(record["curvatures"])[order] for record in records]).T
    values = np.asarray(samples["values"], dtype=float)
    nominal_values = np.array([record["target"]["value"] for record in records])
    predicted = nominal_values + montecarlo.response(slopes, curvatures, shifts)
    first_early, first_late, early_error, late_error = montecarlo.first_term(slopes, curvatures,
                                                                             sigmas, errors)
    found = montecarlo.estimate(values, predicted, (first_early, first_late), (early_error, late_error))
    return {"shift_rows": shift_rows, "records": records, "estimate": found,
            "prediction_error": (np.asarray(samples["predictions"]) - values).tolist()}


def gate_rows(sigma, samples, outcome, result, header, threshold, written=None):
    """One row a point and sigma type, as the delay validation rows, with the constraint floor.

    written, if given, maps (table, sigma_type) to the parsed library record, whose
    values are judged and hashed; otherwise the fresh sensitivity values are judged.
    Where the reference resolves early and late at threshold standard errors, the
    judged values must have the same order.
    """
    time_scale = header.time_scale
    axis = np.asarray(sigma["constraint_slews"])[sigma["subgrid"]] / time_scale
    found = outcome["estimate"]
    rows = []
    for column, record in enumerate(outcome["records"]):
        target = record["target"]
        row, place = target["subgrid"]
        kind, edge = target["table"].split("_")
        values, digests = {}, {}
        for sigma_type in ("early", "late"):
            if written is not None:
                library = written[(target["table"], sigma_type)]
                values[sigma_type] = float(library["values"][row, place]) * time_scale
                digests[sigma_type] = library["hash"]
            else:
                values[sigma_type], digests[sigma_type] = record[sigma_type], ""
        order_row, judged = validation.judge_point(values, found, column, threshold,
                                                   floor=validation.CONSTRAINT_FLOOR)
        for part in judged:
            rows.append({
                "cell": result["cell"], "pin": result["data"], "related_pin": result["clock"],
                "timing_type": TIMING_TYPES[kind], "table": SIGMA_GROUPS[edge],
                "slew_index": row, "load_index": place,
                "index_1": writer.figure(axis[row]), "index_2": writer.figure(axis[place]),
                "samples": int(samples["samples"]), **part,
                "table_hash": digests[part["sigma_type"]], "constraint": target["table"],
                "difference": order_row["difference"],
                "difference_error": order_row["difference_error"],
                "resolved": order_row["resolved"]})
    return rows


def rebuilt_differences(sigma, written, header, relative=validation.REBUILT_RELATIVE,
                        absolute=validation.REBUILT_ABSOLUTE):
    """Fresh sigma at each built point against the committed table, within [[rebuilt]]'s tolerance."""
    differences = []
    for record in sigma["points"]:
        target = record["target"]
        row, column = target["subgrid"]
        for sigma_type in ("early", "late"):
            library = written.get((target["table"], sigma_type))
            if library is None:
                differences.append(f"{target['table']} {sigma_type}: no committed table")
                continue
            committed = float(library["values"][row, column]) * header.time_scale
            fresh = record[sigma_type]
            if abs(fresh - committed) > max(relative * abs(committed), absolute):
                differences.append(f"{target['table']} {sigma_type} ({row}, {column}): committed "
                                   f"{committed * 1e12:.3f} ps, fresh {fresh * 1e12:.3f} ps")
    return differences


def merge_rows(path, rows):
    """The rows file with these rows in place of any committed row of the same key."""
    path = Path(path)
    kept = validation.read_rows(path) if path.is_file() else {}
    fresh = {validation.row_key(row): validation.csv_row(row) for row in rows}
    merged = [row for key, row in kept.items() if key not in fresh] + list(fresh.values())
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        table = csv.DictWriter(handle, fieldnames=validation.COLUMNS, lineterminator="\n")
        table.writeheader()
        for row in merged:
            table.writerow({key: row[key] for key in validation.COLUMNS})
    return path


# report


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
        screening = 2 * 2 * len(record["parameters"]) if record["kind"] == "pushout" else 0
        lines.append(f"| {target['table']} | ({target['subgrid'][0]}, {target['subgrid'][1]}) | "
                     f"{picoseconds(target['related'])} | {picoseconds(target['constrained'])} | "
                     f"{picoseconds(target['value'])} | {record['kind']} | {len(record['screened'])} | "
                     f"{len(record['parameters']) - len(record['screened'])} | "
                     f"{100 * record['sigma_move']:.2f}% | {picoseconds(record['early'])} | "
                     f"{picoseconds(record['late'])} | {5 + screening + transients} | "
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


def report_section(sigma, command, commit, samples=None, rows=None, shift_rows=None, threshold=None):
    counts = transient_counts(sigma)
    total = sum(counts.values())
    first = sigma["points"][0]
    lines = [
        "## Constraint sigma", "",
        f"Written by `{command}` at commit {commit}. Each shifted parameter is re-bisected against the "
        "shifted cell's own reference delay, measured in the same deck, from the nominal constraint with "
        f"a secant step and a bracket of plus or minus {WIDTH * 1e12:g} ps that widens until it holds, to "
        f"{nominal.RESOLUTION * 1e12:g} ps. Where the pushout sets the nominal constraint, two transients "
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
    ] + point_rows(sigma) + [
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
            f"sample's drawn shifts with a bracket of plus or minus {nominal.BRACKET * 1e12:g} ps. "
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


# commands


def add_arguments(parser):
    parser.add_argument("--cells", required=True, help="cell list")
    parser.add_argument("-i", "--input", default="out", help="folder of vela char results")
    parser.add_argument("--netlist", default="extracted")
    parser.add_argument("--corner", action="append")
    parser.add_argument("--jobs", type=int, default=0)
    parser.add_argument("--fit", default="build/pelgrom/{corner}/fit.json",
                        help="fitted device mismatch; {corner} is replaced")
    parser.add_argument("--points", choices=("validation", "subgrid"), default="validation",
                        help="the validation points alone, or the whole 3 x 3 subgrid into the cell's .lib")
    parser.add_argument("--against", help="library whose constraint sigma the fresh values must equal "
                                          "within the rebuilt tolerance")
    parser.add_argument("--samples", type=int, default=SAMPLES)
    parser.add_argument("--seed", type=int, default=SEED)
    parser.add_argument("--kit-sigma", default="build/pelgrom/{corner}/kit_sigma.json")
    parser.add_argument("--run-cells", default="cells/seq6.txt")
    parser.add_argument("--extracted", default="build/extracted")
    parser.add_argument("--rows", default="reports/validation", help="folder of CORNER.csv")
    parser.add_argument("--library", help="library whose constraint sigma tables are judged; "
                                          "the cell's .lib in the input folder if not given")
    parser.add_argument("--report", default="reports",
                        help="folder of sigma_CELL_CORNER.md, whose constraint section is replaced")
    parser.add_argument("--allow-misses", action="store_true",
                        help="write the rows and exit 0 when only the bound misses")


def wrapped_library(context, cell_text, result, target):
    counts = (len(result["slews"]), len(result["loads"]), len(result["constraint_slews"]))
    text = writer.library(f"vela_{result['cell']}", context.header, [cell_text.rstrip("\n")],
                          result["slews"], "read-back copy written by vela constraint-sigma", counts,
                          keep_sigma=True)
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(text)
    return target


def write_tables(context, result, sigma, lib_path):
    """Insert the 3 x 3 tables into the cell's .lib, read them back and have OpenSTA read them."""
    tables = sigma_tables(sigma)
    axis = np.asarray(sigma["constraint_slews"])[sigma["subgrid"]]
    cell_text = insert_tables(liberty_without_constraint_sigma(lib_path.read_text()), result["data"],
                              result["clock"], tables, axis, context.header)
    copy = wrapped_library(context, cell_text, result, Path(context.build) / "readback" /
                           context.corner.name / f"{result['cell']}.constraint_sigma.lib")
    problems = check_read_back(validation.read_library(copy), result, tables, axis, context.header)
    if problems:
        raise ConstraintError(f"{copy} does not read back as written:\n  " + "\n  ".join(problems[:10]))
    warnings = sta_read(copy, context.build)
    if warnings:
        raise ConstraintError(f"OpenSTA warns reading {copy}:\n  " + "\n  ".join(warnings[:10]))
    lib_path.write_text(cell_text)
    return copy


def liberty_without_constraint_sigma(text):
    """Cell text with earlier constraint sigma groups removed, so that a rebuild replaces them."""
    return re.sub(r"^[ \t]*ocv_sigma_(rise|fall)_constraint \(.*?\) \{\n.*?^[ \t]*\}\n", "", text,
                  flags=re.MULTILINE | re.DOTALL)


def command_constraint_sigma(arguments):
    from vela import cli

    kit = kits.Kit(arguments.kit)
    for corner_name in arguments.corner:
        fit = sensitivity.read_fit(arguments.fit.format(corner=corner_name), corner_name)
        if fit["synthetic"]:
            raise SystemExit(f"vela constraint-sigma: {arguments.fit} is marked synthetic")
        folder = Path(arguments.input) / corner_name
        for cell, result, context in cli.characterised(kit, arguments, corner_name, "constraint-sigma"):
            try:
                sigma = characterise(context, fit, result, arguments.points)
            except (spice.SpiceError, statistics.StatisticsError) as error:
                raise SystemExit(f"vela constraint-sigma: {cell} at {corner_name}: {error}") from None
            (folder / f"{cell}.constraint_sigma.json").write_text(json.dumps(sigma, indent=1))
            counts = transient_counts(sigma)
            print(f"constraint sigma {cell} at {corner_name}: {len(sigma['points'])} points, "
                  f"{sum(counts.values())} transients (nominal {counts['nominal']}, screening "
                  f"{counts['screening']}, re-bisection {counts['rebisection']}), "
                  f"{sigma['seconds']:.0f} s wall")
            if arguments.against:
                library = validation.read_library(arguments.against)
                written = read_tables(library, cell, result["data"], result["clock"])
                differences = rebuilt_differences(sigma, written, context.header)
                if differences:
                    raise SystemExit(f"vela constraint-sigma: {cell} at {corner_name}: fresh constraint "
                                     f"sigma differs from {arguments.against}:\n  "
                                     + "\n  ".join(differences))
                print(f"fresh constraint sigma of {cell} equals {arguments.against} within the rebuilt "
                      f"tolerance at {len(sigma['points'])} points")
            if arguments.points == "subgrid":
                copy = write_tables(context, result, sigma, folder / f"{cell}.lib")
                print(f"wrote the constraint sigma tables into {folder / f'{cell}.lib'}, read back and "
                      f"read by OpenSTA with no warning ({copy})")


def command_constraint_validate(arguments):
    import sys

    from vela import cli
    from vela.cells import read_cell_list

    kit = kits.Kit(arguments.kit)
    command = "vela " + " ".join(sys.argv[1:])
    run_cells = read_cell_list(arguments.run_cells)
    tests = montecarlo.tests_in_run(run_cells, lambda cell: Path(arguments.extracted) / f"{cell}.spice",
                                    kits.CORNERS)
    threshold = validation.order_threshold(validation.order_tests(run_cells, kits.CORNERS))
    problems = []
    for corner_name in arguments.corner:
        folder = Path(arguments.input) / corner_name
        kit_sigmas = montecarlo.read_kit_sigmas(arguments.kit_sigma.format(corner=corner_name),
                                                corner_name)
        for cell, result, context in cli.characterised(kit, arguments, corner_name, "constraint-validate"):
            sigma_path = folder / f"{cell}.constraint_sigma.json"
            if not sigma_path.is_file():
                raise SystemExit(f"vela constraint-validate: {sigma_path} missing; run vela "
                                 f"constraint-sigma first")
            sigma = json.loads(sigma_path.read_text())
            validation_only = {"points": [record for record in sigma["points"]
                                          if tuple(record["target"]["subgrid"]) in validation_subgrid()]}
            sampled = dict(sigma, **validation_only)
            try:
                samples = run_samples(context, sampled, result, arguments.samples, arguments.seed)
            except spice.SpiceError as error:
                raise SystemExit(f"vela constraint-validate: {cell} at {corner_name}: a sample failed: "
                                 f"{error}") from None
            delay_path = folder / f"{cell}.mc.json"
            matched_count = same_draws(samples, montecarlo.read_samples(delay_path)
                                       if delay_path.is_file() else None)
            (folder / f"{cell}.constraint_mc.json").write_text(json.dumps(samples))
            outcome = reference(sampled, samples, kit_sigmas, tests)
            if outcome.get("failed"):
                shown = ", ".join(f"{row['parameter']} ratio {row['ratio']:.3f}"
                                  for row in outcome["shift_rows"] if not row["passed"])
                problems.append(f"{cell} at {corner_name}: the recorded shifts do not have the kit "
                                f"sigmas: {shown}")
                continue
            written = None
            library = Path(arguments.library) if arguments.library else folder / f"{cell}.lib"
            if library.is_file():
                found = read_tables(validation.read_library(library, wrap=not arguments.library), cell,
                                    result["data"], result["clock"])
                written = found or None
            rows = gate_rows(sampled, samples, outcome, result, context.header, threshold, written)
            for row in rows:
                print(f"{row['timing_type']:<13} {row['table']:<26} {row['sigma_type']:<5} "
                      f"({row['slew_index']}, {row['load_index']})  sensitivity "
                      f"{row['sensitivity'] * 1e12:8.3f} ps  reference {row['reference'] * 1e12:8.3f} +- "
                      f"{row['reference_error'] * 1e12:6.3f} ps  bound {row['bound'] * 1e12:6.3f} ps  "
                      f"{row['result']} {row['reason']}")
            if written is not None:
                merge_rows(Path(arguments.rows) / f"{corner_name}.csv", rows)
            else:
                print("no constraint sigma tables in the cell's library; rows not written")
            report = Path(arguments.report) / f"sigma_{cell.split('__')[-1]}_{corner_name}.md"
            write_section(report, report_section(sigma, command, revision.working_tree(), samples, rows,
                                                 outcome["shift_rows"], threshold))
            transients = int(np.sum(samples["transients"])) + samples["delay_transients"]
            print(f"constraint montecarlo {cell} at {corner_name}: {samples['samples']} samples, "
                  f"{transients} transients in {samples['seconds']:.0f} s wall"
                  + (f", {matched_count} samples equal to the delay samples of their seeds"
                     if matched_count else "") + f"; report {report}")
            missed = [row for row in rows if row["result"] == "miss"]
            for row in missed:
                print(f"pending: spec:lvf:{cell.split('__')[-1]}/{corner_name}/{row['timing_type']}/"
                      f"{row['table']}/{row['sigma_type']}  left out of lib/: {row['reason']} at "
                      f"({row['slew_index']}, {row['load_index']}), sensitivity "
                      f"{row['sensitivity'] * 1e12:.2f} ps against the Monte Carlo "
                      f"{row['reference'] * 1e12:.2f} +- {row['reference_error'] * 1e12:.2f} ps")
            if missed and not arguments.allow_misses:
                problems.append(f"{len(missed)} constraint rows miss at {corner_name}: " + "; ".join(
                    f"{row['timing_type']} {row['table']} {row['sigma_type']} ({row['slew_index']}, "
                    f"{row['load_index']}) {row['reason']}, {row['sensitivity'] * 1e12:.2f} ps against "
                    f"{row['reference'] * 1e12:.2f} +- {row['reference_error'] * 1e12:.2f} ps"
                    for row in missed))
    if problems:
        raise SystemExit("vela constraint-validate: " + "\n  ".join(problems))
