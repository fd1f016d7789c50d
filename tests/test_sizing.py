import copy
import math
import os
import subprocess
from dataclasses import astuple, replace
from pathlib import Path

import numpy as np
import pytest

from sesringsizer import devices, liberty, startup, study, tables
from sesringsizer.design import ROOT, load
from sesringsizer.models import twodevice
from sesringsizer.sizes import SizingError
from sesringsizer.sizing import outputs, readers, rounds, runs, search

DESIGN = ROOT / "designs/ring3.toml"
LIMITS = ROOT / "signoff/ring3.limits.toml"
CASES = ROOT / "tests/cases"
LIBERTY = CASES / "sizing_dfxtp.lib"
EXTRACTED = CASES / "sizing_extracted.spice"
GMID = CASES / "sizing_gmid.csv"

HAND = startup.Fit(kn=200e-6, vtn=0.5, ln=0.0, kp=50e-6, vtp=0.4, lp=0.0)
PROCESS = twodevice.Process("hand", 1.2, HAND, gate_ff_per_um2=1.0, nmos_drain_ff_per_um=0.5,
                         pmos_drain_ff_per_um=0.4, d_pin_ff=2.0)
RING = twodevice.Sizing(wn=1.26, ln=0.5, wp=6.0, lp=0.5, vin_lo=0.75, vin_hi=1.05)
VIN = 0.9
WIRE_FF = 3.3


def kit():
    return Path(os.environ["PDK_ROOT"])


# delay model against a hand calculation

def test_first_order_model_against_a_hand_calculation():
    vdd = PROCESS.vdd
    node_ff = 2.0 + 1.0 * 6.0 * 0.5 + 0.5 * 1.26 + 0.4 * 6.0 + WIRE_FF
    c = node_ff * 1e-15
    i_n = 0.5 * HAND.kn * (1.26 / 0.5) * (VIN - HAND.vtn) ** 2
    beta = HAND.kp * 6.0 / 0.5

    # levels and trip point
    drive = vdd - HAND.vtp
    high = vdd - (drive - math.sqrt(drive**2 - 2 * i_n / beta))
    assert vdd - high < HAND.vtp
    low = 0.0
    overdrive = math.sqrt(2 * i_n / beta)
    trip = vdd - HAND.vtp - overdrive

    # rise from the cubic
    s = i_n / c
    roots = np.roots([beta * s**2 / 6, 0.5 * beta * overdrive * s, 0.0, -c * (trip - low)])
    rise = max(root.real for root in roots if abs(root.imag) < 1e-9 * abs(root) and root.real > 0)
    rising = 0.5 * beta * (2 * overdrive * s * rise + s**2 * rise**2) / c
    fall = c * (high - trip) / i_n + overdrive / (3 * rising)
    f = 1 / (3 * (fall + rise))

    found = twodevice.first_order(RING, PROCESS, VIN, WIRE_FF)
    assert found.node_ff == pytest.approx(node_ff, rel=1e-6)
    assert found.fall_ps == pytest.approx(fall * 1e12, rel=1e-6)
    assert found.rise_ps == pytest.approx(rise * 1e12, rel=1e-6)
    assert found.f_mhz == pytest.approx(f / 1e6, rel=1e-6)
    assert found.swing_frac == pytest.approx((high - low) / vdd, rel=1e-6)
    assert found.idd_ma == pytest.approx(3 * i_n * (1 - 1 / 6) * 1e3, rel=1e-6)


def test_swing_loss_against_a_hand_calculation():
    # One cell with a constant node capacitance and a saturated NMOS, so that the fall runs at one rate: the
    # gate capacitance is flat over the swing and steps up in the last millivolt of the sweep, which sets the
    # channel capacitance.
    fit = replace(HAND, vtn=0.6)
    on, top = 1.0, 1.6
    process = replace(PROCESS, fit=fit, gate_curve=((0.0, on), (1.199, on), (1.2, top)))
    vdd, vin = 1.2, 0.66
    c = (2.0 + on * 6.0 * 0.5 + 0.5 * 1.26 + 0.4 * 6.0 + WIRE_FF) * 1e-15
    i_n = 0.5 * fit.kn * (1.26 / 0.5) * (vin - fit.vtn) ** 2
    beta = fit.kp * 6.0 / 0.5
    s = i_n / c
    channel = 1.5 * (top - on) * 6.0 * 0.5 * 1e-15
    overdrive = math.sqrt(2 * i_n / beta)
    trip = vdd - fit.vtp - overdrive

    low = 0.0
    for _ in range(5000):
        drive = vdd - low - fit.vtp
        high = vdd - (drive - math.sqrt(drive**2 - 2 * i_n / beta))
        roots = np.roots([beta * s**2 / 6, 0.5 * beta * overdrive * s, 0.0, -c * (trip - low)])
        rise = max(root.real for root in roots if abs(root.imag) < 1e-9 * abs(root) and root.real > 0)
        rising = 0.5 * beta * (2 * overdrive * s * rise + s**2 * rise**2) / c
        fall = c * (high - trip) / i_n + overdrive / (3 * rising)
        past = fall + rise - (vdd - fit.vtp - trip) / s / 3
        at_rise = trip - s * rise
        kick = channel / 3 * (vdd - at_rise - fit.vtp) / c
        low = 0.5 * low + 0.5 * (at_rise + kick - s * (past - rise))
    assert vin - fit.vtn < low and low > 0.001

    found = twodevice.estimate(RING, process, vin, WIRE_FF)
    assert found.kick_v == pytest.approx(kick, rel=1e-3)
    assert found.low_v == pytest.approx(low, rel=1e-3)
    assert found.high_v == pytest.approx(high, rel=1e-4)
    assert found.swing_frac == pytest.approx((high - low) / vdd, rel=1e-3)
    assert found.f_mhz == pytest.approx(1 / (3 * (fall + rise)) / 1e6, rel=1e-3)


def test_swing_loss_shortens_the_rise():
    process = replace(PROCESS, gate_curve=((0.0, 0.4), (1.2, 1.0)))
    found = twodevice.estimate(RING, process, VIN, WIRE_FF)
    first = twodevice.first_order(RING, process, VIN, WIRE_FF)
    assert found.low_v > 0.01 and first.low_v == 0.0
    assert found.swing_frac < first.swing_frac


def test_delay_model_misses_either_side_of_its_aim():
    assert outputs.model_misses("f_mhz", "tt", "0.7", "109.9", "100", "+9.9") == []
    assert "outside 10 %" in outputs.model_misses("f_mhz", "ss", "0.7", "89.9", "100", "-10.1")[0]
    assert outputs.model_misses("swing_frac", "ff", "0.7", "0.849", "0.8", "+6.1") == []
    assert "+0.051 VDD" in outputs.model_misses("swing_frac", "tt", "0.7", "0.851", "0.8", "+6.4")[0]
    assert "-0.051 VDD" in outputs.model_misses("swing_frac", "tt", "0.7", "0.749", "0.8", "-6.4")[0]
    assert "cannot switch" in outputs.model_misses("f_mhz", "tt", "0.7", "", "100", "")[0]
    assert outputs.model_misses("swing_frac", "fast_hot_1v26", "0.7", "0.9", "0.6", "+50") == []


def test_twice_the_node_capacitance_halves_the_frequency():
    single = twodevice.estimate(RING, PROCESS, VIN, WIRE_FF)
    double = twodevice.estimate(RING, PROCESS, VIN, WIRE_FF + single.node_ff)
    assert double.node_ff == pytest.approx(2 * single.node_ff, rel=1e-12)
    assert double.f_mhz == pytest.approx(single.f_mhz / 2, rel=1e-6)


def test_node_capacitance_holds_the_wiring():
    bare = twodevice.node_capacitance(RING, PROCESS, 0.0)
    assert twodevice.node_capacitance(RING, PROCESS, WIRE_FF) == pytest.approx(bare + WIRE_FF, rel=1e-12)
    assert bare == pytest.approx(2.0 + 3.0 + 0.63 + 2.4, rel=1e-12)


def test_rise_and_fall_are_not_swapped():
    found = twodevice.estimate(RING, PROCESS, VIN, WIRE_FF)
    assert found.rise_ps < found.fall_ps
    swapped = replace(PROCESS, fit=replace(HAND, kn=HAND.kp, kp=HAND.kn))
    assert twodevice.estimate(RING, swapped, VIN, WIRE_FF).f_mhz != pytest.approx(found.f_mhz, rel=0.01)


def test_ring_with_a_weak_pmos_cannot_switch():
    weak = replace(PROCESS, fit=replace(HAND, kp=1e-6))
    assert twodevice.estimate(RING, weak, VIN, WIRE_FF) is None


# margins either side of each limit

MET = {name: {"f0_mhz": 700.0, "kvco_mhz_per_v": 600.0, "lin_err_pct": 2.0, "idd_ma": 0.8,
              "swing_frac": np.array([0.8, 0.8, 0.8]), "pushing": 0.3} for name in search.PROCESS_ORDER}
MET_FLOOR = RING.ratio / 1.5
MARGIN_NAMES = search.margin_names(readers.read_targets(LIMITS), ("floor",))
MARGIN_CASES = [("f0", "tt", "f0_mhz", 625.1, 624.9),
                ("kvco", "tt", "kvco_mhz_per_v", 500.1, 499.9),
                ("linearity", "tt", "lin_err_pct", 3.99, 4.01),
                ("current", "tt", "idd_ma", 1.199, 1.201)]
MARGIN_CASES += [(f"swing:{name}", name, "swing_frac", 0.651, 0.649) for name in search.PROCESS_ORDER]
MARGIN_CASES += [(f"pushing:{name}", name, "pushing", 0.599, 0.601) for name in search.PROCESS_ORDER]


def floor_margin(floor):
    return [RING.ratio / floor - 1]


def found_with(corner, key, value):
    found = copy.deepcopy(MET)
    found[corner][key] = np.array([0.8, value, 0.8]) if key == "swing_frac" else value
    return found


def test_targets_of_the_limits_file():
    targets = readers.read_targets(LIMITS)
    assert astuple(targets)[:9] == pytest.approx((625, 500, 0.65, 0.3, 0.6, 4.0, 1.2, 0.6, 0.62), rel=1e-12)
    assert targets.f0_most_mhz is None and targets.kvco_most_mhz_per_v is None


def test_met_case_meets_every_margin():
    values = search.margins(MET, readers.read_targets(LIMITS), RING, floor_margin(MET_FLOOR))
    assert len(values) == len(MARGIN_NAMES)
    assert (values >= 0).all()


@pytest.mark.parametrize("name, corner, key, inside, past", MARGIN_CASES)
def test_margin_either_side_of_its_limit(name, corner, key, inside, past):
    targets = readers.read_targets(LIMITS)
    k = MARGIN_NAMES.index(name)
    assert search.margins(found_with(corner, key, inside), targets, RING, floor_margin(MET_FLOOR))[k] >= 0
    assert search.margins(found_with(corner, key, past), targets, RING, floor_margin(MET_FLOOR))[k] < 0


def test_floor_margin_either_side():
    targets = readers.read_targets(LIMITS)
    k = MARGIN_NAMES.index("floor")
    assert search.margins(MET, targets, RING, floor_margin(RING.ratio / 1.001))[k] >= 0
    assert search.margins(MET, targets, RING, floor_margin(RING.ratio / 0.999))[k] < 0


def test_crossed_corners_of_the_crossings_file():
    corners = devices.lock_corners(LIMITS)
    crossed = rounds.crossed_corners(ROOT / "signoff/ring3_crossings.toml", corners)
    assert [corner.name for corner in crossed] == ["slow_cold_1v14", "slow_cold_1v26", "fast_hot_1v14",
                                                   "fast_hot_1v26", "tt_1v14", "tt_1v26"]
    assert rounds.crossed_corners(None, corners) == []


def test_crossed_corner_of_no_kit_process_fails(tmp_path, monkeypatch):
    wrong = tmp_path / "crossings.toml"
    wrong.write_text('[[corner]]\nname = "odd"\nprocess = "nokit"\nvdd = 1.2\ntemp = 27\n')
    monkeypatch.setattr(rounds, "sizing_round", lambda *args, **kwargs: pytest.fail("a round ran"))
    with pytest.raises(SizingError, match="no Liberty file of process nokit"):
        rounds.size(DESIGN, LIMITS, tmp_path / "work", crossings_file=wrong, log=lambda line: None)


def test_crossed_swing_margin_either_side():
    targets = readers.read_targets(LIMITS)
    names = ["fast_hot_1v26", "tt_1v14"]
    for held, missed in ((names[0], names[1]), (names[1], names[0])):
        found = copy.deepcopy(MET)
        found["crossings"] = {held: np.array([0.8, 0.621]), missed: np.array([0.619, 0.8])}
        values = search.margins(found, targets, RING, floor_margin(MET_FLOOR), names)
        assert len(values) == len(search.margin_names(targets, ("floor",), names))
        assert values[search.margin_names(targets, ("floor",), names).index(f"swing:{held}")] >= 0
        assert values[search.margin_names(targets, ("floor",), names).index(f"swing:{missed}")] < 0
        assert search.least_margin(values, targets, ("floor",), names).startswith(f"swing:{missed}")


def test_span_margin_either_side():
    targets = readers.read_targets(LIMITS)
    k = MARGIN_NAMES.index("span")
    assert search.margins(MET, targets, replace(RING, vin_hi=1.051), floor_margin(MET_FLOOR))[k] >= 0
    assert search.margins(MET, targets, replace(RING, vin_hi=1.049), floor_margin(MET_FLOOR))[k] < 0


def test_ring_that_cannot_switch_misses_every_margin():
    values = search.margins(None, readers.read_targets(LIMITS), RING, floor_margin(MET_FLOOR))
    assert len(values) == len(MARGIN_NAMES)
    assert (values < 0).all()


# worst pick

def test_worst_in_either_order():
    assert twodevice.worst({("tt", 1.2): 2.9, ("ff", 1.14): 3.5})[0] == ("ff", 1.14)
    assert twodevice.worst({("ff", 1.14): 3.5, ("tt", 1.2): 2.9})[0] == ("ff", 1.14)
    assert twodevice.worst({("tt", 1.2): 3.5, ("ff", 1.14): 3.5})[0] == ("ff", 1.14)


def test_floor_at_the_studied_vin_hi():
    fits = {"tt": HAND, "ff": replace(HAND, kn=250e-6)}
    for boundaries in ({("tt", 1.2): 2.0, ("ff", 1.14): 2.5}, {("ff", 1.14): 2.5, ("tt", 1.2): 2.0}):
        floor_of = twodevice.floor_function(boundaries, fits, RING.vin_hi)
        assert floor_of(RING) == pytest.approx(1.3 * 2.5, rel=1e-12)


def test_worst_of_nothing_fails():
    with pytest.raises(SizingError, match="no values"):
        twodevice.worst({})


# liberty pin capacitance

def test_liberty_file_of_each_corner():
    picks = {"tt": (27, "sky130_fd_sc_hd__tt_025C_1v80.lib"), "ss": (85, "sky130_fd_sc_hd__ss_100C_1v40.lib"),
             "ff": (-40, "sky130_fd_sc_hd__ff_n40C_1v56.lib")}
    for name, (temp, expected) in picks.items():
        assert liberty.liberty_file(kit(), devices.Corner(name, name, temp, 1.2)).name == expected


def test_kit_d_pin_capacitance():
    path = liberty.liberty_file(kit(), devices.Corner("tt", "tt", 27, 1.2))
    assert liberty.pin_capacitance(path) == pytest.approx(0.0016780000 * 1000, rel=1e-12)


def test_pin_capacitance_skips_nested_groups():
    assert liberty.pin_capacitance(LIBERTY) == pytest.approx(2.0, rel=1e-12)


@pytest.mark.parametrize("old, new, message", [
    ('cell ("sky130_fd_sc_hd__dfxtp_1")', 'cell ("sky130_fd_sc_hd__dfxtp_2")', "no cell"),
    ('pin ("D")', 'pin ("CLK")', "no pin D"),
    ("capacitance : 0.0020;", "", "states no capacitance"),
    ("capacitance : 0.0020;", "capacitance : 0.00.20;", "not a number"),
    ('capacitive_load_unit(1.0, "pf");', "", "no capacitive_load_unit"),
])
def test_broken_liberty_fails(tmp_path, old, new, message):
    text = LIBERTY.read_text()
    assert old in text
    broken = tmp_path / "broken.lib"
    broken.write_text(text.replace(old, new))
    with pytest.raises(SizingError, match=message):
        liberty.pin_capacitance(broken)


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(SizingError, match="no Liberty file at"):
        liberty.pin_capacitance(tmp_path / "absent.lib")
    with pytest.raises(SizingError, match="no Liberty file of process nokit"):
        liberty.liberty_file(kit(), devices.Corner("nokit", "nokit", 27, 1.2))


# phase wiring

def test_extracted_wiring_by_hand():
    wiring, sizes = readers.extracted_wiring(EXTRACTED)
    assert wiring == pytest.approx({"PH0": 0.1 + 0.2, "PH1": 0.1, "PH2": 0.4}, rel=1e-9)
    assert sizes == {("sky130_fd_pr__pfet_01v8_lvt", "phase"): (6.0, 0.5),
                     ("sky130_fd_pr__nfet_01v8_lvt", "input"): (1.26, 0.5)}


def test_node_phase():
    assert readers.node_phase("PH1__label3xt2") == "PH1"
    assert readers.node_phase("ph2") == "PH2"
    assert readers.node_phase("PH10") is None
    assert readers.node_phase("VDDR__x") is None


def test_broken_extracted_netlist_fails(tmp_path):
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(EXTRACTED.read_text().replace("2e-16", "2e-16x"))
    with pytest.raises(SizingError, match="capacitor Cw1 has no numeric value"):
        readers.extracted_wiring(garbled)
    with pytest.raises(SizingError, match="no extracted netlist"):
        readers.extracted_wiring(tmp_path / "absent.spice")
    bare = tmp_path / "bare.spice"
    bare.write_text("\n".join(line for line in EXTRACTED.read_text().splitlines() if not line.startswith("C")))
    with pytest.raises(SizingError, match="holds no capacitance"):
        readers.extracted_wiring(bare)


def test_wiring_before_any_extraction():
    wire_ff, note = wiring_of(load(DESIGN), None)
    assert wire_ff == runs.DEFAULT_WIRE_FF
    assert "no extracted netlist" in note


def test_wiring_at_the_extracted_sizes():
    wire_ff, note = wiring_of(load(CASES / "design_reference.toml"), EXTRACTED)
    assert wire_ff == pytest.approx((0.3 + 0.1 + 0.4) / 3, rel=1e-9)
    assert "here by 1.000" in note


@pytest.mark.parametrize("section, key, value, drawn", [(None, None, None, True), ("nmos", "w_um", 1.27, False),
                                                         ("pmos", "l_um", 0.51, False)])
def test_extraction_drawn_at_the_design_sizes(section, key, value, drawn):
    design = load(CASES / "design_reference.toml")
    if section:
        design[section][key] = value
    assert rounds.drawn_at(design, EXTRACTED) is drawn


def test_no_extraction_is_not_drawn_at_the_design(tmp_path):
    assert not rounds.drawn_at(load(CASES / "design_reference.toml"), tmp_path / "absent.spice")
    assert not rounds.drawn_at(load(CASES / "design_reference.toml"), None)


def wiring_of(design, extracted):
    return runs.wiring_estimate(design, extracted, twodevice.Sizing.of_design(design))


def with_pmos_width(width):
    design = load(DESIGN)
    design["pmos"]["w_um"] = width
    return design


def test_wider_pmos_gives_more_wiring():
    wide, narrow = with_pmos_width(8.0), with_pmos_width(3.0)
    assert wiring_of(wide, EXTRACTED)[0] > wiring_of(narrow, EXTRACTED)[0]
    assert wiring_of(narrow, EXTRACTED)[0] < wiring_of(wide, EXTRACTED)[0]


# figures of the measured runs

def measured_at(low_mhz, high_mhz):
    """Figures at tt of runs on 400 MHz + 1000 MHz over the span, and at mid input a step either side of vdd."""
    corner = replace(PROCESS, name="tt")
    measured = {("tt", u, corner.vdd): {"f0_mhz": 400 + 1000 * u, "swing_frac": 0.8, "idd_ma": 0.1}
                for u in search.points_of("tt")}
    for step, f_mhz in ((-search.PUSH_STEP_V, low_mhz), (search.PUSH_STEP_V, high_mhz)):
        measured["tt", 0.5, round(corner.vdd + step, 6)] = {"f0_mhz": f_mhz, "swing_frac": 0.8, "idd_ma": 0.1}
    return runs.measured_figures(RING, measured, [corner])["tt"]


@pytest.mark.parametrize("low_mhz, high_mhz", [(890.0, 910.0), (910.0, 890.0)])
def test_measured_pushing_is_over_the_end_point_kvco(low_mhz, high_mhz):
    # 20 MHz over 0.12 V against 1000 MHz over the 0.3 V span
    found = measured_at(low_mhz, high_mhz)
    assert found["f0_mhz"] == pytest.approx(900.0, rel=1e-12)
    assert found["pushing"] == pytest.approx(20 / 0.12 / (1000 / 0.3), rel=1e-9)


def test_a_missing_measured_run_fails():
    corner = replace(PROCESS, name="tt")
    measured = {("tt", u, corner.vdd): {"f0_mhz": 400 + 1000 * u, "swing_frac": 0.8, "idd_ma": 0.1}
                for u in search.points_of("tt")}
    measured["tt", 0.5, round(corner.vdd - search.PUSH_STEP_V, 6)] = {"f0_mhz": 890.0, "swing_frac": 0.8,
                                                                       "idd_ma": 0.1}
    with pytest.raises(SizingError, match="no measured run at tt, position 0.5000 of the span"):
        runs.measured_figures(RING, measured, [corner])


@pytest.mark.parametrize("weak", ["v(ph1)", "v(ph2)"])
def test_a_sizing_run_holds_the_least_phase_swing(tmp_path, monkeypatch, weak):
    time = np.linspace(0, runs.RUN_NS * 1e-9, 6001)
    square = np.where(np.sin(2 * np.pi * 700e6 * time) > 0, 1.1, 0.1)
    traces = {"time": time, "v(vin)": np.full_like(time, VIN), "v(ph0)": square, "v(ph1)": square,
              "v(ph2)": square, "i(vring)": np.full_like(time, -4e-5)}
    traces[weak] = np.where(square > 0.6, 1.1, 0.4)
    decks = []
    monkeypatch.setattr(devices, "simulate", lambda folder, deck: decks.append(deck) or folder / "run.raw")
    monkeypatch.setattr(devices, "read_raw", lambda path, names, error=None: {name: traces[name] for name in names})
    found = runs.run_one("ring3", tmp_path, "* ring3\n", devices.lock_corners(LIMITS)[0], VIN, 1.2, kit())
    assert ".save v(vin) v(ph0) v(ph1) v(ph2) i(vring)" in decks[0].splitlines()
    assert found["swing_frac"] == pytest.approx(0.7 / 1.2, abs=1e-9)
    assert found["f0_mhz"] == pytest.approx(700, rel=2e-3)


def test_a_sizing_run_without_a_phase_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(devices, "simulate", lambda folder, deck: folder / "run.raw")
    (tmp_path / "run.raw").write_text("")

    def lacking(path, names, error=None):
        raise error(f"{path} holds no v(ph2)")

    monkeypatch.setattr(devices, "read_raw", lacking)
    with pytest.raises(SizingError, match="no v\\(ph2\\)"):
        runs.run_one("ring3", tmp_path, "* ring3\n", devices.lock_corners(LIMITS)[0], VIN, 1.2, kit())


# limits and gm/ID inputs

def test_missing_or_garbled_limits_fail(tmp_path):
    with pytest.raises(SizingError, match="no limits file"):
        readers.read_targets(tmp_path / "absent.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text(LIMITS.read_text().replace('name = "f0"', 'name = "f0'))
    with pytest.raises(SizingError, match="cannot be read as a limits file"):
        readers.read_targets(garbled)


def test_limits_without_an_f0_row_fail(tmp_path):
    blocks = LIMITS.read_text().split("[[spec]]")
    assert sum('name = "f0"\n' in block for block in blocks) == 1
    limits = tmp_path / "limits.toml"
    limits.write_text("[[spec]]".join(block for block in blocks if 'name = "f0"\n' not in block))
    with pytest.raises(SizingError, match="no \\[\\[spec\\]\\] row named f0"):
        readers.read_targets(limits)


def test_read_gmid_case():
    table = devices.read_gmid(GMID)
    assert table["cdb_ff"] == pytest.approx([1.2, 1.1])


def test_missing_or_garbled_gmid_fail(tmp_path):
    with pytest.raises(SizingError, match="no gm/ID table"):
        devices.read_gmid(tmp_path / "absent.csv")
    garbled = tmp_path / "gmid.csv"
    garbled.write_text(GMID.read_text().replace("6.5,1.2", "6.5,fast"))
    with pytest.raises(SizingError, match="not a number"):
        devices.read_gmid(garbled)


# command line

def test_size_with_a_broken_limits_file_writes_nothing(tmp_path, capsys):
    from sesringsizer.__main__ import main
    out = tmp_path / "sizing.csv"
    assert main(["size", "--limits", str(tmp_path / "absent.toml"), "--out", str(out), "--runs", str(tmp_path),
                 "--work", str(tmp_path / "work")]) == 1
    assert "no limits file" in capsys.readouterr().err
    assert not out.exists()


def test_size_with_a_nokit_pdk_fails(tmp_path, monkeypatch, capsys):
    from sesringsizer.__main__ import main
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    assert main(["size", "--out", str(tmp_path / "sizing.csv"), "--runs", str(tmp_path),
                 "--work", str(tmp_path / "work")]) == 1
    assert "no kit library" in capsys.readouterr().err


# rounds to the limit

CROSSED = "fast_hot_1v26"
HAND_PROCESSES = {name: replace(PROCESS, name=name) for name in search.PROCESS_ORDER}
COMMITTED_DEVICES = devices.read_devices(ROOT / "runs/devices.csv")


def extracted_met():
    """Extracted figures of a candidate that meet every margin, the crossed corner's swing among them."""
    found = copy.deepcopy(MET)
    for name in search.PROCESS_ORDER:
        found[name]["f_mhz"] = np.linspace(560.0, 840.0, len(search.points_of(name)))
    found["crossings"] = {CROSSED: np.array([0.8, 0.8])}
    return found


def round_context(crossed=(), floor=3.0):
    boundaries = {(name, vdd): 2.9 for name in search.PROCESS_ORDER for vdd in (1.2, 1.14)}
    nominal = {name: (2.9, [], study.Outcome(3.05, 0.5, 1.1, True)) for name in search.PROCESS_ORDER}
    return twodevice.Context(HAND_PROCESSES, {name: PROCESS for name in crossed}, boundaries, nominal,
                             lambda sizing: floor)


def held_round(best, found, targets, context):
    held = rounds.Round(2, best, best=best, extracted=found, context=context)
    held.extracted_margins = search.measured_margins(found, targets, best, context.extra(best), sorted(context.crossed))
    return held


def stub_round(setting, number, candidate, best, found):
    """A whole round as sizing_round leaves it, with hand corners and the committed device fits at the candidate's
    sizes."""
    design = candidate.into(setting.design)
    current = rounds.Round(number, candidate, best=best, wire_ff=WIRE_FF, extracted=found, context=round_context())
    current.candidate_file = runs.write_design(setting.work / f"round{number}/design.toml", design, "candidate",
                                               [f"candidate of sizing round {number}"])
    kinds = {design[kind]["device"]: kind for kind in ("nmos", "pmos")}
    current.rows = [{**row, "w_um": design[kinds[row["device"]]]["w_um"], "l_um": design[kinds[row["device"]]]["l_um"]}
                    for row in COMMITTED_DEVICES]
    current.gmid = {(devices.short_name(device), name): devices.read_gmid(GMID) for device in kinds
                    for name in search.PROCESS_ORDER}
    current.schematic = {name: {"f_mhz": np.linspace(560.0, 840.0, len(search.points_of(name))),
                                "swing_frac": np.full(len(search.points_of(name)), 0.8), "pushing": 0.3,
                                "idd_ma": 0.8} for name in search.PROCESS_ORDER}
    current.schematic["crossings"] = {}
    current.extracted_margins = search.measured_margins(found, setting.targets, best, current.context.extra(best))
    current.swing_offsets = {name: (search.points_of(name), tuple(-0.001 * number for _ in search.points_of(name)))
                             for name in search.PROCESS_ORDER}
    return current


def rounds_with(monkeypatch, changes=None, settling=rounds.SIZING_ROUNDS + 1, offsets_seen=None):
    """size() with every round replaced by one that moves the candidate until round settling, then keeps it;
    changes holds (corner, figure, value) of the extracted candidate by round, and offsets_seen collects the
    extracted swing offsets that each round is given."""
    calls = []

    def one_round(setting, number, candidate, extraction, extracted, log=print, offsets=None):
        calls.append(number)
        if offsets_seen is not None:
            offsets_seen.append(offsets)
        best = candidate if number >= settling else replace(candidate, wn=round(candidate.wn + 0.01, 6))
        found = extracted_met()
        for corner, key, value in (changes or {}).get(number, ()):
            found[corner][key] = value
        return stub_round(setting, number, candidate, best, found), extraction, extracted

    monkeypatch.setattr(rounds, "sizing_round", one_round)
    return calls


# round 2 misses the linearity by 0.1 and the swing at ss, every other round misses f0 by 0.12
LIMIT_CHANGES = {number: [("tt", "f0_mhz", 550.0)] for number in range(1, rounds.SIZING_ROUNDS + 1)}
LIMIT_CHANGES[2] = [("tt", "lin_err_pct", 4.4), ("ss", "swing_frac", np.array([0.8, 0.64, 0.8]))]
LIMIT_UNMET = ["unmet: linearity 4.40 % at tt after extraction, held to at most 4 %",
               "unmet: swing 0.640 VDD at ss after extraction, least over the span, held to at least 0.65 VDD"]


def size_command(tmp_path):
    design = tmp_path / "ring3.toml"
    design.write_text(DESIGN.read_text())
    return design, ["size", "--design", str(design), "--out", str(tmp_path / "sizing.csv"), "--runs",
                    str(tmp_path / "runs"), "--boundary", str(tmp_path / "boundary.csv"), "--work",
                    str(tmp_path / "work"), "--crossings", str(ROOT / "signoff/ring3_crossings.toml")]


def test_size_stops_at_the_round_limit(tmp_path, monkeypatch):
    calls = rounds_with(monkeypatch, LIMIT_CHANGES)
    found, _, converged = rounds.size(DESIGN, LIMITS, tmp_path / "work", log=lambda line: None)
    assert not converged
    assert calls == list(range(1, rounds.SIZING_ROUNDS + 1)) and len(found) == rounds.SIZING_ROUNDS
    assert rounds.best_round(found) is found[1]


def test_each_round_is_given_the_swing_offsets_of_the_one_before(tmp_path, monkeypatch):
    seen = []
    rounds_with(monkeypatch, settling=3, offsets_seen=seen)
    rounds.size(DESIGN, LIMITS, tmp_path / "work", log=lambda line: None)
    assert seen[0] == {}
    assert len(seen) == 3
    assert [offsets["ss"][1][0] for offsets in seen[1:]] == pytest.approx([-0.001, -0.002])


def test_size_settles_in_its_last_round(tmp_path, monkeypatch):
    calls = rounds_with(monkeypatch, settling=rounds.SIZING_ROUNDS)
    _, _, converged = rounds.size(DESIGN, LIMITS, tmp_path / "work", log=lambda line: None)
    assert converged and len(calls) == rounds.SIZING_ROUNDS


def test_size_at_the_round_limit_writes_its_best_candidate(tmp_path, monkeypatch, capsys):
    from sesringsizer.__main__ import main
    rounds_with(monkeypatch, LIMIT_CHANGES)
    design, command = size_command(tmp_path)
    assert main(command) == 1
    printed = capsys.readouterr()
    assert (f"did not settle after {rounds.SIZING_ROUNDS} rounds" in printed.err
            and "the best candidate of round 2 was written as a candidate" in printed.err)
    assert [line for line in printed.out.splitlines() if line.startswith("unmet:")] == LIMIT_UNMET

    # the best of round 2 with status candidate, its round's table and the device tables of its candidate
    start = twodevice.Sizing.of_design(load(DESIGN))
    written = load(design)
    header = [line[2:] for line in design.read_text().splitlines() if line.startswith("# ")]
    assert written["status"] == "candidate" and written["nmos"]["w_um"] == pytest.approx(start.wn + 0.02)
    assert "did not settle in 6 rounds" in header[1] and "round 2" in header[1]
    assert header[2].startswith(f"{rounds.SIZING_ROUNDS} rounds, ") and "ngspice runs" in header[2]
    table = {(fields[0], fields[1]): fields for _, fields in tables.read(tmp_path / "sizing.csv", outputs.COLUMNS,
                                                                        "sizing table", SizingError)}
    assert float(table["lin_err_pct_extracted", "tt"][4]) == pytest.approx(4.4)
    assert float(table["f_mhz_extracted", "tt"][4]) == pytest.approx(700.0)
    assert table["rounds", ""][3] == str(rounds.SIZING_ROUNDS)
    fitted = devices.read_devices(tmp_path / "runs/devices.csv")
    assert {row["corner"] for row in fitted} == set(search.PROCESS_ORDER)
    assert [row["w_um"] for row in fitted if "nfet" in row["device"]] == pytest.approx([start.wn + 0.01] * 3)
    assert len(list((tmp_path / "runs").glob("gmid_*.csv"))) == 6
    assert (tmp_path / "runs/startup.csv").is_file() and study.read(tmp_path / "boundary.csv")["tt"] == (2.9, True)


def test_size_settled_in_its_last_round_writes_a_sized_design(tmp_path, monkeypatch, capsys):
    from sesringsizer.__main__ import main
    rounds_with(monkeypatch, settling=rounds.SIZING_ROUNDS)
    design, command = size_command(tmp_path)
    assert main(command) == 0
    printed = capsys.readouterr()
    assert f"sized in {rounds.SIZING_ROUNDS} rounds" in printed.out and "unmet:" not in printed.out
    assert load(design)["status"] == "sized" and "did not settle" not in design.read_text()
    assert (tmp_path / "sizing.csv").is_file() and (tmp_path / "runs/devices.csv").is_file()


def test_candidate_without_its_characterised_design_fails_before_writing(tmp_path):
    targets = readers.read_targets(LIMITS)
    held = held_round(twodevice.Sizing.of_design(load(DESIGN)), extracted_met(), targets, round_context())
    design = tmp_path / "ring3.toml"
    design.write_text(DESIGN.read_text())
    with pytest.raises(SizingError, match="round 2 names no design file"):
        outputs.write_outputs([held], targets, design, LIMITS, tmp_path / "sizing.csv", tmp_path / "runs",
                              tmp_path / "boundary.csv", 0, held)
    assert design.read_text() == DESIGN.read_text() and not (tmp_path / "sizing.csv").exists()


# best candidate of the rounds

def rounds_of(*margins):
    found = [rounds.Round(number, RING, best=RING) for number in range(1, len(margins) + 1)]
    for current, values in zip(found, margins):
        current.extracted_margins = None if values is None else np.array(values, dtype=float)
    return found


@pytest.mark.parametrize("first, second, picked", [([0.3, -0.05, 0.2], [-0.1, 0.5, 0.5], 1),
                                                   ([-0.1, 0.5, 0.5], [0.3, -0.05, 0.2], 2),
                                                   ([-0.2, 1.0, 1.0], [-0.1, -0.1, -0.1], 2),
                                                   ([-0.1, -0.1, -0.1], [-0.2, 1.0, 1.0], 1),
                                                   ([0.1, -0.05, 0.0], [-0.05, 0.3, 0.3], 1),
                                                   ([-0.05, 0.3, 0.3], [0.1, -0.05, 0.0], 1)])
def test_best_round_has_the_greatest_least_margin(first, second, picked):
    assert rounds.best_round(rounds_of(first, second)).number == picked


@pytest.mark.parametrize("first, second, picked", [(-0.05, -0.1, 1), (-0.1, -0.05, 2), (-0.05, -0.05, 1)])
def test_size_at_the_limit_picks_the_greatest_least_margin(tmp_path, monkeypatch, first, second, picked):
    monkeypatch.setattr(rounds, "SIZING_ROUNDS", 2)
    rounds_with(monkeypatch, {1: [("tt", "f0_mhz", 625.0 * (1 + first))], 2: [("tt", "f0_mhz", 625.0 * (1 + second))]})
    found, _, converged = rounds.size(DESIGN, LIMITS, tmp_path / "work", log=lambda line: None)
    assert not converged and len(found) == 2
    assert rounds.best_round(found) is found[picked - 1]


@pytest.mark.parametrize("margins, message", [((), "no sizing round"), (([0.1, 0.2], None), "round 2 holds no"),
                                              (([0.1, np.nan],), "not a number")])
def test_best_round_of_missing_margins_fails(margins, message):
    with pytest.raises(SizingError, match=message):
        rounds.best_round(rounds_of(*margins))


# unmet rows after the round limit

MATCHED = readers.read_targets(LIMITS, (600.0, 480.0, "a reference run"))
HELD_CASES = [
    ("tt", "f0_mhz", 625.1, 624.9, "f0 624.9 MHz at tt after extraction, held to at least 625 MHz"),
    ("tt", "kvco_mhz_per_v", 500.1, 499.9, "kvco 499.9 MHz/V at tt after extraction, held to at least 500 MHz/V"),
    ("tt", "lin_err_pct", 3.99, 4.01, "linearity 4.01 % at tt after extraction, held to at most 4 %"),
    ("tt", "idd_ma", 1.1999, 1.2011, "current 1.2011 mA at tt after extraction, held to at most 1.2 mA"),
    ("ss", "swing_frac", np.array([0.8, 0.651, 0.8]), np.array([0.8, 0.649, 0.8]),
     "swing 0.649 VDD at ss after extraction, least over the span, held to at least 0.65 VDD"),
    ("ff", "pushing", 0.599, 0.601, "pushing 0.601 x KVCO at ff after extraction, held to at most 0.6 x KVCO"),
    ("tt", "pushing", 0.3, None, "pushing not measured at tt after extraction, held to at most 0.6 x KVCO"),
]


def unmet_lines(targets, found, best=RING, floor=3.0):
    return outputs.unmet(held_round(best, found, targets, round_context([CROSSED], floor)), targets)


def found_at(corner, key, value):
    found = extracted_met()
    found[corner][key] = value
    return found


def test_met_round_has_no_unmet_rows():
    assert unmet_lines(readers.read_targets(LIMITS), extracted_met()) == []


@pytest.mark.parametrize("corner, key, inside, past, line", HELD_CASES)
def test_unmet_row_either_side_of_its_limit(corner, key, inside, past, line):
    targets = readers.read_targets(LIMITS)
    assert unmet_lines(targets, found_at(corner, key, inside)) == []
    assert unmet_lines(targets, found_at(corner, key, past)) == [line]


def test_unmet_crossed_swing_either_side():
    targets = readers.read_targets(LIMITS)
    for value, lines in ((0.621, []), (0.619, [f"swing 0.619 VDD at {CROSSED} after extraction, least of the span "
                                                "ends, held to at least 0.62 VDD"])):
        found = extracted_met()
        found["crossings"][CROSSED] = np.array([0.8, value])
        assert unmet_lines(targets, found) == lines


def test_unmet_span_either_side():
    targets = readers.read_targets(LIMITS)
    assert unmet_lines(targets, extracted_met(), replace(RING, vin_hi=RING.vin_lo + 0.301)) == []
    assert unmet_lines(targets, extracted_met(), replace(RING, vin_hi=RING.vin_lo + 0.299)) == [
        "span 0.299 V (0.750 V to 1.049 V), held to at least 0.3 V"]


def test_unmet_floor_either_side():
    targets = readers.read_targets(LIMITS)
    assert unmet_lines(targets, extracted_met(), floor=RING.ratio / 1.001) == []
    assert unmet_lines(targets, extracted_met(), floor=RING.ratio / 0.999) == [
        f"W/L ratio {RING.ratio:.3f}, held to at least the start-up floor {RING.ratio / 0.999:.3f}"]


@pytest.mark.parametrize("key, inside, past, line", [
    ("f0_mhz", 629.9, 630.1, "f0 630.1 MHz at tt after extraction, held to at most 630 MHz"),
    ("kvco_mhz_per_v", 503.9, 504.1, "kvco 504.1 MHz/V at tt after extraction, held to at most 504 MHz/V")])
def test_unmet_match_either_side(key, inside, past, line):
    found = extracted_met()
    found["tt"].update(f0_mhz=627.0, kvco_mhz_per_v=502.0)
    assert unmet_lines(MATCHED, found) == []
    found["tt"][key] = inside
    assert unmet_lines(MATCHED, found) == []
    found["tt"][key] = past
    assert unmet_lines(MATCHED, found) == [line]


def test_unmeasured_kvco_is_unmet_with_its_deviation():
    found = found_at("tt", "kvco_mhz_per_v", None)
    found["tt"].update(f0_mhz=627.0, lin_err_pct=None)
    assert unmet_lines(MATCHED, found) == [
        "kvco not measured at tt after extraction, held to at least 500 MHz/V",
        "linearity not measured at tt after extraction, held to at most 4 %",
        "kvco not measured at tt after extraction, held to at most 504 MHz/V"]


def test_every_margin_name_has_a_printed_figure():
    context = round_context([CROSSED])
    held = held_round(RING, extracted_met(), MATCHED, context)
    names = search.margin_names(MATCHED, context.extra_names, [CROSSED])
    assert {"floor", "span", f"swing:{CROSSED}", "f0_most", "kvco_most"} <= set(names)
    for name in names:
        assert "held to at" in outputs.held_figure(name, held, MATCHED)


@pytest.mark.parametrize("name", ["odd", "swing:nokit", "pushing:fast_hot_1v26", "f0_least"])
def test_margin_without_a_figure_fails(name):
    targets = readers.read_targets(LIMITS)
    held = held_round(RING, extracted_met(), targets, round_context([CROSSED]))
    with pytest.raises(SizingError, match=f"the margin {name} has no figure"):
        outputs.held_figure(name, held, targets)


def test_unknown_margin_of_a_cell_fails_even_when_met():
    targets = readers.read_targets(LIMITS)
    context = round_context()
    held = held_round(RING, extracted_met(), targets, context)
    held.context = replace(context)
    held.context.extra_names = ("floor", "odd")
    held.extracted_margins = np.append(held.extracted_margins, 0.5)
    with pytest.raises(SizingError, match="the margin odd has no figure"):
        outputs.unmet(held, targets)


def test_unmet_rows_of_a_round_with_too_few_margins_fail():
    targets = readers.read_targets(LIMITS)
    held = held_round(RING, extracted_met(), targets, round_context())
    held.extracted_margins = held.extracted_margins[:-1]
    with pytest.raises(SizingError, match="extracted margins, not the"):
        outputs.unmet(held, targets)


# design faults against the committed design

def patched(tmp_path, name):
    folder = tmp_path / name
    (folder / "designs").mkdir(parents=True)
    (folder / "designs/ring3.toml").write_text(DESIGN.read_text())
    applied = subprocess.run(["patch", "-p1", "-s", "-i", str(ROOT / "tests/faults" / f"{name}.patch")], cwd=folder,
                             capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    return load(folder / "designs/ring3.toml")


def test_gm_width_third_divides_the_nmos_width_by_three(tmp_path):
    design, fault = load(DESIGN), patched(tmp_path, "gm_width_third")
    assert fault["nmos"]["w_um"] == pytest.approx(design["nmos"]["w_um"] / 3, abs=0.006)
    assert fault["pmos"] == design["pmos"] and fault["span"] == design["span"]


@pytest.mark.parametrize("name", ["pmos_below_startup_swing", "pmos_below_startup_start"])
def test_pmos_below_startup_halves_the_lowest_boundary(tmp_path, name):
    design, fault = load(DESIGN), patched(tmp_path, name)
    lowest = min(ratio for ratio, _ in study.read(ROOT / "tests/cases/startup_boundary.csv").values())
    boundary_width = lowest * design["nmos"]["w_um"] / design["nmos"]["l_um"] * design["pmos"]["l_um"]
    assert fault["nmos"] == design["nmos"] and fault["span"] == design["span"]
    if boundary_width / 2 >= 0.42:
        assert fault["pmos"]["w_um"] == pytest.approx(boundary_width / 2, abs=0.006)
        assert fault["pmos"]["l_um"] == design["pmos"]["l_um"]
    else:
        assert fault["pmos"]["l_um"] == pytest.approx(2 * design["pmos"]["l_um"])
        assert fault["pmos"]["w_um"] == design["pmos"]["w_um"]


# the committed sizing

def sizing_table():
    rows = tables.read(ROOT / "runs/sizing.csv", outputs.COLUMNS, "sizing table", SizingError)
    return [dict(zip(outputs.COLUMNS, fields)) for _, fields in rows]


def test_committed_design_is_sized_within_the_bounds():
    design = load(DESIGN)
    assert DESIGN.read_text().startswith("# written by python -m sesringsizer size")
    assert design["status"] == "sized"
    assert design["nmos"]["w_um"] >= twodevice.NMOS_LEAST_WIDTH - 1e-9
    assert design["pmos"]["w_um"] >= twodevice.PMOS_LEAST_WIDTH and design["pmos"]["l_um"] >= twodevice.PMOS_LEAST_LENGTH
    assert design["span"]["vin_hi"] - design["span"]["vin_lo"] >= 0.3 - 1e-9


def test_committed_design_clears_its_floor():
    design, rows = load(DESIGN), sizing_table()
    boundaries = [float(row["ngspice"]) for row in rows if row["figure"].startswith("boundary_ratio_")]
    assert len(boundaries) == 6
    floor = next(float(row["model"]) for row in rows if row["figure"] == "floor_ratio")
    assert floor == pytest.approx(twodevice.FLOOR * max(boundaries), rel=1e-4)
    assert study.ratio_of(design) >= floor
    assert next(float(row["model"]) for row in rows if row["figure"] == "ratio") == pytest.approx(
        study.ratio_of(design), rel=1e-4)


def test_delay_model_misses_are_listed():
    # a miss of the model's aim is allowed only as a row of signoff/pending that names its corner and input
    rows = [row for row in sizing_table() if row["corner"] in search.PROCESS_ORDER]
    inputs = {row["vin_v"] for row in rows if row["figure"] == "f_mhz"}
    tt_inputs = len(search.points_of("tt"))
    assert len([row for row in rows if row["figure"] == "f_mhz"]) == tt_inputs + 2 * len(search.CORNER_POINTS)
    assert len(inputs) == tt_inputs

    # at mid input the model holds its aim at every corner, with no miss allowed
    centre = twodevice.Sizing.of_design(load(DESIGN)).centre
    middle = [row for row in rows if row["figure"] == "f_mhz" and abs(float(row["vin_v"]) - centre) < 1e-6]
    assert sorted(row["corner"] for row in middle) == ["ff", "ss", "tt"]
    for row in middle:
        assert abs(float(row["error_pct"])) <= outputs.MODEL_AIM_PCT

    listed = "\n".join(line for line in (ROOT / "signoff/pending").read_text().splitlines()
                       if line.startswith("plan:model:aim"))
    for row in rows:
        if outputs.model_misses(row["figure"], row["corner"], row["vin_v"], row["model"], row["ngspice"],
                               row["error_pct"]):
            assert f"{row['figure']} {row['corner']} {float(row['vin_v']):.3f} V" in listed
