import re
from dataclasses import dataclass, field

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

THRESHOLDS = (
    "input_threshold_pct_rise", "input_threshold_pct_fall",
    "output_threshold_pct_rise", "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
    "slew_derate_from_library",
    "nom_process", "nom_temperature", "nom_voltage",
)
UNITS = ("time_unit", "voltage_unit", "leakage_power_unit", "current_unit",
         "pulling_resistance_unit")


class HeaderError(Exception):
    pass


@dataclass
class Header:
    source: str
    name: str
    numbers: dict = field(default_factory=dict)
    units: dict = field(default_factory=dict)
    capacitive_load_unit: tuple = ()
    operating_conditions: dict = field(default_factory=dict)
    default_operating_conditions: str = ""
    voltage_map: list = field(default_factory=list)
    driver_waveform: str = ""
    max_capacitance: dict = field(default_factory=dict)

    def number(self, key):
        return self.numbers[key]

    def ramp(self, slew):
        """Full-swing duration of the library's straight ramp for a table slew."""
        lower = self.number("slew_lower_threshold_pct_rise")
        upper = self.number("slew_upper_threshold_pct_rise")
        return slew * self.number("slew_derate_from_library") / ((upper - lower) / 100.0)

    @property
    def time_scale(self):
        return unit_scale(self.units["time_unit"], "s")

    @property
    def capacitance_scale(self):
        value, unit = self.capacitive_load_unit
        return value * {"ff": 1e-15, "pf": 1e-12, "nf": 1e-9}[unit.lower()]

    @property
    def power_scale(self):
        return unit_scale(self.units["leakage_power_unit"], "W")

    @property
    def voltage_scale(self):
        return unit_scale(self.units["voltage_unit"], "V")

    @property
    def energy_scale(self):
        return self.capacitance_scale * self.voltage_scale ** 2


PREFIX = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "k": 1e3}


def unit_scale(text, base):
    match = re.fullmatch(rf"({NUMBER})\s*([munpfk]?){base}", text.strip(), re.IGNORECASE)
    if not match:
        raise HeaderError(f"cannot read unit {text!r}")
    return float(match.group(1)) * PREFIX[match.group(2).lower()]


def read_header(path, cells=()):
    """Library-level attributes of a Liberty file, and max_capacitance of the named cells."""
    text = open(path).read()
    first_cell = text.find("\n    cell (")
    if first_cell < 0:
        match = re.search(r"\n\s*cell\s*\(", text)
        first_cell = match.start() if match else len(text)
    head = text[:first_cell]
    name = re.search(r'library\s*\(\s*"?([^")]+)"?\s*\)', head)
    if not name:
        raise HeaderError(f"{path}: no library group")
    header = Header(source=str(path), name=name.group(1))
    for key in THRESHOLDS:
        match = re.search(rf"^\s*{key}\s*:\s*({NUMBER})\s*;", head, re.MULTILINE)
        if not match:
            raise HeaderError(f"{path}: header attribute {key} missing")
        header.numbers[key] = float(match.group(1))
    for key in UNITS:
        match = re.search(rf'^\s*{key}\s*:\s*"([^"]+)"\s*;', head, re.MULTILINE)
        if not match:
            raise HeaderError(f"{path}: header attribute {key} missing")
        header.units[key] = match.group(1)
    match = re.search(rf'capacitive_load_unit\s*\(\s*({NUMBER})\s*,\s*"?(\w+)"?\s*\)', head)
    if not match:
        raise HeaderError(f"{path}: capacitive_load_unit missing")
    header.capacitive_load_unit = (float(match.group(1)), match.group(2))
    match = re.search(r'default_operating_conditions\s*:\s*"([^"]+)"', head)
    if not match:
        raise HeaderError(f"{path}: default_operating_conditions missing")
    header.default_operating_conditions = match.group(1)
    match = re.search(r'operating_conditions\s*\(\s*"([^"]+)"\s*\)\s*\{([^}]*)\}', head)
    if not match:
        raise HeaderError(f"{path}: operating_conditions missing")
    conditions = {"name": match.group(1)}
    for key, value in re.findall(rf"(\w+)\s*:\s*({NUMBER}|\"[^\"]*\")\s*;", match.group(2)):
        conditions[key] = value.strip('"')
    header.operating_conditions = conditions
    header.voltage_map = [(pin, float(value)) for pin, value in
                          re.findall(rf'voltage_map\s*\(\s*"([^"]+)"\s*,\s*({NUMBER})\s*\)', head)]
    if not header.voltage_map:
        raise HeaderError(f"{path}: voltage_map missing")
    match = re.search(r'driver_model\s*:\s*"([^"]+)"', head)
    header.driver_waveform = match.group(1) if match else ""
    for cell in cells:
        start = text.find(f'cell ("{cell}")')
        if start < 0:
            raise HeaderError(f"{path}: cell {cell} missing")
        end = text.find("\n    cell (", start + 1)
        body = text[start:end if end > 0 else len(text)]
        values = re.findall(rf"max_capacitance\s*:\s*({NUMBER})\s*;", body)
        if not values:
            raise HeaderError(f"{path}: {cell} has no max_capacitance")
        header.max_capacitance[cell] = min(float(value) for value in values)
    return header
