import re
import subprocess
import sys
import tempfile
from pathlib import Path

import klayout.db as kdb
import pytest

from layout import check

ROOT = Path(__file__).resolve().parent.parent
CSRING3 = ROOT / "designs" / "csring3.toml"
LAYERS = {"tap": (65, 44), "psdm": (94, 20), "licon": (66, 44), "li1": (67, 20), "mcon": (67, 44), "met1": (68, 20),
          "via": (68, 44), "met2": (69, 20), "nwell": (64, 20), "diff": (65, 20), "poly": (66, 20)}


@pytest.fixture(scope="module")
def built_csring3():
    # under build/, since no GDS is written outside it
    (ROOT / "build").mkdir(exist_ok=True)
    with tempfile.TemporaryDirectory(dir=ROOT / "build") as name:
        gds = Path(name) / "csring3.gds"
        subprocess.run([sys.executable, "layout/csring3.py", "--design", str(CSRING3), "--out", str(gds)], cwd=ROOT,
                       check=True, capture_output=True)
        yield gds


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


def pmos(layout, top):
    """The gate and the diffusion of every PMOS, lowest row first and from the left."""
    pdiff = region(layout, top, "diff") & region(layout, top, "psdm") & region(layout, top, "nwell")
    gates = sorted((gate.bbox() for gate in (pdiff & region(layout, top, "poly")).each()),
                   key=lambda box: (box.bottom, box.left))
    return [(gate, pdiff.interacting(kdb.Region(gate)).bbox()) for gate in gates]


def bridge(layout, top, diffusion):
    # li1 across the middle of a PMOS from one diffusion to the other
    middle = diffusion.center().y
    top.shapes(layout.layer(*LAYERS["li1"])).insert(kdb.Box(diffusion.left, middle - 100, diffusion.right,
                                                             middle + 100))


def place(gate, dbu):
    # as the check gives a place
    return f"({gate.left * dbu:.3f}, {gate.bottom * dbu:.3f}) um"


def short_first_pmos(layout, top):
    bridge(layout, top, pmos(layout, top)[0][1])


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
    (short_first_pmos, "the PMOS at {first} has 2 diffusions on VDDR, not 1"),
    (relabel_vss, "the p+ guard ring is not connected to VSS"),
    (empty, "is empty"),
])
def test_damaged_copies_fail_with_their_own_message(built, tmp_path, edit, message):
    layout = kdb.Layout()
    layout.read(str(built))
    message = message.format(first=place(pmos(layout, layout.top_cell())[0][0], layout.dbu))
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


def test_expected_pmos_of_each_topology():
    assert check.expected_pmos(ROOT / "designs" / "ring3.toml") == (
        "ring3", {("PH0", 1): 1, ("PH1", 1): 1, ("PH2", 1): 1})
    assert check.expected_pmos(CSRING3) == (
        "csring3", {("PH0", 0): 1, ("PH1", 0): 1, ("PH2", 0): 1, (None, 1): 4})


def first_column(layout, top):
    """The gate and diffusion of XP0, the switch PMOS of cell 0, and of XPS0, its starving PMOS."""
    devices = pmos(layout, top)
    switch = devices[0]
    starving = next(device for device in devices if device[0].bottom > switch[0].bottom)
    return switch, starving


def cut_link(layout, top):
    # the li1 from the XP0 source up to the XPS0 drain cut between the two diffusions
    (gate, switch), (_, starving) = first_column(layout, top)
    gap = kdb.Region(kdb.Box(gate.right, switch.top + 50, max(switch.right, starving.right) + 100,
                             starving.bottom - 50))
    replace(layout, top, "li1", region(layout, top, "li1") - gap)


def switch_on_vddr(layout, top):
    # the XP0 source taken off XPS0 and up to the strap on met2
    cut_link(layout, top)
    (gate, switch), _ = first_column(layout, top)
    strap = max(region(layout, top, "met2").merged().each(), key=lambda polygon: polygon.bbox().area()).bbox()
    x, y = (gate.right + switch.right) // 2, switch.top - 300
    top.shapes(layout.layer(*LAYERS["via"])).insert(kdb.Box(x - 75, y - 75, x + 75, y + 75))
    top.shapes(layout.layer(*LAYERS["met2"])).insert(kdb.Box(x - 150, y - 150, x + 150, strap.bottom + 50))


def starving_shorted(layout, top):
    # XPS0 drain joined to its source, and taken off the XP0 source so that only XPS0 is wrong
    cut_link(layout, top)
    _, (_, starving) = first_column(layout, top)
    bridge(layout, top, starving)


def bias_gate_on_vddr(layout, top):
    # XPB drain joined to its source, so that VBP, the gate of every starving PMOS, is on VDDR
    bias = max(pmos(layout, top), key=lambda device: (device[0].bottom, device[0].left))
    bridge(layout, top, bias[1])


def extra_switch(layout, top):
    # a second p-diffusion across the XP0 gate poly just under its diffusion, inside its psdm and n-well
    (gate, switch), _ = first_column(layout, top)
    top.shapes(layout.layer(*LAYERS["diff"])).insert(kdb.Box(gate.left - 100, switch.bottom - 105, gate.right + 100,
                                                             switch.bottom - 40))


def missing_switch(layout, top):
    (_, switch), _ = first_column(layout, top)
    replace(layout, top, "diff", region(layout, top, "diff") - kdb.Region(switch))


def test_built_csring3_passes(built_csring3):
    check.check(built_csring3, CSRING3)
    done = subprocess.run([sys.executable, "layout/check.py", str(built_csring3), "--design", str(CSRING3)], cwd=ROOT,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr


@pytest.mark.parametrize("edit, message", [
    (cut_guard, "the p+ guard ring is not one closed loop"),
    (remove_strap, "VDDR has no met2 strap"),
    (remove_source_via, "VDDR does not reach the source of the PMOS at {starving}"),
    (short_strap, "VDDR shares a net with VSS"),
    (relabel_vss, "the p+ guard ring is not connected to VSS"),
    (switch_on_vddr, "VDDR reaches the PMOS at {switch}, which csring3 keeps off VDDR"),
    (starving_shorted, "the PMOS at {starving} has 2 diffusions on VDDR, not 1"),
    (bias_gate_on_vddr, "the PMOS at {starving} has its gate on VDDR, which no PMOS of csring3 has"),
    (extra_switch, "the layout holds 2 PMOS with the gate on PH2 and no diffusion on VDDR, not the 1 of csring3"),
    (missing_switch, "the layout holds 0 PMOS with the gate on PH2 and no diffusion on VDDR, not the 1 of csring3"),
])
def test_damaged_csring3_copies_fail_with_their_own_message(built_csring3, tmp_path, edit, message):
    layout = kdb.Layout()
    layout.read(str(built_csring3))
    (switch, _), (starving, _) = first_column(layout, layout.top_cell())
    message = message.format(switch=place(switch, layout.dbu), starving=place(starving, layout.dbu))
    copy = edited(built_csring3, tmp_path / "damaged.gds", edit)
    with pytest.raises(check.LayoutError, match=re.escape(message)):
        check.check(copy, CSRING3)
    done = subprocess.run([sys.executable, "layout/check.py", str(copy), "--design", str(CSRING3)], cwd=ROOT,
                          capture_output=True, text=True)
    assert done.returncode == 1 and message in done.stderr


def test_cut_link_alone_passes(built_csring3, tmp_path):
    # an open between a switch and its starving PMOS is for lvs, so the planted cases above fail on their own change
    check.check(edited(built_csring3, tmp_path / "cut.gds", cut_link), CSRING3)


def test_layout_of_another_cell_fails(built, built_csring3):
    with pytest.raises(check.LayoutError, match="is ring3, not the csring3 of"):
        check.check(built, CSRING3)
    with pytest.raises(check.LayoutError, match="is csring3, not the ring3 of"):
        check.check(built_csring3)


def test_missing_garbled_and_unknown_design_files_fail(built_csring3, tmp_path):
    with pytest.raises(check.LayoutError, match="no design file at"):
        check.check(built_csring3, tmp_path / "absent.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("topology = current-starved\n")
    with pytest.raises(check.LayoutError, match="garbled.toml"):
        check.check(built_csring3, garbled)
    unknown = tmp_path / "unknown.toml"
    unknown.write_text(CSRING3.read_text().replace('topology = "current-starved"', 'topology = "three-device"'))
    with pytest.raises(check.LayoutError, match="topology 'three-device' is not one the tool knows"):
        check.check(built_csring3, unknown)
    done = subprocess.run([sys.executable, "layout/check.py", str(built_csring3), "--design", str(unknown)], cwd=ROOT,
                          capture_output=True, text=True)
    assert done.returncode == 1 and "is not one the tool knows" in done.stderr
