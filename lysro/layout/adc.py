# ==============================================================================
# adc.py                 Converter placer for lysro_adc
# ==============================================================================

import klayout.db as db

from ..design import Device
from .. import adc_netlist
from . import layers, ldo, tap
from .canvas import Canvas, snap, snap_up
from .ldo import NFET, PFET, TAP, Drawer, alternate
from .router import Channel, RouteError, Router, TRUNK_HALF, TRUNK_PITCH

CELL  = adc_netlist.CELL
PORTS = tuple(name for name, _, _ in adc_netlist.PORTS)

# Placement, in um
MARGIN      = ldo.MARGIN
ROW_GAP     = ldo.ROW_GAP
RING_SPACE  = ldo.RING_SPACE
CAP_GAP     = ldo.CAP_GAP
STRAP_SPACE = ldo.STRAP_SPACE
PORT_LENGTH = ldo.PORT_LENGTH

# Row of the reset switch among the rows outside the guard ring
RESET_ROW   = 1

# Nets kept apart on the met2 tracks and met3 trunks. The comparator's first
# stage output O1 sees any coupling to O2 multiplied by the second stage's
# gain, and a fall of RST couples into the ramp as a step that shifts every
# code. The quiet nets take the lowest tracks of a channel and the switching
# nets its highest, with the row's supply and bias nets between them.
QUIET     = ("O1", "D1", "TAIL", "RAMP", "AIN")
SWITCHING = ("O2", "OUT", "RST")

# Trunks from the left. OUT and RST are kept from the ramp and the
# comparator's inner nets by the supplies and the bias nets.
TRUNK_ORDER = ("OUT", "VDD", "RST", "VSS", "AIN", "RAMP", "D1", "O1", "PC", "NB", "RS",
               "PB", "SU", "O2")


# ------------------------------------------------------------------------------
# Device groups
# ------------------------------------------------------------------------------

def _half(device):
    return Device(round(device.w / 2, 4), device.l)


def bias_nfets(draw, converter):
    """Beta multiplier, start-up and the ramp's reset switch, which ends the
    row on the capacitor's side."""
    bias, startup = converter.bias, converter.startup
    return ldo._transistor_row(draw, NFET, "ptap", "VSS", [
        (bias.nfet, ["NB", "VSS", "PC"], "NB"),
        (bias.nfet, alternate("PB", "RS", bias.ratio), "NB"),
        (_half(startup.sense), ["SU", "VSS", "SU"], "NB"),
        (startup.kick, ["PB", "VSS"], "SU"),
        TAP,
        (converter.ramp.reset, ["VSS", "RAMP"], "RST"),
    ])


def bias_pfets(draw, converter):
    bias, startup, ramp = converter.bias, converter.startup, converter.ramp
    source = Device(converter.sizes.source_w, ramp.source_l)
    return ldo._transistor_row(draw, PFET, "ntap", "VDD", [
        (bias.pfet, ["NB", "VDD", "PB"], "PB"),
        (ramp.cascode_bias, ["PC", "VDD"], "PC"),
        (startup.pullup, ["SU", "VDD"], "VSS"),
        TAP,
        (source, ["VDD", "RX"], "PB"),
        (ramp.cascode, ["RX", "RAMP"], "PC"),
    ])


# The input pair and the mirror are common-centroid (A B B A) with a dummy
# finger at each end, as in the regulator's amplifier. RAMP takes the outer
# fingers of the pair, on the mirror's diode side. The pair and the mirror
# start their rows, next to the trunks, so that O1 and D1, whose wiring slows
# the comparator most, run the shortest tracks.

def comparator_nfets(draw, converter):
    comparator = converter.comparator
    output = comparator.output
    return ldo._transistor_row(draw, NFET, "ptap", "VSS", [
        (_half(comparator.mirror), ["D1", "D1", "VSS", "O1", "VSS", "D1", "D1"], "D1"),
        (_half(comparator.mirror), ["VSS", "O2", "VSS"], "O1"),
        TAP,
        (Device(output.nfet_w, output.length), ["OUT", "VSS"], "O2"),
    ])


def comparator_pfets(draw, converter):
    comparator, unit = converter.comparator, converter.bias.pfet
    output = comparator.output
    tail = converter.sizes.tail
    return ldo._transistor_row(draw, PFET, "ntap", "VDD", [
        (_half(comparator.input), ["D1", "D1", "TAIL", "O1", "TAIL", "D1", "D1"],
         ["D1", "RAMP", "AIN", "AIN", "RAMP", "D1"]),
        (unit, alternate("VDD", "TAIL", tail), "PB"),
        TAP,
        (unit, alternate("VDD", "O2", tail // 2), "PB"),
        (Device(output.pfet_w, output.length), ["OUT", "VDD"], "O2"),
    ])


def passive_row(draw, converter):
    resistor = draw.resistor(converter.bias.resistor, [("RS", "VSS")])
    return [[draw.tap("ptap", resistor.height, "VSS"), resistor,
             draw.tap("ptap", resistor.height, "VSS")]]


# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------

def channel_order(nets):
    """Quiet nets in QUIET's order, then the rest in their own order with the
    supplies last, then the switching nets."""
    quiet = [net for net in QUIET if net in nets]
    switching = [net for net in SWITCHING if net in nets]
    rest = [net for net in nets if net not in quiet and net not in switching]
    rest.sort(key=lambda net: net in ("VDD", "VSS"))
    return quiet + rest + switching


def _channel(placed):
    """The channel over a placed row, its tracks in channel_order."""
    channel = ldo._channel(placed)
    return Channel(channel.bottom, channel_order(channel.nets))


def trunk_order(nets):
    """The trunk nets in TRUNK_ORDER, refused when one is not in it."""
    unplaced = sorted(set(nets) - set(TRUNK_ORDER))
    if unplaced:
        raise RouteError(f"no trunk place is given for {', '.join(unplaced)}")
    return [net for net in TRUNK_ORDER if net in nets]


def draw(converter):
    """lysro_adc: the bias, start-up and ramp rows, then the comparator inside
    a p+ guard ring, with the ramp capacitor beside them."""
    if converter.sizes is None:
        raise ValueError("the converter is not sized yet")
    layout = db.Layout()
    layout.dbu = layers.DBU
    top = Canvas(layout, CELL)
    draw_ = Drawer(layout, CELL)
    sizes = converter.sizes

    passive = passive_row(draw_, converter)
    open_rows = [passive, [bias_nfets(draw_, converter)], [bias_pfets(draw_, converter)]]
    ringed_rows = [[comparator_nfets(draw_, converter)], [comparator_pfets(draw_, converter)]]

    # Ramp capacitor in one column, its units above each other
    ramp = draw_.capacitor(sizes.capacitor_side, 1, converter.ramp.capacitors, "RAMP", "VSS")
    capacitor_nets = {pin.net for pin in ramp.pins}

    row_nets = [set().union(*(item.nets() for group in row for item in group))
                for row in open_rows + ringed_rows]
    trunk_nets = trunk_order(ldo._trunk_nets(row_nets, capacitor_nets, PORTS))
    rows_left = snap(len(trunk_nets) * TRUNK_PITCH + tap.RING_WIDTH + RING_SPACE + MARGIN)

    # The guard ring's inner right edge, and the row of the reset switch ending
    # flush with the widest open row or the ring, whichever reaches further,
    # so that the switch faces the capacitor
    widths = [ldo.row_offsets(groups)[1] for groups in open_rows + ringed_rows]
    ring_right = snap_up(snap(rows_left + max(widths[len(open_rows):])) + RING_SPACE)
    edge = max(snap(rows_left + max(widths[:len(open_rows)])),
               snap(ring_right + tap.RING_WIDTH))
    lefts = [rows_left] * len(open_rows)
    lefts[RESET_ROW] = snap(edge - widths[RESET_ROW])

    base = snap(MARGIN + len(ramp.pins) * ldo.STRAP_PITCH + STRAP_SPACE)
    router = Router(top)
    rows, channels = ldo.place_rows(top, open_rows, lefts, base, _channel)

    ring_bottom = snap(channels[-1].top + ROW_GAP + tap.RING_WIDTH)
    ringed, ringed_channels, ring_top = ldo.place_ringed(top, ringed_rows, rows_left,
                                                         ring_bottom, _channel)
    rows += ringed
    channels += ringed_channels
    ldo.route_rows(router, trunk_nets, rows, channels)

    # Guard ring around the comparator, tied to VSS where its VSS tracks cross it
    inner = (snap(rows_left - RING_SPACE), ring_bottom, ring_right, ring_top)
    outer = tap.guard_ring(top, *inner)
    ring_x = snap((outer[0] + inner[0]) / 2)
    for channel in ringed_channels:
        if "VSS" in channel.nets:
            ldo._tie(top, router, ring_x, channel.track("VSS"))

    # Capacitor beside the rows, never over them (capm.10), with its straps
    # in the gap below
    left = snap_up(max(outer[2], max(item.right for placed in rows for item in placed))
                   + CAP_GAP)
    top.place(ramp.cell, left, base)
    tabs = [(snap(left + pin.x0), snap(left + pin.x1), base, pin.net) for pin in ramp.pins]
    ldo._straps(top, router, tabs, snap(base - STRAP_SPACE))

    # Ports on their trunks at the bottom edge
    router.finish(reach={net: 0 for net in PORTS})
    for net in PORTS:
        x = router.trunks[net]
        top.rect(layers.MET3_PIN, snap(x - TRUNK_HALF), 0, snap(x + TRUNK_HALF), PORT_LENGTH)
        top.label(layers.MET3_LABEL, net, x, snap(PORT_LENGTH / 2))
    return layout, top.cell
