"""The whole switch on the merged core against the same switch on every finger of the same extraction."""

import inspect
import re
from pathlib import Path

from . import sparams
from .errors import MeasurementError
from .model import switch_deck
from .ngspice import run as ngspice_run
from .variant import include_files
from .wrdata import read_wrdata

TOP = "jalousie"
FINGERS = "build/merged/jalousie_core_fingers.spice"
NETLISTS = ("merged", "fingers")
MODES = ("tx", "rx")
FIGURES = ("il_db", "isolation_db", "ant_s11_db")


def core_name(root, top=TOP):
    """The cell of the core, from the one XCORE line of circuits/<top>.spice and the files it includes."""
    path = Path(root, "circuits", f"{top}.spice")
    try:
        text = "\n".join(source.read_text() for source in [path, *include_files(path)])
    except OSError as error:
        raise MeasurementError(f"cannot read {error.filename}: {error.strerror}") from None
    text = re.sub(r"\n\+", " ", text)
    found = re.findall(r"(?im)^XCORE\s.*$", text)
    if len(found) != 1:
        raise MeasurementError(f"{path} and the files it includes have {len(found)} XCORE lines, not one")
    words = [word for word in found[0].split() if "=" not in word]
    return words[-1]


def core_of(text, name, core):
    found = list(re.finditer(rf"(?ims)^\.subckt\s+{re.escape(core)}\b.*?^\.ends\b[^\n]*", text))
    if len(found) != 1:
        raise MeasurementError(f"{name} holds {len(found)} subcircuits {core}, not one")
    return found[0]


def with_core(netlist, fingers, core="jalousie_core"):
    """The netlist text with its core replaced by the one in the per-finger netlist."""
    merged = core_of(netlist, "the netlist", core)
    replacement = core_of(fingers, "the per-finger netlist", core)[0]
    if replacement == merged[0]:
        raise MeasurementError(f"the netlist's {core} is the per-finger one, so there is nothing to compare")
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


def whole_switch(mode, header, cells, root, top=TOP):
    """The S-parameter deck of the whole switch at the given top level."""
    if top == TOP:
        return switch_deck(mode, header, cells, root)
    # The shared deck writer places jalousie alone until it is given a top level.
    if "top" not in inspect.signature(switch_deck).parameters:
        raise MeasurementError(f"the whole switch's deck writer places only {TOP}, so {top} cannot be checked")
    return switch_deck(mode, header, cells, root, top=top)


def measure(folder, header, netlist, root, fingers=FINGERS, ngspice="ngspice", top=TOP):
    folder = Path(folder).resolve()
    header = Path(header).resolve()
    netlist = Path(netlist).resolve()
    fingers = Path(root, fingers)
    core = core_name(root, top)
    try:
        texts = netlist.read_text(), fingers.read_text()
    except OSError as error:
        raise MeasurementError(f"cannot read {error.filename}: {error.strerror}") from None

    copy = folder / "fingers_cells.spice"
    copy.write_text(with_core(*texts, core))

    # each netlist in a folder of its own, since the decks name their output files
    results = {}
    for name, cells in zip(NETLISTS, (netlist, copy)):
        place = folder / name
        place.mkdir(exist_ok=True)
        results[name] = {}
        for mode in MODES:
            ngspice_run(place, f"switch_{mode}", whole_switch(mode, header, cells, root, top), ngspice)
            network = sparams.network(read_wrdata(place / f"switch_{mode}.txt"))
            results[name][mode] = sparams.measure(network, mode)
    return figures(results)
