import re
from pathlib import Path

import jinja2

from sesringsizer import measure, record_files, study, supply
from sesringsizer.design import ROOT
from sesringsizer.views import record
from sesringsizer.views.datasheet import listed, rounded

TEMPLATE = "templates/rival.md.j2"
RINGS = ("ring3", "csring3")
CORNERS = record.CORNERS
KINDS = ("signoff", "tuning", "push")
# the figures that a record holds twice, as a row and in its tuning or push points, must agree this closely
AGREEMENT = record.DRIFT_TOLERANCE
UNITS = {"startup": "VDD", "swing": "VDD", "span": "mV", "f0": "MHz", "kvco": "MHz/V", "linearity": "%",
         "pushing": "x KVCO", "current": "mA", "aggressor": "mV", "area": "um2", "f0_sigma": "of mean",
         "jitter": "ps rms", "wiring": "fF"}
CORNER_FIGURES = (("f0", "f0 at mid input", "MHz"), ("kvco", "KVCO, slope of the best-fit line", "MHz/V"),
                  ("linearity", "deviation from the best-fit line", "% of range"),
                  ("swing", "least swing over the span", "VDD"), ("current", "current at mid input", "uA"),
                  ("f0_per_current", "f0 per current", "MHz/uA"),
                  ("pushing_lo", "pushing ratio at vin_lo", "x KVCO"),
                  ("pushing", "pushing ratio at mid input", "x KVCO"),
                  ("pushing_hi", "pushing ratio at vin_hi", "x KVCO"), ("aggressor", "aggressor error", "mV"))
SINGLE_FIGURES = (("f0_sigma", "f0 spread, sigma/mean over the mismatch samples at tt", "of mean"),
                  ("jitter", "period jitter at tt", "ps rms"), ("area", "area of the bounding box", "um2"),
                  ("wiring", "extracted wiring capacitance", "fF"))
PUSH_INPUTS = {"lo": "pushing_lo", "mid": "pushing", "hi": "pushing_hi"}
SAMPLES = re.compile(r"\bof (\d+) samples\b")
SUPPLY_INPUTS = supply.INPUTS
MATCHED = supply.MATCHED
NOTE = re.compile(r"\A\s*<!--.*?-->\s*", re.DOTALL)


class RivalError(Exception):
    pass


def figure_text(value):
    """Four significant digits, in fixed notation down to 0.0001 and in exponent form under it."""
    return rounded(value) if value == 0 or abs(value) >= 1e-4 else f"{value:.3e}"


# records

def record_paths(folder, ring):
    return {kind: Path(folder) / f"{kind}_{ring}.csv" for kind in KINDS}


def read_run(paths):
    """The run that the three record files of a ring name, which must be one and the same."""
    stamps = {}
    for kind, path in paths.items():
        try:
            stamps[kind] = record_files.read_stamp(path)
        except record_files.RecordError as error:
            raise RivalError(str(error)) from None
    for kind in KINDS[1:]:
        if stamps[kind] != stamps["signoff"]:
            raise RivalError(f"{paths[kind]} names another run than {paths['signoff']}")
    date, commit, note, verdict = stamps["signoff"]
    return {"date": date, "commit": commit, "note": note or "", "verdict": verdict}


def placed(values, path):
    """{(row, place): (where, value)} with the place the first word of the where column."""
    found = {}
    for row in values:
        if row["row"] in UNITS and row["unit"] != UNITS[row["row"]]:
            raise RivalError(f"{path}: {row['row']} at {row['where']} is in {row['unit']}, not {UNITS[row['row']]}")
        if row["netlist"] != "layout":
            raise RivalError(f"{path}: {row['row']} at {row['where']} was measured on the {row['netlist']} netlist, "
                             f"not the one extracted from the layout")
        key = (row["row"], re.split(r"[ ,]", row["where"], maxsplit=1)[0])
        if key in found:
            raise RivalError(f"{path}: {key[0]} at {key[1]} appears twice")
        found[key] = (row["where"], row["value"])
    return found


def recorded(found, row, place, path):
    if (row, place) not in found:
        raise RivalError(f"{path} has no row {row} at {place}")
    return found[row, place][1]


def only(found, row, path):
    places = [key for key in found if key[0] == row]
    if len(places) != 1:
        raise RivalError(f"{path} holds {len(places)} rows {row}, not one")
    return found[places[0]]


def agree(name, corner, derived, kept, source, path):
    if abs(derived - kept) > AGREEMENT * abs(kept):
        raise RivalError(f"{name} at {corner} is {derived:.6g} by {source} and {kept:.6g} in {path}, more than "
                         f"{100 * AGREEMENT:g} % apart")


def least_swing(points):
    """The least swing of a corner's tuning points."""
    return min(point["swing_frac"] for point in points)


def tuning_at(tuning, corner, path):
    """f0, KVCO, deviation, least swing and current of the recorded tuning points at one corner, by the tune
    bench's own fit."""
    points = sorted((row for row in tuning if row["corner"] == corner), key=lambda row: row["point"])
    if len(points) < 3 or len(points) % 2 == 0:
        raise RivalError(f"{path} has {len(points)} tuning points at {corner}, not an odd number of at least 3")
    if [row["point"] for row in points] != list(range(len(points))):
        raise RivalError(f"{path} does not number the tuning points at {corner} from 0 to {len(points) - 1}")
    kvco, deviation = measure.best_fit([row["vin_v"] for row in points], [row["f_mhz"] for row in points])
    if kvco is None or deviation is None:
        raise RivalError(f"{path}: the tuning curve at {corner} has no slope or no range")
    middle = points[len(points) // 2]
    return {"f0": middle["f_mhz"], "kvco": kvco, "linearity": deviation, "swing": least_swing(points),
            "current": 1000 * middle["idd_ma"]}


def push_at(push, corner, path):
    found = {}
    for row in push:
        if row["corner"] == corner:
            if row["input"] not in PUSH_INPUTS or PUSH_INPUTS[row["input"]] in found:
                raise RivalError(f"{path} holds the input {row['input']!r} at {corner} twice or unknown")
            found[PUSH_INPUTS[row["input"]]] = row["ratio"]
    missing = [name for name, figure in PUSH_INPUTS.items() if figure not in found]
    if missing:
        raise RivalError(f"{path} has no pushing ratio at {corner} and {', '.join(missing)}")
    return found


def read_ring(folder, ring):
    """The run and the figures of one ring's record: {figure: {corner: value}} and {figure: value} at tt or of the
    layout, with the number of mismatch samples."""
    paths = record_paths(folder, ring)
    for path in paths.values():
        if not path.is_file():
            raise RivalError(f"{path} is missing, so {ring} has no record to compare")
    run = read_run(paths)
    try:
        values = record_files.read_rows(paths["signoff"], record_files.VALUE_COLUMNS, ("value",))
        tuning = record_files.read_rows(paths["tuning"], record.TUNING_COLUMNS, record.TUNING_COLUMNS[1:])
        push = record_files.read_rows(paths["push"], record.PUSH_COLUMNS, record.PUSH_COLUMNS[2:])
    except record_files.RecordError as error:
        raise RivalError(str(error)) from None
    found = placed(values, paths["signoff"])
    for kind, rows in (("tuning", tuning), ("push", push)):
        unknown = sorted({row["corner"] for row in rows} - set(CORNERS))
        if unknown:
            raise RivalError(f"{paths[kind]} holds the corner {', '.join(unknown)}, not one of {', '.join(CORNERS)}")

    corners = {}
    for corner in CORNERS:
        figures = tuning_at(tuning, corner, paths["tuning"])
        figures |= push_at(push, corner, paths["push"])
        figures["aggressor"] = recorded(found, "aggressor", corner, paths["signoff"])
        agree("least swing", corner, figures["swing"], recorded(found, "swing", corner, paths["signoff"]),
              "the tuning points", paths["signoff"])
        agree("pushing ratio", corner, figures["pushing"], recorded(found, "pushing", corner, paths["signoff"]),
              paths["push"], paths["signoff"])
        corners[corner] = figures
    for name, scale in (("f0", 1), ("kvco", 1), ("linearity", 1), ("current", 1000)):
        row = scale * recorded(found, name, "tt", paths["signoff"])
        agree(name, "tt", corners["tt"][name], row, "the tuning points", paths["signoff"])
        corners["tt"][name] = row
    for figures in corners.values():
        if figures["current"] <= 0:
            raise RivalError(f"{paths['tuning']} holds a current of {figures['current']:g} uA at mid input")
        figures["f0_per_current"] = figures["f0"] / figures["current"]

    where, spread = only(found, "f0_sigma", paths["signoff"])
    samples = SAMPLES.search(where)
    if not where.startswith("tt") or not samples:
        raise RivalError(f"{paths['signoff']}: f0_sigma is at {where!r}, not at tt over a named number of samples")
    single = {"f0_sigma": spread, "jitter": recorded(found, "jitter", "tt", paths["signoff"]),
              "area": only(found, "area", paths["signoff"])[1], "wiring": only(found, "wiring", paths["signoff"])[1]}
    return {"name": ring, "run": run, "paths": list(paths.values()), "corners": corners, "single": single,
            "samples": int(samples.group(1))}


# supply study

def supply_row(point, path):
    """A point of the supply study as a row of the report; ring3 must carry its self-start boundary, and only
    ring3 is run at csring3's f0."""
    if point.input == MATCHED and point.ring != "ring3":
        raise RivalError(f"{path}: only ring3 is run at csring3's f0, not {point.ring}")
    row = {name: getattr(point, name) for name in supply.COLUMNS}
    boundary = (point.boundary_ratio, point.ramp_confirmed, point.own_ratio, point.starts_by_ratio)
    if point.ring == "ring3" and None in boundary:
        raise RivalError(f"{path}: ring3 at {point.vdd:g} V and {point.input} has no self-start boundary, ramp, own "
                         f"ratio or verdict by ratio")
    return row


def read_supply(path):
    """The generator line, the run line if the file has one, and {vdd: rows} of the supply study, every ring at
    every input of every supply."""
    path = Path(path)
    try:
        rows = [supply_row(point, path) for point in supply.read(path)]
    except supply.SupplyError as error:
        raise RivalError(str(error)) from None
    except UnicodeDecodeError:
        raise RivalError(f"{path} is not text") from None
    lines = path.read_text().splitlines()
    if not lines[0].startswith("# written "):
        raise RivalError(f"{path} does not say what wrote it in its first line")
    run = supply.RUN_LINE.match(lines[1]) if len(lines) > 1 else None
    if not run:
        raise RivalError(f"{path} does not name the date and commit of its run in its second line")

    supplies = {}
    for row in rows:
        key = (row["ring"], row["input"])
        if key in supplies.setdefault(row["vdd"], {}):
            raise RivalError(f"{path} holds {row['ring']} at {row['vdd']:g} V and {row['input']} twice")
        supplies[row["vdd"]][key] = row
    for vdd, found in supplies.items():
        missing = [f"{ring} at {name}" for ring in RINGS for name in SUPPLY_INPUTS if (ring, name) not in found]
        if missing:
            raise RivalError(f"{path} has no row of {', '.join(missing)} at {vdd:g} V")
        boundaries = {tuple(found["ring3", name][key] for key in ("boundary_ratio", "ramp_confirmed", "own_ratio",
                                                                   "starts_by_ratio")) for name in SUPPLY_INPUTS}
        if len(boundaries) != 1:
            raise RivalError(f"{path} gives ring3 more than one self-start boundary at {vdd:g} V")
    return lines[0][len("# "):], run.groups(), supplies


def supply_cells(ring, label, row):
    return {"ring": ring, "input": label, "vin": f"{row['vin_v']:g}", "status": row["status"],
            "f": "" if row["f_mhz"] is None else figure_text(row["f_mhz"]), "swing": figure_text(row["swing_frac"]),
            "current": figure_text(1000 * row["idd_ma"]), "power": figure_text(row["power_uw"]),
            "ramp": row["free_start"]}


def supply_tables(supplies):
    tables_by_supply = []
    for vdd in sorted(supplies, reverse=True):
        found = supplies[vdd]
        rows = []
        for ring in RINGS:
            rows += [supply_cells(ring, name, found[ring, name]) for name in SUPPLY_INPUTS]
            if (ring, MATCHED) in found:
                rows.append(supply_cells(ring, "csring3's f0", found[ring, MATCHED]))
        ring3 = found["ring3", "mid"]
        tables_by_supply.append({"vdd": f"{vdd:.1f}" if round(vdd, 1) == vdd else f"{vdd:g}", "rows": rows,
                                 "boundary": f"{ring3['boundary_ratio']:.4f}", "confirmed": ring3["ramp_confirmed"],
                                 "own": f"{ring3['own_ratio']:.4f}", "above": ring3["starts_by_ratio"]})
    return tables_by_supply


# notes

def read_notes(path):
    """The committed verdict, without the comment that may open the file."""
    path = Path(path)
    if not path.is_file():
        raise RivalError(f"{path} is missing, so the comparison has no verdict")
    text = NOTE.sub("", path.read_text(), count=1).strip()
    if not text:
        raise RivalError(f"{path} holds no verdict")
    return text


# the report

def corner_rows(rings):
    rows = []
    for name, label, unit in CORNER_FIGURES:
        cells = [figure_text(ring["corners"][corner][name]) for corner in CORNERS for ring in rings]
        rows.append({"label": label, "unit": unit, "cells": cells})
    return rows


def single_rows(rings):
    return [{"label": label, "unit": unit, "cells": [figure_text(ring["single"][name]) for ring in rings]}
            for name, label, unit in SINGLE_FIGURES]


def generate(records, supply_file, notes_file, out):
    """doc/rival.md from the records of both rings ({ring: folder}), the supply study and the committed verdict."""
    rings = [read_ring(records[ring], ring) for ring in RINGS]
    if rings[0]["samples"] != rings[1]["samples"]:
        raise RivalError(f"the f0 spread of ring3 is over {rings[0]['samples']} samples and that of csring3 over "
                         f"{rings[1]['samples']}")
    generator, supply_run, supplies = read_supply(supply_file)
    notes = read_notes(notes_file)

    sources = [path for ring in rings for path in ring["paths"]] + [Path(supply_file), Path(notes_file)]
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(ROOT), undefined=jinja2.StrictUndefined,
                                     keep_trailing_newline=True)
    environment.filters["cell"] = lambda text: str(text).replace("|", "\\|")
    text = environment.get_template(TEMPLATE).render(
        sources=listed([record.shown(path) for path in sources]), rings=rings, corners=CORNERS,
        files={ring["name"]: listed([record.shown(path) for path in ring["paths"]]) for ring in rings},
        corner_rows=corner_rows(rings), single_rows=single_rows(rings), samples=rings[0]["samples"],
        agreement=f"{100 * AGREEMENT:g}", ramp_margin=f"{100 * (study.RAMP_MARGIN - 1):g}",
        supply_file=record.shown(supply_file), generator=generator, supply_run=supply_run,
        supplies=supply_tables(supplies), notes=notes)

    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return out
