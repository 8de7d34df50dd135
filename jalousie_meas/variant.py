"""The variant that a bench measures, read from its top level and the netlist that signoff gives."""

import re
from dataclasses import dataclass
from functools import cached_property
from pathlib import Path

from .errors import MeasurementError
from .netlist import instance, logical_lines, subcircuits

TOP = "jalousie"
CORE_LABEL = "xcore"
DEVICE_MODELS = ("sky130_fd_pr__nfet_01v8", "nfet_01v8")
# the top level's ports and the bench's nets on them
BENCH_PORTS = {"tx": "tx", "ant": "ant", "rx": "rx", "en_tx": "en_tx", "en_rx": "en_rx", "vdd": "vdd", "vss": "0"}
# the core's RF pins, which end every chain of devices
PINS = ("tx", "ant", "rx", "tx_return", "rx_return")


@dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str
    source: str
    body: str
    well: str


def fingers(circuits, name, nets=None, prefix="", depth=0):
    """(drain, gate, source, body) of every nfet_01v8 under a subcircuit, in its own net names.

    Nets inside a subcircuit instance are named as ngspice names them, x1.net.
    """
    if depth > 10:
        raise MeasurementError(f"subcircuits nest more than ten deep at {prefix}")
    ports, lines = circuits[name]
    nets = nets or {port: port for port in ports}

    def outer(net):
        return net if net == "0" else nets.get(net, prefix + net)

    found = []
    for line in lines:
        if line[0].lower() not in "xm":
            continue
        label, nodes, model = instance(line)
        nodes = [outer(node) for node in nodes]
        if model in DEVICE_MODELS:
            if len(nodes) != 4:
                raise MeasurementError(f"'{line}' gives nfet_01v8 {len(nodes)} nodes, not four")
            found.append(tuple(nodes))
        elif line[0].lower() == "x" and model in circuits:
            inner = circuits[model][0]
            if len(inner) != len(nodes):
                raise MeasurementError(f"'{line}' joins {len(nodes)} nets to the {len(inner)} ports of {model}")
            found += fingers(circuits, model, dict(zip(inner, nodes)), f"{prefix}{label}.", depth + 1)
    return found


def devices(netlist_text, core):
    """The switch devices of the core: its nfet_01v8 fingers grouped by gate net and body net.

    A device is named after its body net body_NAME, and its deep n-well is dnw_NAME.
    Drain and source are its two other nets, the one earlier in the core's port list
    (or else in name order) taken as the drain, whichever way each finger was written.
    """
    circuits = subcircuits(netlist_text)
    if core not in circuits:
        raise MeasurementError(f"the netlist has no .subckt {core}")
    ports, lines = circuits[core]
    order = {port: index for index, port in enumerate(ports)}

    groups = {}
    for drain, gate, source, body in fingers(circuits, core):
        if drain == source:
            raise MeasurementError(f"a finger on gate {gate} has drain and source both on {drain}")
        groups.setdefault((gate, body), set()).update((drain, source))
    if not groups:
        raise MeasurementError(f"the {core} in the netlist holds no nfet_01v8")

    nets = set(ports)
    for line in lines:
        nets.update(field.lower() for field in line.split()[1:])

    found = {}
    for (gate, body), channel in groups.items():
        if len(channel) != 2:
            raise MeasurementError(f"the fingers on gate {gate} and body {body} join "
                                   f"{len(channel)} channel nets ({', '.join(sorted(channel))}), not two")
        drain, source = sorted(channel, key=lambda net: (order.get(net, len(order)), net))
        match = re.fullmatch(r"body_(\w+)", body)
        if not match:
            raise MeasurementError(f"body net {body} of gate {gate} is not named body_NAME")
        name = match[1]
        if name in found:
            raise MeasurementError(f"body {body} belongs to gates {found[name].gate} and {gate}")
        well = f"dnw_{name}"
        if well not in nets:
            raise MeasurementError(f"the {core} has no deep n-well {well} for body {body}")
        found[name] = Device(name, drain, gate, source, body, well)
    return [found[name] for name in sorted(found)]


def chains(found, pins=PINS):
    """Devices in series between two pins, each list in order from its end earlier in pins.

    Devices meet at inner nets, which are no pin. A lone device between two
    pins is a chain of one, and a stack of four a chain of four.
    """
    touching = {}
    for device in found:
        for net in (device.drain, device.source):
            if net not in pins:
                touching.setdefault(net, []).append(device)
    for net, members in touching.items():
        if len(members) != 2:
            raise MeasurementError(f"inner net {net} joins {len(members)} devices, not two")

    result, placed = [], set()
    for start in pins:
        for device in found:
            if device.name in placed or start not in (device.drain, device.source):
                continue
            chain, net = [], start
            while True:
                chain.append(device)
                placed.add(device.name)
                net = device.source if net == device.drain else device.drain
                if net in pins:
                    break
                device = next(other for other in touching[net] if other.name not in placed)
            result.append(((start, net), chain))
    left = [device.name for device in found if device.name not in placed]
    if left:
        raise MeasurementError(f"devices {', '.join(left)} reach no pin")
    return result


def include_files(path):
    """Files that a SPICE file names in .include lines, relative to its own folder."""
    found = []
    for line in logical_lines(Path(path).read_text()):
        fields = line.split(None, 1)
        if fields[0].lower() == ".include":
            if len(fields) < 2:
                raise MeasurementError(f"{path}: '{line}' names no file")
            found.append(Path(path).parent / fields[1].strip().strip("\"'"))
    return found


def top_file(root, top=TOP):
    return Path(root) / "circuits" / f"{top}.spice"


class Variant:
    """The top level in path, .subckt named as the file, around the core in the netlist that signoff gives."""

    def __init__(self, path, netlist_text, top=None):
        self.path = Path(path)
        self.top = top = top or self.path.stem
        self.text = self.path.read_text()
        self.cells = subcircuits(netlist_text)

        circuits = subcircuits(self.text)
        if top not in circuits:
            raise MeasurementError(f"{self.path.name} has no .subckt {top}")
        self.ports, self.lines = circuits[top]
        unknown = [port for port in self.ports if port not in BENCH_PORTS]
        if unknown or len(set(self.ports)) != len(BENCH_PORTS):
            raise MeasurementError(f".subckt {top} has ports {' '.join(self.ports)}, "
                                   f"not {' '.join(BENCH_PORTS)}")
        self.instances = [instance(line) for line in self.lines if line[0].lower() == "x"]
        self.netlist_text = netlist_text

    # The core is read only where a bench needs it, so a deck of the whole
    # switch can be written around any netlist that holds its cells.
    @cached_property
    def placed_core(self):
        """(nets, cell) of the top level's XCORE line, checked against the core in the netlist."""
        placed = [found for found in self.instances if found[0] == CORE_LABEL]
        if len(placed) != 1:
            raise MeasurementError(f".subckt {self.top} has {len(placed)} lines {CORE_LABEL.upper()}, not one")
        _, nodes, core = placed[0]
        if core not in self.cells:
            raise MeasurementError(f"the netlist has no .subckt {core}")
        if len(nodes) != len(self.cells[core][0]):
            raise MeasurementError(f"the top level joins {len(nodes)} nets to the "
                                   f"{len(self.cells[core][0])} ports of {core}")
        return nodes, core

    @property
    def core(self):
        return self.placed_core[1]

    @property
    def core_nodes(self):
        return self.placed_core[0]

    @property
    def core_ports(self):
        return self.cells[self.core][0]

    @property
    def joins(self):
        """{core port: net of the top level}."""
        return dict(zip(self.core_ports, self.core_nodes))

    @cached_property
    def devices(self):
        return devices(self.netlist_text, self.core)

    def dut(self, label="XDUT"):
        """The bench's line that places the top level on its own nets, VSS on ground."""
        return f"{label} {' '.join(BENCH_PORTS[port] for port in self.ports)} {self.top}"

    def circuit_lines(self):
        """The top level and every file it includes that holds no cell of the netlist, includes stripped.

        The cells themselves (core, wells, driver) come from the netlist.
        """
        texts = []
        for path in include_files(self.path):
            names = set(subcircuits(path.read_text()))
            if not names <= set(self.cells):
                texts.append(path.read_text())
        texts.append(self.text)
        return [re.sub(r"(?im)^\s*\.include\b.*$", "", text) for text in texts]

    def wells(self):
        """(label, nodes, cell) of the top level's one instance of a cell that holds diodes."""
        found = [placed for placed in self.instances if placed[2] in self.cells and placed[2] != self.core
                 and any(line[0].lower() == "d" for line in self.cells[placed[2]][1])]
        if len(found) != 1:
            raise MeasurementError(f".subckt {self.top} places {len(found)} cells of well diodes, not one")
        return found[0]

    def bench_nodes(self, nets, dut_label="xdut"):
        """{core net: node of the bench}, '0' for ground.

        A port of the core is probed at the net it joins in the top level
        (xdut.NET), or at the bench's own net where that is a port of the top
        level too. An inner net of the core is xdut.xcore.NET.
        """
        found = {}
        for net in nets:
            if net == "0":
                found[net] = "0"
            elif net in self.joins:
                joined = self.joins[net]
                found[net] = BENCH_PORTS[joined] if joined in self.ports else f"{dut_label}.{joined}"
            else:
                found[net] = f"{dut_label}.{CORE_LABEL}.{net}"
        return found

    def chains(self):
        return chains(self.devices, [pin for pin in PINS if pin in self.core_ports])
