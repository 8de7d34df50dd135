import os
import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import well_diodes  # noqa: E402

KIT = Path(os.environ.get("PDK_ROOT", "/nonexistent"), well_diodes.KIT_FILE)

SMALL_KIT = """
.subckt  sky130_fd_pr__model__parasitic__diode_pw2dn a c mult=1
+ area=1 perim=1
D1 a c diodeint area = {area} pj = {perim}
.model diodeint d
+ level = 3
+ cj = {sw_pw_dnw_cj*1e-12}
* comment inside the card
+ rs = {900*1e-12}
+ bv = 16
.ends sky130_fd_pr__model__parasitic__diode_pw2dn
.subckt  sky130_fd_pr__model__parasitic__diode_ps2dn a c mult=1
D1 a c other area = {area} pj = {perim}
.model other d
+ level = 3
+ cj = {sw_dnw_sub_cj*1e-12}
+ rs = {900*1e-12}
.ends sky130_fd_pr__model__parasitic__diode_ps2dn
"""


def cards(text):
    return {match[1]: match[0] for match in re.finditer(r"(?ms)^\.model (\S+) d\n(?:\+.*?\n)+", text)}


def test_kit_cards_change_only_rs():
    text = KIT.read_text()
    written = cards(well_diodes.generate(text))
    assert sorted(written) == ["jalousie_ps2dn", "jalousie_pw2dn"]
    for subcircuit, name in well_diodes.JUNCTIONS.items():
        original = well_diodes.model_card(text, subcircuit)
        lines = written[name].strip().split("\n")
        assert len(lines) == len(original)
        changed = [(old, new) for old, new in zip(original[1:], lines[1:]) if old != new]
        assert changed == [("+ rs = {900*1e-12}", "+ rs = 900")]

        # the junction keeps its area and sidewall capacitance
        for key in ("cj", "cjsw"):
            value = [line.split("=", 1)[1].strip() for line in lines if re.match(rf"\+ {key} =", line)]
            assert len(value) == 1 and "sw_" in value[0], key


def test_small_card_keeps_order_and_skips_comments():
    out = well_diodes.generate(SMALL_KIT)
    assert cards(out)["jalousie_pw2dn"] == (".model jalousie_pw2dn d\n+ level = 3\n+ cj = {sw_pw_dnw_cj*1e-12}\n"
                                            "+ rs = 900\n+ bv = 16\n")
    assert cards(out)["jalousie_ps2dn"] == ".model jalousie_ps2dn d\n+ level = 3\n+ cj = {sw_dnw_sub_cj*1e-12}\n+ rs = 900\n"


@pytest.mark.parametrize("garble, message", [
    (("rs = {900*1e-12}\n+ bv", "rs = {1e-9}\n+ bv"), "expected one line"),
    (("+ bv = 16", "+ bv = 16\n+ rs = 5"), "expected one line"),
    (("diode_ps2dn a c", "diode_ps2dx a c"), "no .subckt"),
    (("+ rs = {900*1e-12}\n+ bv", "+ bv"), "expected one line"),
    ((".model other d", ".model other d\n.model third d"), "2 diode .model cards"),
])
def test_unexpected_kit_fails(garble, message):
    with pytest.raises(ValueError, match=re.escape(message)):
        well_diodes.generate(SMALL_KIT.replace(*garble, 1))


def test_missing_kit_file_fails(tmp_path, capsys):
    assert well_diodes.main([str(tmp_path / "out.spice"), "--kit", str(tmp_path / "absent.spice")]) == 2
    assert "error:" in capsys.readouterr().err
    assert not (tmp_path / "out.spice").exists()
