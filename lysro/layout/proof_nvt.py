# ==============================================================================
# proof_nvt.py           Native pass device on its own, for sign-off
# ==============================================================================

import klayout.db as db

from . import contact, layers, leaf, mos
from .block import STUB_WIDTH
from .canvas import Canvas, snap

CELL  = "lysro_proof_nvt"
PORTS = ("D", "G", "S", "VSS")

# Wiring above the row: one met2 track a net, and the port pins above them
TRACK_RISE  = 0.5
TRACK_PITCH = 0.5
TRACK_HALF  = 0.13
PORT_LENGTH = 0.3


# ------------------------------------------------------------------------------
# Rows and their wiring
# ------------------------------------------------------------------------------

def row(canvas, blocks):
    """Blocks placed edge to edge from the origin, and their pins in the row's um."""
    pins, x = [], 0.0
    for placed in blocks:
        canvas.place(placed.cell, x, 0)
        for pin in placed.pins:
            pins.append((pin.net, snap(x + pin.center), pin.y0))
        x = snap(x + placed.width)
    return pins, max(placed.height for placed in blocks)


def wire(canvas, pins, height):
    """Stubs up from every pin, met2 between the pins of one net, a port on each net."""
    nets = sorted({net for net, _, _ in pins})
    shared = [net for net in nets if sum(1 for pin in pins if pin[0] == net) > 1]
    tracks = {net: snap(height + TRACK_RISE + index * TRACK_PITCH)
              for index, net in enumerate(shared)}
    port_bottom = snap(height + TRACK_RISE + len(shared) * TRACK_PITCH)
    port_top = snap(port_bottom + PORT_LENGTH)
    half = STUB_WIDTH / 2

    # Stubs of shared nets end on their track; one stub of each net runs on
    # to its port above every track
    ported = set()
    for net, x, bottom in sorted(pins, key=lambda pin: pin[1]):
        end = port_top if net not in ported else tracks[net]
        canvas.rect(layers.MET1, snap(x - half), bottom, snap(x + half), end)
        if net in tracks:
            contact.via1(canvas, x, tracks[net])
        if net not in ported:
            leaf.pin(canvas, net, snap(x - half), port_bottom, snap(x + half), port_top)
            ported.add(net)

    for net, y in tracks.items():
        xs = [x for name, x, _ in pins if name == net]
        canvas.rect(layers.MET2, snap(min(xs) - contact.VIA1_MET_X), snap(y - TRACK_HALF),
                    snap(max(xs) + contact.VIA1_MET_X), snap(y + TRACK_HALF))

    # Neighbouring vias of one net can stand closer than the met1 spacing, so
    # their landings are joined
    ordered = sorted(pins, key=lambda pin: pin[1])
    for (net, x0, _), (other, x1, _) in zip(ordered, ordered[1:]):
        if net == other and net in tracks:
            y = tracks[net]
            canvas.rect(layers.MET1, x0, snap(y - contact.VIA1_MET_Y), x1,
                        snap(y + contact.VIA1_MET_Y))
    return port_top


# ------------------------------------------------------------------------------
# Proof cell
# ------------------------------------------------------------------------------

def draw_proof(design):
    """The pass size as two fingers that share a drain, with its thick-oxide ptap."""
    device = design.regulator.pass_fet
    layout = db.Layout()
    layout.dbu = layers.DBU
    top = Canvas(layout, CELL)
    native = mos.block(layout, f"{CELL}_pass", "nfet_03v3_nvt", device.w, device.l,
                       ["S", "D", "S"], "G")
    tap = mos.tap_block(layout, f"{CELL}_tap", "ptap_03v3", native.height, "VSS")
    pins, height = row(top, [native, tap])
    wire(top, pins, height)
    return layout, top.cell
