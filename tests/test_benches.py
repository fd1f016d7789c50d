import re

import numpy as np
import pytest

from sesringsizer import devices, measure
from sesringsizer.design import ROOT
from test_measure import TIME, post, run, trapezoid, write

VDD = 1.2
LO, MID, HI = 0.75, 0.9, 1.05


def shared(ph0, vin, supply):
    return measure.Waveform(TIME, np.full_like(TIME, vin), ph0, np.full_like(TIME, -1e-4), supply)


def write_shared(path, wave):
    table = np.column_stack([wave.time, wave.vin, wave.ph0, wave.current, wave.supply])
    np.savetxt(path, table, fmt="% .10e", header=" ".join(measure.SHARED_COLUMNS), comments=" ")


# push: runs 0 to 5 step the supply at mid, lo and hi, runs 6 and 7 hold it at vdd at lo and hi

PUSH_PLAN = [(MID, 1.14), (MID, 1.26), (LO, 1.14), (LO, 1.26), (HI, 1.14), (HI, 1.26), (LO, 1.2), (HI, 1.2)]


def push_frequency(vin, supply):
    # 2000 MHz/V over the input, and -250, -100 and -400 MHz/V over the supply at mid, lo and hi
    slope = {MID: -250e6, LO: -100e6, HI: -400e6}[vin]
    return 400e6 + 2000e6 * (vin - LO) + slope * (supply - VDD)


def push_runs(plan):
    return [run(trapezoid(push_frequency(vin, supply)), vin=vin) for vin, supply in plan]


def test_push_figures_by_hand():
    figures = measure.push_figures(PUSH_PLAN, push_runs(PUSH_PLAN), VDD)
    assert figures["kvco_mhz_per_v"] == pytest.approx(2000, rel=2e-3)
    assert figures["dfdvdd_mhz_per_v"] == pytest.approx(-250, rel=0.02)
    assert figures["ratio"] == pytest.approx(0.125, rel=0.02)
    assert figures["dfdvdd_lo_mhz_per_v"] == pytest.approx(-100, rel=0.05)
    assert figures["ratio_hi"] == pytest.approx(0.2, rel=0.02)


def test_push_does_not_depend_on_the_order_of_the_runs():
    shuffled = [PUSH_PLAN[k] for k in (7, 5, 3, 1, 0, 2, 4, 6)]
    forward = measure.push_figures(PUSH_PLAN, push_runs(PUSH_PLAN), VDD)
    backward = measure.push_figures(shuffled, push_runs(shuffled), VDD)
    for name in ("kvco_mhz_per_v", "dfdvdd_mhz_per_v", "ratio", "ratio_lo", "ratio_hi"):
        assert backward[name] == pytest.approx(forward[name], rel=1e-9)


def test_push_with_a_stalled_run_leaves_its_figures_out():
    runs = push_runs(PUSH_PLAN)
    runs[1] = run(np.full_like(TIME, 0.6), vin=MID)
    figures = measure.push_figures(PUSH_PLAN, runs, VDD)
    assert figures["f_mhz_1"] == 0
    assert "ratio" not in figures and "dfdvdd_mhz_per_v" not in figures
    assert "ratio_lo" in figures and "kvco_mhz_per_v" in figures
    runs[6] = run(np.full_like(TIME, 0.6), vin=LO)
    assert "kvco_mhz_per_v" not in measure.push_figures(PUSH_PLAN, runs, VDD)


def test_push_plan_that_does_not_step_the_supply_fails():
    plan = list(PUSH_PLAN)
    plan[1] = (MID, 1.14)
    with pytest.raises(measure.MeasureError, match="do not step the supply"):
        measure.push_figures(plan, push_runs(plan), VDD)


def test_push_script(tmp_path):
    for k, wave in enumerate(push_runs(PUSH_PLAN)):
        write(tmp_path / f"push_{k}", wave, measure.COLUMNS)
    (tmp_path / "push_runs").write_text("".join(f"{k} {vin} {supply}\n" for k, (vin, supply) in enumerate(PUSH_PLAN)))
    done, figures = post("push", tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures["ratio"] == pytest.approx(0.125, rel=0.02)
    (tmp_path / "push_runs").write_text("0 0.9\n")
    done, _ = post("push", tmp_path)
    assert done.returncode == 1 and "push_runs line 1" in done.stderr
    (tmp_path / "push_runs").unlink()
    done, _ = post("push", tmp_path)
    assert done.returncode == 1 and "push_runs is missing" in done.stderr


def test_plan_files_that_cannot_be_read_fail(tmp_path):
    path = tmp_path / "agg_runs"
    path.write_text("0 0.75\n2 0.9\n")
    with pytest.raises(measure.MeasureError, match="expected run 1"):
        measure.read_plan(tmp_path, "agg", 2, values=1)
    path.write_text("0 0.75\n1 low\n")
    with pytest.raises(measure.MeasureError, match="line 2"):
        measure.read_plan(tmp_path, "agg", 2, values=1)
    path.write_text("0 0.75\n")
    with pytest.raises(measure.MeasureError, match="describes 1 runs"):
        measure.read_plan(tmp_path, "agg", 2, values=1)


# aggressor: idle at 400 MHz + 2000 MHz/V, the toggling chain shifts each input by its own amount

AGG_INPUTS = [LO, MID, HI, 0.8, 1.0]


def aggressor_runs(inputs, shifts, ripples):
    idle, toggling = [], []
    for vin, shift, ripple in zip(inputs, shifts, ripples):
        f = 400e6 + 2000e6 * (vin - LO)
        idle.append(shared(trapezoid(f), vin, np.full_like(TIME, 1.199)))
        wobble = 1.196 + ripple / 2 * np.sin(2 * np.pi * 500e6 * TIME)
        toggling.append(shared(trapezoid(f + shift), vin, wobble))
    return idle, toggling


def test_aggressor_error_by_hand():
    # 1 MHz over 2000 MHz/V is 0.5 mV; the supply drops by 3 mV
    idle, toggling = aggressor_runs(AGG_INPUTS, [1e6, 0.2e6, 0.4e6, 0.6e6, 0.8e6], [0.004] * 5)
    figures = measure.aggressor_figures(AGG_INPUTS, idle, toggling, VDD)
    assert figures["error_mv_0"] == pytest.approx(0.5, rel=0.05)
    assert figures["kvco_mhz_per_v_1"] == pytest.approx(2000, rel=0.01)
    assert figures["error_mv"] == pytest.approx(0.5, rel=0.05)
    assert figures["drop_mv"] == pytest.approx(3.0, abs=0.1)
    assert figures["ripple_mv"] == pytest.approx(4.0, rel=0.01)


@pytest.mark.parametrize("shifts, greatest", [([1e6, 0.2e6, 0.2e6, 0.2e6, 2e6], 4), ([2e6, 0.2e6, 0.2e6, 0.2e6, 1e6], 0)])
def test_aggressor_greatest_error_in_either_order(shifts, greatest):
    idle, toggling = aggressor_runs(AGG_INPUTS, shifts, [0.004] * 5)
    figures = measure.aggressor_figures(AGG_INPUTS, idle, toggling, VDD)
    assert figures["error_mv"] == pytest.approx(figures[f"error_mv_{greatest}"])
    assert figures["error_mv"] == pytest.approx(1.0, rel=0.05)


@pytest.mark.parametrize("ripples, greatest", [([0.004, 0.002, 0.002, 0.002, 0.006], 0.006), ([0.006, 0.002, 0.002, 0.002, 0.004], 0.006)])
def test_aggressor_greatest_ripple_in_either_order(ripples, greatest):
    idle, toggling = aggressor_runs(AGG_INPUTS, [0.2e6] * 5, ripples)
    assert measure.aggressor_figures(AGG_INPUTS, idle, toggling, VDD)["ripple_mv"] == pytest.approx(1e3 * greatest,
                                                                                                        rel=0.01)


def test_aggressor_with_an_input_at_a_span_end_twice():
    # fagg outside the tuning range puts an extra input on vin_lo
    inputs = [LO, MID, HI, LO, 1.0]
    idle, toggling = aggressor_runs(inputs, [0.2e6] * 5, [0.004] * 5)
    figures = measure.aggressor_figures(inputs, idle, toggling, VDD)
    assert figures["kvco_mhz_per_v_3"] == pytest.approx(2000, rel=0.01)
    assert "error_mv" in figures


def test_aggressor_with_a_stalled_ring_leaves_the_error_out():
    idle, toggling = aggressor_runs(AGG_INPUTS, [0.2e6] * 5, [0.004] * 5)
    toggling[2] = shared(np.full_like(TIME, 0.6), HI, np.full_like(TIME, 1.19))
    figures = measure.aggressor_figures(AGG_INPUTS, idle, toggling, VDD)
    assert figures["f_on_mhz_2"] == 0 and "error_mv_2" not in figures and "error_mv" not in figures


def test_aggressor_without_the_supply_fails():
    idle, toggling = aggressor_runs(AGG_INPUTS, [0.2e6] * 5, [0.004] * 5)
    idle[0] = run(trapezoid(400e6), vin=LO)
    with pytest.raises(measure.MeasureError, match="v\\(vddr\\)"):
        measure.aggressor_figures(AGG_INPUTS, idle, toggling, VDD)


def test_aggressor_script(tmp_path):
    idle, toggling = aggressor_runs(AGG_INPUTS, [1e6, 0.2e6, 0.4e6, 0.6e6, 0.8e6], [0.004] * 5)
    for k in range(5):
        write_shared(tmp_path / f"agg_off_{k}", idle[k])
        write_shared(tmp_path / f"agg_on_{k}", toggling[k])
    (tmp_path / "agg_runs").write_text("".join(f"{k} {vin}\n" for k, vin in enumerate(AGG_INPUTS)))
    done, figures = post("aggressor", tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures["error_mv"] == pytest.approx(0.5, rel=0.05)
    write(tmp_path / "agg_on_3", run(trapezoid(500e6), vin=0.8), measure.COLUMNS)
    done, _ = post("aggressor", tmp_path)
    assert done.returncode == 1 and "agg_on_3 has columns" in done.stderr


def test_paired_frequencies_use_the_same_number_of_periods():
    # 30 periods fit from 4 ns at 1 GHz but only 10 at 300 MHz, so both use 10
    fast, slow = run(trapezoid(1e9)), run(trapezoid(300e6))
    f_fast, f_slow = measure.paired_frequencies(fast, slow, VDD)
    assert f_fast == pytest.approx(1e9, rel=1e-4) and f_slow == pytest.approx(300e6, rel=1e-4)
    assert measure.paired_frequencies(fast, run(np.full_like(TIME, 0.6)), VDD) == (0.0, 0.0)


# mc

def test_mc_figures_and_a_stalled_sample():
    assert measure.single_figures(run(trapezoid(600e6)), VDD)["f0_mhz"] == pytest.approx(600, rel=1e-4)
    stalled = measure.single_figures(run(np.full_like(TIME, 0.6)), VDD)
    assert stalled["f0_mhz"] == 0 and stalled["swing_frac"] == pytest.approx(0)


def test_mc_script_without_its_waveform_fails(tmp_path):
    done, _ = post("mc", tmp_path)
    assert done.returncode == 1 and "mc_0 is missing" in done.stderr


# jitter

def jittery(deviation_s, periods=220, period_s=1e-9):
    # periods alternate between T + d and T - d; crossing to crossing this is +-0.93 d
    step = 1e-12
    time = np.arange(0, (periods + 6) * period_s, step)
    lengths = period_s + deviation_s * np.where(np.arange(periods + 10) % 2, -1, 1)
    starts = np.concatenate(([0.0], np.cumsum(lengths)))
    cycle = np.searchsorted(starts, time, side="right") - 1
    fraction = (time - starts[cycle]) / lengths[cycle]
    phase = np.interp(fraction, [0, 0.07, 0.5, 0.57, 1], [0.1, 1.1, 1.1, 0.1, 0.1])
    return measure.Waveform(time, np.full_like(time, MID), phase, np.full_like(time, -1e-4))


def test_period_jitter_by_hand():
    figures = measure.jitter_figures(jittery(1e-12), (0.45, 9e-24, 4.7e-7), VDD)
    assert figures["period_jitter_ps"] == pytest.approx(0.93, rel=0.02)
    assert measure.jitter_figures(jittery(0.0), (0.45, 9e-24, 4.7e-7), VDD)["period_jitter_ps"] < 1e-3


def test_period_jitter_needs_200_periods():
    assert "period_jitter_ps" in measure.jitter_figures(jittery(1e-12, periods=200), (0.45, 9e-24, 4.7e-7), VDD)
    short = measure.jitter_figures(jittery(1e-12, periods=195), (0.45, 9e-24, 4.7e-7), VDD)
    assert "period_jitter_ps" not in short and short["periods"] < 200


def test_stalled_ring_has_no_jitter():
    figures = measure.jitter_figures(run(np.full_like(TIME, 0.6)), (0.45, 9e-24, 4.7e-7), VDD)
    assert figures["f_mhz"] == 0 and "period_jitter_ps" not in figures


@pytest.mark.parametrize("text", ["", "0.45\n9e-24\n", "0.45\nnoisy 4.7e-7\n", "0.45\n-9e-24 4.7e-7\n"])
def test_noise_files_that_cannot_be_read_fail(tmp_path, text):
    (tmp_path / "jitter_noise").write_text(text)
    with pytest.raises(measure.MeasureError, match="jitter_noise"):
        measure.read_noise(tmp_path)


def test_trnoise_conversion_against_noise_analysis(tmp_path):
    # the conversion lines of the jitter deck drive a trnoise source into 10 kohm and 10 fF, whose rms must match
    # the integrated .noise of the same resistor (kT/C) within 10 %
    bench = (ROOT / "benches/jitter.sp").read_text()
    conversion = re.findall(r"(?m)^let (?:step|amplitude) = .*$", bench)
    assert len(conversion) == 2, "the jitter deck lost its conversion lines"
    deck = "\n".join(["* trnoise against .noise on a resistor and capacitor", ".param amplitude=0", ".param nstep=1p",
                      ".csparam noise_step={nstep}", "vdummy x 0 dc 0 ac 1", "rdummy x 0 1k", "r1 out 0 10k",
                      "c1 out 0 10f", "inoise 0 out dc 0 trnoise({amplitude} {nstep} 0 0)", ".control",
                      "noise v(out) vdummy dec 1 1meg 1meg", "setplot noise1",
                      "let density = onoise_spectrum * onoise_spectrum / 1e8", *conversion,
                      "echo \"$&amplitude\" > rc_noise", "alterparam amplitude = $&amplitude", "reset",
                      "noise v(out) vdummy dec 20 1k 1t", "let total = onoise_total", "echo \"$&total\" >> rc_noise",
                      "reset", "tran 1p 200n", "meas tran vrms rms v(out) from=5n to=200n",
                      "echo \"$&vrms\" >> rc_noise", ".endc", ".end", ""])
    devices.find_ngspice()
    devices.simulate(tmp_path, deck)
    amplitude, total, transient = (float(word) for word in (tmp_path / "rc_noise").read_text().split())
    # 4kT/R over twice the 1 ps step, and kT/C
    assert amplitude == pytest.approx(np.sqrt(4 * 1.380649e-23 * 300.15 / 1e4 / 2e-12), rel=0.02)
    assert total == pytest.approx(np.sqrt(1.380649e-23 * 300.15 / 1e-14), rel=0.02)
    assert transient == pytest.approx(total, rel=0.10)


def test_jitter_script(tmp_path):
    wave = jittery(1e-12)
    np.savetxt(tmp_path / "jitter_0", np.column_stack([wave.time, wave.vin, wave.ph0, wave.current]), fmt="% .10e",
               header=" ".join(measure.COLUMNS), comments=" ")
    (tmp_path / "jitter_noise").write_text("0.45\n9e-24 4.7e-7\n")
    done, figures = post("jitter", tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures["period_jitter_ps"] == pytest.approx(0.93, rel=0.02)
    (tmp_path / "jitter_noise").unlink()
    done, _ = post("jitter", tmp_path)
    assert done.returncode == 1 and "jitter_noise is missing" in done.stderr
