"""10 to 90 % edges of the gate driver's four outputs."""

import numpy as np

from .errors import MeasurementError
from .overlap import crossings

GATES = ("g_tx_series", "g_tx_shunt", "g_rx_series", "g_rx_shunt")
LOW, HIGH = 0.1, 0.9
# The supply is a DC source, so any spread beyond this is a garbled record.
SUPPLY_SPREAD = 0.01


def supply_level(table, name="vdd"):
    values = table.real(name)
    level = float(np.mean(values))
    if not level > 0 or np.max(np.abs(values - level)) > SUPPLY_SPREAD * level:
        raise MeasurementError(f"{table.path}: {name} runs from {np.min(values):.6g} to {np.max(values):.6g} V, "
                               "not a steady positive supply")
    return level


def one_crossing(time, values, level, direction, name, way):
    times, directions = crossings(time, values, level)
    found = times[directions == direction]
    if len(found) != 1:
        raise MeasurementError(f"{name} {way} through {level:.4g} V {len(found)} times, not once")
    return float(found[0])


def edge_times(time, values, supply, name):
    """(rise, fall) in s of one output that makes one edge each way, from 10 to 90 % of the supply."""
    low, high = LOW * supply, HIGH * supply
    for at, value in (("starts", values[0]), ("ends", values[-1])):
        if low < value < high:
            raise MeasurementError(f"{name} {at} at {value:.4g} V, between its 10 and 90 % levels")
    rise = one_crossing(time, values, high, 1, name, "rises") - one_crossing(time, values, low, 1, name, "rises")
    fall = one_crossing(time, values, low, -1, name, "falls") - one_crossing(time, values, high, -1, name, "falls")
    if rise <= 0 or fall <= 0:
        raise MeasurementError(f"{name} passes its 10 and 90 % levels out of order")
    return rise, fall


def measure(table, deck, gates=GATES):
    """Each output's rise and fall, and the slowest of them as edge_ns."""
    time = deck.time_of(table)
    supply = supply_level(table)
    figures = {}
    for gate in gates:
        rise, fall = edge_times(time, table.real(gate), supply, gate)
        figures[f"{gate}_rise_ns"] = rise * 1e9
        figures[f"{gate}_fall_ns"] = fall * 1e9
    figures["edge_ns"] = max(figures.values())
    return figures
