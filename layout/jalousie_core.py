#!/usr/bin/env python3
"""Draw jalousie_core in sky130 with klayout.db, and write its path resistances and well diodes."""

import argparse
import re
import sys
from pathlib import Path

import klayout.db as db

# GDS layers (layer, datatype)
DNWELL, NWELL = (64, 18), (64, 20)
DIFF, TAP = (65, 20), (65, 44)
POLY, POLY_RES, LICON = (66, 20), (66, 13), (66, 44)
LI1, MCON = (67, 20), (67, 44)
MET1, VIA1, MET2, VIA2, MET3, VIA3, MET4 = (68, 20), (68, 44), (69, 20), (69, 44), (70, 20), (70, 44), (71, 20)
NSDM, PSDM, NPC, RPM = (93, 44), (94, 20), (95, 20), (86, 20)
BOUNDARY = (235, 4)
LABEL = {LI1: (67, 5), MET1: (68, 5), MET2: (69, 5), MET3: (70, 5), MET4: (71, 5)}

# Switch device: 5 um fingers at L 0.15 on a 0.46 um pitch
FINGER_W, GATE_L, PITCH = 5.0, 0.15, 0.46
SD = PITCH - GATE_L  # source or drain stripe
SPLIT_LOW, SPLIT_HIGH = 2.3, 2.7  # sources take via1 below, drains above

# Rings around the device, as offsets from the diffusion
TAP_IN, TAP_W = 0.6, 0.41
HOLE = TAP_IN + TAP_W + 0.5  # isolated p-well edge
GATE_BUS = (5.35, 5.77)
TOP_CLEAR = GATE_BUS[1] + 0.43 - FINGER_W  # tap ring above the gate bus
NTAP_IN, NWELL_W, DNW_IN = 0.995, 2.4, 1.5

# res_high_po_0p35 rows
RES_W, HEAD, ROW_PITCH = 0.35, 2.08, 0.8
MAX_BODY = 16.0

# Sheet and via resistances of the kit's Magic technology (extract section),
# ohm/sq and ohm per cut, for the path resistances
SHEET = {MET1: 0.125, MET2: 0.125, MET3: 0.047, MET4: 0.047, LI1: 12.8}
CUT = {"licon": 15.0, "mcon": 9.3, "via1": 4.5, "via2": 3.41, "via3": 3.41}

# Floor plan, um
Y_TOP_BUS = (10.5, 16.5)
Y_BOTTOM_BUS = (-10.9, -4.9)
Y_VSS_RAIL = (17.5, 18.7)
Y_TOP = 20.0
DNW_SPACE = 6.3


def nm(value):
    return 5 * int(round(value * 200))


class Drawing:
    """A cell with shorthand for rectangles in um."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        self.cell.shapes(self.layout.layer(*layer)).insert(db.Box(nm(x0), nm(y0), nm(x1), nm(y1)))

    def ring(self, layer, x0, y0, x1, y1, width):
        self.box(layer, x0, y0, x1, y0 + width)
        self.box(layer, x0, y1 - width, x1, y1)
        self.box(layer, x0, y0, x0 + width, y1)
        self.box(layer, x1 - width, y0, x1, y1)

    def cuts(self, layer, x0, y0, x1, y1, size, space):
        """A centred array of square cuts inside the rectangle."""
        pitch = size + space
        if x1 - x0 < size - 1e-6 or y1 - y0 < size - 1e-6:
            return 0
        columns = int((x1 - x0 - size) / pitch + 1e-6) + 1
        rows = int((y1 - y0 - size) / pitch + 1e-6) + 1
        left = x0 + (x1 - x0 - (columns - 1) * pitch - size) / 2
        bottom = y0 + (y1 - y0 - (rows - 1) * pitch - size) / 2
        for i in range(columns):
            for j in range(rows):
                x, y = snap(left + i * pitch), snap(bottom + j * pitch)
                self.box(layer, x, y, x + size, y + size)
        return columns * rows

    def label(self, layer, text, x, y):
        self.cell.shapes(self.layout.layer(*LABEL[layer])).insert(db.Text(text, nm(x), nm(y)))


def snap(value):
    return round(value / 0.005) * 0.005


# Metal stacks: via size, spacing, and the inset that covers both enclosures
VIA_RULES = {VIA1: (0.15, 0.17, 0.09), VIA2: (0.2, 0.6, 0.1), VIA3: (0.2, 0.6, 0.1)}
STACK = [(MET2, VIA2, MET3), (MET3, VIA3, MET4)]


def plate(drawing, x0, y0, x1, y1, lowest=MET2):
    """Metal plates from lowest up to met4 over one rectangle, joined by via arrays."""
    levels = [MET2, MET3, MET4][[MET2, MET3, MET4].index(lowest):]
    for metal in levels:
        drawing.box(metal, x0, y0, x1, y1)
    counts = {}
    for lower, via, upper in STACK:
        if lower in levels:
            size, space, inset = VIA_RULES[via]
            counts[via] = drawing.cuts(via, x0 + inset, y0 + inset, x1 - inset, y1 - inset, size, space)
    return counts


def via_stack(drawing, x, y):
    """li1 up to met3 over a small square centred at (x, y)."""
    drawing.box(LI1, x - 0.25, y - 0.175, x + 0.25, y + 0.175)
    drawing.box(MCON, x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    drawing.box(MET1, x - 0.3, y - 0.2, x + 0.3, y + 0.2)
    drawing.box(VIA1, x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    drawing.box(MET2, x - 0.3, y - 0.3, x + 0.3, y + 0.3)
    drawing.box(VIA2, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    drawing.box(MET3, x - 0.3, y - 0.3, x + 0.3, y + 0.3)


# Sizes from the schematic

def schematic_sizes(root):
    """{arm: (nf, {rg, rb: length in um})} and the bleed length, read from the core's schematic."""
    arm_text = (root / "circuits/switch_arm.spice").read_text()
    header = re.search(r"(?ms)^\.subckt\s+switch_arm\b(.*?)^(?!\+)", arm_text)
    defaults = dict(re.findall(r"(\w+)=([\d.]+)", header[1]))
    core_text = (root / "circuits/jalousie_core.spice").read_text()
    arms = {}
    for name, words in re.findall(r"(?im)^X(M\d)\s+(.*switch_arm.*)$", core_text):
        values = defaults | dict(re.findall(r"(\w+)=([\d.]+)", words))
        nf = int(values["nf"])
        arms[name.lower()] = nf, {key: float(values[f"{key}_l"]) / nf for key in ("rg", "rb")}
    bleed = re.search(r"(?im)^XRBLEED\s.*res_high_po_0p35\s+l=([\d.]+)", core_text)
    if sorted(arms) != ["m1", "m2", "m3", "m4"] or not bleed:
        raise ValueError(f"the core schematic gives arms {sorted(arms)} and {'a' if bleed else 'no'} bleed resistor")
    return arms, float(bleed[1])


def segments(length, rows):
    """Drawn body length of each of several equal rows that add up to one resistor of the given length."""
    body = snap(length / rows)
    if body < 1.0:
        raise ValueError(f"{length} um in {rows} rows leaves {body} um a row")
    return body


def rows_for(length):
    """The fewest odd number of rows, so that each resistor ends on the far side of its bank."""
    rows = 1
    while segments(length, rows) > MAX_BODY:
        rows += 2
    return rows


# Resistor bank

def resistor(drawing, x, rows_y, body):
    """One res_high_po_0p35 as horizontal rows joined end to end on li1.
    Returns the near terminal of the first row and the far terminal of the last."""
    far = x + 2 * HEAD + body
    for y in rows_y:
        drawing.box(POLY, x, y - RES_W / 2, far, y + RES_W / 2)
        drawing.box(POLY_RES, x + HEAD, y - RES_W / 2, x + HEAD + body, y + RES_W / 2)
        for head in (x, far - HEAD):
            drawing.box(LICON, head + 0.08, y - 0.095, head + HEAD, y + 0.095)
        drawing.box(LI1, x, y - RES_W / 2, x + HEAD + 0.08, y + RES_W / 2)
        drawing.box(LI1, far - HEAD - 0.08, y - RES_W / 2, far, y + RES_W / 2)
    for index in range(len(rows_y) - 1):
        left = x if index % 2 else far - HEAD - 0.08
        right = left + HEAD + 0.08
        low, high = sorted((rows_y[index], rows_y[index + 1]))
        drawing.box(LI1, left, low - RES_W / 2, right, high + RES_W / 2)
    return (x + 1.0, rows_y[0]), (far - 1.0, rows_y[-1])


def far_end(drawing, end, column):
    """From a resistor's far head on met1 to a met2 vertical at the given x."""
    x, y = end
    drawing.box(MCON, x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    drawing.box(MET1, x - 0.3, y - 0.17, column + 0.3, y + 0.17)
    drawing.box(VIA1, column - 0.075, y - 0.075, column + 0.075, y + 0.075)


def implants(drawing, x0, y0, x1, y1):
    """rpm, p+ implant and npc over a block of poly resistor rows."""
    drawing.box(RPM, x0 - 0.2, y0 - 0.46, x1 + 0.2, y1 + 0.46)
    drawing.box(PSDM, x0 - 0.11, y0 - 0.11, x1 + 0.11, y1 + 0.11)
    drawing.box(NPC, x0 - 0.095, y0 - 0.095, x1 + 0.095, y1 + 0.095)


# One arm: device, body tap ring, n-well ring and deep n-well, its resistor bank

class Arm:
    def __init__(self, layout, name, nf, lengths):
        self.name, self.nf = name, nf
        self.width = nf * PITCH + SD
        self.drawing = Drawing(layout, f"arm_{name}")
        self.device()
        self.wells()
        self.bank(lengths)

    def device(self):
        d, w = self.drawing, self.width
        d.box(DIFF, 0, 0, w, FINGER_W)
        d.box(NSDM, -0.125, -0.125, w + 0.125, FINGER_W + 0.125)

        # gates and their bus
        for i in range(self.nf):
            x = SD + i * PITCH
            d.box(POLY, x, -0.13, x + GATE_L, GATE_BUS[0])
            d.box(LICON, x + GATE_L / 2 - 0.085, 5.475, x + GATE_L / 2 + 0.085, 5.645)
        d.box(POLY, 0.2, GATE_BUS[0], w - 0.2, GATE_BUS[1])
        d.box(NPC, SD - 0.11, 5.375, w - SD + 0.11, 5.745)
        d.box(LI1, 0.2, 5.42, w - 0.2, 5.70)
        d.box(MCON, w - 0.5, 5.475, w - 0.33, 5.645)
        self.gate_y = 5.56

        # source and drain stripes; even stripes are sources
        self.vias = {"licon": 0, "mcon": 0, "via1": 0}
        for i in range(self.nf + 1):
            x = i * PITCH
            self.vias["licon"] += d.cuts(LICON, x + 0.07, 0.2, x + 0.24, 4.8, 0.17, 0.17) / 2
            d.box(LI1, x - 0.01, 0.1, x + 0.24, 4.9)
            self.vias["mcon"] += d.cuts(MCON, x + 0.07, 0.25, x + 0.24, 4.82, 0.17, 0.19) / 2
            d.box(MET1, x + 0.025, 0.15, x + 0.285, 4.85)
            low, high = (0.25, 2.05) if i % 2 == 0 else (2.85, 4.65)
            self.vias["via1"] += d.cuts(VIA1, x + 0.08, low, x + 0.23, high, 0.15, 0.17) / 2

        # terminal plates, drain up and source down, over this span
        self.plate_x = (-0.1, w + 0.1)

    def wells(self):
        d, w = self.drawing, self.width
        top = FINGER_W + TOP_CLEAR

        # body tap ring in the isolated p-well
        x0, y0, x1, y1 = -TAP_IN - TAP_W, -TAP_IN - TAP_W, w + TAP_IN + TAP_W, top + TAP_W
        d.ring(TAP, x0, y0, x1, y1, TAP_W)
        d.ring(LI1, x0, y0, x1, y1, TAP_W)
        d.ring(PSDM, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125, TAP_W + 0.25)
        self.ring_contacts(x0, y0, x1, y1)
        self.body_x = x1 - TAP_W / 2

        # n-well ring, n-tap and deep n-well
        h0, g0, h1, g1 = -HOLE, -HOLE, w + HOLE, top + HOLE - TAP_IN + 0.2
        self.hole = (h0, g0, h1, g1)
        d.ring(NWELL, h0 - NWELL_W, g0 - NWELL_W, h1 + NWELL_W, g1 + NWELL_W, NWELL_W)
        self.outline = (h0 - NWELL_W, g0 - NWELL_W, h1 + NWELL_W, g1 + NWELL_W)
        self.dnwell = (h0 - DNW_IN, g0 - DNW_IN, h1 + DNW_IN, g1 + DNW_IN)
        d.box(DNWELL, *self.dnwell)
        n0, m0, n1, m1 = h0 - NTAP_IN - TAP_W, g0 - NTAP_IN - TAP_W, h1 + NTAP_IN + TAP_W, g1 + NTAP_IN + TAP_W
        d.ring(TAP, n0, m0, n1, m1, TAP_W)
        d.ring(LI1, n0, m0, n1, m1, TAP_W)
        d.ring(NSDM, n0 - 0.125, m0 - 0.125, n1 + 0.125, m1 + 0.125, TAP_W + 0.25)
        self.ring_contacts(n0, m0, n1, m1)
        self.well_x = n1 - TAP_W / 2

    def ring_contacts(self, x0, y0, x1, y1):
        d, inset = self.drawing, (TAP_W - 0.17) / 2
        d.cuts(LICON, x0 + TAP_W + 0.1, y0 + inset, x1 - TAP_W - 0.1, y0 + TAP_W - inset, 0.17, 0.34)
        d.cuts(LICON, x0 + TAP_W + 0.1, y1 - TAP_W + inset, x1 - TAP_W - 0.1, y1 - inset, 0.17, 0.34)
        d.cuts(LICON, x0 + inset, y0 + inset, x0 + TAP_W - inset, y1 - inset, 0.17, 0.34)
        d.cuts(LICON, x1 - TAP_W + inset, y0 + inset, x1 - inset, y1 - inset, 0.17, 0.34)

    def bank(self, lengths):
        """Rg and Rb to the right of the arm, and the deep n-well's pin below them.
        Each first row lines up with its stub from the arm."""
        d = self.drawing
        x = self.outline[2] + 2.0
        self.rows = {key: rows_for(length) for key, length in lengths.items()}
        self.bodies = {key: segments(lengths[key], self.rows[key]) for key in lengths}
        gate_rows = [self.gate_y + k * ROW_PITCH for k in range(self.rows["rg"])]
        body_rows = [self.gate_y - (k + 1) * ROW_PITCH for k in range(self.rows["rb"])]
        well_y = body_rows[-1] - ROW_PITCH
        if gate_rows[-1] + RES_W / 2 + 0.46 > self.outline[3] or well_y - 0.46 < self.outline[1]:
            raise ValueError(f"{self.name}: {len(gate_rows) + len(body_rows)} resistor rows do not fit beside the arm")

        ends = {}
        for key, rows_y in (("rg", gate_rows), ("rb", body_rows)):
            ends[key] = resistor(d, x, rows_y, self.bodies[key])
        widest = 2 * HEAD + max(self.bodies.values())
        implants(d, x, body_rows[-1] - RES_W / 2, x + widest, gate_rows[-1] + RES_W / 2)

        # stubs from the arm to the first rows, met1 over the rings
        for key, start_x in (("rg", self.width - 0.56), ("rb", self.body_x)):
            (near_x, y), _ = ends[key]
            d.box(MET1, start_x - 0.2, y - 0.17, near_x + 0.3, y + 0.17)
            d.box(MCON, near_x - 0.085, y - 0.085, near_x + 0.085, y + 0.085)
            if key != "rg":
                d.box(MCON, start_x - 0.085, y - 0.085, start_x + 0.085, y + 0.085)
        self.stubs = {key: (ends[key][0][0] - 1.5, ends[key][0][1]) for key in ends}

        # the deep n-well's pin, a met1 pad on its tap ring, tied to VDD outside the core
        d.box(MET1, self.well_x - 0.2, well_y - 0.2, self.well_x + 0.2, well_y + 0.2)
        d.box(MCON, self.well_x - 0.085, well_y - 0.085, self.well_x + 0.085, well_y + 0.085)
        self.well_pin = (self.well_x, well_y)

        # far ends to the verticals that rise to the rails
        channel = x + widest + 1.0
        self.verticals = {}
        for index, key in enumerate(("rg", "rb")):
            column = channel + 0.5 + index * 1.2
            far_end(d, ends[key][1], column)
            self.verticals[key] = (column, ends[key][1][1])
        self.right = channel + 0.5 + 1.2 + 1.0


def to_vss(top, x, y):
    """A met2 vertical from y up to the VSS rail, dropping onto its met1."""
    top.box(MET2, x - 0.25, y - 0.3, x + 0.25, Y_VSS_RAIL[1])
    top.cuts(VIA1, x - 0.17, Y_VSS_RAIL[0] + 0.1, x + 0.17, Y_VSS_RAIL[1] - 0.1, 0.15, 0.17)


def draw(root):
    """The whole core: the layout, its arms, each arm's plates and the antenna pin's x."""
    sizes, bleed_length = schematic_sizes(root)
    layout = db.Layout()
    layout.dbu = 0.001
    top = Drawing(layout, "jalousie_core")
    arms = {name: Arm(layout, name, nf, lengths) for name, (nf, lengths) in sizes.items()}

    # Placement, left to right: M3 and M1 on the TX side, M2 and M4 on the RX side.
    # M3 and M2 are mirrored, so that every bank sits on its arm's outer or inner side.
    gap = DNW_SPACE - 2 * (NWELL_W - DNW_IN) + 0.5
    origin, mirrored = {}, {"m3": True, "m1": False, "m2": True, "m4": False}
    cursor = 0.0
    for name in ("m3", "m1", "m2", "m4"):
        arm = arms[name]
        left, right = (-arm.right, -arm.outline[0]) if mirrored[name] else (arm.outline[0], arm.right)
        if name in ("m1", "m4"):
            cursor += gap
        elif name == "m2":
            cursor += 8.0
        origin[name] = snap(cursor - left)
        cursor = origin[name] + right

    def place(name, x, y):
        return (origin[name] - x, y) if mirrored[name] else (origin[name] + x, y)

    for name, arm in arms.items():
        transform = db.Trans(db.Trans.M90, nm(origin[name]), 0) if mirrored[name] else db.Trans(nm(origin[name]), 0)
        top.cell.insert(db.CellInstArray(arm.drawing.cell.cell_index(), transform))

    # Plates over each device, up and down to the buses
    plates = {}
    for name, arm in arms.items():
        x0, x1 = sorted(place(name, x, 0)[0] for x in arm.plate_x)
        top_counts = plate(top, x0, SPLIT_HIGH, x1, arm.outline[3], MET2)
        plate(top, x0, arm.outline[3], x1, Y_TOP_BUS[1], MET3)
        bottom_counts = plate(top, x0, arm.outline[1], x1, SPLIT_LOW, MET2)
        plate(top, x0, Y_BOTTOM_BUS[0], x1, arm.outline[1], MET3)
        plates[name] = (x0, x1, top_counts, bottom_counts)

    # RF buses on met3 and met4
    # Each bus fills the gap between two arms' plates, so no via array is drawn twice.
    buses = {
        "tx": (plates["m3"][1], Y_TOP_BUS[0], plates["m1"][0], Y_TOP_BUS[1]),
        "rx": (plates["m2"][1], Y_TOP_BUS[0], plates["m4"][0], Y_TOP_BUS[1]),
        "ant": (plates["m1"][1], Y_BOTTOM_BUS[0], plates["m2"][0], Y_BOTTOM_BUS[1]),
    }
    for x0, y0, x1, y1 in buses.values():
        plate(top, x0, y0, x1, y1, MET3)

    # Antenna bleed resistor under the antenna bus, returned to the VSS rail
    bleed_x = snap((origin["m1"] + arms["m1"].right + origin["m2"] - arms["m2"].right) / 2)
    bleed_rows = rows_for(bleed_length)
    bleed_body = segments(bleed_length, bleed_rows)
    span = snap(2 * HEAD + bleed_body)
    rows_y = [Y_BOTTOM_BUS[0] + 1.0 + k * ROW_PITCH for k in range(bleed_rows)]
    bleed_near, bleed_far = resistor(top, bleed_x - span / 2, rows_y, bleed_body)
    implants(top, bleed_x - span / 2, rows_y[0] - RES_W / 2, bleed_x + span / 2, rows_y[-1] + RES_W / 2)
    via_stack(top, *bleed_near)
    bleed_column = bleed_x + span / 2 + 1.0
    far_end(top, bleed_far, bleed_column)
    to_vss(top, bleed_column, bleed_far[1])

    # VSS rail on met1 over the only substrate tap
    left = min(place(name, arm.right, 0)[0] for name, arm in arms.items() if mirrored[name]) - 1.0
    right = max(place(name, arm.right, 0)[0] for name, arm in arms.items() if not mirrored[name]) + 1.0
    top.box(TAP, left + 0.3, Y_VSS_RAIL[0] + 0.2, right - 0.3, Y_VSS_RAIL[1] - 0.2)
    top.box(PSDM, left + 0.175, Y_VSS_RAIL[0] + 0.075, right - 0.175, Y_VSS_RAIL[1] - 0.075)
    top.box(LI1, left + 0.3, Y_VSS_RAIL[0] + 0.2, right - 0.3, Y_VSS_RAIL[1] - 0.2)
    middle = sum(Y_VSS_RAIL) / 2
    top.cuts(LICON, left + 0.45, middle - 0.085, right - 0.45, middle + 0.085, 0.17, 0.34)
    top.cuts(MCON, left + 0.45, middle - 0.085, right - 0.45, middle + 0.085, 0.17, 0.4)
    top.box(MET1, left, Y_VSS_RAIL[0], right, Y_VSS_RAIL[1])

    # Verticals from each bank: Rg to its control pin, Rb to VSS
    controls = {"m1": "g_tx_series", "m2": "g_rx_series", "m3": "g_tx_shunt", "m4": "g_rx_shunt"}
    labels = []
    for name, arm in arms.items():
        for key, (column, y) in arm.verticals.items():
            x, _ = place(name, column, y)
            if key == "rb":
                to_vss(top, x, y)
            else:
                top.box(MET2, x - 0.25, y - 0.3, x + 0.25, Y_VSS_RAIL[0] - 0.6)
                top.cuts(VIA2, x - 0.25, Y_VSS_RAIL[0] - 1.1, x + 0.25, Y_VSS_RAIL[0] - 0.6, 0.2, 0.2)
                top.box(MET3, x - 0.3, Y_VSS_RAIL[0] - 1.2, x + 0.3, Y_TOP)
                labels.append((MET3, controls[name], x, Y_TOP - 0.3))

        # stubs named for probes, and the deep n-well's pin
        for key, port in (("rg", f"x{name}/gate"), ("rb", f"body_{name}")):
            labels.append((MET1, port, *place(name, *arm.stubs[key])))
        labels.append((MET1, f"dnw_{name}", *place(name, *arm.well_pin)))

    # Ports
    x0, x1 = plates["m1"][:2]
    labels.append((MET4, "tx", (x0 + x1) / 2, sum(Y_TOP_BUS) / 2))
    x0, x1 = plates["m2"][:2]
    labels.append((MET4, "rx", (x0 + x1) / 2, sum(Y_TOP_BUS) / 2))
    labels.append((MET4, "ant", bleed_x, Y_BOTTOM_BUS[1] - 0.5))
    for name, port in (("m3", "tx_return"), ("m4", "rx_return")):
        x0, x1 = plates[name][:2]
        labels.append((MET4, port, (x0 + x1) / 2, sum(Y_BOTTOM_BUS) / 2))
    labels.append((MET1, "vss", left + 0.5, sum(Y_VSS_RAIL) / 2))
    for layer, text, x, y in labels:
        top.label(layer, text, x, y)
    top.box(BOUNDARY, left, Y_BOTTOM_BUS[0], right, Y_TOP)

    return layout, arms, plates, bleed_x


# Path resistances

def parallel(*sheets):
    return 1 / sum(1 / sheet for sheet in sheets)


def path_resistances(arms, plates, ant_pin):
    """Resistance from each RF pin to its arm, from the drawn squares and cuts.
    Current enters a plate along its length, so a plate counts a third of its end-to-end squares,
    and the met1 stripes carry it half a finger, also spread, so a sixth of a finger."""
    upper = parallel(SHEET[MET3], SHEET[MET4])
    stacked = parallel(SHEET[MET2], SHEET[MET3], SHEET[MET4])

    def arm_side(name, side):
        arm = arms[name]
        x0, x1, top_counts, bottom_counts = plates[name]
        counts = top_counts if side == "top" else bottom_counts
        height = (arm.outline[3] - SPLIT_HIGH) if side == "top" else (SPLIT_LOW - arm.outline[1])
        stripes = arm.nf // 2 if side == "top" else arm.nf // 2 + 1
        resistance = stacked * (x1 - x0) / height / 3
        resistance += CUT["via2"] / counts[VIA2] + CUT["via3"] / counts[VIA3]
        resistance += CUT["via1"] / arm.vias["via1"] + CUT["mcon"] / arm.vias["mcon"] + CUT["licon"] / arm.vias["licon"]
        resistance += SHEET[MET1] * (FINGER_W / 2 / 0.26) / 6 / stripes
        return resistance

    # The antenna pin sits between the series arms, so its path adds the bus to the farther one.
    bus = Y_BOTTOM_BUS[1] - Y_BOTTOM_BUS[0]
    ant = max(arm_side(name, "bottom") + upper * min(abs(ant_pin - edge) for edge in plates[name][:2]) / bus
              for name in ("m1", "m2"))

    # The other pins sit over their arm's plate.
    return {"tx": arm_side("m1", "top"), "ant": ant, "rx": arm_side("m2", "top"),
            "tx_return": arm_side("m3", "bottom"), "rx_return": arm_side("m4", "bottom")}


def write_wiring(path, resistance):
    lines = ["* jalousie core wiring, written by layout/jalousie_core.py from the drawn core. Do not edit.",
             "* Resistance of each RF path from its pin to its arm. Magic extracts capacitance only.",
             "",
             ".subckt core_wiring tx tx_pin ant ant_pin rx rx_pin tx_return_pin rx_return_pin vss",
             f"RTX tx tx_pin {resistance['tx']:.4f}",
             f"RANT ant ant_pin {resistance['ant']:.4f}",
             f"RRX rx rx_pin {resistance['rx']:.4f}",
             f"RTXRETURN tx_return_pin vss {resistance['tx_return']:.4f}",
             f"RRXRETURN rx_return_pin vss {resistance['rx_return']:.4f}",
             ".ends core_wiring", ""]
    Path(path).write_text("\n".join(lines))


# Well diodes

def box_area(box):
    x0, y0, x1, y1 = box
    return (x1 - x0) * (y1 - y0), 2 * ((x1 - x0) + (y1 - y0))


def write_wells(path, arms):
    lines = ["* jalousie wells, written by layout/jalousie_core.py from the drawn wells. Do not edit.",
             "* The kit's p-well to deep n-well and deep n-well to substrate junctions of each arm.",
             "* The benches' netlist of the core takes their area junction out of Magic's capacitors on the same pairs.",
             "* Areas in um2, perimeters in um.",
             "",
             ".subckt wells body_m1 dnw_m1 body_m2 dnw_m2 body_m3 dnw_m3 body_m4 dnw_m4 vss"]
    for index, name in enumerate(("m1", "m2", "m3", "m4"), 1):
        arm = arms[name]
        hole_area, hole_perimeter = box_area(arm.hole)
        well_area, well_perimeter = box_area(arm.outline)
        lines += ["", f"* {name.upper()}, {arm.nf} fingers",
                  f"DPW{index} body_{name} dnw_{name} jalousie_pw2dn area={hole_area:.1f} pj={hole_perimeter:.1f}",
                  f"DDN{index} vss dnw_{name} jalousie_ps2dn area={well_area:.1f} pj={well_perimeter:.1f}"]
    lines += [".ends wells", ""]
    Path(path).write_text("\n".join(lines))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds", required=True)
    parser.add_argument("--wiring", required=True)
    parser.add_argument("--wells", required=True)
    args = parser.parse_args(argv)
    root = Path(__file__).resolve().parent.parent
    try:
        layout, arms, plates, ant_pin = draw(root)
    except (OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    for path in (args.gds, args.wiring, args.wells):
        Path(path).parent.mkdir(parents=True, exist_ok=True)
    layout.write(args.gds)
    resistance = path_resistances(arms, plates, ant_pin)
    write_wiring(args.wiring, resistance)
    write_wells(args.wells, arms)
    for name, value in resistance.items():
        print(f"{name}: {value:.3f} ohm")
    return 0


if __name__ == "__main__":
    sys.exit(main())
