import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

COLUMNS = ("time", "v(vin)", "v(ph0)", "i(vring)")
SETTLE_S = 4e-9
MIN_PERIODS = 2
FLAT_FRACTION = 0.01
HYSTERESIS_FRACTION = 0.1
START_SWING_FRACTION = 0.3
START_REACH = 0.9
STARTUP_RUNS = 3


class MeasureError(Exception):
    pass


@dataclass(frozen=True)
class Waveform:
    time: np.ndarray
    vin: np.ndarray
    ph0: np.ndarray
    current: np.ndarray


def environment(variables=None):
    variables = os.environ if variables is None else variables
    folder_text = variables.get("SIGNOFF_DIR", "").strip()
    if not folder_text:
        raise MeasureError("SIGNOFF_DIR is not set")
    folder = Path(folder_text)
    if not folder.is_dir():
        raise MeasureError(f"SIGNOFF_DIR {folder} is not a folder")
    vdd_text = variables.get("SIGNOFF_VDD", "").strip()
    if not vdd_text:
        raise MeasureError("SIGNOFF_VDD is not set")
    try:
        vdd = float(vdd_text)
    except ValueError:
        raise MeasureError(f"SIGNOFF_VDD is {vdd_text!r}, not a number of volts") from None
    if not math.isfinite(vdd) or vdd <= 0:
        raise MeasureError(f"SIGNOFF_VDD is {vdd_text!r}, not a positive number of volts")
    return folder, vdd


def read(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path} cannot be read: {error}") from None
    lines = [line for line in lines if line.strip()]
    if not lines:
        raise MeasureError(f"{path} is empty")
    names = tuple(name.lower() for name in lines[0].split())
    if names != COLUMNS:
        raise MeasureError(f"{path} has columns {' '.join(names) or 'none'}, expected {' '.join(COLUMNS)}")
    if len(lines) < 3:
        raise MeasureError(f"{path} holds {len(lines) - 1} rows, too few for a transient")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(COLUMNS):
            raise MeasureError(f"{path} line {number} has {len(fields)} fields, expected {len(COLUMNS)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path} line {number} holds a field that is not a number: {line.strip()[:80]}") from None
    table = np.array(rows)
    if not np.isfinite(table).all():
        raise MeasureError(f"{path} holds a value that is not finite")

    time = table[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path} has time running backwards")
    if time[-1] <= SETTLE_S:
        raise MeasureError(f"{path} ends at {time[-1] * 1e9:.6g} ns, before the {SETTLE_S * 1e9:g} ns settling time")
    return Waveform(time, table[:, 1], table[:, 2], table[:, 3])


def read_count(folder, prefix):
    path = Path(folder) / f"{prefix}_points"
    if not path.is_file():
        raise MeasureError(f"{path} is missing, so the number of points is unknown")
    text = path.read_text().strip()
    if not re.fullmatch(r"\d+", text):
        raise MeasureError(f"{path} holds {text[:40]!r}, not a number of points")
    return int(text)


def read_runs(folder, prefix, count):
    folder = Path(folder)
    runs = [read(folder / f"{prefix}_{k}") for k in range(count)]
    if (folder / f"{prefix}_{count}").exists():
        raise MeasureError(f"{folder} holds {prefix}_{count}, more runs than the {count} the deck wrote")
    return runs


def last_half(time):
    return time >= (time[0] + time[-1]) / 2


def levels(time, voltage):
    late = voltage[last_half(time)]
    return late.max(), late.min()


def swing(time, voltage):
    top, bottom = levels(time, voltage)
    return top - bottom


def rising_crossings(time, voltage, level, rearm):
    crossings = []
    armed = False
    for i in range(len(voltage)):
        if voltage[i] < rearm:
            armed = True
        elif armed and voltage[i] >= level:
            step = voltage[i] - voltage[i - 1]
            fraction = (level - voltage[i - 1]) / step
            crossings.append(time[i - 1] + fraction * (time[i] - time[i - 1]))
            armed = False
    return np.array(crossings)


def edges(time, voltage, vdd, start=SETTLE_S):
    top, bottom = levels(time, voltage)
    if top - bottom < FLAT_FRACTION * vdd:
        return np.empty(0)
    level = (top + bottom) / 2
    window = time >= start
    return rising_crossings(time[window], voltage[window], level, level - HYSTERESIS_FRACTION * (top - bottom))


def whole_periods(time, voltage, vdd):
    crossings = edges(time, voltage, vdd)
    if len(crossings) < MIN_PERIODS + 1 or crossings[-1] <= crossings[0]:
        return np.empty(0)
    return crossings


def frequency(time, voltage, vdd):
    crossings = whole_periods(time, voltage, vdd)
    if len(crossings) == 0:
        return 0.0
    return (len(crossings) - 1) / (crossings[-1] - crossings[0])


def time_mean(time, values, start, stop):
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    samples = np.concatenate(([np.interp(start, time, values)], values[inside], [np.interp(stop, time, values)]))
    return np.trapezoid(samples, grid) / (stop - start)


def supply_current(time, current, voltage, vdd):
    crossings = whole_periods(time, voltage, vdd)
    if len(crossings):
        start, stop = crossings[0], crossings[-1]
    else:
        start, stop = (time[0] + time[-1]) / 2, time[-1]
    return -time_mean(time, current, start, stop)


def start_time(time, voltage, vdd):
    final = swing(time, voltage)
    if final < START_SWING_FRACTION * vdd or frequency(time, voltage, vdd) == 0:
        return None
    crossings = edges(time, voltage, vdd, start=time[0])
    level = np.mean(levels(time, voltage))
    for begin, end in zip(crossings[:-1], crossings[1:]):
        inside = np.concatenate(([level], voltage[(time > begin) & (time < end)]))
        if np.ptp(inside) >= START_REACH * final:
            return begin
    return None


def best_fit(vin, f):
    vin, f = np.asarray(vin, float), np.asarray(f, float)
    spread = vin - vin.mean()
    if not np.any(spread):
        return None, None
    slope = np.sum(spread * (f - f.mean())) / np.sum(spread**2)
    deviation = np.abs(f - (f.mean() + slope * spread)).max()
    tuning_range = f.max() - f.min()
    if tuning_range <= 0:
        return slope, None
    return slope, 100 * deviation / tuning_range


def tune_figures(runs, vdd):
    if len(runs) < 3 or len(runs) % 2 == 0:
        raise MeasureError(f"the tuning sweep needs an odd number of at least 3 points, not {len(runs)}")
    vin = np.array([run.vin.mean() for run in runs])
    f_mhz = np.array([frequency(run.time, run.ph0, vdd) / 1e6 for run in runs])
    swing_frac = np.array([swing(run.time, run.ph0) / vdd for run in runs])
    idd_ma = np.array([supply_current(run.time, run.current, run.ph0, vdd) * 1e3 for run in runs])
    middle = len(runs) // 2

    figures = {"vin_lo_v": vin[0], "vin_hi_v": vin[-1], "span_mv": 1000 * (vin[-1] - vin[0])}
    for k in range(len(runs)):
        figures |= {f"f_mhz_{k}": f_mhz[k], f"swing_frac_{k}": swing_frac[k], f"idd_ma_{k}": idd_ma[k]}
    figures |= {"swing_frac": swing_frac.min(), "f0_mhz": f_mhz[middle], "idd_ma": idd_ma[middle]}

    # fit only when every point runs
    if np.all(f_mhz > 0):
        kvco, lin_err = best_fit(vin, f_mhz)
        if kvco is not None:
            figures["kvco_mhz_per_v"] = kvco
        if lin_err is not None:
            figures["lin_err_pct"] = lin_err
    return figures


def startup_figures(runs, vdd):
    if len(runs) != STARTUP_RUNS:
        raise MeasureError(f"the start-up bench has {STARTUP_RUNS} runs, not {len(runs)}")
    swing_frac = [swing(run.time, run.ph0) / vdd for run in runs]
    starts = [start_time(run.time, run.ph0, vdd) for run in runs]

    figures = {"swing_frac": min(swing_frac)}
    figures |= {f"swing_frac_{k}": value for k, value in enumerate(swing_frac)}
    if all(start is not None for start in starts):
        figures["time_ns"] = max(starts) * 1e9
    return figures


def report(figures):
    lines = []
    for name, value in figures.items():
        value = float(value)
        if not math.isfinite(value):
            raise MeasureError(f"{name} came out as {value}, not a finite number")
        lines.append(f"{name} = {value + 0.0:.6g}")
    return "\n".join(lines)


def post(script, figures):
    """Print the figures that figures(folder, vdd) measures in the run folder; 1 when a waveform can't be read."""
    try:
        folder, vdd = environment()
        print(report(figures(folder, vdd)))
    except MeasureError as error:
        print(f"{script}: {error}", file=sys.stderr)
        return 1
    return 0
