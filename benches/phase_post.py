#!/usr/bin/env python3
"""Phase trim figures from the phase bench record."""
import math
import os
import sys

import numpy as np

COLUMNS = ["time", "v(vdd)", "v(xcore.lo_i_p)", "v(xcore.lo_q_p)", "v(dcode)"]
CODES = range(-63, 64)
SETTLE_S = 0.35e-9
MIN_PAIRS = 2


class RecordError(Exception):
    pass


def progress(text):
    print(f"phase_post: {text}", file=sys.stderr, flush=True)


def read_record(path):
    """Read the wrdata table, refusing anything short, garbled or out of order."""
    if not os.path.isfile(path):
        raise RecordError(f"missing record {path}")
    with open(path) as handle:
        header = handle.readline().split()
        if header != COLUMNS:
            raise RecordError(f"unexpected header {header} in {path}")
        rows = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if len(fields) != len(COLUMNS):
                raise RecordError(f"line {number} of {path} has {len(fields)} fields, not {len(COLUMNS)}")
            try:
                values = [float(x) for x in fields]
            except ValueError:
                raise RecordError(f"line {number} of {path} is not numeric") from None
            if not all(math.isfinite(x) for x in values):
                raise RecordError(f"line {number} of {path} holds a non-finite value")
            rows.append(values)
    if len(rows) < 2:
        raise RecordError(f"{path} holds no waveform")
    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) < 0):
        raise RecordError(f"time runs backwards in {path}")
    return data


def rising_crossings(time, value, level):
    """Times where value rises through level, by linear interpolation."""
    below = value < level
    index = np.nonzero(below[:-1] & ~below[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def code_at(time, dcode, t):
    """Signed code at time t, or None while the code is changing."""
    value = np.interp(t, time, dcode)
    nearest = round(value)
    return nearest if abs(value - nearest) < 0.01 else None


def phase_per_code(data):
    time, vdd, lo_i, lo_q, dcode = data.T
    level = 0.5 * float(np.median(vdd))
    rise_i = rising_crossings(time, lo_i, level)
    rise_q = rising_crossings(time, lo_q, level)
    progress(f"{len(rise_i)} I and {len(rise_q)} Q rising crossings at {level:.3f} V")
    if len(rise_i) < 3 or len(rise_q) < 3:
        raise RecordError("the LO does not toggle")

    # Take the LO frequency from the I period, which the divider locks to 2xLO.
    periods = np.diff(rise_i[rise_i > time[0] + 3 * SETTLE_S])
    period = float(np.median(periods))
    if np.max(np.abs(periods - period)) > 0.02 * period:
        raise RecordError(f"I period spreads from {periods.min():.4e} to {periods.max():.4e} s, divider not locked")
    flo = 1.0 / period

    # Find the start of each code window.
    nearest = np.round(dcode)
    settled = np.abs(dcode - nearest) < 0.01
    window_start = {}
    for d in CODES:
        index = np.nonzero(settled & (nearest == d))[0]
        if len(index) == 0:
            raise RecordError(f"code {d} never appears, the record is cut short")
        window_start[d] = time[index[0]]

    delays = {d: [] for d in CODES}
    for t_i in rise_i:
        later = rise_q[rise_q > t_i]
        if len(later) == 0:
            break
        t_q = later[0]
        d = code_at(time, dcode, t_i)
        if d is None or d not in delays or code_at(time, dcode, t_q) != d:
            continue
        if t_i < window_start[d] + SETTLE_S:
            continue
        delays[d].append(t_q - t_i)

    phase = {}
    for d in CODES:
        if len(delays[d]) < MIN_PAIRS:
            raise RecordError(f"code {d} has {len(delays[d])} settled I/Q crossing pairs, needs {MIN_PAIRS}")
        phase[d] = 360.0 * flo * float(np.mean(delays[d]))
    progress(f"flo {flo / 1e9:.4f} GHz, phi(-63) {phase[-63]:.3f}, phi(0) {phase[0]:.3f}, phi(63) {phase[63]:.3f} deg")
    return phase


def figures(phase):
    steps = [phase[d + 1] - phase[d] for d in CODES if d + 1 in phase]
    return {
        "range_deg": min(phase[63] - phase[0], phase[0] - phase[-63]),
        "max_step_deg": max(steps),
        "min_step_deg": min(steps),
        "lsb_deg": (phase[63] - phase[-63]) / 126,
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("phase_post: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    path = os.path.join(folder, "phase.dat")
    try:
        progress(f"reading {path}")
        data = read_record(path)
        progress(f"{len(data)} rows up to {data[-1, 0] * 1e9:.2f} ns")
        result = figures(phase_per_code(data))
    except RecordError as error:
        print(f"phase_post: error: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
