# ==============================================================================
# test_mc_stats.py       Statistics of many-sample mc runs on written logs
# ==============================================================================

import math
import re
import shutil
import statistics
import subprocess
import sys

import pytest

from conftest import TESTS

from cases.mc_stats_cases import (VREG, replace_in_log, sample_folder, spread_vregs,
                                  write_corner)
from lysro.checks import mc_stats
from lysro.checks.mc_stats import run_stats

SAMPLES = 20
PNG     = b"\x89PNG\r\n\x1a\n"

SUMMARY = re.compile(r"MC STATS (?P<corner>\w+): (?P<inside>\d+) of (?P<total>\d+) within 15 % "
                     r"of (?P<mean>\S+) MHz \((?P<needed>\d+) needed\), sigma/mean (?P<ratio>\S+) "
                     r"%, worst sample (?P<worst>\d+) (?P<how>at [+-]\d+\.\d %|stalled \(\d+ of "
                     r"\d+ stalled\))")


def run_command(*arguments):
    return subprocess.run([sys.executable, "-m", "lysro.checks.mc_stats", *map(str, arguments)],
                          cwd=TESTS.parent, capture_output=True, text=True, timeout=120)


def one_corner(root, frequencies, vregs=None, corner="tt"):
    write_corner(root, corner, frequencies, vregs)
    [stats] = run_stats(root, corner, str(len(frequencies)))
    return stats


def summaries(run):
    return [line for line in run.stdout.splitlines() if line.startswith("MC STATS ")]


# ------------------------------------------------------------------------------
# Count
# ------------------------------------------------------------------------------

def test_needed_share_of_20():
    assert mc_stats.needed(SAMPLES) == 19


# A stalled sample leaves the mean at 100 MHz, and so do outliers at +50
# and -50 %
@pytest.mark.parametrize("values, inside, status", [
    ([100.0] * 19 + [None], 19, 0),
    ([100.0] * 18 + [150.0, 50.0], 18, 1),
    ([100.0] * 18 + [None, None], 18, 1),
])
def test_count_at_the_limit(tmp_path, values, inside, status):
    write_corner(tmp_path, "tt", values)
    run = run_command(tmp_path, "--corner", "tt", "--samples", SAMPLES)
    assert run.returncode == status, run.stdout + run.stderr
    [line] = summaries(run)
    match = SUMMARY.fullmatch(line)
    assert match, line
    assert int(match["inside"]) == inside
    assert (int(match["total"]), int(match["needed"]), match["mean"]) == (SAMPLES, 19, "100.0")


def test_summary_line(tmp_path):
    write_corner(tmp_path, "tt", [100.0] * 19 + [None])
    run = run_command(tmp_path, "--corner", "tt", "--samples", SAMPLES)
    assert run.stdout.splitlines()[-1] == ("MC STATS tt: 19 of 20 within 15 % of 100.0 MHz "
                                           "(19 needed), sigma/mean 0.00 %, worst sample 20 "
                                           "stalled (1 of 20 stalled)")


def test_one_corner_short_fails_the_run(tmp_path):
    write_corner(tmp_path, "ss_cold", [100.0] * 18 + [150.0, 50.0])
    write_corner(tmp_path, "tt", [100.0] * SAMPLES)
    run = run_command(tmp_path, "--corner", "ss_cold,tt", "--samples", SAMPLES)
    assert run.returncode == 1, run.stdout + run.stderr
    found = {match["corner"]: int(match["inside"])
             for match in map(SUMMARY.fullmatch, summaries(run))}
    assert found == {"ss_cold": 18, "tt": 20}
    assert run.stdout.splitlines()[-2:] == summaries(run)


def test_no_sample_oscillates(tmp_path):
    write_corner(tmp_path, "tt", [None] * SAMPLES)
    run = run_command(tmp_path, "--corner", "tt", "--samples", SAMPLES, "--png", tmp_path)
    assert run.returncode == 1, run.stdout + run.stderr
    assert run.stdout.splitlines()[-1] == ("MC STATS tt: 0 of 20 within 15 % of the mean "
                                           "(19 needed), no sample oscillates")
    assert (tmp_path / "mc_tt.png").read_bytes().startswith(PNG)


# ------------------------------------------------------------------------------
# Worst sample
# ------------------------------------------------------------------------------

# The third value brings the sum to 2000 MHz, so the mean is 100 MHz
@pytest.mark.parametrize("high, low, rest, offset", [(120.0, 75.0, 105.0, -0.25),
                                                     (125.0, 80.0, 95.0, 0.25)])
@pytest.mark.parametrize("swapped", [False, True])
def test_worst_sample(tmp_path, high, low, rest, offset, swapped):
    first, last = (low, high) if swapped else (high, low)
    values = [first] + [100.0] * 8 + [rest] + [100.0] * 9 + [last]
    worst = values.index(100.0 * (1 + offset)) + 1
    assert worst == (1 if swapped == (offset < 0) else SAMPLES)

    stats = one_corner(tmp_path, values)
    assert stats.mean == pytest.approx(100.0, abs=1e-9)
    assert stats.worst.index == worst
    assert stats.worst.offset == pytest.approx(offset, abs=1e-9)
    assert mc_stats.summary(stats).endswith(f"worst sample {worst} at {offset * 100:+.1f} %")


@pytest.mark.parametrize("stalled", [[6], [9, 3]])
def test_stalled_sample_is_worst(tmp_path, stalled):
    values = [100.0] * 19 + [150.0]
    for index in stalled:
        values[index - 1] = None
    stats = one_corner(tmp_path, values)
    assert stats.worst.index == min(stalled)
    assert stats.stalled == len(stalled)
    assert mc_stats.summary(stats).endswith(
        f"worst sample {min(stalled)} stalled ({len(stalled)} of 20 stalled)")
    farthest = [line for line in mc_stats.report_lines(stats) if line.startswith("  farthest ")]
    assert farthest == [f"  farthest         20 at 150.0000 MHz, "
                        f"{(150.0 / stats.mean - 1) * 100:+.2f} %"]


# ------------------------------------------------------------------------------
# Statistics
# ------------------------------------------------------------------------------

def test_sigma_and_vreg(tmp_path):
    values = [190.0 + 1.7 * ((index * 37) % 11) for index in range(SAMPLES)]
    values[4] = None
    vregs = spread_vregs(SAMPLES)
    stats = one_corner(tmp_path, values, vregs)

    frequencies = [value for value in values if value is not None]
    mean = statistics.fmean(frequencies)
    sigma = statistics.stdev(frequencies)
    assert stats.mean == pytest.approx(mean, rel=1e-9)
    assert stats.sigma == pytest.approx(sigma, rel=1e-9)
    assert stats.vreg_mean == pytest.approx(statistics.fmean(vregs), rel=1e-6)
    assert stats.vreg_sigma == pytest.approx(statistics.stdev(vregs), rel=1e-4)
    assert f"sigma/mean {sigma / mean * 100:.2f} %" in mc_stats.summary(stats)
    assert f"  vreg_v sigma     {statistics.stdev(vregs) * 1e3:.3f} mV" in \
        mc_stats.report_lines(stats)


# Inclusive quartiles sit at (n - 1) / 4 and 3 (n - 1) / 4 of the sorted
# values: 2 and 6 for nine values, 2.25 and 6.75 for ten
@pytest.mark.parametrize("values, first, third", [
    ([104.0, 100.0, 108.0, 101.0, 106.0, 102.0, 107.0, 103.0, 105.0], 102.0, 106.0),
    ([109.0, 100.0, 108.0, 101.0, 106.0, 102.0, 107.0, 103.0, 105.0, 104.0], 102.25, 106.75),
])
def test_robust_sigma(tmp_path, values, first, third):
    stats = one_corner(tmp_path, values)
    assert stats.robust == pytest.approx((third - first) / 1.349, rel=1e-12)
    ratio = (third - first) / 1.349 / statistics.fmean(values) * 100
    assert any(line.startswith("  robust sigma ") and f"{ratio:.2f} % of mean" in line
               for line in mc_stats.report_lines(stats))


def test_exact_line_has_no_residual(tmp_path):
    # 200 MHz at 1.2 V, 3 MHz per mV
    vregs = [1.19 + 0.002 * index for index in range(11)]
    values = [200.0 + 3.0 * (vreg * 1e3 - 1200.0) for vreg in vregs]
    stats = one_corner(tmp_path, values, vregs)
    assert stats.mean == pytest.approx(200.0, abs=1e-9)
    assert stats.slope == pytest.approx(3.0, rel=1e-9)
    assert stats.residual == pytest.approx(0.0, abs=1e-9)
    assert stats.supply == pytest.approx(stats.sigma, rel=1e-9)
    assert "  slope            3.0000 MHz/mV, 1.500 %/mV" in mc_stats.report_lines(stats)


def test_known_residual(tmp_path):
    # The residual (+1, -1, -1, +1) is orthogonal to a constant and to VREG
    # (0 to 3 mV above 1.2 V), so the fit keeps 2 MHz per mV
    residual = [1.0, -1.0, -1.0, 1.0]
    vregs = [VREG + 1e-3 * index for index in range(4)]
    values = [150.0 + 2.0 * index + error for index, error in enumerate(residual)]
    stats = one_corner(tmp_path, values, vregs)

    assert stats.slope == pytest.approx(2.0, rel=1e-6)
    assert stats.residual == pytest.approx(math.sqrt(4 / 3), rel=1e-6)
    assert stats.supply == pytest.approx(2.0 * statistics.stdev([0.0, 1.0, 2.0, 3.0]), rel=1e-6)
    assert stats.sigma ** 2 == pytest.approx(stats.supply ** 2 + stats.residual ** 2, rel=1e-9)
    mean = statistics.fmean(values)
    assert any(line.startswith("  residual sigma ")
               and f"{math.sqrt(4 / 3) / mean * 100:.2f} % of mean" in line
               for line in mc_stats.report_lines(stats))


def test_constant_vreg_leaves_the_slope_out(tmp_path):
    stats = one_corner(tmp_path, [100.0, 101.0, 102.0], [VREG] * 3)
    assert (stats.slope, stats.residual, stats.supply) == (None, None, None)
    assert "  slope            - MHz/mV, - %/mV" in mc_stats.report_lines(stats)


# ------------------------------------------------------------------------------
# Histograms
# ------------------------------------------------------------------------------

def test_histogram_for_each_corner(tmp_path):
    run_folder = tmp_path / "run"
    write_corner(run_folder, "ss_cold", [190.0 + 0.5 * index for index in range(19)] + [None])
    write_corner(run_folder, "tt", [250.0] * SAMPLES)
    png = tmp_path / "png"
    run = run_command(run_folder, "--corner", "ss_cold,tt", "--samples", SAMPLES, "--png", png)
    assert run.returncode == 0, run.stdout + run.stderr
    assert sorted(path.name for path in png.iterdir()) == ["mc_ss_cold.png", "mc_tt.png"]
    for path in png.iterdir():
        assert path.read_bytes().startswith(PNG)


def test_histogram_that_cannot_be_written_fails(tmp_path):
    write_corner(tmp_path, "tt", [100.0] * SAMPLES)
    (tmp_path / "blocked").write_text("")
    run = run_command(tmp_path, "--corner", "tt", "--samples", SAMPLES, "--png",
                      tmp_path / "blocked")
    assert run.returncode == 2
    assert run.stdout.splitlines() == [run.stdout.strip()]
    assert run.stdout.startswith("MC STATS FAIL: cannot write ")


# ------------------------------------------------------------------------------
# Inputs that fail
# ------------------------------------------------------------------------------

def log_missing(root):
    (sample_folder(root, "tt", 7) / "run.log").unlink()


def number_missing(root):
    sample_folder(root, "tt", 12).rename(sample_folder(root, "tt", 21))


def number_extra(root):
    shutil.copytree(sample_folder(root, "tt", 1), sample_folder(root, "tt", 21))


def frequency_garbled(root):
    replace_in_log(root, "tt", 4, "freq_mhz = 1.0000000000e+02", "freq_mhz = abc")


def vreg_missing(root):
    replace_in_log(root, "ss_cold", 9, "vreg_v              =", "")


def vreg_garbled(root):
    replace_in_log(root, "ss_cold", 2, "=  1.200000e+00", "=  nan")


def oscillates_without_frequency(root):
    replace_in_log(root, "tt", 15, "freq_mhz = 1.0000000000e+02\n", "")


def spec_missing(root):
    shutil.rmtree(root / "spec")


# Case, how the run is spoiled, corners asked for and text of the failure line
FAILURES = {
    "log missing":        (log_missing, "ss_cold,tt", "at tt, sample 7 has no run.log"),
    "number missing":     (number_missing, "ss_cold,tt", "the samples of mc at tt in "),
    "number extra":       (number_extra, "ss_cold,tt", "21 samples of mc at tt in "),
    "frequency garbled":  (frequency_garbled, "ss_cold,tt",
                           "at tt, sample 4 printed freq_mhz as 'abc', not a number"),
    "vreg missing":       (vreg_missing, "ss_cold,tt", "at ss_cold, sample 9 printed no vreg_v"),
    "vreg garbled":       (vreg_garbled, "ss_cold,tt",
                           "at ss_cold, sample 2 printed vreg_v as nan"),
    "no frequency":       (oscillates_without_frequency, "ss_cold,tt",
                           "at tt, sample 15 oscillates but printed no freq_mhz"),
    "unknown corner":     (None, "ss_cold,ff_hot", "no samples of mc at ff_hot in "),
    "corner twice":       (None, "tt,tt", "names a corner twice"),
    "empty corner":       (None, "ss_cold,", "'' in --corner 'ss_cold,' is not a corner name"),
    "no spec folder":     (spec_missing, "ss_cold,tt", "no runs of the mc bench in "),
}


def two_corners(root):
    for corner in ("ss_cold", "tt"):
        write_corner(root, corner, [100.0] * SAMPLES, [VREG] * SAMPLES)


def assert_fails(run, text):
    assert run.returncode == 2, run.stdout + run.stderr
    assert run.stdout.splitlines() == [run.stdout.strip()], run.stdout
    assert run.stdout.startswith("MC STATS FAIL: ")
    assert text in run.stdout


@pytest.mark.parametrize("name", FAILURES)
def test_bad_input_fails(tmp_path, name):
    spoil, corners, text = FAILURES[name]
    two_corners(tmp_path)
    if spoil:
        spoil(tmp_path)
    assert_fails(run_command(tmp_path, "--corner", corners, "--samples", SAMPLES), text)


@pytest.mark.parametrize("samples, text", [("many", "--samples 'many' is not a whole number"),
                                           ("0", "--samples 0 asks for no samples"),
                                           ("19", "20 samples of mc at ss_cold")])
def test_bad_sample_count_fails(tmp_path, samples, text):
    two_corners(tmp_path)
    assert_fails(run_command(tmp_path, "--corner", "ss_cold,tt", "--samples", samples), text)


def test_missing_limits_fail(tmp_path):
    two_corners(tmp_path)
    run = run_command(tmp_path, "--corner", "tt", "--samples", SAMPLES,
                      "--limits", tmp_path / "none.toml")
    assert_fails(run, "MC STATS FAIL: cannot read")


def test_crash_fails(tmp_path, monkeypatch, capsys):
    def broken(*arguments):
        raise RuntimeError("no samples")
    monkeypatch.setattr(mc_stats, "count", broken)
    two_corners(tmp_path)
    status = mc_stats.main([str(tmp_path), "--corner", "tt", "--samples", str(SAMPLES)])
    assert status == 2
    assert capsys.readouterr().out == "MC STATS FAIL: check stopped by RuntimeError (no samples)\n"


def test_case_logs_read_as_the_bench_prints_them(tmp_path):
    write_corner(tmp_path, "tt", [123.4, None], [1.25, 1.1])
    oscillating = (sample_folder(tmp_path, "tt", 1) / "run.log").read_text()
    stalled = (sample_folder(tmp_path, "tt", 2) / "run.log").read_text()
    assert "vreg_v              =  1.250000e+00 from=" in oscillating
    assert "freq_mhz = 1.2340000000e+02\n" in oscillating
    assert "oscillates = 0.0000000000e+00\n" in stalled
    assert "freq_mhz" not in stalled
