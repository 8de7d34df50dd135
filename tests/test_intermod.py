import math
import os
import stat
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from jalousie_meas import MeasurementError
from jalousie_meas import intermod
from signals import FLAT_CORE

ROOT = Path(__file__).resolve().parents[1]
R = 50.0


# Writes the record that a deck asks for: the PA's two tones, and at ANT half
# of y = e + c e^n of the PA's EMF e, so a cubic (n = 3) has its input
# intercept where e's amplitude is sqrt(4 / (3 c)). A spur of FAKE_FLOOR_V at
# each IM3 frequency, in quadrature with the products, stands in for the
# models' floor.
FAKE_NGSPICE = """#!{python}
import os, re, sys
from pathlib import Path
import numpy as np
deck = Path(sys.argv[-1]).read_text()
step, stop = (float(value) for value in re.search(r"^tran (\\S+) (\\S+) 0 ", deck, re.M).groups())
amplitude = float(re.search(r"^BPA pa_emf 0 V = (\\S+) \\* min", deck, re.M)[1])
tones = [float(value) for value in re.findall(r"sin\\(2 \\* pi \\* (\\S+) \\* time\\)", deck)]
name = re.search(r"^wrdata (\\S+) v\\(pa_emf\\) v\\(ant\\)$", deck, re.M)[1]
if "reltol=1e-05" not in deck:
    sys.exit("fake ngspice: the deck does not tighten reltol")

stop = float(os.environ.get("FAKE_NGSPICE_STOPS_AT", stop))
time = np.linspace(0, stop, round(stop / step) + 1)
emf = amplitude * np.minimum(time / 5e-9, 1) * sum(np.sin(2 * np.pi * freq * time) for freq in tones)
order = int(os.environ.get("FAKE_ORDER", "3"))
strength = float(os.environ.get("FAKE_STRENGTH", "{strength}"))
ant = 0.5 * (emf + strength * emf ** order)
low, high = 2 * tones[0] - tones[1], 2 * tones[1] - tones[0]
# FAKE_LOW_DB raises the lower product by that much
ant += (10 ** (float(os.environ.get("FAKE_LOW_DB", "0")) / 20) - 1) * 0.5 * 0.75 * strength * amplitude ** 3 * np.sin(
    2 * np.pi * low * time) * (order == 3)
floor = float(os.environ.get("FAKE_FLOOR_V", "1e-6"))
ant += floor * (np.cos(2 * np.pi * low * time) + np.cos(2 * np.pi * high * time))
# FAKE_DRIFT makes the products grow by that fraction over the record
ant += float(os.environ.get("FAKE_DRIFT", "0")) * time / stop * 1e-3 * np.sin(2 * np.pi * high * time)
np.savetxt(name, np.column_stack([time, emf, ant]), fmt="% .12e", header="time v(pa_emf) v(ant)", comments="")
if os.environ.get("FAKE_NGSPICE_OP_FAILS"):
    print("Warning: source stepping failed", file=sys.stderr)
print("Initial Transient Solution")
"""

# a cubic whose intercept is +30 dBm of available power per tone
IIP3_DBM = 30.0
STRENGTH = 4 / (3 * 8 * R * 1e-3 * 10 ** (IIP3_DBM / 10))


@pytest.fixture
def fake_ngspice(tmp_path):
    folder = tmp_path / "bin"
    folder.mkdir()
    path = folder / "ngspice"
    path.write_text(FAKE_NGSPICE.format(python=sys.executable, strength=STRENGTH))
    path.chmod(path.stat().st_mode | stat.S_IXUSR)
    (tmp_path / "cells.spice").write_text(FLAT_CORE)
    (tmp_path / "header.spice").write_text(".param vdd=1.8\n")
    (tmp_path / "run").mkdir()
    return path


def bench(tmp_path, fake_ngspice, levels=intermod.LEVELS_DBM, floor_dbm=intermod.FLOOR_DBM, steps=16):
    return intermod.measure(tmp_path / "run", tmp_path / "header.spice", tmp_path / "cells.spice", ROOT,
                            levels, floor_dbm, steps_per_period=steps, ngspice=str(fake_ngspice))


def test_known_intercept_and_slope(tmp_path, fake_ngspice):
    found = bench(tmp_path, fake_ngspice)
    assert found["iip3_dbm"] == pytest.approx(IIP3_DBM, abs=0.03)
    assert found["im3_slope"] == pytest.approx(3.0, abs=0.01)
    for index, dbm in enumerate(intermod.LEVELS_DBM, start=1):
        assert found[f"level{index}_input_dbm"] == pytest.approx(dbm, abs=1e-3)
        # half the EMF into 50 ohm is the available power, and the cubic adds a little
        assert found[f"level{index}_gain_db"] == pytest.approx(0.0, abs=0.1)
    # the floor's level, 12 dB below the lowest, still carries its own cubic IM3 besides the spur
    assert found["im3_above_floor_db"] == pytest.approx(found["level1_im3_dbm"] - found["im3_floor_dbm"])
    assert found["im3_above_floor_db"] > 30
    assert (tmp_path / "run" / "iip3_floor.sp").exists() and (tmp_path / "run" / "iip3_3.log").exists()


def test_the_deck_ramps_two_tones_into_tx_with_ant_and_rx_loaded(tmp_path):
    (tmp_path / "cells.spice").write_text(FLAT_CORE)
    text = intermod.deck("iip3_1", "h.spice", tmp_path / "cells.spice", ROOT, 3.0, 1e-12)
    lines = text.splitlines()
    assert f"BPA pa_emf 0 V = {math.sqrt(8 * R * 1e-3 * 10 ** 0.3):.9g} * min(time / 5e-09, 1) * " \
           "(sin(2 * pi * 2.435e+09 * time) + sin(2 * pi * 2.445e+09 * time))" in lines
    for line in ("RPA pa_emf tx 50", "RANT ant 0 50", "RLNA rx 0 50", "VLOGICTX logic_tx 0 {vdd}",
                 "VLOGICRX logic_rx 0 0", ".options reltol=1e-05", "tran 1e-12 3e-07 0 1e-12",
                 "wrdata iip3_1.txt v(pa_emf) v(ant)"):
        assert line in lines


def test_a_steeper_law_shows_in_the_slope(tmp_path, fake_ngspice, monkeypatch):
    monkeypatch.setenv("FAKE_ORDER", "5")
    monkeypatch.setenv("FAKE_STRENGTH", "0.02")
    found = bench(tmp_path, fake_ngspice)
    assert found["im3_slope"] == pytest.approx(5.0, abs=0.05)


# the worse product sets the intercept, on either side
@pytest.mark.parametrize("low_db", [6.0, -6.0])
def test_the_worse_product_sets_the_intercept(tmp_path, fake_ngspice, monkeypatch, low_db):
    monkeypatch.setenv("FAKE_LOW_DB", str(low_db))
    found = bench(tmp_path, fake_ngspice)
    expected = IIP3_DBM - 3.0 if low_db > 0 else IIP3_DBM
    assert found["iip3_dbm"] == pytest.approx(expected, abs=0.03)


def test_halving_the_step_does_not_move_the_intercept(tmp_path, fake_ngspice):
    coarse = bench(tmp_path, fake_ngspice, steps=16)["iip3_dbm"]
    fine = bench(tmp_path, fake_ngspice, steps=32)["iip3_dbm"]
    assert fine == pytest.approx(coarse, abs=0.01)


def test_refuses_products_near_the_floor(tmp_path, fake_ngspice, monkeypatch):
    monkeypatch.setenv("FAKE_FLOOR_V", "1e-4")
    with pytest.raises(MeasurementError, match=r"IM3 at -0.0 dBm \(-59.6 dBm\) stands only 10.4 dB above the floor"):
        bench(tmp_path, fake_ngspice)


def test_refuses_levels_it_cannot_fit_before_running(tmp_path, fake_ngspice):
    with pytest.raises(MeasurementError, match="1 input levels"):
        bench(tmp_path, fake_ngspice, levels=(0.0,))
    with pytest.raises(MeasurementError, match="closer than 1 dB"):
        bench(tmp_path, fake_ngspice, levels=(0.0, 0.5))
    with pytest.raises(MeasurementError, match="floor's level of -3 dBm is less than 6 dB below"):
        bench(tmp_path, fake_ngspice, floor_dbm=-3.0)
    with pytest.raises(MeasurementError, match="steps a period"):
        bench(tmp_path, fake_ngspice, steps=8)
    assert list((tmp_path / "run").iterdir()) == []


def test_refuses_a_record_cut_short(tmp_path, fake_ngspice, monkeypatch):
    monkeypatch.setenv("FAKE_NGSPICE_STOPS_AT", "280e-9")
    with pytest.raises(MeasurementError, match=r"iip3_floor.txt ends at 280 ns, not at the stop time of \S*iip3_floor.sp "
                                               r"\(300 ns\)"):
        bench(tmp_path, fake_ngspice)


def test_refuses_products_that_have_not_settled(tmp_path, fake_ngspice, monkeypatch):
    monkeypatch.setenv("FAKE_DRIFT", "0.5")
    with pytest.raises(MeasurementError, match="products moved .* not settled"):
        bench(tmp_path, fake_ngspice)


def test_refuses_a_failed_operating_point(tmp_path, fake_ngspice, monkeypatch):
    monkeypatch.setenv("FAKE_NGSPICE_OP_FAILS", "1")
    with pytest.raises(MeasurementError, match="iip3_floor.log: the operating point did not converge"):
        bench(tmp_path, fake_ngspice)


def test_cli_runs_as_a_command_bench_only(tmp_path):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, "-m", "jalousie_meas", "iip3"], cwd=ROOT, env=env,
                            capture_output=True, text=True)
    assert result.returncode == 2 and "iip3 runs as a signoff command bench" in result.stderr
