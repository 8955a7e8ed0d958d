"""Phase trim figures"""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from keelmix import script  # noqa: E402
from keelmix.phase import figures, lags, phase_per_code  # noqa: E402
from keelmix.record import RecordError, read  # noqa: E402

COLUMNS = ["flo", "lo_i", "lo_q", "ref_i", "ref_q", "code_i", "code_q"]
REPEATED = 100


def progress(text):
    print(f"phase_post: {text}", file=sys.stderr, flush=True)


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise RecordError("SIGNOFF_DIR is not set")
    path = os.path.join(folder, "phase.dat")
    progress(f"reading {path}")
    # At fast the step collapses for a few samples at some code edges, long
    # before the code's read window.
    time, columns = read(path, COLUMNS, repeated=REPEATED)
    progress(f"{len(time)} rows up to {time[-1] * 1e9:.2f} ns")

    # Take the LO frequency from the deck's own column.
    freq = float(np.median(columns[0]))
    if np.ptp(columns[0]) > 1e-6 * freq:
        raise RecordError("the flo column is not constant")

    rows = lags(time, columns[1:], freq)
    phase = phase_per_code(rows)
    worst = max(rows, key=lambda row: row[5])
    drift = worst[5]
    progress(f"flo {freq / 1e9:.3f} GHz, {len(rows)} windows, phase at -63, 0, +63: "
             f"{phase[-63]:.3f}, {phase[0]:.3f}, {phase[63]:.3f} deg")
    progress(f"largest change over the last period {drift:.4f} deg, at code ({worst[0]}, {worst[1]})")

    for name, value in figures(phase).items():
        print(f"{name} = {value:.4f}")
    print(f"settle_deg = {drift:.4f}")


if __name__ == "__main__":
    script.run(main, "phase_post")
