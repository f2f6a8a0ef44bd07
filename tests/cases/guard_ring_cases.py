# ==============================================================================
# guard_ring_cases.py    Small layouts for the guard ring check
# ==============================================================================

import random
from pathlib import Path

import klayout.db as db

from lysro.layout.layers import (
    DBU, DIFF, LI, LICON, MCON, MET1, MET1_LABEL, NSDM, NWELL, POLY, PSDM, TAP,
)

CELL = "lysro_ring7"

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
    "device_outside":     {"outside": True},
    "wrong_cell":         {"cell": "lysro_tile"},
    "missing_file":       None,
    "garbled_file":       None,
    "truncated_file":     None,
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


def build(ring=True, gaps=(), psdm=True, tap=True, diff=True, label="VSS", outside=False,
          cell=CELL):
    layout = db.Layout()
    layout.dbu = DBU
    top = layout.create_cell(cell)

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


def write_cases(folder):
    return {name: write_case(folder, name) for name in CASES}
