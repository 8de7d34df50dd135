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
    low, high, low_edge, high_edge = datasheet.inductor_range(
        datasheet.rows_hold(sweep(bad_below=10e-9, bad_above=25e-9)), 12e-9)
    henry = datasheet.INDUCTANCES
    assert low == henry[henry >= 10e-9][0]
    assert high == henry[henry <= 25e-9][-1]
    assert not low_edge and not high_edge


def test_inductor_range_open_at_the_sweep_ends():
    low, high, low_edge, high_edge = datasheet.inductor_range(datasheet.rows_hold(sweep()), 12e-9)
    assert (low, high, low_edge, high_edge) == (datasheet.INDUCTANCES[0], datasheet.INDUCTANCES[-1], True, True)


def test_inductor_range_fails_when_the_design_value_misses():
    with pytest.raises(MeasurementError, match="12 nH"):
        datasheet.inductor_range(datasheet.rows_hold(sweep(bad_below=20e-9, corner="ff_cold")), 12e-9)


def test_loss_margin_is_taken_from_each_corner_at_the_design_value():
    figures = sweep()
    henry = datasheet.INDUCTANCES
    figures["ff_hot"]["rx_loss"] = 0.5 + 0.1 * np.abs(np.log(henry / 12e-9))
    good = datasheet.loss_holds(figures, 12e-9, margin=0.05)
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


def test_outline_is_the_boundary_not_the_drawing(tmp_path):
    import klayout.db as db

    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("core")
    top.shapes(layout.layer(235, 4)).insert(db.DBox(-1.0, -10.9, 256.645, 20.0))
    # a shape that reaches past the boundary must not widen the outline
    top.shapes(layout.layer(68, 20)).insert(db.DBox(-3.0, 0.0, 300.0, 5.0))
    path = tmp_path / "core.gds"
    layout.write(str(path))
    width, height = datasheet.gds_outline(path)
    assert width == pytest.approx(257.645, abs=1e-6)
    assert height == pytest.approx(30.9, abs=1e-6)
    assert width * height == pytest.approx(7961.2305, abs=1e-3)


def test_outline_needs_a_boundary(tmp_path):
    import klayout.db as db

    layout = db.Layout()
    top = layout.create_cell("core")
    top.shapes(layout.layer(68, 20)).insert(db.DBox(0, 0, 10, 10))
    path = tmp_path / "core.gds"
    layout.write(str(path))
    with pytest.raises(MeasurementError, match="no boundary on layer 235/4"):
        datasheet.gds_outline(path)


def test_p1db_bound_is_marked_with_its_sign():
    assert datasheet.bound_text(22.0006, True) == "> +22.0"
    assert datasheet.bound_text(15.43, False) == "15.4"
    assert datasheet.bound_text(-3.0, True) == "> -3.0"


def test_spread_marks_a_bound_at_its_own_corner_and_in_the_maximum():
    values = {"tt": 22.0, "ss_hot": 22.0, "ss_cold": 21.3, "ff_hot": 22.0, "ff_cold": 20.8}
    bounds = {"tt": True, "ss_hot": True, "ss_cold": False, "ff_hot": True, "ff_cold": False}
    assert datasheet.spread_text(values, 1, bounds) == ["20.8", "> +22.0", "> +22.0"]
    assert datasheet.spread_text(values, 1, {corner: False for corner in values}, corner=True) == \
        ["20.8 (ff_cold)", "22.0", "22.0"]


@pytest.mark.parametrize("order", [datasheet.CORNERS, tuple(reversed(datasheet.CORNERS))])
def test_worst_is_the_same_in_either_order_of_the_corners(order):
    given = {"tt": 16.1, "ss_hot": 15.2, "ss_cold": 14.9, "ff_hot": 17.0, "ff_cold": 14.9}
    values = {corner: given[corner] for corner in order}
    # ss_cold and ff_cold tie at the lowest, and the earlier locked corner wins
    assert datasheet.worst(values, lowest=True) == ("ss_cold", 14.9)
    assert datasheet.worst(values, lowest=False) == ("ff_hot", 17.0)


def test_scaled_parts_keep_the_ratio_of_unequal_tanks():
    parts = {"l1": 10e-9, "l2": 8e-9, "l1_q": 15.0, "l1_q_hz": 2.44e9, "rtx": 0.12}
    scaled = datasheet.scaled_parts(parts, 25e-9)
    assert scaled["l1"] == pytest.approx(25e-9)
    assert scaled["l2"] == pytest.approx(20e-9)
    assert {key: scaled[key] for key in ("l1_q", "l1_q_hz", "rtx")} == {"l1_q": 15.0, "l1_q_hz": 2.44e9, "rtx": 0.12}
    assert parts["l2"] == 8e-9
    assert datasheet.scaled_parts(parts, 10e-9) == pytest.approx(parts)


def test_inductor_range_around_a_nominal_of_10_nh_reports_l2_at_its_ratio():
    span = datasheet.inductor_range(datasheet.rows_hold(sweep(bad_below=4e-9)), 10e-9)
    henry = datasheet.INDUCTANCES
    assert span[0] == henry[henry >= 4e-9][0]
    text = datasheet.span_text(span, 0.8)
    assert text.startswith(f"L1 {span[0] * 1e9:.1f} to 100.0 nH, L2 {span[0] * 0.8e9:.1f} to 80.0 nH")
    assert text.endswith("(the sweep ends there)")
    assert datasheet.span_text(span, 1.0).startswith(f"{span[0] * 1e9:.1f} to 100.0 nH")


def test_option_reads_the_command_that_signoff_kept():
    kept = "cd /work && bash -e -o pipefail -c 'python3 -m jalousie_meas stress --top jalousie_hp --dbm 15'"
    assert datasheet.option(kept, "--dbm") == "15"
    assert datasheet.option(kept, "--top", "jalousie") == "jalousie_hp"
    assert datasheet.option("cd /work && bash -c 'python3 -m jalousie_meas model'", "--top", "jalousie") == "jalousie"
    with pytest.raises(MeasurementError, match="no --dbm"):
        datasheet.option("cd /work && bash -c 'python3 -m jalousie_meas stress'", "--dbm")


def test_devices_follow_their_arm_and_stack_order():
    printed = {f"matched_{name}_vds_v": 0.1 for name in ("m1", "m2a", "m2b", "m3b", "m3a", "m4")}
    # shares come from the member at the stack's RF node onwards
    printed.update({"matched_m3b_share": 0.5, "matched_m3a_share": 0.5, "matched_m2a_share": 0.5,
                    "matched_m2b_share": 0.5})
    assert datasheet.device_order(printed) == ["m1", "m2a", "m2b", "m3b", "m3a", "m4"]


def test_limits_merge_to_the_strictest_and_name_the_variant_where_they_differ():
    class Variant:
        def __init__(self, name, limits):
            self.variant, self.limits, self.core_limits = name, limits, {}

    low = {"name": "tx_p1db", "min": 6}
    stretch = {"name": "tx_p1db_stretch", "min": 10, "stretch": True}
    high = {"name": "hp_p1db", "min": 18}
    line = datasheet.Line("P1dB", "dBm", "", "p1db", None, rows=("tx_p1db", "tx_p1db_stretch", "hp_p1db"))
    runs = [Variant("jalousie", {"tx_p1db": low, "tx_p1db_stretch": stretch}),
            Variant("jalousie_hp", {"tx_p1db": low, "tx_p1db_stretch": stretch, "hp_p1db": high})]
    assert datasheet.line_limit(line, runs) == \
        "jalousie >= 6, >= 10 (stretch); jalousie_hp >= 18, >= 10 (stretch)"
    runs[1].limits.pop("hp_p1db")
    assert datasheet.line_limit(line, runs) == ">= 6, >= 10 (stretch)"
    idd = datasheet.Line("Idd", "nA", "", "idd", None, rows=("idd_tx",), scale=1000)
    only = [Variant("jalousie", {"idd_tx": {"max": 4, "corners": ["tt"]}})]
    assert datasheet.line_limit(idd, only) == "<= 4000 (tt)"


def test_table_groups_span_their_columns():
    table = datasheet.rst_table(("Parameter", "Min", "Typ", "Max", "Unit"), [("TX loss", "0.27", "0.34", "0.42", "dB")],
                                [("Variant", 1), ("jalousie_hp", 3), ("", 1)])
    lines = table.splitlines()
    assert lines[1].split() == ["Variant", "jalousie_hp"]
    assert lines[2].split() == ["-" * len("Parameter"), "-" * len(lines[2].split()[1]), "-" * len("Unit")]
    assert len(lines[2].split()[1]) == len("  ".join(lines[0].split()[1:4]))


# Lines of the electrical table that read figures the benches print

def printed_run(tmp_path, figures):
    """A run whose benches printed {bench: {name: {corner: value}}} in their post logs."""
    run = datasheet.Run.__new__(datasheet.Run)
    run.folder = tmp_path
    for bench, names in figures.items():
        for corner in datasheet.CORNERS:
            folder = tmp_path / "spec" / bench / corner
            folder.mkdir(parents=True, exist_ok=True)
            text = "".join(f"{name} = {values[corner]}\n" for name, values in names.items())
            (folder / "post.log").write_text(text)
    return run


def line(label):
    found = [item for item in datasheet.electrical_lines() if item.label.startswith(label)]
    assert len(found) == 1, label
    return found[0]


def corners(*values):
    return dict(zip(datasheet.CORNERS, values))


def test_port_match_lines_read_each_port_in_each_mode(tmp_path):
    run = printed_run(tmp_path, {
        "sp_tx": {"tx_s11_db": corners(-21.0, -19.5, -23.0, -20.0, -22.0),
                  "rx_s33_db": corners(-1.2, -1.1, -1.3, -1.0, -1.4)},
        "sp_rx": {"tx_s11_db": corners(-0.9, -0.8, -1.0, -0.7, -1.1),
                  "rx_s33_db": corners(-16.0, -17.0, -15.0, -18.0, -14.5)}})
    assert datasheet.line_cells(line("TX return loss, TX mode"), run) == ["-23.0", "-21.0", "-19.5"]
    assert datasheet.line_cells(line("RX return loss, TX mode"), run) == ["-1.4", "-1.2", "-1.0"]
    assert datasheet.line_cells(line("TX return loss, RX mode"), run) == ["-1.1", "-0.9", "-0.7"]
    assert datasheet.line_cells(line("RX return loss, RX mode"), run) == ["-18.0", "-16.0", "-14.5"]


def test_p0_1db_line_marks_the_corners_where_the_sweep_ended_first(tmp_path):
    run = printed_run(tmp_path, {"p1db": {
        "p0_1db_dbm": corners(11.2, 10.9, 12.3, 22.0, 22.0),
        "p0_1db_within_sweep": corners(1, 1, 1, 0, 0)}})
    assert datasheet.line_cells(line("Input P0.1dB"), run) == ["10.9", "11.2", "> +22.0"]


@pytest.mark.parametrize("on, off", [((266.0, 250.0, 270.5, 240.0, 245.0), (139.0, 150.2, 120.0, 130.0, 125.0)),
                                     ((240.0, 245.0, 250.0, 266.0, 270.5), (150.2, 139.0, 130.0, 125.0, 120.0))])
def test_switching_lines_give_the_spread_of_the_worse_edge(tmp_path, on, off):
    run = printed_run(tmp_path, {"top": {"switch_on_ns": corners(*on), "switch_off_ns": corners(*off)}})
    assert datasheet.line_cells(line("Switching on"), run) == ["240", f"{on[0]:.0f}", "270"]
    assert datasheet.line_cells(line("Switching off"), run) == ["120", f"{off[0]:.0f}", "150"]


def iip3_record(path, **changes):
    entries = {variant: {"variant": variant, "status": "passed", "iip3_dbm": value, "im3_slope": slope,
                         "im3_above_floor_db": 23.0, "commit": "abc1234", "clean": True,
                         "command": f"signoff sim signoff/{variant}.toml iip3 --corner tt"}
               for variant, value, slope in (("jalousie", 32.79, 5.36), ("jalousie_hp", 47.57, 2.95))}
    for variant, change in changes.items():
        entries[variant].update(change)
    path.write_text("".join(f".. iip3-record {json.dumps(entry)}\n" for entry in entries.values()))
    return path


class Named:
    def __init__(self, variant):
        self.variant = variant


def test_iip3_line_and_run_text_come_from_the_record(tmp_path):
    runs = [Named("jalousie"), Named("jalousie_hp")]
    for run in runs:
        run.name = f"runs of {run.variant}"
    datasheet.attach_iip3(runs, iip3_record(tmp_path / "iip3.rst", jalousie_hp={"clean": False}))
    assert datasheet.line_cells(line("Input IP3"), runs[0]) == ["", "32.8 (IM3 slope 5.4)", ""]
    assert datasheet.line_cells(line("Input IP3"), runs[1]) == ["", "47.6 (IM3 slope 3.0)", ""]
    text = datasheet.runs_text(runs)
    assert "* jalousie, IIP3: make iip3 at commit abc1234 (``signoff sim signoff/jalousie.toml" in text
    assert "* jalousie_hp, IIP3: make iip3 at commit abc1234 with uncommitted changes" in text


def test_iip3_record_must_hold_a_passed_run_of_every_variant(tmp_path):
    runs = [Named("jalousie"), Named("jalousie_hp")]
    failed = {"status": "failed", "error": "error: ngspice failed on iip3_2.sp (exit 1)"}
    with pytest.raises(MeasurementError, match="recorded jalousie_hp's run as failed: error: ngspice failed"):
        datasheet.attach_iip3(runs, iip3_record(tmp_path / "failed.rst", jalousie_hp=failed))
    with pytest.raises(MeasurementError, match="recorded no run of jalousie_xl"):
        datasheet.attach_iip3([Named("jalousie_xl")], iip3_record(tmp_path / "iip3.rst"))
