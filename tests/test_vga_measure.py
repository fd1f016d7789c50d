import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from sesringsizer import vga_measure
from sesringsizer.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
FIXTURES = ROOT / "tests" / "fixtures"
VDD = 1.2
CM = 0.6
BOLTZMANN = 1.380649e-23
SCRIPTS = ("vga_gain", "vga_thd", "vga_band", "vga_noise", "vga_system")


def uneven_time(start, stop, count, seed=3):
    # uneven steps, between 0.2 and 1.8 times the mean
    steps = np.random.default_rng(seed).uniform(0.2, 1.8, count - 1)
    return start + (stop - start) * np.concatenate(([0.0], np.cumsum(steps) / steps.sum()))


def write_table(path, columns, *values):
    np.savetxt(path, np.column_stack(values), fmt="% .10e", header=" ".join(columns), comments=" ")


def write_lines(path, rows):
    Path(path).write_text("".join(" ".join(f"{value:.10g}" for value in row) + "\n" for row in rows))


def damage_field(path, line=5, column=1, text="0.4x5"):
    lines = Path(path).read_text().splitlines()
    fields = lines[line].split()
    fields[column] = text
    lines[line] = " ".join(fields)
    Path(path).write_text("\n".join(lines) + "\n")


def post(script, folder, vdd="1.2", temp="27"):
    variables = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    variables |= {"SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": vdd}
    variables |= {"SIGNOFF_TEMP": temp} if temp is not None else {}
    done = subprocess.run([sys.executable, f"benches/{script}.py"], cwd=ROOT, env=variables,
                          capture_output=True, text=True, timeout=120)
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    return done, {name: float(value) for name, value in figures.items()}


# thd waveforms

def thd_run(amplitudes, input_pp, start=10e-6, count=3000, seed=3):
    """Two periods of 1 MHz with the given harmonic amplitudes (index 0 the fundamental) in the output."""
    time = uneven_time(start, start + 2e-6, count, seed)
    phase = 2 * np.pi * 1e6 * (time - start)
    output = sum(a * np.sin((h + 1) * phase + 0.3 * h) for h, a in enumerate(amplitudes))
    drive = input_pp / 2 * np.sin(phase)
    return {"time": time, "v(outp)": CM + 0.01 + output / 2, "v(outn)": CM - output / 2,
            "v(inp)": CM + drive / 2, "v(inn)": CM - drive / 2}


def write_run(path, run, columns=vga_measure.TRANSIENT_COLUMNS):
    write_table(path, columns, *(run[name] for name in columns))


@pytest.mark.parametrize("thd_db", [-30.05, -29.95])
def test_thd_either_side_of_the_limit(thd_db):
    # H3 and H5 in a ratio of 2 to 1, and an H7 that lies outside H2 to H6 and must not count
    distorted = 0.25 * 10 ** (thd_db / 20)
    h3, h5 = distorted * 2 / math.sqrt(5), distorted / math.sqrt(5)
    run = thd_run([0.25, 0, h3, 0, h5, 0, 0.02], 0.125)
    thd, swing, amp = vga_measure.distortion(run)
    assert thd == pytest.approx(thd_db, abs=0.01)
    assert (thd > -30) == (thd_db > -30)
    assert amp == pytest.approx(0.125, rel=1e-4)


def test_thd_counts_every_harmonic_from_h2_to_h6():
    for h in range(1, 6):
        amplitudes = [0.25] + [0.0] * 5
        amplitudes[h] = 0.0025
        assert vga_measure.distortion(thd_run(amplitudes, 0.1))[0] == pytest.approx(-40, abs=0.01)


@pytest.mark.parametrize("span_us", [1.5, 2.05, 3])
def test_thd_needs_two_whole_periods(span_us):
    run = thd_run([0.25, 0, 0.01], 0.1)
    run = {name: values for name, values in run.items()}
    run["time"] = 10e-6 + (run["time"] - 10e-6) * span_us / 2
    with pytest.raises(MeasureError, match="spans"):
        vga_measure.distortion(run)


def test_thd_agrees_with_ngspice_fourier():
    # ngspice counts harmonics 0 to nfreqs - 1 in its table and sums 2 to nfreqs - 1 into its THD
    text = (FIXTURES / "vga_thd_fourier.txt").read_text()
    found = re.search(r"No\. Harmonics: (\d+), THD: (\S+) %", text)
    assert found and int(found[1]) == vga_measure.HARMONICS + 1
    ngspice_db = 20 * math.log10(float(found[2]) / 100)
    run = vga_measure.read_table(FIXTURES / "vga_thd_fourier_wave", vga_measure.TRANSIENT_COLUMNS)
    thd, swing, amp = vga_measure.distortion(run)
    assert abs(thd - ngspice_db) < 0.5
    assert thd == pytest.approx(20 * math.log10(math.hypot(0.0075, 0.003) / 0.25), abs=0.05)
    assert amp == pytest.approx(0.1, rel=1e-3)


# full scale

def compressing(x):
    # a gain of 4 with a square and a cube term, 8.5 % short at the small-signal amplitude
    y = 4 * x
    return y + 0.145 * y**2 - 1.36 * y**3


def compressing_run(input_pp, seed):
    time = uneven_time(10e-6, 12e-6, 3000, seed)
    drive = input_pp / 2 * np.sin(2 * np.pi * 1e6 * (time - 10e-6))
    output = compressing(drive)
    return {"time": time, "v(outp)": CM + output / 2, "v(outn)": CM - output / 2,
            "v(inp)": CM + drive / 2, "v(inn)": CM - drive / 2}


def compressing_truth(input_pp):
    # harmonics of y + b y^2 - c y^3 for y = a sin: H1 = a - 3 c a^3 / 4, H2 = b a^2 / 2, H3 = c a^3 / 4
    a = 4 * input_pp / 2
    return 20 * math.log10(math.hypot(0.145 * a**2 / 2, 1.36 * a**3 / 4) / (a - 3 * 1.36 * a**3 / 4))


def iterations(count=3):
    """Iterations as the thd deck makes them: the input set from the small-signal gain, then scaled by 0.5 V / swing."""
    runs, input_pp = [], 0.5 / 4
    for i in range(count):
        run = compressing_run(input_pp, seed=10 + i)
        runs.append(run)
        input_pp *= 0.5 / np.ptp(run["v(outp)"] - run["v(outn)"])
    return runs


def full_scale_input():
    phase = np.linspace(0, 2 * np.pi, 200001)
    return brentq(lambda pp: np.ptp(compressing(pp / 2 * np.sin(phase))) - 0.5, 0.1, 0.2)


def test_full_scale_of_a_compressing_amplifier():
    full_pp = full_scale_input()
    runs = iterations()
    results = [vga_measure.distortion(run) for run in runs]

    # the first iteration reads 8.5 % short of full scale and 1.7 dB better than the true full scale
    first_thd, first_swing, _ = results[0]
    assert first_swing == pytest.approx(0.915 * 0.5, rel=2e-3)
    assert first_thd == pytest.approx(-30.5, abs=0.05)
    assert compressing_truth(full_pp) == pytest.approx(-28.8, abs=0.05)

    thd, amp, swing = vga_measure.full_scale(results)
    assert thd == pytest.approx(compressing_truth(full_pp), abs=0.02)
    assert amp == pytest.approx(full_pp, rel=1e-3)
    assert swing == pytest.approx(results[-1][1])
    assert thd - first_thd > 1.5


def test_full_scale_through_the_thd_figures(tmp_path):
    for tag, runs in (("lo", iterations()), ("hi", iterations()[::-1])):
        for i, run in enumerate(runs):
            write_run(tmp_path / f"thd_{tag}_{i}", run)
    (tmp_path / "thd_points").write_text("3\n")
    figures = vga_measure.thd_figures(vga_measure.read_thd(tmp_path))
    assert figures["thd_db_lo"] == pytest.approx(figures["thd_db_hi"], abs=1e-9)
    assert figures["thd_db"] == figures["thd_db_lo"]
    assert figures["swing_mv_lo"] == pytest.approx(500, abs=5)


@pytest.mark.parametrize("order", [(0, 1, 2, 3), (3, 2, 1, 0), (2, 0, 3, 1)])
def test_full_scale_between_the_bracketing_iterations(order):
    # swings of 470, 510, 530 and 560 mV: 500 mV lies between 470 and 510
    results = [(-31.0, 0.47, 0.12), (-29.0, 0.51, 0.13), (-20.0, 0.53, 0.14), (-10.0, 0.56, 0.15)]
    thd, amp, swing = vga_measure.full_scale([results[k] for k in order])
    weight = math.log(0.5 / 0.47) / math.log(0.51 / 0.47)
    assert thd == pytest.approx(-31 + 2 * weight, abs=1e-9)
    assert amp == pytest.approx(0.12 * (0.13 / 0.12) ** weight, rel=1e-9)
    assert swing == 0.51


@pytest.mark.parametrize("nearest, passes", [(0.4905, True), (0.4895, False), (0.5095, True), (0.5105, False)])
def test_full_scale_from_the_two_nearest_only_within_two_percent(nearest, passes):
    results = [(-32.0, 0.45, 0.11), (-30.0, nearest, 0.12)] if nearest < 0.5 else \
        [(-28.0, 0.55, 0.14), (-30.0, nearest, 0.13)]
    if passes:
        thd, _, swing = vga_measure.full_scale(results)
        assert swing == nearest
        slope = (results[1][0] - results[0][0]) / math.log(results[1][1] / results[0][1])
        assert thd == pytest.approx(-30 + slope * math.log(0.5 / nearest), abs=1e-9)
    else:
        with pytest.raises(MeasureError, match="none within 2%"):
            vga_measure.full_scale(results)


def test_full_scale_of_a_settled_search_takes_the_nearest():
    assert vga_measure.full_scale([(-30.0, 0.495, 0.12), (-31.0, 0.495, 0.12)]) == (-30.0, 0.12, 0.495)


def test_full_scale_of_a_settled_search_away_from_full_scale_fails():
    with pytest.raises(MeasureError, match="none within 2%"):
        vga_measure.full_scale([(-30.0, 0.489, 0.12), (-31.0, 0.489, 0.12)])


# band

def band_run(input_2mhz, input_20mhz, gain_2mhz, gain_20mhz, start=3e-6):
    time = uneven_time(start, start + 500e-9, 6000)
    t = time - start
    tones = [(2e6, input_2mhz, gain_2mhz, 0.4), (20e6, input_20mhz, gain_20mhz, 1.1)]
    drive = sum(a * np.sin(2 * np.pi * f * t) for f, a, _, _ in tones)
    output = sum(a * g * np.sin(2 * np.pi * f * t - lag) for f, a, g, lag in tones)

    # kickback of the rings, at no multiple of 2 MHz
    output = output + 0.004 * np.sin(2 * np.pi * 731e6 * t)
    return {"time": time, "v(outp)": CM + output / 2, "v(outn)": CM - output / 2,
            "v(inp)": CM + drive / 2, "v(inn)": CM - drive / 2}


@pytest.mark.parametrize("inputs", [(0.01, 0.01), (0.01, 0.005), (0.004, 0.012)])
def test_droop_from_two_tones(inputs):
    figures = vga_measure.band_figures(band_run(*inputs, 16.0, 12.0))
    assert figures["gain_2mhz_db"] == pytest.approx(20 * math.log10(16), abs=0.02)
    assert figures["gain_20mhz_db"] == pytest.approx(20 * math.log10(12), abs=0.02)
    assert figures["droop_db"] == pytest.approx(20 * math.log10(16 / 12), abs=0.02)


def test_band_with_a_tone_missing_fails():
    with pytest.raises(MeasureError, match="tone is missing"):
        vga_measure.band_figures(band_run(0.01, 0.0, 16.0, 12.0))


# gain points

GAINS = [6.0, 11.0, 15.0, 18.0, 22.0]
CONTROLS = [1e-6 * 3**k for k in range(5)]


def points_rows(gains=GAINS, out_cm=(0.601, 0.598, 0.6, 0.6035, 0.6)):
    return [(k, CONTROLS[k], gains[k], out_cm[k], 0.6, 20e-6 * (k + 1)) for k in range(5)]


@pytest.mark.parametrize("descending", [False, True])
def test_points_sorted_by_control_in_either_order(tmp_path, descending):
    rows = points_rows()
    write_lines(tmp_path / "gain_points", rows[::-1] if descending else rows)
    points = vga_measure.read_points(tmp_path)
    assert points[:, 1].tolist() == pytest.approx(CONTROLS, rel=1e-9)
    assert points[:, 2].tolist() == GAINS


@pytest.mark.parametrize("gains, least", [(GAINS, 3.0), ([6.0, 11.0, 15.0, 14.5, 22.0], -0.5),
                                          ([22.0, 18.0, 15.0, 11.0, 6.0], -5.0)])
@pytest.mark.parametrize("descending", [False, True])
def test_gain_figures_in_either_order(tmp_path, gains, least, descending):
    rows = points_rows(gains)
    write_lines(tmp_path / "gain_points", rows[::-1] if descending else rows)
    figures = vga_measure.gain_figures(vga_measure.read_points(tmp_path), loop(), ramps())
    assert figures["gain_step_db"] == pytest.approx(least, abs=1e-9)
    assert (figures["gain_min_db"], figures["gain_max_db"]) == (gains[0], gains[-1])
    assert figures["idd_ma"] == pytest.approx(0.1, rel=1e-9)
    assert figures["cm_err_mv_3"] == pytest.approx(3.5, abs=1e-6)
    assert [figures[f"gain_db_{k}"] for k in range(5)] == gains


@pytest.mark.parametrize("damage", ["four", "six", "garbled", "nan", "header", "numbering", "same control",
                                    "negative current"])
def test_points_refused(tmp_path, damage):
    rows = points_rows()
    if damage == "four":
        rows = rows[:4]
    elif damage == "six":
        rows = rows + [(5, 1e-4, 25.0, 0.6, 0.6, 1e-4)]
    elif damage == "numbering":
        rows[1], rows[2] = (2, *rows[1][1:]), (1, *rows[2][1:])
    elif damage == "same control":
        rows[2] = (2, CONTROLS[1], *rows[2][2:])
    elif damage == "negative current":
        rows[4] = (*rows[4][:5], -1e-4)
    write_lines(tmp_path / "gain_points", rows)
    path = tmp_path / "gain_points"
    if damage == "garbled":
        damage_field(path, line=2, column=2, text="1l.0")
    elif damage == "nan":
        damage_field(path, line=2, column=2, text="nan")
    elif damage == "header":
        path.write_text("k ictrl_a gain_db out_cm_v vcm_v idd_a\n" + path.read_text())
    with pytest.raises(MeasureError, match="gain_points"):
        vga_measure.read_points(tmp_path)


# common-mode loop

def loop_gain(frequency, dc, poles):
    return dc / np.prod([1 + 1j * frequency / pole for pole in poles], axis=0)


def loop(dc=1000.0, poles=(1e4, 30e6), points_per_decade=10, stop=1e9):
    frequency = np.logspace(2, math.log10(stop), int(points_per_decade * (math.log10(stop) - 2)) + 1)
    gain = loop_gain(frequency, dc, poles)
    return frequency, gain / (1 + gain)


def write_loop(path, frequency, h, name="h"):
    write_table(path, ("frequency", name, name), frequency, h.real, h.imag)


@pytest.mark.parametrize("poles", [(1e4, 30e6), (1e4, 3e6, 4e6)])
def test_phase_margin_of_a_known_loop(tmp_path, poles):
    # the three-pole loop is past -180 degrees at its crossing, so its margin is negative
    write_loop(tmp_path / "gain_cmloop", *loop(poles=poles))
    margin, unity = vga_measure.loop_margin(*vga_measure.read_cmloop(tmp_path))
    crossing = brentq(lambda f: abs(loop_gain(f, 1000.0, poles)) - 1, 1e5, 1e9)
    expected = 180 - sum(math.degrees(math.atan(crossing / pole)) for pole in poles)
    assert margin == pytest.approx(expected, abs=1)
    assert unity == pytest.approx(crossing, rel=0.01)
    assert (expected < 0) == (len(poles) == 3)


def test_phase_margin_of_a_loop_above_1_to_the_end_fails():
    with pytest.raises(MeasureError, match="never falls through 1"):
        vga_measure.loop_margin(*loop(dc=1000.0, stop=1e6))


@pytest.mark.parametrize("dc", [0.8, 0.999])
def test_loop_under_1_everywhere_gives_its_peak(dc):
    margin, peak = vga_measure.loop_margin(*loop(dc=dc))
    assert margin is None
    assert peak == pytest.approx(dc, rel=1e-3)


def test_loop_just_over_1_has_a_margin():
    margin, unity = vga_measure.loop_margin(*loop(dc=1.01))
    assert margin is not None and unity > 0


def test_cmloop_header_may_name_an_expression(tmp_path):
    write_loop(tmp_path / "gain_cmloop", *loop(), name="v(outcm)/v(vcm)")
    frequency, h = vga_measure.read_cmloop(tmp_path)
    assert abs(h[0] - 1000 / 1001) < 1e-4


@pytest.mark.parametrize("header", ["frequency re im", "frequency h", "time h h", "frequency h h h"])
def test_cmloop_with_a_wrong_header_fails(tmp_path, header):
    write_loop(tmp_path / "gain_cmloop", *loop())
    lines = (tmp_path / "gain_cmloop").read_text().splitlines()
    (tmp_path / "gain_cmloop").write_text("\n".join([header] + lines[1:]) + "\n")
    with pytest.raises(MeasureError, match="columns"):
        vga_measure.read_cmloop(tmp_path)


# common-mode ramps

def ramp(offset=0.003, slow=0.008, slow_hz=15e6, settle=100e-9, stop=400e-9, start_v=0.0):
    time = uneven_time(0, stop, 8000)
    supply = start_v + (VDD - start_v) * np.clip(time / settle, 0, 1)
    vcm = np.full_like(time, CM)
    cm = offset + slow * np.sin(2 * np.pi * slow_hz * time) + 0.02 * np.sin(2 * np.pi * 600e6 * time)
    return {"time": time, "v(vdda)": supply, "v(outp)": vcm + cm + 0.1, "v(outn)": vcm + cm - 0.1, "v(vcm)": vcm}


def ramps():
    return {"lo": ramp(), "hi": ramp(offset=-0.002, slow=0.001)}


def test_running_mean_shows_a_slow_common_mode_oscillation():
    # 8 mV at 15 MHz under 20 mV at 600 MHz: the 10 ns mean keeps sinc(0.15) of the first and none of the second
    run = ramp()
    expected = 3 + 8 * math.sin(math.pi * 0.15) / (math.pi * 0.15)
    assert 1e3 * vga_measure.ramp_cm_error(run) == pytest.approx(expected, abs=0.05)

    # the differential output is steady, so OUTP - OUTN alone shows nothing of it
    assert np.ptp(run["v(outp)"] - run["v(outn)"]) < 1e-9
    assert 1e3 * vga_measure.running_mean_peak(run["time"], run["v(outp)"] - run["v(outn)"]) == \
        pytest.approx(200, abs=1e-6)


def test_running_mean_is_time_weighted():
    # each nanosecond holds 1 V for 0.25 ns in 26 samples, then 0 V for 0.73 ns in 2, so its mean is 0.26 V
    offsets = np.concatenate((np.linspace(0, 0.25e-9, 26), [0.26e-9, 0.99e-9]))
    levels = np.concatenate((np.ones(26), [0.0, 0.0]))
    time = (np.arange(200)[:, None] * 1e-9 + offsets).ravel()
    values = np.tile(levels, 200)
    assert vga_measure.running_mean_peak(time, values) == pytest.approx(0.26, abs=1e-6)
    assert values.mean() > 0.9


@pytest.mark.parametrize("case, message", [("late", "not over"), ("no ramp", "not ramped"), ("short", "lasts")])
def test_ramp_refused(case, message):
    run = {"late": ramp(settle=350e-9), "no ramp": ramp(start_v=VDD), "short": ramp(stop=90e-9, settle=20e-9)}[case]
    with pytest.raises(MeasureError, match=message):
        vga_measure.ramp_cm_error(run)


def test_ramp_that_steps_up_early_in_the_last_100_ns_is_not_over():
    # VDDA holds 5 % low until 305 ns of 400 ns, so the window from 300 ns averages near 3 % low
    run = ramp()
    run["v(vdda)"] = np.interp(run["time"], [0.0, 100e-9, 305e-9, 306e-9], [0.0, 0.95 * VDD, 0.95 * VDD, VDD])
    with pytest.raises(MeasureError, match="not over"):
        vga_measure.ramp_cm_error(run)


def test_cm_err_is_the_greatest_of_points_and_ramps(tmp_path):
    write_lines(tmp_path / "gain_points", points_rows())
    points = vga_measure.read_points(tmp_path)
    figures = vga_measure.gain_figures(points, loop(), ramps())
    expected_lo = 3 + 8 * math.sin(math.pi * 0.15) / (math.pi * 0.15)
    assert figures["ramp_cm_mv_lo"] == pytest.approx(expected_lo, abs=0.05)
    assert figures["ramp_cm_mv_hi"] == pytest.approx(2 + math.sin(math.pi * 0.15) / (math.pi * 0.15), abs=0.05)
    assert figures["cm_err_mv"] == figures["ramp_cm_mv_lo"]

    quiet = {"lo": ramp(offset=0.001, slow=0.0), "hi": ramp(offset=0.001, slow=0.0)}
    assert vga_measure.gain_figures(points, loop(), quiet)["cm_err_mv"] == pytest.approx(3.5, abs=1e-6)



def test_gain_figures_print_the_peak_of_a_loop_that_never_reaches_1(tmp_path):
    write_lines(tmp_path / "gain_points", points_rows())
    points = vga_measure.read_points(tmp_path)
    figures = vga_measure.gain_figures(points, loop(dc=0.5), ramps())
    assert figures["cm_loop_peak"] == pytest.approx(0.5, rel=1e-3)
    assert "cm_pm_est_deg" not in figures and "cm_fu_est_mhz" not in figures
    assert "cm_loop_peak" not in vga_measure.gain_figures(points, loop(), ramps())

# noise

def spectrum(start=1.1e6, stop=30e6, points_per_decade=10):
    frequency = np.logspace(math.log10(start), math.log10(stop), int(points_per_decade * math.log10(stop / start)))
    density = 20e-9 * (frequency / 5e6) ** -0.35
    return {"frequency": frequency, "inoise_spectrum": density, "onoise_spectrum": 8 * density}


def test_noise_at_5mhz_on_a_power_law():
    frequency = spectrum()["frequency"]
    assert not np.any(np.isclose(frequency, 5e6, rtol=1e-3))
    figures = vga_measure.noise_figures(spectrum(), (1e-4, 5e-6, 2e-5), 27.0)
    assert figures["vn_nv"] == pytest.approx(20, rel=1e-9)


@pytest.mark.parametrize("celsius", [-40.0, 27.0, 85.0])
def test_hand_noise_estimate(celsius):
    # 2 * 4kT * 2/3 * (100 uS + 20 uS) / (100 uS)^2
    kelvin = celsius + 273.15
    expected = 1e9 * math.sqrt(2 * 4 * BOLTZMANN * kelvin * (2 / 3) * 1.2e-4 / 1e-8)
    figures = vga_measure.noise_figures(spectrum(), (1e-4, 5e-6, 2e-5), celsius)
    assert figures["vn_hand_nv"] == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("start, stop", [(5.5e6, 30e6), (1e6, 4.9e6)])
def test_noise_outside_the_sweep_fails(start, stop):
    with pytest.raises(MeasureError, match="not around"):
        vga_measure.noise_figures(spectrum(start, stop), (1e-4, 5e-6, 2e-5), 27.0)


@pytest.mark.parametrize("text, expected", [("27", 27.0), ("-40", -40.0), (" 85.0 ", 85.0)])
def test_temperature(text, expected):
    assert vga_measure.temperature({"SIGNOFF_TEMP": text}) == expected


@pytest.mark.parametrize("text", [None, "", "27 C", "hot", "nan", "-300"])
def test_temperature_refused(text):
    with pytest.raises(MeasureError, match="SIGNOFF_TEMP"):
        vga_measure.temperature({} if text is None else {"SIGNOFF_TEMP": text})


# system

SYSTEM_TIME = np.arange(0, 30e-9 + 5e-12, 10e-12)
VID = np.linspace(-0.1, 0.1, 7)


def trapezoid(f_hz, low=0.1, high=1.1):
    phase = SYSTEM_TIME * f_hz % 1
    return np.interp(phase, [0, 0.07, 0.5, 0.57, 1], [low, high, high, low, low])


def system_run(vid, bump_mhz=0.0, stalled=False):
    # a gain of 2.5, and 300 MHz/V of each ring's frequency against the differential output
    vod = 2.5 * vid
    fp = 700e6 + 300e6 * vod + 1e6 * bump_mhz
    fn = 700e6 - 300e6 * vod
    run = {"time": SYSTEM_TIME, "v(inp)": np.full_like(SYSTEM_TIME, CM + vid / 2),
           "v(inn)": np.full_like(SYSTEM_TIME, CM - vid / 2), "v(outp)": np.full_like(SYSTEM_TIME, CM + vod / 2),
           "v(outn)": np.full_like(SYSTEM_TIME, CM - vod / 2), "v(php)": trapezoid(fp), "v(phn)": trapezoid(fn)}
    if stalled:
        run["v(phn)"] = np.full_like(SYSTEM_TIME, 0.05)
    return run


def system_runs(bump_mhz=0.0, descending=False):
    order = VID[::-1] if descending else VID
    return [system_run(vid, bump_mhz if vid == 0 else 0.0) for vid in order]


@pytest.mark.parametrize("bump_mhz", [10.4, 10.6])
@pytest.mark.parametrize("descending", [False, True])
def test_system_linearity_with_a_known_bow(bump_mhz, descending):
    # a bump at the centre of a 300 MHz span: the line rises by bump / 7, so the worst deviation is 6 bump / 7
    runs = {"lo": system_runs(bump_mhz, descending), "hi": system_runs(0.0, not descending)}
    figures = vga_measure.system_figures(runs, VDD)
    expected = 100 * 6 * bump_mhz / 7 / 300
    assert figures["lin_err_pct_lo"] == pytest.approx(expected, abs=0.01)
    assert figures["lin_err_pct_hi"] < 0.01
    assert figures["lin_err_pct"] == figures["lin_err_pct_lo"]
    assert (figures["lin_err_pct"] > 3) == (bump_mhz > 10.5)
    assert figures["swing_mv_lo"] == pytest.approx(500, abs=1e-6)
    k = 6 if descending else 0
    assert figures[f"df_mhz_lo_{k}"] == pytest.approx(-150, abs=0.05)
    assert figures[f"vod_mv_lo_{k}"] == pytest.approx(-250, abs=1e-6)


def test_system_with_a_stalled_ring_leaves_lin_err_out():
    runs = {"lo": system_runs(), "hi": system_runs()}
    runs["hi"][2] = system_run(VID[2], stalled=True)
    figures = vga_measure.system_figures(runs, VDD)
    assert "lin_err_pct_hi" not in figures and "lin_err_pct" not in figures
    assert figures["lin_err_pct_lo"] < 0.01
    assert figures["df_mhz_hi_2"] == pytest.approx(700 + 300 * 2.5 * VID[2], abs=0.05)


def test_system_without_an_input_sweep_fails():
    runs = {"lo": [system_run(0.0) for _ in VID], "hi": system_runs()}
    with pytest.raises(MeasureError, match="system_lo"):
        vga_measure.system_figures(runs, VDD)


# a whole run folder

def write_folder(folder):
    write_lines(folder / "gain_points", points_rows()[::-1])
    write_loop(folder / "gain_cmloop", *loop())
    for tag, run in ramps().items():
        write_run(folder / f"gain_ramp_{tag}", run, vga_measure.RAMP_COLUMNS)

    for tag in vga_measure.TAGS:
        for i, run in enumerate(iterations()):
            write_run(folder / f"thd_{tag}_{i}", run)
    (folder / "thd_points").write_text("3\n")

    write_run(folder / "band_0", band_run(0.01, 0.01, 16.0, 12.0))

    noise = spectrum()
    write_run(folder / "noise_0", noise, vga_measure.NOISE_COLUMNS)
    write_lines(folder / "noise_op", [(1e-4, 5e-6, 2e-5)])

    for tag, bump in (("lo", 6.0), ("hi", 3.0)):
        for k, run in enumerate(system_runs(bump)):
            write_run(folder / f"system_{tag}_{k}", run, vga_measure.SYSTEM_COLUMNS)
    (folder / "system_points").write_text("7\n")


@pytest.fixture(scope="module")
def good_folder(tmp_path_factory):
    folder = tmp_path_factory.mktemp("vga")
    write_folder(folder)
    return folder


@pytest.fixture
def good_copy(good_folder, tmp_path):
    return Path(shutil.copytree(good_folder, tmp_path / "run"))


FIGURES = {
    "vga_gain": ["gain_max_db", "gain_min_db", "gain_step_db", "cm_err_mv", "idd_ma", "cm_pm_est_deg", "cm_fu_est_mhz",
                 *(f"{name}_{k}" for k in range(5) for name in ("gain_db", "cm_err_mv")),
                 "ramp_cm_mv_lo", "ramp_cm_mv_hi"],
    "vga_thd": ["thd_db", "thd_db_lo", "swing_mv_lo", "amp_mv_lo", "thd_db_hi", "swing_mv_hi", "amp_mv_hi"],
    "vga_band": ["droop_db", "gain_2mhz_db", "gain_20mhz_db"],
    "vga_noise": ["vn_nv", "vn_hand_nv"],
    "vga_system": ["lin_err_pct", "lin_err_pct_lo", "lin_err_pct_hi", "swing_mv_lo", "swing_mv_hi",
                   *(f"{name}_{tag}_{k}" for tag in ("lo", "hi") for k in range(7) for name in ("df_mhz", "vod_mv"))],
}


@pytest.mark.parametrize("script", SCRIPTS)
def test_script_prints_its_figures(good_folder, script):
    done, figures = post(script, good_folder)
    assert done.returncode == 0, done.stderr
    assert sorted(figures) == sorted(FIGURES[script])
    assert "nan" not in done.stdout and "inf" not in done.stdout
    expected = {"vga_gain": ("gain_step_db", 3.0), "vga_thd": ("thd_db", compressing_truth(full_scale_input())),
                "vga_band": ("droop_db", 20 * math.log10(16 / 12)), "vga_noise": ("vn_nv", 20.0),
                "vga_system": ("lin_err_pct", 100 * 6 * 6 / 7 / 300)}[script]
    assert figures[expected[0]] == pytest.approx(expected[1], abs=0.05)


@pytest.mark.parametrize("script", SCRIPTS)
def test_script_on_an_empty_folder_fails(tmp_path, script):
    done, _ = post(script, tmp_path)
    assert done.returncode != 0
    assert done.stdout == ""
    assert str(tmp_path) in done.stderr


@pytest.mark.parametrize("temp", [None, "warm"])
def test_noise_script_needs_the_temperature(good_folder, temp):
    done, _ = post("vga_noise", good_folder, temp=temp)
    assert done.returncode != 0 and "SIGNOFF_TEMP" in done.stderr


# every reader refuses a missing or damaged file

READERS = {
    "gain_points": vga_measure.read_points, "gain_cmloop": vga_measure.read_cmloop,
    "gain_ramp_lo": vga_measure.read_ramps, "gain_ramp_hi": vga_measure.read_ramps,
    "thd_points": vga_measure.read_thd, "thd_lo_0": vga_measure.read_thd, "thd_hi_2": vga_measure.read_thd,
    "band_0": vga_measure.read_band, "noise_0": vga_measure.read_spectrum, "noise_op": vga_measure.read_operating_point,
    "system_points": vga_measure.read_system, "system_lo_0": vga_measure.read_system,
    "system_hi_6": vga_measure.read_system,
}
COUNTS = ("thd_points", "system_points")
HEADERLESS = ("gain_points", "noise_op")


def test_good_folder_reads(good_folder):
    for reader in set(READERS.values()):
        reader(good_folder)


@pytest.mark.parametrize("name", READERS)
@pytest.mark.parametrize("damage", ["missing", "empty", "garbled", "not finite", "header", "short line", "rows"])
def test_reader_refuses_a_damaged_file(good_copy, name, damage):
    path = good_copy / name
    if name in COUNTS:
        text = {"missing": None, "empty": "", "garbled": "three", "not finite": "nan", "header": "points\n3",
                "short line": "", "rows": "4" if name == "thd_points" else "6"}[damage]
        if text is None:
            path.unlink()
        else:
            path.write_text(text + "\n")
    elif damage == "missing":
        path.unlink()
    elif damage == "empty":
        path.write_text("")
    elif damage == "garbled":
        damage_field(path, line=0 if name == "noise_op" else 2, column=1)
    elif damage == "not finite":
        damage_field(path, line=0 if name == "noise_op" else 2, column=1, text="nan")
    elif damage == "header":
        lines = path.read_text().splitlines()
        if name in HEADERLESS:
            lines.insert(0, "k ictrl_a gain_db out_cm_v vcm_v idd_a" if name == "gain_points" else
                         "gm_pair_s id_pair_a gm_load_s")
        else:
            lines[0] = lines[0].replace("v(outn)", "v(out)").replace("onoise", "noise").replace(" h", " hh", 1)
        path.write_text("\n".join(lines) + "\n")
    elif damage == "short line":
        lines = path.read_text().splitlines()
        lines[-1 if name == "noise_op" else 3] = " ".join(lines[-1 if name == "noise_op" else 3].split()[:-1])
        path.write_text("\n".join(lines) + "\n")
    else:
        # a row too many for a count of points, or a header with a single row left
        lines = path.read_text().splitlines()
        path.write_text("\n".join(lines + lines[-1:] if name in HEADERLESS else lines[:2]) + "\n")
    with pytest.raises(MeasureError, match=re.escape(str(good_copy))):
        READERS[name](good_copy)


@pytest.mark.parametrize("prefix, count, reader", [("thd_lo", 3, vga_measure.read_thd),
                                                   ("system_hi", 7, vga_measure.read_system)])
def test_a_run_beyond_the_count_fails(good_copy, prefix, count, reader):
    shutil.copy(good_copy / f"{prefix}_0", good_copy / f"{prefix}_{count}")
    with pytest.raises(MeasureError, match="more runs"):
        reader(good_copy)
