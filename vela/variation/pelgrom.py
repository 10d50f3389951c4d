import hashlib
import json
import math
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy import optimize, stats

from vela import kit as kits
from vela import revision, spice
from vela.cells import CellListError, read_cell_list
from vela.netlist import NetlistError, read_subcircuit
from vela.spice import DECKS, Job, SpiceError, number
from vela.variation import devices as devs

DRAIN = 0.05
CURRENT = 100e-9
STEP = 0.005
FREQUENCY = 1e6
LENGTH_STEP = 0.01
FIT_WINDOW = 0.35
WINDOW_SIGMAS = 6
WINDOW_FLOOR = 0.03
HOLDOUT_COUNT = 1000
KIT_DECKS = 10
KIT_COUNT = 1000
BOUND = 0.10
ALPHA_REFERENCE = 1.3
GRIDS = ("full", "reduced")
FACTORS = ("a", "b", "c")
SPECIAL_TERMS = ("vth0", "voff", "toxe")

# The special nfet's bins span W/nf 0.36 to 0.42 um and L 0.15 to 0.18 um, too
# narrow to tell three geometry factors apart, so only its area term is fitted.
FITTED_FACTORS = {
    "sky130_fd_pr__nfet_01v8": FACTORS,
    "sky130_fd_pr__pfet_01v8": FACTORS,
    "sky130_fd_pr__pfet_01v8_hvt": FACTORS,
    kits.SPECIAL_DEVICE: (),
}

LENGTH_NOTE = (
    "That spread follows each instance's own threshold, which moves the inversion charge: with a "
    "quadratic in the threshold removed, what is left is below {residual:.1f} pm at every "
    "geometry (A_L^2 = {free:.2g} +- {free_error:.1g} nm2 um, a deterministic remainder of the "
    "fit rather than sampling noise), so the capacitance shows no length mismatch of its own, as "
    "expected of a kit whose mismatch sections carry no local length term. The correlated "
    "capacitance length spread stays below {correlated:.0f} pm against the 1.5 nm sigma of "
    "sw_polycd, because the capacitance length offset dlc is a constant of the model cards; "
    "sw_polycd moves lint, which shows in the correlated Vth and Ion columns instead.")
LENGTH_NOTES = {kits.SPECIAL_DEVICE: (
    "The kit varies this device's toxe in its model card, which changes the inversion "
    "capacitance directly: with a quadratic in the threshold removed the spread is still up to "
    "{residual:.0f} pm (A_L^2 = {free:.3g} +- {free_error:.2g} nm2 um), the toxe term read as "
    "a length, not a length term. Its model has no process terms, so its correlated columns are "
    "zero.")}

GRID_FILE = Path("cells") / "pelgrom_grid.txt"
HOLDOUT_FILE = Path("cells") / "pelgrom_holdout.txt"
CELL_LIST = Path("cells") / "seq6.txt"
EXTRACTED = Path("build") / "extracted"
REPORT = Path("reports") / "pelgrom.md"


class PelgromError(Exception):
    pass


# geometry lists


def read_geometries(path, grid=None, tagged=True):
    """{device: [Geometry]} from a grid or held-out file, in file order.

    A grid file tags each row with the grids that hold it; grid picks one of
    them. A held-out file carries no tags.
    """
    path = Path(path)
    if not path.is_file():
        raise PelgromError(f"geometry file missing: {path}")
    if grid is not None and grid not in GRIDS:
        raise PelgromError(f"unknown grid {grid!r}; grids are {', '.join(GRIDS)}")
    table = {}
    for line_number, raw in enumerate(path.read_text().splitlines(), start=1):
        fields = raw.split("#", 1)[0].split()
        if not fields:
            continue
        where = f"{path}:{line_number}"
        if len(fields) < 4:
            raise PelgromError(f"{where}: expected a device, W, L and nf: {raw.strip()!r}")
        name, tags = fields[0], fields[4:]
        try:
            devs.device(name)
        except devs.DeviceError as error:
            raise PelgromError(f"{where}: {error}") from None
        try:
            geometry = devs.Geometry(float(fields[1]), float(fields[2]), int(fields[3]))
        except (ValueError, devs.DeviceError):
            raise PelgromError(f"{where}: cannot read W, L and nf from {raw.strip()!r}") from None
        if tags and not tagged:
            raise PelgromError(f"{where}: unexpected fields after nf: {' '.join(tags)}")
        unknown = [tag for tag in tags if tag not in GRIDS]
        if unknown:
            raise PelgromError(f"{where}: unknown grid {unknown[0]!r}; grids are {', '.join(GRIDS)}")
        if tagged and not tags:
            raise PelgromError(f"{where}: no grid named for {name} {geometry.label()}")
        if grid is not None and grid not in tags:
            continue
        rows = table.setdefault(name, [])
        if geometry in rows:
            raise PelgromError(f"{where}: {name} {geometry.label()} listed twice")
        rows.append(geometry)
    return table


def cell_geometries(cells, extracted=EXTRACTED):
    """{model: {Geometry: [cells]}} of the extracted netlists."""
    found = {}
    for cell in cells:
        path = Path(extracted) / f"{cell}.spice"
        if not path.exists():
            raise PelgromError(f"{path} missing; run `vela extract` first")
        table = read_subcircuit(path, cell).devices
        if table.empty:
            raise PelgromError(f"{path}: no transistors in {cell}")
        for row in table.itertuples():
            try:
                devs.device(row.model)
            except devs.DeviceError as error:
                raise PelgromError(f"{path}: {row.name}: {error}") from None
            geometry = devs.Geometry(round(row.w, 6), round(row.l, 6), int(row.nf))
            cells_of = found.setdefault(row.model, {}).setdefault(geometry, [])
            if cell not in cells_of:
                cells_of.append(cell)
    return found


def check_holdout(name, holdout, fitted):
    """Each held-out geometry lies strictly between fitted points and is not one of them."""
    if not fitted:
        raise PelgromError(f"{name}: no fit geometries in the chosen grid")
    widths = [item.w for item in fitted]
    lengths = [item.l for item in fitted]
    for item in holdout:
        if any((other.w, other.l) == (item.w, item.l) for other in fitted):
            raise PelgromError(f"held-out {name} {item.label()} has the W and L of a fit geometry")
        if not (min(widths) < item.w < max(widths) and min(lengths) < item.l < max(lengths)):
            raise PelgromError(
                f"held-out {name} {item.label()} does not lie between fitted points: the fit spans "
                f"W {min(widths):g} to {max(widths):g} um and L {min(lengths):g} to {max(lengths):g} um")


# statistics


def sigma(values):
    """Sample sigma and its standard error, about sigma / sqrt(2 (n - 1))."""
    values = np.asarray(values, dtype=float)
    if values.size < 3:
        raise PelgromError(f"a sigma needs at least 3 samples, not {values.size}")
    value = float(np.std(values, ddof=1))
    return value, value / math.sqrt(2 * (values.size - 1))


def weighted_line(x, y, error):
    """Intercept and slope of y against x weighted by 1/error^2, with their covariance."""
    x, y, error = (np.asarray(item, dtype=float) for item in (x, y, error))
    if x.size < 3:
        raise PelgromError(f"a line fit needs at least 3 points, not {x.size}")
    if np.any(error <= 0):
        raise PelgromError("a line fit needs positive standard errors")
    design = np.column_stack([np.ones_like(x), x])
    weight = 1.0 / error ** 2
    covariance = np.linalg.inv(design.T @ (design * weight[:, None]))
    values = covariance @ (design.T @ (weight * y))
    chi2 = float(np.sum(weight * (y - design @ values) ** 2))
    return values, covariance, chi2


def factor_model(values, names, w, l):
    """sigma = A / sqrt(W L) (1 + a/L) (1 + b/W) (1 + c/(W L)), factors absent taken as zero."""
    parameters = dict(zip(names, values))
    w, l = np.asarray(w, dtype=float), np.asarray(l, dtype=float)
    return (parameters["A"] / np.sqrt(w * l) * (1 + parameters.get("a", 0.0) / l)
            * (1 + parameters.get("b", 0.0) / w) * (1 + parameters.get("c", 0.0) / (w * l)))


def factor_gradient(values, names, w, l):
    parameters = dict(zip(names, values))
    value = factor_model(values, names, w, l)
    terms = {"A": value / parameters["A"],
             "a": value / (l + parameters.get("a", 0.0)),
             "b": value / (w + parameters.get("b", 0.0)),
             "c": value / (w * l + parameters.get("c", 0.0))}
    return np.array([terms[name] for name in names])


@dataclass
class Fit:
    device: str
    names: tuple
    values: np.ndarray
    covariance: np.ndarray
    chi2: float
    points: int

    @property
    def dof(self):
        return self.points - len(self.names)

    def value(self, name):
        return float(self.values[self.names.index(name)]) if name in self.names else 0.0

    def error(self, name):
        if name not in self.names:
            return 0.0
        index = self.names.index(name)
        return float(math.sqrt(self.covariance[index, index]))

    def predict(self, geometry):
        return float(factor_model(self.values, self.names, geometry.w, geometry.l))

    def prediction_error(self, geometry):
        gradient = factor_gradient(self.values, self.names, geometry.w, geometry.l)
        return float(math.sqrt(gradient @ self.covariance @ gradient))


def fit_factors(device, geometries, sigmas, errors, factors=FACTORS):
    """Weighted least squares on sigma with the parameters' covariance."""
    names = ("A",) + tuple(factors)
    w = np.array([item.w for item in geometries])
    l = np.array([item.l for item in geometries])
    sigmas, errors = np.asarray(sigmas, dtype=float), np.asarray(errors, dtype=float)
    if len(geometries) <= len(names):
        raise PelgromError(f"{device}: {len(geometries)} geometries cannot fit {len(names)} parameters")
    if np.any(errors <= 0):
        raise PelgromError(f"{device}: a fit needs positive standard errors")

    # start from the area law
    area = sigmas * np.sqrt(w * l)
    start = np.array([np.average(area, weights=1 / errors ** 2)] + [0.0] * len(factors))

    def solve(start, errors):
        def residuals(values):
            return (factor_model(values, names, w, l) - sigmas) / errors

        result = optimize.least_squares(residuals, start, x_scale="jac", xtol=1e-14, ftol=1e-14,
                                        gtol=1e-14, max_nfev=20000)
        if not result.success:
            raise PelgromError(f"{device}: the factor fit did not converge: {result.message}")
        return result

    # A sample sigma that falls low by chance also gets a small error and so
    # too much weight, which pulls the fit down by about a third of its error.
    # The second pass scales each error to the first pass's sigma instead.
    first = solve(start, errors)
    result = solve(first.x, errors * factor_model(first.x, names, w, l) / sigmas)
    jacobian = result.jac
    try:
        covariance = np.linalg.inv(jacobian.T @ jacobian)
    except np.linalg.LinAlgError:
        raise PelgromError(f"{device}: the factor fit is singular on this grid") from None
    return Fit(device, names, result.x, covariance, float(np.sum(result.fun ** 2)), len(geometries))


def fit_plain(geometries, sigmas, errors):
    """The plain Pelgrom line sigma^2 = B + A^2 / (W L), weighted, with residuals on sigma."""
    sigmas, errors = np.asarray(sigmas, dtype=float), np.asarray(errors, dtype=float)
    x = np.array([1.0 / item.area for item in geometries])
    values, covariance, chi2 = weighted_line(x, sigmas ** 2, 2 * sigmas * errors)
    predicted = np.sqrt(np.clip(values[0] + values[1] * x, 0.0, None))
    return {"intercept": float(values[0]), "intercept_error": float(math.sqrt(covariance[0, 0])),
            "slope": float(values[1]), "slope_error": float(math.sqrt(covariance[1, 1])),
            "area": float(math.sqrt(values[1])) if values[1] > 0 else float("nan"),
            "chi2": chi2, "points": len(geometries),
            "residuals": [float(item) for item in predicted / sigmas - 1]}


def fit_length(widths, sigmas, errors):
    """sigma(L)^2 = B + A_L^2 / W, weighted; A_L^2 with its standard error."""
    sigmas, errors = np.asarray(sigmas, dtype=float), np.asarray(errors, dtype=float)
    x = 1.0 / np.asarray(widths, dtype=float)
    values, covariance, chi2 = weighted_line(x, sigmas ** 2, 2 * sigmas * errors)
    slope, slope_error = float(values[1]), float(math.sqrt(covariance[1, 1]))
    return {"intercept": float(values[0]), "intercept_error": float(math.sqrt(covariance[0, 0])),
            "slope": slope, "slope_error": slope_error,
            "length": math.sqrt(slope) if slope > 0 else 0.0,
            "zero": abs(slope) <= 2 * slope_error, "chi2": chi2, "points": int(x.size)}


def fit_alpha(vth, ion, vdd):
    """Slope of ln(Ion) against ln(Vdd - Vth) with its standard error."""
    vth, ion = np.asarray(vth, dtype=float), np.asarray(ion, dtype=float)
    if np.any(vth >= vdd) or np.any(ion <= 0):
        raise PelgromError("the alpha fit needs Vth below Vdd and a positive Ion")
    x, y = np.log(vdd - vth), np.log(ion)
    if x.size < 3 or np.ptp(x) == 0:
        raise PelgromError("the alpha fit needs at least 3 distinct thresholds")
    slope, intercept = np.polyfit(x, y, 1)
    residual = y - (slope * x + intercept)
    spread = np.sum((x - x.mean()) ** 2)
    error = math.sqrt(np.sum(residual ** 2) / (x.size - 2) / spread)
    return float(slope), float(error)


def holdout_error(predicted, measured):
    if not measured > 0:
        raise PelgromError(f"a held-out sigma must be positive, not {measured}")
    return predicted / measured - 1


def within_bound(predicted, measured, bound=BOUND):
    return abs(holdout_error(predicted, measured)) <= bound


def halves_correlation(values):
    """Correlation between the first and second half of the instances, and 3/sqrt(N)."""
    values = np.asarray(values, dtype=float)
    half = values.size // 2
    if half < 3:
        raise PelgromError("the halves correlation needs at least 6 instances")
    return float(np.corrcoef(values[:half], values[half:2 * half])[0, 1]), 3 / math.sqrt(values.size)


def residual_spread(values, covariate):
    """Sigma of values after removing a quadratic in covariate, and its standard error."""
    values, covariate = np.asarray(values, dtype=float), np.asarray(covariate, dtype=float)
    if np.ptp(covariate) == 0:
        return sigma(values)
    centred = (covariate - covariate.mean()) / np.ptp(covariate)
    residual = values - np.polyval(np.polyfit(centred, values, 2), centred)
    value = float(math.sqrt(np.sum(residual ** 2) / (values.size - 3)))
    return value, value / math.sqrt(2 * (values.size - 3))


# decks


def deck_seed(*parts):
    """A fixed ngspice seed from the run's seed and the deck's identity."""
    text = "|".join(str(part) for part in parts)
    return 1 + int.from_bytes(hashlib.sha256(text.encode()).digest()[:4], "big") % 2_000_000_000


@dataclass
class Context:
    kit: object
    corner: object
    build: Path
    seed: int
    workers: int = 2
    timings: list = field(default_factory=list)

    def models(self, mode):
        return kits.trimmed_models(self.kit, self.corner.name, self.build, mode)

    def bin_models(self, mode, name, geometry):
        return devs.bin_models(self.kit, self.corner.name, self.build, mode, name, geometry)

    def find_bin(self, name, geometry):
        return devs.find_bin(self.kit, self.corner.process, name, geometry)

    def seed_of(self, *parts):
        return deck_seed(self.seed, self.corner.name, *parts)


def sweep(device, vdd, low, high):
    """Gate sweep over |Vgs| from low to high on the 5 mV lattice, within 0 to Vdd."""
    low = max(0.0, math.floor(round(low / STEP, 9)) * STEP)
    high = min(vdd, math.ceil(round(high / STEP, 9)) * STEP)
    if high - low < 2 * STEP:
        raise PelgromError(f"empty gate sweep from {low:g} to {high:g} V")
    sign = device.polarity
    return {"start": number(sign * low), "stop": number(sign * high), "step": number(sign * STEP)}


def readouts(device, geometry, context, terms=False):
    """Per-instance queries of the drawn mismatch."""
    if device.name != kits.SPECIAL_DEVICE:
        return {"delvto": f"@m.xINDEX.{device.instance}[delvto]"}
    if not terms:
        return {}
    card = context.find_bin(device.name, geometry).model
    return {term: f"@xINDEX:{card}[{term}]" for term in SPECIAL_TERMS}


def array_job(context, name, device, geometries, models, seed, window, currents=False,
              capacitance=False, queries=None, playback=None, title=None):
    sign = device.polarity
    instances = [{"index": index, "w": number(item.w), "l": number(item.l), "nf": item.nf,
                  "current": number(sign * CURRENT * item.w / item.l)}
                 for index, item in enumerate(geometries)]
    queries = queries or {}
    deck = DECKS.get_template("array.sp.j2").render(
        title=title or name, models=models, playback=playback, seed=seed,
        temp=number(context.corner.temp), drain=number(sign * DRAIN), sweep=window,
        instances=instances, device=device.name, inner=device.instance,
        supply=number(sign * context.corner.vdd), frequency=number(FREQUENCY),
        currents=currents, capacitance=capacitance, readouts=queries)
    count = len(geometries)
    expect = [f"vth_{index}" for index in range(count)]
    for flag, key in ((currents, "ion"), (capacitance, "cgc")):
        if flag:
            expect += [f"{key}_{index}" for index in range(count)]
    for key in queries:
        expect += [f"{key}_{index}" for index in range(count)]
    return Job(name, deck, expect)


def samples(result, device, count, keys):
    """Arrays of one deck's results: |Vth|, |Ion| and the rest as printed."""
    table = {}
    for key in keys:
        values = np.array([result[f"{key}_{index}"] for index in range(count)], dtype=float)
        if key == "vth":
            values = device.polarity * values
        elif key == "ion":
            values = np.abs(values)
        table[key] = values
    return table


def run(context, label, jobs):
    """Run a stage's decks through vela.spice and record its wall time and cache hits."""
    if not jobs:
        return []
    cached = sum((context.build / "cache" / f"{spice.cache_key(job.deck)}.json").exists()
                 for job in jobs)
    started = time.time()
    results = spice.run_jobs(jobs, context.build, workers=context.workers)
    wall = time.time() - started
    context.timings.append({"stage": label, "decks": len(jobs), "cached": cached, "wall": wall,
                            "workers": context.workers})
    print(f"pelgrom {label}: {len(jobs)} decks ({cached} cached) in {wall:.1f} s")
    return results


def length_partner(context, name, geometry):
    """The same device LENGTH_STEP longer, or shorter where that leaves its bin."""
    card = context.find_bin(name, geometry).model
    for length in (geometry.l + LENGTH_STEP, geometry.l - LENGTH_STEP):
        partner = devs.Geometry(geometry.w, round(length, 6), geometry.nf)
        try:
            if context.find_bin(name, partner).model == card:
                return partner
        except devs.DeviceError:
            continue
    raise PelgromError(f"{name} {geometry.label()}: no length step stays inside its bin")


# stages


def nominal_stage(context, geometries):
    """One deck a device with one instance per geometry and its length partner, no switch."""
    jobs, layout = [], []
    for name, items in geometries.items():
        device = devs.device(name)
        instances = []
        for item in items:
            instances += [item, length_partner(context, name, item)]
        window = sweep(device, context.corner.vdd, 0.0, context.corner.vdd)
        jobs.append(array_job(context, f"pelgrom-{device.short}-nominal", device, instances,
                              context.models("nominal"), context.seed_of("nominal", name), window,
                              currents=True, capacitance=True))
        layout.append((name, items, instances))
    table = {}
    for (name, items, instances), result in zip(layout, run(context, "nominal", jobs)):
        device = devs.device(name)
        values = samples(result, device, len(instances), ("vth", "ion", "cgc"))
        for index, item in enumerate(items):
            partner = instances[2 * index + 1]
            slope = ((values["cgc"][2 * index + 1] - values["cgc"][2 * index])
                     / (partner.l - item.l))
            if not slope > 0:
                raise PelgromError(f"{name} {item.label()}: gate capacitance does not grow with L")
            table[(name, item)] = {"vth": float(values["vth"][2 * index]),
                                   "ion": float(values["ion"][2 * index]),
                                   "cgc": float(values["cgc"][2 * index]),
                                   "dcdl": float(slope)}
    return table


def die_stage(context, fitted, dies):
    """Correlated spread: each die draws the process parameters once for all its instances."""
    if dies == 0:
        return {}
    if context.corner.process != "tt":
        raise PelgromError(f"the kit's process section mc is defined on the tt parameters only; "
                           f"run the correlated split at tt_025C_1v80 or pass --dies 0 at "
                           f"{context.corner.name}")
    names = [name for _, name, _ in devs.process_parameters(context.kit, context.corner.process)]
    draws = []
    for index in range(dies):
        seed = context.seed_of("die", index)
        deck = DECKS.get_template("array_die.sp.j2").render(
            tag=index, corner=context.corner.name, models=context.models("process"), seed=seed,
            names=names)
        draws.append(Job(f"pelgrom-die-{index}", deck, [f"die_{name}" for name in names]))
    values = run(context, "die draws", draws)

    jobs, layout = [], []
    for index, drawn in enumerate(values):
        models = devs.die_models(context.kit, context.corner.name, context.build,
                                 {name: drawn[f"die_{name}"] for name in names},
                                 f"{context.seed_of('die', index)}")
        for name, items in fitted.items():
            device = devs.device(name)
            window = sweep(device, context.corner.vdd, 0.0, context.corner.vdd)
            jobs.append(array_job(context, f"pelgrom-{device.short}-die-{index}", device, items,
                                  models, context.seed_of("die deck", name, index), window,
                                  currents=True, capacitance=True))
            layout.append((name, items))
    table = {}
    for (name, items), result in zip(layout, run(context, "die decks", jobs)):
        device = devs.device(name)
        values = samples(result, device, len(items), ("vth", "ion", "cgc"))
        for position, item in enumerate(items):
            rows = table.setdefault((name, item), {"vth": [], "ion": [], "cgc": []})
            for key in rows:
                rows[key].append(float(values[key][position]))
    return {key: {name: np.array(rows) for name, rows in value.items()}
            for key, value in table.items()}


def fit_stage(context, fitted, nominal, count):
    """Uncorrelated spread: count instances a geometry under the mismatch switch."""
    jobs, layout = [], []
    for name, items in fitted.items():
        device = devs.device(name)
        for item in items:
            centre = nominal[(name, item)]["vth"]
            window = sweep(device, context.corner.vdd, centre - FIT_WINDOW, centre + FIT_WINDOW)
            queries = readouts(device, item, context)
            jobs.append(array_job(context, f"pelgrom-{device.short}-fit-{item.key()}", device,
                                  [item] * count, context.bin_models("mismatch", name, item),
                                  context.seed_of("fit", name, item.key()), window,
                                  currents=True, capacitance=True, queries=queries))
            layout.append((name, item, ("vth", "ion", "cgc") + tuple(queries)))
    table = {}
    for (name, item, keys), result in zip(layout, run(context, "fit decks", jobs)):
        table[(name, item)] = samples(result, devs.device(name), count, keys)
    return table


def shipped_stage(context, fitted, nominal, count):
    """The kit's process section as ngspice runs it, without freezing the draws."""
    if context.corner.process != "tt":
        return {}
    jobs, layout = [], []
    for name, items in fitted.items():
        device = devs.device(name)
        item = min(items, key=lambda geometry: geometry.area)
        centre = nominal[(name, item)]["vth"]
        window = sweep(device, context.corner.vdd, centre - FIT_WINDOW, centre + FIT_WINDOW)
        jobs.append(array_job(context, f"pelgrom-{device.short}-shipped-{item.key()}", device,
                              [item] * count, context.bin_models("process", name, item),
                              context.seed_of("shipped", name, item.key()), window))
        layout.append((name, item))
    table = {}
    for (name, item), result in zip(layout, run(context, "process section as shipped", jobs)):
        table[(name, item)] = samples(result, devs.device(name), count, ("vth",))["vth"]
    return table


def predicted_window(context, device, centre, predicted):
    half = max(WINDOW_FLOOR, WINDOW_SIGMAS * predicted)
    return sweep(device, context.corner.vdd, centre - half, centre + half)


def formula(fit):
    return (f"{{{number(fit.value('A'))}/sqrt(w*l)*(1+{number(fit.value('a'))}/l)"
            f"*(1+{number(fit.value('b'))}/w)*(1+{number(fit.value('c'))}/(w*l))}}")


def write_playback(path, analysis, context):
    """The fitted mismatch as a SPICE include: a threshold and a delvto function a device."""
    lines = [f"* mismatch fitted by vela pelgrom, {context.kit.name} {context.corner.name}, "
             f"seed {context.seed}",
             "* sigma in volts of a device of total width w and length l in um"]
    for name, item in analysis.items():
        short = devs.device(name).short
        lines.append(f".func vela_sigma_vth_{short}(w, l) {formula(item['fit'])}")
        if item["delvto_fit"] is None:
            lines.append(f"* {short} draws no delvto; its delvto function is the threshold fit")
        lines.append(f".func {playback_function(name)}(w, l) "
                     f"{formula(item['delvto_fit'] or item['fit'])}")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


def playback_function(name):
    return f"vela_sigma_delvto_{devs.device(name).short}"


def check_stage(context, holdout, fits, nominal, include):
    """Fresh kit arrays and playback arrays at every held-out geometry."""
    jobs, layout = [], []
    for name, items in holdout.items():
        device = devs.device(name)
        for item in items:
            predicted = fits[name].predict(item)
            window = predicted_window(context, device, nominal[(name, item)]["vth"], predicted)
            jobs.append(array_job(context, f"pelgrom-{device.short}-holdout-{item.key()}", device,
                                  [item] * HOLDOUT_COUNT, context.bin_models("mismatch", name, item),
                                  context.seed_of("holdout", name, item.key()), window))
            layout.append((name, item, "kit", ("vth",)))
            playback = {"include": include, "function": playback_function(name)}
            queries = {"delvto": f"@m.xINDEX.{device.instance}[delvto]"}
            jobs.append(array_job(context, f"pelgrom-{device.short}-playback-{item.key()}", device,
                                  [item] * HOLDOUT_COUNT, context.bin_models("nominal", name, item),
                                  context.seed_of("playback", name, item.key()), window,
                                  queries=queries, playback=playback))
            layout.append((name, item, "playback", ("vth", "delvto")))
    table = {}
    for (name, item, kind, keys), result in zip(layout, run(context, "held-out checks", jobs)):
        table.setdefault((name, item), {})[kind] = samples(result, devs.device(name),
                                                           HOLDOUT_COUNT, keys)
    return table


def kit_stage(context, geometries, fits, nominal):
    """The kit's own sigmas at the cells' geometries from ten decks of 1000 instances."""
    jobs, layout = [], []
    for name, items in geometries.items():
        device = devs.device(name)
        for item in items:
            predicted = fits[name].predict(item)
            window = predicted_window(context, device, nominal[(name, item)]["vth"], predicted)
            queries = readouts(device, item, context, terms=True)
            for index in range(KIT_DECKS):
                jobs.append(array_job(context, f"pelgrom-{device.short}-kit-{item.key()}-{index}",
                                      device, [item] * KIT_COUNT,
                                      context.bin_models("mismatch", name, item),
                                      context.seed_of("kit", name, item.key(), index), window,
                                      queries=queries))
                layout.append((name, item, ("vth",) + tuple(queries)))
    table = {}
    for (name, item, keys), result in zip(layout, run(context, "kit sigmas", jobs)):
        values = samples(result, devs.device(name), KIT_COUNT, keys)
        rows = table.setdefault((name, item), {key: [] for key in keys})
        for key in keys:
            rows[key].append(values[key])
    return {key: {name: np.concatenate(parts) for name, parts in value.items()}
            for key, value in table.items()}


# analysis


def analyse(context, fitted, nominal, dies, fit_samples, shipped):
    """Per device: the factor fit, the plain line, the length fit, alpha and the split."""
    vdd = context.corner.vdd
    analysis = {}
    for name, items in fitted.items():
        rows = []
        for item in items:
            values = fit_samples[(name, item)]
            dcdl = nominal[(name, item)]["dcdl"]
            vth_sigma, vth_error = sigma(values["vth"])
            length_raw = sigma(values["cgc"] / dcdl)
            length_free = residual_spread(values["cgc"] / dcdl, values["vth"])
            alpha, alpha_error = fit_alpha(values["vth"], values["ion"], vdd)
            row = {"geometry": item, "vth": vth_sigma, "vth_error": vth_error,
                   "ion": sigma(values["ion"] / values["ion"].mean())[0],
                   "length": length_raw[0], "length_error": length_raw[1],
                   "length_free": length_free[0], "length_free_error": length_free[1],
                   "alpha": alpha, "alpha_error": alpha_error, "count": values["vth"].size,
                   "mean_vth": float(values["vth"].mean())}
            if "delvto" in values:
                row["delvto"] = sigma(values["delvto"])[0]
                row["slope"] = float(np.polyfit(device_shift(values["delvto"], name),
                                                values["vth"], 1)[0])
            if (name, item) in dies:
                die = dies[(name, item)]
                row["die_count"] = die["vth"].size
                row["die_vth"] = sigma(die["vth"])[0]
                row["die_ion"] = sigma(die["ion"] / die["ion"].mean())[0]
                row["die_length"] = sigma(die["cgc"] / dcdl)[0]
                row["die_length_free"] = residual_spread(die["cgc"] / dcdl, die["vth"])[0]
            rows.append(row)
        geometries = [row["geometry"] for row in rows]
        sigmas = [row["vth"] for row in rows]
        errors = [row["vth_error"] for row in rows]
        fit = fit_factors(name, geometries, sigmas, errors, FITTED_FACTORS[name])
        plain = fit_plain(geometries, sigmas, errors)
        for row, residual in zip(rows, plain["residuals"]):
            row["plain_residual"] = residual
            row["factor_residual"] = fit.predict(row["geometry"]) / row["vth"] - 1
        length = fit_length([row["geometry"].w for row in rows],
                            [row["length_free"] for row in rows],
                            [row["length_free_error"] for row in rows])
        length_raw = fit_length([row["geometry"].w for row in rows],
                                [row["length"] for row in rows],
                                [row["length_error"] for row in rows])
        alphas = np.array([row["alpha"] for row in rows])
        shipped_row = None
        for (device_name, item), values in shipped.items():
            if device_name == name:
                shipped_row = {"geometry": item, "within": sigma(values)[0],
                               "count": values.size,
                               "dies": sigma(dies[(name, item)]["vth"])[0] if (name, item) in dies
                               else None}
        delvto_fit = None
        if all("delvto" in fit_samples[(name, item)] for item in items):
            drawn = [sigma(fit_samples[(name, item)]["delvto"]) for item in items]
            delvto_fit = fit_factors(name, geometries, [value for value, _ in drawn],
                                     [error for _, error in drawn], FITTED_FACTORS[name])
        analysis[name] = {"rows": rows, "fit": fit, "delvto_fit": delvto_fit, "plain": plain,
                          "length": length,
                          "length_raw": length_raw, "shipped": shipped_row,
                          "alpha": float(np.median(alphas)),
                          "alpha_range": (float(alphas.min()), float(alphas.max()))}
    return analysis


def device_shift(delvto, name):
    """A drawn delvto as a threshold-magnitude shift: positive delvto lowers a pfet's |Vth|."""
    return devs.device(name).polarity * np.asarray(delvto, dtype=float)


def check_rows(holdout, analysis, checks):
    rows = []
    for name, items in holdout.items():
        fit = analysis[name]["fit"]
        drawn = analysis[name]["delvto_fit"] or fit
        for item in items:
            kit_values = checks[(name, item)]["kit"]
            playback = checks[(name, item)]["playback"]
            measured, measured_error = sigma(kit_values["vth"])
            played, played_error = sigma(playback["vth"])
            predicted = fit.predict(item)
            correlation, limit = halves_correlation(kit_values["vth"])
            rows.append({"device": name, "geometry": item, "predicted": predicted,
                         "prediction_error": fit.prediction_error(item),
                         "measured": measured, "measured_error": measured_error,
                         "error": holdout_error(predicted, measured),
                         "passed": within_bound(predicted, measured),
                         "playback": played, "playback_error": played_error,
                         "playback_delvto": sigma(playback["delvto"])[0],
                         "include_delvto": drawn.predict(item),
                         "playback_against_fit": holdout_error(played, predicted),
                         "playback_passed": within_bound(played, predicted),
                         "playback_against_kit": holdout_error(played, measured),
                         "halves": correlation, "halves_limit": limit})
    return rows


def kit_rows(geometries, kit_samples, cells_of):
    rows = []
    for name, items in sorted(geometries.items()):
        for item in sorted(items, key=lambda geometry: (geometry.w, geometry.l, geometry.nf)):
            values = kit_samples[(name, item)]
            row = {"device": name, "w": item.w, "l": item.l, "nf": item.nf,
                   "cells": cells_of[name][item], "count": int(values["vth"].size)}
            row["sigma_vth"], row["sigma_vth_error"] = sigma(values["vth"])
            for key in ("delvto",) + SPECIAL_TERMS:
                if key in values:
                    row[f"sigma_{key}"], row[f"sigma_{key}_error"] = sigma(values[key])
            rows.append(row)
    return rows


# report


def relative(path):
    try:
        return Path(path).resolve().relative_to(Path.cwd())
    except ValueError:
        return Path(path)


def plot(path, name, analysis, checks):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    rows = analysis["rows"]
    fit, plain = analysis["fit"], analysis["plain"]
    x = np.array([1 / math.sqrt(row["geometry"].area) for row in rows])
    figure, axes = plt.subplots(figsize=(6.4, 4.6))
    axes.errorbar(x, [row["vth"] * 1e3 for row in rows], [row["vth_error"] * 1e3 for row in rows],
                  fmt="o", color="black", markersize=4, label="fit geometries")
    axes.plot(x, [fit.predict(row["geometry"]) * 1e3 for row in rows], "x", color="tab:blue",
              label="factor fit at each geometry")
    line = np.linspace(0, x.max() * 1.05, 200)
    axes.plot(line, np.sqrt(np.clip(plain["intercept"] + plain["slope"] * line ** 2, 0, None)) * 1e3,
              color="tab:orange", label="plain Pelgrom line")
    held = [row for row in checks if row["device"] == name]
    if held:
        hx = [1 / math.sqrt(row["geometry"].area) for row in held]
        axes.errorbar(hx, [row["measured"] * 1e3 for row in held],
                      [row["measured_error"] * 1e3 for row in held], fmt="s", color="tab:red",
                      markersize=5, label="held out, 1000 instances")
        axes.plot(hx, [row["predicted"] * 1e3 for row in held], "D", markerfacecolor="none",
                  color="tab:red", label="factor fit at held-out")
    axes.set_xlabel("1 / sqrt(W L)  (1/um)")
    axes.set_ylabel("sigma(Vth)  (mV)")
    axes.set_title(name)
    axes.set_xlim(left=0)
    axes.set_ylim(bottom=0)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    plt.close(figure)
    return path


def millivolts(value):
    return f"{value * 1e3:.2f}"


def write_report(path, context, command, analysis, checks, kits_table, grid, count, dies, plots,
                 kit_file):
    lines = ["# Device variation (vela pelgrom)", "",
             f"Command: `{command}`", "",
             f"Commit: {revision.working_tree()}. Corner {context.corner.name}, seed {context.seed}, "
             f"{context.workers} parallel ngspice runs, {grid} geometry grid, {count} instances "
             f"a fit deck, {dies} die samples.", ""]

    # method
    lines += [
        "## Method", "",
        "Each deck is an array of instances of one device and geometry that share gate and "
        "source, each with its own drain source. A 5 mV DC sweep of the gate at |Vds| = 50 mV "
        "gives the constant-current threshold at 100 nA x W/L, an operating point at "
        "|Vgs| = |Vds| = Vdd gives Ion, and a 1 MHz AC run at Vgs = Vdd, Vds = 0 gives the "
        "gate-to-channel capacitance of each instance. A length change is the capacitance change "
        "divided by dC/dL, taken from the nominal deck at L and at L plus or minus 10 nm inside "
        "the same bin.", "",
        "| Part | Source | Deck |", "|---|---|---|",
        "| nominal | corner section, no switch | one deck a device, one instance a geometry |",
        "| correlated | process switch of section mc, drawn once a die | one deck a device and die, "
        "one instance a geometry; spread across dies |",
        "| uncorrelated | mismatch switch of section tt_mm | one deck a geometry; spread across "
        "its instances |", "",
        "ngspice draws a `.param` that holds AGAUSS anew wherever it is used, so the process "
        "section as shipped gives every instance its own process sample. Each die deck therefore "
        "takes the process parameters from a separate draw deck (one `.csparam` reference each, "
        "one draw) and writes them as plain numbers into its own copy of the parameter files.", ""]
    shipped = [(name, item["shipped"]) for name, item in analysis.items() if item["shipped"]]
    if shipped:
        lines += ["| Device | Geometry | sigma(Vth) within one deck, section mc as shipped (mV) | "
                  "sigma(Vth) across dies, drawn once a die (mV) |", "|---|---|---|---|"]
        for name, row in shipped:
            dies_text = millivolts(row["dies"]) if row["dies"] is not None else "not run"
            lines.append(f"| {name} | {row['geometry'].label()} | {millivolts(row['within'])} "
                         f"({row['count']} instances) | {dies_text} |")
        lines.append("")

    # coefficients
    lines += ["## Fitted threshold mismatch", "",
              "sigma(Vth) = A_vt / sqrt(W L) x (1 + a/L)(1 + b/W)(1 + c/(W L)), W and L in um, "
              "fitted on sigma by least squares weighted by each sample sigma's standard error "
              "sigma / sqrt(2 (n - 1)). The errors are one standard error from the fit's "
              "covariance.", "",
              "| Device | A_vt (mV um) | a (um) | b (um) | c (um2) | chi2 / dof | "
              "plain line A_vt (mV um) | plain line intercept (mV2) |",
              "|---|---|---|---|---|---|---|---|"]
    for name, item in analysis.items():
        fit, plain = item["fit"], item["plain"]

        def term(key):
            if key not in fit.names:
                return "not fitted"
            return f"{fit.value(key):.4f} +- {fit.error(key):.4f}"

        lines.append(
            f"| {name} | {fit.value('A') * 1e3:.3f} +- {fit.error('A') * 1e3:.3f} | {term('a')} | "
            f"{term('b')} | {term('c')} | {fit.chi2:.1f} / {fit.dof} | "
            f"{plain['area'] * 1e3:.3f} | {plain['intercept'] * 1e6:.2f} +- "
            f"{plain['intercept_error'] * 1e6:.2f} |")
    lines += ["", "The same form fitted to the sigma of each instance's drawn delvto, the parameter "
              "that the sensitivity path shifts and the playback draws:", "",
              "| Device | A (mV um) | a (um) | b (um) | c (um2) | chi2 / dof |",
              "|---|---|---|---|---|---|"]
    for name, item in analysis.items():
        fit = item["delvto_fit"]
        if fit is None:
            lines.append(f"| {name} | draws no delvto | | | | |")
            continue
        lines.append(f"| {name} | {fit.value('A') * 1e3:.3f} +- {fit.error('A') * 1e3:.3f} | "
                     + " | ".join(f"{fit.value(key):.4f} +- {fit.error(key):.4f}"
                                  for key in FACTORS) + f" | {fit.chi2:.1f} / {fit.dof} |")
    lines += ["", "A threshold follows its delvto with the slope in the dVth/ddelvto column of the "
              "split below; where that slope is not 1 the two fits differ.", ""]
    lines += [f"{kits.SPECIAL_DEVICE} is fitted with its area term only: its bins hold W/nf "
              "from 0.36 to 0.42 um and L from 0.15 to 0.18 um, which cannot separate three "
              "geometry factors. The sensitivity path shifts its three kit terms (vth0, voff, "
              "toxe) separately at their own sigmas, listed under the kit's own sigmas below.", ""]

    # held-out
    lines += ["## Held-out geometries", "",
              f"Each held-out geometry gets a fresh array of {HOLDOUT_COUNT} instances with its "
              "own seed under the kit's mismatch, and the fit's prediction must lie within "
              f"{BOUND:.0%} of its sigma(Vth). The playback array runs the same geometry under "
              "nominal models, each instance's delvto shifted by AGAUSS of the fitted delvto sigma "
              f"from the written include, and its sigma(Vth) must lie within {BOUND:.0%} of the "
              "prediction.", ""]
    if checks:
        widths = [math.hypot(row["measured_error"] / row["measured"],
                             row["prediction_error"] / row["predicted"]) for row in checks]
        width = float(np.median(widths))
        chance = [2 * stats.norm.sf(BOUND / item) for item in widths]
        whole = 1 - float(np.prod([1 - item for item in chance]))
        lines += [f"A {HOLDOUT_COUNT}-sample sigma has a standard error of "
                  f"{1 / math.sqrt(2 * (HOLDOUT_COUNT - 1)):.1%}; with the fit's own prediction "
                  f"error the median combined standard error is {width:.1%}, so the bound is about "
                  f"{BOUND / width:.1f} standard errors wide and a correct fit misses it at one "
                  f"geometry or more of the {len(checks)} with a probability of about {whole:.1%}.",
                  "",
                  f"| Device | Geometry | fit (mV) | {HOLDOUT_COUNT} instances (mV) | error | result | "
                  "playback (mV) | playback against fit | playback against kit | "
                  "playback delvto drawn / include (mV) | halves r |",
                  "|---|---|---|---|---|---|---|---|---|---|---|"]
        for row in checks:
            lines.append(
                f"| {row['device']} | {row['geometry'].label()} | {millivolts(row['predicted'])} "
                f"+- {millivolts(row['prediction_error'])} | {millivolts(row['measured'])} +- "
                f"{millivolts(row['measured_error'])} | {row['error']:+.1%} | "
                f"{'pass' if row['passed'] else 'MISS'} | {millivolts(row['playback'])} | "
                f"{row['playback_against_fit']:+.1%} "
                f"{'pass' if row['playback_passed'] else 'MISS'} | "
                f"{row['playback_against_kit']:+.1%} | {millivolts(row['playback_delvto'])} / "
                f"{millivolts(row['include_delvto'])} | {row['halves']:+.3f} |")
        lines += ["", "The halves r column is the correlation between the thresholds of the "
                  f"first and second {HOLDOUT_COUNT // 2} instances, for reading only; its "
                  f"3/sqrt(N) limit is {checks[0]['halves_limit']:.3f}.", ""]

    # split
    lines += ["## Split of the variation", "",
              "Nominal values from the nominal deck; correlated sigma across die samples; "
              "uncorrelated sigma across the instances of one fit deck. sigma(Ion) is relative. "
              "The length columns give the capacitance length spread as measured and, after "
              "`|`, with a quadratic in the instance's own threshold removed. "
              "Residuals are of the factor fit and of the plain line, on sigma. Alpha is the "
              "slope of ln(Ion) against ln(Vdd - Vth) over the instances of the fit deck, and "
              "dVth/ddelvto the slope of each instance's threshold against its drawn delvto.", ""]
    for name, item in analysis.items():
        lines += [f"### {name}", "",
                  "| W/L (um) | Vth (mV) | Ion (uA) | sigma Vth corr. (mV) | sigma Vth unc. (mV) | "
                  "sigma Ion corr. | sigma Ion unc. | sigma L corr. (pm) | sigma L unc. (pm) | "
                  "residual factor / plain | alpha | dVth/ddelvto |",
                  "|---|---|---|---|---|---|---|---|---|---|---|---|"]
        for row in item["rows"]:
            nominal_row = row["nominal"]
            corr = ("not run", "not run", "not run")
            if "die_vth" in row:
                corr = (millivolts(row["die_vth"]), f"{row['die_ion']:.2%}",
                        f"{row['die_length'] * 1e6:.1f} \\| {row['die_length_free'] * 1e6:.1f}")
            slope = f"{row['slope']:.3f}" if "slope" in row else ""
            lines.append(
                f"| {row['geometry'].label()} | {nominal_row['vth'] * 1e3:.1f} | "
                f"{nominal_row['ion'] * 1e6:.1f} | {corr[0]} | {millivolts(row['vth'])} | "
                f"{corr[1]} | {row['ion']:.2%} | {corr[2]} | {row['length'] * 1e6:.1f} \\| "
                f"{row['length_free'] * 1e6:.1f} | {row['factor_residual']:+.1%} / "
                f"{row['plain_residual']:+.1%} | {row['alpha']:.3f} | {slope} |")
        length, raw = item["length"], item["length_raw"]
        residual = max(row["length_free"] for row in item["rows"])
        correlated = [row["die_length"] for row in item["rows"] if "die_length" in row]
        raw_word = "consistent" if raw["zero"] else "not consistent"
        lines += ["",
                  f"sigma(L)^2 against 1/W from the capacitance as measured: A_L^2 = "
                  f"{raw['slope'] * 1e6:.3g} +- {raw['slope_error'] * 1e6:.2g} nm2 um "
                  f"(A_L = {raw['length'] * 1e3:.3g} nm um^0.5), {raw_word} with zero at two "
                  "standard errors. " + LENGTH_NOTES.get(name, LENGTH_NOTE).format(
                      residual=residual * 1e6, free=length["slope"] * 1e6,
                      free_error=length["slope_error"] * 1e6,
                      correlated=max(correlated) * 1e6 if correlated else float("nan")), "",
                  f"Alpha, median over the geometries: {item['alpha']:.3f} (range "
                  f"{item['alpha_range'][0]:.3f} to {item['alpha_range'][1]:.3f}), beside the "
                  f"{ALPHA_REFERENCE} of equation (1) of "
                  "A Wide Range Spatial Frequency Analysis of Intra-Die Variations with 4-mm "
                  "4000 x 1 Transistor Arrays in 90nm CMOS (section III), as a comparison only.",
                  "", f"![{name}]({plots[name].name})", ""]

    # kit sigmas
    if kits_table:
        lines += ["## The kit's own sigmas at the cells' geometries", "",
                  f"{KIT_DECKS} decks of {KIT_COUNT} instances with their own seeds at each distinct "
                  "geometry of the extracted cells. delvto is the drawn instance parameter of "
                  "nfet_01v8 and pfet_01v8_hvt; vth0, voff and toxe are the drawn parameters of the "
                  f"special nfet's model card in use. The values are stored in {kit_file} for the "
                  "Monte Carlo control variate.", "",
                  "| Device | W/L (um) | cells | sigma Vth (mV) | sigma delvto (mV) | "
                  "sigma vth0 (mV) | sigma voff (mV) | sigma toxe (pm) |",
                  "|---|---|---|---|---|---|---|---|"]
        for row in kits_table:
            def cell(key, scale, digits):
                if f"sigma_{key}" not in row:
                    return ""
                return f"{row[f'sigma_{key}'] * scale:.{digits}f}"
            geometry = devs.Geometry(row["w"], row["l"], row["nf"])
            lines.append(f"| {row['device']} | {geometry.label()} | {len(row['cells'])} | "
                         f"{row['sigma_vth'] * 1e3:.2f} +- {row['sigma_vth_error'] * 1e3:.2f} | "
                         f"{cell('delvto', 1e3, 2)} | {cell('vth0', 1e3, 2)} | "
                         f"{cell('voff', 1e3, 2)} | {cell('toxe', 1e12, 2)} |")
        lines.append("")

    # cost
    lines += ["## Cost", "",
              f"Wall times with {context.workers} parallel ngspice runs on a machine shared with "
              "other runs; a cached deck is read from the result cache. The last column is wall "
              "time times parallel runs over the decks simulated, an upper bound on the "
              "core-seconds a deck.", "",
              "| Stage | decks | cached | wall (s) | core-s a deck |", "|---|---|---|---|---|"]
    for row in context.timings:
        simulated = row["decks"] - row["cached"]
        share = (f"{row['wall'] * row['workers'] / simulated:.2f}"
                 if simulated and row["stage"] != "total" else "")
        lines.append(f"| {row['stage']} | {row['decks']} | {row['cached']} | {row['wall']:.1f} | "
                     f"{share} |")
    lines.append("")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines))
    return path


# command


def add_arguments(parser):
    parser.add_argument("--device", action="append", default=[],
                        help="device to fit, repeatable; the cells' devices are always added")
    parser.add_argument("--seed", type=int, required=True)
    parser.add_argument("--mc", type=int, default=200, help="instances a fit deck")
    parser.add_argument("--dies", type=int, help="die samples for the correlated part "
                        "(default: --mc; 0 leaves it out)")
    parser.add_argument("--grid", default="full", choices=GRIDS)
    parser.add_argument("--grid-file", default=str(GRID_FILE))
    parser.add_argument("--holdout-file", default=str(HOLDOUT_FILE))
    parser.add_argument("--cells", default=str(CELL_LIST), help="cell list for the kit sigmas")
    parser.add_argument("--cell", action="append", default=[],
                        help="a cell for the kit sigmas instead of --cells, repeatable")
    parser.add_argument("--extracted", default=str(EXTRACTED))
    parser.add_argument("--corner", default="tt_025C_1v80")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--report", default=str(REPORT))
    parser.set_defaults(run=command_pelgrom)


def command_line(arguments):
    """The command as run, with every option that differs from its default."""
    words = ["vela pelgrom"] + [f"--device {name}" for name in arguments.device]
    words += [f"--seed {arguments.seed}", f"--mc {arguments.mc}"]
    defaults = {"dies": None, "grid": "full", "grid_file": str(GRID_FILE),
                "holdout_file": str(HOLDOUT_FILE), "cells": str(CELL_LIST),
                "extracted": str(EXTRACTED), "corner": "tt_025C_1v80", "jobs": 2,
                "report": str(REPORT)}
    for key, default in defaults.items():
        value = getattr(arguments, key)
        if value != default:
            words.append(f"--{key.replace('_', '-')} {value}")
    words += [f"--cell {cell}" for cell in arguments.cell]
    return " ".join(words)


def command_pelgrom(arguments):
    try:
        failures = pelgrom(arguments)
    except (devs.DeviceError, PelgromError, SpiceError, NetlistError, CellListError,
            kits.KitError) as error:
        raise SystemExit(f"vela pelgrom: {error}") from None
    if failures:
        raise SystemExit("vela pelgrom: " + "; ".join(failures))


def pelgrom(arguments):
    started = time.time()
    kit = kits.Kit(getattr(arguments, "kit", "sky130A"))
    corner = kits.corner(arguments.corner)
    if arguments.mc < 10:
        raise PelgromError(f"--mc {arguments.mc}: a fit deck needs at least 10 instances")
    dies = arguments.mc if arguments.dies is None else arguments.dies
    if dies < 0 or dies in (1, 2):
        raise PelgromError(f"--dies {dies}: give 0 or at least 3 die samples")
    if arguments.jobs < 1:
        raise PelgromError(f"--jobs {arguments.jobs}: give at least 1")
    build = Path(getattr(arguments, "build", "build")).resolve()
    context = Context(kit, corner, build, arguments.seed, arguments.jobs)

    # devices and geometries
    cells = arguments.cell or read_cell_list(arguments.cells)
    cells_of = cell_geometries(cells, arguments.extracted)
    names = []
    for name in list(arguments.device) + sorted(cells_of):
        devs.device(name)
        if name not in names:
            names.append(name)
    grid = read_geometries(arguments.grid_file, arguments.grid)
    holdout = read_geometries(arguments.holdout_file, tagged=False)
    for table in (grid, holdout):
        for name, items in table.items():
            for item in items:
                context.find_bin(name, item)
    fitted, held = {}, {}
    for name in names:
        if name not in grid:
            raise PelgromError(f"{arguments.grid_file}: no {arguments.grid} geometries for {name}")
        if name not in holdout:
            raise PelgromError(f"{arguments.holdout_file}: no held-out geometries for {name}")
        fitted[name], held[name] = grid[name], holdout[name]
        check_holdout(name, held[name], fitted[name])
    cell_items = {name: list(items) for name, items in cells_of.items()}
    everything = {}
    for table in (fitted, held, cell_items):
        for name, items in table.items():
            for item in items:
                context.find_bin(name, item)
                if item not in everything.setdefault(name, []):
                    everything[name].append(item)

    # simulations
    nominal = nominal_stage(context, everything)
    dies_table = die_stage(context, fitted, dies)
    fit_samples = fit_stage(context, fitted, nominal, arguments.mc)
    shipped = shipped_stage(context, fitted, nominal, arguments.mc) if dies else {}
    analysis = analyse(context, fitted, nominal, dies_table, fit_samples, shipped)
    for name in analysis:
        for row in analysis[name]["rows"]:
            row["nominal"] = nominal[(name, row["geometry"])]
    fits = {name: item["fit"] for name, item in analysis.items()}
    out = build / "pelgrom" / corner.name
    include = write_playback(out / "mismatch_model.spice", analysis, context)
    checks = check_rows(held, analysis, check_stage(context, held, fits, nominal, include))
    kit_samples = kit_stage(context, cell_items, fits, nominal)
    kits_table = kit_rows(cell_items, kit_samples, cells_of)

    # outputs
    out.mkdir(parents=True, exist_ok=True)
    # the note names the generator, since the file is also committed
    (out / "kit_sigma.json").write_text(json.dumps(
        {"note": f"written by {command_line(arguments)} at commit {revision.working_tree()}",
         "corner": corner.name, "seed": arguments.seed, "decks": KIT_DECKS,
         "instances": KIT_COUNT, "rows": kits_table}, indent=1))
    def stored(fit):
        if fit is None:
            return None
        return {"names": list(fit.names), "values": fit.values.tolist(),
                "covariance": fit.covariance.tolist(), "chi2": fit.chi2, "points": fit.points}

    fitted = {"note": f"written by {command_line(arguments)} at commit {revision.working_tree()}"}
    fitted.update({name: {"threshold": stored(item["fit"]), "delvto": stored(item["delvto_fit"])}
                   for name, item in analysis.items()})
    (out / "fit.json").write_text(json.dumps(fitted, indent=1))
    np.savez_compressed(out / "samples.npz", **{
        f"{kind}|{name}|{item.key()}|{key}": values
        for kind, table in (("fit", fit_samples), ("kit", kit_samples))
        for (name, item), columns in table.items() for key, values in columns.items()})
    report = Path(arguments.report)
    report.parent.mkdir(parents=True, exist_ok=True)
    plots = {name: plot(report.parent / f"{report.stem}_{devs.device(name).short}.png", name,
                        analysis[name], checks) for name in analysis}
    context.timings.append({"stage": "total", "decks": sum(row["decks"] for row in context.timings),
                            "cached": sum(row["cached"] for row in context.timings),
                            "wall": time.time() - started, "workers": context.workers})
    write_report(report, context, command_line(arguments), analysis, checks, kits_table,
                 arguments.grid, arguments.mc, dies, plots, relative(out / "kit_sigma.json"))
    print(f"pelgrom: report {report}, include {include}, kit sigmas {out / 'kit_sigma.json'}")

    failures = [f"{row['device']} {row['geometry'].label()} held-out error {row['error']:+.1%} "
                f"(fit {millivolts(row['predicted'])} mV, {HOLDOUT_COUNT} instances "
                f"{millivolts(row['measured'])} mV)" for row in checks if not row["passed"]]
    failures += [f"{row['device']} {row['geometry'].label()} playback {row['playback_against_fit']:+.1%} "
                 f"from the fit" for row in checks if not row["playback_passed"]]
    return failures
