# ==============================================================================
# test_ring_clock.py     Ring-clocked conversion against the digital clock
# ==============================================================================

import dataclasses
import subprocess
import sys

import pytest

from conftest import ROOT

from lysro import adc_design
from lysro.adc_design import AdcSizes
from lysro.checks import ring_clock


@pytest.mark.parametrize("ring, digital, apart", [
    (196.0, 196.0, 0), (196.0, 197.0, 1), (197.0, 196.0, 1), (196.0, 198.0, 2),
    (198.0, 196.0, 2), (195.999, 196.0, 0),
])
def test_difference_in_both_orders(ring, digital, apart):
    assert ring_clock.difference(ring, digital) == apart
    assert (apart <= ring_clock.TOLERANCE) == (apart < 2)


@pytest.mark.parametrize("ring, digital", [(196.5, 196.0), (196.0, 12.3)])
def test_code_that_is_no_whole_number_fails(ring, digital):
    with pytest.raises(ring_clock.RingClockError, match="not a whole number"):
        ring_clock.difference(ring, digital)


def test_unbuilt_cells_fail(tmp_path):
    result = subprocess.run([sys.executable, "-m", "lysro.checks.ring_clock",
                             "designs/adc8.toml", "--build", str(tmp_path)], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 2
    assert result.stdout.startswith("RING CLOCK FAIL:")
    assert "sizes.json is missing" in result.stdout


def test_ring_deck_measures_from_the_second_release():
    converter = dataclasses.replace(
        adc_design.load(ROOT / "designs" / "adc8.toml"),
        sizes=AdcSizes(source_w=4.43, capacitor_side=22.215, tail=6, start_clocks=68,
                       frame_clocks=348))
    ring, digital = ring_clock.decks(converter, 0.4e6, 0.3)
    text = "\n".join(ring)
    assert "Xosc  VIN VSS VREF RCLK VREG lysro_rosc" in text
    assert "aring [%v(RCLK)] [clk] slicer" in text
    assert "aclk" not in text
    assert "meas tran t_release when v(rst)=0.9 fall=2" in text
    assert ".options interp" not in text and "wrdata" not in text
    assert "freq_array=[250000000 250000000]" in "\n".join(digital(4e-9))
