import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sesringsizer import measure  # noqa: E402


def figures(folder, vdd):
    return measure.jitter_figures(measure.read_runs(folder, "jitter", 1)[0], measure.read_noise(folder), vdd)


if __name__ == "__main__":
    sys.exit(measure.post("benches/jitter.py", figures))
