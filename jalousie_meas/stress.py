"""Voltage across every switch device and harmonics at the antenna, with the PA tone at its rated power."""

import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import arms
from .decks import read_deck
from .errors import MeasurementError
from .model import emf
from .netlist import instance, subcircuits
from .ngspice import run as ngspice_run
from .tones import Waveform, whole_cycles
from .wrdata import read_wrdata

FREQ = 2.44e9
Z0 = 50.0
DEVICE_MODELS = ("sky130_fd_pr__nfet_01v8", "nfet_01v8")
CORE = "jalousie_core"
TOP = "jalousie"
# VSS is the core's only substrate tap
SUBSTRATE = "vss"

# The time step is a whole fraction of the period, so the samples stay in
# step with the tone. At ngspice's default reltol of 1e-3 the forward bias
# and H3 kept moving with every halving of the step down to 512 steps a
# period, so the decks set reltol to 1e-5 (design failure note "Harmonics
# moved with the time step").
TONE_STEPS_PER_PERIOD = 128
SWEEP_STEPS_PER_PERIOD = 64
MIN_STEPS_PER_PERIOD = 16
RELTOL = 1e-5
WINDOW = 40 / FREQ
RAMP = 2e-9
TONE_STOP = 100e-9
SETTLED_V = 0.003

# Forward bias sweep, 1 dB steps around the rated power
FORWARD_LIMIT_V = 0.3
SWEEP_BELOW_DB = 6
SWEEP_ABOVE_DB = 6
SWEEP_FIRST = 70e-9
SWEEP_DWELL = 45e-9

# Dense points per sample interval where a peak is read off the spline
PEAK_REFINE = 8


@dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str
    source: str
    body: str
    well: str


# Netlist

def fingers(circuits, name, nets=None, prefix="", depth=0):
    """(drain, gate, source, body) of every nfet_01v8 under a subcircuit, in its own net names.

    Nets inside a subcircuit instance are named as ngspice names them, x1.net.
    """
    if depth > 10:
        raise MeasurementError(f"subcircuits nest more than ten deep at {prefix}")
    ports, lines = circuits[name]
    nets = nets or {port: port for port in ports}

    def outer(net):
        return net if net == "0" else nets.get(net, prefix + net)

    found = []
    for line in lines:
        if line[0].lower() not in "xm":
            continue
        label, nodes, model = instance(line)
        nodes = [outer(node) for node in nodes]
        if model in DEVICE_MODELS:
            if len(nodes) != 4:
                raise MeasurementError(f"'{line}' gives nfet_01v8 {len(nodes)} nodes, not four")
            found.append(tuple(nodes))
        elif line[0].lower() == "x" and model in circuits:
            inner = circuits[model][0]
            if len(inner) != len(nodes):
                raise MeasurementError(f"'{line}' joins {len(nodes)} nets to the {len(inner)} ports of {model}")
            found += fingers(circuits, model, dict(zip(inner, nodes)), f"{prefix}{label}.", depth + 1)
    return found


def devices(netlist_text):
    """The switch devices of the core: its nfet_01v8 fingers grouped by gate net and body net.

    A device is named after its body net body_NAME, and its deep n-well is dnw_NAME.
    Drain and source are its two other nets, the one earlier in the core's port list
    (or else in name order) taken as the drain, whichever way each finger was written.
    """
    circuits = subcircuits(netlist_text)
    if CORE not in circuits:
        raise MeasurementError(f"the netlist has no .subckt {CORE}")
    ports, lines = circuits[CORE]
    order = {port: index for index, port in enumerate(ports)}

    groups = {}
    for drain, gate, source, body in fingers(circuits, CORE):
        if drain == source:
            raise MeasurementError(f"a finger on gate {gate} has drain and source both on {drain}")
        groups.setdefault((gate, body), set()).update((drain, source))
    if not groups:
        raise MeasurementError(f"the {CORE} in the netlist holds no nfet_01v8")

    nets = set(ports)
    for line in lines:
        nets.update(field.lower() for field in line.split()[1:])

    found = {}
    for (gate, body), channel in groups.items():
        if len(channel) != 2:
            raise MeasurementError(f"the fingers on gate {gate} and body {body} join "
                                   f"{len(channel)} channel nets ({', '.join(sorted(channel))}), not two")
        drain, source = sorted(channel, key=lambda net: (order.get(net, len(order)), net))
        match = re.fullmatch(r"body_(\w+)", body)
        if not match:
            raise MeasurementError(f"body net {body} of gate {gate} is not named body_NAME")
        name = match[1]
        if name in found:
            raise MeasurementError(f"body {body} belongs to gates {found[name].gate} and {gate}")
        well = f"dnw_{name}"
        if well not in nets:
            raise MeasurementError(f"the {CORE} has no deep n-well {well} for body {body}")
        found[name] = Device(name, drain, gate, source, body, well)
    return [found[name] for name in sorted(found)]


def bench_nodes(nets, core_ports, top_text, dut_line):
    """{core net: node of the bench}, '0' for ground.

    A port of the core is probed at the net it joins in the top level
    (xdut.NET), or at the bench's own net where that is a port of the top
    level too. An inner net of the core is xdut.xcore.NET.
    """
    circuits = subcircuits(top_text)
    if TOP not in circuits:
        raise MeasurementError(f"the top level has no .subckt {TOP}")
    top_ports, lines = circuits[TOP]
    cores = [instance(line) for line in lines if line[0].lower() == "x"]
    cores = [found for found in cores if found[2] == CORE]
    if len(cores) != 1:
        raise MeasurementError(f"the top level places {len(cores)} {CORE}, not one")
    core_label, core_nodes, _ = cores[0]
    if len(core_nodes) != len(core_ports):
        raise MeasurementError(f"the top level joins {len(core_nodes)} nets to the "
                               f"{len(core_ports)} ports of {CORE}")
    joined = dict(zip(core_ports, core_nodes))

    dut_label, dut_nodes, dut_model = instance(dut_line)
    if dut_model != TOP or len(dut_nodes) != len(top_ports):
        raise MeasurementError(f"'{dut_line}' does not place the {len(top_ports)} ports of {TOP}")
    outside = dict(zip(top_ports, dut_nodes))

    found = {}
    for net in nets:
        if net == "0":
            found[net] = "0"
        elif net in joined:
            found[net] = outside.get(joined[net], f"{dut_label}.{joined[net]}")
        else:
            found[net] = f"{dut_label}.{core_label}.{net}"
    return found


def device_nets(devices):
    nets = [SUBSTRATE]
    for device in devices:
        nets += [device.drain, device.gate, device.source, device.body, device.well]
    return list(dict.fromkeys(nets))


# Decks

def envelope(levels, ends):
    """pwl() points of the PA's EMF: each level from the end of the last, ramped in over RAMP."""
    points = [(0.0, 0.0)]
    start = 0.0
    for dbm, end in zip(levels, ends):
        points += [(start + RAMP, emf(dbm)), (end, emf(dbm))]
        start = end
    return points


def deck(name, header, netlist, root, points, step, load, nodes):
    """TX mode, the PA's tone under a pwl() envelope, ANT into 50 ohm or open, RX into 50 ohm.

    The envelope is a pwl() of time inside the B source rather than a PWL
    source, whose breakpoints ran into 'timestep too small'.
    """
    stop = points[-1][0]
    shape = ", ".join(f"{time:.9g}, {value:.6g}" for time, value in points)
    nodes = dict.fromkeys(("pa_emf", "ant", *nodes))
    vectors = " ".join(f"v({node})" for node in nodes if node != "0")
    lines = [f"* jalousie device stress, TX mode, ANT {'into 50 ohm' if load else 'open'}",
             *arms.switch("tx", header, netlist, root),
             f"BPA pa_emf 0 V = pwl(time, {shape}) * sin(2 * pi * {FREQ:g} * time)",
             f"RPA pa_emf tx {Z0:g}"]
    if load:
        lines.append(f"RANT ant 0 {Z0:g}")
    lines += [f"RLNA rx 0 {Z0:g}",
              f".options reltol={RELTOL:g}",
              ".control",
              "set num_threads=1",
              f"tran {step:.9g} {stop:.9g} 0 {step:.9g}",
              "set wr_singlescale",
              "set wr_vecnames",
              f"wrdata {name}.txt {vectors}",
              ".endc", ".end", ""]
    return "\n".join(lines)


def sweep_plan(dbm):
    levels = [dbm + offset for offset in range(-SWEEP_BELOW_DB, SWEEP_ABOVE_DB + 1)]
    ends = [SWEEP_FIRST + index * SWEEP_DWELL for index in range(len(levels))]
    return levels, ends


# Records

def voltages(table, nodes):
    """{core net: samples} from a record, zero for ground."""
    time = table.expect_scale("time")
    return time, {net: np.zeros_like(time) if node == "0" else table.real(node) for net, node in nodes.items()}


def mean(time, values, start, stop):
    """Mean of a sampled signal from start to stop, trapezoidal."""
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    level = np.interp(grid, time, values)
    return float(np.sum(0.5 * (level[1:] + level[:-1]) * np.diff(grid)) / (stop - start))


def check_settled(time, volts, devices, stop, window, where):
    """Refuse a record whose body means moved more than SETTLED_V between its last two windows."""
    if stop - 2 * window < time[0] - 1e-9 * window or stop > time[-1] + 1e-9 * window:
        raise MeasurementError(f"two windows of {window * 1e9:.6g} ns before {stop * 1e9:.6g} ns "
                               f"lie outside the record ({time[0] * 1e9:.6g} to {time[-1] * 1e9:.6g} ns)")
    for device in devices:
        earlier = mean(time, volts[device.body], stop - 2 * window, stop - window)
        last = mean(time, volts[device.body], stop - window, stop)
        if abs(last - earlier) > SETTLED_V:
            raise MeasurementError(f"{where}: {device.body} moved {(last - earlier) * 1e3:.3g} mV between "
                                   f"the last two {window * 1e9:.3g} ns windows, not settled")


def dense(time, volts, nets, start, stop):
    """Every net on a grid PEAK_REFINE times finer than the samples from start to stop, by cubic spline."""
    from scipy.interpolate import CubicSpline

    first = max(int(np.searchsorted(time, start, side="right")) - 2, 0)
    last = min(int(np.searchsorted(time, stop, side="left")) + 2, time.size)
    span = time[first:last]
    keep = np.concatenate(([True], np.diff(span) > 0))
    span = span[keep]
    if span.size < 4:
        raise MeasurementError(f"too few points from {start:.6g} to {stop:.6g} s")
    values = np.column_stack([volts[net][first:last][keep] for net in nets])
    spline = CubicSpline(span, values)

    steps = np.arange((span.size - 1) * PEAK_REFINE + 1) / PEAK_REFINE
    grid = np.interp(steps, np.arange(span.size), span)
    grid = np.unique(np.concatenate(([start, stop], grid[(grid > start) & (grid < stop)])))
    return dict(zip(nets, spline(grid).T))


# Junctions read as their least reverse bias, so for them the lowest is the worst
JUNCTIONS = ("pw_dnw_reverse_min_v", "dnw_sub_reverse_min_v")
STRESSES = ("vds_v", "vgs_v", "vgd_v", "vgb_v", "body_forward_v", *JUNCTIONS)


def stresses(time, volts, devices, start, stop):
    """{device: {stress: its worst from start to stop}}.

    body_forward_v is the body above the lower of drain and source, negative
    if never forward. The junctions are the least of the deep n-well above the
    body (pw_dnw_reverse_min_v) and above the substrate (dnw_sub_reverse_min_v),
    negative where a junction is driven forward.
    """
    grid = dense(time, volts, device_nets(devices), start, stop)
    substrate = grid[SUBSTRATE]
    found = {}
    for device in devices:
        drain, gate, source, body, well = (grid[net] for net in
                                           (device.drain, device.gate, device.source, device.body, device.well))
        found[device.name] = {
            "vds_v": np.max(np.abs(drain - source)),
            "vgs_v": np.max(np.abs(gate - source)),
            "vgd_v": np.max(np.abs(gate - drain)),
            "vgb_v": np.max(np.abs(gate - body)),
            "body_forward_v": np.max(body - np.minimum(drain, source)),
            "pw_dnw_reverse_min_v": np.min(well - body),
            "dnw_sub_reverse_min_v": np.min(well - substrate),
        }
        found[device.name] = {name: float(value) for name, value in found[device.name].items()}
    return found


def case_figures(time, volts, devices, vdd, where, window=WINDOW):
    """Peaks over the last window of a settled record, and which devices are on there."""
    stop = time[-1]
    check_settled(time, volts, devices, stop, window, where)
    peaks = stresses(time, volts, devices, stop - window, stop)
    on = {device.name: mean(time, volts[device.gate], stop - window, stop) > vdd / 2 for device in devices}
    return peaks, on


def harmonics(time, ant, window=WINDOW, r=Z0):
    """Power delivered into r at the tone and at 2f and 3f, dBm, over the last window."""
    whole_cycles(FREQ, window)
    wave = Waveform(time, ant, "ant")
    stop = wave.time[-1]
    found = {}
    for order, name in ((1, "ant_dbm"), (2, "h2_dbm"), (3, "h3_dbm")):
        power = abs(wave.tone(order * FREQ, stop - window, stop)) ** 2 / (2 * r)
        if not power > 0:
            raise MeasurementError(f"ant carries nothing at {order * FREQ / 1e9:.6g} GHz")
        found[name] = float(10 * np.log10(power / 1e-3))
    return found


def sweep_steps(time, source, volts, devices, ends, window=WINDOW, r=Z0):
    """Available power and worst body forward bias of every step, each over its own last window."""
    whole_cycles(FREQ, window)
    wave = Waveform(time, source, "pa_emf")
    power, forward = [], []
    for index, end in enumerate(ends):
        check_settled(time, volts, devices, end, window, f"sweep step {index + 1}")
        available = abs(wave.tone(FREQ, end - window, end)) ** 2 / (8 * r)
        if not available > 0:
            raise MeasurementError(f"sweep step {index + 1} carries no tone")
        power.append(10 * np.log10(available / 1e-3))
        peaks = stresses(time, volts, devices, end - window, end)
        forward.append(max(peak["body_forward_v"] for peak in peaks.values()))
    return np.array(power), np.array(forward)


def crossing(power, forward, limit=FORWARD_LIMIT_V):
    """Power where the forward bias first passes limit, linear between the steps around it."""
    above = np.nonzero(np.asarray(forward) > limit)[0]
    if above.size == 0:
        raise MeasurementError(f"no step passes {limit:g} V forward (at most {np.max(forward):.3g} V, "
                               f"last step at {power[-1]:.3g} dBm)")
    step = int(above[0])
    if step == 0:
        raise MeasurementError(f"the first step, at {power[0]:.3g} dBm, is already "
                               f"{forward[0]:.3g} V forward, past {limit:g} V")
    fraction = (limit - forward[step - 1]) / (forward[step] - forward[step - 1])
    return float(power[step - 1] + fraction * (power[step] - power[step - 1]))


def summary(cases):
    """Worst figures over {case: (peaks, on)}, and every device's own, prefixed with its case."""
    forward, on_gate, off = [], [], []
    junctions = {junction: [] for junction in JUNCTIONS}
    for peaks, on in cases.values():
        for name, peak in peaks.items():
            forward.append(peak["body_forward_v"])
            for junction, values in junctions.items():
                values.append(peak[junction])
            if on[name]:
                on_gate += [peak["vgs_v"], peak["vgd_v"], peak["vgb_v"]]
            else:
                off += [peak["vds_v"], peak["vgs_v"], peak["vgd_v"]]
    if not on_gate or not off:
        raise MeasurementError(f"need devices both on and off, found {len(on_gate) // 3} on "
                               f"and {len(off) // 3} off")
    found = {"body_forward_v": max(forward), "on_gate_peak_v": max(on_gate), "off_peak_v": max(off),
             **{junction: min(values) for junction, values in junctions.items()}}
    for case, (peaks, _) in cases.items():
        for name, peak in peaks.items():
            found.update({f"{case}_{name}_{stress}": peak[stress] for stress in STRESSES})
    return found


# Bench

def check_steps(steps_per_period, where):
    if steps_per_period != int(steps_per_period):
        raise MeasurementError(f"{where}: {steps_per_period} steps a period is not a whole number")
    if steps_per_period < MIN_STEPS_PER_PERIOD:
        raise MeasurementError(f"{where}: {steps_per_period} steps a period is below {MIN_STEPS_PER_PERIOD}")


def measure(folder, header, netlist, root, vdd, dbm, steps_per_period=TONE_STEPS_PER_PERIOD, ngspice="ngspice"):
    """Figures of the rated tone with ANT matched and open, and the forward bias limit from the sweep.

    steps_per_period sets the time step of the two rated-tone runs; the sweep keeps SWEEP_STEPS_PER_PERIOD.
    """
    check_steps(steps_per_period, "the rated tone")
    check_steps(SWEEP_STEPS_PER_PERIOD, "the sweep")
    folder = Path(folder)
    text = Path(netlist).read_text()
    found = devices(text)
    dut = [line for line in arms.switch("tx", header, netlist, root) if line.lower().startswith("xdut ")]
    if len(dut) != 1:
        raise MeasurementError(f"the switch's deck lines place {len(dut)} XDUT, not one")
    nodes = bench_nodes(device_nets(found), subcircuits(text)[CORE][0],
                        (Path(root) / "circuits/jalousie.spice").read_text(), dut[0])

    def simulate(name, points, step, load):
        ngspice_run(folder, name, deck(name, header, netlist, root, points, step, load, nodes.values()), ngspice)
        table = read_wrdata(folder / f"{name}.txt")
        time, volts = voltages(table, nodes)
        read_deck(folder / f"{name}.sp").check_end(time, f"{name}.txt")
        return table, time, volts

    # the rated tone, ANT matched and open
    cases = {}
    for case, load in (("matched", True), ("open", False)):
        table, time, volts = simulate(f"stress_{case}", envelope([dbm], [TONE_STOP]),
                                      1 / FREQ / steps_per_period, load)
        cases[case] = case_figures(time, volts, found, vdd, f"ANT {case}")
        if load:
            result = harmonics(time, table.real("ant"))

    # forward bias against PA power, ANT matched
    levels, ends = sweep_plan(dbm)
    table, time, volts = simulate("stress_sweep", envelope(levels, ends), 1 / FREQ / SWEEP_STEPS_PER_PERIOD,
                                  True)
    power, forward = sweep_steps(time, table.real("pa_emf"), volts, found, ends)
    result["body_forward_limit_dbm"] = crossing(power, forward)

    result.update(summary(cases))
    return result
