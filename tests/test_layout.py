import re
import sys
from pathlib import Path

import klayout.db as db
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
import jalousie_core  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
ARM = """.subckt switch_arm drain source control body dnw vss nf=40
+ rg_l=1140 rb_l=1360
.ends switch_arm
"""
CORE = """.subckt jalousie_core tx ant rx tx_return rx_return g_tx_series g_tx_shunt g_rx_series g_rx_shunt
+ body_m1 dnw_m1 body_m2 dnw_m2 body_m3 dnw_m3 body_m4 dnw_m4 vss
XM1 tx ant g_tx_series body_m1 dnw_m1 vss switch_arm nf=80
XM2 rx ant g_rx_series body_m2 dnw_m2 vss switch_arm nf=50 rb_l=1000
XM3 tx tx_return g_tx_shunt body_m3 dnw_m3 vss switch_arm nf=60
XM4 rx rx_return g_rx_shunt body_m4 dnw_m4 vss switch_arm
XRBLEED ant vss vss sky130_fd_pr__res_high_po_0p35 l=54
.ends jalousie_core
"""
# M2 and M3 as stacks of two, each member with Rw and Rds, a MIM across M2A and M3A and one from each of
# their bodies to their drains
STACKED = """.subckt jalousie_hp_core tx ant rx tx_return rx_return g_tx_series g_tx_shunt g_rx_series g_rx_shunt
+ body_m1 dnw_m1 body_m2a dnw_m2a body_m2b dnw_m2b body_m3a dnw_m3a body_m3b dnw_m3b body_m4 dnw_m4 vdd vss
XM1 tx ant g_tx_series body_m1 dnw_m1 vss switch_arm nf=40
XRW1 dnw_m1 vdd vss sky130_fd_pr__res_high_po_0p35 l=25
XM2A ant m2_1 g_rx_series body_m2a dnw_m2a vss switch_arm nf=60 rb_l=701
XM2B m2_1 rx g_rx_series body_m2b dnw_m2b vss switch_arm nf=60
XM3A tx m3_1 g_tx_shunt body_m3a dnw_m3a vss switch_arm nf=60
XM3B m3_1 tx_return g_tx_shunt body_m3b dnw_m3b vss switch_arm nf=60
XRW2A dnw_m2a vdd vss sky130_fd_pr__res_high_po_0p35 l=20
XRW2B dnw_m2b vdd vss sky130_fd_pr__res_high_po_0p35 l=20
XRW3A dnw_m3a vdd vss sky130_fd_pr__res_high_po_0p35 l=17
XRW3B dnw_m3b vdd vss sky130_fd_pr__res_high_po_0p35 l=17
XRDS2A ant m2_1 vss sky130_fd_pr__res_high_po_0p35 l=3
XRDS2B m2_1 rx vss sky130_fd_pr__res_high_po_0p35 l=3
XRDS3A tx m3_1 vss sky130_fd_pr__res_high_po_0p35 l=3
XRDS3B m3_1 tx_return vss sky130_fd_pr__res_high_po_0p35 l=3
XC2A ant m2_1 sky130_fd_pr__cap_mim_m3_1 w=12 l=9
XC3A tx m3_1 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XCB2A body_m2a ant sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCB3A body_m3a tx sky130_fd_pr__cap_mim_m3_1 w=9 l=9
XM4 rx rx_return g_rx_shunt body_m4 dnw_m4 vss switch_arm nf=60
XRBLEED ant vss vss sky130_fd_pr__res_high_po_0p35 l=54
.ends jalousie_hp_core
"""


def schematic(tmp_path, core=CORE, name="jalousie_core"):
    (tmp_path / "circuits").mkdir(exist_ok=True)
    (tmp_path / "circuits" / "switch_arm.spice").write_text(ARM)
    (tmp_path / "circuits" / f"{name}.spice").write_text(core)
    return tmp_path


def stacked(tmp_path, core=STACKED):
    return jalousie_core.schematic_sizes(schematic(tmp_path, core, "jalousie_hp_core"), "jalousie_hp_core")


# sizes from the schematic

def test_sizes_follow_the_schematic_and_its_overrides(tmp_path):
    found = jalousie_core.schematic_sizes(schematic(tmp_path))
    members = {member.name: member for member in found.members}
    assert (members["m1"].nf, members["m1"].lengths) == (80, pytest.approx({"rg": 14.25, "rb": 17.0}))
    assert members["m2"].lengths["rb"] == pytest.approx(20.0)
    assert (members["m4"].nf, members["m4"].lengths) == (40, pytest.approx({"rg": 28.5, "rb": 34.0}))
    assert found.bleed == 54.0 and found.variant == "jalousie"
    assert [len(stack) for stack in found.arms.values()] == [1, 1, 1, 1]


def test_stack_members_take_their_rw_rds_and_capacitor(tmp_path):
    found = stacked(tmp_path)
    assert [member.name for member in found.arms["m2"]] == ["m2a", "m2b"]
    members = {member.name: member for member in found.members}
    assert members["m2a"].lengths == pytest.approx({"rg": 19.0, "rb": 701 / 60, "rw": 20.0, "rds": 3.0})
    assert members["m2b"].lengths["rb"] == pytest.approx(1360 / 60)
    assert members["m1"].lengths == pytest.approx({"rg": 28.5, "rb": 34.0, "rw": 25.0})
    assert members["m4"].lengths.keys() == {"rg", "rb"}
    assert members["m2a"].mim == (12.0, 9.0, "ant", "m2_1")
    assert members["m3a"].mim == (8.0, 8.0, "tx", "m3_1")
    assert members["m2b"].mim is None
    assert members["m2a"].body_mim == (10.0, 10.0, "body_m2a", "ant")
    assert members["m3a"].body_mim == (9.0, 9.0, "body_m3a", "tx")
    assert members["m2b"].body_mim is None and members["m1"].body_mim is None
    assert found.variant == "jalousie_hp" and found.ports[-2:] == ["vdd", "vss"]


@pytest.mark.parametrize("garble, message", [
    (("XM3 ", "XM5 "), r"arms \['m1', 'm2', 'm4', 'm5'\]"),
    (("XRBLEED", "XRLEAK"), "no bleed resistor"),
    (("jalousie_core tx", "jalousie_kernel tx"), "no .subckt jalousie_core"),
])
def test_schematic_without_an_arm_fails(tmp_path, garble, message):
    with pytest.raises(ValueError, match=message):
        jalousie_core.schematic_sizes(schematic(tmp_path, CORE.replace(*garble)))


@pytest.mark.parametrize("garble, message", [
    (("XRDS2B m2_1 rx", "XRDS2B m3_1 rx"), "resistor xrds2b between m3_1 and rx belongs to no one member"),
    (("XRW3B dnw_m3b", "XRW3B dnw_m3a"), "resistor xrw3b between dnw_m3a and vdd belongs to no one member"),
    (("XC3A tx m3_1", "XC3A tx rx"), "capacitor xc3a between tx and rx lies across no one member"),
    (("XC3A tx m3_1", "XC3A vdd vss"), "capacitor xc3a between vdd and vss lies across no one member"),
    (("XCB2A body_m2a ant", "XCB2A body_m2a rx"), "capacitor xcb2a between body_m2a and rx joins no member's body"),
    (("XCB2A body_m2a ant", "XCB2A ant body_m2a"), "capacitor xcb2a between ant and body_m2a joins no member's body"),
    (("XCB3A body_m3a tx", "XCB3A body_m5 tx"), "capacitor xcb3a between body_m5 and tx joins no member's body"),
    (("XCB3A body_m3a tx", "XCB3A body_m2a ant"), "capacitor xcb3a between body_m2a and ant joins no member's body"),
    (("XM2B m2_1 rx", "XM2B m2_2 rx"), "m2b does not follow m2a"),
    (("XM3B m3_1 tx_return g_tx_shunt", "XM3B m3_1 tx_return g_rx_shunt"), "members of m3 have more than one gate"),
    (("XM2A ", "XM2 "), r"arms \['m1', 'm2', 'm2b'"),
])
def test_garbled_stack_fails(tmp_path, garble, message):
    assert garble[0] in STACKED
    with pytest.raises(ValueError, match=message):
        stacked(tmp_path, STACKED.replace(*garble))


def test_garbled_stack_fails_the_script(tmp_path, capsys):
    schematic(tmp_path, STACKED.replace("XC3A tx m3_1", "XC3A tx rx"), "jalousie_hp_core")
    status = jalousie_core.main(["--core", "jalousie_hp_core", "--gds", str(tmp_path / "core.gds"),
                                 "--wiring", str(tmp_path / "wiring.spice"), "--wells", str(tmp_path / "wells.spice")],
                                tmp_path)
    assert status == 2
    assert "lies across no one member" in capsys.readouterr().err
    assert not (tmp_path / "core.gds").exists()


# the row of members

def test_row_alternates_with_tx_on_top(tmp_path):
    members = jalousie_core.row(stacked(tmp_path))
    assert [placed.name for placed in members] == ["m3b", "m3a", "m1", "m2a", "m2b", "m4"]
    assert [(placed.node["top"], placed.node["bottom"]) for placed in members] == [
        ("tx_return", "m3_1"), ("tx", "m3_1"), ("tx", "ant"), ("m2_1", "ant"), ("m2_1", "rx"), ("rx_return", "rx")]
    # every bank on the side of the node joined at the bottom
    assert [placed.mirrored for placed in members] == [False, True, False, True, False, True]


def test_row_of_jalousie_keeps_its_placement():
    members = jalousie_core.row(jalousie_core.schematic_sizes(ROOT))
    assert [(placed.name, placed.node["top"], placed.mirrored) for placed in members] == [
        ("m3", "tx", True), ("m1", "tx", False), ("m2", "rx", True), ("m4", "rx", False)]


# whole drawings

def texts(cell):
    found = {}
    for layer, purpose in jalousie_core.LABEL.items():
        for shape in cell.shapes(cell.layout().layer(*purpose)).each(db.Shapes.STexts):
            found.setdefault(shape.text.string, set()).add(layer)
    return found


def region(cell, layer):
    return db.Region(cell.begin_shapes_rec(cell.layout().layer(*layer)))


@pytest.mark.parametrize("core", ["jalousie_core", "jalousie_hp_core"])
def test_both_cores_label_every_port_on_metal(core):
    found = jalousie_core.schematic_sizes(ROOT, core)
    layout, members, arms, _, _ = jalousie_core.draw(found)
    top = layout.cell(core)
    assert [cell.name for cell in layout.top_cells()] == [core]
    labels = texts(top)
    assert set(found.ports) <= labels.keys()
    for member in found.members:
        assert {f"x{member.name}/gate", f"body_{member.name}", f"dnw_{member.name}"} <= labels.keys()
    assert len(arms) == len(members) == len(found.members)


def test_stack_is_drawn_with_its_inner_nodes_and_capacitors(tmp_path):
    found = stacked(tmp_path)
    layout, members, arms, columns, _ = jalousie_core.draw(found)
    top = layout.cell("jalousie_hp_core")
    labels = texts(top)
    assert labels["m2_1"] == {jalousie_core.MET3} and labels["m3_1"] == {jalousie_core.MET3}
    assert labels["vdd"] == {jalousie_core.MET1}
    assert labels["g_rx_series"] == {jalousie_core.MET3}

    # one capm of the schematic's w by l each, inside the met3 of its bottom-plate node
    capm = sorted((shape.bbox().width() / 1000, shape.bbox().height() / 1000)
                  for shape in region(top, jalousie_core.CAPM).each())
    assert capm == [(8.0, 8.0), (9.0, 9.0), (10.0, 10.0), (12.0, 9.0)]
    assert (region(top, jalousie_core.CAPM) - region(top, jalousie_core.MET3).sized(-140)).is_empty()
    assert (region(top, jalousie_core.CAPM) - region(top, jalousie_core.MET4)).is_empty()

    # M2A's capacitor across it sits above, beyond the plate of m2_1, and its body capacitor below, beyond
    # ant. M2B has neither.
    ends = {name: columns[name].ends for name in ("m2a", "m2b")}
    assert ends["m2a"]["top"] > jalousie_core.Y_TOP_BUS[1] and ends["m2a"]["bottom"] < jalousie_core.Y_BOTTOM_BUS[0]
    assert ends["m2b"] == {"top": jalousie_core.Y_TOP_BUS[1], "bottom": jalousie_core.Y_BOTTOM_BUS[0]}
    assert columns["m2a"].highest == {"top": jalousie_core.MET3, "bottom": jalousie_core.MET3}
    assert columns["m2b"].highest == {"top": jalousie_core.MET4, "bottom": jalousie_core.MET4}

    # each member's bank carries its Rw and Rds rows, and M4's only Rg and Rb
    assert arms["m2a"].rows == {"rg": 3, "rb": 1, "rw": 3, "rds": 1}
    assert arms["m4"].rows == {"rg": 3, "rb": 3}


def connectivity(layout, top):
    """Nets of the drawn li1 to met4, named by their labels. A via3 over a capm lands on the capm, not on met3."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    stack = [jalousie_core.LI1, jalousie_core.MCON, jalousie_core.MET1, jalousie_core.VIA1, jalousie_core.MET2,
             jalousie_core.VIA2, jalousie_core.MET3]
    layers = {key: l2n.make_layer(layout.layer(*key), f"{key[0]}_{key[1]}")
              for key in stack + [jalousie_core.VIA3, jalousie_core.MET4, jalousie_core.CAPM]}
    landed = layers[jalousie_core.VIA3] - layers[jalousie_core.CAPM]
    l2n.register(landed, "via3_on_met3")
    for layer in layers.values():
        l2n.connect(layer)
    for lower, upper in zip(stack, stack[1:]):
        l2n.connect(layers[lower], layers[upper])
    l2n.connect(layers[jalousie_core.MET3], landed)
    l2n.connect(landed, layers[jalousie_core.VIA3])
    l2n.connect(layers[jalousie_core.VIA3], layers[jalousie_core.MET4])
    for metal, purpose in jalousie_core.LABEL.items():
        l2n.connect(layers[metal], l2n.make_text_layer(layout.layer(*purpose), f"{metal[0]}_labels"))
    l2n.extract_netlist()
    return l2n, layers


@pytest.mark.parametrize("drawn", ["test", "jalousie_hp_core"])
def test_every_capacitor_joins_its_nodes_and_a_body_only_its_drain(tmp_path, drawn):
    found = stacked(tmp_path) if drawn == "test" else jalousie_core.schematic_sizes(ROOT, drawn)
    layout, _, _, _, _ = jalousie_core.draw(found)
    top = layout.cell("jalousie_hp_core")
    l2n, layers = connectivity(layout, top)
    circuit = l2n.netlist().circuit_by_name("jalousie_hp_core")
    capms = {(round(box.width(), 3), round(box.height(), 3)): box.center()
             for box in (shape.bbox().to_dtype(layout.dbu) for shape in region(top, jalousie_core.CAPM).each())}

    def net(layer, point):
        probed = l2n.probe_net(layers[layer], point)
        return probed.expanded_name() if probed else None

    drawn_capacitors = 0
    for member in found.members:
        for capacitor in filter(None, (member.mim, member.body_mim)):
            width, length, upper, lower = capacitor
            centre = capms[(width, length)]
            assert (net(jalousie_core.MET4, centre), net(jalousie_core.MET3, centre)) == (upper, lower)
            drawn_capacitors += 1
        if member.body_mim:
            # the body's metal lies over no part of the member's other node
            body = l2n.shapes_of_net(circuit.net_by_name(f"body_{member.name}"), layers[jalousie_core.MET4], True)
            source = next(node for node in member.nets if node != member.body_mim[3])
            plates = l2n.shapes_of_net(circuit.net_by_name(source), layers[jalousie_core.MET3], True)
            assert (body & plates).is_empty()
    assert drawn_capacitors == len(capms) == (4 if drawn == "test" else 12)


# series arms: drain and source metal kept apart

def stripes(cell, layer, width):
    """Boxes of one layer in an arm's cell that run along a finger, left to right."""
    boxes = [shape.box for shape in cell.shapes(cell.layout().layer(*layer)).each()
             if shape.box.width() == round(width * 1000) and shape.box.height() > 2000]
    return sorted(boxes, key=lambda box: box.left)


@pytest.mark.parametrize("core", ["jalousie_core", "jalousie_hp_core"])
def test_series_arms_keep_drain_and_source_metal_apart(core):
    found = jalousie_core.schematic_sizes(ROOT, core)
    layout, members, arms, columns, _ = jalousie_core.draw(found)
    top = layout.cell(core)
    l2n, layers = connectivity(layout, top)
    circuit = l2n.netlist().circuit_by_name(core)
    gap = jalousie_core.SERIES_SPLIT[1] - jalousie_core.SERIES_SPLIT[0]
    overlap = jalousie_core.FINGER_W - 0.3 - 2 * jalousie_core.STRIPE_CUT
    series = [placed for placed in members if placed.member.arm in jalousie_core.SERIES]
    assert len(series) == (2 if core == "jalousie_core" else 5)

    for placed in members:
        arm, column = arms[placed.name], columns[placed.name]
        metal1 = stripes(arm.drawing.cell, jalousie_core.MET1, 0.26)
        li1 = stripes(arm.drawing.cell, jalousie_core.LI1, arm.li1)
        assert len(metal1) == len(li1) == placed.member.nf + 1
        facing = [min(left.top, right.top) - max(left.bottom, right.bottom) for left, right in zip(metal1, metal1[1:])]
        if placed not in series:
            # shunt arms keep their full stripes, so the tanks stay tuned
            assert set(facing) == {4700} and arm.li1 == jalousie_core.LI1_STRIPE
            continue
        assert max(facing) <= round(overlap * 1000)
        assert min(right.left - left.right for left, right in zip(li1, li1[1:])) >= 290

        # the plates of the two nodes, over the arm, keep the split apart on every metal
        window = db.Region(db.Box(*(jalousie_core.nm(value) for value in
                                    (column.x0, arm.outline[1], column.x1, arm.outline[3]))))
        for metal in (jalousie_core.MET2, jalousie_core.MET3, jalousie_core.MET4):
            first, second = (l2n.shapes_of_net(circuit.net_by_name(node), layers[metal], True) & window
                             for node in placed.member.nets)
            assert not first.is_empty() or metal != jalousie_core.MET2
            assert first.separation_check(second, jalousie_core.nm(gap)).is_empty()


def test_bare_li1_adds_its_loss_to_the_series_paths(monkeypatch):
    found = jalousie_core.schematic_sizes(ROOT)
    monkeypatch.setattr(jalousie_core, "SERIES_SPLIT", jalousie_core.SPLIT)
    monkeypatch.setattr(jalousie_core, "SERIES_LI1_STRIPE", jalousie_core.LI1_STRIPE)
    paths = {}
    for cut in (0.0, 0.45):
        monkeypatch.setattr(jalousie_core, "STRIPE_CUT", cut)
        layout, members, arms, columns, ant_pin = jalousie_core.draw(found)
        paths[cut] = jalousie_core.path_resistances(members, arms, columns, ant_pin)
    # M1's 81 stripes lose two of their 13 mcons each, and li1 of 0.25 um carries the current from 0.7 um
    # instead of 0.25 um, over 40 drain stripes
    mcons = 9.3 / (81 * 11 / 2) - 9.3 / (81 * 13 / 2)
    li1 = 12.8 / 0.25 * (0.7 ** 3 - 0.25 ** 3) / (3 * 5.0 ** 2) / 40
    assert paths[0.45]["tx"] - paths[0.0]["tx"] == pytest.approx(mcons + li1, rel=1e-6)
    assert paths[0.45]["tx_return"] == paths[0.0]["tx_return"]
    assert paths[0.45]["rx_return"] == paths[0.0]["rx_return"]


def test_body_capacitor_beside_the_one_across_must_fit(tmp_path):
    found = stacked(tmp_path, STACKED.replace("XCB3A body_m3a tx", "XCB3A body_m3a m3_1"))
    assert found.arms["m3"][0].body_mim == (9.0, 9.0, "body_m3a", "m3_1")
    with pytest.raises(ValueError, match="the body capacitor of m3a does not fit beside the one across it"):
        jalousie_core.draw(found)


def test_capacitor_too_wide_for_its_member_fails(tmp_path):
    found = stacked(tmp_path, STACKED.replace("w=12 l=9", "w=40 l=9"))
    with pytest.raises(ValueError, match="a 40.0 um MIM capacitor does not fit over m2a"):
        jalousie_core.draw(found)


def test_generated_files_name_their_cells_and_members(tmp_path):
    found = stacked(tmp_path)
    layout, members, arms, columns, ant_pin = jalousie_core.draw(found)
    jalousie_core.write_wells(tmp_path / "wells.spice", found, arms)
    jalousie_core.write_wiring(tmp_path / "wiring.spice",
                               jalousie_core.path_resistances(members, arms, columns, ant_pin), found.variant)
    wells = (tmp_path / "wells.spice").read_text()
    assert wells.startswith("* jalousie_hp wells, written by layout/jalousie_core.py")
    assert re.search(r"(?m)^\.subckt wells_hp body_m1 dnw_m1 body_m2a dnw_m2a body_m2b dnw_m2b "
                     r"body_m3a dnw_m3a body_m3b dnw_m3b body_m4 dnw_m4 vss$", wells)
    assert len(re.findall(r"(?m)^DPW\d+ body_(\w+) dnw_\1 jalousie_pw2dn ", wells)) == 6
    assert len(re.findall(r"(?m)^DDN\d+ vss dnw_\w+ jalousie_ps2dn ", wells)) == 6
    wiring = (tmp_path / "wiring.spice").read_text()
    assert "\n.subckt core_wiring_hp tx tx_pin ant ant_pin rx rx_pin tx_return_pin rx_return_pin vss\n" in wiring
    assert wiring.rstrip().endswith(".ends core_wiring_hp")


# rows and cuts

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


def test_plate_stops_at_its_highest_metal():
    layout = db.Layout()
    drawing = jalousie_core.Drawing(layout, "plate")
    counts = jalousie_core.plate(drawing, 0.0, 0.0, 4.0, 4.0, jalousie_core.MET2, jalousie_core.MET3)
    assert set(counts) == {jalousie_core.VIA2}
    assert count(drawing.cell, jalousie_core.MET4) == 0 and count(drawing.cell, jalousie_core.VIA3) == 0


def test_grid_is_five_nanometres():
    assert jalousie_core.nm(1.2345) == 1235
    assert jalousie_core.nm(-0.0026) == -5
    assert jalousie_core.snap(0.3024) == pytest.approx(0.300)
