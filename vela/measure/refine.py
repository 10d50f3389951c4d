from dataclasses import dataclass

import numpy as np

from vela.checks import offgrid
from vela.checks.interpolate import bilinear
from vela.context import CharacterisationError
from vela.measure import constraint

# Halving an interval cuts the bilinear error about fourfold, so a table gains the
# midpoints around any point whose error passes half its bound, and the points
# between those that the check never bisects keep a margin.
SHARE = 0.5
ROUNDS = 2


@dataclass
class Grid:
    """One written constraint table on axes that may gain points, its values by slew pair."""
    name: str
    records: list
    related: list
    constrained: list
    values: dict

    def array(self):
        return np.array([[self.values[(related, constrained)] for constrained in self.constrained]
                         for related in self.related])

    def take_in(self, related, constrained):
        """The point's two coordinates become grid lines of this table."""
        for axis, value in ((self.related, related), (self.constrained, constrained)):
            if offgrid.axis_index(axis, value) is None:
                axis.append(value)
                axis.sort()

    def missing(self):
        return [(related, constrained) for related in self.related for constrained in self.constrained
                if (related, constrained) not in self.values]

    def stored(self):
        return {"related": list(map(float, self.related)), "constrained": list(map(float, self.constrained)),
                "values": self.array().tolist()}


def grids(description, slews, tables):
    """A grid for each written constraint table of vela char's result, on the constraint grid."""
    found = {}
    for name, records in constraint.written_tables(description):
        values = np.asarray(tables[name], dtype=float)
        if values.shape != (len(slews), len(slews)):
            raise CharacterisationError(f"{name} has shape {values.shape}, not {len(slews)} x {len(slews)}")
        found[name] = Grid(name, records, list(slews), list(slews),
                           {(related, constrained): float(values[row, column])
                            for row, related in enumerate(slews) for column, constrained in enumerate(slews)})
    return found


def probes(grid, slews):
    """The points of a grid off its own lines, with the grid's interpolated value at each."""
    table = grid.array()
    return [(offgrid.Target(grid.name, grid.records, related, constrained),
             bilinear(grid.related, grid.constrained, table, related, constrained))
            for related, constrained in offgrid.table_points(slews, grid.related, grid.constrained)]


def wanted(targets, predictions, direct):
    """The targets whose error passes the share of the bound, where the grid must gain points."""
    return [target for target, prediction, value in zip(targets, predictions, direct)
            if abs(prediction - value) > SHARE * offgrid.bound(value)]


def lines(grid):
    """The missing points of a grid, grouped as one line a deck: each new row whole, then
    each new column over the rows that the grid already had."""
    missing = grid.missing()
    rows = list(dict.fromkeys(related for related, _ in missing
                              if all((related, constrained) not in grid.values for constrained in grid.constrained)))
    found = [[(related, constrained) for constrained in grid.constrained] for related in rows]
    rest = [place for place in missing if place[0] not in rows]
    for constrained in dict.fromkeys(constrained for _, constrained in rest):
        found.append([place for place in rest if place[1] == constrained])
    return found


def fill(context, chosen):
    """Bisect the points that each grid lacks, each side state alone, and keep the worst of them."""
    description = context.description
    jobs, places = [], []
    for grid in chosen:
        for number, line in enumerate(lines(grid)):
            for record in grid.records:
                arc, edge = constraint.find_record(description, record)
                settings = [constraint.constraint_settings(context, arc, edge, related, constrained)
                            for related, constrained in line]
                jobs.append(constraint.search_row(context, record, f"gained line {number} "
                                                  f"{line[0][0] * 1e12:.2f} {line[0][1] * 1e12:.2f}",
                                                  settings, [(0, index) for index in range(len(line))]))
                places.append((grid, line))
    values = constraint.run_rows(context, jobs)
    worst = {}
    for (grid, line), points in zip(places, values):
        for place, point in zip(line, points):
            key = (grid.name, place)
            worst[key] = max(worst.get(key, -np.inf), float(point["value"]))
    for grid in chosen:
        for place in grid.missing():
            if (grid.name, place) not in worst:
                raise CharacterisationError(f"{grid.name}: no value at {place[0] * 1e12:.2f} ps, "
                                            f"{place[1] * 1e12:.2f} ps")
            grid.values[place] = worst[(grid.name, place)]


def refine(context, slews, tables):
    """Written constraint tables with the grid points that they gained, by table name.

    Each round bisects every table at the points off its own grid, from plus or minus
    16 ps around its value there as vela offgrid does, and a table whose error at a
    point passes the share of its bound takes that point's coordinates in as grid
    lines and has the new rows and columns bisected. After the last round vela
    offgrid bisects the points around those taken in.
    """
    found = grids(context.description, slews, tables)
    for _ in range(ROUNDS):
        listed = [probe for grid in found.values() for probe in probes(grid, slews)]
        if not listed:
            break
        targets = [target for target, _ in listed]
        predictions = [prediction for _, prediction in listed]
        direct = offgrid.direct_values(context, targets, predictions)
        chosen = {}
        for target in wanted(targets, predictions, direct):
            grid = found[target.table_name]
            grid.take_in(target.related, target.constrained)
            chosen[grid.name] = grid
        if not chosen:
            break
        fill(context, list(chosen.values()))
    return {name: grid.stored() for name, grid in found.items()
            if (len(grid.related), len(grid.constrained)) != (len(slews), len(slews))}
