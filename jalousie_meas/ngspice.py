"""Batch ngspice run of a deck that a command bench writes."""

import re
import subprocess
from pathlib import Path

from .errors import MeasurementError


def run(folder, name, text, ngspice="ngspice"):
    """Write name.sp in folder, run it there, keep name.log and return the log."""
    folder = Path(folder)
    path = folder / f"{name}.sp"
    path.write_text(text)
    done = subprocess.run([ngspice, "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    errors = [line for line in log.split("\n") if re.match(r"\s*(error|fatal)\b", line, re.I)]
    if done.returncode != 0 or errors:
        raise MeasurementError(f"ngspice failed on {path.name} (exit {done.returncode}): "
                               f"{errors[0].strip() if errors else 'see its log'}")
    return log
