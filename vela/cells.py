import re
from pathlib import Path

NAME = re.compile(r"^sky130_fd_sc_hd__[a-z0-9]+_[0-9]+$")


class CellListError(Exception):
    pass


def read_cell_list(path):
    path = Path(path)
    if not path.exists():
        raise CellListError(f"cell list missing: {path}")
    cells = []
    for number, raw in enumerate(path.read_text().splitlines(), start=1):
        line = raw.split("#", 1)[0].strip()
        if not line:
            continue
        if not NAME.match(line):
            raise CellListError(f"{path}:{number}: not a cell name: {raw.strip()!r}")
        if line in cells:
            raise CellListError(f"{path}:{number}: {line} listed twice")
        cells.append(line)
    if not cells:
        raise CellListError(f"{path}: no cells listed")
    return cells


def short_name(cell):
    return cell.split("__", 1)[1]
