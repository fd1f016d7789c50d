import csv
import itertools
import math
import os
import re
import subprocess
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

from sesringsizer import devices, tables
from sesringsizer.design import ROOT, load
from sesringsizer.devices import shown
from sesringsizer.models import amplifier
from sesringsizer.netlist import render_design
from sesringsizer.sizing.runs import write_design
from sesringsizer.sizes import SizingError

CONFIG = "signoff/vga.toml"
RING_CONFIG = "signoff/ring3.toml"
RING_SPAN = "benches/ring3_span.inc"
RING_TUNING = "runs/tuning_ring3.csv"
TUNING_COLUMNS = ("corner", "point", "vin_v", "f_mhz", "swing_frac", "idd_ma", "high_v", "low_v")
BENCHES = ("gain", "thd", "band", "noise", "offset", "system")
ROUNDS = 6

# margins held by the search beyond each row of the specification, in the row's unit
MARGINS = {"gain_max": 2.0, "gain_min": 2.0, "gain_step": 2.0, "bandwidth": 1.0, "cm": 5.0, "thd": 3.0,
           "noise": 0.25, "system_linearity": 1.0, "offset": 0.25}
RELATIVE_MARGINS = ("noise", "offset")
# the figure of each row in the model's and the benches' names
FIGURES = {"gain_max": "gain_max_db", "gain_min": "gain_min_db", "gain_step": "gain_step_db", "bandwidth": "droop_db",
           "cm": "cm_err_mv", "thd": "thd_db", "noise": "vn_nv", "current": "idd_ma",
           "system_linearity": "lin_err_pct", "offset": "vos_out_mv"}
# each margin over this scale ranks candidates by their least margin
SCALES = {"gain_max": 1.0, "gain_min": 1.0, "gain_step": 1.0, "bandwidth": 0.3, "cm": 1.0, "thd": 1.0,
          "noise": 1.0, "system_linearity": 0.1, "offset": 1.0}

# the search's grid, and its reach around a measured candidate after the first round
TAIL_COUNTS = range(6, 21)
PAIR_W = np.geomspace(4.0, 64.0, 13)
LOAD_W = np.geomspace(20.0, 100.0, 11)
CMLOAD_W = np.geomspace(0.5, 16.0, 11)
AUX_COUNTS = (1, 2)
TRUST_FRACTION = 0.3
TRUST_UNITS = 2

# model aims at the sized design
AIMS_DB = {"gain_db": 1.0, "thd_db": 3.0}
AIMS_PCT = {"gbw_mhz": 20.0, "vn_nv": 20.0, "idd_ma": 20.0}


@dataclass
class Correction:
    """Measured over model at a candidate, by corner: dB added to the gains at every control and to the thd at both
    ends, factors on the output pole, current, noise and offset, the common-mode amplifier's gain and balance,
    and points added to the system deviation."""
    gain_db: dict = field(default_factory=dict)
    thd_db: dict = field(default_factory=dict)
    pole: dict = field(default_factory=dict)
    current: dict = field(default_factory=dict)
    cm: dict = field(default_factory=dict)
    system: dict = field(default_factory=dict)
    noise: float = 1.0
    offset: float = 1.0
    thd_slope: dict = field(default_factory=dict)
    load_w: float = None


@dataclass
class Round:
    number: int
    candidate: object
    model: dict = None
    measured: dict = None
    tables: tuple = None
    runs: int = 0
    proposal: object = None
    correction: object = None
    correction_before: object = None


def limits_of(limits_file):
    """{row: (min, max)} of the specification's rows."""
    path = Path(limits_file)
    if not path.is_file():
        raise SizingError(f"no limits file at {path}")
    rows = {}
    for entry in tomllib.loads(path.read_text()).get("spec", []):
        if entry.get("stretch"):
            continue
        rows[entry["name"]] = (entry.get("min"), entry.get("max"))
    missing = set(FIGURES) - set(rows)
    if missing:
        raise SizingError(f"{path} has no row {', '.join(sorted(missing))}")
    return rows


def bounds(limits):
    """The bound that the search holds on each row: the row's limit moved inward by its margin."""
    held = {}
    for row, margin in MARGINS.items():
        low, high = limits[row]
        limit = low if low is not None else high
        step = abs(limit) * margin if row in RELATIVE_MARGINS else margin
        held[row] = (low + step, None) if low is not None else (None, high - step)
    held["current"] = limits["current"]
    return held


def margins(figures, held):
    """Margin of every held row over the corners, each over its scale, as {row: margin}."""
    found = {}
    for row, (low, high) in held.items():
        values = [corner[FIGURES[row]] for corner in figures.values() if FIGURES[row] in corner]
        if not values:
            continue
        scale = SCALES.get(row, 0.01)
        found[row] = (min(values) - low) / scale if low is not None else (high - max(values)) / scale
    return found


def least(found):
    row = min(found, key=found.get)
    return row, found[row]


# inputs of the model

def ring_input_ff(extracted, cox_ff_per_um2):
    """Capacitance of a ring's input: its devices' gates on VIN at the channel's Cox, and the extracted wiring
    capacitance of the VIN net to every other net."""
    path = Path(extracted)
    if not path.is_file():
        raise SizingError(f"no extracted netlist at {path}")
    gate = wiring = 0.0
    found = False
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        fields = line.split()
        if not fields or line.startswith("*"):
            continue
        on_input = [is_input(node) for node in fields[1:3]]
        if fields[0][0] in "Cc" and len(fields) >= 4:
            if on_input[0] != on_input[1]:
                wiring += capacitance(fields[3], path, number)
        elif fields[0][0] in "Xx" and len(fields) > 5 and is_input(fields[2]):
            values = dict(item.split("=", 1) for item in fields if "=" in item)
            try:
                gate += float(values["w"]) * float(values["l"]) * cox_ff_per_um2
            except (KeyError, ValueError):
                raise SizingError(f"{path} line {number}: {fields[0]} has no numeric w and l") from None
            found = True
    if not found:
        raise SizingError(f"{path} holds no device with its gate on VIN")
    return gate + wiring


def is_input(node):
    return node == "VIN" or node.startswith("VIN__")


def capacitance(text, path, number):
    match = re.fullmatch(r"([-+\d.eE]+)([fpn]?)F?", text, re.IGNORECASE)
    if not match:
        raise SizingError(f"{path} line {number}: capacitor value {text} is not a number")
    return float(match[1]) * {"": 1e15, "f": 1.0, "p": 1e3, "n": 1e6}[match[2].lower()]


def ring_mid_input(path):
    path = Path(path)
    found = dict(re.findall(r"\b(vin_lo|vin_hi)\s*=\s*([-+.\deE]+)", path.read_text() if path.is_file() else ""))
    if set(found) != {"vin_lo", "vin_hi"}:
        raise SizingError(f"{path} does not set vin_lo and vin_hi")
    return (float(found["vin_lo"]) + float(found["vin_hi"])) / 2


def ring_tuning(path):
    """ring3's recorded extracted tuning curve at each corner, as {corner: (vin, f_mhz)}."""
    curves = {}
    for number, fields in tables.read(path, TUNING_COLUMNS, "tuning record", SizingError):
        try:
            curves.setdefault(fields[0], []).append((float(fields[2]), float(fields[3])))
        except ValueError:
            raise SizingError(f"{path} row {number} holds a field that is not a number") from None
    return {corner: tuple(np.array(column) for column in zip(*sorted(points))) for corner, points in curves.items()
            if len(points) >= 2}


# schematic runs of a candidate

def candidate_config(netlist, folder):
    """signoff/vga.toml with the candidate's netlist in place of the VGA's and without its faults."""
    text = (ROOT / CONFIG).read_text()
    if 'schematic = "cells/vga.spice"' not in text:
        raise SizingError(f"{CONFIG} does not name cells/vga.spice as the VGA's schematic")
    text = text.replace('schematic = "cells/vga.spice"', f'schematic = "{shown(netlist)}"')
    text = text.split("[[fault]]")[0]
    path = Path(folder) / "vga.toml"
    path.write_text(text)
    return path


FIGURE_LINE = re.compile(r"^(\w+) (\w+): (.+)$")
MISSED_ROW = re.compile(r"^row \w+, missed on the schematic:", re.MULTILINE)
PAIR = re.compile(r"(\w+)=([-+\d.eE]+)")


def read_printed(text, bench):
    """{corner: {figure: value}} of the lines that signoff sim prints for a bench."""
    found = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line.strip())
        if not match or match[1] != bench:
            continue
        values = {name: float(value) for name, value in PAIR.findall(match[3])}
        if not values:
            raise SizingError(f"the {bench} bench printed a line without figures: {line.strip()}")
        found.setdefault(match[2], {}).update(values)
    return found


def read_offset(values_file):
    """The offset row's 3-sigma figure from signoff's values table, the greatest in magnitude."""
    path = Path(values_file)
    if not path.is_file():
        raise SizingError(f"no values table at {path}")
    with path.open(newline="") as handle:
        rows = list(csv.DictReader(handle))
    found = []
    for row in rows:
        if row.get("row") == "offset":
            try:
                found.append(abs(float(row["value"])))
            except (TypeError, ValueError):
                raise SizingError(f"{path}: the offset row's value {row.get('value')} is not a number") from None
    if not found:
        raise SizingError(f"{path} holds no offset row")
    return max(found)


def simulate(config, folder, jobs):
    """Every bench at every corner on the candidate with signoff sim, as {corner: {figure: value}} and the
    number of ngspice runs."""
    def one(bench):
        out = Path(folder) / bench
        result = subprocess.run(["signoff", "sim", shown(config), bench, "--out", shown(out)], cwd=ROOT,
                                capture_output=True, text=True)
        (Path(folder) / f"{bench}.txt").write_text(result.stdout + result.stderr)
        # signoff sim exits with 1 when a row is missed, which a candidate may do, and the figures still count
        missed = result.returncode == 1 and MISSED_ROW.search(result.stdout)
        if result.returncode != 0 and not missed:
            raise SizingError(f"signoff sim {bench} failed on the candidate: {result.stdout[-300:]}")
        return out, result.stdout

    workers = max(1, min(len(BENCHES), jobs or os.cpu_count() or 1))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        results = dict(zip(BENCHES, pool.map(one, BENCHES)))
    measured = {}
    for bench, (out, text) in results.items():
        if bench == "offset":
            measured.setdefault("tt", {})["vos_out_mv"] = read_offset(out / "spec/values.csv")
            continue
        printed = read_printed(text, bench)
        if not printed:
            raise SizingError(f"signoff sim printed no {bench} figures")
        for corner, values in printed.items():
            measured.setdefault(corner, {}).update(values)
    runs = sum(1 for _ in Path(folder).glob("*/spec/*/*/run.sp"))
    if runs == 0:
        raise SizingError(f"no ngspice run folder under {folder}")
    for corner in measured.values():
        if "gain_db_0" in corner:
            corner["gain_db"] = np.array([corner[f"gain_db_{k}"] for k in range(amplifier.CONTROL_POINTS)])
    return measured, runs


# corrections

def correction_from(model, measured, sizing=None, previous=None):
    """The correction at a measured candidate. With the previous round's candidate, model and runs, the thd's
    correction also changes with the loads' width, by the secant through both rounds' corrections in the log of
    that width, because the output stage's distortion follows the loads' saturation voltage more steeply than the
    model."""
    correction = Correction(load_w=None if sizing is None else sizing.load_w)
    for name, figures in model.items():
        sim = measured.get(name)
        if sim is None or "gain_db" not in sim:
            raise SizingError(f"the schematic runs hold no gains at {name}")
        correction.gain_db[name] = sim["gain_db"] - figures["gain_db"]
        correction.thd_db[name] = (sim["thd_db_lo"] - figures["thd_db_lo"], sim["thd_db_hi"] - figures["thd_db_hi"])
        pole = amplifier.pole_of_droop(sim["droop_db"])
        correction.pole[name] = pole / figures["pole_mhz"] if pole else 1.0
        correction.current[name] = sim["idd_ma"] / figures["idd_ma"]
        correction.cm[name] = cm_correction(figures, sim)
        if "lin_err_pct" in figures and "lin_err_pct" in sim:
            correction.system[name] = sim["lin_err_pct"] - figures["lin_err_pct"]
    if previous is not None and sizing is not None and previous.candidate.load_w != sizing.load_w:
        span = math.log(sizing.load_w / previous.candidate.load_w)
        for name, (low, high) in correction.thd_db.items():
            sim, figures = previous.measured.get(name), previous.model.get(name)
            if sim is None or figures is None:
                continue
            before = (sim["thd_db_lo"] - figures["thd_db_lo"], sim["thd_db_hi"] - figures["thd_db_hi"])
            correction.thd_slope[name] = ((low - before[0]) / span, (high - before[1]) / span)
    tt = model["tt"]
    correction.noise = measured["tt"]["vn_nv"] / tt["vn_nv"]
    # the factor scales the Gaussian part of the offset alone, and keeps the shortfall of the servo's reach
    correction.offset = max(measured["tt"]["vos_out_mv"] - tt["vos_reach_mv"], 0.1 * tt["vos_gauss_mv"]) / \
        tt["vos_gauss_mv"]
    return correction


def cm_correction(figures, sim):
    """Gain factor and balance shift (V) of the common-mode amplifier that put the model's signed errors at the
    least and greatest control on the measured magnitudes, with the model's signs."""
    low, high = figures["cm_signed_mv"][0] * 1e-3, figures["cm_signed_mv"][-1] * 1e-3
    gain = figures["cm_gain"]
    measured_low = math.copysign(sim["cm_err_mv_0"] * 1e-3, low)
    measured_high = math.copysign(sim[f"cm_err_mv_{amplifier.CONTROL_POINTS - 1}"] * 1e-3, high)
    if measured_low == measured_high:
        return 1.0, 0.0
    # the needed gate voltages differ by (low - high) gain, whatever the balance
    factor = (low - high) / (measured_low - measured_high)
    if factor <= 0:
        return abs(low) / max(abs(measured_low), 1e-6), 0.0
    shift = (low - measured_low * factor) * gain
    return factor, shift


def corrected(figures, correction, name, sizing=None):
    """Model figures of one corner of a sizing with the correction of that corner applied."""
    result = dict(figures)
    gain_db = figures["gain_db"] + correction.gain_db.get(name, 0.0)
    result |= {"gain_db": gain_db, "gain_max_db": float(gain_db[-1]), "gain_min_db": float(gain_db[0]),
               "gain_step_db": float(np.diff(gain_db).min())}
    pole = figures["pole_mhz"] * correction.pole.get(name, 1.0)
    result |= {"pole_mhz": pole, "droop_db": amplifier.droop_db(pole), "gbw_mhz": 10 ** (gain_db[-1] / 20) * pole}
    low, high = correction.thd_db.get(name, (0.0, 0.0))
    if name in correction.thd_slope and sizing is not None:
        step = math.log(sizing.load_w / correction.load_w)
        low, high = (value + slope * step for value, slope in zip((low, high), correction.thd_slope[name]))
    result |= {"thd_db_lo": figures["thd_db_lo"] + low, "thd_db_hi": figures["thd_db_hi"] + high}
    result["thd_db"] = max(result["thd_db_lo"], result["thd_db_hi"])
    result["idd_ma"] = figures["idd_ma"] * correction.current.get(name, 1.0)
    factor, shift = correction.cm.get(name, (1.0, 0.0))
    signed = figures["cm_signed_mv"] * 1e-3 - shift / figures["cm_gain"]
    result["cm_err_mv"] = float(np.abs(signed / factor).max()) * 1e3
    if "lin_err_pct" in figures:
        result["lin_err_pct"] = figures["lin_err_pct"] + correction.system.get(name, 0.0)
    if name == "tt":
        result["vn_nv"] = figures["vn_nv"] * correction.noise
        result["vos_out_mv"] = figures["vos_gauss_mv"] * correction.offset + figures["vos_reach_mv"]
    else:
        result.pop("vn_nv", None)
        result.pop("vos_out_mv", None)
    return result


# search

def model_figures(sizing, context):
    found = {}
    for name, corner in context.corners.items():
        figures = amplifier.estimate(sizing, corner, context)
        if figures is None:
            return None
        found[name] = figures
    return found


def search(context, correction, held, start, local):
    """The fewest tail and servo tail units (the current at the greatest control) that hold every margin at every
    corner, and among those sizings the one with the greatest least margin; with no such sizing, the greatest least
    margin of all. A local search stays within the trust region around the measured start. The grid is walked by
    units, and the walk stops after the first count of units at which a sizing holds."""
    levels = {}
    for sizing in grid(start, local):
        levels.setdefault(units(sizing), []).append(sizing)
    best, best_margin, fallback, fallback_margin = None, None, None, None
    for count in sorted(levels):
        for sizing in levels[count]:
            model = model_figures(sizing, context)
            if model is None:
                continue
            figures = {name: corrected(values, correction, name, sizing) for name, values in model.items()}
            _, margin = least(margins(figures, held))
            if margin >= 0 and (best is None or margin > best_margin):
                best, best_margin = sizing, margin
            if fallback is None or margin > fallback_margin:
                fallback, fallback_margin = sizing, margin
        if best is not None:
            return best
    if fallback is None:
        raise SizingError("the model places no sizing of the search's grid at every corner")
    return fallback


def grid(start, local):
    counts = [n for n in TAIL_COUNTS if not local or abs(n - start.tail_count) <= TRUST_UNITS]

    def near(values, centre):
        kept = [v for v in values if not local or abs(v / centre - 1) <= TRUST_FRACTION]
        return kept or [centre]

    for count, pair, load_w, cmload, aux in itertools.product(counts, near(PAIR_W, start.pair_w),
                                                               near(LOAD_W, start.load_w),
                                                               near(CMLOAD_W, start.cmload_w), AUX_COUNTS):
        yield replace(start, tail_count=count, pair_w=round(float(pair), 2), load_w=round(float(load_w), 2),
                      cmload_w=round(float(cmload), 2), aux_count=aux)


# the step

def characterised_context(design, design_file, corners, folder, ring_ff, vcm, tuning, jobs):
    rows, gmid, outputs, bias = devices.characterise_vga(design_file, corners, folder / "characterise", jobs=jobs)
    cox = amplifier.gate_area_cap(next(table for (name, corner), table in gmid.items()
                                       if name.endswith("_pair") and corner == "tt"), design["pair"])
    context = amplifier.context_of(design, corners, rows, gmid, outputs, bias, ring_ff(cox), vcm, tuning)
    return context, (rows, gmid, outputs, bias)


def size(design_file, limits_file, work, jobs=None, log=print):
    """Rounds of characterisation, schematic runs of every bench and a corrected search, from the design file's
    sizing, until a round's search keeps its candidate or the round limit. Returns the rounds, the chosen round
    and the bounds held."""
    design = load(design_file)
    corners = devices.lock_corners(limits_file)
    held = bounds(limits_of(limits_file))
    work = Path(work).resolve()
    extracted = extract_ring(work)
    vcm = ring_mid_input(ROOT / RING_SPAN)
    tuning = ring_tuning(ROOT / RING_TUNING)
    candidate = amplifier.Sizing.of(design)
    found = []
    for number in range(1, ROUNDS + 1):
        folder = work / f"round{number}"
        folder.mkdir(parents=True, exist_ok=True)
        start = devices.runs.value
        sized = candidate.into(design)
        candidate_file = write_design(folder / "design.toml", sized, "candidate",
                                      [f"candidate of the VGA's sizing round {number}"])
        context, tables_of = characterised_context(sized, candidate_file, corners, folder,
                                                   lambda cox: ring_input_ff(extracted, cox), vcm, tuning, jobs)
        netlist = folder / "vga.spice"
        netlist.write_text(render_design(sized, "a sizing candidate"))
        measured, sim_runs = simulate(candidate_config(netlist, folder), folder / "sim", jobs)
        model = model_figures(candidate, context)
        if model is None:
            raise SizingError(f"the model cannot place the candidate of round {number}: {candidate.describe()}")
        correction = correction_from(model, measured, candidate, found[-1] if found else None)
        current = Round(number, candidate, model, measured, tables_of, devices.runs.value - start + sim_runs,
                        correction=correction, correction_before=found[-1].correction if found else None)
        held_measured = margins(measured, held)
        row, margin = least(held_measured)
        log(f"round {number}: {candidate.describe()}; measured {measured['tt']['idd_ma']:.4f} mA at tt, least margin "
            f"{row} {margin:+.2f}; {current.runs} ngspice runs")
        proposal = search(context, correction, held, candidate, local=True)
        current.proposal = proposal
        found.append(current)
        log(f"round {number}: search proposes {proposal.describe()}")
        if settled(current, held):
            break
        candidate = proposal
    return found, chosen_round(found, held), held


def settled(item, held):
    """A round settles the step when its search keeps the candidate, or when its measured candidate holds every
    margin and the proposal saves no bias unit."""
    if item.proposal == item.candidate:
        return True
    return least(margins(item.measured, held))[1] >= 0 and units(item.proposal) >= units(item.candidate)


def units(sizing):
    """Bias units of a sizing that the search trades: the tail's and the servo tail's."""
    return sizing.tail_count + getattr(sizing, "aux_count", 0)


def chosen_round(found, held):
    """The settled round, or else the measured candidate that holds every margin with the least current, or
    else the one with the greatest least margin, the earliest among equals."""
    if settled(found[-1], held):
        return found[-1]
    holding = [item for item in found if least(margins(item.measured, held))[1] >= 0]
    if holding:
        return min(holding, key=lambda item: (item.measured["tt"]["idd_ma"], item.number))
    return max(found, key=lambda item: (least(margins(item.measured, held))[1], -item.number))


def extract_ring(work):
    """ring3's extracted netlist, for the rings' input capacitance."""
    result = subprocess.run(["signoff", "extract", RING_CONFIG], cwd=ROOT, capture_output=True, text=True)
    path = ROOT / "build/extracted/ring3.spice"
    if result.returncode != 0 or not path.is_file():
        raise SizingError(f"signoff extract failed on ring3: {(result.stdout + result.stderr).strip()[-300:]}")
    return path


# outputs

SIZING_COLUMNS = ("round", "corner", "figure", "model", "corrected", "ngspice", "error", "unit")
UNITS = {"gain_db": "dB", "gain_max_db": "dB", "gain_min_db": "dB", "gain_step_db": "dB", "droop_db": "dB",
         "gbw_mhz": "MHz", "thd_db_lo": "dB", "thd_db_hi": "dB", "idd_ma": "mA", "cm_err_mv": "mV", "cm_pm_deg": "deg",
         "cm_fu_mhz": "MHz", "vn_nv": "nV/rtHz", "vos_out_mv": "mV", "lin_err_pct": "%"}
# the gain bench prints its common-mode loop figures as estimates under names of their own
BENCH_NAMES = {"cm_pm_deg": "cm_pm_est_deg", "cm_fu_mhz": "cm_fu_est_mhz"}


def measured_gbw(sim):
    pole = amplifier.pole_of_droop(sim["droop_db"]) if "droop_db" in sim else None
    return 10 ** (sim["gain_max_db"] / 20) * pole if pole else None


def comparison(item):
    """(corner, figure, model, corrected, ngspice, error, unit) of every figure of a round, the error in the
    figure's aim: dB for gains and thd, percent for the others."""
    lines = []
    previous = item.correction_before
    for name, model in item.model.items():
        sim = dict(item.measured.get(name, {}))
        sim["gbw_mhz"] = measured_gbw(sim)
        after = corrected(model, previous, name, item.candidate) if previous else None
        for figure in UNITS:
            if figure == "gain_db":
                for k in range(amplifier.CONTROL_POINTS):
                    measured = sim.get(f"gain_db_{k}")
                    lines.append((name, f"gain_db_{k}", model["gain_db"][k],
                                  after["gain_db"][k] if after else None, measured, unit_error("gain_db", model[
                                      "gain_db"][k], measured), "dB"))
                continue
            if figure not in model:
                continue
            measured = sim.get(BENCH_NAMES.get(figure, figure))
            lines.append((name, figure, model[figure], after.get(figure) if after else None, measured,
                          unit_error(figure, model[figure], measured), UNITS[figure]))
    return lines


def unit_error(figure, model, measured):
    if measured is None or model is None:
        return None
    if figure.startswith(("gain", "thd", "droop")):
        return model - measured
    return (model / measured - 1) * 100 if measured else None


def misses(lines):
    """Model figures outside their aim: the gains and thd in dB, gain-bandwidth, noise and current in percent."""
    found = []
    for corner, figure, model, _, measured, error, unit in lines:
        if error is None:
            continue
        aim = next((value for key, value in AIMS_DB.items() if figure.startswith(key)), None)
        if aim is not None and abs(error) > aim:
            found.append(f"{figure} at {corner}: model {model:.2f} against ngspice {measured:.2f} {unit}, "
                         f"{error:+.2f} dB outside {aim:g} dB")
        elif figure in AIMS_PCT and abs(error) > AIMS_PCT[figure]:
            found.append(f"{figure} at {corner}: model {model:.4g} against ngspice {measured:.4g} {unit}, "
                         f"{error:+.1f} % outside {AIMS_PCT[figure]:g} %")
    return found


def number(value):
    return "" if value is None else f"{value:.6g}"


def write_outputs(found, chosen, held, design_file, limits_file, out, runs_folder, total_runs, settled):
    """The design file at the chosen round's candidate, the sizing table of every round and the chosen round's
    device tables."""
    design = load(design_file)
    status = "sized" if settled else "candidate"
    header = [f"written by python -m sesringsizer size from {shown(design_file)}, {shown(limits_file)}, "
              f"{RING_TUNING} and ring3's extracted netlist",
              f"{len(found)} rounds, {total_runs} ngspice runs; figures in {shown(out)}"]
    if not settled:
        header.append(f"best measured candidate, of round {chosen.number}; the sizing did not settle")
    written = [write_design(design_file, chosen.candidate.into(design), status, header)]
    rows = []
    for item in found:
        for corner, figure, model, after, measured, error, unit in comparison(item):
            rows.append([str(item.number), corner, figure, number(model), number(after), number(measured),
                         number(error), unit])
    written.append(tables.write(out, f"python -m sesringsizer size from {shown(design_file)}", SIZING_COLUMNS, rows,
                                notes=["corrected is the model with the previous round's correction; error is "
                                       "model less ngspice in dB for gains, thd and droop, else in percent"]))
    rows_of, gmid, outputs, bias = chosen.tables
    written += devices.write_vga(rows_of, gmid, outputs, bias, runs_folder, f"sizing round {chosen.number}")
    return written
