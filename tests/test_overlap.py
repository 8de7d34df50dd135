import numpy as np
import pytest

from jalousie_meas import MeasurementError, read_wrdata, write_wrdata
from jalousie_meas.decks import read_deck
from jalousie_meas.overlap import measure
from signals import bench_deck, cut_record, stand_in_deck

NS = 1e-9


def gates(tx_points, rx_points):
    """Piecewise-linear gates on a shared, uneven time base, from (ns, V) corners."""
    tx_at, tx_volts = np.array(tx_points, dtype=float).T
    rx_at, rx_volts = np.array(rx_points, dtype=float).T
    time = np.unique(np.concatenate((np.linspace(0, 300, 61), [101.3, 107.7, 212.9], tx_at, rx_at)))
    return time * NS, np.interp(time, tx_at, tx_volts), np.interp(time, rx_at, rx_volts)


# TX gate falls 100 to 110 ns and rises 200 to 210 ns; RX gate the reverse, offset per case
TX_GATE = [(0, 1.8), (100, 1.8), (110, 0), (200, 0), (210, 1.8), (300, 1.8)]


# mode goes to RX at 90 ns and back to TX at 180 ns, and the run stops at 300 ns
MODE = "VMODE mode 0 PWL(0 1.8 90n 1.8 90.5n 0 180n 0 180.5n 1.8)"


def overlap_ns(tmp_path, tx, rx, **names):
    time, first, second = gates(tx, rx)
    write_wrdata(tmp_path / "bbm.txt", "time", time, {"v(gate_tx)": first, "v(gate_rx)": second})
    table = read_wrdata(tmp_path / "bbm.txt")
    deck = read_deck(stand_in_deck(tmp_path, 300e-9, names.get("mode", MODE)))
    a, b = names.get("a", "gate_tx"), names.get("b", "gate_rx")
    return measure(table, deck, a, b, 0.3)["overlap_ns"]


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


def test_deck_must_change_mode(tmp_path):
    rx_gate = [(0, 0), (115, 0), (125, 1.8), (180, 1.8), (190, 0), (300, 0)]
    with pytest.raises(MeasurementError, match="vmode in .*run.sp has no mode edge"):
        overlap_ns(tmp_path, TX_GATE, rx_gate, mode="VMODE mode 0 PWL(0 0 300n 0)")


# The bbm bench's own timing: mode ramps from 700.6 to 701.1 ns and from 1200.6 to 1201.1 ns,
# and the run stops at 1.6 us. The gates move about as at tt, except that the RX gate starts to
# rise 5 ns after the TX gate starts to fall, so they overlap by 5 - 2 * 10/6 ns at 0.3 V.
BENCH_TX = [(0, 0), (868, 0), (878, 1.8), (1325, 1.8), (1335, 0), (1600, 0)]
BENCH_RX = [(0, 0), (340, 0), (350, 1.8), (825, 1.8), (835, 0), (1330, 0), (1340, 1.8), (1600, 1.8)]


def bench_gates(folder, rx=BENCH_RX):
    at = np.unique(np.concatenate((np.linspace(0, 1600, 16001), np.array(BENCH_TX + rx)[:, 0])))
    tx_volts = np.interp(at, *np.array(BENCH_TX).T)
    rx_volts = np.interp(at, *np.array(rx).T)
    write_wrdata(folder / "bbm.txt", "time", at * NS, {"gate_tx": tx_volts, "gate_rx": rx_volts})
    bench_deck(folder, "bbm")


def bench_overlap_ns(folder):
    return measure(read_wrdata(folder / "bbm.txt"), read_deck(folder / "run.sp"), "gate_tx", "gate_rx", 0.3)


def test_bench_record_whole(tmp_path):
    bench_gates(tmp_path)
    assert bench_overlap_ns(tmp_path)["overlap_ns"] == pytest.approx(5 - 20 / 6, abs=1e-9)


# after the TX gate rises, while the TX gate falls and before the RX gate rises, after both edges
@pytest.mark.parametrize("at", [900e-9, 1331e-9, 1500e-9])
def test_bench_record_cut_on_a_line_fails(tmp_path, at):
    bench_gates(tmp_path)
    end = cut_record(tmp_path / "bbm.txt", at)
    with pytest.raises(MeasurementError, match=f"bbm.txt ends at {end * 1e9:.6g} ns, not at the stop time"):
        bench_overlap_ns(tmp_path)


def test_bench_record_without_the_rx_gate_at_the_second_edge_fails(tmp_path):
    bench_gates(tmp_path, rx=BENCH_RX[:5] + [(1600, 0)])
    with pytest.raises(MeasurementError, match="gate_rx does not cross 0.3 V between the mode edge at 1200.6 ns "
                                               "and 1600 ns"):
        bench_overlap_ns(tmp_path)
