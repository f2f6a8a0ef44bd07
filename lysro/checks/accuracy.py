# ==============================================================================
# accuracy.py            Sizer prediction against ngspice at TT
# ==============================================================================

import argparse
import csv
import dataclasses
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from .. import design as design_file
from .. import netlist, ngspice, sizer

STAGE_COUNTS = (5, 7, 11)
LIMIT_PCT    = 25.0     # the specification's limit
GOAL_PCT     = 5.0
RUN          = "python -m lysro.checks.accuracy"

RING_DECK = """\
Vdd VDD 0 {vdd:g}
Vss VSS 0 0
Xring VDD VSS CLK {cell}
Cload CLK 0 20f
.ic v(xring.n1)=0
.tran 5p {stop:g}
.control
run
meas tran t_first when v(clk)={half:g} rise=4
meas tran t_last when v(clk)={half:g} rise=12
let freq_mhz = 8 / (t_last - t_first) / 1e6
print freq_mhz
.endc
"""


class AccuracyError(RuntimeError):
    pass


@dataclass(frozen=True)
class Row:
    stages:        int
    load_length:   float
    predicted_mhz: float
    simulated_mhz: float

    @property
    def error_pct(self):
        return 100 * (self.predicted_mhz - self.simulated_mhz) / self.simulated_mhz


# ------------------------------------------------------------------------------
# Verdict
# ------------------------------------------------------------------------------

def judge(rows, limit=LIMIT_PCT):
    """(passed, worst row); an empty or unreadable set of rows raises."""
    rows = list(rows)
    if not rows:
        raise AccuracyError("no ring was compared")
    for row in rows:
        for value in (row.predicted_mhz, row.simulated_mhz):
            if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
                raise AccuracyError(f"N = {row.stages}: frequency {value!r} cannot be judged")
    worst = max(rows, key=lambda row: abs(row.error_pct))
    return abs(worst.error_pct) <= limit, worst


def table(rows, title):
    lines = [title, "",
             "| N  | Load L (um) | Predicted (MHz) | ngspice (MHz) | Error (%) |",
             "|----|-------------|-----------------|---------------|-----------|"]
    for row in rows:
        lines.append(f"| {row.stages:<2} | {row.load_length:11.3f} | {row.predicted_mhz:15.1f} "
                     f"| {row.simulated_mhz:13.1f} | {row.error_pct:+9.1f} |")
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Rings
# ------------------------------------------------------------------------------

# Simulated time in predicted periods, enough for the 12 rises measured even
# where the prediction is twice too fast
PERIODS = 32


def ring_run(ring, vdd, cells, predicted_hz, corner=ngspice.TT):
    stop = round(PERIODS / predicted_hz, 9)
    body = RING_DECK.format(vdd=vdd, half=vdd / 2, cell=ring.cell, stop=stop)
    return ngspice.Run(ring.cell, body, ("freq_mhz",), corner, includes=tuple(cells))


def compare(design, folder, counts=STAGE_COUNTS):
    """Size the design, compile rings of each length with its stage and
    load, and simulate their schematics; one row for each length."""
    folder = Path(folder)
    sizing = sizer.size(design, folder / "size")
    rings, jobs = {}, []
    for stages in counts:
        ring = dataclasses.replace(sizing.design.ring, stages=stages)
        cells = netlist.write(dataclasses.replace(sizing.design, ring=ring),
                              folder / f"cells{stages}", regulator=False)
        rings[stages] = ring
        jobs.append(ring_run(ring, design.vreg, cells, sizing.schematic_frequency_of(stages)))
    simulated = ngspice.run_all(jobs, folder / "rings")
    return [Row(stages, ring.load.length, sizing.schematic_frequency_of(stages) / 1e6,
                simulated[ring.cell]["freq_mhz"])
            for stages, ring in rings.items()]


# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

# Process and temperature of the specification's corners; the ring runs from
# VREG at every one of them
CORNERS = (ngspice.TT,) + tuple(ngspice.Corner(process, temp)
                                for process in ("ss", "ff", "sf", "fs") for temp in (-40, 125))


def compare_corners(design, folder, corners=CORNERS):
    """The ring sized at TT, predicted and simulated at each corner."""
    folder = Path(folder)
    sized = sizer.size(design, folder / "size").design
    cells = netlist.write(sized, folder / "cells", regulator=False)
    rows, jobs = [], []
    for corner in corners:
        name = f"{corner.process}{corner.temp:g}"
        sizing = sizer.predict(sized, folder / f"predict_{name}", corner)
        rows.append((corner, sizing.schematic_frequency / 1e6))
        jobs.append(ring_run(sized.ring, design.vreg, cells, sizing.schematic_frequency, corner))
    simulated = ngspice.run_all([dataclasses.replace(job, name=f"{job.name}_{corner.process}"
                                                     f"{corner.temp:g}")
                                 for job, (corner, _) in zip(jobs, rows)], folder / "rings")
    return [(corner, Row(sized.ring.stages, sized.ring.load.length, predicted,
                         simulated[f"{sized.ring.cell}_{corner.process}{corner.temp:g}"]
                         ["freq_mhz"]))
            for corner, predicted in rows]


def corner_table(rows, title):
    lines = [title, "",
             "| Corner  | Predicted (MHz) | ngspice (MHz) | Error (%) |",
             "|---------|-----------------|---------------|-----------|"]
    for corner, row in rows:
        lines.append(f"| {corner.process} {corner.temp:<4g} | {row.predicted_mhz:15.1f} "
                     f"| {row.simulated_mhz:13.1f} | {row.error_pct:+9.1f} |")
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Extracted ring
# ------------------------------------------------------------------------------

def extracted_frequency(values, row="ring_freq", where="tt vdd=1.0"):
    """TT frequency of the extracted ring from signoff's values.csv."""
    path = Path(values)
    try:
        with path.open(newline="") as handle:
            records = list(csv.DictReader(handle))
    except FileNotFoundError:
        raise AccuracyError(f"{path} is missing") from None
    found = [record for record in records
             if record.get("row") == row and record.get("where") == where]
    if len(found) != 1:
        raise AccuracyError(f"{path}: {len(found)} rows of {row} at {where}, expected one")
    record = found[0]
    if record.get("netlist") != "layout" or record.get("unit") != "MHz":
        raise AccuracyError(f"{path}: {row} at {where} is not an extracted figure in MHz")
    try:
        value = float(record["value"])
    except (TypeError, ValueError):
        raise AccuracyError(f"{path}: cannot read {row} at {where}: "
                            f"{record.get('value')!r}") from None
    if not math.isfinite(value) or value <= 0:
        raise AccuracyError(f"{path}: {row} at {where} is {value}")
    return value


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog=RUN)
    parser.add_argument("design", nargs="?", default="designs/rosc7.toml")
    parser.add_argument("--build", default="build")
    parser.add_argument("--extracted", metavar="VALUES_CSV",
                        help="compare the sized design with the extracted ring's TT frequency "
                             "in signoff's values.csv instead")
    parser.add_argument("--corners", action="store_true",
                        help="predict and simulate the ring sized at TT at every corner, "
                             "as a score that gates nothing")
    args = parser.parse_args(argv)

    try:
        design = design_file.load(args.design)
        if args.extracted:
            return _extracted(design, args)
        if args.corners:
            return _corners(design, args)
        rows = compare(design, Path(args.build) / design.name / "accuracy")
        passed, worst = judge(rows)
    except (design_file.DesignError, sizer.SizingError, ngspice.SpiceError,
            AccuracyError) as error:
        print(f"SIZER ACCURACY FAIL: {error}")
        return 1

    title = (f"Sizer prediction against the ring schematic at TT, 27 C, VREG {design.vreg:g} V, "
             f"CLK into 20 fF (run: {RUN} {args.design})")
    print(table(rows, title))
    print(f"\nworst: N = {worst.stages}, {worst.error_pct:+.1f} % "
          f"(limit {LIMIT_PCT:g} %, goal {GOAL_PCT:g} %)")
    if not passed:
        print(f"SIZER ACCURACY FAIL: N = {worst.stages} is {worst.error_pct:+.1f} % "
              f"off ngspice, over the {LIMIT_PCT:g} % limit")
        return 1
    print("SIZER ACCURACY PASS")
    return 0


def _corners(design, args):
    rows = compare_corners(design, Path(args.build) / design.name / "corners")
    for _, row in rows:
        judge([row])
    print(corner_table(rows, f"Sizer prediction of the ring sized at TT against its schematic "
                             f"at each corner, VREG {design.vreg:g} V, CLK into 20 fF "
                             f"(run: {RUN} --corners {args.design})"))
    return 0


def implied_wiring(wiring_ff, total_ff, predicted_mhz, measured_mhz):
    """Wiring allowance that would have predicted the measured frequency,
    with the resistances and the rest of the stage load unchanged."""
    return wiring_ff + total_ff * (predicted_mhz / measured_mhz - 1)


def _extracted(design, args):
    record = sizer.read_record(design, args.build)
    predicted = record["predicted"]["freq_mhz"]
    measured = extracted_frequency(args.extracted)
    device = record["device"]
    total = sum(device[f"c_{name}_ff"]
                for name in ("gate", "miller", "drain", "tap", "load", "wiring"))
    row = Row(design.ring.stages, record["sizes"]["ring.load.length"], predicted, measured)
    print(table([row], f"Sizer prediction with the wiring allowance against the extracted "
                       f"ring at TT, 27 C, VREG {design.vreg:g} V (ring bench, {args.extracted})"))
    wiring = implied_wiring(device["c_wiring_ff"], total, predicted, measured)
    print(f"\nwiring allowance {device['c_wiring_ff']:.2f} fF, implied by the extracted "
          f"frequency {wiring:.2f} fF")
    return 0


if __name__ == "__main__":
    sys.exit(main())
