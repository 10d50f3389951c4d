import ast
import dataclasses
import hashlib
import json
import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from vela import kit as kits
from vela import spice
from vela.context import CharacterisationError
from vela.netlist import read_subcircuit
from vela.spice import Job, number
from vela.variation import devices


DELVTO_MODELS = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__pfet_01v8_hvt")
SPECIAL_TERMS = ("vth0", "voff", "toxe")
FIT_TERMS = ("a_vt", "a", "b", "c")


# a threshold sigma outside these bounds means a fit in the wrong units or garbled
PLAUSIBLE_SIGMA = (0.1e-3, 0.5)
THRESHOLD_BOUND = 0.03


class SensitivityError(CharacterisationError):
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
    deck = spice.DECKS.get_template("sensitivity_threshold.sp.j2").render(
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
