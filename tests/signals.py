"""Time grids for the synthetic test records."""

import numpy as np


def jittered_time(stop, seed, step=1 / 2.44e9 / 20):
    """Time points from 0 to stop, each step drawn from 0.5 to 1.5 times step, as ngspice's vary."""
    rng = np.random.default_rng(seed)
    steps = step * rng.uniform(0.5, 1.5, size=int(1.5 * stop / step))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(time[time < stop], stop)
