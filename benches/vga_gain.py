import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sesringsizer import measure, vga_measure  # noqa: E402


def figures(folder, vdd):
    return vga_measure.gain_figures(vga_measure.read_points(folder), vga_measure.read_cmloop(folder),
                                    vga_measure.read_ramps(folder))


if __name__ == "__main__":
    sys.exit(measure.post("benches/vga_gain.py", figures))
