import json
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from vela import kit as kits
from vela.cells import NotBuilt, describe, read_cell_list
from vela.liberty.header import read_header
from vela.netlist import read_subcircuit
from vela.spice import number

BUILD = Path("build")
EXTRACTED = BUILD / "extracted"
PARTIAL = ".partial.json"

STEP = 5e-12

# The default current tolerance lets the last step before tstop shrink to nothing
# on some bisection trials ("timestep too small" at tstop), so transients use a
# current tolerance of about 1 nA. Operating points keep the defaults.
TRANSIENT_OPTIONS = "method=gear reltol=1e-3 abstol=1.8e-9 chgtol=1e-16 trtol=0.15"


class CharacterisationError(Exception):
    pass


class PartialResultError(Exception):
    pass


@dataclass
class Context:
    kit: object
    corner: object
    cell: str
    netlist: Path
    models: Path
    header: object
    build: Path
    workers: int = 0
    step: float = STEP
    description: object = None

    def __post_init__(self):
        if self.description is None:
            self.description = describe(self.cell)

    @property
    def vdd(self):
        return self.corner.vdd

    def level(self, percent):
        return self.vdd * percent / 100.0

    @property
    def half(self):
        return self.level(self.header.number("output_threshold_pct_rise"))

    @property
    def input_half(self):
        return self.level(self.header.number("input_threshold_pct_rise"))

    def ramp(self, slew):
        """Full-swing duration of the library's straight ramp for a table slew."""
        return self.header.ramp(slew)

    def transition_levels(self, rising):
        lower = self.level(self.header.number("slew_lower_threshold_pct_rise"))
        upper = self.level(self.header.number("slew_upper_threshold_pct_rise"))
        return (lower, upper) if rising else (upper, lower)

    def common(self, title, sources, loads, options=TRANSIENT_OPTIONS):
        ports = read_subcircuit(self.netlist, self.cell).ports
        if tuple(ports) != self.description.ports:
            raise CharacterisationError(f"{self.netlist}: ports {ports} are not {self.description.ports}")
        return dict(cell=self.cell, corner=self.corner.name, title=title, models=self.models,
                    netlist=Path(self.netlist).resolve(), temp=number(self.corner.temp), options=options,
                    vdd=number(self.vdd), sources=sources, loads=loads, ports=ports,
                    step=number(self.step))


def netlist_path(kit, choice, cell, extracted=EXTRACTED):
    if choice == "extracted":
        path = Path(extracted) / f"{cell}.spice"
        if not path.exists():
            raise CharacterisationError(f"{path} missing; run `vela extract` first")
        return path
    if choice == "kit":
        return kit.cell_netlist
    raise CharacterisationError(f"--netlist takes extracted or kit, not {choice!r}")


def context(kit, corner_name, cell, netlist, jobs, build=BUILD, description=None):
    corner = kits.corner(corner_name)
    header = read_header(kit.liberty(corner_name), [cell])
    return Context(kit=kit, corner=corner, cell=cell, netlist=netlist_path(kit, netlist, cell),
                   models=kits.trimmed_models(kit, corner_name, build), header=header,
                   build=Path(build).resolve(), workers=jobs,
                   description=description or describe(cell))


def characterised(kit, cells_path, folder, netlist, jobs, build=BUILD):
    """Each described cell of the list with its stored nominal result and its context.

    A result characterised on another netlist is refused, because the shifted or
    sampled decks would then simulate a different circuit from the tables.
    """
    cells_folder = Path(cells_path).parent
    for cell in read_cell_list(cells_path):
        try:
            description = describe(cell, cells_folder)
        except NotBuilt as reason:
            print(f"skipped {cell}: {reason}", file=sys.stderr)
            continue
        run = context(kit, Path(folder).name, cell, netlist, jobs, build, description)
        yield cell, stored_result(folder, run), run


def stored_result(folder, run):
    """The stored nominal result of the run's cell, refused when it comes from another netlist."""
    stored = Path(folder) / f"{run.cell}.json"
    if not stored.is_file():
        raise CharacterisationError(f"{stored} missing; run vela char first")
    try:
        result = json.loads(stored.read_text())
    except json.JSONDecodeError as error:
        raise CharacterisationError(f"{stored}: not JSON: {error}") from None
    if Path(result["netlist"]).resolve() != Path(run.netlist).resolve():
        raise CharacterisationError(f"{stored} was characterised on {result['netlist']}, "
                                    f"not {run.netlist}")
    return result


def partial_result(folder, run):
    """The fresh nominal values of the run's cell at a few constraint points, from vela spot --results.

    It holds the grids and the measured points alone, and readers refuse any other
    point of it rather than take a value from elsewhere.
    """
    stored = Path(folder) / f"{run.cell}{PARTIAL}"
    if not stored.is_file():
        raise PartialResultError(f"{stored} missing; run vela spot --results {Path(folder).parent}, "
                                 f"or vela char for the full result")
    try:
        result = json.loads(stored.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise PartialResultError(f"{stored}: not JSON: {error}") from None
    problem = partial_problem(result, run)
    if problem:
        raise PartialResultError(f"{stored}: {problem}")
    return result


def positive_numbers(values):
    return (isinstance(values, list) and bool(values)
            and all(isinstance(value, (int, float)) and not isinstance(value, bool)
                    and math.isfinite(value) and value > 0 for value in values))


def partial_problem(result, run):
    """What makes a partial result unusable for the run, or None."""
    if not isinstance(result, dict):
        return "not an object"
    if result.get("cell") != run.cell or result.get("corner") != run.corner.name:
        return f"holds {result.get('cell')!r} at {result.get('corner')!r}, not {run.cell} at {run.corner.name}"
    if not isinstance(result.get("netlist"), str):
        return "no netlist"
    if Path(result["netlist"]).resolve() != Path(run.netlist).resolve():
        return f"measured on {result['netlist']}, not {run.netlist}"
    for grid in ("slews", "loads", "constraint_slews"):
        if not positive_numbers(result.get(grid)):
            return f"{grid} is not a list of positive numbers"
    size = len(result["constraint_slews"])
    measured = result.get("measured")
    if not isinstance(measured, dict) or not measured:
        return "no measured constraint points"
    for table, points in measured.items():
        if not isinstance(points, list) or not points:
            return f"{table}: no measured points"
        places = []
        for point in points:
            position = point.get("position") if isinstance(point, dict) else None
            if (not isinstance(position, list) or len(position) != 2
                    or not all(isinstance(index, int) and 0 <= index < size for index in position)):
                return f"{table}: {point!r} has no position on the {size}-slew constraint grid"
            value = point.get("value")
            if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
                return f"{table} at {tuple(position)}: value {value!r} is not a number"
            places.append(tuple(position))
        if len(set(places)) != len(places):
            return f"{table}: a position measured twice"
    return None


def measured_places(result):
    """(table, grid position) of every point that a partial result holds."""
    return {(table, tuple(point["position"])) for table, points in result["measured"].items()
            for point in points}
