"""Batch ngspice runs of the decks that a command bench writes, and what their logs say of the operating point."""

import re
import subprocess
from pathlib import Path

from .errors import MeasurementError

# When neither gmin nor source stepping finds an operating point, ngspice
# starts a transient from zero and takes its end as the operating point. The
# run then goes on as if nothing happened, so these lines are the only sign.
OP_FAILURES = ("source stepping failed", "transient op", "singular matrix", "could not be simulated",
               "transient solution failed", "simulation(s) aborted", "timestep too small", "iteration limit")
TRANSIENT_OP = "initial transient solution"


def run(folder, name, text, ngspice="ngspice"):
    """Write name.sp in folder, run it there, keep name.log and return the log."""
    folder = Path(folder)
    path = folder / f"{name}.sp"
    path.write_text(text)
    done = subprocess.run([ngspice, "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    # A transient that stops early is reported before ngspice's closing errors, which only say it ran nothing
    errors = [line for line in log.split("\n")
              if re.match(r"\s*(error|fatal)\b", line, re.I) or re.search(r"timestep too small", line, re.I)]
    if done.returncode != 0 or errors:
        raise MeasurementError(f"ngspice failed on {path.name} (exit {done.returncode}): "
                               f"{errors[0].strip() if errors else 'see its log'}")
    return log


def check_operating_point(log, where, transients=0):
    """Refuse a log in which an operating point did not converge.

    With transients, the log must also hold that many transient operating
    points, so a log that stops before one or belongs to another deck fails.
    """
    for line in log.splitlines():
        if any(sign in line.lower() for sign in OP_FAILURES):
            raise MeasurementError(f"{where}: the operating point did not converge: '{line.strip()}'")
    if transients:
        found = sum(1 for line in log.splitlines() if line.strip().lower() == TRANSIENT_OP)
        if found != transients:
            raise MeasurementError(f"{where}: {found} transient operating points in the log, "
                                   f"expected {transients}")
