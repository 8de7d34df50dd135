from pathlib import Path

import pytest

from jalousie_meas import MeasurementError
from jalousie_meas.variant import Device, Variant, chains, devices, top_file
from signals import CORE_PORTS, FLAT_CORE

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
STACKED = (CASES / "stacked_switch.spice").read_text()


# Devices from the netlist

def test_devices_grouped_by_gate_and_body():
    found = devices(STACKED, "jalousie_core")
    assert found == [
        Device("m1a", drain="tx", gate="xm1a_gate", source="mid", body="body_m1a", well="dnw_m1a"),
        Device("m1b", drain="ant", gate="xm1b_gate", source="mid", body="body_m1b", well="dnw_m1b"),
        Device("m2", drain="ant", gate="xm2.gate", source="rx", body="body_m2", well="dnw_m2"),
        Device("m3", drain="tx", gate="xm3_gate", source="tx_return", body="body_m3", well="dnw_m3"),
    ]


def test_devices_of_the_extraction_form():
    found = {device.name: device for device in devices(FLAT_CORE, "jalousie_core")}
    assert [found[name].drain + " " + found[name].source for name in ("m1", "m2", "m3", "m4")] == [
        "tx ant", "ant rx", "tx tx_return", "rx rx_return"]


@pytest.mark.parametrize("change, message", [
    (("X3 ant xm1b_gate mid", "X3 ant xm1b_gate tx"), "gate xm1b_gate and body body_m1b join 3 channel nets"),
    (("mid body_m1a", "mid bulk_m1a"), "body net bulk_m1a of gate xm1a_gate is not named body_NAME"),
    (("body_m3 sky130_fd_pr__nfet", "body_m5 sky130_fd_pr__nfet"), "no deep n-well dnw_m5 for body body_m5"),
    (("X8 tx xm3_gate tx_return body_m3", "X8 tx xm9_gate tx_return body_m3"),
     "body body_m3 belongs to gates"),
    (("X7 tx_return xm3_gate tx", "X7 tx xm3_gate tx"), "drain and source both on tx"),
    (("XF1 drain gate source body", "XF1 drain gate source"), "gives nfet_01v8 3 nodes"),
    ((".subckt jalousie_core", ".subckt other_core"), "no .subckt jalousie_core"),
    ((".ends arm", ""), ".subckt arm has no .ends"),
])
def test_bad_netlists_fail(change, message):
    assert change[0] in STACKED
    with pytest.raises(MeasurementError, match=message):
        devices(STACKED.replace(change[0], change[1]), "jalousie_core")


def test_core_without_devices_fails():
    with pytest.raises(MeasurementError, match="holds no nfet_01v8"):
        devices(f".subckt jalousie_core {CORE_PORTS}\nR1 tx ant 1\n.ends\n", "jalousie_core")


# Stacks

def test_chains_from_pin_to_pin():
    found = chains(devices(STACKED, "jalousie_core"))
    assert [(ends, [device.name for device in chain]) for ends, chain in found] == [
        (("tx", "ant"), ["m1a", "m1b"]), (("tx", "tx_return"), ["m3"]), (("ant", "rx"), ["m2"])]


def test_chains_of_the_stacked_variant():
    variant = Variant(top_file(ROOT, "jalousie_hp"), (ROOT / "circuits/jalousie_hp_core.spice").read_text()
                      + (ROOT / "circuits/switch_arm.spice").read_text())
    found = {ends: [device.name for device in chain] for ends, chain in variant.chains()}
    assert found == {("tx", "ant"): ["m1"], ("tx", "tx_return"): ["m3a", "m3b", "m3c", "m3d"],
                     ("ant", "rx"): ["m2a", "m2b", "m2c", "m2d"], ("rx", "rx_return"): ["m4"]}


def test_inner_net_of_three_devices_fails():
    found = devices(STACKED, "jalousie_core")
    extra = Device("m9", drain="mid", gate="g9", source="rx", body="body_m9", well="dnw_m9")
    with pytest.raises(MeasurementError, match="inner net mid joins 3 devices, not two"):
        chains([*found, extra])


def test_devices_in_a_loop_reach_no_pin():
    loop = [Device("a", "n1", "g", "n2", "body_a", "dnw_a"), Device("b", "n2", "g", "n1", "body_b", "dnw_b")]
    with pytest.raises(MeasurementError, match="devices a, b reach no pin"):
        chains(loop)


# The top level around the core

DUT_NETS = "tx ant rx en_tx en_rx vdd 0"


def case_variant(tmp_path, top_text=STACKED, netlist=STACKED):
    path = tmp_path / "jalousie.spice"
    path.write_text(top_text)
    return Variant(path, netlist)


def test_bench_nodes_of_ports_and_inner_nets(tmp_path):
    variant = case_variant(tmp_path)
    nodes = variant.bench_nodes([net for device in variant.devices
                                 for net in (device.drain, device.gate, device.source, device.body, device.well)]
                                + ["vss", "vdd"])
    assert nodes["tx"] == "xdut.tx_pin"
    assert nodes["tx_return"] == "xdut.tx_return_pin"
    assert nodes["body_m1b"] == "xdut.body_m1b"
    assert nodes["xm1a_gate"] == "xdut.xcore.xm1a_gate"
    assert nodes["mid"] == "xdut.xcore.mid"
    assert nodes["xm2.gate"] == "xdut.xcore.xm2.gate"
    # rx, vdd and vss are ports of the top level too, so the bench's own nets
    assert nodes["rx"] == "rx" and nodes["vdd"] == "vdd"
    assert nodes["vss"] == "0"
    assert variant.dut() == f"XDUT {DUT_NETS} jalousie"


def test_bench_nodes_of_the_real_top_levels():
    nets = ["tx", "ant", "rx_return", "xm1_gate", "body_m4", "dnw_m2", "vss"]
    variant = Variant(top_file(ROOT), FLAT_CORE)
    # jalousie ties every deep n-well pin of the core to VDD
    assert variant.bench_nodes(nets) == {
        "tx": "xdut.tx_pin", "ant": "xdut.ant_pin", "rx_return": "xdut.rx_return_pin",
        "xm1_gate": "xdut.xmacro.xcore.xm1_gate", "body_m4": "xdut.body_m4", "dnw_m2": "vdd", "vss": "0"}

    # jalousie_hp floats the stack members' deep n-wells and ties M4's
    hp = Variant(top_file(ROOT, "jalousie_hp"), (ROOT / "circuits/jalousie_hp_core.spice").read_text()
                 + (ROOT / "circuits/switch_arm.spice").read_text())
    assert hp.bench_nodes(["dnw_m2c", "dnw_m4", "m3_2", "xm3b.gate", "body_m3b"]) == {
        "dnw_m2c": "xdut.dnw_m2c", "dnw_m4": "vdd", "m3_2": "xdut.xmacro.xcore.m3_2",
        "xm3b.gate": "xdut.xmacro.xcore.xm3b.gate", "body_m3b": "xdut.body_m3b"}
    assert hp.dut() == f"XDUT {DUT_NETS} jalousie_hp"
    assert [device.name for device in hp.devices] == ["m1", "m2a", "m2b", "m2c", "m2d",
                                                      "m3a", "m3b", "m3c", "m3d", "m4"]


@pytest.mark.parametrize("change, message", [
    ("XCORE ", ".subckt jalousie has 0 lines XCORE, not one"),
    ("vdd vss jalousie_core", "joins 16 nets to the 17 ports"),
    (".subckt jalousie tx ant rx en_tx en_rx vdd vss", ".subckt jalousie has ports tx ant rx en_tx vdd vss"),
])
def test_bad_top_level_fails(tmp_path, change, message):
    edits = {"XCORE ": "XOTHER ", "vdd vss jalousie_core": "vss jalousie_core",
             ".subckt jalousie tx ant rx en_tx en_rx vdd vss": ".subckt jalousie tx ant rx en_tx vdd vss"}
    assert change in STACKED
    with pytest.raises(MeasurementError, match=message):
        case_variant(tmp_path, STACKED.replace(change, edits[change])).devices


def test_top_level_whose_core_is_not_in_the_netlist_fails(tmp_path):
    variant = case_variant(tmp_path, netlist=FLAT_CORE.replace("jalousie_core", "other_core"))
    # a deck of the whole switch needs no core of its own
    assert variant.dut() == f"XDUT {DUT_NETS} jalousie"
    with pytest.raises(MeasurementError, match="the netlist has no .subckt jalousie_core"):
        variant.bench_nodes(["tx"])


# jalousie_hp's driver as signoff gives it, a cell of its own without parameters
HP_DRIVER = """.subckt gate_driver_hp en_tx en_rx g_tx_series g_tx_shunt g_rx_series g_rx_shunt vdd vss
X0 g_tx_series tx_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15
.ends gate_driver_hp
"""


def test_circuit_lines_inline_what_the_netlist_does_not_hold():
    netlist = ((ROOT / "circuits/jalousie_hp_core.spice").read_text() + (ROOT / "circuits/switch_arm.spice").read_text()
               + (ROOT / "circuits/wells_hp.spice").read_text() + HP_DRIVER)
    text = "\n".join(Variant(top_file(ROOT, "jalousie_hp"), netlist).circuit_lines())
    assert ".subckt core_wiring_hp " in text and ".subckt tanks " in text and ".subckt jalousie_hp " in text
    for cell in ("jalousie_hp_core", "wells_hp", "gate_driver_hp"):
        assert f".subckt {cell} " not in text
    assert ".include" not in text.lower()


def test_wells_cell_is_the_one_of_diodes():
    netlist = ((ROOT / "circuits/jalousie_hp_core.spice").read_text() + (ROOT / "circuits/switch_arm.spice").read_text()
               + (ROOT / "circuits/wells_hp.spice").read_text() + HP_DRIVER)
    label, nodes, cell = Variant(top_file(ROOT, "jalousie_hp"), netlist).wells()
    assert (label, cell, nodes[:2], nodes[-3:]) == ("xwells", "wells_hp", ["body_m1", "dnw_m1"],
                                                    ["body_m4", "vdd", "vss"])
    with pytest.raises(MeasurementError, match="places 0 cells of well diodes"):
        Variant(top_file(ROOT, "jalousie_hp"), netlist.replace("DPW", "RPW").replace("DDN", "RDN")).wells()
