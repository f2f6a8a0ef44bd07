# ==============================================================================
# test_ring_clock.py     Ring-clocked conversion against the digital clock
# ==============================================================================

import dataclasses
import re
import subprocess
import sys

import pytest

from conftest import ROOT

from lysro import adc_design, ngspice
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
    # The ring's second code is read where its own third frame starts, and
    # its run goes on past the digital one's end
    assert "meas tran t_third when v(rst)=0.9 rise=3" in text
    assert "meas tran ring_code find v(code) at=$&t_third" in text
    stops = [float(re.search(r"^\.tran \S+ (\S+)", "\n".join(lines), re.MULTILINE)[1])
             for lines in (ring, digital(4e-9))]
    assert stops[0] == pytest.approx(stops[1] + ring_clock.RING_SLACK * 348 / 261e6, rel=1e-6)
    assert ".options interp" not in text and "wrdata" not in text
    assert "freq_array=[250000000 250000000]" in "\n".join(digital(4e-9))


# ------------------------------------------------------------------------------
# Extracted lysro_rosc
# ------------------------------------------------------------------------------

EXTRACTED_TEXT = """\
* lysro_rosc, extracted by Magic
.subckt lysro_rosc VIN VSS VREF CLK VREG
X1 xring_n2 xring_n1 VREG VREG sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
R1 xring_n1 xring_n1__a_1_2t0 1.5
.ends lysro_rosc
"""


def sized_converter():
    return dataclasses.replace(
        adc_design.load(ROOT / "designs" / "adc8.toml"),
        sizes=AdcSizes(source_w=4.43, capacitor_side=22.215, tail=6, start_clocks=68,
                       frame_clocks=348))


@pytest.fixture
def netlist_files(tmp_path):
    """A build with the schematic cells of the ring and the converter, and
    an extracted lysro_rosc beside it."""
    cells = tmp_path / "build" / "cells"
    cells.mkdir(parents=True)
    for name in (*ring_clock.RING_CELLS, "lysro_adc"):
        (cells / f"{name}.spice").write_text(f"* {name}.spice\n.subckt {name} A B\n.ends\n")
    extracted = tmp_path / "lysro_rosc.spice"
    extracted.write_text(EXTRACTED_TEXT)
    return tmp_path / "build", extracted


def run_check(*arguments):
    return subprocess.run([sys.executable, "-m", "lysro.checks.ring_clock", *arguments],
                          cwd=ROOT, capture_output=True, text=True)


@pytest.mark.parametrize("option", ["--extracted", "--adc"])
def test_missing_netlist_fails(tmp_path, option):
    missing = tmp_path / "lysro_missing.spice"
    result = run_check("designs/adc8.toml", "--build", str(tmp_path), option, str(missing))
    assert result.returncode == 2
    assert result.stdout.startswith("RING CLOCK FAIL:")
    assert f"{missing} is missing" in result.stdout


def test_extracted_deck_replaces_the_schematic_ring(netlist_files, monkeypatch):
    build, extracted = netlist_files
    chosen = ring_clock.netlists(build, "lysro_adc", extracted=extracted)
    assert (chosen.ring_kind, chosen.converter_kind) == ("extracted", "schematic")
    ring, digital = ring_clock.runs(sized_converter(), 0.4e6, 0.3, chosen)

    monkeypatch.setattr(ngspice, "models", lambda corner: [])
    text = ngspice.deck(ring)
    assert f".include {extracted.resolve()}" in text
    assert f".include {(build / 'cells' / 'lysro_adc.spice').resolve()}" in text
    for name in ("lysro_inv", "lysro_ring7", "lysro_ldo"):
        assert name not in text
    assert str((build / "cells" / "lysro_rosc.spice").resolve()) not in text
    assert ".ic v(xosc.xring_n1)=0" in text and "xring.n1" not in text
    assert ".options klu" in text
    assert ngspice.deck(digital(4e-9)).count(".include") == 1


def test_schematic_deck_keeps_the_ring_cells(netlist_files, monkeypatch):
    build, _ = netlist_files
    chosen = ring_clock.netlists(build, "lysro_adc")
    assert (chosen.ring_kind, chosen.converter_kind) == ("schematic", "schematic")
    ring, _ = ring_clock.runs(sized_converter(), 0.4e6, 0.3, chosen)
    monkeypatch.setattr(ngspice, "models", lambda corner: [])
    text = ngspice.deck(ring)
    for name in (*ring_clock.RING_CELLS, "lysro_adc"):
        assert f".include {(build / 'cells' / f'{name}.spice').resolve()}" in text
    assert ".ic v(xosc.xring.n1)=0" in text and ".options klu" not in text


def test_extracted_converter_is_named_as_such(netlist_files):
    build, extracted = netlist_files
    adc = extracted.parent / "lysro_adc.spice"
    adc.write_text("* lysro_adc, extracted by Magic\n.subckt lysro_adc VDD VSS AIN RST OUT\n"
                   ".ends lysro_adc\n")
    chosen = ring_clock.netlists(build, "lysro_adc", converter=adc)
    assert (chosen.ring_kind, chosen.converter_kind) == ("schematic", "extracted")
    assert chosen.converter == adc


@pytest.mark.parametrize("text, reason", [
    (EXTRACTED_TEXT.replace("lysro_rosc VIN", "lysro_ring VIN"), "holds no .subckt lysro_rosc"),
    (EXTRACTED_TEXT.replace("xring_n1", "xring_n9"), "has no node xring_n1"),
    ("* lysro_rosc.spice\n" + EXTRACTED_TEXT.split("\n", 1)[1], "does not begin as signoff"),
    ("\x00\xff garbled\n", "holds no .subckt lysro_rosc"),
])
def test_garbled_extracted_netlist_fails(netlist_files, text, reason):
    build, extracted = netlist_files
    extracted.write_text(text)
    with pytest.raises(ring_clock.RingClockError, match=reason):
        ring_clock.netlists(build, "lysro_adc", extracted=extracted)


def test_converter_without_its_subcircuit_fails(netlist_files):
    build, extracted = netlist_files
    with pytest.raises(ring_clock.RingClockError, match="holds no .subckt lysro_adc"):
        ring_clock.netlists(build, "lysro_adc", extracted=extracted, converter=extracted)
