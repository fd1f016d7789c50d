import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sesringsizer import measure  # noqa: E402


def figures(folder, vdd):
    plan = measure.read_plan(folder, "push", measure.PUSH_RUNS, values=2)
    return measure.push_figures(plan, measure.read_runs(folder, "push", len(plan)), vdd)


if __name__ == "__main__":
    sys.exit(measure.post("benches/push.py", figures))
