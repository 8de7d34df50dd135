import sys
from pathlib import Path

import klayout.db as db
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
import jalousie_core  # noqa: E402

ARM = """.subckt switch_arm drain source control body dnw vss nf=40
+ rg_l=1140 rb_l=1360
.ends switch_arm
"""
CORE = """.subckt jalousie_core tx ant rx
XM1 tx ant g body_m1 dnw_m1 vss switch_arm nf=80
XM2 rx ant g body_m2 dnw_m2 vss switch_arm nf=50 rb_l=1000
XM3 tx r g body_m3 dnw_m3 vss switch_arm nf=60
XM4 rx r g body_m4 dnw_m4 vss switch_arm
XRBLEED ant vss vss sky130_fd_pr__res_high_po_0p35 l=54
.ends jalousie_core
"""


def schematic(tmp_path, core=CORE):
    (tmp_path / "circuits").mkdir()
    (tmp_path / "circuits" / "switch_arm.spice").write_text(ARM)
    (tmp_path / "circuits" / "jalousie_core.spice").write_text(core)
    return tmp_path


def test_sizes_follow_the_schematic_and_its_overrides(tmp_path):
    arms, bleed = jalousie_core.schematic_sizes(schematic(tmp_path))
    assert arms["m1"] == (80, pytest.approx({"rg": 14.25, "rb": 17.0}))
    assert arms["m2"][1]["rb"] == pytest.approx(20.0)
    assert arms["m4"] == (40, pytest.approx({"rg": 28.5, "rb": 34.0}))
    assert bleed == 54.0


@pytest.mark.parametrize("garble, message", [
    (("XM3 ", "XM5 "), r"arms \['m1', 'm2', 'm4', 'm5'\]"),
    (("XRBLEED", "XRLEAK"), "no bleed resistor"),
])
def test_schematic_without_an_arm_fails(tmp_path, garble, message):
    with pytest.raises(ValueError, match=message):
        jalousie_core.schematic_sizes(schematic(tmp_path, CORE.replace(*garble)))


@pytest.mark.parametrize("length, rows, body", [(16.0, 1, 16.0), (16.5, 3, 5.5), (54.0, 5, 10.8), (96.0, 7, 13.715)])
def test_rows_are_odd_and_add_up(length, rows, body):
    assert jalousie_core.rows_for(length) == rows
    assert jalousie_core.segments(length, rows) == pytest.approx(body)
    assert rows * body == pytest.approx(length, abs=rows * 0.0025)


def test_too_short_a_row_fails():
    with pytest.raises(ValueError, match="leaves"):
        jalousie_core.segments(2.0, 3)


def count(cell, layer):
    return cell.shapes(cell.layout().layer(*layer)).size()


def test_cut_arrays_are_centred_and_counted():
    layout = db.Layout()
    drawing = jalousie_core.Drawing(layout, "cuts")
    # a stripe exactly one licon wide, as the source and drain stripes are
    assert drawing.cuts(jalousie_core.LICON, 0.07, 0.2, 0.24, 4.8, 0.17, 0.17) == 14
    assert drawing.cuts(jalousie_core.VIA2, 0.0, 0.0, 2.0, 1.0, 0.2, 0.6) == 3 * 2
    assert drawing.cuts(jalousie_core.VIA3, 0.0, 0.0, 0.1, 1.0, 0.2, 0.2) == 0
    assert count(drawing.cell, jalousie_core.LICON) == 14
    boxes = sorted(shape.box for shape in drawing.cell.shapes(layout.layer(*jalousie_core.VIA2)).each())
    assert (boxes[0].left, boxes[-1].right) == (100, 1900)


def test_grid_is_five_nanometres():
    assert jalousie_core.nm(1.2345) == 1235
    assert jalousie_core.nm(-0.0026) == -5
    assert jalousie_core.snap(0.3024) == pytest.approx(0.300)
