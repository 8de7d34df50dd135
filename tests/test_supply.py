import numpy as np
import pytest

from jalousie_meas import MeasurementError, read_wrdata, write_wrdata
from jalousie_meas.decks import read_deck
from jalousie_meas.supply import measure
from signals import bench_deck, cut_record, stand_in_deck


def idd_file(path):
    """3 uA delivered in TX, a ramp from 1 to 2 uA in RX, a spike between them."""
    tx = np.linspace(0, 1e-6, 11)
    spike = np.array([1.2e-6, 1.25e-6, 1.3e-6])
    rx = np.concatenate((np.linspace(1.5e-6, 1.6e-6, 41), np.linspace(1.7e-6, 2.5e-6, 5)))
    time = np.concatenate((tx, spike, rx))
    current = np.concatenate((np.full(tx.size, -3e-6), [-3e-6, -500e-6, -1e-6],
                              -(1e-6 + 1e-6 * (rx - 1.5e-6) / 1e-6)))
    write_wrdata(path, "time", time, {"i(vdd)": current, "i(vlogic)": -10 * current})
    return read_wrdata(path), read_deck(stand_in_deck(path.parent, 2.5e-6))


def test_known_currents(tmp_path):
    table, deck = idd_file(tmp_path / "idd.txt")
    figures = measure(table, deck, "i(vdd)", {"tx": (0.1e-6, 0.9e-6), "rx": (1.5e-6, 2.5e-6)})
    assert list(figures) == ["idd_tx_ua", "idd_rx_ua"]
    assert figures["idd_tx_ua"] == pytest.approx(3.0, rel=1e-9)

    # dense samples early in the ramp must not pull the mean down
    assert figures["idd_rx_ua"] == pytest.approx(1.5, rel=1e-9)

    swapped = measure(table, deck, "vdd#branch", {"tx": (1.5e-6, 2.5e-6), "rx": (0.1e-6, 0.9e-6)})
    assert swapped == {"idd_tx_ua": pytest.approx(1.5), "idd_rx_ua": pytest.approx(3.0)}

    other = measure(table, deck, "i(vlogic)", {"tx": (0.1e-6, 0.9e-6), "rx": (0.2e-6, 0.3e-6)})
    assert other["idd_tx_ua"] == pytest.approx(-30.0)


def test_refusals(tmp_path):
    table, deck = idd_file(tmp_path / "idd.txt")
    with pytest.raises(MeasurementError, match="outside the record"):
        measure(table, deck, "i(vdd)", {"tx": (0.1e-6, 0.9e-6), "rx": (2e-6, 3e-6)})
    with pytest.raises(MeasurementError, match="is empty"):
        measure(table, deck, "i(vdd)", {"tx": (0.5e-6, 0.5e-6)})
    with pytest.raises(MeasurementError, match="no column 'i\\(vdd2\\)'"):
        measure(table, deck, "i(vdd2)", {"tx": (0.1e-6, 0.9e-6)})


# The idd bench's own timing: TX to 2 us, RX from 2.1 us, a stop at 4 us, and the windows
# that signoff gives it
BENCH_WINDOWS = {"tx": (1.5e-6, 2e-6), "rx": (3.5e-6, 4e-6)}


def bench_record(folder):
    """1.1 nA in TX, 1.3 nA in RX, with a 10 uA spike at each enable edge."""
    time = np.unique(np.concatenate((np.linspace(0, 4e-6, 801), [2.0001e-6, 2.1001e-6])))
    current = np.where(time < 2.05e-6, -1.1e-9, -1.3e-9)
    current[np.isin(time, [2.0001e-6, 2.1001e-6])] = -10e-6
    write_wrdata(folder / "idd.txt", "time", time, {"i(vdd)": current})
    bench_deck(folder, "idd")


def bench_currents(folder, windows=BENCH_WINDOWS):
    return measure(read_wrdata(folder / "idd.txt"), read_deck(folder / "run.sp"), "i(vdd)", windows)


def test_bench_record_whole(tmp_path):
    bench_record(tmp_path)
    figures = bench_currents(tmp_path)
    assert figures == {"idd_tx_ua": pytest.approx(1.1e-3, rel=1e-9), "idd_rx_ua": pytest.approx(1.3e-3, rel=1e-9)}

    with pytest.raises(MeasurementError, match="window 3.5e-06 to 4.5e-06 s lies outside the record"):
        bench_currents(tmp_path, {"tx": (1.5e-6, 2e-6), "rx": (3.5e-6, 4.5e-6)})


# in the TX window, between the windows, in the RX window; the last with windows that end before it
@pytest.mark.parametrize("at, windows", [
    (1.8e-6, BENCH_WINDOWS),
    (3e-6, BENCH_WINDOWS),
    (3.8e-6, BENCH_WINDOWS),
    (3.8e-6, {"tx": (1.5e-6, 2e-6), "rx": (3e-6, 3.5e-6)}),
])
def test_bench_record_cut_on_a_line_fails(tmp_path, at, windows):
    bench_record(tmp_path)
    end = cut_record(tmp_path / "idd.txt", at)
    with pytest.raises(MeasurementError, match=f"idd.txt ends at {end * 1e9:.6g} ns, not at the stop time"):
        bench_currents(tmp_path, windows)
