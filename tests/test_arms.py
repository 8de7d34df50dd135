import math
from pathlib import Path

import numpy as np
import pytest

from jalousie_meas import MeasurementError, read_wrdata, write_wrdata
from jalousie_meas.arms import (ARMS, EDGES, ENABLED, FREQ, NODES, body_deck, body_tails, deck, figures,
                                gate_deck, gate_tails, junction_capacitance, junction_deck, junction_diodes,
                                measure, parse, step_stop, tail, tail_figures, windows)

ROOT = Path(__file__).resolve().parents[1]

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
    assert result["body_rc_ns"] == pytest.approx(150.0 / OMEGA * 1e9)
    assert result["body_rc_ns"] == pytest.approx(9.784, abs=1e-3)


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
    assert result["gate_rc_ns"] == pytest.approx(150.0 / OMEGA * 1e9)


@pytest.mark.parametrize("low, high", [(("tx", "m2"), ("rx", "m3")), (("rx", "m3"), ("tx", "m2"))])
def test_body_takes_the_worst_of_both_states(low, high):
    special = {(*low, "body"): 99.0, (*high, "body"): 300.0}
    result = figures(samples(150.0, special))
    assert result["body_factor"] == pytest.approx(99.0)
    assert result["resistor_factor"] == pytest.approx(99.0)
    assert result["body_rc_ns"] == pytest.approx(300.0 / OMEGA * 1e9)


def test_m1_capacitance_in_tx_mode_only():
    special = {("tx", "m1", "body"): 100.0, ("rx", "m1", "body"): 300.0}
    result = figures(samples(150.0, special))
    # susceptance is factor / 10 kohm, so C = factor / (w 10 kohm)
    assert result["m1_body_cap_ff"] == pytest.approx(100.0 / (OMEGA * 1e4) * 1e15)
    assert result["m1_body_cap_ff"] == pytest.approx(652.3, abs=0.1)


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
    assert len(found) == 8
    assert found["m3", "body"] == (1.5e4, 1e-2)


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
STAND_IN_WIRING = """.subckt core_wiring tx tx_pin ant ant_pin rx rx_pin tx_return_pin rx_return_pin vss
RTX tx tx_pin 0.1
RANT ant ant_pin 0.1
RRX rx rx_pin 0.1
RTXRETURN tx_return_pin vss 0.1
RRXRETURN rx_return_pin vss 0.1
.ends core_wiring
"""
STAND_IN_TOP = """.include jalousie_core.spice
.include core_wiring.spice
.subckt jalousie tx ant rx en_tx en_rx vdd vss
BTXSHUNT tx_shunt vss V = v(vdd) - v(en_tx)
BRXSHUNT rx_shunt vss V = v(vdd) - v(en_rx)
XCORE tx_pin ant_pin rx_pin tx_return_pin rx_return_pin en_tx tx_shunt en_rx rx_shunt
+ body_m1 dnw_m1 body_m2 dnw_m2 body_m3 dnw_m3 body_m4 dnw_m4 vdd vss jalousie_core
XWIRING tx tx_pin ant ant_pin rx rx_pin tx_return_pin rx_return_pin vss core_wiring
.ends jalousie
"""
CORE_PORTS = "tx ant rx tx_return rx_return g1 g3 g2 g4 body_m1 dnw_m1 body_m2 dnw_m2 body_m3 dnw_m3 body_m4 dnw_m4 vdd vss"
SCHEMATIC_CORE = f"""
.subckt jalousie_core {CORE_PORTS}
XM1 tx ant g1 body_m1 dnw_m1 vdd vss switch_arm r=10k
XM2 rx ant g2 body_m2 dnw_m2 vdd vss switch_arm r=20k
XM3 tx tx_return g3 body_m3 dnw_m3 vdd vss switch_arm r=20k
XM4 rx rx_return g4 body_m4 dnw_m4 vdd vss switch_arm r=20k
.ends jalousie_core
.subckt switch_arm drain source control body dnw vdd vss r=10k
RON drain source 5
RG control gate {{r}}
CG gate vss 1p
RB body vss {{r}}
CB body vss 1p
RW dnw vdd {{r}}
CW dnw vss 2p
.ends switch_arm
"""
# The same stand-in written flat, as Magic writes an extraction
FLAT_CORE = f"""
.subckt jalousie_core {CORE_PORTS}
R0 tx ant 5
R1 g1 xm1_gate 10k
C0 xm1_gate vss 1p
R2 body_m1 vss 10k
C1 body_m1 vss 1p
R3 dnw_m1 vdd 10k
C2 dnw_m1 vss 2p
""" + "".join(f"""R{index}0 {drain} {source} 5
R{index}1 {gate} xm{index}_gate 20k
C{index}0 xm{index}_gate vss 1p
R{index}2 body_m{index} vss 20k
C{index}1 body_m{index} vss 1p
R{index}3 dnw_m{index} vdd 20k
C{index}2 dnw_m{index} vss 2p
""" for index, drain, source, gate in ((2, "rx", "ant", "g2"), (3, "tx", "tx_return", "g3"), (4, "rx", "rx_return", "g4"))) + """.ends jalousie_core
"""
# Junctions with a known capacitance at their bias: the p-well one flat at 0.5 pF,
# the deep n-well one 2 pF at zero bias with vj 1 V and m 0.5, so 2 / sqrt(2.8) pF at 1.8 V
WELLS = """.subckt wells body_m1 dnw_m1 body_m2 dnw_m2 body_m3 dnw_m3 body_m4 dnw_m4 vss
DPW1 body_m1 dnw_m1 flat area=1
DDN1 vss dnw_m1 graded area=1
DPW2 body_m2 dnw_m2 flat area=3
DDN2 vss dnw_m2 graded area=3
.ends wells
.model flat d cjo=0.5p m=0
.model graded d cjo=2p vj=1 m=0.5
"""
BUFFER = """.subckt sky130_fd_sc_hd__buf_2 A VGND VNB VPB VPWR X
RBUF A X 100
.ends sky130_fd_sc_hd__buf_2
"""


def stand_in(tmp_path, core):
    root = tmp_path / "root"
    (root / "circuits").mkdir(parents=True)
    (root / "circuits" / "core_wiring.spice").write_text(STAND_IN_WIRING)
    (root / "circuits" / "jalousie.spice").write_text(STAND_IN_TOP)
    (root / "circuits" / "jalousie_core.spice").write_text("* not read: the core is the netlist's\n.subckt jalousie_core\n.ends\n")
    (tmp_path / "header.spice").write_text(".param vdd=1.8\n")
    (tmp_path / "cells.spice").write_text(core + WELLS + BUFFER)
    run = tmp_path / "run"
    run.mkdir()
    return run, root


@pytest.mark.parametrize("core", [SCHEMATIC_CORE, FLAT_CORE], ids=["schematic", "extracted"])
def test_stand_in_switch_through_ngspice(tmp_path, core):
    run, root = stand_in(tmp_path, core)

    result = measure(run, tmp_path / "header.spice", tmp_path / "cells.spice", root)

    # M1 has 10 kohm and 1 pF at its body, and the 100 ohm driver in series with its
    # gate resistor. The other arms have 20 kohm, and every well has 2 pF.
    assert result["resistor_factor"] == pytest.approx(OMEGA * 10e3 * 1e-12, rel=1e-3)
    assert result["gate_factor_on"] == pytest.approx(OMEGA * 10.1e3 * 1e-12, rel=1e-3)
    assert (run / "arms_tx.log").exists() and (run / "arms_rx.log").exists()

    # Step tails: each node is one R C. M1's body is 10 kohm and 1 pF, the other bodies
    # 20 kohm. A series gate adds the 100 ohm stand-in buffer to its Rg, a shunt gate
    # follows the inverse of its enable from an ideal source.
    assert result["m1_body_on_tail_ns"] == pytest.approx(10.0, rel=1e-3)
    assert result["m1_body_off_tail_ns"] == pytest.approx(10.0, rel=1e-3)
    assert result["m4_body_off_tail_ns"] == pytest.approx(20.0, rel=1e-3)
    assert result["m1_gate_on_tail_ns"] == pytest.approx(10.1, rel=1e-3)
    assert result["m1_gate_off_tail_ns"] == pytest.approx(10.1, rel=1e-3)
    assert result["m3_gate_off_tail_ns"] == pytest.approx(20.0, rel=1e-3)
    assert result["switch_tau_ns"] == pytest.approx(20.1, rel=1e-3)
    assert (run / "body_tx.txt").exists() and (run / "gates.txt").exists()

    # M1's junctions, the deep n-well at the 1.8 V supply and the body at 0 V
    assert result["m1_pw2dn_cap_ff"] == pytest.approx(500.0, rel=1e-6)
    assert result["m1_ps2dn_cap_ff"] == pytest.approx(2000.0 / math.sqrt(2.8), rel=1e-6)


def test_junction_diodes_of_one_arm():
    diodes, ports = junction_diodes(WELLS)
    assert diodes == {"pw2dn": "dpw1", "ps2dn": "ddn1"}
    assert ports[0] == "body_m1" and ports[-1] == "vss" and len(ports) == 9
    assert junction_diodes(WELLS, "m2")[0]["pw2dn"] == "dpw2"


@pytest.mark.parametrize("text, message", [
    ("", "no .subckt wells"),
    (WELLS.replace("DDN1 vss dnw_m1", "DDN1 dnw_m1 vss"), "0 diodes from vss to dnw_m1"),
    (WELLS.replace("DPW2 body_m2 dnw_m2", "DPW2 body_m1 dnw_m1"), "2 diodes from body_m1 to dnw_m1"),
])
def test_junction_diodes_refuse_a_wrong_wells_cell(text, message):
    with pytest.raises(MeasurementError, match=message):
        junction_diodes(text)


def test_junction_deck_biases_bodies_low_and_wells_high():
    diodes, ports = junction_diodes(WELLS)
    text = junction_deck("h.spice", "n.spice", diodes, ports)
    assert "XWELLS 0 vdd 0 vdd 0 vdd 0 vdd 0 wells" in text
    assert "print @d.xwells.dpw1[cd] @d.xwells.ddn1[cd]" in text
    with pytest.raises(MeasurementError, match="port sub"):
        junction_deck("h.spice", "n.spice", diodes, ports[:-1] + ["sub"])


@pytest.mark.parametrize("log, message", [
    ("@d.xwells.dpw1[cd] = 1e-13\n", "0 capacitances of ddn1"),
    ("@d.xwells.dpw1[cd] = 1e-13\n@d.xwells.ddn1[cd] = 1e-13\n@d.xwells.ddn1[cd] = 2e-13\n", "2 capacitances"),
    ("@d.xwells.dpw1[cd] = 1e-13\n@d.xwells.ddn1[cd] = 1e-1x\n", "is not a number"),
    ("@d.xwells.dpw1[cd] = -1e-13\n@d.xwells.ddn1[cd] = 1e-13\n", "must be positive"),
])
def test_junction_log_refused(log, message):
    with pytest.raises(MeasurementError, match=message):
        junction_capacitance(log, {"pw2dn": "dpw1", "ps2dn": "ddn1"})


def test_junction_log_in_femtofarads():
    log = "@d.xwells.dpw1[cd] = 1.100118e-13\n@d.xwells.ddn1[cd] = 9.42029e-14\n"
    assert junction_capacitance(log, {"pw2dn": "dpw1", "ps2dn": "ddn1"}) == pytest.approx(
        {"pw2dn": 110.0118, "ps2dn": 94.2029})


def test_missing_circuit_file_fails(tmp_path):
    (tmp_path / "cells.spice").write_text(SCHEMATIC_CORE)
    with pytest.raises(OSError):
        deck("tx", "header.spice", tmp_path / "cells.spice", tmp_path)


@pytest.mark.parametrize("core, message", [
    ("", "no .subckt jalousie_core"),
    (SCHEMATIC_CORE.replace("XM3 ", "XM5 "), "neither a net xm3_gate nor an arm xm3"),
    (FLAT_CORE.replace("xm2_gate", "xm2_gat"), "neither a net xm2_gate nor an arm xm2"),
])
def test_netlist_without_the_core_fails(tmp_path, core, message):
    (tmp_path / "cells.spice").write_text(core + BUFFER)
    with pytest.raises(MeasurementError, match=message):
        deck("tx", "header.spice", tmp_path / "cells.spice", tmp_path)


@pytest.mark.parametrize("core, probe", [(SCHEMATIC_CORE, "xdut.xcore.xm3.gate"), (FLAT_CORE, "xdut.xcore.xm3_gate")])
def test_deck_probes_every_node(tmp_path, core, probe):
    (tmp_path / "circuits").mkdir()
    for name in ("core_wiring.spice", "jalousie.spice"):
        (tmp_path / "circuits" / name).write_text(".include other.spice\n* body\n")
    (tmp_path / "cells.spice").write_text(core)
    text = deck("rx", "/h.spice", tmp_path / "cells.spice", tmp_path)
    assert text.count(" dc 0 ac 0") == 8
    assert f"tf v({probe}) i_m3_gate" in text
    assert "VLOGICRX logic_rx 0 {vdd}" in text and "VLOGICTX logic_tx 0 0" in text
    assert "other.spice" not in text and ".subckt jalousie_core" not in text


# Settling from a step

def exponential_step(taus, amplitudes, start=5e-9, stop=405e-9, step=0.5e-9, height=0.02, offset=0.3):
    """A step at start that settles with the given poles, sampled every step."""
    time = np.arange(0, stop + step / 2, step)
    after = np.clip(time - start, 0, None)
    remaining = sum(amplitude * np.exp(-after / tau) for tau, amplitude in zip(taus, amplitudes))
    return time, offset + height * (1 - remaining)


@pytest.mark.parametrize("height", [0.02, -1.8])
@pytest.mark.parametrize("tau", [12e-9, 24e-9])
def test_tail_of_one_pole(tau, height):
    time, values = exponential_step([tau], [1.0], height=height)
    assert tail(time, values, 5e-9, 405e-9) == pytest.approx(tau, rel=1e-3)


def test_tail_is_the_slow_pole():
    # 63 % comes in 10 ns, but the last percent settles with the 18 ns pole
    time, values = exponential_step([18e-9, 7e-9], [0.3, 0.7])
    assert tail(time, values, 5e-9, 405e-9) == pytest.approx(18e-9, rel=0.01)


def test_tail_does_not_move_with_the_sampling():
    coarse = tail(*exponential_step([18e-9, 7e-9], [0.3, 0.7], step=0.5e-9), 5e-9, 405e-9)
    fine = tail(*exponential_step([18e-9, 7e-9], [0.3, 0.7], step=0.25e-9), 5e-9, 405e-9)
    assert fine == pytest.approx(coarse, rel=2e-3)


def test_tail_refusals():
    time, values = exponential_step([12e-9], [1.0])
    with pytest.raises(MeasurementError, match="outside the record"):
        tail(time, values, 5e-9, 500e-9)
    with pytest.raises(MeasurementError, match="no step"):
        tail(time, np.full_like(time, 0.3), 5e-9, 405e-9)
    for slow in (100e-9, 45e-9):
        slow_time, slow_values = exponential_step([slow], [1.0])
        with pytest.raises(MeasurementError, match="less than 5 times"):
            tail(slow_time, slow_values, 5e-9, 405e-9)
    coarse_time, coarse = exponential_step([12e-9], [1.0], stop=409e-9, step=4e-9)
    with pytest.raises(MeasurementError, match="fewer than 10"):
        tail(coarse_time, coarse, 5e-9, 405e-9)
    # a step that rings through its final value has no exponential tail to read
    ringing = values + 0.004 * np.sin(2 * np.pi * time / 40e-9) * (time > 5e-9)
    with pytest.raises(MeasurementError, match="fewer than 10"):
        tail(time, ringing, 5e-9, 405e-9)


def step_deck(record):
    """A stand-in for the deck that wrote a step record, beside it, with the step decks' stop time."""
    record.with_suffix(".sp").write_text(f"* stand-in step deck\n.control\ntran 0.1n {step_stop():.9g} 0 0.5n\n.endc\n.end\n")


def body_record(path, taus):
    """A body step record of one mode: each arm's body steps in its own window with its own pole."""
    step_deck(path)
    time = np.arange(0, step_stop() + 0.25e-9, 0.5e-9)
    vectors = {}
    for arm, (start, _) in zip(ARMS, windows()):
        after = np.clip(time - start, 0, None)
        vectors[f"v({NODES['body'].format(arm=arm)})"] = 0.02 * (1 - np.exp(-after / taus[arm]))
    write_wrdata(path, "time", time, vectors)


def test_body_tails_in_each_window(tmp_path):
    taus = {"m1": 17e-9, "m2": 21e-9, "m3": 15e-9, "m4": 19e-9}
    body_record(tmp_path / "body_tx.txt", taus)
    found = body_tails(tmp_path, "tx")
    assert found == pytest.approx({arm: tau * 1e9 for arm, tau in taus.items()}, rel=1e-3)


def cut(path, stop):
    """Keep the header and every whole line up to stop, as a run that ended early leaves it."""
    lines = path.read_text().splitlines(keepends=True)
    kept = [line for line in lines[1:] if float(line.split()[0]) <= stop]
    path.write_text(lines[0] + "".join(kept))


@pytest.mark.parametrize("stop", [1.0e-6, 1.6e-6])
def test_cut_body_record_fails(tmp_path, stop):
    body_record(tmp_path / "body_rx.txt", {arm: 17e-9 for arm in ARMS})
    cut(tmp_path / "body_rx.txt", stop)
    with pytest.raises(MeasurementError, match=r"not at the stop time of \S*body_rx.sp \(1605 ns\)"):
        body_tails(tmp_path, "rx")


GATES = {"m1": "xm1_gate", "m2": "xm2_gate", "m3": "xm3_gate", "m4": "xm4_gate"}
SERIES = ("m1", "m2")


def gate_record(path, taus, swap=None):
    """Gates through EDGES from RX mode, each with its own pole for rise and fall."""
    step_deck(path)
    time = np.arange(0, step_stop() + 0.25e-9, 0.5e-9)
    level = {"m1": 0.0, "m3": 1.8, "m2": 1.8, "m4": 0.0}
    if swap:
        level[swap] = 1.8 - level[swap]
    waves = {arm: np.full_like(time, level[arm]) for arm in ARMS}
    for (enable, new), (start, _) in zip(EDGES, windows()):
        for arm in ENABLED[enable]:
            target = 1.8 * (new if arm in SERIES else 1 - new)
            if arm == swap:
                target = 1.8 - target
            edge = "rise" if target > level[arm] else "fall"
            after = time > start
            waves[arm][after] = target + (level[arm] - target) * np.exp(-(time[after] - start) / taus[arm, edge])
            level[arm] = target
    write_wrdata(path, "time", time, {f"v(xdut.xcore.{GATES[arm]})": waves[arm] for arm in ARMS})


def test_gate_tails_by_edge(tmp_path):
    taus = {(arm, edge): (10 + index + (3 if edge == "fall" else 0)) * 1e-9
            for index, arm in enumerate(ARMS) for edge in ("rise", "fall")}
    gate_record(tmp_path / "gates.txt", taus)
    found = gate_tails(tmp_path, GATES)
    for (arm, edge), tau in taus.items():
        assert found[arm][edge] == pytest.approx(tau * 1e9, rel=1e-3)


def test_gate_of_the_wrong_polarity_is_named_by_its_move(tmp_path):
    taus = {(arm, edge): (10 + index + (3 if edge == "fall" else 0)) * 1e-9
            for index, arm in enumerate(ARMS) for edge in ("rise", "fall")}
    gate_record(tmp_path / "gates.txt", taus, swap="m3")
    found = gate_tails(tmp_path, GATES)
    assert found["m3"] == pytest.approx({"rise": taus["m3", "rise"] * 1e9, "fall": taus["m3", "fall"] * 1e9},
                                        rel=1e-3)


def test_gate_that_moves_one_way_twice_fails(tmp_path):
    path = tmp_path / "gates.txt"
    gate_record(path, {(arm, edge): 12e-9 for arm in ARMS for edge in ("rise", "fall")})
    table = read_wrdata(path)
    time = table.scale
    waves = {name: table.real(name) for name in table.names[1:]}
    # M1's gate rises at its first edge and rises again, by 0.1 V, at its second
    m1 = waves["v(xdut.xcore.xm1_gate)"]
    start = windows()[2][0]
    after = time > start
    m1[after] = 1.8 + 0.1 * (1 - np.exp(-(time[after] - start) / 12e-9))
    write_wrdata(path, "time", time, waves)
    with pytest.raises(MeasurementError, match="m1 gate moved the same way"):
        gate_tails(tmp_path, GATES)


def test_cut_gate_record_fails(tmp_path):
    gate_record(tmp_path / "gates.txt", {(arm, edge): 12e-9 for arm in ARMS for edge in ("rise", "fall")})
    cut(tmp_path / "gates.txt", 1.2e-6)
    with pytest.raises(MeasurementError, match="ends at 1200 ns"):
        gate_tails(tmp_path, GATES)


def tails_of(values):
    return {arm: {key: values.get((arm, *key), 10.0) for key in
                  (("gate", "on"), ("gate", "off"), ("body", "on"), ("body", "off"))} for arm in ARMS}


@pytest.mark.parametrize("first, second", [(("m2", "body", "off"), ("m3", "body", "on")),
                                           (("m3", "body", "on"), ("m2", "body", "off"))])
def test_worst_tail_in_both_orders(first, second):
    result = tail_figures(tails_of({first: 17.0, second: 24.0, ("m4", "gate", "off"): 13.0}))
    assert result["body_tail_ns"] == 24.0
    assert result["gate_tail_ns"] == 13.0
    assert result["switch_tau_ns"] == 24.0
    assert result[f"{first[0]}_{first[1]}_{first[2]}_tail_ns"] == 17.0


def test_slow_gate_sets_the_figure():
    result = tail_figures(tails_of({("m1", "gate", "on"): 16.0, ("m2", "body", "off"): 14.0}))
    assert result["switch_tau_ns"] == 16.0
    assert result["m1_gate_on_tail_ns"] == 16.0


def test_step_decks(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(FLAT_CORE)
    body = body_deck("tx", "/h.spice", netlist, ROOT)
    assert "I_m1_step 0 xdut.body_m1 PWL(0 0 5e-09 0 5.1e-09 1e-06)" in body
    assert "I_m4_step 0 xdut.body_m4 PWL(0 0 1.205e-06 0 1.2051e-06 1e-06)" in body
    assert "tran 0.1n 1.605e-06 0 5e-10" in body and "VLOGICTX logic_tx 0 {vdd}" in body
    gates = gate_deck("/h.spice", netlist, ROOT, GATES)
    assert "VLOGICTX logic_tx 0 PWL(0 {0*vdd} 4.05e-07 {0*vdd} 4.052e-07 {1*vdd} 8.05e-07 {1*vdd} 8.052e-07 {0*vdd})" in gates
    assert "VLOGICRX logic_rx 0 PWL(0 {1*vdd} 5e-09 {1*vdd} 5.2e-09 {0*vdd} 1.205e-06 {0*vdd} 1.2052e-06 {1*vdd})" in gates
    assert "wrdata gates.txt v(xdut.xcore.xm1_gate) v(xdut.xcore.xm2_gate)" in gates
