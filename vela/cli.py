import argparse
import sys
import time
from pathlib import Path

from vela import kit as kits
from vela import (compare, constraint_sigma, liberty, montecarlo, nominal, pelgrom, readback, rebuilt,
                  sensitivity, validation)
from vela.arcs import NotBuilt, cell_arcs
from vela.cells import read_cell_list
from vela.header import read_header

BUILD = Path("build")
EXTRACTED = Path("build") / "extracted"


def netlist_path(kit, choice, cell):
    if choice == "extracted":
        path = EXTRACTED / f"{cell}.spice"
        if not path.exists():
            raise SystemExit(f"vela: {path} missing; run `vela extract` first")
        return path
    if choice == "kit":
        return kit.cell_netlist
    raise SystemExit(f"vela: --netlist takes extracted or kit, not {choice!r}")


def context(kit, corner_name, cell, netlist, jobs):
    corner = kits.corner(corner_name)
    header = read_header(kit.liberty(corner_name), [cell])
    return nominal.Context(kit=kit, corner=corner, cell=cell,
                           netlist=netlist_path(kit, netlist, cell),
                           models=kits.trimmed_models(kit, corner_name, BUILD),
                           header=header, build=BUILD.resolve(), workers=jobs)


def command_extract(arguments):
    from vela.extract import extract
    kit = kits.Kit(arguments.kit)
    cells = read_cell_list(arguments.cells)
    written = extract(kit, cells, out=arguments.out)
    for cell, path in written.items():
        print(f"extracted {cell}: {path}")


def characterised(kit, arguments, corner_name, command):
    """Each built cell of the list with its stored nominal result and its context.

    A result characterised on another netlist is refused, because the shifted or
    sampled decks would then simulate a different circuit from the tables.
    """
    folder = Path(arguments.input) / corner_name
    for cell in read_cell_list(arguments.cells):
        try:
            cell_arcs(cell)
        except NotBuilt as reason:
            print(f"skipped {cell} at {corner_name}: {reason}")
            continue
        stored = folder / f"{cell}.json"
        if not stored.is_file():
            raise SystemExit(f"vela {command}: {stored} missing; run vela char first")
        result = nominal.json.loads(stored.read_text())
        ctx = context(kit, corner_name, cell, arguments.netlist, arguments.jobs)
        if Path(result["netlist"]).resolve() != Path(ctx.netlist).resolve():
            raise SystemExit(f"vela {command}: {stored} was characterised on {result['netlist']}, "
                             f"not {ctx.netlist}")
        yield cell, result, ctx


def read_back(path, results, header):
    """Fail when any table of the written library differs from its stored result."""
    mismatches = []
    for result in results:
        mismatches += readback.compare(path, result, header)
    if mismatches:
        shown = "\n  ".join(mismatches[:10])
        raise SystemExit(f"vela: {path} does not read back as written ({len(mismatches)} "
                         f"mismatches):\n  {shown}")


def single_cell_library(target, cell_text, header, result):
    """The per-cell group wrapped in the corner's header, so that it can be parsed."""
    slews = result["slews"]
    counts = (len(result["slews"]), len(result["loads"]), len(result["constraint_slews"]))
    text = liberty.library(f"vela_{result['cell']}", header, [cell_text.rstrip("\n")], slews,
                           "read-back copy written by vela char", counts)
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(text)
    return target


def command_char(arguments):
    kit = kits.Kit(arguments.kit)
    cells = read_cell_list(arguments.cells)
    for corner_name in arguments.corner:
        out = Path(arguments.out) / corner_name
        for cell in cells:
            try:
                cell_arcs(cell)
            except NotBuilt as reason:
                print(f"skipped {cell} at {corner_name}: {reason}")
                continue
            started = time.time()
            ctx = context(kit, corner_name, cell, arguments.netlist, arguments.jobs)
            result = nominal.characterise(ctx)
            counts = result["counts"]
            print(f"{cell} transients: delay {counts['delay_transients']}, constraint "
                  f"{counts['constraint_transients']}, input {counts['input_transients']}, "
                  f"state {counts['state_transients']}; operating points {counts['operating_points']}; "
                  f"{counts['bisections']} bisections ({counts['predicted_bisections']} predicted, "
                  f"{counts['widenings']} widenings); {counts['ngspice_runs']} ngspice runs")
            nominal.save(result, out / f"{cell}.json")
            area = liberty.cell_area(kit.path(f"libs.ref/{kit.library}/lef/{kit.library}.lef"), cell)
            cell_text = liberty.cell_group(result, ctx.header, area)
            (out / f"{cell}.lib").write_text(cell_text)

            # read back through a parsed copy with the header
            copy = single_cell_library(BUILD / "readback" / corner_name / f"{cell}.lib",
                                       cell_text, ctx.header, result)
            read_back(copy, [result], ctx.header)
            print(f"characterised {cell} at {corner_name} in {time.time() - started:.1f} s: {out}")


def command_lib(arguments):
    kit = kits.Kit(arguments.kit)
    for corner_name in arguments.corner:
        folder = Path(arguments.input) / corner_name
        cells = sorted(folder.glob("*.lib"))
        if not cells:
            raise SystemExit(f"vela: no characterised cells in {folder}")
        header = read_header(kit.liberty(corner_name))
        slews = nominal.slew_grid(nominal.DELAY_POINTS)
        name = f"vela_{kit.library}__{corner_name}"
        comment = (f"written by vela lib from {', '.join(path.stem for path in cells)}; "
                   f"header attributes from the kit's {header.name}")
        counts = (nominal.DELAY_POINTS, nominal.DELAY_POINTS, nominal.CONSTRAINT_POINTS)
        text = liberty.library(name, header, [path.read_text().rstrip("\n") for path in cells],
                               slews, comment, counts, keep_sigma=True)

        # a sigma table goes in only with passing validation rows for exactly its values
        rows_path = Path(arguments.rows) / f"{corner_name}.csv"
        rows = validation.read_rows(rows_path) if rows_path.exists() else {}
        text, left_out = validation.admit(text, rows)
        for place, reason in left_out:
            print(f"left out of {name}: {place}: {reason}")
        target = Path(arguments.out) / f"{name}.lib"
        target.parent.mkdir(parents=True, exist_ok=True)
        target.write_text(text)

        # every cell's tables against its stored result
        results = [nominal.json.loads(path.with_suffix(".json").read_text()) for path in cells]
        read_back(target, results, header)
        print(f"wrote {target} with {len(cells)} cells, read back equal to their results")


def command_offgrid(arguments):
    from vela import offgrid
    kit = kits.Kit(arguments.kit)
    failed = 0
    for corner_name in arguments.corner:
        for path in sorted((Path(arguments.input) / corner_name).glob("*.json")):
            result = nominal.json.loads(path.read_text())
            ctx = context(kit, corner_name, result["cell"], arguments.netlist, arguments.jobs)
            rows = offgrid.check(ctx, result)
            print(offgrid.report(rows))
            failed += sum(not row["passed"] for row in rows)
    if failed:
        raise SystemExit(f"vela offgrid: {failed} points outside the bound")


def command_crosscheck(arguments):
    from vela import crosscheck
    kit = kits.Kit(arguments.kit)
    failed = 0
    for corner_name in arguments.corner:
        for path in sorted((Path(arguments.input) / corner_name).glob("*.json")):
            result = nominal.json.loads(path.read_text())
            ctx = context(kit, corner_name, result["cell"], arguments.netlist, arguments.jobs)
            rows = crosscheck.check(ctx, result)
            print(crosscheck.report(rows))
            failed += sum(not row["passed"] for row in rows)
    if failed:
        raise SystemExit(f"vela crosscheck: {failed} figures outside the bound")


def main(argv=None):
    global BUILD
    parser = argparse.ArgumentParser(prog="vela", description="Liberty with LVF from ngspice")
    parser.add_argument("--kit", default="sky130A")
    parser.add_argument("--build", default=str(BUILD),
                        help="folder for trimmed models, run folders and the result cache")
    commands = parser.add_subparsers(dest="command", required=True)

    extract = commands.add_parser("extract", help="extract the cells' layouts with Magic")
    extract.add_argument("--cells", required=True)
    extract.add_argument("--out", default=str(EXTRACTED))
    extract.set_defaults(run=command_extract)

    for name, handler, helptext in (
            ("char", command_char, "characterise cells into out/CORNER/"),
            ("offgrid", command_offgrid, "bisect constraints off the grid against the tables"),
            ("crosscheck", command_crosscheck, "second simulations of capacitance, leakage, energy")):
        sub = commands.add_parser(name, help=helptext)
        if name == "char":
            sub.add_argument("--cells", required=True)
            sub.add_argument("-o", "--out", default="out")
        else:
            sub.add_argument("-i", "--input", default="out")
        sub.add_argument("--netlist", default="extracted")
        sub.add_argument("--corner", action="append")
        sub.add_argument("--jobs", type=int, default=0)
        sub.set_defaults(run=handler)

    pelgrom.add_arguments(commands.add_parser("pelgrom", help="mismatch arrays, Pelgrom fit and held-out check"))

    sigma = commands.add_parser("sensitivity", help="delay and transition sigma tables by sensitivity")
    sensitivity.add_arguments(sigma)
    sigma.set_defaults(run=sensitivity.command_sensitivity)

    for name, handler, arguments_of, helptext in (
            ("montecarlo", montecarlo.command_montecarlo, montecarlo.add_arguments,
             "kit mismatch Monte Carlo at the validation points"),
            ("validate", validation.command_validate, validation.add_arguments,
             "sigma tables against the Monte Carlo reference; rows in reports/validation"),
            ("check-sigma", validation.command_check, validation.check_arguments,
             "every sigma table of a library has a passing row for exactly its values"),
            ("compare", compare.command_compare, compare.add_arguments,
             "histograms of the sigma error against Monte Carlo"),
            ("rebuilt", rebuilt.command_rebuilt, rebuilt.add_arguments,
             "the committed library against the one just built, Liberty figures within 1% or 0.5 ps"),
            ("constraint-sigma", constraint_sigma.command_constraint_sigma, constraint_sigma.add_arguments,
             "setup and hold sigma by re-bisection of each shifted parameter"),
            ("constraint-validate", constraint_sigma.command_constraint_validate,
             constraint_sigma.add_arguments, "setup and hold sigma against Monte Carlo bisections")):
        sub = commands.add_parser(name, help=helptext)
        arguments_of(sub)
        sub.set_defaults(run=handler)

    merge = commands.add_parser("lib", help="merge out/CORNER/*.lib into one library a corner")
    merge.add_argument("-i", "--input", default="out")
    merge.add_argument("-o", "--out", default="lib")
    merge.add_argument("--corner", action="append")
    merge.add_argument("--rows", default="reports/validation",
                       help="folder of the validation rows that admit sigma tables")
    merge.set_defaults(run=command_lib)

    arguments = parser.parse_args(argv)
    BUILD = Path(arguments.build)
    if hasattr(arguments, "corner") and not arguments.corner:
        arguments.corner = ["tt_025C_1v80"]
    try:
        arguments.run(arguments)
    except (kits.KitError, nominal.CharacterisationError) as error:
        print(f"vela: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
