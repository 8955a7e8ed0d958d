"""Figures of the top and receive benches"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from keelmix import figures, record, script, tone  # noqa: E402
from keelmix.grid import IF, IMAGE, LO_SETTLE, RF_TONES, TX_SETTLE, WANTED, WINDOW  # noqa: E402

RECEIVE = (1, 0)
TRANSMIT = (0, 1)
COLUMNS = ["rx", "tx", "rf", "available", "rf_env", "tx_env"]


def read(path):
    time, (rx, tx, rf, available, rf_env, tx_env) = record.read(path, COLUMNS)
    return time, {"rx": rx, "tx": tx, "rf": rf, "available": available}, [rf_env, tx_env]


def at(time, values, frequency, window, others=()):
    return tone.amplitude(time, values, frequency, window[0], WINDOW, others)


def receive(folder):
    """Wanted and image IF tones and the available RF, in the receive windows."""
    time, wave, envelopes = read(folder / "wanted.dat")
    window = tone.steady_window(time, envelopes, WINDOW, LO_SETTLE, RECEIVE)
    rx_wanted = at(time, wave["rx"], IF, window)
    rf_available = at(time, wave["available"], WANTED, window)

    image_time, image_wave, image_envelopes = read(folder / "image.dat")
    image_window = tone.steady_window(image_time, image_envelopes, WINDOW, LO_SETTLE, RECEIVE)
    rx_image = at(image_time, image_wave["rx"], IF, image_window)
    image_source = at(image_time, image_wave["available"], IMAGE, image_window)
    print(f"top_post: receive windows {window[0] * 1e9:.2f} and {image_window[0] * 1e9:.2f} ns",
          file=sys.stderr)

    # equal available power in both runs
    if abs(image_source / rf_available - 1) > 0.01:
        raise record.RecordError("wanted and image sources differ in available voltage")
    return rx_wanted, rx_image, rf_available


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    rx_wanted, rx_image, rf_available = receive(folder)
    rx_irr = figures.ratio_db(rx_wanted, rx_image)
    print(f"rx_gain_db = {figures.ratio_db(rx_wanted, rf_available):.3f}")
    print(f"rx_irr_db = {rx_irr:.3f}")
    if sys.argv[1:] == ["receive"]:
        return

    # wanted run, receive then transmit
    time, wave, envelopes = read(folder / "wanted.dat")
    receive_window = tone.steady_window(time, envelopes, WINDOW, LO_SETTLE, RECEIVE)
    transmit = tone.steady_window(time, envelopes, WINDOW, TX_SETTLE, TRANSMIT)
    print(f"top_post: transmit window {transmit[0] * 1e9:.2f} ns", file=sys.stderr)
    tx_leak = at(time, wave["tx"], IF, receive_window)
    tx_in = at(time, wave["tx"], IF, transmit)
    rx_leak = at(time, wave["rx"], IF, transmit)
    upper = at(time, wave["rf"], WANTED, transmit, [IMAGE, *RF_TONES])
    lower = at(time, wave["rf"], IMAGE, transmit, [WANTED, *RF_TONES])

    tx_ssb = figures.ratio_db(upper, lower)
    print(f"tx_ssb_dbc = {tx_ssb:.3f}")
    print(f"iso_rx_db = {figures.ratio_db(rx_wanted, tx_leak):.3f}")
    print(f"iso_tx_db = {figures.ratio_db(tx_in, rx_leak):.3f}")
    print(f"sideband_db = {figures.worst([rx_irr, tx_ssb]):.3f}")


if __name__ == "__main__":
    script.run(main, "top_post")
