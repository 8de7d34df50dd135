#!/usr/bin/env python3
"""Draw the analog macro: a drawn core with its gate driver above it, gate lines and supplies joined on metal."""

import argparse
import sys
from pathlib import Path

import klayout.db as db

from jalousie_core import BOUNDARY, LABEL, MET1, MET2, MET3, MET4, VIA1, VIA2, VIA3, nm, snap
from lef import AbstractError, subckt_ports

GATES = ("g_tx_series", "g_tx_shunt", "g_rx_series", "g_rx_shunt")
LABEL_OF = {label: metal for metal, label in LABEL.items()}
METALS = (MET1, MET2, MET3, MET4)

# Channel between the core's top edge and the driver: one met4 track per gate
# line, met3 drops at both ends
TRACK_W, TRACK_PITCH, CHANNEL_MARGIN = 1.0, 2.0, 2.0
DROP_W = 0.6
# Supply drops on met2 with via1 onto the rails
SUPPLY_W, SUPPLY_GAP, MET2_SPACE = 1.0, 1.0, 0.14
VIAS = {VIA1: (0.15, 0.17, 0.09), VIA2: (0.2, 0.2, 0.1), VIA3: (0.2, 0.2, 0.1)}
BELOW = {MET2: (MET1, VIA1), MET3: (MET2, VIA2), MET4: (MET3, VIA3)}


class MacroError(ValueError):
    pass


class Child:
    """A drawn block read from its GDS, placed in the macro with an offset in um."""

    def __init__(self, layout, path, name):
        source = db.Layout()
        source.read(str(path))
        found = source.cell(name)
        if found is None:
            raise MacroError(f"{path} has no cell {name}")
        self.name = name
        self.cell = layout.create_cell(name)
        self.cell.copy_tree(found)
        self.layout = layout
        boundary = db.Region(self.cell.begin_shapes_rec(layout.layer(*BOUNDARY)))
        if boundary.is_empty():
            raise MacroError(f"cell {name} in {path} has no outline")
        self.box = boundary.bbox().to_dtype(layout.dbu)
        self.dx = self.dy = 0.0

    def pins(self):
        """{label text: (metal, DBox of the merged metal under the label)} in the child's own um."""
        found = {}
        for label, metal in LABEL_OF.items():
            shapes = db.Region(self.cell.begin_shapes_rec(self.layout.layer(*metal))).merged()
            for text in self.cell.shapes(self.layout.layer(*label)).each():
                if not text.is_text():
                    continue
                point = text.text_pos
                under = shapes.interacting(db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1)))
                if under.is_empty():
                    raise MacroError(f"label {text.text_string} of {self.name} lies on no metal")
                found[text.text_string] = (metal, under.bbox().to_dtype(self.layout.dbu),
                                           (point.x * self.layout.dbu, point.y * self.layout.dbu))
        return found

    def placed(self, box):
        return box.moved(self.dx, self.dy)


class Macro:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        self.top.shapes(self.layout.layer(*layer)).insert(db.Box(nm(x0), nm(y0), nm(x1), nm(y1)))

    def vias(self, via, x0, y0, x1, y1):
        """An array of cuts inside the overlap of two metals, inset for both enclosures."""
        size, space, inset = VIAS[via]
        x0, y0, x1, y1 = x0 + inset, y0 + inset, x1 - inset, y1 - inset
        pitch = size + space
        columns = int((x1 - x0 - size) / pitch + 1e-6) + 1
        rows = int((y1 - y0 - size) / pitch + 1e-6) + 1
        if x1 - x0 < size or y1 - y0 < size:
            raise MacroError(f"no room for a cut of {via} in ({x0:.3f}, {y0:.3f}, {x1:.3f}, {y1:.3f})")
        left = x0 + (x1 - x0 - (columns - 1) * pitch - size) / 2
        bottom = y0 + (y1 - y0 - (rows - 1) * pitch - size) / 2
        for i in range(columns):
            for j in range(rows):
                x, y = snap(left + i * pitch), snap(bottom + j * pitch)
                self.box(via, x, y, x + size, y + size)

    def step(self, lower, upper, x0, y0, x1, y1):
        """Vias from metal lower up to metal upper over one rectangle, with the metals between."""
        order = list(METALS)
        for metal in order[order.index(lower):order.index(upper) + 1]:
            self.box(metal, x0, y0, x1, y1)
        for metal in order[order.index(lower) + 1:order.index(upper) + 1]:
            self.vias(BELOW[metal][1], x0, y0, x1, y1)

    def place(self, child):
        self.top.insert(db.DCellInstArray(child.cell.cell_index(), db.DTrans(child.dx, child.dy)))

    def label(self, metal, text, x, y):
        self.top.shapes(self.layout.layer(*LABEL[metal])).insert(db.DText(text, x, y))


def draw(name, ports, core_path, core_name, driver_path, driver_name):
    macro = Macro(name)
    core = Child(macro.layout, core_path, core_name)
    driver = Child(macro.layout, driver_path, driver_name)
    core_pins, driver_pins = core.pins(), driver.pins()
    for net in GATES:
        if net not in core_pins or net not in driver_pins:
            raise MacroError(f"gate line {net} has no pin on both {core_name} and {driver_name}")
        if core_pins[net][0] != MET3:
            raise MacroError(f"{core_name}'s pin {net} is not on met3")

    # The driver sits above the core, centred on the gate pins, with one
    # track a gate line between them
    xs = [core_pins[net][1].center().x for net in GATES]
    channel = 2 * CHANNEL_MARGIN + len(GATES) * TRACK_PITCH
    driver.dx = snap((min(xs) + max(xs)) / 2 - driver.box.center().x)
    driver.dy = snap(core.box.top + channel - driver.box.bottom)

    # gate lines: a met3 drop from each pin to its met4 track
    order = sorted(GATES, key=lambda net: core_pins[net][1].center().x)
    for index, net in enumerate(order):
        track = snap(core.box.top + CHANNEL_MARGIN + index * TRACK_PITCH)
        lower = core.placed(core_pins[net][1])
        metal, upper, _ = driver_pins[net]
        upper = driver.placed(upper)
        if abs(upper.bottom - (core.box.top + channel)) > 1e-6:
            raise MacroError(f"{driver_name}'s pin {net} does not reach its bottom edge")
        columns = []
        for x in (lower.center().x, upper.center().x):
            x0, x1 = snap(x - DROP_W / 2), snap(x + DROP_W / 2)
            macro.step(MET3, MET4, x0, track, x1, track + TRACK_W)
            columns += [x0, x1]
        macro.box(MET3, columns[0], lower.top - DROP_W, columns[1], track + TRACK_W)
        macro.box(MET3, columns[2], track, columns[3], upper.bottom + DROP_W)
        if metal != MET3:
            low, high = sorted((metal, MET3), key=METALS.index)
            macro.step(low, high, columns[2], upper.bottom, columns[3], upper.bottom + DROP_W)
        macro.box(MET4, min(columns), track, max(columns), track + TRACK_W)

    macro.place(core)
    macro.place(driver)

    # Supplies: each driver rail runs on met1 out past the driver's left
    # edge, where a met2 drop takes it to the core's rail of the same name.
    # The drops sit side by side, so the vdd drop crosses the driver's vss
    # rail and the vss drop the core's vdd rail on another metal.
    core_metal2 = db.Region(core.cell.begin_shapes_rec(macro.layout.layer(*MET2))).moved(nm(core.dx), nm(core.dy))
    for index, net in enumerate(("vdd", "vss")):
        metal, rail, _ = driver_pins[net]
        if metal != MET1:
            raise MacroError(f"{driver_name}'s {net} is not a met1 rail")
        if net not in core_pins:
            continue
        rail = driver.placed(rail)
        x1 = snap(rail.left - SUPPLY_GAP - index * (SUPPLY_W + SUPPLY_GAP))
        x0 = x1 - SUPPLY_W
        macro.box(MET1, x0, rail.bottom, rail.left, rail.top)
        metal, target, _ = core_pins[net]
        if metal != MET1:
            raise MacroError(f"{core_name}'s {net} is not a met1 rail")
        target = core.placed(target)
        drop = db.Box(nm(x0), nm(target.bottom), nm(x1), nm(rail.top))
        if not core_metal2.interacting(db.Region(drop).sized(nm(MET2_SPACE))).is_empty():
            raise MacroError(f"the {net} drop at x {x0:.3f} um meets met2 of {core_name}")
        macro.box(MET2, x0, target.bottom, x1, rail.top)
        macro.vias(VIA1, x0, target.bottom, x1, target.top)
        macro.vias(VIA1, x0, rail.bottom, x1, rail.top)

    # ports on the children's metal, labelled again in the macro's own top cell
    for port in ports:
        child = core if port in core_pins else driver if port in driver_pins else None
        if child is None:
            raise MacroError(f"port {port} is labelled in neither {core_name} nor {driver_name}")
        metal, _, (x, y) = (core_pins if child is core else driver_pins)[port]
        macro.label(metal, port, x + child.dx, y + child.dy)

    outline = core.box + driver.placed(driver.box)
    macro.box(BOUNDARY, outline.left, outline.bottom, outline.right, outline.top)
    return macro.layout


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cell", required=True, help="the macro's cell, whose ports come from --schematic")
    parser.add_argument("--schematic", required=True)
    parser.add_argument("--core", nargs=2, metavar=("GDS", "CELL"), required=True)
    parser.add_argument("--driver", nargs=2, metavar=("GDS", "CELL"), required=True)
    parser.add_argument("--gds", required=True)
    args = parser.parse_args(argv)
    try:
        ports = subckt_ports(Path(args.schematic).read_text(), args.cell)
        layout = draw(args.cell, ports, *args.core, *args.driver)
    except (OSError, MacroError, AbstractError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    Path(args.gds).parent.mkdir(parents=True, exist_ok=True)
    layout.write(args.gds)
    return 0


if __name__ == "__main__":
    sys.exit(main())
