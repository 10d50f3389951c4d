import csv
import hashlib
import math
import re
from pathlib import Path

import numpy as np
from liberty.parser import parse_liberty
from scipy import stats

from vela import kit as kits
from vela.cells import describe
from vela.liberty import points as sigma_points
from vela.liberty import writer
from vela.measure import delay
from vela.measure.constraint import find_record
from vela.variation.montecarlo import delay as delay_samples
from vela.variation.montecarlo import estimator
from vela.variation.montecarlo.estimator import Drawn, MonteCarloError


SIGMA_GROUPS = {"rise": "ocv_sigma_rise_constraint", "fall": "ocv_sigma_fall_constraint"}
BOUND = 0.20
FLOOR = 1e-12
CONSTRAINT_FLOOR = 2e-12
ORDER_SPREAD = 3.0
PARSED_TOLERANCE = 1e-9


# the tolerance of signoff's [[rebuilt]] on Liberty figures
REBUILT_RELATIVE = 0.01
REBUILT_ABSOLUTE = 0.5e-12


# the sigma tables of each cell, (delay and transition, constraint); every one is
# written early and late, validated at four corners or two opposite corners
SIGMA_TABLES = {
    "sky130_fd_sc_hd__dfxtp_1": (4, 4),
    "sky130_fd_sc_hd__dfrtp_4": (6, 6),
    "sky130_fd_sc_hd__sdfxtp_1": (4, 12),
    "sky130_fd_sc_hd__edfxtp_1": (4, 8),
    "sky130_fd_sc_hd__dlxtp_1": (8, 4),
    "sky130_fd_sc_hd__dlclkp_2": (4, 4),
}


COLUMNS = ("cell", "pin", "related_pin", "timing_type", "table", "sigma_type", "slew_index",
           "load_index", "index_1", "index_2", "samples", "sensitivity_ps", "reference_ps",
           "reference_error_ps", "plain_ps", "plain_error_ps", "bound_ps", "error_ps", "result",
           "reason", "table_hash")
KEY = ("cell", "pin", "related_pin", "timing_type", "table", "sigma_type", "slew_index", "load_index")


class ValidationError(MonteCarloError):
    pass


class Rows(dict):
    """Validation rows by key, with the rows that a library update writes beside them.

    While a cell-corner is updated, its new rows stand beside the old ones of the same
    key and another table hash, until the new library is in place and the old rows go.
    """

    def __init__(self):
        super().__init__()
        self.beside = {}

    def matching(self, key, table_hash):
        """The row of this key for exactly these table values, or None."""
        for row in [self.get(key)] + self.beside.get(key, []):
            if row is not None and row["table_hash"] == table_hash:
                return row
        return None


def table_hash(values):
    """A short hash of a table's values as the library writes them."""
    values = np.atleast_2d(np.asarray(values, dtype=float))
    text = ";".join(",".join(writer.figure(float(value)) for value in row) for row in values)
    return hashlib.sha256(f"{values.shape[0]}x{values.shape[1]}:{text}".encode()).hexdigest()[:16]


def text(value):
    if value is None:
        return ""
    return str(getattr(value, "value", value))


def table_positions(kind, shape):
    """The validation points of a sigma table: four corners, or two for a constraint."""
    rows, columns = shape
    if rows < 2 or columns < 2:
        raise ValidationError(f"{kind}: a {rows} x {columns} table has no corners to validate")
    if "constraint" in kind:
        return [(0, 0), (rows - 1, columns - 1)]
    return [(0, 0), (0, columns - 1), (rows - 1, 0), (rows - 1, columns - 1)]


def sigma_groups(library):
    """Every ocv_sigma table of a parsed library, with its place and values."""
    found = []
    for cell in library.get_groups("cell"):
        for pin in cell.get_groups("pin"):
            for timing in pin.get_groups("timing"):
                for group in timing.groups:
                    if not group.group_name.startswith("ocv_sigma_"):
                        continue
                    values = np.atleast_2d(np.asarray(group.get_array("values"), dtype=float))
                    axes = []
                    for key in ("index_1", "index_2"):
                        axes.append(np.ravel(group.get_array(key)) if group.get(key) is not None
                                    else None)
                    found.append({"cell": text(cell.args[0]), "pin": text(pin.args[0]),
                                  "related_pin": text(timing.get("related_pin")),
                                  "timing_type": text(timing.get("timing_type")),
                                  "table": group.group_name,
                                  "sigma_type": text(group.get("sigma_type")),
                                  "index_1": axes[0], "index_2": axes[1], "values": values,
                                  "hash": table_hash(values)})
    return found


def point_records(record):
    """The tables of a sigma points record as sigma_groups gives them, NaN at every point not run."""
    found = []
    for table in record["tables"]:
        values = sigma_points.grid(record, table)
        found.append({"cell": record["cell"], "pin": table["pin"], "related_pin": table["related_pin"],
                      "timing_type": table["timing_type"], "table": table["group"],
                      "sigma_type": table["sigma_type"], "index_1": np.asarray(record["index_1"]),
                      "index_2": np.asarray(record["index_2"]), "values": values,
                      "hash": table_hash(values)})
    return found


def stray_sigma(library):
    """ocv_sigma groups outside a pin's timing group, which no row can cover."""
    stray = []

    def walk(group, inside_timing):
        for child in group.groups:
            if child.group_name.startswith("ocv_sigma_") and not inside_timing:
                stray.append(child.group_name)
            walk(child, inside_timing or child.group_name == "timing")

    walk(library, False)
    return stray


def read_library(path, wrap=False):
    """A parsed library; a lone cell group is wrapped so that it parses."""
    path = Path(path)
    if not path.is_file():
        raise ValidationError(f"library missing: {path}")
    content = path.read_text()
    if wrap:
        content = f"library (vela_cell) {{\n{content}\n}}\n"
    try:
        return parse_liberty(content)
    except Exception as error:
        raise ValidationError(f"{path}: does not parse as Liberty: {error}") from None


def order_threshold(tests, level=estimator.LEVEL):
    """Standard errors at which early and late count as resolved over the whole run."""
    if tests < 1:
        raise ValidationError(f"{tests} order tests in the run")
    return max(ORDER_SPREAD, float(stats.norm.isf(level / tests / 2)))


def order_tests(cells, corners):
    total = 0
    for cell in cells:
        if cell not in SIGMA_TABLES:
            raise ValidationError(f"{cell}: its sigma tables are not known to the order check")
        delay, constraint = SIGMA_TABLES[cell]
        total += 4 * delay + 2 * constraint
    return total * len(corners)


def gate(sensitivity, reference, floor=FLOOR, bound=BOUND):
    """The bound at a point and whether the sensitivity value lies within it."""
    if not (math.isfinite(sensitivity) and math.isfinite(reference) and reference > 0):
        raise ValidationError(f"cannot judge sensitivity {sensitivity!r} against reference {reference!r}")
    limit = max(bound * reference, floor)
    return limit, abs(sensitivity - reference) <= limit


def order_agrees(difference, error, library_difference, threshold):
    """(resolved, agrees): a resolved Monte Carlo order must be the library's order."""
    if not error > 0:
        raise ValidationError(f"the early and late difference has standard error {error!r}")
    resolved = abs(difference) > threshold * error
    if not resolved:
        return False, True
    return True, bool(np.sign(library_difference) == np.sign(difference))


def judge_point(sensitivity, estimate, column, threshold, floor=FLOOR):
    """Order row and the judged part of the early and late rows at one point.

    sensitivity maps early and late to the judged values, estimate holds the
    reference estimates with the point in the given column.
    """
    difference = float(estimate["early"][column] - estimate["late"][column])
    difference_error = float(estimate["difference_error"][column])
    resolved, agrees = order_agrees(difference, difference_error,
                                    sensitivity["early"] - sensitivity["late"], threshold)
    order_row = {"reference_early": float(estimate["early"][column]),
                 "reference_late": float(estimate["late"][column]),
                 "difference": difference, "difference_error": difference_error,
                 "spread": difference / difference_error,
                 "sensitivity_early": sensitivity["early"], "sensitivity_late": sensitivity["late"],
                 "resolved": resolved, "agrees": agrees}
    judged = []
    for sigma_type in ("early", "late"):
        reference = float(estimate[sigma_type][column])
        limit, inside = gate(sensitivity[sigma_type], reference, floor=floor)
        reasons = ([] if inside else ["bound"]) + ([] if agrees else ["order"])
        judged.append({
            "sigma_type": sigma_type, "sensitivity": sensitivity[sigma_type], "reference": reference,
            "reference_error": float(estimate[f"{sigma_type}_error"][column]),
            "plain": float(estimate[f"plain_{sigma_type}"][column]),
            "plain_error": float(estimate[f"plain_{sigma_type}_error"][column]),
            "first": float(estimate[f"first_{sigma_type}"][column]),
            "correlation": float(estimate["correlation"][column]),
            "bound": limit, "error": sensitivity[sigma_type] - reference,
            "result": "miss" if reasons else "pass", "reason": " ".join(reasons)})
    return order_row, judged


def matched_parameters(samples, sigma):
    """The sensitivity path's parameter order for each drawn parameter, checked for geometry."""
    drawn = [Drawn(**record) for record in samples["parameters"]]
    index = {}
    for record in sigma["parameters"]:
        index[(record["device"], record["term"])] = record
    if set(index) != {(parameter.device, parameter.term) for parameter in drawn}:
        only_sigma = sorted(set(index) - {(p.device, p.term) for p in drawn})
        only_drawn = sorted({(p.device, p.term) for p in drawn} - set(index))
        raise ValidationError(f"the sensitivity path shifts {only_sigma or 'nothing more'} and the "
                              f"Monte Carlo deck draws {only_drawn or 'nothing more'} beyond the other")
    order = []
    for parameter in drawn:
        record = index[(parameter.device, parameter.term)]
        for field in ("model", "w", "l", "nf"):
            if record[field] != getattr(parameter, field):
                raise ValidationError(f"{parameter.name}: the sensitivity path has {field} "
                                      f"{record[field]!r}, the Monte Carlo deck "
                                      f"{getattr(parameter, field)!r}")
        parsed = float(sigma["parsed"][str(record["index"])])
        read = float(samples["parsed"][parameter.index])
        if abs(parsed - read) > PARSED_TOLERANCE * max(abs(parsed), abs(read), 1e-30):
            raise ValidationError(f"{parameter.name}: parsed as {parsed!r} by the sensitivity path and "
                                  f"{read!r} by the Monte Carlo nominal deck")
        order.append(record["index"])
    return drawn, order


def arc_key(arc):
    return (arc.pin, arc.related_pin, arc.timing_type)


def written_tables(library, cell, arc):
    """Early and late sigma tables of one timing group by (table, sigma_type).

    library is a parsed library or the records of sigma_groups or point_records.
    """
    tables = {}
    records = library if isinstance(library, list) else sigma_groups(library)
    for record in records:
        if (record["cell"], record["pin"], record["related_pin"], record["timing_type"]) != (cell, *arc_key(arc)):
            continue
        key = (record["table"], record["sigma_type"])
        if key in tables:
            raise ValidationError(f"{cell} {arc.pin} ({arc.related_pin} {arc.timing_type}): "
                                  f"{record['table']} {record['sigma_type']} written twice")
        tables[key] = record
    return tables


def check_axes(record, slews, loads):
    """A written table's own axes must be the characterised slews and loads."""
    place = f"{record['cell']} {record['pin']} {record['table']} {record['sigma_type']}"
    for key, expected in (("index_1", slews), ("index_2", loads)):
        axis = record[key]
        if axis is None:
            raise ValidationError(f"{place}: no {key}")
        if axis.shape != expected.shape or not np.allclose(axis, expected, rtol=1e-6, atol=0):
            raise ValidationError(f"{place}: {key} is {list(axis)}, the characterised axis "
                                  f"{[float(writer.figure(value)) for value in expected]}")
    if record["values"].shape != (len(slews), len(loads)):
        raise ValidationError(f"{place}: values have shape {record['values'].shape}, expected "
                              f"{(len(slews), len(loads))}")


def validate_cell(result, sigma, samples, library, kit_sigmas, header, tests, order_count,
                  level=estimator.LEVEL, description=None):
    """Shift check, reference estimates, gate rows and order rows of every delay arc of one cell.

    library is a parsed library or the records of point_records.
    """
    cell, corner_name = result["cell"], result["corner"]
    description = description or describe(cell)
    for name, data in (("sensitivity result", sigma), ("Monte Carlo samples", samples)):
        if data["cell"] != cell or data["corner"] != corner_name:
            raise ValidationError(f"the {name} is for {data['cell']} at {data['corner']}, "
                                  f"not {cell} at {corner_name}")
        for axis in ("slews", "loads"):
            if not np.array_equal(np.asarray(data[axis]), np.asarray(result[axis])):
                raise ValidationError(f"the {name} has other {axis} than {cell}.json")
    slews, loads = np.asarray(result["slews"]), np.asarray(result["loads"])
    positions = [tuple(position) for position in samples["positions"]]
    if positions != delay_samples.validation_positions(slews, loads):
        raise ValidationError(f"the samples were measured at {positions}, not the table corners")

    # recorded shifts against the first term's sigmas
    parameters, order = matched_parameters(samples, sigma)
    shifts = np.asarray(samples["shifts"], dtype=float)
    sigmas, errors, counts = estimator.first_term_sigmas(parameters, kit_sigmas)
    shift_rows = estimator.shift_check(shifts, parameters, sigmas, counts, tests, level)
    failed = [row for row in shift_rows if not row["passed"]]
    outcome = {"cell": cell, "corner": corner_name, "samples": int(samples["samples"]),
               "seed": samples.get("seed"), "transients": samples.get("transients"),
               "seconds": samples.get("seconds"),
               "tests_in_run": tests, "order_tests_in_run": order_count,
               "shift_rows": shift_rows, "rows": [], "order_rows": []}
    if failed:
        outcome["failed"] = "shift check"
        return outcome

    # reference at each point
    time_scale = header.time_scale
    library_slews = slews / time_scale
    library_loads = loads / header.capacitance_scale
    threshold = order_threshold(order_count, level)
    outcome["order_threshold"] = threshold
    rows, order_rows = [], []
    at = tuple(np.array(positions).T)
    for arc in description.arcs_of("delay"):
        tables = written_tables(library, cell, arc)
        place = f"{cell} {arc.pin} ({arc.related_pin} {arc.timing_type})"
        for name, kind in delay.table_names(description, arc):
            group = f"ocv_sigma_{kind}"
            written = {}
            for sigma_type in ("early", "late"):
                if (group, sigma_type) not in tables:
                    raise ValidationError(f"{place}: no {group} {sigma_type} in the library")
                written[sigma_type] = tables[(group, sigma_type)]
                check_axes(written[sigma_type], library_slews, library_loads)
            if name not in sigma["tables"] or name not in samples["measured"]:
                raise ValidationError(f"{place}: {name} is missing from the sensitivity result or the samples")
            slopes = np.asarray(sigma["tables"][name]["slopes"], dtype=float)[order]
            curvatures = np.asarray(sigma["tables"][name]["curvatures"], dtype=float)[order]
            point_slopes = slopes[(slice(None),) + at]
            point_curvatures = curvatures[(slice(None),) + at]
            predicted = estimator.response(point_slopes, point_curvatures, shifts)
            first_early, first_late, early_error, late_error = estimator.first_term(
                point_slopes, point_curvatures, sigmas, errors)
            measured = np.asarray(samples["measured"][name], dtype=float)
            estimate = estimator.estimate(measured, predicted, (first_early, first_late),
                                           (early_error, late_error))
            for column, (row, load) in enumerate(positions):
                sensitivity = {sigma_type: float(written[sigma_type]["values"][row, load]) * time_scale
                               for sigma_type in ("early", "late")}
                if not all(math.isfinite(value) for value in sensitivity.values()):
                    raise ValidationError(f"{place}: {group} has no written value at ({row}, {load})")
                order_row, judged = judge_point(sensitivity, estimate, column, threshold)
                order_rows.append({"table": group, "pin": arc.pin, "related_pin": arc.related_pin,
                                   "timing_type": arc.timing_type, "slew_index": row, "load_index": load,
                                   **order_row})
                for part in judged:
                    sigma_type = part["sigma_type"]
                    rows.append({
                        "cell": cell, "pin": arc.pin, "related_pin": arc.related_pin,
                        "timing_type": arc.timing_type, "table": group,
                        "slew_index": row, "load_index": load,
                        "index_1": writer.figure(library_slews[row]),
                        "index_2": writer.figure(library_loads[load]),
                        "samples": int(samples["samples"]), **part,
                        "table_hash": written[sigma_type]["hash"]})
    outcome["rows"], outcome["order_rows"] = rows, order_rows
    return outcome


def picoseconds(value):
    return f"{value * 1e12:.4f}"


def csv_row(row):
    out = {key: row[key] for key in KEY + ("index_1", "index_2", "samples", "result", "reason",
                                           "table_hash")}
    for key in ("sensitivity", "reference", "reference_error", "plain", "plain_error", "bound", "error"):
        out[f"{key}_ps"] = picoseconds(row[key])
    return out


def write_rows(path, rows):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        table = csv.DictWriter(handle, fieldnames=COLUMNS, lineterminator="\n")
        table.writeheader()
        for row in rows:
            table.writerow(csv_row(row))
    return path


def row_key(row):
    return tuple(str(row[key]) for key in KEY)


def read_rows(path):
    """Validation rows by key; a missing, garbled or repeated row is an error."""
    path = Path(path)
    if not path.is_file():
        raise ValidationError(f"validation rows missing: {path}")
    with path.open(newline="") as handle:
        table = csv.DictReader(handle)
        if table.fieldnames is None or tuple(table.fieldnames) != COLUMNS:
            raise ValidationError(f"{path}: columns are {table.fieldnames}, expected {list(COLUMNS)}")
        rows = Rows()
        for number, row in enumerate(table, start=2):
            if None in row or any(value is None for value in row.values()):
                raise ValidationError(f"{path}:{number}: wrong number of fields")
            if row["result"] not in ("pass", "miss"):
                raise ValidationError(f"{path}:{number}: result {row['result']!r} is neither pass nor miss")
            if not re.fullmatch(r"[0-9a-f]{16}", row["table_hash"]):
                raise ValidationError(f"{path}:{number}: table hash {row['table_hash']!r} is garbled")
            for key in ("slew_index", "load_index"):
                if not row[key].isdigit():
                    raise ValidationError(f"{path}:{number}: {key} {row[key]!r} is not an index")
            key = row_key(row)
            if key in rows:
                if rows.matching(key, row["table_hash"]) is not None:
                    raise ValidationError(f"{path}:{number}: a second row for {' '.join(key)}")
                rows.beside.setdefault(key, []).append(row)
                continue
            rows[key] = row
    return rows


def table_place(record):
    return (f"{record['cell']} pin {record['pin']} ({record['related_pin']} {record['timing_type']}) "
            f"{record['table']} {record['sigma_type']}")


def uncovered(record, rows):
    """Why a written sigma table lacks a passing row for exactly its values, or None."""
    reasons = []
    for row, column in table_positions(record["table"], record["values"].shape):
        key = tuple(str(record[name]) for name in KEY[:6]) + (str(row), str(column))
        found = rows.get(key)
        if found is not None and found["table_hash"] != record["hash"] and hasattr(rows, "matching"):
            found = rows.matching(key, record["hash"]) or found
        if found is None:
            reasons.append(f"no row at ({row}, {column})")
        elif found["table_hash"] != record["hash"]:
            reasons.append(f"the row at ({row}, {column}) is for other values "
                           f"(hash {found['table_hash']}, the table {record['hash']})")
        elif found["result"] != "pass":
            reasons.append(f"the row at ({row}, {column}) is a {found['reason'] or 'miss'} miss")
    return "; ".join(reasons) or None


def check_library(path, rows):
    """Every sigma table of a library must have a passing row for exactly its values."""
    library = read_library(path)
    failures = [f"{path}: {name} outside a timing group has no validation row"
                for name in stray_sigma(library)]
    records = sigma_groups(library)
    for record in records:
        reason = uncovered(record, rows)
        if reason:
            failures.append(f"{path}: {table_place(record)}: {reason}")
    return records, failures


GROUP_OPEN = re.compile(r'^\s*(\w+)\s*\((.*)\)\s*\{\s*$')
ATTRIBUTE = re.compile(r'^\s*(\w+)\s*:\s*"?([^";]*)"?\s*;\s*$')
QUOTED = re.compile(r'"([^"]*)"')


def block_values(block, name):
    match = re.search(rf"\b{name}\s*\((.*?)\)\s*;", block, re.DOTALL)
    if not match:
        return None
    return np.array([[float(value) for value in part.split(",")]
                     for part in QUOTED.findall(match.group(1))])


def scan_sigma(content):
    """(first line, last line, record) of every ocv_sigma group, in the order written."""
    lines = content.splitlines()
    stack, found = [], []
    index = 0
    while index < len(lines):
        line = lines[index]
        opened = GROUP_OPEN.match(line)
        if opened and opened.group(1).startswith("ocv_sigma_"):
            depth, last = 0, index
            for last in range(index, len(lines)):
                depth += lines[last].count("{") - lines[last].count("}")
                if depth == 0:
                    break
            else:
                raise ValidationError(f"line {index + 1}: {opened.group(1)} is never closed")
            block = "\n".join(lines[index:last + 1])
            owners = {entry["name"]: entry for entry in stack}
            if not {"cell", "pin", "timing"} <= set(owners):
                raise ValidationError(f"line {index + 1}: {opened.group(1)} outside a pin's timing group")
            values = block_values(block, "values")
            if values is None:
                raise ValidationError(f"line {index + 1}: {opened.group(1)} has no values")
            sigma_type = re.search(r'sigma_type\s*:\s*"?(\w+)"?\s*;', block)
            record = {"cell": owners["cell"]["argument"], "pin": owners["pin"]["argument"],
                      "related_pin": owners["timing"]["attributes"].get("related_pin", ""),
                      "timing_type": owners["timing"]["attributes"].get("timing_type", ""),
                      "table": opened.group(1), "sigma_type": sigma_type.group(1) if sigma_type else "",
                      "values": values, "hash": table_hash(values)}
            found.append((index, last, record))
            index = last + 1
            continue
        if opened:
            stack.append({"name": opened.group(1), "argument": opened.group(2).strip().strip('"'),
                          "attributes": {}})
        elif line.strip() == "}":
            if not stack:
                raise ValidationError(f"line {index + 1}: a closing brace with no group open")
            stack.pop()
        elif stack:
            attribute = ATTRIBUTE.match(line)
            if attribute:
                stack[-1]["attributes"][attribute.group(1)] = attribute.group(2)
        index += 1
    return found


def admit(content, rows):
    """Library text with only the sigma tables that have passing rows for exactly their values.

    Returns the text and a list of (table place, reason) for each table left out.
    """
    lines = content.splitlines(keepends=True)
    drop, left_out = set(), []
    for first, last, record in scan_sigma(content):
        reason = uncovered(record, rows)
        if reason:
            # the blank line that follows a table goes with it
            if last + 1 < len(lines) and not lines[last + 1].strip():
                last += 1
            drop.update(range(first, last + 1))
            left_out.append((table_place(record), reason))
    return "".join(line for number, line in enumerate(lines) if number not in drop), left_out


def pending_lines(outcome):
    """Pending-list lines for each missed table, with its measured error."""
    lines = []
    missed = {}
    for row in outcome["rows"]:
        if row["result"] == "miss":
            missed.setdefault((row["pin"], row["related_pin"], row["timing_type"], row["table"],
                               row["sigma_type"]), []).append(row)
    short = outcome["cell"].split("__", 1)[-1]
    groups = {(row["pin"], row["related_pin"], row["timing_type"]) for row in outcome["rows"]}
    for (pin, related_pin, timing_type, table, sigma_type), rows in missed.items():
        worst = max(rows, key=lambda row: abs(row["error"]) / row["bound"])

        # a second timing group names its arc
        name = table if len(groups) == 1 else f"{pin}_{related_pin}_{timing_type}/{table}"
        lines.append(f"spec:lvf:{short}/{outcome['corner']}/{name}/{sigma_type}  left out of lib/: "
                     f"{worst['reason']} at slew {worst['index_1']} ns and load {worst['index_2']} pF, "
                     f"sensitivity {worst['sensitivity'] * 1e12:.2f} ps against the Monte Carlo "
                     f"{worst['reference'] * 1e12:.2f} +- {worst['reference_error'] * 1e12:.2f} ps, "
                     f"bound {worst['bound'] * 1e12:.2f} ps ({len(rows)} of "
                     f"{len(table_positions(table, (2, 2)))} points missed)")
    return lines


def arc_label(row):
    """The related pin and timing type, for tables of a timing group other than a clock edge's."""
    if row.get("timing_type", "rising_edge") in ("rising_edge", "falling_edge"):
        return ""
    return f"{row['related_pin']} {row['timing_type']} "


def gate_table(outcome):
    lines = ["| Table | Sigma | Slew (ns) | Load (pF) | Sensitivity (ps) | Reference (ps) | "
             "Standard error (ps) | Plain (ps) | Plain error (ps) | Correlation of q | Bound (ps) | "
             "Error | Result |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for row in outcome["rows"]:
        lines.append(f"| {arc_label(row)}{row['table'].removeprefix('ocv_sigma_')} | {row['sigma_type']} | "
                     f"{row['index_1']} | {row['index_2']} | {row['sensitivity'] * 1e12:.3f} | "
                     f"{row['reference'] * 1e12:.3f} | {row['reference_error'] * 1e12:.3f} | "
                     f"{row['plain'] * 1e12:.3f} | {row['plain_error'] * 1e12:.3f} | "
                     f"{row['correlation']:.4f} | {row['bound'] * 1e12:.3f} | "
                     f"{100 * (row['sensitivity'] / row['reference'] - 1):+.1f}% | "
                     f"{row['result']}{' (' + row['reason'] + ')' if row['reason'] else ''} |")
    return lines


def order_table(outcome):
    lines = ["| Table | Slew index | Load index | Reference early - late (ps) | Standard error (ps) | "
             "Standard errors | Sensitivity early - late (ps) | Resolved | Order |",
             "|---|---|---|---|---|---|---|---|---|"]
    for row in outcome["order_rows"]:
        lines.append(f"| {arc_label(row)}{row['table'].removeprefix('ocv_sigma_')} | {row['slew_index']} | "
                     f"{row['load_index']} | {row['difference'] * 1e12:+.3f} | "
                     f"{row['difference_error'] * 1e12:.3f} | {row['spread']:+.2f} | "
                     f"{(row['sensitivity_early'] - row['sensitivity_late']) * 1e12:+.3f} | "
                     f"{'yes' if row['resolved'] else 'no'} | "
                     f"{'agrees' if row['agrees'] else 'disagrees'} |")
    return lines


def shift_table(outcome):
    lines = ["| Parameter | Model | W/L (um) | Kit sigma | Drawn rms | Variance ratio | Bounds | Result |",
             "|---|---|---|---|---|---|---|---|"]
    for row in outcome["shift_rows"]:
        unit, scale = ("nm", 1e9) if row["term"] == "toxe" else ("mV", 1e3)
        lines.append(f"| {row['parameter']} | {row['model'].split('__')[-1]} | {row['geometry']} | "
                     f"{row['sigma'] * scale:.4g} {unit} | {row['drawn'] * scale:.4g} {unit} | "
                     f"{row['ratio']:.3f} | {row['low']:.3f} to {row['high']:.3f} | "
                     f"{'pass' if row['passed'] else 'fail'} |")
    return lines


def report(outcomes, command, commit, corner_name, kit_sigma_path):
    digest = hashlib.sha256(Path(kit_sigma_path).read_bytes()).hexdigest()[:12]
    lines = [f"# Sigma against Monte Carlo at {corner_name}", "",
             f"Written by `{command}` at commit {commit}. Each sample is one ngspice deck of the "
             "extracted cell with the corner's mismatch models (MC_MM_SWITCH=1), its seed derived from "
             "--seed, the cell and the sample index; it measures every delay and transition at the four "
             "corners of the tables and records each drawn delvto less its nominal and each drawn "
             "vth0, voff and toxe of special_nfet_01v8 less its nominal.", "",
             "The reference is the sensitivity path's quadratic response q under the kit's own sigmas "
             f"({kit_sigma_path}, sha256 {digest}) "
             "plus the plain semi-deviation of the samples less that of q at their "
             "recorded shifts. Standard errors are bootstrap over the samples "
             f"({estimator.BOOTSTRAP} resamples, seed {estimator.BOOTSTRAP_SEED}), with the kit sigmas' "
             "own error added. The correlation of q at the recorded shifts with the measured values "
             "shows how much of the sampling error the control removes. The bound is 20% of the "
             "reference or 1 ps, whichever is larger.", ""]
    for outcome in outcomes:
        short = outcome["cell"].split("__", 1)[-1]
        run = f"{outcome['samples']} samples, --seed {outcome['seed']}"
        if outcome.get("seconds") is not None:
            run += (f", {outcome['transients']} transients in {outcome['seconds']:.0f} s wall "
                    f"(vela montecarlo)")
        lines += [f"## {short}", "", f"{run}.", "",
                  "### Recorded shifts", "",
                  f"Variance ratio mean(x^2) / kit sigma^2, bounds at 0.1% for the whole run divided "
                  f"among {outcome['tests_in_run']} tested parameters.", ""]
        lines += shift_table(outcome) + [""]
        if outcome.get("failed"):
            lines += ["The shift check failed, so no reference is given.", ""]
            continue
        lines += ["### Gate", ""] + gate_table(outcome) + [""]
        lines += ["### Early and late order", "",
                  f"Resolved where the reference early and late differ by more than "
                  f"{outcome['order_threshold']:.2f} standard errors of their difference (three, or more "
                  f"to hold 0.1% over the run's {outcome['order_tests_in_run']} order tests).", ""]
        lines += order_table(outcome) + [""]
        pending = pending_lines(outcome)
        if pending:
            lines += ["### Left out of the library", ""] + [f"    {line}" for line in pending] + [""]
    return "\n".join(lines)


def printed(outcome):
    lines = []
    for row in outcome["rows"]:
        lines.append(f"{row['table']:<28} {row['sigma_type']:<5} slew {row['index_1']:>8} ns "
                     f"load {row['index_2']:>9} pF  sensitivity {row['sensitivity'] * 1e12:8.3f} ps  "
                     f"reference {row['reference'] * 1e12:8.3f} +- {row['reference_error'] * 1e12:6.3f} ps  "
                     f"bound {row['bound'] * 1e12:7.3f} ps  {row['result']} {row['reason']}")
    return "\n".join(lines)


def same_rows(committed, fresh, relative=REBUILT_RELATIVE, absolute=REBUILT_ABSOLUTE, whole=None):
    """Differences between committed and fresh rows: keys, results and values within tolerance.

    The reference estimates are compared only where both rows come from the same
    sample count, and only the cells of the fresh sample are compared. whole, if
    given, names the cells sampled at every point; the other fresh cells are sampled
    at a few points, and only those points are compared.
    """
    if not fresh:
        return ["no fresh rows to compare"]

    # cells outside the fresh sample are held to their committed rows by the table hash alone
    sampled = {row["cell"] for row in fresh.values()}
    differences = []
    for key in sorted(key for key in set(committed) | set(fresh) if key[0] in sampled):
        place = " ".join(key)
        if key not in fresh and whole is not None and key[0] not in whole:
            continue
        if key not in fresh:
            differences.append(f"{place}: no fresh row")
            continue
        if key not in committed:
            differences.append(f"{place}: no committed row")
            continue
        old, new = committed[key], fresh[key]
        if old["result"] != new["result"]:
            differences.append(f"{place}: committed {old['result']}, fresh {new['result']}")
        # a reference from another sample count is its own estimate, judged by its own gate
        columns = ("sensitivity_ps", "reference_ps") if old["samples"] == new["samples"] else ("sensitivity_ps",)
        for column in columns:
            before, after = float(old[column]), float(new[column])
            if abs(after - before) > max(relative * abs(before), absolute * 1e12):
                differences.append(f"{place}: {column} committed {before}, fresh {after}")
    return differences


def library_corner(path):
    for name in kits.CORNERS:
        if Path(path).stem.endswith(name):
            return name
    raise ValidationError(f"{path}: the file name names no corner")


def gate_rows(sigma, samples, outcome, result, header, threshold, written=None, description=None):
    """One row a point and sigma type, as the delay validation rows, with the constraint floor.

    written, if given, maps (table, sigma_type) to the parsed library record, whose
    values are judged and hashed; otherwise the fresh sensitivity values are judged.
    Where the reference resolves early and late at threshold standard errors, the
    judged values must have the same order.
    """
    description = description or describe(result["cell"])
    time_scale = header.time_scale
    axis = np.asarray(sigma["constraint_slews"])[sigma["subgrid"]] / time_scale
    found = outcome["estimate"]
    rows = []
    for column, record in enumerate(outcome["records"]):
        target = record["target"]
        row, place = target["subgrid"]
        arc, constrained = find_record(description, target["table"])
        edge = constrained.edge
        values, digests = {}, {}
        for sigma_type in ("early", "late"):
            if written is not None:
                library = written[(target["table"], sigma_type)]
                values[sigma_type] = float(library["values"][row, place]) * time_scale
                digests[sigma_type] = library["hash"]
            else:
                values[sigma_type], digests[sigma_type] = record[sigma_type], ""
        order_row, judged = judge_point(values, found, column, threshold,
                                                   floor=CONSTRAINT_FLOOR)
        for part in judged:
            rows.append({
                "cell": result["cell"], "pin": arc.pin, "related_pin": arc.related_pin,
                "timing_type": arc.timing_type, "table": SIGMA_GROUPS[edge],
                "slew_index": row, "load_index": place,
                "index_1": writer.figure(axis[row]), "index_2": writer.figure(axis[place]),
                "samples": int(samples["samples"]), **part,
                "table_hash": digests[part["sigma_type"]], "constraint": target["table"],
                "difference": order_row["difference"],
                "difference_error": order_row["difference_error"],
                "resolved": order_row["resolved"]})
    return rows


def merge_rows(path, rows):
    """The rows file with these rows in place of any committed row of the same key."""
    path = Path(path)
    kept = read_rows(path) if path.is_file() else {}
    fresh = {row_key(row): csv_row(row) for row in rows}
    merged = [row for key, row in kept.items() if key not in fresh] + list(fresh.values())
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        table = csv.DictWriter(handle, fieldnames=COLUMNS, lineterminator="\n")
        table.writeheader()
        for row in merged:
            table.writerow({key: row[key] for key in COLUMNS})
    return path
