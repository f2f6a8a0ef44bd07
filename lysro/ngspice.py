# ==============================================================================
# ngspice.py             Batch ngspice runs and their results
# ==============================================================================

import math
import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

PROCESSES = ("tt", "ss", "ff", "sf", "fs")

# One thread for each run, and the kit's HSPICE-style parameters
SPICEINIT = """\
set num_threads=1
set ngbehavior=hsa
set ng_nomodcheck
"""

RESULT = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*$")
FAILURE = re.compile(r"\berror\b|\bfailed\b|\babort|timestep too small|singular matrix",
                     re.IGNORECASE)


class SpiceError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    process: str   = "tt"
    temp:    float = 27.0

    def __post_init__(self):
        if self.process not in PROCESSES:
            raise SpiceError(f"unknown process corner '{self.process}', "
                             f"expected one of {', '.join(PROCESSES)}")

    @property
    def name(self):
        return f"{self.process} {self.temp:g} C"


TT = Corner()


@dataclass(frozen=True)
class Run:
    name:     str       # folder name and deck title
    body:     str       # circuit and control lines
    figures:  tuple     # names the deck must print as "name = value"
    corner:   Corner = TT
    includes: tuple  = ()


# ------------------------------------------------------------------------------
# Kit
# ------------------------------------------------------------------------------

def library():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpiceError("PDK_ROOT is not set")
    pdk = os.environ.get("PDK", "sky130A")
    path = Path(root) / pdk / "libs.tech" / "combined" / "sky130.lib.spice"
    if not path.is_file():
        raise SpiceError(f"the kit's combined model library is missing: {path}")
    return path


def deck(run):
    lines = [f"* {run.name}",
             f".lib {library()} {run.corner.process}",
             f".temp {run.corner.temp:g}"]
    lines += [f".include {Path(path).resolve()}" for path in run.includes]
    lines += [run.body.strip(), ".end", ""]
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Results
# ------------------------------------------------------------------------------

def parse(text, figures, where="ngspice"):
    """Values of the named figures; any error, gap or garbled value raises."""
    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        if FAILURE.search(line):
            raise SpiceError(f"{where}: line {number}: {line.strip()}")
        match = RESULT.match(line)
        if not match or match.group(1) not in figures:
            continue
        name, words = match.group(1), match.group(2).split()
        if name in values:
            raise SpiceError(f"{where}: line {number}: '{name}' is printed twice")
        try:
            value = float(words[0])
        except (IndexError, ValueError):
            raise SpiceError(f"{where}: line {number}: cannot read '{name}' "
                             f"from '{line.strip()}'") from None
        if not math.isfinite(value):
            raise SpiceError(f"{where}: line {number}: '{name}' is {words[0]}")
        values[name] = value
    missing = [name for name in figures if name not in values]
    if missing:
        raise SpiceError(f"{where}: no value for {', '.join(missing)}")
    return values


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def run(job, folder, executable="ngspice"):
    """Run one deck in its own folder and return its figures."""
    folder = Path(folder) / job.name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "run.sp").write_text(deck(job))
    try:
        result = subprocess.run([executable, "-b", "run.sp"], cwd=folder, capture_output=True,
                                text=True, stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise SpiceError(f"{executable} is not installed") from None
    output = result.stdout + result.stderr
    (folder / "run.log").write_text(output)
    where = f"ngspice run {folder}"
    if result.returncode != 0:
        tail = " | ".join(output.strip().splitlines()[-3:])
        raise SpiceError(f"{where}: exit status {result.returncode}: {tail}")
    return parse(output, job.figures, where)


def run_all(jobs, folder, workers=None, executable="ngspice"):
    """Run several decks, each on its own thread, and return their figures by name."""
    jobs = list(jobs)
    names = [job.name for job in jobs]
    if len(set(names)) != len(names):
        raise SpiceError("two runs share one folder name")
    workers = workers or min(len(jobs), os.cpu_count() or 1) or 1
    with ThreadPoolExecutor(max_workers=workers) as pool:
        results = list(pool.map(lambda job: run(job, folder, executable), jobs))
    return dict(zip(names, results))
