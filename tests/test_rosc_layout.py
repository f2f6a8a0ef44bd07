# ==============================================================================
# test_rosc_layout.py    Top assembler of lysro_rosc
# ==============================================================================

import klayout.db as db
import pytest

from conftest import DEFAULT_DESIGN, sized_load
from lysro.layout import layers, ring, rosc
from lysro.layout.canvas import Canvas
from lysro.layout.router import RouteError
from lysro.netlist import ROSC_PORTS

CONDUCTORS = (layers.MET1, layers.VIA1, layers.MET2, layers.VIA2, layers.MET3)


@pytest.fixture(scope="module")
def design():
    return sized_load(DEFAULT_DESIGN)


@pytest.fixture(scope="module")
def drawn(design):
    return rosc.draw(design)


def _placement(cell, name):
    found = [instance for instance in cell.each_inst() if instance.cell.name == name]
    assert len(found) == 1, f"{len(found)} instances of {name}"
    return found[0].dcplx_trans


def _region(cell, pair, recursive=True):
    index = cell.layout().layer(*pair)
    shapes = cell.begin_shapes_rec(index) if recursive else cell.shapes(index)
    return db.Region(shapes)


def _point(x, y):
    return db.Point(round(x / layers.DBU), round(y / layers.DBU))


@pytest.fixture(scope="module")
def nets(drawn):
    """Metal connectivity of the top cell, from met1 to met4."""
    layout, cell = drawn
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    regions = {pair: extractor.make_layer(layout.layer(*pair), f"l{pair[0]}_{pair[1]}")
               for pair in CONDUCTORS}
    for pair in CONDUCTORS:
        extractor.connect(regions[pair])
    for lower, upper in zip(CONDUCTORS, CONDUCTORS[1:]):
        extractor.connect(regions[lower], regions[upper])

    # A via3 on a MIM plate joins the plate to met4, not the met3 under it
    capm = extractor.make_layer(layout.layer(*layers.CAPM), "capm")
    via3 = extractor.make_layer(layout.layer(*layers.VIA3), "via3")
    regions[layers.MET4] = extractor.make_layer(layout.layer(*layers.MET4), "met4")
    plate_cuts, wire_cuts = via3 & capm, via3 - capm
    extractor.register(plate_cuts, "plate_cuts")
    extractor.register(wire_cuts, "wire_cuts")
    for region in (capm, plate_cuts, wire_cuts, regions[layers.MET4]):
        extractor.connect(region)
    extractor.connect(capm, plate_cuts)
    extractor.connect(plate_cuts, regions[layers.MET4])
    extractor.connect(regions[layers.MET3], wire_cuts)
    extractor.connect(wire_cuts, regions[layers.MET4])
    extractor.extract_netlist()

    def probe(pair, x, y):
        net = extractor.probe_net(regions[pair], _point(x, y))
        assert net is not None, f"nothing on {pair} at {x}, {y}"
        return net.cluster_id
    return probe


def _pin_centre(cell, name, pin=layers.MET3_PIN, label=layers.MET3_LABEL):
    box = rosc.pin_box(cell, pin, label, name)
    return box.center().x * layers.DBU, box.center().y * layers.DBU


@pytest.fixture(scope="module")
def rails(design, drawn):
    """Centres of the ring's ground and supply rails and its CLK landing in
    the top cell, in um."""
    _, cell = drawn
    frame = ring.draw_framed(design)[2]
    place = _placement(cell, "lysro_ring7").disp
    middle = place.x + (frame.row_left + frame.row_right) / 2
    return {"VSS": (middle, place.y + frame.vss_rail),
            "VDD": (middle + 3.0, place.y + frame.vdd_rail),
            "CLK": (place.x + frame.clock[0], place.y + frame.clock[1])}


# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------

def test_outline_is_the_regulators(drawn):
    layout, cell = drawn
    assert cell.bbox() == layout.cell("lysro_ldo").bbox()


def test_ring_clear_of_the_regulator_rows(drawn):
    layout, cell = drawn
    regulator = rosc.Regulator(layout.cell("lysro_ldo"))
    place = _placement(cell, "lysro_ring7").disp
    ring_box = layout.cell("lysro_ring7").dbbox()
    assert place.y + ring_box.bottom >= regulator.rows_top + rosc.RING_CLEAR - 1e-6
    assert place.x + ring_box.right <= regulator.plate_box.left - rosc.PLATE_CLEAR + 1e-6


def test_own_met3_clear_of_the_capacitors(drawn):
    """Own met3 keeps Magic's capm.11 from every plate, except the bridge onto
    the decoupling's bottom plate."""
    layout, cell = drawn
    regulator = rosc.Regulator(layout.cell("lysro_ldo"))
    plates = _region(layout.cell("lysro_ldo"), layers.MET3).merged()
    own = _region(cell, layers.MET3, recursive=False).merged()
    bridge = own.interacting(plates & db.Region(regulator.bottom_plate.to_itype(layers.DBU)))
    assert bridge.count() == 1
    capm = _region(cell, layers.CAPM).merged()
    clear = round(1.34 / layers.DBU)
    assert ((own - bridge).sized(clear) & capm).is_empty()
    assert (bridge & capm).is_empty()


def test_ring_that_does_not_fit_is_refused(write_design):
    path = write_design(("stages = 7", "stages = 15"))
    with pytest.raises(RouteError, match="does not fit"):
        rosc.draw(sized_load(path))


# ------------------------------------------------------------------------------
# Ports and nets
# ------------------------------------------------------------------------------

def test_ports_labelled_on_met3_in_the_top_cell(drawn):
    _, cell = drawn
    layout = cell.layout()
    names = sorted(shape.text_string for shape in
                   cell.shapes(layout.layer(*layers.MET3_LABEL)).each() if shape.is_text())
    assert names == sorted(name for name, _, _ in ROSC_PORTS)
    own = _region(cell, layers.MET3, recursive=False)
    for name, _, _ in ROSC_PORTS:
        box = rosc.pin_box(cell, layers.MET3_PIN, layers.MET3_LABEL, name)
        assert (db.Region(box) - own).is_empty(), name


def test_clock_pin_on_the_top_edge(drawn):
    _, cell = drawn
    box = rosc.pin_box(cell, layers.MET3_PIN, layers.MET3_LABEL, "CLK")
    assert box.top == cell.bbox().top


def test_supply_nets(drawn, nets, rails):
    layout, cell = drawn
    regulator = layout.cell("lysro_ldo")
    vreg = nets(layers.MET3, *_pin_centre(cell, "VREG"))
    vss = nets(layers.MET3, *_pin_centre(cell, "VSS"))

    # SENSE joins VREG only at the ring's rail, and the decoupling sheet is on it
    assert nets(layers.MET1, *rails["VDD"]) == vreg
    assert nets(layers.MET3, *_pin_centre(regulator, "SENSE")) == vreg
    assert nets(layers.MET4, *_pin_centre(regulator, "VREG", layers.MET4_PIN,
                                          layers.MET4_LABEL)) == vreg
    assert nets(layers.MET1, *rails["VSS"]) == vss
    assert vreg != vss

    # The decoupling's bottom plate is on the ring's ground strap
    plate = rosc.Regulator(regulator).bottom_plate
    assert nets(layers.MET3, plate.left + 0.05, (plate.bottom + plate.top) / 2) == vss


def test_signal_nets(drawn, nets, rails):
    _, cell = drawn
    clock = nets(layers.MET3, *_pin_centre(cell, "CLK"))
    assert nets(layers.MET1, *rails["CLK"]) == clock
    others = {nets(layers.MET3, *_pin_centre(cell, name)) for name in ("VIN", "VSS", "VREF",
                                                                        "VREG")}
    assert len(others) == 4 and clock not in others


# ------------------------------------------------------------------------------
# Via stacks
# ------------------------------------------------------------------------------

def test_stacks_keep_clear_of_risers():
    assert rosc.stack_places(0, 12, (6.0,)) == [0, 4.0, 8.0, 12.0]
    assert rosc.stack_places(0, 12, (4.5,)) == [0, 8.0, 12.0]
    assert rosc.stack_places(0, 12, (4.5, 11.0)) == [0, 8.0]


def test_stack_pads_meet_the_area_rule():
    layout = db.Layout()
    layout.dbu = layers.DBU
    canvas = Canvas(layout, "stack")
    for top, cuts in ((layers.MET3, 1), (layers.MET4, 1), (layers.MET4, 2)):
        half_x, half_y = rosc.stack(canvas, 0, 0, top=top, cuts=cuts)
        assert 4 * half_x * half_y >= rosc.MET3_AREA - 1e-9
