import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sesringsizer import measure  # noqa: E402


def main():
    try:
        folder, vdd = measure.environment()
        runs = measure.read_runs(folder, "startup", count=measure.STARTUP_RUNS)
        print(measure.report(measure.startup_figures(runs, vdd)))
    except measure.MeasureError as error:
        print(f"benches/startup.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
