from pathlib import Path


def write(path, source, columns, rows, notes=()):
    """A CSV whose first line names its generator, followed by any further comment lines, written in full or not
    at all."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = [f"# written by {source}"] + [f"# {note}" for note in notes] + [",".join(columns)]
    lines += [",".join(row) for row in rows]
    staged = path.with_suffix(path.suffix + ".new")
    staged.write_text("\n".join(lines) + "\n")
    staged.replace(path)
    return path


def read(path, columns, what, error):
    """(row number, fields) of every row of a CSV written by write, checked against its columns."""
    path = Path(path)
    if not path.is_file():
        raise error(f"no {what} at {path}")
    lines = [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    if not lines or tuple(lines[0].split(",")) != tuple(columns):
        raise error(f"{path} does not start with the columns {','.join(columns)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split(",")
        if len(fields) != len(columns):
            raise error(f"{path} row {number} has {len(fields)} fields, not {len(columns)}")
        rows.append((number, fields))
    if not rows:
        raise error(f"{path} holds no rows")
    return rows
