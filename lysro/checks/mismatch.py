# ==============================================================================
# mismatch.py            Sizer's VREG sigma against a Monte Carlo run
# ==============================================================================

import argparse
import math
import statistics
import sys
from pathlib import Path

from .. import design as design_file
from .. import ngspice, regulator, sizer

# Samples of the regulator alone, with fixed seeds 1 to SAMPLES
SAMPLES = 60

# The simulated sigma must lie within this factor of the prediction either
# way. Sixty samples estimate a sigma to about 9 %, so a factor of 2 in the
# sizer's arithmetic cannot pass.
FACTOR = 1.4


class MismatchCheckError(RuntimeError):
    pass


def sample_run(seed, corner, vin, cells):
    """Operating point of the regulator alone, SENSE on VREG, no ring."""
    figures = [("v_reg", "v(vreg)"), ("v_offset", "v(xldo.fb) - v(xldo.vf)"),
               ("v_ratio", "v(xldo.fb) / v(vreg)")]
    return ngspice.Run(f"sample_{seed}", regulator.no_ring_op(vin, figures),
                       tuple(name for name, _ in figures), corner, tuple(cells), seed=seed)


def numbers(name, series):
    for value in series:
        if isinstance(value, bool) or not isinstance(value, (int, float)) \
                or not math.isfinite(value):
            raise MismatchCheckError(f"{name} value {value!r} is not a number")


def compare(predicted, values, samples=SAMPLES, factor=FACTOR):
    """(simulated sigma, ratio to predicted) of VREG values in V; fails on a
    short list, a value that is no number or a ratio beyond factor."""
    if len(values) != samples:
        raise MismatchCheckError(f"{len(values)} VREG values, not the {samples} samples")
    numbers("VREG", values)
    if not predicted > 0:
        raise MismatchCheckError(f"predicted sigma {predicted!r} must be positive")
    simulated = statistics.stdev(values)
    ratio = simulated / predicted
    if not 1 / factor <= ratio <= factor:
        raise MismatchCheckError(f"Monte Carlo sigma {simulated * 1e3:.2f} mV is {ratio:.2f} "
                                 f"times the predicted {predicted * 1e3:.2f} mV, outside "
                                 f"1/{factor:g} to {factor:g}")
    return simulated, ratio


def parts(values, offsets, ratios):
    """(offset part, divider part) of the VREG sigma in V. The amplifier's
    offset reaches VREG through the divider's gain, and the ratio's own
    spread moves VREG in proportion."""
    for name, series in (("VREG", values), ("offset", offsets), ("ratio", ratios)):
        if len(series) < 2:
            raise MismatchCheckError(f"{len(series)} {name} values, too few for a sigma")
        numbers(name, series)
    if len({len(values), len(offsets), len(ratios)}) != 1:
        raise MismatchCheckError("the VREG, offset and ratio values differ in count")
    ratio = statistics.fmean(ratios)
    if not ratio > 0:
        raise MismatchCheckError(f"divider ratio {ratio!r} must be positive")
    offset_part = statistics.stdev(offsets) / ratio
    divider_part = statistics.fmean(values) * statistics.stdev(ratios) / ratio
    return offset_part, divider_part


def hand(record):
    """(pair, mirror, divider) parts of the sizer's record, in mV."""
    spread = record["regulator"]["mismatch"]
    return spread["pair_mv"], spread["mirror_mv"], spread["divider_mv"]


def samples(design, build, count=SAMPLES):
    """(record, corner name, VREG, offset and ratio values) of count seeds of
    lysro_ldo alone at the sizer's mismatch corner."""
    loaded = design_file.load(design)
    record = sizer.read_record(loaded, build)
    name = record["regulator"]["mismatch"]["corner"]
    corners = ngspice.project_corners(regulator.LIMITS)
    corner, vin = corners[name]
    cells = [Path(build) / "cells" / "lysro_ldo.spice"]
    if not cells[0].is_file():
        raise MismatchCheckError(f"{cells[0]} is missing; run make netlist")
    folder = Path(build) / loaded.name / "mismatch"
    jobs = [sample_run(seed, corner, vin, cells) for seed in range(1, count + 1)]
    results = ngspice.run_all(jobs, folder)
    series = {figure: [results[job.name][figure] for job in jobs]
              for figure in ("v_reg", "v_offset", "v_ratio")}
    return record, name, series["v_reg"], series["v_offset"], series["v_ratio"]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m lysro.checks.mismatch")
    parser.add_argument("design", type=Path)
    parser.add_argument("--build", type=Path, default=Path("build"))
    args = parser.parse_args(argv)

    try:
        record, name, values, offsets, ratios = samples(args.design, args.build)
        predicted = record["regulator"]["mismatch"]["total_mv"] * 1e-3
        simulated, ratio = compare(predicted, values)
        offset_part, divider_part = parts(values, offsets, ratios)
    except (design_file.DesignError, ngspice.SpiceError, MismatchCheckError, KeyError,
            TypeError) as error:
        print(f"MISMATCH FAIL: {error}")
        return 1

    print(f"VREG sigma of lysro_ldo alone at {name}, {SAMPLES} samples (seeds 1 to {SAMPLES})")
    print(f"  predicted by the sizer   {predicted * 1e3:8.2f} mV")
    print(f"  Monte Carlo              {simulated * 1e3:8.2f} mV (ratio {ratio:.3f})")
    print(f"  mean VREG                {statistics.mean(values):8.4f} V")
    print(f"  input offset sigma       {statistics.stdev(offsets) * 1e3:8.2f} mV")
    print(f"  offset part at VREG      {offset_part * 1e3:8.2f} mV "
          f"(pair and mirror {math.hypot(*hand(record)[:2]):.2f} mV by the sizer)")
    print(f"  divider part at VREG     {divider_part * 1e3:8.2f} mV "
          f"({hand(record)[2]:.2f} mV by the sizer)")
    print(f"MISMATCH PASS: within a factor of {FACTOR:g} of the prediction")
    return 0


if __name__ == "__main__":
    sys.exit(main())
