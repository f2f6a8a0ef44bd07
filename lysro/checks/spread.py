# ==============================================================================
# spread.py              Parts of the frequency spread at ss_cold
# ==============================================================================

import argparse
import dataclasses
import math
import statistics
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import mismatch, stopped
from .mc_count import RUN_LOG, CheckFailure, printed_values, read_rows, sample_folders
from .mc_stats import read_corner

CORNER = "ss_cold"
BENCH  = "ring"
FIGURE = "freq_mhz"

# Supplies of the ring alone for its sensitivity, in V, low to high, as
# signoff names their run folders
SWEEP = ("0.98", "1.0", "1.02")

# Ring row with mismatch samples
SPREAD_CONFIG = Path(__file__).resolve().parents[2] / "signoff" / "spread.toml"
RING_ROW      = "ring_spread"

# The root-sum-square of the parts must lie within this factor of the Monte
# Carlo sigma either way, so a part lost or counted twice over cannot pass
FACTOR = 1.5


@dataclass(frozen=True)
class Part:
    name:      str
    run_mv:    float | None     # VREG sigma from a run, mV
    hand_mv:   float | None     # VREG sigma from the kit's terms, mV
    run_pct:   float            # frequency sigma / mean, %
    hand_pct:  float | None


@dataclass(frozen=True)
class Split:
    sensitivity: float          # % of frequency per mV of supply
    parts:       tuple
    mc_pct:      float
    robust_pct:  float
    mc_samples:  int
    mc_vreg_mv:  float
    slope_pct:   float
    residual_pct: float

    @property
    def rss_pct(self):
        return math.sqrt(math.fsum(part.run_pct ** 2 for part in self.parts))

    @property
    def hand_rss_pct(self):
        return math.sqrt(math.fsum((part.hand_pct if part.hand_pct is not None
                                    else part.run_pct) ** 2 for part in self.parts))

    @property
    def ratio(self):
        return self.rss_pct / self.mc_pct


# ------------------------------------------------------------------------------
# Ring runs
# ------------------------------------------------------------------------------

def read_frequency(folder, what):
    log = Path(folder) / RUN_LOG
    if not log.is_file():
        raise CheckFailure(f"{what} has no {RUN_LOG} in {folder}")
    values = printed_values(log.read_text(errors="replace"), FIGURE)
    if not values:
        raise CheckFailure(f"{what} printed no {FIGURE}")
    if len(values) > 1:
        raise CheckFailure(f"{what} printed {FIGURE} {len(values)} times in {log}")
    try:
        value = float(values[0])
    except ValueError:
        raise CheckFailure(f"{what} printed {FIGURE} as {values[0]!r}, not a number") from None
    if not math.isfinite(value):
        raise CheckFailure(f"{what} printed {FIGURE} as {values[0]}")
    if not value > 0:
        raise CheckFailure(f"{what} printed {FIGURE} = {value:g}, not positive")
    return value


def sensitivity(folder, corner=CORNER, supplies=SWEEP):
    """Frequency change of the ring alone in % of the middle frequency per mV."""
    frequencies = [read_frequency(Path(folder) / "spec" / BENCH / f"{corner}_vdd_{supply}",
                                  f"the ring at {supply} V")
                   for supply in supplies]
    low, _, high = map(float, supplies)
    if not low < high:
        raise CheckFailure(f"the sweep's supplies {', '.join(supplies)} do not rise")
    if frequencies[0] >= frequencies[2]:
        raise CheckFailure(f"the ring runs at {frequencies[0]:g} MHz at {low:g} V and "
                           f"{frequencies[2]:g} MHz at {high:g} V, not faster on the higher supply")
    return (frequencies[2] - frequencies[0]) / ((high - low) * 1e3) / frequencies[1] * 100


def ring_row(config=SPREAD_CONFIG):
    path = Path(config)
    try:
        rows = tomllib.loads(path.read_text()).get("spec", [])
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise CheckFailure(f"cannot read {path} ({error})")
    found = [row for row in rows if row.get("name") == RING_ROW]
    if len(found) != 1:
        raise CheckFailure(f"{path} gives no row {RING_ROW}")
    return path, found[0]


def ring_samples(config=SPREAD_CONFIG):
    path, row = ring_row(config)
    samples = row.get("samples")
    if type(samples) is not int or samples < 2:
        raise CheckFailure(f"{path} gives no sample count of {RING_ROW}")
    return samples


def ring_corner(config=SPREAD_CONFIG):
    """Corner part of the sample folders' names, which signoff extends by
    the row's supply."""
    path, row = ring_row(config)
    supply = row.get("at", {}).get("vdd")
    if supply is None:
        return CORNER
    if type(supply) is not float:
        raise CheckFailure(f"{path} gives the supply of {RING_ROW} as {supply!r}")
    return f"{CORNER}_vdd_{supply}"


def ring_spread(folder, samples=None, corner=None):
    """Sigma / mean of the ring alone over its mismatch samples, in %."""
    samples = samples or ring_samples()
    corner = corner or ring_corner()
    rows = dataclasses.replace(read_rows(), bench=BENCH, corner=corner, samples=samples)
    runs = sample_folders(folder, rows)
    frequencies = [read_frequency(path, f"ring sample {index}") for index, path in runs.items()]
    return statistics.stdev(frequencies) / statistics.fmean(frequencies) * 100


# ------------------------------------------------------------------------------
# Split
# ------------------------------------------------------------------------------

def split(sensitivity_pct, offset_mv, divider_mv, hand, ring_pct, stats):
    """Parts of the spread and the Monte Carlo figures they are set against."""
    pair_mv, mirror_mv, divider_hand_mv = hand
    offset_hand_mv = math.hypot(pair_mv, mirror_mv)
    parts = (
        Part("amplifier offset", offset_mv, offset_hand_mv,
             sensitivity_pct * offset_mv, sensitivity_pct * offset_hand_mv),
        Part("divider ratio", divider_mv, divider_hand_mv,
             sensitivity_pct * divider_mv, sensitivity_pct * divider_hand_mv),
        Part("ring's own", None, None, ring_pct, None),
    )
    if stats.mean is None or stats.sigma is None or stats.slope is None:
        raise CheckFailure(f"the Monte Carlo run at {stats.corner} gives no spread")
    if not stats.sigma > 0:
        raise CheckFailure(f"the Monte Carlo run at {stats.corner} gives a sigma of 0")
    return Split(
        sensitivity=sensitivity_pct, parts=parts,
        mc_pct=stats.sigma / stats.mean * 100, robust_pct=stats.robust / stats.mean * 100,
        mc_samples=len(stats.samples), mc_vreg_mv=stats.vreg_sigma * 1e3,
        slope_pct=stats.slope / stats.mean * 100,
        residual_pct=stats.residual / stats.mean * 100)


def judge(result, factor=FACTOR):
    ratio = result.ratio
    ok = 1 / factor <= ratio <= factor
    verdict = "PASS" if ok else "FAIL"
    return ok, (f"SPREAD {verdict}: the parts add to {result.rss_pct:.2f} %, {ratio:.2f} times "
                f"the Monte Carlo sigma/mean of {result.mc_pct:.2f} % "
                f"(1/{factor:g} to {factor:g} allowed)")


def lines(result):
    def figure(value):
        return "-" if value is None else f"{value:.2f}"

    out = [f"Parts of the frequency spread at {CORNER}",
           f"  supply sensitivity of the ring alone  {result.sensitivity:.4f} % per mV "
           f"({SWEEP[0]} to {SWEEP[2]} V)",
           f"  {'part':<18}{'VREG mV run':>12}{'VREG mV hand':>14}{'% run':>9}{'% hand':>9}"]
    for part in result.parts:
        out.append(f"  {part.name:<18}{figure(part.run_mv):>12}{figure(part.hand_mv):>14}"
                   f"{figure(part.run_pct):>9}{figure(part.hand_pct):>9}")
    out += [f"  {'root-sum-square':<18}{'':>12}{'':>14}{result.rss_pct:>9.2f}"
            f"{result.hand_rss_pct:>9.2f}",
            f"  Monte Carlo, {result.mc_samples} samples: sigma/mean {result.mc_pct:.2f} %, "
            f"robust {result.robust_pct:.2f} %, VREG sigma {result.mc_vreg_mv:.2f} mV",
            f"  Monte Carlo fit on VREG: {result.slope_pct:.4f} % per mV, residual "
            f"{result.residual_pct:.2f} %"]
    return out


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m lysro.checks.spread",
        description="Split the frequency spread at ss_cold into the amplifier's offset, the "
                    "divider's ratio and the ring's own mismatch, against a Monte Carlo run.")
    parser.add_argument("design", type=Path, nargs="?")
    parser.add_argument("--build", type=Path, default=Path("build"))
    parser.add_argument("--mc", type=Path, help="folder of make mc's run")
    parser.add_argument("--samples", type=int, help="samples of make mc's run")
    parser.add_argument("--sweep", type=Path,
                        help="folder of the ring alone at the supplies of the sweep")
    parser.add_argument("--ring", type=Path, help="folder of the ring alone with mismatch")
    parser.add_argument("--supplies", action="store_true",
                        help="print the sweep's supplies, with commas, and stop")
    arguments = parser.parse_args(argv)
    if arguments.supplies:
        print(",".join(SWEEP))
        return 0

    try:
        for name in ("design", "mc", "samples", "sweep", "ring"):
            if getattr(arguments, name) is None:
                raise CheckFailure(f"no --{name} is given" if name != "design"
                                   else "no design file is given")
        rows = dataclasses.replace(read_rows(), corner=CORNER, samples=arguments.samples)
        stats = read_corner(arguments.mc, rows)
        per_mv = sensitivity(arguments.sweep)
        ring_pct = ring_spread(arguments.ring)
        record, corner, values, offsets, ratios = mismatch.samples(arguments.design,
                                                                   arguments.build)
        if corner != CORNER:
            raise CheckFailure(f"the sizer's mismatch corner is {corner}, not {CORNER}")
        offset, divider = mismatch.parts(values, offsets, ratios)
        result = split(per_mv, offset * 1e3, divider * 1e3, mismatch.hand(record), ring_pct,
                       stats)
    except (CheckFailure, mismatch.MismatchCheckError) as failure:
        print(f"SPREAD FAIL: {failure}", flush=True)
        return 2
    except Exception as error:
        print(f"SPREAD FAIL: {stopped(error)}", flush=True)
        return 2

    print("\n".join(lines(result)))
    ok, message = judge(result)
    print(message, flush=True)
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
