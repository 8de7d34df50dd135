"""Resistor factors and settling of the floating gate and body of every switch device."""

import itertools
import math
import re
from pathlib import Path

import numpy as np

from .decks import read_deck
from .errors import MeasurementError
from .netlist import subcircuits
from .ngspice import check_operating_point, run as ngspice_run
from .tones import check_time
from .variant import TOP, Variant, top_file
from .wrdata import read_wrdata

FREQ = 2.44e9
NODES = ("gate", "body")
MODES = ("tx", "rx")
# M1's body capacitance and junctions are printed, to be added up by hand
HAND_CHECKED = "m1"


def variant_of(netlist, root, top=TOP):
    """The variant of circuits/TOP.spice under root around the core in netlist. A Variant passes as it is."""
    if isinstance(root, Variant):
        return root
    return Variant(top_file(root, top), Path(netlist).read_text())


def probes(variant):
    """(device, node, bench node) of every gate and body of the core."""
    nodes = variant.bench_nodes([net for device in variant.devices for net in (device.gate, device.body)])
    return [(device.name, node, nodes[getattr(device, node)]) for device in variant.devices for node in NODES]


def switch(mode, header, netlist, root, logic=None, top=TOP):
    """Deck lines of the whole switch (XDUT tx ant rx), its enables held in mode by the logic stand-in.

    With logic, a pair of source values (en_tx, en_rx) drives the logic stand-in in place of mode.
    """
    variant = variant_of(netlist, root, top)
    tx, rx = ("{vdd}", "0") if mode == "tx" else ("0", "{vdd}")
    if logic:
        tx, rx = logic
    return [f'.include "{header}"',
            f'.include "{netlist}"',
            *variant.circuit_lines(),
            "VDDL vdd_logic 0 {vdd}",
            f"VLOGICTX logic_tx 0 {tx}",
            f"VLOGICRX logic_rx 0 {rx}",
            "XBUFTX logic_tx 0 0 vdd_logic vdd_logic en_tx sky130_fd_sc_hd__buf_2",
            "XBUFRX logic_rx 0 0 vdd_logic vdd_logic en_rx sky130_fd_sc_hd__buf_2",
            "VDD vdd 0 {vdd}",
            variant.dut()]


def deck(mode, header, netlist, root, top=TOP):
    """One deck per mode: the whole switch with a zero current source on every floating node."""
    variant = variant_of(netlist, root, top)
    found = probes(variant)
    lines = [f"* {variant.top} arm nodes, {mode} mode",
             *switch(mode, header, netlist, variant),
             "RPA tx 0 50", "RANT ant 0 50", "RLNA rx 0 50"]
    lines += [f"I_{name}_{node} 0 {path} dc 0 ac 0" for name, node, path in found]

    # DC input resistance from tf, susceptance at 2.44 GHz with that one source on
    lines.append(".control")
    for name, node, path in found:
        source = f"i_{name}_{node}"
        lines += [f"tf v({path}) {source}",
                  "print all",
                  f"alter @{source}[acmag] = 1",
                  f"ac lin 1 {FREQ:g} {FREQ:g}",
                  f"let y_{name}_{node} = imag(1 / v({path}))",
                  f"print y_{name}_{node}",
                  f"alter @{source}[acmag] = 0"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def number(text, name, pattern, kind="values"):
    values = re.findall(pattern, text)
    if len(values) != 1:
        raise MeasurementError(f"the log gives {len(values)} {kind} of {name}, not one")
    try:
        value = float(values[0])
    except ValueError:
        raise MeasurementError(f"{name}: '{values[0]}' is not a number") from None
    if not math.isfinite(value):
        raise MeasurementError(f"{name}: '{values[0]}' is not a number")
    return value


def state_deck(mode, header, netlist, root, top=TOP):
    """The whole switch held in one mode at DC, every gate printed."""
    variant = variant_of(netlist, root, top)
    lines = [f"* {variant.top} gate levels, {mode} mode",
             *switch(mode, header, netlist, variant),
             "RPA tx 0 50", "RANT ant 0 50", "RLNA rx 0 50",
             ".control", "op", "let supply = v(vdd)", "print supply"]
    for name, node in gate_nodes(variant).items():
        lines += [f"let level_{name} = v({node})", f"print level_{name}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def on_states(log, names):
    """{device: its gate above half the supply} from the log of a state deck."""
    check_operating_point(log, "the gate levels")
    supply = number(log, "supply", r"(?im)^supply\s*=\s*(\S+)\s*$")
    if not supply > 0:
        raise MeasurementError(f"the supply is {supply:g} V at the operating point")
    return {name: number(log, f"the gate of {name}", rf"(?im)^level_{name}\s*=\s*(\S+)\s*$") > supply / 2
            for name in names}


def states(folder, header, netlist, root, ngspice="ngspice", top=TOP):
    """{mode: {device: on}}, both modes simulated in folder."""
    variant = variant_of(netlist, root, top)
    names = [device.name for device in variant.devices]
    return {mode: on_states(ngspice_run(folder, f"states_{mode}", state_deck(mode, header, netlist, variant),
                                        ngspice), names)
            for mode in MODES}


def parse(text, names):
    """{(device, node): (resistance in ohm, susceptance in S)} from the log of one deck."""
    found = {}
    for name, node in itertools.product(names, NODES):
        resistance = re.findall(rf"(?im)^i_{name}_{node}#input_impedance\s*=\s*(\S+)\s*$", text)
        susceptance = re.findall(rf"(?im)^y_{name}_{node}\s*=\s*(\S+)\s*$", text)
        if len(resistance) != 1 or len(susceptance) != 1:
            raise MeasurementError(f"the log gives {len(resistance)} resistances and "
                                   f"{len(susceptance)} susceptances for {name} {node}, not one of each")
        try:
            values = float(resistance[0]), float(susceptance[0])
        except ValueError:
            raise MeasurementError(f"{name} {node}: '{resistance[0]}' or '{susceptance[0]}' "
                                   f"is not a number") from None
        if not all(math.isfinite(value) and value > 0 for value in values):
            raise MeasurementError(f"{name} {node}: resistance {values[0]:.6g} ohm and "
                                   f"susceptance {values[1]:.6g} S must both be positive")
        found[name, node] = values
    return found


def figures(samples, on):
    """samples: {mode: {(device, node): (R, B)}} and on: {mode: {device: on}}, both modes. The worst of each kind."""
    if set(samples) != set(MODES) or set(on) != set(MODES):
        raise MeasurementError(f"need both modes, got {sorted(samples)}")
    factor = {True: {}, False: {}}
    for mode, values in samples.items():
        for (name, node), (resistance, susceptance) in values.items():
            factor[on[mode][name]].setdefault(node, []).append(resistance * susceptance)
    for state, word in ((True, "on"), (False, "off")):
        if "gate" not in factor[state]:
            raise MeasurementError(f"no gate is {word} in either mode")

    def both(node):
        return factor[True].get(node, []) + factor[False].get(node, [])

    # a time constant R C is the factor w R C over w
    nanoseconds = 1e9 / (2 * math.pi * FREQ)
    result = {
        "gate_factor_on": min(factor[True]["gate"]),
        "gate_factor_off": min(factor[False]["gate"]),
        "body_factor": min(both("body")),
        "gate_rc_ns": max(factor[True]["gate"]) * nanoseconds,
        "body_rc_ns": max(both("body")) * nanoseconds,
    }
    result["resistor_factor"] = min(result["gate_factor_on"], result["body_factor"])

    # M1's body in TX mode, where its junctions can be added up by hand
    femtofarads = 1e15 / (2 * math.pi * FREQ)
    if (HAND_CHECKED, "body") not in samples["tx"]:
        raise MeasurementError(f"the core has no device {HAND_CHECKED}")
    result[f"{HAND_CHECKED}_body_cap_ff"] = samples["tx"][HAND_CHECKED, "body"][1] * femtofarads
    return result


def simulate(folder, header, netlist, root, ngspice="ngspice", top=TOP):
    """{mode: {(device, node): (R, B)}}, both modes simulated in folder."""
    variant = variant_of(netlist, root, top)
    names = [device.name for device in variant.devices]
    return {mode: parse(ngspice_run(folder, f"arms_{mode}", deck(mode, header, netlist, variant), ngspice), names)
            for mode in MODES}


# The two junctions of a device in the wells cell: (anode, cathode) of each
JUNCTIONS = {"pw2dn": ("body_{name}", "dnw_{name}"), "ps2dn": ("vss", "dnw_{name}")}


def junction_diodes(netlist_text, cell, name=HAND_CHECKED):
    """({junction: diode name}, port list) of the wells cell, for one device's two junctions."""
    circuits = subcircuits(netlist_text)
    if cell not in circuits:
        raise MeasurementError(f"the netlist has no .subckt {cell}")
    ports, lines = circuits[cell]
    diodes = {}
    for junction, (anode, cathode) in JUNCTIONS.items():
        nodes = (anode.format(name=name), cathode.format(name=name))
        names = [fields[0].lower() for fields in (line.split() for line in lines)
                 if fields[0][0] in "dD" and tuple(pin.lower() for pin in fields[1:3]) == nodes]
        if len(names) != 1:
            raise MeasurementError(f"the wells cell has {len(names)} diodes from {nodes[0]} to {nodes[1]}, not one")
        diodes[junction] = names[0]
    return diodes, ports


def junction_deck(header, netlist, cell, diodes, ports):
    """The wells cell alone at the switch's bias: every body and VSS at 0 V, every deep n-well at VDD."""
    def bias(port):
        if port.lower().startswith("dnw_"):
            return "vdd"
        if port.lower().startswith("body_") or port.lower() == "vss":
            return "0"
        raise MeasurementError(f"the wells cell has a port {port} that is neither a body, a deep n-well nor vss")

    probes = " ".join(f"@d.xwells.{name}[cd]" for name in diodes.values())
    return "\n".join(["* jalousie well junctions at their bias",
                      f'.include "{header}"',
                      f'.include "{netlist}"',
                      "VDD vdd 0 {vdd}",
                      f"XWELLS {' '.join(bias(port) for port in ports)} {cell}",
                      ".control", "op", f"print {probes}", ".endc", ".end", ""])


def junction_capacitance(log, diodes):
    """{junction: capacitance in fF} from the log of the junction deck."""
    found = {}
    for junction, name in diodes.items():
        value = number(log, name, rf"(?im)^@d\.xwells\.{re.escape(name)}\[cd\]\s*=\s*(\S+)\s*$", "capacitances")
        if not value > 0:
            raise MeasurementError(f"{name}: capacitance {value:.6g} F must be positive")
        found[junction] = value * 1e15
    return found


# Settling from a step
#
# A floating node can settle on more than one pole, an off gate through its
# device to the body for one, and a deep n-well behind a resistor would add
# another through its junction to the body. The figure is the slowest pole,
# read from the tail of a step response with everything else in the loop.

STEP_FIRST = 5e-9
# A step whose tail has not settled by the end of its window is run again
# with every window twice as long, up to STEP_SPACING_MAX. The tail itself is
# fitted where it is, so a longer window only gives its end more time.
STEP_SPACING = 400e-9
STEP_SPACING_MAX = 3.2e-6
BODY_STEP = 1e-6
# the part of the step, as a share of it still to go, where the tail is read
TAIL = (1e-2, 1e-3)
TAIL_POINTS = 10
# the window must run on past the tail for this many time constants, so its end is the final value
SETTLED_TAUS = 5
STEP_OPTIONS = ".option reltol=1e-5 vntol=1e-8 abstol=1e-14"
STEP_MAX = 0.5e-9

# The gate sequence of a mode change and back, each edge on one enable: RX,
# gap, TX, gap, RX. The series arm follows its enable and the shunt arm the
# inverse, so every gate rises once and falls once.
EDGES = (("rx", 0), ("tx", 1), ("tx", 0), ("rx", 1))


class ShortWindow(MeasurementError):
    """A step's window ended before its tail had settled."""


def step_times(count, spacing=STEP_SPACING):
    return [STEP_FIRST + index * spacing for index in range(count)]


def step_stop(count, spacing=STEP_SPACING):
    return STEP_FIRST + count * spacing


def windows(count, spacing=STEP_SPACING):
    """(start, stop) of every step's window."""
    return [(start, start + spacing) for start in step_times(count, spacing)]


def transient(name, vectors, count, spacing):
    return [STEP_OPTIONS, ".control", "set num_threads=1",
            f"tran 0.1n {step_stop(count, spacing):.9g} 0 {STEP_MAX:.9g}",
            "set wr_singlescale", "set wr_vecnames",
            f"wrdata {name}.txt {' '.join(vectors)}",
            ".endc", ".end", ""]


def body_nodes(variant):
    nodes = variant.bench_nodes([device.body for device in variant.devices])
    return {device.name: nodes[device.body] for device in variant.devices}


def gate_nodes(variant):
    nodes = variant.bench_nodes([device.gate for device in variant.devices])
    return {device.name: nodes[device.gate] for device in variant.devices}


def body_deck(mode, header, netlist, root, top=TOP, spacing=STEP_SPACING):
    """One mode held, a 1 uA step into each body in turn, a window apart."""
    variant = variant_of(netlist, root, top)
    bodies = body_nodes(variant)
    lines = [f"* {variant.top} body steps, {mode} mode",
             *switch(mode, header, netlist, variant),
             "RPA tx 0 50", "RANT ant 0 50", "RLNA rx 0 50"]
    for (name, node), start in zip(bodies.items(), step_times(len(bodies), spacing)):
        lines.append(f"I_{name}_step 0 {node} PWL(0 0 {start:.9g} 0 {start + 0.1e-9:.9g} {BODY_STEP:g})")
    lines += transient(f"body_{mode}", [f"v({node})" for node in bodies.values()], len(bodies), spacing)
    return "\n".join(lines)


def enable_source(name, level, spacing=STEP_SPACING):
    """PWL of one enable from level through the edges of EDGES, 0.2 ns edges, in units of the supply."""
    points = [(0.0, level)]
    for (enable, new), start in zip(EDGES, step_times(len(EDGES), spacing)):
        if enable == name:
            points += [(start, level), (start + 0.2e-9, new)]
            level = new
    return "PWL(" + " ".join(f"{time:.9g} {{{value}*vdd}}" for time, value in points) + ")"


def gate_deck(header, netlist, root, top=TOP, spacing=STEP_SPACING):
    """The whole switch through its gate driver, the enables stepped through EDGES from RX mode."""
    variant = variant_of(netlist, root, top)
    logic = (enable_source("tx", 0, spacing), enable_source("rx", 1, spacing))
    lines = [f"* {variant.top} gate edges through the driver",
             *switch("rx", header, netlist, variant, logic=logic),
             "RPA tx 0 50", "RANT ant 0 50", "RLNA rx 0 50"]
    vectors = ["v(vdd)", *(f"v({node})" for node in gate_nodes(variant).values())]
    lines += transient("gates", vectors, len(EDGES), spacing)
    return "\n".join(lines)


def tail(time, values, start, stop, name="signal"):
    """Time constant in s of the exponential tail of a step from start, settled at stop.

    The share of the step still to go is fitted, in log, over the decade TAIL.
    """
    time = check_time(time)
    values = np.asarray(values, dtype=float)
    if start < time[0] or stop > time[-1] * (1 + 1e-9):
        raise MeasurementError(f"{name}: window {start * 1e9:.6g} to {stop * 1e9:.6g} ns lies outside "
                               f"the record ({time[0] * 1e9:.6g} to {time[-1] * 1e9:.6g} ns)")
    inside = (time >= start) & (time <= stop)
    times, levels = time[inside], values[inside]
    final = np.interp(stop, time, values)
    step = final - np.interp(start, time, values)
    if step == 0:
        raise MeasurementError(f"{name}: no step from {start * 1e9:.6g} ns")
    remaining = (final - levels) / step

    high, low = TAIL
    reached = np.nonzero(remaining < low)[0]
    if reached.size == 0:
        raise ShortWindow(f"{name}: still {remaining[-1]:.3g} of its step from the end of its window")
    last = int(reached[0])
    above = np.nonzero(remaining[:last] >= high)[0]
    first = int(above[-1]) + 1 if above.size else 0
    span = remaining[first:last]
    if span.size < TAIL_POINTS:
        raise MeasurementError(f"{name}: {span.size} points from {high:g} to {low:g} of its step, "
                               f"fewer than {TAIL_POINTS}")
    slope = np.polyfit(times[first:last], np.log(span), 1)[0]
    if not slope < 0:
        raise MeasurementError(f"{name}: its tail does not fall")
    tau = -1 / slope
    if stop - times[last] < SETTLED_TAUS * tau:
        raise ShortWindow(f"{name}: the window ends {(stop - times[last]) * 1e9:.3g} ns after the tail, "
                          f"less than {SETTLED_TAUS} times its {tau * 1e9:.3g} ns")
    return float(tau)


def record(folder, name):
    """Time and table of one step record, which must end at the stop time of the deck that wrote it."""
    table = read_wrdata(Path(folder) / f"{name}.txt")
    return read_deck(Path(folder) / f"{name}.sp").time_of(table), table


def body_tails(folder, mode, bodies, spacing=STEP_SPACING):
    """{device: tail in ns} of every body's own step in one mode's record; bodies maps device to node."""
    time, table = record(folder, f"body_{mode}")
    return {name: tail(time, table.real(node), start, stop, f"{name} body, {mode} mode") * 1e9
            for (name, node), (start, stop) in zip(bodies.items(), windows(len(bodies), spacing))}


def gate_tails(folder, gates, spacing=STEP_SPACING):
    """{device: {"rise" or "fall": tail in ns}} of every gate, from the driver's edge with the whole line.

    gates maps device to node. A gate is read at the edges where it moved by
    more than half the supply, and must move so once up and once down. Each
    tail is named by the way the gate moved, so a driver of the wrong polarity
    still gives both tails and leaves its slip to the rows that judge the levels.
    """
    time, table = record(folder, "gates")
    supply = table.real("vdd")
    found = {}
    for name, node in gates.items():
        values = table.real(node)
        edges = {}
        for start, stop in windows(len(EDGES), spacing):
            moved = np.interp(stop, time, values) - np.interp(start, time, values)
            if abs(moved) > 0.5 * np.interp(start, time, supply):
                edges.setdefault("rise" if moved > 0 else "fall", []).append((start, stop))
        if [len(edges.get(edge, ())) for edge in ("rise", "fall")] != [1, 1]:
            counts = ", ".join(f"{edge} at {len(edges.get(edge, ()))}" for edge in ("rise", "fall"))
            raise MeasurementError(f"{name} gate moved past half the supply with {counts} of the "
                                   f"{len(EDGES)} edges, not once each way")
        found[name] = {edge: tail(time, values, *spans[0], f"{name} gate {edge}") * 1e9
                       for edge, spans in edges.items()}
    return found


def widening(run):
    """run(spacing) at STEP_SPACING, and again at twice the spacing while a window is too short for its tail."""
    spacing = STEP_SPACING
    while True:
        try:
            return run(spacing)
        except ShortWindow:
            if spacing * 2 > STEP_SPACING_MAX * (1 + 1e-9):
                raise
            spacing *= 2


def step_tails(folder, header, netlist, root, on, ngspice="ngspice", top=TOP):
    """{device: {(node, state): tail in ns}} of gate and body, on and off, both step decks simulated in folder.

    on gives every device's state in each mode, as states() reads it. A
    gate's on tail is its rise, as its device turns on, and its off tail its fall.
    """
    variant = variant_of(netlist, root, top)
    bodies = body_nodes(variant)
    found = {name: {} for name in bodies}
    for mode in MODES:
        def bodies_at(spacing):
            name = f"body_{mode}"
            log = ngspice_run(folder, name, body_deck(mode, header, netlist, variant, spacing=spacing), ngspice)
            check_operating_point(log, f"{name}.log", transients=1)
            return body_tails(folder, mode, bodies, spacing)

        for name, value in widening(bodies_at).items():
            found[name]["body", "on" if on[mode][name] else "off"] = value

    def gates_at(spacing):
        log = ngspice_run(folder, "gates", gate_deck(header, netlist, variant, spacing=spacing), ngspice)
        check_operating_point(log, "gates.log", transients=1)
        return gate_tails(folder, gate_nodes(variant), spacing)

    for name, edges in widening(gates_at).items():
        found[name]["gate", "on"] = edges["rise"]
        found[name]["gate", "off"] = edges["fall"]
    for name, tails in found.items():
        if len(tails) != 4:
            raise MeasurementError(f"{name}'s body was {'on' if ('body', 'on') in tails else 'off'} in both modes")
    return found


def tail_figures(tails):
    """Every device's tails by name, the worst gate and body, and the worst of all (switch_tau_ns)."""
    result = {}
    for name in tails:
        for node, state in (("gate", "on"), ("gate", "off"), ("body", "on"), ("body", "off")):
            result[f"{name}_{node}_{state}_tail_ns"] = tails[name][node, state]
    result["gate_tail_ns"] = max(tails[name]["gate", state] for name in tails for state in ("on", "off"))
    result["body_tail_ns"] = max(tails[name]["body", state] for name in tails for state in ("on", "off"))
    result["switch_tau_ns"] = max(result["gate_tail_ns"], result["body_tail_ns"])
    return result


def measure(folder, header, netlist, root, ngspice="ngspice", top=TOP):
    variant = variant_of(netlist, root, top)
    on = states(folder, header, netlist, variant, ngspice)
    result = figures(simulate(folder, header, netlist, variant, ngspice), on)
    result.update(tail_figures(step_tails(folder, header, netlist, variant, on, ngspice)))

    # M1's two junctions by the kit's cards, the parts of its body capacitance
    cell = variant.wells()[2]
    text = Path(netlist).read_text()
    diodes, ports = junction_diodes(text, cell)
    log = ngspice_run(folder, "junctions", junction_deck(header, netlist, cell, diodes, ports), ngspice)
    for junction, value in junction_capacitance(log, diodes).items():
        result[f"{HAND_CHECKED}_{junction}_cap_ff"] = value
    return result
