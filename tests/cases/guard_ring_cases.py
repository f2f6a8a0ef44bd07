# ==============================================================================
# guard_ring_cases.py    Small layouts for the guard ring check
# ==============================================================================

import random
from pathlib import Path

import klayout.db as db

from lysro.layout.layers import (
    CAPM, DBU, DIFF, LI, LICON, MCON, MET1, MET1_LABEL, MET2, MET3, MET3_LABEL, MET3_PIN,
    MET4, MET4_LABEL, MET4_PIN, NSDM, NWELL, POLY, PSDM, TAP, VIA1, VIA2, VIA3,
)

CELL = "lysro_ring7"
TOP = "lysro_rosc"
NEIGHBOUR = "lysro_ldo"

# Ring outline and widths, in um
RING_OUTER   = (0.0, 0.0, 8.0, 6.0)
RING_WIDTH   = 0.41
IMPLANT_OVER = 0.125
CONTACT      = 0.17
CONTACT_STEP = 0.34

# Transistor diffusion (left, bottom, right, top) and gate x center, in um
NMOS_DEVICES = (
    ((1.0, 1.0, 3.0, 1.65), 2.0),
    ((1.0, 3.0, 3.0, 3.65), 2.0),
)
PMOS_DEVICES = (
    ((4.6, 1.5, 6.4, 2.5), 5.5),
)
OUTSIDE_DEVICE = ((9.0, 1.0, 10.0, 1.65), 9.5)

# Well, well tap and gate, in um
WELL        = (4.0, 0.8, 7.2, 5.0)
WELL_TAP    = (4.6, 4.0, 6.4, 4.4)
GATE_LENGTH = 0.15
GATE_OVER   = 0.2

# Case name and how it departs from the reference
CASES = {
    "reference":          {},
    "gap_0p005":          {"gaps": (("top", 0.005),)},
    "gap_left_small":     {"gaps": (("left", 0.3), ("right", 0.6))},
    "gap_right_small":    {"gaps": (("left", 0.6), ("right", 0.3))},
    "no_ring":            {"ring": False},
    "no_psdm":            {"psdm": False},
    "no_tap":             {"tap": False},
    "no_diff":            {"diff": False},
    "label_vdd":          {"label": "VDD"},
    "label_vss_vdd":      {"second_label": "VDD"},
    "device_outside":     {"outside": True},
    "wrong_cell":         {"cell": "lysro_tile"},
    "missing_file":       None,
    "garbled_file":       None,
    "truncated_file":     None,
}

# Top cell: ring cell placements, the neighbour with its own ring, supply tie
# and port labels, in um
PLACEMENTS      = ((20.0, 12.0), (34.0, 12.0))
NEIGHBOUR_AT    = (0.0, 10.0)
NEIGHBOUR_RING  = (0.0, 0.0, 6.0, 4.0)
NEIGHBOUR_WIDE  = (0.0, 0.0, 31.0, 10.0)
NEIGHBOUR_NMOS  = ((1.5, 1.5, 4.5, 2.15), 3.0)
UNRINGED_NMOS   = ((14.0, 13.0, 16.0, 13.65), 15.0)
SUPPLY_STRIP    = (0.0, 6.0, 46.0, 7.0)
STRAP_WIDTH     = 1.0
VIA             = 0.2
PORTS           = (("VREG", (48.0, 6.0, 50.0, 7.0)), ("CLK", (52.0, 6.0, 54.0, 7.0)))
MIM_PLATE       = (40.0, 6.2, 44.0, 6.8)

# Top case name and how it departs from the top reference
TOP_CASES = {
    "top_reference":        {},
    "top_met4":             {"tie": "met4"},
    "top_two_placements":   {"placements": 2},
    "top_first_open":       {"placements": 2, "untied": (0,)},
    "top_second_open":      {"placements": 2, "untied": (1,)},
    "top_not_placed":       {"placements": 0},
    "top_gap_0p005":        {"ring": {"gaps": (("top", 0.005),)}},
    "top_no_ring":          {"ring": {"ring": False}},
    "top_other_ring":       {"ring": {"ring": False}, "wide_neighbour": True},
    "top_partial":          {"ring": {"outside": True}},
    "top_no_diff":          {"ring": {"diff": False}},
    "top_label_in_cell":    {"label": None},
    "top_label_vdd":        {"label": "VDD"},
    "top_tie_open":         {"untied": (0,)},
    "top_mim":              {"mim": True},
    "top_short_vreg":       {"short": True},
    "top_truncated_file":   None,
}


# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------

def expanded(box, margin):
    left, bottom, right, top = box
    return (left - margin, bottom - margin, right + margin, top + margin)


def ring_sides():
    left, bottom, right, top = RING_OUTER
    width = RING_WIDTH

    # Full-length sides, so the corners are overlaps of two rectangles
    return {
        "bottom": (left, bottom, right, bottom + width),
        "top":    (left, top - width, right, top),
        "left":   (left, bottom, left + width, top),
        "right":  (right - width, bottom, right, top),
    }


def cut(box, gap):
    # Gap of the given width at the middle of the side
    left, bottom, right, top = box
    if right - left > top - bottom:
        start = round((left + right) / 2, 3)
        return [(left, bottom, start, top), (start + gap, bottom, right, top)]
    start = round((bottom + top) / 2, 3)
    return [(left, bottom, right, start), (left, start + gap, right, top)]


def contact_row(box):
    left, bottom, right, top = box
    middle = (bottom + top) / 2
    count = int((right - left - 2 * CONTACT) / CONTACT_STEP)
    return [(left + CONTACT + index * CONTACT_STEP, middle - CONTACT / 2,
             left + 2 * CONTACT + index * CONTACT_STEP, middle + CONTACT / 2)
            for index in range(count)]


def build(cell=CELL, **options):
    layout = db.Layout()
    layout.dbu = DBU
    draw_ring_cell(layout, layout.create_cell(cell), **options)
    return layout


def draw_ring_cell(layout, top, ring=True, gaps=(), psdm=True, tap=True, diff=True,
                   label="VSS", outside=False, second_label=None):
    def draw(layer, box):
        top.shapes(layout.layer(*layer)).insert(db.DBox(*box))

    def transistor(box, gate_x, implant):
        if diff:
            draw(DIFF, box)
        draw(POLY, (gate_x - GATE_LENGTH / 2, box[1] - GATE_OVER,
                    gate_x + GATE_LENGTH / 2, box[3] + GATE_OVER))
        if implant == NSDM or psdm:
            draw(implant, expanded(box, IMPLANT_OVER))

    # Guard ring
    sides = ring_sides()
    if ring:
        widths = dict(gaps)
        for name, box in sides.items():
            pieces = cut(box, widths[name]) if name in widths else [box]
            for piece in pieces:
                if tap:
                    draw(TAP, piece)
            if psdm:
                draw(PSDM, expanded(box, IMPLANT_OVER))
        for contact in contact_row(sides["bottom"]):
            draw(LICON, contact)
            draw(MCON, contact)
        for box in sides.values():
            draw(LI, box)

    # Supply rail
    rail = sides["bottom"]
    draw(MET1, rail)
    text = db.DText(label, db.DTrans(db.DVector((rail[0] + rail[2]) / 2, (rail[1] + rail[3]) / 2)))
    top.shapes(layout.layer(*MET1_LABEL)).insert(text)
    if second_label:
        text = db.DText(second_label, db.DTrans(db.DVector(rail[0] + 1.0,
                                                           (rail[1] + rail[3]) / 2)))
        top.shapes(layout.layer(*MET1_LABEL)).insert(text)

    # Devices
    for box, gate_x in NMOS_DEVICES:
        transistor(box, gate_x, NSDM)
    draw(NWELL, WELL)
    for box, gate_x in PMOS_DEVICES:
        transistor(box, gate_x, PSDM)
    if tap:
        draw(TAP, WELL_TAP)
        draw(NSDM, expanded(WELL_TAP, IMPLANT_OVER))
    if outside:
        transistor(*OUTSIDE_DEVICE, NSDM)


def nmos(draw, box, gate_x):
    draw(DIFF, box)
    draw(POLY, (gate_x - GATE_LENGTH / 2, box[1] - GATE_OVER,
                gate_x + GATE_LENGTH / 2, box[3] + GATE_OVER))
    draw(NSDM, expanded(box, IMPLANT_OVER))


def draw_neighbour(layout, cell, outer):
    # A device inside a p+ ring of its own, with a met1 rail on the ring's bottom side
    def draw(layer, box):
        cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))

    left, bottom, right, top = outer
    for side in ((left, bottom, right, bottom + RING_WIDTH),
                 (left, top - RING_WIDTH, right, top),
                 (left, bottom, left + RING_WIDTH, top),
                 (right - RING_WIDTH, bottom, right, top)):
        draw(TAP, side)
        draw(LI, side)
        draw(PSDM, expanded(side, IMPLANT_OVER))
    rail = (left, bottom, right, bottom + RING_WIDTH)
    for contact in contact_row(rail):
        draw(LICON, contact)
        draw(MCON, contact)
    draw(MET1, rail)

    nmos(draw, *NEIGHBOUR_NMOS)


def build_top(ring=None, placements=1, wide_neighbour=False, tie="met3", label="VSS",
              untied=(), mim=False, short=False):
    layout = db.Layout()
    layout.dbu = DBU
    ring_cell = layout.create_cell(CELL)
    draw_ring_cell(layout, ring_cell, **(ring or {}))
    neighbour = layout.create_cell(NEIGHBOUR)
    draw_neighbour(layout, neighbour, NEIGHBOUR_WIDE if wide_neighbour else NEIGHBOUR_RING)
    top = layout.create_cell(TOP)

    def draw(layer, box):
        top.shapes(layout.layer(*layer)).insert(db.DBox(*box))

    def place(cell, at):
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(*at))))

    def strap(rail_x, rail_y, tied):
        # met2 down from a met1 rail to the supply strip, on via1 and via2
        left = rail_x - STRAP_WIDTH / 2
        draw(MET2, (left, SUPPLY_STRIP[1], left + STRAP_WIDTH, rail_y + RING_WIDTH))
        draw(VIA1, (rail_x - VIA / 2, rail_y + 0.1, rail_x + VIA / 2, rail_y + 0.1 + VIA))
        if tied:
            draw(VIA2, (rail_x - VIA / 2, SUPPLY_STRIP[1] + 0.4,
                        rail_x + VIA / 2, SUPPLY_STRIP[1] + 0.4 + VIA))

    # Ring cell placements and the neighbour, each tied to the supply strip
    ring_width = RING_OUTER[2] - RING_OUTER[0]
    for index, (x, y) in enumerate(PLACEMENTS[:placements]):
        place(ring_cell, (x, y))
        strap(x + ring_width / 2, y, index not in untied)
    place(neighbour, NEIGHBOUR_AT)
    outer = NEIGHBOUR_WIDE if wide_neighbour else NEIGHBOUR_RING
    strap(NEIGHBOUR_AT[0] + outer[2] / 2, NEIGHBOUR_AT[1], True)

    # Device beside the rings, in no ring at all
    nmos(draw, *UNRINGED_NMOS)

    def pin(name, box, pin_layer, text_layer):
        draw(pin_layer, box)
        middle = db.DVector((box[0] + box[2]) / 2, (box[1] + box[3]) / 2)
        top.shapes(layout.layer(*text_layer)).insert(db.DText(name, db.DTrans(middle)))

    # Supply strip and ports, as pins at the bottom edge
    draw(MET3, SUPPLY_STRIP)
    supply_pin, supply_text = MET3_PIN, MET3_LABEL
    if tie == "met4":
        draw(MET4, SUPPLY_STRIP)
        draw(VIA3, (1.0, SUPPLY_STRIP[1] + 0.4, 1.0 + VIA, SUPPLY_STRIP[1] + 0.4 + VIA))
        supply_pin, supply_text = MET4_PIN, MET4_LABEL
    if label is not None:
        pin(label, SUPPLY_STRIP, supply_pin, supply_text)
    for name, box in PORTS:
        draw(MET3, box)
        pin(name, box, MET3_PIN, MET3_LABEL)

    # A MIM on the supply strip, its plate on met4 up to the VREG port. The
    # via3 on the plate must not join the strip under it to VREG.
    if mim:
        draw(CAPM, MIM_PLATE)
        draw(VIA3, (41.9, 6.4, 42.1, 6.6))
        draw(MET4, (MIM_PLATE[0], MIM_PLATE[1], 49.3, MIM_PLATE[3]))
        draw(VIA3, (48.9, 6.4, 49.1, 6.6))

    # The supply strip run into the VREG port
    if short:
        draw(MET3, (45.0, 6.0, 49.0, 7.0))
    return layout


# ------------------------------------------------------------------------------
# Files
# ------------------------------------------------------------------------------

def write_case(folder, name):
    path = Path(folder) / f"{name}.gds"
    if name == "missing_file":
        return path
    if name == "garbled_file":
        generator = random.Random(130)
        words = ["".join(generator.choice("abcdefghijklmnopqrstuvwxyz") for _ in range(6))
                 for _ in range(200)]
        path.write_text(" ".join(words) + "\n")
        return path
    if name == "truncated_file":
        build().write(str(path))
        stream = path.read_bytes()
        path.write_bytes(stream[:len(stream) // 2])
        return path
    build(**CASES[name]).write(str(path))
    return path


def write_top_case(folder, name):
    path = Path(folder) / f"{name}.gds"
    if name == "top_truncated_file":
        build_top().write(str(path))
        stream = path.read_bytes()
        path.write_bytes(stream[:len(stream) // 2])
        return path
    build_top(**TOP_CASES[name]).write(str(path))
    return path


def write_cases(folder):
    cases = {name: write_case(folder, name) for name in CASES}
    cases.update({name: write_top_case(folder, name) for name in TOP_CASES})
    return cases
