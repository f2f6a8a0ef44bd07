# ==============================================================================
# antenna.py             Magic antenna check on laid-out cells
# ==============================================================================

import argparse
import os
import re
import shutil
import signal
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from lysro.checks import stopped
from lysro.checks.guard_ring import CheckFailure, read_layout
from lysro.layout.layers import DIFF, POLY

MAGIC      = "magic"
TIME_LIMIT = 600        # s for one cell; the ring takes under a second
RUN_FOLDER = "antenna"
MARK       = "lysro-antenna:"

# Magic's internal unit with the kit's rc file (scalegrid 1 2), in um
INTERNAL_UNIT = 0.005

SCRIPT = """\
crashbackups stop
drc off
gds read {gds}
if {{[lsearch -exact [cellname list allcells] {cell}] < 0}} {{
    puts "{mark} no cell {cell}"
    quit -noprompt
}}
load {cell}
select top cell
flatten {flat}
load {flat}
extract do local
extract no all
extract all
feedback clear
antennacheck debug
antennacheck
puts "{mark} feedback [feedback count]"
puts "{mark} done"
quit -noprompt
"""

# ------------------------------------------------------------------------------
# Line forms
# ------------------------------------------------------------------------------

# Every line magic may print in a run of the script, by name. A line of no
# listed form fails the check, so a new message is read before it is trusted.
LINE_FORMS = (
    ("blank",          r""),
    ("banner",         r"Magic \d+\.\d+ revision \d+ - Compiled on .*"),
    ("start",          r"Starting magic under Tcl interpreter"),
    ("console",        r"Using the terminal as the console\."),
    ("file limit",     r"WARNING: RLIMIT_NOFILE is above \d+ and Tcl_Version<9 this may cause "
                       r"runtime issues \[rlim_cur=\d+\]"),
    ("graphics",       r"Using NULL graphics device\."),
    ("system rc",      r"Processing system \.magicrc file"),
    ("tool",           r"Switching to \w+ tool\."),
    ("kit rc",         r"Sourcing design \.magicrc for technology sky130A \.\.\."),
    ("scale",          r"2 Magic internal units = 1 Lambda"),
    ("input style",    r"Input style sky130\(\): scaleFactor=2, multiplier=2"),
    ("unextracted",    r"The following types are not handled by extraction and will be "
                       r"treated as non-electrical types:"),
    ("unextracted list", r"    ubm ?"),
    ("tech scaled",    r"Scaled tech values by 2 / 1 to match internal grid scaling"),
    ("generator",      r"Loading sky130A Device Generator Menu \.\.\."),
    ("script",         r'Loading "[^"]+" from command line\.'),
    ("no undo",        r"Warning: Calma reading is not undoable!  I hope that's OK\."),
    ("gds release",    r"Library written using GDS-II Release \d+\.\d+"),
    ("gds library",    r"Library name: .*"),
    ("gds cell",       r'Reading "[^"]+"\.'),
    ("extracting",     r"Extracting \S+ into \S+\.ext:"),
    ("cell warnings",  r"\S+: \d+ warnings?"),
    ("total warnings", r"Total of \d+ warnings?\."),
    ("ext read",       r"Reading extract file\."),
    ("flattening",     r"Building flattened netlist\."),
    ("running",        r"Running antenna checks\."),
    ("progress",       r"\s+\d+ gates analyzed\."),
    ("finished",       r"antennacheck finished\."),
    ("cell",           r"Cell: (?P<cell>\S+)"),
    ("violation",      r"Antenna violation detected at plane (?P<plane>\w+)(?P<contact> contact)?"),
    ("ratio",          r"Effective antenna ratio (?P<ratio>\S+) > limit (?P<limit>\S+)"),
    ("gate rect",      r"Gate rect \((?P<x0>-?\d+) (?P<y0>-?\d+)\) to \((?P<x1>-?\d+) (?P<y1>-?\d+)\)"),
    ("antenna rect",   r"Antenna rect \((?P<x0>-?\d+) (?P<y0>-?\d+)\) to \((?P<x1>-?\d+) (?P<y1>-?\d+)\)"),
    ("no cell",        rf"{MARK} no cell (?P<cell>\S+)"),
    ("feedback",       rf"{MARK} feedback (?P<count>\d+)"),
    ("done",           rf"{MARK} done"),
)

PATTERNS = tuple((name, re.compile(pattern)) for name, pattern in LINE_FORMS)

DEVICE_LINE = re.compile(r"device\s+(?P<kind>\w+)\s+(?P<model>\S+)\s+(?P<x>-?\d+)\s+(?P<y>-?\d+)"
                         r"\s+-?\d+\s+-?\d+\s+(?P<rest>.*)")
MOS_KINDS = ("mosfet", "msubckt", "asymmetric")


class ParseError(Exception):
    pass


@dataclass
class Violation:
    plane:   str
    contact: bool = False
    ratio:   float | None = None
    limit:   float | None = None
    gate:    tuple | None = None      # internal units
    net:     str | None = None

    def describe(self):
        plane = f"{self.plane} contact" if self.contact else self.plane
        text = f"ratio {self.ratio:g} > {self.limit:g} at plane {plane}"
        if self.gate is not None:
            x, y = (round(value * INTERNAL_UNIT, 3) for value in self.gate[:2])
            text += f", gate at ({x:.3f}, {y:.3f}) um"
        net = self.net if self.net else "not named by the extraction"
        return f"net {net} {text}"


@dataclass
class Output:
    violations: list = field(default_factory=list)
    feedback:   int | None = None
    done:       bool = False
    missing:    str | None = None


@dataclass
class Result:
    ok:         bool
    message:    str
    cell:       str
    violations: list = field(default_factory=list)
    seconds:    float = 0.0
    folder:     Path | None = None


# ------------------------------------------------------------------------------
# Parsing
# ------------------------------------------------------------------------------

def classify(line):
    for name, pattern in PATTERNS:
        match = pattern.fullmatch(line)
        if match:
            return name, match
    raise ParseError(f"unrecognised line from magic: {line.strip()!r}")


def parse(text, output=None):
    """Read one stream of magic's output into output; raise ParseError on any unknown line."""
    output = output or Output()
    current = None

    def close():
        if current is not None and (current.ratio is None or current.gate is None):
            raise ParseError(f"incomplete violation report at plane {current.plane}")

    for line in text.splitlines():
        name, match = classify(line.rstrip("\r"))
        if name == "violation":
            close()
            current = Violation(match["plane"], bool(match["contact"]))
            output.violations.append(current)
        elif name == "ratio":
            if current is None or current.ratio is not None:
                raise ParseError(f"antenna ratio outside a violation report: {line.strip()!r}")
            try:
                current.ratio, current.limit = float(match["ratio"]), float(match["limit"])
            except ValueError:
                raise ParseError(f"antenna ratio is not a number: {line.strip()!r}")
        elif name == "gate rect":
            if current is None or current.gate is not None:
                raise ParseError(f"gate outside a violation report: {line.strip()!r}")
            current.gate = tuple(int(match[key]) for key in ("x0", "y0", "x1", "y1"))
        elif name == "antenna rect":
            if current is None:
                raise ParseError(f"antenna area outside a violation report: {line.strip()!r}")
        elif name == "feedback":
            output.feedback = int(match["count"])
        elif name == "done":
            output.done = True
        elif name == "no cell":
            output.missing = match["cell"]
    close()
    return output


def gate_nets(ext_path):
    """Gate node and reference point of every transistor in a flat .ext file."""
    devices = []
    for line in Path(ext_path).read_text().splitlines():
        match = DEVICE_LINE.fullmatch(line)
        if not match or match["kind"] not in MOS_KINDS:
            continue
        terminals = re.findall(r'"([^"]*)"', match["rest"])
        if len(terminals) < 2:
            raise ParseError(f"device line without a gate in {ext_path}: {line.strip()!r}")
        devices.append((int(match["x"]), int(match["y"]), terminals[1]))
    return devices


def name_nets(violations, devices):
    for violation in violations:
        x0, y0, x1, y1 = violation.gate
        for x, y, net in devices:
            if x0 <= x < x1 and y0 <= y < y1:
                violation.net = net
                break


# ------------------------------------------------------------------------------
# Magic run
# ------------------------------------------------------------------------------

def kit_rcfile():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CheckFailure("PDK_ROOT is not set")
    return Path(root) / "sky130A/libs.tech/magic/sky130A.magicrc"


def tcl_word(text):
    if re.search(r"[\s{}\\\[\]$\"]", text):
        raise CheckFailure(f"cannot pass {text!r} to magic (space or Tcl character in it)")
    return text


def drawn_gates(layout, cell):
    poly = db.Region(cell.begin_shapes_rec(layout.layer(*POLY)))
    diff = db.Region(cell.begin_shapes_rec(layout.layer(*DIFF)))
    return (poly & diff).merged().count()


def run_magic(script, folder, magic, rcfile, time_limit):
    command = [magic, "-dnull", "-noconsole", "-rcfile", str(rcfile), script.name]
    try:
        process = subprocess.Popen(command, cwd=folder, stdin=subprocess.DEVNULL,
                                   stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True,
                                   errors="replace", start_new_session=True)
    except OSError as error:
        raise CheckFailure(f"cannot start {magic} ({error.strerror})")
    try:
        stdout, stderr = process.communicate(timeout=time_limit)
    except subprocess.TimeoutExpired:
        # magic runs in its own session, so its children go with it
        try:
            os.killpg(process.pid, signal.SIGKILL)
        except ProcessLookupError:
            pass
        process.communicate()
        raise CheckFailure(f"magic ran into the time limit of {time_limit:g} s")
    (folder / "magic.out").write_text(stdout)
    (folder / "magic.err").write_text(stderr)
    if process.returncode < 0:
        raise CheckFailure(f"magic was stopped by signal {-process.returncode}")
    if process.returncode != 0:
        raise CheckFailure(f"magic exited with status {process.returncode}")
    return stdout, stderr


def run_check(path, cell, build, magic, rcfile, time_limit):
    rcfile = Path(rcfile) if rcfile else kit_rcfile()
    if not rcfile.is_file():
        raise CheckFailure(f"cannot read the kit's rc file {rcfile}")

    layout = read_layout(path)
    top = layout.cell(cell)
    if top is None:
        raise CheckFailure(f"cell {cell} not found in {path}")
    gates = drawn_gates(layout, top)

    folder = Path(build) / RUN_FOLDER / cell
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    flat = f"{cell}_flat"
    script = folder / "antenna.tcl"
    script.write_text(SCRIPT.format(gds=tcl_word(str(Path(path).resolve())), cell=tcl_word(cell),
                                    flat=flat, mark=MARK))

    stdout, stderr = run_magic(script, folder, magic, rcfile, time_limit)
    output = parse(stdout)
    parse(stderr, output)

    if output.missing:
        raise CheckFailure(f"magic found no cell {output.missing} in {path}")
    if not output.done:
        raise CheckFailure("magic stopped before the end of its script")
    if output.feedback is None:
        raise CheckFailure("magic gave no count of antenna errors")
    if output.feedback and not output.violations:
        raise CheckFailure(f"magic marked {output.feedback} antenna error areas without a report")

    ext = folder / f"{flat}.ext"
    if not ext.is_file():
        raise CheckFailure(f"magic wrote no extraction of {cell}")
    devices = gate_nets(ext)
    if gates and not devices:
        raise CheckFailure(f"magic extracted no transistor where the layout draws {gates} gates")
    name_nets(output.violations, devices)

    noun = "transistor" if len(devices) == 1 else "transistors"
    return output.violations, f"{len(devices)} {noun}"


def check(gds_path, cell=None, build="build", magic=MAGIC, rcfile=None, time_limit=TIME_LIMIT):
    path = os.fspath(gds_path)
    cell = cell or Path(path).stem
    start = time.monotonic()
    folder = Path(build) / RUN_FOLDER / cell

    def result(ok, detail, violations=()):
        seconds = time.monotonic() - start
        verdict = "PASS" if ok else "FAIL"
        return Result(ok, f"ANTENNA {verdict}: {cell}: {detail} ({seconds:.1f} s)", cell,
                      list(violations), seconds, folder)

    try:
        violations, devices = run_check(path, cell, build, magic, rcfile, time_limit)
    except (CheckFailure, ParseError) as failure:
        return result(False, str(failure))
    except Exception as error:
        # A crash is reported as a failed check on one line, never a pass
        return result(False, stopped(error))

    if violations:
        noun = "violation" if len(violations) == 1 else "violations"
        details = "; ".join(violation.describe() for violation in violations)
        return result(False, f"{len(violations)} {noun}: {details}", violations)
    return result(True, f"no violation in {devices}")


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m lysro.checks.antenna",
        description="Run Magic's antenna check with the kit's rules on every GDS file, "
                    "whose cell is the file name's stem.")
    parser.add_argument("gds", nargs="*", help="GDSII files")
    parser.add_argument("--build", default="build", help="build folder for the run folders")
    arguments = parser.parse_args(argv)

    if not arguments.gds:
        print("ANTENNA FAIL: no GDS file given")
        return 1

    passed = True
    for path in arguments.gds:
        result = check(path, build=arguments.build)
        print(result.message, flush=True)
        passed = passed and result.ok
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
