# ==============================================================================
# view_cases.py          Demo layout for the LEF and symbol writers
# ==============================================================================

from pathlib import Path

import klayout.db as db

from lysro.layout.layers import (BOUNDARY, LI, MCON, MET1, MET1_LABEL,
                                 MET1_PIN, MET2, MET2_LABEL, MET2_PIN, VIA1)

CELL = "lysro_demo"

# Listed on purpose in another order than the layout draws them
PORTS = [
    ("VDD", "INOUT",  "POWER"),
    ("VSS", "INOUT",  "GROUND"),
    ("CLK", "OUTPUT", "SIGNAL"),
]

# Size of the boundary, in um
WIDTH  = 6.0
HEIGHT = 4.0


# ------------------------------------------------------------------------------
# Builder
# ------------------------------------------------------------------------------

def build_demo(folder, *, unlabelled_pin=False, below_origin=False,
               pin_off_metal=False, shorted_pin=False):
    """Write lysro_demo.gds into folder and return its path."""
    layout = db.Layout()
    layout.dbu = 0.001
    layers = {pair: layout.layer(*pair) for pair in
              (LI, MCON, MET1, MET1_LABEL, MET1_PIN, MET2, MET2_LABEL,
               MET2_PIN, VIA1, BOUNDARY)}

    def box(cell, pair, left, bottom, right, top):
        cell.shapes(layers[pair]).insert(
            db.DBox(left, bottom, right, top))

    def label(cell, pair, name, x, y):
        cell.shapes(layers[pair]).insert(db.DText(name, x, y))

    # Leaf with li1 and a met1 landing
    leaf = layout.create_cell("lysro_demo_leaf")
    box(leaf, LI,   0.0,  0.0,  0.17, 1.2)
    box(leaf, MCON, 0.0,  0.5,  0.17, 0.67)
    box(leaf, MET1, -0.03, 0.45, 0.2,  0.72)

    top = layout.create_cell(CELL)
    box(top, BOUNDARY, 0.0, 0.0, WIDTH, HEIGHT)

    # Clock output, pin on part of its metal
    box(top,   MET1,       5.0, 1.5, 5.6, 2.4)
    box(top,   MET1_PIN,   5.2, 1.9, 5.6, 2.4)
    label(top, MET1_LABEL, "CLK", 5.4, 2.1)

    # Supply rails, VSS with a pin at each end
    box(top,   MET1,       0.0, 0.0,  WIDTH, 0.48)
    box(top,   MET1_PIN,   0.0, 0.0,  1.0,   0.48)
    box(top,   MET1_PIN,   5.0, 0.0,  WIDTH, 0.48)
    label(top, MET1_LABEL, "VSS", 0.5, 0.24)
    label(top, MET1_LABEL, "VSS", 5.5, 0.24)

    box(top,   MET1,       0.0, 3.52, WIDTH, HEIGHT)
    box(top,   MET1_PIN,   0.0, 3.52, WIDTH, HEIGHT)
    label(top, MET1_LABEL, "VDD", 3.0, 3.76)

    # Internal wiring, an L-shaped met1 route and a met2 strap
    route = db.DPolygon([db.DPoint(1.5, 1.0), db.DPoint(3.5, 1.0),
                         db.DPoint(3.5, 1.3), db.DPoint(1.8, 1.3),
                         db.DPoint(1.8, 2.8), db.DPoint(1.5, 2.8)])
    top.shapes(layers[MET1]).insert(route)
    box(top, MET2, 1.45, 2.5, 4.0, 2.85)
    box(top, VIA1, 1.57, 2.6, 1.72, 2.75)
    box(top, MET1, 3.3, 2.5, 3.6, 3.52)

    # Leaves, one of them rotated, so the writer must flatten
    top.insert(db.DCellInstArray(leaf.cell_index(),
                                 db.DTrans(db.DVector(2.5, 1.6))))
    top.insert(db.DCellInstArray(leaf.cell_index(),
                                 db.DTrans(db.DTrans.R90, db.DVector(4.6, 1.6))))

    # Fault variants
    if unlabelled_pin:
        box(top, MET2,     2.2, 2.5, 2.6, 2.85)
        box(top, MET2_PIN, 2.2, 2.5, 2.6, 2.85)
    if below_origin:
        box(top, LI, 0.5, -0.3, 0.8, 0.2)
    if pin_off_metal:
        box(top,   MET2_PIN,   4.2, 3.0, 4.5, 3.3)
        label(top, MET2_LABEL, "EN", 4.3, 3.1)
    if shorted_pin:
        label(top, MET1_LABEL, "VDDA", 1.0, 3.76)

    path = Path(folder) / f"{CELL}.gds"
    layout.write(str(path))
    return path


def garble(path, how="truncate"):
    """Damage a GDS file, cut in half or replaced by text."""
    path = Path(path)
    if how == "truncate":
        data = path.read_bytes()
        path.write_bytes(data[:len(data) // 2])
    elif how == "text":
        path.write_text("this is not a GDS stream\n")
    else:
        raise ValueError(f"unknown damage {how!r}")
    return path
