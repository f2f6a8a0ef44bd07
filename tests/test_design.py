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
    (("wiring_ff = 4.5", "length = 1.07"), "derived by the sizer"),
    (("wiring_ff = 4.5", "wiring_ff = -0.1"), "zero or more"),
    (("wiring_ff = 4.5\n", ""), "missing key 'wiring_ff'"),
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
    path = write_design(("wiring_ff = 4.5", "wiring_ff = 0"))
    assert design.load(path).ring.load.wiring_ff == 0.0


@pytest.mark.parametrize("value", ["nan", "inf", "-1e-9", "true"])
def test_bad_wiring_allowance(write_design, value):
    with pytest.raises(DesignError, match="wiring_ff"):
        design.load(write_design(("wiring_ff = 4.5", f"wiring_ff = {value}")))


# ------------------------------------------------------------------------------
# Regulator
# ------------------------------------------------------------------------------

def test_default_regulator(default_design):
    regulator = default_design.regulator
    assert regulator.vref / regulator.divider.ratio == pytest.approx(default_design.vreg)
    assert regulator.pass_fet.w == 10.0
    assert regulator.pass_fet.l == 0.5


@pytest.mark.parametrize("replacement, message", [
    (("top    = 2", "top    = 1"), r"set VREG to 0\.8 V from VREF 0\.6 V"),
    (("bottom = 3", "bottom = 4"), r"set VREG to 0\.9 V"),
    (("vref       = 0.6", "vref       = 1.2"), "must lie under the target VREG"),
    (("vref       = 0.6", "vref       = 1.0"), "must lie under the target VREG"),
    (("top    = 2", "top    = 0"), "at least 1"),
    (("w     = 10.0", "w     = 20.0"), "not a modelled size"),
    (("l     = 0.5\ncount", "l     = 0.55\ncount"), "not a modelled size"),
    (("count = 4", "count = 0"), "at least 1"),
    (("ratio    = 4", "ratio    = 1"), "at least 2"),
    (("unit   = {w = 0.35, l = 2.75}", "unit   = {w = 0.5, l = 2.75}"), "not one of the kit's"),
    (("pullup = {w = 0.42, l = 20.0}", "pullup = {w = 0.42, l = 21.0}"), "outside the lvt"),
    (("kick   = {w = 0.42, l = 0.5}", "kick   = {w = 0.40, l = 0.5}"), "under the lvt minimum"),
    (("load_w          = 4.0", "load_w          = 0.4"), "under the lvt minimum"),
    (("compensation_pf = 1.3", "compensation_pf = 0"), "must be positive"),
    (("error_mv   = 0.6\n", ""), "missing key 'error_mv'"),
    (("[regulator.pass]", "[regulator.follower]"), "unknown key"),
    (("sense  = {w = 8.0, l = 1.0}", "sense  = {w = 8.0, l = 1.0, m = 2}"), "unknown key"),
])
def test_bad_regulator(write_design, replacement, message):
    with pytest.raises(DesignError, match=message):
        design.load(write_design(replacement))


@pytest.mark.parametrize("width", [0.42, 0.7, 1.0, 4.0, 10.0])
def test_modelled_native_sizes(write_design, width):
    path = write_design(("w     = 10.0", f"w     = {width}"))
    assert design.load(path).regulator.pass_fet.w == width


def _without_regulator(text):
    start = text.index("# Targets of the regulator")
    return text[:start]


def test_missing_regulator(tmp_path, default_text):
    path = tmp_path / "no_regulator.toml"
    path.write_text(_without_regulator(default_text))
    with pytest.raises(DesignError, match=r"missing table \[regulator\]"):
        design.load(path)


@pytest.mark.parametrize("case", ["no_regulator", "divider"])
@pytest.mark.parametrize("step", ["size", "netlist", "build"])
def test_bad_regulator_writes_nothing(write_design, tmp_path, default_text, case, step):
    if case == "no_regulator":
        path = tmp_path / "no_regulator.toml"
        path.write_text(_without_regulator(default_text))
        message = "missing table [regulator]"
    else:
        path = write_design(("top    = 2", "top    = 3"))
        message = "not the target 1 V"
    build = tmp_path / "build"
    result = subprocess.run([sys.executable, "-m", "lysro", step, str(path), "--build", str(build)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 2
    assert result.stderr.count("\n") == 1
    assert message in result.stderr
    assert not build.exists()
