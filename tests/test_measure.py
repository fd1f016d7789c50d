import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from sesringsizer import measure

ROOT = Path(__file__).resolve().parent.parent
FIXTURES = ROOT / "tests" / "fixtures"
VDD = 1.2
STEP_S = 5e-12
TIME = np.arange(0, 40e-9 + STEP_S / 2, STEP_S)
SPAN = np.linspace(0.75, 1.05, 7)


def trapezoid(f_hz, start_s=0.0, low=0.1, high=1.1):
    # 7 % of a period for each edge, so the rising mid crossing sits at phase 0.035
    phase = np.clip((TIME - start_s) * f_hz, 0, None) % 1
    return np.interp(phase, [0, 0.07, 0.5, 0.57, 1], [low, high, high, low, low])


def run(ph0, vin=0.9, current=-1e-4, ph1=None, ph2=None):
    """A run whose PH1 and PH2 repeat PH0 unless given."""
    return measure.Waveform(TIME, np.full_like(TIME, vin), ph0, np.broadcast_to(current, TIME.shape).astype(float),
                            ph1=ph0 if ph1 is None else ph1, ph2=ph0 if ph2 is None else ph2)


def dented(peak, start_s=10e-9):
    # 500 MHz, so the period from the rising crossing at start_s + 0.07 ns tops out at peak and no other does
    clipped = (TIME >= start_s) & (TIME < start_s + 2e-9)
    return np.where(clipped, np.minimum(trapezoid(500e6), peak), trapezoid(500e6))


def write(path, wave, columns=measure.PHASE_COLUMNS):
    """The wave as a deck writes it, with all three phases or, for the benches that read PH0 alone, without."""
    traces = {"time": wave.time, "v(vin)": wave.vin, "v(ph0)": wave.ph0, "v(ph1)": wave.ph1, "v(ph2)": wave.ph2,
              "i(vring)": wave.current}
    table = np.column_stack([traces[name] for name in columns])
    np.savetxt(path, table, fmt="% .10e", header=" ".join(columns), comments=" ")


def post(script, folder, vdd="1.2"):
    variables = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    variables |= {"SIGNOFF_VDD": vdd} if vdd is not None else {}
    variables |= {"SIGNOFF_DIR": str(folder)} if folder is not None else {}
    done = subprocess.run([sys.executable, f"benches/{script}.py"], cwd=ROOT, env=variables,
                          capture_output=True, text=True, timeout=120)
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    return done, {name: float(value) for name, value in figures.items()}


@pytest.fixture(scope="module")
def tune_folder(tmp_path_factory):
    folder = tmp_path_factory.mktemp("tune")
    for k, vin in enumerate(SPAN):
        write(folder / f"tune_{k}", run(trapezoid(400e6 + 2000e6 * (vin - 0.75)), vin=vin))
    (folder / "tune_points").write_text(f"{len(SPAN)}\n")
    return folder


@pytest.fixture
def tune_copy(tune_folder, tmp_path):
    return Path(shutil.copytree(tune_folder, tmp_path / "run"))


# single waveform

def test_trapezoid_frequency_swing_and_rising_edges():
    wave = run(trapezoid(700e6))
    period = 1 / 700e6
    # rising crossings at (k + 0.035) T for k = 3 to 27, inside 4 ns to 40 ns
    crossings = measure.edges(wave.time, wave.ph0, VDD)
    assert len(crossings) == 25
    assert crossings[0] == pytest.approx(3.035 * period, abs=1e-13)
    assert measure.frequency(wave.time, wave.ph0, VDD) == pytest.approx(700e6, rel=1e-4)
    assert measure.swing(wave.time, wave.ph0) / VDD == pytest.approx(1.0 / 1.2, abs=1e-6)


def test_noise_adds_no_crossing():
    # 15 mV rms on a sine that moves only 11 mV a sample at the mid level
    noise = np.random.default_rng(1).normal(0, 0.015, TIME.shape)
    wave = run(0.6 + 0.5 * np.sin(2 * np.pi * 700e6 * TIME) + noise)
    assert measure.frequency(wave.time, wave.ph0, VDD) == pytest.approx(700e6, rel=3e-3)


def test_flat_waveform():
    wave = run(0.6 + 1e-4 * np.sin(2 * np.pi * 700e6 * TIME))
    assert measure.frequency(wave.time, wave.ph0, VDD) == 0
    assert measure.swing(wave.time, wave.ph0) / VDD < 2e-4


@pytest.mark.parametrize("period_ns, expected_mhz", [(15, 0), (12, 1e3 / 12)])
def test_whole_periods_after_settling(period_ns, expected_mhz):
    # crossings at 0.525, 15.525, 30.525 ns (one period after 4 ns) or 0.42, 12.42, 24.42, 36.42 ns (two)
    wave = run(trapezoid(1e9 / period_ns))
    assert measure.frequency(wave.time, wave.ph0, VDD) / 1e6 == pytest.approx(expected_mhz, rel=1e-6)


def test_crossings_at_one_repeated_instant_are_no_whole_period():
    # read admits a time stamp that repeats, and three crossings at one instant span no time
    time = np.array([0.0, 5e-9, 5e-9, 5e-9, 5e-9, 5e-9, 5e-9, 5e-9, 6e-9])
    ph0 = np.array([0.0, 0.0, VDD, 0.0, VDD, 0.0, VDD, 0.0, 0.0])
    assert measure.edges(time, ph0, VDD).tolist() == [5e-9, 5e-9, 5e-9]
    assert len(measure.whole_periods(time, ph0, VDD)) == 0
    assert measure.frequency(time, ph0, VDD) == 0


def test_current_sign_and_window():
    early = np.where(TIME < 4e-9, -1e-3, -0.25e-3)
    assert measure.supply_current(TIME, early, trapezoid(700e6), VDD) * 1e3 == pytest.approx(0.25, rel=1e-9)

    halves = np.where(TIME < 20e-9, -1e-3, -0.3e-3)
    assert measure.supply_current(TIME, halves, np.full_like(TIME, 0.6), VDD) * 1e3 == pytest.approx(0.3, rel=1e-9)


@pytest.mark.parametrize("start_s", [0.0, 10e-9])
def test_swing_is_that_of_the_last_half(start_s):
    # 1.0 V of swing up to the middle of the run, then 0.6 V
    time = TIME + start_s
    middle = start_s + TIME[-1] / 2
    wide, narrow = trapezoid(700e6), trapezoid(700e6, low=0.3, high=0.9)
    voltage = np.where(time < middle, wide, narrow)
    assert measure.levels(time, voltage) == pytest.approx((0.9, 0.3), abs=1e-9)
    assert measure.swing(time, voltage) == pytest.approx(0.6, abs=1e-9)


@pytest.mark.parametrize("offset, expected", [(-1, 0.0), (0, 0.5), (1, 0.5)])
def test_last_half_starts_at_the_middle_sample(offset, expected):
    # one sample of 0.5 V above a flat 0.3 V, just before, at or just after 20 ns
    voltage = np.full_like(TIME, 0.3)
    voltage[len(TIME) // 2 + offset] = 0.8
    assert TIME[len(TIME) // 2] == pytest.approx(20e-9, abs=1e-18)
    assert measure.swing(TIME, voltage) == pytest.approx(expected, abs=1e-12)


def test_real_tt_point():
    # schematic run at tt, vin 0.9 V, every 20th row of tune_3
    wave = measure.read(FIXTURES / "ring3_tt_tune_3")
    assert measure.frequency(wave.time, wave.ph0, VDD) / 1e6 == pytest.approx(729.7, rel=2e-3)
    assert measure.swing(wave.time, wave.ph0) / VDD == pytest.approx(0.893, abs=0.005)
    assert measure.supply_current(wave.time, wave.current, wave.ph0, VDD) * 1e3 == pytest.approx(0.1082, rel=5e-3)


def test_period_swing_of_a_steady_ring():
    wave = run(trapezoid(700e6))
    assert measure.period_swing(wave.time, wave.ph0, VDD) == pytest.approx(1.0, abs=1e-9)


@pytest.mark.parametrize("start_s, expected", [(10e-9, 0.7), (30e-9, 0.7), (0.0, 1.0)])
def test_period_swing_is_that_of_the_weakest_period(start_s, expected):
    # a weak period before 4 ns lies outside the window, and the last half swings 1.0 V in every case
    wave = run(dented(0.8, start_s))
    assert measure.period_swing(wave.time, wave.ph0, VDD) == pytest.approx(expected, abs=1e-9)
    assert measure.swing(wave.time, wave.ph0) == pytest.approx(1.0, abs=1e-9)


@pytest.mark.parametrize("ph0", [0.6 + 1e-4 * np.sin(2 * np.pi * 700e6 * TIME), trapezoid(1e9 / 15)],
                         ids=["flat", "one period"])
def test_period_swing_of_a_stopped_ring_is_zero(ph0):
    wave = run(ph0)
    assert measure.frequency(wave.time, wave.ph0, VDD) == 0
    assert measure.period_swing(wave.time, wave.ph0, VDD) == 0


def test_real_tt_period_swing():
    # rising crossings of the mid level after 4 ns found here without hysteresis, then the peak-to-peak between two
    wave = measure.read(FIXTURES / "ring3_tt_tune_3")
    time, ph0 = wave.time, wave.ph0
    late = ph0[time >= time[-1] / 2]
    level = (late.max() + late.min()) / 2
    rising = np.flatnonzero((ph0[:-1] < level) & (ph0[1:] >= level)) + 1
    rising = rising[time[rising] >= 4e-9]
    least = min(np.ptp(ph0[start:stop]) for start, stop in zip(rising[:-1], rising[1:]))
    assert len(rising) == len(measure.whole_periods(time, ph0, VDD)) == 26
    assert measure.period_swing(time, ph0, VDD) == pytest.approx(least, abs=1e-9)
    assert 0.88 < least / VDD < measure.swing(time, ph0) / VDD


# tuning figures

@pytest.mark.parametrize("bump, expected_pct", [(51, 5.1), (49, 4.9)])
def test_best_fit_line(bump, expected_pct):
    # bump at the centre of 100 to 900 MHz: slope unchanged, intercept up by bump / 5, worst deviation 0.8 bump
    vin = np.array([0.7, 0.8, 0.9, 1.0, 1.1])
    f = 500 + 2000 * (vin - 0.9) + np.array([0, 0, bump, 0, 0])
    kvco, lin_err = measure.best_fit(vin, f)
    assert kvco == pytest.approx(2000, rel=1e-9)
    assert lin_err == pytest.approx(expected_pct, rel=1e-9)
    assert (lin_err > 5) == (bump > 50)


@pytest.mark.parametrize("weak", [0, 6])
def test_least_swing_in_either_order(weak):
    runs = [run(trapezoid(700e6, low=0.3 if k == weak else 0.1), vin=vin) for k, vin in enumerate(SPAN)]
    figures = measure.tune_figures(runs, VDD)
    assert figures["swing_frac"] == pytest.approx(0.8 / 1.2, abs=1e-6)
    assert figures[f"swing_frac_{weak}"] == figures["swing_frac"]


@pytest.mark.parametrize("weak", ["ph1", "ph2"])
def test_least_phase_swing_in_either_order(weak):
    # one phase of the mid point holds 0.1 V higher than the others at the bottom
    runs = [run(trapezoid(700e6), vin=vin) for vin in SPAN]
    runs[3] = run(trapezoid(700e6), vin=SPAN[3], **{weak: trapezoid(700e6, low=0.2)})
    figures = measure.tune_figures(runs, VDD)
    assert figures["swing_frac"] == figures["swing_frac_3"] == pytest.approx(0.9 / 1.2, abs=1e-6)
    assert figures[f"swing_frac_{weak}"] == pytest.approx(0.9 / 1.2, abs=1e-6)
    assert figures["swing_frac_ph0"] == pytest.approx(1.0 / 1.2, abs=1e-6)
    assert figures["period_swing_frac"] == pytest.approx(0.9 / 1.2, abs=1e-6)


def test_least_swing_needs_every_phase():
    alone = measure.Waveform(TIME, np.full_like(TIME, 0.9), trapezoid(700e6), np.full_like(TIME, -1e-4))
    with pytest.raises(measure.MeasureError, match="all three phases"):
        measure.least_swing(alone)
    with pytest.raises(measure.MeasureError, match="all three phases"):
        measure.tune_figures([alone] * 3, VDD)
    with pytest.raises(measure.MeasureError, match="all three phases"):
        measure.startup_figures([alone] * 3, VDD)


@pytest.mark.parametrize("peaks", [(0.8, 0.9), (0.9, 0.8)])
def test_least_period_swing_in_either_order(peaks):
    runs = [run(dented(peak), vin=vin) for peak, vin in zip((peaks[0], 1.2, peaks[1]), (0.8, 0.9, 1.0))]
    figures = measure.tune_figures(runs, VDD)
    assert figures["period_swing_frac"] == pytest.approx(0.7 / 1.2, abs=1e-9)
    assert figures["swing_frac"] == pytest.approx(1.0 / 1.2, abs=1e-9)


# start-up figures

@pytest.mark.parametrize("starts_ns", [(5, 2, 3), (2, 3, 5)])
def test_latest_start_in_either_order(starts_ns):
    runs = [run(trapezoid(700e6, start_s=start * 1e-9)) for start in starts_ns]
    figures = measure.startup_figures(runs, VDD)
    assert figures["time_ns"] == pytest.approx(5 + 0.035 * 1e3 / 700, abs=1e-3)
    assert figures["swing_frac"] == pytest.approx(1.0 / 1.2, abs=1e-6)


def test_start_needs_ninety_percent_of_final_swing():
    # half amplitude for three periods from 2 ns, then full, so the first full period starts at 2 ns + 3.035 T
    period = 1 / 700e6
    scale = np.where(TIME < 2e-9 + 3 * period, 0.5, 1.0)
    wave = run(0.6 + scale * (trapezoid(700e6, start_s=2e-9) - 0.6))
    assert measure.start_time(wave.time, wave.ph0, VDD) == pytest.approx(2e-9 + 3.035 * period, abs=1e-12)


def test_startup_swing_exactly_at_the_reach_counts_as_started():
    # a sample at each corner: the first period swings 0.9 V, every later one the final 1 V
    time = np.arange(41) * 0.5e-9
    ph0 = np.tile([0.0, 1.0], 21)[:41]
    ph0[1] = 0.9
    assert measure.START_REACH * measure.swing(time, ph0) == 0.9
    assert measure.start_time(time, ph0, VDD) == pytest.approx(0.5e-9 * 0.5 / 0.9, abs=1e-15)


def test_stopped_run_has_no_start_time():
    runs = [run(trapezoid(700e6)), run(np.full_like(TIME, 0.55)), run(trapezoid(700e6))]
    figures = measure.startup_figures(runs, VDD)
    assert "time_ns" not in figures
    assert figures["swing_frac"] == 0


# post scripts

def test_tune_script_prints_figures(tune_folder):
    done, figures = post("tune", tune_folder)
    assert done.returncode == 0, done.stderr
    assert (figures["vin_lo_v"], figures["vin_hi_v"]) == (0.75, 1.05)
    assert figures["span_mv"] == pytest.approx(300, rel=1e-6)
    assert figures["f0_mhz"] == pytest.approx(700, rel=1e-4)
    assert figures["f_mhz_6"] == pytest.approx(1000, rel=1e-4)
    assert figures["kvco_mhz_per_v"] == pytest.approx(2000, rel=1e-4)
    assert figures["lin_err_pct"] < 0.1
    assert figures["swing_frac"] == pytest.approx(1.0 / 1.2, abs=1e-5)
    assert figures["period_swing_frac"] == pytest.approx(1.0 / 1.2, abs=1e-5)
    assert figures["idd_ma"] == pytest.approx(0.1, rel=1e-6)
    assert "nan" not in done.stdout


def test_tune_script_with_stopped_point(tune_copy):
    write(tune_copy / "tune_2", run(np.full_like(TIME, 0.05), vin=SPAN[2]))
    done, figures = post("tune", tune_copy)
    assert done.returncode == 0, done.stderr
    assert "f_mhz_2 = 0\n" in done.stdout
    assert figures["swing_frac"] == 0
    assert figures["period_swing_frac"] == 0
    assert "kvco_mhz_per_v" not in figures and "lin_err_pct" not in figures


@pytest.mark.parametrize("damage", ["missing", "garbled"])
def test_tune_script_prints_no_period_swing_from_a_bad_file(tune_copy, damage):
    path = tune_copy / "tune_4"
    if damage == "missing":
        path.unlink()
    else:
        path.write_text(path.read_text().replace("e-09", "e-0x", 1))
    done, _ = post("tune", tune_copy)
    assert done.returncode != 0
    assert "period_swing_frac" not in done.stdout
    assert "tune_4" in done.stderr


@pytest.mark.parametrize("damage", ["missing last", "missing middle", "garbled", "empty", "header only",
                                    "no count", "garbled count", "extra run"])
def test_tune_script_refuses_bad_files(tune_copy, damage):
    if damage == "missing last":
        (tune_copy / "tune_6").unlink()
    elif damage == "missing middle":
        (tune_copy / "tune_3").unlink()
    elif damage == "garbled":
        lines = (tune_copy / "tune_4").read_text().splitlines()
        lines[500] = lines[500].replace(lines[500].split()[2], "0.4x5")
        (tune_copy / "tune_4").write_text("\n".join(lines) + "\n")
    elif damage == "empty":
        (tune_copy / "tune_1").write_text("")
    elif damage == "header only":
        (tune_copy / "tune_5").write_text(" ".join(measure.PHASE_COLUMNS) + "\n")
    elif damage == "no count":
        (tune_copy / "tune_points").unlink()
    elif damage == "garbled count":
        (tune_copy / "tune_points").write_text("seven\n")
    else:
        shutil.copy(tune_copy / "tune_6", tune_copy / "tune_7")
    done, _ = post("tune", tune_copy)
    assert done.returncode != 0
    assert done.stdout == ""
    assert "tune_" in done.stderr


@pytest.mark.parametrize("folder, vdd", [(None, "1.2"), ("tune", None), ("tune", "1.2 V"), ("nowhere", "1.2")])
def test_scripts_refuse_bad_environment(tune_folder, tmp_path, folder, vdd):
    where = {None: None, "tune": tune_folder, "nowhere": tmp_path / "nowhere"}[folder]
    for script in ("tune", "startup"):
        done, _ = post(script, where, vdd)
        assert done.returncode != 0
        assert "SIGNOFF_" in done.stderr


def test_startup_script(tmp_path):
    for k, start in enumerate((2e-9, 6e-9, 3e-9)):
        write(tmp_path / f"startup_{k}", run(trapezoid(700e6, start_s=start, high=1.0 + 0.05 * k)))
    done, figures = post("startup", tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures["swing_frac"] == pytest.approx(0.9 / 1.2, abs=1e-6)
    assert figures["swing_frac_2"] == pytest.approx(1.0 / 1.2, abs=1e-6)
    assert figures["time_ns"] == pytest.approx(6 + 0.035 * 1e3 / 700, abs=1e-3)

    (tmp_path / "startup_2").unlink()
    done, _ = post("startup", tmp_path)
    assert done.returncode != 0 and "startup_2" in done.stderr


@pytest.mark.parametrize("weak", ["ph1", "ph2"])
def test_startup_script_takes_the_least_phase(tmp_path, weak):
    for k in range(3):
        weaker = {weak: trapezoid(700e6, high=0.8)} if k == 1 else {}
        write(tmp_path / f"startup_{k}", run(trapezoid(700e6), **weaker))
    done, figures = post("startup", tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures["swing_frac"] == figures["swing_frac_1"] == pytest.approx(0.7 / 1.2, abs=1e-6)
    assert figures[f"swing_frac_{weak}"] == pytest.approx(0.7 / 1.2, abs=1e-6)
    assert figures["swing_frac_0"] == pytest.approx(1.0 / 1.2, abs=1e-6)


@pytest.mark.parametrize("script", ["tune", "startup"])
def test_scripts_refuse_a_run_of_ph0_alone(tune_copy, tmp_path, script):
    folder = tune_copy if script == "tune" else tmp_path
    for k in range(7 if script == "tune" else 3):
        write(folder / f"{script}_{k}", run(trapezoid(700e6), vin=SPAN[k]), measure.COLUMNS)
    done, _ = post(script, folder)
    assert done.returncode != 0
    assert done.stdout == ""
    assert "v(ph1) v(ph2)" in done.stderr


# aggressor figures

def with_supply(vin, supply):
    return measure.Waveform(TIME, np.full_like(TIME, vin), trapezoid(400e6 + 2000e6 * (vin - 0.75)),
                            np.full_like(TIME, -1e-4), np.full_like(TIME, supply))


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 0, 1)])
def test_supply_drop_is_that_of_the_mid_input(order):
    # drops of 3, 2 and 1 mV at 0.75, 0.9 and 1.05 V
    inputs = [(0.75, 0.9, 1.05)[k] for k in order]
    drops_mv = [(3.0, 2.0, 1.0)[k] for k in order]
    idle = [with_supply(vin, VDD) for vin in inputs]
    toggling = [with_supply(vin, VDD - drop / 1e3) for vin, drop in zip(inputs, drops_mv)]
    figures = measure.aggressor_figures(inputs, idle, toggling, VDD)
    assert figures["drop_mv"] == pytest.approx(2.0, abs=1e-9)
