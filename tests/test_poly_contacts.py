"""npc around every poly contact of the drawn blocks, in the kit's sky130A.lydrc deck (rule licon.15).

signoff's DRC runs the kit's sky130A_mr.drc, which has no rule licon.15 (npc encloses a poly contact by
0.1 um). The kit's sky130A.lydrc has it among its front-end rules, which that deck leaves off as shipped.
These tests write a copy of that deck with its front-end rules on, and on one thread, into their own
temporary folder, run it on each drawn block and read the report's licon.15 markers alone. The deck's
other rules run too, and these tests do not read their markers.
"""

import importlib.util
import os
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import pytest

from jalousie_meas import MeasurementError
from jalousie_meas.drc_report import rule_markers

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import gate_driver  # noqa: E402
import jalousie_core  # noqa: E402
import lef  # noqa: E402
import macro  # noqa: E402

RULE = "licon.15"
VARIANTS = {"jalousie": ("jalousie_core", "gate_driver", "jalousie_macro"),
            "jalousie_hp": ("jalousie_hp_core", "gate_driver_hp", "jalousie_hp_macro")}
EDGE_PAIR = re.compile(r"^edge-pair: \(([-\d.]+),([-\d.]+);([-\d.]+),([-\d.]+)\)/"
                       r"\(([-\d.]+),([-\d.]+);([-\d.]+),([-\d.]+)\)$")


@pytest.fixture(scope="module")
def kit_deck(tmp_path_factory):
    """The kit's sky130A.lydrc as a plain DRC script with its front-end rules on, on one thread."""
    source = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/drc/sky130A.lydrc"
    script = ElementTree.parse(source).getroot().findtext("text")
    for old, new in (("FEOL    = false", "FEOL    = true"), ("threads(4)", "threads(1)")):
        assert script.count(old) == 1, f"{source} no longer sets {old!r} once"
        script = script.replace(old, new)
    deck = tmp_path_factory.mktemp("deck") / "sky130A_feol.drc"
    deck.write_text(script)
    return deck


def run_deck(deck, gds, top_cell, folder):
    """licon.15 markers of the kit's deck on one GDS file."""
    klayout = shutil.which("klayout")
    assert klayout, "klayout is not on PATH"
    report = folder / f"{top_cell}.lyrdb"
    run = subprocess.run([klayout, "-b", "-rd", f"input={gds}", "-rd", f"report={report}",
                          "-r", str(deck)], capture_output=True, text=True, timeout=600)
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    return rule_markers(report, RULE, top_cell)


def gap(shape):
    """Distance between the two parallel edges of an edge-pair marker, um."""
    match = EDGE_PAIR.match(shape)
    assert match, shape
    x0, y0, x1, y1, x2, y2, x3, y3 = (float(value) for value in match.groups())
    assert (x0 == x1 and x2 == x3) or (y0 == y1 and y2 == y3), shape
    return round(abs(x2 - x0) if x0 == x1 else abs(y2 - y0), 4)


def draw_variant(core_module, variant, folder):
    """GDS files of a variant's core, gate driver and macro, drawn from the repository's schematics."""
    core, driver, block = VARIANTS[variant]
    paths = {name: folder / f"{name}.gds" for name in (core, driver, block)}
    core_module.draw(core_module.schematic_sizes(ROOT, core))[0].write(str(paths[core]))
    gate_driver.draw(gate_driver.schematic_stages(ROOT, driver))[0].write(str(paths[driver]))
    ports = lef.subckt_ports((ROOT / "circuits" / f"{block}.spice").read_text(), block)
    macro.draw(block, ports, str(paths[core]), core, str(paths[driver]), driver).write(str(paths[block]))
    return paths


@pytest.mark.parametrize("variant", VARIANTS)
def test_npc_holds_every_poly_contact(tmp_path, kit_deck, variant):
    for cell, gds in draw_variant(jalousie_core, variant, tmp_path).items():
        assert run_deck(kit_deck, gds, cell, tmp_path) == [], cell


def test_planted_npc_short_of_the_far_heads_is_found(tmp_path, kit_deck):
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "layout", copy / "layout")
    patch = ROOT / "tests/faults/npc_short_of_far_heads.patch"
    subprocess.run(["patch", "-s", "-p1", "-i", str(patch)], cwd=copy, check=True)
    spec = importlib.util.spec_from_file_location("planted_core", copy / "layout/jalousie_core.py")
    planted = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(planted)

    paths = draw_variant(planted, "jalousie", tmp_path)
    found = run_deck(kit_deck, paths["jalousie_core"], "jalousie_core", tmp_path)
    # the far head of the widest resistor in each arm's bank and in the antenna bleed
    assert sorted({cell for cell, _ in found}) == ["arm_m1", "arm_m2", "arm_m3", "arm_m4", "jalousie_core"]
    assert len(found) == 11
    assert {gap(shape) for _, shape in found} == {0.095}
    # and the macro, which places that core, shows the same markers
    assert len(run_deck(kit_deck, paths["jalousie_macro"], "jalousie_macro", tmp_path)) == 11


# The report reader

REPORT = """<?xml version="1.0" encoding="utf-8"?>
<report-database>
 <top-cell>block</top-cell>
 <categories>
  <category><name>licon.15</name></category>
  <category><name>licon.8</name></category>
 </categories>
 <items>
{items}
 </items>
</report-database>
"""
ITEM = """  <item>
   <category>'{rule}'</category>
   <cell>{cell}</cell>
   <values><value>edge-pair: (1.1,0.2;1.1,0.4)/({x},0.22;{x},0.38)</value></values>
  </item>"""


def report(tmp_path, *items):
    path = tmp_path / "block.lyrdb"
    path.write_text(REPORT.format(items="\n".join(ITEM.format(rule=rule, cell=cell, x=x) for rule, cell, x in items)))
    return path


def test_reader_picks_the_rule_alone(tmp_path):
    path = report(tmp_path, ("licon.15", "arm", 1.005), ("licon.8", "arm", 1.0), ("licon.15", "block", 1.05))
    found = rule_markers(path, "licon.15", "block")
    assert [cell for cell, _ in found] == ["arm", "block"]
    assert [gap(shape) for _, shape in found] == [0.095, 0.05]
    assert len(rule_markers(path, "licon.8", "block")) == 1
    assert rule_markers(report(tmp_path, ("licon.8", "arm", 1.0)), "licon.15", "block") == []


def test_reader_fails_on_a_report_it_cannot_judge(tmp_path):
    with pytest.raises(MeasurementError, match="can't read"):
        rule_markers(tmp_path / "none.lyrdb", "licon.15", "block")
    with pytest.raises(MeasurementError, match="not 'other'"):
        rule_markers(report(tmp_path), "licon.15", "other")
    with pytest.raises(MeasurementError, match="no rule licon.6"):
        rule_markers(report(tmp_path), "licon.6", "block")
    with pytest.raises(MeasurementError, match="no listed rule"):
        rule_markers(report(tmp_path, ("poly.7", "arm", 1.0)), "licon.15", "block")
    cut = report(tmp_path, ("licon.15", "arm", 1.005))
    cut.write_text(cut.read_text()[:-60])
    with pytest.raises(MeasurementError, match="not a KLayout report"):
        rule_markers(cut, "licon.15", "block")
    empty = report(tmp_path, ("licon.15", "arm", 1.005))
    empty.write_text(empty.read_text().replace("<values><value>edge-pair: (1.1,0.2;1.1,0.4)/(1.005,0.22;1.005,0.38)"
                                               "</value></values>", ""))
    with pytest.raises(MeasurementError, match="without one cell and one shape"):
        rule_markers(empty, "licon.15", "block")
