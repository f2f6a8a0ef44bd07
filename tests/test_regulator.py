# ==============================================================================
# test_regulator.py      Regulator sizer: gain, standing current and filter
# ==============================================================================

import json
import math
import subprocess
import sys

import pytest

from conftest import DEFAULT_DESIGN, ROOT
from lysro import design, equations, regulator
from lysro.design import RegulatorSizes
from lysro.sizer import SizingError

SIDES = {"filter_side": 28.155, "compensation_side": 25.35, "decoupling_side": 28.7}
CORNERS = {"tt": (None, 1.8), "ss_cold": (None, 1.62), "ff_hot": (None, 1.98)}


# ------------------------------------------------------------------------------
# Equations
# ------------------------------------------------------------------------------

def test_standing_current_against_hand_value():
    """3 x 1 MHz on 11.15 pF at 125 C: 2 pi 3e6 11.15e-12 kT/q = 7.21 uA."""
    needed, weak = regulator.standing_current(1e6, 11.15e-12)
    hand = 2 * math.pi * 3e6 * 11.15e-12 * 1.380649e-23 * 398.15 / 1.602176634e-19
    assert weak == pytest.approx(hand, rel=1e-4)
    assert weak == pytest.approx(7.21e-6, rel=1e-3)
    assert needed == regulator.STANDING_FLOOR


def test_standing_current_just_past_the_floor():
    capacitance = 11.15e-12 * 15.01 / (2 * 7.2114)
    needed, weak = regulator.standing_current(1e6, capacitance)
    assert needed == pytest.approx(2 * weak) and needed > regulator.STANDING_FLOOR
    needed, _ = regulator.standing_current(1e6, 11.15e-12 * 14.99 / (2 * 7.2114))
    assert needed == regulator.STANDING_FLOOR


@pytest.mark.parametrize("temp, res, factor", [
    (25.0, "nominal", 1.0),
    (-40.0, "nominal", 1 + 2.47e-3 * 65 + 2.7e-6 * 65 ** 2),
    (125.0, "high", 1 - 2.62e-3 * 100 + 2.7e-6 * 100 ** 2),
    (125.0, "low", 1 - 2.32e-3 * 100 + 2.7e-6 * 100 ** 2),
])
def test_resistor_drift(temp, res, factor):
    assert regulator.resistor_drift(temp, res) == pytest.approx(factor, rel=1e-9)


# ------------------------------------------------------------------------------
# Gain length, with the simulator replaced by a table
# ------------------------------------------------------------------------------

def _fake_gains(monkeypatch, table):
    """table: {(length, corner): gain_db}."""
    def run_all(jobs, folder):
        results = {}
        for job in jobs:
            _, length, corner = job.name.split("_", 2)
            results[job.name] = {"gain_db": table[(float(length), corner)]}
        return results
    monkeypatch.setattr(regulator.ngspice, "run_all", run_all)
    monkeypatch.setattr(regulator, "_cells", lambda *args: ())


def _sizes_at(length):
    return RegulatorSizes(load_l=length, sink_count=1, **SIDES)


def _table(least_corner, values):
    """Gains of 70 dB except at one corner, by length."""
    return {(length, corner): (value if corner == least_corner else 70.0)
            for length, value in zip(regulator.GAIN_LENGTHS, values) for corner in CORNERS}


@pytest.mark.parametrize("least_corner", ["tt", "ss_cold", "ff_hot"])
def test_gain_length_takes_the_least_corner(monkeypatch, tmp_path, least_corner):
    _fake_gains(monkeypatch, _table(least_corner, [59.99, 60.01, 66.0, 72.0]))
    loaded = design.load(DEFAULT_DESIGN)
    length, _, least = regulator._gain_length(loaded, _sizes_at, CORNERS, tmp_path)
    assert length == 1.0
    assert least[0.5] == (least_corner, 59.99)


def test_gain_length_takes_the_shortest(monkeypatch, tmp_path):
    _fake_gains(monkeypatch, _table("tt", [61.0, 60.5, 66.0, 72.0]))
    length, sizes, _ = regulator._gain_length(design.load(DEFAULT_DESIGN), _sizes_at, CORNERS,
                                              tmp_path)
    assert length == 0.5


def test_gain_out_of_reach(monkeypatch, tmp_path):
    _fake_gains(monkeypatch, _table("ss_cold", [50.0, 52.0, 55.0, 59.9]))
    with pytest.raises(SizingError, match=r"59\.9 dB at ss_cold .* under the 60\.0 dB"):
        regulator._gain_length(design.load(DEFAULT_DESIGN), _sizes_at, CORNERS, tmp_path)


# ------------------------------------------------------------------------------
# Size step on the default design
# ------------------------------------------------------------------------------

@pytest.fixture
def sized(sized_build):
    build, printed = sized_build
    return json.loads((build / "rosc7" / "sizes.json").read_text()), printed


def test_sized_regulator_meets_its_targets(sized):
    record, printed = sized
    figures = record["regulator"]
    target = design.load(DEFAULT_DESIGN).regulator
    assert figures["gain_db"] >= equations.gain_to_db(target.vref / (target.error_mv * 1e-3))
    assert figures["error_mv"] <= target.error_mv
    assert min(figures["standing_drift_ua"].values()) >= 15.0
    assert len(figures["standing_ua"]) == 9
    assert "least standing" in printed and "driver headroom" in printed


def test_sized_filter_against_hand_value(sized):
    """fc = 1 / (2 pi R C) from the sized resistance and capacitance."""
    figures = sized[0]["regulator"]
    hand = 1 / (2 * math.pi * figures["filter_kohm"] * 1e3 * figures["filter_pf"] * 1e-12)
    assert figures["filter_khz"] == pytest.approx(hand / 1e3, rel=1e-9)
    assert figures["filter_khz"] == pytest.approx(100.0, rel=0.01)


def test_too_small_an_error_is_refused(write_design, tmp_path):
    path = write_design(("error_mv   = 0.6", "error_mv   = 0.01"))
    result = subprocess.run([sys.executable, "-m", "lysro", "size", str(path),
                             "--build", str(tmp_path / "build")], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 2
    assert "that an error of 0.01 mV needs" in result.stderr
    assert not (tmp_path / "build" / "case" / "sizes.json").exists()
