import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

import macro  # noqa: E402

MET1, MET2, MET3, MET4 = (68, 20), (69, 20), (70, 20), (71, 20)
VIA1, VIA2, VIA3 = (68, 44), (69, 44), (70, 44)
GATES = macro.GATES

# gate pins of the stand-in core along its top edge, and of the driver along its bottom
CORE_GATES = {"g_tx_shunt": 10.0, "g_tx_series": 40.0, "g_rx_series": 60.0, "g_rx_shunt": 90.0}
DRIVER_GATES = {"g_tx_series": 2.0, "g_tx_shunt": 4.0, "g_rx_series": 8.0, "g_rx_shunt": 10.0}

SCHEMATIC = """* stand-in macro
.subckt block tx en_tx en_rx vdd vss
.ends block
"""


def um(value):
    return int(round(value * 1000))


class Cell:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)

    def box(self, layer, x0, y0, x1, y1):
        self.cell.shapes(self.layout.layer(*layer)).insert(db.Box(um(x0), um(y0), um(x1), um(y1)))

    def label(self, layer, text, x, y):
        self.cell.shapes(self.layout.layer(layer[0], 5)).insert(db.Text(text, um(x), um(y)))

    def write(self, path):
        self.layout.write(str(path))
        return path


def stand_in_core(path, vdd=True, gate_layer=MET3, obstacle=None):
    core = Cell("core")
    core.box(macro.BOUNDARY, 0, 0, 100, 20)
    for net, x in CORE_GATES.items():
        core.box(gate_layer, x - 0.3, 16.3, x + 0.3, 20)
        core.label(gate_layer, net, x, 19.5)
    core.box(MET1, 0, 14, 100, 15)
    core.label(MET1, "vss", 0.5, 14.5)
    if vdd:
        core.box(MET1, 0, 15.5, 100, 16)
        core.label(MET1, "vdd", 0.5, 15.75)
    core.box(MET4, 20, 5, 30, 8)
    core.label(MET4, "tx", 25, 6)
    if obstacle:
        core.box(MET2, *obstacle)
    return core.write(path)


def stand_in_driver(path, low_pin=None):
    driver = Cell("driver")
    driver.box(macro.BOUNDARY, 0, 0, 12, 6)
    driver.box(MET1, 0, 0, 12, 0.6)
    driver.label(MET1, "vss", 0.5, 0.3)
    driver.box(MET1, 0, 3.6, 12, 4.2)
    driver.label(MET1, "vdd", 0.5, 3.9)
    for net, x in DRIVER_GATES.items():
        bottom = low_pin if net == "g_rx_series" and low_pin is not None else 0
        driver.box(MET2, x - 0.25, bottom, x + 0.25, 2)
        driver.label(MET2, net, x, bottom + 0.25)
    for net, x in (("en_tx", 3), ("en_rx", 9)):
        driver.box(MET2, x - 0.25, 4.5, x + 0.25, 6)
        driver.label(MET2, net, x, 5.5)
    return driver.write(path)


def nets(layout, cell):
    """Labelled nets of the flattened macro, through met1 to met4 and their vias."""
    cell.flatten(-1, True)
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    layers = [l2n.make_layer(layout.layer(*layer), str(layer)) for layer in (MET1, VIA1, MET2, VIA2, MET3, VIA3, MET4)]
    labels = [l2n.make_text_layer(layout.layer(layer[0], 5), f"{layer}_label") for layer in (MET1, MET2, MET3, MET4)]
    for layer in layers:
        l2n.connect(layer)
    for lower, upper in zip(layers, layers[1:]):
        l2n.connect(lower, upper)
    for metal, label in zip(layers[0::2], labels):
        l2n.connect(metal, label)
    l2n.extract_netlist()
    circuit = l2n.netlist().circuit_by_name(cell.name)
    return [net.name for net in circuit.each_net() if net.name]


def draw(tmp_path, **core_options):
    core = stand_in_core(tmp_path / "core.gds", **core_options)
    driver = stand_in_driver(tmp_path / "driver.gds")
    return macro.draw("block", ["tx", "en_tx", "en_rx", "vdd", "vss"], core, "core", driver, "driver")


def test_gate_lines_and_supplies_join_without_shorts(tmp_path):
    layout = draw(tmp_path)
    top = layout.cell("block")
    found = nets(layout, top)
    # each gate line is one net that holds the core's pin and the driver's
    for net in (*GATES, "vss", "vdd"):
        assert found.count(net) == 1, (net, found)
    assert not [name for name in found if "," in name], found


def test_a_broken_line_shows_as_two_nets(tmp_path):
    layout = draw(tmp_path)
    top = layout.cell("block")
    # take away the met4 tracks, which carry every gate line across
    top.shapes(layout.layer(*MET4)).clear()
    found = nets(layout, top)
    assert found.count("g_tx_series") == 2


def test_driver_sits_above_the_core_on_the_gate_pins(tmp_path):
    layout = draw(tmp_path)
    top = layout.cell("block")
    driver = [instance for instance in top.each_inst() if instance.cell.name == "driver"][0]
    offset = driver.dcplx_trans.disp
    channel = 2 * macro.CHANNEL_MARGIN + len(GATES) * macro.TRACK_PITCH
    assert offset.y == pytest.approx(20 + channel)
    # centred between the outermost gate pins, 10 and 90 um
    assert offset.x + 6 == pytest.approx(50, abs=0.005)
    outline = db.Region(top.shapes(layout.layer(*macro.BOUNDARY))).bbox().to_dtype(layout.dbu)
    assert (outline.left, outline.bottom, outline.right, outline.top) == pytest.approx((0, 0, 100, 26 + channel))


def test_ports_are_labelled_in_the_macro_itself(tmp_path):
    layout = draw(tmp_path)
    top = layout.cell("block")
    texts = {}
    for layer in (MET1, MET2, MET4):
        for shape in top.shapes(layout.layer(layer[0], 5)).each():
            texts[shape.text_string] = layer
    assert texts == {"tx": MET4, "en_tx": MET2, "en_rx": MET2, "vdd": MET1, "vss": MET1}


def test_core_without_vdd_leaves_the_driver_rail_as_the_port(tmp_path):
    layout = draw(tmp_path, vdd=False)
    top = layout.cell("block")
    found = nets(layout, top)
    assert found.count("vdd") == 1 and found.count("vss") == 1


@pytest.mark.parametrize("options, message", [
    ({"gate_layer": MET2}, "pin g_tx_series is not on met3"),
    ({"obstacle": (42, 14, 44.5, 18)}, "drop at x .* meets met2 of core"),
])
def test_drawing_that_cannot_be_joined_fails(tmp_path, options, message):
    with pytest.raises(macro.MacroError, match=message):
        draw(tmp_path, **options)


def test_driver_pin_above_its_edge_fails(tmp_path):
    core = stand_in_core(tmp_path / "core.gds")
    driver = stand_in_driver(tmp_path / "driver.gds", low_pin=1.0)
    with pytest.raises(macro.MacroError, match="pin g_rx_series does not reach its bottom edge"):
        macro.draw("block", ["tx", "vdd", "vss"], core, "core", driver, "driver")


def test_port_without_a_label_fails(tmp_path, capsys):
    core = stand_in_core(tmp_path / "core.gds")
    driver = stand_in_driver(tmp_path / "driver.gds")
    (tmp_path / "block.spice").write_text(SCHEMATIC.replace("tx en_tx", "tx rx en_tx"))
    status = macro.main(["--cell", "block", "--schematic", str(tmp_path / "block.spice"),
                         "--core", str(core), "core", "--driver", str(driver), "driver",
                         "--gds", str(tmp_path / "block.gds")])
    assert status == 2
    assert "port rx is labelled in neither core nor driver" in capsys.readouterr().err
    assert not (tmp_path / "block.gds").exists()
