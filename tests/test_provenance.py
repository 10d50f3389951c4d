import json
import shutil
import subprocess
from pathlib import Path
from types import SimpleNamespace

import pytest

from vela import cli, provenance
from vela.kit import Kit, corner, model_files, trimmed_models

CASES = Path(__file__).parent / "cases" / "builds"
CELL = "sky130_fd_sc_hd__dfxtp_1"
OTHER = "sky130_fd_sc_hd__dfrtp_4"
CORNER = "tt_025C_1v80"
SLOW = "ss_100C_1v60"
COMMIT = "0123456789abcdef0123456789abcdef01234567"
HEADER = ",".join(provenance.COLUMNS) + "\n"


@pytest.fixture(scope="module")
def kit():
    return Kit()


@pytest.fixture
def inputs(tmp_path, monkeypatch):
    """The fixture inputs in a scratch folder, with a small stand-in for the vela package."""
    folder = tmp_path / "inputs"
    shutil.copytree(CASES, folder)
    package = tmp_path / "package" / "vela"
    (package / "decks").mkdir(parents=True)
    (package / "__init__.py").write_text("")
    (package / "cli.py").write_text("STEP = 5e-12\n")
    (package / "decks" / "delay.sp.j2").write_text("* delay of {{ cell }}\n")
    monkeypatch.setattr(provenance, "PACKAGE", package)
    return SimpleNamespace(cells=folder / "cells", extracted=folder / "extracted",
                           fit=folder / "pelgrom" / "fit.json", kit_sigma=folder / "pelgrom" / "kit_sigma.json",
                           package=package, builds=tmp_path / "reports" / "builds.csv")


def hashes_of(kit, inputs, corner_name=CORNER):
    return provenance.input_hashes(kit, CELL, corner_name, inputs.cells, inputs.extracted, inputs.fit,
                                   inputs.kit_sigma)


def row(cell, corner_name, step, hashes, wall=12.0):
    return dict(cell=cell, corner=corner_name, commit=COMMIT, command="make lib", step=step, wall_s=wall,
                core_minutes=1.25, transients=300, cached_runs=0, **hashes)


def check(kit, inputs):
    return provenance.check(inputs.builds, kit, inputs.cells, inputs.extracted, {CORNER: inputs.fit},
                            {CORNER: inputs.kit_sigma})


def run_builds(inputs, monkeypatch, *words):
    monkeypatch.setattr(cli, "CELLS_FOLDER", inputs.cells)
    monkeypatch.setattr(cli, "EXTRACTED", inputs.extracted)
    monkeypatch.setattr(cli, "FIT", str(inputs.fit))
    monkeypatch.setattr(cli, "KIT_SIGMA", str(inputs.kit_sigma))
    return cli.main(["builds", "--builds", str(inputs.builds), *words])


# input hashes


def test_input_hashes_are_16_hex_digits(kit, inputs):
    hashes = hashes_of(kit, inputs)
    assert sorted(hashes) == sorted(provenance.HASHES)
    assert all(provenance.HASH.match(value) for value in hashes.values())


def test_missing_input_is_named(kit, inputs):
    (inputs.extracted / f"{CELL}.spice").unlink()
    with pytest.raises(provenance.ProvenanceError, match=f"extracted netlist missing: .*{CELL}.spice"):
        hashes_of(kit, inputs)


def test_vela_hash_reads_sources_and_their_paths_only(inputs):
    before = provenance.source_hash()
    (inputs.package / "__pycache__").mkdir()
    (inputs.package / "__pycache__" / "cli.cpython-311.pyc").write_bytes(b"\0compiled")
    (inputs.package / "notes.txt").write_text("not a source\n")
    assert provenance.source_hash() == before
    (inputs.package / "cli.py").rename(inputs.package / "steps.py")
    assert provenance.source_hash() != before


def test_models_hash_follows_the_trimmed_models(kit, tmp_path):
    wrapper = trimmed_models(kit, CORNER, build=tmp_path)
    manifest = json.loads((wrapper.parent / "manifest.json").read_text())
    assert manifest["sources"] == [str(path) for path in model_files(kit, corner(CORNER).process)]
    assert provenance.models_hash(kit, CORNER) != provenance.models_hash(kit, SLOW)


# the check


def test_unchanged_inputs_pass(kit, inputs):
    provenance.record(inputs.builds, [row(CELL, CORNER, "characterise", hashes_of(kit, inputs))])
    lines, failures = check(kit, inputs)
    assert failures == []
    assert lines == [f"1 cell-corner recorded in {inputs.builds}, 0 with inputs changed since the build, "
                     "0 of them in a description, netlist, fit or kit sigma"]


@pytest.mark.parametrize("name", ["description", "netlist", "fit", "kit_sigma"])
def test_edited_cell_input_fails(kit, inputs, monkeypatch, capsys, name):
    provenance.record(inputs.builds, [row(CELL, CORNER, "characterise", hashes_of(kit, inputs))])
    edited = {"description": inputs.cells / f"{CELL}.toml", "netlist": inputs.extracted / f"{CELL}.spice",
              "fit": inputs.fit, "kit_sigma": inputs.kit_sigma}[name]
    edited.write_text(edited.read_text() + "\n")
    lines, failures = check(kit, inputs)
    assert failures == [f"{CELL} {CORNER}"]
    assert lines[0] == f"{CELL} {CORNER}: {name} changed since the build at {COMMIT}; its tables describe another cell"
    with pytest.raises(SystemExit) as raised:
        run_builds(inputs, monkeypatch, "--check")
    assert str(raised.value) == (f"vela builds: 1 cell-corner built from another description, netlist, fit "
                                 f"or kit sigma: {CELL} {CORNER}")
    assert "\n" not in str(raised.value)
    assert f"{CELL} {CORNER}: {name} changed" in capsys.readouterr().out


def test_edited_vela_file_alone_is_printed_and_passes(kit, inputs, monkeypatch, capsys):
    provenance.record(inputs.builds, [row(CELL, CORNER, "characterise", hashes_of(kit, inputs))])
    (inputs.package / "decks" / "delay.sp.j2").write_text("* delay of {{ cell }} at {{ corner }}\n")
    lines, failures = check(kit, inputs)
    assert failures == []
    assert lines[0] == f"{CELL} {CORNER}: vela changed since the build at {COMMIT}"
    assert run_builds(inputs, monkeypatch, "--check") == 0
    assert f"{CELL} {CORNER}: vela changed" in capsys.readouterr().out


def test_empty_table_passes_and_says_so(kit, inputs, monkeypatch, capsys):
    inputs.builds.parent.mkdir()
    inputs.builds.write_text(HEADER)
    assert run_builds(inputs, monkeypatch, "--check") == 0
    assert capsys.readouterr().out == f"nothing is recorded in {inputs.builds}\n"


def garbled(line):
    """Each broken table with a word of the reason that its one line must give."""
    fields = line.split(",")
    return {
        "missing table": (None, "missing"),
        "header of other columns": ("cell,corner\n", "header"),
        "column missing": (HEADER + ",".join(fields[:-1]) + "\n", "14 columns"),
        "column too many": (HEADER + line + ",0123456789abcdef\n", "16 columns"),
        "cached runs not whole": (HEADER + ",".join(fields[:8] + ["1.5"] + fields[9:]) + "\n",
                                  "cached_runs"),
        "hash of 15 digits": (HEADER + line[:-1] + "\n", "16 hex digits"),
        "hash of 17 digits": (HEADER + line + "0\n", "16 hex digits"),
        "hash in capitals": (HEADER + ",".join(fields[:-1] + ["ABCDEF0123456789"]) + "\n", "16 hex digits"),
        "wall time not a number": (HEADER + ",".join(fields[:5] + ["fast"] + fields[6:]) + "\n", "wall_s"),
        "negative core-minutes": (HEADER + ",".join(fields[:6] + ["-0.01"] + fields[7:]) + "\n",
                                  "core_minutes"),
        "transients not whole": (HEADER + ",".join(fields[:7] + ["300.5"] + fields[8:]) + "\n",
                                 "whole number"),
        "unknown corner": (HEADER + ",".join([fields[0], "tt_025C_1v70"] + fields[2:]) + "\n",
                           "unknown corner"),
        "blank line": (HEADER + line + "\n\n", "0 columns"),
        "repeated row": (HEADER + line + "\n" + line + "\n", "recorded twice"),
    }


@pytest.mark.parametrize("case", sorted(garbled("unused")))
def test_missing_garbled_or_repeated_table_fails_with_status_2(kit, inputs, monkeypatch, capsys, case):
    provenance.record(inputs.builds, [row(CELL, CORNER, "characterise", hashes_of(kit, inputs))])
    text, reason = garbled(inputs.builds.read_text().splitlines()[1])[case]
    if text is None:
        inputs.builds.unlink()
    else:
        inputs.builds.write_text(text)
    assert run_builds(inputs, monkeypatch, "--check") == 2
    printed = capsys.readouterr()
    assert len(printed.err.splitlines()) == 1, printed.err
    assert printed.err.startswith("vela builds: ") and reason in printed.err


# recording


def test_record_replaces_one_cell_corner_and_keeps_the_others(kit, inputs):
    hashes = hashes_of(kit, inputs)
    provenance.record(inputs.builds, [row(OTHER, CORNER, "characterise", hashes),
                                      row(CELL, SLOW, "characterise", hashes)])
    lines = inputs.builds.read_text().splitlines(keepends=True)
    assert lines[0] == HEADER

    # hand-written lines out of order, in a form that record would not write
    other = lines[2].replace(",make lib,", ',"make lib CELLS=a,b",').replace(",12.0,", ",12.345,")
    slow = lines[1]
    inputs.builds.write_text(HEADER + other + slow)

    provenance.record(inputs.builds, [row(CELL, CORNER, "characterise", hashes),
                                      row(CELL, CORNER, "sensitivity", hashes)])
    provenance.record(inputs.builds, [row(CELL, CORNER, "monte carlo", hashes, wall=30.0),
                                      row(CELL, CORNER, "characterise", hashes, wall=20.0)])
    written = inputs.builds.read_text().splitlines(keepends=True)
    assert written[0] == HEADER
    assert [line.split(",")[4:6] for line in written[1:3]] == [["monte carlo", "30.0"], ["characterise", "20.0"]]
    assert written[3:] == [slow, other]
    assert sorted(path.name for path in inputs.builds.parent.iterdir()) == ["builds.csv"]


def test_record_refuses_a_garbled_row_and_keeps_the_table(kit, inputs):
    hashes = hashes_of(kit, inputs)
    provenance.record(inputs.builds, [row(CELL, CORNER, "characterise", hashes)])
    before = inputs.builds.read_bytes()
    with pytest.raises(provenance.ProvenanceError, match="models .* is not 16 hex digits"):
        provenance.record(inputs.builds, [row(CELL, CORNER, "characterise", dict(hashes, models="0" * 17))])
    with pytest.raises(provenance.ProvenanceError, match="given twice"):
        provenance.record(inputs.builds, [row(CELL, CORNER, "characterise", hashes)] * 2)
    assert inputs.builds.read_bytes() == before


# tracked changes


def git(folder, *words):
    subprocess.run(["git", "-c", "user.name=vela", "-c", "user.email=vela@localhost", *words], cwd=folder,
                   check=True, capture_output=True)


def test_tracked_changes_skip_outputs_and_untracked_files(tmp_path, monkeypatch):
    for name in ("vela/cli.py", "cells/a.toml", "lib/a.lib", "reports/validation/tt.csv"):
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / name).write_text("committed\n")
    git(tmp_path, "init", "--quiet")
    git(tmp_path, "add", ".")
    git(tmp_path, "commit", "--quiet", "-m", "inputs")
    monkeypatch.chdir(tmp_path)
    outputs = ["lib/a.lib", "reports/validation"]
    assert provenance.tracked_changes(outputs) == []

    # an edit of an input, staged or not, counts, and the outputs and untracked files do not
    for name in ("vela/cli.py", "cells/a.toml", "lib/a.lib", "reports/validation/tt.csv", "untracked.txt"):
        (tmp_path / name).write_text("edited\n")
    git(tmp_path, "add", "cells/a.toml")
    assert provenance.tracked_changes(outputs) == ["cells/a.toml", "vela/cli.py"]


def test_tracked_changes_outside_a_work_tree_fail(tmp_path, monkeypatch):
    monkeypatch.setenv("GIT_CEILING_DIRECTORIES", str(tmp_path.parent))
    monkeypatch.chdir(tmp_path)
    with pytest.raises(provenance.ProvenanceError, match="git rev-parse"):
        provenance.tracked_changes([])
