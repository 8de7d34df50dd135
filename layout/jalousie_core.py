#!/usr/bin/env python3
"""Draw a jalousie core in sky130 with klayout.db, and write its path resistances and well diodes."""

import argparse
import re
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent

# GDS layers (layer, datatype)
DNWELL, NWELL = (64, 18), (64, 20)
DIFF, TAP = (65, 20), (65, 44)
POLY, POLY_RES, LICON = (66, 20), (66, 13), (66, 44)
LI1, MCON = (67, 20), (67, 44)
MET1, VIA1, MET2, VIA2, MET3, VIA3, MET4 = (68, 20), (68, 44), (69, 20), (69, 44), (70, 20), (70, 44), (71, 20)
NSDM, PSDM, NPC, RPM = (93, 44), (94, 20), (95, 20), (86, 20)
CAPM = (89, 44)
BOUNDARY = (235, 4)
LABEL = {LI1: (67, 5), MET1: (68, 5), MET2: (69, 5), MET3: (70, 5), MET4: (71, 5)}

# Switch device: 5 um fingers at L 0.15 on a 0.46 um pitch
FINGER_W, GATE_L, PITCH = 5.0, 0.15, 0.46
SD = PITCH - GATE_L  # source or drain stripe
SPLIT = (2.3, 2.7)  # sources take via1 below, drains above
LI1_STRIPE = 0.25

# A series arm's off capacitance sets the isolation, so its drain and source metal face each other no more
# than the current needs. Its plates stop at the via1 enclosure, its li1 stripes are only as wide as the
# licon, and each met1 stripe ends STRIPE_CUT short of the far end of its finger, where li1 alone
# carries the little current that is left.
SERIES_SPLIT, SERIES_LI1_STRIPE, STRIPE_CUT = (2.1, 2.8), 0.17, 0.3

# Rings around the device, as offsets from the diffusion
TAP_IN, TAP_W = 0.6, 0.41
HOLE = TAP_IN + TAP_W + 0.5  # isolated p-well edge
GATE_BUS = (5.35, 5.77)
TOP_CLEAR = GATE_BUS[1] + 0.43 - FINGER_W  # tap ring above the gate bus
NTAP_IN, NWELL_W, DNW_IN = 0.995, 2.4, 1.5

# res_high_po_0p35 rows
RES_W, HEAD, ROW_PITCH = 0.35, 2.08, 0.8
# npc reaches this far past a bank's poly on every side. A far head's contact ends at its poly's end,
# and the kit's npc encloses a poly contact by 0.1 um (licon.15).
NPC_PAST_POLY = 0.1
MAX_BODY = 16.0
# Rds starts in the source half, so its near end reaches the lower plate on met2.
# Its far end returns to the upper plate on a met3 strap. Both are offsets from the split.
RDS_TOP, RDS_STRAP = -0.3, 0.8
BANK_KEYS = ("rg", "rb", "rw", "rds")

# MIM capacitors: capm over met3 beyond the arm's outline, via3 up to met4
MIM_GAP, MIM_MARGIN, MIM_VIA_INSET, MIM_STRAP = 1.0, 1.0, 0.3, 4.0
BODY_STRAP = 0.6

# Sheet and via resistances of the kit's Magic technology (extract section),
# ohm/sq and ohm per cut, for the path resistances
SHEET = {MET1: 0.125, MET2: 0.125, MET3: 0.047, MET4: 0.047, LI1: 12.8}
CUT = {"licon": 15.0, "mcon": 9.3, "via1": 4.5, "via2": 3.41, "via3": 3.41}

# Floor plan, um
# The arms sit in one row, left to right. Every member alternates, so a node
# shared by two neighbours lies on one side, and TX on top.
ROW = ("m3", "m1", "m2", "m4")
SERIES = ("m1", "m2")
Y_TOP_BUS = (10.5, 16.5)
Y_BOTTOM_BUS = (-10.9, -4.9)
RAIL_GAP, RAIL_H, VDD_GAP, VDD_H, TOP_GAP = 1.0, 1.2, 0.6, 1.0, 1.3
DNW_SPACE = 6.3
BANK_GAP = 8.0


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

    def cuts(self, layer, x0, y0, x1, y1, size, space, window=None):
        """A centred array of square cuts inside the rectangle, or only those of it that lie inside the window."""
        pitch = size + space
        if x1 - x0 < size - 1e-6 or y1 - y0 < size - 1e-6:
            return 0
        columns = int((x1 - x0 - size) / pitch + 1e-6) + 1
        rows = int((y1 - y0 - size) / pitch + 1e-6) + 1
        left = x0 + (x1 - x0 - (columns - 1) * pitch - size) / 2
        bottom = y0 + (y1 - y0 - (rows - 1) * pitch - size) / 2
        drawn = 0
        for i in range(columns):
            for j in range(rows):
                x, y = snap(left + i * pitch), snap(bottom + j * pitch)
                if window and not (window[0] <= x and x + size <= window[2] and window[1] <= y and y + size <= window[3]):
                    continue
                self.box(layer, x, y, x + size, y + size)
                drawn += 1
        return drawn

    def label(self, layer, text, x, y):
        self.cell.shapes(self.layout.layer(*LABEL[layer])).insert(db.Text(text, nm(x), nm(y)))


def snap(value):
    return round(value / 0.005) * 0.005


# Metal stacks: via size, spacing, and the inset that covers both enclosures
VIA_RULES = {VIA1: (0.15, 0.17, 0.09), VIA2: (0.2, 0.6, 0.1), VIA3: (0.2, 0.6, 0.1)}
STACK = [(MET2, VIA2, MET3), (MET3, VIA3, MET4)]


def plate(drawing, x0, y0, x1, y1, lowest=MET2, highest=MET4):
    """Metal plates from lowest up to highest over one rectangle, joined by via arrays."""
    metals = [MET2, MET3, MET4]
    levels = metals[metals.index(lowest):metals.index(highest) + 1]
    for metal in levels:
        drawing.box(metal, x0, y0, x1, y1)
    counts = {}
    for lower, via, upper in STACK:
        if lower in levels and upper in levels:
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

class Member:
    """One switch_arm of the core: a whole arm, or one member of a stack."""

    def __init__(self, name, nf, nets, control, lengths):
        self.name, self.nf, self.nets, self.control = name, nf, nets, control
        self.lengths = lengths
        self.mim = None
        self.body_mim = None

    @property
    def arm(self):
        return self.name[:2]


class Schematic:
    """The core's ports, its arms as stacks of members in order, and the bleed length."""

    def __init__(self, name, ports, arms, bleed):
        self.name, self.ports, self.arms, self.bleed = name, ports, arms, bleed

    @property
    def members(self):
        return [member for arm in self.arms.values() for member in arm]

    @property
    def variant(self):
        return self.name.removesuffix("_core")


def statements(text, cell):
    """Lines of one subcircuit, continuations joined, and its ports."""
    found = re.search(rf"(?ims)^\.subckt\s+{cell}\b(.*?)^\.ends\b", text)
    if not found:
        raise ValueError(f"no .subckt {cell}")
    lines = re.sub(r"\n\+", " ", found[0]).splitlines()
    ports = [word for word in lines[0].split()[2:] if "=" not in word]
    return ports, [line for line in lines[1:] if line.strip() and not line.lstrip().startswith("*")]


def schematic_sizes(root, core="jalousie_core"):
    """The core's members with their finger counts, drawn resistor lengths in um and the sizes of the MIM capacitors
    across them and on their bodies, read from its schematic."""
    arm_text = (root / "circuits/switch_arm.spice").read_text()
    header = re.search(r"(?ms)^\.subckt\s+switch_arm\b(.*?)^(?!\+)", arm_text)
    defaults = dict(re.findall(r"(\w+)=([\d.]+)", header[1]))
    ports, lines = statements((root / f"circuits/{core}.spice").read_text(), core)

    members, resistors, capacitors, bleed = {}, [], [], None
    for line in lines:
        words = line.split()
        name = words[0].lower()
        values = dict(re.findall(r"(\w+)=([\d.]+)", line))
        if "switch_arm" in words:
            values = defaults | values
            nf = int(values["nf"])
            drain, source, control = words[1:4]
            members[name[1:]] = Member(name[1:], nf, (drain, source), control,
                                       {key: float(values[f"{key}_l"]) / nf for key in ("rg", "rb")})
        elif "sky130_fd_pr__res_high_po_0p35" in words:
            if name == "xrbleed":
                bleed = float(values["l"])
            else:
                resistors.append((name, words[1:3], float(values["l"])))
        elif "sky130_fd_pr__cap_mim_m3_1" in words:
            capacitors.append((name, words[1:3], float(values["w"]), float(values["l"])))

    arms = {}
    for name in sorted(members):
        arms.setdefault(name[:2], []).append(members[name])
    lettered = all(re.fullmatch(r"m\d" if len(stack) == 1 else r"m\d[a-z]", member.name)
                   for stack in arms.values() for member in stack)
    if sorted(arms) != sorted(ROW) or bleed is None or not lettered:
        raise ValueError(f"the core schematic gives arms {sorted(members)} and {'a' if bleed else 'no'} bleed resistor")
    for arm, stack in arms.items():
        if len({member.control for member in stack}) != 1:
            raise ValueError(f"the members of {arm} have more than one gate line")
        for first, second in zip(stack, stack[1:]):
            if len(set(first.nets) & set(second.nets)) != 1:
                raise ValueError(f"{second.name} does not follow {first.name} in the stack")

    # Rw from a member's deep n-well, Rds and the MIM capacitor across its drain and source
    for name, nets, length in resistors:
        owners = [member for member in members.values() if f"dnw_{member.name}" in nets]
        key = "rw"
        if not owners:
            owners = [member for member in members.values() if set(nets) == set(member.nets)]
            key = "rds"
        if len(owners) != 1 or key in owners[0].lengths:
            raise ValueError(f"resistor {name} between {' and '.join(nets)} belongs to no one member")
        owners[0].lengths[key] = length
    # A body capacitor takes the body on its top plate, because its bottom plate loads the substrate.
    for name, nets, width, length in capacitors:
        between = " and ".join(nets)
        if any(net.startswith("body_") for net in nets):
            owners = [member for member in members.values()
                      if nets[0] == f"body_{member.name}" and nets[1] in member.nets]
            if len(owners) != 1 or owners[0].body_mim:
                raise ValueError(f"capacitor {name} between {between} joins no member's body, on its top plate, "
                                 "to one of that member's nodes")
            owners[0].body_mim = (width, length, nets[0], nets[1])
            continue
        owners = [member for member in members.values() if set(nets) == set(member.nets)]
        if len(owners) != 1 or owners[0].mim:
            raise ValueError(f"capacitor {name} between {between} lies across no one member")
        owners[0].mim = (width, length, nets[0], nets[1])
    return Schematic(core, ports, arms, bleed)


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
    drawing.box(NPC, x0 - NPC_PAST_POLY, y0 - NPC_PAST_POLY, x1 + NPC_PAST_POLY, y1 + NPC_PAST_POLY)


# One arm: device, body tap ring, n-well ring and deep n-well, its resistor bank

class Arm:
    def __init__(self, layout, name, nf, lengths, series=False):
        if set(lengths) - set(BANK_KEYS) or not {"rg", "rb"} <= set(lengths):
            raise ValueError(f"{name}: a bank holds Rg, Rb and at most Rw and Rds, not {sorted(lengths)}")
        self.name, self.nf = name, nf
        if series:
            self.split, self.li1, self.cut = SERIES_SPLIT, SERIES_LI1_STRIPE, STRIPE_CUT
        else:
            self.split, self.li1, self.cut = SPLIT, LI1_STRIPE, 0.0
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
            d.box(LI1, x + 0.24 - self.li1, 0.1, x + 0.24, 4.9)
            if i % 2 == 0:
                bottom, top = 0.15, FINGER_W - 0.15 - self.cut
            else:
                bottom, top = 0.15 + self.cut, FINGER_W - 0.15
            self.vias["mcon"] += d.cuts(MCON, x + 0.07, bottom + 0.1, x + 0.24, top - 0.1, 0.17, 0.19) / 2
            d.box(MET1, x + 0.025, bottom, x + 0.285, top)
            low, high = (0.25, 2.05) if i % 2 == 0 else (2.85, 4.65)
            self.vias["via1"] += d.cuts(VIA1, x + 0.08, low, x + 0.23, high, 0.15, 0.17) / 2
        # li1 alone from the end of the finger to the first mcon
        self.bare = self.cut + 0.25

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
        self.ring = (x0, y0, x1, y1)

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

    def body_corner(self, side):
        """Centre of the body ring's corner on the bank's side, at the top or the bottom."""
        x0, y0, x1, y1 = self.ring
        return self.body_x, (y1 - TAP_W / 2 if side == "top" else y0 + TAP_W / 2)

    def ring_contacts(self, x0, y0, x1, y1):
        d, inset = self.drawing, (TAP_W - 0.17) / 2
        d.cuts(LICON, x0 + TAP_W + 0.1, y0 + inset, x1 - TAP_W - 0.1, y0 + TAP_W - inset, 0.17, 0.34)
        d.cuts(LICON, x0 + TAP_W + 0.1, y1 - TAP_W + inset, x1 - TAP_W - 0.1, y1 - inset, 0.17, 0.34)
        d.cuts(LICON, x0 + inset, y0 + inset, x0 + TAP_W - inset, y1 - inset, 0.17, 0.34)
        d.cuts(LICON, x1 - TAP_W + inset, y0 + inset, x1 - inset, y1 - inset, 0.17, 0.34)

    def bank(self, lengths):
        """Rg, Rb and any Rw and Rds to the right of the arm, and the deep n-well's pin.
        Each first row lines up with its stub from the arm."""
        d = self.drawing
        x = self.outline[2] + 2.0
        keys = [key for key in BANK_KEYS if key in lengths]
        self.rows = {key: rows_for(lengths[key]) for key in keys}
        self.bodies = {key: segments(lengths[key], self.rows[key]) for key in keys}
        rows = {"rg": [self.gate_y + k * ROW_PITCH for k in range(self.rows["rg"])]}
        y = self.gate_y
        for key in keys[1:]:
            first = y - ROW_PITCH if key != "rds" else min(y - ROW_PITCH, self.split[0] + RDS_TOP)
            rows[key] = [first - k * ROW_PITCH for k in range(self.rows[key])]
            y = rows[key][-1]
        well_y = y - ROW_PITCH
        lowest = y if "rw" in rows else well_y
        if rows["rg"][-1] + RES_W / 2 + 0.46 > self.outline[3] or lowest - 0.46 < self.outline[1]:
            count = sum(len(rows_y) for rows_y in rows.values())
            raise ValueError(f"{self.name}: {count} resistor rows do not fit beside the arm")

        ends = {}
        for key in keys:
            ends[key] = resistor(d, x, rows[key], self.bodies[key])
        widest = 2 * HEAD + max(self.bodies.values())
        implants(d, x, y - RES_W / 2, x + widest, rows["rg"][-1] + RES_W / 2)

        # stubs from the arm to the first rows, met1 over the rings
        for key, start_x in (("rg", self.width - 0.56), ("rb", self.body_x), ("rw", self.well_x)):
            if key not in ends:
                continue
            (near_x, y), _ = ends[key]
            d.box(MET1, start_x - 0.2, y - 0.17, near_x + 0.3, y + 0.17)
            d.box(MCON, near_x - 0.085, y - 0.085, near_x + 0.085, y + 0.085)
            if key != "rg":
                d.box(MCON, start_x - 0.085, y - 0.085, start_x + 0.085, y + 0.085)
        self.stubs = {key: (ends[key][0][0] - 1.5, ends[key][0][1]) for key in ends if key != "rds"}

        # the deep n-well's pin: Rw's stub, or else a met1 pad on its tap ring, tied to VDD outside the core
        if "rw" in ends:
            self.well_pin = self.stubs.pop("rw")
        else:
            d.box(MET1, self.well_x - 0.2, well_y - 0.2, self.well_x + 0.2, well_y + 0.2)
            d.box(MCON, self.well_x - 0.085, well_y - 0.085, self.well_x + 0.085, well_y + 0.085)
            self.well_pin = (self.well_x, well_y)

        # far ends to the verticals that rise to the rails
        channel = x + widest + 1.0
        self.verticals = {}
        for index, key in enumerate(keys):
            column = channel + 0.5 + index * 1.2
            far_end(d, ends[key][1], column)
            self.verticals[key] = (column, ends[key][1][1])
        self.right = channel + 0.5 + (len(keys) - 1) * 1.2 + 1.0

        # Rds: near end down to the source plate on met2, far end up to the drain plate on met3
        if "rds" in ends:
            (near_x, y), _ = ends["rds"]
            d.box(MCON, near_x - 0.085, y - 0.085, near_x + 0.085, y + 0.085)
            d.box(MET1, near_x - 0.3, y - 0.17, near_x + 0.3, y + 0.17)
            d.box(VIA1, near_x - 0.075, y - 0.075, near_x + 0.075, y + 0.075)
            d.box(MET2, self.width - 0.4, y - 0.2, near_x + 0.3, y + 0.2)
            column, y = self.verticals.pop("rds")
            strap = self.split[1] + RDS_STRAP
            d.box(MET2, column - 0.25, y - 0.3, column + 0.25, strap + 0.3)
            d.box(VIA2, column - 0.1, strap - 0.1, column + 0.1, strap + 0.1)
            d.box(MET3, self.width - 0.4, strap - 0.3, column + 0.3, strap + 0.3)
        self.columns = [channel + 0.5 + index * 1.2 for index in range(len(keys))]


class Floor:
    """Heights of the rails and the top edge, above the tallest plate."""

    def __init__(self, top_end, bottom_end, supply):
        self.vss = (top_end + RAIL_GAP, top_end + RAIL_GAP + RAIL_H)
        self.vdd = (self.vss[1] + VDD_GAP, self.vss[1] + VDD_GAP + VDD_H) if supply else None
        self.top = (self.vdd or self.vss)[1] + TOP_GAP
        self.bottom = bottom_end


def to_rail(top, x, y, rail):
    """A met2 vertical from y up to a met1 rail, dropping onto it."""
    top.box(MET2, x - 0.25, y - 0.3, x + 0.25, rail[1])
    top.cuts(VIA1, x - 0.17, rail[0] + 0.1, x + 0.17, rail[1] - 0.1, 0.15, 0.17)


# Members in the row

class Placed:
    """A member in the row: its nodes on the left and right, the side of each, and its bank's side."""

    def __init__(self, member, left, right, left_side):
        self.member, self.name = member, member.name
        self.left, self.right = left, right
        other = "bottom" if left_side == "top" else "top"
        self.side = {left: left_side, right: other}
        self.node = {left_side: left, other: right}
        # The bank sits on the side whose node is joined at the bottom, where no
        # top bus passes over its verticals.
        self.mirrored = left_side == "bottom"


def stack_ends(stack):
    """The two outer nodes of a stack, first member's first."""
    if len(stack) == 1:
        return list(stack[0].nets)
    return [(set(stack[0].nets) - set(stack[1].nets)).pop(), (set(stack[-1].nets) - set(stack[-2].nets)).pop()]


def row(schematic):
    """Every member left to right, each stack walked from the node it shares with its neighbour."""
    chains = []
    for index, arm in enumerate(ROW):
        stack = schematic.arms[arm]
        ends = stack_ends(stack)
        neighbour = {net for member in schematic.arms[ROW[index - 1 if index else 1]] for net in member.nets}
        shared = [node for node in ends if node in neighbour]
        if len(shared) != 1:
            raise ValueError(f"{arm} shares {len(shared)} end nodes with its neighbour in the row")
        start = shared[0] if index else next(node for node in ends if node != shared[0])
        if ends.index(start) == 1:
            stack = stack[::-1]
        node = start
        for member in stack:
            other = member.nets[1] if member.nets[0] == node else member.nets[0]
            chains.append((member, node, other))
            node = other

    # the first member's left side, such that TX lies on top
    tx = next(index for index, (_, left, right) in enumerate(chains) if "tx" in (left, right))
    first = "top" if (chains[tx][1] == "tx") == (tx % 2 == 0) else "bottom"
    flipped = {"top": "bottom", "bottom": "top"}
    return [Placed(member, left, right, first if index % 2 == 0 else flipped[first])
            for index, (member, left, right) in enumerate(chains)]


class Column:
    """A member's plates: their span, the via counts over each half of the device, the outer end and
    highest metal of each side, and the inner edge of each half at its member's split."""

    def __init__(self, x0, x1, split=SPLIT):
        self.x0, self.x1 = x0, x1
        self.inner = {"bottom": split[0], "top": split[1]}
        self.counts = {}
        self.ends = {"top": Y_TOP_BUS[1], "bottom": Y_BOTTOM_BUS[0]}
        self.highest = {"top": MET4, "bottom": MET4}


def mim_plates(top, arm, column, side, left, width, length):
    """A capm of width by length beyond the arm on one side, starting at x = left, with its met3 bottom plate
    grown 1 um around it past the bus band and via3 up to a met4 top plate. The plate on that side stops at met3."""
    if side == "top":
        bottom = snap(arm.outline[3] + MIM_GAP)
        capm = (left, bottom, left + width, bottom + length)
        extension = (left - MIM_MARGIN, Y_TOP_BUS[1], left + width + MIM_MARGIN, capm[3] + MIM_MARGIN)
    else:
        upper_edge = snap(arm.outline[1] - MIM_GAP)
        capm = (left, upper_edge - length, left + width, upper_edge)
        extension = (left - MIM_MARGIN, capm[1] - MIM_MARGIN, left + width + MIM_MARGIN, Y_BOTTOM_BUS[0])

    # met3 beyond the bus band, as far as the capacitor needs
    if extension[3] > extension[1]:
        top.box(MET3, *extension)
        if side == "top":
            column.ends[side] = max(column.ends[side], extension[3])
        else:
            column.ends[side] = min(column.ends[side], extension[1])
    top.box(CAPM, *capm)
    size, space, _ = VIA_RULES[VIA3]
    inset = MIM_VIA_INSET
    top.cuts(VIA3, capm[0] + inset, capm[1] + inset, capm[2] - inset, capm[3] - inset, size, space)
    top.box(MET4, *capm)
    column.highest[side] = MET3
    return capm


def capacitor(top, placed, arm, column):
    """A member's MIM capacitor beyond the plate of its bottom-plate node, which stops at met3 on that side.
    A narrow met4 strap brings the other node over to the capacitor, so that little met4 faces the
    bottom plate's met3."""
    width, length, upper, lower = placed.member.mim
    side, other = placed.side[lower], placed.side[upper]
    if other == side:
        raise ValueError(f"capacitor across {placed.name} does not join its two nodes")
    if width + 2 * MIM_MARGIN > column.x1 - column.x0:
        raise ValueError(f"a {width} um MIM capacitor does not fit over {placed.name}")
    left = snap((column.x0 + column.x1 - width) / 2)
    axis = left + width / 2
    capm = mim_plates(top, arm, column, side, left, width, length)
    strap = (column.inner["bottom"] - 0.5, capm[1]) if side == "top" else (capm[3], column.inner["top"] + 0.5)

    # Under a body capacitor the other node's plate has no met4 either. The strap then crosses its whole half
    # and drops onto its met3 through via3 on the grid of that half's via2, so each via3 stacks exactly on a
    # via2 as it does in a plate.
    if column.highest[other] == MET3:
        half = (arm.outline[1], column.inner["bottom"]) if other == "bottom" else (column.inner["top"], arm.outline[3])
        strap = (half[0], capm[1]) if side == "top" else (capm[3], half[1])
        size, space, inset = VIA_RULES[VIA3]
        window = (axis - MIM_STRAP / 2 + inset, half[0] + inset, axis + MIM_STRAP / 2 - inset, half[1] - inset)
        top.cuts(VIA3, column.x0 + inset, half[0] + inset, column.x1 - inset, half[1] - inset, size, space, window)
    top.box(MET4, axis - MIM_STRAP / 2, strap[0], axis + MIM_STRAP / 2, strap[1])


def body_capacitor(top, placed, arm, column, corner):
    """A member's body capacitor beyond the plate of its node, at the bank's end of the column. The body
    rises from the tap ring's corner on that side, outside the plates, and a narrow met4 strap brings it
    over the node's own plate to the capacitor, so the body faces little but that node."""
    width, length, _, node = placed.member.body_mim
    side = placed.side[node]
    if width + 2 * MIM_MARGIN > column.x1 - column.x0:
        raise ValueError(f"a {width} um MIM capacitor does not fit over {placed.name}")
    across = placed.member.mim
    if across and placed.side[across[3]] == side and column.x1 - column.x0 < 2 * width + across[0] + 6 * MIM_MARGIN:
        raise ValueError(f"the body capacitor of {placed.name} does not fit beside the one across it")
    if placed.mirrored:
        left = snap(column.x0 + MIM_MARGIN)
        strap_x = (left, left + BODY_STRAP)
    else:
        left = snap(column.x1 - MIM_MARGIN - width)
        strap_x = (left + width - BODY_STRAP, left + width)
    capm = mim_plates(top, arm, column, side, left, width, length)

    # li1 to met4 on the ring's corner, then along the plate and out to the capacitor
    x, y = corner
    via_stack(top, x, y)
    top.box(VIA3, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    top.box(MET4, min(x - 0.3, strap_x[0]), y - BODY_STRAP / 2, max(x + 0.3, strap_x[1]), y + BODY_STRAP / 2)
    if side == "top":
        top.box(MET4, strap_x[0], y - BODY_STRAP / 2, strap_x[1], capm[1])
    else:
        top.box(MET4, strap_x[0], capm[3], strap_x[1], y + BODY_STRAP / 2)


def draw(schematic):
    """The whole core: the layout, the placed members, their arms and plates, and the antenna pin's x."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = Drawing(layout, schematic.name)
    arms = {member.name: Arm(layout, member.name, member.nf, member.lengths, member.arm in SERIES)
            for member in schematic.members}
    members = row(schematic)

    # Placement left to right: two banks face each other across a wider gap
    gap = DNW_SPACE - 2 * (NWELL_W - DNW_IN) + 0.5
    origin, extent = {}, {}
    cursor = 0.0
    for index, placed in enumerate(members):
        arm = arms[placed.name]
        left, right = (-arm.right, -arm.outline[0]) if placed.mirrored else (arm.outline[0], arm.right)
        if index:
            banks = not members[index - 1].mirrored or placed.mirrored
            cursor += BANK_GAP if banks else gap
        origin[placed.name] = snap(cursor - left)
        cursor = origin[placed.name] + right
        extent[placed.name] = (origin[placed.name] + left, cursor)
    mirrored = {placed.name: placed.mirrored for placed in members}

    def place(name, x, y):
        return (origin[name] - x, y) if mirrored[name] else (origin[name] + x, y)

    for name, arm in arms.items():
        transform = db.Trans(db.Trans.M90, nm(origin[name]), 0) if mirrored[name] else db.Trans(nm(origin[name]), 0)
        top.cell.insert(db.CellInstArray(arm.drawing.cell.cell_index(), transform))

    # Plates over each device, up and down to the buses
    columns = {}
    for placed in members:
        arm = arms[placed.name]
        x0, x1 = sorted(place(placed.name, x, 0)[0] for x in arm.plate_x)
        column = Column(x0, x1, arm.split)
        if placed.member.body_mim:
            side = placed.side[placed.member.body_mim[3]]
            body_capacitor(top, placed, arm, column, place(placed.name, *arm.body_corner(side)))
        if placed.member.mim:
            capacitor(top, placed, arm, column)
        low, high = column.inner["bottom"], column.inner["top"]
        column.counts["top"] = plate(top, x0, high, x1, arm.outline[3], MET2, column.highest["top"])
        plate(top, x0, arm.outline[3], x1, Y_TOP_BUS[1], MET3, column.highest["top"])
        column.counts["bottom"] = plate(top, x0, arm.outline[1], x1, low, MET2, column.highest["bottom"])
        plate(top, x0, Y_BOTTOM_BUS[0], x1, arm.outline[1], MET3, column.highest["bottom"])
        columns[placed.name] = column
    floor = Floor(max(column.ends["top"] for column in columns.values()),
                  min(column.ends["bottom"] for column in columns.values()),
                  any("rw" in member.lengths for member in schematic.members))

    # RF buses on met3 and met4
    # Each bus fills the gap between two members' plates, so no via array is drawn twice.
    labels = []
    for left, right in zip(members, members[1:]):
        node = left.right
        y0, y1 = Y_TOP_BUS if left.side[node] == "top" else Y_BOTTOM_BUS
        x0, x1 = columns[left.name].x1, columns[right.name].x0
        plate(top, x0, y0, x1, y1, MET3)
        if node not in schematic.ports:
            labels.append((MET3, node, (x0 + x1) / 2, (y0 + y1) / 2))

    # Antenna bleed resistor under the antenna bus, returned to the VSS rail
    near, far = next((left, right) for left, right in zip(members, members[1:]) if left.right == "ant")
    bleed_x = snap((extent[near.name][1] + extent[far.name][0]) / 2)
    bleed_rows = rows_for(schematic.bleed)
    bleed_body = segments(schematic.bleed, bleed_rows)
    span = snap(2 * HEAD + bleed_body)
    rows_y = [Y_BOTTOM_BUS[0] + 1.0 + k * ROW_PITCH for k in range(bleed_rows)]
    bleed_near, bleed_far = resistor(top, bleed_x - span / 2, rows_y, bleed_body)
    implants(top, bleed_x - span / 2, rows_y[0] - RES_W / 2, bleed_x + span / 2, rows_y[-1] + RES_W / 2)
    via_stack(top, *bleed_near)
    verticals = [place(name, x, 0)[0] for name, arm in arms.items() for x in arm.columns]
    bleed_column = bleed_x + span / 2 + 1.0
    while any(abs(bleed_column - x) < 1.0 for x in verticals):
        bleed_column = snap(bleed_column + 0.2)
    far_end(top, bleed_far, bleed_column)
    to_rail(top, bleed_column, bleed_far[1], floor.vss)

    # VSS rail on met1 over the only substrate tap, and the VDD rail above it for the Rw
    left = min(x for x, _ in extent.values()) - 1.0
    right = max(x for _, x in extent.values()) + 1.0
    rail = floor.vss
    top.box(TAP, left + 0.3, rail[0] + 0.2, right - 0.3, rail[1] - 0.2)
    top.box(PSDM, left + 0.175, rail[0] + 0.075, right - 0.175, rail[1] - 0.075)
    top.box(LI1, left + 0.3, rail[0] + 0.2, right - 0.3, rail[1] - 0.2)
    middle = sum(rail) / 2
    top.cuts(LICON, left + 0.45, middle - 0.085, right - 0.45, middle + 0.085, 0.17, 0.34)
    top.cuts(MCON, left + 0.45, middle - 0.085, right - 0.45, middle + 0.085, 0.17, 0.4)
    top.box(MET1, left, rail[0], right, rail[1])
    if floor.vdd:
        top.box(MET1, left, floor.vdd[0], right, floor.vdd[1])
        labels.append((MET1, "vdd", left + 0.5, sum(floor.vdd) / 2))

    # Verticals from each bank: Rg to its gate line, Rb to VSS and Rw to VDD
    gate_columns = {}
    for placed in members:
        name, arm = placed.name, arms[placed.name]
        for key, (column, y) in arm.verticals.items():
            x, _ = place(name, column, y)
            if key == "rb":
                to_rail(top, x, y, floor.vss)
            elif key == "rw":
                to_rail(top, x, y, floor.vdd)
            else:
                top.box(MET2, x - 0.25, y - 0.3, x + 0.25, floor.vss[0] - 0.6)
                top.cuts(VIA2, x - 0.25, floor.vss[0] - 1.1, x + 0.25, floor.vss[0] - 0.6, 0.2, 0.2)
                top.box(MET3, x - 0.3, floor.vss[0] - 1.2, x + 0.3, floor.top)
                gate_columns.setdefault(placed.member.control, []).append(x)

        # stubs named for probes, and the deep n-well's pin
        for key, port in (("rg", f"x{name}/gate"), ("rb", f"body_{name}")):
            labels.append((MET1, port, *place(name, *arm.stubs[key])))
        labels.append((MET1, f"dnw_{name}", *place(name, *arm.well_pin)))

    # A stack's gate line joins its members' Rg along the top edge
    for control, xs in gate_columns.items():
        if len(xs) > 1:
            top.box(MET3, min(xs) - 0.3, floor.top - 0.6, max(xs) + 0.3, floor.top)
        labels.append((MET3, control, xs[0] if len(xs) == 1 else (min(xs) + max(xs)) / 2, floor.top - 0.3))

    # Ports: TX and RX over their series arm, the returns over their member, ANT in the middle
    for node in ("tx", "rx", "tx_return", "rx_return"):
        placed = port_member(members, node)
        column, side = columns[placed.name], placed.side[node]
        band = Y_TOP_BUS if side == "top" else Y_BOTTOM_BUS
        labels.append((column.highest[side], node, (column.x0 + column.x1) / 2, sum(band) / 2))
    labels.append((MET4, "ant", bleed_x, Y_BOTTOM_BUS[1] - 0.5))
    labels.append((MET1, "vss", left + 0.5, sum(floor.vss) / 2))
    for layer, text, x, y in labels:
        top.label(layer, text, x, y)
    top.box(BOUNDARY, left, floor.bottom, right, floor.top)

    return layout, members, arms, columns, bleed_x


def port_member(members, node):
    """The member that holds an RF port: a series arm's for TX and RX, the only one for a return."""
    holders = [placed for placed in members if node in (placed.left, placed.right)]
    holders.sort(key=lambda placed: placed.member.arm not in SERIES)
    if not holders:
        raise ValueError(f"no member holds {node}")
    return holders[0]


# Path resistances

def parallel(*sheets):
    return 1 / sum(1 / sheet for sheet in sheets)


def path_resistances(members, arms, columns, ant_pin):
    """Resistance from each RF pin to its arm, from the drawn squares and cuts.
    Current enters a plate along its length, so a plate counts a third of its end-to-end squares,
    and the met1 stripes carry it half a finger, also spread, so a sixth of a finger. Between the end
    of a finger and its first mcon li1 carries it alone, a third of that bare stripe's resistance
    weighted by the square of the share of the finger's current that it carries."""
    upper = parallel(SHEET[MET3], SHEET[MET4])

    def arm_side(placed, node):
        arm, column = arms[placed.name], columns[placed.name]
        side = placed.side[node]
        counts = column.counts[side]
        height = arm.outline[3] - column.inner["top"] if side == "top" else column.inner["bottom"] - arm.outline[1]
        stripes = arm.nf // 2 if side == "top" else arm.nf // 2 + 1
        metals = [MET2, MET3, MET4][:[MET2, MET3, MET4].index(column.highest[side]) + 1]
        resistance = parallel(*(SHEET[metal] for metal in metals)) * (column.x1 - column.x0) / height / 3
        resistance += sum(CUT[name] / counts[via] for name, via in (("via2", VIA2), ("via3", VIA3)) if via in counts)
        resistance += CUT["via1"] / arm.vias["via1"] + CUT["mcon"] / arm.vias["mcon"] + CUT["licon"] / arm.vias["licon"]
        resistance += SHEET[MET1] * (FINGER_W / 2 / 0.26) / 6 / stripes
        resistance += SHEET[LI1] / arm.li1 * arm.bare ** 3 / (3 * FINGER_W ** 2) / stripes
        return resistance

    # The antenna pin sits between the series arms, so its path adds the bus to the farther one.
    bus = Y_BOTTOM_BUS[1] - Y_BOTTOM_BUS[0]
    ant = max(arm_side(placed, "ant") + upper * min(abs(ant_pin - columns[placed.name].x0),
                                                    abs(ant_pin - columns[placed.name].x1)) / bus
              for placed in members if "ant" in (placed.left, placed.right))

    # The other pins sit over their member's plate.
    resistance = {node: arm_side(port_member(members, node), node) for node in ("tx", "rx", "tx_return", "rx_return")}
    return {"tx": resistance["tx"], "ant": ant, "rx": resistance["rx"],
            "tx_return": resistance["tx_return"], "rx_return": resistance["rx_return"]}


def write_wiring(path, resistance, variant):
    suffix = variant.removeprefix("jalousie")
    lines = [f"* {variant} core wiring, written by layout/jalousie_core.py from the drawn core. Do not edit.",
             "* Resistance of each RF path from its pin to its arm. Magic extracts capacitance only.",
             "",
             f".subckt core_wiring{suffix} tx tx_pin ant ant_pin rx rx_pin tx_return_pin rx_return_pin vss",
             f"RTX tx tx_pin {resistance['tx']:.4f}",
             f"RANT ant ant_pin {resistance['ant']:.4f}",
             f"RRX rx rx_pin {resistance['rx']:.4f}",
             f"RTXRETURN tx_return_pin vss {resistance['tx_return']:.4f}",
             f"RRXRETURN rx_return_pin vss {resistance['rx_return']:.4f}",
             f".ends core_wiring{suffix}", ""]
    Path(path).write_text("\n".join(lines))


# Well diodes

def box_area(box):
    x0, y0, x1, y1 = box
    return (x1 - x0) * (y1 - y0), 2 * ((x1 - x0) + (y1 - y0))


def well_order(schematic):
    """Members in the order of the core's body ports."""
    names = [port[len("body_"):] for port in schematic.ports if port.startswith("body_")]
    if sorted(names) != sorted(member.name for member in schematic.members):
        raise ValueError(f"the core's body ports {names} are not its members")
    return names


def write_wells(path, schematic, arms):
    suffix = schematic.variant.removeprefix("jalousie")
    names = well_order(schematic)
    ports = " ".join(f"body_{name} dnw_{name}" for name in names)
    lines = [f"* {schematic.variant} wells, written by layout/jalousie_core.py from the drawn wells. Do not edit.",
             "* The kit's p-well to deep n-well and deep n-well to substrate junctions of each arm.",
             "* The benches' netlist of the core takes their area junction out of Magic's capacitors on the same pairs.",
             "* Areas in um2, perimeters in um.",
             "",
             f".subckt wells{suffix} {ports} vss"]
    for index, name in enumerate(names, 1):
        arm = arms[name]
        hole_area, hole_perimeter = box_area(arm.hole)
        well_area, well_perimeter = box_area(arm.outline)
        lines += ["", f"* {name.upper()}, {arm.nf} fingers",
                  f"DPW{index} body_{name} dnw_{name} jalousie_pw2dn area={hole_area:.1f} pj={hole_perimeter:.1f}",
                  f"DDN{index} vss dnw_{name} jalousie_ps2dn area={well_area:.1f} pj={well_perimeter:.1f}"]
    lines += [f".ends wells{suffix}", ""]
    Path(path).write_text("\n".join(lines))


def main(argv=None, root=ROOT):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--core", default="jalousie_core", help="the core's cell, drawn from circuits/CORE.spice "
                                                                 "(default: %(default)s)")
    parser.add_argument("--gds", required=True)
    parser.add_argument("--wiring", required=True)
    parser.add_argument("--wells", required=True)
    args = parser.parse_args(argv)
    try:
        schematic = schematic_sizes(root, args.core)
        layout, members, arms, columns, ant_pin = draw(schematic)
    except (OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    for path in (args.gds, args.wiring, args.wells):
        Path(path).parent.mkdir(parents=True, exist_ok=True)
    layout.write(args.gds)
    resistance = path_resistances(members, arms, columns, ant_pin)
    write_wiring(args.wiring, resistance, schematic.variant)
    write_wells(args.wells, schematic, arms)
    for name, value in resistance.items():
        print(f"{name}: {value:.3f} ohm")
    return 0


if __name__ == "__main__":
    sys.exit(main())
