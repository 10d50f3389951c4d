import os
import re
import shutil
import subprocess
from pathlib import Path

from joblib import Parallel, delayed

from vela import spice
from vela.cells import read_cell_list
from vela.netlist import NetlistError, read_subcircuit

MAGIC = "magic"
LOG_TAIL = 20

SCRIPT = """\
load {cell}
extract path {folder}
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice -o {output}
quit -noprompt
"""


class ExtractError(Exception):
    pass


def log_tail(log):
    if not log.exists():
        return "(no log)"
    lines = log.read_text(errors="replace").splitlines()
    return "\n".join(lines[-LOG_TAIL:])


def order_ports(text, cell, ports):
    """Rewrite the .subckt line of CELL in text with the given port order.

    A reordered header is preceded by a comment line giving Magic's order.
    """
    lines = text.splitlines()
    start = next((index for index, line in enumerate(lines)
                  if re.match(rf"\.subckt\s+{re.escape(cell)}(\s|$)", line, re.IGNORECASE)),
                 None)
    if start is None:
        raise ExtractError(f"{cell}: no .subckt {cell} line")
    end = start + 1
    while end < len(lines) and lines[end].startswith("+"):
        end += 1
    fields = " ".join([lines[start]] + [line[1:] for line in lines[start + 1:end]]).split()
    written = fields[2:]
    if written == list(ports):
        return text
    if sorted(written) != sorted(ports):
        raise ExtractError(f"{cell}: Magic's ports {' '.join(written)} are not the kit's "
                           f"ports {' '.join(ports)}")
    header = [f"* ports reordered to the kit netlist's order; Magic wrote {' '.join(written)}",
              f"{fields[0]} {cell} {' '.join(ports)}"]
    lines[start:end] = header
    return "\n".join(lines) + "\n"


def sort_capacitors(text):
    """Sort the capacitor lines by their nodes and number them afresh."""
    blocks = []
    for line in text.splitlines():
        if line.startswith("+") and blocks:
            blocks[-1].append(line)
        else:
            blocks.append([line])
    places = [index for index, block in enumerate(blocks) if block[0][:1] in ("C", "c")]
    capacitors = sorted(" ".join([blocks[index][0]] + [line[1:] for line in blocks[index][1:]])
                        .split()[1:] for index in places)
    for number, (index, fields) in enumerate(zip(places, capacitors)):
        blocks[index] = [" ".join([f"C{number}"] + fields)]
    return "\n".join(line for block in blocks for line in block) + "\n"


def check_netlist(cell, path, log):
    """Read Magic's netlist of CELL and return it, or raise ExtractError."""
    try:
        netlist = read_subcircuit(path, cell)
    except NetlistError as error:
        raise ExtractError(f"{cell}: {error}\nmagic log tail:\n{log_tail(log)}") from None
    devices = netlist.devices
    problems = []
    if devices.empty:
        problems.append("no devices")
    missing = devices[devices[["ad", "as_", "pd", "ps"]].isna().any(axis=1)]
    if not missing.empty:
        problems.append(f"no AD, AS, PD or PS on {', '.join(missing['name'])}")
    if netlist.capacitors.empty:
        problems.append("no capacitors")
    if problems:
        raise ExtractError(f"{cell}: {path}: {'; '.join(problems)}\n"
                           f"magic log tail:\n{log_tail(log)}")
    return netlist


def extract_cell(cell, layout, magicrc, ports, out, runs, environment):
    folder = (Path(runs) / cell).resolve()
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)

    # run magic on a copy of the layout
    shutil.copyfile(layout, folder / f"{cell}.mag")
    raw = folder / f"{cell}.spice"
    log = folder / "magic.log"
    script = folder / "extract.tcl"
    script.write_text(SCRIPT.format(cell=cell, folder=folder, output=raw))
    command = [MAGIC, "-dnull", "-noconsole", "-rcfile", str(magicrc), str(script)]

    # Magic falls back to reading stdin when a script command fails, so stdin is
    # closed to make it exit rather than wait.
    try:
        with open(log, "w") as stream:
            result = subprocess.run(command, cwd=folder, stdin=subprocess.DEVNULL,
                                    stdout=stream, stderr=subprocess.STDOUT,
                                    env=environment)
    except FileNotFoundError:
        raise ExtractError(f"{cell}: {MAGIC} is not on the PATH") from None

    # check the run
    messages = log.read_text(errors="replace")
    if result.returncode != 0 or "Error parsing" in messages:
        raise ExtractError(f"{cell}: magic failed (exit {result.returncode})\n"
                           f"magic log tail:\n{log_tail(log)}")
    if not raw.exists():
        raise ExtractError(f"{cell}: magic wrote no netlist {raw}\n"
                           f"magic log tail:\n{log_tail(log)}")
    check_netlist(cell, raw, log)

    # Magic writes the capacitors in a different order on every run, which would
    # change the netlist's hash and with it every run's cache key, so they are
    # sorted by node pair and numbered afresh.
    text = sort_capacitors(order_ports(raw.read_text(), cell, ports))
    target = Path(out) / f"{cell}.spice"
    partial = target.with_suffix(".spice.partial")
    partial.write_text(text)
    partial.replace(target)
    return target


def extract(kit, cells, out="build/extracted", jobs=None, runs=None):
    """Extract each cell's layout with Magic into OUT/CELL.spice.

    cells is a list of cell names or the path of a cell list. Each cell runs in
    its own folder RUNS/CELL, by default build/extract_runs beside OUT. Returns
    a dict of cell name to written netlist.
    """
    if isinstance(cells, (str, os.PathLike)):
        cells = read_cell_list(cells)
    cells = list(cells)
    if not cells:
        return {}
    out = Path(out)
    runs = Path(runs) if runs is not None else out.parent / "extract_runs"

    # resolve every input before the first run
    magicrc = kit.magicrc
    layouts = {cell: kit.layout(cell) for cell in cells}
    ports = {}
    for cell in cells:
        try:
            ports[cell] = read_subcircuit(kit.cell_netlist, cell).ports
        except NetlistError as error:
            raise ExtractError(f"{cell}: kit netlist: {error}") from None
    out.mkdir(parents=True, exist_ok=True)
    runs.mkdir(parents=True, exist_ok=True)

    # Magic reads the tech file through PDK_ROOT in the magicrc, so it is
    # pointed at the same kit as VELA.
    environment = dict(os.environ, PDK_ROOT=str(kit.root.parent))

    # run the cells
    jobs = spice.jobs_or_default(jobs)
    written = Parallel(n_jobs=min(jobs, len(cells)), prefer="threads")(
        delayed(extract_cell)(cell, layouts[cell], magicrc, ports[cell], out, runs, environment)
        for cell in cells)
    return dict(zip(cells, written))
