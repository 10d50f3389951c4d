import json
import os
import shutil
import time
from pathlib import Path
from types import SimpleNamespace

import pytest

from vela import cli, spice, usage
from vela.spice import Job, run_job

ROOT = Path(__file__).parents[1]
CELL = "sky130_fd_sc_hd__dfxtp_1"


def status(words):
    """The exit status that vela gives for the words, as the shell sees it."""
    try:
        return cli.main(words)
    except SystemExit as error:
        return error.code if isinstance(error.code, int) else 1


def run_folder(parent, name, seconds=(1.5, 0.5), transients=3, usage_text=None):
    folder = parent / name
    folder.mkdir(parents=True)
    (folder / "deck.sp").write_text("* deck\n.control\ntran 1p 1n\n.endc\n.end\n")
    (folder / "ngspice.out").write_text("Initial Transient Solution\n" * transients + "vela_x = 1\n")
    if usage_text is None:
        usage_text = json.dumps({"user_seconds": seconds[0], "system_seconds": seconds[1],
                                 "max_rss_kb": 1, "exit": 0})
    if usage_text is not False:
        (folder / spice.USAGE).write_text(usage_text)
    return folder


def ledger(path, *entries):
    path.write_text("".join(json.dumps(entry) + "\n" for entry in entries))
    return path


def test_step_counts_runs_transients_and_cached_jobs(tmp_path):
    first = run_folder(tmp_path / "runs", "a", (1.5, 0.5), 3)
    second = run_folder(tmp_path / "runs", "b", (2.0, 0.0), 16)
    found = usage.account(ledger(tmp_path / "step.jsonl",
                                 {"job": "a", "cached": False, "folder": str(first)},
                                 {"job": "b", "cached": False, "folder": str(second)},
                                 {"job": "c", "cached": True},
                                 {"job": "a", "cached": True, "folder": str(first)}))
    assert found == {"runs": 2, "cached": 2, "transients": 19, "seconds": 4.0,
                     "reused_transients": 3, "reused_seconds": 2.0}


@pytest.mark.parametrize("usage_text", [False, "{not json", '{"user_seconds": 1}',
                                        '{"user_seconds": "a", "system_seconds": 1}'])
def test_missing_or_garbled_usage_fails(tmp_path, usage_text):
    folder = run_folder(tmp_path / "runs", "a", usage_text=usage_text)
    with pytest.raises(usage.UsageError, match="usage.json"):
        usage.account(ledger(tmp_path / "step.jsonl", {"job": "a", "cached": False, "folder": str(folder)}))


def test_missing_output_fails(tmp_path):
    folder = run_folder(tmp_path / "runs", "a")
    (folder / "ngspice.out").unlink()
    with pytest.raises(usage.UsageError, match="ngspice.out missing"):
        usage.run_usage(folder)


def test_transient_deck_without_transients_in_its_output_fails(tmp_path):
    folder = run_folder(tmp_path / "runs", "a", transients=0)
    with pytest.raises(usage.UsageError, match="shows none"):
        usage.run_usage(folder)


def test_garbled_or_missing_ledger_fails(tmp_path):
    path = tmp_path / "step.jsonl"
    path.write_text('{"job": "a", "cached": true}\nnot a line\n')
    with pytest.raises(usage.UsageError, match="garbled line 2"):
        usage.account(path)
    with pytest.raises(usage.UsageError, match="missing"):
        usage.account(tmp_path / "none.jsonl")


def divider(folder):
    netlist = folder / "divider.spice"
    netlist.write_text("r1 in out 1k\nr2 out 0 1k\n")
    return Job("divider", f"* divider\n.include {netlist}\nvin in 0 pulse(0 1.8 0 1n 1n 5n 10n)\n"
                          f".control\ntran 0.1n 5n\nlet vela_out = v(out)[0]\nprint vela_out\n.endc\n.end\n",
               ["out"])


def test_run_job_writes_the_ledger_and_a_cached_job_costs_nothing(tmp_path, monkeypatch):
    path = tmp_path / "step.jsonl"
    path.write_text("")
    monkeypatch.setenv(spice.LEDGER, str(path))
    job = divider(tmp_path)
    run_job(job, tmp_path / "build")
    run_job(job, tmp_path / "build")
    found = usage.account(path)
    assert found["runs"] == 1 and found["cached"] == 1 and found["transients"] == 1
    assert found["seconds"] > 0

    # the cached job keeps the cost of the run that made it, apart from the step's own
    assert found["reused_transients"] == 1 and found["reused_seconds"] == found["seconds"]
    shutil.rmtree(tmp_path / "build" / "runs")
    path.write_text("")
    run_job(job, tmp_path / "build")
    assert usage.account(path)["reused_transients"] == 0


def test_step_command_records_its_runs(tmp_path, capsys):
    costs = tmp_path / "costs"
    assert cli.main(["step", "--costs", str(costs), "true step", "--", "true"]) == 0
    assert capsys.readouterr().out.splitlines()[-1].startswith("== true step: ")
    records = sorted(costs.glob("*.json"))
    assert len(records) == 1 and json.loads(records[0].read_text())["runs"] == 0


def test_step_apart_runs_without_a_ledger(tmp_path, capsys):
    costs = tmp_path / "costs"
    command = ["sh", "-c", f'test -z "${spice.LEDGER}"']
    assert cli.main(["step", "--costs", str(costs), "--apart", "apart", "--", *command]) == 0
    assert "runs not measured" in capsys.readouterr().out
    assert status(["step", "--costs", str(costs), "counted", "--", *command]) == 1


def test_failed_command_keeps_its_status(tmp_path):
    assert status(["step", "--costs", str(tmp_path / "costs"), "failing", "--", "false"]) == 1


def step_record(costs, order, name, seconds, apart=False):
    costs.mkdir(parents=True, exist_ok=True)
    (costs / f"{order:02d}-{name}.json").write_text(json.dumps(
        {"name": name, "wall": 1.0, "runs": 2, "cached": 0, "transients": 10, "seconds": seconds,
         "apart": apart, "exit": 0}))


def test_budget_counts_vela_runs_and_reports_signoff_apart(tmp_path, capsys):
    costs = tmp_path / "costs"
    step_record(costs, 1, "char", 30 * 60)
    step_record(costs, 2, "signoff", 0, apart=True)
    assert status(["budget", "--costs", str(costs), "--budget", "31"]) == 0
    printed = capsys.readouterr().out
    assert "30.00 ngspice core-minutes of the budget of 31" in printed
    assert "reported apart: signoff, 1 s wall" in printed
    assert status(["budget", "--costs", str(costs), "--budget", "29"]) == 1


def makefile_budget():
    found = [line.split(":=")[1].strip() for line in (ROOT / "Makefile").read_text().splitlines()
             if line.startswith("BUDGET :=")]
    assert len(found) == 1
    return float(found[0])


@pytest.mark.parametrize("over, passes", [(-0.01, True), (0.0, True), (0.01, False)])
def test_budget_of_the_makefile_just_past_its_limit(tmp_path, over, passes):
    budget = makefile_budget()
    costs = tmp_path / "costs"
    step_record(costs, 1, "char", (budget + over) * 60 * 0.75)
    step_record(costs, 2, "sensitivity", (budget + over) * 60 * 0.25)
    step_record(costs, 3, "signoff", 600, apart=True)
    assert status(["budget", "--costs", str(costs), "--budget", f"{budget:g}"]) == (0 if passes else 1)


def test_budget_miss_open_only_under_its_pending_row(tmp_path, capsys):
    costs = tmp_path / "costs"
    step_record(costs, 1, "char", 30 * 60)
    pending = tmp_path / "pending"
    pending.write_text("spec:other    another reason\nspec:ci-budget    over the budget for now\n")
    arguments = ["budget", "--costs", str(costs), "--budget", "29.9", "--pending", str(pending)]
    assert status(arguments + ["--row", "spec:ci-budget"]) == 0
    assert "open: VELA's own runs took 30.00" in capsys.readouterr().out
    assert status(arguments + ["--row", "spec:ci-budget-2"]) == 1
    assert status(arguments[:-2] + ["--row", "spec:ci-budget"]) == 1
    pending.write_text("spec:ci-budget\n")
    assert status(arguments + ["--row", "spec:ci-budget"]) != 0
    assert status(["budget", "--costs", str(costs), "--budget", "29.9", "--pending",
                   str(tmp_path / "none"), "--row", "spec:ci-budget"]) != 0


def test_budget_without_records_or_with_a_garbled_one_fails(tmp_path):
    assert status(["budget", "--costs", str(tmp_path / "none"), "--budget", "80"]) == 1
    costs = tmp_path / "costs"
    step_record(costs, 1, "char", 60)
    (costs / "02-broken.json").write_text('{"name": "broken"}')
    assert status(["budget", "--costs", str(costs), "--budget", "80"]) == 1


# constraint points chosen on the command line


def cells_folder(tmp_path):
    folder = tmp_path / "cells"
    folder.mkdir()
    shutil.copy(ROOT / "cells" / "seq6.txt", folder)
    shutil.copy(ROOT / "cells" / f"{CELL}.toml", folder)
    return folder / "seq6.txt"


def chosen(tmp_path, *points):
    words = ["constraint-sigma", "--cells", str(cells_folder(tmp_path)), "--fit", "unused"]
    for point in points:
        words += ["--point", point]
    return cli.chosen_points(cli.parser_of_commands().parse_args(words))


def test_point_names_a_table_or_a_timing_type(tmp_path):
    assert chosen(tmp_path, f"{CELL}:setup_rising:0,0", f"{CELL}:hold_fall:2,2") == {
        CELL: [("setup_rise", (0, 0)), ("setup_fall", (0, 0)), ("hold_fall", (2, 2))]}


def test_point_of_an_undescribed_cell_is_skipped_and_said(tmp_path, capsys):
    assert chosen(tmp_path, "sky130_fd_sc_hd__dfrtp_4:removal_rising:0,0") == {}
    assert "skipped sky130_fd_sc_hd__dfrtp_4 removal_rising (0, 0): sky130_fd_sc_hd__dfrtp_4 is not " \
           "described" in capsys.readouterr().out


@pytest.mark.parametrize("point, message", [
    (f"{CELL}:setup_rising:1,1", "not a validation point"),
    (f"{CELL}:removal_rising:0,0", "no constraint table or timing_type removal_rising"),
])
def test_wrong_point_is_a_user_error(tmp_path, point, message):
    with pytest.raises(cli.UserError, match=message):
        chosen(tmp_path, point)


@pytest.mark.parametrize("point", [f"{CELL}:setup_rise", f"{CELL}:setup_rise:0", f"{CELL}:setup_rise:a,0"])
def test_garbled_point_is_one_line_with_status_2(point, capsys):
    assert cli.main(["constraint-sigma", "--cells", str(ROOT / "cells" / "seq6.txt"), "--point", point]) == 2
    assert len(capsys.readouterr().err.splitlines()) == 1


def test_validate_samples_only_the_chosen_points(tmp_path, monkeypatch):
    folder = tmp_path / "out"
    folder.mkdir()
    records = [{"target": {"table": table, "subgrid": place}} for table in ("setup_rise", "hold_rise")
               for place in ([0, 0], [2, 2])]
    (folder / f"{CELL}.constraint_sigma.json").write_text(json.dumps({"points": records}))
    sampled, asked = [], []

    def run_samples(ctx, sigma, result, count, seed, delays):
        sampled.extend(sigma["points"])
        asked.append(delays)
        raise spice.SpiceError("stop after the selection")

    monkeypatch.setattr(cli.constraint_samples, "run_samples", run_samples)
    ctx = type("Ctx", (), {"cell": CELL, "corner": type("Corner", (), {"name": "tt_025C_1v80"})})
    with pytest.raises(SystemExit):
        cli.constraint_validate_step(ctx, {}, folder, {}, {}, 3.0, 50, 1, None, tmp_path, tmp_path,
                                     "vela", [("hold_rise", (2, 2))])
    assert sampled == [{"target": {"table": "hold_rise", "subgrid": [2, 2]}}]

    # no delay samples of the same seeds, so no corner delays
    assert asked == [False]


def test_stage_writes_a_record_and_feeds_the_enclosing_ledger(tmp_path, monkeypatch):
    outer = tmp_path / "outer.jsonl"
    outer.write_text("")
    monkeypatch.setenv(spice.LEDGER, str(outer))
    with usage.stage(tmp_path / "costs", "nominal") as ledger:
        assert os.environ[spice.LEDGER] == str(ledger)
        spice.record({"job": "cached-one", "cached": True})
    assert os.environ[spice.LEDGER] == str(outer)
    step = json.loads((tmp_path / "costs" / "01-nominal.json").read_text())
    assert (step["runs"], step["cached"], step["transients"]) == (0, 1, 0)
    assert json.loads(outer.read_text())["job"] == "cached-one"


def test_stage_without_costs_records_nothing(tmp_path, monkeypatch):
    monkeypatch.delenv(spice.LEDGER, raising=False)
    with usage.stage(None, "nominal") as ledger:
        assert ledger is None and spice.LEDGER not in os.environ


def test_failed_stage_leaves_no_record(tmp_path):
    with pytest.raises(RuntimeError):
        with usage.stage(tmp_path / "costs", "nominal"):
            raise RuntimeError("stopped")
    assert not list((tmp_path / "costs").glob("*.json"))


def test_parallel_batch_records_in_the_ledger_of_its_step(tmp_path, monkeypatch):
    seen = []
    monkeypatch.setattr(spice, "run_job", lambda job, build: seen.append(os.environ.get(spice.LEDGER)) or job)
    monkeypatch.setenv(spice.LEDGER, str(tmp_path / "step.jsonl"))
    assert spice.run_jobs(["a", "b", "c"], "build", 3) == ["a", "b", "c"]
    assert seen == [str(tmp_path / "step.jsonl")] * 3


def test_parallel_batch_keeps_the_order_of_its_jobs(monkeypatch):
    # the first job finishes last
    def run(job, build):
        time.sleep(0.2 if job.name == "slow" else 0.0)
        return job.name
    monkeypatch.setattr(spice, "run_job", run)
    jobs = [SimpleNamespace(name=name) for name in ("slow", "b", "c", "d")]
    assert spice.run_jobs(jobs, "build", 4) == ["slow", "b", "c", "d"]


def test_failed_job_fails_its_batch(monkeypatch):
    def run(job, build):
        if job == "bad":
            raise spice.SpiceError("bad: ngspice exit 1")
        return job
    monkeypatch.setattr(spice, "run_job", run)
    with pytest.raises(spice.SpiceError, match="bad: ngspice exit 1"):
        spice.run_jobs(["a", "bad", "c"], "build", 3)


def test_default_jobs_keep_to_the_pinned_cores(monkeypatch):
    monkeypatch.setattr(os, "sched_getaffinity", lambda pid: {0, 1})
    monkeypatch.setattr(os, "cpu_count", lambda: 8)
    assert spice.default_jobs() == 2
