# ==============================================================================
# mc_stats.py            Statistics of a many-sample Monte Carlo run
# ==============================================================================

import argparse
import dataclasses
import math
import re
import statistics
import sys
from dataclasses import dataclass
from pathlib import Path

from lysro.checks import stopped
from lysro.checks.mc_count import (LIMITS, RUN_LOG, SPREAD, CheckFailure, count, needed,
                                   read_rows, read_sample, read_value, sample_folders,
                                   share_text)

VREG = "vreg_v"

# IQR of a normal distribution in units of its sigma
IQR_SIGMA = 1.349


@dataclass
class CornerStats:
    corner:     str
    folder:     Path
    samples:    list
    vregs:      list             # V, one for each sample
    mean:       float | None     # MHz, over the oscillating samples
    inside:     int
    sigma:      float | None     # MHz
    robust:     float | None     # MHz
    vreg_mean:  float
    vreg_sigma: float | None     # V
    worst:      object
    stalled:    int
    slope:      float | None     # MHz/mV
    residual:   float | None     # MHz
    supply:     float | None     # MHz

    @property
    def needed(self):
        return needed(len(self.samples))

    @property
    def ok(self):
        return self.inside >= self.needed


# ------------------------------------------------------------------------------
# Statistics
# ------------------------------------------------------------------------------

def robust_sigma(values):
    """IQR / 1.349, with quartiles interpolated as numpy's default does."""
    if len(values) < 2:
        return None
    first, _, third = statistics.quantiles(values, n=4, method="inclusive")
    return (third - first) / IQR_SIGMA


def sample_sigma(values):
    return statistics.stdev(values) if len(values) >= 2 else None


def fit(vregs, frequencies):
    """Least-squares line of frequency (MHz) on VREG (mV): slope, sigma of the
    residual and the supply's part of sigma, or None for each when VREG does
    not vary."""
    if len(vregs) < 2 or len(set(vregs)) < 2:
        return None, None, None
    slope, intercept = statistics.linear_regression(vregs, frequencies)

    # Residual sigma over n - 1, so that the supply and ring parts add in
    # quadrature to the sample sigma of frequency
    residuals = [frequency - (intercept + slope * vreg)
                 for vreg, frequency in zip(vregs, frequencies)]
    residual = math.sqrt(math.fsum(value * value for value in residuals) / (len(residuals) - 1))
    return slope, residual, abs(slope) * statistics.stdev(vregs)


def worst_sample(samples):
    """The first stalled sample, else the one farthest from the mean."""
    stalled = [sample for sample in samples if not sample.oscillates]
    if stalled:
        return stalled[0]
    return max(samples, key=lambda sample: abs(sample.offset))


def corner_stats(corner, folder, samples, vregs):
    oscillating = [sample for sample in samples if sample.oscillates]
    frequencies = [sample.frequency for sample in oscillating]
    mean, inside = count(samples) if oscillating else (None, 0)
    millivolts = [vregs[sample.index - 1] * 1e3 for sample in oscillating]
    slope, residual, supply = fit(millivolts, frequencies)
    return CornerStats(
        corner=corner, folder=folder, samples=samples, vregs=vregs,
        mean=mean, inside=inside,
        sigma=sample_sigma(frequencies), robust=robust_sigma(frequencies),
        vreg_mean=statistics.fmean(vregs), vreg_sigma=sample_sigma(vregs),
        worst=worst_sample(samples), stalled=len(samples) - len(oscillating),
        slope=slope, residual=residual, supply=supply)


# ------------------------------------------------------------------------------
# Run logs
# ------------------------------------------------------------------------------

def read_corner(root, rows):
    samples, vregs = [], []
    runs = sample_folders(root, rows)
    try:
        for index, folder in runs.items():
            samples.append(read_sample(folder, index, rows))
            vreg = read_value(folder / RUN_LOG, VREG, index)
            if vreg is None:
                raise CheckFailure(f"sample {index} printed no {VREG}")
            vregs.append(vreg)
    except CheckFailure as failure:
        raise CheckFailure(f"at {rows.corner}, {failure}") from None
    return corner_stats(rows.corner, Path(root) / "spec" / rows.bench, samples, vregs)


def corner_names(text):
    names = [name.strip() for name in text.split(",")]
    for name in names:
        if not re.fullmatch(r"\w+", name):
            raise CheckFailure(f"{name!r} in --corner {text!r} is not a corner name")
    if len(set(names)) != len(names):
        raise CheckFailure(f"--corner {text!r} names a corner twice")
    return names


def sample_count(text):
    try:
        samples = int(text)
    except ValueError:
        raise CheckFailure(f"--samples {text!r} is not a whole number") from None
    if samples < 1:
        raise CheckFailure(f"--samples {samples} asks for no samples")
    return samples


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def number(value, form, scale=1.0):
    return "-" if value is None else format(value * scale, form)


def share_of_mean(value, stats):
    if value is None or stats.mean is None:
        return None
    return value / stats.mean * 100


def worst_text(stats):
    worst = stats.worst
    if not worst.oscillates:
        return f"{worst.index} stalled ({stats.stalled} of {len(stats.samples)} stalled)"
    return f"{worst.index} at {worst.offset * 100:+.1f} %"


def farthest_text(sample):
    return f"{sample.index} at {sample.frequency:.4f} MHz, {sample.offset * 100:+.2f} %"


def report_lines(stats):
    total = len(stats.samples)
    oscillating = [sample for sample in stats.samples if sample.oscillates]
    if stats.worst.oscillates:
        worst = [f"  worst sample     {farthest_text(stats.worst)}"]
    else:
        worst = [f"  worst sample     {worst_text(stats)}"]
        if oscillating:
            farthest = worst_sample(oscillating)
            worst.append(f"  farthest         {farthest_text(farthest)}")
    return [
        f"mc at {stats.corner}: {total} samples from {stats.folder}",
        f"  count            {stats.inside} of {total} within {share_text(SPREAD)} "
        f"of the mean, {stats.needed} needed",
        f"  mean             {number(stats.mean, '.4f')} MHz over {len(oscillating)} "
        "oscillating samples",
        f"  sigma            {number(stats.sigma, '.4f')} MHz, "
        f"{number(share_of_mean(stats.sigma, stats), '.2f')} % of mean",
        f"  robust sigma     {number(stats.robust, '.4f')} MHz, "
        f"{number(share_of_mean(stats.robust, stats), '.2f')} % of mean (IQR / {IQR_SIGMA})",
        f"  {VREG} mean      {stats.vreg_mean:.5f} V",
        f"  {VREG} sigma     {number(stats.vreg_sigma, '.3f', 1e3)} mV",
        *worst,
        f"  slope            {number(stats.slope, '.4f')} MHz/mV, "
        f"{number(share_of_mean(stats.slope, stats), '.3f')} %/mV",
        f"  residual sigma   {number(stats.residual, '.4f')} MHz, "
        f"{number(share_of_mean(stats.residual, stats), '.2f')} % of mean",
        f"  supply sigma     {number(stats.supply, '.4f')} MHz, "
        f"{number(share_of_mean(stats.supply, stats), '.2f')} % of mean",
    ]


def summary(stats):
    total = len(stats.samples)
    if stats.mean is None:
        return (f"MC STATS {stats.corner}: 0 of {total} within {share_text(SPREAD)} of the "
                f"mean ({stats.needed} needed), no sample oscillates")
    return (f"MC STATS {stats.corner}: {stats.inside} of {total} within {share_text(SPREAD)} "
            f"of {stats.mean:.1f} MHz ({stats.needed} needed), sigma/mean "
            f"{number(share_of_mean(stats.sigma, stats), '.2f')} %, "
            f"worst sample {worst_text(stats)}")


# ------------------------------------------------------------------------------
# Histogram
# ------------------------------------------------------------------------------

def write_histogram(stats, folder):
    from matplotlib.backends.backend_agg import FigureCanvasAgg
    from matplotlib.figure import Figure

    path = Path(folder) / f"mc_{stats.corner}.png"
    frequencies = [sample.frequency for sample in stats.samples if sample.oscillates]

    figure = Figure(figsize=(6.4, 4.0))
    FigureCanvasAgg(figure)
    axes = figure.add_subplot()
    if frequencies:
        axes.hist(frequencies, bins="auto", color="tab:blue", edgecolor="white")
    if stats.mean is not None:
        axes.axvline(stats.mean, color="black", label=f"mean {stats.mean:.1f} MHz")
        for side, bound in enumerate((1 - SPREAD, 1 + SPREAD)):
            axes.axvline(stats.mean * bound, color="tab:red", linestyle="--",
                         label=None if side else f"mean ± {share_text(SPREAD)}")
        axes.legend(loc="upper right")

    title = f"mc at {stats.corner}, {len(stats.samples)} samples"
    if stats.stalled:
        title += f", {stats.stalled} stalled"
    axes.set_title(title)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("samples")
    figure.tight_layout()

    try:
        path.parent.mkdir(parents=True, exist_ok=True)
        figure.savefig(path, dpi=100)
    except OSError as error:
        raise CheckFailure(f"cannot write {path} ({error.strerror})") from None
    return path


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def run_stats(folder, corners, samples, png=None, limits=LIMITS):
    rows = read_rows(limits)
    samples = sample_count(samples)
    results = [read_corner(folder, dataclasses.replace(rows, corner=corner, samples=samples))
               for corner in corner_names(corners)]
    if png is not None:
        for stats in results:
            write_histogram(stats, png)
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m lysro.checks.mc_stats",
        description="Statistics of the mc bench's samples at each corner of a signoff run, "
                    "with the count that oscillate within the specification's spread.")
    parser.add_argument("folder", help="folder of the signoff run, holding spec/mc")
    parser.add_argument("--corner", required=True, help="corners, separated by commas")
    parser.add_argument("--samples", required=True, help="samples at each corner")
    parser.add_argument("--png", help="folder for a histogram mc_CORNER.png of each corner")
    parser.add_argument("--limits", default=LIMITS, help="limits file with the mc rows")
    arguments = parser.parse_args(argv)

    try:
        results = run_stats(arguments.folder, arguments.corner, arguments.samples,
                            arguments.png, arguments.limits)
    except CheckFailure as failure:
        print(f"MC STATS FAIL: {failure}", flush=True)
        return 2
    except Exception as error:
        # A crash is reported as a failed check on one line, never a pass
        print(f"MC STATS FAIL: {stopped(error)}", flush=True)
        return 2

    for stats in results:
        print("\n".join(report_lines(stats)) + "\n")
    for stats in results:
        print(summary(stats))
    sys.stdout.flush()
    return 0 if all(stats.ok for stats in results) else 1


if __name__ == "__main__":
    sys.exit(main())
