import fcntl
import json
import math
import os
import re
import subprocess
import time
from contextlib import contextmanager
from pathlib import Path

from vela import spice

# ngspice prints this once for every transient analysis it starts
TRANSIENT = "Initial Transient Solution"
TRAN_COMMAND = re.compile(r"^\s*tran\s", re.MULTILINE)

class UsageError(Exception):
    pass


def transients(output):
    return sum(TRANSIENT in line for line in output.splitlines())


def run_usage(folder):
    """CPU seconds and transients of one run folder, from its usage.json and ngspice output."""
    folder = Path(folder)
    path = folder / spice.USAGE
    if not path.is_file():
        raise UsageError(f"{path} missing")
    try:
        usage = json.loads(path.read_text())
        seconds = float(usage["user_seconds"]) + float(usage["system_seconds"])
    except (ValueError, KeyError, TypeError):
        raise UsageError(f"{path}: garbled, no user_seconds and system_seconds") from None
    if not math.isfinite(seconds) or seconds < 0:
        raise UsageError(f"{path}: {seconds} CPU seconds")
    output = folder / "ngspice.out"
    if not output.is_file():
        raise UsageError(f"{output} missing")
    count = transients(output.read_text(errors="replace"))
    deck = folder / "deck.sp"
    if count == 0 and deck.is_file() and TRAN_COMMAND.search(deck.read_text(errors="replace")):
        raise UsageError(f"{output}: the deck runs transients and the output shows none")
    return seconds, count


def read_ledger(path):
    path = Path(path)
    if not path.is_file():
        raise UsageError(f"ledger {path} missing")
    entries = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        try:
            entry = json.loads(line)
            if not isinstance(entry, dict) or not isinstance(entry["cached"], bool):
                raise ValueError
            if not entry["cached"] or "folder" in entry:
                entry["folder"] = str(entry["folder"])
        except (ValueError, KeyError, TypeError):
            raise UsageError(f"{path}: garbled line {number}: {line[:100]}") from None
        entries.append(entry)
    return entries


def account(ledger):
    """Runs, cached jobs, transients and ngspice CPU seconds of the jobs in a step's ledger."""
    runs = cached = count = reused_count = 0
    seconds = reused_seconds = 0.0
    for entry in read_ledger(ledger):
        if entry["cached"]:
            cached += 1
            if entry.get("folder"):
                used, found = run_usage(entry["folder"])
                reused_seconds += used
                reused_count += found
            continue
        used, found = run_usage(entry["folder"])
        runs += 1
        seconds += used
        count += found
    return {"runs": runs, "cached": cached, "transients": count, "seconds": seconds,
            "reused_transients": reused_count, "reused_seconds": reused_seconds}


def slug(name):
    return re.sub(r"[^a-z0-9]+", "-", name.lower()).strip("-")


def run_step(name, command, costs, apart=False):
    """Run one step's command with its jobs accounted; the command's exit status and the step record."""
    costs = Path(costs)
    stem = next_stem(costs, name)
    ledger = (costs / f"{stem}.jsonl").resolve()
    ledger.write_text("")

    # a step apart gets no ledger, since a tool such as signoff runs VELA in a copy that it
    # removes before the run folders could be read
    env = dict(os.environ)
    env.pop(spice.LEDGER, None)
    if not apart:
        env[spice.LEDGER] = str(ledger)
    started = time.time()
    try:
        status = subprocess.run(command, env=env).returncode
    except OSError as error:
        raise UsageError(f"{name}: cannot run {command[0]}: {error.strerror}") from None
    wall = time.time() - started
    step = dict(name=name, wall=wall, apart=apart, exit=status, **account(ledger))
    (costs / f"{stem}.json").write_text(json.dumps(step, indent=1))
    return status, step


def next_stem(costs, name):
    costs = Path(costs)
    costs.mkdir(parents=True, exist_ok=True)
    return f"{len(list(costs.glob('*.json'))) + 1:02d}-{slug(name)}"


@contextmanager
def stage(costs, name):
    """Account the ngspice jobs started inside the block as one step of costs; nothing without costs.

    The record is written only when the block ends normally, so a stage that failed leaves none.
    """
    if costs is None:
        yield None
        return
    stem = next_stem(costs, name)
    ledger = (Path(costs) / f"{stem}.jsonl").resolve()
    ledger.write_text("")
    before = os.environ.get(spice.LEDGER)
    os.environ[spice.LEDGER] = str(ledger)
    started = time.time()
    try:
        yield ledger
    finally:
        if before is None:
            os.environ.pop(spice.LEDGER, None)
        else:
            os.environ[spice.LEDGER] = before

            # an enclosing step counts the same jobs
            with open(before, "a") as outer:
                fcntl.flock(outer, fcntl.LOCK_EX)
                outer.write(ledger.read_text())
    step = dict(name=name, wall=time.time() - started, apart=False, exit=0, **account(ledger))
    (Path(costs) / f"{stem}.json").write_text(json.dumps(step, indent=1))


def minutes(seconds):
    return seconds / 60


def step_line(step):
    line = (f"== {step['name']}: {step['wall']:.0f} s wall, {step['runs']} ngspice runs "
            f"({step['cached']} jobs cached), {step['transients']} transients, "
            f"{minutes(step['seconds']):.2f} ngspice core-minutes")
    if step["apart"]:
        line += "; reported apart, its ngspice runs not measured and not counted in the budget"
    return line


def read_steps(costs):
    costs = Path(costs)
    paths = sorted(costs.glob("*.json")) if costs.is_dir() else []
    if not paths:
        raise UsageError(f"no step records in {costs}")
    steps = []
    for path in paths:
        try:
            step = json.loads(path.read_text())
            for key in ("name", "wall", "runs", "cached", "transients", "seconds", "apart"):
                step[key]
        except (ValueError, KeyError, TypeError):
            raise UsageError(f"{path}: garbled step record") from None
        steps.append(step)
    return steps


def plan_folder(costs):
    return Path(costs) / "plan"


def write_plan(costs, name, parts, reason=""):
    """One step's planned transients by part, or the reason that none are planned."""
    folder = plan_folder(costs)
    folder.mkdir(parents=True, exist_ok=True)
    order = len(list(folder.glob("[0-9]*.json"))) + 1
    record = {"name": name, "parts": parts, "reason": reason}
    (folder / f"{order:02d}-{slug(name)}.json").write_text(json.dumps(record, indent=1))
    return record


def read_plans(costs):
    paths = sorted(plan_folder(costs).glob("[0-9]*.json"))
    if not paths:
        raise UsageError(f"no planned steps in {plan_folder(costs)}")
    plans = []
    for path in paths:
        try:
            record = json.loads(path.read_text())
            counts = list(record["parts"].values())
            if not isinstance(record["name"], str) or not isinstance(record["reason"], str):
                raise ValueError
            if any(not isinstance(count, int) or isinstance(count, bool) or count < 0 for count in counts):
                raise ValueError
        except (ValueError, KeyError, TypeError, AttributeError):
            raise UsageError(f"{path}: garbled plan record") from None
        plans.append(record)
    return plans


def planned_transients(plan):
    return None if plan["reason"] else sum(plan["parts"].values())


def matched_plans(steps, plans):
    """The plan of each step, in order; a step that was not planned, or planned under another name, fails."""
    if len(plans) != len(steps):
        raise UsageError(f"{len(plans)} planned steps for {len(steps)} run")
    for step, plan in zip(steps, plans):
        if plan["name"] != step["name"]:
            raise UsageError(f"step {step['name']!r} was planned as {plan['name']!r}")
    return plans


def budget_table(steps, budget, plans=None):
    """The steps as a table and the total of VELA's own core-minutes against the budget."""
    plans = matched_plans(steps, plans) if plans is not None else [None] * len(steps)
    lines = ["| step | wall (s) | ngspice runs | cached jobs | planned transients | transients | "
             "core-minutes | counted |",
             "|---|---|---|---|---|---|---|---|"]
    for step, plan in zip(steps, plans):
        planned = "no plan" if plan is None else planned_transients(plan)
        if planned is None:
            planned = f"none counted, {plan['reason']}"
        lines.append(f"| {step['name']} | {step['wall']:.0f} | {step['runs']} | {step['cached']} | "
                     f"{planned} | {step['transients']} | {minutes(step['seconds']):.2f} | "
                     f"{'apart' if step['apart'] else 'yes'} |")
    counted = [step for step in steps if not step["apart"]]
    total = minutes(sum(step["seconds"] for step in counted))
    apart = [step for step in steps if step["apart"]]
    lines.append("")
    counted_plans = [plan for step, plan in zip(steps, plans) if plan is not None and not step["apart"]]
    if counted_plans:
        total_planned = sum(planned_transients(plan) or 0 for plan in counted_plans)
        unplanned = [plan["name"] for plan in counted_plans if plan["reason"]]
        lines.append(f"planned: {total_planned} transients"
                     + (f", with none counted for {', '.join(unplanned)}" if unplanned else ""))
    lines.append(f"VELA's own runs: {sum(step['runs'] for step in counted)} ngspice runs, "
                 f"{sum(step['transients'] for step in counted)} transients, {total:.2f} ngspice "
                 f"core-minutes of the budget of {budget:g}")
    if apart:
        names = ", ".join(step["name"] for step in apart)
        wall = sum(step["wall"] for step in apart)
        lines.append(f"reported apart: {names}, {wall:.0f} s wall; their ngspice runs are not measured")
    return "\n".join(lines), total


def pending_rows(path):
    """The keys of a pending list, one row a line with its reason after the key."""
    path = Path(path)
    if not path.is_file():
        raise UsageError(f"pending list {path} missing")
    keys = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        key = line.split()[0]
        if len(line.split(None, 1)) < 2:
            raise UsageError(f"{path}:{number}: row {key} has no reason")
        keys.append(key)
    return keys
