#!/usr/bin/env python3
import argparse
import json
import os
import re
import shlex
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
REPORT = ROOT / "reports" / "bench.md"
PYTHON = ROOT / ".venv" / "bin" / "python"
TRANSIENT = "Initial Transient Solution"
STEPS = re.compile(r"^vela_(?:p\d+_)?steps\s*=")

# The wrapper reaps ngspice with wait4 and appends its usage to a ledger, so the figure
# is the ngspice processes alone, whichever code launched them.
WRAPPER = """#!{python} -S
import fcntl, json, os, sys
real = os.environ["VELA_BENCH_NGSPICE"]
pid = os.posix_spawn(real, [real] + sys.argv[1:], os.environ)
_, status, usage = os.wait4(pid, 0)
code = os.waitstatus_to_exitcode(status)
line = json.dumps({{"arguments": sys.argv[1:], "folder": os.getcwd(), "exit": code,
                   "user_seconds": usage.ru_utime, "system_seconds": usage.ru_stime}})
with open(os.environ["VELA_BENCH_LEDGER"], "a") as ledger:
    fcntl.flock(ledger, fcntl.LOCK_EX)
    ledger.write(line + "\\n")
sys.exit(code if code >= 0 else 128 - code)
"""

HEADER = """# Benchmarks

Each row is one run of `bench/nominal.py`. It characterises one cell at one corner with
`vela char` from an empty cache in a new folder under build/bench/, and appends the row.

ngspice CPU is the user and system time of the ngspice processes alone. A wrapper that
the bench puts first on the PATH reaps each ngspice with wait4 and records it, so old and
new code are measured the same way. A transient is one `tran` analysis, counted in the
ngspice output. A bisection is one constraint or pulse point; its transients are the
reference, the bracket ends, any widenings and the steps. Transients per predicted
bisection, one that starts from a prediction instead of the full bracket, come from the
counts that `vela char` stores with the result; code that stores none shows no record.

The machine is shared with other runs. The load changes the wall time and also the CPU
time of a transient, so rows compare best when their load averages are alike; the load
average at the start of each run is given.

| label | bench command | commit | machine | jobs | load at start | wall (s) | ngspice CPU (core-min) | ngspice runs | transients | s per transient | bisections | transients per bisection | transients per predicted bisection |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
"""


class BenchError(Exception):
    pass


def git(*arguments):
    done = subprocess.run(["git", "-C", str(ROOT), *arguments], capture_output=True, text=True)
    if done.returncode != 0:
        raise BenchError(f"git {' '.join(arguments)}: {done.stderr.strip()}")
    return done.stdout


def commit(revision):
    if revision:
        return git("rev-parse", "--short", revision).strip()
    head = git("rev-parse", "--short", "HEAD").strip()
    return head + (" with uncommitted changes" if git("status", "--porcelain").strip() else "")


def machine():
    model = ""
    for line in Path("/proc/cpuinfo").read_text().splitlines():
        if line.startswith("model name"):
            model = line.split(":", 1)[1].strip()
            break
    if not model:
        raise BenchError("no model name in /proc/cpuinfo")
    return f"{os.cpu_count()} cores, {model}"


def export(revision, target):
    """The revision's package, written out by git archive."""
    target.mkdir(parents=True)
    archive = subprocess.Popen(["git", "-C", str(ROOT), "archive", revision, "vela", "pyproject.toml"],
                               stdout=subprocess.PIPE)
    unpack = subprocess.run(["tar", "-x", "-C", str(target)], stdin=archive.stdout)
    archive.stdout.close()
    if archive.wait() != 0 or unpack.returncode != 0:
        raise BenchError(f"git archive {revision} failed")
    return target


def write_wrapper(folder):
    folder.mkdir(parents=True)
    wrapper = folder / "ngspice"
    wrapper.write_text(WRAPPER.format(python=sys.executable))
    wrapper.chmod(0o755)


def ledger_usage(ledger):
    """Runs and CPU seconds of the batch ngspice processes, from the wrapper's ledger."""
    if not ledger.exists():
        raise BenchError(f"{ledger} missing: no ngspice ran through the wrapper")
    runs, seconds, folders = 0, 0.0, []
    for number, line in enumerate(ledger.read_text().splitlines(), start=1):
        try:
            entry = json.loads(line)
            arguments = entry["arguments"]
            used = entry["user_seconds"] + entry["system_seconds"]
        except (ValueError, KeyError, TypeError):
            raise BenchError(f"{ledger}: garbled line {number}: {line[:100]}") from None
        if entry["exit"] != 0:
            raise BenchError(f"ngspice exit {entry['exit']} in {entry['folder']}")
        if "-b" not in arguments:
            continue
        runs += 1
        seconds += used
        folders.append(Path(entry["folder"]).resolve())
    return runs, seconds, folders


def output_counts(runs_folder):
    """Transients in each run's output; bisections and their transients in search decks."""
    outputs = sorted(runs_folder.glob("*/ngspice.out"))
    if not outputs:
        raise BenchError(f"no ngspice output under {runs_folder}")
    transients = bisections = search_transients = 0
    for path in outputs:
        lines = path.read_text(errors="replace").splitlines()
        count = sum(TRANSIENT in line for line in lines)
        steps = sum(bool(STEPS.match(line)) for line in lines)
        transients += count
        if steps:
            bisections += steps
            search_transients += count
    return dict(folders=[path.parent.resolve() for path in outputs], transients=transients,
                bisections=bisections, search_transients=search_transients)


def check_product_counts(result, found, runs, folders):
    """The counts the product records against those read from the ngspice output."""
    counts = result["counts"]
    recorded = sum(value for key, value in counts.items() if key.endswith("_transients")
                   and key != "predicted_transients")
    pairs = [("transients", recorded, found["transients"]),
             ("constraint transients", counts["constraint_transients"], found["search_transients"]),
             ("bisections", counts["bisections"], found["bisections"]),
             ("ngspice runs", counts["ngspice_runs"], runs)]
    for name, product, bench in pairs:
        if product != bench:
            raise BenchError(f"{name}: the result records {product}, the ngspice output has {bench}")

    # run_job's own wait4 record covers the wrapper too, so it may only exceed the ledger
    recorded_seconds = 0.0
    for folder in folders:
        usage = json.loads((folder / "usage.json").read_text())
        recorded_seconds += usage["user_seconds"] + usage["system_seconds"]
    return recorded_seconds


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="cost of nominal characterisation of one cell from an empty cache")
    parser.add_argument("--label", required=True, help="the row's name, for example before or after")
    parser.add_argument("--revision", help="git revision to export and run instead of the checkout")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--cell", default="sky130_fd_sc_hd__dfxtp_1")
    parser.add_argument("--corner", default="tt_025C_1v80")
    parser.add_argument("--report", type=Path, default=REPORT)
    arguments = parser.parse_args(argv)
    bench_command = "bench/nominal.py " + shlex.join(argv if argv is not None else sys.argv[1:])

    # inputs
    extracted = ROOT / "build" / "extracted" / f"{arguments.cell}.spice"
    if not extracted.exists():
        raise BenchError(f"{extracted} missing; run `vela extract` first")
    if not PYTHON.exists():
        raise BenchError(f"{PYTHON} missing; run `make .venv/bin/vela` first")
    real = shutil.which("ngspice")
    if not real:
        raise BenchError("ngspice is not on the PATH")
    revision = commit(arguments.revision)

    # scratch folder with an empty cache
    stamp = time.strftime("%Y%m%d-%H%M%S")
    scratch = ROOT / "build" / "bench" / f"{arguments.label}-{stamp}"
    scratch.mkdir(parents=True)
    cells = scratch / "cells.txt"
    cells.write_text(arguments.cell + "\n")
    write_wrapper(scratch / "bin")
    ledger = scratch / "ngspice.jsonl"
    build = scratch / "build"
    out = scratch / "out"

    # old code runs from the scratch folder, where build/extracted is linked
    char = ["char", "--cells", str(cells), "--netlist", "extracted", "--corner", arguments.corner,
            "-o", str(out), "--jobs", str(arguments.jobs)]
    if arguments.revision:
        code = export(arguments.revision, scratch / "code")
        build.mkdir()
        (build / "extracted").symlink_to(ROOT / "build" / "extracted")
        workdir = scratch
        command = [str(PYTHON), "-m", "vela.cli"] + char
    else:
        code = ROOT
        workdir = ROOT
        command = [str(PYTHON), "-m", "vela.cli", "--build", str(build)] + char
    env = dict(os.environ, PATH=f"{scratch / 'bin'}{os.pathsep}{os.environ['PATH']}",
               PYTHONPATH=str(code), VELA_BENCH_NGSPICE=real, VELA_BENCH_LEDGER=str(ledger))
    where = subprocess.run([str(PYTHON), "-c", "import vela.measure; print(vela.measure.__file__)"],
                           cwd=workdir, env=env, capture_output=True, text=True).stdout.strip()
    if Path(where).resolve() != (code / "vela" / "measure" / "__init__.py").resolve():
        raise BenchError(f"vela imports from {where or 'nowhere'}, not from {code}")

    # characterise
    load = os.getloadavg()[0]
    print(f"bench {arguments.label}: {shlex.join(command)} in {workdir}", flush=True)
    started = time.monotonic()
    process = subprocess.Popen(command, cwd=workdir, env=env)
    _, status, _ = os.wait4(process.pid, 0)
    wall = time.monotonic() - started
    process.returncode = os.waitstatus_to_exitcode(status)
    if process.returncode != 0:
        raise BenchError(f"vela char exit {process.returncode}; scratch folder {scratch}")

    # figures
    runs, seconds, folders = ledger_usage(ledger)
    found = output_counts(build / "runs")
    if sorted(folders) != found["folders"]:
        raise BenchError(f"{runs} ngspice runs in the ledger, {len(found['folders'])} run folders")
    if found["bisections"] == 0:
        raise BenchError("no bisection steps in the ngspice output")
    result = json.loads((out / arguments.corner / f"{arguments.cell}.json").read_text())
    predicted = "no record"
    if "counts" in result:
        recorded_seconds = check_product_counts(result, found, runs, folders)
        if not seconds <= recorded_seconds <= seconds + 0.2 * runs:
            raise BenchError(f"run_job recorded {recorded_seconds:.1f} CPU s, "
                             f"the wrapper {seconds:.1f} s")
        counts = result["counts"]
        if counts["predicted_bisections"]:
            predicted = f"{counts['predicted_transients'] / counts['predicted_bisections']:.2f}"
        else:
            predicted = "none"

    # report
    row = [arguments.label, f"`{bench_command}`", revision, machine(),
           str(arguments.jobs), f"{load:.1f}", f"{wall:.0f}", f"{seconds / 60:.1f}", str(runs),
           str(found["transients"]), f"{seconds / found['transients']:.3f}",
           str(found["bisections"]), f"{found['search_transients'] / found['bisections']:.2f}",
           predicted]
    report = arguments.report
    report.parent.mkdir(parents=True, exist_ok=True)
    if not report.exists():
        report.write_text(HEADER)
    with report.open("a") as file:
        file.write("| " + " | ".join(row) + " |\n")
    print(f"bench {arguments.label}: wall {wall:.0f} s, ngspice {seconds / 60:.1f} core-min, "
          f"{runs} runs, {found['transients']} transients, {found['bisections']} bisections; "
          f"row added to {report}; output in {scratch}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as error:
        print(f"bench: {error}", file=sys.stderr)
        sys.exit(1)
