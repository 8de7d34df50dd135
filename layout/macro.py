#!/usr/bin/env python3
"""Draw the analog macro: a drawn core with its gate driver above it, gate lines and supplies joined on metal."""

import argparse
import sys
from pathlib import Path

import klayout.db as db

from jalousie_core import BOUNDARY, MET1, MET2, MET3, MET4, VIA1, VIA2, VIA3, Drawing, nm, snap
from lef import AbstractError, labels_on_metal, outline, subckt_ports

GATES = ("g_tx_series", "g_tx_shunt", "g_rx_series", "g_rx_shunt")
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
        try:
            self.box = outline(layout, self.cell).to_dtype(layout.dbu)
        except AbstractError as error:
            raise MacroError(f"{path}: {error}") from None
        self.dx = self.dy = 0.0

    def pins(self):
        """{label text: (metal, DBox of the merged metal under the label, label point)} in the child's own um."""
        dbu = self.layout.dbu
        try:
            return {text: (metal, under.bbox().to_dtype(dbu), (point.x * dbu, point.y * dbu))
                    for text, metal, _, under, point in labels_on_metal(self.layout, self.cell)}
        except AbstractError as error:
            raise MacroError(f"{self.name}: {error}") from None

    def placed(self, box):
        return box.moved(self.dx, self.dy)


class Macro(Drawing):
    def __init__(self, name):
        layout = db.Layout()
        layout.dbu = 0.001
        super().__init__(layout, name)

    def vias(self, via, x0, y0, x1, y1):
        """An array of cuts inside the overlap of two metals, inset for both enclosures."""
        size, space, inset = VIAS[via]
        x0, y0, x1, y1 = x0 + inset, y0 + inset, x1 - inset, y1 - inset
        if not self.cuts(via, x0, y0, x1, y1, size, space):
            raise MacroError(f"no room for a cut of {via} in ({x0:.3f}, {y0:.3f}, {x1:.3f}, {y1:.3f})")

    def step(self, lower, upper, x0, y0, x1, y1):
        """Vias from metal lower up to metal upper over one rectangle, with the metals between."""
        order = list(METALS)
        for metal in order[order.index(lower):order.index(upper) + 1]:
            self.box(metal, x0, y0, x1, y1)
        for metal in order[order.index(lower) + 1:order.index(upper) + 1]:
            self.vias(BELOW[metal][1], x0, y0, x1, y1)

    def place(self, child):
        self.cell.insert(db.DCellInstArray(child.cell.cell_index(), db.DTrans(child.dx, child.dy)))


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

    bounds = core.box + driver.placed(driver.box)
    macro.box(BOUNDARY, bounds.left, bounds.bottom, bounds.right, bounds.top)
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
