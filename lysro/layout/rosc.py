# ==============================================================================
# rosc.py                Top assembler for lysro_rosc
# ==============================================================================

import klayout.db as db

from . import layers, ldo, ring, rules
from .canvas import Canvas, snap, snap_up
from .router import RouteError

CELL = "lysro_rosc"

# Placement and straps, in um
RING_CLEAR   = 3.0      # regulator's rows and channels to the ring's box
PLATE_CLEAR  = 2.0      # ring's box to the decoupling plate
CAPM_CLEAR   = 1.5      # own met3 to the decoupling array (Magic's capm.11 is 1.34)
STRAP_INNER  = 0.6      # strap edge past its rail's centre, toward the row
STRAP_OUTER  = 1.5      # strap edge past the ring's box, away from the row
STACK_PITCH  = 4.0      # between via stacks along a rail
STACK_CLEAR  = 1.2      # via stack to a signal riser on the same rail line
WIRE_HALF    = 0.2      # SENSE and CLK on met3, as wide as a trunk
PAD_HALF     = 0.7      # met3 landing of the VSS trunk under its strap
BRIDGE_LAND  = 1.4      # VSS strap's end over the met3 bridge to the bottom plate
BRIDGE_OVERLAP = 0.1    # bridge onto the bottom plate, short of its capm
BRIDGE_CLEAR = 1.0      # last ground stack to the bridge, for met3.3d
PORT_LENGTH  = 1.0

# Cuts of each via stack, side by side along the rail
CUTS = 2
VIA1_PITCH = rules.VIA1 + rules.VIA1_SPACE
VIA2_PITCH = rules.VIA2 + rules.VIA2_SPACE
VIA3_PITCH = rules.VIA3 + rules.VIA3_SPACE
MET3_AREA  = 0.24       # m3.6


# ------------------------------------------------------------------------------
# Regulator landmarks
# ------------------------------------------------------------------------------

def _um_box(box, dbu=layers.DBU):
    return db.DBox(box.left * dbu, box.bottom * dbu, box.right * dbu, box.top * dbu)


def _dbu_box(left, bottom, right, top):
    return db.Box(*(round(value / layers.DBU) for value in (left, bottom, right, top)))


def pin_box(cell, pin_layer, label_layer, name):
    """The pin rectangle of cell that carries the label name."""
    layout = cell.layout()
    points = [shape.text.trans.disp for shape in
              cell.shapes(layout.layer(*label_layer)).each(db.Shapes.STexts)
              if shape.text.string == name]
    boxes = [shape.bbox() for shape in cell.shapes(layout.layer(*pin_layer)).each()
             if not shape.is_text() and any(shape.bbox().contains(point) for point in points)]
    if len(boxes) != 1:
        raise RouteError(f"{cell.name} has {len(boxes)} pins named {name} on "
                         f"{pin_layer[0]}/{pin_layer[1]}, not one")
    return boxes[0]


def _piece(cell, pair, box):
    """The merged shape of one layer, through the hierarchy, that holds box."""
    region = db.Region(cell.begin_shapes_rec(cell.layout().layer(*pair))).merged()
    pieces = [polygon for polygon in region.each() if (db.Region(box) - db.Region(polygon)).is_empty()]
    if len(pieces) != 1:
        raise RouteError(f"no single {pair[0]}/{pair[1]} shape of {cell.name} holds {box}")
    return pieces[0]


class Regulator:
    """Where the top cell meets lysro_ldo, read from its drawn shapes."""

    def __init__(self, cell):
        self.cell = cell
        self.box = _um_box(cell.bbox())
        self.ports = {name: _um_box(pin_box(cell, layers.MET3_PIN, layers.MET3_LABEL, name))
                      for name in ldo.PORTS}

        # Decoupling array: the met4 sheet over its top plates holds the VREG
        # pin. Its tab and strap run on to the trunks, so the sheet's edges are
        # read across the pin, in a row and in a column.
        vreg = pin_box(cell, layers.MET4_PIN, layers.MET4_LABEL, "VREG")
        self.plate = db.Region(_piece(cell, layers.MET4, vreg))
        whole = cell.bbox()
        across = self._holding(db.Box(whole.left, vreg.bottom, whole.right, vreg.top), vreg)
        along = self._holding(db.Box(vreg.left, whole.bottom, vreg.right, whole.top), vreg)
        self.plate_box = db.DBox(_um_box(across).left, _um_box(along).bottom,
                                 _um_box(across).right, _um_box(along).top)
        self.bottom_plate = _um_box(_piece(cell, layers.MET3, vreg).bbox())

        # Trunks of the two nets that the ring joins, each a met3 column up
        # from its port
        self.trunks = {name: _um_box(_piece(cell, layers.MET3,
                                            pin_box(cell, layers.MET3_PIN,
                                                    layers.MET3_LABEL, name)).bbox())
                       for name in ("VSS", "SENSE")}

        # Top of everything left of the capacitors
        left = db.Region()
        limit = _dbu_box(self.box.left, self.box.bottom,
                         self.plate_box.left - CAPM_CLEAR, self.box.top)
        layout = cell.layout()
        for index in layout.layer_indexes():
            left += db.Region(cell.begin_shapes_rec(index)) & db.Region(limit)
        self.rows_top = _um_box(left.bbox()).top

    def _holding(self, band, box):
        pieces = [polygon.bbox() for polygon in (self.plate & db.Region(band)).merged().each()
                  if polygon.bbox().contains(box.center())]
        if len(pieces) != 1:
            raise RouteError(f"the decoupling sheet of {self.cell.name} is not found")
        return pieces[0]

    def plate_spans(self, bottom, top, x):
        """Whether the decoupling sheet covers x over bottom to top."""
        box = _dbu_box(x, bottom, snap(x + 1.0), top)
        return (db.Region(box) - self.plate).is_empty()


# ------------------------------------------------------------------------------
# Via stacks
# ------------------------------------------------------------------------------

def _cut_row(canvas, pair, size, pitch, x, y, count):
    span = size + (count - 1) * pitch
    first = snap(x - span / 2 + size / 2)
    for index in range(count):
        canvas.square(pair, snap(first + index * pitch), y, size)
    return span


def stack(canvas, x, y, top=layers.MET4, cuts=CUTS):
    """Vias from a met1 rail at (x, y) up to met3 or met4, cuts side by side."""
    via1 = _cut_row(canvas, layers.VIA1, rules.VIA1, VIA1_PITCH, x, y, cuts)
    via2 = _cut_row(canvas, layers.VIA2, rules.VIA2, VIA2_PITCH, x, y, cuts)

    half_x = max(via1 / 2 + rules.MET_ENCL_VIA1_2, via2 / 2 + rules.MET2_ENCL_VIA2)
    half_y = max(rules.VIA1 / 2 + rules.MET_ENCL_VIA1, rules.VIA2 / 2 + rules.MET2_ENCL_VIA2)
    canvas.rect(layers.MET2, snap(x - snap_up(half_x)), snap(y - snap_up(half_y)),
                snap(x + snap_up(half_x)), snap(y + snap_up(half_y)))

    half_x = via2 / 2 + rules.MET3_ENCL_VIA2
    half_y = rules.VIA2 / 2 + rules.MET3_ENCL_VIA2
    if top == layers.MET4:
        via3 = _cut_row(canvas, layers.VIA3, rules.VIA3, VIA3_PITCH, x, y, cuts)
        half_x = max(half_x, via3 / 2 + rules.MET3_ENCL_VIA3_2)
        half_y = max(half_y, rules.VIA3 / 2 + rules.MET3_ENCL_VIA3_2)
    half_y = max(half_y, MET3_AREA / (4 * half_x))
    canvas.rect(layers.MET3, snap(x - snap_up(half_x)), snap(y - snap_up(half_y)),
                snap(x + snap_up(half_x)), snap(y + snap_up(half_y)))
    return snap_up(half_x), snap_up(half_y)


def stack_places(left, right, avoid):
    """x of the stacks along a rail from left to right, clear of each x in avoid."""
    count = max(1, int((right - left) // STACK_PITCH) + 1)
    step = (right - left) / max(1, count - 1) if count > 1 else 0
    places = [snap(left + index * step) for index in range(count)]
    return [x for x in places if all(abs(x - other) >= STACK_CLEAR for other in avoid)]


# ------------------------------------------------------------------------------
# Assembly
# ------------------------------------------------------------------------------

def _copy(layout, source):
    """A copy of source and its subcells in layout, under the same name."""
    cell = layout.create_cell(source.name)
    cell.copy_tree(source)
    return cell


def draw(design):
    layout = db.Layout()
    layout.dbu = layers.DBU
    top = Canvas(layout, CELL)

    # The drawers' layouts must outlive the copies
    regulator_layout, regulator_drawn = ldo.draw(design)
    ring_layout, ring_drawn, frame = ring.draw_framed(design)
    regulator_cell = _copy(layout, regulator_drawn)
    ring_cell = _copy(layout, ring_drawn)
    regulator = Regulator(regulator_cell)
    ring_box = _um_box(ring_cell.bbox())

    # Ring in the corner above the amplifier rows and left of the decoupling,
    # so that the top cell keeps the regulator's outline
    x = snap(regulator.plate_box.left - PLATE_CLEAR - ring_box.width())
    y = snap_up(regulator.rows_top + RING_CLEAR - ring_box.bottom)
    vss_x = snap((regulator.trunks["VSS"].left + regulator.trunks["VSS"].right) / 2)
    if x - ring_box.left < vss_x + PAD_HALF + RING_CLEAR:
        raise RouteError(f"the ring ({ring_box.width():.3f} um) does not fit between the "
                         f"trunks and the decoupling of {regulator.cell.name}")
    if y + ring_box.top + STRAP_OUTER > regulator.box.top:
        raise RouteError(f"the ring does not fit under the top of {regulator.cell.name}")
    top.place(regulator_cell, 0, 0)
    top.place(ring_cell, x, y)

    row_left, row_right = snap(x + frame.row_left), snap(x + frame.row_right)
    vss_rail = snap(y + frame.vss_rail)
    vdd_rail = snap(y + frame.vdd_rail)
    sense_x = snap((row_left + row_right) / 2)
    clock_x = snap(x + frame.clock[0])
    clock_y = snap(y + frame.clock[1])

    # VREG: a met4 strap from the decoupling sheet over the ring's supply rail,
    # with a via stack onto the rail every STACK_PITCH
    strap_bottom = snap(vdd_rail - STRAP_INNER)
    strap_top = snap(y + ring_box.top + STRAP_OUTER)
    plate_x = snap(regulator.plate_box.left)
    if not regulator.plate_spans(strap_bottom, strap_top, plate_x):
        raise RouteError("the VREG strap does not land on the decoupling sheet")
    top.rect(layers.MET4, snap(x + ring_box.left), strap_bottom, snap(plate_x + 1.0), strap_top)
    for place in stack_places(snap(row_left + 1.0), snap(row_right - 1.0), (sense_x, clock_x)):
        stack(top, place, vdd_rail)

    # VSS: the regulator's VSS trunk rises into a met4 strap over the ring's
    # ground rail, with a via stack onto the rail every STACK_PITCH
    trunk = regulator.trunks["VSS"]
    strap_bottom = snap(y + ring_box.bottom - STRAP_OUTER)
    strap_top = snap(vss_rail + STRAP_INNER)
    middle = snap((strap_bottom + strap_top) / 2)
    top.rect(layers.MET3, snap(trunk.left), snap(trunk.top - 1.0), snap(trunk.right), middle)
    top.rect(layers.MET3, snap(vss_x - PAD_HALF), snap(middle - PAD_HALF),
             snap(vss_x + PAD_HALF), snap(middle + PAD_HALF))
    _cut_array(top, vss_x, middle)
    top.rect(layers.MET4, snap(vss_x - PAD_HALF), strap_bottom,
             snap(x + ring_box.right), strap_top)

    # The decoupling's bottom plate joins the VSS strap on met3, so the ring's
    # ground reaches it directly and not through the regulator's trunks
    bottom_plate = regulator.bottom_plate
    if not (bottom_plate.bottom <= strap_bottom and strap_top <= bottom_plate.top):
        raise RouteError("the VSS strap does not face the decoupling's bottom plate")
    strap_right = snap(x + ring_box.right)
    bridge_left = snap(strap_right - BRIDGE_LAND)
    top.rect(layers.MET3, bridge_left, strap_bottom,
             snap(bottom_plate.left + BRIDGE_OVERLAP), strap_top)
    last = snap(min(row_right - 1.0, bridge_left - BRIDGE_CLEAR))
    for place in stack_places(snap(row_left + 1.0), last, ()):
        stack(top, place, vss_rail)
    for row in (snap(middle - VIA3_PITCH), middle, snap(middle + VIA3_PITCH)):
        _cut_row(top, layers.VIA3, rules.VIA3, VIA3_PITCH, snap(strap_right - BRIDGE_LAND / 2),
                 row, 2)

    # SENSE: its own riser from the middle of the supply rail, over the ring
    # and back to the top of the regulator's SENSE trunk
    stack(top, sense_x, vdd_rail, top=layers.MET3)
    trunk = regulator.trunks["SENSE"]
    sense_trunk = snap((trunk.left + trunk.right) / 2)
    turn = snap(y + ring_box.top + STRAP_OUTER / 2)
    _wire(top, sense_x, vdd_rail, sense_x, turn)
    _wire(top, sense_trunk, turn, sense_x, turn)
    _wire(top, sense_trunk, snap(trunk.top - 1.0), sense_trunk, turn)

    # CLK: a riser from the buffer's output to a pin on the top edge
    stack(top, clock_x, clock_y, top=layers.MET3, cuts=1)
    _wire(top, clock_x, clock_y, clock_x, snap(regulator.box.top - WIRE_HALF))
    _pin(top, "CLK", snap(clock_x - WIRE_HALF), snap(regulator.box.top - PORT_LENGTH),
         snap(clock_x + WIRE_HALF), regulator.box.top)

    # The regulator's own port pins, labelled again in the top cell
    for name in ("VIN", "VSS", "VREF", "VREG"):
        box = regulator.ports[name]
        _pin(top, name, snap(box.left), snap(box.bottom), snap(box.right), snap(box.top))
    return layout, top.cell


def _cut_array(canvas, x, y):
    """2 x 2 via3 cuts at (x, y)."""
    offset = VIA3_PITCH / 2
    for dx in (-offset, offset):
        for dy in (-offset, offset):
            canvas.square(layers.VIA3, snap(x + dx), snap(y + dy), rules.VIA3)


def _wire(canvas, x0, y0, x1, y1):
    """met3 from one point to another along one axis, WIRE_HALF either side."""
    canvas.rect(layers.MET3, snap(min(x0, x1) - WIRE_HALF), snap(min(y0, y1) - WIRE_HALF),
                snap(max(x0, x1) + WIRE_HALF), snap(max(y0, y1) + WIRE_HALF))


def _pin(canvas, name, x0, y0, x1, y1):
    canvas.rect(layers.MET3, x0, y0, x1, y1)
    canvas.rect(layers.MET3_PIN, x0, y0, x1, y1)
    canvas.label(layers.MET3_LABEL, name, snap((x0 + x1) / 2), snap((y0 + y1) / 2))
