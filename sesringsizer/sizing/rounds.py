import os
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from sesringsizer import devices
from sesringsizer.design import ROOT, DesignError, load, topology_of
from sesringsizer.liberty import liberty_file
from sesringsizer.netlist import render_design
from sesringsizer.sizes import SizingError
from sesringsizer.sizing.readers import extracted_wiring, read_reference, read_targets
from sesringsizer.sizing.runs import extract, measure_candidate, measured_figures, wiring_model, write_design
from sesringsizer.sizing.search import (PROCESS_ORDER, Nearest, cell_model, correction_from, extraction_swing,
                                        figures, least_margin, measured_margins, points_of, search, settled, standing)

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
    swing_offsets: dict = None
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
    extraction, offsets = 1.0, {}
    candidate = cell.Sizing.of_design(design)
    rounds = []

    for number in range(1, SIZING_ROUNDS + 1):
        current, extraction, extracted = sizing_round(setting, number, candidate, extraction, extracted, log,
                                                      offsets)
        offsets = current.swing_offsets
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


def drawn_at(design, extracted):
    """Whether the extracted netlist holds the design's own sizes, so that it was drawn from them."""
    if extracted is None or not Path(extracted).is_file():
        return False
    sizes = extracted_wiring(extracted)[1]
    return all(np.allclose(sizes.get((design[section]["device"], gate), (0.0, 0.0)),
                           (design[section]["w_um"], design[section]["l_um"]), rtol=0, atol=1e-6)
               for section, gate in topology_of(design)["gates"].items())


def extraction_of(cell, sizing, extracted, context, wire_ff, correction):
    """The extraction factor of f0 at tt, the swing offsets and the frequency ratios at tt of a sizing measured on
    its extracted netlist, against the corrected model with the netlist's wiring."""
    corrected = figures(cell, sizing, context.processes, wire_ff, replace(correction, extraction=1.0))
    if corrected is None:
        raise SizingError(f"the model cannot switch the extracted candidate {sizing.describe()}")
    ratios = extracted["tt"]["f_mhz"] / corrected["tt"]["f_mhz"]
    extraction = float(ratios[points_of("tt").index(0.5)])
    if cell.EXTRACTION_BY_POSITION:
        extraction = (points_of("tt"), tuple(float(ratio) for ratio in ratios))
    offsets = extraction_swing(cell, sizing, extracted, context.processes, wire_ff, correction, context.crossed)
    return extraction, offsets, ratios


def shown_factor(extraction):
    if isinstance(extraction, tuple):
        return ", ".join(f"{ratio:.3f}" for ratio in extraction[1])
    return f"{extraction:.3f}"


def least_offset(offsets):
    lowest = min(offsets, key=lambda name: min(offsets[name][1]))
    return f"{min(offsets[lowest][1]):+.3f} VDD at {lowest}"


def sizing_round(setting, number, candidate, extraction, extracted, log=print, offsets=None):
    """One round at a candidate: characterise it and prepare its model, search from it with schematic
    corrections and the last extraction's factor and swing offsets, then draw, extract and measure the best;
    returns the round, which holds the next swing offsets, the next extraction factor and the extracted
    netlist."""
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
    # Every measured candidate keeps its own correction, and the round's best is the measured candidate that meets
    # every margin at the least current, or the one nearest to meeting them while none does, so that a proposal
    # that misses does not replace one that holds.
    best, corrections, schematics = candidate, {}, {}
    walks = number > 1 or not cell.GLOBAL_FIRST_SEARCH
    proposal = candidate
    for attempt in range(CORRECTION_ROUNDS + 1):
        if attempt:
            nearest = Nearest(tuple(corrections.items()))
            proposal, found, held = search(cell, context, targets, wire_of, nearest, start=best,
                                           local=walks or attempt > 1, anchor=candidate if walks else None)
            log(f"round {number}, search {attempt}: {proposal.describe()}; least margin "
                f"{least_margin(held, targets, context.extra_names, names)}")
            if proposal in schematics or settled(cell, context, best, proposal, wire_of, nearest, targets):
                break
        measured = measure_candidate(cell_name, proposal, render_design(proposal.into(design), "a sizing candidate"),
                                     corners, folder / f"schematic{attempt}", pdk_root, jobs, crossed)
        schematics[proposal] = measured_figures(proposal, measured, corners, crossed)
        correction = correction_from(cell, proposal, schematics[proposal], context.processes, extraction,
                                     context.crossed, offsets)
        if not attempt and not offsets and drawn_at(candidate_design, extracted):
            # the build folder holds the start's own extraction, so the first searches see what it costs
            measured = measure_candidate(cell_name, proposal, Path(extracted).read_text(), corners,
                                         folder / "start_extracted", pdk_root, jobs, crossed)
            extraction, offsets, _ = extraction_of(cell, proposal,
                                                   measured_figures(proposal, measured, corners, crossed), context,
                                                   wiring_model(candidate_design, extracted)[0], correction)
            correction = correction_from(cell, proposal, schematics[proposal], context.processes, extraction,
                                         context.crossed, offsets)
            log(f"round {number}: the start's extraction in {devices.shown(extracted)} gives the extraction "
                f"factor {shown_factor(extraction)} and swing offsets down to {least_offset(offsets)}")
        corrections[proposal] = correction
        if proposal != best and standing(cell, context, targets, wire_of, proposal, correction) > standing(
                cell, context, targets, wire_of, best, corrections[best]):
            best = proposal
    correction = corrections[best]
    current.best, current.correction, current.schematic = best, correction, schematics[best]
    current.wire_ff = wire_of(best)

    # one check on the extracted netlist before the sizing is taken
    extracted = extract(best.into(design), folder / "layout", pdk_root, setting.limits_file)
    measured = measure_candidate(cell_name, best, extracted.read_text(), corners, folder / "extracted", pdk_root, jobs,
                                 crossed)
    current.extracted = measured_figures(best, measured, corners, crossed)
    extraction, current.swing_offsets, ratios = extraction_of(cell, best, current.extracted, context,
                                                              wiring_model(best.into(design), extracted)[0],
                                                              correction)
    current.extracted_margins = measured_margins(current.extracted, targets, best, context.extra(best), names)
    current.runs = devices.runs.value - start
    log(f"round {number}: extracted f0 {current.extracted['tt']['f0_mhz']:.1f} MHz, extraction factor "
        f"{shown_factor(extraction)}, extracted swing offset down to {least_offset(current.swing_offsets)}, "
        f"least extracted margin "
        f"{least_margin(current.extracted_margins, targets, context.extra_names, names)}, {current.runs} ngspice runs")
    return current, extraction, extracted
