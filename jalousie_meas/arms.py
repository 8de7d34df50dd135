"""Resistor factors and settling of the floating gate and body of every arm."""

import itertools
import math
import re
from pathlib import Path

import numpy as np

from .decks import read_deck
from .errors import MeasurementError
from .netlist import subcircuits
from .ngspice import run as ngspice_run
from .tones import check_time
from .wrdata import read_wrdata

FREQ = 2.44e9
ARMS = ("m1", "m2", "m3", "m4")
NODES = {
    "gate": "xdut.xcore.{gate}",
    "body": "xdut.body_{arm}",
}
# arms that are on in each mode
ON = {"tx": {"m1", "m4"}, "rx": {"m2", "m3"}}
# The core itself comes from the netlist that signoff gives, extracted or schematic.
TOP_FILES = ("circuits/core_wiring.spice", "circuits/jalousie.spice")


def gate_nets(netlist_text):
    """{arm: gate net inside the core}: x<arm>_gate in Magic's flat extraction, x<arm>.gate in the schematic."""
    core = re.search(r"(?ims)^\.subckt\s+jalousie_core\b.*?^\.ends\b", netlist_text)
    if not core:
        raise MeasurementError("the netlist has no .subckt jalousie_core")
    nets = {}
    for arm in ARMS:
        if re.search(rf"(?im)[ \t]x{arm}_gate\b", core[0]):
            nets[arm] = f"x{arm}_gate"
        elif re.search(rf"(?im)^x{arm}\s.*\bswitch_arm\b", core[0]):
            nets[arm] = f"x{arm}.gate"
        else:
            raise MeasurementError(f"the core in the netlist has neither a net x{arm}_gate nor an arm x{arm}")
    return nets


def probes(gates):
    return [(arm, node, NODES[node].format(arm=arm, gate=gates[arm])) for arm in ARMS for node in NODES]


def switch(mode, header, netlist, root, logic=None):
    """Deck lines of the whole switch (XDUT tx ant rx), its enables held in mode by the logic stand-in.

    With logic, a pair of source values (en_tx, en_rx) drives the logic stand-in in place of mode.
    """
    tx, rx = ("{vdd}", "0") if mode == "tx" else ("0", "{vdd}")
    if logic:
        tx, rx = logic
    circuits = []
    for name in TOP_FILES:
        text = (Path(root) / name).read_text()
        circuits.append(re.sub(r"(?im)^\s*\.include\b.*$", "", text))
    return [f'.include "{header}"',
            f'.include "{netlist}"',
            *circuits,
            "VDDL vdd_logic 0 {vdd}",
            f"VLOGICTX logic_tx 0 {tx}",
            f"VLOGICRX logic_rx 0 {rx}",
            "XBUFTX logic_tx 0 0 vdd_logic vdd_logic en_tx sky130_fd_sc_hd__buf_2",
            "XBUFRX logic_rx 0 0 vdd_logic vdd_logic en_rx sky130_fd_sc_hd__buf_2",
            "VDD vdd 0 {vdd}",
            "XDUT tx ant rx en_tx en_rx vdd 0 jalousie"]


def deck(mode, header, netlist, root):
    """One deck per mode: the whole switch with a zero current source on every floating node."""
    gates = gate_nets(Path(netlist).read_text())
    lines = [f"* jalousie arm nodes, {mode} mode",
             *switch(mode, header, netlist, root),
             "RPA tx 0 50", "RANT ant 0 50", "RLNA rx 0 50"]
    lines += [f"I_{arm}_{node} 0 {path} dc 0 ac 0" for arm, node, path in probes(gates)]

    # DC input resistance from tf, susceptance at 2.44 GHz with that one source on
    lines.append(".control")
    for arm, node, path in probes(gates):
        source = f"i_{arm}_{node}"
        lines += [f"tf v({path}) {source}",
                  "print all",
                  f"alter @{source}[acmag] = 1",
                  f"ac lin 1 {FREQ:g} {FREQ:g}",
                  f"let y_{arm}_{node} = imag(1 / v({path}))",
                  f"print y_{arm}_{node}",
                  f"alter @{source}[acmag] = 0"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def parse(text):
    """{(arm, node): (resistance in ohm, susceptance in S)} from the log of one deck."""
    found = {}
    for arm, node in itertools.product(ARMS, NODES):
        resistance = re.findall(rf"(?im)^i_{arm}_{node}#input_impedance\s*=\s*(\S+)\s*$", text)
        susceptance = re.findall(rf"(?im)^y_{arm}_{node}\s*=\s*(\S+)\s*$", text)
        if len(resistance) != 1 or len(susceptance) != 1:
            raise MeasurementError(f"the log gives {len(resistance)} resistances and "
                                   f"{len(susceptance)} susceptances for {arm} {node}, not one of each")
        try:
            values = float(resistance[0]), float(susceptance[0])
        except ValueError:
            raise MeasurementError(f"{arm} {node}: '{resistance[0]}' or '{susceptance[0]}' "
                                   f"is not a number") from None
        if not all(math.isfinite(value) and value > 0 for value in values):
            raise MeasurementError(f"{arm} {node}: resistance {values[0]:.6g} ohm and "
                                   f"susceptance {values[1]:.6g} S must both be positive")
        found[arm, node] = values
    return found


def figures(samples):
    """samples: {mode: {(arm, node): (R, B)}} for both modes. The worst of each kind."""
    if set(samples) != set(ON):
        raise MeasurementError(f"need both modes, got {sorted(samples)}")
    factor = {True: {}, False: {}}
    for mode, values in samples.items():
        for (arm, node), (resistance, susceptance) in values.items():
            factor[arm in ON[mode]].setdefault(node, []).append(resistance * susceptance)

    def both(node):
        return factor[True][node] + factor[False][node]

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
    result["m1_body_cap_ff"] = samples["tx"]["m1", "body"][1] * femtofarads
    return result


def simulate(folder, header, netlist, root, ngspice="ngspice"):
    """{mode: {(arm, node): (R, B)}}, both modes simulated in folder."""
    samples = {}
    for mode in ON:
        log = ngspice_run(folder, f"arms_{mode}", deck(mode, header, netlist, root), ngspice)
        samples[mode] = parse(log)
    return samples


# The two junctions of an arm in the wells cell: (anode, cathode) of each
JUNCTIONS = {"pw2dn": ("body_{arm}", "dnw_{arm}"), "ps2dn": ("vss", "dnw_{arm}")}


def junction_diodes(netlist_text, arm="m1"):
    """({junction: diode name}, port list) of the wells cell, for one arm's two junctions."""
    circuits = subcircuits(netlist_text)
    if "wells" not in circuits:
        raise MeasurementError("the netlist has no .subckt wells")
    ports, lines = circuits["wells"]
    diodes = {}
    for junction, (anode, cathode) in JUNCTIONS.items():
        nodes = (anode.format(arm=arm), cathode.format(arm=arm))
        names = [fields[0].lower() for fields in (line.split() for line in lines)
                 if fields[0][0] in "dD" and tuple(pin.lower() for pin in fields[1:3]) == nodes]
        if len(names) != 1:
            raise MeasurementError(f"the wells cell has {len(names)} diodes from {nodes[0]} to {nodes[1]}, not one")
        diodes[junction] = names[0]
    return diodes, ports


def junction_deck(header, netlist, diodes, ports):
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
                      f"XWELLS {' '.join(bias(port) for port in ports)} wells",
                      ".control", "op", f"print {probes}", ".endc", ".end", ""])


def junction_capacitance(log, diodes):
    """{junction: capacitance in fF} from the log of the junction deck."""
    found = {}
    for junction, name in diodes.items():
        values = re.findall(rf"(?im)^@d\.xwells\.{re.escape(name)}\[cd\]\s*=\s*(\S+)\s*$", log)
        if len(values) != 1:
            raise MeasurementError(f"the log gives {len(values)} capacitances of {name}, not one")
        try:
            value = float(values[0])
        except ValueError:
            raise MeasurementError(f"{name}: '{values[0]}' is not a number") from None
        if not (math.isfinite(value) and value > 0):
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
STEP_SPACING = 400e-9
STEP_COUNT = 4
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
ENABLED = {"tx": ("m1", "m3"), "rx": ("m2", "m4")}


def step_times():
    return [STEP_FIRST + index * STEP_SPACING for index in range(STEP_COUNT)]


def step_stop():
    return STEP_FIRST + STEP_COUNT * STEP_SPACING


def transient(name, vectors):
    return [STEP_OPTIONS, ".control", "set num_threads=1",
            f"tran 0.1n {step_stop():.9g} 0 {STEP_MAX:.9g}",
            "set wr_singlescale", "set wr_vecnames",
            f"wrdata {name}.txt {' '.join(vectors)}",
            ".endc", ".end", ""]


def body_deck(mode, header, netlist, root):
    """One mode held, a 1 uA step into each body in turn, a window apart."""
    lines = [f"* jalousie body steps, {mode} mode",
             *switch(mode, header, netlist, root),
             "RPA tx 0 50", "RANT ant 0 50", "RLNA rx 0 50"]
    for arm, start in zip(ARMS, step_times()):
        lines.append(f"I_{arm}_step 0 {NODES['body'].format(arm=arm)} "
                     f"PWL(0 0 {start:.9g} 0 {start + 0.1e-9:.9g} {BODY_STEP:g})")
    lines += transient(f"body_{mode}", [f"v({NODES['body'].format(arm=arm)})" for arm in ARMS])
    return "\n".join(lines)


def enable_source(name, level):
    """PWL of one enable from level through the edges of EDGES, 0.2 ns edges, in units of the supply."""
    points = [(0.0, level)]
    for (enable, new), start in zip(EDGES, step_times()):
        if enable == name:
            points += [(start, level), (start + 0.2e-9, new)]
            level = new
    return "PWL(" + " ".join(f"{time:.9g} {{{value}*vdd}}" for time, value in points) + ")"


def gate_deck(header, netlist, root, gates):
    """The whole switch through its gate driver, the enables stepped through EDGES from RX mode."""
    logic = (enable_source("tx", 0), enable_source("rx", 1))
    lines = ["* jalousie gate edges through the driver",
             *switch("rx", header, netlist, root, logic=logic),
             "RPA tx 0 50", "RANT ant 0 50", "RLNA rx 0 50"]
    lines += transient("gates", [f"v({NODES['gate'].format(gate=gates[arm])})" for arm in ARMS])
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
        raise MeasurementError(f"{name}: still {remaining[-1]:.3g} of its step from the end of its window")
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
        raise MeasurementError(f"{name}: the window ends {(stop - times[last]) * 1e9:.3g} ns after the tail, "
                               f"less than {SETTLED_TAUS} times its {tau * 1e9:.3g} ns")
    return float(tau)


def record(folder, name):
    """Time and table of one step record, which must end at the stop time of the deck that wrote it."""
    table = read_wrdata(Path(folder) / f"{name}.txt")
    return read_deck(Path(folder) / f"{name}.sp").time_of(table), table


def windows():
    """(start, stop) of every step's window."""
    return [(start, start + STEP_SPACING) for start in step_times()]


def body_tails(folder, mode):
    """{arm: tail in ns} of every body's own step in one mode's record."""
    time, table = record(folder, f"body_{mode}")
    return {arm: tail(time, table.real(NODES["body"].format(arm=arm)), start, stop, f"{arm} body, {mode} mode") * 1e9
            for arm, (start, stop) in zip(ARMS, windows())}


def gate_tails(folder, gates):
    """{arm: {"rise" or "fall": tail in ns}} of every gate, from the driver's edge with the whole line.

    Each gate is read at the two edges of its enable and named by the way it
    moved there, so a driver of the wrong polarity still gives both tails and
    leaves its slip to the rows that judge the levels.
    """
    time, table = record(folder, "gates")
    found = {arm: {} for arm in ARMS}
    for (enable, _), (start, stop) in zip(EDGES, windows()):
        for arm in ENABLED[enable]:
            values = table.real(NODES["gate"].format(gate=gates[arm]))
            moved = np.interp(stop, time, values) - np.interp(start, time, values)
            edge = "rise" if moved > 0 else "fall"
            if edge in found[arm]:
                raise MeasurementError(f"{arm} gate moved the same way ({edge}) at both edges of its enable")
            found[arm][edge] = tail(time, values, start, stop, f"{arm} gate {edge}") * 1e9
    return found


def step_tails(folder, header, netlist, root, ngspice="ngspice"):
    """{arm: {(node, state): tail in ns}} of gate and body, on and off, both step decks simulated in folder.

    A gate's on tail is its rise, as its arm turns on, and its off tail its fall.
    """
    found = {arm: {} for arm in ARMS}
    for mode in ON:
        ngspice_run(folder, f"body_{mode}", body_deck(mode, header, netlist, root), ngspice)
        for arm, value in body_tails(folder, mode).items():
            found[arm]["body", "on" if arm in ON[mode] else "off"] = value
    gates = gate_nets(Path(netlist).read_text())
    ngspice_run(folder, "gates", gate_deck(header, netlist, root, gates), ngspice)
    for arm, edges in gate_tails(folder, gates).items():
        found[arm]["gate", "on"] = edges["rise"]
        found[arm]["gate", "off"] = edges["fall"]
    return found


def tail_figures(tails):
    """Every arm's tails by name, the worst gate and body, and the worst of all (switch_tau_ns)."""
    result = {}
    for arm in ARMS:
        for node, state in (("gate", "on"), ("gate", "off"), ("body", "on"), ("body", "off")):
            result[f"{arm}_{node}_{state}_tail_ns"] = tails[arm][node, state]
    result["gate_tail_ns"] = max(tails[arm]["gate", state] for arm in ARMS for state in ("on", "off"))
    result["body_tail_ns"] = max(tails[arm]["body", state] for arm in ARMS for state in ("on", "off"))
    result["switch_tau_ns"] = max(result["gate_tail_ns"], result["body_tail_ns"])
    return result


def measure(folder, header, netlist, root, ngspice="ngspice"):
    result = figures(simulate(folder, header, netlist, root, ngspice))
    result.update(tail_figures(step_tails(folder, header, netlist, root, ngspice)))

    # M1's two junctions by the kit's cards, the parts of its body capacitance
    diodes, ports = junction_diodes(Path(netlist).read_text())
    log = ngspice_run(folder, "junctions", junction_deck(header, netlist, diodes, ports), ngspice)
    for junction, value in junction_capacitance(log, diodes).items():
        result[f"m1_{junction}_cap_ff"] = value
    return result
