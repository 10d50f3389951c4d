import math
import re
from dataclasses import dataclass
from pathlib import Path

from vela import kit as kits

# ngspice scales the kit's W and L (um) by the models' .option scale=1.0u
SCALE = 1e-6

NAME = re.compile(r"^sky130_fd_pr__[a-z][a-z0-9]*(_[a-z0-9]+)*$")
INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", re.IGNORECASE)
PROCESS_LINE = re.compile(r"^\.param\s+(\w+)\s*=(.*MC_PR_SWITCH.*)$", re.IGNORECASE)


class DeviceError(Exception):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    polarity: int
    instance: str
    card_mismatch: bool

    @property
    def short(self):
        return self.name.split("__", 1)[1]


# The special nfet draws its mismatch in every model card, so its cards are
# never cut: dropping one would change the draws of the others.
DEVICES = {device.name: device for device in (
    Device("sky130_fd_pr__nfet_01v8", 1, "msky130_fd_pr__nfet_01v8", False),
    Device("sky130_fd_pr__pfet_01v8", -1, "msky130_fd_pr__pfet_01v8", False),
    Device("sky130_fd_pr__pfet_01v8_hvt", -1, "msky130_fd_pr__pfet_01v8_hvt", False),
    Device(kits.SPECIAL_DEVICE, 1, "msky130_fd_pr__special_nfet_01v8", True),
)}


def device(name):
    """The device of a model name, or a DeviceError saying what is wrong with it."""
    if not isinstance(name, str) or not NAME.match(name):
        raise DeviceError(f"not a device name: {name!r}; device names look like "
                          f"sky130_fd_pr__nfet_01v8")
    if name not in DEVICES:
        raise DeviceError(f"unknown device {name}; the array decks serve "
                          f"{', '.join(DEVICES)}")
    return DEVICES[name]


@dataclass(frozen=True)
class Geometry:
    w: float
    l: float
    nf: int = 1

    def __post_init__(self):
        if not (self.w > 0 and self.l > 0):
            raise DeviceError(f"W and L must be positive, not W={self.w} L={self.l}")
        if self.nf != int(self.nf) or self.nf < 1:
            raise DeviceError(f"nf must be a whole number from 1, not {self.nf}")

    @property
    def area(self):
        return self.w * self.l

    def label(self):
        text = f"{self.w:g}/{self.l:g}"
        return text if self.nf == 1 else f"{text} nf={self.nf}"

    def key(self):
        return f"w{self.w:g}_l{self.l:g}_nf{self.nf}"


@dataclass(frozen=True)
class Bin:
    model: str
    lmin: float
    lmax: float
    wmin: float
    wmax: float

    def holds(self, geometry):
        # ngspice bins on W/nf in metres, lower edge in and upper edge out, and
        # takes a value within rounding of an edge as on it
        length = geometry.l * SCALE
        width = geometry.w / geometry.nf * SCALE
        return _inside(length, self.lmin, self.lmax) and _inside(width, self.wmin, self.wmax)


def _inside(value, low, high):
    def close(a, b):
        return math.isclose(a, b, rel_tol=1e-9)

    return (value > low or close(value, low)) and value < high and not close(value, high)


def model_cards(text):
    """(name, card text) of every .model in text, continuation lines joined."""
    cards = []
    current = None
    for line in text.splitlines():
        stripped = line.strip()
        match = re.match(r"\.model\s+(\S+)", stripped, re.IGNORECASE)
        if match:
            current = [match.group(1), [stripped]]
            cards.append(current)
        elif current is not None and stripped.startswith("+"):
            current[1].append(stripped[1:])
        elif current is not None and stripped and not stripped.startswith("*"):
            current = None
    return [(name, " ".join(parts)) for name, parts in cards]


def read_bins(text, name):
    bins = []
    for model, card in model_cards(text):
        limits = dict(re.findall(r"\b(lmin|lmax|wmin|wmax)\s*=\s*([-+0-9.eE]+)", card))
        missing = [key for key in ("lmin", "lmax", "wmin", "wmax") if key not in limits]
        if missing:
            raise DeviceError(f"{name}: model card {model} has no {', '.join(missing)}")
        bins.append(Bin(model, *(float(limits[key]) for key in ("lmin", "lmax", "wmin", "wmax"))))
    if not bins:
        raise DeviceError(f"{name}: no model cards found")
    return bins


def subcircuit_text(kit, process, name):
    """The kit's subcircuit of a device, with its model cards."""
    if name == kits.SPECIAL_DEVICE:
        return kits.cut_subcircuits(kit.special_files(process)[0].read_text(), [name])
    return kits.cut_subcircuits(kit.model_sources(process)["fet"].read_text(), [name])


_BINS = {}


def bins(kit, process, name):
    device(name)
    key = (str(kit.root), process, name)
    if key not in _BINS:
        _BINS[key] = read_bins(subcircuit_text(kit, process, name), name)
    return list(_BINS[key])


def span(bins_list):
    """The outer limits of a device's bins in um."""
    return (min(item.wmin for item in bins_list) / SCALE, max(item.wmax for item in bins_list) / SCALE,
            min(item.lmin for item in bins_list) / SCALE, max(item.lmax for item in bins_list) / SCALE)


def find_bin(kit, process, name, geometry):
    """The model card that ngspice picks for the geometry, or a DeviceError naming the limits."""
    choices = bins(kit, process, name)
    for item in choices:
        if item.holds(geometry):
            return item
    wmin, wmax, lmin, lmax = span(choices)
    raise DeviceError(
        f"{name} W={geometry.w:g} um L={geometry.l:g} um nf={geometry.nf} lies outside its model "
        f"bins: finger width W/nf from {wmin:g} um up to {wmax:g} um and L from {lmin:g} um up to "
        f"{lmax:g} um, each upper limit excluded")


def _body(wrapper):
    for line in Path(wrapper).read_text().splitlines():
        match = INCLUDE.match(line)
        if match:
            return Path(match.group(1))
    raise DeviceError(f"{wrapper}: no .include of the trimmed models")


def _write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    if not path.exists() or path.read_text() != text:
        partial = path.with_suffix(".tmp")
        partial.write_text(text)
        partial.replace(path)
    return path


def _wrap(wrapper, body, target):
    text = Path(wrapper).read_text().replace(f".include {_body(wrapper)}", f".include {body}")
    return _write(target, text)


def split_body(text):
    """The lines before the first subcircuit."""
    head = []
    for line in text.splitlines():
        if re.match(r"\.subckt\b", line, re.IGNORECASE):
            break
        head.append(line)
    return head


def bin_models(kit, corner_name, build, mode, name, geometry):
    """A model include holding only the card that the geometry uses.

    ngspice copies every card of a subcircuit into each instance, which makes a
    1000-instance deck of the whole trimmed copy spend most of its time and
    memory on unused cards.
    """
    wrapper = kits.trimmed_models(kit, corner_name, build, mode)
    chosen = find_bin(kit, kits.corner(corner_name).process, name, geometry)
    if device(name).card_mismatch:
        return wrapper
    body = _body(wrapper)
    text = body.read_text()
    head = [line for line in split_body(text) if INCLUDE.match(line)]
    kept, keep = [], True
    for line in kits.cut_subcircuits(text, [name]).splitlines():
        stripped = line.strip()
        match = re.match(r"\.model\s+(\S+)", stripped, re.IGNORECASE)
        if match:
            keep = match.group(1) == chosen.model
        elif not stripped.startswith("+") and not stripped.startswith("*"):
            keep = True
        if keep:
            kept.append(line)
    folder = wrapper.parent / "bins"
    lines = [f"* {name} card {chosen.model} cut from {body}"] + head + kept
    cut = _write(folder / f"{device(name).short}__{chosen.model}.spice", "\n".join(lines) + "\n")
    return _wrap(wrapper, cut, folder / f"{mode}__{device(name).short}__{chosen.model}.spice")


def process_parameters(kit, process):
    """(file, name, expression) of every parameter that the process switch varies."""
    found = []
    for path in kit.model_sources(process)["parameters"]:
        lines = path.read_text().splitlines()
        for number, line in enumerate(lines):
            match = PROCESS_LINE.match(line.strip())
            if not match:
                continue
            if number + 1 < len(lines) and lines[number + 1].lstrip().startswith("+"):
                raise DeviceError(f"{path}:{number + 2}: continued process parameter line")
            found.append((path, match.group(1), match.group(2).strip()))
    if not found:
        raise DeviceError(f"no MC_PR_SWITCH parameters in the {process} parameter files")
    return found


def die_models(kit, corner_name, build, values, tag):
    """A nominal model include whose process parameters hold one die's drawn values.

    ngspice draws a .param holding AGAUSS anew wherever it is used, so the kit's
    process section gives every instance its own sample. Writing the drawn values
    as plain numbers makes all instances of a deck share one die.
    """
    process = kits.corner(corner_name).process
    wrapper = kits.trimmed_models(kit, corner_name, build, "nominal")
    body = _body(wrapper)
    parameters = kit.model_sources(process)["parameters"]
    names = {name for _, name, _ in process_parameters(kit, process)}
    missing = names - set(values)
    if missing:
        raise DeviceError(f"die {tag}: no drawn value for {', '.join(sorted(missing))}")
    folder = wrapper.parent / "dies"

    # the parameter files with the drawn values in place
    lines = [f"* die {tag}: {kit.name} {corner_name} parameters with drawn process values"]
    for path in parameters:
        for line in path.read_text().splitlines():
            match = PROCESS_LINE.match(line.strip())
            if match:
                lines.append(f".param {match.group(1)} = {values[match.group(1)]:.10g}")
            else:
                lines.append(line)

    # the rest of the trimmed body, without its parameter includes
    rest = [line for line in body.read_text().splitlines()
            if not (INCLUDE.match(line) and Path(INCLUDE.match(line).group(1)) in parameters)]
    shared = _write(folder / "devices_without_parameters.spice", "\n".join(rest) + "\n")
    lines.append(f".include {shared}")
    die = _write(folder / f"die_{tag}.spice", "\n".join(lines) + "\n")
    return _wrap(wrapper, die, folder / f"nominal__die_{tag}.spice")
