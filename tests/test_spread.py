# ==============================================================================
# test_spread.py         Parts of the frequency spread on written runs
# ==============================================================================

import dataclasses
import math
import shutil
import statistics
import subprocess
import sys

import pytest

from conftest import DEFAULT_DESIGN, ROOT

from cases import mc_stats_cases
from cases.spread_cases import (CORNER, replace_in_log, sample_folder, sweep_folder,
                                write_samples, write_sweep)
from lysro.checks import spread
from lysro.checks.mc_count import CheckFailure, read_rows
from lysro.checks.mc_stats import read_corner
from lysro.checks.spread import Part, Split

SWEEP   = (180.0, 187.6, 195.2)
SAMPLES = (186.0, 188.0, 187.0, 190.0, 189.0)


def run_command(*arguments):
    return subprocess.run([sys.executable, "-m", "lysro.checks.spread", *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True, timeout=120)


# ------------------------------------------------------------------------------
# Supply sensitivity
# ------------------------------------------------------------------------------

def test_sensitivity_against_hand_value(tmp_path):
    # 15.2 MHz over 40 mV on 187.6 MHz
    write_sweep(tmp_path, SWEEP)
    assert spread.sensitivity(tmp_path) == pytest.approx(15.2 / 40 / 187.6 * 100, rel=1e-6)
    assert spread.sensitivity(tmp_path) == pytest.approx(0.2026, abs=1e-4)


def test_case_log_reads_as_ngspice_prints_it(tmp_path):
    write_sweep(tmp_path, (180.0, 187.6008, 195.2))
    assert "freq_mhz = 1.876008e+02\n" in (sweep_folder(tmp_path, "1.0") / "run.log").read_text()


@pytest.mark.parametrize("frequencies", [tuple(reversed(SWEEP)), (187.6, 187.6, 187.6)])
def test_sweep_not_rising_fails(tmp_path, frequencies):
    write_sweep(tmp_path, frequencies)
    with pytest.raises(CheckFailure, match="not faster on the higher supply"):
        spread.sensitivity(tmp_path)


def folder_missing(root):
    shutil.rmtree(sweep_folder(root, "1.02"))


def value_missing(root):
    replace_in_log(sweep_folder(root, "1.0"), "freq_mhz = 1.876000e+02\n", "")


def value_garbled(root):
    replace_in_log(sweep_folder(root, "1.0"), "freq_mhz = 1.876000e+02", "freq_mhz = 1.8760x0e+02")


def value_negative(root):
    replace_in_log(sweep_folder(root, "0.98"), "freq_mhz = 1.800000e+02", "freq_mhz = -1.8e+02")


@pytest.mark.parametrize("spoil, message", [
    (folder_missing, "the ring at 1.02 V has no run.log"),
    (value_missing, "the ring at 1.0 V printed no freq_mhz"),
    (value_garbled, "printed freq_mhz as '1.8760x0e+02', not a number"),
    (value_negative, "the ring at 0.98 V printed freq_mhz = -180, not positive"),
])
def test_spoiled_sweep_fails(tmp_path, spoil, message):
    write_sweep(tmp_path, SWEEP)
    spoil(tmp_path)
    with pytest.raises(CheckFailure) as failure:
        spread.sensitivity(tmp_path)
    assert message in str(failure.value)


# ------------------------------------------------------------------------------
# Ring's own spread
# ------------------------------------------------------------------------------

def test_ring_spread_against_hand_value(tmp_path):
    # Mean 188 MHz, deviations -2, 0, -1, 2 and 1: sigma sqrt(10 / 4)
    write_samples(tmp_path, SAMPLES)
    found = spread.ring_spread(tmp_path, samples=len(SAMPLES))
    assert found == pytest.approx(math.sqrt(2.5) / 188.0 * 100, rel=1e-6)
    assert found == pytest.approx(statistics.stdev(SAMPLES) / statistics.fmean(SAMPLES) * 100,
                                  rel=1e-9)


def sample_missing(root):
    shutil.rmtree(sample_folder(root, 3))


def sample_extra(root):
    shutil.copytree(sample_folder(root, 1), sample_folder(root, len(SAMPLES) + 1))


def sample_renumbered(root):
    sample_folder(root, 3).rename(sample_folder(root, len(SAMPLES) + 1))


def sample_garbled(root):
    replace_in_log(sample_folder(root, 4), "freq_mhz = 1.900000e+02", "freq_mhz = nan")


@pytest.mark.parametrize("spoil, message", [
    (sample_missing, "4 samples of ring at ss_cold_vdd_1.0 in "),
    (sample_extra, "6 samples of ring at ss_cold_vdd_1.0 in "),
    (sample_renumbered, "are not numbered 1 to 5"),
    (sample_garbled, "printed freq_mhz as nan"),
])
def test_spoiled_samples_fail(tmp_path, spoil, message):
    write_samples(tmp_path, SAMPLES)
    spoil(tmp_path)
    with pytest.raises(CheckFailure) as failure:
        spread.ring_spread(tmp_path, samples=len(SAMPLES))
    assert message in str(failure.value)


def test_ring_samples_from_the_config():
    assert spread.ring_samples() == 60
    assert spread.ring_corner() == "ss_cold_vdd_1.0"


def test_ring_corner_without_a_supply(tmp_path):
    config = tmp_path / "spread.toml"
    config.write_text('[[spec]]\nname = "ring_spread"\nsamples = 60\n')
    assert spread.ring_corner(config) == "ss_cold"
    config.write_text('[[spec]]\nname = "ring_spread"\nsamples = 60\nat = {vdd = "1.0"}\n')
    with pytest.raises(CheckFailure, match="gives the supply"):
        spread.ring_corner(config)


RING_ROW = '[[spec]]\nname = "ring_spread"\nfigure = "ring.freq_mhz"\nsamples = {samples}\n'


@pytest.mark.parametrize("text", [
    RING_ROW.format(samples='"sixty"'),
    RING_ROW.format(samples=1),
    RING_ROW.format(samples=60.0),
    RING_ROW.format(samples=60) * 2,
    RING_ROW.format(samples=60).replace("ring_spread", "ring_freq"),
    RING_ROW.format(samples=60).replace("samples = 60", "samples = = 60"),
])
def test_garbled_config_fails(tmp_path, text):
    config = tmp_path / "spread.toml"
    config.write_text(text)
    with pytest.raises(CheckFailure, match="spread.toml"):
        spread.ring_samples(config)


def test_missing_config_fails(tmp_path):
    with pytest.raises(CheckFailure, match="cannot read"):
        spread.ring_samples(tmp_path / "spread.toml")


# ------------------------------------------------------------------------------
# Split
# ------------------------------------------------------------------------------

def mc_stats(root, frequencies):
    mc_stats_cases.write_corner(root, CORNER, frequencies)
    rows = dataclasses.replace(read_rows(), corner=CORNER, samples=len(frequencies))
    return read_corner(root, rows)


def test_split_against_hand_figures(tmp_path):
    # 0.1 % per mV on 12 and 16 mV gives 1.2 and 1.6 %, and with the ring's
    # 1.5 % they add to 2.5 %. In the column of kit terms, 9 and 12 mV of pair
    # and mirror give 15 mV, and 20 mV of divider 2.0 %.
    frequencies = [200.0 + 1.3 * ((index * 7) % 11 - 5) for index in range(20)]
    stats = mc_stats(tmp_path, frequencies)
    result = spread.split(0.1, 12.0, 16.0, (9.0, 12.0, 20.0), 1.5, stats)

    assert [part.run_pct for part in result.parts] == pytest.approx([1.2, 1.6, 1.5], rel=1e-12)
    assert [part.hand_mv for part in result.parts] == pytest.approx([15.0, 20.0, None])
    assert result.rss_pct == pytest.approx(2.5, rel=1e-12)
    assert result.hand_rss_pct == pytest.approx(math.sqrt(1.5 ** 2 + 2.0 ** 2 + 1.5 ** 2),
                                                rel=1e-12)

    mc_pct = statistics.stdev(frequencies) / statistics.fmean(frequencies) * 100
    assert result.mc_pct == pytest.approx(mc_pct, rel=1e-6)
    assert result.ratio == pytest.approx(2.5 / mc_pct, rel=1e-6)
    assert result.mc_samples == 20
    assert result.mc_vreg_mv == pytest.approx(
        statistics.stdev(mc_stats_cases.spread_vregs(20)) * 1e3, rel=1e-4)


@pytest.mark.parametrize("frequencies, message", [
    ([200.0] * 4, "gives a sigma of 0"),
    ([None] * 4, "gives no spread"),
])
def test_split_without_a_spread_fails(tmp_path, frequencies, message):
    stats = mc_stats(tmp_path, frequencies)
    with pytest.raises(CheckFailure, match=message):
        spread.split(0.1, 12.0, 16.0, (9.0, 12.0, 20.0), 1.5, stats)


def one_part(ratio, mc_pct=2.0):
    return Split(sensitivity=0.1, parts=(Part("ring's own", None, None, ratio * mc_pct, None),),
                 mc_pct=mc_pct, robust_pct=mc_pct, mc_samples=40, mc_vreg_mv=10.0,
                 slope_pct=0.1, residual_pct=1.0)


@pytest.mark.parametrize("ratio, passes", [(1.49, True), (1.51, False),
                                           (1 / 1.49, True), (1 / 1.51, False)])
def test_judge_just_inside_and_outside(ratio, passes):
    assert spread.FACTOR == 1.5
    ok, message = spread.judge(one_part(ratio))
    assert ok is passes
    assert message.startswith("SPREAD PASS: " if passes else "SPREAD FAIL: ")
    assert f"{ratio:.2f} times the Monte Carlo sigma/mean of 2.00 %" in message


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def test_supplies_command():
    run = run_command("--supplies")
    assert run.returncode == 0, run.stderr
    assert run.stdout == "0.98,1.0,1.02\n"


@pytest.mark.parametrize("design, message", [(True, "no --mc is given"),
                                             (False, "no design file is given")])
def test_command_with_a_missing_input_fails(tmp_path, design, message):
    arguments = ["--samples", 20, "--sweep", tmp_path, "--ring", tmp_path]
    if design:
        arguments = [DEFAULT_DESIGN, *arguments]
    else:
        arguments += ["--mc", tmp_path]
    run = run_command(*arguments)
    assert run.returncode == 2, run.stdout + run.stderr
    assert run.stdout == f"SPREAD FAIL: {message}\n"


def test_command_with_a_missing_design_file_fails(tmp_path):
    mc_stats_cases.write_corner(tmp_path / "mc", CORNER, [200.0 + index for index in range(4)])
    write_sweep(tmp_path / "sweep", SWEEP)
    write_samples(tmp_path / "ring", [188.0 + index % 5 for index in range(60)])
    run = run_command(tmp_path / "none.toml", "--build", tmp_path / "build", "--mc",
                      tmp_path / "mc", "--samples", 4, "--sweep", tmp_path / "sweep", "--ring",
                      tmp_path / "ring")
    assert run.returncode == 2, run.stdout + run.stderr
    assert run.stdout.splitlines() == [run.stdout.strip()]
    assert run.stdout.startswith("SPREAD FAIL: ")
    assert "design file not found" in run.stdout
