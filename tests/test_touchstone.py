import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import skrf

from jalousie_meas import read_wrdata
from jalousie_meas.sparams import network

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"


def fake_run(folder, corners=("tt", "ss_hot"), modes=("tx", "rx")):
    """A run whose sp benches all hold the three-port case, and a configuration with its corners."""
    for mode in modes:
        for corner in corners:
            bench = folder / "spec" / f"sp_{mode}" / corner
            bench.mkdir(parents=True)
            shutil.copy(CASES / "three_port.txt", bench / "sparams.txt")
    config = folder / "config.toml"
    config.write_text("".join(f'[[corner]]\nname = "{corner}"\nprocess = "tt"\n' for corner in corners))
    return folder, config


def touchstone(out, *runs):
    args = [arg for variant, folder, config in runs for arg in ("--run", f"{variant}={folder}:{config}")]
    return subprocess.run([sys.executable, str(ROOT / "scripts" / "touchstone.py"), "--out", str(out), *args],
                          cwd=ROOT, capture_output=True, text=True)


def test_every_corner_and_mode_written_with_its_ports_in_order(tmp_path):
    folder, config = fake_run(tmp_path / "run")
    result = touchstone(tmp_path / "out", ("jalousie", folder, config))
    assert result.returncode == 0, result.stderr
    names = sorted(path.name for path in (tmp_path / "out").iterdir())
    assert names == ["jalousie_rx_ss_hot.s3p", "jalousie_rx_tt.s3p", "jalousie_tx_ss_hot.s3p", "jalousie_tx_tt.s3p"]

    expected = network(read_wrdata(CASES / "three_port.txt"))
    found = skrf.Network(str(tmp_path / "out" / "jalousie_tx_tt.s3p"))
    assert np.allclose(found.f, expected.f)
    assert np.allclose(found.z0, 50.0)
    assert np.max(np.abs(found.s - expected.s)) < 1e-9

    # the case's transconductance makes S21 differ from S12, so a transposed file would show
    assert abs(found.s[0, 1, 0] - found.s[0, 0, 1]) > 0.01
    text = (tmp_path / "out" / "jalousie_tx_tt.s3p").read_text()
    assert "ports TX 1, ANT 2, RX 3" in text and "make touchstone" in text


def test_a_missing_corner_fails_and_writes_nothing(tmp_path):
    good, good_config = fake_run(tmp_path / "good")
    short, _ = fake_run(tmp_path / "short", corners=("tt",))
    result = touchstone(tmp_path / "out", ("jalousie", good, good_config), ("jalousie_hp", short, good_config))
    assert result.returncode == 1
    assert "sp_tx/ss_hot/sparams.txt: file not found" in result.stderr
    assert not (tmp_path / "out").exists()


def test_a_garbled_or_narrow_run_fails(tmp_path):
    folder, config = fake_run(tmp_path / "run")
    record = folder / "spec" / "sp_rx" / "tt" / "sparams.txt"
    lines = record.read_text().splitlines()
    record.write_text("\n".join(lines[:5] + [lines[5][:40]] + lines[6:]) + "\n")
    result = touchstone(tmp_path / "out", ("jalousie", folder, config))
    assert result.returncode == 1 and "sparams.txt:6: 3 cells, header has 19 columns" in result.stderr

    record.write_text("\n".join(lines[:2] + lines[6:]) + "\n")
    result = touchstone(tmp_path / "out", ("jalousie", folder, config))
    assert result.returncode == 1 and "does not cover 2.402 to 2.48 GHz" in result.stderr
