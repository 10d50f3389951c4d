import re
import subprocess
from pathlib import Path

from vela.checks import validation
from vela.liberty.readback import text

# The bank's shared enable becomes a clock gate only when clockgate runs before dfflibmap,
# and a one-bit enable register stays an enable flip-flop with a net size of two.
SCRIPT = ("read_liberty -lib {library}; read_verilog {design}; hierarchy -top {top}; proc; opt; techmap; opt; "
          "clockgate -liberty {library} -min_net_size 2; dfflibmap -liberty {library}; "
          "abc -liberty {kit}; opt_clean; write_verilog -noattr {mapped}")
TIMEOUT = 600
INSTANCE = re.compile(r"^\s*(\w+)\s+\\?\S+\s*\(", re.MULTILINE)


class MappingError(Exception):
    pass


def library_cells(path):
    """The cell names of a Liberty file."""
    try:
        cells = [text(cell.args[0]) for cell in validation.read_library(path).get_groups("cell")]
    except validation.ValidationError as error:
        raise MappingError(str(error)) from None
    if not cells:
        raise MappingError(f"{path}: no cell group")
    return cells


def mapped_cells(text, prefix):
    """Instances of each cell of the prefix in a netlist that write_verilog wrote."""
    counts = {}
    for name in INSTANCE.findall(text):
        if name.startswith(prefix):
            counts[name] = counts.get(name, 0) + 1
    return counts


def missing_cells(counts, held, usable):
    """The cells that the library holds and the design can use but the netlist lacks."""
    return sorted(cell for cell in held if cell in usable and cell not in counts)


def run_yosys(library, kit_library, design, top, mapped, log):
    """Map the design onto the library's sequential cells and the kit's combinational ones."""
    script = SCRIPT.format(library=library, kit=kit_library, design=design, top=top, mapped=mapped)
    Path(mapped).parent.mkdir(parents=True, exist_ok=True)
    try:
        done = subprocess.run(["yosys", "-q", "-l", str(log), "-p", script], capture_output=True, text=True,
                              timeout=TIMEOUT)
    except FileNotFoundError:
        raise MappingError("yosys is not on the PATH") from None
    except subprocess.TimeoutExpired:
        raise MappingError(f"yosys did not finish mapping {design} within {TIMEOUT} s") from None
    if done.returncode != 0:
        lines = (done.stderr + done.stdout).strip().splitlines()
        raise MappingError(f"yosys failed on {design}: {lines[-1] if lines else 'no output'} (log {log})")
    if not Path(mapped).is_file():
        raise MappingError(f"yosys wrote no netlist {mapped} (log {log})")
    return Path(mapped).read_text()
