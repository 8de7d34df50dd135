from pathlib import Path

import pytest

from jalousie_meas import MeasurementError
from jalousie_meas.ngspice import check_operating_point, run

CASES = Path(__file__).parent / "cases"


def ngspice_log(folder, case, edit=None):
    """The log of ngspice on a deck of tests/cases, as the benches run it."""
    text = (CASES / f"{case}.cir").read_text()
    if edit:
        assert edit[0] in text
        text = text.replace(*edit)
    return run(folder, case, text)


@pytest.fixture(scope="module")
def logs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("op")
    return {case: ngspice_log(folder, case) for case in ("op_converges", "op_fails")}


def test_converged_transient_passes(logs):
    check_operating_point(logs["op_converges"], "op_converges.log", transients=1)


def test_transient_from_a_failed_operating_point_fails(logs):
    # ngspice still writes the record and prints its initial transient solution
    assert "Initial Transient Solution" in logs["op_fails"]
    with pytest.raises(MeasurementError, match="op_fails.log: the operating point did not converge: "
                                               "'Warning: singular matrix:  check node a'"):
        check_operating_point(logs["op_fails"], "op_fails.log", transients=1)


def test_operating_point_analysis_that_failed_fails(tmp_path):
    log = ngspice_log(tmp_path, "op_fails", ("run\nwrdata op_case.txt v(a) v(b)", "op\nprint v(a)"))
    assert "v(a) = " in log
    with pytest.raises(MeasurementError, match="did not converge"):
        check_operating_point(log, "op")


@pytest.mark.parametrize("line", ["Warning: source stepping failed", "Note: Transient op started",
                                  "Note: Transient op finished successfully",
                                  "doAnalyses: iteration limit reached", "tran simulation(s) aborted",
                                  "Error: The operating point could not be simulated successfully."])
def test_each_sign_of_a_failed_operating_point_fails(logs, line):
    text = logs["op_converges"].replace("Initial Transient Solution", f"{line}\nInitial Transient Solution")
    with pytest.raises(MeasurementError, match="did not converge"):
        check_operating_point(text, "log", transients=1)


def test_stepping_that_converged_passes(logs):
    notes = ("Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n"
             "Note: Starting true gmin stepping\nWarning: True gmin stepping failed\n"
             "Note: Starting source stepping\nNote: Source stepping completed\n")
    check_operating_point(notes + logs["op_converges"], "log", transients=1)


@pytest.mark.parametrize("transients", [0, 2])
def test_log_with_another_count_of_transients_fails(logs, transients):
    text = logs["op_converges"]
    if transients == 0:
        text = text.split("Initial Transient Solution")[0]
    else:
        text += text
    with pytest.raises(MeasurementError, match=f"log: {transients} transient operating points in the log, "
                                               "expected 1"):
        check_operating_point(text, "log", transients=1)


def test_a_transient_that_stops_early_names_its_cause(tmp_path):
    with pytest.raises(MeasurementError, match=r"ngspice failed on timestep_too_small.sp \(exit \d+\): "
                                               r"doAnalyses: TRAN:  Timestep too small; time = 1.0\d*e-09"):
        ngspice_log(tmp_path, "timestep_too_small")
