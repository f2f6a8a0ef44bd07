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
    figures = [("v_reg", "v(vreg)"), ("v_offset", "v(xldo.fb) - v(xldo.vf)")]
    return ngspice.Run(f"sample_{seed}", regulator.no_ring_op(vin, figures),
                       tuple(name for name, _ in figures), corner, tuple(cells), seed=seed)


def compare(predicted, values, samples=SAMPLES, factor=FACTOR):
    """(simulated sigma, ratio to predicted) of VREG values in V; fails on a
    short list, a value that is no number or a ratio beyond factor."""
    if len(values) != samples:
        raise MismatchCheckError(f"{len(values)} VREG values, not the {samples} samples")
    for value in values:
        if isinstance(value, bool) or not isinstance(value, (int, float)) \
                or not math.isfinite(value):
            raise MismatchCheckError(f"VREG value {value!r} is not a number")
    if not predicted > 0:
        raise MismatchCheckError(f"predicted sigma {predicted!r} must be positive")
    simulated = statistics.stdev(values)
    ratio = simulated / predicted
    if not 1 / factor <= ratio <= factor:
        raise MismatchCheckError(f"Monte Carlo sigma {simulated * 1e3:.2f} mV is {ratio:.2f} "
                                 f"times the predicted {predicted * 1e3:.2f} mV, outside "
                                 f"1/{factor:g} to {factor:g}")
    return simulated, ratio


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m lysro.checks.mismatch")
    parser.add_argument("design", type=Path)
    parser.add_argument("--build", type=Path, default=Path("build"))
    args = parser.parse_args(argv)

    try:
        loaded = design_file.load(args.design)
        record = sizer.read_record(loaded, args.build)
        predicted = record["regulator"]["mismatch"]["total_mv"] * 1e-3
        name = record["regulator"]["mismatch"]["corner"]
        corners = ngspice.project_corners(regulator.LIMITS)
        corner, vin = corners[name]
        cells = [args.build / "cells" / "lysro_ldo.spice"]
        if not cells[0].is_file():
            raise MismatchCheckError(f"{cells[0]} is missing; run make netlist")
        folder = args.build / loaded.name / "mismatch"
        jobs = [sample_run(seed, corner, vin, cells) for seed in range(1, SAMPLES + 1)]
        results = ngspice.run_all(jobs, folder)
        values = [results[job.name]["v_reg"] for job in jobs]
        offsets = [results[job.name]["v_offset"] for job in jobs]
        simulated, ratio = compare(predicted, values)
    except (design_file.DesignError, ngspice.SpiceError, MismatchCheckError, KeyError,
            TypeError) as error:
        print(f"MISMATCH FAIL: {error}")
        return 1

    print(f"VREG sigma of lysro_ldo alone at {name}, {SAMPLES} samples (seeds 1 to {SAMPLES})")
    print(f"  predicted by the sizer   {predicted * 1e3:8.2f} mV")
    print(f"  Monte Carlo              {simulated * 1e3:8.2f} mV (ratio {ratio:.3f})")
    print(f"  mean VREG                {statistics.mean(values):8.4f} V")
    print(f"  input offset sigma       {statistics.stdev(offsets) * 1e3:8.2f} mV")
    print(f"MISMATCH PASS: within a factor of {FACTOR:g} of the prediction")
    return 0


if __name__ == "__main__":
    sys.exit(main())
