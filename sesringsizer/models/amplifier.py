import math
from dataclasses import dataclass, field, replace

import numpy as np

from sesringsizer import devices, vga

BOLTZMANN = 1.380649e-23
# channel thermal noise factor of a long device in saturation
GAMMA = 2 / 3
# the kit's nominal cap_mim_m3_1: area capacitance and the growth of each drawn side
MIM_FF_PER_UM2 = 2.0
MIM_GROW_UM = 0.15
# the kit's Vth matching constants of nfet_01v8_lvt and pfet_01v8_lvt (mV um)
AVT_MV_UM = {"nmos": 5.456, "pmos": 10.89}
FULL_SCALE_V = 0.5
# the offset row's 40 samples reach about this far out in the mismatch current's distribution
WORST_SAMPLE_SIGMA = 3.5
CONTROL_POINTS = 5
DROOP_LOW_MHZ, DROOP_HIGH_MHZ = 2.0, 20.0
NOISE_MHZ = 5.0
THD_SAMPLES = 64
THD_SWING_V = 0.3


@dataclass(frozen=True)
class Sizing:
    """The searched sizes of the VGA: the tail's unit count, the width of each pair and load instance, the width
    of the common-mode amplifier's loads and the servo tail's unit count. The steering devices keep the width per
    tail unit of the start."""
    tail_count: int
    pair_w: float
    load_w: float
    cmload_w: float
    steer_per_unit: float
    aux_count: int = 1

    @classmethod
    def of(cls, design):
        return cls(int(design["tail"].get("count", 1)), float(design["pair"]["w_um"]), float(design["load"]["w_um"]),
                   float(design["cmload"]["w_um"]),
                   round(design["steer"]["w_um"] / design["tail"].get("count", 1), 6),
                   int(design["auxtail"].get("count", 1)))

    @property
    def steer_w(self):
        return round(self.steer_per_unit * self.tail_count, 2)

    def into(self, design):
        """A copy of the design at these sizes."""
        sized = {key: dict(value) if isinstance(value, dict) else value for key, value in design.items()}
        sized["tail"]["count"] = self.tail_count
        sized["pair"]["w_um"] = round(self.pair_w, 2)
        sized["load"]["w_um"] = round(self.load_w, 2)
        sized["cmload"]["w_um"] = round(self.cmload_w, 2)
        sized["steer"]["w_um"] = self.steer_w
        sized["auxtail"]["count"] = self.aux_count
        return sized

    def rounded(self):
        return replace(self, pair_w=round(self.pair_w, 2), load_w=round(self.load_w, 2),
                       cmload_w=round(self.cmload_w, 2))

    def describe(self):
        return (f"tail {self.tail_count} units, pair {self.pair_w:.2f} um, load {self.load_w:.2f} um, "
                f"steer {self.steer_w:.2f} um, cmload {self.cmload_w:.2f} um, servo tail {self.aux_count} units")


@dataclass
class Corner:
    """What the model reads at one corner: the characterisation's bias row, device rows, gm/ID tables and the
    load's output sweep, and the corner's temperature and supply."""
    name: str
    temp: float
    vdd: float
    bias: dict
    rows: dict
    gmid: dict
    load_output: dict
    load_w: float


@dataclass
class Context:
    """The design, its corners, the sizes the tables were characterised at, the rings' input capacitance and ring3's
    tuning curve at each corner."""
    design: dict
    corners: dict
    characterised: dict
    ring_input_ff: float
    vcm: float
    tuning: dict = field(default_factory=dict)


def controls(design):
    low, high = design["control"]["ictrl_lo_ua"], design["control"]["ictrl_hi_ua"]
    return np.geomspace(low, high, CONTROL_POINTS) * 1e-6


def by_density(table, density):
    """Gate voltage and gm/ID of a table at a drain current per width (uA/um)."""
    current = table["id_w_ua_per_um"]
    if not current[0] < density < current[-1]:
        return None
    order = np.argsort(current)
    return (float(np.interp(density, current[order], table["vgs_v"][order])),
            float(np.interp(density, current[order], table["gm_id_per_v"][order])))


def gate_area_cap(table, entry):
    """Gate capacitance per area (fF/um2) of a table at its greatest gate drive, taken as the channel's Cox."""
    return float(table["cgg_ff"][-1]) / (entry["w_um"] * entry["l_um"])


def pair_state(corner, sizing, design, control):
    """Transconductance and drain conductance of one pair device and the steered fraction at a control current.
    At and above the sink current the dump devices are off and the pair is saturated (the pair table). Below it
    the dump device holds the pair's drain at the least control's drain voltage, moved by the dump device's gate
    voltage at its current against that at the least control (the steering table). The square law with the
    linear-region fit then gives the pair's drain voltage at its current: with c = VICM - VD - Vth,
    ID = beta (VDS^2 / 2 + c VDS), gm = beta VDS and gds = beta c, until c reaches zero at saturation."""
    unit = corner.bias["unit_ua"] * 1e-6
    drain = sizing.tail_count * unit / 2
    sink = design["sink"].get("count", 1) * unit
    fraction = min(1.0, control / sink)
    saturated = by_density(corner.gmid["pair"], drain * 1e6 / sizing.pair_w)
    if saturated is None:
        return None
    high = (saturated[1] * drain, corner.rows["pair"]["lambda_per_v"] * drain, fraction)
    if fraction >= 1.0:
        return high
    least = min(1.0, controls(design)[0] / sink)
    at_least = by_density(corner.gmid["steer"], (1 - least) * drain * 1e6 / sizing.steer_w)
    here = by_density(corner.gmid["steer"], (1 - fraction) * drain * 1e6 / sizing.steer_w)
    if at_least is None or here is None:
        return None
    row = corner.rows["pair_lo"]
    held = vga.PAIR_DRAIN_LO_V + at_least[0] - here[0]
    c = design["input"]["vicm"] - held - row["vth_v"]
    if c <= 0:
        return high
    beta = row["kprime_ua_per_v2"] * 1e-6 * sizing.pair_w / design["pair"]["l_um"]
    vds = -c + math.sqrt(c * c + 2 * drain / beta)
    return beta * vds, beta * c + high[1], fraction


def steering_split(corner, sizing, drain, fraction):
    """Share of the pair's signal current that the output-side steering device passes, by the two devices' gm."""
    if fraction >= 1.0:
        return 1.0, by_density(corner.gmid["steer"], drain * 1e6 / sizing.steer_w)[1] * drain
    out = by_density(corner.gmid["steer"], fraction * drain * 1e6 / sizing.steer_w)
    dump = by_density(corner.gmid["steer"], (1 - fraction) * drain * 1e6 / sizing.steer_w)
    if out is None or dump is None:
        return None
    gm_out, gm_dump = out[1] * fraction * drain, dump[1] * (1 - fraction) * drain
    return gm_out / (gm_out + gm_dump), gm_out + gm_dump


def load_current(corner, sizing, design, fraction):
    """Current of the loads on one side: the steered share of a pair device and half of the servo's unit."""
    unit = corner.bias["unit_ua"] * 1e-6
    return fraction * sizing.tail_count * unit / 2 + sizing.aux_count * unit / 2


def load_sweep(corner, sizing, design, current, vcm):
    """The loads' output sweep for one side carrying current: the characterised sweep scaled to that current at
    the outputs, its drain axis scaled by the ratio of saturation voltages (2 / gm/ID) at the new and the
    characterised current per width, so that the knee moves with the saturation voltage."""
    sweep = corner.load_output
    at = corner.vdd - vcm
    swept = float(np.interp(at, sweep["vds_v"], sweep["id_ua"]))
    per_width = current * 1e6 / (design["load"].get("count", 1) * sizing.load_w)
    new, old = by_density(corner.gmid["load"], per_width), by_density(corner.gmid["load"], swept / corner.load_w)
    stretch = old[1] / new[1] if new and old else 1.0
    vds = sweep["vds_v"] * stretch
    return vds, sweep["id_ua"] * current * 1e6 / float(np.interp(at, vds, sweep["id_ua"]))


def load_conductance(corner, sizing, design, current, vcm):
    """Output conductance of one side's loads: the slope of their sweep at the outputs."""
    vds, current_ua = load_sweep(corner, sizing, design, current, vcm)
    at = corner.vdd - vcm
    return float(np.interp(at, vds, np.gradient(current_ua, vds))) * 1e-6


def gains(corner, sizing, design, vcm):
    """Differential gain (V/V) and the output resistance of each side at every control of the gain bench."""
    rsense = corner.bias["rsense_kohm"] * 1e3
    found = []
    for control in controls(design):
        state = pair_state(corner, sizing, design, control)
        if state is None:
            return None
        gm, gds, fraction = state
        drain = sizing.tail_count * corner.bias["unit_ua"] * 1e-6 / 2
        split = steering_split(corner, sizing, drain, fraction)
        if split is None:
            return None
        share, gm_steer = split
        division = gm_steer / (gm_steer + gds)
        resistance = 1 / (load_conductance(corner, sizing, design, load_current(corner, sizing, design, fraction), vcm)
                          + 1 / rsense)
        found.append((share * division * gm * resistance, resistance))
    return found


def output_capacitance_ff(corner, sizing, context):
    """Each output's capacitance: the ring's input, one compensation capacitor, the loads' and the output-side
    steering device's drains and the servo's gate."""
    design, characterised = context.design, context.characterised
    comp = design["ccomp"]
    mim = MIM_FF_PER_UM2 * (comp["w_um"] + MIM_GROW_UM) * (comp["l_um"] + MIM_GROW_UM) * comp.get("count", 1)
    loads = float(corner.gmid["load"]["cdb_ff"][-1]) * sizing.load_w / characterised["load_w"] * \
        design["load"].get("count", 1)
    steer = float(corner.gmid["steer"]["cdb_ff"][-1]) * sizing.steer_w / characterised["steer_w"]
    intpair = design["intpair"]
    servo = gate_area_cap(corner.gmid["pair"], characterised["pair_entry"]) * intpair["w_um"] * intpair["l_um"]
    return context.ring_input_ff + mim + loads + steer + servo


def droop_db(pole_mhz):
    return 10 * math.log10((1 + (DROOP_HIGH_MHZ / pole_mhz) ** 2) / (1 + (DROOP_LOW_MHZ / pole_mhz) ** 2))


def pole_of_droop(droop):
    """The single pole (MHz) whose droop between the band bench's tones is droop dB."""
    ratio = 10 ** (droop / 10)
    if not 1 < ratio < (DROOP_HIGH_MHZ / DROOP_LOW_MHZ) ** 2:
        return None
    return math.sqrt((DROOP_HIGH_MHZ ** 2 - ratio * DROOP_LOW_MHZ ** 2) / (ratio - 1))


def harmonic_distortion_db(wave):
    spectrum = np.abs(np.fft.rfft(wave))
    return 20 * math.log10(math.sqrt(float(np.sum(spectrum[2:THD_SAMPLES // 4] ** 2))) / spectrum[1])


def output_thd_db(corner, sizing, design, fraction, gain, vcm):
    """THD of the differential output at full scale: the pair's square-law compression on each side's signal
    current, which the loads' output sweep and the sense resistor turn into each side's voltage."""
    unit = corner.bias["unit_ua"] * 1e-6
    drain = sizing.tail_count * unit / 2
    vgs, gm_id = by_density(corner.gmid["pair"], drain * 1e6 / sizing.pair_w)
    overdrive = 2 / gm_id
    quiescent = load_current(corner, sizing, design, fraction)
    vds, current_ua = load_sweep(corner, sizing, design, quiescent, vcm)
    at = corner.vdd - vcm
    rsense = corner.bias["rsense_kohm"] * 1e3
    swing = np.linspace(-THD_SWING_V, THD_SWING_V, 241)
    # signal current into each side against its voltage, falling as the output rises
    current = np.interp(at - swing, vds, current_ua) * 1e-6 - quiescent - swing / rsense
    order = np.argsort(current)

    def output(amplitude):
        phase = 2 * np.pi * np.arange(THD_SAMPLES) / THD_SAMPLES
        vid = amplitude * np.sin(phase)
        # square-law pair: the difference of the drain currents, the whole tail past sqrt(2) overdrives
        x = np.clip(vid / (2 * overdrive), -math.sqrt(0.5), math.sqrt(0.5))
        difference = 4 * drain * x * np.sqrt(1 - x ** 2)
        side = fraction * difference / 2
        positive = np.interp(side, current[order], swing[order])
        negative = np.interp(-side, current[order], swing[order])
        return positive - negative

    amplitude = FULL_SCALE_V / 2 / gain
    for _ in range(20):
        wave = output(amplitude)
        reached = wave.max() - wave.min()
        if abs(reached / FULL_SCALE_V - 1) < 1e-3:
            break
        amplitude *= FULL_SCALE_V / reached
    return harmonic_distortion_db(output(amplitude)), 2 * amplitude


def cm_transconductance(corner, design, current):
    """The common-mode amplifier's input device in strong inversion, by the square law with the pair's K'."""
    cmpair = design["cmpair"]
    return math.sqrt(2 * corner.rows["pair"]["kprime_ua_per_v2"] * 1e-6 * cmpair["w_um"] / cmpair["l_um"] * current)


def cm_figures(corner, sizing, design, vcm):
    """Signed common-mode error (V) at every control and the common-mode amplifier's gain. The loop balances the
    amplifier where the loads' gate equals its own diode's gate, and any other gate voltage that the loads need is
    an input error of that voltage over the amplifier's gain. The amplifier's devices are scaled from the pair's
    and the load's tables by width over length."""
    unit = corner.bias["unit_ua"] * 1e-6
    half = design["cmtail"].get("count", 1) * unit / 2
    cmpair, cmload, pair, load = design["cmpair"], design["cmload"], design["pair"], design["load"]
    load_entry = corner.gmid["load"]
    diode = by_density(load_entry, half * 1e6 / (sizing.cmload_w / cmload["l_um"] * load["l_um"]))
    if diode is None:
        return None
    gm_cm = cm_transconductance(corner, design, half)
    conductance = half * (corner.rows["pair"]["lambda_per_v"] * pair["l_um"] / cmpair["l_um"]
                          + corner.rows["load"]["lambda_per_v"] * load["l_um"] / cmload["l_um"])
    gain = gm_cm / conductance
    errors = []
    for control in controls(design):
        fraction = min(1.0, control / (design["sink"].get("count", 1) * unit))
        per_device = load_current(corner, sizing, design, fraction) / load.get("count", 1)
        needed = by_density(load_entry, per_device * 1e6 / sizing.load_w)
        if needed is None:
            return None
        errors.append((diode[0] - needed[0]) / gain)
    return np.array(errors), gain


def cm_margin_deg(corner, sizing, design, context, out_ff):
    """Phase margin of the common-mode loop as a two-stage Miller amplifier: the common-mode amplifier into the
    load gates, the loads into both outputs, the compensation capacitors between them."""
    unit = corner.bias["unit_ua"] * 1e-6
    half = design["cmtail"].get("count", 1) * unit / 2
    gm_cm = cm_transconductance(corner, design, half)
    quiescent = load_current(corner, sizing, design, 1.0)
    per_device = quiescent / design["load"].get("count", 1)
    gm_load = 2 * by_density(corner.gmid["load"], per_device * 1e6 / sizing.load_w)[1] * quiescent
    gate_ff = float(corner.gmid["load"]["cgg_ff"][-1]) * sizing.load_w / context.characterised["load_w"] * \
        2 * design["load"].get("count", 1)
    comp = design["ccomp"]
    miller = 2 * MIM_FF_PER_UM2 * (comp["w_um"] + MIM_GROW_UM) * (comp["l_um"] + MIM_GROW_UM) * 1e-15
    gate, output = gate_ff * 1e-15, 2 * out_ff * 1e-15
    second_stage = gm_load / (2 * load_conductance(corner, sizing, design, quiescent, context.vcm))
    unity = gm_cm * second_stage / (gate + miller * (1 + second_stage))
    second_pole = gm_load * miller / (gate * output + miller * (gate + output))
    zero = gm_load / miller
    return 90 - math.degrees(math.atan(unity / second_pole)) - math.degrees(math.atan(unity / zero)), \
        unity / (2 * math.pi) * 1e-6


def offset_sigma_mv(design):
    """Output offset sigma while the servo holds the outputs at the input offset of its transconductor pair."""
    intpair = design["intpair"]
    return math.sqrt(2) * AVT_MV_UM["nmos"] / math.sqrt(intpair["w_um"] * intpair["l_um"])


def mismatch_current(sizing, design, gm, gm_load):
    """Sigma (A) of the differential current that the pair's and the loads' Vth mismatch drive into the outputs."""
    pair, load = design["pair"], design["load"]
    pair_sigma = math.sqrt(2) * AVT_MV_UM["nmos"] / math.sqrt(sizing.pair_w * pair["l_um"]) * 1e-3
    load_sigma = math.sqrt(2) * AVT_MV_UM["pmos"] / math.sqrt(load.get("count", 1) * sizing.load_w * load["l_um"]) \
        * 1e-3
    return math.hypot(gm * pair_sigma, gm_load * load_sigma)


def residual_sigma_mv(sigma, reach, resistance):
    """Sigma of the output offset that the servo cannot return. The mismatch gives a Gaussian differential
    current e of sigma, and the servo pair's whole tail (reach) returns all of it but |e| - reach, so the output
    keeps sign(e) max(0, |e| - reach) times each side's output resistance."""
    t = reach / sigma
    tail = 0.5 * math.erfc(t / math.sqrt(2))
    density = math.exp(-t * t / 2) / math.sqrt(2 * math.pi)
    second_moment = 2 * ((sigma ** 2 + reach ** 2) * tail - reach * sigma * density)
    return math.sqrt(max(second_moment, 0.0)) * resistance * 1e3


def reach_shortfall_mv(sigma, reach, resistance):
    """Output offset of a sample whose mismatch current lies WORST_SAMPLE_SIGMA sigma out, beyond the servo's
    reach: the offset row's 40 samples reach about that far, and one such sample sets its 3-sigma figure."""
    return max(0.0, WORST_SAMPLE_SIGMA * sigma - reach) * resistance * 1e3


def system_deviation_pct(tuning, vcm):
    """Deviation of the two rings' frequency difference from its best-fit line over the full-scale swing, with a
    linear VGA, from ring3's tuning curve."""
    vin, f_mhz = tuning
    vod = np.linspace(-FULL_SCALE_V / 2, FULL_SCALE_V / 2, 11)
    difference = np.interp(vcm + vod / 2, vin, f_mhz) - np.interp(vcm - vod / 2, vin, f_mhz)
    slope, intercept = np.polyfit(vod, difference, 1)
    return float(np.abs(difference - (slope * vod + intercept)).max() / (difference.max() - difference.min()) * 100)


def estimate(sizing, corner, context):
    """Uncorrected model figures of a sizing at one corner, or None where the tables cannot place a device."""
    design, vcm = context.design, context.vcm
    found = gains(corner, sizing, design, vcm)
    cm = cm_figures(corner, sizing, design, vcm)
    if found is None or cm is None:
        return None
    gain = np.array([value for value, _ in found])
    gain_db = 20 * np.log10(gain)
    out_ff = output_capacitance_ff(corner, sizing, context)
    pole_mhz = 1 / (2 * math.pi * found[-1][1] * out_ff * 1e-15) * 1e-6
    sink = design["sink"].get("count", 1) * corner.bias["unit_ua"] * 1e-6
    low, high = controls(design)[[0, -1]]
    thd_lo, _ = output_thd_db(corner, sizing, design, min(1.0, low / sink), gain[0], vcm)
    thd_hi, _ = output_thd_db(corner, sizing, design, min(1.0, high / sink), gain[-1], vcm)
    units = 1 + sizing.tail_count + design["cmtail"].get("count", 1) + sizing.aux_count
    current = units * corner.bias["unit_ua"] * 1e-6 + max(high, sink)
    errors, gain_cm = cm
    margin, unity_mhz = cm_margin_deg(corner, sizing, design, context, out_ff)
    drain = sizing.tail_count * corner.bias["unit_ua"] * 1e-6 / 2
    gm = pair_state(corner, sizing, design, high)[0]
    quiescent = load_current(corner, sizing, design, 1.0)
    gm_load = by_density(corner.gmid["load"], quiescent / design["load"].get("count", 1) * 1e6 / sizing.load_w)[1] * \
        quiescent
    sigma = mismatch_current(sizing, design, gm, gm_load)
    reach = sizing.aux_count * corner.bias["unit_ua"] * 1e-6
    resistance = found[-1][1]
    kelvin = corner.temp + 273.15
    noise = math.sqrt(2 * 4 * BOLTZMANN * kelvin * (GAMMA * (gm + gm_load) + 1e-3 / corner.bias["rsense_kohm"])) / gm
    figures = {"gain_db": gain_db, "gain_max_db": float(gain_db[-1]), "gain_min_db": float(gain_db[0]),
               "gain_step_db": float(np.diff(gain_db).min()), "pole_mhz": pole_mhz, "droop_db": droop_db(pole_mhz),
               "gbw_mhz": float(gain[-1]) * pole_mhz, "out_ff": out_ff, "thd_db_lo": thd_lo, "thd_db_hi": thd_hi,
               "thd_db": max(thd_lo, thd_hi), "idd_ma": current * 1e3, "cm_signed_mv": errors * 1e3,
               "cm_err_mv": float(np.abs(errors).max()) * 1e3, "cm_gain": gain_cm, "cm_pm_deg": margin,
               "cm_fu_mhz": unity_mhz, "vn_nv": noise * 1e9,
               "vos_gauss_mv": 3 * math.hypot(offset_sigma_mv(design), residual_sigma_mv(sigma, reach, resistance)),
               "vos_reach_mv": reach_shortfall_mv(sigma, reach, resistance), "servo_reach_sigma": reach / sigma,
               "gm_pair_us": gm * 1e6, "drain_ua": drain * 1e6}
    figures["vos_out_mv"] = figures["vos_gauss_mv"] + figures["vos_reach_mv"]
    if corner.name in context.tuning:
        figures["lin_err_pct"] = system_deviation_pct(context.tuning[corner.name], vcm)
    return figures


def context_of(design, corners, rows, gmid, outputs, bias, ring_input_ff, vcm, tuning=None):
    """The model's context from the characterisation's results at the design's sizes."""
    by_corner = {}
    for corner in corners:
        tables, sweeps = {}, {}
        for section in vga.CHARACTERISED:
            name = devices.table_name(section, design[vga.section_of(section)]["device"])
            if (name, corner.name) not in gmid or (name, corner.name) not in outputs:
                raise devices.DeviceError(f"the characterisation holds no {name} table at {corner.name}")
            tables[section], sweeps[section] = gmid[name, corner.name], outputs[name, corner.name]
        found = {row["section"]: row for row in rows if row["corner"] == corner.name}
        unit = next((row for row in bias if row["corner"] == corner.name), None)
        if set(found) != set(vga.CHARACTERISED) or unit is None:
            raise devices.DeviceError(f"the characterisation lacks a device or bias row at {corner.name}")
        by_corner[corner.name] = Corner(corner.name, corner.temp, corner.vdd, unit, found, tables, sweeps["load"],
                                        design["load"]["w_um"])
    characterised = {"load_w": design["load"]["w_um"], "steer_w": design["steer"]["w_um"],
                     "pair_entry": design["pair"]}
    return Context(design, by_corner, characterised, ring_input_ff, vcm, tuning or {})
