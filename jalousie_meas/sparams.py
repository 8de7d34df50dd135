"""Insertion loss, isolation and antenna match from a three-port S-parameter sweep."""

import numpy as np
import skrf

from .errors import MeasurementError

TX, ANT, RX = 1, 2, 3
CENTRE = 2.44e9
BAND = (2.402e9, 2.480e9)
Z0 = 50.0

# through path and the two paths into the off port, as (to, from)
PATHS = {
    "tx": {"through": (ANT, TX), "off": [(RX, TX), (RX, ANT)]},
    "rx": {"through": (RX, ANT), "off": [(TX, ANT), (TX, RX)]},
}


def network(table):
    frequency = table.expect_scale("frequency")
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0):
        raise MeasurementError(f"{table.path}: frequency is not strictly increasing")

    s = np.empty((frequency.size, 3, 3), dtype=complex)
    for to in range(1, 4):
        for source in range(1, 4):
            s[:, to - 1, source - 1] = table.complex(f"S_{to}_{source}")

    return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="Hz"), s=s, z0=Z0)


def _db(net, to, source):
    with np.errstate(divide="ignore"):
        return 20.0 * np.log10(np.abs(net.s[:, to - 1, source - 1]))


def _covers(frequency, low, high):
    slack = 1e-9 * high
    return frequency[0] <= low + slack and frequency[-1] >= high - slack


def at_centre(net, to, source):
    frequency = net.f
    if not _covers(frequency, CENTRE, CENTRE):
        raise MeasurementError(
            f"{CENTRE / 1e9:.6g} GHz lies outside the sweep "
            f"({frequency[0] / 1e9:.6g} to {frequency[-1] / 1e9:.6g} GHz)")
    return float(np.interp(CENTRE, frequency, _db(net, to, source)))


def over_band(net, to, source):
    """dB values at every sweep point inside the band and at both band edges."""
    frequency = net.f
    low, high = BAND
    if not _covers(frequency, low, high):
        raise MeasurementError(
            f"sweep {frequency[0] / 1e9:.6g} to {frequency[-1] / 1e9:.6g} GHz does not cover "
            f"{low / 1e9:.6g} to {high / 1e9:.6g} GHz")
    inside = frequency[(frequency > low) & (frequency < high)]
    points = np.concatenate(([low], inside, [high]))
    return np.interp(points, frequency, _db(net, to, source))


def measure(net, mode):
    if mode not in PATHS:
        raise MeasurementError(f"mode '{mode}' is not tx or rx")
    paths = PATHS[mode]

    loss = -at_centre(net, *paths["through"])
    leak = max(np.max(over_band(net, *path)) for path in paths["off"])
    match = np.max(over_band(net, ANT, ANT))

    figures = {"il_db": loss, "isolation_db": -float(leak), "ant_s11_db": float(match)}

    # The bench names the mode, so the radio ports' match is named by port alone
    for port, name in ((TX, "tx_s11_db"), (RX, "rx_s33_db")):
        figures[name] = float(np.max(over_band(net, port, port)))
    return figures
