import numpy as np
import pytest

from jalousie_meas import MeasurementError, read_wrdata, write_wrdata
from jalousie_meas.compression import measure, p1db
from signals import jittered_time

FREQ = 2.44e9
DWELL = 100e-9
WINDOW = 25e-9
R = 50.0


def sweep(power_dbm, gain_db, drift=None, seed=4):
    """EMF and antenna voltage of a stepped sweep; each step ramps in over 1 ns."""
    steps = len(power_dbm)
    time = jittered_time(steps * DWELL, seed)
    emf_steps = np.sqrt(8 * R * 1e-3 * 10 ** (np.asarray(power_dbm) / 10))
    load_steps = emf_steps / 2 * 10 ** (np.asarray(gain_db) / 20)

    step = np.minimum((time / DWELL).astype(int), steps - 1)
    into = np.clip((time - step * DWELL) / 1e-9, 0, 1)
    previous = np.maximum(step - 1, 0)
    emf_envelope = emf_steps[previous] + into * (emf_steps[step] - emf_steps[previous])
    load_envelope = load_steps[previous] + into * (load_steps[step] - load_steps[previous])
    if drift:
        for index, amount in drift.items():
            inside = step == index
            load_envelope[inside] *= 1 + amount * (time[inside] - index * DWELL) / DWELL

    carrier = 2 * np.pi * FREQ * time
    emf = emf_envelope * np.cos(carrier)
    load = load_envelope * np.cos(carrier - 0.7) + 0.02 * load_envelope * np.cos(3 * carrier)
    return time, emf, load


POWER = np.arange(12.0)
GAIN = -0.8 - 0.4 * np.clip(POWER - 5, 0, None)


def write(path, time, emf, load):
    write_wrdata(path, "time", time, {"v(pa_emf)": emf, "v(ant)": load})
    return read_wrdata(path)


def test_known_compression_point(tmp_path):
    table = write(tmp_path / "p1db.txt", *sweep(POWER, GAIN))
    figures = measure(table, FREQ, DWELL, WINDOW, "pa_emf", "ant", R)
    assert figures["p1db_dbm"] == pytest.approx(7.5, abs=0.01)
    assert figures["small_signal_gain_db"] == pytest.approx(-0.8, abs=0.005)


def test_unsettled_step(tmp_path):
    table = write(tmp_path / "early.txt", *sweep(POWER, GAIN, drift={3: 0.05}))
    with pytest.raises(MeasurementError, match="step 4 not settled"):
        measure(table, FREQ, DWELL, WINDOW, "pa_emf", "ant", R)

    # past the bracketing step it does not matter
    table = write(tmp_path / "late.txt", *sweep(POWER, GAIN, drift={10: 0.05}))
    figures = measure(table, FREQ, DWELL, WINDOW, "pa_emf", "ant", R)
    assert figures["p1db_dbm"] == pytest.approx(7.5, abs=0.01)


def test_interpolation_between_steps():
    power = np.array([-5.0, 0.0, 5.0, 10.0])
    gain = np.array([-1.0, -1.1, -1.6, -2.6])
    figures = p1db(power, gain, gain)
    assert figures["p1db_dbm"] == pytest.approx(7.0)
    assert figures["small_signal_gain_db"] == -1.0


def test_refusals(tmp_path):
    flat = write(tmp_path / "flat.txt", *sweep(POWER[:4], np.full(4, -0.8)))
    with pytest.raises(MeasurementError, match="no compression within the sweep"):
        measure(flat, FREQ, DWELL, WINDOW, "pa_emf", "ant", R)
    with pytest.raises(MeasurementError, match="do not fit"):
        measure(flat, FREQ, DWELL, 75e-9, "pa_emf", "ant", R)
    with pytest.raises(MeasurementError, match="not a whole number"):
        measure(flat, FREQ, DWELL, 20e-9, "pa_emf", "ant", R)
    with pytest.raises(MeasurementError, match="no column 'emf'"):
        measure(flat, FREQ, DWELL, WINDOW, "emf", "ant", R)

    time, emf, load = sweep(POWER[:4], GAIN[:4])
    short = time <= 3.6 * DWELL
    cut = write(tmp_path / "cut.txt", time[short], emf[short], load[short])
    with pytest.raises(MeasurementError, match="after the record ends"):
        measure(cut, FREQ, DWELL, WINDOW, "pa_emf", "ant", R)
