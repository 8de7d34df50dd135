"""Voltage across every switch device and harmonics at the antenna, with the PA tone at its rated power."""

from pathlib import Path

import numpy as np

from . import arms
from .decks import read_deck
from .errors import MeasurementError
from .model import emf
from .ngspice import check_operating_point, run as ngspice_run
from .tones import Waveform, whole_cycles
from .variant import TOP, Device
from .wrdata import read_wrdata

FREQ = 2.44e9
Z0 = 50.0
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

# The rated power keeps every device in the range of the kit's nfet_01v8
# models. An off device stays within OFF_LIMIT_V across any two of its
# terminals and FORWARD_LIMIT_V of body forward bias, and every well junction
# stays reverse biased.
OFF_LIMIT_V = 1.95
JUNCTION_LIMIT_V = 0.0

# Dense points per sample interval where a peak is read off the spline
PEAK_REFINE = 8


# Netlist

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


def deck(name, header, netlist, root, points, step, load, nodes, top=TOP):
    """TX mode, the PA's tone under a pwl() envelope, ANT into 50 ohm or open, RX into 50 ohm.

    The envelope is a pwl() of time inside the B source rather than a PWL
    source, whose breakpoints ran into 'timestep too small'.
    """
    variant = arms.variant_of(netlist, root, top)
    stop = points[-1][0]
    shape = ", ".join(f"{time:.9g}, {value:.6g}" for time, value in points)
    nodes = dict.fromkeys(("pa_emf", "ant", *nodes))
    vectors = " ".join(f"v({node})" for node in nodes if node != "0")
    lines = [f"* {variant.top} device stress, TX mode, ANT {'into 50 ohm' if load else 'open'}",
             *arms.switch("tx", header, netlist, variant),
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


def sweep_steps(time, source, volts, devices, ends, vdd, window=WINDOW, r=Z0):
    """Available power and (peaks, on) of every step, each over its own last window."""
    whole_cycles(FREQ, window)
    wave = Waveform(time, source, "pa_emf")
    power, steps = [], []
    for index, end in enumerate(ends):
        check_settled(time, volts, devices, end, window, f"sweep step {index + 1}")
        available = abs(wave.tone(FREQ, end - window, end)) ** 2 / (8 * r)
        if not available > 0:
            raise MeasurementError(f"sweep step {index + 1} carries no tone")
        power.append(10 * np.log10(available / 1e-3))
        peaks = stresses(time, volts, devices, end - window, end)
        on = {device.name: mean(time, volts[device.gate], end - window, end) > vdd / 2 for device in devices}
        steps.append((peaks, on))
    return np.array(power), steps


def forward_bias(steps):
    """Worst body forward bias of any device, on or off, in every step."""
    return np.array([max(peak["body_forward_v"] for peak in peaks.values()) for peaks, _ in steps])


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
    return interpolated(power, limit - np.asarray(forward), step)


def interpolated(power, margin, step):
    """Power where margin, positive at step - 1 and negative at step, passes zero, linear between the two."""
    fraction = margin[step - 1] / (margin[step - 1] - margin[step])
    return float(power[step - 1] + fraction * (power[step] - power[step - 1]))


def off_worst(peaks, on, stresses):
    """Largest of the given stresses over the devices that are off."""
    values = [peak[name] for device, peak in peaks.items() if not on[device] for name in stresses]
    if not values:
        raise MeasurementError("no device is off")
    return max(values)


def limit_margins(peaks, on):
    """{limit: how far inside it the worst device stays, V}, negative past it."""
    return {
        f"off |Vds|, |Vgs| or |Vgd| at most {OFF_LIMIT_V:g} V":
            OFF_LIMIT_V - off_worst(peaks, on, ("vds_v", "vgs_v", "vgd_v")),
        f"off body forward bias at most {FORWARD_LIMIT_V:g} V":
            FORWARD_LIMIT_V - off_worst(peaks, on, ("body_forward_v",)),
        f"well junctions at least {JUNCTION_LIMIT_V:g} V reverse":
            min(peak[junction] for peak in peaks.values() for junction in JUNCTIONS) - JUNCTION_LIMIT_V,
    }


def rated_power(power, steps):
    """Highest power at which every device stays inside the limits, linear between the steps around it.

    Where no step of the sweep goes past a limit, the sweep's last step is
    the highest power shown to hold, and that is the figure.
    """
    margins = [limit_margins(peaks, on) for peaks, on in steps]
    first = margins[0]
    failed = [limit for limit, margin in first.items() if margin < 0]
    if failed:
        raise MeasurementError(f"the first step, at {power[0]:.3g} dBm, is already past {failed[0]} "
                               f"(by {-first[failed[0]]:.3g} V)")
    rated = float(power[-1])
    for limit in first:
        values = np.array([margin[limit] for margin in margins])
        past = np.nonzero(values < 0)[0]
        if past.size:
            rated = min(rated, interpolated(power, values, int(past[0])))
    return rated


def summary(cases):
    """Worst figures over {case: (peaks, on)}, each case's worst off device, and every device's own.

    Each device's figures are prefixed with its case.
    """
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
    for case, (peaks, on) in cases.items():
        found[f"off_peak_{case}_v"] = off_worst(peaks, on, ("vds_v", "vgs_v", "vgd_v"))
        found[f"off_body_forward_{case}_v"] = off_worst(peaks, on, ("body_forward_v",))
    for case, (peaks, _) in cases.items():
        for name, peak in peaks.items():
            found.update({f"{case}_{name}_{stress}": peak[stress] for stress in STRESSES})
    return found


def shares(peaks, stacks, case):
    """Each member's share of its stack's sum of |Vds| peaks, for every stack of more than one device."""
    found = {}
    for _, members in stacks:
        if len(members) < 2:
            continue
        total = sum(peaks[device.name]["vds_v"] for device in members)
        if not total > 0:
            raise MeasurementError(f"the stack {', '.join(device.name for device in members)} "
                                   f"carries no drain to source voltage")
        found.update({f"{case}_{device.name}_share": peaks[device.name]["vds_v"] / total for device in members})
    return found


# Bench

def check_steps(steps_per_period, where):
    if steps_per_period != int(steps_per_period):
        raise MeasurementError(f"{where}: {steps_per_period} steps a period is not a whole number")
    if steps_per_period < MIN_STEPS_PER_PERIOD:
        raise MeasurementError(f"{where}: {steps_per_period} steps a period is below {MIN_STEPS_PER_PERIOD}")


def measure(folder, header, netlist, root, vdd, dbm, steps_per_period=TONE_STEPS_PER_PERIOD, ngspice="ngspice",
            top=TOP, sweep_steps_per_period=None):
    """Figures of the rated tone with ANT matched and open, and the limits in power from the sweep.

    steps_per_period sets the time step of the two rated-tone runs, and
    sweep_steps_per_period that of the sweep (SWEEP_STEPS_PER_PERIOD unless given).
    """
    sweep_steps_per_period = sweep_steps_per_period or SWEEP_STEPS_PER_PERIOD
    check_steps(steps_per_period, "the rated tone")
    check_steps(sweep_steps_per_period, "the sweep")
    folder = Path(folder)
    variant = arms.variant_of(netlist, root, top)
    found = variant.devices
    nodes = variant.bench_nodes(device_nets(found))

    def simulate(name, points, step, load):
        log = ngspice_run(folder, name, deck(name, header, netlist, variant, points, step, load, nodes.values()),
                          ngspice)
        check_operating_point(log, f"{name}.log", transients=1)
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

    # the limits against PA power, ANT matched
    levels, ends = sweep_plan(dbm)
    table, time, volts = simulate("stress_sweep", envelope(levels, ends), 1 / FREQ / sweep_steps_per_period,
                                  True)
    power, steps = sweep_steps(time, table.real("pa_emf"), volts, found, ends, vdd)
    result["body_forward_limit_dbm"] = crossing(power, forward_bias(steps))
    result["rated_dbm"] = rated_power(power, steps)

    result.update(summary(cases))
    result.update(shares(cases["matched"][0], variant.chains(), "matched"))
    result["op_converged"] = 1
    return result
