# ==============================================================================
# test_accuracy.py       Sizer accuracy check and its verdicts
# ==============================================================================

import shutil
import subprocess
import sys

import pytest

from conftest import ROOT
from lysro.checks import accuracy
from lysro.checks.accuracy import AccuracyError, Row

PATCH = ROOT / "tests" / "faults" / "period_without_factor.patch"


def _row(stages, error_pct, simulated=300.0):
    return Row(stages, 1.0, simulated * (1 + error_pct / 100), simulated)


# ------------------------------------------------------------------------------
# Verdict
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("error_pct, passed", [
    (24.9, True), (-24.9, True), (25.1, False), (-25.1, False), (25.0, True),
])
def test_limit(error_pct, passed):
    verdict, worst = accuracy.judge([_row(5, 1.0), _row(7, error_pct), _row(11, -2.0)])
    assert verdict is passed
    assert worst.stages == 7


@pytest.mark.parametrize("errors, worst_stages", [
    ((3.0, -8.0, 5.0), 7),
    ((5.0, -8.0, 3.0), 7),
    ((-8.0, 3.0, 5.0), 5),
    ((3.0, 5.0, -8.0), 11),
    ((2.0, 26.0, 30.0), 11),
    ((30.0, 26.0, 2.0), 5),
])
def test_worst_in_any_order(errors, worst_stages):
    rows = [_row(stages, error) for stages, error in zip((5, 7, 11), errors)]
    _, worst = accuracy.judge(rows)
    assert worst.stages == worst_stages
    assert accuracy.judge(list(reversed(rows)))[1].stages == worst_stages


def test_error_sense():
    # Predicted 330 MHz against 300 MHz simulated is 10 % high
    row = Row(7, 1.0, 330.0, 300.0)
    assert row.error_pct == pytest.approx(10.0)
    assert Row(7, 1.0, 270.0, 300.0).error_pct == pytest.approx(-10.0)


@pytest.mark.parametrize("rows", [
    [],
    [Row(7, 1.0, 250.0, 0.0)],
    [Row(7, 1.0, 250.0, -250.0)],
    [Row(7, 1.0, float("nan"), 250.0)],
    [Row(5, 1.0, 350.0, 350.0), Row(7, 1.0, 250.0, float("inf"))],
    [Row(7, 1.0, 250.0, None)],
])
def test_unjudgeable_rows(rows):
    with pytest.raises(AccuracyError):
        accuracy.judge(rows)


def test_implied_wiring_hand_calculation():
    # 20 fF in all predicting 5 % fast: 1 fF more of wiring slows it by 5 %
    assert accuracy.implied_wiring(3.0, 20.0, 262.5, 250.0) == pytest.approx(4.0)
    assert accuracy.implied_wiring(3.0, 20.0, 237.5, 250.0) == pytest.approx(2.0)


# ------------------------------------------------------------------------------
# Extracted figure
# ------------------------------------------------------------------------------

VALUES = """\
row,where,value,unit,netlist
ring_freq,tt vdd=1.0,249.86702389,MHz,layout
ring_freq,ss_cold vdd=1.0,192.97680226,MHz,layout
ring_current,tt vdd=1.0,44.31669,uA,layout
"""


def test_extracted_frequency(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(VALUES)
    assert accuracy.extracted_frequency(path) == pytest.approx(249.86702389)


@pytest.mark.parametrize("text, message", [
    (VALUES.replace("ring_freq,tt", "ring_freqs,tt"), "0 rows"),
    (VALUES + "ring_freq,tt vdd=1.0,250.1,MHz,layout\n", "2 rows"),
    (VALUES.replace("249.86702389,MHz,layout", "249.86702389,MHz,schematic"), "not an extracted"),
    (VALUES.replace("249.86702389,MHz", "249.86702389,kHz"), "not an extracted"),
    (VALUES.replace("249.86702389", "2x9.8"), "cannot read"),
    (VALUES.replace("249.86702389", "nan"), "is nan"),
    ("row;where;value\n", "0 rows"),
    ("", "0 rows"),
])
def test_extracted_frequency_refuses(tmp_path, text, message):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(AccuracyError, match=message):
        accuracy.extracted_frequency(path)


def test_extracted_frequency_missing_file(tmp_path):
    with pytest.raises(AccuracyError, match="missing"):
        accuracy.extracted_frequency(tmp_path / "values.csv")


# ------------------------------------------------------------------------------
# Command on broken simulator output
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("output, message", [
    ("Note: nothing printed\n", "no value for"),
    ("t_fall = 1.6e-09\nt_rise = 1.x5e-09\n", "cannot read 't_rise'"),
])
def test_check_fails_on_bad_results(monkeypatch, tmp_path, capsys, output, message):
    def fake(command, **options):
        return subprocess.CompletedProcess(command, 0, output, "")

    monkeypatch.setattr(accuracy.ngspice.subprocess, "run", fake)
    status = accuracy.main([str(ROOT / "designs" / "rosc7.toml"), "--build", str(tmp_path)])
    printed = capsys.readouterr().out
    assert status == 1
    assert "SIZER ACCURACY FAIL" in printed and message in printed
    assert "PASS" not in printed


# ------------------------------------------------------------------------------
# Rings of 5, 7 and 11 stages against ngspice
# ------------------------------------------------------------------------------

def _check(root, build):
    return subprocess.run([sys.executable, "-m", "lysro.checks.accuracy", "designs/rosc7.toml",
                           "--build", str(build)], cwd=root, capture_output=True, text=True)


def test_prediction_within_limit(tmp_path):
    result = _check(ROOT, tmp_path)
    print(result.stdout)
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.rstrip().endswith("SIZER ACCURACY PASS")
    for stages in accuracy.STAGE_COUNTS:
        assert f"| {stages:<2} |" in result.stdout


def test_paper_period_fails_the_check(tmp_path):
    copy = tmp_path / "project"
    shutil.copytree(ROOT / "lysro", copy / "lysro",
                    ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copytree(ROOT / "designs", copy / "designs")
    subprocess.run(["patch", "-p1", "--quiet", "-i", str(PATCH)], cwd=copy, check=True)
    assert "return stages * delay" in (copy / "lysro" / "equations.py").read_text()

    result = _check(copy, copy / "build")
    print(result.stdout)
    assert result.returncode == 1, result.stdout + result.stderr
    assert "over the 25 % limit" in result.stdout
