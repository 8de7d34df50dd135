"""Resistor factors and time constants of the floating gate, body and deep n-well of every arm."""

import itertools
import math
import re
from pathlib import Path

from .errors import MeasurementError
from .netlist import subcircuits
from .ngspice import run as ngspice_run

FREQ = 2.44e9
ARMS = ("m1", "m2", "m3", "m4")
NODES = {
    "gate": "xdut.xcore.{gate}",
    "body": "xdut.body_{arm}",
    "well": "xdut.dnw_{arm}",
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


def without_driver(text, levels):
    """The top level's text with its gate driver replaced by sources on the driver's outputs.

    levels maps each output (g_tx_series, g_tx_shunt, g_rx_series, g_rx_shunt) to a level.
    """
    lines = re.findall(r"(?im)^XDRIVER\s.*\bgate_driver\s*$", text)
    if len(lines) != 1:
        raise MeasurementError(f"the top level has {len(lines)} lines XDRIVER ... gate_driver, not one")
    nodes = lines[0].split()[1:-1]
    if sorted(levels) != sorted(nodes[2:6]):
        raise MeasurementError(f"the gate driver's outputs are {nodes[2:6]}, not {sorted(levels)}")
    sources = "\n".join(f"VDRIVE_{node} {node} {nodes[-1]} {levels[node]}" for node in nodes[2:6])
    return text.replace(lines[0], sources)


def switch(mode, header, netlist, root, gates=None):
    """Deck lines of the whole switch (XDUT tx ant rx), its enables held in mode by the logic stand-in.

    With gates, the gate driver is replaced by sources at those levels (see without_driver).
    """
    tx, rx = ("{vdd}", "0") if mode == "tx" else ("0", "{vdd}")
    circuits = []
    for name in TOP_FILES:
        text = (Path(root) / name).read_text()
        if gates and name == "circuits/jalousie.spice":
            text = without_driver(text, gates)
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
        "well_factor": min(both("well")),
        "gate_tau_ns": max(factor[True]["gate"]) * nanoseconds,
        "body_tau_ns": max(both("body")) * nanoseconds,
        "well_tau_ns": max(both("well")) * nanoseconds,
    }
    result["resistor_factor"] = min(result["gate_factor_on"], result["body_factor"], result["well_factor"])
    result["switch_tau_ns"] = max(result["gate_tau_ns"], result["body_tau_ns"])

    # M1's body and deep n-well in TX mode, where the well junctions can be added up by hand
    femtofarads = 1e15 / (2 * math.pi * FREQ)
    result["m1_body_cap_ff"] = samples["tx"]["m1", "body"][1] * femtofarads
    result["m1_well_cap_ff"] = samples["tx"]["m1", "well"][1] * femtofarads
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


def time_constants(samples):
    """{arm: {(node, state): R C in ns}} for the gate and body of every arm, on and off."""
    nanoseconds = 1e9 / (2 * math.pi * FREQ)
    found = {arm: {} for arm in ARMS}
    for mode, values in samples.items():
        for (arm, node), (resistance, susceptance) in values.items():
            if node != "well":
                state = "on" if arm in ON[mode] else "off"
                found[arm][node, state] = resistance * susceptance * nanoseconds
    return found


def measure(folder, header, netlist, root, ngspice="ngspice"):
    result = figures(simulate(folder, header, netlist, root, ngspice))

    # M1's two junctions by the kit's cards, the parts of its body and well capacitance
    diodes, ports = junction_diodes(Path(netlist).read_text())
    log = ngspice_run(folder, "junctions", junction_deck(header, netlist, diodes, ports), ngspice)
    for junction, value in junction_capacitance(log, diodes).items():
        result[f"m1_{junction}_cap_ff"] = value
    return result
