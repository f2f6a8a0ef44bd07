# ==============================================================================
# test_guard_ring.py     Guard ring check on generated layouts
# ==============================================================================

import subprocess
import sys

import pytest

from conftest import TESTS


from cases.guard_ring_cases import write_cases
from lysro.checks.guard_ring import check
from lysro.layout.layers import GRID

NO_RING = "GUARD RING FAIL: no closed guard ring"

# Case and the start of its failure line
FAILURES = {
    "gap_0p005":       NO_RING,
    "gap_left_small":  NO_RING,
    "gap_right_small": NO_RING,
    "no_ring":         NO_RING,
    "device_outside":  NO_RING,
    "no_psdm":         "GUARD RING FAIL: no PSDM shapes",
    "no_tap":          "GUARD RING FAIL: no TAP shapes",
    "no_diff":         "GUARD RING FAIL: no DIFF shapes",
    "label_vdd":       "GUARD RING FAIL: ring not tied to VSS",
    "wrong_cell":      "GUARD RING FAIL: cell lysro_ring7 not found",
    "missing_file":    "GUARD RING FAIL: cannot read",
    "garbled_file":    "GUARD RING FAIL: cannot read",
    "truncated_file":  "GUARD RING FAIL: cannot read",
}

# Case and the gap it must report, in um
GAPS = {
    "gap_0p005":       0.005,
    "gap_left_small":  0.6,
    "gap_right_small": 0.6,
}


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    return write_cases(tmp_path_factory.mktemp("guard_ring"))


# ------------------------------------------------------------------------------
# Verdicts
# ------------------------------------------------------------------------------

def test_reference_passes(cases):
    result = check(cases["reference"])
    assert result.ok
    assert result.message == "GUARD RING PASS: closed p+ ring tied to VSS around 3 devices"
    assert result.devices == 3
    assert result.largest_gap_um is None


@pytest.mark.parametrize("name", sorted(FAILURES))
def test_case_fails(cases, name):
    result = check(cases[name])
    assert not result.ok
    assert result.message.startswith(FAILURES[name])
    assert "\n" not in result.message


@pytest.mark.parametrize("name", sorted(GAPS))
def test_largest_gap(cases, name):
    result = check(cases[name])
    assert result.largest_gap_um == pytest.approx(GAPS[name], abs=GRID)
    assert f"largest gap {result.largest_gap_um:.3f} um" in result.message


def test_details(cases):
    assert "1 device shape outside the ring" in check(cases["device_outside"]).message
    assert "no p+ tap outside NWELL" in check(cases["no_ring"]).message
    assert "labels on the ring net: VDD" in check(cases["label_vdd"]).message
    assert "not a GDSII stream" in check(cases["garbled_file"]).message


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name, options, status, start", [
    ("reference",      [],                       0, "GUARD RING PASS:"),
    ("wrong_cell",     ["--cell", "lysro_tile"], 0, "GUARD RING PASS:"),
    ("gap_left_small", [],                       1, NO_RING),
])
def test_command_line(cases, name, options, status, start):
    run = subprocess.run(
        [sys.executable, "-m", "lysro.checks.guard_ring", str(cases[name]), *options],
        cwd=TESTS.parent, capture_output=True, text=True, timeout=60)
    assert run.returncode == status
    assert run.stdout.startswith(start)
    assert len(run.stdout.splitlines()) == 1
