import re
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

import lef  # noqa: E402

SCHEMATIC = """* test block
.subckt block a en vdd vss
R1 a vss 1k
.ends block
"""


def um(value):
    return int(round(value * 1000))


def draw(path, labels=None, boundary=True, extra=None):
    """A block with its outline at (-2, -3) to (20, 10), four labelled ports and one unlabelled wire."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("block")

    def box(layer, x0, y0, x1, y1):
        top.shapes(layout.layer(*layer)).insert(db.Box(um(x0), um(y0), um(x1), um(y1)))

    if boundary:
        box(lef.BOUNDARY, -2, -3, 20, 10)
    box((68, 20), 0, 0, 1, 4)        # a, met1
    box((69, 20), 5, 0, 6, 2)        # en, met2
    box((69, 20), 5, 2, 9, 3)        # en, met2, an L with the piece above
    box((68, 20), 10, 8, 19, 9)      # vdd, met1
    box((68, 20), 10, -2, 19, -1)    # vss, met1
    box((68, 20), 3, 0, 4, 6)        # inner wire, met1
    box((67, 20), 12, 2, 14, 3)      # inner wire, li1
    for layer, x0, y0, x1, y1 in extra or []:
        box(layer, x0, y0, x1, y1)
    for text, layer, x, y in labels if labels is not None else [
            ("a", (68, 5), 0.5, 2), ("en", (69, 5), 5.5, 1), ("vdd", (68, 5), 15, 8.5), ("vss", (68, 5), 15, -1.5),
            ("inner", (68, 5), 3.5, 3)]:
        top.shapes(layout.layer(*layer)).insert(db.Text(text, um(x), um(y)))
    layout.write(str(path))
    return path


def write(tmp_path, gds=None, inputs="en", schematic=SCHEMATIC):
    (tmp_path / "block.spice").write_text(schematic)
    gds = gds or draw(tmp_path / "block.gds")
    out = tmp_path / "block.lef"
    status = lef.main([str(gds), str(out), "--schematic", str(tmp_path / "block.spice"), "--inputs", inputs])
    return status, out


def covered(text):
    """The area that the RECT statements of a LEF text cover, as a merged region."""
    region = db.Region()
    for x0, y0, x1, y1 in re.findall(r"RECT (\S+) (\S+) (\S+) (\S+) ;", text):
        region.insert(db.Box(um(float(x0)), um(float(y0)), um(float(x1)), um(float(y1))))
    return region.merged()


def section(text, start, end):
    return text[text.index(start):text.index(end, text.index(start))]


def test_outline_pins_and_obstruction(tmp_path):
    status, out = write(tmp_path)
    assert status == 0
    text = out.read_text()
    assert "MACRO block" in text and "CLASS BLOCK ;" in text
    # shapes keep the cell's coordinates, and ORIGIN moves the outline's corner to the placement point
    assert "ORIGIN 2.000 3.000 ;" in text
    assert "SIZE 22.000 BY 13.000 ;" in text

    pin_a = section(text, "PIN a", "END a")
    assert "LAYER met1 ;" in pin_a and "RECT 0.000 0.000 1.000 4.000 ;" in pin_a
    assert "DIRECTION INOUT ;" in pin_a and "USE ANALOG ;" in pin_a
    pin_en = section(text, "PIN en", "END en")
    assert "LAYER met2 ;" in pin_en and "DIRECTION INPUT ;" in pin_en and "USE SIGNAL ;" in pin_en
    assert (covered(pin_en) ^ covered("RECT 5.000 0.000 6.000 2.000 ; RECT 5.000 2.000 9.000 3.000 ;")).is_empty()
    assert "USE POWER ;" in section(text, "PIN vdd", "END vdd")
    assert "USE GROUND ;" in section(text, "PIN vss", "END vss")

    # the unlabelled wires are obstruction, and no pin shape is
    obstruction = section(text, "  OBS", "  END\n")
    assert "LAYER li1 ;" in obstruction and "RECT 12.000 2.000 14.000 3.000 ;" in obstruction
    assert "RECT 3.000 0.000 4.000 6.000 ;" in obstruction
    assert "0.000 0.000 1.000 4.000" not in obstruction
    assert "met2" not in obstruction
    # a label of an inner net is no pin
    assert "PIN inner" not in text


def test_pin_ports_follow_the_schematic_order(tmp_path):
    _, out = write(tmp_path)
    assert re.findall(r"(?m)^  PIN (\S+)", out.read_text()) == ["a", "en", "vdd", "vss"]


def test_pin_takes_the_whole_connected_shape(tmp_path):
    gds = draw(tmp_path / "block.gds", extra=[((68, 20), 0, 4, 2, 5)])
    _, out = write(tmp_path, gds)
    pin_a = section(out.read_text(), "PIN a", "END a")
    assert "RECT 0.000 4.000 2.000 5.000 ;" in pin_a


@pytest.mark.parametrize("labels, message", [
    ([("a", (68, 5), 0.5, 2), ("en", (69, 5), 5.5, 1), ("vdd", (68, 5), 15, 8.5)], "ports vss have no label"),
    ([("a", (68, 5), 0.5, 2), ("en", (69, 5), 5.5, 1), ("vdd", (68, 5), 15, 8.5), ("vss", (68, 5), 15, 5)],
     "label vss on met1 lies on no met1 shape"),
    ([("a", (68, 5), 0.5, 2), ("en", (69, 5), 5.5, 1), ("vdd", (68, 5), 15, 8.5), ("vss", (68, 5), 15, -1.5),
      ("a", (69, 5), 5.5, 1)], "port a is labelled on met1 and on met2"),
])
def test_bad_labels_fail(tmp_path, capsys, labels, message):
    status, out = write(tmp_path, draw(tmp_path / "block.gds", labels=labels))
    assert status == 1
    assert message in capsys.readouterr().err
    assert not out.exists()


def test_missing_outline_fails(tmp_path, capsys):
    status, _ = write(tmp_path, draw(tmp_path / "block.gds", boundary=False))
    assert status == 1
    assert "has no outline" in capsys.readouterr().err


def test_unknown_input_and_missing_subckt_fail(tmp_path, capsys):
    status, _ = write(tmp_path, inputs="en,clk")
    assert status == 1
    assert "inputs clk are no ports of block" in capsys.readouterr().err
    status, _ = write(tmp_path, schematic=SCHEMATIC.replace("block", "other"))
    assert status == 1
    assert "no .subckt block" in capsys.readouterr().err


def test_subckt_ports_join_continuations():
    text = ".subckt core tx ant\n+ vdd vss w=2\n.ends core\n"
    assert lef.subckt_ports(text, "core") == ["tx", "ant", "vdd", "vss"]
