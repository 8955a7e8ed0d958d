"""Figures of the top bench"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from keelmix import figures, record, script, tone  # noqa: E402
from keelmix.grid import IF, LO, WINDOW  # noqa: E402

GUARD = 1e-9


def switch_time(time, mode):
    """Time at which tx_en crosses half its swing."""
    high = mode.max()
    if high <= 0.5:
        raise record.RecordError("tx_en never rises in the wanted run")
    return time[next(index for index, value in enumerate(mode) if value > high / 2)]


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    names = ["rx", "tx", "rf", "available", "mode"]
    time, (rx, tx, rf, available, mode) = record.read(folder / "wanted.dat", names)
    # receive window ends a guard before the mode change, transmit window ends the run
    switch = switch_time(time, mode)
    receive = (switch - GUARD - WINDOW, WINDOW)
    transmit = (time[-1] - WINDOW, WINDOW)
    if transmit[0] < switch + GUARD:
        raise record.RecordError("wanted run ends before its transmit window")

    rx_wanted = tone.amplitude(time, rx, IF, *receive)
    rf_available = tone.amplitude(time, available, LO + IF, *receive)
    tx_leak = tone.amplitude(time, tx, IF, *receive)
    tx_in = tone.amplitude(time, tx, IF, *transmit)
    rx_leak = tone.amplitude(time, rx, IF, *transmit)
    upper = tone.amplitude(time, rf, LO + IF, *transmit)
    lower = tone.amplitude(time, rf, LO - IF, *transmit)

    image_time, (image_rx, image_available) = record.read(folder / "image.dat", ["rx", "available"])
    image_window = (image_time[-1] - WINDOW, WINDOW)
    rx_image = tone.amplitude(image_time, image_rx, IF, *image_window)
    image_source = tone.amplitude(image_time, image_available, LO - IF, *image_window)

    # equal available power in both runs
    if abs(image_source / rf_available - 1) > 0.01:
        raise record.RecordError("wanted and image sources differ in available voltage")

    rx_irr = figures.ratio_db(rx_wanted, rx_image)
    tx_ssb = figures.ratio_db(upper, lower)
    print(f"rx_gain_db = {figures.ratio_db(rx_wanted, rf_available):.3f}")
    print(f"rx_irr_db = {rx_irr:.3f}")
    print(f"tx_ssb_dbc = {tx_ssb:.3f}")
    print(f"iso_rx_db = {figures.ratio_db(rx_wanted, tx_leak):.3f}")
    print(f"iso_tx_db = {figures.ratio_db(tx_in, rx_leak):.3f}")
    print(f"sideband_db = {figures.worst([rx_irr, tx_ssb]):.3f}")


if __name__ == "__main__":
    script.run(main, "top_post")
