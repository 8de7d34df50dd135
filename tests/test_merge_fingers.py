import os
import re
import sys
from collections import defaultdict
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import merge_fingers  # noqa: E402

CASE = Path(__file__).parent / "cases" / "merge_core.spice"
WELLS = Path(__file__).parent / "cases" / "merge_wells.spice"
MAGIC_TECH = Path(os.environ.get("PDK_ROOT", "/nonexistent"), "sky130A/libs.tech/magic/sky130A.tech")
NFET = "sky130_fd_pr__nfet_01v8"
FINGER = "ad=0.775 pd=5.31 as=0.775 ps=5.31 w=5 l=0.15"
WELL_LINES = ("Cw1 ", "Cw2 ", "Cw3 ", "Cw4 ")

# Magic's capacitor less 0.12 fF/um2 at the area of the wells case, worked out by hand
WIRING = {
    frozenset(("body_m1", "dnw_m1")): 45.8606e-15 - 0.12e-15 * 353.9,
    frozenset(("dnw_m1", "vss")): 76.2969e-15 - 0.12e-15 * 611.9,
    frozenset(("dnw_m2", "vss")): 53e-15 - 0.12e-15 * 424.0,
    frozenset(("body_m2", "dnw_m2")): 30.3595e-15 - 0.12e-15 * 232.2,
}


def case_lines():
    return CASE.read_text().splitlines()


def wells_text(areas):
    """A wells cell with one pw2dn and one ps2dn for each arm, from {arm: (p-well area, deep n-well area)}."""
    lines = [".subckt wells"]
    for arm, (well, deep) in areas.items():
        lines += [f"DPW{arm} body_{arm} dnw_{arm} jalousie_pw2dn area={well} pj=10",
                  f"DDN{arm} vss dnw_{arm} jalousie_ps2dn area={deep} pj=10"]
    return "\n".join(lines + [".ends wells", ""])


def generate(text=None, wells=None):
    return merge_fingers.generate(CASE.read_text() if text is None else text,
                                  WELLS.read_text() if wells is None else wells)


def run(tmp_path, source=CASE, wells=WELLS):
    merged, fingers = tmp_path / "merged.spice", tmp_path / "fingers.spice"
    status = merge_fingers.main([str(source), "--wells", str(wells), "--merged", str(merged),
                                 "--fingers", str(fingers)])
    return status, merged, fingers


def capacitors(text):
    """{unordered net pair: summed F}, read with a plain pattern of its own."""
    found = defaultdict(float)
    scale = {"f": 1e-15, "": 1.0}
    for first, second, value, unit in re.findall(r"(?m)^C\S*\s+(\S+)\s+(\S+)\s+([-+.\de]+)(f?)\s*$", text):
        found[frozenset((first, second))] += float(value) * scale[unit]
    return dict(found)


def devices(text):
    return [line for line in text.splitlines() if line.startswith("X")]


# merging

def test_identical_fingers_merge_and_others_stay_apart(tmp_path):
    status, merged, _ = run(tmp_path)
    assert status == 0
    assert devices(merged.read_text()) == [
        f"X0 ant g tx body_m1 {NFET} {FINGER} m=3",
        "X1 g_far g vss sky130_fd_pr__res_high_po_0p35 l=6.335",
        f"X3 tx g ant body_m1 {NFET} {FINGER}",
        f"X4 ant g tx body_m1 {NFET} ad=1.55 pd=10.62 as=0.775 ps=5.31 w=5 l=0.15",
        f"X5 ant g tx body_m2 {NFET} {FINGER}",
    ]


def test_fingers_netlist_is_magic_with_the_wiring_of_the_well_pairs(tmp_path):
    _, _, fingers = run(tmp_path)
    lines = fingers.read_text().splitlines()
    assert lines[0] == merge_fingers.GENERATED
    assert len(lines[2:]) == len(case_lines())
    for written, magic in zip(lines[2:], case_lines()):
        if magic.startswith(WELL_LINES):
            assert written.split()[:3] == magic.split()[:3]
        else:
            assert written == magic


def test_area_junction_is_taken_out_of_each_well_pair(tmp_path):
    _, merged, fingers = run(tmp_path)
    for path in (merged, fingers):
        found = capacitors(path.read_text())
        for pair, value in WIRING.items():
            assert found[pair] == pytest.approx(value, rel=1e-9)
    assert WIRING[frozenset(("body_m1", "dnw_m1"))] == pytest.approx(3.3926e-15, rel=1e-9)
    assert WIRING[frozenset(("dnw_m2", "vss"))] == pytest.approx(2.12e-15, rel=1e-9)


def test_every_capacitor_pair_is_held(tmp_path):
    _, merged, fingers = run(tmp_path)
    expected = {
        frozenset(("ant", "tx")): 9.2e-14 + 1.5e-15,
        frozenset(("body_m1", "dnw_m2")): 2.1132e-16,
        frozenset(("dnw_m1", "dnw_m2")): 6.012e-17,
        frozenset(("body_m2", "vss")): 8.4162e-16,
        frozenset(("dnw_inner", "vss")): 3.1e-16,
        **WIRING,
    }
    assert capacitors(CASE.read_text()).keys() == expected.keys()
    for path in (merged, fingers):
        found = capacitors(path.read_text())
        assert found.keys() == expected.keys()
        for pair, value in expected.items():
            assert found[pair] == pytest.approx(value, rel=1e-9)


def test_sum_of_m_is_the_number_of_fingers(tmp_path):
    _, merged, _ = run(tmp_path)
    count = defaultdict(int)
    for line in devices(merged.read_text()):
        tokens = line.split()
        if NFET in tokens:
            multiplier = [int(token[2:]) for token in tokens if token.startswith("m=")]
            count[frozenset(tokens[1:5])] += multiplier[0] if multiplier else 1
    assert dict(count) == {frozenset(("ant", "g", "tx", "body_m1")): 5, frozenset(("ant", "g", "tx", "body_m2")): 1}


def test_other_lines_are_copied_in_order(tmp_path):
    _, merged, _ = run(tmp_path)
    lines = merged.read_text().splitlines()
    assert lines[:2] == [merge_fingers.GENERATED,
                         merge_fingers.SUMMARY["merged"].format(arms="m1 m2")]
    assert [line for line in lines[2:] if not line.startswith(("X", *WELL_LINES))] == [
        line for line in case_lines() if not line.startswith(("X", *WELL_LINES))]
    assert [line.split()[:3] for line in lines if line.startswith(WELL_LINES)] == [
        line.split()[:3] for line in case_lines() if line.startswith(WELL_LINES)]
    assert lines.index("R0 tx ant 0.25") > lines.index(f"X5 ant g tx body_m2 {NFET} {FINGER}")


def test_existing_multipliers_add_up():
    text = (".subckt c body_m1 dnw_m1 vss\n"
            "X1 a g b body_m1 nfet w=5 m=2\n"
            "X2 a g b body_m1 nfet w=5\n"
            "X3 a g b body_m1 nfet w=5 M=4\n"
            "C1 body_m1 dnw_m1 2f\n"
            "C2 dnw_m1 vss 3f\n"
            ".ends c\n")
    merged, _ = generate(text, wells_text({"m1": (10, 20)}))
    assert devices(merged) == ["X1 a g b body_m1 nfet w=5 m=7"]


def test_continuation_lines_are_joined():
    text = (".subckt c a b\n"
            "+ body_m1 dnw_m1 vss\n"
            "X1 a g b body_m1 nfet\n"
            "+ w=5 l=0.15\n"
            "X2 a g b body_m1 nfet w=5\n"
            "+ l=0.15\n"
            "C1 dnw_m1\n"
            "+ vss 2f\n"
            "C2 a b 1f\n"
            "C3 body_m1 dnw_m1 1.5f\n"
            ".ends c\n")
    wells = wells_text({"m1": (10, 12.5)})
    merged, fingers = generate(text, wells)
    lines = merged.splitlines()[2:]
    assert lines[:4] == [".subckt c a b", "+ body_m1 dnw_m1 vss", "X1 a g b body_m1 nfet", "+ w=5 l=0.15 m=2"]
    assert lines[4].split()[:3] == ["C1", "dnw_m1", "vss"]
    assert float(lines[4].split()[3]) == pytest.approx(2e-15 - 1.5e-15, rel=1e-9)
    assert lines[5:] == ["C2 a b 1f", "C3 body_m1 dnw_m1 3e-16", ".ends c"]
    assert "+ vss 2f" not in fingers
    assert merge_fingers.check(text, wells, merged, fingers) == []


def test_arms_come_from_the_ports():
    text = (".subckt c body_m5 dnw_m5 body_m6 vss\n"
            "C1 body_m5 dnw_m5 1f\n"
            "C2 dnw_m5 vss 1f\n"
            "C3 body_m6 dnw_m6 1f\n"
            "C4 dnw_m6 vss 1f\n"
            ".ends c\n")
    merged, _ = generate(text, wells_text({"m5": (5, 2.5)}))
    assert [line for line in merged.splitlines() if line.startswith("C")] == [
        "C1 body_m5 dnw_m5 4e-16", "C2 dnw_m5 vss 7e-16", "C3 body_m6 dnw_m6 1f", "C4 dnw_m6 vss 1f"]
    assert "well capacitors of m5." in merged


def test_netlist_without_arms_fails():
    with pytest.raises(merge_fingers.NetlistError, match="no subcircuit has an arm"):
        generate(".subckt c a b vss\nC1 a b 1f\n.ends c\n")


def test_junction_figure_is_magics():
    """Every extract variant of Magic's sky130A technology gives 120 aF/um2 on the well layers and no perimeter term."""
    rules = re.findall(r"(?m)^\s*(default\w+)\s+((?:\S*,)?(?:dnwell|pwell|nwell)\b.*?)\s*$",
                       MAGIC_TECH.read_text().split("\nextract", 1)[1])
    assert len(rules) == 9
    assert {(kind, " ".join(layers.split()[:-1])) for kind, layers in rules} == {
        ("defaultareacap", "dnwell dwell"), ("defaultoverlap", "pwell well dnwell dwell"),
        ("defaultareacap", "nwell well dnwell dwell")}
    assert {float(layers.split()[-1]) * 1e-18 for _, layers in rules} == {merge_fingers.JUNCTION_F_PER_UM2}


# refused input

def refused(tmp_path, case, old, new, role):
    """Run the merge with one edit in a case file given as role, which must exit 2 and write nothing."""
    edited = tmp_path / f"edited_{case.name}"
    text = case.read_text()
    assert old in text
    edited.write_text(text.replace(old, new, 1))
    status, merged, fingers = run(tmp_path, **{role: edited})
    assert status == 2
    assert not merged.exists() and not fingers.exists()


@pytest.mark.parametrize("old, new, message", [
    ("R0 tx ant 0.25", "Q0 tx ant g npn", "line 10: unknown element 'Q0'"),
    ("Cw0 ant tx 9.2e-14", "Cw0 ant tx", "line 11: capacitor without a value"),
    ("Cw0 ant tx 9.2e-14", "Cw0 ant tx 9.2e-14x", "line 11: capacitance '9.2e-14x' is not a number"),
    ("Cw0 ant tx 9.2e-14", "Cw0 ant tx {cw}", "line 11: capacitance '{cw}' is not a number"),
    ("Cw0 ant tx 9.2e-14", "Cw0 ant tx 9.2e-14 m=2", "line 11: capacitor with parameters"),
    ("R0 tx ant 0.25", "R0 tx ant", "line 10: resistor without a value"),
    ("w=5 l=0.15\nX1", "w=5 l 0.15\nX1", "line 3: parameter 'l' has no '='"),
    ("l=6.335", "l=6.335 mult", "line 4: parameter 'mult' has no '='"),
    ("l=6.335", "l=", "line 4: parameter 'l=' has no '='"),
    ("X6 ant g tx body_m1", "M6 ant g tx", "line 9: MOSFET with 4 nets and model, not 5"),
    ("X6 ant g tx body_m1 sky130_fd_pr__nfet_01v8 ad=0.775", "X6 ad=0.775", "line 9: device without nets"),
    ("R0 tx ant 0.25", "R0 tx ant 0.25 $ path", "line 10: inline comments are not handled"),
    ("R0 tx ant 0.25", "*\n+ tx ant 0.25", "line 11: continuation of nothing"),
    (".ends small", "", ".subckt small has no .ends"),
    ("Cw1 body_m1 dnw_m1 4.58606e-14\n", "", ".subckt small has 0 capacitors on body_m1/dnw_m1, not one"),
    ("Cw3 vss dnw_m2 53f\n", "Cw3 vss dnw_m2 50f\nCw3b dnw_m2 vss 3f\n",
     ".subckt small has 2 capacitors on dnw_m2/vss, not one"),
    ("Cw1 body_m1 dnw_m1 4.58606e-14", "Cw1 body_m1 dnw_m1 4.2e-14",
     "line 12: 4.2e-14 F is less than the area junction of 4.2468e-14 F"),
])
def test_garbled_line_fails_with_exit_2(tmp_path, capsys, old, new, message):
    refused(tmp_path, CASE, old, new, "source")
    assert message in capsys.readouterr().err


@pytest.mark.parametrize("old, new, message", [
    ("jalousie_pw2dn area=353.9", "jalousie_nwell area=353.9", "model jalousie_nwell is neither a pw2dn nor a ps2dn"),
    ("DPW1 body_m1 dnw_m1", "DPW1 dnw_m1 body_m1", "a pw2dn from dnw_m1 to body_m1, not from body_X to dnw_X"),
    ("DDN2 vss dnw_m2", "DDN2 dnw_m2 vss", "a ps2dn from dnw_m2 to vss, not from vss to dnw_X"),
    ("DPW2 body_m2 dnw_m2", "DPW2 body_m1 dnw_m2", "a pw2dn from body_m1 to dnw_m2, not from body_m2 to dnw_m2"),
    ("area=611.9 pj=117.1", "pj=117.1", "0 area parameters, not one"),
    ("area=611.9", "area=611.9 area=611.9", "2 area parameters, not one"),
    ("area=232.2", "area=232.2x", "area '232.2x' is not a number"),
    ("area=232.2", "area=-232.2", "area -232.2 is not positive"),
    ("DDN1 vss dnw_m1 jalousie_ps2dn", "DDN1 vss", "diode without nets, model and area"),
    ("DPW2 body_m2 dnw_m2 jalousie_pw2dn area=232.2 pj=70.3\n", "",
     "the wells netlist has no diode on body_m2/dnw_m2"),
    (".ends wells", "DPW3 body_m3 dnw_m3 jalousie_pw2dn area=10 pj=10\n.ends wells",
     "diode on body_m3/dnw_m3, which is no well pair"),
    (".ends wells", "DPW5 body_m1 dnw_m1 jalousie_pw2dn area=10 pj=10\n.ends wells",
     "a second junction from body_m1 to dnw_m1"),
    ("area=353.9", "area=400", "4.58606e-14 F is less than the area junction of 4.8e-14 F"),
])
def test_wrong_wells_fail_with_exit_2(tmp_path, capsys, old, new, message):
    refused(tmp_path, WELLS, old, new, "wells")
    assert message in capsys.readouterr().err


def test_wells_without_diodes_fail(tmp_path, capsys):
    wells = tmp_path / "wells.spice"
    wells.write_text(".subckt wells body_m1 dnw_m1 vss\n.ends wells\n")
    status, merged, _ = run(tmp_path, wells=wells)
    assert status == 2
    assert "the wells netlist has no pw2dn or ps2dn diode" in capsys.readouterr().err
    assert not merged.exists()


@pytest.mark.parametrize("missing", ["source", "wells"])
def test_missing_input_fails(tmp_path, capsys, missing):
    absent = tmp_path / "absent.spice"
    status, merged, fingers = run(tmp_path, **{missing: absent})
    assert status == 2
    assert "absent.spice" in capsys.readouterr().err
    assert not merged.exists() and not fingers.exists()


# self-check of the outputs

def altered(role, old, new):
    merged, fingers = generate()
    texts = {"merged": merged, "fingers": fingers}
    assert old in texts[role]
    texts[role] = texts[role].replace(old, new, 1)
    return merge_fingers.check(CASE.read_text(), WELLS.read_text(), texts["merged"], texts["fingers"])


def well_line(name):
    merged, _ = generate()
    return next(line for line in merged.splitlines() if line.startswith(name + " "))


def test_outputs_pass_their_own_check():
    assert merge_fingers.check(CASE.read_text(), WELLS.read_text(), *generate()) == []


@pytest.mark.parametrize("role, old, new, problem", [
    ("merged", "Cw0 ant tx 9.2e-14", "Cw0 ant tx 9.3e-14", "merged: capacitance"),
    ("fingers", "Cw7 tx ant 1.5f", "Cw7 tx vss 1.5f", "fingers: capacitance"),
    ("merged", "l=0.15 m=3", "l=0.15 m=2", "merged: devices on nets"),
    ("merged", "X4 ant g tx body_m1 sky130_fd_pr__nfet_01v8 ad=1.55", "X4 ant g tx body_m1 sky130_fd_pr__nfet_01v8 ad=0.775",
     "merged: devices ("),
    ("fingers", "X3 tx g ant", "X3 ant g tx", "fingers: the lines differ"),
    ("merged", "R0 tx ant 0.25", "R0 tx ant 0.26", "merged: the lines other than devices"),
    ("merged", "R0 tx ant 0.25\n", "", "merged: the lines other than devices"),
])
def test_check_finds_a_difference(role, old, new, problem):
    assert any(problem in found for found in altered(role, old, new))


def test_check_finds_magics_whole_well_capacitor():
    problems = altered("merged", well_line("Cw1"), "Cw1 body_m1 dnw_m1 4.58606e-14")
    assert problems == ["merged: well pair body_m1/dnw_m1 of m1 takes out 0 F, not the area junction of 4.2468e-14 F"]


def test_check_finds_a_well_pair_left_out():
    problems = altered("fingers", well_line("Cw4") + "\n", "")
    assert "fingers: well pair body_m2/dnw_m2 of m2 is missing" in problems
    assert "fingers: the lines differ from Magic's" in problems


def test_check_holds_the_junction_tightly():
    name, first, second, value = well_line("Cw2").split()
    problems = altered("merged", well_line("Cw2"), f"{name} {first} {second} {float(value) + 1e-21:.12g}")
    assert problems == ["merged: well pair dnw_m1/vss of m1 takes out 7.3427999e-14 F, "
                        "not the area junction of 7.3428e-14 F"]


def test_check_finds_a_wrong_area():
    written = generate(wells=WELLS.read_text().replace("area=424.0", "area=420.0"))
    problems = merge_fingers.check(CASE.read_text(), WELLS.read_text(), *written)
    assert problems == ["merged: well pair dnw_m2/vss of m2 takes out 5.04e-14 F, not the area junction of 5.088e-14 F",
                        "fingers: well pair dnw_m2/vss of m2 takes out 5.04e-14 F, not the area junction of 5.088e-14 F"]


def test_check_finds_a_wrong_pair():
    # M1's p-well junction taken from M1's body to M2's deep n-well
    merged, fingers = generate()
    merged = merged.replace(well_line("Cw1"), "Cw1 body_m1 dnw_m1 4.58606e-14")
    merged = merged.replace("Cw5 body_m1 dnw_m2 2.1132e-16", "Cw5 body_m1 dnw_m2 -4.225668e-14")
    problems = merge_fingers.check(CASE.read_text(), WELLS.read_text(), merged, fingers)
    assert problems[0].startswith("merged: capacitance ('small', frozenset({")
    assert problems[0].endswith("})): Magic 2.1132e-16, written -4.225668e-14")
    assert problems[1:] == [
        "merged: well pair body_m1/dnw_m1 of m1 takes out 0 F, not the area junction of 4.2468e-14 F",
        "merged: the lines other than devices differ from Magic's",
        "merged: the lines are not in Magic's order",
    ]


def test_check_finds_a_swapped_subtraction():
    body, deep = 45.8606e-15 - 0.12e-15 * 611.9, 76.2969e-15 - 0.12e-15 * 353.9
    merged, fingers = generate()
    merged = merged.replace(well_line("Cw1"), f"Cw1 body_m1 dnw_m1 {body:.12g}")
    merged = merged.replace(well_line("Cw2"), f"Cw2 dnw_m1 vss {deep:.12g}")
    problems = merge_fingers.check(CASE.read_text(), WELLS.read_text(), merged, fingers)
    assert problems == [
        "merged: well pair body_m1/dnw_m1 of m1 takes out 7.3428e-14 F, not the area junction of 4.2468e-14 F",
        "merged: well pair body_m1/dnw_m1 of m1 keeps -2.75674e-14 F, less than nothing",
        "merged: well pair dnw_m1/vss of m1 takes out 4.2468e-14 F, not the area junction of 7.3428e-14 F",
    ]


def test_check_finds_lines_out_of_order():
    merged, fingers = generate()
    lines = merged.splitlines()
    first, second = lines.index("X1 g_far g vss sky130_fd_pr__res_high_po_0p35 l=6.335"), 4
    lines[first], lines[second] = lines[second], lines[first]
    assert merge_fingers.check(CASE.read_text(), WELLS.read_text(), "\n".join(lines) + "\n", fingers) == [
        "merged: the lines are not in Magic's order"]


def test_edited_header_fails_the_check():
    merged, fingers = generate()
    with pytest.raises(merge_fingers.NetlistError, match="header"):
        merge_fingers.check(CASE.read_text(), WELLS.read_text(), merged.replace("Do not edit.", "Edited."), fingers)


def test_failed_check_leaves_no_output(tmp_path, capsys, monkeypatch):
    status, merged, fingers = run(tmp_path)
    assert status == 0 and merged.exists()
    real = merge_fingers.generate

    def lossy(text, wells):
        merged_text, fingers_text = real(text, wells)
        return merged_text.replace("m=3", "m=2"), fingers_text

    monkeypatch.setattr(merge_fingers, "generate", lossy)
    status, merged, fingers = run(tmp_path)
    assert status == 1
    assert "merged: devices" in capsys.readouterr().err
    assert not merged.exists() and not fingers.exists()
    assert not list(tmp_path.glob("*.tmp"))


def swapped(junction):
    """Each arm's p-well junction on its deep n-well pair and the other way round."""
    found = {}
    for pair, value in junction.items():
        arm = next(net[len("dnw_"):] for net in pair if net.startswith("dnw_"))
        deep = "vss" in pair
        found[frozenset((f"body_{arm}", f"dnw_{arm}")) if deep else frozenset((f"dnw_{arm}", "vss"))] = value
    return found


@pytest.mark.parametrize("wrong, status, problem", [
    (lambda junction: {pair: value * (0.999 if "vss" in pair else 1) for pair, value in junction.items()}, 1,
     "merged: well pair dnw_m1/vss of m1 takes out 7.3354572e-14 F, not the area junction of 7.3428e-14 F"),
    (lambda junction: {**junction, frozenset(("body_m1", "dnw_m1")): junction[frozenset(("body_m2", "dnw_m2"))]}, 1,
     "merged: well pair body_m1/dnw_m1 of m1 takes out 2.7864e-14 F, not the area junction of 4.2468e-14 F"),
    (swapped, 2, "line 12: 4.58606e-14 F is less than the area junction of 7.3428e-14 F"),
])
def test_wrong_junction_fails_the_build(tmp_path, capsys, monkeypatch, wrong, status, problem):
    real = merge_fingers.junctions
    monkeypatch.setattr(merge_fingers, "junctions", lambda pairs, areas: wrong(real(pairs, areas)))
    found, merged, fingers = run(tmp_path)
    assert found == status
    assert problem in capsys.readouterr().err
    assert not merged.exists() and not fingers.exists()


# a stack with MIM capacitors, Rds and Rw

STACK = Path(__file__).parent / "cases" / "merge_stack.spice"
STACK_WELLS = Path(__file__).parent / "cases" / "merge_stack_wells.spice"
MIM = "sky130_fd_pr__cap_mim_m3_1"


def stack_outputs():
    return merge_fingers.generate(STACK.read_text(), STACK_WELLS.read_text())


def test_stack_members_merge_apart_and_other_devices_pass(tmp_path):
    status, merged, fingers = run(tmp_path, STACK, STACK_WELLS)
    assert status == 0
    magic = devices(STACK.read_text())
    others = [line for line in magic if NFET not in line]
    assert others[0].startswith("X4 ant m2_1 sky130_fd_pr__cap_mim_m3_1") and len(others) == 8
    assert devices(merged.read_text()) == [
        f"X0 ant xm2a_gate m2_1 body_m2a {NFET} {FINGER} m=2",
        f"X1 m2_1 xm2a_gate ant body_m2a {NFET} {FINGER}",
        f"X3 m2_1 xm2b_gate rx body_m2b {NFET} {FINGER} m=2",
        others[0],
        f"X5 rx xm2b_gate m2_1 body_m2b {NFET} {FINGER}",
        *others[1:],
    ]
    assert devices(fingers.read_text()) == magic


def test_mim_capacitors_stay_devices_and_out_of_the_wiring():
    merged, _ = stack_outputs()
    assert [line for line in merged.splitlines() if MIM in line] == [
        f"X4 ant m2_1 {MIM} l=16.8 w=16.8", f"X11 m2_1 rx {MIM} l=7.3 w=7.3"]
    found = capacitors(merged)
    assert found[frozenset(("ant", "m2_1"))] == pytest.approx(1.431e-13, rel=1e-12)
    assert found[frozenset(("m2_1", "rx"))] == pytest.approx(1.2385e-13, rel=1e-12)


def test_every_member_of_the_stack_loses_its_area_junction():
    merged, fingers = stack_outputs()
    for text in (merged, fingers):
        found = capacitors(text)
        for member in ("m2a", "m2b"):
            assert found[frozenset((f"body_{member}", f"dnw_{member}"))] == pytest.approx(
                5.65602e-14 - 0.12e-15 * 435.1, rel=1e-9)
        assert found[frozenset(("dnw_m2a", "vss"))] == pytest.approx(9.17571e-14 - 0.12e-15 * 737.3, rel=1e-9)
        assert found[frozenset(("dnw_m2b", "vss"))] == pytest.approx(9.17546e-14 - 0.12e-15 * 737.3, rel=1e-9)
    assert "well capacitors of m2a m2b." in merged
    assert merge_fingers.check(STACK.read_text(), STACK_WELLS.read_text(), merged, fingers) == []


@pytest.mark.parametrize("role, old, new, problem", [
    ("merged", f"X4 ant m2_1 {MIM} l=16.8 w=16.8\n", "", "merged: devices on nets"),
    ("merged", f"{MIM} l=7.3 w=7.3", f"{MIM} l=7.3 w=7.4", "merged: devices ("),
    ("fingers", f"X11 m2_1 rx {MIM}", f"X11 m2_1 vss {MIM}", "fingers: devices on nets"),
    ("merged", "X13 net_474_5_n0_215 m2_1 vss sky130_fd_pr__res_high_po_0p35 l=26.67\n", "", "merged: devices on nets"),
    ("fingers", "X6 dnw_m2a net_465_835_2_985", "X6 vdd net_465_835_2_985", "fingers: devices on nets"),
    ("merged", "X3 m2_1 xm2b_gate rx body_m2b", "X3 m2_1 xm2a_gate rx body_m2b", "merged: devices on nets"),
])
def test_check_finds_a_stack_device_changed(role, old, new, problem):
    merged, fingers = stack_outputs()
    texts = {"merged": merged, "fingers": fingers}
    assert old in texts[role]
    texts[role] = texts[role].replace(old, new, 1)
    problems = merge_fingers.check(STACK.read_text(), STACK_WELLS.read_text(), texts["merged"], texts["fingers"])
    assert any(problem in found for found in problems)
