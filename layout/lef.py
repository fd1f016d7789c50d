#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

import klayout.db as kdb

# LEF layer name and GDS layer number of each metal, bottom up
METALS = {"li1": 67, "met1": 68, "met2": 69, "met3": 70, "met4": 71, "met5": 72}
DRAWING = 20
TEXT = (5, 16)

PORTS = {
    "VIN": ("INPUT", "SIGNAL"),
    "PH0": ("OUTPUT", "SIGNAL"),
    "PH1": ("OUTPUT", "SIGNAL"),
    "PH2": ("OUTPUT", "SIGNAL"),
    "VDDR": ("INOUT", "POWER"),
    "VSS": ("INOUT", "GROUND"),
}


class AbstractError(Exception):
    pass


def read(path, cellname):
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise AbstractError(f"{path} cannot be read: {error}") from None
    if not layout.has_cell(cellname):
        raise AbstractError(f"{path} holds no cell {cellname}")
    return layout, layout.cell(cellname)


def metals(layout, cell):
    found = {}
    for name, number in METALS.items():
        index = layout.find_layer(number, DRAWING)
        if index is not None:
            region = kdb.Region(cell.begin_shapes_rec(index))
            if not region.is_empty():
                found[name] = region.merged()
    return found


def labels(layout, cell):
    """(text, metal, point) of every label on a metal's label or pin layer."""
    found = []
    for name, number in METALS.items():
        for datatype in TEXT:
            index = layout.find_layer(number, datatype)
            if index is None:
                continue
            for shape in cell.begin_shapes_rec(index).each():
                if shape.shape().is_text():
                    text = shape.shape().text.transformed(shape.trans())
                    found.append((text.string, name, kdb.Point(text.x, text.y)))
    return found


def pins(layout, cell, drawn):
    """{port: {metal: region}}. A pin is the merged shape that its label lies on, on the label's own metal."""
    texts = labels(layout, cell)
    found = {}
    for port in PORTS:
        placed = [(metal, point) for text, metal, point in texts if text == port]
        if not placed:
            raise AbstractError(f"the port {port} has no label on a metal")
        shapes = {}
        for metal, point in placed:
            under = [polygon for polygon in drawn.get(metal, kdb.Region()).each() if polygon.inside(point)]
            if not under:
                where = f"({point.x * layout.dbu:.3f}, {point.y * layout.dbu:.3f})"
                raise AbstractError(f"the label {port} at {where} lies on no {metal}")
            shapes.setdefault(metal, kdb.Region())
            shapes[metal].insert(under)
        found[port] = {metal: region.merged() for metal, region in shapes.items()}
    return found


def geometry(region, dbu, indent):
    """RECT and POLYGON lines of a region, in a fixed order."""
    pieces = []
    for piece in region.decompose_convex_to_region().each():
        box = piece.bbox()
        if piece.is_box():
            keyword, numbers = "RECT", [box.left, box.bottom, box.right, box.top]
        else:
            keyword, numbers = "POLYGON", [value for point in piece.each_point_hull() for value in (point.x, point.y)]
        pieces.append(((box.bottom, box.left, numbers), keyword, numbers))
    return [f"{indent}{keyword} {' '.join(f'{value * dbu:.3f}' for value in numbers)} ;"
            for _, keyword, numbers in sorted(pieces)]


def layers(shapes, dbu, indent):
    lines = []
    for metal in METALS:
        if metal in shapes and not shapes[metal].is_empty():
            lines.append(f"{indent}LAYER {metal} ;")
            lines += geometry(shapes[metal], dbu, indent + "  ")
    return lines


def abstract(layout, cell):
    dbu = layout.dbu
    drawn = metals(layout, cell)
    ports = pins(layout, cell, drawn)
    box = cell.bbox()
    if box.empty():
        raise AbstractError(f"the cell {cell.name} is empty")

    lines = ["VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
             f"MACRO {cell.name}",
             "  CLASS BLOCK ;",
             f"  FOREIGN {cell.name} ;",
             f"  ORIGIN {-box.left * dbu:.3f} {-box.bottom * dbu:.3f} ;",
             f"  SIZE {box.width() * dbu:.3f} BY {box.height() * dbu:.3f} ;"]

    for port, (direction, use) in PORTS.items():
        lines += [f"  PIN {port}", f"    DIRECTION {direction} ;", f"    USE {use} ;", "    PORT"]
        lines += layers(ports[port], dbu, "      ")
        lines += ["    END", f"  END {port}"]

    # all other metal, the rest of each port's net included
    obstructions = {}
    for metal, region in drawn.items():
        taken = kdb.Region()
        for shapes in ports.values():
            taken += shapes.get(metal, kdb.Region())
        obstructions[metal] = region - taken
    lines += ["  OBS", *layers(obstructions, dbu, "    "), "  END"]

    lines += [f"END {cell.name}", "", "END LIBRARY"]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description="write the LEF abstract of ring3 from its GDS")
    parser.add_argument("gds", nargs="?", default="build/gds/ring3.gds")
    parser.add_argument("--cell", default="ring3")
    parser.add_argument("--out", default="build/lef/ring3.lef")
    args = parser.parse_args()
    try:
        layout, cell = read(args.gds, args.cell)
        text = abstract(layout, cell)
    except AbstractError as error:
        sys.exit(f"lef: {error}")
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(f"{out}: {args.cell}, {len(PORTS)} pins")


if __name__ == "__main__":
    main()
