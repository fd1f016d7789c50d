import math
import os
from pathlib import Path

import numpy as np

from sesringsizer import measure
from sesringsizer.measure import MeasureError, read_lines, read_numbers

TRANSIENT_COLUMNS = ("time", "v(outp)", "v(outn)", "v(inp)", "v(inn)")
RAMP_COLUMNS = ("time", "v(vdda)", "v(outp)", "v(outn)", "v(vcm)")
SYSTEM_COLUMNS = ("time", "v(inp)", "v(inn)", "v(outp)", "v(outn)", "v(php)", "v(phn)")
NOISE_COLUMNS = ("frequency", "inoise_spectrum", "onoise_spectrum")
TAGS = ("lo", "hi")
CONTROLS = 5
SYSTEM_POINTS = 7

CM_WINDOW_S = 10e-9
CM_SPAN_S = 100e-9
RAMP_START_FRACTION = 0.1
RAMP_SETTLED_FRACTION = 0.01

TONE_HZ = 1e6
THD_PERIODS = 2
HARMONICS = 6
FULL_SCALE_V = 0.5
NEAREST_FRACTION = 0.02

BAND_TONES_HZ = (2e6, 20e6)
BAND_WINDOW_S = 500e-9
LEAST_TONE_FRACTION = 0.01

# the first sample of a tran with a start time falls a step after it, so a window may begin up to 1 % late
SPAN_TOLERANCE = 0.01
RESAMPLE_POINTS = 2**16

NOISE_HZ = 5e6
GAMMA = 2 / 3
BOLTZMANN = 1.380649e-23
ZERO_CELSIUS_K = 273.15


def temperature(variables=None):
    variables = os.environ if variables is None else variables
    text = variables.get("SIGNOFF_TEMP", "").strip()
    if not text:
        raise MeasureError("SIGNOFF_TEMP is not set")
    try:
        celsius = float(text)
    except ValueError:
        raise MeasureError(f"SIGNOFF_TEMP is {text!r}, not a number of degrees C") from None
    if not math.isfinite(celsius) or celsius <= -ZERO_CELSIUS_K:
        raise MeasureError(f"SIGNOFF_TEMP is {text!r}, not a temperature in degrees C")
    return celsius


# readers

def check_scale(path, scale, name):
    if name == "time":
        if np.any(np.diff(scale) < 0):
            raise MeasureError(f"{path} has time running backwards")
        if scale[-1] <= scale[0]:
            raise MeasureError(f"{path} spans no time")
    elif scale[0] <= 0 or np.any(np.diff(scale) <= 0):
        raise MeasureError(f"{path} has frequencies that are not positive and rising")


def read_table(path, columns):
    """The columns of a wrdata file with a first line of vector names, as a dict by column name."""
    lines = read_lines(path)
    names = tuple(name.lower() for name in lines[0].split())
    if names != columns:
        raise MeasureError(f"{path} has columns {' '.join(names) or 'none'}, expected {' '.join(columns)}")
    if len(lines) < 3:
        raise MeasureError(f"{path} holds {len(lines) - 1} rows, too few for a sweep")
    table = read_numbers(path, lines[1:], len(columns), first_line=2)
    check_scale(path, table[:, 0], columns[0])
    return {name: table[:, i] for i, name in enumerate(columns)}


def read_runs(folder, prefix, count, columns):
    folder = Path(folder)
    runs = [read_table(folder / f"{prefix}_{k}", columns) for k in range(count)]
    if (folder / f"{prefix}_{count}").exists():
        raise MeasureError(f"{folder} holds {prefix}_{count}, more runs than the {count} the deck wrote")
    return runs


def read_points(folder):
    """The gain_points lines as (k, ictrl_a, gain_db, out_cm_v, vcm_v, idd_a) rows sorted by ictrl_a."""
    path = Path(folder) / "gain_points"
    table = read_numbers(path, read_lines(path), 6)
    if len(table) != CONTROLS:
        raise MeasureError(f"{path} holds {len(table)} control points, the bench runs {CONTROLS}")
    table = table[np.argsort(table[:, 1], kind="stable")]
    controls, indices = table[:, 1], table[:, 0]
    if controls[0] <= 0 or np.any(np.diff(controls) <= 0):
        raise MeasureError(f"{path} holds control currents {controls.tolist()}, not distinct and positive")
    if not np.array_equal(indices, np.arange(CONTROLS)):
        raise MeasureError(f"{path} numbers its points {indices.tolist()} in the order of ictrl_a, "
                           f"not 0 to {CONTROLS - 1} from the least control")
    if np.any(table[:, 5] <= 0):
        raise MeasureError(f"{path} holds a supply current that is not positive: {table[:, 5].tolist()}")
    return table


def read_cmloop(folder):
    """Frequency and the complex h = v(outcm)/v(vcm) from gain_cmloop, whose header names the vector twice."""
    path = Path(folder) / "gain_cmloop"
    lines = read_lines(path)
    names = lines[0].lower().split()
    half = (len(names) - 1) // 2
    if len(names) < 3 or names[0] != "frequency" or len(names) % 2 == 0 or names[1:1 + half] != names[1 + half:]:
        raise MeasureError(f"{path} has columns {' '.join(names)}, expected frequency and one complex vector")
    if len(lines) < 3:
        raise MeasureError(f"{path} holds {len(lines) - 1} rows, too few for a sweep")
    table = read_numbers(path, lines[1:], 3, first_line=2)
    check_scale(path, table[:, 0], "frequency")
    return table[:, 0], table[:, 1] + 1j * table[:, 2]


def read_ramps(folder):
    return {tag: read_table(Path(folder) / f"gain_ramp_{tag}", RAMP_COLUMNS) for tag in TAGS}


def read_thd(folder):
    count = measure.read_count(folder, "thd")
    if count < 2:
        raise MeasureError(f"{Path(folder) / 'thd_points'} holds {count}, and the full scale needs two iterations")
    return {tag: read_runs(folder, f"thd_{tag}", count, TRANSIENT_COLUMNS) for tag in TAGS}


def read_band(folder):
    return read_runs(folder, "band", 1, TRANSIENT_COLUMNS)[0]


def read_spectrum(folder):
    spectrum = read_runs(folder, "noise", 1, NOISE_COLUMNS)[0]
    if np.any(spectrum["inoise_spectrum"] <= 0):
        raise MeasureError(f"{Path(folder) / 'noise_0'} holds an input noise density that is not positive")
    return spectrum


def read_operating_point(folder):
    """(gm_pair_s, id_pair_a, gm_load_s) from the one line of noise_op."""
    path = Path(folder) / "noise_op"
    lines = read_lines(path)
    if len(lines) != 1:
        raise MeasureError(f"{path} holds {len(lines)} lines, expected one")
    gm_pair, id_pair, gm_load = read_numbers(path, lines, 3)[0]
    if gm_pair <= 0 or gm_load <= 0 or id_pair == 0:
        raise MeasureError(f"{path} holds gm {gm_pair:g} S, id {id_pair:g} A and gm {gm_load:g} S, "
                           f"not two positive transconductances of a biased pair and load")
    return gm_pair, id_pair, gm_load


def read_system(folder):
    count = measure.read_count(folder, "system")
    if count != SYSTEM_POINTS:
        raise MeasureError(f"{Path(folder) / 'system_points'} holds {count}, the bench runs {SYSTEM_POINTS} points")
    return {tag: read_runs(folder, f"system_{tag}", count, SYSTEM_COLUMNS) for tag in TAGS}


# gain

def running_mean_peak(time, values, window=CM_WINDOW_S, span=CM_SPAN_S):
    """Largest |time-weighted mean of values over window| for every window inside the last span of the run."""
    if time[-1] - time[0] < span:
        raise MeasureError(f"the run lasts {(time[-1] - time[0]) * 1e9:.6g} ns, less than the {span * 1e9:g} ns "
                           f"over which the common mode is averaged")
    steps = np.diff(time)
    cumulative = np.concatenate(([0.0], np.cumsum(steps * (values[1:] + values[:-1]) / 2)))
    slopes = np.divide(np.diff(values), steps, out=np.zeros_like(steps), where=steps > 0)

    def integral(at):
        i = np.clip(np.searchsorted(time, at, side="right") - 1, 0, len(time) - 2)
        elapsed = at - time[i]
        return cumulative[i] + values[i] * elapsed + slopes[i] * elapsed**2 / 2

    # window ends at every sample and a window after every sample, so each breakpoint of the mean is visited
    first, last = time[-1] - span + window, time[-1]
    ends = np.concatenate(([first, last], time, time + window))
    ends = np.unique(ends[(ends >= first) & (ends <= last)])
    means = (integral(ends) - integral(ends - window)) / window
    return np.abs(means).max()


def ramp_cm_error(ramp, name="ramp"):
    time, supply = ramp["time"], ramp["v(vdda)"]
    if time[-1] - time[0] < CM_SPAN_S:
        raise MeasureError(f"the {name} lasts {(time[-1] - time[0]) * 1e9:.6g} ns, less than the "
                           f"{CM_SPAN_S * 1e9:g} ns over which the common mode is averaged")
    final = measure.time_mean(time, supply, time[-1] - CM_WINDOW_S, time[-1])
    if final <= 0 or supply[0] > RAMP_START_FRACTION * final:
        raise MeasureError(f"the {name} starts VDDA at {supply[0]:.6g} V, not ramped from 0 to {final:.6g} V")
    early = measure.time_mean(time, supply, time[-1] - CM_SPAN_S, time[-1] - CM_SPAN_S + CM_WINDOW_S)
    if abs(early - final) > RAMP_SETTLED_FRACTION * final:
        raise MeasureError(f"the {name} has VDDA at {early:.6g} V at the start of the last "
                           f"{CM_SPAN_S * 1e9:g} ns and {final:.6g} V at the end, so the ramp is not over")
    cm = (ramp["v(outp)"] + ramp["v(outn)"]) / 2 - ramp["v(vcm)"]
    return running_mean_peak(time, cm)


def loop_margin(frequency, h):
    """Phase margin in degrees and unity-gain frequency of T = h/(1-h) at the first fall of |T| through 1, or
    (None, greatest |T|) for a loop whose gain stays under 1 over the whole sweep."""
    with np.errstate(divide="ignore", invalid="ignore"):
        loop = h / (1 - h)
    if not np.isfinite(loop).all():
        raise MeasureError("the common-mode response h is 1 at some frequency, so the loop gain is unbounded")
    magnitude = np.log(np.abs(loop))
    if np.all(magnitude < 0):
        return None, float(np.abs(loop).max())
    falls = np.flatnonzero((magnitude[:-1] >= 0) & (magnitude[1:] < 0))
    if len(falls) == 0:
        raise MeasureError(f"|T| of the common-mode loop never falls through 1 between {frequency[0]:.6g} Hz and "
                           f"{frequency[-1]:.6g} Hz (from {np.abs(loop[0]):.6g} to {np.abs(loop[-1]):.6g})")
    i = falls[0]

    # unwrapped from the start of the sweep, so a loop past -180 degrees reads a negative margin
    phase = np.degrees(np.unwrap(np.angle(loop)))
    fraction = magnitude[i] / (magnitude[i] - magnitude[i + 1])
    log_f = np.log(frequency[i]) + fraction * (np.log(frequency[i + 1]) - np.log(frequency[i]))
    return 180 + phase[i] + fraction * (phase[i + 1] - phase[i]), math.exp(log_f)


def gain_figures(points, cmloop, ramps):
    gains = points[:, 2]
    cm_mv = 1e3 * np.abs(points[:, 3] - points[:, 4])
    ramp_mv = {tag: 1e3 * ramp_cm_error(ramps[tag], f"gain_ramp_{tag} run") for tag in TAGS}
    margin, unity = loop_margin(*cmloop)

    figures = {"gain_max_db": gains[-1], "gain_min_db": gains[0], "gain_step_db": np.diff(gains).min(),
               "cm_err_mv": max(cm_mv.max(), *ramp_mv.values()), "idd_ma": 1e3 * points[-1, 5]}
    # A loop that never reaches a gain of 1 has no margin, so its greatest gain is printed instead. The margin is
    # printed as an estimate, apart from the cm_margin row's figure, which needs a two-injection probe.
    if margin is None:
        figures["cm_loop_peak"] = unity
    else:
        figures |= {"cm_pm_est_deg": margin, "cm_fu_est_mhz": unity / 1e6}
    for k in range(CONTROLS):
        figures |= {f"gain_db_{k}": gains[k], f"cm_err_mv_{k}": cm_mv[k]}
    figures |= {f"ramp_cm_mv_{tag}": ramp_mv[tag] for tag in TAGS}
    return figures


# harmonics

def whole_window(run, length, name):
    """Start and stop of the last length of the run, which must span that length to within SPAN_TOLERANCE."""
    time = run["time"]
    span = time[-1] - time[0]
    if abs(span - length) > SPAN_TOLERANCE * length:
        raise MeasureError(f"{name} spans {span * 1e9:.6g} ns, not the {length * 1e9:.6g} ns of whole periods")
    return time[-1] - length, time[-1]


def tones(time, values, frequencies, start, stop):
    """Amplitudes at frequencies by a DFT over [start, stop) on a uniform resampling of the waveform."""
    grid = start + (stop - start) * np.arange(RESAMPLE_POINTS) / RESAMPLE_POINTS
    samples = np.interp(grid, time, values)
    return np.array([2 * abs(np.mean(samples * np.exp(-2j * np.pi * f * (grid - start)))) for f in frequencies])


def distortion(run, name="thd run"):
    """(thd in dB over H2 to H6, output swing in V, input pk-pk in V) of one iteration."""
    start, stop = whole_window(run, THD_PERIODS / TONE_HZ, name)
    output = run["v(outp)"] - run["v(outn)"]
    harmonics = tones(run["time"], output, TONE_HZ * np.arange(1, HARMONICS + 1), start, stop)
    distorted = math.sqrt(np.sum(harmonics[1:] ** 2))
    if harmonics[0] <= 0 or distorted <= 0:
        raise MeasureError(f"{name} has a fundamental of {harmonics[0]:.6g} V and harmonics of {distorted:.6g} V, "
                           f"so its THD is undefined")
    swing = np.ptp(output)
    if swing <= 0:
        raise MeasureError(f"{name} has no output swing")
    return 20 * math.log10(distorted / harmonics[0]), swing, np.ptp(run["v(inp)"] - run["v(inn)"])


def full_scale(results, name="thd"):
    """(thd_db, input pk-pk, swing of the nearest iteration) at FULL_SCALE_V, with thd in dB and the input in log
    interpolated in log swing between the iterations that bracket it, or from the two nearest when the nearest
    lies within NEAREST_FRACTION of it."""
    ordered = sorted(results, key=lambda result: result[1])
    swings = [swing for _, swing, _ in ordered]
    nearest = sorted(ordered, key=lambda result: abs(result[1] - FULL_SCALE_V))
    pair = next(((low, high) for low, high in zip(ordered[:-1], ordered[1:])
                 if low[1] <= FULL_SCALE_V <= high[1] and low[1] < high[1]), None)
    if pair is None:
        if abs(nearest[0][1] - FULL_SCALE_V) > NEAREST_FRACTION * FULL_SCALE_V:
            raise MeasureError(f"the {name} iterations reach swings of {', '.join(f'{s * 1e3:.4g}' for s in swings)} "
                               f"mV, none within {NEAREST_FRACTION:.0%} of {FULL_SCALE_V * 1e3:g} mV")
        pair = nearest[0], nearest[1]
    (thd_a, swing_a, amp_a), (thd_b, swing_b, amp_b) = pair
    # a search that has settled repeats its swing, and the nearest iteration then stands for full scale
    if swing_a == swing_b:
        return thd_a, amp_a, swing_a
    if amp_a <= 0 or amp_b <= 0:
        raise MeasureError(f"a {name} iteration has no input swing")
    weight = math.log(FULL_SCALE_V / swing_a) / math.log(swing_b / swing_a)
    amp = math.exp(math.log(amp_a) + weight * math.log(amp_b / amp_a))
    return thd_a + weight * (thd_b - thd_a), amp, nearest[0][1]


def thd_figures(runs):
    figures = {}
    for tag in TAGS:
        results = [distortion(run, f"thd_{tag}_{i}") for i, run in enumerate(runs[tag])]
        thd, amp, swing = full_scale(results, f"thd_{tag}")
        figures |= {f"thd_db_{tag}": thd, f"swing_mv_{tag}": 1e3 * swing, f"amp_mv_{tag}": 1e3 * amp}
    return {"thd_db": max(figures[f"thd_db_{tag}"] for tag in TAGS)} | figures


def band_figures(run):
    start, stop = whole_window(run, BAND_WINDOW_S, "band_0")
    time = run["time"]
    output = tones(time, run["v(outp)"] - run["v(outn)"], BAND_TONES_HZ, start, stop)
    drive = run["v(inp)"] - run["v(inn)"]
    source = tones(time, drive, BAND_TONES_HZ, start, stop)
    if np.any(source < LEAST_TONE_FRACTION * np.ptp(drive)):
        raise MeasureError(f"band_0 has input tones of {source[0]:.6g} V and {source[1]:.6g} V, "
                           f"so a tone is missing")
    gain_db = 20 * np.log10(output / source)
    return {"droop_db": gain_db[0] - gain_db[1], "gain_2mhz_db": gain_db[0], "gain_20mhz_db": gain_db[1]}


# noise

def noise_figures(spectrum, operating_point, celsius):
    frequency, density = spectrum["frequency"], spectrum["inoise_spectrum"]
    if not frequency[0] <= NOISE_HZ <= frequency[-1]:
        raise MeasureError(f"noise_0 sweeps {frequency[0]:.6g} Hz to {frequency[-1]:.6g} Hz, "
                           f"not around {NOISE_HZ:.6g} Hz")
    vn = math.exp(np.interp(math.log(NOISE_HZ), np.log(frequency), np.log(density)))
    gm_pair, _, gm_load = operating_point
    kelvin = celsius + ZERO_CELSIUS_K
    hand = math.sqrt(2 * 4 * BOLTZMANN * kelvin * GAMMA * (gm_pair + gm_load) / gm_pair**2)
    return {"vn_nv": 1e9 * vn, "vn_hand_nv": 1e9 * hand}


# system

def system_figures(runs, vdd):
    figures, errors = {}, {}
    for tag in TAGS:
        vid, vod, df = [], [], []
        for k, run in enumerate(runs[tag]):
            time = run["time"]
            start = (time[0] + time[-1]) / 2
            vid.append(measure.time_mean(time, run["v(inp)"] - run["v(inn)"], start, time[-1]))
            vod.append(measure.time_mean(time, run["v(outp)"] - run["v(outn)"], start, time[-1]))
            fp, fn = (measure.frequency(time, run[name], vdd) for name in ("v(php)", "v(phn)"))
            figures |= {f"df_mhz_{tag}_{k}": (fp - fn) / 1e6, f"vod_mv_{tag}_{k}": 1e3 * vod[-1]}
            df.append((fp - fn) / 1e6 if fp > 0 and fn > 0 else None)
        figures[f"swing_mv_{tag}"] = 1e3 * (max(vod) - min(vod))
        if np.ptp(vid) <= 0:
            raise MeasureError(f"the system_{tag} points all have an input of {vid[0]:.6g} V")

        # a stalled ring, or a difference that does not move, leaves lin_err out, as tune does
        if all(value is not None for value in df):
            _, lin_err = measure.best_fit(vid, df)
            if lin_err is not None:
                errors[tag] = lin_err
    worst = {"lin_err_pct": max(errors.values())} if len(errors) == len(TAGS) else {}
    return worst | {f"lin_err_pct_{tag}": value for tag, value in errors.items()} | figures
