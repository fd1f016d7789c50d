import re
import shutil
import subprocess
from dataclasses import replace

import pytest

from sesringsizer.design import ROOT
from sesringsizer.models import starved, twodevice
from sesringsizer.sizes import SizingError
from sesringsizer.sizing import outputs, readers, search
from test_sizing import HAND, LIMITS, PROCESS, RING, WIRE_FF


# pushing of the model

def test_pushing_from_the_model_at_either_supply_step():
    step = search.PUSH_STEP_V
    lower, upper = (twodevice.estimate(RING, PROCESS, RING.centre, WIRE_FF, PROCESS.vdd + offset)
                    for offset in (-step, step))
    first, last = (twodevice.estimate(RING, PROCESS, vin, WIRE_FF) for vin in (RING.vin_lo, RING.vin_hi))
    kvco = (last.f_mhz - first.f_mhz) / (RING.vin_hi - RING.vin_lo)
    expected = abs(upper.f_mhz - lower.f_mhz) / (2 * step) / kvco

    found = search.figures(twodevice, RING, {"tt": PROCESS}, WIRE_FF, search.Correction(uncorrected=True))["tt"]
    assert found["pushing"] > 0
    assert found["pushing"] == pytest.approx(expected, rel=1e-9)


# swing rows of the limits file

def limits_with(folder, swing, start):
    blocks = LIMITS.read_text().split("[[spec]]")
    for k, block in enumerate(blocks):
        for name, value in (("swing", swing), ("startup", start)):
            if f'name = "{name}"\n' in block:
                assert "min = 0.6\n" in block
                blocks[k] = block.replace("min = 0.6\n", f"min = {value}\n")
    path = folder / "limits.toml"
    path.write_text("[[spec]]".join(blocks))
    return path


@pytest.mark.parametrize("swing, start", [(0.62, 0.58), (0.58, 0.62)])
def test_swing_target_is_the_greater_of_the_swing_and_startup_rows(tmp_path, swing, start):
    targets = readers.read_targets(limits_with(tmp_path, swing, start))
    assert targets.row_swing_frac == pytest.approx(0.62, rel=1e-12)
    assert targets.swing_frac == pytest.approx(0.62 + readers.SWING_MARGIN, rel=1e-12)


# model against ngspice

@pytest.mark.parametrize("model, measured, shown", [(110.0, 100.0, "+10.0"), (90.0, 100.0, "-10.0"),
                                                    (0.3, 0.4, "-25.0"), (100.0, 0.0, "")])
def test_error_in_percent_of_ngspice(model, measured, shown):
    assert outputs.error_pct(model, measured) == shown


# bounds handed to the search

class Captured(Exception):
    pass


@pytest.fixture
def no_search(monkeypatch):
    def capture(objective, bounds, **options):
        raise Captured(bounds)

    monkeypatch.setattr(search, "differential_evolution", capture)


def processes_at(thresholds):
    return {name: replace(PROCESS, name=name, fit=replace(HAND, vtn=vtn))
            for name, vtn in zip(search.PROCESS_ORDER, thresholds)}


def search_at(thresholds):
    context = twodevice.Context(processes_at(thresholds), {}, {}, {}, lambda candidate: 1.0)
    search.search(twodevice, context, readers.read_targets(LIMITS), WIRE_FF, search.Correction(uncorrected=True))


def bounds_at(thresholds):
    with pytest.raises(Captured) as captured:
        search_at(thresholds)
    return [tuple(edge) for edge in captured.value.args[0]]


def test_size_bounds_of_the_search(no_search):
    edges = [edge for pair in bounds_at((0.45, 0.5, 0.4))[:4] for edge in pair]
    assert edges == pytest.approx([1.26, 4.0, 0.15, 2.0, 2.0, 8.0, 0.35, 1.0], rel=1e-12)


@pytest.mark.parametrize("thresholds", [(0.2, 0.1, 0.15), (0.1, 0.15, 0.2)])
def test_centre_bound_of_low_thresholds_is_its_own_least(no_search, thresholds):
    # 0.2 V + 0.15 V + half the 0.3 V span is 0.5 V, below the least centre of 0.55 V
    assert bounds_at(thresholds)[4] == pytest.approx((0.55, 0.90), rel=1e-12)


@pytest.mark.parametrize("thresholds", [(0.5995, 0.45, 0.5), (0.45, 0.5, 0.5995), (0.52, 0.5995, 0.45)])
def test_centre_starts_above_the_highest_threshold(no_search, thresholds):
    least = max(thresholds) + 0.15 + 0.3 / 2
    assert least < 0.90
    assert bounds_at(thresholds)[4] == pytest.approx((least, 0.90), rel=1e-12)


@pytest.mark.parametrize("thresholds", [(0.6005, 0.45, 0.5), (0.45, 0.5, 0.6005)])
def test_threshold_just_past_the_centre_bound_fails(no_search, thresholds):
    with pytest.raises(SizingError, match="cannot start 0.15 V above Vth,N and end by 1.05 V"):
        search_at(thresholds)


# bounds of csring3, as in doc/sizing.md

RIVAL_BOUNDS = {"wns": (0.42, 4.0), "lns": (0.15, 2.0), "wps": (0.42, 8.0), "lps": (0.35, 2.0), "wn": (0.42, 4.0),
                "wp": (0.42, 8.0), "wnb": (0.42, 4.0), "wpb": (0.42, 8.0), "centre": (0.55, 0.90)}
RIVAL_TARGETS = readers.read_targets(ROOT / "signoff/csring3.limits.toml", (600.0, 2000.0, "a reference run"), None)


def rival_bounds_at(thresholds, start=None, local=False):
    processes = {name: starved.Process(name, 1.2, replace(HAND, vtn=vtn), HAND, (0.15, 0.35), (1.0, 0.5), (0.5, 0.25),
                                       1.7) for name, vtn in zip(search.PROCESS_ORDER, thresholds)}
    return search.bounds_of(starved, starved.Context(processes, {}), RIVAL_TARGETS, start, local)


@pytest.mark.parametrize("thresholds, least_centre", [((0.2, 0.1, 0.15), 0.55), ((0.52, 0.51, 0.54), 0.79),
                                                      ((0.54, 0.52, 0.51), 0.79)])
def test_rival_bounds_of_the_search(thresholds, least_centre):
    # 0.10 V above the highest Vth,N plus half the 0.3 V span, where that is above 0.55 V
    keys = [*starved.Sizing.SEARCHED, "centre"]
    assert set(keys) == set(RIVAL_BOUNDS)
    expected = {**RIVAL_BOUNDS, "centre": (least_centre, 0.90)}
    found = rival_bounds_at(thresholds)
    assert [edge for pair in found for edge in pair] == pytest.approx(
        [edge for key in keys for edge in expected[key]], rel=1e-12)


def test_rival_start_just_past_the_length_bound_is_clipped():
    index = list(starved.Sizing.SEARCHED).index("lns")
    sizes = [2.01 if k == index else 1.0 for k in range(len(starved.Sizing.SEARCHED))]
    start = starved.Sizing.of_vector(sizes + [0.75], 0.3)
    vector = search.vector_of(start, rival_bounds_at((0.2, 0.1, 0.15)))
    assert 2.0 - 1e-6 < vector[index] < 2.0
    assert rival_bounds_at((0.2, 0.1, 0.15), start, local=True)[index] == pytest.approx((2.01 * 0.85, 2.0), rel=1e-12)


# corrections by corner

TT_ONLY = search.Correction(frequency={"tt": ((0.0, 1.0), (0.9, 1.1))}, swing={"tt": ((0.0, 1.0), (-0.02, 0.02))})


def test_correction_without_a_corner_fails_there():
    assert TT_ONLY.frequency_at("tt", 0.25) == pytest.approx(0.95, rel=1e-12)
    assert TT_ONLY.swing_at("tt", 0.25) == pytest.approx(-0.01, rel=1e-12)
    for correction in (TT_ONLY, search.Correction()):
        with pytest.raises(SizingError, match="no frequency factors at ss"):
            correction.frequency_at("ss", 0.5)
        with pytest.raises(SizingError, match="no swing offsets at ss"):
            correction.swing_at("ss", 0.5)


def test_uncorrected_model_at_every_corner():
    plain = search.Correction(uncorrected=True)
    for corner in (*search.PROCESS_ORDER, "fast_hot_1v26"):
        for u in (0.0, 0.3, 1.0):
            assert plain.frequency_at(corner, u) == 1.0
            assert plain.swing_at(corner, u) == 0.0


def test_figures_without_a_correction_at_ss_fail():
    processes = {"tt": PROCESS, "ss": replace(PROCESS, name="ss")}
    assert search.figures(twodevice, RING, processes, WIRE_FF, search.Correction(uncorrected=True)) is not None
    with pytest.raises(SizingError, match="at ss"):
        search.figures(twodevice, RING, processes, WIRE_FF, TT_ONLY)


def test_current_correction_is_taken_at_mid_input():
    model = {u: twodevice.estimate(RING, PROCESS, RING.at(u), 0.0) for u in search.points_of("tt")}
    assert model[1.0].idd_ma > 1.5 * model[0.5].idd_ma
    measured = {"tt": {"f_mhz": [1.1 * model[u].f_mhz for u in search.points_of("tt")],
                       "swing_frac": [model[u].swing_frac for u in search.points_of("tt")], "pushing": None,
                       "idd_ma": 2 * model[0.5].idd_ma}}
    correction = search.correction_from(twodevice, RING, measured, {"tt": PROCESS})
    assert correction.current == pytest.approx(2.0, rel=1e-12)
    assert correction.frequency_at("tt", 1.0) == pytest.approx(1.1, rel=1e-12)


# extraction correction

def test_extraction_at_mid_input_or_by_position():
    assert search.Correction(extraction=0.9).extraction_at(0.0) == 0.9
    bent = search.Correction(extraction=((0.0, 0.5, 1.0), (0.8, 0.75, 0.7)))
    assert bent.extraction_at(0.25) == pytest.approx(0.775, rel=1e-12)
    assert bent.extraction_at(1.0) == pytest.approx(0.7, rel=1e-12)
    flat = search.figures(twodevice, RING, {"tt": PROCESS}, WIRE_FF,
                          search.Correction(uncorrected=True, extraction=0.8))["tt"]
    plain = search.figures(twodevice, RING, {"tt": PROCESS}, WIRE_FF, search.Correction(uncorrected=True))["tt"]
    by_position = search.figures(twodevice, RING, {"tt": PROCESS}, WIRE_FF,
                                 search.Correction(uncorrected=True, extraction=((0.0, 1.0), (0.8, 0.6))))["tt"]
    assert flat["f_mhz"] == pytest.approx(0.8 * plain["f_mhz"], rel=1e-12)
    assert by_position["f_mhz"][0] == pytest.approx(0.8 * plain["f_mhz"][0], rel=1e-12)
    assert by_position["f_mhz"][-1] == pytest.approx(0.6 * plain["f_mhz"][-1], rel=1e-12)
    assert not twodevice.EXTRACTION_BY_POSITION and twodevice.GLOBAL_FIRST_SEARCH


# corrections of the nearest measured candidate

NEAR, FAR = replace(RING, ln=0.55), replace(RING, vin_lo=0.81, vin_hi=1.11)


def test_distance_in_trust_regions():
    assert search.distance(RING, RING) == 0
    assert search.distance(RING, replace(RING, wn=RING.wn * (1 + search.TRUST_FRACTION))) == pytest.approx(1, rel=1e-9)
    assert search.distance(RING, FAR) == pytest.approx(0.06 / search.TRUST_CENTRE_V, rel=1e-9)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_a_sizing_takes_the_correction_of_the_nearest_candidate(order):
    low, high = search.Correction(current=0.5), search.Correction(current=2.0)
    measured = [(NEAR, low), (FAR, high)]
    nearest = search.Nearest(tuple(measured[k] for k in order))
    assert nearest.at(RING) is low
    assert nearest.at(replace(RING, vin_lo=0.8, vin_hi=1.1)) is high
    assert low.at(FAR) is low


def test_no_measured_candidate_fails():
    with pytest.raises(SizingError, match="no measured candidate"):
        search.Nearest(()).at(RING)


def test_each_sizing_is_corrected_by_its_nearest_candidate():
    plain = search.Correction(uncorrected=True)
    doubled = replace(plain, current=2.0)
    nearest = search.Nearest(((NEAR, plain), (FAR, doubled)))
    found = {sizing: search.figures(twodevice, sizing, {"tt": PROCESS}, WIRE_FF, nearest.at(sizing))["tt"]["idd_ma"]
             for sizing in (RING, FAR)}
    alone = {sizing: search.figures(twodevice, sizing, {"tt": PROCESS}, WIRE_FF, plain)["tt"]["idd_ma"]
             for sizing in (RING, FAR)}
    assert found[RING] == pytest.approx(alone[RING], rel=1e-12)
    assert found[FAR] == pytest.approx(2 * alone[FAR], rel=1e-12)


# which measured candidate a round keeps

class Stub:
    """A context with no crossed corners and no margins of the cell's own."""
    crossed = {}
    processes = {}

    @staticmethod
    def extra(sizing):
        return ()


def standing_of(monkeypatch, current, least):
    monkeypatch.setattr(search, "figures", lambda *args: {"tt": {"idd_ma": current}})
    monkeypatch.setattr(search, "objective_value", lambda found: found["tt"]["idd_ma"])
    monkeypatch.setattr(search, "margins", lambda *args: search.np.array([least, 0.5]))
    return search.standing(twodevice, Stub, None, WIRE_FF, RING, None)


@pytest.mark.parametrize("first, second", [((0.05, 0.01), (0.04, 0.01)), ((0.04, -0.01), (0.05, 0.0)),
                                           ((0.05, -0.02), (0.04, -0.01))])
def test_a_round_keeps_the_better_measured_candidate_in_either_order(monkeypatch, first, second):
    # the second of each pair is preferred: less current, meets where the first misses, or misses by less
    worse, better = standing_of(monkeypatch, *first), standing_of(monkeypatch, *second)
    assert better > worse and not worse > better


def test_a_candidate_that_cannot_switch_misses(monkeypatch):
    monkeypatch.setattr(search, "figures", lambda *args: None)
    assert search.standing(twodevice, Stub, readers.read_targets(LIMITS), WIRE_FF, RING, None) == (False, -1.0)


# extracted swing offsets

def test_extracted_swing_offsets_move_the_swing_at_their_corner():
    crossed = {"fast_hot_1v26": PROCESS}
    plain = search.Correction(uncorrected=True)
    offsets = {"tt": (search.points_of("tt"), tuple(-0.01 * k for k in range(len(search.points_of("tt"))))),
               "fast_hot_1v26": ((0.0, 1.0), (-0.03, -0.01))}
    moved = replace(plain, extraction_swing=offsets)
    before = search.figures(twodevice, RING, {"tt": PROCESS}, WIRE_FF, plain, crossed)
    after = search.figures(twodevice, RING, {"tt": PROCESS}, WIRE_FF, moved, crossed)
    assert after["tt"]["swing_frac"] == pytest.approx(before["tt"]["swing_frac"] + offsets["tt"][1], abs=1e-12)
    assert after["crossings"]["fast_hot_1v26"] == pytest.approx(before["crossings"]["fast_hot_1v26"] + [-0.03, -0.01],
                                                                abs=1e-12)
    assert after["tt"]["f_mhz"] == pytest.approx(before["tt"]["f_mhz"], rel=1e-12)
    assert moved.extraction_swing_at("fast_hot_1v26", 0.25) == pytest.approx(-0.025, rel=1e-12)


def test_no_extracted_swing_offsets_before_the_first_extraction():
    assert search.Correction().extraction_swing_at("ss", 0.5) == 0.0


def test_extracted_swing_offsets_without_a_corner_fail_there():
    only_tt = search.Correction(uncorrected=True, extraction_swing={"tt": ((0.0, 1.0), (-0.01, -0.01))})
    with pytest.raises(SizingError, match="no extracted swing offsets at fast_hot_1v26"):
        search.figures(twodevice, RING, {"tt": PROCESS}, WIRE_FF, only_tt, {"fast_hot_1v26": PROCESS})


@pytest.mark.parametrize("weaker", [0, 1])
def test_extracted_swing_offset_is_extracted_less_corrected(weaker):
    # the extracted run swings 0.03 VDD under the corrected model at one span end and 0.01 VDD at the other
    crossed = {"fast_hot_1v26": PROCESS}
    correction = search.Correction(uncorrected=True, extraction=0.8,
                                   extraction_swing={"tt": ((0.0, 1.0), (0.5, 0.5)),
                                                     "fast_hot_1v26": ((0.0, 1.0), (0.5, 0.5))})
    corrected = search.figures(twodevice, RING, {"tt": PROCESS}, WIRE_FF, search.Correction(uncorrected=True),
                               crossed)
    losses = [-0.01, -0.01]
    losses[weaker] = -0.03
    extracted = {"tt": {"swing_frac": corrected["tt"]["swing_frac"] - 0.02},
                 "crossings": {"fast_hot_1v26": corrected["crossings"]["fast_hot_1v26"] + losses}}
    offsets = search.extraction_swing(twodevice, RING, extracted, {"tt": PROCESS}, WIRE_FF, correction, crossed)
    assert offsets["fast_hot_1v26"][0] == search.CROSSING_POINTS
    assert offsets["fast_hot_1v26"][1] == pytest.approx(losses, abs=1e-12)
    assert offsets["tt"][0] == search.points_of("tt")
    assert offsets["tt"][1] == pytest.approx([-0.02] * len(search.points_of("tt")), abs=1e-12)


# inputs of the tune bench

def bench_inputs(folder, deck_text):
    """The inputs that a tune deck's own control loop steps, from ngspice: the ring, the flip-flops and the kick
    are left out, a resistor loads the input, and each transient becomes an operating point."""
    kept = [line for line in deck_text.splitlines() if not line.lower().startswith(("xdut", "xff", "ikick"))]
    deck = re.sub(r"^(\s*)tran .*$", r"\1op", "\n".join(kept) + "\n", flags=re.MULTILINE)
    deck = re.sub(r"^(\s*wrdata \S+) .*$", r"\1 v(vin)", deck, flags=re.MULTILINE)
    deck = deck.replace("vctl vin 0", ".param vdd=1.2\nrload vin 0 1k\nvctl vin 0", 1)
    shutil.copy(ROOT / "benches/ring3_span.inc", folder)
    (folder / "inputs.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "inputs.sp"], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout[-400:] + result.stderr[-400:]
    count = int((folder / "tune_points").read_text())
    return [float((folder / f"tune_{k}").read_text().split()[-1]) for k in range(count)]


def span_of(path):
    found = dict(re.findall(r"(vin_lo|vin_hi)=([0-9.]+)", path.read_text()))
    assert set(found) == {"vin_lo", "vin_hi"}
    return {name: float(value) for name, value in found.items()}


def test_the_tt_inputs_of_the_step_are_the_tune_benchs(tmp_path):
    found = bench_inputs(tmp_path, (ROOT / "benches/tune.sp").read_text())
    ring = replace(RING, **span_of(ROOT / "benches/ring3_span.inc"))

    positions = search.points_of("tt")
    assert len(positions) == len(found) == 7
    assert [ring.at(u) for u in positions] == pytest.approx(found, abs=1e-9)
    assert positions[len(positions) // 2] == 0.5


def test_a_deck_with_other_points_moves_the_steps_inputs(tmp_path):
    deck = tmp_path / "tune.sp"
    deck.write_text((ROOT / "benches/tune.sp").read_text().replace(".param points=7", ".param points=5"))
    assert search.tune_positions(deck) == (0.0, 0.25, 0.5, 0.75, 1.0)
    ring = replace(RING, **span_of(ROOT / "benches/ring3_span.inc"))
    assert bench_inputs(tmp_path, deck.read_text()) == pytest.approx([ring.at(u) for u in search.tune_positions(deck)],
                                                                     abs=1e-9)


@pytest.mark.parametrize("text, says", [
    ("* tune\n.param vin_v=0.8\n", "one .param points line"),
    ("* tune\n.param points=7\n.param points=9\n", "one .param points line"),
    ("* tune\n.param points=six\n", "one .param points line"),
    ("* tune\n.param points=6\n", "odd count"),
    ("* tune\n.param points=1\n", "odd count")])
def test_a_tune_deck_without_one_odd_count_of_points_fails(tmp_path, text, says):
    deck = tmp_path / "tune.sp"
    deck.write_text(text)
    with pytest.raises(SizingError, match=says):
        search.tune_positions(deck)


def test_a_missing_tune_deck_fails(tmp_path):
    with pytest.raises(SizingError, match="cannot be read"):
        search.tune_positions(tmp_path / "tune.sp")


# a local search near both the round's candidate and the last measured best

def rival_start(lns, centre=0.75):
    index = list(starved.Sizing.SEARCHED).index("lns")
    sizes = [lns if k == index else 1.0 for k in range(len(starved.Sizing.SEARCHED))]
    return starved.Sizing.of_vector(sizes + [centre], 0.3)


@pytest.mark.parametrize("start_lns, anchor_lns", [(1.0, 1.1), (1.1, 1.0)])
def test_rival_trust_regions_intersect(start_lns, anchor_lns):
    index = list(starved.Sizing.SEARCHED).index("lns")
    found = rival_bounds_at((0.2, 0.1, 0.15), rival_start(start_lns, 0.75), local=True)
    both = search.bounds_of(starved, starved.Context(
        {name: starved.Process(name, 1.2, replace(HAND, vtn=0.2), HAND, (0.15, 0.35), (1.0, 0.5), (0.5, 0.25), 1.7)
         for name in search.PROCESS_ORDER}, {}), RIVAL_TARGETS, rival_start(start_lns, 0.75), True,
        rival_start(anchor_lns, 0.77))
    assert found[index] == pytest.approx((start_lns * 0.85, start_lns * 1.15), rel=1e-12)
    assert both[index] == pytest.approx((1.1 * 0.85, 1.0 * 1.15), rel=1e-12)
    assert both[-1] == pytest.approx((0.77 - 0.03, 0.75 + 0.03), rel=1e-12)


def test_rival_trust_regions_apart_fail():
    processes = {name: starved.Process(name, 1.2, replace(HAND, vtn=0.2), HAND, (0.15, 0.35), (1.0, 0.5), (0.5, 0.25),
                                       1.7) for name in search.PROCESS_ORDER}
    with pytest.raises(SizingError, match="trust region around .* and .* lies outside"):
        search.bounds_of(starved, starved.Context(processes, {}), RIVAL_TARGETS, rival_start(1.0), True,
                         rival_start(1.36))
