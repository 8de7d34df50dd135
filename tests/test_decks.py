import numpy as np
import pytest

from jalousie_meas import MeasurementError
from jalousie_meas.decks import read_deck
from signals import ROOT


def deck(tmp_path, *lines):
    path = tmp_path / "run.sp"
    path.write_text("\n".join(lines) + "\n")
    return read_deck(path)


@pytest.mark.parametrize("tran, stop", [
    (".tran 2p 2.3u 0 16p", 2.3e-6),
    (".TRAN 0.1n 2n", 2e-9),
    (".tran 1n 4e-6 uic", 4e-6),
    (".tran 20p\n+ 6n", 6e-9),
])
def test_stop_time_of_a_card(tmp_path, tran, stop):
    assert deck(tmp_path, "title", "R1 a 0 50", tran, ".end").stop == pytest.approx(stop, rel=1e-12)


def test_stop_time_of_a_control_command(tmp_path):
    found = deck(tmp_path, "* title", "R1 a 0 50", ".control", "set num_threads=1", "  tran 2p 600n 0 16p",
                 "wrdata out.txt v(a)", ".endc", ".end")
    assert found.stop == pytest.approx(600e-9, rel=1e-12)


def test_title_comments_and_elements_named_tran_are_not_analyses(tmp_path):
    found = deck(tmp_path, ".tran 1n 9u in the title", "* .tran 1n 5u", "tran1 a 0 b 0 z0=50 td=1n",
                 "R1 a 0 50 ; .tran 1n 7u", ".tran 1n 3u", ".end")
    assert found.stop == pytest.approx(3e-6, rel=1e-12)


@pytest.mark.parametrize("bench, stop", [("top", 2.3e-6), ("p1db", 2e-6), ("bbm", 1.6e-6), ("idd", 4e-6)])
def test_stop_time_of_every_transient_bench(bench, stop):
    assert read_deck(ROOT / "benches" / f"{bench}.sp").stop == pytest.approx(stop, rel=1e-12)


@pytest.mark.parametrize("lines, message", [
    (["title", "R1 a 0 50", ".end"], "0 transient analyses"),
    (["title", ".tran 1n 2u", ".control", "tran 1n 3u", ".endc"], "2 transient analyses"),
    (["title", ".tran 1n 2u", ".tran 1n 2u"], "2 transient analyses"),
    (["title", ".tran 1n"], "gives no stop time"),
    (["title", ".tran 1n {tstop}"], "0 plain values of .param tstop"),
    (["title", ".tran 1n 2us"], "stop time '2us'"),
    (["title", ".tran 1n 0"], "not positive"),
])
def test_deck_refused(tmp_path, lines, message):
    with pytest.raises(MeasurementError, match=message):
        deck(tmp_path, *lines)


def test_missing_deck(tmp_path):
    with pytest.raises(MeasurementError, match="run.sp: deck not found"):
        read_deck(tmp_path / "run.sp")


def test_record_must_end_at_the_stop_time(tmp_path):
    found = deck(tmp_path, "title", ".tran 2p 2.3u")
    found.check_end(np.array([0, 1e-6, 2.3e-6]), "top.txt")
    found.check_end(np.array([0, 2.3000000001e-6]), "top.txt")
    with pytest.raises(MeasurementError, match=r"top.txt ends at 2299.99 ns, not at the stop time .* \(2300 ns\)"):
        found.check_end(np.array([0, 2.29999e-6]), "top.txt")
    with pytest.raises(MeasurementError, match="ends at 2400 ns"):
        found.check_end(np.array([0, 2.4e-6]), "top.txt")


def test_pwl_ramps_of_the_benches():
    top = read_deck(ROOT / "benches/top.sp")
    bbm = read_deck(ROOT / "benches/bbm.sp")
    assert np.array(top.changes("VMODE")) == pytest.approx(np.array([[700.6, 701.1], [1500.6, 1501.1]]) * 1e-9)
    assert np.array(bbm.changes("vmode")) == pytest.approx(np.array([[700.6, 701.1], [1200.6, 1201.1]]) * 1e-9)



def test_the_p1db_sweep_stops_at_its_own_parameter():
    # 20 steps of 100 ns: -10 dBm, then 0 to +18 dBm
    assert read_deck(ROOT / "benches/p1db.sp").stop == pytest.approx(2e-6)


def test_pwl_over_continuation_lines(tmp_path):
    # the p1db deck's amplitude source before its steps became a function of time: 20 levels
    found = deck(tmp_path, "title", "VAMP amplitude 0 PWL(",
                 "+ 0 0.2 100n 0.2 102n 0.6325 200n 0.6325 202n 0.7096 300n 0.7096 302n 0.7962",
                 "+ 400n 0.7962 402n 0.8934 500n 0.8934 502n 1.0024 600n 1.0024 602n 1.1247",
                 "+ 700n 1.1247 702n 1.2619 800n 1.2619 802n 1.4159 900n 1.4159 902n 1.5887",
                 "+ 1000n 1.5887 1002n 1.7825 1100n 1.7825 1102n 2.0 1200n 2.0 1202n 2.244",
                 "+ 1300n 2.244 1302n 2.5179 1400n 2.5179 1402n 2.8251 1500n 2.8251",
                 "+ 1502n 3.1698 1600n 3.1698 1602n 3.5566 1700n 3.5566 1702n 3.9905",
                 "+ 1800n 3.9905 1802n 4.4774 1900n 4.4774 1902n 5.0238 2000n 5.0238)", ".tran 2p 2u 0 16p")
    ramps = found.changes("vamp")
    assert len(ramps) == 19
    assert ramps[0] == pytest.approx((100e-9, 102e-9)) and ramps[-1] == pytest.approx((1900e-9, 1902e-9))


@pytest.mark.parametrize("cards, message", [
    ([], "0 lines of source vmode"),
    (["VMODE mode 0 PWL(0 0 1n 1.8)", "vmode mode2 0 PWL(0 0 1n 1.8)"], "2 lines of source vmode"),
    (["VMODE mode 0 1.8"], "not a PWL source"),
    (["VMODE mode 0 PWL(0 0 1n)"], "3 fields"),
    (["VMODE mode 0 PWL(0 0 2n 0 1n 1.8)"], "goes back in time"),
    (["VMODE mode 0 PWL(0 0 x 1.8)"], "'x' is not a SPICE number"),
])
def test_pwl_refused(tmp_path, cards, message):
    found = deck(tmp_path, "title", *cards, ".tran 1n 5n")
    with pytest.raises(MeasurementError, match=message):
        found.changes("vmode")


# A stop time that names a parameter of the deck

@pytest.mark.parametrize("cards, stop", [
    ([".param sweep_stop=3.3u", ".tran 2p {sweep_stop} 0 16p"], 3.3e-6),
    ([".tran 2p { sweep_stop } 0 16p", ".PARAM pa_dbm=15 sweep_stop=2u stack=4"], 2e-6),
    ([".param stack=4", ".param sweep_stop = 1.7e-6", ".control", "tran 2p {sweep_stop}", ".endc"], 1.7e-6),
])
def test_stop_time_from_the_decks_own_param(tmp_path, cards, stop):
    assert deck(tmp_path, "title", *cards, ".end").stop == pytest.approx(stop, rel=1e-12)


def test_the_p1db_bench_tops_its_sweep_with_its_param(tmp_path):
    text = (ROOT / "benches/p1db.sp").read_text()
    assert read_deck(ROOT / "benches/p1db.sp").stop == pytest.approx(2e-6, rel=1e-12)
    (tmp_path / "run.sp").write_text(text.replace(".param sweep_stop=2u", ".param sweep_stop=3.3u"))
    assert read_deck(tmp_path / "run.sp").stop == pytest.approx(3.3e-6, rel=1e-12)


@pytest.mark.parametrize("cards, message", [
    ([".tran 2p {sweep_stop}"], "0 plain values of .param sweep_stop"),
    ([".param stop=2u", ".tran 2p {sweep_stop}"], "0 plain values of .param sweep_stop"),
    ([".param sweep_stop=2u", ".param sweep_stop=3u", ".tran 2p {sweep_stop}"], "2 plain values of .param sweep_stop"),
    ([".param sweep_stop=2u sweep_stop=2u", ".tran 2p {sweep_stop}"], "2 plain values of .param sweep_stop"),
    ([".param sweep_stop=2us", ".tran 2p {sweep_stop}"], "stop time '{sweep_stop}'"),
    ([".param sweep_stop={dwell*20}", ".tran 2p {sweep_stop}"], "0 plain values of .param sweep_stop"),
    ([".param sweep_stop=-2u", ".tran 2p {sweep_stop}"], "not positive"),
    ([".param sweep_stop=2u", ".tran 2p {sweep_stop*2}"], "stop time '{sweep_stop\\*2}'"),
])
def test_stop_time_param_refused(tmp_path, cards, message):
    with pytest.raises(MeasurementError, match=message):
        deck(tmp_path, "title", *cards, ".end")
