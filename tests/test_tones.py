import numpy as np
import pytest

from jalousie_meas import MeasurementError
from jalousie_meas.tones import Waveform, whole_cycles
from signals import jittered_time

TX_FREQ = 2.44e9
RX_FREQ = 2.40e9


def db_error(measured, expected):
    return 20 * np.log10(abs(measured) / expected)


def test_single_tone_amplitude():
    time = jittered_time(60e-9, seed=1)
    wave = Waveform(time, 0.7 * np.cos(2 * np.pi * TX_FREQ * time + 0.3), "ant")
    for start in (0.0, 11.3e-9, 35e-9):
        assert abs(db_error(wave.tone(TX_FREQ, start, start + 25e-9), 0.7)) < 0.002


def test_two_tones_separate():
    time = jittered_time(60e-9, seed=2)
    values = (0.7 * np.cos(2 * np.pi * TX_FREQ * time)
              + 0.03 * np.sin(2 * np.pi * RX_FREQ * time + 1.0)
              + 0.05 * np.cos(2 * np.pi * 3 * TX_FREQ * time))
    wave = Waveform(time, values)
    for start in (3e-9, 20e-9):
        assert abs(db_error(wave.tone(TX_FREQ, start, start + 25e-9), 0.7)) < 0.002
        assert abs(db_error(wave.tone(RX_FREQ, start, start + 25e-9), 0.03)) < 0.005


def test_repeated_time_point_is_dropped():
    time = np.linspace(0, 30e-9, 1501)
    time = np.insert(time, 700, time[700])
    wave = Waveform(time, np.cos(2 * np.pi * TX_FREQ * time))
    assert abs(db_error(wave.tone(TX_FREQ, 0, 25e-9), 1.0)) < 0.001


def test_refusals():
    time = jittered_time(30e-9, seed=3)
    wave = Waveform(time, np.cos(2 * np.pi * TX_FREQ * time))
    with pytest.raises(MeasurementError, match="outside the record"):
        wave.tone(TX_FREQ, 10e-9, 35e-9)
    with pytest.raises(MeasurementError, match="empty window"):
        wave.tone(TX_FREQ, 10e-9, 10e-9)

    coarse = np.linspace(0, 30e-9, 200)
    with pytest.raises(MeasurementError, match="per period"):
        Waveform(coarse, np.cos(2 * np.pi * TX_FREQ * coarse)).tone(TX_FREQ, 0, 25e-9)

    with pytest.raises(MeasurementError, match="goes backwards"):
        Waveform(time[::-1], time)

    assert whole_cycles(TX_FREQ, 25e-9) == 61
    assert whole_cycles(RX_FREQ, 25e-9) == 60
    with pytest.raises(MeasurementError, match="not a whole number"):
        whole_cycles(TX_FREQ, 20.1e-9)


def test_sliding_tones_equal_single_windows():
    time = jittered_time(120e-9, seed=6)
    values = (0.7 * (1 + time / 120e-9) * np.cos(2 * np.pi * TX_FREQ * time)
              + 0.2 * np.sin(2 * np.pi * RX_FREQ * time + 1.0))
    wave = Waveform(time, values)
    starts = np.array([0.0, 7.31e-9, 40e-9, 95e-9])
    for freq in (TX_FREQ, RX_FREQ):
        sliding = wave.tones(freq, starts, 25e-9)
        single = np.array([wave.tone(freq, start, start + 25e-9) for start in starts])
        assert np.max(np.abs(sliding - single)) < 1e-9 * np.max(np.abs(single))


def test_sliding_tones_refuse_windows_outside_or_thin():
    time = jittered_time(60e-9, seed=7)
    wave = Waveform(time, np.cos(2 * np.pi * TX_FREQ * time))
    with pytest.raises(MeasurementError, match="reach outside the record"):
        wave.tones(TX_FREQ, [10e-9, 40e-9], 25e-9)
    sparse = Waveform(time[::3], np.cos(2 * np.pi * TX_FREQ * time[::3]))
    with pytest.raises(MeasurementError, match="fewer than 10 per period"):
        sparse.tones(TX_FREQ, [0.0, 10e-9], 25e-9)
