import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import variant_decks  # noqa: E402

DECK = """jalousie p1db: a stepped tone
* comment
.include ../circuits/jalousie.spice
VDD vdd 0 {vdd}
XDUT tx ant rx en_tx en_rx vdd 0 jalousie
.param sweep_stop=2u pa_dbm=3
.param stack=1
.tran 2p {sweep_stop} 0 16p
.end
"""


def write(tmp_path, text=DECK):
    (tmp_path / "benches").mkdir()
    deck = tmp_path / "benches" / "p1db.sp"
    deck.write_text(text)
    return deck


def test_the_variant_gets_its_top_level_switch_and_parameters(tmp_path):
    deck = write(tmp_path)
    out = tmp_path / "build" / "benches" / "jalousie_hp" / "p1db.sp"
    assert variant_decks.main([str(deck), str(out), "--top", "jalousie_hp", "sweep_stop=3.3u", "stack=4"]) == 0
    lines = out.read_text().splitlines()
    assert lines[0] == "jalousie p1db: a stepped tone (jalousie_hp)"
    assert lines[1].startswith("* Written by scripts/variant_decks.py from p1db.sp")
    assert ".include ../../../circuits/jalousie_hp.spice" in lines
    assert "XDUT tx ant rx en_tx en_rx vdd 0 jalousie_hp" in lines
    assert ".param sweep_stop=3.3u pa_dbm=3" in lines
    assert ".param stack=4" in lines
    assert ".tran 2p {sweep_stop} 0 16p" in lines


def test_a_parameter_the_deck_does_not_set_leaves_it_as_it_is(tmp_path):
    deck = write(tmp_path)
    out = tmp_path / "out.sp"
    assert variant_decks.main([str(deck), str(out), "--top", "jalousie_hp", "other=5"]) == 0
    text = out.read_text()
    assert "other" not in text
    assert ".param sweep_stop=2u pa_dbm=3" in text


@pytest.mark.parametrize("garble", [
    (".include ../circuits/jalousie.spice\n", ""),
    ("XDUT tx ant rx en_tx en_rx vdd 0 jalousie\n", ""),
    ("XDUT tx ant rx en_tx en_rx vdd 0 jalousie\n", "XDUT tx ant rx en_tx en_rx vdd 0 jalousie\n" * 2),
    (".param stack=1\n", ".param stack=1\n.param stack=2\n"),
])
def test_a_deck_that_does_not_place_the_switch_once_fails(tmp_path, garble):
    deck = write(tmp_path, DECK.replace(*garble))
    out = tmp_path / "out.sp"
    assert variant_decks.main([str(deck), str(out), "--top", "jalousie_hp", "stack=4"]) == 2
    assert not out.exists()


@pytest.mark.parametrize("pair", ["stack", "=4", "stack=", "two words=4"])
def test_a_garbled_parameter_fails(tmp_path, pair):
    deck = write(tmp_path)
    assert variant_decks.main([str(deck), str(tmp_path / "out.sp"), "--top", "jalousie_hp", pair]) == 2


def test_a_missing_deck_fails(tmp_path):
    assert variant_decks.main([str(tmp_path / "none.sp"), str(tmp_path / "out.sp"), "--top", "jalousie_hp"]) == 2
