#!/usr/bin/env python3
"""Curves and tables of the datasheet from whole sign-off runs of both variants (make datasheet)."""

import argparse
import csv
import json
import math
import re
import shlex
import subprocess
import sys
import tempfile
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from jalousie_meas import compression, intermod, model, sparams, stress, switching  # noqa: E402
from jalousie_meas import decks  # noqa: E402
from jalousie_meas.decks import RUN_DECK, read_deck  # noqa: E402
from jalousie_meas.errors import MeasurementError  # noqa: E402
from jalousie_meas.tones import Waveform  # noqa: E402
from jalousie_meas.wrdata import read_wrdata  # noqa: E402

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold")
COLOURS = {"tt": "black", "ss_hot": "tab:red", "ss_cold": "tab:blue", "ff_hot": "tab:orange", "ff_cold": "tab:cyan"}
BAND = (2.402e9, 2.480e9)
RECEIVER_NF_DB = 6.0
# L1 over the inductor sweep, L2 kept at its ratio to L1
INDUCTANCES = np.geomspace(1e-9, 100e-9, 161)
LOSS_MARGIN_DB = 0.05
TOLERANCE = 0.05
T0 = 290.0
DPI = 90
# The layout script draws the core's outline on sky130's prBoundary layer
BOUNDARY_LAYER = (235, 4)
# A rated power this close to the top of the stress sweep is the sweep's top, a bound
SWEEP_TOP_DB = 0.05

# Rows of the locked limits, by name
LOCKED = tomllib.loads((ROOT / "signoff" / "jalousie.limits.toml").read_text())
ROWS = {row["name"]: row for row in LOCKED["spec"]}


# Configurations

def configuration(path):
    """A signoff configuration with its included files, and the name that its runs carry."""
    path = Path(path)
    data = tomllib.loads(path.read_text())
    included = data.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        extra = configuration(ROOT / name)
        for key in ("spec", "corner"):
            data[key] = extra.get(key, []) + data.get(key, [])
    data.setdefault("name", path.stem)
    data["path"] = path
    return data


def configuration_named(name, folder=ROOT / "signoff"):
    found = [data for data in map(configuration, sorted(Path(folder).glob("*.toml")))
             if data["name"] == name and data.get("bench")]
    if len(found) != 1:
        raise MeasurementError(f"{len(found)} configurations in {folder} are named {name}, not one")
    return found[0]


def option(command, flag, default=None):
    """The value that a command line gives a flag, or default where it gives none."""
    # signoff keeps the bench's command as one quoted word of a shell line
    words = [part for word in shlex.split(command) for part in shlex.split(word)]
    for index, word in enumerate(words):
        if word == flag and index + 1 < len(words):
            return words[index + 1]
        if word.startswith(flag + "="):
            return word.split("=", 1)[1]
    if default is None:
        raise MeasurementError(f"'{command}' gives no {flag}")
    return default


# Runs

class Run:
    """One whole run of a variant's configuration and of its core's, and what each bench wrote at each corner."""

    def __init__(self, folder, core_folder, name):
        self.folder = Path(folder)
        self.core_folder = Path(core_folder)
        self.name = name
        self.rows = read_values(self.folder)
        self.core_rows = read_values(self.core_folder)
        self.config = configuration_named(report_name(self.folder))
        self.core_config = configuration_named(report_name(self.core_folder))
        self.limits = {row["name"]: row for row in self.config["spec"]}
        self.core_limits = {row["name"]: row for row in self.core_config["spec"]}
        self.corners = {corner["name"]: corner for corner in self.config["corner"]}
        if tuple(self.corners) != CORNERS:
            raise MeasurementError(f"{self.config['path']} has the corners {list(self.corners)}, "
                                   f"not {list(CORNERS)}")

        # what sets the variant: the top level and the PA's rated power that its benches were given
        self.top = option(self.command("model"), "--top", model.TOP)
        if option(self.command("stress"), "--top", model.TOP) != self.top:
            raise MeasurementError(f"{self.folder}: the stress and model benches ran different top levels")
        self.pa_dbm = float(option(self.command("stress"), "--dbm"))
        top_deck = self.bench("top", "tt") / RUN_DECK
        self.top_pa_dbm = float(decks.param(read_deck(top_deck).lines, "{pa_dbm}", top_deck))
        cells = [cell["name"] for cell in self.core_config.get("cell", []) if "layout" in cell]
        if len(cells) != 1:
            raise MeasurementError(f"{self.core_config['path']} draws {len(cells)} cells, not one")
        self.core = cells[0]
        self.variant = self.top

    @property
    def suffix(self):
        """What the variant's own files add to jalousie's names: '' or '_hp'."""
        return self.top[len(model.TOP):]

    def command(self, bench, corner="tt"):
        path = self.bench(bench, corner) / "command.log.cmd"
        if not path.is_file():
            raise MeasurementError(f"{path}: the run kept no command line of {bench}")
        return path.read_text()

    def bench(self, bench, corner):
        folder = self.folder / "spec" / bench / corner
        if not folder.is_dir():
            raise MeasurementError(f"{folder}: the run has no {bench} at {corner}")
        return folder

    def figures(self, bench, corner, folder=None):
        """{name: value} of every 'name = number' line that a bench printed at a corner, in printed order."""
        folder = folder or self.bench(bench, corner)
        for name in ("post.log", "command.log"):
            log = folder / name
            if log.is_file():
                found = {key: float(value) for key, value in
                         re.findall(r"(?m)^(\w+) = ([-+0-9.eE]+|nan|inf)\s*$", log.read_text())}
                if found:
                    return found
        raise MeasurementError(f"{folder}: no figures printed")

    def figure(self, bench, name):
        """{corner: value} of a figure that a bench printed at every corner."""
        values = {}
        for corner in CORNERS:
            found = self.figures(bench, corner)
            if name not in found:
                raise MeasurementError(f"{self.folder}: {bench} printed no {name} at {corner}")
            values[corner] = found[name]
        return values

    def row(self, name, corner):
        try:
            return self.rows[name][corner]
        except KeyError:
            raise MeasurementError(f"{self.folder}: no value of row {name} at {corner}") from None

    def by_corner(self, name):
        return {corner: self.row(name, corner) for corner in CORNERS}

    def core_row(self, name, corner):
        try:
            return self.core_rows[name][corner]
        except KeyError:
            raise MeasurementError(f"{self.core_folder}: no value of row {name} at {corner}") from None

    def model_parameters(self, corner):
        path = self.bench("model", corner) / "jalousie_model_params.json"
        data = json.loads(path.read_text())
        for arm in data["elements"]["arm"].values():
            for key in ("off", "on", "drain", "source"):
                arm[key] = tuple(arm[key])
        data["elements"]["pin"] = {pin: tuple(value) for pin, value in data["elements"]["pin"].items()}
        if set(data.get("mode_drive", ())) != set(model.ENABLES):
            raise MeasurementError(f"{path}: no mode drive of every enable state, from a model bench older "
                                   f"than the gate levels")
        return data

    def parts(self):
        """L1, L2 and the path resistances as the top level sets them, checked against the run's model bench."""
        parts = model.off_core(ROOT, self.top)
        for corner in CORNERS:
            used = self.model_parameters(corner)["parts"]
            for name in ("l1", "l2"):
                if not math.isclose(used[name], parts[name], rel_tol=1e-9):
                    raise MeasurementError(f"the model bench at {corner} took {name.upper()} as "
                                           f"{used[name] * 1e9:.4g} nH, but circuits/{self.top}.spice sets "
                                           f"{parts[name] * 1e9:.4g} nH")
        return parts

    def outline(self):
        """(width, height) in um of the drawn core that the core run checked."""
        path = self.core_folder / "cells" / self.core / "flat.gds"
        if not path.is_file():
            raise MeasurementError(f"{path}: the core run kept no GDS of {self.core}")
        return gds_outline(path)


def read_values(folder):
    """{row: {corner: value}} of a whole run's values.csv."""
    values = Path(folder) / "spec" / "values.csv"
    if not values.is_file():
        raise MeasurementError(f"{values}: no values of a whole run")
    rows = {}
    with values.open() as handle:
        for record in csv.DictReader(handle):
            if record["value"] != "":
                rows.setdefault(record["row"], {})[record["where"]] = float(record["value"])
    return rows


def report_name(folder):
    path = Path(folder) / "report.json"
    if not path.is_file():
        raise MeasurementError(f"{path}: no report, so the run is not complete")
    return json.loads(path.read_text())["name"]


def gds_outline(path, layer=BOUNDARY_LAYER):
    """(width, height) in um of the boundary drawn on layer in the GDS's one top cell."""
    import klayout.db as db

    layout = db.Layout()
    layout.read(str(path))
    tops = layout.top_cells()
    if len(tops) != 1:
        raise MeasurementError(f"{path} has {len(tops)} top cells, not one")
    index = layout.find_layer(*layer)
    box = None if index is None else tops[0].dbbox_per_layer(index)
    if box is None or box.empty():
        raise MeasurementError(f"{path} has no boundary on layer {layer[0]}/{layer[1]}")
    return box.width(), box.height()


# Corners

def spread(values):
    return min(values.values()), values["tt"], max(values.values())


def worst(values, lowest):
    """(corner, value) of the lowest or highest figure over the corners, a tie going to the earlier corner."""
    order = sorted(values, key=lambda corner: CORNERS.index(corner) if corner in CORNERS else len(CORNERS))
    pick = min if lowest else max
    corner = pick(order, key=lambda name: values[name])
    return corner, values[corner]


def bound_text(value, bound, digits=1):
    """A power in dBm, '> +22.0' where it is only a lower bound."""
    return f"> {value:+.{digits}f}" if bound else f"{value:.{digits}f}"


def spread_text(values, digits, bounds=None, corner=False):
    """Min, Typ and Max cells over the corners.

    A corner flagged in bounds is only a lower bound, so Min and Typ are
    marked where their own corner is one, and Max wherever any corner is.
    corner puts the corner of the lowest figure beside Min.
    """
    bounds = bounds or {}
    low_corner, low = worst(values, lowest=True)
    _, high = worst(values, lowest=False)
    cells = [bound_text(low, bounds.get(low_corner, False), digits),
             bound_text(values["tt"], bounds.get("tt", False), digits),
             bound_text(high, any(bounds.values()), digits)]
    if corner:
        cells[0] += f" ({low_corner})"
    return cells


# Inductors

def scaled_parts(parts, l1):
    """The parts with L1 set to l1 and L2 scaled with it, so their ratio stays as drawn."""
    scale = l1 / parts["l1"]
    return dict(parts, l1=l1, l2=parts["l2"] * scale)


def inductor_sweep(run):
    """{corner: {figure: array over INDUCTANCES}} from the model's equations, L1 swept and L2 scaled with it."""
    band = np.linspace(*BAND, 14)
    result = {}
    for corner in CORNERS:
        data = run.model_parameters(corner)
        drive = data["mode_drive"]
        figures = {name: [] for name in ("tx_loss", "rx_loss", "isolation", "match")}
        for inductance in INDUCTANCES:
            parts = scaled_parts(data["parts"], inductance)
            tx = model.network(data["elements"], parts, drive["tx"])
            rx = model.network(data["elements"], parts, drive["rx"])
            figures["tx_loss"].append(-db(tx["s_ant_tx"]))
            figures["rx_loss"].append(-db(rx["s_rx_ant"]))
            isolation, match = [], []
            for freq in band:
                tx = model.network(data["elements"], parts, drive["tx"], freq)
                rx = model.network(data["elements"], parts, drive["rx"], freq)
                # in RX mode the TX port's leak is S_tx,ant, and the reciprocal S_tx,rx equals S_rx,tx
                isolation.append(min(-db(tx["s_rx_tx"]), -db(tx["s_rx_ant"]),
                                     -db(rx["s_tx_ant"]), -db(rx["s_rx_tx"])))
                match.append(max(db(tx["s_ant_ant"]), db(rx["s_ant_ant"])))
            figures["isolation"].append(min(isolation))
            figures["match"].append(max(match))
        result[corner] = {name: np.array(values) for name, values in figures.items()}
    return result


def rows_hold(sweep):
    """Where every row holds at every corner, over INDUCTANCES."""
    good = np.ones(INDUCTANCES.size, dtype=bool)
    for figures in sweep.values():
        good &= figures["tx_loss"] <= ROWS["tx_insertion_loss"]["max"]
        good &= figures["rx_loss"] <= ROWS["rx_insertion_loss"]["max"]
        good &= figures["isolation"] >= max(ROWS["tx_isolation"]["min"], ROWS["rx_isolation"]["min"])
        good &= figures["match"] <= min(ROWS["tx_antenna_return_loss"]["max"], ROWS["rx_antenna_return_loss"]["max"])
    return good


def loss_holds(sweep, nominal, margin=LOSS_MARGIN_DB):
    """Where TX and RX loss stay within margin of their value at the nominal L1, at every corner."""
    good = np.ones(INDUCTANCES.size, dtype=bool)
    for figures in sweep.values():
        for name in ("tx_loss", "rx_loss"):
            at_nominal = np.interp(nominal, INDUCTANCES, figures[name])
            good &= figures[name] <= at_nominal + margin
    return good


def inductor_range(good, nominal):
    """Lowest and highest L1 of the run of good points around the nominal L1, and whether each is the sweep's end."""
    centre = int(np.argmin(np.abs(INDUCTANCES - nominal)))
    if not good[centre]:
        raise MeasurementError(f"the criterion does not hold at {nominal * 1e9:.3g} nH in the model's sweep")
    low = centre
    while low > 0 and good[low - 1]:
        low -= 1
    high = centre
    while high < INDUCTANCES.size - 1 and good[high + 1]:
        high += 1
    return INDUCTANCES[low], INDUCTANCES[high], low == 0, high == INDUCTANCES.size - 1


@dataclass
class Tanks:
    """A variant's inductor sweep and the ranges of L1 read from it."""
    parts: dict
    sweep: dict
    rows_span: tuple
    loss_span: tuple

    @property
    def ratio(self):
        return self.parts["l2"] / self.parts["l1"]


def tanks_of(run):
    parts = run.parts()
    sweep = inductor_sweep(run)
    return Tanks(parts, sweep, inductor_range(rows_hold(sweep), parts["l1"]),
                 inductor_range(loss_holds(sweep, parts["l1"]), parts["l1"]))


def nh(value):
    return f"{value * 1e9:.3g} nH"


def span_text(span, ratio=1.0):
    """An L1 range, and L2's beside it where the two differ."""
    low, high, low_edge, high_edge = span
    text = f"{'below ' if low_edge else ''}{low * 1e9:.1f} to {high * 1e9:.1f} nH"
    if not math.isclose(ratio, 1.0):
        text = f"L1 {text}, L2 {low * ratio * 1e9:.1f} to {high * ratio * 1e9:.1f} nH"
    return text + (" (the sweep ends there)" if high_edge else "")


def tolerance_text(span, nominal):
    low, high, _, high_edge = span
    return (f"-{(nominal - low) / nominal * 100:.0f} %, +{(high - nominal) / nominal * 100:.0f} %"
            f"{' or more' if high_edge else ''}")


def self_resonance(span, nominal):
    """Lowest self-resonant frequency that keeps a +TOLERANCE part at the band's top inside span.

    An inductor with self-resonance f_r looks like L / (1 - (f / f_r)^2) at f.
    """
    ratio = nominal * (1 + TOLERANCE) / span[1]
    return BAND[1] / math.sqrt(1 - ratio)


def inductor_table(runs, tanks):
    def value_text(found):
        parts = found.parts
        if math.isclose(found.ratio, 1.0):
            return f"{nh(parts['l1'])}, L1 and L2 alike"
        return f"L1 {nh(parts['l1'])}, L2 {nh(parts['l2'])}"

    def loss_text(found):
        tt = found.sweep["tt"]["tx_loss"]
        nominal = found.parts["l1"]
        at = [float(np.interp(value, INDUCTANCES, tt)) for value in (nominal, 2 * nominal)]
        return f"{at[0]:.3f} and {at[1]:.3f} dB at L1 {nh(nominal)} and {nh(2 * nominal)}"

    lines = [("Value", value_text, "set by the top level"),
             ("Q at 2.44 GHz", lambda found: f"{found.parts['l1_q']:g}", "every bench and the model"),
             ("L that keeps every row at every corner",
              lambda found: span_text(found.rows_span, found.ratio),
              f"model sweep of L1 from {INDUCTANCES[0] * 1e9:.0f} to {INDUCTANCES[-1] * 1e9:.0f} nH"),
             ("Tolerance that keeps every row",
              lambda found: tolerance_text(found.rows_span, found.parts["l1"]), "with no self-resonance"),
             (f"L within {LOSS_MARGIN_DB} dB of the nominal loss",
              lambda found: span_text(found.loss_span, found.ratio), "TX and RX loss at every corner"),
             ("Lowest self-resonant frequency",
              lambda found: f"{self_resonance(found.rows_span, found.parts['l1']) / 1e9:.1f} GHz",
              f"+{TOLERANCE * 100:.0f} % part at 2.48 GHz inside the range that keeps every row"),
             ("TX loss at tt, nominal and twice nominal", loss_text, "model sweep")]
    rows = [(label, *(text(found) for found in tanks), note) for label, text, note in lines]
    return rst_table(("Part", *(run.variant for run in runs), "Note"), rows)


# Curves

def db(value):
    return 20 * np.log10(np.abs(value))


def finish(figure, path, runs, title=None):
    """Title, a footer naming the runs, and the PNG."""
    if title:
        figure.suptitle(title, fontsize=10)
    footer = "\n".join(f"{run.variant}: {run.name}" for run in runs)
    bottom = (8 * len(runs) + 4) / (72 * figure.get_figheight())
    figure.tight_layout(rect=(0, bottom, 1, 1))
    figure.text(0.01, 0.008, footer, fontsize=6, color="dimgrey", va="bottom")
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


def limit_of(run, name):
    row = run.limits[name]
    return row.get("min", row.get("max"))


def sparams_figure(run, path):
    figure, axes = plt.subplots(2, 3, figsize=(10, 5.8), sharex=True)
    titles = {"tx": ("TX to ANT loss", "Isolation into RX", "ANT |S11|"),
              "rx": ("ANT to RX loss", "Isolation into TX", "ANT |S11|")}
    for row, mode in enumerate(("tx", "rx")):
        paths = sparams.PATHS[mode]
        for corner in CORNERS:
            net = sparams.network(read_wrdata(run.bench(f"sp_{mode}", corner) / "sparams.txt"))
            freq = net.f / 1e9
            to, source = paths["through"]
            loss = -db(net.s[:, to - 1, source - 1])
            leak = np.max([db(net.s[:, a - 1, b - 1]) for a, b in paths["off"]], axis=0)
            match = db(net.s[:, 1, 1])
            for column, values in enumerate((loss, -leak, match)):
                axes[row, column].plot(freq, values, color=COLOURS[corner], label=corner)
        for column in range(3):
            axis = axes[row, column]
            axis.set_title(f"{mode.upper()} mode: {titles[mode][column]}", fontsize=9)
            axis.set_ylabel("dB", fontsize=8)
            axis.tick_params(labelsize=8)
            axis.grid(alpha=0.3)
        axes[row, 0].set_ylim(0, max(0.8, axes[row, 0].get_ylim()[1]))
        axes[row, 1].axhline(limit_of(run, f"{mode}_isolation"), color="grey", linestyle="--", linewidth=0.8)
        axes[row, 2].axhline(limit_of(run, f"{mode}_antenna_return_loss"), color="grey", linestyle="--",
                             linewidth=0.8)
    for axis in axes[1]:
        axis.set_xlabel("GHz", fontsize=8)
    axes[0, 0].legend(fontsize=7)
    finish(figure, path, [run], f"{run.variant}, extracted core, sp_tx and sp_rx benches (dashed: limits)")


def compression_curves(run, corner):
    """Available input power and gain of the p1db bench's steps, and the model's limiter there."""
    folder = run.bench("p1db", corner)
    power, gain, _ = compression.deck_gains(read_wrdata(folder / "p1db.txt"), read_deck(folder / RUN_DECK),
                                            2.44e9, 100e-9, 25e-9, "pa_emf", "ant", 50.0)
    rapp = run.model_parameters(corner)["rapp"]
    model_gain = -run.figures("model", corner)["model_tx_il_db"]
    amplitude = np.sqrt(2 * 50.0 * 1e-3 * 10 ** (power / 10))
    limited = model_gain - (10 / rapp["p"]) * np.log10(1 + (amplitude / rapp["a_sat"]) ** (2 * rapp["p"]))
    return power, gain, limited


def p1db_limits(run):
    """The P1dB that the variant's gating rows ask for, dBm."""
    return sorted({row["min"] for row in run.limits.values()
                   if row.get("figure") == "p1db.p1db_dbm" and not row.get("stretch")})


def compression_figure(runs, path):
    figure, axes = plt.subplots(1, len(runs), figsize=(5 * len(runs), 4.2), sharey=True)
    for axis, run in zip(np.atleast_1d(axes), runs):
        for corner in CORNERS:
            power, gain, limited = compression_curves(run, corner)
            axis.plot(power, gain, color=COLOURS[corner], marker="o", markersize=3, label=corner)
            axis.plot(power, limited, color=COLOURS[corner], linestyle=":", linewidth=1)
        for limit in p1db_limits(run):
            axis.axvline(limit, color="grey", linestyle="--", linewidth=0.8)
        axis.axvline(run.pa_dbm, color="green", linestyle="--", linewidth=0.8)
        limits = ", ".join(f"{limit:+g}" for limit in p1db_limits(run))
        axis.set_title(f"{run.variant}: PA rated {run.pa_dbm:+g} dBm (green),\nP1dB limit {limits} dBm (grey)",
                       fontsize=9)
        axis.set_xlabel("Available PA power, dBm")
        axis.grid(alpha=0.3)
        axis.legend(fontsize=7, loc="lower left")
    np.atleast_1d(axes)[0].set_ylabel("TX to ANT gain, dB")
    finish(figure, path, runs, "Compression: p1db bench on the extracted core (solid), model (dotted)")


def transistor_switching(run, corner="tt", window=25e-9, stride=5e-9):
    table = read_wrdata(run.bench("top", corner) / "top.txt")
    time = table.expect_scale("time")
    pa, antenna = Waveform(time, table.real("pa_emf"), "pa_emf"), Waveform(time, table.real("ant_emf"), "ant_emf")
    ant, rx = Waveform(time, table.real("ant"), "ant"), Waveform(time, table.real("rx"), "rx")
    starts = np.arange(time[0], time[-1] - window, stride)

    tx = np.array([switching.window_loss(pa, ant, 2.44e9, start, window, 50.0) for start in starts])
    rx_loss = np.array([switching.window_loss(antenna, rx, 2.40e9, start, window, 50.0) for start in starts])
    mode = np.interp(starts + window, time, table.real("mode"))
    return (starts + window) * 1e9, tx, rx_loss, mode


def model_switching(run, corner="tt"):
    """The sequencer and the model at a corner's parameters through the top bench's mode changes."""
    with tempfile.TemporaryDirectory() as folder:
        binary = Path(folder) / "switching.vvp"
        sources = [ROOT / "tb/jalousie_model_switching_tb.sv", ROOT / "tb/jalousie_switch_paths.sv",
                   ROOT / "rtl/jalousie_seq.sv", ROOT / "model/jalousie_model.sv"]
        subprocess.run(["iverilog", "-g2012", "-Wno-timescale", "-I", str(run.bench("model", corner)),
                        "-o", str(binary), *map(str, sources)], check=True)
        text = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, check=True).stdout
    rows = [line.split() for line in text.splitlines()[1:] if re.match(r"^\d+ ", line)]
    if len(rows) < 2000:
        raise MeasurementError(f"the model switching testbench printed {len(rows)} rows")
    data = np.array([[float(row[0]), float(row[4]), float(row[5])] for row in rows])
    return data[:, 0], data[:, 1], data[:, 2]


def switching_figure(run, path):
    time, tx, rx, mode = transistor_switching(run)
    model_time, model_tx, model_rx = model_switching(run)
    figure, axes = plt.subplots(2, 1, figsize=(8, 5.2), sharex=True)
    for axis, loss, model_loss, name in ((axes[0], tx, model_tx, "TX to ANT"), (axes[1], rx, model_rx, "ANT to RX")):
        axis.plot(time, loss, color="black", label="whole circuit on transistors (top bench, 25 ns windows)")
        axis.plot(model_time, model_loss, color="tab:red", linestyle=":", label="sequencer RTL and model")
        axis.set_ylim(-1, 50)
        axis.set_ylabel(f"{name} loss, dB", fontsize=8)
        axis.grid(alpha=0.3)
        mode_axis = axis.twinx()
        mode_axis.plot(time, mode, color="tab:blue", linewidth=0.8)
        mode_axis.set_ylabel("mode, V", fontsize=8, color="tab:blue")
    axes[0].legend(fontsize=7, loc="center right")
    axes[1].set_xlabel("ns (window end for the transistors)")
    finish(figure, path, [run], f"{run.variant} at tt, extracted core, PA at {run.top_pa_dbm:+g} dBm, default gap:\n"
                                "RX, TX at 700.6 ns, RX at 1500.6 ns")


def inductor_figure(runs, tanks, path):
    figure, axes = plt.subplots(len(runs), 3, figsize=(10, 3.3 * len(runs)), squeeze=False)
    for row, (run, found) in enumerate(zip(runs, tanks)):
        nominal = found.parts["l1"]
        henry = INDUCTANCES * 1e9
        for corner, figures in found.sweep.items():
            axes[row, 0].plot(henry, figures["tx_loss"], color=COLOURS[corner], label=f"{corner} TX")
            axes[row, 0].plot(henry, figures["rx_loss"], color=COLOURS[corner], linestyle="--")
            axes[row, 1].plot(henry, figures["isolation"], color=COLOURS[corner])
            axes[row, 2].plot(henry, figures["match"], color=COLOURS[corner])
        parts = found.parts
        values = (f"L1 = L2 = {nh(nominal)}" if math.isclose(found.ratio, 1.0)
                  else f"L1 {nh(nominal)}, L2 {nh(parts['l2'])}")
        low, high = found.rows_span[:2]
        axes[row, 0].set_title(f"{run.variant}, {values}: every row holds\n"
                               f"for L1 from {low * 1e9:.1f} to {high * 1e9:.1f} nH "
                               f"({tolerance_text(found.rows_span, nominal)})", fontsize=8)
        axes[row, 1].set_title("Worst isolation in the band", fontsize=9)
        axes[row, 2].set_title("Worst ANT |S11| in the band", fontsize=9)
        axes[row, 1].axhline(max(limit_of(run, "tx_isolation"), limit_of(run, "rx_isolation")),
                             color="grey", linestyle="--", linewidth=0.8)
        axes[row, 2].axhline(min(limit_of(run, "tx_antenna_return_loss"), limit_of(run, "rx_antenna_return_loss")),
                             color="grey", linestyle="--", linewidth=0.8)
        ratio = "L1" if math.isclose(found.ratio, 1.0) else f"{found.ratio:.3g} L1"
        for axis in axes[row]:
            axis.axvline(nominal * 1e9, color="green", linewidth=0.8)
            axis.axvspan(found.rows_span[0] * 1e9, found.rows_span[1] * 1e9, color="green", alpha=0.07)
            axis.set_xscale("log")
            axis.set_xlabel(f"L1, nH (L2 = {ratio})", fontsize=8)
            axis.tick_params(labelsize=8)
            axis.grid(alpha=0.3)
        axes[row, 0].set_ylabel("Loss at 2.44 GHz, dB (TX solid, RX dashed)", fontsize=7)
        axes[row, 0].legend(fontsize=6)
    finish(figure, path, runs, "L1 and L2 scaled together in the model's equations at each corner's parameters\n"
                               "(green: the nominal L1 and the range that keeps every row)")


# Tables

def added_noise_figure(net, kelvin):
    """Noise figure of the RX path, ANT to RX with TX terminated, at a physical temperature.

    A passive network at kelvin has the noise temperature (1/Ga - 1) kelvin,
    with Ga its available gain from a 50 ohm source.
    """
    index = int(np.argmin(np.abs(net.f - 2.44e9)))
    s21 = net.s[index, 2, 1]
    s22 = net.s[index, 2, 2]
    available = abs(s21) ** 2 / (1 - abs(s22) ** 2)
    return 10 * math.log10(1 + (1 / available - 1) * kelvin / T0), -10 * math.log10(available)


def fmt(value, digits):
    return "" if value is None else f"{value:.{digits}f}"


def rst_table(header, rows, groups=None):
    """A simple reST table, with groups of (label, columns) spanning the header's columns above it."""
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    if groups:
        index = 0
        for label, span in groups:
            covered = sum(widths[index:index + span]) + 2 * (span - 1)
            if len(label) > covered:
                widths[index + span - 1] += len(label) - covered
            index += span

    def line(cells):
        return "  ".join(str(cell).ljust(width) for cell, width in zip(cells, widths)).rstrip()

    rule = "  ".join("=" * width for width in widths)
    lines = [rule]
    if groups:
        labels, dashes, index = [], [], 0
        for label, span in groups:
            covered = sum(widths[index:index + span]) + 2 * (span - 1)
            labels.append(label.ljust(covered))
            dashes.append("-" * covered)
            index += span
        lines += ["  ".join(labels).rstrip(), "  ".join(dashes)]
    lines += [line(header), rule, *(line(row) for row in rows), rule]
    return "\n".join(lines)


def titled(title, table):
    """A table under the table directive, so that it carries its own title."""
    return f".. table:: {title}\n\n" + "\n".join(f"   {line}" if line else "" for line in table.splitlines())


def number_text(value, scale=1):
    return str(value * scale) if scale != 1 else str(value)


def limit_text(row, scale=1):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        text = f"{number_text(low, scale)} to {number_text(high, scale)}"
    elif low is not None:
        text = f">= {number_text(low, scale)}"
    else:
        text = f"<= {number_text(high, scale)}"
    notes = []
    if row.get("stretch"):
        notes.append("stretch")
    if "corners" in row and tuple(row["corners"]) != CORNERS:
        notes.append(", ".join(row["corners"]))
    return text + (f" ({', '.join(notes)})" if notes else "")


def strictest(rows):
    """One row with the tightest min and max of rows that apply at the same corners, stretch apart."""
    merged = {}
    for row in rows:
        key = (bool(row.get("stretch")), tuple(row.get("corners", CORNERS)))
        found = merged.setdefault(key, dict(row))
        if "min" in row:
            found["min"] = max(found.get("min", row["min"]), row["min"])
        if "max" in row:
            found["max"] = min(found.get("max", row["max"]), row["max"])
    return list(merged.values())


@dataclass
class Line:
    """A line of the electrical table: how to read it from a run, and the rows that it stands for."""
    label: str
    unit: str
    source: str
    bench: str
    read: object
    digits: int = 2
    rows: tuple = ()
    covers: tuple = ()
    scale: float = 1
    corner: bool = False


def electrical_lines():
    def row(name, scale=1):
        return lambda run: {corner: value * scale for corner, value in run.by_corner(name).items()}

    def figure(bench, name):
        return lambda run: run.figure(bench, name)

    def typical(bench, name):
        return lambda run: run.figures(bench, "tt")[name]

    def p1db(run):
        within = run.figure("p1db", "p1db_within_sweep")
        return run.by_corner("tx_p1db"), {corner: value == 0 for corner, value in within.items()}

    def p0_1db(run):
        within = run.figure("p1db", "p0_1db_within_sweep")
        return run.figure("p1db", "p0_1db_dbm"), {corner: value == 0 for corner, value in within.items()}

    def iip3(run):
        found = run.iip3
        return f"{found['iip3_dbm']:.1f} (IM3 slope {found['im3_slope']:.1f})"

    def rated(run):
        values = run.figure("stress", "rated_dbm")
        top = run.pa_dbm + stress.SWEEP_ABOVE_DB
        return values, {corner: value >= top - SWEEP_TOP_DB for corner, value in values.items()}

    def share(run):
        values = {}
        for corner in CORNERS:
            found = [value for name, value in run.figures("stress", corner).items() if name.endswith("_share")]
            if found:
                values[corner] = max(found) * 100
        stacked = [name for name in device_order(run.figures("stress", "tt")) if re.fullmatch(r"m\d+[a-z]", name)]
        if stacked and len(values) != len(CORNERS):
            raise MeasurementError(f"{run.folder}: the stress bench printed no stack shares at some corners")
        return values or None

    def area(run):
        width, height = run.outline()
        return width * height

    def outline(run):
        width, height = run.outline()
        return f"{width:.1f} x {height:.1f}"

    core = "extracted core"
    rated_at = "rated PA power"
    return [
        Line("TX insertion loss, 2.44 GHz", "dB", core, "sp_tx", row("tx_insertion_loss"),
             rows=("tx_insertion_loss",), covers=("tx_insertion_loss_stretch",)),
        Line("TX isolation into RX, band", "dB", core, "sp_tx", row("tx_isolation"), 1, ("tx_isolation",)),
        Line("ANT return loss, TX mode, band", "dB", core, "sp_tx", row("tx_antenna_return_loss"), 1,
             ("tx_antenna_return_loss",)),
        Line("TX return loss, TX mode, band", "dB", core, "sp_tx", figure("sp_tx", "tx_s11_db"), 1),
        Line("RX return loss, TX mode, band", "dB", core, "sp_tx", figure("sp_tx", "rx_s33_db"), 1),
        Line("RX insertion loss, 2.44 GHz", "dB", core, "sp_rx", row("rx_insertion_loss"), 2,
             ("rx_insertion_loss",)),
        Line("RX isolation into TX, band", "dB", core, "sp_rx", row("rx_isolation"), 1, ("rx_isolation",)),
        Line("ANT return loss, RX mode, band", "dB", core, "sp_rx", row("rx_antenna_return_loss"), 1,
             ("rx_antenna_return_loss",)),
        Line("TX return loss, RX mode, band", "dB", core, "sp_rx", figure("sp_rx", "tx_s11_db"), 1),
        Line("RX return loss, RX mode, band", "dB", core, "sp_rx", figure("sp_rx", "rx_s33_db"), 1),
        Line("Input P1dB, TX mode, 2.44 GHz", "dBm", core, "p1db", p1db, 1, ("tx_p1db", "hp_p1db"),
             ("tx_p1db_stretch", "hp_p1db_stretch")),
        Line("Input P0.1dB, TX mode, 2.44 GHz", "dBm", core, "p1db", p0_1db, 1),
        Line("Input IP3, TX mode, tones at 2.435 and 2.445 GHz (typical)", "dBm", core, "iip3", iip3),
        Line("Static supply current, worse of TX and RX mode", "nA", core, "idd",
             lambda run: max(run.row("idd_tx", "tt"), run.row("idd_rx", "tt")) * 1e3, 2,
             ("idd_tx", "idd_rx"), scale=1000),
        Line(f"TX loss, whole circuit with sequencer, {rated_at}", "dB", core, "top", row("function_tx"), 2,
             ("function_tx",), ("function_tx_typical",)),
        Line(f"RX loss, whole circuit with sequencer, {rated_at}", "dB", core, "top", row("function_rx"), 2,
             ("function_rx",), ("function_rx_typical",)),
        Line("Settling to 0.1 dB after a mode edge, default gap", "ns", core, "top", row("switching"), 0,
             ("switching",)),
        Line("Switching on, 50% of mode to 90% of RF, worse edge", "ns", core, "top",
             figure("top", "switch_on_ns"), 0),
        Line("Switching off, 50% of mode to 10% of RF, worse edge", "ns", core, "top",
             figure("top", "switch_off_ns"), 0),
        Line("Series gate overlap, minimum gap", "ns", core, "bbm", row("bbm_overlap"), 1, ("bbm_overlap",)),
        Line("Enable gap, gap register 1", "ns", core, "bbm", row("bbm_minimum_gap"), 1, ("bbm_minimum_gap",)),
        Line("Resistor factor w R C, worst device", "", core, "arms", row("arm_resistor_factor"), 0,
             ("arm_resistor_factor",)),
        Line("Gate or body time constant, worst device", "ns", core, "arms", row("arm_time_constant"), 1,
             ("arm_time_constant",)),
        Line("TX insertion loss, drawn core alone", "dB", core, "core sp_tx",
             lambda run: {corner: run.core_row("core_tx_insertion_loss", corner) for corner in CORNERS}, 2,
             ("core_tx_insertion_loss",)),
        Line("Merged against per-finger core, largest difference", "dB", core, "merge_check",
             lambda run: run.row("merge_difference", "tt"), 4, ("merge_difference",)),
        Line("Model TX insertion loss, driver's gate levels", "dB", "model", "model",
             row("model_tx_insertion_loss"), 2, ("model_tx_insertion_loss",)),
        Line("Model minus transistor TX loss, magnitude", "dB", "model", "model", row("model_agreement"), 4,
             ("model_agreement",)),
        Line("Model RX insertion loss, 2.44 GHz", "dB", "model", "model", figure("model", "model_rx_il_db")),
        Line("Model input P1dB", "dBm", "model", "model", figure("model", "model_p1db_dbm"), 1),
        Line("Rated PA power of the stress and top benches", "dBm", "bench setting", "stress, top",
             lambda run: run.pa_dbm, 0),
        Line(f"H2 at ANT, {rated_at}, ANT matched", "dBm", core, "stress", figure("stress", "h2_dbm"), 1,
             ("stress_h2",)),
        Line(f"H3 at ANT, {rated_at}, ANT matched", "dBm", core, "stress", figure("stress", "h3_dbm"), 1,
             ("stress_h3",)),
        Line(f"Off device Vds, Vgs or Vgd, {rated_at}, ANT matched", "V", core, "stress",
             figure("stress", "off_peak_matched_v"), 2, ("hp_off_peak_matched",)),
        Line(f"Off device Vds, Vgs or Vgd, {rated_at}, ANT open", "V", core, "stress",
             figure("stress", "off_peak_open_v"), 2, ("hp_off_peak_open",)),
        Line(f"Off device body forward bias, {rated_at}, ANT matched", "V", core, "stress",
             figure("stress", "off_body_forward_matched_v"), 2, ("hp_body_forward_matched",)),
        Line(f"Off device body forward bias, {rated_at}, ANT open", "V", core, "stress",
             figure("stress", "off_body_forward_open_v")),
        Line(f"Any body forward bias, {rated_at}, ANT matched or open", "V", core, "stress",
             figure("stress", "body_forward_v"), 2, ("stress_body_forward",)),
        Line(f"On device gate to drain, source or body, {rated_at}", "V", core, "stress",
             figure("stress", "on_gate_peak_v"), 2, ("stress_on_gate_peak",)),
        Line(f"P-well junction, least reverse bias, {rated_at}", "V", core, "stress",
             figure("stress", "pw_dnw_reverse_min_v"), 2, ("hp_pwell_junction",)),
        Line(f"Deep n-well junction, least reverse bias, {rated_at}", "V", core, "stress",
             figure("stress", "dnw_sub_reverse_min_v"), 2, ("hp_dnwell_junction",)),
        Line("Largest share of a stack's Vds, ANT matched", "percent", core, "stress", share, 1),
        Line("PA power at which a body reaches 0.3 V forward", "dBm", core, "stress",
             figure("stress", "body_forward_limit_dbm"), 1),
        Line("Highest PA power inside the models' range, ANT matched", "dBm", core, "stress", rated, 1,
             corner=True),
        Line("Drawn core area, boundary", "um2", "drawn layout", "core GDS", area, 0),
        Line("Drawn core width x height", "um", "drawn layout", "core GDS", outline),
        Line("Model settling to 0.1 dB, default gap (typical)", "ns", "model", "logic_bench",
             typical("logic_bench", "settle_ns"), 0),
        Line("Sequencer bench around the model, failed checks", "", "RTL and model", "logic_bench",
             typical("logic_bench", "failures"), 0, ("logic_bench",)),
        Line("Sequencer RTL bench, failed checks", "", "RTL", "seq_rtl", typical("seq_rtl", "failures"), 0,
             ("sequencer_handshake",)),
        Line("Sequencer outputs unknown after reset", "", "RTL", "logic_reset",
             typical("logic_reset", "unknown_outputs"), 0, ("logic_reset",)),
        Line("Routed sequencer, routing and DRC violations", "", "routed layout", "flow",
             typical("flow", "violations"), 0, ("flow_violations",)),
        Line("Routed sequencer, worst slack, slow, 5% derate", "ns", "routed layout", "flow",
             typical("flow", "slack_slow_ns"), 3, ("flow_slack_slow",)),
        Line("Routed sequencer, worst slack, fast, 5% derate", "ns", "routed layout", "flow",
             typical("flow", "slack_fast_ns"), 3, ("flow_slack_fast",)),
    ]


def check_rows_shown(runs, lines):
    """Refuse a configuration with a row that no line of the table stands for."""
    shown = {name for line in lines for name in (*line.rows, *line.covers)}
    for run in runs:
        for limits, config in ((run.limits, run.config), (run.core_limits, run.core_config)):
            missing = sorted(set(limits) - shown)
            if missing:
                raise MeasurementError(f"{config['path']}: no line of the electrical table shows "
                                       f"{', '.join(missing)}")


def line_limit(line, runs):
    """The limit of each variant's rows, once where they agree."""
    texts = []
    for run in runs:
        limits = {**run.core_limits, **run.limits}
        found = strictest([limits[name] for name in line.rows if name in limits])
        texts.append(", ".join(limit_text(row, line.scale) for row in found))
    if len(set(texts)) == 1:
        return texts[0]
    return "; ".join(f"{run.variant} {text}" for run, text in zip(runs, texts) if text)


def line_cells(line, run):
    found = line.read(run)
    if found is None:
        return ["", "", ""]
    if isinstance(found, str):
        return ["", found, ""]
    if isinstance(found, tuple):
        values, bounds = found
        return spread_text(values, line.digits, bounds, line.corner)
    if isinstance(found, dict):
        return spread_text(found, line.digits)
    return ["", fmt(found, line.digits), ""]


def electrical_table(runs):
    lines = electrical_lines()
    check_rows_shown(runs, lines)
    rows = [(line.label, *(cell for run in runs for cell in line_cells(line, run)), line.unit,
             line_limit(line, runs), line.source, line.bench) for line in lines]
    groups = [("Variant", 1), *((run.variant, 3) for run in runs), ("", 4)]
    header = ("Parameter", *(("Min", "Typ", "Max") * len(runs)), "Unit", "Limit", "From", "Bench")
    return rst_table(header, rows, groups)


def variants_table(runs):
    def p1db(run):
        values = run.by_corner("tx_p1db")
        within = run.figure("p1db", "p1db_within_sweep")
        corner, value = worst(values, lowest=True)
        return f"{bound_text(value, within[corner] == 0)} dBm ({corner})"

    def loss(name):
        def read(run):
            corner, value = worst(run.by_corner(name), lowest=False)
            return f"{value:.2f} dB ({corner})"
        return read

    def isolation(run):
        values = {corner: min(run.row("tx_isolation", corner), run.row("rx_isolation", corner))
                  for corner in CORNERS}
        corner, value = worst(values, lowest=True)
        return f"{value:.1f} dB ({corner})"

    def area(run):
        width, height = run.outline()
        return f"{width * height:,.0f} um2 ({width:.1f} x {height:.1f} um)"

    def rated(run):
        values = run.figure("stress", "rated_dbm")
        corner, value = worst(values, lowest=True)
        bound = value >= run.pa_dbm + stress.SWEEP_ABOVE_DB - SWEEP_TOP_DB
        return f"{bound_text(value, bound)} dBm ({corner})"

    lines = [("Rated PA power", lambda run: f"{run.pa_dbm:+g} dBm"),
             ("Input P1dB, lowest corner", p1db),
             ("TX insertion loss, worst corner", loss("tx_insertion_loss")),
             ("RX insertion loss, worst corner", loss("rx_insertion_loss")),
             ("Isolation, TX or RX mode, worst corner", isolation),
             ("Drawn core area", area),
             ("Highest PA power inside the models' range", rated)]
    table = rst_table(("Figure", *(run.variant for run in runs)),
                      [(label, *(read(run) for run in runs)) for label, read in lines])
    return table + "\n\n" + " ".join(f"The {run.variant} column comes from {run.name}." for run in runs)


def model_table(runs):
    rows = []
    for run in runs:
        within = run.figure("p1db", "p1db_within_sweep")
        for corner in CORNERS:
            found = run.figures("model", corner)
            swept = run.model_parameters(corner)["rapp"].get("within_sweep")
            if swept is None:
                raise MeasurementError(f"{run.folder}: the model bench at {corner} kept no within_sweep "
                                       f"with its limiter")
            rows.append((run.variant, corner, f"{found['tx_il_db']:.3f}", f"{found['model_tx_il_db']:.3f}",
                         f"{run.row('rx_insertion_loss', corner):.3f}", f"{found['model_rx_il_db']:.3f}",
                         bound_text(run.row("tx_p1db", corner), within[corner] == 0),
                         bound_text(found["switch_p1db_dbm"], not swept), f"{found['model_p1db_dbm']:.1f}"))
    return rst_table(("Variant", "Corner", "TX loss, transistors", "TX loss, model", "RX loss, transistors",
                      "RX loss, model", "P1dB, p1db bench", "P1dB, model bench sweep", "P1dB, model"), rows)


STRESS_COLUMNS = tuple(zip(stress.STRESSES, ("Vds", "Vgs", "Vgd", "Vgb", "Body forward",
                                               "P-well junction, least reverse",
                                               "Deep n-well junction, least reverse"), strict=True))


def device_order(figures):
    """Devices that the stress bench printed, by arm, the members of a stack in the order of its shares.

    The bench prints each stack's shares from the member at the stack's RF
    node to the one at its far end.
    """
    devices = [name[len("matched_"):-len("_vds_v")] for name in figures
               if name.startswith("matched_") and name.endswith("_vds_v")]
    stacked = [name[len("matched_"):-len("_share")] for name in figures
               if name.startswith("matched_") and name.endswith("_share")]
    unknown = sorted(set(stacked) - set(devices))
    if unknown:
        raise MeasurementError(f"the stress bench printed shares of {', '.join(unknown)} but no stresses")

    def arm(name):
        return re.match(r"[a-z]+\d*", name)[0]

    def key(name):
        return (arm(name), stacked.index(name) if name in stacked else -1, name)

    return sorted(devices, key=key)


def stress_table(run):
    """Every device's stresses, ANT matched and open, the worst over the corners and where.

    The worst is the largest peak, or the least reverse bias of a well junction.
    """
    found = {corner: run.figures("stress", corner) for corner in CORNERS}
    devices = device_order(found["tt"])
    if not devices:
        raise MeasurementError("the stress bench at tt printed no device")
    rows = []
    for case in ("matched", "open"):
        for device in devices:
            cells = [device.upper(), "ANT " + case]
            for key, _ in STRESS_COLUMNS:
                name = f"{case}_{device}_{key}"
                try:
                    values = {corner: figures[name] for corner, figures in found.items()}
                except KeyError:
                    raise MeasurementError(f"the stress bench printed no {name} at every corner") from None
                corner, value = worst(values, lowest=key in stress.JUNCTIONS)
                cells.append(f"{value:.2f} ({corner})")
            rows.append(cells)
    return rst_table(("Device", "Case", *(label for _, label in STRESS_COLUMNS)), rows)


def shares_table(run):
    """Each stack member's share of its stack's Vds, ANT matched, over the corners."""
    found = {corner: run.figures("stress", corner) for corner in CORNERS}
    members = [name for name in device_order(found["tt"]) if f"matched_{name}_share" in found["tt"]]
    if not members:
        raise MeasurementError(f"{run.folder}: the stress bench printed no stack shares")
    rows = []
    for member in members:
        name = f"matched_{member}_share"
        try:
            values = {corner: figures[name] * 100 for corner, figures in found.items()}
        except KeyError:
            raise MeasurementError(f"the stress bench printed no {name} at every corner") from None
        rows.append((member.upper(), *(f"{value:.1f}" for value in spread(values))))
    return rst_table(("Member", "Min, %", "Typ, %", "Max, %"), rows)


def noise_table(runs):
    rows = []
    for run in runs:
        for corner in ("tt", "ss_hot", "ff_hot"):
            kelvin = run.corners[corner]["temp"] + 273.15
            net = sparams.network(read_wrdata(run.bench("sp_rx", corner) / "sparams.txt"))
            added, available_loss = added_noise_figure(net, kelvin)
            rows.append((run.variant, corner, f"{run.corners[corner]['temp']}",
                         f"{run.row('rx_insertion_loss', corner):.2f}", f"{available_loss:.2f}", f"{added:.2f}",
                         f"{RECEIVER_NF_DB - added:.2f}"))
    return rst_table(("Variant", "Corner", "Temperature, C", "RX loss, dB", "Available loss, dB", "NF added, dB",
                      "Left of 6 dB for the LNA and after, dB"), rows)


def runs_text(runs):
    lines = [f"* {run.variant}: {run.name}" for run in runs]
    for run in runs:
        tree = "" if run.iip3["clean"] else " with uncommitted changes"
        lines.append(f"* {run.variant}, IIP3: make iip3 at commit {run.iip3['commit']}{tree} "
                     f"(``{run.iip3['command']}``)")
    return "\n".join(lines)


def attach_iip3(runs, path):
    """Give every run its variant's entry of the make iip3 record, which must have passed."""
    found = intermod.read_record(path)
    for run in runs:
        entry = found.get(run.variant)
        if entry is None:
            raise MeasurementError(f"{path}: make iip3 recorded no run of {run.variant}")
        if entry["status"] != "passed":
            raise MeasurementError(f"{path}: make iip3 recorded {run.variant}'s run as {entry['status']}: "
                                   f"{entry.get('error', '')}")
        run.iip3 = entry


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default="build/signoff/jalousie", help="folder of a whole run of jalousie.toml")
    parser.add_argument("--core-run", default="build/signoff/core", help="folder of a whole run of core.toml")
    parser.add_argument("--name", required=True, help="how the datasheet names jalousie's runs")
    parser.add_argument("--hp-run", default="build/signoff/jalousie-hp",
                        help="folder of a whole run of jalousie_hp.toml")
    parser.add_argument("--hp-core-run", default="build/signoff/core-hp", help="folder of a whole run of core_hp.toml")
    parser.add_argument("--hp-name", required=True, help="how the datasheet names jalousie_hp's runs")
    parser.add_argument("--iip3", default=intermod.RECORD, help="the record that make iip3 wrote")
    parser.add_argument("--out", default="doc/datasheet")
    args = parser.parse_args()

    runs = [Run(args.run, args.core_run, args.name), Run(args.hp_run, args.hp_core_run, args.hp_name)]
    if [run.variant for run in runs] != [model.TOP, "jalousie_hp"]:
        raise MeasurementError(f"the runs are of {', '.join(run.variant for run in runs)}, "
                               f"not of jalousie and jalousie_hp in that order")
    attach_iip3(runs, args.iip3)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)

    # tables first, so that a missing figure stops the script before it draws
    tanks = [tanks_of(run) for run in runs]
    sections = {"electrical.rst": electrical_table(runs), "variants.rst": variants_table(runs),
                "model.rst": model_table(runs), "noise.rst": noise_table(runs),
                "inductors.rst": inductor_table(runs, tanks),
                "stress.rst": "\n\n".join([*(titled(f"{run.variant}, PA at {run.pa_dbm:+g} dBm", stress_table(run))
                                             for run in runs),
                                           titled(f"{runs[1].variant}, share of each stack's Vds, ANT matched, "
                                                  f"PA at {runs[1].pa_dbm:+g} dBm", shares_table(runs[1]))]),
                "run.rst": runs_text(runs)}

    compression_figure(runs, out / "compression.png")
    inductor_figure(runs, tanks, out / "inductors.png")
    for run in runs:
        sparams_figure(run, out / f"sparams{run.suffix}.png")
        switching_figure(run, out / f"switching{run.suffix}.png")

    header = ".. Generated by make datasheet (scripts/datasheet.py) from these runs. Do not edit.\n" + \
        "".join(f"..   {run.variant}: {run.name}\n" for run in runs) + "\n"
    for name, text in sections.items():
        (out / name).write_text(header + text + "\n")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        sys.exit(1)
