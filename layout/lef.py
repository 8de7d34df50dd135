#!/usr/bin/env python3
"""Write the LEF abstract of a drawn block from its GDS: outline, pins on their labelled metal, the rest as obstruction."""

import argparse
import re
import sys
from pathlib import Path

import klayout.db as db

# sky130 metals by GDS layer: drawing, label, and the LEF layer name
METALS = [((67, 20), (67, 5), "li1"), ((68, 20), (68, 5), "met1"), ((69, 20), (69, 5), "met2"),
          ((70, 20), (70, 5), "met3"), ((71, 20), (71, 5), "met4"), ((72, 20), (72, 5), "met5")]
BOUNDARY = (235, 4)

SUPPLIES = {"vdd": "POWER", "vss": "GROUND"}


class AbstractError(ValueError):
    pass


def subckt_ports(text, name):
    """Ports of .subckt name in a SPICE text, continuation lines joined."""
    joined = re.sub(r"\n\s*\+", " ", text)
    for line in joined.splitlines():
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt" and fields[1] == name:
            return [field for field in fields[2:] if "=" not in field]
    raise AbstractError(f"no .subckt {name} in the schematic")


def pin_use(port, inputs):
    if port in SUPPLIES:
        return "INOUT", SUPPLIES[port]
    if port in inputs:
        return "INPUT", "SIGNAL"
    return "INOUT", "ANALOG"


def outline(layout, top):
    boundary = db.Region(top.begin_shapes_rec(layout.layer(*BOUNDARY)))
    if boundary.is_empty():
        raise AbstractError(f"cell {top.name} has no outline on layer {BOUNDARY[0]}/{BOUNDARY[1]}")
    return boundary.bbox()


def labels_on_metal(layout, cell, names=None):
    """(text, drawing layer, layer name, merged metal under the label, label point) of each label in the cell.

    Where names are given, only labels of those names. Every label taken must lie on its metal.
    """
    for drawing, label, name in METALS:
        metal = db.Region(cell.begin_shapes_rec(layout.layer(*drawing))).merged()
        for shape in cell.shapes(layout.layer(*label)).each():
            if not shape.is_text() or (names is not None and shape.text_string not in names):
                continue
            point = shape.text_pos
            under = metal.interacting(db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1)))
            if under.is_empty():
                raise AbstractError(f"label {shape.text_string} on {name} lies on no {name} shape")
            yield shape.text_string, drawing, name, under, point


def pins(layout, top, ports):
    """{port: (layer name, Region)}: each port's connected metal under its label in the top cell."""
    found = {}
    for port, _, name, under, _ in labels_on_metal(layout, top, ports):
        if port in found and found[port][0] != name:
            raise AbstractError(f"port {port} is labelled on {found[port][0]} and on {name}")
        region = found[port][1] + under if port in found else under
        found[port] = (name, region.merged())
    missing = [port for port in ports if port not in found]
    if missing:
        raise AbstractError(f"ports {', '.join(missing)} have no label on metal in cell {top.name}")
    return found


def rectangles(region):
    """The region as rectangles, for LEF RECT statements."""
    boxes = []
    for polygon in region.merged().each():
        for part in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids):
            if not part.is_box():
                raise AbstractError(f"shape {part} is not Manhattan")
            boxes.append(part.bbox())
    return sorted(boxes, key=lambda box: (box.bottom, box.left, box.top, box.right))


def write(layout, top, ports, inputs, out):
    dbu = layout.dbu
    bounds = outline(layout, top)
    found = pins(layout, top, ports)

    def um(value):
        return f"{value * dbu:.3f}"

    # Shapes stay in the cell's own coordinates, and ORIGIN moves its outline's
    # lower left corner to the placement point.
    def rect(box):
        return f"RECT {um(box.left)} {um(box.bottom)} {um(box.right)} {um(box.top)} ;"

    lines = ["VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
             f"MACRO {top.name}",
             "  CLASS BLOCK ;",
             f"  ORIGIN {um(-bounds.left)} {um(-bounds.bottom)} ;",
             f"  SIZE {um(bounds.width())} BY {um(bounds.height())} ;",
             "  SYMMETRY X Y ;"]

    for port in ports:
        name, region = found[port]
        direction, use = pin_use(port, inputs)
        lines += [f"  PIN {port}", f"    DIRECTION {direction} ;", f"    USE {use} ;", "    PORT",
                  f"      LAYER {name} ;"]
        lines += [f"        {rect(box)}" for box in rectangles(region)]
        lines += ["    END", f"  END {port}"]

    lines.append("  OBS")
    for drawing, _, name in METALS:
        metal = db.Region(top.begin_shapes_rec(layout.layer(*drawing))).merged()
        for pin_layer, region in found.values():
            if pin_layer == name:
                metal -= region
        if metal.is_empty():
            continue
        lines.append(f"    LAYER {name} ;")
        lines += [f"      {rect(box)}" for box in rectangles(metal)]
    lines += ["  END", f"END {top.name}", "", "END LIBRARY", ""]

    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text("\n".join(lines))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("lef", help="file to write")
    parser.add_argument("--schematic", required=True, help="SPICE file whose .subckt of the cell gives the ports")
    parser.add_argument("--cell", help="top cell (default: the GDS file's only top cell)")
    parser.add_argument("--inputs", default="", help="digital input ports, comma separated")
    args = parser.parse_args(argv)

    layout = db.Layout()
    layout.read(args.gds)
    try:
        if args.cell:
            top = layout.cell(args.cell)
            if top is None:
                raise AbstractError(f"{args.gds} has no cell {args.cell}")
        else:
            tops = layout.top_cells()
            if len(tops) != 1:
                raise AbstractError(f"{args.gds} has {len(tops)} top cells; name one with --cell")
            top = tops[0]
        ports = subckt_ports(Path(args.schematic).read_text(), top.name)
        inputs = {port for port in args.inputs.split(",") if port}
        unknown = inputs - set(ports)
        if unknown:
            raise AbstractError(f"inputs {', '.join(sorted(unknown))} are no ports of {top.name}")
        write(layout, top, ports, inputs, args.lef)
    except AbstractError as error:
        print(f"lef: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
