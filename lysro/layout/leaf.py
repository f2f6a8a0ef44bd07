# ==============================================================================
# leaf.py                Ring stage and buffer cells on one row template
# ==============================================================================

from dataclasses import dataclass

from . import contact, layers, mos, rules
from .canvas import snap, snap_up

TAP_HEIGHT   = 0.41     # tap strip under each rail, one licon row
GAP          = 0.66     # n diffusion to p diffusion, holds the gate pads (licon.9)
EDGE         = 0.2      # cell edge to diffusion
GROUP_SPACE  = 0.34     # diffusion to diffusion inside a cell
STRIP_INSET  = 0.18     # tap strips stop short of the cell edge

# Gate pad and met1 landings
PAD_POLY_X = rules.LICON / 2 + rules.LICON_POLY_ENCL_2
PAD_POLY_Y = rules.LICON / 2 + rules.LICON_POLY_ENCL
PAD_NPC    = rules.LICON / 2 + rules.NPC_ENCL_LICON
PAD_LI_X   = rules.LICON / 2 + 0.1
PAD_LI_Y   = rules.LICON / 2
LAND_X     = 0.16
LAND_Y     = 0.145


@dataclass
class Row:
    """Vertical template shared by every cell of a ring row."""
    wn: float
    wp: float

    def __post_init__(self):
        self.vss = (rules.IMPLANT_ENCL + 0.01, snap(rules.IMPLANT_ENCL + 0.01 + TAP_HEIGHT))
        self.ndiff_top = snap(self.vss[1] + rules.DIFF_SPACE + self.wn)
        self.gap = snap(self.ndiff_top + GAP / 2)
        self.pdiff_bottom = snap(self.ndiff_top + GAP)
        self.pdiff_top = snap(self.pdiff_bottom + self.wp)
        bottom = snap(self.pdiff_top + rules.DIFF_SPACE)
        self.vdd = (bottom, snap(bottom + TAP_HEIGHT))
        self.height = snap(self.vdd[1] + rules.NWELL_ENCL_PDIFF)

    @classmethod
    def for_ring(cls, ring):
        wn = max(ring.stage.nfet_finger_w, ring.tap.nfet_finger_w,
                 ring.buffer.nfet_finger_w, ring.load.width)
        wp = max(ring.stage.pfet_finger_w, ring.tap.pfet_finger_w,
                 ring.buffer.pfet_finger_w, ring.load.width)
        return cls(snap(wn), snap(wp))


@dataclass
class Group:
    """A pair of devices on one gate, n below the gap and p above it."""
    left:    float
    right:   float
    pad:     float      # x of the gate pad
    drains:  list       # x of the columns that cross the gap
    nfet_w:  float      # width of one n finger


# ------------------------------------------------------------------------------
# Groups
# ------------------------------------------------------------------------------

def _group(canvas, row, left, nfet_w, pfet_w, gate_length, fingers, inverter):
    nfet = mos.draw(canvas, left, snap(row.ndiff_top - nfet_w), nfet_w, gate_length, fingers)
    pfet = mos.draw(canvas, left, row.pdiff_bottom, pfet_w, gate_length, fingers)

    # Gates, joined by a poly bar across the gap
    for gate_left, gate_right in nfet.gates:
        canvas.rect(layers.POLY, gate_left, snap(nfet.bottom - rules.POLY_ENDCAP),
                    gate_right, snap(pfet.top + rules.POLY_ENDCAP))
    pad = nfet.columns[0]
    canvas.rect(layers.POLY, snap(pad - PAD_POLY_X), snap(row.gap - PAD_POLY_Y),
                nfet.gates[-1][1], snap(row.gap + PAD_POLY_Y))

    # Gate pad
    canvas.square(layers.LICON, pad, row.gap, rules.LICON)
    canvas.square(layers.NPC, pad, row.gap, 2 * PAD_NPC)
    canvas.rect(layers.LI, snap(pad - PAD_LI_X), snap(row.gap - PAD_LI_Y),
                snap(pad + PAD_LI_X), snap(row.gap + PAD_LI_Y))
    land(canvas, pad, row.gap)

    # Columns to the rails, or drains across the gap
    drains = []
    for index, x in enumerate(nfet.columns):
        if inverter and index % 2:
            canvas.rect(layers.LI, snap(x - mos.HALF_LICON), nfet.contacts[index][0],
                        snap(x + mos.HALF_LICON), pfet.contacts[index][1])
            land(canvas, x, row.gap)
            drains.append(x)
            continue
        canvas.rect(layers.LI, snap(x - mos.HALF_LICON), row.vss[0],
                    snap(x + mos.HALF_LICON), nfet.contacts[index][1])
        canvas.rect(layers.LI, snap(x - mos.HALF_LICON), pfet.contacts[index][0],
                    snap(x + mos.HALF_LICON), row.vdd[1])
    if drains:
        canvas.rect(layers.MET1, snap(drains[0] - LAND_X), snap(row.gap - LAND_Y),
                    snap(drains[-1] + LAND_X), snap(row.gap + LAND_Y))
    return Group(left, nfet.right, pad, drains, nfet_w)


def inverter_group(canvas, row, left, inverter):
    return _group(canvas, row, left, inverter.nfet_finger_w, inverter.pfet_finger_w,
                  inverter.length, inverter.fingers, inverter=True)


def load_group(canvas, row, left, load):
    return _group(canvas, row, left, load.width, load.width, load.length, 1, inverter=False)


def land(canvas, x, y):
    """mcon from li to a met1 landing that also holds a via1."""
    canvas.square(layers.MCON, x, y, rules.MCON)
    canvas.rect(layers.MET1, snap(x - LAND_X), snap(y - LAND_Y), snap(x + LAND_X), snap(y + LAND_Y))


# ------------------------------------------------------------------------------
# Rails, wells and implants
# ------------------------------------------------------------------------------

def rails(canvas, row, width):
    for (bottom, top), well_tap in ((row.vss, False), (row.vdd, True)):
        canvas.rect(layers.TAP, STRIP_INSET, bottom, snap(width - STRIP_INSET), top)
        middle = snap((bottom + top) / 2)
        contact.licon_row(canvas, middle, snap(STRIP_INSET + rules.LICON_TAP_ENCL),
                          snap(width - STRIP_INSET - rules.LICON_TAP_ENCL))
        canvas.rect(layers.LI, 0, bottom, width, top)
        contact.mcon_row(canvas, middle, rules.MCON_SPACE / 2, snap(width - rules.MCON_SPACE / 2))
        canvas.rect(layers.MET1, 0, bottom, width, top)

    canvas.rect(layers.NWELL, 0, snap(row.pdiff_bottom - rules.NWELL_ENCL_PDIFF), width, row.height)

    p_to_n = snap(row.vss[1] + rules.DIFF_SPACE / 2)
    p_top = snap(row.pdiff_top + rules.DIFF_SPACE / 2)
    canvas.rect(layers.PSDM, 0, 0, width, p_to_n)
    canvas.rect(layers.NSDM, 0, p_to_n, width, row.gap)
    canvas.rect(layers.PSDM, 0, row.gap, width, p_top)
    canvas.rect(layers.NSDM, 0, p_top, width, row.height)
    canvas.rect(layers.LVTN, 0, snap(row.ndiff_top - row.wn - rules.LVTN_ENCL_GATE),
                width, snap(row.pdiff_top + rules.LVTN_ENCL_GATE))


# ------------------------------------------------------------------------------
# Cells
# ------------------------------------------------------------------------------

@dataclass
class Leaf:
    canvas:  object
    width:   float
    row:     Row
    groups:  dict

    @property
    def cell(self):
        return self.canvas.cell


def stage(canvas, ring, row):
    """One ring stage: inverter, MOS load and tap-off inverter."""
    left = EDGE
    main = inverter_group(canvas, row, left, ring.stage)
    left = snap(main.right + GROUP_SPACE)
    load = load_group(canvas, row, left, ring.load)
    left = snap(load.right + GROUP_SPACE)
    tap = inverter_group(canvas, row, left, ring.tap)
    width = snap_up(tap.right + EDGE)

    # OUT runs from the inverter drains over the load and tap-off gates
    canvas.rect(layers.MET1, snap(main.drains[0] - LAND_X), snap(row.gap - LAND_Y),
                snap(tap.pad + LAND_X), snap(row.gap + LAND_Y))
    rails(canvas, row, width)
    return Leaf(canvas, width, row, {"main": main, "load": load, "tap": tap})


def buffer(canvas, ring, row):
    main = inverter_group(canvas, row, EDGE, ring.buffer)
    width = snap_up(main.right + EDGE)
    rails(canvas, row, width)
    return Leaf(canvas, width, row, {"main": main})


def pin(canvas, name, x0, y0, x1, y1):
    canvas.rect(layers.MET1, x0, y0, x1, y1)
    canvas.rect(layers.MET1_PIN, x0, y0, x1, y1)
    canvas.label(layers.MET1_LABEL, name, snap((x0 + x1) / 2), snap((y0 + y1) / 2))


def label_stage(leaf):
    """Pins of a stage drawn on its own, for its own LVS."""
    canvas, row, groups = leaf.canvas, leaf.row, leaf.groups
    for name, x in (("IN", groups["main"].pad), ("OUT", groups["main"].drains[0]),
                    ("OUTB", groups["tap"].drains[0])):
        pin(canvas, name, snap(x - LAND_X), snap(row.gap - LAND_Y),
            snap(x + LAND_X), snap(row.gap + LAND_Y))
    pin(canvas, "VSS", 0, row.vss[0], leaf.width, row.vss[1])
    pin(canvas, "VDD", 0, row.vdd[0], leaf.width, row.vdd[1])
