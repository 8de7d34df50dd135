#!/usr/bin/env python3
"""Curves and tables of the datasheet from a whole sign-off run (make datasheet)."""

import argparse
import csv
import json
import math
import re
import subprocess
import sys
import tempfile
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from jalousie_meas import compression, model, sparams, stress, switching  # noqa: E402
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
INDUCTANCES = np.geomspace(1e-9, 100e-9, 161)
# L1 and L2 as the top level sets them
NOMINAL_L = model.off_core(ROOT)["l1"]
LOSS_MARGIN_DB = 0.05
TOLERANCE = 0.05
T0 = 290.0

# Rows of the locked limits, by name
LOCKED = tomllib.loads((ROOT / "signoff" / "jalousie.limits.toml").read_text())
ROWS = {row["name"]: row for row in LOCKED["spec"]}


class Run:
    """One whole run of signoff/jalousie.toml: its rows, and what each bench wrote at each corner."""

    def __init__(self, folder, core_folder):
        self.folder = Path(folder)
        self.core_folder = Path(core_folder)
        values = self.folder / "spec" / "values.csv"
        if not values.is_file():
            raise MeasurementError(f"{values}: no values of a whole run")
        self.rows = {}
        with values.open() as handle:
            for record in csv.DictReader(handle):
                if record["value"] != "":
                    self.rows.setdefault(record["row"], {})[record["where"]] = float(record["value"])
        self.corners = {corner["name"]: corner for corner in LOCKED["corner"]}
        if tuple(self.corners) != CORNERS:
            raise MeasurementError(f"the locked corners are {list(self.corners)}, not {list(CORNERS)}")

    def bench(self, bench, corner):
        folder = self.folder / "spec" / bench / corner
        if not folder.is_dir():
            raise MeasurementError(f"{folder}: the run has no {bench} at {corner}")
        return folder

    def figures(self, bench, corner, folder=None):
        """{name: value} of every 'name = number' line that a bench printed at a corner."""
        folder = folder or self.bench(bench, corner)
        for name in ("post.log", "command.log"):
            log = folder / name
            if log.is_file():
                found = {key: float(value) for key, value in
                         re.findall(r"(?m)^(\w+) = ([-+0-9.eE]+|nan|inf)\s*$", log.read_text())}
                if found:
                    return found
        raise MeasurementError(f"{folder}: no figures printed")

    def row(self, name, corner):
        try:
            return self.rows[name][corner]
        except KeyError:
            raise MeasurementError(f"the run has no value of row {name} at {corner}") from None

    def core_row(self, name, corner):
        values = self.core_folder / "spec" / "values.csv"
        with values.open() as handle:
            for record in csv.DictReader(handle):
                if record["row"] == name and record["where"] == corner and record["value"] != "":
                    return float(record["value"])
        raise MeasurementError(f"{values}: no value of {name} at {corner}")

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


# Curves

def db(value):
    return 20 * np.log10(np.abs(value))


def sparams_figure(run, path):
    figure, axes = plt.subplots(2, 3, figsize=(10, 5.6), sharex=True)
    titles = {"tx": ("TX to ANT loss", "Isolation into RX", "ANT |S11|"),
              "rx": ("ANT to RX loss", "Isolation into TX", "ANT |S11|")}
    limits = {mode: tuple(ROWS[f"{mode}_{name}"].get("min", ROWS[f"{mode}_{name}"].get("max"))
                          for name in ("insertion_loss", "isolation", "antenna_return_loss"))
              for mode in ("tx", "rx")}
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
        axes[row, 1].axhline(limits[mode][1], color="grey", linestyle="--", linewidth=0.8)
        axes[row, 2].axhline(limits[mode][2], color="grey", linestyle="--", linewidth=0.8)
    for axis in axes[1]:
        axis.set_xlabel("GHz", fontsize=8)
    axes[0, 0].legend(fontsize=7)
    figure.suptitle("Extracted core, signoff sp_tx and sp_rx benches (dashed: limits)", fontsize=10)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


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


def compression_figure(run, path):
    figure, axis = plt.subplots(figsize=(6, 4))
    for corner in CORNERS:
        power, gain, limited = compression_curves(run, corner)
        axis.plot(power, gain, color=COLOURS[corner], marker="o", markersize=3, label=f"{corner}")
        axis.plot(power, limited, color=COLOURS[corner], linestyle=":", linewidth=1)
    axis.axvline(6, color="grey", linestyle="--", linewidth=0.8)
    axis.axvline(3, color="green", linestyle="--", linewidth=0.8)
    axis.set_xlabel("Available PA power, dBm")
    axis.set_ylabel("TX to ANT gain, dB")
    axis.set_title("Compression: p1db bench (solid), model (dotted);\nPA maximum +3 dBm, limit +6 dBm",
                   fontsize=9)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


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
    figure, axes = plt.subplots(2, 1, figsize=(8, 5), sharex=True)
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
    figure.suptitle("Mode changes at tt with the default gap: RX, TX at 700.6 ns, RX at 1500.6 ns", fontsize=10)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


# Inductors

def inductor_sweep(run):
    """{corner: {figure: array over INDUCTANCES}} from the model's equations, L1 = L2 = L."""
    band = np.linspace(*BAND, 14)
    result = {}
    for corner in CORNERS:
        data = run.model_parameters(corner)
        drive = data["mode_drive"]
        figures = {name: [] for name in ("tx_loss", "rx_loss", "isolation", "match")}
        for inductance in INDUCTANCES:
            parts = dict(data["parts"], l1=inductance, l2=inductance)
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


def loss_holds(sweep, margin=LOSS_MARGIN_DB):
    """Where TX and RX loss stay within margin of their value at NOMINAL_L, at every corner."""
    good = np.ones(INDUCTANCES.size, dtype=bool)
    for figures in sweep.values():
        for name in ("tx_loss", "rx_loss"):
            nominal = np.interp(NOMINAL_L, INDUCTANCES, figures[name])
            good &= figures[name] <= nominal + margin
    return good


def inductor_range(good):
    """Lowest and highest L of the run of good points around NOMINAL_L, and whether each is the sweep's end."""
    nominal = int(np.argmin(np.abs(INDUCTANCES - NOMINAL_L)))
    if not good[nominal]:
        raise MeasurementError(f"the criterion does not hold at {NOMINAL_L * 1e9:.3g} nH in the model's sweep")
    low = nominal
    while low > 0 and good[low - 1]:
        low -= 1
    high = nominal
    while high < INDUCTANCES.size - 1 and good[high + 1]:
        high += 1
    return INDUCTANCES[low], INDUCTANCES[high], low == 0, high == INDUCTANCES.size - 1


def inductor_figure(sweep, span, path):
    figure, axes = plt.subplots(1, 3, figsize=(10, 3.4))
    for corner, figures in sweep.items():
        henry = INDUCTANCES * 1e9
        axes[0].plot(henry, figures["tx_loss"], color=COLOURS[corner], label=f"{corner} TX")
        axes[0].plot(henry, figures["rx_loss"], color=COLOURS[corner], linestyle="--")
        axes[1].plot(henry, figures["isolation"], color=COLOURS[corner])
        axes[2].plot(henry, figures["match"], color=COLOURS[corner])
    axes[0].set_title("Loss at 2.44 GHz, TX solid, RX dashed", fontsize=9)
    axes[1].set_title("Worst isolation in the band", fontsize=9)
    axes[2].set_title("Worst ANT |S11| in the band", fontsize=9)
    axes[1].axhline(25, color="grey", linestyle="--", linewidth=0.8)
    axes[2].axhline(-9, color="grey", linestyle="--", linewidth=0.8)
    for axis in axes:
        axis.axvline(15, color="green", linewidth=0.8)
        axis.axvspan(span[0] * 1e9, span[1] * 1e9, color="green", alpha=0.07)
        axis.set_xscale("log")
        axis.set_xlabel("L1 = L2, nH", fontsize=8)
        axis.tick_params(labelsize=8)
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("dB", fontsize=8)
    axes[0].legend(fontsize=6)
    figure.suptitle("L1 and L2 at Q 15 swept in the model's equations, each corner's parameters", fontsize=10)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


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


def spread(values):
    return min(values.values()), values["tt"], max(values.values())


def fmt(value, digits):
    return "" if value is None else f"{value:.{digits}f}"


def rst_table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(str(cell).ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    lines.append(rule)
    return "\n".join(lines)


def electrical_table(run):
    rows = []

    def add(name, values, unit, limit, source, run_name, digits=2):
        low, typical, high = spread(values) if isinstance(values, dict) else (None, values, None)
        rows.append((name, fmt(low, digits), fmt(typical, digits), fmt(high, digits), unit, limit, source, run_name))

    def by_corner(row):
        return {corner: run.row(row, corner) for corner in CORNERS}

    def figure(bench, name):
        return {corner: run.figures(bench, corner)[name] for corner in CORNERS}

    core = "extracted core"
    add("TX insertion loss, 2.44 GHz", by_corner("tx_insertion_loss"), "dB", "<= 2.0", core, "sp_tx")
    add("TX isolation into RX, band", by_corner("tx_isolation"), "dB", ">= 25", core, "sp_tx", 1)
    add("ANT return loss, TX mode, band", by_corner("tx_antenna_return_loss"), "dB", "<= -9", core, "sp_tx", 1)
    add("RX insertion loss, 2.44 GHz", by_corner("rx_insertion_loss"), "dB", "<= 2.5", core, "sp_rx")
    add("RX isolation into TX, band", by_corner("rx_isolation"), "dB", ">= 25", core, "sp_rx", 1)
    add("ANT return loss, RX mode, band", by_corner("rx_antenna_return_loss"), "dB", "<= -9", core, "sp_rx", 1)
    add("Input P1dB, TX mode, 2.44 GHz", by_corner("tx_p1db"), "dBm", ">= +6", core, "p1db", 1)
    add("Static supply current, worse of TX and RX mode", max(run.row("idd_tx", "tt"), run.row("idd_rx", "tt")) * 1e3,
        "nA", "<= 4000 (tt)", core, "idd", 2)
    add("TX loss, whole circuit with sequencer", by_corner("function_tx"), "dB", "<= 2.0", core, "top")
    add("RX loss, whole circuit with sequencer", by_corner("function_rx"), "dB", "<= 2.5", core, "top")
    add("Settling to 0.1 dB after a mode edge, default gap", by_corner("switching"), "ns", "<= 500",
        core, "top", 0)
    add("Series gate overlap, minimum gap", by_corner("bbm_overlap"), "ns", "0", core, "bbm", 1)
    add("Enable gap, gap register 1", by_corner("bbm_minimum_gap"), "ns", "60 to 65", core, "bbm", 1)
    add("Arm resistor factor w R C, worst arm", by_corner("arm_resistor_factor"), "", ">= 100", core, "arms", 0)
    add("Arm gate or body time constant, worst", by_corner("arm_time_constant"), "ns", "<= 15", core, "arms", 1)
    add("TX insertion loss, drawn core alone", {corner: run.core_row("core_tx_insertion_loss", corner)
                                                 for corner in CORNERS}, "dB", "<= 2.0", core, "core sp_tx")
    add("Model TX insertion loss, driver's gate levels", by_corner("model_tx_insertion_loss"), "dB", "<= 2.0",
        "model", "model")
    add("Model minus transistor TX loss, magnitude", by_corner("model_agreement"), "dB", "<= 0.25",
        "model", "model", 4)
    add("Model RX insertion loss, 2.44 GHz", figure("model", "model_rx_il_db"), "dB", "", "model", "model")
    add("Model input P1dB", figure("model", "model_p1db_dbm"), "dBm", "", "model", "model", 1)
    add("Merged against per-finger core, largest difference", run.row("merge_difference", "tt"), "dB",
        "<= 0.01 (tt)", core, "merge_check", 4)
    add("H2 at ANT, +3 dBm, ANT matched", figure("stress", "h2_dbm"), "dBm", "<= -41.2 (stretch)", core, "stress", 1)
    add("H3 at ANT, +3 dBm, ANT matched", figure("stress", "h3_dbm"), "dBm", "<= -41.2 (stretch)", core, "stress", 1)
    add("Body forward bias, +3 dBm, ANT matched or open", figure("stress", "body_forward_v"), "V",
        "<= 0.3 (stretch)", core, "stress")
    add("On arm gate to drain, source or body, +3 dBm", figure("stress", "on_gate_peak_v"), "V",
        "<= 1.98 (stretch)", core, "stress")
    add("Off arm drain to source or gate, +3 dBm", figure("stress", "off_peak_v"), "V", "", core, "stress")
    add("PA power at which a body reaches 0.3 V forward", figure("stress", "body_forward_limit_dbm"), "dBm", "",
        core, "stress", 1)
    logic = run.figures("logic_bench", "tt")
    add("Model settling to 0.1 dB, default gap (typical)", logic["settle_ns"], "ns", "<= 500", "model",
        "logic_bench", 0)
    add("Sequencer bench around the model, failed checks", logic["failures"], "", "0", "RTL and model",
        "logic_bench", 0)
    flow = run.figures("flow", "tt")
    add("Routed sequencer, routing and DRC violations", flow["violations"], "", "0", "routed layout", "flow", 0)
    add("Routed sequencer, worst slack, slow, 5% derate", flow["slack_slow_ns"], "ns", ">= 0",
        "routed layout", "flow", 3)
    add("Routed sequencer, worst slack, fast, 5% derate", flow["slack_fast_ns"], "ns", ">= 0",
        "routed layout", "flow", 3)
    return rst_table(("Parameter", "Min", "Typ", "Max", "Unit", "Limit", "From", "Bench"), rows)


def model_table(run):
    rows = []
    for corner in CORNERS:
        found = run.figures("model", corner)
        p1db = run.row("tx_p1db", corner)
        rows.append((corner, f"{found['tx_il_db']:.3f}", f"{found['model_tx_il_db']:.3f}",
                     f"{run.row('rx_insertion_loss', corner):.3f}", f"{found['model_rx_il_db']:.3f}",
                     f"{p1db:.1f}", f"{found['switch_p1db_dbm']:.1f}", f"{found['model_p1db_dbm']:.1f}"))
    return rst_table(("Corner", "TX loss, transistors", "TX loss, model", "RX loss, transistors",
                      "RX loss, model", "P1dB, p1db bench", "P1dB, model bench sweep", "P1dB, model"), rows)


STRESS_COLUMNS = tuple(zip(stress.STRESSES, ("Vds", "Vgs", "Vgd", "Vgb", "Body forward",
                                               "P-well junction, least reverse",
                                               "Deep n-well junction, least reverse"), strict=True))


def stress_table(run):
    """Every device's stresses, ANT matched and open, the worst over the corners and where.

    The worst is the largest peak, or the least reverse bias of a well junction.
    """
    found = {corner: run.figures("stress", corner) for corner in CORNERS}
    devices = sorted({name[len("matched_"):-len("_vds_v")] for name in found["tt"]
                      if name.startswith("matched_") and name.endswith("_vds_v")})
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
                worst = (min if key in stress.JUNCTIONS else max)(values, key=values.get)
                cells.append(f"{values[worst]:.2f} ({worst})")
            rows.append(cells)
    return rst_table(("Device", "Case", *(label for _, label in STRESS_COLUMNS)), rows)


def noise_table(run):
    rows = []
    for corner in ("tt", "ss_hot", "ff_hot"):
        kelvin = run.corners[corner]["temp"] + 273.15
        net = sparams.network(read_wrdata(run.bench("sp_rx", corner) / "sparams.txt"))
        added, available_loss = added_noise_figure(net, kelvin)
        rows.append((corner, f"{run.corners[corner]['temp']}", f"{run.row('rx_insertion_loss', corner):.2f}",
                     f"{available_loss:.2f}", f"{added:.2f}", f"{RECEIVER_NF_DB - added:.2f}"))
    return rst_table(("Corner", "Temperature, C", "RX loss, dB", "Available loss, dB", "NF added, dB",
                      "Left of 6 dB for the LNA and after, dB"), rows)


def span_text(span):
    low, high, low_edge, high_edge = span
    return (f"{'below ' if low_edge else ''}{low * 1e9:.1f} to {high * 1e9:.1f} nH"
            f"{' (the sweep ends there)' if high_edge else ''}")


def inductor_table(sweep, rows_span, loss_span):
    low, high, _, high_edge = rows_span
    # An inductor with self-resonance f_r looks like L / (1 - (f / f_r)^2) at f
    ratio = NOMINAL_L * (1 + TOLERANCE) / high
    srf = BAND[1] / math.sqrt(1 - ratio)
    tt = sweep["tt"]["tx_loss"]
    at = {value: float(np.interp(value, INDUCTANCES, tt)) for value in (NOMINAL_L, 24e-9)}
    rows = [("Value", f"{NOMINAL_L * 1e9:.3g} nH", "L1 and L2 alike"),
            ("Q at 2.44 GHz", "15", "assumed in every bench and in the model"),
            ("L that keeps every row at every corner", span_text(rows_span),
             f"model sweep of {INDUCTANCES[0] * 1e9:.0f} to {INDUCTANCES[-1] * 1e9:.0f} nH"),
            ("Tolerance that keeps every row", f"-{(NOMINAL_L - low) / NOMINAL_L * 100:.0f} %, "
             f"+{(high - NOMINAL_L) / NOMINAL_L * 100:.0f} %{' or more' if high_edge else ''}",
             "with no self-resonance"),
            (f"L within {LOSS_MARGIN_DB} dB of the loss at {NOMINAL_L * 1e9:.3g} nH", span_text(loss_span),
             "TX and RX loss at every corner"),
            ("Lowest self-resonant frequency", f"{srf / 1e9:.1f} GHz",
             f"+{TOLERANCE * 100:.0f} % part at 2.48 GHz, effective L up to the range that keeps every row"),
            (f"TX loss at tt, {NOMINAL_L * 1e9:.3g} nH and 24 nH", f"{at[NOMINAL_L]:.3f} and {at[24e-9]:.3f} dB",
             "model sweep")]
    return rst_table(("Part", "Value", "Note"), rows)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default="build/signoff/jalousie", help="folder of a whole run of jalousie.toml")
    parser.add_argument("--core-run", default="build/signoff/core", help="folder of a whole run of core.toml")
    parser.add_argument("--name", required=True, help="how the datasheet names the run")
    parser.add_argument("--out", default="doc/datasheet")
    args = parser.parse_args()

    run = Run(args.run, args.core_run)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)

    sparams_figure(run, out / "sparams.png")
    compression_figure(run, out / "compression.png")
    switching_figure(run, out / "switching.png")
    sweep = inductor_sweep(run)
    rows_span = inductor_range(rows_hold(sweep))
    loss_span = inductor_range(loss_holds(sweep))
    inductor_figure(sweep, rows_span, out / "inductors.png")

    header = (f".. Generated by make datasheet (scripts/datasheet.py) from {args.name}.\n"
              ".. Do not edit; run make datasheet again.\n\n")
    sections = {"electrical.rst": electrical_table(run), "model.rst": model_table(run),
                "noise.rst": noise_table(run), "inductors.rst": inductor_table(sweep, rows_span, loss_span),
                "stress.rst": stress_table(run)}
    for name, text in sections.items():
        (out / name).write_text(header + text + "\n")
    (out / "run.rst").write_text(header + args.name + "\n")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        sys.exit(1)
