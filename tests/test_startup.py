# ==============================================================================
# test_startup.py        Bias start-up removed in a copy, osc at ss_cold
# ==============================================================================

import re
import shutil
import subprocess
import sys

from conftest import DEFAULT_DESIGN, ROOT
from lysro import design, sizer

PATCH   = ROOT / "tests" / "faults" / "startup_removed.patch"
MISS    = "lysro:miss:startup_removed"
WINDOW  = (120.0, 450.0)     # the specification's freq_corners window, MHz
FOLDERS = ("lysro", "designs", "signoff", "benches")


def pending_keys(path=ROOT / "signoff" / "pending"):
    return {line.split()[0] for line in path.read_text().splitlines()
            if line.strip() and not line.lstrip().startswith("#")}


def clock_of(output):
    """freq_mhz that signoff sim printed for the run, or None."""
    found = re.findall(r"\bfreq_mhz=([-+0-9.eE]+)", output)
    return float(found[-1]) if found else None


def caught(returncode, output):
    """The removal is caught when osc finds no clock in the window."""
    frequency = clock_of(output)
    return returncode != 0 or frequency is None or not WINDOW[0] <= frequency <= WINDOW[1]


def test_clock_of_reads_the_last_figure():
    assert clock_of("osc ss_cold: freq_mhz=251.2, iin_ua=80") == 251.2
    assert clock_of("no figure here") is None


def test_caught_cases():
    assert caught(1, "osc ss_cold: freq_mhz=251.2")
    assert caught(0, "osc ss_cold: meas freq_mhz failed")
    assert caught(0, "osc ss_cold: freq_mhz=119.9")
    assert caught(0, "osc ss_cold: freq_mhz=450.1")
    assert not caught(0, "osc ss_cold: freq_mhz=120.0")
    assert not caught(0, "osc ss_cold: freq_mhz=450.0")


def test_startup_removal(tmp_path):
    """Without the start-up branch the osc bench at ss_cold, which starts from
    a VIN ramp, must find no clock. A removal that is not caught stays listed
    as a miss on the pending list."""
    loaded = design.load(DEFAULT_DESIGN)
    sizer.read_record(loaded, ROOT / "build")

    copy = tmp_path / "project"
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
    assert "XSP1" not in cell and "XSK1" not in cell

    result = subprocess.run(["signoff", "sim", "signoff/rosc.toml", "osc", "--schematic",
                             "--corner", "ss_cold"], cwd=copy, capture_output=True, text=True)
    print(result.stdout[-2000:], result.stderr[-2000:])
    if caught(result.returncode, result.stdout + result.stderr):
        assert MISS not in pending_keys(), f"the removal is caught, so {MISS} must go"
    else:
        assert MISS in pending_keys(), (f"osc found a clock without the start-up branch "
                                        f"({clock_of(result.stdout)} MHz) and {MISS} is "
                                        "not listed")
