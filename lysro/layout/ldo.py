# ==============================================================================
# ldo.py                 Regulator placer for lysro_ldo
# ==============================================================================

import math

import klayout.db as db

from ..design import Device
from . import block as blocks
from . import layers, mim, mos, resistor, rules, tap
from .canvas import Canvas, snap, snap_up
from .router import Channel, Placed, RouteError, Router, channel_nets
from .router import STRAP_HALF, STRAP_PITCH, TRUNK_HALF, TRUNK_PITCH, VIA1_END

CELL = "lysro_ldo"

NFET   = "nfet_01v8_lvt"
PFET   = "pfet_01v8_lvt"
NATIVE = "nfet_03v3_nvt"

PORTS = ("VIN", "VSS", "VREF", "VREG", "SENSE")

# Marks a tap block between device groups of a row
TAP = None

# Placement, in um
MARGIN      = 0.5       # trunks to the guard ring, and bottom edge to the lowest strap
ROW_GAP     = 0.5       # channel top to the next row
CHANNEL_GAP = 0.3       # tallest block of a row to its channel
KIND_GAP    = 1.0       # between blocks of other implants or oxides
RING_SPACE  = 1.0       # rows and channels to the inner edge of the guard ring
CAP_GAP     = 2.0       # rows to the capacitors
CAP_SPACE   = 1.0       # between capacitors of one row
STRAP_SPACE = 0.6       # capacitor edge to its nearest strap
PORT_LENGTH = 1.0       # port pins at the bottom edge


# ------------------------------------------------------------------------------
# Device groups
# ------------------------------------------------------------------------------

def alternate(first, second, fingers):
    """Columns first, second, first, ... for the given number of fingers."""
    return [first if index % 2 == 0 else second for index in range(fingers + 1)]


def interleave(top, bottom):
    """Divider order with the top units spread evenly among the bottom ones."""
    total = top + bottom
    places = {int((index + 0.5) * total / top) for index in range(top)}
    return ["top" if index in places else "bottom" for index in range(total)]


def chain_nets(start, end, count, prefix):
    nets = [start] + [f"{prefix}{index}" for index in range(1, count)] + [end]
    return list(zip(nets, nets[1:]))


class Drawer:
    def __init__(self, layout, cell=CELL):
        self.layout = layout
        self.cell = cell
        self.count = 0

    def name(self):
        self.count += 1
        return f"{self.cell}_b{self.count:02d}"

    def mos(self, kind, device, columns, gates):
        return blocks.check(mos.block(self.layout, self.name(), kind, device.w, device.l,
                                      columns, gates))

    def tap(self, kind, height, net):
        return blocks.check(mos.tap_block(self.layout, self.name(), kind, height, net))

    def resistor(self, device, units, internal=()):
        return blocks.check(resistor.block(self.layout, self.name(), device.w, device.l,
                                           units, internal))

    def capacitor(self, side, columns, rows, top_net, bottom_net):
        return mim.array(self.layout, self.name(), side, columns, rows, top_net, bottom_net)


def _half(device):
    """One of two fingers of a device."""
    return Device(round(device.w / 2, 4), device.l)


# The input pair and the mirror are common-centroid (A B B A) with a dummy
# finger at each end of the same diffusion, so that both devices see the same
# edges. A dummy's gate, source and drain are all on D1, which leaves it
# without current, and lvs drops it as a shorted device.

def pfet_row(draw, design):
    regulator = design.regulator
    bias, startup, amplifier = regulator.bias, regulator.startup, regulator.amplifier
    pair = _half(amplifier.input)
    return _transistor_row(draw, PFET, "ntap", "VIN", [
        (bias.pfet, ["NB", "VIN", "PB"], "PB"),
        (bias.pfet, alternate("VIN", "TAIL", 2) + ["X", "VIN"], "PB"),
        TAP,
        (amplifier.cascode, ["X", "GATE", "X"], "PC"),
        (amplifier.cascode_bias, ["PC", "VIN"], "PC"),
        (pair, ["D1", "D1", "TAIL", "O1", "TAIL", "D1", "D1"],
         ["D1", "FB", "VF", "VF", "FB", "D1"]),
        TAP,
        (startup.pullup, ["SU", "VIN"], "VSS"),
    ])


def nfet_row(draw, design):
    regulator = design.regulator
    bias, startup = regulator.bias, regulator.startup
    load = Device(regulator.amplifier.load_w, regulator.sizes.load_l)
    return _transistor_row(draw, NFET, "ptap", "VSS", [
        (bias.nfet, ["NB", "VSS", "PC"], "NB"),
        (bias.nfet, alternate("PB", "RS", bias.ratio), "NB"),
        (_half(startup.sense), ["SU", "VSS", "SU"], "NB"),
        (startup.kick, ["PB", "VSS"], "SU"),
        TAP,
        (_half(load), ["D1", "D1", "VSS", "O1", "VSS", "D1", "D1"], "D1"),
        (load, ["VSS", "GATE", "VSS"], "O1"),
        TAP,
        (bias.nfet, alternate("VREG", "VSS", regulator.sizes.sink_count), "NB"),
    ])


def _transistor_row(draw, kind, tap, net, groups):
    """Device blocks with a tap at both ends and wherever TAP stands."""
    devices = [group if group is TAP else draw.mos(kind, *group) for group in groups]
    height = max(item.height for item in devices if item is not TAP)
    return [draw.tap(tap, height, net) if item is TAP else item
            for item in [TAP] + devices + [TAP]]


def passive_row(draw, design):
    """Resistors, then the native follower, each group with its own taps."""
    regulator = design.regulator
    divider, filter_ = regulator.divider, regulator.filter

    top = chain_nets("SENSE", "FB", divider.top, "DT")
    bottom = chain_nets("FB", "VSS", divider.bottom, "DB")
    units = [("VSS", "VSS")]
    for side in interleave(divider.top, divider.bottom):
        units.append(top.pop(0) if side == "top" else bottom.pop(0))
    units.append(("VSS", "VSS"))

    # The filter is a serpentine, so every other unit is turned over
    chain = chain_nets("VREF", "VF", filter_.count, "F")
    serpentine = [pair if index % 2 == 0 else pair[::-1] for index, pair in enumerate(chain)]

    resistors = [
        draw.resistor(regulator.bias.resistor, [("RS", "VSS")]),
        draw.resistor(divider.unit, units),
        draw.resistor(filter_.unit, serpentine, internal=[b for _, b in chain[:-1]]),
    ]
    follower = regulator.pass_fet
    native = draw.mos(NATIVE, Device(follower.w, follower.l),
                      alternate("VREG", "VIN", follower.count), "GATE")

    height = max(item.height for item in resistors)
    groups = [[draw.tap("ptap", height, "VSS")] + resistors + [draw.tap("ptap", height, "VSS")]]
    groups.append([draw.tap("ptap_03v3", native.height, "VSS"), native,
                   draw.tap("ptap_03v3", native.height, "VSS")])
    return groups


# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------

def row_offsets(groups):
    """Offset of each block from the row's left edge, edge to edge within a
    group and KIND_GAP between groups, and the row's width."""
    offsets, x = [], 0.0
    for group in groups:
        for item in group:
            offsets.append((item, x))
            x = snap(x + item.width)
        x = snap(x + KIND_GAP)
    return offsets, snap(x - KIND_GAP)


def place_row(canvas, groups, x, y):
    """Blocks at their row_offsets from x."""
    placed = []
    for item, offset in row_offsets(groups)[0]:
        left = snap(x + offset)
        placed.append(Placed(item, left, y))
        canvas.place(item.cell, left, y)

    pins = sorted(((net, stub) for item in placed for net, stub, _ in item.pins()),
                  key=lambda pin: pin[1])
    for (net, left), (other, right) in zip(pins, pins[1:]):
        if right - left < blocks.STUB_PITCH - 1e-6:
            raise RouteError(f"stubs of {net} and {other} at {left} and {right} um collide")
    return placed


def _channel(placed):
    """The channel over a placed row, one track for each of its nets."""
    return Channel(snap(max(item.top for item in placed) + CHANNEL_GAP), channel_nets(placed))


def place_rows(canvas, rows, lefts, y, channel_of=_channel):
    """Rows of groups placed from y up, each from its own left edge, with its
    channel above it: the placed rows and their channels."""
    placed_rows, channels = [], []
    for groups, left in zip(rows, lefts):
        placed = place_row(canvas, groups, left, y)
        channel = channel_of(placed)
        placed_rows.append(placed)
        channels.append(channel)
        y = snap(channel.top + ROW_GAP)
    return placed_rows, channels


def place_ringed(canvas, rows, left, ring_bottom, channel_of=_channel):
    """Rows placed from a guard ring's bottom edge up: the placed rows, their
    channels and the ring's top edge."""
    placed_rows, channels = place_rows(canvas, rows, [left] * len(rows),
                                       snap(ring_bottom + RING_SPACE), channel_of)
    return placed_rows, channels, snap(channels[-1].top + RING_SPACE - ROW_GAP)


def route_rows(router, trunk_nets, rows, channels):
    """Trunks from the left edge in the given order, and every row's stubs."""
    for index, net in enumerate(trunk_nets):
        router.trunk(net, snap(TRUNK_HALF + index * TRUNK_PITCH))
    for placed, channel in zip(rows, channels):
        router.row(placed, channel)


def _trunk_nets(row_nets, capacitor_nets, ports=PORTS):
    """Nets that leave their row's channel, ports first."""
    rows = {}
    for index, nets in enumerate(row_nets):
        for net in nets:
            rows.setdefault(net, set()).add(index)
    nets = {net for net, where in rows.items() if len(where) > 1}
    nets |= set(capacitor_nets)
    return list(ports) + sorted(nets - set(ports))


def draw(design):
    layout = db.Layout()
    layout.dbu = layers.DBU
    top = Canvas(layout, CELL)
    draw_ = Drawer(layout)
    regulator = design.regulator
    sizes = regulator.sizes

    passive = passive_row(draw_, design)
    nfets = nfet_row(draw_, design)
    pfets = pfet_row(draw_, design)

    # Capacitors, each with its plates as met4 tabs on its bottom edge
    miller = draw_.capacitor(sizes.compensation_side, 1, 1, "O1", "GATE")
    filter_cap = draw_.capacitor(sizes.filter_side, regulator.filter.capacitors, 1, "VF", "VSS")
    decoupling = draw_.capacitor(sizes.decoupling_side, *grid(regulator.decoupling.count),
                                 "VREG", "VSS")
    capacitor_rows = [[miller, filter_cap], [decoupling]]
    capacitor_nets = {pin.net for row in capacitor_rows for item in row for pin in item.pins}

    # Trunks first, since the rows start right of them
    row_nets = [set().union(*(item.nets() for group in row for item in group))
                for row in (passive, [nfets], [pfets])]
    trunk_nets = _trunk_nets(row_nets, capacitor_nets)
    rows_left = snap(len(trunk_nets) * TRUNK_PITCH + tap.RING_WIDTH + RING_SPACE + MARGIN)

    # Rows from the bottom: passives, then the amplifier inside its guard ring.
    # They and the first capacitor row start above that row's straps.
    base = snap(MARGIN + _tab_count(capacitor_rows[0]) * STRAP_PITCH + STRAP_SPACE)
    router = Router(top)
    rows, channels = place_rows(top, [passive], [rows_left], base)

    ring_bottom = snap(channels[-1].top + ROW_GAP + tap.RING_WIDTH)
    ringed, ringed_channels, ring_top = place_ringed(top, [[nfets], [pfets]], rows_left,
                                                     ring_bottom)
    rows += ringed
    channels += ringed_channels

    # Trunks at the left, ports first
    route_rows(router, trunk_nets, rows, channels)

    # Guard ring around the amplifier rows, tied to VSS where the VSS tracks cross it
    right = max(item.right for placed in rows[1:] for item in placed)
    inner = (snap(rows_left - RING_SPACE), ring_bottom, snap_up(right + RING_SPACE), ring_top)
    outer = tap.guard_ring(top, *inner)
    ring_x = snap((outer[0] + inner[0]) / 2)
    for channel in channels[1:]:
        if "VSS" in channel.nets:
            _tie(top, router, ring_x, channel.track("VSS"))

    # Capacitors beside the rows, never over them, because capm must not
    # straddle diffusion, poly, li or met1 (capm.10). Each capacitor row has
    # its straps in the gap below it.
    left = snap_up(max(outer[2], max(item.right for item in rows[0])) + CAP_GAP)
    y, corners = base, {}
    for index, row in enumerate(capacitor_rows):
        if index:
            y = snap(y + 2 * STRAP_SPACE + _tab_count(row) * STRAP_PITCH)
        x, tabs = left, []
        for item in row:
            top.place(item.cell, x, y)
            corners[item.cell.name] = (x, y)
            tabs += [(snap(x + pin.x0), snap(x + pin.x1), y, pin.net) for pin in item.pins]
            x = snap_up(x + item.width + CAP_SPACE)
        _straps(top, router, tabs, snap(y - STRAP_SPACE))
        y = snap(y + max(item.height for item in row))

    # Ports on their trunks at the bottom edge, and VREG once more on the
    # decoupling's top plate, where the level above can strap it short and wide
    router.finish(reach={net: 0 for net in PORTS})
    for net in PORTS:
        x = router.trunks[net]
        top.rect(layers.MET3_PIN, snap(x - TRUNK_HALF), 0, snap(x + TRUNK_HALF), PORT_LENGTH)
        top.label(layers.MET3_LABEL, net, x, snap(PORT_LENGTH / 2))
    x, y = corners[decoupling.cell.name]
    middle = (snap(x + mim.EDGE_CAPM + sizes.decoupling_side / 2),
              snap(y + mim.FIRST_ROW + sizes.decoupling_side / 2))
    plate = db.Region(top.cell.begin_shapes_rec(top.layer(layers.MET4)))
    box = db.Box(*(round(value / layers.DBU) for value in
                   (middle[0] - 1, middle[1] - 1, middle[0] + 1, middle[1] + 1)))
    if not (db.Region(box) - plate).is_empty():
        raise RouteError("the decoupling's top plate does not cover its VREG pin")
    top.rect(layers.MET4_PIN, snap(middle[0] - 1), snap(middle[1] - 1),
             snap(middle[0] + 1), snap(middle[1] + 1))
    top.label(layers.MET4_LABEL, "VREG", *middle)
    return layout, top.cell


def grid(count):
    """Columns and rows of a capacitor array of count units, near square."""
    columns = math.ceil(math.sqrt(count))
    if count % columns:
        return count, 1
    return columns, count // columns


def _tab_count(row):
    return sum(len(item.pins) for item in row)


def _tie(canvas, router, x, y):
    """mcon and via1 from the guard ring's li up to a VSS track."""
    canvas.square(layers.MCON, x, y, rules.MCON)
    canvas.rect(layers.MET1, snap(x - VIA1_END), snap(y - VIA1_END),
                snap(x + VIA1_END), snap(y + VIA1_END))
    canvas.square(layers.VIA1, x, y, rules.VIA1)
    router.extend(y, "VSS", x)


def _straps(canvas, router, tabs, top):
    """One strap per tab, the leftmost tab's highest, so no tab crosses another's strap."""
    for index, (left, right, tab_bottom, net) in enumerate(sorted(tabs)):
        y = snap(top - STRAP_HALF - index * STRAP_PITCH)
        canvas.rect(layers.MET4, left, snap(y - STRAP_HALF), right, tab_bottom)
        router.strap(net, y, right)
