"""Parameters of the real-number model from block simulations, and its agreement with the transistors."""

import json
import math
import re
import subprocess
from pathlib import Path

import numpy as np

from . import arms, compression, sparams
from .decks import read_deck
from .errors import MeasurementError
from .netlist import instance, parameters as line_parameters, spice_number, subcircuit_parameters, subcircuits
from .ngspice import check_operating_point, run as ngspice_run
from .variant import TOP, include_files, top_file
from .wrdata import read_wrdata

FREQ = 2.44e9
Z0 = 50.0
PINS = ("tx", "ant", "rx", "tx_return", "rx_return")
# The model's arms, one on each gate line of the driver, and the pins at
# their ends. A stack is one arm from end to end, its inner nodes inside.
ARMS = ("m1", "m2", "m3", "m4")
ARM_PINS = {"m1": ("tx", "ant"), "m2": ("rx", "ant"), "m3": ("tx", "tx_return"), "m4": ("rx", "rx_return")}
# the gate driver's outputs on the core's gate pins, and the arm on each
GATES = ("g_tx_series", "g_tx_shunt", "g_rx_series", "g_rx_shunt")
GATE_ORDER = ("m1", "m3", "m2", "m4")
DRIVE_POINTS = 11

# en_tx and en_rx of each enable state, in the order that the model indexes
# its drives by, 2 en_tx + en_rx
ENABLES = {"gap": (0, 0), "rx": (0, 1), "tx": (1, 0), "both": (1, 1)}

# A driver output further than this share of the supply beyond a rail is no real operating point
RAIL_MARGIN = 0.05

# Available power of the compression steps, after a small-signal step. While
# the switch's P1dB is not COMPRESSION_MARGIN_DB below the top, the sweep runs
# again with COMPRESSION_ROUND more steps COMPRESSION_RISE_DB apart, up to
# a ceiling, by default COMPRESSION_CEILING_DBM, 2 dB past the highest P1dB
# that any variant is designed for. A variant whose simulation stops below that
# gives its own ceiling.
COMPRESSION_DBM = (-10, 5, 9, 12, 14, 16, 18, 20)
COMPRESSION_MARGIN_DB = 2
COMPRESSION_RISE_DB = 2
COMPRESSION_ROUND = 3
COMPRESSION_CEILING_DBM = 32
COMPRESSION_DWELL = 75e-9
COMPRESSION_WINDOW = 25e-9
# At ngspice's default of 1e-3 the compression point rose with every halving of the step
COMPRESSION_RELTOL = 1e-4

MODEL_FILES = ("model/jalousie_model.sv", "tb/jalousie_model_tone_tb.sv")
PARAMS_NAME = "jalousie_model_params.svh"


def drive_states():
    """{state: gate drive of m1..m4, each 0 to 1}: all off, each arm alone on, and all gates swept together."""
    states = {"off": (0.0,) * 4}
    for index, arm in enumerate(ARMS):
        states[arm] = tuple(1.0 if other == index else 0.0 for other in range(4))
    for point in range(1, DRIVE_POINTS - 1):
        states[f"drive{point:02d}"] = (point / (DRIVE_POINTS - 1),) * 4
    return states


def arm_members(variant):
    """{arm: the names of the devices in series between its pins} of the variant's core."""
    found = {}
    for ends, chain in variant.chains():
        names = [device.name for device in chain]
        placed = [arm for arm, pins in ARM_PINS.items() if set(pins) == set(ends)]
        if len(placed) != 1:
            raise MeasurementError(f"{', '.join(names)} run from {ends[0]} to {ends[1]}, "
                                   f"between the pins of no arm of the model")
        if placed[0] in found:
            raise MeasurementError(f"{', '.join(found[placed[0]])} and {', '.join(names)} "
                                   f"both run between the pins of {placed[0]}")
        found[placed[0]] = names
    missing = [arm for arm in ARMS if arm not in found]
    if missing:
        raise MeasurementError(f"the core has no devices between the pins of {', '.join(missing)}")
    return found


def core_deck(header, netlist, vdd, states, root, top=TOP):
    """The core and its wells, gates on sources, one five-port S-parameter point at FREQ per state.

    Both are placed as the top level places them, so a deep n-well tied to
    VDD there is tied here and one left on the core's own resistor floats.
    """
    variant = arms.variant_of(netlist, root, top)
    gate_arm = dict(zip(GATES, GATE_ORDER))
    names = {"vss": "0"}
    for port in (*PINS, *GATES):
        if port not in variant.joins:
            raise MeasurementError(f"the {variant.core} has no port {port}")
        names[variant.joins[port]] = port if port in PINS else f"gate_{gate_arm[port]}"
    _, wells, cell = variant.wells()

    def nets(nodes):
        return " ".join(names.get(node, node) for node in nodes)

    lines = [f"* {variant.top} core, five-port admittance in every drive state",
             f'.include "{header}"',
             f'.include "{netlist}"',
             "VDD vdd 0 {vdd}",
             *(f"VGATE_{arm} gate_{arm} 0 dc 0" for arm in ARMS),
             f"XCORE {nets(variant.core_nodes)} {variant.core}",
             f"XWELLS {nets(wells)} {cell}",
             *(f"VPORT{index + 1} {pin} 0 dc 0 ac 1 portnum {index + 1} z0 {Z0:g}"
               for index, pin in enumerate(PINS)),
             ".control",
             "set wr_singlescale",
             "set wr_vecnames"]
    vectors = " ".join(f"S_{row}_{column}" for row in range(1, 6) for column in range(1, 6))
    for name, drive in states.items():
        lines += [f"alter vgate_{arm} dc = {level * vdd:.6g}" for arm, level in zip(ARMS, drive)]
        lines += [f"sp lin 1 {FREQ:g} {FREQ:g}", f"wrdata core_{name}.txt {vectors}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def admittance(table):
    """Five-port Y at FREQ from a one-point S-parameter file."""
    frequency = table.expect_scale("frequency")
    if frequency.size != 1 or abs(frequency[0] - FREQ) > 1e-6 * FREQ:
        raise MeasurementError(f"{table.path}: expected one point at {FREQ / 1e9:g} GHz")
    s = np.empty((5, 5), dtype=complex)
    for row in range(5):
        for column in range(5):
            s[row, column] = table.complex(f"S_{row + 1}_{column + 1}")[0]
    unit = np.eye(5)
    y = (unit - s) @ np.linalg.inv(unit + s) / Z0
    if not np.all(np.isfinite(y)):
        raise MeasurementError(f"{table.path}: the admittance is not finite")
    return y


def equivalent(y):
    """Core admittance {state: 5x5 Y} to the elements of the model's equivalent circuit.

    With every arm off, each pin has a shunt to ground and each arm a branch;
    the far smaller couplings between pins with no arm between them go into
    the shunts. Each arm alone on changes only its own 2x2 block: its branch
    and the shunts at its drain and source. The drive states give the share
    of that change at each gate drive, for conductance and capacitance apart.
    The small asymmetry of the device models' Y is averaged out.
    """
    omega = 2 * math.pi * FREQ
    index = {pin: number for number, pin in enumerate(PINS)}
    symmetric = {state: 0.5 * (matrix + matrix.T) for state, matrix in y.items()}
    off = symmetric["off"]

    def element(value):
        return (float(value.real), float(value.imag / omega))

    elements = {"pin": {pin: element(off[index[pin], :].sum()) for pin in PINS}, "arm": {}}
    for arm in ARMS:
        drain, source = (index[pin] for pin in ARM_PINS[arm])
        change = symmetric[arm] - off
        off_branch = -off[drain, source]
        on_change = -change[drain, source]
        if not (on_change.real > 0 and on_change.imag != 0):
            raise MeasurementError(f"{arm} gains {on_change.real:.3g} S and {on_change.imag:.3g} S "
                                   f"of susceptance when on, not a conducting channel")
        swept = [0j]
        for point in range(1, DRIVE_POINTS - 1):
            swept.append(-(symmetric[f"drive{point:02d}"] - off)[drain, source])
        swept.append(on_change)
        elements["arm"][arm] = {
            "off": element(off_branch),
            "on": element(off_branch + on_change),
            "drain": element(change[drain, drain] + change[drain, source]),
            "source": element(change[source, source] + change[source, drain]),
            "drive_g": [float(value.real / on_change.real) for value in swept],
            "drive_c": [float(value.imag / on_change.imag) for value in swept],
        }
    return elements


def off_core(root, top=TOP):
    """The parts around the core: drawn path resistances, and L1 and L2 with their Q and its frequency.

    They are read from the cells that the top level circuits/TOP.spice places
    from the files it includes: the wiring's RTX to RRXRETURN and the tanks' L1
    and L2, each at the value that its instance or else its .subckt line sets.
    """
    path = top_file(root, top)
    circuits, defaults = {}, {}
    for name in include_files(path):
        text = name.read_text()
        circuits.update(subcircuits(text))
        defaults.update(subcircuit_parameters(text))
    tops = subcircuits(path.read_text())
    if top not in tops:
        raise MeasurementError(f"{path.name} has no .subckt {top}")
    placed = []
    for line in tops[top][1]:
        if line[0].lower() == "x":
            label, _, cell = instance(line)
            if cell in circuits:
                given = line_parameters(line.split()[1:])
                unknown = sorted(set(given) - set(defaults.get(cell, {})))
                if unknown:
                    raise MeasurementError(f"{label} sets {', '.join(unknown)}, which {cell} does not take")
                placed.append((cell, {**defaults.get(cell, {}), **given}))

    found = {}
    for name in ("RTX", "RANT", "RRX", "RTXRETURN", "RRXRETURN"):
        lines = [line for cell, _ in placed for line in circuits[cell][1]
                 if re.fullmatch(rf"(?i){name}", line.split()[0])]
        if len(lines) != 1 or len(lines[0].split()) != 4:
            raise MeasurementError(f"the cells of {top} hold {len(lines)} lines {name} R1 R2 VALUE, not one")
        found[name.lower()] = spice_number(lines[0].split()[3])

    tanks = [(cell, values) for cell, values in placed if any(line[0].lower() == "l" for line in circuits[cell][1])]
    if len(tanks) != 1:
        raise MeasurementError(f"{top} places {len(tanks)} cells of inductors, not one")
    cell, values = tanks[0]
    lines = circuits[cell][1]
    for name in ("l1", "l2"):
        if name not in values:
            raise MeasurementError(f"{cell} takes no parameter {name}")
        found[name] = spice_number(values[name])
        inductor = [line for line in lines if line.split()[0].lower() == name and line.split()[3:] == [f"{{{name}}}"]]
        if len(inductor) != 1:
            raise MeasurementError(f"{cell} has no single line {name.upper()} N1 N2 {{{name}}}")
        loss = [re.fullmatch(rf"(?i)RL{name[1]}\s+\S+\s+\S+\s+\{{6\.2832\*(\S+?)\*{name}/(\S+?)\}}", line)
                for line in lines]
        loss = [match for match in loss if match]
        if len(loss) != 1:
            raise MeasurementError(f"{cell} has no single line RL{name[1]} ... {{6.2832*F*{name}/Q}}")
        found[f"{name}_q_hz"], found[f"{name}_q"] = (spice_number(part) for part in loss[0].groups())
    if (found["l1_q"], found["l1_q_hz"]) != (found["l2_q"], found["l2_q_hz"]):
        raise MeasurementError("L1 and L2 are given different Q")
    for name, value in found.items():
        if not value > 0:
            raise MeasurementError(f"{name} is {value:g}, not positive")
    return found


def switch_deck(mode, header, netlist, root, top=TOP):
    """The whole switch on transistors, three-port S-parameters across the band."""
    variant = arms.variant_of(netlist, root, top)
    vectors = " ".join(f"S_{row}_{column}" for row in range(1, 4) for column in range(1, 4))
    return "\n".join([f"* {variant.top} whole switch, {mode} mode",
                      *arms.switch(mode, header, netlist, variant),
                      f"VTX tx 0 dc 0 ac 1 portnum 1 z0 {Z0:g}",
                      f"VANT ant 0 dc 0 ac 1 portnum 2 z0 {Z0:g}",
                      f"VRX rx 0 dc 0 ac 1 portnum 3 z0 {Z0:g}",
                      ".control",
                      "set wr_singlescale",
                      "set wr_vecnames",
                      "sp lin 40 2.402G 2.480G",
                      f"wrdata switch_{mode}.txt {vectors}",
                      ".endc", ".end", ""])


def operating_deck(state, header, netlist, root, vdd, top=TOP):
    """The whole switch through its gate driver, the logic stand-in held in one enable state, at DC."""
    variant = arms.variant_of(netlist, root, top)
    tx, rx = ENABLES[state]
    lines = [f"* {variant.top} whole switch, gate levels with en_tx {tx} and en_rx {rx}",
             *arms.switch("tx", header, netlist, variant),
             f"RPA tx 0 {Z0:g}", f"RANT ant 0 {Z0:g}", f"RLNA rx 0 {Z0:g}",
             ".control",
             "set num_threads=1",
             f"alter vlogictx dc = {tx * vdd:.6g}",
             f"alter vlogicrx dc = {rx * vdd:.6g}",
             "op",
             "let supply = v(vdd)",
             "print supply"]
    for gate, node in variant.bench_nodes(GATES).items():
        lines += [f"let {gate} = v({node})", f"print {gate}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def gate_levels(log):
    """{gate: level over the supply} from the log of one operating point deck."""
    check_operating_point(log, "the gate levels")
    values = {}
    for name in ("supply", *GATES):
        found = re.findall(rf"(?im)^{name}\s*=\s*(\S+)\s*$", log)
        if len(found) != 1:
            raise MeasurementError(f"the operating point log gives {len(found)} values of {name}, not one")
        try:
            values[name] = float(found[0])
        except ValueError:
            raise MeasurementError(f"the operating point log gives {name} = '{found[0]}'") from None
        if not math.isfinite(values[name]):
            raise MeasurementError(f"the operating point log gives {name} = {found[0]}")
    supply = values.pop("supply")
    if not supply > 0:
        raise MeasurementError(f"the supply is {supply:g} V at the operating point")
    levels = {gate: value / supply for gate, value in values.items()}
    for gate, level in levels.items():
        if not -RAIL_MARGIN <= level <= 1 + RAIL_MARGIN:
            raise MeasurementError(f"{gate} sits at {level:.4g} of the supply, outside the rails")
    return levels


def mode_drives(levels):
    """{state: drive of m1..m4} from {state: {gate: level over the supply}} of every enable state."""
    if set(levels) != set(ENABLES):
        raise MeasurementError(f"need the gate levels of {sorted(ENABLES)}, got {sorted(levels)}")
    gate_of = dict(zip(GATE_ORDER, GATES))
    return {state: tuple(levels[state][gate_of[arm]] for arm in ARMS) for state in ENABLES}


def emf(dbm):
    """Peak EMF of a 50 ohm source with this available power."""
    return math.sqrt(8 * Z0 * 1e-3 * 10 ** (dbm / 10))


def compression_deck(header, netlist, root, levels=COMPRESSION_DBM, top=TOP):
    """TX mode through the gate driver, the PA tone stepped through levels (dBm) with 2 ns ramps.

    The envelope is a pwl() of time inside the B source, not a PWL source:
    ngspice then sets no breakpoint at the steps, where a 16 ps maximum step
    ran into 'timestep too small'.
    """
    variant = arms.variant_of(netlist, root, top)
    points = []
    for step, dbm in enumerate(levels):
        start = step * COMPRESSION_DWELL
        points.append(f"{start + 2e-9 if step else 0:.6g}, {emf(dbm):.6g}")
        points.append(f"{start + COMPRESSION_DWELL:.6g}, {emf(dbm):.6g}")
    stop = len(levels) * COMPRESSION_DWELL
    return "\n".join([f"* {variant.top} whole switch, TX mode, stepped PA tone",
                      *arms.switch("tx", header, netlist, variant),
                      f"BPA pa_emf 0 V = pwl(time, {', '.join(points)}) * sin(2 * pi * {FREQ:g} * time)",
                      f"RPA pa_emf tx {Z0:g}", f"RANT ant 0 {Z0:g}", f"RLNA rx 0 {Z0:g}",
                      f".options reltol={COMPRESSION_RELTOL:g}",
                      ".control",
                      "set num_threads=1",
                      f"tran 2p {stop * 1e9:.6g}n 0 16p",
                      "set wr_singlescale",
                      "set wr_vecnames",
                      "wrdata compression.txt v(pa_emf) v(ant)",
                      ".endc", ".end", ""])


# Bounds of the limiter's shape p
RAPP_P_RANGE = (0.3, 20.0)


def rapp_drop_db(amplitude, a_sat, p):
    return (10 / p) * np.log10(1 + (np.asarray(amplitude) / a_sat) ** (2 * p))


def fit_rapp(power_dbm, gain_db):
    """Rapp limiter on the incident wave amplitude a: gain falls by (10/p) log10(1 + (a/a_sat)^2p) dB.

    Fitted in dB to every step after the first, which sets the small-signal gain.

    When no step is 1 dB below the small-signal gain, the sweep shows no
    compression, and we put the limiter's 1 dB point at the top of the sweep
    with the steepest shape (p = 20). The model then stays within 0.01 dB of
    linear up to the step below the top and compresses no earlier than the
    switch has been shown not to. A driver fault that turns the TX shunt arm
    on gives such a sweep, and the bench must still print the model's loss.
    """
    from scipy.optimize import least_squares

    power_dbm = np.asarray(power_dbm, dtype=float)
    drop = np.asarray(gain_db, dtype=float) - gain_db[0]
    amplitude = np.sqrt(2 * Z0 * 1e-3 * 10 ** (power_dbm / 10))

    if not np.any(drop[1:] <= -1.0):
        p = RAPP_P_RANGE[1]
        a_sat = amplitude[-1] / (10 ** (p / 10) - 1) ** (1 / (2 * p))
        error = -rapp_drop_db(amplitude[1:], a_sat, p) - drop[1:]
        return {"a_sat": float(a_sat), "p": float(p), "rms_error_db": float(np.sqrt(np.mean(error ** 2))),
                "within_sweep": False}
    if drop[-1] > -0.2:
        raise MeasurementError(f"the gain is {-drop.min():.3g} dB down within the sweep but only "
                               f"{0.0 - drop[-1]:.3g} dB down at {power_dbm[-1]:.3g} dBm, which no limiter fits")

    def residual(x):
        a_sat, p = np.exp(x)
        return -rapp_drop_db(amplitude[1:], a_sat, p) - drop[1:]

    # start where the gain is 1 dB down
    start = amplitude[np.argmax(drop <= -1.0)]
    fit = least_squares(residual, np.log([start, 2.0]), bounds=(np.log([1e-3, RAPP_P_RANGE[0]]),
                                                                 np.log([1e3, RAPP_P_RANGE[1]])))
    if not fit.success:
        raise MeasurementError(f"the limiter fit failed: {fit.message}")
    a_sat, p = np.exp(fit.x)
    return {"a_sat": float(a_sat), "p": float(p), "rms_error_db": float(np.sqrt(np.mean(fit.fun ** 2))),
            "within_sweep": True}


def limiter(power, gain, earlier_gain):
    """(Rapp limiter, the switch's P1dB in dBm) of the compression sweep.

    With no compression within the sweep the switch's P1dB reads as the top
    of the sweep, like the limiter's, once every step has settled.
    """
    return fit_rapp(power, gain), compression.p1db_or_top(power, gain, earlier_gain)["p1db_dbm"]


def compression_levels(levels, power, gain, earlier_gain, ceiling=COMPRESSION_CEILING_DBM):
    """The levels of the next compression sweep, or None where this one reaches COMPRESSION_MARGIN_DB past P1dB."""
    rapp, p1db = limiter(power, gain, earlier_gain)
    top = levels[-1]
    if rapp["within_sweep"] and p1db <= top - COMPRESSION_MARGIN_DB:
        return None
    if top >= ceiling:
        if rapp["within_sweep"]:
            raise MeasurementError(f"the switch compresses at {p1db:.3g} dBm, less than {COMPRESSION_MARGIN_DB:g} dB "
                                   f"below the sweep's ceiling of {ceiling:g} dBm")
        return None
    added = [min(top + COMPRESSION_RISE_DB * (step + 1), ceiling) for step in range(COMPRESSION_ROUND)]
    return [*levels, *sorted(set(added))]


def time_constants(tails, members):
    """{arm: (gate on, gate off, body on, body off)} in ns, the slowest of the arm's devices' tails."""
    return {arm: tuple(max(tails[name][node, state] for name in members[arm])
                       for node in ("gate", "body") for state in ("on", "off"))
            for arm in ARMS}


def parameters(corner, elements, taus, rapp, parts, drives):
    """The model's parameter file: a task that sets every parameter of one corner."""
    def pair(name, index, value):
        return [f"    {name}_g[{index}] = {value[0]:.9g};", f"    {name}_c[{index}] = {value[1]:.9g};"]

    lines = [f"// jalousie_model parameters at corner {corner}. Do not edit.",
             "// Written by python3 -m jalousie_meas model from simulations at this corner: the extracted",
             "// core's admittance, the tails of the arms' step responses, and the whole switch's gate",
             "// levels and compression.",
             "",
             "  task automatic load_parameters;",
             f'    corner = "{corner}";',
             f"    characterised_hz = {FREQ:.9g};",
             "",
             "    // core pins, every arm off: G (S) and C (F) to ground"]
    for index, pin in enumerate(PINS):
        lines += pair("pin", index, elements["pin"][pin])
    for index, arm in enumerate(ARMS):
        element = elements["arm"][arm]
        lines += ["", f"    // {arm}: branch off and on, shunt change at drain and source when on"]
        lines += pair("arm_off", index, element["off"]) + pair("arm_on", index, element["on"])
        lines += pair("arm_drain", index, element["drain"]) + pair("arm_source", index, element["source"])
        for kind in ("g", "c"):
            lines += [f"    drive_{kind}[{index}][{point}] = {value:.6f};"
                      for point, value in enumerate(element[f"drive_{kind}"])]
        gate_on, gate_off, body_on, body_off = taus[arm]
        lines += [f"    tau_gate_on[{index}] = {gate_on:.6g};", f"    tau_gate_off[{index}] = {gate_off:.6g};",
                  f"    tau_body_on[{index}] = {body_on:.6g};", f"    tau_body_off[{index}] = {body_off:.6g};"]
    lines += ["", "    // arm drives that the gate driver makes, by enables"]
    for state, (tx, rx) in ENABLES.items():
        lines += [f"    mode_drive[{2 * tx + rx}][{index}] = {value:.9g};  // {state} {arm}"
                  for index, (arm, value) in enumerate(zip(ARMS, drives[state]))]
    lines += ["",
              "    // TX compression, incident wave amplitude in V",
              f"    rapp_a_sat = {rapp['a_sat']:.9g};",
              f"    rapp_p = {rapp['p']:.9g};",
              "",
              "    // off-core parts and drawn path resistance",
              f"    wire_tx = {parts['rtx']:.9g};",
              f"    wire_ant = {parts['rant']:.9g};",
              f"    wire_rx = {parts['rrx']:.9g};",
              f"    wire_tx_return = {parts['rtxreturn']:.9g};",
              f"    wire_rx_return = {parts['rrxreturn']:.9g};",
              f"    l1 = {parts['l1']:.9g};",
              f"    l2 = {parts['l2']:.9g};",
              f"    tank_q = {parts['l1_q']:.9g};",
              f"    tank_q_hz = {parts['l1_q_hz']:.9g};",
              f"    port_r = {Z0:.9g};",
              "  endtask",
              ""]
    return "\n".join(lines)


def network(elements, parts, drive, freq=FREQ):
    """S-parameters of the model's equivalent circuit with every arm at its drive (0 off, 1 on).

    The drive of each enable state is the bench's "mode_drive" of that corner.

    The same nodal equations as model/jalousie_model.sv, solved with numpy:
    {"s_ant_tx", "s_rx_tx", "s_ant_ant", "s_rx_ant", "s_tx_tx", "s_tx_ant"}.
    """
    omega = 2 * math.pi * freq
    nodes = {"tx": 0, "ant": 1, "rx": 2, "tx_pin": 3, "ant_pin": 4, "rx_pin": 5, "tx_return": 6, "rx_return": 7}
    pins = {"tx": "tx_pin", "ant": "ant_pin", "rx": "rx_pin", "tx_return": "tx_return", "rx_return": "rx_return"}
    y = np.zeros((8, 8), dtype=complex)

    def stamp(a, b, value):
        a = nodes[a]
        y[a, a] += value
        if b is not None:
            b = nodes[b]
            y[b, b] += value
            y[a, b] -= value
            y[b, a] -= value

    for port in ("tx", "ant", "rx"):
        stamp(port, None, 1 / Z0)
    stamp("tx", "tx_pin", 1 / parts["rtx"])
    stamp("ant", "ant_pin", 1 / parts["rant"])
    stamp("rx", "rx_pin", 1 / parts["rrx"])
    stamp("tx_return", None, 1 / parts["rtxreturn"])
    stamp("rx_return", None, 1 / parts["rrxreturn"])
    for node, inductance in (("tx", parts["l1"]), ("rx", parts["l2"])):
        loss = 2 * math.pi * parts["l1_q_hz"] * inductance / parts["l1_q"]
        stamp(node, None, 1 / (loss + 1j * omega * inductance))
    for pin, (g, c) in elements["pin"].items():
        stamp(pins[pin], None, g + 1j * omega * c)
    points = np.linspace(0, 1, DRIVE_POINTS)
    for arm, u in zip(ARMS, drive):
        element = elements["arm"][arm]
        share_g = np.interp(u, points, element["drive_g"])
        share_c = np.interp(u, points, element["drive_c"])
        drain, source = (pins[pin] for pin in ARM_PINS[arm])
        stamp(drain, source, element["off"][0] + share_g * (element["on"][0] - element["off"][0])
              + 1j * omega * (element["off"][1] + share_c * (element["on"][1] - element["off"][1])))
        stamp(drain, None, share_g * element["drain"][0] + 1j * omega * share_c * element["drain"][1])
        stamp(source, None, share_g * element["source"][0] + 1j * omega * share_c * element["source"][1])

    current = np.zeros((8, 2), dtype=complex)
    current[nodes["tx"], 0] = current[nodes["ant"], 1] = 2 / Z0
    v = np.linalg.solve(y, current)
    return {"s_ant_tx": v[1, 0], "s_rx_tx": v[2, 0], "s_tx_tx": v[0, 0] - 1,
            "s_ant_ant": v[1, 1] - 1, "s_rx_ant": v[2, 1], "s_tx_ant": v[0, 1]}


def figures_from(log):
    """{name: value} of every 'name = number' line that the model's testbench prints."""
    found = {}
    for name, value in re.findall(r"(?m)^(model_\w+) = (\S+)\s*$", log):
        if name in found:
            raise MeasurementError(f"the model testbench prints {name} twice")
        try:
            found[name] = float(value)
        except ValueError:
            raise MeasurementError(f"the model testbench prints {name} = '{value}'") from None
    return found


def run_model(folder, root, iverilog="iverilog", vvp="vvp"):
    """The model's tone testbench, compiled against the parameter file in folder."""
    folder = Path(folder)
    sources = [str(Path(root) / name) for name in MODEL_FILES]
    binary = folder / "model_tone.vvp"
    built = subprocess.run([iverilog, "-g2012", "-Wall", "-Wno-timescale", "-I", str(folder),
                            "-o", str(binary), *sources], capture_output=True, text=True)
    if built.returncode != 0:
        raise MeasurementError(f"iverilog failed on the model: {(built.stderr or built.stdout).strip()}")
    done = subprocess.run([vvp, "-n", str(binary)], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "model_tone.log").write_text(log)
    if done.returncode != 0 or re.search(r"(?im)^(error|fatal)", log):
        raise MeasurementError(f"the model testbench failed (exit {done.returncode}), see model_tone.log")
    wanted = ("model_tx_il_db", "model_tx_isolation_db", "model_rx_il_db", "model_p1db_dbm")
    found = figures_from(log)
    missing = [name for name in wanted if name not in found]
    if missing:
        raise MeasurementError(f"the model testbench printed no {', '.join(missing)}")
    return found


def compression_steps(folder, levels=COMPRESSION_DBM):
    """Power and gains of every step of levels, from compression.txt and its deck compression.sp."""
    folder = Path(folder)
    return compression.record_gains(
        read_wrdata(folder / "compression.txt"), read_deck(folder / "compression.sp"), "pa_emf", "ant",
        FREQ, COMPRESSION_DWELL, COMPRESSION_WINDOW, Z0, len(levels))


def measure(folder, header, netlist, root, corner, vdd, ngspice="ngspice", top=TOP,
            ceiling=COMPRESSION_CEILING_DBM):
    folder = Path(folder)
    variant = arms.variant_of(netlist, root, top)

    # gate levels through the driver in every enable state, one deck each
    levels = {}
    for state in ENABLES:
        log = ngspice_run(folder, f"op_{state}", operating_deck(state, header, netlist, variant, vdd), ngspice)
        levels[state] = gate_levels(log)
    drives = mode_drives(levels)

    # core admittance in every drive state
    states = drive_states()
    ngspice_run(folder, "core", core_deck(header, netlist, vdd, states, variant), ngspice)
    elements = equivalent({state: admittance(read_wrdata(folder / f"core_{state}.txt")) for state in states})

    # gate and body time constants, the slowest device of each arm
    on = arms.states(folder, header, netlist, variant, ngspice)
    taus = time_constants(arms.step_tails(folder, header, netlist, variant, on, ngspice), arm_members(variant))

    # compression of the whole switch, the sweep raised until it runs past P1dB
    sweep = list(COMPRESSION_DBM)
    while sweep:
        log = ngspice_run(folder, "compression", compression_deck(header, netlist, variant, sweep), ngspice)
        check_operating_point(log, "compression.log", transients=1)
        power, gain, earlier_gain = compression_steps(folder, sweep)
        sweep, done = compression_levels(sweep, power, gain, earlier_gain, ceiling), sweep
    rapp, switch_p1db = limiter(power, gain, earlier_gain)

    # the model at this corner
    parts = off_core(root, top)
    (folder / PARAMS_NAME).write_text(parameters(corner, elements, taus, rapp, parts, drives))
    (folder / "jalousie_model_params.json").write_text(json.dumps(
        {"corner": corner, "elements": elements, "taus": taus, "rapp": rapp, "parts": parts,
         "mode_drive": drives}, indent=1))
    model = run_model(folder, root)

    # the whole switch on transistors, compared last
    transistor = {}
    for mode in ("tx", "rx"):
        ngspice_run(folder, f"switch_{mode}", switch_deck(mode, header, netlist, variant), ngspice)
        transistor[mode] = sparams.measure(sparams.network(read_wrdata(folder / f"switch_{mode}.txt")), mode)

    return {
        "tx_il_error_db": abs(model["model_tx_il_db"] - transistor["tx"]["il_db"]),
        "tx_il_db": transistor["tx"]["il_db"],
        "model_tx_il_db": model["model_tx_il_db"],
        "rx_il_error_db": abs(model["model_rx_il_db"] - transistor["rx"]["il_db"]),
        "model_rx_il_db": model["model_rx_il_db"],
        "model_tx_isolation_db": model["model_tx_isolation_db"],
        "switch_p1db_dbm": switch_p1db,
        "model_p1db_dbm": model["model_p1db_dbm"],
        "compression_top_dbm": float(done[-1]),
        "rapp_p": rapp["p"],
        "rapp_error_db": rapp["rms_error_db"],
    }
