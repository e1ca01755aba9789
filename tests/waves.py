"""Synthetic waveforms shared by the tests."""

import numpy as np

PERIOD = 100e-12


def jittered_grid(stop, step, seed=1):
    """A time grid with a variable step, as ngspice writes it."""
    rng = np.random.default_rng(seed)
    steps = step * rng.uniform(0.3, 1.7, int(1.2 * stop / step) + 10)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return t[t <= stop]


def clock(t, first_fall, amplitude=0.2, edge=20e-12):
    """Differential 10 GHz trapezoid, falling through zero at first_fall + k * PERIOD."""
    phase = np.mod(t - first_fall, PERIOD)
    half = edge / 2
    return np.select(
        [phase < half, phase < PERIOD / 2 - half, phase < PERIOD / 2 + half,
         phase < PERIOD - half],
        [-amplitude * phase / half,
         -amplitude,
         -amplitude + amplitude * (phase - PERIOD / 2 + half) / half,
         amplitude],
        amplitude * (PERIOD - phase) / half)


def split(difference, common):
    """Single-ended pair around a common mode."""
    return common + difference / 2, common - difference / 2
