import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from jalousie_meas import write_wrdata
from signals import cut_record

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
LINE = re.compile(r"^([a-z0-9_]+) = (\S+)$")


def cli(*args, folder=None):
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    if folder is not None:
        env["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, "-m", "jalousie_meas", *map(str, args)], cwd=ROOT,
                          env=env, capture_output=True, text=True)


def figures(result):
    assert result.returncode == 0, result.stderr
    parsed = {}
    for line in result.stdout.splitlines():
        match = LINE.match(line)
        assert match, line
        parsed[match.group(1)] = float(match.group(2))
    return parsed


def failure(result):
    assert result.returncode == 2
    assert result.stdout == ""
    lines = result.stderr.splitlines()
    assert len(lines) == 1 and lines[0].startswith("error: ")
    return lines[0]


def write_sparams(folder, levels_db):
    """Every S entry -40 dB except the (to, from) levels given."""
    frequency = np.linspace(2.38e9, 2.50e9, 25)
    columns = {}
    for to in range(1, 4):
        for source in range(1, 4):
            level = levels_db.get((to, source), -40.0)
            columns[f"S_{to}_{source}"] = np.full(frequency.size, 10 ** (level / 20) + 0j)
    write_wrdata(folder / "sparams.txt", "frequency", frequency, columns)


def test_sp_end_to_end(tmp_path):
    write_sparams(tmp_path, {(2, 1): -1.25, (3, 1): -31.0, (3, 2): -33.0, (2, 2): -14.0, (1, 1): -17.0,
                             (3, 3): -2.5})
    result = cli("sp", "--mode", "tx", tmp_path)
    assert result.stdout == ("il_db = 1.25\nisolation_db = 31\nant_s11_db = -14\n"
                             "tx_s11_db = -17\nrx_s33_db = -2.5\n")

    write_sparams(tmp_path, {(3, 2): -2.0, (1, 2): -28.0, (1, 3): -26.0, (2, 2): -12.5, (1, 1): -3.0,
                             (3, 3): -15.5})
    rx = figures(cli("sp", "--mode", "rx", folder=tmp_path))
    assert rx == {"il_db": 2.0, "isolation_db": 26.0, "ant_s11_db": -12.5, "tx_s11_db": -3.0, "rx_s33_db": -15.5}


def test_idd_on_real_output(tmp_path):
    shutil.copy(CASES / "rc_tran.txt", tmp_path / "idd.txt")
    shutil.copy(CASES / "rc_tran.cir", tmp_path / "run.sp")
    result = cli("idd", "--tx", "0.5e-9:2.5e-9", "--rx", "3.5e-9:5.5e-9", tmp_path)
    assert result.stdout == "idd_tx_ua = 100\nidd_rx_ua = 50\n"

    # ngspice's own record, stopped on a line after both windows and before its deck's 6 ns
    end = cut_record(tmp_path / "idd.txt", 5.8e-9)
    message = failure(cli("idd", "--tx", "0.5e-9:2.5e-9", "--rx", "3.5e-9:5.5e-9", tmp_path))
    deck = tmp_path / "run.sp"
    assert message.endswith(f"idd.txt ends at {end * 1e9:.6g} ns, not at the stop time of {deck} (6 ns)")


def test_transient_benches_need_their_deck(tmp_path):
    shutil.copy(CASES / "rc_tran.txt", tmp_path / "idd.txt")
    assert "run.sp: deck not found" in failure(cli("idd", "--tx", "0:1e-9", "--rx", "1e-9:2e-9", tmp_path))

    (tmp_path / "run.sp").write_text("title\n.tran 20p 6n\n.control\ntran 20p 6n\n.endc\n.end\n")
    assert "2 transient analyses" in failure(cli("idd", "--tx", "0:1e-9", "--rx", "1e-9:2e-9", tmp_path))


def test_errors_exit_2(tmp_path):
    assert "sparams.txt: file not found" in failure(cli("sp", "--mode", "tx", tmp_path))
    assert "SIGNOFF_DIR" in failure(cli("bbm"))
    assert "--mode" in failure(cli("sp", "--mode", "both", tmp_path))
    assert "--tx" in failure(cli("idd", "--tx", "5:1", "--rx", "0:1", tmp_path))
    assert "COMMAND" in failure(cli())

    (tmp_path / "bbm.txt").write_text(" time v(gate_tx) v(gate_rx)\n 0 0 0\n 1e-9 1.8\n")
    assert "bbm.txt:3: 2 cells" in failure(cli("bbm", tmp_path))


def test_command_benches_need_signoff(tmp_path):
    for command in ("arms", "model"):
        message = failure(cli(command, folder=tmp_path))
        assert "SIGNOFF_HEADER" in message and f"{command} runs as a signoff command bench" in message


def bench_env(tmp_path):
    (tmp_path / "header.spice").write_text(".param vdd=1.8\n")
    (tmp_path / "cells.spice").write_text(".subckt gate_driver a b\n.ends gate_driver\n")
    return {"SIGNOFF_HEADER": str(tmp_path / "header.spice"), "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"),
            "SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.8"}


@pytest.mark.parametrize("command", [["arms"], ["model"], ["stress", "--dbm", "3"]])
@pytest.mark.parametrize("top, core", [(None, "jalousie_core"), ("jalousie_hp", "jalousie_hp_core")])
def test_command_benches_take_the_core_of_their_top_level(tmp_path, command, top, core):
    args = [*command, *(["--top", top] if top else [])]
    env = {**os.environ, **bench_env(tmp_path), "SIGNOFF_DIR": str(tmp_path)}
    result = subprocess.run([sys.executable, "-m", "jalousie_meas", *args], cwd=ROOT, env=env,
                            capture_output=True, text=True)
    assert result.returncode == 2 and result.stdout == ""
    assert f"the netlist has no .subckt {core}" in result.stderr


def test_command_bench_of_an_unknown_top_level_fails(tmp_path):
    env = {**os.environ, **bench_env(tmp_path), "SIGNOFF_DIR": str(tmp_path)}
    result = subprocess.run([sys.executable, "-m", "jalousie_meas", "arms", "--top", "jalousie_xl"], cwd=ROOT,
                            env=env, capture_output=True, text=True)
    assert result.returncode == 2 and "circuits/jalousie_xl.spice" in result.stderr
