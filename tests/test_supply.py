import numpy as np
import pytest

from jalousie_meas import MeasurementError, read_wrdata, write_wrdata
from jalousie_meas.supply import measure


def idd_file(path):
    """3 uA delivered in TX, a ramp from 1 to 2 uA in RX, a spike between them."""
    tx = np.linspace(0, 1e-6, 11)
    spike = np.array([1.2e-6, 1.25e-6, 1.3e-6])
    rx = np.concatenate((np.linspace(1.5e-6, 1.6e-6, 41), np.linspace(1.7e-6, 2.5e-6, 5)))
    time = np.concatenate((tx, spike, rx))
    current = np.concatenate((np.full(tx.size, -3e-6), [-3e-6, -500e-6, -1e-6],
                              -(1e-6 + 1e-6 * (rx - 1.5e-6) / 1e-6)))
    write_wrdata(path, "time", time, {"i(vdd)": current, "i(vlogic)": -10 * current})
    return read_wrdata(path)


def test_known_currents(tmp_path):
    table = idd_file(tmp_path / "idd.txt")
    figures = measure(table, "i(vdd)", {"tx": (0.1e-6, 0.9e-6), "rx": (1.5e-6, 2.5e-6)})
    assert list(figures) == ["idd_tx_ua", "idd_rx_ua"]
    assert figures["idd_tx_ua"] == pytest.approx(3.0, rel=1e-9)

    # dense samples early in the ramp must not pull the mean down
    assert figures["idd_rx_ua"] == pytest.approx(1.5, rel=1e-9)

    swapped = measure(table, "vdd#branch", {"tx": (1.5e-6, 2.5e-6), "rx": (0.1e-6, 0.9e-6)})
    assert swapped == {"idd_tx_ua": pytest.approx(1.5), "idd_rx_ua": pytest.approx(3.0)}

    other = measure(table, "i(vlogic)", {"tx": (0.1e-6, 0.9e-6), "rx": (0.2e-6, 0.3e-6)})
    assert other["idd_tx_ua"] == pytest.approx(-30.0)


def test_refusals(tmp_path):
    table = idd_file(tmp_path / "idd.txt")
    with pytest.raises(MeasurementError, match="outside the record"):
        measure(table, "i(vdd)", {"tx": (0.1e-6, 0.9e-6), "rx": (2e-6, 3e-6)})
    with pytest.raises(MeasurementError, match="is empty"):
        measure(table, "i(vdd)", {"tx": (0.5e-6, 0.5e-6)})
    with pytest.raises(MeasurementError, match="no column 'i\\(vdd2\\)'"):
        measure(table, "i(vdd2)", {"tx": (0.1e-6, 0.9e-6)})
