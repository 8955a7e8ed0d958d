"""LO phase against trim code"""

import numpy as np

from .edges import rising
from .record import RecordError

CODES = range(64)
SIGNED = range(-63, 64)


def fundamental(time, values, freq, start, stop):
    """Fourier coefficient at freq of a piecewise-linear record over [start, stop].

    Each segment between samples is integrated exactly, so uneven simulator
    steps add no error of their own.
    """
    if start < time[0] or stop > time[-1] or stop <= start:
        raise RecordError(f"window {start:.4e} to {stop:.4e} s lies outside the record")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.interp(t, time, values)
    a = -2j * np.pi * freq
    e = np.exp(a * t)
    first = (e[1:] - e[:-1]) / a
    second = e[1:] * (t[1:] / a - 1 / a**2) - e[:-1] * (t[:-1] / a - 1 / a**2) - t[:-1] * first
    slope = np.diff(v) / np.diff(t)
    return 2 * np.sum(v[:-1] * first + slope * second) / (stop - start)


def windows(time, code_i, code_q):
    """Spans of constant code as (start, end, code_i, code_q).

    The marker columns carry each bank's code as a voltage and step at the
    same instants as the code pins. A marker below zero means no code yet.
    """
    near_i = np.round(code_i)
    near_q = np.round(code_q)
    steady = (np.abs(code_i - near_i) < 0.01) & (np.abs(code_q - near_q) < 0.01)
    steady &= (near_i >= 0) & (near_q >= 0)
    spans = []
    k = 0
    while k < len(time):
        if not steady[k]:
            k += 1
            continue
        j = k
        while j + 1 < len(time) and steady[j + 1] and near_i[j + 1] == near_i[k] and near_q[j + 1] == near_q[k]:
            j += 1
        spans.append((time[k], time[j], int(near_i[k]), int(near_q[k])))
        k = j + 1
    return spans


def check_frequency(time, reference, freq):
    """Fail unless the reference toggles at freq within 1 %."""
    crossings = rising(time, reference, 0.5 * (np.max(reference) + np.min(reference)))
    if len(crossings) < 3:
        raise RecordError("the reference does not toggle")
    period = (crossings[-1] - crossings[0]) / (len(crossings) - 1)
    if abs(period * freq - 1) > 0.01:
        raise RecordError(f"reference period {period:.4e} s does not match {freq:.4e} Hz")


def lags(time, columns, freq, periods=2, guard=20e-12):
    """Lag of each driver behind its own reference, in degrees, for every window.

    columns holds lo_i, lo_q, ref_i, ref_q (all differential) and the two code
    markers. Each window is read over its last `periods` LO periods, ending
    `guard` before the next code step. Returns rows of (code_i, code_q, lag_i,
    lag_q, ref_iq, drift), where ref_iq is the reference's own I-to-Q phase and
    drift the largest change of either lag against the same reading taken one
    period earlier. The earlier reading spans whole periods too, so a pattern
    that repeats every `periods` cycles does not show as drift.
    """
    lo_i, lo_q, ref_i, ref_q, code_i, code_q = columns
    check_frequency(time, ref_i, freq)
    span = periods / freq
    rows = []
    for start, end, ci, cq in windows(time, code_i, code_q):
        stop = end - guard
        if stop - span - 1 / freq < start:
            raise RecordError(f"code ({ci}, {cq}) lasts {(end - start) * 1e9:.3f} ns, shorter than {periods + 1} LO periods")
        readings = []
        for last in (stop, stop - 1 / freq):
            li = fundamental(time, lo_i, freq, last - span, last)
            lq = fundamental(time, lo_q, freq, last - span, last)
            ri = fundamental(time, ref_i, freq, last - span, last)
            rq = fundamental(time, ref_q, freq, last - span, last)
            if min(abs(li), abs(lq)) < 0.1 * max(abs(ri), abs(rq)):
                raise RecordError(f"code ({ci}, {cq}): the LO lines do not toggle")
            readings.append((np.degrees(np.angle(ri / li)), np.degrees(np.angle(rq / lq)), np.degrees(np.angle(ri / rq))))
        (lag_i, lag_q, ref_iq), (early_i, early_q, _) = readings
        drift = max(abs(wrapped(lag_i - early_i)), abs(wrapped(lag_q - early_q)))
        rows.append((ci, cq, lag_i, lag_q, ref_iq, drift))
    if not rows:
        raise RecordError("no code window in the record")
    return rows


def wrapped(degrees):
    return (degrees + 180.0) % 360.0 - 180.0


def phase_per_code(rows):
    """I-to-Q phase for every signed code d = trim_q - trim_i, in degrees.

    Two schedules are read. In a difference sweep every window has one bank at
    zero and the phase is read within the window. In a joint sweep both banks
    carry the same code, and each driver's lag against its own reference gives
    the phase that the code would give with the other bank at zero.
    """
    if all(ci == cq for ci, cq, *_ in rows):
        lag_i = {}
        lag_q = {}
        ref = []
        for ci, cq, li, lq, riq, _ in rows:
            lag_i.setdefault(ci, []).append(li)
            lag_q.setdefault(cq, []).append(lq)
            ref.append(riq)
        for code in CODES:
            if code not in lag_i:
                raise RecordError(f"code {code} never appears, the record is cut short")
        base_i = lag_i[0][0]
        base_q = lag_q[0][0]
        mean_i = {c: base_i + np.mean(wrapped(np.array(v) - base_i)) for c, v in lag_i.items()}
        mean_q = {c: base_q + np.mean(wrapped(np.array(v) - base_q)) for c, v in lag_q.items()}
        ref_iq = float(np.mean(ref))
        return {d: ref_iq + wrapped(mean_q[max(d, 0)] - mean_i[max(-d, 0)]) for d in SIGNED}
    if all(min(ci, cq) == 0 for ci, cq, *_ in rows):
        phase = {}
        for ci, cq, li, lq, riq, _ in rows:
            phase.setdefault(cq - ci, []).append(riq + wrapped(lq - li))
        for d in SIGNED:
            if d not in phase:
                raise RecordError(f"code {d} never appears, the record is cut short")
        return {d: float(np.mean(v)) for d, v in phase.items()}
    raise RecordError("the schedule is neither a joint nor a difference sweep")


def figures(phase):
    """Trim figures from the phase of each signed code."""
    steps = [phase[d + 1] - phase[d] for d in SIGNED if d + 1 in phase]
    return {
        "range_deg": min(phase[63] - phase[0], phase[0] - phase[-63]),
        "max_step_deg": max(steps),
        "min_step_deg": min(steps),
        "lsb_deg": (phase[63] - phase[-63]) / 126,
    }
