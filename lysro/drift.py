# ==============================================================================
# drift.py               Supply benches with the xhigh_po body drift
# ==============================================================================

import argparse
import math
import re
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from .checks import stopped
from .ngspice import SPICEINIT, Corner, SpiceError, parse
from .passives import resistance
from .regulator import resistor_drift

ROOT    = Path(__file__).resolve().parents[1]
CONFIGS = (ROOT / "signoff" / "rosc.limits.toml", ROOT / "signoff" / "rosc.toml")
BENCHES = ("osc", "line", "psrr", "loop")

# The kit's body length is l - LENGTH_TRIM, so a body scaled by a factor
# keeps the trim and scales the rest
LENGTH_TRIM = 0.0592

# An xhigh_po instance of an extracted netlist, with its length. The model
# name can end its line when the parameters follow on a + line, and such an
# instance must stop the study rather than pass unscaled.
XHIGH    = re.compile(r"\ssky130_fd_pr__res_xhigh_po(?:_\w+)?(?:\s|$)", re.IGNORECASE)
RESISTOR = re.compile(r"^(?P<head>X\S*(?:\s+\S+){3}\s+sky130_fd_pr__res_xhigh_po(?:_\w+)?\s"
                      r"(?:.*\s)?l=)(?P<length>\S+)(?P<tail>.*)$", re.IGNORECASE)

# Premise of the study: the kit's body reads the same at both ends, because
# ngspice drops its tc1 and tc2. A bar that drifts by itself would count the
# drift twice, so the study stops there.
PREMISE_WIDTH  = 1.41
PREMISE_LENGTH = 20.0
PREMISE_EQUAL  = 1e-3

# A nominal run read again from its own deck must give signoff's figure
REPEAT_EQUAL = 1e-6

CELLS   = "cells.spice"
DECK    = "run.sp"
RUN_LOG = "run.log"


class DriftError(Exception):
    pass


@dataclass(frozen=True)
class Row:
    name:    str
    bench:   str
    figure:  str
    minimum: float | None
    maximum: float | None
    corners: tuple | None
    stretch: bool

    def holds(self, value):
        if self.minimum is not None and value < self.minimum:
            return False
        return self.maximum is None or value <= self.maximum

    def applies(self, corner):
        return self.corners is None or corner in self.corners

    @property
    def limit(self):
        parts = []
        if self.minimum is not None:
            parts.append(f"at least {self.minimum:g}")
        if self.maximum is not None:
            parts.append(f"at most {self.maximum:g}")
        return " and ".join(parts)


@dataclass(frozen=True)
class EndCorner:
    name: str
    temp: float
    res:  str
    cap:  str

    @property
    def factor(self):
        return resistor_drift(self.temp, self.res)


# ------------------------------------------------------------------------------
# Specification
# ------------------------------------------------------------------------------

def load(path):
    path = Path(path)
    try:
        return tomllib.loads(path.read_text())
    except OSError as error:
        raise DriftError(f"cannot read {path} ({error.strerror})")
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise DriftError(f"cannot read {path} ({error})")


def end_corners(configs=CONFIGS):
    """Corners at the coldest and the hottest temperature of the specification."""
    corners = [corner for config in configs for corner in load(config).get("corner", [])]
    if not corners:
        raise DriftError("the specification names no corner")
    temps = [corner["temp"] for corner in corners]
    ends = (min(temps), max(temps))
    if ends[0] == ends[1]:
        raise DriftError("the corners of the specification have one temperature only")
    return [EndCorner(corner["name"], corner["temp"], corner.get("res", "nominal"),
                      corner.get("cap", "nominal"))
            for corner in corners if corner["temp"] in ends]


def rows(benches, configs=CONFIGS):
    found = []
    for config in configs:
        for row in load(config).get("spec", []):
            bench, _, figure = row.get("figure", "").partition(".")
            if bench not in benches or row.get("samples"):
                continue
            corners = tuple(row["corners"]) if "corners" in row else None
            found.append(Row(row["name"], bench, figure, row.get("min"), row.get("max"),
                             corners, bool(row.get("stretch"))))
    for bench in benches:
        if not any(row.bench == bench for row in found):
            raise DriftError(f"no row of the specification reads the {bench} bench")
    return found


# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------

def scaled_length(length, factor):
    return (length - LENGTH_TRIM) * factor + LENGTH_TRIM


def scale_netlist(text, factor):
    """(netlist with every xhigh_po body scaled by factor, count scaled)."""
    lines, count = [], 0
    for number, line in enumerate(text.splitlines(), start=1):
        if XHIGH.search(line) and not line.lstrip().startswith("*"):
            match = RESISTOR.match(line)
            if not match:
                raise DriftError(f"line {number} holds an xhigh_po resistor without a length: "
                                 f"{line.strip()}")
            try:
                length = float(match["length"])
            except ValueError:
                raise DriftError(f"line {number} gives the length {match['length']!r}")
            if not math.isfinite(length) or length <= LENGTH_TRIM:
                raise DriftError(f"line {number} gives the length {match['length']}, "
                                 "no longer than the body trim")
            line = f"{match['head']}{scaled_length(length, factor):.6g}{match['tail']}"
            count += 1
        lines.append(line)
    if not count:
        raise DriftError("the netlist holds no xhigh_po resistor")
    return "\n".join(lines) + "\n", count


# ------------------------------------------------------------------------------
# Premise
# ------------------------------------------------------------------------------

def check_premise(corners, folder):
    """Resistance of one bar at each end for each resistor corner."""
    readings = {}
    for corner in corners:
        key = (corner.temp, corner.res, corner.cap)
        if key not in readings:
            model = Corner(process="tt", temp=corner.temp, res=corner.res, cap=corner.cap)
            readings[key] = resistance(1, PREMISE_WIDTH, PREMISE_LENGTH, model, folder)

    for res in {corner.res for corner in corners}:
        values = [ohms for (_, other, _), ohms in readings.items() if other == res]
        if max(values) / min(values) - 1 > PREMISE_EQUAL:
            raise DriftError(f"an xhigh_po bar at res {res} reads {min(values):.1f} to "
                             f"{max(values):.1f} ohm at the two ends, so ngspice applies its "
                             "drift and the copies would count it twice")
    return readings


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def nominal_folder(nominal, bench, corner):
    folder = Path(nominal) / "spec" / bench / corner
    for name in (DECK, CELLS, RUN_LOG):
        if not (folder / name).is_file():
            raise DriftError(f"the nominal run of {bench} at {corner} has no {name} in {folder}")
    return folder


def figures_of(log, names, where):
    try:
        text = Path(log).read_text(errors="replace")
    except OSError as error:
        raise DriftError(f"cannot read {log} ({error.strerror})")
    try:
        return parse(text, names, where)
    except SpiceError as error:
        raise DriftError(str(error))


def rerun(source, target, factor):
    """ngspice on a copy of a nominal run whose xhigh_po bodies are scaled."""
    if target.exists():
        shutil.rmtree(target)
    target.mkdir(parents=True)
    shutil.copy(source / DECK, target / DECK)
    text, count = scale_netlist((source / CELLS).read_text(), factor)
    (target / CELLS).write_text(text)
    (target / ".spiceinit").write_text(SPICEINIT)

    with open(target / RUN_LOG, "w") as log:
        status = subprocess.run(["ngspice", "-b", DECK], cwd=target, stdout=log,
                                stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL).returncode
    if status:
        raise DriftError(f"ngspice stopped with status {status} in {target}")
    return count


def study(nominal, out, benches, jobs):
    corners = end_corners()
    table = rows(benches)
    names = {bench: tuple(sorted({row.figure for row in table if row.bench == bench}))
             for bench in benches}

    # Nominal figures as signoff's run printed them
    runs = [(bench, corner) for bench in benches for corner in corners]
    before = {}
    for bench, corner in runs:
        folder = nominal_folder(nominal, bench, corner.name)
        before[bench, corner.name] = figures_of(folder / RUN_LOG, names[bench],
                                                f"{bench} at {corner.name}")

    # The same deck again, unscaled, must repeat signoff's figures
    bench, corner = runs[0]
    probe = Path(out) / "repeat" / bench / corner.name
    rerun(nominal_folder(nominal, bench, corner.name), probe, 1.0)
    again = figures_of(probe / RUN_LOG, names[bench], f"{bench} at {corner.name} again")
    for name, value in again.items():
        if not math.isclose(value, before[bench, corner.name][name], rel_tol=REPEAT_EQUAL):
            raise DriftError(f"{bench} at {corner.name} gives {name} = {value:g} run again, "
                             f"against {before[bench, corner.name][name]:g} in signoff's run")

    def one(job):
        bench, corner = job
        target = Path(out) / bench / corner.name
        rerun(nominal_folder(nominal, bench, corner.name), target, corner.factor)
        return figures_of(target / RUN_LOG, names[bench], f"{bench} at {corner.name}, drifted")

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        after = dict(zip([(bench, corner.name) for bench, corner in runs], pool.map(one, runs)))
    return corners, table, before, after


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def report(corners, table, before, after):
    """(lines, rows missed with drift) for every row at every corner it names."""
    lines = ["| Row | Corner | Drift | Nominal | With drift | Limit | Status |",
             "|---|---|---|---|---|---|---|"]
    missed = []
    for row in table:
        for corner in corners:
            if not row.applies(corner.name):
                continue
            nominal = before[row.bench, corner.name][row.figure]
            drifted = after[row.bench, corner.name][row.figure]
            status = "met" if row.holds(drifted) else "missed"
            if row.stretch:
                status += " (stretch)"
            elif not row.holds(drifted):
                missed.append((row, corner, drifted))
            lines.append(f"| {row.name} | {corner.name} | {corner.factor:.4f} | {nominal:.4g} | "
                         f"{drifted:.4g} | {row.limit} | {status} |")
    return lines, missed


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m lysro.drift",
        description="Run the supply benches of a nominal signoff run again with every xhigh_po "
                    "body scaled by the kit's tc1 and tc2, which ngspice drops.")
    parser.add_argument("nominal", nargs="?", help="--out folder of signoff sim at the end corners")
    parser.add_argument("--out", default="build/drift")
    parser.add_argument("--benches", default=",".join(BENCHES))
    parser.add_argument("-j", "--jobs", type=int, default=2)
    parser.add_argument("--corners", action="store_true",
                        help="print the end corners, with commas, and stop")
    arguments = parser.parse_args(argv)

    try:
        if arguments.corners:
            print(",".join(corner.name for corner in end_corners()))
            return 0
        if not arguments.nominal:
            raise DriftError("no nominal run is given")
        benches = tuple(arguments.benches.split(","))
        corners = end_corners()
        readings = check_premise(corners, Path(arguments.out) / "premise")
        for (temp, res, _), ohms in sorted(readings.items()):
            print(f"premise: a {PREMISE_WIDTH:g} x {PREMISE_LENGTH:g} um xhigh_po bar reads "
                  f"{ohms:.1f} ohm at {temp:g} C, res {res}")
        lines, missed = report(*study(arguments.nominal, arguments.out, benches,
                                      arguments.jobs))
    except (DriftError, SpiceError) as error:
        print(f"DRIFT FAIL: {error}", flush=True)
        return 2
    except Exception as error:
        # A crash must not exit 1, which stands for a missed row
        print(f"DRIFT FAIL: {stopped(error)}", flush=True)
        return 2

    summary = Path(arguments.out) / "table.md"
    summary.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    print(f"wrote {summary}")
    for row, corner, value in missed:
        print(f"DRIFT: {row.name} misses at {corner.name} with {value:.4g} ({row.limit})")
    print("DRIFT: every row held" if not missed else f"DRIFT: {len(missed)} rows missed")
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())
