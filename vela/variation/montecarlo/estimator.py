import hashlib
import json
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy import stats

from vela import kit as kits
from vela.context import CharacterisationError
from vela.netlist import read_subcircuit
from vela.variation import devices, statistics
from vela.variation.transistors import DELVTO_MODELS, SPECIAL_TERMS


KIT_TERMS = {"delvto": "sigma_delvto", "vth0": "sigma_vth0", "voff": "sigma_voff",
             "toxe": "sigma_toxe"}
FIRST_SAMPLES = 5
LEVEL = 1e-3
KIT_INSTANCES = 10_000
BOOTSTRAP = 2000
BOOTSTRAP_SEED = 20261223


class MonteCarloError(CharacterisationError):
    pass


class KitSigmaError(MonteCarloError):
    """A kit-sigma file that is missing or unreadable, or that lacks a device of the cells run."""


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


def sample_seed(seed, cell, index):
    """The ngspice seed of sample index of a cell, the same whatever runs it."""
    digest = hashlib.sha256(f"montecarlo:{seed}:{cell}:{index}".encode()).digest()
    return 1 + int.from_bytes(digest[:4], "big") % 2_000_000_000


def read_kit_sigmas(path, corner_name, instances=KIT_INSTANCES):
    """The kit's sigma of each drawn term by (model, W, L, nf), from vela pelgrom."""
    path = Path(path)
    if not path.is_file():
        raise KitSigmaError(f"kit sigmas missing: {path}; run vela pelgrom first")
    try:
        data = json.loads(path.read_text())
    except ValueError as error:
        raise KitSigmaError(f"{path}: not JSON: {error}") from None
    if not isinstance(data, dict):
        raise KitSigmaError(f"{path}: expected an object at the top")
    if data.get("corner") != corner_name:
        raise KitSigmaError(f"{path}: kit sigmas are for {data.get('corner')!r}, not {corner_name}")
    rows = data.get("rows", [])
    if not isinstance(rows, list):
        raise KitSigmaError(f"{path}: rows is not a list")
    table = {}
    for row in rows:
        try:
            key = (row["device"], round(float(row["w"]), 6), round(float(row["l"]), 6), int(row["nf"]))
            count = int(row["count"])
        except (KeyError, TypeError, ValueError):
            raise KitSigmaError(f"{path}: unreadable row {row!r}") from None
        if count < instances:
            raise KitSigmaError(f"{path}: {key[0]} {key[1]:g}/{key[2]:g} has {count} instances, "
                                f"fewer than {instances}")
        terms = {}
        for term, column in KIT_TERMS.items():
            if column not in row:
                continue
            value, error = row[column], row.get(f"{column}_error")
            if not (isinstance(value, (int, float)) and isinstance(error, (int, float))
                    and math.isfinite(value) and math.isfinite(error)):
                raise KitSigmaError(f"{path}: {key[0]} {key[1]:g}/{key[2]:g} {column} is not a number")
            terms[term] = (float(value), float(error), count)
        table[key] = terms
    if not table:
        raise KitSigmaError(f"{path}: no kit sigma rows")
    return table


def check_coverage(kit_sigmas, netlists):
    """Refuse kit sigmas that lack a drawn term of any transistor of the cells.

    netlists maps each cell to the netlist that it runs on. Returns the number of
    transistors checked.
    """
    missing, checked = [], 0
    for cell, path in netlists.items():
        table = read_subcircuit(path, cell).devices
        if table.empty:
            raise MonteCarloError(f"{path}: {cell} has no transistors")
        for row in table.itertuples(index=False):
            geometry = (row.model, round(float(row.w), 6), round(float(row.l), 6), int(row.nf))
            terms = kit_sigmas.get(geometry)
            lacking = [term for term in terms_of(row.model) if terms is None or term not in terms]
            if lacking:
                missing.append((cell, str(row.name), geometry, terms is None, lacking))
            checked += 1
    if missing:
        cell, device, (model, w, l, nf), absent, lacking = missing[0]
        what = "no kit sigma" if absent else f"no kit sigma of {', '.join(lacking)}"
        others = len(missing) - 1
        geometries = len({entry[2] for entry in missing})
        plural = "geometry" if geometries == 1 else "geometries"
        raise KitSigmaError(f"{what} for {cell} {device}, {model} at {w:g}/{l:g} nf={nf}"
                            + (f", nor for {others} more transistors ({geometries} {plural} in all)"
                               if others else ""))
    return checked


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
