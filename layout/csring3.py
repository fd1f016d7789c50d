#!/usr/bin/env python3
import math
import sys
from pathlib import Path

# run as a script, so the repository root is not yet on the path
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from laygo2.object.database import Design

from layout import sky130a
from layout.sky130a import nm, rect

STAGES = 3
COLUMNS = STAGES + 1
BIAS = STAGES
SIDES = {"A": -1, "G": 0, "B": 1}
PITCH = sky130a.TRACK_PITCH
SECTIONS = ("nmos", "pmos", "nstarve", "pstarve", "nbias", "pbias")
# the bias devices take the length of the starving devices, so they share their tracks
STARVING = ("nstarve", "pstarve", "nbias", "pbias")

# met2 row of each phase, counted from the NMOS gate contact row
PHASE_ROWS = {0: 2, 1: 0, 2: 1}


def rows(distance):
    return math.ceil(distance / PITCH)


def sizes(design):
    return {kind: (nm(design[kind]["w_um"]), nm(design[kind]["l_um"])) for kind in SECTIONS}


def columns(size):
    """Track pitch of the inverters (the routing grid), source and drain offset of the starving devices and the
    column pitch, all in nm. A column is as narrow as the starving devices of neighbouring columns allow and
    spans a whole number of routing tracks."""
    half = sky130a.half_pitch(max(size["nmos"][1], size["pmos"][1]))
    starve_length = max(size["nstarve"][1], size["pstarve"][1])
    offset = sky130a.half_pitch(starve_length)
    apart = max(4 * half, starve_length + 2 * sky130a.SD_LENGTH + sky130a.DIFF_SPACE,
                2 * offset + sky130a.M2_TRACK + sky130a.M1_SPACE)
    step = math.ceil(apart / half)
    centres = [2 + step * column for column in range(COLUMNS)]
    reach = 2 * max(half, offset)
    return {"half": half, "offset": offset, "centres": centres,
            "left": centres[0] * half - reach, "right": centres[-1] * half + reach}


def track(tracks, column, side):
    return tracks["centres"][column] + SIDES[side]


def x_of(tracks, column, side="G", starving=False):
    step = tracks["offset"] if starving else tracks["half"]
    return tracks["centres"][column] * tracks["half"] + SIDES[side] * step


def floorplan(size):
    """Rows of the block, counted in TRACK_PITCH from the bottom guard ring, and the diffusion edges in nm.
    A starving row is as tall as the wider of its cell device and its bias device."""
    (wn, ln), (wp, lp) = size["nmos"], size["pmos"]
    (wns, lns), (wps, lps) = size["nstarve"], size["pstarve"]
    wnb, wpb = size["nbias"][0], size["pbias"][0]
    plan = {"ring_bottom": 0}
    endcaps = 2 * sky130a.POLY_ENDCAP + sky130a.POLY_SPACE
    poly_gap = sky130a.POLY_ENDCAP + sky130a.POLY_SPACE + sky130a.POLY_LICON_END + sky130a.LICON // 2

    # starving NMOS gate row over the guard ring, clear of its li1
    plan["vin"] = rows(sky130a.LI_TRACK // 2 + sky130a.LI_SPACE + sky130a.LICON // 2 + sky130a.LI_TRACK)
    plan["starve_n_bottom"] = plan["vin"] * PITCH + sky130a.diff_bottom("nmos", lns)
    plan["nstarve_top"] = plan["starve_n_bottom"] + wns
    plan["nbias_top"] = plan["starve_n_bottom"] + wnb
    plan["starve_n_top"] = plan["starve_n_bottom"] + max(wns, wnb)

    # The inverter NMOS is mirrored, so that its gate contact faces the PMOS one a row above
    # and its diffusion sits an end cap gap over the starving NMOS.
    drop = sky130a.diff_bottom("nmos", ln)
    plan["gate_n"] = rows(plan["starve_n_top"] + endcaps + wn + drop)
    plan["gate_p"] = plan["gate_n"] + 1
    plan["nmos_top"] = plan["gate_n"] * PITCH - drop
    plan["nmos_bottom"] = plan["nmos_top"] - wn
    plan["pmos_bottom"] = plan["gate_p"] * PITCH + sky130a.diff_bottom("pmos", lp)
    plan["pmos_top"] = plan["pmos_bottom"] + wp

    # VBP gate row: poly clear of the PMOS end caps, met1 clear of the highest phase via
    highest = (plan["gate_n"] + max(PHASE_ROWS.values())) * PITCH + sky130a.VIA_PAD_LONG // 2
    plan["vbp"] = max(rows(plan["pmos_top"] + poly_gap),
                      rows(max(highest, plan["pmos_top"]) + sky130a.M1_SPACE + sky130a.M1_TRACK // 2))
    plan["starve_p_bottom"] = plan["vbp"] * PITCH + sky130a.diff_bottom("pmos", lps)
    plan["starve_p_top"] = plan["starve_p_bottom"] + max(wps, wpb)

    # VDDR vias on the starving PMOS sources, low enough for the narrower one and clear of the VBP line below
    vbp_clear = rows(sky130a.M1_TRACK // 2 + sky130a.M1_SPACE + sky130a.VIA_PAD_LONG // 2)
    narrower_top = plan["starve_p_bottom"] + min(wps, wpb)
    plan["supply"] = max((narrower_top - sky130a.VIA_PAD_LONG // 2) // PITCH, plan["vbp"] + vbp_clear)
    pads_apart = rows(sky130a.VIA_PAD_LONG + sky130a.M1_SPACE)
    plan["ntap"] = max(rows(plan["starve_p_top"] + sky130a.DIFF_SPACE + sky130a.TAP_WIDTH // 2),
                       plan["supply"] + pads_apart)
    plan["ring_top"] = plan["ntap"] + rows(sky130a.TAP_WIDTH + sky130a.NWELL_ENCLOSURE + sky130a.NWELL_PTAP_SPACE)
    return plan


def phase_wiring_um(design):
    """Drawn length of each phase's own wiring (drain metal of both devices, the strap between them, the met2 row,
    the gate climb and the bridge between the two gate contacts of the next cell), in um."""
    size = sizes(design)
    tracks = columns(size)
    plan = floorplan(size)
    (wn, _), (wp, _) = size["nmos"], size["pmos"]
    strap = plan["pmos_bottom"] - plan["nmos_top"] + wn + wp
    lengths = []
    for k in range(STAGES):
        across = abs(x_of(tracks, (k + 1) % STAGES) - x_of(tracks, k, "A"))
        climb = max(PHASE_ROWS[k] - 1, 0) * PITCH
        lengths.append((strap + across + climb + PITCH) / 1000)
    return lengths


def build(design):
    size = sizes(design)
    tracks = columns(size)
    half, offset, left, right = tracks["half"], tracks["offset"], tracks["left"], tracks["right"]
    templates = sky130a.load_templates()
    grids = sky130a.load_grids(templates, half)
    lower, upper = grids["li1_met1"], grids["met1_met2"]
    plan = floorplan(size)
    dsn = Design(name="csring3", libname="sesringsizer")

    def device(kind, section, name, column, row, mirrored=False):
        w, l = size[section]
        step = offset if section in STARVING else half
        inst = templates[kind].generate(name=name, params={"w": w, "l": l, "half": step},
                                        transform="MX" if mirrored else "R0")
        inst.xy = [x_of(tracks, column) - 2 * step, row * PITCH]
        dsn.append(inst)

    def via(name, x, y):
        inst = templates["via_via1"].generate(name=name)
        inst.xy = [x, y]
        dsn.append(inst)

    def vertical(layer, x, y0, y1):
        wire = sky130a.M1_TRACK if layer == "met1" else sky130a.LI_TRACK
        dsn.append(rect(layer, x - wire // 2, y0, x + wire // 2, y1))

    # devices, one column of four for each cell and the bias branch in the last column
    for k in range(STAGES):
        device("nmos", "nstarve", f"XNS{k}", k, plan["vin"])
        device("nmos", "nmos", f"XN{k}", k, plan["gate_n"], mirrored=True)
        device("pmos", "pmos", f"XP{k}", k, plan["gate_p"])
        device("pmos", "pstarve", f"XPS{k}", k, plan["vbp"])
    device("nmos", "nbias", "XNB", BIAS, plan["vin"])
    device("pmos", "pbias", "XPB", BIAS, plan["vbp"])

    # Implant and threshold layers are filled over the rows, because the gaps between stacked
    # devices and between narrow columns are under the implant and lvtn spacing.
    dsn.append(rect("nsdm", left, plan["starve_n_bottom"] - sky130a.IMPLANT_ENCLOSURE,
                    right, plan["nmos_top"] + sky130a.IMPLANT_ENCLOSURE))
    dsn.append(rect("psdm", left, plan["pmos_bottom"] - sky130a.IMPLANT_ENCLOSURE,
                    right, plan["pmos_top"] + sky130a.IMPLANT_ENCLOSURE))
    dsn.append(rect("psdm", left, plan["starve_p_bottom"] - sky130a.IMPLANT_ENCLOSURE,
                    right, plan["starve_p_top"] + sky130a.IMPLANT_ENCLOSURE))
    dsn.append(rect("lvtn", left, plan["starve_n_bottom"] - sky130a.LVTN_GATE_ENCLOSURE,
                    right, plan["starve_p_top"] + sky130a.LVTN_GATE_ENCLOSURE))

    # gate contacts of each inverter joined on poly, npc and met1
    bridge = min(max(size[kind][1], sky130a.LICON + 2 * sky130a.POLY_LICON_ENCLOSURE) for kind in ("nmos", "pmos"))
    npc = sky130a.LICON // 2 + sky130a.NPC_LICON_ENCLOSURE
    low, high = plan["gate_n"] * PITCH, plan["gate_p"] * PITCH
    for k in range(STAGES):
        x = x_of(tracks, k)
        dsn.append(rect("poly", x - bridge // 2, low, x + bridge // 2, high))
        dsn.append(rect("npc", x - npc, low, x + npc, high))
        vertical("met1", x, low, high)

    # n-well and its tap row
    ntap_y = plan["ntap"] * PITCH
    dsn.append(rect("nwell", left, plan["pmos_bottom"] - sky130a.NWELL_ENCLOSURE, right,
                    ntap_y + sky130a.TAP_WIDTH // 2 + sky130a.NWELL_ENCLOSURE))
    first, last = x_of(tracks, 0, "A", starving=True), x_of(tracks, BIAS, "B", starving=True)
    ntap = templates["ntap"].generate(name="NTAP", params={"length": last - first})
    ntap.xy = [first, ntap_y]
    dsn.append(ntap)

    # VIN on met1 along the starving NMOS gate contacts, VSS down to the guard ring on li1
    dsn.route(grid=lower, mn=[[track(tracks, 0, "G"), plan["vin"]], [track(tracks, BIAS, "G"), plan["vin"]]])
    for column in range(COLUMNS):
        vertical("li1", x_of(tracks, column, "A", starving=True), plan["ring_bottom"] * PITCH,
                 plan["starve_n_bottom"] + sky130a.LI_TRACK)

    # series links: starving NMOS to inverter NMOS on met1, inverter PMOS to starving PMOS on li1 under VBP
    for k in range(STAGES):
        inner, outer = sorted([x_of(tracks, k, "B"), x_of(tracks, k, "B", starving=True)])
        dsn.append(rect("met1", inner - sky130a.M1_TRACK // 2, plan["nstarve_top"],
                        outer + sky130a.M1_TRACK // 2, plan["nmos_bottom"]))
        dsn.append(rect("li1", inner - sky130a.LI_TRACK // 2, plan["pmos_top"],
                        outer + sky130a.LI_TRACK // 2, plan["starve_p_bottom"]))

    # VBP on met1 along the starving PMOS gate contacts, down to the bias NMOS drain
    bias_drain = x_of(tracks, BIAS, "B", starving=True)
    vbp_y = plan["vbp"] * PITCH
    dsn.append(rect("met1", x_of(tracks, 0) - sky130a.MCON_PAD_LONG // 2, vbp_y - sky130a.M1_TRACK // 2,
                    bias_drain + sky130a.M1_TRACK // 2, vbp_y + sky130a.M1_TRACK // 2))
    vertical("met1", bias_drain, plan["nbias_top"], plan["starve_p_bottom"])

    # drain straps, inverter NMOS drain to inverter PMOS drain
    for k in range(STAGES):
        vertical("met1", x_of(tracks, k, "A"), plan["nmos_top"], plan["pmos_bottom"])

    # Each phase takes a met2 row of its own, so that no cell has its gate via and
    # its drain via side by side; a gate on the row over the PMOS contact climbs to it on met1.
    def phase(k):
        row, following = plan["gate_n"] + PHASE_ROWS[k], (k + 1) % STAGES
        dsn.route(grid=upper, mn=[[track(tracks, k, "A"), row], [track(tracks, following, "G"), row]],
                  via_tag=[True, True])
        if row > plan["gate_p"]:
            dsn.route(grid=upper, mn=[[track(tracks, following, "G"), plan["gate_p"]],
                                      [track(tracks, following, "G"), row]])

    for k in range(STAGES - 1):
        phase(k)

    # ring feedback, PH2 back to the gates of cell 0
    phase(STAGES - 1)

    # VDDR strap over the starving PMOS row and the tap row
    for column in range(COLUMNS):
        via(f"VDDR_SOURCE{column}", x_of(tracks, column, "A", starving=True), plan["supply"] * PITCH)
        for side in ("A", "B"):
            via(f"VDDR_TAP{column}{side}", x_of(tracks, column, side, starving=True), ntap_y)
    dsn.append(rect("met2", first - sky130a.VIA_PAD_LONG // 2, plan["supply"] * PITCH - sky130a.M2_TRACK // 2,
                    last + sky130a.VIA_PAD_LONG // 2, ntap_y + sky130a.M2_TRACK // 2))

    # guard ring
    margin = sky130a.TAP_WIDTH // 2 + sky130a.IMPLANT_ENCLOSURE + sky130a.IMPLANT_SPACE
    span_x = right - left + 2 * margin + sky130a.TAP_WIDTH
    span_y = (plan["ring_top"] - plan["ring_bottom"]) * PITCH + sky130a.TAP_WIDTH
    corner = sky130a.TAP_WIDTH + sky130a.TAP_LICON_END
    for name, row in (("bottom", plan["ring_bottom"]), ("top", plan["ring_top"])):
        strip = templates["ptap"].generate(name=f"GUARD_{name}", params={"length": span_x})
        strip.xy = [left - margin - sky130a.TAP_WIDTH // 2, row * PITCH]
        dsn.append(strip)
    for name, x in (("left", left - margin), ("right", right + margin)):
        strip = templates["ptap"].generate(name=f"GUARD_{name}",
                                           params={"length": span_y, "margin": corner, "vertical": True})
        strip.xy = [x, plan["ring_bottom"] * PITCH - sky130a.TAP_WIDTH // 2]
        dsn.append(strip)

    # port labels
    middle = x_of(tracks, 1)
    labels = [("VIN", "met1", middle, plan["vin"] * PITCH),
              ("VSS", "met1", middle, plan["ring_bottom"] * PITCH),
              ("VDDR", "met2", middle, (plan["supply"] * PITCH + ntap_y) // 2)]
    labels += [(f"PH{k}", "met1", x_of(tracks, k, "A"), (plan["nmos_top"] + plan["pmos_bottom"]) // 2)
               for k in range(STAGES)]
    return sky130a.labelled(dsn, labels)


if __name__ == "__main__":
    sky130a.main("csring3", build)
