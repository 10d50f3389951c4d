from dataclasses import dataclass, field

from vela import spice
from vela.checks import rebuilt, validation
from vela.liberty import header as headers
from vela.measure import common, constraint, delay, pulse
from vela.measure.common import arc_prefix, edge_names, family

RELATIVE = validation.REBUILT_RELATIVE
ABSOLUTE = validation.REBUILT_ABSOLUTE

# written axes carry 7 significant digits
AXIS_TOLERANCE = common.AXIS_TOLERANCE


class SpotError(Exception):
    pass


@dataclass
class Spot:
    """One nominal table of a cell at its first corner, where the library holds it and what measures it."""
    cell: str
    arc: object
    ordinal: int
    kind: str
    edge: str
    measured: list = field(default_factory=list)

    @property
    def family(self):
        return self.arc.kind

    @property
    def label(self):
        when = f" when {self.arc.when}" if self.arc.when else ""
        return f"pin {self.arc.pin} ({self.arc.related_pin} {self.arc.timing_type}{when}) {self.kind}"

    @property
    def place(self):
        return f"{self.cell} {self.label}"


def spots(description):
    """Every nominal delay, transition, constraint and pulse table that the description writes."""
    found = []
    for arc in description.arcs:
        if arc.kind not in ("delay", "constraint", "pulse"):
            continue
        same = [other for other in description.arcs
                if (other.pin, other.related_pin, other.timing_type, other.when)
                == (arc.pin, arc.related_pin, arc.timing_type, arc.when)]
        ordinal = same.index(arc)
        prefix = arc_prefix(description, arc)
        names = edge_names(arc)
        for edge in dict.fromkeys(record.edge for record in arc.edges):
            measured = [name for record, name in zip(arc.edges, names) if record.edge == edge]
            if arc.kind == "delay":
                found.append(Spot(description.cell, arc, ordinal, f"cell_{edge}", edge, measured))
                found.append(Spot(description.cell, arc, ordinal, f"{edge}_transition", edge, measured))
            elif arc.kind == "pulse":
                level = "high" if edge == "rise" else "low"
                found.append(Spot(description.cell, arc, ordinal, f"{edge}_constraint", edge,
                                  [f"{prefix}pulse_{level}"]))
            else:
                found.append(Spot(description.cell, arc, ordinal, f"{edge}_constraint", edge,
                                  [f"{prefix}{family(arc)}_{name}" for name in measured]))
    return found


def grids(context):
    """The slews, loads and constraint slews of the cell, as vela char builds them."""
    header = context.header
    max_capacitance = header.max_capacitance[context.cell] * header.capacitance_scale
    return (common.slew_grid(common.DELAY_POINTS), common.load_grid(max_capacitance),
            common.constraint_grid(common.CONSTRAINT_POINTS))


def first_point(context):
    """The first slew, load and constraint slew of the cell's grids."""
    return tuple(float(grid[0]) for grid in grids(context))


# committed tables


def children(statement, kind, name=None):
    return [child for child in statement.children if child.kind == "group" and child.name == kind
            and (name is None or [rebuilt.unquoted(value) for value in child.values] == [name])]


def attribute(statement, name):
    found = [child for child in statement.children if child.kind == "complex" and child.name == name]
    if len(found) != 1:
        return None
    return found[0]


def figures(statement, name, place):
    found = attribute(statement, name)
    if found is None:
        raise SpotError(f"{place}: no {name}")
    rows = []
    for text in found.values:
        kind, values = rebuilt.item(text)
        if kind == "text" or not values:
            raise SpotError(f"{place}: {name} holds {text}, not figures")
        rows.append(values)
    return rows


def library_units(library, path):
    """Seconds and farads of the library's time and capacitance units."""
    time = library.attribute("time_unit")
    load = attribute(library, "capacitive_load_unit")
    if time is None or load is None or len(load.values) != 2:
        raise SpotError(f"{path}: time_unit or capacitive_load_unit missing")
    try:
        return (headers.unit_scale(time, "s"),
                headers.unit_scale(load.values[0] + rebuilt.unquoted(load.values[1]), "F"))
    except headers.HeaderError as error:
        raise SpotError(f"{path}: {error}") from None


def read_library(path):
    """The library group and its units; a missing or garbled file raises SpotError."""
    try:
        library, _ = rebuilt.read(path, "committed")
    except rebuilt.RebuiltError as error:
        raise SpotError(str(error)) from None
    return library, library_units(library, path)


def committed(library, units, spot):
    """The table's first value and first index values in seconds and farads."""
    time, load = units
    cells = children(library, "cell", spot.cell)
    if len(cells) != 1:
        raise SpotError(f"{spot.place}: the library has {len(cells)} cell groups {spot.cell}")
    pins = children(cells[0], "pin", spot.arc.pin)
    if len(pins) != 1:
        raise SpotError(f"{spot.place}: the library has {len(pins)} pin groups {spot.arc.pin}")
    timings = [group for group in children(pins[0], "timing")
               if group.attribute("related_pin") == spot.arc.related_pin
               and group.attribute("timing_type") == spot.arc.timing_type
               and (group.attribute("when") or "") == spot.arc.when]
    if len(timings) <= spot.ordinal:
        raise SpotError(f"{spot.place}: missing from the library")
    tables = [group for group in children(timings[spot.ordinal], spot.kind)
              if group.attribute("sigma_type") is None]
    if len(tables) != 1:
        raise SpotError(f"{spot.place}: missing from the library" if not tables else
                        f"{spot.place}: written {len(tables)} times")
    table = tables[0]
    first = [figures(table, "index_1", spot.place)[0][0] * time]
    if spot.family == "delay":
        first.append(figures(table, "index_2", spot.place)[0][0] * load)
    elif spot.family == "constraint":
        first.append(figures(table, "index_2", spot.place)[0][0] * time)
    return figures(table, "values", spot.place)[0][0] * time, first


# fresh values


@dataclass
class Batch:
    """The isolated runs of one cell's spots: a delay deck for each delay arc, a search deck for each edge."""
    jobs: list
    delay_jobs: dict
    search_rows: dict


def batch(context, chosen):
    slew, load, constraint_slew = first_point(context)
    jobs, delay_jobs, search_rows = [], {}, {}
    description = context.description
    for spot in chosen:
        if spot.family == "delay" and id(spot.arc) not in delay_jobs:
            job = delay.delay_row(context, spot.arc, slew, [load], 0)
            delay_jobs[id(spot.arc)] = job
            jobs.append(job)
        elif spot.family == "constraint":
            for name in spot.measured:
                if name in search_rows:
                    continue
                arc, edge = constraint.find_record(description, name)
                settings = constraint.constraint_settings(context, arc, edge, constraint_slew, constraint_slew)
                search_rows[name] = [constraint.search_row(context, name, "spot", [settings], [(0, 0)], [None])]
        elif spot.family == "pulse":
            for name in spot.measured:
                if name in search_rows:
                    continue
                search_rows[name] = [
                    constraint.search_row(context, table, f"spot data {settings['state']}", [settings],
                                          [(0, column)], [None])
                    for table, column, arc, edge in pulse.pulse_records(description) if table == name
                    for settings in [pulse.pulse_settings(context, arc, edge, constraint_slew)]]
                if not search_rows[name]:
                    raise SpotError(f"{spot.place}: no pulse edge makes the table {name}")
    for rows in search_rows.values():
        jobs += [row.job for row in rows]
    return Batch(jobs, delay_jobs, search_rows)


def measure(context, chosen):
    """Fresh first-corner values of the chosen spots, each bisected table's value, and the transients.

    Every value is its own run: a delay deck at the first slew and load, and each
    constraint or pulse edge and side state an isolated bisection from the full bracket.
    """
    runs = batch(context, chosen)
    results = dict(zip((id(job) for job in runs.jobs), spice.run_jobs(runs.jobs, context.build,
                                                                       context.workers)))
    derate = context.header.number("slew_derate_from_library")
    transients = common.analyses(list(runs.delay_jobs.values()), "tran")
    searched = {}
    for name, rows in runs.search_rows.items():
        points = [constraint.row_values(row, results[id(row.job)])[0] for row in rows]
        transients += sum(point["transients"] for point in points)
        searched[name] = max(point["value"] for point in points)
    fresh = []
    for spot in chosen:
        if spot.family != "delay":
            fresh.append(max(searched[name] for name in spot.measured))
            continue

        # a table of several side states holds the slowest, with its transition
        result = results[id(runs.delay_jobs[id(spot.arc)])]
        slowest = max(spot.measured, key=lambda name: result[f"p0_0_{name}_delay"])
        if spot.kind.startswith("cell_"):
            fresh.append(result[f"p0_0_{slowest}_delay"])
        else:
            fresh.append(result[f"p0_0_{slowest}_transition"] / derate)
    return fresh, searched, transients


# judgement


def bound(committed_value):
    return max(RELATIVE * abs(committed_value), ABSOLUTE)


def judge(spot, committed_value, fresh, axes, fresh_axes):
    """One row: the committed and fresh values, and whether they agree within the rebuilt tolerance."""
    reason = ""
    for index, (written, used) in enumerate(zip(axes, fresh_axes), start=1):
        if abs(written - used) > AXIS_TOLERANCE * abs(used):
            reason = f"index_{index} starts at {written:.7g}, the grid at {used:.7g}"
    if not reason and abs(fresh - committed_value) > bound(committed_value):
        reason = "outside the bound"
    return dict(place=spot.place, cell=spot.cell, pin=spot.arc.pin, related=spot.arc.related_pin,
                timing_type=spot.arc.timing_type, table=spot.kind, committed=committed_value,
                fresh=fresh, bound=bound(committed_value), passed=not reason, reason=reason)


def check(context, library_path, chosen=None):
    """Rows of every spot of one cell, the transients of its fresh runs and its partial result."""
    chosen = spots(context.description) if chosen is None else chosen
    library, units = read_library(library_path)
    written = [committed(library, units, spot) for spot in chosen]
    fresh, searched, transients = measure(context, chosen)
    slew, load, constraint_slew = first_point(context)
    rows = []
    for spot, (value, axes), measured in zip(chosen, written, fresh):
        fresh_axes = {"delay": [slew, load], "constraint": [constraint_slew, constraint_slew],
                      "pulse": [constraint_slew]}[spot.family]
        rows.append(judge(spot, value, measured, axes, fresh_axes))
    return rows, transients, partial(context, searched)


def partial(context, searched):
    """The fresh first value of each bisected constraint table with the grids, for constraint-sigma --point.

    It holds the value of each constrained edge and side state, as the tables of
    vela char's result are named, and no worst of several side states.
    """
    slews, loads, constraint_slews = grids(context)
    measured = {table: [{"position": [0, 0], "value": float(searched[table])}]
                for table, _, _ in constraint.constraint_records(context.description) if table in searched}
    return {"cell": context.cell, "corner": context.corner.name, "netlist": str(context.netlist),
            "written_by": "vela spot", "slews": [float(value) for value in slews],
            "loads": [float(value) for value in loads],
            "constraint_slews": [float(value) for value in constraint_slews], "measured": measured}


def report(rows):
    lines = ["| cell | pin | related pin | timing_type | table | committed (ps) | fresh (ps) | "
             "difference (ps) | bound (ps) | result |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        result = "pass" if row["passed"] else f"MISS, {row['reason']}"
        lines.append(
            f"| {row['cell']} | {row['pin']} | {row['related']} | {row['timing_type']} | {row['table']} | "
            f"{row['committed'] * 1e12:.3f} | {row['fresh'] * 1e12:.3f} | "
            f"{(row['fresh'] - row['committed']) * 1e12:+.3f} | {row['bound'] * 1e12:.3f} | {result} |")
    return "\n".join(lines)
