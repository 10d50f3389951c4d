import json
import shutil
from pathlib import Path
from types import SimpleNamespace

import pytest

from vela import cli, spice
from vela.cells import read_cell_list
from vela.checks import validation
from vela.extract import extract
from vela.kit import Kit
from vela.netlist import read_subcircuit
from vela.variation.montecarlo import estimator
from vela.variation.montecarlo.estimator import KitSigmaError

ROOT = Path(__file__).parents[1]
CASES = ROOT / "tests" / "cases"
CORNER = "tt_025C_1v80"
COVERING = CASES / f"kit_sigma_{CORNER}.json"
CELL = "sky130_fd_sc_hd__dfxtp_1"
RESET_CELL = "sky130_fd_sc_hd__dfrtp_4"
GATE_CELL = "sky130_fd_sc_hd__dlclkp_2"
SPECIAL = "sky130_fd_pr__special_nfet_01v8"
HVT = "sky130_fd_pr__pfet_01v8_hvt"
SIX = read_cell_list(ROOT / "cells" / "seq6.txt")


class NgspiceStarted(Exception):
    pass


@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    folder = tmp_path_factory.mktemp("extracted")
    extract(Kit(), SIX, out=folder)
    return folder


@pytest.fixture
def no_runs(monkeypatch):
    """Every way into ngspice raises, and each attempt is counted."""
    started = []

    def refuse(*words, **options):
        started.append(words)
        raise NgspiceStarted("an ngspice run was started")

    for name in ("run_jobs", "run_job", "run_ngspice"):
        monkeypatch.setattr(spice, name, refuse)
    return started


def covering():
    return json.loads(COVERING.read_text())


def without(device, w):
    data = covering()
    data["rows"] = [row for row in data["rows"] if (row["device"], row["w"]) != (device, w)]
    return data


def write(path, data):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(data if isinstance(data, str) else json.dumps(data))
    return path


def netlists_of(folder, cells):
    return {cell: folder / f"{cell}.spice" for cell in cells}


def transistors(folder, cell, model, w):
    table = read_subcircuit(folder / f"{cell}.spice", cell).devices
    return [row.name for row in table.itertuples() if row.model == model and round(row.w, 6) == w]


# coverage of the cells' transistors


def test_covering_file_passes(extracted):
    table = estimator.read_kit_sigmas(COVERING, CORNER)
    count = sum(len(read_subcircuit(extracted / f"{cell}.spice", cell).devices) for cell in SIX)
    assert estimator.check_coverage(table, netlists_of(extracted, SIX)) == count


def test_missing_geometry_names_the_first_cell_device_and_the_others(tmp_path, extracted):
    table = estimator.read_kit_sigmas(write(tmp_path / "kit.json", without(SPECIAL, 0.36)), CORNER)
    first = transistors(extracted, CELL, SPECIAL, 0.36)[0]
    others = sum(len(transistors(extracted, cell, SPECIAL, 0.36)) for cell in SIX) - 1
    with pytest.raises(KitSigmaError) as raised:
        estimator.check_coverage(table, netlists_of(extracted, SIX))
    assert str(raised.value) == (f"no kit sigma for {CELL} {first}, {SPECIAL} at 0.36/0.15 nf=1, "
                                 f"nor for {others} more transistors (1 geometry in all)")


def test_geometry_of_one_cell_alone_is_found(tmp_path, extracted):
    table = estimator.read_kit_sigmas(write(tmp_path / "kit.json", without(SPECIAL, 0.39)), CORNER)
    estimator.check_coverage(table, netlists_of(extracted, SIX[:5]))
    with pytest.raises(KitSigmaError, match=f"^no kit sigma for {GATE_CELL} .* at 0.39/0.15 nf=1$"):
        estimator.check_coverage(table, netlists_of(extracted, SIX))


@pytest.mark.parametrize("w, covered", [(0.3600004, True), (0.360001, False)])
def test_width_just_past_the_rounding_is_missing(tmp_path, extracted, w, covered):
    data = covering()
    for row in data["rows"]:
        if (row["device"], row["w"]) == (SPECIAL, 0.36):
            row["w"] = w
    table = estimator.read_kit_sigmas(write(tmp_path / "kit.json", data), CORNER)
    if covered:
        estimator.check_coverage(table, netlists_of(extracted, [CELL]))
        return
    with pytest.raises(KitSigmaError, match="at 0.36/0.15 nf=1"):
        estimator.check_coverage(table, netlists_of(extracted, [CELL]))


def test_missing_term_is_named(tmp_path, extracted):
    data = covering()
    for row in data["rows"]:
        if (row["device"], row["w"]) == (SPECIAL, 0.36):
            del row["sigma_toxe"], row["sigma_toxe_error"]
    table = estimator.read_kit_sigmas(write(tmp_path / "kit.json", data), CORNER)
    with pytest.raises(KitSigmaError, match=f"^no kit sigma of toxe for {CELL} .*{SPECIAL} at 0.36/0.15"):
        estimator.check_coverage(table, netlists_of(extracted, [CELL]))


# the commands refuse before any run


@pytest.fixture
def commands(tmp_path, extracted, monkeypatch, no_runs):
    """A one-cell list beside its description, the locked list's netlists and the committed fit."""
    monkeypatch.chdir(ROOT)
    monkeypatch.setattr(cli, "EXTRACTED", extracted)
    cells = write(tmp_path / "cells" / "one.txt", f"{CELL}\n")
    shutil.copy(ROOT / "cells" / f"{CELL}.toml", cells.parent)
    fit = ROOT / "reports" / "pelgrom" / CORNER / "fit.json"
    out = tmp_path / "out"
    words = {
        "char": ["char", "--cells", cells, "--sigma", "sens", "--sigma", "mc", "--fit", fit, "-o", out],
        "montecarlo": ["montecarlo", "--cells", cells, "-i", out],
        "validate": ["validate", "--cells", cells, "-i", out],
        "constraint-validate": ["constraint-validate", "--cells", cells, "-i", out],
        "removal point": ["constraint-validate", "--point", f"{RESET_CELL}:removal_rising:0,0", "-i", out],
    }
    return SimpleNamespace(folder=tmp_path, words=words, started=no_runs)


def run(words, kit_sigma, capsys):
    status = cli.main([str(word) for word in words] + ["--kit-sigma", str(kit_sigma)])
    return status, capsys.readouterr().err


@pytest.mark.parametrize("name", ["char", "montecarlo", "validate", "constraint-validate"])
def test_missing_device_fails_before_any_run(commands, capsys, name):
    kit_sigma = write(commands.folder / "kit.json", without(HVT, 0.75))
    status, stderr = run(commands.words[name], kit_sigma, capsys)
    assert status == 2 and len(stderr.splitlines()) == 1, stderr
    assert stderr.startswith(f"vela {commands.words[name][0]}: {kit_sigma}: no kit sigma for {CELL} ")
    assert f"{HVT} at 0.75/0.15 nf=1" in stderr
    assert commands.started == []


def test_point_cell_is_covered_too(commands, capsys):
    kit_sigma = write(commands.folder / "kit.json", without(HVT, 0.84))
    status, stderr = run(commands.words["constraint-validate"], kit_sigma, capsys)
    assert status == 2 and "no kit sigma" not in stderr, stderr
    status, stderr = run(commands.words["removal point"], kit_sigma, capsys)
    assert status == 2 and len(stderr.splitlines()) == 1, stderr
    assert f"no kit sigma for {RESET_CELL} " in stderr and f"{HVT} at 0.84/0.15 nf=1" in stderr
    assert commands.started == []


GARBLED = {
    "missing": None,
    "not JSON": '{"corner": "tt_025C_1v80", "rows": [',
    "not text": b"\xff\xfe\x00kit",
    "a list at the top": "[]",
    "rows not a list": '{"corner": "tt_025C_1v80", "rows": 5}',
    "no rows": '{"corner": "tt_025C_1v80", "rows": []}',
    "another corner": json.dumps(dict(covering(), corner="ss_100C_1v60")),
    "a row without its width": json.dumps(dict(covering(), rows=[
        {key: value for key, value in row.items() if key != "w"} for row in covering()["rows"]])),
    "a sigma as text": json.dumps(dict(covering(), rows=[
        dict(row, sigma_delvto="0.05") if "sigma_delvto" in row else row for row in covering()["rows"]])),
    "just under 10000 instances": json.dumps(dict(covering(), rows=[
        dict(row, count=9999) for row in covering()["rows"]])),
}


@pytest.mark.parametrize("name", ["char", "validate"])
@pytest.mark.parametrize("case", sorted(GARBLED))
def test_garbled_or_missing_file_is_one_line_with_status_2(commands, capsys, name, case):
    kit_sigma = commands.folder / "kit.json"
    content = GARBLED[case]
    if isinstance(content, bytes):
        kit_sigma.write_bytes(content)
    elif content is not None:
        kit_sigma.write_text(content)
    status, stderr = run(commands.words[name], kit_sigma, capsys)
    assert status == 2 and len(stderr.splitlines()) == 1, stderr
    assert stderr.startswith(f"vela {name}: ") and "kit.json" in stderr and "Traceback" not in stderr
    assert commands.started == []


def test_covering_file_lets_the_step_commands_go_on(commands, capsys):
    for name in ("montecarlo", "validate", "constraint-validate"):
        status, stderr = run(commands.words[name], COVERING, capsys)
        assert status == 2 and "run vela char first" in stderr, stderr
    assert commands.started == []


# levels over the locked set


@pytest.fixture
def stubbed_char(commands, monkeypatch):
    """vela char with every simulation replaced, recording the levels handed to the checks."""
    levels = []

    def nominal_step(kit, ctx, out):
        out.mkdir(parents=True, exist_ok=True)
        (out / f"{ctx.cell}.lib").write_text(f'cell ("{ctx.cell}") {{\n}}\n')
        return {"cell": ctx.cell}

    def validate_corner(kit, corner_name, cells, cells_folder, folder, kit_path, tests, order_count, *rest):
        levels.append(("delays", tests, validation.order_threshold(order_count)))
        return [], []

    def constraint_validate_step(ctx, result, folder, kit_sigmas, tests, threshold, *rest):
        levels.append(("constraints", tests, threshold))
        return [], None

    monkeypatch.setattr(cli, "context", lambda kit, corner_name, cell, *rest: SimpleNamespace(cell=cell))
    monkeypatch.setattr(cli, "read_fit", lambda path, corner_name: {"synthetic": False})
    monkeypatch.setattr(cli, "nominal_step", nominal_step)
    monkeypatch.setattr(cli, "sensitivity_step", lambda *words: None)
    monkeypatch.setattr(cli, "constraint_sigma_step", lambda *words: None)
    monkeypatch.setattr(cli, "montecarlo_step", lambda *words: None)
    monkeypatch.setattr(cli, "validate_corner", validate_corner)
    monkeypatch.setattr(cli, "constraint_validate_step", constraint_validate_step)
    monkeypatch.setattr(validation, "read_rows", lambda path: {})
    return SimpleNamespace(levels=levels, commands=commands)


def levels_of(stubbed, cells_path, capsys):
    stubbed.levels.clear()
    words = list(stubbed.commands.words["char"])
    words[words.index("--cells") + 1] = cells_path
    status, stderr = run(words, COVERING, capsys)
    assert status == 0, stderr
    return list(stubbed.levels)


def test_one_cell_build_has_the_levels_of_a_six_cell_build(stubbed_char, extracted, capsys):
    one = stubbed_char.commands.folder / "cells" / "one.txt"
    six = write(one.parent / "six.txt", "\n".join(SIX) + "\n")
    shutil.copy(ROOT / "cells" / f"{RESET_CELL}.toml", one.parent)
    single, whole = levels_of(stubbed_char, one, capsys), levels_of(stubbed_char, six, capsys)
    assert len(single) == 2 and len(whole) == 3

    # every check of both builds divides the level over the locked cells at the locked corners
    tests, order_count = cli.run_tests(str(ROOT / "cells" / "seq6.txt"), extracted)
    expected = (tests, validation.order_threshold(order_count))
    assert {levels[1:] for levels in single + whole} == {expected}
    assert estimator.variance_bounds(200, 10000, single[0][1]) == estimator.variance_bounds(200, 10000, tests)
    assert stubbed_char.commands.started == []


@pytest.mark.parametrize("name", ["validate", "constraint-validate"])
def test_step_commands_divide_over_the_locked_cells(name):
    arguments = cli.parser_of_commands().parse_args([name, "--cells", "cells/sample.txt"])
    assert arguments.run_cells == cli.RUN_CELLS == "cells/seq6.txt"
