import csv
import math
import re
from pathlib import Path

VALUE_COLUMNS = ("row", "where", "value", "unit", "netlist")
RUN_LINE = re.compile(r"# run (\S+ \S+ UTC) at commit (\S+)(?: \(([^)]*)\))?, SIGNOFF (PASS|OPEN|PARTIAL)$")


class RecordError(Exception):
    pass


def read_rows(path, columns, numbers, error=None):
    """The rows of a CSV table under its "# " lines, with the columns named by numbers (a tuple, or a function of
    the row) converted."""
    error = error or RecordError
    path = Path(path)
    if not path.is_file():
        raise error(f"{path} is missing")
    lines = [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    rows = list(csv.DictReader(lines))
    if not rows or tuple(rows[0].keys()) != tuple(columns):
        raise error(f"{path} does not have the columns {','.join(columns)}")
    for number, row in enumerate(rows, start=2):
        if None in row or None in row.values():
            raise error(f"{path} row {number} does not have {len(columns)} fields")
        for key in numbers(row) if callable(numbers) else numbers:
            try:
                row[key] = float(row[key])
            except (TypeError, ValueError):
                raise error(f"{path} row {number}: {key} is {row[key]!r}, not a number") from None
            if not math.isfinite(row[key]):
                raise error(f"{path} row {number}: {key} is {row[key]}")
    return rows


def read_values(path):
    return read_rows(path, VALUE_COLUMNS, ("value",))


def read_stamp(path):
    """(date, commit, note, verdict) of the run that a record file names in its second line."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path} is missing")
    lines = path.read_text().splitlines()
    match = RUN_LINE.match(lines[1]) if len(lines) > 1 else None
    if not match:
        raise RecordError(f"{path} does not name its run in its second line")
    return match.groups()


def stamp_line(date, commit, note, verdict):
    """The line that names a run, which read_stamp parses."""
    return f"run {date} at commit {commit}{f' ({note})' if note else ''}, SIGNOFF {verdict}"
