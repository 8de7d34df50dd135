#!/usr/bin/env python3
"""Rerun ngspice on the decks in tests/cases to rebuild their .txt outputs."""

import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
DECKS = ["three_port.cir", "rc_tran.cir"]


def main():
    for deck in DECKS:
        result = subprocess.run(["ngspice", "-b", deck], cwd=HERE,
                                capture_output=True, text=True, timeout=120)
        if result.returncode != 0:
            sys.stderr.write(result.stdout + result.stderr)
            sys.exit(f"ngspice failed on {deck}")
        print(f"ran {deck}")


if __name__ == "__main__":
    main()
