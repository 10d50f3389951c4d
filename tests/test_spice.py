import pytest

from vela import spice
from vela.spice import Job, SpiceError, cache_key, parse_results, run_job, run_jobs

DIVIDER = """* divider
.include {netlist}
vin in 0 1.8
.control
set numdgt=12
op
let vela_out = v(out)
print vela_out
.endc
.end
"""


def write_divider(folder, lower="2k"):
    netlist = folder / "divider.spice"
    netlist.write_text(f"r1 in out 1k\nr2 out 0 {lower}\n")
    return netlist


def divider_job(netlist, name="divider"):
    return Job(name, DIVIDER.format(netlist=netlist), ["out"])


def cache_files(build):
    folder = build / "cache"
    return sorted(folder.glob("*.json")) if folder.exists() else []


def run_folders(build):
    folder = build / "runs"
    return sorted(folder.iterdir()) if folder.exists() else []


# cache key


def test_cache_key_follows_included_file(tmp_path):
    netlist = write_divider(tmp_path)
    deck = divider_job(netlist).deck
    first = cache_key(deck)
    assert cache_key(deck) == first
    netlist.write_text(netlist.read_text().replace("2k", "3k"))
    assert cache_key(deck) != first


def test_cache_key_same_in_another_folder(tmp_path):
    keys = []
    for name in ("first", "second"):
        folder = tmp_path / name
        folder.mkdir()
        keys.append(cache_key(divider_job(write_divider(folder)).deck))
    assert keys[0] == keys[1]


def test_cache_key_follows_spiceinit(tmp_path, monkeypatch):
    deck = divider_job(write_divider(tmp_path)).deck
    first = cache_key(deck)
    monkeypatch.setattr(spice, "SPICEINIT", spice.SPICEINIT + "set rndseed=1\n")
    assert cache_key(deck) != first


# runs and the cache


def test_run_job_and_cache(tmp_path, monkeypatch):
    build = tmp_path / "build"
    netlist = write_divider(tmp_path)
    job = divider_job(netlist)
    assert run_job(job, build)["out"] == pytest.approx(1.2, rel=1e-9)
    assert len(cache_files(build)) == 1
    folders = run_folders(build)

    # a second run must come from the cache
    def refuse(*args, **kwargs):
        raise AssertionError("ngspice ran on a cached deck")

    with monkeypatch.context() as patch:
        patch.setattr(spice.subprocess, "Popen", refuse)
        assert run_job(job, build)["out"] == pytest.approx(1.2, rel=1e-9)
    assert run_folders(build) == folders

    # an upper case key is found both in a fresh run and in the cache
    upper = Job("divider", DIVIDER.format(netlist=netlist), ["OUT"])
    with monkeypatch.context() as patch:
        patch.setattr(spice.subprocess, "Popen", refuse)
        assert run_job(upper, build)["OUT"] == pytest.approx(1.2, rel=1e-9)

    # an edited include is a cache miss
    write_divider(tmp_path, lower="1k")
    assert run_job(job, build)["out"] == pytest.approx(0.9, rel=1e-9)
    assert len(cache_files(build)) == 2
    assert len(run_folders(build)) == len(folders) + 1


# failing decks

FAILING = {
    "unknown-subcircuit": "X1 in 0 nosuchmodel",
    "unknown-model": "m1 in in 0 0 nosuchmodel",
    "bad-expression": "r1 in 0 {1k+}",
    "unknown-command": ".foo bar",
    "short-instance": "r1 in",
}


@pytest.mark.parametrize("line", FAILING.values(), ids=FAILING.keys())
def test_failing_deck(tmp_path, line):
    build = tmp_path / "build"
    deck = ("* failing\nvin in 0 1.8\nr0 in 0 1k\n" + line
            + "\n.control\nop\nlet vela_out = v(in)\nprint vela_out\n.endc\n.end\n")
    with pytest.raises(SpiceError):
        run_job(Job("failing", deck, ["out"]), build)
    assert cache_files(build) == []


def control_deck(*lines):
    return ("* control\nvin in 0 pwl(0 0 1n 1.8)\nr0 in 0 1k\n.control\nset numdgt=12\n"
            + "\n".join(lines) + "\n.endc\n.end\n")


def test_failing_measure(tmp_path):
    deck = control_deck("tran 10p 2n", "meas tran cross when v(in)=5",
                        "let vela_cross = cross", "print vela_cross")
    with pytest.raises(SpiceError):
        run_job(Job("measure", deck, ["cross"]), tmp_path / "build")
    assert cache_files(tmp_path / "build") == []


def test_result_not_a_number(tmp_path):
    deck = control_deck("op", "echo vela_x = abc")
    with pytest.raises(SpiceError, match="not a number"):
        run_job(Job("word", deck, ["x"]), tmp_path / "build")


def test_result_missing(tmp_path):
    deck = control_deck("op", "let vela_x = v(in)", "print vela_x")
    with pytest.raises(SpiceError, match="missing: other"):
        run_job(Job("missing", deck, ["x", "other"]), tmp_path / "build")


def test_result_garbled(tmp_path):
    deck = control_deck("op", "echo vela_x 1 2")
    with pytest.raises(SpiceError, match="unparsed"):
        run_job(Job("garbled", deck, ["x"]), tmp_path / "build")


# output text


@pytest.mark.parametrize("line", ["Error: something", "Timestep too small"])
def test_parse_results_faults(line):
    output = f"vela_x = 1.0\n{line}\n"
    with pytest.raises(SpiceError, match=line):
        parse_results(output, ["x"], "text")


def test_parse_results_values():
    output = "Circuit: * text\nvela_x = 1.500000000000e-10\nvela_y = -2\n"
    assert parse_results(output, ["x", "y"], "text") == {"x": 1.5e-10, "y": -2.0}


def test_parse_results_finds_upper_case_keys_that_ngspice_printed_in_lower_case():
    output = "vela_scd_clk_setup_rise_00_value = 1.6e-10\n"
    results = parse_results(output, ["SCD_CLK_setup_rise_00_value"], "text")
    assert results["SCD_CLK_setup_rise_00_value"] == 1.6e-10
    assert "SCD_CLK_setup_rise_00_value" in results
    assert results.get("SCD_CLK_setup_rise_00_VALUE") == 1.6e-10
    with pytest.raises(SpiceError, match="results missing: SCD_CLK_setup_rise_00_held"):
        parse_results(output, ["SCD_CLK_setup_rise_00_held"], "text")


# parallel runs


def test_run_jobs_order(tmp_path):
    jobs = []
    for index, lower in enumerate(("1k", "2k", "4k")):
        folder = tmp_path / f"net{index}"
        folder.mkdir()
        jobs.append(divider_job(write_divider(folder, lower), f"divider{index}"))
    results = run_jobs(jobs, tmp_path / "build", workers=2)
    assert [result["out"] for result in results] == pytest.approx([0.9, 1.2, 1.44], rel=1e-9)
