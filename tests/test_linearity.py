from dataclasses import replace

import pytest

from sesringsizer import linearity, measure
from sesringsizer.design import ROOT, load
from sesringsizer.models import starved
from sesringsizer.sizes import SizingError
from sesringsizer.sizing import readers, search

LIMITS = ROOT / "signoff/csring3.limits.toml"
RECORD = ROOT / "runs/signoff_ring3.csv"
TARGETS = readers.read_targets(LIMITS)

HAND = starved.startup.Fit(kn=200e-6, vtn=0.45, ln=0.0, kp=50e-6, vtp=0.4, lp=0.0)
SWITCH = starved.startup.Fit(kn=100e-6, vtn=0.4, ln=0.0, kp=50e-6, vtp=0.35, lp=0.0)
PROCESS = starved.Process("tt", 1.2, HAND, SWITCH, switch_lengths=(0.15, 0.35), gate_ff_per_um=(1.0, 0.5),
                          drain_ff_per_um=(0.5, 0.25), d_pin_ff=1.7)
RING = starved.Sizing(wns=1.0, lns=0.5, wps=4.0, lps=0.5, wn=0.42, wp=1.68, wnb=1.0, wpb=4.0, vin_lo=0.7, vin_hi=1.0)


def test_tuning_is_the_best_fit_of_the_model_at_tt():
    positions = search.points_of("tt")
    f = [starved.estimate(RING, PROCESS, RING.at(u), 0.0).f_mhz for u in positions]
    kvco, lin_err = measure.best_fit([RING.at(u) for u in positions], f)
    middle = positions.index(0.5)
    ratio, deviation, f0 = linearity.tuning(RING, PROCESS)
    assert ratio == pytest.approx(kvco / f[middle], rel=1e-12)
    assert deviation == pytest.approx(lin_err, rel=1e-12)
    assert f0 == pytest.approx(f[middle], rel=1e-12)


def test_tuning_of_a_ring_that_cannot_switch_is_none():
    assert linearity.tuning(replace(RING, vin_lo=0.3, vin_hi=0.6), PROCESS) is None


@pytest.mark.parametrize("found, inside", [(3.0 * 1.0099, True), (3.0 * 0.9901, True), (3.0 * 1.0101, False),
                                           (3.0 * 0.9899, False)])
def test_ratio_either_side_of_its_tolerance(found, inside):
    assert linearity.at_ratio((found, 1.0, 500.0), 3.0) is inside


def test_no_tuning_is_at_no_ratio():
    assert not linearity.at_ratio(None, 3.0)


@pytest.fixture
def short_search(monkeypatch):
    monkeypatch.setattr(linearity, "GENERATIONS", 4)
    monkeypatch.setattr(linearity, "POPULATION", 3)


def test_least_deviation_lies_at_its_ratio(short_search):
    ratio = 3.5
    best, found = linearity.least_deviation(PROCESS, ratio, TARGETS)
    assert abs(found[0] / ratio - 1) <= linearity.RATIO_TOLERANCE
    assert linearity.tuning(best, PROCESS) == found
    assert best == best.rounded()


def test_unreachable_ratio_fails(short_search):
    with pytest.raises(SizingError, match="no sizing within the bounds reaches a KVCO over f0 of 50 /V"):
        linearity.least_deviation(PROCESS, 50.0, TARGETS)


def test_levers_scale_only_their_widths():
    design = load(ROOT / "designs/csring3.toml")
    changed = linearity.scaled(design, {"pbias": 2.0, "nmos": 0.5})
    assert changed["pbias"]["w_um"] == round(2 * design["pbias"]["w_um"], 2)
    assert changed["nmos"]["w_um"] == round(0.5 * design["nmos"]["w_um"], 2)
    assert changed["pbias"]["l_um"] == design["pbias"]["l_um"]
    assert changed["nstarve"] == design["nstarve"]


def test_study_of_a_two_device_design_fails(tmp_path):
    with pytest.raises(SizingError, match="is not a current-starved design"):
        linearity.study(ROOT / "designs/ring3.toml", LIMITS, RECORD, tmp_path)


def test_study_without_its_record_fails(tmp_path):
    with pytest.raises(SizingError, match="absent.csv is missing"):
        linearity.study(ROOT / "designs/csring3.toml", LIMITS, tmp_path / "absent.csv", tmp_path)


def test_study_without_a_kit_fails(tmp_path):
    with pytest.raises(Exception, match="PDK_ROOT is not set"):
        linearity.study(ROOT / "designs/csring3.toml", LIMITS, RECORD, tmp_path, variables={})
