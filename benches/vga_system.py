import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sesringsizer import measure, vga_measure  # noqa: E402


def figures(folder, vdd):
    return vga_measure.system_figures(vga_measure.read_system(folder), vdd)


if __name__ == "__main__":
    sys.exit(measure.post("benches/vga_system.py", figures))
