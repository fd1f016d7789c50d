import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sesringsizer import measure  # noqa: E402


def figures(folder, vdd):
    return measure.single_figures(measure.read_runs(folder, "mc", 1)[0], vdd)


if __name__ == "__main__":
    sys.exit(measure.post("benches/mc.py", figures))
