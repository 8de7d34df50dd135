import shutil

import numpy as np
import pytest

from jalousie_meas import MeasurementError, read_wrdata, write_wrdata
from jalousie_meas.decks import read_deck
from jalousie_meas.switching import envelope, measure, mode_change_stress, switch_times
from jalousie_meas.tones import Waveform
from signals import bench_deck, cut_copy, cut_record, jittered_time, stand_in_deck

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


def mode_corners(edges, initial_tx, ramp):
    level = 1.8 * float(initial_tx)
    at, value = [0.0], [level]
    for edge in edges:
        at += [edge - ramp / 2, edge + ramp / 2]
        value += [level, 1.8 - level]
        level = 1.8 - level
    return at, value


def top_record(path, edges, initial_tx, finals, delays, stop, seed=5, ramp=1e-9):
    time = jittered_time(stop, seed)
    tx_loss, rx_loss = loss_curves(time, edges, initial_tx, finals, delays)
    tx_phase = 2 * np.pi * TX_FREQ * time
    rx_phase = 2 * np.pi * RX_FREQ * time + 0.4
    at, value = mode_corners(edges, initial_tx, ramp)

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


def mode_deck(folder, edges, initial_tx, stop):
    """A stand-in deck whose mode source has these edges."""
    at, value = mode_corners(edges, initial_tx, 1e-9)
    corners = " ".join(f"{time:.12g} {level:g}" for time, level in zip(at, value))
    return read_deck(stand_in_deck(folder, stop, f"VMODE mode 0 PWL({corners})"))


def top_file(path, edges, initial_tx, finals, delays, stop=1000e-9, seed=5):
    """A record and the stand-in deck beside it."""
    table = top_record(path, edges, initial_tx, finals, delays, stop, seed)
    return table, mode_deck(path.parent, edges, initial_tx, stop)


def run(record, tolerance=0.1):
    table, deck = record
    return measure(table, deck, TX_FREQ, RX_FREQ, 25e-9, 5e-9, R, tolerance)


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
    record = top_file(tmp_path / "top.txt", [300e-9, 650e-9], True, finals, (30e-9, 10e-9))
    figures = run(record)
    assert figures["tx_loss_db"] == pytest.approx(1.6, abs=0.01)
    assert figures["rx_loss_db"] == pytest.approx(2.4, abs=0.01)
    assert figures["settle_ns"] == pytest.approx(55.0, abs=1e-6)

    # a loose tolerance takes the transient as settled
    assert run(record, tolerance=5.0)["settle_ns"] == pytest.approx(25.0, abs=1e-6)


def test_refusals(tmp_path):
    record = top_file(tmp_path / "none.txt", [], False, (2.0,), ())
    with pytest.raises(MeasurementError, match="no edge"):
        run(record)

    record = top_file(tmp_path / "close.txt", [100e-9, 120e-9], False, (2.0, 1.5, 2.0), (5e-9, 5e-9))
    with pytest.raises(MeasurementError, match="TX phase from 100 to 120 ns holds no whole"):
        run(record)

    table, deck = top_file(tmp_path / "top.txt", EDGES, False, (2.3, 1.5, 2.1, 1.7), (40e-9,) * 3)
    with pytest.raises(MeasurementError, match="not a whole number"):
        measure(table, deck, TX_FREQ, RX_FREQ, 20e-9, 5e-9, R, 0.1)


def test_record_must_hold_every_mode_edge_of_its_deck(tmp_path):
    finals, delays = (2.3, 1.5, 2.1, 1.7), (40e-9, 90e-9, 20e-9)
    table, _ = top_file(tmp_path / "top.txt", EDGES, False, finals, delays)

    # the record's own edges against a deck that lacks one, has one more, or has one elsewhere
    for edges, message in (
            ([100e-9, 400e-9], "mode crosses at 700 ns, where vmode"),
            ([100e-9, 400e-9, 700e-9, 900e-9], "0 times on the ramp of vmode from 899.5 to 900.5 ns"),
            ([100e-9, 450e-9, 700e-9], "0 times on the ramp of vmode from 449.5 to 450.5 ns")):
        with pytest.raises(MeasurementError, match=message):
            run((table, mode_deck(tmp_path, edges, False, 1000e-9)))


# The top bench's own timing: mode ramps from 700.6 to 701.1 ns and from 1500.6 to 1501.1 ns,
# and the run stops at 2.3 us.
BENCH_EDGES = [700.85e-9, 1500.85e-9]


@pytest.fixture(scope="module")
def bench_folder(tmp_path_factory):
    folder = tmp_path_factory.mktemp("top")
    top_record(folder / "top.txt", BENCH_EDGES, False, (2.3, 1.5, 2.1), (40e-9, 90e-9), 2.3e-6, ramp=0.5e-9)
    bench_deck(folder, "top")
    return folder


def test_bench_record_whole(bench_folder):
    figures = run((read_wrdata(bench_folder / "top.txt"), read_deck(bench_folder / "run.sp")))
    assert figures["tx_loss_db"] == pytest.approx(1.5, abs=0.01)
    assert figures["rx_loss_db"] == pytest.approx(2.3, abs=0.01)
    assert figures["settle_ns"] == pytest.approx(115.0, abs=1e-6)


# before the RX edge's settling, before the RX edge, after both edges
@pytest.mark.parametrize("at", [800e-9, 1145e-9, 2000e-9])
def test_bench_record_cut_on_a_line_fails(bench_folder, tmp_path, at):
    end = cut_copy(bench_folder, tmp_path, "top.txt", at)
    with pytest.raises(MeasurementError, match=f"top.txt ends at {end * 1e9:.6g} ns, not at the stop time"):
        run((read_wrdata(tmp_path / "top.txt"), read_deck(tmp_path / "run.sp")))


# Peaks through the mode changes

def stress_record(path, edges, stop=1000e-9, before=3.0, seed=7):
    """A record whose M1 carries 1.2 V across its channel before the first edge and 0.25 V after it.

    The body sits 0.1 V above the source's trough after the first edge, so its
    forward bias peaks 0.1 V above the channel's. TX swings 1.2 V and ANT 0.9 V
    against RX at 0.2 V, and before the first edge everything is louder by
    before, which the figures must not see.
    """
    time = jittered_time(stop, seed)
    phase = 2 * np.pi * TX_FREQ * time
    loud = np.where(time < edges[0], before, 1.0)
    drain = 1.2 * loud * np.cos(phase)
    source = drain - 0.25 * loud * np.cos(phase) * np.where(time < edges[0], 1.6, 1.0)
    at, value = mode_corners(edges, False, 1e-9)
    vectors = {
        "v(mode)": np.interp(time, at, value),
        "v(tx)": drain,
        "v(xdut.tx_pin)": drain,
        "v(xdut.ant_pin)": source,
        "v(xdut.body_m1)": np.minimum(drain, source) + 0.1 * loud * (1 - np.cos(phase)) / 2,
        "v(ant)": 0.9 * loud * np.cos(phase),
        "v(rx)": 0.2 * loud * np.cos(phase + np.pi),
    }
    write_wrdata(path, "time", time, vectors)
    return read_wrdata(path), mode_deck(path.parent, edges, False, stop)


def test_mode_change_stress_reads_each_peak_after_the_first_edge(tmp_path):
    table, deck = stress_record(tmp_path / "top.txt", EDGES)
    figures = mode_change_stress(table, deck)
    assert figures["m1_vds_peak_v"] == pytest.approx(0.25, abs=0.002)
    assert figures["m1_body_forward_v"] == pytest.approx(0.1, abs=0.002)
    assert figures["tx_shunt_peak_v"] == pytest.approx(1.2, abs=0.005)
    assert figures["rx_series_peak_v"] == pytest.approx(1.1, abs=0.005)


def test_mode_change_stress_refusals(tmp_path):
    table, deck = stress_record(tmp_path / "top.txt", EDGES)
    with pytest.raises(MeasurementError, match="mode crosses"):
        mode_change_stress(table, mode_deck(tmp_path, EDGES[:2], False, 1000e-9))

    write_wrdata(tmp_path / "bare.txt", "time", table.expect_scale("time"), {"v(mode)": table.real("mode")})
    with pytest.raises(MeasurementError):
        mode_change_stress(read_wrdata(tmp_path / "bare.txt"), deck)

    (tmp_path / "cut").mkdir()
    shutil.copy(tmp_path / "top.txt", tmp_path / "cut" / "top.txt")
    cut_record(tmp_path / "cut" / "top.txt", 800e-9)
    with pytest.raises(MeasurementError, match="not at the stop time"):
        mode_change_stress(read_wrdata(tmp_path / "cut" / "top.txt"), deck)


# Switching time from the envelopes of the two paths

def envelope_record(folder, tx_corners, rx_corners, edges=BENCH_EDGES, stop=2.3e-6, seed=9, deck=True):
    """A top record whose TX and RX path amplitudes follow the (time, fraction) corners given.

    Fractions are of the path's full amplitude. ANT also carries the antenna
    tone at 0.4 of its EMF, and RX the PA's tone at 0.05 of its EMF, more
    than the antenna tone at RX, as the leakage of the other path.
    """
    time = jittered_time(stop, seed)
    tx_phase = 2 * np.pi * TX_FREQ * time
    rx_phase = 2 * np.pi * RX_FREQ * time + 0.4
    at, value = mode_corners(edges, False, 0.5e-9)
    tx = np.interp(time, *np.array(tx_corners).T)
    rx = np.interp(time, *np.array(rx_corners).T)
    vectors = {
        "v(pa_emf)": PA_EMF * np.cos(tx_phase),
        "v(ant_emf)": ANT_EMF * np.cos(rx_phase),
        "v(ant)": PA_EMF / 2 * tx * np.cos(tx_phase - 0.9) + 0.4 * ANT_EMF * np.cos(rx_phase),
        "v(rx)": ANT_EMF / 2 * rx * np.cos(rx_phase - 1.3) + 0.05 * PA_EMF * np.cos(tx_phase),
        "v(mode)": np.interp(time, at, value),
    }
    write_wrdata(folder / "top.txt", "time", time, vectors)
    if deck:
        bench_deck(folder, "top")
    return folder


def ramps(edges, delays, length=200e-9, low=0.03, rx_floor=0.02):
    """Corners of paths that each ramp linearly over length, delays after the edges.

    delays are (TX on, RX off) after the first edge and (RX on, TX off) after
    the second. The answers are when each ramp passes 90% of its final or 10%
    of its starting amplitude.
    """
    first, second = edges
    tx_on, rx_off, rx_on, tx_off = delays
    tx = [(0, low), (first + tx_on, low), (first + tx_on + length, 1.0),
          (second + tx_off, 1.0), (second + tx_off + length, low), (3e-6, low)]
    rx = [(0, 1.0), (first + rx_off, 1.0), (first + rx_off + length, rx_floor),
          (second + rx_on, rx_floor), (second + rx_on + length, 1.0), (3e-6, 1.0)]
    answers = {"tx_on_ns": tx_on + length * (0.9 - low) / (1 - low),
               "rx_off_ns": rx_off + length * 0.9 / (1 - rx_floor),
               "rx_on_ns": rx_on + length * (0.9 - rx_floor) / (1 - rx_floor),
               "tx_off_ns": tx_off + length * 0.9 / (1 - low)}
    return tx, rx, {name: value * 1e9 for name, value in answers.items()}


def switched(folder, stride=0.5e-9):
    return switch_times(read_wrdata(folder / "top.txt"), read_deck(folder / "run.sp"),
                        TX_FREQ, RX_FREQ, 25e-9, stride)


# the worst on and off times at either edge, each order
@pytest.mark.parametrize("delays", [(60e-9, 20e-9, 150e-9, 40e-9), (150e-9, 40e-9, 60e-9, 20e-9)])
def test_switch_times_of_known_ramps(tmp_path, delays):
    tx, rx, answers = ramps(BENCH_EDGES, delays)
    figures = switched(envelope_record(tmp_path, tx, rx))
    for name, value in answers.items():
        assert figures[name] == pytest.approx(value, abs=0.05), name
    assert figures["switch_on_ns"] == pytest.approx(max(answers["tx_on_ns"], answers["rx_on_ns"]), abs=0.05)
    assert figures["switch_off_ns"] == pytest.approx(max(answers["tx_off_ns"], answers["rx_off_ns"]), abs=0.05)


def test_halving_the_stride_does_not_move_the_times(tmp_path):
    tx, rx, _ = ramps(BENCH_EDGES, (60e-9, 20e-9, 150e-9, 40e-9))
    folder = envelope_record(tmp_path, tx, rx)
    coarse, fine = switched(folder, 0.5e-9), switched(folder, 0.25e-9)
    for name, value in coarse.items():
        assert fine[name] == pytest.approx(value, abs=0.02), name


def test_abrupt_steps_read_late_by_the_window(tmp_path):
    """A step over 0.5 ns reads where the 25 ns average passes the level, 0.4 windows late from a zero floor."""
    first, second = BENCH_EDGES
    tx = [(0, 0.0), (first + 80e-9, 0.0), (first + 80.5e-9, 1.0), (second + 30e-9, 1.0),
          (second + 30.5e-9, 0.0), (3e-6, 0.0)]
    rx = [(0, 1.0), (first + 30e-9, 1.0), (first + 30.5e-9, 0.0), (second + 80e-9, 0.0),
          (second + 80.5e-9, 1.0), (3e-6, 1.0)]
    figures = switched(envelope_record(tmp_path, tx, rx))
    late = 0.4 * 25.0
    assert figures["tx_on_ns"] == pytest.approx(80.25 + late, abs=0.1)
    assert figures["rx_on_ns"] == pytest.approx(80.25 + late, abs=0.1)
    assert figures["tx_off_ns"] == pytest.approx(30.25 + late, abs=0.1)
    assert figures["rx_off_ns"] == pytest.approx(30.25 + late, abs=0.1)


def test_a_window_that_holds_the_other_tone_spoils_the_envelope(tmp_path):
    tx, rx, _ = ramps(BENCH_EDGES, (60e-9, 20e-9, 150e-9, 40e-9))
    table = read_wrdata(envelope_record(tmp_path, tx, rx, deck=False) / "top.txt")
    rx_node = Waveform(table.expect_scale("time"), table.real("rx"), "rx")
    centres = np.array([1200e-9])
    truth = ANT_EMF / 2 * 0.02
    assert envelope(rx_node, RX_FREQ, centres, 25e-9)[0] == pytest.approx(truth, rel=0.01)

    # 12.5 ns holds 30 cycles of the antenna tone but 30.5 of the PA's
    assert abs(envelope(rx_node, RX_FREQ, centres, 12.5e-9)[0] - truth) > truth


def test_switch_times_refuse_a_record_cut_short(tmp_path):
    tx, rx, _ = ramps(BENCH_EDGES, (60e-9, 20e-9, 150e-9, 40e-9))
    for name in ("whole", "cut"):
        (tmp_path / name).mkdir()
    folder = envelope_record(tmp_path / "whole", tx, rx)
    end = cut_copy(folder, tmp_path / "cut", "top.txt", 1700e-9)
    with pytest.raises(MeasurementError, match=f"top.txt ends at {end * 1e9:.6g} ns, not at the stop time"):
        switched(tmp_path / "cut")


def test_switch_times_need_both_mode_edges(tmp_path):
    tx, rx, _ = ramps(BENCH_EDGES, (60e-9, 20e-9, 150e-9, 40e-9))
    envelope_record(tmp_path, tx, rx, edges=BENCH_EDGES[:1], deck=False)
    table = read_wrdata(tmp_path / "top.txt")

    # a deck with the TX to RX edge that the record lacks, and a deck without it
    with pytest.raises(MeasurementError, match="0 times on the ramp of vmode from 1500.6"):
        switch_times(table, read_deck(bench_deck(tmp_path, "top")), TX_FREQ, RX_FREQ, 25e-9, 0.5e-9)
    with pytest.raises(MeasurementError, match="no TX to RX mode edge"):
        switch_times(table, mode_deck(tmp_path, BENCH_EDGES[:1], False, 2.3e-6), TX_FREQ, RX_FREQ, 25e-9, 0.5e-9)


def test_switch_times_refuse_a_path_that_never_settles(tmp_path):
    first, second = BENCH_EDGES
    tx, rx, _ = ramps(BENCH_EDGES, (60e-9, 20e-9, 150e-9, 40e-9))
    # RX falls only to 20% after the first edge
    rx = [(0, 1.0), (first + 20e-9, 1.0), (first + 220e-9, 0.2), (second + 150e-9, 0.2),
          (second + 350e-9, 1.0), (3e-6, 1.0)]
    with pytest.raises(MeasurementError, match="RX path after the edge at 700.85 ns does not stay below"):
        switched(envelope_record(tmp_path, tx, rx))
