#!/usr/bin/env python3
"""Three-port Touchstone files of every corner and mode from whole sign-off runs (make touchstone)."""

import argparse
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from jalousie_meas.errors import MeasurementError  # noqa: E402
from jalousie_meas.sparams import BAND, network  # noqa: E402
from jalousie_meas.wrdata import read_wrdata  # noqa: E402

MODES = ("tx", "rx")


def corners(config):
    """Corner names of a signoff configuration and the files it includes, in order."""
    config = Path(config)
    data = tomllib.loads(config.read_text())
    included = data.get("include", [])
    names = []
    for name in [included] if isinstance(included, str) else included:
        names += corners(ROOT / name)
    return names + [corner["name"] for corner in data.get("corner", [])]


def run_networks(folder, corner_names):
    """{(corner, mode): network} of a run's sp_tx and sp_rx benches, every one present and covering the band."""
    found = {}
    for mode in MODES:
        for corner in corner_names:
            path = Path(folder) / "spec" / f"sp_{mode}" / corner / "sparams.txt"
            net = network(read_wrdata(path))
            if net.f[0] > BAND[0] or net.f[-1] < BAND[1]:
                raise MeasurementError(f"{path}: the sweep from {net.f[0] / 1e9:.6g} to {net.f[-1] / 1e9:.6g} GHz "
                                       f"does not cover {BAND[0] / 1e9:.6g} to {BAND[1] / 1e9:.6g} GHz")
            found[corner, mode] = net
    return found


def write(variant, folder, networks, out):
    """One .s3p a corner and mode, named VARIANT_MODE_CORNER."""
    written = []
    for (corner, mode), net in networks.items():
        name = f"{variant}_{mode}_{corner}"
        net.name = name
        net.comments = (f"{variant}, {mode.upper()} mode, corner {corner}, ports TX 1, ANT 2, RX 3\n"
                        f"Written by make touchstone (scripts/touchstone.py) from {folder}")
        net.write_touchstone(filename=name, dir=str(out), skrf_comment=False)
        written.append(Path(out) / f"{name}.s3p")
    return written


def variant_run(text):
    variant, separator, rest = text.partition("=")
    folder, separator2, config = rest.partition(":")
    if not (separator and separator2 and variant and folder and config):
        raise argparse.ArgumentTypeError(f"'{text}' is not VARIANT=RUN:CONFIG")
    return variant, Path(folder), Path(config)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", type=variant_run, action="append", required=True, metavar="VARIANT=RUN:CONFIG",
                        help="a variant, the folder of its whole run and its configuration, whose corners are read")
    parser.add_argument("--out", default="build/touchstone")
    args = parser.parse_args(argv)

    # every run is read before anything is written, so a bad run leaves no files behind
    networks = []
    for variant, folder, config in args.run:
        names = corners(config)
        if not names:
            raise MeasurementError(f"{config} names no corners")
        networks.append((variant, folder, run_networks(folder, names)))
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for variant, folder, found in networks:
        for path in write(variant, folder, found, out):
            print(path)


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"touchstone: {error}", file=sys.stderr)
        sys.exit(1)
