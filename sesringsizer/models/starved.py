import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from sesringsizer import devices, startup
from sesringsizer.devices import read_gmid
from sesringsizer.liberty import liberty_file, pin_capacitance
from sesringsizer.sizes import Estimate, Sizes, SizingError

CELLS = 3
STARVING = ("nstarve", "pstarve")
INVERTER = ("nmos", "pmos")

# The model's error grows far from a measured candidate, so every search stays in the trust region around it,
# the first one too.
GLOBAL_FIRST_SEARCH = False

# The span starts this far above the highest Vth,N. For the short starving NMOS that the match needs, the
# square-law fit over the span puts Vth,N above that of ring3's longer NMOS (0.54 V against 0.49 V at ff for a
# 0.32 um NMOS), and 0.15 V above it lifted the span to where the KVCO could not be reached. The corrections at
# every input carry the model there.
LEAST_OVERDRIVE_V = 0.10

# The extraction slows the top of the span more than its bottom, so the extracted tuning curve corrects the model
# at every tt input and not only at mid input.
EXTRACTION_BY_POSITION = True

# Held to the linearity row itself, without the two-device ring's 4 % aim, which no candidate met at ring3's f0
# and KVCO. Left free, the deviation ran to 12.8 %.
LINEARITY_AIM_PCT = math.inf

# Bounds of the search, in um and V, with the span centre bounded as for the two-device ring because the same
# stage drives VIN. The switches keep the least lengths of their devices and are sized by width only, and the
# bias branch has the starving lengths, so that its widths set the mirror ratio.
BOUNDS = {"wns": (0.42, 4.0), "lns": (0.15, 2.0), "wps": (0.42, 8.0), "lps": (0.35, 2.0), "wn": (0.42, 4.0),
          "wp": (0.42, 8.0), "wnb": (0.42, 4.0), "wpb": (0.42, 8.0), "centre": (0.55, 0.90)}


@dataclass(frozen=True)
class Sizing(Sizes):
    wns: float
    lns: float
    wps: float
    lps: float
    wn: float
    wp: float
    wnb: float
    wpb: float
    vin_lo: float
    vin_hi: float

    SEARCHED = {"wns": ("nstarve", "w_um"), "lns": ("nstarve", "l_um"), "wps": ("pstarve", "w_um"),
                "lps": ("pstarve", "l_um"), "wn": ("nmos", "w_um"), "wp": ("pmos", "w_um"), "wnb": ("nbias", "w_um"),
                "wpb": ("pbias", "w_um")}
    LABELS = {"wns": "WNS", "lns": "LNS", "wps": "WPS", "lps": "LPS", "wn": "WN", "wp": "WP", "wnb": "WNB",
              "wpb": "WPB"}

    def into(self, design):
        sized = super().into(design)
        sized["nbias"]["l_um"], sized["pbias"]["l_um"] = self.lns, self.lps
        return sized


@dataclass(frozen=True)
class Process:
    """What the delay model needs of one corner: the square-law fits of the starving devices (the bias NMOS and
    the diode PMOS are their copies) and of the inverter's switches, the switches' lengths in um, their gate and
    drain capacitance per um of width, and the flip-flop's D pin."""
    name: str
    vdd: float
    fit: startup.Fit
    switch: startup.Fit
    switch_lengths: tuple
    gate_ff_per_um: tuple
    drain_ff_per_um: tuple
    d_pin_ff: float


def input_threshold(process):
    return process.fit.vtn


# delay model

def square_law(vov, vds, kprime, aspect, lam):
    return 0.5 * kprime * aspect * max(vov, 0.0) ** 2 * (1 + lam * vds)


def drain_current(vov, vds, kprime, aspect, lam):
    """Square law in saturation and in triode, where VDS is under the overdrive."""
    if vov <= 0 or vds >= vov:
        return square_law(vov, vds, kprime, aspect, lam)
    return kprime * aspect * (vov - vds / 2) * vds * (1 + lam * vds)


def node_capacitance(sizing, process, wire_ff):
    """Phase node in fF: the flip-flop's D pin, the next inverter's gates, this inverter's drains and the wiring."""
    widths = (sizing.wn, sizing.wp)
    return (process.d_pin_ff + sum(w * (gate + drain) for w, gate, drain in
                                   zip(widths, process.gate_ff_per_um, process.drain_ff_per_um)) + wire_ff)


def bias(sizing, fit, vin, vdd):
    """VSG of the diode PMOS and the bias branch current in A, where the VIN-driven NMOS, its drain at VDD - VSG,
    carries what the diode carries at VSD = VSG. A small diode beside a strong NMOS takes so much VSG that the
    NMOS leaves saturation."""
    aspect_n, aspect_p = sizing.wnb / sizing.lns, sizing.wpb / sizing.lps

    def excess(vsg):
        return square_law(vsg - fit.vtp, vsg, fit.kp, aspect_p, fit.lp) - drain_current(vin - fit.vtn, vdd - vsg,
                                                                                         fit.kn, aspect_n, fit.ln)

    if vin <= fit.vtn or excess(vdd) <= 0:
        return None
    vsg = brentq(excess, fit.vtp, vdd, xtol=1e-12)
    return vsg, square_law(vsg - fit.vtp, vsg, fit.kp, aspect_p, fit.lp)


def turn_on(overdrive, threshold, current, kprime, aspect):
    """Gate drive at which a switch whose source sits at the starving device's saturation voltage carries the
    starved current."""
    return overdrive + threshold + math.sqrt(2 * current / (kprime * aspect))


def on_resistance(overdrive, threshold, kprime, aspect, vdd):
    """Triode resistance of a switch whose gate has reached the far rail and whose source sits at the starving
    device's saturation voltage, or None where it cannot turn on there."""
    drive = vdd - threshold - overdrive
    if drive <= 0:
        return None
    return 1 / (kprime * aspect * drive)


def turn_on_voltages(sizing, process, vin, vdd):
    """Starved currents in A and the gate drives at which the NMOS and PMOS switches carry them, as
    (falling, rising, on_n, on_p, bias current, vsg), or None below threshold."""
    fit, switch = process.fit, process.switch
    biased = bias(sizing, fit, vin, vdd)
    if biased is None:
        return None
    vsg, bias_current = biased
    falling = square_law(vin - fit.vtn, vdd / 2, fit.kn, sizing.wns / sizing.lns, fit.ln)
    rising = square_law(vsg - fit.vtp, vdd / 2, fit.kp, sizing.wps / sizing.lps, fit.lp)
    on_n = turn_on(vin - fit.vtn, switch.vtn, falling, switch.kn, sizing.wn / process.switch_lengths[0])
    on_p = turn_on(vsg - fit.vtp, switch.vtp, rising, switch.kp, sizing.wp / process.switch_lengths[1])
    return falling, rising, on_n, on_p, bias_current, vsg


def estimate(sizing, process, vin, wire_ff, vdd=None):
    """Frequency, current and swing of the ring, or None when it cannot switch. Each edge runs on the starved
    current into the phase node (the starving NMOS at VIN for the fall, the PMOS mirror of the bias branch for the
    rise, both at a drop of VDD/2) and starts when the previous phase has turned this inverter's switch on, that is
    at the gate drive at which the switch carries the starved current. The previous phase moves at its own edge's
    rate meanwhile, so a fall takes C (VDD/2) / I_N after the input crosses VDD/2 plus C (V_on,N - VDD/2) / I_P,
    and the rise the same with the devices exchanged. Each edge then ends on the switch in triode, whose
    resistance with the node gives one time constant more. The frequency is 1 / (N (fall + rise)), 1 / (2 N t_d)
    for a mean stage delay t_d. The supply carries the bias branch and a node's charge C VDD for each cell in every
    period. The phases swing from rail to rail, because a phase goes on moving for N - 1 stage delays after it
    has crossed VDD/2."""
    vdd = process.vdd if vdd is None else vdd
    found = turn_on_voltages(sizing, process, vin, vdd)
    if found is None:
        return None
    falling, rising, on_n, on_p, bias_current, vsg = found
    fit, switch = process.fit, process.switch
    resistance_n = on_resistance(vin - fit.vtn, switch.vtn, switch.kn, sizing.wn / process.switch_lengths[0], vdd)
    resistance_p = on_resistance(vsg - fit.vtp, switch.vtp, switch.kp, sizing.wp / process.switch_lengths[1], vdd)
    if resistance_n is None or resistance_p is None:
        return None
    capacitance = node_capacitance(sizing, process, wire_ff) * 1e-15
    fall = capacitance * (vdd / 2 / falling + (on_n - vdd / 2) / rising + resistance_n)
    rise = capacitance * (vdd / 2 / rising + (on_p - vdd / 2) / falling + resistance_p)
    if fall <= 0 or rise <= 0:
        return None
    frequency = 1 / (CELLS * (fall + rise))
    current = bias_current + CELLS * capacitance * vdd * frequency
    return Estimate(frequency / 1e6, current * 1e3, 1.0, vdd, 0.0, on_n, fall * 1e12, rise * 1e12,
                    capacitance * 1e15)


# device data of every corner

def fit_of(rows, design, corner, sections):
    chosen = {}
    for section in sections:
        found = [row for row in rows if row["corner"] == corner and row.get("section") == section]
        if len(found) != 1:
            raise SizingError(f"the device table has {len(found)} rows of [{section}] at {corner}, not one")
        entry = design[section]
        if abs(found[0]["l_um"] - entry["l_um"]) > 1e-9 or abs(found[0]["w_um"] - entry["w_um"]) > 1e-9:
            raise SizingError(f"the device table fits [{section}] at W = {found[0]['w_um']} um, "
                              f"L = {found[0]['l_um']} um, not at the design's size; characterise again")
        chosen[section] = found[0]
    n, p = (chosen[section] for section in sections)
    return startup.Fit(n["kprime_ua_per_v2"] * 1e-6, n["vth_v"], n["lambda_per_v"], p["kprime_ua_per_v2"] * 1e-6,
                       p["vth_v"], p["lambda_per_v"])


def fits(rows, design):
    """{corner: (starving fit, switch fit)}, K' in A/V2, from rows that name their section."""
    return {corner: (fit_of(rows, design, corner, STARVING), fit_of(rows, design, corner, INVERTER))
            for corner in dict.fromkeys(row["corner"] for row in rows)}


def process_of(corner, fitted, design, gmid_folder, pdk_root):
    tables = {section: read_gmid(Path(gmid_folder) / f"gmid_{devices.table_name(section, design[section]['device'])}_"
                                                     f"{corner.name}.csv") for section in INVERTER}
    # mean over a gate swing from 0 to VDD, that is the charge a phase moves into the next gate per volt
    gate = tuple(float(np.mean(tables[section]["cgg_ff"])) / design[section]["w_um"] for section in INVERTER)
    drain = tuple(float(np.median(tables[section]["cdb_ff"])) / design[section]["w_um"] for section in INVERTER)
    lengths = tuple(design[section]["l_um"] for section in INVERTER)
    return Process(corner.name, corner.vdd, *fitted, lengths, gate, drain, pin_capacitance(liberty_file(pdk_root,
                                                                                                         corner)))


@dataclass
class Context:
    """What a round knows of the cell at its candidate: the model's corners and the crossed corners."""
    processes: dict
    crossed: dict
    extra_names = ()

    def extra(self, sizing):
        return []

    def note(self, candidate):
        found = estimate(candidate, self.processes["tt"], candidate.centre, 0.0)
        if found is None:
            return "the model cannot switch the candidate at tt"
        return f"model at tt and mid input without wiring {found.f_mhz:.1f} MHz, {found.idd_ma * 1e3:.2f} uA"


def prepare(candidate, candidate_design, candidate_file, corners, crossed, rows, folder, pdk_root, jobs):
    """The model's corners at the candidate, from its device tables."""
    found = fits(rows, candidate_design)
    missing = [corner.name for corner in corners + crossed if corner.name not in found]
    if missing:
        raise SizingError(f"the device table has no rows at {', '.join(missing)}")
    gmid_folder = Path(folder) / "runs"
    return Context(*({corner.name: process_of(corner, found[corner.name], candidate_design, gmid_folder, pdk_root)
                      for corner in group} for group in (corners, crossed)))


# outputs of the final round

def comparison_rows(context, best, row):
    """The bias branch of runs' sizing table: the diode's VSG and the bias current at tt and mid input."""
    tt = context.processes["tt"]
    biased = bias(best, tt.fit, best.centre, tt.vdd)
    row("bias_vsg_v", "tt", best.centre, biased[0] if biased else None, None, "V")
    row("bias_ma", "tt", best.centre, biased[1] * 1e3 if biased else None, None, "mA")


def write_extra(context, design_file, limits_file, runs_folder, boundary_file, source):
    return []
