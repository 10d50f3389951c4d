import argparse
import copy
import json
import math
import subprocess
from pathlib import Path

import numpy as np
import pandas as pd
import pytest

from vela import cli, spice
from vela.context import CharacterisationError, Context
from vela.extract import extract
from vela.kit import Kit, corner, trimmed_models
from vela.cells import describe
from vela.liberty import points as sigma_points
from vela.liberty import readback, writer
from vela.liberty.header import read_header
from vela.measure import common
from vela.measure import delay
from vela.netlist import read_subcircuit
from vela.spice import Job
from vela.variation import transistors
from vela.variation.sensitivity import delay as delay_sensitivity
from vela.variation.transistors import SensitivityError

CASES = Path(__file__).parent / "cases"
FIT = CASES / "sensitivity_fit_synthetic.json"
PROBE = CASES / "sensitivity_probe.spice"
CELL = "sky130_fd_sc_hd__dfxtp_1"
CORNERS = ("tt_025C_1v80", "ss_100C_1v60")
THRESHOLD_BOUND = 0.03


@pytest.fixture(scope="module")
def kit():
    return Kit()


@pytest.fixture(scope="module")
def fit():
    return transistors.read_fit(FIT, "tt_025C_1v80")


@pytest.fixture(scope="module")
def extracted(kit, tmp_path_factory):
    return extract(kit, [CELL], out=tmp_path_factory.mktemp("extracted"))[CELL]


def kit_nfet_sigma(w, l):
    """The kit's nfet_01v8 mismatch expression in models_fet.spice, as a hand calculation."""
    return (3.356e-3 / math.sqrt(l * w) * (0.008 * 8 / l + 0.992) * (0.035 * 7 / w + 0.965)
            * (0.001 * 56 / (w * l) + 0.999))


def write_fit(path, data):
    path.write_text(json.dumps(data))
    return path


# the fit file


def test_fit_layouts(tmp_path):
    terms = {"A_vt": 5e-3, "a": 0.0, "b": 0.0, "c": 0.0}
    flat = write_fit(tmp_path / "flat.json", {"corner": "tt_025C_1v80",
                                              "devices": {"sky130_fd_pr__pfet_01v8_hvt": terms}})
    nested = write_fit(tmp_path / "nested.json", {"corners": {"tt_025C_1v80": {
        "devices": {"sky130_fd_pr__pfet_01v8_hvt": terms}}}})
    for path in (flat, nested):
        read = transistors.read_fit(path, "tt_025C_1v80")
        assert read["models"]["sky130_fd_pr__pfet_01v8_hvt"]["a_vt"] == 5e-3
        assert read["synthetic"] is False


def test_pelgrom_layout(tmp_path):
    folder = tmp_path / "tt_025C_1v80"
    folder.mkdir()
    data = {"sky130_fd_pr__nfet_01v8": {
                "threshold": {"names": ["A", "a", "b", "c"], "values": [3.2e-3, 0.05, 0.25, 0.07]},
                "delvto": {"names": ["A", "a", "b", "c"], "values": [3.1e-3, 0.05, 0.25, 0.06]}},
            "sky130_fd_pr__pfet_01v8_hvt": {"names": ["A"], "values": [5.8e-3], "covariance": [[0]]},
            "sky130_fd_pr__special_nfet_01v8": {"threshold": {"names": ["A"], "values": [6e-3]},
                                                "delvto": None}}
    path = write_fit(folder / "fit.json", data)
    read = transistors.read_fit(path, "tt_025C_1v80")
    assert read["models"]["sky130_fd_pr__nfet_01v8"] == {"a_vt": 3.2e-3, "a": 0.05, "b": 0.25, "c": 0.07}
    assert read["models"]["sky130_fd_pr__pfet_01v8_hvt"] == {"a_vt": 5.8e-3, "a": 0.0, "b": 0.0, "c": 0.0}
    assert read["delvto"] == {"sky130_fd_pr__nfet_01v8": {"a_vt": 3.1e-3, "a": 0.05, "b": 0.25, "c": 0.06}}
    with pytest.raises(SensitivityError, match="folder"):
        transistors.read_fit(path, "ss_100C_1v60")
    data["sky130_fd_pr__nfet_01v8"]["delvto"]["values"] = [3.2e-3, 0.05]
    with pytest.raises(SensitivityError, match="2 values"):
        transistors.read_fit(write_fit(folder / "fit.json", data), "tt_025C_1v80")


@pytest.mark.parametrize("difference, passes", [(0.029, True), (-0.029, True), (0.031, False),
                                                (-0.031, False)])
def test_delvto_check_limits(difference, passes):
    terms = {"a_vt": 5e-3, "a": 0.0, "b": 0.0, "c": 0.0}
    fit = {"delvto": {"sky130_fd_pr__pfet_01v8_hvt": terms}}
    drawn = transistors.fitted_sigma(terms, 0.42, 0.15)
    gain = 0.9
    parameter = transistors.Parameter(0, "X0", "sky130_fd_pr__pfet_01v8_hvt", 0.42, 0.15, 1, "delvto",
                                      sigma=drawn * (1 + difference) * gain, gain=gain)
    if passes:
        (row,) = transistors.delvto_check([parameter], fit).values()
        assert row["difference"] == pytest.approx(difference)
    else:
        with pytest.raises(SensitivityError, match="delvto fit"):
            transistors.delvto_check([parameter], fit)


def test_synthetic_fit_flagged(fit):
    assert fit["synthetic"] is True


@pytest.mark.parametrize("change, message", [
    ("missing corner", "no fit for corner"),
    ("missing term", "no c"),
    ("text term", "not a number"),
    ("nan term", "not a number"),
    ("negative a_vt", "must be positive"),
    ("not json", "not JSON"),
    ("missing file", "missing"),
])
def test_garbled_fit_refused(tmp_path, change, message):
    terms = {"a_vt": 5e-3, "a": 0.0, "b": 0.0, "c": 0.0}
    data = {"corners": {"tt_025C_1v80": {"sky130_fd_pr__pfet_01v8_hvt": terms}}}
    path = tmp_path / "fit.json"
    if change == "missing corner":
        data["corners"] = {"ss_100C_1v60": data["corners"]["tt_025C_1v80"]}
    elif change == "missing term":
        del terms["c"]
    elif change == "text term":
        terms["b"] = "0.2"
    elif change == "nan term":
        terms["a"] = float("nan")
    elif change == "negative a_vt":
        terms["a_vt"] = -5e-3
    write_fit(path, data)
    if change == "not json":
        path.write_text("{corners: ")
    elif change == "missing file":
        path = tmp_path / "none.json"
    with pytest.raises(SensitivityError, match=message):
        transistors.read_fit(path, "tt_025C_1v80")


# device sigmas


def test_fitted_sigma_by_hand(fit):
    terms = fit["models"]["sky130_fd_pr__nfet_01v8"]
    for w, l in ((0.42, 0.15), (0.65, 0.15), (1.0, 0.5)):
        assert transistors.fitted_sigma(terms, w, l) == pytest.approx(kit_nfet_sigma(w, l), rel=1e-4)


def test_device_sigmas_of_table(kit, extracted, fit):
    table = read_subcircuit(extracted, CELL).devices
    table = table[table["model"] != "sky130_fd_pr__special_nfet_01v8"]
    sigmas = transistors.device_sigmas(table, fit)
    first = table.iloc[0]
    assert first["name"] == "X0" and first["w"] == 0.65
    assert sigmas[0] == pytest.approx(kit_nfet_sigma(0.65, 0.15), rel=1e-4)
    hvt = list(table["model"]).index("sky130_fd_pr__pfet_01v8_hvt")
    w, l = table.iloc[hvt][["w", "l"]]
    assert sigmas[hvt] == pytest.approx(5.5e-3 / math.sqrt(w * l))


@pytest.mark.parametrize("scale, passes", [(0.98, False), (1.02, True)])
def test_plausible_sigma_limit(tmp_path, scale, passes):
    """A sigma just below the lower limit fails and one just above it passes."""
    low = transistors.PLAUSIBLE_SIGMA[0]
    w, l = 1.0, 1.0
    path = write_fit(tmp_path / "fit.json", {"corner": "tt_025C_1v80", "devices": {
        "sky130_fd_pr__nfet_01v8": {"a_vt": low * scale, "a": 0, "b": 0, "c": 0}}})
    table = pd.DataFrame([{"name": "X0", "model": "sky130_fd_pr__nfet_01v8", "w": w, "l": l}])
    fit = transistors.read_fit(path, "tt_025C_1v80")
    if passes:
        assert transistors.device_sigmas(table, fit)[0] == pytest.approx(low * scale)
    else:
        with pytest.raises(SensitivityError, match="units"):
            transistors.device_sigmas(table, fit)


def test_fit_in_millivolts_refused(tmp_path, kit, extracted):
    path = write_fit(tmp_path / "fit.json", {"corner": "tt_025C_1v80", "devices": {
        model: {"a_vt": 5.5, "a": 0, "b": 0, "c": 0} for model in transistors.DELVTO_MODELS}})
    with pytest.raises(SensitivityError, match="units"):
        transistors.cell_parameters(kit, "tt_025C_1v80", extracted, CELL,
                                    transistors.read_fit(path, "tt_025C_1v80"))


def test_special_sigmas_by_hand(kit):
    card, terms = transistors.special_sigmas(kit, "tt_025C_1v80", 0.36, 0.15)
    area = math.sqrt(0.36 * 0.15)
    assert card == "sky130_fd_pr__special_nfet_01v8__model.1"
    assert terms["vth0"] == pytest.approx(3.356e-3 / area)
    assert terms["voff"] == pytest.approx(0.007 / area)
    assert terms["toxe"] == pytest.approx(4.148e-9 * 3.443e-3 / area)


def test_special_sigmas_other_bin(kit):
    card, terms = transistors.special_sigmas(kit, "ss_100C_1v60", 0.39, 0.15)
    assert card == "sky130_fd_pr__special_nfet_01v8__model.0"
    assert terms["vth0"] == pytest.approx(3.356e-3 / math.sqrt(0.39 * 0.15))


def test_special_outside_bins_refused(kit):
    with pytest.raises(SensitivityError, match="outside its model bins"):
        transistors.special_sigmas(kit, "tt_025C_1v80", 0.5, 0.15)


@pytest.mark.parametrize("expression", ["__import__('os')", "l.real", "lw * 2", "w ** 2"])
def test_kit_expression_refused(expression):
    with pytest.raises(SensitivityError):
        transistors.evaluate(expression, {"l": 0.15, "w": 0.36}, "test")


def test_cell_parameters(kit, extracted, fit):
    parameters = transistors.cell_parameters(kit, "tt_025C_1v80", extracted, CELL, fit)
    terms = [parameter.term for parameter in parameters]
    assert len(parameters) == 32
    assert terms.count("delvto") == 20
    assert terms.count("vth0") == terms.count("voff") == terms.count("toxe") == 4
    assert [parameter.index for parameter in parameters] == list(range(32))
    first = parameters[0]
    assert first.query == "@m.xdut.x0.msky130_fd_pr__nfet_01v8[delvto]"
    special = next(parameter for parameter in parameters if parameter.term == "voff")
    assert special.query == f"@xdut.{special.device.lower()}:sky130_fd_pr__special_nfet_01v8__model.1[voff]"


def test_shift_reads_then_adds(kit, extracted, fit):
    parameters = transistors.cell_parameters(kit, "tt_025C_1v80", extracted, CELL, fit)
    delvto, vth0 = parameters[0], parameters[1]
    assert delvto.shift_lines(-1) == [
        f"alter @m.xdut.x0.msky130_fd_pr__nfet_01v8[delvto] = vela_nominal_0 + "
        f"({spice.number(-delvto.sigma)})"]
    assert delvto.restore_lines() == ["alter @m.xdut.x0.msky130_fd_pr__nfet_01v8[delvto] = vela_nominal_0"]
    assert vth0.shift_lines(1) == [
        f"altermod xdut.x1:sky130_fd_pr__special_nfet_01v8__model.1 vth0 = vela_nominal_1 + "
        f"({spice.number(vth0.sigma)})"]


@pytest.mark.parametrize("case, message", [
    ("sensitivity_unknown_model.spice", "pfet_01v8_lvt"),
    ("sensitivity_plain_mosfet.spice", "M0"),
])
def test_netlist_without_parameters_refused(kit, fit, case, message):
    cell = {"sensitivity_unknown_model.spice": "sensitivity_unknown",
            "sensitivity_plain_mosfet.spice": "sensitivity_plain"}[case]
    with pytest.raises(SensitivityError, match=message):
        transistors.cell_parameters(kit, "tt_025C_1v80", CASES / case, cell, fit)


def test_model_without_fit_refused(kit, extracted, tmp_path):
    path = write_fit(tmp_path / "fit.json", {"corner": "tt_025C_1v80", "devices": {
        "sky130_fd_pr__nfet_01v8": {"a_vt": 3.2e-3, "a": 0, "b": 0, "c": 0}}})
    with pytest.raises(SensitivityError, match="pfet_01v8_hvt"):
        transistors.cell_parameters(kit, "tt_025C_1v80", extracted, CELL,
                                    transistors.read_fit(path, "tt_025C_1v80"))


# checks of the runs


def split_of(closing_change=0.0):
    values = np.arange(6.0).reshape(2, 3) * 1e-12 + 1e-10
    closing = values.copy()
    closing[1, 2] += closing_change
    return {"cell_rise": {"nominal": values, "plus": values[None] + 1e-12,
                          "minus": values[None] - 1e-12, "closing": closing}}


def test_restored_run_accepted():
    delay_sensitivity.check_restored(split_of())


@pytest.mark.parametrize("change", [1e-16, -1e-16])
def test_unrestored_run_refused(change):
    with pytest.raises(SensitivityError, match=r"\[1, 2\]"):
        delay_sensitivity.check_restored(split_of(change))


@pytest.mark.parametrize("sensitivity_sigma, passes", [
    (1.349, True), (1.351, False), (0.651, True), (0.649, False), (2.0, False), (4.0, False)])
def test_second_simulation_bound(sensitivity_sigma, passes):
    error, passed = delay_sensitivity.second_check(sensitivity_sigma, 1.0)
    assert passed is passes
    assert error == pytest.approx(sensitivity_sigma - 1)


@pytest.mark.parametrize("monte_carlo", [0.0, float("nan"), -1.0])
def test_second_simulation_without_spread_refused(monte_carlo):
    with pytest.raises(SensitivityError):
        delay_sensitivity.second_check(1.0, monte_carlo)


def test_sample_seeds_fixed_and_distinct():
    seeds = [delay_sensitivity.sample_seed(1, CELL, index) for index in range(100)]
    assert seeds == [delay_sensitivity.sample_seed(1, CELL, index) for index in range(100)]
    assert len(set(seeds)) == 100
    assert delay_sensitivity.sample_seed(2, CELL, 0) != seeds[0]


# Liberty


@pytest.fixture(scope="module")
def result():
    return json.loads((CASES / "dfxtp_1_result.json").read_text())


@pytest.fixture(scope="module")
def header(kit):
    return read_header(kit.liberty("tt_025C_1v80"))


@pytest.fixture(scope="module")
def sigma(result):
    """Early and late tables whose corners all differ, early below late."""
    rows, columns = np.meshgrid(np.arange(7), np.arange(7), indexing="ij")
    base = (3 + rows + 0.37 * columns) * 1e-12
    return {name: {"early": base * (1 + 0.1 * index), "late": base * (1.2 + 0.1 * index)}
            for index, name in enumerate(delay_sensitivity.TABLES)}


def written(path, kit, result, header, sigma, keep_sigma=True):
    area = writer.cell_area(kit.path(f"libs.ref/{kit.library}/lef/{kit.library}.lef"), CELL)
    cell = writer.cell_group(result, header, area, sigma)
    text = writer.library("vela_test", header, [cell.rstrip("\n")], result["slews"], "test library",
                           keep_sigma=keep_sigma)
    path.write_text(text)
    return path


def test_sigma_tables_read_back(tmp_path, kit, result, header, sigma):
    path = written(tmp_path / "sigma.lib", kit, result, header, sigma)
    extra = readback.sigma_tables(result, sigma, header)
    assert len(extra) == 8
    assert readback.compare(path, result, header, extra) == []
    text = path.read_text()
    assert text.count('sigma_type : "early";') == 4
    assert text.count('sigma_type : "late";') == 4


@pytest.mark.parametrize("fault", ["swapped", "variance", "transposed"])
def test_sigma_faults_caught_by_read_back(tmp_path, kit, result, header, sigma, fault):
    path = written(tmp_path / "sigma.lib", kit, result, header, sigma)
    stored = copy.deepcopy(sigma)
    table = stored["cell_fall"]
    if fault == "swapped":
        table["early"], table["late"] = table["late"], table["early"]
    elif fault == "variance":
        table["late"] = np.asarray(table["late"]) ** 2
    else:
        table["early"] = np.asarray(table["early"]).T
    mismatches = readback.compare(path, result, header, readback.sigma_tables(result, stored, header))
    assert mismatches
    assert all("ocv_sigma_cell_fall" in line for line in mismatches)


def test_library_leaves_sigma_out_unless_kept(tmp_path, kit, result, header, sigma):
    path = written(tmp_path / "plain.lib", kit, result, header, sigma, keep_sigma=False)
    nominal_only = written(tmp_path / "nominal.lib", kit, result, header, None)
    assert path.read_text() == nominal_only.read_text()
    assert readback.compare(path, result, header) == []
    with pytest.raises(readback.ReadbackError, match="ocv_sigma_cell_rise"):
        readback.compare(path, result, header, readback.sigma_tables(result, sigma, header))


def test_opensta_reads_sigma(tmp_path, kit, result, header, sigma):
    path = written(tmp_path / "sigma.lib", kit, result, header, sigma)
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {path}\n" f'puts "cells [llength [get_lib_cells */*]]"\n')
    done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)],
                          capture_output=True, text=True, timeout=120)
    output = done.stdout + done.stderr
    assert done.returncode == 0, output
    assert "Warning" not in output and "Error" not in output, output
    assert "cells 1" in output


# command


def arguments(tmp_path, fit_path):
    parser = argparse.ArgumentParser()
    cli.sensitivity_arguments(parser)
    parsed = parser.parse_args(["--cells", str(Path(__file__).parents[1] / "cells" / "seq6.txt"),
                                "-i", str(tmp_path / "out"), "--fit", str(fit_path),
                                "--reports", str(tmp_path / "reports"), "--corner", "tt_025C_1v80"])
    parsed.kit = "sky130A"
    return parsed


def test_command_refuses_synthetic_fit(tmp_path):
    with pytest.raises(SystemExit, match="synthetic"):
        cli.command_sensitivity(arguments(tmp_path, FIT))
    assert not (tmp_path / "out").exists()


def test_command_needs_nominal_result(tmp_path):
    path = write_fit(tmp_path / "fit.json", {"corner": "tt_025C_1v80", "devices": {
        "sky130_fd_pr__nfet_01v8": {"a_vt": 3.2e-3, "a": 0, "b": 0, "c": 0}}})
    with pytest.raises(CharacterisationError, match="run vela char first"):
        cli.command_sensitivity(arguments(tmp_path, path))


# report


def test_report_sections(tmp_path):
    point = json.loads((CASES / "sensitivity_point.json").read_text())
    text = delay_sensitivity.report(point, "vela sensitivity --cells x", "abc1234")
    for heading in ("## Method", "## Runs", "## Screening", "## Early and late at the table corners",
                    "## Largest contributors", "## Second simulation"):
        assert heading in text
    assert "abc1234" in text
    assert text.count("### ") == 4
    assert "nothing is screened" in text


def test_report_lists_dropped_parameters():
    point = json.loads((CASES / "sensitivity_point.json").read_text())
    largest = [0.01] * 32
    largest[3], largest[11] = 2e-4, 3e-5
    point["screening"].update(check_point=[2, 4], largest=largest, candidates=[3, 11], dropped=[3, 11],
                              dropped_share=2.3e-4, check=[
                                  {"table": "cell_rise", "full": {"early": 9e-12, "late": 1.1e-11},
                                   "screened": {"early": 8.99e-12, "late": 1.1e-11}}])
    text = delay_sensitivity.report(point, "vela sensitivity --cells x", "abc1234")
    assert "| X1 | special_nfet_01v8 | toxe | 0.0200% |" in text
    assert "| X9 | pfet_01v8_hvt | delvto | 0.0030% |" in text
    assert "| cell_rise | 9.0000 | 8.9900 | 11.0000 | 11.0000 | 0.111% |" in text
    assert "| every parameter at every point | 66 |" in text


def test_report_names_the_nearest_parameter():
    point = json.loads((CASES / "sensitivity_point.json").read_text())
    largest = [0.01] * 32
    largest[19] = 6e-4
    point["screening"].update(check_point=[2, 4], largest=largest)
    text = delay_sensitivity.report(point, "vela sensitivity --cells x", "abc1234")
    assert "The nearest is X16 voff, whose share reaches 0.0600% in cell_fall at (0, 0)." in text


# screening


def shares_of(small, count=20, changes=()):
    """Shares at five anchors in four tables: the small ones as given, the others even."""
    rest = (1 - sum(small)) / (count - len(small))
    column = np.array(list(small) + [rest] * (count - len(small)))
    shares = {name: np.tile(column[:, None], (1, 5)) for name in delay_sensitivity.TABLES}
    for name, parameter, anchor, value in changes:
        shares[name][-1, anchor] += shares[name][parameter, anchor] - value
        shares[name][parameter, anchor] = value
    return shares


@pytest.mark.parametrize("small, changes, dropped", [
    ([0.000499, 0.000501], (), [0]),
    ([0.000499, 0.000499], [("fall_transition", 1, 3, 0.000501)], [0]),
])
def test_share_limit(small, changes, dropped):
    assert delay_sensitivity.screen(shares_of(small, changes=changes), 20)["dropped"] == dropped


@pytest.mark.parametrize("count, dropped", [(12, list(range(12))), (15, [])])
def test_dropped_total_limit(count, dropped):
    """12 shares of 0.04% add to 0.48% and are dropped; 15 add to 0.6% and are all kept."""
    screened = delay_sensitivity.screen(shares_of([0.0004] * count), 20)
    assert screened["candidates"] == list(range(count))
    assert screened["dropped"] == dropped


@pytest.mark.parametrize("garble", ["nan", "negative", "missing row", "missing value"])
def test_garbled_shares_fail(garble):
    shares = shares_of([0.0001])
    table = shares["cell_fall"]
    if garble == "nan":
        table[0, 2] = np.nan
    elif garble == "negative":
        table[0, 2] = -0.0001
    elif garble == "missing row":
        shares["cell_fall"] = table[1:]
    else:
        shares["cell_fall"] = [list(row) for row in table]
        shares["cell_fall"][0][2] = None
    with pytest.raises(SensitivityError, match="cell_fall"):
        delay_sensitivity.screen(shares, 20)


@pytest.mark.parametrize("full", [{"early": 9e-12, "late": 11e-12}, {"early": 11e-12, "late": 9e-12}])
@pytest.mark.parametrize("kind", ["early", "late"])
@pytest.mark.parametrize("ratio, passes", [(0.9901, True), (0.9899, False), (1.0099, True), (1.0101, False)])
def test_check_point_bound(full, kind, ratio, passes):
    other = "late" if kind == "early" else "early"
    screened = {kind: full[kind] * ratio, other: full[other] * 0.995}
    if passes:
        delay_sensitivity.check_agreement("cell_rise", (2, 4), full, screened)
    else:
        with pytest.raises(delay_sensitivity.ScreeningError, match=rf"cell_rise at \(2, 4\): screened {kind}"):
            delay_sensitivity.check_agreement("cell_rise", (2, 4), full, screened)


# the screening points alone


@pytest.mark.parametrize("rows, columns, expected", [
    (7, 7, [(0, 0), (0, 6), (6, 0), (6, 6), (3, 3), (2, 4)]),
    (6, 8, [(0, 0), (0, 7), (5, 0), (5, 7), (3, 4), (2, 4)]),
])
def test_screening_points(rows, columns, expected):
    assert delay_sensitivity.chosen_points("screening", rows, columns) == expected
    assert len(delay_sensitivity.chosen_points("grid", rows, columns)) == rows * columns
    with pytest.raises(SensitivityError, match="neither grid nor screening"):
        delay_sensitivity.chosen_points("corners", rows, columns)


def fake_parameters(count=3):
    return [argparse.Namespace(index=index, name=f"X{index} delvto", shift=0.01 * (index + 1),
                               shift_lines=lambda sign: [], restore_lines=lambda: [])
            for index in range(count)]


def fake_run_points(requested):
    """run_points with a response whose every point and run differ, recording the points asked for."""
    def run(context, parameters, slews, loads, points, tables, counts=None, shifted=None):
        requested.extend(points)
        keys = [item["key"] for item in delay_sensitivity.runs(parameters)]
        ran = [item["key"] for item in delay_sensitivity.runs(parameters if shifted is None else shifted)]
        for number, values in enumerate(tables.values()):
            for row, column in points:
                nominal = (300 + 7 * row + column + 11 * number) * 1e-12
                for key in ran:
                    value = nominal
                    if key.startswith("k"):
                        index, sign = int(key[1:-1]), 1 if key.endswith("p") else -0.8
                        value += sign * (index + 1) * (1 + 0.1 * row + 0.03 * column) * 1e-12
                    values[keys.index(key), row, column] = value
        return [[0.0] * len(parameters)], 0
    return run


@pytest.fixture()
def description_only():
    return argparse.Namespace(description=describe(CELL))


def test_screening_run_simulates_its_six_points_alone(monkeypatch, description_only):
    requested = []
    monkeypatch.setattr(delay_sensitivity, "run_points", fake_run_points(requested))
    parameters = fake_parameters()
    slews, loads = np.arange(7) * 1e-10, np.arange(7) * 1e-15
    keys, tables, _, record = delay_sensitivity.screened_runs(description_only, parameters, slews, loads,
                                                              points="screening")
    six = [(0, 0), (0, 6), (6, 0), (6, 6), (3, 3), (2, 4)]
    assert sorted(requested) == sorted(six)
    assert record["run"] == [list(point) for point in six]
    for values in tables.values():
        assert np.isfinite(values[:, 0, 6]).all() and np.isfinite(values[:, 2, 4]).all()
        assert np.isnan(values[:, 0, 1]).all() and np.isnan(values[:, 4, 2]).all()

    # each point run gives the sigma that a run over the grid gives there
    partial = delay_sensitivity.response_of(keys, tables, parameters, "screening", six)
    requested.clear()
    keys, grid_tables, _, _ = delay_sensitivity.screened_runs(description_only, parameters, slews, loads)
    assert len(set(requested)) == 49
    grid = delay_sensitivity.response_of(keys, grid_tables, parameters, "grid", None)
    at = tuple(np.array(six).T)
    for name, table in partial.items():
        for key in ("nominal", "early", "late", "sigma"):
            assert np.allclose(table[key][at], grid[name][key][at], rtol=1e-12, atol=0), (name, key)
            assert np.isnan(table[key][0, 1]) and np.isnan(table[key][6, 5])
        assert table["early"][0, 6] != table["early"][6, 0]


def partial_sigma(sigma, run):
    """Stored early and late tables with the values at the points run alone."""
    return {name: {kind: delay_sensitivity.stored(delay_sensitivity.spread(
        np.asarray(table[kind])[tuple(np.array(run).T)], (7, 7), run)) for kind in ("early", "late")}
        for name, table in sigma.items()}


SIX = [(0, 0), (0, 6), (6, 0), (6, 6), (3, 3), (2, 4)]


def test_figures_keep_each_point_in_its_place(result, header, sigma):
    tables = delay_sensitivity.readable({"tables": partial_sigma(sigma, SIX)})["tables"]
    record = sigma_points.figures(result, tables, header, describe(CELL), SIX)
    assert len(record["tables"]) == 8
    rise = next(table for table in record["tables"]
                if table["group"] == "ocv_sigma_cell_rise" and table["sigma_type"] == "early")
    expected = np.asarray(sigma["cell_rise"]["early"]) / header.time_scale
    assert rise["values"] == [float(writer.figure(expected[point])) for point in SIX]
    assert rise["values"][1] != rise["values"][2]
    assert (0, 1) in sigma_points.skipped(record) and len(sigma_points.skipped(record)) == 43
    assert np.isnan(sigma_points.grid(record, rise)[0, 1])

    # a transposed table moves the corners and leaves the check point without a value
    tables["cell_rise"]["early"] = tables["cell_rise"]["early"].T
    moved = sigma_points.figures(result, tables, header, describe(CELL), SIX)["tables"][0]
    assert moved["values"][1] == rise["values"][2] and moved["values"][5] is None


def test_library_of_a_screening_run(tmp_path, kit, result, header, sigma):
    context = argparse.Namespace(header=header, description=describe(CELL))
    stored = {"cell": CELL, "corner": "tt_025C_1v80", "slews": result["slews"], "loads": result["loads"],
              "points": "screening", "run": [list(point) for point in SIX],
              "tables": partial_sigma(sigma, SIX)}
    target, copy_path = tmp_path / f"{CELL}.lib", tmp_path / "copy.lib"
    beside = delay_sensitivity.write_library(kit, context, result, stored, target, copy_path)
    assert beside == tmp_path / f"{CELL}.sigma_points.json"
    assert "ocv_sigma" not in target.read_text() and "cell_rise" in target.read_text()
    record = sigma_points.read(beside)
    assert [tuple(point) for point in record["points"]] == SIX

    # a run over the grid writes its tables and drops the figures of the earlier one
    stored.update(points="grid", run=[[row, column] for row in range(7) for column in range(7)],
                  tables={name: {kind: np.asarray(value).tolist() for kind, value in table.items()}
                          for name, table in sigma.items()})
    assert delay_sensitivity.write_library(kit, context, result, stored, target, copy_path) is None
    assert target.read_text().count("ocv_sigma_") == 8 and not beside.exists()

    # a result whose points are garbled writes nothing
    stored.update(points="screening")
    with pytest.raises(SensitivityError, match="not the screening points"):
        delay_sensitivity.write_library(kit, context, result, stored, target, copy_path)


@pytest.mark.parametrize("change, message", [
    (lambda record: record.pop("points"), "garbled points"),
    (lambda record: record["points"].append([7, 0]), "garbled point"),
    (lambda record: record["points"].append([0, 0]), "one given twice"),
    (lambda record: record["tables"][0]["values"].pop(), "garbled values"),
    (lambda record: record["tables"][0]["values"].__setitem__(0, "0.01"), "garbled values"),
    (lambda record: record["tables"].append(record["tables"][0]), "given twice"),
    (lambda record: record.__setitem__("index_1", [0.01]), "garbled index_1"),
])
def test_garbled_points_refused(tmp_path, result, header, sigma, change, message):
    tables = delay_sensitivity.readable({"tables": partial_sigma(sigma, SIX)})["tables"]
    record = sigma_points.figures(result, tables, header, describe(CELL), SIX)
    change(record)
    path = sigma_points.write(tmp_path / "points.json", record)
    with pytest.raises(sigma_points.PointsError, match=message):
        sigma_points.read(path)
    with pytest.raises(sigma_points.PointsError, match="missing"):
        sigma_points.read(tmp_path / "none.json")
    path.write_text("{")
    with pytest.raises(sigma_points.PointsError, match="not JSON"):
        sigma_points.read(path)


# ngspice: shifts of single transistors


def threshold_block(tag, drain, gate, current, sign, vdd):
    """Constant-current threshold and saturation current of one probe transistor."""
    sweep = f"dc v{gate} 0 {sign * vdd} {sign * 0.001}"
    return [
        sweep,
        f"meas dc threshold_{tag} when i(v{drain})={-sign * current}",
        f"let vela_threshold_{tag} = abs(threshold_{tag})",
        f"print vela_threshold_{tag}",
        f"alter v{drain} dc={sign * vdd}",
        f"alter v{gate} dc={sign * vdd}",
        "op",
        f"let vela_current_{tag} = abs(i(v{drain}))",
        f"print vela_current_{tag}",
        f"alter v{drain} dc={sign * 0.05}",
        f"alter v{gate} dc=0",
        "destroy all",
    ]


PROBE_PINS = {"X0": ("dn", "gn", 1), "X1": ("dp", "gp", -1), "X2": ("ds", "gs", 1),
              "X3": ("dt", "gt", 1)}


def probe_deck(models, corner_name, cases, reads):
    item = corner(corner_name)
    lines = [f"* threshold probe {corner_name}", f".include {models}", f".include {PROBE.resolve()}",
             f".temp {item.temp}", "vdn dn 0 0.05", "vgn gn 0 0", "vdp dp 0 -0.05", "vgp gp 0 0",
             "vds ds 0 0.05", "vgs gs 0 0", "vdt dt 0 0.05", "vgt gt 0 0",
             "xdut dn gn dp gp ds gs dt gt sensitivity_probe",
             ".control", "set numdgt=12"]
    lines += [f"let vela_nominal_{parameter.index} = {parameter.query}" for parameter in reads]
    for tag, device, set_lines, restore_lines in cases:
        drain, gate, sign = PROBE_PINS[device]
        width_over_length = {"X0": 0.42 / 0.15, "X1": 0.42 / 0.15, "X2": 0.36 / 0.15,
                             "X3": 0.36 / 0.15}[device]
        lines += set_lines
        lines += threshold_block(tag, drain, gate, 100e-9 * width_over_length, sign, item.vdd)
        lines += restore_lines
    lines += [".endc", ".end"]
    expect = [f"{kind}_{tag}" for tag, *_ in cases for kind in ("threshold", "current")]
    return Job(f"probe-{corner_name}-{len(cases)}", "\n".join(lines) + "\n", expect)


@pytest.fixture(scope="module", params=CORNERS)
def probe(request, kit, tmp_path_factory):
    """Thresholds of each probe parameter as parsed, at plus and minus sigma, and restored."""
    corner_name = request.param
    folder = tmp_path_factory.mktemp(f"probe-{corner_name}")
    fit = transistors.read_fit(FIT, corner_name)
    models = trimmed_models(kit, corner_name, build=folder)
    parameters = transistors.cell_parameters(kit, corner_name, PROBE, "sensitivity_probe", fit)
    parameters, gains = transistors.threshold_gains(kit, corner_name, models, folder, parameters)
    cases = [(f"{device.lower()}_parsed", device, [], []) for device in PROBE_PINS]
    for parameter in parameters:
        for sign, name in ((1, "plus"), (-1, "minus")):
            cases.append((f"k{parameter.index}_{name}", parameter.device,
                          parameter.shift_lines(sign), parameter.restore_lines()))
        if parameter.term == "delvto":
            # the shift written over the parsed value, which R1 found wrong
            cases.append((f"k{parameter.index}_absolute", parameter.device,
                          [parameter.assign(spice.number(parameter.shift))],
                          parameter.restore_lines()))
    for parameter in parameters:
        if parameter.device == "X2":
            cases.append((f"x3_during_k{parameter.index}", "X3", parameter.shift_lines(1),
                          parameter.restore_lines()))
    cases += [(f"{device.lower()}_restored", device, [], []) for device in PROBE_PINS]
    result = spice.run_jobs([probe_deck(models, corner_name, cases, parameters)], folder, 1)[0]
    return corner_name, parameters, result, models, folder, gains


def test_probe_parameters(probe):
    _, parameters, _, _, _, _ = probe
    assert [(parameter.device, parameter.term) for parameter in parameters] == [
        ("X0", "delvto"), ("X1", "delvto"), ("X2", "vth0"), ("X2", "voff"), ("X2", "toxe"),
        ("X3", "vth0"), ("X3", "voff"), ("X3", "toxe")]


def test_special_shift_stays_in_its_instance(probe):
    """altermod of one instance's card copy leaves another instance of the same card alone."""
    _, parameters, result, _, _, _ = probe
    for parameter in parameters:
        if parameter.device == "X2":
            assert result[f"threshold_k{parameter.index}_plus"] != result["threshold_x2_parsed"]
            assert result[f"threshold_x3_during_k{parameter.index}"] == result["threshold_x3_parsed"]


def test_threshold_gains(probe):
    """delvto moves the constant-current threshold by less or more than one for one."""
    corner_name, _, _, _, _, gains = probe
    assert len(gains) == 2
    for name, gain in gains.items():
        print(f"{corner_name} {name}: {gain:.4f} V of threshold per V of delvto")
        assert 0.8 < gain < 1.1


def test_threshold_moves_by_sigma(probe):
    corner_name, parameters, result, _, _, _ = probe
    for parameter in parameters:
        if parameter.term != "delvto":
            continue
        parsed = result[f"threshold_{parameter.device.lower()}_parsed"]
        for name in ("plus", "minus"):
            moved = abs(result[f"threshold_k{parameter.index}_{name}"] - parsed)
            print(f"{corner_name} {parameter.name} {name}: threshold moves {moved * 1e3:.3f} mV "
                  f"for sigma {parameter.sigma * 1e3:.3f} mV")
            assert abs(moved / parameter.sigma - 1) <= THRESHOLD_BOUND


def test_threshold_restored(probe):
    _, _, result, _, _, _ = probe
    for device in (name.lower() for name in PROBE_PINS):
        assert result[f"threshold_{device}_restored"] == result[f"threshold_{device}_parsed"]
        assert result[f"current_{device}_restored"] == result[f"current_{device}_parsed"]


def test_shift_over_parsed_value_matters(probe):
    """Writing sigma over the parsed delvto misses the bound where the parsed part is large."""
    corner_name, parameters, result, _, _, _ = probe
    device = {"tt_025C_1v80": "X1", "ss_100C_1v60": "X0"}[corner_name]
    parameter = next(item for item in parameters if item.device == device)
    moved = abs(result[f"threshold_k{parameter.index}_absolute"] - result[f"threshold_{device.lower()}_parsed"])
    assert abs(moved / parameter.sigma - 1) > THRESHOLD_BOUND


def played_back_models(kit, models, corner_name, term, folder):
    """The trimmed models with the kit's special_nfet_01v8 term drawn at exactly +1."""
    card = kit.special_files(corner(corner_name).process)[0]
    edited = []
    for line in card.read_text().splitlines():
        if line.lstrip("+ ").lower().startswith(f"{term} "):
            assert "MC_MM_SWITCH*AGAUSS(0,1.0,1)" in line
            line = line.replace("MC_MM_SWITCH*AGAUSS(0,1.0,1)", "1")
        edited.append(line)
    card_copy = folder / f"special_{term}.spice"
    card_copy.write_text("\n".join(edited) + "\n")
    body = Path(models).parent / "devices.spice"
    body_copy = folder / f"devices_{term}.spice"
    body_copy.write_text(body.read_text().replace(str(card), str(card_copy)))
    wrapper = folder / f"models_{term}.spice"
    wrapper.write_text(Path(models).read_text().replace(str(body), str(body_copy)))
    return wrapper


@pytest.mark.parametrize("term", ["vth0", "voff", "toxe"])
def test_special_shift_matches_kit_draw(kit, probe, term):
    """altermod of the instance's card copy equals the kit's own card drawn at +1 sigma."""
    corner_name, parameters, result, models, folder, _ = probe
    parameter = next(item for item in parameters if item.term == term and item.device == "X2")
    played = played_back_models(kit, models, corner_name, term, folder)
    job = probe_deck(played, corner_name, [(f"kit_{term}", "X2", [], [])], [])
    kit_result = spice.run_jobs([job], folder, 1)[0]
    shifted = result[f"threshold_k{parameter.index}_plus"]
    assert shifted != result["threshold_x2_parsed"]
    assert kit_result[f"threshold_kit_{term}"] == pytest.approx(shifted, abs=1e-6)
    assert kit_result[f"current_kit_{term}"] == pytest.approx(result[f"current_k{parameter.index}_plus"],
                                                              rel=1e-6)


# ngspice: the cell's delay decks


@pytest.fixture(scope="module", params=CORNERS)
def cell_runs(request, kit, extracted, tmp_path_factory):
    """Nominal tables and a sensitivity deck with five parameters at two grid points."""
    corner_name = request.param
    folder = tmp_path_factory.mktemp(f"cell-{corner_name}")
    header = read_header(kit.liberty(corner_name), [CELL])
    context = Context(kit=kit, corner=corner(corner_name), cell=CELL, netlist=extracted,
                              models=trimmed_models(kit, corner_name, build=folder), header=header,
                              build=folder, workers=1)
    slews = common.slew_grid(common.DELAY_POINTS)[[2]]
    loads = common.load_grid(header.max_capacitance[CELL] * header.capacitance_scale)[[0, 4]]
    fit = transistors.read_fit(FIT, corner_name)
    parameters = [parameter for parameter in
                  transistors.cell_parameters(kit, corner_name, extracted, CELL, fit)
                  if parameter.device in ("X0", "X1", "X4")]
    tables = delay.delay_tables(context, slews, loads)
    counts = {}
    keys, runs, parsed, _ = delay_sensitivity.screened_runs(context, parameters, slews, loads, counts)
    return tables, delay_sensitivity.split_runs(keys, runs, parameters), parameters, counts


def test_unshifted_run_reproduces_nominal(cell_runs):
    tables, split, _, _ = cell_runs
    for name in delay_sensitivity.TABLES:
        assert np.array_equal(split[name]["nominal"], tables[name]), name


def test_restored_runs_give_nominal(cell_runs):
    _, split, _, _ = cell_runs
    for name in delay_sensitivity.TABLES:
        assert np.array_equal(split[name]["closing"], split[name]["nominal"]), name
    delay_sensitivity.check_restored(split)


def test_shifts_move_the_fall_delay(cell_runs):
    """X1 passes the falling slave node to the output stage, so each of its terms moves Q's fall."""
    _, split, parameters, _ = cell_runs
    fall = split["cell_fall"]
    for index, parameter in enumerate(parameters):
        moved = np.abs(fall["plus"][index] - fall["nominal"])
        assert np.all(moved > 0), parameter.name
        assert np.all(np.sign(fall["plus"][index] - fall["nominal"])
                      != np.sign(fall["minus"][index] - fall["nominal"])), parameter.name


def test_transient_count(cell_runs):
    _, _, parameters, counts = cell_runs
    assert counts == {"ngspice_runs": 1, "transients": (2 * len(parameters) + 2) * 2}
