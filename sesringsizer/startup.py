import math
from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq, minimize_scalar

from sesringsizer import devices, tables
from sesringsizer.design import DesignError, load

CELLS = 3
CURVE_POINTS = 4001
COLUMNS = ("corner", "predicted_ratio", "paper_eq4_ratio", "latch_band_low", "latch_band_high", "gain_estimate_ratio")


class StartupError(Exception):
    pass


@dataclass(frozen=True)
class Fit:
    kn: float
    vtn: float
    ln: float
    kp: float
    vtp: float
    lp: float


def tool_ratio(fit, x, vdd):
    """The tool's equation (4): the top edge of the latch band, where Vph,0 = VDD - |Vth,P| and Vph,1 = 0."""
    return fit.kn * (x - fit.vtn) ** 2 * (1 + fit.ln * (vdd - fit.vtp)) / (
        2 * fit.kp * fit.vtp * (vdd - 1.5 * fit.vtp))


def paper_ratio(fit, x, vdd):
    """Equation (4) as printed in the reduced-overhead paper, section III.A."""
    return fit.kn / fit.kp * (x - fit.vtn) ** 2 / (vdd - fit.vtp) ** 2


def residuals(v0, v1, ratio, fit, x, vdd):
    """Equations (2) and (3) with Vph,2 = Vph,0, each side divided by (W/L) of the NMOS."""
    second = (0.5 * fit.kp * ratio * (vdd - v0 - fit.vtp) ** 2 * (1 + fit.lp * (vdd - v0))
              - fit.kn * (x - fit.vtn - v1 / 2) * v1)
    third = (fit.kp * ratio * (vdd - v1 - fit.vtp - (vdd - v0) / 2) * (vdd - v0)
             - 0.5 * fit.kn * (x - fit.vtn) ** 2 * (1 + fit.ln * v0))
    return second, third


def consistent(v0, v1, fit, x, vdd, slack=1e-9):
    """The regions that (2) and (3) assume: cell 1 with its NMOS in triode and its PMOS saturated and on,
    cell 0 with its NMOS saturated and its PMOS in triode."""
    drive = x - fit.vtn
    return (-slack <= v1 <= drive + slack and v1 <= v0 + fit.vtp + slack and v0 < vdd - fit.vtp
            and v0 >= drive - slack and v0 >= v1 + fit.vtp - slack)


def ratio_on_curve(v0, v1, fit, x, vdd):
    return 0.5 * fit.kn * (x - fit.vtn) ** 2 * (1 + fit.ln * v0) / (
        fit.kp * (vdd - v1 - fit.vtp - (vdd - v0) / 2) * (vdd - v0))


def curve(v0, fit, x, vdd):
    """Consistent (Vph,1, ratio) pairs at one Vph,0, from the cubic in Vph,1 that (2) and (3) leave once the
    ratio is eliminated."""
    drive = x - fit.vtn
    knee = vdd - fit.vtp - (vdd - v0) / 2
    load_side = drive**2 * (1 + fit.ln * v0) * (vdd - v0 - fit.vtp) ** 2 * (1 + fit.lp * (vdd - v0))
    cubic = 4 * (vdd - v0) * np.array([0.5, -(drive + knee / 2), drive * knee, 0.0])
    cubic[-1] -= load_side
    pairs = []
    for root in np.roots(cubic):
        if abs(root.imag) > 1e-9:
            continue
        v1 = float(root.real)
        if consistent(v0, v1, fit, x, vdd) and knee - v1 > 0:
            pairs.append((v1, ratio_on_curve(v0, v1, fit, x, vdd)))
    return pairs


def band(fit, x, vdd):
    """(low, high) ratios between which (2) and (3) have a consistent solution: the high edge is the end of the
    solution curve at Vph,0 = VDD - |Vth,P| and Vph,1 = 0, the low edge the least ratio along the curve."""
    if x - fit.vtn <= 0 or vdd - fit.vtp <= 0:
        raise StartupError(f"the band of (2) and (3) is empty: an input of {x:g} V or a supply of {vdd:g} V "
                           "leaves a device off")
    top = vdd - fit.vtp
    grid = np.linspace(0.0, top, CURVE_POINTS)[:-1]
    points = [(v0, ratio) for v0 in grid for _, ratio in curve(v0, fit, x, vdd)]
    if not points:
        raise StartupError(f"the band of (2) and (3) is empty at an input of {x:g} V: no ratio gives a solution "
                           "in the regions the equations assume")
    v0_least, least = min(points, key=lambda point: point[1])
    step = top / (CURVE_POINTS - 1)

    def along(v0):
        ratios = [ratio for _, ratio in curve(v0, fit, x, vdd)]
        return min(ratios) if ratios else math.inf

    refined = minimize_scalar(along, bounds=(max(0.0, v0_least - step), min(top - 1e-12, v0_least + step)),
                              method="bounded", options={"xatol": 1e-9})
    low = min(least, float(refined.fun)) if refined.success else least
    high = ratio_on_curve(top, 0.0, fit, x, vdd)
    if not low <= high * (1 + 1e-6):
        raise StartupError(f"the band of (2) and (3) is empty: its least ratio {low:.4f} lies above its end "
                           f"{high:.4f}")
    return low, high


def solve(ratio, fit, x, vdd):
    """Every solution (Vph,0, Vph,1) of (2) and (3) at one ratio, found by brentq in Vph,0, with its consistency."""

    def v1_of(v0):
        return vdd - fit.vtp - (vdd - v0) / 2 - 0.5 * fit.kn * (x - fit.vtn) ** 2 * (1 + fit.ln * v0) / (
            fit.kp * ratio * (vdd - v0))

    def second(v0):
        return residuals(v0, v1_of(v0), ratio, fit, x, vdd)[0]

    grid = np.linspace(0.0, vdd - fit.vtp, CURVE_POINTS)
    values = second(grid)
    found = []
    for left, right, value_left, value_right in zip(grid[:-1], grid[1:], values[:-1], values[1:]):
        if value_left == 0 or value_left * value_right < 0:
            v0 = brentq(second, left, right, xtol=1e-12)
            v1 = v1_of(v0)
            found.append((v0, v1, consistent(v0, v1, fit, x, vdd)))
    return found


def nmos_current(fit, vds, x):
    return devices.square_law(x - fit.vtn, vds, fit.kn, 1.0, fit.ln)


def nmos_conductance(fit, vds, x):
    drive = x - fit.vtn
    if vds >= drive:
        return 0.5 * fit.kn * drive**2 * fit.ln
    return fit.kn * ((drive - vds) * (1 + fit.ln * vds) + fit.ln * (drive * vds - vds**2 / 2))


def rest_gain(fit, x, vdd, rest):
    """(ratio, cell gain) at a rest point where every phase sits at the same voltage; the PMOS is then saturated
    with VSG = VSD = VDD - rest."""
    overdrive = vdd - rest - fit.vtp
    source_drain = vdd - rest
    pmos_unit = 0.5 * fit.kp * overdrive**2 * (1 + fit.lp * source_drain)
    ratio = float(nmos_current(fit, rest, x)) / pmos_unit
    gm = ratio * fit.kp * overdrive * (1 + fit.lp * source_drain)
    gds = ratio * 0.5 * fit.kp * overdrive**2 * fit.lp
    return ratio, gm / (nmos_conductance(fit, rest, x) + gds)


def gain_ratio(fit, x, vdd, cells=CELLS):
    """Ratio at which the rest-point cell gain reaches 1/cos(pi/N), the single-pole start condition of N cells."""
    target = 1 / math.cos(math.pi / cells)
    low, high = 1e-6, min(x - fit.vtn, vdd - fit.vtp) - 1e-6
    if high <= low:
        raise StartupError("no rest point with both devices on")

    def excess(rest):
        return rest_gain(fit, x, vdd, rest)[1] - target

    if excess(low) * excess(high) > 0:
        raise StartupError(f"the rest-point gain does not cross {target:.3f} while the NMOS is in triode")
    return rest_gain(fit, x, vdd, brentq(excess, low, high, xtol=1e-12))[0]


def fits(rows, design):
    """{corner: Fit} for the design's two devices, K' in A/V2."""
    by_corner = {}
    for row in rows:
        by_corner.setdefault(row["corner"], {})[row["device"]] = row
    result = {}
    for corner, found in by_corner.items():
        chosen = {}
        for kind in ("nmos", "pmos"):
            entry = design[kind]
            row = found.get(entry["device"])
            if row is None:
                raise StartupError(f"the device table has no row for {entry['device']} at {corner}")
            if abs(row["l_um"] - entry["l_um"]) > 1e-9 or abs(row["w_um"] - entry["w_um"]) > 1e-9:
                raise StartupError(f"the device table fits {entry['device']} at W = {row['w_um']} um, "
                                   f"L = {row['l_um']} um, not at the design's size; characterise again")
            chosen[kind] = row
        n, p = chosen["nmos"], chosen["pmos"]
        result[corner] = Fit(n["kprime_ua_per_v2"] * 1e-6, n["vth_v"], n["lambda_per_v"],
                             p["kprime_ua_per_v2"] * 1e-6, p["vth_v"], p["lambda_per_v"])
    return result


def predict(devices_file, design_file, corners):
    """One row a corner of the limits file, at the design's largest input and the corner's supply."""
    try:
        design = load(design_file)
        rows = devices.read_devices(devices_file)
    except (DesignError, devices.DeviceError) as error:
        raise StartupError(str(error)) from None
    x = design["span"]["vin_hi"]
    fitted = fits(rows, design)
    result = []
    for corner in corners:
        if corner.name not in fitted:
            raise StartupError(f"the device table has no rows at {corner.name}")
        fit, vdd = fitted[corner.name], corner.vdd
        low, high = band(fit, x, vdd)
        result.append({"corner": corner.name, "predicted_ratio": tool_ratio(fit, x, vdd),
                       "paper_eq4_ratio": paper_ratio(fit, x, vdd), "latch_band_low": low, "latch_band_high": high,
                       "gain_estimate_ratio": gain_ratio(fit, x, vdd)})
    return result


def write(rows, out, source):
    return tables.write(out, f"python -m sesringsizer predict from {source}", COLUMNS,
                        [[row["corner"]] + [f"{row[column]:.4f}" for column in COLUMNS[1:]] for row in rows])
