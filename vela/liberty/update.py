import csv
import fcntl
import io
import os
import re
import tomllib
from pathlib import Path

from vela.checks import validation
from vela.liberty import writer

CELL_OPEN = re.compile(r'^    cell \("([^"]+)"\) \{$')
GROUP_CLOSE = "    }"
PENDING_GAP = 2


class UpdateError(Exception):
    pass


class BuildLock:
    """An exclusive lock on a file in the work tree, held for the whole build.

    flock is released by the kernel when the holder exits, so a stopped build leaves
    the file behind but never a held lock.
    """

    def __init__(self, path):
        self.path = Path(path)
        self.handle = None

    def __enter__(self):
        self.path.parent.mkdir(parents=True, exist_ok=True)
        handle = open(self.path, "a+")
        try:
            fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            handle.seek(0)
            holder = handle.read().strip() or "unknown"
            handle.close()
            raise UpdateError(f"another build holds {self.path} (process {holder}); "
                              f"wait for it to end") from None
        handle.seek(0)
        handle.truncate()
        handle.write(f"{os.getpid()}\n")
        handle.flush()
        self.handle = handle
        return self

    def __exit__(self, *exception):
        fcntl.flock(self.handle, fcntl.LOCK_UN)
        self.handle.close()
        self.handle = None
        return False


def replace_file(path, text):
    """Write text beside path and rename it into place, so a stop leaves the old or the new file."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(f".{path.name}.{os.getpid()}.tmp")
    partial.write_text(text)
    os.replace(partial, path)
    return path


def split_library(text):
    """(head, [(cell, group text)], tail) of a library written by vela lib."""
    lines = text.splitlines(keepends=True)
    head, groups, tail = [], [], []
    current = None
    for number, line in enumerate(lines, start=1):
        match = CELL_OPEN.match(line.rstrip("\n"))
        if current is None and match:
            if tail:
                raise UpdateError(f"line {number}: a cell group after the end of the cell groups")
            current = (match.group(1), [line])
            continue
        if current is not None:
            current[1].append(line)
            if line.rstrip("\n") == GROUP_CLOSE:
                groups.append((current[0], "".join(current[1])))
                current = None
            continue
        (tail if groups else head).append(line)
    if current is not None:
        raise UpdateError(f"the group of {current[0]} is not closed")
    if not groups:
        raise UpdateError("no cell group")
    return "".join(head), groups, "".join(tail)


def ordered(cells, order):
    """Cells in the order of the cell list, any others after them by name."""
    position = {cell: index for index, cell in enumerate(order)}
    return sorted(cells, key=lambda cell: (position.get(cell, len(order)), cell))


def merged_library(committed, header, name, slews, counts, cell, group, order, comment):
    """Library text with the cell's new group in place and every other group as committed.

    The whole text is written again by the library writer and then checked: the
    header, the templates and every other group must come out byte for byte.
    """
    groups = dict(split_library(committed)[1]) if committed else {}
    groups[cell] = group
    names = ordered(groups, order)
    text = writer.library(name, header, [groups[item].rstrip("\n") for item in names], slews, comment,
                          counts, keep_sigma=True)
    head, written, tail = split_library(text)
    if committed:
        old_head, old_groups, old_tail = split_library(committed)
        if (head, tail) != (old_head, old_tail):
            raise UpdateError("the header or templates written again differ from the committed ones")
        for item, old in old_groups:
            if item != cell and dict(written)[item] != old:
                raise UpdateError(f"the group of {item} does not come out as committed")
    if [item for item, _ in written] != names:
        raise UpdateError("the cell groups are not in the order of the cell list")
    return text


def read_lines(path):
    """The rows file as (header line, [(cell, raw line)]); every line is kept as it stands."""
    path = Path(path)
    if not path.is_file():
        return None, []
    lines = path.read_text().splitlines(keepends=True)
    if not lines:
        raise UpdateError(f"{path}: empty, not even a header")
    header, rows = lines[0], []
    for number, line in enumerate(lines[1:], start=2):
        fields = next(csv.reader([line]))
        if len(fields) != len(validation.COLUMNS):
            raise UpdateError(f"{path}:{number}: {len(fields)} fields, expected {len(validation.COLUMNS)}")
        rows.append((fields[0], line))
    return header, rows


def row_lines(path):
    """Raw lines of a rows file written by vela validate, without its header."""
    header, rows = read_lines(path)
    if header is None:
        raise UpdateError(f"validation rows missing: {path}")
    return rows


def header_line():
    buffer = io.StringIO()
    csv.writer(buffer, lineterminator="\n").writerow(validation.COLUMNS)
    return buffer.getvalue()


def rows_beside(committed, cell, fresh):
    """The committed rows with the cell's fresh rows beside them; a repeated row is replaced."""
    header, rows = committed
    fresh_lines = [line for _, line in fresh]
    kept = [(item, line) for item, line in rows if not (item == cell and line in fresh_lines)]
    return (header or header_line()) + "".join(line for _, line in kept) + "".join(fresh_lines)


def rows_pruned(committed, cell, fresh, order):
    """The committed rows of the other cells as they stand and the cell's fresh rows in its place."""
    header, rows = committed
    by_cell = {}
    for item, line in rows:
        if item != cell:
            by_cell.setdefault(item, []).append(line)
    by_cell[cell] = [line for _, line in fresh]
    return (header or header_line()) + "".join(
        "".join(by_cell[item]) for item in ordered(by_cell, order))


def short(cell):
    return cell.split("__", 1)[-1]


def pending_key(line):
    return line.split(None, 1)[0] if line.strip() else ""


def own_keys(cell, corner):
    """Whether a pending key belongs to one cell-corner."""
    name = short(cell)
    exact = {f"vela:liberty:{cell}/{corner}/present", f"spec:cells:{name}/{corner}",
             f"spec:lvf:{name}/{corner}", f"spec:build:{name}/{corner}"}
    prefixes = (f"spec:lvf:{name}/{corner}/", f"spec:offgrid:{name}/{corner}/")
    return lambda key: key in exact or key.startswith(prefixes)


def left_out_key(cell, corner, arc, kind):
    """The pending key of a table left out of the library because it missed off the grid."""
    when = f"_when_{re.sub(r'[^A-Za-z0-9]+', '_', arc.when).strip('_')}" if arc.when else ""
    return f"spec:offgrid:{short(cell)}/{corner}/{arc.pin}_{arc.related_pin}_{arc.timing_type}{when}/{kind}"


def left_out_keys(text):
    """The pending keys of tables left out of the library because they missed off the grid."""
    return {pending_key(line) for line in text.splitlines() if pending_key(line).startswith("spec:offgrid:")}


GROUP_LINE = re.compile(r'^\s*(\w+)\s*\((.*)\)\s*\{\s*$')


def block_end(lines, first):
    depth = 0
    for index in range(first, len(lines)):
        depth += lines[index].count("{") - lines[index].count("}")
        if depth == 0:
            return index
    raise UpdateError(f"line {first + 1}: the group is never closed")


def without_table(group, arc, kind):
    """The cell group without one table of an arc and its ocv_sigma tables.

    A timing group left with no rise or fall table goes as a whole.
    """
    lines = group.splitlines(keepends=True)
    pin, index, found = None, 0, None
    while index < len(lines):
        opened = GROUP_LINE.match(lines[index])
        if opened and opened.group(1) == "pin":
            pin = opened.group(2).strip().strip('"')
        elif opened and opened.group(1) == "timing" and pin == arc.pin:
            last = block_end(lines, index)
            body = "".join(lines[index:last + 1])
            attributes = dict(re.findall(r'^\s*(related_pin|timing_type|when)\s*:\s*"([^"]*)"\s*;', body, re.M))
            if (attributes.get("related_pin"), attributes.get("timing_type"), attributes.get("when", "")) \
                    == (arc.related_pin, arc.timing_type, arc.when or ""):
                if found is not None:
                    raise UpdateError(f"pin {arc.pin}: two timing groups of {arc.related_pin} {arc.timing_type}")
                found = (index, last)
            index = last + 1
            continue
        index += 1
    if found is None:
        raise UpdateError(f"pin {arc.pin}: no timing group of {arc.related_pin} {arc.timing_type}")
    first, last = found
    drop, names, kept_tables = set(), {kind, f"ocv_sigma_{kind}"}, 0
    index = first + 1
    while index < last:
        opened = GROUP_LINE.match(lines[index])
        if opened:
            end = block_end(lines, index)
            if opened.group(1) in names:
                drop.update(range(index, end + 1))
            elif opened.group(1) in ("rise_constraint", "fall_constraint", "cell_rise", "cell_fall"):
                kept_tables += 1
            index = end + 1
            continue
        index += 1
    if not any(GROUP_LINE.match(lines[number]) and GROUP_LINE.match(lines[number]).group(1) == kind
               for number in drop):
        raise UpdateError(f"pin {arc.pin} ({arc.related_pin} {arc.timing_type}): no {kind} table")
    if not kept_tables:
        drop = set(range(first, last + 1))
    return "".join(line for number, line in enumerate(lines) if number not in drop)


def pending_line(key, reason):
    return f"{key:<{max(len(key) + PENDING_GAP, 30)}}{reason}\n"


def missed_lines(cell, corner, rows):
    """One pending line for each sigma table and sigma type with a missed row, with its error."""
    missed = {}
    for row in rows:
        if row["cell"] == cell and row["result"] == "miss":
            missed.setdefault((row["pin"], row["related_pin"], row["timing_type"], row["table"],
                               row["sigma_type"]), []).append(row)
    groups = {(row["pin"], row["related_pin"], row["timing_type"]) for row in rows if row["cell"] == cell}
    lines = []
    for (pin, related_pin, timing_type, table, sigma_type), found in sorted(missed.items()):
        worst = max(found, key=lambda row: abs(float(row["error_ps"])) / float(row["bound_ps"]))
        name = table if len(groups) == 1 else f"{pin}_{related_pin}_{timing_type}/{table}"
        places = len(validation.table_positions(table, (2, 2)))
        lines.append(pending_line(
            f"spec:lvf:{short(cell)}/{corner}/{name}/{sigma_type}",
            f"left out of lib/: {worst['reason'] or 'bound'} at index_1 {worst['index_1']} and index_2 "
            f"{worst['index_2']}, sensitivity {float(worst['sensitivity_ps']):.2f} ps against the Monte "
            f"Carlo {float(worst['reference_ps']):.2f} +- {float(worst['reference_error_ps']):.2f} ps, "
            f"error {float(worst['error_ps']):+.2f} ps, bound {float(worst['bound_ps']):.2f} ps ({len(found)} of {places} points missed)"))
    return lines


def built_pending(text, cell, corner, missed, corners, built_at):
    """The pending list after a cell-corner was built: its own lines replaced, every other kept.

    built_at holds the corners whose library holds the cell after the update. A cell
    not built at any corner had one line for all corners, which gives way to a line
    for each corner still to build.
    """
    name = short(cell)
    mine = own_keys(cell, corner)
    lines = text.splitlines(keepends=True)
    keys = [pending_key(line) for line in lines]
    new = list(missed)
    for other in corners:
        key = f"spec:cells:{name}/{other}"
        if other not in built_at and key not in keys:
            new.append(pending_line(key, f"{name} is not characterised at {other} yet"))
    anywhere = f"spec:cells:{name}"
    kept, place = [], None
    for line, key in zip(lines, keys):
        if mine(key) or key == anywhere:
            if place is None:
                place = len(kept)
            continue
        kept.append(line)
    if place is None:
        place = len(kept)
    return "".join(kept[:place] + new + kept[place:])


def failed_pending(text, cell, corner, reason):
    """The pending list after a cell-corner failed: only its build line changes."""
    key = f"spec:build:{short(cell)}/{corner}"
    line = pending_line(key, reason)
    lines = text.splitlines(keepends=True)
    for index, item in enumerate(lines):
        if pending_key(item) == key:
            lines[index] = line
            return "".join(lines)
    return "".join(lines) + line


def new_corner_pending(text, corner, cells_listed, built):
    """A corner's first library: the corner's own line goes, each cell not in it gets one."""
    lines = [line for line in text.splitlines(keepends=True)
             if pending_key(line) != f"vela:liberty:{corner}/present"]
    keys = {pending_key(line) for line in lines}
    for cell in cells_listed:
        key = f"vela:liberty:{cell}/{corner}/present"
        if cell not in built and key not in keys:
            lines.append(pending_line(key, f"not characterised yet at {corner}"))
    return "".join(lines)


def configured_corners(text):
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise UpdateError(f"the signoff configuration does not parse: {error}") from None
    return [entry.get("name") for entry in data.get("corner", [])]


def with_corner(text, corner, library_path, order):
    """The signoff configuration with a [[corner]] entry for the corner's library, in corner order."""
    if corner in configured_corners(text):
        return text
    position = {name: index for index, name in enumerate(order)}
    mine = position.get(corner, len(order))
    blocks = re.split(r"(?m)^(?=\[)", text)

    # after the last corner that comes before it, else before the first table array
    place = None
    for index, block in enumerate(blocks):
        match = re.match(r'\[\[corner\]\]\s*\nname\s*=\s*"([^"]+)"', block)
        if match and position.get(match.group(1), len(order)) < mine:
            place = index + 1
    if place is None:
        place = next((index for index, block in enumerate(blocks) if block.startswith("[[")), len(blocks))
    before = "".join(blocks[:place])
    if before and not before.endswith("\n\n"):
        before += "\n" if before.endswith("\n") else "\n\n"
    after = "".join(blocks[place:])
    entry = f'[[corner]]\nname = "{corner}"\nlib = ["${corner}"]\n' + ("\n" if after else "")
    text = with_variable(before + entry + after, corner, library_path)
    if corner not in configured_corners(text):
        raise UpdateError(f"the [[corner]] entry of {corner} did not go in")
    return text


def with_variable(text, name, value):
    """The configuration with name = value in its [vars] table, which make compare overrides with -D."""
    line = f'{name} = "{value}"\n'
    match = re.search(r"(?m)^\[vars\]\s*\n", text)
    if match:
        text = text[:match.end()] + line + text[match.end():]
    else:
        first = re.search(r"(?m)^\[", text)
        place = first.start() if first else len(text)
        text = text[:place] + "[vars]\n" + line + "\n" + text[place:]
    try:
        found = tomllib.loads(text).get("vars", {}).get(name)
    except tomllib.TOMLDecodeError as error:
        raise UpdateError(f"the signoff configuration does not parse: {error}") from None
    if found != value:
        raise UpdateError(f"the [vars] entry of {name} did not go in")
    return text


def parsed(line):
    return dict(zip(validation.COLUMNS, next(csv.reader([line]))))


def same_table(line, others):
    """Whether a row is for the same key and table values as one of others."""
    row = parsed(line)
    return any(validation.row_key(row) == validation.row_key(other)
               and row["table_hash"] == other["table_hash"] for other in others)


def install(cell, corner, out, repo, library, order, corners, read_back, extra_pending=()):
    """Put one built cell-corner into the committed library, rows, reports, pending list and configuration.

    library holds the header, name, slews, counts and comment of the corner's library.
    Each file is renamed into place, in an order that leaves every sigma table of the
    library with a passing row after a stop at any point: the fresh rows go in beside
    the old, then the library, the reports, and last the pruned rows and pending lines.
    Returns the sigma tables of the cell that were left out, with their reasons.
    """
    out, repo = Path(out), Path(repo)
    lib_path = repo / "lib" / f"{library['name']}.lib"
    rows_path = repo / "reports" / "validation" / f"{corner}.csv"
    fresh = [(item, line) for item, line in row_lines(out / "validation" / f"{corner}.csv") if item == cell]
    if not fresh:
        raise UpdateError(f"{out / 'validation' / f'{corner}.csv'} holds no row of {cell}")
    reports = [(out / "reports" / f"sigma_{short(cell)}_{corner}.md",
                repo / "reports" / f"sigma_{short(cell)}_{corner}.md"),
               (out / "validation" / f"{short(cell)}_{corner}.md",
                repo / "reports" / "validation" / f"{short(cell)}_{corner}.md")]
    for source, _ in reports:
        if not source.is_file():
            raise UpdateError(f"report missing: {source}")
    group_path = out / corner / f"{cell}.lib"
    if not group_path.is_file():
        raise UpdateError(f"cell group missing: {group_path}")

    # fresh rows beside the committed ones
    header, committed = read_lines(rows_path)
    fresh_rows = [parsed(line) for _, line in fresh]
    committed = [(item, line) for item, line in committed
                 if not (item == cell and same_table(line, fresh_rows))]
    replace_file(rows_path, rows_beside((header, committed), cell, fresh))
    rows = validation.read_rows(rows_path)

    # the library with the new group, admitted and read back before it goes in
    before = lib_path.read_text() if lib_path.is_file() else None
    text = merged_library(before, library["header"], library["name"], library["slews"], library["counts"],
                          cell, group_path.read_text(), order, library["comment"])
    text, left_out = validation.admit(text, rows)
    strangers = [place for place, _ in left_out if not place.startswith(f"{cell} ")]
    if strangers:
        raise UpdateError(f"tables of other cells would be left out: {strangers[0]}")
    staged = lib_path.with_name(f".{lib_path.name}.{os.getpid()}.tmp")
    staged.parent.mkdir(parents=True, exist_ok=True)
    staged.write_text(text)
    try:
        read_back(staged)
        _, failures = validation.check_library(staged, rows)
        if failures:
            raise UpdateError(f"the new library fails its rows: {failures[0]}")
    except BaseException:
        staged.unlink()
        raise
    os.replace(staged, lib_path)

    # reports
    for source, target in reports:
        replace_file(target, source.read_text())

    # old rows of the cell go
    replace_file(rows_path, rows_pruned(read_lines(rows_path), cell, fresh, order))

    # pending lines and the corner's entry in the configuration
    pending_path = repo / "signoff" / "pending"
    pending = pending_path.read_text()
    if before is None:
        pending = new_corner_pending(pending, corner, order, {cell})
    built_at = [name for name in corners if name == corner or built_in(repo, library, name, cell)]
    pending = built_pending(pending, cell, corner, missed_lines(cell, corner, fresh_rows) + list(extra_pending),
                            corners, built_at)
    replace_file(pending_path, pending)
    config_path = repo / "signoff" / "vela.toml"
    config = config_path.read_text()
    updated = with_corner(config, corner, f"lib/{library['name']}.lib", corners)
    if updated != config:
        replace_file(config_path, updated)
    return left_out


def built_in(repo, library, corner, cell):
    """Whether the committed library of a corner holds the cell."""
    path = Path(repo) / "lib" / f"{library['name'].rsplit('__', 1)[0]}__{corner}.lib"
    if not path.is_file():
        return False
    return cell in dict(split_library(path.read_text())[1])
