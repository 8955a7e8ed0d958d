"""Mixer pair admittance at the IF ports"""

import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from keelmix import record, script, tone  # noqa: E402
from keelmix.grid import IF, SETTLE, WINDOW  # noqa: E402

TEST_CURRENT = 1e-4
NUMBER = re.compile(r"=\s*([-+0-9.eE]+)")


def hybrid_column(path):
    """Impedances at ports 2 and 3 of the hybrid alone, for a unit current into one of them."""
    try:
        values = [float(x) for x in NUMBER.findall(Path(path).read_text())]
    except FileNotFoundError as error:
        raise record.RecordError(f"record missing: {path}") from error
    if len(values) != 4:
        raise record.RecordError(f"{path}: {len(values)} values, not 4")
    return np.array([values[0] + 1j * values[1], values[2] + 1j * values[3]])


def loaded_column(path):
    """Port voltages with the mixers switching, for the same current."""
    time, (v2, v3) = record.read(path, ["v2", "v3"])
    # the test current is a sine, so its phasor is -j times its amplitude
    current = -1j * TEST_CURRENT
    return np.array([tone.phasor(time, v, IF, SETTLE, WINDOW) / current for v in (v2, v3)])


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    loaded = np.column_stack([loaded_column(folder / f"inject_{port}.dat") for port in (2, 3)])
    alone = np.column_stack([hybrid_column(folder / f"hybrid_{port}.txt") for port in (2, 3)])

    # The mixers' admittance is what the loaded ports add to the hybrid's own
    mixers = np.linalg.inv(loaded) - np.linalg.inv(alone)
    for (row, col), name in {(0, 0): "y22", (0, 1): "y23", (1, 0): "y32", (1, 1): "y33"}.items():
        print(f"{name}_re_ms = {mixers[row, col].real * 1e3:.4f}")
        print(f"{name}_im_ms = {mixers[row, col].imag * 1e3:.4f}")
    print(f"port_ohm = {1 / ((mixers[0, 0] + mixers[1, 1]) / 2).real:.2f}")


if __name__ == "__main__":
    script.run(main, "mixer_ports_post")
