import math
from types import SimpleNamespace

import numpy as np
import pytest

from sesringsizer.design import ROOT
from sesringsizer.sizing import amplifier as step
from sesringsizer.sizes import SizingError

CASES = ROOT / "tests/cases"
LIMITS = step.limits_of(ROOT / "signoff/vga.limits.toml")
HELD = step.bounds(LIMITS)


def test_bounds_move_each_row_inward_by_its_margin():
    assert HELD["gain_max"] == (26.0, None) and HELD["gain_min"] == (None, 10.0)
    assert HELD["gain_step"] == (3.0, None) and HELD["thd"] == (None, -33.0)
    assert HELD["cm"] == (None, 5.0) and HELD["system_linearity"] == (None, 2.0)
    assert HELD["noise"] == (None, pytest.approx(22.5)) and HELD["offset"] == (None, pytest.approx(22.5))
    assert HELD["bandwidth"] == (None, 2.0) and HELD["current"] == (None, 0.2)


@pytest.mark.parametrize("row, figure, inside, outside", [
    ("gain_max", "gain_max_db", 26.01, 25.99), ("gain_min", "gain_min_db", 9.99, 10.01),
    ("gain_step", "gain_step_db", 3.01, 2.99), ("bandwidth", "droop_db", 1.99, 2.01),
    ("cm", "cm_err_mv", 4.99, 5.01), ("thd", "thd_db", -33.01, -32.99), ("noise", "vn_nv", 22.49, 22.51),
    ("system_linearity", "lin_err_pct", 1.99, 2.01), ("offset", "vos_out_mv", 22.49, 22.51),
    ("current", "idd_ma", 0.1999, 0.2001)])
def test_margin_just_inside_and_just_past_each_bound(row, figure, inside, outside):
    assert step.margins({"tt": {figure: inside}}, HELD)[row] > 0
    assert step.margins({"tt": {figure: outside}}, HELD)[row] < 0


@pytest.mark.parametrize("tt, ss", [(27.0, 26.5), (26.5, 27.0)])
def test_margin_takes_the_worst_corner_in_either_order(tt, ss):
    found = step.margins({"tt": {"gain_max_db": tt}, "ss": {"gain_max_db": ss}}, HELD)
    assert found["gain_max"] == pytest.approx(0.5)


@pytest.mark.parametrize("first, second", [(1.0, -2.0), (-2.0, 1.0)])
def test_least_margin_in_either_order(first, second):
    assert step.least({"gain_max": first, "cm": second})[1] == -2.0


def test_limits_without_a_row_fail(tmp_path):
    limits = tmp_path / "vga.limits.toml"
    limits.write_text('[[spec]]\nname = "gain_max"\nfigure = "gain.gain_max_db"\nmin = 24\n')
    with pytest.raises(SizingError, match="has no row"):
        step.limits_of(limits)
    with pytest.raises(SizingError, match="no limits file"):
        step.limits_of(tmp_path / "missing.toml")


def test_printed_figures_of_one_bench():
    text = ("gain tt: gain_max_db=27.129, gain_min_db=7.7879\nthd tt: thd_db=-37.5\n"
            "gain ss: gain_max_db=26.77, gain_db_0=8.1885 and 3 more\nrow gain_max, met on the schematic: 27 dB\n")
    found = step.read_printed(text, "gain")
    assert found == {"tt": {"gain_max_db": 27.129, "gain_min_db": 7.7879},
                     "ss": {"gain_max_db": 26.77, "gain_db_0": 8.1885}}


def test_printed_line_without_figures_fails():
    with pytest.raises(SizingError, match="without figures"):
        step.read_printed("gain tt: no figures here\n", "gain")


def write_values(path, *values):
    path.write_text("row,where,value,unit,netlist\n" + "".join(
        f'offset,"tt, 3sigma of 40 samples",{value},mV,schematic\n' for value in values))
    return path


@pytest.mark.parametrize("values", [(-12.7, 13.9), (13.9, -12.7)])
def test_offset_takes_the_greater_magnitude_in_either_order(tmp_path, values):
    assert step.read_offset(write_values(tmp_path / "values.csv", *values)) == 13.9


def test_offset_missing_or_garbled_fails(tmp_path):
    with pytest.raises(SizingError, match="no values table"):
        step.read_offset(tmp_path / "values.csv")
    with pytest.raises(SizingError, match="not a number"):
        step.read_offset(write_values(tmp_path / "values.csv", "many"))
    (tmp_path / "other.csv").write_text("row,where,value,unit,netlist\ncm,tt,7.1,mV,schematic\n")
    with pytest.raises(SizingError, match="no offset row"):
        step.read_offset(tmp_path / "other.csv")


def test_ring_input_capacitance_by_hand():
    # three gates of 1.26 um by 1.33 um at 8 fF/um2, and 1.5 fF and 2.5 fF of VIN to other nets
    found = step.ring_input_ff(CASES / "vga_ring_extracted.spice", 8.0)
    assert found == pytest.approx(3 * 1.26 * 1.33 * 8.0 + 1.5 + 2.5)
    assert found != pytest.approx(2 * (3 * 1.26 * 1.33 * 8.0 + 1.5 + 2.5), rel=0.1)


def test_ring_input_without_gates_or_with_a_garbled_capacitor_fails(tmp_path):
    with pytest.raises(SizingError, match="no extracted netlist"):
        step.ring_input_ff(tmp_path / "ring3.spice", 8.0)
    text = (CASES / "vga_ring_extracted.spice").read_text()
    (tmp_path / "gates.spice").write_text("\n".join(line for line in text.splitlines() if not line.startswith("X")))
    with pytest.raises(SizingError, match="no device with its gate on VIN"):
        step.ring_input_ff(tmp_path / "gates.spice", 8.0)
    (tmp_path / "garbled.spice").write_text(text.replace("1.5e-15", "lots"))
    with pytest.raises(SizingError, match="not a number"):
        step.ring_input_ff(tmp_path / "garbled.spice", 8.0)


def model_corner(signed_mv):
    gain_db = np.array([8.0, 11.0, 14.0, 18.0, 27.0])
    return {"gain_db": gain_db, "gain_max_db": 27.0, "gain_min_db": 8.0, "gain_step_db": 3.0, "pole_mhz": 30.0,
            "droop_db": 1.5, "gbw_mhz": 670.0, "thd_db_lo": -50.0, "thd_db_hi": -40.0, "thd_db": -40.0,
            "idd_ma": 0.13, "cm_signed_mv": np.array(signed_mv), "cm_err_mv": max(map(abs, signed_mv)),
            "cm_gain": 10.0, "vn_nv": 8.0, "vos_out_mv": 11.6, "vos_gauss_mv": 11.6, "vos_reach_mv": 0.0,
            "lin_err_pct": 0.5}


def measured_corner(low_mv, high_mv):
    return {"gain_db": np.array([7.8, 11.0, 14.3, 19.0, 27.1]), "droop_db": 2.2, "thd_db_lo": -51.0,
            "thd_db_hi": -37.5, "idd_ma": 0.1186, "cm_err_mv_0": low_mv, "cm_err_mv_4": high_mv, "vn_nv": 11.07,
            "vos_out_mv": 13.9, "lin_err_pct": 0.9}


@pytest.mark.parametrize("signed_mv, low, high", [([20.0, 15.0, 12.0, 10.0, 8.0], 7.1, 0.85),
                                                  ([20.0, 10.0, 0.0, -5.0, -8.0], 3.0, 2.5)])
def test_corrected_model_equals_the_runs_it_was_corrected_by(signed_mv, low, high):
    model = {"tt": model_corner(signed_mv)}
    measured = {"tt": measured_corner(low, high)}
    correction = step.correction_from(model, measured)
    after = step.corrected(model["tt"], correction, "tt")
    sim = measured["tt"]
    assert after["gain_db"] == pytest.approx(sim["gain_db"])
    assert after["droop_db"] == pytest.approx(sim["droop_db"])
    assert (after["thd_db_lo"], after["thd_db_hi"]) == pytest.approx((sim["thd_db_lo"], sim["thd_db_hi"]))
    for figure in ("idd_ma", "vn_nv", "vos_out_mv", "lin_err_pct"):
        assert after[figure] == pytest.approx(sim[figure])
    assert after["cm_err_mv"] == pytest.approx(max(low, high), rel=1e-6)


def test_correction_without_gains_fails():
    with pytest.raises(SizingError, match="no gains"):
        step.correction_from({"tt": model_corner([1.0] * 5)}, {"tt": {}})


def test_model_misses_outside_their_aims():
    lines = [("tt", "gain_db_0", 9.1, None, 8.0, 1.1, "dB"), ("tt", "gain_db_4", 27.5, None, 27.0, 0.5, "dB"),
             ("ss", "thd_db_hi", -41.0, None, -37.0, -4.0, "dB"), ("tt", "vn_nv", 7.7, None, 11.0, -30.0, "nV/rtHz"),
             ("tt", "idd_ma", 0.137, None, 0.119, 15.1, "mA")]
    found = step.misses(lines)
    assert len(found) == 3
    assert found[0].startswith("gain_db_0 at tt") and found[1].startswith("thd_db_hi at ss")
    assert found[2].startswith("vn_nv at tt")


class Sizes:
    def __init__(self, name, tail_count=14):
        self.name, self.tail_count = name, tail_count

    def __eq__(self, other):
        return (self.name, self.tail_count) == (other.name, other.tail_count)


class Item:
    def __init__(self, number, current, margin, candidate, proposal):
        self.number = number
        self.candidate = candidate if isinstance(candidate, Sizes) else Sizes(candidate)
        self.proposal = proposal if isinstance(proposal, Sizes) else Sizes(proposal, 13)
        self.measured = {"tt": {"idd_ma": current, "gain_max_db": 26.0 + margin}}


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_unsettled_rounds_give_the_least_current_that_holds(order):
    rounds = [Item(1, 0.13, 0.5, "a", "b"), Item(2, 0.12, 0.2, "b", "c")]
    rounds = [rounds[k] for k in order]
    held = {"gain_max": (26.0, None), "current": (None, 0.2)}
    assert step.chosen_round(rounds, held).number == 2


@pytest.mark.parametrize("margins", [(-0.5, -0.2), (-0.2, -0.5)])
def test_unsettled_rounds_with_no_holder_give_the_greatest_least_margin(margins):
    rounds = [Item(1, 0.13, margins[0], "a", "b"), Item(2, 0.12, margins[1], "b", "c")]
    held = {"gain_max": (26.0, None)}
    best = step.chosen_round(rounds, held)
    assert best.number == (1 if margins[0] > margins[1] else 2)


def test_a_round_that_keeps_its_candidate_is_chosen():
    rounds = [Item(1, 0.11, 1.0, "a", "b"), Item(2, 0.13, -0.1, Sizes("b"), Sizes("b"))]
    assert step.chosen_round(rounds, {"gain_max": (26.0, None)}).number == 2


def test_pole_factor_from_a_droop_that_fits_no_pole_is_one():
    model = {"tt": model_corner([1.0] * 5)}
    sim = measured_corner(1.0, 1.0) | {"droop_db": -0.2}
    assert step.correction_from(model, {"tt": sim}).pole["tt"] == 1.0
    assert math.isfinite(step.corrected(model["tt"], step.correction_from(model, {"tt": sim}), "tt")["droop_db"])


@pytest.mark.parametrize("margin, proposed_units, expected", [(0.1, 14, True), (0.1, 15, True), (0.1, 13, False),
                                                              (-0.1, 14, False)])
def test_a_holding_candidate_settles_when_the_proposal_saves_no_tail_unit(margin, proposed_units, expected):
    item = Item(1, 0.12, margin, Sizes("a", 14), Sizes("b", proposed_units))
    assert step.settled(item, {"gain_max": (26.0, None)}) is expected


def test_offset_correction_scales_the_gaussian_part_and_keeps_the_shortfall():
    model = {"tt": model_corner([1.0] * 5) | {"vos_gauss_mv": 12.0, "vos_reach_mv": 8.0, "vos_out_mv": 20.0}}
    correction = step.correction_from(model, {"tt": measured_corner(1.0, 1.0) | {"vos_out_mv": 26.0}})
    assert correction.offset == pytest.approx(18.0 / 12.0)
    shorter = model["tt"] | {"vos_reach_mv": 2.0}
    assert step.corrected(shorter, correction, "tt")["vos_out_mv"] == pytest.approx(12.0 * 1.5 + 2.0)


class Candidate:
    def __init__(self, load_w):
        self.load_w = load_w


class Measured:
    def __init__(self, load_w, model, measured):
        self.candidate, self.model, self.measured = Candidate(load_w), model, measured


def test_thd_correction_follows_the_secant_through_two_rounds_in_the_load_width():
    # round one: loads 75 um, thd 7 dB over the model; round two: 37.5 um, 9 dB over
    first = Measured(75.0, {"tt": model_corner([1.0] * 5)},
                     {"tt": measured_corner(1.0, 1.0) | {"thd_db_hi": -33.0, "thd_db_lo": -50.0}})
    model = {"tt": model_corner([1.0] * 5)}
    sim = {"tt": measured_corner(1.0, 1.0) | {"thd_db_hi": -31.0, "thd_db_lo": -50.0}}
    correction = step.correction_from(model, sim, Candidate(37.5), first)
    slope = (9.0 - 7.0) / math.log(0.5)
    assert correction.thd_slope["tt"][1] == pytest.approx(slope)
    at_same = step.corrected(model["tt"], correction, "tt", Candidate(37.5))
    assert at_same["thd_db_hi"] == pytest.approx(-31.0)
    narrower = step.corrected(model["tt"], correction, "tt", Candidate(18.75))
    assert narrower["thd_db_hi"] == pytest.approx(-29.0)
    assert step.corrected(model["tt"], correction, "tt", Candidate(75.0))["thd_db_hi"] == pytest.approx(-33.0)


class Toy:
    """A sizing whose only size is its unit count and a label, with a margin that the test sets."""

    def __init__(self, tail_count, aux_count, margin):
        self.tail_count, self.aux_count, self.margin = tail_count, aux_count, margin


def toy_search(monkeypatch, sizings):
    monkeypatch.setattr(step, "grid", lambda start, local: iter(sizings))
    monkeypatch.setattr(step, "model_figures", lambda sizing, context: {"tt": {"gain_max_db": 26.0 + sizing.margin}})
    monkeypatch.setattr(step, "corrected", lambda values, correction, name, sizing=None: values)
    return step.search(None, None, {"gain_max": (26.0, None)}, None, local=False)


@pytest.mark.parametrize("order", [(0, 1, 2, 3), (3, 2, 1, 0)])
def test_search_takes_the_fewest_units_that_hold_and_then_the_greatest_margin(monkeypatch, order):
    sizings = [Toy(12, 1, -0.5), Toy(13, 1, 0.2), Toy(12, 2, 0.4), Toy(14, 1, 3.0)]
    # 13 units fail; at 14 units two sizings hold, and the greater margin wins over the 15-unit one's
    assert toy_search(monkeypatch, [sizings[k] for k in order]) is sizings[2]


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_search_with_no_holding_sizing_takes_the_greatest_margin(monkeypatch, order):
    sizings = [Toy(12, 1, -0.5), Toy(16, 2, -0.1)]
    assert toy_search(monkeypatch, [sizings[k] for k in order]) is sizings[1]


class Finished:
    def __init__(self, returncode, stdout):
        self.returncode, self.stdout, self.stderr = returncode, stdout, ""


def fake_sim(monkeypatch, tmp_path, returncode, stdout):
    def run(command, **_):
        bench, out = command[3], ROOT / command[5]
        (out / "spec" / bench / "tt").mkdir(parents=True, exist_ok=True)
        (out / "spec" / bench / "tt" / "run.sp").write_text("* run\n")
        write_values(out / "spec" / "values.csv", 13.9)
        return Finished(returncode, stdout.replace("BENCH", bench))

    monkeypatch.setattr(step.subprocess, "run", run)
    monkeypatch.setattr(step, "BENCHES", ("gain", "offset"))
    folder = ROOT / "build" / "tests" / tmp_path.name
    return step.simulate(tmp_path / "vga.toml", folder, 1)


def test_a_missed_row_keeps_the_figures(monkeypatch, tmp_path):
    text = "BENCH tt: gain_max_db=15.9, gain_db_0=1, gain_db_1=2, gain_db_2=3, gain_db_3=4, gain_db_4=5\n" \
           "row gain_max, missed on the schematic: 15.9 dB (at least 24) at tt\n"
    measured, runs = fake_sim(monkeypatch, tmp_path, 1, text)
    assert measured["tt"]["gain_max_db"] == 15.9 and measured["tt"]["vos_out_mv"] == 13.9 and runs == 2


@pytest.mark.parametrize("returncode, text", [(1, "BENCH tt: gain_max_db=15.9\n"), (2, "error: no config\n")])
def test_a_failed_sim_fails(monkeypatch, tmp_path, returncode, text):
    with pytest.raises(SizingError, match="failed on the candidate"):
        fake_sim(monkeypatch, tmp_path, returncode, text)


def fake_extraction(monkeypatch, tmp_path, returncode, written):
    netlist = tmp_path / "build/extracted/ring3.spice"
    netlist.parent.mkdir(parents=True)
    if written:
        netlist.write_text("* ring3\n")
    monkeypatch.setattr(step, "ROOT", tmp_path)
    monkeypatch.setattr(step.subprocess, "run", lambda command, **_: Finished(returncode, "extract: ring3\n"))
    return netlist


def test_a_ring_extraction_that_ran_gives_its_netlist(monkeypatch, tmp_path):
    netlist = fake_extraction(monkeypatch, tmp_path, 0, True)
    assert step.extract_ring(tmp_path) == netlist


@pytest.mark.parametrize("returncode, written", [(1, True), (0, False)])
def test_a_ring_extraction_that_failed_or_wrote_nothing_fails(monkeypatch, tmp_path, returncode, written):
    fake_extraction(monkeypatch, tmp_path, returncode, written)
    with pytest.raises(SizingError, match="signoff extract failed on ring3"):
        step.extract_ring(tmp_path)


# comparison with the benches

def test_the_comparison_reads_the_gain_benchs_loop_estimate_under_its_own_name():
    model = {"gain_db": np.zeros(step.amplifier.CONTROL_POINTS), "cm_pm_deg": 60.0, "cm_fu_mhz": 14.0}
    item = SimpleNamespace(model={"tt": model}, measured={"tt": {"cm_pm_est_deg": 80.0, "cm_fu_est_mhz": 7.0}},
                           correction_before=None, candidate=None)
    rows = {line[1]: line for line in step.comparison(item)}
    assert rows["cm_pm_deg"][4] == 80.0 and rows["cm_fu_mhz"][4] == 7.0
    assert rows["cm_pm_deg"][5] == pytest.approx(-25.0)
