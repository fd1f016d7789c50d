import csv
import hashlib
import json
import math
import re
from datetime import datetime, timezone
from pathlib import Path

from sesringsizer import measure
from sesringsizer.design import ROOT
from sesringsizer.record_files import VALUE_COLUMNS, RecordError, read_values, stamp_line

CORNERS = ("tt", "ss", "ff")
PUSH_INPUTS = (("lo", "_lo"), ("mid", ""), ("hi", "_hi"))
TUNING_COLUMNS = ("corner", "point", "vin_v", "f_mhz", "swing_frac", "idd_ma", "high_v", "low_v")
PUSH_COLUMNS = ("corner", "input", "vin_v", "dfdvdd_mhz_per_v", "ratio")
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][\w]*)\s*=\s*(\S+)\s*$")
DRIFT_TOLERANCE = 0.01
BLOCKS = ("ring3", "csring3")
# csring3 may be recorded before its crossed corners have been run, ring3 may not
OPTIONAL_CROSSINGS = ("csring3",)


def shown(path):
    try:
        return Path(path).resolve().relative_to(ROOT)
    except ValueError:
        return Path(path)


def read_figures(path):
    """The "name = number" lines of a bench's post.log; any other non-empty line is an error."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path} is missing")
    figures = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        match = FIGURE_LINE.match(line)
        if not match:
            raise RecordError(f"{path} line {number} is not a figure: {line.strip()[:80]}")
        try:
            value = float(match.group(2))
        except ValueError:
            raise RecordError(f"{path} line {number}: {match.group(2)!r} is not a number") from None
        if not math.isfinite(value):
            raise RecordError(f"{path} line {number}: {match.group(1)} is {value}")
        figures[match.group(1)] = value
    return figures


def need(figures, name, source):
    if name not in figures:
        raise RecordError(f"{source} has no figure {name}")
    return figures[name]


def read_report(run, partial=False):
    """Verdict, end time, figures and input hashes of a sign-off run; a partial run only when partial is set."""
    path = Path(run) / "report.json"
    if not path.is_file():
        raise RecordError(f"{path} is missing, so {run} is not a finished sign-off run")
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise RecordError(f"{path} cannot be read: {error}") from None
    verdict = report.get("verdict")
    allowed = ("PASS", "OPEN", "PARTIAL") if partial else ("PASS", "OPEN")
    if verdict not in allowed:
        raise RecordError(f"{path} has the verdict {verdict!r}; only a run that ended {' or '.join(allowed)} is recorded")
    if report.get("not_run") and not partial:
        raise RecordError(f"{path} left checks out ({', '.join(report['not_run'])}); only a whole run is recorded")
    figures, inputs = report.get("figures"), report.get("inputs")
    if not isinstance(figures, dict) or not isinstance(inputs, dict) or not inputs:
        raise RecordError(f"{path} lists no figures or no inputs")
    return verdict, datetime.fromtimestamp(path.stat().st_mtime, timezone.utc), figures, inputs


def changed_inputs(inputs, root=ROOT):
    """The committed inputs of a run whose files no longer have the hash that the run read. Built files are left
    out, because the GDS holds the time at which it was written."""
    changed = []
    for name, digest in sorted(inputs.items()):
        if name.startswith("build/"):
            continue
        path = Path(root) / name
        if not path.is_file() or hashlib.sha256(path.read_bytes()).hexdigest() != digest:
            changed.append(name)
    return changed


def commit_of(run, finished):
    """(commit, note) that the Makefile wrote beside the run folder before the run: the short hash of HEAD, and any
    further line when the tree held uncommitted changes."""
    path = Path(f"{Path(run)}.commit")
    if not path.is_file():
        raise RecordError(f"{path} is missing, so the commit of the run in {run} is unknown; run it with make")
    lines = path.read_text().splitlines()
    if not lines or not re.fullmatch(r"[0-9a-f]{7,40}", lines[0].strip()):
        raise RecordError(f"{path} does not start with a commit hash")
    if datetime.fromtimestamp(path.stat().st_mtime, timezone.utc) > finished:
        raise RecordError(f"{path} was written after the run in {run} ended")
    return lines[0].strip(), ("with uncommitted changes" if any(line.strip() for line in lines[1:]) else "")


def tuning_rows(run):
    rows = []
    for corner in CORNERS:
        folder = Path(run) / "spec" / "tune" / corner
        figures = read_figures(folder / "post.log")
        try:
            waves = measure.read_runs(folder, "tune", measure.read_count(folder, "tune"), measure.PHASE_COLUMNS)
        except measure.MeasureError as error:
            raise RecordError(str(error)) from None
        for k, wave in enumerate(waves):
            source = f"{folder / 'post.log'}"
            high, low = measure.levels(wave.time, wave.ph0)
            rows.append({"corner": corner, "point": k, "vin_v": float(wave.vin.mean()),
                         "f_mhz": need(figures, f"f_mhz_{k}", source),
                         "swing_frac": need(figures, f"swing_frac_{k}", source),
                         "idd_ma": need(figures, f"idd_ma_{k}", source), "high_v": float(high), "low_v": float(low)})
    return rows


def push_rows(run, tuning):
    rows = []
    for corner in CORNERS:
        source = Path(run) / "spec" / "push" / corner / "post.log"
        figures = read_figures(source)
        inputs = sorted(row["vin_v"] for row in tuning if row["corner"] == corner)
        places = {"lo": inputs[0], "mid": (inputs[0] + inputs[-1]) / 2, "hi": inputs[-1]}
        for name, suffix in PUSH_INPUTS:
            rows.append({"corner": corner, "input": name, "vin_v": places[name],
                         "dfdvdd_mhz_per_v": need(figures, f"dfdvdd{suffix}_mhz_per_v", source),
                         "ratio": need(figures, f"ratio{suffix}", source)})
    return rows


def write_csv(path, header, columns, rows):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        handle.write("".join(f"# {line}\n" for line in header))
        writer = csv.DictWriter(handle, fieldnames=columns, lineterminator="\n")
        writer.writeheader()
        for row in rows:
            writer.writerow({key: (f"{value:.6g}" if isinstance(value, float) else value) for key, value in row.items()})
    return path


def stamp_of(run, partial=False, commit=None, root=ROOT):
    verdict, finished, figures, inputs = read_report(run, partial)
    changed = changed_inputs(inputs, root)
    if changed:
        raise RecordError(f"{', '.join(changed)} changed after the run in {run}; run it again")
    head, note = commit or commit_of(run, finished)
    return stamp_line(f"{finished:%Y-%m-%d %H:%M} UTC", head, note, verdict), figures


def run_values(run, figures=None, name="ring3"):
    """The rows of a run's values.csv and the extracted wiring capacitance, which only its report holds."""
    if figures is None:
        figures = read_report(run)[2]
    values = read_values(Path(run) / "spec" / "values.csv")
    wiring = f"{name}.wiring_fF"
    if wiring not in figures:
        raise RecordError(f"{Path(run) / 'report.json'} has no figure {wiring}")
    try:
        value = float(figures[wiring])
    except (TypeError, ValueError):
        raise RecordError(f"{Path(run) / 'report.json'}: {wiring} is {figures[wiring]!r}, not a number") from None
    values.append({"row": "wiring", "where": f"extracted {name}", "value": value, "unit": "fF", "netlist": "layout"})
    return values


def record(run, out, name="ring3", commit=None, root=ROOT):
    """Copy the figures of a whole sign-off run that the views are made from into out, naming the run."""
    stamp, figures = stamp_of(run, commit=commit, root=root)
    values = run_values(run, figures, name)
    tuning = tuning_rows(run)
    push = push_rows(run, tuning)

    made = f"written by python -m sesringsizer record from {shown(run)}, a whole sign-off run"
    out = Path(out)
    return [write_csv(out / f"signoff_{name}.csv", [made, stamp], VALUE_COLUMNS, values),
            write_csv(out / f"tuning_{name}.csv", [made, stamp], TUNING_COLUMNS, tuning),
            write_csv(out / f"push_{name}.csv", [made, stamp], PUSH_COLUMNS, push)]


def record_block(block, run, out, crossings=None, commit=None, root=ROOT):
    """The record files of a whole sign-off run of block and of its crossed-corner run, and a note for a crossed-corner
    run that was left out."""
    if block not in BLOCKS:
        raise RecordError(f"{block} has no record, only {' and '.join(BLOCKS)} have")
    paths, notes = record(run, out, block, commit, root), []
    if crossings and block in OPTIONAL_CROSSINGS and not Path(crossings).exists():
        notes.append(f"{shown(crossings)} does not exist, so the crossed corners of {block} are not recorded")
    elif crossings:
        paths.append(record_crossings(crossings, Path(out) / f"crossings_{block}.csv", commit, root))
    return paths, notes


def record_crossings(run, out, commit=None, root=ROOT):
    """The values of a sign-off run of the crossed corners, which runs the spec group alone."""
    stamp, _ = stamp_of(run, partial=True, commit=commit, root=root)
    made = f"written by python -m sesringsizer record from {shown(run)}, the crossed corners' spec run"
    return write_csv(out, [made, stamp], VALUE_COLUMNS, read_values(Path(run) / "spec" / "values.csv"))


def drift(recorded, fresh, tolerance=DRIFT_TOLERANCE, moving=("jitter",)):
    """Rows of the fresh values.csv that differ from the record by more than tolerance of the recorded figure, or are
    missing from either; the rows named in moving differ from run to run and are left out."""
    key = lambda row: (row["row"], row["where"])
    old = {key(row): row["value"] for row in recorded if row["row"] not in moving}
    new = {key(row): row["value"] for row in fresh if row["row"] not in moving}
    problems = [f"{row} at {where} is recorded but not in the fresh run" for row, where in old.keys() - new.keys()]
    problems += [f"{row} at {where} is in the fresh run but not recorded" for row, where in new.keys() - old.keys()]
    for place in sorted(old.keys() & new.keys()):
        before, after = old[place], new[place]
        if abs(after - before) > tolerance * abs(before):
            change = f"{100 * (after - before) / abs(before):+.2f} %" if before else "from zero"
            problems.append(f"{place[0]} at {place[1]}: {after:.6g} now, {before:.6g} recorded ({change})")
    return sorted(problems)
