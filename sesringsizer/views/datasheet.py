import math
import os
import re
import tomllib
from pathlib import Path

import jinja2
import pandas as pd
from matplotlib.figure import Figure

from sesringsizer import adc, measure, record_files, study
from sesringsizer.design import ROOT, load
from sesringsizer.views import modelcheck, record

TEMPLATE = "templates/datasheet.md.j2"
FIGURE_INCHES = (7.0, 4.5)
DPI = 120
COLOURS = {"tt": "tab:blue", "ss": "tab:orange", "ff": "tab:green"}
TUNING_FIGURES = ("tune.f0_mhz", "tune.kvco_mhz_per_v", "tune.lin_err_pct", "tune.idd_ma")
CROSSED_ROWS = ("startup", "swing")
PUSH_INPUTS = {"lo": "vin_lo", "mid": "mid input", "hi": "vin_hi"}
MOVING_ROWS = ("jitter",)


class DatasheetError(Exception):
    pass


def rounded(value):
    """Four significant digits in fixed notation, so that noise in a later digit does not move the text."""
    if value == 0:
        return "0"
    places = max(0, 3 - math.floor(math.log10(abs(value))))
    return f"{value:.{places}f}"


def signed(value):
    return "0" if value == 0 else f"{'+' if value > 0 else '-'}{rounded(abs(value))}"


def listed(items):
    items = [str(item) for item in items]
    return ", ".join(items[:-1]) + f" and {items[-1]}" if len(items) > 1 else "".join(items)


def number(text, where):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise DatasheetError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{where}: {text!r} is not a finite number")
    return value


# input files

def read_toml(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None


def read_table(path, columns, numbers=()):
    """A CSV table as text, with a line column for messages and the named columns converted to numbers."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    lines = path.read_text().splitlines()
    header = next((k for k, line in enumerate(lines, start=1) if line.strip() and not line.startswith("#")), None)
    if header is None:
        raise DatasheetError(f"{path} holds no table")
    try:
        table = pd.read_csv(path, comment="#", dtype=str, keep_default_na=False)
    except (pd.errors.ParserError, pd.errors.EmptyDataError) as error:
        raise DatasheetError(f"{path} cannot be read: {error}") from None
    missing = [column for column in columns if column not in table.columns]
    if missing or table.empty:
        raise DatasheetError(f"{path} does not have the columns {','.join(columns)} and a row under them")
    table["line"] = range(header + 1, header + 1 + len(table))
    return numeric(table, numbers, path)


def numeric(table, columns, path):
    table = table.copy()
    for column in columns:
        table[column] = [number(text, f"{path} line {line}, {column}")
                         for text, line in zip(table[column], table["line"])]
    return table


def read_run(path):
    try:
        date, commit, note, verdict = record_files.read_stamp(path)
    except record_files.RecordError as error:
        raise DatasheetError(str(error)) from None
    return {"date": date, "commit": commit, "note": note or "", "verdict": verdict}


def figures_by_place(values, path):
    """{row: {place: (where, value)}} with the place the corner that opens the where column, else the column."""
    found = {}
    for row, where, value, line in zip(values["row"], values["where"], values["value"], values["line"]):
        place = re.split(r"[ ,]", where, maxsplit=1)[0]
        if place in found.setdefault(row, {}):
            raise DatasheetError(f"{path} line {line}: {row} at {place} appears twice")
        found[row][place] = (where, value)
    return found


# specification rows

def corner_names(limits, path):
    names = [corner.get("name") for corner in limits.get("corner", [])]
    if not names or not all(names):
        raise DatasheetError(f"{path} names no corners")
    return names


def limit_text(spec):
    parts = []
    if "min" in spec:
        parts.append(f"at least {spec['min']:g}")
    if "max" in spec:
        parts.append(f"at most {spec['max']:g}")
    return " and ".join(parts) or "none"


def gaps(spec, figures):
    """(margin, figure, limit) against each limit of the row: the least figure against a min and the greatest
    against a max, with the margin positive inside the limit."""
    found = []
    if "min" in spec:
        least = min(figures)
        found.append((least - spec["min"], least, spec["min"]))
    if "max" in spec:
        greatest = max(figures)
        found.append((spec["max"] - greatest, greatest, spec["max"]))
    return found


def margin(spec, figures):
    """(margin, worst figure, limit) of the smallest margin, None for a row with no limit."""
    found = gaps(spec, figures)
    return min(found) if found else None


def margin_text(spec, figures):
    found = margin(spec, figures)
    if found is None:
        return "", "printed"
    gap, _, limit = found
    percent = f" ({100 * gap / abs(limit):+.1f} %)" if limit else ""
    return f"{signed(gap)} {spec['unit']}{percent}", "met" if gap >= 0 else "not met"


def tuning_figures(tuning, corners, path):
    """f0, KVCO, deviation from the best-fit line and current of the tune bench at each corner."""
    figures = {}
    for corner in corners:
        points = tuning[tuning["corner"] == corner].sort_values("point")
        if len(points) < 3 or len(points) % 2 == 0:
            raise DatasheetError(f"{path} has {len(points)} points at {corner}, not an odd number of at least 3")
        middle = len(points) // 2
        kvco, deviation = measure.best_fit(points["vin_v"], points["f_mhz"])
        if kvco is None or deviation is None:
            raise DatasheetError(f"{path}: the tuning curve at {corner} has no slope")
        figures[corner] = {"tune.f0_mhz": points["f_mhz"].iloc[middle], "tune.kvco_mhz_per_v": kvco,
                           "tune.lin_err_pct": deviation, "tune.idd_ma": points["idd_ma"].iloc[middle]}
    return figures


def tune_inputs(tuning):
    """The number of the tune bench's inputs at tt and their spacing in mV, as the record holds them."""
    vin = tuning[tuning["corner"] == "tt"]["vin_v"]
    if len(vin) < 2:
        raise DatasheetError(f"the tuning record has {len(vin)} points at tt")
    return {"count": len(vin), "step_mv": f"{1000 * (vin.max() - vin.min()) / (len(vin) - 1):.3g}"}


def spec_rows(specs, corners, found, tuning, path):
    rows = []
    for spec in specs:
        gated = spec.get("corners", corners)
        places = found.get(spec["name"], {})
        missing = [corner for corner in gated if corner not in places] if not spec.get("stretch") else []
        if missing or not places:
            raise DatasheetError(f"{path} has no figure of the row {spec['name']} at {', '.join(missing or gated)}")
        cells, figures = {}, []
        for corner in corners:
            if corner in gated and corner in places:
                cells[corner] = rounded(places[corner][1])
                figures.append(places[corner][1])
            elif corner in places:
                cells[corner] = f"({rounded(places[corner][1])})"
            elif spec["figure"] in TUNING_FIGURES:
                cells[corner] = f"({rounded(tuning[corner][spec['figure']])})"
            else:
                cells[corner] = ""
        entries = [{"where": where, "value": f"{value:.6g}" if spec["name"] in MOVING_ROWS else rounded(value)}
                   for where, value in places.values()]
        if spec.get("stretch"):
            figures = [value for _, value in places.values()]
        shown_margin, status = margin_text(spec, figures)
        about = spec.get("about") or spec["figure"]
        if spec.get("at"):
            about += f" ({', '.join(f'{key} = {value}' for key, value in spec['at'].items())})"
        rows.append({"name": spec["name"], "about": about, "unit": spec["unit"],
                     "limit": limit_text(spec), "stretch": bool(spec.get("stretch")), "corners": cells,
                     "entries": entries, "margin": shown_margin, "status": status,
                     "not_gated": any(cell.startswith("(") for cell in cells.values())})
    return rows


def corner_rows(corners):
    rows = []
    for corner in corners:
        res, cap = corner.get("res", "typical"), corner.get("cap", "typical")
        rows.append({"name": corner["name"], "process": corner["process"], "temperature": f"{corner['temp']} C",
                     "supply": f"{corner['vdd']:g} V",
                     "wiring": res if res == cap else f"resistors {res}, capacitors {cap}"})
    return rows


# crossed corners

def crossed_rows(crossings, specs, found, path):
    named = {spec["name"]: spec for spec in specs}
    rows = []
    for corner in corner_rows(crossings):
        cells, margins = {}, []
        for name in CROSSED_ROWS:
            if corner["name"] not in found.get(name, {}):
                raise DatasheetError(f"{path} has no figure of the row {name} at {corner['name']}")
            value = found[name][corner["name"]][1]
            cells[name] = rounded(value)
            margins.append(margin(named[name], [value])[0])
        least = min(margins)
        unit = named[CROSSED_ROWS[0]]["unit"]
        rows.append(corner | cells | {"margin": f"{signed(least)} {unit}",
                                      "status": "met" if least >= 0 else "not met"})
    return rows


def same_corners(record_found, crossing_found, corners):
    """Rows at the specification's corners where the crossing run and the sign-off run differ by more than the
    record's drift tolerance."""
    differ = []
    for row, places in crossing_found.items():
        for corner in corners:
            if corner in places and corner in record_found.get(row, {}):
                before, after = record_found[row][corner][1], places[corner][1]
                scale = max(abs(before), abs(after))
                if scale and abs(after - before) > record.DRIFT_TOLERANCE * scale:
                    differ.append(f"{row} at {corner}")
    return differ


# start-up, ADC and model figures

def sizing_value(sizing, figure, corner, column, path):
    chosen = sizing[(sizing["figure"] == figure) & (sizing["corner"] == corner)]
    if len(chosen) != 1:
        raise DatasheetError(f"{path} has {len(chosen)} rows {figure} at {corner or 'no corner'}, not one")
    return number(chosen[column].iloc[0], f"{path} line {chosen['line'].iloc[0]}, {column}")


def startup_rows(ratio, predicted, boundary, sizing, sizing_path):
    rows = []
    for corner, bound, confirmed in zip(boundary["corner"], boundary["boundary_ratio"], boundary["ramp_confirmed"]):
        at_corner = predicted[predicted["corner"] == corner]
        if at_corner.empty:
            raise DatasheetError(f"the start-up prediction has no row at {corner}")
        low_supply = sizing_value(sizing, "boundary_ratio_1.14v", corner, "ngspice", sizing_path)
        rows.append({"corner": corner, "boundary": f"{bound:.4f}", "low_supply": f"{low_supply:.4f}",
                     "predicted": f"{at_corner['predicted_ratio'].iloc[0]:.4f}",
                     "ramp": "started" if confirmed == "true" else "did not start",
                     "margin": f"{ratio / bound:.3f}", "status": "met" if ratio >= bound else "not met"})
    return rows


def floor_figures(sizing, boundary, path):
    """The sizing step's floor on r, and its factor over the greatest boundary at either supply."""
    floor = sizing_value(sizing, "floor_ratio", "", "model", path)
    bounds = [(value, corner, "1.2 V") for value, corner in zip(boundary["boundary_ratio"], boundary["corner"])]
    bounds += [(sizing_value(sizing, "boundary_ratio_1.14v", corner, "ngspice", path), corner, "1.14 V")
               for corner in boundary["corner"]]
    greatest, corner, supply = max(bounds)
    return {"ratio": f"{floor:.3f}", "factor": f"{floor / greatest:.3f}", "boundary": f"{greatest:.4f}",
            "corner": corner, "supply": supply}


def model_rows(tune, push, corners):
    rows = []
    for corner in corners:
        tune_at, push_at = tune[tune["corner"] == corner], push[push["corner"] == corner]
        if tune_at.empty or push_at.empty:
            raise DatasheetError(f"the model check has no frequency or no pushing rows at {corner}")
        worst_tune = tune_at.loc[tune_at["error_pct"].abs().idxmax()]
        worst_push = push_at.loc[push_at["error_pct"].abs().idxmax()]
        rows.append({"corner": corner, "tune": f"{signed(worst_tune['error_pct'])} %",
                     "tune_at": f"{worst_tune['vin_v']:.4f} V", "push": f"{signed(worst_push['error_pct'])} %",
                     "push_at": PUSH_INPUTS.get(worst_push["vin_v"], worst_push["vin_v"])})
    return rows


def plot(tuning, model, corners, out, description):
    figure = Figure(figsize=FIGURE_INCHES, dpi=DPI)
    axes = figure.add_subplot()
    for corner in corners:
        colour = COLOURS.get(corner)
        points = tuning[tuning["corner"] == corner]
        curve = model[model["corner"] == corner].sort_values("vin_v")
        between = curve[curve["source"] == "between"]
        axes.plot(curve["vin_v"], curve["model"], "-", color=colour, linewidth=1.2, zorder=3,
                  label=f"{corner} Verilog-A model")
        axes.plot(points["vin_v"], points["f_mhz"], "o", color=colour, markersize=5, label=f"{corner} extracted")
        axes.plot(between["vin_v"], between["transistor"], "o", color=colour, markerfacecolor="none", markersize=5)
    axes.set_xlabel("VIN (V)")
    axes.set_ylabel("frequency (MHz)")
    axes.grid(True, linewidth=0.4)
    axes.legend(fontsize=8, ncols=len(corners))
    figure.tight_layout()

    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    # the PNG would otherwise name the Matplotlib version, so a rerun after an upgrade would change the file
    figure.savefig(out, format="png", metadata={"Software": None, "Description": description})
    return out


# the datasheet

def generate(design_file, limits_file, record_file, tuning_file, push_file, model_file, crossings_file,
             crossings_limits_file, startup_file, boundary_file, sizing_file, out, plot_out):
    inputs = [design_file, limits_file, record_file, tuning_file, push_file, model_file, crossings_file,
              crossings_limits_file, startup_file, boundary_file, sizing_file]
    for path in inputs:
        if not Path(path).is_file():
            raise DatasheetError(f"{path} is missing")
    design = load(design_file)
    limits = read_toml(limits_file)
    crossings_limits = read_toml(crossings_limits_file)
    corners = corner_names(limits, limits_file)
    specs = limits.get("spec", [])
    if not specs:
        raise DatasheetError(f"{limits_file} holds no [[spec]] rows")

    # tables
    values = read_table(record_file, record_files.VALUE_COLUMNS, ["value"])
    crossing_values = read_table(crossings_file, record_files.VALUE_COLUMNS, ["value"])
    tuning = read_table(tuning_file, record.TUNING_COLUMNS, ["point", "vin_v", "f_mhz", "swing_frac", "idd_ma"])
    read_table(push_file, record.PUSH_COLUMNS, ["dfdvdd_mhz_per_v", "ratio"])
    model = read_table(model_file, modelcheck.CHECK_COLUMNS, ["transistor", "model", "error_pct"])
    model_tune = numeric(model[model["figure"] == "f_mhz"], ["vin_v"], model_file)
    model_push = model[model["figure"] != "f_mhz"]
    predicted = read_table(startup_file, ("corner", "predicted_ratio"), ["predicted_ratio"])
    boundary = read_table(boundary_file, ("corner", "boundary_ratio", "ramp_confirmed"), ["boundary_ratio"])
    sizing = read_table(sizing_file, ("figure", "corner", "vin_v", "model", "ngspice", "unit"))

    # runs
    run, crossing_run = read_run(record_file), read_run(crossings_file)
    for path in (tuning_file, push_file, model_file):
        if read_run(path) != run:
            raise DatasheetError(f"{path} names another run than {record_file}")
    run["netlist"] = ", ".join(sorted(set(values["netlist"])))

    # figures
    found = figures_by_place(values, record_file)
    crossing_found = figures_by_place(crossing_values, crossings_file)
    if len(found.get("wiring", {})) != 1:
        raise DatasheetError(f"{record_file} does not hold exactly one row wiring")
    ratio = study.ratio_of(design)
    sized_ratio = sizing_value(sizing, "ratio", "", "model", sizing_file)
    if abs(sized_ratio - ratio) > 1e-3 * ratio:
        raise DatasheetError(f"{sizing_file} holds the ratio {sized_ratio:.4f} where {design_file} gives {ratio:.4f}")
    tune_at = tuning_figures(tuning, corners, tuning_file)
    rows = spec_rows(specs, corners, found, tune_at, record_file)
    if "tt" not in found.get("f0", {}):
        raise DatasheetError(f"{record_file} has no f0 at tt")
    cells = sizing_value(sizing, "cells", "tt", "model", sizing_file)
    tt_curve = tuning[tuning["corner"] == "tt"]["f_mhz"]
    adc_figures = {"cells": f"{cells:.0f}",
                   "f_eff": rounded(sizing_value(sizing, "f_eff_mhz", "tt", "model", sizing_file)),
                   "n_f0": rounded(cells * found["f0"]["tt"][1]), "f_tune": rounded(tt_curve.max() - tt_curve.min()),
                   "f_sample": rounded(adc.sample_rate(design)),
                   "bits": f"{sizing_value(sizing, 'resolution_bits', 'tt', 'model', sizing_file):.3f}"}

    # rendering
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(ROOT), undefined=jinja2.StrictUndefined,
                                     keep_trailing_newline=True)
    environment.filters["cell"] = lambda text: str(text).replace("|", "\\|")
    text = environment.get_template(TEMPLATE).render(
        sources=listed([record.shown(path) for path in inputs]),
        design=design, ratio=f"{ratio:.3f}",
        floor=floor_figures(sizing, boundary, sizing_file),
        rounds=f"{sizing_value(sizing, 'rounds', '', 'model', sizing_file):.0f}",
        ngspice_runs=f"{sizing_value(sizing, 'ngspice_runs', '', 'model', sizing_file):.0f}",
        run=run, crossing_run=crossing_run, corners=corner_rows(limits["corner"]), corner_names=corners,
        corner_list=listed(corners),
        rows=[row for row in rows if not row["stretch"]], stretch=[row for row in rows if row["stretch"]],
        crossed=crossed_rows(crossings_limits.get("corner", []), specs, crossing_found, crossings_file),
        differ=same_corners(found, crossing_found, corners),
        startup=startup_rows(ratio, predicted, boundary, sizing, sizing_file), adc=adc_figures,
        tune_inputs=tune_inputs(tuning),
        wiring=rounded(next(iter(found["wiring"].values()))[1]),
        plot=Path(os.path.relpath(Path(plot_out).resolve(), Path(out).resolve().parent)).as_posix(),
        model=model_rows(model_tune, model_push, corners),
        frequency_tolerance=f"{100 * modelcheck.FREQUENCY_TOLERANCE:g}",
        push_tolerance=f"{100 * modelcheck.PUSH_TOLERANCE:g}")

    plot_out = plot(tuning, model_tune, corners, plot_out,
                    f"generated by python -m sesringsizer datasheet from {record.shown(tuning_file)} and "
                    f"{record.shown(model_file)}")
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return out, plot_out
