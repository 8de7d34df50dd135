import math

import pytest

from jalousie_meas import MeasurementError
from jalousie_meas.arms import ARMS, FREQ, NODES, deck, figures, measure, parse

OMEGA = 2 * math.pi * FREQ


def samples(factor=150.0, special=None):
    """Every node at factor, with R = 10 kohm; special maps (mode, arm, node) to another factor."""
    special = special or {}
    result = {}
    for mode in ("tx", "rx"):
        result[mode] = {}
        for arm in ARMS:
            for node in NODES:
                value = special.get((mode, arm, node), factor)
                result[mode][arm, node] = (1e4, value / 1e4)
    return result


def test_known_factor_and_time_constant():
    result = figures(samples(150.0))
    assert result["resistor_factor"] == pytest.approx(150.0)
    assert result["switch_tau_ns"] == pytest.approx(150.0 / OMEGA * 1e9)
    assert result["switch_tau_ns"] == pytest.approx(9.784, abs=1e-3)


@pytest.mark.parametrize("mode, arm", [("tx", "m1"), ("tx", "m4"), ("rx", "m2"), ("rx", "m3")])
def test_gate_on_is_the_arm_that_is_on(mode, arm):
    result = figures(samples(150.0, {(mode, arm, "gate"): 60.0}))
    assert result["gate_factor_on"] == pytest.approx(60.0)
    assert result["gate_factor_off"] == pytest.approx(150.0)
    assert result["resistor_factor"] == pytest.approx(60.0)


@pytest.mark.parametrize("mode, arm", [("rx", "m1"), ("rx", "m4"), ("tx", "m2"), ("tx", "m3")])
def test_gate_off_is_only_printed(mode, arm):
    result = figures(samples(150.0, {(mode, arm, "gate"): 60.0}))
    assert result["gate_factor_off"] == pytest.approx(60.0)
    assert result["resistor_factor"] == pytest.approx(150.0)
    assert result["gate_tau_ns"] == pytest.approx(150.0 / OMEGA * 1e9)


@pytest.mark.parametrize("low, high", [(("tx", "m2"), ("rx", "m3")), (("rx", "m3"), ("tx", "m2"))])
def test_body_and_well_take_the_worst_of_both_states(low, high):
    special = {(*low, "body"): 101.0, (*high, "body"): 300.0, (*high, "well"): 99.0, (*low, "well"): 400.0}
    result = figures(samples(150.0, special))
    assert result["body_factor"] == pytest.approx(101.0)
    assert result["well_factor"] == pytest.approx(99.0)
    assert result["resistor_factor"] == pytest.approx(99.0)
    assert result["body_tau_ns"] == pytest.approx(300.0 / OMEGA * 1e9)
    assert result["well_tau_ns"] == pytest.approx(400.0 / OMEGA * 1e9)
    assert result["switch_tau_ns"] == pytest.approx(300.0 / OMEGA * 1e9)


def test_both_modes_needed():
    with pytest.raises(MeasurementError, match="both modes"):
        figures({"tx": samples()["tx"]})


def log_text(skip=None, value="1.5e+04"):
    lines = []
    for arm in ARMS:
        for node in NODES:
            if (arm, node) != skip:
                lines += [f"i_{arm}_{node}#input_impedance = {value}", f"y_{arm}_{node} = 1.0e-02"]
    return "\n".join(lines) + "\n"


def test_parse_reads_every_node():
    found = parse(log_text())
    assert len(found) == 12
    assert found["m3", "well"] == (1.5e4, 1e-2)


@pytest.mark.parametrize("text, message", [
    (log_text(skip=("m2", "body")), "0 resistances and 0 susceptances for m2 body"),
    (log_text() + "y_m4_gate = 2e-2\n", "1 resistances and 2 susceptances for m4 gate"),
    (log_text(value="nan"), "must both be positive"),
    (log_text(value="-3e3"), "must both be positive"),
    (log_text(value="1.5e+0x"), "is not a number"),
    ("", "0 resistances"),
])
def test_parse_refuses_bad_logs(text, message):
    with pytest.raises(MeasurementError, match=message):
        parse(text)


# A stand-in switch of plain resistors and capacitors, with the node names of the real one
STAND_IN_CORE = """.include switch_arm.spice
.subckt jalousie_core tx ant rx g1 g3 g2 g4 body_m1 dnw_m1 body_m2 dnw_m2 body_m3 dnw_m3 body_m4 dnw_m4 vdd vss
XM1 tx ant g1 body_m1 dnw_m1 vdd vss switch_arm r=10k
XM2 rx ant g2 body_m2 dnw_m2 vdd vss switch_arm r=20k
XM3 tx vss g3 body_m3 dnw_m3 vdd vss switch_arm r=20k
XM4 rx vss g4 body_m4 dnw_m4 vdd vss switch_arm r=20k
.ends jalousie_core
"""
STAND_IN_TOP = """.include jalousie_core.spice
.subckt jalousie tx ant rx en_tx en_rx vdd vss
XCORE tx ant rx en_tx en_tx en_rx en_rx body_m1 dnw_m1 body_m2 dnw_m2 body_m3 dnw_m3 body_m4 dnw_m4 vdd vss jalousie_core
.ends jalousie
"""
STAND_IN_CELLS = """.subckt switch_arm drain source control body dnw vdd vss r=10k
RON drain source 5
RG control gate {r}
CG gate vss 1p
RB body vss {r}
CB body vss 1p
RW dnw vdd {r}
CW dnw vss 2p
.ends switch_arm
.subckt sky130_fd_sc_hd__buf_2 A VGND VNB VPB VPWR X
RBUF A X 100
.ends sky130_fd_sc_hd__buf_2
"""


def test_stand_in_switch_through_ngspice(tmp_path):
    root = tmp_path / "root"
    (root / "circuits").mkdir(parents=True)
    (root / "circuits" / "jalousie_core.spice").write_text(STAND_IN_CORE)
    (root / "circuits" / "jalousie.spice").write_text(STAND_IN_TOP)
    (tmp_path / "header.spice").write_text(".param vdd=1.8\n")
    (tmp_path / "cells.spice").write_text(STAND_IN_CELLS)
    run = tmp_path / "run"
    run.mkdir()

    result = measure(run, tmp_path / "header.spice", tmp_path / "cells.spice", root)

    # M1 has 10 kohm and 1 pF at its body, and the 100 ohm driver in series with its
    # gate resistor. The other arms have 20 kohm, and every well has 2 pF.
    assert result["resistor_factor"] == pytest.approx(OMEGA * 10e3 * 1e-12, rel=1e-3)
    assert result["gate_factor_on"] == pytest.approx(OMEGA * 10.1e3 * 1e-12, rel=1e-3)
    assert result["switch_tau_ns"] == pytest.approx(20.1, rel=1e-3)
    assert result["well_tau_ns"] == pytest.approx(40.0, rel=1e-3)
    assert (run / "arms_tx.log").exists() and (run / "arms_rx.log").exists()


def test_missing_circuit_file_fails(tmp_path):
    with pytest.raises(OSError):
        deck("tx", "header.spice", "cells.spice", tmp_path)


def test_deck_probes_every_node(tmp_path):
    (tmp_path / "circuits").mkdir()
    for name in ("jalousie_core.spice", "jalousie.spice"):
        (tmp_path / "circuits" / name).write_text(".include other.spice\n* body\n")
    text = deck("rx", "/h.spice", "/n.spice", tmp_path)
    assert text.count(" dc 0 ac 0") == 12
    assert "tf v(xdut.xcore.xm3.gate) i_m3_gate" in text
    assert "VLOGICRX logic_rx 0 {vdd}" in text and "VLOGICTX logic_tx 0 0" in text
    assert "other.spice" not in text
