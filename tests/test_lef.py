import re
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

ROOT = Path(__file__).resolve().parent.parent


def write_lef(gds, out):
    return subprocess.run([sys.executable, "layout/lef.py", str(gds), "--out", str(out)], cwd=ROOT,
                          capture_output=True, text=True)


def test_abstract_of_the_built_layout(built, tmp_path):
    result = write_lef(built, tmp_path / "ring3.lef")
    assert result.returncode == 0, result.stderr
    text = (tmp_path / "ring3.lef").read_text()
    assert "  CLASS BLOCK ;" in text
    assert re.findall(r"(?m)^  PIN (\S+)\n    DIRECTION (\S+) ;\n    USE (\S+) ;", text) == [
        ("VIN", "INPUT", "SIGNAL"), ("PH0", "OUTPUT", "SIGNAL"), ("PH1", "OUTPUT", "SIGNAL"),
        ("PH2", "OUTPUT", "SIGNAL"), ("VDDR", "INOUT", "POWER"), ("VSS", "INOUT", "GROUND")]
    pin_layers = dict(re.findall(r"(?ms)^  PIN (\S+)\n.*?      LAYER (\S+) ;", text))
    assert pin_layers == {"VIN": "met1", "PH0": "met1", "PH1": "met1", "PH2": "met1", "VDDR": "met2", "VSS": "met1"}
    assert "\n  OBS\n" in text


def test_written_twice_is_identical(built, tmp_path):
    for name in ("first.lef", "second.lef"):
        assert write_lef(built, tmp_path / name).returncode == 0
    assert (tmp_path / "first.lef").read_bytes() == (tmp_path / "second.lef").read_bytes()


def test_missing_gds_fails(tmp_path):
    result = write_lef(tmp_path / "none.gds", tmp_path / "ring3.lef")
    assert result.returncode != 0 and "cannot be read" in result.stderr
    assert not (tmp_path / "ring3.lef").exists()


def test_missing_port_label_fails(built, tmp_path):
    layout = kdb.Layout()
    layout.read(str(built))
    top = layout.top_cell()
    for index in layout.layer_indexes():
        for shape in list(top.shapes(index).each()):
            if shape.is_text() and shape.text.string == "VDDR":
                top.shapes(index).erase(shape)
    layout.write(str(tmp_path / "ring3.gds"))
    result = write_lef(tmp_path / "ring3.gds", tmp_path / "ring3.lef")
    assert result.returncode != 0 and "VDDR has no label" in result.stderr
    assert not (tmp_path / "ring3.lef").exists()
