"""Measurement code tests"""

from pathlib import Path

import numpy as np
import pytest

from keelmix import figures, record, tone

CASES = Path(__file__).parent / "cases"
WINDOW = (10e-9, 20e-9)
LO = 2.15e9
IF = 300e6


def sampled(signal, stop=32e-9, step=3e-12):
    time = np.arange(0, stop, step)
    return time, signal(time)


def two_sideband(rejection_db, phase=0.7):
    """RF record with the wanted sideband at LO + IF and the other below it."""
    unwanted = 10 ** (-rejection_db / 20)
    return sampled(lambda t: 0.05 * np.cos(2 * np.pi * (LO + IF) * t)
                   + 0.05 * unwanted * np.cos(2 * np.pi * (LO - IF) * t + phase))


def sideband_of(time, values):
    wanted = tone.amplitude(time, values, LO + IF, *WINDOW)
    unwanted = tone.amplitude(time, values, LO - IF, *WINDOW)
    return figures.ratio_db(wanted, unwanted)


@pytest.mark.parametrize("rejection", [28.0, 38.0])
def test_two_sideband_record_reads_back(rejection):
    measured = sideband_of(*two_sideband(rejection))
    print(f"{rejection} dB reads {measured:.3f} dB")
    assert measured == pytest.approx(rejection, abs=0.1)


def test_amplitude_is_peak():
    time, values = sampled(lambda t: 0.25 * np.sin(2 * np.pi * IF * t + 0.3))
    assert tone.amplitude(time, values, IF, *WINDOW) == pytest.approx(0.25, rel=1e-3)


def test_swapped_iq_flips_sideband():
    time = np.arange(0, 32e-9, 3e-12)
    in_phase = np.cos(2 * np.pi * IF * time)
    quadrature = 0.98 * np.sin(2 * np.pi * IF * time + np.radians(1.5))
    i_phasor = tone.phasor(time, in_phase, IF, *WINDOW)
    q_phasor = tone.phasor(time, quadrature, IF, *WINDOW)
    straight = figures.sideband_db(i_phasor, q_phasor)
    swapped = figures.sideband_db(q_phasor, i_phasor)
    print(f"straight {straight:.2f} dB, swapped {swapped:.2f} dB")
    assert straight > 30
    assert swapped == pytest.approx(-straight, abs=1e-6)


def test_sideband_matches_small_error_formula():
    # 1 deg and 1 % of error give 4 / (eps^2 + theta^2), about 40.1 dB
    time = np.arange(0, 32e-9, 3e-12)
    in_phase = tone.phasor(time, np.cos(2 * np.pi * IF * time), IF, *WINDOW)
    quadrature = tone.phasor(time, 1.01 * np.sin(2 * np.pi * IF * time + np.radians(1.0)),
                             IF, *WINDOW)
    expected = 10 * np.log10(4 / (0.01 ** 2 + np.radians(1.0) ** 2))
    assert figures.sideband_db(in_phase, quadrature) == pytest.approx(expected, abs=0.1)


@pytest.mark.parametrize("leak_db, reading", [(-30.0, 30.0), (30.0, -30.0)])
def test_isolation_is_signed(leak_db, reading):
    time, on_path = sampled(lambda t: 0.1 * np.cos(2 * np.pi * IF * t))
    _, off_path = sampled(lambda t: 0.1 * 10 ** (leak_db / 20) * np.cos(2 * np.pi * IF * t + 1))
    isolation = figures.ratio_db(tone.amplitude(time, on_path, IF, *WINDOW),
                                 tone.amplitude(time, off_path, IF, *WINDOW))
    assert isolation == pytest.approx(reading, abs=0.05)


@pytest.mark.parametrize("pair", [(31.0, 40.0), (40.0, 31.0)])
def test_worst_takes_smaller_in_either_order(pair):
    assert figures.worst(pair) == 31.0


def test_worst_refuses_nan():
    with pytest.raises(ValueError):
        figures.worst([30.0, float("nan")])


def test_zero_amplitude_has_no_decibels():
    with pytest.raises(ValueError):
        figures.ratio_db(0.1, 0.0)


def test_window_must_be_coherent():
    time, values = sampled(lambda t: np.cos(2 * np.pi * IF * t))
    with pytest.raises(ValueError, match="coherent"):
        tone.amplitude(time, values, 325e6, *WINDOW)


def test_truncated_record_fails():
    with pytest.raises(record.RecordError, match="fields"):
        record.read(CASES / "truncated.dat", ["v(out)"])


def test_short_record_fails_window():
    time = np.arange(0, 12e-9, 20e-12)
    with pytest.raises(record.RecordError, match="outside the record"):
        tone.amplitude(time, np.zeros_like(time), IF, *WINDOW)


def test_garbled_record_fails():
    with pytest.raises(record.RecordError, match="unparsed"):
        record.read(CASES / "garbled.dat", ["v(out)"])


def test_missing_record_fails():
    with pytest.raises(record.RecordError, match="missing"):
        record.read(CASES / "no_such_run.dat", ["v(out)"])


def test_missing_column_fails(tmp_path):
    path = tmp_path / "run.dat"
    path.write_text("time v(a)\n0 1\n1e-9 2\n")
    with pytest.raises(record.RecordError, match="no column"):
        record.read(path, ["v(out)"])


def test_tone_on_exponential_drift_reads_back():
    # a 0.9 mV image on a 5 mV drift that settles with 20 ns, as an IF
    # coupling leaves it, and a strong RF tone fitted alongside
    time = np.arange(0, 40e-9, 2e-12)
    image = 0.9e-3 * np.cos(2 * np.pi * IF * time + 0.4)
    drift = 5e-3 * np.exp(-time / 20e-9)
    strong = 2e-3 * np.cos(2 * np.pi * (LO + IF) * time)
    values = image + drift + strong
    fitted = tone.amplitude(time, values, IF, 15e-9, 20e-9, others=[LO + IF])
    plain = tone.amplitude(time, values, IF, 15e-9, 20e-9, drift_order=None)
    error = 20 * np.log10(fitted / 0.9e-3)
    print(f"fitted {error:+.4f} dB, plain DFT {20 * np.log10(plain / 0.9e-3):+.4f} dB")
    assert abs(error) < 0.1
    assert abs(20 * np.log10(plain / 0.9e-3)) > 0.1


def test_tone_fit_phase_is_cosine_reference():
    time = np.arange(0, 32e-9, 2e-12)
    values = 0.3 * np.cos(2 * np.pi * IF * time + 0.25)
    value = tone.phasor(time, values, IF, *WINDOW)
    assert abs(value) == pytest.approx(0.3, rel=1e-6)
    assert np.angle(value) == pytest.approx(0.25, abs=1e-6)


def test_tone_listed_twice_fails():
    time, values = sampled(lambda t: np.cos(2 * np.pi * IF * t))
    with pytest.raises(ValueError, match="twice"):
        tone.amplitude(time, values, IF, *WINDOW, others=[IF])


def ramp(time, start, edge=0.2e-9):
    return np.clip((time - start) / edge, 0, 1)


def test_steady_windows_follow_the_sources():
    time = np.arange(0, 56e-9, 5e-12)
    rf_env = 1 - ramp(time, 26e-9)
    tx_env = ramp(time, 26e-9)
    windows = tone.steady_windows(time, [rf_env, tx_env], 20e-9, 6e-9)
    print(windows)
    assert [states for _, _, states in windows] == [(1, 0), (0, 1)]
    (rx_start, rx_stop, _), (tx_start, tx_stop, _) = windows
    assert rx_stop <= 26e-9 and rx_start == pytest.approx(rx_stop - 20e-9)
    assert tx_start >= 26.2e-9 + 6e-9 - 1e-12 and tx_stop == pytest.approx(time[-1])


def test_switching_tail_does_not_read_as_leak():
    # The TX source turns on right after the receive window. The true leak
    # is 120 dB below the RX output; the source's own ramp must not reach
    # the window, and a tanh-shaped envelope, never exactly zero, gives no
    # window at all.
    time = np.arange(0, 56e-9, 2e-12)
    tx_env = ramp(time, 26e-9)
    rf_env = 1 - tx_env
    rx_out = 0.1 * np.cos(2 * np.pi * IF * time) * rf_env
    source = 0.05 * np.sin(2 * np.pi * IF * time) * tx_env
    tx_pin = 0.1e-6 * np.cos(2 * np.pi * IF * time + 1) + source
    start, _ = tone.steady_window(time, [rf_env, tx_env], 20e-9, 6e-9, (1, 0))
    isolation = figures.ratio_db(tone.amplitude(time, rx_out, IF, start, 20e-9),
                                 tone.amplitude(time, tx_pin, IF, start, 20e-9))
    print(f"isolation {isolation:.2f} dB")
    assert isolation == pytest.approx(120.0, abs=0.1)

    smooth = 0.5 * (1 + np.tanh((time - 26e-9) / 0.2e-9))
    with pytest.raises(record.RecordError, match="no window"):
        tone.steady_window(time, [1 - smooth, smooth], 20e-9, 6e-9, (1, 0))


def test_short_stretch_gives_no_window():
    time = np.arange(0, 30e-9, 5e-12)
    tx_env = ramp(time, 20e-9)
    with pytest.raises(record.RecordError, match="no window"):
        tone.steady_window(time, [1 - tx_env, tx_env], 20e-9, 6e-9, (1, 0))


def test_repeated_times_are_dropped_up_to_a_count(tmp_path):
    path = tmp_path / "repeated.dat"
    path.write_text("time v(out)\n0 0\n1e-9 1\n1e-9 2\n1e-9 3\n2e-9 4\n")
    time, (out,) = record.read(path, ["v(out)"], repeated=2)
    assert list(time) == [0, 1e-9, 2e-9]
    assert list(out) == [0, 3, 4]
    with pytest.raises(record.RecordError, match="repeated"):
        record.read(path, ["v(out)"], repeated=1)
    with pytest.raises(record.RecordError, match="does not increase"):
        record.read(path, ["v(out)"])


def test_falling_time_fails_however_many_repeats(tmp_path):
    path = tmp_path / "falling.dat"
    path.write_text("time v(out)\n0 0\n2e-9 1\n1e-9 2\n")
    with pytest.raises(record.RecordError, match="does not increase"):
        record.read(path, ["v(out)"], repeated=10)
