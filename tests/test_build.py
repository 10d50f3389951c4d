import shutil
from pathlib import Path

import pytest

from vela import cli, provenance, usage
from vela.liberty import update

from tests.test_update import CASES, CORNER, NAME, REBUILT, rows_of, whole, write_rows
from tests.test_update import library  # noqa: F401  fixture

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture
def tree(tmp_path, monkeypatch, library):  # noqa: F811
    """A work tree with the committed library of the update cases, as the build sees it."""
    shutil.copytree(ROOT / "cells", tmp_path / "cells")
    (tmp_path / "build").mkdir()
    (tmp_path / "build" / "extracted").symlink_to(ROOT / "build" / "extracted")
    for name in ("fit.json", "kit_sigma.json"):
        target = tmp_path / "reports" / "pelgrom" / CORNER / name
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / "reports" / "pelgrom" / CORNER / name, target)
    text = whole(library, [(CASES / f"{name}.group").read_text() for name in ("dfxtp_1", "dfrtp_4")])
    (tmp_path / "lib").mkdir()
    (tmp_path / "lib" / f"{NAME}.lib").write_text(text)
    for cell in ("sky130_fd_sc_hd__dfxtp_1", REBUILT):
        write_rows(tmp_path / "reports" / "validation" / f"{CORNER}.csv", rows_of(text, cell))
    (tmp_path / "signoff").mkdir()
    shutil.copy(CASES / "pending", tmp_path / "signoff" / "pending")
    shutil.copy(CASES / "vela.toml", tmp_path / "signoff" / "vela.toml")
    monkeypatch.chdir(tmp_path)
    monkeypatch.setattr(cli, "BUILD", Path("build"))
    monkeypatch.setattr(provenance, "tracked_changes", lambda outputs, folder=".": [])
    monkeypatch.setattr(provenance, "git", lambda words, folder: b"0123456789abcdef0123456789abcdef01234567\n")
    monkeypatch.setattr(provenance, "input_hashes", lambda *arguments: {
        name: "0123456789abcdef" for name in provenance.HASHES})
    monkeypatch.setattr(cli, "offgrid_gate", lambda *arguments: ([], set()))
    return tmp_path


def snapshot(folder):
    return {path.relative_to(folder): path.read_bytes() for path in Path(folder).rglob("*")
            if path.is_file() and "build" not in path.parts}


def build(*words):
    return cli.main(["build", "--cells", "dfrtp_4", "--corners", CORNER, *words])


def fake_characterise(library, problems=()):  # noqa: F811
    """Stands in for the ngspice stages: writes the rebuilt group, its rows and reports into out/."""
    def characterise(options, corner_name, cells, cells_folder, costs=None):
        with usage.stage(costs, "nominal"):
            pass
        out = Path(options.out)
        group = (CASES / "dfrtp_4_rebuilt.group").read_text()
        (out / corner_name).mkdir(parents=True, exist_ok=True)
        (out / corner_name / f"{REBUILT}.lib").write_text(group)
        (out / corner_name / f"{REBUILT}.json").write_text("{}")
        rows = out / "validation" / f"{corner_name}.csv"
        rows.unlink(missing_ok=True)
        write_rows(rows, rows_of(whole(library, [group]), REBUILT))
        (out / "reports").mkdir(exist_ok=True)
        (out / "reports" / f"sigma_dfrtp_4_{corner_name}.md").write_text("# sigma\n")
        (out / "validation" / f"dfrtp_4_{corner_name}.md").write_text("# validation\n")
        return list(problems)
    return characterise


def test_build_puts_the_cell_in_and_records_it(tree, library, monkeypatch, capsys):  # noqa: F811
    monkeypatch.setattr(cli, "characterise_corner", fake_characterise(library))
    monkeypatch.setattr(cli, "read_back", lambda path, results, header, omitted=(): None)
    assert build() == 0
    group_text = dict(update.split_library((tree / "lib" / f"{NAME}.lib").read_text())[1])[REBUILT]
    assert "0.0141" in group_text
    lines = (tree / "reports" / "builds.csv").read_text().splitlines()
    assert lines[0] == ",".join(provenance.COLUMNS)
    assert [line.split(",")[4] for line in lines[1:]] == ["nominal", "off the grid", "total"]
    assert "is in lib/" in capsys.readouterr().out


def test_failed_checks_change_only_the_pending_list(tree, library, monkeypatch):  # noqa: F811
    monkeypatch.setattr(cli, "characterise_corner",
                        fake_characterise(library, ["dfrtp_4 at tt_025C_1v80: the recorded shifts fail"]))
    before = snapshot(tree)
    with pytest.raises(SystemExit) as raised:
        build()
    after = snapshot(tree)
    pending = Path("signoff/pending")
    changed = {path for path in set(before) | set(after)
               if before.get(path) != after.get(path) and path.parts[0] != "out"}
    assert changed == {pending}
    added = after[pending].decode()[len(before[pending].decode()):]
    assert added.startswith("spec:build:dfrtp_4/tt_025C_1v80 ")
    assert "the recorded shifts fail" in added
    assert str(raised.value) == "vela build: dfrtp_4 at tt_025C_1v80: the recorded shifts fail"


def test_second_build_while_the_lock_is_held_fails_in_one_line(tree, capsys):
    with update.BuildLock(Path("build") / "lib.lock"):
        assert build() == 2
    error = capsys.readouterr().err
    assert error.count("\n") == 1 and "another build holds build/lib.lock" in error


def test_tracked_changes_stop_the_build(tree, monkeypatch, capsys):
    monkeypatch.setattr(provenance, "tracked_changes", lambda outputs, folder=".": ["vela/cli.py", "Makefile"])
    called = []
    monkeypatch.setattr(cli, "characterise_corner", lambda *arguments, **options: called.append(1))
    assert build() == 2
    error = capsys.readouterr().err
    assert "tracked files differ from the commit (vela/cli.py and 1 more)" in error
    assert error.count("\n") == 1 and not called


@pytest.mark.parametrize("words, says", [
    (["--cells", "nokit_dfxtp_1"], "nokit_dfxtp_1 is not a cell of cells/seq6.txt"),
    (["--corners", "nokit_025C_1v80"], "unknown corner 'nokit_025C_1v80'"),
    (["--corners", "ss_100C_1v60"], "reports/pelgrom/ss_100C_1v60/fit.json missing"),
    (["--cells", " , "], "--cells names no cell"),
    (["--mc", "9"], "at least 10 Monte Carlo samples"),
])
def test_user_errors_are_one_line(tree, capsys, words, says):
    assert cli.main(["build", "--cells", "dfrtp_4", "--corners", CORNER, *words]) == 2
    error = capsys.readouterr().err
    assert says in error and error.count("\n") == 1


def test_missing_kit_sigma_is_named(tree, capsys):
    Path("reports/pelgrom", CORNER, "kit_sigma.json").unlink()
    assert build() == 2
    assert f"reports/pelgrom/{CORNER}/kit_sigma.json missing" in capsys.readouterr().err


def test_short_and_full_names_and_list_files(tree):
    kit = cli.kits.Kit("sky130A")
    assert cli.named_cells("dfrtp_4, sky130_fd_sc_hd__dfxtp_1 dfrtp_4", kit) == [
        REBUILT, "sky130_fd_sc_hd__dfxtp_1"]
    assert cli.named_cells("cells/sample.txt", kit) == ["sky130_fd_sc_hd__dfxtp_1"]


def test_table_that_misses_off_the_grid_is_left_out_and_listed(tmp_path, monkeypatch):
    description = cli.describe(REBUILT, ROOT / "cells")
    label = next(found.label for found in cli.offgrid.library_spots(description)
                 if found.arc.timing_type == "setup_rising" and found.kind == "fall_constraint")

    def rows(context, found):
        row = dict(cell=REBUILT, related=1.248e-9, constrained=15.4e-12, bound=2.37e-12)
        return [dict(row, table_name=label, table=-45.03e-12, direct=-47.41e-12, passed=False),
                dict(row, table_name=label, table=-40.0e-12, direct=-40.5e-12, passed=True),
                dict(row, table_name="another", table=1e-12, direct=1e-12, passed=True)]

    monkeypatch.setattr(cli, "BUILD", tmp_path / "build")
    monkeypatch.setattr(cli.product, "LibraryTables", lambda *arguments: None)
    monkeypatch.setattr(cli.offgrid, "library_points", lambda context, tables: [])
    monkeypatch.setattr(cli.offgrid, "check_points", rows)
    monkeypatch.setattr(cli, "single_cell_library", lambda *arguments: None)
    group_path = tmp_path / "group.lib"
    group_path.write_text((CASES / "setup.group").read_text())
    context = cli.context(cli.kits.Kit("sky130A"), CORNER, REBUILT, "extracted", 1, description)

    lines, omitted = cli.offgrid_gate(context, {}, group_path, None)

    assert omitted == {("D", "CLK", "setup_rising", "fall_constraint")}
    assert "fall_constraint" not in group_path.read_text()
    assert len(lines) == 1 and lines[0].startswith(
        "spec:offgrid:dfrtp_4/tt_025C_1v80/D_CLK_setup_rising_when_RESET_B/fall_constraint ")
    assert "error +2.38 ps, bound 2.37 ps (1 of 2 points missed)" in lines[0]


def test_left_out_tables_are_read_from_the_pending_list(tmp_path, monkeypatch):
    description = cli.describe(REBUILT, ROOT / "cells")
    found = next(found for found in cli.spot.spots(description)
                 if found.arc.timing_type == "setup_rising" and found.kind == "fall_constraint")
    pending = tmp_path / "pending"
    pending.write_text(update.pending_line(update.left_out_key(REBUILT, CORNER, found.arc, found.kind), "miss"))
    monkeypatch.setattr(cli, "PENDING", pending)
    assert cli.left_out_tables(description, CORNER) == {found.label}
    assert cli.left_out_tables(description, "ss_100C_1v60") == set()


def test_table_listed_as_left_out_must_be_absent():
    def missing():
        raise cli.spot.SpotError("pin D: missing from the library")

    def broken():
        raise cli.spot.SpotError("the library does not parse")

    cli.absent(missing, cli.spot.SpotError, "pin D")
    with pytest.raises(SystemExit, match="listed in signoff/pending as left out of the library, but"):
        cli.absent(lambda: (1, 2), cli.spot.SpotError, "pin D")
    with pytest.raises(cli.spot.SpotError, match="does not parse"):
        cli.absent(broken, cli.spot.SpotError, "pin D")


def test_garbled_record_stops_the_build_before_its_runs(tree, monkeypatch, capsys):
    Path("reports/builds.csv").write_text("cell,corner\n")
    called = []
    monkeypatch.setattr(cli, "characterise_corner", lambda *arguments, **options: called.append(1))
    assert build() == 2
    assert "reports/builds.csv:1: the header is not" in capsys.readouterr().err and not called
