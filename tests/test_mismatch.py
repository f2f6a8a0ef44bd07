# ==============================================================================
# test_mismatch.py       VREG mismatch budget and the kit's terms
# ==============================================================================

import math
import shutil

import pytest

from lysro import mismatch, ngspice
from lysro.checks.mismatch import MismatchCheckError, compare, parts

KIT_FOLDER = ngspice.library().parent / "continuous"
KIT = mismatch.Kit(pfet_lvt=10.89e-3, nfet_lvt=5.456e-3, xhigh_po=4.64e-2)


# ------------------------------------------------------------------------------
# Kit terms
# ------------------------------------------------------------------------------

def test_read_kit_gives_the_model_files_values():
    kit = mismatch.read_kit(KIT_FOLDER)
    assert kit.pfet_lvt == pytest.approx(1.089e-2)
    assert kit.nfet_lvt == pytest.approx(5.456e-3)
    assert kit.xhigh_po == pytest.approx(4.64e-2)


@pytest.fixture
def kit_copy(tmp_path):
    """The three model files that read_kit opens, copied to edit."""
    for name in ("models_global.spice", "models_fet.spice", "models_resistors.spice"):
        shutil.copy(KIT_FOLDER / name, tmp_path / name)
    return tmp_path


def _edit(folder, name, old, new):
    path = folder / name
    text = path.read_text()
    assert old in text, old
    path.write_text(text.replace(old, new))


@pytest.mark.parametrize("old, new, message", [
    ("+ sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt = 1.089e-02", "+ sw_mm_other = 1.089e-02",
     "pfet_01v8_lvt is missing"),
    ("+ sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt = 5.456e-03",
     "+ sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt = 5.456e-0x", "is not a number"),
    ("+ sw_mm_sky130_fd_pr__res_xhigh_po = 4.640e-02",
     "+ sw_mm_sky130_fd_pr__res_xhigh_po = 0.0", "must be positive"),
    ("+ sw_mm_sky130_fd_pr__res_xhigh_po = 4.640e-02",
     "+ sw_mm_sky130_fd_pr__res_xhigh_po = 4.640e-02\n+ sw_mm_sky130_fd_pr__res_xhigh_po = 1e-2",
     "given twice"),
])
def test_garbled_global_parameter_fails(kit_copy, old, new, message):
    _edit(kit_copy, "models_global.spice", old, new)
    with pytest.raises(mismatch.MismatchError, match=message):
        mismatch.read_kit(kit_copy)


def test_model_without_the_area_law_fails(kit_copy):
    _edit(kit_copy, "models_resistors.spice",
          "sw_mm_sky130_fd_pr__res_xhigh_po*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)"
          "/sqrt(w*l*mult)",
          "sw_mm_sky130_fd_pr__res_xhigh_po*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)"
          "/sqrt(w*mult)")
    with pytest.raises(mismatch.MismatchError, match="1 / sqrt"):
        mismatch.read_kit(kit_copy)


def test_missing_model_file_fails(kit_copy):
    (kit_copy / "models_global.spice").unlink()
    with pytest.raises(mismatch.MismatchError, match="cannot be read"):
        mismatch.read_kit(kit_copy)


# ------------------------------------------------------------------------------
# Parts against hand figures
# ------------------------------------------------------------------------------

def test_parts_of_the_first_design_against_hand_figures():
    """Pair W 2 L 1 and divider units W 0.35 L 2.75, 2 over 3: the pair alone
    gives sqrt(2) 10.89 / sqrt(2) = 10.89 mV, and the divider 0.4 x 4.64 %
    / sqrt(0.9625) x sqrt(1/2 + 1/3) = 1.727 % of VREG."""
    assert mismatch.pair_offset(KIT, 2.0, 1.0) == pytest.approx(10.89e-3, rel=1e-6)
    assert mismatch.divider_sigma(KIT, 0.35, 2.75, 2, 3) == pytest.approx(0.01727, rel=1e-3)
    assert mismatch.mirror_offset(KIT, 4.0, 0.5, 2.0) == pytest.approx(
        2 * 5.456e-3, rel=1e-6)


def test_divider_area_inverts_its_sigma():
    area = mismatch.divider_area(KIT, 0.004, 2, 3)
    side = math.sqrt(area)
    assert mismatch.divider_sigma(KIT, side, side, 2, 3) == pytest.approx(0.004, rel=1e-9)


def test_offset_areas_meet_the_offset_with_the_least_area():
    pair, mirror = mismatch.offset_areas(KIT, 5e-3, 1.7)
    total = math.hypot(mismatch.pair_offset(KIT, pair, 1.0),
                       mismatch.mirror_offset(KIT, mirror, 1.0, 1.7))
    assert total == pytest.approx(5e-3, rel=1e-9)
    for shift in (0.9, 1.1):
        other_pair = pair * shift
        left = 5e-3 ** 2 - mismatch.pair_offset(KIT, other_pair, 1.0) ** 2
        other_mirror = (math.sqrt(2) * KIT.nfet_lvt * 1.7) ** 2 / left
        assert other_pair + other_mirror > pair + mirror


# ------------------------------------------------------------------------------
# Budget
# ------------------------------------------------------------------------------

def test_budget_just_met():
    found = mismatch.Parts(pair=6e-3, mirror=5e-3, divider=math.sqrt(9.99e-3 ** 2 - 61e-6))
    assert mismatch.check(found, 10e-3) is found


def test_budget_just_missed():
    found = mismatch.Parts(pair=6e-3, mirror=5e-3, divider=math.sqrt(10.01e-3 ** 2 - 61e-6))
    with pytest.raises(mismatch.MismatchError, match="exceeds the budget of 10.00 mV"):
        mismatch.check(found, 10e-3)


@pytest.mark.parametrize("offset, divider, largest", [(9e-3, 5e-3, "pair"),
                                                      (5e-3, 9e-3, "divider")])
def test_larger_part_is_named_in_both_orders(offset, divider, largest):
    found = mismatch.Parts(pair=offset, mirror=1e-3, divider=divider)
    assert found.largest == largest
    with pytest.raises(mismatch.MismatchError, match=f"the {largest} is the largest part"):
        mismatch.check(found, 10e-3)


def test_zero_budget_fails():
    with pytest.raises(mismatch.MismatchError, match="must be positive"):
        mismatch.check(mismatch.Parts(1e-3, 1e-3, 1e-3), 0.0)


# ------------------------------------------------------------------------------
# Monte Carlo comparison
# ------------------------------------------------------------------------------

def _values(sigma, count=60):
    """count values of sample sigma exactly sigma about 1.0 V."""
    half = count // 2
    spread = sigma * math.sqrt((count - 1) / count)
    return [1.0 + spread] * half + [1.0 - spread] * half


@pytest.mark.parametrize("ratio, passes", [(1.39, True), (1.41, False),
                                           (1 / 1.39, True), (1 / 1.41, False)])
def test_comparison_just_inside_and_outside(ratio, passes):
    values = _values(10e-3 * ratio)
    if passes:
        assert compare(10e-3, values)[1] == pytest.approx(ratio, rel=1e-6)
    else:
        with pytest.raises(MismatchCheckError, match="outside"):
            compare(10e-3, values)


@pytest.mark.parametrize("values", [_values(10e-3)[:-1], _values(10e-3)[:-1] + ["1.0"],
                                    _values(10e-3)[:-1] + [math.nan]])
def test_comparison_refuses_a_short_or_garbled_list(values):
    with pytest.raises(MismatchCheckError):
        compare(10e-3, values)


# ------------------------------------------------------------------------------
# Offset and divider parts of a Monte Carlo run
# ------------------------------------------------------------------------------

# Offsets 1, 2 and 3 mV have a sigma of 1 mV, ratios 0.58, 0.60 and 0.62 a
# sigma of 0.02 about 0.6, and VREG averages 1.0 V
VALUES  = [0.99, 1.0, 1.01]
OFFSETS = [1e-3, 2e-3, 3e-3]
RATIOS  = [0.58, 0.60, 0.62]


def test_parts_against_hand_figures():
    offset, divider = parts(VALUES, OFFSETS, RATIOS)
    assert offset == pytest.approx(1e-3 / 0.6, rel=1e-9)
    assert divider == pytest.approx(1.0 * 0.02 / 0.6, rel=1e-9)


@pytest.mark.parametrize("values, offsets, ratios, message", [
    (VALUES, OFFSETS[:2], RATIOS, "differ in count"),
    (VALUES, OFFSETS, RATIOS + [0.6], "differ in count"),
    (VALUES[:1], OFFSETS[:1], RATIOS[:1], "too few for a sigma"),
    (VALUES, OFFSETS, [], "too few for a sigma"),
    (VALUES[:2] + [math.nan], OFFSETS, RATIOS, "is not a number"),
    (VALUES, OFFSETS[:2] + [math.inf], RATIOS, "is not a number"),
    (VALUES, OFFSETS, RATIOS[:2] + ["0.62"], "is not a number"),
    (VALUES, OFFSETS[:2] + [True], RATIOS, "is not a number"),
    (VALUES, OFFSETS, [-0.58, -0.60, -0.62], "must be positive"),
])
def test_parts_refuse_a_short_or_garbled_list(values, offsets, ratios, message):
    with pytest.raises(MismatchCheckError, match=message):
        parts(values, offsets, ratios)
