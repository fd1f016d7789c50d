import subprocess
import sys
import tempfile
import tomllib
from pathlib import Path

import klayout.db as kdb
import pytest

from sesringsizer.rules import SD_LENGTH

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "designs" / "ring3.toml"
PORTS = {"VIN": (68, 5), "PH0": (68, 5), "PH1": (68, 5), "PH2": (68, 5), "VDDR": (69, 5), "VSS": (68, 5)}


def draw(folder, design=DESIGN):
    gds = folder / "ring3.gds"
    subprocess.run([sys.executable, "layout/ring3.py", "--design", str(design), "--out", str(gds)], cwd=ROOT, check=True)
    layout = kdb.Layout()
    layout.read(str(gds))
    return layout


@pytest.fixture
def folder():
    # under build/, since no GDS is written outside it
    (ROOT / "build").mkdir(exist_ok=True)
    with tempfile.TemporaryDirectory(dir=ROOT / "build") as name:
        yield Path(name)


def test_top_cell_and_port_labels(folder):
    layout = draw(folder)
    assert [cell.name for cell in layout.top_cells()] == ["ring3"]
    top = layout.cell("ring3")
    for port, (number, datatype) in PORTS.items():
        texts = [shape.text for shape in top.shapes(layout.layer(number, datatype)).each(kdb.Shapes.STexts)]
        found = [text for text in texts if text.string == port]
        assert len(found) == 1, port
        metal = kdb.Region(top.shapes(layout.layer(number, 20)))
        spot = kdb.Box(found[0].x - 1, found[0].y - 1, found[0].x + 1, found[0].y + 1)
        assert not (kdb.Region(spot) & metal).is_empty(), f"{port} label is off its metal"


def scaled(text, kind, factor):
    lines, section = [], None
    for line in text.splitlines(keepends=True):
        if line.startswith("["):
            section = line.strip("[]\n")
        if section == kind and line.startswith("w_um"):
            line = f"w_um = {round(float(line.split('=')[1]) * factor, 3)}\n"
        lines.append(line)
    return "".join(lines)


@pytest.mark.parametrize("kind, factor", [("nmos", 1 / 3), ("pmos", 1 / 2)])
def test_redraws_from_design_sizes(folder, kind, factor):
    patched = folder / "ring3.toml"
    patched.write_text(scaled(DESIGN.read_text(), kind, factor))
    design = tomllib.loads(patched.read_text())
    layout = draw(folder, patched)
    top = layout.cell("ring3")
    diffusions = [polygon.bbox().to_dtype(layout.dbu) for polygon in kdb.Region(top.shapes(layout.layer(65, 20))).each()]
    expected = {device: (design[device]["w_um"], design[device]["l_um"] + 2 * SD_LENGTH) for device in ("nmos", "pmos")}
    drawn = sorted((round(box.height(), 3), round(box.width(), 3)) for box in diffusions)
    assert drawn == sorted([tuple(round(value, 3) for value in size) for size in expected.values()] * 3)
