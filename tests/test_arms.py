import math
from pathlib import Path

import numpy as np
import pytest

from jalousie_meas import MeasurementError, read_wrdata, write_wrdata
from jalousie_meas import arms
from jalousie_meas.arms import (EDGES, FREQ, NODES, ShortWindow, body_deck, body_tails, deck, figures, gate_deck,
                                gate_tails, junction_capacitance, junction_deck, junction_diodes, measure,
                                on_states, parse, step_stop, tail, tail_figures, widening, windows)

ROOT = Path(__file__).resolve().parents[1]

OMEGA = 2 * math.pi * FREQ

# A stacked switch: M2 of two members, every other arm one device
NAMES = ("m1", "m2a", "m2b", "m3", "m4")
ON = {"tx": {"m1": True, "m2a": False, "m2b": False, "m3": False, "m4": True},
      "rx": {"m1": False, "m2a": True, "m2b": True, "m3": True, "m4": False}}


def samples(factor=150.0, special=None):
    """Every node at factor, with R = 10 kohm; special maps (mode, device, node) to another factor."""
    special = special or {}
    result = {}
    for mode in ("tx", "rx"):
        result[mode] = {}
        for name in NAMES:
            for node in NODES:
                value = special.get((mode, name, node), factor)
                result[mode][name, node] = (1e4, value / 1e4)
    return result


def test_known_factor_and_time_constant():
    result = figures(samples(150.0), ON)
    assert result["resistor_factor"] == pytest.approx(150.0)
    assert result["body_rc_ns"] == pytest.approx(150.0 / OMEGA * 1e9)
    assert result["body_rc_ns"] == pytest.approx(9.784, abs=1e-3)


@pytest.mark.parametrize("mode, name", [("tx", "m1"), ("tx", "m4"), ("rx", "m2a"), ("rx", "m2b"), ("rx", "m3")])
def test_gate_on_is_the_device_that_is_on(mode, name):
    result = figures(samples(150.0, {(mode, name, "gate"): 60.0}), ON)
    assert result["gate_factor_on"] == pytest.approx(60.0)
    assert result["gate_factor_off"] == pytest.approx(150.0)
    assert result["resistor_factor"] == pytest.approx(60.0)


@pytest.mark.parametrize("mode, name", [("rx", "m1"), ("rx", "m4"), ("tx", "m2b"), ("tx", "m3")])
def test_gate_off_is_only_printed(mode, name):
    result = figures(samples(150.0, {(mode, name, "gate"): 60.0}), ON)
    assert result["gate_factor_off"] == pytest.approx(60.0)
    assert result["resistor_factor"] == pytest.approx(150.0)
    assert result["gate_rc_ns"] == pytest.approx(150.0 / OMEGA * 1e9)


def test_on_follows_the_gate_not_the_name():
    # m2b's gate reads on in TX mode, as with a driver of the wrong polarity
    on = {mode: dict(states) for mode, states in ON.items()}
    on["tx"]["m2b"] = True
    result = figures(samples(150.0, {("tx", "m2b", "gate"): 60.0}), on)
    assert result["gate_factor_on"] == pytest.approx(60.0)
    assert result["resistor_factor"] == pytest.approx(60.0)


@pytest.mark.parametrize("low, high", [(("tx", "m2b"), ("rx", "m3")), (("rx", "m3"), ("tx", "m2b"))])
def test_body_takes_the_worst_of_both_states(low, high):
    special = {(*low, "body"): 99.0, (*high, "body"): 300.0}
    result = figures(samples(150.0, special), ON)
    assert result["body_factor"] == pytest.approx(99.0)
    assert result["resistor_factor"] == pytest.approx(99.0)
    assert result["body_rc_ns"] == pytest.approx(300.0 / OMEGA * 1e9)


def test_m1_capacitance_in_tx_mode_only():
    special = {("tx", "m1", "body"): 100.0, ("rx", "m1", "body"): 300.0}
    result = figures(samples(150.0, special), ON)
    # susceptance is factor / 10 kohm, so C = factor / (w 10 kohm)
    assert result["m1_body_cap_ff"] == pytest.approx(100.0 / (OMEGA * 1e4) * 1e15)
    assert result["m1_body_cap_ff"] == pytest.approx(652.3, abs=0.1)


def test_both_modes_needed():
    with pytest.raises(MeasurementError, match="both modes"):
        figures({"tx": samples()["tx"]}, ON)


def test_every_gate_on_fails():
    on = {mode: {name: True for name in NAMES} for mode in ON}
    with pytest.raises(MeasurementError, match="no gate is off in either mode"):
        figures(samples(), on)


def log_text(skip=None, value="1.5e+04"):
    lines = []
    for name in NAMES:
        for node in NODES:
            if (name, node) != skip:
                lines += [f"i_{name}_{node}#input_impedance = {value}", f"y_{name}_{node} = 1.0e-02"]
    return "\n".join(lines) + "\n"


def test_parse_reads_every_node():
    found = parse(log_text(), NAMES)
    assert len(found) == 10
    assert found["m2b", "body"] == (1.5e4, 1e-2)


@pytest.mark.parametrize("text, message", [
    (log_text(skip=("m2a", "body")), "0 resistances and 0 susceptances for m2a body"),
    (log_text() + "y_m4_gate = 2e-2\n", "1 resistances and 2 susceptances for m4 gate"),
    (log_text(value="nan"), "must both be positive"),
    (log_text(value="-3e3"), "must both be positive"),
    (log_text(value="1.5e+0x"), "is not a number"),
    ("", "0 resistances"),
])
def test_parse_refuses_bad_logs(text, message):
    with pytest.raises(MeasurementError, match=message):
        parse(text, NAMES)


def state_log(levels, supply="1.800000e+00", notes=""):
    lines = [notes, "Circuit: * jalousie gate levels, tx mode", f"supply = {supply}"]
    lines += [f"level_{name} = {value}" for name, value in levels.items()]
    return "\n".join(lines) + "\n"


# just either side of half the supply, every device unlike its neighbour
LEVELS = {"m1": "9.1e-01", "m2a": "8.9e-01", "m2b": "1.8e+00", "m3": "0", "m4": "1.79e+00"}


def test_on_states_from_half_the_supply():
    assert on_states(state_log(LEVELS), NAMES) == {"m1": True, "m2a": False, "m2b": True, "m3": False, "m4": True}
    # at a supply of 1.98 V the same 0.91 V is off
    assert on_states(state_log(LEVELS, supply="1.98"), NAMES)["m1"] is False


@pytest.mark.parametrize("log, message", [
    (state_log({name: value for name, value in LEVELS.items() if name != "m2b"}), "0 values of the gate of m2b"),
    (state_log(LEVELS) + "level_m3 = 0\n", "2 values of the gate of m3"),
    (state_log(dict(LEVELS, m4="1.8V")), "'1.8V' is not a number"),
    (state_log(dict(LEVELS, m4="nan")), "'nan' is not a number"),
    (state_log(LEVELS, supply="0"), "supply is 0 V"),
    (state_log(LEVELS, notes="Warning: source stepping failed\nNote: Transient op started"), "did not converge"),
])
def test_on_states_refuse_bad_logs(log, message):
    with pytest.raises(MeasurementError, match=message):
        on_states(log, NAMES)


# A stand-in switch of plain resistors and capacitors, with the node names of
# the real one. Its nfet_01v8 is a stand-in too, an open channel, so the
# benches find the devices where they find the real ones.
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
.include wells.spice
.subckt jalousie tx ant rx en_tx en_rx vdd vss
BTXSHUNT tx_shunt vss V = v(vdd) - v(en_tx)
BRXSHUNT rx_shunt vss V = v(vdd) - v(en_rx)
XCORE tx_pin ant_pin rx_pin tx_return_pin rx_return_pin en_tx tx_shunt en_rx rx_shunt
+ body_m1 dnw_m1 body_m2 dnw_m2 body_m3 dnw_m3 body_m4 dnw_m4 vdd vss jalousie_core
XWIRING tx tx_pin ant ant_pin rx rx_pin tx_return_pin rx_return_pin vss core_wiring
XWELLS body_m1 dnw_m1 body_m2 dnw_m2 body_m3 dnw_m3 body_m4 dnw_m4 vss wells
.ends jalousie
"""
CORE_PORTS = "tx ant rx tx_return rx_return g1 g3 g2 g4 body_m1 dnw_m1 body_m2 dnw_m2 body_m3 dnw_m3 body_m4 dnw_m4 vdd vss"
STAND_IN_ARM = """.subckt switch_arm drain source control body dnw vdd vss r=10k
XF drain gate source body sky130_fd_pr__nfet_01v8 w=5 l=0.15
RON drain source 5
RG control gate {r}
CG gate vss 1p
RB body vss {r}
CB body vss 1p
RW dnw vdd {r}
CW dnw vss 2p
.ends switch_arm
.subckt sky130_fd_pr__nfet_01v8 d g s b w=1 l=1
ROFF d s 1g
.ends sky130_fd_pr__nfet_01v8
"""
SCHEMATIC_CORE = f"""
.subckt jalousie_core {CORE_PORTS}
XM1 tx ant g1 body_m1 dnw_m1 vdd vss switch_arm r=10k
XM2 rx ant g2 body_m2 dnw_m2 vdd vss switch_arm r=20k
XM3 tx tx_return g3 body_m3 dnw_m3 vdd vss switch_arm r=20k
XM4 rx rx_return g4 body_m4 dnw_m4 vdd vss switch_arm r=20k
.ends jalousie_core
""" + STAND_IN_ARM
# The same stand-in written flat, as Magic writes an extraction
FLAT_CORE = f"""
.subckt jalousie_core {CORE_PORTS}
XF1 ant xm1_gate tx body_m1 sky130_fd_pr__nfet_01v8 w=5 l=0.15
R0 tx ant 5
R1 g1 xm1_gate 10k
C0 xm1_gate vss 1p
R2 body_m1 vss 10k
C1 body_m1 vss 1p
R3 dnw_m1 vdd 10k
C2 dnw_m1 vss 2p
""" + "".join(f"""XF{index} {drain} xm{index}_gate {source} body_m{index} sky130_fd_pr__nfet_01v8 w=5 l=0.15
R{index}0 {drain} {source} 5
R{index}1 {gate} xm{index}_gate 20k
C{index}0 xm{index}_gate vss 1p
R{index}2 body_m{index} vss 20k
C{index}1 body_m{index} vss 1p
R{index}3 dnw_m{index} vdd 20k
C{index}2 dnw_m{index} vss 2p
""" for index, drain, source, gate in ((2, "rx", "ant", "g2"), (3, "tx", "tx_return", "g3"), (4, "rx", "rx_return", "g4"))) + """.ends jalousie_core
.subckt sky130_fd_pr__nfet_01v8 d g s b w=1 l=1
ROFF d s 1g
.ends sky130_fd_pr__nfet_01v8
"""
# Junctions with a known capacitance at their bias: the p-well one flat at 0.1 fF, the
# deep n-well one 2 fF at zero bias with vj 1 V and m 0.5, so 2 / sqrt(2.8) fF at 1.8 V.
# They are small enough to leave the stand-in's time constants within 0.02 %.
WELLS = """.subckt wells body_m1 dnw_m1 body_m2 dnw_m2 body_m3 dnw_m3 body_m4 dnw_m4 vss
DPW1 body_m1 dnw_m1 flat area=1
DDN1 vss dnw_m1 graded area=1
DPW2 body_m2 dnw_m2 flat area=3
DDN2 vss dnw_m2 graded area=3
.ends wells
.model flat d cjo=0.1f m=0
.model graded d cjo=2f vj=1 m=0.5
"""
BUFFER = """.subckt sky130_fd_sc_hd__buf_2 A VGND VNB VPB VPWR X
RBUF A X 100
.ends sky130_fd_sc_hd__buf_2
"""

# The stacked stand-in: M2 in two members of 20 kohm, joined at m2_1, whose
# deep n-wells float inside the core as in jalousie_hp
STACKED_PORTS = ("tx ant rx tx_return rx_return g1 g3 g2 g4 body_m1 dnw_m1 body_m2a dnw_m2a body_m2b dnw_m2b "
                 "body_m3 dnw_m3 body_m4 dnw_m4 vdd vss")
STACKED_CORE = f"""
.subckt stacked_core {STACKED_PORTS}
XM1 tx ant g1 body_m1 dnw_m1 vdd vss switch_arm r=10k
XM2A ant m2_1 g2 body_m2a dnw_m2a vdd vss switch_arm r=20k
XM2B m2_1 rx g2 body_m2b dnw_m2b vdd vss switch_arm r=20k
XM3 tx tx_return g3 body_m3 dnw_m3 vdd vss switch_arm r=20k
XM4 rx rx_return g4 body_m4 dnw_m4 vdd vss switch_arm r=20k
.ends stacked_core
.subckt stacked_wells body_m1 dnw_m1 body_m2a dnw_m2a body_m2b dnw_m2b vss
DPW1 body_m1 dnw_m1 flat area=1
DDN1 vss dnw_m1 graded area=1
DPW2 body_m2a dnw_m2a flat area=3
DDN2 vss dnw_m2a graded area=3
.ends stacked_wells
.model flat d cjo=0.1f m=0
.model graded d cjo=2f vj=1 m=0.5
""" + STAND_IN_ARM
STACKED_TOP = """.include stacked_core.spice
.include core_wiring.spice
.include tanks.spice
.subckt stacked tx ant rx en_tx en_rx vdd vss
BTXSHUNT tx_shunt vss V = v(vdd) - v(en_tx)
BRXSHUNT rx_shunt vss V = v(vdd) - v(en_rx)
XCORE tx_pin ant_pin rx_pin tx_return_pin rx_return_pin en_tx tx_shunt en_rx rx_shunt
+ body_m1 dnw_m1 body_m2a dnw_m2a body_m2b dnw_m2b body_m3 dnw_m3 body_m4 vdd vdd vss stacked_core
XWIRING tx tx_pin ant ant_pin rx rx_pin tx_return_pin rx_return_pin vss core_wiring
XWELLS body_m1 dnw_m1 body_m2a dnw_m2a body_m2b dnw_m2b vss stacked_wells
XTANKS tx rx vss tanks
.ends stacked
"""
# Tanks of 1 H, far from resonance at any edge of the benches
STAND_IN_TANKS = """.subckt tanks tx rx vss
L1 tx vss 1
L2 rx vss 1
.ends tanks
"""


def stand_in(tmp_path, core):
    root = tmp_path / "root"
    (root / "circuits").mkdir(parents=True)
    (root / "circuits" / "core_wiring.spice").write_text(STAND_IN_WIRING)
    (root / "circuits" / "tanks.spice").write_text(STAND_IN_TANKS)
    (root / "circuits" / "jalousie.spice").write_text(STAND_IN_TOP)
    (root / "circuits" / "stacked.spice").write_text(STACKED_TOP)
    (root / "circuits" / "wells.spice").write_text(WELLS)
    for name in ("jalousie_core", "stacked_core"):
        (root / "circuits" / f"{name}.spice").write_text(f"* not read: the core is the netlist's\n.subckt {name}\n.ends\n")
    (tmp_path / "header.spice").write_text(".param vdd=1.8\n")
    (tmp_path / "cells.spice").write_text(core + (WELLS if "jalousie_core" in core else "") + BUFFER)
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
    assert result["m1_pw2dn_cap_ff"] == pytest.approx(0.1, rel=1e-6)
    assert result["m1_ps2dn_cap_ff"] == pytest.approx(2.0 / math.sqrt(2.8), rel=1e-6)


def test_stacked_stand_in_through_ngspice(tmp_path):
    run, root = stand_in(tmp_path, STACKED_CORE)

    result = measure(run, tmp_path / "header.spice", tmp_path / "cells.spice", root, top="stacked")

    # Both members are read in both states, and their gate lines share the
    # 100 ohm buffer, so the two 20 kohm and 1 pF gates settle together with
    # (20 kohm + 2 x 100 ohm) 1 pF.
    for name in ("m2a", "m2b"):
        assert result[f"{name}_body_on_tail_ns"] == pytest.approx(20.0, rel=1e-3)
        assert result[f"{name}_body_off_tail_ns"] == pytest.approx(20.0, rel=1e-3)
        assert result[f"{name}_gate_on_tail_ns"] == pytest.approx(20.2, rel=1e-3)
        assert result[f"{name}_gate_off_tail_ns"] == pytest.approx(20.2, rel=1e-3)
    assert result["switch_tau_ns"] == pytest.approx(20.2, rel=1e-3)
    assert result["resistor_factor"] == pytest.approx(OMEGA * 10e3 * 1e-12, rel=1e-3)
    assert result["m1_pw2dn_cap_ff"] == pytest.approx(0.1, rel=1e-6)
    assert "m2_body_on_tail_ns" not in result
    deck_text = (run / "body_tx.sp").read_text()
    assert "I_m2b_step 0 xdut.body_m2b PWL(" in deck_text and "XTANKS tx rx vss tanks" in deck_text
    assert ".subckt tanks tx rx vss" in deck_text and ".subckt stacked_core" not in deck_text


def test_junction_diodes_of_one_device():
    diodes, ports = junction_diodes(WELLS, "wells")
    assert diodes == {"pw2dn": "dpw1", "ps2dn": "ddn1"}
    assert ports[0] == "body_m1" and ports[-1] == "vss" and len(ports) == 9
    assert junction_diodes(WELLS, "wells", "m2")[0]["pw2dn"] == "dpw2"


@pytest.mark.parametrize("text, message", [
    ("", "no .subckt wells"),
    (WELLS.replace("DDN1 vss dnw_m1", "DDN1 dnw_m1 vss"), "0 diodes from vss to dnw_m1"),
    (WELLS.replace("DPW2 body_m2 dnw_m2", "DPW2 body_m1 dnw_m1"), "2 diodes from body_m1 to dnw_m1"),
])
def test_junction_diodes_refuse_a_wrong_wells_cell(text, message):
    with pytest.raises(MeasurementError, match=message):
        junction_diodes(text, "wells")


def test_junction_deck_biases_bodies_low_and_wells_high():
    diodes, ports = junction_diodes(WELLS, "wells")
    text = junction_deck("h.spice", "n.spice", "wells", diodes, ports)
    assert "XWELLS 0 vdd 0 vdd 0 vdd 0 vdd 0 wells" in text
    assert "print @d.xwells.dpw1[cd] @d.xwells.ddn1[cd]" in text
    with pytest.raises(MeasurementError, match="port sub"):
        junction_deck("h.spice", "n.spice", "wells", diodes, ports[:-1] + ["sub"])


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
    (SCHEMATIC_CORE.replace("XF drain gate source body sky130_fd_pr__nfet_01v8", "RF drain source"),
     "jalousie_core in the netlist holds no nfet_01v8"),
    (FLAT_CORE.replace("body_m2 sky130_fd_pr__nfet_01v8", "bulk_m2 sky130_fd_pr__nfet_01v8"),
     "body net bulk_m2 of gate xm2_gate is not named body_NAME"),
])
def test_netlist_without_the_core_fails(tmp_path, core, message):
    (tmp_path / "circuits").mkdir()
    (tmp_path / "circuits" / "jalousie.spice").write_text(STAND_IN_TOP)
    (tmp_path / "cells.spice").write_text(core + BUFFER)
    with pytest.raises(MeasurementError, match=message):
        deck("tx", "header.spice", tmp_path / "cells.spice", tmp_path)


@pytest.mark.parametrize("core, probe", [(SCHEMATIC_CORE, "xdut.xcore.xm3.gate"), (FLAT_CORE, "xdut.xcore.xm3_gate")])
def test_deck_probes_every_node(tmp_path, core, probe):
    (tmp_path / "circuits").mkdir()
    (tmp_path / "circuits" / "core_wiring.spice").write_text(".include other.spice\n" + STAND_IN_WIRING)
    (tmp_path / "circuits" / "jalousie.spice").write_text(STAND_IN_TOP)
    for name in ("jalousie_core.spice", "wells.spice"):
        (tmp_path / "circuits" / name).write_text(".subckt " + name.split(".")[0] + "\n.ends\n")
    (tmp_path / "cells.spice").write_text(core + WELLS)
    text = deck("rx", "/h.spice", tmp_path / "cells.spice", tmp_path)
    assert text.count(" dc 0 ac 0") == 8
    assert f"tf v({probe}) i_m3_gate" in text
    assert "tf v(xdut.body_m3) i_m3_body" in text
    assert "VLOGICRX logic_rx 0 {vdd}" in text and "VLOGICTX logic_tx 0 0" in text
    assert "XDUT tx ant rx en_tx en_rx vdd 0 jalousie" in text
    # the wiring is inlined, the cells come from the netlist
    assert ".subckt core_wiring" in text
    assert "other.spice" not in text and ".subckt jalousie_core" not in text and ".subckt wells" not in text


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


def step_deck(record, count, spacing=arms.STEP_SPACING):
    """A stand-in for the deck that wrote a step record, beside it, with the step decks' stop time."""
    record.with_suffix(".sp").write_text(f"* stand-in step deck\n.control\n"
                                         f"tran 0.1n {step_stop(count, spacing):.9g} 0 0.5n\n.endc\n.end\n")


BODIES = {name: f"xdut.body_{name}" for name in NAMES}


def body_record(path, taus, spacing=arms.STEP_SPACING):
    """A body step record of one mode: each body steps in its own window with its own pole."""
    step_deck(path, len(taus), spacing)
    time = np.arange(0, step_stop(len(taus), spacing) + 0.25e-9, 0.5e-9)
    vectors = {}
    for name, (start, _) in zip(taus, windows(len(taus), spacing)):
        after = np.clip(time - start, 0, None)
        vectors[f"v({BODIES[name]})"] = 0.02 * (1 - np.exp(-after / taus[name]))
    write_wrdata(path, "time", time, vectors)


def test_body_tails_in_each_window(tmp_path):
    taus = {"m1": 17e-9, "m2a": 21e-9, "m2b": 23e-9, "m3": 15e-9, "m4": 19e-9}
    body_record(tmp_path / "body_tx.txt", taus)
    found = body_tails(tmp_path, "tx", BODIES)
    assert found == pytest.approx({name: tau * 1e9 for name, tau in taus.items()}, rel=1e-3)


def test_slow_body_needs_a_longer_window(tmp_path):
    # 60 ns settles to 1e-3 after 415 ns, past a 400 ns window
    taus = {"m1": 17e-9, "m2a": 60e-9, "m2b": 23e-9, "m3": 15e-9, "m4": 19e-9}
    body_record(tmp_path / "body_tx.txt", taus)
    with pytest.raises(ShortWindow, match="m2a body, tx mode: the window ends 34.5 ns after the tail"):
        body_tails(tmp_path, "tx", BODIES)
    body_record(tmp_path / "body_tx.txt", taus, spacing=2 * arms.STEP_SPACING)
    found = body_tails(tmp_path, "tx", BODIES, spacing=2 * arms.STEP_SPACING)
    assert found["m2a"] == pytest.approx(60.0, rel=1e-3)
    assert found["m1"] == pytest.approx(17.0, rel=1e-3)


def test_widening_doubles_the_window_until_the_tail_fits():
    tried = []

    def run(spacing):
        tried.append(spacing)
        if spacing < 1.5e-6:
            raise ShortWindow("too short")
        return spacing

    assert widening(run) == pytest.approx(1.6e-6)
    assert tried == pytest.approx([0.4e-6, 0.8e-6, 1.6e-6])


def test_widening_stops_at_its_limit_and_passes_other_errors():
    tried = []

    def never(spacing):
        tried.append(spacing)
        raise ShortWindow(f"still short at {spacing:g}")

    with pytest.raises(ShortWindow, match="still short at 3.2e-06"):
        widening(never)
    assert tried == pytest.approx([0.4e-6, 0.8e-6, 1.6e-6, 3.2e-6])

    def broken(spacing):
        tried.append(spacing)
        raise MeasurementError("no step")

    tried.clear()
    with pytest.raises(MeasurementError, match="no step"):
        widening(broken)
    assert tried == pytest.approx([0.4e-6])


def cut(path, stop):
    """Keep the header and every whole line up to stop, as a run that ended early leaves it."""
    lines = path.read_text().splitlines(keepends=True)
    kept = [line for line in lines[1:] if float(line.split()[0]) <= stop]
    path.write_text(lines[0] + "".join(kept))


@pytest.mark.parametrize("stop", [1.0e-6, 1.6e-6, 2.0e-6])
def test_cut_body_record_fails(tmp_path, stop):
    body_record(tmp_path / "body_rx.txt", {name: 17e-9 for name in NAMES})
    cut(tmp_path / "body_rx.txt", stop)
    with pytest.raises(MeasurementError, match=r"not at the stop time of \S*body_rx.sp \(2005 ns\)"):
        body_tails(tmp_path, "rx", BODIES)


GATES = {"m1": "xdut.xcore.xm1_gate", "m2a": "xdut.xcore.xm2a_gate", "m2b": "xdut.xcore.xm2b_gate",
         "m3": "xdut.xcore.xm3_gate", "m4": "xdut.xcore.xm4_gate"}
# the enable whose edges each gate follows, and whether it follows it or its inverse
FOLLOWS = {"m1": ("tx", True), "m3": ("tx", False), "m2a": ("rx", True), "m2b": ("rx", True), "m4": ("rx", False)}


def gate_record(path, taus, swap=None):
    """Gates through EDGES from RX mode, each with its own pole for rise and fall, and the supply."""
    step_deck(path, len(EDGES))
    time = np.arange(0, step_stop(len(EDGES)) + 0.25e-9, 0.5e-9)
    level = {"m1": 0.0, "m3": 1.8, "m2a": 1.8, "m2b": 1.8, "m4": 0.0}
    if swap:
        level[swap] = 1.8 - level[swap]
    waves = {name: np.full_like(time, level[name]) for name in NAMES}
    for (enable, new), (start, _) in zip(EDGES, windows(len(EDGES))):
        for name, (follows, same) in FOLLOWS.items():
            if follows != enable:
                continue
            target = 1.8 * (new if same else 1 - new)
            if name == swap:
                target = 1.8 - target
            edge = "rise" if target > level[name] else "fall"
            after = time > start
            waves[name][after] = target + (level[name] - target) * np.exp(-(time[after] - start) / taus[name, edge])
            level[name] = target
    write_wrdata(path, "time", time, {"v(vdd)": np.full_like(time, 1.8),
                                      **{f"v({GATES[name]})": waves[name] for name in NAMES}})


TAUS = {(name, edge): (10 + index + (3 if edge == "fall" else 0)) * 1e-9
        for index, name in enumerate(NAMES) for edge in ("rise", "fall")}


def test_gate_tails_by_edge(tmp_path):
    gate_record(tmp_path / "gates.txt", TAUS)
    found = gate_tails(tmp_path, GATES)
    for (name, edge), tau in TAUS.items():
        assert found[name][edge] == pytest.approx(tau * 1e9, rel=1e-3)


def test_gate_of_the_wrong_polarity_is_named_by_its_move(tmp_path):
    gate_record(tmp_path / "gates.txt", TAUS, swap="m3")
    found = gate_tails(tmp_path, GATES)
    assert found["m3"] == pytest.approx({"rise": TAUS["m3", "rise"] * 1e9, "fall": TAUS["m3", "fall"] * 1e9},
                                        rel=1e-3)


def rewrite_gate(path, name, change):
    table = read_wrdata(path)
    waves = {column: table.real(column) for column in table.names[1:]}
    change(table.scale, waves[f"v({GATES[name]})"])
    write_wrdata(path, "time", table.scale, waves)


def test_gate_that_moves_one_way_twice_fails(tmp_path):
    path = tmp_path / "gates.txt"
    gate_record(path, {key: 12e-9 for key in TAUS})

    # M1's gate rises at its first edge and rises again, by 1.8 V, at its second
    def again(time, values):
        start = windows(len(EDGES))[2][0]
        after = time > start
        values[after] = 1.8 + 1.8 * (1 - np.exp(-(time[after] - start) / 12e-9))

    rewrite_gate(path, "m1", again)
    with pytest.raises(MeasurementError, match="m1 gate moved past half the supply with rise at 2, fall at 0"):
        gate_tails(tmp_path, GATES)


def test_gate_that_falls_short_of_half_the_supply_fails(tmp_path):
    path = tmp_path / "gates.txt"
    gate_record(path, {key: 12e-9 for key in TAUS})

    # M2B's gate falls at its first edge and rises back only 0.1 V at its second
    def short(time, values):
        start = windows(len(EDGES))[3][0]
        after = time > start
        values[after] = 0.1 * (1 - np.exp(-(time[after] - start) / 12e-9))

    rewrite_gate(path, "m2b", short)
    with pytest.raises(MeasurementError, match="m2b gate moved past half the supply with rise at 0, fall at 1"):
        gate_tails(tmp_path, GATES)


def test_gate_record_without_the_supply_fails(tmp_path):
    path = tmp_path / "gates.txt"
    gate_record(path, TAUS)
    table = read_wrdata(path)
    write_wrdata(path, "time", table.scale, {column: table.real(column) for column in table.names[2:]})
    with pytest.raises(MeasurementError, match="no column 'vdd'"):
        gate_tails(tmp_path, GATES)


def test_cut_gate_record_fails(tmp_path):
    gate_record(tmp_path / "gates.txt", {key: 12e-9 for key in TAUS})
    cut(tmp_path / "gates.txt", 1.2e-6)
    with pytest.raises(MeasurementError, match="ends at 1200 ns"):
        gate_tails(tmp_path, GATES)


def tails_of(values):
    return {name: {key: values.get((name, *key), 10.0) for key in
                   (("gate", "on"), ("gate", "off"), ("body", "on"), ("body", "off"))} for name in NAMES}


@pytest.mark.parametrize("first, second", [(("m2b", "body", "off"), ("m3", "body", "on")),
                                           (("m3", "body", "on"), ("m2b", "body", "off"))])
def test_worst_tail_in_both_orders(first, second):
    result = tail_figures(tails_of({first: 17.0, second: 24.0, ("m4", "gate", "off"): 13.0}))
    assert result["body_tail_ns"] == 24.0
    assert result["gate_tail_ns"] == 13.0
    assert result["switch_tau_ns"] == 24.0
    assert result[f"{first[0]}_{first[1]}_{first[2]}_tail_ns"] == 17.0


def test_slow_gate_sets_the_figure():
    result = tail_figures(tails_of({("m2a", "gate", "on"): 16.0, ("m2b", "body", "off"): 14.0}))
    assert result["switch_tau_ns"] == 16.0
    assert result["m2a_gate_on_tail_ns"] == 16.0
    assert len(result) == 4 * len(NAMES) + 3


def test_step_decks(tmp_path):
    _, root = stand_in(tmp_path, FLAT_CORE)
    netlist = tmp_path / "cells.spice"
    body = body_deck("tx", "/h.spice", netlist, root)
    assert "I_m1_step 0 xdut.body_m1 PWL(0 0 5e-09 0 5.1e-09 1e-06)" in body
    assert "I_m4_step 0 xdut.body_m4 PWL(0 0 1.205e-06 0 1.2051e-06 1e-06)" in body
    assert "tran 0.1n 1.605e-06 0 5e-10" in body and "VLOGICTX logic_tx 0 {vdd}" in body
    wide = body_deck("tx", "/h.spice", netlist, root, spacing=0.8e-6)
    assert "I_m4_step 0 xdut.body_m4 PWL(0 0 2.405e-06 0 2.4051e-06 1e-06)" in wide
    assert "tran 0.1n 3.205e-06 0 5e-10" in wide
    gates = gate_deck("/h.spice", netlist, root)
    assert "VLOGICTX logic_tx 0 PWL(0 {0*vdd} 4.05e-07 {0*vdd} 4.052e-07 {1*vdd} 8.05e-07 {1*vdd} 8.052e-07 {0*vdd})" in gates
    assert "VLOGICRX logic_rx 0 PWL(0 {1*vdd} 5e-09 {1*vdd} 5.2e-09 {0*vdd} 1.205e-06 {0*vdd} 1.2052e-06 {1*vdd})" in gates
    assert "wrdata gates.txt v(vdd) v(xdut.xcore.xm1_gate) v(xdut.xcore.xm2_gate)" in gates
