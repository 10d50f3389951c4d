import ast
import dataclasses
import hashlib
import json
import math
import re
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from vela import devices, liberty, nominal, readback, revision, spice, statistics
from vela import kit as kits
from vela.netlist import read_subcircuit
from vela.spice import Job, number

TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
DELVTO_MODELS = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__pfet_01v8_hvt")
SPECIAL_TERMS = ("vth0", "voff", "toxe")
FIT_TERMS = ("a_vt", "a", "b", "c")

# a threshold sigma outside these bounds means a fit in the wrong units or garbled
PLAUSIBLE_SIGMA = (0.1e-3, 0.5)
THRESHOLD_BOUND = 0.03

SAMPLES = 100
SECOND_BOUND = 0.35
SEED = 1
CONTRIBUTORS = 5


class SensitivityError(nominal.CharacterisationError):
    pass


@dataclass(frozen=True)
class Parameter:
    """One shifted parameter of one transistor of the cell instance xdut.

    sigma is the fitted threshold sigma for delvto and the kit's sigma of the term
    for special_nfet_01v8. shift is what the deck adds to the parsed value: sigma
    over the device's threshold gain for delvto, so that the constant-current
    threshold moves by sigma, and sigma itself for the other terms.
    """
    index: int
    device: str
    model: str
    w: float
    l: float
    nf: int
    term: str
    sigma: float
    card: str = ""
    gain: float = 1.0

    @property
    def shift(self):
        return self.sigma / self.gain

    @property
    def name(self):
        return f"{self.device} {self.term}"

    @property
    def instance(self):
        return f"m.xdut.{self.device.lower()}.{devices.device(self.model).instance}"

    @property
    def model_copy(self):
        # ngspice gives each instance of a subcircuit its own copy of the cards inside it
        return f"xdut.{self.device.lower()}:{self.card}"

    @property
    def query(self):
        if self.term == "delvto":
            return f"@{self.instance}[delvto]"
        return f"@{self.model_copy}[{self.term}]"

    def assign(self, expression):
        if self.term == "delvto":
            return f"alter @{self.instance}[delvto] = {expression}"
        return f"altermod {self.model_copy} {self.term} = {expression}"

    def shift_lines(self, sign):
        """Lines that set the parsed value plus sign times the shift."""
        return [self.assign(f"vela_nominal_{self.index} + ({number(sign * self.shift)})")]

    def restore_lines(self):
        return [self.assign(f"vela_nominal_{self.index}")]

    def record(self):
        return {"index": self.index, "device": self.device, "model": self.model, "w": self.w,
                "l": self.l, "nf": self.nf, "term": self.term, "sigma": self.sigma,
                "gain": self.gain, "shift": self.shift, "card": self.card}


# device sigmas


def pelgrom_terms(path, model, entry):
    """Coefficients of one vela pelgrom fit entry, names and values, A as a_vt."""
    if not isinstance(entry, dict) or "names" not in entry or "values" not in entry:
        raise SensitivityError(f"{path}: {model}: no names and values")
    if len(entry["names"]) != len(entry["values"]):
        raise SensitivityError(f"{path}: {model}: {len(entry['names'])} names for "
                               f"{len(entry['values'])} values")
    terms = {"a": 0.0, "b": 0.0, "c": 0.0}
    terms.update({("a_vt" if name == "A" else name): value
                  for name, value in zip(entry["names"], entry["values"])})
    return terms


def fit_blocks(data, path, corner_name):
    """Threshold and delvto coefficients of one corner from any of the accepted layouts."""
    if "corners" in data:
        if corner_name not in data["corners"]:
            raise SensitivityError(f"{path}: no fit for corner {corner_name}")
        block = data["corners"][corner_name]
        return (block.get("devices", block) if isinstance(block, dict) else block), {}
    if "devices" in data:
        if data.get("corner") != corner_name:
            raise SensitivityError(f"{path}: fit is for corner {data.get('corner')!r}, not {corner_name}")
        return data["devices"], {}

    # vela pelgrom writes build/pelgrom/CORNER/fit.json, a threshold and a delvto fit a model
    if path.parent.name != corner_name:
        raise SensitivityError(f"{path}: a vela pelgrom fit names its corner by its folder, "
                               f"{path.parent.name!r}, not {corner_name}")
    threshold, delvto = {}, {}
    for model, entry in data.items():
        if isinstance(entry, dict) and "threshold" in entry:
            threshold[model] = pelgrom_terms(path, model, entry["threshold"])
            if entry.get("delvto") is not None:
                delvto[model] = pelgrom_terms(path, f"{model} delvto", entry["delvto"])
        else:
            threshold[model] = pelgrom_terms(path, model, entry)
    return threshold, delvto


def checked_terms(path, model, terms):
    if not isinstance(terms, dict):
        raise SensitivityError(f"{path}: {model}: coefficients are not an object")
    lowered = {key.lower(): value for key, value in terms.items()}
    missing = [term for term in FIT_TERMS if term not in lowered]
    if missing:
        raise SensitivityError(f"{path}: {model}: no {', '.join(missing)}")
    values = {}
    for term in FIT_TERMS:
        value = lowered[term]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise SensitivityError(f"{path}: {model}: {term} is not a number: {value!r}")
        values[term] = float(value)
    if values["a_vt"] <= 0:
        raise SensitivityError(f"{path}: {model}: a_vt must be positive, not {values['a_vt']:g}")
    return values


def read_fit(path, corner_name):
    """Per-model coefficients of the fitted threshold mismatch at one corner.

    Accepted layouts: {"corner": C, "devices": {model: terms}}, {"corners": {C:
    {"devices": {model: terms}}}} or {"corners": {C: {model: terms}}}, with terms
    a_vt in V um, a and b in um and c in um2; and vela pelgrom's fit.json in a
    folder named after the corner, {model: {"threshold": fit, "delvto": fit}} with
    each fit {"names": [...], "values": [...]}, where A is a_vt and a factor left
    out is zero. The delvto fit, where given, is kept for a cross-check. A fit
    marked "synthetic" is read but flagged, so that no library is written from it.
    """
    path = Path(path)
    if not path.is_file():
        raise SensitivityError(f"fit file missing: {path}")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise SensitivityError(f"{path}: not JSON: {error}") from None
    if not isinstance(data, dict):
        raise SensitivityError(f"{path}: expected an object at the top")
    synthetic = bool(data.pop("synthetic", False))
    data.pop("note", None)
    threshold, delvto = fit_blocks(data, path, corner_name)
    if not isinstance(threshold, dict) or not threshold:
        raise SensitivityError(f"{path}: no device coefficients for {corner_name}")
    return {"path": str(path), "sha256": hashlib.sha256(path.read_bytes()).hexdigest(),
            "synthetic": synthetic, "corner": corner_name,
            "models": {model: checked_terms(path, model, terms) for model, terms in threshold.items()},
            "delvto": {model: checked_terms(path, f"{model} delvto", terms)
                       for model, terms in delvto.items()}}


def fitted_sigma(terms, w, l):
    """sigma(Vth) = A_vt / sqrt(W L) (1 + a/L)(1 + b/W)(1 + c/(W L)), W and L in um."""
    area = w * l
    return (terms["a_vt"] / math.sqrt(area) * (1 + terms["a"] / l) * (1 + terms["b"] / w)
            * (1 + terms["c"] / area))


def device_sigmas(table, fit):
    """The fitted threshold sigma in V of each transistor of a device table.

    W is the device's whole width, as in the kit's mismatch expressions; the
    extracted netlists give every finger its own row.
    """
    sigmas = []
    for row in table.itertuples(index=False):
        if row.model not in fit["models"]:
            raise SensitivityError(f"{row.name}: no fitted mismatch for {row.model} in {fit['path']}")
        if not (row.w > 0 and row.l > 0):
            raise SensitivityError(f"{row.name}: W={row.w} L={row.l} is not a geometry")
        sigma = fitted_sigma(fit["models"][row.model], row.w, row.l)
        low, high = PLAUSIBLE_SIGMA
        if not low <= sigma <= high:
            raise SensitivityError(f"{row.name}: fitted sigma {sigma:g} V at {row.w:g}/{row.l:g} um "
                                   f"lies outside {low:g} to {high:g} V; check the fit's units")
        sigmas.append(sigma)
    return np.array(sigmas)


MISMATCH_TERM = re.compile(r"^\+?\s*(\w+)\s*=\s*\{(.*)\}")
AGAUSS = re.compile(r"MC_MM_SWITCH\s*\*\s*AGAUSS\(\s*([^,\s]+)\s*,\s*([^,\s]+)\s*,\s*([^)\s]+)\s*\)\s*\*")


def kit_parameters(text):
    values = {}
    for name, value in re.findall(r"^\.param\s+(\w+)\s*=\s*(\S+)", text, re.MULTILINE | re.IGNORECASE):
        values[name] = float(value)
    return values


def evaluate(expression, names, where):
    """A plain arithmetic expression of the kit over known names."""
    try:
        tree = ast.parse(expression, mode="eval")
    except SyntaxError:
        raise SensitivityError(f"{where}: cannot read {expression!r}") from None
    allowed = (ast.Expression, ast.BinOp, ast.UnaryOp, ast.Add, ast.Sub, ast.Mult, ast.Div,
               ast.USub, ast.UAdd, ast.Constant, ast.Name, ast.Load, ast.Call)
    for node in ast.walk(tree):
        if not isinstance(node, allowed):
            raise SensitivityError(f"{where}: unexpected {type(node).__name__} in {expression!r}")
        if isinstance(node, ast.Call) and not (isinstance(node.func, ast.Name) and node.func.id == "sqrt"):
            raise SensitivityError(f"{where}: unexpected call in {expression!r}")
        if isinstance(node, ast.Name) and node.id != "sqrt" and node.id not in names:
            raise SensitivityError(f"{where}: unknown name {node.id} in {expression!r}")
    return float(eval(compile(tree, where, "eval"), {"__builtins__": {}}, dict(names, sqrt=math.sqrt)))


def special_sigmas(kit, corner_name, w, l, nf=1):
    """(card, {term: sigma}) of special_nfet_01v8 at a geometry, from the kit's own card.

    Each term reads {nominal + MC_MM_SWITCH*AGAUSS(0,1.0,1)*(expression)} in the
    card that the geometry bins to; sigma is the expression at W, L and mult = 1.
    """
    process = kits.corner(corner_name).process
    card_file, mismatch_file = kit.special_files(process)
    try:
        chosen = devices.find_bin(kit, process, kits.SPECIAL_DEVICE, devices.Geometry(w, l, nf))
    except devices.DeviceError as error:
        raise SensitivityError(str(error)) from None
    names = kit_parameters(mismatch_file.read_text())
    names.update(l=l, w=w, mult=1.0, nf=nf)
    cards = dict(devices.model_cards(card_file.read_text()))
    if chosen.model not in cards:
        raise SensitivityError(f"{card_file}: no card {chosen.model}")
    terms = {}
    for part in re.split(r"\s(?=\w+\s*=)", cards[chosen.model]):
        match = MISMATCH_TERM.match(part.strip())
        if not match or match.group(1).lower() not in SPECIAL_TERMS or "AGAUSS" not in match.group(2):
            continue
        term, body = match.group(1).lower(), match.group(2)
        gauss = AGAUSS.search(body)
        if not gauss:
            raise SensitivityError(f"{card_file}: {chosen.model} {term}: unexpected form {body!r}")
        mean, spread, count = (float(value) for value in gauss.groups())
        if mean != 0 or spread / count != 1:
            raise SensitivityError(f"{card_file}: {chosen.model} {term}: AGAUSS{gauss.groups()} "
                                   f"is not a unit normal")
        terms[term] = abs(evaluate(body[gauss.end():], names, f"{chosen.model} {term}"))
    missing = [term for term in SPECIAL_TERMS if term not in terms]
    if missing:
        raise SensitivityError(f"{card_file}: {chosen.model} has no mismatch term {', '.join(missing)}")
    return chosen.model, terms


def cell_parameters(kit, corner_name, netlist, cell, fit):
    """Every shifted parameter of a cell's device table, in netlist order."""
    table = read_subcircuit(netlist, cell).devices
    if table.empty:
        raise SensitivityError(f"{netlist}: {cell} has no transistors")
    plain = [name for name in table["name"] if not name.upper().startswith("X")]
    if plain:
        raise SensitivityError(f"{netlist}: {', '.join(plain)} are not kit subcircuit instances")
    known = set(DELVTO_MODELS) | {kits.SPECIAL_DEVICE}
    unknown = sorted(set(table["model"]) - known)
    if unknown:
        raise SensitivityError(f"{netlist}: no sensitivity parameter for {', '.join(unknown)}")
    shifted = table[table["model"].isin(DELVTO_MODELS)]
    sigmas = dict(zip(shifted["name"], device_sigmas(shifted, fit)))
    parameters = []
    for row in table.itertuples(index=False):
        geometry = dict(device=row.name, model=row.model, w=float(row.w), l=float(row.l),
                        nf=int(row.nf))
        if row.model == kits.SPECIAL_DEVICE:
            card, terms = special_sigmas(kit, corner_name, row.w, row.l, row.nf)
            for term in SPECIAL_TERMS:
                parameters.append(Parameter(len(parameters), term=term, sigma=terms[term],
                                            card=card, **geometry))
        else:
            parameters.append(Parameter(len(parameters), term="delvto", sigma=float(sigmas[row.name]),
                                        **geometry))
    return parameters


# threshold gain of delvto


def geometry_key(parameter):
    return (parameter.model, parameter.w, parameter.l, parameter.nf)


def threshold_job(kit, corner_name, models, parameters):
    """Constant-current thresholds of each delvto geometry as parsed and at +-sigma.

    The threshold is the gate voltage at |Vds| = 50 mV and I = 100 nA x W/L, as in
    the device arrays of vela pelgrom.
    """
    item = kits.corner(corner_name)
    geometries = {}
    for parameter in parameters:
        if parameter.term == "delvto":
            geometries.setdefault(geometry_key(parameter), parameter.sigma)
    instances = []
    for key, ((model, w, l, nf), sigma) in enumerate(geometries.items()):
        polarity = devices.device(model).polarity
        instances.append(dict(key=key, model=model, w=number(w), l=number(l), nf=nf, sigma=sigma,
                              inner=devices.device(model).instance,
                              gate="gn" if polarity > 0 else "gp",
                              drain=number(0.05 * polarity),
                              current=number(-polarity * 100e-9 * w / l)))
    sweeps = {"gn": f"0 {number(item.vdd)} 0.001", "gp": f"0 {number(-item.vdd)} -0.001"}
    cases = [dict(name=name, label=label,
                  shifts={instance["key"]: number(sign * instance["sigma"]) for instance in instances})
             for name, label, sign in (("parsed", "", 0), ("plus", "plus sigma", 1),
                                       ("minus", "minus sigma", -1))]
    deck = nominal.DECKS.get_template("sensitivity_threshold.sp.j2").render(
        corner=corner_name, models=models, temp=number(item.temp), instances=instances,
        sweeps={gate: sweep for gate, sweep in sweeps.items()
                if any(instance["gate"] == gate for instance in instances)},
        cases=cases)
    expect = [f"{case['name']}_{instance['key']}" for case in cases for instance in instances]
    return list(geometries), Job(f"threshold-gain-{corner_name}", deck, expect)


def threshold_gains(kit, corner_name, models, build, parameters):
    """Parameters with the gain of the constant-current threshold per unit delvto.

    BSIM4's mobility depends on the threshold, so delvto does not move the
    constant-current threshold one for one: about 1.02 for nfet_01v8 and 0.90 for
    pfet_01v8_hvt at 0.42/0.15 um at tt. The gain is the central difference at plus
    and minus the fitted sigma.
    """
    geometries, job = threshold_job(kit, corner_name, models, parameters)
    if not geometries:
        return list(parameters), {}
    result = spice.run_jobs([job], build, 1)[0]
    gains = {}
    for key, geometry in enumerate(geometries):
        sigma = next(parameter.sigma for parameter in parameters
                     if parameter.term == "delvto" and geometry_key(parameter) == geometry)
        gain = abs(result[f"plus_{key}"] - result[f"minus_{key}"]) / (2 * sigma)
        if not 0.5 <= gain <= 1.5:
            raise SensitivityError(f"{geometry[0]} {geometry[1]:g}/{geometry[2]:g}: the threshold "
                                   f"moves {gain:.3f} V per V of delvto; expected near 1")
        gains[geometry] = gain
    shifted = [dataclasses.replace(parameter, gain=gains[geometry_key(parameter)])
               if parameter.term == "delvto" else parameter for parameter in parameters]
    return shifted, {f"{model} {w:g}/{l:g} nf={nf}": gain for (model, w, l, nf), gain in gains.items()}


def delvto_check(parameters, fit):
    """Each geometry's shift against the fit of the drawn delvto, where the fit has one.

    The shift comes from the threshold fit and the measured gain; a second fit of
    the kit's drawn delvto itself must agree within the threshold bound.
    """
    rows = {}
    for parameter in parameters:
        if parameter.term != "delvto":
            continue
        key = f"{parameter.model} {parameter.w:g}/{parameter.l:g} nf={parameter.nf}"
        row = {"sigma": parameter.sigma, "gain": parameter.gain, "shift": parameter.shift}
        if parameter.model in fit["delvto"]:
            row["delvto_fit"] = fitted_sigma(fit["delvto"][parameter.model], parameter.w, parameter.l)
            row["difference"] = parameter.shift / row["delvto_fit"] - 1
            if abs(row["difference"]) > THRESHOLD_BOUND:
                raise SensitivityError(
                    f"{key}: shift {parameter.shift * 1e3:.3f} mV from the threshold fit and the gain "
                    f"{parameter.gain:.4f} differs from the delvto fit {row['delvto_fit'] * 1e3:.3f} mV "
                    f"by {100 * row['difference']:+.1f}%")
        rows[key] = row
    return rows


# decks


def delay_points(context, slew, loads, row):
    """The stimulus of nominal.delay_row, one point a load."""
    arcs = context.arcs
    vdd = context.vdd
    clock_ramp = context.ramp(slew)
    data_ramp = context.ramp(nominal.DATA_SLEW)
    points = []
    for column, load in enumerate(loads):
        span = nominal.settle(clock_ramp, load)
        start = clock_ramp / 2 + nominal.STARTUP
        clock = [(start + k * span, 1 - k % 2, clock_ramp) for k in range(5)]
        data = [(start + 1.5 * span, 1, data_ramp), (start + 3.5 * span, 0, data_ramp)]
        stop = start + 5 * span
        edges = []
        for name, after in (("rise", start + 1.5 * span), ("fall", start + 3.5 * span)):
            first, second = context.transition_levels(name == "rise")
            edges.append(dict(name=name, related="rise", output=name, after=number(after),
                              first=number(first), second=number(second)))
        points.append(dict(key=f"p{row}_{column}", slew=number(slew), load=number(load),
                           stop=number(stop), edges=edges,
                           sources={arcs.clock: nominal.pwl(0, clock, vdd),
                                    arcs.data: nominal.pwl(0, data, vdd)}))
    return points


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
    arcs = context.arcs
    first = points[0]
    return nominal.DECKS.get_template("sensitivity.sp.j2").render(
        **context.common(title, first["sources"], {arcs.output: first["load"]}),
        title_detail=title, related=arcs.clock, output=arcs.output, half=number(context.half),
        points=points, parameters=parameters, runs=run_list, seed=seed, readouts=list(readouts))


def result_keys(run_list, points):
    return [f"{run['key']}_{point['key']}_{edge['name']}_{kind}" for run in run_list
            for point in points for edge in point["edges"] for kind in ("delay", "transition")]


def row_job(context, parameters, slew, loads, row):
    """One deck for a delay table row: every run over every load, models loaded once."""
    points = delay_points(context, slew, loads, row)
    run_list = runs(parameters)
    deck = render(context, f"sensitivity row {row}", points, parameters, run_list)
    expect = result_keys(run_list, points) + [f"nominal_{parameter.index}" for parameter in parameters]
    return Job(f"{context.cell}-sensitivity-{row}", deck, expect)


def run_rows(context, parameters, slews, loads, counts=None):
    """Every run's four tables, as arrays shaped (runs, slews, loads) by table name."""
    jobs = [row_job(context, parameters, slew, loads, row) for row, slew in enumerate(slews)]
    order = sorted(range(len(jobs)), key=lambda index: -slews[index])
    finished = spice.run_jobs([jobs[index] for index in order], context.build, context.workers)
    results = [None] * len(jobs)
    for index, result in zip(order, finished):
        results[index] = result
    nominal.add_counts(counts, ngspice_runs=len(jobs), transients=nominal.analyses(jobs, "tran"))

    derate = context.header.number("slew_derate_from_library")
    keys = [run["key"] for run in runs(parameters)]
    tables = {name: np.zeros((len(keys), len(slews), len(loads))) for name in TABLES}
    for row, result in enumerate(results):
        for column in range(len(loads)):
            for index, key in enumerate(keys):
                for edge in ("rise", "fall"):
                    prefix = f"{key}_p{row}_{column}_{edge}"
                    tables[f"cell_{edge}"][index, row, column] = result[f"{prefix}_delay"]
                    tables[f"{edge}_transition"][index, row, column] = result[f"{prefix}_transition"] / derate
    parsed = np.array([[result[f"nominal_{parameter.index}"] for parameter in parameters]
                       for result in results])
    return keys, tables, parsed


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


# second simulation: kit mismatch Monte Carlo at one point


def sample_seed(seed, cell, index):
    digest = hashlib.sha256(f"{seed}:{cell}:{index}".encode()).digest()
    return int.from_bytes(digest[:4], "big") % 2 ** 31 + 1


def monte_carlo_jobs(context, parameters, slew, load, samples, seed):
    """One deck a sample: the kit's mismatch drawn at parse with its own seed."""
    mismatch = kits.trimmed_models(context.kit, context.corner.name, context.build, "mismatch")
    sampled = dataclasses.replace(context, models=mismatch)
    points = delay_points(sampled, slew, [load], 0)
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
    nominal.add_counts(counts, ngspice_runs=len(jobs), transients=nominal.analyses(jobs, "tran"))
    derate = context.header.number("slew_derate_from_library")
    measured = {name: [] for name in TABLES}
    for result in results:
        for edge in ("rise", "fall"):
            measured[f"cell_{edge}"].append(result[f"mc_p0_0_{edge}_delay"])
            measured[f"{edge}_transition"].append(result[f"mc_p0_0_{edge}_transition"] / derate)
    shifts = np.array([[result[f"drawn_{parameter.index}"] - parsed[parameter.index]
                        for parameter in parameters] for result in results])
    spread = shifts.std(axis=0, ddof=1)
    if np.any(spread == 0):
        dead = [parameters[index].name for index in np.flatnonzero(spread == 0)]
        raise SensitivityError(f"mismatch samples drew no spread for {', '.join(dead)}")
    rows = []
    for name in TABLES:
        values = np.array(measured[name])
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


# whole path


def characterise(context, fit, slews, loads, samples=SAMPLES, seed=SEED, position=None):
    """Sigma tables of one cell, with the second simulation at one point."""
    started = time.time()
    counts = {}
    parameters = cell_parameters(context.kit, context.corner.name, context.netlist, context.cell, fit)
    parameters, gains = threshold_gains(context.kit, context.corner.name, context.models,
                                        context.build, parameters)
    shifts = delvto_check(parameters, fit)
    cached = cached_decks(context, parameters, slews, loads)
    keys, tables, parsed_rows = run_rows(context, parameters, slews, loads, counts)
    parsed = check_parsed(parsed_rows, parameters)
    split = split_runs(keys, tables, parameters)
    check_restored(split)
    response = sigma_tables(split, parameters)
    sensitivity_seconds = time.time() - started
    sensitivity_counts = dict(counts)
    position = position or (len(slews) // 2, len(loads) // 2)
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
        "parsed": {str(key): value for key, value in parsed.items()},
        "tables": {name: {key: np.asarray(value).tolist() for key, value in table.items()}
                   for name, table in response.items()},
        "second_simulation": second,
        "counts": {"sensitivity": sensitivity_counts,
                   "second_simulation": {key: counts[key] - sensitivity_counts.get(key, 0)
                                         for key in counts}},
        "seconds": {"sensitivity": sensitivity_seconds, "total": time.time() - started},
    }


def liberty_sigma(sigma):
    """The early and late tables in seconds, as liberty.cell_group takes them."""
    return {name: {"early": sigma["tables"][name]["early"], "late": sigma["tables"][name]["late"]}
            for name in TABLES}


# report


def picoseconds(value):
    return f"{value * 1e12:.2f}"


def corner_rows(sigma):
    slews, loads = sigma["slews"], sigma["loads"]
    lines = ["| Table | Slew (ps) | Load (fF) | Nominal (ps) | Early (ps) | Late (ps) |",
             "|---|---|---|---|---|---|"]
    for name in TABLES:
        table = sigma["tables"][name]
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
    for name in TABLES:
        shares = np.asarray(sigma["tables"][name]["shares"])
        mean = shares.reshape(len(parameters), -1).mean(axis=1)
        low = shares.reshape(len(parameters), -1).min(axis=1)
        high = shares.reshape(len(parameters), -1).max(axis=1)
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
        f"| sensitivity, {len(sigma['slews'])} x {len(sigma['loads'])} grid | "
        f"{counts['sensitivity'].get('ngspice_runs', 0)} | {counts['sensitivity'].get('transients', 0)} | "
        f"{sigma['seconds']['sensitivity']:.0f} |",
        f"| kit mismatch Monte Carlo, one point | {counts['second_simulation'].get('ngspice_runs', 0)} | "
        f"{counts['second_simulation'].get('transients', 0)} | "
        f"{sigma['seconds']['total'] - sigma['seconds']['sensitivity']:.0f} |", "",
        f"{sigma['cached_decks']} of the {counts['sensitivity'].get('ngspice_runs', 0)} sensitivity decks "
        f"and {second['cached_decks']} of the {counts['second_simulation'].get('ngspice_runs', 0)} Monte "
        "Carlo decks came from the result cache.", "",
        "## Early and late at the table corners", "",
    ] + corner_rows(sigma) + ["", "## Largest contributors", "",
                              "Share of the response variance, s_k^2 x_k^2 + c_k^2 x_k^4 / 2 over the sum "
                              "with x_k the shift, of the five largest parameters of each table: the mean "
                              f"over the {len(sigma['slews']) * len(sigma['loads'])} points and the range.",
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


# command


def add_arguments(parser):
    parser.add_argument("--cells", required=True, help="cell list")
    parser.add_argument("-i", "--input", default="out", help="folder of vela char results")
    parser.add_argument("--netlist", default="extracted")
    parser.add_argument("--corner", action="append")
    parser.add_argument("--jobs", type=int, default=0)
    parser.add_argument("--fit", required=True, help="JSON file of the fitted device mismatch")
    parser.add_argument("--samples", type=int, default=SAMPLES,
                        help="kit mismatch samples of the second simulation")
    parser.add_argument("--seed", type=int, default=SEED)
    parser.add_argument("--reports", default="reports", help="folder for the report")


def cached_count(jobs, build):
    """How many jobs the result cache already holds, for the report's wall times."""
    return sum((Path(build) / "cache" / f"{spice.cache_key(job.deck)}.json").exists() for job in jobs)


def cached_decks(context, parameters, slews, loads):
    jobs = [row_job(context, parameters, slew, loads, row) for row, slew in enumerate(slews)]
    return cached_count(jobs, context.build)


def check_nominal(sigma, result):
    """The unshifted runs must reproduce the characterised nominal tables exactly."""
    for name in TABLES:
        read = np.asarray(sigma["tables"][name]["nominal"])
        stored = np.asarray(result["delay"][name])
        if read.shape != stored.shape or not np.array_equal(read, stored):
            raise SensitivityError(f"{name}: the unshifted runs differ from {result['cell']}.json; "
                                   f"run vela char again on the same netlist and models")


def write_library(kit, context, result, sigma, target, readback_copy):
    area = liberty.cell_area(kit.path(f"libs.ref/{kit.library}/lef/{kit.library}.lef"), result["cell"])
    cell_text = liberty.cell_group(result, context.header, area, liberty_sigma(sigma))
    counts = (len(result["slews"]), len(result["loads"]), len(result["constraint_slews"]))
    text = liberty.library(f"vela_{result['cell']}", context.header, [cell_text.rstrip("\n")],
                           result["slews"], "read-back copy written by vela sensitivity", counts,
                           keep_sigma=True)
    readback_copy.parent.mkdir(parents=True, exist_ok=True)
    readback_copy.write_text(text)
    extra = readback.sigma_tables(result, liberty_sigma(sigma), context.header)
    mismatches = readback.compare(readback_copy, result, context.header, extra)
    if mismatches:
        shown = "\n  ".join(mismatches[:10])
        raise SensitivityError(f"{readback_copy} does not read back as written "
                               f"({len(mismatches)} mismatches):\n  {shown}")
    target.write_text(cell_text)


def command_sensitivity(arguments):
    import sys

    from vela import cli

    kit = kits.Kit(arguments.kit)
    command = "vela " + " ".join(sys.argv[1:])
    commit = revision.working_tree()
    for corner_name in arguments.corner:
        fit = read_fit(arguments.fit, corner_name)
        if fit["synthetic"]:
            raise SystemExit(f"vela sensitivity: {arguments.fit} is marked synthetic; "
                             f"no library is written from it")
        folder = Path(arguments.input) / corner_name
        for cell, result, context in cli.characterised(kit, arguments, corner_name, "sensitivity"):
            slews, loads = np.array(result["slews"]), np.array(result["loads"])
            try:
                sigma = characterise(context, fit, slews, loads, arguments.samples, arguments.seed)
                check_nominal(sigma, result)
            except (statistics.StatisticsError, spice.SpiceError) as error:
                raise SystemExit(f"vela sensitivity: {cell} at {corner_name}: {error}") from None
            (folder / f"{cell}.sigma.json").write_text(json.dumps(sigma, indent=1))
            short = cell.split("__", 1)[-1]
            target = Path(arguments.reports) / f"sigma_{short}_{corner_name}.md"
            target.parent.mkdir(parents=True, exist_ok=True)
            target.write_text(report(sigma, command, commit))
            counts = sigma["counts"]["sensitivity"]
            print(f"sensitivity {cell} at {corner_name}: {counts['transients']} transients in "
                  f"{counts['ngspice_runs']} ngspice runs, {sigma['seconds']['sensitivity']:.0f} s wall; "
                  f"second simulation {sigma['seconds']['total'] - sigma['seconds']['sensitivity']:.0f} s")
            failed = [row for row in sigma["second_simulation"]["rows"] if not row["passed"]]
            if failed:
                shown = ", ".join(f"{row['table']} {100 * row['error']:+.1f}%" for row in failed)
                raise SystemExit(f"vela sensitivity: {cell} at {corner_name}: the kit mismatch Monte "
                                 f"Carlo differs from the sensitivity sigma by more than 35%: {shown}; "
                                 f"no sigma table written")
            write_library(kit, context, result, sigma, folder / f"{cell}.lib",
                          Path(context.build) / "readback" / corner_name / f"{cell}.sigma.lib")
            print(f"wrote the ocv_sigma tables of {cell} into {folder / f'{cell}.lib'}, read back "
                  f"equal to {cell}.sigma.json; report {target}")
