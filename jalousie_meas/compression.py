"""Input 1 dB compression point from a stepped-amplitude transient."""

import numpy as np

from .errors import MeasurementError
from .tones import Waveform, whole_cycles

SETTLED_DB = 0.05


def step_gains(time, source, output, freq, dwell, window, r, steps):
    """Available input power and gain of each of steps steps, each in its last two windows."""
    whole_cycles(freq, window)
    if dwell <= 0 or 2 * window > dwell:
        raise MeasurementError(
            f"two windows of {window * 1e9:.6g} ns do not fit in a {dwell * 1e9:.6g} ns step")
    if steps < 2:
        raise MeasurementError(f"{steps} steps of {dwell * 1e9:.6g} ns, fewer than two")
    if steps * dwell > time[-1] + 1e-6 * dwell:
        raise MeasurementError(
            f"step {steps} ends at {steps * dwell * 1e9:.6g} ns, "
            f"after the record ends ({time[-1] * 1e9:.6g} ns)")

    power = np.empty(steps)
    gains = np.empty((steps, 2))
    for step in range(steps):
        end = min((step + 1) * dwell, time[-1])
        for column, stop in enumerate((end, end - window)):
            available = abs(source.tone(freq, stop - window, stop)) ** 2 / (8.0 * r)
            delivered = abs(output.tone(freq, stop - window, stop)) ** 2 / (2.0 * r)
            if available == 0 or delivered == 0:
                raise MeasurementError(f"step {step + 1} carries no tone at {freq / 1e9:.6g} GHz")
            gains[step, column] = 10.0 * np.log10(delivered / available)
            if column == 0:
                power[step] = 10.0 * np.log10(available / 1e-3)

    return power, gains[:, 0], gains[:, 1]


def check_settled(gain, earlier_gain):
    """Refuse steps whose gain moved more than SETTLED_DB between their last two windows."""
    drift = np.abs(np.asarray(gain) - np.asarray(earlier_gain))
    if np.any(drift > SETTLED_DB):
        late = int(np.argmax(drift > SETTLED_DB))
        raise MeasurementError(
            f"step {late + 1} not settled (gain moved {drift[late]:.3g} dB "
            f"between its last two windows)")


def compression_point(power, gain, earlier_gain, drop):
    """Input power where the gain has first fallen drop dB below the first step's, linear in dB between steps."""
    small_signal = gain[0]
    target = small_signal - drop
    below = np.nonzero(gain <= target)[0]
    if below.size == 0:
        raise MeasurementError(
            f"no {drop:g} dB compression within the sweep (gain fell at most "
            f"{small_signal - gain.min():.3g} dB, last step at {power[-1]:.3g} dBm)")
    step = int(below[0])
    check_settled(gain[:step + 1], earlier_gain[:step + 1])

    fraction = (gain[step - 1] - target) / (gain[step - 1] - gain[step])
    return float(power[step - 1] + fraction * (power[step] - power[step - 1]))


def p1db(power, gain, earlier_gain):
    return {"p1db_dbm": compression_point(power, gain, earlier_gain, 1.0),
            "small_signal_gain_db": float(gain[0])}


def point_or_top(power, gain, earlier_gain, drop):
    """(compression_point, 1), or with no step drop dB down (the top of the sweep, 0) once every step has settled."""
    if np.any(np.asarray(gain) <= gain[0] - drop):
        return compression_point(power, gain, earlier_gain, drop), 1.0
    check_settled(gain, earlier_gain)
    return float(power[-1]), 0.0


def p1db_or_top(power, gain, earlier_gain):
    """p1db, or with no step 1 dB down the top of the sweep, a lower bound once every step has settled.

    p1db_within_sweep says which: 1 for a compression point, 0 for the bound.
    """
    point, within = point_or_top(power, gain, earlier_gain, 1.0)
    return {"p1db_dbm": point, "small_signal_gain_db": float(gain[0]), "p1db_within_sweep": within}


def p0_1db_or_top(power, gain, earlier_gain):
    """Input 0.1 dB compression point under the same rules as p1db_or_top."""
    point, within = point_or_top(power, gain, earlier_gain, 0.1)
    return {"p0_1db_dbm": point, "p0_1db_within_sweep": within}


def record_gains(table, deck, emf, load, freq, dwell, window, r, steps):
    """step_gains of a record that must run to the stop time of its deck."""
    time = deck.time_of(table)
    source = Waveform(time, table.real(emf), emf)
    output = Waveform(time, table.real(load), load)
    return step_gains(time, source, output, freq, dwell, window, r, steps)


def deck_gains(table, deck, freq, dwell, window, emf, load, r):
    """record_gains over every step that the deck's stop time holds."""
    steps = int(round(deck.stop / dwell))
    if abs(steps * dwell - deck.stop) > 1e-6 * dwell:
        raise MeasurementError(
            f"the stop time of {deck.path} ({deck.stop * 1e9:.6g} ns) is not a whole number of "
            f"{dwell * 1e9:.6g} ns steps")
    return record_gains(table, deck, emf, load, freq, dwell, window, r, steps)


def measure(table, deck, freq, dwell, window, emf, load, r):
    steps = deck_gains(table, deck, freq, dwell, window, emf, load, r)
    return {**p1db_or_top(*steps), **p0_1db_or_top(*steps)}
