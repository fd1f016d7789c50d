import re
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

from layout import check

ROOT = Path(__file__).resolve().parent.parent
LAYERS = {"tap": (65, 44), "psdm": (94, 20), "licon": (66, 44), "li1": (67, 20), "mcon": (67, 44), "met1": (68, 20),
          "via": (68, 44), "met2": (69, 20)}


def edited(source, target, edit):
    layout = kdb.Layout()
    layout.read(str(source))
    edit(layout, layout.top_cell())
    layout.write(str(target))
    return target


def region(layout, top, name):
    shapes = kdb.Region()
    shapes.insert(kdb.RecursiveShapeIterator(layout, top, layout.layer(*LAYERS[name])))
    return shapes


def replace(layout, top, name, shapes):
    top.flatten(True)
    top.shapes(layout.layer(*LAYERS[name])).clear()
    top.shapes(layout.layer(*LAYERS[name])).insert(shapes)


def guard_box(layout, top):
    return (region(layout, top, "tap") & region(layout, top, "psdm")).merged().bbox()


def cut_guard(layout, top):
    # a gap across the left side of the ring, on every layer of the ring
    ring = guard_box(layout, top)
    middle = ring.center().y
    gap = kdb.Region(kdb.Box(ring.left - 200, middle - 300, ring.left + 600, middle + 300))
    for name in ("tap", "psdm", "licon", "li1", "mcon", "met1"):
        replace(layout, top, name, region(layout, top, name) - gap)


def remove_strap(layout, top):
    strap = region(layout, top, "met2").merged()
    widest = max(strap.each(), key=lambda polygon: polygon.bbox().width() * polygon.bbox().height())
    replace(layout, top, "met2", strap - kdb.Region(widest))


def remove_source_via(layout, top):
    # the via of the first PMOS source under the strap, so the strap stays but misses one source
    strap = max(region(layout, top, "met2").merged().each(), key=lambda polygon: polygon.bbox().area())
    vias = region(layout, top, "via").interacting(kdb.Region(strap))
    first = min(vias.each(), key=lambda via: (via.bbox().bottom, via.bbox().left))
    replace(layout, top, "via", region(layout, top, "via") - kdb.Region(first))


def short_strap(layout, top):
    # met2 from the strap up over the top side of the ring, and a via down onto its met1
    ring = guard_box(layout, top)
    strap = max(region(layout, top, "met2").merged().each(), key=lambda polygon: polygon.bbox().area()).bbox()
    x = strap.center().x
    top.shapes(layout.layer(*LAYERS["met2"])).insert(kdb.Box(x - 150, strap.top - 50, x + 150, ring.top))
    top.shapes(layout.layer(*LAYERS["via"])).insert(kdb.Box(x - 75, ring.top - 240, x + 75, ring.top - 90))


def relabel_vss(layout, top):
    # VSS moved onto the VIN line, so the ring keeps its shapes but not the port
    labels = top.shapes(layout.layer(68, 5))
    for shape in list(labels.each(kdb.Shapes.STexts)):
        if shape.text.string == "VIN":
            spot = shape.text.trans
    for shape in list(labels.each(kdb.Shapes.STexts)):
        if shape.text.string == "VSS":
            shape.text = kdb.Text("VSS", spot)


def empty(layout, top):
    top.clear()


def test_built_layout_passes(built):
    check.check(built)
    done = subprocess.run([sys.executable, "layout/check.py", str(built)], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr


@pytest.mark.parametrize("edit, message", [
    (cut_guard, "the p+ guard ring is not one closed loop"),
    (remove_strap, "VDDR has no met2 strap"),
    (remove_source_via, "VDDR does not reach the source of the PMOS"),
    (short_strap, "VDDR shares a net with VSS"),
    (relabel_vss, "the p+ guard ring is not connected to VSS"),
    (empty, "is empty"),
])
def test_damaged_copies_fail_with_their_own_message(built, tmp_path, edit, message):
    copy = edited(built, tmp_path / "damaged.gds", edit)
    with pytest.raises(check.LayoutError, match=re.escape(message)):
        check.check(copy)
    done = subprocess.run([sys.executable, "layout/check.py", str(copy)], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 1 and message in done.stderr


def test_missing_and_unreadable_files_fail(tmp_path):
    with pytest.raises(check.LayoutError, match="no layout at"):
        check.check(tmp_path / "absent.gds")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a stream file")
    with pytest.raises(check.LayoutError, match="cannot be read"):
        check.check(garbled)


def test_two_top_cells_fail(built, tmp_path):
    def second_top(layout, top):
        layout.create_cell("spare").shapes(layout.layer(68, 20)).insert(kdb.Box(0, 0, 100, 100))

    with pytest.raises(check.LayoutError, match="2 top cells"):
        check.check(edited(built, tmp_path / "two.gds", second_top))


def test_device_outside_the_ring_fails(built, tmp_path):
    def stray_diffusion(layout, top):
        ring = guard_box(layout, top)
        top.shapes(layout.layer(65, 20)).insert(kdb.Box(ring.right + 1000, 0, ring.right + 1500, 500))

    with pytest.raises(check.LayoutError, match="does not surround every device"):
        check.check(edited(built, tmp_path / "stray.gds", stray_diffusion))


def guard_hole(layout, top):
    ring = next(polygon for polygon in (region(layout, top, "tap") & region(layout, top, "psdm")).merged().each()
                if polygon.holes() == 1)
    return kdb.Polygon(list(ring.each_point_hole(0))).bbox()


def diffusion_at_the_hole(overlap):
    # a diffusion against the left inner edge of the ring, reaching overlap nm onto the ring itself
    def edit(layout, top):
        hole = guard_hole(layout, top)
        middle = hole.center().y
        top.shapes(layout.layer(65, 20)).insert(kdb.Box(hole.left - overlap, middle - 250, hole.left + 200,
                                                        middle + 250))

    return edit


def diffusion_on_the_ring(layout, top):
    ring = guard_box(layout, top)
    hole = guard_hole(layout, top)
    middle = hole.center().y
    top.shapes(layout.layer(65, 20)).insert(kdb.Box(ring.left + 40, middle - 250, hole.left - 40, middle + 250))


def test_diffusion_just_inside_the_hole_passes(built, tmp_path):
    check.check(edited(built, tmp_path / "inside.gds", diffusion_at_the_hole(0)))


@pytest.mark.parametrize("edit", [diffusion_at_the_hole(5), diffusion_on_the_ring],
                         ids=["five_nm_onto_the_ring", "on_the_ring"])
def test_diffusion_on_the_guard_ring_fails(built, tmp_path, edit):
    with pytest.raises(check.LayoutError, match="does not surround every device"):
        check.check(edited(built, tmp_path / "on_ring.gds", edit))
