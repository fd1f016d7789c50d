import argparse
import sys
from collections import Counter
from pathlib import Path

import klayout.db as db

# run as a script, so the repository root is not yet on the path
ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from sesringsizer.design import DesignError, load as load_design, topology_of
from sesringsizer.netlist import render_design

DESIGN = ROOT / "designs" / "ring3.toml"
PORTS = ("VIN", "PH0", "PH1", "PH2", "VDDR", "VSS")
DRAWN = {"nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44), "li1": (67, 20),
         "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20), "nsdm": (93, 44), "psdm": (94, 20)}
LABELS = {"li1": (67, 5), "met1": (68, 5), "met2": (69, 5)}


class LayoutError(Exception):
    pass


def load(path):
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"no layout at {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"{path} cannot be read: {error}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise LayoutError(f"{path} has {len(tops)} top cells, not one")
    if tops[0].bbox().empty():
        raise LayoutError(f"the top cell {tops[0].name} of {path} is empty")
    return layout, tops[0]


class Connectivity:
    """Nets of the drawn conductors from the diffusions up to met2, with the port labels on their metals."""

    def __init__(self, layout, top):
        # flat copies first, because the netlist extractor takes the layout over
        self.region = {}
        for name, number in DRAWN.items():
            self.region[name] = db.Region()
            self.region[name].insert(db.RecursiveShapeIterator(layout, top, layout.layer(*number)))
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
        self.dbu = layout.dbu
        layers = {name: self.l2n.make_layer(layout.layer(*number), name) for name, number in DRAWN.items()}
        terminals = layers["diff"] - layers["poly"]
        self.l2n.register(terminals, "terminals")
        chain = [terminals, layers["licon"], layers["li1"], layers["mcon"], layers["met1"], layers["via"],
                 layers["met2"]]
        for layer in chain + [layers["tap"], layers["poly"]]:
            self.l2n.connect(layer)
        for lower, upper in zip(chain, chain[1:]):
            self.l2n.connect(lower, upper)
        self.l2n.connect(layers["tap"], layers["licon"])
        self.l2n.connect(layers["poly"], layers["licon"])
        self.layers = layers | {"terminals": terminals}
        self.labels = {}
        for metal, number in LABELS.items():
            for shape in db.RecursiveShapeIterator(layout, top, layout.layer(*number)).each():
                if shape.shape().is_text():
                    text = shape.shape().text.transformed(shape.trans())
                    self.labels[text.string] = (metal, text.x, text.y)
        self.l2n.extract_netlist()

    def net_at(self, layer, x, y):
        """The net under a point of a layer, as (circuit, cluster) so that two probes of one net compare equal."""
        net = self.l2n.probe_net(self.layers[layer], db.DPoint(x * self.dbu, y * self.dbu))
        return None if net is None else (net.circuit().name, net.cluster_id)

    def strap_of(self, name):
        """The met2 of the net under a port's label, empty when the label lies on no metal."""
        if name not in self.labels:
            raise LayoutError(f"the port {name} has no label")
        metal, x, y = self.labels[name]
        net = self.l2n.probe_net(self.layers[metal], db.DPoint(x * self.dbu, y * self.dbu))
        return db.Region() if net is None else self.l2n.shapes_of_net(net, self.layers["met2"], True)

    def port(self, name):
        if name not in self.labels:
            raise LayoutError(f"the port {name} has no label")
        metal, x, y = self.labels[name]
        net = self.net_at(metal, x, y)
        if net is None:
            raise LayoutError(f"the label of {name} lies on no {metal}")
        return net


def inside_point(polygon):
    """A point inside a polygon: the middle of its bounding box if that lies inside, else of a piece of it."""
    box = polygon.bbox()
    if polygon.inside(box.center()):
        return box.center()
    for piece in db.Region(polygon).decompose_trapezoids_to_region().each():
        return piece.bbox().center()
    raise LayoutError("an empty shape")


def check_guard(net_map):
    region = net_map.region
    guard = (region["tap"] & region["psdm"]).merged()
    rings = [polygon for polygon in guard.each() if polygon.holes() > 0]
    if len(rings) != 1:
        raise LayoutError("the p+ guard ring is not one closed loop")
    ring = rings[0]
    hole = db.Region(db.Polygon(list(ring.each_point_hull()))) - db.Region(ring)
    devices = region["diff"].merged()
    if devices.is_empty() or not (devices - hole).is_empty():
        raise LayoutError("the p+ guard ring does not surround every device")
    vss = net_map.port("VSS")
    for piece in guard.each():
        if net_map.net_at("tap", *xy(inside_point(piece))) != vss:
            raise LayoutError("the p+ guard ring is not connected to VSS")


def expected_pmos(design_file):
    """The cell of a design file and the count of its PMOS by the port on the gate (None for a net of no port) and
    the number of diffusions on VDDR, from the cell netlist that the design file renders."""
    try:
        design = load_design(design_file)
    except DesignError as error:
        raise LayoutError(str(error)) from None
    topology = topology_of(design)
    polarity = topology["devices"] | {copy: topology["devices"][source]
                                      for copy, source in topology.get("copies", {}).items()}
    models = {design[section]["device"] for section, kind in polarity.items() if kind == "pmos"}
    pmos = Counter()
    for line in render_design(design, design_file).splitlines():
        fields = line.split()
        if len(fields) > 5 and fields[0][0] in "Xx" and fields[5] in models:
            drain, gate, source = fields[1:4]
            pmos[gate if gate in PORTS else None, (drain, source).count("VDDR")] += 1
    return topology["cell"], pmos


def gate_name(port):
    return port or "a net of no port"


def on_supply_name(count):
    return {0: "no diffusion", 1: "one diffusion"}.get(count, f"{count} diffusions")


def check_pmos(net_map, cell, expected):
    """Each PMOS is matched by the port on its gate to the PMOS of the cell netlist and must have as many
    diffusions on VDDR as they have. Each pair of gate port and diffusion count must hold as many PMOS as there."""
    region = net_map.region
    vddr = net_map.port("VDDR")
    ports = {name: net_map.port(name) for name in PORTS}
    pdiff = region["diff"] & region["psdm"] & region["nwell"]
    gates = pdiff & region["poly"]
    terminals = pdiff - region["poly"]
    if gates.is_empty():
        raise LayoutError("the layout holds no PMOS")
    found = Counter()
    for gate in sorted(gates.each(), key=lambda polygon: (polygon.bbox().bottom, polygon.bbox().left)):
        where = describe(gate, net_map.dbu)
        net = net_map.net_at("poly", *xy(inside_point(gate)))
        port = next((name for name, port_net in ports.items() if port_net == net), None)
        allowed = {count for (name, count) in expected if name == port}
        if not allowed:
            raise LayoutError(f"the PMOS at {where} has its gate on {gate_name(port)}, which no PMOS of {cell} has")
        sides = terminals.interacting(db.Region(gate))
        count = sum(net_map.net_at("terminals", *xy(inside_point(side))) == vddr for side in sides.each())
        if count not in allowed:
            if count < min(allowed):
                raise LayoutError(f"VDDR does not reach the source of the PMOS at {where}")
            if max(allowed) == 0:
                raise LayoutError(f"VDDR reaches the PMOS at {where}, which {cell} keeps off VDDR")
            raise LayoutError(f"the PMOS at {where} has {count} diffusions on VDDR, not "
                              f"{' or '.join(str(number) for number in sorted(allowed))}")
        found[port, count] += 1
    for port, count in sorted(expected.keys() | found.keys(), key=str):
        if found[port, count] != expected[port, count]:
            raise LayoutError(f"the layout holds {found[port, count]} PMOS with the gate on {gate_name(port)} and "
                              f"{on_supply_name(count)} on VDDR, not the {expected[port, count]} of {cell}")


def check_supply(net_map, cell, expected):
    region = net_map.region
    if net_map.strap_of("VDDR").is_empty():
        raise LayoutError("VDDR has no met2 strap")
    vddr = net_map.port("VDDR")
    check_pmos(net_map, cell, expected)
    taps = (region["tap"] & region["nsdm"]).merged()
    if taps.is_empty():
        raise LayoutError("the layout holds no n-tap")
    for tap in taps.each():
        if net_map.net_at("tap", *xy(inside_point(tap))) != vddr:
            raise LayoutError(f"VDDR does not reach the n-tap at {describe(tap, net_map.dbu)}")
    for name in PORTS:
        if name != "VDDR" and net_map.port(name) == vddr:
            raise LayoutError(f"VDDR shares a net with {name}")


def xy(point):
    return point.x, point.y


def describe(polygon, dbu):
    box = polygon.bbox()
    return f"({box.left * dbu:.3f}, {box.bottom * dbu:.3f}) um"


def check(path, design_file=DESIGN):
    layout, top = load(path)
    cell, expected = expected_pmos(design_file)
    if top.name != cell:
        raise LayoutError(f"the top cell of {path} is {top.name}, not the {cell} of {design_file}")
    net_map = Connectivity(layout, top)
    check_guard(net_map)
    check_supply(net_map, cell, expected)


def main(argv=None):
    parser = argparse.ArgumentParser(description="check the guard ring, the VDDR strap and the PMOS on VDDR of a "
                                                 "layout against the topology of its design file")
    parser.add_argument("gds", nargs="?", default="build/gds/ring3.gds")
    parser.add_argument("--design", default="designs/ring3.toml")
    args = parser.parse_args(argv)
    try:
        check(args.gds, args.design)
    except LayoutError as error:
        print(f"layout check: {error}", file=sys.stderr)
        return 1
    print(f"layout check: {args.gds} has a closed p+ guard ring on VSS and a VDDR strap of its own")
    return 0


if __name__ == "__main__":
    sys.exit(main())
