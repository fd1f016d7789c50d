import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sesringsizer import measure  # noqa: E402


def figures(folder, vdd):
    return measure.tune_figures(measure.read_runs(folder, "tune", measure.read_count(folder, "tune")), vdd)


if __name__ == "__main__":
    sys.exit(measure.post("benches/tune.py", figures))
