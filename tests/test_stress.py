import math
import os
import stat
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from jalousie_meas import MeasurementError, read_wrdata, write_wrdata
from jalousie_meas import stress
from jalousie_meas.model import emf
from jalousie_meas.stress import Device
from signals import CORE_PORTS, FLAT_CORE, jittered_time

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
FREQ = stress.FREQ
PERIOD = 1 / FREQ
WINDOW = stress.WINDOW


def dbm_amplitude(dbm, r=50.0):
    """Peak voltage that delivers dbm into r."""
    return math.sqrt(2 * r * 1e-3 * 10 ** (dbm / 10))


def phase(time):
    return 2 * np.pi * FREQ * time


# Harmonics

def test_harmonics_at_known_levels():
    time = jittered_time(100e-9, seed=3, step=PERIOD / 64)
    theta = phase(time)
    ant = (dbm_amplitude(2.7) * np.sin(theta) + dbm_amplitude(-56.3) * np.sin(2 * theta + 0.3)
           + dbm_amplitude(-77.7) * np.sin(3 * theta + 1.1))
    found = stress.harmonics(time, ant)
    assert found["ant_dbm"] == pytest.approx(2.7, abs=1e-3)
    assert found["h2_dbm"] == pytest.approx(-56.3, abs=0.01)
    assert found["h3_dbm"] == pytest.approx(-77.7, abs=0.05)


def test_harmonic_power_is_into_50_ohm():
    # 1 V peak into 50 ohm is 10 mW
    time = np.arange(64 * 200 + 1) * PERIOD / 64
    theta = phase(time)
    found = stress.harmonics(time, np.sin(theta) + 0.1 * np.sin(2 * theta) + 0.01 * np.sin(3 * theta))
    assert found["ant_dbm"] == pytest.approx(10.0, abs=1e-5)
    assert found["h2_dbm"] == pytest.approx(-10.0, abs=1e-4)
    assert found["h3_dbm"] == pytest.approx(-30.0, abs=1e-4)


def test_harmonics_need_a_tone():
    time = np.arange(64 * 100 + 1) * PERIOD / 64
    with pytest.raises(MeasurementError, match="nothing at 2.44 GHz"):
        stress.harmonics(time, np.zeros_like(time))


# Peaks of one device

ON = Device("m1", drain="d", gate="g", source="s", body="b", well="w")


def record(functions, stop=100e-9, seed=5):
    time = jittered_time(stop, seed=seed, step=PERIOD / 64)
    theta = phase(time)
    volts = {net: np.broadcast_to(np.asarray(function(theta, time), dtype=float), time.shape).copy()
             for net, function in functions.items()}
    volts.setdefault(stress.SUBSTRATE, np.zeros_like(time))
    return time, volts


def known_device(**changes):
    functions = {
        "d": lambda theta, time: 0.6 * np.sin(theta),
        "s": lambda theta, time: 0.2 * np.sin(theta),
        "g": lambda theta, time: 1.8,
        "b": lambda theta, time: -0.1,
        "w": lambda theta, time: 1.8 + 0.05 * np.sin(theta),
    }
    functions.update(changes)
    return record(functions)


def test_peaks_of_a_known_device():
    time, volts = known_device()
    peak = stress.stresses(time, volts, [ON], time[-1] - WINDOW, time[-1])["m1"]
    assert peak["vds_v"] == pytest.approx(0.4, abs=1e-4)
    # the gate sees the source's 0.2 V swing and the drain's 0.6 V
    assert peak["vgs_v"] == pytest.approx(2.0, abs=1e-4)
    assert peak["vgd_v"] == pytest.approx(2.4, abs=1e-4)
    assert peak["vgb_v"] == pytest.approx(1.9, abs=1e-6)
    # the drain's trough at -0.6 V is 0.5 V below the body
    assert peak["body_forward_v"] == pytest.approx(0.5, abs=1e-4)
    # the deep n-well's trough at 1.75 V against the body at -0.1 V and VSS
    assert peak["pw_dnw_reverse_min_v"] == pytest.approx(1.85, abs=1e-4)
    assert peak["dnw_sub_reverse_min_v"] == pytest.approx(1.75, abs=1e-4)


def test_swapped_drain_and_source_swap_gate_peaks():
    time, volts = known_device()
    swapped = Device("m1", drain="s", gate="g", source="d", body="b", well="w")
    peak = stress.stresses(time, volts, [swapped], time[-1] - WINDOW, time[-1])["m1"]
    assert peak["vgs_v"] == pytest.approx(2.4, abs=1e-4)
    assert peak["vgd_v"] == pytest.approx(2.0, abs=1e-4)
    assert peak["body_forward_v"] == pytest.approx(0.5, abs=1e-4)


def test_forward_bias_from_the_lower_of_drain_and_source():
    # the source dips lower than the drain, half a period later
    time, volts = known_device(s=lambda theta, time: -0.7 * np.sin(theta))
    peak = stress.stresses(time, volts, [ON], time[-1] - WINDOW, time[-1])["m1"]
    assert peak["body_forward_v"] == pytest.approx(0.6, abs=1e-4)


def test_body_never_forward_is_negative():
    time, volts = known_device(b=lambda theta, time: -1.0)
    peak = stress.stresses(time, volts, [ON], time[-1] - WINDOW, time[-1])["m1"]
    assert peak["body_forward_v"] == pytest.approx(-0.4, abs=1e-4)
    assert peak["vgb_v"] == pytest.approx(2.8, abs=1e-6)


def test_junctions_forward_at_the_trough_read_negative():
    # the deep n-well swings 0.6 V about 0.4 V, the body sits at 0.1 V
    time, volts = known_device(w=lambda theta, time: 0.4 + 0.6 * np.sin(theta),
                               b=lambda theta, time: 0.1)
    peak = stress.stresses(time, volts, [ON], time[-1] - WINDOW, time[-1])["m1"]
    assert peak["pw_dnw_reverse_min_v"] == pytest.approx(-0.3, abs=1e-4)
    assert peak["dnw_sub_reverse_min_v"] == pytest.approx(-0.2, abs=1e-4)


def test_junction_sign_follows_well_and_body():
    # the same swing with body and well exchanged: the p-well junction is now
    # forward by the well's whole crest above the body
    time, volts = known_device(w=lambda theta, time: 0.1,
                               b=lambda theta, time: 0.4 + 0.6 * np.sin(theta))
    peak = stress.stresses(time, volts, [ON], time[-1] - WINDOW, time[-1])["m1"]
    assert peak["pw_dnw_reverse_min_v"] == pytest.approx(-0.9, abs=1e-4)
    assert peak["dnw_sub_reverse_min_v"] == pytest.approx(0.1, abs=1e-6)


def test_peak_between_samples():
    # 1 V peak sampled at 16 points a period with the crests between samples
    time = (np.arange(16 * 200 + 1) + 0.5) * PERIOD / 16
    volts = {"d": np.sin(phase(time)), **{net: np.zeros_like(time) for net in ("s", "g", "b", "w", "vss")}}
    peak = stress.stresses(time, volts, [ON], time[-1] - WINDOW, time[-1])["m1"]
    assert np.max(np.abs(volts["d"])) < 0.99
    assert peak["vds_v"] == pytest.approx(1.0, abs=2e-4)


# Settling and on or off

def test_unsettled_body_fails():
    # 5 mV per window of drift at the end of the record
    time, volts = known_device(b=lambda theta, time: -0.1 - 0.005 * time / WINDOW)
    with pytest.raises(MeasurementError, match="ANT open: b moved -5 mV .* not settled"):
        stress.case_figures(time, volts, [ON], 1.8, "ANT open")


def test_settled_body_with_ripple_passes():
    time, volts = known_device(b=lambda theta, time: -0.1 + 0.2 * np.sin(theta)
                               - 0.002 * time / WINDOW)
    peaks, on = stress.case_figures(time, volts, [ON], 1.8, "ANT matched")
    assert on == {"m1": True}


@pytest.mark.parametrize("vdd, state", [(1.8, True), (1.98, False)])
def test_on_is_read_from_the_gate_level(vdd, state):
    # the gate at 0.95 V on average is above half of 1.8 V and below half of 1.98 V
    time, volts = known_device(g=lambda theta, time: 0.95 + 0.8 * np.sin(theta))
    off_name = Device("m3", drain="d", gate="g", source="s", body="b", well="w")
    _, on = stress.case_figures(time, volts, [off_name], vdd, "ANT matched")
    assert on == {"m3": state}


# Worst of the devices

def peaks(**values):
    base = dict.fromkeys(stress.STRESSES, 0.1)
    return {**base, **values}


def two_cases(first, second):
    return {"matched": ({"m1": first, "m3": peaks()}, {"m1": True, "m3": False}),
            "open": ({"m1": peaks(), "m3": second}, {"m1": True, "m3": False})}


@pytest.mark.parametrize("order", [0, 1])
def test_worst_body_forward_in_both_orders(order):
    values = [peaks(body_forward_v=0.21), peaks(body_forward_v=0.34)]
    if order:
        values.reverse()
    cases = two_cases(*values)
    found = stress.summary(cases)
    assert found["body_forward_v"] == pytest.approx(0.34)
    assert found[f"{'open_m3' if not order else 'matched_m1'}_body_forward_v"] == pytest.approx(0.34)


@pytest.mark.parametrize("stress_name", ["vgs_v", "vgd_v", "vgb_v"])
@pytest.mark.parametrize("case", ["matched", "open"])
def test_on_gate_peak_takes_only_devices_that_are_on(stress_name, case):
    cases = two_cases(peaks(), peaks())
    cases[case][0]["m1"][stress_name] = 2.08
    # an off device's larger gate voltage and an on device's drain swing do not count
    cases[case][0]["m3"]["vgs_v"] = 2.5
    cases[case][0]["m1"]["vds_v"] = 3.0
    found = stress.summary(cases)
    assert found["on_gate_peak_v"] == pytest.approx(2.08)
    assert found["off_peak_v"] == pytest.approx(2.5)


@pytest.mark.parametrize("stress_name", ["vds_v", "vgs_v", "vgd_v"])
def test_off_peak_takes_only_devices_that_are_off(stress_name):
    cases = two_cases(peaks(), peaks())
    cases["open"][0]["m3"][stress_name] = 1.47
    cases["open"][0]["m1"]["vgb_v"] = 2.2
    cases["matched"][0]["m3"]["vgb_v"] = 2.6
    found = stress.summary(cases)
    assert found["off_peak_v"] == pytest.approx(1.47)
    assert found["on_gate_peak_v"] == pytest.approx(2.2)


def test_on_follows_the_gate_not_the_name():
    cases = two_cases(peaks(vds_v=1.3), peaks(vds_v=0.7))
    cases["matched"][1].update(m1=False, m3=True)
    assert stress.summary(cases)["off_peak_v"] == pytest.approx(1.3)


@pytest.mark.parametrize("junction", stress.JUNCTIONS)
@pytest.mark.parametrize("order", [0, 1])
def test_least_junction_reverse_bias_in_both_orders(junction, order):
    values = [peaks(**{junction: 1.21}), peaks(**{junction: -0.04})]
    if order:
        values.reverse()
    found = stress.summary(two_cases(*values))
    assert found[junction] == pytest.approx(-0.04)
    assert found[f"{'open_m3' if not order else 'matched_m1'}_{junction}"] == pytest.approx(-0.04)
    other = next(name for name in stress.JUNCTIONS if name != junction)
    assert found[other] == pytest.approx(0.1)


def test_every_device_printed_with_its_case():
    found = stress.summary(two_cases(peaks(vgd_v=1.23), peaks(dnw_sub_reverse_min_v=1.9)))
    assert found["matched_m1_vgd_v"] == pytest.approx(1.23)
    assert found["open_m3_dnw_sub_reverse_min_v"] == pytest.approx(1.9)
    assert len(found) == 5 + 2 * 2 + 2 * 2 * len(stress.STRESSES)


@pytest.mark.parametrize("stress_name", ["vds_v", "vgs_v", "vgd_v"])
@pytest.mark.parametrize("order", [0, 1])
def test_off_peak_of_each_case(stress_name, order):
    values = [1.31, 0.72]
    if order:
        values.reverse()
    cases = two_cases(peaks(), peaks())
    cases["matched"][0]["m3"][stress_name] = values[0]
    cases["open"][0]["m3"][stress_name] = values[1]
    # an on device's larger swing and an off device's gate to body do not count
    cases["matched"][0]["m1"]["vds_v"] = 2.5
    cases["open"][0]["m3"]["vgb_v"] = 2.6
    found = stress.summary(cases)
    assert found["off_peak_matched_v"] == pytest.approx(values[0])
    assert found["off_peak_open_v"] == pytest.approx(values[1])
    assert found["off_peak_v"] == pytest.approx(1.31)


@pytest.mark.parametrize("order", [0, 1])
def test_off_body_forward_of_each_case(order):
    values = [0.27, 0.46]
    if order:
        values.reverse()
    cases = two_cases(peaks(body_forward_v=0.9), peaks())
    cases["matched"][0]["m3"]["body_forward_v"] = values[0]
    cases["open"][0]["m3"]["body_forward_v"] = values[1]
    found = stress.summary(cases)
    # M1 is on, so its 0.9 V counts only in the worst of all devices
    assert found["off_body_forward_matched_v"] == pytest.approx(values[0])
    assert found["off_body_forward_open_v"] == pytest.approx(values[1])
    assert found["body_forward_v"] == pytest.approx(0.9)


# Shares of a stack

STACK = [(("tx", "tx_return"), [Device(name, "d", "g", "s", "b", "w") for name in ("m3a", "m3b", "m3c")]),
         (("tx", "ant"), [Device("m1", "d", "g", "s", "b", "w")])]


def test_stack_shares_of_the_vds_sum():
    found = stress.shares({"m3a": peaks(vds_v=0.5), "m3b": peaks(vds_v=0.3), "m3c": peaks(vds_v=0.2),
                           "m1": peaks(vds_v=0.01)}, STACK, "matched")
    assert found == pytest.approx({"matched_m3a_share": 0.5, "matched_m3b_share": 0.3, "matched_m3c_share": 0.2})


def test_stack_without_vds_fails():
    with pytest.raises(MeasurementError, match="the stack m3a, m3b, m3c carries no drain to source voltage"):
        stress.shares({name: peaks(vds_v=0.0) for name in ("m3a", "m3b", "m3c", "m1")}, STACK, "matched")


# Rated power from the sweep: every device inside the models' range

def sweep_cases(off_peak, forward, junction, on_peak=None):
    """One step per value: M3 off with its peak, forward bias and junction, M1 on at on_peak."""
    steps = []
    for index, (peak, bias, well) in enumerate(zip(off_peak, forward, junction)):
        on = on_peak[index] if on_peak else 0.1
        steps.append(({"m1": peaks(vds_v=on, vgs_v=on, body_forward_v=on, pw_dnw_reverse_min_v=1.0,
                             dnw_sub_reverse_min_v=1.0),
                       "m3": peaks(vds_v=peak, body_forward_v=bias, pw_dnw_reverse_min_v=1.0,
                                   dnw_sub_reverse_min_v=well)},
                      {"m1": True, "m3": False}))
    return steps


POWER = np.arange(9.0, 14.0)
PEAKS = [1.55, 1.75, 1.85, 2.05, 2.25]
FORWARD = [0.1, 0.15, 0.2, 0.25, 0.35]
WELLS = [0.8, 0.6, 0.4, 0.2, 0.0]


def test_rated_power_at_the_off_peak_limit():
    # 1.95 V lies halfway from 11 to 12 dBm
    assert stress.rated_power(POWER, sweep_cases(PEAKS, FORWARD, WELLS)) == pytest.approx(11.5)


@pytest.mark.parametrize("order", [0, 1])
def test_rated_power_takes_the_first_limit_passed(order):
    # body forward bias passes 0.3 V at 11.25 dBm, before the peak at 11.5 dBm
    forward = [0.1, 0.2, 0.26, 0.42, 0.5]
    peaks_first = stress.rated_power(POWER, sweep_cases(PEAKS, forward if order else FORWARD, WELLS))
    assert peaks_first == pytest.approx(11.25 if order else 11.5)


def test_rated_power_at_a_junction_driven_forward():
    # the deep n-well junction reaches 0 V halfway from 10 to 11 dBm
    assert stress.rated_power(POWER, sweep_cases([1.0] * 5, [0.1] * 5, [0.4, 0.2, -0.2, -0.4, -0.6])) == \
        pytest.approx(10.5)


def test_rated_power_ignores_the_devices_that_are_on():
    steps = sweep_cases([1.0] * 5, [0.1] * 5, [0.5] * 5, on_peak=[1.0, 2.0, 3.0, 4.0, 5.0])
    assert stress.rated_power(POWER, steps) == pytest.approx(13.0)


def test_rated_power_inside_the_whole_sweep_is_its_top():
    assert stress.rated_power(POWER, sweep_cases([1.0] * 5, [0.1] * 5, [0.5] * 5)) == pytest.approx(13.0)


@pytest.mark.parametrize("off_peak, forward, junction, message", [
    ([2.0, 2.1, 2.2, 2.3, 2.4], FORWARD, WELLS, r"at 9 dBm, is already past off \|Vds\|, \|Vgs\| or \|Vgd\| at most 1.95 V"),
    (PEAKS, [0.31] * 5, WELLS, "at 9 dBm, is already past off body forward bias at most 0.3 V"),
    (PEAKS, FORWARD, [-0.01] * 5, "at 9 dBm, is already past well junctions at least 0 V reverse"),
])
def test_rated_power_past_a_limit_at_the_first_step_fails(off_peak, forward, junction, message):
    with pytest.raises(MeasurementError, match=message):
        stress.rated_power(POWER, sweep_cases(off_peak, forward, junction))


def test_rated_power_with_no_device_off_fails():
    steps = sweep_cases(PEAKS, FORWARD, WELLS)
    for _, on in steps:
        on["m3"] = True
    with pytest.raises(MeasurementError, match="no device is off"):
        stress.rated_power(POWER, steps)


def test_need_devices_on_and_off():
    cases = two_cases(peaks(), peaks())
    for _, on in cases.values():
        on.update(m1=False)
    with pytest.raises(MeasurementError, match="found 0 on and 4 off"):
        stress.summary(cases)


# Forward bias sweep

def test_crossing_between_steps():
    # 20 mV a step, so 0.3 V lies halfway between two steps
    power = np.arange(-3.0, 10.0)
    forward = 0.21 + 0.02 * (power + 3)
    assert stress.crossing(power, forward) == pytest.approx(1.5)
    assert stress.crossing(power, forward - 0.02) == pytest.approx(2.5)


def test_crossing_first_pass_taken():
    power = np.arange(0.0, 5.0)
    forward = np.array([0.1, 0.35, 0.25, 0.4, 0.5])
    assert stress.crossing(power, forward) == pytest.approx(0.8)


def test_crossing_at_the_first_step_fails():
    with pytest.raises(MeasurementError, match="first step, at -3 dBm, is already 0.31 V forward"):
        stress.crossing(np.arange(-3.0, 10.0), np.linspace(0.31, 0.6, 13))


def test_crossing_never_reached_fails():
    with pytest.raises(MeasurementError, match="no step passes 0.3 V forward .at most 0.29 V"):
        stress.crossing(np.arange(-3.0, 10.0), np.linspace(0.1, 0.29, 13))


SHUNT = Device("m3", drain="tx", gate="g", source="ret", body="b", well="w")


def stepped_record(levels, ends, body=lambda time: -0.05):
    """PA EMF stepped through levels, the TX node at half of it, the shunt's body and return still."""
    time = np.linspace(0, ends[-1], int(round(ends[-1] / PERIOD * 32)) + 1)
    amplitude = np.interp(time, *zip(*stress.envelope(levels, ends)))
    source = amplitude * np.sin(phase(time))
    volts = {"tx": 0.5 * source, "ret": np.zeros_like(time), "g": np.zeros_like(time),
             "b": np.broadcast_to(body(time), time.shape).astype(float), "w": np.full_like(time, 1.8),
             "vss": np.zeros_like(time)}
    return time, source, volts


def test_sweep_steps_power_and_forward():
    levels = [-3.0, -2.0, -1.0]
    ends = [60e-9, 100e-9, 140e-9]
    time, source, volts = stepped_record(levels, ends)
    power, steps = stress.sweep_steps(time, source, volts, [SHUNT], ends, 1.8)
    assert power == pytest.approx(levels, abs=1e-4)
    # the body 50 mV below ground, the TX node swinging half the EMF
    assert stress.forward_bias(steps) == pytest.approx([0.5 * emf(level) - 0.05 for level in levels], abs=1e-4)
    assert [step[1] for step in steps] == [{"m3": False}] * 3
    assert [step[0]["m3"]["vds_v"] for step in steps] == pytest.approx([0.5 * emf(level) for level in levels],
                                                                       abs=1e-4)


def test_sweep_steps_read_the_gate_of_each_step():
    levels = [-3.0, -2.0]
    ends = [60e-9, 100e-9]
    time, source, volts = stepped_record(levels, ends)
    volts["g"] = np.where(time > 60e-9, 1.8, 0.0)
    _, steps = stress.sweep_steps(time, source, volts, [SHUNT], ends, 1.8)
    assert [step[1]["m3"] for step in steps] == [False, True]


def test_sweep_step_unsettled_fails():
    levels = [-3.0, -2.0, -1.0]
    ends = [60e-9, 100e-9, 140e-9]
    drift = lambda time: np.where(time > 70e-9, -0.05 - 0.3 * (time - 70e-9) / 1e-6, -0.05)
    time, source, volts = stepped_record(levels, ends, drift)
    with pytest.raises(MeasurementError, match="sweep step 2: b moved"):
        stress.sweep_steps(time, source, volts, [SHUNT], ends, 1.8)


def test_sweep_beyond_the_record_fails():
    time, source, volts = stepped_record([-3.0, -2.0], [60e-9, 100e-9])
    with pytest.raises(MeasurementError, match="outside the record"):
        stress.sweep_steps(time, source, volts, [SHUNT], [60e-9, 101e-9], 1.8)


def test_sweep_plan_brackets_the_rated_power():
    levels, ends = stress.sweep_plan(15)
    assert levels[0] == 15 - stress.SWEEP_BELOW_DB and levels[-1] == 15 + stress.SWEEP_ABOVE_DB
    assert np.diff(levels) == pytest.approx(1.0)
    assert ends[0] == pytest.approx(stress.SWEEP_FIRST)
    assert np.diff(ends) == pytest.approx(stress.SWEEP_DWELL)
    assert stress.SWEEP_DWELL > 2 * WINDOW + stress.RAMP


# Records and decks

def test_missing_vector_fails(tmp_path):
    time = np.arange(100) * 1e-12
    write_wrdata(tmp_path / "stress_matched.txt", "time", time, {"v(xdut.tx_pin)": np.zeros(100)})
    table = read_wrdata(tmp_path / "stress_matched.txt")
    assert stress.voltages(table, {"tx": "xdut.tx_pin", "vss": "0"})[1]["vss"] == pytest.approx(0)
    with pytest.raises(MeasurementError, match="no column 'xdut.body_m1'"):
        stress.voltages(table, {"tx": "xdut.tx_pin", "body_m1": "xdut.body_m1"})


def test_missing_record_fails(tmp_path):
    with pytest.raises(MeasurementError, match="file not found"):
        read_wrdata(tmp_path / "stress_open.txt")


def test_envelope_ramps_each_level():
    points = stress.envelope([3.0, 4.0], [100e-9, 150e-9])
    assert points[0] == (0.0, 0.0)
    assert [time for time, _ in points] == pytest.approx([0, 2e-9, 100e-9, 102e-9, 150e-9])
    # 3 dBm available from 50 ohm is 0.8934 V of EMF
    assert points[1][1] == pytest.approx(0.8934, abs=1e-4)
    assert points[3][1] == pytest.approx(emf(4.0))


@pytest.mark.parametrize("load", [True, False])
def test_deck(tmp_path, load):
    (tmp_path / "cells.spice").write_text(FLAT_CORE)
    nodes = {"tx": "xdut.tx_pin", "vss": "0", "ant": "xdut.ant_pin"}
    text = stress.deck("stress_x", "header.spice", tmp_path / "cells.spice", ROOT,
                       stress.envelope([3.0], [100e-9]), PERIOD / 64, load, nodes.values())
    lines = text.splitlines()
    assert lines[0].startswith("* ")
    assert ("RANT ant 0 50" in lines) == load
    assert "RLNA rx 0 50" in lines and "RPA pa_emf tx 50" in lines
    assert not any(line.upper().startswith("V") and "PWL" in line.upper() for line in lines)
    bpa = [line for line in lines if line.startswith("BPA ")]
    assert bpa == ["BPA pa_emf 0 V = pwl(time, 0, 0, 2e-09, 0.893367, 1e-07, 0.893367) "
                   "* sin(2 * pi * 2.44e+09 * time)"]
    assert "set num_threads=1" in lines
    assert lines.index(".options reltol=1e-05") < lines.index(".control")
    assert f"tran {PERIOD / 64:.9g} 1e-07 0 {PERIOD / 64:.9g}" in lines
    assert "wrdata stress_x.txt v(pa_emf) v(ant) v(xdut.tx_pin) v(xdut.ant_pin)" in lines
    assert "XDUT tx ant rx en_tx en_rx vdd 0 jalousie" in lines
    assert "XTANKS tx rx vss tanks l1=12n l2=12n" in lines and ".subckt tanks tx rx vss l1=12n l2=12n" in lines


def test_deck_of_the_stacked_variant(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text((ROOT / "circuits/jalousie_hp_core.spice").read_text()
                       + (ROOT / "circuits/switch_arm.spice").read_text())
    text = stress.deck("stress_x", "header.spice", netlist, ROOT, stress.envelope([15.0], [100e-9]),
                       PERIOD / 64, True, ["xdut.xmacro.xcore.m3_2"], top="jalousie_hp")
    lines = text.splitlines()
    assert lines[0] == "* jalousie_hp device stress, TX mode, ANT into 50 ohm"
    assert "XDUT tx ant rx en_tx en_rx vdd 0 jalousie_hp" in lines
    assert ".subckt core_wiring_hp tx tx_pin ant ant_pin rx rx_pin tx_return_pin rx_return_pin vss" in lines
    assert "wrdata stress_x.txt v(pa_emf) v(ant) v(xdut.xmacro.xcore.m3_2)" in lines


# The bench, with a stand-in for ngspice


# Writes the record a deck asks for from its tran line, its envelope and its
# load: the PA's EMF, ANT at half of it with known harmonics when matched and
# all of it when open, the TX node as ANT, M3's body still at 0 V, M1's at
# -0.5 V, the gates of M1 and M4 at 1.8 V and the others at 0 V.
FAKE_NGSPICE = """#!{python}
import os, re, sys
from pathlib import Path
import numpy as np
deck = Path(sys.argv[-1]).read_text()
step, stop = (float(value) for value in re.search(r"^tran (\\S+) (\\S+) 0 ", deck, re.M).groups())
shape = [float(value) for value in re.search(r"pwl\\(time, ([^)]*)\\)", deck)[1].split(",")]
name, vectors = re.search(r"^wrdata (\\S+) (.*)$", deck, re.M).groups()
matched = re.search(r"^RANT ant 0 50$", deck, re.M) is not None

stop = float(os.environ.get("FAKE_NGSPICE_STOPS_AT", stop))
if "reltol=1e-05" not in deck:
    sys.exit("fake ngspice: the deck does not tighten reltol")
time = np.linspace(0, stop, round(stop / step) + 1)
theta = 2 * np.pi * 2.44e9 * time
amplitude = np.interp(time, shape[0::2], shape[1::2])
ant = amplitude * np.sin(theta)
if matched:
    ant = 0.5 * ant + 1e-3 * (0.5 * amplitude) ** 2 * np.sin(2 * theta) + 1e-4 * (0.5 * amplitude) ** 3 * np.sin(3 * theta)
levels = {{"vdd": np.full_like(time, 1.8), "pa_emf": amplitude * np.sin(theta), "ant": ant, "xdut.ant_pin": ant, "xdut.tx_pin": ant,
          "xdut.rx_pin": 0.01 * ant, "xdut.body_m1": np.full_like(time, -0.5),
          "xdut.xmacro.xcore.xm1_gate": np.full_like(time, 1.8), "xdut.xmacro.xcore.xm4_gate": np.full_like(time, 1.8),
          "xdut.xcore.xm1_gate": np.full_like(time, 1.8), "xdut.xcore.xm4_gate": np.full_like(time, 1.8)}}
# FAKE_NGSPICE_INNER=NODE puts a quarter of ANT there
inner = os.environ.get("FAKE_NGSPICE_INNER")
if inner:
    levels[inner] = 0.25 * ant
# FAKE_NGSPICE_WELL=NODE swings that deep n-well 0.5 V about 0.2 V, 0.3 V below VSS at the trough
# and FAKE_NGSPICE_WELL_IN=RECORD,... only in those records
well = os.environ.get("FAKE_NGSPICE_WELL")
if well and Path(name).stem in os.environ.get("FAKE_NGSPICE_WELL_IN", Path(name).stem).split(","):
    levels[well] = 0.2 + 0.5 * np.sin(theta)
names, columns = ["time"], [time]
for vector in vectors.split():
    node = vector[2:-1]
    if node != os.environ.get("FAKE_NGSPICE_DROPS"):
        names.append(vector)
        columns.append(levels.get(node, np.full_like(time, 1.8 if "dnw" in node else 0.0)))
np.savetxt(name, np.column_stack(columns), fmt="% .10e", header=" ".join(names), comments="")

# FAKE_NGSPICE_CUT=RECORD:TIME keeps that record's lines up to TIME, as if ngspice stopped there
record, _, cut = os.environ.get("FAKE_NGSPICE_CUT", "").partition(":")
if record == Path(name).stem:
    lines = Path(name).read_text().splitlines(keepends=True)
    Path(name).write_text("".join(lines[:1] + [line for line in lines[1:] if float(line.split()[0]) <= float(cut)]))
# FAKE_NGSPICE_OP_FAILS=1 reports the operating point as ngspice does when it falls back to a transient
if os.environ.get("FAKE_NGSPICE_OP_FAILS"):
    print("Warning: source stepping failed\\nNote: Transient op started\\nNote: Transient op finished successfully",
          file=sys.stderr)
print("fake ngspice ran", sys.argv[-1])
print("Initial Transient Solution")
"""


@pytest.fixture
def fake_ngspice(tmp_path):
    folder = tmp_path / "bin"
    folder.mkdir()
    path = folder / "ngspice"
    path.write_text(FAKE_NGSPICE.format(python=sys.executable))
    path.chmod(path.stat().st_mode | stat.S_IXUSR)
    (tmp_path / "cells.spice").write_text(FLAT_CORE)
    (tmp_path / "header.spice").write_text(".param vdd=1.8\n")
    run = tmp_path / "run"
    run.mkdir()
    return path


def expected_crossing(dbm):
    """0.3 V forward on M3, whose body is still and whose drain swings half the EMF, linear in dBm."""
    levels, _ = stress.sweep_plan(dbm)
    forward = [0.5 * emf(level) for level in levels]
    return stress.crossing(np.array(levels), np.array(forward))


def test_bench_with_a_stand_in_simulator(tmp_path, fake_ngspice, monkeypatch):
    monkeypatch.setattr(stress, "SWEEP_STEPS_PER_PERIOD", 32)
    found = stress.measure(tmp_path / "run", tmp_path / "header.spice", tmp_path / "cells.spice", ROOT,
                           1.8, 3.0, steps_per_period=32, ngspice=str(fake_ngspice))
    half = 0.5 * emf(3.0)
    assert found["ant_dbm"] == pytest.approx(3.0, abs=1e-3)
    assert found["h2_dbm"] == pytest.approx(10 * math.log10((1e-3 * half ** 2) ** 2 / 100 / 1e-3), abs=0.01)
    assert found["h3_dbm"] == pytest.approx(10 * math.log10((1e-4 * half ** 3) ** 2 / 100 / 1e-3), abs=0.05)
    assert found["body_forward_limit_dbm"] == pytest.approx(expected_crossing(3.0), abs=1e-3)
    assert -1 < found["body_forward_limit_dbm"] < 0
    assert found["matched_m3_vds_v"] == pytest.approx(half, abs=1e-3)
    assert found["open_m3_vds_v"] == pytest.approx(2 * half, abs=1e-3)
    assert found["body_forward_v"] == pytest.approx(2 * half, abs=1e-3)
    assert found["open_m1_body_forward_v"] == pytest.approx(2 * half - 0.5, abs=1e-3)
    # M1 is on, its gate at 1.8 V against ANT's full swing with ANT open
    assert found["on_gate_peak_v"] == pytest.approx(1.8 + 2 * half, abs=1e-3)
    assert found["off_peak_v"] == pytest.approx(2 * half, abs=1e-3)
    # M1's deep n-well at 1.8 V, its body at -0.5 V
    assert found["open_m1_pw_dnw_reverse_min_v"] == pytest.approx(2.3, abs=1e-6)
    assert found["dnw_sub_reverse_min_v"] == pytest.approx(1.8, abs=1e-6)
    # the other bodies sit at 0 V
    assert found["pw_dnw_reverse_min_v"] == pytest.approx(1.8, abs=1e-6)
    # M3 is off with its drain at ANT's swing: 0.3 V forward sets the rated power too
    assert found["rated_dbm"] == pytest.approx(expected_crossing(3.0), abs=1e-3)
    assert found["off_peak_matched_v"] == pytest.approx(half, abs=1e-3)
    assert found["off_peak_open_v"] == pytest.approx(2 * half, abs=1e-3)
    assert found["off_body_forward_matched_v"] == pytest.approx(half, abs=1e-3)
    assert found["off_body_forward_open_v"] == pytest.approx(2 * half, abs=1e-3)
    assert found["op_converged"] == 1
    assert not [name for name in found if name.endswith("_share")]
    for name in ("stress_matched", "stress_open", "stress_sweep"):
        assert (tmp_path / "run" / f"{name}.log").exists()


def test_bench_refuses_an_operating_point_that_did_not_converge(tmp_path, fake_ngspice, monkeypatch):
    monkeypatch.setenv("FAKE_NGSPICE_OP_FAILS", "1")
    with pytest.raises(MeasurementError, match="stress_matched.log: the operating point did not converge: "
                                               "'Warning: source stepping failed'"):
        stress.measure(tmp_path / "run", tmp_path / "header.spice", tmp_path / "cells.spice", ROOT,
                       1.8, 3.0, steps_per_period=32, ngspice=str(fake_ngspice))


# A stacked TX shunt of two members, joined at m3_1, where the stand-in puts a
# quarter of ANT's swing, so M3A takes three quarters of the stack's swing
STACKED_PORTS = ("tx ant rx tx_return rx_return g_tx_series g_tx_shunt g_rx_series g_rx_shunt "
                 "body_m1 dnw_m1 body_m2 dnw_m2 body_m3a dnw_m3a body_m3b dnw_m3b body_m4 dnw_m4 vdd vss")
STACKED_CORE = f""".subckt stacked_core {STACKED_PORTS}
X1 ant xm1_gate tx body_m1 sky130_fd_pr__nfet_01v8 w=5 l=0.15
X3 rx xm2_gate ant body_m2 sky130_fd_pr__nfet_01v8 w=5 l=0.15
X4 m3_1 xm3a_gate tx body_m3a sky130_fd_pr__nfet_01v8 w=5 l=0.15
X6 tx_return xm3b_gate m3_1 body_m3b sky130_fd_pr__nfet_01v8 w=5 l=0.15
X5 rx xm4_gate rx_return body_m4 sky130_fd_pr__nfet_01v8 w=5 l=0.15
.ends stacked_core
"""
STACKED_TOP = """.subckt stacked tx ant rx en_tx en_rx vdd vss
XCORE tx_pin ant_pin rx_pin tx_return_pin rx_return_pin g_tx_series g_tx_shunt g_rx_series g_rx_shunt
+ body_m1 dnw_m1 body_m2 dnw_m2 body_m3a dnw_m3a body_m3b dnw_m3b body_m4 vdd vdd vss stacked_core
.ends stacked
"""


def test_stacked_bench_reports_every_member(tmp_path, fake_ngspice, monkeypatch):
    monkeypatch.setattr(stress, "SWEEP_STEPS_PER_PERIOD", 32)
    monkeypatch.setenv("FAKE_NGSPICE_INNER", "xdut.xcore.m3_1")
    (tmp_path / "root" / "circuits").mkdir(parents=True)
    (tmp_path / "root" / "circuits" / "stacked.spice").write_text(STACKED_TOP)
    (tmp_path / "cells.spice").write_text(STACKED_CORE)
    found = stress.measure(tmp_path / "run", tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path / "root",
                           1.8, 3.0, steps_per_period=32, ngspice=str(fake_ngspice), top="stacked")
    half = 0.5 * emf(3.0)
    assert found["matched_m3a_vds_v"] == pytest.approx(0.75 * half, abs=1e-3)
    assert found["matched_m3b_vds_v"] == pytest.approx(0.25 * half, abs=1e-3)
    assert found["matched_m3a_share"] == pytest.approx(0.75, abs=1e-4)
    assert found["matched_m3b_share"] == pytest.approx(0.25, abs=1e-4)
    assert sorted(name for name in found if name.endswith("_share")) == ["matched_m3a_share", "matched_m3b_share"]
    for case in ("matched", "open"):
        for name in ("m1", "m2", "m3a", "m3b", "m4"):
            assert f"{case}_{name}_body_forward_v" in found
    # M4's deep n-well is tied to VDD in the top level, the others float at the stand-in's 1.8 V
    assert found["open_m4_pw_dnw_reverse_min_v"] == pytest.approx(1.8, abs=1e-6)
    assert "xdut.xcore.m3_1" in (tmp_path / "run" / "stress_open.sp").read_text()


def test_bench_fails_on_a_missing_vector(tmp_path, fake_ngspice, monkeypatch):
    monkeypatch.setenv("FAKE_NGSPICE_DROPS", "xdut.body_m2")
    with pytest.raises(MeasurementError, match="no column 'xdut.body_m2'"):
        stress.measure(tmp_path / "run", tmp_path / "header.spice", tmp_path / "cells.spice", ROOT,
                       1.8, 3.0, steps_per_period=32, ngspice=str(fake_ngspice))


def test_bench_fails_on_a_short_record(tmp_path, fake_ngspice, monkeypatch):
    monkeypatch.setenv("FAKE_NGSPICE_STOPS_AT", "90e-9")
    with pytest.raises(MeasurementError, match=r"stress_matched.txt ends at 90 ns, not at the stop time of \S*stress_matched.sp \(100 ns\)"):
        stress.measure(tmp_path / "run", tmp_path / "header.spice", tmp_path / "cells.spice", ROOT,
                       1.8, 3.0, steps_per_period=32, ngspice=str(fake_ngspice))


@pytest.mark.parametrize("record, cut, message", [
    ("stress_matched", 99e-9, r"stress_matched.txt ends at 98.9882 ns, not at the stop time of \S* \(100 ns\)"),
    ("stress_open", 60e-9, r"stress_open.txt ends at 59.9898 ns, not at the stop time of \S* \(100 ns\)"),
    ("stress_sweep", 600e-9, r"stress_sweep.txt ends at 599.997 ns, not at the stop time of \S* \(610 ns\)"),
    # before the fourth sweep step ends, at 205 ns
    ("stress_sweep", 200e-9, r"stress_sweep.txt ends at 199.999 ns, not at the stop time of \S* \(610 ns\)"),
])
def test_bench_fails_on_a_record_cut_at_a_line(tmp_path, fake_ngspice, monkeypatch, record, cut, message):
    monkeypatch.setattr(stress, "SWEEP_STEPS_PER_PERIOD", 32)
    arguments = (tmp_path / "run", tmp_path / "header.spice", tmp_path / "cells.spice", ROOT, 1.8, 3.0)
    stress.measure(*arguments, steps_per_period=32, ngspice=str(fake_ngspice))
    assert (tmp_path / "run" / f"{record}.txt").read_text().count("\n") > 1000

    monkeypatch.setenv("FAKE_NGSPICE_CUT", f"{record}:{cut}")
    with pytest.raises(MeasurementError, match=message):
        stress.measure(*arguments, steps_per_period=32, ngspice=str(fake_ngspice))
    last = (tmp_path / "run" / f"{record}.txt").read_text().splitlines()[-1]
    assert float(last.split()[0]) <= cut


@pytest.mark.parametrize("tone, sweep, message", [
    (8, 64, "the rated tone: 8 steps a period is below 16"),
    (15, 64, "the rated tone: 15 steps a period is below 16"),
    (64.5, 64, "the rated tone: 64.5 steps a period is not a whole number"),
    (128, 8, "the sweep: 8 steps a period is below 16"),
])
def test_bench_refuses_a_coarse_step(tmp_path, fake_ngspice, monkeypatch, tone, sweep, message):
    monkeypatch.setattr(stress, "SWEEP_STEPS_PER_PERIOD", sweep)
    with pytest.raises(MeasurementError, match=message):
        stress.measure(tmp_path / "run", tmp_path / "header.spice", tmp_path / "cells.spice", ROOT,
                       1.8, 3.0, steps_per_period=tone, ngspice=str(fake_ngspice))
    assert not list((tmp_path / "run").iterdir())


def cli(tmp_path, *args, signoff=True, extra=None):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    env.update(extra or {})
    env["PATH"] = f"{tmp_path / 'bin'}{os.pathsep}{env['PATH']}"
    if signoff:
        env.update(SIGNOFF_DIR=str(tmp_path / "run"), SIGNOFF_HEADER=str(tmp_path / "header.spice"),
                   SIGNOFF_NETLIST=str(tmp_path / "cells.spice"), SIGNOFF_VDD="1.8")
    return subprocess.run([sys.executable, "-m", "jalousie_meas", "stress", *args], cwd=ROOT, env=env,
                          capture_output=True, text=True)


def test_cli_prints_every_figure(tmp_path, fake_ngspice):
    result = cli(tmp_path, "--dbm", "3", "--steps-per-period", "32")
    assert result.returncode == 0, result.stderr
    names = [line.split(" = ")[0] for line in result.stdout.splitlines()]
    assert names[:14] == ["ant_dbm", "h2_dbm", "h3_dbm", "body_forward_limit_dbm", "rated_dbm",
                          "body_forward_v", "on_gate_peak_v", "off_peak_v",
                          "pw_dnw_reverse_min_v", "dnw_sub_reverse_min_v",
                          "off_peak_matched_v", "off_body_forward_matched_v",
                          "off_peak_open_v", "off_body_forward_open_v"]
    assert names[-1] == "op_converged" and "op_converged = 1" in result.stdout.splitlines()
    assert len(names) == 15 + 2 * 4 * len(stress.STRESSES)
    assert "open_m3_vds_v" in names and "matched_m4_dnw_sub_reverse_min_v" in names


def test_cli_prints_a_junction_forward_at_the_trough(tmp_path, fake_ngspice):
    # The top level ties every deep n-well to VDD, so the stand-in swings the bench's VDD node.
    result = cli(tmp_path, "--dbm", "3", "--steps-per-period", "32",
                 extra={"FAKE_NGSPICE_WELL": "vdd", "FAKE_NGSPICE_WELL_IN": "stress_matched,stress_open"})
    assert result.returncode == 0, result.stderr
    found = {name: float(value) for name, value in
             (line.split(" = ") for line in result.stdout.splitlines())}
    # M2's body sits at 0 V, so both of its junctions are 0.3 V forward in both cases,
    # while M1's body at -0.5 V keeps its p-well junction 0.2 V reverse
    for case in ("matched", "open"):
        assert found[f"{case}_m2_pw_dnw_reverse_min_v"] == pytest.approx(-0.3, abs=1e-3)
        assert found[f"{case}_m2_dnw_sub_reverse_min_v"] == pytest.approx(-0.3, abs=1e-3)
        assert found[f"{case}_m1_pw_dnw_reverse_min_v"] == pytest.approx(0.2, abs=1e-3)
    assert found["pw_dnw_reverse_min_v"] == pytest.approx(-0.3, abs=1e-3)
    assert found["dnw_sub_reverse_min_v"] == pytest.approx(-0.3, abs=1e-3)


def test_cli_fails_on_a_junction_forward_at_the_sweep_start(tmp_path, fake_ngspice):
    # the junction that the sweep's first step already drives forward leaves no rated power
    result = cli(tmp_path, "--dbm", "3", "--steps-per-period", "32", extra={"FAKE_NGSPICE_WELL": "vdd"})
    assert result.returncode == 2 and result.stdout == ""
    assert "the first step, at -3 dBm, is already past well junctions at least 0 V reverse (by 0.3 V)" in result.stderr


@pytest.mark.parametrize("args, signoff, message", [
    (("--dbm", "3"), False, "SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_VDD not set"),
    (("--dbm", "three"), True, "'three' is not a number"),
    ((), True, "required: --dbm"),
    (("--dbm", "3", "--steps-per-period", "8"), True, "the rated tone: 8 steps a period is below 16"),
    (("--dbm", "3", "--sweep-steps-per-period", "12"), True, "the sweep: 12 steps a period is below 16"),
])
def test_cli_refuses(tmp_path, fake_ngspice, args, signoff, message):
    result = cli(tmp_path, *args, signoff=signoff)
    assert result.returncode == 2
    assert result.stdout == ""
    assert message in result.stderr


def test_cli_fails_when_the_simulator_fails(tmp_path, fake_ngspice):
    fake_ngspice.write_text("#!/bin/sh\necho 'Error: no such vector' \nexit 1\n")
    result = cli(tmp_path, "--dbm", "3")
    assert result.returncode == 2
    assert "ngspice failed on stress_matched.sp" in result.stderr
