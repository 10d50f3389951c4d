import re
import subprocess
from pathlib import Path

import numpy as np

from vela.cells import describe
from vela.checks import validation
from vela.checks.validation import SIGMA_GROUPS
from vela.liberty import writer
from vela.measure.constraint import find_record, written_tables
from vela.variation.sensitivity.constraint import ConstraintError, sigma_tables


def sigma_group(kind, axes, values, sigma_type, indent):
    pad = " " * indent
    rows = ", \\\n".join(f'{pad}    "{", ".join(writer.figure(value) for value in row)}"'
                         for row in values)
    return (f'{pad}{kind} ("{writer.CONSTRAINT_TEMPLATE}") {{\n'
            f'{pad}    sigma_type : "{sigma_type}";\n'
            f'{pad}    index_1 ("{axes[0]}");\n'
            f'{pad}    index_2 ("{axes[1]}");\n'
            f'{pad}    values ({rows.lstrip()});\n'
            f'{pad}}}\n')


TIMING = re.compile(r'^(?P<pad>[ \t]*)timing \(\) \{\n(?P<body>.*?)^(?P=pad)\}\n', re.MULTILINE | re.DOTALL)
CONSTRAINT_GROUP = re.compile(r'^(?P<pad>[ \t]*)(?P<edge>rise|fall)_constraint \("[^"]*"\) \{\n.*?^[ \t]*\}\n',
                              re.MULTILINE | re.DOTALL)


def table_arcs(description, tables):
    """The arc and constrained edge of each constraint sigma table, by table name."""
    found = {}
    for table in tables:
        arc, edge = find_record(description, table)
        found[table] = (arc, edge.edge)
    return found


def insert_tables(cell_text, description, tables, axis, header):
    """Cell text with the early and late constraint sigma tables after each constraint table.

    tables holds early and late 3 x 3 values in seconds by table name, axis the
    three slews in seconds; the groups carry their own index_1 and index_2. Each
    table goes into the timing group of its own arc, found by pin, related pin and
    timing_type.
    """
    time_scale = header.time_scale
    axes = [writer.axis(axis, time_scale)] * 2
    arcs = table_arcs(description, tables)
    written = set()
    for pin_name in dict.fromkeys(arc.pin for arc, _ in arcs.values()):
        pin = re.search(rf'^([ \t]*)pin \("{re.escape(pin_name)}"\) \{{\n', cell_text, re.MULTILINE)
        if not pin:
            raise ConstraintError(f"no pin {pin_name} in the cell text")
        closing = re.compile(rf"^{pin.group(1)}\}}\n", re.MULTILINE).search(cell_text, pin.end())
        start, end = pin.end(), closing.start()
        mine = {table: place for table, place in arcs.items() if place[0].pin == pin_name}

        def timing(match):
            text = match.group(0)
            owned = {table: edge for table, (arc, edge) in mine.items()
                     if f'timing_type : "{arc.timing_type}";' in text
                     and f'related_pin : "{arc.related_pin}";' in text}
            if not owned:
                return text
            if "ocv_sigma_" in text:
                raise ConstraintError(f"{pin_name} {next(iter(mine.values()))[0].timing_type} already "
                                      f"holds sigma tables")

            def group(found):
                table = next((name for name, edge in owned.items() if edge == found.group("edge")), None)
                if table is None:
                    return found.group(0)
                written.add(table)
                indent = len(found.group("pad").expandtabs())
                return found.group(0) + "".join(
                    sigma_group(SIGMA_GROUPS[found.group("edge")], axes,
                                np.asarray(tables[table][sigma_type]) / time_scale, sigma_type, indent)
                    for sigma_type in ("early", "late"))
            return CONSTRAINT_GROUP.sub(group, text)

        cell_text = cell_text[:start] + TIMING.sub(timing, cell_text[start:end]) + cell_text[end:]
    missing = sorted(set(tables) - written)
    if missing:
        raise ConstraintError(f"no constraint group for {', '.join(missing)}")
    return writer.indented(cell_text, depth=1)


def read_tables(library, cell, description):
    """Constraint sigma records of a parsed library by (table, sigma_type), tables named by arc."""
    arcs = {}
    for table, _ in written_tables(description):
        arc, edge = find_record(description, table)
        arcs[(arc.pin, arc.related_pin, arc.timing_type, edge.edge)] = table
    found = {}
    for record in validation.sigma_groups(library):
        if record["cell"] != cell or "constraint" not in record["table"]:
            continue
        edge = "rise" if "rise" in record["table"] else "fall"
        table = arcs.get((record["pin"], record["related_pin"], record["timing_type"], edge))
        if table is None:
            continue
        key = (table, record["sigma_type"])
        if key in found:
            raise ConstraintError(f"{cell} {record['pin']}: {record['table']} {record['sigma_type']} "
                                  f"written twice in {record['timing_type']}")
        found[key] = record
    return found


def check_read_back(library, result, tables, axis, header, description=None):
    """Every written constraint sigma table must read back with its axes and values."""
    description = description or describe(result["cell"])
    found = read_tables(library, result["cell"], description)
    expected_axis = np.asarray(axis) / header.time_scale
    problems = []
    for table in tables:
        for sigma_type in ("early", "late"):
            record = found.get((table, sigma_type))
            if record is None:
                problems.append(f"{table} {sigma_type}: not read back")
                continue
            for key in ("index_1", "index_2"):
                if record[key] is None or not np.allclose(record[key], expected_axis, rtol=1e-6):
                    problems.append(f"{table} {sigma_type}: {key} is {record[key]}")
            written = np.asarray(tables[table][sigma_type]) / header.time_scale
            if record["values"].shape != written.shape or not np.allclose(record["values"], written,
                                                                           rtol=1e-6, atol=0):
                problems.append(f"{table} {sigma_type}: values {record['values'].tolist()} against "
                                f"{written.tolist()}")
    extra = sorted(set(found) - {(table, kind) for table in tables for kind in ("early", "late")})
    problems += [f"{table} {kind}: not expected" for table, kind in extra]
    return problems


STA_SCRIPT = "read_liberty {library}\nexit\n"
STA_WARNING = re.compile(r"^(Warning|Error)\b")


def sta_read(path, build):
    """Warnings and errors of OpenSTA reading one library; a missing sta fails."""
    script = Path(build) / "constraint_sigma_read.tcl"
    script.parent.mkdir(parents=True, exist_ok=True)
    script.write_text(STA_SCRIPT.format(library=Path(path).resolve()))
    try:
        done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)],
                              capture_output=True, text=True, timeout=600, stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise ConstraintError("sta is not on the PATH") from None
    output = done.stdout + done.stderr
    if done.returncode != 0:
        raise ConstraintError(f"sta exit {done.returncode} reading {path}: {output.strip()[-400:]}")
    return [line for line in output.splitlines()
            if STA_WARNING.match(line) or "warning" in line.lower()]


def wrapped_library(context, cell_text, result, target):
    counts = (len(result["slews"]), len(result["loads"]), len(result["constraint_slews"]))
    text = writer.library(f"vela_{result['cell']}", context.header, [cell_text.rstrip("\n")],
                          result["slews"], "read-back copy written by vela constraint-sigma", counts,
                          keep_sigma=True)
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(text)
    return target


def write_tables(context, result, sigma, lib_path):
    """Insert the 3 x 3 tables into the cell's .lib, read them back and have OpenSTA read them."""
    tables = sigma_tables(sigma)
    axis = np.asarray(sigma["constraint_slews"])[sigma["subgrid"]]
    cell_text = insert_tables(liberty_without_constraint_sigma(lib_path.read_text()), context.description,
                              tables, axis, context.header)
    copy = wrapped_library(context, cell_text, result, Path(context.build) / "readback" /
                           context.corner.name / f"{result['cell']}.constraint_sigma.lib")
    problems = check_read_back(validation.read_library(copy), result, tables, axis, context.header,
                               context.description)
    if problems:
        raise ConstraintError(f"{copy} does not read back as written:\n  " + "\n  ".join(problems[:10]))
    warnings = sta_read(copy, context.build)
    if warnings:
        raise ConstraintError(f"OpenSTA warns reading {copy}:\n  " + "\n  ".join(warnings[:10]))
    lib_path.write_text(cell_text)
    return copy


def liberty_without_constraint_sigma(text):
    """Cell text with earlier constraint sigma groups removed, so that a rebuild replaces them."""
    return re.sub(r"^[ \t]*ocv_sigma_(rise|fall)_constraint \(.*?\) \{\n.*?^[ \t]*\}\n", "", text,
                  flags=re.MULTILINE | re.DOTALL)
