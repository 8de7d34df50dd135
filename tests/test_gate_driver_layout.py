import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
import gate_driver  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
PORTS = ["en_tx", "en_rx", "g_tx_series", "g_tx_shunt", "g_rx_series", "g_rx_shunt", "vdd", "vss"]
OUTPUTS = PORTS[2:6]


def project(tmp_path, driver=None, wrapper=None):
    (tmp_path / "circuits").mkdir(exist_ok=True)
    for name, text in (("gate_driver.spice", driver), ("gate_driver_hp.spice", wrapper)):
        (tmp_path / "circuits" / name).write_text(text or (ROOT / "circuits" / name).read_text())
    return tmp_path


def stages(schematic):
    return [(stage.net_in, stage.net_out, stage.fingers) for stage in schematic.stages]


# sizes and nets from the schematic

def test_both_cells_take_their_stages_from_the_driver():
    base = gate_driver.schematic_stages(ROOT)
    assert base.name == "gate_driver" and base.ports == PORTS
    assert stages(base) == [("en_tx", "tx_b", 1), ("tx_b", "g_tx_series", 1), ("g_tx_series", "g_tx_shunt", 1),
                            ("en_rx", "rx_b", 1), ("rx_b", "g_rx_series", 1), ("g_rx_series", "g_rx_shunt", 1)]
    assert {(stage.wp, stage.wn, stage.length) for stage in base.stages} == {(1.3, 0.65, 0.15)}

    hp = gate_driver.schematic_stages(ROOT, "gate_driver_hp")
    assert hp.name == "gate_driver_hp" and hp.ports == PORTS
    assert [fingers for _, _, fingers in stages(hp)] == [1, 8, 8, 1, 8, 8]


def test_wrapper_sets_each_multiplier_on_its_own(tmp_path):
    wrapper = (ROOT / "circuits/gate_driver_hp.spice").read_text().replace("series=8 shunt=8", "series=3 shunt=5")
    hp = gate_driver.schematic_stages(project(tmp_path, wrapper=wrapper), "gate_driver_hp")
    assert [fingers for _, _, fingers in stages(hp)] == [1, 3, 5, 1, 3, 5]


def test_planted_polarity_fault_moves_the_shunt_gate(tmp_path):
    root = project(tmp_path)
    patch = ROOT / "tests/faults/tx_shunt_gate_polarity.patch"
    subprocess.run(["patch", "-s", "-p1", "-i", str(patch)], cwd=root, check=True)
    patched = gate_driver.schematic_stages(root)
    assert stages(patched)[2] == ("tx_b", "g_tx_shunt", 1)

    # the track of tx_b now reaches the TX shunt stage
    before = gate_driver.draw(gate_driver.schematic_stages(ROOT))[0]
    after = gate_driver.draw(patched)[0]
    for layer in (gate_driver.MET3, gate_driver.VIA2):
        assert not (region(before.top_cell(), layer) ^ region(after.top_cell(), layer)).is_empty()


@pytest.mark.parametrize("garble, message", [
    (("XNT1 tx_b en_tx vss vss", "XNT1 tx_b en_tx vdd vss"), "XNT1 has source vdd and body vss, not both on vss"),
    (("XPR2 g_rx_series rx_b", "XPR2 g_rx_series en_rx"), "XPR2 on gate en_rx and drain g_rx_series are not one pfet and one nfet"),
    (("m={shunt}\nXNT3", "m=2\nXNT3"), "XPT3 and XNT3 differ in l or m"),
    (("m={series}\n", "m={stack}\n"), "gate_driver has no parameter stack"),
    (("sky130_fd_pr__nfet_01v8 l=0.15 w=0.65 ad=0.189 as=0.189 pd=1.88 ps=1.88\n", "nfet l=0.15 w=0.65\n"),
     "is no pfet_01v8 or nfet_01v8"),
    (("XNR1 rx_b en_rx", "XNR1 rx_c en_rx"), "XPR1 on gate en_rx and drain rx_b are not one pfet and one nfet"),
])
def test_garbled_driver_fails(tmp_path, garble, message):
    text = (ROOT / "circuits/gate_driver.spice").read_text()
    assert garble[0] in text
    with pytest.raises(ValueError, match=message):
        gate_driver.schematic_stages(project(tmp_path, driver=text.replace(*garble, 1)))


@pytest.mark.parametrize("garble, message", [
    (("series=8", "depth=8"), "sets depth, which gate_driver does not take"),
    (("g_rx_shunt vdd vss gate_driver", "g_rx_shunt vdd vdd gate_driver"), "not its own ports"),
    (("gate_driver series", "gate_buffer series"), "must place one gate_driver"),
])
def test_garbled_wrapper(tmp_path, garble, message):
    text = (ROOT / "circuits/gate_driver_hp.spice").read_text()
    assert garble[0] in text
    with pytest.raises(ValueError, match=message):
        gate_driver.schematic_stages(project(tmp_path, wrapper=text.replace(*garble)), "gate_driver_hp")


def test_garbled_driver_fails_the_script(tmp_path, capsys):
    text = (ROOT / "circuits/gate_driver.spice").read_text().replace("XPT1 tx_b en_tx vdd", "XPT1 tx_b en_tx vss")
    status = gate_driver.main(["--gds", str(tmp_path / "driver.gds")], project(tmp_path, driver=text))
    assert status == 2
    assert "XPT1 has source vss" in capsys.readouterr().err
    assert not (tmp_path / "driver.gds").exists()


# whole drawings

def region(cell, layer):
    return db.Region(cell.begin_shapes_rec(cell.layout().layer(*layer)))


def texts(cell):
    found = {}
    for layer, purpose in gate_driver.LABEL.items():
        for shape in cell.shapes(cell.layout().layer(*purpose)).each(db.Shapes.STexts):
            found.setdefault(shape.text.string, []).append((layer, shape.text.x / 1000, shape.text.y / 1000))
    return found


@pytest.mark.parametrize("cell", ["gate_driver", "gate_driver_hp"])
def test_every_port_is_labelled_and_the_outputs_leave_at_the_bottom(cell):
    layout, pins, (width, height) = gate_driver.draw(gate_driver.schematic_stages(ROOT, cell))
    top = layout.cell(cell)
    assert [found.name for found in layout.top_cells()] == [cell]
    labels = texts(top)
    assert sorted(labels) == sorted(PORTS) and all(len(found) == 1 for found in labels.values())
    assert region(top, gate_driver.BOUNDARY).bbox() == db.Box(0, 0, round(width * 1000), round(height * 1000))

    # each output on met2, at least 0.5 um wide, down to the bottom edge
    met2 = region(top, gate_driver.MET2).merged()
    for port in OUTPUTS:
        layer, x, y = labels[port][0]
        assert layer == gate_driver.MET2 and y < 0.5
        shape = next(polygon for polygon in met2.each() if polygon.bbox().contains(db.Point(round(x * 1000),
                                                                                            round(y * 1000))))
        assert shape.bbox().bottom == 0 and shape.bbox().width() >= 500
    for port in ("vdd", "vss"):
        assert labels[port][0][0] == gate_driver.MET1


def test_drawing_is_on_the_five_nanometre_grid():
    layout, _, _ = gate_driver.draw(gate_driver.schematic_stages(ROOT, "gate_driver_hp"))
    top = layout.top_cell()
    for index in layout.layer_indexes():
        for shape in top.shapes(index).each():
            box = shape.bbox()
            assert all(value % 5 == 0 for value in (box.left, box.bottom, box.right, box.top))


def test_script_writes_the_cell(tmp_path, capsys):
    root = project(tmp_path)
    shutil.copytree(ROOT / "circuits", tmp_path / "circuits", dirs_exist_ok=True)
    assert gate_driver.main(["--cell", "gate_driver_hp", "--gds", str(tmp_path / "hp.gds")], root) == 0
    layout = db.Layout()
    layout.read(str(tmp_path / "hp.gds"))
    assert layout.top_cell().name == "gate_driver_hp"
    assert "g_tx_series: met2 at" in capsys.readouterr().out
