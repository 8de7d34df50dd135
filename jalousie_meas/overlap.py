"""Threshold crossings and break-before-make overlap of the two switch gates."""

import numpy as np

from .errors import MeasurementError
from .tones import check_time

# mode source of the top and bbm decks
MODE_SOURCE = "vmode"


def crossings(time, values, level):
    """Times where values pass level (linear between samples) and +1 rising or -1 falling."""
    values = np.asarray(values, dtype=float)
    above = values > level
    where = np.nonzero(above[:-1] != above[1:])[0]
    t0, t1 = time[where], time[where + 1]
    v0, v1 = values[where], values[where + 1]
    times = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
    directions = np.where(above[where + 1], 1, -1)
    return times, directions


def above_intervals(time, values, level, name):
    times, directions = crossings(time, values, level)
    if not (np.any(directions > 0) and np.any(directions < 0)):
        raise MeasurementError(
            f"{name} does not cross {level:.6g} V both upward and downward in the record")

    starts = list(times[directions > 0])
    ends = list(times[directions < 0])
    if values[0] > level:
        starts.insert(0, time[0])
    if values[-1] > level:
        ends.append(time[-1])
    return np.array(starts), np.array(ends)


def overlap(time, first, second, level, names=("a", "b")):
    time = check_time(time)
    starts_a, ends_a = above_intervals(time, first, level, names[0])
    starts_b, ends_b = above_intervals(time, second, level, names[1])
    common = (np.minimum(ends_a[:, None], ends_b[None, :])
              - np.maximum(starts_a[:, None], starts_b[None, :]))
    return float(np.sum(np.clip(common, 0.0, None)))


def check_edges(time, gates, level, deck):
    """Both gates cross level after every mode edge of the deck, before the next or the stop time."""
    starts = [start for start, _ in deck.changes(MODE_SOURCE)]
    if not starts:
        raise MeasurementError(f"{MODE_SOURCE} in {deck.path} has no mode edge")
    for name, values in gates.items():
        times, _ = crossings(time, values, level)
        for start, end in zip(starts, starts[1:] + [deck.stop]):
            if not np.any((times > start) & (times <= end)):
                raise MeasurementError(
                    f"{name} does not cross {level:.6g} V between the mode edge at {start * 1e9:.6g} ns "
                    f"and {end * 1e9:.6g} ns")


def measure(table, deck, a, b, threshold):
    time = deck.time_of(table)
    gates = {a: table.real(a), b: table.real(b)}
    check_edges(time, gates, threshold, deck)
    total = overlap(time, gates[a], gates[b], threshold, (a, b))
    return {"overlap_ns": total * 1e9}
