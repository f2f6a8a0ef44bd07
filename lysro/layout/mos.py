# ==============================================================================
# mos.py                 lvt transistors with fingers and contacts
# ==============================================================================

from dataclasses import dataclass

from . import contact, layers, rules
from .canvas import snap

# Source and drain columns, measured along the diffusion
END_COLUMN    = rules.LICON_DIFF_ENCL + rules.LICON + rules.LICON_GATE_SPACE
MIDDLE_COLUMN = 2 * rules.LICON_GATE_SPACE + rules.LICON
HALF_LICON    = rules.LICON / 2


@dataclass
class Device:
    left:      float
    right:     float
    bottom:    float
    top:       float
    columns:   list    # x centre of each source or drain column
    gates:     list    # (left, right) of each gate
    contacts:  list    # (bottom, top) of the li strip over each column


def length_of(gate_length, fingers):
    return snap(2 * END_COLUMN + fingers * gate_length + (fingers - 1) * MIDDLE_COLUMN)


def draw(canvas, left, bottom, width, gate_length, fingers):
    """Diffusion with its contacts and li strips; gates are drawn by the caller."""
    right = snap(left + length_of(gate_length, fingers))
    top = snap(bottom + width)
    canvas.rect(layers.DIFF, left, bottom, right, top)

    columns = [snap(left + rules.LICON_DIFF_ENCL + HALF_LICON)]
    gates = []
    gate_left = snap(left + END_COLUMN)
    for finger in range(fingers):
        gate_right = snap(gate_left + gate_length)
        gates.append((gate_left, gate_right))
        columns.append(snap(gate_right + rules.LICON_GATE_SPACE + HALF_LICON))
        gate_left = snap(gate_right + MIDDLE_COLUMN)

    strips = []
    for x in columns:
        centers = contact.licon_column(canvas, x, snap(bottom + rules.LICON_DIFF_ENCL_2),
                                       snap(top - rules.LICON_DIFF_ENCL_2))
        strip = (snap(centers[0] - HALF_LICON - rules.LI_ENCL_LICON),
                 snap(centers[-1] + HALF_LICON + rules.LI_ENCL_LICON))
        canvas.rect(layers.LI, snap(x - HALF_LICON), strip[0], snap(x + HALF_LICON), strip[1])
        strips.append(strip)

    return Device(left, right, bottom, top, columns, gates, strips)
