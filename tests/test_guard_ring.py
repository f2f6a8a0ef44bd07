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
    "label_vss_vdd":   "GUARD RING FAIL: ring tied to VSS and also to VDD",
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

AROUND       = {"cell": "lysro_rosc", "around": "lysro_ring7"}
AROUND_CLI   = ["--cell", "lysro_rosc", "--around", "lysro_ring7"]
OTHER_AROUND = ["--cell", "lysro_rosc", "--around", "lysro_tile"]
OTHER_TOP    = ["--cell", "lysro_top", "--around", "lysro_ring7"]
NOT_AROUND   = "GUARD RING FAIL: no closed guard ring around lysro_ring7"
NOT_TIED     = "not tied to VSS of lysro_rosc"

# Top case and its whole failure line
TOP_FAILURES = {
    "top_not_placed":    "GUARD RING FAIL: cell lysro_ring7 not instantiated in lysro_rosc",
    "top_gap_0p005":     f"{NOT_AROUND} (largest gap 0.005 um)",
    "top_no_ring":       f"{NOT_AROUND} (no p+ tap of lysro_ring7 outside NWELL)",
    "top_other_ring":    f"{NOT_AROUND} (no p+ tap of lysro_ring7 outside NWELL)",
    "top_partial":       "GUARD RING FAIL: guard ring of lysro_ring7 encloses only part of its "
                         "devices (1 device shape outside the ring)",
    "top_no_diff":       "GUARD RING FAIL: no DIFF shapes (65/20) in cell lysro_ring7",
    "top_label_in_cell": f"GUARD RING FAIL: ring of lysro_ring7 {NOT_TIED} "
                         "(labels on the ring net: none)",
    "top_label_vdd":     f"GUARD RING FAIL: ring of lysro_ring7 {NOT_TIED} "
                         "(labels on the ring net: VDD)",
    "top_tie_open":      f"GUARD RING FAIL: ring of lysro_ring7 {NOT_TIED} "
                         "(labels on the ring net: none)",
    "top_first_open":    f"GUARD RING FAIL: ring of lysro_ring7 at 20.000, 12.000 {NOT_TIED} "
                         "(labels on the ring net: none)",
    "top_second_open":   f"GUARD RING FAIL: ring of lysro_ring7 at 34.000, 12.000 {NOT_TIED} "
                         "(labels on the ring net: none)",
    "top_short_vreg":    "GUARD RING FAIL: ring of lysro_ring7 tied to VSS of lysro_rosc "
                         "and also to VREG",
}

# Files that cannot be read, in either mode
UNREADABLE = ("missing_file", "garbled_file", "truncated_file", "top_truncated_file")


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
# Ring of one cell inside a top cell
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name, devices", [
    ("top_reference",      3),
    ("top_met4",           3),
    ("top_two_placements", 6),
    ("top_mim", 3),
])
def test_top_passes(cases, name, devices):
    result = check(cases[name], **AROUND)
    assert result.ok
    assert result.message == ("GUARD RING PASS: closed p+ ring of lysro_ring7 tied to VSS "
                              f"of lysro_rosc around {devices} devices")
    assert result.devices == devices


@pytest.mark.parametrize("name", sorted(TOP_FAILURES))
def test_top_case_fails(cases, name):
    result = check(cases[name], **AROUND)
    assert not result.ok
    assert result.message == TOP_FAILURES[name]


def test_top_gap(cases):
    assert check(cases["top_gap_0p005"], **AROUND).largest_gap_um == pytest.approx(GRID)


@pytest.mark.parametrize("name", UNREADABLE)
def test_top_unreadable(cases, name):
    result = check(cases[name], **AROUND)
    assert not result.ok
    assert result.message.startswith("GUARD RING FAIL: cannot read")
    assert "\n" not in result.message


def test_top_needs_around(cases):
    # The device beside the ring is in no ring, so the whole top cell fails
    result = check(cases["top_reference"], cell="lysro_rosc")
    assert not result.ok
    assert result.message.startswith(NO_RING)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name, options, status, start", [
    ("reference",         [],                       0, "GUARD RING PASS:"),
    ("wrong_cell",        ["--cell", "lysro_tile"], 0, "GUARD RING PASS:"),
    ("gap_left_small",    [],                       1, NO_RING),
    ("top_reference",     AROUND_CLI,               0, "GUARD RING PASS: closed p+ ring of"),
    ("top_gap_0p005",     AROUND_CLI,               1, NOT_AROUND),
    ("top_label_in_cell", AROUND_CLI,               1, "GUARD RING FAIL: ring of lysro_ring7"),
    ("missing_file",      AROUND_CLI,               1, "GUARD RING FAIL: cannot read"),
    ("top_reference",     OTHER_AROUND,             1, "GUARD RING FAIL: cell lysro_tile not"),
    ("top_reference",     OTHER_TOP,                1, "GUARD RING FAIL: cell lysro_top not"),
])
def test_command_line(cases, name, options, status, start):
    run = subprocess.run(
        [sys.executable, "-m", "lysro.checks.guard_ring", str(cases[name]), *options],
        cwd=TESTS.parent, capture_output=True, text=True, timeout=60)
    assert run.returncode == status
    assert run.stdout.startswith(start)
    assert len(run.stdout.splitlines()) == 1
