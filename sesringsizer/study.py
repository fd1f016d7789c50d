import copy
import os
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from sesringsizer import devices, tables
from sesringsizer.design import DesignError, load
from sesringsizer.netlist import render_design

BRACKET = (1.5, 6.0)
STEPS = 10
RUN_NS = 100
STEP_PS = 10
WINDOW_NS = 15
START_FRACTION = 0.3
KICK_UA = 1
KICK_PS = 20
RAMP_NS = 1
RAMP_MARGIN = 1.05
EXTRA_FF = 0.3
MIN_WIDTH_UM = 0.42
STANDARD_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
FLIP_FLOP = "sky130_fd_sc_hd__dfxtp_1"
COLUMNS = ("corner", "boundary_ratio", "ramp_confirmed")


class StudyError(Exception):
    pass


@dataclass(frozen=True)
class Outcome:
    ratio: float
    wp_um: float
    swing_v: float
    started: bool


def ratio_of(design):
    return (design["pmos"]["w_um"] / design["pmos"]["l_um"]) / (design["nmos"]["w_um"] / design["nmos"]["l_um"])


def at_ratio(design, ratio):
    """A copy of the design whose PMOS width gives the ratio at the same lengths and NMOS width."""
    sized = copy.deepcopy(design)
    width = round(ratio * design["nmos"]["w_um"] / design["nmos"]["l_um"] * design["pmos"]["l_um"], 4)
    if width < MIN_WIDTH_UM:
        raise StudyError(f"a ratio of {ratio:.3f} needs a PMOS {width} um wide, under the kit's {MIN_WIDTH_UM} um")
    sized["pmos"]["w_um"] = width
    return sized


def bench_lines(title, corner, vin, ring_supply, pdk_root, cell="ring3"):
    """Opening lines of a ring transient: the kit at the corner, the ring on its own supply and the three
    flip-flop loads on the corner's digital supply."""
    lines = [f"* {title}",
             f".lib {Path(pdk_root) / devices.KIT_LIBRARY} {corner.process}",
             f".include {Path(pdk_root) / STANDARD_CELLS}",
             f".include {cell}.spice",
             f".temp {corner.temp:g}",
             f"vring vddr 0 {ring_supply}",
             f"vdig vdig 0 {corner.vdd:g}",
             f"vctl vin 0 {vin:g}",
             f"xdut vin ph0 ph1 ph2 vddr 0 {cell}"]
    return lines + [f"xff{n} 0 ph{n} 0 0 vdig vdig q{n} {FLIP_FLOP}" for n in range(3)]


def deck(corner, vin, kick, ramp, pdk_root):
    supply = f"pwl(0 0 {RAMP_NS}n {corner.vdd:g})" if ramp else f"{corner.vdd:g}"
    lines = bench_lines(f"ring3 self-start at {corner.name}, {'supply ramp' if ramp else 'kicked from the rest point'}",
                        corner, vin, supply, pdk_root)
    if kick:
        lines.append(f"ikick 0 ph0 pulse(0 {KICK_UA}u 0 1p 1p {KICK_PS}p 1)")
    if ramp:
        lines.append(f"cextra ph2 0 {EXTRA_FF}f")
    lines += [".save v(ph0)", f".tran {STEP_PS}p {RUN_NS}n 0 {STEP_PS}p", ".end", ""]
    return "\n".join(lines)


def read_transient(path):
    traces = devices.read_raw(path, ["time", "v(ph0)"], StudyError)
    return np.abs(traces["time"]), traces["v(ph0)"]


def late_swing(time, phase, run_s=RUN_NS * 1e-9, window_s=WINDOW_NS * 1e-9):
    """Peak-to-peak of PH0 over the last window of a run that reached its full length."""
    if time[-1] < run_s * (1 - 1e-6):
        raise StudyError(f"the transient ends at {time[-1] * 1e9:.3f} ns, before {run_s * 1e9:g} ns")
    late = time >= time[-1] - window_s
    if late.sum() < 2:
        raise StudyError(f"fewer than two points in the last {window_s * 1e9:g} ns")
    return float(phase[late].max() - phase[late].min())


def has_started(swing, vdd):
    return swing > START_FRACTION * vdd


def bisect(started, low=BRACKET[0], high=BRACKET[1], steps=STEPS):
    """Boundary ratio (middle of the last bracket) from a fixed number of steps, with every step's outcome."""
    outcomes = []
    lowest, highest = low, high
    for _ in range(steps):
        middle = (lowest + highest) / 2
        outcome = started(middle)
        outcomes.append(outcome)
        if outcome.started:
            highest = middle
        else:
            lowest = middle
    if not any(outcome.started for outcome in outcomes):
        raise StudyError(f"the ring stayed at rest at every step, so the boundary is above {high:g}")
    if all(outcome.started for outcome in outcomes):
        raise StudyError(f"the ring started at every step, so the boundary is below {low:g}")
    return (lowest + highest) / 2, outcomes


def run_corner(design, corner, folder, pdk_root):
    vin = design["span"]["vin_hi"]

    def attempt(ratio, kick, ramp):
        sized = at_ratio(design, ratio)
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "ring3.spice").write_text(render_design(sized, "the start-up study"))
        raw = devices.simulate(folder, deck(corner, vin, kick, ramp, pdk_root))
        swing = late_swing(*read_transient(raw))
        return Outcome(ratio, sized["pmos"]["w_um"], swing, has_started(swing, corner.vdd))

    boundary, outcomes = bisect(lambda ratio: attempt(ratio, kick=True, ramp=False))
    ramp = attempt(boundary * RAMP_MARGIN, kick=False, ramp=True)
    return boundary, outcomes, ramp


def study(design_file, corners, work, jobs=None, variables=None):
    """Self-start boundary at vin_hi for every corner, as {corner: (boundary, outcomes, ramp outcome)}."""
    variables = os.environ if variables is None else variables
    try:
        design = load(design_file)
    except DesignError as error:
        raise StudyError(str(error)) from None
    library = devices.kit_library(variables)
    sections = devices.kit_corners(library)
    for corner in corners:
        if corner.process not in sections:
            raise StudyError(f"corner {corner.name}: {corner.process} is not a corner of the kit library {library}")
    pdk_root = Path(variables["PDK_ROOT"])
    if not (pdk_root / STANDARD_CELLS).is_file():
        raise StudyError(f"no standard-cell SPICE library at {pdk_root / STANDARD_CELLS}")
    devices.find_ngspice(variables)

    workers = max(1, min(len(corners), jobs or os.cpu_count() or 1))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        results = list(pool.map(lambda corner: run_corner(design, corner, Path(work) / corner.name, pdk_root), corners))
    return {corner.name: result for corner, result in zip(corners, results)}


def write(results, out, source):
    return tables.write(out, f"python -m sesringsizer study from {source}", COLUMNS,
                        [[corner, f"{boundary:.4f}", str(ramp.started).lower()]
                         for corner, (boundary, _, ramp) in results.items()])


def read(path):
    """Rows of a boundary file as {corner: (boundary ratio, ramp confirmed)}."""
    rows = {}
    for line_number, (corner, ratio_text, ramp) in tables.read(path, COLUMNS, "boundary file", StudyError):
        if ramp not in ("true", "false"):
            raise StudyError(f"{path} row {line_number} holds {ramp!r} where true or false belongs")
        try:
            ratio = float(ratio_text)
        except ValueError:
            raise StudyError(f"{path} row {line_number} holds a ratio that is not a number") from None
        if not ratio > 0:
            raise StudyError(f"{path} row {line_number} holds a ratio that is not positive")
        rows[corner] = (ratio, ramp == "true")
    return rows


def drift(fresh, committed, tolerance=0.02):
    """Every difference between two boundary tables beyond the relative tolerance, as messages."""
    problems = []
    for corner in sorted(set(fresh) | set(committed)):
        if corner not in fresh or corner not in committed:
            problems.append(f"{corner} is in only one of the two files")
            continue
        (new, new_ramp), (old, old_ramp) = fresh[corner], committed[corner]
        change = abs(new / old - 1)
        if change > tolerance:
            problems.append(f"{corner}: boundary {new:.4f} against {old:.4f} committed, {change:.1%} apart")
        if new_ramp != old_ramp:
            problems.append(f"{corner}: ramp confirmed {new_ramp} against {old_ramp} committed")
    return problems
