from pathlib import Path

import numpy as np
import pytest

from jalousie_meas import MeasurementError, read_wrdata, write_wrdata
from jalousie_meas.supply import mean_over
from jalousie_meas.tones import Waveform

CASES = Path(__file__).parent / "cases"


def y_to_s(frequency):
    """S of three_port.cir by nodal analysis, nodes p1 p2 p3 and the centre c."""
    omega = 2 * np.pi * frequency
    y = np.zeros((4, 4), dtype=complex)

    def branch(a, b, admittance):
        y[a, a] += admittance
        if b is not None:
            y[b, b] += admittance
            y[a, b] -= admittance
            y[b, a] -= admittance

    branch(0, 3, 1 / 8.5)
    branch(1, 3, 1 / 8.5)
    branch(2, 3, 1 / 30)
    branch(3, None, 1 / 141.9)
    branch(0, None, 1j * omega * 0.3e-12)
    branch(2, None, 1j * omega * 0.5e-12)
    y[1, 0] += 4e-3

    ports = y[:3, :3] - y[:3, 3:] @ np.linalg.inv(y[3:, 3:]) @ y[3:, :3]
    unit = np.eye(3)
    return (unit - 50 * ports) @ np.linalg.inv(unit + 50 * ports)


def test_real_sparameter_output():
    table = read_wrdata(CASES / "three_port.txt")
    frequency = table.expect_scale("frequency")
    assert frequency.size == 13
    for to in range(1, 4):
        for source in range(1, 4):
            expected = np.array([y_to_s(f)[to - 1, source - 1] for f in frequency])
            measured = table.complex(f"s_{to}_{source}")
            assert np.allclose(measured, expected, atol=1e-7)

    # transconductance from port 1 to port 2 only
    assert abs(table.complex("S_2_1")[0] - table.complex("S_1_2")[0]) > 0.03


def test_real_transient_output():
    table = read_wrdata(CASES / "rc_tran.txt")
    assert table.names == ["time", "v(pa_emf)", "v(ant)", "i(vdd)"]
    time = table.expect_scale("time")
    assert np.all(np.diff(time) > 0) and np.ptp(np.diff(time)) > 1e-11

    # names with and without the v( ) wrapper, any case
    assert np.array_equal(table.real("ant"), table.real("V(ANT)"))
    assert np.array_equal(table.real("i(vdd)"), table.real("vdd#branch"))

    # 0.5 V tone into 50 ohm with 0.2 pF, supply 1.8 V then 0.9 V on 18 kohm
    freq = 2.44e9
    window = 12 / freq
    source = Waveform(time, table.real("pa_emf")).tone(freq, 1e-9, 1e-9 + window)
    load = Waveform(time, table.real("ant")).tone(freq, 1e-9, 1e-9 + window)
    impedance = 1 / (1 / 50 + 2j * np.pi * freq * 0.2e-12)
    expected_db = 20 * np.log10(abs(impedance / (50 + impedance)))
    assert abs(source) == pytest.approx(0.5, rel=1e-4)
    assert 20 * np.log10(abs(load / source)) == pytest.approx(expected_db, abs=0.005)

    current = table.real("i(vdd)")
    assert mean_over(time, current, 0.5e-9, 2.5e-9) == pytest.approx(-100e-6, rel=1e-6)
    assert mean_over(time, current, 3.5e-9, 5.5e-9) == pytest.approx(-50e-6, rel=1e-6)


def test_round_trip_complex_and_real(tmp_path):
    path = tmp_path / "round.txt"
    scale = np.array([1.0, 2.0, 3.0])
    write_wrdata(path, "frequency", scale, {"S_2_1": scale * (1 - 2j), "v(out)": -scale})
    table = read_wrdata(path)
    assert np.allclose(table.complex("s_2_1"), scale * (1 - 2j))
    assert np.allclose(table.real("out"), -scale)
    with pytest.raises(MeasurementError, match="complex"):
        table.real("S_2_1")
    with pytest.raises(MeasurementError, match="real"):
        table.complex("out")


def test_round_trip_of_long_names(tmp_path):
    path = tmp_path / "long.txt"
    time = np.array([0.0, 1e-9])
    write_wrdata(path, "time", time, {"v(xdut.xcore.xm1_gate)": time + 1, "v(xdut.body_m1)": time - 1})
    table = read_wrdata(path)
    assert np.allclose(table.real("xdut.xcore.xm1_gate"), time + 1)
    assert np.allclose(table.real("xdut.body_m1"), time - 1)


GOOD = " time v(a) v(b)\n 0 1 2\n 1e-9 1.5 2.5\n"


@pytest.mark.parametrize("text, message", [
    ("", "no header"),
    (" time v(a) v(b)\n", "no data rows"),
    (" time v(a) v(b)\n 0 1 2\n 1e-9 1.5\n", "2 cells"),
    (" time v(a) v(b)\n 0 1 2\n 1e-9 1.5 2.5 3.5\n", "4 cells"),
    (" time v(a) v(b)\n 0 1 2\n 1e-9 1.5 x2.5\n", "'x2.5' is not a number"),
    (" time v(a) v(b)\n 0 1 2\n 1e-9 nan 2.5\n", "v\\(a\\) is nan"),
    (" time v(a) v(b)\n 0 1 2\n\n 1e-9 1.5 2.5\n", "blank line"),
    (" 0 1 2\n 1e-9 1.5 2.5\n", "not vector names"),
])
def test_garbled_files(tmp_path, text, message):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(MeasurementError, match=message):
        read_wrdata(path)


def test_missing_file_and_column(tmp_path):
    with pytest.raises(MeasurementError, match="file not found"):
        read_wrdata(tmp_path / "absent.txt")

    path = tmp_path / "good.txt"
    path.write_text(GOOD)
    table = read_wrdata(path)
    assert table.real("b")[1] == 2.5
    with pytest.raises(MeasurementError, match="no column 'v\\(c\\)'"):
        table.real("v(c)")
    with pytest.raises(MeasurementError, match="no column 'time'"):
        table.real("time")
    with pytest.raises(MeasurementError, match="expected 'frequency'"):
        table.expect_scale("frequency")
