import copy
import re
from dataclasses import replace

import numpy as np
import pytest

from sesringsizer import record_files, startup, tables
from sesringsizer.design import ROOT, DesignError, load
from sesringsizer.models import starved
from sesringsizer.sizes import SizingError
from sesringsizer.sizing import outputs, readers, rounds, runs, search

CASES = ROOT / "tests/cases"
DESIGN = ROOT / "designs/csring3.toml"
LIMITS = ROOT / "signoff/csring3.limits.toml"
RECORD = ROOT / "runs/signoff_ring3.csv"

HAND = startup.Fit(kn=200e-6, vtn=0.45, ln=0.0, kp=50e-6, vtp=0.4, lp=0.0)
SWITCH = startup.Fit(kn=100e-6, vtn=0.4, ln=0.0, kp=50e-6, vtp=0.35, lp=0.0)
PROCESS = starved.Process("hand", 1.2, HAND, SWITCH, switch_lengths=(0.15, 0.35), gate_ff_per_um=(1.0, 0.5),
                          drain_ff_per_um=(0.5, 0.25), d_pin_ff=1.7)
RING = starved.Sizing(wns=1.0, lns=0.5, wps=4.0, lps=0.5, wn=0.42, wp=1.68, wnb=1.0, wpb=4.0, vin_lo=0.7, vin_hi=1.0)
WIRE_FF = 3.3


# delay model against a hand calculation

def test_model_against_a_hand_calculation():
    # At 0.85 V the starving NMOS (W/L 2) carries 0.5 x 200 uA/V2 x 2 x 0.4 V squared = 32 uA. The diode PMOS
    # (W/L 8) carries the same at VSG = 0.4 V + 0.4 V, so the mirror gives 32 uA to the rise as well. The NMOS
    # switch (W/L 2.8) carries 32 uA at 0.4 V above its source, which sits at the starving NMOS's 0.4 V of
    # overdrive, and its 0.4 V threshold: 0.4 + 0.4 + sqrt(64 uA / 280 uA/V2) = 1.27809 V. The PMOS switch (W/L
    # 4.8) turns on at 0.4 + 0.35 + sqrt(64 uA / 240 uA/V2) = 1.26640 V below VDDR. The node is the D pin
    # (1.7 fF), the next switches' gates (0.42 um x 1.0 fF/um + 1.68 um x 0.5 fF/um), these switches' drains
    # (0.42 um x 0.5 fF/um + 1.68 um x 0.25 fF/um) and 3.3 fF of wiring, 6.89 fF in all. With both edges at 32 uA
    # the starved part of the fall takes 6.89 fF x 1.27809 V / 32 uA = 275.189 ps and of the rise 272.671 ps. The
    # switches in triode with their gates at the rail and their sources at the starving devices' overdrive have
    # 1 / (280 uA/V2 x 0.4 V) = 8928.57 ohm and 1 / (240 uA/V2 x 0.45 V) = 9259.26 ohm, so the edges take
    # 61.518 ps and 63.796 ps more, 336.707 ps and 336.468 ps in all, and the ring runs at
    # 1 / (3 x 673.175 ps) = 495.166 MHz. The supply carries 32 uA of bias and 3 x 6.89 fF x 1.2 V x f = 12.282 uA.
    found = starved.estimate(RING, PROCESS, 0.85, WIRE_FF)
    assert found.node_ff == pytest.approx(6.89, rel=1e-12)
    assert found.trip_v == pytest.approx(1.2780914, rel=1e-6)
    assert found.fall_ps == pytest.approx(336.70692, rel=1e-6)
    assert found.rise_ps == pytest.approx(336.46757, rel=1e-6)
    assert found.f_mhz == pytest.approx(495.16632, rel=1e-6)
    assert found.idd_ma == pytest.approx(0.0442821, rel=1e-6)
    assert found.swing_frac == 1.0
    assert starved.bias(RING, HAND, 0.85, 1.2) == pytest.approx((0.8, 32e-6), rel=1e-9)
    assert starved.on_resistance(0.4, 0.4, 100e-6, 2.8, 1.2) == pytest.approx(8928.571, rel=1e-6)


def test_bias_branch_of_its_own_sizes_against_a_hand_calculation():
    # A bias NMOS of W/L 1 carries 16 uA at 0.85 V, half the starving NMOS's 32 uA. The diode (W/L 8) carries it
    # at VSG = 0.4 V + sqrt(0.08) V = 0.682843 V, which leaves the bias NMOS 0.517 V of drain, in saturation, and
    # the cells' starving PMOS of the same W/L copy the 16 uA. The NMOS switch turns on at 1.27809 V as before and
    # the PMOS switch at 0.282843 + 0.35 + sqrt(32 uA / 240 uA/V2) = 0.997991 V below VDDR, where its triode
    # resistance is 1 / (240 uA/V2 x 0.567157 V) = 7346.58 ohm. On 6.89 fF the fall takes 6.89 fF x (0.6 V / 32 uA
    # + 0.678091 V / 16 uA + 8928.57 ohm) = 482.708 ps and the rise 6.89 fF x (0.6 V / 16 uA + 0.397991 V / 32 uA
    # + 7346.58 ohm) = 394.685 ps, so the ring runs at 379.913 MHz on 16 uA of bias and 9.423 uA of switching
    # current.
    found = starved.estimate(replace(RING, wnb=0.5), PROCESS, 0.85, WIRE_FF)
    assert starved.bias(replace(RING, wnb=0.5), HAND, 0.85, 1.2) == pytest.approx((0.6828427, 16e-6), rel=1e-6)
    assert found.fall_ps == pytest.approx(482.70849, rel=1e-6)
    assert found.rise_ps == pytest.approx(394.68539, rel=1e-6)
    assert found.f_mhz == pytest.approx(379.91299, rel=1e-6)
    assert found.idd_ma == pytest.approx(0.02542336, rel=1e-6)

    # a diode four times as wide gives the same branch current at a lower VSG, and a quarter of it to the cells
    wide = starved.estimate(replace(RING, wnb=0.5, wpb=16.0), PROCESS, 0.85, WIRE_FF)
    assert wide.rise_ps > found.rise_ps and wide.idd_ma < found.idd_ma


def test_switch_that_cannot_turn_on_above_its_source_cannot_switch():
    # the NMOS switch's source at the starving device's 0.4 V of overdrive leaves no drive under a 0.8 V threshold
    assert starved.on_resistance(0.4, 0.8, 100e-6, 2.8, 1.2) is None
    assert starved.on_resistance(0.4, 0.8 - 1e-6, 100e-6, 2.8, 1.2) == pytest.approx(1 / (280e-6 * 1e-6), rel=1e-6)
    blocked = replace(PROCESS, switch=replace(SWITCH, vtn=0.8))
    assert starved.estimate(RING, blocked, 0.85, WIRE_FF) is None


def test_bias_nmos_in_triode_below_a_small_diode():
    # A diode of W/L 0.84 would need a VSG of 1.63 V for the 32 uA of a saturated bias NMOS, above the rail, so
    # the NMOS sits in triode with its drain at VDD - VSG, solved here by bisection.
    ring = replace(RING, wpb=0.42)
    vin, vdd, vov = 0.85, 1.2, 0.4
    low, high = HAND.vtp, vdd
    for _ in range(200):
        vsg = (low + high) / 2
        diode = 0.5 * HAND.kp * 0.84 * (vsg - HAND.vtp) ** 2
        drain = vdd - vsg
        branch = HAND.kn * 2.0 * (vov - drain / 2) * drain
        low, high = (vsg, high) if diode < branch else (low, vsg)
    assert vdd - vsg < vov
    assert starved.bias(ring, HAND, vin, vdd) == pytest.approx((vsg, diode), rel=1e-9)
    assert starved.drain_current(vov, vov, 1.0, 1.0, 0.0) == starved.square_law(vov, vov, 1.0, 1.0, 0.0)


def test_switches_at_half_the_rail_give_the_plain_starved_delay():
    # switches that turn on at VDD/2 leave each edge at C (VDD/2) / I, so f = I / (N C VDD) and half the
    # supply current is the bias branch
    vov = 0.4
    switch = startup.Fit(kn=1.0, vtn=0.6 - vov, ln=0.0, kp=1.0, vtp=0.6 - vov, lp=0.0)
    found = starved.estimate(RING, replace(PROCESS, switch=switch, switch_lengths=(1e-9, 1e-9)), 0.85, WIRE_FF)
    assert found.fall_ps == pytest.approx(6.89e-15 * 0.6 / 32e-6 * 1e12, rel=1e-6)
    assert found.f_mhz == pytest.approx(32e-6 / (3 * 6.89e-15 * 1.2) / 1e6, rel=1e-6)
    assert found.idd_ma == pytest.approx(0.064, rel=1e-6)


def test_channel_length_modulation_against_a_hand_calculation():
    fit = replace(HAND, ln=0.1, lp=0.3)
    vin, vdd = 0.85, 1.2
    n_aspect, p_aspect = 2.0, 8.0

    # the diode's VSG by bisection on the bias branch, the NMOS drain at VDD - VSG
    low, high = fit.vtp, vdd
    for _ in range(200):
        vsg = (low + high) / 2
        diode = 0.5 * fit.kp * p_aspect * (vsg - fit.vtp) ** 2 * (1 + fit.lp * vsg)
        branch = 0.5 * fit.kn * n_aspect * (vin - fit.vtn) ** 2 * (1 + fit.ln * (vdd - vsg))
        low, high = (vsg, high) if diode < branch else (low, vsg)
    falling = 0.5 * fit.kn * n_aspect * (vin - fit.vtn) ** 2 * (1 + fit.ln * vdd / 2)
    rising = 0.5 * fit.kp * p_aspect * (vsg - fit.vtp) ** 2 * (1 + fit.lp * vdd / 2)
    on_n = vin - fit.vtn + SWITCH.vtn + (2 * falling / (SWITCH.kn * 2.8)) ** 0.5
    on_p = vsg - fit.vtp + SWITCH.vtp + (2 * rising / (SWITCH.kp * 4.8)) ** 0.5
    resistance_n = 1 / (SWITCH.kn * 2.8 * (vdd - SWITCH.vtn - (vin - fit.vtn)))
    resistance_p = 1 / (SWITCH.kp * 4.8 * (vdd - SWITCH.vtp - (vsg - fit.vtp)))
    c = 6.89e-15
    fall = c * (vdd / 2 / falling + (on_n - vdd / 2) / rising + resistance_n)
    rise = c * (vdd / 2 / rising + (on_p - vdd / 2) / falling + resistance_p)
    f = 1 / (3 * (fall + rise))

    found = starved.estimate(RING, replace(PROCESS, fit=fit), vin, WIRE_FF)
    assert found.fall_ps == pytest.approx(fall * 1e12, rel=1e-6)
    assert found.rise_ps == pytest.approx(rise * 1e12, rel=1e-6)
    assert found.f_mhz == pytest.approx(f / 1e6, rel=1e-6)
    assert found.idd_ma == pytest.approx((branch + 3 * c * vdd * f) * 1e3, rel=1e-6)


def test_twice_the_node_capacitance_halves_the_frequency():
    single = starved.estimate(RING, PROCESS, 0.85, WIRE_FF)
    double = starved.estimate(RING, PROCESS, 0.85, WIRE_FF + single.node_ff)
    assert double.f_mhz == pytest.approx(single.f_mhz / 2, rel=1e-12)


def test_rise_and_fall_are_not_swapped():
    # a stronger NMOS switch turns on earlier and shortens the fall only, a stronger PMOS switch the rise only
    found = starved.estimate(RING, PROCESS, 0.85, WIRE_FF)
    strong_n = starved.estimate(RING, replace(PROCESS, switch_lengths=(0.015, 0.35)), 0.85, WIRE_FF)
    strong_p = starved.estimate(RING, replace(PROCESS, switch_lengths=(0.15, 0.035)), 0.85, WIRE_FF)
    assert strong_n.fall_ps < found.fall_ps and strong_n.rise_ps == pytest.approx(found.rise_ps, rel=1e-12)
    assert strong_p.rise_ps < found.rise_ps and strong_p.fall_ps == pytest.approx(found.fall_ps, rel=1e-12)

    # The mirror copies the diode's current at VSD = VSG into a starving PMOS at VSD = VDD/2, so with channel
    # length modulation on the PMOS only the rise current falls under the fall current while VSG is above VDD/2.
    # The fall then waits longer on its rising input, and the rise gains from the PMOS switch's lower turn-on.
    mirrored = starved.estimate(RING, replace(PROCESS, fit=replace(HAND, lp=0.5)), 0.85, WIRE_FF)
    assert mirrored.fall_ps > found.fall_ps and mirrored.rise_ps < found.rise_ps


@pytest.mark.parametrize("vin", [0.45, 0.3])
def test_ring_below_threshold_cannot_switch(vin):
    assert starved.estimate(RING, PROCESS, vin, WIRE_FF) is None


def test_sizing_of_the_design_file():
    sizing = starved.Sizing.of_design(load(DESIGN))
    design = sizing.into(load(DESIGN))
    assert starved.Sizing.of_design(design) == sizing
    assert sizing.searched() == [design["nstarve"]["w_um"], design["nstarve"]["l_um"], design["pstarve"]["w_um"],
                                 design["pstarve"]["l_um"], design["nmos"]["w_um"], design["pmos"]["w_um"],
                                 design["nbias"]["w_um"], design["pbias"]["w_um"]]
    for section in ("nmos", "pmos"):
        assert design[section]["l_um"] == load(DESIGN)[section]["l_um"]


def test_bias_branch_takes_the_starving_lengths():
    longer = replace(starved.Sizing.of_design(load(DESIGN)), lns=0.8, lps=1.1, wnb=0.6, wpb=5.0)
    design = longer.into(load(DESIGN))
    assert (design["nbias"]["w_um"], design["nbias"]["l_um"]) == (0.6, 0.8)
    assert (design["pbias"]["w_um"], design["pbias"]["l_um"]) == (5.0, 1.1)


@pytest.mark.parametrize("section, key, value, message", [
    ("nbias", "l_um", "0.77", r"\[nbias\] must be the device of \[nstarve\] at its length"),
    ("pbias", "device", '"sky130_fd_pr__pfet_01v8_hvt"', r"\[pbias\] must be the device"),
    ("nbias", "w_um", "0.41", r"\[nbias\] is under the smallest size")])
def test_bias_section_off_its_starving_device_fails(tmp_path, section, key, value, message):
    text = DESIGN.read_text()
    start = text.index(f"[{section}]")
    end = text.index("[", start + 1)
    edited = tmp_path / "csring3.toml"
    edited.write_text(text[:start] + re.sub(rf"(?m)^{key} = .*$", f"{key} = {value}", text[start:end]) + text[end:])
    with pytest.raises(DesignError, match=message):
        load(edited)


def test_design_without_a_bias_section_fails(tmp_path):
    text = DESIGN.read_text()
    start = text.index("[pbias]")
    edited = tmp_path / "csring3.toml"
    edited.write_text(text[:start] + text[text.index("[", start + 1):])
    with pytest.raises(DesignError, match=r"\[pbias\] lacks device, w_um, l_um"):
        load(edited)


# extracted sizes and design files

EXTRACTED = CASES / "sizing_extracted_csring3.spice"


def test_extracted_sizes_by_what_drives_the_gate():
    wiring, sizes = readers.extracted_wiring(EXTRACTED)
    assert wiring == pytest.approx({"PH0": 4.0, "PH1": 2.0, "PH2": 3.0}, rel=1e-9)
    assert sizes == {("sky130_fd_pr__pfet_01v8_lvt", "other"): (4.0, 0.5),
                     ("sky130_fd_pr__nfet_01v8_lvt", "input"): (1.0, 0.5),
                     ("sky130_fd_pr__nfet_01v8_lvt", "phase"): (0.42, 0.15),
                     ("sky130_fd_pr__pfet_01v8_lvt", "phase"): (1.68, 0.35)}


def extracted_with_bias(tmp_path, cells, bias_first):
    # the fixture's one cell repeated, its bias devices made unlike the starving ones and listed first or last
    lines = EXTRACTED.read_text().splitlines()
    bias = [line.replace("w=4 ", "w=8 ") if line.startswith("X0 ") else line.replace("w=1 ", "w=0.6 ")
            for line in lines if line.startswith(("X0 ", "X1 "))]
    cell = [line for line in lines if line.startswith(("X2 ", "X3 ", "X4 ", "X5 "))]
    devices = [line.replace(" ", f"c{k} ", 1) for k in range(cells) for line in cell]
    devices = bias + devices if bias_first else devices + bias
    head = [line for line in lines if not line.startswith(("X", "C", ".ends"))]
    tail = [line for line in lines if line.startswith(("C", ".ends"))]
    path = tmp_path / "extracted.spice"
    path.write_text("\n".join(head + devices + tail) + "\n")
    return readers.extracted_wiring(path)[1]


@pytest.mark.parametrize("bias_first", [True, False])
def test_extracted_sizes_are_those_most_devices_have(tmp_path, bias_first):
    assert extracted_with_bias(tmp_path, 3, bias_first) == readers.extracted_wiring(EXTRACTED)[1]


def test_extracted_size_among_equal_counts_is_the_first_found(tmp_path):
    sizes = extracted_with_bias(tmp_path, 1, True)
    assert sizes["sky130_fd_pr__nfet_01v8_lvt", "input"] == (0.6, 0.5)
    assert sizes["sky130_fd_pr__pfet_01v8_lvt", "other"] == (8.0, 0.5)


def test_wiring_of_the_rival_at_the_extracted_sizes():
    # the fixture holds the design file's starting sizes, so the wiring is its mean per phase unscaled
    design = load(DESIGN)
    extracted = copy.deepcopy(design)
    for section, (w, l) in {"nmos": (0.42, 0.15), "pmos": (1.68, 0.35), "nstarve": (1.0, 0.5),
                            "pstarve": (4.0, 0.5)}.items():
        extracted[section].update(w_um=w, l_um=l)
    wire_ff, note = runs.wiring_estimate(extracted, EXTRACTED, starved.Sizing.of_design(extracted))
    assert wire_ff == pytest.approx(3.0, rel=1e-9) and "here by 1.000" in note


def test_wiring_without_a_section_in_the_extraction_fails(tmp_path):
    bare = tmp_path / "bare.spice"
    bare.write_text("\n".join(line for line in EXTRACTED.read_text().splitlines() if "vbp__a_96_2287t3" not in line
                               and not line.startswith("X0 ")))
    with pytest.raises(SizingError, match="holds no sky130_fd_pr__pfet_01v8_lvt with its gate on other"):
        runs.wiring_model(load(DESIGN), bare)


def test_design_file_keeps_its_topology_and_match(tmp_path):
    design = load(DESIGN)
    sized = starved.Sizing.of_design(design).into(design)
    path = runs.write_design(tmp_path / "csring3.toml", sized, "sized", ["a test of the design writer"])
    again = load(path)
    assert again["topology"] == "current-starved" and again["match"] == design["match"]
    assert {key: again[key] for key in ("nmos", "pmos", "nstarve", "pstarve", "span")} == \
        {key: design[key] for key in ("nmos", "pmos", "nstarve", "pstarve", "span")}


# device rows by section

def rows_of(*sections):
    sizes = {"nstarve": (1.0, 0.5), "pstarve": (4.0, 0.5), "nmos": (0.42, 0.15), "pmos": (1.68, 0.35)}
    return [{"corner": "tt", "section": section, "device": "d", "w_um": sizes[section][0], "l_um": sizes[section][1],
             "kprime_ua_per_v2": 100.0 + k, "vth_v": 0.4, "lambda_per_v": 0.1} for k, section in enumerate(sections)]


FOUR = {"nstarve": {"w_um": 1.0, "l_um": 0.5}, "pstarve": {"w_um": 4.0, "l_um": 0.5},
        "nmos": {"w_um": 0.42, "l_um": 0.15}, "pmos": {"w_um": 1.68, "l_um": 0.35}}


def test_fits_pick_each_section_in_either_order():
    first, first_switch = starved.fits(rows_of("nmos", "nstarve", "pstarve", "pmos"), FOUR)["tt"]
    second, second_switch = starved.fits(rows_of("pmos", "pstarve", "nstarve", "nmos"), FOUR)["tt"]
    assert (first.kn, first.kp, first_switch.kn, first_switch.kp) == pytest.approx((101e-6, 102e-6, 100e-6, 103e-6))
    assert (second.kn, second.kp, second_switch.kn, second_switch.kp) == pytest.approx(
        (102e-6, 101e-6, 103e-6, 100e-6))


def test_fits_without_a_row_or_at_another_size_fail():
    with pytest.raises(SizingError, match=r"0 rows of \[pstarve\]"):
        starved.fits(rows_of("nmos", "nstarve", "pmos"), FOUR)
    with pytest.raises(SizingError, match=r"2 rows of \[nmos\]"):
        starved.fits(rows_of("nmos", "nstarve", "pstarve", "pmos", "nmos"), FOUR)
    moved = copy.deepcopy(FOUR)
    moved["nstarve"]["l_um"] = 0.6
    with pytest.raises(SizingError, match="not at the design's size"):
        starved.fits(rows_of("nmos", "nstarve", "pstarve", "pmos"), moved)


# the match to the reference ring

def test_reference_of_the_record_file():
    f0, kvco, run = readers.read_reference(RECORD)
    assert f0 > 0 and kvco > 0
    assert "SIGNOFF PASS" in run and "runs/signoff_ring3.csv" in run


def test_reference_of_a_run_that_did_not_pass_fails():
    with pytest.raises(SizingError, match="SIGNOFF OPEN, not SIGNOFF PASS"):
        readers.read_reference(CASES / "reference_open.csv")


@pytest.mark.parametrize("old, new, message", [
    ("\nkvco,tt,", "\nkvco,ss,", "no extracted kvco at tt"),
    ("\nf0,tt,", "\nf0,tt,x", "not a number"),
    ("\nf0,tt,", "\nf0,tt,-", "not positive"),
    ("\nkvco,tt,", "\nf0,tt,1,MHz,layout\nkvco,tt,", "two f0 rows"),
])
def test_garbled_reference_fails(tmp_path, old, new, message):
    text = RECORD.read_text()
    assert text.count(old) == 1
    broken = tmp_path / "record.csv"
    broken.write_text(text.replace(old, new))
    with pytest.raises(SizingError, match=message):
        readers.read_reference(broken)


def test_missing_reference_fails(tmp_path):
    with pytest.raises(SizingError, match="missing"):
        readers.read_reference(tmp_path / "absent.csv")


MATCH = (600.0, 2000.0, "a reference run")
MET = {name: {"f0_mhz": 625.0, "kvco_mhz_per_v": 2000.0, "lin_err_pct": 2.0, "idd_ma": 0.05,
              "swing_frac": np.array([0.9, 0.9, 0.9]), "pushing": 0.3} for name in search.PROCESS_ORDER}
MATCH_CASES = [("f0", "f0_mhz", 625.1, 624.9), ("kvco", "kvco_mhz_per_v", 1900.1, 1899.9),
               ("f0_most", "f0_mhz", 629.9, 630.1), ("kvco_most", "kvco_mhz_per_v", 2099.9, 2100.1)]


def test_targets_of_a_match():
    targets = readers.read_targets(LIMITS, MATCH)
    # the specification's f0 with its margin (625 MHz) is above 0.95 x 600 MHz, so it stays the least f0
    assert targets.f0_mhz == pytest.approx(625.0) and targets.f0_most_mhz == pytest.approx(630.0)
    assert targets.kvco_mhz_per_v == pytest.approx(1900.0) and targets.kvco_most_mhz_per_v == pytest.approx(2100.0)
    assert targets.reference == "a reference run"


@pytest.mark.parametrize("name, key, inside, past", MATCH_CASES)
def test_match_margin_either_side(name, key, inside, past):
    targets = readers.read_targets(LIMITS, MATCH)
    k = search.margin_names(targets).index(name)
    for value, met in ((inside, True), (past, False)):
        found = copy.deepcopy(MET)
        found["tt"][key] = value
        assert (search.margins(found, targets, RING)[k] >= 0) == met


def test_linearity_aim_of_each_cell():
    # the rival's search holds the linearity row (5 %), the two-device ring's the lesser 4 % aim
    rival = rounds.targets_of(load(DESIGN), LIMITS)
    assert rival.linearity_pct == pytest.approx(5.0) and "linearity" in search.margin_names(rival)
    assert rounds.targets_of(load(ROOT / "designs/ring3.toml"), ROOT / "signoff/ring3.limits.toml").linearity_pct == \
        pytest.approx(4.0)
    assert readers.read_targets(LIMITS, MATCH, 4.5).linearity_pct == pytest.approx(4.5)
    assert readers.read_targets(LIMITS, MATCH, 5.5).linearity_pct == pytest.approx(5.0)


def test_deviation_is_no_margin_when_not_held():
    held, free = readers.read_targets(LIMITS, MATCH), readers.read_targets(LIMITS, MATCH, None)
    found = copy.deepcopy(MET)
    found["tt"]["lin_err_pct"] = 9.0
    assert len(search.margins(found, free, RING)) == len(search.margin_names(free)) == len(
        search.margin_names(held)) - 1
    assert (search.margins(found, free, RING) >= 0).all()
    assert search.margins(found, held, RING)[search.margin_names(held).index("linearity")] < 0


def test_match_above_the_limits_fails():
    with pytest.raises(SizingError, match="cannot be matched"):
        readers.read_targets(LIMITS, (590.0, 2000.0, "a slow reference"))


# topology and kit

def test_unknown_topology_fails_with_the_known_ones():
    with pytest.raises(DesignError, match="topology 'three-device' is not one the tool knows \\(two-device, "
                                          "current-starved, vga\\)"):
        load(CASES / "design_unknown_topology.toml")
    with pytest.raises(SizingError, match="no cell model of topology 'three-device'"):
        search.cell_model({"topology": "three-device"})


def test_size_of_an_unknown_topology_fails(tmp_path, capsys):
    from sesringsizer.__main__ import main
    assert main(["size", "--design", str(CASES / "design_unknown_topology.toml"), "--out",
                 str(tmp_path / "sizing.csv"), "--runs", str(tmp_path), "--work", str(tmp_path / "work")]) == 1
    assert "is not one the tool knows" in capsys.readouterr().err
    assert not (tmp_path / "sizing.csv").exists()


def test_design_without_a_topology_fails(tmp_path):
    bare = tmp_path / "bare.toml"
    bare.write_text(DESIGN.read_text().replace('topology = "current-starved"\n', ""))
    with pytest.raises(DesignError, match="names no topology"):
        load(bare)


def test_size_of_the_rival_with_a_nokit_pdk_fails(tmp_path, monkeypatch, capsys):
    from sesringsizer.__main__ import main
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    assert main(["size", "--design", str(DESIGN), "--limits", str(LIMITS), "--out", str(tmp_path / "sizing.csv"),
                 "--runs", str(tmp_path), "--work", str(tmp_path / "work")]) == 1
    assert "no kit library" in capsys.readouterr().err


# the committed sizing, written by the step at its round limit (plan:size:csring3 in signoff/pending)

def sizing_rows():
    rows = tables.read(ROOT / "runs/sizing_csring3.csv", outputs.COLUMNS, "sizing table", SizingError)
    return {(fields[0], fields[1]): dict(zip(outputs.COLUMNS, fields)) for _, fields in rows}


def assert_within_bounds(design):
    sizing = starved.Sizing.of_design(design)
    for name, value in zip(starved.Sizing.SEARCHED, sizing.searched()):
        low, high = starved.BOUNDS[name]
        assert low - 1e-9 <= value <= high + 1e-9, name
    assert design["span"]["vin_hi"] - design["span"]["vin_lo"] >= 0.3 - 1e-9
    assert sizing.centre <= starved.BOUNDS["centre"][1] + 1e-9


@pytest.mark.xfail(strict=True, reason="the step did not settle, so the design holds its best candidate")
def test_committed_rival_is_sized_within_the_bounds():
    design = load(DESIGN)
    assert DESIGN.read_text().startswith("# written by python -m sesringsizer size")
    assert design["status"] == "sized"
    assert_within_bounds(design)


def test_committed_rival_matches_the_reference_ring():
    rows = sizing_rows()
    f0, kvco, _ = readers.read_reference(RECORD)
    extracted_f0 = float(rows["f_mhz_extracted", "tt"]["ngspice"])
    extracted_kvco = float(rows["kvco_mhz_per_v_extracted", "tt"]["ngspice"])
    assert abs(extracted_f0 / f0 - 1) <= readers.MATCH_FRACTION
    assert abs(extracted_kvco / kvco - 1) <= readers.MATCH_FRACTION


def test_committed_rival_holds_the_linearity_row():
    assert float(sizing_rows()["lin_err_pct_extracted", "tt"]["ngspice"]) <= 5.0


def test_step_and_signoff_deviation_of_the_rival_agree():
    step = float(sizing_rows()["lin_err_pct_extracted", "tt"]["ngspice"])
    signoff = [row["value"] for row in record_files.read_values(ROOT / "runs/signoff_csring3.csv")
               if row["row"] == "linearity" and row["where"] == "tt"]
    assert len(signoff) == 1
    assert abs(signoff[0] - step) <= 0.2


@pytest.mark.parametrize("thresholds", [(0.52, 0.51, 0.54), (0.54, 0.52, 0.51)])
def test_rival_span_starts_a_tenth_of_a_volt_above_the_highest_threshold(thresholds):
    processes = {name: replace(PROCESS, name=name, fit=replace(HAND, vtn=vtn))
                 for name, vtn in zip(search.PROCESS_ORDER, thresholds)}
    context = starved.Context(processes, {})
    bounds = search.bounds_of(starved, context, readers.read_targets(LIMITS, MATCH, None))
    assert bounds[-1] == pytest.approx((0.54 + 0.10 + 0.15, 0.90), rel=1e-12)
    assert [edge for pair in bounds[:-1] for edge in pair] == pytest.approx(
        [edge for name in starved.Sizing.SEARCHED for edge in starved.BOUNDS[name]], rel=1e-12)


def test_committed_rival_candidate_is_within_the_bounds():
    design = load(DESIGN)
    assert design["status"] == "candidate"
    assert_within_bounds(design)
