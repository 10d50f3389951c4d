import shutil
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

from vela import cli, spice
from vela.spice import Job, SpiceError, run_job, run_jobs

ROOT = Path(__file__).parents[1]
CELLS = ROOT / "cells" / "seq6.txt"
CELL = "sky130_fd_sc_hd__dfxtp_1"
UNDESCRIBED = "sky130_fd_sc_hd__dfrtp_4"
CORNER = "tt_025C_1v80"
LIBRARY = ROOT / "lib" / f"vela_sky130_fd_sc_hd__{CORNER}.lib"
KIT_SIGMA = ROOT / "tests" / "cases" / f"kit_sigma_{CORNER}.json"
COMMANDS = ("extract", "char", "offgrid", "crosscheck", "pelgrom", "sensitivity", "montecarlo",
            "validate", "constraint-sigma", "constraint-validate", "check-sigma", "compare", "rebuilt",
            "lib", "spot", "step", "budget", "builds", "build")


def vela(*words):
    return subprocess.run([sys.executable, "-m", "vela.cli", *map(str, words)], cwd=ROOT,
                          capture_output=True, text=True)


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


# help


def test_help_of_vela():
    done = vela("--help")
    assert done.returncode == 0, done.stderr
    assert done.stdout.startswith("usage: vela")
    for name in COMMANDS:
        assert name in done.stdout


@pytest.mark.parametrize("name", COMMANDS)
def test_help_of_every_command(name, capsys):
    with pytest.raises(SystemExit) as raised:
        cli.main([name, "--help"])
    printed = capsys.readouterr()
    assert raised.value.code == 0
    assert printed.out.startswith(f"usage: vela {name}")
    assert printed.err == ""


# user errors


def user_error_cases(folder):
    garbled, unknown, missing = folder / "garbled.txt", folder / "unknown.txt", folder / "missing.txt"
    return {
        "no described cell": ("char", "--cells", folder / "undescribed.txt"),
        "missing cell list": ("char", "--cells", missing),
        "missing cell list of extract": ("extract", "--cells", missing),
        "garbled cell list": ("char", "--cells", garbled),
        "garbled run cells": ("validate", "--cells", CELLS, "--run-cells", garbled),
        "unknown cell": ("char", "--cells", unknown),
        "unknown cell of pelgrom": ("pelgrom", "--seed", 1, "--cell", "sky130_fd_sc_hd__nokit_1"),
        "unknown corner": ("char", "--cells", CELLS, "--corner", "nokit_025C_1v80"),
        "unknown corner of lib": ("lib", "-i", folder, "--corner", "nokit_025C_1v80"),
        "unknown corner of pelgrom": ("pelgrom", "--seed", 1, "--corner", "nokit_025C_1v80"),
        "missing fit": ("char", "--cells", CELLS, "--sigma", "sens", "--fit", folder / "nokit.json"),
        "missing kit sigmas": ("char", "--cells", CELLS, "--sigma", "sens", "--sigma", "mc",
                               "--fit", garbled, "--kit-sigma", folder / "nokit.json"),
        "missing fit of sensitivity": ("sensitivity", "--cells", CELLS, "--fit", folder / "nokit.json"),
        "missing results": ("montecarlo", "--cells", CELLS, "-i", folder / "out", "--kit-sigma", KIT_SIGMA),
        "garbled kit sigmas": ("validate", "--cells", CELLS, "--kit-sigma", garbled),
        "missing input folder": ("lib", "-i", folder / "out"),
        "missing library": ("check-sigma", folder / "nokit.lib"),
        "missing committed library": ("rebuilt", folder / "a.lib", folder / "b.lib"),
        "missing grid file": ("pelgrom", "--seed", 1, "--grid-file", folder / "grid.txt"),
        "missing validation results": ("compare", folder / "out", "--against", "mc"),
        "missing library of crosscheck": ("crosscheck", "-i", folder / "crosscheck", "--cells", CELLS,
                                          "--library", folder / "nokit.lib"),
        "mc without sens": ("char", "--cells", CELLS, "--sigma", "mc"),
        "unknown sigma": ("char", "--cells", CELLS, "--sigma", "nokit"),
        "unknown command": ("nokit",),
    }


@pytest.fixture(scope="module")
def user_errors(tmp_path_factory):
    """Every case run at once, each in its own process, for its exit status and stderr."""
    folder = tmp_path_factory.mktemp("user_errors")
    write(folder / "garbled.txt", f"{CELL}\nnot a cell name\n")
    write(folder / "unknown.txt", "sky130_fd_sc_hd__nokit_1\n")
    write(folder / "undescribed.txt", f"{UNDESCRIBED}\n")
    (folder / "crosscheck" / CORNER).mkdir(parents=True)
    started = {case: subprocess.Popen([sys.executable, "-m", "vela.cli", *map(str, words)], cwd=ROOT,
                                      stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
               for case, words in user_error_cases(folder).items()}
    done = {}
    for case, process in started.items():
        _, stderr = process.communicate(timeout=300)
        done[case] = (process.returncode, stderr)
    return done


@pytest.mark.parametrize("case", sorted(user_error_cases(Path("unused"))))
def test_user_error_is_one_line_with_status_2(user_errors, case):
    status, stderr = user_errors[case]
    assert status == 2, stderr
    assert "Traceback" not in stderr
    assert len(stderr.splitlines()) == 1, stderr
    assert stderr.startswith("vela")


def test_unknown_cell_is_named(user_errors):
    assert "unknown cell sky130_fd_sc_hd__nokit_1" in user_errors["unknown cell"][1]


def test_unknown_corner_is_named(user_errors):
    assert "unknown corner 'nokit_025C_1v80'" in user_errors["unknown corner"][1]


def test_missing_file_is_named(user_errors):
    assert "nokit.json missing" in user_errors["missing fit"][1]


def test_missing_library_of_crosscheck_is_named(user_errors):
    assert "nokit.lib missing" in user_errors["missing library of crosscheck"][1]


def test_results_are_checked_after_the_kit_sigmas(user_errors):
    assert "run vela char first" in user_errors["missing results"][1]


def test_garbled_kit_sigmas_are_named(user_errors):
    assert "garbled.txt: not JSON" in user_errors["garbled kit sigmas"][1]


def test_list_without_described_cell_is_named(user_errors):
    stderr = user_errors["no described cell"][1]
    assert "no cell of" in stderr and "undescribed.txt" in stderr


# vela char with the heavy steps stubbed


def described_cell_group():
    """The dfxtp_1 group of the committed library, which holds sigma tables."""
    lines = LIBRARY.read_text().splitlines()
    first = next(index for index, line in enumerate(lines) if line.strip() == f'cell ("{CELL}") {{')
    indent = lines[first][:len(lines[first]) - len(lines[first].lstrip())]
    last = next(index for index in range(first + 1, len(lines)) if lines[index] == indent + "}")
    return "\n".join(lines[first:last + 1]) + "\n"


@pytest.fixture
def stubbed_char(tmp_path, monkeypatch):
    """vela char over dfxtp_1 and an undescribed cell, with every simulation replaced."""
    cells = write(tmp_path / "cells" / "cells.txt", f"{CELL}\n{UNDESCRIBED}\n")
    shutil.copy(ROOT / "cells" / f"{CELL}.toml", cells.parent)
    extracted = tmp_path / "extracted"
    for cell in (CELL, UNDESCRIBED):
        write(extracted / f"{cell}.spice", "* stub\n")
    fit = write(tmp_path / "fit.json", "{}\n")
    calls = []

    def context(kit, corner_name, cell, netlist, jobs, description=None):
        return SimpleNamespace(cell=cell, corner=SimpleNamespace(name=corner_name))

    def nominal_step(kit, ctx, out):
        calls.append(("nominal", ctx.cell))
        out.mkdir(parents=True, exist_ok=True)
        (out / f"{ctx.cell}.lib").write_text("cell (\"%s\") {\n}\n" % ctx.cell)
        return {"cell": ctx.cell}

    def sensitivity_step(kit, ctx, result, fit, folder, *rest):
        calls.append(("sensitivity", ctx.cell))
        (folder / f"{ctx.cell}.lib").write_text(described_cell_group())

    def constraint_sigma_step(ctx, result, fit, folder, points, against=None):
        calls.append(("constraint sigma", ctx.cell, points))

    monkeypatch.setattr(cli, "EXTRACTED", extracted)
    monkeypatch.setattr(cli, "context", context)
    monkeypatch.setattr(cli, "nominal_step", nominal_step)
    monkeypatch.setattr(cli, "sensitivity_step", sensitivity_step)
    monkeypatch.setattr(cli, "constraint_sigma_step", constraint_sigma_step)
    monkeypatch.setattr(cli, "read_fit", lambda path, corner_name: {"synthetic": False})
    words = ["--build", str(tmp_path / "build"), "char", "--cells", str(cells), "--fit", str(fit),
             "-o", str(tmp_path / "out")]
    return SimpleNamespace(words=words, calls=calls, out=tmp_path / "out" / CORNER)


def test_sensitivity_alone_writes_no_sigma_table_and_says_why(stubbed_char, capsys):
    assert "ocv_sigma" in described_cell_group()
    assert cli.main(stubbed_char.words + ["--sigma", "sens"]) == 0
    printed = capsys.readouterr()
    assert stubbed_char.calls == [("nominal", CELL), ("sensitivity", CELL),
                                  ("constraint sigma", CELL, "subgrid")]
    reasons = [line for line in printed.out.splitlines() if "no sigma table" in line]
    assert len(reasons) == 1
    assert "passing validation rows" in reasons[0] and "--sigma mc" in reasons[0]
    written = (stubbed_char.out / f"{CELL}.lib").read_text()
    assert "ocv_sigma" not in written and "cell_rise" in written


def test_undescribed_cell_is_named_and_the_others_written(stubbed_char, capsys):
    assert cli.main(stubbed_char.words) == 0
    printed = capsys.readouterr()
    named = [line for line in printed.err.splitlines() if UNDESCRIBED in line]
    assert len(named) == 1 and "not characterised" in named[0]
    assert (stubbed_char.out / f"{CELL}.lib").is_file()
    assert not (stubbed_char.out / f"{UNDESCRIBED}.lib").exists()


def test_failed_run_in_char_is_one_line_with_status_1(stubbed_char, tmp_path, monkeypatch, capsys):
    deck = "* failing\nvin in 0 1.8\nr0 in 0 1k\n.control\nop\nprint v(in)\n.endc\n.end\n"

    def nominal_step(kit, ctx, out):
        return run_job(Job("nominal", deck, ["delay"]), tmp_path / "build")

    monkeypatch.setattr(cli, "nominal_step", nominal_step)
    assert cli.main(stubbed_char.words) == 1
    lines = capsys.readouterr().err.splitlines()
    failed = [line for line in lines if "results missing" in line]
    assert len(failed) == 1
    assert "deck.sp" in failed[0] and "run folder" in failed[0]


# ngspice runs


def test_failed_run_names_deck_and_run_folder(tmp_path):
    deck = "* failing\nvin in 0 1.8\nr0 in 0 1k\nX1 in 0 nosuchmodel\n.control\nop\n.endc\n.end\n"
    with pytest.raises(SpiceError) as raised:
        run_job(Job("failing", deck, ["out"]), tmp_path / "build")
    message = str(raised.value)
    runs = sorted((tmp_path / "build" / "runs").iterdir())
    assert len(runs) == 1
    assert f"deck {runs[0] / 'deck.sp'}" in message and f"run folder {runs[0]}" in message
    assert "\n" not in message


def test_missing_result_names_deck_and_run_folder(tmp_path):
    deck = "* quiet\nvin in 0 1.8\nr0 in 0 1k\n.control\nop\nprint v(in)\n.endc\n.end\n"
    with pytest.raises(SpiceError, match="results missing: out") as raised:
        run_job(Job("quiet", deck, ["out"]), tmp_path / "build")
    runs = sorted((tmp_path / "build" / "runs").iterdir())
    assert f"deck {runs[0] / 'deck.sp'}" in str(raised.value)
    assert f"run folder {runs[0]}" in str(raised.value)


def divider_jobs(folder, count):
    jobs = []
    for index in range(count):
        netlist = write(folder / f"net{index}" / "divider.spice", f"r1 in out 1k\nr2 out 0 {index + 1}k\n")
        jobs.append(Job(f"divider-{index}", f"* divider\n.include {netlist}\nvin in 0 1.8\n.control\n"
                        f"set numdgt=12\nop\nlet vela_out = v(out)\nprint vela_out\n.endc\n.end\n",
                        ["out"]))
    return jobs


@pytest.mark.parametrize("workers", [1, 2])
def test_progress_counts_runs_and_keeps_order(tmp_path, capsys, workers):
    jobs = divider_jobs(tmp_path, 8)
    results = run_jobs(jobs, tmp_path / "build", workers=workers)
    expected = [1.8 * (index + 1) / (index + 2) for index in range(8)]
    assert [result["out"] for result in results] == pytest.approx(expected, rel=1e-9)
    lines = capsys.readouterr().err.splitlines()
    assert lines == [f"divider: {done} of 8 ngspice runs done" for done in (2, 4, 6, 8)]


def test_small_batch_prints_no_progress(tmp_path, capsys):
    run_jobs(divider_jobs(tmp_path, spice.PROGRESS_RUNS - 1), tmp_path / "build", workers=2)
    assert capsys.readouterr().err == ""
