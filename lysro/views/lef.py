# ==============================================================================
# lef.py                 LEF abstract writer for compiled cells
# ==============================================================================

from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from lysro.layout import rules
from lysro.layout.layers import (LI, MET1, MET1_LABEL, MET1_PIN, MET2,
                                 MET2_LABEL, MET2_PIN, MET3, MET3_LABEL,
                                 MET3_PIN, MET4, MET4_LABEL, MET4_PIN)

DIRECTIONS = ("INPUT", "OUTPUT", "INOUT")
USES       = ("SIGNAL", "ANALOG", "POWER", "GROUND")

# LEF name, pin and label layers
PIN_LAYERS = (
    ("met1", MET1_PIN, MET1_LABEL),
    ("met2", MET2_PIN, MET2_LABEL),
    ("met3", MET3_PIN, MET3_LABEL),
    ("met4", MET4_PIN, MET4_LABEL),
)

# LEF name, drawn metal and the spacing that a keep-out leaves open around
# each pin, in LEF order. met5 is never drawn here.
METAL_LAYERS = (
    ("li1",  LI,   rules.LI_SPACE),
    ("met1", MET1, rules.MET1_SPACE),
    ("met2", MET2, rules.MET2_SPACE),
    ("met3", MET3, rules.MET3_SPACE),
    ("met4", MET4, rules.MET4_SPACE),
    ("met5", None, 1.6),              # met5.2
)
METAL_NAMES = tuple(name for name, _, _ in METAL_LAYERS)


class ViewError(ValueError):
    """A cell or port list that no view can be written from."""


@dataclass
class Abstract:
    cell: str
    width: int                                        # nm
    height: int                                       # nm
    pins: dict = field(default_factory=dict)          # name -> {layer: [box]}
    obstructions: dict = field(default_factory=dict)  # layer -> [points]


# ------------------------------------------------------------------------------
# Port list
# ------------------------------------------------------------------------------

def check_ports(ports):
    """Return the port list as tuples, or raise ViewError."""
    checked = []
    seen = set()
    for entry in ports:
        try:
            name, direction, use = entry
        except (TypeError, ValueError):
            raise ViewError(f"port entry {entry!r} is not (name, direction, use)")
        if not isinstance(name, str) or not name or any(c.isspace() for c in name):
            raise ViewError(f"port name {name!r} is not a single word")
        if name in seen:
            raise ViewError(f"port {name} is listed twice")
        if direction not in DIRECTIONS:
            raise ViewError(f"port {name} has direction {direction!r}, "
                            f"expected one of {', '.join(DIRECTIONS)}")
        if use not in USES:
            raise ViewError(f"port {name} has use {use!r}, "
                            f"expected one of {', '.join(USES)}")
        seen.add(name)
        checked.append((name, direction, use))
    if not checked:
        raise ViewError("the port list is empty")
    return checked


# ------------------------------------------------------------------------------
# Layout reading
# ------------------------------------------------------------------------------

def read_abstract(gds_path, cell, keepout=()):
    """Read pins, obstructions and size of one cell from its GDS file. Each
    layer named in keepout is obstructed over the whole cell but for the
    pin spacing around its own pins."""
    gds_path = Path(gds_path)
    if not gds_path.is_file():
        raise ViewError(f"{gds_path}: no such GDS file")
    layout = db.Layout()
    try:
        layout.read(str(gds_path))
    except RuntimeError as error:
        raise ViewError(f"{gds_path}: cannot be read ({error})") from None

    top = layout.cell(cell)
    if top is None:
        raise ViewError(f"{gds_path}: no cell named {cell}")

    # Every coordinate is written in whole nm
    scale = layout.dbu * 1000.0
    if abs(scale - round(scale)) > 1e-9 or round(scale) < 1:
        raise ViewError(f"{gds_path}: database unit {layout.dbu} um is not "
                        f"a whole number of nm")
    scale = round(scale)

    bbox = top.bbox()
    if bbox.empty():
        raise ViewError(f"{gds_path}: cell {cell} is empty")
    if bbox.left < 0 or bbox.bottom < 0:
        raise ViewError(f"{gds_path}: cell {cell} extends below the origin, "
                        f"lower left corner at ({_um(bbox.left * scale)}, "
                        f"{_um(bbox.bottom * scale)}) um")
    abstract = Abstract(cell, bbox.right * scale, bbox.top * scale)

    metal = {}
    for name, pair, _ in METAL_LAYERS:
        if pair is not None:
            metal[name] = db.Region(top.begin_shapes_rec(layout.layer(*pair))).merged()

    # Pins from the top cell only
    pin_area = {}
    for name, pin, text in PIN_LAYERS:
        pin_area[name] = db.Region()
        labels = _labels(top, layout.layer(*text))
        for box in _pin_boxes(top, layout.layer(*pin), name, gds_path):
            where = f"{name} pin rectangle at {_box_um(box, scale)} um"
            owners = sorted({label for label, point in labels
                             if box.contains(point)})
            if not owners:
                raise ViewError(f"{gds_path}: {where} carries no label")
            if len(owners) > 1:
                raise ViewError(f"{gds_path}: {where} carries the labels "
                                f"{', '.join(owners)}")
            if not (db.Region(box) - metal[name]).is_empty():
                raise ViewError(f"{gds_path}: {where} of {owners[0]} is not "
                                f"covered by drawn {name}")
            boxes = abstract.pins.setdefault(owners[0], {}).setdefault(name, [])
            boxes.append(_scaled(box, scale))
            pin_area[name].insert(box)

    for layers in abstract.pins.values():
        for name in layers:
            layers[name] = sorted(set(layers[name]), key=_box_key)

    # Obstructions are the metal left over from the pins, and the keep-out
    unknown = [name for name in keepout if name not in METAL_NAMES]
    if unknown:
        raise ViewError(f"no keep-out on layer {', '.join(unknown)}")
    for name, _, spacing in METAL_LAYERS:
        rest = metal.get(name, db.Region()) - pin_area.get(name, db.Region())
        if name in keepout:
            clear = round(spacing / layout.dbu)
            rest += db.Region(bbox) - pin_area.get(name, db.Region()).sized(clear)
        pieces = rest.merged().decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids)
        shapes = [[(p.x * scale, p.y * scale) for p in polygon.each_point_hull()]
                  for polygon in pieces.each()]
        if shapes:
            abstract.obstructions[name] = sorted(shapes, key=_shape_key)
    return abstract


def _pin_boxes(cell, layer, name, gds_path):
    boxes = []
    for shape in cell.shapes(layer).each():
        if shape.is_text():
            continue
        polygon = shape.polygon
        if polygon is None or not polygon.is_box():
            raise ViewError(f"{gds_path}: {name} pin shape at "
                            f"{shape.bbox()} dbu is not a rectangle")
        boxes.append(polygon.bbox())
    return boxes


def _labels(cell, layer):
    labels = []
    for shape in cell.shapes(layer).each():
        if shape.is_text():
            text = shape.text
            labels.append((text.string, db.Point(text.x, text.y)))
    return labels


# ------------------------------------------------------------------------------
# Text
# ------------------------------------------------------------------------------

def lef_text(abstract, ports, generator, file_name):
    """Return the LEF of one abstract, pins in the order of ports."""
    ports = check_ports(ports)
    if "\n" in generator:
        raise ViewError(f"generator {generator!r} is not a single line")
    listed = [name for name, _, _ in ports]
    missing = [name for name in listed if name not in abstract.pins]
    if missing:
        raise ViewError(f"cell {abstract.cell} has no labelled pin for "
                        f"port {', '.join(missing)}")
    extra = sorted(set(abstract.pins) - set(listed))
    if extra:
        raise ViewError(f"cell {abstract.cell} has a labelled pin "
                        f"{', '.join(extra)} that is not in the port list")

    rule = "# " + "=" * 78
    cell = abstract.cell
    lines = [
        rule,
        f"# {file_name:<22} LEF abstract, generated by {generator}",
        rule,
        "",
        "VERSION 5.8 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        "UNITS",
        "  DATABASE MICRONS 1000 ;",
        "END UNITS",
        "",
        f"MACRO {cell}",
        "  CLASS BLOCK ;",
        f"  FOREIGN {cell} 0.000 0.000 ;",
        "  ORIGIN 0.000 0.000 ;",
        f"  SIZE {_um(abstract.width)} BY {_um(abstract.height)} ;",
        "  SYMMETRY X Y ;",
    ]

    for name, direction, use in ports:
        lines += [
            f"  PIN {name}",
            f"    DIRECTION {direction} ;",
            f"    USE {use} ;",
            "    PORT",
        ]
        for layer in sorted(abstract.pins[name]):
            lines.append(f"      LAYER {layer} ;")
            for box in abstract.pins[name][layer]:
                lines.append(f"        RECT {_coords(box)} ;")
        lines += [
            "    END",
            f"  END {name}",
        ]

    if abstract.obstructions:
        lines.append("  OBS")
        for layer in METAL_NAMES:
            if layer not in abstract.obstructions:
                continue
            lines.append(f"    LAYER {layer} ;")
            for points in abstract.obstructions[layer]:
                lines.append(f"      {_shape(points)} ;")
        lines.append("  END")

    lines += [
        f"END {cell}",
        "",
        "END LIBRARY",
    ]
    return "\n".join(lines) + "\n"


def write_lef(gds_path, cell, ports, out_path, generator, keepout=()):
    """Write the LEF abstract of cell from gds_path to out_path."""
    out_path = Path(out_path)
    ports = check_ports(ports)
    text = lef_text(read_abstract(gds_path, cell, keepout), ports, generator,
                    out_path.name)
    out_path.parent.mkdir(parents=True, exist_ok=True)
    out_path.write_bytes(text.encode("ascii"))
    return out_path


# ------------------------------------------------------------------------------
# Number formatting
# ------------------------------------------------------------------------------

def _um(nm):
    sign = "-" if nm < 0 else ""
    nm = abs(nm)
    return f"{sign}{nm // 1000}.{nm % 1000:03d}"


def _scaled(box, scale):
    return (box.left * scale, box.bottom * scale,
            box.right * scale, box.top * scale)


def _box_um(box, scale):
    return "(" + " ".join(_um(v) for v in _scaled(box, scale)) + ")"


def _box_key(box):
    left, bottom, right, top = box
    return (bottom, left, top, right)


def _shape_key(points):
    xs = [x for x, _ in points]
    ys = [y for _, y in points]
    return (min(ys), min(xs), max(ys), max(xs), points)


def _coords(values):
    return " ".join(_um(v) for v in values)


def _shape(points):
    xs = sorted({x for x, _ in points})
    ys = sorted({y for _, y in points})
    if len(points) == 4 and len(xs) == 2 and len(ys) == 2:
        return f"RECT {_coords((xs[0], ys[0], xs[1], ys[1]))}"
    return "POLYGON " + " ".join(_coords(point) for point in points)
