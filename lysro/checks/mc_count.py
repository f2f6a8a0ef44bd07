# ==============================================================================
# mc_count.py            Exact Monte Carlo count of the mc bench
# ==============================================================================

import argparse
import json
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from fractions import Fraction
from pathlib import Path

from lysro.checks import stopped

ROOT   = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "rosc.limits.toml"

# Specification's figures: the share of samples that must oscillate within
# the spread, and the spread as a share of the mean over oscillating samples
SHARE  = Fraction(95, 100)
SPREAD = 0.15

# Figures of the locked mc rows
OSCILLATES = "mc.oscillates"
FREQUENCY  = "mc.freq_mhz"

# signoff's report.json holds only each row's statistic (figures
# "spec.ROW"), not the per-sample values. Those stand as "name = number"
# lines in the log of each run, spec/BENCH/CORNER_sample_N/run.log beside
# report.json, and a failed measure leaves no line for its figure.
RUN_LOG = "run.log"


class CheckFailure(Exception):
    pass


@dataclass
class Rows:
    bench:      str
    corner:     str
    samples:    int
    oscillates: str          # figure names as the bench prints them
    frequency:  str
    yield_row:  str          # row whose figure is the share that oscillates


@dataclass
class Sample:
    index:      int
    oscillates: int
    frequency:  float | None
    offset:     float | None = None     # from the mean, as a share of it
    inside:     bool = False


@dataclass
class Result:
    ok:      bool
    message: str
    lines:   list
    samples: list
    mean:    float | None = None
    count:   int = 0


def share_text(value):
    return f"{float(value) * 100:g} %"


def needed(samples):
    return math.ceil(SHARE * samples)


# ------------------------------------------------------------------------------
# Limits
# ------------------------------------------------------------------------------

def read_rows(path=LIMITS):
    path = Path(path)
    try:
        limits = tomllib.loads(path.read_text())
    except OSError as error:
        raise CheckFailure(f"cannot read {path} ({error.strerror})")
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise CheckFailure(f"cannot read {path} ({error})")

    found = {}
    for row in limits.get("spec", []):
        if row.get("figure") in (OSCILLATES, FREQUENCY):
            if row["figure"] in found:
                raise CheckFailure(f"{path} has two rows on {row['figure']}")
            found[row["figure"]] = row
    for figure in (OSCILLATES, FREQUENCY):
        if figure not in found:
            raise CheckFailure(f"{path} has no row on {figure}")

    counts = {row.get("samples") for row in found.values()}
    corners = {tuple(row.get("corners") or ()) for row in found.values()}
    if len(counts) != 1:
        raise CheckFailure(f"the mc rows of {path} ask for different sample counts")
    [samples] = counts
    if type(samples) is not int or samples < 1:
        raise CheckFailure(f"the mc rows of {path} give no sample count")
    if len(corners) != 1 or len(next(iter(corners))) != 1:
        raise CheckFailure(f"the mc rows of {path} do not name one corner")
    [[corner]] = corners

    bench, oscillates = OSCILLATES.split(".")
    _, frequency = FREQUENCY.split(".")
    return Rows(bench, corner, samples, oscillates, frequency, found[OSCILLATES]["name"])


# ------------------------------------------------------------------------------
# Report and run logs
# ------------------------------------------------------------------------------

def read_report(path, rows):
    """The share of samples that oscillate, as signoff's report gives it."""
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise CheckFailure(f"cannot read {path} (no such file)")
    except OSError as error:
        raise CheckFailure(f"cannot read {path} ({error.strerror})")
    except UnicodeDecodeError:
        raise CheckFailure(f"cannot read {path} (not text)")
    try:
        report = json.loads(text)
    except json.JSONDecodeError as error:
        raise CheckFailure(f"cannot read {path} (not JSON: {error.msg} at line {error.lineno})")

    figures = report.get("figures") if isinstance(report, dict) else None
    if not isinstance(figures, dict):
        raise CheckFailure(f"{path} holds no figures")
    key = f"spec.{rows.yield_row}"
    if key not in figures:
        # Without a layout, signoff judges the row on the schematic alone
        if f"{key}.schematic" in figures:
            raise CheckFailure(f"{path} judged {rows.yield_row} on the schematic only")
        raise CheckFailure(f"{path} holds no mc figure ({key})")
    share = figures[key]
    if type(share) not in (int, float) or not math.isfinite(share):
        raise CheckFailure(f"{path} gives {key} as {share!r}, not a number")
    return share


def printed_values(text, name):
    pattern = re.compile(rf"\s*{re.escape(name)}\s*=\s*(?P<value>\S+)(\s+\w+=.*)?\s*")
    return [match["value"] for match in map(pattern.fullmatch, text.splitlines()) if match]


def read_value(log, name, index):
    try:
        text = log.read_text(errors="replace")
    except OSError as error:
        raise CheckFailure(f"cannot read the log of sample {index} ({error.strerror})")
    values = printed_values(text, name)
    if not values:
        return None
    if len(values) > 1:
        raise CheckFailure(f"sample {index} printed {name} {len(values)} times in {log}")
    try:
        value = float(values[0])
    except ValueError:
        raise CheckFailure(f"sample {index} printed {name} as {values[0]!r}, not a number")
    if not math.isfinite(value):
        raise CheckFailure(f"sample {index} printed {name} as {values[0]}")
    return value


def read_sample(folder, index, rows):
    log = folder / RUN_LOG
    if not log.is_file():
        raise CheckFailure(f"sample {index} has no {RUN_LOG} in {folder}")

    oscillates = read_value(log, rows.oscillates, index)
    frequency = read_value(log, rows.frequency, index)
    if oscillates is None:
        raise CheckFailure(f"sample {index} printed no {rows.oscillates}")
    if oscillates not in (0, 1):
        raise CheckFailure(f"sample {index} printed {rows.oscillates} = {oscillates:g}, "
                           "neither 0 nor 1")
    if oscillates == 1 and frequency is None:
        raise CheckFailure(f"sample {index} oscillates but printed no {rows.frequency}")
    if oscillates == 0 and frequency is not None:
        raise CheckFailure(f"sample {index} printed {rows.frequency} = {frequency:g} "
                           "but does not oscillate")
    if frequency is not None and frequency <= 0:
        raise CheckFailure(f"sample {index} printed {rows.frequency} = {frequency:g}, "
                           "not positive")
    return Sample(index, int(oscillates), frequency)


def sample_folders(root, rows):
    """The run folder of each sample of the bench at the corner, by index,
    under root, the folder that signoff wrote."""
    folder = Path(root) / "spec" / rows.bench
    if not folder.is_dir():
        raise CheckFailure(f"no runs of the {rows.bench} bench in {folder}")

    pattern = re.compile(rf"{re.escape(rows.corner)}_sample_(?P<index>[1-9]\d*)")
    runs = {}
    for entry in folder.iterdir():
        match = pattern.fullmatch(entry.name)
        if match and entry.is_dir():
            runs[int(match["index"])] = entry
    if not runs:
        raise CheckFailure(f"no samples of {rows.bench} at {rows.corner} in {folder}")
    if len(runs) != rows.samples:
        raise CheckFailure(f"{len(runs)} samples of {rows.bench} at {rows.corner} in {folder}, "
                           f"where {rows.samples} are asked for")
    if sorted(runs) != list(range(1, rows.samples + 1)):
        raise CheckFailure(f"the samples of {rows.bench} at {rows.corner} in {folder} are not "
                           f"numbered 1 to {rows.samples}")
    return {index: runs[index] for index in sorted(runs)}


def read_samples(report_path, rows):
    runs = sample_folders(Path(report_path).parent, rows)
    return [read_sample(folder, index, rows) for index, folder in runs.items()]


# ------------------------------------------------------------------------------
# Count
# ------------------------------------------------------------------------------

def count(samples):
    frequencies = [sample.frequency for sample in samples if sample.oscillates]
    if not frequencies:
        raise CheckFailure("no sample oscillates")
    mean = math.fsum(frequencies) / len(frequencies)
    for sample in samples:
        if sample.oscillates:
            sample.offset = (sample.frequency - mean) / mean
            sample.inside = abs(sample.offset) <= SPREAD
    return mean, sum(sample.inside for sample in samples)


def listing(samples, rows, mean, inside, folder):
    lines = [f"samples of {rows.bench} at {rows.corner} from {folder}",
             f"{'sample':>6}  {'oscillates':>10}  {rows.frequency:>12}  {'from mean':>10}  count"]
    for sample in samples:
        frequency = "-" if sample.frequency is None else f"{sample.frequency:.4f}"
        offset = "-" if sample.offset is None else f"{sample.offset * 100:+.2f} %"
        verdict = "in" if sample.inside else "out"
        lines.append(f"{sample.index:>6}  {sample.oscillates:>10}  {frequency:>12}  "
                     f"{offset:>10}  {verdict}")
    oscillating = sum(sample.oscillates for sample in samples)
    lines.append(f"mean over {oscillating} oscillating samples: {mean:.4f} MHz")
    lines.append(f"count: {inside} of {len(samples)} within {share_text(SPREAD)} of the mean, "
                 f"{needed(len(samples))} needed")
    return lines


# ------------------------------------------------------------------------------
# Check
# ------------------------------------------------------------------------------

def run_check(report_path, limits_path):
    rows = read_rows(limits_path)
    share = read_report(report_path, rows)
    samples = read_samples(report_path, rows)

    # The logs must be those of the report's run
    oscillating = sum(sample.oscillates for sample in samples)
    if not math.isclose(share, oscillating / len(samples), abs_tol=1e-9):
        raise CheckFailure(f"{report_path} gives {rows.yield_row} as {share:g}, the run logs "
                           f"{oscillating} of {len(samples)} oscillating")

    mean, inside = count(samples)
    folder = Path(report_path).parent / "spec" / rows.bench
    return rows, samples, mean, inside, listing(samples, rows, mean, inside, folder)


def check(report_path, limits_path=LIMITS):
    try:
        rows, samples, mean, inside, lines = run_check(report_path, limits_path)
    except CheckFailure as failure:
        return Result(False, f"MC COUNT FAIL: {failure}", [], [])
    except Exception as error:
        # A crash is reported as a failed check on one line, never a pass
        return Result(False, f"MC COUNT FAIL: {stopped(error)}", [], [])

    total = len(samples)
    ok = inside >= needed(total)
    verdict = "PASS" if ok else "FAIL"
    message = (f"MC COUNT {verdict}: {inside} of {total} samples oscillate within "
               f"{share_text(SPREAD)} of the mean, at least {needed(total)} "
               f"({share_text(SHARE)}) needed")
    return Result(ok, message, lines, samples, mean, inside)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m lysro.checks.mc_count",
        description="Count the mc bench's samples that oscillate within the specification's "
                    "spread of the mean, from the run of signoff that wrote REPORT.")
    parser.add_argument("report", help="report.json of a signoff run")
    parser.add_argument("--limits", default=LIMITS, help="limits file with the mc rows")
    arguments = parser.parse_args(argv)

    result = check(arguments.report, arguments.limits)
    for line in result.lines:
        print(line)
    print(result.message, flush=True)
    return 0 if result.ok else 1


if __name__ == "__main__":
    sys.exit(main())
