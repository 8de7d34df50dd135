import numpy as np
import pytest
import skrf

from jalousie_meas import MeasurementError, read_wrdata, write_wrdata
from jalousie_meas.sparams import measure, network

BAND_LOW, BAND_HIGH = 2.402e9, 2.480e9


def write_network(path, frequency, levels_db):
    """Three-port with |S| in dB given per (to, from); every other entry is -40 dB."""
    s = np.empty((frequency.size, 3, 3), dtype=complex)
    for to in range(1, 4):
        for source in range(1, 4):
            level = levels_db.get((to, source), np.full(frequency.size, -40.0))
            phase = np.exp(-1j * (to + 2 * source) * frequency / 1e9)
            s[:, to - 1, source - 1] = 10 ** (np.asarray(level) / 20) * phase
    net = skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="Hz"), s=s, z0=50)

    columns = {f"S_{to}_{source}": net.s[:, to - 1, source - 1]
               for to in range(1, 4) for source in range(1, 4)}
    write_wrdata(path, "frequency", net.f, columns)
    return path


def read(path):
    return network(read_wrdata(path))


def ramp(frequency, value, at, slope_per_ghz):
    return value + slope_per_ghz * (frequency - at) / 1e9


# 5 MHz grid that misses both band edges, and an offset grid that misses 2.44 GHz
GRID = 2.38e9 + 5e6 * np.arange(25)
OFFSET_GRID = 2.381e9 + 7e6 * np.arange(18)


@pytest.mark.parametrize("grid", [GRID, OFFSET_GRID])
def test_insertion_loss_both_modes(tmp_path, grid):
    levels = {
        (2, 1): -ramp(grid, 1.5, 2.44e9, 4.0),
        (1, 2): np.full(grid.size, -3.0),
        (3, 2): -ramp(grid, 1.7, 2.44e9, -3.0),
        (2, 3): np.full(grid.size, -4.0),
    }
    net = read(write_network(tmp_path / "sparams.txt", grid, levels))
    assert measure(net, "tx")["il_db"] == pytest.approx(1.5, abs=1e-6)
    assert measure(net, "rx")["il_db"] == pytest.approx(1.7, abs=1e-6)


# worst leak at one band edge, rising further outside the band where it must be ignored
LOW_EDGE = -ramp(GRID, 27.5, BAND_LOW, 60.0)
HIGH_EDGE = -ramp(GRID, 26.5, BAND_HIGH, -60.0)
FLAT = np.full(GRID.size, -29.0)


@pytest.mark.parametrize("mode, paths", [("tx", [(3, 1), (3, 2)]), ("rx", [(1, 2), (1, 3)])])
@pytest.mark.parametrize("leaks, expected", [((LOW_EDGE, FLAT), 27.5), ((FLAT, HIGH_EDGE), 26.5)])
def test_isolation_worst_path_and_edge(tmp_path, mode, paths, leaks, expected):
    levels = dict(zip(paths, leaks))

    # strong leaks on the paths that do not count in this mode
    for other in [(3, 1), (3, 2), (1, 2), (1, 3)]:
        levels.setdefault(other, np.full(GRID.size, -10.0))
    net = read(write_network(tmp_path / "sparams.txt", GRID, levels))
    assert measure(net, mode)["isolation_db"] == pytest.approx(expected, abs=1e-6)


@pytest.mark.parametrize("match, expected", [
    (ramp(GRID, -11.0, BAND_HIGH, 40.0), -11.0),
    (ramp(GRID, -10.0, BAND_LOW, -40.0), -10.0),
])
def test_antenna_match_worst_edge(tmp_path, match, expected):
    levels = {(2, 2): match, (1, 1): np.full(GRID.size, -3.0), (3, 3): np.full(GRID.size, -3.0)}
    net = read(write_network(tmp_path / "sparams.txt", GRID, levels))
    for mode in ("tx", "rx"):
        assert measure(net, mode)["ant_s11_db"] == pytest.approx(expected, abs=1e-6)


def test_sweep_must_cover(tmp_path):
    narrow = 2.41e9 + 5e6 * np.arange(20)
    net = read(write_network(tmp_path / "narrow.txt", narrow, {}))
    with pytest.raises(MeasurementError, match="does not cover"):
        measure(net, "tx")

    high = 2.45e9 + 5e6 * np.arange(20)
    net = read(write_network(tmp_path / "high.txt", high, {}))
    with pytest.raises(MeasurementError, match="2.44 GHz lies outside"):
        measure(net, "rx")


def test_missing_and_unordered_columns(tmp_path):
    path = write_network(tmp_path / "sparams.txt", GRID, {})
    lines = path.read_text().splitlines()
    trimmed = [" ".join(line.split()[:-2]) for line in lines]
    (tmp_path / "trimmed.txt").write_text("\n".join(trimmed) + "\n")
    with pytest.raises(MeasurementError, match="no column 'S_3_3'"):
        read(tmp_path / "trimmed.txt")

    swapped = [lines[0], lines[2], lines[1]] + lines[3:]
    (tmp_path / "swapped.txt").write_text("\n".join(swapped) + "\n")
    with pytest.raises(MeasurementError, match="not strictly increasing"):
        read(tmp_path / "swapped.txt")

    with pytest.raises(MeasurementError, match="mode 'both'"):
        measure(read(path), "both")


# Each radio port worst at the other band edge from its neighbour, under strong
# out-of-band reflections that must be ignored
@pytest.mark.parametrize("tx_match, rx_match, expected", [
    (ramp(GRID, -12.0, BAND_LOW, -50.0), ramp(GRID, -18.0, BAND_HIGH, 50.0), (-12.0, -18.0)),
    (ramp(GRID, -18.0, BAND_HIGH, 50.0), ramp(GRID, -12.0, BAND_LOW, -50.0), (-18.0, -12.0)),
])
def test_radio_port_match_worst_edge(tmp_path, tx_match, rx_match, expected):
    levels = {(1, 1): tx_match, (3, 3): rx_match, (2, 2): np.full(GRID.size, -25.0)}
    net = read(write_network(tmp_path / "sparams.txt", GRID, levels))
    for mode in ("tx", "rx"):
        figures = measure(net, mode)
        assert (figures["tx_s11_db"], figures["rx_s33_db"]) == pytest.approx(expected, abs=1e-6)
        assert figures["ant_s11_db"] == pytest.approx(-25.0, abs=1e-6)


def test_radio_port_match_of_a_known_network(tmp_path):
    """A 2 dB pad between TX and ANT, TX seeing 60 ohm and RX a 75 ohm load."""
    frequency = np.linspace(2.38e9, 2.50e9, 13)
    s = np.full((frequency.size, 3, 3), 1e-4, dtype=complex)
    s[:, 1, 0] = s[:, 0, 1] = 10 ** (-2 / 20)
    s[:, 0, 0] = (60.0 - 50.0) / (60.0 + 50.0)
    s[:, 2, 2] = (75.0 - 50.0) / (75.0 + 50.0)
    net = skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="Hz"), s=s, z0=50)
    columns = {f"S_{to}_{source}": net.s[:, to - 1, source - 1]
               for to in range(1, 4) for source in range(1, 4)}
    write_wrdata(tmp_path / "sparams.txt", "frequency", frequency, columns)
    figures = measure(read(tmp_path / "sparams.txt"), "tx")
    assert figures["rx_s33_db"] == pytest.approx(20 * np.log10(0.2), abs=1e-4)
    assert figures["tx_s11_db"] == pytest.approx(20 * np.log10(1 / 11), abs=1e-4)
    assert figures["il_db"] == pytest.approx(2.0, abs=1e-4)
