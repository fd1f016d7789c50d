import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sesringsizer import measure  # noqa: E402


def main():
    try:
        folder, vdd = measure.environment()
        print(measure.report(measure.tune_figures(measure.read_runs(folder, "tune", measure.read_count(folder, "tune")), vdd)))
    except measure.MeasureError as error:
        print(f"benches/tune.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
