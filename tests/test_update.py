import csv
import os
import tomllib
from pathlib import Path

import pytest

from vela import kit as kits
from vela.checks import validation
from vela.liberty import update, writer
from vela.liberty.header import read_header
from vela.measure import common

CASES = Path(__file__).parent / "cases" / "update"
CORNER = "tt_025C_1v80"
ORDER = ["sky130_fd_sc_hd__dfxtp_1", "sky130_fd_sc_hd__dfrtp_4", "sky130_fd_sc_hd__sdfxtp_1"]
REBUILT = "sky130_fd_sc_hd__dfrtp_4"
OTHER = "sky130_fd_sc_hd__dfxtp_1"
NAME = f"vela_sky130_fd_sc_hd__{CORNER}"


@pytest.fixture(scope="module")
def library():
    header = read_header(kits.Kit("sky130A").liberty(CORNER))
    return {"header": header, "name": NAME, "slews": common.slew_grid(common.DELAY_POINTS),
            "counts": (common.DELAY_POINTS, common.DELAY_POINTS, common.CONSTRAINT_POINTS),
            "comment": "written by vela lib; header attributes from the kit's sky130_fd_sc_hd__tt_025C_1v80"}


def group(name):
    return (CASES / f"{name}.group").read_text()


def whole(library, groups):
    return writer.library(library["name"], library["header"], [text.rstrip("\n") for text in groups],
                          library["slews"], library["comment"], library["counts"], keep_sigma=True)


def rows_of(text, cell, missed=()):
    """Passing rows for every sigma table of the cell, or missed ones for the named tables."""
    rows = []
    for _, _, record in validation.scan_sigma(text):
        if record["cell"] != cell:
            continue
        for row, column in validation.table_positions(record["table"], record["values"].shape):
            miss = (record["table"], record["sigma_type"]) in missed
            rows.append({
                "cell": cell, "pin": record["pin"], "related_pin": record["related_pin"],
                "timing_type": record["timing_type"], "table": record["table"],
                "sigma_type": record["sigma_type"], "slew_index": row, "load_index": column,
                "index_1": "0.005", "index_2": "0.0005", "samples": 200,
                "sensitivity_ps": f"{record['values'][row, column] * 1e3:.4f}",
                "reference_ps": f"{record['values'][row, column] * 1e3 * (1.5 if miss else 1.01):.4f}",
                "reference_error_ps": "0.3000", "plain_ps": "7.0000", "plain_error_ps": "0.6000",
                "bound_ps": "1.5000", "error_ps": "-3.1000" if miss else "0.0800",
                "result": "miss" if miss else "pass", "reason": "bound" if miss else "",
                "table_hash": record["hash"]})
    return rows


def write_rows(path, rows):
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("a" if path.exists() else "w", newline="") as handle:
        table = csv.DictWriter(handle, fieldnames=validation.COLUMNS, lineterminator="\n")
        if handle.tell() == 0:
            table.writeheader()
        table.writerows(rows)


def setup_tree(tmp_path, library, committed_groups, fresh_name, missed=()):
    """A repository with a committed library of the given groups and a fresh build of dfrtp_4."""
    repo, out = tmp_path / "repo", tmp_path / "out"
    lib_path = repo / "lib" / f"{NAME}.lib"
    if committed_groups:
        text = whole(library, [group(name) for name in committed_groups])
        lib_path.parent.mkdir(parents=True)
        lib_path.write_text(text)
        for name in committed_groups:
            write_rows(repo / "reports" / "validation" / f"{CORNER}.csv",
                       rows_of(text, f"sky130_fd_sc_hd__{name}"))
    (repo / "signoff").mkdir(parents=True)
    (repo / "signoff" / "pending").write_text((CASES / "pending").read_text())
    (repo / "signoff" / "vela.toml").write_text((CASES / "vela.toml").read_text())
    fresh = group(fresh_name)
    (out / CORNER).mkdir(parents=True)
    (out / CORNER / f"{REBUILT}.lib").write_text(fresh)
    write_rows(out / "validation" / f"{CORNER}.csv",
               rows_of(whole(library, [fresh]), REBUILT, missed))
    (out / "reports").mkdir()
    (out / "reports" / f"sigma_dfrtp_4_{CORNER}.md").write_text("# sigma of dfrtp_4\n")
    (out / "validation" / f"dfrtp_4_{CORNER}.md").write_text("# validation of dfrtp_4\n")
    return repo, out


def install(repo, out, library, read_back=lambda path: None):
    return update.install(REBUILT, CORNER, out, repo, library, ORDER, list(kits.CORNERS), read_back)


def every_table_passes(repo):
    lib_path = repo / "lib" / f"{NAME}.lib"
    rows = validation.read_rows(repo / "reports" / "validation" / f"{CORNER}.csv")
    records, failures = validation.check_library(lib_path, rows)
    return records, failures


def lines_of(path, cell):
    return [line for line in Path(path).read_text().splitlines() if line.startswith(cell + ",")]


def test_update_keeps_the_other_cell_byte_for_byte(tmp_path, library):
    repo, out = setup_tree(tmp_path, library, ["dfxtp_1", "dfrtp_4"], "dfrtp_4_rebuilt")
    lib_path = repo / "lib" / f"{NAME}.lib"
    rows_path = repo / "reports" / "validation" / f"{CORNER}.csv"
    before_groups = dict(update.split_library(lib_path.read_text())[1])
    before_rows = lines_of(rows_path, OTHER)
    before_pending = (repo / "signoff" / "pending").read_text().splitlines()

    left_out = install(repo, out, library)

    assert left_out == []
    after_groups = dict(update.split_library(lib_path.read_text())[1])
    assert after_groups[OTHER] == before_groups[OTHER]
    assert after_groups[REBUILT] != before_groups[REBUILT]
    assert "0.0141" in after_groups[REBUILT]
    assert lines_of(rows_path, OTHER) == before_rows
    assert len(lines_of(rows_path, REBUILT)) == 8
    after_pending = (repo / "signoff" / "pending").read_text().splitlines()
    assert [line for line in before_pending if "dfrtp_4" not in line] == \
        [line for line in after_pending if "dfrtp_4" not in line]
    assert not any(line.startswith("spec:lvf:dfrtp_4/tt_025C_1v80 ") for line in after_pending)
    records, failures = every_table_passes(repo)
    assert len(records) == 4 and failures == []
    assert (repo / "reports" / f"sigma_dfrtp_4_{CORNER}.md").read_text() == "# sigma of dfrtp_4\n"


def test_added_cell_goes_in_list_order(tmp_path, library):
    repo, out = setup_tree(tmp_path, library, ["dfxtp_1"], "dfrtp_4")
    install(repo, out, library)
    cells = [cell for cell, _ in update.split_library((repo / "lib" / f"{NAME}.lib").read_text())[1]]
    assert cells == [OTHER, REBUILT]

    # the other order of the list puts it first
    repo, out = setup_tree(tmp_path / "second", library, ["dfxtp_1"], "dfrtp_4")
    update.install(REBUILT, CORNER, out, repo, library, [REBUILT, OTHER], list(kits.CORNERS),
                   lambda path: None)
    cells = [cell for cell, _ in update.split_library((repo / "lib" / f"{NAME}.lib").read_text())[1]]
    assert cells == [REBUILT, OTHER]


def test_first_library_of_a_corner_adds_its_entry_and_lines(tmp_path, library):
    repo, out = setup_tree(tmp_path, library, [], "dfrtp_4")
    pending = repo / "signoff" / "pending"
    pending.write_text(pending.read_text() + f"vela:liberty:{CORNER}/present  no library yet\n")
    config = repo / "signoff" / "vela.toml"
    config.write_text(config.read_text().replace(
        f'[[corner]]\nname = "{CORNER}"\nlib = ["${CORNER}"]\n\n', "").replace(
        f'[vars]\n{CORNER} = "lib/{NAME}.lib"\n\n', ""))
    assert CORNER not in update.configured_corners(config.read_text()) and "[vars]" not in config.read_text()

    install(repo, out, library)

    assert CORNER in update.configured_corners(config.read_text())
    written = tomllib.loads(config.read_text())
    assert written["vars"][CORNER] == f"lib/{NAME}.lib"
    assert [entry["lib"] for entry in written["corner"] if entry["name"] == CORNER] == [[f"${CORNER}"]]
    text = pending.read_text()
    assert f"vela:liberty:{CORNER}/present" not in text
    assert f"vela:liberty:{OTHER}/{CORNER}/present" in text
    assert f"vela:liberty:{REBUILT}/{CORNER}/present" not in text


def test_missed_table_is_left_out_and_listed(tmp_path, library):
    repo, out = setup_tree(tmp_path, library, ["dfxtp_1", "dfrtp_4"], "dfrtp_4_rebuilt",
                           missed={("ocv_sigma_cell_rise", "late")})
    left_out = install(repo, out, library)
    assert len(left_out) == 1 and "ocv_sigma_cell_rise late" in left_out[0][0]
    group_text = dict(update.split_library((repo / "lib" / f"{NAME}.lib").read_text())[1])[REBUILT]
    assert group_text.count("ocv_sigma_cell_rise") == 1
    lines = [line for line in (repo / "signoff" / "pending").read_text().splitlines()
             if line.startswith("spec:lvf:dfrtp_4/tt_025C_1v80/ocv_sigma_cell_rise/late ")]
    assert len(lines) == 1
    assert "error -3.10 ps" in lines[0] and "bound 1.50 ps (4 of 4 points missed)" in lines[0]
    assert every_table_passes(repo)[1] == []


def test_cell_lines_give_way_to_one_a_corner(tmp_path):
    text = (CASES / "pending").read_text()
    cell = "sky130_fd_sc_hd__sdfxtp_1"
    after = update.built_pending(text, cell, CORNER, [], list(kits.CORNERS), [CORNER])
    keys = [update.pending_key(line) for line in after.splitlines()]
    assert "spec:cells:sdfxtp_1" not in keys
    assert f"vela:liberty:{cell}/{CORNER}/present" not in keys
    assert "spec:cells:sdfxtp_1/ss_100C_1v60" in keys and "spec:cells:sdfxtp_1/ff_n40C_1v95" in keys
    assert f"spec:cells:sdfxtp_1/{CORNER}" not in keys
    assert after.splitlines()[-1] == text.splitlines()[-1]


@pytest.mark.parametrize("stop_after", [1, 2, 3, 4, 5, 6])
def test_stop_after_each_rename_keeps_every_table_covered(tmp_path, library, monkeypatch, stop_after):
    repo, out = setup_tree(tmp_path, library, ["dfxtp_1", "dfrtp_4"], "dfrtp_4_rebuilt")
    renames = []
    real = os.replace

    class Stopped(Exception):
        pass

    def counted(source, target):
        real(source, target)
        renames.append(target)
        if len(renames) == stop_after:
            raise Stopped

    monkeypatch.setattr(update.os, "replace", counted)
    try:
        install(repo, out, library)
    except Stopped:
        pass
    records, failures = every_table_passes(repo)
    assert len(records) == 4
    assert failures == []


def test_failed_read_back_leaves_the_library(tmp_path, library):
    repo, out = setup_tree(tmp_path, library, ["dfxtp_1", "dfrtp_4"], "dfrtp_4_rebuilt")
    lib_path = repo / "lib" / f"{NAME}.lib"
    before = lib_path.read_text()

    def fails(path):
        raise SystemExit("does not read back")

    with pytest.raises(SystemExit):
        install(repo, out, library, fails)
    assert lib_path.read_text() == before
    assert not list(lib_path.parent.glob(".*.tmp"))
    assert every_table_passes(repo)[1] == []


def test_failed_build_changes_only_its_line():
    text = (CASES / "pending").read_text()
    after = update.failed_pending(text, REBUILT, CORNER, "the build failed its checks")
    assert after.startswith(text)
    assert after[len(text):] == update.pending_line("spec:build:dfrtp_4/tt_025C_1v80",
                                                    "the build failed its checks")
    again = update.failed_pending(after, REBUILT, CORNER, "failed again")
    assert again.startswith(text) and again.endswith("failed again\n") and again.count("spec:build") == 1


def test_missing_fresh_rows_or_group_fail(tmp_path, library):
    repo, out = setup_tree(tmp_path, library, ["dfxtp_1"], "dfrtp_4")
    (out / CORNER / f"{REBUILT}.lib").unlink()
    with pytest.raises(update.UpdateError, match="cell group missing"):
        install(repo, out, library)
    repo, out = setup_tree(tmp_path / "second", library, ["dfxtp_1"], "dfrtp_4")
    rows = out / "validation" / f"{CORNER}.csv"
    rows.write_text(rows.read_text().splitlines()[0] + "\n")
    with pytest.raises(update.UpdateError, match="holds no row"):
        install(repo, out, library)


def test_garbled_rows_file_fails(tmp_path, library):
    repo, out = setup_tree(tmp_path, library, ["dfxtp_1"], "dfrtp_4")
    rows = repo / "reports" / "validation" / f"{CORNER}.csv"
    rows.write_text(rows.read_text() + "sky130_fd_sc_hd__dfxtp_1,Q,CLK\n")
    with pytest.raises(update.UpdateError, match="fields"):
        install(repo, out, library)


def test_unclosed_group_fails():
    with pytest.raises(update.UpdateError, match="not closed"):
        update.split_library('library ("x") {\n    cell ("a") {\n        area : 1;\n')
    with pytest.raises(update.UpdateError, match="no cell group"):
        update.split_library('library ("x") {\n}\n')


def test_second_build_while_the_lock_is_held_fails(tmp_path):
    path = tmp_path / "lib.lock"
    with update.BuildLock(path):
        with pytest.raises(update.UpdateError, match=f"another build holds {path} .process {os.getpid()}"):
            with update.BuildLock(path):
                pass
    with update.BuildLock(path):
        pass


def test_corner_entry_in_corner_order():
    text = (CASES / "vela.toml").read_text()
    corners = list(kits.CORNERS)
    first = update.with_corner(text, "ff_n40C_1v95", "lib/ff.lib", corners)
    second = update.with_corner(first, "ss_100C_1v60", "lib/ss.lib", corners)
    assert update.configured_corners(second) == corners
    assert update.with_corner(second, "ss_100C_1v60", "lib/ss.lib", corners) == second
    assert "\n\n\n" not in second


class Arc:
    def __init__(self, timing_type, when="RESET_B"):
        self.pin, self.related_pin, self.timing_type, self.when = "D", "CLK", timing_type, when


def test_table_left_out_with_its_sigma_tables():
    text = group("setup")
    after = update.without_table(text, Arc("setup_rising"), "fall_constraint")
    assert "fall_constraint" not in after and "ocv_sigma_fall_constraint" not in after
    assert after.count("rise_constraint") == 2 and "setup_rising" in after and "hold_rising" in after
    remaining = iter(text.splitlines())
    assert all(line in remaining for line in after.splitlines())
    assert len(text.splitlines()) - len(after.splitlines()) == 14


def test_last_table_takes_its_timing_group_along():
    after = update.without_table(group("setup"), Arc("hold_rising"), "rise_constraint")
    assert "hold_rising" not in after and "setup_rising" in after
    assert after.rstrip().endswith("}") and after.count("{") == after.count("}")


def test_table_to_leave_out_must_be_there():
    with pytest.raises(update.UpdateError, match="no fall_constraint table"):
        update.without_table(group("setup"), Arc("hold_rising"), "fall_constraint")
    with pytest.raises(update.UpdateError, match="no timing group"):
        update.without_table(group("setup"), Arc("setup_rising", when="!RESET_B"), "rise_constraint")


def test_left_out_key_names_the_arc_and_its_condition():
    key = update.left_out_key(REBUILT, CORNER, Arc("setup_rising", when="RESET_B&!SCE"), "fall_constraint")
    assert key == "spec:offgrid:dfrtp_4/tt_025C_1v80/D_CLK_setup_rising_when_RESET_B_SCE/fall_constraint"
    text = update.pending_line(key, "left out") + "spec:lvf:dfrtp_4/tt_025C_1v80  other\n"
    assert update.left_out_keys(text) == {key}
    assert update.own_keys(REBUILT, CORNER)(key)
