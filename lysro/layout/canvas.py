# ==============================================================================
# canvas.py              Rectangles and labels in um on a grid
# ==============================================================================

import klayout.db as db

from . import layers

_STEPS = round(layers.GRID / layers.DBU)


def to_dbu(value):
    units = round(value / layers.DBU)
    if units % _STEPS:
        raise ValueError(f"{value} um is off the {layers.GRID} um grid")
    return units


class Canvas:
    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self._layers = {}

    def layer(self, pair):
        if pair not in self._layers:
            self._layers[pair] = self.layout.layer(*pair)
        return self._layers[pair]

    def rect(self, pair, x0, y0, x1, y1):
        left, right = sorted((to_dbu(x0), to_dbu(x1)))
        bottom, top = sorted((to_dbu(y0), to_dbu(y1)))
        if left == right or bottom == top:
            raise ValueError(f"empty rectangle on {pair}: {x0} {y0} {x1} {y1}")
        self.cell.shapes(self.layer(pair)).insert(db.Box(left, bottom, right, top))

    def square(self, pair, x, y, size):
        half = size / 2
        self.rect(pair, snap(x - half), snap(y - half), snap(x + half), snap(y + half))

    def label(self, pair, text, x, y):
        self.cell.shapes(self.layer(pair)).insert(db.Text(text, db.Trans(to_dbu(x), to_dbu(y))))

    def place(self, child, x, y, mirror_width=None):
        """Place child at x, y, or mirrored left to right within mirror_width from x."""
        if mirror_width is not None:
            trans = db.Trans(db.Trans.M90, to_dbu(snap(x + mirror_width)), to_dbu(y))
        else:
            trans = db.Trans(to_dbu(x), to_dbu(y))
        self.cell.insert(db.CellInstArray(child.cell_index(), trans))


def snap(value):
    return round(round(value / layers.GRID) * layers.GRID, 4)


def snap_up(value):
    steps = value / layers.GRID
    whole = round(steps)
    if abs(steps - whole) > 1e-6:
        whole = int(steps) + 1
    return round(whole * layers.GRID, 4)
