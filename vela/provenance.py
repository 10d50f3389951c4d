import csv
import hashlib
import io
import math
import os
import re
import subprocess
import tempfile
from collections.abc import Mapping
from pathlib import Path

from vela import kit as kits
from vela.cells import FOLDER as CELLS_FOLDER
from vela.cells import CellListError, read_cell_list

COLUMNS = ("cell", "corner", "commit", "command", "step", "wall_s", "core_minutes", "transients",
           "cached_runs", "vela", "description", "netlist", "fit", "kit_sigma", "models")
HASHES = COLUMNS[9:]

# a change of these means that the recorded tables describe another cell
CELL_INPUTS = ("description", "netlist", "fit", "kit_sigma")

PACKAGE = Path(__file__).parent
SOURCES = ("*.py", "*.j2")
ORDER = CELLS_FOLDER / "seq6.txt"
HASH = re.compile(r"^[0-9a-f]{16}$")
COMMIT = re.compile(r"^[0-9a-f]{7,40}$")


class ProvenanceError(Exception):
    pass


def short(hasher):
    return hasher.hexdigest()[:16]


def file_hash(path, what):
    path = Path(path)
    if not path.is_file():
        raise ProvenanceError(f"{what} missing: {path}")
    return short(hashlib.sha256(path.read_bytes()))


def files_hash(files, base):
    """One hash over the files, each with its path relative to base, in the order given."""
    hasher = hashlib.sha256()
    for path in map(Path, files):
        data = path.read_bytes()
        name = path.relative_to(base) if path.is_relative_to(base) else path
        hasher.update(f"{name.as_posix()}\0{len(data)}\0".encode())
        hasher.update(data)
    return short(hasher)


def source_hash():
    package = Path(PACKAGE)
    if not package.is_dir():
        raise ProvenanceError(f"package folder missing: {package}")
    files = {path for pattern in SOURCES for path in package.rglob(pattern)
             if "__pycache__" not in path.relative_to(package).parts}
    if not files:
        raise ProvenanceError(f"no source files in {package}")
    return files_hash(sorted(files, key=lambda path: path.relative_to(package.parent).as_posix()),
                      package.parent)


def models_hash(kit, corner_name):
    """The kit's model files that the corner's trimmed models are made from.

    The paths are taken relative to the kit folder, so that the same kit installed under
    another PDK_ROOT hashes the same.
    """
    try:
        files = kits.model_files(kit, kits.corner(corner_name).process)
    except kits.KitError as error:
        raise ProvenanceError(str(error)) from None
    return files_hash(files, kit.root)


def input_hashes(kit, cell, corner_name, cells_folder, extracted_folder, fit_path, kit_sigma_path):
    """The six input hashes of one cell-corner, each 16 hex digits of a sha256."""
    return {
        "vela": source_hash(),
        "description": file_hash(Path(cells_folder) / f"{cell}.toml", "cell description"),
        "netlist": file_hash(Path(extracted_folder) / f"{cell}.spice", "extracted netlist"),
        "fit": file_hash(fit_path, "fit"),
        "kit_sigma": file_hash(kit_sigma_path, "kit sigmas"),
        "models": models_hash(kit, corner_name),
    }


def git(words, folder):
    try:
        done = subprocess.run(["git", *words], cwd=folder, capture_output=True)
    except OSError as error:
        raise ProvenanceError(f"cannot run git: {error.strerror}") from None
    if done.returncode:
        message = " ".join(done.stderr.decode(errors="replace").split())
        raise ProvenanceError(f"git {' '.join(words)} failed in {folder}: {message}")
    return done.stdout


def tracked_changes(outputs, folder="."):
    """Tracked files that differ from HEAD, staged or not, outside the given output files and folders.

    The paths are relative to the top of the work tree, as git prints them.
    """
    folder = Path(folder).resolve()
    inside = git(["rev-parse", "--is-inside-work-tree"], folder).decode().strip()
    if inside != "true":
        raise ProvenanceError(f"{folder} is not in a git work tree")
    top = Path(git(["rev-parse", "--show-toplevel"], folder).decode().strip()).resolve()
    try:
        git(["rev-parse", "--verify", "--quiet", "HEAD"], folder)
    except ProvenanceError:
        raise ProvenanceError(f"{top} has no commit at HEAD") from None
    excluded = [(folder / output).resolve() for output in outputs]

    # renames and copies carry the original path as a second entry
    entries = git(["status", "--porcelain=v1", "-z", "--untracked-files=no"], folder).split(b"\0")
    changed = []
    index = 0
    while index < len(entries):
        entry = entries[index].decode(errors="surrogateescape")
        index += 1
        if not entry:
            continue
        status, path = entry[:2], entry[3:]
        changed.append(path)
        if "R" in status or "C" in status:
            changed.append(entries[index].decode(errors="surrogateescape"))
            index += 1

    # outside the outputs
    found = []
    for path in changed:
        where = (top / path).resolve()
        if any(where == output or output in where.parents for output in excluded):
            continue
        if path not in found:
            found.append(path)
    return found


def cell_order():
    try:
        return read_cell_list(ORDER)
    except CellListError as error:
        raise ProvenanceError(str(error)) from None


def number(text, integral):
    try:
        value = int(text) if integral else float(text)
    except ValueError:
        return None
    if not math.isfinite(value) or value < 0:
        return None
    return value


def parse_line(line, cells):
    """The row of one line, checked, or the reason that it is garbled."""
    try:
        fields = next(csv.reader([line], strict=True), [])
    except csv.Error as error:
        return None, f"not a CSV line ({error})"
    if len(fields) != len(COLUMNS):
        return None, f"{len(fields)} columns where {len(COLUMNS)} belong"
    row = dict(zip(COLUMNS, fields))
    if row["cell"] not in cells:
        return None, f"cell {row['cell']!r} is not in {ORDER}"
    if row["corner"] not in kits.CORNERS:
        return None, f"unknown corner {row['corner']!r}"
    if not COMMIT.match(row["commit"]):
        return None, f"commit {row['commit']!r} is not a git hash"
    for column in ("command", "step"):
        if not row[column].strip():
            return None, f"{column} is empty"
    for column in ("wall_s", "core_minutes", "transients", "cached_runs"):
        whole = column in ("transients", "cached_runs")
        if number(row[column], whole) is None:
            return None, f"{column} {row[column]!r} is not a {'whole ' if whole else ''}number of zero or more"
    for column in HASHES:
        if not HASH.match(row[column]):
            return None, f"{column} {row[column]!r} is not 16 hex digits"
    return row, ""


def read(path):
    """The rows of builds.csv, each with its line as written."""
    path = Path(path)
    if not path.is_file():
        raise ProvenanceError(f"{path} missing")
    try:
        text = path.read_bytes().decode()
    except UnicodeDecodeError:
        raise ProvenanceError(f"{path}: not a text file") from None
    lines = text.split("\n")
    if lines[-1] == "":
        lines.pop()
    header = ",".join(COLUMNS)
    if not lines or lines[0] != header:
        raise ProvenanceError(f"{path}:1: the header is not {header}")
    cells = cell_order()
    rows, seen = [], set()
    for line_number, line in enumerate(lines[1:], start=2):
        row, reason = parse_line(line, cells)
        if row is None:
            raise ProvenanceError(f"{path}:{line_number}: garbled row, {reason}")
        key = (row["cell"], row["corner"], row["step"])
        if key in seen:
            raise ProvenanceError(f"{path}:{line_number}: {' '.join(key)} is recorded twice")
        seen.add(key)
        rows.append((row, line))
    return rows


def format_row(row):
    missing = [column for column in COLUMNS if column not in row]
    extra = [column for column in row if column not in COLUMNS]
    if missing or extra:
        raise ProvenanceError(f"row of {row.get('cell')} {row.get('corner')}: "
                              + "; ".join(part for part in (
                                  missing and f"missing {', '.join(missing)}",
                                  extra and f"unknown {', '.join(extra)}") if part))
    values = dict(row)
    transients = row["transients"]
    try:
        if isinstance(transients, float) and not transients.is_integer():
            raise ValueError(f"transients {transients} is not a whole number")
        values["wall_s"] = f"{float(row['wall_s']):.1f}"
        values["core_minutes"] = f"{float(row['core_minutes']):.2f}"
        values["transients"] = str(int(transients))
        values["cached_runs"] = str(int(row["cached_runs"]))
    except (TypeError, ValueError) as error:
        raise ProvenanceError(f"row of {row['cell']} {row['corner']}: {error}") from None
    fields = [str(values[column]) for column in COLUMNS]
    if any("\n" in field or "\r" in field for field in fields):
        raise ProvenanceError(f"row of {row['cell']} {row['corner']}: a field holds a line break")
    buffer = io.StringIO()
    csv.writer(buffer, lineterminator="").writerow(fields)
    return buffer.getvalue()


def record(path, rows):
    """Replace every row of the given rows' cell-corners, keeping every other line as written."""
    path = Path(path)
    kept = read(path) if path.exists() else []
    cells = cell_order()
    corners = list(kits.CORNERS)

    # check the new rows as they will be read back
    new, seen = [], set()
    for row in rows:
        line = format_row(row)
        parsed, reason = parse_line(line, cells)
        if parsed is None:
            raise ProvenanceError(f"row of {row['cell']} {row['corner']} {row['step']}: {reason}")
        key = (parsed["cell"], parsed["corner"], parsed["step"])
        if key in seen:
            raise ProvenanceError(f"{' '.join(key)} is given twice")
        seen.add(key)
        new.append((parsed, line))

    replaced = {(row["cell"], row["corner"]) for row, _ in new}
    lines = [(row, line) for row, line in kept if (row["cell"], row["corner"]) not in replaced] + new
    lines.sort(key=lambda item: (cells.index(item[0]["cell"]), corners.index(item[0]["corner"])))
    text = ",".join(COLUMNS) + "\n" + "".join(line + "\n" for _, line in lines)

    # write beside the table and rename, so that a stop leaves the old table or the new one
    path.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(prefix=f".{path.name}.", dir=path.parent)
    try:
        with os.fdopen(handle, "w", newline="") as stream:
            stream.write(text)
            stream.flush()
            os.fsync(stream.fileno())
        os.replace(temporary, path)
    except BaseException:
        Path(temporary).unlink(missing_ok=True)
        raise


def counted(count, noun):
    return f"{count} {noun}" if count == 1 else f"{count} {noun}s"


def path_of(paths, corner_name):
    return paths[corner_name] if isinstance(paths, Mapping) else paths(corner_name)


def check(path, kit, cells_folder, extracted_folder, fit_of, kit_sigma_of):
    """The lines to print for every recorded cell-corner whose inputs changed, and those that fail.

    fit_of and kit_sigma_of give the path of a corner's file, as a mapping or a function.
    """
    rows = read(path)
    if not rows:
        return [f"nothing is recorded in {path}"], []

    # steps of each cell-corner
    groups = {}
    for row, _ in rows:
        groups.setdefault((row["cell"], row["corner"]), []).append(row)

    # recorded against current hashes
    lines, failures = [], []
    for (cell, corner_name), recorded in groups.items():
        now = input_hashes(kit, cell, corner_name, cells_folder, extracted_folder,
                           path_of(fit_of, corner_name), path_of(kit_sigma_of, corner_name))
        changed = [name for name in HASHES if any(row[name] != now[name] for row in recorded)]
        if not changed:
            continue
        commits = ", ".join(dict.fromkeys(row["commit"] for row in recorded))
        line = f"{cell} {corner_name}: {', '.join(changed)} changed since the build at {commits}"
        if any(name in CELL_INPUTS for name in changed):
            failures.append(f"{cell} {corner_name}")
            line += "; its tables describe another cell"
        lines.append(line)
    lines.append(f"{counted(len(groups), 'cell-corner')} recorded in {path}, {len(lines)} with inputs changed "
                 f"since the build, {len(failures)} of them in a description, netlist, fit or kit sigma")
    return lines, failures
