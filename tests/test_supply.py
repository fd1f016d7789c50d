import re
from dataclasses import replace

import numpy as np
import pytest

from sesringsizer import measure, record_files, study, supply
from sesringsizer.__main__ import main
from sesringsizer.design import ROOT, load
from sesringsizer.netlist import render_design

FIXTURES = ROOT / "tests/fixtures"
TABLE = ROOT / "runs/supply_rival.csv"
RECORD = ROOT / "runs/signoff_ring3.csv"
BOUNDARY = ROOT / "tests/cases/startup_boundary.csv"
VDD = 1.2
STEP_S = 5e-12
TIME = np.arange(0, 40e-9 + STEP_S / 2, STEP_S)


def sine(period_s, amplitude, start_s=5e-9, centre=0.6, growth_s=None):
    """A sine on PH0 whose rising mid crossings are at start_s and every period after it; with growth_s its
    amplitude grows from nothing over that time."""
    envelope = 1.0 if growth_s is None else np.clip(TIME / growth_s, 0, 1)
    return centre + envelope * amplitude / 2 * np.sin(2 * np.pi * (TIME - start_s) / period_s)


def wave(ph0, current=-50e-6):
    return measure.Waveform(TIME, np.full_like(TIME, 0.845), ph0, np.full_like(TIME, current))


def point(ring="ring3", vdd=1.2, name="mid", vin=0.845, f_mhz=600.0, idd_ma=0.04, free="starts", **extra):
    status = supply.STOPPED if f_mhz is None else supply.OSCILLATES
    return supply.Point(ring, vdd, name, vin, status, f_mhz, 0.8, idd_ma, free, 0.8, **extra)


def write_raw(path, columns, names=("time", "v(vin)", "v(ph0)", "i(vring)")):
    """A binary ngspice raw file of real traces, as ngspice writes it."""
    kinds = ["time"] + ["current" if name.startswith("i(") else "voltage" for name in names[1:]]
    header = ["Title: * a test waveform", "Date: Thu Jan  1 00:00:00  2026",
              "Command: ngspice-45, Build Thu Jan  1 00:00:01 UTC 1970", "Plotname: Transient Analysis",
              "Flags: real", f"No. Variables: {len(names)}", f"No. Points: {len(columns[0])}", "Variables:"]
    header += [f"\t{k}\t{name}\t{kind}" for k, (name, kind) in enumerate(zip(names, kinds))] + ["Binary:", ""]
    path.write_bytes("\n".join(header).encode() + np.column_stack(columns).astype("<f8").tobytes())
    return path


# what counts as oscillating

def test_real_schematic_waveform_oscillates():
    # the schematic run of tests/fixtures at tt and 0.9 V in: the study reads it as the tune measure does
    found = measure.read(FIXTURES / "ring3_tt_tune_3")
    status, f_mhz, swing_frac, idd_ma = supply.oscillation(found, VDD)
    assert status == supply.OSCILLATES
    assert f_mhz == pytest.approx(729.7, rel=2e-3)
    assert swing_frac == pytest.approx(0.893, abs=0.005)
    assert idd_ma == pytest.approx(0.1082, rel=5e-3)


@pytest.mark.parametrize("fraction, expected", [(0.299, supply.STOPPED), (0.301, supply.OSCILLATES)])
def test_real_waveform_shrunk_to_either_side_of_the_swing_limit(fraction, expected):
    found = measure.read(FIXTURES / "ring3_tt_tune_3")
    top, bottom = measure.levels(found.time, found.ph0)
    shrunk = (found.ph0 - (top + bottom) / 2) * fraction * VDD / (top - bottom) + VDD / 2
    status, f_mhz, swing_frac, _ = supply.oscillation(replace(found, ph0=shrunk), VDD)
    assert swing_frac == pytest.approx(fraction, rel=1e-9)
    assert status == expected
    assert (f_mhz is None) == (expected == supply.STOPPED)
    if f_mhz is not None:
        assert f_mhz == pytest.approx(729.7, rel=2e-3)


@pytest.mark.parametrize("amplitude, expected", [(0.299 * 0.9, supply.STOPPED), (0.301 * 0.9, supply.OSCILLATES)])
def test_swing_limit_is_of_the_supply_in_use(amplitude, expected):
    # 0.27 V is 0.3 of a 0.9 V supply, but only 0.225 of 1.2 V
    assert supply.oscillation(wave(sine(2e-9, amplitude)), 0.9)[0] == expected
    assert supply.oscillation(wave(sine(2e-9, amplitude)), 1.2)[0] == supply.STOPPED


@pytest.mark.parametrize("period_s, expected", [(12e-9, supply.OSCILLATES), (18e-9, supply.STOPPED)])
def test_two_whole_periods_after_settling_are_needed(period_s, expected):
    # rising crossings at 5, 17 and 29 ns make two whole periods; at 5 and 23 ns only one
    status, f_mhz, _, _ = supply.oscillation(wave(sine(period_s, 0.8)), VDD)
    assert status == expected
    if expected == supply.OSCILLATES:
        assert f_mhz == pytest.approx(1e-6 / period_s, rel=1e-3)
    else:
        assert f_mhz is None


def test_stopped_ring_keeps_its_current_and_no_frequency():
    status, f_mhz, swing_frac, idd_ma = supply.oscillation(wave(np.full_like(TIME, 0.4), current=-30e-6), VDD)
    assert (status, f_mhz, swing_frac) == (supply.STOPPED, None, 0.0)
    assert idd_ma == pytest.approx(0.03, rel=1e-9)


def test_current_is_the_mean_over_whole_periods():
    # 40 uA at the peaks of the phase, 20 uA in its troughs: 30 uA over whole periods
    ph0 = sine(1e-9, 1.0)
    found = supply.oscillation(wave(ph0, current=-(30e-6 + 10e-6 * np.sin(2 * np.pi * (TIME - 5e-9) / 1e-9))), VDD)
    assert found[3] == pytest.approx(0.03, rel=1e-3)
    assert found[1] == pytest.approx(1000, rel=1e-4)


# start from the supply ramp

def test_growing_oscillation_starts():
    assert supply.free_start(wave(sine(1e-9, 1.0, growth_s=10e-9)), VDD) == (supply.STARTS, pytest.approx(1 / VDD,
                                                                                                           rel=1e-3))


@pytest.mark.parametrize("fraction, expected", [(0.299, supply.NO_START), (0.301, supply.STARTS)])
def test_start_needs_a_final_swing_over_the_limit(fraction, expected):
    started, swing_frac = supply.free_start(wave(sine(1e-9, fraction * VDD, growth_s=10e-9)), VDD)
    assert started == expected
    assert swing_frac == pytest.approx(fraction, rel=1e-3)


def test_ring_at_rest_after_the_ramp_does_not_start():
    ramp = np.clip(TIME / 1e-9, 0, 1) * 0.45
    assert supply.free_start(wave(ramp), VDD) == (supply.NO_START, pytest.approx(0.0, abs=1e-12))


# the ratio decision and the bisection

@pytest.mark.parametrize("own, expected", [(2.9261, True), (2.9259, False), (2.926, False)])
def test_own_ratio_against_the_boundary(own, expected):
    assert supply.starts_by_ratio(own, 2.926) is expected


def started_above(edge):
    return lambda ratio: study.Outcome(ratio, ratio, 1.0 if ratio > edge else 0.0, ratio > edge)


# the study's bracket tests up to 6 - 4.5 / 1024 = 5.9956, from where the next takes over at 18 / 1024 a step
@pytest.mark.parametrize("edge, within", [(2.926, 4.5 / 1024), (5.995, 4.5 / 1024), (5.996, 18.01 / 1024),
                                          (5.999, 18.01 / 1024), (6.001, 18.01 / 1024), (8.1, 18.01 / 1024)])
def test_bracketed_bisection_finds_the_edge_in_either_bracket(edge, within):
    boundary, outcomes = supply.bracketed(started_above(edge))
    assert boundary == pytest.approx(edge, abs=within)
    assert len(outcomes) == study.STEPS


def test_bracketed_bisection_in_the_study_bracket_is_the_study():
    assert supply.bracketed(started_above(2.926))[0] == study.bisect(started_above(2.926))[0]


@pytest.mark.parametrize("edge, says", [(30.0, "at rest at every step"), (1.0, "started at every step")])
def test_bracketed_bisection_outside_every_bracket_fails(edge, says):
    with pytest.raises(supply.SupplyError, match=says):
        supply.bracketed(started_above(edge))


# least supply, lesser current, matched frequency

def points_at(supplies, failing=()):
    return [point(vdd=vdd, name=name, free=supply.NO_START if (vdd, name) in failing else supply.STARTS)
            for vdd in supplies for name in supply.INPUTS]


@pytest.mark.parametrize("supplies", [(1.2, 1.0, 0.9), (0.9, 1.0, 1.2)])
def test_lowest_supply_in_either_order(supplies):
    assert supply.lowest_supply(points_at(supplies), "ring3") == 0.9
    assert supply.lowest_supply(points_at(supplies, failing={(0.9, "vin_hi")}), "ring3") == 1.0
    stopped = [replace(found, status=supply.STOPPED, f_mhz=None) if found.vdd == 0.9 and found.input == "vin_lo"
               else found for found in points_at(supplies)]
    assert supply.lowest_supply(stopped, "ring3") == 1.0
    assert supply.lowest_supply(points_at(supplies), "csring3") is None


def test_lesser_current_in_either_order():
    low, high = point(ring="ring3", idd_ma=0.0418), point(ring="csring3", idd_ma=0.0419)
    assert supply.lesser_current(low, high) is low
    assert supply.lesser_current(high, low) is low
    assert supply.lesser_current(low, replace(high, idd_ma=0.0418)) is low


CURVE = [point(name="vin_lo", vin=0.7, f_mhz=400.0, idd_ma=0.04), point(name="mid", vin=0.8, f_mhz=600.0,
                                                                        idd_ma=0.05),
         point(name="vin_hi", vin=0.9, f_mhz=800.0, idd_ma=0.07)]


@pytest.mark.parametrize("order", [CURVE, CURVE[::-1]])
def test_matched_frequency_by_hand(order):
    # 700 MHz lies halfway from 600 to 800 MHz: 0.85 V in and halfway from 50 to 70 uA
    assert supply.at_frequency(order, 700.0) == (pytest.approx(0.85), pytest.approx(0.06))
    assert supply.at_frequency(order, 400.0) == (pytest.approx(0.7), pytest.approx(0.04))
    assert supply.kvco(order) == pytest.approx(2000.0)


@pytest.mark.parametrize("target", [399.9, 800.1])
def test_matched_frequency_outside_the_span(target):
    assert supply.at_frequency(CURVE, target) is None


def test_matched_frequency_between_the_running_neighbours():
    # the ring stops at vin_hi, as ring3 at 0.9 V: 500 MHz still lies between the two inputs that run, 700 MHz not
    stopped_high = [CURVE[0], CURVE[1], replace(CURVE[2], f_mhz=None, status=supply.STOPPED)]
    assert supply.at_frequency(stopped_high, 500.0) == (pytest.approx(0.75), pytest.approx(0.045))
    assert supply.at_frequency(stopped_high, 700.0) is None
    assert supply.at_frequency([CURVE[0], replace(CURVE[1], f_mhz=None, status=supply.STOPPED), CURVE[2]],
                               500.0) is None
    assert supply.kvco(stopped_high) is None


def test_matched_frequency_needs_a_rising_frequency():
    falling = [CURVE[0], replace(CURVE[1], f_mhz=350.0), CURVE[2]]
    # 375 MHz is passed falling from 0.7 to 0.8 V, which does not count, and rising from 0.8 to 0.9 V
    assert supply.at_frequency(falling[:2], 375.0) is None
    assert supply.at_frequency(falling, 375.0)[0] == pytest.approx(0.8 + 0.1 * 25 / 450)
    assert supply.at_frequency(falling, 500.0) == (pytest.approx(0.8 + 0.1 * 150 / 450), pytest.approx(
        0.05 + 0.02 * 150 / 450))


def test_summary_compares_power_at_matched_frequency():
    rival = [replace(found, ring="csring3", f_mhz=found.f_mhz + 100, idd_ma=found.idd_ma * 2) for found in CURVE]
    lower = [replace(found, vdd=0.9) for found in CURVE]
    lines = supply.summary(CURVE + rival + lower)
    assert "at 1.20 V and mid input ring3 draws less: 50.00 uA against csring3's 100.00 uA (2.00 times)" in lines
    # csring3 runs at 700 MHz on 0.1 mA at 1.2 V, 120 uW; ring3 at 0.9 V halfway from 600 to 800 MHz on 0.06 mA,
    # 54 uW, and at 1.2 V on the same current, 72 uW
    assert ("ring3 at 0.90 V at csring3's 1.20 V f0 of 700.0 MHz: 0.8500 V in, 700.0 MHz, 60.00 uA, 54.00 uW "
            "(linear between its inputs); csring3 takes 120.00 uW, 2.22 times as much, and 1.67 times the current"
            in lines)
    assert any(line.startswith("ring3 at 1.20 V at csring3's 1.20 V f0 of 700.0 MHz: 0.8500 V in") and
               "72.00 uW" in line and "1.67 times as much" in line for line in lines)


def test_summary_takes_the_run_at_the_matched_input():
    rival = [replace(found, ring="csring3", f_mhz=found.f_mhz + 100, idd_ma=found.idd_ma * 2) for found in CURVE]
    run = point(name=supply.MATCHED, vin=0.8512, f_mhz=702.0, idd_ma=0.061)
    lines = supply.summary(CURVE + rival + [run])
    assert ("ring3 at 1.20 V at csring3's 1.20 V f0 of 700.0 MHz: 0.8512 V in, 702.0 MHz, 61.00 uA, 73.20 uW (run); "
            "csring3 takes 120.00 uW, 1.64 times as much, and 1.64 times the current" in lines)
    # the run at the matched input is not one of the span's inputs
    assert supply.lowest_supply(CURVE + [replace(run, free_start=supply.NO_START)], "ring3") == 1.2


def test_summary_says_where_the_frequency_is_out_of_reach():
    rival = [replace(found, ring="csring3", f_mhz=found.f_mhz + 300) for found in CURVE]
    assert "ring3 at 1.20 V at csring3's 1.20 V f0 of 900.0 MHz: not within its running span" in \
        supply.summary(CURVE + rival)


# decks and netlists

def test_decks_are_the_benches_at_the_supply():
    corner = supply.tt_corner(ROOT / "signoff/ring3.limits.toml")
    kicked = supply.deck("csring3", corner, 0.805, 0.9, "/pdk", ramp=False).splitlines()
    ramped = supply.deck("ring3", corner, 0.845, 1.0, "/pdk", ramp=True).splitlines()
    tune, startup = ((ROOT / f"benches/{name}.sp").read_text() for name in ("tune", "startup"))
    kick = next(line for line in tune.splitlines() if line.startswith("ikick"))
    assert kick in kicked and not any(line.startswith("ikick") for line in ramped)
    assert "tran 3p 40n" in tune and ".tran 3p 40n 0 3p" in kicked and ".tran 3p 40n 0 3p" in ramped
    assert "vring vddr 0 0.9" in kicked and "vdig vdig 0 0.9" in kicked
    assert "vring vddr 0 pwl(0 0 1n {vdd})" in startup and "vring vddr 0 pwl(0 0 1n 1)" in ramped
    assert "vdig vdig 0 1" in ramped
    assert next(line for line in startup.splitlines() if line.startswith("cextra")) in ramped
    assert "xdut vin ph0 ph1 ph2 vddr 0 csring3" in kicked and ".temp 27" in kicked
    assert sum(line.endswith("sky130_fd_sc_hd__dfxtp_1") and " vdig vdig " in line for line in kicked) == 3


@pytest.mark.parametrize("cell", supply.RINGS)
def test_extracted_netlist_of_the_design_is_taken(tmp_path, cell):
    design = load(ROOT / f"designs/{cell}.toml")
    (tmp_path / f"{cell}.spice").write_text(render_design(design, "a test"))
    assert supply.extracted_netlist(tmp_path, cell, design, ROOT / f"designs/{cell}.toml") == tmp_path / f"{cell}.spice"


def test_extracted_netlist_missing_fails_with_the_steps_that_write_it(tmp_path):
    design = load(ROOT / "designs/csring3.toml")
    with pytest.raises(supply.SupplyError, match=re.escape("no extracted netlist of csring3")) as caught:
        supply.extracted_netlist(tmp_path, "csring3", design, ROOT / "designs/csring3.toml")
    assert "make netlist layout DESIGN=designs/csring3.toml" in str(caught.value)
    assert "signoff extract signoff/csring3.toml" in str(caught.value)


def test_extracted_netlist_of_other_sizes_or_cell_fails(tmp_path):
    design = load(ROOT / "designs/ring3.toml")
    text = render_design(design, "a test")
    pmos = f"w={design['pmos']['w_um']} l={design['pmos']['l_um']}"
    assert pmos in text
    (tmp_path / "ring3.spice").write_text(text.replace(pmos, f"w=2.2 l={design['pmos']['l_um']}", 1))
    with pytest.raises(supply.SupplyError, match="other devices than designs/ring3.toml"):
        supply.extracted_netlist(tmp_path, "ring3", design, ROOT / "designs/ring3.toml")
    (tmp_path / "ring3.spice").write_text(text.replace(".subckt ring3", ".subckt ring4"))
    with pytest.raises(supply.SupplyError, match="holds no subcircuit ring3"):
        supply.extracted_netlist(tmp_path, "ring3", design, ROOT / "designs/ring3.toml")


def test_study_without_an_extracted_netlist_fails_before_any_run(tmp_path, capsys):
    out = tmp_path / "supply.csv"
    assert main(["rival-study", "--extracted", str(tmp_path), "--out", str(out), "--work", str(tmp_path)]) == 1
    assert "error: no extracted netlist of ring3" in capsys.readouterr().err
    assert not out.exists()


@pytest.mark.parametrize("supplies", [(1.2, 1.2), (1.2, 0.0), ()])
def test_supplies_must_be_distinct_and_positive(tmp_path, supplies):
    files = {cell: ROOT / f"designs/{cell}.toml" for cell in supply.RINGS}
    with pytest.raises(supply.SupplyError, match="not distinct positive voltages"):
        supply.study_supplies(files, ROOT / "signoff/ring3.limits.toml", tmp_path, tmp_path, supplies)


def test_repeated_supply_on_the_command_line_is_run_once(tmp_path, capsys):
    # the repeat is dropped before the study, which then stops at the missing netlist, not at the supplies
    assert main(["rival-study", "--supply", "1.0", "--supply", "1.0", "--extracted", str(tmp_path), "--out",
                 str(tmp_path / "supply.csv"), "--work", str(tmp_path)]) == 1
    assert "no extracted netlist of ring3" in capsys.readouterr().err


# waveform files

def test_raw_file_read_and_held_to_its_length(tmp_path):
    time = np.linspace(0, 10e-9, 101)
    raw = write_raw(tmp_path / "deck.raw", [time, np.full_like(time, 0.8), 0.6 + 0.5 * np.sin(2e9 * time),
                                            np.full_like(time, -4e-5)])
    found = supply.read_wave(raw, run_ns=10)
    assert found.time[-1] == pytest.approx(10e-9) and found.current[0] == pytest.approx(-4e-5)
    with pytest.raises(supply.SupplyError, match="ends at 10.000 ns, before 40 ns"):
        supply.read_wave(raw)


def test_garbled_or_missing_raw_file_fails(tmp_path):
    time = np.linspace(0, 40e-9, 101)
    raw = write_raw(tmp_path / "deck.raw", [time, time, time, time])
    cut = tmp_path / "cut.raw"
    cut.write_bytes(raw.read_bytes()[:-400])
    with pytest.raises(supply.SupplyError):
        supply.read_wave(cut)
    (tmp_path / "text.raw").write_text("Title: nothing\nBinary:\nnot numbers\n")
    with pytest.raises(supply.SupplyError):
        supply.read_wave(tmp_path / "text.raw")
    with pytest.raises(supply.SupplyError, match="wrote no output"):
        supply.read_wave(tmp_path / "missing.raw")
    other = write_raw(tmp_path / "other.raw", [time, time, time], names=("time", "v(vin)", "v(ph1)"))
    with pytest.raises(supply.SupplyError, match="cannot be read"):
        supply.read_wave(other)


# the table

def test_table_written_and_read_back(tmp_path):
    points = [replace(found, own_ratio=6.0335, boundary_ratio=5.1, ramp_confirmed=True) for found in CURVE]
    points += [replace(found, ring="csring3", status=supply.STOPPED, f_mhz=None, free_start=supply.NO_START)
               for found in CURVE]
    path = supply.write(points, tmp_path / "supply.csv", "a test", "run 2026-12-23 07:17 UTC at commit 0000000")
    assert path.read_text().startswith("# written by a test\n# run 2026-12-23 07:17 UTC at commit 0000000\n")
    assert supply.read(path) == points
    assert "ring3,1.2,mid,0.8,oscillates,600,0.8,0.05,60,starts,0.8,5.1,true,6.0335,true" in path.read_text()
    assert "csring3,1.2,mid,0.8,stopped,,0.8,0.05,60,no start,0.8,,,," in path.read_text()


GOOD = ("ring3,1.2,mid,0.845,oscillates,625.1,0.85,0.0418,50.2,starts,0.8,2.926,true,6.0335,true")


@pytest.mark.parametrize("row, says", [
    (GOOD.replace("oscillates,625.1", "stopped,0"), "stopped ring has none"),
    (GOOD.replace("oscillates,625.1", "oscillates,"), "running one a positive one"),
    (GOOD.replace("oscillates,625.1", "oscillates,0"), "running one a positive one"),
    (GOOD.replace("oscillates", "runs"), "status 'runs'"),
    (GOOD.replace("ring3,", "ring5,", 1), "ring 'ring5'"),
    (GOOD.replace(",mid,", ",middle,"), "input 'middle'"),
    (GOOD.replace("0.0418", "0.04l8"), "idd_ma is '0.04l8'"),
    (GOOD.replace("0.0418", "nan"), "not a finite number"),
    (GOOD.replace("1.2,mid", "-1.2,mid"), "not a positive supply"),
    (GOOD.replace("6.0335,true", "6.0335,false"), "does not follow"),
    (GOOD.replace("6.0335,true", "2.9,true"), "does not follow"),
    (GOOD.replace(",starts,", ",started,"), "free_start 'started'"),
    (GOOD.replace(",true,6", ",yes,6"), "ramp_confirmed is 'yes'"),
    (GOOD + ",extra", "fields"),
    (GOOD + "\n" + GOOD, "twice"),
])
def test_garbled_table_fails(tmp_path, row, says):
    path = tmp_path / "supply.csv"
    path.write_text("# written by a test\n" + ",".join(supply.COLUMNS) + "\n" + row + "\n")
    with pytest.raises(supply.SupplyError, match=says):
        supply.read(path)


def test_good_row_reads(tmp_path):
    path = tmp_path / "supply.csv"
    path.write_text("# written by a test\n" + ",".join(supply.COLUMNS) + "\n" + GOOD + "\n")
    (found,) = supply.read(path)
    assert (found.f_mhz, found.idd_ma, found.starts_by_ratio) == (625.1, 0.0418, True)
    assert found.power_uw == pytest.approx(1.2 * 41.8)


def test_missing_or_headless_table_fails(tmp_path):
    with pytest.raises(supply.SupplyError, match="no supply study table"):
        supply.read(tmp_path / "missing.csv")
    (tmp_path / "headless.csv").write_text(GOOD + "\n")
    with pytest.raises(supply.SupplyError, match="does not start with the columns"):
        supply.read(tmp_path / "headless.csv")


# the committed run against the sign-off record and the committed start-up study

def committed():
    points = supply.read(TABLE)
    return {(found.ring, found.vdd, found.input): found for found in points}


def test_committed_table_covers_both_rings_at_every_supply_and_input():
    assert TABLE.read_text().startswith("# written by python -m sesringsizer rival-study from build/extracted/")
    grid = {(ring, vdd, name) for ring in supply.RINGS for vdd in supply.SUPPLIES for name in supply.INPUTS}
    assert grid <= set(committed())
    for extra in set(committed()) - grid:
        assert extra[0] == "ring3" and extra[2] == supply.MATCHED and extra[1] in supply.SUPPLIES


def test_committed_ring3_at_the_sign_off_supply_matches_the_extracted_tune_bench():
    # the tune bench of the last whole sign-off, on the same extracted ring at tt and mid input: 629.553 MHz and
    # 42.934 uA; a second simulation of the same deck, so 1 % catches anything that is not the same ring
    values = {(row["row"], row["where"]): row["value"] for row in record_files.read_values(RECORD)}
    mid = committed()["ring3", 1.2, "mid"]
    assert mid.status == supply.OSCILLATES
    assert values["f0", "tt"] == pytest.approx(629.553)
    assert mid.f_mhz == pytest.approx(values["f0", "tt"], rel=0.01)
    assert mid.idd_ma == pytest.approx(values["current", "tt"], rel=0.01)
    assert mid.swing_frac >= 0.6


def test_committed_boundary_at_the_sign_off_supply_is_the_study():
    # the same bisection of the same schematic at the same supply as tests/cases/startup_boundary.csv
    mid = committed()["ring3", 1.2, "mid"]
    assert mid.boundary_ratio == pytest.approx(study.read(BOUNDARY)["tt"][0], rel=0.02)
    assert mid.own_ratio == pytest.approx(study.ratio_of(load(ROOT / "designs/ring3.toml")), rel=1e-4)


def test_committed_rival_at_the_sign_off_supply_is_its_sizing():
    # the study's kicked run at 1.2 V is the tune bench's run at mid input
    rows = {row["row"]: row["value"] for row in record_files.read_values(ROOT / "runs/signoff_csring3.csv")
            if row["where"] == "tt"}
    mid = committed()["csring3", 1.2, "mid"]
    assert mid.f_mhz == pytest.approx(rows["f0"], rel=0.01)
    assert mid.idd_ma == pytest.approx(rows["current"], rel=0.02)


def test_committed_ratio_decision_agrees_with_the_ramp_at_vin_hi():
    # the bisection is of the schematic at vin_hi, so there its decision and the extracted ring's start from the
    # supply ramp must agree at every supply
    table = committed()
    for vdd in supply.SUPPLIES:
        found = table["ring3", vdd, "vin_hi"]
        assert found.starts_by_ratio == (found.free_start == supply.STARTS), vdd


def test_the_run_line_names_the_commit_that_make_wrote_and_fails_without_it(tmp_path):
    from datetime import datetime, timezone
    work, now = tmp_path / "supply", datetime(2100, 1, 1, 7, 17, tzinfo=timezone.utc)
    with pytest.raises(supply.SupplyError, match="supply.commit is missing"):
        supply.run_line(work, now)
    (tmp_path / "supply.commit").write_text("d4b994a\n")
    line = supply.run_line(work, now)
    assert line == "run 2100-01-01 07:17 UTC at commit d4b994a"
    assert supply.RUN_LINE.fullmatch(f"# {line}")
    (tmp_path / "supply.commit").write_text("d4b994a\n M Makefile\n")
    assert supply.run_line(work, now).endswith(" at commit d4b994a (with uncommitted changes)")
    (tmp_path / "supply.commit").write_text("no commit\n")
    with pytest.raises(supply.SupplyError, match="does not start with a commit hash"):
        supply.run_line(work, now)
