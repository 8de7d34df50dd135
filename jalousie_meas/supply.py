"""Static supply current over two time windows."""

import numpy as np

from .errors import MeasurementError


def mean_over(time, values, start, stop):
    """Time-weighted mean (trapezoid) of values from start to stop."""
    if not stop > start:
        raise MeasurementError(f"window {start:.6g} to {stop:.6g} s is empty")
    if start < time[0] or stop > time[-1]:
        raise MeasurementError(
            f"window {start:.6g} to {stop:.6g} s lies outside the record "
            f"({time[0]:.6g} to {time[-1]:.6g} s)")

    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    samples = np.concatenate(([np.interp(start, time, values)], values[inside],
                              [np.interp(stop, time, values)]))
    return float(np.trapezoid(samples, points) / (stop - start))


def measure(table, deck, current, windows):
    time = deck.time_of(table)
    values = table.real(current)

    # ngspice counts source current positive into the + terminal, so a supply reads negative
    return {f"idd_{mode}_ua": -mean_over(time, values, *window) * 1e6
            for mode, window in windows.items()}
