# ==============================================================================
# test_mos_block.py      Transistor and tap blocks, and the nvt proof cell
# ==============================================================================

import klayout.db as db
import pytest

from conftest import DEFAULT_DESIGN
from lysro import design
from lysro.layout import block, layers, mos, proof_nvt, rules
from lysro.layout.block import BlockError

LVT = ("nfet_01v8_lvt", "pfet_01v8_lvt")
KINDS = tuple(mos.KINDS)


def _layout():
    layout = db.Layout()
    layout.dbu = layers.DBU
    return layout


def _block(kind="nfet_01v8_lvt", width=1.0, length=0.5, columns=("D", "S", "D"), gates="G",
           **options):
    layout = _layout()
    return layout, mos.block(layout, "test_block", kind, width, length, list(columns), gates,
                             **options)


def _refused(**arguments):
    layout = _layout()
    values = dict(kind="nfet_01v8_lvt", width=1.0, length=0.5, columns=["D", "S", "D"],
                  gates="G")
    values.update(arguments)
    with pytest.raises(BlockError) as error:
        mos.block(layout, "test_block", values["kind"], values["width"], values["length"],
                  values["columns"], values["gates"], **values.get("options", {}))
    assert layout.cells() == 0
    return str(error.value)


def _region(cell, pair):
    return db.Region(cell.begin_shapes_rec(cell.layout().layer(*pair))).merged()


def _um(box):
    return tuple(round(value * layers.DBU, 4) for value in
                 (box.left, box.bottom, box.right, box.top))


# ------------------------------------------------------------------------------
# Limits of block
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("kind", KINDS)
def test_width_limit(kind):
    length = mos.KINDS[kind].minimum_length
    assert "difftap.2" in _refused(kind=kind, width=0.415, length=length)
    _block(kind, width=rules.MOS_WIDTH, length=length)


@pytest.mark.parametrize("kind", LVT)
def test_lvt_length_limit(kind):
    assert "0.35 um minimum" in _refused(kind=kind, length=0.345)
    _block(kind, length=rules.LVT_LENGTH)


def test_nvt_length_limit():
    assert "0.5 um minimum" in _refused(kind="nfet_03v3_nvt", length=0.495)
    _block("nfet_03v3_nvt", length=rules.HV_LENGTH)


def test_column_count_limit():
    assert "two or more" in _refused(columns=["D"])
    assert "two or more" in _refused(columns=[])
    _, two = _block(columns=["D", "S"])
    assert [pin.net for pin in two.pins] == ["D", "S", "G"]


@pytest.mark.parametrize("gates", [["A"], ["A", "B", "C"], []])
def test_gate_list_of_the_wrong_length(gates):
    assert "gate nets given for 2 finger(s)" in _refused(length=1.0, gates=gates)


def test_split_gate_length_limit():
    shortest = mos.shortest_split_length()
    assert shortest == 0.58
    columns = ["D1", "TAIL", "O1", "TAIL", "D1"]
    gates = ["FB", "VF", "VF", "FB"]
    assert "does not fit" in _refused(kind="pfet_01v8_lvt", length=0.575, columns=columns,
                                      gates=gates)
    assert "does not fit" in _refused(kind="pfet_01v8_lvt", length=0.5, columns=columns,
                                      gates=gates)
    for length in (shortest, 1.0):
        _block("pfet_01v8_lvt", width=1.0, length=length, columns=columns, gates=gates)


def test_unknown_kind():
    assert "unknown transistor kind 'nokit'" in _refused(kind="nokit")
    assert "unknown transistor kind" in _refused(kind=None)


@pytest.mark.parametrize("arguments", [
    {"width": "abc"},
    {"width": None},
    {"width": True},
    {"length": "0.5"},
    {"width": 1.002},
    {"length": 0.5004},
    {"columns": "D S D"},
    {"columns": None},
    {"columns": ["D", "", "D"]},
    {"columns": ["D", None, "D"]},
    {"columns": ["D", " S", "D"]},
    {"gates": None},
    {"gates": ""},
    {"gates": ["G", 3]},
    {"options": {"height": "tall"}},
    {"options": {"height": 1.0}},
])
def test_garbled_input(arguments):
    _refused(**arguments)


def test_cell_name_taken_or_missing():
    layout = _layout()
    mos.block(layout, "taken", "nfet_01v8_lvt", 1.0, 0.5, ["D", "S"], "G")
    with pytest.raises(BlockError, match="already holds"):
        mos.block(layout, "taken", "nfet_01v8_lvt", 1.0, 0.5, ["D", "S"], "G")
    with pytest.raises(BlockError, match="cell name"):
        mos.block(layout, "", "nfet_01v8_lvt", 1.0, 0.5, ["D", "S"], "G")
    assert layout.cells() == 1


def test_height_stretches_the_box():
    _, natural = _block()
    _, tall = _block(height=natural.height + 1.0)
    assert tall.height == round(natural.height + 1.0, 4)
    assert _um(_region(tall.cell, layers.LVTN).bbox()) == (0, 0, tall.width, tall.height)
    assert "under the" in _refused(options={"height": natural.height - 0.005})


# ------------------------------------------------------------------------------
# Drawn blocks
# ------------------------------------------------------------------------------

CASES = [
    ("nfet_01v8_lvt", 4.0, 1.0, ["D", "S", "D"], "G"),
    ("nfet_01v8_lvt", 0.42, 0.35, ["VSS", "VSS"], "VSS"),
    ("pfet_01v8_lvt", 8.0, 0.5, ["S", "D", "S"], "G"),
    ("pfet_01v8_lvt", 1.0, 1.0, ["D1", "TAIL", "O1", "TAIL", "D1"], ["FB", "VF", "VF", "FB"]),
    ("nfet_03v3_nvt", 10.0, 0.5, ["S", "D", "S"], "G"),
    ("nfet_03v3_nvt", 0.42, 0.6, ["D", "S", "D"], ["A", "B"]),
]


@pytest.mark.parametrize("kind, width, length, columns, gates", CASES)
def test_blocks_meet_the_contract(kind, width, length, columns, gates):
    _, drawn = _block(kind, width, length, columns, gates)
    assert block.check(drawn) is drawn
    cell = drawn.cell
    assert _um(cell.bbox()) == (0, 0, drawn.width, drawn.height)
    for pair in (layers.MET2, layers.VIA1):
        assert _region(cell, pair).is_empty()

    # Conductors keep their insets from the box edge
    box = db.Box(0, 0, round(drawn.width / layers.DBU), round(drawn.height / layers.DBU))
    for pair, inset in ((layers.DIFF, block.EDGE_DIFF), (layers.POLY, block.EDGE_POLY),
                        (layers.LI, block.EDGE_LI), (layers.MET1, block.EDGE_MET1)):
        inner = box.enlarged(-round(inset / layers.DBU), -round(inset / layers.DBU))
        assert (_region(cell, pair) - db.Region(inner)).is_empty(), pair

    # Wells and markers over the whole box
    for pair in mos.KINDS[kind].layers:
        assert (_region(cell, pair) ^ db.Region(box)).is_empty(), pair


@pytest.mark.parametrize("kind, width, length, columns, gates", CASES)
def test_pins_stand_on_the_columns(kind, width, length, columns, gates):
    _, drawn = _block(kind, width, length, columns, gates)
    scratch = _layout()
    device = mos.draw(mos.new(scratch, "scratch"), block.EDGE_DIFF, mos.DIFF_BOTTOM, width,
                      length, len(columns) - 1)
    split = not isinstance(gates, str)
    gate_pins = [pin for pin in drawn.pins if pin.y0 > device.top]
    column_pins = [pin for pin in drawn.pins if pin.y0 <= device.top]

    assert [pin.net for pin in column_pins] == columns
    assert [pin.center for pin in column_pins] == device.columns
    for pin, (_, strip_top) in zip(column_pins, device.contacts):
        assert pin.y0 < strip_top < pin.y1

    if split:
        assert [pin.net for pin in gate_pins] == gates
        centres = [round((left + right) / 2, 3) for left, right in device.gates]
        assert [round(pin.center, 3) for pin in gate_pins] == centres
    else:
        assert [pin.net for pin in gate_pins] == [gates]
        assert gate_pins[0].x0 > device.right


def test_gate_count_and_size():
    _, drawn = _block("nfet_03v3_nvt", 10.0, 0.5, ["S", "D", "S"], "G")
    gates = (_region(drawn.cell, layers.POLY) & _region(drawn.cell, layers.DIFF)).each()
    assert sorted(gate.bbox().width() for gate in gates) == [500, 500]


def test_pfet_psdm_stays_off_the_gate_pads():
    _, drawn = _block("pfet_01v8_lvt", 1.0, 1.0, ["D1", "TAIL", "O1", "TAIL", "D1"],
                      ["FB", "VF", "VF", "FB"])
    cell = drawn.cell
    poly_licons = _region(cell, layers.LICON) & _region(cell, layers.POLY)
    assert poly_licons.count() == 4
    psdm = _region(cell, layers.PSDM)
    assert (psdm & poly_licons.sized(round(rules.PSDM_POLY_LICON / layers.DBU))).is_empty()
    assert (_region(cell, layers.DIFF) - psdm).is_empty()


def test_edge_insets_meet_the_thick_oxide_rules():
    assert block.EDGE_DIFF >= rules.HVI_ENCL_DIFF
    assert 2 * block.EDGE_DIFF >= rules.HV_NDIFF_PTAP
    assert 2 * block.EDGE_DIFF >= rules.HV_DIFF_SPACE
    assert mos.TAP_WIDTH >= rules.HVI_WIDTH


def test_check_finds_met1_over_a_stub():
    _, drawn = _block()
    pin = drawn.pins[0]
    drawn.canvas.rect(layers.MET1, pin.x0, drawn.height - 0.2, pin.x1, drawn.height - 0.08)
    with pytest.raises(BlockError, match="over the stub"):
        block.check(drawn)


def test_check_finds_a_shape_outside_the_box():
    _, drawn = _block()
    drawn.canvas.rect(layers.LI, drawn.width - 0.1, 0.3, drawn.width + 0.1, 0.6)
    with pytest.raises(BlockError, match="outside"):
        block.check(drawn)


# ------------------------------------------------------------------------------
# Tap blocks
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("kind", tuple(mos.TAP_KINDS))
def test_tap_height_limit(kind):
    layout = _layout()
    with pytest.raises(BlockError, match="under the 0.84 um"):
        mos.tap_block(layout, "tap", kind, 0.835, "VSS")
    assert layout.cells() == 0
    tap = mos.tap_block(layout, "tap", kind, mos.TAP_HEIGHT, "VSS")
    assert block.check(tap) is tap


@pytest.mark.parametrize("kind", tuple(mos.TAP_KINDS))
def test_tap_blocks(kind):
    layout = _layout()
    tap = mos.tap_block(layout, "tap", kind, 5.0, "VDD")
    assert (tap.width, tap.height) == (mos.TAP_WIDTH, 5.0)
    assert [pin.net for pin in tap.pins] == ["VDD"]
    assert tap.pins[0].center == round(tap.width / 2, 4)
    assert tap.pins[0].y1 > 4.5
    box = db.Region(db.Box(0, 0, round(tap.width / layers.DBU), 5000))
    for pair in mos.TAP_KINDS[kind]:
        assert (_region(tap.cell, pair) ^ box).is_empty(), pair
    strip = _region(tap.cell, layers.TAP)
    assert _um(strip.bbox())[1::2] == (block.EDGE_DIFF, 5.0 - block.EDGE_DIFF)
    assert (_region(tap.cell, layers.LICON) - strip).is_empty()


@pytest.mark.parametrize("kind, height, net, message", [
    ("nokit", 2.0, "VSS", "unknown tap kind"),
    (None, 2.0, "VSS", "unknown tap kind"),
    ("ptap", "tall", "VSS", "must be a number"),
    ("ptap", None, "VSS", "must be a number"),
    ("ptap", 2.0025, "VSS", "off the"),
    ("ptap", 2.0, "", "net name"),
    ("ptap", 2.0, None, "net name"),
])
def test_tap_garbled_input(kind, height, net, message):
    layout = _layout()
    with pytest.raises(BlockError, match=message):
        mos.tap_block(layout, "tap", kind, height, net)
    assert layout.cells() == 0


# ------------------------------------------------------------------------------
# Proof cell
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def proof():
    loaded = design.load(DEFAULT_DESIGN)
    layout, cell = proof_nvt.draw_proof(loaded)
    return loaded, layout, cell


def test_proof_devices(proof):
    loaded, layout, cell = proof
    device = loaded.regulator.pass_fet
    gates = _region(cell, layers.POLY) & _region(cell, layers.DIFF)
    sizes = sorted((round(box.width() * layers.DBU, 4), round(box.height() * layers.DBU, 4))
                   for box in (gate.bbox() for gate in gates.each()))
    assert sizes == [(device.l, device.w)] * 2

    # Every gate is native: thick oxide, lvtn and the native marker over it
    for pair in (layers.HVI, layers.LVTN, layers.LVID, layers.NSDM):
        assert (gates - _region(cell, pair)).is_empty(), pair


def test_proof_ports(proof):
    _, layout, cell = proof
    labels = sorted(shape.text_string for shape in
                    cell.shapes(layout.layer(*layers.MET1_LABEL)).each() if shape.is_text())
    assert labels == sorted(proof_nvt.PORTS)
    assert not _region(cell, layers.MET1_PIN).is_empty()
