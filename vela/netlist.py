import math
import re
from dataclasses import dataclass
from pathlib import Path

import pandas as pd

DEVICE_COLUMNS = ["name", "model", "drain", "gate", "source", "bulk",
                  "w", "l", "nf", "ad", "as_", "pd", "ps"]
CAPACITOR_COLUMNS = ["name", "node1", "node2", "farads"]

# Neither the kit netlist nor Magic's output carries an .option scale line.
# Both are written for the kit's model files, which set .option scale=1.0u.
KIT_SCALE = 1e-6

SUFFIXES = {"meg": 1e6, "mil": 25.4e-6, "t": 1e12, "g": 1e9, "k": 1e3, "m": 1e-3,
            "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}

NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpf])?[a-z]*$",
                    re.IGNORECASE)


class NetlistError(Exception):
    pass


@dataclass
class Subcircuit:
    name: str
    path: Path
    ports: list
    devices: pd.DataFrame
    capacitors: pd.DataFrame
    scale: float


def spice_number(text):
    """The value of a SPICE number such as 0.20451f, 1e+06u or 2meg."""
    match = NUMBER.match(text.strip())
    if not match:
        raise ValueError(f"not a SPICE number: {text!r}")
    value = float(match.group(1))
    if match.group(2):
        value *= SUFFIXES[match.group(2).lower()]
    return value


def logical_lines(path):
    """Yield (line number, text) with continuation lines joined."""
    current = None
    start = 0
    for number, raw in enumerate(Path(path).read_text().splitlines(), start=1):
        line = raw.split(" $", 1)[0].rstrip()
        stripped = line.strip()

        # comments may sit between a line and its continuation
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if current is None:
                raise NetlistError(f"{path}:{number}: continuation with no line before it")
            current += " " + stripped[1:].strip()
            continue
        if current is not None:
            yield start, current
        current, start = stripped, number
    if current is not None:
        yield start, current


def file_scale(path):
    """The scale of an .option line in the file, or None."""
    for _, line in logical_lines(path):
        if re.match(r"\.options?\b", line, re.IGNORECASE):
            match = re.search(r"\bscale\s*=\s*(\S+)", line, re.IGNORECASE)
            if match:
                return spice_number(match.group(1))
    return None


def split_fields(line):
    positional, parameters = [], {}
    for token in re.sub(r"\s*=\s*", "=", line).split():
        if "=" in token:
            key, value = token.split("=", 1)
            parameters[key.lower()] = value
        else:
            if parameters:
                raise ValueError(f"node or model {token!r} after parameters")
            positional.append(token)
    return positional, parameters


def parse_transistor(line, scale):
    positional, parameters = split_fields(line)
    if len(positional) != 6:
        raise ValueError(f"expected name, four nodes and a model, found {len(positional)} fields")
    if "w" not in parameters or "l" not in parameters:
        raise ValueError("no w or l")
    name, drain, gate, source, bulk, model = positional
    micron = scale / 1e-6

    def scaled(key, power):
        if key not in parameters:
            return math.nan
        return spice_number(parameters[key]) * micron ** power

    nf = spice_number(parameters["nf"]) if "nf" in parameters else 1
    return {"name": name, "model": model, "drain": drain, "gate": gate, "source": source,
            "bulk": bulk, "w": scaled("w", 1), "l": scaled("l", 1), "nf": int(nf),
            "ad": scaled("ad", 2), "as_": scaled("as", 2),
            "pd": scaled("pd", 1), "ps": scaled("ps", 1)}


def parse_capacitor(line):
    positional, parameters = split_fields(line)
    if len(positional) == 4:
        value = positional[3]
    elif len(positional) in (3, 4) and "c" in parameters:
        value = parameters["c"]
    else:
        raise ValueError("expected name, two nodes and a value")
    return {"name": positional[0], "node1": positional[1], "node2": positional[2],
            "farads": spice_number(value)}


def read_subcircuit(path, cell, scale=None):
    """Read subcircuit CELL of a SPICE file into ports, devices and capacitors.

    W, L, PD and PS are in um and AD and AS in um2. The scale is the argument
    if given, else that of an .option scale line in the file, else KIT_SCALE.
    """
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"netlist missing: {path}")
    if scale is None:
        scale = file_scale(path) or KIT_SCALE
    ports = None
    devices, capacitors = [], []

    # find the subcircuit
    lines = logical_lines(path)
    for number, line in lines:
        fields = line.split()
        if fields[0].lower() == ".subckt" and len(fields) > 1 and fields[1] == cell:
            ports = [field for field in fields[2:] if "=" not in field]
            break
    if ports is None:
        raise NetlistError(f"{path}: no subcircuit {cell}")

    # read its elements
    for number, line in lines:
        kind = line[0].lower()
        if line.lower().startswith(".ends"):
            break
        try:
            if kind in "xm":
                devices.append(parse_transistor(line, scale))
            elif kind == "c":
                capacitors.append(parse_capacitor(line))
            elif kind == ".":
                continue
            else:
                raise ValueError(f"unsupported element {line.split()[0]!r}")
        except ValueError as error:
            raise NetlistError(f"{path}:{number}: cannot read device line: {error}: {line}") from None
    else:
        raise NetlistError(f"{path}: subcircuit {cell} has no .ends")

    return Subcircuit(
        name=cell, path=path, ports=ports, scale=scale,
        devices=pd.DataFrame(devices, columns=DEVICE_COLUMNS),
        capacitors=pd.DataFrame(capacitors, columns=CAPACITOR_COLUMNS),
    )
