# ==============================================================================
# test_adc_layout.py     Converter placer and its plate-cut fault
# ==============================================================================

import dataclasses
import shutil
import subprocess
import sys

import klayout.db as db
import pytest

from conftest import ROOT, drawn_twice
from test_adc import ADC_DESIGN, SIZES, SLOPE_TOLERANCE, _cell_transient
from test_startup import pending_keys

from lysro import adc_design, adc_netlist, adc_sizer
from lysro.layout import adc, layers, mim
from lysro.layout.router import RouteError

PATCH = ROOT / "tests" / "faults" / "ramp_plate_cut.patch"

# Fingers drawn for the sizes above, dummies included
COMPARATOR_FINGERS = SIZES.tail + 6 + SIZES.tail // 2 + 1 + 6 + 2 + 1

SPREAD_MISS = "lysro:miss:adc_delay_spread"

# Magic's overlap capacitance of met4 over met3 in the kit's tech file, aF/um2
MET4_MET3 = 84.03
BIAS_FINGERS = 2 + 4 + 2 + 1 + 1 + 2 + 1 + 1 + 1 + 1


def _converter(**changes):
    return dataclasses.replace(adc_design.load(ADC_DESIGN),
                               sizes=dataclasses.replace(SIZES, **changes))


@pytest.fixture(scope="module")
def drawn():
    return adc.draw(_converter())


def _region(cell, pair):
    return db.Region(cell.begin_shapes_rec(cell.layout().layer(*pair))).merged()


def _gates(cell):
    return (_region(cell, layers.POLY) & _region(cell, layers.DIFF)).merged()


def _ring_hole(cell):
    rings = [polygon for polygon in _region(cell, layers.TAP).each() if polygon.holes() == 1]
    assert len(rings) == 1
    return db.Region(rings[0]).holes()


def _um(value):
    return round(value * layers.DBU, 3)


# ------------------------------------------------------------------------------
# Drawn cell
# ------------------------------------------------------------------------------

def test_cell_at_origin_with_its_ports(drawn):
    _, cell = drawn
    assert cell.name == "lysro_adc"
    assert cell.bbox().left == 0 and cell.bbox().bottom == 0
    index = cell.layout().layer(*layers.MET3_LABEL)
    labels = sorted(shape.text_string for shape in cell.shapes(index).each() if shape.is_text())
    assert labels == sorted(name for name, _, _ in adc_netlist.PORTS)


def test_guard_ring_holds_the_comparator_only(drawn):
    _, cell = drawn
    gates = _gates(cell)
    hole = _ring_hole(cell)
    assert (gates & hole).count() == COMPARATOR_FINGERS
    assert (gates - hole).count() == BIAS_FINGERS


def test_tail_fingers_follow_the_sizes():
    _, cell = adc.draw(_converter(tail=SIZES.tail + 2))
    assert (_gates(cell) & _ring_hole(cell)).count() == COMPARATOR_FINGERS + 2 + 1


def test_ramp_capacitor_units_and_side(drawn):
    _, cell = drawn
    plates = list(_region(cell, layers.CAPM).each())
    assert len(plates) == 2
    for plate in plates:
        box = plate.bbox()
        assert (_um(box.width()), _um(box.height())) == (SIZES.capacitor_side,) * 2


def test_reset_switch_is_the_device_nearest_the_capacitor(drawn):
    _, cell = drawn
    capacitor = _region(cell, layers.CAPM).bbox()
    gates = sorted(_gates(cell).each(), key=lambda gate: capacitor.left - gate.bbox().right)
    nearest = gates[0].bbox()
    reset = adc_design.load(ADC_DESIGN).ramp.reset
    assert (_um(nearest.width()), _um(nearest.height())) == (reset.l, reset.w)
    assert _um(capacitor.left - nearest.right) < 5.0


def test_unsized_converter_is_refused():
    with pytest.raises(ValueError, match="not sized"):
        adc.draw(adc_design.load(ADC_DESIGN))


def test_same_design_same_gds(tmp_path):
    first, second = drawn_twice(lambda: adc.draw(_converter()), tmp_path)
    assert first == second


# ------------------------------------------------------------------------------
# Plate-cut fault
# ------------------------------------------------------------------------------

# The merged met4 that holds the top plates reaches the RAMP trunk at the
# cell's left edge, unless the strap from the plate's tab is left out
PROBE = """
import dataclasses, sys
sys.path.insert(0, {root!r})
import klayout.db as db
from lysro import adc_design
from lysro.adc_design import AdcSizes
from lysro.layout import adc, layers
converter = adc_design.load("designs/adc8.toml")
layout, cell = adc.draw(dataclasses.replace(converter, sizes={sizes!r}))
region = lambda pair: db.Region(cell.begin_shapes_rec(cell.layout().layer(*pair))).merged()
capacitor = region(layers.CAPM).bbox()
sheet = [p for p in region(layers.MET4).each() if p.bbox().overlaps(capacitor)]
print(min(p.bbox().left for p in sheet) < capacitor.left - 10000)
"""


def _plate_reaches_trunk(root):
    probe = PROBE.format(root=str(root), sizes=SIZES)
    result = subprocess.run([sys.executable, "-c", probe], cwd=root, capture_output=True,
                            text=True)
    assert result.returncode == 0, result.stderr
    return result.stdout.split()[-1] == "True"


def test_plate_cut_patch_leaves_the_top_plate_floating(tmp_path):
    assert PATCH.read_text().startswith("This is a deliberate test bug.")
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "lysro", copy / "lysro",
                    ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copytree(ROOT / "designs", copy / "designs")
    subprocess.run(["patch", "-p1", "--quiet", "-i", str(PATCH)], cwd=copy, check=True)

    assert _plate_reaches_trunk(ROOT)
    assert not _plate_reaches_trunk(copy)


# ------------------------------------------------------------------------------
# Tracks and trunks
# ------------------------------------------------------------------------------

def test_channel_puts_quiet_nets_low_and_switching_nets_high():
    order = adc.channel_order(["VDD", "O2", "PB", "O1", "OUT", "AIN", "VSS", "RST"])
    assert order == ["O1", "AIN", "PB", "VDD", "VSS", "O2", "OUT", "RST"]
    assert adc.channel_order(["OUT", "NB", "RAMP"]) == ["RAMP", "NB", "OUT"]


def test_trunks_keep_switching_nets_from_quiet_ones():
    order = adc.TRUNK_ORDER
    assert "TAIL" not in order      # TAIL stays in its row's channel
    for quiet in (net for net in adc.QUIET if net in order):
        for switching in adc.SWITCHING:
            assert abs(order.index(quiet) - order.index(switching)) > 1, (quiet, switching)
    assert adc.trunk_order(["O2", "VDD", "O1"]) == ["VDD", "O1", "O2"]


def test_trunk_of_an_unplaced_net_is_refused():
    with pytest.raises(RouteError, match="no trunk place is given for XQ"):
        adc.trunk_order(["VDD", "XQ"])


# ------------------------------------------------------------------------------
# Wiring of the design file against the extraction
# ------------------------------------------------------------------------------

CONFIG = """include = "signoff/adc.limits.toml"
[library]
cells     = ["lysro_adc"]
layout    = "{folder}/{{cell}}.gds"
schematic = "{folder}/{{cell}}.spice"
[[cell]]
name  = "lysro_adc"
ports = "VDD VSS AIN RST OUT"
"""


@pytest.fixture(scope="module")
def extraction(tmp_path_factory):
    """The drawn cell of the design's sizes, extracted by signoff extract."""
    assert shutil.which("signoff"), "signoff is not on PATH"
    folder = tmp_path_factory.mktemp("adc_extract")
    converter = _converter()
    layout, _ = adc.draw(converter)
    layout.write(str(folder / "lysro_adc.gds"))
    (folder / "lysro_adc.spice").write_text("\n".join(adc_netlist.cell_lines(converter)))
    (folder / "config.toml").write_text(CONFIG.format(folder=folder))
    result = subprocess.run(["signoff", "extract", str(folder / "config.toml"), "lysro_adc",
                             "--to", str(folder / "out")], cwd=ROOT, capture_output=True,
                            text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    return folder / "out" / "lysro_adc.spice"


@pytest.fixture(scope="module")
def extracted(extraction):
    """Wiring capacitors of the extracted cell as {frozenset of two nets: F}."""
    pairs = {}
    for line in extraction.read_text().splitlines():
        if line.startswith("Cw"):
            words = line.split()
            key = frozenset(word.upper() for word in words[1:3])
            pairs[key] = pairs.get(key, 0.0) + float(words[3])
    assert pairs, "the extracted netlist holds no wiring capacitor"
    return pairs


def _total(pairs, net):
    return sum(value for key, value in pairs.items() if net in key)


def test_wiring_entries_hold_the_extraction(extracted):
    wiring = adc_design.load(ADC_DESIGN).wiring
    # The ramp's entry sets the slope, so it must be close
    assert _total(extracted, "RAMP") == pytest.approx(wiring.ramp_ff * 1e-15, rel=0.03)
    # The comparator's entries bound the drawn wiring from above and are not
    # far over it
    for net, value in wiring.nets().items():
        assert 0.6 * value < _total(extracted, net) <= value, net


def test_ramp_wiring_against_the_plate_sheet(extracted):
    # Hand figure: the met4 sheet over the two top plates, at Magic's met4 to
    # met3 overlap, is a lower bound of the extracted VSS to ramp capacitance
    side = SIZES.capacitor_side
    sheet = side * (2 * side + mim.UNIT_SPACE) * MET4_MET3 * 1e-18
    assert sheet == pytest.approx(85.7e-15, rel=0.01)
    assert sheet <= extracted[frozenset(("VSS", "RAMP"))] <= 1.3 * sheet



# ------------------------------------------------------------------------------
# Extracted cell against the sizer
# ------------------------------------------------------------------------------

def test_extracted_cell_against_the_sizer(adc_sized, extraction, tmp_path):
    """The extracted cell's ramp rises at the sizer's slope, which takes the
    wiring, within the tolerance of the schematic's test. Its comparator's
    delay must vary by under half a clock over the range, the sizer's rule;
    where it does not, the miss stays listed."""
    build, record, _ = adc_sized
    predicted = record["predicted"]
    assert record["sizes"] == dataclasses.asdict(SIZES)
    levels = predicted["levels_v"]
    converter = _converter()
    measured = _cell_transient(converter, levels["low"], levels["top"], tmp_path, extraction)
    assert measured["slope"] * 1e-6 == pytest.approx(predicted["slope_v_us"],
                                                     rel=SLOPE_TOLERANCE)
    spread = measured["delay_top"] - measured["delay_low"]
    print(f"extracted delay {measured['delay_low'] * 1e9:.2f} to "
          f"{measured['delay_top'] * 1e9:.2f} ns, spread {spread * 1e9:.2f} ns")
    if adc_sizer.spread_fits(spread, converter.target.period):
        assert SPREAD_MISS not in pending_keys(), f"the spread fits, so {SPREAD_MISS} must go"
    else:
        assert SPREAD_MISS in pending_keys(), (f"the extracted delay varies by "
                                               f"{spread * 1e9:.2f} ns and {SPREAD_MISS} is "
                                               "not listed")
