import math
import re
from pathlib import Path

import numpy as np
import pytest

from jalousie_meas import MeasurementError, write_wrdata
from jalousie_meas import model
from jalousie_meas.model import (ARMS, ARM_PINS, DRIVE_POINTS, ENABLES, FREQ, GATES, PINS, Z0, admittance,
                                 drive_states, equivalent, figures_from, fit_rapp, gate_levels, mode_drives,
                                 off_core, operating_deck, parameters, spice_number)
from jalousie_meas.wrdata import Table
from signals import cut_record, stand_in_deck, stepped_tone

ROOT = Path(__file__).resolve().parents[1]
OMEGA = 2 * math.pi * FREQ


# A core with known elements: pin shunts, arm branches off and on, and the
# shunt changes of each arm when on. Every value differs, so a swapped arm,
# pin or state shows.
PIN_SHUNT = {pin: (1e-5 * (k + 1), 50e-15 * (k + 1)) for k, pin in enumerate(PINS)}
ARM_OFF = {arm: (2e-5 * (k + 1), 100e-15 + 20e-15 * k) for k, arm in enumerate(ARMS)}
ARM_ON = {arm: (1 / (2.0 + k), 300e-15 + 10e-15 * k) for k, arm in enumerate(ARMS)}
ARM_DRAIN = {arm: (1e-4 * (k + 1), 30e-15 * (k + 1)) for k, arm in enumerate(ARMS)}
ARM_SOURCE = {arm: (3e-4 * (k + 1), 7e-15 * (k + 1)) for k, arm in enumerate(ARMS)}


def share(arm, u):
    """Conductance and capacitance share of each arm at drive u, unlike for every arm."""
    k = ARMS.index(arm)
    return u ** (2 + k), u ** (1 + 0.5 * k)


def core_y(drive):
    index = {pin: k for k, pin in enumerate(PINS)}
    y = np.zeros((5, 5), dtype=complex)

    def stamp(a, b, g, c):
        value = g + 1j * OMEGA * c
        y[a, a] += value
        if b is not None:
            y[b, b] += value
            y[a, b] -= value
            y[b, a] -= value

    for pin, (g, c) in PIN_SHUNT.items():
        stamp(index[pin], None, g, c)
    for arm, u in zip(ARMS, drive):
        drain, source = (index[pin] for pin in ARM_PINS[arm])
        share_g, share_c = share(arm, u)
        stamp(drain, source, ARM_OFF[arm][0] + share_g * (ARM_ON[arm][0] - ARM_OFF[arm][0]),
              ARM_OFF[arm][1] + share_c * (ARM_ON[arm][1] - ARM_OFF[arm][1]))
        stamp(drain, None, share_g * ARM_DRAIN[arm][0], share_c * ARM_DRAIN[arm][1])
        stamp(source, None, share_g * ARM_SOURCE[arm][0], share_c * ARM_SOURCE[arm][1])
    return y


def known_states():
    return {state: core_y(drive) for state, drive in drive_states().items()}


def test_drive_states_cover_off_each_arm_and_the_sweep():
    states = drive_states()
    assert states["off"] == (0, 0, 0, 0)
    assert states["m3"] == (0, 0, 1, 0)
    assert states["drive05"] == (0.5,) * 4
    assert len(states) == 1 + 4 + DRIVE_POINTS - 2


def test_equivalent_recovers_every_element():
    elements = equivalent(known_states())
    for pin in PINS:
        assert elements["pin"][pin] == pytest.approx(PIN_SHUNT[pin], rel=1e-9)
    for arm in ARMS:
        found = elements["arm"][arm]
        assert found["off"] == pytest.approx(ARM_OFF[arm], rel=1e-9)
        assert found["on"] == pytest.approx(ARM_ON[arm], rel=1e-9)
        assert found["drain"] == pytest.approx(ARM_DRAIN[arm], rel=1e-9)
        assert found["source"] == pytest.approx(ARM_SOURCE[arm], rel=1e-9)
        points = np.arange(DRIVE_POINTS) / (DRIVE_POINTS - 1)
        assert found["drive_g"] == pytest.approx([share(arm, u)[0] for u in points], abs=1e-9)
        assert found["drive_c"] == pytest.approx([share(arm, u)[1] for u in points], abs=1e-9)


def test_equivalent_averages_an_asymmetric_branch():
    states = known_states()
    for matrix in states.values():
        matrix[0, 1] += 2e-6
        matrix[1, 0] -= 2e-6
    elements = equivalent(states)
    assert elements["arm"]["m1"]["off"] == pytest.approx(ARM_OFF["m1"], rel=1e-9)


def test_arm_that_does_not_conduct_fails():
    states = known_states()
    states["m2"] = states["off"].copy()
    with pytest.raises(MeasurementError, match="m2"):
        equivalent(states)


def test_missing_state_fails():
    states = known_states()
    del states["drive03"]
    with pytest.raises(KeyError):
        equivalent(states)


def s_table(s, frequency=FREQ):
    names = ["frequency"]
    row = [frequency]
    for to in range(5):
        for source in range(5):
            names += [f"S_{to + 1}_{source + 1}"] * 2
            row += [s[to, source].real, s[to, source].imag]
    return Table("case", names, np.array([row]))


def test_admittance_from_s_parameters():
    y = core_y((1.0, 0.0, 0.3, 0.0))
    unit = np.eye(5)
    s = (unit - Z0 * y) @ np.linalg.inv(unit + Z0 * y)
    assert admittance(s_table(s)) == pytest.approx(y, rel=1e-9, abs=1e-12)


def test_admittance_at_another_frequency_fails():
    with pytest.raises(MeasurementError, match="one point"):
        admittance(s_table(np.zeros((5, 5)), frequency=2.0e9))


def rapp_curve(a_sat, p, dbm):
    amplitude = np.sqrt(2 * Z0 * 1e-3 * 10 ** (np.asarray(dbm) / 10))
    return -0.3 - (10 / p) * np.log10(1 + (amplitude / a_sat) ** (2 * p))


@pytest.mark.parametrize("a_sat, p", [(2.3, 1.7), (1.2, 4.0)])
def test_rapp_fit_recovers_a_known_limiter(a_sat, p):
    dbm = np.array(model.COMPRESSION_DBM, dtype=float)
    fit = fit_rapp(dbm, rapp_curve(a_sat, p, dbm))
    assert fit["a_sat"] == pytest.approx(a_sat, rel=1e-4)
    assert fit["p"] == pytest.approx(p, rel=1e-4)
    assert fit["rms_error_db"] < 1e-4
    assert fit["within_sweep"] is True


# +20 dBm is sqrt(10) V of incident wave, and a Rapp limiter with p = 20 is
# 1 dB down where (a/a_sat)^40 = 10^2 - 1
TOP_LIMITER = np.sqrt(10.0) / 99 ** (1 / 40)


@pytest.mark.parametrize("rise_db", [0.0, 0.85, -0.2, -0.99])
def test_sweep_without_compression_puts_the_limiter_at_its_top(rise_db):
    dbm = np.array(model.COMPRESSION_DBM, dtype=float)
    gain = np.linspace(-0.3, -0.3 + rise_db, dbm.size)
    fit = fit_rapp(dbm, gain)
    assert fit["within_sweep"] is False
    assert fit["p"] == 20.0
    assert fit["a_sat"] == pytest.approx(2.81909, rel=1e-5)
    assert fit["a_sat"] == pytest.approx(TOP_LIMITER, rel=1e-12)
    drop = model.rapp_drop_db(np.sqrt(10.0 ** (dbm / 10) / 10), fit["a_sat"], fit["p"])
    assert drop[-1] == pytest.approx(1.0, rel=1e-9)
    assert np.all(drop[:-1] < 0.01)
    # the error is that of the limiter against the sweep, not of a fit
    expected = np.sqrt(np.mean((-drop[1:] - (gain[1:] - gain[0])) ** 2))
    assert fit["rms_error_db"] == pytest.approx(expected, rel=1e-9)


def test_a_step_one_db_down_is_fitted():
    dbm = np.array(model.COMPRESSION_DBM, dtype=float)
    gain = rapp_curve(3.0, 2.0, dbm)
    assert gain[-1] - gain[0] < -1.0
    assert fit_rapp(dbm, gain)["within_sweep"] is True


def test_gain_back_up_at_the_top_fails():
    dbm = np.array(model.COMPRESSION_DBM, dtype=float)
    gain = np.full(dbm.size, -0.3)
    gain[-2] = -1.5
    gain[-1] = -0.4
    with pytest.raises(MeasurementError, match="1.2 dB down within the sweep but only 0.1 dB down at 20 dBm, "
                                               "which no limiter fits"):
        fit_rapp(dbm, gain)


def test_switch_p1db_with_compression_is_the_crossing():
    dbm = np.array(model.COMPRESSION_DBM, dtype=float)
    gain = np.array([-0.3, -0.3, -0.3, -0.5, -0.8, -1.1, -1.8, -3.0])
    rapp, p1db = model.limiter(dbm, gain, gain)
    assert rapp["within_sweep"] is True
    assert p1db == pytest.approx(16 + 2 * (0.2 / 0.7), rel=1e-12)


@pytest.mark.parametrize("rise_db", [0.0, 0.85])
def test_switch_p1db_without_compression_is_the_top_of_the_sweep(rise_db):
    dbm = np.array(model.COMPRESSION_DBM, dtype=float)
    gain = np.linspace(-20.7, -20.7 + rise_db, dbm.size)
    rapp, p1db = model.limiter(dbm, gain, gain + 0.01)
    assert rapp["within_sweep"] is False
    assert p1db == 20.0


@pytest.mark.parametrize("step", [0, 7])
def test_unsettled_step_without_compression_fails(step):
    dbm = np.array(model.COMPRESSION_DBM, dtype=float)
    gain = np.full(dbm.size, -20.7)
    earlier = gain.copy()
    earlier[step] += 0.06
    with pytest.raises(MeasurementError, match=f"step {step + 1} not settled"):
        model.limiter(dbm, gain, earlier)


@pytest.mark.parametrize("text, value", [("15n", 15e-9), ("0.1189", 0.1189), ("2.44e9", 2.44e9),
                                         ("1meg", 1e6), ("3K", 3e3)])
def test_spice_number(text, value):
    assert spice_number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["abc", "15x", "", "1..2"])
def test_spice_number_garbled_fails(text):
    with pytest.raises(MeasurementError):
        spice_number(text)


@pytest.mark.parametrize("top, l1, l2, rant, rtxreturn", [("jalousie", 12e-9, 12e-9, 0.2703, 0.1442),
                                                          ("jalousie_hp", 10e-9, 8e-9, 0.2652, 0.1087)])
def test_off_core_reads_the_project(top, l1, l2, rant, rtxreturn):
    parts = off_core(ROOT, top)
    assert parts["l1"] == pytest.approx(l1)
    assert parts["l2"] == pytest.approx(l2)
    assert parts["l1_q"] == pytest.approx(15)
    assert parts["l1_q_hz"] == pytest.approx(2.44e9)
    assert parts["rant"] == pytest.approx(rant)
    assert parts["rtxreturn"] == pytest.approx(rtxreturn)


CIRCUITS = ("core_wiring.spice", "core_wiring_hp.spice", "tanks.spice", "jalousie.spice", "jalousie_hp.spice",
            "jalousie_core.spice", "jalousie_hp_core.spice", "switch_arm.spice", "wells.spice", "wells_hp.spice",
            "gate_driver.spice", "gate_driver_hp.spice", "jalousie_macro.spice", "jalousie_hp_macro.spice")


def project_copy(tmp_path, *edits):
    (tmp_path / "circuits").mkdir(exist_ok=True)
    for name in CIRCUITS:
        text = (ROOT / "circuits" / name).read_text()
        for edit in edits:
            if edit[0] == name:
                assert edit[1] in text
                text = text.replace(edit[1], edit[2])
        (tmp_path / "circuits" / name).write_text(text)
    return tmp_path


def test_off_core_takes_the_instance_value_over_the_default(tmp_path):
    root = project_copy(tmp_path, ("jalousie_hp.spice", "tanks l1=10n l2=8n", "tanks l2=9.5n"),
                        ("tanks.spice", "l1=12n l2=12n", "l1=14n l2=12n"))
    parts = off_core(root, "jalousie_hp")
    assert (parts["l1"], parts["l2"]) == pytest.approx((14e-9, 9.5e-9))
    # the other variant sets both on its instance
    assert (off_core(root)["l1"], off_core(root)["l2"]) == pytest.approx((12e-9, 12e-9))


@pytest.mark.parametrize("edit, message", [
    (("core_wiring.spice", "RANT ant ant_pin 0.2703", ""), "0 lines RANT"),
    (("core_wiring.spice", "RRX rx rx_pin 0.1651", "RRX rx rx_pin zero"), "SPICE number"),
    (("jalousie.spice", "l2=12n", "l3=12n"), "xtanks sets l3, which tanks does not take"),
    (("tanks.spice", "l2/15}", "l2/14}"), "different Q"),
    (("tanks.spice", "RL1 l1_loss", "RX1 l1_loss"), "no single line RL1"),
    (("tanks.spice", "L2 rx l2_loss {l2}", "L2 rx l2_loss 12n"), "no single line L2 N1 N2 {l2}"),
    (("jalousie.spice", "XTANKS tx rx vss tanks l1=12n l2=12n", ""), "places 0 cells of inductors"),
    (("jalousie.spice", ".include tanks.spice", ""), "places 0 cells of inductors"),
])
def test_off_core_garbled_fails(tmp_path, edit, message):
    with pytest.raises(MeasurementError, match=re.escape(message)):
        off_core(project_copy(tmp_path, edit))


def test_off_core_of_a_missing_top_level_fails(tmp_path):
    with pytest.raises(OSError):
        off_core(project_copy(tmp_path), "jalousie_xl")


# Drives of m1..m4 in each enable state, all unlike
DRIVES = {"gap": (0.01, 0.02, 0.97, 0.95), "rx": (0.03, 0.94, 0.92, 0.04),
          "tx": (0.96, 0.05, 0.06, 0.93), "both": (0.91, 0.9, 0.07, 0.08)}


def test_parameter_file_sets_every_element():
    elements = equivalent(known_states())
    taus = {arm: (10.0 + k, 5.0 + k, 12.0 + k, 13.0 + k) for k, arm in enumerate(ARMS)}
    text = parameters("tt", elements, taus, {"a_sat": 2.3, "p": 1.7}, off_core(ROOT), DRIVES)
    # the task line, two header lines, the pins, four arms, the mode drives, the limiter and the off-core parts
    assert text.count(";") == 1 + 2 + 2 * 5 + 4 * (8 + 2 * DRIVE_POINTS + 4) + 4 * 4 + 2 + 10
    assert "    arm_on_g[2] = 0.25;" in text
    assert "    drive_c[3][10] = 1.000000;" in text
    assert "    tau_body_off[1] = 14;" in text
    assert "    l2 = 1.2e-08;" in text
    # the model indexes its drives by 2 en_tx + en_rx
    assert "    mode_drive[0][2] = 0.97;" in text
    assert "    mode_drive[1][1] = 0.94;" in text
    assert "    mode_drive[2][3] = 0.93;" in text
    assert "    mode_drive[3][0] = 0.91;" in text


# Operating point of the whole switch through its driver, as ngspice prints it
def op_log(levels, supply="1.800000e+00", notes=""):
    lines = ["Warning: jalousie_pw2dn: IKR too small - model effect disabled!", notes,
             "Circuit: * jalousie whole switch, gate levels with en_tx 1 and en_rx 0",
             "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000",
             "No. of Data Rows : 1", f"supply = {supply}"]
    lines += [f"{gate} = {value}" for gate, value in levels.items()]
    return "\n".join(lines + ["Note: Simulation executed from .control section", ""])


# TX mode with every gate level unlike the others
TX_LEVELS = {"g_tx_series": "1.710000e+00", "g_tx_shunt": "3.600000e-02",
             "g_rx_series": "9.000000e-02", "g_rx_shunt": "1.620000e+00"}


def test_gate_levels_over_the_supply():
    levels = gate_levels(op_log(TX_LEVELS))
    assert levels == pytest.approx({"g_tx_series": 0.95, "g_tx_shunt": 0.02, "g_rx_series": 0.05,
                                    "g_rx_shunt": 0.9}, rel=1e-12)
    assert gate_levels(op_log(TX_LEVELS, supply="1.980000e+00"))["g_tx_series"] == pytest.approx(1.71 / 1.98)


def all_states(tx_levels):
    levels = {state: {gate: 0.5 for gate in GATES} for state in ENABLES}
    levels["tx"] = gate_levels(op_log(tx_levels))
    return levels


def test_mode_drives_put_each_gate_on_its_arm():
    drives = mode_drives(all_states(TX_LEVELS))
    # m1 on g_tx_series, m2 on g_rx_series, m3 on g_tx_shunt, m4 on g_rx_shunt
    assert drives["tx"] == pytest.approx((0.95, 0.05, 0.02, 0.9), rel=1e-12)
    assert drives["gap"] == (0.5,) * 4


@pytest.mark.parametrize("first, second", [("g_tx_series", "g_tx_shunt"), ("g_tx_shunt", "g_rx_series"),
                                           ("g_rx_series", "g_rx_shunt")])
def test_swapped_gate_levels_change_the_drives(first, second):
    swapped = dict(TX_LEVELS, **{first: TX_LEVELS[second], second: TX_LEVELS[first]})
    assert mode_drives(all_states(swapped))["tx"] != pytest.approx(mode_drives(all_states(TX_LEVELS))["tx"])


def test_mode_drives_need_every_state():
    levels = all_states(TX_LEVELS)
    del levels["both"]
    with pytest.raises(MeasurementError, match="both"):
        mode_drives(levels)


@pytest.mark.parametrize("gate", GATES)
def test_missing_gate_level_fails(gate):
    levels = dict(TX_LEVELS)
    del levels[gate]
    with pytest.raises(MeasurementError, match=gate):
        gate_levels(op_log(levels))


@pytest.mark.parametrize("log, message", [
    (op_log(TX_LEVELS, supply="1.8V"), "supply = '1.8V'"),
    (op_log(dict(TX_LEVELS, g_rx_shunt="nan")), "g_rx_shunt = nan"),
    (op_log(dict(TX_LEVELS, g_tx_shunt="3.6e-02x")), "g_tx_shunt = '3.6e-02x'"),
    (op_log(TX_LEVELS) + "g_tx_series = 1.710000e+00\n", "2 values of g_tx_series"),
    (op_log(TX_LEVELS, supply="0.000000e+00"), "supply is 0"),
    (op_log(dict(TX_LEVELS, g_tx_series="2.500000e+02")), "outside the rails"),
    (op_log(dict(TX_LEVELS, g_rx_series="-1.000000e+00")), "outside the rails"),
])
def test_garbled_gate_level_fails(log, message):
    with pytest.raises(MeasurementError, match=re.escape(message)):
        gate_levels(log)


@pytest.mark.parametrize("notes", [
    "Warning: source stepping failed\nNote: Transient op started\nNote: Transient op finished successfully",
    "Warning: singular matrix:  check node xdut.g_tx_shunt",
    "doAnalyses: iteration limit reached\nop simulation(s) aborted",
])
def test_unconverged_operating_point_fails(notes):
    with pytest.raises(MeasurementError, match="did not converge"):
        gate_levels(op_log(TX_LEVELS, notes=notes))


def test_gate_levels_after_gmin_stepping_are_taken():
    notes = "Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\nNote: Starting true gmin stepping"
    assert gate_levels(op_log(TX_LEVELS, notes=notes))["g_rx_shunt"] == pytest.approx(0.9)


def schematic(tmp_path, top="jalousie"):
    """The netlist of the variant's core as signoff gives its schematic: the core and the switch arm."""
    core = "jalousie_hp_core" if top == "jalousie_hp" else "jalousie_core"
    path = tmp_path / f"{top}_cells.spice"
    path.write_text((ROOT / "circuits" / f"{core}.spice").read_text() + (ROOT / "circuits/switch_arm.spice").read_text()
                    + (ROOT / "circuits" / ("wells_hp.spice" if top == "jalousie_hp" else "wells.spice")).read_text())
    return path


@pytest.mark.parametrize("top", ["jalousie", "jalousie_hp"])
@pytest.mark.parametrize("state, tx, rx", [("gap", "0", "0"), ("rx", "0", "1.62"), ("tx", "1.62", "0"),
                                           ("both", "1.62", "1.62")])
def test_operating_deck_holds_the_enables(tmp_path, top, state, tx, rx):
    deck = operating_deck(state, "header.spice", schematic(tmp_path, top), ROOT, 1.62, top=top)
    assert f"alter vlogictx dc = {tx}\nalter vlogicrx dc = {rx}\nop\n" in deck
    assert "set num_threads=1" in deck
    assert f"XDUT tx ant rx en_tx en_rx vdd 0 {top}" in deck
    for gate in GATES:
        assert f"let {gate} = v(xdut.xmacro.{gate})" in deck


# Arms of the model and the devices in them

@pytest.mark.parametrize("top, members", [
    ("jalousie", {"m1": ["m1"], "m2": ["m2"], "m3": ["m3"], "m4": ["m4"]}),
    ("jalousie_hp", {"m1": ["m1"], "m2": ["m2a", "m2b", "m2c", "m2d"], "m3": ["m3a", "m3b", "m3c", "m3d"],
                     "m4": ["m4"]}),
])
def test_arm_members_run_between_the_arms_pins(tmp_path, top, members):
    from jalousie_meas.arms import variant_of
    assert model.arm_members(variant_of(schematic(tmp_path, top), ROOT, top)) == members


def test_a_stack_between_the_wrong_pins_fails(tmp_path):
    from jalousie_meas.arms import variant_of
    path = schematic(tmp_path, "jalousie_hp")
    path.write_text(path.read_text().replace("XM3D m3_3 tx_return", "XM3D m3_3 rx_return"))
    with pytest.raises(MeasurementError, match="m3a, m3b, m3c, m3d run from tx to rx_return, between the pins of no arm"):
        model.arm_members(variant_of(path, ROOT, "jalousie_hp"))


MEMBERS = {"m1": ["m1"], "m2": ["m2a", "m2b"], "m3": ["m3"], "m4": ["m4"]}


@pytest.mark.parametrize("slow", ["m2a", "m2b"])
def test_time_constants_take_the_slowest_member(slow):
    tails = {name: {(node, state): 10.0 + index for index, (node, state) in
                    enumerate((("gate", "on"), ("gate", "off"), ("body", "on"), ("body", "off")))}
             for name in ("m1", "m2a", "m2b", "m3", "m4")}
    tails[slow]["body", "off"] = 61.0
    tails["m2b" if slow == "m2a" else "m2a"]["gate", "on"] = 17.0
    taus = model.time_constants(tails, MEMBERS)
    assert taus["m2"] == (17.0, 11.0, 12.0, 61.0)
    assert taus["m1"] == taus["m3"] == (10.0, 11.0, 12.0, 13.0)


def test_core_deck_places_the_core_as_the_top_level_does(tmp_path):
    states = drive_states()
    deck = model.core_deck("h.spice", schematic(tmp_path), 1.8, states, ROOT)
    assert ("XCORE tx ant rx tx_return rx_return gate_m1 gate_m3 gate_m2 gate_m4 "
            "body_m1 vdd body_m2 vdd body_m3 vdd body_m4 vdd 0 jalousie_core") in deck
    assert "XWELLS body_m1 vdd body_m2 vdd body_m3 vdd body_m4 vdd 0 wells" in deck

    # jalousie_hp floats every deep n-well on the core's own resistor but M4's
    deck = model.core_deck("h.spice", schematic(tmp_path, "jalousie_hp"), 1.8, states, ROOT, top="jalousie_hp")
    core = re.findall(r"(?m)^XCORE .*$", deck)
    assert core == ["XCORE tx ant rx tx_return rx_return gate_m1 gate_m3 gate_m2 gate_m4 body_m1 dnw_m1 "
                    "body_m2a dnw_m2a body_m2b dnw_m2b body_m2c dnw_m2c body_m2d dnw_m2d body_m3a dnw_m3a "
                    "body_m3b dnw_m3b body_m3c dnw_m3c body_m3d dnw_m3d body_m4 vdd vdd 0 jalousie_hp_core"]
    assert re.findall(r"(?m)^XWELLS .*$", deck)[0].endswith("body_m4 vdd 0 wells_hp")
    assert "alter vgate_m3 dc = 1.8" in deck


# Compression sweep past the switch's P1dB

def compressing(p1db, levels):
    """Gains of a switch whose gain falls 1 dB at p1db, linear in dB from 2 dB below it."""
    power = np.asarray(levels, dtype=float)
    gain = -0.3 - 0.5 * np.clip(power - (p1db - 2), 0, None)
    return power, gain, gain


def test_compression_sweep_that_runs_past_p1db_is_kept():
    levels = list(model.COMPRESSION_DBM)
    assert model.compression_levels(levels, *compressing(15.4, levels)) is None


@pytest.mark.parametrize("p1db, top", [(18.5, 26), (30.0, 32)])
def test_compression_sweep_is_raised_past_p1db(p1db, top):
    levels = list(model.COMPRESSION_DBM)
    while True:
        more = model.compression_levels(levels, *compressing(p1db, levels))
        if more is None:
            break
        assert more[:len(levels)] == levels and np.all(np.diff(more) > 0)
        levels = more
    assert levels[-1] == top
    assert levels[-1] >= p1db + model.COMPRESSION_MARGIN_DB


def test_compression_sweep_without_compression_stops_at_the_ceiling():
    levels = list(model.COMPRESSION_DBM)
    tops = []
    while levels:
        tops.append(levels[-1])
        power = np.asarray(levels, dtype=float)
        levels = model.compression_levels(levels, power, np.full(power.size, -20.7), np.full(power.size, -20.7))
    assert tops == [20, 26, 32]


@pytest.mark.parametrize("p1db, tops", [(40.0, [20, 22]), (21.5, None)])
def test_compression_sweep_stops_at_a_lower_ceiling(p1db, tops):
    levels = list(model.COMPRESSION_DBM)
    seen = [levels[-1]]
    if tops is None:
        levels = model.compression_levels(levels, *compressing(p1db, levels), ceiling=22)
        with pytest.raises(MeasurementError, match="ceiling of 22 dBm"):
            model.compression_levels(levels, *compressing(p1db, levels), ceiling=22)
        return
    while levels:
        levels = model.compression_levels(levels, *compressing(p1db, levels), ceiling=22)
        if levels:
            seen.append(levels[-1])
    assert seen == tops


def test_compression_too_near_the_ceiling_fails():
    levels = [*model.COMPRESSION_DBM, 22, 24, 26, 28, 30, 32]
    with pytest.raises(MeasurementError, match="compresses at 31 dBm, less than 2 dB below the sweep's ceiling"):
        model.compression_levels(levels, *compressing(31.0, levels))


def test_model_figures_parsed():
    log = "model_tx_il_db = 0.3227\nVCD info\nmodel_p1db_dbm = 15.2\n"
    assert figures_from(log) == {"model_tx_il_db": 0.3227, "model_p1db_dbm": 15.2}


@pytest.mark.parametrize("log, message", [("model_tx_il_db = 0.3\nmodel_tx_il_db = 0.4\n", "twice"),
                                          ("model_tx_il_db = nan-ish\n", "nan-ish")])
def test_model_figures_garbled_fail(log, message):
    with pytest.raises(MeasurementError, match=message):
        figures_from(log)


def bare_core(series_r):
    """Every element zero but m1 on, a plain resistor; the tanks and wiring out of the way."""
    arm = {"off": (0.0, 0.0), "on": (1 / series_r, 0.0), "drain": (0.0, 0.0), "source": (0.0, 0.0),
           "drive_g": list(np.linspace(0, 1, DRIVE_POINTS)), "drive_c": list(np.linspace(0, 1, DRIVE_POINTS))}
    elements = {"pin": {pin: (1e-12, 0.0) for pin in PINS}, "arm": {name: dict(arm) for name in ARMS}}
    parts = {"rtx": 1e-6, "rant": 1e-6, "rrx": 1e-6, "rtxreturn": 1e-6, "rrxreturn": 1e-6,
             "l1": 1.0, "l2": 1.0, "l1_q": 15.0, "l1_q_hz": FREQ}
    return elements, parts


@pytest.mark.parametrize("series_r", [10.0, 25.0])
def test_network_series_resistor(series_r):
    elements, parts = bare_core(series_r)
    s = model.network(elements, parts, (1, 0, 0, 0))
    assert s["s_ant_tx"] == pytest.approx(2 * Z0 / (2 * Z0 + series_r), rel=1e-6)
    assert s["s_tx_tx"] == pytest.approx(series_r / (2 * Z0 + series_r), rel=1e-5)
    assert abs(s["s_rx_tx"]) < 1e-9


def test_network_half_drive_is_twice_the_resistance():
    elements, parts = bare_core(10.0)
    s = model.network(elements, parts, (0.5, 0, 0, 0))
    assert s["s_ant_tx"] == pytest.approx(2 * Z0 / (2 * Z0 + 20.0), rel=1e-6)


def test_network_tank_resonates_a_shunt_capacitance():
    # 100 fF at TX and L1 at resonance leave only the tank's loss, Q w L in parallel
    elements, parts = bare_core(1e-3)
    elements["pin"]["tx"] = (0.0, 100e-15)
    parts["l1"] = 1 / (OMEGA ** 2 * 100e-15)
    s = model.network(elements, parts, (1, 0, 0, 0))
    shunt = 15.0 * OMEGA * parts["l1"]
    load = Z0 * shunt / (Z0 + shunt)
    assert abs(s["s_ant_tx"]) == pytest.approx(2 * load / (Z0 + load), rel=1e-4)


def test_compression_deck_runs_through_the_gate_driver_in_tx_mode(tmp_path):
    text = model.compression_deck("h.spice", schematic(tmp_path), ROOT)
    assert "VDRIVE_" not in text
    assert re.findall(r"(?m)^XDRIVER en_tx en_rx g_tx_series g_tx_shunt g_rx_series g_rx_shunt vdd vss gate_driver$",
                      text)
    assert re.findall(r"(?m)^VLOGICTX logic_tx 0 (\S+)$", text) == ["{vdd}"]
    assert re.findall(r"(?m)^VLOGICRX logic_rx 0 (\S+)$", text) == ["0"]
    assert "set num_threads=1" in text



# The compression transient as the model bench writes it: the deck's own tran command,
# every step of COMPRESSION_DBM, and a record with a known gain in every step.
COMPRESSION_GAIN = -0.3 - 0.2 * np.arange(len(model.COMPRESSION_DBM))


def compression_record(folder, steps=len(model.COMPRESSION_DBM)):
    time, emf, load = stepped_tone(model.COMPRESSION_DBM[:steps], COMPRESSION_GAIN[:steps],
                                   model.COMPRESSION_DWELL)
    write_wrdata(folder / "compression.txt", "time", time, {"v(pa_emf)": emf, "v(ant)": load})


def test_compression_deck_of_a_raised_sweep(tmp_path):
    levels = [*model.COMPRESSION_DBM, 22, 24]
    text = model.compression_deck("h.spice", schematic(tmp_path, "jalousie_hp"), ROOT, levels, top="jalousie_hp")
    assert "tran 2p 750n 0 16p" in text and "XDUT tx ant rx en_tx en_rx vdd 0 jalousie_hp" in text
    # +24 dBm is 10 V of EMF from 50 ohm
    assert "6.77e-07, 10.0237, 7.5e-07, 10.0237)" in text


def test_compression_steps_of_a_whole_record(tmp_path):
    (tmp_path / "compression.sp").write_text(model.compression_deck("h.spice", schematic(tmp_path), ROOT))
    compression_record(tmp_path)
    power, gain, earlier_gain = model.compression_steps(tmp_path)
    assert power == pytest.approx(np.array(model.COMPRESSION_DBM, dtype=float), abs=0.01)
    assert gain == pytest.approx(COMPRESSION_GAIN, abs=0.005)
    assert earlier_gain == pytest.approx(COMPRESSION_GAIN, abs=0.005)


# in the small-signal step, early in the last step, in the last window
@pytest.mark.parametrize("at", [40e-9, 530e-9, 590e-9])
def test_compression_record_cut_on_a_line_fails(tmp_path, at):
    (tmp_path / "compression.sp").write_text(model.compression_deck("h.spice", schematic(tmp_path), ROOT))
    compression_record(tmp_path)
    end = cut_record(tmp_path / "compression.txt", at)
    with pytest.raises(MeasurementError, match=f"compression.txt ends at {end * 1e9:.6g} ns, not at the stop"):
        model.compression_steps(tmp_path)


def test_compression_deck_that_stops_a_step_early_fails(tmp_path):
    stop = (len(model.COMPRESSION_DBM) - 1) * model.COMPRESSION_DWELL
    stand_in_deck(tmp_path, stop).rename(tmp_path / "compression.sp")
    compression_record(tmp_path, len(model.COMPRESSION_DBM) - 1)
    last = len(model.COMPRESSION_DBM)
    with pytest.raises(MeasurementError, match=f"step {last} ends at {last * model.COMPRESSION_DWELL * 1e9:.6g} ns, "
                                               f"after the record ends \\({stop * 1e9:.6g} ns\\)"):
        model.compression_steps(tmp_path)


def test_compression_deck_missing_fails(tmp_path):
    compression_record(tmp_path)
    with pytest.raises(MeasurementError, match="compression.sp: deck not found"):
        model.compression_steps(tmp_path)
