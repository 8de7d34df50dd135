import math
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from jalousie_meas.model import ARMS, FREQ, MODEL_FILES, PARAMS_NAME, Z0, equivalent, off_core, parameters
from test_model import known_states

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
OMEGA = 2 * math.pi * FREQ

# gate on, gate off, body on, body off, in ns; all unlike
TAUS = {"m1": (10.0, 6.0, 4.0, 3.0), "m2": (9.0, 7.0, 3.5, 2.5),
        "m3": (8.0, 12.0, 5.0, 2.0), "m4": (11.0, 5.0, 4.5, 1.5)}
RAPP = {"a_sat": 2.0, "p": 2.0}
SETTLE = 1e-4


def reference(elements, parts, drive):
    """S-parameters of the model's equivalent circuit, solved with numpy: {name: complex}."""
    nodes = {"tx": 0, "ant": 1, "rx": 2, "tx_pin": 3, "ant_pin": 4, "rx_pin": 5, "tx_return": 6, "rx_return": 7}
    pins = {"tx": "tx_pin", "ant": "ant_pin", "rx": "rx_pin", "tx_return": "tx_return", "rx_return": "rx_return"}
    drain_source = {"m1": ("tx_pin", "ant_pin"), "m2": ("rx_pin", "ant_pin"),
                    "m3": ("tx_pin", "tx_return"), "m4": ("rx_pin", "rx_return")}
    y = np.zeros((8, 8), dtype=complex)

    def stamp(a, b, value):
        a = nodes[a]
        y[a, a] += value
        if b is not None:
            b = nodes[b]
            y[b, b] += value
            y[a, b] -= value
            y[b, a] -= value

    for port in ("tx", "ant", "rx"):
        stamp(port, None, 1 / Z0)
    stamp("tx", "tx_pin", 1 / parts["rtx"])
    stamp("ant", "ant_pin", 1 / parts["rant"])
    stamp("rx", "rx_pin", 1 / parts["rrx"])
    stamp("tx_return", None, 1 / parts["rtxreturn"])
    stamp("rx_return", None, 1 / parts["rrxreturn"])
    for node, inductance in (("tx", parts["l1"]), ("rx", parts["l2"])):
        loss = 2 * math.pi * parts["l1_q_hz"] * inductance / parts["l1_q"]
        stamp(node, None, 1 / (loss + 1j * OMEGA * inductance))
    for pin, (g, c) in elements["pin"].items():
        stamp(pins[pin], None, g + 1j * OMEGA * c)
    points = np.linspace(0, 1, 11)
    for arm, u in zip(ARMS, drive):
        element = elements["arm"][arm]
        share_g = np.interp(u, points, element["drive_g"])
        share_c = np.interp(u, points, element["drive_c"])
        drain, source = drain_source[arm]
        stamp(drain, source, element["off"][0] + share_g * (element["on"][0] - element["off"][0])
              + 1j * OMEGA * (element["off"][1] + share_c * (element["on"][1] - element["off"][1])))
        stamp(drain, None, share_g * element["drain"][0] + 1j * OMEGA * share_c * element["drain"][1])
        stamp(source, None, share_g * element["source"][0] + 1j * OMEGA * share_c * element["source"][1])

    current = np.zeros((8, 2), dtype=complex)
    current[0, 0] = current[1, 1] = 2 / Z0
    v = np.linalg.solve(y, current)
    return {"s_ant_tx": v[1, 0], "s_rx_tx": v[2, 0], "s_ant_ant": v[1, 1] - 1, "s_rx_ant": v[2, 1]}


def two_pole(start, target, tau_gate, tau_body, t):
    """Drive of an arm t ns after its target changed, gate and drive both at start before."""
    a = (start - target) * tau_gate / (tau_gate - tau_body)
    b = (start - target) - a
    return target + a * math.exp(-t / tau_gate) + b * math.exp(-t / tau_body)


@pytest.fixture(scope="module")
def probe(tmp_path_factory):
    if not shutil.which("iverilog"):
        pytest.fail("iverilog is not installed")
    folder = tmp_path_factory.mktemp("model_probe")
    elements = equivalent(known_states())
    parts = off_core(ROOT)
    (folder / PARAMS_NAME).write_text(parameters("probe", elements, TAUS, RAPP, parts))
    binary = folder / "probe.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-I", str(folder), "-o", str(binary),
                    str(ROOT / MODEL_FILES[0]), str(CASES / "model_probe_tb.sv")], check=True)
    done = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, check=True)
    found = {}
    for label, name, real, imag in re.findall(r"(?m)^(\w+) (s_\w+) = (\S+) (\S+)$", done.stdout):
        found[label, name] = complex(float(real), float(imag))
    gains = dict(re.findall(r"(?m)^(small|saturated) gain = (\S+)$", done.stdout))
    return elements, parts, found, {key: float(value) for key, value in gains.items()}


@pytest.mark.parametrize("label, drive", [("gap", (0, 0, 1, 1)), ("tx", (1, 0, 0, 1)), ("rx", (0, 1, 1, 0))])
def test_settled_states_match_the_nodal_solution(probe, label, drive):
    elements, parts, found, _ = probe
    expected = reference(elements, parts, drive)
    for name, value in expected.items():
        assert found[label, name] == pytest.approx(value, rel=1e-6, abs=1e-9), name


def test_tx_loss_is_the_series_arm_in_tx_mode(probe):
    _, _, found, _ = probe
    assert abs(found["tx", "s_ant_tx"]) > 0.7
    assert abs(found["tx", "s_rx_tx"]) < 0.1
    assert abs(found["rx", "s_rx_ant"]) > 0.7
    assert abs(found["rx", "s_ant_tx"]) < 0.1


@pytest.mark.parametrize("edge, moving", [("rise", {"m1": (0, 1), "m3": (1, 0)}),
                                          ("fall", {"m1": (1, 0), "m3": (0, 1)})])
@pytest.mark.parametrize("after", [5, 10, 20, 40])
def test_edges_follow_gate_and_body_time_constants(probe, edge, moving, after):
    elements, parts, found, _ = probe
    fixed = {"m2": 0.0, "m4": 1.0}

    def drive_at(error):
        drive = dict(fixed)
        for arm, (start, target) in moving.items():
            gate_on, gate_off, body_on, body_off = TAUS[arm]
            taus = (gate_on, body_on) if target else (gate_off, body_off)
            drive[arm] = two_pole(start, target, *taus, after) + error[arm]
        return [drive[arm] for arm in ARMS]

    exact = reference(elements, parts, drive_at({"m1": 0, "m3": 0}))
    # the model steps 1 ns at a time, which puts its drive within 0.005 of the exact one
    spread = 0.0
    for error_m1 in (-0.005, 0.005):
        for error_m3 in (-0.005, 0.005):
            bound = reference(elements, parts, drive_at({"m1": error_m1, "m3": error_m3}))
            spread = max(spread, abs(bound["s_ant_tx"] - exact["s_ant_tx"]))
    assert abs(found[f"{edge}{after}", "s_ant_tx"] - exact["s_ant_tx"]) <= spread + 1e-9


def test_limiter_at_saturation(probe):
    _, _, _, gains = probe
    assert gains["saturated"] / gains["small"] == pytest.approx(2 ** (-1 / (2 * RAPP["p"])), rel=1e-6)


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
