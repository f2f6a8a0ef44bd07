# ==============================================================================
# guard_ring.py          Closed p+ guard ring tied to VSS
# ==============================================================================

import argparse
import math
import os
import sys
from dataclasses import dataclass

import klayout.db as db

from lysro.checks import stopped
from lysro.layout.layers import (
    CAPM, DIFF, GRID, LI, LI_LABEL, LICON, MCON, MET1, MET1_LABEL, MET1_PIN, MET2,
    MET2_LABEL, MET2_PIN, MET3, MET3_LABEL, MET3_PIN, MET4, MET4_LABEL, MET4_PIN,
    NWELL, PSDM, TAP, VIA1, VIA2, VIA3,
)

DEFAULT_CELL = "lysro_ring7"
SUPPLY_LABEL = "VSS"

GDS_HEADER = b"\x00\x06\x00\x02"
GZIP_MAGIC = b"\x1f\x8b"

# Label layer and the conductor it names
LABEL_LAYERS = (
    (MET4_LABEL, MET4),
    (MET4_PIN,   MET4),
    (MET3_LABEL, MET3),
    (MET3_PIN,   MET3),
    (MET2_LABEL, MET2),
    (MET2_PIN,   MET2),
    (MET1_LABEL, MET1),
    (MET1_PIN,   MET1),
    (LI_LABEL,   LI),
)

# Conductors from the tap up, in contact order. via3 joins met3 to met4,
# except on a MIM plate, where it joins the plate (capm) to met4 and not the
# bottom plate under it.
CONDUCTOR_STACK = (LICON, LI, MCON, MET1, VIA1, MET2, VIA2, MET3)

REQUIRED_LAYERS = (
    ("TAP",  TAP),
    ("PSDM", PSDM),
    ("DIFF", DIFF),
)


@dataclass
class Result:
    ok: bool
    message: str
    largest_gap_um: float | None = None
    devices: int = 0


class CheckFailure(Exception):
    pass


def fail(detail, largest_gap_um=None, devices=0):
    return Result(False, f"GUARD RING FAIL: {detail}", largest_gap_um, devices)


# ------------------------------------------------------------------------------
# Input
# ------------------------------------------------------------------------------

def read_layout(path):
    if not os.path.exists(path):
        raise CheckFailure(f"cannot read {path} (no such file)")
    try:
        with open(path, "rb") as stream:
            head = stream.read(4)
    except OSError as error:
        raise CheckFailure(f"cannot read {path} ({error.strerror})")

    # KLayout also reads OASIS, CIF, DXF and LEF, so a file that is not
    # GDSII must be turned away before the reader guesses a format.
    if not (head == GDS_HEADER or head[:2] == GZIP_MAGIC):
        raise CheckFailure(f"cannot read {path} (not a GDSII stream)")

    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        reason = " ".join(str(error).split())
        raise CheckFailure(f"cannot read {path} ({reason})")
    return layout


def top_labels(layout, cell):
    labels = []
    for label_layer, conductor in LABEL_LAYERS:
        index = layout.find_layer(*label_layer)
        if index is None:
            continue
        for shape in cell.shapes(index).each(db.Shapes.STexts):
            labels.append((shape.text.string.strip(), shape.text.trans.disp, conductor))
    return labels


def shapes_of(layout, cell, layer):
    return db.Region(cell.begin_shapes_rec(layout.layer(*layer)))


@dataclass
class Placement:
    origin: db.DPoint
    tap: db.Region
    diff: db.Region


def placements_of(layout, top, inner):
    # Every placement below the top cell, arrays member by member
    found = []
    search = db.RecursiveInstanceIterator(layout, top)
    search.targets = [inner.cell_index()]
    while not search.at_end():
        trans = search.trans() * search.current_inst_element().specific_cplx_trans()
        tap = shapes_of(layout, inner, TAP).transformed(trans).merged()
        diff = shapes_of(layout, inner, DIFF).transformed(trans).merged()
        origin = db.DPoint(trans.disp.x * layout.dbu, trans.disp.y * layout.dbu)
        found.append(Placement(origin, tap, diff))
        search.next()
    return found


# ------------------------------------------------------------------------------
# Ring geometry
# ------------------------------------------------------------------------------

def bridged(region, gap):
    # Sizing both edges of a gap by half its width closes it exactly, and
    # unlike a grow-and-shrink it also closes a gap across a corner.
    half = (gap + 1) // 2
    return region.sized(half) if half else region.merged()


def encloses(polygon, tap, diff, mode):
    ring = db.Region(polygon)
    targets = diff + (tap - ring)
    if mode == "hull":
        return (targets - ring.hulls()).is_empty()

    holes = ring.holes()
    if mode == "drawn":
        return (targets - holes).is_empty()

    # A grown ring may cover the edge of a device near it, never a whole one
    return (targets - ring - holes).is_empty() and diff.not_overlapping(holes).is_empty()


def find_ring(ptap, tap, diff, mode):
    # Gates are POLY over DIFF, so enclosing the diffusion encloses them
    extent = (diff + tap).bbox()
    for polygon in ptap.merged().each():
        if not extent.inside(polygon.bbox()):
            continue
        if mode != "hull" and polygon.holes() == 0:
            continue
        if encloses(polygon, tap, diff, mode):
            return polygon
    return None


def largest_gap(ptap, tap, diff, step):
    # Hulls only grow with the sizing, so the hull test is monotonic and a
    # binary search applies. The bridged ring is then checked in full.
    extent = (ptap + tap + diff).bbox()
    high = max(1, math.ceil(max(extent.width(), extent.height()) / step))
    if find_ring(bridged(ptap, high * step), tap, diff, "hull") is None:
        return None

    low = 0
    while high - low > 1:
        middle = (low + high) // 2
        if find_ring(bridged(ptap, middle * step), tap, diff, "hull"):
            high = middle
        else:
            low = middle

    gap = high * step
    if find_ring(bridged(ptap, gap), tap, diff, "bridged") is None:
        return None
    return gap


def outside_count(ptap, tap, diff):
    rings = [polygon for polygon in ptap.merged().each() if polygon.holes() > 0]
    if not rings:
        return None
    ring = max(rings, key=lambda polygon: polygon.area())
    region = db.Region(ring)
    targets = (diff + (tap - region)).merged()
    return targets.not_inside(region.holes()).count()


def locate_ring(ptap, tap, diff, step):
    """The enclosing ring, or None and why there is none."""
    if ptap.is_empty():
        return None, "no_tap", None
    ring = find_ring(ptap, tap, diff, "drawn")
    if ring is not None:
        return ring, None, None

    gap = largest_gap(ptap, tap, diff, step)
    if gap is not None:
        return None, "gap", gap
    outside = outside_count(ptap, tap, diff)
    if outside:
        return None, "outside", outside
    return None, "none", None


def shape_count(count):
    return f"{count} device {'shape' if count == 1 else 'shapes'}"


def inner_point(polygon):
    piece = max(polygon.decompose_trapezoids(), key=lambda part: part.area())
    return piece.bbox().center()


# ------------------------------------------------------------------------------
# Supply tie
# ------------------------------------------------------------------------------

def ring_labels(layout, cell, rings, labels):
    """Labels on the net of each ring, in the order of the rings."""
    netlist = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))

    def layer(pair):
        return netlist.make_polygon_layer(layout.layer(*pair), f"{pair[0]}_{pair[1]}")

    ptap = (layer(TAP) & layer(PSDM)) - layer(NWELL)
    netlist.register(ptap, "ptap")
    stack = [ptap] + [layer(pair) for pair in CONDUCTOR_STACK]
    conductors = dict(zip(CONDUCTOR_STACK, stack[1:]))
    for region in stack:
        netlist.connect(region)
    for lower, upper in zip(stack, stack[1:]):
        netlist.connect(lower, upper)

    capm, via3, met4 = layer(CAPM), layer(VIA3), layer(MET4)
    plate_cuts, wire_cuts = via3 & capm, via3 - capm
    netlist.register(plate_cuts, "plate_cuts")
    netlist.register(wire_cuts, "wire_cuts")
    conductors[MET4] = met4
    for region in (capm, plate_cuts, wire_cuts, met4):
        netlist.connect(region)
    netlist.connect(capm, plate_cuts)
    netlist.connect(plate_cuts, met4)
    netlist.connect(conductors[MET3], wire_cuts)
    netlist.connect(wire_cuts, met4)
    netlist.extract_netlist()

    label_nets = []
    for name, position, conductor in labels:
        net = netlist.probe_net(conductors[conductor], position)
        if net is not None:
            label_nets.append((name, net.cluster_id))

    found = []
    for ring in rings:
        ring_net = netlist.probe_net(ptap, inner_point(ring))
        if ring_net is None:
            raise CheckFailure("ring net not found by extraction")
        found.append(sorted({name for name, cluster in label_nets
                             if cluster == ring_net.cluster_id}))
    return found


# ------------------------------------------------------------------------------
# Check
# ------------------------------------------------------------------------------

def run_check(path, cell_name, around=None):
    layout = read_layout(path)
    cell = layout.cell(cell_name)
    if cell is None:
        return fail(f"cell {cell_name} not found in {path}")
    if around is None:
        return check_cell(layout, cell)
    return check_around(layout, cell, around)


def check_cell(layout, cell):
    cell_name = cell.name
    labels = top_labels(layout, cell)
    cell.flatten(-1, True)

    regions = {name: shapes_of(layout, cell, pair) for name, pair in REQUIRED_LAYERS}
    for name, pair in REQUIRED_LAYERS:
        if regions[name].is_empty():
            return fail(f"no {name} shapes ({pair[0]}/{pair[1]}) in cell {cell_name}")

    tap, diff = regions["TAP"].merged(), regions["DIFF"].merged()
    nwell = shapes_of(layout, cell, NWELL)
    ptap = ((tap & regions["PSDM"]) - nwell).merged()
    devices = diff.count()

    step = max(1, round(GRID / layout.dbu))
    ring, reason, amount = locate_ring(ptap, tap, diff, step)
    if reason == "no_tap":
        return fail("no closed guard ring (no p+ tap outside NWELL)", devices=devices)
    if reason == "gap":
        gap_um = round(amount * layout.dbu, 6)
        return fail(f"no closed guard ring (largest gap {gap_um:.3f} um)",
                    largest_gap_um=gap_um, devices=devices)
    if reason == "outside":
        return fail(f"no closed guard ring ({shape_count(amount)} outside the ring)",
                    devices=devices)
    if reason == "none":
        return fail("no closed guard ring (no p+ tap ring around the devices)",
                    devices=devices)

    fault = tie_fault(ring_labels(layout, cell, [ring], labels)[0], SUPPLY_LABEL)
    if fault:
        return fail(f"ring {fault}", devices=devices)

    return Result(True, f"GUARD RING PASS: closed p+ ring tied to VSS around {devices} devices",
                  None, devices)


def tie_fault(names, supply):
    """Why a ring net carrying these labels is not tied to VSS alone (shown as
    supply), or None."""
    if SUPPLY_LABEL not in names:
        found = ", ".join(names) if names else "none"
        return f"not tied to {supply} (labels on the ring net: {found})"
    others = [name for name in names if name != SUPPLY_LABEL]
    if others:
        return f"tied to {supply} and also to {', '.join(others)}"
    return None


def check_around(layout, top, inner_name):
    inner = layout.cell(inner_name)
    if inner is None or inner.cell_index() not in top.called_cells():
        return fail(f"cell {inner_name} not instantiated in {top.name}")

    # The top cell's own labels only, so a label inside the ring's cell never counts
    labels = top_labels(layout, top)
    for name, pair in (("TAP", TAP), ("DIFF", DIFF)):
        if shapes_of(layout, inner, pair).is_empty():
            return fail(f"no {name} shapes ({pair[0]}/{pair[1]}) in cell {inner_name}")
    placements = placements_of(layout, top, inner)

    top.flatten(-1, True)
    psdm = shapes_of(layout, top, PSDM)
    if psdm.is_empty():
        return fail(f"no PSDM shapes ({PSDM[0]}/{PSDM[1]}) in cell {top.name}")
    nwell = shapes_of(layout, top, NWELL)
    step = max(1, round(GRID / layout.dbu))
    devices = sum(placement.diff.count() for placement in placements)

    # The ring is drawn from the cell's own p+ tap, because a ring of a
    # neighbouring cell around the placement is not the cell's guard ring.
    places, rings = [], []
    for placement in placements:
        where = inner_name
        if len(placements) > 1:
            where += f" at {placement.origin.x:.3f}, {placement.origin.y:.3f}"
        ptap = ((placement.tap & psdm) - nwell).merged()
        ring, reason, amount = locate_ring(ptap, placement.tap, placement.diff, step)
        if reason == "no_tap":
            return fail(f"no closed guard ring around {where} "
                        f"(no p+ tap of {inner_name} outside NWELL)", devices=devices)
        if reason == "gap":
            gap_um = round(amount * layout.dbu, 6)
            return fail(f"no closed guard ring around {where} (largest gap {gap_um:.3f} um)",
                        largest_gap_um=gap_um, devices=devices)
        if reason == "outside":
            return fail(f"guard ring of {where} encloses only part of its devices "
                        f"({shape_count(amount)} outside the ring)", devices=devices)
        if reason == "none":
            return fail(f"no closed guard ring around {where} "
                        f"(no p+ tap ring of {inner_name} around its devices)", devices=devices)
        places.append(where)
        rings.append(ring)

    for where, names in zip(places, ring_labels(layout, top, rings, labels)):
        fault = tie_fault(names, f"{SUPPLY_LABEL} of {top.name}")
        if fault:
            return fail(f"ring of {where} {fault}", devices=devices)

    return Result(True, f"GUARD RING PASS: closed p+ ring of {inner_name} tied to "
                        f"{SUPPLY_LABEL} of {top.name} around {devices} devices", None, devices)


def check(gds_path, cell=DEFAULT_CELL, around=None):
    path = os.fspath(gds_path)
    try:
        return run_check(path, cell, around)
    except CheckFailure as failure:
        return fail(str(failure))
    except Exception as error:
        # A crash is reported as a failed check on one line, never a pass
        return fail(stopped(error))


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m lysro.checks.guard_ring",
        description="Check for a closed p+ guard ring tied to VSS around every device.")
    parser.add_argument("gds", help="GDSII file")
    parser.add_argument("--cell", default=DEFAULT_CELL, help="top cell name")
    parser.add_argument("--around", metavar="CELL",
                        help="check only the ring around the placements of CELL in the top "
                             "cell, tied to the top cell's VSS label")
    arguments = parser.parse_args(argv)

    result = check(arguments.gds, arguments.cell, arguments.around)
    print(result.message)
    return 0 if result.ok else 1


if __name__ == "__main__":
    sys.exit(main())
