import itertools
import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from jalousie_meas.model import ARMS, MODEL_FILES, PARAMS_NAME, equivalent, network, off_core, parameters
from test_model import DRIVES, known_states

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"

# gate on, gate off, body on, body off, in ns; all unlike
TAUS = {"m1": (10.0, 6.0, 4.0, 3.0), "m2": (9.0, 7.0, 3.5, 2.5),
        "m3": (8.0, 12.0, 5.0, 2.0), "m4": (11.0, 5.0, 4.5, 1.5)}
RAPP = {"a_sat": 2.0, "p": 2.0}
SETTLE = 1e-4


def two_pole(start, target, tau_gate, tau_body, t):
    """Drive of an arm t ns after its target changed, gate and drive both at start before."""
    a = (start - target) * tau_gate / (tau_gate - tau_body)
    b = (start - target) - a
    return target + a * math.exp(-t / tau_gate) + b * math.exp(-t / tau_body)


def compile_probe(folder, top):
    if not shutil.which("iverilog"):
        pytest.fail("iverilog is not installed")
    if not (folder / PARAMS_NAME).is_file():
        parts = off_core(ROOT)
        (folder / PARAMS_NAME).write_text(parameters("probe", equivalent(known_states()), TAUS, RAPP, parts, DRIVES))
    binary = folder / f"{top}.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-I", str(folder), "-s", top, "-o", str(binary),
                    str(ROOT / MODEL_FILES[0]), str(CASES / "model_probe_tb.sv")], check=True)
    return binary


def run_probe(binary, *plusargs):
    done = subprocess.run(["vvp", "-n", str(binary), *plusargs], capture_output=True, text=True)
    return done.returncode, done.stdout + done.stderr


@pytest.fixture(scope="module")
def probe_binary(tmp_path_factory):
    return compile_probe(tmp_path_factory.mktemp("model_probe"), "model_probe_tb")


@pytest.fixture(scope="module")
def probe(probe_binary):
    status, log = run_probe(probe_binary)
    assert status == 0, log
    found = {}
    for label, name, real, imag in re.findall(r"(?m)^(\w+) (s_\w+) = (\S+) (\S+)$", log):
        found[label, name] = complex(float(real), float(imag))
    gains = dict(re.findall(r"(?m)^(small|saturated) gain = (\S+)$", log))
    return equivalent(known_states()), off_core(ROOT), found, {key: float(value) for key, value in gains.items()}


NAMES = ("s_ant_tx", "s_rx_tx", "s_ant_ant", "s_rx_ant")


@pytest.mark.parametrize("label, state, freq", [
    ("gap", "gap", 2.44e9), ("tx", "tx", 2.44e9), ("rx", "rx", 2.44e9), ("both", "both", 2.44e9),
    ("tx_2402", "tx", 2.402e9), ("tx_2480", "tx", 2.48e9), ("rx_2402", "rx", 2.402e9), ("rx_2480", "rx", 2.48e9),
])
def test_settled_states_match_the_nodal_solution(probe, label, state, freq):
    elements, parts, found, _ = probe
    expected = network(elements, parts, DRIVES[state], freq)
    for name in NAMES:
        assert found[label, name] == pytest.approx(expected[name], rel=1e-6, abs=1e-9), name


@pytest.mark.parametrize("state", ["tx", "rx"])
@pytest.mark.parametrize("freq", [2.402e9, 2.48e9])
def test_a_carrier_that_was_not_solved_again_would_show(probe, state, freq):
    elements, parts, _, _ = probe
    moved = network(elements, parts, DRIVES[state], freq)
    centre = network(elements, parts, DRIVES[state])
    assert max(abs(moved[name] - centre[name]) for name in NAMES) > 1e-3


def test_the_mode_drives_reach_the_model(probe):
    elements, parts, found, _ = probe
    full = network(elements, parts, (1, 0, 0, 1))
    assert abs(found["tx", "s_ant_tx"] - full["s_ant_tx"]) > 1e-3


def test_tx_loss_is_the_series_arm_in_tx_mode(probe):
    _, _, found, _ = probe
    assert abs(found["tx", "s_ant_tx"]) > 0.7
    assert abs(found["tx", "s_rx_tx"]) < 0.1
    assert abs(found["rx", "s_rx_ant"]) > 0.7
    assert abs(found["rx", "s_ant_tx"]) < 0.1


@pytest.mark.parametrize("edge, before, after_state", [("rise", "gap", "tx"), ("fall", "tx", "gap")])
@pytest.mark.parametrize("after", [5, 10, 20, 40])
def test_edges_follow_gate_and_body_time_constants(probe, edge, before, after_state, after):
    elements, parts, found, _ = probe

    def drive_at(error):
        drive = []
        for arm, start, target in zip(ARMS, DRIVES[before], DRIVES[after_state]):
            gate_on, gate_off, body_on, body_off = TAUS[arm]
            taus = (gate_on, body_on) if target > 0.5 else (gate_off, body_off)
            drive.append(two_pole(start, target, *taus, after) + error[arm])
        return drive

    exact = network(elements, parts, drive_at(dict.fromkeys(ARMS, 0.0)))
    # the model steps 1 ns at a time, which puts its drive within 0.005 of the exact one
    spread = 0.0
    for errors in itertools.product((-0.005, 0.005), repeat=len(ARMS)):
        bound = network(elements, parts, drive_at(dict(zip(ARMS, errors))))
        spread = max(spread, abs(bound["s_ant_tx"] - exact["s_ant_tx"]))
    assert abs(found[f"{edge}{after}", "s_ant_tx"] - exact["s_ant_tx"]) <= spread + 1e-9


def test_limiter_at_saturation(probe):
    _, _, _, gains = probe
    assert gains["saturated"] / gains["small"] == pytest.approx(2 ** (-1 / (2 * RAPP["p"])), rel=1e-6)


def test_carrier_beyond_two_percent_warns_each_time(probe_binary):
    status, log = run_probe(probe_binary, "+carrier_steps")
    assert status == 0, log
    warned = re.findall(r"carrier (\S+) Hz is more than 2% from the 2.44e\+09 Hz", log)
    assert [float(value) for value in warned] == [2.6e9, 2.55e9, 2.3e9]
    assert "carrier steps done" in log


def test_carrier_within_the_band_is_taken_quietly(probe_binary):
    status, log = run_probe(probe_binary, "+set_carrier=2.41e9")
    assert status == 0, log
    assert "carrier 2.41e+09 taken" in log
    assert "WARNING" not in log


@pytest.mark.parametrize("carrier", ["0", "-2.44e9"])
def test_carrier_that_is_not_positive_is_fatal(probe_binary, carrier):
    status, log = run_probe(probe_binary, f"+set_carrier={carrier}")
    assert status != 0
    assert re.search(r"FATAL: .*carrier_hz is \S+, not a positive frequency", log)
    assert "taken" not in log


def test_undriven_carrier_is_fatal(probe_binary):
    status, log = run_probe(compile_probe(probe_binary.parent, "model_undriven_tb"))
    assert status != 0
    assert "carrier_hz is 0, not a positive frequency" in log
    assert "no carrier" not in log


def test_model_runs_in_verilator_as_in_icarus(tmp_path):
    if not shutil.which("verilator"):
        pytest.fail("verilator is not installed")
    sources = [str(ROOT / name) for name in MODEL_FILES]
    include = f"-I{ROOT / 'model/typical'}"
    outputs = []
    subprocess.run(["verilator", "--binary", "--timing", "-j", "1", include, "--Mdir", str(tmp_path / "obj"),
                    "--top-module", "jalousie_model_tone_tb", *sources], check=True, capture_output=True)
    outputs.append(subprocess.run([str(tmp_path / "obj" / "Vjalousie_model_tone_tb")], capture_output=True,
                                  text=True, check=True).stdout)
    subprocess.run(["iverilog", "-g2012", "-Wno-timescale", include, "-o", str(tmp_path / "tone.vvp"), *sources],
                   check=True)
    outputs.append(subprocess.run(["vvp", "-n", str(tmp_path / "tone.vvp")], capture_output=True, text=True,
                                  check=True).stdout)
    figures = [dict(re.findall(r"(?m)^(model_\w+) = (\S+)$", text)) for text in outputs]
    assert set(figures[0]) == {"model_tx_il_db", "model_tx_isolation_db", "model_rx_il_db", "model_p1db_dbm"}
    assert figures[0] == figures[1]


def test_probe_runs_in_verilator_as_in_icarus(tmp_path, probe_binary):
    if not shutil.which("verilator"):
        pytest.fail("verilator is not installed")
    subprocess.run(["verilator", "--binary", "--timing", "-j", "1", "-Wno-PINCONNECTEMPTY",
                    f"-I{probe_binary.parent}", "--Mdir", str(tmp_path / "obj"), "--top-module", "model_probe_tb",
                    str(ROOT / MODEL_FILES[0]), str(CASES / "model_probe_tb.sv")], check=True, capture_output=True)
    outputs = [subprocess.run([str(tmp_path / "obj" / "Vmodel_probe_tb")], capture_output=True, text=True,
                              check=True).stdout,
               run_probe(probe_binary)[1]]
    lines = [re.findall(r"(?m)^\w+ (?:s_\w+|gain) = .*$", text) for text in outputs]
    # every state, edge and carrier of the probe: 16 labels of four S-parameters, and two gains
    assert len(lines[0]) == 16 * 4 + 2
    assert lines[0] == lines[1]
