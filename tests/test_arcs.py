import json
import math
from pathlib import Path

import numpy as np
import pytest

from vela import spice
from vela.cells import describe
from vela.checks import validation
from vela.context import Context
from vela.extract import extract
from vela.kit import Kit, corner, trimmed_models
from vela.liberty import readback, writer
from vela.liberty import sigma as sigma_groups
from vela.liberty.header import read_header
from vela.measure import common, constraint, delay, power
from vela.variation import transistors
from vela.variation.montecarlo import delay as delay_samples
from vela.variation.sensitivity import constraint as constraint_sensitivity
from vela.variation.sensitivity import delay as delay_sensitivity

CASES = Path(__file__).parent / "cases"
FIT = CASES / "sensitivity_fit_synthetic.json"
CELL = "sky130_fd_sc_hd__dfrtp_4"
CORNER = "tt_025C_1v80"
PS = 1e-12


@pytest.fixture(scope="module")
def kit():
    return Kit()


@pytest.fixture(scope="module")
def header(kit):
    return read_header(kit.liberty(CORNER), [CELL])


@pytest.fixture(scope="module")
def description():
    return describe(CELL, Path(__file__).parents[1] / "cells")


@pytest.fixture(scope="module")
def context(kit, header, description, tmp_path_factory):
    folder = tmp_path_factory.mktemp("arcs")
    netlist = extract(kit, [CELL], out=folder / "extracted")[CELL]
    return Context(kit=kit, corner=corner(CORNER), cell=CELL, netlist=netlist,
                   models=trimmed_models(kit, CORNER, build=folder), header=header, build=folder,
                   workers=3, description=description)


def clear_arc(description):
    return next(arc for arc in description.arcs_of("delay") if arc.timing_type == "clear")


def clock_arc(description):
    return next(arc for arc in description.arcs_of("delay") if arc.timing_type == "rising_edge")


# delay family


def test_two_delay_arcs_have_their_own_tables(description):
    clock, clear = clock_arc(description), clear_arc(description)
    clock_tables = [kind for _, kind in delay.table_names(description, clock)]
    clear_tables = delay.table_names(description, clear)
    assert clock_tables == ["cell_rise", "cell_fall", "rise_transition", "fall_transition"]
    assert [kind for _, kind in clear_tables] == ["cell_fall", "fall_transition"]
    prefix = common.arc_prefix(description, clear)
    assert prefix and all(table == prefix + kind for table, kind in clear_tables)
    names = delay.delay_table_names(description)
    assert len(names) == len(set(names)) == 6


def test_clear_stores_a_one_then_acts(context, description):
    point = delay.delay_point(context, clear_arc(description), 50 * PS, 1e-15, "p0_0")
    assert (point["related"], point["output"]) == ("RESET_B", "Q")
    assert [edge["related"] for edge in point["edges"]] == ["fall"]
    assert [edge["output"] for edge in point["edges"]] == ["fall"]
    assert point["sources"]["D"] == "0 1.8"

    # the clock pulses once before RESET_B falls, and RESET_B starts high
    clock = [float(value) for value in point["sources"]["CLK"].split()]
    reset = [float(value) for value in point["sources"]["RESET_B"].split()]
    assert clock[1] == 0 and max(clock[1::2]) == 1.8 and clock[-1] == 0
    assert reset[1] == 1.8 and reset[-1] == 0
    assert clock[-2] < reset[-4] < float(point["stop"])


def test_clear_delay_in_ngspice(context, description):
    loads = [0.5e-15, 50e-15]
    job = delay.delay_row(context, clear_arc(description), 20 * PS, loads, 0)
    found = spice.run_jobs([job], context.build, 1)[0]
    small, large = found["p0_0_fall_delay"], found["p0_1_fall_delay"]
    assert 50 * PS < small < large < 2e-9
    assert found["p0_0_fall_transition"] < found["p0_1_fall_transition"]


def test_only_clocked_and_asynchronous_arcs_have_a_stimulus(context, description):
    arc = constraint.find_record(description, "setup_rise")[0]
    with pytest.raises(Exception, match="no stimulus"):
        delay.delay_point(context, arc, 50 * PS, 1e-15, "p0_0")


# sensitivity and Monte Carlo over both arcs, ngspice stubbed


def stubbed(jobs, build, workers=None):
    """Each measurement is 1 ps in the clock arc's decks and 7 ps in the clear arc's."""
    results = []
    for job in jobs:
        value = 7 * PS if "RESET_B to Q" in job.deck.splitlines()[0] else 1 * PS
        results.append({key: 0.0 if key.startswith("nominal_") else value for key in job.expect})
    return results


def test_sensitivity_rows_of_both_arcs(context, monkeypatch):
    monkeypatch.setattr(spice, "run_jobs", stubbed)
    parameters = transistors.cell_parameters(context.kit, CORNER, context.netlist, CELL,
                                             transistors.read_fit(FIT, CORNER))[:2]
    slews, loads = np.array([10 * PS, 100 * PS]), np.array([1e-15, 2e-15])
    keys, tables, _, _ = delay_sensitivity.screened_runs(context, parameters, slews, loads)
    assert set(tables) == set(delay.delay_table_names(context.description))
    derate = context.header.number("slew_derate_from_library")
    for arc, value in ((clock_arc(context.description), 1 * PS), (clear_arc(context.description), 7 * PS)):
        for name, kind in delay.table_names(context.description, arc):
            expected = value if kind.startswith("cell_") else value / derate
            assert tables[name].shape == (len(keys), 2, 2)
            assert np.all(tables[name] == expected), name


def linear_runs(check_shift):
    """Parameter 0 moves every measurement by 10 ps and parameter 1 by 0.1 ps, or check_shift at (2, 4)."""
    batches = []

    def run(jobs, build, workers=None):
        batches.append(jobs)
        results = []
        for job in jobs:
            result = {}
            for key in job.expect:
                if key.startswith("nominal_"):
                    result[key] = 0.0
                    continue
                run_key, row, column = key.split("_")[:3]
                shift = 0.0
                if run_key.startswith("k"):
                    index, sign = int(run_key[1:-1]), 1 if run_key.endswith("p") else -1
                    small = check_shift if (row, column) == ("p2", "4") else 0.1 * PS
                    shift = sign * (10 * PS if index == 0 else small)
                result[key] = 100 * PS + shift
            results.append(result)
        return results

    return run, batches


def two_parameters_on_a_grid(context):
    parameters = transistors.cell_parameters(context.kit, CORNER, context.netlist, CELL,
                                             transistors.read_fit(FIT, CORNER))[:2]
    return parameters, np.linspace(10, 70, 7) * PS, np.linspace(1, 7, 7) * 1e-15


def test_screening_of_both_arcs(context, monkeypatch):
    run, batches = linear_runs(0.1 * PS)
    monkeypatch.setattr(spice, "run_jobs", run)
    parameters, slews, loads = two_parameters_on_a_grid(context)
    counts = {}
    keys, tables, _, record = delay_sensitivity.screened_runs(context, parameters, slews, loads, counts)
    assert record["dropped"] == [1]

    # 6 points with both parameters and 43 with one, in each arc
    assert counts["transients"] == 2 * (6 * 6 + 43 * 4)
    assert record["transients_without_screening"] == 2 * 49 * 6
    screened = [job for job in batches[1] if job.name.endswith("-screened")]
    assert len(screened) == len(batches[1]) == 2 * 7
    assert not any(key.startswith("k1") for job in screened for key in job.expect)

    # the dropped parameter keeps its runs at the anchors and nothing elsewhere
    table = tables["cell_fall"]
    assert table[keys.index("k1p"), 0, 6] == pytest.approx(100.1 * PS)
    assert table[keys.index("k1p"), 2, 4] == table[keys.index("k1m"), 3, 2] == 100 * PS


def test_screening_check_point_miss(context, monkeypatch):
    run, batches = linear_runs(2 * PS)
    monkeypatch.setattr(spice, "run_jobs", run)
    parameters, slews, loads = two_parameters_on_a_grid(context)
    with pytest.raises(delay_sensitivity.ScreeningError, match=r"at \(2, 4\): screened early sigma 10 ps"):
        delay_sensitivity.screened_runs(context, parameters, slews, loads)
    assert len(batches) == 1


def test_montecarlo_points_of_both_arcs(context):
    slews, loads = np.array([10 * PS, 100 * PS]), np.array([1e-15, 2e-15])
    positions = delay_samples.validation_positions(slews, loads)
    listed = delay_samples.points(context, slews, loads, positions)
    assert len(listed) == 2 * len(positions)
    assert len({item["key"] for item in listed}) == len(listed)
    assert {(item["related"], item["output"]) for item in listed} == {("CLK", "Q"), ("RESET_B", "Q")}
    assert delay_samples.table_columns(listed) == delay.delay_table_names(context.description)

    # each table takes its own arc's measurement at its own column
    results = []
    for sample in range(3):
        result = {}
        for item in listed:
            for edge in item["edges"]:
                scale = 7 if item["related"] == "RESET_B" else 1
                result[f"{item['key']}_{edge['name']}_delay"] = scale * (item["column"] + 1) * PS + sample * PS
                result[f"{item['key']}_{edge['name']}_transition"] = scale * PS
        results.append(result)
    _, measured = delay_samples.collect(results, [], listed, np.zeros(0), 1.0)
    clear = common.arc_prefix(context.description, clear_arc(context.description))
    assert np.allclose(measured[f"{clear}cell_fall"][0], [7 * PS, 14 * PS, 21 * PS, 28 * PS])
    plain = common.arc_prefix(context.description, clock_arc(context.description))
    assert np.allclose(measured[f"{plain}cell_fall"][2], [3 * PS, 4 * PS, 5 * PS, 6 * PS])


# Liberty of two delay arcs on one pin


def synthetic_result(description, header):
    """Nominal tables of every arc with distinct values, in the shape the writer reads."""
    slews = list(common.slew_grid(3))
    loads = list(np.geomspace(0.5e-15, 0.1e-12, 3))
    constraint_slews = list(common.constraint_grid(3))
    delays, constraints = {}, {}
    for number_, name in enumerate(delay.delay_table_names(description)):
        delays[name] = (np.arange(9).reshape(3, 3) * PS + (number_ + 1) * 10 * PS).tolist()
    for arc in description.arcs:
        prefix = common.arc_prefix(description, arc)
        for edge in dict.fromkeys(edge.edge for edge in arc.edges):
            if arc.kind == "pulse":
                level = "high" if edge == "rise" else "low"
                constraints[f"{prefix}pulse_{level}"] = [100 * PS, 110 * PS, 120 * PS]
            elif arc.kind == "constraint":
                constraints[f"{prefix}{common.family(arc)}_{edge}"] = (np.arange(9).reshape(3, 3) * PS).tolist()
    return {"cell": CELL, "corner": CORNER, "slews": slews, "loads": loads,
            "constraint_slews": constraint_slews, "max_capacitance": loads[-1],
            "delay": delays, "constraint": constraints,
            "capacitance": {f"{pin}_{edge}": 2e-15 for pin in description.inputs for edge in ("rise", "fall")},
            "output_energy": {key: np.full((3, 3), 1e-14 * (number_ + 1)).tolist() for number_, (_, _, key)
                              in enumerate(power.energy_keys(description, description.arcs_of("delay")))},
            "input_energy": {f"{pin}_{edge}": [1e-15] * 3 for pin in description.inputs
                             for edge in ("rise", "fall")},
            "leakage": [{"when": "CLK", "power": 1e-9}]}


def delay_sigma(description):
    sigma = {}
    for number_, name in enumerate(delay.delay_table_names(description)):
        base = np.arange(9, dtype=float).reshape(3, 3) * 0.1 * PS + (number_ + 1) * PS
        sigma[name] = {"early": base, "late": base * 1.2}
    return sigma


def written_library(tmp_path, kit, header, description, result, sigma):
    area = writer.cell_area(kit.path(f"libs.ref/{kit.library}/lef/{kit.library}.lef"), CELL)
    text = writer.cell_group(result, header, area, sigma, description)
    path = tmp_path / "cell.lib"
    counts = (len(result["slews"]), len(result["loads"]), len(result["constraint_slews"]))
    path.write_text(writer.library("vela_test", header, [text.rstrip("\n")], result["slews"], "test",
                                   counts, keep_sigma=True))
    return path


def test_two_delay_arcs_read_back(tmp_path, kit, header, description):
    result = synthetic_result(description, header)
    sigma = delay_sigma(description)
    path = written_library(tmp_path, kit, header, description, result, sigma)
    extra = readback.sigma_tables(result, sigma, header, description)
    assert {(table.related, table.timing_type) for table in extra} == {("CLK", "rising_edge"),
                                                                       ("RESET_B", "clear")}
    assert readback.compare(path, result, header, extra, description) == []


@pytest.mark.parametrize("order", [1, -1])
def test_read_back_tells_the_two_cell_fall_tables_apart(tmp_path, kit, header, description, order):
    result = synthetic_result(description, header)
    sigma = delay_sigma(description)
    path = written_library(tmp_path, kit, header, description, result, sigma)
    names = [common.arc_prefix(description, arc) + "cell_fall"
             for arc in (clock_arc(description), clear_arc(description))][::order]
    swapped = dict(sigma, **{names[0]: sigma[names[1]], names[1]: sigma[names[0]]})
    assert not np.array_equal(sigma[names[0]]["early"], sigma[names[1]]["early"])
    mismatches = readback.compare(path, result, header, readback.sigma_tables(result, swapped, header, description),
                                  description)
    assert any("RESET_B clear" in line for line in mismatches)
    assert any("CLK rising_edge" in line for line in mismatches)


# admission keyed by arc


def passing_rows(records):
    rows = {}
    for record in records:
        for row, column in validation.table_positions(record["table"], record["values"].shape):
            key = tuple(str(record[name]) for name in validation.KEY[:6]) + (str(row), str(column))
            rows[key] = {"table_hash": record["hash"], "result": "pass", "reason": ""}
    return rows


@pytest.mark.parametrize("kept", ["rising_edge", "clear"])
def test_admission_keyed_by_arc(tmp_path, kit, header, description, kept):
    result = synthetic_result(description, header)
    path = written_library(tmp_path, kit, header, description, result, delay_sigma(description))
    records = validation.sigma_groups(validation.read_library(path))
    falls = [record for record in records if record["table"] == "ocv_sigma_cell_fall"]
    assert {record["timing_type"] for record in falls} == {"rising_edge", "clear"}
    assert len({record["hash"] for record in falls}) == 4
    rows = passing_rows([record for record in records if record["timing_type"] == kept])
    text, left_out = validation.admit(path.read_text(), rows)
    assert left_out and all(kept not in place for place, _ in left_out)
    admitted = validation.sigma_groups(validation.parse_liberty(text))
    assert {record["timing_type"] for record in admitted} == {kept}


def test_written_tables_keep_the_timing_groups_apart(tmp_path, kit, header, description):
    result = synthetic_result(description, header)
    sigma = delay_sigma(description)
    library = validation.read_library(written_library(tmp_path, kit, header, description, result, sigma))
    clock = validation.written_tables(library, CELL, clock_arc(description))
    clear = validation.written_tables(library, CELL, clear_arc(description))
    assert len(clock) == 8 and len(clear) == 4
    name = common.arc_prefix(description, clear_arc(description)) + "cell_fall"
    read = clear[("ocv_sigma_cell_fall", "early")]["values"] * header.time_scale
    assert np.allclose(read, sigma[name]["early"], rtol=1e-6)


# constraint sigma of every constraint arc


def constraint_tables(description):
    tables = {}
    for offset, table in enumerate(constraint_sensitivity.constraint_tables(description)):
        base = np.arange(9, dtype=float).reshape(3, 3) * PS + (offset + 1) * PS
        tables[table] = {"early": base, "late": base * 1.1}
    return tables


def test_constraint_tables_of_every_arc(description):
    names = constraint_sensitivity.constraint_tables(description)
    assert names == ["setup_rise", "setup_fall", "hold_rise", "hold_fall", "recovery_rise", "removal_rise"]


def test_constraint_sigma_into_each_timing_group(tmp_path, kit, header, description):
    result = synthetic_result(description, header)
    area = writer.cell_area(kit.path(f"libs.ref/{kit.library}/lef/{kit.library}.lef"), CELL)
    text = writer.cell_group(result, header, area, None, description)
    tables = constraint_tables(description)
    axis = np.asarray(result["constraint_slews"])
    inserted = sigma_groups.insert_tables(text, description, tables, axis, header)
    path = sigma_groups.wrapped_library(type("C", (), {"header": header})(), inserted, result,
                                        tmp_path / "cell.lib")
    library = validation.read_library(path)
    assert sigma_groups.check_read_back(library, result, tables, axis, header, description) == []
    found = sigma_groups.read_tables(library, CELL, description)
    assert found[("removal_rise", "early")]["timing_type"] == "removal_rising"
    assert found[("removal_rise", "early")]["pin"] == "RESET_B"
    assert found[("recovery_rise", "late")]["timing_type"] == "recovery_rising"
    assert sigma_groups.sta_read(path, tmp_path) == []


@pytest.mark.parametrize("edited", ["recovery_rise", "removal_rise"])
def test_constraint_read_back_names_the_edited_arc(tmp_path, kit, header, description, edited):
    result = synthetic_result(description, header)
    area = writer.cell_area(kit.path(f"libs.ref/{kit.library}/lef/{kit.library}.lef"), CELL)
    tables = constraint_tables(description)
    axis = np.asarray(result["constraint_slews"])
    inserted = sigma_groups.insert_tables(writer.cell_group(result, header, area, None, description),
                                          description, tables, axis, header)
    path = sigma_groups.wrapped_library(type("C", (), {"header": header})(), inserted, result,
                                        tmp_path / "cell.lib")
    changed = {name: dict(value) for name, value in tables.items()}
    changed[edited]["early"] = tables[edited]["early"] * 1.01
    problems = sigma_groups.check_read_back(validation.read_library(path), result, changed, axis, header,
                                            description)
    assert len(problems) == 1 and problems[0].startswith(f"{edited} early")


def test_glitch_nominal_classified_and_search_checked():
    target = constraint_sensitivity.Target("removal_rise", (0, 0), (0, 0), PS, PS, -20 * PS)
    found = {"n_search_held": 1.0, "n_search_value": -20.3 * PS}
    assert constraint_sensitivity.classify(found, target, "glitch") == "glitch or final state"
    with pytest.raises(constraint_sensitivity.ConstraintError, match="never held"):
        constraint_sensitivity.classify(dict(found, n_search_held=0.0), target, "glitch")
    with pytest.raises(constraint_sensitivity.ConstraintError, match="more than 1 ps apart"):
        constraint_sensitivity.classify(dict(found, n_search_value=-21.2 * PS), target, "glitch")


def test_gate_rows_carry_each_arc(header, description):
    targets = [{"table": table, "subgrid": [0, 0], "position": [0, 0], "related": PS, "constrained": PS,
                "value": 0.0} for table in ("setup_rise", "removal_rise")]
    estimate = {key: np.array([10 * PS, 12 * PS]) for key in (
        "early", "late", "plain_early", "plain_late", "first_early", "first_late")}
    estimate.update({key: np.array([0.1 * PS, 0.1 * PS]) for key in (
        "early_error", "late_error", "plain_early_error", "plain_late_error", "difference_error")})
    estimate["correlation"] = np.array([0.9, 0.9])
    records = [{"target": target, "early": 10 * PS, "late": 10 * PS} for target in targets]
    sigma = {"constraint_slews": list(common.constraint_grid(9)), "subgrid": [0, 4, 8]}
    rows = validation.gate_rows(sigma, {"samples": 50}, {"records": records, "estimate": estimate},
                                {"cell": CELL}, header, 3.0, None, description)
    arcs = {(row["pin"], row["related_pin"], row["timing_type"]) for row in rows}
    assert arcs == {("D", "CLK", "setup_rising"), ("RESET_B", "CLK", "removal_rising")}


# removal of dfrtp_4: the glitch limit sets it, so every shift is re-bisected


@pytest.fixture(scope="module")
def removal(context):
    fit = transistors.read_fit(FIT, CORNER)
    parameters = transistors.cell_parameters(context.kit, CORNER, context.netlist, CELL, fit)
    parameters, _ = transistors.threshold_gains(context.kit, CORNER, context.models, context.build,
                                                parameters)
    slew = common.SLEW_RANGE[0]
    value = constraint.constraint_point(context, "removal_rise", slew, slew)
    target = constraint_sensitivity.Target("removal_rise", (0, 0), (0, 0), slew, slew, value)

    # X5, X15, X24 and X30 take RESET_B at their gates; X17 drives Q
    chosen = [parameter for parameter in parameters if parameter.device in ("X5", "X15", "X24", "X30")]
    counts = {}
    record = constraint_sensitivity.run_point(context, target, chosen, counts)

    # each shift again from the full bracket, and the nominal by the search deck's own bisection
    runs = [constraint_sensitivity.shift_run(parameter, sign, "search", None, "bisection")
            for parameter in chosen for sign in (1, -1)]
    full = {}
    for part, job in constraint_sensitivity.shift_jobs(context, target, chosen, runs, "full"):
        found = spice.run_jobs([job], context.build, 1)[0]
        for run in part:
            full[(run["parameter"], run["sign"])] = constraint_sensitivity.search_values(
                found, run, target, constraint_sensitivity.GLITCH_FIELDS["search"])
    return dict(target=target, parameters=chosen, record=record, counts=counts, full=full)


def test_removal_is_set_by_the_glitch_limit(removal):
    record = removal["record"]
    assert record["kind"] == "glitch or final state"
    assert record["screened"] == []
    assert "screening_transients" not in removal["counts"]
    assert record["method"] == "bisection"
    assert record["reference_delay"] is None


def test_removal_search_equals_a_full_bracket_bisection(removal):
    record = removal["record"]
    for parameter in removal["parameters"]:
        entry = record["parameters"][str(parameter.index)]
        for sign, side in ((1, "plus"), (-1, "minus")):
            path = record["nominal_search"] + entry[side]["change"]
            assert abs(path - removal["full"][(parameter.index, sign)]["value"]) <= common.RESOLUTION


def test_removal_search_takes_no_more_trials_than_its_bisection(removal):
    # the glitch limit is a step, so the search there is the bisection itself
    record = removal["record"]
    for parameter in removal["parameters"]:
        entry = record["parameters"][str(parameter.index)]
        for side in ("plus", "minus"):
            bracket = 2 * constraint_sensitivity.WIDTH * 2 ** entry[side]["widenings"]
            assert entry[side]["steps"] <= math.ceil(math.log2(bracket / common.RESOLUTION))


def test_removal_keeps_a_reset_stage_change(removal):
    record = removal["record"]
    changes = {}
    for parameter in removal["parameters"]:
        entry = record["parameters"][str(parameter.index)]
        assert not entry["screened"]
        changes[parameter.device] = (entry["plus"]["change"], entry["minus"]["change"])
    moved = [device for device, pair in changes.items() if max(map(abs, pair)) > common.RESOLUTION]
    assert moved, changes
    sigma = constraint_sensitivity.point_sigma(record, removal["parameters"])
    assert sigma["early"] > 0 and sigma["late"] > 0


def test_removal_report_says_nothing_was_screened(removal):
    record = dict(removal["record"], early=1 * PS, late=1 * PS, seconds=1.0, shares=[0.25] * 4)
    sigma = {"points": [record], "counts": removal["counts"], "seconds": 1.0,
             "parameters": [parameter.record() for parameter in removal["parameters"]]}
    section = constraint_sensitivity.report_section(sigma, "vela constraint-sigma", "0000000")
    assert "| glitch or final state | no | 0 | 0 | 4 | none |" in section
    assert "no parameter is screened" in section
