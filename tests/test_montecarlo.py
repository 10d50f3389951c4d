import dataclasses
import json
import math
import re

import numpy as np
import pytest
from scipy import integrate, optimize, stats

from vela import spice
from vela.cells import read_cell_list
from vela.context import Context
from vela.extract import extract
from vela.kit import Kit, trimmed_models
from vela.liberty.header import read_header
from vela.measure import common
from vela.measure import delay
from vela.netlist import read_subcircuit
from vela.variation import statistics
from vela.variation.montecarlo import delay as delay_samples
from vela.variation.montecarlo import estimator
from vela.variation.montecarlo.estimator import MonteCarloError

CELL = "sky130_fd_sc_hd__dfxtp_1"
CORNER = "tt_025C_1v80"

# the smallest slews and loads, where a transient is cheapest
SLEWS = np.array([5e-12, 1.2936701183862228e-11])
LOADS = np.array([5e-16, 1.3104488762867927e-15])


@pytest.fixture(scope="module")
def kit():
    return Kit()


@pytest.fixture(scope="module")
def extracted(kit, tmp_path_factory):
    return extract(kit, [CELL], out=tmp_path_factory.mktemp("extracted"))[CELL]


@pytest.fixture(scope="module")
def context(kit, extracted, tmp_path_factory):
    build = tmp_path_factory.mktemp("build")
    return Context(kit=kit, corner=delay_samples.kits.corner(CORNER), cell=CELL,
                           netlist=extracted, models=trimmed_models(kit, CORNER, build),
                           header=read_header(kit.liberty(CORNER), [CELL]), build=build, workers=2)


@pytest.fixture(scope="module")
def parameters(kit, extracted):
    return estimator.drawn_parameters(kit, CORNER, extracted, CELL)


def with_models(context, mode):
    return dataclasses.replace(context, models=trimmed_models(context.kit, CORNER, context.build, mode))


# the drawn parameters


def test_drawn_parameters(parameters):
    assert len(parameters) == 32
    delvto = [parameter for parameter in parameters if parameter.term == "delvto"]
    special = [parameter for parameter in parameters if parameter.term != "delvto"]
    assert len(delvto) == 20 and len(special) == 12
    assert parameters[0].query == "@m.xdut.x0.msky130_fd_pr__nfet_01v8[delvto]"
    assert special[0].query == "@xdut.x1:sky130_fd_pr__special_nfet_01v8__model.1[vth0]"
    assert [parameter.index for parameter in parameters] == list(range(32))


def test_unknown_model_refused(kit, extracted):
    table = read_subcircuit(extracted, CELL).devices.copy()
    table.loc[0, "model"] = "sky130_fd_pr__nfet_nokit"
    with pytest.raises(MonteCarloError, match="no mismatch parameter"):
        estimator.drawn_parameters(kit, CORNER, extracted, CELL, table)


def test_plain_mosfet_refused(kit, extracted):
    table = read_subcircuit(extracted, CELL).devices.copy()
    table.loc[0, "name"] = "M0"
    with pytest.raises(MonteCarloError, match="not kit subcircuit instances"):
        estimator.drawn_parameters(kit, CORNER, extracted, CELL, table)


def test_tests_in_run(kit, tmp_path):
    cells = read_cell_list("cells/seq6.txt")
    folder = tmp_path / "extracted"
    extract(kit, cells, out=folder)
    assert estimator.tests_in_run(cells, lambda cell: folder / f"{cell}.spice", range(3)) == 612
    with pytest.raises(Exception, match="missing"):
        estimator.tests_in_run(cells, lambda cell: tmp_path / "none" / f"{cell}.spice", range(3))


# stimulus and decks


def measure_lines(deck):
    """Source, load, tran and measurement lines, with the measurement names taken off."""
    kept = []
    for line in deck.splitlines():
        if line.startswith(("alter @v", "alter cload", "tran ")):
            kept.append(line)
        elif line.startswith("meas tran") and " trig " in line:
            kept.append(re.sub(r"^meas tran \w+ ", "meas tran ", line))
    return kept


def test_points_match_delay_row(context):
    result_slews = common.slew_grid(common.DELAY_POINTS)
    loads = common.load_grid(1.62058e-13)
    for row, column in delay_samples.validation_positions(result_slews, loads):
        table = delay.delay_row(context, context.description.arcs_of("delay")[0], result_slews[row], [loads[column]], row)
        listed = delay_samples.points(context, result_slews, loads, [(row, column)])
        ours = delay_samples.render(context, "check", [], listed)
        assert measure_lines(ours) == measure_lines(table.deck)
        assert len(measure_lines(ours)) == 8


def test_validation_positions():
    assert delay_samples.validation_positions(range(7), range(7)) == [(0, 0), (0, 6), (6, 0), (6, 6)]
    with pytest.raises(MonteCarloError):
        delay_samples.validation_positions(range(1), range(7))


def test_sample_seeds_fixed_and_distinct(context, parameters):
    seeds = [estimator.sample_seed(1, CELL, index) for index in range(200)]
    assert len(set(seeds)) == 200
    assert seeds == [estimator.sample_seed(1, CELL, index) for index in range(200)]
    assert estimator.sample_seed(2, CELL, 0) != seeds[0]
    assert estimator.sample_seed(1, "sky130_fd_sc_hd__dfrtp_4", 0) != seeds[0]

    # a sample's deck does not depend on what else runs
    listed = delay_samples.points(context, SLEWS, LOADS, delay_samples.validation_positions(SLEWS, LOADS))
    alone = delay_samples.sample_job(context, parameters, listed, 1, 17)
    batch = [delay_samples.sample_job(context, parameters, listed, 1, index) for index in range(20)]
    assert batch[17].deck == alone.deck
    assert f".option seed={seeds[17]}" in alone.deck


def test_mismatch_holds_through_the_loop(context, parameters):
    mismatch = with_models(context, "mismatch")
    first = delay_samples.point(mismatch, SLEWS[0], LOADS[0], "a")
    other = delay_samples.point(mismatch, SLEWS[1], LOADS[1], "b")
    again = dict(first, key="c")
    listed = [first, other, again]
    keys = delay_samples.measurement_keys(listed)
    outcomes = []
    for seed in (11, 12):
        deck = delay_samples.render(mismatch, "loop check", parameters, listed, seed=seed)
        outcomes.append(spice.run_job(spice.Job(f"loop-{seed}", deck, keys), context.build))
    for result in outcomes:
        for parameter in parameters:
            assert result[f"before_{parameter.key}"] == result[f"after_{parameter.key}"]
        for edge in ("rise", "fall"):
            for kind in ("delay", "transition"):
                assert result[f"a_{edge}_{kind}"] == result[f"c_{edge}_{kind}"]

    # the draw is live: another seed moves the delay and the drawn values
    assert outcomes[0]["a_fall_delay"] != outcomes[1]["a_fall_delay"]
    assert outcomes[0]["before_0"] != outcomes[1]["before_0"]


def test_runs_and_records_shifts(context, parameters):
    counts = {}
    samples = delay_samples.run_samples(context, parameters, SLEWS, LOADS, 10, 1, counts)
    shifts = np.array(samples["shifts"])
    assert shifts.shape == (10, 32)
    assert np.all(shifts.std(axis=0) > 0)
    assert counts["transients"] == 40

    # the nominal part is subtracted: pfet_01v8_hvt delvto is not zero at nominal
    hvt = next(parameter for parameter in parameters if parameter.model.endswith("pfet_01v8_hvt"))
    assert samples["parsed"][hvt.index] < -0.005
    assert abs(shifts[:, hvt.index].mean()) < 3 * shifts[:, hvt.index].std() / math.sqrt(10) + 1e-3

    # the same samples come back whatever the worker count
    again = delay_samples.run_samples(dataclasses.replace(context, workers=1), parameters, SLEWS,
                                   LOADS, 10, 1)
    assert again["shifts"] == samples["shifts"] and again["measured"] == samples["measured"]


def test_no_mismatch_fails_after_the_first_samples(context, parameters, monkeypatch):
    real = delay_samples.kits.trimmed_models
    monkeypatch.setattr(delay_samples.kits, "trimmed_models",
                        lambda kit, corner, build, mode="nominal": real(kit, corner, build, "nominal"))
    started = []
    run = spice.run_jobs

    def counted(jobs, build="build", workers=None):
        started.extend(job.name for job in jobs)
        return run(jobs, build, workers)

    monkeypatch.setattr(delay_samples.spice, "run_jobs", counted)
    with pytest.raises(MonteCarloError, match="zero spread over the first 5"):
        delay_samples.run_samples(context, parameters, SLEWS, LOADS, 200, 1)
    assert len([name for name in started if "montecarlo-nominal" not in name]) == 5


def test_one_device_without_mismatch_fails(parameters):
    listed = [{"key": "p0_0"}]
    shifts = np.random.default_rng(1).normal(size=(5, 32))
    shifts[:, 7] = 0.0
    measured = {name: np.random.default_rng(2).normal(size=(5, 1)) for name in delay_samples.TABLES}
    with pytest.raises(MonteCarloError, match=parameters[7].name):
        delay_samples.check_spread(shifts, measured, parameters, listed)


def test_failed_run_is_an_error(context, parameters, monkeypatch):
    made = delay_samples.sample_job

    def broken(context, parameters, listed, seed, index):
        job = made(context, parameters, listed, seed, index)
        if index == 2:
            job.deck = job.deck.replace("tran ", "tran 0 ", 1)
        return job

    monkeypatch.setattr(delay_samples, "sample_job", broken)
    with pytest.raises(spice.SpiceError):
        delay_samples.run_samples(context, parameters, SLEWS, LOADS, 10, 1)


def test_moved_draw_refused(parameters):
    result = {f"before_{parameter.key}": 0.0 for parameter in parameters}
    result.update({f"after_{parameter.key}": 0.0 for parameter in parameters})
    result["after_3"] = 1e-12
    with pytest.raises(MonteCarloError, match="after it"):
        delay_samples.collect([result], parameters, [], np.zeros(len(parameters)), 1.0)


def test_too_few_samples_refused(context, parameters):
    with pytest.raises(MonteCarloError, match="more than the 5 checked first"):
        delay_samples.run_samples(context, parameters, SLEWS, LOADS, 5, 1)


# the kit sigmas


def kit_rows(parameters, scale=1.0):
    rows = {}
    for parameter in parameters:
        model, w, l, nf = parameter.geometry
        row = rows.setdefault(parameter.geometry, {"device": model, "w": w, "l": l, "nf": nf,
                                                   "count": 10000, "sigma_vth": 0.02,
                                                   "sigma_vth_error": 1e-4})
        sigma = scale * (1e-11 if parameter.term == "toxe" else 0.01 * (1 + 0.1 * parameter.index))
        row[f"sigma_{parameter.term}"] = sigma
        row[f"sigma_{parameter.term}_error"] = sigma / math.sqrt(2 * 9999)
    return {"corner": CORNER, "seed": 1, "decks": 10, "instances": 1000, "rows": list(rows.values())}


def write(path, data):
    path.write_text(json.dumps(data))
    return path


def test_kit_sigmas_read(tmp_path, parameters):
    table = estimator.read_kit_sigmas(write(tmp_path / "kit.json", kit_rows(parameters)), CORNER)
    sigmas, errors, counts = estimator.first_term_sigmas(parameters, table)
    assert sigmas.shape == (32,) and np.all(sigmas > 0) and np.all(counts == 10000)


@pytest.mark.parametrize("change, message", [
    (lambda data: data.update(corner="ss_100C_1v60"), "not tt_025C_1v80"),
    (lambda data: data["rows"][0].update(count=9999), "fewer than 10000"),
    (lambda data: data["rows"][0].update(sigma_delvto="0.01"), "not a number"),
    (lambda data: data["rows"][0].pop("w"), "unreadable row"),
    (lambda data: data.update(rows=[]), "no kit sigma rows"),
])
def test_garbled_kit_sigmas_refused(tmp_path, parameters, change, message):
    data = kit_rows(parameters)
    change(data)
    with pytest.raises(MonteCarloError, match=message):
        estimator.read_kit_sigmas(write(tmp_path / "kit.json", data), CORNER)


def test_missing_kit_sigmas_refused(tmp_path):
    with pytest.raises(MonteCarloError, match="run vela pelgrom"):
        estimator.read_kit_sigmas(tmp_path / "none.json", CORNER)
    (tmp_path / "bad.json").write_text("{")
    with pytest.raises(MonteCarloError, match="not JSON"):
        estimator.read_kit_sigmas(tmp_path / "bad.json", CORNER)


def test_geometry_without_kit_sigma_refused(tmp_path, parameters):
    table = estimator.read_kit_sigmas(write(tmp_path / "kit.json", kit_rows(parameters)), CORNER)
    moved = [dataclasses.replace(parameter, w=parameter.w * 2) if parameter.index == 4 else parameter
             for parameter in parameters]
    with pytest.raises(MonteCarloError, match="no kit sigma"):
        estimator.first_term_sigmas(moved, table)


# the check of the recorded shifts


def exact_ratio_shifts(parameters, sigmas, ratios, samples=200, seed=5):
    """Normal shifts scaled so that mean(x^2) / sigma^2 is exactly the given ratio."""
    draws = np.random.default_rng(seed).standard_normal((samples, len(parameters)))
    draws /= np.sqrt(np.mean(draws ** 2, axis=0))
    return draws * sigmas * np.sqrt(ratios)


def test_variance_bounds_for_the_whole_run():
    low, high = estimator.variance_bounds(200, 10000, 612)
    assert 0.58 < low < 0.60 and 1.55 < high < 1.57
    narrow = estimator.variance_bounds(200, 10000, 32)
    assert narrow[0] > low and narrow[1] < high


def test_shift_check_ratio_two_fails_and_one_passes(parameters):
    sigmas = np.full(len(parameters), 0.02)
    counts = np.full(len(parameters), 10000)
    generator = np.random.default_rng(7)
    right = generator.normal(0, 0.02, (200, len(parameters)))
    assert all(row["passed"] for row in estimator.shift_check(right, parameters, sigmas, counts, 612))
    wrong = right.copy()
    wrong[:, 5] *= math.sqrt(2)
    rows = estimator.shift_check(wrong, parameters, sigmas, counts, 612)
    assert [row["parameter"] for row in rows if not row["passed"]] == [parameters[5].name]


@pytest.mark.parametrize("side", ["low", "high"])
def test_shift_check_just_past_each_limit(parameters, side):
    sigmas = np.full(len(parameters), 0.02)
    counts = np.full(len(parameters), 10000)
    low, high = estimator.variance_bounds(200, 10000, 612)
    limit = low if side == "low" else high
    outward = 1 - 1e-4 if side == "low" else 1 + 1e-4
    inward = 1 + 1e-4 if side == "low" else 1 - 1e-4
    ratios = np.ones(len(parameters))
    ratios[3] = limit * outward
    ratios[9] = limit * inward
    rows = estimator.shift_check(exact_ratio_shifts(parameters, sigmas, ratios), parameters,
                                  sigmas, counts, 612)
    assert not rows[3]["passed"] and rows[9]["passed"]
    assert rows[3]["ratio"] == pytest.approx(ratios[3], rel=1e-9)


def test_shift_check_zero_spread_fails(parameters):
    sigmas = np.full(len(parameters), 0.02)
    counts = np.full(len(parameters), 10000)
    shifts = np.random.default_rng(3).normal(0, 0.02, (200, len(parameters)))
    shifts[:, 0] = 0
    rows = estimator.shift_check(shifts, parameters, sigmas, counts, 612)
    assert not rows[0]["passed"] and rows[0]["ratio"] == 0


def test_doubled_width_in_the_geometry_table_fails(tmp_path, parameters):
    """One device read at twice its W: the first term takes the sigma of the wrong geometry.

    pfet_01v8_hvt follows a plain area law in the kit, so the sigma at 2W is the
    true one over sqrt(2); the samples drew the true mismatch.
    """
    data = kit_rows(parameters)
    table = estimator.read_kit_sigmas(write(tmp_path / "kit.json", data), CORNER)
    sigmas, _, counts = estimator.first_term_sigmas(parameters, table)
    shifts = np.random.default_rng(11).normal(0, 1, (200, len(parameters))) * sigmas
    assert all(row["passed"] for row in estimator.shift_check(shifts, parameters, sigmas, counts, 612))

    target = next(parameter for parameter in parameters if parameter.model.endswith("pfet_01v8_hvt"))
    misread = [dataclasses.replace(parameter, w=parameter.w * 2) if parameter.device == target.device
               else parameter for parameter in parameters]
    model, w, l, nf = target.geometry
    data["rows"].append({"device": model, "w": round(2 * w, 6), "l": l, "nf": nf, "count": 10000,
                         "sigma_delvto": sigmas[target.index] / math.sqrt(2),
                         "sigma_delvto_error": 1e-5})
    table = estimator.read_kit_sigmas(write(tmp_path / "kit2.json", data), CORNER)
    wrong, _, counts = estimator.first_term_sigmas(misread, table)
    rows = estimator.shift_check(shifts, misread, wrong, counts, 612)
    assert [row["parameter"] for row in rows if not row["passed"]] == [target.name]
    assert rows[target.index]["ratio"] == pytest.approx(2, rel=0.3)


# the estimator


def quadratic_truth(curvature):
    """Early and late of y = x + c x^2 / 2 with x standard normal, by quadrature."""
    density = stats.norm.pdf

    def below(level):
        # y < level where x lies between the two roots of c x^2 / 2 + x - level
        roots = np.sort(np.roots([curvature / 2, 1, -level]).real)
        return stats.norm.cdf(roots[1]) - stats.norm.cdf(roots[0])

    median = optimize.brentq(lambda level: below(level) - 0.5, -2, 2, xtol=1e-14)

    # the far root lies where the density is nothing; quadrature needs finite ends there
    roots = np.clip(np.sort(np.roots([curvature / 2, 1, -median]).real), -40, 40)

    def square(x):
        return (x + curvature * x ** 2 / 2 - median) ** 2 * density(x)

    low = integrate.quad(square, roots[0], roots[1], epsabs=1e-13)[0]
    high = (integrate.quad(square, -40, roots[0], epsabs=1e-13)[0]
            + integrate.quad(square, roots[1], 40, epsabs=1e-13)[0])
    return math.sqrt(2 * low), math.sqrt(2 * high)


def test_quadratic_truth_of_a_line():
    early, late = quadratic_truth(1e-9)
    assert early == pytest.approx(1, rel=1e-6) and late == pytest.approx(1, rel=1e-6)


def test_estimator_recovers_a_known_answer():
    """y = q(x) + e, q quadratic and e independent normal: truth by quadrature.

    x is one standard normal shift; y = a x + c x^2 / 2 + e with e of sigma tau.
    The control variate takes q with slightly wrong coefficients, which must
    cost precision but not bias, and the first term is exact for that q.
    """
    curvature, tau = 0.3, 0.25
    runs, samples = 300, 200
    generator = np.random.default_rng(20)

    # the truth for y by a large draw of the exact model
    big = generator.standard_normal(4_000_000)
    noise = generator.standard_normal(4_000_000) * tau
    truth = statistics.semideviations(big + curvature * big ** 2 / 2 + noise)

    slope_model, curvature_model = 0.9, 0.25
    first = statistics.early_late(np.array([[slope_model]]), np.array([[curvature_model]]),
                                  np.array([1.0]))[:2]
    estimates, errors, plains = [], [], []
    for _ in range(runs):
        x = generator.standard_normal(samples)
        y = x + curvature * x ** 2 / 2 + generator.standard_normal(samples) * tau
        q = slope_model * x + curvature_model * x ** 2 / 2
        result = estimator.estimate(y[:, None], q[:, None], first, count=400)
        estimates.append([result["early"][0], result["late"][0]])
        errors.append([result["early_error"][0], result["late_error"][0]])
        plains.append([result["plain_early"][0], result["plain_late"][0]])
    estimates, errors, plains = np.array(estimates), np.array(errors), np.array(plains)

    # unbiased within four standard errors of the mean of 300 runs
    spread = estimates.std(axis=0, ddof=1)
    assert np.all(np.abs(estimates.mean(axis=0) - np.array(truth)) < 4 * spread / math.sqrt(runs))

    # the bootstrap error matches the run-to-run spread, and beats the plain estimate
    assert np.all(np.abs(errors.mean(axis=0) / spread - 1) < 0.2)
    assert np.all(spread < 0.75 * plains.std(axis=0, ddof=1))


def test_estimator_with_an_exact_control_has_no_spread_but_the_first_term():
    x = np.random.default_rng(4).standard_normal(200)
    q = 2 * x + 0.1 * x ** 2
    result = estimator.estimate(q[:, None], q[:, None], (np.array([2.5]), np.array([1.5])))
    assert result["early"][0] == pytest.approx(2.5) and result["late"][0] == pytest.approx(1.5)
    assert result["early_error"][0] == 0 and result["late_error"][0] == 0


def test_quadrature_skew_matches_the_draws():
    early, late = quadratic_truth(0.3)
    draws = np.random.default_rng(9).standard_normal(4_000_000)
    sampled = statistics.semideviations(draws + 0.3 * draws ** 2 / 2)
    assert early < late
    assert early == pytest.approx(sampled[0], rel=3e-3) and late == pytest.approx(sampled[1], rel=3e-3)


def test_estimator_refuses_flat_or_garbled_samples():
    x = np.random.default_rng(4).standard_normal(200)
    with pytest.raises(MonteCarloError, match="zero spread"):
        estimator.estimate(np.ones((200, 1)), x[:, None], (np.array([1.0]), np.array([1.0])))
    with pytest.raises(statistics.StatisticsError, match="not finite"):
        estimator.estimate(np.full((200, 1), np.nan), x[:, None], (np.array([1.0]), np.array([1.0])))
    with pytest.raises(MonteCarloError, match="differ"):
        estimator.estimate(x[:, None], x[:100, None], (np.array([1.0]), np.array([1.0])))


def test_first_term_error_weights_the_kit_sigma_errors():
    slopes = np.array([[1.0], [0.0]])
    curvatures = np.zeros((2, 1))
    sigmas = np.array([0.01, 0.01])
    early, late, early_error, late_error = estimator.first_term(
        slopes, curvatures, sigmas, np.array([1e-4, 5e-4]))
    assert early[0] == pytest.approx(0.01, rel=1e-6)

    # only the parameter that moves the response counts
    assert early_error[0] == pytest.approx(0.01 * 0.01, rel=1e-6)


# the stored samples


def test_samples_file_refused_when_garbled(tmp_path):
    with pytest.raises(MonteCarloError, match="run vela montecarlo"):
        delay_samples.read_samples(tmp_path / "none.json")
    good = {"cell": CELL, "corner": CORNER, "samples": 2, "slews": [1, 2], "loads": [1, 2],
            "positions": [[0, 0]], "parameters": [{}], "parsed": [0], "shifts": [[0.1], [0.2]],
            "measured": {name: [[1.0], [2.0]] for name in delay_samples.TABLES}}
    assert delay_samples.read_samples(write(tmp_path / "good.json", good))["samples"] == 2
    short = dict(good, shifts=[[0.1]])
    with pytest.raises(MonteCarloError, match="shape"):
        delay_samples.read_samples(write(tmp_path / "short.json", short))
    bad = dict(good, measured=dict(good["measured"], cell_rise=[[1.0], [float("nan")]]))
    with pytest.raises(MonteCarloError, match="not finite"):
        delay_samples.read_samples(write(tmp_path / "bad.json", bad))
    missing = {key: value for key, value in good.items() if key != "shifts"}
    with pytest.raises(MonteCarloError, match="no shifts"):
        delay_samples.read_samples(write(tmp_path / "missing.json", missing))


def test_nominal_deck_gives_the_nominal_table_value(context, parameters):
    """With the nominal models the sample deck measures what vela char measures."""
    plain = with_models(context, "nominal")
    listed = delay_samples.points(plain, SLEWS, LOADS, [(1, 1)])
    deck = delay_samples.render(plain, "nominal check", parameters, listed)
    ours = spice.run_job(spice.Job("nominal-check", deck, delay_samples.measurement_keys(listed)),
                         context.build)
    table = delay.delay_row(plain, plain.description.arcs_of("delay")[0], SLEWS[1], [LOADS[1]], 1)
    theirs = spice.run_job(table, context.build)
    for edge in ("rise", "fall"):
        for kind in ("delay", "transition"):
            assert ours[f"p1_1_{edge}_{kind}"] == pytest.approx(theirs[f"p1_0_{edge}_{kind}"], rel=1e-6)
    assert ours["p1_1_rise_delay"] != pytest.approx(ours["p1_1_fall_delay"], rel=1e-3)
