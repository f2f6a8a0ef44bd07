# ==============================================================================
# test_design.py         Design file reader and its errors
# ==============================================================================

import subprocess
import sys

import pytest

from conftest import ROOT
from lysro import design
from lysro.design import DesignError


def test_default_design(default_design):
    ring = default_design.ring
    assert ring.stages == 7
    assert ring.cell == "lysro_ring7"
    assert ring.stage.nfet_finger_w == 0.5
    assert ring.stage.pfet_finger_w == 1.0
    assert ring.stage.length >= design.LVT_MIN_LENGTH


@pytest.mark.parametrize("stages", [3, 5, 9, 11])
def test_odd_stage_counts(write_design, stages):
    path = write_design(("stages = 7", f"stages = {stages}"))
    assert design.load(path).ring.stages == stages


@pytest.mark.parametrize("replacement, message", [
    (("stages = 7", "stages = 6"), "must be odd"),
    (("stages = 7", "stages = 8"), "must be odd"),
    (("stages = 7", "stages = 1"), "3 or more"),
    (("stages = 7", "stages = -3"), "3 or more"),
    (("stages = 7", "stages = 7.0"), "whole number"),
    (("stages = 7", 'stages = "7"'), "whole number"),
    (("length  = 0.35\nfingers = 2", "length  = 0.345\nfingers = 2"), "under the lvt minimum"),
    (("width     = 0.42", "width     = 0.415"), "under the lvt minimum"),
    (("wiring_ff = 3.3", "length = 1.07"), "derived by the sizer"),
    (("wiring_ff = 3.3", "wiring_ff = -0.1"), "zero or more"),
    (("wiring_ff = 3.3\n", ""), "missing key 'wiring_ff'"),
    (("nfet_w  = 0.42", "nfet_w  = 0.415"), "under the lvt minimum"),
    (("nfet_w  = 1.0", "nfet_w  = 0.8"), "under the lvt minimum"),
    (("pfet_w  = 2.0", "pfet_w  = 2.002"), "grid"),
    (("fingers = 2", "fingers = 0"), "at least 1"),
    (("nfet_w  = 1.0", "nfet_w  = true"), "must be a number"),
    (("nfet_w  = 1.0", "nfet_w  = -1.0"), "must be positive"),
    (("nfet_w  = 1.0", "nfet_w  = nan"), "must be positive"),
    (("nfet_w  = 1.0", "nfet_width = 1.0"), "unknown key"),
    (("[ring.buffer]", "[ring.driver]"), "unknown key"),
    (("freq_mhz = 250\n", ""), "missing key 'freq_mhz'"),
    (("stages = 7\n", ""), "missing key 'stages'"),
])
def test_bad_design(write_design, replacement, message):
    path = write_design(replacement)
    with pytest.raises(DesignError, match=message):
        design.load(path)


def test_length_at_the_minimum_passes(write_design):
    path = write_design(("length  = 0.35\nfingers = 2", "length  = 0.35\nfingers = 2"))
    assert design.load(path).ring.stage.length == 0.35


def test_missing_table(tmp_path):
    path = tmp_path / "no_ring.toml"
    path.write_text("[target]\nfreq_mhz = 250\nvreg = 1.0\n")
    with pytest.raises(DesignError, match=r"missing table \[ring\]"):
        design.load(path)


def test_missing_file(tmp_path):
    with pytest.raises(DesignError, match="not found"):
        design.load(tmp_path / "absent.toml")


@pytest.mark.parametrize("text", ["[ring\nstages = 7\n", "stages = = 7\n", "\x00\x01\x02"])
def test_garbled_file(tmp_path, text):
    path = tmp_path / "garbled.toml"
    path.write_text(text)
    with pytest.raises(DesignError):
        design.load(path)


def test_binary_file(tmp_path):
    path = tmp_path / "binary.toml"
    path.write_bytes(b"\xff\xfe\x80 stages")
    with pytest.raises(DesignError, match="cannot be read"):
        design.load(path)


@pytest.mark.parametrize("step", ["size", "netlist", "layout", "build"])
def test_command_line_writes_nothing_on_error(write_design, tmp_path, step):
    path = write_design(("stages = 7", "stages = 4"))
    build = tmp_path / "build"
    result = subprocess.run([sys.executable, "-m", "lysro", step, str(path), "--build", str(build)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 2
    assert result.stderr.count("\n") == 1
    assert "must be odd" in result.stderr
    assert not build.exists()


def test_no_wiring_allowance(write_design):
    path = write_design(("wiring_ff = 3.3", "wiring_ff = 0"))
    assert design.load(path).ring.load.wiring_ff == 0.0


@pytest.mark.parametrize("value", ["nan", "inf", "-1e-9", "true"])
def test_bad_wiring_allowance(write_design, value):
    with pytest.raises(DesignError, match="wiring_ff"):
        design.load(write_design(("wiring_ff = 3.3", f"wiring_ff = {value}")))
