"""The whole switch on the merged core against the same switch on every finger of the same extraction."""

import re
from pathlib import Path

from . import sparams
from .errors import MeasurementError
from .model import switch_deck
from .ngspice import run as ngspice_run
from .wrdata import read_wrdata

FINGERS = "build/merged/jalousie_core_fingers.spice"
CORE = re.compile(r"(?ims)^\.subckt\s+jalousie_core\b.*?^\.ends\b[^\n]*")
NETLISTS = ("merged", "fingers")
MODES = ("tx", "rx")
FIGURES = ("il_db", "isolation_db", "ant_s11_db")


def core_of(text, name):
    found = list(CORE.finditer(text))
    if len(found) != 1:
        raise MeasurementError(f"{name} holds {len(found)} subcircuits jalousie_core, not one")
    return found[0]


def with_core(netlist, fingers):
    """The netlist text with its jalousie_core replaced by the one in the per-finger netlist."""
    merged = core_of(netlist, "the netlist")
    replacement = core_of(fingers, "the per-finger netlist")[0]
    if replacement == merged[0]:
        raise MeasurementError("the netlist's jalousie_core is the per-finger one, so there is nothing to compare")
    return netlist[:merged.start()] + replacement + netlist[merged.end():]


def figures(results):
    """{netlist: {mode: sparams figures}} to every figure by name and difference_db, the largest gap."""
    found = {}
    for netlist in NETLISTS:
        for mode in MODES:
            for name in FIGURES:
                try:
                    found[f"{netlist}_{mode}_{name}"] = float(results[netlist][mode][name])
                except KeyError:
                    raise MeasurementError(f"no {name} of {mode} mode on the {netlist} netlist") from None
    found["difference_db"] = max(abs(found[f"merged_{mode}_{name}"] - found[f"fingers_{mode}_{name}"])
                                 for mode in MODES for name in FIGURES)
    return found


def measure(folder, header, netlist, root, fingers=FINGERS, ngspice="ngspice"):
    folder = Path(folder).resolve()
    header = Path(header).resolve()
    netlist = Path(netlist).resolve()
    fingers = Path(root, fingers)
    try:
        texts = netlist.read_text(), fingers.read_text()
    except OSError as error:
        raise MeasurementError(f"cannot read {error.filename}: {error.strerror}") from None

    copy = folder / "fingers_cells.spice"
    copy.write_text(with_core(*texts))

    # each netlist in a folder of its own, since the decks name their output files
    results = {}
    for name, cells in zip(NETLISTS, (netlist, copy)):
        place = folder / name
        place.mkdir(exist_ok=True)
        results[name] = {}
        for mode in MODES:
            ngspice_run(place, f"switch_{mode}", switch_deck(mode, header, cells, root), ngspice)
            network = sparams.network(read_wrdata(place / f"switch_{mode}.txt"))
            results[name][mode] = sparams.measure(network, mode)
    return figures(results)
