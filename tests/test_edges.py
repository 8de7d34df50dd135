import math

import numpy as np
import pytest

from jalousie_meas import MeasurementError, read_wrdata, write_wrdata
from jalousie_meas.__main__ import main
from jalousie_meas.decks import read_deck
from jalousie_meas.edges import GATES, measure
from signals import bench_deck, cut_record

SUPPLY = 1.8
STOP = 450e-9

# The driver_edge deck's enable edges: TX released at 100 ns, RX enabled at 150 ns, RX released at 300 ns and
# TX enabled at 350 ns. A series output follows its enable and a shunt output is its inverse.
FIRST = {"g_tx_series": 100e-9, "g_tx_shunt": 100e-9, "g_rx_series": 150e-9, "g_rx_shunt": 150e-9}
SECOND = {"g_tx_series": 350e-9, "g_tx_shunt": 350e-9, "g_rx_series": 300e-9, "g_rx_shunt": 300e-9}
STARTS_HIGH = {"g_tx_series": True, "g_tx_shunt": False, "g_rx_series": False, "g_rx_shunt": True}


def settle(time, start, tau):
    """0 before start, then a single-pole rise towards 1 with time constant tau."""
    return 1 - np.exp(-np.clip(time - start, 0, None) / tau)


def output(time, gate, rise_tau, fall_tau):
    """One output with single-pole edges, whose 10 to 90 % time is tau ln 9."""
    if STARTS_HIGH[gate]:
        fall, rise = FIRST[gate], SECOND[gate]
        level = 1 - settle(time, fall, fall_tau) + settle(time, rise, rise_tau)
    else:
        rise, fall = FIRST[gate], SECOND[gate]
        level = settle(time, rise, rise_tau) - settle(time, fall, fall_tau)
    return SUPPLY * level


def record(folder, taus, step=10e-12, drop=None):
    """The driver_edge deck as run.sp and a record of single-pole edges, taus {gate: (rise, fall)} in s."""
    time = np.append(np.arange(0, STOP, step), STOP)
    vectors = {"v(vdd)": np.full(time.size, SUPPLY)}
    for gate in GATES:
        if gate != drop:
            vectors[gate] = output(time, gate, *taus[gate])
    write_wrdata(folder / "driver_edge.txt", "time", time, vectors)
    bench_deck(folder, "driver_edge")
    return folder


def figures(folder):
    return measure(read_wrdata(folder / "driver_edge.txt"), read_deck(folder / "run.sp"))


LN9 = math.log(9)
TAUS = {"g_tx_series": (2e-9, 0.5e-9), "g_tx_shunt": (1e-9, 0.8e-9),
        "g_rx_series": (0.4e-9, 0.3e-9), "g_rx_shunt": (1.5e-9, 0.6e-9)}


def test_known_edges(tmp_path):
    found = figures(record(tmp_path, TAUS))
    for gate, (rise, fall) in TAUS.items():
        assert found[f"{gate}_rise_ns"] == pytest.approx(rise * LN9 * 1e9, rel=2e-3)
        assert found[f"{gate}_fall_ns"] == pytest.approx(fall * LN9 * 1e9, rel=2e-3)
    assert found["edge_ns"] == pytest.approx(2e-9 * LN9 * 1e9, rel=2e-3)


# the slowest edge a fall on one output, then a rise on another
@pytest.mark.parametrize("slow, key", [
    (("g_rx_shunt", (0.5e-9, 3e-9)), "g_rx_shunt_fall_ns"),
    (("g_tx_shunt", (2.5e-9, 0.5e-9)), "g_tx_shunt_rise_ns"),
])
def test_slowest_edge_is_taken_wherever_it_lies(tmp_path, slow, key):
    gate, taus = slow
    found = figures(record(tmp_path, TAUS | {gate: taus}))
    assert found["edge_ns"] == found[key] == pytest.approx(max(taus) * LN9 * 1e9, rel=2e-3)


def test_edges_hold_when_the_step_is_halved(tmp_path):
    coarse = figures(record(tmp_path, TAUS, step=20e-12))
    fine = figures(record(tmp_path, TAUS, step=10e-12))
    for name, value in fine.items():
        assert coarse[name] == pytest.approx(value, rel=2e-3)


def test_missing_output_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no column 'g_rx_series'"):
        figures(record(tmp_path, TAUS, drop="g_rx_series"))


@pytest.mark.parametrize("at", [120e-9, 320e-9, 400e-9])
def test_record_cut_on_a_line_fails(tmp_path, at):
    record(tmp_path, TAUS)
    end = cut_record(tmp_path / "driver_edge.txt", at)
    with pytest.raises(MeasurementError, match=f"ends at {end * 1e9:.6g} ns, not at the stop time"):
        figures(tmp_path)


def rewrite(folder, change):
    """The record with its vectors passed through change(time, {name: values})."""
    table = read_wrdata(folder / "driver_edge.txt")
    vectors = {name: table.real(name) for name in table.names[1:]}
    change(table.scale, vectors)
    write_wrdata(folder / "driver_edge.txt", "time", table.scale, vectors)


def test_output_that_never_rises_fails(tmp_path):
    record(tmp_path, TAUS)
    rewrite(tmp_path, lambda time, vectors: vectors.update({"g_tx_shunt": np.zeros(time.size)}))
    with pytest.raises(MeasurementError, match="g_tx_shunt rises through 1.62 V 0 times, not once"):
        figures(tmp_path)


def test_glitch_fails(tmp_path):
    def glitch(time, vectors):
        inside = (time > 200e-9) & (time < 201e-9)
        vectors["g_rx_series"][inside] = 0.0
    record(tmp_path, TAUS)
    rewrite(tmp_path, glitch)
    with pytest.raises(MeasurementError, match="g_rx_series rises through 1.62 V 2 times"):
        figures(tmp_path)


def test_output_left_between_its_levels_fails(tmp_path):
    record(tmp_path, TAUS)
    rewrite(tmp_path, lambda time, vectors: vectors["g_tx_series"].__imul__(np.where(time > 440e-9, 0.5, 1)))
    with pytest.raises(MeasurementError, match="g_tx_series ends at 0.9 V, between its 10 and 90 % levels"):
        figures(tmp_path)


def test_unsteady_supply_fails(tmp_path):
    record(tmp_path, TAUS)
    rewrite(tmp_path, lambda time, vectors: vectors["v(vdd)"].__imul__(np.where(time > 200e-9, 0.9, 1)))
    with pytest.raises(MeasurementError, match="not a steady positive supply"):
        figures(tmp_path)


def test_command_prints_every_edge(tmp_path, capsys):
    record(tmp_path, TAUS)
    assert main(["driver_edge", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert len(printed) == 9 and float(printed["edge_ns"]) == pytest.approx(2e-9 * LN9 * 1e9, rel=2e-3)
