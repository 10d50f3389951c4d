import copy
import dataclasses
import json
import math
from pathlib import Path

import numpy as np
import pytest

from vela import spice
from vela.cells import Edge, describe
from vela.checks import rebuilt, validation
from vela.context import Context
from vela.extract import extract
from vela.kit import Kit, corner, trimmed_models
from vela.liberty import sigma as sigma_groups
from vela.liberty import writer
from vela.liberty.header import read_header
from vela.measure import common
from vela.measure import constraint
from vela.variation import transistors
from vela.variation.montecarlo import constraint as constraint_samples
from vela.variation.montecarlo import delay as delay_samples
from vela.variation.sensitivity import constraint as constraint_sensitivity

CASES = Path(__file__).parent / "cases"
FIT = CASES / "sensitivity_fit_synthetic.json"
RESULT = CASES / "dfxtp_1_result.json"
CELL = "sky130_fd_sc_hd__dfxtp_1"
DESCRIPTION = describe(CELL)
CORNER = "tt_025C_1v80"
PS = 1e-12


@pytest.fixture(scope="module")
def kit():
    return Kit()


@pytest.fixture(scope="module")
def header(kit):
    return read_header(kit.liberty(CORNER), [CELL])


@pytest.fixture(scope="module")
def result():
    return json.loads(RESULT.read_text())


# points


def test_subgrid_first_middle_last():
    assert constraint_sensitivity.subgrid(9) == [0, 4, 8]
    assert constraint_sensitivity.subgrid(3) == [0, 1, 2]
    with pytest.raises(constraint_sensitivity.ConstraintError):
        constraint_sensitivity.subgrid(2)


def test_validation_targets_are_opposite_corners(result):
    found = constraint_sensitivity.targets(result, "validation")
    assert [target.key for target in found[:2]] == ["setup_rise_00", "setup_rise_22"]
    assert len(found) == 8
    last = np.asarray(result["constraint"]["hold_fall"])[-1, -1]
    assert found[-1].value == last and found[-1].position == (2, 2)
    assert len(constraint_sensitivity.targets(result, "subgrid")) == 36
    with pytest.raises(constraint_sensitivity.ConstraintError):
        constraint_sensitivity.targets(result, "corners")


def test_targets_reject_a_garbled_table(result):
    broken = copy.deepcopy(result)
    broken["constraint"]["hold_rise"] = broken["constraint"]["hold_rise"][:2]
    with pytest.raises(constraint_sensitivity.ConstraintError, match="hold_rise"):
        constraint_sensitivity.targets(broken, "validation")


@pytest.mark.parametrize("larger", ["setup_rise_S0", "setup_rise_S1"])
def test_target_of_several_side_states_is_measured_in_the_one_that_sets_it(result, larger):
    arc = DESCRIPTION.arcs_of("constraint")[0]
    pins = dict(DESCRIPTION.pins, S={"direction": "input"})
    edges = (Edge("rise", {"S": 0}, "pushout", "rise"),
             Edge("rise", {"S": 1}, "pushout", "rise"))
    two = dataclasses.replace(DESCRIPTION, pins=pins, arcs=(dataclasses.replace(arc, edges=edges),))
    states = copy.deepcopy(result)
    base = np.asarray(result["constraint"]["setup_rise"])
    states["constraint"] = {"setup_rise_S0": base.tolist(), "setup_rise_S1": base.tolist()}
    states["constraint"][larger] = (base + 3 * PS).tolist()
    states["constraint"]["setup_rise"] = (base + 3 * PS).tolist()
    found = constraint_sensitivity.targets(states, "validation", description=two)
    assert [target.table for target in found] == ["setup_rise", "setup_rise"]
    assert all(target.state == larger and target.measured == larger for target in found)
    assert found[0].value == pytest.approx(base[0, 0] + 3 * PS)
    assert f"set by {larger}" in found[0].place


# screening


def test_screen_candidates_just_past_the_bound():
    changes = {0: (10 * PS, -10 * PS), 1: (0.2499 * PS, -0.2499 * PS), 2: (0.2501 * PS, 0.0)}
    bounds = {index: (abs(plus), abs(minus)) for index, (plus, minus) in changes.items()}
    candidates = [index for index, pair in bounds.items() if max(pair) < constraint_sensitivity.SCREEN]
    assert candidates == [1]
    assert constraint_sensitivity.screened_set(changes, bounds, candidates) == [1]


def move_case(bound_first, bound_second):
    """One large unscreened parameter and two screened ones."""
    changes = {0: (5 * PS, -5 * PS), 1: (0.0, 0.0), 2: (0.0, 0.0)}
    bounds = {1: (bound_first, bound_first), 2: (bound_second, bound_second)}
    return changes, bounds


def test_sigma_move_just_past_the_limit():
    # unscreened variance 25 ps^2; each screened bound b adds at most 2 b^2
    limit = math.sqrt(((1 + constraint_sensitivity.SIGMA_MOVE) ** 2 - 1) * 25 / 2) * PS
    changes, bounds = move_case(limit * 0.999, 0.0)
    assert constraint_sensitivity.screened_set(changes, bounds, [1, 2]) == [1, 2]
    changes, bounds = move_case(limit * 1.001, 0.0)
    assert constraint_sensitivity.screened_set(changes, bounds, [1, 2]) == [2]


@pytest.mark.parametrize("first, second, kept", [(0.24, 0.1, [2]), (0.1, 0.24, [1])])
def test_largest_bound_goes_back_first_in_either_order(first, second, kept):
    changes = {0: (1 * PS, -1 * PS), 1: (0.0, 0.0), 2: (0.0, 0.0)}
    bounds = {1: (first * PS, 0.0), 2: (second * PS, 0.0)}
    assert constraint_sensitivity.screened_set(changes, bounds, [1, 2]) == kept


def test_nothing_stays_screened_without_an_unscreened_spread():
    changes = {0: (0.0, 0.0), 1: (0.0, 0.0)}
    assert constraint_sensitivity.screened_set(changes, {0: (0.1 * PS, 0.1 * PS), 1: (0.0, 0.0)}, [0, 1]) == [1]
    assert constraint_sensitivity.sigma_move(0.0, 0.0) == 0.0
    assert constraint_sensitivity.sigma_move(0.0, 1.0) == math.inf


@pytest.mark.parametrize("plus, minus", [(0.2, 0.05), (0.05, 0.2)])
def test_bound_variance_takes_the_worst_signs(plus, minus):
    worst = max(float(constraint_sensitivity.parameter_variance(a * plus, b * minus)) for a in (-1, 1) for b in (-1, 1))
    assert constraint_sensitivity.bound_variance(plus, minus) == pytest.approx(worst)
    assert worst == pytest.approx((plus + minus) ** 2 / 2 + ((plus - minus) / 2) ** 2)


def nominal_record(**changes):
    record = {"n_search_held": 1.0, "n_search_value": 70 * PS, "n_search_failing": 69.6 * PS,
              "n_failing_limit": 0.0, "n_failing_final": 1.0, "n_failing_glitch": 1.0,
              "n_reference_delay": 300 * PS, "n_delay": 330 * PS, "n_delay_captured": 1.0,
              "n_slope_value": 69 * PS, "n_slope_delay": 331 * PS, "n_slope_delay_captured": 1.0}
    record.update(changes)
    return record


def test_classify_pushout_and_glitch():
    target = constraint_sensitivity.Target("hold_rise", (0, 0), (0, 0), 5 * PS, 5 * PS, 70 * PS)
    assert constraint_sensitivity.classify(nominal_record(), target) == "pushout"
    assert constraint_sensitivity.classify(nominal_record(n_failing_limit=1.0, n_failing_glitch=0.0), target) != "pushout"
    assert constraint_sensitivity.classify(nominal_record(n_failing_final=0.0), target) != "pushout"
    with pytest.raises(constraint_sensitivity.ConstraintError, match="never held"):
        constraint_sensitivity.classify(nominal_record(n_search_held=0.0), target)
    with pytest.raises(constraint_sensitivity.ConstraintError, match="failing end of the nominal search passes"):
        constraint_sensitivity.classify(nominal_record(n_failing_limit=1.0), target)
    with pytest.raises(constraint_sensitivity.ConstraintError, match="printed no failing_final"):
        constraint_sensitivity.classify({key: value for key, value in nominal_record().items()
                                         if key != "n_failing_final"}, target)


@pytest.mark.parametrize("found, passes", [(70.999, True), (71.001, False), (69.001, True), (68.999, False)])
def test_nominal_search_just_past_the_table_value(found, passes):
    target = constraint_sensitivity.Target("hold_rise", (0, 0), (0, 0), 5 * PS, 5 * PS, 70 * PS)
    record = nominal_record(n_search_value=found * PS)
    if passes:
        assert constraint_sensitivity.classify(record, target) == "pushout"
    else:
        with pytest.raises(constraint_sensitivity.ConstraintError, match="more than 1 ps apart"):
            constraint_sensitivity.classify(record, target)


def test_slope_and_estimate():
    target = constraint_sensitivity.Target("setup_rise", (0, 0), (0, 0), 5 * PS, 5 * PS, 70 * PS)
    record = nominal_record()
    slope = constraint_sensitivity.nominal_slope(record, target)
    assert slope == pytest.approx(1.0)

    # a delay 3 ps later and a reference 1 ps later move the constraint by 1.9 ps
    screen = {"k0p_reference_delay": 301 * PS, "k0p_delay": 333 * PS, "k0p_delay_captured": 1.0}
    change, bound = constraint_sensitivity.estimate(record, screen, "k0p", slope)
    assert change == pytest.approx(1.9 * PS) and bound == pytest.approx(1.9 * PS)

    # a reference 4 ps later moves it the other way
    screen["k0p_reference_delay"] = 304 * PS
    change, bound = constraint_sensitivity.estimate(record, screen, "k0p", slope)
    assert change == pytest.approx(-1.4 * PS) and bound == pytest.approx(1.4 * PS)
    screen["k0p_delay_captured"] = 0.0
    assert constraint_sensitivity.estimate(record, screen, "k0p", slope) == (None, math.inf)
    with pytest.raises(constraint_sensitivity.ConstraintError, match="does not fall"):
        constraint_sensitivity.nominal_slope(nominal_record(n_slope_delay=329 * PS), target)
    with pytest.raises(constraint_sensitivity.ConstraintError, match="does not capture"):
        constraint_sensitivity.nominal_slope(nominal_record(n_slope_delay_captured=0.0), target)
    with pytest.raises(constraint_sensitivity.ConstraintError, match="from the passing end"):
        constraint_sensitivity.nominal_slope(nominal_record(n_slope_value=70 * PS), target)


def test_slope_taken_across_the_final_ends():
    # the delay rises 0.6 ps over the 0.3 ps from the passing to the failing end
    record = nominal_record(n_slope_value=69.7 * PS, n_slope_delay=330.6 * PS)
    target = constraint_sensitivity.Target("setup_rise", (0, 0), (0, 0), 5 * PS, 5 * PS, 70 * PS)
    assert constraint_sensitivity.nominal_slope(record, target) == pytest.approx(2.0)


# against a full bisection


@pytest.fixture(scope="module")
def simulated(kit, header, tmp_path_factory):
    folder = tmp_path_factory.mktemp("constraint_sigma")
    netlist = extract(kit, [CELL], out=folder / "extracted")[CELL]
    context = Context(kit=kit, corner=corner(CORNER), cell=CELL, netlist=netlist,
                              models=trimmed_models(kit, CORNER, build=folder), header=header,
                              build=folder, workers=3)
    fit = transistors.read_fit(FIT, CORNER)
    parameters = transistors.cell_parameters(kit, CORNER, netlist, CELL, fit)
    parameters, _ = transistors.threshold_gains(kit, CORNER, context.models, folder, parameters)
    slew = common.SLEW_RANGE[0]
    value = constraint.constraint_point(context, "setup_rise", slew, slew)
    target = constraint_sensitivity.Target("setup_rise", (0, 0), (0, 0), slew, slew, value)

    # X23 is the clock inverter's nfet, X22 the data input's nfet
    chosen = [parameter for parameter in parameters if parameter.device in ("X22", "X23")]
    counts = {}
    record = constraint_sensitivity.run_point(context, target, chosen, counts)
    runs = [constraint_sensitivity.shift_run(parameter, sign, "search", None) for parameter in chosen for sign in (1, -1)]
    full = {}
    for part, job in constraint_sensitivity.shift_jobs(context, target, chosen, runs, "full"):
        found = spice.run_jobs([job], folder, 1)[0]
        for run in part:
            full[(run["parameter"], run["sign"])] = constraint_sensitivity.search_values(found, run, target)["value"]
    return dict(context=context, target=target, parameters=chosen, record=record, full=full,
                counts=counts)


def test_path_equals_a_full_bisection(simulated):
    record, full, target = simulated["record"], simulated["full"], simulated["target"]
    assert record["kind"] == "pushout"
    for parameter in simulated["parameters"]:
        entry = record["parameters"][str(parameter.index)]
        assert entry["how"] == "searched", parameter.name
        for sign, side in ((1, "plus"), (-1, "minus")):
            path = record["nominal_search"] + entry[side]["change"]
            assert abs(path - full[(parameter.index, sign)]) <= common.RESOLUTION, (parameter.name, side)

            # the shift must move the constraint, or the comparison says nothing
            assert abs(full[(parameter.index, sign)] - target.value) > 1 * PS, (parameter.name, side)


def test_clock_and_data_shifts_move_setup_opposite_ways(simulated):
    record = simulated["record"]
    changes = {parameter.device: record["parameters"][str(parameter.index)]["plus"]["change"]
               for parameter in simulated["parameters"]}
    assert changes["X23"] < 0 < changes["X22"]


def sample_deck(simulated, with_delays):
    context, target = simulated["context"], simulated["target"]
    settings, point = constraint_sensitivity.point_fields(context, target)
    listed = [dict(key=target.key, target=target, point=point, sources=settings["sources"],
                   related=settings["related"], output=settings["output"],
                   value=spice.number(target.value), terms=[],
                   width=spice.number(constraint_samples.BRACKET_FLOOR))]
    slews = np.array(common.slew_grid(common.DELAY_POINTS))
    loads = np.array([1e-15, 2e-15, 4e-15])
    corners = delay_samples.points(context, slews, loads, delay_samples.validation_positions(slews, loads))
    delays = corners if with_delays else []
    return constraint_samples.sample_job(context, [], delays, listed, 1, 0).deck


def test_sample_deck_measures_delays_only_when_asked(simulated):
    with_delays = sample_deck(simulated, True)
    alone = sample_deck(simulated, False)
    assert with_delays.count("meas tran edge_delay") == 4 * 2
    assert "meas tran edge_delay" not in alone
    assert alone.count("\ntran ") == with_delays.count("\ntran ") - 4


def test_path_counts(simulated):
    counts = simulated["counts"]
    record = simulated["record"]

    # reference, two ends and the steps of the nominal search, the failing end's pass test and two delays
    assert counts["nominal_transients"] == record["nominal_transients"] >= 1 + 2 + 1 + 2
    assert counts["screening_transients"] == 2 * 2 * len(simulated["parameters"])
    searched = [entry for entry in record["parameters"].values() if entry["how"] == "searched"]
    assert counts.get("rebisection_transients", 0) == sum(entry[side]["transients"] for entry in searched
                                                          for side in ("plus", "minus"))


# Liberty


def tables_3x3():
    tables = {}
    for offset, table in enumerate(constraint_sensitivity.TABLES):
        base = np.arange(9, dtype=float).reshape(3, 3) * PS + (offset + 1) * PS
        tables[table] = {"early": base, "late": base * 1.1}
    return tables


def cell_text(result, header, kit):
    area = writer.cell_area(kit.path(f"libs.ref/{kit.library}/lef/{kit.library}.lef"), CELL)
    return writer.cell_group(result, header, area)


def wrapped(result, header, text, path):
    counts = (len(result["slews"]), len(result["loads"]), len(result["constraint_slews"]))
    path.write_text(writer.library("vela_test", header, [text.rstrip("\n")], result["slews"],
                                    "test", counts, keep_sigma=True))
    return path


def test_tables_read_back(result, header, kit, tmp_path):
    axis = np.asarray(result["constraint_slews"])
    tables = tables_3x3()
    text = sigma_groups.insert_tables(cell_text(result, header, kit), DESCRIPTION, tables, axis, header)
    path = wrapped(result, header, text, tmp_path / "cell.lib")
    assert sigma_groups.check_read_back(validation.read_library(path), result, tables, axis, header) == []
    assert text.count("ocv_sigma_rise_constraint") == 4
    assert text.count("sigma_type :") == 8


def test_read_back_catches_an_edited_value(result, header, kit, tmp_path):
    axis = np.asarray(result["constraint_slews"])
    tables = tables_3x3()
    text = sigma_groups.insert_tables(cell_text(result, header, kit), DESCRIPTION, tables, axis, header)
    path = wrapped(result, header, text, tmp_path / "cell.lib")
    edited = copy.deepcopy(tables)
    edited["hold_fall"]["late"][2, 2] *= 1.01
    problems = sigma_groups.check_read_back(validation.read_library(path), result, edited, axis, header)
    assert len(problems) == 1 and "hold_fall late" in problems[0]


def test_insert_fails_on_a_missing_group(result, header, kit):
    text = cell_text(result, header, kit).replace('timing_type : "hold_rising";',
                                                  'timing_type : "nothing";')
    with pytest.raises(constraint_sensitivity.ConstraintError, match="hold_fall, hold_rise"):
        sigma_groups.insert_tables(text, DESCRIPTION, tables_3x3(), np.asarray(result["constraint_slews"]), header)
    with pytest.raises(constraint_sensitivity.ConstraintError, match="no pin"):
        sigma_groups.insert_tables(text.replace('pin ("D")', 'pin ("E")'), DESCRIPTION, tables_3x3(),
                                   np.asarray(result["constraint_slews"]), header)


def test_opensta_reads_the_tables_with_no_warning(result, header, kit, tmp_path):
    axis = np.asarray(result["constraint_slews"])
    text = sigma_groups.insert_tables(cell_text(result, header, kit), DESCRIPTION, tables_3x3(), axis, header)
    path = wrapped(result, header, text, tmp_path / "cell.lib")
    assert sigma_groups.sta_read(path, tmp_path) == []


def test_opensta_warning_is_caught(result, header, kit, tmp_path):
    axis = np.asarray(result["constraint_slews"])
    text = sigma_groups.insert_tables(cell_text(result, header, kit), DESCRIPTION, tables_3x3(), axis, header)

    # one value short in the first setup row; OpenSTA 3.1.0 skips the sigma groups unread
    start = text.index('values ("', text.index("rise_constraint")) + len('values ("')
    text = text[:start] + text[text.index(", ", start) + 2:]
    path = wrapped(result, header, text, tmp_path / "short.lib")
    warnings = sigma_groups.sta_read(path, tmp_path)
    assert len(warnings) == 1 and "row has 2 columns" in warnings[0]


@pytest.mark.xfail(strict=False, reason="OpenSTA 3.1.0 looks constraint sigmas up as "
                   "ocv_sigma_*_constraiint and drops ocv_sigma_rise_constraint and _fall_constraint "
                   "without a warning: the setup slack at flop/D was -6.078 ps with both sigma tables, "
                   "one 50 times the other")
def test_constraint_sigma_moves_a_pocv_slack(result, header, kit, tmp_path):
    axis = np.asarray(result["constraint_slews"])
    small, large = tables_3x3(), tables_3x3()
    for table in constraint_sensitivity.TABLES:
        for sigma_type in ("early", "late"):
            large[table][sigma_type] = small[table][sigma_type] * 50
    slacks = []
    for name, tables in (("small", small), ("large", large)):
        text = sigma_groups.insert_tables(cell_text(result, header, kit), DESCRIPTION, tables, axis, header)
        path = wrapped(result, header, text, tmp_path / f"{name}.lib")
        slacks.append(pocv_setup_slack(path, tmp_path / name))
    assert slacks[0] != slacks[1]


def pocv_setup_slack(library, folder):
    import re
    import subprocess

    folder.mkdir()
    (folder / "top.v").write_text(
        "module top (clk, d, q);\n input clk, d;\n output q;\n"
        f" {CELL} flop (.CLK(clk), .D(d), .Q(q));\nendmodule\n")
    (folder / "run.tcl").write_text(
        f"read_liberty {library}\nread_verilog {folder / 'top.v'}\nlink_design top\n"
        "sta::set_pocv_mode normal\nsta::set_pocv_quantile 3\ncreate_clock -name clk -period 1 [get_ports clk]\n"
        "set_input_delay 0.9 -clock clk [get_ports d]\n"
        "report_checks -path_delay max -to flop/D -format end -digits 6\nexit\n")
    done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(folder / "run.tcl")],
                          capture_output=True, text=True, timeout=300)
    match = re.search(r"flop/D \(\S+\)\s+\S+\s+\S+\s+(-?[\d.]+)", done.stdout)
    assert match, done.stdout + done.stderr
    return float(match.group(1))


# rebuilt tolerance and rows


def sigma_with(value):
    return {"points": [{"target": {"table": "setup_rise", "subgrid": [0, 0]}, "early": value,
                        "late": value}]}


def committed(value):
    values = np.zeros((3, 3))
    values[0, 0] = value
    return {("setup_rise", kind): {"values": values} for kind in ("early", "late")}


def test_rebuilt_tolerance_just_past(header):
    scale = header.time_scale
    base = 10 * PS
    limit = max(validation.REBUILT_RELATIVE * base, validation.REBUILT_ABSOLUTE)
    assert rebuilt.rebuilt_differences(sigma_with(base + 0.99 * limit), committed(base / scale), header) == []
    found = rebuilt.rebuilt_differences(sigma_with(base + 1.01 * limit), committed(base / scale), header)
    assert len(found) == 2
    missing = rebuilt.rebuilt_differences(sigma_with(base), {}, header)
    assert missing and "no committed table" in missing[0]


def test_gate_uses_the_constraint_floor():
    reference = 5 * PS
    assert validation.gate(reference + 1.99 * PS, reference, floor=validation.CONSTRAINT_FLOOR)[1]
    assert not validation.gate(reference + 2.01 * PS, reference, floor=validation.CONSTRAINT_FLOOR)[1]
    large = 50 * PS
    assert validation.gate(large * 1.199, large, floor=validation.CONSTRAINT_FLOOR)[1]
    assert not validation.gate(large * 0.799, large, floor=validation.CONSTRAINT_FLOOR)[1]


def row(sigma_type, value, digest="0123456789abcdef"):
    return {"cell": CELL, "pin": "D", "related_pin": "CLK", "timing_type": "setup_rising",
            "table": "ocv_sigma_rise_constraint", "sigma_type": sigma_type, "slew_index": 0,
            "load_index": 0, "index_1": "0.005", "index_2": "0.005", "samples": 50,
            "sensitivity": value, "reference": value, "reference_error": 0.1 * PS, "plain": value,
            "plain_error": 0.2 * PS, "bound": 2 * PS, "error": 0.0, "result": "pass", "reason": "",
            "table_hash": digest}


def test_merge_rows_replaces_the_same_key(tmp_path):
    path = tmp_path / "rows.csv"
    other = dict(row("early", 5 * PS), table="ocv_sigma_cell_rise", pin="Q", timing_type="rising_edge")
    validation.write_rows(path, [other, row("early", 5 * PS)])
    validation.merge_rows(path, [row("early", 6 * PS), row("late", 7 * PS)])
    rows = validation.read_rows(path)
    assert len(rows) == 3
    key = validation.row_key(row("early", 0.0))
    assert rows[key]["sensitivity_ps"] == "6.0000"


def test_same_draws_catches_other_shifts():
    samples = {"samples": 2, "sample_seeds": [1, 2], "shifts": [[0.1], [0.2]],
               "delays": {"cell_rise": [[1.0], [2.0]]}}
    delays = {"samples": 3, "sample_seeds": [1, 2, 3], "shifts": [[0.1], [0.2], [0.3]],
              "measured": {"cell_rise": [[1.0], [2.0], [3.0]]}}
    assert constraint_samples.same_draws(samples, delays) == 2
    assert constraint_samples.same_draws(samples, None) is None
    with pytest.raises(constraint_sensitivity.ConstraintError, match="other shifts"):
        constraint_samples.same_draws(samples, dict(delays, shifts=[[0.1], [0.25], [0.3]]))
    with pytest.raises(constraint_sensitivity.ConstraintError, match="other seeds"):
        constraint_samples.same_draws(samples, dict(delays, sample_seeds=[1, 5, 3]))
    with pytest.raises(constraint_sensitivity.ConstraintError, match="other delays"):
        constraint_samples.same_draws(samples, dict(delays, measured={"cell_rise": [[1.0], [2.5], [3.0]]}))


def test_report_section_replaced_not_repeated(tmp_path):
    path = tmp_path / "sigma.md"
    constraint_sensitivity.write_section(path, "## Constraint sigma\n\nfirst\n")
    assert path.read_text() == "## Constraint sigma\n\nfirst\n"
    path.write_text("# Delay sigma\n\ntext\n\n## Constraint sigma\n\nold\n")
    constraint_sensitivity.write_section(path, "## Constraint sigma\n\nnew\n")
    assert path.read_text() == "# Delay sigma\n\ntext\n\n## Constraint sigma\n\nnew\n"


# early and late order in the gate


def gate_case(reference_early, reference_late, library_early, library_late, error=0.5 * PS):
    sigma = {"constraint_slews": list(np.geomspace(5e-12, 1.5e-9, 9)), "subgrid": [0, 4, 8]}
    record = {"target": {"table": "hold_fall", "subgrid": [2, 2]}, "early": library_early,
              "late": library_late}
    estimate = {"early": np.array([reference_early]), "late": np.array([reference_late]),
                "difference_error": np.array([error])}
    for sigma_type in ("early", "late"):
        value = estimate[sigma_type]
        estimate.update({f"{sigma_type}_error": value * 0.01, f"plain_{sigma_type}": value,
                         f"plain_{sigma_type}_error": value * 0.1, f"first_{sigma_type}": value})
    estimate["correlation"] = np.array([0.99])
    outcome = {"records": [record], "estimate": estimate}
    result = {"cell": CELL, "data": "D", "clock": "CLK"}
    return sigma, {"samples": 50}, outcome, result


THRESHOLD = 4.0


@pytest.mark.parametrize("reference, library, reason", [
    ((70 * PS, 76 * PS), (68 * PS, 74 * PS), ""),
    ((70 * PS, 76 * PS), (74 * PS, 68 * PS), "order"),
    ((76 * PS, 70 * PS), (74 * PS, 68 * PS), ""),
    ((76 * PS, 70 * PS), (68 * PS, 74 * PS), "order"),
])
def test_gate_order_in_both_senses(header, reference, library, reason):
    rows = validation.gate_rows(*gate_case(*reference, *library), header, THRESHOLD)
    assert [row["reason"] for row in rows] == [reason, reason]
    assert [row["result"] for row in rows] == ["miss" if reason else "pass"] * 2


def test_gate_order_just_past_the_threshold(header):
    error = 0.5 * PS
    swapped = (74 * PS, 68 * PS)
    inside = validation.gate_rows(*gate_case(70 * PS, 70 * PS + (THRESHOLD - 0.01) * error, *swapped, error),
                          header, THRESHOLD)
    assert [row["reason"] for row in inside] == ["", ""]
    past = validation.gate_rows(*gate_case(70 * PS, 70 * PS + (THRESHOLD + 0.01) * error, *swapped, error),
                        header, THRESHOLD)
    assert [row["reason"] for row in past] == ["order", "order"]


def test_gate_bound_and_order_together(header):
    rows = validation.gate_rows(*gate_case(70 * PS, 76 * PS, 90 * PS, 62 * PS), header, THRESHOLD)
    assert [row["reason"] for row in rows] == ["bound order", "order"]


def test_gate_order_fails_on_a_zero_error(header):
    with pytest.raises(validation.ValidationError, match="standard error"):
        validation.gate_rows(*gate_case(70 * PS, 76 * PS, 68 * PS, 74 * PS, error=0.0), header, THRESHOLD)
