"""Path loss in each mode and settling after mode edges, from the whole-circuit transient."""

import numpy as np

from .errors import MeasurementError
from .overlap import MODE_SOURCE, crossings
from .tones import Waveform, whole_cycles


def phases(time, mode):
    """(start, stop, is_tx, edge) for each phase; edge is None for the first."""
    mode = np.asarray(mode, dtype=float)
    level = 0.5 * np.max(mode)
    times, directions = crossings(time, mode, level)
    if times.size == 0:
        raise MeasurementError(f"mode never crosses {level:.6g} V, so there is no edge")

    result = [(time[0], times[0], bool(mode[0] > level), None)]
    bounds = np.append(times, time[-1])
    for index, edge in enumerate(times):
        result.append((edge, bounds[index + 1], bool(directions[index] > 0), edge))
    return result


def check_edges(edges, ramps, deck):
    """Every mode ramp of the deck holds exactly one edge of the record, and no edge lies outside them."""
    edges = list(edges)
    for start, end in ramps:
        inside = [edge for edge in edges if start <= edge <= end]
        if len(inside) != 1:
            raise MeasurementError(
                f"mode crosses {len(inside)} times on the ramp of {MODE_SOURCE} from {start * 1e9:.6g} "
                f"to {end * 1e9:.6g} ns in {deck.path}, expected once")
        edges.remove(inside[0])
    if edges:
        raise MeasurementError(
            f"mode crosses at {edges[0] * 1e9:.6g} ns, where {MODE_SOURCE} in {deck.path} does not change")


def window_starts(start, stop, window, stride, limit=100_000):
    room = stop - start - window
    if room < -1e-9 * window:
        return np.empty(0)
    count = int(np.floor(max(room, 0.0) / stride + 1e-9)) + 1
    if count > limit:
        raise MeasurementError(
            f"phase of {(stop - start) * 1e9:.6g} ns would need {count} windows")
    return start + stride * np.arange(count)


def settle(starts, losses, window, edge, tolerance):
    """Time from edge to the end of the first window after which the loss stays put."""
    final = losses[-1]
    outside = np.nonzero(np.abs(losses - final) > tolerance)[0]
    first = outside[-1] + 1 if outside.size else 0
    return starts[first] + window - edge


def window_loss(source, node, freq, start, window, r):
    """Loss in dB from the available power of source (an EMF behind r) to node loaded by r, over one window."""
    available = abs(source.tone(freq, start, start + window)) ** 2 / (8.0 * r)
    delivered = abs(node.tone(freq, start, start + window)) ** 2 / (2.0 * r)
    if available == 0 or delivered == 0:
        raise MeasurementError(
            f"no tone at {freq / 1e9:.6g} GHz in {source.name} or {node.name} "
            f"at {start * 1e9:.6g} ns")
    return 10.0 * np.log10(available / delivered)


def measure(table, deck, tx_freq, rx_freq, window, stride, r, tolerance):
    time = deck.time_of(table)
    whole_cycles(tx_freq, window)
    whole_cycles(rx_freq, window)
    if stride <= 0:
        raise MeasurementError("stride must be positive")

    pa_emf = Waveform(time, table.real("pa_emf"), "pa_emf")
    ant_emf = Waveform(time, table.real("ant_emf"), "ant_emf")
    ant = Waveform(time, table.real("ant"), "ant")
    rx = Waveform(time, table.real("rx"), "rx")

    def loss(source, node, freq, start):
        return window_loss(source, node, freq, start, window, r)

    spans = phases(time, table.real("mode"))
    check_edges([edge for _, _, _, edge in spans[1:]], deck.changes(MODE_SOURCE), deck)

    finals = {True: [], False: []}
    settles = []
    for start, stop, is_tx, edge in spans:
        starts = window_starts(start, stop, window, stride)
        if starts.size == 0:
            name = "TX" if is_tx else "RX"
            raise MeasurementError(
                f"{name} phase from {start * 1e9:.6g} to {stop * 1e9:.6g} ns "
                f"holds no whole {window * 1e9:.6g} ns window")

        if is_tx:
            losses = np.array([loss(pa_emf, ant, tx_freq, begin) for begin in starts])
        else:
            losses = np.array([loss(ant_emf, rx, rx_freq, begin) for begin in starts])
        finals[is_tx].append(losses[-1])
        if edge is not None:
            settles.append(settle(starts, losses, window, edge, tolerance))

    return {
        "tx_loss_db": float(max(finals[True])),
        "rx_loss_db": float(max(finals[False])),
        "settle_ns": float(max(settles)) * 1e9,
    }


# Nets of the top bench that both variants share: the TX and RX ports, M1's
# two pins behind the path resistances, and its body
M1_NETS = {"tx": "tx", "ant": "ant", "rx": "rx", "drain": "xdut.tx_pin", "source": "xdut.ant_pin",
           "body": "xdut.body_m1"}


def mode_change_stress(table, deck):
    """Peaks across M1 and across each off path from the first mode edge on, with the PA on throughout.

    M1 is a single device in both variants, and it is the one that turns off
    while the PA drives TX. The stacks are read as a whole, TX to VSS for M3
    and ANT to RX for M2.
    """
    time = deck.time_of(table)
    volts = {name: table.real(net) for name, net in M1_NETS.items()}
    edges = [edge for _, _, _, edge in phases(time, table.real("mode"))[1:]]
    check_edges(edges, deck.changes(MODE_SOURCE), deck)
    after = time >= edges[0]
    drain, source, body = (volts[name][after] for name in ("drain", "source", "body"))
    return {
        "m1_vds_peak_v": float(np.max(np.abs(drain - source))),
        "m1_body_forward_v": float(np.max(body - np.minimum(drain, source))),
        "tx_shunt_peak_v": float(np.max(np.abs(volts["tx"][after]))),
        "rx_series_peak_v": float(np.max(np.abs(volts["ant"][after] - volts["rx"][after]))),
    }


# Switching time as switch datasheets give it

ON_FRACTION = 0.9
OFF_FRACTION = 0.1


def envelope(wave, freq, centres, window):
    """Amplitude of the tone at freq over a window centred at each of centres.

    Time resolution: the window averages the amplitude over its length, so an
    abrupt step reads as a ramp one window long and its 90% or 10% point
    comes 0.4 windows late (10 ns for 25 ns). A change much slower than the
    window reads true.
    """
    whole_cycles(freq, window)
    return np.abs(wave.tones(freq, np.asarray(centres) - window / 2, window))


def lasting_crossing(centres, values, level, rising, where):
    """First time after which values stay at or beyond level (above if rising), linear between points."""
    beyond = values >= level if rising else values <= level
    if not beyond[-1]:
        raise MeasurementError(f"{where} does not stay {'above' if rising else 'below'} {level:.4g} V "
                               f"by {centres[-1] * 1e9:.6g} ns")
    outside = np.nonzero(~beyond)[0]
    if outside.size == 0:
        raise MeasurementError(f"{where} is already {'above' if rising else 'below'} {level:.4g} V at the edge")
    index = int(outside[-1])
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return float(centres[index] + fraction * (centres[index + 1] - centres[index]))


def switch_times(table, deck, tx_freq, rx_freq, window, stride):
    """Time from each mode edge (50% of mode) until the path that turns on holds 90% of its final amplitude,
    and until the path that turns off falls to 10% of its amplitude before the edge.

    A path's amplitude is its own source's tone at the node it feeds: the PA
    tone at ANT for TX, the antenna tone at RX for RX.
    """
    time = deck.time_of(table)
    if stride <= 0:
        raise MeasurementError("stride must be positive")
    paths = {True: ("tx", Waveform(time, table.real("ant"), "ant"), tx_freq),
             False: ("rx", Waveform(time, table.real("rx"), "rx"), rx_freq)}
    whole_cycles(tx_freq, window)
    whole_cycles(rx_freq, window)

    spans = phases(time, table.real("mode"))
    check_edges([edge for _, _, _, edge in spans[1:]], deck.changes(MODE_SOURCE), deck)
    directions = {is_tx for _, _, is_tx, edge in spans if edge is not None}
    if directions != {True, False}:
        missing = "RX to TX" if True not in directions else "TX to RX"
        raise MeasurementError(f"the record holds no {missing} mode edge")

    found = {}
    for start, stop, is_tx, edge in spans:
        if edge is None:
            continue
        centres = np.arange(edge, stop - window / 2 + 1e-9 * window, stride)
        if centres.size < 2:
            raise MeasurementError(f"the phase from {start * 1e9:.6g} to {stop * 1e9:.6g} ns holds no "
                                   f"{window * 1e9:.6g} ns windows after its edge")
        for turning_on in (True, False):
            name, wave, freq = paths[is_tx if turning_on else not is_tx]
            values = envelope(wave, freq, centres, window)
            if turning_on:
                reference = values[-1]
                level = ON_FRACTION * reference
            else:
                reference = envelope(wave, freq, [edge - window / 2], window)[0]
                level = OFF_FRACTION * reference
            if not reference > 0:
                raise MeasurementError(f"{name.upper()} carries no tone at {freq / 1e9:.6g} GHz "
                                       f"around {edge * 1e9:.6g} ns")
            where = f"the {name.upper()} path after the edge at {edge * 1e9:.6g} ns"
            at = lasting_crossing(centres, values, level, turning_on, where)
            key = f"{name}_{'on' if turning_on else 'off'}_ns"
            found[key] = max(found.get(key, 0.0), (at - edge) * 1e9)

    return {"switch_on_ns": max(found["tx_on_ns"], found["rx_on_ns"]),
            "switch_off_ns": max(found["tx_off_ns"], found["rx_off_ns"]), **found}
