import os
import re
import shutil
from pathlib import Path

import pytest

from vela import spice
from vela.context import Context
from vela.extract import extract
from vela.kit import Kit, KitError, corner, full_models, trimmed_models
from vela.liberty.header import read_header
from vela.measure import common
from vela.measure import delay
from vela.spice import Job, number

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
CORNER = "tt_025C_1v80"
CELL = "sky130_fd_sc_hd__dfxtp_1"


@pytest.fixture(scope="module")
def kit():
    return Kit()


@pytest.fixture(scope="module")
def netlist(kit, tmp_path_factory):
    out = tmp_path_factory.mktemp("extract") / "extracted"
    return extract(kit, [CELL], out=out)[CELL]


@pytest.fixture(scope="module")
def models(kit, tmp_path_factory):
    """The trimmed include and a file holding the full library's .lib line."""
    folder = tmp_path_factory.mktemp("models")
    full = folder / "full.spice"
    full.write_text(full_models(kit, CORNER) + "\n")
    return {"trimmed": trimmed_models(kit, CORNER, build=folder / "build"), "full": full}


# kit lookup


def test_unknown_kit():
    with pytest.raises(KitError, match="nokit"):
        Kit("nokit")


def test_pdk_root_unset(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT"):
        Kit()


def test_missing_kit_file(tmp_path):
    (tmp_path / "sky130A").mkdir()
    kit = Kit(root=tmp_path)
    missing = tmp_path / "sky130A" / "libs.tech" / "none.spice"
    with pytest.raises(KitError, match=re.escape(str(missing))):
        kit.path("libs.tech/none.spice")


# trimmed models against the full library


def test_trimmed_delay_matches_full(kit, netlist, models, tmp_path):
    header = read_header(kit.liberty(CORNER), [CELL])
    slew = common.slew_grid(common.DELAY_POINTS)[3]
    loads = common.load_grid(header.max_capacitance[CELL] * header.capacitance_scale)
    jobs = []
    for name in ("trimmed", "full"):
        context = Context(kit=kit, corner=corner(CORNER), cell=CELL, netlist=netlist,
                                  models=models[name], header=header, build=tmp_path, workers=2)
        jobs.append(delay.delay_row(context, context.description.arcs_of("delay")[0], slew, [loads[0], loads[-1]], 0))
    trimmed, full = spice.run_jobs(jobs, tmp_path, workers=2)
    for key in jobs[0].expect:
        if key.endswith("_delay"):
            assert trimmed[key] == pytest.approx(full[key], rel=1e-6), key


def threshold_job(kit, models, width=0.42, length=0.15):
    conditions = corner(CORNER)

    # current flows from the drain source into the drain, so i(vd) is negative
    current = -100e-9 * width / length
    deck = (CASES / "nfet_threshold.spice").read_text().format(
        models=models, temp=number(conditions.temp), drain=number(0.05), width=width,
        length=length, vdd=number(conditions.vdd), current=number(current))
    return Job("nfet-threshold", deck, ["vth"])


def test_trimmed_threshold_matches_full(kit, models, tmp_path):
    trimmed = spice.run_job(threshold_job(kit, models["trimmed"]), tmp_path)["vth"]
    full = spice.run_job(threshold_job(kit, models["full"]), tmp_path)["vth"]
    print(f"nfet_01v8 W=0.42 L=0.15 threshold: trimmed {trimmed:.7g} V, full {full:.7g} V")
    assert 0.2 < trimmed < 1.0
    assert trimmed == pytest.approx(full, rel=1e-6)


# trimmed copy rebuild


def test_trimmed_models_rebuilt_on_source_change(tmp_path, monkeypatch):
    kit = Kit()
    build = tmp_path / "build"
    folder = build / "models" / CORNER
    body = folder / "devices.spice"
    manifest = folder / "manifest.json"

    # Set an old mtime after the first build so that a rewrite within the
    # file system's timestamp granularity still shows.
    trimmed_models(kit, CORNER, build=build)
    old = 1_000_000_000_000_000_000
    os.utime(body, ns=(old, old))
    first = manifest.read_text()
    trimmed_models(kit, CORNER, build=build)
    assert body.stat().st_mtime_ns == old
    assert manifest.read_text() == first

    # modified parameter copy
    process = corner(CORNER).process
    sources = kit.model_sources(process)
    copy = tmp_path / sources["parameters"][0].name
    shutil.copy(sources["parameters"][0], copy)
    with copy.open("a") as handle:
        handle.write("* modified copy\n")

    def patched(process):
        changed = Kit.model_sources(kit, process)
        changed["parameters"] = [copy] + changed["parameters"][1:]
        return changed

    monkeypatch.setattr(kit, "model_sources", patched)
    trimmed_models(kit, CORNER, build=build)
    assert body.stat().st_mtime_ns != old
    assert f".include {copy}" in body.read_text()
    assert manifest.read_text() != first

    # an edit in place changes only the text, not the path
    os.utime(body, ns=(old, old))
    second = manifest.read_text()
    with copy.open("a") as handle:
        handle.write("* modified again\n")
    trimmed_models(kit, CORNER, build=build)
    assert body.stat().st_mtime_ns != old
    assert manifest.read_text() != second
