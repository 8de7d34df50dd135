"""Complex amplitude of a tone over a window of a transient record."""

import numpy as np

from .errors import MeasurementError

# Below ten points per period the spline error of a tone grows past 0.005 dB
# (0.013 dB at eight), so such a record is refused rather than measured.
MIN_POINTS_PER_PERIOD = 10

_NODES, _WEIGHTS = np.polynomial.legendre.leggauss(5)


def check_time(time, name="time"):
    time = np.asarray(time, dtype=float)
    if time.size < 2:
        raise MeasurementError(f"{name} holds fewer than two points")
    if np.any(np.diff(time) < 0):
        where = int(np.argmax(np.diff(time) < 0)) + 1
        raise MeasurementError(f"{name} goes backwards at point {where} ({time[where]:.6g} s)")
    return time


def whole_cycles(freq, window):
    """Refuse a window that does not hold a whole number of periods of freq."""
    cycles = freq * window
    if cycles < 1 or abs(cycles - round(cycles)) > 1e-3:
        raise MeasurementError(
            f"window of {window * 1e9:.6g} ns holds {cycles:.6g} cycles of "
            f"{freq / 1e9:.6g} GHz, not a whole number")
    return int(round(cycles))


class Waveform:
    """One transient vector, interpolated by a cubic spline through its samples."""

    def __init__(self, time, values, name="signal"):
        time = check_time(time)
        values = np.asarray(values, dtype=float)

        # ngspice can repeat a time point at a breakpoint; keep the first
        keep = np.concatenate(([True], np.diff(time) > 0))
        self.time = time[keep]
        self.values = values[keep]
        self.name = name
        if self.time.size < 4:
            raise MeasurementError(f"{name}: too few distinct time points")

        # scipy.interpolate takes over a second to load, so only tone commands pay for it
        from scipy.interpolate import CubicSpline

        self.spline = CubicSpline(self.time, self.values)

    def tone(self, freq, start, stop):
        """Complex amplitude (2/T) times the integral of v(t) exp(-j 2 pi f (t - start))."""
        span = stop - start
        if span <= 0:
            raise MeasurementError(f"{self.name}: empty window at {start:.6g} s")
        slack = 1e-9 * span
        if start < self.time[0] - slack or stop > self.time[-1] + slack:
            raise MeasurementError(
                f"{self.name}: window {start:.6g} to {stop:.6g} s lies outside the record "
                f"({self.time[0]:.6g} to {self.time[-1]:.6g} s)")
        start = max(start, self.time[0])
        stop = min(stop, self.time[-1])

        first = np.searchsorted(self.time, start, side="right")
        last = np.searchsorted(self.time, stop, side="left")
        inside = last - first
        if inside + 1 < MIN_POINTS_PER_PERIOD * freq * span:
            raise MeasurementError(
                f"{self.name}: {inside} points from {start:.6g} to {stop:.6g} s, fewer than "
                f"{MIN_POINTS_PER_PERIOD} per period at {freq / 1e9:.6g} GHz")

        # Gauss-Legendre on every sample interval, nearly exact for a cubic times the carrier
        knots = np.concatenate(([start], self.time[first:last], [stop]))
        lower, upper = knots[:-1], knots[1:]
        middle = 0.5 * (lower + upper)[:, None]
        half = 0.5 * (upper - lower)[:, None]
        points = middle + half * _NODES
        weights = half * _WEIGHTS
        carrier = np.exp(-2j * np.pi * freq * (points - start))
        integral = np.sum(weights * self.spline(points) * carrier)
        return 2.0 * integral / span

    def tones(self, freq, starts, span):
        """tone(freq, start, start + span) for every one of starts, from one running integral over the record."""
        starts = np.asarray(starts, dtype=float)
        stops = starts + span
        if span <= 0:
            raise MeasurementError(f"{self.name}: empty windows")
        slack = 1e-9 * span
        if starts.size == 0:
            return np.empty(0, dtype=complex)
        if starts.min() < self.time[0] - slack or stops.max() > self.time[-1] + slack:
            raise MeasurementError(
                f"{self.name}: windows {starts.min():.6g} to {stops.max():.6g} s reach outside the record "
                f"({self.time[0]:.6g} to {self.time[-1]:.6g} s)")
        starts = np.clip(starts, self.time[0], self.time[-1])
        stops = np.clip(stops, self.time[0], self.time[-1])

        inside = np.searchsorted(self.time, stops, side="left") - np.searchsorted(self.time, starts, side="right")
        thin = np.nonzero(inside + 1 < MIN_POINTS_PER_PERIOD * freq * span)[0]
        if thin.size:
            start = starts[thin[0]]
            raise MeasurementError(
                f"{self.name}: {inside[thin[0]]} points from {start:.6g} to {start + span:.6g} s, fewer than "
                f"{MIN_POINTS_PER_PERIOD} per period at {freq / 1e9:.6g} GHz")

        omega = 2 * np.pi * freq

        def integral(lower, upper):
            middle = 0.5 * (lower + upper)[:, None]
            half = 0.5 * (upper - lower)[:, None]
            points = middle + half * _NODES
            return np.sum(half * _WEIGHTS * self.spline(points) * np.exp(-1j * omega * points), axis=1)

        # running integral at every sample, and the part of an interval up to each window edge
        running = np.concatenate(([0], np.cumsum(integral(self.time[:-1], self.time[1:]))))

        def up_to(at):
            index = np.clip(np.searchsorted(self.time, at, side="right") - 1, 0, self.time.size - 2)
            return running[index] + integral(self.time[index], at)

        return 2.0 * (up_to(stops) - up_to(starts)) * np.exp(1j * omega * starts) / span
