import json
import re
from pathlib import Path

import numpy as np

from vela.checks import validation


EDGES = np.arange(-50, 55, 5)
BAR = 50


class CompareError(validation.ValidationError):
    pass


def read_outcomes(folder, corner_name):
    """The validation outcomes of every cell of a corner, from vela validate."""
    paths = sorted((Path(folder) / corner_name).glob("*.validation.json"))
    if not paths:
        raise CompareError(f"no validation results in {Path(folder) / corner_name}; run vela validate")
    outcomes = []
    for path in paths:
        try:
            outcome = json.loads(path.read_text())
        except json.JSONDecodeError as error:
            raise CompareError(f"{path}: not JSON: {error}") from None
        if outcome.get("failed"):
            raise CompareError(f"{path}: the {outcome['failed']} failed; there is no reference to compare")
        if not outcome.get("rows"):
            raise CompareError(f"{path}: no rows")
        for row in outcome["rows"]:
            missing = [key for key in ("table", "sigma_type", "sensitivity", "reference", "bound",
                                       "result") if key not in row]
            if missing:
                raise CompareError(f"{path}: a row without {', '.join(missing)}")
            if not row["reference"] > 0:
                raise CompareError(f"{path}: reference {row['reference']!r} is not positive")
        outcomes.append(outcome)
    return outcomes


def relative_errors(rows):
    return np.array([100 * (row["sensitivity"] / row["reference"] - 1) for row in rows])


def histogram(errors, edges=EDGES):
    """Counts below the first edge, in each bin [edge, next edge), and from the last edge up."""
    places = np.searchsorted(edges, errors, side="right")
    return np.bincount(places, minlength=len(edges) + 1)


def bin_labels(edges=EDGES, unit="%"):
    labels = [f"below {edges[0]:+d}{unit}"]
    labels += [f"{low:+d} to {high:+d}{unit}" for low, high in zip(edges[:-1], edges[1:])]
    labels.append(f"{edges[-1]:+d}{unit} and above")
    return labels


def text_histogram(errors, edges=EDGES, unit="%"):
    counts = histogram(errors, edges)
    width = max(counts.max(), 1)
    return [f"{label:>20} {count:5d} {'#' * int(round(BAR * count / width))}"
            for label, count in zip(bin_labels(edges, unit), counts)]


def miss_lines(outcomes):
    lines = []
    for outcome in outcomes:
        for row in outcome["rows"]:
            if row["result"] != "miss":
                continue
            lines.append(f"{outcome['cell']} {row['table']} {row['sigma_type']} at slew "
                         f"{row['index_1']} ns, load {row['index_2']} pF: sensitivity "
                         f"{row['sensitivity'] * 1e12:.3f} ps, Monte Carlo "
                         f"{row['reference'] * 1e12:.3f} +- {row['reference_error'] * 1e12:.3f} ps, "
                         f"bound {row['bound'] * 1e12:.3f} ps ({row['reason']})")
    return lines


def plot(path, errors, corner_name, count):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6, 3.5))
    clipped = np.clip(errors, EDGES[0] - 2.5, EDGES[-1] + 2.5)
    axes.hist(clipped, bins=np.concatenate([[EDGES[0] - 5], EDGES, [EDGES[-1] + 5]]), color="0.4")
    for limit in (-20, 20):
        axes.axvline(limit, color="red", linestyle="--", linewidth=1)
    axes.set_xlabel("sensitivity sigma against Monte Carlo (%), ends gather the rest")
    axes.set_ylabel("rows")
    axes.set_title(f"{corner_name}: {count} rows, bound 20% or 1 ps")
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=120)
    plt.close(figure)
    return path


# against the kit's shipped tables, from signoff's reference file

REFERENCE_COLUMNS = ("cell", "arc", "timing_type", "table", "index", "own_ps", "kit_ps")
CLASSES = ("cell_rise and cell_fall", "transitions", "setup and recovery", "hold and removal",
           "min_pulse_width")
DELAY_CLASSES = CLASSES[:2]
DELAY_BOUND_PCT = 10.0
CONSTRAINT_BOUND_PCT = 25.0
CONSTRAINT_BOUND_PS = 10.0
PERCENT_FROM_PS = 10.0
PERCENT_EDGES = EDGES
PS_EDGES = np.arange(-100, 110, 10)


def table_class(timing_type, table):
    """The class of a reference row's table."""
    if timing_type == "min_pulse_width":
        return CLASSES[4]
    if table in ("cell_rise", "cell_fall"):
        return CLASSES[0]
    if table in ("rise_transition", "fall_transition"):
        return CLASSES[1]
    family = timing_type.split("_")[0]
    if family in ("setup", "recovery"):
        return CLASSES[2]
    if family in ("hold", "removal"):
        return CLASSES[3]
    raise CompareError(f"no class for the {table} table of a {timing_type} arc")


def read_reference(path):
    """The rows of signoff's models/reference.CORNER.csv, each with its class."""
    path = Path(path)
    if not path.is_file():
        raise CompareError(f"{path} missing; run make compare, which runs signoff's reference check")
    lines = path.read_text().splitlines()
    if not lines or tuple(lines[0].split(",")) != REFERENCE_COLUMNS:
        raise CompareError(f"{path}: the header is not {','.join(REFERENCE_COLUMNS)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split(",")
        try:
            if len(fields) != len(REFERENCE_COLUMNS) or not all(fields[:4]):
                raise ValueError
            index = tuple(int(part) for part in fields[4].split())
            own, kit = float(fields[5]), float(fields[6])
            if not index or not (np.isfinite(own) and np.isfinite(kit)):
                raise ValueError
            kind = table_class(fields[2], fields[3])
        except (ValueError, CompareError):
            raise CompareError(f"{path}:{number}: garbled row: {line[:100]}") from None
        rows.append(dict(cell=fields[0], arc=fields[1], timing_type=fields[2], table=fields[3],
                         index=index, own_ps=own, kit_ps=kit, kind=kind))
    if not rows:
        raise CompareError(f"{path}: no rows")
    return rows


def reference_library(folder, digest):
    """The library path that signoff's report lists with the given SHA-256, else an error.

    A reference file describes the libraries of the run that wrote it, so one made
    from any other library than the one compared is refused.
    """
    report = Path(folder) / "report.json"
    if not report.is_file():
        raise CompareError(f"{report} missing; run make compare, which runs signoff's reference check")
    try:
        inputs = json.loads(report.read_text())["inputs"]
    except (json.JSONDecodeError, KeyError, TypeError):
        raise CompareError(f"{report}: no inputs with their hashes") from None
    found = [path for path, value in inputs.items() if path.endswith(".lib") and value == digest]
    if not found:
        raise CompareError(f"{report}: the reference was made from another library than the one "
                           f"compared (SHA-256 {digest[:12]}); run make compare again")
    return found[0]


def kit_error(row):
    """(value, unit) of a row's error: percent for delays and transitions and for constraints
    whose kit value is above 10 ps, else the difference in picoseconds."""
    if row["kind"] in DELAY_CLASSES or row["kit_ps"] > PERCENT_FROM_PS:
        if row["kit_ps"] == 0:
            raise CompareError(f"{row['cell']} {row['arc']} {row['table']}: the kit's value is zero")
        return 100 * (row["own_ps"] / row["kit_ps"] - 1), "%"
    return row["own_ps"] - row["kit_ps"], "ps"


def kit_miss(row):
    """Whether a row lies outside the signoff bound (delays and transitions) or further than
    25% or 10 ps, whichever is larger, from the kit's value (constraints)."""
    if row["kind"] in DELAY_CLASSES:
        return abs(kit_error(row)[0]) > DELAY_BOUND_PCT
    return abs(row["own_ps"] - row["kit_ps"]) > max(CONSTRAINT_BOUND_PS,
                                                   CONSTRAINT_BOUND_PCT / 100 * abs(row["kit_ps"]))


def class_errors(rows, kind):
    """The errors of one class in percent and, for constraints, those in picoseconds apart."""
    percent, picoseconds = [], []
    for row in rows:
        if row["kind"] == kind:
            value, unit = kit_error(row)
            (percent if unit == "%" else picoseconds).append(value)
    return np.array(percent), np.array(picoseconds)


def miss_text(row):
    value, unit = kit_error(row)
    index = ", ".join(str(part) for part in row["index"])
    return (f"{row['cell']} {row['arc']} {row['timing_type']} {row['table']} ({index}): own "
            f"{row['own_ps']:.2f} ps, kit {row['kit_ps']:.2f} ps, {value:+.1f}{' ' if unit == 'ps' else ''}{unit}")


def shipped_block(rows, corner_name, library):
    """The printed block of one corner: a histogram, count and median of each class, then the misses."""
    lines = [f"against the kit's tables at {corner_name}: {len(rows)} entries of {library} "
             f"(own over kit, less one; constraints whose kit value is {PERCENT_FROM_PS:g} ps or less "
             f"in picoseconds)"]
    for kind in CLASSES:
        percent, picoseconds = class_errors(rows, kind)
        for errors, edges, unit in ((percent, PERCENT_EDGES, "%"), (picoseconds, PS_EDGES, " ps")):
            if len(errors):
                lines.append(f"{kind}, {len(errors)} entries in {unit.strip()}, median {np.median(errors):+.1f}{unit}")
                lines += text_histogram(errors, edges, unit)
    delay_misses = [row for row in rows if row["kind"] in DELAY_CLASSES and kit_miss(row)]
    constraint_misses = [row for row in rows if row["kind"] not in DELAY_CLASSES and kit_miss(row)]
    lines.append(f"{len(delay_misses)} delay and transition entries outside {DELAY_BOUND_PCT:g}%"
                 + (":" if delay_misses else ""))
    lines += [f"  {miss_text(row)}" for row in delay_misses]
    lines.append(f"{len(constraint_misses)} constraint entries further than {CONSTRAINT_BOUND_PCT:g}% or "
                 f"{CONSTRAINT_BOUND_PS:g} ps from the kit's" + (":" if constraint_misses else ""))
    lines += [f"  {miss_text(row)}" for row in constraint_misses]
    return lines


def plot_shipped(path, rows, corner_name):
    """One panel a class, in percent; constraint entries whose kit value is 10 ps or less are
    counted in the title and histogrammed in picoseconds in the text alone."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(len(CLASSES), 1, figsize=(6, 2.0 * len(CLASSES)))
    edges = PERCENT_EDGES
    for kind, axis in zip(CLASSES, axes):
        percent, picoseconds = class_errors(rows, kind)
        axis.hist(np.clip(percent, edges[0] - 2.5, edges[-1] + 2.5),
                  bins=np.concatenate([[edges[0] - 5], edges, [edges[-1] + 5]]), color="0.4")
        near = f", {len(picoseconds)} near zero in ps in the text" if len(picoseconds) else ""
        axis.set_title(f"{kind}: {len(percent)} entries{near}", fontsize=9)
    axes[-1].set_xlabel("own over kit less one (%); ends gather the rest")
    figure.suptitle(f"{corner_name} against the kit's tables", fontsize=10)
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=120)
    plt.close(figure)
    return path


def kit_pulse_floor(path, ramp_of):
    """(pulse tables, those whose entries above the first slew equal the full ramp of their slew).

    The kit's pulse tables are the one-axis constraint tables of its min_pulse_width
    timing groups. ramp_of gives the full-swing ramp of a slew in the library's time unit.
    """
    text = Path(path).read_text()
    tables = floored = 0
    for group in re.finditer(r"timing\s*\(\s*\)\s*\{(?:[^{}]|\{[^{}]*\})*\}", text):
        body = group.group(0)
        if not re.search(r'timing_type\s*:\s*"min_pulse_width"', body):
            continue
        for match in re.finditer(r'(?:rise|fall)_constraint\s*\(\s*"\w+"\s*\)\s*\{\s*index_1\s*\(\s*"([^"]*)"\s*\)'
                                 r'\s*;\s*values\s*\(\s*"([^"]*)"\s*\)', body):
            slews = [float(value) for value in match.group(1).split(",")]
            values = [float(value) for value in match.group(2).split(",")]
            if len(slews) != len(values) or len(slews) < 2:
                raise CompareError(f"{path}: a pulse table with {len(slews)} slews and {len(values)} values")
            tables += 1
            floored += all(abs(value - ramp_of(slew)) <= 1e-6 * ramp_of(slew)
                           for slew, value in zip(slews[1:], values[1:]))
    if not tables:
        raise CompareError(f"{path}: no min_pulse_width table")
    return tables, floored


def class_summary(rows):
    """(class, entries, median in %, entries and median in ps) of each class."""
    summary = []
    for kind in CLASSES:
        percent, picoseconds = class_errors(rows, kind)
        summary.append((kind, len(percent), np.median(percent) if len(percent) else None,
                        len(picoseconds), np.median(picoseconds) if len(picoseconds) else None))
    return summary


def largest_misses(rows, kind, count=5):
    misses = [row for row in rows if row["kind"] == kind and kit_miss(row)]
    return sorted(misses, key=lambda row: -abs(row["own_ps"] - row["kit_ps"]))[:count]


def pulse_by_slew(rows):
    """Median percent error of the pulse entries at each slew index."""
    found = {}
    for row in rows:
        if row["kind"] == CLASSES[4]:
            found.setdefault(row["index"][0], []).append(kit_error(row)[0])
    return {index: (len(values), float(np.median(values))) for index, values in sorted(found.items())}


def shipped_report(rows, corner_name, library, command, floor, slews):
    """reports/compare_CORNER.md: counts, medians and the five largest misses of each class."""
    figure = lambda value, unit: "" if value is None else f"{value:+.1f} {unit}".replace(" %", "%")
    lines = [f"# {corner_name} against the kit's tables", "",
             f"Written by `{command}` from models/reference.{corner_name}.csv of signoff's reference check "
             f"(`signoff run signoff/vela.toml --only reference`) on the library {library}. Each entry "
             f"is a grid point of a VELA table against the kit's table of the same arc interpolated there. "
             f"Errors are own over kit less one, in percent. A constraint entry whose kit value is "
             f"{PERCENT_FROM_PS:g} ps or less is given as own less kit in picoseconds, because near zero a "
             f"percentage says nothing.", "",
             "| class | entries (%) | median | entries (ps) | median |", "|---|---|---|---|---|"]
    for kind, count, median, near, near_median in class_summary(rows):
        lines.append(f"| {kind} | {count} | {figure(median, '%')} | {near} | {figure(near_median, 'ps')} |")
    lines += ["", "## Largest misses", "",
              f"A delay or transition entry misses outside {DELAY_BOUND_PCT:g}%, a constraint entry further "
              f"than {CONSTRAINT_BOUND_PCT:g}% or {CONSTRAINT_BOUND_PS:g} ps, whichever is larger, from the "
              f"kit's value. The five furthest of each class in picoseconds:", "",
              "| class | cell | arc | table | index | own (ps) | kit (ps) | error |", "|---|---|---|---|---|---|---|---|"]
    for kind in CLASSES:
        misses = [row for row in rows if row["kind"] == kind and kit_miss(row)]
        for row in largest_misses(rows, kind):
            value, unit = kit_error(row)
            lines.append(f"| {kind} ({len(misses)} misses) | {row['cell']} | {row['arc']} {row['timing_type']} | "
                         f"{row['table']} | {', '.join(str(part) for part in row['index'])} | "
                         f"{row['own_ps']:.2f} | {row['kit_ps']:.2f} | {figure(value, unit.strip())} |")
    tables, floored = floor
    by_slew = pulse_by_slew(rows)
    lines += ["", "## Pulse widths", "",
              f"The kit's pulse tables have three slews. In {floored} of its {tables} min_pulse_width tables "
              f"of {corner_name} the entries at the second and third slew equal the full-swing ramp of that "
              f"slew (slew over 0.6 for the 20% and 80% thresholds), so the kit writes the time that a "
              f"pulse needs to reach the far rail there, not a width at which the cell fails. VELA bisects "
              f"the width at which the cell stops storing, with a pulse narrower than its ramp drawn as a "
              f"triangle, and so writes less than the kit wherever the cell works with a pulse that does "
              f"not reach the rail. The kit's folder libs.ref/sky130_fd_sc_hd on this machine holds only its "
              f"views (cdl, gds, lef, lib, mag, maglef, spice, techlef, verilog) and no document that states "
              f"the definition. The median error at each of VELA's pulse slews:", "",
              "| slew index | slew (ps) | entries | median |", "|---|---|---|---|"]
    for index, (count, median) in by_slew.items():
        lines.append(f"| {index} | {slews[index] * 1e12:.1f} | {count} | {median:+.1f}% |")
    return "\n".join(lines) + "\n"
