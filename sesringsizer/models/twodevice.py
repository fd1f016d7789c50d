from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from sesringsizer import devices, startup, study
from sesringsizer.devices import read_gmid
from sesringsizer.liberty import liberty_file, pin_capacitance
from sesringsizer.sizes import LINEARITY_MOST_PCT, Estimate, Sizes, SizingError

CELLS = 3
FLOOR = 1.3
LINEARITY_AIM_PCT = LINEARITY_MOST_PCT
GLOBAL_FIRST_SEARCH = True
# the square law holds in strong inversion only, so the span starts this far above the highest Vth,N
LEAST_OVERDRIVE_V = 0.15
EXTRACTION_BY_POSITION = False
LOW_SUPPLY_V = 1.14

# Bounds of the search, in um and V. The span ends at 1.05 V at most, as in the reference sizing, so that the
# stage that drives VIN keeps 90 mV of headroom under the lowest supply.
NMOS_LEAST_WIDTH = 3 * 0.42
PMOS_LEAST_WIDTH = 2.0
PMOS_LEAST_LENGTH = 0.35
BOUNDS = {"wn": (NMOS_LEAST_WIDTH, 4.0), "ln": (0.15, 2.0), "wp": (PMOS_LEAST_WIDTH, 8.0),
          "lp": (PMOS_LEAST_LENGTH, 1.0), "centre": (0.55, 0.90)}

# the low level's search: the bottom of the pull-down grid, a tolerance and a count of rounds
LEAST_LOW_V = 1e-4
LOW_TOLERANCE_V = 1e-5
LOW_ROUNDS = 60


@dataclass(frozen=True)
class Sizing(Sizes):
    wn: float
    ln: float
    wp: float
    lp: float
    vin_lo: float
    vin_hi: float

    SEARCHED = {"wn": ("nmos", "w_um"), "ln": ("nmos", "l_um"), "wp": ("pmos", "w_um"), "lp": ("pmos", "l_um")}
    LABELS = {"wn": "WN", "ln": "LN", "wp": "WP", "lp": "LP"}

    @property
    def ratio(self):
        return (self.wp / self.lp) / (self.wn / self.ln)

    def describe(self):
        return f"{super().describe()}, ratio {self.ratio:.3f}"


@dataclass(frozen=True)
class Process:
    """What the delay model needs of one corner: the square-law fits, capacitance per unit size, the flip-flop's
    D pin, and the PMOS gate capacitance per unit area against VSG as (VSG, Cgg) pairs. With no pairs the gate
    capacitance is gate_ff_per_um2 at every VSG and no channel charge moves at the next rise."""
    name: str
    vdd: float
    fit: startup.Fit
    gate_ff_per_um2: float
    nmos_drain_ff_per_um: float
    pmos_drain_ff_per_um: float
    d_pin_ff: float
    gate_curve: tuple = ()


def input_threshold(process):
    return process.fit.vtn


# delay model

def square_law(vov, vds, kprime, aspect, lam):
    """devices.square_law for one operating point, without numpy's cost per call"""
    vov = max(vov, 0.0)
    if vds < vov:
        return kprime * aspect * (vov * vds - vds * vds / 2) * (1 + lam * vds)
    return 0.5 * kprime * aspect * vov * vov * (1 + lam * vds)


def nmos_current(sizing, fit, vin, vds):
    return square_law(vin - fit.vtn, float(vds), fit.kn, sizing.wn / sizing.ln, fit.ln)


def pmos_current(sizing, fit, vsg, vsd):
    return square_law(vsg - fit.vtp, float(vsd), fit.kp, sizing.wp / sizing.lp, fit.lp)


def node_capacitance(sizing, process, wire_ff):
    """Phase node in fF: the flip-flop's D pin, the next PMOS gate, both drains and the wiring."""
    return (process.d_pin_ff + process.gate_ff_per_um2 * sizing.wp * sizing.lp
            + process.nmos_drain_ff_per_um * sizing.wn + process.pmos_drain_ff_per_um * sizing.wp + wire_ff)
def gate_tables(sizing, process):
    """The next PMOS's VSG grid in V, its gate capacitance in F and its gate charge from VSG = 0 in C, with the
    last point carried on to 3 V so that a supply above the swept one keeps the last capacitance."""
    if process.gate_curve:
        vsg, cgg = (np.array(values, dtype=float) for values in zip(*process.gate_curve))
    else:
        vsg, cgg = np.array([0.0, 1.0]), np.full(2, process.gate_ff_per_um2)
    vsg, cgg = np.append(vsg, 3.0), np.append(cgg, cgg[-1])
    cgg = cgg * sizing.wp * sizing.lp * 1e-15
    charge = np.concatenate(([0.0], np.cumsum(np.diff(vsg) * (cgg[1:] + cgg[:-1]) / 2)))
    return vsg, cgg, charge


def channel_capacitance(sizing, process):
    """Cox W L of the next PMOS in F, taken as 1.5 times the rise of Cgg over the gate sweep, because Cgg in
    saturation is two thirds of the channel capacitance above the capacitance of the device turned off."""
    if not process.gate_curve:
        return 0.0
    cgg = [value for _, value in process.gate_curve]
    return 1.5 * max(cgg[-1] - cgg[0], 0.0) * sizing.wp * sizing.lp * 1e-15


def estimate(sizing, process, vin, wire_ff, vdd=None):
    """Frequency, current and swing of the ring from the square-law fits, or None when it cannot switch.
    Every edge moves the charge of the next PMOS gate at the phase voltages it crosses. The fall runs on the NMOS
    current from the high level to the trip point of the next PMOS, plus a third of the time the previous phase
    takes to turn this PMOS off. The rise runs on the PMOS current less the NMOS current, with the PMOS gate
    still falling at the NMOS rate. A phase keeps falling past the trip point for a stage delay, less a third
    of the time its own PMOS takes to turn on, and the next rise moves a third of the next PMOS's channel charge
    onto it. Where it then stands is its low level, which lowers the next high level and shortens the next rise."""
    vdd = process.vdd if vdd is None else vdd
    fit = process.fit
    fixed = (process.d_pin_ff + process.nmos_drain_ff_per_um * sizing.wn + process.pmos_drain_ff_per_um * sizing.wp
             + wire_ff) * 1e-15
    vsg, cgg, gate_charge = gate_tables(sizing, process)
    channel = channel_capacitance(sizing, process)

    def nmos(vds):
        return nmos_current(sizing, fit, vin, vds)

    def pmos(vsg_value, vsd):
        return pmos_current(sizing, fit, vsg_value, vsd)

    def capacitance(v):
        return fixed + np.interp(vdd - v, vsg, cgg)

    def charge_between(lower, upper):
        return fixed * (upper - lower) + float(np.interp(vdd - lower, vsg, gate_charge)
                                               - np.interp(vdd - upper, vsg, gate_charge))

    if nmos(vdd / 2) <= 0 or pmos(vdd, vdd / 2) <= nmos(vdd / 2):
        return None
    gate = brentq(lambda vsg_value: pmos(vsg_value, vdd / 2) - nmos(vdd / 2), fit.vtp, vdd, xtol=1e-9)
    trip = vdd - gate
    overdrive = gate - fit.vtp
    beta = fit.kp * sizing.wp / sizing.lp * (1 + fit.lp * vdd / 2)

    # time for the NMOS to pull a phase down to each voltage of the grid from the bottom of the grid
    grid = np.unique(np.concatenate((np.geomspace(LEAST_LOW_V, 0.05, 24), np.linspace(0.05, vdd, 100))))
    pulled = devices.square_law(vin - fit.vtn, grid, fit.kn, sizing.wn / sizing.ln, fit.ln)
    if not (pulled > 0).all():
        return None
    elapsed = np.concatenate(([0.0], np.cumsum(np.diff(grid) * (capacitance(grid[1:]) / pulled[1:]
                                                                 + capacitance(grid[:-1]) / pulled[:-1]) / 2)))

    def fall_time(lower, upper):
        return float(np.interp(upper, grid, elapsed) - np.interp(lower, grid, elapsed))

    def fallen(start, duration):
        left = np.interp(start, grid, elapsed) - duration
        return LEAST_LOW_V if left <= 0 else float(np.interp(left, elapsed, grid))

    def edges(low):
        if pmos(vdd - low, vdd) <= 0:
            return None
        high = brentq(lambda v: pmos(vdd - low, vdd - v) - nmos(v), 0.0, vdd, xtol=1e-9)
        if not low < trip < high:
            return None
        slope = nmos(trip) / capacitance(trip)
        charge = charge_between(low, trip)

        def charged(t):
            return 0.5 * beta * (overdrive * slope * t**2 + slope**2 * t**3 / 3) - charge

        if charged(1e-6) <= 0:
            return None
        rise = brentq(charged, 0.0, 1e-6, xtol=1e-16)
        rising = 0.5 * beta * (2 * overdrive * slope * rise + slope**2 * rise**2) / capacitance(trip)
        fall = fall_time(trip, high) + overdrive / rising / 3
        past = fall + rise - fall_time(trip, min(vdd - fit.vtp, high)) / 3
        at_rise = fallen(trip, min(rise, past))
        kick = channel / 3 * max(vdd - at_rise - fit.vtp, 0.0) / capacitance(at_rise)
        found = fallen(min(at_rise + kick, trip), max(past - rise, 0.0))
        return high, fall, rise, kick, found

    # the low level is the fixed point of the edges that it sets, found by secant steps from the bottom
    low, previous = LEAST_LOW_V, None
    for _ in range(LOW_ROUNDS):
        solved = edges(low)
        if solved is None:
            return None
        step = solved[-1] - low
        if abs(step) < LOW_TOLERANCE_V:
            break
        secant = None
        if previous is not None and previous[1] != step:
            secant = low - step * (low - previous[0]) / (step - previous[1])
        previous = (low, step)
        low = secant if secant is not None and LEAST_LOW_V <= secant < trip else low + step / 2
        low = min(low, trip - LOW_TOLERANCE_V)
    else:
        return None
    high, fall, rise, kick, _ = solved
    frequency = 1 / (CELLS * (fall + rise))

    # every cell's NMOS conducts except while its phase sits low, about half a fall and a rise in N of each
    current = CELLS * nmos(vdd / 2) * (1 - 1 / (2 * CELLS))
    return Estimate(frequency / 1e6, current * 1e3, (high - low) / vdd, high, low, trip, fall * 1e12, rise * 1e12,
                    node_capacitance(sizing, process, wire_ff), kick)


def first_order(sizing, process, vin, wire_ff, vdd=None):
    """The first-order delay model, kept beside the delay model in runs/sizing.csv: the low level at 0 V and the
    mean gate capacitance on every edge, or None when the ring cannot switch. The fall runs on the NMOS current
    from the high level to the trip point of the next PMOS, plus a third of the time the previous phase takes to
    turn this PMOS off. The rise runs on the PMOS current less the NMOS current, with the PMOS gate still falling
    at the NMOS rate."""
    vdd = process.vdd if vdd is None else vdd
    fit = process.fit
    capacitance = node_capacitance(sizing, process, wire_ff) * 1e-15

    def nmos(vds):
        return nmos_current(sizing, fit, vin, vds)

    def pmos(vsg, vsd):
        return pmos_current(sizing, fit, vsg, vsd)

    if nmos(vdd / 2) <= 0 or pmos(vdd, vdd / 2) <= nmos(vdd / 2):
        return None
    high = brentq(lambda v: pmos(vdd, vdd - v) - nmos(v), 0.0, vdd, xtol=1e-9)
    low = 0.0
    if pmos(vdd - high, vdd) > 0:
        low = brentq(lambda v: pmos(vdd - high, vdd - v) - nmos(v), 0.0, high, xtol=1e-9)
    gate = brentq(lambda vsg: pmos(vsg, vdd / 2) - nmos(vdd / 2), fit.vtp, vdd, xtol=1e-9)
    trip = vdd - gate
    if not low < trip < high:
        return None

    falling = nmos((high + trip) / 2)
    slope = falling / capacitance
    beta = fit.kp * sizing.wp / sizing.lp * (1 + fit.lp * vdd / 2)
    overdrive = gate - fit.vtp
    charge = capacitance * (trip - low)

    def charged(t):
        return 0.5 * beta * (overdrive * slope * t**2 + slope**2 * t**3 / 3) - charge

    if charged(1e-6) <= 0:
        return None
    rise = brentq(charged, 0.0, 1e-6, xtol=1e-16)
    rising = 0.5 * beta * (2 * overdrive * slope * rise + slope**2 * rise**2) / capacitance
    fall = capacitance * (high - trip) / falling + overdrive / rising / 3
    frequency = 1 / (CELLS * (fall + rise))

    # every cell's NMOS conducts except while its phase sits low, about half a fall and a rise in N of each
    current = CELLS * nmos(vdd / 2) * (1 - 1 / (2 * CELLS))
    return Estimate(frequency / 1e6, current * 1e3, (high - low) / vdd, high, low, trip, fall * 1e12, rise * 1e12,
                    capacitance * 1e15)



# device data of every corner

def process_of(corner, fit, design, gmid_folder, pdk_root):
    pmos = design["pmos"]
    tables_of = {kind: read_gmid(Path(gmid_folder) / f"gmid_{devices.short_name(design[kind]['device'])}_"
                                                     f"{corner.name}.csv") for kind in ("nmos", "pmos")}
    gate = tables_of["pmos"]["cgg_ff"]
    # mean over a gate swing from 0 to VDD, that is the charge the phase moves into the next gate per volt
    gate_per_um2 = float(np.mean(gate)) / (pmos["w_um"] * pmos["l_um"])
    drains = [float(np.median(tables_of[kind]["cdb_ff"])) / design[kind]["w_um"] for kind in ("nmos", "pmos")]
    area = pmos["w_um"] * pmos["l_um"]
    curve = tuple((float(v), float(c) / area) for v, c in zip(tables_of["pmos"]["vgs_v"], gate))
    return Process(corner.name, corner.vdd, fit, gate_per_um2, drains[0], drains[1],
                   pin_capacitance(liberty_file(pdk_root, corner)), curve)


def processes_of(corners, fits, design, gmid_folder, pdk_root):
    missing = [corner.name for corner in corners if corner.name not in fits]
    if missing:
        raise SizingError(f"the device table has no rows at {', '.join(missing)}")
    return {corner.name: process_of(corner, fits[corner.name], design, gmid_folder, pdk_root) for corner in corners}


# start-up floor of the round

def worst(values):
    """The (key, value) of the greatest value; the first key in sorted order among equals."""
    if not values:
        raise SizingError("no values to pick the worst of")
    return max(sorted(values.items()), key=lambda item: item[1])


def floor_function(boundaries, fits, studied_vin_hi):
    """The ratio floor at a candidate's vin_hi: FLOOR times the greatest ngspice boundary over corners and
    supplies, each moved with the tool's equation (4) from the studied vin_hi to the candidate's."""

    def floor_of(sizing):
        moved = {}
        for (corner, vdd), boundary in boundaries.items():
            fit = fits[corner]
            moved[corner, vdd] = boundary * (startup.tool_ratio(fit, sizing.vin_hi, vdd)
                                             / startup.tool_ratio(fit, studied_vin_hi, vdd))
        return FLOOR * worst(moved)[1]

    return floor_of


def boundaries_of(design_file, corners, work, jobs):
    """ngspice self-start boundary at vin_hi for every corner at its own supply and at LOW_SUPPLY_V."""
    low = [replace(corner, vdd=LOW_SUPPLY_V) for corner in corners]
    with ThreadPoolExecutor(max_workers=2) as pool:
        nominal, lowered = pool.map(lambda entry: study.study(design_file, entry[0], Path(work) / entry[1], jobs=jobs),
                                    [(corners, "nominal"), (low, "low_supply")])
    result = {}
    for found, group in ((nominal, corners), (lowered, low)):
        for corner in group:
            result[corner.name, corner.vdd] = found[corner.name][0]
    return nominal, result


@dataclass
class Context:
    """What a round knows of the cell at its candidate: the model's corners, the crossed corners, the start-up
    study and its ratio floor."""
    processes: dict
    crossed: dict
    boundaries: dict
    nominal_study: dict
    floor_of: object
    extra_names = ("floor",)

    def extra(self, sizing):
        return [sizing.ratio / self.floor_of(sizing) - 1]

    def note(self, candidate):
        return f"boundary worst {worst(self.boundaries)}; floor at the candidate {self.floor_of(candidate):.3f}"


def prepare(candidate, candidate_design, candidate_file, corners, crossed, rows, folder, pdk_root, jobs):
    """The model's corners at the candidate, from its device tables, and the start-up study that sets the floor."""
    fits = startup.fits(rows, candidate_design)
    nominal, boundaries = boundaries_of(candidate_file, corners, Path(folder) / "study", jobs)
    gmid_folder = Path(folder) / "runs"
    return Context(processes_of(corners, fits, candidate_design, gmid_folder, pdk_root),
                   {corner.name: process_of(corner, fits[corner.name], candidate_design, gmid_folder, pdk_root)
                    for corner in crossed}, boundaries, nominal, floor_function(boundaries, fits, candidate.vin_hi))


# outputs of the final round

def comparison_rows(context, best, row):
    """The start-up rows of runs/sizing.csv: tool's equation (4) beside the ngspice boundaries, floor and ratio."""
    fits = {name: process.fit for name, process in context.processes.items()}
    for (name, vdd), boundary in sorted(context.boundaries.items()):
        row(f"boundary_ratio_{vdd:g}v", name, best.vin_hi, startup.tool_ratio(fits[name], best.vin_hi, vdd), boundary,
            "ratio")
    row("floor_ratio", "", None, context.floor_of(best), None, "ratio")
    row("ratio", "", None, best.ratio, None, "ratio")


def write_extra(context, design_file, limits_file, runs_folder, boundary_file, source):
    """The start-up prediction of the sized design and the final round's ngspice boundaries."""
    if boundary_file is None:
        raise SizingError("the two-device cell needs a file for its start-up boundaries")
    predicted = startup.predict(Path(runs_folder) / "devices.csv", design_file, devices.lock_corners(limits_file))
    return [startup.write(predicted, Path(runs_folder) / "startup.csv",
                          f"{devices.shown(Path(runs_folder) / 'devices.csv')}, {source}"),
            study.write(context.nominal_study, boundary_file, source)]
