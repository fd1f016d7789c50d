import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sesringsizer import measure  # noqa: E402

INPUTS = 5


def figures(folder, vdd):
    columns = measure.SHARED_COLUMNS
    inputs = measure.read_plan(folder, "agg", INPUTS, values=1)
    idle = measure.read_runs(folder, "agg_off", INPUTS, columns)
    toggling = measure.read_runs(folder, "agg_on", INPUTS, columns)
    return measure.aggressor_figures(inputs, idle, toggling, vdd)


if __name__ == "__main__":
    sys.exit(measure.post("benches/aggressor.py", figures))
