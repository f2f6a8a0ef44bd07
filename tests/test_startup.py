# ==============================================================================
# test_startup.py        Bias start-up removed in a copy, osc and startup
# ==============================================================================

import math
import re
import shutil
import subprocess
import sys
import tomllib

import pytest

from cases.startup_cases import stand_in_deck
from conftest import DEFAULT_DESIGN, ROOT
from lysro import design, sizer

PATCH     = ROOT / "tests" / "faults" / "startup_removed.patch"
CONFIG    = ROOT / "signoff" / "rosc.toml"
MISS      = "lysro:miss:startup_removed"
MISS_SLOW = "lysro:miss:startup_removed_slow_ramp"
WINDOW    = (120.0, 450.0)     # the specification's freq_corners window, MHz
FOLDERS   = ("lysro", "designs", "signoff", "benches")


def pending_keys(path=ROOT / "signoff" / "pending"):
    return {line.split()[0] for line in path.read_text().splitlines()
            if line.strip() and not line.lstrip().startswith("#")}


def figure_of(name, output):
    """The last finite value printed as name=value, or None."""
    found = re.findall(rf"\b{re.escape(name)}=([^,\s]+)", output)
    if not found:
        return None
    try:
        value = float(found[-1])
    except ValueError:
        return None
    return value if math.isfinite(value) else None


def caught(returncode, output):
    """The removal is caught when osc finds no clock in the window."""
    frequency = figure_of("freq_mhz", output)
    return returncode != 0 or frequency is None or not WINDOW[0] <= frequency <= WINDOW[1]


def row_limit(name, path=CONFIG):
    """The max of the spec row of that name."""
    rows = [row for row in tomllib.loads(path.read_text()).get("spec", [])
            if row.get("name") == name]
    if len(rows) != 1 or "max" not in rows[0]:
        raise ValueError(f"{path.name} has no single spec row {name} with a max")
    return float(rows[0]["max"])


def slow_caught(output, limit):
    """The removal is caught when the startup figure lies past the row's max.
    A run that printed no figure is an error, never a catch."""
    figure = figure_of("startup_error_mv", output)
    if figure is None:
        raise ValueError("the startup bench printed no startup_error_mv")
    return figure > limit


# ------------------------------------------------------------------------------
# Reading the runs
# ------------------------------------------------------------------------------

def test_figure_of_reads_the_clock():
    assert figure_of("freq_mhz", "osc ss_cold: freq_mhz=251.2, iin_ua=80") == 251.2
    assert figure_of("freq_mhz", "no figure here") is None


def test_figure_of_reads_the_last_of_two():
    assert figure_of("startup_error_mv", "startup_error_mv=1.5\nstartup_error_mv=700") == 700
    assert figure_of("startup_error_mv", "startup_error_mv=700\nstartup_error_mv=1.5") == 1.5


@pytest.mark.parametrize("output", ["startup ss_cold: startup_error_mv=7x",
                                    "startup ss_cold: startup_error_mv=nan",
                                    "startup ss_cold: startup_error_mv=",
                                    "startup ss_cold: vreg_end_v=0.99"])
def test_figure_of_refuses_garbled_or_missing(output):
    assert figure_of("startup_error_mv", output) is None
    with pytest.raises(ValueError, match="no startup_error_mv"):
        slow_caught(output, 10)


def test_caught_cases():
    assert caught(1, "osc ss_cold: freq_mhz=251.2")
    assert caught(0, "osc ss_cold: meas freq_mhz failed")
    assert caught(0, "osc ss_cold: freq_mhz=119.9")
    assert caught(0, "osc ss_cold: freq_mhz=450.1")
    assert not caught(0, "osc ss_cold: freq_mhz=120.0")
    assert not caught(0, "osc ss_cold: freq_mhz=450.0")


def test_slow_caught_cases():
    assert slow_caught("startup ss_cold: vreg_end_v=0.2, startup_error_mv=10.01", 10)
    assert slow_caught("startup ss_cold: startup_error_mv=788.9", 10)
    assert not slow_caught("startup ss_cold: startup_error_mv=10.0", 10)
    assert not slow_caught("startup ss_cold: startup_error_mv=0.53", 10)


def test_row_limit(tmp_path):
    assert row_limit("startup_vreg") == 10
    config = tmp_path / "rosc.toml"
    config.write_text('[[spec]]\nname = "startup_vreg"\nfigure = "startup.startup_error_mv"\n')
    with pytest.raises(ValueError, match="no single spec row startup_vreg"):
        row_limit("startup_vreg", config)
    config.write_text('[[spec]\nname = "startup_vreg"\n')
    with pytest.raises(tomllib.TOMLDecodeError):
        row_limit("startup_vreg", config)


# ------------------------------------------------------------------------------
# Bench figure
# ------------------------------------------------------------------------------

def _bench_figures(tmp_path, first, last):
    deck = tmp_path / "startup.sp"
    deck.write_text(stand_in_deck(first, last))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True,
                            text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    output = result.stdout + result.stderr
    assert not re.search(r"error|failed", output.replace("startup_error_mv", ""), re.I), output
    return {name: float(value) for name, value in
            re.findall(r"^(\w+) = ([-+0-9.eE]+)$", output, re.M)}


@pytest.mark.parametrize("first, last, expected", [
    (0.95, 1.0, 50.0),
    (1.0, 0.95, 50.0),
    (1.0101, 1.0, 10.1),
    (1.0, 0.9899, 10.1),
    (0.995, 1.002, 5.0),
    (0.0, 0.0, 1000.0),
])
def test_bench_figure(tmp_path, first, last, expected):
    """The larger distance of the two readings from 1.0 V, in either order, and
    a clean figure from a regulator that never starts."""
    figures = _bench_figures(tmp_path, first, last)
    assert figures["vreg_plateau_v"] == pytest.approx(first, abs=1e-9)
    assert figures["vreg_end_v"] == pytest.approx(last, abs=1e-9)
    assert figures["startup_error_mv"] == pytest.approx(expected, abs=1e-6)


# ------------------------------------------------------------------------------
# Removal in a copy
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def patched_copy(tmp_path_factory):
    """A copy of the project with the start-up branch removed and its
    netlists written."""
    loaded = design.load(DEFAULT_DESIGN)
    sizer.read_record(loaded, ROOT / "build")

    copy = tmp_path_factory.mktemp("startup") / "project"
    for folder in FOLDERS:
        shutil.copytree(ROOT / folder, copy / folder,
                        ignore=shutil.ignore_patterns("__pycache__"))
    sizes = sizer.sizes_path(loaded, ROOT / "build")
    target = copy / sizes.relative_to(ROOT)
    target.parent.mkdir(parents=True)
    shutil.copyfile(sizes, target)
    subprocess.run(["patch", "-p1", "--quiet", "-i", str(PATCH)], cwd=copy, check=True)

    subprocess.run([sys.executable, "-m", "lysro", "netlist", "designs/rosc7.toml"], cwd=copy,
                   check=True, capture_output=True)
    cell = (copy / "build" / "cells" / "lysro_ldo.spice").read_text()
    assert not re.search(r"^XS[PSK]\d", cell, re.M) and " SU " not in cell
    assert '"SU"' not in (copy / "lysro" / "layout" / "ldo.py").read_text()
    return copy


def test_startup_removal(patched_copy):
    """Without the start-up branch the osc bench at ss_cold, which starts from
    a VIN ramp, must find no clock. A removal that is not caught stays listed
    as a miss on the pending list."""
    result = subprocess.run(["signoff", "sim", "signoff/rosc.toml", "osc", "--schematic",
                             "--corner", "ss_cold"], cwd=patched_copy, capture_output=True,
                            text=True)
    print(result.stdout[-2000:], result.stderr[-2000:])
    if caught(result.returncode, result.stdout + result.stderr):
        assert MISS not in pending_keys(), f"the removal is caught, so {MISS} must go"
    else:
        assert MISS in pending_keys(), (f"osc found a clock without the start-up branch "
                                        f"({figure_of('freq_mhz', result.stdout)} MHz) and {MISS} is "
                                        "not listed")


def test_startup_removal_slow_ramp(patched_copy):
    """Without the start-up branch the startup bench at ss_cold, a 1 ms VIN
    ramp with a dip to 50 mV, must leave VREG off its value past the row's
    max. A removal that is not caught stays listed as a miss."""
    limit = row_limit("startup_vreg")
    result = subprocess.run(["signoff", "sim", "signoff/rosc.toml", "startup", "--schematic",
                             "--corner", "ss_cold"], cwd=patched_copy, capture_output=True,
                            text=True)
    print(result.stdout[-2000:], result.stderr[-2000:])
    output = result.stdout + result.stderr
    if slow_caught(output, limit):
        assert MISS_SLOW not in pending_keys(), f"the removal is caught, so {MISS_SLOW} must go"
    else:
        assert MISS_SLOW in pending_keys(), (
            f"VREG settled without the start-up branch "
            f"({figure_of('startup_error_mv', output)} mV) and {MISS_SLOW} is not listed")
