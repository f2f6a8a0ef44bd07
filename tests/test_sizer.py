# ==============================================================================
# test_sizer.py          Load sizing, sizes file and the size step
# ==============================================================================

import json
import subprocess
import sys

import pytest

from conftest import DEFAULT_DESIGN, ROOT, write_sizes
from lysro import design, sizer
from lysro.design import DesignError
from lysro.sizer import SizingError

TABLE = [(0.35, 1.0e-15), (1.0, 3.0e-15), (2.0, 5.0e-15)]


# ------------------------------------------------------------------------------
# Load length
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("needed, length", [
    (4.0e-15, 1.5), (3.0e-15, 1.0), (1.0e-15, 0.35), (5.0e-15, 2.0),
    (2.0e-15, 0.675), (2.01e-15, 0.68),
])
def test_solve_length(needed, length):
    assert sizer.solve_length(TABLE, needed) == pytest.approx(length)


@pytest.mark.parametrize("needed, message", [
    (0.99e-15, "too slow"), (-1e-15, "too slow"), (5.01e-15, "too fast"),
])
def test_solve_length_out_of_range(needed, message):
    with pytest.raises(SizingError, match=message):
        sizer.solve_length(TABLE, needed)


def test_solve_length_refuses_falling_table():
    with pytest.raises(SizingError, match="does not rise"):
        sizer.solve_length([(0.35, 2e-15), (1.0, 1e-15)], 1.5e-15)


# ------------------------------------------------------------------------------
# Sizes file
# ------------------------------------------------------------------------------

def test_sized_reads_the_length(tmp_path):
    write_sizes(DEFAULT_DESIGN, tmp_path, 1.23)
    assert sizer.sized(design.load(DEFAULT_DESIGN), tmp_path).ring.load.length == 1.23


def test_sized_without_file(tmp_path):
    with pytest.raises(DesignError, match="missing; run python -m lysro size"):
        sizer.sized(design.load(DEFAULT_DESIGN), tmp_path)


def test_sized_refuses_stale_file(write_design, tmp_path):
    path = write_design()
    write_sizes(path, tmp_path)
    path.write_text(path.read_text().replace("freq_mhz = 250", "freq_mhz = 240"))
    with pytest.raises(DesignError, match="another version"):
        sizer.sized(design.load(path), tmp_path)


@pytest.mark.parametrize("text", ["{", "[]", '{"stamp": 1}', '{"sizes": {}}'])
def test_sized_refuses_garbled_file(tmp_path, text):
    target = sizer.sizes_path(design.load(DEFAULT_DESIGN), tmp_path)
    target.parent.mkdir(parents=True)
    target.write_text(text)
    with pytest.raises(DesignError, match="cannot be read"):
        sizer.sized(design.load(DEFAULT_DESIGN), tmp_path)


@pytest.mark.parametrize("length, message", [(0.3, "under the lvt minimum"),
                                             ("1.0", "must be a number")])
def test_sized_refuses_bad_length(tmp_path, length, message):
    write_sizes(DEFAULT_DESIGN, tmp_path, length)
    with pytest.raises(DesignError, match=message):
        sizer.sized(design.load(DEFAULT_DESIGN), tmp_path)


@pytest.mark.parametrize("step", ["netlist", "layout", "build"])
def test_unsized_build_writes_nothing(tmp_path, step):
    build = tmp_path / "build"
    result = subprocess.run([sys.executable, "-m", "lysro", step, str(DEFAULT_DESIGN),
                             "--build", str(build)], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 2
    assert "run python -m lysro size" in result.stderr
    assert not build.exists()


# ------------------------------------------------------------------------------
# Size step on the default design
# ------------------------------------------------------------------------------

def test_size_step_prints_sizes_and_prediction(sized_build):
    _, printed = sized_build
    for text in ("MOS load", "(derived)", "Rn", "Rp", "stage delay T_D", "period 2 N T_D",
                 "frequency", "target 250 MHz"):
        assert text in printed


def test_size_step_meets_the_target(sized_build):
    build, _ = sized_build
    record = json.loads((build / "rosc7" / "sizes.json").read_text())
    assert record["predicted"]["freq_mhz"] == pytest.approx(250, rel=0.005)
    assert sizer.LOAD_TABLE[0] <= record["sizes"]["ring.load.length"] <= sizer.LOAD_TABLE[-1]
    assert record["predicted"]["period_ns"] == pytest.approx(
        2 * 7 * record["predicted"]["stage_delay_ps"] / 1e3)


def test_netlist_takes_the_sized_length(sized_build):
    build, _ = sized_build
    length = json.loads((build / "rosc7" / "sizes.json").read_text())["sizes"]["ring.load.length"]
    result = subprocess.run([sys.executable, "-m", "lysro", "netlist", str(DEFAULT_DESIGN),
                             "--build", str(build)], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    text = (build / "cells" / "lysro_inv.spice").read_text()
    assert f"XCN VSS OUT VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L={length:.4g} " in text
    assert design.load(DEFAULT_DESIGN).ring.load.length is None
