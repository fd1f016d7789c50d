import copy
import math
import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np
from scipy.optimize import NonlinearConstraint, brentq, differential_evolution

from sesringsizer import adc, devices, measure, startup, study, tables
from sesringsizer.design import ROOT, DesignError, load
from sesringsizer.netlist import render_design

CELLS = 3
LIBERTY = "sky130A/libs.ref/sky130_fd_sc_hd/lib"
LIBERTY_NAME = re.compile(r"sky130_fd_sc_hd__(tt|ss|ff)_(n?)(\d+)C_(\d)v(\d\d)\.lib")
FLIP_FLOP = study.FLIP_FLOP
FLIP_FLOP_PIN = "D"
PHASES = ("PH0", "PH1", "PH2")
PROCESS_ORDER = ("tt", "ss", "ff")
MARGIN_NAMES = ["f0", "kvco", "linearity", "current", "floor", "span"] + [
    f"{row}:{name}" for name in PROCESS_ORDER for row in ("swing", "pushing")]

# margins of the sizing objective over the specification's limits
F0_MARGIN = 1.25
KVCO_MARGIN = 1.25
SWING_MARGIN = 0.05
CROSSING_SWING_MARGIN = 0.02
PUSHING_MOST = 0.6
LINEARITY_MOST_PCT = 4.0
FLOOR = 1.3
LOW_SUPPLY_V = 1.14
PUSH_STEP_V = 0.06

# Bounds of the search, in um and V. The span ends at 1.05 V at most, as in the reference sizing, so that the
# stage that drives VIN keeps 90 mV of headroom under the lowest supply.
NMOS_LEAST_WIDTH = 3 * 0.42
PMOS_LEAST_WIDTH = 2.0
PMOS_LEAST_LENGTH = 0.35
BOUNDS = {"wn": (NMOS_LEAST_WIDTH, 4.0), "ln": (0.15, 2.0), "wp": (PMOS_LEAST_WIDTH, 8.0),
          "lp": (PMOS_LEAST_LENGTH, 1.0), "centre": (0.55, 0.90)}
# the square law holds in strong inversion only, so the span starts this far above the highest Vth,N
LEAST_OVERDRIVE_V = 0.15
# After the first search every search stays within this fraction of the measured candidate's sizes and this
# far from its centre, because the corrections hold near the candidate that they were measured on.
TRUST_FRACTION = 0.15
TRUST_CENTRE_V = 0.03
SIZE_GRID_UM = 0.01
CENTRE_GRID_V = 0.005

# a current of 1 uA is traded for 0.1 VDD of swing margin, which picks the span centre among equal currents
SWING_WEIGHT_MA = 0.01
# a search stops when its next proposal would save less current than this over a measured candidate that holds
SETTLED_FRACTION = 0.02

# counts that bound the search
SEARCH_SEED = 1
SEARCH_GENERATIONS = 60
SEARCH_POPULATION = 8
# the search keeps this much more than every margin, so that rounding the sizes leaves every margin met
SEARCH_CUSHION = 0.01
CORRECTION_ROUNDS = 6
SIZING_ROUNDS = 6

# schematic runs
RUN_NS = 30
STEP_PS = 2
KICK_UA = 200
KICK_PS = 20
TT_POINTS = (0.0, 0.25, 0.5, 0.75, 1.0)
CORNER_POINTS = (0.0, 0.5, 1.0)
CROSSING_POINTS = (0.0, 1.0)

# wiring per phase of the first extracted ring, used only until a layout has been extracted
DEFAULT_WIRE_FF = 3.3

# the delay model's aim against ngspice at every input, in percent of frequency and in VDD of swing
MODEL_AIM_PCT = 10
MODEL_SWING_AIM = 0.05

# the low level's search: the bottom of the pull-down grid, a tolerance and a count of rounds
LEAST_LOW_V = 1e-4
LOW_TOLERANCE_V = 1e-5
LOW_ROUNDS = 60

COLUMNS = ("figure", "corner", "vin_v", "model", "ngspice", "error_pct", "first_order", "first_order_error_pct",
           "unit")


class SizingError(Exception):
    pass


@dataclass(frozen=True)
class Targets:
    f0_mhz: float
    kvco_mhz_per_v: float
    swing_frac: float
    span_v: float
    pushing: float
    linearity_pct: float
    current_ma: float
    row_swing_frac: float
    crossing_swing_frac: float


@dataclass(frozen=True)
class Sizing:
    wn: float
    ln: float
    wp: float
    lp: float
    vin_lo: float
    vin_hi: float

    @property
    def ratio(self):
        return (self.wp / self.lp) / (self.wn / self.ln)

    @property
    def centre(self):
        return (self.vin_lo + self.vin_hi) / 2

    def at(self, u):
        return self.vin_lo + u * (self.vin_hi - self.vin_lo)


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


@dataclass(frozen=True)
class Estimate:
    f_mhz: float
    idd_ma: float
    swing_frac: float
    high_v: float
    low_v: float
    trip_v: float
    fall_ps: float
    rise_ps: float
    node_ff: float
    kick_v: float = 0.0


@dataclass
class Correction:
    """Schematic over model: frequency factors and swing offsets against the position in the span, current
    factor and pushing offsets; extraction is extracted over corrected model at tt mid input."""
    frequency: dict = field(default_factory=dict)
    swing: dict = field(default_factory=dict)
    pushing: dict = field(default_factory=dict)
    current: float = 1.0
    extraction: float = 1.0

    def frequency_at(self, corner, u):
        points, factors = self.frequency.get(corner, ((0.0, 1.0), (1.0, 1.0)))
        return float(np.interp(u, points, factors))

    def swing_at(self, corner, u):
        points, offsets = self.swing.get(corner, ((0.0, 1.0), (0.0, 0.0)))
        return float(np.interp(u, points, offsets))


# specification

def read_targets(limits_file):
    """The binding rows of the specification that sizing meets, with the objective's margins."""
    path = Path(limits_file)
    if not path.is_file():
        raise SizingError(f"no limits file at {path}")
    try:
        rows = {row.get("name"): row for row in tomllib.loads(path.read_text()).get("spec", [])}
    except (tomllib.TOMLDecodeError, AttributeError) as error:
        raise SizingError(f"{path} cannot be read as a limits file: {error}") from None

    def bound(name, key):
        row = rows.get(name)
        if row is None:
            raise SizingError(f"{path} has no [[spec]] row named {name}")
        value = row.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise SizingError(f"{path}: row {name} has no numeric {key}")
        return float(value)

    return Targets(f0_mhz=bound("f0", "min") * F0_MARGIN, kvco_mhz_per_v=bound("kvco", "min") * KVCO_MARGIN,
                   swing_frac=max(bound("swing", "min"), bound("startup", "min")) + SWING_MARGIN,
                   span_v=bound("span", "min") / 1000, pushing=min(bound("pushing", "max"), PUSHING_MOST),
                   linearity_pct=min(bound("linearity", "max"), LINEARITY_MOST_PCT),
                   current_ma=bound("current", "max"),
                   row_swing_frac=max(bound("swing", "min"), bound("startup", "min")),
                   crossing_swing_frac=max(bound("swing", "min"), bound("startup", "min")) + CROSSING_SWING_MARGIN)


# flip-flop load from the kit's Liberty

def liberty_file(pdk_root, corner):
    """The sky130_fd_sc_hd Liberty file of the corner's process nearest its temperature, then its supply."""
    folder = Path(pdk_root) / LIBERTY
    if not folder.is_dir():
        raise SizingError(f"no Liberty folder at {folder}")
    choices = []
    for path in sorted(folder.glob("*.lib")):
        found = LIBERTY_NAME.fullmatch(path.name)
        if found and found.group(1) == corner.process:
            temp = -int(found.group(3)) if found.group(2) else int(found.group(3))
            supply = int(found.group(4)) + int(found.group(5)) / 100
            choices.append((abs(temp - corner.temp), abs(supply - corner.vdd), path))
    if not choices:
        raise SizingError(f"no Liberty file of process {corner.process} in {folder}")
    return min(choices)[2]


def block(text, opening):
    """The text inside the braces of the first group that starts with the opening pattern."""
    found = re.search(opening, text)
    if not found:
        return None
    start = text.find("{", found.end())
    if start < 0:
        return None
    depth = 0
    for i in range(start, len(text)):
        if text[i] == "{":
            depth += 1
        elif text[i] == "}":
            depth -= 1
            if depth == 0:
                return text[start + 1:i]
    return None


def pin_capacitance(path, cell=FLIP_FLOP, pin=FLIP_FLOP_PIN):
    """Capacitance of a cell's input pin in fF, in the file's own capacitive load unit."""
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"no Liberty file at {path}")
    text = path.read_text(errors="replace")
    unit = re.search(r'capacitive_load_unit\s*\(\s*([0-9.eE+-]+)\s*,\s*"?(ff|pf)"?\s*\)', text, re.IGNORECASE)
    if not unit:
        raise SizingError(f"{path} names no capacitive_load_unit")
    scale = float(unit.group(1)) * (1000.0 if unit.group(2).lower() == "pf" else 1.0)
    body = block(text, rf'cell\s*\(\s*"?{re.escape(cell)}"?\s*\)')
    if body is None:
        raise SizingError(f"{path} has no cell {cell}")
    pin_body = block(body, rf'pin\s*\(\s*"?{re.escape(pin)}"?\s*\)')
    if pin_body is None:
        raise SizingError(f"{path}: cell {cell} has no pin {pin}")
    # the pin's own attribute, not those of its nested groups
    depth, top = 0, []
    for character in pin_body:
        depth += character == "{"
        if depth == 0:
            top.append(character)
        depth -= character == "}"
    value = re.search(r"(?<![\w])capacitance\s*:\s*([0-9.eE+-]+)\s*;", "".join(top))
    if not value:
        raise SizingError(f"{path}: pin {pin} of {cell} states no capacitance")
    try:
        capacitance = float(value.group(1)) * scale
    except ValueError:
        raise SizingError(f"{path}: pin {pin} of {cell} has a capacitance that is not a number") from None
    if not capacitance > 0:
        raise SizingError(f"{path}: pin {pin} of {cell} has a capacitance that is not positive")
    return capacitance


# wiring from the last extracted netlist

def node_phase(node):
    name = node.upper()
    for phase in PHASES:
        if name == phase or name.startswith(phase + "__"):
            return phase
    return None


def extracted_wiring(path):
    """Capacitance of each phase's wiring to every other net in fF, and the device sizes it was drawn at."""
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"no extracted netlist at {path}")
    wiring = dict.fromkeys(PHASES, 0.0)
    sizes = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        fields = line.split()
        if not fields or line.startswith("*"):
            continue
        if fields[0][0] in "Cc" and len(fields) >= 4:
            try:
                value = float(fields[3])
            except ValueError:
                raise SizingError(f"{path} line {number}: capacitor {fields[0]} has no numeric value") from None
            first, second = node_phase(fields[1]), node_phase(fields[2])
            for phase in {first, second} - {None}:
                if first != second:
                    wiring[phase] += value * 1e15
        elif fields[0][0] in "Xx":
            model = next((f for f in fields if f.startswith("sky130_fd_pr__")), None)
            values = dict(f.split("=", 1) for f in fields if "=" in f)
            if model and "w" in values and "l" in values:
                try:
                    sizes.setdefault(model, (float(values["w"]), float(values["l"])))
                except ValueError:
                    raise SizingError(f"{path} line {number}: {fields[0]} has a size that is not a number") from None
    if not any(wiring.values()):
        raise SizingError(f"{path} holds no capacitance on {', '.join(PHASES)}")
    return wiring, sizes


def wiring_lengths(design):
    # the layout generator is a script of its own folder, loaded only when a wiring estimate is needed
    if str(ROOT) not in sys.path:
        sys.path.insert(0, str(ROOT))
    from layout.ring3 import phase_wiring_um
    return phase_wiring_um(design)


def wiring_model(design, extracted):
    """A function that gives the mean wiring per phase in fF of a sizing, scaled from the extracted netlist by
    the generator's phase wiring lengths, with a note of its source. Until a layout has been extracted it gives
    the first extraction's figure."""
    if extracted is None or not Path(extracted).is_file():
        return (lambda sizing: DEFAULT_WIRE_FF), "no extracted netlist yet, the first extraction's figure"
    wiring, sizes = extracted_wiring(extracted)
    built = copy.deepcopy(design)
    for kind in ("nmos", "pmos"):
        device = design[kind]["device"]
        if device not in sizes:
            raise SizingError(f"{extracted} holds no {device}")
        built[kind]["w_um"], built[kind]["l_um"] = sizes[device]
    mean = float(np.mean(list(wiring.values())))
    length = sum(wiring_lengths(built))

    def wire_of(sizing):
        return mean * sum(wiring_lengths(design_of(design, sizing))) / length

    return wire_of, f"{shown(extracted)} at {mean:.2f} fF per phase, scaled by the phase wiring length"


def wiring_estimate(design, extracted):
    """Mean wiring per phase in fF for the design, with a note of its source and scale."""
    wire_of, note = wiring_model(design, extracted)
    value = wire_of(sizing_from(design))
    if value == DEFAULT_WIRE_FF and note.startswith("no extracted"):
        return value, note
    mean = float(np.mean(list(extracted_wiring(extracted)[0].values())))
    return value, f"{note}, here by {value / mean:.3f}"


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


def points_of(corner):
    return TT_POINTS if corner == "tt" else CORNER_POINTS


def figures(sizing, processes, wire_ff, correction, crossed=None):
    """Corrected model figures of a sizing at every corner, and the swing at both span ends of every crossed
    corner, or None when the ring cannot switch somewhere; wire_ff is a number or a function of the sizing."""
    wire_ff = wire_ff(sizing) if callable(wire_ff) else wire_ff
    result = {"crossings": {}}
    for name, process in (crossed or {}).items():
        found = [estimate(sizing, process, sizing.at(u), wire_ff) for u in CROSSING_POINTS]
        if any(item is None for item in found):
            return None
        result["crossings"][name] = np.array([item.swing_frac + correction.swing_at(name, u)
                                              for item, u in zip(found, CROSSING_POINTS)])
    for name, process in processes.items():
        points = points_of(name)
        found = [estimate(sizing, process, sizing.at(u), wire_ff) for u in points]
        middle = sizing.centre
        stepped = [estimate(sizing, process, middle, wire_ff, process.vdd + step)
                   for step in (-PUSH_STEP_V, PUSH_STEP_V)]
        if any(item is None for item in found + stepped):
            return None
        scale = correction.extraction
        f = np.array([item.f_mhz * correction.frequency_at(name, u) * scale for item, u in zip(found, points)])
        swing = np.array([item.swing_frac + correction.swing_at(name, u) for item, u in zip(found, points)])
        vin = np.array([sizing.at(u) for u in points])
        kvco, lin_err = measure.best_fit(vin, f)
        push = abs(stepped[1].f_mhz - stepped[0].f_mhz) / (2 * PUSH_STEP_V) / (
            (found[-1].f_mhz - found[0].f_mhz) / (vin[-1] - vin[0]))
        middle_index = points.index(0.5)
        result[name] = {"f_mhz": f, "swing_frac": swing, "kvco_mhz_per_v": kvco, "lin_err_pct": lin_err,
                        "f0_mhz": f[middle_index],
                        "pushing": push + correction.pushing.get(name, 0.0),
                        "idd_ma": found[middle_index].idd_ma * correction.current}
    return result


def margin_names(crossed=()):
    return MARGIN_NAMES + [f"swing:{name}" for name in crossed]


def margins(found, targets, sizing, floor, crossed=()):
    """Every constraint of the objective as a margin that is at least 0 when met, the crossed corners' swings
    last in the order given."""
    if found is None:
        return np.full(len(margin_names(crossed)), -1.0)
    tt = found["tt"]
    values = [tt["f0_mhz"] / targets.f0_mhz - 1,
              (tt["kvco_mhz_per_v"] or 0) / targets.kvco_mhz_per_v - 1,
              1 - (tt["lin_err_pct"] if tt["lin_err_pct"] is not None else 100) / targets.linearity_pct,
              1 - tt["idd_ma"] / targets.current_ma,
              sizing.ratio / floor - 1,
              sizing.vin_hi - sizing.vin_lo - targets.span_v + 1e-9]
    for name in PROCESS_ORDER:
        corner = found[name]
        values += [corner["swing_frac"].min() / targets.swing_frac - 1, 1 - corner["pushing"] / targets.pushing]
    for name in crossed:
        values.append(found["crossings"][name].min() / targets.crossing_swing_frac - 1)
    return np.array(values)


def vector_of(sizing, bounds):
    low, high = (np.array(edge) for edge in zip(*bounds))
    # scipy refuses a start that its own scaling puts a rounding error outside the bounds
    inset = 1e-9 * (high - low)
    return np.clip([sizing.wn, sizing.ln, sizing.wp, sizing.lp, sizing.centre], low + inset, high - inset)


def sizing_of(vector, span):
    wn, ln, wp, lp, centre = vector
    return Sizing(wn, ln, wp, lp, centre - span / 2, centre + span / 2)


def rounded(sizing):
    def grid(value, step):
        return round(round(value / step) * step, 6)

    centre = grid(sizing.centre, CENTRE_GRID_V)
    span = grid(sizing.vin_hi - sizing.vin_lo, CENTRE_GRID_V)
    return Sizing(grid(sizing.wn, SIZE_GRID_UM), grid(sizing.ln, SIZE_GRID_UM), grid(sizing.wp, SIZE_GRID_UM),
                  grid(sizing.lp, SIZE_GRID_UM), round(centre - span / 2, 6), round(centre + span / 2, 6))


def objective_value(found):
    tt = found["tt"]
    least_swing = min(found[name]["swing_frac"].min() for name in PROCESS_ORDER)
    return tt["idd_ma"] - SWING_WEIGHT_MA * least_swing


def search(processes, targets, wire_ff, correction, floor_of, start=None, local=False, crossed=None):
    """Least current at mid input and tt that meets every margin, by differential evolution with a fixed seed
    and the previous best, when there is one, in the first population; floor_of gives the ratio floor at a
    candidate's vin_hi. A local search stays in the trust region around start."""
    cache = {}
    names = sorted(crossed or {})

    def evaluate(vector):
        key = tuple(np.round(vector, 9))
        if key not in cache:
            sizing = sizing_of(vector, targets.span_v)
            found = figures(sizing, processes, wire_ff, correction, crossed)
            cache[key] = (found, margins(found, targets, sizing, floor_of(sizing), names))
        return cache[key]

    def objective(vector):
        found, _ = evaluate(vector)
        return 10.0 if found is None else objective_value(found)

    # the span is held by construction and has no cushion
    cushion = np.array([0.0 if name == "span" else SEARCH_CUSHION for name in margin_names(names)])
    constraint = NonlinearConstraint(lambda vector: evaluate(vector)[1], cushion, np.inf)
    bounds = [BOUNDS[key] for key in ("wn", "ln", "wp", "lp", "centre")]
    lowest = max(process.fit.vtn for process in processes.values()) + LEAST_OVERDRIVE_V + targets.span_v / 2
    if lowest >= bounds[-1][1]:
        raise SizingError(f"a span of {targets.span_v:g} V cannot start {LEAST_OVERDRIVE_V:g} V above Vth,N and end "
                          f"by {bounds[-1][1] + targets.span_v / 2:g} V")
    bounds[-1] = (max(bounds[-1][0], lowest), bounds[-1][1])
    if local:
        around = [(value * (1 - TRUST_FRACTION), value * (1 + TRUST_FRACTION))
                  for value in (start.wn, start.ln, start.wp, start.lp)]
        around.append((start.centre - TRUST_CENTRE_V, start.centre + TRUST_CENTRE_V))
        bounds = [(max(low, near_low), min(high, near_high))
                  for (low, high), (near_low, near_high) in zip(bounds, around)]
        if any(low >= high for low, high in bounds):
            raise SizingError(f"the trust region around {describe(start)} lies outside the bounds of the search")
    result = differential_evolution(objective, bounds, constraints=(constraint,), seed=SEARCH_SEED,
                                    maxiter=SEARCH_GENERATIONS, popsize=SEARCH_POPULATION, polish=False,
                                    tol=1e-7, init="sobol", x0=None if start is None else vector_of(start, bounds))
    best = rounded(sizing_of(result.x, targets.span_v))
    found = figures(best, processes, wire_ff, correction, crossed)
    return best, found, margins(found, targets, best, floor_of(best), names)


# device data of every corner

def read_gmid(path):
    """Columns of a gm/ID table as arrays."""
    rows = tables.read(path, devices.GMID_COLUMNS, "gm/ID table", SizingError)
    try:
        values = np.array([[float(value) for value in fields] for _, fields in rows])
    except ValueError:
        raise SizingError(f"{path} holds a field that is not a number") from None
    if not np.isfinite(values).all():
        raise SizingError(f"{path} holds a value that is not finite")
    return {column: values[:, k] for k, column in enumerate(devices.GMID_COLUMNS)}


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
    if [corner.name for corner in corners] != list(PROCESS_ORDER):
        raise SizingError(f"sizing needs the corners {', '.join(PROCESS_ORDER)} in that order, the limits file "
                          f"names {', '.join(corner.name for corner in corners)}")
    return {corner.name: process_of(corner, fits[corner.name], design, gmid_folder, pdk_root) for corner in corners}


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


# ngspice runs of a candidate

def ring_deck(corner, vin, vdd, pdk_root):
    """A kicked ring3 transient with its ring and flip-flops on the supply vdd."""
    lines = study.bench_lines(f"ring3 sizing run at {corner.name}, {vin:.4f} V in, {vdd:g} V supply",
                              replace(corner, vdd=vdd), vin, f"{vdd:g}", pdk_root)
    lines += [f"ikick 0 ph0 pulse(0 {KICK_UA}u 0 1p 1p {KICK_PS}p 1)",
              ".save v(vin) v(ph0) i(vring)", f".tran {STEP_PS}p {RUN_NS}n 0 {STEP_PS}p", ".end", ""]
    return "\n".join(lines)


def run_one(folder, netlist_text, corner, vin, vdd, pdk_root):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "ring3.spice").write_text(netlist_text)
    raw = devices.simulate(folder, ring_deck(corner, vin, vdd, pdk_root))
    traces = devices.read_raw(raw, ["time", "v(vin)", "v(ph0)", "i(vring)"], SizingError)
    wave = measure.Waveform(np.abs(traces["time"]), traces["v(vin)"], traces["v(ph0)"], traces["i(vring)"])
    if wave.time[-1] < RUN_NS * 1e-9 * (1 - 1e-6):
        raise SizingError(f"the transient in {folder} ends at {wave.time[-1] * 1e9:.3f} ns")
    return measure.single_figures(wave, vdd)


def plan_runs(sizing, corners, crossed=()):
    """(corner, position in span, supply) of every run that corrects a candidate."""
    plan = []
    for corner in corners:
        plan += [(corner, u, corner.vdd) for u in points_of(corner.name)]
        plan += [(corner, 0.5, corner.vdd + step) for step in (-PUSH_STEP_V, PUSH_STEP_V)]
    for corner in crossed:
        plan += [(corner, u, corner.vdd) for u in CROSSING_POINTS]
    return plan


def measure_candidate(sizing, netlist_text, corners, work, pdk_root, jobs=None, crossed=()):
    """Measured figures of a ring netlist at every planned run, as {(corner, u, vdd): figures}."""
    plan = plan_runs(sizing, corners, crossed)

    def one(entry):
        corner, u, vdd = entry
        folder = Path(work) / f"{corner.name}_{u:.2f}_{vdd:.2f}"
        return run_one(folder, netlist_text, corner, sizing.at(u), vdd, pdk_root)

    workers = max(1, min(len(plan), jobs or os.cpu_count() or 1))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        results = list(pool.map(one, plan))
    return {(corner.name, u, round(vdd, 6)): result for (corner, u, vdd), result in zip(plan, results)}


def measured_figures(sizing, measured, corners, crossed=()):
    """Bench-like figures of the measured runs: f0, KVCO, deviation, least swing, pushing and current, and the
    swing at both span ends at every crossed corner."""
    result = {"crossings": {corner.name: np.array([measured[corner.name, u, round(corner.vdd, 6)]["swing_frac"]
                                                   for u in CROSSING_POINTS]) for corner in crossed}}
    for corner in corners:
        points = points_of(corner.name)
        at = [measured[corner.name, u, round(corner.vdd, 6)] for u in points]
        f = np.array([item["f0_mhz"] for item in at])
        vin = np.array([sizing.at(u) for u in points])
        kvco, lin_err = measure.best_fit(vin, f) if (f > 0).all() else (None, None)
        low, high = (measured[corner.name, 0.5, round(corner.vdd + step, 6)]["f0_mhz"]
                     for step in (-PUSH_STEP_V, PUSH_STEP_V))
        end_kvco = (f[-1] - f[0]) / (vin[-1] - vin[0])
        pushing = abs(high - low) / (2 * PUSH_STEP_V) / end_kvco if low > 0 and high > 0 and end_kvco > 0 else None
        middle = points.index(0.5)
        result[corner.name] = {"f_mhz": f, "swing_frac": np.array([item["swing_frac"] for item in at]),
                               "kvco_mhz_per_v": kvco, "lin_err_pct": lin_err, "f0_mhz": f[middle],
                               "pushing": pushing, "idd_ma": at[middle]["idd_ma"]}
    return result


def correction_from(sizing, measured, processes, extraction=1.0, crossed=None):
    """Schematic over model at the candidate, with no wiring on either."""
    correction = Correction(extraction=extraction)
    for name, process in (crossed or {}).items():
        found = [estimate(sizing, process, sizing.at(u), 0.0) for u in CROSSING_POINTS]
        if any(item is None for item in found):
            raise SizingError(f"the model cannot switch the measured candidate at {name}")
        correction.swing[name] = (CROSSING_POINTS, tuple(s - item.swing_frac
                                                         for s, item in zip(measured["crossings"][name], found)))
    for name, process in processes.items():
        points = points_of(name)
        found = [estimate(sizing, process, sizing.at(u), 0.0) for u in points]
        if any(item is None for item in found):
            raise SizingError(f"the model cannot switch the measured candidate at {name}")
        sim = measured[name]
        # a ring that stopped keeps a small factor, so that the search moves away from it
        correction.frequency[name] = (points, tuple(max(f / item.f_mhz, 0.01) for f, item in zip(sim["f_mhz"], found)))
        correction.swing[name] = (points, tuple(s - item.swing_frac for s, item in zip(sim["swing_frac"], found)))
        model = figures(sizing, {name: process}, 0.0, Correction())[name]
        if sim["pushing"] is not None:
            correction.pushing[name] = sim["pushing"] - model["pushing"]
        if name == "tt":
            correction.current = sim["idd_ma"] / found[points.index(0.5)].idd_ma
    return correction


# files of a candidate

def sizing_from(design):
    return Sizing(design["nmos"]["w_um"], design["nmos"]["l_um"], design["pmos"]["w_um"], design["pmos"]["l_um"],
                  design["span"]["vin_lo"], design["span"]["vin_hi"])


def design_of(design, sizing):
    sized = copy.deepcopy(design)
    sized["nmos"].update(w_um=sizing.wn, l_um=sizing.ln)
    sized["pmos"].update(w_um=sizing.wp, l_um=sizing.lp)
    sized["span"] = {"vin_lo": sizing.vin_lo, "vin_hi": sizing.vin_hi}
    return sized


def design_text(design, status, header):
    def value(item):
        return f'"{item}"' if isinstance(item, str) else repr(round(float(item), 6)) if isinstance(item, (int, float)) \
            else str(item)

    lines = [f"# {line}" for line in header] + [f'name = "{design["name"]}"', f'status = "{status}"']
    for section in ("nmos", "pmos", "span", "adc"):
        if section in design:
            lines += ["", f"[{section}]"] + [f"{key} = {value(item)}" for key, item in design[section].items()]
    return "\n".join(lines) + "\n"


def write_design(path, design, status, header):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    staged = path.with_suffix(".new")
    staged.write_text(design_text(design, status, header))
    staged.replace(path)
    return path


def shown(path):
    try:
        return str(Path(path).resolve().relative_to(ROOT))
    except ValueError:
        return Path(path).name


def extract(design, folder, pdk_root):
    """Draw the candidate, match it in signoff and return the path of its extracted netlist."""
    folder = Path(folder).resolve()
    try:
        folder.relative_to(ROOT)
    except ValueError:
        raise SizingError(f"the layout of a candidate must be drawn inside the project, not at {folder}") from None
    folder.mkdir(parents=True, exist_ok=True)
    design_file = write_design(folder / "design.toml", design, "candidate", ["candidate of the sizing step"])
    (folder / "ring3.spice").write_text(render_design(design, "a sizing candidate"))
    layout = subprocess.run([sys.executable, str(ROOT / "layout/ring3.py"), "--design", str(design_file),
                             "--out", str(folder / "ring3.gds")], cwd=ROOT, capture_output=True, text=True)
    if layout.returncode != 0:
        raise SizingError(f"the layout generator failed on a candidate: {layout.stderr.strip()[-400:]}")
    relative = folder.relative_to(ROOT)
    (folder / "extract.toml").write_text("\n".join([
        'include = "signoff/ring3.limits.toml"', 'name = "ring3"', "", "[[cell]]", 'name = "ring3"',
        f'schematic = "{relative}/ring3.spice"', f'layout = "{relative}/ring3.gds"',
        'ports = "VIN PH0 PH1 PH2 VDDR VSS"', 'parasitics = "rc"', "", "[spice]",
        f'include = ["{Path(pdk_root) / study.STANDARD_CELLS}"]', ""]))
    matched = subprocess.run(["signoff", "extract", str(relative / "extract.toml")], cwd=ROOT, capture_output=True,
                             text=True)
    extracted = ROOT / "build/extracted/ring3.spice"
    if matched.returncode != 0 or not extracted.is_file():
        raise SizingError(f"signoff extract failed on a candidate: {(matched.stdout + matched.stderr).strip()[-400:]}")
    return extracted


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


# the sizing loop

@dataclass
class Round:
    number: int
    candidate: Sizing
    best: Sizing = None
    floor: float = None
    wire_ff: float = None
    wire_note: str = ""
    boundaries: dict = None
    nominal_study: dict = None
    rows: list = None
    gmid: dict = None
    processes: dict = None
    crossed: dict = None
    correction: Correction = None
    schematic: dict = None
    extracted: dict = None
    extracted_margins: np.ndarray = None
    runs: int = 0


@dataclass(frozen=True)
class Setting:
    """What every sizing round reads: the design, the objective, the corners and where to run."""
    design: dict
    targets: Targets
    corners: list
    crossed: list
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


def size(design_file, limits_file, work, extracted=None, jobs=None, variables=None, log=print, crossings_file=None):
    """Rounds of characterisation, start-up study, search and correction until the sizing no longer changes."""
    variables = os.environ if variables is None else variables
    try:
        design = load(design_file)
    except DesignError as error:
        raise SizingError(str(error)) from None
    targets = read_targets(limits_file)
    corners = devices.lock_corners(limits_file)
    if [corner.name for corner in corners] != list(PROCESS_ORDER):
        raise SizingError(f"sizing needs the corners {', '.join(PROCESS_ORDER)} in that order")
    devices.kit_library(variables)
    pdk_root = Path(variables["PDK_ROOT"])
    crossed = crossed_corners(crossings_file, corners)
    for corner in corners + crossed:
        liberty_file(pdk_root, corner)
    devices.find_ngspice(variables)
    setting = Setting(design, targets, corners, crossed, pdk_root, Path(work).resolve(), jobs)
    extracted = Path(extracted) if extracted else ROOT / "build/extracted/ring3.spice"
    extraction = 1.0
    candidate = sizing_from(design)
    rounds = []

    for number in range(1, SIZING_ROUNDS + 1):
        current, extraction, extracted = sizing_round(setting, number, candidate, extraction, extracted, log)
        rounds.append(current)
        if current.best == candidate and (current.extracted_margins >= 0).all():
            return rounds, targets, True
        candidate = current.best
    return rounds, targets, False


def sizing_round(setting, number, candidate, extraction, extracted, log=print):
    """One round at a candidate: characterise and study it, search from it with schematic corrections, then draw,
    extract and measure the best; returns the round, the next extraction factor and the extracted netlist."""
    design, targets, corners, crossed = setting.design, setting.targets, setting.corners, setting.crossed
    pdk_root, jobs = setting.pdk_root, setting.jobs
    start = devices.runs.value
    folder = setting.work / f"round{number}"
    current = Round(number, candidate)
    candidate_design = design_of(design, candidate)
    candidate_file = write_design(folder / "design.toml", candidate_design, "candidate",
                                  [f"candidate of sizing round {number}"])

    # steps 1 and 2 at the candidate's lengths and bias, the crossed corners characterised at their own
    current.rows, current.gmid = devices.characterise(candidate_file, corners + crossed, folder / "characterise",
                                                      jobs=jobs)
    devices.write(current.rows, current.gmid, folder / "runs", f"sizing round {number}")
    fits = startup.fits(current.rows, candidate_design)
    current.nominal_study, current.boundaries = boundaries_of(candidate_file, corners, folder / "study", jobs)
    floor_of = floor_function(current.boundaries, fits, candidate.vin_hi)
    current.processes = processes_of(corners, fits, candidate_design, folder / "runs", pdk_root)
    current.crossed = {corner.name: process_of(corner, fits[corner.name], candidate_design, folder / "runs",
                                               pdk_root) for corner in crossed}
    names = sorted(current.crossed)
    wire_of, current.wire_note = wiring_model(candidate_design, extracted)
    log(f"round {number}: candidate {describe(candidate)}; wiring {wire_of(candidate):.2f} fF per phase "
        f"({current.wire_note}); boundary worst {worst(current.boundaries)}; floor at the candidate "
        f"{floor_of(candidate):.3f}")

    # search, corrected by schematic runs at every corner, from the measured candidate
    best, correction = candidate, None
    for attempt in range(CORRECTION_ROUNDS + 1):
        if attempt:
            proposal, found, held = search(current.processes, targets, wire_of, correction, floor_of, start=best,
                                           local=number > 1 or attempt > 1, crossed=current.crossed)
            log(f"round {number}, search {attempt}: {describe(proposal)}; least margin "
                f"{least_margin(held, names)}")
            if proposal == best or settled(best, proposal, current, wire_of, correction, targets, floor_of):
                break
            best = proposal
        measured = measure_candidate(best, render_design(design_of(design, best), "a sizing candidate"), corners,
                                     folder / f"schematic{attempt}", pdk_root, jobs, crossed)
        current.schematic = measured_figures(best, measured, corners, crossed)
        correction = correction_from(best, current.schematic, current.processes, extraction, current.crossed)
    current.best, current.correction, current.floor = best, correction, floor_of(best)
    current.wire_ff = wire_of(best)

    # one check on the extracted netlist before the sizing is taken
    extracted = extract(design_of(design, best), folder / "layout", pdk_root)
    measured = measure_candidate(best, extracted.read_text(), corners, folder / "extracted", pdk_root, jobs, crossed)
    current.extracted = measured_figures(best, measured, corners, crossed)
    corrected = figures(best, current.processes, wiring_model(design_of(design, best), extracted)[0],
                        replace(correction, extraction=1.0))
    extraction = current.extracted["tt"]["f0_mhz"] / corrected["tt"]["f0_mhz"]
    current.extracted_margins = measured_margins(current.extracted, targets, best, current.floor, names)
    current.runs = devices.runs.value - start
    log(f"round {number}: extracted f0 {current.extracted['tt']['f0_mhz']:.1f} MHz, extraction factor "
        f"{extraction:.3f}, least extracted margin {least_margin(current.extracted_margins, names)}, "
        f"{current.runs} ngspice runs")
    return current, extraction, extracted


def settled(best, proposal, current, wire_ff, correction, targets, floor_of):
    """The measured candidate meets every margin once wiring is added, and the proposal saves little current."""
    if best is None:
        return False
    names = sorted(current.crossed or {})
    kept = figures(best, current.processes, wire_ff, correction, current.crossed)
    if not (margins(kept, targets, best, floor_of(best), names) >= 0).all():
        return False
    proposed = figures(proposal, current.processes, wire_ff, correction, current.crossed)
    if proposed is None:
        return True
    return 1 - proposed["tt"]["idd_ma"] / kept["tt"]["idd_ma"] < SETTLED_FRACTION


def measured_margins(found, targets, sizing, floor, crossed=()):
    corners = {name: {**values, "pushing": values["pushing"] if values["pushing"] is not None else math.inf}
               for name, values in found.items() if name != "crossings"}
    corners["crossings"] = found.get("crossings", {})
    return margins(corners, targets, sizing, floor, crossed)


def least_margin(values, crossed=()):
    k = int(np.argmin(values))
    return f"{margin_names(crossed)[k]} {values[k]:+.3f}"


def describe(sizing):
    return (f"WN {sizing.wn:g} LN {sizing.ln:g} WP {sizing.wp:g} LP {sizing.lp:g} um, span {sizing.vin_lo:.3f} "
            f"to {sizing.vin_hi:.3f} V, ratio {sizing.ratio:.3f}")


# outputs

def error_pct(model, measured):
    return "" if not measured else f"{(model / measured - 1) * 100:+.1f}"


def model_misses(figure, corner, vin, model, measured, error):
    """The delay model's misses of its aim on one row of runs/sizing.csv at a corner of the limits file."""
    if figure not in ("f_mhz", "swing_frac") or corner not in PROCESS_ORDER or not vin or not measured:
        return []
    if not model:
        return [f"the delay model cannot switch the ring at {corner}, {vin} V"]
    if figure == "f_mhz" and abs(float(error)) > MODEL_AIM_PCT:
        return [f"the delay model is {error} % from ngspice at {corner}, {vin} V, outside {MODEL_AIM_PCT:g} %"]
    if figure == "swing_frac" and abs(float(model) - float(measured)) > MODEL_SWING_AIM:
        return [f"the delay model's swing is {float(model) - float(measured):+.3f} VDD from ngspice at {corner}, "
                f"{vin} V, outside {MODEL_SWING_AIM:g} VDD"]
    return []


def comparison(final, targets, design):
    """Rows of runs/sizing.csv for the final round: the uncorrected model, and where it applies the first-order
    model, beside ngspice."""
    best, rows = final.best, []

    def row(figure, corner, vin, model, measured, unit, first=None):
        def shown_value(value):
            return "" if value is None else f"{value:.6g}"

        def error(value):
            return error_pct(value, measured) if value is not None and measured is not None else ""

        rows.append([figure, corner, "" if vin is None else f"{vin:.4f}", shown_value(model), shown_value(measured),
                     error(model), shown_value(first), error(first), unit])

    def both(process, u, vdd=None):
        return estimate(best, process, best.at(u), 0.0, vdd), first_order(best, process, best.at(u), 0.0, vdd)

    for name, process in final.processes.items():
        found = [both(process, u) for u in points_of(name)]
        for k, (model, first) in enumerate(found):
            row("f_mhz", name, best.at(points_of(name)[k]), model.f_mhz if model else None,
                final.schematic[name]["f_mhz"][k], "MHz", first.f_mhz if first else None)
        for k, (model, first) in enumerate(found):
            row("swing_frac", name, best.at(points_of(name)[k]), model.swing_frac if model else None,
                final.schematic[name]["swing_frac"][k], "VDD", first.swing_frac if first else None)
        model = figures(best, {name: process}, 0.0, Correction())
        row("pushing", name, best.centre, model[name]["pushing"] if model else None, final.schematic[name]["pushing"],
            "x KVCO")
    for name, process in sorted(final.crossed.items()):
        for k, u in enumerate(CROSSING_POINTS):
            model, first = both(process, u)
            row("swing_frac", name, best.at(u), model.swing_frac if model else None,
                final.schematic["crossings"][name][k], "VDD", first.swing_frac if first else None)
    tt = final.processes["tt"]
    middle = estimate(best, tt, best.centre, 0.0)
    row("idd_ma", "tt", best.centre, middle.idd_ma, final.schematic["tt"]["idd_ma"], "mA")
    wired = estimate(best, tt, best.centre, final.wire_ff)
    row("f_mhz_extracted", "tt", best.centre, wired.f_mhz, final.extracted["tt"]["f0_mhz"], "MHz")
    row("kvco_mhz_per_v_extracted", "tt", None, None, final.extracted["tt"]["kvco_mhz_per_v"], "MHz/V")
    row("lin_err_pct_extracted", "tt", None, None, final.extracted["tt"]["lin_err_pct"], "%")
    row("idd_ma_extracted", "tt", best.centre, middle.idd_ma, final.extracted["tt"]["idd_ma"], "mA")
    for name in PROCESS_ORDER:
        row("swing_frac_extracted", name, None, None, final.extracted[name]["swing_frac"].min(), "VDD")
        row("pushing_extracted", name, best.centre, None, final.extracted[name]["pushing"], "x KVCO")
    for name in sorted(final.crossed):
        row("swing_frac_extracted", name, None, None, final.extracted["crossings"][name].min(), "VDD")
    fits = {name: process.fit for name, process in final.processes.items()}
    for (name, vdd), boundary in sorted(final.boundaries.items()):
        row(f"boundary_ratio_{vdd:g}v", name, best.vin_hi, startup.tool_ratio(fits[name], best.vin_hi, vdd), boundary,
            "ratio")
    row("floor_ratio", "", None, final.floor, None, "ratio")
    row("ratio", "", None, best.ratio, None, "ratio")
    row("wire_ff", "", None, final.wire_ff, None, "fF")
    row("node_ff", "tt", None, wired.node_ff, None, "fF")

    # N and resolution from the extracted tuning curve at tt
    f0 = final.extracted["tt"]["f0_mhz"]
    f_tune = final.extracted["tt"]["f_mhz"][-1] - final.extracted["tt"]["f_mhz"][0]
    f_eff = design.get("adc", {}).get("feff_mhz", CELLS * targets.f0_mhz)
    cells = adc.cells_for(f_eff, f0)
    row("f_eff_mhz", "tt", None, f_eff, None, "MHz")
    row("cells", "tt", None, cells, None, "N")
    row("resolution_bits", "tt", None, adc.resolution_bits(f_tune, cells, adc.sample_rate(design)), None, "bits")
    return rows


def write_outputs(rounds, targets, design_file, limits_file, out, runs_folder, boundary_file, total_runs):
    """The sized design, runs/sizing.csv, the final round's device tables and the start-up boundary file."""
    final = rounds[-1]
    design = load(design_file)
    sized = design_of(design, final.best)
    header = [f"written by python -m sesringsizer size from {shown(design_file)}, {shown(limits_file)}, the kit's "
              f"sky130_fd_sc_hd Liberty and build/extracted/ring3.spice",
              f"{len(rounds)} rounds, {total_runs} ngspice runs; figures in runs/sizing.csv"]
    written = [write_design(design_file, sized, "sized", header)]
    rows = comparison(final, targets, sized)
    rows.append(["ngspice_runs", "", "", str(total_runs), "", "", "", "", "runs"])
    rows.append(["rounds", "", "", str(len(rounds)), "", "", "", "", "rounds"])
    written.append(tables.write(out, f"python -m sesringsizer size from {shown(design_file)} and {shown(limits_file)}",
                                COLUMNS, rows))
    source = f"{shown(design_file)} and {shown(limits_file)}"
    # the crossed corners' tables stay in the round's folder, runs/ holds the corners of the limits file
    device_rows = [entry for entry in final.rows if entry["corner"] in PROCESS_ORDER]
    gmid = {key: table for key, table in final.gmid.items() if key[1] in PROCESS_ORDER}
    written += devices.write(device_rows, gmid, runs_folder, source)
    predicted = startup.predict(Path(runs_folder) / "devices.csv", design_file, devices.lock_corners(limits_file))
    written.append(startup.write(predicted, Path(runs_folder) / "startup.csv",
                                 f"{shown(Path(runs_folder) / 'devices.csv')}, {source}"))
    written.append(study.write(final.nominal_study, boundary_file, source))
    return written
