"""laygo2 technology for sky130A: layer map, device and tap templates, grids and GDS export, in nanometres."""

import argparse
import math
import tempfile
from pathlib import Path

import klayout.db as kdb
import numpy as np
from laygo2.interface import gds
from laygo2.object.database import GridLibrary, Library, TemplateLibrary
from laygo2.object.grid import CircularMapping, CircularMappingArray, OneDimGrid, PlacementGrid, RoutingGrid
from laygo2.object.physical import Pin, Rect, Text, VirtualInstance
from laygo2.object.template import UserDefinedTemplate

from sesringsizer import rules
from sesringsizer.design import load

LAYERS = {
    ("nwell", "drawing"): (64, 20),
    ("diff", "drawing"): (65, 20),
    ("tap", "drawing"): (65, 44),
    ("poly", "drawing"): (66, 20),
    ("licon", "drawing"): (66, 44),
    ("li1", "drawing"): (67, 20),
    ("li1", "pin"): (67, 16),
    ("li1", "label"): (67, 5),
    ("mcon", "drawing"): (67, 44),
    ("met1", "drawing"): (68, 20),
    ("met1", "pin"): (68, 16),
    ("met1", "label"): (68, 5),
    ("via", "drawing"): (68, 44),
    ("met2", "drawing"): (69, 20),
    ("met2", "pin"): (69, 16),
    ("met2", "label"): (69, 5),
    ("nsdm", "drawing"): (93, 44),
    ("psdm", "drawing"): (94, 20),
    ("npc", "drawing"): (95, 20),
    ("lvtn", "drawing"): (125, 44),
}

GRID = 5


def nm(um):
    return int(round(um * 1000 / GRID)) * GRID


def floor_grid(value):
    return int(value // GRID) * GRID


# contacted source and drain, shared with the netlist template
POLY_LICON_SPACE = nm(rules.POLY_LICON_SPACE)
LICON = nm(rules.LICON)
SD_LENGTH = nm(rules.SD_LENGTH)

# front end
LICON_SPACE = 170
LI_LICON_END = 80
TAP_LICON_END = 120
POLY_ENDCAP = 130
POLY_LICON_ENCLOSURE = 50
POLY_LICON_END = 80
NPC_LICON_ENCLOSURE = 100
IMPLANT_ENCLOSURE = 125
IMPLANT_SPACE = 380
LVTN_GATE_ENCLOSURE = 180
NWELL_ENCLOSURE = 180
NWELL_PTAP_SPACE = 130
DIFF_SPACE = 270
POLY_SPACE = 210
TAP_WIDTH = 340

# The PMOS gate contact sits further from its diffusion than the NMOS one,
# because a poly licon must clear psdm by 0.11 um and psdm encloses the diffusion by 0.125 um.
GATE_CONTACT_SPACE = {"nmos": 190, "pmos": 235}

# back end
LI_WIDTH = 170
LI_SPACE = 170
MCON = 170
MCON_SPACE = 190
MCON_M1_ENCLOSURE = 30
MCON_M1_END = 60
M1_SPACE = 140
VIA = 150
VIA_ENCLOSURE = 55
VIA_END = 85

TRACK_PITCH = 400
LI_TRACK = LI_WIDTH
M1_TRACK = MCON + 2 * MCON_M1_ENCLOSURE
M2_TRACK = VIA + 2 * VIA_ENCLOSURE
# gate and via pads are long enough to hold the met1 minimum area on their own
GATE_PAD_LONG = 370
VIA_PAD_LONG = 340
MCON_PAD_LONG = MCON + 2 * MCON_M1_END

DEVICES = {"nmos": "sky130_fd_pr__nfet_01v8_lvt", "pmos": "sky130_fd_pr__pfet_01v8_lvt"}


def rect(layer, x0, y0, x1, y1, purpose="drawing"):
    return Rect(xy=[[x0, y0], [x1, y1]], layer=[layer, purpose])


def centred_array(length, size, space, end):
    """Offsets of the first edge of each cut in a row of cuts centred in length, each at least end from both ends."""
    count = max(1, (length - 2 * end + space) // (size + space))
    span = count * size + (count - 1) * space
    start = floor_grid((length - span) / 2)
    return [start + i * (size + space) for i in range(count)]


def half_pitch(length):
    """Track pitch: half the contacted poly pitch of the longest gate, widened until via pads on neighbouring
    tracks and rows clear each other."""
    contacted = length + 2 * POLY_LICON_SPACE + LICON
    diagonal = math.sqrt(M1_SPACE ** 2 - (TRACK_PITCH - VIA_PAD_LONG) ** 2)
    room = max(LI_TRACK + LI_SPACE, M2_TRACK + diagonal)
    return GRID * math.ceil(max(contacted / 2, room) / GRID)


def contact_space(kind, length):
    """Gate contact to diffusion. A short gate brings the source and drain li1 near the gate li1 pad,
    which then steps down until the two clear each other vertically."""
    beside = length // 2 + POLY_LICON_SPACE + LICON // 2 - LI_TRACK
    if beside >= LI_SPACE:
        return GATE_CONTACT_SPACE[kind]
    return max(GATE_CONTACT_SPACE[kind], LI_LICON_END + LI_SPACE)


def diff_bottom(kind, length):
    """Height of a device's diffusion above its gate contact row."""
    return LICON // 2 + contact_space(kind, length)


def gate_span(length, centre):
    left = centre - floor_grid(length / 2)
    return left, left + length


# transistors
def mos_geometry(kind, params):
    """Shapes and pin boxes of a one-finger device; x runs over four tracks and y = 0 is the gate contact row."""
    w, l, half = params["w"], params["l"], params["half"]
    gate = 2 * half
    left, right = gate_span(l, gate)
    y0 = diff_bottom(kind, l)
    y1 = y0 + w
    shapes = {
        "diff": rect("diff", left - SD_LENGTH, y0, right + SD_LENGTH, y1),
        "gate": rect("poly", left, -LICON // 2 - POLY_LICON_END, right, y1 + POLY_ENDCAP),
        "gate_licon": rect("licon", gate - LICON // 2, -LICON // 2, gate + LICON // 2, LICON // 2),
        "gate_npc": rect("npc", gate - LICON // 2 - NPC_LICON_ENCLOSURE, -LICON // 2 - NPC_LICON_ENCLOSURE,
                         gate + LICON // 2 + NPC_LICON_ENCLOSURE, LICON // 2 + NPC_LICON_ENCLOSURE),
        "gate_li": rect("li1", gate - LICON // 2, -LICON // 2 - LI_TRACK, gate + LICON // 2, LICON // 2 + LI_LICON_END),
        "gate_mcon": rect("mcon", gate - MCON // 2, -MCON // 2, gate + MCON // 2, MCON // 2),
        "gate_met1": rect("met1", gate - M1_TRACK // 2, -GATE_PAD_LONG // 2, gate + M1_TRACK // 2, GATE_PAD_LONG // 2),
        "implant": rect("nsdm" if kind == "nmos" else "psdm", 0, y0 - IMPLANT_ENCLOSURE, 4 * half, y1 + IMPLANT_ENCLOSURE),
        "lvtn": rect("lvtn", left - LVTN_GATE_ENCLOSURE, y0 - LVTN_GATE_ENCLOSURE,
                     right + LVTN_GATE_ENCLOSURE, y1 + LVTN_GATE_ENCLOSURE),
    }
    pad = LICON // 2 + POLY_LICON_ENCLOSURE
    if right - left < 2 * pad:
        shapes["gate_pad"] = rect("poly", gate - pad, -LICON // 2 - POLY_LICON_END, gate + pad, LICON // 2 + POLY_LICON_END)
    if kind == "pmos":
        shapes["nwell"] = rect("nwell", 0, y0 - NWELL_ENCLOSURE, 4 * half, y1 + NWELL_ENCLOSURE)

    pins = {"G": [[gate - M1_TRACK // 2, -GATE_PAD_LONG // 2], [gate + M1_TRACK // 2, GATE_PAD_LONG // 2]]}
    sides = {"S": (left - POLY_LICON_SPACE - LICON // 2, gate - half),
             "D": (right + POLY_LICON_SPACE + LICON // 2, gate + half)}
    for name, (contact, track) in sides.items():
        for i, y in enumerate(centred_array(w, LICON, LICON_SPACE, LI_LICON_END)):
            shapes[f"{name}_licon{i}"] = rect("licon", contact - LICON // 2, y0 + y, contact + LICON // 2, y0 + y + LICON)
        for i, y in enumerate(centred_array(w, MCON, MCON_SPACE, MCON_M1_END)):
            shapes[f"{name}_mcon{i}"] = rect("mcon", track - MCON // 2, y0 + y, track + MCON // 2, y0 + y + MCON)
        shapes[f"{name}_li"] = rect("li1", min(contact, track) - LI_TRACK // 2, y0, max(contact, track) + LI_TRACK // 2, y1)
        shapes[f"{name}_met1"] = rect("met1", track - M1_TRACK // 2, y0, track + M1_TRACK // 2, y1)
        pins[name] = [[track - M1_TRACK // 2, y0], [track + M1_TRACK // 2, y1]]
    return shapes, pins


def mos_template(kind):
    def bbox(params):
        shapes, _ = mos_geometry(kind, params)
        corners = np.array([shape.xy for shape in shapes.values()]).reshape(-1, 2)
        return np.array([[0, corners[:, 1].min()], [4 * params["half"], corners[:, 1].max()]])

    def pins(params):
        _, boxes = mos_geometry(kind, params)
        return {name: Pin(xy=box, layer=["met1", "pin"], netname=name) for name, box in boxes.items()}

    def generate(name=None, shape=None, pitch=np.array([0, 0]), transform="R0", params=None):
        shapes, _ = mos_geometry(kind, params)
        return VirtualInstance(name=name, xy=np.array([0, 0]), libname="sky130a", cellname=DEVICES[kind],
                               native_elements=shapes, shape=shape, pitch=pitch, transform=transform,
                               unit_size=bbox(params)[1] - bbox(params)[0], pins=pins(params), params=params)

    return UserDefinedTemplate(name=kind, bbox_func=bbox, pins_func=pins, generate_func=generate)


# substrate and well taps
def tap_geometry(kind, params):
    """A contacted tap strip from 0 to length on its centre line; contacts stay margin away from both ends."""
    length, margin = params["length"], params.get("margin", 0)
    shapes = {
        "tap": (0, -TAP_WIDTH // 2, length, TAP_WIDTH // 2, "tap"),
        "li": (0, -LI_TRACK // 2, length, LI_TRACK // 2, "li1"),
        "met1": (0, -MCON_PAD_LONG // 2, length, MCON_PAD_LONG // 2, "met1"),
        "implant": (-IMPLANT_ENCLOSURE, -TAP_WIDTH // 2 - IMPLANT_ENCLOSURE, length + IMPLANT_ENCLOSURE,
                    TAP_WIDTH // 2 + IMPLANT_ENCLOSURE, "psdm" if kind == "ptap" else "nsdm"),
    }
    if kind == "ntap":
        shapes["nwell"] = (-NWELL_ENCLOSURE, -TAP_WIDTH // 2 - NWELL_ENCLOSURE, length + NWELL_ENCLOSURE,
                           TAP_WIDTH // 2 + NWELL_ENCLOSURE, "nwell")
    for i, x in enumerate(centred_array(length, LICON, LICON_SPACE, max(margin, TAP_LICON_END))):
        shapes[f"licon{i}"] = (x, -LICON // 2, x + LICON, LICON // 2, "licon")
    for i, x in enumerate(centred_array(length, MCON, MCON_SPACE, max(margin, MCON_M1_END))):
        shapes[f"mcon{i}"] = (x, -MCON // 2, x + MCON, MCON // 2, "mcon")
    if params.get("vertical"):
        return {name: rect(layer, -y1, x0, -y0, x1) for name, (x0, y0, x1, y1, layer) in shapes.items()}
    return {name: rect(layer, x0, y0, x1, y1) for name, (x0, y0, x1, y1, layer) in shapes.items()}


def tap_template(kind):
    def bbox(params):
        corners = np.array([shape.xy for shape in tap_geometry(kind, params).values()]).reshape(-1, 2)
        return np.array([corners.min(axis=0), corners.max(axis=0)])

    def pins(params):
        return {"T": Pin(xy=tap_geometry(kind, params)["met1"].xy, layer=["met1", "pin"], netname="T")}

    def generate(name=None, shape=None, pitch=np.array([0, 0]), transform="R0", params=None):
        box = bbox(params)
        return VirtualInstance(name=name, xy=np.array([0, 0]), libname="sky130a", cellname=kind,
                               native_elements=tap_geometry(kind, params), shape=shape, pitch=pitch,
                               transform=transform, unit_size=box[1] - box[0], pins=pins(params), params=params)

    return UserDefinedTemplate(name=kind, bbox_func=bbox, pins_func=pins, generate_func=generate)


# vias, each centred on its grid point
def via_template(cellname, shapes):
    def generate(name=None, shape=None, pitch=np.array([0, 0]), transform="R0", params=None):
        elements = {layer: rect(layer, -w // 2, -h // 2, w // 2, h // 2) for layer, w, h in shapes}
        return VirtualInstance(name=name, xy=np.array([0, 0]), libname="sky130a", cellname=cellname,
                               native_elements=elements, shape=shape, pitch=pitch, transform=transform,
                               unit_size=np.array([0, 0]), pins=None)

    return UserDefinedTemplate(name=cellname, bbox_func=lambda params: np.array([[0, 0], [0, 0]]),
                               pins_func=lambda params: {}, generate_func=generate)


def load_templates():
    library = TemplateLibrary(name="sky130a_templates")
    library.append([mos_template("nmos"), mos_template("pmos"), tap_template("ptap"), tap_template("ntap")])
    library.append(via_template("via_mcon", [("li1", LI_TRACK, LI_TRACK), ("mcon", MCON, MCON),
                                             ("met1", MCON_PAD_LONG, M1_TRACK)]))
    library.append(via_template("via_via1", [("met1", M2_TRACK, VIA_PAD_LONG), ("via", VIA, VIA),
                                             ("met2", VIA_PAD_LONG, M2_TRACK)]))
    return library


# grids
def routing_grid(name, half, vertical, horizontal, via):
    """Vertical wires on every track of half pitch, horizontal wires on every row of TRACK_PITCH."""
    (vlayer, vwidth, vext), (hlayer, hwidth, hext) = vertical, horizontal
    return RoutingGrid(
        name=name,
        vgrid=OneDimGrid(name=name + "_v", scope=[0, half], elements=[0]),
        hgrid=OneDimGrid(name=name + "_h", scope=[0, TRACK_PITCH], elements=[0]),
        vwidth=CircularMapping([vwidth]), hwidth=CircularMapping([hwidth]),
        vextension=CircularMapping([vext]), hextension=CircularMapping([hext]),
        vlayer=CircularMapping([[vlayer, "drawing"]], dtype=object),
        hlayer=CircularMapping([[hlayer, "drawing"]], dtype=object),
        pin_vlayer=CircularMapping([[vlayer, "pin"]], dtype=object),
        pin_hlayer=CircularMapping([[hlayer, "pin"]], dtype=object),
        viamap=CircularMappingArray(elements=np.array([[via]], dtype=object), dtype=object),
        primary_grid="vertical")


def load_grids(templates, half):
    """Placement at the poly pitch (two tracks), li1/met1 and met1/met2 routing on the tracks."""
    library = GridLibrary(name="sky130a_grids")
    library.append(PlacementGrid(name="placement",
                                 vgrid=OneDimGrid(name="placement_v", scope=[0, 2 * half], elements=[0]),
                                 hgrid=OneDimGrid(name="placement_h", scope=[0, TRACK_PITCH], elements=[0])))
    library.append(routing_grid("li1_met1", half, ("li1", LI_TRACK, LI_TRACK // 2),
                                ("met1", M1_TRACK, MCON_PAD_LONG // 2), templates["via_mcon"]))
    library.append(routing_grid("met1_met2", half, ("met1", M1_TRACK, VIA_PAD_LONG // 2),
                                ("met2", M2_TRACK, VIA_PAD_LONG // 2), templates["via_via1"]))
    return library


# GDS
def export(library, cellname, path):
    """Write one cell through laygo2's gds interface, then rescale it and add its labels with klayout.db.

    laygo2 0.6.9 writes its integer coordinates as micrometres and drops Text objects, so the raw file
    is scaled by 1/1000 and every Text of the design is written on its label layer afterwards.
    """
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory(dir=path.parent) as folder:
        layermap = Path(folder) / "sky130a.layermap"
        layermap.write_text("".join(f"{name} {purpose} {layer} {datatype}\n"
                                    for (name, purpose), (layer, datatype) in LAYERS.items()))
        raw = Path(folder) / "raw.gds"
        gds.export(library, filename=str(raw), cellname=cellname, layermapfile=str(layermap))
        layout = kdb.Layout()
        layout.read(str(raw))

    layout.transform(kdb.ICplxTrans(1 / 1000))
    top = layout.cell(cellname)
    for text in library[cellname].texts.values():
        layer = layout.layer(*LAYERS[tuple(text.layer)])
        top.shapes(layer).insert(kdb.Text(text.text, int(text.xy[0]), int(text.xy[1])))
    layout.write(str(path))
    return top.dbbox()


def labelled(design, labels):
    """The library of one drawn cell with its port labels, each (text, metal, x, y)."""
    for text, layer, x, y in labels:
        design.append(Text(xy=[x, y], layer=[layer, "label"], text=text))
    library = Library(name="sesringsizer")
    library.append(design)
    return library


def main(cellname, build):
    """The command line of a generator: draw the cell of a design file into a GDS and print its size."""
    parser = argparse.ArgumentParser(description=f"draw the {cellname} layout")
    parser.add_argument("--design", default=f"designs/{cellname}.toml")
    parser.add_argument("--out", default=f"build/gds/{cellname}.gds")
    args = parser.parse_args()
    box = export(build(load(args.design)), cellname, args.out)
    print(f"{args.out}: {cellname}, {box.width():.2f} um x {box.height():.2f} um")
