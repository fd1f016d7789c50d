import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

COLUMNS = ("time", "v(vin)", "v(ph0)", "i(vring)")
PHASE_COLUMNS = ("time", "v(vin)", "v(ph0)", "v(ph1)", "v(ph2)", "i(vring)")
SHARED_COLUMNS = ("time", "v(vin)", "v(ph0)", "i(vfeed)", "v(vddr)")
SETTLE_S = 4e-9
MIN_PERIODS = 2
FLAT_FRACTION = 0.01
HYSTERESIS_FRACTION = 0.1
START_SWING_FRACTION = 0.3
START_REACH = 0.9
STARTUP_RUNS = 3
PUSH_RUNS = 8
JITTER_PERIODS = 200


class MeasureError(Exception):
    pass


@dataclass(frozen=True)
class Waveform:
    time: np.ndarray
    vin: np.ndarray
    ph0: np.ndarray
    current: np.ndarray
    supply: np.ndarray | None = None
    ph1: np.ndarray | None = None
    ph2: np.ndarray | None = None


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


def read_lines(path):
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
    return lines


def read_numbers(path, lines, width, first_line=1):
    rows = []
    for number, line in enumerate(lines, start=first_line):
        fields = line.split()
        if len(fields) != width:
            raise MeasureError(f"{path} line {number} has {len(fields)} fields, expected {width}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path} line {number} holds a field that is not a number: "
                               f"{line.strip()[:80]}") from None
    table = np.array(rows)
    if not np.isfinite(table).all():
        raise MeasureError(f"{path} holds a value that is not finite")
    return table


def read(path, columns=COLUMNS):
    lines = read_lines(path)
    names = tuple(name.lower() for name in lines[0].split())
    if names != columns:
        raise MeasureError(f"{path} has columns {' '.join(names) or 'none'}, expected {' '.join(columns)}")
    if len(lines) < 3:
        raise MeasureError(f"{path} holds {len(lines) - 1} rows, too few for a transient")
    table = read_numbers(path, lines[1:], len(columns), first_line=2)

    column = dict(zip(columns, table.T))
    time = column["time"]
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path} has time running backwards")
    if time[-1] <= SETTLE_S:
        raise MeasureError(f"{path} ends at {time[-1] * 1e9:.6g} ns, before the {SETTLE_S * 1e9:g} ns settling time")
    current = column["i(vring)"] if "i(vring)" in column else column["i(vfeed)"]
    return Waveform(time, column["v(vin)"], column["v(ph0)"], current, column.get("v(vddr)"), column.get("v(ph1)"),
                    column.get("v(ph2)"))


def deck_points(text):
    """The number of inputs that a tune deck steps over its span, from its one .param points line."""
    found = re.findall(r"^\.param points=(\d+)$", text, flags=re.MULTILINE)
    if len(found) != 1:
        raise MeasureError("the tune deck does not set its number of points with one .param points line")
    return int(found[0])


def read_count(folder, prefix):
    path = Path(folder) / f"{prefix}_points"
    if not path.is_file():
        raise MeasureError(f"{path} is missing, so the number of points is unknown")
    text = path.read_text().strip()
    if not re.fullmatch(r"\d+", text):
        raise MeasureError(f"{path} holds {text[:40]!r}, not a number of points")
    return int(text)


def read_runs(folder, prefix, count, columns=COLUMNS):
    folder = Path(folder)
    runs = [read(folder / f"{prefix}_{k}", columns) for k in range(count)]
    if (folder / f"{prefix}_{count}").exists():
        raise MeasureError(f"{folder} holds {prefix}_{count}, more runs than the {count} the deck wrote")
    return runs


def read_plan(folder, prefix, count, values=2):
    """The values (input, and the ring supply where the bench steps it) of each run, from the prefix_runs file
    that the deck writes a line a run."""
    path = Path(folder) / f"{prefix}_runs"
    if not path.is_file():
        raise MeasureError(f"{path} is missing, so the runs' settings are unknown")
    plan = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        try:
            if len(fields) != values + 1:
                raise ValueError
            index, settings = int(float(fields[0])), tuple(float(field) for field in fields[1:])
        except ValueError:
            raise MeasureError(f"{path} line {number} is not a run number and {values} values: "
                               f"{line.strip()[:80]}") from None
        if index != len(plan):
            raise MeasureError(f"{path} line {number} describes run {fields[0]}, expected run {len(plan)}")
        plan.append(settings if values > 1 else settings[0])
    if len(plan) != count:
        raise MeasureError(f"{path} describes {len(plan)} runs, the bench makes {count}")
    return plan


def last_half(time):
    return time >= (time[0] + time[-1]) / 2


def levels(time, voltage):
    late = voltage[last_half(time)]
    return late.max(), late.min()


def swing(time, voltage):
    top, bottom = levels(time, voltage)
    return top - bottom


def phases(run):
    if run.ph1 is None or run.ph2 is None:
        raise MeasureError("the run holds PH0 alone, and a least swing needs all three phases")
    return run.ph0, run.ph1, run.ph2


def least_swing(run):
    return min(swing(run.time, phase) for phase in phases(run))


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


def period_swing(time, voltage, vdd):
    """Least peak-to-peak of the voltage within one of the whole periods that the frequency is measured over, 0 when
    there are fewer than the least number of periods, as for a stopped ring."""
    crossings = whole_periods(time, voltage, vdd)
    swings = []
    for start, stop in zip(crossings[:-1], crossings[1:]):
        inside = voltage[(time > start) & (time < stop)]
        swings.append(np.ptp(np.concatenate((np.interp([start, stop], time, voltage), inside))))
    return min(swings, default=0.0)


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


def phase_swings(runs, vdd):
    """Least swing of each phase over the runs."""
    swings = np.array([[swing(run.time, phase) / vdd for phase in phases(run)] for run in runs])
    return {f"swing_frac_ph{n}": value for n, value in enumerate(swings.min(axis=0))}


def tune_figures(runs, vdd):
    if len(runs) < 3 or len(runs) % 2 == 0:
        raise MeasureError(f"the tuning sweep needs an odd number of at least 3 points, not {len(runs)}")
    vin = np.array([run.vin.mean() for run in runs])
    f_mhz = np.array([frequency(run.time, run.ph0, vdd) / 1e6 for run in runs])
    swing_frac = np.array([least_swing(run) / vdd for run in runs])
    period_swing_frac = min(period_swing(run.time, phase, vdd) / vdd for run in runs for phase in phases(run))
    idd_ma = np.array([supply_current(run.time, run.current, run.ph0, vdd) * 1e3 for run in runs])
    middle = len(runs) // 2

    figures = {"vin_lo_v": vin[0], "vin_hi_v": vin[-1], "span_mv": 1000 * (vin[-1] - vin[0])}
    for k in range(len(runs)):
        figures |= {f"f_mhz_{k}": f_mhz[k], f"swing_frac_{k}": swing_frac[k], f"idd_ma_{k}": idd_ma[k]}
    figures |= {"swing_frac": swing_frac.min(), "period_swing_frac": period_swing_frac, "f0_mhz": f_mhz[middle],
                "idd_ma": idd_ma[middle]} | phase_swings(runs, vdd)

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
    swing_frac = [least_swing(run) / vdd for run in runs]
    starts = [start_time(run.time, run.ph0, vdd) for run in runs]

    figures = {"swing_frac": min(swing_frac)}
    figures |= {f"swing_frac_{k}": value for k, value in enumerate(swing_frac)} | phase_swings(runs, vdd)
    if all(start is not None for start in starts):
        figures["time_ns"] = max(starts) * 1e9
    return figures


def single_figures(run, vdd):
    """Frequency, swing and current of one run at mid input; a stalled ring prints a frequency of 0."""
    return {"f0_mhz": frequency(run.time, run.ph0, vdd) / 1e6, "swing_frac": swing(run.time, run.ph0) / vdd,
            "idd_ma": supply_current(run.time, run.current, run.ph0, vdd) * 1e3}


def push_figures(plan, runs, vdd):
    """Supply sensitivity at mid input and both span ends, and its ratio to the end-point KVCO at vdd."""
    if len(plan) != PUSH_RUNS or len(runs) != PUSH_RUNS:
        raise MeasureError(f"the push bench has {PUSH_RUNS} runs, not {len(runs)}")
    f_mhz = [frequency(run.time, run.ph0, vdd) / 1e6 for run in runs]
    inputs = sorted({round(vin, 6) for vin, _ in plan})
    if len(inputs) != 3 or abs(inputs[1] - (inputs[0] + inputs[2]) / 2) > 1e-6:
        raise MeasureError(f"the push runs are at inputs {inputs}, not at vin_lo, mid input and vin_hi")

    def runs_at(vin):
        return sorted((supply, k) for k, (v, supply) in enumerate(plan) if abs(v - vin) <= 1e-6)

    figures = {}
    for k in range(PUSH_RUNS):
        figures |= {f"f_mhz_{k}": f_mhz[k], f"swing_frac_{k}": swing(runs[k].time, runs[k].ph0) / vdd}
    nominal = {}
    for vin in (inputs[0], inputs[2]):
        at_vdd = [k for supply, k in runs_at(vin) if abs(supply - vdd) <= 1e-6]
        if len(at_vdd) != 1:
            raise MeasureError(f"the push runs hold {len(at_vdd)} runs at {vin} V and vdd, not 1")
        nominal[vin] = f_mhz[at_vdd[0]]
    kvco = None
    if all(value > 0 for value in nominal.values()):
        kvco = (nominal[inputs[2]] - nominal[inputs[0]]) / (inputs[2] - inputs[0])
        figures["kvco_mhz_per_v"] = kvco

    for suffix, vin in (("", inputs[1]), ("_lo", inputs[0]), ("_hi", inputs[2])):
        stepped = [(supply, k) for supply, k in runs_at(vin) if abs(supply - vdd) > 1e-6]
        if len(stepped) != 2 or not stepped[0][0] < vdd < stepped[1][0]:
            raise MeasureError(f"the push runs at {vin} V do not step the supply once below and once above vdd")
        (low, k_low), (high, k_high) = stepped
        if f_mhz[k_low] > 0 and f_mhz[k_high] > 0:
            slope = (f_mhz[k_high] - f_mhz[k_low]) / (high - low)
            figures[f"dfdvdd{suffix}_mhz_per_v"] = slope
            if kvco is not None and kvco > 0:
                figures[f"ratio{suffix}"] = abs(slope) / kvco
    return figures


def paired_frequencies(first, second, vdd):
    """Mean frequencies of two runs over the same whole number of periods from the settling time, 0 and 0 when
    either holds fewer than the least number of periods."""
    crossings = [edges(run.time, run.ph0, vdd) for run in (first, second)]
    periods = min(len(found) for found in crossings) - 1
    if periods < MIN_PERIODS:
        return 0.0, 0.0
    return tuple(periods / (found[periods] - found[0]) for found in crossings)


def supply_mean(run, vdd):
    """Mean of the shared supply over the run's whole periods, or over its last half when it has none."""
    crossings = whole_periods(run.time, run.ph0, vdd)
    start, stop = (crossings[0], crossings[-1]) if len(crossings) else ((run.time[0] + run.time[-1]) / 2, run.time[-1])
    return time_mean(run.time, run.supply, start, stop)


def aggressor_figures(inputs, idle, toggling, vdd):
    """Frequency shift from the toggling chain at each input, referred to the input through the local KVCO of the
    idle runs; error_mv is the greatest of them."""
    if len(inputs) < 3 or not len(inputs) == len(idle) == len(toggling):
        raise MeasureError(f"the aggressor bench needs an idle and a toggling run at each of at least 3 inputs, "
                           f"not {len(inputs)} inputs, {len(idle)} idle and {len(toggling)} toggling runs")
    if any(run.supply is None for run in [*idle, *toggling]):
        raise MeasureError("the aggressor runs lack the shared supply v(vddr)")
    pairs = [tuple(value / 1e6 for value in paired_frequencies(off, on, vdd)) for off, on in zip(idle, toggling)]
    idle_f = [frequency(off.time, off.ph0, vdd) / 1e6 for off in idle]

    # local KVCO from the idle runs, one point per distinct input
    curve = {}
    for vin, f in sorted(zip(inputs, idle_f)):
        curve.setdefault(round(vin, 6), f)
    slope = None
    if len(curve) >= 2 and all(f > 0 for f in curve.values()):
        slope = np.gradient(np.array(list(curve.values())), np.array(list(curve)))

    figures, errors, ripples = {}, [], []
    for k, (vin, off, on) in enumerate(zip(inputs, idle, toggling)):
        f_off, f_on = pairs[k]
        ripple = 1e3 * np.ptp(on.supply[on.time >= SETTLE_S])
        ripples.append(ripple)
        figures |= {f"vin_v_{k}": vin, f"f_off_mhz_{k}": f_off, f"f_on_mhz_{k}": f_on, f"ripple_mv_{k}": ripple,
                    f"drop_mv_{k}": 1e3 * (supply_mean(off, vdd) - supply_mean(on, vdd))}
        if slope is None or f_off == 0 or f_on == 0:
            continue
        kvco = float(np.interp(vin, np.array(list(curve)), slope))
        if kvco <= 0:
            continue
        error = 1e3 * abs(f_on - f_off) / kvco
        figures |= {f"kvco_mhz_per_v_{k}": kvco, f"error_mv_{k}": error}
        errors.append(error)

    middle = int(np.argmin([abs(vin - (min(inputs) + max(inputs)) / 2) for vin in inputs]))
    figures |= {"drop_mv": figures[f"drop_mv_{middle}"], "ripple_mv": max(ripples)}
    if len(errors) == len(inputs):
        figures["error_mv"] = max(errors)
    return figures


def read_noise(folder):
    """(rest point, noise density of one cell, trnoise amplitude) that the jitter deck writes to jitter_noise."""
    path = Path(folder) / "jitter_noise"
    if not path.is_file():
        raise MeasureError(f"{path} is missing, so the injected noise is unknown")
    words = path.read_text().split()
    try:
        values = [float(word) for word in words]
    except ValueError:
        raise MeasureError(f"{path} holds {' '.join(words)[:80]!r}, not three numbers") from None
    if len(values) != 3 or not all(math.isfinite(value) for value in values) or values[1] <= 0 or values[2] <= 0:
        raise MeasureError(f"{path} holds {' '.join(words)[:80]!r}, not a rest point and two positive numbers")
    return tuple(values)


def jitter_figures(run, noise, vdd, periods=JITTER_PERIODS):
    """rms of each period less the mean period over the first whole periods after settling; left out when the
    run holds fewer."""
    rest, density, amplitude = noise
    figures = {"rest_v": rest, "noise_density_a2_per_hz": density, "trnoise_amplitude_a": amplitude,
               "f_mhz": frequency(run.time, run.ph0, vdd) / 1e6}
    crossings = edges(run.time, run.ph0, vdd)
    figures["periods"] = max(len(crossings) - 1, 0)
    if len(crossings) > periods:
        lengths = np.diff(crossings[:periods + 1])
        figures["period_jitter_ps"] = 1e12 * np.sqrt(np.mean((lengths - lengths.mean()) ** 2))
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
