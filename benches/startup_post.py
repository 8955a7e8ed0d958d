"""LO start-up time"""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from keelmix import record, script  # noqa: E402
from keelmix.edges import rising  # noqa: E402

PHASES = ["lo_ip", "lo_qp", "lo_in", "lo_qn"]
MIN_CYCLES = 8


def cycle_ok(time, waves, edges, start, stop, supply):
    """Full swing on every phase and rising edges in I+, Q+, I-, Q- order."""
    inside = (time >= start) & (time <= stop)
    for values in waves:
        if values[inside].max() < 0.9 * supply or values[inside].min() > 0.1 * supply:
            return False
    previous = start
    for crossings in edges[1:]:
        later = crossings[(crossings > previous) & (crossings < stop)]
        if not later.size:
            return False
        previous = later[0]
    return True


def ready_time(time, waves, supply, period):
    edges = [rising(time, values, supply / 2) for values in waves]
    starts = edges[0]
    if starts.size < MIN_CYCLES + 1:
        raise record.RecordError("fewer LO cycles than the check needs")
    good = [abs((stop - start) / period - 1) < 0.1
            and cycle_ok(time, waves, edges, start, stop, supply)
            for start, stop in zip(starts[:-1], starts[1:])]
    # first cycle after which every cycle is good
    last_bad = max((index for index, ok in enumerate(good) if not ok), default=-1)
    if len(good) - (last_bad + 1) < MIN_CYCLES:
        raise record.RecordError("the LO is not in full-swing quadrature by the end of the run")
    return starts[last_bad + 1]


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    time, columns = record.read(folder / "startup.dat", ["supply", "flo"] + PHASES)
    supply, frequency, waves = columns[0][-1], columns[1][-1], columns[2:]
    print(f"ready_ns = {ready_time(time, waves, supply, 1 / frequency) * 1e9:.3f}")


if __name__ == "__main__":
    script.run(main, "startup_post")
