# ==============================================================================
# ngspice.py             Batch ngspice runs and their results
# ==============================================================================

import math
import os
import re
import subprocess
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PASSIVES  = ("nominal", "high", "low")

# Names of the passive corners in the kit's parameter and rescap file names
PARAMETER_NAMES = {"nominal": "nom",     "high": "high", "low": "low"}
RESCAP_NAMES    = {"nominal": "typical", "high": "high", "low": "low"}

# Statistical switches as the kit's .lib sections set them
SWITCHES = (".param MC_MM_SWITCH=0",
            ".param MC_PR_SWITCH=0",
            ".param corner_factor=1",
            ".param process_mc_factor=1",
            ".param mismatch_factor=1")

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
    res:     str   = "nominal"
    cap:     str   = "nominal"

    def __post_init__(self):
        if self.process not in PROCESSES:
            raise SpiceError(f"unknown process corner '{self.process}', "
                             f"expected one of {', '.join(PROCESSES)}")
        for kind, value in (("resistor", self.res), ("capacitor", self.cap)):
            if value not in PASSIVES:
                raise SpiceError(f"unknown {kind} corner '{value}', "
                                 f"expected one of {', '.join(PASSIVES)}")

    @property
    def name(self):
        text = f"{self.process} {self.temp:g} C"
        if (self.res, self.cap) != ("nominal", "nominal"):
            text += f", res {self.res}, cap {self.cap}"
        return text


TT = Corner()


@dataclass(frozen=True)
class Run:
    name:     str       # folder name and deck title
    body:     str       # circuit and control lines
    figures:  tuple     # names the deck must print as "name = value"
    corner:   Corner = TT
    includes: tuple  = ()
    seed:     int    = None   # a mismatch sample when set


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


def models(corner):
    """Files of the kit's .lib section for the corner's process, with its own
    resistor and capacitor corners in place of the nominal ones."""
    process = corner.process
    res, cap = PARAMETER_NAMES[corner.res], PARAMETER_NAMES[corner.cap]
    rescap = f"rescap/res_{RESCAP_NAMES[corner.res]}__cap_{RESCAP_NAMES[corner.cap]}"
    names = [f"continuous/parameters_fet_{process}.spice",
             f"continuous/parameters_res_{res}.spice",
             f"continuous/parameters_cap_{cap}.spice"]
    names += [f"continuous/models_{kind}.spice"
              for kind in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    names += [f"corners/{process}.spice",
              f"corners/{process}/specialized_cells.spice",
              f"{rescap}.spice",
              f"{rescap}__lin.spice"]
    folder = library().parent
    paths = [folder / name for name in names]
    for path in paths:
        if not path.is_file():
            raise SpiceError(f"the kit's model file is missing: {path}")
    return paths


def deck(run):
    switches = list(SWITCHES)
    if run.seed is not None:
        switches[0] = ".param MC_MM_SWITCH=1"
        switches.append(f".option seed={run.seed:d}")
    lines = [f"* {run.name}", *switches]
    lines += [f".include {path}" for path in models(run.corner)]
    lines += [f".temp {run.corner.temp:g}"]
    lines += [f".include {Path(path).resolve()}" for path in run.includes]
    lines += [run.body.strip(), ".end", ""]
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Project corners
# ------------------------------------------------------------------------------

CORNER_KEYS = ("name", "process", "vdd", "temp")


def project_corners(path):
    """The [[corner]] entries of a limits file in their written order, as
    name -> (Corner, vdd)."""
    path = Path(path)
    try:
        with path.open("rb") as file:
            limits = tomllib.load(file)
    except OSError as error:
        raise SpiceError(f"cannot read the limits file {path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise SpiceError(f"{path}: not valid TOML: {error}") from None

    entries = limits.get("corner")
    if not isinstance(entries, list) or not entries:
        raise SpiceError(f"{path}: no [[corner]] entries")

    corners = {}
    for number, entry in enumerate(entries, 1):
        where = f"{path}: corner {number}"
        if not isinstance(entry, dict):
            raise SpiceError(f"{where}: not a table")
        missing = [key for key in CORNER_KEYS if key not in entry]
        if missing:
            raise SpiceError(f"{where}: no {', '.join(missing)}")
        name = entry["name"]
        if not isinstance(name, str) or not name:
            raise SpiceError(f"{where}: the name is not a word")
        where += f" ('{name}')"
        if name in corners:
            raise SpiceError(f"{where}: the name is used twice")
        for key in ("vdd", "temp"):
            if isinstance(entry[key], bool) or not isinstance(entry[key], (int, float)):
                raise SpiceError(f"{where}: {key} is not a number")
        try:
            corner = Corner(entry["process"], float(entry["temp"]),
                            entry.get("res", "nominal"), entry.get("cap", "nominal"))
        except SpiceError as error:
            raise SpiceError(f"{where}: {error}") from None
        corners[name] = (corner, float(entry["vdd"]))
    return corners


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
