import hashlib
import json
import os
import re
from dataclasses import dataclass
from pathlib import Path

KITS = {"sky130A": "sky130_fd_sc_hd"}

DEVICES = (
    "sky130_fd_pr__nfet_01v8",
    "sky130_fd_pr__pfet_01v8",
    "sky130_fd_pr__pfet_01v8_hvt",
)
SPECIAL_DEVICE = "sky130_fd_pr__special_nfet_01v8"


class KitError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float

    @property
    def liberty_name(self):
        return f"sky130_fd_sc_hd__{self.name}.lib"


CORNERS = {
    "tt_025C_1v80": Corner("tt_025C_1v80", "tt", 1.80, 25.0),
    "ss_100C_1v60": Corner("ss_100C_1v60", "ss", 1.60, 100.0),
    "ff_n40C_1v95": Corner("ff_n40C_1v95", "ff", 1.95, -40.0),
}


def corner(name):
    if name not in CORNERS:
        raise KitError(f"unknown corner {name!r}; known: {', '.join(CORNERS)}")
    return CORNERS[name]


class Kit:
    def __init__(self, name="sky130A", root=None):
        if name not in KITS:
            raise KitError(f"unknown kit {name!r}; VELA knows {', '.join(KITS)}")
        root = root or os.environ.get("PDK_ROOT")
        if not root:
            raise KitError("PDK_ROOT is not set")
        self.name = name
        self.library = KITS[name]
        self.root = Path(root) / name
        if not self.root.is_dir():
            raise KitError(f"kit folder missing: {self.root}")

    def path(self, relative):
        path = self.root / relative
        if not path.exists():
            raise KitError(f"kit file missing: {path}")
        return path

    @property
    def combined(self):
        return self.path("libs.tech/combined")

    @property
    def magicrc(self):
        return self.path(f"libs.tech/magic/{self.name}.magicrc")

    def layout(self, cell):
        return self.path(f"libs.ref/{self.library}/mag/{cell}.mag")

    def has_cell(self, cell):
        return (self.root / f"libs.ref/{self.library}/mag/{cell}.mag").is_file()

    @property
    def cell_netlist(self):
        return self.path(f"libs.ref/{self.library}/spice/{self.library}.spice")

    def liberty(self, corner_name):
        return self.path(f"libs.ref/{self.library}/lib/{corner(corner_name).liberty_name}")

    def verilog(self, cell):
        return self.path(f"libs.ref/{self.library}/verilog/{cell}.v")

    def special_files(self, process):
        base = f"libs.ref/sky130_fd_pr/spice/{SPECIAL_DEVICE}"
        return [self.path(f"{base}__{process}.pm3.spice"),
                self.path(f"{base}__mismatch.corner.spice")]

    def model_sources(self, process):
        continuous = "libs.tech/combined/continuous"
        return {
            "parameters": [self.path(f"{continuous}/parameters_fet_{process}.spice"),
                           self.path(f"{continuous}/parameters_res_nom.spice"),
                           self.path(f"{continuous}/parameters_cap_nom.spice")],
            "global": self.path(f"{continuous}/models_global.spice"),
            "fet": self.path(f"{continuous}/models_fet.spice"),
            "special": self.special_files(process),
        }


def cut_subcircuits(text, names):
    lines = text.splitlines()
    wanted = set(names)
    found = {}
    current = None
    for line in lines:
        if current is None:
            match = re.match(r"\.subckt\s+(\S+)", line, re.IGNORECASE)
            if match and match.group(1) in wanted:
                current = match.group(1)
                found[current] = [line]
            continue
        found[current].append(line)
        if re.match(r"\.ends\b", line, re.IGNORECASE):
            current = None
    missing = wanted - set(found)
    if missing:
        raise KitError(f"subcircuits not found in models_fet.spice: {', '.join(sorted(missing))}")
    return "\n".join("\n".join(found[name]) for name in names) + "\n"


def _digest(paths):
    hasher = hashlib.sha256()
    for path in paths:
        hasher.update(str(path).encode())
        hasher.update(Path(path).read_bytes())
    return hasher.hexdigest()


SWITCHES = {
    "nominal": {"MC_MM_SWITCH": 0, "MC_PR_SWITCH": 0},
    "mismatch": {"MC_MM_SWITCH": 1, "MC_PR_SWITCH": 0},
    "process": {"MC_MM_SWITCH": 0, "MC_PR_SWITCH": 1},
}


def model_files(kit, process):
    """The kit files that the trimmed models of a process are made from, in the order hashed."""
    sources = kit.model_sources(process)
    return sources["parameters"] + [sources["global"], sources["fet"]] + sources["special"]


def trimmed_models(kit, corner_name, build="build", mode="nominal"):
    """Write build/models/CORNER/ and return the include for the mode."""
    process = corner(corner_name).process
    if mode not in SWITCHES:
        raise KitError(f"unknown model mode {mode!r}")
    sources = kit.model_sources(process)
    files = model_files(kit, process)
    digest = _digest(files)
    folder = Path(build).resolve() / "models" / corner_name
    manifest = folder / "manifest.json"
    body = folder / "devices.spice"
    if not (manifest.exists() and json.loads(manifest.read_text()).get("sha256") == digest
            and body.exists()):
        folder.mkdir(parents=True, exist_ok=True)
        parts = [f"* trimmed {kit.name} models for {corner_name}, written by vela.kit"]
        parts += [f".include {path}" for path in sources["parameters"]]
        parts.append(f".include {sources['global']}")
        parts.append(cut_subcircuits(sources["fet"].read_text(), DEVICES))
        parts += [f".include {path}" for path in sources["special"]]
        body.write_text("\n".join(parts) + "\n")
        manifest.write_text(json.dumps({"sha256": digest, "sources": [str(f) for f in files]}))
    wrapper = folder / f"{mode}.spice"
    lines = [f"* {mode} models for {corner_name}, written by vela.kit"]
    lines += [f".param {key}={value}" for key, value in SWITCHES[mode].items()]
    lines += [".param corner_factor=1", ".param process_mc_factor=1", ".param mismatch_factor=1",
              f".include {body}"]
    text = "\n".join(lines) + "\n"
    if not wrapper.exists() or wrapper.read_text() != text:
        wrapper.write_text(text)
    return wrapper


def full_models(kit, corner_name, mode="nominal"):
    """The .lib line for the whole combined library, for comparison runs."""
    process = corner(corner_name).process
    section = process if mode == "nominal" else f"{process}_mm"
    return f".lib {kit.combined / 'sky130.lib.spice'} {section}"
