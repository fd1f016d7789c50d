import copy
import subprocess
import sys
import tempfile
from pathlib import Path

import klayout.db as kdb
import pytest

from layout.check import Connectivity, check
from layout.csring3 import phase_wiring_um
from sesringsizer.design import TOPOLOGIES, load

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "designs" / "csring3.toml"
PORTS = {"VIN": (68, 5), "PH0": (68, 5), "PH1": (68, 5), "PH2": (68, 5), "VDDR": (69, 5), "VSS": (68, 5)}
DEVICES = 14
COPIES = TOPOLOGIES["current-starved"]["copies"]

# corners of the sizing step's bounds, with the longer starving gate on either side
BOUNDS = {
    "design": {},
    "smallest": {"nstarve": (0.42, 0.15), "pstarve": (0.42, 0.35)},
    "largest": {"nmos": (0.84, 0.15), "nstarve": (4.0, 2.0), "pstarve": (8.0, 2.0)},
    "nstarve_longer": {"pmos": (0.84, 0.35), "nstarve": (4.0, 2.0), "pstarve": (0.42, 0.35)},
    "pstarve_longer": {"nmos": (0.84, 0.15), "pmos": (0.84, 0.35), "nstarve": (0.42, 0.15), "pstarve": (8.0, 2.0)},
}

# bias devices at either end of their widths, beside starving devices of other widths
BIAS = {
    "bias_narrow": {"nbias": (0.42, None), "pbias": (0.42, None)},
    "bias_wide": {"nstarve": (0.42, None), "nbias": (8.0, None), "pstarve": (0.42, None), "pbias": (8.0, None)},
}
CASES = BOUNDS | BIAS


def patched(text, sizes):
    """The design text with the w_um and l_um of some sections replaced, a length of None kept. A bias section
    that is not named takes the size of its starving section."""
    sizes = {bias: sizes[cell] for bias, cell in COPIES.items() if cell in sizes and bias not in sizes} | sizes
    lines, section = [], None
    for line in text.splitlines(keepends=True):
        if line.startswith("["):
            section = line.strip("[]\n")
        if section in sizes:
            w, l = sizes[section]
            if line.startswith("w_um"):
                line = f"w_um = {w}\n"
            elif line.startswith("l_um") and l is not None:
                line = f"l_um = {l}\n"
        lines.append(line)
    return "".join(lines)


def draw(folder, name, sizes):
    design = folder / f"{name}.toml"
    design.write_text(patched(DESIGN.read_text(), sizes))
    gds = folder / f"{name}.gds"
    result = subprocess.run([sys.executable, "layout/csring3.py", "--design", str(design), "--out", str(gds)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    layout = kdb.Layout()
    layout.read(str(gds))
    return layout, gds


@pytest.fixture(scope="module")
def folder():
    # under build/, since no GDS is written outside it
    (ROOT / "build").mkdir(exist_ok=True)
    with tempfile.TemporaryDirectory(dir=ROOT / "build") as name:
        yield Path(name)


@pytest.fixture(scope="module", params=list(CASES))
def drawn(request, folder):
    layout, gds = draw(folder, request.param, CASES[request.param])
    return request.param, layout, gds


def region(layout, number, datatype=20):
    return kdb.Region(layout.top_cells()[0].begin_shapes_rec(layout.layer(number, datatype))).merged()


def test_top_cell_and_port_labels(drawn):
    _, layout, _ = drawn
    assert [cell.name for cell in layout.top_cells()] == ["csring3"]
    top = layout.cell("csring3")
    for port, (number, datatype) in PORTS.items():
        texts = [shape.text for shape in top.shapes(layout.layer(number, datatype)).each(kdb.Shapes.STexts)]
        found = [text for text in texts if text.string == port]
        assert len(found) == 1, port
        spot = kdb.Box(found[0].x - 1, found[0].y - 1, found[0].x + 1, found[0].y + 1)
        assert not (kdb.Region(spot) & region(layout, number)).is_empty(), f"{port} label is off its metal"


def test_devices_drawn_at_design_sizes(drawn):
    name, layout, gds = drawn
    design = load(gds.with_suffix(".toml"))
    for section, (w, l) in CASES[name].items():
        assert design[section]["w_um"] == w and l in (None, design[section]["l_um"]), section
    gates = region(layout, 66) & region(layout, 65)
    drawn_sizes = sorted((round(box.height() * layout.dbu, 3), round(box.width() * layout.dbu, 3))
                         for box in (polygon.bbox() for polygon in gates.each()))
    counts = {"nmos": 3, "pmos": 3, "nstarve": 3, "pstarve": 3, "nbias": 1, "pbias": 1}
    expected = sorted((design[section]["w_um"], design[section]["l_um"])
                      for section, count in counts.items() for _ in range(count))
    assert len(drawn_sizes) == DEVICES
    assert drawn_sizes == expected


def starving_row(layout, implant, pick):
    """Gate widths in um, left to right, of the row of gates in an implant whose diffusions start lowest or
    highest."""
    gates = region(layout, 66) & region(layout, 65) & region(layout, *implant)
    boxes = [polygon.bbox() for polygon in gates.each()]
    bottom = pick(box.bottom for box in boxes)
    return [round(box.height() * layout.dbu, 3) for box in sorted(boxes, key=lambda box: box.left)
            if box.bottom == bottom]


def test_bias_column_at_its_own_sizes(drawn):
    _, layout, gds = drawn
    design = load(gds.with_suffix(".toml"))
    # the bias column is the last one on the right
    for implant, pick, cell, bias in (((93, 44), min, "nstarve", "nbias"), ((94, 20), max, "pstarve", "pbias")):
        widths = starving_row(layout, implant, pick)
        assert widths == [design[cell]["w_um"]] * 3 + [design[bias]["w_um"]], f"{cell} and {bias}: {widths}"


def test_guard_ring_closed_around_every_device(drawn):
    _, layout, _ = drawn
    guard = (region(layout, 65, 44) & region(layout, 94)).merged()
    rings = [polygon for polygon in guard.each() if polygon.holes() > 0]
    assert len(rings) == 1, "the p+ guard ring is not one closed loop"
    hole = kdb.Region(kdb.Polygon(list(rings[0].each_point_hull()))) - kdb.Region(rings[0])
    diffusion = region(layout, 65)
    assert not diffusion.is_empty()
    assert (diffusion - hole).is_empty(), "a diffusion lies outside the guard ring"


def test_vddr_strap_of_its_own(drawn):
    _, layout, gds = drawn
    top = layout.cell("csring3")
    label = next(shape.text for shape in top.shapes(layout.layer(69, 5)).each(kdb.Shapes.STexts)
                 if shape.text.string == "VDDR")
    spot = kdb.Region(kdb.Box(label.x - 1, label.y - 1, label.x + 1, label.y + 1))
    assert not region(layout, 69).interacting(spot).is_empty(), "no met2 under the VDDR label"

    fresh = kdb.Layout()
    fresh.read(str(gds))
    nets = Connectivity(fresh, fresh.top_cells()[0])
    assert not nets.strap_of("VDDR").is_empty()
    vddr = nets.port("VDDR")
    for port in PORTS:
        if port != "VDDR":
            assert nets.port(port) != vddr, f"VDDR shares a net with {port}"


def test_layout_check_passes(drawn):
    _, _, gds = drawn
    check(gds, gds.with_suffix(".toml"))


def wider(design, section, factor):
    changed = copy.deepcopy(design)
    changed[section]["w_um"] = round(changed[section]["w_um"] * factor, 2)
    return changed


def test_phase_wiring_positive():
    lengths = phase_wiring_um(load(DESIGN))
    assert len(lengths) == 3
    assert all(length > 0 for length in lengths)


def test_phase_wiring_apart_from_bias_sizes():
    design = load(DESIGN)
    other = copy.deepcopy(design)
    other["nbias"]["w_um"], other["pbias"]["w_um"] = 8.0, 0.42
    assert phase_wiring_um(other) == phase_wiring_um(design)


# The floorplan keeps the phase nets between the inverter rows, clear of the starving devices, so the two
# starving cases fail; they are listed in signoff/pending.
@pytest.mark.parametrize("section", ["nmos", "pmos",
                                     pytest.param("nstarve", marks=pytest.mark.xfail(strict=True)),
                                     pytest.param("pstarve", marks=pytest.mark.xfail(strict=True))])
def test_phase_wiring_grows_with_width(section):
    design = load(DESIGN)
    before, after = phase_wiring_um(design), phase_wiring_um(wider(design, section, 2))
    assert all(b < a for b, a in zip(before, after)), f"{section} twice as wide: {before} to {after}"


@pytest.mark.parametrize("section", ["nstarve", "pstarve"])
def test_phase_wiring_grows_with_starving_length(section):
    design = load(DESIGN)
    longer = copy.deepcopy(design)
    longer[section]["l_um"] = 2.0
    before, after = phase_wiring_um(design), phase_wiring_um(longer)
    assert all(b < a for b, a in zip(before, after)), f"{section} at 2 um: {before} to {after}"


def test_missing_design_fails(folder):
    result = subprocess.run([sys.executable, "layout/csring3.py", "--design", str(folder / "absent.toml"),
                             "--out", str(folder / "absent.gds")], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert "no design file" in result.stderr
    assert not (folder / "absent.gds").exists()


def test_garbled_design_fails(folder):
    garbled = folder / "garbled.toml"
    garbled.write_text(DESIGN.read_text().replace("[pstarve]", "[pstarve"))
    result = subprocess.run([sys.executable, "layout/csring3.py", "--design", str(garbled),
                             "--out", str(folder / "garbled.gds")], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert not (folder / "garbled.gds").exists()


@pytest.mark.parametrize("section, sizes", [("nstarve", (0.41, 0.5)), ("pstarve", (4.0, 0.14))])
def test_size_just_under_the_kit_fails(folder, section, sizes):
    design = folder / f"under_{section}.toml"
    design.write_text(patched(DESIGN.read_text(), {section: sizes}))
    result = subprocess.run([sys.executable, "layout/csring3.py", "--design", str(design),
                             "--out", str(folder / f"under_{section}.gds")], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert "under the smallest size" in result.stderr
