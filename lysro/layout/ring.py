# ==============================================================================
# ring.py                Ring tiler with dummies, buffer and guard ring
# ==============================================================================

from dataclasses import dataclass

import klayout.db as db

from . import contact, layers, leaf, mos, tap
from .canvas import Canvas, snap

RING_SPACE = 0.4        # row edge to the inner edge of the guard ring
MET2_HALF  = 0.13


def _met2(canvas, x0, y0, x1, y1):
    canvas.rect(layers.MET2, x0, y0, x1, y1)


def draw_stage(design):
    """lysro_inv on its own, with pins for its own LVS."""
    layout = db.Layout()
    layout.dbu = layers.DBU
    canvas = Canvas(layout, "lysro_inv")
    row = leaf.Row.for_ring(design.ring)
    stage = leaf.stage(canvas, design.ring, row)
    leaf.label_stage(stage)
    return layout, canvas.cell


@dataclass
class Frame:
    """Where the level above meets the ring, in the ring cell's um."""
    row_left:  float
    row_right: float
    vss_rail:  float    # centre line of the ground rail
    vdd_rail:  float    # centre line of the supply rail
    clock:     tuple    # CLK landing on met1


def draw_ring(design):
    layout, cell, _ = draw_framed(design)
    return layout, cell


def draw_framed(design):
    ring = design.ring
    layout = db.Layout()
    layout.dbu = layers.DBU
    top = Canvas(layout, ring.cell)
    row = leaf.Row.for_ring(ring)
    stage = leaf.stage(Canvas(layout, f"{ring.cell}_stage"), ring, row)
    driver = leaf.buffer(Canvas(layout, f"{ring.cell}_buffer"), ring, row)

    # Row: dummy, interleaved stages, buffer, dummy, inside the guard ring.
    # Stages that run back along the row are mirrored, so that every link,
    # the closing one included, spans about one cell.
    origin = snap(tap.RING_WIDTH + RING_SPACE + 0.125)
    inputs, outputs = {}, {}
    groups = stage.groups
    x = origin
    top.place(stage.cell, x, origin)
    _tie_dummy(top, stage, x, origin)
    x = snap(x + stage.width)
    for position, number in enumerate(ring.order):
        if position % 2 == 0:
            top.place(stage.cell, x, origin)
            inputs[number] = snap(x + groups["main"].pad)
            outputs[number] = snap(x + groups["tap"].pad)
        else:
            top.place(stage.cell, x, origin, mirror_width=stage.width)
            inputs[number] = snap(x + stage.width - groups["main"].pad)
            outputs[number] = snap(x + stage.width - groups["tap"].pad)
        x = snap(x + stage.width)
    last_stage_x = snap(x - stage.width)
    buffer_x = x
    top.place(driver.cell, x, origin)
    x = snap(x + driver.width)
    top.place(stage.cell, x, origin)
    _tie_dummy(top, stage, x, origin)
    row_right = snap(x + stage.width)
    gap = snap(origin + row.gap)

    def at(base, offset):
        return snap(base + offset)

    # Links on met2: rightward over the n row, leftward over the p row
    tracks = (snap(origin + row.ndiff_top - row.wn / 2),
              snap(origin + (row.pdiff_bottom + row.pdiff_top) / 2))
    for number in range(1, ring.stages + 1):
        start = outputs[number]
        end = inputs[number % ring.stages + 1]
        track = tracks[0] if end > start else tracks[1]
        for x_via in (start, end):
            contact.via1(top, x_via, gap)
            _met2(top, snap(x_via - leaf.LAND_X), min(gap, track),
                  snap(x_via + leaf.LAND_X), max(gap, track))
        _met2(top, snap(min(start, end) - leaf.LAND_X), snap(track - MET2_HALF),
              snap(max(start, end) + leaf.LAND_X), snap(track + MET2_HALF))

    # Last tap-off output into the buffer, on met1
    outb = at(last_stage_x, groups["tap"].drains[0])
    into = at(buffer_x, driver.groups["main"].pad)
    top.rect(layers.MET1, outb, snap(gap - leaf.LAND_Y), into, snap(gap + leaf.LAND_Y))

    # Guard ring, tied to the VSS rail by li at both ends of the row
    inner = (snap(origin - RING_SPACE), snap(origin - RING_SPACE),
             snap(row_right + RING_SPACE), snap(origin + row.height + RING_SPACE))
    tap.guard_ring(top, *inner)

    # p implant fills the space between row and ring, which is under the
    # implant spacing rule (psdm.1) otherwise
    row_top = snap(origin + row.height)
    for box in ((inner[0], inner[1], inner[2], origin), (inner[0], row_top, inner[2], inner[3]),
                (inner[0], origin, origin, row_top), (row_right, origin, inner[2], row_top)):
        top.rect(layers.PSDM, *box)
    vss = (at(origin, row.vss[0]), at(origin, row.vss[1]))
    top.rect(layers.LI, inner[0], vss[0], origin, vss[1])
    top.rect(layers.LI, row_right, vss[0], inner[2], vss[1])

    # Pins
    vdd = (at(origin, row.vdd[0]), at(origin, row.vdd[1]))
    leaf.pin(top, "VSS", origin, vss[0], row_right, vss[1])
    leaf.pin(top, "VDD", origin, vdd[0], row_right, vdd[1])
    clock = at(buffer_x, driver.groups["main"].drains[0])
    leaf.pin(top, "CLK", snap(clock - leaf.LAND_X), snap(gap - leaf.LAND_Y),
             snap(clock + leaf.LAND_X), snap(gap + leaf.LAND_Y))
    frame = Frame(origin, row_right, snap((vss[0] + vss[1]) / 2), snap((vdd[0] + vdd[1]) / 2),
                  (clock, gap))
    return layout, top.cell, frame


def _tie_dummy(canvas, stage, x, origin):
    """Dummy input to its own VSS source column, in li."""
    row = stage.row

    # The source strip always covers the middle of its diffusion, where the
    # contacts are centred, whatever the finger width
    middle = snap(row.ndiff_top - stage.groups["main"].nfet_w / 2)
    column = snap(x + stage.groups["main"].pad)
    canvas.rect(layers.LI, snap(column - mos.HALF_LICON), snap(origin + middle),
                snap(column + mos.HALF_LICON), snap(origin + row.gap))
