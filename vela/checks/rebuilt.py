import math
import re
from dataclasses import dataclass, field
from difflib import SequenceMatcher
from pathlib import Path

from vela.checks import validation
from vela.liberty import header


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


def compare_files(committed, built, absent=(), sample=False):
    """Everything compared between a committed and a built library, and every difference.

    A group named in absent that the built library holds nowhere is removed from the
    committed library where it sits in a timing group; where the built library holds
    groups of that name, they are compared like the rest. With sample, the built
    library holds a sample of the cells, and the committed cells outside it are left
    out and listed in the outcome.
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
