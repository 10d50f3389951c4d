import argparse
import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from vela import spice
from vela.cells import read_cell_list
from vela.kit import Kit, SPECIAL_DEVICE, corner, full_models
from vela.netlist import read_subcircuit
from vela.variation import devices as devs
from vela.variation import pelgrom
from vela.variation.devices import DeviceError, Geometry
from vela.variation.pelgrom import PelgromError

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
CORNER = "tt_025C_1v80"
NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
PFET_HVT = "sky130_fd_pr__pfet_01v8_hvt"


@pytest.fixture(scope="module")
def kit():
    return Kit()


@pytest.fixture(scope="module")
def context(kit, tmp_path_factory):
    return pelgrom.Context(kit, corner(CORNER), tmp_path_factory.mktemp("pelgrom") / "build", 11)


def fresh_context(kit, folder, seed=11):
    return pelgrom.Context(kit, corner(CORNER), folder / "build", seed)


def thresholds(context, name, geometry, count, models, seed, queries=None, playback=None):
    device = devs.device(name)
    nominal = pelgrom.nominal_stage(context, {name: [geometry]})[(name, geometry)]["vth"]
    window = pelgrom.sweep(device, context.corner.vdd, nominal - 0.35, nominal + 0.35)
    job = pelgrom.array_job(context, f"test-{device.short}", device, [geometry] * count, models,
                            seed, window, queries=queries, playback=playback)
    result = spice.run_job(job, context.build)
    return pelgrom.samples(result, device, count, ("vth",) + tuple(queries or ()))


# the held-out bound


def test_bound_just_inside_passes_and_just_past_fails():
    assert pelgrom.within_bound(1.0999e-3, 1e-3)
    assert not pelgrom.within_bound(1.1001e-3, 1e-3)
    assert pelgrom.within_bound(0.9001e-3, 1e-3)
    assert not pelgrom.within_bound(0.8999e-3, 1e-3)
    assert pelgrom.holdout_error(1.1e-3, 1e-3) == pytest.approx(0.1)


def test_bound_rejects_a_zero_sigma():
    with pytest.raises(PelgromError, match="positive"):
        pelgrom.within_bound(1e-3, 0.0)


def test_sigma_standard_error():
    values = np.random.default_rng(1).normal(0, 2.0, 201)
    value, error = pelgrom.sigma(values)
    assert value == pytest.approx(np.std(values, ddof=1))
    assert error == pytest.approx(value / math.sqrt(400))
    with pytest.raises(PelgromError):
        pelgrom.sigma([1.0, 2.0])


# fits on synthetic data


GRID = [Geometry(w, l) for w in (0.42, 0.64, 1.0, 2.0, 5.0) for l in (0.15, 0.25, 0.5, 1.0)]
KNOWN = (3.2e-3, 0.0645, 0.254, 0.056)
HELD = [Geometry(0.5, 0.18), Geometry(0.8, 0.35), Geometry(1.5, 0.2), Geometry(3.0, 0.7)]


def test_factor_fit_recovers_exact_coefficients():
    sigmas = pelgrom.factor_model(KNOWN, ("A",) + pelgrom.FACTORS,
                                  [item.w for item in GRID], [item.l for item in GRID])
    fit = pelgrom.fit_factors(NFET, GRID, sigmas, sigmas * 0.05)
    for name, value in zip(fit.names, KNOWN):
        assert fit.value(name) == pytest.approx(value, rel=1e-6), name
    assert fit.chi2 == pytest.approx(0.0, abs=1e-12)


def noisy_sigmas(rng, true, count=200):
    return np.array([pelgrom.sigma(rng.normal(0, value, count))[0] for value in true])


def test_factor_fit_recovers_coefficients_from_noisy_sigmas():
    count = 200
    true = pelgrom.factor_model(KNOWN, ("A",) + pelgrom.FACTORS,
                                [item.w for item in GRID], [item.l for item in GRID])
    sigmas = noisy_sigmas(np.random.default_rng(7), true, count)
    fit = pelgrom.fit_factors(NFET, GRID, sigmas, sigmas / math.sqrt(2 * (count - 1)))
    for name, value in zip(fit.names, KNOWN):
        assert abs(fit.value(name) - value) < 3 * fit.error(name), name
    for item in HELD:
        value = pelgrom.factor_model(KNOWN, fit.names, item.w, item.l)
        assert abs(fit.predict(item) - value) < 3 * fit.prediction_error(item), item


def test_prediction_errors_are_calibrated():
    true = pelgrom.factor_model(KNOWN, ("A",) + pelgrom.FACTORS,
                                [item.w for item in GRID], [item.l for item in GRID])
    rng = np.random.default_rng(11)
    scores = []
    for _ in range(100):
        sigmas = noisy_sigmas(rng, true)
        fit = pelgrom.fit_factors(NFET, GRID, sigmas, sigmas / math.sqrt(398))
        scores += [(fit.predict(item) - value) / fit.prediction_error(item)
                   for item, value in zip(GRID, true)]
    assert abs(np.mean(scores)) < 0.25
    assert 0.85 < np.std(scores) < 1.15


def test_area_fit_without_factors():
    sigmas = np.array([6.2e-3 / math.sqrt(item.area) for item in GRID])
    fit = pelgrom.fit_factors(SPECIAL_DEVICE, GRID, sigmas, sigmas * 0.05, factors=())
    assert fit.names == ("A",)
    assert fit.value("A") == pytest.approx(6.2e-3, rel=1e-9)
    assert fit.value("a") == 0.0 and fit.error("a") == 0.0


def test_factor_fit_needs_more_points_than_parameters():
    with pytest.raises(PelgromError, match="cannot fit"):
        pelgrom.fit_factors(NFET, GRID[:4], [1e-3] * 4, [1e-4] * 4)


def test_plain_line_recovers_slope_and_intercept():
    sigmas = np.sqrt(4e-6 + (5e-3) ** 2 / np.array([item.area for item in GRID]))
    plain = pelgrom.fit_plain(GRID, sigmas, sigmas * 0.05)
    assert plain["area"] == pytest.approx(5e-3, rel=1e-9)
    assert plain["intercept"] == pytest.approx(4e-6, rel=1e-6)
    assert max(abs(item) for item in plain["residuals"]) < 1e-9


def test_length_fit_finds_a_known_term_and_a_zero():
    widths = np.array([0.42, 0.64, 1.0, 2.0, 5.0])
    known = np.sqrt(1e-6 + 4e-6 / widths)
    found = pelgrom.fit_length(widths, known, known * 0.05)
    assert found["slope"] == pytest.approx(4e-6, rel=1e-9)
    assert not found["zero"]
    flat = pelgrom.fit_length(widths, np.full(5, 1e-3), np.full(5, 5e-5))
    assert flat["zero"]


def test_alpha_fit_on_a_known_exponent():
    rng = np.random.default_rng(3)
    vth = 0.7 + rng.normal(0, 0.03, 500)
    ion = 2e-4 * (1.8 - vth) ** 1.45 * (1 + rng.normal(0, 1e-3, 500))
    alpha, error = pelgrom.fit_alpha(vth, ion, 1.8)
    assert alpha == pytest.approx(1.45, abs=0.01)
    assert error < 0.01


def test_alpha_fit_rejects_a_threshold_above_supply():
    with pytest.raises(PelgromError, match="below Vdd"):
        pelgrom.fit_alpha([0.7, 1.9, 0.8], [1e-4, 1e-4, 1e-4], 1.8)


def test_halves_correlation_sees_a_shared_draw():
    rng = np.random.default_rng(5)
    shared = rng.normal(0, 1, 500)
    correlated = np.concatenate([shared, shared + rng.normal(0, 0.3, 500)])
    r, limit = pelgrom.halves_correlation(correlated)
    assert r > limit
    r, limit = pelgrom.halves_correlation(rng.normal(0, 1, 1000))
    assert abs(r) < limit


def test_residual_spread_removes_a_quadratic_dependence():
    x = np.linspace(-1, 1, 101)
    value, _ = pelgrom.residual_spread(3 * x + 0.5 * x ** 2, x)
    assert value == pytest.approx(0.0, abs=1e-12)
    constant, _ = pelgrom.residual_spread(np.arange(10.0), np.zeros(10))
    assert constant == pytest.approx(np.std(np.arange(10.0), ddof=1))


# device names and bins


@pytest.mark.parametrize("name", ["sky130_fd_pr__nfet 01v8", "nfet_01v8!", "", None,
                                  "sky130_fd_pr__NFET_01v8"])
def test_garbled_device_name_fails(name):
    with pytest.raises(DeviceError, match="not a device name"):
        devs.device(name)


@pytest.mark.parametrize("name", ["sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__nfet_05v0_nvt"])
def test_unknown_device_fails(name):
    with pytest.raises(DeviceError, match=f"unknown device {name}"):
        devs.device(name)


def test_geometry_outside_the_bins_names_the_limits(kit):
    with pytest.raises(DeviceError) as caught:
        devs.find_bin(kit, "tt", NFET, Geometry(0.36, 0.15))
    message = str(caught.value)
    for text in ("W=0.36", "from 0.42 um up to 1010 um", "L from 0.15 um up to 20.2 um"):
        assert text in message
    with pytest.raises(DeviceError, match="from 0.36 um up to 0.42 um and L from 0.15 um up to "
                                          "0.18 um"):
        devs.find_bin(kit, "tt", SPECIAL_DEVICE, Geometry(0.42, 0.15))
    with pytest.raises(DeviceError, match="L=0.18"):
        devs.find_bin(kit, "tt", SPECIAL_DEVICE, Geometry(0.40, 0.18))
    with pytest.raises(DeviceError, match="L=25"):
        devs.find_bin(kit, "tt", PFET_HVT, Geometry(1.0, 25.0))


def test_bins_on_finger_width_and_shared_edges(kit):
    assert devs.find_bin(kit, "tt", NFET, Geometry(1.0, 0.15)).wmin == pytest.approx(1e-6)
    assert devs.find_bin(kit, "tt", NFET, Geometry(0.84, 0.15, 2)).wmax == pytest.approx(0.55e-6)
    with pytest.raises(DeviceError, match="nf=3"):
        devs.find_bin(kit, "tt", NFET, Geometry(1.0, 0.15, 3))


def test_bad_geometry_values_fail():
    with pytest.raises(DeviceError, match="positive"):
        Geometry(-0.42, 0.15)
    with pytest.raises(DeviceError, match="whole number"):
        Geometry(0.42, 0.15, 0)


# geometry files


def write(path, text):
    path.write_text(text)
    return path


def test_garbled_grid_line_fails_with_its_number(tmp_path):
    path = write(tmp_path / "grid.txt", f"# grid\n{NFET} 0.42 0.15 1 full\n{NFET} 0.42 0.15\n")
    with pytest.raises(PelgromError, match="grid.txt:3"):
        pelgrom.read_geometries(path, "full")
    path = write(tmp_path / "grid.txt", f"{NFET} 0.42 x 1 full\n")
    with pytest.raises(PelgromError, match="cannot read W, L and nf"):
        pelgrom.read_geometries(path, "full")


def test_grid_tags_and_duplicates(tmp_path):
    path = write(tmp_path / "grid.txt", f"{NFET} 0.42 0.15 1 fulll\n")
    with pytest.raises(PelgromError, match="unknown grid 'fulll'"):
        pelgrom.read_geometries(path, "full")
    path = write(tmp_path / "grid.txt", f"{NFET} 0.42 0.15 1\n")
    with pytest.raises(PelgromError, match="no grid named"):
        pelgrom.read_geometries(path, "full")
    path = write(tmp_path / "grid.txt", f"{NFET} 0.42 0.15 1 full\n{NFET} 0.42 0.15 1 reduced\n")
    with pytest.raises(PelgromError, match="listed twice"):
        pelgrom.read_geometries(path)
    path = write(tmp_path / "held.txt", f"{NFET} 0.5 0.18 1 full\n")
    with pytest.raises(PelgromError, match="unexpected fields"):
        pelgrom.read_geometries(path, tagged=False)
    path = write(tmp_path / "grid.txt", f"sky130_fd_pr__nfet_9v9 0.42 0.15 1 full\n")
    with pytest.raises(PelgromError, match="grid.txt:1: unknown device"):
        pelgrom.read_geometries(path, "full")
    with pytest.raises(PelgromError, match="missing"):
        pelgrom.read_geometries(tmp_path / "none.txt", "full")


def test_holdout_must_lie_between_fitted_points():
    fitted = [Geometry(0.42, 0.15), Geometry(5.0, 1.0), Geometry(0.42, 1.0), Geometry(5.0, 0.15)]
    pelgrom.check_holdout(NFET, [Geometry(0.8, 0.35)], fitted)
    with pytest.raises(PelgromError, match="W and L of a fit geometry"):
        pelgrom.check_holdout(NFET, [Geometry(0.42, 0.15, 2)], fitted)
    with pytest.raises(PelgromError, match="does not lie between"):
        pelgrom.check_holdout(NFET, [Geometry(0.42, 0.35)], fitted)


@pytest.mark.parametrize("grid", pelgrom.GRIDS)
def test_committed_geometries_are_inside_bins_and_held_out(kit, grid):
    fitted = pelgrom.read_geometries(ROOT / pelgrom.GRID_FILE, grid)
    holdout = pelgrom.read_geometries(ROOT / pelgrom.HOLDOUT_FILE, tagged=False)
    assert set(fitted) == set(devs.DEVICES) == set(holdout)
    for name in fitted:
        pelgrom.check_holdout(name, holdout[name], fitted[name])
        for item in fitted[name] + holdout[name]:
            devs.find_bin(kit, "tt", name, item)
            assert item.w <= 5.0 and item.l <= 1.0 and 1 <= item.nf <= 4


def test_full_grid_holds_every_cell_geometry(kit):
    fitted = pelgrom.read_geometries(ROOT / pelgrom.GRID_FILE, "full")
    for cell in read_cell_list(ROOT / "cells" / "seq6.txt"):
        for row in read_subcircuit(kit.cell_netlist, cell).devices.itertuples():
            geometry = Geometry(round(row.w, 6), round(row.l, 6), int(row.nf))
            assert geometry in fitted[row.model], (cell, row.name, geometry)


def test_cell_geometries_and_missing_netlist(tmp_path):
    cell = "sky130_fd_sc_hd__dfxtp_1"
    shutil.copy(CASES / "pelgrom_cell.spice", tmp_path / f"{cell}.spice")
    found = pelgrom.cell_geometries([cell], tmp_path)
    assert found == {NFET: {Geometry(0.42, 0.15): [cell]}, PFET_HVT: {Geometry(0.64, 0.15): [cell]}}
    with pytest.raises(PelgromError, match="run `vela extract` first"):
        pelgrom.cell_geometries(["sky130_fd_sc_hd__dfrtp_4"], tmp_path)


@pytest.fixture
def no_simulation(monkeypatch):
    def refuse(*_, **__):
        raise AssertionError("the command simulated before failing")

    monkeypatch.setattr(spice, "run_jobs", refuse)
    monkeypatch.setattr(spice, "run_job", refuse)


def arguments(tmp_path, **changes):
    cell = "sky130_fd_sc_hd__dfxtp_1"
    shutil.copy(CASES / "pelgrom_cell.spice", tmp_path / f"{cell}.spice")
    values = dict(kit="sky130A", build=str(tmp_path / "build"), device=[NFET], seed=11, mc=200,
                  dies=None, grid="reduced", grid_file=str(ROOT / pelgrom.GRID_FILE),
                  holdout_file=str(ROOT / pelgrom.HOLDOUT_FILE), cells=str(ROOT / "cells/seq6.txt"),
                  cell=[cell], extracted=str(tmp_path), corner=CORNER, jobs=2,
                  report=str(tmp_path / "pelgrom.md"))
    values.update(changes)
    return argparse.Namespace(**values)


@pytest.mark.parametrize("device, message", [
    ("nfet_01v8", "not a device name"),
    ("sky130_fd_pr__nfet_01v8 ", "not a device name"),
    ("sky130_fd_pr__pfet_01v8_lvt", "unknown device"),
])
def test_command_rejects_a_bad_device_before_simulating(tmp_path, no_simulation, device, message):
    with pytest.raises(SystemExit, match=f"vela pelgrom: .*{message}"):
        pelgrom.command_pelgrom(arguments(tmp_path, device=[device]))
    assert not (tmp_path / "build" / "runs").exists()


def test_command_rejects_a_geometry_outside_the_bins(tmp_path, no_simulation):
    grid = write(tmp_path / "grid.txt", "".join(
        f"{name} {w} {l} 1 reduced\n" for name in devs.DEVICES
        for w, l in ((0.42, 0.15), (0.42, 1.0), (5.0, 0.15), (5.0, 1.0), (1.0, 0.5), (2.0, 0.25))
        if name != SPECIAL_DEVICE) + f"{SPECIAL_DEVICE} 0.36 0.15 1 reduced\n"
        f"{SPECIAL_DEVICE} 0.36 0.3 1 reduced\n")
    with pytest.raises(SystemExit, match="special_nfet_01v8 W=0.36 um L=0.3 um nf=1 lies outside "
                                         "its model bins"):
        pelgrom.command_pelgrom(arguments(tmp_path, grid_file=str(grid)))
    assert not (tmp_path / "build" / "runs").exists()


def test_command_rejects_a_missing_netlist(tmp_path, no_simulation):
    with pytest.raises(SystemExit, match="run `vela extract` first"):
        pelgrom.command_pelgrom(arguments(tmp_path, cell=["sky130_fd_sc_hd__dlxtp_1"]))


def test_correlated_split_only_at_tt(tmp_path, kit):
    context = pelgrom.Context(kit, corner("ss_100C_1v60"), tmp_path / "build", 11)
    with pytest.raises(PelgromError, match="pass --dies 0"):
        pelgrom.die_stage(context, {NFET: [Geometry(0.42, 0.15)]}, 5)


# sweep and seeds


def test_sweep_on_the_lattice_and_signed():
    nfet, pfet = devs.device(NFET), devs.device(PFET)
    assert pelgrom.sweep(nfet, 1.8, 0.3512, 1.0488) == {"start": "0.35", "stop": "1.05",
                                                         "step": "0.005"}
    assert pelgrom.sweep(pfet, 1.8, -0.2, 2.5) == {"start": "-0", "stop": "-1.8", "step": "-0.005"}
    with pytest.raises(PelgromError, match="empty"):
        pelgrom.sweep(nfet, 1.8, 1.9, 2.0)


def test_deck_seeds_fixed_and_distinct():
    assert pelgrom.deck_seed(11, "fit", NFET, "w0.42") == pelgrom.deck_seed(11, "fit", NFET, "w0.42")
    seeds = {pelgrom.deck_seed(11, "kit", NFET, "w0.42", index) for index in range(10)}
    assert len(seeds) == 10
    assert pelgrom.deck_seed(12, "fit", NFET, "w0.42") != pelgrom.deck_seed(11, "fit", NFET, "w0.42")


def test_a_missing_threshold_fails(context):
    device = devs.device(NFET)
    job = pelgrom.array_job(context, "missing", device, [Geometry(0.42, 0.15)] * 3, "models.spice",
                            1, pelgrom.sweep(device, 1.8, 0.3, 1.0))
    with pytest.raises(spice.SpiceError, match="vth_2"):
        spice.parse_results("vela_vth_0 = 0.7\nvela_vth_1 = 0.71\n", job.expect, job.name)


# simulations


def test_instances_uncorrelated_and_rerun_identical(kit, tmp_path):
    geometry = Geometry(0.42, 0.15)
    count = 1000
    runs = []
    for folder in ("first", "second"):
        context = fresh_context(kit, tmp_path / folder)
        models = context.bin_models("mismatch", NFET, geometry)
        runs.append(thresholds(context, NFET, geometry, count, models,
                               context.seed_of("fit", NFET, geometry.key()))["vth"])
    assert np.array_equal(runs[0], runs[1])
    r, limit = pelgrom.halves_correlation(runs[0])
    print(f"halves correlation {r:+.4f}, limit {limit:.4f}")
    assert abs(r) < limit == pytest.approx(3 / math.sqrt(count))


def test_trimmed_mismatch_matches_full_library(kit, context, tmp_path):
    geometry = Geometry(0.42, 0.15)
    full = tmp_path / "full.spice"
    full.write_text(full_models(kit, CORNER, "mismatch") + "\n")
    trimmed = thresholds(context, NFET, geometry, 20, context.models("mismatch"), 5)["vth"]
    library = thresholds(context, NFET, geometry, 20, full, 5)["vth"]
    assert np.std(trimmed) > 0.01
    np.testing.assert_allclose(trimmed, library, rtol=1e-6)


@pytest.mark.parametrize("name, geometry", [
    (NFET, Geometry(1.0, 0.15)), (NFET, Geometry(0.84, 0.15, 2)), (PFET_HVT, Geometry(0.42, 0.18)),
    (PFET, Geometry(5.0, 1.0))])
def test_card_copy_matches_trimmed_copy(context, name, geometry):
    cut = thresholds(context, name, geometry, 20, context.bin_models("mismatch", name, geometry),
                     9, queries={"delvto": f"@m.xINDEX.{devs.device(name).instance}[delvto]"})
    whole = thresholds(context, name, geometry, 20, context.models("mismatch"), 9,
                       queries={"delvto": f"@m.xINDEX.{devs.device(name).instance}[delvto]"})
    np.testing.assert_array_equal(cut["vth"], whole["vth"])
    np.testing.assert_array_equal(cut["delvto"], whole["delvto"])


def test_card_copy_fails_loudly_for_another_geometry(context):
    device = devs.device(NFET)
    models = context.bin_models("mismatch", NFET, Geometry(0.42, 0.15))
    job = pelgrom.array_job(context, "wrong-card", device, [Geometry(2.0, 0.5)] * 2, models, 3,
                            pelgrom.sweep(device, 1.8, 0.3, 1.0))
    with pytest.raises(spice.SpiceError):
        spice.run_job(job, context.build)


def test_die_copy_shares_one_draw_and_the_kit_section_does_not(kit, context):
    geometry = Geometry(0.42, 0.15)
    names = [name for _, name, _ in devs.process_parameters(kit, "tt")]
    assert {"sw_polycd", "sw_activecd"} <= set(names)

    # the shipped section gives each instance its own process sample
    shipped = thresholds(context, NFET, geometry, 40, context.models("process"), 13)["vth"]
    assert np.std(shipped) > 1e-3

    # one drawn die: every instance the same
    deck = pelgrom.DECKS.get_template("array_die.sp.j2").render(
        tag=0, corner=CORNER, models=context.models("process"), seed=13, names=names)
    drawn = spice.run_job(spice.Job("test-die", deck, [f"die_{name}" for name in names]),
                          context.build)
    assert drawn["die_sw_polycd"] != 0.0
    models = devs.die_models(kit, CORNER, context.build,
                             {name: drawn[f"die_{name}"] for name in names}, "test")
    die = thresholds(context, NFET, geometry, 5, models, 13)["vth"]
    assert np.ptp(die) == 0.0

    # a die at the nominal values is the nominal corner
    nominal_values = {}
    for name in names:
        nominal_values[name] = 0.0 if name in ("sw_polycd", "sw_activecd") else drawn[f"die_{name}"]
    models = devs.die_models(kit, CORNER, context.build, nominal_values, "nominal-values")
    at_nominal = thresholds(context, NFET, geometry, 2, models, 13)["vth"]
    reference = thresholds(context, NFET, geometry, 2, context.models("nominal"), 13)["vth"]
    np.testing.assert_allclose(at_nominal, reference, rtol=1e-9)
    assert abs(die[0] - reference[0]) > 1e-5


def test_die_copy_needs_every_value(kit, context):
    with pytest.raises(DeviceError, match="no drawn value for"):
        devs.die_models(kit, CORNER, context.build, {"sw_polycd": 0.0}, "short")


def test_kit_sigma_against_hand_calculation(kit, context):
    # models_fet.spice: nfet_01v8 delvto = swx_vth (0.008*8/l+0.992)(0.035*7/w+0.965)
    # (0.001*56/(w*l)+0.999), with the mismatch term 3.356e-3 / sqrt(l w) of models_global
    w, l = 0.42, 0.15
    hand = (3.356e-3 / math.sqrt(w * l) * (0.064 / l + 0.992) * (0.245 / w + 0.965)
            * (0.056 / (w * l) + 0.999))
    geometry = Geometry(w, l)
    values = thresholds(context, NFET, geometry, 1000, context.bin_models("mismatch", NFET, geometry),
                        context.seed_of("hand", NFET), queries={"delvto": "@m.xINDEX."
                                                                "msky130_fd_pr__nfet_01v8[delvto]"})
    drawn, _ = pelgrom.sigma(values["delvto"])
    threshold, _ = pelgrom.sigma(values["vth"])
    print(f"nfet_01v8 0.42/0.15: hand {hand * 1e3:.2f} mV, drawn delvto {drawn * 1e3:.2f} mV, "
          f"threshold {threshold * 1e3:.2f} mV")
    assert hand == pytest.approx(55.4e-3, rel=0.01)
    assert drawn == pytest.approx(hand, rel=0.07)
    assert threshold == pytest.approx(hand, rel=0.10)


def test_playback_adds_the_fitted_shift_to_the_nominal_delvto(kit, context, tmp_path):
    name, geometry = PFET_HVT, Geometry(1.0, 0.15)
    fit = pelgrom.Fit(name, ("A", "a", "b", "c"), np.array([5e-3, 0.0, 0.0, 0.0]), np.zeros((4, 4)),
                      0.0, 10)
    include = pelgrom.write_playback(tmp_path / "model.spice",
                                     {name: {"fit": fit, "delvto_fit": fit}}, context)
    assert "vela_sigma_vth_pfet_01v8_hvt(w, l)" in include.read_text()
    assert "vela_sigma_delvto_pfet_01v8_hvt(w, l)" in include.read_text()
    playback = {"include": include, "function": pelgrom.playback_function(name)}
    query = {"delvto": f"@m.xINDEX.{devs.device(name).instance}[delvto]"}
    count = 400
    played = thresholds(context, name, geometry, count, context.bin_models("nominal", name, geometry),
                        21, queries=query, playback=playback)
    plain = thresholds(context, name, geometry, 2, context.bin_models("nominal", name, geometry),
                       21, queries=query)
    nominal = plain["delvto"][0]
    assert nominal == pytest.approx(-0.0025 / 0.15 + 4e-4 / 0.15, abs=1e-9)
    value, error = pelgrom.sigma(played["delvto"])
    expected = fit.predict(geometry)
    assert abs(value - expected) < 3 * error
    assert abs(np.mean(played["delvto"]) - nominal) < 3 * expected / math.sqrt(count)
