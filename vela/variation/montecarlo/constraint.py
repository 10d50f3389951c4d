import dataclasses
import math
import numbers
import time

import numpy as np

from vela import kit as kits
from vela import spice
from vela.checks import validation
from vela.measure import common
from vela.spice import Job, number
from vela.variation.montecarlo import delay as delay_samples
from vela.variation.montecarlo import estimator
from vela.variation.sensitivity import delay as delay_sensitivity
from vela.variation.sensitivity.constraint import ConstraintError, Target, find_point, point_fields


SAMPLES = 50
SEED = 1
BRACKET_FLOOR = 4e-12
SIGMA_FRACTION = 0.1


def half_width(sigma):
    """Half-width of a sample's first bracket around its prediction, for the point's plain sigma
    in seconds."""
    real = isinstance(sigma, numbers.Real) and not isinstance(sigma, bool)
    if not real or not math.isfinite(sigma) or sigma <= 0:
        raise ConstraintError(f"a point sigma of {sigma!r} s sets no bracket")
    return max(BRACKET_FLOOR, SIGMA_FRACTION * float(sigma))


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
        try:
            width = half_width(record.get("sigma"))
        except ConstraintError as error:
            raise ConstraintError(f"{target.place}: {error}") from None
        settings, point = point_fields(context, target)
        found.append(dict(key=target.key, target=target, point=point, sources=settings["sources"],
                          related=settings["related"], output=settings["output"],
                          value=number(target.value), terms=point_terms(record, order, parsed),
                          width=number(width), half_width=width))
    return found


SAMPLE_FIELDS = ("prediction", "reference_delay", "held", "value", "steps", "widenings", "transients")


def sample_fields(item):
    """The glitch limit has no reference delay to record."""
    if item["point"]["criterion"] == "glitch":
        return tuple(field for field in SAMPLE_FIELDS if field != "reference_delay")
    return SAMPLE_FIELDS


def sample_job(context, parameters, delays, listed, seed, index):
    watched = {(item["related"], item["output"]) for item in listed}
    if len(watched) != 1:
        raise ConstraintError(f"{context.cell}: the constraint points watch {sorted(watched)}; one sample "
                              f"deck watches one related pin and output")
    related, output = watched.pop()
    if delays:
        first = delays[0]
        opening = (first["sources"], {first["output"]: first["load"]})
    else:
        opening = (listed[0]["sources"], {output: number(common.CONSTRAINT_LOAD)})
    deck = spice.DECKS.get_template("montecarlo_constraint.sp.j2").render(
        **context.common(f"sample {index}", *opening),
        seed=estimator.sample_seed(seed, context.cell, index), parameters=parameters,
        delays=delays, targets=listed, related=related, output=output,
        half=number(context.half), pushout=common.PUSHOUT, resolution=number(common.RESOLUTION),
        constraint_load=number(common.CONSTRAINT_LOAD),
        points=[], point=listed[0]["point"], runs=[], nominal_value="0", below="0", slope_point="0")
    expect = ([f"before_{parameter.key}" for parameter in parameters]
              + [f"after_{parameter.key}" for parameter in parameters]
              + delay_samples.measurement_keys(delays)
              + [f"{item['key']}_{field}" for item in listed for field in sample_fields(item)])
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


def run_samples(context, sigma, result, samples, seed, first=estimator.FIRST_SAMPLES, delays=True):
    """Constraint bisections of each sample, with the recorded shifts.

    delays adds the corner delays of every delay arc to each sample, to be held against
    the delay samples of the same seeds; without those samples they would serve nothing.
    """
    if samples <= first:
        raise ConstraintError(f"{samples} samples; more than the {first} checked first are needed")
    mismatch = dataclasses.replace(context, models=kits.trimmed_models(
        context.kit, context.corner.name, context.build, "mismatch"))
    plain = dataclasses.replace(context, models=kits.trimmed_models(
        context.kit, context.corner.name, context.build, "nominal"))
    parameters = estimator.drawn_parameters(context.kit, context.corner.name, context.netlist,
                                             context.cell)
    slews, loads = np.asarray(result["slews"]), np.asarray(result["loads"])
    corners = delay_samples.points(mismatch, slews, loads, delay_samples.validation_positions(slews, loads))
    read = spice.run_jobs([delay_samples.nominal_job(plain, parameters, corners)], context.build, 1)[0]
    delays = corners if delays else []
    parsed = np.array([read[f"before_{parameter.key}"] for parameter in parameters])
    order = matched(sigma, parameters, parsed)
    listed = sample_targets(mismatch, sigma, order, parsed)

    started = time.time()
    jobs = [sample_job(mismatch, parameters, delays, listed, seed, index) for index in range(samples)]
    cached = delay_sensitivity.cached_count(jobs, context.build)
    head = spice.run_jobs(jobs[:first], context.build, context.workers)
    parts = [collect(head, parameters, listed, parsed)]
    check_spread(parts[0][0], parts[0][1], parameters, listed)
    tail = spice.run_jobs(jobs[first:], context.build, context.workers)
    parts.append(collect(tail, parameters, listed, parsed, first))
    shifts, values, predictions, transients, widenings = (np.concatenate([part[index] for part in parts])
                                                          for index in range(5))
    check_spread(shifts, values, parameters, listed)
    derate = context.header.number("slew_derate_from_library")
    _, measured = delay_samples.collect(head + tail, parameters, delays, parsed, derate)
    return {
        "cell": context.cell, "corner": context.corner.name, "seed": seed, "samples": samples,
        "sample_seeds": [estimator.sample_seed(seed, context.cell, index) for index in range(samples)],
        "parameters": [parameter.record() for parameter in parameters], "parsed": parsed.tolist(),
        "order": order, "targets": [item["target"].record() for item in listed],
        "half_widths": [item["half_width"] for item in listed],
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


def reference(sigma, samples, kit_sigmas, tests, level=estimator.LEVEL):
    """Shift check and the control-variate estimate at each sampled point."""
    drawn = [estimator.Drawn(**record) for record in samples["parameters"]]
    order = matched(sigma, drawn, samples["parsed"])
    if order != samples["order"]:
        raise ConstraintError("the samples were predicted with another parameter order")
    shifts = np.asarray(samples["shifts"], dtype=float)
    sigmas, errors, counts = estimator.first_term_sigmas(drawn, kit_sigmas)
    shift_rows = estimator.shift_check(shifts, drawn, sigmas, counts, tests, level)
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
    predicted = nominal_values + estimator.response(slopes, curvatures, shifts)
    first_early, first_late, early_error, late_error = estimator.first_term(slopes, curvatures,
                                                                             sigmas, errors)
    found = estimator.estimate(values, predicted, (first_early, first_late), (early_error, late_error))
    return {"shift_rows": shift_rows, "records": records, "estimate": found,
            "prediction_error": (np.asarray(samples["predictions"]) - values).tolist()}
