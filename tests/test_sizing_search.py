from dataclasses import replace

import pytest

from sesringsizer import sizing
from test_sizing import HAND, LIMITS, PROCESS, RING, WIRE_FF


# pushing of the model

def test_pushing_from_the_model_at_either_supply_step():
    step = sizing.PUSH_STEP_V
    lower, upper = (sizing.estimate(RING, PROCESS, RING.centre, WIRE_FF, PROCESS.vdd + offset)
                    for offset in (-step, step))
    first, last = (sizing.estimate(RING, PROCESS, vin, WIRE_FF) for vin in (RING.vin_lo, RING.vin_hi))
    kvco = (last.f_mhz - first.f_mhz) / (RING.vin_hi - RING.vin_lo)
    expected = abs(upper.f_mhz - lower.f_mhz) / (2 * step) / kvco

    found = sizing.figures(RING, {"tt": PROCESS}, WIRE_FF, sizing.Correction())["tt"]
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
    targets = sizing.read_targets(limits_with(tmp_path, swing, start))
    assert targets.row_swing_frac == pytest.approx(0.62, rel=1e-12)
    assert targets.swing_frac == pytest.approx(0.62 + sizing.SWING_MARGIN, rel=1e-12)


# model against ngspice

@pytest.mark.parametrize("model, measured, shown", [(110.0, 100.0, "+10.0"), (90.0, 100.0, "-10.0"),
                                                    (0.3, 0.4, "-25.0"), (100.0, 0.0, "")])
def test_error_in_percent_of_ngspice(model, measured, shown):
    assert sizing.error_pct(model, measured) == shown


# bounds handed to the search

class Captured(Exception):
    pass


@pytest.fixture
def no_search(monkeypatch):
    def capture(objective, bounds, **options):
        raise Captured(bounds)

    monkeypatch.setattr(sizing, "differential_evolution", capture)


def processes_at(thresholds):
    return {name: replace(PROCESS, name=name, fit=replace(HAND, vtn=vtn))
            for name, vtn in zip(sizing.PROCESS_ORDER, thresholds)}


def search_at(thresholds):
    sizing.search(processes_at(thresholds), sizing.read_targets(LIMITS), WIRE_FF, sizing.Correction(),
                  lambda candidate: 1.0)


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
    with pytest.raises(sizing.SizingError, match="cannot start 0.15 V above Vth,N and end by 1.05 V"):
        search_at(thresholds)
