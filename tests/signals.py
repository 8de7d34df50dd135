"""Time grids, stepped tones, deck stand-ins, early stops and a stand-in core for the synthetic test records."""

import shutil
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]


def jittered_time(stop, seed, step=1 / 2.44e9 / 20):
    """Time points from 0 to stop, each step drawn from 0.5 to 1.5 times step, as ngspice's vary."""
    rng = np.random.default_rng(seed)
    steps = step * rng.uniform(0.5, 1.5, size=int(1.5 * stop / step))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(time[time < stop], stop)


def stepped_tone(power_dbm, gain_db, dwell, drift=None, seed=4, freq=2.44e9, r=50.0):
    """EMF and load voltage of a tone stepped every dwell; each step ramps in over 1 ns."""
    steps = len(power_dbm)
    time = jittered_time(steps * dwell, seed)
    emf_steps = np.sqrt(8 * r * 1e-3 * 10 ** (np.asarray(power_dbm) / 10))
    load_steps = emf_steps / 2 * 10 ** (np.asarray(gain_db) / 20)

    step = np.minimum((time / dwell).astype(int), steps - 1)
    into = np.clip((time - step * dwell) / 1e-9, 0, 1)
    previous = np.maximum(step - 1, 0)
    emf_envelope = emf_steps[previous] + into * (emf_steps[step] - emf_steps[previous])
    load_envelope = load_steps[previous] + into * (load_steps[step] - load_steps[previous])
    if drift:
        for index, amount in drift.items():
            inside = step == index
            load_envelope[inside] *= 1 + amount * (time[inside] - index * dwell) / dwell

    carrier = 2 * np.pi * freq * time
    emf = emf_envelope * np.cos(carrier)
    load = load_envelope * np.cos(carrier - 0.7) + 0.02 * load_envelope * np.cos(3 * carrier)
    return time, emf, load


def bench_deck(folder, bench):
    """The bench's own deck as the run.sp that signoff runs, and its path."""
    path = Path(folder) / "run.sp"
    shutil.copy(ROOT / "benches" / f"{bench}.sp", path)
    return path


def stand_in_deck(folder, stop, *cards):
    """A run.sp with a title, the cards given and a .tran line that stops at stop, and its path."""
    path = Path(folder) / "run.sp"
    path.write_text("\n".join(["stand-in deck", *cards, f".tran 1p {stop:.12g}", ".end", ""]))
    return path


def cut_copy(source, folder, record, at):
    """The record and run.sp of folder source copied into folder, the record cut at at by cut_record."""
    for name in (record, "run.sp"):
        shutil.copy(Path(source) / name, Path(folder) / name)
    return cut_record(Path(folder) / record, at)


def cut_record(path, at):
    """Drop the rows of a wrdata file after time at, so it ends whole on a line, as ngspice leaves it
    when a run stops early. Returns the time of the last row kept."""
    path = Path(path)
    kept = []
    last = None
    for line in path.read_text().splitlines(keepends=True):
        try:
            time = float(line.split()[0])
        except (ValueError, IndexError):
            kept.append(line)
            continue
        if time > at:
            break
        kept.append(line)
        last = time
    assert last is not None and kept[-1].endswith("\n")
    path.write_text("".join(kept))
    return last


# A core as Magic extracts it, with a finger or two for each arm
CORE_PORTS = ("tx ant rx tx_return rx_return g_tx_series g_tx_shunt g_rx_series g_rx_shunt "
              "body_m1 dnw_m1 body_m2 dnw_m2 body_m3 dnw_m3 body_m4 dnw_m4 vss")
FLAT_CORE = f""".subckt jalousie_core {CORE_PORTS}
X1 ant xm1_gate tx body_m1 sky130_fd_pr__nfet_01v8 w=5 l=0.15
X2 tx xm1_gate ant body_m1 sky130_fd_pr__nfet_01v8 w=5 l=0.15
X3 rx xm2_gate ant body_m2 sky130_fd_pr__nfet_01v8 w=5 l=0.15
X4 tx_return xm3_gate tx body_m3 sky130_fd_pr__nfet_01v8 w=5 l=0.15
X5 rx xm4_gate rx_return body_m4 sky130_fd_pr__nfet_01v8 w=5 l=0.15
.ends jalousie_core
"""
