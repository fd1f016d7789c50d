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
TRACKS = 4
SIDES = {"S": 1, "G": 2, "D": 3}
PITCH = sky130a.TRACK_PITCH


def track(cell, side):
    return TRACKS * cell + SIDES[side]


def rows(distance):
    return math.ceil(distance / PITCH)


def floorplan(wn, ln, wp, lp):
    """Rows of the block, counted in TRACK_PITCH from the bottom guard ring."""
    plan = {"ring_bottom": 0}

    # NMOS gate row over the guard ring, clear of its li1
    plan["vin"] = rows(sky130a.LI_TRACK // 2 + sky130a.LI_SPACE + sky130a.LICON // 2 + sky130a.LI_TRACK)
    nmos_top = plan["vin"] * PITCH + sky130a.diff_bottom("nmos", ln) + wn

    # PMOS gate row: poly clear of the NMOS end caps, lowest phase row clear of VIN
    poly_gap = sky130a.POLY_ENDCAP + sky130a.POLY_SPACE + sky130a.POLY_LICON_END + sky130a.LICON // 2
    vin_clear = rows(sky130a.GATE_PAD_LONG // 2 + sky130a.M1_SPACE + sky130a.VIA_PAD_LONG // 2)
    plan["strap_foot"] = plan["vin"] + vin_clear
    plan["gate"] = max(rows(nmos_top + poly_gap), plan["strap_foot"] + STAGES - 1)
    pmos_bottom = plan["gate"] * PITCH + sky130a.diff_bottom("pmos", lp)
    pmos_top = pmos_bottom + wp

    # VDDR vias on the PMOS sources, where a narrow PMOS lets the pad overhang its diffusion
    plan["supply"] = max((pmos_top - sky130a.VIA_PAD_LONG // 2) // PITCH, plan["gate"] + 1)
    pads_apart = rows(sky130a.VIA_PAD_LONG + sky130a.M1_SPACE)
    plan["ntap"] = max(rows(pmos_top + sky130a.DIFF_SPACE + sky130a.TAP_WIDTH // 2), plan["supply"] + pads_apart)
    plan["ring_top"] = plan["ntap"] + rows(sky130a.TAP_WIDTH + sky130a.NWELL_ENCLOSURE + sky130a.NWELL_PTAP_SPACE)

    if plan["strap_foot"] * PITCH - sky130a.VIA_PAD_LONG // 2 >= nmos_top:
        raise ValueError("the drain strap does not reach the NMOS drain")
    plan.update(nmos_top=nmos_top, pmos_bottom=pmos_bottom, pmos_top=pmos_top)
    return plan


def phase_wiring_um(design):
    """Drawn length of each phase's own wiring (li1 over both drains, drain strap, met2 row and gate climb), in um."""
    wn, ln = nm(design["nmos"]["w_um"]), nm(design["nmos"]["l_um"])
    wp, lp = nm(design["pmos"]["w_um"]), nm(design["pmos"]["l_um"])
    half = sky130a.half_pitch(max(ln, lp))
    plan = floorplan(wn, ln, wp, lp)
    strap = (plan["gate"] + 1 - plan["strap_foot"]) * PITCH + wn + wp
    lengths = []
    for k in range(STAGES):
        row, following = plan["gate"] - k, (k + 1) % STAGES
        across = abs(track(following, "G") - track(k, "D")) * half
        lengths.append((strap + across + (plan["gate"] - row) * PITCH) / 1000)
    return lengths


def build(design):
    wn, ln = nm(design["nmos"]["w_um"]), nm(design["nmos"]["l_um"])
    wp, lp = nm(design["pmos"]["w_um"]), nm(design["pmos"]["l_um"])
    half = sky130a.half_pitch(max(ln, lp))
    templates = sky130a.load_templates()
    grids = sky130a.load_grids(templates, half)
    placement, lower, upper = grids["placement"], grids["li1_met1"], grids["met1_met2"]
    plan = floorplan(wn, ln, wp, lp)
    dsn = Design(name="ring3", libname="sesringsizer")

    # devices, one cell every two placement columns
    for k in range(STAGES):
        nmos = templates["nmos"].generate(name=f"XN{k}", params={"w": wn, "l": ln, "half": half})
        pmos = templates["pmos"].generate(name=f"XP{k}", params={"w": wp, "l": lp, "half": half})
        dsn.place(inst=nmos, grid=placement, mn=[2 * k, plan["vin"]])
        dsn.place(inst=pmos, grid=placement, mn=[2 * k, plan["gate"]])

    # n-well and its tap row
    width = TRACKS * STAGES * half
    ntap_y = plan["ntap"] * PITCH
    dsn.append(rect("nwell", 0, plan["pmos_bottom"] - sky130a.NWELL_ENCLOSURE, width,
                    ntap_y + sky130a.TAP_WIDTH // 2 + sky130a.NWELL_ENCLOSURE))
    first, last = track(0, "S"), track(STAGES - 1, "D")
    ntap = templates["ntap"].generate(name="NTAP", params={"length": (last - first) * half})
    ntap.xy = upper[first, plan["ntap"]]
    dsn.append(ntap)

    # VIN on met1 along the NMOS gates
    dsn.route(grid=lower, mn=[[track(0, "G"), plan["vin"]], [track(STAGES - 1, "G"), plan["vin"]]])

    # NMOS sources down to the guard ring on li1
    for k in range(STAGES):
        dsn.route(grid=lower, mn=[[track(k, "S"), plan["ring_bottom"]], [track(k, "S"), plan["vin"] + 1]])

    # drain straps, NMOS drain to PMOS drain
    for k in range(STAGES):
        dsn.route(grid=upper, mn=[[track(k, "D"), plan["strap_foot"]], [track(k, "D"), plan["gate"] + 1]])

    # Each phase takes a met2 row of its own, so that no cell has its gate via and
    # its drain via side by side; the gate pad climbs to its row on met1.
    def phase(k):
        row, following = plan["gate"] - k, (k + 1) % STAGES
        dsn.route(grid=upper, mn=[[track(k, "D"), row], [track(following, "G"), row]], via_tag=[True, True])
        if row != plan["gate"]:
            dsn.route(grid=upper, mn=[[track(following, "G"), row], [track(following, "G"), plan["gate"]]])

    for k in range(STAGES - 1):
        phase(k)

    # ring feedback, PH2 back to the PMOS gate of cell 0
    phase(STAGES - 1)

    # VDDR strap over the PMOS row
    for k in range(STAGES):
        dsn.via(grid=upper, mn=[track(k, "S"), plan["supply"]])
        for side in ("S", "D"):
            dsn.via(grid=upper, mn=[track(k, side), plan["ntap"]])
    dsn.append(rect("met2", first * half - sky130a.VIA_PAD_LONG // 2, plan["supply"] * PITCH - sky130a.M2_TRACK // 2,
                    last * half + sky130a.VIA_PAD_LONG // 2, ntap_y + sky130a.M2_TRACK // 2))

    # guard ring
    left = -math.ceil((sky130a.TAP_WIDTH // 2 + sky130a.IMPLANT_ENCLOSURE + sky130a.IMPLANT_SPACE) / half)
    right = TRACKS * STAGES - left
    span_x = (right - left) * half + sky130a.TAP_WIDTH
    span_y = (plan["ring_top"] - plan["ring_bottom"]) * PITCH + sky130a.TAP_WIDTH
    corner = sky130a.TAP_WIDTH + sky130a.TAP_LICON_END
    for name, row in (("bottom", plan["ring_bottom"]), ("top", plan["ring_top"])):
        strip = templates["ptap"].generate(name=f"GUARD_{name}", params={"length": span_x})
        strip.xy = [left * half - sky130a.TAP_WIDTH // 2, row * PITCH]
        dsn.append(strip)
    for name, column in (("left", left), ("right", right)):
        strip = templates["ptap"].generate(name=f"GUARD_{name}",
                                           params={"length": span_y, "margin": corner, "vertical": True})
        strip.xy = [column * half, plan["ring_bottom"] * PITCH - sky130a.TAP_WIDTH // 2]
        dsn.append(strip)

    # port labels
    middle = track(1, "G") * half
    labels = [("VIN", "met1", middle, plan["vin"] * PITCH),
              ("VSS", "met1", middle, plan["ring_bottom"] * PITCH),
              ("VDDR", "met2", middle, (plan["supply"] * PITCH + ntap_y) // 2)]
    labels += [(f"PH{k}", "met1", track(k, "D") * half, (plan["nmos_top"] + plan["pmos_bottom"]) // 2)
               for k in range(STAGES)]
    return sky130a.labelled(dsn, labels)


if __name__ == "__main__":
    sky130a.main("ring3", build)
