# ==============================================================================
# test_ldo_layout.py     Regulator placer, channel router and block contract
# ==============================================================================

import klayout.db as db
import pytest

from conftest import drawn_twice, sized_load
from lysro.layout import block, layers, ldo
from lysro.layout.canvas import Canvas
from lysro.layout.router import (Channel, Placed, RouteError, Router, STRAP_HALF,
                                 TRACK_PITCH, channel_nets)


def _layout():
    layout = db.Layout()
    layout.dbu = layers.DBU
    return layout


def _fake(layout, name, width, height, pins):
    """A block of bare met1 pins, each (net, x centre, top)."""
    canvas = Canvas(layout, name)
    result = block.Block(canvas, width, height)
    for net, x, top in pins:
        canvas.rect(layers.MET1, round(x - 0.13, 3), 0.3, round(x + 0.13, 3), top)
        result.pins.append(block.Pin(net, round(x - 0.13, 3), 0.3, round(x + 0.13, 3), top))
    return result


def _boxes(cell, pair):
    index = cell.layout().layer(*pair)
    return [shape.bbox() for shape in cell.shapes(index).each()]


def _texts(cell, pair):
    index = cell.layout().layer(*pair)
    return sorted(shape.text_string for shape in cell.shapes(index).each() if shape.is_text())


# ------------------------------------------------------------------------------
# Device groups
# ------------------------------------------------------------------------------

def test_divider_order_spreads_the_top_units():
    assert ldo.interleave(2, 3) == ["bottom", "top", "bottom", "top", "bottom"]
    assert ldo.interleave(1, 4) == ["bottom", "bottom", "top", "bottom", "bottom"]


@pytest.mark.parametrize("top, bottom", [(1, 1), (2, 3), (3, 2), (1, 4), (4, 4), (2, 7)])
def test_divider_order_keeps_both_counts(top, bottom):
    order = ldo.interleave(top, bottom)
    assert order.count("top") == top and order.count("bottom") == bottom


def test_alternate_columns():
    assert ldo.alternate("VREG", "VIN", 4) == ["VREG", "VIN", "VREG", "VIN", "VREG"]
    assert ldo.alternate("PB", "RS", 1) == ["PB", "RS"]


@pytest.mark.parametrize("count, shape", [(1, (1, 1)), (4, (2, 2)), (5, (5, 1)),
                                          (6, (3, 2)), (9, (3, 3))])
def test_capacitor_grid(count, shape):
    assert ldo.grid(count) == shape


def test_chain_nets():
    assert ldo.chain_nets("SENSE", "FB", 2, "DT") == [("SENSE", "DT1"), ("DT1", "FB")]
    assert ldo.chain_nets("RS", "VSS", 1, "BR") == [("RS", "VSS")]


# ------------------------------------------------------------------------------
# Drawn cell
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def drawn():
    from conftest import DEFAULT_DESIGN
    return ldo.draw(sized_load(DEFAULT_DESIGN))


def test_cell_at_origin_with_its_ports(drawn):
    layout, cell = drawn
    assert cell.name == "lysro_ldo"
    assert cell.bbox().left == 0 and cell.bbox().bottom == 0
    assert _texts(cell, layers.MET3_LABEL) == sorted(ldo.PORTS)
    assert len(_boxes(cell, layers.MET3_PIN)) == len(ldo.PORTS)


def _gates(layout, cell, *marks):
    region = db.Region(cell.begin_shapes_rec(layout.layer(*layers.POLY)))
    region &= db.Region(cell.begin_shapes_rec(layout.layer(*layers.DIFF)))
    for pair in marks:
        region &= db.Region(cell.begin_shapes_rec(layout.layer(*pair)))
    return region.merged().count()


def test_pass_device_fingers_follow_the_design(write_design):
    for count in (2, 4):
        path = write_design(("count = 4", f"count = {count}"), name=f"pass{count}.toml")
        layout, cell = ldo.draw(sized_load(path))
        assert _gates(layout, cell, layers.LVID) == count


def test_divider_units_and_dummies(drawn, default_design):
    layout, cell = drawn
    divider = default_design.regulator.divider
    bodies = db.Region(cell.begin_shapes_rec(layout.layer(*layers.POLYRES))).merged()
    units = [polygon for polygon in bodies.each()
             if round(polygon.bbox().height() * layout.dbu, 3) == divider.unit.l]
    assert len(units) == divider.top + divider.bottom + 2


def test_guard_ring_is_closed_around_the_amplifier(drawn):
    layout, cell = drawn
    taps = db.Region(cell.begin_shapes_rec(layout.layer(*layers.TAP))).merged()
    rings = [polygon for polygon in taps.each() if polygon.holes() == 1]
    assert len(rings) == 1
    hole = db.Region(rings[0]).holes()
    # Every thin-oxide device is inside; the native follower stays out
    lvt = db.Region(cell.begin_shapes_rec(layout.layer(*layers.LVTN)))
    thick = db.Region(cell.begin_shapes_rec(layout.layer(*layers.HVI)))
    assert ((lvt - thick) - hole).is_empty()
    assert (thick & hole).is_empty()


def test_same_design_same_gds(tmp_path, default_design):
    first, second = drawn_twice(lambda: ldo.draw(default_design), tmp_path)
    assert first == second


# ------------------------------------------------------------------------------
# Router
# ------------------------------------------------------------------------------

def test_channel_orders_nets_by_first_pin():
    layout = _layout()
    item = Placed(_fake(layout, "a", 3.0, 2.0, [("B", 0.5, 1.0), ("A", 1.5, 1.0),
                                                 ("B", 2.5, 1.0)]), 0, 0)
    assert channel_nets([item]) == ["B", "A"]
    channel = Channel(2.5, ["B", "A"])
    assert channel.track("A") - channel.track("B") == pytest.approx(TRACK_PITCH)


def test_lone_pin_without_trunk_fails():
    layout = _layout()
    router = Router(Canvas(layout, "top"))
    item = Placed(_fake(layout, "a", 2.0, 2.0, [("A", 0.5, 1.0), ("B", 1.5, 1.0),
                                                 ("B", 1.0 + 0.5, 1.0)]), 0, 0)
    router.row([item], Channel(2.5, ["A", "B"]))
    with pytest.raises(RouteError, match="net A has one pin"):
        router.finish()


def test_trunk_with_one_point_fails():
    layout = _layout()
    router = Router(Canvas(layout, "top"))
    item = Placed(_fake(layout, "a", 2.0, 2.0, [("A", 0.5, 1.0)]), 3, 0)
    router.trunk("A", 0.5)
    router.row([item], Channel(2.5, ["A"]))
    with pytest.raises(RouteError, match="trunk of net A joins 1 point"):
        router.finish()


def test_strap_needs_a_trunk():
    router = Router(Canvas(_layout(), "top"))
    with pytest.raises(RouteError, match="no trunk"):
        router.strap("VREG", 1.0, 20.0)


def test_pins_of_neighbours_too_close_fail():
    layout = _layout()
    canvas = Canvas(layout, "top")
    left = _fake(layout, "left", 2.0, 2.0, [("A", 1.8, 1.0)])
    right = _fake(layout, "right", 2.0, 2.0, [("B", 0.2, 1.0)])
    with pytest.raises(RouteError, match="collide"):
        ldo.place_row(canvas, [[left, right]], 0, 0)


@pytest.mark.parametrize("order", [(10.0, 5.0, 20.0), (20.0, 10.0, 5.0)])
def test_straps_never_cross_another_tab(order):
    layout = _layout()
    canvas = Canvas(layout, "top")
    router = Router(canvas)
    for index, net in enumerate(("A", "B", "C")):
        router.trunk(net, 0.5 + index)
    tabs = [(x, x + 1.0, 10.0, net) for x, net in zip(order, ("A", "B", "C"))]
    ldo._straps(canvas, router, tabs, 9.0)

    shapes = _boxes(canvas.cell, layers.MET4)
    pieces = [(shapes[2 * index], shapes[2 * index + 1]) for index in range(3)]
    for index, (tab, _) in enumerate(pieces):
        for other, (_, strap) in enumerate(pieces):
            if other != index:
                assert not tab.overlaps(strap) and not tab.touches(strap)

    # Leftmost tab on the highest strap
    heights = {tab.left: strap.center().y for tab, strap in pieces}
    lefts = sorted(heights)
    assert [heights[x] for x in lefts] == sorted(heights.values(), reverse=True)
    assert min(heights.values()) - STRAP_HALF * 1000 > 0


# ------------------------------------------------------------------------------
# Block contract
# ------------------------------------------------------------------------------

def test_block_check_passes_a_clean_block():
    block.check(_fake(_layout(), "clean", 2.0, 2.0, [("A", 0.5, 1.0), ("B", 1.5, 1.0)]))


def test_block_check_refuses_pins_too_close():
    with pytest.raises(block.BlockError, match="closer than 0.42"):
        block.check(_fake(_layout(), "close", 2.0, 2.0, [("A", 0.8, 1.0), ("B", 1.21, 1.0)]))


def test_block_check_pin_pitch_at_the_limit():
    block.check(_fake(_layout(), "pitch", 2.0, 2.0, [("A", 0.8, 1.0), ("B", 1.22, 1.0)]))


def test_block_check_refuses_a_pin_near_the_side():
    with pytest.raises(block.BlockError, match="to a side"):
        block.check(_fake(_layout(), "side", 2.0, 2.0, [("A", 0.195, 1.0)]))
    block.check(_fake(_layout(), "side_ok", 2.0, 2.0, [("A", 0.2, 1.0)]))


@pytest.mark.parametrize("left, caught", [(1.265, True), (1.27, False)])
def test_block_check_met1_beside_a_stub(left, caught):
    """The stub's half width and the met1 spacing, 0.27 um from the pin's centre."""
    layout = _layout()
    item = _fake(layout, "beside", 2.0, 2.0, [("A", 1.0, 1.0)])
    item.canvas.rect(layers.MET1, left, 1.5, 1.6, 1.8)
    if caught:
        with pytest.raises(block.BlockError, match="over the stub of pin A"):
            block.check(item)
    else:
        block.check(item)


def test_block_check_refuses_shapes_outside_the_box():
    layout = _layout()
    item = _fake(layout, "outside", 2.0, 2.0, [("A", 1.0, 1.0)])
    item.canvas.rect(layers.MET1, 1.8, 1.9, 2.1, 2.2)
    with pytest.raises(block.BlockError, match="outside"):
        block.check(item)
