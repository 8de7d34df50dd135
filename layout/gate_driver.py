#!/usr/bin/env python3
"""Draw jalousie's gate driver in sky130 with klayout.db, from its schematic."""

import argparse
import re
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
from jalousie_core import (  # noqa: E402
    BOUNDARY, DIFF, LABEL, LI1, LICON, MCON, MET1, MET2, MET3, NPC, NSDM, NWELL, POLY, PSDM, TAP, VIA1, VIA2,
    Drawing, snap, statements)

ROOT = Path(__file__).resolve().parent.parent
DRIVER = "gate_driver"
MODELS = {"sky130_fd_pr__pfet_01v8": "p", "sky130_fd_pr__nfet_01v8": "n"}

# Fingers on a 0.46 um pitch with 0.31 um source and drain stripes
PITCH, SD = 0.46, 0.31

# Stage columns, um from the stage's left edge: the gate contact, then the diffusion
GATE_X, DIFF_X, STAGE_END = 0.4, 0.85, 0.35

# Heights, um. The VSS rail is the bottom edge. The n and p diffusions face each
# other across the gap that holds the poly strap and the drain bar.
RAIL_H, TAP_H = 0.6, 0.3
NDIFF_FROM_RAIL = 0.9
STRAP = (0.11, 0.44)  # poly strap above the n diffusion
PDIFF_GAP = 0.65
NWELL_IN = 0.2
NTAP_GAP = 0.3

# Routing channel above the VDD rail: met3 tracks, met2 verticals
CHANNEL_GAP, TRACK_W, TRACK_PITCH, TOP_GAP = 0.45, 0.4, 0.8, 0.6
GATE_W, PIN_W = 0.3, 0.5


class Stage:
    """One inverter: a pfet and an nfet on the same gate and drain, with m fingers each."""

    def __init__(self, name, net_in, net_out, wp, wn, length, fingers):
        self.name, self.net_in, self.net_out = name, net_in, net_out
        self.wp, self.wn, self.length, self.fingers = wp, wn, length, fingers

    @property
    def width(self):
        return DIFF_X + self.fingers * PITCH + SD + STAGE_END


class Schematic:
    """The drawn cell's name and ports, and the driver's stages in schematic order with their nets named as
    the cell's ports name them."""

    def __init__(self, name, ports, stages, supplies):
        self.name, self.ports, self.stages, self.supplies = name, ports, stages, supplies


def parameters(words):
    return {key.lower(): value for key, value in (word.split("=", 1) for word in words if "=" in word)}


def value_of(text, params):
    """A number, or a {name} of the driver's parameters."""
    found = re.fullmatch(r"\{\s*(\w+)\s*\}", text)
    if found:
        if found[1].lower() not in params:
            raise ValueError(f"{DRIVER} has no parameter {found[1]}")
        text = params[found[1].lower()]
    try:
        return float(text)
    except ValueError:
        raise ValueError(f"'{text}' is not a number") from None


def elements(text, cell):
    """Ports and element lines of one subcircuit."""
    ports, lines = statements(text, cell)
    return ports, [line for line in lines if not line.lstrip().startswith(".")]


def placement(root, cell):
    """The driver's parameters and its port nets in the cell: its own defaults, or those of the one
    instance that a wrapper cell places."""
    text = (root / f"circuits/{DRIVER}.spice").read_text()
    header = re.search(rf"(?im)^\.subckt\s+{DRIVER}\b.*(?:\n\+.*)*", text)
    if not header:
        raise ValueError(f"no .subckt {DRIVER}")
    inner, _ = elements(text, DRIVER)
    params = parameters(header[0].replace("\n+", " ").split())
    if cell == DRIVER:
        return inner, params, dict(zip(inner, inner))

    ports, lines = elements((root / f"circuits/{cell}.spice").read_text(), cell)
    placed = [line.split() for line in lines if line.lower().startswith("x")]
    if len(placed) != 1 or DRIVER not in [word.lower() for word in placed[0]] or len(lines) != 1:
        raise ValueError(f"{cell} must place one {DRIVER} and nothing else")
    words = placed[0]
    index = [word.lower() for word in words].index(DRIVER)
    nets = words[1:index]
    if len(nets) != len(inner) or set(nets) != set(ports):
        raise ValueError(f"{cell} joins {' '.join(nets)} to the ports of {DRIVER}, not its own ports")
    unknown = set(parameters(words[index + 1:])) - set(params)
    if unknown:
        raise ValueError(f"{cell} sets {', '.join(sorted(unknown))}, which {DRIVER} does not take")
    return ports, params | parameters(words[index + 1:]), dict(zip(inner, nets))


def schematic_stages(root, cell=DRIVER):
    """The cell's stages, read from the driver's schematic."""
    ports, params, outer = placement(root, cell)
    _, lines = elements((root / f"circuits/{DRIVER}.spice").read_text(), DRIVER)

    def net(name):
        return outer.get(name, name)

    devices = {}
    for line in lines:
        words = line.split()
        model = next((word for word in words if word.lower() in MODELS), None)
        if model is None:
            raise ValueError(f"'{line}' is no pfet_01v8 or nfet_01v8")
        drain, gate, source, body = (net(word) for word in words[1:5])
        values = parameters(words[5:])
        kind = MODELS[model.lower()]
        supply = net("vdd" if kind == "p" else "vss")
        if source != supply or body != supply:
            raise ValueError(f"{words[0]} has source {source} and body {body}, not both on {supply}")
        size = {key: value_of(values.get(key, "1"), params) for key in ("w", "l", "m")}
        if size["m"] < 1 or size["m"] != int(size["m"]):
            raise ValueError(f"{words[0]} has m = {size['m']:g}")
        devices.setdefault((gate, drain), {}).setdefault(kind, []).append((words[0], size))

    stages = []
    for (gate, drain), pair in devices.items():
        if sorted(pair) != ["n", "p"] or len(pair["n"]) != 1 or len(pair["p"]) != 1:
            names = " ".join(name for found in pair.values() for name, _ in found)
            raise ValueError(f"{names} on gate {gate} and drain {drain} are not one pfet and one nfet")
        (pname, p), (nname, n) = pair["p"][0], pair["n"][0]
        if p["l"] != n["l"] or p["m"] != n["m"]:
            raise ValueError(f"{pname} and {nname} differ in l or m")
        stages.append(Stage(f"{pname}/{nname}", gate, drain, p["w"], n["w"], p["l"], int(p["m"])))
    return Schematic(cell, ports, stages, (net("vdd"), net("vss")))


class Floor:
    """Heights of every band, from the widest devices."""

    def __init__(self, stages):
        wn = max(stage.wn for stage in stages)
        wp = max(stage.wp for stage in stages)
        self.vss = (0.0, RAIL_H)
        self.ndiff_top = snap(NDIFF_FROM_RAIL + wn)
        self.ndiff_bottom = self.ndiff_top - wn
        self.strap = (self.ndiff_top + STRAP[0], self.ndiff_top + STRAP[1])
        self.contact_y = snap(sum(self.strap) / 2)
        self.pdiff_bottom = snap(self.ndiff_top + PDIFF_GAP)
        self.pdiff_top = self.pdiff_bottom + wp
        ntap = snap(self.pdiff_bottom + wp + NTAP_GAP)
        self.ntap = (ntap, ntap + TAP_H)
        middle = sum(self.ntap) / 2
        self.vdd = (middle - RAIL_H / 2, middle + RAIL_H / 2)
        self.nwell = (self.pdiff_bottom - NWELL_IN, self.ntap[1] + NWELL_IN + 0.05)
        self.channel = snap(self.nwell[1] + CHANNEL_GAP)


def inverter(drawing, stage, x0, floor):
    """One stage at x0. Returns the x of its gate contact and of its output."""
    d = drawing
    left = x0 + DIFF_X
    right = left + stage.fingers * PITCH + SD
    nbottom, ntop = floor.ndiff_top - stage.wn, floor.ndiff_top
    pbottom, ptop = floor.pdiff_bottom, floor.pdiff_bottom + stage.wp
    d.box(DIFF, left, nbottom, right, ntop)
    d.box(DIFF, left, pbottom, right, ptop)

    # fingers, joined by a strap in the gap and contacted left of the diffusion
    for i in range(stage.fingers):
        x = left + SD + i * PITCH
        d.box(POLY, x, nbottom - 0.13, x + stage.length, ptop + 0.13)
    gate_x = x0 + GATE_X
    y = floor.contact_y
    d.box(POLY, gate_x - 0.165, floor.strap[0], left + SD + (stage.fingers - 1) * PITCH + stage.length, floor.strap[1])
    d.box(LICON, gate_x - 0.085, y - 0.085, gate_x + 0.085, y + 0.085)
    d.box(NPC, gate_x - 0.185, y - 0.185, gate_x + 0.185, y + 0.185)
    d.box(LI1, gate_x - 0.25, y - 0.125, gate_x + 0.25, y + 0.125)
    d.box(MCON, gate_x - 0.085, y - 0.085, gate_x + 0.085, y + 0.085)
    d.box(MET1, gate_x - 0.3, y - 0.2, gate_x + 0.3, y + 0.2)
    d.box(VIA1, gate_x - 0.075, y - 0.075, gate_x + 0.075, y + 0.075)

    # Stripes: the even ones are sources and run to the rails on li1, the odd
    # ones are drains and cross the gap, where met1 joins them.
    drains = []
    for i in range(stage.fingers + 1):
        x = left + i * PITCH
        for y0, y1 in ((nbottom, ntop), (pbottom, ptop)):
            d.cuts(LICON, x + 0.07, y0 + 0.1, x + 0.24, y1 - 0.1, 0.17, 0.17)
        if i % 2:
            d.box(LI1, x - 0.01, nbottom, x + 0.24, ptop)
            d.box(MCON, x + 0.07, y - 0.085, x + 0.24, y + 0.085)
            drains.append(x)
        else:
            d.box(LI1, x - 0.01, floor.vss[0] + 0.12, x + 0.24, ntop)
            d.box(LI1, x - 0.01, pbottom, x + 0.24, floor.ntap[1] + 0.03)
    d.box(MET1, drains[0] + 0.025, y - 0.175, drains[-1] + 0.285, y + 0.175)
    output_x = drains[len(drains) // 2] + 0.155
    d.box(VIA1, output_x - 0.075, y - 0.075, output_x + 0.075, y + 0.075)
    return gate_x, output_x


def rail(drawing, x0, x1, rail_y, tap_y, implant):
    """A met1 rail over a tap strip, contacted along its length."""
    d = drawing
    d.box(TAP, x0 + 0.3, tap_y[0], x1 - 0.3, tap_y[1])
    d.box(implant, x0 + 0.175, tap_y[0] - 0.125, x1 - 0.175, tap_y[1] + 0.125)
    d.box(LI1, x0 + 0.3, tap_y[0] - 0.03, x1 - 0.3, tap_y[1] + 0.03)
    middle = sum(tap_y) / 2
    d.cuts(LICON, x0 + 0.45, middle - 0.085, x1 - 0.45, middle + 0.085, 0.17, 0.34)
    d.cuts(MCON, x0 + 0.45, middle - 0.085, x1 - 0.45, middle + 0.085, 0.17, 0.4)
    d.box(MET1, x0, rail_y[0], x1, rail_y[1])


def tracks(spans):
    """Rows for the met3 tracks, each net on the lowest row where it clears the others."""
    rows, ends = {}, []
    for net, (x0, x1) in sorted(spans.items(), key=lambda item: (item[1][0], item[0])):
        row = next((index for index, end in enumerate(ends) if end + TRACK_PITCH <= x0), len(ends))
        if row == len(ends):
            ends.append(x1)
        ends[row] = x1
        rows[net] = row
    return rows


def draw(schematic):
    """The driver's layout, and {port: (layer, x, y, width)} of its pins."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = Drawing(layout, schematic.name)
    floor = Floor(schematic.stages)

    # stages left to right in schematic order
    verticals = {}  # net: [(x, lowest y, "gate" or "output")]
    x = 0.5
    for stage in schematic.stages:
        gate_x, output_x = inverter(top, stage, x, floor)
        verticals.setdefault(stage.net_in, []).append((gate_x, floor.contact_y - 0.2, "gate"))
        verticals.setdefault(stage.net_out, []).append((output_x, floor.contact_y - 0.2, "output"))
        x += stage.width
    right = snap(x + 0.5)

    # wells, implants and the rails
    top.box(NSDM, 0.175, floor.ndiff_bottom - 0.125, right - 0.175, floor.ndiff_top + 0.125)
    top.box(PSDM, 0.175, floor.pdiff_bottom - 0.125, right - 0.175, floor.pdiff_top + 0.125)
    top.box(NWELL, 0.0, floor.nwell[0], right, floor.nwell[1])
    vdd, vss = schematic.supplies
    rail(top, 0.0, right, floor.vss, (0.15, 0.15 + TAP_H), PSDM)
    rail(top, 0.0, right, floor.vdd, floor.ntap, NSDM)

    inputs = {stage.net_in for stage in schematic.stages}
    outputs = {stage.net_out for stage in schematic.stages}
    missing = [net for net in inputs - outputs if net not in schematic.ports]
    if missing:
        raise ValueError(f"gates on {', '.join(sorted(missing))} are driven by no stage and no port")

    # Tracks for every net that joins more than one vertical
    shared = {net: (min(x for x, _, _ in found), max(x for x, _, _ in found))
              for net, found in verticals.items() if len(found) > 1}
    rows = tracks(shared)
    track_y = {net: floor.channel + row * TRACK_PITCH for net, row in rows.items()}
    height = snap(floor.channel + (max(rows.values(), default=-1) + 1) * TRACK_PITCH + TOP_GAP)

    pins = {}
    for net, found in verticals.items():
        port = net in schematic.ports
        # an input port leaves at the top edge, an output port at the bottom
        width = PIN_W if port else GATE_W
        for index, (vx, low, kind) in enumerate(found):
            high = track_y[net] + TRACK_W if net in track_y else low + 0.4
            if kind == "output" and port and net in outputs:
                low = floor.vss[0]
                pins[net] = (MET2, vx, low + PIN_W / 2, width)
            if kind == "gate" and port and net not in outputs and index == 0:
                high = height
                pins[net] = (MET2, vx, high - PIN_W / 2, width)
            top.box(MET2, vx - width / 2, low, vx + width / 2, high)
            if net in track_y:
                y = track_y[net] + TRACK_W / 2
                top.box(VIA2, vx - 0.1, y - 0.1, vx + 0.1, y + 0.1)
        if net in track_y:
            x0, x1 = shared[net]
            end = max(width, TRACK_W) / 2
            top.box(MET3, x0 - end, track_y[net], x1 + end, track_y[net] + TRACK_W)

    pins[vdd] = (MET1, 0.5, sum(floor.vdd) / 2, RAIL_H)
    pins[vss] = (MET1, 0.5, sum(floor.vss) / 2, RAIL_H)
    unlabelled = set(schematic.ports) - set(pins)
    if unlabelled:
        raise ValueError(f"ports {', '.join(sorted(unlabelled))} reach no stage")
    for port in schematic.ports:
        layer, px, py, _ = pins[port]
        top.label(layer, port, px, py)
    top.box(BOUNDARY, 0.0, 0.0, right, height)
    return layout, pins, (right, height)


def main(argv=None, root=ROOT):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cell", default=DRIVER, help="the drawn cell: gate_driver, or a cell of "
                                                       "circuits/CELL.spice that places it (default: %(default)s)")
    parser.add_argument("--gds", required=True)
    args = parser.parse_args(argv)
    try:
        schematic = schematic_stages(root, args.cell)
        layout, pins, (width, height) = draw(schematic)
    except (OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    Path(args.gds).parent.mkdir(parents=True, exist_ok=True)
    layout.write(args.gds)
    print(f"{args.cell}: {width:.2f} um by {height:.2f} um")
    for port in schematic.ports:
        layer, x, y, size = pins[port]
        print(f"{port}: met{[MET1, MET2, MET3].index(layer) + 1} at ({x:.3f}, {y:.3f}), {size:.2f} um wide")
    return 0


if __name__ == "__main__":
    sys.exit(main())
