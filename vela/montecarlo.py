import dataclasses
import hashlib
import json
import math
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy import stats

from vela import devices, nominal, spice, statistics
from vela import kit as kits
from vela.netlist import read_subcircuit
from vela.spice import Job, number

TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
DELVTO_MODELS = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__pfet_01v8_hvt")
SPECIAL_TERMS = ("vth0", "voff", "toxe")
KIT_TERMS = {"delvto": "sigma_delvto", "vth0": "sigma_vth0", "voff": "sigma_voff",
             "toxe": "sigma_toxe"}

SAMPLES = 200
SEED = 1
FIRST_SAMPLES = 5
LEVEL = 1e-3
KIT_INSTANCES = 10_000
BOOTSTRAP = 2000
BOOTSTRAP_SEED = 20261223


class MonteCarloError(nominal.CharacterisationError):
    pass


@dataclass(frozen=True)
class Drawn:
    """One drawn mismatch parameter of one transistor of the cell instance xdut."""
    index: int
    device: str
    model: str
    w: float
    l: float
    nf: int
    term: str
    card: str = ""

    @property
    def key(self):
        return str(self.index)

    @property
    def name(self):
        return f"{self.device} {self.term}"

    @property
    def geometry(self):
        return (self.model, round(self.w, 6), round(self.l, 6), int(self.nf))

    @property
    def query(self):
        if self.term == "delvto":
            return f"@m.xdut.{self.device.lower()}.{devices.device(self.model).instance}[delvto]"

        # ngspice gives each instance of a subcircuit its own copy of the cards inside it
        return f"@xdut.{self.device.lower()}:{self.card}[{self.term}]"

    def record(self):
        return {"index": self.index, "device": self.device, "model": self.model, "w": self.w,
                "l": self.l, "nf": self.nf, "term": self.term, "card": self.card}


# the drawn parameters of a cell


def terms_of(model):
    if model == kits.SPECIAL_DEVICE:
        return SPECIAL_TERMS
    if model in DELVTO_MODELS:
        return ("delvto",)
    raise MonteCarloError(f"no mismatch parameter is known for {model}")


def drawn_parameters(kit, corner_name, netlist, cell, table=None):
    """Every drawn parameter of a cell's device table, in netlist order.

    table may be given in place of the netlist's own device table.
    """
    if table is None:
        table = read_subcircuit(netlist, cell).devices
    if table.empty:
        raise MonteCarloError(f"{netlist}: {cell} has no transistors")
    plain = [name for name in table["name"] if not str(name).upper().startswith("X")]
    if plain:
        raise MonteCarloError(f"{netlist}: {', '.join(plain)} are not kit subcircuit instances")
    process = kits.corner(corner_name).process
    parameters = []
    for row in table.itertuples(index=False):
        card = ""
        if row.model == kits.SPECIAL_DEVICE:
            geometry = devices.Geometry(float(row.w), float(row.l), int(row.nf))
            try:
                card = devices.find_bin(kit, process, row.model, geometry).model
            except devices.DeviceError as error:
                raise MonteCarloError(f"{row.name}: {error}") from None
        for term in terms_of(row.model):
            parameters.append(Drawn(len(parameters), str(row.name), row.model, float(row.w),
                                    float(row.l), int(row.nf), term, card))
    return parameters


def tests_in_run(cells, netlist_of, corners):
    """Drawn parameters tested over the whole run: every cell at every corner."""
    total = 0
    for cell in cells:
        table = read_subcircuit(netlist_of(cell), cell).devices
        if table.empty:
            raise MonteCarloError(f"{cell}: no transistors to count")
        total += sum(len(terms_of(model)) for model in table["model"])
    return total * len(corners)


# stimulus


def validation_positions(slews, loads):
    """The four corners of a delay table, as (slew index, load index)."""
    rows, columns = len(slews), len(loads)
    if rows < 2 or columns < 2:
        raise MonteCarloError(f"a {rows} x {columns} table has no four corners")
    return [(0, 0), (0, columns - 1), (rows - 1, 0), (rows - 1, columns - 1)]


def point(context, slew, load, key):
    """The stimulus and measurements of nominal.delay_row at one slew and load."""
    arcs = context.arcs
    vdd = context.vdd
    clock_ramp = context.ramp(slew)
    data_ramp = context.ramp(nominal.DATA_SLEW)
    span = nominal.settle(clock_ramp, load)
    start = clock_ramp / 2 + nominal.STARTUP
    clock = [(start + index * span, 1 - index % 2, clock_ramp) for index in range(5)]
    data = [(start + 1.5 * span, 1, data_ramp), (start + 3.5 * span, 0, data_ramp)]
    edges = []
    for name, after in (("rise", start + 1.5 * span), ("fall", start + 3.5 * span)):
        first, second = context.transition_levels(name == "rise")
        edges.append(dict(name=name, related="rise", output=name, after=number(after),
                          first=number(first), second=number(second)))
    return dict(key=key, slew=number(slew), load=number(load), stop=number(start + 5 * span),
                edges=edges, sources={arcs.clock: nominal.pwl(0, clock, vdd),
                                      arcs.data: nominal.pwl(0, data, vdd)})


def position_key(position):
    return f"p{position[0]}_{position[1]}"


def points(context, slews, loads, positions):
    return [point(context, slews[row], loads[column], position_key((row, column)))
            for row, column in positions]


def render(context, title, parameters, listed, seed=None, analyse=True):
    """A deck that reads the drawn values and, if analyse is set, measures every point."""
    arcs = context.arcs
    first = listed[0]
    return nominal.DECKS.get_template("montecarlo.sp.j2").render(
        **context.common(title, first["sources"], {arcs.output: first["load"]}),
        title_detail=title, related=arcs.clock, output=arcs.output, half=number(context.half),
        parameters=parameters, points=listed if analyse else [], seed=seed)


def measurement_keys(listed):
    return [f"{item['key']}_{edge['name']}_{kind}" for item in listed for edge in item["edges"]
            for kind in ("delay", "transition")]


def sample_seed(seed, cell, index):
    """The ngspice seed of sample index of a cell, the same whatever runs it."""
    digest = hashlib.sha256(f"montecarlo:{seed}:{cell}:{index}".encode()).digest()
    return 1 + int.from_bytes(digest[:4], "big") % 2_000_000_000


def sample_job(context, parameters, listed, seed, index):
    deck = render(context, f"mismatch sample {index}", parameters, listed,
                  seed=sample_seed(seed, context.cell, index))
    expect = ([f"before_{parameter.key}" for parameter in parameters]
              + [f"after_{parameter.key}" for parameter in parameters] + measurement_keys(listed))
    return Job(f"{context.cell}-montecarlo-{index}", deck, expect)


def nominal_job(context, parameters, listed):
    """A deck that only reads each parameter as parsed with the nominal models."""
    deck = render(context, "nominal parameters", parameters, listed, analyse=False)
    return Job(f"{context.cell}-montecarlo-nominal", deck,
               [f"before_{parameter.key}" for parameter in parameters])


# samples


def collect(results, parameters, listed, parsed, derate, first_index=0):
    """Recorded shifts (samples, parameters) and measured values by table (samples, points)."""
    shifts = np.zeros((len(results), len(parameters)))
    measured = {name: np.zeros((len(results), len(listed))) for name in TABLES}
    for sample, result in enumerate(results):
        for parameter in parameters:
            before, after = result[f"before_{parameter.key}"], result[f"after_{parameter.key}"]
            if before != after:
                raise MonteCarloError(f"sample {first_index + sample}: {parameter.name} read "
                                      f"{before!r} before the loop and {after!r} after it")
            shifts[sample, parameter.index] = before - parsed[parameter.index]
        for column, item in enumerate(listed):
            for edge in ("rise", "fall"):
                prefix = f"{item['key']}_{edge}"
                measured[f"cell_{edge}"][sample, column] = result[f"{prefix}_delay"]
                measured[f"{edge}_transition"][sample, column] = result[f"{prefix}_transition"] / derate
    return shifts, measured


def check_spread(shifts, measured, parameters, listed):
    """A set in which a measurement or a drawn parameter does not vary is an error."""
    count = len(shifts)
    flat = []
    for name in TABLES:
        for column, item in enumerate(listed):
            values = measured[name][:, column]
            if not np.all(np.isfinite(values)):
                raise MonteCarloError(f"{name} at {item['key']}: a sample gave no value")
            if np.ptp(values) == 0:
                flat.append(f"{name} at {item['key']}")
    dead = [parameter.name for parameter in parameters if np.ptp(shifts[:, parameter.index]) == 0]
    if flat or dead:
        shown = ", ".join((flat + dead)[:8])
        raise MonteCarloError(f"zero spread over the first {count} mismatch samples ({shown}"
                              f"{' and more' if len(flat) + len(dead) > 8 else ''}); "
                              f"the deck draws no mismatch for these")


def run_samples(context, parameters, slews, loads, samples, seed, counts=None, first=FIRST_SAMPLES):
    """Every sample's recorded shifts and measured values at the validation points.

    The first few samples run and are checked for spread before the rest start,
    so that a deck without mismatch fails in seconds.
    """
    if samples <= first:
        raise MonteCarloError(f"{samples} samples; more than the {first} checked first are needed")
    positions = validation_positions(slews, loads)
    mismatch = dataclasses.replace(
        context, models=kits.trimmed_models(context.kit, context.corner.name, context.build,
                                            "mismatch"))
    plain = dataclasses.replace(
        context, models=kits.trimmed_models(context.kit, context.corner.name, context.build,
                                            "nominal"))
    listed = points(mismatch, slews, loads, positions)
    derate = context.header.number("slew_derate_from_library")

    # nominal values to subtract
    read = spice.run_jobs([nominal_job(plain, parameters, listed)], context.build, 1)[0]
    parsed = np.array([read[f"before_{parameter.key}"] for parameter in parameters])

    # first samples, then the rest
    started = time.time()
    jobs = [sample_job(mismatch, parameters, listed, seed, index) for index in range(samples)]
    head = spice.run_jobs(jobs[:first], context.build, context.workers)
    head_shifts, head_measured = collect(head, parameters, listed, parsed, derate)
    check_spread(head_shifts, head_measured, parameters, listed)
    tail = spice.run_jobs(jobs[first:], context.build, context.workers)
    tail_shifts, tail_measured = collect(tail, parameters, listed, parsed, derate, first)
    shifts = np.concatenate([head_shifts, tail_shifts])
    measured = {name: np.concatenate([head_measured[name], tail_measured[name]]) for name in TABLES}
    check_spread(shifts, measured, parameters, listed)
    nominal.add_counts(counts, ngspice_runs=len(jobs) + 1, transients=samples * len(listed))
    return {
        "cell": context.cell, "corner": context.corner.name, "netlist": str(context.netlist),
        "models": str(mismatch.models), "seed": seed, "samples": samples,
        "sample_seeds": [sample_seed(seed, context.cell, index) for index in range(samples)],
        "slews": list(map(float, slews)), "loads": list(map(float, loads)),
        "positions": [list(position) for position in positions],
        "parameters": [parameter.record() for parameter in parameters],
        "parsed": parsed.tolist(), "shifts": shifts.tolist(),
        "measured": {name: values.tolist() for name, values in measured.items()},
        "transients": samples * len(listed), "seconds": time.time() - started,
    }


def read_samples(path):
    path = Path(path)
    if not path.is_file():
        raise MonteCarloError(f"Monte Carlo samples missing: {path}; run vela montecarlo first")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise MonteCarloError(f"{path}: not JSON: {error}") from None
    required = ("cell", "corner", "samples", "slews", "loads", "positions", "parameters", "parsed",
                "shifts", "measured")
    missing = [key for key in required if key not in data]
    if missing:
        raise MonteCarloError(f"{path}: no {', '.join(missing)}")
    count = data["samples"]
    shifts = np.asarray(data["shifts"], dtype=float)
    if shifts.shape != (count, len(data["parameters"])):
        raise MonteCarloError(f"{path}: shifts have shape {shifts.shape}, expected "
                              f"({count}, {len(data['parameters'])})")
    for name in TABLES:
        values = np.asarray(data["measured"].get(name, []), dtype=float)
        if values.shape != (count, len(data["positions"])):
            raise MonteCarloError(f"{path}: {name} has shape {values.shape}, expected "
                                  f"({count}, {len(data['positions'])})")
        if not np.all(np.isfinite(values)):
            raise MonteCarloError(f"{path}: {name} holds values that are not finite")
    if not np.all(np.isfinite(shifts)):
        raise MonteCarloError(f"{path}: shifts hold values that are not finite")
    return data


# the kit's own sigmas


def read_kit_sigmas(path, corner_name, instances=KIT_INSTANCES):
    """The kit's sigma of each drawn term by (model, W, L, nf), from vela pelgrom."""
    path = Path(path)
    if not path.is_file():
        raise MonteCarloError(f"kit sigmas missing: {path}; run vela pelgrom first")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise MonteCarloError(f"{path}: not JSON: {error}") from None
    if not isinstance(data, dict):
        raise MonteCarloError(f"{path}: expected an object at the top")
    if data.get("corner") != corner_name:
        raise MonteCarloError(f"{path}: kit sigmas are for {data.get('corner')!r}, not {corner_name}")
    table = {}
    for row in data.get("rows", []):
        try:
            key = (row["device"], round(float(row["w"]), 6), round(float(row["l"]), 6), int(row["nf"]))
            count = int(row["count"])
        except (KeyError, TypeError, ValueError):
            raise MonteCarloError(f"{path}: unreadable row {row!r}") from None
        if count < instances:
            raise MonteCarloError(f"{path}: {key[0]} {key[1]:g}/{key[2]:g} has {count} instances, "
                                  f"fewer than {instances}")
        terms = {}
        for term, column in KIT_TERMS.items():
            if column not in row:
                continue
            value, error = row[column], row.get(f"{column}_error")
            if not (isinstance(value, (int, float)) and isinstance(error, (int, float))
                    and math.isfinite(value) and math.isfinite(error)):
                raise MonteCarloError(f"{path}: {key[0]} {key[1]:g}/{key[2]:g} {column} is not a number")
            terms[term] = (float(value), float(error), count)
        table[key] = terms
    if not table:
        raise MonteCarloError(f"{path}: no kit sigma rows")
    return table


def first_term_sigmas(parameters, kit_sigmas):
    """Sigma, its standard error and the instance count of each parameter at its geometry."""
    sigmas, errors, counts = [], [], []
    for parameter in parameters:
        terms = kit_sigmas.get(parameter.geometry)
        if terms is None:
            model, w, l, nf = parameter.geometry
            raise MonteCarloError(f"{parameter.device}: no kit sigma for {model} at {w:g}/{l:g} "
                                  f"nf={nf}")
        if parameter.term not in terms:
            raise MonteCarloError(f"{parameter.device}: the kit sigmas hold no {parameter.term} for "
                                  f"{parameter.model}")
        value, error, count = terms[parameter.term]
        if not value > 0:
            raise MonteCarloError(f"{parameter.name}: kit sigma {value!r} is not positive")
        sigmas.append(value)
        errors.append(error)
        counts.append(count)
    return np.array(sigmas), np.array(errors), np.array(counts)


# the check of the recorded shifts


def variance_bounds(samples, reference_count, tests, level=LEVEL):
    """Bounds on mean(x^2) / sigma^2 that a correct set leaves with probability level / tests.

    x has zero mean and n samples; sigma^2 is itself a sample variance of
    reference_count instances, so the ratio follows F(n, reference_count - 1).
    """
    if tests < 1:
        raise MonteCarloError(f"{tests} tests in the run")
    alpha = level / tests
    low = float(stats.f.ppf(alpha / 2, samples, reference_count - 1))
    high = float(stats.f.isf(alpha / 2, samples, reference_count - 1))
    return low, high


def shift_check(shifts, parameters, sigmas, counts, tests, level=LEVEL):
    """One row a parameter: the variance ratio of its recorded shifts to its first-term sigma."""
    shifts = np.asarray(shifts, dtype=float)
    samples = shifts.shape[0]
    rows = []
    for parameter in parameters:
        column = shifts[:, parameter.index]
        ratio = float(np.mean(column ** 2) / sigmas[parameter.index] ** 2)
        low, high = variance_bounds(samples, counts[parameter.index], tests, level)
        rows.append({"parameter": parameter.name, "model": parameter.model,
                     "geometry": f"{parameter.w:g}/{parameter.l:g}", "term": parameter.term,
                     "sigma": float(sigmas[parameter.index]),
                     "drawn": float(math.sqrt(np.mean(column ** 2))), "ratio": ratio,
                     "low": low, "high": high, "passed": bool(low <= ratio <= high)})
    return rows


# the reference estimate


def response(slopes, curvatures, shifts):
    """q(x) at each recorded shift: rows are samples, columns points."""
    return statistics.response_values(slopes, curvatures, shifts)


def first_term(slopes, curvatures, sigmas, errors):
    """Early and late of q under the kit's shift distribution, and their standard errors.

    The error comes from the kit sigmas' own sampling error, weighted by each
    parameter's share of the response variance.
    """
    early, late, _ = statistics.early_late(slopes, curvatures, sigmas)
    shares = statistics.variance_shares(slopes, curvatures, sigmas)
    relative = (errors / sigmas).reshape((-1,) + (1,) * (shares.ndim - 1))
    spread = np.sqrt(np.sum((shares * relative) ** 2, axis=0))
    return early, late, early * spread, late * spread


def bootstrap_indices(samples, count=BOOTSTRAP, seed=BOOTSTRAP_SEED):
    return np.random.default_rng(seed).integers(0, samples, size=(count, samples))


def estimate(measured, predicted, first, first_error=None, count=BOOTSTRAP, seed=BOOTSTRAP_SEED):
    """Control-variate and plain early and late sigma, with bootstrap standard errors.

    measured and predicted are (samples, points); first is (early, late) of q under
    the kit's distribution, each shaped (points,). The reference is
    first + plain(measured) - plain(predicted).
    """
    measured = statistics.finite("measured values", measured)
    predicted = statistics.finite("predicted values", predicted)
    if measured.ndim == 1:
        measured, predicted = measured[:, None], predicted[:, None]
    if measured.shape != predicted.shape:
        raise MonteCarloError(f"measured {measured.shape} and predicted {predicted.shape} differ")
    first_early, first_late = (np.atleast_1d(np.asarray(value, dtype=float)) for value in first)
    if first_error is None:
        first_error = (np.zeros_like(first_early), np.zeros_like(first_late))
    error_early, error_late = (np.atleast_1d(np.asarray(value, dtype=float)) for value in first_error)
    samples = measured.shape[0]
    plain_early, plain_late = statistics.semideviations(measured)
    control_early, control_late = statistics.semideviations(predicted)
    if np.any(plain_early == 0) or np.any(plain_late == 0):
        raise MonteCarloError("the measured samples have zero spread at some point")

    # resample the samples, not the first term
    picks = bootstrap_indices(samples, count, seed)
    boot_measured = statistics.semideviations(measured[picks], axis=1)
    boot_predicted = statistics.semideviations(predicted[picks], axis=1)
    early_draws = boot_measured[0] - boot_predicted[0]
    late_draws = boot_measured[1] - boot_predicted[1]
    return {
        "early": first_early + plain_early - control_early,
        "late": first_late + plain_late - control_late,
        "early_error": np.hypot(early_draws.std(axis=0, ddof=1), error_early),
        "late_error": np.hypot(late_draws.std(axis=0, ddof=1), error_late),
        "difference_error": np.hypot((early_draws - late_draws).std(axis=0, ddof=1),
                                     np.hypot(error_early, error_late)),
        "plain_early": plain_early, "plain_late": plain_late,
        "plain_early_error": boot_measured[0].std(axis=0, ddof=1),
        "plain_late_error": boot_measured[1].std(axis=0, ddof=1),
        "first_early": first_early, "first_late": first_late,
        "control_early": control_early, "control_late": control_late,
        "correlation": np.array([np.corrcoef(measured[:, index], predicted[:, index])[0, 1]
                                 for index in range(measured.shape[1])]),
    }


# command


def add_arguments(parser):
    parser.add_argument("--cells", required=True, help="cell list")
    parser.add_argument("-i", "--input", default="out", help="folder of vela char results")
    parser.add_argument("--netlist", default="extracted")
    parser.add_argument("--corner", action="append")
    parser.add_argument("--jobs", type=int, default=0)
    parser.add_argument("--samples", type=int, default=SAMPLES)
    parser.add_argument("--seed", type=int, default=SEED)


def command_montecarlo(arguments):
    from vela import cli

    kit = kits.Kit(arguments.kit)
    for corner_name in arguments.corner:
        folder = Path(arguments.input) / corner_name
        for cell, result, context in cli.characterised(kit, arguments, corner_name, "montecarlo"):
            parameters = drawn_parameters(kit, corner_name, context.netlist, cell)
            counts = {}
            try:
                samples = run_samples(context, parameters, np.array(result["slews"]),
                                      np.array(result["loads"]), arguments.samples, arguments.seed,
                                      counts)
            except spice.SpiceError as error:
                raise SystemExit(f"vela montecarlo: {cell} at {corner_name}: a sample failed: "
                                 f"{error}") from None
            target = folder / f"{cell}.mc.json"
            target.write_text(json.dumps(samples))
            print(f"montecarlo {cell} at {corner_name}: {arguments.samples} samples, "
                  f"{samples['transients']} transients in {samples['seconds']:.0f} s wall: {target}")
