import numpy as np
import pytest

from jalousie_meas import MeasurementError, read_wrdata, write_wrdata
from jalousie_meas.switching import measure
from signals import jittered_time

TX_FREQ = 2.44e9
RX_FREQ = 2.40e9
R = 50.0
PA_EMF = np.sqrt(8 * R * 1e-3 * 10 ** (3 / 10))
ANT_EMF = np.sqrt(8 * R * 1e-3 * 10 ** (-20 / 10))
OFF_DB = 30.0
SETTLING_DB = 3.0


def loss_curves(time, edges, initial_tx, finals, delays):
    """TX and RX path loss in dB over time.

    After each edge the selected path sits SETTLING_DB above its final loss for
    the phase's delay, then steps to it. Every change ramps over 0.5 ns.
    """
    modes = [initial_tx] + [not initial_tx if index % 2 == 0 else initial_tx
                            for index in range(len(edges))]
    points = {True: [(0.0, finals[0] if initial_tx else OFF_DB)],
              False: [(0.0, OFF_DB if initial_tx else finals[0])]}
    for index, edge in enumerate(edges, start=1):
        on = modes[index]
        final = finals[index]
        delay = delays[index - 1]
        for path in (True, False):
            previous = points[path][-1][1]
            points[path].append((edge, previous))
            if path == on:
                points[path] += [(edge + 0.5e-9, final + SETTLING_DB),
                                 (edge + delay - 0.5e-9, final + SETTLING_DB),
                                 (edge + delay, final)]
            else:
                points[path].append((edge + 0.5e-9, OFF_DB))

    curves = {}
    for path, pairs in points.items():
        at, value = np.array(pairs).T
        curves[path] = np.interp(time, at, value)
    return curves[True], curves[False]


def top_file(path, edges, initial_tx, finals, delays, stop=1000e-9, seed=5):
    time = jittered_time(stop, seed)
    tx_loss, rx_loss = loss_curves(time, edges, initial_tx, finals, delays)
    tx_phase = 2 * np.pi * TX_FREQ * time
    rx_phase = 2 * np.pi * RX_FREQ * time + 0.4

    level = 1.8 * float(initial_tx)
    at, value = [0.0], [level]
    for edge in edges:
        at += [edge - 0.5e-9, edge + 0.5e-9]
        value += [level, 1.8 - level]
        level = 1.8 - level

    # each node also carries the other tone, which the demodulation must reject
    vectors = {
        "v(pa_emf)": PA_EMF * np.cos(tx_phase),
        "v(ant_emf)": ANT_EMF * np.cos(rx_phase),
        "v(ant)": (PA_EMF / 2 * 10 ** (-tx_loss / 20) * np.cos(tx_phase - 0.9)
                   + 0.4 * ANT_EMF * np.cos(rx_phase)),
        "v(rx)": (ANT_EMF / 2 * 10 ** (-rx_loss / 20) * np.cos(rx_phase - 1.3)
                  + 0.05 * PA_EMF * np.cos(tx_phase)),
        "v(mode)": np.interp(time, at, value),
    }
    write_wrdata(path, "time", time, vectors)
    return read_wrdata(path)


def run(table, tolerance=0.1):
    return measure(table, TX_FREQ, RX_FREQ, 25e-9, 5e-9, R, tolerance)


EDGES = [100e-9, 400e-9, 700e-9]


@pytest.mark.parametrize("finals, delays, expected", [
    ((2.3, 1.5, 2.1, 1.7), (40e-9, 90e-9, 20e-9), (1.7, 2.3, 115.0)),
    ((2.1, 1.7, 2.3, 1.5), (70e-9, 20e-9, 40e-9), (1.7, 2.3, 95.0)),
])
def test_losses_and_settling(tmp_path, finals, delays, expected):
    figures = run(top_file(tmp_path / "top.txt", EDGES, False, finals, delays))
    assert figures["tx_loss_db"] == pytest.approx(expected[0], abs=0.01)
    assert figures["rx_loss_db"] == pytest.approx(expected[1], abs=0.01)
    assert figures["settle_ns"] == pytest.approx(expected[2], abs=1e-6)


def test_starting_in_tx(tmp_path):
    finals = (1.6, 2.4, 1.4)
    table = top_file(tmp_path / "top.txt", [300e-9, 650e-9], True, finals, (30e-9, 10e-9))
    figures = run(table)
    assert figures["tx_loss_db"] == pytest.approx(1.6, abs=0.01)
    assert figures["rx_loss_db"] == pytest.approx(2.4, abs=0.01)
    assert figures["settle_ns"] == pytest.approx(55.0, abs=1e-6)

    # a loose tolerance takes the transient as settled
    assert run(table, tolerance=5.0)["settle_ns"] == pytest.approx(25.0, abs=1e-6)


def test_refusals(tmp_path):
    table = top_file(tmp_path / "none.txt", [], False, (2.0,), ())
    with pytest.raises(MeasurementError, match="no edge"):
        run(table)

    table = top_file(tmp_path / "close.txt", [100e-9, 120e-9], False, (2.0, 1.5, 2.0), (5e-9, 5e-9))
    with pytest.raises(MeasurementError, match="TX phase from 100 to 120 ns holds no whole"):
        run(table)

    table = top_file(tmp_path / "top.txt", EDGES, False, (2.3, 1.5, 2.1, 1.7), (40e-9,) * 3)
    with pytest.raises(MeasurementError, match="not a whole number"):
        measure(table, TX_FREQ, RX_FREQ, 20e-9, 5e-9, R, 0.1)
