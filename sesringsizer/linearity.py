import copy
import os
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from scipy.optimize import differential_evolution

from sesringsizer import devices, measure, tables
from sesringsizer.design import load
from sesringsizer.devices import shown
from sesringsizer.models import starved
from sesringsizer.netlist import render_design
from sesringsizer.sizes import SizingError
from sesringsizer.sizing.readers import read_reference, read_targets
from sesringsizer.sizing.runs import run_one, write_design
from sesringsizer.sizing.search import Correction, bounds_of, figures, points_of

COLUMNS = ("row", "ratio_per_v", "model_ratio_per_v", "model_lin_err_pct", "model_f0_mhz", "ngspice_ratio_per_v",
           "ngspice_lin_err_pct", "ngspice_f0_mhz", "ngspice_idd_ma", "sizing")

# KVCO over f0 at which the model's least deviation is sought, in 1/V
RATIOS = (2.5, 2.75, 3.0, 3.25, 3.5, 3.75, 4.0, 4.5, 5.0)
# a sizing counts at a ratio when its KVCO over f0 lies this close to it
RATIO_TOLERANCE = 0.01

# counts that bound the search for the least deviation
SEED = 1
GENERATIONS = 80
POPULATION = 10

# width factors of the design's sections, each run in ngspice beside the design as it is
LEVERS = (("diode PMOS twice as wide", {"pbias": 2.0}), ("diode PMOS half as wide", {"pbias": 0.5}),
          ("bias NMOS half as wide", {"nbias": 0.5}), ("NMOS switch 2.5 times as wide", {"nmos": 2.5}),
          ("PMOS switch 2.5 times as wide", {"pmos": 2.5}))


def tuning(sizing, process):
    """The uncorrected model's KVCO over f0 in 1/V, its deviation in percent and f0 in MHz at tt, or None where
    the ring cannot switch or does not tune."""
    found = figures(starved, sizing, {"tt": process}, 0.0, Correction(uncorrected=True))
    if found is None:
        return None
    tt = found["tt"]
    if not tt["kvco_mhz_per_v"] or tt["kvco_mhz_per_v"] <= 0 or tt["lin_err_pct"] is None:
        return None
    return tt["kvco_mhz_per_v"] / tt["f0_mhz"], tt["lin_err_pct"], tt["f0_mhz"]


def at_ratio(found, ratio):
    return found is not None and abs(found[0] / ratio - 1) <= RATIO_TOLERANCE


def least_deviation(process, ratio, targets):
    """The sizing within the bounds of the search whose model deviation at tt is least among those at the ratio,
    with its ratio and deviation."""
    span_v = targets.span_v
    bounds = bounds_of(starved, starved.Context({"tt": process}, {}), targets)

    # Judged on the rounded sizes, which are the ones a design file can hold. Every sizing off the ratio costs
    # more than any deviation, so the search never trades the ratio for linearity.
    def penalty(vector):
        found = tuning(starved.Sizing.of_vector(vector, span_v).rounded(), process)
        if found is None:
            return 1e4
        excess = abs(found[0] / ratio - 1) - RATIO_TOLERANCE
        return found[1] if excess <= 0 else 100 + 1e3 * excess

    result = differential_evolution(penalty, bounds, seed=SEED, maxiter=GENERATIONS, popsize=POPULATION,
                                    polish=False, tol=1e-8, init="sobol")
    best = starved.Sizing.of_vector(result.x, span_v).rounded()
    found = tuning(best, process)
    if not at_ratio(found, ratio):
        raise SizingError(f"no sizing within the bounds reaches a KVCO over f0 of {ratio:g} /V in the model")
    return best, found


def ngspice_tuning(sizing, design, process_corner, work, pdk_root, jobs=None):
    """KVCO over f0, deviation, f0 and current of the schematic at the tt inputs of the sizing step."""
    text = render_design(sizing.into(design), "a linearity study point")

    positions = points_of("tt")

    def one(u):
        return run_one("csring3", Path(work) / f"{u:.2f}", text, process_corner, sizing.at(u), process_corner.vdd,
                       pdk_root)

    with ThreadPoolExecutor(max_workers=max(1, min(len(positions), jobs or os.cpu_count() or 1))) as pool:
        found = list(pool.map(one, positions))
    f = np.array([item["f0_mhz"] for item in found])
    if not (f > 0).all():
        raise SizingError(f"the ring in {work} stopped at an input of the span")
    vin = np.array([sizing.at(u) for u in positions])
    kvco, lin_err = measure.best_fit(vin, f)
    middle = positions.index(0.5)
    return kvco / f[middle], lin_err, f[middle], found[middle]["idd_ma"]


def scaled(design, factors):
    changed = copy.deepcopy(design)
    for section, factor in factors.items():
        changed[section]["w_um"] = round(changed[section]["w_um"] * factor, 2)
    return changed


def study(design_file, limits_file, record_file, work, jobs=None, log=print, variables=None):
    """Rows of the linearity table: the model's least deviation at every ratio, the least at the reference
    ring's ratio run in ngspice, and the design and its levers in the model and in ngspice."""
    design = load(design_file)
    if design.get("topology") != "current-starved":
        raise SizingError(f"{design_file} is not a current-starved design")
    variables = os.environ if variables is None else variables
    devices.kit_library(variables)
    devices.find_ngspice(variables)
    pdk_root = Path(variables["PDK_ROOT"])
    f0, kvco, _ = read_reference(record_file)
    targets = read_targets(limits_file)
    corner = next((corner for corner in devices.lock_corners(limits_file) if corner.name == "tt"), None)
    if corner is None:
        raise SizingError(f"{limits_file} has no tt corner")
    work = Path(work)
    design_copy = write_design(work / "design.toml", design, design.get("status", "candidate"),
                               ["design of the linearity study"])
    rows, gmid = devices.characterise(design_copy, [corner], work / "characterise", jobs=jobs)
    devices.write(rows, gmid, work / "runs", "the linearity study")
    context = starved.prepare(None, design, design_copy, [corner], [], rows, work, pdk_root, jobs)
    process = context.processes["tt"]

    table = []

    def row(name, ratio, model, measured, sizing):
        table.append([name, "" if ratio is None else f"{ratio:.4g}", *(f"{value:.4g}" for value in model),
                      *(("",) * 4 if measured is None else (f"{value:.4g}" for value in measured)),
                      sizing.describe().replace(",", "")])
        log(" | ".join(table[-1]))

    for ratio in RATIOS:
        best, found = least_deviation(process, ratio, targets)
        row("least model deviation", ratio, found, None, best)
    reference = kvco / f0
    best, found = least_deviation(process, reference, targets)
    row("least model deviation at the reference ratio", reference, found,
        ngspice_tuning(best, design, corner, work / "reference", pdk_root, jobs), best)
    for name, factors in (("design", {}), *LEVERS):
        changed = scaled(design, factors)
        sizing = starved.Sizing.of_design(changed)
        found = tuning(sizing, process)
        if found is None:
            raise SizingError(f"the model cannot switch the {name} variant of {design_file}")
        row(name, None, found, ngspice_tuning(sizing, changed, corner, work / name.replace(" ", "_"), pdk_root,
                                              jobs), sizing)
    return table


def write(table, out, design_file, record_file):
    sizing = starved.Sizing.of_design(load(design_file))
    return tables.write(out, f"python -m sesringsizer linearity from {shown(design_file)} at {sizing.describe()} "
                             f"and {shown(record_file)}", COLUMNS, table)
