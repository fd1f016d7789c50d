import math
import re

import numpy as np
import pytest

from sesringsizer import devices, measure, record_files, vga_measure
from sesringsizer.design import ROOT
from sesringsizer.measure import MeasureError
from sesringsizer.views import record

FIXTURES = ROOT / "tests/fixtures/vga_tt"
TT = next(corner for corner in devices.lock_corners(ROOT / "signoff/vga.limits.toml") if corner.name == "tt")
GAIN_TOLERANCE_DB = 1.0
NOISE_BAND = (1.0, 1.6)
SYSTEM_POINT_FRACTION = 0.05
SYSTEM_LIN_ERR_POINTS = 1.5


def transient(tag):
    run = vga_measure.read_table(FIXTURES / f"thd_{tag}_0", vga_measure.TRANSIENT_COLUMNS)
    return run["v(outp)"] - run["v(outn)"], run["v(inp)"] - run["v(inn)"]


def transient_gain_db(output, drive):
    return 20 * math.log10(np.ptp(output) / np.ptp(drive))


def in_phase(output, drive):
    return float(np.dot(output - output.mean(), drive - drive.mean())) > 0


def gains_agree(ac_db, output, drive):
    return in_phase(output, drive) and abs(ac_db - transient_gain_db(output, drive)) <= GAIN_TOLERANCE_DB


def noise_in_band(measured, hand):
    return NOISE_BAND[0] <= measured / hand <= NOISE_BAND[1]


def ring_mid_input(path=ROOT / "benches/ring3_span.inc"):
    found = dict(re.findall(r"\b(vin_lo|vin_hi)\s*=\s*([-+.\deE]+)", path.read_text()))
    if set(found) != {"vin_lo", "vin_hi"}:
        raise ValueError(f"{path} does not set vin_lo and vin_hi")
    return (float(found["vin_lo"]) + float(found["vin_hi"])) / 2


def tuning_curve(path=ROOT / "runs/tuning_ring3.csv", corner="tt"):
    numbers = ("point", "vin_v", "f_mhz", "swing_frac", "idd_ma", "high_v", "low_v")
    rows = sorted((row for row in record_files.read_rows(path, record.TUNING_COLUMNS, numbers)
                   if row["corner"] == corner), key=lambda row: row["vin_v"])
    if len(rows) < 2:
        raise ValueError(f"{path} holds fewer than two {corner} points")
    return np.array([row["vin_v"] for row in rows]), np.array([row["f_mhz"] for row in rows])


def predicted_difference(vod, curve, vcm):
    """f(P) - f(N) in MHz with the ring inputs at vcm +- vod/2, by linear interpolation of the tuning curve."""
    vin, f_mhz = curve
    positive, negative = vcm + vod / 2, vcm - vod / 2
    if min(negative.min(), positive.min()) < vin[0] or max(negative.max(), positive.max()) > vin[-1]:
        raise ValueError("a ring input lies outside the recorded tuning curve")
    return np.interp(positive, vin, f_mhz) - np.interp(negative, vin, f_mhz)


@pytest.fixture(scope="module")
def system():
    runs = vga_measure.read_system(FIXTURES)
    figures = vga_measure.system_figures(runs, TT.vdd)
    points = {}
    for tag in vga_measure.TAGS:
        vid = [measure.time_mean(run["time"], run["v(inp)"] - run["v(inn)"], (run["time"][0] + run["time"][-1]) / 2,
                                 run["time"][-1]) for run in runs[tag]]
        vod = np.array([figures[f"vod_mv_{tag}_{k}"] / 1e3 for k in range(vga_measure.SYSTEM_POINTS)])
        df = np.array([figures[f"df_mhz_{tag}_{k}"] for k in range(vga_measure.SYSTEM_POINTS)])
        points[tag] = {"vid": np.array(vid), "vod": vod, "df": df, "lin_err": figures[f"lin_err_pct_{tag}"]}
    return points


def point_deviation(predicted, measured):
    """Largest |predicted - measured| over the points, in fractions of the measured range."""
    return np.abs(predicted - measured).max() / np.ptp(measured)


# AC gain against the transient gain of the first THD iteration

@pytest.mark.parametrize("tag, row", [("lo", 0), ("hi", -1)])
def test_ac_gain_against_transient_gain(tag, row):
    # measured 7.788 dB (AC) against 7.808 dB (transient) at the least control, 27.129 against 26.695 at the greatest
    ac_db = vga_measure.read_points(FIXTURES)[row, 2]
    output, drive = transient(tag)
    assert in_phase(output, drive)
    assert ac_db == pytest.approx(transient_gain_db(output, drive), abs=GAIN_TOLERANCE_DB)


@pytest.mark.parametrize("tag, row", [("lo", 0), ("hi", -1)])
def test_gain_check_catches_a_factor_of_two_and_a_swapped_sense(tag, row):
    ac_db = vga_measure.read_points(FIXTURES)[row, 2]
    output, drive = transient(tag)
    assert gains_agree(ac_db, output, drive)
    assert not gains_agree(ac_db, 2 * output, drive)
    assert not gains_agree(ac_db, output / 2, drive)
    assert not gains_agree(ac_db, -output, drive)


def test_gain_check_without_its_files_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        vga_measure.read_points(tmp_path)
    with pytest.raises(MeasureError, match="missing"):
        vga_measure.read_table(tmp_path / "thd_lo_0", vga_measure.TRANSIENT_COLUMNS)


# noise against the thermal channel noise of the pair and load

def test_noise_against_the_hand_figure():
    # measured 11.07 nV/rtHz against a hand figure of 7.81, a ratio of 1.42
    figures = vga_measure.noise_figures(vga_measure.read_spectrum(FIXTURES),
                                        vga_measure.read_operating_point(FIXTURES), TT.temp)
    assert noise_in_band(figures["vn_nv"], figures["vn_hand_nv"])


@pytest.mark.parametrize("measured_scale, hand_scale", [(2, 1), (0.5, 1), (1, 2), (1, 0.5)])
def test_noise_check_catches_a_factor_of_two(measured_scale, hand_scale):
    figures = vga_measure.noise_figures(vga_measure.read_spectrum(FIXTURES),
                                        vga_measure.read_operating_point(FIXTURES), TT.temp)
    assert not noise_in_band(measured_scale * figures["vn_nv"], hand_scale * figures["vn_hand_nv"])


def test_noise_check_without_its_operating_point_fails(tmp_path):
    (tmp_path / "noise_op").write_text("0.000714917 4.40917E-05\n")
    with pytest.raises(MeasureError, match="fields"):
        vga_measure.read_operating_point(tmp_path)
    with pytest.raises(MeasureError, match="missing"):
        vga_measure.read_spectrum(tmp_path)


# system deviation against ring3's recorded tuning curve

@pytest.mark.parametrize("tag", vga_measure.TAGS)
def test_system_difference_against_the_record(system, tag):
    # the largest miss is 3.9 % of the measured range at the least control and 0.6 % at the greatest
    point = system[tag]
    predicted = predicted_difference(point["vod"], tuning_curve(), ring_mid_input())
    assert point_deviation(predicted, point["df"]) <= SYSTEM_POINT_FRACTION


@pytest.mark.parametrize("tag", vga_measure.TAGS)
def test_system_lin_err_against_the_record(system, tag):
    # predicted 0.195 % against 0.317 % measured at the least control, 0.979 % against 0.897 % at the greatest
    point = system[tag]
    predicted = predicted_difference(point["vod"], tuning_curve(), ring_mid_input())
    _, lin_err = measure.best_fit(point["vid"], predicted)
    assert lin_err == pytest.approx(point["lin_err"], abs=SYSTEM_LIN_ERR_POINTS)


@pytest.mark.parametrize("tag", vga_measure.TAGS)
def test_system_check_catches_a_factor_of_two_and_a_swapped_sense(system, tag):
    point = system[tag]
    vin, f_mhz = tuning_curve()
    predicted = predicted_difference(point["vod"], (vin, f_mhz), ring_mid_input())
    assert point_deviation(predicted, point["df"]) <= SYSTEM_POINT_FRACTION
    for wrong in (2 * predicted, predicted / 2, -predicted,
                  predicted_difference(point["vod"], (vin, 2 * f_mhz), ring_mid_input())):
        assert point_deviation(wrong, point["df"]) > SYSTEM_POINT_FRACTION


def test_system_inputs_that_cannot_be_read_fail(tmp_path):
    span = tmp_path / "span.inc"
    span.write_text("* span\n.param vin_lo=0.695\n")
    with pytest.raises(ValueError, match="vin_lo and vin_hi"):
        ring_mid_input(span)
    with pytest.raises(record_files.RecordError, match="missing"):
        tuning_curve(tmp_path / "tuning_ring3.csv")
    with pytest.raises(ValueError, match="outside the recorded tuning curve"):
        predicted_difference(np.array([0.0, 0.4]), tuning_curve(), ring_mid_input())
    with pytest.raises(MeasureError):
        vga_measure.read_system(tmp_path)
