import re
import sys
from collections import defaultdict
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import merge_fingers  # noqa: E402

CASE = Path(__file__).parent / "cases" / "merge_core.spice"
NFET = "sky130_fd_pr__nfet_01v8"
FINGER = "ad=0.775 pd=5.31 as=0.775 ps=5.31 w=5 l=0.15"
DROPPED = ("Cw1 ", "Cw2 ", "Cw3 ", "Cw4 ")


def case_lines():
    return CASE.read_text().splitlines()


def run(tmp_path, source=CASE):
    merged, fingers = tmp_path / "merged.spice", tmp_path / "fingers.spice"
    status = merge_fingers.main([str(source), "--merged", str(merged), "--fingers", str(fingers)])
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


def test_fingers_netlist_is_magic_less_the_well_pairs(tmp_path):
    _, _, fingers = run(tmp_path)
    lines = fingers.read_text().splitlines()
    assert lines[0] == merge_fingers.GENERATED
    assert lines[2:] == [line for line in case_lines() if not line.startswith(DROPPED)]


def test_every_capacitor_pair_is_held(tmp_path):
    _, merged, fingers = run(tmp_path)
    expected = {
        frozenset(("ant", "tx")): 9.2e-14 + 1.5e-15,
        frozenset(("body_m1", "dnw_m2")): 2.1132e-16,
        frozenset(("dnw_m1", "dnw_m2")): 6.012e-17,
        frozenset(("body_m2", "vss")): 8.4162e-16,
        frozenset(("dnw_inner", "vss")): 3.1e-16,
    }
    assert capacitors(CASE.read_text()).keys() == expected.keys() | {
        frozenset(("body_m1", "dnw_m1")), frozenset(("dnw_m1", "vss")),
        frozenset(("dnw_m2", "vss")), frozenset(("body_m2", "dnw_m2"))}
    for path in (merged, fingers):
        found = capacitors(path.read_text())
        assert found.keys() == expected.keys()
        for pair, value in expected.items():
            assert found[pair] == pytest.approx(value, rel=1e-12)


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
    assert [line for line in lines[2:] if not line.startswith("X")] == [
        line for line in case_lines() if not line.startswith(("X", *DROPPED))]
    assert lines.index("R0 tx ant 0.25") > lines.index(f"X5 ant g tx body_m2 {NFET} {FINGER}")


def test_existing_multipliers_add_up():
    text = (".subckt c body_m1 dnw_m1 vss\n"
            "X1 a g b body_m1 nfet w=5 m=2\n"
            "X2 a g b body_m1 nfet w=5\n"
            "X3 a g b body_m1 nfet w=5 M=4\n"
            ".ends c\n")
    merged, _ = merge_fingers.generate(text)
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
            ".ends c\n")
    merged, fingers = merge_fingers.generate(text)
    assert merged.splitlines()[2:] == [".subckt c a b", "+ body_m1 dnw_m1 vss", "X1 a g b body_m1 nfet",
                                       "+ w=5 l=0.15 m=2", "C2 a b 1f", ".ends c"]
    assert "C1" not in fingers and "+ vss 2f" not in fingers
    assert merge_fingers.check(text, merged, fingers) == []


def test_arms_come_from_the_ports():
    text = (".subckt c body_m5 dnw_m5 body_m6 vss\n"
            "C1 body_m5 dnw_m5 1f\n"
            "C2 dnw_m5 vss 1f\n"
            "C3 body_m6 dnw_m6 1f\n"
            "C4 dnw_m6 vss 1f\n"
            ".ends c\n")
    merged, _ = merge_fingers.generate(text)
    assert [line.split()[0] for line in merged.splitlines() if line.startswith("C")] == ["C3", "C4"]
    assert "capacitors of m5 dropped" in merged


def test_netlist_without_arms_fails():
    with pytest.raises(merge_fingers.NetlistError, match="no subcircuit has an arm"):
        merge_fingers.generate(".subckt c a b vss\nC1 a b 1f\n.ends c\n")


# refused input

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
])
def test_garbled_line_fails_with_exit_2(tmp_path, capsys, old, new, message):
    source = tmp_path / "garbled.spice"
    text = CASE.read_text()
    assert old in text
    source.write_text(text.replace(old, new, 1))
    status, merged, fingers = run(tmp_path, source)
    assert status == 2
    assert message in capsys.readouterr().err
    assert not merged.exists() and not fingers.exists()


def test_missing_input_fails(tmp_path, capsys):
    status, merged, fingers = run(tmp_path, tmp_path / "absent.spice")
    assert status == 2
    assert "absent.spice" in capsys.readouterr().err
    assert not merged.exists() and not fingers.exists()


# self-check of the outputs

def altered(tmp_path, role, old, new):
    merged, fingers = merge_fingers.generate(CASE.read_text())
    texts = {"merged": merged, "fingers": fingers}
    assert old in texts[role]
    texts[role] = texts[role].replace(old, new, 1)
    return merge_fingers.check(CASE.read_text(), texts["merged"], texts["fingers"])


def test_outputs_pass_their_own_check():
    assert merge_fingers.check(CASE.read_text(), *merge_fingers.generate(CASE.read_text())) == []


@pytest.mark.parametrize("role, old, new, problem", [
    ("merged", "Cw0 ant tx 9.2e-14", "Cw0 ant tx 9.3e-14", "merged: capacitance"),
    ("fingers", "Cw7 tx ant 1.5f", "Cw7 tx vss 1.5f", "fingers: capacitance"),
    ("merged", "Cw6 dnw_m1 dnw_m2 6.012e-17\n", "Cw6 dnw_m1 dnw_m2 6.012e-17\nCw1 body_m1 dnw_m1 1f\n",
     "well pair ['body_m1', 'dnw_m1'] of m1 is still there"),
    ("merged", "l=0.15 m=3", "l=0.15 m=2", "merged: devices on nets"),
    ("merged", "X4 ant g tx body_m1 sky130_fd_pr__nfet_01v8 ad=1.55", "X4 ant g tx body_m1 sky130_fd_pr__nfet_01v8 ad=0.775",
     "merged: devices ("),
    ("fingers", "X3 tx g ant", "X3 ant g tx", "fingers: the lines differ"),
    ("merged", "R0 tx ant 0.25", "R0 tx ant 0.26", "merged: the lines other than devices"),
    ("merged", "R0 tx ant 0.25\n", "", "merged: the lines other than devices"),
])
def test_check_finds_a_difference(tmp_path, role, old, new, problem):
    assert any(problem in found for found in altered(tmp_path, role, old, new))


def test_check_finds_lines_out_of_order(tmp_path):
    merged, fingers = merge_fingers.generate(CASE.read_text())
    lines = merged.splitlines()
    first, second = lines.index("X1 g_far g vss sky130_fd_pr__res_high_po_0p35 l=6.335"), 4
    lines[first], lines[second] = lines[second], lines[first]
    assert merge_fingers.check(CASE.read_text(), "\n".join(lines) + "\n", fingers) == [
        "merged: the lines are not in Magic's order"]


def test_edited_header_fails_the_check():
    merged, fingers = merge_fingers.generate(CASE.read_text())
    with pytest.raises(merge_fingers.NetlistError, match="header"):
        merge_fingers.check(CASE.read_text(), merged.replace("Do not edit.", "Edited."), fingers)


def test_failed_check_leaves_no_output(tmp_path, capsys, monkeypatch):
    status, merged, fingers = run(tmp_path)
    assert status == 0 and merged.exists()
    real = merge_fingers.generate

    def lossy(text):
        merged_text, fingers_text = real(text)
        return merged_text.replace("m=3", "m=2"), fingers_text

    monkeypatch.setattr(merge_fingers, "generate", lossy)
    status, merged, fingers = run(tmp_path)
    assert status == 1
    assert "merged: devices" in capsys.readouterr().err
    assert not merged.exists() and not fingers.exists()
    assert not list(tmp_path.glob("*.tmp"))
