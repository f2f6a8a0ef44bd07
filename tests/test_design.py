# ==============================================================================
# test_design.py         Design file reader and its errors
# ==============================================================================

import math
import re
import subprocess
import sys

import pytest

from conftest import ROOT
from lysro import design, netlist, ngspice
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


def _native(write_design, width, length):
    return write_design(("w     = 10.0\nl     = 0.5",
                         f"w     = {width}\nl     = {length}"))


def _native_bins():
    """lmin, lmax, wmin and wmax of each ntvnative_model bin, in um."""
    text = (ngspice.library().parent / "continuous" / "models_fet.spice").read_text()
    bins = []
    for block in re.split(r"^\.model ", text, flags=re.MULTILINE)[1:]:
        if not block.startswith("ntvnative_model."):
            continue
        limits = dict(re.findall(r"\b([lw](?:min|max)) = (\S+)", block.split("version")[0]))
        bins.append(tuple(float(limits[key]) * 1e6 for key in ("lmin", "lmax", "wmin", "wmax")))
    return bins


def test_native_range_is_the_models():
    bins = _native_bins()
    assert len(bins) == 8
    assert min(item[0] for item in bins) == pytest.approx(design.NVT_MIN_LENGTH)
    assert max(item[1] for item in bins) == pytest.approx(design.NVT_MAX_LENGTH)
    assert min(item[2] for item in bins) == pytest.approx(design.NVT_MIN_WIDTH)
    assert max(item[3] for item in bins) == pytest.approx(design.NVT_MAX_WIDTH)

    # The bins tile the range, so every size inside it has a model
    lengths = sorted({(item[0], item[1]) for item in bins})
    widths = sorted({(item[2], item[3]) for item in bins})
    for edges in (lengths, widths):
        for (_, upper), (lower, _) in zip(edges, edges[1:]):
            assert lower == pytest.approx(upper)
    assert len(bins) == len(lengths) * len(widths)


def _native_run(name, sizes):
    """An operating point of one native device per size, each printing its current."""
    lines = ["VG g 0 1.0"]
    for index, (width, length) in enumerate(sizes):
        lines += [f"VD{index} d{index} 0 1.8",
                  f"X{index} d{index} g 0 0 {netlist.NATIVE} W={width:g} L={length:g}"]
    lines += [".control", "op"]
    lines += [f"let i{index} = -i(VD{index})" for index in range(len(sizes))]
    lines += [f"print i{index}" for index in range(len(sizes))]
    lines += [".endc"]
    return ngspice.Run(name, "\n".join(lines), tuple(f"i{index}" for index in range(len(sizes))))


def _last_on_grid(edge):
    """The largest size on the grid under an upper edge."""
    return round((math.ceil(edge / design.GRID - 1e-6) - 1) * design.GRID, 4)


def test_native_range_simulates(tmp_path):
    lengths = (design.NVT_MIN_LENGTH, _last_on_grid(design.NVT_MAX_LENGTH))
    widths = (design.NVT_MIN_WIDTH, _last_on_grid(design.NVT_MAX_WIDTH))
    assert (lengths[1], widths[1]) == (0.905, 100.995)
    inside = [(width, length) for width in widths for length in lengths] + [(20.0, 0.5)]
    currents = ngspice.run(_native_run("inside", inside), tmp_path)
    assert all(current > 0 for current in currents.values())

    # One grid step under each lower edge, and each upper edge itself
    step = design.GRID
    outside = [(10.0, design.NVT_MIN_LENGTH - step), (10.0, design.NVT_MAX_LENGTH),
               (design.NVT_MIN_WIDTH - step, 0.5), (design.NVT_MAX_WIDTH, 0.5)]
    for index, size in enumerate(outside):
        name = f"outside{index}"
        with pytest.raises(ngspice.SpiceError):
            ngspice.run(_native_run(name, [size]), tmp_path)
        assert "could not find a valid modelname" in (tmp_path / name / "run.log").read_text()


@pytest.mark.parametrize("width, length", [
    (10.0,    0.5),
    (10.0,    0.505),
    (10.0,    0.905),
    (0.42,    0.5),
    (0.425,   0.5),
    (20.0,    0.5),
    (100.995, 0.5),
    (100.995, 0.905),
    (0.42,    0.905),
])
def test_native_sizes_inside_the_models(write_design, width, length):
    device = design.load(_native(write_design, width, length)).regulator.pass_fet
    assert (device.w, device.l) == (width, length)


@pytest.mark.parametrize("width, length", [
    (10.0,    0.495),
    (10.0,    0.908),
    (10.0,    0.91),
    (0.415,   0.5),
    (101.0,   0.5),
    (101.005, 0.5),
    (10.0,    0.3),
    (200.0,   1.0),
])
def test_native_sizes_outside_the_models(write_design, width, length):
    with pytest.raises(DesignError) as refused:
        design.load(_native(write_design, width, length))
    message = str(refused.value)
    assert "\n" not in message
    assert f"nfet_03v3_nvt W {width:g} um L {length:g} um is outside" in message
    assert "(L from 0.5 um to under 0.908 um, W from 0.42 um to under 101 um)" in message


@pytest.mark.parametrize("width, length, key", [
    (10.0,   0.907, "'l' = 0.907"),
    (10.002, 0.5,   "'w' = 10.002"),
    (20.0,   0.501, "'l' = 0.501"),
])
def test_native_sizes_off_the_grid(write_design, width, length, key):
    with pytest.raises(DesignError, match=f"{key} is not on the 0.005 um grid"):
        design.load(_native(write_design, width, length))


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
