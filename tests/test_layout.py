# ==============================================================================
# test_layout.py         Leaf and ring tiler on several designs
# ==============================================================================

import subprocess
import sys

import klayout.db as db
import pytest

from conftest import ROOT, sized_load, write_sizes
from lysro.checks.guard_ring import check
from lysro.layout import contact, layers, ring


def _build(path, folder):
    write_sizes(path, folder)
    subprocess.run([sys.executable, "-m", "lysro", "layout", str(path), "--build", str(folder)],
                   cwd=ROOT, check=True, capture_output=True)
    return folder / "gds"


def test_same_design_same_gds(write_design, tmp_path):
    path = write_design()
    first = _build(path, tmp_path / "first")
    second = _build(path, tmp_path / "second")
    for name in ("lysro_inv.gds", "lysro_ring7.gds"):
        assert (first / name).read_bytes() == (second / name).read_bytes()


def test_changed_design_changes_gds(write_design, tmp_path):
    base = _build(write_design(), tmp_path / "base")
    wider = _build(write_design(("pfet_w  = 2.0", "pfet_w  = 2.4"), name="wider.toml"),
                   tmp_path / "wider")
    assert (base / "lysro_ring7.gds").read_bytes() != (wider / "lysro_ring7.gds").read_bytes()


def _labels(cell):
    found = {}
    for shape in cell.shapes(cell.layout().layer(*layers.MET1_LABEL)).each():
        if shape.is_text():
            found[shape.text_string] = shape
    return found


@pytest.mark.parametrize("stages", [3, 5, 7, 9])
def test_ring_tiles(write_design, tmp_path, stages):
    ring_design = sized_load(write_design(("stages = 7", f"stages = {stages}")))
    layout, cell = ring.draw_ring(ring_design)
    assert cell.name == f"lysro_ring{stages}"

    children = {}
    for instance in cell.each_inst():
        name = layout.cell(instance.cell_index).name
        children[name] = children.get(name, 0) + 1
    assert children == {f"lysro_ring{stages}_stage": stages + 2, f"lysro_ring{stages}_buffer": 1}
    assert sorted(_labels(cell)) == ["CLK", "VDD", "VSS"]
    assert cell.bbox().left == 0 and cell.bbox().bottom == 0

    path = tmp_path / "ring.gds"
    layout.write(str(path))
    result = check(path, cell.name)
    assert result.ok, result.message
    assert result.devices == 6 * (stages + 2) + 2


@pytest.mark.parametrize("stages", [3, 7, 11])
def test_links_of_equal_length(write_design, stages):
    ring_design = sized_load(write_design(("stages = 7", f"stages = {stages}")))
    layout, cell = ring.draw_ring(ring_design)
    met2 = db.Region(cell.begin_shapes_rec(layout.layer(*layers.MET2))).merged()
    areas = [polygon.area() * layout.dbu ** 2 for polygon in met2.each()]
    assert len(areas) == stages
    mean = sum(areas) / len(areas)
    assert max(areas) < 1.25 * mean and min(areas) > 0.75 * mean, areas


@pytest.mark.parametrize("nfet_w", ["1.0", "1.2", "1.6"])
def test_dummy_inputs_tied_to_vss(write_design, nfet_w):
    ring_design = sized_load(write_design(("nfet_w  = 1.0", f"nfet_w  = {nfet_w}")))
    layout, cell = ring.draw_ring(ring_design)
    li = db.Region(cell.begin_shapes_rec(layout.layer(*layers.LI))).merged()
    rail = None
    for shape in cell.shapes(layout.layer(*layers.MET1_LABEL)).each():
        if shape.is_text() and shape.text_string == "VSS":
            rail = shape.text.trans.disp
    assert rail is not None
    vss = li.interacting(db.Region(db.Box(rail, rail).enlarged(1, 1)))
    assert vss.count() == 1

    # Gate pads of the two dummies, at the row ends, lie on the VSS li
    pads = db.Region(cell.begin_shapes_rec(layout.layer(*layers.LICON)))
    poly = db.Region(cell.begin_shapes_rec(layout.layer(*layers.POLY)))
    gate_pads = pads.interacting(poly)
    tied = gate_pads.inside(vss)
    assert tied.count() == 2
    xs = sorted(box.center().x for box in (polygon.bbox() for polygon in tied.each()))
    assert xs[0] < cell.bbox().width() * 0.1 and xs[1] > cell.bbox().width() * 0.8


def test_stage_alone(default_design):
    layout, cell = ring.draw_stage(default_design)
    assert cell.name == "lysro_inv"
    assert sorted(_labels(cell)) == ["IN", "OUT", "OUTB", "VDD", "VSS"]
    tap = layout.layer(*layers.TAP)
    assert db.Region(cell.begin_shapes_rec(tap)).merged().count() == 2


@pytest.mark.parametrize("size, pitch", [(0.17, contact.LICON_PITCH), (0.17, contact.MCON_PITCH)])
def test_cut_rows_keep_their_pitch(size, pitch):
    # Every span from one cut to ten on the grid, from a start on and off the pitch
    for start in (0.0, 0.125, 32.805):
        for steps in range(34, 34 + 700):
            end = round(start + steps * 0.005, 4)
            centers = contact._centers(start, end, size, pitch)
            gaps = {round((b - a) * 1000) for a, b in zip(centers, centers[1:])}
            assert gaps <= {round(pitch * 1000)}, (start, end, centers)
            assert centers[0] - size / 2 >= start - 1e-9
            assert centers[-1] + size / 2 <= end + 1e-9
