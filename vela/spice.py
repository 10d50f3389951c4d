import fcntl
import functools
import hashlib
import json
import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass, field
from pathlib import Path

import jinja2

SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"

# ngspice reports most faults on stdout and still exits 0
FAULTS = re.compile(
    r"^\s*(error\b|.*\berror:|.*\bfailed!|.*timestep too small|.*simulation\(s\) aborted"
    r"|.*could not find a valid modelname|.*unknown subckt|.*no such vector|.*singular matrix|.*not a valid .*line, ignored)",
    re.IGNORECASE,
)


class SpiceError(Exception):
    pass


@dataclass
class Job:
    name: str
    deck: str
    expect: list = field(default_factory=list)


@functools.lru_cache(maxsize=None)
def ngspice_version():
    binary = shutil.which("ngspice")
    if not binary:
        raise SpiceError("ngspice is not on the PATH")
    done = subprocess.run([binary, "-v"], capture_output=True, text=True, stdin=subprocess.DEVNULL)
    match = re.search(r"ngspice-\S+", done.stdout)
    if not match:
        raise SpiceError(f"cannot read the ngspice version from: {done.stdout.strip()[:200]}")
    return match.group(0)


USAGE = "usage.json"

# vela step names a ledger in this variable, and every job started under it adds a line
LEDGER = "VELA_LEDGER"
CACHE = "VELA_CACHE"

INCLUDE = re.compile(r"^\s*\.(include|inc|lib)\s+\"?([^\"\s]+)\"?(?:\s+(\S+))?", re.IGNORECASE)


def expand(text, base, seen=None):
    """Deck text with every included file written out in place."""
    seen = set() if seen is None else seen
    out = []
    for line in text.splitlines():
        match = INCLUDE.match(line)
        if not match:
            out.append(line)
            continue
        kind, target, section = match.groups()
        if kind.lower() == "lib" and section is None:
            out.append(line)
            continue
        path = Path(target)
        if not path.is_absolute():
            path = Path(base) / path
        if not path.exists():
            raise SpiceError(f"included file missing: {path}")
        path = path.resolve()

        # the markers name the file without its folder, so that a copy of the
        # project in another place keys the same decks the same way
        out.append(f"* begin {path.name} {section or ''}")
        if path not in seen:
            seen.add(path)
            out.append(expand(path.read_text(errors="replace"), path.parent, seen))
        out.append(f"* end {path.name}")
    return "\n".join(out)


def cache_key(deck, base="."):
    hasher = hashlib.sha256()
    hasher.update(expand(deck, base).encode())
    hasher.update(SPICEINIT.encode())
    hasher.update(ngspice_version().encode())
    return hasher.hexdigest()


RESULT_LINE = re.compile(r"^vela_(\S+)\s*=\s*(\S+)\s*$")


class Results(dict):
    """Results keyed without case.

    ngspice prints every vector name in lower case, so a key such as SCD_CLK_setup_rise_00_value
    comes back as scd_clk_setup_rise_00_value and is looked up that way.
    """

    def __init__(self, items=()):
        super().__init__()
        for key, value in dict(items).items():
            self[key] = value

    def __setitem__(self, key, value):
        super().__setitem__(key.lower(), value)

    def __getitem__(self, key):
        return super().__getitem__(key.lower())

    def __contains__(self, key):
        return super().__contains__(key.lower())

    def get(self, key, default=None):
        return super().get(key.lower(), default)


def parse_results(output, expect, name):
    results = Results()
    for number, line in enumerate(output.splitlines(), start=1):
        if FAULTS.match(line):
            raise SpiceError(f"{name}: ngspice reported at output line {number}: {line.strip()}")
        if not line.startswith("vela_"):
            continue
        match = RESULT_LINE.match(line)
        if not match:
            raise SpiceError(f"{name}: unparsed result line {number}: {line.strip()}")
        try:
            value = float(match.group(2))
        except ValueError:
            raise SpiceError(f"{name}: result {match.group(1)} is not a number: {line.strip()}") from None
        results[match.group(1)] = value
    missing = [key for key in expect if key not in results]
    if missing:
        raise SpiceError(f"{name}: results missing: {', '.join(missing[:8])}"
                         + (f" and {len(missing) - 8} more" if len(missing) > 8 else ""))
    return results


def run_ngspice(folder, env):
    """Exit status and resource usage of ngspice on the deck in folder.

    The child is reaped with os.wait4, which gives its own CPU time whatever else
    this process has waited for, so parallel workers cannot blur the figure.
    """
    with open(folder / "ngspice.out", "wb") as log:
        process = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=log,
                                   stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, env=env)
        try:
            _, status, usage = os.wait4(process.pid, 0)
        except BaseException:
            process.kill()
            process.wait()
            raise
    process.returncode = os.waitstatus_to_exitcode(status)
    return process.returncode, usage


def record(entry):
    """One job's line in the step's ledger, when a step is being accounted."""
    path = os.environ.get(LEDGER)
    if not path:
        return
    with open(path, "a") as ledger:
        fcntl.flock(ledger, fcntl.LOCK_EX)
        ledger.write(json.dumps(entry) + "\n")


def cache_folder(build):
    """The result cache: VELA_CACHE when set, so that it can outlive a work tree, else BUILD/cache."""
    return Path(os.environ.get(CACHE) or Path(build) / "cache").resolve()


def run_job(job, build="build"):
    build = Path(build).resolve()
    key = cache_key(job.deck)
    cached = cache_folder(build) / f"{key}.json"
    folder = build / "runs" / f"{job.name}-{key[:12]}"
    if cached.exists():
        results = Results(json.loads(cached.read_text()))
        missing = [name for name in job.expect if name not in results]
        if not missing:
            # the run folder that made the result, where it is still there, gives its cost
            entry = {"job": job.name, "cached": True}
            if (folder / USAGE).is_file():
                entry["folder"] = str(folder)
            record(entry)
            return results
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / "deck.sp").write_text(job.deck)
    (folder / ".spiceinit").write_text(SPICEINIT)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    returncode, usage = run_ngspice(folder, env)
    (folder / USAGE).write_text(json.dumps({
        "user_seconds": usage.ru_utime, "system_seconds": usage.ru_stime,
        "max_rss_kb": usage.ru_maxrss, "exit": returncode}))
    record({"job": job.name, "cached": False, "folder": str(folder)})
    output = (folder / "ngspice.out").read_text(errors="replace")
    where = f"deck {folder / 'deck.sp'}, run folder {folder}"
    if returncode != 0:
        last = (output.strip().splitlines() or ["no output"])[-1].strip()
        raise SpiceError(f"{job.name}: ngspice exit {returncode} ({where}); last output line: {last}")
    try:
        results = parse_results(output, job.expect, job.name)
    except SpiceError as error:
        raise SpiceError(f"{error} ({where})") from None
    cached.parent.mkdir(parents=True, exist_ok=True)
    partial = cached.with_suffix(f".{os.getpid()}.tmp")
    partial.write_text(json.dumps(results))
    partial.replace(cached)
    return results


def default_jobs():
    """The cores this process may run on, so that a run pinned with taskset keeps to them."""
    return len(os.sched_getaffinity(0)) or 1


def jobs_or_default(workers):
    return workers or default_jobs()


# a batch of this many runs or more reports its progress at each quarter
PROGRESS_RUNS = 4
PROGRESS_PARTS = 4


def progress_counts(planned):
    """The completion counts at which a batch reports, fixed before it starts."""
    if planned < PROGRESS_RUNS:
        return set()
    return {math.ceil(planned * part / PROGRESS_PARTS) for part in range(1, PROGRESS_PARTS + 1)}


def batch_name(jobs):
    """The job names' common part up to a hyphen, which names the step on the progress line."""
    names = [job.name for job in jobs]
    stem = os.path.commonprefix(names)
    if any(name != stem for name in names) and "-" in stem:
        stem = stem[:stem.rindex("-")]
    return stem or "ngspice"


def run_jobs(jobs, build="build", workers=None):
    """Results in the order of jobs; a large batch prints runs done of runs planned on stderr.

    Each job is an ngspice child process, so threads are enough to keep the cores busy,
    and batches started from several threads at once share no executor.
    """
    workers = jobs_or_default(workers)
    reports = progress_counts(len(jobs))
    name = batch_name(jobs) if reports else ""
    results = [None] * len(jobs)

    def collect(finished):
        for done, (index, result) in enumerate(finished, start=1):
            results[index] = result
            if done in reports:
                print(f"{name}: {done} of {len(jobs)} ngspice runs done", file=sys.stderr, flush=True)

    if workers == 1 or len(jobs) == 1:
        collect((index, run_job(job, build)) for index, job in enumerate(jobs))
        return results
    pool = ThreadPoolExecutor(min(workers, len(jobs)))
    try:
        futures = {pool.submit(run_job, job, build): index for index, job in enumerate(jobs)}
        collect((futures[future], future.result()) for future in as_completed(futures))
    finally:
        pool.shutdown(wait=True, cancel_futures=True)
    return results


def number(value):
    """A value as ngspice reads it, in plain exponent form."""
    return f"{value:.9g}"


DECKS = jinja2.Environment(
    loader=jinja2.PackageLoader("vela", "decks"),
    undefined=jinja2.StrictUndefined,
    trim_blocks=True,
    lstrip_blocks=True,
    keep_trailing_newline=True,
)
