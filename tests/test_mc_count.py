# ==============================================================================
# test_mc_count.py       Exact Monte Carlo count on written sign-off runs
# ==============================================================================

import json
import re
import statistics
import subprocess
import sys

import pytest

from conftest import TESTS

from cases.mc_cases import CORNER, SAMPLES, report, run_log, sample_folder, write_case
from lysro.checks.mc_count import check, read_rows

# Locked mc rows: least share that oscillates, largest sigma/mean
LOCKED_SHARE  = 0.95
LOCKED_SPREAD = 0.0765

SAMPLE_LINE = re.compile(r"\s*(?P<index>\d+)\s+(?P<oscillates>[01])\s+(?P<frequency>\S+)"
                         r"\s+(?P<offset>[+-]\d+\.\d+ %|-)\s+(?P<verdict>in|out)")
COUNT_LINE = re.compile(r"MC COUNT (PASS|FAIL): (?P<count>\d+) of (?P<total>\d+) samples")


def run_command(*arguments):
    return subprocess.run([sys.executable, "-m", "lysro.checks.mc_count", *map(str, arguments)],
                          cwd=TESTS.parent, capture_output=True, text=True, timeout=60)


def offsets(result):
    return {sample.frequency: sample.offset for sample in result.samples}


# ------------------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------------------

def test_rows_come_from_the_limits():
    rows = read_rows()
    assert (rows.bench, rows.corner, rows.samples) == ("mc", CORNER, SAMPLES)
    assert (rows.oscillates, rows.frequency, rows.yield_row) == ("oscillates", "freq_mhz",
                                                                  "mc_oscillate")


# ------------------------------------------------------------------------------
# Count
# ------------------------------------------------------------------------------

def test_38_of_40_pass(tmp_path):
    # Two outliers at +50 % and -50 % keep the mean at 100 MHz
    path = write_case(tmp_path, [100.0] * 38 + [150.0, 50.0])
    result = check(path)
    assert result.ok, result.message
    assert result.mean == pytest.approx(100.0, abs=1e-9)
    assert result.count == 38
    assert result.message.startswith("MC COUNT PASS: 38 of 40 samples oscillate within 15 %")


def test_37_of_40_fail(tmp_path):
    path = write_case(tmp_path, [100.0] * 37 + [160.0, 70.0, 70.0])
    result = check(path)
    assert not result.ok
    assert result.mean == pytest.approx(100.0, abs=1e-9)
    assert result.count == 37
    assert result.message.startswith("MC COUNT FAIL: 37 of 40 samples oscillate within 15 %")


@pytest.mark.parametrize("inner, outer", [(114.9, 84.9), (85.1, 115.1)])
def test_spread_edge(tmp_path, inner, outer):
    # The fourth value brings the sum to 4000 MHz, so the mean is 100 MHz
    rest = 4000.0 - 37 * 100.0 - inner - outer
    path = write_case(tmp_path, [100.0] * 37 + [rest, inner, outer])
    result = check(path)
    assert result.mean == pytest.approx(100.0, abs=1e-9)
    found = {sample.frequency: sample for sample in result.samples}
    assert abs(found[inner].offset) == pytest.approx(0.149, abs=1e-9)
    assert abs(found[outer].offset) == pytest.approx(0.151, abs=1e-9)
    assert found[inner].inside and not found[outer].inside
    assert result.count == 39 and result.ok


def test_stalled_sample_is_out_and_left_out_of_the_mean(tmp_path):
    path = write_case(tmp_path, [100.0] * 38 + [None, 139.0])
    result = check(path)
    assert result.ok, result.message
    assert result.mean == pytest.approx(101.0, abs=1e-9)
    stalled = result.samples[38]
    assert (stalled.oscillates, stalled.frequency, stalled.inside) == (0, None, False)
    assert result.count == 38
    assert "mean over 39 oscillating samples: 101.0000 MHz" in result.lines


@pytest.mark.parametrize("stalled, ok", [(2, True), (3, False)])
def test_stalled_samples_count_out(tmp_path, stalled, ok):
    result = check(write_case(tmp_path, [100.0] * (SAMPLES - stalled) + [None] * stalled))
    assert result.ok == ok
    assert result.count == SAMPLES - stalled


def test_order_does_not_matter(tmp_path):
    values = [100.0] * 37 + [160.0, 70.0, 70.0]
    first = check(write_case(tmp_path / "first", [160.0] + values[:37] + [70.0, 70.0]))
    last = check(write_case(tmp_path / "last", values[:37] + [70.0, 70.0, 160.0]))
    assert first.samples[0].frequency == last.samples[-1].frequency == 160.0
    assert (first.ok, first.count, first.mean) == (last.ok, last.count, last.mean)
    assert first.message == last.message
    assert offsets(first) == offsets(last)


def test_dr3_set_fails_while_the_locked_rows_pass(tmp_path):
    frequency = 200.0
    values = [frequency] * 37 + [1.2 * frequency] * 3

    # The locked rows alone pass: every sample oscillates, and sigma/mean is
    # under its limit with either estimate of sigma
    assert len(values) / SAMPLES >= LOCKED_SHARE
    assert statistics.pstdev(values) / statistics.fmean(values) < LOCKED_SPREAD
    assert statistics.stdev(values) / statistics.fmean(values) < LOCKED_SPREAD

    result = check(write_case(tmp_path, values))
    assert not result.ok
    assert result.count == 37
    assert result.message.startswith("MC COUNT FAIL: 37 of 40 samples")


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def test_command_count_matches_its_printed_samples(tmp_path):
    values = [100.0 + 0.5 * index for index in range(36)] + [None, 131.0, 83.0, 121.0]
    path = write_case(tmp_path, values)
    run = run_command(path)
    lines = run.stdout.splitlines()

    samples = [match for match in map(SAMPLE_LINE.fullmatch, lines) if match]
    assert [int(match["index"]) for match in samples] == list(range(1, SAMPLES + 1))

    # Recount from the printed frequencies alone
    frequencies = [float(match["frequency"]) for match in samples if match["oscillates"] == "1"]
    mean = sum(frequencies) / len(frequencies)
    inside = [abs(frequency - mean) / mean <= 0.15 for frequency in frequencies]
    printed = [match["verdict"] == "in" for match in samples if match["oscillates"] == "1"]
    assert inside == printed
    assert all(match["verdict"] == "out" for match in samples if match["oscillates"] == "0")

    count = COUNT_LINE.match(lines[-1])
    assert count, lines[-1]
    assert int(count["count"]) == sum(inside)
    assert int(count["total"]) == SAMPLES
    assert f"mean over {len(frequencies)} oscillating samples: {mean:.4f} MHz" in lines
    expected = 0 if sum(inside) >= 38 else 1
    assert run.returncode == expected, run.stdout


def test_command_passes(tmp_path):
    run = run_command(write_case(tmp_path, [100.0] * SAMPLES))
    assert run.returncode == 0, run.stdout + run.stderr
    assert run.stdout.splitlines()[-1].startswith("MC COUNT PASS: 40 of 40 ")


# ------------------------------------------------------------------------------
# Inputs that fail
# ------------------------------------------------------------------------------

def replace_in_log(path, index, old, new):
    log = sample_folder(path.parent, index) / "run.log"
    text = log.read_text()
    assert old in text
    log.write_text(text.replace(old, new))


def missing_report(root):
    path = write_case(root, [100.0] * SAMPLES)
    path.unlink()
    return path


def truncated_report(root):
    path = write_case(root, [100.0] * SAMPLES)
    path.write_text(path.read_text()[:120])
    return path


def garbled_report(root):
    path = write_case(root, [100.0] * SAMPLES)
    path.write_bytes(b"\x1f\x8b\x08\x00 not a report")
    return path


def frequency_as_text(root):
    path = write_case(root, [100.0] * SAMPLES)
    replace_in_log(path, 7, "1.000000e+02", "fast")
    return path


def no_mc_figures(root):
    path = write_case(root, [100.0] * SAMPLES)
    data = json.loads(path.read_text())
    del data["figures"]["spec.mc_oscillate"]
    path.write_text(json.dumps(data))
    return path


def schematic_only(root):
    path = write_case(root, [100.0] * SAMPLES)
    data = json.loads(path.read_text())
    data["figures"] = {"spec.mc_oscillate.schematic": 1.0}
    path.write_text(json.dumps(data))
    return path


def edited_log(sample, old, new):
    """A case of 40 equal samples with one edit in one sample's log."""
    def build(root):
        path = write_case(root, [100.0] * SAMPLES)
        replace_in_log(path, sample, old, new)
        return path
    return build


ONE = "oscillates = 1.0000000000e+00\n"

oscillates_without_frequency = edited_log(12, "freq_mhz            =  1.000000e+02\n", "")
frequency_without_oscillating = edited_log(12, ONE, "oscillates = 0.0000000000e+00\n")
oscillates_half = edited_log(3, ONE, "oscillates = 5.0000000000e-01\n")
oscillates_missing = edited_log(3, ONE, "")
printed_twice = edited_log(5, ONE, ONE + ONE)


def log_missing(root):
    path = write_case(root, [100.0] * SAMPLES)
    (sample_folder(root, 40) / "run.log").unlink()
    return path


def samples_misnumbered(root):
    path = write_case(root, [100.0] * SAMPLES)
    sample_folder(root, 40).rename(sample_folder(root, 41))
    return path


def report_disagrees(root):
    return write_case(root, [100.0] * 39 + [None], share=1.0)


# Case, how it is written and the start of its failure line
FAILURES = {
    "missing report":               (missing_report, "cannot read"),
    "truncated report":             (truncated_report, "cannot read"),
    "garbled report":               (garbled_report, "cannot read"),
    "frequency as text":            (frequency_as_text, "sample 7 printed freq_mhz as 'fast'"),
    "no mc figures":                (no_mc_figures, "MC COUNT FAIL: "),
    "schematic only":               (schematic_only, "MC COUNT FAIL: "),
    "39 samples":                   (lambda root: write_case(root, [100.0] * 39), "39 samples"),
    "41 samples":                   (lambda root: write_case(root, [100.0] * 41), "41 samples"),
    "oscillates without frequency": (oscillates_without_frequency,
                                     "sample 12 oscillates but printed no freq_mhz"),
    "frequency without oscillating": (frequency_without_oscillating, "sample 12 printed freq_mhz"),
    "oscillates 0.5":               (oscillates_half, "sample 3 printed oscillates = 0.5"),
    "oscillates missing":           (oscillates_missing, "sample 3 printed no oscillates"),
    "printed twice":                (printed_twice, "sample 5 printed oscillates 2 times"),
    "negative frequency":           (lambda root: write_case(root, [100.0] * 39 + [-100.0]),
                                     "sample 40 printed freq_mhz = -100, not positive"),
    "zero frequency":               (lambda root: write_case(root, [100.0] * 39 + [0.0]),
                                     "sample 40 printed freq_mhz = 0, not positive"),
    "no sample oscillates":         (lambda root: write_case(root, [None] * SAMPLES),
                                     "no sample oscillates"),
    "log missing":                  (log_missing, "sample 40 has no run.log"),
    "samples misnumbered":          (samples_misnumbered, "the samples of mc at ss_cold"),
    "report disagrees":             (report_disagrees, "MC COUNT FAIL: "),
}


@pytest.mark.parametrize("name", FAILURES)
def test_bad_input_fails(tmp_path, name):
    write, start = FAILURES[name]
    path = write(tmp_path)
    run = run_command(path)
    assert run.returncode != 0
    lines = run.stdout.splitlines()
    assert lines, run.stderr
    assert lines[-1].startswith("MC COUNT FAIL: ")
    assert start in lines[-1]
    assert "PASS" not in run.stdout


def test_no_mc_figures_is_named(tmp_path):
    result = check(no_mc_figures(tmp_path))
    assert result.message.startswith("MC COUNT FAIL: ")
    assert result.message.endswith("holds no mc figure (spec.mc_oscillate)")


def test_schematic_only_is_named(tmp_path):
    result = check(schematic_only(tmp_path))
    assert result.message.endswith("judged mc_oscillate on the schematic only")


def test_report_against_logs(tmp_path):
    result = check(report_disagrees(tmp_path))
    assert result.message.endswith("gives mc_oscillate as 1, the run logs 39 of 40 oscillating")


def test_missing_limits_fail(tmp_path):
    path = write_case(tmp_path, [100.0] * SAMPLES)
    run = run_command(path, "--limits", tmp_path / "none.toml")
    assert run.returncode != 0
    assert run.stdout.splitlines()[-1].startswith("MC COUNT FAIL: cannot read")


def test_crash_fails(tmp_path, monkeypatch):
    def broken(*arguments):
        raise RuntimeError("no samples")
    monkeypatch.setattr("lysro.checks.mc_count.count", broken)
    result = check(write_case(tmp_path, [100.0] * SAMPLES))
    assert not result.ok
    assert result.message == "MC COUNT FAIL: check stopped by RuntimeError (no samples)"


def test_case_logs_read_as_signoff_prints_them():
    assert "freq_mhz            =  1.149000e+02" in run_log(114.9)
    assert "oscillates = 0.0000000000e+00" in run_log(None)
    assert "freq_mhz  find(AT) : out of interval" in run_log(None)
    assert set(report(1.0)["figures"]) == {"spec.mc_oscillate"}
