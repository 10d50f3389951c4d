import math
import re
from dataclasses import dataclass, field
from difflib import SequenceMatcher
from pathlib import Path

from vela.checks import validation
from vela.liberty import header
from vela.liberty import points as sigma_points


RELATIVE = validation.REBUILT_RELATIVE
ABSOLUTE = validation.REBUILT_ABSOLUTE
TABLE_ATTRIBUTES = ("index_1", "index_2", "values")
NAMING_ATTRIBUTES = ("related_pin", "timing_type", "when", "sigma_type")
SHOWN = 40
TOKEN = re.compile(r"""
    (?P<continuation>\\[ \t]*\r?\n)
  | (?P<newline>\n)
  | (?P<space>[ \t\r\f]+)
  | (?P<comment>/\*.*?\*/)
  | (?P<string>"[^"\n]*")
  | (?P<punctuation>[(){}:;,])
  | (?P<word>[\w.+\-]+)
""", re.VERBOSE | re.DOTALL)


class RebuiltError(Exception):
    pass


@dataclass
class Token:
    kind: str
    text: str
    line: int


@dataclass
class Statement:
    """A group, a simple or complex attribute or a comment, with the line it starts on."""
    kind: str
    name: str
    line: int
    values: list = field(default_factory=list)
    children: list = field(default_factory=list)

    def attribute(self, name):
        for child in self.children:
            if child.kind == "simple" and child.name == name:
                return unquoted(child.values[0])
        return None

    def label(self):
        if self.kind == "comment":
            return f"comment {self.name}"
        if self.kind != "group":
            return self.name
        text = " ".join([self.name] + [unquoted(value) for value in self.values])
        naming = [f"{name} {self.attribute(name)}" for name in NAMING_ATTRIBUTES
                  if self.attribute(name) is not None]
        return text + (f" ({', '.join(naming)})" if naming else "")

    def signature(self):
        if self.kind == "group":
            return ("group", self.name, tuple(self.values),
                    tuple(self.attribute(name) for name in NAMING_ATTRIBUTES))
        return (self.kind, self.name)


@dataclass
class Outcome:
    differences: list = field(default_factory=list)
    figures: int = 0
    table_figures: int = 0
    groups: int = 0
    absent: dict = field(default_factory=dict)
    time_unit: str = ""
    outside: list = field(default_factory=list)
    partial: list = field(default_factory=list)


def unquoted(text):
    return text[1:-1] if text.startswith('"') else text


def tokens(text):
    found, line, position = [], 1, 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            if text.startswith("/*", position):
                raise RebuiltError(f"line {line}: a comment is never closed")
            if text[position] == '"':
                raise RebuiltError(f"line {line}: a string is never closed on its line")
            rest = text[position:].split("\n", 1)[0]
            raise RebuiltError(f"line {line}: cannot parse {rest.strip()!r}")
        kind = match.lastgroup
        if kind in ("comment", "string", "punctuation", "word"):
            found.append(Token(kind, match.group(), line))
        line += match.group().count("\n")
        position = match.end()
    return found


class Reader:
    def __init__(self, text):
        self.tokens = tokens(text)
        self.place = 0

    def peek(self):
        return self.tokens[self.place] if self.place < len(self.tokens) else None

    def take(self, expected, what):
        """The next token, which must be the expected text, or a string or word for "value"."""
        token = self.peek()
        if token is None:
            raise RebuiltError(f"the text ends inside {what}")
        wanted = token.kind in ("string", "word") if expected == "value" else token.text == expected
        if not wanted:
            raise RebuiltError(f"line {token.line}: {token.text!r} in {what}")
        self.place += 1
        return token

    def arguments(self, name):
        values = []
        while True:
            token = self.peek()
            if token is not None and token.text == ")" and not values:
                break
            values.append(self.take("value", f"the arguments of {name}").text)
            if self.peek() is not None and self.peek().text == ",":
                self.place += 1
                continue
            break
        self.take(")", f"the arguments of {name}")
        return values

    def statements(self, opened=None):
        found = []
        while True:
            token = self.peek()
            if token is None:
                if opened is not None:
                    raise RebuiltError(f"line {opened.line}: {opened.name} is never closed")
                return found
            self.place += 1
            if token.text == "}":
                if opened is None:
                    raise RebuiltError(f"line {token.line}: a closing brace with no group open")
                return found
            if token.kind == "comment":
                found.append(Statement("comment", token.text, token.line))
                continue
            if token.kind != "word":
                raise RebuiltError(f"line {token.line}: {token.text!r} where a statement should start")
            found.append(self.statement(token))

    def statement(self, name):
        following = self.peek()
        if following is None:
            raise RebuiltError(f"line {name.line}: the text ends after {name.text!r}")
        self.place += 1
        if following.text == ":":
            value = self.take("value", f"the value of {name.text}")
            self.take(";", f"the value of {name.text}")
            return Statement("simple", name.text, name.line, [value.text])
        if following.text != "(":
            raise RebuiltError(f"line {following.line}: {name.text} is followed by "
                               f"{following.text!r}, not a colon or an opening parenthesis")
        values = self.arguments(name.text)
        after = self.peek()
        if after is not None and after.text == "{":
            self.place += 1
            group = Statement("group", name.text, name.line, values)
            group.children = self.statements(group)
            return group
        self.take(";", f"{name.text} ( )")
        return Statement("complex", name.text, name.line, values)


def read(path, role):
    """The library group of a Liberty file and its time unit in seconds."""
    path = Path(path)
    if not path.is_file():
        raise RebuiltError(f"{role} library missing: {path}")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise RebuiltError(f"{role} library {path} cannot be read: {error}") from None
    try:
        statements = Reader(text).statements()
    except RebuiltError as error:
        raise RebuiltError(f"{role} library {path}: {error}") from None
    libraries = [statement for statement in statements if statement.kind == "group"]
    stray = [statement for statement in statements if statement.kind not in ("group", "comment")]
    if len(libraries) != 1 or libraries[0].name != "library" or stray:
        raise RebuiltError(f"{role} library {path}: the text must hold one library group and "
                           f"nothing else but comments")
    library = libraries[0]
    units = [child for child in library.children if child.kind == "simple" and child.name == "time_unit"]
    if len(units) != 1:
        raise RebuiltError(f"{role} library {path}: {len(units)} time_unit attributes, not one")
    try:
        scale = header.unit_scale(unquoted(units[0].values[0]), "s")
    except header.HeaderError as error:
        raise RebuiltError(f"{role} library {path}: time_unit: {error}") from None
    if not (math.isfinite(scale) and scale > 0):
        raise RebuiltError(f"{role} library {path}: time_unit {units[0].values[0]} is not a positive time")
    return library, scale


def group_names(statement):
    names = set()
    for child in statement.children:
        if child.kind == "group":
            names.add(child.name)
            names |= group_names(child)
    return names


def without_groups(statement, names, counts):
    """The statement with the named groups inside a timing group removed, counted by name."""
    kept = []
    for child in statement.children:
        if statement.kind == "group" and statement.name == "timing" and child.kind == "group" \
                and child.name in names:
            counts[child.name] += 1
            continue
        if child.kind == "group":
            child = Statement(child.kind, child.name, child.line, child.values,
                              without_groups(child, names, counts).children)
        kept.append(child)
    return Statement(statement.kind, statement.name, statement.line, statement.values, kept)


def item(text):
    """A value as ("text", raw), ("figure", number) for a bare number or ("figures", numbers)."""
    if text.startswith('"'):
        pieces = [piece.strip() for piece in text[1:-1].split(",")]
        if all(re.fullmatch(header.NUMBER, piece) for piece in pieces):
            return ("figures", [float(piece) for piece in pieces])
        return ("text", text)
    if re.fullmatch(header.NUMBER, text):
        return ("figure", [float(text)])
    return ("text", text)


def limit(committed, timed, time_scale):
    relative = RELATIVE * abs(committed)
    return max(relative, ABSOLUTE / time_scale) if timed else relative


def compare_values(place, old, new, timed, time_scale, outcome):
    if len(old.values) != len(new.values):
        outcome.differences.append(f"{place}: committed {len(old.values)} values "
                                   f"({', '.join(old.values)}), built {len(new.values)} "
                                   f"({', '.join(new.values)})")
        return
    rows = len(old.values)
    for row, (old_text, new_text) in enumerate(zip(old.values, new.values)):
        (old_kind, old_figures), (new_kind, new_figures) = item(old_text), item(new_text)
        where = f"{place} row {row}" if rows > 1 else place
        if old_kind != new_kind or old_kind == "text" and old_text != new_text:
            outcome.differences.append(f"{where}: committed {old_text}, built {new_text}")
            continue
        if old_kind == "text":
            continue
        if len(old_figures) != len(new_figures):
            outcome.differences.append(f"{where}: committed {len(old_figures)} figures, built "
                                       f"{len(new_figures)}")
            continue
        for column, (before, after) in enumerate(zip(old_figures, new_figures)):
            outcome.figures += 1
            outcome.table_figures += timed
            allowed = limit(before, timed, time_scale)
            if abs(after - before) <= allowed:
                continue
            index = f" ({row}, {column})" if rows > 1 else f" ({column})" if len(old_figures) > 1 else ""
            off = f"{abs(after - before) / abs(before) * 100:.2f}%" if before else "from zero"
            if timed:
                off += f" and {abs(after - before) * time_scale * 1e12:.3f} ps"
            bound = f"{RELATIVE:.0%} or {ABSOLUTE * 1e12:g} ps" if timed else f"{RELATIVE:.0%}"
            outcome.differences.append(f"{place}{index}: committed {before:g}, built {after:g}, "
                                       f"off by {off}, beyond {bound}")


def compare_groups(path, old, new, time_scale, outcome, inside_timing=False):
    """Children of two groups in order: the same statements, their values within tolerance.

    inside_timing tells that a timing group holds old and new.
    """
    outcome.groups += 1
    place = " / ".join(path) if path else "library"
    matcher = SequenceMatcher(None, [child.signature() for child in old.children],
                              [child.signature() for child in new.children], autojunk=False)
    for operation, old_first, old_last, new_first, new_last in matcher.get_opcodes():
        if operation != "equal":
            for child in old.children[old_first:old_last]:
                outcome.differences.append(f"{place}: {describe(child)} (committed line {child.line}) "
                                           f"is missing from the built library")
            for child in new.children[new_first:new_last]:
                outcome.differences.append(f"{place}: {describe(child)} (built line {child.line}) is "
                                           f"not in the committed library")
            continue
        for old_child, new_child in zip(old.children[old_first:old_last],
                                        new.children[new_first:new_last]):
            if old_child.kind == "group":
                compare_groups(path + [old_child.label()], old_child, new_child, time_scale, outcome,
                               inside_timing or old.name == "timing")
            elif old_child.kind in ("simple", "complex"):
                timed = inside_timing and old_child.name in TABLE_ATTRIBUTES
                compare_values(f"{place}: {old_child.name}", old_child, new_child, timed, time_scale,
                               outcome)


def describe(statement):
    if statement.kind == "group":
        return f"group {statement.label()}"
    if statement.kind == "comment":
        return f"comment {statement.name}"
    return f"attribute {statement.name}"


def cell_names(library):
    return [child.label() for child in library.children if child.kind == "group" and child.name == "cell"]


def without_cells(library, kept):
    """The library with the cell groups outside kept removed."""
    children = [child for child in library.children
                if not (child.kind == "group" and child.name == "cell" and child.label() not in kept)]
    return Statement(library.kind, library.name, library.line, library.values, children)


def children(statement, name):
    return [child for child in statement.children if child.kind == "group" and child.name == name]


def timing_groups(library, cell, names):
    """The groups of the given names in the timing groups of one cell, by pin, related pin,
    timing_type, name and sigma_type, each with its labelled place."""
    found = {}
    for group in children(library, "cell"):
        if unquoted(group.values[0]) != cell:
            continue
        for pin in children(group, "pin"):
            for timing in children(pin, "timing"):
                for child in timing.children:
                    if child.kind != "group" or child.name not in names:
                        continue
                    key = (unquoted(pin.values[0]), timing.attribute("related_pin") or "",
                           timing.attribute("timing_type") or "", child.name,
                           child.attribute("sigma_type") or "")
                    place = " / ".join(item.label() for item in (group, pin, timing, child))
                    found.setdefault(key, []).append((place, child))
    return found


def without_statements(statement, dropped):
    """The statement with the given statements removed wherever they sit."""
    kept = []
    for child in statement.children:
        if any(child is item for item in dropped):
            continue
        if child.kind == "group":
            child = Statement(child.kind, child.name, child.line, child.values,
                              without_statements(child, dropped).children)
        kept.append(child)
    return Statement(statement.kind, statement.name, statement.line, statement.values, kept)


def table_figures(group, name):
    """The rows of figures of a table attribute, or None where it is missing or not figures."""
    found = [child for child in group.children if child.kind == "complex" and child.name == name]
    if len(found) != 1:
        return None
    rows = [item(value) for value in found[0].values]
    if not rows or any(kind != "figures" for kind, _ in rows):
        return None
    return [figures for _, figures in rows]


def load_unit(library):
    found = [child for child in library.children
             if child.kind == "complex" and child.name == "capacitive_load_unit"]
    if len(found) != 1 or len(found[0].values) != 2 or item(found[0].values[0])[0] != "figure":
        return None
    return item(found[0].values[0])[1][0], unquoted(found[0].values[1]).lower()


def compare_points(old, new, path, time_scale, outcome):
    """The committed sigma tables that a points record covers, compared at its points alone.

    Returns the committed library without those tables, so that the rest is compared with
    the built library as usual.
    """
    try:
        record = sigma_points.read(path)
        scale = header.unit_scale(record["time_unit"], "s") / time_scale
    except (sigma_points.PointsError, header.HeaderError) as error:
        outcome.differences.append(f"{path}: {error}")
        return old
    value, unit = record["capacitive_load_unit"]
    if load_unit(old) != (value, unit.lower()):
        outcome.differences.append(f"{path}: capacitive_load_unit {value:g} {unit}, the committed library "
                                   f"{load_unit(old) or 'none readable'}")
        return old
    names = {table["group"] for table in record["tables"]}
    committed = timing_groups(old, record["cell"], names)
    built = timing_groups(new, record["cell"], names)
    shape = (len(record["index_1"]), len(record["index_2"]))
    dropped = []
    for table in record["tables"]:
        key = tuple(table[name] for name in sigma_points.NAMING)
        label = f"{record['cell']} pin {key[0]} ({key[1]} {key[2]}) {key[3]} {key[4]}"
        if key in built:
            outcome.differences.append(f"{label}: in the built library, while {path} holds its figures "
                                       f"at some points alone")
        found = committed.get(key, [])
        if len(found) != 1:
            outcome.differences.append(f"{label}: {len(found)} committed tables for the figures of {path}")
            continue
        place, group = found[0]
        dropped.append(group)

        # the axes of the committed table, then its values at the points run
        for name, axis, factor in (("index_1", record["index_1"], scale), ("index_2", record["index_2"], 1)):
            read = table_figures(group, name)
            if read is None or len(read) != 1 or len(read[0]) != len(axis):
                outcome.differences.append(f"{place}: {name} is not {len(axis)} figures")
                continue
            for position, (before, after) in enumerate(zip(read[0], axis)):
                point_difference(f"{place}: {name} ({position})", before, after * factor, time_scale, outcome)
        values = table_figures(group, "values")
        if values is None or len(values) != shape[0] or any(len(row) != shape[1] for row in values):
            outcome.differences.append(f"{place}: values are not {shape[0]} x {shape[1]} figures")
            continue
        for (row, column), after in zip(record["points"], table["values"]):
            where = f"{place}: values ({row}, {column})"
            if after is None:
                outcome.differences.append(f"{where}: {path} holds no figure there")
                continue
            point_difference(where, values[row][column], after * scale, time_scale, outcome)
    outcome.partial.append({"path": str(path), "cell": record["cell"], "tables": len(record["tables"]),
                            "points": [tuple(point) for point in record["points"]],
                            "skipped": sigma_points.skipped(record)})
    return without_statements(old, dropped)


def point_difference(place, before, after, time_scale, outcome):
    """One committed figure against a fresh one, as compare_values holds timing table figures."""
    outcome.figures += 1
    outcome.table_figures += 1
    if abs(after - before) <= limit(before, True, time_scale):
        return
    off = f"{abs(after - before) / abs(before) * 100:.2f}%" if before else "from zero"
    outcome.differences.append(f"{place}: committed {before:g}, fresh {after:g}, off by {off} and "
                               f"{abs(after - before) * time_scale * 1e12:.3f} ps, beyond {RELATIVE:.0%} "
                               f"or {ABSOLUTE * 1e12:g} ps")


def compare_files(committed, built, absent=(), sample=False, points=()):
    """Everything compared between a committed and a built library, and every difference.

    A group named in absent that the built library holds nowhere is removed from the
    committed library where it sits in a timing group; where the built library holds
    groups of that name, they are compared like the rest. With sample, the built
    library holds a sample of the cells, and the committed cells outside it are left
    out and listed in the outcome. Each file of points holds the figures of a sensitivity
    run at some points alone, and the committed tables that it covers are compared at
    those points and with nothing else.
    """
    outcome = Outcome(absent={name: 0 for name in absent})
    libraries = []
    for path, role in ((committed, "committed"), (built, "built")):
        try:
            libraries.append(read(path, role))
        except RebuiltError as error:
            outcome.differences.append(str(error))
    if outcome.differences:
        return outcome
    (old, time_scale), (new, _) = libraries
    outcome.time_unit = old.attribute("time_unit")

    # sigma tables run at some points alone
    for path in points:
        old = compare_points(old, new, path, time_scale, outcome)

    # cells outside the built sample
    if sample:
        built_cells = cell_names(new)
        if not built_cells:
            outcome.differences.append(f"{built}: no cell group")
            return outcome
        outcome.outside = [name for name in cell_names(old) if name not in built_cells]
        old = without_cells(old, built_cells)

    # drop groups the build does not make
    left_out = set(absent) - group_names(new)
    old = without_groups(old, left_out, outcome.absent)

    compare_groups([], old, new, time_scale, outcome)
    if not outcome.figures:
        outcome.differences.append(f"no figures compared in {committed}")
    return outcome


def differences(committed, built, absent=()):
    """Differences between a committed and a built library; empty when they agree."""
    return compare_files(committed, built, absent).differences
def rebuilt_differences(sigma, written, header, relative=validation.REBUILT_RELATIVE,
                        absolute=validation.REBUILT_ABSOLUTE):
    """Fresh sigma at each built point against the committed table, within [[rebuilt]]'s tolerance."""
    differences = []
    for record in sigma["points"]:
        target = record["target"]
        row, column = target["subgrid"]
        for sigma_type in ("early", "late"):
            library = written.get((target["table"], sigma_type))
            if library is None:
                differences.append(f"{target['table']} {sigma_type}: no committed table")
                continue
            committed = float(library["values"][row, column]) * header.time_scale
            fresh = record[sigma_type]
            if abs(fresh - committed) > max(relative * abs(committed), absolute):
                differences.append(f"{target['table']} {sigma_type} ({row}, {column}): committed "
                                   f"{committed * 1e12:.3f} ps, fresh {fresh * 1e12:.3f} ps")
    return differences
