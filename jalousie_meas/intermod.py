"""Input third-order intercept of the TX path from two-tone transients."""

import json
from pathlib import Path

import numpy as np

from . import arms
from .decks import read_deck
from .errors import MeasurementError
from .model import emf
from .ngspice import check_operating_point, run as ngspice_run
from .tones import Waveform, whole_cycles
from .variant import TOP
from .wrdata import read_wrdata

Z0 = 50.0

# Two tones 10 MHz apart around 2.44 GHz. The tones and their IM3 products
# are all whole multiples of 5 MHz, so one 200 ns window holds whole cycles
# of every one of them.
TONES = (2.435e9, 2.445e9)
PRODUCTS = (2 * TONES[0] - TONES[1], 2 * TONES[1] - TONES[0])
WINDOW = 200e-9

RAMP = 5e-9
SETTLE = 100e-9
# The earlier window ends this long before the stop time
SHIFT = 50e-9
SETTLED_DB = 0.1

# At low levels the kit's device models give an IM3 floor near -98 dBm at
# ANT that does not move with the input level, the time step or the
# tolerances (design failure note "IM3 floor of the device models"). The
# bench reads that floor at a level well below the measured ones, and every
# measured IM3 must stand this far above it, which keeps the floor's share of
# the intercept below 0.4 dB.
FLOOR_MARGIN_DB = 20.0
FLOOR_BELOW_DB = 6.0

# Steps per period of 2.44 GHz. IIP3 moved by less than 0.05 dB when the
# step was halved from here, at reltol 1e-5 as the stress bench uses.
STEPS_PER_PERIOD = 64
MIN_STEPS_PER_PERIOD = 16
RELTOL = 1e-5
LEVELS_DBM = (0.0, 2.0, 4.0)
FLOOR_DBM = -12.0


def stop_time():
    return SETTLE + WINDOW


def deck(name, header, netlist, root, dbm, step, top=TOP):
    """TX mode, both tones at dbm of available power each from the PA's 50 ohm, ANT and RX into 50 ohm."""
    variant = arms.variant_of(netlist, root, top)
    amplitude = emf(dbm)
    tones = " + ".join(f"sin(2 * pi * {freq:g} * time)" for freq in TONES)
    lines = [f"* {variant.top} two-tone intermodulation, TX mode, {dbm:g} dBm per tone",
             *arms.switch("tx", header, netlist, variant),
             f"BPA pa_emf 0 V = {amplitude:.9g} * min(time / {RAMP:g}, 1) * ({tones})",
             f"RPA pa_emf tx {Z0:g}",
             f"RANT ant 0 {Z0:g}",
             f"RLNA rx 0 {Z0:g}",
             f".options reltol={RELTOL:g}",
             ".control",
             "set num_threads=1",
             f"tran {step:.9g} {stop_time():.9g} 0 {step:.9g}",
             "set wr_singlescale",
             "set wr_vecnames",
             f"wrdata {name}.txt v(pa_emf) v(ant)",
             ".endc", ".end", ""]
    return "\n".join(lines)


# Records

def window_powers(source, load, stop, r=Z0):
    """Available power of each tone, and power into r at ANT of the tones and the products, dBm."""
    start = stop - WINDOW

    def dbm(value, load_factor):
        power = abs(value) ** 2 / (load_factor * r)
        if not power > 0:
            raise MeasurementError(f"nothing at one of the frequencies in the window ending at {stop * 1e9:.6g} ns")
        return float(10 * np.log10(power / 1e-3))

    return {
        "input": [dbm(source.tone(freq, start, stop), 8) for freq in TONES],
        "tones": [dbm(load.tone(freq, start, stop), 2) for freq in TONES],
        "products": [dbm(load.tone(freq, start, stop), 2) for freq in PRODUCTS],
    }


def level_figures(time, source, load, where):
    """Input power, worst IM3 and intercept of one level, after checking that it settled."""
    for freq in (*TONES, *PRODUCTS):
        whole_cycles(freq, WINDOW)
    source = Waveform(time, source, "pa_emf")
    load = Waveform(time, load, "ant")
    stop = time[-1]
    if stop - SHIFT - WINDOW < time[0]:
        raise MeasurementError(f"{where}: the record from {time[0] * 1e9:.6g} to {stop * 1e9:.6g} ns holds no "
                               f"two {WINDOW * 1e9:.6g} ns windows {SHIFT * 1e9:.6g} ns apart")
    last = window_powers(source, load, stop)
    earlier = window_powers(source, load, stop - SHIFT)
    for key in ("tones", "products"):
        moved = np.abs(np.subtract(last[key], earlier[key]))
        if np.any(moved > SETTLED_DB):
            raise MeasurementError(f"{where}: the {key} moved {np.max(moved):.3g} dB between windows ending "
                                   f"{SHIFT * 1e9:.3g} ns apart, not settled")

    power = float(np.mean(last["input"]))
    if abs(last["input"][0] - last["input"][1]) > 0.01:
        raise MeasurementError(f"{where}: the two tones differ by "
                               f"{abs(last['input'][0] - last['input'][1]):.3g} dB at the PA")

    # each product against the tone beside it
    intercepts = [power + (tone - product) / 2 for tone, product in zip(last["tones"], last["products"])]
    return {"input_dbm": power, "im3_dbm": max(last["products"]), "iip3_dbm": min(intercepts),
            "gain_db": float(np.mean(last["tones"])) - power}


def check_levels(levels, floor_dbm):
    """Refuse input levels that cannot give a slope, or a floor's level too close to them, before any run."""
    levels = sorted(levels)
    if len(levels) < 2:
        raise MeasurementError(f"{len(levels)} input levels, the IM3 slope needs at least two")
    if np.any(np.diff(levels) < 1.0):
        raise MeasurementError(f"input levels {', '.join(f'{value:g}' for value in levels)} dBm lie closer "
                               f"than 1 dB")
    if floor_dbm > levels[0] - FLOOR_BELOW_DB:
        raise MeasurementError(f"the floor's level of {floor_dbm:g} dBm is less than {FLOOR_BELOW_DB:g} dB "
                               f"below the lowest level, {levels[0]:g} dBm")


def intercept(levels, floor):
    """The bench's figures from the figures of every level and of the floor's level.

    IIP3 is the lowest of the levels' intercepts. The IM3 slope is fitted
    over all levels, and a run off the 3:1 slope shows there.
    """
    levels = sorted(levels, key=lambda found: found["input_dbm"])
    power = np.array([found["input_dbm"] for found in levels])
    im3 = np.array([found["im3_dbm"] for found in levels])
    above = float(np.min(im3) - floor["im3_dbm"])
    if above < FLOOR_MARGIN_DB:
        low = levels[int(np.argmin(im3))]
        raise MeasurementError(f"IM3 at {low['input_dbm']:.1f} dBm ({low['im3_dbm']:.1f} dBm) stands only {above:.3g} dB "
                               f"above the floor ({floor['im3_dbm']:.1f} dBm at {floor['input_dbm']:.1f} dBm), "
                               f"less than {FLOOR_MARGIN_DB:g} dB")
    slope = float(np.polyfit(power, im3, 1)[0])
    result = {"iip3_dbm": min(found["iip3_dbm"] for found in levels), "im3_slope": slope,
              "im3_floor_dbm": floor["im3_dbm"], "im3_above_floor_db": above}
    for index, found in enumerate(levels, start=1):
        result.update({f"level{index}_{name}": value for name, value in found.items()})
    return result


# Bench

def measure(folder, header, netlist, root, levels=LEVELS_DBM, floor_dbm=FLOOR_DBM, steps_per_period=STEPS_PER_PERIOD,
            ngspice="ngspice", top=TOP):
    if steps_per_period != int(steps_per_period) or steps_per_period < MIN_STEPS_PER_PERIOD:
        raise MeasurementError(f"{steps_per_period} steps a period is not a whole number of at least "
                               f"{MIN_STEPS_PER_PERIOD}")
    check_levels(levels, floor_dbm)
    folder = Path(folder)
    variant = arms.variant_of(netlist, root, top)
    step = 1 / 2.44e9 / steps_per_period

    def simulate(name, dbm):
        log = ngspice_run(folder, name, deck(name, header, netlist, variant, dbm, step), ngspice)
        check_operating_point(log, f"{name}.log", transients=1)
        table = read_wrdata(folder / f"{name}.txt")
        time = read_deck(folder / f"{name}.sp").time_of(table)
        return level_figures(time, table.real("pa_emf"), table.real("ant"), f"{name} at {dbm:g} dBm")

    floor = simulate("iip3_floor", floor_dbm)
    found = [simulate(f"iip3_{index}", dbm) for index, dbm in enumerate(levels, start=1)]
    return {**intercept(found, floor), "op_converged": 1}


# The record that make iip3 writes, one comment line a variant

RECORD = "doc/datasheet/iip3.rst"
RECORD_MARK = "iip3-record"
RECORD_FIGURES = ("iip3_dbm", "im3_slope", "im3_above_floor_db")


def read_record(path):
    """{variant: what make iip3 recorded of its run} from the record at path."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no record of make iip3")
    found = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.startswith(f".. {RECORD_MARK} "):
            continue
        try:
            entry = json.loads(line[len(RECORD_MARK) + 4:])
            variant, status = entry["variant"], entry["status"]
            if status == "passed":
                for name in RECORD_FIGURES:
                    entry[name] = float(entry[name])
        except (ValueError, KeyError, TypeError) as error:
            raise MeasurementError(f"{path}:{number}: unreadable record ({error})") from None
        found[variant] = entry
    if not found:
        raise MeasurementError(f"{path}: no {RECORD_MARK} lines")
    return found
