"""Phase trim figures"""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from keelmix import script  # noqa: E402
from keelmix.edges import rising  # noqa: E402
from keelmix.record import RecordError, read  # noqa: E402

COLUMNS = ["v(vdd)", "v(xcore.lo_i_p)", "v(xcore.lo_q_p)", "v(dcode)"]
CODES = range(-63, 64)
SETTLE_S = 0.35e-9
MIN_PAIRS = 2


def progress(text):
    print(f"phase_post: {text}", file=sys.stderr, flush=True)


def code_at(time, dcode, t):
    """Signed code at time t, or None while the code is changing."""
    value = np.interp(t, time, dcode)
    nearest = round(value)
    return nearest if abs(value - nearest) < 0.01 else None


def phase_per_code(time, vdd, lo_i, lo_q, dcode):
    level = 0.5 * float(np.median(vdd))
    rise_i = rising(time, lo_i, level)
    rise_q = rising(time, lo_q, level)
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
        raise RecordError("SIGNOFF_DIR is not set")
    path = os.path.join(folder, "phase.dat")
    progress(f"reading {path}")
    time, columns = read(path, COLUMNS)
    progress(f"{len(time)} rows up to {time[-1] * 1e9:.2f} ns")
    for name, value in figures(phase_per_code(time, *columns)).items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    script.run(main, "phase_post")
