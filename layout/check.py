import argparse
import sys
from pathlib import Path

import klayout.db as db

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


def check_supply(net_map):
    region = net_map.region
    if net_map.strap_of("VDDR").is_empty():
        raise LayoutError("VDDR has no met2 strap")
    vddr = net_map.port("VDDR")
    pdiff = region["diff"] & region["psdm"] & region["nwell"]
    gates = pdiff & region["poly"]
    terminals = pdiff - region["poly"]
    if gates.is_empty():
        raise LayoutError("the layout holds no PMOS")
    for gate in gates.each():
        sides = terminals.interacting(db.Region(gate))
        on_supply = [side for side in sides.each() if net_map.net_at("terminals", *xy(inside_point(side))) == vddr]
        if len(on_supply) != 1:
            raise LayoutError(f"VDDR does not reach the source of the PMOS at {describe(gate, net_map.dbu)}")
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


def check(path):
    net_map = Connectivity(*load(path))
    check_guard(net_map)
    check_supply(net_map)


def main(argv=None):
    parser = argparse.ArgumentParser(description="check the guard ring and the VDDR strap of a ring3 layout")
    parser.add_argument("gds", nargs="?", default="build/gds/ring3.gds")
    args = parser.parse_args(argv)
    try:
        check(args.gds)
    except LayoutError as error:
        print(f"layout check: {error}", file=sys.stderr)
        return 1
    print(f"layout check: {args.gds} has a closed p+ guard ring on VSS and a VDDR strap of its own")
    return 0


if __name__ == "__main__":
    sys.exit(main())
