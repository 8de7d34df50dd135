import numpy as np
import pytest

from jalousie_meas import MeasurementError, read_wrdata, write_wrdata
from jalousie_meas.overlap import measure

NS = 1e-9


def gates(tx_points, rx_points):
    """Piecewise-linear gates on a shared, uneven time base, from (ns, V) corners."""
    tx_at, tx_volts = np.array(tx_points, dtype=float).T
    rx_at, rx_volts = np.array(rx_points, dtype=float).T
    time = np.unique(np.concatenate((np.linspace(0, 300, 61), [101.3, 107.7, 212.9], tx_at, rx_at)))
    return time * NS, np.interp(time, tx_at, tx_volts), np.interp(time, rx_at, rx_volts)


# TX gate falls 100 to 110 ns and rises 200 to 210 ns; RX gate the reverse, offset per case
TX_GATE = [(0, 1.8), (100, 1.8), (110, 0), (200, 0), (210, 1.8), (300, 1.8)]


def overlap_ns(tmp_path, tx, rx, **names):
    time, first, second = gates(tx, rx)
    write_wrdata(tmp_path / "bbm.txt", "time", time, {"v(gate_tx)": first, "v(gate_rx)": second})
    table = read_wrdata(tmp_path / "bbm.txt")
    a, b = names.get("a", "gate_tx"), names.get("b", "gate_rx")
    return measure(table, a, b, 0.3)["overlap_ns"]


@pytest.mark.parametrize("rx_gate, expected", [
    # rises early (105 to 115 ns), falls after the TX gate is back
    ([(0, 0), (105, 0), (115, 1.8), (203, 1.8), (213, 0), (300, 0)],
     (110 - 10 / 6 - (105 + 10 / 6)) + (213 - 10 / 6 - (200 + 10 / 6))),
    # clean break at the first edge, 2 ns late at the second
    ([(0, 0), (112, 0), (122, 1.8), (202, 1.8), (212, 0), (300, 0)],
     212 - 10 / 6 - (200 + 10 / 6)),
    # late at the first edge only
    ([(0, 0), (104, 0), (114, 1.8), (190, 1.8), (200, 0), (300, 0)],
     110 - 10 / 6 - (104 + 10 / 6)),
])
def test_known_overlap(tmp_path, rx_gate, expected):
    assert overlap_ns(tmp_path, TX_GATE, rx_gate) == pytest.approx(expected, abs=1e-9)
    assert overlap_ns(tmp_path, rx_gate, TX_GATE) == pytest.approx(expected, abs=1e-9)


def test_break_before_make(tmp_path):
    rx_gate = [(0, 0), (115, 0), (125, 1.8), (180, 1.8), (190, 0), (300, 0)]
    assert overlap_ns(tmp_path, TX_GATE, rx_gate) == 0.0


def test_both_edges_required(tmp_path):
    rises_only = [(0, 0), (105, 0), (115, 1.8), (300, 1.8)]
    with pytest.raises(MeasurementError, match="gate_rx does not cross"):
        overlap_ns(tmp_path, TX_GATE, rises_only)
    with pytest.raises(MeasurementError, match="gate_tx does not cross"):
        overlap_ns(tmp_path, rises_only, TX_GATE)

    flat = [(0, 0), (300, 0)]
    with pytest.raises(MeasurementError, match="gate_tx does not cross"):
        overlap_ns(tmp_path, flat, TX_GATE)
    with pytest.raises(MeasurementError, match="no column 'gate_b'"):
        overlap_ns(tmp_path, TX_GATE, TX_GATE, b="gate_b")
