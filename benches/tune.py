import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sesringsizer import measure  # noqa: E402


def figures(folder, vdd):
    runs = measure.read_runs(folder, "tune", measure.read_count(folder, "tune"), measure.PHASE_COLUMNS)
    return measure.tune_figures(runs, vdd)


if __name__ == "__main__":
    sys.exit(measure.post("benches/tune.py", figures))
