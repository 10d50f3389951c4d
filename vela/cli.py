import argparse
import hashlib
import json
import os
import shutil
import sys
import time
from pathlib import Path

import numpy as np

from vela import kit as kits
from vela import provenance, revision, spice
from vela.cells import FOLDER as CELLS_FOLDER
from vela.cells import CellListError, DescriptionError, NotBuilt, describe, read_cell_list
from vela import plan as plans
from vela import usage
from vela.checks import (clear, compare, conditional, crosscheck, mapping, offgrid, product, rebuilt, removal, spef,
                         spot, validation)
from vela.context import EXTRACTED, PARTIAL, CharacterisationError, PartialResultError
from vela.context import characterised as stored_results
from vela.context import measured_places, partial_result, stored_result
from vela.context import context as make_context
from vela.extract import ExtractError, extract
from vela.liberty import points as sigma_points
from vela.liberty import readback, update, writer
from vela.liberty import sigma as sigma_groups
from vela.liberty.header import HeaderError, read_header
from vela.measure import cell as cell_measurement
from vela.measure import common
from vela.measure import constraint as constraint_measurement
from vela.netlist import NetlistError
from vela.variation import pelgrom, statistics, transistors
from vela.variation.devices import DeviceError
from vela.variation.montecarlo import constraint as constraint_samples
from vela.variation.montecarlo import delay as delay_samples
from vela.variation.montecarlo import estimator
from vela.variation.sensitivity import constraint as constraint_sensitivity
from vela.variation.sensitivity import delay as delay_sensitivity

BUILD = Path("build")
DEFAULT_CORNER = "tt_025C_1v80"
FIT = "reports/pelgrom/{corner}/fit.json"
KIT_SIGMA = "reports/pelgrom/{corner}/kit_sigma.json"

# the statistical levels are divided over these cells at every locked corner, whatever a build
# lists, so that a cell-corner passes or fails the same way in any build
RUN_CELLS = "cells/seq6.txt"


class UserError(SystemExit):
    """A mistake in the command line or its inputs, reported in one line with exit status 2."""


class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise UserError(f"{message}; see {self.prog} --help")


def existing(path, hint=""):
    path = Path(path)
    if not path.exists():
        raise UserError(f"{path} missing" + (f"; {hint}" if hint else ""))
    return path


def described(cells_path):
    """The cells of a list that have a description, in the order listed."""
    folder = Path(cells_path).parent
    found = []
    for cell in read_cell_list(cells_path):
        try:
            describe(cell, folder)
        except NotBuilt:
            continue
        found.append(cell)
    return found


def netlists(cells, choice):
    if choice == "extracted":
        for cell in cells:
            existing(EXTRACTED / f"{cell}.spice", "run vela extract first")


def kit_sigma_coverage(arguments, cells):
    """Refuse, before any run, kit sigmas that lack a transistor of the cells to run."""
    kit = kits.Kit(arguments.kit)
    choice = getattr(arguments, "netlist", "extracted")
    netlists(cells, choice)
    paths = {cell: kit.cell_netlist if choice == "kit" else EXTRACTED / f"{cell}.spice" for cell in cells}
    for corner_name in arguments.corner:
        path = existing(arguments.kit_sigma.format(corner=corner_name),
                        "run make pelgrom or give --kit-sigma")
        kit_sigmas = estimator.read_kit_sigmas(path, corner_name)
        try:
            estimator.check_coverage(kit_sigmas, paths)
        except estimator.KitSigmaError as error:
            raise UserError(f"{path}: {error}") from None


def context(kit, corner_name, cell, netlist, jobs, description=None):
    return make_context(kit, corner_name, cell, netlist, jobs, BUILD, description)


def characterised(kit, arguments, corner_name, command):
    if not arguments.cells:
        return []
    return stored_results(kit, arguments.cells, Path(arguments.input) / corner_name, arguments.netlist,
                          arguments.jobs, BUILD)


def command_extract(arguments):
    kit = kits.Kit(arguments.kit)
    cells = read_cell_list(arguments.cells)
    written = extract(kit, cells, out=arguments.out)
    for cell, path in written.items():
        print(f"extracted {cell}: {path}")


def read_back(path, results, header, omitted=()):
    """Fail when any table of the written library differs from its stored result."""
    mismatches = []
    for result in results:
        mismatches += readback.compare(path, result, header, omitted=omitted)
    if mismatches:
        shown = "\n  ".join(mismatches[:10])
        raise SystemExit(f"vela: {path} does not read back as written ({len(mismatches)} "
                         f"mismatches):\n  {shown}")


def single_cell_library(target, cell_text, header, result):
    """The per-cell group wrapped in the corner's header, so that it can be parsed."""
    slews = result["slews"]
    counts = (len(result["slews"]), len(result["loads"]), len(result["constraint_slews"]))
    text = writer.library(f"vela_{result['cell']}", header, [cell_text.rstrip("\n")], slews,
                           "read-back copy written by vela char", counts)
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(text)
    return target


def nominal_step(kit, ctx, out):
    """Nominal tables of one cell into out/CELL.json and out/CELL.lib, read back through the header."""
    started = time.time()
    result = cell_measurement.characterise(ctx)
    counts = result["counts"]
    print(f"{ctx.cell} transients: delay {counts['delay_transients']}, constraint "
          f"{counts['constraint_transients']}, input {counts['input_transients']}, "
          f"state {counts['state_transients']}; operating points {counts['operating_points']}; "
          f"{counts['bisections']} bisections ({counts['predicted_bisections']} predicted, "
          f"{counts['widenings']} widenings); {counts['ngspice_runs']} ngspice runs")
    cell_measurement.save(result, out / f"{ctx.cell}.json")
    area = writer.cell_area(kit.path(f"libs.ref/{kit.library}/lef/{kit.library}.lef"), ctx.cell)
    cell_text = writer.cell_group(result, ctx.header, area)
    (out / f"{ctx.cell}.lib").write_text(cell_text)

    # read back through a parsed copy with the header
    copy = single_cell_library(BUILD / "readback" / ctx.corner.name / f"{ctx.cell}.lib",
                               cell_text, ctx.header, result)
    read_back(copy, [result], ctx.header)
    print(f"characterised {ctx.cell} at {ctx.corner.name} in {time.time() - started:.1f} s: {out}")
    return result


def merged_library(kit, folder, corner_name, rows_folder):
    """(name, text, left-out tables, cell files, header) of out/CORNER/*.lib merged with the
    header of the kit's Liberty, with each sigma table admitted by its validation rows."""
    folder = Path(folder) / corner_name
    cells = sorted(folder.glob("*.lib"))
    if not cells:
        raise UserError(f"no characterised cells in {folder}; run vela char first")
    header = read_header(kit.liberty(corner_name))
    slews = common.slew_grid(common.DELAY_POINTS)
    name = f"vela_{kit.library}__{corner_name}"
    comment = f"written by vela lib; header attributes from the kit's {header.name}"
    counts = (common.DELAY_POINTS, common.DELAY_POINTS, common.CONSTRAINT_POINTS)
    text = writer.library(name, header, [path.read_text().rstrip("\n") for path in cells],
                          slews, comment, counts, keep_sigma=True)

    # a sigma table goes in only with passing validation rows for exactly its values
    rows_path = Path(rows_folder) / f"{corner_name}.csv"
    rows = validation.read_rows(rows_path) if rows_path.exists() else {}
    text, left_out = validation.admit(text, rows)
    return name, text, left_out, cells, header


def command_lib(arguments):
    kit = kits.Kit(arguments.kit)
    for corner_name in arguments.corner:
        folder = Path(arguments.input) / corner_name
        name, text, left_out, cells, header = merged_library(kit, arguments.input, corner_name,
                                                             arguments.rows)
        for place, reason in left_out:
            print(f"left out of {name}: {place}: {reason}")
        for path in sorted(folder.glob(f"*{sigma_points.SUFFIX}")):
            cell = path.name.removesuffix(sigma_points.SUFFIX)
            print(f"left out of {name}: the delay sigma tables of {cell}, whose sensitivity ran at some "
                  f"points alone ({path})")
        target = Path(arguments.out) / f"{name}.lib"
        target.parent.mkdir(parents=True, exist_ok=True)
        target.write_text(text)

        # every cell's tables against its stored result
        results = [json.loads(path.with_suffix(".json").read_text()) for path in cells]
        read_back(target, results, header)
        print(f"wrote {target} with {len(cells)} cells, read back equal to their results")


def results_in(folder, empty=False):
    """The nominal results of a folder; an empty folder is refused, since no check would run."""
    paths = [path for path in sorted(Path(folder).glob("*.json")) if path.stem.count(".") == 0]
    if not paths and not empty:
        raise UserError(f"no characterised results in {folder}; run vela char first")
    return paths


def command_offgrid(arguments):
    kit = kits.Kit(arguments.kit)
    failed = checked = 0
    for corner_name in arguments.corner:
        results = [json.loads(path.read_text())
                   for path in results_in(Path(arguments.input) / corner_name, empty=bool(arguments.cells))]
        found = {result["cell"] for result in results}

        # listed cells with no result take the tables of the library, all read before any run
        from_library = []
        if arguments.cells:
            listed = described(arguments.cells)
            for cell in read_cell_list(arguments.cells):
                if cell not in listed and cell not in found:
                    print(f"skipped {cell}: no result in {arguments.input} and not described, so not "
                          f"built; signoff/pending lists it", file=sys.stderr)
            folder = Path(arguments.cells).parent
            for cell in listed:
                if cell in found:
                    continue
                if not arguments.library:
                    raise UserError(f"{cell} has no result in {arguments.input}; give --library")
                ctx = context(kit, corner_name, cell, arguments.netlist, arguments.jobs, describe(cell, folder))
                tables = product.LibraryTables(arguments.library, cell, corner_name)
                left_out = left_out_tables(ctx.description, corner_name)
                for table_spot in offgrid.library_spots(ctx.description):
                    if table_spot.label in left_out:
                        absent(lambda: tables.table_of(table_spot.arc, table_spot.kind), crosscheck.CrosscheckError,
                               table_spot.place)
                        print(f"skipped {table_spot.place}: left out of the library; signoff/pending gives "
                              f"its error")
                from_library.append((ctx, offgrid.library_points(ctx, tables, left_out)))

        for result in results:
            ctx = context(kit, corner_name, result["cell"], arguments.netlist, arguments.jobs)
            rows = offgrid.check(ctx, result)
            print(offgrid.report(rows))
            failed += sum(not row["passed"] for row in rows)
            checked += 1
        for ctx, points in from_library:
            rows = offgrid.check_points(ctx, points)
            print(offgrid.report(rows))
            failed += sum(not row["passed"] for row in rows)
            checked += 1
    if not checked:
        raise SystemExit("vela offgrid: no cell to check")
    if failed:
        raise SystemExit(f"vela offgrid: {failed} points outside the bound")


def second_simulations(ctx, tables):
    """The clear or preset delay, the removal and the conditional setup, each by a deck of its own,
    where the cell has them."""
    rows = []
    if clear.clear_arcs(ctx.description):
        rows += clear.check(ctx, tables)
    if removal.removal_arcs(ctx.description):
        rows += removal.check(ctx, tables)
    if conditional.conditional_setups(ctx.description):
        rows += conditional.check(ctx, tables)
    return rows


def library_inputs(arguments):
    folder_inputs(arguments)
    if arguments.library:
        existing(arguments.library)


def command_crosscheck(arguments):
    kit = kits.Kit(arguments.kit)
    failed = checked = 0
    for corner_name in arguments.corner:
        found = set()
        for path in results_in(Path(arguments.input) / corner_name, empty=bool(arguments.cells)):
            result = json.loads(path.read_text())
            ctx = context(kit, corner_name, result["cell"], arguments.netlist, arguments.jobs)
            rows = crosscheck.check(ctx, result)
            rows += second_simulations(ctx, product.ResultTables(result, ctx.description))
            print(crosscheck.report(rows))
            failed += sum(not row["passed"] for row in rows)
            checked += 1
            found.add(result["cell"])
        if not arguments.cells:
            continue

        # listed cells with no result take the product's values from the library
        folder = Path(arguments.cells).parent
        for cell in described(arguments.cells):
            description = describe(cell, folder)
            if cell in found:
                continue
            if not (clear.clear_arcs(description) or removal.removal_arcs(description)
                    or conditional.conditional_setups(description)):
                print(f"skipped {cell}: no result in {arguments.input} and no clear, preset, "
                      f"removal or conditional setup arc", file=sys.stderr)
                continue
            if not arguments.library:
                raise UserError(f"{cell} has no result in {arguments.input}; give --library")
            ctx = context(kit, corner_name, cell, arguments.netlist, arguments.jobs, description)
            rows = second_simulations(ctx, product.LibraryTables(arguments.library, cell, corner_name))
            print(crosscheck.report(rows))
            failed += sum(not row["passed"] for row in rows)
            checked += 1
    if not checked:
        raise SystemExit("vela crosscheck: no cell to check")
    if failed:
        raise SystemExit(f"vela crosscheck: {failed} figures outside the bound")


def sensitivity_arguments(parser):
    parser.add_argument("--cells", required=True, help="cell list")
    parser.add_argument("-i", "--input", default="out", help="folder of vela char results")
    parser.add_argument("--netlist", default="extracted", choices=("extracted", "kit"))
    parser.add_argument("--corner", action="append")
    parser.add_argument("--jobs", type=int, default=0)
    parser.add_argument("--fit", required=True, help="JSON file of the fitted device mismatch")
    parser.add_argument("--samples", type=int, default=delay_sensitivity.SAMPLES,
                        help="kit mismatch samples of the second simulation")
    parser.add_argument("--seed", type=int, default=delay_sensitivity.SEED)
    parser.add_argument("--reports", default="reports", help="folder for the report")
    parser.add_argument("--points", choices=delay_sensitivity.POINTS, default=delay_sensitivity.GRID,
                        help="grid: every point of each table, written into the cell's .lib; screening: "
                             "the four corners, the centre and the check point alone, whose figures go "
                             "to CELL.sigma_points.json while the .lib takes no delay sigma table")


def read_fit(path, corner_name):
    fit = transistors.read_fit(path, corner_name)
    if fit["synthetic"]:
        raise UserError(f"{path} is marked synthetic; no library is written from it")
    return fit


def sensitivity_step(kit, ctx, result, fit, folder, reports, samples, seed, command,
                     points=delay_sensitivity.GRID):
    """Delay and transition sigma of one cell over the full grid, written into folder/CELL.lib,
    or at the screening points alone, written to folder/CELL.sigma_points.json."""
    cell, corner_name = ctx.cell, ctx.corner.name
    slews, loads = np.array(result["slews"]), np.array(result["loads"])
    try:
        sigma = delay_sensitivity.characterise(ctx, fit, slews, loads, samples, seed, points=points)
        delay_sensitivity.check_nominal(sigma, result)
    except delay_sensitivity.ScreeningError as error:
        raise SystemExit(f"vela sensitivity: {cell} at {corner_name}: {error}; "
                         f"no sigma table written") from None
    except (statistics.StatisticsError, spice.SpiceError) as error:
        raise SystemExit(f"vela sensitivity: {cell} at {corner_name}: {error}") from None
    (folder / f"{cell}.sigma.json").write_text(json.dumps(sigma, indent=1))
    short = cell.split("__", 1)[-1]
    target = Path(reports) / f"sigma_{short}_{corner_name}.md"
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(delay_sensitivity.report(sigma, command, revision.working_tree()))
    counts = sigma["counts"]["sensitivity"]
    screening = sigma["screening"]
    print(f"sensitivity {cell} at {corner_name}: {counts['transients']} transients in "
          f"{counts['ngspice_runs']} ngspice runs ({screening['transients_without_screening']} without "
          f"screening, {len(screening['dropped'])} of {len(sigma['parameters'])} parameters dropped), "
          f"{sigma['seconds']['sensitivity']:.0f} s wall; "
          f"second simulation {sigma['seconds']['total'] - sigma['seconds']['sensitivity']:.0f} s")
    failed = [row for row in sigma["second_simulation"]["rows"] if not row["passed"]]
    if failed:
        shown = ", ".join(f"{row['table']} {100 * row['error']:+.1f}%" for row in failed)
        raise SystemExit(f"vela sensitivity: {cell} at {corner_name}: the kit mismatch Monte "
                         f"Carlo differs from the sensitivity sigma by more than 35%: {shown}; "
                         f"no sigma table written")
    beside = delay_sensitivity.write_library(kit, ctx, result, sigma, folder / f"{cell}.lib",
                                             Path(ctx.build) / "readback" / corner_name / f"{cell}.sigma.lib")
    if beside:
        print(f"wrote the ocv_sigma figures of {cell} at {len(sigma['run'])} of {len(slews) * len(loads)} "
              f"points into {beside}, read back equal to {cell}.sigma.json; {folder / f'{cell}.lib'} "
              f"holds no delay sigma table; report {target}")
        return sigma
    print(f"wrote the ocv_sigma tables of {cell} into {folder / f'{cell}.lib'}, read back "
          f"equal to {cell}.sigma.json; report {target}")
    return sigma


def command_sensitivity(arguments):
    kit = kits.Kit(arguments.kit)
    command = "vela " + " ".join(sys.argv[1:])
    for corner_name in arguments.corner:
        fit = read_fit(arguments.fit, corner_name)
        folder = Path(arguments.input) / corner_name
        for cell, result, ctx in characterised(kit, arguments, corner_name, "sensitivity"):
            sensitivity_step(kit, ctx, result, fit, folder, arguments.reports, arguments.samples,
                             arguments.seed, command, arguments.points)


def montecarlo_arguments(parser):
    parser.add_argument("--cells", required=True, help="cell list")
    parser.add_argument("-i", "--input", default="out", help="folder of vela char results")
    parser.add_argument("--netlist", default="extracted", choices=("extracted", "kit"))
    parser.add_argument("--corner", action="append")
    parser.add_argument("--jobs", type=int, default=0)
    parser.add_argument("--samples", type=int, default=delay_samples.SAMPLES)
    parser.add_argument("--seed", type=int, default=delay_samples.SEED)
    parser.add_argument("--kit-sigma", default=KIT_SIGMA,
                        help="kit sigmas that must cover every transistor before any sample runs; "
                             "{corner} is replaced")


def montecarlo_step(kit, ctx, result, folder, samples, seed):
    """Kit mismatch samples of one cell at the delay validation points, into folder/CELL.mc.json."""
    cell, corner_name = ctx.cell, ctx.corner.name
    parameters = estimator.drawn_parameters(kit, corner_name, ctx.netlist, cell)
    try:
        drawn = delay_samples.run_samples(ctx, parameters, np.array(result["slews"]),
                                          np.array(result["loads"]), samples, seed, {})
    except spice.SpiceError as error:
        raise SystemExit(f"vela montecarlo: {cell} at {corner_name}: a sample failed: {error}") from None
    target = folder / f"{cell}.mc.json"
    target.write_text(json.dumps(drawn))
    print(f"montecarlo {cell} at {corner_name}: {samples} samples, "
          f"{drawn['transients']} transients in {drawn['seconds']:.0f} s wall: {target}")


def command_montecarlo(arguments):
    kit = kits.Kit(arguments.kit)
    for corner_name in arguments.corner:
        folder = Path(arguments.input) / corner_name
        for cell, result, ctx in characterised(kit, arguments, corner_name, "montecarlo"):
            montecarlo_step(kit, ctx, result, folder, arguments.samples, arguments.seed)


def constraint_arguments(parser):
    parser.add_argument("--cells", help="cell list; may be left out when --point names the cells")
    parser.add_argument("-i", "--input", default="out", help="folder of vela char results")
    parser.add_argument("--netlist", default="extracted", choices=("extracted", "kit"))
    parser.add_argument("--corner", action="append")
    parser.add_argument("--jobs", type=int, default=0)
    parser.add_argument("--fit", default="build/pelgrom/{corner}/fit.json",
                        help="fitted device mismatch; {corner} is replaced")
    parser.add_argument("--points", choices=("validation", "subgrid"), default="validation",
                        help="the validation points alone, or the whole 3 x 3 subgrid into the cell's .lib")
    parser.add_argument("--against", help="library whose constraint sigma the fresh values must equal "
                                          "within the rebuilt tolerance")
    parser.add_argument("--samples", type=int, default=constraint_samples.SAMPLES)
    parser.add_argument("--seed", type=int, default=constraint_samples.SEED)
    parser.add_argument("--kit-sigma", default=KIT_SIGMA,
                        help="kit sigmas from vela pelgrom; {corner} is replaced")
    parser.add_argument("--run-cells", default=RUN_CELLS,
                        help="cells over which the levels are divided, the locked six if not given")
    parser.add_argument("--extracted", default=str(EXTRACTED))
    parser.add_argument("--rows", default="reports/validation", help="folder of CORNER.csv")
    parser.add_argument("--library", help="library whose constraint sigma tables are judged; "
                                          "the cell's .lib in the input folder if not given")
    parser.add_argument("--report", default="reports",
                        help="folder of sigma_CELL_CORNER.md, whose constraint section is replaced")
    parser.add_argument("--allow-misses", action="store_true",
                        help="write the rows and exit 0 when only the bound misses")
    parser.add_argument("--point", action="append", default=[], type=point_option,
                        metavar="CELL:TABLE:ROW,COLUMN",
                        help="run this validation point alone for CELL, which joins the run if the "
                             "cell list lacks it; TABLE is a constraint table such as setup_rise or "
                             "a timing_type such as removal_rising; repeat for each point")


def point_option(text):
    """CELL, TABLE and (ROW, COLUMN) of a --point."""
    parts = text.split(":")
    place = parts[-1].split(",")
    if len(parts) != 3 or len(place) != 2 or not all(part.strip().isdigit() for part in place):
        raise argparse.ArgumentTypeError(f"{text!r} is not CELL:TABLE:ROW,COLUMN")
    return parts[0], parts[1], (int(place[0]), int(place[1]))


def point_tables(description, name):
    """The constraint tables that a --point's TABLE names in a cell's description."""
    written = constraint_measurement.written_tables(description)
    typed = {}
    for table, _ in written:
        arc, _ = constraint_measurement.find_record(description, table)
        typed.setdefault(arc.timing_type, []).append(table)
    if name in typed:
        return typed[name]
    if name in {table for table, _ in written}:
        return [name]
    raise UserError(f"--point: {description.cell} has no constraint table or timing_type {name}")


def descriptions_folder(arguments):
    """The folder of the cell descriptions: beside the cell list, or cells/ without one."""
    return Path(arguments.cells).parent if arguments.cells else CELLS_FOLDER


def listed_cells(arguments):
    return read_cell_list(arguments.cells) if arguments.cells else []


def chosen_points(arguments):
    """The --point selections by cell: (table, subgrid place) pairs; undescribed cells are named and left out."""
    folder = descriptions_folder(arguments)
    chosen = {}
    for cell, name, place in arguments.point:
        if place not in constraint_sensitivity.validation_subgrid():
            raise UserError(f"--point {cell}:{name}:{place[0]},{place[1]}: not a validation point; "
                            f"they are {', '.join(f'{row},{column}' for row, column in constraint_sensitivity.validation_subgrid())}")
        try:
            description = describe(cell, folder)
        except NotBuilt:
            print(f"skipped {cell} {name} ({place[0]}, {place[1]}): {cell} is not described, so it is "
                  f"not built and signoff/pending lists it")
            continue
        chosen.setdefault(cell, [])
        chosen[cell] += [(table, place) for table in point_tables(description, name)
                         if (table, place) not in chosen[cell]]
    return chosen


def point_cells(kit, arguments, corner_name, chosen):
    """Nominal results and contexts of the cells that --point adds to the cell list.

    A cell with no full result in the input folder takes its partial result from
    vela spot --results, which serves only the points measured into it.
    """
    listed = set(listed_cells(arguments))
    folder = Path(arguments.input) / corner_name
    for cell in chosen:
        if cell in listed:
            continue
        ctx = context(kit, corner_name, cell, arguments.netlist, arguments.jobs,
                      describe(cell, descriptions_folder(arguments)))
        if (folder / f"{cell}.json").is_file():
            yield cell, stored_result(folder, ctx), ctx
            continue
        result = partial_result(folder, ctx)
        unmeasured(result, chosen[cell], folder / f"{cell}{PARTIAL}")
        print(f"{cell}: nominal constraints from the fresh values of {folder / f'{cell}{PARTIAL}'}")
        yield cell, result, ctx


def unmeasured(result, chosen, path):
    """Refuse any chosen point that the partial result did not measure."""
    measured = measured_places(result)
    indices = constraint_sensitivity.subgrid(len(result["constraint_slews"]))
    for table, (row, column) in chosen:
        if (table, (indices[row], indices[column])) not in measured:
            held = ", ".join(f"{name} ({position[0]}, {position[1]})" for name, position in sorted(measured))
            raise UserError(f"--point {result['cell']}:{table}:{row},{column}: {path} holds fresh values at "
                            f"{held} of the constraint grid alone; run vela char for the full result")


def selected_sigma(ctx, fit, result, chosen):
    """Constraint sigma at the chosen points alone, in the form of constraint_sensitivity.characterise."""
    started = time.time()
    tables = list(dict.fromkeys(table for table, _ in chosen))
    found = constraint_sensitivity.targets(result, "validation", tables, ctx.description, chosen)
    parameters = transistors.cell_parameters(ctx.kit, ctx.corner.name, ctx.netlist, ctx.cell, fit)
    parameters, gains = transistors.threshold_gains(ctx.kit, ctx.corner.name, ctx.models, ctx.build,
                                                    parameters)
    transistors.delvto_check(parameters, fit)
    counts = {}
    points, summaries = constraint_sensitivity.run_targets(ctx, found, parameters, counts)
    return {
        "cell": ctx.cell, "corner": ctx.corner.name, "netlist": str(ctx.netlist),
        "fit": {key: fit[key] for key in ("path", "sha256", "synthetic")}, "which": "points",
        "constraint_slews": list(map(float, result["constraint_slews"])),
        "subgrid": constraint_sensitivity.subgrid(len(result["constraint_slews"])),
        "parameters": [parameter.record() for parameter in parameters], "threshold_gains": gains,
        "parsed": constraint_sensitivity.parsed_values(ctx, found[0], parameters), "points": points,
        "tables": summaries, "counts": counts, "seconds": time.time() - started, "screen": constraint_sensitivity.SCREEN,
        "sigma_move_limit": constraint_sensitivity.SIGMA_MOVE, "width": constraint_sensitivity.WIDTH,
    }


def constraint_sigma_step(ctx, result, fit, folder, points, against=None, chosen=None):
    """Constraint sigma of one cell at the validation points or over the subgrid into folder/CELL.lib.

    chosen, if given, holds the (table, subgrid place) pairs that run alone.
    """
    cell, corner_name = ctx.cell, ctx.corner.name
    try:
        if chosen:
            sigma = selected_sigma(ctx, fit, result, chosen)
        else:
            sigma = constraint_sensitivity.characterise(ctx, fit, result, points)
    except (spice.SpiceError, statistics.StatisticsError) as error:
        raise SystemExit(f"vela constraint-sigma: {cell} at {corner_name}: {error}") from None
    (folder / f"{cell}.constraint_sigma.json").write_text(json.dumps(sigma, indent=1))
    counts = constraint_sensitivity.transient_counts(sigma)
    print(f"constraint sigma {cell} at {corner_name}: {len(sigma['points'])} points, "
          f"{sum(counts.values())} transients (nominal {counts['nominal']}, screening "
          f"{counts['screening']}, search {counts['rebisection']}, check {counts['check']}), "
          f"{sigma['seconds']:.0f} s wall")
    if against:
        library = validation.read_library(against)
        written = sigma_groups.read_tables(library, cell, ctx.description)
        differences = rebuilt.rebuilt_differences(sigma, written, ctx.header)
        if differences:
            raise SystemExit(f"vela constraint-sigma: {cell} at {corner_name}: fresh constraint "
                             f"sigma differs from {against}:\n  " + "\n  ".join(differences))
        print(f"fresh constraint sigma of {cell} equals {against} within the rebuilt "
              f"tolerance at {len(sigma['points'])} points")
    if points == "subgrid" and not chosen:
        copy = sigma_groups.write_tables(ctx, result, sigma, folder / f"{cell}.lib")
        print(f"wrote the constraint sigma tables into {folder / f'{cell}.lib'}, read back and "
              f"read by OpenSTA with no warning ({copy})")


def command_constraint_sigma(arguments):
    kit = kits.Kit(arguments.kit)
    chosen = chosen_points(arguments)
    for corner_name in arguments.corner:
        fit = read_fit(arguments.fit.format(corner=corner_name), corner_name)
        folder = Path(arguments.input) / corner_name
        runs = list(characterised(kit, arguments, corner_name, "constraint-sigma"))
        for cell, result, ctx in runs + list(point_cells(kit, arguments, corner_name, chosen)):
            constraint_sigma_step(ctx, result, fit, folder, arguments.points, arguments.against,
                                  chosen.get(cell))


def run_tests(run_cells, extracted):
    """Drawn parameters and early and late order tests over the run cells at the locked corners."""
    cells = read_cell_list(run_cells) if not isinstance(run_cells, list) else run_cells
    tests = estimator.tests_in_run(cells, lambda cell: Path(extracted) / f"{cell}.spice", kits.CORNERS)
    return tests, validation.order_tests(cells, kits.CORNERS)


def constraint_validate_step(ctx, result, folder, kit_sigmas, tests, threshold, samples_count, seed,
                             library, rows_folder, report_folder, command, chosen=None):
    """Constraint rows of one cell against Monte Carlo bisections: (rows, shift failure or None).

    chosen, if given, holds the (table, subgrid place) pairs that are sampled alone.
    """
    cell, corner_name = ctx.cell, ctx.corner.name
    sigma_path = existing(folder / f"{cell}.constraint_sigma.json", "run vela constraint-sigma first")
    sigma = json.loads(sigma_path.read_text())
    validation_only = {"points": [record for record in sigma["points"]
                                  if tuple(record["target"]["subgrid"])
                                  in constraint_sensitivity.validation_subgrid()
                                  and (not chosen or (record["target"]["table"],
                                                      tuple(record["target"]["subgrid"])) in chosen)]}
    if not validation_only["points"]:
        raise SystemExit(f"vela constraint-validate: {cell} at {corner_name}: {sigma_path} holds none "
                         f"of the chosen points; run vela constraint-sigma with the same --point")
    sampled = dict(sigma, **validation_only)

    # corner delays only where delay samples of the same seeds exist to hold them against
    delay_path = folder / f"{cell}.mc.json"
    drawn = delay_samples.read_samples(delay_path) if delay_path.is_file() else None
    try:
        samples = constraint_samples.run_samples(ctx, sampled, result, samples_count, seed,
                                                 delays=drawn is not None)
    except spice.SpiceError as error:
        raise SystemExit(f"vela constraint-validate: {cell} at {corner_name}: a sample failed: "
                         f"{error}") from None
    matched_count = constraint_samples.same_draws(samples, drawn)
    (folder / f"{cell}.constraint_mc.json").write_text(json.dumps(samples))
    outcome = constraint_samples.reference(sampled, samples, kit_sigmas, tests)
    if outcome.get("failed"):
        shown = ", ".join(f"{row['parameter']} ratio {row['ratio']:.3f}"
                          for row in outcome["shift_rows"] if not row["passed"])
        return [], f"{cell} at {corner_name}: the recorded shifts do not have the kit sigmas: {shown}"
    written = None
    path = Path(library) if library else folder / f"{cell}.lib"
    if path.is_file():
        found = sigma_groups.read_tables(validation.read_library(path, wrap=not library), cell,
                                         ctx.description)
        written = found or None
    rows = validation.gate_rows(sampled, samples, outcome, result, ctx.header, threshold, written,
                                ctx.description)
    for row in rows:
        print(f"{row['timing_type']:<13} {row['table']:<26} {row['sigma_type']:<5} "
              f"({row['slew_index']}, {row['load_index']})  sensitivity "
              f"{row['sensitivity'] * 1e12:8.3f} ps  reference {row['reference'] * 1e12:8.3f} +- "
              f"{row['reference_error'] * 1e12:6.3f} ps  bound {row['bound'] * 1e12:6.3f} ps  "
              f"{row['result']} {row['reason']}")
    if written is not None:
        validation.merge_rows(Path(rows_folder) / f"{corner_name}.csv", rows)
    else:
        print("no constraint sigma tables in the cell's library; rows not written")
    report = Path(report_folder) / f"sigma_{cell.split('__')[-1]}_{corner_name}.md"
    constraint_sensitivity.write_section(report, constraint_sensitivity.report_section(
        sigma, command, revision.working_tree(), samples, rows, outcome["shift_rows"], threshold))
    transients = int(np.sum(samples["transients"])) + samples["delay_transients"]
    print(f"constraint montecarlo {cell} at {corner_name}: {samples['samples']} samples, "
          f"{transients} transients in {samples['seconds']:.0f} s wall"
          + (f", {matched_count} samples equal to the delay samples of their seeds"
             if matched_count else "") + f"; report {report}")
    for row in rows:
        if row["result"] == "miss":
            print(f"pending: spec:lvf:{cell.split('__')[-1]}/{corner_name}/{row['timing_type']}/"
                  f"{row['table']}/{row['sigma_type']}  left out of lib/: {row['reason']} at "
                  f"({row['slew_index']}, {row['load_index']}), sensitivity "
                  f"{row['sensitivity'] * 1e12:.2f} ps against the Monte Carlo "
                  f"{row['reference'] * 1e12:.2f} +- {row['reference_error'] * 1e12:.2f} ps")
    return rows, None


def constraint_misses(missed, corner_name):
    return f"{len(missed)} constraint rows miss at {corner_name}: " + "; ".join(
        f"{row['timing_type']} {row['table']} {row['sigma_type']} ({row['slew_index']}, "
        f"{row['load_index']}) {row['reason']}, {row['sensitivity'] * 1e12:.2f} ps against "
        f"{row['reference'] * 1e12:.2f} +- {row['reference_error'] * 1e12:.2f} ps" for row in missed)


def command_constraint_validate(arguments):
    kit = kits.Kit(arguments.kit)
    command = "vela " + " ".join(sys.argv[1:])
    tests, order_count = run_tests(arguments.run_cells, arguments.extracted)
    threshold = validation.order_threshold(order_count)
    chosen = chosen_points(arguments)
    problems = []
    for corner_name in arguments.corner:
        folder = Path(arguments.input) / corner_name
        kit_sigmas = estimator.read_kit_sigmas(arguments.kit_sigma.format(corner=corner_name),
                                               corner_name)
        runs = list(characterised(kit, arguments, corner_name, "constraint-validate"))
        for cell, result, ctx in runs + list(point_cells(kit, arguments, corner_name, chosen)):
            rows, failure = constraint_validate_step(
                ctx, result, folder, kit_sigmas, tests, threshold, arguments.samples, arguments.seed,
                arguments.library, arguments.rows, arguments.report, command, chosen.get(cell))
            if failure:
                problems.append(failure)
            missed = [row for row in rows if row["result"] == "miss"]
            if missed and not arguments.allow_misses:
                problems.append(constraint_misses(missed, corner_name))
    if problems:
        raise SystemExit("vela constraint-validate: " + "\n  ".join(problems))


def validate_arguments(parser):
    parser.add_argument("--cells", required=True, help="cell list")
    parser.add_argument("-i", "--input", default="out", help="folder of results and samples")
    parser.add_argument("--corner", action="append")
    parser.add_argument("--kit-sigma", default=KIT_SIGMA,
                        help="kit sigmas from vela pelgrom; {corner} is replaced")
    parser.add_argument("--run-cells", default=RUN_CELLS,
                        help="cells over which the levels are divided, the locked six if not given")
    parser.add_argument("--extracted", default=str(EXTRACTED))
    parser.add_argument("--rows", default="reports/validation", help="folder for CORNER.csv and CELL_CORNER.md")
    parser.add_argument("--allow-misses", action="store_true",
                        help="write the rows and exit 0 when only the bound or order misses")


def command_line(arguments):
    """The vela validate command that the arguments spell, whatever called it."""
    words = ["vela", "validate", "--cells", arguments.cells, "-i", arguments.input]
    for corner_name in arguments.corner:
        words += ["--corner", corner_name]
    words += ["--kit-sigma", arguments.kit_sigma, "--run-cells", arguments.run_cells,
              "--extracted", arguments.extracted, "--rows", arguments.rows]
    if arguments.allow_misses:
        words.append("--allow-misses")
    return " ".join(words)


def load_json(path, what):
    path = Path(path)
    if not path.is_file():
        raise validation.ValidationError(f"{what} missing: {path}")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise validation.ValidationError(f"{path}: not JSON: {error}") from None


def written_sigma(folder, cell, sigma):
    """The delay sigma tables as written: the cell's .lib after a run over the grid, the
    figures at the points run after a run at the screening points."""
    try:
        which, run = delay_sensitivity.points_run(sigma)
    except transistors.SensitivityError as error:
        raise validation.ValidationError(str(error)) from None
    if which == delay_sensitivity.GRID:
        return validation.read_library(folder / f"{cell}.lib", wrap=True)
    path = sigma_points.path_of(folder, cell)
    try:
        record = sigma_points.read(path)
    except sigma_points.PointsError as error:
        raise validation.ValidationError(f"{error}; run vela sensitivity again") from None
    if (record["cell"], record["corner"]) != (cell, sigma["corner"]) \
            or [tuple(point) for point in record["points"]] != run:
        raise validation.ValidationError(f"{path} holds {record['cell']} at {record['corner']} at other "
                                         f"points than {cell}.sigma.json; run vela sensitivity again")
    return validation.point_records(record)


def validate_corner(kit, corner_name, cells, cells_folder, folder, kit_path, tests, order_count,
                    rows_folder, command):
    """Delay and transition rows of the described cells at one corner, written to rows_folder.

    Returns the missed rows and the cells whose recorded shifts failed their check.
    """
    header = read_header(kit.liberty(corner_name))
    kit_sigmas = estimator.read_kit_sigmas(kit_path, corner_name)
    outcomes, problems = [], []
    for cell in cells:
        try:
            description = describe(cell, cells_folder)
        except NotBuilt as reason:
            print(f"skipped {cell} at {corner_name}: {reason}")
            continue
        result = load_json(folder / f"{cell}.json", "characterised result")
        sigma = load_json(folder / f"{cell}.sigma.json", "sensitivity result")
        samples = delay_samples.read_samples(folder / f"{cell}.mc.json")
        library = written_sigma(folder, cell, sigma)
        outcome = validation.validate_cell(result, sigma, samples, library, kit_sigmas, header, tests,
                                           order_count, description=description)
        outcomes.append(outcome)
        (folder / f"{cell}.validation.json").write_text(json.dumps(outcome, indent=1, default=float))
        if outcome.get("failed"):
            shown = ", ".join(f"{row['parameter']} ratio {row['ratio']:.3f} outside "
                              f"{row['low']:.3f} to {row['high']:.3f}"
                              for row in outcome["shift_rows"] if not row["passed"])
            problems.append(f"{cell} at {corner_name}: the recorded shifts do not have the kit "
                            f"sigmas: {shown}")
            continue
        print(validation.printed(outcome))
        for row in outcome["order_rows"]:
            if row["resolved"]:
                print(f"{cell} {row['table']} ({row['slew_index']}, {row['load_index']}): early - late "
                      f"{row['difference'] * 1e12:+.3f} ps at {row['spread']:+.2f} standard errors; "
                      f"the library {'agrees' if row['agrees'] else 'disagrees'}")
        for line in validation.pending_lines(outcome):
            print(f"pending: {line}")
    rows = [row for outcome in outcomes for row in outcome["rows"]]
    target = Path(rows_folder) / f"{corner_name}.csv"
    if rows:
        validation.write_rows(target, rows)
    Path(rows_folder).mkdir(parents=True, exist_ok=True)

    # one report a cell, so that a cell-corner build replaces its own
    for outcome in outcomes:
        short = outcome["cell"].split("__", 1)[-1]
        (Path(rows_folder) / f"{short}_{corner_name}.md").write_text(
            validation.report([outcome], command, revision.working_tree(), corner_name, kit_path))
    missed = [row for row in rows if row["result"] == "miss"]
    print(f"validate {corner_name}: {len(rows) - len(missed)} of {len(rows)} rows pass; "
          f"rows {target}")
    return missed, problems


def command_validate(arguments):
    kit = kits.Kit(arguments.kit)
    cells = read_cell_list(arguments.cells)
    tests, order_count = run_tests(arguments.run_cells, arguments.extracted)
    command = command_line(arguments)
    problems = []
    for corner_name in arguments.corner:
        missed, failed = validate_corner(
            kit, corner_name, cells, Path(arguments.cells).parent, Path(arguments.input) / corner_name,
            arguments.kit_sigma.format(corner=corner_name), tests, order_count, arguments.rows, command)
        problems += failed
        if missed and not arguments.allow_misses:
            shown = "; ".join(f"{row['cell'].split('__')[-1]} {row['table']} {row['sigma_type']} "
                              f"({row['slew_index']}, {row['load_index']}) {row['reason']}: "
                              f"{row['sensitivity'] * 1e12:.2f} ps against "
                              f"{row['reference'] * 1e12:.2f} +- {row['reference_error'] * 1e12:.2f} ps"
                              for row in missed[:12])
            problems.append(f"{len(missed)} rows miss at {corner_name}: {shown}")
    if problems:
        raise SystemExit("vela validate: " + "\n  ".join(problems))


def char_arguments(parser):
    parser.add_argument("--cells", required=True, help="cell list; descriptions are read beside it")
    parser.add_argument("-o", "--out", default="out", help="folder of CORNER/CELL.lib and the results")
    parser.add_argument("--netlist", default="extracted", choices=("extracted", "kit"))
    parser.add_argument("--corner", action="append")
    parser.add_argument("--jobs", type=int, default=0)
    parser.add_argument("--sigma", action="append", choices=("sens", "mc"), default=[],
                        help="sens: sensitivity sigma of every table; mc: the Monte Carlo reference, "
                             "the validation rows and admission; give both to write sigma tables")
    parser.add_argument("--mc", type=int, default=delay_samples.SAMPLES,
                        help="Monte Carlo samples for the delay and transition validation points")
    parser.add_argument("--constraint-mc", type=int,
                        help="Monte Carlo samples for the constraint validation points; --mc if not given")
    parser.add_argument("--seed", type=int, default=delay_samples.SEED, help="Monte Carlo seed")
    parser.add_argument("--fit", default=FIT, help="fitted device mismatch; {corner} is replaced")
    parser.add_argument("--kit-sigma", default=KIT_SIGMA,
                        help="kit sigmas from vela pelgrom; {corner} is replaced")
    parser.add_argument("--rows", help="folder for the validation rows CORNER.csv and CELL_CORNER.md; "
                                       "OUT/validation if not given")
    parser.add_argument("--reports", help="folder for sigma_CELL_CORNER.md; OUT/reports if not given")


def char_inputs(arguments):
    if "mc" in arguments.sigma and "sens" not in arguments.sigma:
        raise UserError("--sigma mc validates the sensitivity sigma; give --sigma sens as well")
    for corner_name in arguments.corner:
        if "sens" in arguments.sigma:
            existing(arguments.fit.format(corner=corner_name), "run vela pelgrom first or give --fit")
    cells = described(arguments.cells)
    if not cells:
        raise UserError(f"no cell of {arguments.cells} has a description in {Path(arguments.cells).parent}, "
                        f"so none is characterised")
    netlists(cells, arguments.netlist)

    # the levels of the Monte Carlo checks are divided over the locked cells, whose
    # netlists are counted, and every transistor that runs needs its kit sigma
    if "mc" in arguments.sigma:
        netlists(read_cell_list(RUN_CELLS), "extracted")
        kit_sigma_coverage(arguments, cells)


def admit_cells(folders, rows):
    """Each cell's .lib with only the sigma tables that have passing rows; the places left out."""
    left_out = []
    for path in folders:
        text, dropped = validation.admit(path.read_text(), rows)
        path.write_text(text)
        left_out += [(path, place, reason) for place, reason in dropped]
    return left_out


class GateFailure(SystemExit):
    """A cell-corner whose runs finished but whose checks failed; its library is not updated."""


def command_char(arguments):
    cells_folder = Path(arguments.cells).parent
    cells = []
    for cell in read_cell_list(arguments.cells):
        try:
            cells.append((cell, describe(cell, cells_folder)))
        except NotBuilt as reason:
            print(f"vela char: {reason}", file=sys.stderr)
    problems = []
    for corner_name in arguments.corner:
        problems += characterise_corner(arguments, corner_name, cells, cells_folder)
    if problems:
        raise GateFailure("vela char: " + "\n  ".join(problems))


def characterise_corner(arguments, corner_name, cells, cells_folder, costs=None):
    """Every stage of vela char for the described cells at one corner; the failed checks.

    With costs, each stage's ngspice jobs are accounted as a step record in that folder.
    """
    kit = kits.Kit(arguments.kit)
    sigma = set(arguments.sigma)
    rows_folder = Path(arguments.rows or Path(arguments.out) / "validation")
    reports = Path(arguments.reports or Path(arguments.out) / "reports")
    constraint_count = arguments.constraint_mc or arguments.mc
    command = getattr(arguments, "command", None) or "vela " + " ".join(sys.argv[1:])
    fit = read_fit(arguments.fit.format(corner=corner_name), corner_name) if "sens" in sigma else None
    if "mc" in sigma:
        tests, order_count = run_tests(RUN_CELLS, EXTRACTED)
        threshold = validation.order_threshold(order_count)
    problems = []
    out = Path(arguments.out) / corner_name
    runs = []
    with usage.stage(costs, "nominal"):
        for cell, description in cells:
            ctx = context(kit, corner_name, cell, arguments.netlist, arguments.jobs, description)
            runs.append((ctx, nominal_step(kit, ctx, out)))

    # sensitivity sigma of every delay table and of the constraint subgrid
    if "sens" in sigma:
        with usage.stage(costs, "delay sensitivity"):
            for ctx, result in runs:
                sensitivity_step(kit, ctx, result, fit, out, reports, delay_sensitivity.SAMPLES,
                                 delay_sensitivity.SEED, command)
        with usage.stage(costs, "constraint sensitivity"):
            for ctx, result in runs:
                constraint_sigma_step(ctx, result, fit, out, "subgrid")

    # the Monte Carlo reference, the validation rows and admission
    libraries = [out / f"{ctx.cell}.lib" for ctx, _ in runs]
    if "mc" in sigma:
        kit_path = arguments.kit_sigma.format(corner=corner_name)
        with usage.stage(costs, "monte carlo"):
            for ctx, result in runs:
                montecarlo_step(kit, ctx, result, out, arguments.mc, arguments.seed)
        with usage.stage(costs, "sigma against monte carlo"):
            _, failed = validate_corner(kit, corner_name, [cell for cell, _ in cells], cells_folder, out,
                                        kit_path, tests, order_count, rows_folder, command)
        problems += failed
        kit_sigmas = estimator.read_kit_sigmas(kit_path, corner_name)
        with usage.stage(costs, "constraint monte carlo"):
            for ctx, result in runs:
                _, failure = constraint_validate_step(
                    ctx, result, out, kit_sigmas, tests, threshold, constraint_count, arguments.seed,
                    None, rows_folder, reports, command)
                if failure:
                    problems.append(failure)
        left_out = admit_cells(libraries, validation.read_rows(rows_folder / f"{corner_name}.csv"))
        for path, place, reason in left_out:
            print(f"left out of {path}: {place}: {reason}")
    elif "sens" in sigma:
        left_out = admit_cells(libraries, {})
        print(f"no sigma table written at {corner_name}: {len(left_out)} sigma tables need "
              f"passing validation rows, which only --sigma mc makes")
    for path in libraries:
        print(f"wrote {path}")
    return problems


BUILD_OUTPUTS = ["lib", "reports/validation", "reports/builds.csv", "signoff/pending", "signoff/vela.toml"]


def build_arguments(parser):
    parser.add_argument("--cells", dest="cell_text", default=RUN_CELLS, metavar="CELLS",
                        help="a cell list, or cell names separated by spaces or commas, with or without "
                             "the library prefix; every described cell of cells/seq6.txt if not given")
    parser.add_argument("--corners", default=" ".join(kits.CORNERS),
                        help="corner names separated by spaces or commas; the three locked corners if "
                             "not given")
    parser.add_argument("-o", "--out", default="out", help="folder of the characterised results")
    parser.add_argument("--mc", type=int, default=200, help="Monte Carlo samples for delays")
    parser.add_argument("--constraint-mc", type=int,
                        help="Monte Carlo samples for constraints; --mc if not given")
    parser.add_argument("--seed", type=int, default=1, help="Monte Carlo seed")
    parser.add_argument("--jobs", type=int, default=0)
    parser.add_argument("--fit", default=FIT, help="fitted device mismatch; {corner} is replaced")
    parser.add_argument("--kit-sigma", default="reports/pelgrom/{corner}/kit_sigma.json",
                        help="kit sigmas; {corner} is replaced")
    parser.add_argument("--builds", default="reports/builds.csv", help="the table of recorded builds")


def named_cells(text, kit):
    """Cells of a list file or of names given on the command line, each checked against the locked list."""
    locked = read_cell_list(RUN_CELLS)
    if Path(text).is_file():
        names = read_cell_list(text)
    else:
        names = [name for name in text.replace(",", " ").split()]
        if not names:
            raise UserError("--cells names no cell")
    cells = []
    for name in names:
        full = name if name.startswith(f"{kit.library}__") else f"{kit.library}__{name}"
        if full not in locked:
            raise UserError(f"{name} is not a cell of {RUN_CELLS}")
        if full not in cells:
            cells.append(full)
    return cells


def build_inputs(arguments):
    kit = kits.Kit(arguments.kit)
    arguments.cell_names = named_cells(arguments.cell_text, kit)
    arguments.corner_names = []
    for name in arguments.corners.replace(",", " ").split():
        try:
            kits.corner(name)
        except kits.KitError as error:
            raise UserError(str(error)) from None
        if name not in arguments.corner_names:
            arguments.corner_names.append(name)
    if not arguments.corner_names:
        raise UserError("--corners names no corner")
    for corner_name in arguments.corner_names:
        existing(arguments.fit.format(corner=corner_name), "run make pelgrom for this corner")
        existing(arguments.kit_sigma.format(corner=corner_name), "run make pelgrom for this corner")
    if arguments.mc < 10 or (arguments.constraint_mc or arguments.mc) < 10:
        raise UserError("give at least 10 Monte Carlo samples")
    netlists(read_cell_list(RUN_CELLS), "extracted")
    arguments.corner, arguments.netlist = arguments.corner_names, "extracted"
    kit_sigma_coverage(arguments, arguments.cell_names)

    # the record is read now, so that a garbled one stops the build before its runs
    if Path(arguments.builds).exists():
        provenance.read(arguments.builds)


def build_options(arguments, command):
    """The options of vela char for one cell-corner of a build."""
    return argparse.Namespace(
        kit=arguments.kit, cells=RUN_CELLS, sigma=["sens", "mc"], out=arguments.out, rows=None,
        reports=None, mc=arguments.mc, constraint_mc=arguments.constraint_mc, seed=arguments.seed,
        fit=arguments.fit, kit_sigma=arguments.kit_sigma, netlist="extracted", jobs=arguments.jobs,
        command=command)


def build_rows(cell, corner_name, commit, command, costs, hashes):
    """The rows of reports/builds.csv for one cell-corner: each step and the total."""
    steps = usage.read_steps(costs)
    total = {key: sum(step.get(key, 0) for step in steps)
             for key in ("wall", "seconds", "transients", "cached", "reused_seconds", "reused_transients")}
    total["name"] = "total"

    # a run read from the cache counts at the cost recorded in its run folder
    return [dict(cell=cell, corner=corner_name, commit=commit, command=command, step=step["name"],
                 wall_s=step["wall"],
                 core_minutes=usage.minutes(step["seconds"] + step.get("reused_seconds", 0)),
                 transients=step["transients"] + step.get("reused_transients", 0),
                 cached_runs=step["cached"], **hashes)
            for step in steps + [total]]


def command_build(arguments):
    kit = kits.Kit(arguments.kit)
    command = "vela " + " ".join(sys.argv[1:])
    cells = []
    for cell in arguments.cell_names:
        try:
            cells.append((cell, describe(cell, CELLS_FOLDER)))
        except NotBuilt as reason:
            print(f"vela build: {reason}; not built")
    if not cells:
        raise UserError("no listed cell has a description, so none is built")
    order = read_cell_list(RUN_CELLS)
    corners = list(kits.CORNERS)
    failures = []
    with update.BuildLock(BUILD / "lib.lock"):
        outputs = BUILD_OUTPUTS + [str(path) for path in Path("reports").glob("sigma_*.md")]
        changes = provenance.tracked_changes(outputs)
        if changes:
            raise UserError(f"tracked files differ from the commit ({changes[0]}"
                            + (f" and {len(changes) - 1} more" if len(changes) > 1 else "")
                            + "); commit them first, so that reports/builds.csv names the code that "
                              "made the numbers")
        commit = provenance.git(["rev-parse", "HEAD"], Path(".")).decode().strip()
        for corner_name in arguments.corner_names:
            header = read_header(kit.liberty(corner_name))
            library = {"header": header, "name": f"vela_{kit.library}__{corner_name}",
                       "slews": common.slew_grid(common.DELAY_POINTS),
                       "counts": (common.DELAY_POINTS, common.DELAY_POINTS, common.CONSTRAINT_POINTS),
                       "comment": f"written by vela lib; header attributes from the kit's {header.name}"}
            for cell, description in cells:
                failure = build_one(arguments, kit, cell, description, corner_name, library, order,
                                    corners, commit, command)
                if failure:
                    failures.append(failure)
    if failures:
        raise SystemExit("vela build: " + "\n  ".join(failures))


def offgrid_gate(ctx, result, group_path, header):
    """Check a built cell group off the grid and leave out each table that misses.

    Returns the pending lines of the tables left out and their (pin, related pin,
    timing_type, kind), and rewrites the group without them and their sigma tables.
    """
    cell, corner_name = ctx.cell, ctx.corner.name
    copy = single_cell_library(BUILD / "offgrid" / f"{cell}__{corner_name}.lib", group_path.read_text(),
                               header, result)
    try:
        rows = offgrid.check_points(ctx, offgrid.library_points(ctx, product.LibraryTables(copy, cell,
                                                                                             corner_name)))
    except (offgrid.OffgridError, crosscheck.CrosscheckError) as error:
        raise SystemExit(f"vela build: {cell} at {corner_name}: {error}") from None
    print(offgrid.report(rows))
    spots = {found.label: found for found in offgrid.library_spots(ctx.description)}
    group, lines, omitted = group_path.read_text(), [], set()
    for label in dict.fromkeys(row["table_name"] for row in rows if not row["passed"]):
        found = spots[label]
        missed = [row for row in rows if row["table_name"] == label and not row["passed"]]
        worst = max(missed, key=lambda row: abs(row["table"] - row["direct"]) / row["bound"])
        group = update.without_table(group, found.arc, found.kind)
        omitted.add((found.arc.pin, found.arc.related_pin, found.arc.timing_type, found.kind))
        constrained = "" if worst["constrained"] is None else \
            f" and constrained slew {worst['constrained'] * 1e12:.1f} ps"
        lines.append(update.pending_line(
            update.left_out_key(cell, corner_name, found.arc, found.kind),
            f"left out of lib/ with its sigma tables: off the grid at related slew "
            f"{worst['related'] * 1e12:.1f} ps{constrained} the table gives {worst['table'] * 1e12:.2f} ps "
            f"against a direct bisection of {worst['direct'] * 1e12:.2f} ps, error "
            f"{(worst['table'] - worst['direct']) * 1e12:+.2f} ps, bound {worst['bound'] * 1e12:.2f} ps "
            f"({len(missed)} of {sum(row['table_name'] == label for row in rows)} points missed)"))
        print(f"left out of lib/: {found.place}: missed off the grid")
    group_path.write_text(group)
    return lines, omitted


def build_one(arguments, kit, cell, description, corner_name, library, order, corners, commit, command):
    """Characterise one cell-corner and put it in the committed files; the failure, or None."""
    short = cell.split("__", 1)[-1]
    costs = BUILD / "costs" / "lib" / f"{short}_{corner_name}"
    if costs.exists():
        shutil.rmtree(costs)
    print(f"vela build: {short} at {corner_name}", flush=True)
    hashes = provenance.input_hashes(kit, cell, corner_name, CELLS_FOLDER, EXTRACTED,
                                     arguments.fit.format(corner=corner_name),
                                     arguments.kit_sigma.format(corner=corner_name))
    try:
        problems = characterise_corner(build_options(arguments, command), corner_name,
                                       [(cell, description)], CELLS_FOLDER, costs)
    except UserError:
        raise
    except SystemExit as error:
        problems = [one_line(error.code)]
    except RUN_ERRORS as error:
        problems = [one_line(error)]
    pending = Path("signoff/pending")
    if problems:
        reason = f"the build at {commit[:7]} failed its checks and changed nothing else: {problems[0]}"
        update.replace_file(pending, update.failed_pending(pending.read_text(), cell, corner_name, reason))
        return problems[0]

    # tables that miss between the grid points are left out, with their error
    result = load_json(Path(arguments.out) / corner_name / f"{cell}.json", "characterised result")
    ctx = context(kit, corner_name, cell, "extracted", arguments.jobs, description)
    with usage.stage(costs, "off the grid"):
        lines, omitted = offgrid_gate(ctx, result, Path(arguments.out) / corner_name / f"{cell}.lib",
                                      library["header"])

    # the committed files, then the record of the build
    left_out = update.install(cell, corner_name, Path(arguments.out), Path("."), library, order, corners,
                              lambda path: read_back(path, [result], library["header"], omitted), lines)
    provenance.record(arguments.builds, build_rows(cell, corner_name, commit, command, costs, hashes))
    for place, reason in left_out:
        print(f"left out of lib/{library['name']}.lib: {place}: {reason}")
    print(f"vela build: {short} at {corner_name} is in lib/{library['name']}.lib with "
          f"{len(left_out)} sigma tables left out; recorded in {arguments.builds}", flush=True)
    return None


def check_sigma_arguments(parser):
    parser.add_argument("libraries", nargs="*", default=["lib"],
                        help="library files or folders of *.lib")
    parser.add_argument("--rows", default="reports/validation", help="folder of CORNER.csv")
    parser.add_argument("--fresh", help="folder of freshly made CORNER.csv to hold against the rows")
    parser.add_argument("--whole", help="cell list sampled at every point, whose every committed row "
                                        "needs a fresh one; other fresh cells are compared where sampled")


def command_check_sigma(arguments):
    paths = []
    for item in arguments.libraries:
        item = Path(item)
        if not item.exists():
            raise UserError(f"{item} missing")
        paths += sorted(item.glob("*.lib")) if item.is_dir() else [item]
    if not paths:
        raise UserError(f"no libraries in {' '.join(arguments.libraries)}")
    failures, checked = [], 0
    for path in paths:
        library = validation.read_library(path)
        corner_name = validation.library_corner(path)
        if getattr(arguments, "fresh", None):
            failures += [f"fresh rows: {line}" for line in validation.same_rows(
                validation.read_rows(Path(arguments.rows) / f"{corner_name}.csv"),
                validation.read_rows(Path(arguments.fresh) / f"{corner_name}.csv"),
                whole=set(read_cell_list(arguments.whole)) if arguments.whole else None)]
        if not validation.sigma_groups(library) and not validation.stray_sigma(library):
            print(f"{path}: no sigma tables")
            continue
        rows = validation.read_rows(Path(arguments.rows) / f"{corner_name}.csv")
        records, found = validation.check_library(path, rows)
        checked += len(records)
        failures += found
    if failures:
        shown = "\n  ".join(failures[:20])
        raise SystemExit(f"vela check-sigma: {len(failures)} sigma tables lack a passing validation "
                         f"row for exactly their values:\n  {shown}")
    print(f"check-sigma: {checked} sigma tables in {len(paths)} libraries, each with passing rows "
          f"for exactly its values")


def compare_arguments(parser):
    parser.add_argument("input", nargs="?", default="out",
                        help="folder of vela char results, or with --against shipped alone a library file")
    parser.add_argument("--against", required=True, action="append", choices=["shipped", "mc"],
                        help="shipped: the kit's tables, from signoff's reference file; mc: the Monte Carlo "
                             "reference of vela validate; repeat for both")
    parser.add_argument("--corner", action="append")
    parser.add_argument("--png", default="build/compare", help="folder for the histogram PNG")
    parser.add_argument("--reference", default="build/signoff/vela",
                        help="signoff's folder with report.json and models/reference.CORNER.csv")
    parser.add_argument("--rows", default=None,
                        help="folder of the validation rows that admit the input's sigma tables, as vela "
                             "lib takes them; INPUT/validation if not given")
    parser.add_argument("--report", help="write the comparison with the kit as Markdown to this file")


def compared_library(arguments, kit, corner_name):
    """(path named, SHA-256) of the library that the comparison with the kit is about."""
    source = Path(arguments.input)
    if source.is_file():
        return str(source), hashlib.sha256(source.read_bytes()).hexdigest()
    rows = arguments.rows or str(source / "validation")
    name, text, _, _, _ = merged_library(kit, source, corner_name, rows)
    return f"{name}.lib merged from {source / corner_name}", hashlib.sha256(text.encode()).hexdigest()


def command_compare(arguments):
    if "shipped" in arguments.against:
        command_compare_shipped(arguments)
    if "mc" in arguments.against:
        command_compare_mc(arguments)


def command_compare_shipped(arguments):
    kit = kits.Kit(arguments.kit)
    for corner_name in arguments.corner:
        library, digest = compared_library(arguments, kit, corner_name)
        signed = compare.reference_library(arguments.reference, digest)
        rows = compare.read_reference(Path(arguments.reference) / "models" / f"reference.{corner_name}.csv")
        print("\n".join(compare.shipped_block(rows, corner_name, signed)))
        path = compare.plot_shipped(Path(arguments.png) / f"shipped_{corner_name}.png", rows, corner_name)
        print(f"histogram {path}")
        if arguments.report:
            header = read_header(kit.liberty(corner_name))
            floor = compare.kit_pulse_floor(kit.liberty(corner_name), header.ramp)
            words = " ".join(["vela compare", arguments.input] + [f"--against {name}" for name in arguments.against]
                             + [f"--corner {corner_name}", f"--report {arguments.report}"])
            text = compare.shipped_report(rows, corner_name, signed, words, floor,
                                          common.constraint_grid(common.CONSTRAINT_POINTS))
            Path(arguments.report).parent.mkdir(parents=True, exist_ok=True)
            Path(arguments.report).write_text(text)
            print(f"report {arguments.report}")


def command_compare_mc(arguments):
    for corner_name in arguments.corner:
        outcomes = compare.read_outcomes(arguments.input, corner_name)
        rows = [row for outcome in outcomes for row in outcome["rows"]]
        errors = compare.relative_errors(rows)
        misses = compare.miss_lines(outcomes)
        print(f"sensitivity sigma against Monte Carlo at {corner_name}: {len(rows)} rows from "
              f"{len(outcomes)} cells, median |error| {np.median(np.abs(errors)):.1f}%, "
              f"largest {errors[np.argmax(np.abs(errors))]:+.1f}%")
        print("\n".join(compare.text_histogram(errors)))
        print(f"{len(misses)} misses" + (":" if misses else ""))
        for line in misses:
            print(f"  {line}")
        path = compare.plot(Path(arguments.png) / f"mc_{corner_name}.png", errors, corner_name, len(rows))
        print(f"histogram {path}")


def map_arguments(parser):
    parser.add_argument("--library", action="append", required=True,
                        help="a library that VELA wrote; repeat for each corner's")
    parser.add_argument("--design", default="sta/pipeline.v", help="the small design's RTL")
    parser.add_argument("--top", default="pipeline")
    parser.add_argument("--cells", default=RUN_CELLS, help="the cells that the design can use")
    parser.add_argument("--out", default="build/paths", help="folder of the mapped netlists and Yosys logs")


def command_map(arguments):
    kit = kits.Kit(arguments.kit)
    usable = read_cell_list(arguments.cells)
    failed = []
    for library in arguments.library:
        held = mapping.library_cells(library)
        corner_name = next((name for name in kits.CORNERS if name in Path(library).name), None)
        if corner_name is None:
            raise UserError(f"{library}: its name gives no corner")
        folder = Path(arguments.out) / corner_name
        text = mapping.run_yosys(library, kit.liberty(corner_name), arguments.design, arguments.top,
                                 folder / "mapped.v", folder / "yosys.log")
        counts = mapping.mapped_cells(text, f"{kit.library}__")
        print(f"{library}: {arguments.design} mapped into {folder / 'mapped.v'}")
        print("| cell | instances | in the library |")
        print("|---|---|---|")
        for cell, count in sorted(counts.items()):
            print(f"| {cell} | {count} | {'yes' if cell in held else 'no'} |")
        missing = mapping.missing_cells(counts, held, usable)
        if missing:
            failed.append(f"{library} holds {', '.join(missing)}, which the mapped netlist lacks")
            continue

        # lumped net capacitances, then OpenSTA's reads of the library, netlist, SPEF and SDF
        design, ports, instances = spef.read_netlist(text)
        unit = read_header(library).capacitance_scale
        nets, total = spef.net_capacitances(ports, instances,
                                            spef.pin_capacitances(library, unit))
        (folder / "mapped.spef").write_text(spef.spef_text(design, nets, total))
        spef.run_sta(library, folder / "mapped.v", design, folder / "mapped.spef", folder / "mapped.sdf",
                     folder / "sta.log")
        print(f"{library}: {len(nets)} nets in {folder / 'mapped.spef'}; OpenSTA read the library, netlist "
              f"and SPEF, wrote {folder / 'mapped.sdf'} and read it back with no warning or error")
    if failed:
        raise SystemExit("vela map: " + "; ".join(failed))


def rebuilt_arguments(parser):
    parser.add_argument("committed", help="the committed library")
    parser.add_argument("built", help="the library just built")
    parser.add_argument("--absent-in-built", action="append", default=[], metavar="GROUP",
                        help="a group of this name in a timing group of the committed library may be "
                             "absent from the built one; repeat for each name")
    parser.add_argument("--sample", action="store_true",
                        help="the built library holds a sample of the cells; the committed cells outside "
                             "it are left out and named")
    parser.add_argument("--points-of", action="append", default=[], metavar="FILE",
                        help="CELL.sigma_points.json of vela sensitivity --points screening: the committed "
                             "sigma tables it covers are compared at its points alone and the others named; "
                             "repeat for each file")


def point_list(points):
    return ", ".join(f"({row}, {column})" for row, column in points)


def command_rebuilt(arguments):
    outcome = rebuilt.compare_files(arguments.committed, arguments.built, arguments.absent_in_built,
                                    arguments.sample, arguments.points_of)
    if outcome.outside:
        print(f"rebuilt: committed cells outside the built sample, not compared here: "
              f"{', '.join(outcome.outside)}")
    for item in outcome.partial:
        print(f"rebuilt: {item['tables']} sigma tables of {item['cell']} compared with {item['path']} at "
              f"{len(item['points'])} points, {point_list(item['points'])}; skipped at the "
              f"{len(item['skipped'])} points not run, {point_list(item['skipped'])}")
    left = ", ".join(f"{name} {count}" for name, count in outcome.absent.items())
    print(f"rebuilt: {arguments.committed} against {arguments.built}: {outcome.figures} figures in "
          f"{outcome.groups} groups, {outcome.table_figures} of them timing table figures within "
          f"{rebuilt.RELATIVE:.0%} or {rebuilt.ABSOLUTE * 1e12:g} ps (time_unit {outcome.time_unit or 'not read'}), "
          f"the rest within {rebuilt.RELATIVE:.0%}; {sum(outcome.absent.values())} committed groups left absent"
          + (f" ({left})" if left else ""))
    if outcome.differences:
        shown = outcome.differences[:rebuilt.SHOWN]
        more = len(outcome.differences) - len(shown)
        raise SystemExit(f"vela rebuilt: {len(outcome.differences)} differences between "
                         f"{arguments.committed} and {arguments.built}:\n  " + "\n  ".join(shown)
                         + (f"\n  and {more} more" if more else ""))
    print(f"rebuilt: {arguments.built} equals {arguments.committed}")


def spot_arguments(parser):
    parser.add_argument("--cells", required=True, help="cell list; descriptions are read beside it")
    parser.add_argument("--skip", action="append", default=[], metavar="CELL",
                        help="a described cell that is re-run in full elsewhere; repeat for each")
    parser.add_argument("--against", required=True, help="the committed library of the corner")
    parser.add_argument("--netlist", default="extracted", choices=("extracted", "kit"))
    parser.add_argument("--corner", default=DEFAULT_CORNER)
    parser.add_argument("--jobs", type=int, default=0)
    parser.add_argument("--results", help="folder for CORNER/CELL.partial.json, the fresh first value of "
                                          "each constraint table with the grids, for constraint-sigma --point")


def spot_cells(arguments):
    """The described cells of the list that are not skipped, and the undescribed ones."""
    cells = read_cell_list(arguments.cells)
    unknown = [cell for cell in arguments.skip if cell not in cells]
    if unknown:
        raise UserError(f"--skip {unknown[0]}: not in {arguments.cells}")
    found = described(arguments.cells)
    return ([cell for cell in found if cell not in arguments.skip],
            [cell for cell in cells if cell not in found])


def spot_inputs(arguments):
    existing(arguments.against)
    netlists(spot_cells(arguments)[0], arguments.netlist)


PENDING = Path("signoff/pending")


def left_out_tables(description, corner_name):
    """Labels of the tables that a build left out of the library for missing off the grid."""
    return offgrid.left_out_labels(description, corner_name, PENDING.read_text() if PENDING.is_file() else "")


def absent(read, error_type, place):
    """A table listed as left out must be missing from the library, or its pending row is stale."""
    try:
        read()
    except error_type as error:
        if "missing" in str(error) or " 0 timing groups" in str(error):
            return
        raise
    raise SystemExit(f"{place}: listed in {PENDING} as left out of the library, but the library holds it")


def command_spot(arguments):
    kit = kits.Kit(arguments.kit)
    checked, undescribed = spot_cells(arguments)
    for cell in undescribed:
        print(f"skipped {cell}: not described, so not built; signoff/pending lists it")
    if not checked:
        skipped = f" besides {', '.join(arguments.skip)}" if arguments.skip else ""
        print(f"spot: no described cell of {arguments.cells}{skipped}, so no table to check")
        return
    folder = Path(arguments.cells).parent
    rows, transients = [], 0
    for cell in checked:
        ctx = context(kit, arguments.corner, cell, arguments.netlist, arguments.jobs,
                      describe(cell, folder))
        try:
            library, units = spot.read_library(arguments.against)
            chosen = []
            for found in spot.spots(ctx.description):
                if found.label not in left_out_tables(ctx.description, arguments.corner):
                    chosen.append(found)
                    continue
                absent(lambda: spot.committed(library, units, found), spot.SpotError, found.place)
                print(f"skipped {found.place}: left out of the library; signoff/pending gives its error")
            found, count, partial = spot.check(ctx, arguments.against, chosen)
        except spot.SpotError as error:
            raise SystemExit(f"vela spot: {error}") from None
        rows += found
        transients += count

        # the fresh values stand whatever the library holds, so they are kept before judging
        if arguments.results and partial["measured"]:
            target = Path(arguments.results) / arguments.corner / f"{cell}{PARTIAL}"
            target.parent.mkdir(parents=True, exist_ok=True)
            target.write_text(json.dumps(partial, indent=1))
            print(f"wrote the fresh first value of {len(partial['measured'])} constraint tables of "
                  f"{cell}: {target}")
    print(spot.report(rows))
    missed = [row for row in rows if not row["passed"]]
    print(f"spot: {len(rows) - len(missed)} of {len(rows)} tables of {len(checked)} cells equal "
          f"{arguments.against} at their first point within {spot.RELATIVE:.0%} or "
          f"{spot.ABSOLUTE * 1e12:g} ps; {transients} transients")
    if missed:
        raise SystemExit(f"vela spot: {len(missed)} tables differ from {arguments.against}: "
                         + "; ".join(row["place"] for row in missed))


def step_arguments(parser):
    parser.add_argument("--costs", default="build/costs", help="folder of the step records")
    parser.add_argument("--apart", action="store_true",
                        help="time the step apart from the budget without measuring its ngspice runs, "
                             "for a tool such as signoff that runs VELA in a copy of its own")
    parser.add_argument("name", help="the step's name as printed; options go before it")
    parser.add_argument("words", nargs=argparse.REMAINDER, metavar="-- COMMAND",
                        help="the command to run")


def command_step(arguments):
    command = arguments.words[1:] if arguments.words[:1] == ["--"] else arguments.words
    if not command:
        raise UserError("no command to run; give it after --")
    print(f"== {arguments.name}", flush=True)
    status, step = usage.run_step(arguments.name, command, arguments.costs, arguments.apart)
    print(usage.step_line(step), flush=True)
    if status:
        raise SystemExit(status)


def plan_arguments(parser):
    parser.add_argument("--costs", default="build/costs", help="folder of the step records")
    parser.add_argument("--apart", action="store_true", help="a step timed apart, whose runs are not planned")
    parser.add_argument("name", help="the step's name, as vela step gets it")
    parser.add_argument("words", nargs=argparse.REMAINDER, metavar="-- COMMAND",
                        help="the command that the step will run")


# commands that start no ngspice run
NO_RUNS = ("extract", "validate", "compare", "lib", "rebuilt", "check-sigma", "budget", "plan", "builds", "map")


def plan_cells(kit, arguments, corner_name, cells):
    folder = Path(arguments.cells).parent if getattr(arguments, "cells", None) else CELLS_FOLDER
    return [(cell, context(kit, corner_name, cell, arguments.netlist, 1, describe(cell, folder)))
            for cell in cells]


def parameter_count(kit, corner_name, ctx, fit):
    return len(transistors.cell_parameters(kit, corner_name, ctx.netlist, ctx.cell, fit))


def planned_step(arguments, state):
    """The planned transients of a VELA command line, before it runs."""
    planned = plans.Planned()
    name = arguments.command
    if name in NO_RUNS:
        return planned
    kit = kits.Kit(arguments.kit)
    corners = arguments.corner if isinstance(arguments.corner, list) else [arguments.corner]
    if name == "pelgrom":

        # the device arrays run DC sweeps and operating points, no transient
        return planned
    for corner_name in corners:
        if name in ("char", "spot"):
            cells = spot_cells(arguments)[0] if name == "spot" else described(arguments.cells)
            for cell, ctx in plan_cells(kit, arguments, corner_name, cells):
                if name == "spot":
                    plans.spot(ctx, planned)
                    continue
                plans.nominal(ctx, planned)
                state.setdefault(str(Path(arguments.out) / corner_name), set()).add(cell)
                if "sens" in arguments.sigma:
                    fit = transistors.read_fit(arguments.fit.format(corner=corner_name), corner_name)
                    count = parameter_count(kit, corner_name, ctx, fit)
                    plans.sensitivity(ctx, count, delay_sensitivity.SAMPLES, planned)
                    tables = constraint_sensitivity.constraint_tables(ctx.description)
                    plans.constraint_sigma(ctx, tables, 9, count, planned)
                if "mc" in arguments.sigma:
                    plans.montecarlo(ctx, arguments.mc, planned)
                    tables = constraint_sensitivity.constraint_tables(ctx.description)
                    plans.constraint_validate(ctx, tables, 2, arguments.constraint_mc or arguments.mc,
                                              True, planned)
            continue
        folder = str(Path(arguments.input) / corner_name)
        if name in ("offgrid", "crosscheck"):
            fresh = state.get(folder, set())
            listed = described(arguments.cells) if arguments.cells else []
            for cell, ctx in plan_cells(kit, arguments, corner_name, sorted(fresh | set(listed))):
                if name == "offgrid":
                    plans.offgrid(ctx, cell in fresh, planned, getattr(arguments, "library", None))
                else:
                    plans.crosscheck(ctx, cell in fresh, planned)
            continue
        chosen = chosen_points(arguments) if hasattr(arguments, "point") else {}
        cells = described(arguments.cells) if getattr(arguments, "cells", None) else []
        cells += [cell for cell in chosen if cell not in cells]
        for cell, ctx in plan_cells(kit, arguments, corner_name, cells):
            if name == "sensitivity":
                fit = transistors.read_fit(arguments.fit, corner_name)
                count = parameter_count(kit, corner_name, ctx, fit)
                plans.sensitivity(ctx, count, arguments.samples, planned, arguments.points)
            elif name == "montecarlo":
                plans.montecarlo(ctx, arguments.samples, planned)
                state.setdefault(folder + ":mc", set()).add(cell)
            elif name in ("constraint-sigma", "constraint-validate"):
                if cell in chosen:
                    groups = {}
                    for table, _ in chosen[cell]:
                        groups[table] = groups.get(table, 0) + 1
                else:
                    count = 9 if getattr(arguments, "points", "validation") == "subgrid" else 2
                    groups = {table: count for table in constraint_sensitivity.constraint_tables(ctx.description)}
                for table, count in groups.items():
                    if name == "constraint-sigma":
                        fit = transistors.read_fit(arguments.fit.format(corner=corner_name), corner_name)
                        plans.constraint_sigma(ctx, [table], count, parameter_count(kit, corner_name, ctx, fit),
                                               planned)
                    else:
                        plans.constraint_validate(ctx, [table], count, arguments.samples, False, planned)
                if name == "constraint-validate" and cell in state.get(folder + ":mc", set()):
                    plans.montecarlo(ctx, arguments.samples, planned)
            else:
                return plans.Planned(reason=f"vela {name} has no plan")
    return planned


def command_plan(arguments):
    command = arguments.words[1:] if arguments.words[:1] == ["--"] else arguments.words
    if not command:
        raise UserError("no command to plan; give it after --")
    state_path = Path(arguments.costs) / "plan" / "state.json"
    state = ({key: set(value) for key, value in json.loads(state_path.read_text()).items()}
             if state_path.is_file() else {})
    if arguments.apart:
        planned = plans.Planned(reason="timed apart, its runs are not measured")
    elif Path(command[0]).name != "vela":
        planned = plans.Planned(reason=f"{Path(command[0]).name} is not a VELA command")
    else:
        words = command[1:]
        inner = parser_of_commands().parse_args(words)
        if getattr(inner, "corner", "") is None:
            inner.corner = [DEFAULT_CORNER]
        planned = planned_step(inner, state)
    usage.write_plan(arguments.costs, arguments.name, planned.parts, planned.reason)
    state_path.parent.mkdir(parents=True, exist_ok=True)
    state_path.write_text(json.dumps({key: sorted(value) for key, value in state.items()}))
    print(plans.line(arguments.name, planned), flush=True)


def budget_arguments(parser):
    parser.add_argument("--costs", default="build/costs", help="folder of the step records")
    parser.add_argument("--budget", type=float, required=True,
                        help="ngspice core-minutes allowed for VELA's own runs")
    parser.add_argument("--pending", help="pending list whose row, while it stands, keeps a miss open")
    parser.add_argument("--row", help="the key of that row, such as spec:ci-budget")
    parser.add_argument("--planned", action="store_true",
                        help="set each step beside its plan from vela plan; a missing plan fails")


def command_budget(arguments):
    steps = usage.read_steps(arguments.costs)
    plans = usage.read_plans(arguments.costs) if arguments.planned else None
    table, total = usage.budget_table(steps, arguments.budget, plans)
    print(table)
    if total <= arguments.budget:
        return
    over = (f"VELA's own runs took {total:.2f} ngspice core-minutes, over the budget of "
            f"{arguments.budget:g}")

    # a budget not met yet is open only while its pending row stands
    if arguments.pending and arguments.row:
        rows = usage.pending_rows(arguments.pending)
        if arguments.row in rows:
            print(f"open: {over}; it stands in {arguments.pending} as {arguments.row}")
            return
    raise SystemExit(f"vela budget: {over}")


def builds_arguments(parser):
    parser.add_argument("--check", action="store_true",
                        help="fail when a recorded description, netlist, fit or kit sigma has changed")
    parser.add_argument("--builds", default="reports/builds.csv", help="the table of recorded builds")


def command_builds(arguments):
    kit = kits.Kit(arguments.kit)
    try:
        lines, failures = provenance.check(arguments.builds, kit, CELLS_FOLDER, EXTRACTED,
                                           lambda name: FIT.format(corner=name),
                                           lambda name: KIT_SIGMA.format(corner=name))
    except provenance.ProvenanceError as error:
        raise UserError(str(error)) from None
    for line in lines:
        print(line, flush=True)
    if failures and arguments.check:
        raise SystemExit(f"vela builds: {provenance.counted(len(failures), 'cell-corner')} built from another "
                         f"description, netlist, fit or kit sigma: {', '.join(failures)}")


def stored_inputs(arguments, names):
    """The stored files that a step command reads for each described cell and corner."""
    cells = described(arguments.cells) if arguments.cells else []
    netlists(cells, getattr(arguments, "netlist", "extracted"))
    for corner_name in arguments.corner:
        folder = Path(arguments.input) / corner_name
        for cell in cells:
            for name, hint in names:
                existing(folder / f"{cell}{name}", hint)


CHAR_FIRST = [(".json", "run vela char first")]


def sensitivity_inputs(arguments):
    for corner_name in arguments.corner:
        existing(arguments.fit.format(corner=corner_name), "run vela pelgrom first")
    stored_inputs(arguments, CHAR_FIRST)


def montecarlo_inputs(arguments):
    kit_sigma_coverage(arguments, described(arguments.cells))
    stored_inputs(arguments, CHAR_FIRST)


def validate_inputs(arguments):
    netlists(read_cell_list(arguments.run_cells), "extracted")
    kit_sigma_coverage(arguments, described(arguments.cells))
    stored_inputs(arguments, CHAR_FIRST + [(".sigma.json", "run vela sensitivity first"),
                                           (".mc.json", "run vela montecarlo first")])


def cells_or_points(arguments):
    if not arguments.cells and not arguments.point:
        raise UserError("give --cells, --point or both")


def constraint_sigma_inputs(arguments):
    cells_or_points(arguments)
    sensitivity_inputs(arguments)
    if arguments.against:
        existing(arguments.against)


def constraint_validate_inputs(arguments):
    cells_or_points(arguments)
    netlists(read_cell_list(arguments.run_cells), "extracted")
    kit_sigma_coverage(arguments, cells_to_run(arguments))
    if arguments.library:
        existing(arguments.library)
    stored_inputs(arguments, CHAR_FIRST + [(".constraint_sigma.json", "run vela constraint-sigma first")])


def cells_to_run(arguments):
    """The described cells of --cells and then those that --point adds, each once."""
    cells = described(arguments.cells) if arguments.cells else []
    folder = descriptions_folder(arguments)
    for cell, _, _ in arguments.point:
        if cell in cells:
            continue
        try:
            describe(cell, folder)
        except NotBuilt:
            continue
        cells.append(cell)
    return cells


def folder_inputs(arguments):
    for corner_name in arguments.corner:
        existing(Path(arguments.input) / corner_name, "run vela char first")


def compare_inputs(arguments):
    if Path(arguments.input).is_file() and "mc" in arguments.against:
        raise UserError(f"--against mc reads the validation results of a folder, not {arguments.input}")
    if "mc" not in arguments.against:
        return
    for corner_name in arguments.corner:
        folder = Path(arguments.input) / corner_name
        if not any(folder.glob("*.validation.json")):
            raise UserError(f"no validation results in {folder}; run vela validate first")


def rebuilt_inputs(arguments):
    existing(arguments.committed)
    existing(arguments.built)
    for path in arguments.points_of:
        existing(path, "run vela sensitivity --points screening first")


def pelgrom_inputs(arguments):
    existing(arguments.grid_file)
    existing(arguments.holdout_file)
    for cell in arguments.cell or read_cell_list(arguments.cells):
        existing(Path(arguments.extracted) / f"{cell}.spice", "run vela extract first")


def known_cells(kit, arguments):
    """Every cell that the command names must be one of the kit's."""
    for option in ("cells", "run_cells"):
        path = getattr(arguments, option, None)
        if path:
            for cell in read_cell_list(path):
                if not kit.has_cell(cell):
                    raise UserError(f"{path}: unknown cell {cell}; {kit.name} has no layout of it")
    for cell in getattr(arguments, "cell", None) or []:
        if not kit.has_cell(cell):
            raise UserError(f"unknown cell {cell}; {kit.name} has no layout of it")


def check_arguments(arguments):
    """User errors found before any run: the kit, corners, cell lists and input files."""
    corners = getattr(arguments, "corner", None)
    if corners is not None:
        for name in [corners] if isinstance(corners, str) else corners:
            kits.corner(name)
    if any(hasattr(arguments, option) for option in ("cells", "run_cells", "cell", "corner")):
        known_cells(kits.Kit(arguments.kit), arguments)
    if arguments.inputs:
        arguments.inputs(arguments)


# user errors exit with status 2, failed runs and checks with 1
USER_ERRORS = (kits.KitError, CellListError, DescriptionError, PartialResultError, estimator.KitSigmaError,
               OSError, update.UpdateError, provenance.ProvenanceError, compare.CompareError,
               mapping.MappingError, spef.SpefError)
RUN_ERRORS = (CharacterisationError, spice.SpiceError, statistics.StatisticsError, writer.LibertyError,
              readback.ReadbackError, HeaderError, rebuilt.RebuiltError, NetlistError, ExtractError,
              pelgrom.PelgromError, DeviceError, spot.SpotError, usage.UsageError, plans.PlanError,
              sigma_points.PointsError)


def parser_of_commands():
    parser = Parser(prog="vela", description="Liberty with LVF from ngspice")
    parser.add_argument("--kit", default="sky130A")
    parser.add_argument("--build", default=str(BUILD),
                        help="folder for trimmed models, run folders and the result cache")
    parser.add_argument("--cache", help="folder of the result cache, BUILD/cache if not given; it may "
                                        "lie outside the work tree, so that a stopped build resumes")
    commands = parser.add_subparsers(dest="command", required=True, metavar="command")

    def command(name, handler, helptext, arguments_of=None, inputs=None):
        sub = commands.add_parser(name, help=helptext, description=helptext)
        if arguments_of:
            arguments_of(sub)
        sub.set_defaults(run=handler, inputs=inputs)
        return sub

    extract = command("extract", command_extract, "extract the cells' layouts with Magic")
    extract.add_argument("--cells", required=True)
    extract.add_argument("--out", default=str(EXTRACTED))

    command("build", command_build, "characterise the listed cell-corners and put each into lib/, "
            "reports/ and signoff/ as it passes", build_arguments, build_inputs)

    command("char", command_char, "characterise cells into out/CORNER/CELL.lib, with sigma tables "
            "admitted by their validation rows", char_arguments, char_inputs)

    for name, handler, helptext, inputs in (
            ("offgrid", command_offgrid, "bisect constraints off the grid against the tables", library_inputs),
            ("crosscheck", command_crosscheck, "second simulations of capacitance, leakage, energy, "
             "clear and preset delay, removal and conditional setup", library_inputs)):
        sub = command(name, handler, helptext, inputs=inputs)
        sub.add_argument("-i", "--input", default="out")
        sub.add_argument("--netlist", default="extracted", choices=("extracted", "kit"))
        sub.add_argument("--corner", action="append")
        sub.add_argument("--jobs", type=int, default=0)
        if name == "crosscheck":
            sub.add_argument("--cells", help="cell list; its described cells with a clear, preset, removal "
                             "or conditional setup arc and no result in the input folder are checked "
                             "against --library")
        else:
            sub.add_argument("--cells", help="cell list; its described cells with no result in the input "
                             "folder are checked against the constraint and pulse tables of --library")
        sub.add_argument("--library", help="the committed library of the corner")

    command("pelgrom", pelgrom.command_pelgrom, "mismatch arrays, Pelgrom fit and held-out check",
                  pelgrom.add_arguments, pelgrom_inputs)
    for name, handler, arguments_of, inputs, helptext in (
            ("sensitivity", command_sensitivity, sensitivity_arguments, sensitivity_inputs,
             "delay and transition sigma tables by sensitivity"),
            ("montecarlo", command_montecarlo, montecarlo_arguments, montecarlo_inputs,
             "kit mismatch Monte Carlo at the validation points"),
            ("validate", command_validate, validate_arguments, validate_inputs,
             "sigma tables against the Monte Carlo reference; rows in reports/validation"),
            ("constraint-sigma", command_constraint_sigma, constraint_arguments, constraint_sigma_inputs,
             "setup and hold sigma by re-bisection of each shifted parameter"),
            ("constraint-validate", command_constraint_validate, constraint_arguments,
             constraint_validate_inputs, "setup and hold sigma against Monte Carlo bisections"),
            ("check-sigma", command_check_sigma, check_sigma_arguments, None,
             "every sigma table of a library has a passing row for exactly its values"),
            ("compare", command_compare, compare_arguments, compare_inputs,
             "histograms of the error against the kit's tables and of the sigma error against Monte Carlo"),
            ("map", command_map, map_arguments, None,
             "map the small design with Yosys onto each library and require every cell that it holds"),
            ("rebuilt", command_rebuilt, rebuilt_arguments, rebuilt_inputs,
             "the committed library against the one just built, Liberty figures within 1%% or 0.5 ps"),
            ("spot", command_spot, spot_arguments, spot_inputs,
             "each table's first point of the described cells, run alone, against the committed library"),
            ("step", command_step, step_arguments, None,
             "run one step of make test and print its wall time, ngspice runs, transients and core-minutes"),
            ("plan", command_plan, plan_arguments, None,
             "count the transients that one step of make test will run, from the cell descriptions"),
            ("budget", command_budget, budget_arguments, None,
             "the steps' ngspice core-minutes against the budget"),
            ("builds", command_builds, builds_arguments, None,
             "each recorded cell-corner of reports/builds.csv against its current inputs")):
        command(name, handler, helptext, arguments_of, inputs)

    merge = command("lib", command_lib, "merge out/CORNER/*.lib into one library a corner",
                    inputs=folder_inputs)
    merge.add_argument("-i", "--input", default="out")
    merge.add_argument("-o", "--out", default="lib")
    merge.add_argument("--corner", action="append")
    merge.add_argument("--rows", default="reports/validation",
                       help="folder of the validation rows that admit sigma tables")
    return parser


def one_line(error):
    return " ".join(str(error).split())


def main(argv=None):
    global BUILD
    where = "vela"
    try:
        arguments = parser_of_commands().parse_args(argv)
        where = f"vela {arguments.command}"
        BUILD = Path(arguments.build)
        if arguments.cache:
            os.environ[spice.CACHE] = str(Path(arguments.cache).resolve())
        if getattr(arguments, "corner", "") is None:
            arguments.corner = [DEFAULT_CORNER]
        check_arguments(arguments)
        arguments.run(arguments)
    except UserError as error:
        print(f"{where}: {one_line(error)}", file=sys.stderr)
        return 2
    except USER_ERRORS as error:
        if isinstance(error, OSError) and error.filename:
            error = f"{error.filename}: {error.strerror}"
        print(f"{where}: {one_line(error)}", file=sys.stderr)
        return 2
    except RUN_ERRORS as error:
        print(f"{where}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
