import importlib.util
import json
import math
from pathlib import Path

import numpy as np
import pytest
import skrf

from jalousie_meas import MeasurementError

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("datasheet", ROOT / "scripts" / "datasheet.py")
datasheet = importlib.util.module_from_spec(spec)
spec.loader.exec_module(datasheet)


def attenuator(loss_db, s22=0.0):
    """Three-port network whose ANT to RX path (ports 2 to 3) has the given loss and RX match."""
    through = 10 ** (-loss_db / 20)
    s = np.zeros((3, 3, 3), dtype=complex)
    s[:, 2, 1] = s[:, 1, 2] = through
    s[:, 2, 2] = s22
    return skrf.Network(frequency=skrf.Frequency.from_f([2.43e9, 2.44e9, 2.45e9], unit="Hz"), s=s, z0=50)


@pytest.mark.parametrize("loss_db", [0.5, 3.0])
def test_noise_figure_of_a_matched_attenuator_at_290_k_is_its_loss(loss_db):
    added, available_loss = datasheet.added_noise_figure(attenuator(loss_db), 290.0)
    assert added == pytest.approx(loss_db, abs=1e-9)
    assert available_loss == pytest.approx(loss_db, abs=1e-9)


def test_noise_figure_grows_with_temperature():
    loss_db = 0.5
    added, _ = datasheet.added_noise_figure(attenuator(loss_db), 358.15)
    expected = 10 * math.log10(1 + (10 ** (loss_db / 10) - 1) * 358.15 / 290)
    assert added == pytest.approx(expected, abs=1e-9)
    assert added > loss_db


def test_output_mismatch_raises_the_available_gain():
    _, available_loss = datasheet.added_noise_figure(attenuator(1.0, s22=0.5), 290.0)
    assert available_loss == pytest.approx(1.0 + 10 * math.log10(1 - 0.25), abs=1e-9)


def sweep(bad_below=None, bad_above=None, corner="ss_hot"):
    henry = datasheet.INDUCTANCES
    good = {"tx_loss": np.full(henry.size, 0.4), "rx_loss": np.full(henry.size, 0.5),
            "isolation": np.full(henry.size, 40.0), "match": np.full(henry.size, -20.0)}
    result = {name: {key: value.copy() for key, value in good.items()} for name in datasheet.CORNERS}
    if bad_below is not None:
        result[corner]["match"][henry < bad_below] = -8.0
    if bad_above is not None:
        result[corner]["isolation"][henry > bad_above] = 24.0
    return result


def test_inductor_range_stops_at_the_first_miss_on_each_side():
    low, high, low_edge, high_edge = datasheet.inductor_range(datasheet.rows_hold(sweep(bad_below=10e-9, bad_above=25e-9)))
    henry = datasheet.INDUCTANCES
    assert low == henry[henry >= 10e-9][0]
    assert high == henry[henry <= 25e-9][-1]
    assert not low_edge and not high_edge


def test_inductor_range_open_at_the_sweep_ends():
    low, high, low_edge, high_edge = datasheet.inductor_range(datasheet.rows_hold(sweep()))
    assert (low, high, low_edge, high_edge) == (datasheet.INDUCTANCES[0], datasheet.INDUCTANCES[-1], True, True)


def test_inductor_range_fails_when_the_design_value_misses():
    with pytest.raises(MeasurementError, match="12 nH"):
        datasheet.inductor_range(datasheet.rows_hold(sweep(bad_below=20e-9, corner="ff_cold")))


def test_loss_margin_is_taken_from_each_corner_at_the_design_value():
    figures = sweep()
    henry = datasheet.INDUCTANCES
    figures["ff_hot"]["rx_loss"] = 0.5 + 0.1 * np.abs(np.log(henry / 12e-9))
    good = datasheet.loss_holds(figures, margin=0.05)
    # 0.1 |ln(L / 12 nH)| stays under 0.05 dB from 12 / e^0.5 to 12 e^0.5 nH
    inside = good[(henry > 7.4e-9) & (henry < 19.5e-9)]
    assert inside.all()
    assert not good[henry < 7.1e-9].any() and not good[henry > 20.1e-9].any()


def test_spread_is_min_typical_max():
    assert datasheet.spread({"tt": 2.0, "ss_hot": 3.0, "ff_cold": 1.0}) == (1.0, 2.0, 3.0)
    assert datasheet.spread({"ff_cold": 1.0, "tt": 2.0, "ss_hot": 3.0}) == (1.0, 2.0, 3.0)


def test_run_figures_read_and_missing(tmp_path):
    folder = tmp_path / "spec" / "model" / "tt"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("model_tx_il_db = 0.3227\nnoise line\ntx_il_error_db = 0.0018\n")
    run = datasheet.Run.__new__(datasheet.Run)
    run.folder = tmp_path
    assert run.figures("model", "tt") == {"model_tx_il_db": 0.3227, "tx_il_error_db": 0.0018}
    with pytest.raises(MeasurementError, match="no model at ss_hot"):
        run.figures("model", "ss_hot")
    (folder / "command.log").write_text("garbled\n")
    with pytest.raises(MeasurementError, match="no figures"):
        run.figures("model", "tt")


def test_model_parameters_need_the_mode_drives(tmp_path):
    folder = tmp_path / "spec" / "model" / "tt"
    folder.mkdir(parents=True)
    data = {"elements": {"arm": {"m1": {"off": [1e-5, 2e-13], "on": [0.5, 2.3e-13], "drain": [0, 0],
                                        "source": [0, 0]}},
                         "pin": {"tx": [1e-4, 7e-14]}},
            "mode_drive": {"gap": [0, 0, 1, 1], "rx": [0, 1, 1, 0], "tx": [0.98, 0, 0.01, 1], "both": [1, 1, 0, 0]}}
    run = datasheet.Run.__new__(datasheet.Run)
    run.folder = tmp_path
    (folder / "jalousie_model_params.json").write_text(json.dumps(data))
    assert run.model_parameters("tt")["mode_drive"]["tx"] == [0.98, 0, 0.01, 1]
    del data["mode_drive"]["both"]
    (folder / "jalousie_model_params.json").write_text(json.dumps(data))
    with pytest.raises(MeasurementError, match="mode drive"):
        run.model_parameters("tt")


def stress_run(tmp_path, edit=None):
    """A run whose stress bench printed two devices at every corner.

    M3 is worst at ff_cold on Vds, M1 at tt on Vgs, and M3's p-well junction
    least reverse biased at ss_hot, where it is also lowest.
    """
    run = datasheet.Run.__new__(datasheet.Run)
    run.folder = tmp_path
    for index, corner in enumerate(datasheet.CORNERS):
        lines = []
        for case in ("matched", "open"):
            for device, base in (("m1", 0.1), ("m3", 0.4)):
                for number, (key, _) in enumerate(datasheet.STRESS_COLUMNS):
                    value = base + 0.01 * number + (0.5 if case == "open" else 0.0)
                    if (device, key, corner) in {("m3", "vds_v", "ff_cold"), ("m1", "vgs_v", "tt")}:
                        value += 0.3
                    if (device, key, corner) == ("m3", "pw_dnw_reverse_min_v", "ss_hot"):
                        value -= 0.6
                    if (device, key, corner) == ("m3", "pw_dnw_reverse_min_v", "ff_hot"):
                        value += 0.6
                    lines.append(f"{case}_{device}_{key} = {value}")
        text = "\n".join(lines) + "\n"
        if edit and corner == edit[0]:
            text = text.replace(*edit[1])
        folder = tmp_path / "spec" / "stress" / corner
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(text)
    return run


def test_stress_table_takes_the_worst_corner_of_each_device():
    import tempfile
    with tempfile.TemporaryDirectory() as folder:
        table = datasheet.stress_table(stress_run(Path(folder)))
    rows = [line.split() for line in table.splitlines() if line.startswith(("M1", "M3"))]
    assert [row[:3] for row in rows] == [["M1", "ANT", "matched"], ["M3", "ANT", "matched"],
                                         ["M1", "ANT", "open"], ["M3", "ANT", "open"]]
    # M3's Vds is worst at ff_cold in both cases, every other column ties and names the first corner
    assert rows[1][3:5] == ["0.70", "(ff_cold)"]
    assert rows[3][3:5] == ["1.20", "(ff_cold)"]
    assert rows[0][5:7] == ["0.41", "(tt)"]
    assert rows[3][5:7] == ["0.91", "(tt)"]
    # the junctions take the lowest corner, and a tie the first
    assert rows[1][13:15] == ["-0.15", "(ss_hot)"]
    assert rows[3][13:15] == ["0.35", "(ss_hot)"]
    assert rows[0][13:15] == ["0.15", "(tt)"]
    assert rows[0][15:17] == ["0.16", "(tt)"]


def test_stress_table_needs_every_figure(tmp_path):
    with pytest.raises(MeasurementError, match="open_m3_vgb_v"):
        datasheet.stress_table(stress_run(tmp_path, ("ss_cold", ("open_m3_vgb_v", "open_m3_other"))))


def test_compression_curves_read_the_p1db_record_through_its_deck(tmp_path):
    from jalousie_meas import write_wrdata
    from signals import bench_deck, stepped_tone

    power = [-10.0] + [float(dbm) for dbm in range(0, 19)]
    gain = [-0.3] * 12 + [-0.5, -0.8, -1.2, -1.6, -2.0, -2.4, -2.8, -3.2]
    folder = tmp_path / "spec" / "p1db" / "tt"
    folder.mkdir(parents=True)
    bench_deck(folder, "p1db")
    time, emf, load = stepped_tone(power, gain, 100e-9)
    write_wrdata(folder / "p1db.txt", "time", time, {"v(pa_emf)": emf, "v(ant)": load})
    model_folder = tmp_path / "spec" / "model" / "tt"
    model_folder.mkdir(parents=True)
    (model_folder / "command.log").write_text("model_tx_il_db = 0.3\n")
    parameters = {"elements": {"arm": {}, "pin": {}}, "rapp": {"a_sat": 2.0, "p": 2.0},
                  "mode_drive": {state: [0, 0, 0, 0] for state in ("gap", "rx", "tx", "both")}}
    (model_folder / "jalousie_model_params.json").write_text(json.dumps(parameters))
    run = datasheet.Run.__new__(datasheet.Run)
    run.folder = tmp_path

    found_power, found_gain, limited = datasheet.compression_curves(run, "tt")
    assert found_power == pytest.approx(power, abs=0.01)
    assert found_gain == pytest.approx(gain, abs=0.01)
    assert limited[0] == pytest.approx(-0.3, abs=0.01)

    # the same record cut on a line is refused
    (folder / "p1db.txt").write_text("".join((folder / "p1db.txt").read_text().splitlines(keepends=True)[:-500]))
    with pytest.raises(MeasurementError, match="p1db.txt ends at"):
        datasheet.compression_curves(run, "tt")
