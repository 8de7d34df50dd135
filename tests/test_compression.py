import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from jalousie_meas import MeasurementError, read_wrdata, write_wrdata
from jalousie_meas.compression import measure, p0_1db_or_top, p1db, step_gains
from jalousie_meas.decks import read_deck
from jalousie_meas.ngspice import run as ngspice_run
from jalousie_meas.tones import Waveform
from signals import ROOT, bench_deck, cut_copy, stand_in_deck, stepped_tone

CASES = Path(__file__).parent / "cases"

FREQ = 2.44e9
DWELL = 100e-9
WINDOW = 25e-9
R = 50.0


def sweep(power_dbm, gain_db, drift=None, seed=4):
    return stepped_tone(power_dbm, gain_db, DWELL, drift, seed, FREQ, R)


POWER = np.arange(12.0)
GAIN = -0.8 - 0.4 * np.clip(POWER - 5, 0, None)


def write(path, time, emf, load):
    """A record and a stand-in deck beside it that stops where the record ends."""
    write_wrdata(path, "time", time, {"v(pa_emf)": emf, "v(ant)": load})
    return read_wrdata(path), read_deck(stand_in_deck(path.parent, time[-1]))


def run(record, window=WINDOW, emf="pa_emf"):
    table, deck = record
    return measure(table, deck, FREQ, DWELL, window, emf, "ant", R)


def test_known_compression_point(tmp_path):
    figures = run(write(tmp_path / "p1db.txt", *sweep(POWER, GAIN)))
    assert figures["p1db_dbm"] == pytest.approx(7.5, abs=0.01)
    assert figures["small_signal_gain_db"] == pytest.approx(-0.8, abs=0.005)
    assert figures["p1db_within_sweep"] == 1


def test_known_0_1db_compression_point(tmp_path):
    figures = run(write(tmp_path / "p1db.txt", *sweep(POWER, GAIN)))
    assert figures["p0_1db_dbm"] == pytest.approx(5.25, abs=0.01)
    assert figures["p0_1db_within_sweep"] == 1


def test_0_1db_point_inside_a_sweep_that_ends_before_1db(tmp_path):
    power = POWER[:8]
    figures = run(write(tmp_path / "short.txt", *sweep(power, GAIN[:8])))
    assert figures["p1db_dbm"] == pytest.approx(7.0, abs=0.01)
    assert figures["p1db_within_sweep"] == 0
    assert figures["p0_1db_dbm"] == pytest.approx(5.25, abs=0.01)
    assert figures["p0_1db_within_sweep"] == 1


def test_0_1db_point_bound_when_the_gain_falls_less(tmp_path):
    power = POWER[:6]
    figures = run(write(tmp_path / "flat.txt", *sweep(power, -0.8 - 0.04 * power / power[-1])))
    assert figures["p0_1db_dbm"] == pytest.approx(5.0, abs=0.01)
    assert figures["p0_1db_within_sweep"] == 0
    assert figures["p1db_within_sweep"] == 0


def test_0_1db_point_needs_its_steps_settled(tmp_path):
    with pytest.raises(MeasurementError, match="step 5 not settled"):
        run(write(tmp_path / "early.txt", *sweep(POWER, GAIN, drift={4: 0.05})))


def test_0_1db_interpolation_between_steps():
    power = np.array([-5.0, 0.0, 5.0, 10.0])
    gain = np.array([-1.0, -1.04, -1.24, -2.6])
    assert p0_1db_or_top(power, gain, gain)["p0_1db_dbm"] == pytest.approx(1.5)
    assert p0_1db_or_top(power, gain[:3], gain[:3])["p0_1db_dbm"] == pytest.approx(1.5)
    assert p0_1db_or_top(power[:2], gain[:2], gain[:2]) == {"p0_1db_dbm": 0.0, "p0_1db_within_sweep": 0.0}


def test_a_sweep_that_never_compresses_gives_its_top_as_a_bound(tmp_path):
    power = POWER[:6]
    figures = run(write(tmp_path / "flat.txt", *sweep(power, -0.8 - 0.1 * power / power[-1])))
    assert figures["p1db_dbm"] == pytest.approx(5.0, abs=0.01)
    assert figures["p1db_within_sweep"] == 0
    assert figures["small_signal_gain_db"] == pytest.approx(-0.8, abs=0.005)

    # a bound still needs every step settled
    with pytest.raises(MeasurementError, match="step 3 not settled"):
        run(write(tmp_path / "drifting.txt", *sweep(power, np.full(6, -0.8), drift={2: 0.08})))


def test_unsettled_step(tmp_path):
    record = write(tmp_path / "early.txt", *sweep(POWER, GAIN, drift={3: 0.05}))
    with pytest.raises(MeasurementError, match="step 4 not settled"):
        run(record)

    # past the bracketing step it does not matter
    figures = run(write(tmp_path / "late.txt", *sweep(POWER, GAIN, drift={10: 0.05})))
    assert figures["p1db_dbm"] == pytest.approx(7.5, abs=0.01)


def test_interpolation_between_steps():
    power = np.array([-5.0, 0.0, 5.0, 10.0])
    gain = np.array([-1.0, -1.1, -1.6, -2.6])
    figures = p1db(power, gain, gain)
    assert figures["p1db_dbm"] == pytest.approx(7.0)
    assert figures["small_signal_gain_db"] == -1.0


def test_refusals(tmp_path):
    flat = write(tmp_path / "flat.txt", *sweep(POWER[:4], np.full(4, -0.8)))
    with pytest.raises(MeasurementError, match="do not fit"):
        run(flat, window=75e-9)
    with pytest.raises(MeasurementError, match="not a whole number"):
        run(flat, window=20e-9)
    with pytest.raises(MeasurementError, match="no column 'emf'"):
        run(flat, emf="emf")

    time, emf, load = sweep(POWER[:4], GAIN[:4])
    short = time <= 3.6 * DWELL
    table, deck = write(tmp_path / "cut.txt", time[short], emf[short], load[short])
    with pytest.raises(MeasurementError, match="after the record ends"):
        step_gains(time[short], Waveform(time[short], emf[short]), Waveform(time[short], load[short]),
                   FREQ, DWELL, WINDOW, R, 4)
    with pytest.raises(MeasurementError, match=r"run.sp \(359.9\d* ns\) is not a whole number of 100 ns steps"):
        measure(table, deck, FREQ, DWELL, WINDOW, "pa_emf", "ant", R)


# The p1db bench's own timing: 20 steps of 100 ns and a stop at 2 us
BENCH_POWER = np.array([-10.0, *range(19)])
BENCH_GAIN = -0.3 - 0.5 * np.clip(BENCH_POWER - 12, 0, None)


@pytest.fixture(scope="module")
def bench_folder(tmp_path_factory):
    folder = tmp_path_factory.mktemp("p1db")
    time, emf, load = sweep(BENCH_POWER, BENCH_GAIN)
    write_wrdata(folder / "p1db.txt", "time", time, {"v(pa_emf)": emf, "v(ant)": load})
    bench_deck(folder, "p1db")
    return folder


def test_bench_record_whole(bench_folder):
    figures = run((read_wrdata(bench_folder / "p1db.txt"), read_deck(bench_folder / "run.sp")))
    assert figures["p1db_dbm"] == pytest.approx(14.0, abs=0.01)
    assert figures["small_signal_gain_db"] == pytest.approx(-0.3, abs=0.005)

    with pytest.raises(MeasurementError, match=r"\(2000 ns\) is not a whole number of 150 ns steps"):
        measure(read_wrdata(bench_folder / "p1db.txt"), read_deck(bench_folder / "run.sp"),
                FREQ, 150e-9, WINDOW, "pa_emf", "ant", R)


# before the compression point, early in a step after it, in the last window
@pytest.mark.parametrize("at", [1150e-9, 1720e-9, 1999e-9])
def test_bench_record_cut_on_a_line_fails(bench_folder, tmp_path, at):
    end = cut_copy(bench_folder, tmp_path, "p1db.txt", at)
    with pytest.raises(MeasurementError, match=f"p1db.txt ends at {end * 1e9:.6g} ns, not at the stop time"):
        run((read_wrdata(tmp_path / "p1db.txt"), read_deck(tmp_path / "run.sp")))


# The p1db post command, which also reads ngspice's log of the run

def p1db_cli(folder):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    return subprocess.run([sys.executable, "-m", "jalousie_meas", "p1db", str(folder)], cwd=ROOT, env=env,
                          capture_output=True, text=True)


def bench_with_log(bench_folder, folder, case):
    """The bench's record and deck, and as run.log the log of ngspice on a case deck."""
    for name in ("p1db.txt", "run.sp"):
        shutil.copy(bench_folder / name, folder / name)
    if case:
        (folder / "run.log").write_text(ngspice_run(folder, case, (CASES / f"{case}.cir").read_text()))
    return folder


def test_cli_prints_the_converged_operating_point(bench_folder, tmp_path):
    result = p1db_cli(bench_with_log(bench_folder, tmp_path, "op_converges"))
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert list(figures) == ["p1db_dbm", "small_signal_gain_db", "p1db_within_sweep", "p0_1db_dbm",
                             "p0_1db_within_sweep", "op_converged"]
    assert float(figures["p1db_dbm"]) == pytest.approx(14.0, abs=0.01)
    assert float(figures["p0_1db_dbm"]) == pytest.approx(12.2, abs=0.01)
    assert figures["op_converged"] == "1" and figures["p1db_within_sweep"] == "1"


def test_cli_refuses_a_run_whose_operating_point_failed(bench_folder, tmp_path):
    result = p1db_cli(bench_with_log(bench_folder, tmp_path, "op_fails"))
    assert result.returncode == 2 and result.stdout == ""
    assert result.stderr.startswith("error: run.log: the operating point did not converge: 'Warning: singular matrix")


def test_cli_refuses_a_run_without_its_log(bench_folder, tmp_path):
    result = p1db_cli(bench_with_log(bench_folder, tmp_path, None))
    assert result.returncode == 2 and result.stdout == ""
    assert "run.log: ngspice log not found" in result.stderr


def test_cli_refuses_a_log_cut_before_the_transient(bench_folder, tmp_path):
    folder = bench_with_log(bench_folder, tmp_path, "op_converges")
    log = folder / "run.log"
    log.write_text(log.read_text().split("Initial Transient Solution")[0])
    result = p1db_cli(folder)
    assert result.returncode == 2
    assert "run.log: 0 transient operating points in the log, expected 1" in result.stderr
