import math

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
            "cm_gain": 10.0, "vn_nv": 8.0, "vos_out_mv": 11.6, "lin_err_pct": 0.5}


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


class Item:
    def __init__(self, number, current, margin, candidate, proposal):
        self.number, self.candidate, self.proposal = number, candidate, proposal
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
    rounds = [Item(1, 0.11, 1.0, "a", "b"), Item(2, 0.13, 0.1, "b", "b")]
    assert step.chosen_round(rounds, {"gain_max": (26.0, None)}).number == 2


def test_pole_factor_from_a_droop_that_fits_no_pole_is_one():
    model = {"tt": model_corner([1.0] * 5)}
    sim = measured_corner(1.0, 1.0) | {"droop_db": -0.2}
    assert step.correction_from(model, {"tt": sim}).pole["tt"] == 1.0
    assert math.isfinite(step.corrected(model["tt"], step.correction_from(model, {"tt": sim}), "tt")["droop_db"])
