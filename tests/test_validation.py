import copy
import json
import math
import re
import shutil
from pathlib import Path

import numpy as np
import pytest
from scipy import stats

from vela import cli
from vela.checks import validation
from vela.checks.validation import ValidationError
from vela.cells import describe
from vela.kit import Kit
from vela.liberty import points as sigma_points
from vela.liberty import writer
from vela.liberty.header import read_header
from vela.variation import statistics
from vela.variation.montecarlo import delay as delay_samples
from vela.variation.montecarlo import estimator
from vela.variation.montecarlo.estimator import MonteCarloError
from vela.variation.sensitivity import delay as delay_sensitivity

CELL = "sky130_fd_sc_hd__dfxtp_1"
CORNER = "tt_025C_1v80"
CASES = "tests/cases"
SAMPLES = 200
TESTS = 612
ORDER_TESTS = 588


@pytest.fixture(scope="module")
def kit():
    return Kit()


@pytest.fixture(scope="module")
def header(kit):
    return read_header(kit.liberty(CORNER))


@pytest.fixture(scope="module")
def result():
    return json.loads(open(f"{CASES}/dfxtp_1_result.json").read())


# a synthetic cell: four transistors, a skewed response whose corners all differ


DEVICES = [("X0", "sky130_fd_pr__nfet_01v8", 0.42), ("X1", "sky130_fd_pr__pfet_01v8_hvt", 0.42),
           ("X2", "sky130_fd_pr__nfet_01v8", 0.65), ("X3", "sky130_fd_pr__pfet_01v8_hvt", 1.0)]
SIGMAS = np.array([0.055, 0.022, 0.032, 0.014])


def parameter_records():
    return [{"index": index, "device": device, "model": model, "w": w, "l": 0.15, "nf": 1,
             "term": "delvto", "card": ""} for index, (device, model, w) in enumerate(DEVICES)]


def kit_sigmas():
    rows = {}
    for (device, model, w), sigma in zip(DEVICES, SIGMAS):
        rows[(model, w, 0.15, 1)] = {"delvto": (float(sigma), float(sigma) / math.sqrt(2 * 9999), 10000)}
    return rows


def response_tables():
    """Slopes and curvatures (parameters, 7, 7) in seconds per volt of delvto."""
    rows, columns = np.meshgrid(np.arange(7), np.arange(7), indexing="ij")
    slopes, curvatures = [], []
    for index, sigma in enumerate(SIGMAS):
        scale = (2 + rows + 5 * columns + index) * 1e-12 / sigma
        slopes.append(scale * (1 if index % 2 else -1))

        # the first device skews the response strongly, so early and late differ
        curvatures.append(scale / sigma * (0.8 if index == 0 else 0.05))
    return np.array(slopes), np.array(curvatures)


@pytest.fixture(scope="module")
def synthetic(result):
    """Sensitivity result, samples and true sigma tables of the synthetic cell."""
    slopes, curvatures = response_tables()
    early, late, _ = statistics.early_late(slopes, curvatures, SIGMAS)
    positions = delay_samples.validation_positions(result["slews"], result["loads"])
    generator = np.random.default_rng(31)
    shifts = generator.standard_normal((SAMPLES, len(SIGMAS))) * SIGMAS
    measured = {}
    at = tuple(np.array(positions).T)
    for index, name in enumerate(delay_samples.TABLES):
        point_slopes = slopes[(slice(None),) + at] * (1 + 0.1 * index)
        point_curvatures = curvatures[(slice(None),) + at] * (1 + 0.1 * index)
        values = estimator.response(point_slopes, point_curvatures, shifts)

        # what q does not explain
        values = values + generator.standard_normal(values.shape) * 0.05 * values.std(axis=0)
        measured[name] = (3e-10 + values).tolist()
    tables = {name: {"slopes": (slopes * (1 + 0.1 * index)).tolist(),
                     "curvatures": (curvatures * (1 + 0.1 * index)).tolist()}
              for index, name in enumerate(delay_samples.TABLES)}
    sigma = {"cell": CELL, "corner": CORNER, "slews": result["slews"], "loads": result["loads"],
             "parameters": [dict(record, sigma=0.0, shift=0.0) for record in parameter_records()],
             "parsed": {str(index): -0.01 * index for index in range(len(DEVICES))}, "tables": tables}
    samples = {"cell": CELL, "corner": CORNER, "samples": SAMPLES, "slews": result["slews"],
               "loads": result["loads"], "positions": [list(position) for position in positions],
               "parameters": parameter_records(), "parsed": [-0.01 * index for index in range(len(DEVICES))],
               "shifts": shifts.tolist(), "measured": measured}
    written = {name: {"early": early * (1 + 0.1 * index), "late": late * (1 + 0.1 * index)}
               for index, name in enumerate(delay_samples.TABLES)}
    return sigma, samples, written


def write_library(path, kit, result, header, written):
    area = writer.cell_area(kit.path(f"libs.ref/{kit.library}/lef/{kit.library}.lef"), CELL)
    cell = writer.cell_group(result, header, area, written)
    text = writer.library(f"vela_sky130_fd_sc_hd__{CORNER}", header, [cell.rstrip("\n")],
                           result["slews"], "test library", keep_sigma=True)
    path.write_text(text)
    return path


def outcome_of(tmp_path, kit, result, header, synthetic, written=None, samples=None):
    sigma, stored_samples, true_tables = synthetic
    library = write_library(tmp_path / f"vela_sky130_fd_sc_hd__{CORNER}.lib", kit, result, header,
                            written or true_tables)
    return validation.validate_cell(result, sigma, samples or stored_samples,
                                    validation.read_library(library), kit_sigmas(), header, TESTS,
                                    ORDER_TESTS), library


@pytest.fixture(scope="module")
def clean(tmp_path_factory, kit, result, header, synthetic):
    return outcome_of(tmp_path_factory.mktemp("clean"), kit, result, header, synthetic)


def missed(outcome):
    return [(row["table"], row["sigma_type"], row["slew_index"], row["load_index"], row["reason"])
            for row in outcome["rows"] if row["result"] == "miss"]


# the gate and the order check


def test_clean_tables_pass(clean):
    outcome, _ = clean
    assert len(outcome["rows"]) == 32 and missed(outcome) == []
    assert all(row["passed"] for row in outcome["shift_rows"])
    assert all(abs(row["error"]) < 0.05 * row["reference"] for row in outcome["rows"])

    # the skew is resolved somewhere, and the control variate beats the plain estimate
    assert any(row["resolved"] for row in outcome["order_rows"])
    assert all(row["reference_error"] < 0.5 * row["plain_error"] for row in outcome["rows"])


@pytest.mark.parametrize("reference, sensitivity, passes", [
    (10e-12, 12e-12 * (1 - 1e-9), True), (10e-12, 12e-12 * (1 + 1e-9), False),
    (10e-12, 8e-12 * (1 + 1e-9), True), (10e-12, 8e-12 * (1 - 1e-9), False),
    (3e-12, 4e-12 * (1 - 1e-9), True), (3e-12, 4e-12 * (1 + 1e-9), False),
    (3e-12, 2e-12 * (1 + 1e-9), True), (3e-12, 2e-12 * (1 - 1e-9), False),
])
def test_gate_just_past_each_limit(reference, sensitivity, passes):
    bound, inside = validation.gate(sensitivity, reference)
    assert inside == passes
    assert bound == pytest.approx(max(0.2 * reference, 1e-12))


def test_gate_refuses_what_it_cannot_judge():
    for reference in (0.0, -1e-12, float("nan")):
        with pytest.raises(ValidationError):
            validation.gate(1e-12, reference)
    with pytest.raises(ValidationError):
        validation.gate(float("inf"), 1e-12)


def test_order_threshold_holds_the_level_over_the_run():
    threshold = validation.order_threshold(ORDER_TESTS)
    assert threshold == pytest.approx(stats.norm.isf(1e-3 / ORDER_TESTS / 2))
    assert 4.7 < threshold < 4.9
    assert validation.order_threshold(1) == pytest.approx(3.29, abs=0.01)
    assert validation.order_threshold(10 ** 9) > validation.order_threshold(ORDER_TESTS)
    assert validation.order_tests(["sky130_fd_sc_hd__dfxtp_1"], range(1)) == 24
    assert validation.order_tests(list(validation.SIGMA_TABLES), range(3)) == ORDER_TESTS
    with pytest.raises(ValidationError):
        validation.order_tests(["sky130_fd_sc_hd__nokit_1"], range(3))


@pytest.mark.parametrize("difference, library, resolved, agrees", [
    (5.01, 1.0, True, True), (5.01, -1.0, True, False), (-5.01, -1.0, True, True),
    (-5.01, 1.0, True, False), (4.99, -1.0, False, True), (5.01, 0.0, True, False),
])
def test_order_just_past_the_threshold(difference, library, resolved, agrees):
    assert validation.order_agrees(difference, 1.0, library, 5.0) == (resolved, agrees)


def test_order_refuses_zero_error():
    with pytest.raises(ValidationError):
        validation.order_agrees(1.0, 0.0, 1.0, 5.0)


# the planted faults, on synthetic tables


def test_variance_for_sigma_misses_on_its_table(tmp_path, kit, result, header, synthetic):
    written = copy.deepcopy(synthetic[2])
    written["cell_fall"]["late"] = np.asarray(written["cell_fall"]["late"]) ** 2
    outcome, _ = outcome_of(tmp_path, kit, result, header, synthetic, written)
    assert {item[:2] for item in missed(outcome)} == {("ocv_sigma_cell_fall", "late")}
    assert len(missed(outcome)) == 4


def test_transposed_axes_miss_off_the_diagonal(tmp_path, kit, result, header, synthetic):
    written = copy.deepcopy(synthetic[2])
    written["rise_transition"]["early"] = np.asarray(written["rise_transition"]["early"]).T
    outcome, _ = outcome_of(tmp_path, kit, result, header, synthetic, written)
    assert sorted(missed(outcome)) == [("ocv_sigma_rise_transition", "early", 0, 6, "bound"),
                                       ("ocv_sigma_rise_transition", "early", 6, 0, "bound")]


def test_swapped_early_and_late_caught_where_resolved(tmp_path, kit, result, header, synthetic, clean):
    resolved = [row for row in clean[0]["order_rows"] if row["resolved"]]
    table = resolved[0]["table"].removeprefix("ocv_sigma_")
    written = copy.deepcopy(synthetic[2])
    written[table]["early"], written[table]["late"] = written[table]["late"], written[table]["early"]
    outcome, _ = outcome_of(tmp_path, kit, result, header, synthetic, written)
    order = [row for row in outcome["order_rows"] if not row["agrees"]]
    assert order and all(row["table"] == f"ocv_sigma_{table}" for row in order)
    assert {item[0] for item in missed(outcome)} == {f"ocv_sigma_{table}"}
    assert any("order" in item[4] for item in missed(outcome))


def test_shift_check_fails_a_set_drawn_at_another_sigma(tmp_path, kit, result, header, synthetic):
    samples = copy.deepcopy(synthetic[1])
    shifts = np.asarray(samples["shifts"])
    shifts[:, 1] *= math.sqrt(2)
    samples["shifts"] = shifts.tolist()
    outcome, _ = outcome_of(tmp_path, kit, result, header, synthetic, samples=samples)
    assert outcome["failed"] == "shift check" and outcome["rows"] == []
    assert [row["parameter"] for row in outcome["shift_rows"] if not row["passed"]] == ["X1 delvto"]


def test_other_parsed_values_refused(tmp_path, kit, result, header, synthetic):
    samples = copy.deepcopy(synthetic[1])
    samples["parsed"][2] += 1e-6
    with pytest.raises(ValidationError, match="X2 delvto: parsed as"):
        outcome_of(tmp_path, kit, result, header, synthetic, samples=samples)


def test_other_geometry_refused(tmp_path, kit, result, header, synthetic):
    samples = copy.deepcopy(synthetic[1])
    samples["parameters"][3]["w"] = 2.0
    with pytest.raises(ValidationError, match="X3 delvto: the sensitivity path has w"):
        outcome_of(tmp_path, kit, result, header, synthetic, samples=samples)


def test_missing_parameter_refused(tmp_path, kit, result, header, synthetic):
    samples = copy.deepcopy(synthetic[1])
    samples["parameters"] = samples["parameters"][:3]
    samples["shifts"] = [row[:3] for row in samples["shifts"]]
    with pytest.raises(ValidationError, match="beyond the other"):
        outcome_of(tmp_path, kit, result, header, synthetic, samples=samples)


def test_missing_sigma_table_refused(tmp_path, kit, result, header, synthetic):
    sigma, samples, written = synthetic
    path = write_library(tmp_path / "lib.lib", kit, result, header, written)
    text = re.sub(r'ocv_sigma_fall_transition \("vela_delay"\) \{\n\s*sigma_type : "late";.*?\n\s*\}\n',
                  "", path.read_text(), count=1, flags=re.DOTALL)
    path.write_text(text)
    with pytest.raises(ValidationError, match="no ocv_sigma_fall_transition late"):
        validation.validate_cell(result, sigma, samples, validation.read_library(path), kit_sigmas(),
                                 header, TESTS, ORDER_TESTS)


def test_garbled_library_refused(tmp_path):
    path = tmp_path / "bad.lib"
    path.write_text("library (x) { cell (")
    with pytest.raises(ValidationError, match="does not parse"):
        validation.read_library(path)
    with pytest.raises(ValidationError, match="missing"):
        validation.read_library(tmp_path / "none.lib")


# the figures of a run at the screening points


SIX = [(0, 0), (0, 6), (6, 0), (6, 6), (3, 3), (2, 4)]


def six_point_records(result, header, written):
    at = tuple(np.array(SIX).T)
    tables = {name: {kind: delay_sensitivity.spread(np.asarray(table[kind])[at], (7, 7), SIX)
                     for kind in ("early", "late")} for name, table in written.items()}
    record = sigma_points.figures(result, tables, header, describe(CELL), SIX)
    return record, validation.point_records(record)


def test_points_judged_as_the_library(result, header, synthetic, clean):
    sigma, samples, written = synthetic
    _, records = six_point_records(result, header, written)
    outcome = validation.validate_cell(result, sigma, samples, records, kit_sigmas(), header, TESTS,
                                       ORDER_TESTS)
    keys = ("table", "sigma_type", "slew_index", "load_index", "sensitivity", "reference", "result")
    assert [tuple(row[key] for key in keys) for row in outcome["rows"]] == \
        [tuple(row[key] for key in keys) for row in clean[0]["rows"]]

    # the transposed fault moves the corners off the diagonal
    moved = copy.deepcopy(written)
    moved["cell_rise"]["early"] = np.asarray(moved["cell_rise"]["early"]).T
    _, records = six_point_records(result, header, moved)
    outcome = validation.validate_cell(result, sigma, samples, records, kit_sigmas(), header, TESTS,
                                       ORDER_TESTS)
    assert sorted(missed(outcome)) == [("ocv_sigma_cell_rise", "early", 0, 6, "bound"),
                                       ("ocv_sigma_cell_rise", "early", 6, 0, "bound")]


def test_points_without_a_corner_refused(result, header, synthetic):
    sigma, samples, written = synthetic
    record, _ = six_point_records(result, header, written)
    record["tables"][2]["values"][1] = None
    with pytest.raises(ValidationError, match=r"has no written value at \(0, 6\)"):
        validation.validate_cell(result, sigma, samples, validation.point_records(record), kit_sigmas(),
                                 header, TESTS, ORDER_TESTS)


def test_command_reads_the_points_of_a_screening_run(tmp_path, result, header, synthetic):
    _, _, written = synthetic
    sigma = {"cell": CELL, "corner": CORNER, "slews": result["slews"], "loads": result["loads"],
             "points": "screening", "run": [list(point) for point in SIX]}
    with pytest.raises(ValidationError, match="sigma points missing"):
        cli.written_sigma(tmp_path, CELL, sigma)
    record, _ = six_point_records(result, header, written)
    path = sigma_points.write(sigma_points.path_of(tmp_path, CELL), record)
    assert len(cli.written_sigma(tmp_path, CELL, sigma)) == 8
    record["points"][5] = [4, 2]
    sigma_points.write(path, record)
    with pytest.raises(ValidationError, match="at other points"):
        cli.written_sigma(tmp_path, CELL, sigma)
    with pytest.raises(ValidationError, match="names no points run"):
        cli.written_sigma(tmp_path, CELL, dict(sigma, points=None))


# rows and the library check


@pytest.fixture()
def passing(tmp_path, clean):
    outcome, library = clean
    rows = validation.write_rows(tmp_path / f"{CORNER}.csv", outcome["rows"])
    return library, rows


def test_rows_cover_the_clean_library(passing):
    library, rows = passing
    records, failures = validation.check_library(library, validation.read_rows(rows))
    assert len(records) == 8 and failures == []


def test_one_edited_sigma_value_fails_the_check(tmp_path, passing):
    library, rows = passing
    text = library.read_text()
    start = text.index("ocv_sigma_cell_rise")
    values = text.index("values (", start)
    number = re.compile(r"\d\.\d+(e-\d+)?")
    match = number.search(text, values + 40)
    edited = text[:match.start()] + match.group(0)[:-1] + str((int(match.group(0)[-1]) + 1) % 10) \
        + text[match.end():]
    copy_path = tmp_path / f"edited_{CORNER}.lib"
    copy_path.write_text(edited)
    _, failures = validation.check_library(copy_path, validation.read_rows(rows))
    assert len(failures) == 1
    assert "ocv_sigma_cell_rise early" in failures[0] and "other values" in failures[0]


def test_a_missed_row_fails_the_check(tmp_path, passing):
    library, rows = passing
    lines = rows.read_text().splitlines()
    index = next(number for number, line in enumerate(lines) if ",ocv_sigma_cell_fall,late,6,0," in line)
    lines[index] = lines[index].replace(",pass,,", ",miss,bound,")
    rows.write_text("\n".join(lines) + "\n")
    _, failures = validation.check_library(library, validation.read_rows(rows))
    assert len(failures) == 1 and "ocv_sigma_cell_fall late" in failures[0] and "bound miss" in failures[0]


def test_a_missing_row_fails_the_check(tmp_path, passing):
    library, rows = passing
    lines = [line for line in rows.read_text().splitlines()
             if ",ocv_sigma_fall_transition,early,0,6," not in line]
    rows.write_text("\n".join(lines) + "\n")
    _, failures = validation.check_library(library, validation.read_rows(rows))
    assert len(failures) == 1 and "no row at (0, 6)" in failures[0]


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("table_hash", "hash"), "columns"),
    (lambda text: text.replace(",pass,", ",passed,", 1), "neither pass nor miss"),
    (lambda text: re.sub(r",[0-9a-f]{16}\n", ",zz\n", text, count=1), "garbled"),
    (lambda text: text + text.splitlines()[1] + "\n", "a second row"),
    (lambda text: text.replace(",6,0,", ",6,,", 1), "not an index"),
    (lambda text: text + "a,b\n", "wrong number of fields"),
])
def test_garbled_rows_refused(passing, change, message):
    _, rows = passing
    rows.write_text(change(rows.read_text()))
    with pytest.raises(ValidationError, match=message):
        validation.read_rows(rows)


def test_missing_rows_refused(tmp_path):
    with pytest.raises(ValidationError, match="missing"):
        validation.read_rows(tmp_path / "none.csv")


def test_command_check_fails_on_an_edited_copy(tmp_path, passing):
    library, rows = passing
    folder = tmp_path / "lib"
    folder.mkdir()
    target = folder / library.name
    target.write_text(library.read_text())
    arguments = type("Arguments", (), {"libraries": [str(folder)], "rows": str(rows.parent),
                                       "fresh": None})
    cli.command_check_sigma(arguments)
    target.write_text(target.read_text().replace('sigma_type : "late";', 'sigma_type : "early";', 1))
    with pytest.raises(SystemExit, match="lack a passing validation row"):
        cli.command_check_sigma(arguments)
    arguments.libraries = [str(tmp_path / "none")]
    with pytest.raises(SystemExit, match="missing"):
        cli.command_check_sigma(arguments)
    (tmp_path / "empty").mkdir()
    arguments.libraries = [str(tmp_path / "empty")]
    with pytest.raises(SystemExit, match="no libraries"):
        cli.command_check_sigma(arguments)


def test_table_hash():
    values = np.array([[0.001234567, 0.002], [0.003, 0.004]])
    assert validation.table_hash(values) == validation.table_hash(values * (1 + 1e-12))
    assert validation.table_hash(values) != validation.table_hash(values * (1 + 1e-6))
    assert validation.table_hash(values) != validation.table_hash(values.T)
    assert re.fullmatch(r"[0-9a-f]{16}", validation.table_hash(values))


# admission into lib/


def test_admit_keeps_only_covered_tables(passing):
    library, rows = passing
    table = validation.read_rows(rows)
    dropped = {key: row for key, row in table.items()
               if not (key[4] == "ocv_sigma_cell_rise" and key[5] == "late" and key[6:] == ("0", "0"))}
    text, left_out = validation.admit(library.read_text(), dropped)
    assert [place for place, _ in left_out] == [
        f"{CELL} pin Q (CLK rising_edge) ocv_sigma_cell_rise late"]
    assert text.count("ocv_sigma_") == 7
    admitted = library.with_name(f"admitted_{CORNER}.lib")
    admitted.write_text(text)
    records, failures = validation.check_library(admitted, dropped)
    assert len(records) == 7 and failures == []

    # nothing else changes
    assert validation.read_library(admitted).get_groups("cell")[0].get("area") is not None
    assert writer.without_sigma(text) == writer.without_sigma(library.read_text())


def test_scanner_reads_what_the_parser_reads(passing):
    library, _ = passing
    scanned = [record for _, _, record in validation.scan_sigma(library.read_text())]
    parsed = validation.sigma_groups(validation.read_library(library))
    keys = ("cell", "pin", "related_pin", "timing_type", "table", "sigma_type", "hash")
    assert [tuple(record[key] for key in keys) for record in scanned] == \
        [tuple(record[key] for key in keys) for record in parsed]


def test_pending_lines_name_the_table(tmp_path, kit, result, header, synthetic):
    written = copy.deepcopy(synthetic[2])
    written["cell_fall"]["late"] = np.asarray(written["cell_fall"]["late"]) * 1.5
    outcome, _ = outcome_of(tmp_path, kit, result, header, synthetic, written)
    lines = validation.pending_lines(outcome)
    assert len(lines) == 1
    assert lines[0].startswith(f"spec:lvf:dfxtp_1/{CORNER}/ocv_sigma_cell_fall/late  left out of lib/: bound")


# fresh rows against committed ones


def test_fresh_rows_within_tolerance(passing, tmp_path):
    _, rows = passing
    committed = validation.read_rows(rows)
    fresh = copy.deepcopy(committed)
    key = sorted(fresh)[0]
    reference = float(fresh[key]["reference_ps"])
    fresh[key]["reference_ps"] = str(reference * 1.0099 if reference > 50 else reference + 0.499)
    assert validation.same_rows(committed, fresh) == []
    fresh[key]["reference_ps"] = str(reference * 1.0101 if reference > 50 else reference + 0.501)
    assert len(validation.same_rows(committed, fresh)) == 1
    fresh = copy.deepcopy(committed)
    fresh[key]["result"] = "miss"
    assert "committed pass, fresh miss" in validation.same_rows(committed, fresh)[0]
    del fresh[key]
    assert any("no fresh row" in line for line in validation.same_rows(committed, fresh))
    assert any("no committed row" in line for line in validation.same_rows(fresh, committed))


# the command


def validate_arguments(tmp_path, extracted):
    (tmp_path / "cells.txt").write_text(f"{CELL}\n")
    shutil.copy(Path(__file__).parents[1] / "cells" / f"{CELL}.toml", tmp_path)
    kit_path = tmp_path / "kit_sigma.json"
    rows = [{"device": model, "w": w, "l": 0.15, "nf": 1, "count": 10000,
             "sigma_delvto": float(sigma), "sigma_delvto_error": 1e-4}
            for (_, model, w), sigma in zip(DEVICES, SIGMAS)]
    kit_path.write_text(json.dumps({"corner": CORNER, "rows": rows}))
    return type("Arguments", (), {
        "kit": "sky130A", "cells": str(tmp_path / "cells.txt"), "input": str(tmp_path / "out"),
        "corner": [CORNER], "kit_sigma": str(kit_path), "run_cells": str(tmp_path / "cells.txt"),
        "extracted": str(extracted), "rows": str(tmp_path / "rows"), "allow_misses": False})


@pytest.fixture(scope="module")
def extracted_folder(kit, tmp_path_factory):
    from vela.extract import extract
    folder = tmp_path_factory.mktemp("extracted")
    extract(kit, [CELL], out=folder)
    return folder


def test_command_refuses_missing_inputs(tmp_path, extracted_folder, result):
    arguments = validate_arguments(tmp_path, extracted_folder)
    with pytest.raises(ValidationError, match="characterised result missing"):
        cli.command_validate(arguments)
    folder = tmp_path / "out" / CORNER
    folder.mkdir(parents=True)
    (folder / f"{CELL}.json").write_text(json.dumps(result))
    with pytest.raises(ValidationError, match="sensitivity result missing"):
        cli.command_validate(arguments)
    (folder / f"{CELL}.sigma.json").write_text("{}")
    with pytest.raises(MonteCarloError, match="run vela montecarlo"):
        cli.command_validate(arguments)
    arguments.kit_sigma = str(tmp_path / "none.json")
    with pytest.raises(MonteCarloError, match="run vela pelgrom"):
        cli.command_validate(arguments)


def test_command_line_names_every_argument(tmp_path, extracted_folder):
    arguments = validate_arguments(tmp_path, extracted_folder)
    line = cli.command_line(arguments)
    assert line.startswith("vela validate --cells ") and f"--corner {CORNER}" in line
    assert "--allow-misses" not in line


@pytest.mark.parametrize("order", [1, -1])
def test_pending_line_takes_the_worst_point(order):
    def row(error, bound, slew):
        return {"pin": "Q", "related_pin": "CLK", "timing_type": "rising_edge",
                "table": "ocv_sigma_cell_rise", "sigma_type": "early", "result": "miss",
                "reason": "bound", "error": error, "bound": bound, "index_1": slew,
                "index_2": "0.0005", "sensitivity": 10e-12 + error, "reference": 10e-12,
                "reference_error": 0.1e-12}
    rows = [row(2.5e-12, 2e-12, "0.005"), row(-3e-12, 2e-12, "1.5")][::order]
    lines = validation.pending_lines({"cell": CELL, "corner": CORNER, "rows": rows})
    assert len(lines) == 1 and "at slew 1.5 ns" in lines[0] and "2 of 4 points" in lines[0]


def test_fresh_rows_of_another_sample_count(passing):
    _, rows = passing
    committed = validation.read_rows(rows)
    key = sorted(committed)[0]
    for first, second in ((200, 50), (50, 200)):
        old, fresh = copy.deepcopy(committed), copy.deepcopy(committed)
        old[key]["samples"], fresh[key]["samples"] = str(first), str(second)
        fresh[key]["reference_ps"] = str(float(fresh[key]["reference_ps"]) * 1.3)
        assert validation.same_rows(old, fresh) == []
        sensitivity = float(fresh[key]["sensitivity_ps"])
        fresh[key]["sensitivity_ps"] = str(sensitivity + max(0.02 * sensitivity, 0.6))
        assert len(validation.same_rows(old, fresh)) == 1
        fresh = copy.deepcopy(committed)
        fresh[key]["samples"] = str(second)
        fresh[key]["result"] = "miss"
        assert "committed pass, fresh miss" in validation.same_rows(old, fresh)[0]


def test_fresh_rows_compare_only_the_cells_they_hold(passing):
    _, rows = passing
    committed = validation.read_rows(rows)
    other = {("sky130_fd_sc_hd__other_1",) + key[1:]: dict(row, cell="sky130_fd_sc_hd__other_1")
             for key, row in committed.items()}
    assert validation.same_rows({**committed, **other}, copy.deepcopy(committed)) == []
    fresh = copy.deepcopy(committed)
    del fresh[sorted(fresh)[0]]
    assert any("no fresh row" in line for line in validation.same_rows({**committed, **other}, fresh))
    assert validation.same_rows(committed, {}) == ["no fresh rows to compare"]


def test_fresh_rows_of_a_point_sample(passing):
    _, rows = passing
    committed = validation.read_rows(rows)
    cell = sorted(committed)[0][0]
    fresh = {key: copy.deepcopy(row) for key, row in sorted(committed.items())[:1]}
    assert any("no fresh row" in line for line in validation.same_rows(committed, fresh, whole={cell}))
    assert validation.same_rows(committed, fresh, whole=set()) == []
    key = sorted(fresh)[0]
    sensitivity = float(fresh[key]["sensitivity_ps"])
    fresh[key]["sensitivity_ps"] = str(sensitivity + max(0.02 * sensitivity, 0.6))
    assert len(validation.same_rows(committed, fresh, whole=set())) == 1
