# ==============================================================================
# tap.py                 Closed p+ guard ring
# ==============================================================================

from . import contact, layers, rules
from .canvas import snap

RING_WIDTH = 0.41


def guard_ring(canvas, left, bottom, right, top):
    """p+ tap ring whose inner edge is the given box, with li over it."""
    outer = (snap(left - RING_WIDTH), snap(bottom - RING_WIDTH),
             snap(right + RING_WIDTH), snap(top + RING_WIDTH))
    sides = (
        (outer[0], outer[1], outer[2], bottom),
        (outer[0], top, outer[2], outer[3]),
        (outer[0], bottom, left, top),
        (right, bottom, outer[2], top),
    )
    for side in sides:
        canvas.rect(layers.TAP, *side)
        canvas.rect(layers.LI, *side)

    # Contacts: full length along the bottom and top, between them on the sides
    enclosure = rules.LICON_TAP_ENCL
    for y in (snap((outer[1] + bottom) / 2), snap((top + outer[3]) / 2)):
        contact.licon_row(canvas, y, snap(outer[0] + enclosure), snap(outer[2] - enclosure))
    clear = rules.LICON_SPACE
    for x in (snap((outer[0] + left) / 2), snap((right + outer[2]) / 2)):
        contact.licon_column(canvas, x, snap(bottom + clear), snap(top - clear))

    implant = rules.IMPLANT_ENCL
    canvas.rect(layers.PSDM, snap(outer[0] - implant), snap(outer[1] - implant),
                snap(outer[2] + implant), snap(bottom + implant))
    canvas.rect(layers.PSDM, snap(outer[0] - implant), snap(top - implant),
                snap(outer[2] + implant), snap(outer[3] + implant))
    canvas.rect(layers.PSDM, snap(outer[0] - implant), snap(bottom - implant),
                snap(left + implant), snap(top + implant))
    canvas.rect(layers.PSDM, snap(right - implant), snap(bottom - implant),
                snap(outer[2] + implant), snap(top + implant))
    return outer
