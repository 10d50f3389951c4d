import functools
import itertools
import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

NAME = re.compile(r"^sky130_fd_sc_hd__[a-z0-9]+_[0-9]+$")
FOLDER = Path("cells")

DIRECTIONS = ("input", "output", "internal")
EDGES = ("rise", "fall")
CRITERIA = ("pushout", "glitch")
DELAY_TYPES = ("rising_edge", "falling_edge", "combinational", "clear", "preset")
CONSTRAINT_TYPES = ("setup_rising", "hold_rising", "setup_falling", "hold_falling",
                    "recovery_rising", "removal_rising")
PULSE_TYPES = ("min_pulse_width",)
SENSES = ("positive_unate", "negative_unate", "non_unate", "")
STORAGE_GROUPS = ("ff", "latch", "statetable")
CLOCK_GATING = ("latch_posedge", "")


class CellListError(Exception):
    pass


class NotBuilt(Exception):
    pass


class DescriptionError(Exception):
    pass


def read_cell_list(path):
    path = Path(path)
    if not path.exists():
        raise CellListError(f"cell list missing: {path}")
    if not path.is_file():
        raise CellListError(f"cell list is not a file: {path}")
    cells = []
    try:
        lines = path.read_text().splitlines()
    except UnicodeDecodeError:
        raise CellListError(f"{path}: not a text file") from None
    for number, raw in enumerate(lines, start=1):
        line = raw.split("#", 1)[0].strip()
        if not line:
            continue
        if not NAME.match(line):
            raise CellListError(f"{path}:{number}: not a cell name: {raw.strip()!r}")
        if line in cells:
            raise CellListError(f"{path}:{number}: {line} listed twice")
        cells.append(line)
    if not cells:
        raise CellListError(f"{path}: no cells listed")
    return cells


def short_name(cell):
    return cell.split("__", 1)[1]


def when(state):
    return "&".join(pin if level else f"!{pin}" for pin, level in state.items())


@dataclass(frozen=True)
class Edge:
    """One measured edge of an arc with its side-input levels and, for a constraint, its criterion."""
    edge: str
    side: dict = field(default_factory=dict)
    criterion: str = ""
    output_edge: str = ""
    stored: int = None


@dataclass(frozen=True)
class Arc:
    pin: str
    related_pin: str
    timing_type: str
    timing_sense: str = ""
    when: str = ""
    sdf_cond: str = ""
    edges: tuple = ()

    @property
    def kind(self):
        if self.timing_type in DELAY_TYPES:
            return "delay"
        if self.timing_type in PULSE_TYPES:
            return "pulse"
        return "constraint"


@dataclass(frozen=True)
class Description:
    cell: str
    ports: tuple
    pins: dict
    storage: dict
    arcs: tuple
    leakage_pins: tuple
    path: Path = None
    test_cell: dict = None
    clock_gating: str = ""

    def pins_of(self, direction):
        return tuple(name for name, pin in self.pins.items() if pin["direction"] == direction)

    @property
    def inputs(self):
        return self.pins_of("input")

    @property
    def outputs(self):
        return self.pins_of("output")

    def arcs_of(self, kind):
        return tuple(arc for arc in self.arcs if arc.kind == kind)

    def function(self, pin):
        return self.pins[pin].get("function", self.pins[pin].get("state_function", ""))

    @functools.cached_property
    def attributes(self):
        """The storage's attributes; a statetable's are its enable and data_in, read once."""
        if self.storage["group"] == "statetable":
            return statetable_attributes(self.path, self.storage)
        return self.storage.get("attributes", {})

    def variable_levels(self, value):
        variables = self.storage.get("variables", [])
        return {name: (value if index == 0 else 1 - value) for index, name in enumerate(variables)}

    def open_level(self, open_):
        """The storage clock's level at which a latch is open, or closed where open_ is false."""
        clock = self.storage_clock
        for level in (0, 1):
            if evaluate(self.attributes["enable"], {clock: level}) == int(open_):
                return level
        raise DescriptionError(f"{self.path}: enable does not follow {clock}")

    def output_level(self, output, value, levels):
        """The level of output at the given input levels when the storage holds value."""
        return evaluate(self.function(output), dict(levels, **self.variable_levels(value)))

    def reads(self, output, pin):
        """Whether an output's function reads the pin itself, as a gated clock reads its clock."""
        return pin in TOKEN.findall(self.function(output))

    def follows_while_open(self, output):
        """Whether output follows the stored value while a latch is open."""
        if not self.transparent:
            return False
        levels = {self.storage_clock: self.open_level(True)}
        return self.output_level(output, 0, levels) != self.output_level(output, 1, levels)

    def leakage_states(self):
        """Every level combination of the leakage pins that the cell can hold, high before low.

        An active clear or preset forces the stored value, so a state whose output
        disagrees with it is left out.
        """
        states = []
        for levels in itertools.product((1, 0), repeat=len(self.leakage_pins)):
            state = dict(zip(self.leakage_pins, levels))
            forced = self.forced(state)
            outputs = [pin for pin in state if pin in self.outputs]
            values = (0, 1) if forced is None else (forced,)
            if any(all(state[pin] == self.output_level(pin, value, state) for pin in outputs)
                   for value in values):
                states.append(state)
        return states

    def asynchronous_pins(self):
        """Each input that the storage's clear or preset reads, with that attribute's name."""
        attributes = self.attributes
        found = {}
        for key in ("clear", "preset"):
            for token in TOKEN.findall(attributes.get(key, "")):
                if token in self.inputs:
                    found[token] = key
        return found

    def forced(self, levels):
        """The value that an active clear or preset, or an open latch, stores at the given levels,
        else None."""
        attributes = self.attributes
        clear = "clear" in attributes and evaluate(attributes["clear"], levels)
        preset = "preset" in attributes and evaluate(attributes["preset"], levels)
        if clear and preset:
            raise DescriptionError(f"{self.path}: clear and preset both active at {when(levels)}")
        if clear:
            return 0
        if preset:
            return 1
        if self.transparent and evaluate(attributes["enable"], levels):
            return evaluate(attributes["data_in"], levels)
        return None

    @property
    def transparent(self):
        """A latch or a latch statetable, which takes data_in while enable holds."""
        return self.storage["group"] in ("latch", "statetable")

    def clocks(self):
        return tuple(name for name, pin in self.pins.items() if pin.get("clock"))

    @property
    def storage_clock(self):
        """The pin that stores a value: clocked_on of a flip-flop, enable of a latch."""
        attributes = self.attributes
        for key in ("clocked_on", "enable"):
            pins = [token for token in TOKEN.findall(attributes.get(key, "")) if token in self.inputs]
            if len(set(pins)) == 1:
                return pins[0]
        raise DescriptionError(f"{self.path}: storage group {self.storage['group']} names no clock")

    @property
    def storage_inputs(self):
        """The inputs that next_state or data_in reads."""
        attributes = self.attributes
        read = attributes.get("next_state", attributes.get("data_in", ""))
        return tuple(pin for pin in self.inputs if pin in TOKEN.findall(read))

    def observed(self, related_pin):
        """The output whose delay from related_pin decides a constraint or pulse."""
        for arc in self.arcs_of("delay"):
            if arc.related_pin == related_pin:
                return arc.pin
        if len(self.outputs) == 1:
            return self.outputs[0]
        raise DescriptionError(f"{self.path}: no delay arc from {related_pin} names the output to watch")

    def stored_output(self, output, value):
        """The level of output when the storage holds value, with a latch closed."""
        levels = {self.storage_clock: self.open_level(False)} if self.transparent else {}
        try:
            return self.output_level(output, value, levels)
        except DescriptionError:
            raise DescriptionError(f"{self.path}: {output} is not a function of the storage "
                                   f"variables") from None

    def capture_levels(self, value, held=None):
        """Levels of the unclocked inputs under which the storage takes value.

        Pins in held keep their levels; the others take the first combination, low
        before high in the order of the pins, that sets next_state to value for any
        stored state and leaves clear and preset inactive.
        """
        held = dict(held or {})
        attributes = self.attributes
        clock = self.storage_clock
        free = [pin for pin in self.inputs if pin != clock and pin not in held]
        for levels in itertools.product((0, 1), repeat=len(free)):
            state = dict(held, **dict(zip(free, levels)))
            taken = set()
            for stored in (0, 1):
                known = dict(state, **self.variable_levels(stored))
                taken.add(evaluate(attributes.get("next_state", attributes.get("data_in", "")), known))
                for key in ("clear", "preset"):
                    if key in attributes and evaluate(attributes[key], known):
                        taken.add(None)
            if taken == {value}:
                return {pin: state[pin] for pin in self.inputs if pin in state}
        raise DescriptionError(f"{self.path}: no input levels store {value} with {when(held) or 'no pin held'}")


TOKEN = re.compile(r"\s*([A-Za-z_][A-Za-z0-9_]*|[01]|[!&*|+^()'])")
TABLE_LEVELS = {"L": 0, "H": 1}


def statetable_rows(path, storage):
    """(input levels, next state) of each row of a one-variable statetable; None holds."""
    inputs = storage.get("inputs")
    variables = storage.get("variables")
    if not isinstance(inputs, list) or not inputs or not isinstance(variables, list) or len(variables) != 1:
        fail(path, "statetable: inputs must list pins and variables must name one internal pin")
    text = storage.get("table")
    if not isinstance(text, str) or not text.strip():
        fail(path, "statetable: table must be a non-empty string")
    rows = []
    for row in text.split(","):
        fields = [field.split() for field in row.split(":")]
        if len(fields) != 3 or len(fields[0]) != len(inputs) or len(fields[2]) != 1:
            fail(path, f"statetable: cannot read the row {row.strip()!r}")
        levels = {pin: TABLE_LEVELS[level] for pin, level in zip(inputs, fields[0]) if level in TABLE_LEVELS}
        if any(level not in ("L", "H", "-") for level in fields[0]) or fields[2][0] not in ("L", "H", "N"):
            fail(path, f"statetable: cannot read the row {row.strip()!r}")
        rows.append((levels, TABLE_LEVELS.get(fields[2][0])))
    return inputs, rows


def statetable_attributes(path, storage):
    """enable and data_in of a statetable whose rows either take one input's level or hold.

    Every combination of the inputs must match exactly one row, and the rows that do
    not hold must take the level of one and the same input.
    """
    inputs, rows = statetable_rows(path, storage)
    taking = [(levels, value) for levels, value in rows if value is not None]
    data = [pin for pin in inputs
            if taking and all(pin in levels and levels[pin] == value for levels, value in taking)]
    if len(data) != 1:
        fail(path, "statetable: the rows that do not hold must take the level of one input")
    terms = dict.fromkeys(when({pin: level for pin, level in levels.items() if pin != data[0]}) or "1"
                          for levels, _ in taking)
    enable = "|".join(f"({term})" if "&" in term and len(terms) > 1 else term for term in terms)
    for combination in itertools.product((0, 1), repeat=len(inputs)):
        state = dict(zip(inputs, combination))
        matched = [value for levels, value in rows
                   if all(state[pin] == level for pin, level in levels.items())]
        if len(matched) != 1:
            fail(path, f"statetable: {when(state)} matches {len(matched)} rows, not one")
        expected = state[data[0]] if evaluate(enable, state) else None
        if matched[0] != expected:
            fail(path, f"statetable: {when(state)} is neither taken from {data[0]} nor held")
    return {"enable": enable, "data_in": data[0]}


def evaluate(expression, levels):
    """The value of a Liberty function (!, &, |, ^ and parentheses) at the given levels."""
    tokens = TOKEN.findall(expression)
    if "".join(tokens) != "".join(expression.split()) or not tokens:
        raise DescriptionError(f"cannot read the function {expression!r}")
    position = 0

    def peek():
        return tokens[position] if position < len(tokens) else ""

    def take():
        nonlocal position
        position += 1
        return tokens[position - 1]

    def operand():
        token = take() if position < len(tokens) else ""
        if token == "!":
            return 1 - operand()
        if token == "(":
            value = either()
            if take() != ")":
                raise DescriptionError(f"unbalanced parentheses in {expression!r}")
            return value
        if token in ("0", "1"):
            return int(token)
        if token in levels:
            return int(levels[token])
        raise DescriptionError(f"{expression!r}: no level for {token or 'an operand'}")

    def both():
        value = operand()
        while peek() in ("&", "*"):
            take()
            value &= operand()
        return value

    def exclusive():
        value = both()
        while peek() == "^":
            take()
            value ^= both()
        return value

    def either():
        value = exclusive()
        while peek() in ("|", "+"):
            take()
            value |= exclusive()
        return value

    value = either()
    if position != len(tokens):
        raise DescriptionError(f"cannot read the function {expression!r}")
    return value


def fail(path, message):
    raise DescriptionError(f"{path}: {message}")


def text_field(path, record, key, where, choices=None, required=True):
    value = record.get(key, "")
    if not isinstance(value, str) or (required and not value):
        fail(path, f"{where}: {key} must be a non-empty string")
    if choices is not None and value not in choices:
        fail(path, f"{where}: {key} {value!r} is not one of {', '.join(filter(None, choices))}")
    return value


def levels(path, record, where, pins):
    side = record.get("side", {})
    if not isinstance(side, dict):
        fail(path, f"{where}: side must be a table of pin levels")
    for pin, level in side.items():
        if pin not in pins or pins[pin]["direction"] != "input":
            fail(path, f"{where}: side pin {pin} is not an input of the cell")
        if level not in (0, 1):
            fail(path, f"{where}: side level of {pin} must be 0 or 1, not {level!r}")
    return dict(side)


def read_edge(path, record, where, pins, constraint):
    if not isinstance(record, dict):
        fail(path, f"{where}: an edge must be a table")
    edge = text_field(path, record, "edge", where, EDGES)
    where = f"{where} {edge}"
    side = levels(path, record, where, pins)
    criterion = record.get("criterion", "")
    output_edge = record.get("output_edge", "")
    if constraint:
        text_field(path, record, "criterion", where, CRITERIA)
        if criterion == "pushout":
            text_field(path, record, "output_edge", where, EDGES)
        elif output_edge:
            fail(path, f"{where}: a glitch criterion has no output edge")
    elif criterion or output_edge:
        fail(path, f"{where}: only a constraint or pulse edge carries a criterion")
    stored = record.get("stored")
    if stored is not None and (not constraint or stored not in (0, 1)):
        fail(path, f"{where}: stored must be 0 or 1, on a constraint edge")
    unknown = set(record) - {"edge", "side", "criterion", "output_edge", "stored"}
    if unknown:
        fail(path, f"{where}: unknown keys {', '.join(sorted(unknown))}")
    return Edge(edge=edge, side=side, criterion=criterion, output_edge=output_edge, stored=stored)


def read_arc(path, record, index, pins):
    where = f"arc {index + 1}"
    if not isinstance(record, dict):
        fail(path, f"{where}: an arc must be a table")
    pin = text_field(path, record, "pin", where)
    related = text_field(path, record, "related_pin", where)
    for name in (pin, related):
        if name not in pins:
            fail(path, f"{where}: {name} is not a pin of the cell")
    timing_type = text_field(path, record, "timing_type", where,
                             DELAY_TYPES + CONSTRAINT_TYPES + PULSE_TYPES)
    where = f"{where} ({pin} {timing_type} {related})"
    sense = record.get("timing_sense", "")
    if sense not in SENSES:
        fail(path, f"{where}: timing_sense {sense!r} is not one of {', '.join(filter(None, SENSES))}")
    edges = record.get("edge", [])
    if not isinstance(edges, list) or not edges:
        fail(path, f"{where}: no measured edge")
    constraint = timing_type not in DELAY_TYPES
    read = tuple(read_edge(path, edge, where, pins, constraint) for edge in edges)
    unknown = set(record) - {"pin", "related_pin", "timing_type", "timing_sense", "when", "sdf_cond", "edge"}
    if unknown:
        fail(path, f"{where}: unknown keys {', '.join(sorted(unknown))}")
    return Arc(pin=pin, related_pin=related, timing_type=timing_type, timing_sense=sense,
               when=record.get("when", ""), sdf_cond=record.get("sdf_cond", ""), edges=read)


def read_description(path):
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        fail(path, f"not a TOML description: {error}")
    cell = text_field(path, data, "cell", "cell")
    if path.stem != cell:
        fail(path, f"describes {cell}, not {path.stem}")
    ports = data.get("ports")
    if not isinstance(ports, list) or not ports or not all(isinstance(port, str) for port in ports):
        fail(path, "ports must be a list of names in the netlist's order")
    pins = data.get("pins")
    if not isinstance(pins, dict) or not pins:
        fail(path, "no pins")
    for name, pin in pins.items():
        if not isinstance(pin, dict):
            fail(path, f"pin {name} must be a table")
        text_field(path, pin, "direction", f"pin {name}", DIRECTIONS)
        if pin["direction"] != "internal" and name not in ports:
            fail(path, f"pin {name} is not a port")
    storage = data.get("storage")
    if not isinstance(storage, dict):
        fail(path, "no storage group")
    text_field(path, storage, "group", "storage", STORAGE_GROUPS)
    if storage["group"] == "latch":
        for key in ("enable", "data_in"):
            text_field(path, storage.get("attributes", {}), key, "storage.attributes")
    if storage["group"] == "statetable":
        statetable_attributes(path, storage)
        for name in storage["inputs"]:
            if name not in pins or pins[name]["direction"] != "input":
                fail(path, f"statetable: {name} is not an input of the cell")
        internal = storage["variables"][0]
        if internal not in pins or pins[internal]["direction"] != "internal":
            fail(path, f"statetable: {internal} is not an internal pin of the cell")
    clock_gating = data.get("clock_gating_integrated_cell", "")
    if clock_gating not in CLOCK_GATING:
        fail(path, f"clock_gating_integrated_cell {clock_gating!r} is not one of "
                   f"{', '.join(filter(None, CLOCK_GATING))}")
    if clock_gating and storage["group"] != "statetable":
        fail(path, "a clock gate's storage must be a statetable")
    arcs = data.get("arc")
    if not isinstance(arcs, list) or not arcs:
        fail(path, "no arcs")
    arcs = tuple(read_arc(path, record, index, pins) for index, record in enumerate(arcs))
    leakage_pins = tuple(data.get("leakage", {}).get("pins", ()))
    if not leakage_pins or any(pin not in pins for pin in leakage_pins):
        fail(path, "leakage pins must name pins of the cell")
    return Description(cell=cell, ports=tuple(ports), pins=dict(pins), storage=dict(storage),
                       arcs=arcs, leakage_pins=leakage_pins, path=path,
                       test_cell=read_test_cell(path, data.get("test_cell"), pins, storage),
                       clock_gating=clock_gating)


SIGNAL_TYPES = ("test_scan_in", "test_scan_enable", "test_scan_out")


def read_test_cell(path, record, pins, storage):
    """The scan cell's test view: its next_state in test mode and each scan pin's signal_type."""
    if record is None:
        return None
    if not isinstance(record, dict):
        fail(path, "test_cell must be a table")
    if storage["group"] != "ff":
        fail(path, "test_cell: only a flip-flop has a test view here")
    text_field(path, record, "next_state", "test_cell")
    types = record.get("signal_type", {})
    if not isinstance(types, dict) or not types:
        fail(path, "test_cell: signal_type must name the scan pins")
    for pin, kind in types.items():
        if pin not in pins:
            fail(path, f"test_cell: {pin} is not a pin of the cell")
        if kind not in SIGNAL_TYPES:
            fail(path, f"test_cell: signal_type {kind!r} of {pin} is not one of {', '.join(SIGNAL_TYPES)}")
    unknown = set(record) - {"next_state", "signal_type"}
    if unknown:
        fail(path, f"test_cell: unknown keys {', '.join(sorted(unknown))}")
    return {"next_state": record["next_state"], "signal_type": dict(types)}


def describe(cell, folder=FOLDER):
    """The description of a cell from FOLDER/CELL.toml; NotBuilt where no file describes it."""
    path = Path(folder) / f"{cell}.toml"
    if not path.is_file():
        raise NotBuilt(f"{cell} has no description {path}; it is not characterised and stands in "
                       f"signoff/pending")
    return read_description(path)
