import math

import numpy as np
import pytest

from sesringsizer import adc, devices, startup, study
from sesringsizer.__main__ import main
from sesringsizer.design import ROOT, load

DESIGN = ROOT / "designs/ring3.toml"
LIMITS = ROOT / "signoff/ring3.limits.toml"
CASES = ROOT / "tests/cases"
HAND = startup.Fit(kn=200e-6, vtn=0.5, ln=0.1, kp=50e-6, vtp=0.4, lp=0.2)


def tt_fit():
    rows = devices.read_devices(ROOT / "runs/devices.csv")
    return startup.fits(rows, load(DESIGN))["tt"]


# closed forms against hand solutions

def test_tool_closed_form_by_hand():
    # 200 x 0.5^2 x (1 + 0.1 x 0.8) / (2 x 50 x 0.4 x (1.2 - 0.6)) = 54 / 24
    assert startup.tool_ratio(HAND, 1.0, 1.2) == pytest.approx(2.25)


def test_paper_closed_form_by_hand():
    # (200 / 50) x 0.5^2 / 0.8^2
    assert startup.paper_ratio(HAND, 1.0, 1.2) == pytest.approx(1.5625)


def test_tool_closed_form_is_the_top_of_the_band_equations():
    # at Vph,0 = VDD - |Vth,P| and Vph,1 = 0 both equations hold at the closed-form ratio
    ratio = startup.tool_ratio(HAND, 1.0, 1.2)
    assert startup.residuals(0.8, 0.0, ratio, HAND, 1.0, 1.2) == pytest.approx((0, 0), abs=1e-15)


def test_band_top_is_the_tool_closed_form():
    assert startup.band(HAND, 1.0, 1.2)[1] == pytest.approx(startup.tool_ratio(HAND, 1.0, 1.2), rel=1e-12)
    fit = tt_fit()
    assert startup.band(fit, 1.05, 1.2)[1] == pytest.approx(startup.tool_ratio(fit, 1.05, 1.2), rel=1e-12)


def test_rest_gain_by_hand():
    # rest at 0.3 V: NMOS in triode 200u x (0.5 x 0.3 - 0.045) x 1.03 = 21.63 uA, PMOS unit 0.5 x 50u x 0.25 x 1.18
    ratio, gain = startup.rest_gain(HAND, 1.0, 1.2, 0.3)
    assert ratio == pytest.approx(21.63 / 7.375, rel=1e-6)
    gm = ratio * 50e-6 * 0.5 * 1.18
    gds = ratio * 0.5 * 50e-6 * 0.25 * 0.2 + 200e-6 * (0.2 * 1.03 + 0.1 * 0.105)
    assert gain == pytest.approx(gm / gds, rel=1e-6)
    assert gain == pytest.approx(1.842, abs=0.001)


def test_gain_estimate_meets_its_target_gain():
    ratio = startup.gain_ratio(HAND, 1.0, 1.2)
    rests = np.linspace(0.001, 0.499, 2000)
    gains = {round(startup.rest_gain(HAND, 1.0, 1.2, rest)[0], 3): startup.rest_gain(HAND, 1.0, 1.2, rest)[1]
             for rest in rests}
    nearest = min(gains, key=lambda key: abs(key - ratio))
    assert gains[nearest] == pytest.approx(2.0, abs=0.01)
    # five cells need a cell gain of only 1/cos(pi/5) = 1.236, so less PMOS
    assert startup.gain_ratio(HAND, 1.0, 1.2, cells=5) < ratio


def test_nmos_conductance_against_a_difference():
    for vds in (0.2, 0.7):
        step = 1e-6
        by_difference = (startup.nmos_current(HAND, vds + step, 1.0) - startup.nmos_current(HAND, vds - step, 1.0)) / (2 * step)
        assert startup.nmos_conductance(HAND, vds, 1.0) == pytest.approx(float(by_difference), rel=1e-5)


# the band against a scan of the equations

@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_band_edges_against_a_scan(corner):
    design = load(DESIGN)
    x = design["span"]["vin_hi"]
    fit = startup.fits(devices.read_devices(ROOT / "runs/devices.csv"), design)[corner]
    low, high = startup.band(fit, x, 1.2)
    ratios = np.arange(1.5, 4.5, 0.002)
    assert ratios[0] < low and high < ratios[-1], "the scan does not reach past both edges of the band"
    inside = [ratio for ratio in ratios if any(ok for _, _, ok in startup.solve(ratio, fit, x, 1.2))]
    assert inside, "the scan found no consistent solution"
    assert min(inside) == pytest.approx(low, abs=0.004)
    assert max(inside) == pytest.approx(high, abs=0.004)
    assert all(low - 0.002 <= ratio <= high + 0.002 for ratio in inside)


def test_band_edges_of_the_hand_fit_against_a_scan():
    low, high = startup.band(HAND, 1.0, 1.2)
    ratios = np.arange(1.0, 3.0, 0.002)
    inside = [ratio for ratio in ratios if any(ok for _, _, ok in startup.solve(ratio, HAND, 1.0, 1.2))]
    assert min(inside) == pytest.approx(low, abs=0.004)
    assert max(inside) == pytest.approx(high, abs=0.004)


def test_solutions_inside_the_band_satisfy_both_equations():
    fit = tt_fit()
    low, high = startup.band(fit, 1.05, 1.2)
    for v0, v1, ok in startup.solve((low + high) / 2, fit, 1.05, 1.2):
        assert startup.residuals(v0, v1, (low + high) / 2, fit, 1.05, 1.2) == pytest.approx((0, 0), abs=1e-12)


@pytest.mark.parametrize("slack", [0.0, 1e-9])
def test_cell_0_saturated_from_its_edge(slack):
    # at an input of 1 V the drive is 0.5 V, and Vph,1 = 0 holds every other region
    edge = (1.0 - HAND.vtn) - slack
    assert startup.consistent(edge, 0.0, HAND, 1.0, 1.2, slack)
    assert not startup.consistent(np.nextafter(edge, 0.0), 0.0, HAND, 1.0, 1.2, slack)


def test_empty_band_fails():
    with pytest.raises(startup.StartupError, match="empty"):
        startup.band(HAND, 0.45, 1.2)
    # at 0.55 V the PMOS of cell 1 is off before the NMOS of cell 0 can saturate
    with pytest.raises(startup.StartupError, match="empty"):
        startup.band(HAND, 1.0, 0.55)


# inputs of the prediction

def test_missing_and_garbled_device_tables_fail(tmp_path):
    corners = devices.lock_corners(LIMITS)
    with pytest.raises(startup.StartupError, match="no device table"):
        startup.predict(tmp_path / "absent.csv", DESIGN, corners)
    garbled = tmp_path / "devices.csv"
    garbled.write_text(",".join(devices.DEVICE_COLUMNS) + "\ntt,sky130_fd_pr__nfet_01v8_lvt,1.26,0.5,fast,0.48,0.1\n")
    with pytest.raises(startup.StartupError, match="not a number"):
        startup.predict(garbled, DESIGN, corners)


def test_table_without_a_device_or_at_another_length_fails(tmp_path):
    corners = devices.lock_corners(LIMITS)
    text = (ROOT / "runs/devices.csv").read_text()
    table = tmp_path / "devices.csv"
    table.write_text("\n".join(line for line in text.splitlines() if "pfet" not in line) + "\n")
    with pytest.raises(startup.StartupError, match="no row for sky130_fd_pr__pfet_01v8_lvt"):
        startup.predict(table, DESIGN, corners)
    nmos = load(DESIGN)["nmos"]
    sized = f"nfet_01v8_lvt,{nmos['w_um']:g},{nmos['l_um']:g},"
    assert sized in text
    table.write_text(text.replace(sized, f"nfet_01v8_lvt,{nmos['w_um']:g},0.15,"))
    with pytest.raises(startup.StartupError, match="characterise again"):
        startup.predict(table, DESIGN, corners)


def test_corner_missing_from_the_table_fails(tmp_path):
    table = tmp_path / "devices.csv"
    table.write_text("\n".join(line for line in (ROOT / "runs/devices.csv").read_text().splitlines()
                               if not line.startswith("ff,")) + "\n")
    with pytest.raises(startup.StartupError, match="no rows at ff"):
        startup.predict(table, DESIGN, devices.lock_corners(LIMITS))


# resolution and number of cells

def test_resolution_by_hand():
    # log2(600 MHz / 100 MHz x 3) = log2(18)
    assert adc.resolution_bits(600, 3) == pytest.approx(4.169925, abs=1e-6)
    assert adc.resolution_bits(600e6, 3, 100e6) == pytest.approx(math.log2(18))
    assert adc.effective_frequency(3, 700) == 2100


def test_cells_for_an_effective_frequency():
    assert adc.cells_for(2100, 700) == 3
    assert adc.cells_for(2100.01, 700) == 5
    assert adc.cells_for(1400, 700) == 3
    assert adc.cells_for(3500, 700) == 5
    assert adc.cells_for(3500.01, 700) == 7


def test_adc_inputs_that_cannot_be_used_fail():
    with pytest.raises(adc.AdcError):
        adc.resolution_bits(0, 3)
    with pytest.raises(adc.AdcError):
        adc.resolution_bits(600, 3, -100)
    with pytest.raises(adc.AdcError):
        adc.cells_for(2100, 0)
    assert adc.sample_rate({}) == 100.0
    assert adc.sample_rate({"adc": {"fs_mhz": 50}}) == 50.0
    with pytest.raises(adc.AdcError):
        adc.sample_rate({"adc": {"fs_mhz": "fast"}})


# study helpers

def test_started_just_either_side_of_its_limit():
    assert study.has_started(0.361, 1.2)
    assert not study.has_started(0.36, 1.2)
    assert not study.has_started(0.359, 1.2)


def test_late_swing_uses_only_the_last_window():
    time = np.linspace(0, 100e-9, 10001)
    phase = np.where(time < 84e-9, 1.2 * (time * 1e9 % 1 < 0.5), 0.5 + 0.05 * np.sin(time * 2e9 * np.pi))
    assert study.late_swing(time, phase) == pytest.approx(0.1, abs=1e-3)


def test_late_swing_of_a_short_run_fails():
    time = np.linspace(0, 80e-9, 1001)
    with pytest.raises(study.StudyError, match="before 100 ns"):
        study.late_swing(time, np.zeros_like(time))


def test_bisection_finds_a_threshold():
    def started(ratio):
        return study.Outcome(ratio, ratio, 1.0 if ratio > 2.87 else 0.0, ratio > 2.87)

    boundary, outcomes = study.bisect(started)
    assert len(outcomes) == 10
    assert boundary == pytest.approx(2.87, abs=4.5 / 1024)


def test_bisection_that_never_changes_fails():
    with pytest.raises(study.StudyError, match="started at every step"):
        study.bisect(lambda ratio: study.Outcome(ratio, ratio, 1.0, True))
    with pytest.raises(study.StudyError, match="at rest at every step"):
        study.bisect(lambda ratio: study.Outcome(ratio, ratio, 0.0, False))


def test_pmos_width_for_a_ratio():
    design = load(CASES / "design_reference.toml")
    assert study.ratio_of(design) == pytest.approx(6.0 / 1.26)
    assert study.at_ratio(design, 6.0 / 1.26)["pmos"]["w_um"] == pytest.approx(6.0)
    assert study.at_ratio(design, 3.0 / 1.26)["pmos"]["w_um"] == pytest.approx(3.0)
    assert design["pmos"]["w_um"] == 6.0
    with pytest.raises(study.StudyError, match="under the kit"):
        study.at_ratio(design, 0.3)


def test_transient_output_that_cannot_be_read_fails(tmp_path):
    with pytest.raises(study.StudyError, match="no output"):
        study.read_transient(tmp_path / "absent.raw")
    garbled = tmp_path / "garbled.raw"
    garbled.write_text("Title: x\nNo. Variables: 2\nBinary:\n\x03")
    with pytest.raises(study.StudyError, match="cannot be read"):
        study.read_transient(garbled)


def test_drift_just_inside_and_past_two_percent_in_both_directions():
    committed = {"tt": (2.86, True), "ss": (2.71, True)}
    assert study.drift({"tt": (2.86 * 1.019, True), "ss": (2.71 * 0.981, True)}, committed) == []
    assert len(study.drift({"tt": (2.86 * 1.021, True), "ss": (2.71, True)}, committed)) == 1
    assert len(study.drift({"tt": (2.86, True), "ss": (2.71 * 0.979, True)}, committed)) == 1
    assert len(study.drift({"tt": (2.86, False), "ss": (2.71, True)}, committed)) == 1
    assert len(study.drift({"tt": (2.86, True)}, committed)) == 1


def test_boundary_files_that_cannot_be_read_fail(tmp_path):
    with pytest.raises(study.StudyError, match="no boundary file"):
        study.read(tmp_path / "absent.csv")
    bad = tmp_path / "boundary.csv"
    bad.write_text("corner,boundary_ratio,ramp_confirmed\ntt,2.86,maybe\n")
    with pytest.raises(study.StudyError, match="row 2"):
        study.read(bad)
    bad.write_text("corner,boundary_ratio,ramp_confirmed\ntt,many,true\n")
    with pytest.raises(study.StudyError, match="not a number"):
        study.read(bad)
    bad.write_text("corner,ratio\ntt,2.86\n")
    with pytest.raises(study.StudyError, match="columns"):
        study.read(bad)
    bad.write_text("corner,boundary_ratio,ramp_confirmed\n")
    with pytest.raises(study.StudyError, match="no rows"):
        study.read(bad)


def test_committed_boundary_file_names_its_generator():
    text = (CASES / "startup_boundary.csv").read_text()
    assert text.startswith("# written by python -m sesringsizer study")
    assert set(study.read(CASES / "startup_boundary.csv")) == {"tt", "ss", "ff"}


def test_study_at_a_corner_not_in_the_kit_writes_nothing(tmp_path, capsys):
    out = tmp_path / "boundary.csv"
    code = main(["study", "--limits", str(CASES / "limits_nokit.toml"), "--out", str(out), "--work", str(tmp_path / "work")])
    assert code == 1 and not out.exists()
    assert "nokit is not a corner of the kit" in capsys.readouterr().err


def test_prediction_without_a_device_table_writes_nothing(tmp_path, capsys):
    out = tmp_path / "startup.csv"
    code = main(["predict", "--devices", str(tmp_path / "absent.csv"), "--out", str(out)])
    assert code == 1 and not out.exists()
    assert "no device table" in capsys.readouterr().err


# low edge of the latch band

def least_ratio_near(fit, x, vdd, low, high, count):
    ratios = [(min(ratios), v0) for v0 in np.linspace(low, high, count)
              if (ratios := [ratio for _, ratio in startup.curve(v0, fit, x, vdd)])]
    return min(ratios)


def test_band_low_edge_lies_between_the_grid_points():
    # The band's own grid has 4001 points, so its least point sits 2.5e-8 above the curve's minimum here;
    # the tolerance is set below that.
    fit = HAND
    top = 1.2 - fit.vtp
    _, coarse = least_ratio_near(fit, 1.05, 1.2, 0.0, top, 401)
    least, _ = least_ratio_near(fit, 1.05, 1.2, coarse - 2 * top / 400, coarse + 2 * top / 400, 4001)
    assert startup.band(fit, 1.05, 1.2)[0] == pytest.approx(least, abs=1e-10)
