import os
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from sesringsizer import devices
from sesringsizer.design import ROOT, DesignError, load, topology_of
from sesringsizer.liberty import liberty_file
from sesringsizer.netlist import render_design
from sesringsizer.sizes import SizingError
from sesringsizer.sizing.readers import read_reference, read_targets
from sesringsizer.sizing.runs import extract, measure_candidate, measured_figures, wiring_model, write_design
from sesringsizer.sizing.search import (PROCESS_ORDER, cell_model, correction_from, figures, least_margin,
                                        measured_margins, points_of, search, settled)

CORRECTION_ROUNDS = 6
SIZING_ROUNDS = 6


@dataclass
class Round:
    number: int
    candidate: object
    candidate_file: Path = None
    best: object = None
    wire_ff: float = None
    wire_note: str = ""
    rows: list = None
    gmid: dict = None
    context: object = None
    correction: object = None
    schematic: dict = None
    extracted: dict = None
    extracted_margins: np.ndarray = None
    runs: int = 0


@dataclass(frozen=True)
class Setting:
    """What every sizing round reads: the design, its cell model, the objective, the corners and where to run."""
    design: dict
    cell: object
    targets: object
    corners: list
    crossed: list
    limits_file: Path
    pdk_root: Path
    work: Path
    jobs: int = None


def crossed_corners(crossings_file, corners):
    """Corners of the crossings file that are not corners of the limits file."""
    if crossings_file is None:
        return []
    known = {(corner.process, corner.temp, corner.vdd) for corner in corners}
    return [corner for corner in devices.lock_corners(crossings_file)
            if (corner.process, corner.temp, corner.vdd) not in known]


def targets_of(design, limits_file):
    """The objective: the specification's rows with the cell's margins, and the reference ring's f0 and KVCO when
    the design names a record to match."""
    aim = cell_model(design).LINEARITY_AIM_PCT
    match = design.get("match")
    if match is None:
        return read_targets(limits_file, linearity_most_pct=aim)
    if "record" not in match:
        raise SizingError("the design's [match] names no record file")
    return read_targets(limits_file, read_reference(ROOT / match["record"]), aim)


def size(design_file, limits_file, work, extracted=None, jobs=None, variables=None, log=print, crossings_file=None):
    """Rounds of characterisation, search and correction until the sizing no longer changes."""
    variables = os.environ if variables is None else variables
    try:
        design = load(design_file)
    except DesignError as error:
        raise SizingError(str(error)) from None
    cell = cell_model(design)
    targets = targets_of(design, limits_file)
    corners = devices.lock_corners(limits_file)
    if [corner.name for corner in corners] != list(PROCESS_ORDER):
        raise SizingError(f"sizing needs the corners {', '.join(PROCESS_ORDER)} in that order")
    devices.kit_library(variables)
    pdk_root = Path(variables["PDK_ROOT"])
    crossed = crossed_corners(crossings_file, corners)
    for corner in corners + crossed:
        liberty_file(pdk_root, corner)
    devices.find_ngspice(variables)
    setting = Setting(design, cell, targets, corners, crossed, Path(limits_file), pdk_root, Path(work).resolve(), jobs)
    extracted = Path(extracted) if extracted else ROOT / f"build/extracted/{topology_of(design)['cell']}.spice"
    extraction = 1.0
    candidate = cell.Sizing.of_design(design)
    rounds = []

    for number in range(1, SIZING_ROUNDS + 1):
        current, extraction, extracted = sizing_round(setting, number, candidate, extraction, extracted, log)
        rounds.append(current)
        if current.best == candidate and (current.extracted_margins >= 0).all():
            return rounds, targets, True
        candidate = current.best
    return rounds, targets, False


def best_round(found):
    """The round whose extracted candidate has the greatest least margin, the earliest among equals."""
    if not found:
        raise SizingError("no sizing round to pick a candidate from")
    for current in found:
        if current.extracted_margins is None or not len(current.extracted_margins):
            raise SizingError(f"round {current.number} holds no extracted margins")
        if np.isnan(current.extracted_margins).any():
            raise SizingError(f"round {current.number} holds an extracted margin that is not a number")
    return max(found, key=lambda current: current.extracted_margins.min())


def sizing_round(setting, number, candidate, extraction, extracted, log=print):
    """One round at a candidate: characterise it and prepare its model, search from it with schematic
    corrections, then draw, extract and measure the best; returns the round, the next extraction factor and the
    extracted netlist."""
    design, cell, targets, corners, crossed = setting.design, setting.cell, setting.targets, setting.corners, \
        setting.crossed
    pdk_root, jobs, cell_name = setting.pdk_root, setting.jobs, topology_of(design)["cell"]
    start = devices.runs.value
    folder = setting.work / f"round{number}"
    current = Round(number, candidate)
    candidate_design = candidate.into(design)
    candidate_file = write_design(folder / "design.toml", candidate_design, "candidate",
                                  [f"candidate of sizing round {number}"])
    current.candidate_file = candidate_file

    # device tables at the candidate's sizes and bias, the crossed corners characterised at their own
    current.rows, current.gmid = devices.characterise(candidate_file, corners + crossed, folder / "characterise",
                                                      jobs=jobs)
    devices.write(current.rows, current.gmid, folder / "runs", f"sizing round {number}")
    context = cell.prepare(candidate, candidate_design, candidate_file, corners, crossed, current.rows, folder,
                           pdk_root, jobs)
    current.context = context
    names = sorted(context.crossed)
    wire_of, current.wire_note = wiring_model(candidate_design, extracted)
    log(f"round {number}: candidate {candidate.describe()}; wiring {wire_of(candidate):.2f} fF per phase "
        f"({current.wire_note}); {context.note(candidate)}")

    # search, corrected by schematic runs at every corner, from the measured candidate
    # A round's searches stay near its candidate as well as near the last measured best, because the extraction
    # factor was measured at the candidate and does not carry far from it.
    best, correction = candidate, None
    walks = number > 1 or not cell.GLOBAL_FIRST_SEARCH
    for attempt in range(CORRECTION_ROUNDS + 1):
        if attempt:
            proposal, found, held = search(cell, context, targets, wire_of, correction, start=best,
                                           local=walks or attempt > 1, anchor=candidate if walks else None)
            log(f"round {number}, search {attempt}: {proposal.describe()}; least margin "
                f"{least_margin(held, targets, context.extra_names, names)}")
            if proposal == best or settled(cell, context, best, proposal, wire_of, correction, targets):
                break
            best = proposal
        measured = measure_candidate(cell_name, best, render_design(best.into(design), "a sizing candidate"),
                                     corners, folder / f"schematic{attempt}", pdk_root, jobs, crossed)
        current.schematic = measured_figures(best, measured, corners, crossed)
        correction = correction_from(cell, best, current.schematic, context.processes, extraction, context.crossed)
    current.best, current.correction = best, correction
    current.wire_ff = wire_of(best)

    # one check on the extracted netlist before the sizing is taken
    extracted = extract(best.into(design), folder / "layout", pdk_root, setting.limits_file)
    measured = measure_candidate(cell_name, best, extracted.read_text(), corners, folder / "extracted", pdk_root, jobs,
                                 crossed)
    current.extracted = measured_figures(best, measured, corners, crossed)
    corrected = figures(cell, best, context.processes, wiring_model(best.into(design), extracted)[0],
                        replace(correction, extraction=1.0))
    ratios = current.extracted["tt"]["f_mhz"] / corrected["tt"]["f_mhz"]
    extraction = ratios[points_of("tt").index(0.5)]
    if cell.EXTRACTION_BY_POSITION:
        extraction = (points_of("tt"), tuple(float(ratio) for ratio in ratios))
    current.extracted_margins = measured_margins(current.extracted, targets, best, context.extra(best), names)
    current.runs = devices.runs.value - start
    factors = ", ".join(f"{ratio:.3f}" for ratio in ratios) if cell.EXTRACTION_BY_POSITION else f"{extraction:.3f}"
    log(f"round {number}: extracted f0 {current.extracted['tt']['f0_mhz']:.1f} MHz, extraction factor "
        f"{factors}, least extracted margin "
        f"{least_margin(current.extracted_margins, targets, context.extra_names, names)}, {current.runs} ngspice runs")
    return current, extraction, extracted
