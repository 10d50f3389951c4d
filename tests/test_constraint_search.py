import json
import math
import re
import subprocess
import time
from pathlib import Path
from types import SimpleNamespace

import jinja2
import numpy as np
import pytest

from vela import plan, spice
from vela.cells import describe
from vela.context import Context
from vela.extract import extract
from vela.kit import Kit, corner, trimmed_models
from vela.liberty.header import read_header
from vela.measure import common
from vela.measure import constraint
from vela.spice import number
from vela.variation import transistors
from vela.variation.sensitivity import constraint as constraint_sensitivity

CASES = Path(__file__).parent / "cases"
FIT = CASES / "sensitivity_fit_synthetic.json"
CELL = "sky130_fd_sc_hd__dfxtp_1"
CORNER = "tt_025C_1v80"
PS = 1e-12


# stand-in


@pytest.mark.parametrize("plus, minus, stands", [
    (0.99, -0.99, True),
    (1.01, -0.99, False),
    (-0.99, 1.01, False),
    (0.8, 0.601, True),
    (0.8, 0.599, False),
    (0.599, 0.8, False),
    (0.3, -0.199, False),
    (0.3, -0.201, True),
])
def test_stand_in_just_past_each_limit(plus, minus, stands):
    # a tenth of a 10 ps sigma is 1 ps; 25% of 0.8 ps is 0.2 ps; below 0.4 ps the 0.1 ps floor decides
    assert constraint_sensitivity.stands_in(plus * PS, minus * PS, 10 * PS) is stands


def test_stand_in_needs_both_estimates_and_a_sigma():
    assert not constraint_sensitivity.stands_in(None, 0.1 * PS, 10 * PS)
    assert not constraint_sensitivity.stands_in(0.1 * PS, None, 10 * PS)
    assert not constraint_sensitivity.stands_in(0.1 * PS, 0.1 * PS, 0.0)
    assert not constraint_sensitivity.stands_in(0.1 * PS, 0.1 * PS, math.nan)


class Parameter:
    def __init__(self, index, shift):
        self.index, self.shift = index, shift


def record_of(changes):
    return {"parameters": {str(index): {"plus": {"change": plus}, "minus": {"change": minus}}
                           for index, (plus, minus) in changes.items()}}


def test_opposite_signs_keep_both_signs():
    parameters = [Parameter(0, 0.01), Parameter(1, 0.01)]

    # a linear response of 1 ps a sigma is symmetric; the same sizes with one sign are a curvature
    linear = constraint_sensitivity.point_sigma(record_of({0: (1 * PS, -1 * PS), 1: (0.0, 0.0)}), parameters)
    assert linear["sigma"] == pytest.approx(1 * PS, rel=1e-9)
    assert linear["early"] == pytest.approx(linear["late"], rel=0.02)
    bent = constraint_sensitivity.point_sigma(record_of({0: (1 * PS, 1 * PS), 1: (0.0, 0.0)}), parameters)
    assert bent["late"] > 2 * bent["early"]


def test_screened_sigma_skips_a_missing_estimate():
    pairs = [(3 * PS, -3 * PS), (None, 1 * PS), (4 * PS, -4 * PS)]
    assert constraint_sensitivity.screened_sigma(pairs) == pytest.approx(5 * PS)


# dropped at every screening point


def screened_record(subgrid, screened, bounds, changes):
    parameters = {}
    for index, (plus, minus) in changes.items():
        bound = bounds.get(index, (abs(plus), abs(minus)))
        parameters[str(index)] = {"plus": {"change": plus, "bound": bound[0]},
                                  "minus": {"change": minus, "bound": bound[1]}}
    return {"target": {"table": "setup_rise", "subgrid": list(subgrid)}, "screen": True,
            "screened": screened, "parameters": parameters}


@pytest.mark.parametrize("move, kept", [(0.009, [1]), (0.011, [])])
def test_dropped_bounds_past_one_percent_keep_them_all(move, kept):
    # one parameter of 10 ps at both signs; a bound b at both signs adds 2 b^2 to its 100 ps^2
    bound = math.sqrt(((1 + move) ** 2 - 1) * 100 / 2) * PS
    records = [screened_record(place, [1], {1: (bound, bound)}, {0: (10 * PS, -10 * PS), 1: (0.0, 0.0)})
               for place in constraint_sensitivity.SCREENING_PLACES]
    assert constraint_sensitivity.dropped_everywhere(records) == kept


def test_dropped_only_where_every_screening_point_dropped():
    changes = {0: (10 * PS, -10 * PS), 1: (0.0, 0.0), 2: (0.0, 0.0)}
    small = {1: (0.01 * PS, 0.01 * PS), 2: (0.01 * PS, 0.01 * PS)}
    records = [screened_record((0, 0), [1, 2], small, changes), screened_record((2, 2), [2], small, changes)]
    assert constraint_sensitivity.dropped_everywhere(records) == [2]
    assert constraint_sensitivity.dropped_everywhere(records[::-1]) == [2]
    assert constraint_sensitivity.dropped_everywhere([]) == []


# predicted start


def point_record(subgrid, changes, table="setup_rise"):
    record = record_of(changes)
    record["target"] = {"table": table, "subgrid": list(subgrid)}
    return record


def test_start_from_the_previous_point_of_the_row():
    records = [point_record((0, 0), {3: (1 * PS, -2 * PS)}), point_record((0, 2), {3: (5 * PS, -6 * PS)}),
               point_record((1, 0), {3: (7 * PS, -8 * PS)}), point_record((0, 0), {3: (9 * PS, 9 * PS)}, "hold_rise")]
    target = constraint_sensitivity.Target("setup_rise", (0, 1), (0, 4), PS, PS, 70 * PS)
    previous = constraint_sensitivity.previous_changes(records, target)
    assert previous == {(3, 1): 1 * PS, (3, -1): -2 * PS}
    assert constraint_sensitivity.prediction(70 * PS, previous, 0.5 * PS, 3, -1) == pytest.approx(68 * PS)

    # the nearest earlier column wins in either order
    target = constraint_sensitivity.Target("setup_rise", (0, 2), (0, 8), PS, PS, 70 * PS)
    found = constraint_sensitivity.previous_changes(records + [point_record((0, 1), {3: (2 * PS, -3 * PS)})],
                                                    target)
    assert found[(3, 1)] == 2 * PS
    found = constraint_sensitivity.previous_changes([point_record((0, 1), {3: (2 * PS, -3 * PS)})] + records,
                                                    target)
    assert found[(3, 1)] == 2 * PS


def test_start_without_a_previous_point():
    target = constraint_sensitivity.Target("setup_rise", (1, 0), (4, 0), PS, PS, 70 * PS)
    assert constraint_sensitivity.previous_changes([point_record((0, 0), {3: (1 * PS, 1 * PS)})], target) is None
    assert constraint_sensitivity.prediction(70 * PS, None, 0.5 * PS, 3, 1) == pytest.approx(70.5 * PS)
    assert constraint_sensitivity.prediction(70 * PS, None, None, 3, 1) == pytest.approx(70 * PS)


# the mode of the other points


def costed_record(how, transients=6, nominal=13):
    parameters = {str(index): {"how": kind, "plus": {"transients": transients}, "minus": {"transients": transients}}
                  for index, kind in enumerate(how)}
    return {"screen": True, "nominal_transients": nominal, "parameters": parameters}


def test_mode_costs_from_the_screening_points():
    records = [costed_record(["searched", "stand-in", "stand-in", "dropped"])]
    costs = constraint_sensitivity.mode_costs(records, 4, dropped=[3])
    assert costs == {"screen": 13 + 16 + 2 * 1 * 6, "skip": 13 + 2 * 3 * 6}
    assert constraint_sensitivity.mode_costs([], 4, []) is None


# the check point


def sloped_record(subgrid, slope, kind="pushout"):
    return {"target": {"subgrid": list(subgrid)}, "kind": kind, "slope": slope}


def test_steepest_point_in_either_order():
    records = [sloped_record((0, 0), 1.0), sloped_record((2, 2), 3.0), sloped_record((1, 1), 9.0, "glitch or final state")]
    assert constraint_sensitivity.steepest(records)["target"]["subgrid"] == [2, 2]
    assert constraint_sensitivity.steepest(records[::-1])["target"]["subgrid"] == [2, 2]
    assert constraint_sensitivity.steepest([sloped_record((0, 0), 1.0, "glitch or final state")]) is None

    # among equal slopes the first by index
    equal = [sloped_record((2, 0), 2.0), sloped_record((0, 2), 2.0)]
    assert constraint_sensitivity.steepest(equal)["target"]["subgrid"] == [0, 2]
    assert constraint_sensitivity.steepest(equal[::-1])["target"]["subgrid"] == [0, 2]


@pytest.mark.parametrize("sigma, error, passes", [
    (10.0, 0.2499, True), (10.0, 0.2501, False), (40.0, 0.3999, True), (40.0, 0.4001, False),
    (40.0, -0.4001, False)])
def test_check_point_just_past_its_limit(sigma, error, passes):
    record = sloped_record((0, 0), 1.0)
    searched = {"early": sigma * PS, "late": sigma * PS, "sigma": sigma * PS}
    built = {"early": (sigma + error) * PS, "late": sigma * PS, "sigma": sigma * PS}
    assert constraint_sensitivity.check_result(record, built, searched, 3)["passed"] is passes
    built = {"early": sigma * PS, "late": (sigma + error) * PS, "sigma": sigma * PS}
    assert constraint_sensitivity.check_result(record, built, searched, 3)["passed"] is passes


# the regula falsi in ngspice, on a synthetic pass test

SYNTHETIC = """* synthetic regula falsi
v1 a 0 1
r1 a 0 1
{% import "constraint_sensitivity.sp.j2" as sensitivity with context %}
{% macro trial(point) %}
let value = {{ point.function }}
set fq = "$&value"
let passing = (value gt 0){% if point.failing %} & ((($x) lt {{ point.failing[0] }}) | (($x) gt {{ point.failing[1] }})){% endif %}

if passing > 0.5
  set ok = 1
else
  set ok = 0
end
echo trial $x $ok
let count = $runs + 1
set runs = "$&count"
{% endmacro %}
.control
op
set runs = 0
set held = 1
set hi = {{ hi }}
set lo = {{ lo }}
set x = "$hi"
{{ trial(point) }}
set fhi = "$fq"
set x = "$lo"
{{ trial(point) }}
set flo = "$fq"
{{ sensitivity.falsi_steps(trial, point) }}
echo result $hi $lo $steps
.endc
.end
"""

# every name the imported deck needs to render as a module; its body is dropped
MODULE = dict(cell="cell", corner="corner", title="title", models="models", netlist="netlist", temp="25",
              options="", vdd="1.8", sources={}, loads={}, ports=[], step="5p", points=[], runs=[],
              parameters=[], related="CLK", output="Q", half="0.9", pushout=0.1,
              resolution=number(common.RESOLUTION), half_resolution=number(common.RESOLUTION / 2),
              width="12e-12", nominal_value="0")


def run_synthetic(tmp_path, function, hi, lo, failing=None):
    environment = jinja2.Environment(
        loader=jinja2.ChoiceLoader([jinja2.DictLoader({"synthetic.sp": SYNTHETIC}), spice.DECKS.loader]),
        undefined=jinja2.StrictUndefined, trim_blocks=True, lstrip_blocks=True)
    point = {"function": function, "failing": failing, "criterion": "pushout", "fixed": []}
    deck = environment.get_template("synthetic.sp").render(**MODULE, point=point, hi=number(hi), lo=number(lo))
    (tmp_path / "synthetic.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "synthetic.sp"], cwd=tmp_path, capture_output=True, text=True,
                          timeout=60)
    trials = [(float(x), int(float(ok))) for x, ok in re.findall(r"^trial (\S+) (\S+)$", done.stdout, re.M)]
    result = re.findall(r"^result (\S+) (\S+) (\S+)$", done.stdout, re.M)
    assert result, done.stdout + done.stderr
    hi, lo, steps = map(float, result[-1])
    return trials[2:], hi, lo, int(steps)


def test_falsi_ends_on_both_sides_of_the_root(tmp_path):
    root = 73.3e-12
    trials, hi, lo, steps = run_synthetic(tmp_path, f"1e10*($x - {root})", 90e-12, 60e-12)
    assert lo <= root < hi and hi - lo <= common.RESOLUTION
    assert steps == len(trials)


def test_secant_point_near_an_end_becomes_the_midpoint(tmp_path):
    # a step from -0.01 to +1 puts the secant 1% of the bracket from the failing end
    root = 81.7e-12
    trials, hi, lo, _ = run_synthetic(tmp_path, f"(($x) gt {root})*1.01 - 0.01", 90e-12, 60e-12)
    assert trials[0][0] == pytest.approx(75e-12, abs=1e-16)
    assert lo <= root < hi and hi - lo <= common.RESOLUTION


def test_secant_point_inside_the_quarters_is_kept(tmp_path):
    root = 73.3e-12
    trials, _, _, _ = run_synthetic(tmp_path, f"1e10*($x - {root})", 90e-12, 60e-12)
    assert trials[0][0] == pytest.approx(root, abs=1e-16)


def test_trial_failing_mid_search_is_the_failing_end(tmp_path):
    # fq passes above the root, but the pass test fails between 72 and 76 ps for another reason
    root = 70.0e-12
    trials, hi, lo, _ = run_synthetic(tmp_path, f"1e10*($x - {root})", 90e-12, 60e-12,
                                      failing=(number(72e-12), number(76e-12)))
    failed = [x for x, ok in trials if not ok and x > root]
    assert failed, trials
    assert 76e-12 - common.RESOLUTION <= lo <= 76e-12 < hi and hi - lo <= common.RESOLUTION


# against the searches by bisection, on the cell


@pytest.fixture(scope="module")
def cell(tmp_path_factory):
    kit = Kit()
    folder = tmp_path_factory.mktemp("constraint_search")
    netlist = extract(kit, [CELL], out=folder / "extracted")[CELL]
    context = Context(kit=kit, corner=corner(CORNER), cell=CELL, netlist=netlist,
                      models=trimmed_models(kit, CORNER, build=folder), header=read_header(kit.liberty(CORNER), [CELL]),
                      build=folder, workers=3)
    fit = transistors.read_fit(FIT, CORNER)
    parameters = transistors.cell_parameters(kit, CORNER, netlist, CELL, fit)
    parameters, _ = transistors.threshold_gains(kit, CORNER, context.models, folder, parameters)

    # X23 is the clock inverter's nfet, X22 the data input's nfet
    chosen = [parameter for parameter in parameters if parameter.device in ("X22", "X23")]
    slew = common.SLEW_RANGE[0]
    value = constraint.constraint_point(context, "hold_rise", slew, slew)
    target = constraint_sensitivity.Target("hold_rise", (0, 0), (0, 0), slew, slew, value)
    return dict(context=context, parameters=chosen, target=target)


def searched_record(context, target, parameters, search):
    """The nominal and each shift by one search, in decks of their own, as run_point takes them."""
    nominal = spice.run_jobs([constraint_sensitivity.nominal_job(context, target, search)], context.build, 1)[0]
    found = nominal["n_search_value"]
    runs = [constraint_sensitivity.shift_run(parameter, sign, "search", number(found), search)
            for parameter in parameters for sign in (1, -1)]
    record = {"parameters": {str(parameter.index): {"plus": {}, "minus": {}} for parameter in parameters}}
    steps = []
    for part, job in constraint_sensitivity.shift_jobs(context, target, parameters, runs, search):
        result = spice.run_jobs([job], context.build, 1)[0]
        for run in part:
            values = constraint_sensitivity.search_values(result, run, target)
            side = "plus" if run["sign"] > 0 else "minus"
            record["parameters"][str(run["parameter"])][side] = {"change": values["value"] - found,
                                                                 "value": values["value"]}
            steps.append(values["steps"])
    return record, steps


@pytest.mark.xfail(strict=False, reason="listed miss spec:same-deck-sigma: with X22 and X23 alone at hold_rise (0, 0) "
                   "the early sigma is 3.119 ps by regula falsi and 2.941 ps by bisection, 6.0% apart, because each "
                   "searched change carries up to 0.5 ps of its resolution")
def test_same_deck_nominals_give_one_sigma(cell):
    context, target, parameters = cell["context"], cell["target"], cell["parameters"]
    falsi, falsi_steps = searched_record(context, target, parameters, "falsi")
    bisection, bisection_steps = searched_record(context, target, parameters, "bisection")
    for name in ("early", "late", "sigma"):
        first = constraint_sensitivity.point_sigma(falsi, parameters)[name]
        second = constraint_sensitivity.point_sigma(bisection, parameters)[name]
        assert abs(first - second) <= 0.01 * second, (name, first, second)
    for index, entry in falsi["parameters"].items():
        for side in ("plus", "minus"):
            assert abs(entry[side]["value"] - bisection["parameters"][index][side]["value"]) <= common.RESOLUTION


# plan


@pytest.mark.parametrize("cell_name, table, nominal, screening", [
    (CELL, "setup_rise", 1 + 2 + 1 + 3, 2 * 2 * 3),
    ("sky130_fd_sc_hd__dfrtp_4", "removal_rise", 2 + 1, 0),
])
def test_plan_counts_the_nominal_search(cell_name, table, nominal, screening):
    context = Context(kit=Kit(), corner=corner(CORNER), cell=cell_name, netlist=None, models=None, header=None,
                      build=None, workers=1)

    # two points, three parameters, a 1 ps bracket halved once down to 0.5 ps
    planned = plan.Planned()
    plan.constraint_sigma(context, [table], 2, 3, planned)
    parts = {"nominal": 2 * nominal, "rebisection": 2 * 2 * 3 * (nominal - (3 if screening else 0))}
    if screening:
        parts["screening"] = 2 * screening
    assert planned.parts == parts


# tables side by side


def test_tables_side_by_side_keep_their_order_and_counts(monkeypatch):
    shares = []

    # the first table finishes last
    def points(context, targets, parameters, counts):
        shares.append(context.workers)
        time.sleep(0.2 if targets[0].table == "setup_rise" else 0.0)
        counts["search_transients"] = counts.get("search_transients", 0) + len(targets)
        return [target.key for target in targets], {"table": targets[0].table}

    monkeypatch.setattr(constraint_sensitivity, "table_points", points)
    context = Context(kit=None, corner=None, cell=CELL, netlist=None, models=None, header=None, build=None,
                      workers=7)
    chosen = [constraint_sensitivity.Target(table, place, place, 0.0, 0.0, 0.0)
              for table in ("setup_rise", "hold_fall") for place in ((0, 0), (2, 2))]
    counts = {"search_transients": 1}
    found, summaries = constraint_sensitivity.run_targets(context, chosen, [], counts)
    assert found == ["setup_rise_00", "setup_rise_22", "hold_fall_00", "hold_fall_22"]
    assert [summary["table"] for summary in summaries] == ["setup_rise", "hold_fall"]
    assert counts == {"search_transients": 5}
    assert shares == [4, 4]


@pytest.mark.parametrize("runs, workers, sizes", [(4, 7, [1, 1, 1, 1]), (64, 7, [8] * 8), (20, 4, [5] * 4)])
def test_few_shifts_spread_over_the_workers(monkeypatch, runs, workers, sizes):
    monkeypatch.setattr(constraint_sensitivity, "job", lambda context, target, name, used, part, value: name)
    context = Context(kit=None, corner=None, cell=CELL, netlist=None, models=None, header=None, build=None,
                      workers=workers)
    listed = [dict(parameter=0, key=f"k{index}") for index in range(runs)]
    only = SimpleNamespace(index=0)
    jobs = constraint_sensitivity.shift_jobs(context, None, [only], listed, "search")
    assert [len(part) for part, _ in jobs] == sizes
