"""Coherent single-tone DFT"""

import numpy as np

from .record import RecordError

GRID_STEP = 2e-12


def phasor(time, values, frequency, start, length, step=GRID_STEP):
    """Peak amplitude and phase of one tone over a window of whole cycles.

    The record is resampled onto a uniform grid, so the window must lie inside
    it and hold a whole number of the tone's cycles.
    """
    cycles = frequency * length
    if abs(cycles - round(cycles)) > 1e-6 or round(cycles) < 1:
        raise ValueError(f"{frequency:g} Hz is not coherent with a {length:g} s window")
    stop = start + length
    if start < time[0] or stop > time[-1] * (1 + 1e-9):
        raise RecordError(f"window {start:g} to {stop:g} s lies outside the record "
                          f"({time[0]:g} to {time[-1]:g} s)")
    count = int(round(length / step))
    grid = start + np.arange(count) * (length / count)
    samples = np.interp(grid, time, values)
    return 2.0 / count * np.sum(samples * np.exp(-2j * np.pi * frequency * grid))


def amplitude(time, values, frequency, start, length):
    return abs(phasor(time, values, frequency, start, length))
