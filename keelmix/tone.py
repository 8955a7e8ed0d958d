"""Coherent tone fits"""

import numpy as np

from .record import RecordError

GRID_STEP = 2e-12
DRIFT_ORDER = 3


def _grid(time, values, frequencies, start, length, step):
    for frequency in frequencies:
        cycles = frequency * length
        if abs(cycles - round(cycles)) > 1e-6 or round(cycles) < 1:
            raise ValueError(f"{frequency:g} Hz is not coherent with a {length:g} s window")
    stop = start + length
    if start < time[0] or stop > time[-1] * (1 + 1e-9):
        raise RecordError(f"window {start:g} to {stop:g} s lies outside the record "
                          f"({time[0]:g} to {time[-1]:g} s)")
    count = int(round(length / step))
    grid = start + np.arange(count) * (length / count)
    return grid, np.interp(grid, time, values)


def phasors(time, values, frequencies, start, length, step=GRID_STEP, drift_order=DRIFT_ORDER):
    """Peak phasors of several tones over a window of whole cycles.

    The tones are fitted by least squares together with a Legendre baseline of
    drift_order, because AC couplings that are still settling add a slow drift
    that a plain DFT leaks into every bin. Every strong tone of the record
    belongs in frequencies: a tone left out leaks a little into the baseline,
    and through it into the others. drift_order=None gives the plain coherent
    DFT of each tone.
    """
    frequencies = list(frequencies)
    if len(set(frequencies)) != len(frequencies):
        raise ValueError("a tone is listed twice")
    grid, samples = _grid(time, values, frequencies, start, length, step)
    angles = [2 * np.pi * frequency * grid for frequency in frequencies]
    if drift_order is None:
        return [2.0 / len(grid) * np.sum(samples * np.exp(-1j * angle)) for angle in angles]

    # Fit every tone and the baseline at once
    position = 2 * (grid - start) / length - 1
    baseline = [np.polynomial.legendre.legval(position, np.eye(drift_order + 1)[k])
                for k in range(drift_order + 1)]
    columns = [column for angle in angles for column in (np.cos(angle), np.sin(angle))]
    basis = np.column_stack(columns + baseline)
    coefficients, _, rank, _ = np.linalg.lstsq(basis, samples, rcond=None)
    if rank < basis.shape[1]:
        raise ValueError("tones and baseline cannot be told apart in this window")
    return [coefficients[2 * k] - 1j * coefficients[2 * k + 1] for k in range(len(frequencies))]


def phasor(time, values, frequency, start, length, others=(), drift_order=DRIFT_ORDER):
    """Phasor of one tone, fitted together with the other strong tones."""
    return phasors(time, values, [frequency, *others], start, length, drift_order=drift_order)[0]


def amplitude(time, values, frequency, start, length, others=(), drift_order=DRIFT_ORDER):
    return abs(phasor(time, values, frequency, start, length, others, drift_order))


def steady_windows(time, envelopes, length, settle):
    """Windows of a record where every switching source is exactly off or on.

    envelopes holds one array a source, 0 where the source is off and 1 where
    it is on. A stretch qualifies only where every envelope is exactly 0 or
    exactly 1 and none changes; a source's tail of 1e-9 spoils it, because the
    tail reads as a leak. Returns (start, stop, states) for each stretch that
    still holds length after settle, where states gives each source as 0 or 1
    and the window is the last length of the stretch.
    """
    levels = np.array(envelopes, dtype=float)
    if levels.ndim != 2 or levels.shape[1] != len(time):
        raise RecordError("each envelope needs one value a time point")
    exact = np.all((levels == 0.0) | (levels == 1.0), axis=0)
    states = [tuple(column) for column in levels.T.astype(int)]
    windows = []
    begin = None
    for index in range(len(time) + 1):
        ends = index == len(time) or not exact[index] or (begin is not None and states[index] != states[begin])
        if begin is not None and ends:
            stop = time[index - 1]
            if stop - (time[begin] + settle) >= length * (1 - 1e-6):
                windows.append((stop - length, stop, states[begin]))
            begin = None
        if index < len(time) and exact[index] and begin is None:
            begin = index
    return windows


def steady_window(time, envelopes, length, settle, states):
    """The one steady window with the given source states, or an error."""
    found = [(start, stop) for start, stop, seen in steady_windows(time, envelopes, length, settle)
             if seen == tuple(states)]
    if not found:
        raise RecordError(f"no window of {length * 1e9:.1f} ns after {settle * 1e9:.1f} ns of settling "
                          f"with every source exactly at {tuple(states)}")
    if len(found) > 1:
        raise RecordError(f"{len(found)} windows with sources at {tuple(states)}, expected one")
    return found[0]
