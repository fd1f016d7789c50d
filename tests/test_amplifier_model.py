import math

import numpy as np
import pytest

from sesringsizer import devices, vga
from sesringsizer.design import ROOT, load
from sesringsizer.models import amplifier

DESIGN = load(ROOT / "tests/cases/vga_hand_sizing.toml")
VCM = 0.845
UNIT_UA = 5.0
RSENSE_KOHM = 100.0
GM_ID = {"pair": 15.0, "pair_lo": 10.0, "steer": 20.0, "load": 12.0}
PAIR_LAMBDA = 0.2
LOAD_LAMBDA = 0.5
CDB_FF = {"pair": 10.0, "pair_lo": 10.0, "steer": 30.0, "load": 60.0}
CGG_FF = {"pair": 100.0, "pair_lo": 100.0, "steer": 200.0, "load": 900.0}
RING_FF = 45.0
# the servo pair's input offset: sqrt(2) 5.456 mV um over sqrt(1 um x 4 um)
SERVO_SIGMA_MV = math.sqrt(2) * 5.456 / math.sqrt(1.0 * 4.0)


def table(gm_id, cdb, cgg):
    """A gm/ID table whose gm/ID is the same at every current, with the gate voltage rising with the current."""
    density = np.geomspace(1e-3, 1e3, 61)
    return {"vgs_v": np.linspace(0.2, 1.2, 61), "id_ua": density * 10, "gm_us": density * 10 * gm_id,
            "gm_id_per_v": np.full(61, gm_id), "id_w_ua_per_um": density, "cgg_ff": np.full(61, cgg),
            "cdb_ff": np.full(61, cdb), "ft_ghz": np.ones(61)}


def context(temp=27.0):
    corner = devices.Corner("tt", "tt", temp, 1.2)
    rows, gmid, outputs = [], {}, {}
    for section in GM_ID:
        entry = DESIGN[{"pair_lo": "pair"}.get(section, section)]
        name = devices.table_name(section, entry["device"])
        gmid[name, "tt"] = table(GM_ID[section], CDB_FF[section], CGG_FF[section])
        vds = np.linspace(0.0, 1.2, 121)
        outputs[name, "tt"] = {"vds_v": vds, "id_ua": 20.0 * (1 + LOAD_LAMBDA * vds)}
        rows.append({"corner": "tt", "section": section, "kprime_ua_per_v2": 200.0, "vth_v": 0.45,
                     "lambda_per_v": PAIR_LAMBDA, "vds_v": 0.05})
    bias = [{"corner": "tt", "unit_ua": UNIT_UA, "gate_v": 0.65, "rsense_kohm": RSENSE_KOHM}]
    return amplifier.context_of(DESIGN, [corner], rows, gmid, outputs, bias, RING_FF, VCM)


SIZING = amplifier.Sizing.of(DESIGN)


@pytest.fixture(scope="module")
def figures():
    made = context()
    return amplifier.estimate(SIZING, made.corners["tt"], made)


def hand():
    """Every figure at the greatest control by hand from the synthetic tables."""
    drain = SIZING.tail_count * UNIT_UA * 1e-6 / 2
    gm, gds, gm_steer = GM_ID["pair"] * drain, PAIR_LAMBDA * drain, GM_ID["steer"] * drain
    load = drain + UNIT_UA * 1e-6 / 2
    # the linear sweep's slope over its current at the outputs
    g_load = LOAD_LAMBDA / (1 + LOAD_LAMBDA * (1.2 - VCM)) * load
    resistance = 1 / (g_load + 1 / (RSENSE_KOHM * 1e3))
    gain = gm_steer / (gm_steer + gds) * gm * resistance
    comp = DESIGN["ccomp"]
    capacitance = (RING_FF + 2.0 * (comp["w_um"] + 0.15) * (comp["l_um"] + 0.15)
                   + CDB_FF["load"] * DESIGN["load"]["count"]
                   + CDB_FF["steer"] * SIZING.steer_w / DESIGN["steer"]["w_um"]
                   + CGG_FF["pair"] / (DESIGN["pair"]["w_um"] * DESIGN["pair"]["l_um"])
                   * DESIGN["intpair"]["w_um"] * DESIGN["intpair"]["l_um"])
    pole = 1 / (2 * math.pi * resistance * capacitance * 1e-15) / 1e6
    gm_load = GM_ID["load"] * load
    noise = math.sqrt(8 * 1.380649e-23 * 300.15 * (2 / 3 * (gm + gm_load) + 1 / (RSENSE_KOHM * 1e3))) / gm
    current = (1 + SIZING.tail_count + 2 + 1) * UNIT_UA * 1e-6 + max(16e-6, 2 * UNIT_UA * 1e-6)
    return {"gain_max_db": 20 * math.log10(gain), "pole_mhz": pole, "gbw_mhz": gain * pole, "vn_nv": noise * 1e9,
            "idd_ma": current * 1e3,
            "vos_out_mv": 3 * math.hypot(SERVO_SIGMA_MV, residual_by_integral(DESIGN["pair"]["w_um"]))
            + shortfall(DESIGN["pair"]["w_um"])}


@pytest.mark.parametrize("figure", ["gain_max_db", "pole_mhz", "gbw_mhz", "vn_nv", "idd_ma", "vos_out_mv"])
def test_model_against_the_hand_figure(figures, figure):
    assert figures[figure] == pytest.approx(hand()[figure], rel=0.01)


@pytest.mark.parametrize("figure", ["pole_mhz", "gbw_mhz", "vn_nv", "idd_ma", "vos_out_mv"])
def test_hand_check_catches_a_factor_of_two(figures, figure):
    assert figures[figure] * 2 != pytest.approx(hand()[figure], rel=0.01)
    assert figures[figure] / 2 != pytest.approx(hand()[figure], rel=0.01)


def test_gain_check_catches_a_factor_of_two(figures):
    assert abs(figures["gain_max_db"] + 20 * math.log10(2) - hand()["gain_max_db"]) > 1.0


def test_distortion_at_the_greatest_control_is_the_pairs_third_harmonic(figures):
    # a linear load leaves the square-law pair's (v / Vov)^2 / 32, with Vov = 2 / (gm/ID)
    amplitude = amplifier.FULL_SCALE_V / 2 / 10 ** (figures["gain_max_db"] / 20)
    expected = 20 * math.log10((amplitude / (2 / GM_ID["pair"])) ** 2 / 32)
    assert figures["thd_db_hi"] == pytest.approx(expected, abs=0.3)
    assert abs(figures["thd_db_hi"] - (expected + 20 * math.log10(4))) > 3


def test_droop_of_a_known_pole():
    # a pole at 20 MHz: 10 log10(2 / (1 + 0.01))
    assert amplifier.droop_db(20.0) == pytest.approx(10 * math.log10(2 / 1.01))
    assert amplifier.pole_of_droop(amplifier.droop_db(20.0)) == pytest.approx(20.0)
    assert amplifier.pole_of_droop(amplifier.droop_db(5.0)) == pytest.approx(5.0)


@pytest.mark.parametrize("droop", [0.0, -0.5, 20.0])
def test_droop_that_no_pole_gives_has_no_pole(droop):
    assert amplifier.pole_of_droop(droop) is None


def test_noise_scales_with_the_temperature():
    hot, cold = context(85.0), context(-40.0)
    ratio = amplifier.estimate(SIZING, hot.corners["tt"], hot)["vn_nv"] / \
        amplifier.estimate(SIZING, cold.corners["tt"], cold)["vn_nv"]
    assert ratio == pytest.approx(math.sqrt(358.15 / 233.15), rel=1e-6)


def test_common_mode_error_by_hand(figures):
    half = DESIGN["cmtail"]["count"] * UNIT_UA * 1e-6 / 2
    cmpair, cmload, load = DESIGN["cmpair"], DESIGN["cmload"], DESIGN["load"]
    gm = math.sqrt(2 * 200e-6 * cmpair["w_um"] / cmpair["l_um"] * half)
    conductance = half * (PAIR_LAMBDA * DESIGN["pair"]["l_um"] / cmpair["l_um"] + PAIR_LAMBDA * load["l_um"]
                          / cmload["l_um"])
    # the load rows carry the pair's lambda in this context
    gain = gm / conductance
    assert figures["cm_gain"] == pytest.approx(gain, rel=1e-6)

    def vgs(density):
        return float(np.interp(density, np.geomspace(1e-3, 1e3, 61), np.linspace(0.2, 1.2, 61)))

    diode = vgs(half * 1e6 / (SIZING.cmload_w / cmload["l_um"] * load["l_um"]))
    per_device = (16e-6 / (2 * UNIT_UA * 1e-6) >= 1) * SIZING.tail_count * UNIT_UA * 1e-6 / 2 + UNIT_UA * 1e-6 / 2
    needed = vgs(per_device / load["count"] * 1e6 / SIZING.load_w)
    assert figures["cm_signed_mv"][-1] == pytest.approx((diode - needed) / gain * 1e3, rel=0.02)


def test_gains_rise_with_the_control(figures):
    assert (np.diff(figures["gain_db"]) > 0).all()
    assert figures["gain_min_db"] == figures["gain_db"][0] and figures["gain_max_db"] == figures["gain_db"][-1]
    assert figures["gain_step_db"] == pytest.approx(np.diff(figures["gain_db"]).min())


def test_system_deviation_of_a_straight_and_a_cubic_curve():
    vin = np.linspace(0.6, 1.1, 51)
    assert amplifier.system_deviation_pct((vin, 300 + 1000 * vin), VCM) == pytest.approx(0.0, abs=1e-9)
    cubic = amplifier.system_deviation_pct((vin, 300 + 1000 * vin + 4000 * (vin - VCM) ** 3), VCM)
    vod = np.linspace(-0.25, 0.25, 11)
    difference = 1000 * vod + 1000 * vod ** 3
    line = np.polyval(np.polyfit(vod, difference, 1), vod)
    assert cubic == pytest.approx(np.abs(difference - line).max() / (difference[-1] - difference[0]) * 100, rel=0.01)


def test_a_sizing_outside_the_tables_has_no_figures():
    made = context()
    narrow = amplifier.Sizing(SIZING.tail_count, 1e-9, SIZING.load_w, SIZING.cmload_w, SIZING.steer_per_unit)
    assert amplifier.estimate(narrow, made.corners["tt"], made) is None


def test_a_pair_at_the_edge_of_saturation_takes_its_saturated_figures():
    # a steering gate at 0 V holds the pair's drain at PAIR_DRAIN_LO_V, and Vth sets c = VICM - VD - Vth to 0 V
    corner = context().corners["tt"]
    corner.gmid = {**corner.gmid, "steer": {**corner.gmid["steer"], "vgs_v": np.zeros(61)}}
    corner.rows = {**corner.rows, "pair_lo": {**corner.rows["pair_lo"],
                                              "vth_v": DESIGN["input"]["vicm"] - vga.PAIR_DRAIN_LO_V}}
    least = amplifier.controls(DESIGN)[0]
    drain = SIZING.tail_count * UNIT_UA * 1e-6 / 2
    fraction = least / (DESIGN["sink"]["count"] * UNIT_UA * 1e-6)
    assert fraction < 1
    assert amplifier.pair_state(corner, SIZING, DESIGN, least) == pytest.approx(
        (GM_ID["pair"] * drain, PAIR_LAMBDA * drain, fraction), rel=1e-12)


def test_context_without_a_table_fails():
    made = context()
    corner = devices.Corner("tt", "tt", 27.0, 1.2)
    with pytest.raises(devices.DeviceError, match="no"):
        amplifier.context_of(DESIGN, [corner], [], {}, {}, [], RING_FF, VCM)
    assert made.corners["tt"].bias["unit_ua"] == UNIT_UA


def test_sizing_into_the_design_keeps_the_steering_width_per_unit():
    smaller = amplifier.Sizing(10, 12.0, 50.0, 3.0, SIZING.steer_per_unit)
    sized = smaller.into(DESIGN)
    assert sized["tail"]["count"] == 10 and sized["pair"]["w_um"] == 12.0 and sized["load"]["w_um"] == 50.0
    assert sized["steer"]["w_um"] == pytest.approx(DESIGN["steer"]["w_um"] / DESIGN["tail"]["count"] * 10, abs=0.01)
    assert DESIGN["tail"]["count"] == 14
    assert amplifier.Sizing.of(sized) == amplifier.Sizing(10, 12.0, 50.0, 3.0, amplifier.Sizing.of(sized).steer_per_unit)


def mismatch(pair_w, servo_units=1):
    """Sigma (A) of the mismatch current and each side's output resistance at the greatest control, by hand."""
    drain = SIZING.tail_count * UNIT_UA * 1e-6 / 2
    load = drain + servo_units * UNIT_UA * 1e-6 / 2
    gm, gm_load = GM_ID["pair"] * drain, GM_ID["load"] * load
    sigma = math.hypot(gm * math.sqrt(2) * 5.456e-3 / math.sqrt(pair_w * 0.5),
                       gm_load * math.sqrt(2) * 10.89e-3 / math.sqrt(2 * 75 * 0.75))
    g_load = LOAD_LAMBDA / (1 + LOAD_LAMBDA * (1.2 - VCM)) * load
    return sigma, 1 / (g_load + 1 / (RSENSE_KOHM * 1e3))


def residual_by_integral(pair_w):
    """Sigma (mV) of the offset beyond the servo's reach, integrating sign(e) max(0, |e| - a) over the Gaussian
    error current of the pair's and the loads' mismatch."""
    sigma, resistance = mismatch(pair_w)
    error = np.linspace(-12 * sigma, 12 * sigma, 200001)
    weight = np.exp(-(error / sigma) ** 2 / 2) / (sigma * math.sqrt(2 * math.pi))
    kept = np.sign(error) * np.clip(np.abs(error) - UNIT_UA * 1e-6, 0, None) * resistance * 1e3
    return math.sqrt(float(np.sum(kept ** 2 * weight) * (error[1] - error[0])))


def shortfall(pair_w):
    """Offset (mV) of a sample 3.5 sigma out in the mismatch current, beyond the servo's one unit."""
    sigma, resistance = mismatch(pair_w)
    return max(0.0, 3.5 * sigma - UNIT_UA * 1e-6) * resistance * 1e3


def test_offset_beyond_the_servos_reach_against_a_numerical_integral():
    made = context()
    narrow = amplifier.Sizing(SIZING.tail_count, 1.0, SIZING.load_w, SIZING.cmload_w, SIZING.steer_per_unit)
    figures = amplifier.estimate(narrow, made.corners["tt"], made)
    residual = residual_by_integral(1.0)
    assert residual > 1.0 and shortfall(1.0) > 10.0
    assert figures["vos_gauss_mv"] == pytest.approx(3 * math.hypot(SERVO_SIGMA_MV, residual), rel=0.01)
    assert figures["vos_gauss_mv"] != pytest.approx(3 * math.hypot(SERVO_SIGMA_MV, 2 * residual), rel=0.01)
    assert figures["vos_reach_mv"] == pytest.approx(shortfall(1.0), rel=0.01)
    assert figures["vos_out_mv"] == pytest.approx(figures["vos_gauss_mv"] + figures["vos_reach_mv"])


def test_a_second_servo_unit_covers_the_worst_sample():
    made = context()
    doubled = amplifier.Sizing(SIZING.tail_count, 1.0, SIZING.load_w, SIZING.cmload_w, SIZING.steer_per_unit, 2)
    figures = amplifier.estimate(doubled, made.corners["tt"], made)
    sigma, resistance = mismatch(1.0, 2)
    assert figures["servo_reach_sigma"] == pytest.approx(2 * UNIT_UA * 1e-6 / sigma, rel=1e-6)
    assert figures["vos_reach_mv"] == pytest.approx(max(0.0, 3.5 * sigma - 2 * UNIT_UA * 1e-6) * resistance * 1e3,
                                                    rel=0.01, abs=1e-9)
    assert figures["vos_reach_mv"] < shortfall(1.0)
